"""Parasitic capacitance extraction with klayout-pex (kpex), and its table reader.

What this runs (run on this machine with kpex 0.6.12, KLayout 0.30.8):

    kpex extract --pdk ihp_sg13g2 --2.5D --mode CC --blackbox y --threads 2 \
        --cache-lvs n --gds GDS --cell TOP --out-dir RUN/kpex

kpex runs KLayout LVS itself (the `klayout` binary on PATH, or $KPEX_KLAYOUT_EXE) with
the SG13G2 LVS deck and stack-up that ship inside the klayout-pex wheel (not the deck
under $PDK_ROOT), then its 2.5D analytical engine, and writes into
RUN/kpex/<gds stem>__<TOP>/:

    <TOP>_k25d_pex_netlist.csv     the table this module reads (see parse_caps)
    <TOP>_k25d_pex_netlist.spice   only when every LVS device has a SPICE mapping
    kpex.log, kpex_plain.log, <TOP>_lvs.log, <TOP>.lvsdb.gz, ...

The table, as kpex 0.6.12 writes it (';'-separated, values rounded to 0.001 fF):

    Device;Net1;Net2;Capacitance [fF];Resistance [Ω]
    C1;CBOT;CTOP;0.9;
    C4;PLATE;VSUBS;43.724;

VSUBS (sub! in kpex's SPICE) is the substrate; parse_caps names it SUBSTRATE.

Choices and pitfalls found by probing:
- --blackbox y: the MIM caps (cap_cmim/cap_rfcmim) stay devices with their SPICE models;
  the table then holds only their fringe/stray coupling. Without it the table also holds
  the plate-to-plate capacitance (152 fF for a 10x10 um cmim), which is counted twice as
  soon as the table is added to a netlist that keeps the cmim device.
- An `inductor` (inductor2/inductor3 PCell) has no device-model mapping in kpex's tech
  info: kpex writes the CSV table, then fails writing SPICE and exits 1 with one [ERROR]
  entry naming the inductor classes. run() accepts exactly that case (and nothing else
  non-zero), and records it in kpex_run.json. The inductor's winding metal is still
  extracted like wires (caps to substrate and neighbours), which the kit's inductor
  model may also hold: whether that doubles anything is the caller's question.
- The LVS log always says "ERROR : Netlists don't match": kpex compares against a dummy
  schematic; that is not a kpex error and is not read. Only kpex.log's [ERROR] entries are.
- kpex passes thr=22 to the LVS deck, which the SG13G2 deck does not read (LVS ran on one
  core: user time ~ wall time); --threads is for FasterCap, set to 2 anyway.
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path
from typing import Iterable, Mapping, Sequence

from ..paths import REPO, kit_root, private_home

KPEX_VERSION = "0.6.12"
SUBSTRATE = "SUBSTRATE"            # the name parse_caps gives kpex's substrate net
KPEX_SUBSTRATE_NAMES = ("VSUBS", "sub!")
# kpex 0.6.12 has no SPICE mapping for these LVS device classes (the kit's inductor PCells)
INDUCTOR_CLASSES = frozenset({"inductor", "inductor2", "inductor3"})

_UNIT = {"aF": 1e-18, "fF": 1e-15, "pF": 1e-12, "nF": 1e-9, "uF": 1e-6, "F": 1.0}
_HEADER_RE = re.compile(r"^Device;Net1;Net2;Capacitance \[(?P<unit>[a-zA-Z]+)\];Resistance \[[^\]]*\]$")
_LOG_ENTRY_RE = re.compile(r"^\[\d{4}-\d\d-\d\d [\d:,]+\] \[(?P<level>[A-Z]+)\]\s?(?P<msg>.*)$")
_MAPPING_ERR = "The device model mappings of the tech info are missing or invalid for these LVS device classes:"
_MAPPING_ITEM_RE = re.compile(r"^\s*-\s*(?P<cls>\S+) \(\d+ devices?\): no mapping\s*$")


class PexError(RuntimeError):
    """kpex is missing, failed, or wrote no usable capacitance table; or a table is malformed."""


# ---------------------------------------------------------------- running kpex

def kpex_path() -> Path:
    """The kpex executable: $AGRELLE_KPEX, else <repo>/.venv-kpex/bin/kpex."""
    return Path(os.environ.get("AGRELLE_KPEX") or REPO / ".venv-kpex" / "bin" / "kpex")


def _kpex_version(kpex: Path) -> str:
    if not (kpex.is_file() and os.access(kpex, os.X_OK)):
        raise PexError(f"kpex executable not found at {kpex}: run scripts/setup_kpex.sh "
                       f"(or set AGRELLE_KPEX)")
    # its own HOME and temp folder, like every kpex run (paths.private_home), removed afterwards
    with tempfile.TemporaryDirectory(prefix="kpex_version_") as d:
        try:
            out = subprocess.run([str(kpex), "--version"], capture_output=True, text=True, timeout=120,
                                 env=private_home(d))
        except OSError as e:
            raise PexError(f"kpex at {kpex} does not start: {e}") from e
    m = re.search(r"kpex (\S+)", out.stdout + out.stderr)
    if out.returncode != 0 or not m:
        raise PexError(f"kpex at {kpex} --version failed (exit {out.returncode}): {out.stderr.strip()[:500]}")
    return m.group(1)


def read_log_entries(log: Path) -> list[tuple[str, str]]:
    """kpex.log as (level, message) entries; continuation lines join their entry."""
    entries: list[tuple[str, str]] = []
    for line in log.read_text(encoding="utf-8", errors="replace").splitlines():
        m = _LOG_ENTRY_RE.match(line)
        if m:
            entries.append((m.group("level"), m.group("msg")))
        elif entries:
            lvl, msg = entries[-1]
            entries[-1] = (lvl, msg + "\n" + line)
    return entries


def inductor_only_mapping_error(msg: str) -> bool:
    """True for kpex's 'no device model mapping' error when it names only inductor classes."""
    lines = msg.strip().splitlines()
    if not lines or lines[0].strip() != _MAPPING_ERR or len(lines) < 2:
        return False
    for item in lines[1:]:
        m = _MAPPING_ITEM_RE.match(item)
        if not m or m.group("cls") not in INDUCTOR_CLASSES:
            return False
    return True


