"""Placing our spirals (agrelle.spiral) and the keep-out check around them (plain klayout.db).

Each spiral is drawn unrotated in its own cell (Spiral.lvs_line's net order: lead LA is the
circuit's first net of the spiral) and instantiated in the block cell, possibly mirrored or turned:
the kit's LVS orders the terminals in the spiral cell's own frame, so an instance mirror or
rotation does not change the order (probes/spiral_probe: 'instmir', 'instrot90').
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from . import LayoutError, geom
from .geom import dbox, snap
from .layers import METALS

CLEAR_IND = 20.0       # other metal to a spiral's winding, edge to edge (rule of thumb)
ORIENTS = ("n", "mx", "my", "r180")


@dataclass
class PlacedSpiral:
    name: str                   # device name, e.g. LIM
    key: str                    # the design record field it was drawn from
    cell: db.Cell               # the spiral's own cell
    coil: db.DBox               # outer square of the winding, in the block's frame
    orient: str
    outer: float
    leads: dict                 # 'LA'/'LB' -> (x, y, width, +1 up / -1 down), block frame
    lead_boxes: list = field(default_factory=list)

    def info(self, t: db.DTrans | None = None) -> dict:
        """layout.json entry, mapped by `t` (block frame -> the file's frame)."""
        from .ports import orient_in
        t = t or db.DTrans()
        c = self.coil.transformed(t)
        leads = {}
        for k, (x, y, w, d) in self.leads.items():
            p = t * db.DPoint(x, y)
            leads[k] = [snap(p.x), snap(p.y), w, -d if t.is_mirror() else d]
        return {"key": self.key, "cell": self.cell.name, "origin": [snap(c.left), snap(c.bottom)],
                "orient": orient_in(t, self.orient), "outer_um": self.outer, "leads": leads}


def place_spiral(parent: db.Cell, sp, cell_name: str, name: str, key: str, x0: float, y0: float,
                 orient: str = "n") -> PlacedSpiral:
    """Spiral `sp` (agrelle.spiral.Spiral) as its own cell `cell_name`, instantiated in `parent`
    with the coil's outer square at [x0, x0+D] x [y0, y0+D]. orient: 'n' as drawn (leads down),
    'mx' mirrored left-right (lead LA on the right), 'my' mirrored top-bottom (leads up), 'r180'
    both. Leads are returned in the parent's frame as (x, y of the lead end, width, +1 up / -1
    down)."""
    if orient not in ORIENTS:
        raise LayoutError(f"{name}: orientation {orient!r}")
    ly = parent.layout()
    D = sp.outer
    x0, y0 = snap(x0), snap(y0)
    child, leads = sp.make_cell(ly, cell_name)
    t = {"n": db.DTrans(db.DVector(x0, y0)),
         "mx": db.DTrans(2, True, db.DVector(snap(x0 + D), y0)),
         "my": db.DTrans(0, True, db.DVector(x0, snap(y0 + D))),
         "r180": db.DTrans(2, False, db.DVector(snap(x0 + D), snap(y0 + D)))}[orient]
    parent.insert(db.DCellInstArray(child.cell_index(), t))
    coil = dbox(x0, y0, x0 + D, y0 + D)
    out = {}
    for k, ld in leads.items():
        pnt = t * db.DPoint(ld.x, ld.y)
        out[k] = (snap(pnt.x), snap(pnt.y), ld.width, 1 if orient in ("my", "r180") else -1)
    placed = db.DBox(0, 0, D, D).transformed(t)
    if placed != coil:
        raise LayoutError(f"{name}: coil placed at {placed}, expected {coil}")
    return PlacedSpiral(name, key, child, coil, orient, D, out)


def check_keepout(top: db.Cell, spirals: list[tuple[PlacedSpiral, db.DTrans]],
                  clear: float = CLEAR_IND) -> list[str]:
    """No metal (nor MIM) other than a spiral's own cell and its own lead wires within `clear` of
    its coil. `spirals`: (placed spiral, its block's transform into `top`'s frame)."""
    ly = top.layout()
    own_cells = {s.cell.cell_index() for s, _ in spirals}
    allm = db.Region()
    for m in METALS + ["MIM"]:
        it = top.begin_shapes_rec(geom.layer(ly, m))
        while not it.at_end():
            if not any(e.inst().cell_index in own_cells for e in it.path()):
                s = it.shape()
                if s.is_box() or s.is_polygon() or s.is_path():
                    allm.insert(s.polygon.transformed(it.trans()))
            it.next()
    allm.merge()
    probs = []
    for s, t in spirals:
        coil = s.coil.transformed(t)
        reg = allm & db.Region(coil.enlarged(clear, clear).to_itype(ly.dbu))
        for b in s.lead_boxes:
            reg -= db.Region(b.transformed(t).to_itype(ly.dbu))
        reg.merge()
        if not reg.is_empty():
            probs.append(f"{s.name}: metal within {clear} um of the winding at {reg.bbox().to_dtype(ly.dbu)}")
    return probs
