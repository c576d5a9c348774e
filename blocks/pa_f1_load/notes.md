# pa_f1_load: notes

The inverse class-F load of the Class-AB, F and F-1 PAs at 28 GHz thesis, section 3.6.5, solved by
blocks/pa_f1_load/analysis.py for the core's own output capacitance CP (handed down by pa_f1's
analysis), with our spiral model's loss at each harmonic and the kit's cap_cmim model:

- parallel network, collector to VCC: LP1 || CP1 (resonant between f0 and 2f0), LP2 || CP2 (between
  2f0 and 3f0), LP3; the DC feed of the collector runs through LP1, LP2 and LP3;
- series network, collector to RFOUT: LS || CS (resonant at 2f0), COM;
- LO, a shunt spiral at RFOUT: with COM it steps 50 ohm down to Ropt (29.7 ohm), which the thesis's
  series network (about 50 ohm at f0) does not; CDEC decouples VCC.

Equations 3.19-3.21 are written as reactances (the printed 3.20 adds a capacitance to inductances).
The free choices (where each tank's resonance sits, and LS) are made by the criteria the analysis
prints: (a, b) with the greatest least margin over the section's three targets, then the five elements
moved together for that margin; LS the least on a 20 pH grid whose series network lowers |Z(2f0)| by at
most 20 % from the parallel network's. The targets are not reached (blocks/pa_f1/notes.md, three
attempts); the spirals are the highest-Q among widths 6 to 20 um that reach each inductance.

The closed form (agrelle/lumped.py, nodal analysis of the same lumped models) and an ngspice AC run of
the netlisted load agree within 5 % at f0, 2f0 and 3f0, at every corner, in every view (whole load with
CP, collector terminal, parallel network), or the analysis fails.

Not built yet: the layout (a later issue), so the spirals' keep-outs, route widths and the drawn
parasitics are not known; CP will then include the drawn parasitics.
