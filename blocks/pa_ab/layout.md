# pa_ab layout: placement of the blocks, the rail, pins, metals, current density, what was run

Generators: one per block, `blocks/<block>/layout.py` (class `Layout` on
`agrelle.layout.block.BlockLayout`: floorplan `plan`, drawing `draw`, routing `route`), on the shared
helpers in `agrelle/layout/` (kitcells: the SG13_dev PCells npn13G2 / rppd / cmim by device kind;
ports; wires: the routes.json recorder; routes: current classes and the record check; rails; caps;
spirals: our spirals via `agrelle.spiral` and the keep-out check). Why each child's pieces sit where
they do is in that child's notes.md (blocks/pa_in, pa_bias, pa_core, pa_ab_load); this file is
pa_ab's part. It replaced the whole-cell generator `agrelle/layout/pa.py` (removed) and draws the
same geometry (see "What was run").

    PDK=ihp-sg13g2 .venv/bin/python -m agrelle.layout --block pa_ab [--out DIR]
    PDK=ihp-sg13g2 .venv/bin/python -m agrelle.signoff.cli {drc,lvs,ring} --block pa_ab [--gds G] [--netlist N] [--mp N]

The first runs `agrelle/layout/draw.py` under `klayout -zz` (KLAYOUT_PATH from the kit) and writes
`build/pa_ab/layout/` (or DIR): `pa_ab.gds`, `routes.json`, `layout.json`, `klayout_draw.log`, from
the design records `build/<block>/design.json` of pa_ab and every block under it (no fallback: a
missing record is exit 2). Sign-off runs only through the second (reports under
`build/reports/pa_ab/`); the layout code has no sign-off driver. Any child can be drawn alone the same
way (`--block pa_core`, ...) with the interface defaults its notes.md lists.

## Hierarchy and placement by ports

`pa_ab` holds one instance of each child cell (`pa_in`, `pa_bias`, `pa_core`, `pa_ab_load`), each
drawn in its own frame. pa_ab plans them in this order, each interface value computed from what the
children already planned report (their ports and extents), then places each child by landing one of
its ports on a port of a child already placed (`agrelle.layout.ports.onto`: same point, opposite
directions, same metal, landing boxes overlapping, same net of pa_ab):

