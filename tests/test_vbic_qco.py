"""The npn13G2 model copy with qco = 0 (agrelle/models.py): why it is needed and what it costs.

ngspice 45's VBIC code (vbicload.c) stamps the epi charge Qbcx = QCO*Kbcx with its conductance in the
matrix but only the integrated current on the right-hand side (no -gbcx*Vbcx term), which leaves a
spurious base-collector conductance of about 2*Cbcx/h that grows as the time step h shrinks. The kit
sets qco = 1e-18 C; the benches simulate a copy with qco = 0. The tests here:

test_epi_charge_is_negligible  the charges qco = 0 removes, against the device's other base-collector
                               charges, from the VBIC equations and the kit's parameters (no simulation)
test_charge_equations_match_ngspice
                               those equations against ngspice's own base-collector capacitance
test_kit_model_drifts_with_step, test_copy_and_kit_agree_out_of_saturation
                               one npn13G2 at 28 GHz (tests/vbic_bench.py: the circuit) with the kit's
                               model as issued (corners.deck_lines(hbt="kit")) and with the copy
test_garbled_kit_file_is_refused, test_copy_differs_only_in_qco_and_include_lines
                               the derivation of the copy

Every ngspice deck runs in its own folder under pytest's tmp_path, one thread (agrelle.ngspice.run);
the model copy itself is the one the benches use (BUILD/models, derived when missing or stale). A
missing ngspice or kit makes the tests fail, never skip.
"""
from __future__ import annotations

import json
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

import vbic_bench as vb
from agrelle import corners, models, ngspice
from agrelle.paths import REPO


@pytest.fixture(autouse=True)
def _kit_env(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


# ------------------------------------------------------------------ (a) the size of the epi charge

NX = 10
SELF_HEATING_K = 100.0       # assumed margin above ambient for self-heating (not derived from the design)
V_LOW, V_TOP = -5.0, 1.5     # V: the base-collector voltages evaluated (vbc_max of the model is 5.1 V)
INTRINSIC_MARGIN = 0.3       # V: intrinsic Vbci above terminal Vbc; up to 0.26 V seen on the bench of (b)
RATIO_BOUND = 1e-3           # greatest allowed C_epi / C_bc_other
_NEED = ("qco", "gamm", "cjc", "cjep", "pc", "mc", "fc", "ajc", "cbco", "cje", "tr", "is", "nr", "nf",
         "xis", "ea", "eaic", "tnf", "tnom")


def _kit_model_params() -> dict:
    """The npn13G2 .model lines of the kit's sg13g2_hbt_mod.lib (subckt npn13G2 up to .ends), as text."""
    lines = (models.kit_dir() / "sg13g2_hbt_mod.lib").read_text(encoding=models.ENC).splitlines()
    start = next(i for i, s in enumerate(lines) if re.match(r"\.subckt\s+npn13G2\s", s, re.I))
    end = next(i for i in range(start, len(lines)) if re.match(r"\.ends\s+npn13G2\b", lines[i], re.I))
    out = {}
    for s in lines[start:end]:
        m = re.match(r"^\+\s*(\w+)\s*=\s*(\S+)\s*$", s)
        if m:
            out[m.group(1).lower()] = m.group(2).strip("'")
    missing = [k for k in _NEED if k not in out]
    assert not missing, f"kit npn13G2 model lacks {missing}"
    return out


def _corner_multipliers(section: str) -> dict:
    """The `.param vbic_* = x` lines of one section of the kit's cornerHBT.lib."""
    text = (models.kit_dir() / models.CORNER_FILE).read_text(encoding=models.ENC)
    m = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.I | re.M | re.S)
    assert m, f"cornerHBT.lib has no section {section}"
    return {k: float(v) for k, v in re.findall(r"^\.param\s+(vbic_\w+)\s*=\s*(\S+)", m.group(1), re.M)}


def _evaluate(raw: dict, mult: dict, temp_c: float) -> dict:
    ns = {"__builtins__": {}, "Nx": NX, "temper": temp_c, "selft": 1, "sw_nqs": 0, **mult}
    return {k: float(eval(raw[k], ns)) for k in _NEED}   # the kit's expressions: numbers, Nx, *, **, ( )


