# Agrelle: 28 GHz PA on IHP SG13G2, built block by block

This repository holds Agrelle's 28 GHz power-amplifier work on the IHP SG13G2 open kit, with every
step from hand analysis to post-layout figures written as code that fails on a miss. The
specification is the Agrelle product brief's (section "Specification"). The class-AB form of the
stage, `pa_ab`, is built end to end (the comparison variant); the product's inverse class-F stage,
`pa_f1`, is built before layout (analysis, schematic, benches at three corners, planted faults) on the
very same input network, bias and core blocks; its layout, the driver (VGA), the bias sequencer and
the chain come next, each as blocks on the same flow. What is not built yet is printed
by CI on the unmet list (`make unmet`), with its reason.

## Blocks (one folder each under `blocks/`)

- `pa_f1` (pins RFIN RFOUT VCC IBIAS GND): the inverse class-F stage, the block the specification is
  about: pa_in, pa_bias and pa_core as sized by pa_ab's analysis (its description's `sized_by`), and
  `pa_f1_load`; held against the specification's stage rows; schematic and pre-layout views so far.
- `pa_f1_load`: parallel network LP1 || CP1 - LP2 || CP2 - LP3 from the collector to VCC, series network
  LS || CS (2f0 tank) - COM to RFOUT, shunt spiral LO at RFOUT (the step down from 50 ohm to Ropt), CDEC
  (Class-AB, F and F-1 PAs at 28 GHz thesis, section 3.6.5; blocks/pa_f1/notes.md).
- `pa_ab` (pins RFIN RFOUT VCC IBIAS GND; the substrate is GND through the rings): the class-AB
  stage, composed of the four blocks below; held against the specification's stage rows; its rows
  once met keep gating.
- `pa_in`: DC block CDC and pi match CIM1 - LIM - CIM2 (cap_cmim, our spiral).
- `pa_bias`: mirror reference QREF (npn13G2, diode-connected, fed from IBIAS), CREF, feed RBB (rppd)
  + LBB (our spiral) to the base, stabiliser RB (rppd) || CB (cap_cmim) between the match and the base.
- `pa_core`: 3 x npn13G2 Nx=10 in parallel (27 um of emitter), each in its own substrate ring.
- `pa_ab_load`: shunt spiral LP to VCC resonating the device output capacitance, series CS to RFOUT and
  a shunt spiral LO at RFOUT (the L-section down to Ropt; why: blocks/pa_ab/notes.md), VCC decoupling CDEC.

