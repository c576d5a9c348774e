"""pa_ab's layout: the four children placed by their ports, the pins at the cell's edge.

pa_ab draws nothing of its own but its pins: each child draws its devices, wires and its segment of
the GND rail in its own cell and frame (blocks/<child>/layout.py), and pa_ab
  * plans the children in order, computing each interface value it hands down from the extents and
    ports the children already planned report (the MIN plate height, LBB's place east of LIM, the
    BASE landing and reach, the rail, the core's east end, the cell's edges), and
  * places each child by landing one of its ports on a port of a child already placed:
      pa_in           the anchor (its frame is the row frame while planning)
      pa_bias  MIN    onto pa_in's MIN (the MIN plate hands over)
      pa_core  BASE   onto pa_bias's BASE (mirrored top-bottom: the BASE bus at the row's level)
      pa_ab_load COL  onto pa_core's COL (the riser leaves the COL bus at device kr)
  * and finally shifts the whole so that the cell's bounding box starts at (0, 0).
Pins (a TopMetal2 stub with a pin shape and a text): RFIN, GND (the rail's west end, pa_in), VCC
(pa_ab_load) on the west edge, RFOUT (pa_ab_load) on the east edge, IBIAS (pa_bias) on the top edge.
Why each piece sits where it does: blocks/pa_ab/layout.md and each child's notes.md.
"""
from __future__ import annotations

import dataclasses

import klayout.db as db

from agrelle.layout import LayoutError
from agrelle.layout.block import BlockLayout
from agrelle.layout.geom import snap
from agrelle.layout.ports import trans_dict
from agrelle.layout.spirals import CLEAR_IND

RAIL_H = 8.0           # least GND rail height along the core and east of it (the east segment's height)
RAIL_MIN = 6.0         # least rail height under the input row
GAP = 3.0              # the east edge this far past the bias column
CORE_EAST_OVER = 12.0  # the east edge (the RFOUT route's end) at least this far past the core's rail end
TOP_MARGIN = 5.0       # the top edge (IBIAS pin) above the higher spiral keep-out (LIM's, LBB's)

# top pin -> (child instance, its port)
PINS = {"RFIN": ("XIN", "RFIN"), "GND": ("XIN", "GND"), "VCC": ("XLOAD", "VCC"),
        "RFOUT": ("XLOAD", "RFOUT"), "IBIAS": ("XBIAS", "IBIAS")}