def _at_temperature(p: dict, temp_c: float) -> dict:
    """VBIC temperature mapping (ngspice vbictemp.c, vbic_4T_it_cf_t) of what the charges need:
    GAMM = gamm*rT^XIS*exp(-EA*(1-rT)/Vtv), IS = is*(rT^XIS*exp(-EA*(1-rT)/Vtv))^(1/NF),
    NR = nr*(1+dT*TNF), PC by the psiio/psiin mapping with EAIC, CJC and CJEP scaled by (pc/PC)^MC."""
    tini, tdev = 273.15 + p["tnom"], 273.15 + temp_c
    vt = 1.380662e-23 * tdev / 1.602189e-19
    rt, dt = tdev / tini, tdev - tini
    f = rt ** p["xis"] * math.exp(-p["ea"] * (1.0 - rt) / vt)
    psiio = 2.0 * (vt / rt) * math.log(math.exp(0.5 * p["pc"] * rt / vt) - math.exp(-0.5 * p["pc"] * rt / vt))
    psiin = psiio * rt - 3.0 * vt * math.log(rt) - p["eaic"] * (rt - 1.0)
    pc = psiin + 2.0 * vt * math.log(0.5 * (1.0 + math.sqrt(1.0 + 4.0 * math.exp(-psiin / vt))))
    return {"vt": vt, "gamm": p["gamm"] * f, "is": p["is"] * f ** (1.0 / p["nf"]),
            "nr": p["nr"] * (1.0 + dt * p["tnf"]), "pc": pc, "cjc": p["cjc"] * (p["pc"] / pc) ** p["mc"],
            "cje": p["cje"]}


def _caps(p: dict, t: dict, v: np.ndarray) -> dict:
    """Capacitances (F) at base-collector voltage v, every charge at the same v (Vbci = Vbcx = Vbc = v).
    epi: QCO*(dKbci/dV + dKbcx/dV), Kbc = sqrt(1 + GAMM*exp(v/Vtv)): both epi terms (QCO*Kbci in Qbc,
    Qbcx = QCO*Kbcx), since qco = 0 removes both. dep: CJC*dqdbc/dV (VBIC with AJC <= 0: the depletion
    charge continued linearly in capacitance above FC*PC); dif: TR*dIri/dV, Iri = IS*(exp(v/(NR*Vtv))-1);
    ovl: CBCO."""
    vt = t["vt"]
    k = np.sqrt(1.0 + t["gamm"] * np.exp(v / vt))
    epi = 2.0 * p["qco"] * t["gamm"] * np.exp(v / vt) / (2.0 * vt * k)
    fc, mc, pc = p["fc"], p["mc"], t["pc"]
    dvh = v - fc * pc
    qd1 = np.where(dvh > 0, (1 - fc) ** (-1 - mc) * (1 - fc + mc * np.maximum(dvh, 0.0) / pc),
                   (1 - np.minimum(v, fc * pc) / pc) ** (-mc))
    dif = p["tr"] * t["is"] / (t["nr"] * vt) * np.exp(v / (t["nr"] * vt))
    return {"epi": epi, "dep": t["cjc"] * qd1, "dif": dif, "ovl": np.full_like(v, p["cbco"]),
            "epi_charge": 2.0 * p["qco"] * (k - k[0])}


def _design_vbc() -> tuple[float, list]:
    path = REPO / "docs" / "figures.json"
    recs = [r for r in json.loads(path.read_text())["figures"]
            if str(r.get("quantity", "")).startswith("Greatest base-collector voltage")] if path.is_file() else []
    bad = [r for r in recs if r.get("unit") != "V" or not isinstance(r.get("value"), (int, float))]
    assert not bad, f"'Greatest base-collector voltage' records not a number in V: {bad[:2]}"
    return (max(float(r["value"]) for r in recs) if recs else float("nan")), recs


