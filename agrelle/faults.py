"""Planted faults: each is a patch in its block's folder (blocks/<block>/faults/, listed in the
block's description) applied to a copy of the repository; the named check, run on every block with
the faults step that holds that block, must fail on the patched copy (and pass on the clean design,
which the main job shows).

The list is fixed (the descriptions); nothing here is chosen by a commit's hash or count. A patch
that does not apply, a check that cannot run (exit 2 or a crash) or a check that passes on the
faulty copy fails this step. Run: python -m agrelle.faults [--block B] [name ...]
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import blocks
from .paths import BUILD, REPO


@dataclass(frozen=True)
class Fault:
    name: str
    patch: str          # path under the owning block's folder
    check: str          # lvs | drc | ring | row:<id>[,<id>]
    expect: str         # "fail": the check must fail; "pass": it must pass (a change inside a tolerance)
    why: str
    also_pass: tuple = ()   # checks that must still pass on the copy ("LVS alone fails")
    says: str = ""          # text the failing check must print (the rule or device it names)
    owner: str = ""         # the block whose folder holds the patch
    top: str = ""           # the block the check runs on


def listed(block: str | None = None) -> list[Fault]:
    """Every planted fault of every block with the faults step (or of `block`), in description order."""
    out = []
    for top in blocks.select("faults", block):
        for owner, f in blocks.faults_for(top):
            out.append(Fault(f["name"], f["patch"], f["check"], f["expect"], f["why"], tuple(f["also_pass"]),
                             f["says"], owner, top))
    names = [(f.top, f.name) for f in out]
    dup = {n for n in names if names.count(n) > 1}
    if dup:
        raise blocks.BlockError(f"fault names used twice: {sorted(dup)}")
    return out


def _copy_repo(dst: Path) -> None:
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=REPO, capture_output=True,
                           text=True, check=True).stdout.split("\n")
    for f in files:
        if not f:
            continue
        s = REPO / f
        if s.is_file():
            (dst / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(s, dst / f)
    for venv in (".venv", ".venv-kpex"):
        if (REPO / venv).exists():
            (dst / venv).symlink_to(REPO / venv)


def patch_header_ok(text: str) -> bool:
    head = "\n".join(text.splitlines()[:3]).lower()
    return "deliberate test bug" in head


def _cmd(check: str, top: str) -> list[list[str]]:
    py = str(REPO / ".venv" / "bin" / "python")
    if check in ("lvs", "drc", "ring"):
        steps = [[py, "-m", "agrelle.layout", "--block", top]]
        if check == "lvs":
            steps.insert(0, [py, "-m", "agrelle.flow", "netlist", "--block", top])
        steps.append([py, "-m", "agrelle.signoff.cli", check, "--block", top] + (["--mp", "2"] if check == "drc" else []))
        return steps
    if check.startswith("row:"):
        return [[py, "-m", "agrelle.flow", "rowcheck", "--block", top, "--rows", check[4:], "--workers", "3"]]
    raise ValueError(check)


def verdict(check: str, top: str, rc: int, stdout: str, says: str = "") -> int:
    """The check's own verdict from its exit code and what it printed: 0 pass, 1 fail, 2 could not run.
    A pass or a fail counts only when the check printed its verdict line for that block (sign-off:
    "<CHECK> of <top>: PASS|FAIL"; rows: "met: " / "NOT MET: " for every row asked); a traceback, a
    crash or exit 2 without it is "could not run". With `says`, a failure must also name that text
    (the DRC rule)."""
    if check.startswith("row:"):
        rows = [r for r in check[4:].split(",") if r]
        lines = [l for l in stdout.splitlines() if l.startswith(("met: ", "NOT MET: "))]
        judged = {r: [l for l in lines if f"] {r} (" in l] for r in rows}
        if any(len(v) != 1 for v in judged.values()):
            return 2
        failed = any(v[0].startswith("NOT MET: ") for v in judged.values())
        want = 1 if failed else 0
    else:
        head = f"{check.upper()} of {top}: "
        lines = [l for l in stdout.splitlines() if l.startswith(head)]
        if len(lines) != 1 or lines[0][len(head):] not in ("PASS", "FAIL"):
            return 2
        want = 1 if lines[0].endswith("FAIL") else 0
    if rc != want:
        return 2
    if want == 1 and says and says not in stdout:
        return 2
    return want


def run_check(copy: Path, check: str, log, says: str = "", top: str = "") -> int:
    """0 pass, 1 fail, 2 could not run (a step before the check failed or crashed, a time-out, or the
    check did not print its own verdict: see verdict()). Each copy has its own HOME (copy/home) and
    temp folder (copy/tmp: TMPDIR, TMP, TEMP; see paths.private_home): no tool settings folder and no
    temp folder is shared between the parallel copies."""
    from .paths import private_home
    env = dict(private_home(copy), AGRELLE_BUILD=str(copy / "build"))
    steps = _cmd(check, top)
    for i, c in enumerate(steps):
        try:
            p = subprocess.run(c, cwd=copy, env=env, capture_output=True, text=True, timeout=3600)
        except subprocess.TimeoutExpired as e:
            log.write(f"$ {' '.join(c[1:])}\ntimed out after {e.timeout} s: could not run\n")
            return 2
        log.write(f"$ {' '.join(c[1:])}\n(exit {p.returncode})\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}\n")
        if i < len(steps) - 1:
            if p.returncode != 0:
                return 2
            continue
        v = verdict(check, top, p.returncode, p.stdout, says)
        if v == 2:
            log.write("the check did not print its own verdict (or not the one its exit code says): could not run\n")
        return v
    return 2


def run_fault(f: Fault, keep: bool = False) -> dict:
    """One planted fault on its own copy; any exception of the runner itself is "could not run"."""
    try:
        return _run_fault(f, keep)
    except Exception as e:  # noqa: BLE001: a runner crash is never a caught fault
        return {"fault": f.name, "block": f.owner, "on": f.top, "check": f.check, "expect": f.expect,
                "why": f.why, "ok": False, "detail": f"could not run: the runner raised {type(e).__name__}: {e}"}


def log_tail(path: str | None, n: int = 25) -> str:
    """The last n lines of a fault's log (printed for a fault not caught or that could not run)."""
    if not path or not Path(path).is_file():
        return "(no log)"
    return "\n".join(Path(path).read_text(errors="replace").splitlines()[-n:])


