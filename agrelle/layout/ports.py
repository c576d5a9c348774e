"""Ports: where a block's wiring meets its parent's or a neighbour's, in the block cell's own frame.

A port is a name, the block's net on it, a metal, a reference point (where the centre line of the
wire through it crosses into the neighbour), the width of that wire, the direction in which the
connection leaves the block (n, s, e, w) and optionally the landing box (the metal area the two
blocks share). A port may also say which of the block's terminals its net reaches inside the block
(`term`, `feeds`), so that a neighbour whose wire ends on the port can record that wire as the trunk
that carries them (routes.json `terminal` and `carries`).

The parent places a child by landing one of the child's ports on a port of a child already placed
(`onto`): identity or mirrored top-bottom (no rotation: the kit's PCells keep their orientation),
points equal, directions facing each other, same metal, landing boxes overlapping.

Pure klayout.db (venv or klayout -zz).
"""
from __future__ import annotations

from dataclasses import dataclass, replace

import klayout.db as db

from . import LayoutError
from .geom import snap

DIRS = {"n": (0, 1), "s": (0, -1), "e": (1, 0), "w": (-1, 0)}
_BY_VEC = {v: k for k, v in DIRS.items()}
OPPOSITE = {"n": "s", "s": "n", "e": "w", "w": "e"}


@dataclass(frozen=True)
class Port:
    name: str
    net: str
    layer: str
    point: tuple                 # (x, y) um
    width: float                 # um, of the wire through the port
    direction: str               # n, s, e, w: the way the connection leaves the block
    box: tuple | None = None     # (x0, y0, x1, y1) um: the landing area, if any
    term: str | None = None      # terminal a neighbour's trunk to this port is booked to
    feeds: tuple = ()            # terminals the net reaches inside the block through this port
    pin: bool = False            # a pin of the block at its edge (drawn as a pin when it is the top)

    def __post_init__(self):
        if self.direction not in DIRS:
            raise LayoutError(f"port {self.name}: direction {self.direction!r} (n, s, e, w)")

    @property
    def dpoint(self) -> db.DPoint:
        return db.DPoint(*self.point)

    @property
    def dbox(self) -> db.DBox | None:
        return None if self.box is None else db.DBox(*self.box)

    def transformed(self, t: db.DTrans) -> "Port":
        p = t * self.dpoint
        v = t * db.DVector(*DIRS[self.direction])
        d = _BY_VEC[(round(v.x), round(v.y))]
        box = None
        if self.box is not None:
            b = self.dbox.transformed(t)
            box = (snap(b.left), snap(b.bottom), snap(b.right), snap(b.top))
        return replace(self, point=(snap(p.x), snap(p.y)), direction=d, box=box)

    def to_dict(self) -> dict:
        out = {"net": self.net, "layer": self.layer, "point": list(self.point), "width": self.width,
               "direction": self.direction}
        if self.box is not None:
            out["box"] = list(self.box)
        if self.term:
            out["term"] = self.term
        if self.feeds:
            out["feeds"] = list(self.feeds)
        if self.pin:
            out["pin"] = True
        return out


def onto(child: Port, target: Port, mirror: bool = False) -> db.DTrans:
    """The transform (child frame -> the target's frame) that lands `child` on `target`: a
    translation, after a top-bottom mirror if `mirror`. Raises LayoutError unless the directions
    face each other, the metals agree and the landing boxes (when both have one) overlap."""
    base = db.DTrans(0, True, db.DVector(0, 0)) if mirror else db.DTrans()
    c = child.transformed(base)
    t = db.DTrans(0, mirror, db.DVector(target.point[0] - c.point[0], target.point[1] - c.point[1]))
    placed = child.transformed(t)
    where = f"port {child.name} onto {target.name}"
    if abs(placed.point[0] - target.point[0]) > 1e-6 or abs(placed.point[1] - target.point[1]) > 1e-6:
        raise LayoutError(f"{where}: lands at {placed.point}, not {target.point}")
    if placed.direction != OPPOSITE[target.direction]:
        raise LayoutError(f"{where}: leaves {placed.direction}, the target leaves {target.direction}")
    if placed.layer != target.layer:
        raise LayoutError(f"{where}: {placed.layer} onto {target.layer}")
    if placed.box is not None and target.box is not None:
        a, b = placed.dbox, target.dbox
        ov = a & b
        if ov.empty() or ov.width() <= 0 or ov.height() <= 0:
            raise LayoutError(f"{where}: landing boxes {a} and {b} do not overlap")
    return t


def trans_dict(t: db.DTrans) -> dict:
    return {"mirror_x": bool(t.is_mirror()), "rot_deg": 90 * (int(t.rot) % 4),
            "dx": snap(t.disp.x), "dy": snap(t.disp.y)}


ORIENT_MIRRORED = {"n": "my", "my": "n", "mx": "r180", "r180": "mx"}


def orient_in(t: db.DTrans, orient: str) -> str:
    """A spiral instance's orientation code ('n', 'mx', 'my', 'r180') seen through a block
    instance transform (identity or mirrored top-bottom)."""
    if t.rot not in (0, 4):                  # R0 or M0 (mirrored at the x axis)
        raise LayoutError(f"block transform {t} has a rotation")
    return ORIENT_MIRRORED[orient] if t.is_mirror() else orient
