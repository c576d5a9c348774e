"""pa_f1_load's hand analysis: the inverse class-F load of the Class-AB, F and F-1 PAs at 28 GHz
thesis, section 3.6.5, solved for our device's own output capacitance CP (simulated by the top's
analysis and handed down, never the thesis's 60 fF) with our spirals' loss at each harmonic.

Parallel network (section 3.6.5.1), collector to VCC: CP || (T1 + T2 + LP3), Tk = LPk || CPk.
Equations 3.19 to 3.21 written as reactances (equation 3.20 as printed adds the capacitance C1(2w0)
to inductances; here every term is the reactance of its element at that frequency). A parallel LC
tank has X_k(w) = w LPk / (1 - (w / wk)^2), wk = 1 / sqrt(LPk CPk); the branch X_B = X_1 + X_2 + w LP3:
  f0:  X_B(w0)  = 1 / (w0 CP)       (parallel resonance with CP: open)          (3.19)
  2f0: X_B(2w0) = 1 / (2 w0 CP)     (open again)                                (3.20)
  3f0: X_B(3w0) = 0                 (series resonance: short to VCC)             (3.21)
with w1 between w0 and 2w0 and w2 between 2w0 and 3w0 as section 3.6.5.1 assigns them. Given
a = w1/w0 and b = w2/w0 the three equations are linear in LP1, LP2, LP3; a and b are the free choices,
made by the criterion printed in the report: the least loss of the parallel network at f0 (greatest
|Z_P(f0)|) among the (a, b) on a 0.05 grid whose network meets the section's targets at 2f0 and 3f0.
The lossless solution is then re-tuned with our spirals' lumped model and the kit's cap_cmim
(agrelle.lumped), so that the three conditions hold on the lossy network.

Series network (section 3.6.5.2), collector to RFOUT: the 2f0 tank LS || CS (parallel resonance at
2f0) in series with COM. The thesis's series network presents about 50 ohm at f0; our device wants
less (the top's analysis computes Ropt), so a shunt spiral LO at RFOUT and COM form an L-section
that steps 50 ohm down (LO across the 50-ohm load gives R' + jX', COM and the tank's f0 reactance
cancel jX'); its loss at f0 is printed. LS is the free choice: the least LS (least series loss at
f0) whose series network lowers |Z(2f0)| by at most SERIES_2F0_SHARE from the parallel network's.
"""
from __future__ import annotations

import functools
import math

import numpy as np
from scipy.optimize import least_squares

from agrelle import lumped
from agrelle.design import Cap
from agrelle.passives import MIM_CA, MIM_CP, cmim_c, cmim_side_um
from agrelle.spiral import Spiral, SpiralError

from .design import Design

Z0 = 50.0
CDEC_F = 3.0e-12
WIDTHS = (6.0, 8.0, 10.0, 12.0, 15.0, 20.0)   # parallel-network and LS spirals: TopMetal2 widths tried
                                # (the highest Q at f0 that reaches the inductance is kept)
SPIRAL_S_UM = 3.0
LO_W_UM = 6.0                   # LO as pa_ab's LO
L_MIN = 45e-12                  # least inductance a 1-turn spiral reaches with its leads (about, at 10 um)
C_MIN = 20e-15                  # least cap_cmim kept (a 3.4 um plate)
# Section 3.6.5.1 targets (parallel network, CP included) and the whole load's (the reading of
# the same section): ohm.
TARGETS = {"parallel": {1: (">", 500.0), 2: (">", 150.0), 3: ("<", 10.0)},
           "whole": {2: (">=", 150.0), 3: ("<=", 10.0)}}
SERIES_2F0_SHARE = 0.2          # LS: the series network may lower |Z(2f0)| by at most 20 % from the parallel network's
A_GRID = np.round(np.arange(1.10, 1.951, 0.05), 3)
B_GRID = np.round(np.arange(2.05, 2.951, 0.05), 3)


class LoadError(RuntimeError):
    pass


