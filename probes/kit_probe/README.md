# kit_probe: device cells, substrate ring, pins, DRC and LVS on SG13G2

What it is: one npn13G2 (Nx=10) in its p-tap ring, one rppd (w=2, l=4, b=0),
one cmim (5 x 5), wired and pinned, checked with the kit's own DRC and LVS.
Files: `probe.py` (layout, inside `klayout -zz`), `kit_probe.cdl` (hand-written
reference netlist), `signoff.py` (ring rule + DRC + LVS, from the venv).

    export PDK=ihp-sg13g2 KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
    klayout -zz -r probes/kit_probe/probe.py              # build/kit_probe/kit_probe.gds
    .venv/bin/python probes/kit_probe/signoff.py          # build/kit_probe/signoff.json
    AGRELLE_PROBE_NX=1 klayout -zz -r probes/kit_probe/probe.py
    .venv/bin/python probes/kit_probe/signoff.py 1        # same probe, Nx=1

## What was run (kit as installed here, KLayout 0.30.8, 2 cores)

| check | Nx=10 | Nx=1 |
|---|---|---|
| ring rule (agrelle.signoff.ring) | no violation | no violation |
| DRC: run_drc.py --mp=2 --no_density, 38 tables, 862 rule categories | 0 items, 58 s | 0 items, 56 s |
| LVS: run_lvs.py --run_mode=deep (strict ports) | match, 4.4 s | match, 3.9 s |

(wall times on the shared 8-core machine; the Nx=1 netlist is kit_probe.cdl
with Nx=1.)

Density rules and fill were not run: this cell is not a finished tile. Antenna
rules (not in the kit's default set) were not run.

## Devices (SG13_dev PCells, agrelle/layout/kitcells.py)

* npn13G2: parameters `Nx` (int 1..10), `le`='0.9u', `we`='0.07u' (fixed);
  the rest are CDF bookkeeping (cdf_version, Display, model, Ny, STI,
  baspolyx, bipwinx, bipwiny, empolyx, empolyy, Icmax, Iarea, area, bn, m,
  trise, Text, CMetY1, CMetY2). Emitters at 1.85 um pitch. Terminals: C =
  Metal1 bar above the emitters (Nx=1: y 1.01..1.25; Nx>1: 1.02..1.46), B =
  Metal1 bar below (y -1.26..-1.02), E = Metal2 bar over all emitters
  (drawn y -0.785..0.77); each has a Metal1.pin/Metal2.pin shape and a TEXT
  C/B/E. TRANS box x -2.45..1.85(Nx-1)+2.45, y -2.43..2.88.
  **The PCell draws its own p-tap ring**: Activ 0.50 um wide (inner edge 0.20 um
  outside TRANS: x -2.65.., y -2.63..3.08), pSD 0.90 um wide (0.20 um over the
  Activ ring on both sides). It draws **no Cont and no Metal1** on that ring.
* rppd: `w`, `l`, `b` (bends), `ps`, `m` (+ R, Calculate, Recommendation,
  model, Imax, bn, Wmin, Lmin, PSmin, Rspec, Rkspec, Rzspec, tc1, tc2, PWB,
  trise, NumberOfSegments, SegmentConnection, SegmentSpacing). Two Metal1 end
  pads (Metal1.pin, no text), 0.30 um tall, w-0.04 wide: b=0 at y -0.43..-0.13
  and l+0.13..l+0.43. Draws PolyRes, EXTBlock, SalBlock, pSD, GatPoly heads.
* cmim: `w`, `l` (+ C, Calculate, model, Cspec, Wmin, Lmin, Cmax, ic, m,
  trise). MIM w x l at the origin; bottom plate Metal5 0.6 um larger all round;
  top plate TopMetal1 0.02 um larger, joined through a Vmim array. No pins,
  no TopVia1/TopMetal2. Top plate = first node (mim_top) in the LVS.

## Substrate ring

The probe keeps the PCell's ring (0.50 um Activ, 0.20 um from TRANS, pSD 0.90)
and adds Cont rows on all four sides (0.16 squares, 0.18 space, centred in the
0.50 band) and a closed 0.50 um Metal1 ring over it
(`kitcells.add_npn_ring_taps`), labelled GND at the top level. The C and B bars
leave the ring on Metal2 (`kitcells.npn_bars_to_metal2`). The ring rule
(`agrelle.signoff.ring`) uses these as limits: width >= 0.50, TRANS-to-ring
>= 0.20, Cont on every side with no stretch > 2.0 um without one, Metal1 closed,
ring on the GND-labelled net, no NWell/nBuLay over TRANS.

Seen on this probe (outputs in tests/fixtures/signoff/):
* without Cont/Metal1 on the ring the npn is still extracted, but its
  substrate is an unnamed net shared with the rppd body, the GND port is
  missing, "Netlists don't match";
* with the PCell's Activ/pSD ring removed the npn is not extracted at all
  (hbt_cell extracted empty and dropped).

## Pins

The LVS names nets only from texts on `<metal>.text` = datatype 25 (8/25
Metal1, 10/25 Metal2, 30/25, 50/25, 67/25, 126/25 TopMetal1, 134/25
TopMetal2); `connect(metal1_con, metal1_text)` etc. in general_connections.lvs.
Pin polygons (datatype 2) are not used by the LVS; the DRC requires them to
lie on the drawn metal (Pin.a..h). `geom.pin()` draws both. The deck runs in
strict port mode (compare && flag_missing_ports): every schematic top-level
pin needs a labelled net.

## DRC rules hit while drawing the probe, and fixes

* M1.a, M1.c, M1.c1, Cnt.h (81 each), Pin.e: the Metal1 ring was drawn with
  `DPolygon.insert_hole(DBox)`, which took the integer-Box overload and
  rounded the hole to whole micrometres; now the hole is a DPoint list.
* M2.e (0.24 um Metal2 space for wide lines over > 1 um run): Metal2 over the
  npn's B bar is 0.235 um from the PCell's E Metal2 bar; the B-bar Metal2 is
  now trimmed to 0.24 um from it (Via1 row still fits: 0.235 um tall).

## LVS facts

* Reference netlist formats that matched (kit's CustomReader):
  `Q1 C B E S npn13G2 le=900e-9 we=70.0n Nx=10` (NOT `m=10`: the reader takes
  Nx from NX and m from M; extraction gives Nx=emitters, m=1; the xschem
  symbol's lvs_format `m=@Nx` does not match),
  `R1 P M 553.4 $SUB=GND $[rppd] w=2e-6 l=4e-6 b=0 m=1` (a value field before
  $SUB is required by the reader's rewrite; the two ends are interchangeable),
  `C1 top bottom cap_cmim w=5e-6 l=5e-6 m=1` (order matters: top plate first).
  Hierarchy: `.SUBCKT hbt_cell C B E GND` instantiated as `X1 ...` matched the
  layout sub-cell hbt_cell.
* Tolerances: none set for npn13G2, rppd, cap_cmim or MOS; KLayout's default
  relative 1e-6 on primary parameters applies (dbDeviceClass.cc). Primary
  parameters: npn13G2 we, le, Nx, m; rppd w, l, ps, b, m; cap_cmim A, P, m
  (w, l not compared directly). Deck tolerances exist only in
  rule_decks/custom_devices.lvs: inductors 5 % (w, s, d), diodes 1 % (A, P).
  Probe: rppd w 0.1 % off -> no match; cmim w 2e-5 off -> no match; rppd w
  5e-7 off -> match.
* Substrate: npn S and rppd body both connect to the pwell, which is one net
  with every contacted p-tap; on the probe it is GND (the ring's Metal1).
