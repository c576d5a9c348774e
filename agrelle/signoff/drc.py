"""The kit's KLayout DRC (run_drc.py) as a sign-off step, and a reader of its
output that refuses anything it cannot trust.

run() calls the kit's libs.tech/klayout/tech/drc/run_drc.py with every default
rule table (FEOL, BEOL, forbidden, offgrid, angle, pin, and the extra
"sg13g2_maximal" deck), --no_density, and --mp (default 2). Density is switched
off and no fill is generated because the cells this project signs off are not a
finished tile: density limits apply to a filled tile, and fill is a separate
kit script (not part of run_drc.py at all). Antenna rules are not in the kit's
default set and are not run here: the kit's antenna.drc writes no completion
line, so this reader could not tell a finished antenna run from a crashed one.

parse(run_dir) reads what run_drc.py leaves in run_dir:
  - exactly one result database *.lyrdb (with --mp > 1 the script merges the
    per-table databases into <layout>_<top>_full.lyrdb and deletes the parts);
    violations are counted as <item> elements per <category> (by name);
  - the script's own log drc_run_<stamp>.log: it must end with the "Total DRC
    Run time" line, must not report a table that "generated an exception" (in
    --mp mode run_drc.py logs that and carries on, and the merged report then
    silently lacks that table), nor any other ERROR line than its violation
    summary; its verdict (Passed / Failed: Violations, and the "Violated rules
    are" set) must agree with the items counted in the lyrdb;
  - one KLayout log per table <layout>_<top>_<table>.log, each ending with the
    deck's "... completed in N seconds" line; if run() wrote its manifest, every
    table run_drc.py was expected to run must have such a log.
Anything missing, empty, unparsable, truncated or inconsistent raises DrcError.
Zero items in a trusted report = clean.
"""
from __future__ import annotations

import ast
import json
import os
import re
import shutil
import subprocess
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

MANIFEST = "agrelle_drc_manifest.json"
STDOUT = "agrelle_run_drc.out"

# ERROR lines run_drc.py writes for a normal "violations found" verdict.
_VERDICT_ERROR_LINES = (
    re.compile(r"\|\s*ERROR\s*\|\s*=+\s*$"),
    re.compile(r"KLayout DRC Check Failed: Violations were detected"),
    re.compile(r"Violated rules are\s*:"),
)
_COMPLETED = re.compile(r"KLayout DRC run for (?:tables '([^']*)'|maximum ruleSet|density table)"
                        r".*completed in", re.I)


class DrcError(RuntimeError):
    """The DRC run or its report cannot be trusted (missing, truncated, crashed,
    inconsistent). Never a pass."""


@dataclass
class DrcResult:
    run_dir: Path
    report: Path
    topcell: str
    counts: dict[str, int]                 # category -> items (only categories with items)
    categories: list[str]                  # every category the report declares
    tables: list[str] = field(default_factory=list)   # tables with a completed log
    log_verdict: str = ""                  # "passed" / "failed"
    returncode: int | None = None
    seconds: float | None = None

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    @property
    def clean(self) -> bool:
        return self.total == 0

    def summary(self) -> str:
        if self.clean:
            return (f"DRC clean: 0 items in {len(self.categories)} rule categories, "
                    f"{len(self.tables)} tables ({self.report.name})")
        worst = ", ".join(f"{k}: {v}" for k, v in sorted(self.counts.items(), key=lambda kv: -kv[1]))
        return f"DRC {self.total} violations in {len(self.counts)} rules: {worst}"


# ------------------------------------------------------------------ report

