"""Hand-analysis formulas (the blocks' analyses, agrelle.hbt, agrelle.passives) against independent
calculations."""
import math

import numpy as np
import pytest

from agrelle import hbt, passives
from agrelle.paths import run_dir
from blocks.pa_ab import analysis as top_an
from blocks.pa_ab_load import analysis as load_an
from blocks.pa_in import analysis as in_an

W0 = 2 * math.pi * 28e9


def test_worked_resonances_by_hand():
    got = {w["tank"]: w["f"] for w in top_an.worked_resonance_check()}
    # f = 1/(2 pi sqrt(LC)) of the Table 3.6 values, worked out and written here
    assert got["LP1-CP1"] == pytest.approx(34.85e9, rel=1e-3)
    assert got["LP2-CP2"] == pytest.approx(62.16e9, rel=1e-3)
    assert got["LS-CS"] == pytest.approx(51.21e9, rel=1e-3)


@pytest.mark.parametrize("c", [100e-15, 300e-15, 1e-12, 3e-12])
def test_cmim_size_roundtrip(c):
    s = passives.cmim_side_um(c)
    assert passives.cmim_c(s, s) == pytest.approx(c, rel=2e-3)
    # independent: 1.5 fF/um^2 area + 40 aF/um perimeter
    assert passives.cmim_c(10, 10) == pytest.approx(150e-15 + 1.6e-15)


@pytest.mark.parametrize("r", [7, 100, 195, 500])
def test_rppd_dims_hit_value_and_match_kit_expression(r):
    d = passives.rppd_dims(r)
    assert passives.rppd_r(d["w"], d["l"]) == pytest.approx(r, rel=0.02)
    # independent: the kit symbol's expression written out for b = 0: 70e-6/w + 260 l/(w + 6 nm)
    w, l = d["w"] * 1e-6, d["l"] * 1e-6
    assert passives.rppd_r(d["w"], d["l"]) == pytest.approx(70e-6 / w + 260 * l / (w + 6e-9), rel=1e-9)


def _abcd_series(z):
    return np.array([[1, z], [0, 1]], dtype=complex)


def _abcd_shunt(y):
    return np.array([[1, 0], [y, 1]], dtype=complex)


def test_output_match_by_abcd():
    ropt, cout, gout = 25.0, 80e-15, 1e-3
    o = load_an.solve_output(ropt, cout, gout, 28e9)
    # collector looking out: shunt LP (to AC ground), series CS, shunt LO, 50-ohm load
    m = _abcd_shunt(1 / (1j * W0 * o["lp"])) @ _abcd_series(1 / (1j * W0 * o["cs"])) @ _abcd_shunt(1 / (1j * W0 * o["lo"]))
    zl = 50.0
    z = (m[0, 0] * zl + m[0, 1]) / (m[1, 0] * zl + m[1, 1])
    y = 1 / z + 1j * W0 * cout + gout
    assert y.real == pytest.approx(1 / ropt, rel=1e-6)
    assert abs(y.imag) < 1e-6 * y.real
    assert o["lp"] == pytest.approx(1 / (W0 ** 2 * cout), rel=1e-9)


def test_output_match_refuses_upward_transform():
    with pytest.raises(load_an.LoadError):
        load_an.solve_output(80.0, 80e-15, 0.0, 28e9)


class _Ideal:
    def __init__(self, L):
        self._L = L

    def L(self):
        return self._L

    def R_ac(self, f):
        return 0.0

    def z_series(self, f):
        return complex(0.0, 2 * math.pi * f * self._L)


def test_pi_match_by_abcd():
    zin = 5.0 - 25.0j
    pm = in_an.pi_input(zin, 300e-15, 28e9, _Ideal)
    m = (_abcd_series(1 / (1j * W0 * 300e-15)) @ _abcd_shunt(1j * W0 * pm["cim1"])
         @ _abcd_series(1j * W0 * pm["lim"]) @ _abcd_shunt(1j * W0 * pm["cim2"]))
    z = (m[0, 0] * zin + m[0, 1]) / (m[1, 0] * zin + m[1, 1])
    assert abs(z - 50) < 1.0


def test_cout_against_model_junction_capacitances():
    """Independent estimate: the VBIC collector junction capacitances of the kit model at zero bias
    (cjc 1.53 fF, cjcp 4.56 fF, cbco 2.36 fF per Nx*0.25 scaling), three Nx=10 devices: about
    57 fF. Im(Y22)/omega at the bias adds the depletion and transit terms; it must be within a
    factor 1.6 either way (a factor 2 error fails)."""
    cb = hbt.output_admittance(3, 10, 20e-3, 28e9, run_dir("tests", "cout"))
    s = 10 * 0.25
    est = 3 * (1.53e-15 * s + 4.56e-15 * s ** 0.8 + 2.36e-15 * s)
    assert est / 1.6 < cb["cout"] < est * 1.6, (cb["cout"], est)
    assert cb["ic"] == pytest.approx(20e-3, rel=0.01)


def test_ft_peak_density_matches_the_issue_probe():
    ft = hbt.ft_sweep(run_dir("tests", "ft"))
    assert 300e9 < ft["ft_peak"] < 420e9
    assert 2.5 < ft["j_peak_ma_um"] < 3.6


def test_annotated_netlist_without_parasitics_is_the_schematic(tmp_path):
    """The back-annotation's S11 (synthetic extraction + no routes, no caps) against the S-parameter
    bench on the schematic netlist: two writers, two simulations, one figure."""
    from agrelle import backannotate, blocks, circuit
    from agrelle.benches import Dut, sparam
    from designs import provisional, top_tree
    recs = provisional()
    top = top_tree()
    roles = blocks.desc("pa_ab")["benches"]["sparam"]["pins"]
    rec = recs["pa_ab"]
    g, _ = backannotate.s_at(top, {"routes": [], "caps": []}, tmp_path, roles, rec.vcc, rec.ibias, 28e9)
    dut = tmp_path / "dut.spice"
    dut.write_text(circuit.spiral_models(top.circuits, "pa_ab") + circuit.netlist(top.circuits, "pa_ab", "sim"))
    sp = sparam.run_sparam(Dut(dut, "pa_ab", dict(roles)), "typ", vcc=rec.vcc, ibias=rec.ibias, tag="test_annot")
    assert abs(g - sp["s11_f0"]) < 0.01, (g, sp["s11_f0"])
