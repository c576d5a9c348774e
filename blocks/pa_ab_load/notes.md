# pa_ab_load: notes

Why the load is an L-section (LP to VCC, series CS, shunt LO at RFOUT): blocks/pa_ab/notes.md, "Load
network".

## Layout (blocks/pa_ab_load/layout.py)

Generator `Layout` on `agrelle.layout.block.BlockLayout`: `plan` (positions from the riser and from
the rail's bottom edge), `draw` (CS, LP, LO, CDEC), `route` (riser, strap, pick-up, leads, RFOUT and
VCC routes, CDEC's drop, the rail segment).

Frame: the origin is the COL port, the middle of the COL bus where the riser leaves it (x = the
riser's centre line); everything of this block lies below.

Why each piece sits where it does:
* The COL riser (TopMetal2, 10 um) goes straight down from the COL bus at the core's middle device
  through the core's rail (notched there: its Metal3..Metal5 pass under) to a junction GAP + ARM_H +
  CAP_GAP under the rail: the collector node is as short as the rail allows.
* LP turned 180 deg (coil west of the riser) so that its lead LA comes straight up into the junction;
  a strap east from the junction onto CS's top plate.
* CS's bottom plate is picked up on three sides (a U of Metal5..TopMetal2 stacks, CAP_GAP off the
  MIM) into a right-hand stack where LO's lead LA lands (LO mirrored top-bottom, coil east): there is
  no CS -> LO wire (it was 134 um in the first layout). The RFOUT pin route (TopMetal2, 10 um) runs
  from there to the cell's east edge.
* LO's lead LB (GND) comes up to a stack under the RFOUT route and on Metal3..Metal5 under it into the
  rail (with a p+ tap where it lands on the neighbour's rail).
* LP's lead LB (VCC) goes up and west over CDEC's top plate to the VCC pin on the cell's west edge;
  CDEC sits west of LP, CLEAR_IND off its coil, its bottom plate up into the rail (3.9 um of Metal5)
  with a p+ tap on that strap (this block's own tie). When CDEC does not fit west of LP, pa_ab moves
  the cell's west edge (the whole input row shifts east): the west_need extent.
* The coils' tops sit CLEAR_IND + 0.5 under CS's pick-up (yk), so only the spirals' own leads come
  within CLEAR_IND of a winding.
* This block's rail segment runs from the core's rail end (rail_west) to the east edge, RAIL_H tall,
  with TopMetal1/TopMetal2 left out under CREF (pa_bias's cap sits on its Metal5: the notches value).

Ports (own frame): COL (the riser's top end, at the origin, leaves up), RFOUT (east end of the RFOUT
route, pin), VCC (west end of the VCC line, pin), GND (west end of the rail segment).
Extents the parent reads: west_need (CDEC's MIM 1.5 um in from the west edge), east_need (LO's
keep-out + GAP, LO's lead LB + 6 + GAP), bottom (the lowest coil keep-out or CDEC's plate).

Interface values (Iface; pa_ab computes them; defaults for drawing the block alone):
* col_land: y range of the COL bus in this frame (pa_core's COL port box). Default +-3 um (a 6 um bus).
* col_term, col_feeds: the terminal the riser's record names and the collectors it carries (pa_core's
  COL port: Q2.C; Q1.C, Q2.C, Q3.C). Default: the riser is recorded as the pin route PIN.COL.
* rail_bottom, rail_top: the common rail bottom and this segment's top (RAIL_H above it). Default:
  G_COL_RAIL + RAIL_H under the bus, RAIL_H tall.
* rail_west: west end of this segment (the core's rail end). Default: the west edge (the segment then
  spans the riser, and notches itself there).
* x_west, x_east: the cell's edges (VCC pin, RFOUT pin). pa_ab: the west edge from this block's
  west_need and pa_in's own edge; the east edge past the bias column (+ GAP), LO and the core's rail end
  (+ 12 um). Default: west_need, east_need.
* notches: more x ranges with no TopMetal1/TopMetal2 (pa_bias's CREF on the rail). Default none.

Drawn alone (`python -m agrelle.layout --block pa_ab_load`): the load under its own rail, pins COL (the
riser's top end, which in pa_ab lands on the COL bus), RFOUT, VCC, GND. Run here: drawn alone with
tests/cases/designs_provisional and build/pa_ab_load/design.json (self-checks pass); DRC and LVS were
not run on pa_ab_load alone.
