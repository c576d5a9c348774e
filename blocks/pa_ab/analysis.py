"""pa_ab's hand analysis: the class-AB stage's operating point and load line, and its children's
analyses run in order, each fed what it needs (device facts simulated with the kit's models by
agrelle.hbt, never typed in):

  device facts (agrelle.hbt): fT sweep -> J at peak fT; knee voltage Vk
  Ropt = (VCC - Vk)^2 / (2 Psat target)                      (this block)
  pa_core: emitter length = Ipk / J_peak -> devices           (blocks/pa_core/analysis.py)
  Icq; Cout, Gout of the core at Icq (agrelle.hbt)
  pa_ab_load: LP, CS, LO for Ropt with Cout, Gout             (blocks/pa_ab_load/analysis.py)
  pa_bias: feed, stabiliser, mirror; IBIAS for Icq by DC runs (blocks/pa_bias/analysis.py)
  Zin at MIN of the stage without pa_in (AC run, this block)
  pa_in: pi match to Zin                                     (blocks/pa_in/analysis.py)
  back-annotation with the committed layout parasitics (blocks/pa_ab/parasitics.json): the load and
  the match re-solved on the annotated schematic (agrelle.backannotate, backannotate_design)

analyse(run) returns (records {block: Design}, figure records, report lines); the flow writes the
records to build/<block>/design.json (`python -m agrelle.flow analysis --block pa_ab`).
"""
from __future__ import annotations

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize

from agrelle import backannotate as ba
from agrelle import blocks, circuit, corners, hbt, ngspice, post, spec
from agrelle.passives import cmim_c, rppd_r
from agrelle.spiral import Spiral

from blocks.pa_ab_load import analysis as load_an
from blocks.pa_bias import analysis as bias_an
from blocks.pa_core import analysis as core_an
from blocks.pa_in import analysis as in_an

from .design import Design

NAME = "pa_ab"
HERE = Path(__file__).resolve().parent
F0 = spec.conditions()["f0"]    # specification frequency, read from the specification table
VCC = 1.5                       # supply, issue 2 ("VCC 1.5 V"); below BVCBO, see spec row vce_peak
PSAT_TARGET_DBM = spec.row("psat").limit          # Ropt is chosen for the Psat row's power
OP1DB_MARGIN_DB = 2.0           # sizing margin above the OP1dB row's limit
ICQ_PER_IPK = 1.0 / 3.0         # quiescent current / peak current (class-AB; chosen by the search in
                                # blocks/pa_ab/notes.md: 1/6 left the stabilised stage under 9 dB)
Z0 = 50.0
PARASITICS = HERE / "parasitics.json"   # a layout's parasitics (make backannotate)
S11_AIM = -10.5                 # dB: the specification's -10 dB with 0.5 dB kept in hand (back-annotation)

# Thesis class-F-1 tanks (Class-AB, F and F-1 PAs at 28 GHz thesis, Table 3.6) and the band section 3.6.5
# assigns each: a worked check printed by the analysis, passing nothing.
THESIS_F1_TANKS = [
    ("LP1-CP1", 149e-12, 140e-15, "between f0 and 2f0 (section 3.6.5.1)", (1.0, 2.0)),
    ("LP2-CP2", 57e-12, 115e-15, "between 2f0 and 3f0 (section 3.6.5.1)", (2.0, 3.0)),
    ("LS-CS", 115e-12, 84e-15, "parallel resonance in the 2f0 band (section 3.6.5.2)", None),
]


class AnalysisError(RuntimeError):
    pass


def worked_resonance_check(f0: float = F0) -> list[dict]:
    """Recompute f = 1/(2 pi sqrt(L C)) of the thesis's class-F-1 tanks and print each against the
    band the text assigns it. Compare only: nothing passes or fails on it."""
    out = []
    for name, L, C, band, rng in THESIS_F1_TANKS:
        f = 1 / (2 * math.pi * math.sqrt(L * C))
        inside = None if rng is None else (rng[0] < f / f0 < rng[1])
        out.append({"tank": name, "L": L, "C": C, "f": f, "harmonic": f / f0, "assigned": band, "inside": inside})
    return out


