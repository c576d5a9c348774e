"""Straight wires and their routes.json records, in the frame of the block cell they are drawn in.

routes.json: one record per drawn straight wire longer than 5 um on the path from a device terminal
to its net: net, block (the block that drew it), terminal (<device>.<terminal> with the circuit's
device and terminal names, agrelle.devices, or PIN.<pin> for a pin route), layer, length_um (drawn
centre-line length), width_um, points [x0, y0, x1, y1] (centre line, in the frame of the cell the
file is written for), plus carries (every terminal whose current flows through a shared trunk
piece; trunks nest), parallel (an id shared by the same wire drawn on several stacked metals,
joined by via arrays) and share (the fraction of the terminal's class current the piece carries).
Wide plates (the N1 and MIN plates, the buses, the GND band) are recorded as their centre-line strip
between the points their currents enter and leave.

A block keeps its records in its own frame; its parent maps them into its frame (`mapped`) and
renumbers the parallel ids over all its children (`renumber_parallel`), in drawing order.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from . import LayoutError, geom
from .geom import dbox, snap

MIN_RECORDED_UM = 5.0


@dataclass
class Wires:
    cell: db.Cell
    block: str
    records: list = field(default_factory=list)        # points unsnapped, in the block's frame
    lead_boxes: dict = field(default_factory=dict)     # spiral -> boxes of its own lead wires
    _pid: int = 0

    def seg(self, net: str, layer: str, x0: float, y0: float, x1: float, y1: float, w: float,
            term: str | None = None, carries=None, parallel: str | None = None, share: float = 1.0,
            lead_of: str | None = None) -> db.DBox:
        """Straight wire of width w whose centre line runs from (x0, y0) to (x1, y1) (horizontal or
        vertical); the box ends exactly at the two points. Recorded when `term` is given and the
        centre line is longer than 5 um. `lead_of`: the wire is that spiral's own lead wire (the
        keep-out check lets it come near the coil)."""
        if x0 != x1 and y0 != y1:
            raise LayoutError(f"{net}: wire ({x0},{y0})-({x1},{y1}) is not Manhattan")
        h = w / 2
        if y0 == y1:
            b = dbox(min(x0, x1), y0 - h, max(x0, x1), y0 + h)
        else:
            b = dbox(x0 - h, min(y0, y1), x0 + h, max(y0, y1))
        geom.rect(self.cell, layer, b)
        if lead_of:
            self.lead_boxes.setdefault(lead_of, []).append(b)
        if term:
            self.note(net, layer, x0, y0, x1, y1, w, term, carries, parallel, share)
        return b

    def note(self, net: str, layer: str, x0: float, y0: float, x1: float, y1: float, w: float,
             term: str, carries=None, parallel: str | None = None, share: float = 1.0) -> None:
        """Record a straight piece of a wider drawn shape (a bus or a plate) as a route: centre line
        (x0, y0)-(x1, y1), width w. Only if longer than 5 um."""
        ln = abs(snap(x1) - snap(x0)) + abs(snap(y1) - snap(y0))
        if ln <= MIN_RECORDED_UM:
            return
        rec = {"net": net, "block": self.block, "terminal": term, "layer": layer,
               "length_um": round(ln, 3), "width_um": round(w, 3), "points": [x0, y0, x1, y1]}
        if carries:
            rec["carries"] = list(carries)
        if parallel:
            rec["parallel"] = parallel
        if share != 1.0:
            rec["share"] = round(share, 6)
        self.records.append(rec)

    def new_parallel(self) -> str:
        self._pid += 1
        return f"p{self._pid}"

    def stack_seg(self, net, layers, x0, y0, x1, y1, w, term=None, carries=None, share=1.0,
                  via_area: db.DBox | None = None, lead_of: str | None = None) -> db.DBox:
        """The same wire on several adjacent metals (bottom..top) joined by via arrays over
        `via_area` (default: the whole wire)."""
        pid = self.new_parallel()
        boxes = [self.seg(net, m, x0, y0, x1, y1, w, term, carries,
                          parallel=pid if len(layers) > 1 else None, share=share, lead_of=lead_of)
                 for m in layers]
        b = boxes[0]
        geom.via_stack(self.cell, b, layers[0], layers[-1], via_area=via_area)
        return b


def mapped(records: list, t: db.DTrans | None = None, nets: dict | None = None,
           pins: tuple = (), snapped: bool = True) -> list:
    """Records with their points mapped by `t` (child frame -> this frame) and (unless `snapped` is
    False: a parent maps them further) snapped to the grid. `nets`
    renames a child's pin nets to the parent's nets; a child's pin route (PIN.<child pin>) whose net
    is one of the parent's `pins` is renamed PIN.<that pin>."""
    out = []
    for r in records:
        r = dict(r)
        x0, y0, x1, y1 = r["points"]
        if t is not None:
            p0, p1 = t * db.DPoint(x0, y0), t * db.DPoint(x1, y1)
            x0, y0, x1, y1 = p0.x, p0.y, p1.x, p1.y
        r["points"] = [snap(x0), snap(y0), snap(x1), snap(y1)] if snapped else [x0, y0, x1, y1]
        if nets:
            r["net"] = nets.get(r["net"], r["net"])
            if r["terminal"].startswith("PIN."):
                p = nets.get(r["terminal"][4:], r["terminal"][4:])
                if p in pins:
                    r["terminal"] = f"PIN.{p}"
            if r.get("carries"):
                r["carries"] = [f"PIN.{nets.get(c[4:], c[4:])}" if c.startswith("PIN.") else c
                                for c in r["carries"]]
        out.append(r)
    return out


def renumber_parallel(groups: list[list]) -> list:
    """Concatenate lists of records (one per child, drawing order), giving every child's parallel
    groups fresh ids p1, p2, ... in order of first appearance."""
    out, n = [], 0
    for recs in groups:
        local: dict = {}
        for r in recs:
            r = dict(r)
            if r.get("parallel"):
                if r["parallel"] not in local:
                    n += 1
                    local[r["parallel"]] = f"p{n}"
                r["parallel"] = local[r["parallel"]]
            out.append(r)
    return out
