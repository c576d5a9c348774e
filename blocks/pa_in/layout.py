"""pa_in's layout: the input row's west part, hanging from the row top (y = 0 of this frame).

Frame: x = 0 is the row's own west edge (the west edge of CDC's bottom plate, which overhangs its
MIM by 0.6 um), y = 0 is the row top T (every cap's Metal5 plate top at 0).
West to east: RFIN (from the parent's west edge, TopMetal2) onto CDC's top plate; CDC's bottom
plate into an N1 stack and a TopMetal2 N1 plate over CIM1 to LIM's lead LA; LIM's lead LB onto a
TopMetal2 MIN plate over CIM2, on to this block's east edge (x_east), where pa_bias's MIN plate
takes over. LIM above the row, its coil bottom CLEAR_IND above the row top. CIM1's and CIM2's
bottom plates drop into this block's segment of the GND rail under the row (notes.md says why).

Ports: RFIN (west end of the RFIN line, pin), MIN (east end of the MIN plate), GND (west end of
the rail, pin). Interface values: see Iface.
"""
from __future__ import annotations

from dataclasses import dataclass

from agrelle.layout import LayoutError, geom
from agrelle.layout.block import BlockLayout
from agrelle.layout.caps import cap_vias
from agrelle.layout.geom import dbox, snap
from agrelle.layout.rails import gnd_rail
from agrelle.layout.spirals import CLEAR_IND

W_IN = 6.0             # TopMetal2 width of the RFIN line (and the LIM leads' landing)
NODE_W = 4.0           # Metal5..TopMetal2 node stack beside a cap's bottom plate
GAP = 3.0              # default gap between different nets on one metal (>> every rule)
CAP_GAP = 3.0          # TopMetal1 of another node to a MIM edge (MIM.e 0.6, TM1.b 1.64)
ROW_GAP = 3.0          # bottom plate (Metal5) to bottom plate of two caps on different nets
RAIL_MIN = 6.0         # least height of the rail segment under the row (drawn alone)


@dataclass
class Iface:
    """What the parent hands down (defaults: drawn alone)."""
    x_west: float = 0.0                # the parent cell's west edge: RFIN line and rail start there
    h_min: float | None = None         # MIN plate height agreed with the neighbour over MIN
    #                                    (default: the most this block's CIM2 holds, at least W_IN)
    rail_bottom: float | None = None   # bottom of the GND rail (default: RAIL_MIN under its top)
    min_term: str | None = None        # terminal beyond the MIN port the plate's record names
    min_feeds: tuple = ()              # terminals beyond the MIN port it carries
    #                                    (default: the plate to the port is the MIN pin route)


