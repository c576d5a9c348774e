# pa_f1: notes

pa_f1 is the product's stage: the inverse class-F form of the 28 GHz stage, on pa_ab's input network.
Its description's `sized_by` takes pa_in, pa_bias and pa_core from pa_ab's analysis (one owner per
shared block); pa_f1's analysis sizes its own load (pa_f1_load), its supply, its quiescent current and
its IBIAS, and checks that its own emitter-length sizing agrees with the shared core. Every figure
below was printed by `python -m agrelle.flow analysis --block pa_f1` or the benches (`make sim
BLOCK=pa_f1`) on 2026-12-17; the datasheet (docs/datasheet.md) holds the figures CI checks.

## What the analysis decides, and why

- Device facts as pa_ab: J at peak fT 3.055 mA/um (fT sweep at VCE 1.5 V), knee 0.232 V.
- VCC = 1.20 V. The flattest finite-harmonic inverse class-F voltage peaks at VCC + v1 + v2 =
  VCC + (VCC - Vk)(sqrt 2 + 1/2) (Class-AB, F and F-1 PAs at 28 GHz thesis, sections 2.6.1.2-2.6.1.3).
  At the fast corner's supply (1.05 x VCC) that is 3.23 V for 1.20 V; 15 % is kept for overdrive
  (3.71 V under the breakdown row's 3.8 V, BVCBO min of the SG13G2 Process Specification, section 3.1).
  At pa_ab's 1.5 V the same peak would be 4.15 V. The simulated peak at fast, overdrive included, is
  3.85 V: the 15 % allowance was not enough at fast (the stretch row vce_peak stands unmet there).
- Ropt = (VCC - Vk)^2 / Psat target = 29.7 ohm (v1 = sqrt 2 (VCC - Vk), thesis equation 2.45).
- Emitter length from the inverse class-F peak current at the OP1dB target + 2 dB: Ipk = 66.5 mA,
  21.8 um -> 3 x npn13G2 Nx=10 (27 um): the same as pa_ab's core, so pa_f1 uses pa_core.
  NPN13G2_ICMAX scaled to 27 um is 105 mA; the analysis's DC current at the Psat target is 40 mA; the
  power bench prints the greatest DC current of each sweep (overdrive included) against it.
- Icq = Ipk / 2 = 33.2 mA (IBIAS 1.27 mA through pa_ab's mirror). First try Icq = Ipk / 3 (pa_ab's
  rule): small-signal gain 10.12 / 8.16 / 11.45 dB (typ / slow / fast), OP1dB about 10.9 dBm at typ and
  9.3 dBm at slow, peak PAE 35.3 / 29.4 % (typ / slow). With Ipk / 2: 10.26 / 8.34 / 11.50 dB and OP1dB
  10.96 / 9.72 / 11.72 dBm, PAE 32.6 / 27.6 / 30.7 %. The gain row at slow is still missed.
- CP, the core's own output capacitance at Icq and VCC: 94.4 / 106.5 / 83.3 fF (typ / slow / fast).

## The load (pa_f1_load) and the section 3.6.5.1 targets: three attempts

The targets of the thesis's section 3.6.5.1 (parallel network with CP above 500 ohm at f0, above 150
ohm at 2f0, below 10 ohm at 3f0; whole load at least 150 ohm at 2f0, at most 10 ohm at 3f0) are not
reached with our spirals. The analysis prints them and they stand on the unmet list as [target] lines
(they are the thesis's targets, not rows of the specification). Why: near its resonance a parallel
tank magnifies its inductance by m = 1 / (1 - (w/wk)^2) and its series loss by m^2, so its Q falls to
Q_L / m; the three conditions put one tank near each harmonic, and our lumped spiral model gives
Q_L of 8 to 21 at 28 GHz (TopMetal2 with the skin factor t / (delta (1 - exp(-t/delta)))), while CP
(90-107 fF) leaves reactances of only 60 / 30 / 20 ohm at f0 / 2f0 / 3f0 to work with.

1. Lossless solution of equations 3.19-3.21 (as reactances) re-tuned on the lossy network for
   Im Y = 0 at f0 and 2f0 and Im Z = 0 at 3f0, 10 um spirals: |Z_P| about 600 / 30-50 / 15-20 ohm
   at CP = 80 fF (2f0 far off).
2. Spirals of the highest Q among widths 6-20 um: at CP = 60 fF the best 2f0 was 148 ohm (3f0 36
   ohm), at CP = 80 fF 120 ohm; no (a, b) on a 0.1 grid met all three.
3. The five elements moved together (Nelder-Mead) to the greatest least margin over the three
   targets, from the best of 342 (a, b) pairs on a 0.05 grid, elements realisable (spirals of at
   least 45 pH, caps of at least 20 fF): at typ (CP 94 fF) the chosen network gives about 285 / 83 /
   17 ohm (parallel) and 68 ohm at 2f0, 14 ohm at 3f0 (whole load). This is the design.

A smaller device would lower CP (the targets need CP well under 60 fF with these Q values), but the
OP1dB row needs the current of about 27 um of emitter; the trade was not explored further this
session, and the load-pull over R and X at each candidate device size and supply that the issue asks
for was not run (on the unmet list as not built).

The series network: LS || CS resonant at 2f0 on the lossy model, COM, and a shunt spiral LO at RFOUT:
our Ropt (29.7 ohm) is below 50 ohm, so LO and COM step 50 ohm down (an L-section, as pa_ab's LO and CS).
The load network's loss at f0 is printed by the analysis (about 0.8 dB of the power into it).

## Gain budget (analysis, ngspice .sp of each part at f0)

The core's MSG and Mason's U, then the drop of U as each part is added (U does not change when a
lossless network is added, so each drop is that part's loss): at typ the core's U is 23.6 dB; the
stabiliser RB || CB takes 5.7 dB, the load network 1.5 dB, the input match pa_in 5.4 dB, and mismatch
and feedback leave 0.8 dB unused (stage S21 10.3 dB); at slow 20.5, 4.3, 1.4, 5.6, 0.8 (S21 8.4 dB).
The layout's cost measured on pa_ab at typ (post minus pre) is -1.7 dB of gain; slow and fast
post-layout runs of pa_ab were not run. The input match takes as much as the stabiliser: the pi match
from 50 ohm down to Re Zin(MIN) of about 4.7 ohm through a Q-9 spiral is the largest lever left for
the slow-corner gain, and it is shared with pa_ab (changing it moves pa_ab's figures, whose post-layout
rows once met keep gating). Not attempted this session.

## Faults

- cs_doubled (blocks/pa_f1_load/faults/): the brief's "2f0 tank capacitor doubled: PAE".
- emitter_halved_f1 (blocks/pa_core/faults/): the brief's "Emitter length halved: OP1dB", on pa_f1.
- rb_shorted (blocks/pa_bias/faults/): runs on pa_f1 and on pa_ab.
pa_f1's clean design does not meet the OP1dB row (slow: 9.75 dBm, converged since issue 16); it meets the
PAE row at every corner since issue 16 (28.2 % at slow; before, fast was not converged). The OP1dB fault
(emitter_halved_f1) is then caught on a row the clean design already misses at one corner, so its catch
does not by itself show the check's sensitivity; cs_doubled's PAE row is met by the clean design. The sign-off faults of the shared blocks
(lvs, drc, ring) do not run on pa_f1 until it has a layout: the unmet list names them.

## Issue 16: the model copy with qco = 0 and RELTOL 1e-5 (2026-12-17)

Every bench now simulates npn13G2 with qco = 0 (agrelle/models.py; the datasheet's model note) at RELTOL
1e-5, and half-step figures come from half-step points only. Figures before -> after (pre typ / slow / fast):
OP1dB 10.96 / 9.72 / 11.72 -> 10.96 / 9.75 / 11.75 dBm (converged; slow misses the binding row); peak PAE
32.6 / 27.6 / 30.7 (fast not converged) -> 32.4 / 28.2 / 30.2 % (converged); Psat 13.6 / 12.0 / 15.1 (not
converged) -> 14.6 (not reached at the 20 dBm Pin cap) / 12.8 (converged) / 15.3 dBm (not reached); collector
peak 2.97 / 2.38 / 3.85 -> 3.55 / 2.51 / 3.88 V (converged; fast above the 3.8 V stretch row). The drifting
kit model had put the typ collector peak 0.6 V low (2.97 against 3.55 V): the margin to the 3.8 V row at typ
is 0.25 V, not 0.8 V.

