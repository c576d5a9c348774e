"""The main job's simulation steps, for every block whose description lists the step (or the blocks
named with --block, comma-separated; `make <step> BLOCK=...`):

  python -m agrelle.flow analysis  [--block B]  the block's hand analysis -> build/<b>/design.json for it
                                                and every block under it, build/<B>/figures_analysis.json,
                                                build/<B>/analysis/report.txt
  python -m agrelle.flow views     [--check]    write every xschem view (composites too), or compare them
                                                with the committed files (exit 1 on a difference)
  python -m agrelle.flow netlist   [--block B]  leaf schematics and symbols from the designs, xschem
                                                netlists -> build/<B>/netlist/
  python -m agrelle.flow sim       [--block B]  pre-layout benches of the block's rows at the table's
                                                corners -> build/<B>/figures_pre.json
  python -m agrelle.flow post      [--block B]  the same benches on the post-layout netlist
                                                -> build/<B>/figures_post.json
  python -m agrelle.flow figures                every block's figure files, judged -> build/figures.json
  python -m agrelle.flow rowcheck  --block B --rows r1,r2   fresh pre-layout run, rows judged (faults)

Benches are chosen by the specification rows' bench names (spec/table.json "bench"); a block's
description gives each bench's pin map, the design fields that set its supplies and its probes.
Every unexpected exception exits 2 with its message (a step that cannot run is never a pass).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import blocks, circuit, schematic, spec, verdict
from .benches import Dut, power, sparam
from .paths import BUILD, run_dir

SIG = 4  # significant digits kept in figure records


def _r(x: float) -> float:
    return float(f"{x:.{SIG}g}")


# ---------------------------------------------------------------- designs, views, netlists
def designs(block: str) -> dict:
    return blocks.load_designs(block)


def views(check: bool = False) -> int:
    bad = []
    for t in blocks.tops():
        cs = blocks.circuits(t, designs(t))
        if check:
            bad += schematic.check_views(cs, t)
        else:
            for f in schematic.write(cs, t, composites=True):
                print(f"wrote {f}")
    for b in bad:
        print("STALE VIEW: " + b)
    return 1 if bad else 0


def netlists(block: str, records: dict | None = None) -> dict:
    """Write the leaf schematics and the symbols under `block` from the designs and netlist the block's
    schematic with xschem; the simulation DUT file holds our spiral models and the xschem netlist."""
    records = records or designs(block)
    cs = blocks.circuits(block, records)
    schematic.write(cs, block)
    out = run_dir(block, "netlist")
    sch = blocks.BLOCKS / block / f"{block}.sch"
    sim = schematic.netlist(sch, out, lvs=False)
    lvs = schematic.netlist(sch, out, lvs=True)
    dut = out / "dut_pre.spice"
    dut.write_text(f"* DUT for the pre-layout benches: our spiral models + xschem netlist of {block}\n"
                   + circuit.spiral_models(cs, block, spec.conditions()["f0"]) + "\n" + sim.read_text())
    return {"sim": sim, "lvs": lvs, "dut": dut}


# ---------------------------------------------------------------- benches by row
def _run_id(block: str, bench: str, corner: str, view: str, dut: Path) -> str:
    # comment lines are left out: xschem writes the schematic's absolute path into them
    body = "\n".join(l for l in dut.read_text().splitlines() if not l.lstrip().startswith("*"))
    h = hashlib.sha256(body.encode()).hexdigest()[:10]
    from . import models
    return f"{block}: {bench}/{view}/{corner} on DUT netlist sha256:{h} (ngspice-45, {models.model_tag()})"


def _band_text(sp: dict) -> str:
    return f"{sp['freq'][0] / 1e9:g}-{sp['freq'][-1] / 1e9:g} GHz"


def _sparam_figs(sp: dict) -> list[tuple]:
    """(row, value, unit, quantity, extra) of the S-parameter bench."""
    band = _band_text(sp)
    return [
        ("s11", sp["s11_db_f0"], "dB", f"S11 at {sp['f0'] / 1e9:g} GHz", {}),
        ("k", sp["k_min"], "", f"Rollett K, least over {band}",
         {"terms": {"K_min": _r(sp["k_min"]), "delta_max": _r(sp["delta_abs_max"])},
          "at": {"K_min_GHz": _r(sp["k_min_freq"] / 1e9), "delta_max_GHz": _r(sp["delta_abs_max_freq"] / 1e9)}}),
        (None, sp["s21_db_f0"], "dB", f"S21 at {sp['f0'] / 1e9:g} GHz", {}),
        (None, sp["s22_db_f0"], "dB", f"S22 at {sp['f0'] / 1e9:g} GHz", {}),
        (None, sp["mu_min"], "", f"mu (Edwards-Sinsky), least over {band}", {"at": {"GHz": _r(sp["mu_min_freq"] / 1e9)}}),
    ]


# Large-signal figures: (row, sweep key, unit, quantity, sense of "worse" when the row has none).
_POWER = [
    ("gain_ss", "gain_ss_db", "dB", "Small-signal gain (transducer, lowest Pin of the sweep)", ">="),
    ("op1db", "op1db_dbm", "dBm", "OP1dB", ">="),
    ("pae", "pae_peak_pct", "%", "Peak PAE", ">="),
    ("psat", "psat_dbm", "dBm", "Psat (greatest Pout of a sweep driven until the output stops rising)", ">="),
    ("vce_peak", "vce_peak_v", "V", "Peak collector-emitter voltage at the output devices' terminals, "
                                    "greatest over the whole sweep", "<"),
    (None, "p3db_dbm", "dBm", "P3dB (output 3 dB into compression)", ">="),
]


def worse(a: float, b: float, sense: str) -> float:
    """The less favourable of two values for a row of this sense: the least for >=/>, the greatest for
    <=/<."""
    if sense in (">=", ">"):
        return min(a, b)
    if sense in ("<=", "<"):
        return max(a, b)
    raise ValueError(f"unknown sense {sense!r}")


def _power_figs(pw: dict) -> list[tuple]:
    """Each large-signal figure is judged on the worse of its value at the sweep's time step and at half
    of it (the convergence re-run of the points it is read from); it carries both, the run with the
    tolerance ten times tighter, the moves and whether it converged (a figure that did not is never
    met: agrelle.verdict)."""
    conv = pw["convergence"]
    num = pw["numerics"]
    out = []
    for row, key, unit, quantity, sense0 in _POWER:
        sense = spec.row(row).sense if row else sense0
        base = pw[key]
        half = conv["half_step"]["figures"][key]
        tight = conv["tight"]["figures"][key]
        lim = conv["limits"][key]
        extra = {
            "numerics": {"reltol": num.reltol, "step": f"T/{num.steps_per_period}",
                         "settling": pw["numerics_text"], "sweep_stop": pw["stop_rule"]},
            "at_step": _r(base), "at_half_step": _r(half), "at_tighter_tolerance": _r(tight),
            "moves": {"half_step": _r(half - base), "tighter_tolerance": _r(tight - base), "limit": lim},
            "converged": bool(conv["converged"][key]),
        }
        if key == "psat_dbm" and not pw.get("psat_reached", True):
            extra["not_reached"] = True      # the output still rises at the sweep's Pin cap: never converged
        if key in power.FIGURE_AT:
            extra["at"] = {"Pin_dBm": _r(pw[power.FIGURE_AT[key]])}
            extra["at_half_step_Pin_dBm"] = _r(conv["half_step"]["at"][key])
        extra["points_rerun"] = {n: len(conv[n]["points"]) for n in ("tight", "half_step")}
        out.append((row, worse(base, half, sense), unit, quantity, extra))
    vbc = pw.get("vbc_peak_v")
    if vbc is None or vbc != vbc:   # missing or NaN
        raise blocks.BlockError("power bench result has no base-collector peak: the probes gave no base nodes")
    icmax = pw.get("icmax_a")
    if icmax is None:
        raise blocks.BlockError("power bench result has no ICMAX limit for its output devices")
    out += [
        (None, pw["icc_dc_max_a"] * 1e3, "mA", "Greatest DC collector (VCC) current over the sweep, overdrive "
         "included", {"at": {"Pin_dBm": _r(pw["icc_dc_max_pin_dbm"])},
                      "target": {"sense": "<", "limit": _r(icmax * 1e3), "judged_at": "every corner",
                                 "source": "NPN13G2_ICMAX 3.5 mA at 0.07 x 0.9 um2 scaled by emitter length "
                                           "(SG13G2 Process Specification, section 3.1)"},
                      "margin_mA": _r((icmax - pw["icc_dc_max_a"]) * 1e3)}),
        (None, pw["ip1db_dbm"], "dBm", "IP1dB", {}),
        (None, pw["vbc_peak_v"], "V", "Greatest base-collector voltage v(base) - v(collector) at the output "
         "devices' terminals over the sweep (the range over which the epi charge is judged, "
         "tests/test_vbic_qco.py)", {"at": {"Pin_dBm": _r(pw["vbc_peak_pin_dbm"])}}),
        (None, pw["table"][0]["pdc_w"] * 1e3, "mW", "PDC at the lowest Pin (all supplies)", {}),
    ]
    return out


def _supplies(block: str, bench: dict, rec) -> dict:
    out = {}
    for role, field in (bench.get("supplies") or {}).items():
        if not hasattr(rec, field):
            raise blocks.BlockError(f"{block}: a bench supply names design field {field!r}, which "
                                    f"{type(rec).__module__}.Design does not have")
        out[role] = float(getattr(rec, field))
    return out


def _run_sparam(dut: Dut, corner: str, sup: dict, probes: dict, tag: str) -> dict:
    cond = spec.conditions()
    lo, hi = cond["k_band"]
    return sparam.run_sparam(dut, corner, vcc=sup["vcc"], ibias=sup["ibias"], tag=tag, f0=cond["f0"],
                             f_start=lo, f_stop=hi)


def vce_pairs(dut: Dut, probes: dict) -> list[tuple[str, str, str]]:
    """(collector, emitter, base) nodes of the output devices the description's power-bench probe
    "output_devices" names (npn13G2 terminals c b e bn), as the bench sees them."""
    names = probes.get("output_devices")
    if not names:
        raise blocks.BlockError(f"the power bench of {dut.subckt} has no probe 'output_devices'")
    from .benches import ROLE_NODES
    pin_nodes = {pin: ROLE_NODES[role] for role, pin in dut.pins.items()}
    found = circuit.device_nodes(dut.include.read_text(), dut.subckt, names, "npn13G2", pin_nodes)
    return [(n[0], n[2], n[1]) for n in found.values()]


ICMAX_PER_EMITTER_A = 3.5e-3   # NPN13G2_ICMAX at AE = 0.07 x 0.9 um2 (SG13G2 Process Specification, section 3.1);
                               # one npn13G2 emitter is 0.07 x 0.9 um2, so the limit scales by emitter count


def output_emitters(dut: Dut, probes: dict) -> int:
    """Emitters of the output devices the power probe names (Nx and m of each npn13G2 instance line)."""
    import re
    names = probes.get("output_devices") or []
    text = dut.include.read_text()
    total = 0
    for n in names:
        pat = re.compile(rf"^\s*X(?:[A-Za-z]_)?{re.escape(n)}\s.*\bnpn13G2\b(.*)$", re.I | re.M)
        hits = pat.findall(text)
        if len(hits) != 1:
            raise blocks.BlockError(f"{dut.include.name}: output device {n} found {len(hits)} times")
        nx = re.search(r"\bNx\s*=\s*(\d+)", hits[0], re.I)
        m = re.search(r"\bm\s*=\s*(\d+)", hits[0], re.I)
        if not nx:
            raise blocks.BlockError(f"{dut.include.name}: output device {n} has no Nx")
        total += int(nx.group(1)) * (int(m.group(1)) if m else 1)
    return total


def _run_power(dut: Dut, corner: str, sup: dict, probes: dict, tag: str) -> dict:
    cond = spec.conditions()
    out = power.power_sweep(dut, corner, vcc=sup["vcc"], ibias=sup["ibias"], tag=tag, f0=cond["f0"],
                            vce_pairs=vce_pairs(dut, probes), workers=2)
    out["icmax_a"] = ICMAX_PER_EMITTER_A * output_emitters(dut, probes)
    return out


# bench name (spec/table.json "bench") -> (runner, figures). A row whose bench is not here is not built.
BENCHES = {"sparam": (_run_sparam, _sparam_figs), "power": (_run_power, _power_figs)}


def benches_of(block: str) -> list[str]:
    """The benches the block's rows name that exist, in the registry's order."""
    want = {spec.row(r).bench for r in blocks.desc(block)["rows"]}
    return [b for b in BENCHES if b in want]


S21_VS_GAIN_DB = 0.5   # .sp S21 at 28 GHz and the power sweep's lowest-Pin gain: two simulations, one figure


def crosscheck(sp: dict, pw: dict) -> None:
    """Independent check of the small-signal gain: S21 of the .sp run against the transducer gain of
    the transient power sweep at its lowest Pin (same 50-ohm source and load). Raises past the limit."""
    d = sp["s21_db_f0"] - pw["gain_ss_db"]
    if abs(d) > S21_VS_GAIN_DB:
        raise RuntimeError(f"corner {sp['corner']}: S21 {sp['s21_db_f0']:.3f} dB vs power-sweep gain "
                           f"{pw['gain_ss_db']:.3f} dB differ by {d:+.3f} dB (> {S21_VS_GAIN_DB} dB)")


def run_view(block: str, view: str, dut_file: Path, corner_names: list[str], workers: int = 3) -> list[dict]:
    """Every bench of the block's rows at each corner, on one DUT file; the figure records."""
    d = blocks.desc(block)
    rec = designs(block)[block]
    held = set(d["rows"])
    names = benches_of(block)
    if not names:
        raise blocks.BlockError(f"{block}: none of its rows {d['rows']} has a built bench")

    def one(c):
        res, figs = {}, []
        for bname in names:
            bd = d["benches"].get(bname)
            if bd is None:
                raise blocks.BlockError(f"{block}: rows name bench {bname} but the description has no pin map for it")
            dut = Dut(dut_file, block, dict(bd["pins"]))
            runner, figfun = BENCHES[bname]
            res[bname] = runner(dut, c, _supplies(block, bd, rec), bd.get("probes") or {},
                                f"{block}_{view}_{bname}")
            rid = _run_id(block, bname, c, view, dut_file)
            for row, value, unit, quantity, extra in figfun(res[bname]):
                figs.append({"block": block, "corner": c, "view": view, "row": row if row in held else None,
                             "value": _r(value), "unit": unit, "run": rid, "quantity": quantity, **extra})
        if "sparam" in res and "power" in res:
            crosscheck(res["sparam"], res["power"])
        return figs, res

    with ThreadPoolExecutor(max_workers=min(workers, len(corner_names))) as ex:
        out = list(ex.map(one, corner_names))
    rep = run_dir("reports", block)
    figs = []
    for c, (f, res) in zip(corner_names, out):
        figs += f
        if "power" in res:
            (rep / f"power_{view}_{c}.txt").write_text(_model_line() + "\n" + power.format_table(res["power"]) + "\n\n"
                                                       + power.format_convergence(res["power"]) + "\n")
            pts = [{k: p[k] for k in ("pin_dbm", "pout_dbm", "gain_db", "pae_pct", "vce_peak_v", "pdc_w")}
                   for p in res["power"]["table"]]
            (rep / f"power_{view}_{c}.json").write_text(json.dumps(
                {"block": block, "view": view, "corner": c, "run": _run_id(block, "power", c, view, dut_file),
                 "numerics": res["power"]["numerics_text"], "points": pts}, indent=1) + "\n")
    return figs