Each folder holds what is that block's own: `block.json` (the description the flow reads: pins,
children wired by pin name, the specification rows it is held against, the benches with their pin
maps, views, corners, steps, and its planted faults with the check each must trip), `design.py` (its
typed design record), `analysis.py` (design equations and sizing; a top block's runs its children's in
order and hands each what it needs), `topology.py` (a leaf's devices and nets, sized from its
record), `layout.py` (floorplan, drawing, routing; placed by its children's named ports), its xschem
views `<block>.sch` and `<block>.sym`, `notes.md`, and `faults/*.patch`. Nothing in the shared
package `agrelle/` names a block (a test greps for it).

## The two commands

    make setup all     # installs the venvs, then runs the main job for every block: analysis, benches at
                       # three corners, layout, kit DRC, kit LVS, ring rule, extraction, post-layout
                       # benches, datasheet check, planted faults, unmet list
    make test          # the tests (pytest)

`bash .ci/run` runs both (with each step timed) and prints the unmet list last. Every target takes
`BLOCK=<block>[,<block>]` (default: every block whose description lists the step), e.g.
`make layout BLOCK=pa_in`. `make help` lists the targets: analysis, views, netlist, sim, layout, drc,
lvs, ring, pex, post, figures, datasheet, publish, backannotate, faults, unmet, test, all. Build
output goes to `build/<block>/` (ignored); `docs/figures.json` and `docs/datasheet.md` are the
committed copies, and `make datasheet` fails when they differ from a fresh run beyond rounding (`make
publish` writes them). Measured on this machine on a clean clone with an empty HOME: see the last
closing note (`issues stops`).

## Adding a block

1. Make `blocks/<name>/` with `block.json` (copy a sibling's keys), `design.py` (class `Design`) and, for a leaf, `topology.py` (`circuit(design, desc)`). A top that reuses blocks another top sizes names them in `sized_by` ({child: owner}); its analysis takes their records from the owner's design files and the flow refuses a change to them.
2. Write `analysis.py` (returns its `Design`; a top block's `analyse(run)` returns every record under it) and `layout.py` (floorplan, drawing, routing; expose named ports).
3. Run `make views` and commit the views; list its planted faults in `block.json` with their patches under `faults/`.
4. Only a new device kind (`agrelle/devices.py`) or a new bench (`BENCHES` in `agrelle/flow.py`) touches the shared package.

## Back-annotation (how the layout's parasitics reach the design)

The hand analysis first sizes everything without a layout. `make backannotate BLOCK=pa_ab` writes the
drawn layout's parasitics (every route's record from `build/pa_ab/layout/routes.json` and the
klayout-pex table reconciled with the kit LVS extraction, in schematic net names) to
`blocks/pa_ab/parasitics.json`, which is committed. When that file is there, `make analysis` re-solves
the load (LP, CS, LO: the devices see Ropt at their collector terminals) and the pi match (CIM1, LIM,
CIM2: the greatest annotated S21 with |S11| at or under -10.5 dB both on the schematic at every corner
and on the annotated schematic) with AC runs of the schematic annotated with those parasitics
(`agrelle/backannotate.py`; blocks/pa_ab/notes.md has the rounds). The design records the layout it
was annotated from (`backannotated_from`). The loop analysis -> layout -> pex -> backannotate is run as
separate make steps, outside CI, until the design stops moving; CI runs one analysis with the
committed file, so its design is the committed one.

## Where things are

- `agrelle/`: the shared package, the steps only: `blocks` (the registry that reads the descriptions),
  `design` (typed records), `devices` (the device table: one place per kind for terminals, simulation
  and LVS lines, xschem symbol, extracted-size reader, PCell), `passives` (the one copy of the metal,
  skin-effect, bar-inductance, MIM and rppd models), `spiral` (our spirals: geometry, layout, lumped
  model, LVS parameters), `hbt` (npn13G2 device facts by simulation), `circuit` (blocks, netlists,
  instance lines from subcircuit lines), `schematic` (xschem views and headless netlisting),
  `ngspice` (ngspice through spicelib, binary raw files), `benches/` (S-parameters, power sweep, its figures and convergence re-runs),
  `rf`, `corners`, `models` (the npn13G2 model copy with qco = 0), `flow` (the steps, benches chosen by the specification rows), `verdict` (the one
  verdict of a figure against its row), `spec` and `check` (specification table, check, unmet list),
  `datasheet`, `backannotate`, `post` (post-layout netlist), `layout/` (kit PCells, drawing helpers,
  ports), `signoff/` (DRC, LVS, ring rule, klayout-pex), `faults` (planted faults).
- `spec/table.json`: every row of the specification with its limit, sense, unit and bench, and the
  corners; `spec/items.json`: every item of the brief with its status; `spec/met_once.json`: binding
  rows once met, keyed `<block>/<row>/<view>`.
- `probes/`: the probes of the kit (LVS of each device, our spiral against the kit's deck).
- `tests/cases` (inputs we wrote), `tests/fixtures` (files taken from elsewhere: the brief's sections,
  real kit reports).

## Tools and versions (read on this machine)

ngspice-45 (driven through spicelib 1.6.4's NGspiceSimulator with `set_compatibility_mode(None)`,
results read from binary raw files with spicelib's RawRead under our checks, `agrelle/ngspice.py`),
XSCHEM 3.4.7, KLayout 0.30.8 (binary) and the klayout Python module 0.30.12, the IHP kit `ihp-sg13g2`
under `$PDK_ROOT`, Python 3.11.7 (`.venv`: numpy 2.4.6, scipy 1.17.1, scikit-rf 2.2.0, klayout
0.30.12, pytest 9.2.0, spicelib 1.6.4, matplotlib 3.11.2 for the sweep plots; `requirements.txt`), Python 3.12.1 for klayout-pex 0.6.12
(`.venv-kpex`, `scripts/setup_kpex.sh`). Every package used was served by PyPI; none was replaced.

## Facts the flow relies on (from probes on this machine)

- npn13G2 and rppd come from the kit's SG13_dev PCells under `klayout -zz`: Magic's generator for this
  kit puts nBuLay over the npn13G2 and its C/B labels on the wrong terminals, so its npn does not pass
  the kit's LVS (both seen in the kit's Magic files); the issue also reports that Magic's rppd lacks
  EXTBlock, which was not confirmed here (this kit version's Magic output rules write EXTBlock).
- The kit's xschem symbols write npn13G2 as `m=<Nx>` and the rppd value as an `expr_eng(...)` expression
  in LVS netlists; the kit's LVS deck compares `Nx` and does not evaluate the expression, so
  `agrelle.schematic.fix_lvs` rewrites both (and fails on any line not in the expected form).
- A composite block's schematic (e.g. blocks/pa_ab/pa_ab.sch) wires its children's symbols by position,
  like a drawn schematic; it is written only by `make views` and CI checks every committed view against
  the writer. A child whose pin order changes without its parent's schematic being rewritten is miswired
  (planted fault lvs_port_swap, caught by LVS).
- The kit's LVS (`run_lvs.py --run_mode=deep`, never `--ignore_top_ports_mismatch`) exits 0 on a mismatch:
  the reader takes the log's "Congratulations! Netlists match" / "Netlists don't match" and the lvsdb.
  It compares npn13G2, rppd, cap_cmim and MOS sizes exactly and our spirals' w, s, d within 5 %.
- spicelib always gives ngspice `-r <deck>.raw`; a deck's control section ends in `quit`, or ngspice runs
  its analyses a second time (agrelle/ngspice.py says what was seen).
- Nothing on this machine extracts inductance. The post-layout netlist takes devices and nets from the
  kit's LVS extraction, capacitance from klayout-pex (2.5D, CC mode, `--blackbox`; kpex cannot write
  SPICE for a layout holding an `inductor`, so its table is read), and the series R and L of spirals and
  routes from our own lumped models of the drawn geometry. The spiral model is a lumped model with no
  field solver behind it.
- ngspice warnings: a log line that says "warning" fails the run unless it matches, in full, one entry of
  `agrelle.ngspice.ALLOWED_WARNINGS` (each commented with why it is harmless and when it holds).
- Large-signal figures: each transient point runs at RELTOL 1e-5 with a time-step cap of T/128 and is
  settled by a stop rule (two successive 5-period windows within 0.02 dB and 0.5 %, runs of 40 periods
  doubled up to 160); the points each figure is read from are re-run with RELTOL/10 and twice the
  periods, and with half the step cap, each re-run widened until its figures are read from, and
  bracketed by, points all run with its numerics (a table that mixes steps is refused); a figure moved
  by more than 0.05 dB (0.5 PAE points, 0.05 V) is not converged and never meets its row; rows are
  judged on the worse of step and half step. RELTOL 1e-4 left OP1dB moving by up to 0.33 dB at half
  step (pa_ab at slow).
- npn13G2 is simulated from a copy of the kit's HBT model files with qco = 0, derived by `make setup`
  (`python -m agrelle.models`) into build/models/ with the kit files' paths and checksums; nothing else
  differs. ngspice 45's VBIC code stamps the epi charge Qbcx without its -gbcx*Vbcx right-hand-side term
  (vbicload.c), so with the kit's model as issued every figure in saturation drifts as the step shrinks;
  tests/test_vbic_qco.py shows that drift and its absence with the copy, and fails once ngspice is fixed.
- KLayout, kpex and xschem each run with a HOME and a temp folder (TMPDIR, TMP, TEMP) of their own
  (`agrelle.paths.private_home`): the kit's SG13_dev PCell library writes fixed-name files into the temp
  folder at every start, and processes sharing one deleted each other's (tests/test_kit_tmp.py).
- DRC: the kit's `run_drc.py` with every default rule. Density and fill are not run because this cell is
  not a finished tile.