class Layout(BlockLayout):
    name = "pa_in"
    Iface = Iface
    CLASSES = {"*": "input"}
    PIN_CLASSES = {"RFIN": "input", "MIN": "input", "GND": "core"}

    @property
    def min_plate(self) -> tuple[float, float]:
        """(least, most) height of a MIN plate this block can take: at least the LIM lead's
        landing (W_IN), at most CIM2's top plate (+ 0.6)."""
        return W_IN, self.d.cim2.l + 0.6

    # ------------------------------------------------------------ floorplan
    def plan(self, iface=None):
        i = self.iface = self.iface_or_default(iface)
        d = self.d
        from agrelle.spiral import Spiral
        s = self.lim = Spiral.from_coil(d.lim)
        f = self.f = type("Plan", (), {})()
        for k in ("cdc", "cim1", "cim2"):            # the kit cells this block places, in this order
            self.kit("cap_cmim", getattr(d, k))
        f.xc = snap(0.6)                                          # CDC MIM left
        f.n1s = snap(f.xc + d.cdc.w + CAP_GAP)                    # N1 stack (CDC bottom plate up)
        f.c1 = snap(f.n1s + NODE_W + 2.0)                         # CIM1 MIM left
        f.xn = snap(max(f.c1 + d.cim1.w - s.width / 2, f.n1s + s.width / 2))   # LIM lead LA
        f.xm = snap(f.xn + s.lead_b.x - s.lead_a.x)               # LIM lead LB
        f.c2 = snap(max(f.xm - s.width / 2, f.c1 + d.cim1.w + 1.7))   # CIM2 MIM left
        f.x_east = snap(f.c2 + d.cim2.w + 0.6 + ROW_GAP / 2)      # east edge (MIN port)
        f.lim_x0 = snap(f.xn - s.lead_a.x)
        f.y_sp = snap(CLEAR_IND)                                  # LIM coil bottom
        h_in = max(d.cdc.l, d.cim1.l, d.cim2.l) + 1.2
        f.rail_top = snap(-h_in - GAP)                            # rail segment top: GAP under the caps
        f.y_rb = snap(f.rail_top - RAIL_MIN) if i.rail_bottom is None else snap(i.rail_bottom)
        f.y_line = snap(-W_IN / 2)
        f.x_west = snap(i.x_west)
        lo, hi = self.min_plate
        f.h_m = snap(max(lo, hi)) if i.h_min is None else snap(i.h_min)
        if f.h_m < lo - 1e-9:
            raise LayoutError(f"pa_in: MIN plate {f.h_m} um is lower than the LIM lead ({lo} um)")
        if f.x_west > 1e-9:
            raise LayoutError(f"pa_in: west edge {f.x_west} is east of the row's own west edge")
        ym = snap(-f.h_m / 2)
        gnd_h = min(10.0, f.rail_top - f.y_rb - 1.0)
        self.port("RFIN", net="RFIN", layer="TopMetal2", point=(f.x_west, f.y_line), width=W_IN,
                  direction="w", box=(f.x_west, snap(f.y_line - W_IN / 2), snap(f.x_west + 2.0),
                                      snap(f.y_line + W_IN / 2)), pin=True)
        self.port("MIN", net="MIN", layer="TopMetal2", point=(f.x_east, ym), width=f.h_m, direction="e",
                  box=(snap(f.x_east - 1.0), -f.h_m, snap(f.x_east + 1.0), 0.0), pin=True)
        self.port("GND", net="GND", layer="TopMetal2", point=(f.x_west, snap(f.y_rb + 0.5 + gnd_h / 2)),
                  width=gnd_h, direction="w",
                  box=(f.x_west, snap(f.y_rb + 0.5), snap(f.x_west + 2.0), snap(f.y_rb + 0.5 + gnd_h)),
                  pin=True)
        lim_coil = dbox(f.lim_x0, f.y_sp, f.lim_x0 + s.outer, f.y_sp + s.outer)
        self.extents = {"west": 0.0, "east": f.x_east, "lim_coil": lim_coil,
                        "top": snap(f.y_sp + s.outer + s.keepout),   # the coil's IND keep-out margin
                        "rail_top": f.rail_top, "rail_least": RAIL_MIN, "bottom": f.y_rb}

    # ------------------------------------------------------------ drawing
    def draw(self):
        f, d = self.f, self.d
        self.cdc = self.place_cap("CDC", d.cdc, f.xc, -0.6 - d.cdc.l)
        self.cim1 = self.place_cap("CIM1", d.cim1, f.c1, -0.6 - d.cim1.l)
        self.leads = self.spiral("LIM", "lim", d.lim, f.lim_x0, f.y_sp)
        self.cim2 = self.place_cap("CIM2", d.cim2, f.c2, -0.6 - d.cim2.l)

    # ------------------------------------------------------------ routing
    def route(self):
        """RFIN -> CDC (hanging from the row top) -> N1 stack -> TopMetal2 plate over CIM1 -> LIM
        lead LA; LIM lead LB -> MIN plate over CIM2 to the MIN port; the rail segment."""
        f, d, w, c = self.f, self.d, self.w, self.cell
        s, yl = self.lim, f.y_line
        l_cdc, l1, l2 = d.cdc.l, d.cim1.l, d.cim2.l
        tp, bp = self.cdc.terminals["top"].box, self.cdc.terminals["bot"].box
        ov = min(8.0, tp.width() / 2)
        line = w.seg("RFIN", "TopMetal2", f.x_west, yl, tp.left + ov, yl, W_IN, "CDC.PLUS")
        cap_vias(c, line, tp)
        # N1: CDC's bottom plate (Metal5) into a stack, a TopMetal2 plate from it over CIM1
        h_n1 = snap(max(W_IN, min(l_cdc, l1) + 0.6))
        n1s = dbox(f.n1s, -h_n1, f.n1s + NODE_W, 0.0)
        geom.rect(c, "Metal5", dbox(bp.right - 0.5, n1s.bottom, n1s.left + 0.5, n1s.top))
        geom.via_stack(c, n1s, "Metal5", "TopMetal2")
        t1, b1 = self.cim1.terminals["top"].box, self.cim1.terminals["bot"].box
        n1p = geom.rect(c, "TopMetal2", dbox(n1s.left, -h_n1, max(f.xn + s.width / 2, n1s.right), 0.0))
        cap_vias(c, n1p, t1)
        yc = n1p.center().y
        w.note("N1", "TopMetal2", n1s.center().x, yc, f.xn, yc, h_n1, "CDC.MINUS")
        w.note("N1", "TopMetal2", t1.center().x, yc, f.xn, yc, h_n1, "CIM1.PLUS")
        geom.rect(c, "Metal5", dbox(b1.left, f.rail_top - 1.0, b1.right, b1.bottom + 0.5))
        self.label("N1", n1s.center().x, yc)
        # LIM: lead LA on the N1 plate, lead LB on the MIN plate
        la, lb = self.leads["LA"], self.leads["LB"]
        if abs(la[0] - f.xn) > 1e-6 or abs(lb[0] - f.xm) > 1e-6:
            raise LayoutError("LIM leads are not on the N1 / MIN nodes")
        w.seg("N1", "TopMetal2", la[0], la[1] + 1.0, la[0], yl, la[2], "LIM.A", lead_of="LIM")
        w.seg("MIN", "TopMetal2", lb[0], lb[1] + 1.0, lb[0], yl, lb[2], "LIM.B", lead_of="LIM")
        # MIN plate (this block's part) from lead LB over CIM2 to 1 um past the MIN port
        h_m = f.h_m
        t2, b2 = self.cim2.terminals["top"].box, self.cim2.terminals["bot"].box
        mp = geom.rect(c, "TopMetal2", dbox(f.xm - s.width / 2, -h_m, f.x_east + 1.0, 0.0))
        if mp.left - n1p.right < 2.0 - 1e-6:
            raise LayoutError("N1 and MIN plates closer than TM2.b")
        cap_vias(c, mp, t2)
        ym = mp.center().y
        w.note("MIN", "TopMetal2", t2.center().x, ym, f.xm, ym, h_m, "CIM2.PLUS")
        i = self.iface
        if i.min_term:
            w.note("MIN", "TopMetal2", f.xm, ym, f.x_east, ym, h_m, i.min_term, carries=list(i.min_feeds) or None)
        else:
            w.note("MIN", "TopMetal2", f.xm, ym, f.x_east, ym, h_m, "PIN.MIN")
        geom.rect(c, "Metal5", dbox(b2.left, f.rail_top - 1.0, b2.right, b2.bottom + 0.5))
        self.label("MIN", f.x_east - 1.0, ym)
        # GND: this block's rail segment, from the parent's west edge to the MIN port
        gnd_rail(c, f.x_west, f.x_east, f.y_rb, f.rail_top)
