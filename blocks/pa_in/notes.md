# pa_in: notes

## Layout (blocks/pa_in/layout.py)

Generator `Layout` on `agrelle.layout.block.BlockLayout`: `plan` (floorplan), `draw` (CDC, CIM1,
CIM2, LIM), `route` (wires, their routes.json records, the rail segment, the net labels N1 and MIN).

Frame: x = 0 is the row's own west edge (the west edge of CDC's bottom plate), y = 0 is the row top T
(every cap's Metal5 plate top at 0). pa_ab uses this frame as its row frame while it plans.

Why each piece sits where it does:
* Every cap hangs from the row top, so that nothing of the input row rises above T and LIM can sit
  CLEAR_IND (20 um) above it: LIM's lead wires are then CLEAR_IND - (spacing + width + 5) + 1 +
  W_IN / 2 = 10 um long (6 um wide, 3 um spacing) down to the row's centre line. (This replaced a
  one-line floorplan with every spiral above one line and 74 um of LIM leads: blocks/pa_ab/layout.md,
  "Parasitics".)
* RFIN (TopMetal2, 6 um) from the cell's west edge onto CDC's top plate; CDC's bottom plate (Metal5)
  into an N1 stack (Metal5..TopMetal2, 4 um) and a TopMetal2 N1 plate over CIM1 as far as LIM's lead
  LA, which lands on it: no separate N1 wire.
* LIM's lead LB lands on a TopMetal2 MIN plate over CIM2 that runs on to this block's east edge and
  1 um past it, where pa_bias's MIN plate (over CB) overlaps it: the MIN node is one plate over both
  shunt caps, CIM2 and CB.
* CIM1's and CIM2's bottom plates (GND) drop on Metal5 into this block's segment of the GND rail, which
  rises to GAP (3 um) under the row's lowest cap: the rail is the shortest way to GND for the shunt caps.
  The segment runs from the parent's west edge to the east edge, with a p+ tap in its corner.

Ports (own frame): RFIN (west end of the RFIN line, TopMetal2, pin), MIN (east end of the MIN plate,
box [x_east - 1, x_east + 1] x [-h_min, 0], leaves east), GND (west end of the rail, pin).
Extents the parent reads: east (the MIN port's x), lim_coil (LIM's outer square: LBB goes CLEAR_IND
east of it), top (LIM's keep-out top: the cell's top edge is 5 um above the higher of LIM's and
LBB's), rail_top (the rail segment's top: GAP under the caps), bottom.

Interface values (Iface; pa_ab computes them; defaults are for drawing the block alone):
* x_west: the parent cell's west edge (RFIN line and rail start there). pa_ab moves it west of this
  block's own edge when pa_ab_load's CDEC would not fit west of LP (the row shift; -14.395 um for
  build/pa_in/design.json as of this change). Default 0.
* h_min: the MIN plate height, agreed with pa_bias: the taller of what either end needs (here W_IN,
  the LIM lead's landing) and at most what the lower of the two caps' plates holds (CIM2, CB: l +
  0.6). Default: max(W_IN, CIM2's l + 0.6).
* rail_bottom: the GND rail's bottom edge, one for every segment (pa_ab: the lowest that each block's
  segment allows; notes in blocks/pa_ab/layout.md). Default RAIL_MIN (6 um) under the segment's top.
* min_term, min_feeds: what the MIN plate's stretch to the port carries (pa_bias's MIN port: CB.PLUS,
  RB.P); its routes.json record names them. Default: the stretch is recorded as the pin route PIN.MIN.

Drawn alone (`python -m agrelle.layout --block pa_in`): the row with its rail from x = 0, pins RFIN,
MIN, GND on its ports. Run here: drawn alone with tests/cases/designs_provisional and with
build/pa_in/design.json (generator's self-checks pass: spiral keep-out, routes.json sane); DRC and
LVS were not run on pa_in alone.
