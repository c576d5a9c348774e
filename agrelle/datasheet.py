"""docs/datasheet.md from docs/figures.json, and the staleness check CI runs.

  python -m agrelle.datasheet write  [figures.json] [datasheet.md]
  python -m agrelle.datasheet compare NEW.json COMMITTED.json   (exit 1 when they differ beyond rounding)
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

from . import check, spec, verdict
from .paths import REPO

DOCS = REPO / "docs"
REL_TOL = 2e-3     # figures are kept to 4 significant digits; this allows the last digit to move by 2
ABS_TOL = 1e-9

# SG13G2 Process Specification, section 3.1 (npn13g2): BVCEO min 1.4 V. The peak collector-emitter voltage
# is printed against it for information (the row is held against BVCBO; see the table's limit_why).
BVCEO_MIN = 1.4

def convergence_text() -> str:
    """The numerics paragraph, from the power bench's own defaults and limits (no second copy of them)."""
    from .benches import power
    n = power.Numerics()
    lim = power.CONVERGENCE_LIMITS
    return (
        "Large-signal figures (power bench, transient at 28 GHz): each point runs with " + n.text() + "; past the "
        "cap the point fails. The points each figure is read from are run again with RELTOL ten times tighter and "
        "twice the periods, and with half the time-step cap; each re-run is widened until every figure of it is "
        "read from, and bracketed by, points all run with that re-run's numerics (the greatest Pout, PAE and "
        "collector peak with both grid neighbours re-run, each compression point between two re-run grid "
        "neighbours): a figure is never read from a table that mixes steps. A figure that either re-run moves by "
        f"more than {lim['psat_dbm']:g} dB ({lim['pae_peak_pct']:g} PAE points, {lim['vce_peak_v']:g} V) is NOT "
        "CONVERGED and never meets its row, and every row is judged on the worse of the figure at the step and at "
        "half of it. Figures are printed to a precision coarser than that limit; rows are judged on the unrounded "
        "value, so a figure printed at its limit (9.0 dB against 9 dB) may miss it. Psat is a figure only when the "
        "sweep reached the output's stop below its Pin cap.")


MODEL_TEXT = (
    "Model: every bench simulates npn13G2 with a copy of the kit's HBT model files in which qco (the VBIC epi "
    "charge factor, 1e-18 C in the kit) is 0; nothing else differs (agrelle/models.py derives the copy by command "
    "at setup from the kit's sg13g2_hbt_mod.lib, sg13g2_hbt_mod_mismatch.lib and cornerHBT.lib, and records each "
    "kit file's path and sha256; each run id names the copy's digest). Why: ngspice 45's VBIC code "
    "(src/spicelib/devices/vbic/vbicload.c, the stamp of the epi charge Qbcx = QCO*Kbcx) puts the charge's "
    "conductance gbcx into the matrix but only the integrated current cbcx into the right-hand side, without the "
    "-gbcx*Vbcx term that the model's other charges carry; that leaves a spurious base-collector conductance of "
    "about 2*Cbcx/h that grows as the time step h shrinks, so every figure in saturation drifted with the step. "
    "tests/test_vbic_qco.py runs one npn13G2 (Nx=10, 28 GHz, driven into saturation, RELTOL 1e-6): with the kit's "
    "model as issued Pout moves by more than 0.1 dB between step caps T/200 and T/6400 (0.21 dB when it was "
    "written), with the copy by less than 0.05 dB (0.006 dB); out of saturation the two agree within 0.01 dB at "
    "T/128. From the VBIC equations and the kit's parameters, the capacitance of the two terms the copy removes "
    "(QCO*Kbcx and QCO*Kbci) stays under 1e-3 of the device's other base-collector capacitance (depletion, overlap "
    "and the TR*Iri diffusion charge) at every corner over the base-collector voltages the sweeps reach (6e-4 at "
    "worst when written); against depletion and overlap alone it reaches about 0.1 at 1.0 V, where the diffusion "
    "capacitance is some 1e5 times larger. That test fails once an ngspice without the bug is installed, so that "
    "the copy can go.")

VIEW_TEXT = {
    "analysis": "hand analysis (simulated device facts, before any schematic)",
    "pre": "pre-extraction: xschem schematic netlist",
    "post": "post-extraction: LVS-extracted devices and nets + klayout-pex capacitance + lumped spiral and route R, L",
}


def _key(f: dict) -> tuple:
    return (f.get("block") or "", f.get("row") or "", f.get("quantity") or "", f["corner"], f["view"])