def _model_line() -> str:
    """The npn13G2 model the run used: the copy's digest and each kit file's path and sha256 (agrelle.models)."""
    from . import models
    rec = models.record()
    return (f"npn13G2 model: kit files with qco = 0 (agrelle/models.py), copy digest {rec['digest']}; "
            + "; ".join(f"{f['kit_path']} sha256 {f['kit_sha256']}" for f in rec["files"].values()))


def judged(rec: dict) -> dict:
    """A figure record with its row's limit, sense and unit and its own verdict at its corner
    (agrelle.verdict); figures with no row get verdict 'no limit'."""
    rec = dict(rec)
    if not rec.get("row"):
        rec.update(limit=None, sense=None, verdict="no limit")
        return rec
    r = spec.row(rec["row"])
    rec.update(limit=r.limit, sense=r.sense, verdict=verdict.judge(rec, r))
    if r.terms:
        rec["term_limits"] = {t.name: [t.sense, t.limit] for t in r.judge_terms()}
    return rec


def figure_parts(block: str) -> list[tuple[str, Path]]:
    d = blocks.desc(block)["steps"]
    return [(s, BUILD / block / f) for s, f in (("analysis", "figures_analysis.json"), ("sim", "figures_pre.json"),
                                                ("post", "figures_post.json")) if s in d]