# ---------------------------------------------------------------- decks of the stage's parts
def _children(skip: tuple = (), top: str = NAME) -> list[dict]:
    return [c for c in blocks.desc(top)["children"] if c["inst"] not in skip]


def _node(net: str, top: str = NAME) -> str:
    return "0" if net == blocks.desc(top)["substrate"] else net.lower()


def _inst_lines(net_text: str, skip: tuple = (), overrides: dict | None = None, top: str = NAME) -> str:
    """Instance lines of the top's children (all but `skip`), nodes = the top's net names in lower
    case (GND -> 0), in each child's subcircuit-line order. The stages built on pa_ab's input network
    (pa_f1) call these with their own top."""
    out = []
    for c in _children(skip, top):
        nodes = {p: (overrides or {}).get(n, _node(n, top)) for p, n in c["nets"].items()}
        out.append(circuit.instance(c["inst"], c["block"], nodes, net_text))
    return "\n".join(out)


def zin_at_min(circuits: dict, rec, run: Path, corner: str = "typ", top: str = NAME) -> complex:
    """Input impedance at MIN (looking into RB||CB, the feed, the core and the load with a 50-ohm
    RFOUT) at f0, from an AC run of the real blocks with the bias applied."""
    net = circuit.netlist(circuits, top, "sim")
    deck = f"""* Zin at MIN
{corners.deck_lines(corner)}
{circuit.spiral_models(circuits, top, F0)}
{net}
VCC vcc 0 {rec.vcc * corners.get(corner).vcc_scale}
IB 0 ibias {rec.ibias}
{_inst_lines(net, skip=("XIN",), top=top)}
RL rfout 0 {Z0}
IIN 0 min dc 0 ac 1
.control
set filetype=binary
ac lin 1 {F0} {F0}
write zin_data.raw v(min)
quit
.endc
.end
"""
    ngspice.run(deck, run, "zin", outputs=("zin_data.raw",))
    return complex(ngspice.read_raw(run / "zin_data.raw", plots=1)[0].vec("v(min)")[0])


def mirror_icq(circuits: dict, rec, ib: float, run: Path, corner: str = "typ", top: str = NAME) -> float:
    """Collector current of the core with the mirror at IBIAS = ib (DC run of pa_bias and pa_core,
    the collector tied to VCC through a 0-V source)."""
    net = circuit.netlist(circuits, top, "sim")
    deck = f"""* mirror
{corners.deck_lines(corner)}
{circuit.spiral_models(circuits, top, F0)}
{net}
VCC vcc 0 {rec.vcc * corners.get(corner).vcc_scale}
IB 0 ibias {ib}
{_inst_lines(net, skip=("XIN", "XLOAD"), top=top)}
VM vcc col 0
.control
set filetype=binary
op
let ic = i(VM)
settype notype ic
write icq_data.raw ic
quit
.endc
.end
"""
    ngspice.run(deck, run, "icq", outputs=("icq_data.raw",))
    return float(np.real(ngspice.read_raw(run / "icq_data.raw", plots=1)[0].vec("ic")[0]))