def compare(new: list[dict], old: list[dict]) -> list[str]:
    """Differences beyond rounding between two figure lists (missing/extra records, values, verdict inputs)."""
    diffs = []
    a = {_key(f): f for f in new}
    b = {_key(f): f for f in old}
    for k in sorted(set(a) | set(b)):
        if k not in a:
            diffs.append(f"committed figure not produced now: {k}")
            continue
        if k not in b:
            diffs.append(f"new figure not in the committed file: {k}")
            continue
        x, y = a[k]["value"], b[k]["value"]
        if not math.isclose(x, y, rel_tol=REL_TOL, abs_tol=ABS_TOL):
            diffs.append(f"{k}: now {x}, committed {y}")
        for t, v in (a[k].get("terms") or {}).items():
            w = (b[k].get("terms") or {}).get(t)
            if w is None or not math.isclose(v, w, rel_tol=REL_TOL, abs_tol=ABS_TOL):
                diffs.append(f"{k} term {t}: now {v}, committed {w}")
        for field in ("unit", "limit", "sense", "verdict", "run"):
            if a[k].get(field) != b[k].get(field):
                diffs.append(f"{k}: {field} now {a[k].get(field)!r}, committed {b[k].get(field)!r}")
    return diffs


def _fmt(v) -> str:
    return f"{v:.4g}" if isinstance(v, (int, float)) else str(v)


decimals_for = verdict.decimals_for


def value_text(f: dict) -> str:
    """A record's value as printed: k's terms; a large-signal figure at the precision its convergence
    limit allows, with the step it was taken with, its value at half the step and with the tighter
    tolerance, and whether it converged (the judged value is the worse of step and half step)."""
    if f.get("terms"):
        return ", ".join(f"{k} {_fmt(v)}" for k, v in f["terms"].items())
    if "moves" not in f:
        return f"{_fmt(f['value'])} {f['unit']}".strip()
    d = decimals_for(f["moves"]["limit"])
    u = f" {f['unit']}" if f["unit"] else ""
    n = f["numerics"]
    conv = "converged" if f.get("converged") else "NOT CONVERGED"
    if f.get("not_reached"):
        conv = "NOT REACHED: the output still rises at the sweep's Pin cap, so this is no Psat and never converged"
    return (f"{f['value']:.{d}f}{u} (worse of: step {n['step']} {f['at_step']:.{d + 1}f}, half step "
            f"{f['at_half_step']:.{d + 1}f}; RELTOL/10 and 2x periods {f['at_tighter_tolerance']:.{d + 1}f}; "
            f"limit of a move {f['moves']['limit']:g}; {conv})")


def side_by_side(figs: list[dict], rows: dict) -> list[str]:
    """The specification rows of every stage held against them, one column per stage, at each view
    and corner (every stage beside the others)."""
    from . import blocks
    stages = [b for b in blocks.names() if blocks.desc(b)["rows"]]
    if len(stages) < 2:
        return []
    L = ["", "## The stages side by side", "",
         "Each cell: the figure and its verdict; '-' where the stage has no figure in that view and corner "
         "(the view is not built for it: unmet list).", "",
         "| row | view | corner | " + " | ".join(stages) + " |", "|---|---|---|" + "---|" * len(stages)]
    views = sorted({f["view"] for f in figs if f.get("row")}, key=lambda v: ("pre", "post").index(v)
                   if v in ("pre", "post") else 9)
    for rid, r in rows.items():
        for view in views:
            for c in [x["name"] for x in spec.corners()]:
                cells = []
                for b in stages:
                    f = [x for x in figs if x.get("row") == rid and x["block"] == b and x["view"] == view
                         and x["corner"] == c]
                    if not f:
                        cells.append("-")
                        continue
                    vd = verdict.judge(f[0], r)
                    cells.append(f"{value_text(f[0]).split(' (')[0]} {'' if vd == 'meets' else vd.upper()}".strip())
                if any(x != "-" for x in cells):
                    L.append(f"| {rid} | {view} | {c} | " + " | ".join(cells) + " |")
    return L


