"""pa_core's layout: the n_dev npn13G2 in their rings between a BASE bus and a COL bus.

Frame (the cell's own; pa_ab instantiates it mirrored top-bottom, so that the BASE bus lands at the
input row's level and the COL bus below the devices): x = 0 is the block's west edge (the west GND
finger's west edge), y = 0 is the BASE bus's outer edge. Going up: the TopMetal2 BASE bus
[0, W_BASE] from the neighbour's BASE landing over the B stacks; the devices (B bars down) with B
bar -> Metal2 neck across the p-tap ring -> Via2 band -> B stack (Metal3..TopMetal2) in the bus; C
bars up -> Metal2 neck -> Via2 band -> C stack in the TopMetal2 COL bus; E bar -> Via2 array -> GND
band (Metal3..Metal5 over the E bars, TopMetal1) -> GND fingers west of each device and east of
the last, up to the rail beyond the COL bus (the fingers between two devices cross under the COL
bus on Metal3 + Metal4 only). Each device in its p-tap ring (kitcells.add_npn_ring_taps), the ring
sides tied to the fingers. This block's GND rail segment (Metal3..TopMetal1: no TopMetal2 beside
the COL bus), TopMetal1 left out where the COL riser crosses it.

Ports: BASE (the bus's west end), COL (where the riser leaves the COL bus, at device kr), GND (the
rail's west end, TopMetal1). Interface values: see Iface.
"""
from __future__ import annotations

from dataclasses import dataclass

from agrelle.layout import LayoutError, geom, kitcells
from agrelle.layout.block import BlockLayout
from agrelle.layout.geom import dbox, snap
from agrelle.layout.rails import band_stack, gnd_rail

GAP = 3.0              # default gap between different nets on one metal (>> every rule)
W_BASE = 16.0          # TopMetal2 BASE bus over the B stacks (the BASE stack beside CB is as tall: its
                       # Metal5 link from CB's bottom plate carries the input current, 32 mA at 2 mA/um)
W_COL = 6.0            # TopMetal2 COL bus over the C stacks (a piece carries at most one device: 96 mA)
RING_GAP = 6.0         # p-tap ring to p-tap ring between devices
FINGER_W = 8.0         # GND finger width (overlaps each neighbouring ring by 1 um)
NECK_B = 8.0           # Metal2 from a B bar across the ring to its stack
NECK_C = 12.0          # Metal2 from a C bar across the ring (>= 11.7 um: 23.3 mA at 2 mA/um)
STACK_B_W = 6.0        # B stack (Metal3..TopMetal2) width and height, at the top of the BASE bus
STACK_B_H = 3.0
STACK_C_W = 8.0        # C stack (Metal3..TopMetal2) under the COL bus: Via2 64, TopVia1 36, TopVia2 4 cuts
STACK_C_H = 3.0
G_COL_RAIL = 3.0       # COL bus to the rail (the rail has no TopMetal2 along the core)
G_NOTCH = 5.0          # rail TopMetal1 kept this far from the COL riser where it crosses the rail
RAIL_H = 8.0           # rail height (drawn alone)


@dataclass
class Iface:
    """What the parent hands down (defaults: drawn alone)."""
    base_land: tuple = (0.0, 4.0)       # x range of the neighbour's BASE landing the bus begins under
    base_reach: float | None = None     # the BASE bus runs east at least to here
    riser_w: float = 10.0               # width of the COL riser leaving the bus (the rail's notch)
    rail_far: float | None = None       # far edge of the GND rail (default: RAIL_H beyond its near edge)