class Layout(BlockLayout):
    name = "pa_ab"
    PIN_CLASSES = {"RFIN": "input", "RFOUT": "rf_out", "VCC": "core", "IBIAS": "bias", "GND": "core"}

    def __init__(self, ly: db.Layout, records: dict):
        super().__init__(ly, records)
        from agrelle import blocks
        for c in self.desc["children"]:
            self.add_child(c["inst"], blocks.module(c["block"], "layout").Layout(ly, records))
        self.k = {ch.inst: ch for ch in self.children}
        need = {"XIN": "pa_in", "XBIAS": "pa_bias", "XCORE": "pa_core", "XLOAD": "pa_ab_load"}
        have = {ch.inst: ch.gen.name for ch in self.children}
        if have != need:
            raise LayoutError(f"pa_ab: children {have}, this floorplan is for {need}")
        self.ifaces: dict = {}

    # ------------------------------------------------------------ floorplan
    def plan(self, iface=None):
        XIN, XBIAS, XCORE, XLOAD = (self.k[x] for x in ("XIN", "XBIAS", "XCORE", "XLOAD"))
        gi, gb, gc, gl = XIN.gen, XBIAS.gen, XCORE.gen, XLOAD.gen
        px = lambda ch, x: self.from_child(ch, x, 0.0)[0]      # noqa: E731 (child x -> row frame)
        py = lambda ch, y: self.from_child(ch, 0.0, y)[1]      # noqa: E731
        cx = lambda ch, x: self.to_child(ch, x, 0.0)[0]        # noqa: E731 (row frame -> child x)
        cy = lambda ch, y: self.to_child(ch, 0.0, y)[1]        # noqa: E731

        # MIN plate: as tall as both ends can take, at least what each needs
        h_min = snap(max(gi.min_plate[0], gb.min_plate[0], min(gi.min_plate[1], gb.min_plate[1])))
        # pa_in: the anchor; its frame is the row frame (y = 0: the row top T) until the final shift
        ii = gi.Iface(h_min=h_min)
        gi.plan(ii)
        XIN.trans = db.DTrans()
        # pa_bias's line: its MIN port onto pa_in's; LBB CLEAR_IND east of LIM's coil
        bi = gb.Iface(h_min=h_min, base_h=gc.base_h)
        gb.plan_line(bi)
        self.place(XBIAS, "MIN", XIN, "MIN")
        bi.lbb_left = cx(XBIAS, px(XIN, gi.extents["lim_coil"].right) + CLEAR_IND)
        gb.plan_line(bi)
        self.place(XBIAS, "MIN", XIN, "MIN")
        # pa_core, mirrored: its BASE port onto pa_bias's BASE stack; the bus begins under the stack
        # (the core's west edge is pa_bias's east edge) and runs east under LBB's lead LB
        base = self.child_port(XBIAS, "BASE")
        b_east = px(XBIAS, gb.extents["east"])
        ci = gc.Iface(base_land=(snap(base.box[0] - b_east), snap(base.box[2] - b_east)), riser_w=gl.riser_w)
        gc.plan(ci)
        self.place(XCORE, "BASE", XBIAS, "BASE", mirror=True)
        ci.base_reach = cx(XCORE, px(XBIAS, gb.extents["base_reach"]))
        gc.plan(ci)
        self.place(XCORE, "BASE", XBIAS, "BASE", mirror=True)
        if abs(px(XCORE, 0.0) - b_east) > 1e-6:
            raise LayoutError("pa_core's west edge is not pa_bias's east edge")
        # the GND rail: one bottom edge for every segment, each segment as tall as its block allows
        core_rail_top = py(XCORE, gc.extents["rail_near"])
        in_rail_top = py(XIN, gi.extents["rail_top"])
        bias_rail_top = min(core_rail_top, py(XBIAS, gb.extents["rail_top_own"]))
        y_rb = snap(min(core_rail_top - RAIL_H, in_rail_top - RAIL_MIN, bias_rail_top - RAIL_MIN))
        east_rail_top = snap(y_rb + RAIL_H)
        ci.rail_far = cy(XCORE, y_rb)
        gc.plan(ci)
        self.place(XCORE, "BASE", XBIAS, "BASE", mirror=True)
        # pa_bias's column: east of the core's rail end, under the top edge
        core_east = px(XCORE, gc.extents["east"])
        y_top = snap(max(py(XIN, gi.extents["top"]), py(XBIAS, gb.extents["top"])) + TOP_MARGIN)
        bi.rail_bottom, bi.rail_top_max = cy(XBIAS, y_rb), cy(XBIAS, core_rail_top)
        bi.core_east = cx(XBIAS, core_east)
        bi.base_bus_east = cx(XBIAS, px(XCORE, gc.extents["base_bus_east"]))
        bi.column_rail_top, bi.y_top, bi.column_rail = cy(XBIAS, east_rail_top), cy(XBIAS, y_top), False
        gb.plan_line(bi)
        gb.plan_column()
        self.place(XBIAS, "MIN", XIN, "MIN")
        # pa_ab_load: its COL port onto pa_core's; its rail segment from the core's rail end east,
        # notched under CREF (pa_bias's cap on the rail); the cell's west edge far enough west for
        # CDEC, the east edge past the bias column, LO and the core
        col = self.child_port(XCORE, "COL")
        li = gl.Iface(col_term=col.term, col_feeds=col.feeds)
        gl.plan(li)
        self.place(XLOAD, "COL", XCORE, "COL")
        land = db.DBox(*col.box).transformed(XLOAD.trans.inverted())
        li.col_land = (snap(land.bottom), snap(land.top))
        li.rail_bottom, li.rail_top = cy(XLOAD, y_rb), cy(XLOAD, east_rail_top)
        li.rail_west = cx(XLOAD, core_east)
        n0, n1 = gb.extents["cref_notch"]
        li.notches = ((cx(XLOAD, px(XBIAS, n0)), cx(XLOAD, px(XBIAS, n1))),)
        x_west = snap(min(px(XIN, gi.extents["west"]), px(XLOAD, gl.extents["west_need"])))
        x_east = snap(max(px(XBIAS, gb.extents["column_right"]) + GAP, px(XLOAD, gl.extents["east_need"]),
                          core_east + CORE_EAST_OVER))
        li.x_west, li.x_east = cx(XLOAD, x_west), cx(XLOAD, x_east)
        gl.plan(li)
        self.place(XLOAD, "COL", XCORE, "COL")
        # pa_in again, with what the others decided: west edge, rail, what its MIN plate carries
        minp = gb.ports["MIN"]
        ii.x_west, ii.rail_bottom = cx(XIN, x_west), cy(XIN, y_rb)
        ii.min_term, ii.min_feeds = minp.term, minp.feeds
        gi.plan(ii)
        self.place(XBIAS, "MIN", XIN, "MIN")
        self.ifaces = {"XIN": ii, "XBIAS": bi, "XCORE": ci, "XLOAD": li}
        # the cell's bottom edge: the lowest child (pa_ab_load's coils or CDEC); the row top T ends up
        # that far above the cell's bottom edge
        y_bottom = snap(min(py(XIN, gi.extents["bottom"]), py(XBIAS, gb.extents["bottom"]),
                            py(XLOAD, gl.extents["bottom"])))
        self.row = {"x_west": x_west, "x_east": x_east, "y_rail": [y_rb, core_rail_top], "y_top": y_top,
                    "y_bottom": y_bottom,
                    "bounds": {"pa_in": (x_west, px(XIN, gi.extents["east"])),
                               "pa_bias": (px(XIN, gi.extents["east"]), b_east),
                               "pa_core": (b_east, core_east), "pa_ab_load": (core_east, x_east)}}

    # ------------------------------------------------------------ drawing
    def draw(self):
        """Each child draws and routes itself in its own cell; then the whole is shifted so that its
        bounding box starts at (0, 0): by the planned west and bottom edges, checked against what was
        drawn (and the east and top edges too)."""
        for ch in self.children:
            ch.gen.draw()
            ch.gen.route()
            ch.gen.finish()
        bb = db.DBox()
        for ch in self.children:
            bb += ch.gen.cell.dbbox().transformed(ch.trans)
        if abs(bb.left - self.row["x_west"]) > 1e-6:
            raise LayoutError(f"the drawn cell reaches x = {bb.left}, west of its west edge {self.row['x_west']}")
        if abs(bb.right - self.row["x_east"]) > 1e-6:
            raise LayoutError(f"the drawn cell reaches x = {bb.right}, not its east edge {self.row['x_east']}")
        for edge, got in (("y_top", bb.top), ("y_bottom", bb.bottom)):
            if abs(got - self.row[edge]) > 1e-6:
                raise LayoutError(f"the drawn cell reaches {got}, not its planned {edge} {self.row[edge]}")
        self.shift = db.DTrans(db.DVector(-self.row["x_west"], -self.row["y_bottom"]))
        for ch in self.children:
            ch.trans = self.shift * ch.trans

    # ------------------------------------------------------------ routing: the instances and the pins
    def route(self):
        self.instantiate()
        for pin, (inst, port) in PINS.items():
            p = self.child_port(self.k[inst], port)
            self.port(pin, **{k: getattr(p, k) for k in ("net", "layer", "point", "width", "direction", "box")},
                      pin=True)
            if self.k[inst].nets.get(p.net) != pin:
                raise LayoutError(f"pa_ab pin {pin} on {inst}.{port}, which is net {p.net}")
        self.info.update(self.facts())

    def facts(self) -> dict:
        """layout.json facts in the top frame (the old whole-cell generator's, where they still mean
        something, plus the interface values handed down)."""
        s = self.shift
        T = snap(s.disp.y)
        X = self.k
        gi, gb, gc, gl = (X[x].gen for x in ("XIN", "XBIAS", "XCORE", "XLOAD"))
        tx = lambda x: snap(x + s.disp.x)                      # noqa: E731 (row frame -> top frame)
        ty = lambda y: snap(y + T)                             # noqa: E731
        devices, boxes = {}, {}
        for ch in self.children:
            for n, (x, y) in ch.gen.info["devices"].items():
                devices[n] = list(self.from_child(ch, x, y))
            for n, b in ch.gen.info.get("device_boxes", {}).items():
                bb = db.DBox(*b).transformed(ch.trans)
                boxes[n] = [snap(bb.left), snap(bb.bottom), snap(bb.right), snap(bb.top)]
        core = gc.info["core"]
        cdx = snap(X["XCORE"].trans.disp.x)
        bc = gb.info["bias_column"]
        bdx = snap(X["XBIAS"].trans.disp.x)
        band = db.DBox(*core["band"]).transformed(X["XCORE"].trans)
        return {
            "blocks": {b: [tx(x0), tx(x1)] for b, (x0, x1) in self.row["bounds"].items()},
            "devices": devices,
            "device_boxes": boxes,
            "core": {"frame": "pa_core's own frame, its instance mirrored top-bottom: "
                              f"{trans_dict(X['XCORE'].trans)}",
                     "y_dev_core_frame": core["y_dev"],
                     "fingers_x": [[snap(a + cdx), snap(b + cdx)] for a, b in core["fingers_x"]],
                     "band_core_frame": core["band"],
                     "band": [snap(band.left), snap(band.bottom), snap(band.right), snap(band.top)],
                     "col_stacks_x": [[snap(a + cdx), snap(b + cdx)] for a, b in core["col_stacks_x"]]},
            "bias_column": {"x": [snap(x + bdx) for x in bc["x"]],
                            "cref_on_rail": [snap(x + bdx) for x in bc["cref_on_rail"]]},
            "cs_pickup": gl.info["cs_pickup"],
            "y_row_top": T,
            "y_line": self.from_child(X["XIN"], 0.0, gi.f.y_line)[1],
            "y_spiral": ty(CLEAR_IND),
            "y_rail": [ty(v) for v in self.row["y_rail"]],
            "y_col_junction": self.from_child(X["XLOAD"], 0.0, gl.f.yj)[1],
            "y_top": ty(self.row["y_top"]),
            "interfaces": {k: dataclasses.asdict(v) for k, v in self.ifaces.items()},
            "child_ports": {ch.inst: {k: self.child_port(ch, k).to_dict() for k in ch.gen.ports}
                            for ch in self.children},
        }

    def layout_info(self) -> dict:
        out = super().layout_info()
        if abs(out["bbox"][0]) > 1e-6 or abs(out["bbox"][1]) > 1e-6:
            raise LayoutError(f"cell bbox {out['bbox']} does not start at (0, 0)")
        return out