def test_epi_charge_is_negligible():
    """The charges that qco = 0 removes against the other base-collector charges at the same bias.

    Evaluated (no simulation): the kit's npn13G2 .model parameters read from sg13g2_hbt_mod.lib, the
    expressions evaluated at Nx = 10 with each corner's multipliers from cornerHBT.lib (typ: hbt_typ,
    all 1.0; slow: hbt_wcs; fast: hbt_bcs), at each corner's temperature (27, 85, -40 C) and at that
    temperature + 100 K (an assumed self-heating margin), with VBIC's temperature mapping of GAMM, IS,
    NR, PC and CJC; QCO has no temperature mapping (the equations as read in ngspice's
    src/spicelib/devices/vbic/vbictemp.c and vbicload.c in a public mirror of its sources, not in
    the source of the build on this machine, but test_charge_equations_match_ngspice compares them
    with this ngspice's own cbc; the kit sets no ISRR, so Iri uses IS alone). Voltages from
    -5 V to 1.5 V in 1 mV steps, with Vbci = Vbcx = Vbc (every charge at the same voltage).
    Compared: C_epi = QCO*(dKbci/dV + dKbcx/dV) with C_other = CJC*dqdbc/dV + CBCO + TR*dIri/dV (the
    intrinsic depletion, the overlap and the reverse diffusion charge, in parallel with it; the extrinsic
    CJEP is left out, which only makes the ratio larger). Bound: C_epi/C_other < 1e-3 everywhere.
    Found when written: greatest C_epi/C_other 6.0e-4 (slow corner, 85 C, at 0.765 V); the charges
    counted from -5 V, 1.6e-4 at most. C_epi grows as exp(V/(2 Vtv)): beside the depletion and overlap
    capacitance alone it is 0.11 at 1.0 V (1.44 fF, typ, 27 C; 0.07 of the zero-bias CJE) and exceeds
    them above 1.10-1.20 V (by corner and temperature), where the reverse diffusion capacitance beside
    it is 3e5-7e5 times larger. The design's greatest base-collector voltage (the power bench's records
    in docs/figures.json) plus 0.3 V (intrinsic above terminal voltage) must lie within the evaluated
    range; the test fails when no such record is there.
    """
    raw = _kit_model_params()
    v = np.linspace(V_LOW, V_TOP, int(round((V_TOP - V_LOW) / 1e-3)) + 1)
    worst, worst_q = (0.0, None, None, None), 0.0
    at_1v = {}
    for c in corners.CORNERS.values():
        section = dict(c.libs)[models.CORNER_FILE]
        mult = _corner_multipliers(section)
        assert {"vbic_cjc", "vbic_cje", "vbic_is"} <= set(mult), f"{section}: multipliers {mult}"
        for temp in (c.temp, c.temp + SELF_HEATING_K):
            p = _evaluate(raw, mult, temp)
            assert p["qco"] == 1e-18 and p["ajc"] <= 0, \
                f"kit qco {p['qco']}, ajc {p['ajc']}: not the form evaluated here"
            t = _at_temperature(p, temp)
            cp = _caps(p, t, v)
            other = cp["dep"] + cp["ovl"] + cp["dif"]
            ratio = cp["epi"] / other
            i = int(np.argmax(ratio))
            if ratio[i] > worst[0]:
                worst = (float(ratio[i]), c.name, temp, float(v[i]))
            q_other = np.concatenate(([0.0], np.cumsum(0.5 * (other[1:] + other[:-1]) * np.diff(v))))
            worst_q = max(worst_q, float(np.max(cp["epi_charge"][1:] / q_other[1:])))
            j = int(np.argmin(abs(v - 1.0)))
            at_1v[(c.name, temp)] = (cp["epi"][j], cp["epi"][j] / (cp["dep"][j] + cp["ovl"][j]),
                                     cp["epi"][j] / t["cje"])
    e1, r_dep, r_cje = at_1v[("typ", 27.0)]
    summary = (f"greatest C_epi/C_other {worst[0]:.3g} ({worst[1]} corner, {worst[2]:g} C, Vbc {worst[3]:.3f} V), "
               f"bound {RATIO_BOUND:g}; greatest charge ratio (both from -5 V) {worst_q:.3g}; at 1.0 V, "
               f"typ 27 C: C_epi {e1 * 1e15:.3g} fF, {r_dep:.2g} of the depletion + overlap capacitance "
               f"alone, {r_cje:.2g} of the zero-bias CJE")
    print(summary)
    assert worst[0] < RATIO_BOUND, summary
    vd, recs = _design_vbc()
    assert recs, ("docs/figures.json has no 'Greatest base-collector voltage' record of the power bench; "
                  "the evaluated range cannot be checked against the design. " + summary)
    assert vd + INTRINSIC_MARGIN <= V_TOP, (
        f"the design's greatest base-collector voltage {vd:g} V (+{INTRINSIC_MARGIN:g} V intrinsic margin) "
        f"lies beyond the evaluated range, which ends at {V_TOP:g} V. " + summary)
    assert V_TOP >= 1.0


