"""pa_ab_load's hand analysis: the class-AB load for Ropt at the collector, solved for the device's
own output capacitance and conductance (from agrelle.hbt, handed down by the top's analysis)."""
from __future__ import annotations

import math

from scipy.optimize import least_squares

from agrelle.design import Cap
from agrelle.passives import cmim_side_um
from agrelle.spiral import Spiral

from .design import Design

Z0 = 50.0
CDEC_F = 3.0e-12                # on-chip VCC decoupling
SPIRAL_W_UM = 6.0               # LP, LO: TopMetal2 width and spacing
SPIRAL_S_UM = 3.0


class LoadError(RuntimeError):
    pass


def spiral_for(L: float) -> Spiral:
    return Spiral.solve_for_L(L, width=SPIRAL_W_UM, spacing=SPIRAL_S_UM)


def solve_output(ropt: float, cout: float, gout: float, f0: float, lo_factory=None) -> dict:
    """Load network: shunt LP to VCC at the collector, series CS from the collector to RFOUT and
    a shunt spiral LO from RFOUT to GND.

    Why LO: a series capacitor ahead of a 50-ohm load only lowers the conductance the collector
    sees (G of 50 ohm in series with any reactance is at most 1/50 S), so LP and CS alone cannot
    bring 50 ohm down to Ropt. LO across the load and CS in series form a high-pass L-section:
    50 || jX_LO = Ropt' + jX, CS cancels the jX (L-match, Class-AB, F and F-1 PAs at 28 GHz thesis,
    section 2.5.2.2). LP then resonates the device output capacitance alone,
    LP = 1/(omega^2 Cout) (thesis section 3.6.3). Ropt' = 1/(1/Ropt - Gout) leaves room for the
    device's own output conductance. Lossless first pass; lo_factory(L) -> spiral adds LO's loss."""
    w0 = 2 * math.pi * f0
    gt = 1 / ropt - gout
    rt = 1 / gt
    if rt >= Z0:
        raise LoadError(f"target {rt:.1f} ohm is not below {Z0} ohm: no down-transform needed")
    x = math.sqrt(rt * Z0 * Z0 / (Z0 - rt))           # 50 || jX has real part rt
    lo = x / w0
    xs = Z0 * Z0 * x / (Z0 * Z0 + x * x)             # its imaginary part, cancelled by CS
    cs = 1 / (w0 * xs)
    if lo_factory is not None:
        def res(v):
            c, L = v[0] * 1e-15, v[1] * 1e-12
            zlo = lo_factory(L).z_series(f0)
            z = 1 / (1 / Z0 + 1 / zlo) + 1 / (1j * w0 * c)
            y = 1 / z
            return [(y.real - gt) / gt, y.imag / gt]
        r = least_squares(res, [cs * 1e15, lo * 1e12], bounds=([10, 10], [5000, 3000]), diff_step=1e-3,
                          max_nfev=200)
        cs, lo = r.x[0] * 1e-15, r.x[1] * 1e-12
        if max(abs(v) for v in res(r.x)) > 0.02:   # spiral inner diameter is on a 0.01 um grid
            raise LoadError(f"output match with the lossy LO did not converge: {res(r.x)}")
    lp = 1 / (w0 * w0 * cout)
    return {"cs": cs, "lo": lo, "lp": lp, "r_target": rt}


def cap(c: float) -> Cap:
    s = cmim_side_um(c)
    return Cap(s, s)


def design(ropt: float, cout: float, gout: float, f0: float, say) -> Design:
    """LP, CS, LO (LP's own loss folded into the conductance target, three passes) and CDEC."""
    g_lp = 0.0
    for _ in range(3):
        o = solve_output(ropt, cout, gout + g_lp, f0, lo_factory=spiral_for)
        lp = spiral_for(o["lp"])
        g_lp = (1 / lp.z_series(f0)).real
    lo = spiral_for(o["lo"])
    say(f"load: LP = 1/(omega^2 Cout) = {o['lp'] * 1e12:.1f} pH; L-section to Ropt' = {o['r_target']:.2f} ohm "
        f"(1/Ropt less Gout and LP's loss G = {g_lp * 1e3:.3f} mS): CS = {o['cs'] * 1e15:.1f} fF series, "
        f"LO = {o['lo'] * 1e12:.1f} pH shunt at RFOUT  [thesis sections 2.5.2.2, 3.6.3]")
    say(f"  LP spiral: {lp.describe(f0)}")
    say(f"  LO spiral: {lo.describe(f0)}")
    return Design(lp=lp.to_coil(), cs=cap(o["cs"]), lo=lo.to_coil(), cdec=cap(CDEC_F))