class Layout(BlockLayout):
    name = "pa_core"
    Iface = Iface
    CLASSES = {"*": {"B": "input", "*": "core"}}
    PIN_CLASSES = {"BASE": "input", "COL": "core", "GND": "core"}

    @property
    def base_h(self) -> float:
        """Height of the BASE bus (what the neighbour's BASE stack must match)."""
        return W_BASE

    # ------------------------------------------------------------ floorplan
    def plan(self, iface=None):
        i = self.iface = self.iface_or_default(iface)
        d = self.d
        f = self.f = type("Plan", (), {})()
        n = f.n = d.n_dev
        q = self.q = self.kit("npn13G2", d.nx)
        ro = q.ring.outer
        f.pitch = snap(ro.width() + RING_GAP)
        bar_c = q.terminals["C"].box.center().x - ro.left
        ring0 = FINGER_W - 1.0
        f.cx = [snap(ring0 + k * f.pitch + bar_c) for k in range(n)]          # device bar centres
        f.core_end = snap(ring0 + (n - 1) * f.pitch + ro.width() - 1.0 + FINGER_W)
        f.kr = n // 2 if n <= 4 else n - 1                       # device under the COL riser (the last
        f.xr = f.cx[f.kr]                                        # one for > 4 devices: the trunks nest)
        f.bl = (snap(i.base_land[0]), snap(i.base_land[1]))
        reach = f.cx[-1] + NECK_B / 2 if i.base_reach is None else max(f.cx[-1] + NECK_B / 2, i.base_reach)
        f.xb1 = snap(reach)                                      # BASE bus east end
        f.x_east = snap(max(f.core_end, f.xb1) + GAP)            # east edge (end of the rail segment)
        f.y_dev = snap(W_BASE + 4.6)                             # device origin
        f.col_bot, f.col_top = snap(f.y_dev + 4.6), snap(f.y_dev + 4.6 + W_COL)
        f.rail_near = snap(f.col_top + G_COL_RAIL)
        f.rail_far = snap(f.rail_near + RAIL_H) if i.rail_far is None else snap(i.rail_far)
        f.riser_w = i.riser_w
        f.notch = (snap(f.xr - i.riser_w / 2 - G_NOTCH), snap(f.xr + i.riser_w / 2 + G_NOTCH))
        names = f.names = self.device_names("npn13G2")
        if len(names) != n:
            raise LayoutError(f"pa_core: {len(names)} npn13G2 in the circuit, n_dev = {n}")
        self.port("BASE", net="BASE", layer="TopMetal2", point=(snap(sum(f.bl) / 2), snap(W_BASE / 2)),
                  width=W_BASE, direction="w", box=(f.bl[0], 0.0, f.bl[1], W_BASE), pin=True)
        self.port("COL", net="COL", layer="TopMetal2", point=(f.xr, snap((f.col_bot + f.col_top) / 2)),
                  width=i.riser_w, direction="n",
                  box=(snap(f.xr - i.riser_w / 2), f.col_bot, snap(f.xr + i.riser_w / 2), f.col_top),
                  term=f"{names[f.kr]}.C", feeds=tuple(f"{nm}.C" for nm in names), pin=True)
        gh = min(10.0, f.rail_far - f.rail_near - 1.0)
        self.port("GND", net="GND", layer="TopMetal1", point=(0.0, snap(f.rail_near + 0.5 + gh / 2)), width=gh,
                  direction="w", box=(0.0, snap(f.rail_near + 0.5), 2.0, snap(f.rail_near + 0.5 + gh)), pin=True)
        self.extents = {"west": 0.0, "east": f.x_east, "base_bus_east": f.xb1, "rail_near": f.rail_near,
                        "riser_x": f.xr}

    # ------------------------------------------------------------ drawing
    def draw(self):
        """The devices in their rings (Cont rows + closed Metal1 over the PCell's p-tap ring) and the
        GND fingers' positions."""
        f, c, q = self.f, self.cell, self.q
        ro = q.ring.outer
        devs, fingers = [], [dbox(0.0, 0, FINGER_W, 1)]
        x_ring = FINGER_W - 1.0
        for k in range(f.n):
            x = snap(x_ring - ro.left)
            p = self.place_kit(f.names[k], "npn13G2", self.d.nx, x, f.y_dev)
            kitcells.add_npn_ring_taps(c, p)    # Q<k>: Cont rows + closed Metal1 over the PCell's p-tap ring
            devs.append(p)
            r = p.ring.outer
            fx = r.right + RING_GAP / 2
            fingers.append(dbox(fx - FINGER_W / 2, 0, fx + FINGER_W / 2, 1))
            x_ring = r.right + RING_GAP
        fingers[-1] = dbox(devs[-1].ring.outer.right - 1.0, 0, devs[-1].ring.outer.right - 1.0 + FINGER_W, 1)
        self.devs, self.fingers = devs, fingers

    # ------------------------------------------------------------ routing
    def route(self):
        """GND band and fingers, B and C necks and stacks, the BASE and COL buses, the rail."""
        f, c, w = self.f, self.cell, self.w
        n, devs, fingers, names = f.n, self.devs, self.fingers, f.names
        y_dev = f.y_dev
        band_top = y_dev + 2.9             # GND band top: 1.7 um below the C stacks (TM1.b 1.64)
        band_bot = y_dev - 1.3             # (TopMetal1; Metal3..Metal5 of the band cover the E bars)
        share = 1.0 / n

        def own_finger(k: int) -> int:
            return n if (k == n - 1 and n > 1) else k
        e0 = devs[0].terminals["E"].box
        col_bot, col_top = f.col_bot, f.col_top
        rail = (f.rail_near, f.rail_far)
        # GND band: Metal3..Metal5 over the E bars, TopMetal1 [band_bot, band_top]
        band_m = dbox(fingers[0].left, e0.bottom, fingers[-1].right, e0.top)
        band_t = dbox(fingers[0].left, band_bot, fingers[-1].right, band_top)
        band_stack(c, band_m, band_t)
        col_stacks, b_x = [], []
        for k, p in enumerate(devs):
            t = p.terminals
            if abs(t["C"].box.center().x - f.cx[k]) > 0.02:
                raise LayoutError(f"{names[k]}: C bar not where the plan put it")
            m2 = kitcells.npn_bars_to_metal2(c, p)
            e_bar = t["E"].box
            geom.cut_array(c, "Via2", e_bar, 0.19, 0.22, 0.05)
            for sx0, sx1 in ((p.ring.outer.left, p.ring.inner.left), (p.ring.inner.right, p.ring.outer.right)):
                side = dbox(sx0, p.y - 2.5, sx1, p.y + 2.5)
                geom.rect(c, "Metal2", side)
                geom.via_row(c, "Via1", side)
                geom.via_row(c, "Via2", side)
            # C: Metal2 neck up across the ring, Via2 band, Metal3..TopMetal2 stack under the COL bus
            cbar = m2["C"]
            cx = snap(cbar.center().x)
            c2 = geom.rect(c, "Metal2", dbox(cx - NECK_C / 2, cbar.bottom, cx + NECK_C / 2, col_bot + 2.0))
            cs = dbox(cx - STACK_C_W / 2, col_bot, cx + STACK_C_W / 2, col_bot + STACK_C_H)
            geom.cut_array(c, "Via2", dbox(cs.left, col_bot, cs.right, c2.top), 0.19, 0.22, 0.05)
            geom.via_stack(c, cs, "Metal3", "TopMetal2")
            col_stacks.append(cs)
            # B: Metal2 neck down across the ring, Via2 band, Metal3..TopMetal2 stack under the BASE bus
            bbar = m2["B"]
            bx = snap(bbar.center().x)
            b_top = y_dev - 4.6
            b2 = geom.rect(c, "Metal2", dbox(bx - NECK_B / 2, b_top - 2.0, bx + NECK_B / 2, bbar.top))
            geom.cut_array(c, "Via2", dbox(bx - STACK_B_W / 2, b2.bottom, bx + STACK_B_W / 2, b_top),
                           0.19, 0.22, 0.05)
            geom.via_stack(c, dbox(bx - STACK_B_W / 2, b_top - STACK_B_H, bx + STACK_B_W / 2, b_top),
                           "Metal3", "TopMetal2")
            b_x.append(bx)
            # E: the band from the emitter bar centre to the device's own finger (the west end finger
            # for the first device, the east end finger for the last, the one on its west side for
            # the others; the other adjacent finger, in parallel, is not booked: the record errs
            # high) -- Metal3..Metal5 + TopMetal1
            fg = fingers[own_finger(k)]
            pid = w.new_parallel()
            ym = snap(band_m.center().y)         # (the E bar is not centred on the grid)
            hm = geom.snap_down(2 * min(band_m.top - ym, ym - band_m.bottom))
            for m in ("Metal3", "Metal4", "Metal5"):
                w.note("GND", m, e_bar.center().x, ym, fg.center().x, ym, hm, f"{names[k]}.E",
                       parallel=pid, share=share)
            w.note("GND", "TopMetal1", e_bar.center().x, band_t.center().y, fg.center().x,
                   band_t.center().y, band_t.height(), f"{names[k]}.E", parallel=pid, share=share)
        # fingers from the band up to the rail: Metal3..TopMetal1, but only Metal3 + Metal4 from the
        # band top on where a finger between two devices crosses under the COL bus
        ya, yb_ = y_dev - 2.9, band_top
        full = ["Metal3", "Metal4", "Metal5", "TopMetal1"]
        for k, fg in enumerate(fingers):
            crossing = 0 < k < n
            pieces = [(ya, yb_, full), (yb_, rail[0] + 1.0, ["Metal3", "Metal4"] if crossing else full)]
            for y0, y1, mets in pieces:
                box = dbox(fg.left, y0, fg.right, y1)
                for m in mets:
                    geom.rect(c, m, box)
                if y0 == ya:           # keep this piece's arrays off the band's
                    areas = [dbox(fg.left, y0 + 0.3, fg.right, e0.bottom - 0.5),
                             dbox(fg.left, e0.top + 0.5, fg.right, y1 - 0.5)]
                else:
                    areas = [dbox(fg.left, y0 + 0.5, fg.right, min(y1, rail[0]) - 0.5)]
                for va in areas:
                    if va.height() >= 1.3:
                        geom.via_stack(c, box, mets[0], mets[-1], via_area=va)
            owner = [j for j in range(n) if own_finger(j) == k]
            if not owner:
                continue                    # not booked (see above)
            # recorded: an end finger from the band centre to the rail on its four metals; a crossing
            # finger from the band top to the rail on Metal3 + Metal4 (its 2.9 um of four metals
            # below the band top are under the 5 um recording limit)
            y0 = yb_ if crossing else e0.center().y
            pid = w.new_parallel()
            for m in (["Metal3", "Metal4"] if crossing else full):
                w.note("GND", m, fg.center().x, y0, fg.center().x, rail[0], fg.width(),
                       f"{names[owner[0]]}.E", parallel=pid, share=share)
        # BASE bus (TopMetal2) from the neighbour's BASE landing over the B stacks; piece k feeds
        # devices k..n-1
        geom.rect(c, "TopMetal2", dbox(f.bl[0], 0.0, f.xb1, W_BASE))
        xs = [self.ports["BASE"].point[0]] + b_x
        yb = W_BASE / 2
        for k in range(n):
            w.note("BASE", "TopMetal2", xs[k], yb, xs[k + 1], yb, W_BASE, f"{names[k]}.B",
                   carries=[f"{nm}.B" for nm in names[k:]], share=(n - k) * share)
        # COL bus (TopMetal2) over the C stacks; the riser (the parent's load) leaves at device kr
        geom.rect(c, "TopMetal2", dbox(col_stacks[0].left, col_bot, col_stacks[-1].right, col_top))
        yc = (col_bot + col_top) / 2
        kr = f.kr
        for k in range(n):
            if k == kr:
                continue
            j = k + 1 if k < kr else k - 1
            grp = names[:k + 1] if k < kr else names[k:]
            w.note("COL", "TopMetal2", col_stacks[k].center().x, yc, col_stacks[j].center().x, yc,
                   W_COL, f"{names[k]}.C", carries=[f"{nm}.C" for nm in grp] if len(grp) > 1 else None,
                   share=share * len(grp))
        self.label("COL", col_stacks[0].left + 2.0, yc)
        # this block's rail segment: Metal3..TopMetal1 (no TopMetal2 beside the COL bus), TopMetal1
        # left out where the COL riser crosses it
        gnd_rail(c, 0.0, f.x_east, rail[0], rail[1], top="TopMetal1", notches=[f.notch])
        self.info["core"] = {"y_dev": y_dev,
                             "fingers_x": [[fg.left, fg.right] for fg in fingers],
                             "band": [band_t.left, band_t.bottom, band_t.right, band_t.top],
                             "col_stacks_x": [[s.left, s.right] for s in col_stacks]}