# ---------------------------------------------------------------- parts
@functools.lru_cache(maxsize=None)
def _spiral(l_fh: int, width: float | None) -> Spiral:
    """The spiral nearest l_fh x 0.1 pH (cached on that grid: the solve takes a fraction of a second);
    width None: of the widths in WIDTHS that reach it, the one with the highest Q at f0."""
    if width is not None:
        return Spiral.solve_for_L(l_fh * 1e-13, width=width, spacing=SPIRAL_S_UM)
    best = None
    for w in WIDTHS:
        try:
            sp = Spiral.solve_for_L(l_fh * 1e-13, width=w, spacing=SPIRAL_S_UM)
        except SpiralError:
            continue
        if best is None or sp.Q() > best.Q():
            best = sp
    if best is None:
        raise SpiralError(f"no spiral of widths {WIDTHS} reaches {l_fh / 10:.1f} pH")
    return best


def spiral_for(L: float, width: float | None = None) -> Spiral:
    return _spiral(int(round(L * 1e13)), width)


def cap(c: float, exact: bool = False) -> Cap:
    """Square cap_cmim of capacitance c: side on the 0.01 um grid, or (exact, while a solve is tuning
    it) unrounded so that the solve sees a smooth function."""
    if exact:
        a, b = MIM_CA, 4 * MIM_CP
        s = (-b + math.sqrt(b * b + 4 * a * c)) / (2 * a)
        return Cap(s, s)
    if c < C_MIN:
        raise LoadError(f"capacitor of {c * 1e15:.1f} fF is under the {C_MIN * 1e15:.0f} fF kept")
    s = cmim_side_um(c)
    return Cap(s, s)


def snap(c: Cap) -> Cap:
    return cap(cmim_c(c.w, c.l))


def tank_x(w: float, L: float, C: float) -> float:
    """Reactance of a lossless parallel LC tank."""
    return w * L / (1 - w * w * L * C)


def lossless_parallel(cp: float, f0: float, a: float, b: float) -> dict:
    """Equations 3.19-3.21 as reactances (module docstring), solved for LP1, LP2, LP3 with
    w1 = a w0, w2 = b w0; CPk = 1 / (wk^2 LPk)."""
    if not (1 < a < 2 and 2 < b < 3):
        raise LoadError(f"a = {a}, b = {b}: w1 must lie in (w0, 2w0) and w2 in (2w0, 3w0)")
    w0 = 2 * math.pi * f0
    rows, rhs = [], []
    for n, x in ((1, 1 / (w0 * cp)), (2, 1 / (2 * w0 * cp)), (3, 0.0)):
        w = n * w0
        rows.append([w / (1 - (n / a) ** 2), w / (1 - (n / b) ** 2), w])
        rhs.append(x)
    lp1, lp2, lp3 = np.linalg.solve(np.array(rows), np.array(rhs))
    cp1, cp2 = 1 / ((a * w0) ** 2 * lp1), 1 / ((b * w0) ** 2 * lp2)
    return {"lp1": lp1, "lp2": lp2, "lp3": lp3, "cp1": cp1, "cp2": cp2, "a": a, "b": b}


def branch_x(v: dict, f: float) -> float:
    """X_B of a lossless solution at f (the left-hand sides of 3.19-3.21)."""
    w = 2 * math.pi * f
    return tank_x(w, v["lp1"], v["cp1"]) + tank_x(w, v["lp2"], v["cp2"]) + w * v["lp3"]


# ---------------------------------------------------------------- closed-form networks
def parallel_network(p: dict, cp: float | None, corner: str = "typ") -> lumped.Network:
    """Parallel network from node col to VCC (grounded), CP from col to ground when given.
    p: spirals lp1, lp2, lp3 (Spiral) and caps cp1, cp2 (Cap)."""
    n = lumped.Network()
    if cp is not None:
        n.c("col", "0", cp, "CP")
    n.spiral("col", "p1", p["lp1"], "LP1").cmim("col", "p1", p["cp1"].w, p["cp1"].l, corner, "CP1")
    n.spiral("p1", "p2", p["lp2"], "LP2").cmim("p1", "p2", p["cp2"].w, p["cp2"].l, corner, "CP2")
    n.spiral("p2", "vcc", p["lp3"], "LP3")
    return n


