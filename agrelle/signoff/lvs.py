"""The kit's KLayout LVS (run_lvs.py) as a sign-off step, and a reader of its
output that refuses anything it cannot trust.

run() calls libs.tech/klayout/tech/lvs/run_lvs.py --layout --netlist --run_dir
--topcell --run_mode=deep. It never passes --ignore_top_ports_mismatch: the
deck then compares in strict port mode (compare && flag_missing_ports), so a
schematic top-level pin without a matching layout label fails.

run_lvs.py exits 0 on a mismatch, so the verdict is read from its outputs:
  - the KLayout log <layout>.log must contain exactly one of
    "Congratulations! Netlists match" and "Netlists don't match";
  - the LVS database <layout>.lvsdb (KLayout's lvsdb text format: layout
    netlist J(...), reference netlist H(...), cross-reference Z(...)) must be
    complete (balanced, with all three sections and a cross-reference entry for
    the top cell) and is scanned for mismatches: circuit, net, pin, device and
    subcircuit pairs whose status is mismatch (0), nomatch (X) or skipped (S),
    pairs with one side missing "()", error-level log entries, and device
    pairs with status warning (W): KLayout gives a device pair that matches by
    topology but not by parameters "match with warning", so a device property
    mismatch shows only there (seen on the probe with rppd w off by 0.1 %).
    Net/pin pairs with status W (ambiguous nets resolved by KLayout) are
    listed in `warnings` and do not fail;
  - no own cell may be a black box: a cross-referenced circuit pair in which
    either side has no devices and no subcircuits is compared only by its pins
    and is reported in `blackboxes` (allowed only if named in
    allowed_blackboxes).
match is True only if the log says match, the lvsdb has no mismatch and there
is no black box. A missing log, a log with both or neither phrase, a missing,
empty or truncated lvsdb raise LvsError (never a verdict).

Facts about the kit's LVS these readers rely on (kit as installed here,
KLayout 0.30.8; see the probe report in probes/kit_probe/README.md):
  - device parameters are compared with KLayout's default relative tolerance
    1e-6 on every primary parameter (dbDeviceClass.cc default_compare), because
    the deck sets a compare delegate only for inductors (5 % on w, s, d) and
    plain diodes (1 % on A, P) in rule_decks/custom_devices.lvs. So npn13G2
    (we, le, Nx, m), rppd (w, l, ps, b, m) and cap_cmim (A, P, m) must match
    exactly.
  - npn13G2 extracts as Nx = number of emitters, m = 1. The schematic must say
    Nx=<n> (the reader rule_decks/custom_reader.lvs takes Nx from NX, m from
    M): the xschem symbol's lvs_format "m=@Nx" gives Nx=1 m=<n> and does NOT
    match.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

MATCH = "Congratulations! Netlists match"
NOMATCH = "Netlists don't match"
STDOUT = "agrelle_run_lvs.out"

_STATUS = {"0": "mismatch", "mismatch": "mismatch", "1": "match", "match": "match",
           "X": "nomatch", "nomatch": "nomatch", "W": "warning", "warning": "warning",
           "S": "skipped", "skipped": "skipped"}
_BAD = {"mismatch", "nomatch", "skipped"}
_KIND = {"N": "net", "net": "net", "P": "pin", "pin": "pin", "D": "device", "device": "device",
         "X": "subcircuit", "circuit": "subcircuit"}


class LvsError(RuntimeError):
    """The LVS run or its outputs cannot be trusted. Never a verdict."""


@dataclass
class LvsResult:
    run_dir: Path
    log_says: str                          # "match" / "mismatch"
    mismatches: list[str]
    warnings: list[str]
    blackboxes: list[str]
    circuits: dict[str, str]               # "layout/reference" -> status
    layout_devices: dict[str, int] = field(default_factory=dict)   # circuit -> devices
    seconds: float | None = None

    @property
    def match(self) -> bool:
        return self.log_says == "match" and not self.mismatches and not self.blackboxes

    def summary(self) -> str:
        if self.match:
            return f"LVS match ({len(self.circuits)} circuits)"
        why = []
        if self.log_says != "match":
            why.append("log: netlists don't match")
        why += self.mismatches[:20]
        why += [f"black box: {b}" for b in self.blackboxes]
        return "LVS MISMATCH: " + "; ".join(why)


# ------------------------------------------------------------------ lvsdb reader

_TOKEN = re.compile(r"""\s*(?:(\()|(\))|'((?:[^'\\]|\\.)*)'|"((?:[^"\\]|\\.)*)"|([^\s(),'"]+)|(,))""", re.S)


