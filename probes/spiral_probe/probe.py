"""Prove agrelle.spiral on the kit's own DRC and LVS.

Run:  PDK=ihp-sg13g2 .venv/bin/python probes/spiral_probe/probe.py [--skip-drc]

What it does (output in build/spiral/, git-ignored; summary in build/spiral/probe_results.json):

1. Cell `spiral_probe`: one spiral (child cell), 2 turns, w 6, s 3, d 50 um, TopMetal2
   net labels a/b on the leads outside IND.
   * kit DRC, every default rule, no density (run_drc.py --mp=2 --no_density): must
     report zero items.
   * kit LVS (run_lvs.py --run_mode=deep) against a reference netlist carrying
     Spiral.lvs_line(): must match.  Then the same layout against reference lines
     with w, s, d off by +-6 % (must not match) and +-4 % (must match), nr_r off by one
     (must not match: nr_r is compared although it has no tolerance entry) and LA/LB
     nets swapped (must not match).
2. Cell `spiral_set`: the provisional design spirals (1.5, 2.5, 3.5 turns), a one-turn
   spiral and rotated / mirrored placements, DRC and LVS as above.
3. Cell `spiral_tap`: the probe spiral plus a p+ substrate tap wired to a Metal1 net
   labelled `sub`: LVS only, shows which net the third terminal lands on.
   Cell `spiral_flat`: the probe spiral drawn flat into the top cell: LVS must fail the
   kit's strict top-port check (IND.text LA/LB rename the lead nets), which is why
   every other cell instantiates the spiral from a child cell (Spiral.make_cell).
4. Cell `spiral_drc_bad`: the probe spiral plus a 1.90 um wide TopMetal2 bar: DRC must
   flag TM2.a (negative control: the DRC run and our reading of it can fail).

Every check raises on an unexpected result; a tool that does not run or whose log
has neither verdict raises too.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

import klayout.db as db  # noqa: E402

from agrelle.paths import kit_root, private_home, run_dir  # noqa: E402
from agrelle.spiral import LAYERS, Spiral  # noqa: E402


class ProbeError(RuntimeError):
    pass


def kit_python() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).is_file():
        raise ProbeError("PYTHON_EXE (the python with klayout.db the kit scripts need) is not set")
    return exe


def label(cell, layout, text, x_um, y_um, layer=(134, 25)):
    cell.shapes(layout.layer(*layer)).insert(
        db.Text(text, db.Trans(db.Vector(round(x_um * 1000), round(y_um * 1000)))))


def lead_label(cell, layout, net, lead):
    """TopMetal2 text on the lead, 1 um back from its end (outside IND)."""
    dx, dy = lead.direction
    label(cell, layout, net, lead.x - dx, lead.y - dy)


# ---------------------------------------------------------------- cells
def place(layout, top, child, leads, x, y, rot=0, mirror=False):
    """Instance `child` at (x, y) um; return its leads in the top frame."""
    t = db.Trans(rot, mirror, round(x * 1000), round(y * 1000))
    top.insert(db.CellInstArray(child.cell_index(), t))
    out = {}
    for k, ld in leads.items():
        p = t * db.Point(round(ld.x * 1000), round(ld.y * 1000))
        v = t * db.Vector(ld.direction[0] * 1000, ld.direction[1] * 1000)
        out[k] = ld.__class__(ld.name, p.x / 1000, p.y / 1000, ld.layer, ld.width,
                              (round(v.x / 1000), round(v.y / 1000)))
    return out


def cell_probe(layout):
    sp = Spiral(2, 6.0, 3.0, 50.0)
    top = layout.create_cell("spiral_probe")
    child, leads = sp.make_cell(layout, "spiral_probe_L1")
    leads = place(layout, top, child, leads, 20.0, 20.0)
    lead_label(top, layout, "a", leads["LA"])
    lead_label(top, layout, "b", leads["LB"])
    return top, sp


def cell_set(layout):
    """Provisional design spirals, a one-turn spiral, and spirals rotated / mirrored
    inside their cell (draw) or by the instance (inst)."""
    here = {}
    for f in sorted((REPO / "tests" / "cases" / "designs_provisional").glob("*.json")):
        for k, v in json.loads(f.read_text()).items():
            if isinstance(v, dict) and set(v) == set(Spiral.KEYS):
                here[k] = v
    # (name, spiral, draw rot, draw mirror, instance rot, instance mirror)
    items = [(k, Spiral.from_dict(v), 0, False, 0, False) for k, v in here.items()]
    items += [("one", Spiral(1, 6.0, 3.0, 30.0), 0, False, 0, False),
              ("drawrot90", Spiral(2, 4.0, 2.0, 30.0), 1, False, 0, False),
              ("drawmir", Spiral(1.5, 8.0, 4.0, 40.0), 2, True, 0, False),
              ("instrot90", Spiral(2, 4.0, 2.0, 30.0), 0, False, 1, False),
              ("instmir", Spiral(2.5, 5.0, 2.5, 40.0), 0, False, 3, True)]
    top = layout.create_cell("spiral_set")
    lines, x = [], 0.0
    for i, (name, sp, drot, dmir, irot, imir) in enumerate(items):
        child, leads = sp.make_cell(layout, f"spiral_set_{name}", drot, dmir)
        lines.append(sp.lvs_line(str(i + 1), f"{name}_a", f"{name}_b", "sub"))
        bb = child.dbbox().transformed(db.DTrans(irot, imir, 0, 0))
        ox, oy = round(x - bb.left, 3), round(-bb.bottom, 3)
        leads = place(layout, top, child, leads, ox, oy, irot, imir)
        lead_label(top, layout, f"{name}_a", leads["LA"])
        lead_label(top, layout, f"{name}_b", leads["LB"])
        x += bb.width() + 20.0
    pins = " ".join(f"{it[0]}_{t}" for it in items for t in "ab")
    items = [(it[0], it[1], it[2:]) for it in items]
    return top, items, lines, pins


def cell_tap(layout):
    sp = Spiral(2, 6.0, 3.0, 50.0)
    top = layout.create_cell("spiral_tap")
    child, leads = sp.make_cell(layout, "spiral_tap_L1")
    leads = place(layout, top, child, leads, 20.0, 20.0)
    lead_label(top, layout, "a", leads["LA"])
    lead_label(top, layout, "b", leads["LB"])
    # p+ tap left of the IND area: Activ + pSD + two contacts + Metal1 labelled "sub".
    x0, y0 = 0.0, 40.0

    def box(lay, x1, y1, x2, y2):
        top.shapes(layout.layer(*lay)).insert(db.DBox(x1, y1, x2, y2))

    box((1, 0), x0, y0, x0 + 1.0, y0 + 2.0)                 # Activ
    box((14, 0), x0 - 0.2, y0 - 0.2, x0 + 1.2, y0 + 2.2)    # pSD
    box((6, 0), x0 + 0.41, y0 + 0.3, x0 + 0.57, y0 + 0.46)  # Cont
    box((6, 0), x0 + 0.41, y0 + 1.5, x0 + 0.57, y0 + 1.66)
    box((8, 0), x0 + 0.2, y0 + 0.1, x0 + 0.8, y0 + 1.9)     # Metal1
    label(top, layout, "sub", x0 + 0.5, y0 + 1.0, (8, 25))
    return top, sp


def cell_flat(layout):
    """The probe spiral drawn flat into the top cell (no child cell)."""
    sp = Spiral(2, 6.0, 3.0, 50.0)
    top = layout.create_cell("spiral_flat")
    leads = sp.draw(layout, top, 20.0, 20.0)
    lead_label(top, layout, "a", leads["LA"])
    lead_label(top, layout, "b", leads["LB"])
    return top, sp


def cell_bad(layout):
    sp = Spiral(2, 6.0, 3.0, 50.0)
    top = layout.create_cell("spiral_drc_bad")
    child, leads = sp.make_cell(layout, "spiral_drc_bad_L1")
    place(layout, top, child, leads, 20.0, 20.0)
    top.shapes(layout.layer(*LAYERS["TopMetal2"])).insert(db.DBox(0.0, 150.0, 1.9, 170.0))
    return top


# ---------------------------------------------------------------- kit tools
def write_gds(cell_fn, name):
    ly = db.Layout()
    ly.dbu = 0.001
    res = cell_fn(ly)
    top = res[0] if isinstance(res, tuple) else res
    # keep only the wanted top cell (cell_set makes scratch layouts of its own)
    path = run_dir("spiral") / f"{name}.gds"
    ly.write(str(path))
    if top.name != name:
        raise ProbeError(f"cell {top.name} != {name}")
    return path, res


def tool_env(rd: Path) -> dict:
    """The kit script's (and its klayout's) own HOME and temp folder, beside rd (rd is emptied file
    by file before each run, so the folders cannot sit in it); PDK=ihp-sg13g2 (paths.private_home)."""
    return private_home(rd.parent / f".{rd.name}_env")


def run_drc(gds: Path, topcell: str) -> dict:
    kit = kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    rd = run_dir("spiral", f"drc_{topcell}")
    for f in rd.glob("*"):
        f.unlink()
    cmd = [kit_python(), str(kit), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={rd}",
           "--mp=2", "--no_density"]
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, env=tool_env(rd))
    (rd / "stdout.log").write_text(p.stdout + "\n" + p.stderr)
    dbs = list(rd.glob("*_full.lyrdb"))
    # run_drc.py exits 0 when clean and 1 when it found violations; anything else, or a
    # missing report, means the check did not run.
    if p.returncode not in (0, 1) or len(dbs) != 1:
        raise ProbeError(f"DRC did not run cleanly (rc {p.returncode}, {len(dbs)} lyrdb) in {rd}")
    root = ET.parse(dbs[0]).getroot()
    items = root.find("items")
    rules = {}
    for it in (items if items is not None else []):
        cat = it.findtext("category", "").strip("'")
        rules[cat] = rules.get(cat, 0) + 1
    passed = "No DRC violations detected" in p.stdout + p.stderr
    if passed != (not rules) or passed != (p.returncode == 0):
        raise ProbeError(f"DRC log and lyrdb disagree in {rd}: log passed={passed}, items={rules}")
    return {"violations": rules, "seconds": round(time.time() - t0, 1), "run_dir": str(rd),
            "command": " ".join(cmd[1:])}


def run_lvs(gds: Path, topcell: str, netlist_text: str, tag: str) -> dict:
    kit = kit_root() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    rd = run_dir("spiral", f"lvs_{tag}")
    for f in rd.glob("*"):
        f.unlink()
    ref = rd.parent / f"{tag}.cdl"
    ref.write_text(netlist_text)
    cmd = [kit_python(), str(kit), f"--layout={gds}", f"--netlist={ref}", f"--run_dir={rd}",
           f"--topcell={topcell}", "--run_mode=deep"]
    p = subprocess.run(cmd, capture_output=True, text=True, env=tool_env(rd))
    text = p.stdout + "\n" + p.stderr
    for f in rd.glob("*.log"):
        text += "\n" + f.read_text(errors="replace")
    (rd / "stdout.log").write_text(p.stdout + "\n" + p.stderr)
    match = "Congratulations! Netlists match" in text
    mismatch = "Netlists don't match" in text
    if p.returncode != 0 or match == mismatch:
        raise ProbeError(f"LVS {tag}: rc {p.returncode}, match={match}, mismatch={mismatch}; see {rd}")
    ext = list(rd.glob("*_extracted.cir"))
    dev = []
    if ext:
        dev = [ln.strip() for ln in ext[0].read_text().splitlines() if " inductor " in ln]
    return {"match": match, "extracted_inductors": dev, "reference": netlist_text,
            "run_dir": str(rd)}


def subckt(name, pins, lines):
    return f".subckt {name} {pins}\n" + "\n".join(lines) + f"\n.ends {name}\n"


def expect(cond, what):
    if not cond:
        raise ProbeError(what)


# ---------------------------------------------------------------- main
def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--skip-drc", action="store_true", help="LVS only (DRC is ~1 min a cell)")
    args = ap.parse_args(argv)
    kit_root()
    kit_python()
    out = {"when": time.strftime("%Y-%m-%d %H:%M:%S"), "drc": {}, "lvs": {}}

    # 1. probe cell
    gds, (top, sp) = write_gds(cell_probe, "spiral_probe")
    out["probe_geometry"] = sp.to_dict()
    out["probe_model"] = sp.summary()
    out["probe_lvs_params_deck_replica"] = sp.lvs_params()
    if not args.skip_drc:
        r = run_drc(gds, "spiral_probe")
        out["drc"]["spiral_probe"] = r
        expect(not r["violations"], f"spiral_probe DRC: {r['violations']}")
    base = sp.lvs_params_closed_form()
    variants = {"exact": (dict(base), True)}
    for key in ("w", "s", "d"):
        for pct, ok in ((6, False), (-6, False), (4, True), (-4, True)):
            pr = dict(base)
            pr[key] = round(base[key] * (1 + pct / 100), 3)
            variants[f"{key}{pct:+d}pct"] = (pr, ok)
    pr = dict(base)
    pr["nr_r"] = base["nr_r"] + 1
    variants["nr_r+1"] = (pr, False)
    for tag, (pr, ok) in variants.items():
        line = sp.lvs_line("1", "a", "b", "sub", params=pr)
        r = run_lvs(gds, "spiral_probe", subckt("spiral_probe", "a b", [line]), f"probe_{tag}")
        out["lvs"][f"probe_{tag}"] = r
        expect(r["match"] == ok, f"LVS probe {tag}: match={r['match']}, expected {ok}")
    line = sp.lvs_line("1", "b", "a", "sub")          # nets swapped
    r = run_lvs(gds, "spiral_probe", subckt("spiral_probe", "a b", [line]), "probe_swapped")
    out["lvs"]["probe_swapped"] = r
    expect(not r["match"], "LVS with LA/LB nets swapped matched: terminals are swappable?")

    # 2. set of spirals
    gds, (top, items, lines, pins) = write_gds(cell_set, "spiral_set")
    if not args.skip_drc:
        r = run_drc(gds, "spiral_set")
        out["drc"]["spiral_set"] = r
        expect(not r["violations"], f"spiral_set DRC: {r['violations']}")
    r = run_lvs(gds, "spiral_set", subckt("spiral_set", pins, lines), "set")
    out["lvs"]["set"] = r
    expect(r["match"], "LVS spiral_set does not match")
    out["set"] = {n: {"geometry": s.to_dict(), "placement": pl, "lvs": s.lvs_params_closed_form(),
                      "lvs_deck_replica": s.lvs_params()} for n, s, pl in items}

    # 3. substrate tap: which net is the third terminal
    gds, (top, sp) = write_gds(cell_tap, "spiral_tap")
    r = run_lvs(gds, "spiral_tap", subckt("spiral_tap", "a b sub", [sp.lvs_line("1", "a", "b", "sub")]),
                "tap")
    out["lvs"]["tap"] = r
    expect(r["match"], "LVS spiral_tap (sub tied to a p+ tap on net sub) does not match")

    # 3b. flat in the top cell: the IND.text labels rename the lead nets -> strict
    # top-port check fails although the device itself matches.
    gds, (top, sp) = write_gds(cell_flat, "spiral_flat")
    r = run_lvs(gds, "spiral_flat", subckt("spiral_flat", "a b", [sp.lvs_line()]), "flat")
    out["lvs"]["flat"] = r
    expect(not r["match"], "flat spiral in the top cell matched: the port-name clash is gone?")

    # 4. DRC negative control
    if not args.skip_drc:
        gds, top = write_gds(cell_bad, "spiral_drc_bad")
        r = run_drc(gds, "spiral_drc_bad")
        out["drc"]["spiral_drc_bad"] = r
        expect(any(k.startswith("TM2.a") for k in r["violations"]),
               f"negative control: TM2.a not flagged ({r['violations']})")

    res = run_dir("spiral") / "probe_results.json"
    res.write_text(json.dumps(out, indent=1, default=str))
    print(f"all probe checks passed; results in {res}")
    for k, v in out["lvs"].items():
        print(f"LVS {k:16s} match={v['match']}  {v['extracted_inductors']}")
    for k, v in out["drc"].items():
        print(f"DRC {k:16s} {v['violations'] or 'clean'} ({v['seconds']} s)")


if __name__ == "__main__":
    main()
