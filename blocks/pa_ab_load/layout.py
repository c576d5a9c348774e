"""pa_ab_load's layout: the COL riser, LP, CS, LO and CDEC under the GND rail.

Frame: the origin is the COL port, the middle of the COL bus where the TopMetal2 riser leaves it
(x = the riser's centre line); the rail and everything of this block lie below (y < 0). From the
top: the riser (W_PWR) down through the rail (pa_core's segment, notched there) to a junction under
the rail: LP's lead LA up into it (LP turned 180 deg, coil west of the riser), a strap east onto
CS's top plate; CS's bottom plate picked up on three sides (a U of Metal5..TopMetal2 stacks) into a
right-hand stack where LO's lead LA lands (LO mirrored top-bottom, coil east), so there is no CS ->
LO wire; the RFOUT pin route from there to the parent's east edge. LO's lead LB (GND) up to a
stack under the RFOUT route and on Metal3..Metal5 under it into the rail. LP's lead LB (VCC) up and
west over CDEC (west of LP, CLEAR_IND off its coil) to the parent's west edge (the VCC pin); CDEC's
bottom plate up into the rail. This block's GND rail segment.

Ports: COL (the riser's top end, at the origin), RFOUT (east end of the RFOUT route, pin), VCC
(west end of the VCC line, pin), GND (west end of the rail segment). Interface values: see Iface.
"""
from __future__ import annotations

from dataclasses import dataclass

from agrelle.layout import LayoutError, geom
from agrelle.layout.block import BlockLayout
from agrelle.layout.caps import cap_vias
from agrelle.layout.geom import dbox, snap
from agrelle.layout.rails import gnd_rail, substrate_tap
from agrelle.layout.spirals import CLEAR_IND

GAP = 3.0              # default gap between different nets on one metal (>> every rule)
CAP_GAP = 3.0          # TopMetal1 of another node to a MIM edge (MIM.e 0.6, TM1.b 1.64)
W_PWR = 10.0           # TopMetal2 width of the COL riser and VCC
W_OUT = 10.0           # TopMetal2 RFOUT pin route (its R is in series with the 50-ohm load)
ARM_H = 4.0            # CS bottom-plate pick-up: arm height (Metal5..TopMetal2)
ARM_W = 6.0            # CS pick-up: right stack width (LO's lead LA lands on it)
G_NOTCH = 5.0          # rail TopMetal1/TopMetal2 kept this far from the riser where it crosses
RAIL_H = 8.0           # rail height (drawn alone)
W_COL = 6.0            # width of the COL bus the riser starts from (drawn alone)
G_COL_RAIL = 3.0       # COL bus to the rail (drawn alone)
EDGE_CDEC = 1.5        # cell's west edge to CDEC's MIM (0.9 um to its bottom plate)


@dataclass
class Iface:
    """What the parent hands down (defaults: drawn alone, the rail G_COL_RAIL beyond a W_COL bus)."""
    col_land: tuple = (-W_COL / 2, W_COL / 2)   # y range of the COL bus the riser starts in
    col_term: str | None = None          # terminal the riser's record names (default: PIN.COL)
    col_feeds: tuple = ()                # terminals beyond the COL port the riser carries
    rail_bottom: float | None = None     # the rail's bottom edge (default: G_COL_RAIL + RAIL_H under the bus)
    rail_top: float | None = None        # top of this block's rail segment (default: rail bottom + RAIL_H)
    rail_west: float | None = None       # west end of this block's rail segment (default: x_west)
    x_west: float | None = None          # the cell's west edge: the VCC line ends there (default: west_need)
    x_east: float | None = None          # the cell's east edge: the RFOUT route ends there (default: east_need)
    notches: tuple = ()                  # more (x0, x1) where the rail's TopMetal1/2 are left out


