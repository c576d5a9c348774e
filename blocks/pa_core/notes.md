# pa_core: notes

## Layout (blocks/pa_core/layout.py)

Generator `Layout` on `agrelle.layout.block.BlockLayout`: `plan` (device pitch, bar positions, the
riser's device, the buses and the rail), `draw` (the npn13G2 in their rings), `route` (GND band and
fingers, B/C necks and stacks, BASE and COL buses, the rail segment, the COL net label).

Frame: x = 0 is the block's west edge (the west GND finger's west edge), y = 0 the BASE bus's outer
edge; the devices, the COL bus and the rail lie above. pa_ab instantiates the cell mirrored
top-bottom (the PCells keep their own orientation inside the cell), landing its BASE port on
pa_bias's BASE stack: in pa_ab the BASE bus is at the input row's level and the COL bus below the
devices, towards the load.

Why each piece sits where it does:
* BASE bus (TopMetal2, 16 um since issue 6: the BASE stack beside CB is as tall and its Metal5 link carries the design file's input current) from the neighbour's BASE landing (base_land) over the B stacks, east at
  least to base_reach (under LBB's lead LB in pa_ab): the bases are fed on TopMetal2 only (the first
  layout's Metal2 bus cost 4.8 ohm of BASE routes; blocks/pa_ab/layout.md "Parasitics").
* The devices in a row, ring to ring RING_GAP (6 um) apart, each in its own p-tap ring (Cont rows +
  closed Metal1 over the PCell's Activ/pSD ring, kitcells.add_npn_ring_taps; our ring rule checks it).
  B bar -> Metal2 neck (8 um) across the ring -> Via2 band -> B stack (Metal3..TopMetal2, 6 x 3 um) in
  the bus; C bar -> Metal2 neck (12 um: 24 mA at 2 mA/um, for 23.5 mA) -> Via2 band -> C stack (8 x 3 um) in the
  TopMetal2 COL bus (6 um; a piece carries one device, 96 mA capacity). The necks stay under 10 um in
  one direction (M2.f).
* E bar -> Via2 array -> GND band (Metal3..Metal5 over the E bars, TopMetal1 4.2 um) whose TopMetal1
  top is 1.70 um from the C stacks' (TM1.b 1.64 um; the drc_spacing fault cuts this to 1.63) -> GND
  fingers (8 um) west of each device and east of the last, up to the rail; the fingers between two
  devices cross under the COL bus on Metal3 + Metal4 only, the end fingers keep Metal3..TopMetal1. The
  ring sides are tied to the fingers by Metal2 pads.
* The COL riser (pa_ab_load's) leaves the COL bus at the middle device (the last one for more than
  four devices, so that the COL trunks nest): that is the COL port, and pa_ab lands pa_ab_load's COL
  port on it.
* This block's rail segment (Metal3..TopMetal1: no TopMetal2, so it can sit G_COL_RAIL = 3 um from the
  COL bus; TM2.bR would want 5 um beside TopMetal2 wider than 5 um over 50 um), with TopMetal1 left out
  G_NOTCH (5 um) around the riser where it crosses, and a p+ tap in its corner.

Ports (own frame): BASE (the bus's west end, box = base_land x [0, 8], leaves west), COL (the riser's
place on the COL bus, leaves up; its term/feeds name the riser's device and every collector, which
pa_ab_load's riser record carries), GND (the rail's west end, TopMetal1).
Extents the parent reads: east (the rail segment's east end), base_bus_east, rail_near (the rail's
near edge, G_COL_RAIL beyond the COL bus), riser_x.

Interface values (Iface; pa_ab computes them; defaults for drawing the block alone):
* base_land: x range of the neighbour's BASE landing, relative to this block's west edge (pa_bias's
  BASE stack: -0.6 .. 3.4 um). Default (0, 4).
* base_reach: the BASE bus runs east at least to here (LBB's lead LB + 1 um, mapped into this frame).
  Default: the last B neck.
* riser_w: width of the riser leaving the COL bus (the rail's notch): pa_ab_load's 10 um. Default 10.
* rail_far: the rail's far edge (pa_ab's common rail bottom, in this frame). Default RAIL_H (8 um)
  beyond its near edge.

Drawn alone (`python -m agrelle.layout --block pa_core`): the core in its own frame, pins BASE, COL
(on the bus where the riser would leave) and GND. Run here: drawn alone with
tests/cases/designs_provisional and build/pa_core/design.json (self-checks pass); DRC, LVS and the
ring rule were not run on pa_core alone.

Planted faults of this block (faults/*.patch, each against layout.py): lvs_short (a TopMetal2 strip
from the BASE bus to the COL bus across the first device), drc_spacing (the band's TopMetal1 top
raised 0.07 um: TM1.b), ring_deleted (no ring taps around Q2), emitter_halved (schematic).
