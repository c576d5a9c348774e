"""pa_in's hand analysis: the DC block and the pi match CIM1 - LIM - CIM2 from 50 ohm to the input
impedance at MIN (simulated by the top's analysis and handed down)."""
from __future__ import annotations

import math

from scipy.optimize import least_squares

from agrelle.design import Cap
from agrelle.passives import cmim_side_um
from agrelle.spiral import Spiral

from .design import Design

Z0 = 50.0
PI_START = (297e-15, 113e-12, 325e-15)   # CIM1, LIM, CIM2 start of the match solve (thesis section 3.6.1)
CDC_F = 300e-15                 # input DC block (small: it also cuts the gain below 10 GHz, blocks/pa_ab/notes.md)
SPIRAL_W_UM = 6.0
SPIRAL_S_UM = 3.0


class MatchError(RuntimeError):
    pass


def spiral_for(L: float) -> Spiral:
    return Spiral.solve_for_L(L, width=SPIRAL_W_UM, spacing=SPIRAL_S_UM)


def cap(c: float) -> Cap:
    s = cmim_side_um(c)
    return Cap(s, s)


def start() -> Design:
    """The match at its starting values (before Zin is known): the thesis's tuned pi."""
    return Design(cdc=cap(CDC_F), cim1=cap(PI_START[0]), lim=spiral_for(PI_START[1]).to_coil(),
                  cim2=cap(PI_START[2]))


def pi_input(zin: complex, cdc: float, f0: float, lim_factory=spiral_for, start=PI_START) -> dict:
    """Pi match CIM1 - LIM - CIM2 (with the DC block CDC in series at RFIN) from 50 ohm to the
    simulated input impedance zin at MIN: the impedance seen from RFIN equals 50 ohm. Started
    from the thesis's tuned values (section 3.6.1) and solved by least squares."""
    w0 = 2 * math.pi * f0

    def zfrom(x):
        c1, L, c2 = x[0] * 1e-15, x[1] * 1e-12, x[2] * 1e-15
        zl = lim_factory(L).z_series(f0)
        y2 = 1 / zin + 1j * w0 * c2
        z = 1 / y2 + zl
        y1 = 1 / z + 1j * w0 * c1
        return 1 / y1 + 1 / (1j * w0 * cdc)

    def res(x):
        z = zfrom(x)
        return [(z.real - Z0) / Z0, z.imag / Z0]

    x0 = [start[0] * 1e15, start[1] * 1e12, start[2] * 1e15]
    r = least_squares(res, x0, bounds=([5, 60, 5], [3000, 600, 3000]), diff_step=1e-3, max_nfev=400)
    z = zfrom(r.x)
    if abs(z - Z0) > 1.0:   # spiral inner diameter is on a 0.01 um grid
        raise MatchError(f"pi match did not converge: Z = {z:.2f}")
    return {"cim1": r.x[0] * 1e-15, "lim": r.x[1] * 1e-12, "cim2": r.x[2] * 1e-15, "z_rfin": z}


def design(zin: complex, f0: float, say) -> Design:
    pm = pi_input(zin, CDC_F, f0)
    lim = spiral_for(pm["lim"])
    say(f"pi match: CIM1 = {pm['cim1'] * 1e15:.1f} fF, LIM = {pm['lim'] * 1e12:.1f} pH, CIM2 = {pm['cim2'] * 1e15:.1f} fF"
        f" with CDC = {CDC_F * 1e15:.0f} fF: Z from RFIN = {pm['z_rfin'].real:.2f} {pm['z_rfin'].imag:+.2f}j ohm"
        f"  [thesis section 3.6.1 values as start, least squares]")
    say(f"  LIM spiral: {lim.describe(f0)}")
    return Design(cdc=cap(CDC_F), cim1=cap(pm["cim1"]), lim=lim.to_coil(), cim2=cap(pm["cim2"]))
