"""pa_f1's hand analysis: the inverse class-F stage on pa_ab's input network (Class-AB, F and F-1 PAs
at 28 GHz thesis, sections 2.6.1 and 3.6.5), run after pa_ab's, whose analysis sizes the children the
two stages share (block.json "sized_by": pa_in, pa_bias, pa_core). Device facts are simulated with the
kit's models (agrelle.hbt), never typed in:

  device facts: fT sweep -> J at peak fT; knee voltage Vk                    (as for pa_ab)
  VCC from the breakdown row's limit and the inverse class-F peak          (section 2.6.1.3)
  Ropt = (VCC - Vk)^2 / Psat target  (v1 = sqrt(2) (VCC - Vk), P = v1^2 / 2R; section 2.6.1.2, eq. 2.45)
  emitter length = Ipk / J_peak with Ipk of the inverse class-F current   (eq. 2.40; as for pa_ab)
     -> must agree with the shared pa_core (else the stage needs a core of its own: AnalysisError)
  NPN13G2_ICMAX check of the DC collector current                          (SG13G2 Process Spec. 3.1)
  Icq; CP (= Cout) and Gout of the core at Icq and VCC, at each corner     (agrelle.hbt)
  pa_f1_load: parallel and series networks for Ropt with CP                (blocks/pa_f1_load/analysis.py)
  IBIAS for Icq by DC runs of the mirror (pa_bias as sized by pa_ab)
  harmonic impedances at f0, 2f0, 3f0 at each corner: closed form (agrelle.lumped) against an AC run
  gain budget at each corner: the core's MAG/MSG and what the stabiliser, the load and the match take
  the class-F-1 efficiency limit 0.816 (1 - Vk/VCC) (eq. 2.44), compare only

analyse(run) returns (records {block: Design}, figure records, report lines).
"""
from __future__ import annotations

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from agrelle import blocks, circuit, corners, design as _design, hbt, ngspice, rf, spec
from agrelle.benches import Dut, sparam
from agrelle.paths import REPO

from blocks.pa_ab import analysis as ab_an
from blocks.pa_bias import analysis as bias_an
from blocks.pa_core import analysis as core_an
from blocks.pa_f1_load import analysis as load_an

from .design import Design

NAME = "pa_f1"
HERE = Path(__file__).resolve().parent
F0 = spec.conditions()["f0"]
CORNERS = [c["name"] for c in spec.corners()]
BV_LIMIT = spec.row("vce_peak").limit          # V: the breakdown row's limit (BVCBO min, section 3.1)
BVCEO_MIN = 1.4                                # V: NPN13G2_BVCEO min (section 3.1), printed for information
OVERDRIVE_ALLOWANCE = 0.15      # the ideal peak is kept 15 % under the limit: overdrive past Psat lifts it
                                # (ideal terminations at 1.2 V gave a fast-corner peak 22 % over the ideal
                                # formula; our finite 2f0 impedance lifts it less: blocks/pa_f1/notes.md)
VCC_STEP = 0.05
PSAT_TARGET_DBM = spec.row("psat").limit
OP1DB_MARGIN_DB = 2.0           # as pa_ab: Ipk at the OP1dB row's limit + 2 dB
ICQ_PER_IPK = 0.5               # quiescent / peak current: more than pa_ab's 1/3 for gain at the slow corner
                                # (blocks/pa_f1/notes.md: 1/3 left 8.2 dB at slow)
# Inverse class-F waveform with harmonics to the third (thesis section 2.6.1.1, equations 2.39 and 2.40):
I1_PER_IDC = 2 / math.sqrt(3)                  # fundamental / DC of the collector current
IPK_PER_IDC = 1 + 2 / math.sqrt(3) + 1 / (3 * math.sqrt(3))   # peak / DC (at phi = pi)
V2_PER_V1 = 1 / (2 * math.sqrt(2))             # the flattest voltage (section 2.6.1.2)
ETA_F1 = 0.816                                 # equation 2.41: (1/2)(2/sqrt 3)(sqrt 2)
# SG13G2 Process Specification, section 3.1: NPN13G2_ICMAX 3.5 mA for AE = 0.07 x 0.9 um2
ICMAX_A = 3.5e-3
ICMAX_LE_UM = 0.9
HARMONIC_AGREE = 0.05           # closed form vs AC run of the load, |Z| at f0, 2f0, 3f0
BIG_C, BIG_L = 100e-12, 100e-9  # ideal bias tee of the gain-budget benches only (not in the block)


