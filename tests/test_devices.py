"""The device table against the kit's own xschem symbols (the lines the kit writes) and against the
kit LVS extraction's form; one entry per kind, MOS included (no block uses MOS yet: these are the only
checks of its lines, no kit LVS run)."""
import re

import pytest

from agrelle import devices
from agrelle.design import Cap, Coil, Res
from agrelle.paths import kit_root


def _kit_format(sym: str, key: str) -> str:
    text = (kit_root() / "libs.tech" / "xschem" / sym).read_text()
    m = re.search(rf'^{key}="([^"]*)"', text, re.M)
    assert m, f"{sym} has no {key}"
    return m.group(1)


def _fill(fmt: str, name: str, pins: list, attrs: dict) -> str:
    out = fmt.replace("@spiceprefix", "X").replace("@name", name).replace("@pinlist", " ".join(pins))
    for k, v in sorted(attrs.items(), key=lambda kv: -len(kv[0])):
        out = out.replace("@" + k, str(v))
    return re.sub(r"\s+", " ", out).strip()


@pytest.mark.parametrize("key,model", [("sg13_lv_nmos", "sg13_lv_nmos"), ("sg13_lv_pmos", "sg13_lv_pmos")])
def test_mos_lines_are_the_kit_symbols(key, model):
    k = devices.kind(key)
    m = devices.Mos(w=2.0, l=0.13, ng=2, m=1)
    nets = ("d", "g", "s", "b")
    attrs = {"model": model, "w": "2e-6", "l": "0.13e-6", "ng": 2, "m": 1}
    assert k.sim("M1", nets, m) == _fill(_kit_format(f"sg13g2_pr/{key}.sym", "format"), "M1", list(nets), attrs)
    assert k.lvs("M1", nets, m) == _fill(_kit_format(f"sg13g2_pr/{key}.sym", "lvs_format"), "M1", list(nets), attrs)


def test_npn_cmim_rppd_sim_lines_are_the_kit_symbols():
    k = devices.kind("npn13G2")
    assert k.sim("Q1", ("c", "b", "e", "s"), 10) == _fill(_kit_format("sg13g2_pr/npn13G2.sym", "format"), "Q1",
                                                          ["c", "b", "e", "s"], {"model": "npn13G2", "Nx": 10})
    k = devices.kind("cap_cmim")
    assert k.sim("C1", ("p", "m"), Cap(7.0, 8.0)) == _fill(_kit_format("sg13g2_pr/cap_cmim.sym", "format"), "C1",
                                                            ["p", "m"], {"model": "cap_cmim", "w": "7e-6", "l": "8e-6", "m": 1})
    k = devices.kind("rppd")
    assert k.sim("R1", ("p", "m", "sub"), Res(2.0, 1.0, 0)) == _fill(
        _kit_format("sg13g2_pr/rppd.sym", "format"), "R1", ["p", "m"],
        {"body": "sub", "model": "rppd", "w": "2e-6", "l": "1e-6", "m": 1, "b": 0})


def test_lvs_repairs_are_in_the_table():
    """npn13G2 with Nx (the kit symbol writes m=@Nx, which the kit deck does not match) and rppd with
    its value as a number (agrelle.schematic.fix_lvs does the same to xschem's output)."""
    assert devices.kind("npn13G2").lvs("Q1", ("c", "b", "e", "s"), 10).endswith("Nx=10")
    line = devices.kind("rppd").lvs("R1", ("p", "m", "s"), Res(2.0, 1.0, 0))
    assert float(line.split()[3]) == pytest.approx(35 + 260 * 1e-6 / 2.006e-6, rel=1e-5)


def test_every_kind_has_its_parts():
    for k in devices.KINDS.values():
        assert k.substrate is None or k.substrate in k.terminals
        assert 1 <= k.compared <= len(k.terminals) and len(k.pin_xy) <= len(k.terminals)
        assert k.extracted and k.extracted_nterm >= k.compared and k.size_keys


def test_extracted_reader_and_size_checks():
    p = devices.read_extracted({"w": "14.09u", "l": "14.09u"})
    assert p["w"] == pytest.approx(14.09e-6)
    assert devices.extracted_matches("cap_cmim", Cap(14.09, 14.09), p)
    assert not devices.extracted_matches("cap_cmim", Cap(14.10, 14.09), p)
    lv = devices.spiral_lvs_params(Coil(2.5, 6.0, 3.0, 40.0))
    sp = {"w": lv["w"] * 1e-6, "s": lv["s"] * 1e-6, "d": lv["d"] * 1e-6, "nr_r": lv["nr_r"]}
    assert devices.extracted_matches("spiral", Coil(2.5, 6.0, 3.0, 40.0), sp)
    assert devices.extracted_matches("spiral", Coil(2.5, 6.0, 3.0, 40.0), dict(sp, w=sp["w"] * 1.049))
    assert not devices.extracted_matches("spiral", Coil(2.5, 6.0, 3.0, 40.0), dict(sp, w=sp["w"] * 1.051))
    with pytest.raises(devices.DeviceError):
        devices.read_extracted({"w": "14.09q"})
    with pytest.raises(devices.DeviceError):
        devices.kind("nokit_device")
