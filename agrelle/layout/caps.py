"""Wiring onto the kit's cmim (plain klayout.db): its top plate is TopMetal1 (no TopVia2, no
TopMetal2 drawn by the PCell), its bottom plate Metal5."""
from __future__ import annotations

import klayout.db as db

from . import LayoutError, geom


def cap_vias(cell: db.Cell, tm2: db.DBox, top_plate: db.DBox) -> int:
    """TopVia2 array joining a TopMetal2 wire to a cmim top plate (TopMetal1) where they overlap
    (TV2.c/TV2.d 0.5 um enclosure kept as margin)."""
    a = tm2 & top_plate
    if a.empty() or a.width() < 1.9 or a.height() < 1.9:
        raise LayoutError(f"TopMetal2 {tm2} lands on the cap top plate {top_plate} over too little")
    size, space, e1, e2 = geom.VIA["TopVia2"]
    return geom.cut_array(cell, "TopVia2", a, size, space, max(e1, e2))