class AnalysisError(RuntimeError):
    pass


# ---------------------------------------------------------------- closed forms
def f1_peak(vcc: float, vk: float) -> float:
    """Collector peak of the flattest inverse class-F voltage with the knee: VCC + v1 + v2 with
    v1 = sqrt(2) (VCC - Vk), v2 = v1 / (2 sqrt 2) (section 2.6.1.3, equation 2.46 with 2.47)."""
    v1 = math.sqrt(2) * (vcc - vk)
    return vcc + v1 * (1 + V2_PER_V1)


def choose_vcc(vk: float, fast_scale: float, limit: float = BV_LIMIT, allowance: float = OVERDRIVE_ALLOWANCE,
               step: float = VCC_STEP) -> float:
    """The greatest VCC on a `step` grid whose ideal peak at the highest corner supply (VCC x
    fast_scale) stays `allowance` under the limit."""
    if not (vk == vk and 0 <= vk < limit):
        raise AnalysisError(f"knee {vk} V cannot set a supply")
    k = int(math.floor(limit / step + 1e-9))
    while k * step > vk + step:
        v = round(k * step, 6)
        if f1_peak(v * fast_scale, vk) * (1 + allowance) <= limit:
            return v
        k -= 1
    raise AnalysisError(f"no VCC above the knee {vk:.3f} V keeps the inverse class-F peak under {limit} V")


def ropt_f1(vcc: float, vk: float, p_w: float) -> float:
    """(VCC - Vk)^2 / P: v1 = sqrt(2) (VCC - Vk) into R gives P = v1^2 / (2 R) (equations 2.42, 2.45)."""
    return (vcc - vk) ** 2 / p_w


def ipk_f1(p_w: float, ropt: float) -> float:
    """Peak collector current of the inverse class-F current waveform (equation 2.40) carrying P into
    Ropt: i1 = sqrt(2 P / Ropt), IDC = i1 / (2/sqrt 3), Ipk = IDC (1 + 2/sqrt 3 + 1/(3 sqrt 3))."""
    return math.sqrt(2 * p_w / ropt) / I1_PER_IDC * IPK_PER_IDC


def idc_f1(p_w: float, ropt: float) -> float:
    return math.sqrt(2 * p_w / ropt) / I1_PER_IDC


def icmax(n_emitters: int) -> float:
    """NPN13G2_ICMAX scaled by emitter length from its 0.07 x 0.9 um2 test device (section 3.1)."""
    return ICMAX_A * n_emitters * hbt.LE_UNIT_UM / ICMAX_LE_UM


def eta_limit(vcc: float, vk: float) -> float:
    """Class-F-1 collector-efficiency limit with harmonics to the third and the knee: 0.816 (1 - Vk/VCC)
    (section 2.6.1.2, equation 2.44). Compare only."""
    return ETA_F1 * (1 - vk / vcc)


# ---------------------------------------------------------------- AC runs
def _spiral_lines(circuits: dict) -> str:
    return circuit.spiral_models(circuits, NAME, F0)