def read_lyrdb(path: Path) -> tuple[str, list[str], dict[str, int]]:
    """(top cell, all category names, items per category) of a KLayout report
    database. Raises DrcError on a missing, empty, truncated or malformed file."""
    path = Path(path)
    if not path.is_file():
        raise DrcError(f"DRC report missing: {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise DrcError(f"DRC report is empty: {path}")
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise DrcError(f"DRC report unparsable or truncated: {path}: {e}") from None
    if root.tag != "report-database":
        raise DrcError(f"{path}: root element <{root.tag}>, expected <report-database>")
    cats_el, items_el = root.find("categories"), root.find("items")
    if cats_el is None or items_el is None:
        raise DrcError(f"{path}: no <categories> or <items> section (truncated report?)")
    names: list[str] = []

    def walk(el, prefix):
        for c in el.findall("category"):
            n = (c.findtext("name") or "").strip().strip("'")
            if not n:
                raise DrcError(f"{path}: category without a name")
            full = prefix + n
            names.append(full)
            sub = c.find("categories")
            if sub is not None:
                walk(sub, full + ".")

    walk(cats_el, "")
    known = set(names)
    counts: dict[str, int] = {}
    for it in items_el.findall("item"):
        c = (it.findtext("category") or "").strip().strip("'")
        if not c:
            raise DrcError(f"{path}: item without a category")
        if c not in known:
            raise DrcError(f"{path}: item of undeclared category {c!r}")
        counts[c] = counts.get(c, 0) + 1
    top = (root.findtext("top-cell") or "").strip()
    return top, names, counts


# ------------------------------------------------------------------ logs

def _main_log(run_dir: Path) -> Path:
    logs = sorted(run_dir.glob("drc_run_*.log"))
    if not logs:
        raise DrcError(f"no run_drc.py log (drc_run_*.log) in {run_dir}")
    if len(logs) > 1:
        raise DrcError(f"{len(logs)} run_drc.py logs in {run_dir}: stale files from another run")
    return logs[0]


def _check_main_log(path: Path) -> tuple[str, set[str] | None, float | None]:
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    if not any("Total DRC Run time" in ln for ln in lines):
        raise DrcError(f"{path.name}: no 'Total DRC Run time' line: run_drc.py did not finish")
    for ln in lines:
        if "Traceback (most recent call last)" in ln:
            raise DrcError(f"{path.name}: Python traceback in the DRC log")
        if "generated an exception" in ln:
            raise DrcError(f"{path.name}: a rule table crashed: {ln.strip()}")
        if re.search(r"\|\s*(ERROR|CRITICAL)\s*\|", ln) and not any(p.search(ln) for p in _VERDICT_ERROR_LINES):
            raise DrcError(f"{path.name}: error in DRC log: {ln.strip()}")
    passed = any("KLayout DRC Check Passed" in ln for ln in lines)
    failed = any("KLayout DRC Check Failed: Violations" in ln for ln in lines)
    if passed == failed:
        raise DrcError(f"{path.name}: log states {'both' if passed else 'neither'} pass and fail")
    rules = None
    for ln in lines:
        m = re.search(r"Violated rules are\s*:\s*(\{.*\})\s*$", ln)
        if m:
            try:
                rules = {str(r) for r in ast.literal_eval(m.group(1))}
            except (ValueError, SyntaxError):
                raise DrcError(f"{path.name}: unreadable 'Violated rules' line: {ln.strip()}") from None
    if failed and rules is None:
        raise DrcError(f"{path.name}: failed verdict without a 'Violated rules' line")
    secs = None
    m = re.search(r"Total DRC Run time:\s*([0-9.]+)", text)
    if m:
        secs = float(m.group(1))
    return ("passed" if passed else "failed"), rules, secs


def _table_logs(run_dir: Path, main_log: Path) -> dict[str, Path]:
    return {p.name: p for p in sorted(run_dir.glob("*.log")) if p != main_log}


def _check_table_log(path: Path) -> None:
    text = path.read_text(errors="replace")
    if not text.strip():
        raise DrcError(f"{path.name}: empty KLayout DRC log")
    if not any(_COMPLETED.search(ln) for ln in text.splitlines()[-5:]):
        raise DrcError(f"{path.name}: no 'completed in' line at its end: the KLayout run of this "
                       "table crashed or was cut off")


# ------------------------------------------------------------------ parse

def parse(run_dir: Path | str, topcell: str | None = None) -> DrcResult:
    run_dir = Path(run_dir)
    if not run_dir.is_dir():
        raise DrcError(f"DRC run folder missing: {run_dir}")
    main_log = _main_log(run_dir)
    verdict, log_rules, secs = _check_main_log(main_log)

    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise DrcError(f"no DRC report (*.lyrdb) in {run_dir}")
    if len(reports) > 1:
        raise DrcError(f"{len(reports)} DRC reports in {run_dir} (unmerged or stale): "
                       f"{[p.name for p in reports]}")
    report = reports[0]
    top, cats, counts = read_lyrdb(report)
    if not cats:
        raise DrcError(f"{report.name}: declares no rule categories: no rule was run")
    if topcell is not None and top != topcell:
        raise DrcError(f"{report.name}: top cell {top!r}, expected {topcell!r}")

    tlogs = _table_logs(run_dir, main_log)
    if not tlogs:
        raise DrcError(f"no per-table KLayout logs in {run_dir}")
    for p in tlogs.values():
        _check_table_log(p)
    man = run_dir / MANIFEST
    tables = [p.stem for p in tlogs.values()]
    if man.is_file():
        m = json.loads(man.read_text())
        prefix = m["log_prefix"]
        missing = [t for t in m["tables"] if f"{prefix}{t}.log" not in tlogs]
        if missing:
            raise DrcError(f"tables run_drc.py should have run have no log: {missing}")
        tables = list(m["tables"])

    with_items = set(counts)
    if verdict == "passed" and with_items:
        raise DrcError(f"log says passed but {report.name} has items in {sorted(with_items)}")
    if verdict == "failed":
        if not with_items:
            raise DrcError(f"log says violations {sorted(log_rules or [])} but {report.name} has no items")
        if log_rules is not None and log_rules != with_items:
            raise DrcError(f"log's violated rules {sorted(log_rules)} differ from the report's "
                           f"{sorted(with_items)}")
    return DrcResult(run_dir=run_dir, report=report, topcell=top, counts=counts, categories=cats,
                     tables=tables, log_verdict=verdict, seconds=secs)


# ------------------------------------------------------------------ run

def _python_exe() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).is_file():
        raise DrcError("PYTHON_EXE (the Python with klayout.db that the kit's run_drc.py needs) is not set "
                       "or missing")
    return exe