def series_network(s: dict, corner: str = "typ", n: lumped.Network | None = None) -> lumped.Network:
    """Series network col - LS||CS - s1 - COM - rfout, LO rfout - ground, 50 ohm at rfout."""
    n = n if n is not None else lumped.Network()
    n.spiral("col", "s1", s["ls"], "LS").cmim("col", "s1", s["cs"].w, s["cs"].l, corner, "CS")
    n.cmim("s1", "rfout", s["com"].w, s["com"].l, corner, "COM")
    n.spiral("rfout", "0", s["lo"], "LO")
    n.r("rfout", "0", Z0, "RL")
    return n


def parts(d: Design) -> dict:
    g = {k: Spiral.from_coil(getattr(d, k)) for k in ("lp1", "lp2", "lp3", "ls", "lo")}
    g.update({k: getattr(d, k) for k in ("cp1", "cp2", "cs", "com")})
    return g


def impedances(d: Design, cp: float, f0: float, corner: str = "typ") -> dict:
    """|Z| and Z at f0, 2f0, 3f0 (RFOUT into 50 ohm, VCC an AC ground): 'parallel' (the parallel
    network with CP), 'whole' (everything the intrinsic collector sees: CP, parallel and series
    networks), 'terminal' (the load network alone, at the collector terminal)."""
    p = parts(d)
    out = {}
    for view in ("parallel", "whole", "terminal"):
        net = parallel_network(p, None if view == "terminal" else cp, corner)
        if view != "parallel":
            series_network(p, corner, net)
        out[view] = {k: net.z_at("col", k * f0, grounded=("0", "vcc")) for k in (1, 2, 3)}
    return out


# ---------------------------------------------------------------- the solve
class _Scaled:
    """A realised spiral's lumped model with its inductance scaled to L and its resistances with it
    (same Q): stands in for a spiral while a solve moves L continuously."""

    def __init__(self, ref_elements: dict, L: float):
        self.e, self.L_value = ref_elements, L

    def elements(self) -> dict:
        e = dict(self.e)
        k = self.L_value / e["L"]
        for key in ("L1", "L2", "R2", "Rdc"):
            e[key] *= k
        e["L"] = self.L_value
        return e


def margin(z: dict) -> float:
    """The least of the three targets' margins (log ratio; > 0 when all three are met)."""
    return min(math.log(abs(z[1]) / TARGETS["parallel"][1][1]), math.log(abs(z[2]) / TARGETS["parallel"][2][1]),
               math.log(TARGETS["parallel"][3][1] / abs(z[3])))


@functools.lru_cache(maxsize=None)
def _ref_elements(l_ph: int) -> dict:
    return spiral_for(l_ph * 1e-12).elements()


def _tuned_parallel(cp: float, f0: float, a: float, b: float, evals: int = 300) -> dict:
    """From the lossless solution (elements clamped to the least realisable sizes), LP1, CP1, LP2,
    CP2, LP3 moved together (Nelder-Mead on their logarithms, `evals` evaluations) to the greatest
    least margin over the three targets on the lossy network (spirals as _Scaled models of the
    realised spiral nearest each lossless value, caps continuous); then the inductances realised as
    spirals (0.1 pH grid) and the caps put on their 0.01 um grid."""
    from scipy.optimize import minimize
    v = lossless_parallel(cp, f0, a, b)
    if min(v["lp1"], v["lp2"], v["lp3"]) <= 0 or min(v["cp1"], v["cp2"]) <= 0:
        raise LoadError(f"a={a} b={b}: a negative element")
    lo = np.array([L_MIN, C_MIN, L_MIN, C_MIN, L_MIN])
    x0 = np.maximum([v["lp1"], v["cp1"], v["lp2"], v["cp2"], v["lp3"]], lo)
    refs = [_ref_elements(int(round(max(x0[k], L_MIN) * 1e12))) for k in (0, 2, 4)]

    def net(x):
        x = np.maximum(x, lo)
        p = {"lp1": _Scaled(refs[0], x[0]), "lp2": _Scaled(refs[1], x[2]), "lp3": _Scaled(refs[2], x[4]),
             "cp1": cap(x[1], True), "cp2": cap(x[3], True)}
        return parallel_network(p, cp)

    def obj(u):
        x = np.exp(u)
        n = net(x)
        z = {k: n.z_at("col", k * f0, ("0", "vcc")) for k in (1, 2, 3)}
        pen = float(np.sum(np.maximum(0, np.log(lo / x))))
        return -margin(z) + 10 * pen
    r = minimize(obj, np.log(x0), method="Nelder-Mead", options={"maxfev": evals, "xatol": 1e-3, "fatol": 1e-4})
    x = np.maximum(np.exp(r.x), lo)
    p = {"lp1": spiral_for(x[0]), "lp2": spiral_for(x[2]), "lp3": spiral_for(x[4]), "cp1": cap(x[1]), "cp2": cap(x[3])}
    n = parallel_network(p, cp)
    z = {k: n.z_at("col", k * f0, ("0", "vcc")) for k in (1, 2, 3)}
    return {"parts": p, "z": z, "lossless": v, "a": a, "b": b, "margin": margin(z)}