class Node:
    __slots__ = ("key", "items")

    def __init__(self, key):
        self.key = key          # str, or None for a bare "( ... )"
        self.items = []         # Node or str

    def nodes(self, *keys):
        return [n for n in self.items if isinstance(n, Node) and n.key in keys]

    def atoms(self):
        return [a for a in self.items if not isinstance(a, Node)]

    def __repr__(self):
        return f"Node({self.key!r}, {len(self.items)})"


def _unescape(s: str) -> str:
    return re.sub(r"\\(.)", lambda m: {"n": "\n", "t": "\t"}.get(m.group(1), m.group(1)), s)


def parse_lvsdb_text(text: str, name: str = "lvsdb") -> Node:
    """Tree of the lvsdb text. Raises LvsError on a missing header, a token it
    cannot read, or unbalanced brackets (a truncated file)."""
    if not text.lstrip().startswith("#%lvsdb-klayout"):
        raise LvsError(f"{name}: no '#%lvsdb-klayout' header")
    # drop comment lines
    body = "\n".join(ln for ln in text.splitlines() if not ln.lstrip().startswith("#"))
    root = Node("<root>")
    stack = [root]
    pos, n = 0, len(body)
    pending: str | None = None          # a word that may be the key of a following "("
    while pos < n:
        m = _TOKEN.match(body, pos)
        if not m:
            if body[pos:].strip() == "":
                break
            raise LvsError(f"{name}: unreadable text at offset {pos}: {body[pos:pos + 40]!r}")
        pos = m.end()
        lp, rp, sq, dq, word, comma = m.groups()
        if lp:
            node = Node(pending)
            pending = None
            stack[-1].items.append(node)
            stack.append(node)
        elif rp:
            if pending is not None:
                stack[-1].items.append(pending)
                pending = None
            if len(stack) == 1:
                raise LvsError(f"{name}: unbalanced ')' at offset {pos}")
            stack.pop()
        elif comma:
            continue
        else:
            if pending is not None:
                stack[-1].items.append(pending)
            val = word if word is not None else _unescape(sq if sq is not None else dq)
            if word is not None and body[pos:pos + 1] == "(":
                pending = val
            else:
                pending = None
                stack[-1].items.append(val)
    if pending is not None:
        stack[-1].items.append(pending)
    if len(stack) != 1:
        raise LvsError(f"{name}: {len(stack) - 1} unclosed '(' at end of file: truncated")
    return root


def _circuits(section: Node) -> dict[str, Node]:
    return {c.atoms()[0]: c for c in section.nodes("X", "circuit") if c.atoms()}


def _device_desc(circuit: Node | None, dev_id) -> str:
    if circuit is None or not isinstance(dev_id, str):
        return f"device {dev_id}"
    for d in circuit.nodes("D", "device"):
        a = d.atoms()
        if a and a[0] == dev_id:
            cls = a[1] if len(a) > 1 else "?"
            ps = ", ".join(f"{e.atoms()[0]}={e.atoms()[1]}" for e in d.nodes("E", "param")
                           if len(e.atoms()) >= 2)
            return f"{cls}#{dev_id}({ps})"
    return f"device {dev_id}"


def _is_empty_circuit(c: Node) -> bool:
    return not c.nodes("D", "device") and not c.nodes("X", "circuit")