def expected_tables(drc_dir: Path) -> list[str]:
    """Tables run_drc.py --mp>1 runs with our switches (default tables, no
    density): its get_list_of_tables() over rule_decks/{feol,beol,forbidden,
    geometry,pin} plus the sg13g2_maximal deck."""
    tables = []
    for sub in ("feol", "beol", "forbidden", "geometry", "pin"):
        for f in sorted((drc_dir / "rule_decks" / sub).glob("*.drc")):
            parts = f.stem.split("_")
            tables.append("_".join(parts[2:]) if len(parts) >= 3 else f.stem)
    tables.append("sg13g2_maximal")
    return tables


def run(gds: Path | str, topcell: str, run_dir: Path | str, mp: int = 2,
        timeout_s: int = 4 * 3600) -> DrcResult:
    from ..paths import kit_root, private_home  # kit needed only here

    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise DrcError(f"layout missing: {gds}")
    if mp < 1:
        raise DrcError("mp must be >= 1")
    drc_dir = kit_root() / "libs.tech" / "klayout" / "tech" / "drc"
    script = drc_dir / "run_drc.py"
    if not script.is_file():
        raise DrcError(f"kit DRC script missing: {script}")
    if shutil.which("klayout") is None:
        raise DrcError("klayout is not on PATH (run_drc.py calls `klayout -b`)")
    run_dir.mkdir(parents=True, exist_ok=True)
    for pat in ("*.lyrdb", "*.log", MANIFEST, STDOUT):      # stale outputs would be read as ours
        for p in run_dir.glob(pat):
            p.unlink()
    cmd = [_python_exe(), str(script), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
           f"--mp={mp}", "--no_density"]
    if mp > 1:
        tables = expected_tables(drc_dir)
    else:
        tables = ["main", "sg13g2_maximal"]
    (run_dir / MANIFEST).write_text(json.dumps(
        {"cmd": cmd, "tables": tables, "log_prefix": f"{gds.stem}_{topcell}_"}, indent=1))
    t0 = time.time()
    with open(run_dir / STDOUT, "w") as out:
        try:
            p = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, cwd=run_dir, timeout=timeout_s,
                               env=private_home(run_dir))
        except subprocess.TimeoutExpired:
            raise DrcError(f"run_drc.py timed out after {timeout_s} s") from None
    res = parse(run_dir, topcell)
    res.returncode = p.returncode
    res.seconds = round(time.time() - t0, 1)
    if (p.returncode == 0) != res.clean:
        raise DrcError(f"run_drc.py exit code {p.returncode} disagrees with the report "
                       f"({res.total} items)")
    return res