def test_charge_equations_match_ngspice(tmp_path):
    """The equations of test_epi_charge_is_negligible against ngspice itself: at each corner (the kit's
    model as issued), an operating point of two npn13G2 Nx=10 (selft=0; one with dtemp=100) in
    saturation (VB 0.95 V, VC 0.3 V); ngspice's cbc (dQbc/dVbci, which holds CJC*dqdbc/dV + TR*dIri/dV
    + QCO*dKbci/dV) at its Vbci must equal the one computed here within 1e-4 relative.
    Found when written: agreement within 1e-15 relative (rounding) at all six points, Vbci 0.80-0.86 V,
    cbc 7.3 fF (fast, -40 C) to 1.5 pF (slow, 185 C)."""
    raw, seen = _kit_model_params(), []
    for c in corners.CORNERS.values():
        deck = (f"* cbc of npn13G2 at corner {c.name}\n" + corners.deck_lines(c, hbt="kit")
                + "VC c 0 0.3\nVB b 0 0.95\n"
                + f"X1 c b 0 0 npn13G2 Nx={NX} selft=0\n"
                + f"X2 c b 0 0 npn13G2 Nx={NX} selft=0 dtemp={SELF_HEATING_K:g}\n"
                + ".control\nset filetype=binary\nop\n"
                + "".join(f"let {q}{i} = @q.x{i}.qnpn13g2[{q}]\nsettype notype {q}{i}\n"
                          for i in (1, 2) for q in ("vbc", "cbc"))
                + "write cbc_data.raw vbc1 cbc1 vbc2 cbc2\nquit\n.endc\n.end\n")
        log = ngspice.run(deck, tmp_path / c.name, "cbc", outputs=("cbc_data.raw",))
        corners.check_temp_in_log(log, c)
        op = ngspice.read_raw(tmp_path / c.name / "cbc_data.raw", plots=1)[0]
        mult = _corner_multipliers(dict(c.libs)[models.CORNER_FILE])
        for i, temp in ((1, c.temp), (2, c.temp + SELF_HEATING_K)):
            vbci, cbc = float(op.vec(f"vbc{i}")[0]), float(op.vec(f"cbc{i}")[0])
            p = _evaluate(raw, mult, temp)
            cp = _caps(p, _at_temperature(p, temp), np.array([V_LOW, vbci]))
            mine = cp["dep"][1] + cp["dif"][1] + cp["epi"][1] / 2      # epi holds Kbci and Kbcx: half is Kbci
            seen.append(f"{c.name} {temp:g} C: Vbci {vbci:.3f} V, cbc {cbc:.4g} F, rel. diff {mine / cbc - 1:.1e}")
            assert abs(mine / cbc - 1) < 1e-4, \
                f"{c.name} {temp:g} C, Vbci {vbci:.4f} V: ngspice cbc {cbc:.6g} F, here {mine:.6g} F"
    print("; ".join(seen))


# ------------------------------------------------------------------ (b), (c) one device at 28 GHz

SETTLE, WINDOW = 20, 5          # periods before the window, periods in it
AMP_SAT, RELTOL_SAT = 0.8, 1e-6
STEPS = (200, 6400)
AMP_LIN, RELTOL_LIN, STEPS_LIN = 0.05, 1e-4, 128