def harmonic_ac(circuits: dict, rec: Design, cps: dict, run: Path) -> dict:
    """|Z| and Z at f0, 2f0, 3f0 by ngspice AC of the schematic's load (pa_f1_load's subcircuit as
    netlisted, VCC an AC ground, RFOUT into 50 ohm), at each corner: 'whole' with CP (the corner's
    simulated output capacitance, an ideal capacitor standing for the device) and 'terminal' without
    it; 'parallel': the parallel network's own elements (LP1, CP1, LP2, CP2, LP3 with the same models)
    with CP."""
    load = circuits["pa_f1_load"]
    net = circuit.netlist(circuits, NAME, "sim")
    spi = _spiral_lines(circuits)
    par_lines = []
    for dv in load.devs:
        if dv.name in ("LP1", "CP1", "LP2", "CP2", "LP3"):
            par_lines.append(circuit.dev_line(load, dv, "sim").replace("VCC", "0"))
    par_body = "\n".join(par_lines)
    out = {}
    for c in CORNERS:
        res = {}
        for view in ("whole", "terminal", "parallel"):
            cp_line = f"CPD col 0 {cps[c]:.6g}" if view != "terminal" else ""
            if view == "parallel":
                body = ".subckt parnet COL GND\n" + par_body + "\n.ends parnet\nXP col 0 parnet"
            else:
                body = circuit.instance("XL", "pa_f1_load", {"COL": "col", "RFOUT": "rfout", "VCC": "0", "GND": "0"},
                                        net) + "\nRL rfout 0 50"
            deck = f"""* harmonic impedances of pa_f1's load ({view}, {c})
{corners.deck_lines(c)}
{spi}
{net}
{body}
{cp_line}
IIN 0 col dc 0 ac 1
.control
set filetype=binary
ac lin 3 {F0} {3 * F0}
write z_data.raw v(col)
quit
.endc
.end
"""
            rd = run / f"{c}_{view}"
            ngspice.run(deck, rd, "zh", outputs=("z_data.raw",))
            pl = ngspice.read_raw(rd / "z_data.raw", plots=1)[0]
            f = np.real(pl.scale)
            if f.size != 3 or np.max(np.abs(f - F0 * np.arange(1, 4))) > 1e-3 * F0:
                raise AnalysisError(f"AC run of the load returned frequencies {f}")
            res[view] = {k + 1: complex(pl.vec("v(col)")[k]) for k in range(3)}
        out[c] = res
    return out


def harmonic_closed(d_load, cps: dict) -> dict:
    """The same three views by nodal analysis of the lumped models (agrelle.lumped), each corner's
    cap_cmim and CP."""
    out = {}
    for c in CORNERS:
        z = load_an.impedances(d_load, cps[c], F0, c)
        out[c] = {"whole": z["whole"], "terminal": z["terminal"], "parallel": z["parallel"]}
    return out


def compare_harmonics(ac: dict, closed: dict, tol: float = HARMONIC_AGREE) -> list[str]:
    """Every |Z| of the closed form within tol of the AC run's, at every corner, view and harmonic;
    returns the disagreements (empty when all agree)."""
    bad = []
    keys_ac = {(c, v, k) for c, vs in ac.items() for v, zs in vs.items() for k in zs}
    keys_cl = {(c, v, k) for c, vs in closed.items() for v, zs in vs.items() for k in zs}
    want = {(c, v, k) for c in CORNERS for v in ("whole", "terminal", "parallel") for k in (1, 2, 3)}
    if keys_ac != want or keys_cl != want:
        raise AnalysisError(f"harmonic impedances incomplete: AC lacks {sorted(want - keys_ac)}, closed form "
                            f"lacks {sorted(want - keys_cl)}, extra {sorted((keys_ac | keys_cl) - want)}")
    for c, v, k in sorted(want):
        z, zc = ac[c][v][k], closed[c][v][k]
        if not (abs(abs(zc) - abs(z)) <= tol * abs(z)):      # NaN on either side fails here
            bad.append(f"{c} {v} {k}f0: closed form {abs(zc):.2f} ohm vs AC {abs(z):.2f} ohm")
    return bad


def judge_targets(z: dict) -> list[dict]:
    """Section 3.6.5.1's targets on one corner's impedances: [{view, harmonic, value, sense, limit, met}]."""
    out = []
    for view, tg in load_an.TARGETS.items():
        for k, (sense, lim) in tg.items():
            m = abs(z[view][k])
            met = {">": m > lim, ">=": m >= lim, "<": m < lim, "<=": m <= lim}[sense]
            out.append({"view": view, "harmonic": k, "value": m, "sense": sense, "limit": lim, "met": bool(met)})
    return out