# ---------------------------------------------------------------- back-annotation
def backannotate_design(recs: dict, par: dict, ropt: float, cout: float, gout: float, run: Path, say) -> dict:
    """Re-solve the load and the pi match with a layout's parasitics: LP, CS and LO so that the devices
    see Y = 1/Ropt at their collector terminals (their own Cout and Gout included, as in the load's
    solve; of the solutions, the one nearest the values without layout), then CIM1, CIM2 and LIM for
    the greatest annotated S21 at typ with |S11| kept under the aim on the schematic at typ, slow, fast
    and on the annotated schematic at typ (the match is judged before and after extraction). A fixed
    budget of AC runs."""
    recs = dict(recs)
    top = recs[NAME]
    roles = blocks.desc(NAME)["benches"]["sparam"]["pins"]
    out_devs = [dv.name for dv in blocks.build_circuit("pa_core", recs).devs]

    def tree():
        return post.Top(NAME, blocks.circuits(NAME, recs))

    def set_load(x):
        lp, cs, lo = x[0] * 1e-12, x[1] * 1e-15, x[2] * 1e-12
        recs["pa_ab_load"] = dataclasses.replace(recs["pa_ab_load"], lp=load_an.spiral_for(lp).to_coil(),
                                                 lo=load_an.spiral_for(lo).to_coil(), cs=load_an.cap(cs))

    ld0 = recs["pa_ab_load"]
    x0 = [Spiral.from_coil(ld0.lp).L() * 1e12, cmim_c(ld0.cs.w, ld0.cs.l) * 1e15, Spiral.from_coil(ld0.lo).L() * 1e12]

    def res_load(x):
        set_load(x)
        y = backannotate_y(tree(), par, run, roles, top.vcc, out_devs, cout, gout)
        return [(y.real - 1 / ropt) * ropt, y.imag * ropt] + [0.02 * (a / b - 1) for a, b in zip(x, x0)]

    r = least_squares(res_load, x0, bounds=([60, 30, 60], [1500, 3000, 1500]), diff_step=2e-3, max_nfev=60)
    set_load(r.x)
    yl = backannotate_y(tree(), par, run, roles, top.vcc, out_devs, cout, gout)
    ld = recs["pa_ab_load"]
    say(f"back-annotated load: LP = {Spiral.from_coil(ld.lp).L() * 1e12:.1f} pH, CS = "
        f"{cmim_c(ld.cs.w, ld.cs.l) * 1e15:.1f} fF, LO = {Spiral.from_coil(ld.lo).L() * 1e12:.1f} pH"
        f": devices see {1 / yl.real:.2f} ohm, B = {yl.imag * 1e3:+.2f} mS (target {ropt:.2f} ohm, 0 mS)")

    m0 = recs["pa_in"]
    c10, c20 = cmim_c(m0.cim1.w, m0.cim1.l), cmim_c(m0.cim2.w, m0.cim2.l)
    l0 = Spiral.from_coil(m0.lim).L()
    none = {"routes": [], "caps": []}

    def set_in(x):
        recs["pa_in"] = dataclasses.replace(recs["pa_in"], cim1=in_an.cap(c10 * x[0]), cim2=in_an.cap(c20 * x[1]),
                                            lim=in_an.spiral_for(l0 * x[2]).to_coil())

    def sims(x) -> tuple[list, float]:
        set_in(x)
        t = tree()
        pre = [ba.s_at(t, none, run, roles, top.vcc, top.ibias, F0, c)[0] for c in ("typ", "slow", "fast")]
        g11, g21 = ba.s_at(t, par, run, roles, top.vcc, top.ibias, F0, "typ")
        db = [20 * math.log10(max(abs(g), 1e-12)) for g in pre + [g11]]
        return db, 20 * math.log10(abs(g21))

    # The match is judged before extraction at every corner and after it at typ: CIM1, CIM2 and LIM
    # maximise the annotated S21 at typ while every one of the four |S11| stays at or under S11_AIM
    # (a penalty of 10 dB per dB over it). Nelder-Mead from the schematic's own match, a fixed budget
    # of 80 evaluations of four AC runs each.
    best = {"f": 1e9, "x": [1.0, 1.0, 1.0], "r": [], "s21": None}

    def obj(x):
        rr, s21 = sims(x)
        f = -s21 + 10 * sum(max(0.0, v - S11_AIM) for v in rr)
        if f < best["f"]:
            best.update(f=f, x=list(x), r=rr, s21=s21)
        return f

    minimize(obj, [1.0, 1.0, 1.0], method="Nelder-Mead",
             options={"maxfev": 80, "xatol": 0.003, "fatol": 0.01,
                      "initial_simplex": [[1.0, 1.0, 1.0], [1.15, 1.0, 1.0], [1.0, 1.15, 1.0], [1.0, 1.0, 0.9]]})
    set_in(best["x"])
    rr = best["r"]
    m = recs["pa_in"]
    say(f"back-annotated match: CIM1 = {cmim_c(m.cim1.w, m.cim1.l) * 1e15:.1f} fF, LIM = "
        f"{Spiral.from_coil(m.lim).L() * 1e12:.1f} pH, CIM2 = {cmim_c(m.cim2.w, m.cim2.l) * 1e15:.1f} fF"
        f": S11 before extraction {rr[0]:.1f} / {rr[1]:.1f} / {rr[2]:.1f} dB (typ / slow / fast), with the layout "
        f"{rr[3]:.1f} dB and S21 {best['s21']:.2f} dB (typ) [greatest annotated S21 with every |S11| <= {S11_AIM} dB]")
    return recs


