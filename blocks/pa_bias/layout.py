"""pa_bias's layout: the input row's east part (the stabiliser and the BASE node) and the bias
column east of the core.

Frame: x = 0 is this block's west edge, where pa_in's MIN plate hands over to this block's (the MIN
port); y = 0 is the row top T (CB's Metal5 plate top at 0). Two parts, planned in that order
(plan_line, plan_column; plan does both):

* The line, in the input row: a TopMetal2 MIN plate from the MIN port over CB; RB under CB (its M
  pad up a Metal1..Metal5 stack into CB's bottom plate = BASE, its P pad down to a Metal1..TopMetal2
  stack that a MIN strip over CB reaches); CB's bottom plate into a BASE stack as tall as the BASE
  bus (the BASE port, where pa_core's bus begins); LBB above, mirrored left-right, its lead LB (BASE)
  down onto a TopMetal2 strip this block draws along the bus as far as the lead (so that this
  block's BASE is one piece), its lead LA (NF) on its right. This block's GND rail segment under the
  line.
* The column (RBB, QREF, CREF), east of the core below LBB's keep-out: RBB under LBB's lead LA (NF
  straight down onto RBB's M stack), QREF in its ring, CREF east of it with its bottom plate (GND)
  on the rail's Metal5 (the rail's TopMetal1/TopMetal2 are left out there: the cref_notch extent);
  the IBIAS route up CREF's east side to the cell's top edge (the IBIAS port).

Ports: MIN (west end of the MIN plate), BASE (the BASE stack), IBIAS (top end of the IBIAS route,
pin), GND (west end of the rail). Interface values: see Iface.
"""
from __future__ import annotations

from dataclasses import dataclass

from agrelle.layout import LayoutError, geom, kitcells
from agrelle.layout.block import BlockLayout
from agrelle.layout.caps import cap_vias
from agrelle.layout.geom import dbox, snap
from agrelle.layout.rails import gnd_rail
from agrelle.layout.spirals import CLEAR_IND

NODE_W = 4.0           # Metal5..TopMetal2 BASE stack width beside CB's bottom plate
GAP = 3.0              # default gap between different nets on one metal (>> every rule)
CAP_GAP = 3.0          # TopMetal1 of another node to a MIM edge (MIM.e 0.6, TM1.b 1.64)
ROW_GAP = 3.0          # bottom plate (Metal5) to bottom plate of two caps on different nets
RAIL_MIN = 6.0         # least rail height under the line (drawn alone)
RAIL_H = 8.0           # rail height under the column (drawn alone)
TOP_MARGIN = 5.0       # cell top edge above the spiral's keep-out (drawn alone)
IB_W = 4.0             # IBIAS TopMetal2 route width up CREF's east side


@dataclass
class Iface:
    """What the parent hands down (defaults: drawn alone)."""
    h_min: float | None = None          # MIN plate height (default: CB's top plate, + 0.6)
    base_h: float = 16.0                # height of the BASE bus the BASE stack feeds (pa_core W_BASE)
    lbb_left: float | None = None       # LBB coil's west edge (default: lead LB GAP east of the stack)
    rail_bottom: float | None = None    # bottom of the GND rail (default: RAIL_MIN under its top)
    rail_top_max: float | None = None   # the line's rail segment stays at or below this
    core_east: float | None = None      # east end of the core's rail: the column keeps GAP from it
    #                                     (default: this block's east edge)
    base_bus_east: float | None = None  # east end of the BASE bus (NF route check; default: the
    #                                     strip this block draws to LBB's lead LB)
    column_rail_top: float | None = None  # top of the rail under the column (default: RAIL_H)
    y_top: float | None = None          # the cell's top edge (IBIAS pin; default: LBB's keep-out
    #                                     top + TOP_MARGIN)
    column_rail: bool = True            # draw a rail segment under the column (in pa_ab that
    #                                     stretch of rail is pa_ab_load's segment)


