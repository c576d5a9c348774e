# pa_bias: notes

## Layout (blocks/pa_bias/layout.py)

Generator `Layout` on `agrelle.layout.block.BlockLayout`. Its floorplan has two parts, planned in
this order because the column needs the core's east end and the core needs the line's BASE port and
LBB's lead: `plan_line` (the stabiliser, the BASE node, LBB) and `plan_column` (RBB, QREF, CREF);
`plan` runs both. `draw`: CB, RB, LBB, RBB, QREF, CREF. `route`: `route_line`, `route_column`.

Frame: x = 0 is this block's west edge, where pa_in's MIN plate hands over (the MIN port); y = 0 is
the row top T.

Why each piece sits where it does:
* CB hangs from the row top beside CIM2 (ROW_GAP 3 um between the bottom plates; the block boundary
  halfway), under the TopMetal2 MIN plate that continues pa_in's: MIN is one plate over CIM2 and CB.
* RB under CB's west part: its M pad goes up a Metal1..Metal5 stack into CB's bottom plate (BASE),
  its P pad down to a Metal1..TopMetal2 stack that a MIN strip over CB reaches. RB || CB is then one
  compact group between MIN and BASE with no wire longer than the strip.
* CB's bottom plate goes into a BASE stack (Metal5..TopMetal2, 4 um) at CB's east side, as tall as
  pa_core's BASE bus (the BASE port): the core's TopMetal2 bus starts under it. The stack is only as
  tall as the bus, so pa_core's west GND finger ends below it (the block's east edge is 0.6 um past
  the stack's west edge: the core's west edge).
* LBB above the core, mirrored left-right so that its lead LB (BASE) is on its left: LB comes straight
  down onto the BASE bus; this block draws its own TopMetal2 along the bus as far as the lead, so that
  its BASE is one piece inside the block (the deep LVS compares it block by block). LBB's coil sits
  CLEAR_IND east of LIM's (pa_ab hands that down) and CLEAR_IND above the row top.
* The column east of the core and below LBB's keep-out: RBB under LBB's lead LA (NF straight down
  onto RBB's M stack), or, when LA lands over the core (as in the provisional design), east of the
  core's rail end (GAP off it) with NF running above the BASE bus to it (checked: under 50 um beside
  the bus, TM2.bR). QREF in its p-tap ring (Cont rows + closed Metal1), CREF east of it with its
  bottom plate (GND) on the rail's Metal5 (the rail's TopMetal1/TopMetal2 are left out under it: the
  cref_notch extent, which pa_ab hands to pa_ab_load, whose rail segment that is), QREF 6 um above the
  rail's top. The IBIAS route (TopMetal2, 4 um) runs up CREF's east side to the cell's top edge (the
  IBIAS pin).

Ports (own frame): MIN (west end of the MIN plate, leaves west; a neighbour's MIN trunk carries
CB.PLUS, RB.P), BASE (the BASE stack, leaves east), IBIAS (top end of the IBIAS route, pin), GND (west
end of the line's rail).
Extents the parent reads: east (the core's west edge), base_reach (LBB's lead LB east edge + 1: the
BASE bus must reach it), lbb_coil, top (LBB's keep-out top), rail_top_own (GAP under RB's P stack),
column_right, cref_notch, y_top.

Interface values (Iface; pa_ab computes them; defaults for drawing the block alone):
* h_min: MIN plate height (pa_in's notes). Default: CB's l + 0.6.
* base_h: height of the BASE bus the stack feeds (pa_core's bus width). Default 8 um.
* lbb_left: LBB coil's west edge: LIM's coil right + CLEAR_IND. Default: lead LB GAP east of the stack.
* rail_bottom, rail_top_max: the rail's bottom edge, and the line's segment top held at or below the
  core's rail top. Default: RAIL_MIN under the segment's own top (GAP under RB's P stack).
* core_east: the core's rail end (the column keeps GAP east of it). Default: this block's east edge.
* base_bus_east: the BASE bus's east end (the NF-route check). Default: the strip to LBB's lead.
* column_rail_top: top of the rail under the column (pa_ab_load's segment). Default RAIL_H (8 um).
* y_top: the cell's top edge: 5 um above the higher of LIM's and LBB's keep-outs. Default: LBB's + 5.
* column_rail: draw a rail segment under the column. pa_ab: no (that stretch is pa_ab_load's segment).
  Default (drawn alone): yes, so that the column's GND is tied.

Drawn alone (`python -m agrelle.layout --block pa_bias`): line and column with their own rail, pins
IBIAS, MIN, BASE, GND on their ports. Run here: drawn alone with tests/cases/designs_provisional and
with build/pa_bias/design.json (self-checks pass); DRC and LVS were not run on pa_bias alone.
