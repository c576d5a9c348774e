# pa_ab (class-AB form of the 28 GHz stage): design notes

## Stability search (run on 2026-12-17, typ corner only, S-parameter bench 1-100 GHz)

With the thesis's base network values (Class-AB, F and F-1 PAs at 28 GHz thesis, Table 3.3:
RB = 7 ohm, CB = 1000 fF, RBB = 195 ohm, LBB = 500 pH) and a 1 pF input DC block, the stage
had |S11| > 1 from about 5 to 10 GHz and Rollett K down to -4.0 near 5.5 GHz: the collector's
load is inductive below 28 GHz (LP to the AC-grounded supply), which through the base-collector
capacitance gives the base a negative resistance. Each line below is one run of
the hand analysis (then `agrelle.analysis`, now blocks/pa_ab/analysis.py) with the named values changed (the pi match re-solved each time) followed
by `agrelle.benches.sparam` at typ. Columns: RB ohm, CB fF, RBB ohm, LBB pH, CDC fF,
Icq/Ipk -> S21 at 28 GHz, least K over 1-100 GHz (at GHz).

| RB | CB | RBB | LBB | CDC | Icq/Ipk | S21 dB | K min |
|---|---|---|---|---|---|---|---|
| 7 | 1000 | 195 | 500 | 1000 | 1/6 | 11.21 | -3.99 @ 5.5 |
| 25 | 1000 | 195 | 500 | 1000 | 1/6 | 11.32 | -2.67 @ 5.75 |
| 40 | 500 | 195 | 500 | 1000 | 1/6 | 10.61 | -1.02 @ 6.0 |
| 60 | 200 | 195 | 500 | 1000 | 1/6 | 5.75 | 1.94 @ 7.0 |
| 100 | 300 | 195 | 500 | 1000 | 1/6 | 8.90 | 0.97 @ 7.0 |
| 7 | 1000 | 50 | 1000 | 1000 | 1/6 | 12.14 | -0.51 @ 8.0 |
| 100 | 300 | 50 | 1000 | 1000 | 1/6 | 8.73 | 0.22 @ 8.0 |
| 100 | 300 | 195 | 500 | 300 | 1/6 | 8.34 | 1.03 @ 7.25 |
| 100 | 300 | 195 | 500 | 300 | 1/4 | 8.64 | 1.47 @ 7.25 |
| 100 | 300 | 195 | 500 | 300 | 1/3 | 9.48 | 1.59 @ 14.25 |
| 150 | 250 | 195 | 500 | 300 | 1/3 | 8.69 | 1.78 @ 14.0 |

Chosen: RB 100 ohm || CB 300 fF, RBB 195 ohm, LBB 500 pH, CDC 300 fF, Icq = Ipk/3. This trades
gain for stability; the corners and the datasheet show where it lands.

## Load network

The issue's class-AB load (shunt spiral LP to VCC and a series cap_cmim to RFOUT) cannot bring
50 ohm down to Ropt (about 25 ohm): a series reactance ahead of 50 ohm only lowers the
conductance the collector sees. A second shunt spiral LO at RFOUT with the series CS forms a
high-pass L-section down to Ropt; LP resonates the device output capacitance alone. See
blocks/pa_ab_load/analysis.py solve_output().

## Back-annotation (run on 2026-12-17)

The first layout cost the stage 5.4 dB of gain and took S11 to -2.3 dB after extraction (its base
bus on Metal2 and long RF lines; the floorplan was then reworked: blocks/pa_ab/layout.md). With the
reworked floorplan and the schematic's own values the post-layout figures at typ were S11 -10.0 dB,
S21 8.1 dB. The analysis then re-solved the load and the match on the schematic annotated with that
layout's parasitics (blocks/pa_ab/analysis.py backannotate_design with agrelle/backannotate.py; README, "Back-annotation"):

- load (LP, CS, LO) for Ropt at the device terminals;
- match (CIM1, LIM, CIM2) for the greatest annotated S21 at typ with every |S11| at or under -10.5 dB on
  the schematic at typ, slow and fast and on the annotated schematic at typ. A first try that made the
  annotated S11 zero (-60 dB after extraction, S21 9.16 dB) left the schematic's S11 at -6.4 dB at the fast
  corner, where the pre-extraction S11 row had already been met: the match has to hold in both views.

Three rounds of analysis -> layout -> extraction -> snapshot moved the values by less than 2 % in the
last round; after extraction at typ: S21 9.03 dB, S11 -10.6 dB (the S11 aim and the gain row leave
little room: both are close to their limits, and the datasheet gives the figures).

## Slow-corner gain (binding row, unmet before extraction at slow)