def render(figs: list[dict]) -> str:
    verdicts = check.judge_all(figs)
    items = check.load_items()
    rows = {r.id: r for r in spec.rows()}
    from . import blocks
    L = ["# Agrelle: datasheet", "",
         "Generated by `python -m agrelle.datasheet write` from docs/figures.json; do not edit it: it is regenerated.",
         "Every figure names its corner, its view (pre- or post-extraction) and the run that made it.", "",
         "Corners: " + "; ".join(f"{c['name']}: {c['hbt']}, {c['res']}, {c['cap']}, {c['mos']}, {c['temp_c']} C, "
                                  f"VCC x {c['vcc_scale']}" for c in spec.corners()), "",
         "Views: " + "; ".join(f"**{k}** = {v}" for k, v in VIEW_TEXT.items()), "",
         "Corners each view was run at: " + "; ".join(
             f"**{k}**: {', '.join(v['required_corners'])}" + ("" if len(v["required_corners"]) == 3 else
                                                               " only (the other corners are not run: on the "
                                                               "unmet list as not built)")
             for k, v in spec.load_table()["views"].items()) + "; **analysis**: typ only (hand analysis).", "",
         convergence_text(), "", MODEL_TEXT, "",
         "Power sweeps (Pout, gain and PAE against Pin, every corner and view run): "
         + ", ".join(f"![{b} power sweeps]({b}_power.png)" for b in blocks.names()
                     if "power" in (blocks.desc(b).get("benches") or {})) + " (drawn by `make publish`).", "",
         "Spirals are simulated with our lumped model computed from the drawn geometry: L from a partial-inductance "
         "sum over the drawn bars (Greenhouse; the analysis also prints Mohan's current-sheet expression beside it), "
         "series R from the TopMetal2 and TopMetal1 sheet resistances of the SG13G2 Process Specification (section "
         "2.13) with skin effect at 28 GHz, and a pi capacitance to substrate. It is a lumped model with no field "
         "solver behind it.", "",
         "A block with a committed blocks/<block>/parasitics.json has its load and input match back-annotated "
         "with that drawn layout's parasitics (README, \"Back-annotation\").", "",
         "Blocks: " + "; ".join(f"**{b}** = {blocks.desc(b)['what']}" for b in blocks.names()), "",
         "## Specification rows (all at 28 GHz)", "",
         "| block | row | class | quantity | limit | view | corner | value | verdict | run |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for f in figs:
        if not f.get("row"):
            continue
        r = rows[f["row"]]
        lim = f"{r.sense} {r.limit:g} {r.unit}".strip() + (f" ({r.limit_text})" if r.limit_text else "")
        vd = verdict.judge(f, r)
        word = {"meets": "meets", "misses": "MISSES", "not converged": "NOT CONVERGED (never met)"}[vd]
        L.append(f"| {f['block']} | {r.id} | {r.klass} | {r.quantity} | {lim} | {f['view']} | {f['corner']} | "
                 f"{value_text(f)} | {word} | {f['run']} |")
    L += side_by_side(figs, rows)
    L += ["", "## Row verdicts over corners", ""]
    for v in verdicts:
        L.append(f"- {'met' if v.status == 'met' else v.status.upper()}: {v.line()}")
    L += ["", "## Other figures (no limit)", "", "| block | quantity | view | corner | value | run |",
          "|---|---|---|---|---|---|"]
    for f in figs:
        if f.get("row"):
            continue
        L.append(f"| {f['block']} | {f.get('quantity')} | {f['view']} | {f['corner']} | {value_text(f)} | "
                 f"{f['run']} |")
    vr = spec.row("vce_peak")
    L += ["", "## Breakdown reading", "", f"The row \"{vr.text}\" is held against {vr.limit:g} V. "
          + next(r for r in spec.load_table()["rows"] if r["id"] == "vce_peak")["limit_why"], ""]
    L += [f"Against BVCEO min {BVCEO_MIN:g} V (information only; it gates nothing):", ""]
    for f in figs:
        if f.get("row") == "vce_peak":
            L.append(f"- {f['block']}, {f['view']}, {f['corner']}: peak {f['value']:.2f} V is "
                     f"{'above' if f['value'] > BVCEO_MIN else 'at or below'} BVCEO min {BVCEO_MIN:g} V")
    L += ["",
          "## Not built or not met", "",
          "The unmet list that CI prints (python -m agrelle.check) holds every row above not met at every checked "
          "corner and every item of the brief not built yet:", ""]
    for line in check.unmet_lines(verdicts, items, figs):
        L.append(f"- {line}")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(__doc__)
        return 2
    if argv[0] == "write":
        src = Path(argv[1]) if len(argv) > 1 else DOCS / "figures.json"
        dst = Path(argv[2]) if len(argv) > 2 else DOCS / "datasheet.md"
        dst.write_text(render(check.load_figures(src)))
        return 0
    if argv[0] == "compare":
        new, old = check.load_figures(Path(argv[1])), check.load_figures(Path(argv[2]))
        d = compare(new, old)
        for x in d:
            print("STALE: " + x)
        return 1 if d else 0
    print(__doc__)
    return 2


if __name__ == "__main__":
    from . import cli as _cli
    sys.exit(_cli.guarded("DATASHEET", main))