class Layout(BlockLayout):
    name = "pa_bias"
    Iface = Iface
    CLASSES = {"LBB": {"A": "bias", "B": "input"}, "QREF": "bias", "RBB": "bias", "CREF": "bias",
               "CB": "input", "RB": "input"}
    PIN_CLASSES = {"IBIAS": "bias", "MIN": "input", "BASE": "input", "GND": "core"}

    @property
    def min_plate(self) -> tuple[float, float]:
        """(least, most) height of a MIN plate this block can take: at most CB's top plate (+ 0.6)."""
        return 0.0, self.d.cb.l + 0.6

    # ------------------------------------------------------------ floorplan
    def plan(self, iface=None):
        self.plan_line(iface)
        self.plan_column()

    def plan_line(self, iface=None):
        i = self.iface = self.iface_or_default(iface)
        d = self.d
        from agrelle.spiral import Spiral
        s = self.lbb = Spiral.from_coil(d.lbb)
        f = self.f = type("Plan", (), {})()
        f.cb = snap(ROW_GAP / 2 + 0.6)                            # CB MIM left
        f.bn = snap(f.cb + d.cb.w + CAP_GAP)                      # BASE stack left
        f.x_east = snap(f.cb + d.cb.w + 0.6 + GAP)                # east edge (the core's west finger;
        #   the BASE stack is only as tall as the BASE bus, the finger ends below it)
        f.base_h = snap(i.base_h)
        f.h_m = snap(i.h_min) if i.h_min is not None else snap(self.min_plate[1])
        self.kit("cap_cmim", d.cb)                  # the line's kit cells, in this order
        # RB under CB's west part
        rk = self.rbk = self.kit("rppd", d.rb)
        rbp, rbm = rk.terminals["P"].box, rk.terminals["M"].box
        cb_bot = -(d.cb.l + 1.2)
        f.rb_span = snap(max(d.rb.w, 3.0))
        f.rb_y = snap(cb_bot - 4.0 - rbm.top)                     # RB origin: M pad 4 um under CB
        p_bot = f.rb_y + rbp.bottom
        f.rb_pst = (snap(p_bot - 4.0), snap(p_bot - 1.0))         # RB's P stack (to MIN)
        f.rcx = snap(f.cb + f.rb_span / 2 + 0.5)
        own_top = snap(f.rb_pst[0] - GAP)
        f.rail_top = own_top if i.rail_top_max is None else snap(min(i.rail_top_max, own_top))
        f.y_rb = snap(f.rail_top - RAIL_MIN) if i.rail_bottom is None else snap(i.rail_bottom)
        # LBB, mirrored: lead LB (BASE) on its left, LA (NF) on its right
        f.y_sp = snap(CLEAR_IND)
        if i.lbb_left is None:
            f.lbb_x0 = snap(f.bn + NODE_W + GAP + s.width / 2 - s.outer + s.lead_b.x)
        else:
            f.lbb_x0 = snap(i.lbb_left)
        f.lb_x = snap(f.lbb_x0 + s.outer - s.lead_b.x)
        f.la_bb = snap(f.lbb_x0 + s.outer - s.lead_a.x)
        if f.lb_x - s.width / 2 < f.bn + NODE_W:
            raise LayoutError(f"LBB's lead LB ({f.lb_x}) would land west of the BASE stack")
        ym = snap(-f.h_m / 2)
        self.port("MIN", net="MIN", layer="TopMetal2", point=(0.0, ym), width=f.h_m, direction="w",
                  box=(-1.0, -f.h_m, 1.0, 0.0), term="CB.PLUS", feeds=("CB.PLUS", "RB.P"), pin=True)
        self.port("BASE", net="BASE", layer="TopMetal2", point=(snap(f.bn + NODE_W / 2), snap(-f.base_h / 2)),
                  width=f.base_h, direction="e", box=(f.bn, -f.base_h, snap(f.bn + NODE_W), 0.0), pin=True)
        gnd_h = min(10.0, f.rail_top - f.y_rb - 1.0)
        self.port("GND", net="GND", layer="TopMetal2", point=(0.0, snap(f.y_rb + 0.5 + gnd_h / 2)),
                  width=gnd_h, direction="w", box=(0.0, snap(f.y_rb + 0.5), 2.0, snap(f.y_rb + 0.5 + gnd_h)),
                  pin=True)
        self.extents = {"west": 0.0, "east": f.x_east, "rail_top_own": own_top, "rail_least": RAIL_MIN,
                        "base_reach": f.lb_x + s.width / 2 + 1.0,    # the BASE bus runs under LB's lead
                        "lbb_coil": dbox(f.lbb_x0, f.y_sp, f.lbb_x0 + s.outer, f.y_sp + s.outer),
                        "top": snap(f.y_sp + s.outer + s.keepout), "bottom": f.y_rb}

    def plan_column(self):
        """The column (needs the line's plan): RBB under LBB's lead LA, or east of the core's rail
        end if LA is over it; QREF; CREF (on the rail); the IBIAS route to the top edge."""
        i, f, d, s = self.iface, self.f, self.d, self.lbb
        f.base_y = snap(f.y_rb + 0.4)                             # CREF's bottom plate: on the rail
        r = self.rbbk = self.kit("rppd", d.rbb)
        wr = d.rbb.w
        core_east = f.x_east if i.core_east is None else i.core_east
        lead_in = min(wr / 2, 1.5 + r.bbox.left)                  # column's west edge from xc0
        f.xc0 = snap(max(f.la_bb - wr / 2 - 1.5,                  # RBB's M pad under LBB's lead LA, or east
                         core_east + GAP - lead_in))              # of the core (GAP off its rail)
        q = self.qk = self.kit("npn13G2", d.qref_nx)
        col_rail_top = snap(f.y_rb + RAIL_H) if i.column_rail_top is None else snap(i.column_rail_top)
        f.col_rail_top = col_rail_top
        f.qy = snap(max(f.base_y + 0.6 + d.cref.l / 2, f.base_y + 6.2, col_rail_top + 6.0))
        f.xr = snap(f.xc0 + 1.5)                                  # RBB origin x
        f.rp_y = snap(f.qy - r.terminals["P"].box.center().y)
        f.istack = dbox(f.xr + wr + 4.0, f.qy - 1.25, f.xr + wr + 6.5, f.qy + 1.25)
        ex1 = f.istack.right
        f.qx = snap(ex1 + 1.85 - q.ring.outer.left)
        ring_right = f.qx + q.ring.outer.right
        f.gx1 = snap(ring_right + 3.0)
        f.cref_x, f.cref_y = snap(f.gx1 + 1.6), snap(f.base_y + 0.6)
        ck = self.kit("cap_cmim", d.cref)
        tp = ck.terminals["top"].box.moved(f.cref_x, f.cref_y)
        bp = ck.terminals["bot"].box.moved(f.cref_x, f.cref_y)
        f.ib_x1 = snap(tp.right - 0.5)
        f.y_top = snap(self.extents["top"] + TOP_MARGIN) if i.y_top is None else snap(i.y_top)
        vx = snap(f.ib_x1 - IB_W / 2)
        f.cref_notch = (snap(tp.left - 2.5), snap(tp.right + 2.5))
        f.col_right = snap(max(f.xr + r.bbox.right, bp.right, f.ib_x1, tp.right))
        self.port("IBIAS", net="IBIAS", layer="TopMetal2", point=(vx, f.y_top), width=IB_W, direction="n",
                  box=(snap(vx - IB_W / 2), snap(f.y_top - 2.0), snap(vx + IB_W / 2), f.y_top), pin=True)
        self.extents.update({"column_west": f.xc0, "column_right": f.col_right,
                             "cref_notch": list(f.cref_notch), "y_top": f.y_top})

    # ------------------------------------------------------------ drawing
    def draw(self):
        f, d = self.f, self.d
        self.cb = self.place_cap("CB", d.cb, f.cb, -0.6 - d.cb.l)
        self.rb = self.place_kit("RB", "rppd", d.rb, snap(f.rcx - d.rb.w / 2), f.rb_y)
        self.leads = self.spiral("LBB", "lbb", d.lbb, f.lbb_x0, f.y_sp, "mx")
        # the column
        self.rbb = self.place_kit("RBB", "rppd", d.rbb, f.xr, f.rp_y)
        self.qref = self.place_kit("QREF", "npn13G2", d.qref_nx, f.qx, f.qy)
        self.cref = self.place_cap("CREF", d.cref, f.cref_x, f.cref_y)

    # ------------------------------------------------------------ routing
    def route(self):
        self.route_line()
        self.route_column()

    def route_line(self):
        """MIN plate over CB, RB's stacks, the BASE stack on CB's bottom plate, LBB's lead LB down
        onto the BASE strip; the line's rail segment."""
        f, d, w, c = self.f, self.d, self.w, self.cell
        ctp, cbb = self.cb.terminals["top"].box, self.cb.terminals["bot"].box
        h_m = f.h_m
        mp = geom.rect(c, "TopMetal2", dbox(-1.0, -h_m, ctp.right - 0.5, 0.0))
        cap_vias(c, mp, ctp)
        ym = mp.center().y
        # RB: M pad up a Metal1..Metal5 stack into CB's bottom plate (BASE), P pad down to a
        # Metal1..TopMetal2 stack that a MIN strip over CB reaches
        rcx = f.rcx
        pp, mpd = self.rb.terminals["P"].box, self.rb.terminals["M"].box
        mst = dbox(rcx - f.rb_span / 2, cbb.bottom - 3.0, rcx + f.rb_span / 2, cbb.bottom + 0.5)
        if mpd.top > mst.bottom - 0.5:
            raise LayoutError("RB's M pad reaches its stack")
        geom.rect(c, "Metal1", dbox(mpd.left, mpd.bottom, mpd.right, mst.bottom + 0.5))
        geom.via_stack(c, mst, "Metal1", "Metal5", via_area=dbox(mst.left, mst.bottom, mst.right, cbb.bottom - 0.2))
        pst = dbox(rcx - f.rb_span / 2, f.rb_pst[0], rcx + f.rb_span / 2, f.rb_pst[1])
        geom.rect(c, "Metal1", dbox(pp.left, pst.top - 0.5, pp.right, pp.top))
        geom.via_stack(c, pst, "Metal1", "TopMetal2")
        w.seg("MIN", "TopMetal2", rcx, ym, rcx, pst.bottom, max(f.rb_span, 2.0), "RB.P")
        w.note("MIN", "TopMetal2", 0.0, ym, rcx, ym, h_m, "CB.PLUS", carries=["CB.PLUS", "RB.P"])
        w.note("MIN", "TopMetal2", rcx, ym, ctp.center().x, ym, h_m, "CB.PLUS")
        # BASE: CB's bottom plate into a Metal5..TopMetal2 stack at its east side (the BASE port)
        bst = dbox(f.bn, -f.base_h, f.bn + NODE_W, 0.0)
        geom.rect(c, "Metal5", dbox(cbb.right - 0.5, bst.bottom, bst.left + 0.5, bst.top))
        geom.via_stack(c, bst, "Metal5", "TopMetal2")
        w.note("BASE", "Metal5", cbb.center().x, bst.center().y, bst.center().x, bst.center().y,
               bst.height(), "CB.MINUS")
        self.label("BASE", bst.center().x, -f.base_h / 2)
        # LBB's lead LB down onto the BASE bus, drawn here along the bus as far as the lead
        la, lb = self.leads["LA"], self.leads["LB"]
        if abs(lb[0] - f.lb_x) > 1e-6 or abs(la[0] - f.la_bb) > 1e-6:
            raise LayoutError("LBB's leads are not where the plan put them")
        geom.rect(c, "TopMetal2", dbox(bst.left, -f.base_h, lb[0] + lb[2] / 2, 0.0))
        w.seg("BASE", "TopMetal2", lb[0], lb[1] + 1.0, lb[0], -f.base_h / 2, lb[2], "LBB.B", lead_of="LBB")
        gnd_rail(c, 0.0, f.x_east, f.y_rb, f.rail_top)

    def route_column(self):
        """RBB (NF arrives straight down LBB's lead LA), QREF, CREF with the IBIAS route up its east
        side to the top edge. CREF's bottom plate (GND) sits on the rail's Metal5; QREF's emitter and
        ring reach it on Metal3..Metal5."""
        f, d, w, c, i = self.f, self.d, self.w, self.cell, self.iface
        s = self.lbb
        la = self.leads["LA"]
        wr = d.rbb.w
        qy, ex1 = f.qy, f.istack.right
        rp, qp, cref = self.rbb, self.qref, self.cref
        pp, mp = rp.terminals["P"].box, rp.terminals["M"].box
        istack = f.istack
        kitcells.add_npn_ring_taps(c, qp)                     # QREF's p-tap ring: Cont + Metal1
        m2 = kitcells.npn_bars_to_metal2(c, qp)
        ring = qp.ring
        cb_, bb_ = m2["C"], m2["B"]
        w.seg("IBIAS", "Metal2", cb_.center().x, cb_.bottom, cb_.center().x, qy + 6.1, cb_.width(), "QREF.C")
        w.seg("IBIAS", "Metal2", ex1 - 1.5, qy + 5.35, cb_.right, qy + 5.35, 1.5, "QREF.C")
        w.seg("IBIAS", "Metal2", bb_.center().x, bb_.top, bb_.center().x, qy - 5.7, bb_.width(), "QREF.B")
        w.seg("IBIAS", "Metal2", ex1 - 1.5, qy - 4.95, bb_.right, qy - 4.95, 1.5, "QREF.B")
        w.seg("IBIAS", "Metal2", ex1 - 0.75, qy - 5.7, ex1 - 0.75, qy + 6.1, 1.5)
        geom.via_stack(c, istack, "Metal2", "TopMetal2")
        w.seg("IBIAS", "Metal2", pp.left, pp.center().y - 0.5, istack.left + 0.5, pp.center().y - 0.5, 1.5,
              "RBB.P")
        geom.via_row(c, "Via1", pp)
        mcx = snap(mp.center().x)
        mstack = dbox(mcx - 1.5, mp.top + 0.5, mcx + 1.5, mp.top + 3.5)
        geom.rect(c, "Metal1", dbox(mp.left, mp.bottom, mp.right, mstack.bottom + 0.5))
        geom.rect(c, "Metal2", dbox(mp.left, mp.bottom, mp.right, mstack.bottom + 0.5))
        geom.via_row(c, "Via1", mp)
        geom.via_stack(c, mstack, "Metal2", "TopMetal2")
        # GND: E bar and the ring's right side up to a Metal3 box, a stack to Metal5 east of the
        # ring, Metal5 on to CREF's bottom plate
        geom.cut_array(c, "Via2", qp.terminals["E"].box, 0.19, 0.22, 0.05)
        side = dbox(ring.inner.right, qy - 2.5, ring.outer.right, qy + 2.5)
        geom.rect(c, "Metal2", side)
        geom.via_row(c, "Via1", side)
        geom.via_row(c, "Via2", side)
        gx1 = f.gx1
        if abs(gx1 - snap(ring.outer.right + 3.0)) > 1e-6:
            raise LayoutError("QREF's ring is not where the plan put it")
        geom.rect(c, "Metal3", dbox(ring.outer.left - 0.85, qy - 2.9, gx1, qy + 2.9))
        gstack = dbox(gx1 - 2.5, qy - 1.25, gx1, qy + 1.25)
        geom.via_stack(c, gstack, "Metal3", "Metal5")
        tp, bp = cref.terminals["top"].box, cref.terminals["bot"].box
        geom.rect(c, "Metal5", dbox(gstack.left, min(qy - 1.25, bp.top - 2.5), bp.left + 0.5, qy + 1.25))
        # IBIAS on TopMetal2: strap from the QREF stack east over QREF onto CREF, route up CREF's
        # east side to the top edge
        ib_x1 = f.ib_x1
        vroute = w.seg("IBIAS", "TopMetal2", ib_x1 - IB_W / 2, tp.bottom + 0.5, ib_x1 - IB_W / 2, f.y_top,
                       IB_W, "PIN.IBIAS")
        cap_vias(c, vroute, tp)
        w.seg("IBIAS", "TopMetal2", istack.left, qy, ib_x1, qy, 2.5, "CREF.PLUS",
              carries=["CREF.PLUS", "QREF.C", "QREF.B", "RBB.P"])
        # NF: LBB lead LA straight down onto RBB's M stack, or (RBB east of it) down to yr above the
        # BASE bus, east, and down onto the stack
        if abs(mcx - la[0]) < 0.01:
            w.seg("NF", "TopMetal2", la[0], la[1] + 1.0, la[0], mstack.bottom, la[2], "LBB.A", lead_of="LBB")
            self.label("NF", la[0], snap(mstack.top / 2))
        else:
            wn = max(s.width, 2.0)
            yr = snap(GAP + wn / 2)
            if yr + wn / 2 > la[1] + 1e-6:
                raise LayoutError("NF route would rise above LBB's lead end")
            bus_e = self.extents["base_reach"] - 1.0 if i.base_bus_east is None else i.base_bus_east
            if min(bus_e, mcx) - (la[0] - la[2] / 2) > 50.0:
                raise LayoutError("NF route would run beside the BASE bus for over 50 um (TM2.bR)")
            w.seg("NF", "TopMetal2", la[0], la[1] + 1.0, la[0], yr - wn / 2, la[2], "LBB.A", lead_of="LBB")
            w.seg("NF", "TopMetal2", la[0] - la[2] / 2, yr, mcx + wn / 2, yr, wn, "RBB.M", lead_of="LBB")
            w.seg("NF", "TopMetal2", mcx, yr + wn / 2, mcx, mstack.bottom, wn, "RBB.M")
            self.label("NF", snap((la[0] + mcx) / 2), yr)
        # GND: CREF's bottom plate is on the rail (its TopMetal1/TopMetal2 notched there)
        top = max(tp.top, bp.top, mstack.top, qy + 6.1)
        if top > -1e-6:
            raise LayoutError("bias column reaches into LBB's keep-out")
        if (snap(tp.left - 2.5), snap(tp.right + 2.5)) != f.cref_notch:
            raise LayoutError("CREF is not where the plan put it")
        if i.column_rail:
            gnd_rail(c, f.x_east, snap(f.col_right + GAP), f.y_rb, f.col_rail_top, notches=[f.cref_notch])
        self.info["bias_column"] = {"x": [f.xc0, f.col_right], "cref_on_rail": list(f.cref_notch)}