def _budget_dut(circuits: dict, cfg: str, run: Path) -> Dut:
    """A two-port around parts of the stage for the gain budget (ideal bias tees: analysis only):
    core: port 1 at BASE (the feed LBB, RBB and the mirror attached), port 2 at COL;
    stab: port 1 at MIN (RB || CB added); load: port 2 at RFOUT (pa_f1_load added)."""
    net = circuit.netlist(circuits, NAME, "sim")
    inp = "base" if cfg == "core" else "min"
    lines = [f"CBI rfin {inp} {BIG_C}",
             circuit.instance("XBIAS", "pa_bias", {"IBIAS": "ibias", "MIN": "min", "BASE": "base", "GND": "gnd"}, net),
             circuit.instance("XCORE", "pa_core", {"BASE": "base", "COL": "col", "GND": "gnd"}, net)]
    if cfg == "load":
        lines.append(circuit.instance("XLOAD", "pa_f1_load", {"COL": "col", "RFOUT": "rfout", "VCC": "vcc",
                                                              "GND": "gnd"}, net))
    else:
        lines += [f"LBO col vcc {BIG_L}", f"CBO col rfout {BIG_C}"]
    if cfg == "core":
        lines.append("RMINX min gnd 1e9")
    text = (_spiral_lines(circuits) + "\n" + net + "\n.subckt budget_" + cfg + " RFIN RFOUT VCC IBIAS GND\n"
            + "\n".join(lines) + "\n.ends budget_" + cfg + "\n")
    run.mkdir(parents=True, exist_ok=True)
    f = run / f"budget_{cfg}.spice"
    f.write_text(text)
    return Dut(f, f"budget_{cfg}", {"rf_in": "RFIN", "rf_out": "RFOUT", "vcc": "VCC", "ibias": "IBIAS",
                                    "gnd": "GND"})


def gain_budget(circuits: dict, rec: Design, run: Path, stage_dut: Path) -> dict:
    """At each corner, from ngspice .sp runs at f0 of each part: the core's greatest gain (MAG, or MSG
    where it is not unconditionally stable) and its unilateral gain U; U with the stabiliser added,
    with the load network added, and of the whole stage (pa_in added); the stage's transducer gain
    |S21|^2 between 50-ohm ports. U is unchanged by lossless networks, so each drop of U is the loss
    of the part added (rf.unilateral_gain_db); U - |S21|^2 of the stage is what mismatch and feedback
    leave unused."""
    out = {}
    for c in CORNERS:
        g = {}
        for cfg in ("core", "stab", "load", "stage"):
            dut = (_budget_dut(circuits, cfg, run / c) if cfg != "stage" else
                   Dut(stage_dut, NAME, {"rf_in": "RFIN", "rf_out": "RFOUT", "vcc": "VCC", "ibias": "IBIAS", "gnd": "GND"}))
            sp = sparam.run_sparam(dut, c, vcc=rec.vcc, ibias=rec.ibias, f0=F0, f_start=F0 - 0.25e9,
                                   f_stop=F0 + 0.25e9, tag=f"pa_f1_budget_{cfg}")
            s0 = sp["s"][sparam.grid_index(sp["freq"], F0)]
            g[cfg] = {"max": rf.max_gain_db(s0), "u": rf.unilateral_gain_db(s0), "s21": float(rf.db20(s0[1, 0]))}
        out[c] = g
    return out


# ---------------------------------------------------------------- the whole analysis
def shared_records() -> dict:
    """The records of the children pa_ab's analysis sizes (build/<block>/design.json)."""
    out = {}
    for child, owner in blocks.sized_by(NAME).items():
        p = blocks.design_path(child)
        if not p.is_file():
            raise AnalysisError(f"{p} missing: {child} is sized by {owner}'s analysis; run `make analysis "
                                f"BLOCK={owner}` first")
        out[child] = _design.load(blocks.design_class(child), p)
    return out


