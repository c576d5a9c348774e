# spiral_probe: agrelle.spiral on the kit's DRC and LVS

`PDK=ihp-sg13g2 .venv/bin/python probes/spiral_probe/probe.py` (about 5 min: three DRC
runs of about 1 min at `--mp=2`, 20 LVS runs of a few seconds). GDS, reports and
`probe_results.json` go to `build/spiral/` (git-ignored). Every check raises on an
unexpected result; a tool that does not run, or a log with no verdict, raises too.

## What was run (2026-12-17, kit KLayout decks, KLayout 0.30)

DRC: `run_drc.py --mp=2 --no_density`, every other default rule (offgrid, angle,
recommended rules included). LVS: `run_lvs.py --run_mode=deep`, default options
(strict top-port check on).

| cell | what | result |
|---|---|---|
| spiral_probe | 2 turns, w 6, s 3, d 50 um, spiral in a child cell | DRC clean; LVS match |
| spiral_probe | reference w, s or d +6 % / -6 % | LVS mismatch (each of the 6) |
| spiral_probe | reference w, s or d +4 % / -4 % | LVS match (each of the 6) |
| spiral_probe | reference nr_r + 1 | LVS mismatch |
| spiral_probe | LA/LB nets swapped in the reference | LVS mismatch |
| spiral_set | provisional lim/lbb/lp/lo (1.5, 3.5, 2.5, 2.5 turns), a one-turn spiral, spirals rotated/mirrored in their cell and by the instance | DRC clean; LVS match |
| spiral_tap | probe spiral + p+ tap on a Metal1 net `sub` | LVS match with `L1 a b sub ...` |
| spiral_flat | probe spiral drawn flat into the top cell | LVS mismatch (nets named `LA,a`/`LB,b`; the device itself matched) |
| spiral_drc_bad | probe spiral + 1.90 um TopMetal2 bar (negative control) | DRC flags TM2.a |

Extracted device line of spiral_probe: `1$1 a b \$1 inductor w=6u s=3u d=50u nr_r=2`
(generated reference line: `L1 a b sub inductor w=6u s=3u d=50u nr_r=2`).

Not run: density/fill rules, antenna rules, DRC of spiral_tap (its tap is a
minimal LVS fixture, not a DRC-checked tap), any EM simulation.

## Kit-deck facts the PA layout must obey

* Tolerance: w, s, d compared within 5 % (custom_devices.lvs, DeviceCustomInd,
  `EqualDeviceParameters(..., 0.0, 0.05)`); nr_r must be equal.
* d is the deck's number, not the opening: core bounding-box edge opposite the
  leads minus 2 (nr_r - 1) s minus 2 nr_r w. It equals the drawn inner diameter only for 1
  and 2 turns; `Spiral.lvs_line()` computes it (and `lvs_params()` runs the deck's
  steps on the drawn shapes).
* Both leads must leave one side of the coil, pins away from the corners;
  otherwise d = 0.
* TopMetal1/TopMetal2 inside IND are not part of any net: wire to the spiral only
  on TopMetal2 through the lead ends outside IND; route nothing through IND.
* Instantiate each spiral from its own cell (`Spiral.make_cell`); drawn flat into
  the top cell its IND.text labels rename the port nets and LVS fails.
* Terminal order follows the pin positions in the spiral's own cell; the
  terminals are not swappable. Use `lvs_line()` of that spiral.
* Third terminal: the substrate (pwell / PWell:block) under IND. Unnamed floating
  net (`$1`) in a bare cell; the substrate-tap net when there is one, so in the
  PA it is the net the p+ taps tie to.
* No GatPoly, nSD, nBuLay, ThickGateOx, EmWind, EmWiHV, SalBlock, PolyRes, MIM,
  ExtBlock, RES, Activ:mask, diode/ESD recognition or Substrate under IND.
* TM2.bR (recommended, on by default): outside IND, TopMetal2 wider than 5 um with
  a parallel run over 50 um needs 5 um space, also to the spiral. The two leads of
  a one-turn spiral are only s apart: fan them out before long parallel runs.
* Slt.c (metal wider than 30 um needs slits) is not checked by the kit deck; the
  class refuses widths of 30 um or more. No slits are needed inside IND (Slt.e2).
* PWell:block is drawn over IND: keep N+ / P+ Activ in PWell 0.31 / 0.24 um away
  (PWB.e, PWB.f).
