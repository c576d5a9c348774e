"""Specification check: each figure at each corner against the specification's limit.

Reads a figure file (one record per figure, each naming its block), judges every row of
spec/table.json for every block held against it (blocks/<block>/block.json "rows") in every view of
the table (pre: every corner of the view's list; post: at least typ), keeps the binding rows once
met in spec/met_once.json (keys <block>/<row>/<view>), and prints one unmet list: rows not met (with
their worst and best figures and the failing corners), rows no block is held against yet, and every
item of the brief not yet built (spec/items.json). Each figure is judged by agrelle.verdict.

Exit codes of `python -m agrelle.check`: 0 when no gate fails (the unmet list may
still hold rows: that blocks a release, not CI), 1 when a binding row recorded as
once met is now missed or unmeasured, or when a row whose bench is built has no figure at a corner or
view it is checked at ("not built" is only for a row whose bench does not exist), 2 when the input
cannot be read. A large-signal figure whose run did not converge is never met.
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import spec, verdict
from .paths import REPO

FIGURES = REPO / "docs" / "figures.json"
MET_ONCE = REPO / "spec" / "met_once.json"
ITEMS = REPO / "spec" / "items.json"


CheckInputError = verdict.VerdictError    # a figure file, record or table that cannot be read: never a pass


def worst(values: list[tuple[str, float]], sense: str) -> tuple[str, float]:
    """The judged value over corners: least for a >=/> row, greatest for a <=/< row."""
    if not values:
        raise CheckInputError("no values to judge")
    if sense in (">=", ">"):
        return min(values, key=lambda cv: cv[1])
    if sense in ("<=", "<"):
        return max(values, key=lambda cv: cv[1])
    raise CheckInputError(f"unknown sense {sense!r}")


def best(values: list[tuple[str, float]], sense: str) -> tuple[str, float]:
    """The most favourable value over corners (for printing only)."""
    if sense in (">=", ">"):
        return max(values, key=lambda cv: cv[1])
    return min(values, key=lambda cv: cv[1])


@dataclass
class RowVerdict:
    row: spec.Row
    view: str
    block: str
    status: str                      # met | missed | not built | no figure | incomplete
    failing: list[str] = field(default_factory=list)   # corners (with term) that fail
    missing: list[str] = field(default_factory=list)   # required corners with no figure
    worst: dict = field(default_factory=dict)          # term -> (corner, value)
    best: dict = field(default_factory=dict)
    required: list[str] = field(default_factory=list)  # the corners the view is checked at
    decimals: int | None = None      # printed decimals of a large-signal figure (its convergence limit)
    why: str = ""                    # for "not built": what is not built

    def line(self) -> str:
        r = self.row
        unit = f" {r.unit}" if r.unit else ""
        lim = f"{r.sense} {r.limit:g}{unit}" + (f" ({r.limit_text})" if r.limit_text else "")
        who = f"{self.block}, {self.view}" if self.block else self.view
        every = [c["name"] for c in spec.corners()]
        if self.required and set(self.required) != set(every):
            who += f", {'/'.join(self.required)} only"
        head = f"[{r.klass}] {r.id} ({who}): {r.quantity} {lim}"
        if self.status == "not built":
            if not self.block:
                return f"{head}: NOT BUILT (no block is held against it yet; bench {r.bench})"
            if self.why:
                return f"{head}: NOT BUILT ({self.why})"
            return f"{head}: NOT BUILT (no bench yet: {r.bench})"
        if self.status == "no figure":
            return (f"{head}: NO FIGURE: bench {r.bench} is built but gave no figure at "
                    f"{', '.join(self.missing)} ({self.view}); a bench that ran without its figure fails")
        parts = []
        fmt = (lambda x: f"{x:.{self.decimals}f}") if self.decimals is not None else (lambda x: f"{x:.4g}")
        for t in r.judge_terms():
            if t.name in self.worst:
                wc, wv = self.worst[t.name]
                bc, bv = self.best[t.name]
                parts.append(f"{t.name}: worst {fmt(wv)} at {wc}, best {fmt(bv)} at {bc}")
        s = f"{head}: {self.status.upper()}; " + "; ".join(parts)
        if self.failing:
            s += "; fails at " + ", ".join(self.failing)
        if self.missing:
            s += "; no figure at " + ", ".join(self.missing)
        return s


def load_figures(path: Path = FIGURES) -> list[dict]:
    if not Path(path).is_file():
        raise CheckInputError(f"figure file missing: {path}")
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as e:
        raise CheckInputError(f"figure file {path} is not JSON: {e}") from e
    recs = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(recs, list):
        raise CheckInputError(f"{path}: no 'figures' list")
    for i, r in enumerate(recs):
        for k in ("block", "corner", "view", "value", "unit", "run"):
            if k not in r:
                raise CheckInputError(f"{path}: figure {i} has no {k!r}: {r}")
        if r.get("row") is not None and r["value"] is None:
            raise CheckInputError(f"{path}: figure {i} for row {r['row']} has no value")
    return recs


def term_value(rec: dict, term: spec.Term) -> float:
    v = verdict.term_value(rec, term)
    return float("nan") if v is None else float(v)


def judge_row(r: spec.Row, view: str, figures: list[dict], required: list[str], block: str = "") -> RowVerdict:
    """One row of one block in one view over its corners. Figures of other blocks are not looked at
    (records without a block key are taken when no block is named: the gate tests)."""
    recs = [f for f in figures if f.get("row") == r.id and f["view"] == view
            and (not block or f.get("block") == block)]
    if not recs:
        if bench_built(r.bench):
            v = RowVerdict(r, view, block, "no figure", required=list(required))
            v.missing = list(required)
            return v
        return RowVerdict(r, view, block, "not built", required=list(required))
    seen = {}
    for f in recs:
        if f["corner"] in seen:
            raise CheckInputError(f"two figures for row {r.id} at {f['corner']} ({block or '-'}, {view})")
        seen[f["corner"]] = f
    v = RowVerdict(r, view, block, "met", required=list(required))
    lims = {f["moves"]["limit"] for f in recs if isinstance(f.get("moves"), dict) and "limit" in f["moves"]}
    if lims:
        v.decimals = verdict.decimals_for(min(lims))
    v.missing = [c for c in required if c not in seen]
    fails = {c: dict(verdict.failing_terms(f, r)) for c, f in seen.items()}
    for t in r.judge_terms():
        vals = [(c, term_value(f, t)) for c, f in seen.items()]
        v.worst[t.name] = worst(vals, t.sense)
        v.best[t.name] = best(vals, t.sense)
        for c, _ in vals:
            if t.name in fails[c]:
                x = fails[c][t.name]
                if not verdict.converged(seen[c]):
                    v.failing.append(f"{c} (not converged" + ("" if t.name == "value" else f", {t.name}")
                                     + ")")
                else:
                    v.failing.append(f"{c}" + ("" if t.name == "value" else f" ({t.name}={x:.4g})"))
    if v.failing:
        v.status = "missed"
    elif v.missing:
        v.status = "incomplete"
    return v


def bench_built(name: str) -> bool:
    """True when the named bench exists (agrelle.flow.BENCHES)."""
    from .flow import BENCHES
    return name in BENCHES


def holders() -> dict[str, list[str]]:
    """Row id -> the blocks held against it (their descriptions' "rows")."""
    from . import blocks
    out: dict[str, list[str]] = {}
    for b in blocks.names():
        for rid in blocks.desc(b)["rows"]:
            out.setdefault(rid, []).append(b)
    return out


def block_views(b: str) -> list[str]:
    """The views a block's description lists; a name the registry does not know (a gate test's block)
    is taken to have every view."""
    from . import blocks
    try:
        return list(blocks.desc(b)["views"])
    except blocks.BlockError:
        return ["schematic", "layout", "pre", "post"]


def judge_all(figures: list[dict], table_path: Path = spec.TABLE, held: dict | None = None) -> list[RowVerdict]:
    """Every row of the table, for every block held against it, in every view of the table; a row no
    block holds is one 'not built' verdict per view."""
    table = spec.load_table(table_path)
    held = holders() if held is None else held
    known = {r.id for r in spec.rows(table_path)}
    stray = sorted(set(held) - known)
    if stray:
        raise CheckInputError(f"blocks are held against rows the table does not have: {stray}")
    out = []
    for view, vd in table["views"].items():
        for r in spec.rows(table_path):
            for b in held.get(r.id) or [""]:
                if not b:
                    out.append(RowVerdict(r, view, "", "not built"))
                elif view not in block_views(b):
                    out.append(RowVerdict(r, view, b, "not built", required=list(vd["required_corners"]),
                                          why=f"the {view} view of {b} is not built yet"))
                else:
                    out.append(judge_row(r, view, figures, vd["required_corners"], b))
    return out


def load_met_once(path: Path = MET_ONCE) -> dict:
    if not Path(path).is_file():
        raise CheckInputError(f"once-met record missing: {path}")
    return json.loads(Path(path).read_text()).get("met", {})


def met_key(v: RowVerdict) -> str:
    return f"{v.block}/{v.row.id}/{v.view}" if v.block else f"{v.row.id}/{v.view}"


def regressions(verdicts: list[RowVerdict], met_once: dict) -> list[str]:
    """Binding rows recorded as once met that are now not met (missed, unmeasured or incomplete)."""
    out = []
    for v in verdicts:
        key = met_key(v)
        if v.row.klass == "binding" and key in met_once and v.status != "met":
            out.append(f"{key} was met ({met_once[key]}) and is now {v.status}: " + v.line())
    return out


def load_items(path: Path = ITEMS) -> list[dict]:
    if not Path(path).is_file():
        raise CheckInputError(f"item list missing: {path}")
    items = json.loads(Path(path).read_text())["items"]
    for it in items:
        for k in ("id", "what", "status"):
            if k not in it:
                raise CheckInputError(f"{path}: item without {k!r}: {it}")
        if it["status"] not in ("built", "not built", "not applicable"):
            raise CheckInputError(f"{path}: item {it['id']} has status {it['status']!r}")
        if it["status"] != "built" and not it.get("why"):
            raise CheckInputError(f"{path}: item {it['id']} is {it['status']} without a reason")
    return items


def judge_target(rec: dict) -> bool:
    """A figure's own target (analysis targets of the thesis, the ICMAX limit): True when met. A target
    without a sense, a limit or a finite value cannot be judged (CheckInputError)."""
    t = rec.get("target")
    if not isinstance(t, dict) or t.get("sense") not in (">", ">=", "<", "<=") or \
            not isinstance(t.get("limit"), (int, float)):
        raise CheckInputError(f"figure {rec.get('quantity')!r}: target {t!r} cannot be judged")
    v = rec.get("value")
    if not isinstance(v, (int, float)) or v != v or v in (float("inf"), float("-inf")):
        raise CheckInputError(f"figure {rec.get('quantity')!r} has no finite value to judge its target")
    lim = t["limit"]
    return {">": v > lim, ">=": v >= lim, "<": v < lim, "<=": v <= lim}[t["sense"]]


def target_lines(figures: list[dict]) -> list[str]:
    """One line for each figure whose target is missed, with its block, view, corner and value."""
    out = []
    for f in figures:
        if "target" in f and not judge_target(f):
            t = f["target"]
            out.append(f"[target] {f['block']} ({f['view']}, {f['corner']}): {f['quantity']} {t['sense']} "
                       f"{t['limit']:g} {f['unit']} ({t.get('source', '')}): {f['value']:g} {f['unit']}: MISSED")
    return out


def unmet_lines(verdicts: list[RowVerdict], items: list[dict], figures: list[dict] | None = None) -> list[str]:
    lines = []
    for v in verdicts:
        if v.status != "met":
            lines.append(v.line())
    lines += target_lines(figures or [])
    from . import blocks
    for top in blocks.names():
        if "faults" not in blocks.desc(top)["steps"]:
            continue
        for owner, f in blocks.faults_not_run(top):
            lines.append(f"[not built] fault {f['name']} ({owner}) on {top}: its {f['check']} check needs a layout "
                         f"of {top}, which is not drawn yet")
    for it in items:
        if it["status"] == "not built":
            lines.append(f"[not built] {it['id']}: {it['what']} -- {it['why']}")
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--figures", type=Path, default=FIGURES)
    ap.add_argument("--met-once", type=Path, default=MET_ONCE)
    ap.add_argument("--items", type=Path, default=ITEMS)
    ap.add_argument("--record", action="store_true", help="add binding rows met now to the once-met record")
    ap.add_argument("--run", default="", help="run id written beside newly recorded rows")
    a = ap.parse_args(argv)
    try:
        figs = load_figures(a.figures)
        verdicts = judge_all(figs)
        met_once = load_met_once(a.met_once)
        items = load_items(a.items)
    except (CheckInputError, KeyError, ValueError) as e:
        print(f"SPEC CHECK CANNOT RUN: {e}", file=sys.stderr)
        return 2
    if a.record:
        for v in verdicts:
            key = met_key(v)
            if v.row.klass == "binding" and v.status == "met" and key not in met_once:
                met_once[key] = a.run or "recorded"
        a.met_once.write_text(json.dumps({"met": met_once}, indent=1, sort_keys=True) + "\n")
    print("== Specification check (every row, each view)")
    for v in verdicts:
        print(("  ok   " if v.status == "met" else "  --   ") + v.line())
    reg = regressions(verdicts, met_once)
    nofig = [v for v in verdicts if v.block and v.status in ("no figure", "incomplete")]
    lines = unmet_lines(verdicts, items, figs)
    na = [it for it in items if it["status"] == "not applicable"]
    print(f"\n== UNMET LIST ({len(lines)} items; no release while it holds one)")
    for l in lines:
        print("  - " + l)
    if na:
        print("\n== Not applicable to this design (with reason)")
        for it in na:
            print(f"  - {it['id']}: {it['what']} -- {it['why']}")
    bad = 0
    if nofig:
        print("\n== ROWS WHOSE BENCH IS BUILT BUT GAVE NO FIGURE AT A CHECKED CORNER OR VIEW (CI fails)")
        for v in nofig:
            print("  - " + v.line())
        bad = 1
    if reg:
        print("\n== BINDING ROWS ONCE MET, NOW MISSED (CI fails)")
        for l in reg:
            print("  - " + l)
        bad = 1
    return bad


if __name__ == "__main__":
    from . import cli as _cli
    sys.exit(_cli.guarded("SPEC CHECK", main))