def backannotate_y(top: post.Top, par, run, roles, vcc, out_devs, cout, gout) -> complex:
    return ba.load_y(top, par, run, roles, vcc, out_devs, cout, gout, F0)


def class_ab_dc(ipk: float, icq: float) -> float:
    """DC term of the collector current Icq + Ia cos(theta) clipped at 0, with Icq + Ia = Ipk:
    (Icq phi + Ia sin phi) / pi, phi = arccos(-Icq / Ia) the half conduction angle."""
    ia = ipk - icq
    if not (ia > 0 and icq >= 0):
        raise ValueError(f"Ipk {ipk} and Icq {icq}: need Ipk > Icq >= 0")
    phi = math.acos(max(-1.0, -icq / ia))
    return (icq * phi + ia * math.sin(phi)) / math.pi


def layout_currents(ipk: float, icq: float, pout_w: float, zin_min: complex, ib_q: float,
                    ibias: float) -> dict:
    """The currents the layout's wires are sized for, at the OP1dB target drive (Pout = pout_w): core
    peak Ipk and DC (class_ab_dc); input peak sqrt(2 Pin / Re Zin(MIN)) with Pin = Pout over the
    specification's least gain; bias IBIAS plus the base DC at that drive (core DC / beta, beta =
    Icq / Ib at the quiescent point)."""
    idc = class_ab_dc(ipk, icq)
    pin = pout_w / 10 ** (spec.row("gain_ss").limit / 10)
    if not zin_min.real > 0:
        raise ValueError(f"Re Zin(MIN) = {zin_min.real} ohm")
    beta = icq / ib_q
    return {"i_core_peak": ipk, "i_core_dc": idc, "i_input_peak": math.sqrt(2 * pin / zin_min.real),
            "i_bias_dc": ibias + idc / beta}