The small-signal gain at the slow corner (hbt_wcs, 85 C, VCC -5 %) is 8.5 dB before extraction. The
mirror loses current there (supply current 19.4 mA at slow against 23.9 mA at typ: the output devices'
base current drops across RBB). Raising IBIAS at slow only, as a trial on the S-parameter bench: +20 %
gives 8.77 dB, +40 % 8.93 dB, +60 % 9.05 dB (K stays above 1.27). So a base-current-compensated mirror
alone would not give a margin; the stabiliser's loss (RB || CB) and the bias both limit it. Not yet
out of reach: the attempts recorded so far are the stabiliser search above and this bias trial.

## Issue 6: converged large-signal figures, the wider BASE bus, three more back-annotation rounds (2026-12-17)

- OP1dB before extraction was taken off spec/met_once.json (pa_ab/op1db/pre). It had been recorded from
  12.87 / 10.91 / 14.56 dBm (typ / slow / fast; RELTOL 1e-3, 15 settling periods, no convergence test). The
  converged bench (RELTOL 1e-4, stop rule, re-runs at RELTOL/10 with twice the periods and at half the step)
  gives 12.23 / 9.56 / 14.22 dBm at the step, and halving the step moves it by +0.19 / +0.33 / +0.11 dB: not
  converged at any corner and below 10 dBm at slow. Cause of the step dependence: docs/datasheet.md
  (convergence note). The row stays on the unmet list with its best figure; its limit is unchanged.
- The layout's current-density check now takes its currents from pa_ab's design file (the analysis computes
  them). The input current at the OP1dB target drive, sqrt(2 Pin / Re Zin(MIN)) = 27.8 mA, was more than the
  16 mA that CB's 8 um Metal5 link to the BASE stack carries at 2 mA/um; pa_core's BASE bus (and so the BASE
  stack beside CB) went from 8 to 16 um (32 mA). That cost 0.04 dB of gain after extraction (9.017 -> 8.975 dB
  at typ, the binding row missed), so the back-annotation loop was run again: round 1 S21 after extraction
  9.01 dB; round 2 9.42 dB; round 3 (the design CI builds from the committed parasitics.json, which is the
  round-2 layout's) 9.27 dB, S11 -10.45 dB, K_min 1.96. The match moves by up to 18 % between rounds (CIM2
  242 / 198 / 212 fF): the loop has not settled; the S11 aim at the fast corner is the active constraint.

## Issue 7: pa_f1 on the same input network (2026-12-17)

pa_f1, the inverse class-F stage, takes pa_in, pa_bias and pa_core from this block's analysis (its
description's `sized_by`); none of them was changed for pa_f1, so pa_ab's design and figures did not
move. The helpers zin_at_min and mirror_icq now take the top block as a parameter (pa_f1 calls them)
and scale VCC by the corner (pa_ab calls them at typ only, where the scale is 1). The power bench now
also prints, for both stages, the greatest DC collector current of each sweep against NPN13G2_ICMAX
scaled to the emitter length (105 mA for 27 um; SG13G2 Process Specification, section 3.1).

## Issue 16: the model copy with qco = 0, RELTOL 1e-5, half-step figures from half-step points (2026-12-17)

- Every bench now simulates npn13G2 from the kit's model files with qco = 0 (agrelle/models.py; why: the
  datasheet's model note, ngspice 45's VBIC Qbcx stamp). The design did not move: the analysis gives
  byte-identical design files and analysis figures with the copy.
- With the copy at RELTOL 1e-4 (T/128) OP1dB still moved at half step by +0.19 / +0.33 / +0.11 dB (typ / slow /
  fast) and P3dB and Psat by up to 0.13 dB with the tighter tolerance; at RELTOL 1e-5 every figure converges
  except Psat at fast, where the output still rises at the sweep's Pin cap of 20 dBm (not reached). A
  reference run of both stages at RELTOL 1e-6, T/512, 80-320 periods agreed with the RELTOL 1e-5, T/128
  figures within 0.03 dB, 0.04 PAE points and 0.01 V (scratch runs, not in CI).
- Figures before -> after this issue (pre typ / slow / fast): OP1dB 12.23 / 9.56 / 14.22 dBm (not converged) ->
  12.23 / 9.52 / 14.20 (converged; slow still misses the binding row); peak PAE 33.0 / 27.4 / 35.5 -> 32.9 /
  27.6 / 35.6 %; Psat 16.0 / 13.9 / 17.8 (not converged) -> 16.8 / 14.5 (converged) / 17.8 dBm (not reached);
  collector peak 3.24 / 2.73 / 4.04 V -> 3.35 / 2.81 / 4.01 V (converged; fast above the 3.8 V stretch row).
  Post typ: OP1dB 12.45 -> 12.45 dBm; PAE 32.8 -> 33.0 %; Psat 14.8 (not converged) -> 16.0 dBm (converged,
  meets the stretch row); collector peak 3.35 V (not converged) -> 3.85 V (converged; above the 3.8 V stretch
  row: the drifting model had hidden it). The once-met binding rows (post gain, S11, k, OP1dB, PAE; pre S11,
  k, PAE) are all still met.