| step | what pa_ab does | interface values handed down (current design, child frames, um) |
|---|---|---|
| 1 | MIN plate height: the taller of what pa_in and pa_bias need, at most the lower of CIM2's and CB's plates | h_min 13.38 to both |
| 2 | pa_in: the anchor (its frame is the row frame, y = 0 the row top T) | |
| 3 | pa_bias: its MIN port onto pa_in's MIN port (the MIN plate hands over at the block boundary, 1 um of overlap each way) | lbb_left 67.13 (LIM's coil + CLEAR_IND), base_h 8 (pa_core's bus) |
| 4 | pa_core, mirrored top-bottom: its BASE port (the bus's west end) onto pa_bias's BASE stack | base_land -0.6..3.4 (the stack from pa_bias's east edge), base_reach 66.34 (LBB's lead LB + 1), riser_w 10 (pa_ab_load's riser) |
| 5 | the GND rail: one bottom edge for all segments, the lowest of (core rail top - RAIL_H 8), (pa_in's rail top - RAIL_MIN 6), (pa_bias's, held at or below the core's, - 6) | rail_far 34.2 (core), rail_bottom -34.2 (pa_in, pa_bias), rail_top_max -26.2 (pa_bias) |
| 6 | pa_bias's column: east of the core's rail end, QREF 6 um above the east rail segment, the top edge 5 um over the higher spiral keep-out (LIM's, LBB's) | core_east 117.64, base_bus_east 100.165, column_rail_top -26.2, y_top 101.01, column_rail no |
| 7 | pa_ab_load: its COL port (the riser's top) onto pa_core's COL port (the middle device's place on the COL bus); the west edge far enough west for CDEC (the row shift), the east edge past the bias column + 3, LO, and the core's rail end + 12 | col_land -3..3, col_term Q2.C / col_feeds Q1..Q3.C, rail_bottom -14, rail_top -6, rail_west 50.425, notches 77.475..107.675 (under CREF), x_west -138.25, x_east 109.06 |
| 8 | pa_in again: the west edge, the rail, what its MIN stretch carries | x_west -14.395, rail_bottom -34.2, min_term CB.PLUS, min_feeds CB.PLUS RB.P |
| 9 | the cell's edges: west (step 7), east (step 7), top (step 6), bottom (the lowest child: pa_ab_load's lowest coil keep-out or CDEC's plate); after drawing, the whole is shifted by the west and bottom edges so that the cell starts at (0, 0), and all four are checked against what was drawn. The row top T (164.26) is thus the height of the row above the load's bottom | |

The instance transforms that result (current design): pa_in (14.395, 164.26), pa_bias (71.035,
164.26), pa_core mirrored at the x axis then (90.825, 164.26), pa_ab_load (138.25, 144.06);
layout.json `children`, `interfaces` and `child_ports` hold them. Each spiral is its own cell
(`<block>_<name>`, e.g. `pa_in_LIM`), instantiated in its block (LIM as drawn, LBB mirrored
left-right, LP turned 180 deg, LO mirrored top-bottom); the kit's LVS flattens those (no schematic
counterpart) and matches block for block. Nothing but a spiral's own lead wires lies within 20 um
(CLEAR_IND) of its coil: checked on the flattened cell after drawing (metal + MIM; the run fails
otherwise); nothing is drawn inside IND but the spiral.

The GND rail runs across the whole width under the core, one segment per block (each block draws its
own, with a p+ substrate tap, so that every block's substrate and its GND metal are one net inside the
block); the segments abut at the block boundaries: pa_in [west edge, its east edge], pa_bias [its west,
its east edge], pa_core [its west edge, its rail end], pa_ab_load [the core's rail end, the east edge].
Metal3..TopMetal2, Metal3..TopMetal1 along the core (3 um from the COL bus); under the input row it
rises to 3 um below the caps.

Pins: a TopMetal2 stub at the cell edge with TopMetal2.pin and a TopMetal2.text (134/25), drawn by
pa_ab on its children's pin ports: RFIN and GND (the rail's west end) from pa_in, VCC from pa_ab_load
on the west edge, RFOUT (pa_ab_load) on the east edge, IBIAS (pa_bias) on the top edge.

Net labels MIN, BASE, COL, N1, NF sit **inside block cells** (N1 and MIN in pa_in, BASE and NF in
pa_bias, COL in pa_core), on the block's own TopMetal2. Seen with the kit's deep LVS on this cell: a
label at the top level over a block's metal made that net an extra pin of the block (N1 on pa_in, NF
on pa_bias: "No equivalent pin ... additional physical connections are made to the subcircuit
cell"), and top-level labels on the joints made MIN/BASE/COL extra top-level pins of pa_ab (the kit's
comparer still said match; `agrelle.signoff.lvs` rejects pins only in the layout). A flat extraction
(klayout-pex) sees the block labels at the same places. Blocks join by overlapping TopMetal2 at their
ports (MIN plate, BASE bus, COL bus / riser) and abutting rail segments.

Sizes: current design (build/<block>/design.json as CI builds it from the committed parasitics.json,
back-annotated from 794875a2fe4d, with pa_core's BASE bus 16 um since issue 6) 250.34 x 275.46 um.
Earlier sizes (BASE bus 8 um): current design then 247.31 x 265.27 um; provisional design
(tests/cases/designs_provisional) 298.825 x 306.56 um. Earlier still: "What was run" below.

## Metals per net and current density

Limits: SG13G2 Process Specification Rev. 1.2, 2.15 (DC, 11 years at 105 C):
Metal1 1 mA/um, Metal2..5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um;
Cont 0.3, Via1..4 0.4, TopVia1 1.4, TopVia2 10 mA per cut.
Currents: from pa_ab's design file (its analysis computes them at the OP1dB
target drive; agrelle/layout/routes.py class_currents): core C/E and VCC
70.6 mA peak (Ipk) / 28.7 mA DC (the clipped class-AB waveform's DC term);
output side (CS, LO, CDEC, RFOUT) taken as 70.6 mA peak RF (no DC); input side
(RFIN, N1, MIN, BASE) 27.8 mA peak RF (sqrt(2 Pin / Re Zin(MIN)), Pin = 15.8 mW
over the specification's least gain, 9 dB); bias (IBIAS, NF, QREF, RBB, CREF)
0.85 mA (IBIAS plus the base DC). Until issue 6 these were fixed figures (70 / 25,
5 and 3 mA) that were said to come from the product brief, which states no such
figures. Every routes.json record is checked (generator and test) so that its
PEAK current stays within the DC density limit (per device: 1/n_dev of the core
current; parallel stacked metals summed). Cut counts below were counted on the drawn GDS (9898 design).

| net | metal, width | capacity at the DC limit |
|---|---|---|
| COL | TopMetal2 bus 6 um (a piece carries one device, 23.5 mA); riser 10 um; CS strap 10 um; LP lead 6 um | 96 / 160 / 160 / 96 mA |
| per device C | Metal2 neck 12 um; Via2 68; C stack 8 x 3 um: Via3/Via4 102 each, TopVia1 27, TopVia2 4 | 24 / 27 / 41 / 38 / 40 mA (need 23.5 peak) |
| per device C, PCell bar | one Via1 row on the 0.44 um C bar: 45 cuts | **18 mA: meets 9.6 mA DC, not 23.5 mA peak** |
| GND (emitters) | band: Metal3..Metal5 1.555 um + TopMetal1 4.2 um; E Via2 114 and ~25 TopVia1 per device; end fingers Metal3..TopMetal1 8 um; fingers between devices Metal3 + Metal4 8 um | 72 / 46 / 35 / 168 / 32 mA |
| GND rail | Metal3..TopMetal2, 8 um (Metal3..TopMetal1 along the core; Metal3..Metal5 at the riser notch) | 296 / 168 / 48 mA |
| VCC | TopMetal2 10 um (over CDEC, to the pin); LP lead 6 um | 160 / 96 mA |
| RFOUT | TopMetal2 10 um pin route; LO lead 6 um; CS bottom plate picked up on 3 sides (U of Metal5..TM2) | 160 / 96 mA; Metal5 edge 2(w+1.2)+(l+1.2) um = 84 mA (CS 12.81) |
| LO GND | Metal3+4+5 x 12 um under the RFOUT route | 72 mA |
| BASE | TopMetal2 bus 16 um; CB's Metal5 link to the BASE stack 16 um; B necks Metal2 8 um (one device: 9.3 mA); LBB lead 4 um | 256 / 32 / 16 / 64 mA |
| MIN, N1 | TopMetal2 plates 14.7 um; LIM leads 6 um; RB's MIN strip 3 um | 235 / 96 / 48 mA |
| RFIN | TopMetal2 6 um | 96 mA |
| IBIAS, NF | Metal2 1.5 um arms; TopMetal2 2.5..4 um | 3 / 40..64 mA |

RF-only wires are held to the DC limit at their RF peak, which is stricter than
the specification requires (it gives DC limits only). The C-bar Via1 row is
the one place where the peak is not covered: the PCell's C bar takes one row.

## routes.json

One record per drawn straight wire longer than 5 um on the path from a device terminal to its net:
net, block (the block that drew it), terminal (`<device>.<C|B|E|P|M|PLUS|MINUS|A|B>` with the
circuit's device names, or `PIN.<pin>` for the RFIN/RFOUT/VCC/IBIAS pin routes), layer, length_um
(centre line as drawn), width_um, points (centre line, in the frame of the cell the file is written
for: pa_ab's for build/pa_ab/layout/routes.json; each child keeps its records in its own frame and
pa_ab maps them, pa_core's out of its mirrored instance), plus: `carries` (every terminal whose
current flows through a shared trunk piece; trunks nest: BASE bus pieces, the COL riser and the MIN
plate up to RB's strip), `parallel` (same wire on several stacked metals; ids renumbered over the
children in drawing order), `share` (fraction of the class current it carries). A trunk that ends on
a port is booked to the neighbour's terminals the port names (pa_in's MIN stretch to CB.PLUS, RB.P;
pa_ab_load's riser to Q2.C carrying Q1..Q3.C); drawn alone, a block books it to its pin (PIN.MIN,
PIN.COL). Plates and buses (N1, MIN, BASE, COL, the GND band) are recorded as their centre-line strip
between the points where the currents enter and leave. COL: each outer device's bus piece runs to
the riser's device (a single-terminal record), the riser carries all three, LP's lead and CS's strap
hang on the junction under the rail. Emitters: each device is booked its band piece to one finger
and that finger (the first device the west end finger, the last the east end finger, the others the
finger on their west side); the other adjacent finger, in parallel, is not booked, so the record errs
high; a finger between two devices is recorded from the band top to the rail on Metal3 + Metal4 (its
2.9 um of four metals below the band top is under the 5 um limit). Not recorded: wires of 5 um or
less (B and C necks, 4.5 um; the cap bottom-plate drops to the rail; CB's bottom plate into the BASE
stack), the GND rail, the CS pick-up U, via stacks. Current classes: each block's layout.py (CLASSES,
PIN_CLASSES); the check (widths against peak current, nets against the circuit): agrelle.layout.routes.

## Parasitics (klayout-pex 2.5D CC + routes; typ; same design.json)

Post-layout netlist built as `agrelle.post.build()` does (kit LVS extraction +
klayout-pex table reconciled with it + lumped R, L of routes.json) in a scratch
build folder, then `agrelle.benches.sparam.run_sparam(..., "typ")` and
`agrelle.benches.power.power_sweep(..., "typ")`. Design: the hand analysis
before back-annotation (md5 9898fbc4...), for the one-line floorplan (git HEAD)
and this one:

| | one-line floorplan | this floorplan |
|---|---|---|
| cell | 499.66 x 170.19 um | 243.31 x 262.4 um |
| BASE to GND + substrate | 71.3 fF | 44.7 fF |
| COL to GND + substrate | 76.9 fF | 49.6 fF |
| RFOUT to substrate | 31.3 fF | 16.4 fF |
| MIN / N1 to GND + substrate | 14.9 / 7.2 fF | 7.2 / 5.2 fF |
| LIM leads (LA + LB) | 74 um, 40 pH | 20 um, 6.4 pH |
| MIN routes (LIM lead LB, trunk to CB, CIM2, RB) | 1.31 ohm, 68 pH | 0.53 ohm, 16 pH |
| BASE routes | 4.79 ohm, 92 pH (Metal2 bus) | 0.96 ohm, 42 pH (TopMetal2 bus) |
| COL routes | 1.04 ohm, 64 pH | 1.07 ohm, 55 pH |
| RFOUT routes | CS -> LO 134 um + pin 73 um: 1.57 ohm, 155 pH | CS -> LO none, pin 78 um: 0.68 ohm, 56 pH |
| emitter routes (per device, booked) | 10-15 pH (last device 2 fingers in series) | 10-11 pH |
| S11 / S21 at 28 GHz | -2.28 / 4.09 dB | -9.98 / 8.12 dB |
| power sweep: gain, OP1dB, Psat, peak PAE | 4.08 dB, 12.00 dBm, 13.68 dBm, 18.0 % | 8.11 dB, 12.43 dBm, 13.84 dBm, 32.2 % |

Pre-layout (same design): S11 -39.3 dB, S21 9.48 dB. What is left is spread
(each net's capacitance is worth 0.15..0.25 dB of S21; route L now matters
mostly for S11 because the pi match is narrow). About 10 fF each of BASE and
COL is the npn13G2 PCell's own metal (B/C bars beside the grounded E bar) and
cannot be laid out away. CDC's and CB's bottom plates (Metal5, about 3.4 fF to
the substrate each) are N1 and BASE because the circuit (then agrelle.cell, now
blocks/pa_in/topology.py and blocks/pa_bias/topology.py) names RFIN and MIN as
their first (top-plate) nets; not changed here.

## What was run for the per-block generators (2026-12-17; KLayout 0.30.8, kit as installed, shared machine)

* Same geometry as the whole-cell generator: the reference layout drawn by `agrelle/layout/pa.py`
  (commit bcc5bd9) from the single design file of the current design, against
  `python -m agrelle.layout --block pa_ab` from build/<block>/design.json (the same design split per
  block). Both flattened, XOR of every layer/datatype (37): empty; also per block instance (each
  block's shapes flattened into the top frame: empty on every layer); every text (77: pins, net
  labels, IND labels) at the same place; cell names the same but pa_load -> pa_ab_load (and its
  spiral cells); routes.json the same 55 records as a multiset (`block` pa_ab_load for pa_load);
  layout.json's facts (blocks, spirals, devices, core fingers/stacks/band, bias column, CS pick-up,
  net labels, pins, size, bbox, y_* lines, currents) equal. The same comparison on the provisional
  design (the old generator from commit bcc5bd9's tree with its tests/cases/design_provisional.json,
  the new one with tests/cases/designs_provisional): equal on all of it (58 records); its per-layer
  digests are in tests/test_layout_pa.py (test_geometry_is_the_whole_cell_generators).
* Sign-off of the new pa_ab (current design) through `python -m agrelle.signoff.cli`: ring rule 4
  npn13G2, no violation (Q1, Q2, Q3, QREF); LVS against `agrelle.circuit.netlist(agrelle.blocks.circuits("pa_ab",
  records), "pa_ab", "lvs")` written to a run folder: match, 5 circuits, "Congratulations! Netlists
  match", 7.7 s; DRC --mp 2, every default table, no density: clean, 0 items in 862 rule categories,
  38 tables (83 s and 112 s in two runs with --mp 2).
* Planted faults of the layout (patches in the owning block's faults/, applied with `git apply` on a
  copy of the repository, drawn, checked): lvs_short (pa_core) LVS fails, pa_core "Net COL is not
  matching", log "Netlists don't match"; lvs_open (pa_in) LVS fails in pa_in (N1), "Netlists don't
  match"; drc_spacing (pa_core) DRC fails, TM1.b: 3 (one per device); ring_deleted (pa_core) ring rule
  fails for Q2 only (no Cont on its four sides, Metal1 not closed, ring not on GND).
* Each child drawn alone (current and provisional design): drawn, self-checks pass. DRC, LVS and the
  ring rule were not run on the children alone.
* `python -m agrelle.layout` without --block (every block listing the layout step: all five) drew
  each; the sign-off command's could-not-run cases (no layout, unknown block, a block without the
  step, the wrong kit, an unreadable file) each gave exit 2 with the message.
* Tests: tests/test_layout_pa.py, test_layout_blocks.py, test_layout_ports.py,
  test_layout_kitcells.py (MOS PCells nmos/pmos drawn under klayout -zz and their terminals read; no
  block uses MOS), test_layout_signoff_cli.py.

## Earlier runs, with the whole-cell generator agrelle/layout/pa.py (KLayout 0.30.8, --mp=3)

This floorplan, three designs (`python -m agrelle.layout.pa --design <json> --out <dir> --signoff`,
exit 0 each; out dirs: build/layout_h6 for build/analysis/design.json, scratch folders for the others):

| design | size | draw (klayout -zz) | ring rule | LVS deep, strict ports | DRC, every default table, no density |
|---|---|---|---|---|---|
| build/analysis/design.json (md5 c1c52e4a) | 250.58 x 259.66 um | 4.6 s | 4 npn, no violation, 0.3 s | match, 5 circuits, 7.2 s | 0 items, 862 categories, 38 tables, 53.5 s |
| hand analysis before back-annotation (md5 9898fbc4) | 243.31 x 262.4 um | 4.4 s | 4 npn, no violation, 0.3 s | match, 5 circuits, 9.1 s | 0 items, 862 categories, 38 tables, 62.5 s |
| provisional (tests/cases) | 298.83 x 306.56 um | 4.5 s | 4 npn, no violation, 0.4 s | match, 5 circuits, 9.3 s | 0 items, 862 categories, 38 tables, 59.4 s |

routes.json passed `check_routes` in every run (widths vs peak current, nets vs
agrelle.cell); `pytest tests/test_layout_pa.py` passes (15 tests, draws the
provisional design). klayout-pex (2.5D, CC) and the typ S-parameter and power
benches were run on the 9898 design for the table above. Wall times on the
shared machine. Not run: density rules and fill (not a finished tile), antenna
rules (not in the kit's default set), the post-layout benches at other corners,
any EM/IR tool (the current-density figures above are hand checks of drawn
widths and cut counts against the specification table), any field solver (route
L is the lumped bar model of agrelle.post).

DRC rules hit while drawing, and fixes: M2.f (0.6 um to a Metal2 piece that is
>= 10 x 10 um): kept by drawing the C and B Metal2 as necks under 10 um in one
direction, 0.25 um from the PCell's E bar. TM1.b: in the provisional design the
bias column came within 0.7 um of the core's rail end; the column now keeps
GAP from it. LVS problems hit: the N1/NF/MIN/BASE/COL label placement above.


## Planted faults in the layout

Patches against the block generators, in the owning block's folder, each with first lines saying it
is a deliberate test bug and what it does: blocks/pa_core/faults/lvs_short.patch (a TopMetal2 strip
from the BASE bus across the first device to the COL bus in pa_core: BASE shorted to COL),
blocks/pa_in/faults/lvs_open.patch (LIM's lead-LA wire down to the N1 plate left out),
blocks/pa_core/faults/drc_spacing.patch (`band_top = y_dev + 2.9` -> `2.97`: the GND band's TopMetal1
1.63 um from the C stacks, TM1.b 1.64 um), blocks/pa_core/faults/ring_deleted.patch (no ring taps
around the second output device, Q2). Results: "What was run".
