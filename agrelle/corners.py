"""The three process/voltage/temperature corners every bench runs, and their deck lines.

typ:  hbt_typ, res_typ, cap_typ, mos_tt,  27 C, VCC nominal
slow: hbt_wcs, res_wcs, cap_wcs, mos_ss,  85 C, VCC -5 %
fast: hbt_bcs, res_bcs, cap_bcs, mos_ff, -40 C, VCC +5 %

The .lib sections are those of the kit's cornerHBT.lib, cornerRES.lib, cornerCAP.lib
and cornerMOSlv.lib (found through the .spiceinit sourcepath), except that the HBT sections are
read from the model copy with qco = 0 (agrelle.models: why, and what else is unchanged) unless a
caller asks for the kit's model as issued (hbt="kit": the tests that document the ngspice bug).
The temperature is set with `.temp`; the benches read "Doing analysis at TEMP = ..." back from the ngspice log
and fail if it is not the corner's (see check_temp_in_log).
"""
from __future__ import annotations

import re
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    libs: tuple[tuple[str, str], ...]  # (library file, section)
    temp: float                         # degrees C
    vcc_scale: float                    # multiplies the nominal VCC

    def vcc(self, vcc_nominal: float) -> float:
        return vcc_nominal * self.vcc_scale


def _libs(hbt: str, res: str, cap: str, mos: str) -> tuple[tuple[str, str], ...]:
    return (("cornerHBT.lib", hbt), ("cornerRES.lib", res),
            ("cornerCAP.lib", cap), ("cornerMOSlv.lib", mos))


CORNERS: dict[str, Corner] = {
    "typ": Corner("typ", _libs("hbt_typ", "res_typ", "cap_typ", "mos_tt"), 27.0, 1.00),
    "slow": Corner("slow", _libs("hbt_wcs", "res_wcs", "cap_wcs", "mos_ss"), 85.0, 0.95),
    "fast": Corner("fast", _libs("hbt_bcs", "res_bcs", "cap_bcs", "mos_ff"), -40.0, 1.05),
}


def get(name: str) -> Corner:
    """The named corner; an unknown name raises KeyError naming the known ones."""
    try:
        return CORNERS[name]
    except KeyError:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None


HBT_MODELS = ("copy", "kit")


def deck_lines(corner: Corner | str, hbt: str = "copy") -> str:
    """The .lib lines and the .temp line for a deck, one per line, ending in a newline. hbt="copy"
    (every bench) reads cornerHBT.lib from the qco = 0 copy by its absolute path; hbt="kit" the kit's
    file as issued."""
    c = get(corner) if isinstance(corner, str) else corner
    if hbt not in HBT_MODELS:
        raise ValueError(f"hbt model {hbt!r}: one of {HBT_MODELS}")
    from . import models
    lines = []
    for f, s in c.libs:
        if f == models.CORNER_FILE and hbt == "copy":
            f = str(models.hbt_corner_lib())
        lines.append(f".lib {f} {s}")
    lines.append(f".temp {c.temp:g}")
    return "\n".join(lines) + "\n"


_TEMP_RE = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")


def check_temp_in_log(log: str, corner: Corner | str) -> None:
    """Raise if the ngspice log shows no analysis, or one at another temperature."""
    c = get(corner) if isinstance(corner, str) else corner
    temps = [float(m.group(1)) for m in _TEMP_RE.finditer(log)]
    if not temps:
        raise RuntimeError("ngspice log names no analysis temperature; cannot confirm the corner")
    bad = [t for t in temps if abs(t - c.temp) > 1e-6]
    if bad:
        raise RuntimeError(f"corner {c.name} wants {c.temp} C but ngspice ran at {bad[0]} C")