def _meets(z: dict, targets: dict) -> bool:
    ok = True
    for k, (sense, lim) in targets.items():
        m = abs(z[k])
        ok &= {">": m > lim, ">=": m >= lim, "<": m < lim, "<=": m <= lim}[sense]
    return bool(ok)


def choose_parallel(cp: float, f0: float, say=print, keep: int = 4) -> dict:
    """Screen (a, b) on the grid by the lossless solution's margin on the lossy network (elements
    clamped to the least realisable sizes), tune the best `keep` (_tuned_parallel) and keep the one
    with the greatest least margin over the three targets of section 3.6.5.1 (the network closest to
    meeting all three, or among those meeting them the one with the most room)."""
    scored = []
    for a in A_GRID:
        for b in B_GRID:
            try:
                v = lossless_parallel(cp, f0, float(a), float(b))
            except (LoadError, np.linalg.LinAlgError):
                continue
            if min(v.values()) <= 0:
                continue
            lo = {"lp1": L_MIN, "lp2": L_MIN, "lp3": L_MIN, "cp1": C_MIN, "cp2": C_MIN}
            x = {k: max(v[k], lo[k]) for k in lo}
            p = {"lp1": _Scaled(_ref_elements(int(round(x["lp1"] * 1e12))), x["lp1"]),
                 "lp2": _Scaled(_ref_elements(int(round(x["lp2"] * 1e12))), x["lp2"]),
                 "lp3": _Scaled(_ref_elements(int(round(x["lp3"] * 1e12))), x["lp3"]),
                 "cp1": cap(x["cp1"], True), "cp2": cap(x["cp2"], True)}
            n = parallel_network(p, cp)
            scored.append((margin({k: n.z_at("col", k * f0, ("0", "vcc")) for k in (1, 2, 3)}), float(a), float(b)))
    if not scored:
        raise LoadError(f"no (a, b) on the grid gives positive elements for CP = {cp * 1e15:.1f} fF")
    scored.sort(reverse=True)
    best = None
    for _, a, b in scored[:keep]:
        t = _tuned_parallel(cp, f0, a, b)
        if best is None or t["margin"] > best["margin"]:
            best = t
    best.update(screened=len(scored), tuned=min(keep, len(scored)), meets=best["margin"] > 0)
    return best