def read_lvsdb(path: Path, topcell: str | None = None) -> tuple[list[str], list[str], list[str],
                                                                   dict[str, str], dict[str, int]]:
    """(mismatches, warnings, blackbox pairs, circuit statuses, layout devices per circuit)."""
    path = Path(path)
    if not path.is_file():
        raise LvsError(f"LVS database missing: {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise LvsError(f"LVS database empty: {path}")
    root = parse_lvsdb_text(text, path.name)
    sec = {}
    for key, alias in (("J", "layout"), ("H", "reference"), ("Z", "xref")):
        found = root.nodes(key, alias)
        if len(found) != 1:
            raise LvsError(f"{path.name}: {len(found)} {alias} sections ({key}): truncated or not an LVS result")
        sec[key] = found[0]
    lay, ref = _circuits(sec["J"]), _circuits(sec["H"])
    if not lay:
        raise LvsError(f"{path.name}: layout netlist has no circuits")
    if not ref:
        raise LvsError(f"{path.name}: reference netlist has no circuits")

    mismatches: list[str] = []
    warnings: list[str] = []
    blackboxes: list[str] = []
    statuses: dict[str, str] = {}

    def log_entries(node: Node, where: str):
        for lg in node.nodes("L", "log"):
            for e in lg.nodes("M", "entry"):
                a = e.atoms()
                level = a[0] if a else ""
                msg = " ".join(" ".join(b.atoms()) for b in e.nodes("B", "description"))
                if level in ("E", "error"):
                    mismatches.append(f"{where}: {msg}")
                elif level in ("W", "warning"):
                    warnings.append(f"{where}: {msg}")

    log_entries(sec["Z"], "top")
    pairs = sec["Z"].nodes("X", "circuit")
    if not pairs:
        raise LvsError(f"{path.name}: cross-reference has no circuit pairs: netlists were not compared")
    seen_top = False
    for x in pairs:
        a = x.items
        names = []
        for it in a[:2]:
            names.append(None if isinstance(it, Node) and it.key is None and not it.items else
                         (it if isinstance(it, str) else None))
        if len(names) < 2:
            raise LvsError(f"{path.name}: malformed circuit pair")
        la, rb = names
        # the status is the first bare atom after the two names
        status = next((_STATUS[t] for t in a[2:] if isinstance(t, str) and t in _STATUS), None)
        label = f"{la or '()'}/{rb or '()'}"
        statuses[label] = status or "none"
        if topcell and la == topcell:
            seen_top = True
        if la is None or rb is None:
            mismatches.append(f"circuit {label}: no counterpart in the "
                              f"{'layout' if la is None else 'reference'} netlist")
        elif status in _BAD or status is None:
            msg = " ".join(" ".join(b.atoms()) for b in x.nodes("B", "description"))
            mismatches.append(f"circuit {label}: {status or 'no status'}" + (f" ({msg})" if msg else ""))
        log_entries(x, f"circuit {label}")
        for z in x.nodes("Z", "xref"):
            for item in z.items:
                if not isinstance(item, Node) or item.key not in _KIND:
                    continue
                ids = item.items[:2]
                missing = [isinstance(i, Node) and i.key is None and not i.items for i in ids]
                st = next((_STATUS[t] for t in item.items[2:] if isinstance(t, str) and t in _STATUS), None)
                if item.key in ("D", "device") and st == "warning" and not any(missing):
                    # KLayout marks a device pair that matched by topology but not by
                    # parameters as "match with warning" (W): a device property mismatch.
                    mismatches.append(f"circuit {label}: device parameters differ: "
                                      f"{_device_desc(lay.get(la), ids[0])} vs "
                                      f"{_device_desc(ref.get(rb), ids[1])}")
                elif any(missing) or st in _BAD:
                    side = "layout" if missing[0] else ("reference" if len(missing) > 1 and missing[1] else "")
                    ida = ids[0] if isinstance(ids[0], str) else "()"
                    idb = ids[1] if len(ids) > 1 and isinstance(ids[1], str) else "()"
                    why = f"only in {'reference' if side == 'layout' else 'layout'}" if side else st
                    mismatches.append(f"circuit {label}: {_KIND[item.key]} {ida}/{idb} {why}")
                elif st == "warning":
                    warnings.append(f"circuit {label}: {_KIND[item.key]} {ids} warning")
        if la and rb and la in lay and rb in ref:
            if _is_empty_circuit(lay[la]) or _is_empty_circuit(ref[rb]):
                blackboxes.append(label)
    if topcell and not seen_top:
        raise LvsError(f"{path.name}: no cross-reference entry for top cell {topcell!r}")
    devs = {k: len(v.nodes("D", "device")) for k, v in lay.items()}
    return mismatches, warnings, blackboxes, statuses, devs


# ------------------------------------------------------------------ log + parse

def read_log(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise LvsError(f"LVS log missing: {path}")
    text = path.read_text(errors="replace")
    has_m, has_n = MATCH in text, NOMATCH in text
    if has_m and has_n:
        raise LvsError(f"{path.name}: log says both '{MATCH}' and '{NOMATCH}'")
    if not (has_m or has_n):
        raise LvsError(f"{path.name}: log says neither '{MATCH}' nor '{NOMATCH}': run did not finish")
    return "match" if has_m else "mismatch"


def _find(run_dir: Path, stem: str | None, suffix: str) -> Path:
    if stem:
        return run_dir / f"{stem}{suffix}"
    cands = [p for p in run_dir.glob(f"*{suffix}") if not p.name.startswith("lvs_run_")]
    if len(cands) != 1:
        raise LvsError(f"expected one *{suffix} in {run_dir} (besides lvs_run_*), found "
                       f"{[p.name for p in cands]}")
    return cands[0]


def parse(run_dir: Path | str, layout_stem: str | None = None, topcell: str | None = None,
          allowed_blackboxes: tuple[str, ...] = ()) -> LvsResult:
    """Read <stem>.log and <stem>.lvsdb in run_dir (stem = layout file name
    without extension; found automatically when there is exactly one)."""
    run_dir = Path(run_dir)
    if not run_dir.is_dir():
        raise LvsError(f"LVS run folder missing: {run_dir}")
    log = _find(run_dir, layout_stem, ".log")
    says = read_log(log)
    db = log.with_suffix(".lvsdb")
    mism, warns, bbs, st, devs = read_lvsdb(db, topcell)
    bbs = [b for b in bbs if b.split("/")[0] not in allowed_blackboxes]
    return LvsResult(run_dir=run_dir, log_says=says, mismatches=mism, warnings=warns, blackboxes=bbs,
                     circuits=st, layout_devices=devs)


def run(gds: Path | str, netlist: Path | str, topcell: str, run_dir: Path | str,
        timeout_s: int = 4 * 3600, allowed_blackboxes: tuple[str, ...] = ()) -> LvsResult:
    from ..paths import kit_root, private_home

    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    for p in (gds, netlist):
        if not p.is_file():
            raise LvsError(f"input missing: {p}")
    script = kit_root() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not script.is_file():
        raise LvsError(f"kit LVS script missing: {script}")
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).is_file():
        raise LvsError("PYTHON_EXE (Python with klayout.db for the kit's run_lvs.py) is not set or missing")
    if shutil.which("klayout") is None:
        raise LvsError("klayout is not on PATH (run_lvs.py calls `klayout -b`)")
    run_dir.mkdir(parents=True, exist_ok=True)
    stem = gds.name.split(".")[0]          # as run_lvs.py names its outputs
    for pat in ("*.lvsdb", "*.log", "*_extracted.cir", STDOUT):
        for p in run_dir.glob(pat):
            p.unlink()
    cmd = [exe, str(script), f"--layout={gds}", f"--netlist={netlist}", f"--run_dir={run_dir}",
           f"--topcell={topcell}", "--run_mode=deep"]
    t0 = time.time()
    with open(run_dir / STDOUT, "w") as out:
        try:
            p = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, cwd=run_dir, timeout=timeout_s,
                               env=private_home(run_dir))
        except subprocess.TimeoutExpired:
            raise LvsError(f"run_lvs.py timed out after {timeout_s} s") from None
    if p.returncode != 0:
        raise LvsError(f"run_lvs.py exited {p.returncode} (see {run_dir / STDOUT})")
    res = parse(run_dir, stem, topcell, allowed_blackboxes)
    res.seconds = round(time.time() - t0, 1)
    return res
