"""The one copy of the passive models the project uses: metal sheet resistance and thickness, skin
effect, the self inductance of a straight bar, cap_cmim and rppd values and sizes.

Sources:
  sheet resistance (target, ohm/sq): SG13G2 Process Specification, section 2.13 (snake structures);
  thickness: section 2.16; TopVia2 resistance: section 2.14;
  cap_cmim: the kit's model (cap_carea 1.5 fF/um^2, perimeter 40 aF/um), which is also what the
    kit's LVS reads from w and l;
  rppd: the value expression of the kit's xschem symbol (rppd.sym), which the LVS netlist carries:
    R = 70e-6/w + 260 ((b+1) l + (1.081 (w + 6 nm) + 0.18 um) b) / (w + 6 nm), w and l in metres.
Lengths are um unless a name says otherwise.
"""
from __future__ import annotations

import math

from .spec import conditions as _conditions

F0 = _conditions()["f0"]      # the specification's frequency (spec/table.json), where R(f) is fitted
MU0 = 4e-7 * math.pi

# (sheet resistance ohm/sq, thickness m): sections 2.13 and 2.16
LAYER_RS_T = {
    "Metal1": (0.115, 0.42e-6), "Metal2": (0.088, 0.49e-6), "Metal3": (0.088, 0.49e-6),
    "Metal4": (0.088, 0.49e-6), "Metal5": (0.088, 0.49e-6),
    "TopMetal1": (0.018, 2.0e-6), "TopMetal2": (0.011, 3.0e-6),
}
R_TOPVIA2 = 1.1          # ohm per TopVia2, RTV2 target (0.5 .. 2.2), section 2.14

MIM_CA = 1.5e-15         # F/um^2
MIM_CP = 40e-18          # F/um (perimeter)
RPPD_RSH = 260.0         # ohm/sq
RPPD_HEAD = 70.0         # ohm um: both heads, over the width in um
RPPD_L_MIN_UM = 0.5


class PassiveError(ValueError):
    pass


def skin_factor(rs: float, t: float, f: float = F0) -> float:
    """R_ac / R_dc = t / (delta (1 - exp(-t/delta))), delta = sqrt(rho / (pi f mu0)), rho = rs t.

    The expression of Yue & Wong (IEEE JSSC 1998): current in one skin depth from one face. It is
    pessimistic where current uses both faces; proximity and crowding are not modelled."""
    if f <= 0:
        return 1.0
    delta = math.sqrt(rs * t / (math.pi * f * MU0))
    return t / (delta * (1 - math.exp(-t / delta)))


def bar_L(l_um: float, w_um: float, t_um: float) -> float:
    """Self partial inductance (H) of a straight bar, Greenhouse (IEEE Trans. PHP 1974):
    mu0 l / (2 pi) (ln(2 l/(w + t)) + 0.50049 + (w + t)/(3 l))."""
    l, wt = l_um * 1e-6, (w_um + t_um) * 1e-6
    return MU0 * l / (2 * math.pi) * (math.log(2 * l / wt) + 0.50049 + wt / (3 * l))


def route_rl(layer: str, length_um: float, width_um: float, f: float = F0) -> tuple[float, float]:
    """Series R (sheet resistance x squares x skin factor at f) and L (bar_L) of a straight wire."""
    if layer not in LAYER_RS_T:
        raise PassiveError(f"route on unknown layer {layer!r}")
    if not (length_um > 0 and width_um > 0):
        raise PassiveError(f"route of length {length_um} and width {width_um}")
    rs, t = LAYER_RS_T[layer]
    return rs * length_um / width_um * skin_factor(rs, t, f), bar_L(length_um, width_um, t * 1e6)


def cmim_c(w_um: float, l_um: float) -> float:
    """cap_cmim capacitance (F) of a w x l um plate (kit model)."""
    return MIM_CA * w_um * l_um + MIM_CP * 2 * (w_um + l_um)


def cmim_side_um(c: float) -> float:
    """Side (um, 0.01 um steps) of a square cap_cmim of capacitance c: MIM_CA s^2 + 4 MIM_CP s = c."""
    a, b = MIM_CA, 4 * MIM_CP
    s = (-b + math.sqrt(b * b + 4 * a * c)) / (2 * a)
    return round(s, 2)


def rppd_r(w_um: float, l_um: float, b: int = 0) -> float:
    """rppd value (ohm): the kit symbol's expression (module docstring)."""
    w, l = w_um * 1e-6, l_um * 1e-6
    return 70.0e-6 / w + RPPD_RSH * ((b + 1) * l + (1.081 * (w + 6.0e-9) + 0.18e-6) * b) / (w + 6.0e-9)


def rppd_dims(r: float, l_um: float | None = None) -> dict:
    """rppd w, l (um, 0.01 um steps), b = 0 for resistance r. Short resistors take the minimum
    length and solve for w; below 1 um of width, w = 1 um and l is solved instead."""
    if l_um is None:
        l_um = RPPD_L_MIN_UM
        w = (RPPD_HEAD + RPPD_RSH * l_um) / r
        if w < 1.0:
            w = 1.0
            l_um = (r - RPPD_HEAD / w) * (w + 0.006) / RPPD_RSH
    else:
        w = (RPPD_HEAD + RPPD_RSH * l_um) / r
    return {"w": round(w, 2), "l": round(l_um, 2), "b": 0}