def solve_series(par: dict, cp: float, gout: float, ropt: float, f0: float, ls_l: float,
                 x_extra: float = 0.0) -> dict:
    """COM and LO (LS, CS fixed) so that the intrinsic collector sees Y = 1/Ropt + (Gout removed)
    at f0: Y(CP + parallel + series networks) + Gout = 1 / (Ropt + j x_extra)."""
    ls = spiral_for(ls_l)
    w0 = 2 * math.pi * f0

    def tank_res(x):          # CS for the LS||CS parallel resonance at 2f0 on the lossy model
        n = lumped.Network().spiral("a", "0", ls, "LS").cmim("a", "0", *(lambda c: (c.w, c.l))(cap(x[0] * 1e-15, True)),
                                                                   "typ", "CS")
        return [(1 / n.z_at("a", 2 * f0)).imag * 50]
    r = least_squares(tank_res, [1 / ((2 * w0) ** 2 * ls.L()) * 1e15], bounds=([C_MIN * 1e15], [3000]),
                      diff_step=1e-3, max_nfev=40)
    cs = cap(r.x[0] * 1e-15)
    yt = 1 / complex(ropt, x_extra)

    def build(x, exact=True):
        s = {"ls": ls, "cs": cs, "com": cap(x[0] * 1e-15, exact), "lo": spiral_for(x[1] * 1e-12, LO_W_UM)}
        n = parallel_network(par, cp)
        series_network(s, "typ", n)
        return s, n

    def res(x):
        _, n = build(x)
        y = 1 / n.z_at("col", f0, ("0", "vcc")) + gout
        return [(y.real - yt.real) * ropt, (y.imag - yt.imag) * ropt]
    best = None
    for com0, lo0 in ((300, 250), (800, 500), (200, 150)):
        rr = least_squares(res, [com0, lo0], bounds=([C_MIN * 1e15, 60], [5000, 2000]), diff_step=1e-3, max_nfev=60)
        if best is None or rr.cost < best.cost:
            best = rr
        if rr.cost < 1e-6:
            break
    s, n = build(best.x, exact=False)
    y = 1 / n.z_at("col", f0, ("0", "vcc")) + gout
    err = max(abs((y.real - yt.real) * ropt), abs((y.imag - yt.imag) * ropt))
    if err > 0.03:
        raise LoadError(f"series network for Ropt {ropt:.2f} ohm did not converge (residual {err:.3f})")
    return {"parts": s, "residual": err}


def series_loss_db(d: Design, cp: float, gout: float, f0: float) -> dict:
    """Power lost in the load network at f0 with the device as a current source: the fraction of the
    power delivered into the network (Gout excluded) that reaches the 50-ohm load, and where it goes
    (parallel network's conductance; the series path's loss)."""
    p = parts(d)
    whole = parallel_network(p, cp)
    series_network(p, "typ", whole)
    y_whole = 1 / whole.z_at("col", f0, ("0", "vcc"))
    par = parallel_network(p, cp)
    g_par = (1 / par.z_at("col", f0, ("0", "vcc"))).real
    # series path: voltage transfer to RL from the collector voltage
    ser = series_network(p, "typ")
    z_ser = ser.z_at("col", f0)
    g_ser = (1 / z_ser).real
    # power into RL for 1 V at col: by the series chain col - tank - s1 - COM - rfout || LO || RL
    zt = lumped.Network().spiral("col", "s1", p["ls"], "LS").cmim("col", "s1", p["cs"].w, p["cs"].l, "typ", "CS")
    zt.cmim("s1", "rfout", p["com"].w, p["com"].l, "typ", "COM")
    z_chain = zt.z_at("col", f0, ("0", "rfout"))      # col to rfout through tank and COM (rfout grounded)
    z_out = lumped.Network().spiral("rfout", "0", p["lo"], "LO").r("rfout", "0", Z0, "RL").z_at("rfout", f0)
    i = 1 / (z_chain + z_out)
    v_out = i * z_out
    p_rl = abs(v_out) ** 2 / (2 * Z0)
    p_in = 0.5 * y_whole.real
    return {"to_load": p_rl / p_in, "loss_db": -10 * math.log10(p_rl / p_in),
            "parallel_share": g_par / y_whole.real, "series_share": (g_ser - 2 * p_rl) / y_whole.real}


def choose_ls(par: dict, cp: float, gout: float, ropt: float, f0: float, say=print) -> dict:
    """The least LS on a 20 pH grid (least series loss at f0) for which the series network lowers the
    whole load's |Z(2f0)| by at most SERIES_2F0_SHARE from the parallel network's own, at typ; the
    greatest-|Z(2f0)| LS when none does."""
    z2p = abs(par["z"][2])
    tried = []
    for ls_ph in range(60, 401, 20):
        try:
            s = solve_series(par["parts"], cp, gout, ropt, f0, ls_ph * 1e-12)
        except (LoadError, SpiralError):
            continue
        n = parallel_network(par["parts"], cp)
        series_network(s["parts"], "typ", n)
        z2 = abs(n.z_at("col", 2 * f0, ("0", "vcc")))
        s["ls_ph"], s["z2_whole"] = ls_ph, z2
        tried.append(s)
        if z2 >= (1 - SERIES_2F0_SHARE) * z2p:
            s["criterion_met"] = True
            return s
    if not tried:
        raise LoadError("no LS in 60..400 pH gives a series network for Ropt")
    s = max(tried, key=lambda t: t["z2_whole"])
    s["criterion_met"] = False
    return s