def test_kit_model_drifts_with_step(tmp_path):
    """Saturation: Pout at f0 at step caps T/200 and T/6400, the kit's model as issued vs the copy.

    Bench: tests/vbic_bench.py (npn13G2 Nx=10, VCE 1.5 V through a 2 nH choke, 50-ohm load through a
    2 pF DC block, base at 0.93 V DC driven by 0.8 V peak at 28 GHz through 10 ohm, selft=0),
    RELTOL 1e-6, 20 periods to settle and a window of 5 whole periods, same for both models and steps.
    Measured when written (ngspice-45, this kit), Pout dBm at T/200 -> T/6400:
        kit  13.4781 -> 13.2723 (drift 0.206 dB)    copy 13.4865 -> 13.4810 (drift 0.0055 dB)
    terminal Vbc reaches 0.69 V and the intrinsic Vbci 0.95 V (forward-biased base-collector junction).
    Also measured, not asserted: RELTOL 1e-5 leaves a copy drift of 0.025 dB (kit 0.213 dB), RELTOL
    1e-4 0.035 dB at 0.5 V drive; 60 settling periods instead of 20 moved the copy's Pout by 0.0013 dB.
    Each run took 0.2-2.5 s.
    """
    res = {}
    for hbt in ("kit", "copy"):
        for steps in STEPS:
            res[hbt, steps] = vb.run(tmp_path / f"{hbt}_T{steps}", hbt, AMP_SAT, steps, RELTOL_SAT, SETTLE, WINDOW)
    text = "; ".join(f"{h} T/{s}: {r['pout_dbm']:.4f} dBm, Vbc {r['vbc_max']:.3f} V, Vbci {r['vbci_max']:.3f} V"
                     for (h, s), r in res.items())
    print(text)
    sat = res["copy", STEPS[0]]
    assert sat["vbc_max"] > 0.5 and sat["vbci_max"] > 0.8, "the device is not in saturation: " + text
    d_copy = abs(res["copy", STEPS[0]]["pout_dbm"] - res["copy", STEPS[1]]["pout_dbm"])
    d_kit = abs(res["kit", STEPS[0]]["pout_dbm"] - res["kit", STEPS[1]]["pout_dbm"])
    assert d_copy < 0.05, f"the qco = 0 copy drifts {d_copy:.4f} dB between T/200 and T/6400: {text}"
    assert d_kit > 0.1, (
        f"the kit's model (qco = 1e-18) drifts only {d_kit:.4f} dB between T/200 and T/6400: the ngspice "
        f"VBIC Qbcx stamp bug seems fixed in this ngspice, and the qco = 0 workaround in agrelle/models.py "
        f"can go. {text}")


def test_copy_and_kit_agree_out_of_saturation(tmp_path):
    """Low drive (0.05 V peak, same bench, RELTOL 1e-4 and step cap T/128 as the power bench's
    defaults): the base-collector junction stays reverse-biased or barely forward (asserted: greatest
    terminal Vbc and intrinsic Vbci below 0.3 V), and the copy and the kit's model agree within 0.01 dB.
    Measured when written: Pout 1.8911 dBm with both (difference 1e-13 dB), Vbc -0.134 V, Vbci 0.141 V."""
    res = {h: vb.run(tmp_path / h, h, AMP_LIN, STEPS_LIN, RELTOL_LIN, SETTLE, WINDOW) for h in ("kit", "copy")}
    text = "; ".join(f"{h}: {r['pout_dbm']:.5f} dBm, Vbc {r['vbc_max']:.3f} V, Vbci {r['vbci_max']:.3f} V"
                     for h, r in res.items())
    print(text)
    for r in res.values():
        assert r["vbc_max"] < 0.3 and r["vbci_max"] < 0.3, "base-collector junction forward-biased: " + text
    assert abs(res["kit"]["pout_dbm"] - res["copy"]["pout_dbm"]) < 0.01, text


# ------------------------------------------------------------------ the derivation of the copy

def _kit_copy(tmp_path: Path) -> Path:
    """A folder standing for the kit's models folder: links to every kit file."""
    kit = tmp_path / "kit"
    kit.mkdir()
    for f in models.kit_dir().iterdir():
        (kit / f.name).symlink_to(f)
    return kit