def layout_loss_pa_ab() -> dict:
    """Post minus pre at typ of pa_ab's small-signal gain and S11 (docs/figures.json, the committed
    figures): the room pa_f1's pre-layout figures are read against."""
    figs = json.loads((REPO / "docs" / "figures.json").read_text())["figures"]

    def one(row, view):
        v = [f["value"] for f in figs if f["block"] == "pa_ab" and f.get("row") == row and f["view"] == view
             and f["corner"] == "typ"]
        if len(v) != 1:
            raise AnalysisError(f"docs/figures.json: {len(v)} figures of pa_ab {row} {view} typ")
        return v[0]
    return {"gain_db": one("gain_ss", "post") - one("gain_ss", "pre"), "s11_db": one("s11", "post") - one("s11", "pre")}


def analyse(run: Path) -> tuple[dict, list, list]:
    rep: list[str] = []

    def say(s: str) -> None:
        rep.append(s)
        print(s)
    say("== Agrelle hand analysis: pa_f1, inverse class-F 28 GHz stage (typ corner: hbt_typ, 27 C)")
    recs = shared_records()
    say("shared with pa_ab (sized by pa_ab's analysis, taken from its design files): "
        + ", ".join(f"{k} ({type(v).__module__})" for k, v in recs.items()))
    ft = hbt.ft_sweep(run / "ft", "typ", 1.5)
    j = ft["j_peak_ma_um"]
    say(f"peak fT {ft['ft_peak'] / 1e9:.1f} GHz at Ic {ft['ic_peak'] * 1e3:.2f} mA: J_peak = {j:.3f} mA/um  [ngspice fT sweep]")
    vk = hbt.knee(j, run / "knee", "typ", vcc=1.5)
    say(f"knee voltage Vk = {vk:.3f} V  [ngspice IC-VCE sweep at J_peak]")
    fast = corners.get("fast").vcc_scale
    vcc = choose_vcc(vk, fast)
    say(f"VCC = {vcc:.2f} V: the greatest on a {VCC_STEP} V grid whose inverse class-F peak VCC + v1 + v2 = VCC + "
        f"(VCC - Vk)(sqrt 2 + 1/2) at the fast corner's supply ({fast:g} x VCC) is {f1_peak(vcc * fast, vk):.2f} V, "
        f"with {OVERDRIVE_ALLOWANCE:.0%} kept for overdrive {f1_peak(vcc * fast, vk) * (1 + OVERDRIVE_ALLOWANCE):.2f} V "
        f"<= {BV_LIMIT} V (the breakdown row's limit: BVCBO min, SG13G2 Process Specification, section 3.1; "
        f"the base is driven from a low impedance); BVCEO min {BVCEO_MIN} V is exceeded by design as in the "
        f"thesis [thesis sections 2.6.1.3, 3.5]. pa_ab runs from 1.5 V, where this peak would be "
        f"{f1_peak(1.5 * fast, vk):.2f} V")
    psat_w = 10 ** (PSAT_TARGET_DBM / 10) * 1e-3
    ropt = ropt_f1(vcc, vk, psat_w)
    say(f"Ropt = (VCC - Vk)^2 / Psat = ({vcc:.2f} - {vk:.3f})^2 / {psat_w * 1e3:.1f} mW = {ropt:.2f} ohm  [fundamental "
        f"v1 = sqrt(2) (VCC - Vk) of the flattest finite-harmonic inverse class-F voltage, thesis section 2.6.1.2, "
        f"equation 2.45; P = v1^2 / 2R]")
    p1 = 10 ** ((spec.row("op1db").limit + OP1DB_MARGIN_DB) / 10) * 1e-3
    ipk = ipk_f1(p1, ropt)
    core, cn = core_an.size(ipk, j)
    say(f"at OP1dB target {spec.row('op1db').limit + OP1DB_MARGIN_DB:.0f} dBm: i1 = sqrt(2P/Ropt) = "
        f"{math.sqrt(2 * p1 / ropt) * 1e3:.1f} mA, Ipk = i1 (1 + 2/sqrt3 + 1/(3 sqrt3)) / (2/sqrt3) = {ipk * 1e3:.1f} mA "
        f"[thesis equation 2.40]; emitter length = Ipk / J_peak = {cn['le_um']:.1f} um -> {core.n_dev} x npn13G2 "
        f"Nx={core.nx} ({cn['le_drawn_um']:.1f} um)  [as pa_ab, thesis section 3.2.2]")
    shared_core = recs["pa_core"]
    if core != shared_core:
        raise AnalysisError(f"pa_f1's sizing gives {core}, the shared pa_core is {shared_core}: the stage needs a "
                            f"core block of its own")
    say(f"sizing agrees with the shared pa_core ({shared_core.n_dev} x Nx={shared_core.nx}): pa_f1 uses that block")
    n_em = core.n_dev * core.nx
    idc_sat = idc_f1(psat_w, ropt)
    lim = icmax(n_em)
    say(f"NPN13G2_ICMAX {ICMAX_A * 1e3:.1f} mA at 0.07 x 0.9 um2 scaled to {n_em * hbt.LE_UNIT_UM:.1f} um: {lim * 1e3:.1f} mA; "
        f"inverse class-F DC current at the Psat target IDC = i1 sqrt3/2 = {idc_sat * 1e3:.1f} mA (margin "
        f"{(lim - idc_sat) * 1e3:.1f} mA) [SG13G2 Process Specification, section 3.1]; the power bench prints the "
        f"greatest DC current over each sweep, overdrive included")
    if not idc_sat < lim:
        raise AnalysisError(f"DC collector current {idc_sat * 1e3:.1f} mA at the Psat target is not below ICMAX {lim * 1e3:.1f} mA")
    icq = ipk * ICQ_PER_IPK
    cps, gouts = {}, {}
    for c in CORNERS:
        cb = hbt.output_admittance(core.n_dev, core.nx, icq, F0, run / f"cout_{c}", c, vcc * corners.get(c).vcc_scale)
        cps[c], gouts[c] = cb["cout"], cb["gout"]
        if c == "typ":
            ib_q = cb["ib"]
        say(f"core at Icq = {icq * 1e3:.2f} mA, VCE = {vcc * corners.get(c).vcc_scale:.3f} V ({c}): CP = Cout = "
            f"{cb['cout'] * 1e15:.1f} fF, Gout = {cb['gout'] * 1e3:.3f} mS  [ngspice AC at {F0 / 1e9:g} GHz]")
    load = load_an.design(ropt, cps["typ"], gouts["typ"], F0, say)
    recs["pa_f1_load"] = load
    recs[NAME] = Design(vcc=vcc, ibias=0.0, icq_target=icq, ropt=ropt, vk=vk, cp=cps["typ"], gout=gouts["typ"],
                        backannotated_from=None, i_core_peak=ipk, i_core_dc=idc_sat, i_input_peak=0.0, i_bias_dc=0.0)
    circuits = blocks.circuits(NAME, recs)
    ratio = core.n_dev * core.nx / recs["pa_bias"].qref_nx
    tb = bias_an.tune_ibias(lambda ib: ab_an.mirror_icq(circuits, recs[NAME], ib, run / "ibias", top=NAME), icq, ratio)
    recs[NAME] = dataclasses.replace(recs[NAME], ibias=tb["ibias"])
    say(f"mirror (pa_bias as sized by pa_ab): IBIAS = {tb['ibias'] * 1e3:.4f} mA gives Icq = {tb['icq'] * 1e3:.2f} mA")
    circuits = blocks.circuits(NAME, recs)
    zin = ab_an.zin_at_min(circuits, recs[NAME], run / "zin", top=NAME)
    m = recs["pa_in"]
    say(f"Zin at MIN = {zin.real:.2f} {zin.imag:+.2f}j ohm [ngspice AC]; the shared match was solved for pa_ab's Zin")
    pin = p1 / 10 ** (spec.row("gain_ss").limit / 10)
    recs[NAME] = dataclasses.replace(recs[NAME], i_input_peak=math.sqrt(2 * pin / zin.real),
                                     i_bias_dc=tb["ibias"] + idc_f1(p1, ropt) * ib_q / icq)
    # harmonic impedances: closed form against AC, every corner
    ac = harmonic_ac(circuits, recs[NAME], cps, run / "harmonics")
    closed = harmonic_closed(load, cps)
    bad = compare_harmonics(ac, closed)
    if bad:
        raise AnalysisError("closed form and AC run of the load disagree by more than "
                            f"{HARMONIC_AGREE:.0%}: " + "; ".join(bad))
    say(f"harmonic impedances (|Z| ohm; AC run of the schematic's load, the closed form agrees within "
        f"{HARMONIC_AGREE:.0%} at every corner, view and harmonic):")
    targets = {}
    for c in CORNERS:
        z = ac[c]
        targets[c] = judge_targets(z)
        say(f"  {c}: parallel network (CP included) {abs(z['parallel'][1]):.0f} / {abs(z['parallel'][2]):.0f} / "
            f"{abs(z['parallel'][3]):.1f}; whole load at the intrinsic collector {z['whole'][1].real:.1f} "
            f"{z['whole'][1].imag:+.1f}j / {abs(z['whole'][2]):.0f} / {abs(z['whole'][3]):.1f}; at the collector "
            f"terminal {z['terminal'][1].real:.1f} {z['terminal'][1].imag:+.1f}j / {abs(z['terminal'][2]):.0f} / "
            f"{abs(z['terminal'][3]):.1f}  (f0 / 2f0 / 3f0)")
    missed = [t for t in targets["typ"] if not t["met"]]
    for t in targets["typ"]:
        say(f"  target at typ (thesis section 3.6.5.1): {t['view']} |Z({t['harmonic']}f0)| {t['sense']} {t['limit']:g} ohm: "
            f"{t['value']:.1f} ohm: {'met' if t['met'] else 'MISSED'}")
    if missed:
        say(f"  {len(missed)} harmonic target(s) MISSED at typ: on the unmet list (blocks/pa_f1/notes.md: three "
            f"attempts and why our spirals' Q does not reach them)")
    zw = ac["typ"]["whole"][1]
    say(f"  whole load at f0 against Ropt: {zw.real:.2f} {zw.imag:+.2f}j ohm vs {ropt:.2f} ohm (with Gout "
        f"{gouts['typ'] * 1e3:.2f} mS the devices see {1 / (1 / zw + gouts['typ']).real:.2f} ohm)")
    loss = load_an.series_loss_db(load, cps["typ"], gouts["typ"], F0)
    say(f"  load network loss at f0: {loss['loss_db']:.2f} dB of the power into the network reaches the 50-ohm "
        f"load ({loss['to_load']:.1%}); the step-down by LO and COM from 50 ohm to {ropt:.1f} ohm is part of it")
    # gain budget
    stage_file = run / "budget" / "stage.spice"
    stage_file.parent.mkdir(parents=True, exist_ok=True)
    stage_file.write_text(_spiral_lines(circuits) + "\n" + circuit.netlist(circuits, NAME, "sim") + "\n")
    bud = gain_budget(circuits, recs[NAME], run / "budget", stage_file)
    lay = layout_loss_pa_ab()
    say(f"gain budget at {F0 / 1e9:g} GHz (dB; ngspice .sp of each part; U = Mason's unilateral gain, whose drop is "
        f"the loss of the part added):")
    for c in CORNERS:
        g = bud[c]
        say(f"  {c}: core {g['core']['max'][1]} {g['core']['max'][0]:.2f}, U {g['core']['u']:.2f}; the stabiliser "
            f"RB || CB takes {g['core']['u'] - g['stab']['u']:.2f}; the load network {g['stab']['u'] - g['load']['u']:.2f}; "
            f"the input match (pa_in) {g['load']['u'] - g['stage']['u']:.2f}; mismatch and feedback leave "
            f"{g['stage']['u'] - g['stage']['s21']:.2f} unused: stage S21 {g['stage']['s21']:.2f} dB")
    say(f"  layout's cost measured on pa_ab at typ (docs/figures.json, post minus pre): gain {lay['gain_db']:+.2f} dB, "
        f"S11 {lay['s11_db']:+.2f} dB; slow and fast post-layout runs of pa_ab are not run (unmet list)")
    for c in CORNERS:
        vc = vcc * corners.get(c).vcc_scale
        say(f"class-F-1 efficiency limit (thesis eq. 2.44) at {c}: 0.816 (1 - Vk/VCC) = {eta_limit(vc, vk):.1%} "
            f"(Vk {vk:.3f} V, VCC {vc:.3f} V): compare only, beside the simulated peak PAE in the datasheet")
    say("worked check (compare only): thesis class-F-1 tanks, Table 3.6 (printed by pa_ab's analysis)")
    run_id = f"analysis: python -m agrelle.flow analysis --block {NAME} (ngspice-45 decks in build/{NAME}/analysis/)"

    def rec(q, v, u, corner="typ", block=NAME, target=None):
        r = {"block": block, "row": None, "quantity": q, "value": float(f"{v:.4g}"), "unit": u,
             "corner": corner, "view": "analysis", "run": run_id}
        if target:
            r["target"] = target
        return r
    figs = [rec("Knee voltage Vk", vk, "V"), rec("Supply VCC (chosen from the breakdown row)", vcc, "V"),
            rec("Ropt = (VCC - Vk)^2 / Psat target (inverse class-F)", ropt, "ohm"),
            rec("Peak collector current at the OP1dB target + 2 dB (inverse class-F waveform)", ipk * 1e3, "mA"),
            rec("Quiescent collector current target", icq * 1e3, "mA"),
            rec("IBIAS for the target Icq", recs[NAME].ibias * 1e3, "mA"),
            rec("NPN13G2_ICMAX scaled to the emitter length", lim * 1e3, "mA"),
            rec("Zin at the match output, real part", zin.real, "ohm"),
            rec("Zin at the match output, imaginary part", zin.imag, "ohm"),
            rec("Load network loss at f0", loss["loss_db"], "dB")]
    for c in CORNERS:
        figs.append(rec("Device output capacitance CP = Im(Y22)/omega", cps[c] * 1e15, "fF", c, "pa_core"))
        vc = vcc * corners.get(c).vcc_scale
        figs.append(rec("Class-F-1 efficiency limit 0.816 (1 - Vk/VCC), thesis eq. 2.44 (compare only)",
                        100 * eta_limit(vc, vk), "%", c))
        g = bud[c]
        figs += [rec(f"Gain budget: core {g['core']['max'][1]} (MAG if unconditionally stable, else MSG)",
                     g["core"]["max"][0], "dB", c),
                 rec("Gain budget: core U (unilateral gain)", g["core"]["u"], "dB", c),
                 rec("Gain budget: loss of the stabiliser RB || CB (drop of U)", g["core"]["u"] - g["stab"]["u"], "dB", c),
                 rec("Gain budget: loss of the load network (drop of U)", g["stab"]["u"] - g["load"]["u"], "dB", c),
                 rec("Gain budget: loss of the input match pa_in (drop of U)", g["load"]["u"] - g["stage"]["u"], "dB", c),
                 rec("Gain budget: left by mismatch and feedback (stage U - S21)", g["stage"]["u"] - g["stage"]["s21"],
                     "dB", c),
                 rec("Gain budget: stage S21", g["stage"]["s21"], "dB", c)]
        for t in targets[c]:
            where = {"parallel": "parallel network with CP", "whole": "whole load at the intrinsic collector"}[t["view"]]
            tg = {"sense": t["sense"], "limit": t["limit"], "source": "Class-AB, F and F-1 PAs at 28 GHz thesis, "
                  "section 3.6.5.1", "judged_at": ["typ"]}
            figs.append(rec(f"|Z| of the {where} at {t['harmonic']}f0", t["value"], "ohm", c,
                            target=tg if c == "typ" else None))
    figs.append(rec("Layout's gain cost measured on pa_ab at typ (post - pre)", lay["gain_db"], "dB"))
    return recs, figs, rep