def design(ropt: float, cp: float, gout: float, f0: float, say=print, x_extra: float = 0.0) -> Design:
    """The whole load for Ropt at the intrinsic collector (module docstring)."""
    par = choose_parallel(cp, f0, say=say)
    v = par["lossless"]
    say(f"parallel network (thesis section 3.6.5.1, equations 3.19-3.21 as reactances), CP = {cp * 1e15:.1f} fF "
        f"(the core's simulated output capacitance): screened {par['screened']} (a, b) pairs with realisable "
        f"elements, tuned {par['tuned']}; chosen w1 = {par['a']:.2f} w0, w2 = {par['b']:.2f} w0 [criterion: "
        f"the greatest least margin over the three targets |Z_P| > 500 / > 150 / < 10 ohm at f0 / 2f0 / 3f0]")
    say(f"  lossless: LP1 = {v['lp1'] * 1e12:.1f} pH, CP1 = {v['cp1'] * 1e15:.1f} fF, LP2 = {v['lp2'] * 1e12:.1f} pH, "
        f"CP2 = {v['cp2'] * 1e15:.1f} fF, LP3 = {v['lp3'] * 1e12:.1f} pH; X_B = 1/(w0 CP) = {1 / (2 * math.pi * f0 * cp):.2f}"
        f" ohm at f0, 1/(2 w0 CP) = {1 / (4 * math.pi * f0 * cp):.2f} ohm at 2f0, 0 at 3f0")
    p = par["parts"]
    say(f"  tuned with our spirals and cap_cmim: CP1 = {cmim_c(p['cp1'].w, p['cp1'].l) * 1e15:.1f} fF, "
        f"CP2 = {cmim_c(p['cp2'].w, p['cp2'].l) * 1e15:.1f} fF; |Z_P| = {abs(par['z'][1]):.0f} / "
        f"{abs(par['z'][2]):.0f} / {abs(par['z'][3]):.1f} ohm at f0 / 2f0 / 3f0")
    for k in ("lp1", "lp2", "lp3"):
        say(f"  {k.upper()} spiral: {p[k].describe(f0)}")
    s = choose_ls(par, cp, gout, ropt, f0, say)
    sp = s["parts"]
    say(f"series network (section 3.6.5.2) and step-down: LS = {sp['ls'].L() * 1e12:.1f} pH || CS = "
        f"{cmim_c(sp['cs'].w, sp['cs'].l) * 1e15:.1f} fF (resonant at 2f0 on the lossy model), COM = "
        f"{cmim_c(sp['com'].w, sp['com'].l) * 1e15:.1f} fF, LO = {sp['lo'].L() * 1e12:.1f} pH at RFOUT "
        f"[LS criterion: the least LS on a 20 pH grid whose series network lowers |Z(2f0)| by at most "
        f"{SERIES_2F0_SHARE:.0%} from the parallel network's ({s['z2_whole']:.0f} ohm against {abs(par['z'][2]):.0f} ohm"
        f"{'' if s['criterion_met'] else '; NOT MET by any LS: the greatest |Z(2f0)| is kept'})]")
    for k in ("ls", "lo"):
        say(f"  {k.upper()} spiral: {sp[k].describe(f0)}")
    return Design(lp1=p["lp1"].to_coil(), cp1=p["cp1"], lp2=p["lp2"].to_coil(), cp2=p["cp2"],
                  lp3=p["lp3"].to_coil(), ls=sp["ls"].to_coil(), cs=sp["cs"], com=sp["com"],
                  lo=sp["lo"].to_coil(), cdec=cap(CDEC_F))
