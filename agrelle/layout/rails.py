"""GND rail segments, p+ substrate taps and the Metal3..TopMetal1 band (plain klayout.db).

A rail segment is a block's own piece of a GND rail that runs across several blocks; segments of
neighbouring blocks abut (their via arrays are kept 1 um off the segment ends so that two arrays
never meet). Each segment carries a p+ substrate tap in its lower-left corner, so that every block's
substrate and its GND metal are one net inside the block.
"""
from __future__ import annotations

import klayout.db as db

from . import LayoutError, geom
from .geom import dbox


def substrate_tap(cell: db.Cell, x0: float, x1: float, y0: float, top: str = "Metal3") -> None:
    """p+ substrate tap (Activ + pSD, a Cont row, Metal1) at [x0, x1] x [y0 + 0.5, y0 + 1.5],
    stacked up to `top` over [x0, x1] x [y0, y0 + 2] (the bottom metal of the GND it ties)."""
    act = geom.rect(cell, "Activ", dbox(x0, y0 + 0.5, x1, y0 + 1.5))
    geom.rect(cell, "pSD", act.enlarged(0.2, 0.2))
    geom.contacts(cell, act)
    box = dbox(x0, y0, x1, y0 + 2.0)
    geom.via_stack(cell, box, "Metal1", top, via_area=box)


def gnd_rail(cell: db.Cell, x0: float, x1: float, y0: float, y1: float,
             notches: list | None = None, tap: bool = True, top: str = "TopMetal2") -> None:
    """GND rail segment [x0, x1] x [y0, y1]: Metal3..`top` (TopMetal2 or TopMetal1) with via arrays
    kept 1 um off the segment ends. `notches` (x ranges) leave TopMetal1 and TopMetal2 out there: a
    TopMetal2 wire crosses the rail over its Metal3..Metal5, or a cap whose bottom plate is GND sits
    on the rail's Metal5. A p+ substrate tap sits in its lower-left corner (y0 is the edge the tap
    sits on: the lower edge in the cell's own frame)."""
    pieces, a0 = [], x0
    for a, b in sorted(notches or []):
        if not (a0 < a < b < x1):
            raise LayoutError(f"rail notch ({a}, {b}) is not inside the rail [{a0}, {x1}]")
        pieces.append((a0, a))
        a0 = b
    pieces.append((a0, x1))
    geom.via_stack(cell, dbox(x0, y0, x1, y1), "Metal3", "Metal5",
                   via_area=dbox(x0 + 1.0, y0, x1 - 1.0, y1))
    for a, b in pieces:
        if b - a < 4.0:              # too short for its own via arrays: left out with the notch
            continue
        area = dbox(a, y0, b, y1)
        ups = ("TopMetal1", "TopMetal2") if top == "TopMetal2" else ("TopMetal1",)
        for m in ups:
            geom.rect(cell, m, area)
        va = dbox(a + 1.0, y0, b - 1.0, y1)
        for v in ("TopVia1", "TopVia2")[:len(ups)]:
            size, space, e1, e2 = geom.VIA[v]
            geom.cut_array(cell, v, va, size, space, max(e1, e2))
    if tap:
        substrate_tap(cell, x0 + 3.0, x0 + 9.0, y0 + 1.0)


def band_stack(cell: db.Cell, m_box: db.DBox, tm1_box: db.DBox, via_area: db.DBox | None = None) -> None:
    """Metal3..Metal5 over m_box and TopMetal1 over tm1_box (which holds m_box), with
    Via3/Via4/TopVia1 arrays over m_box (or via_area)."""
    va = via_area or m_box
    geom.via_stack(cell, m_box, "Metal3", "Metal5", via_area=va)
    geom.rect(cell, "TopMetal1", tm1_box)
    size, space, e1, e2 = geom.VIA["TopVia1"]
    geom.cut_array(cell, "TopVia1", va & tm1_box, size, space, max(e1, e2))