def run(gds: Path | str, topcell: str, run_dir: Path | str, *, threads: int = 2,
        timeout_s: int = 3600) -> Path:
    """Run kpex (2.5D, CC, --blackbox y, ihp_sg13g2) on gds/topcell; return the CSV table path.

    Raises PexError if kpex is missing or not the pinned version, no klayout binary is
    found, kpex exits non-zero (except the known inductor-without-SPICE-mapping case),
    kpex.log holds another [ERROR] entry, or the table is missing or empty.
    Writes run_dir/kpex_run.json (command, exit code, accepted errors, warnings).
    """
    kpex = kpex_path()
    version = _kpex_version(kpex)
    kit_root()  # PDK must be ihp-sg13g2 and the kit present, as everywhere in the project
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    if version != KPEX_VERSION:
        raise PexError(f"kpex at {kpex} is {version}; this reader was checked with {KPEX_VERSION}: "
                       f"run scripts/setup_kpex.sh")
    klayout = os.environ.get("KPEX_KLAYOUT_EXE") or shutil.which("klayout")
    if not klayout or not Path(klayout).is_file():
        raise PexError("no 'klayout' binary on PATH (nor $KPEX_KLAYOUT_EXE): kpex runs KLayout LVS with it")
    if not gds.is_file():
        raise PexError(f"layout not found: {gds}")

    out_base = run_dir / "kpex"
    out = out_base / f"{gds.name.split('.')[0]}__{topcell}"   # kpex's own run folder name
    if out.exists():
        shutil.rmtree(out)  # no table or log from an earlier run may pass for this one's
    out_base.mkdir(parents=True, exist_ok=True)
    table = out / f"{topcell}_k25d_pex_netlist.csv"

    cmd = [str(kpex), "extract", "--pdk", "ihp_sg13g2", "--2.5D", "--mode", "CC",
           "--blackbox", "y", "--threads", str(threads), "--cache-lvs", "n",
           "--gds", str(gds), "--cell", topcell, "--out-dir", str(out_base)]
    env = dict(private_home(run_dir), KPEX_KLAYOUT_EXE=klayout)
    env.setdefault("MPLCONFIGDIR", str(run_dir / ".mplconfig"))
    console = run_dir / "kpex_console.log"
    try:
        with console.open("w", encoding="utf-8") as f:
            proc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  env=env, cwd=run_dir, timeout=timeout_s)
    except subprocess.TimeoutExpired as e:
        raise PexError(f"kpex did not finish in {timeout_s} s; see {console}") from e
    rc = proc.returncode

    log = out / "kpex.log"
    if not log.is_file():
        log = out_base / "kpex.log"   # kpex failed before it made its run folder
    if not log.is_file():
        raise PexError(f"kpex (exit {rc}) wrote no kpex.log under {out_base}; see {console}")
    entries = read_log_entries(log)
    errors = [m for lvl, m in entries if lvl in ("ERROR", "CRITICAL")]
    warnings = [m for lvl, m in entries if lvl == "WARNING"]
    accepted = [m for m in errors if inductor_only_mapping_error(m)]
    others = [m for m in errors if m not in accepted]

    info = {"command": cmd, "kpex_version": version, "exit_code": rc, "table": str(table),
            "accepted_errors": accepted, "errors": others, "warnings": warnings,
            "note": "2.5D analytical engine, CC mode, MIM caps black-boxed (left to their SPICE models)"}
    (run_dir / "kpex_run.json").write_text(json.dumps(info, indent=2) + "\n")

    if others:
        raise PexError(f"kpex (exit {rc}) logged errors in {log}:\n" + "\n".join(f"  {e}" for e in others))
    if rc != 0 and not (rc == 1 and accepted):
        raise PexError(f"kpex exited {rc} with no error in {log}; see {console}")
    if not table.is_file():
        raise PexError(f"kpex (exit {rc}) wrote no capacitance table {table}; see {console}")
    parse_caps(table)  # fails on an empty or malformed table
    return table