def merge() -> Path:
    figs = []
    for b in blocks.names():
        for step, p in figure_parts(b):
            if not p.is_file():
                raise FileNotFoundError(f"{p} missing: step {step} of {b} has not run")
            figs += json.loads(p.read_text())
    out = BUILD / "figures.json"
    out.write_text(json.dumps({"figures": [judged(f) for f in figs]}, indent=1) + "\n")
    return out


def rowcheck(block: str, rows: list[str], workers: int = 3) -> int:
    """Run the pre-layout benches at every corner of the pre view and judge the named rows:
    exit 0 when all are met, 1 when one is missed. Used by the planted faults on a copy."""
    from . import check
    if not rows:
        raise SystemExit("rowcheck needs --rows")
    n = netlists(block)
    corners = spec.load_table()["views"]["pre"]["required_corners"]
    figs = run_view(block, "pre", n["dut"], corners, workers)
    (BUILD / block / "figures_rowcheck.json").write_text(json.dumps(figs, indent=1) + "\n")
    bad = 0
    for rid in rows:
        v = check.judge_row(spec.row(rid), "pre", figs, corners, block)
        print(("met: " if v.status == "met" else "NOT MET: ") + v.line())
        bad += v.status != "met"
    return 1 if bad else 0


def analysis(block: str) -> None:
    """The block's analysis; it writes the design file of itself and every block under it except those
    another top sizes (block.json "sized_by"), whose records it must hand back unchanged."""
    run = run_dir(block, "analysis")
    recs, figs, rep = blocks.module(block, "analysis").analyse(run)
    missing = [n for n in blocks.under(block) if n not in recs]
    if missing:
        raise blocks.BlockError(f"{block}'s analysis returned no design for {missing}")
    shared = blocks.sized_by(block)
    for n, owner in shared.items():
        on_file = blocks.load_designs(n)[n]
        if recs[n] != on_file:
            raise blocks.BlockError(f"{block}'s analysis changed {n}, which {owner}'s analysis sizes")
    for p in blocks.save_designs({n: recs[n] for n in blocks.under(block) if n not in shared}):
        print(f"wrote {p}")
    (BUILD / block / "figures_analysis.json").write_text(json.dumps(figs, indent=1) + "\n")
    (run / "report.txt").write_text("\n".join(rep) + "\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=["analysis", "views", "netlist", "sim", "post", "figures", "rowcheck"])
    ap.add_argument("--block", default=None, help="block(s), comma-separated; default: every block with the step")
    ap.add_argument("--workers", type=int, default=3)
    ap.add_argument("--check", action="store_true", help="views: compare with the committed files")
    ap.add_argument("--rows", default="", help="rowcheck: comma-separated row ids judged on a fresh pre-layout run")
    a = ap.parse_args(argv)
    try:
        if a.step == "rowcheck":
            if not a.block:
                raise SystemExit("rowcheck needs --block")
            return rowcheck(a.block, [r for r in a.rows.split(",") if r], a.workers)
        if a.step == "views":
            return views(a.check)
        if a.step == "figures":
            print(merge())
            return 0
        todo = blocks.select(a.step, a.block)
        if a.step == "analysis":
            todo = blocks.analysis_order(todo)
        for b in todo:
            if a.step == "analysis":
                analysis(b)
            elif a.step == "netlist":
                print({k: str(v) for k, v in netlists(b).items()})
            elif a.step == "sim":
                n = netlists(b)
                corners = spec.load_table()["views"]["pre"]["required_corners"]
                figs = run_view(b, "pre", n["dut"], corners, a.workers)
                (BUILD / b / "figures_pre.json").write_text(json.dumps(figs, indent=1) + "\n")
            elif a.step == "post":
                dut = BUILD / b / "post" / "dut_post.spice"
                if not dut.is_file():
                    raise FileNotFoundError(f"{dut} missing: run `make pex BLOCK={b}` first")
                corners = spec.load_table()["views"]["post"]["required_corners"]
                figs = run_view(b, "post", dut, corners, a.workers)
                (BUILD / b / "figures_post.json").write_text(json.dumps(figs, indent=1) + "\n")
        return 0
    except SystemExit:
        raise
    except Exception as e:  # a step that cannot run fails with its reason (exit 2, never a pass)
        print(f"FLOW STEP {a.step} CANNOT RUN: {type(e).__name__}: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    from . import cli as _cli
    sys.exit(_cli.guarded("FLOW", main))