@pytest.mark.parametrize("name", models.QCO_FILES)
@pytest.mark.parametrize("how", ["changed", "missing"])
def test_garbled_kit_file_is_refused(tmp_path, monkeypatch, name, how):
    """The copy derives from the kit's files as they are (positive control), and a kit file with its
    first qco line changed (1.00E-18 -> 2.00E-18) or deleted makes the derivation raise ModelError."""
    kit = _kit_copy(tmp_path)
    monkeypatch.setattr(models, "kit_dir", lambda: kit)
    rec = models.derive(tmp_path / "out_ok")
    assert set(rec["files"]) == set(models.QCO_FILES + (models.CORNER_FILE,))
    lines = (kit / name).read_text(encoding=models.ENC).splitlines(keepends=True)
    i = next(k for k, s in enumerate(lines) if re.match(r"^\+\s*qco\s*=", s, re.I))
    if how == "changed":
        lines[i] = lines[i].replace("1.00E-18", "2.00E-18")
    else:
        del lines[i]
    (kit / name).unlink()
    (kit / name).write_text("".join(lines), encoding=models.ENC)
    with pytest.raises(models.ModelError, match=re.escape(name)):
        models.derive(tmp_path / "out_bad")


def test_copy_differs_only_in_qco_and_include_lines():
    """The copy the benches read (the folder of the cornerHBT.lib that corners.deck_lines names) against
    the kit's files, byte by byte: every line is identical except the qco lines (exactly
    models.QCO_LINES per file, `+ qco = 1.00E-18` -> qco = 0) and cornerHBT.lib's .include lines
    (made absolute: the copies for the qco files, the kit's own file otherwise)."""
    lib = [s.split() for s in corners.deck_lines("typ").splitlines() if models.CORNER_FILE in s]
    assert len(lib) == 1 and Path(lib[0][1]).is_absolute(), corners.deck_lines("typ")
    copy_dir, kit = Path(lib[0][1]).parent, models.kit_dir()
    assert models.CORNER_FILE in corners.deck_lines("typ", hbt="kit").split()
    for name in models.QCO_FILES + (models.CORNER_FILE,):
        a = (kit / name).read_bytes().splitlines(keepends=True)
        b = (copy_dir / name).read_bytes().splitlines(keepends=True)
        assert len(a) == len(b), f"{name}: {len(a)} lines in the kit, {len(b)} in the copy"
        diff = [(x.decode(models.ENC), y.decode(models.ENC)) for x, y in zip(a, b) if x != y]
        if name in models.QCO_FILES:
            assert len(diff) == models.QCO_LINES, f"{name}: {len(diff)} lines differ"
            for x, y in diff:
                assert models.QCO_KIT.match(x.rstrip("\r\n")), f"{name}: changed kit line {x!r}"
                assert re.fullmatch(r"\+\s*qco\s*=\s*0(\.0*)?(E[+-]?\d+)?\s*", y.rstrip("\r\n"), re.I), y
        else:
            assert diff, f"{name}: no include line made absolute"
            for x, y in diff:
                mx = re.fullmatch(r"\s*\.include\s+(\S+)\s*", x, re.I)
                my = re.fullmatch(r"\s*\.include\s+(\S+)\s*", y, re.I)
                assert mx and my, f"{name}: a changed line other than an include: {x!r} -> {y!r}"
                target, f = Path(my.group(1)), mx.group(1)
                want = copy_dir / f if f in models.QCO_FILES else kit / f
                assert target.is_absolute() and target == want and target.is_file(), (x, y)
    assert os.path.samefile(copy_dir, models.out_dir())


def test_copy_digest_does_not_depend_on_where_the_copy_lies(tmp_path, monkeypatch):
    """The digest that run ids and the datasheet's staleness check carry is the same for copies derived in
    two folders (the include lines name each copy's own absolute path), and a record whose digest was
    tampered with is derived again."""
    a = models.derive(tmp_path / "one" / "models")
    b = models.derive(tmp_path / "two" / "deeper" / "models")
    assert a["digest"] == b["digest"]
    assert a["files"][models.CORNER_FILE]["copy_sha256"] != b["files"][models.CORNER_FILE]["copy_sha256"]
    monkeypatch.setattr(models, "out_dir", lambda: tmp_path / "one" / "models")
    rec_file = tmp_path / "one" / "models" / "record.json"
    rec = json.loads(rec_file.read_text())
    rec["digest"] = "0" * 10
    rec_file.write_text(json.dumps(rec))
    assert models.record()["digest"] == a["digest"]