# ---------------------------------------------------------------- reading the table

def parse_caps(path: Path | str) -> list[tuple[str, str, float]]:
    """Read a kpex 2.5D CSV table: [(net_a, net_b, farads)], in file order.

    The unit comes from the header ("Capacitance [fF]" in kpex 0.6.12). kpex's substrate
    net (VSUBS or sub!) becomes SUBSTRATE and is always net_b. Resistance rows (R<n>,
    from --mode RC/R) carry no capacitance and are skipped after their shape is checked.
    Raises PexError on a missing file, a missing or unknown header, a malformed row,
    a negative or non-finite value, a capacitance of a net to itself, a repeated pair,
    or a table with no capacitance row.
    """
    path = Path(path)
    if not path.is_file():
        raise PexError(f"capacitance table not found: {path}")
    lines = path.read_text(encoding="utf-8").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise PexError(f"{path}: empty file, no header")
    m = _HEADER_RE.match(lines[0].strip().lstrip("\ufeff"))
    if not m:
        raise PexError(f"{path}:1: not a kpex table header: {lines[0]!r}")
    unit = m.group("unit")
    if unit not in _UNIT:
        raise PexError(f"{path}:1: unknown capacitance unit [{unit}]")
    scale = _UNIT[unit]

    caps: list[tuple[str, str, float]] = []
    seen: set[frozenset[str]] = set()
    for n, line in enumerate(lines[1:], start=2):
        where = f"{path}:{n}"
        fields = line.rstrip("\r").split(";")
        if len(fields) != 5:
            raise PexError(f"{where}: expected 5 ';'-separated fields, got {len(fields)}: {line!r}")
        dev, a, b, cap, res = (f.strip() for f in fields)
        if not a or not b:
            raise PexError(f"{where}: empty net name: {line!r}")
        if re.fullmatch(r"R\d+", dev):
            if cap or not _is_float(res):
                raise PexError(f"{where}: malformed resistance row: {line!r}")
            continue
        if not re.fullmatch(r"C\d+", dev) or res:
            raise PexError(f"{where}: not a capacitance row: {line!r}")
        if not _is_float(cap):
            raise PexError(f"{where}: capacitance {cap!r} is not a number in [{unit}]: {line!r}")
        value = float(f"{float(cap) * scale:.12g}")  # no 2.1280000000000003e-15 from the scaling
        if not math.isfinite(value) or value < 0:
            raise PexError(f"{where}: capacitance {cap} {unit} is negative or not finite")
        a, b = (SUBSTRATE if x in KPEX_SUBSTRATE_NAMES else x for x in (a, b))
        if a == SUBSTRATE:
            a, b = b, a
        if a == b:
            raise PexError(f"{where}: capacitance of net {a!r} to itself")
        key = frozenset((a, b))
        if key in seen:
            raise PexError(f"{where}: pair {a}/{b} repeated")
        seen.add(key)
        caps.append((a, b, value))
    if not caps:
        raise PexError(f"{path}: table has no capacitance row")
    return caps


def _is_float(s: str) -> bool:
    return bool(re.fullmatch(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?", s))


# ---------------------------------------------------------------- SPICE lines

def _spice_node(name: str) -> str:
    # kpex names unlabelled nets "$1", "$1.LA"; '$' opens an in-line comment in ngspice
    node = name.replace("$", "pexnet_")
    if not node or re.search(r"[\s;=(),]", node):
        raise PexError(f"net name {name!r} cannot be a SPICE node: map it through net_map")
    return node


def spice_lines(caps: Iterable[tuple[str, str, float]], net_map: Mapping[str, str] | None = None,
                substrate: str = "0", prefix: str = "C_pex_") -> list[str]:
    """SPICE capacitor lines `C_pex_<i> <net_a> <net_b> <farads>` for a post-layout netlist.

    Net names go through net_map (kpex name -> netlist name) when given; SUBSTRATE goes to
    net_map[SUBSTRATE] if present, else to `substrate` (ground "0" by default).
    Caps of 0 F (below kpex's 0.001 fF rounding) and caps between two kpex nets that
    net_map joins into one node are skipped; the first line, a comment, counts them.
    """
    net_map = dict(net_map or {})
    net_map.setdefault(SUBSTRATE, substrate)
    out: list[str] = []
    skipped = 0
    i = 0
    for a, b, farads in caps:
        na, nb = (_spice_node(net_map.get(x, x)) for x in (a, b))
        if farads == 0.0 or na == nb:
            skipped += 1
            continue
        i += 1
        out.append(f"{prefix}{i} {na} {nb} {farads:.6g}")
    return [f"* kpex 2.5D CC parasitic caps: {i} written, {skipped} skipped (0 F, or joined by net_map)"] + out


def write_spice(caps: Sequence[tuple[str, str, float]], path: Path | str,
                net_map: Mapping[str, str] | None = None, substrate: str = "0") -> Path:
    """Write spice_lines() to path (an include file for a post-layout netlist)."""
    path = Path(path)
    path.write_text("\n".join(spice_lines(caps, net_map, substrate)) + "\n")
    return path