# ---------------------------------------------------------------- the whole analysis
def analyse(run: Path) -> tuple[dict, list, list]:
    """Every block's design record, the figure records and the report lines (module docstring)."""
    rep: list[str] = []

    def say(s: str) -> None:
        rep.append(s)
        print(s)
    say("== Agrelle hand analysis: pa_ab, class-AB 28 GHz stage (typ corner: hbt_typ, 27 C)")
    ft = hbt.ft_sweep(run / "ft", "typ", VCC)
    j = ft["j_peak_ma_um"]
    say(f"peak fT {ft['ft_peak'] / 1e9:.1f} GHz at Ic {ft['ic_peak'] * 1e3:.2f} mA (Nx={ft['nx']}, "
        f"{ft['nx'] * hbt.LE_UNIT_UM:.1f} um): J_peak = {j:.3f} mA/um  [ngspice fT sweep, fT = f*|h21| at 30 GHz]")
    vk = hbt.knee(j, run / "knee", "typ", vcc=VCC)
    say(f"knee voltage Vk = {vk:.3f} V  [ngspice IC-VCE sweep at J_peak, Ic = {hbt.KNEE_FRACTION:.0%} of the active-region line]")
    psat_w = 10 ** (PSAT_TARGET_DBM / 10) * 1e-3
    ropt = (VCC - vk) ** 2 / (2 * psat_w)
    say(f"Ropt = (VCC - Vk)^2 / (2 Psat) = ({VCC} - {vk:.3f})^2 / (2 x {psat_w * 1e3:.1f} mW) = {ropt:.2f} ohm"
        f"  [Class-AB, F and F-1 PAs at 28 GHz thesis, sections 2.5.2.2 (P = V^2/2R) and 2.6.3.1 (knee)]")
    p1 = 10 ** ((spec.row('op1db').limit + OP1DB_MARGIN_DB) / 10) * 1e-3
    i1 = math.sqrt(2 * p1 / ropt)
    ipk = 2 * i1
    core, cn = core_an.size(ipk, j)
    say(f"at OP1dB target {spec.row('op1db').limit + OP1DB_MARGIN_DB:.0f} dBm: I1 = sqrt(2P/Ropt) = {i1 * 1e3:.1f} mA, "
        f"Ipk = 2 I1 = {ipk * 1e3:.1f} mA  [thesis section 2.6.3.2: fundamental of a half-sine is Ipk/2]")
    say(f"emitter length = Ipk / J_peak = {cn['le_um']:.1f} um -> {cn['n_emitters']} emitters -> {core.n_dev} x "
        f"npn13G2 Nx={core.nx} ({cn['le_drawn_um']:.1f} um)  [thesis section 3.2.2: current density at peak fT]")
    icq = ipk * ICQ_PER_IPK
    say(f"Icq = Ipk x {ICQ_PER_IPK:.3f} = {icq * 1e3:.2f} mA  [class-AB; thesis section 3.3 biases at ~12 mA]")
    cb = hbt.output_admittance(core.n_dev, core.nx, icq, F0, run / "cout", "typ", VCC)
    say(f"core at Icq: VBE = {cb['vbe']:.4f} V, Ib = {cb['ib'] * 1e6:.1f} uA; "
        f"Cout = Im(Y22)/omega = {cb['cout'] * 1e15:.1f} fF, Gout = {cb['gout'] * 1e3:.3f} mS  [ngspice AC at 28 GHz]")
    load = load_an.design(ropt, cb["cout"], cb["gout"], F0, say)
    bias = bias_an.design(F0, say)
    recs = {"pa_in": in_an.start(), "pa_bias": bias, "pa_core": core, "pa_ab_load": load,
            NAME: Design(vcc=VCC, ibias=0.0, icq_target=icq, ropt=ropt, vk=vk, backannotated_from=None,
                         i_core_peak=ipk, i_core_dc=0.0, i_input_peak=0.0, i_bias_dc=0.0)}
    circuits = blocks.circuits(NAME, recs)
    ratio = core.n_dev * core.nx / bias.qref_nx
    tb = bias_an.tune_ibias(lambda ib: mirror_icq(circuits, recs[NAME], ib, run / "ibias"), icq, ratio)
    recs[NAME] = dataclasses.replace(recs[NAME], ibias=tb["ibias"])
    say(f"mirror: QREF Nx={bias.qref_nx}, nominal ratio {tb['ratio_nominal']:.0f}; IBIAS = {tb['ibias'] * 1e3:.4f} mA gives "
        f"Icq = {tb['icq'] * 1e3:.2f} mA  [ngspice DC of mirror + feed + core]")
    zin = zin_at_min(blocks.circuits(NAME, recs), recs[NAME], run / "zin")
    say(f"Zin at MIN (into RB||CB, base, with the load and 50-ohm RFOUT) = {zin.real:.2f} {zin.imag:+.2f}j ohm  [ngspice AC]")
    recs["pa_in"] = in_an.design(zin, F0, say)
    cur = layout_currents(ipk, icq, p1, zin, cb["ib"], recs[NAME].ibias)
    recs[NAME] = dataclasses.replace(recs[NAME], **cur)
    say(f"currents the layout is sized for: core {cur['i_core_peak'] * 1e3:.1f} mA peak (Ipk), "
        f"{cur['i_core_dc'] * 1e3:.1f} mA DC (clipped class-AB waveform, Icq = {icq * 1e3:.1f} mA); input "
        f"{cur['i_input_peak'] * 1e3:.1f} mA peak (sqrt(2 Pin / Re Zin(MIN)), Pin = {p1 * 1e3:.1f} mW / "
        f"{spec.row('gain_ss').limit:g} dB); bias {cur['i_bias_dc'] * 1e3:.2f} mA DC (IBIAS + base DC)")
    if PARASITICS.is_file():
        par = json.loads(PARASITICS.read_text())
        say(f"back-annotation with the layout parasitics in blocks/pa_ab/parasitics.json (drawn from the design "
            f"{par['design_sha256']}): {len(par['routes'])} route records, {len(par['caps'])} pex capacitances")
        recs = backannotate_design(recs, par, ropt, cb["cout"], cb["gout"], run / "backannotate", say)
        recs[NAME] = dataclasses.replace(recs[NAME], backannotated_from=par["design_sha256"])
        for blk, key in (("pa_ab_load", "lp"), ("pa_ab_load", "lo"), ("pa_in", "lim")):
            say(f"  {key.upper()} spiral: {Spiral.from_coil(getattr(recs[blk], key)).describe(F0)}")
    else:
        say("no layout parasitics (blocks/pa_ab/parasitics.json): the design is not back-annotated")
    say("caps (square cap_cmim, C = 1.5 fF/um^2 A + 40 aF/um P, kit model):")
    circuits = blocks.circuits(NAME, recs)
    for _, b, dv in circuit.devices_flat(circuits, NAME):
        if dv.kind == "cap_cmim":
            say(f"  {dv.name}: {dv.size.w:.2f} x {dv.size.l:.2f} um = {cmim_c(dv.size.w, dv.size.l) * 1e15:.1f} fF")
    say("resistors (rppd, R = 70e-6/w + 260 l/w, the kit symbol's expression):")
    for _, b, dv in circuit.devices_flat(circuits, NAME):
        if dv.kind == "rppd":
            say(f"  {dv.name}: w = {dv.size.w} um, l = {dv.size.l} um -> {rppd_r(dv.size.w, dv.size.l, dv.size.b):.1f} ohm")
    say("worked check (compare only, passes nothing): thesis class-F-1 tanks, Table 3.6")
    for w in worked_resonance_check():
        where = "" if w["inside"] is None else (" - inside that band" if w["inside"] else " - OUTSIDE that band")
        say(f"  {w['tank']}: {w['L'] * 1e12:.0f} pH with {w['C'] * 1e15:.0f} fF resonates at {w['f'] / 1e9:.2f} GHz "
            f"= {w['harmonic']:.3f} f0; the text assigns it {w['assigned']}{where}")
    run_id = f"analysis/typ: python -m agrelle.flow analysis --block {NAME} (ngspice-45 decks in build/{NAME}/analysis/)"

    def rec(q, v, u, block=NAME):
        return {"block": block, "row": None, "quantity": q, "value": float(f"{v:.4g}"), "unit": u,
                "corner": "typ", "view": "analysis", "run": run_id}
    figs = [rec("npn13G2 peak fT (Nx=10, VCE 1.5 V)", ft["ft_peak"] / 1e9, "GHz"),
            rec("Current density at peak fT", j, "mA/um"),
            rec("Knee voltage Vk", vk, "V"),
            rec("Ropt = (VCC - Vk)^2 / (2 Psat target)", ropt, "ohm"),
            rec("Total emitter length", core.n_dev * core.nx * hbt.LE_UNIT_UM, "um", "pa_core"),
            rec("Quiescent collector current target", icq * 1e3, "mA"),
            rec("IBIAS for the target Icq", recs[NAME].ibias * 1e3, "mA"),
            rec("Device output capacitance Cout = Im(Y22)/omega", cb["cout"] * 1e15, "fF", "pa_core"),
            rec("Zin at the match output, real part", zin.real, "ohm"),
            rec("Zin at the match output, imaginary part", zin.imag, "ohm")]
    for blk, _, dv in circuit.devices_flat(circuits, NAME):
        if dv.kind != "spiral":
            continue
        sp = Spiral.from_coil(dv.size)
        figs += [rec(f"Spiral {dv.name}: L (lumped model)", sp.L() * 1e12, "pH", blk),
                 rec(f"Spiral {dv.name}: series R at 28 GHz (lumped model)", sp.R_ac(F0), "ohm", blk),
                 rec(f"Spiral {dv.name}: L by Mohan current sheet + leads (second formula)",
                     sp.L("current_sheet") * 1e12, "pH", blk)]
    return recs, figs, rep