def _run_fault(f: Fault, keep: bool = False) -> dict:
    patch = blocks.BLOCKS / f.owner / f.patch
    res = {"fault": f.name, "block": f.owner, "on": f.top, "check": f.check, "expect": f.expect, "why": f.why}
    if not patch.is_file():
        return {**res, "ok": False, "detail": f"patch missing: {patch}"}
    if not patch_header_ok(patch.read_text()):
        return {**res, "ok": False, "detail": "patch does not say in its first lines that it is a deliberate test bug"}
    tmp = Path(tempfile.mkdtemp(prefix=f"fault_{f.name}_", dir=BUILD if BUILD.is_dir() else None))
    copy = tmp / "repo"
    copy.mkdir()
    _copy_repo(copy)
    for b in blocks.under(f.top):
        design = blocks.design_path(b)
        if not design.is_file():
            return {**res, "ok": False, "detail": f"{design} missing: run the analysis first"}
        (copy / "build" / b).mkdir(parents=True, exist_ok=True)
        shutil.copy2(design, copy / "build" / b / "design.json")
    p = subprocess.run(["git", "apply", "--unsafe-paths", "--directory=", str(patch)], cwd=copy,
                       capture_output=True, text=True)
    if p.returncode != 0:
        p = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    if p.returncode != 0:
        return {**res, "ok": False, "detail": f"patch does not apply: {p.stdout}{p.stderr}"}
    with open(tmp / "fault.log", "w") as log:
        rc = run_check(copy, f.check, log, f.says, f.top)
        others = {c: run_check(copy, c, log, "", f.top) for c in f.also_pass}
    want = 1 if f.expect == "fail" else 0
    ok = rc == want and all(v == 0 for v in others.values())
    word = {0: "passed", 1: "failed", 2: "could not run"}
    detail = f"{f.check} {word[rc]} (wanted {'failed' if want else 'passed'})"
    if others:
        detail += "; " + ", ".join(f"{c} {word[v]} (wanted passed)" for c, v in others.items())
    res.update(ok=ok, detail=detail, log=str(tmp / "fault.log"), copy=str(copy))
    if ok and not keep:
        shutil.rmtree(copy, ignore_errors=True)
        res["copy"] = None
    return res


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="planted faults, each on a copy")
    ap.add_argument("--block", default=None, help="block(s) with the faults step; default: every one")
    ap.add_argument("names", nargs="*")
    a = ap.parse_args(argv)
    every = listed(a.block)
    names = a.names
    todo = [f for f in every if not names or f.name in names]
    if names and len({f.name for f in todo}) != len(set(names)):
        print(f"unknown fault in {names}", file=sys.stderr)
        return 2
    BUILD.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=3) as ex:
        results = list(ex.map(run_fault, todo))
    for r in results:
        print(f"{'ok  ' if r['ok'] else 'MISS'} {r['fault']} ({r['block']}, checked on {r['on']}): {r['why']} -> {r['detail']}")
    for r in results:
        if not r["ok"]:
            print(f"--- {r['fault']}: not caught or could not run; copy kept at {r.get('copy')}; log tail "
                  f"({r.get('log')}):")
            print(log_tail(r.get("log")))
    (BUILD / "reports").mkdir(parents=True, exist_ok=True)
    (BUILD / "reports" / "faults.json").write_text(json.dumps(results, indent=1) + "\n")
    bad = [r for r in results if not r["ok"]]
    print(f"planted faults: {len(results) - len(bad)} caught as required, {len(bad)} not")
    return 1 if bad else 0


if __name__ == "__main__":
    from . import cli as _cli
    sys.exit(_cli.guarded("FAULTS", main))