class Layout(BlockLayout):
    name = "pa_ab_load"
    Iface = Iface
    CLASSES = {"LP": "core", "CS": "rf_out", "LO": "rf_out", "CDEC": "rf_out"}
    PIN_CLASSES = {"COL": "core", "RFOUT": "rf_out", "VCC": "core", "GND": "core"}

    @property
    def riser_w(self) -> float:
        return W_PWR

    # ------------------------------------------------------------ floorplan
    def plan(self, iface=None):
        i = self.iface = self.iface_or_default(iface)
        d = self.d
        from agrelle.spiral import Spiral
        lp, lo = self.lp, self.lo = Spiral.from_coil(d.lp), Spiral.from_coil(d.lo)
        f = self.f = type("Plan", (), {})()
        for k in ("cs", "cdec"):                    # the kit cells this block places, in this order
            self.kit("cap_cmim", getattr(d, k))
        # x, from the riser's centre line
        f.xlo = snap(max(lp.width / 2 + CLEAR_IND + 0.5 + lo.width / 2,
                         W_PWR / 2 + 1.0 + d.cs.w + CAP_GAP + ARM_W / 2))          # LO lead LA
        f.cs_x = snap(f.xlo - ARM_W / 2 - CAP_GAP - d.cs.w)                        # CS MIM left
        f.lo_x0 = snap(f.xlo - lo.lead_a.x)
        f.xlob = snap(f.lo_x0 + lo.lead_b.x)                                       # LO lead LB (GND)
        f.lp_left = snap(lp.width / 2 - lp.outer)                                  # LP turned 180: LA at 0
        f.cdec_x = snap(f.lp_left - CLEAR_IND - 0.5 - 0.6 - d.cdec.w)
        # y, from the rail's bottom edge down
        f.col_land = (snap(i.col_land[0]), snap(i.col_land[1]))
        f.y_rb = (snap(f.col_land[0] - G_COL_RAIL - RAIL_H) if i.rail_bottom is None else snap(i.rail_bottom))
        f.rail_top = snap(f.y_rb + RAIL_H) if i.rail_top is None else snap(i.rail_top)
        f.cs_top = snap(f.y_rb - GAP - ARM_H - CAP_GAP)                            # CS MIM top
        f.cs_bot = snap(f.cs_top - d.cs.l)
        f.yk = snap(f.cs_bot - CAP_GAP - ARM_H)                                    # LP/LO keep-out line
        f.coil_top = snap(f.yk - CLEAR_IND - 0.5)
        f.cdec_top = snap(f.y_rb - 4.5)
        f.cdec_bot = snap(f.cdec_top - d.cdec.l)
        f.bottom = snap(min(f.coil_top - lp.outer - lp.keepout, f.coil_top - lo.outer - lo.keepout,
                            f.cdec_bot - 0.6))
        f.yj = snap((f.cs_top + f.cs_bot) / 2)                                     # COL junction / RFOUT node
        f.yv = snap(min(max(f.yk + W_PWR / 2 + 1.0, f.cdec_bot + W_PWR / 2 + 1.0),
                        f.cdec_top - W_PWR / 2 - 1.0))                             # VCC line
        west_need = snap(f.cdec_x - EDGE_CDEC)
        lo_right = f.lo_x0 + lo.outer
        east_need = snap(max(lo_right + lo.keepout + GAP, f.xlob + 6.0 + GAP))
        f.x_west = west_need if i.x_west is None else snap(i.x_west)
        f.x_east = east_need if i.x_east is None else snap(i.x_east)
        if f.x_west > west_need + 1e-9 or f.x_east < east_need - 1e-9:
            raise LayoutError(f"pa_ab_load: edges ({f.x_west}, {f.x_east}) inside what it needs "
                              f"({west_need}, {east_need})")
        f.rail_west = f.x_west if i.rail_west is None else snap(i.rail_west)
        notches = [tuple(n) for n in i.notches]
        if f.rail_west < -W_PWR / 2 - G_NOTCH:          # the riser crosses this block's own rail
            notches.append((snap(-W_PWR / 2 - G_NOTCH), snap(W_PWR / 2 + G_NOTCH)))
        f.notches = notches
        self.port("COL", net="COL", layer="TopMetal2", point=(0.0, 0.0), width=W_PWR, direction="n",
                  box=(-W_PWR / 2, f.col_land[0], W_PWR / 2, snap(f.col_land[1] - 0.5)), pin=True)
        self.port("RFOUT", net="RFOUT", layer="TopMetal2", point=(f.x_east, f.yj), width=W_OUT, direction="e",
                  box=(snap(f.x_east - 2.0), snap(f.yj - W_OUT / 2), f.x_east, snap(f.yj + W_OUT / 2)), pin=True)
        self.port("VCC", net="VCC", layer="TopMetal2", point=(f.x_west, f.yv), width=W_PWR, direction="w",
                  box=(f.x_west, snap(f.yv - W_PWR / 2), snap(f.x_west + 2.0), snap(f.yv + W_PWR / 2)), pin=True)
        gh = min(10.0, f.rail_top - f.y_rb - 1.0)
        self.port("GND", net="GND", layer="TopMetal2", point=(f.rail_west, snap(f.y_rb + 0.5 + gh / 2)),
                  width=gh, direction="w",
                  box=(f.rail_west, snap(f.y_rb + 0.5), snap(f.rail_west + 2.0), snap(f.y_rb + 0.5 + gh)), pin=True)
        self.extents = {"west_need": west_need, "east_need": east_need, "bottom": f.bottom,
                        "lp_coil_left": f.lp_left}

    # ------------------------------------------------------------ drawing
    def draw(self):
        f, d, lp, lo = self.f, self.d, self.lp, self.lo
        self.cs = self.place_cap("CS", d.cs, f.cs_x, f.cs_bot)
        self.lpl = self.spiral("LP", "lp", d.lp, f.lp_left, f.coil_top - lp.outer, "r180")
        self.lol = self.spiral("LO", "lo", d.lo, f.lo_x0, f.coil_top - lo.outer, "my")
        self.cdec = self.place_cap("CDEC", d.cdec, f.cdec_x, f.cdec_bot)

    # ------------------------------------------------------------ routing
    def route(self):
        f, w, c, i = self.f, self.w, self.cell, self.iface
        xr, yj = 0.0, f.yj
        # the COL riser from the bus down to the junction, the strap onto CS's top plate
        ctp, cbb, mim = self.cs.terminals["top"].box, self.cs.terminals["bot"].box, self.cs.marker
        geom.rect(c, "TopMetal2", dbox(xr - W_PWR / 2, yj - W_PWR / 2, xr + W_PWR / 2, f.col_land[1] - 0.5))
        if i.col_term:
            w.note("COL", "TopMetal2", xr, 0.0, xr, yj, W_PWR, i.col_term, carries=list(i.col_feeds) or None)
        else:
            w.note("COL", "TopMetal2", xr, 0.0, xr, yj, W_PWR, "PIN.COL")
        ws = snap(min(W_PWR, ctp.height() - 0.5))
        ov = min(8.0, ctp.width() / 2)
        land = w.seg("COL", "TopMetal2", xr, yj, ctp.left + ov, yj, ws, "CS.PLUS")
        cap_vias(c, land, ctp)
        # RFOUT pick-up of CS's bottom plate on three sides (top, right, bottom): a U of
        # Metal5..TopMetal2 stacks CAP_GAP off the MIM
        xa0 = snap(ctp.left + ov + GAP)
        xr1 = snap(mim.right + CAP_GAP + ARM_W)
        arm_t = dbox(xa0, mim.top + CAP_GAP, xr1, mim.top + CAP_GAP + ARM_H)
        arm_b = dbox(xa0, mim.bottom - CAP_GAP - ARM_H, xr1, mim.bottom - CAP_GAP)
        rst = dbox(mim.right + CAP_GAP, arm_b.top, xr1, arm_t.bottom)
        geom.rect(c, "Metal5", dbox(xa0, arm_b.bottom, xr1, arm_t.top))
        for a in (arm_t, arm_b):
            geom.via_stack(c, a, "Metal5", "TopMetal2")
        geom.via_stack(c, rst, "Metal5", "TopMetal2",
                       via_area=dbox(rst.left, rst.bottom + 0.6, rst.right, rst.top - 0.6))
        if abs(rst.center().x - f.xlo) > 0.01:
            raise LayoutError("CS pick-up stack is not under LO's lead LA")
        self.info["cs_pickup"] = {"metal5_edge_um": round(2 * cbb.width() + cbb.height(), 3),
                                  "capacity_mA": round(2.0 * (2 * cbb.width() + cbb.height()), 1)}
        pa, pb = self.lpl["LA"], self.lpl["LB"]
        oa, ob = self.lol["LA"], self.lol["LB"]
        if abs(pa[0] - xr) > 1e-6 or abs(oa[0] - f.xlo) > 1e-6 or abs(ob[0] - f.xlob) > 1e-6:
            raise LayoutError("LP / LO leads not where the plan put them")
        w.seg("COL", "TopMetal2", pa[0], pa[1] - 1.0, pa[0], yj, pa[2], "LP.A", lead_of="LP")
        w.seg("RFOUT", "TopMetal2", oa[0], oa[1] - 1.0, oa[0], yj, oa[2], "LO.A", lead_of="LO")
        # RFOUT to the east edge (pin route)
        w.seg("RFOUT", "TopMetal2", f.xlo, yj, f.x_east, yj, W_OUT, "PIN.RFOUT")
        # LO lead LB (GND): up to a stack below the RFOUT route, then Metal3..Metal5 under it into
        # the rail (all of it LO's own lead wire)
        gst = dbox(ob[0] - 6.0, yj - W_OUT / 2 - GAP - 4.0, ob[0] + 6.0, yj - W_OUT / 2 - GAP)
        w.seg("GND", "TopMetal2", ob[0], ob[1] - 1.0, ob[0], gst.center().y, ob[2], "LO.B", lead_of="LO")
        geom.via_stack(c, gst, "Metal5", "TopMetal2")
        w.lead_boxes.setdefault("LO", []).append(gst)
        w.stack_seg("GND", ["Metal3", "Metal4", "Metal5"], ob[0], gst.bottom, ob[0], f.y_rb + 1.0,
                    12.0, "LO.B", via_area=dbox(gst.left, gst.bottom, gst.right, f.y_rb - 0.6), lead_of="LO")
        if gst.left < f.rail_west + 1.0:    # lands on the neighbour's rail: tie this GND to the substrate here
            substrate_tap(c, gst.left + 3.0, gst.left + 9.0, gst.top + 0.5, top="Metal3")
        # LP lead LB (VCC): up, west along yv over CDEC's top plate to the west edge
        w.seg("VCC", "TopMetal2", pb[0], pb[1] - 1.0, pb[0], f.yv + W_PWR / 2, pb[2], "LP.B", lead_of="LP")
        dtp, dbp = self.cdec.terminals["top"].box, self.cdec.terminals["bot"].box
        ov = min(8.0, dtp.width() / 2)            # each side's record ends 8 um into the plate
        v1 = w.seg("VCC", "TopMetal2", dtp.right - ov, f.yv, pb[0] + pb[2] / 2, f.yv, W_PWR, "LP.B")
        v0 = w.seg("VCC", "TopMetal2", f.x_west, f.yv, dtp.left + ov, f.yv, W_PWR, "PIN.VCC")
        geom.rect(c, "TopMetal2", dbox(v0.left, v0.bottom, v1.right, v1.top))
        cap_vias(c, dbox(v0.left, v0.bottom, v1.right, v1.top), dtp)
        # CDEC's bottom plate (GND) up into the rail; a p+ tap on it (this block's GND piece)
        geom.rect(c, "Metal5", dbox(dbp.left, dbp.top - 0.5, dbp.right, f.y_rb + 1.0))
        substrate_tap(c, dbp.left + 3.0, dbp.left + 9.0, dbp.top + 0.3, top="Metal5")
        # this block's rail segment
        gnd_rail(c, f.rail_west, f.x_east, f.y_rb, f.rail_top, notches=f.notches or None)
