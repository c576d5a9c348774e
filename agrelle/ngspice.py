"""Run one ngspice deck through spicelib in its own run folder, one thread, and read its binary raw files.

API (other modules call these; keep them stable)
-------------------------------------------------
run(deck_text, run, name="deck", outputs=(), timeout_s=1800) -> str
    Write deck_text to run/<name>.cir and run ngspice on it through spicelib's NGspiceSimulator
    (compatibility mode None), with cwd = run, after prepare(run). Returns the log text: ngspice's
    own log run/<name>.log (the `-o` file spicelib names) followed by run/<name>.exe.log (ngspice's
    stdout and stderr, spicelib's exe_log). Raises SimError on a non-zero exit code, on any error line
    of the log (log_errors; ngspice often exits 0 after an error), on a time-out (a guard against a
    hung process only; reaching it is a failure), and when a file named in `outputs` (relative to
    run) is missing or empty afterwards. Stale copies of those files are deleted before the run.
    `outputs` may not name run/<name>.raw, .log or .exe.log: spicelib gives those to ngspice itself.
read_raw(path, names=None, plots=None) -> list[RawPlot]
    Every plot of a binary ngspice raw file, in file order. Raises RawError (a SimError) on a
    missing, empty, ASCII or truncated file, on bytes left over after the last plot, on a plot
    count other than `plots` (when given), on a name of `names` that a plot lacks (the message
    names it, the plot and the vectors the plot has), and on any NaN or inf among the vectors read.
    names=None reads every vector of every plot; names given: every plot must hold each of them
    (the scale is always read). A plot naming a vector twice is refused: ngspice writes the plot's
    scale first, and an Operating Point plot's scale is its first vector, so `write f.raw v(a)`
    after `op` writes v(a) twice when v(a) is that first vector; spicelib's RawRead then fails
    ("field 'v(a)' occurs more than once", seen here). Do not name the scale in `write`.
RawPlot: .name (ngspice plot name, e.g. "SP Analysis", "AC Analysis", "Transient Analysis",
    "Operating Point"), .title (the deck title), .is_complex, .npoints, .names (vector names as
    written, ngspice writes them in lower case), .scale_name, .scale (numpy array: time or
    frequency, real: the zero imaginary part ngspice writes for a complex plot's frequency is
    checked and dropped; for an Operating Point plot ngspice's scale is simply its first vector),
    .vec(name) -> numpy array (complex for complex plots such as AC and SP data, float otherwise;
    names compared without case: "v(out)", "i(vcc)", "S_1_1"; an unknown or unread name raises
    RawError naming it), `name in plot`.
prepare(run): the run folder with the kit's .spiceinit copied in plus `set num_threads=1`.
log_errors(text) -> list[str]: the error lines of an ngspice log (ALLOWED_WARNINGS lists the only
    warnings that pass, each with its reason and condition).
SimError, RawError(SimError).

Decks write their results with ngspice control commands:
    .control
    set filetype=binary
    <analysis>
    write <file>.raw <vectors>        (`set appendwrite` first where one file gets several plots)
    quit
    .endc
The final `quit` matters: spicelib always passes `-r <name>.raw`, and with a raw file named on the
command line ngspice in batch mode runs the deck's analyses once more after the control section
(seen here: a `.tran` deck with `run` in its control section did the transient twice and wrote a
second raw file of every vector; a deck with only control-section analyses ran an extra analysis
pass). `quit` ends ngspice before that pass. A deck must not `write` run/<name>.raw itself.

What was read and run to write this (spicelib 1.6.4 in .venv, ngspice-45 on this machine):
- spicelib/simulators/ngspice_simulator.py: NGspiceSimulator.run() builds
  spice_exe + [-D ngbehavior=<mode> when a compatibility mode is set] + ['-b', '-o', <netlist>.log,
  '-r', <netlist>.raw, <netlist>] and calls subprocess.run(cwd=..., timeout=...) through
  spicelib.sim.simulator.run_function, returning only the exit code. It passes no environment of its
  own. set_compatibility_mode(None) sets the class attribute _compatibility_mode to None, which drops
  the `-D ngbehavior=...` switch (default 'kiltpsa'); ngspice then prints "Note: No compatibility
  mode selected!" and runs with its default behaviour, as the previous direct runner did. It is
  called on a subclass here so spicelib's own class keeps its default. The executable is found by
  spicelib at import (first /usr/local/bin/ngspice, then `ngspice` on PATH).
- exe_log=True makes spicelib write ngspice's stdout and stderr to <netlist>.exe.log, opened
  relative to the Python process's folder, not to cwd: run() passes absolute paths.
- With `-o`, ngspice writes everything it prints during the run (errors included, e.g. a missing
  include and "fatal error in ngspice, exit(1)") into <netlist>.log; stdout keeps only the banner.
- spicelib/raw/raw_read.py and raw/plot_data.py: RawRead reads plot after plot while more than 20
  bytes remain. Run on a file of three plots (op, ac, tran written with appendwrite) it gave all
  three, and on a file of six (op + ac in a foreach loop, tests/test_ngspice_raw.py) all six, so
  no splitting at plot headers is done here. It does not refuse a damaged file: cut inside
  a later plot's header, that plot is silently dropped; an empty or very short file gives zero plots;
  only a cut inside the data raises (when the data are read). read_raw therefore walks the plot
  headers itself (binary ngspice layout: 8 bytes per value for real plots, 16 for complex ones),
  requires the walk to end exactly at the end of the file, and requires RawRead's plots to match it.
- The environment of ngspice is set by running it through `env PDK=ihp-sg13g2 OMP_NUM_THREADS=1`
  (a multi-part spice_exe, which spicelib supports for loaders such as wine): the kit's .spiceinit
  reads $PDK_ROOT/$PDK, and spicelib cannot pass an environment.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .paths import KIT_NAME, kit_root

# Lines that mean the run did not do what was asked, even when ngspice exits 0.
_ERROR_PATTERNS = [
    re.compile(r"^\s*error", re.I),
    re.compile(r"\berror:", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"can't find", re.I),
    re.compile(r"unknown (?:subckt|model|parameter|device)", re.I),
    re.compile(r"unrecognized parameter", re.I),
    re.compile(r"\bignored\b", re.I),
    re.compile(r"no such file", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"interrupted", re.I),
    re.compile(r"fatal", re.I),
    re.compile(r"cannot open", re.I),
    re.compile(r"unable to find definition", re.I),
    re.compile(r"\bnan\b", re.I),
]
# Any line that says "warn" (any case) is an error unless it matches one entry of this list in full
# (re.fullmatch on the stripped line) and the entry's condition holds. Each entry says why it is
# harmless; nothing else that ngspice calls a warning passes (an unknown or ignored parameter, a
# model that is not found, "Warning from checkvalid: vector X is not available", failed stepping).
# Conditions: "always"; "stepping": only when a later line of the log says that gmin or source
# stepping completed (the direct Newton solve of the operating point failed and the stepping found
# the operating point the run goes on from); "stepping, kit-internal nodes": as "stepping", and the
# nodes named are inside kit device models (never a net of ours: a floating net of ours stays an error).
ALLOWED_WARNINGS = [
    # ngspice's `-o` banner on stdout (our .exe.log): it names the log file and warns of nothing.
    (re.compile(r"Comments and warnings go to log-file: \S+"), "always"),
    # The matrix of the direct operating-point solve is singular at a node inside a device model (kit:
    # npn13G2 thermal node 't' or substrate 's1', rppd thermal 'dt', cap_cmim '1', compact-model '#'
    # nodes; ours: a spiral model's 'spi_' nodes); seen at the slow and fast corners (a spiral node: on
    # the planted fault rb_shorted at slow), after which dynamic gmin stepping completes.
    (re.compile(r"Warning: singular matrix:\s+check nodes?\s+(\S+)(?:\s+and\s+(\S+))?"),
     "stepping, kit-internal nodes"),
    # The kit's rppd (r3_cmc, OSDI) warns when a terminal is more than its vmax (9.9e9 V, the model's
    # default, not set by the kit) from the control node: only while the direct Newton solve of the
    # operating point diverges (seen at the slow corner, followed by dynamic gmin stepping completed).
    (re.compile(r"OSDI\(debug\) n\.[\w.]+: WARNING: V\(i[12],c\) voltage is greater than specified by vmax"),
     "stepping"),
]
# Error lines that are tolerated on the same "stepping" condition (printed by the same diverging
# direct solve): the npn13G2 self-heating temperature limiter fed a NaN node voltage.
_TOLERATED_BEFORE_STEPPING = [
    re.compile(r"The temperature limiting function received NaN\."),
]
_WARN = re.compile(r"warn", re.I)


class SimError(RuntimeError):
    """ngspice failed, printed an error, or did not write an output it was asked for."""


class RawError(SimError):
    """A raw file that cannot be trusted: missing, damaged, lacking a vector, or holding NaN/inf."""


def prepare(run: Path) -> None:
    """Copy the kit's .spiceinit into the run folder and pin ngspice to one thread."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    src = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not src.is_file():
        raise SimError(f"kit .spiceinit missing: {src}")
    text = src.read_text()
    (run / ".spiceinit").write_text(text + "\nset num_threads=1\n")


_GMIN_DONE = re.compile(r"(?:gmin|source) stepping completed", re.I)


def _device_internal(node: str) -> bool:
    """A node inside a device model: an internal node of a compact model ('#' in its name), a node of
    the kit's model subcircuits (npn13G2: 's1', thermal 't'; rppd: thermal 'dt'; cap_cmim: '1'), or an
    internal node of our spiral model subcircuits (agrelle.spiral: 'spi_' names). No net of this
    project has one of those names."""
    last = node.rsplit(".", 1)[-1].lower()
    return "#" in node or last in ("t", "dt", "s1", "1") or last.startswith("spi_")


def allowed_warning(line: str, later: list[str]) -> bool:
    """True when `line` matches an entry of ALLOWED_WARNINGS in full and its condition holds
    (`later`: the lines of the log after it)."""
    s = line.strip()
    stepped = any(_GMIN_DONE.search(x) for x in later)
    for pat, cond in ALLOWED_WARNINGS:
        m = pat.fullmatch(s)
        if not m:
            continue
        if cond == "always":
            return True
        if cond == "stepping":
            return stepped
        if cond == "stepping, kit-internal nodes":
            return stepped and all(_device_internal(n) for n in m.groups() if n)
        raise ValueError(f"unknown condition {cond!r}")
    return False


def log_errors(text: str) -> list[str]:
    """Error lines of an ngspice log: every line that says "warn" and is not an allowed warning
    (ALLOWED_WARNINGS, matched in full, condition held), and every other line that matches an error
    pattern, except a line of _TOLERATED_BEFORE_STEPPING that a completed stepping follows."""
    bad = []
    lines = text.splitlines()
    for i, line in enumerate(lines):
        later = lines[i + 1:]
        if _WARN.search(line):
            if not allowed_warning(line, later):
                bad.append(line.strip())
            continue
        if any(p.search(line) for p in _ERROR_PATTERNS):
            if any(p.fullmatch(line.strip()) for p in _TOLERATED_BEFORE_STEPPING) and \
                    any(_GMIN_DONE.search(x) for x in later):
                continue
            bad.append(line.strip())
    return bad


# ------------------------------------------------------------------ the runner (spicelib)

def simulator():
    """spicelib's NGspiceSimulator, as a subclass with compatibility mode None and ngspice started
    through `env PDK=ihp-sg13g2 OMP_NUM_THREADS=1`. Raises SimError when spicelib found no ngspice."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    if not NGspiceSimulator.spice_exe:
        raise SimError("spicelib found no ngspice executable (looked for /usr/local/bin/ngspice "
                       "and ngspice on PATH)")
    env = shutil.which("env")
    if env is None:
        raise SimError("`env` is not on PATH; cannot give ngspice PDK and OMP_NUM_THREADS")

    class AgrelleNgspice(NGspiceSimulator):
        spice_exe = [env, f"PDK={KIT_NAME}", "OMP_NUM_THREADS=1", NGspiceSimulator.spice_exe[-1]]
        process_name = NGspiceSimulator.process_name

    AgrelleNgspice.set_compatibility_mode(None)
    return AgrelleNgspice


def run(deck_text: str, run: Path, name: str = "deck", outputs: tuple[str, ...] = (),
        timeout_s: int = 1800) -> str:
    """Write deck_text to run/name.cir, run ngspice on it through spicelib, return the log text.

    See the module docstring for what is checked. The time-out is a guard against a hung process
    only; a run that reaches it fails.
    """
    run = Path(run)
    if not name or "/" in name or any(c.isspace() for c in name):
        raise SimError(f"bad deck name {name!r}")
    own = {f"{name}.raw", f"{name}.log", f"{name}.exe.log", f"{name}.cir"}
    clash = [o for o in outputs if Path(o).name in own and Path(o).parent == Path(".")]
    if clash:
        raise SimError(f"outputs {clash} collide with the files spicelib gives ngspice for deck {name}")
    sim = simulator()
    prepare(run)
    deck = run / f"{name}.cir"
    deck.write_text(deck_text)
    log, exe_log = run / f"{name}.log", run / f"{name}.exe.log"
    for p in [log, exe_log, run / f"{name}.raw"] + [run / o for o in outputs]:
        if p.exists():
            p.unlink()
    try:
        # the absolute path: spicelib opens <netlist>.exe.log relative to this process's folder,
        # not to cwd (seen: a relative name put it in the folder Python ran in)
        rc = sim.run(deck.resolve(), timeout=timeout_s, cwd=run.resolve(), exe_log=True)
    except subprocess.TimeoutExpired as e:
        raise SimError(f"ngspice timed out after {timeout_s} s on {deck} (a failure)") from e
    if not log.is_file():
        raise SimError(f"ngspice wrote no log {log} (exit {rc})")
    text = log.read_text(errors="replace") + "\n" + (
        exe_log.read_text(errors="replace") if exe_log.is_file() else "")
    if rc != 0:
        raise SimError(f"ngspice exit {rc} on {deck}; see {log}\n" + "\n".join(text.splitlines()[-15:]))
    errs = log_errors(text)
    if errs:
        raise SimError(f"ngspice printed errors on {deck}: " + " | ".join(errs[:5]))
    for o in outputs:
        if not (run / o).is_file() or (run / o).stat().st_size == 0:
            raise SimError(f"ngspice did not write {o} in {run}")
    return text


# ------------------------------------------------------------------ binary raw files

@dataclass
class RawPlot:
    name: str                     # ngspice plot name ("SP Analysis", "Transient Analysis", ...)
    title: str                    # deck title
    is_complex: bool
    npoints: int
    names: tuple                  # vector names as written in the file (scale first)
    _data: dict = field(repr=False, default_factory=dict)   # lower-case name -> array

    @property
    def scale_name(self) -> str:
        return self.names[0]

    @property
    def scale(self) -> np.ndarray:
        return self._data[self.names[0].lower()]

    def __contains__(self, name: str) -> bool:
        return name.lower() in {n.lower() for n in self.names}

    def vec(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self._data:
            what = "was not read (not in names=)" if name in self else "is not in this plot"
            raise RawError(f"vector {name!r} {what}; plot {self.name!r} has {list(self.names)}")
        return self._data[key]


@dataclass
class _Walked:
    plotname: str
    title: str
    is_complex: bool
    nvars: int
    npoints: int
    names: list


def _walk(path: Path, blob: bytes) -> list[_Walked]:
    """Plot headers of a binary ngspice raw file, walked by byte count; refuses anything else."""
    out: list[_Walked] = []
    pos, n = 0, len(blob)
    while pos < n:
        k = len(out) + 1
        if not blob.startswith(b"Title:", pos):
            raise RawError(f"{path}: byte {pos} of {n} does not start a plot header ('Title:')"
                           + (f"; {n - pos} bytes follow plot {k - 1}" if k > 1 else ""))
        end = blob.find(b"\nBinary:\n", pos)
        vals = blob.find(b"\nValues:\n", pos)
        if vals != -1 and (end == -1 or vals < end):
            raise RawError(f"{path}: plot {k} is ASCII (Values:); the decks write binary "
                           f"(set filetype=binary)")
        if end == -1:
            raise RawError(f"{path}: truncated: plot {k}'s header has no 'Binary:' line "
                           f"(byte {pos} of {n})")
        head = blob[pos:end].decode("utf-8", errors="replace").split("\n")
        kv, names, in_vars = {}, [], False
        for line in head:
            if in_vars:
                t = line.strip().split("\t")
                if len(t) < 3:
                    raise RawError(f"{path}: plot {k}: unparsed variable line {line!r}")
                names.append(t[1])
            elif line.strip() == "Variables:":
                in_vars = True
            else:
                key, _, v = line.partition(":")
                kv[key.strip().lower()] = v.strip()
        try:
            nvars, npts = int(kv["no. variables"]), int(kv["no. points"])
            flags, plotname = kv["flags"].lower().split(), kv["plotname"]
        except (KeyError, ValueError) as e:
            raise RawError(f"{path}: plot {k}: header lacks or garbles {e}") from e
        if nvars < 1 or npts < 1 or len(names) != nvars:
            raise RawError(f"{path}: plot {k} ({plotname}): {nvars} variables, {npts} points, "
                           f"{len(names)} variable lines")
        cplx = "complex" in flags
        pos = end + len(b"\nBinary:\n") + nvars * npts * (16 if cplx else 8)
        if pos > n:
            raise RawError(f"{path}: truncated: plot {k} ({plotname}) needs {pos - n} more bytes of data")
        out.append(_Walked(plotname, kv.get("title", ""), cplx, nvars, npts, names))
    return out


def read_raw(path, names=None, plots: int | None = None) -> list[RawPlot]:
    """Every plot of the binary ngspice raw file `path` (see the module docstring)."""
    from spicelib import RawRead

    path = Path(path)
    if isinstance(names, str):
        raise RawError(f"names must be a list of vector names, not the string {names!r}")
    if not path.is_file():
        raise RawError(f"raw file {path} missing")
    blob = path.read_bytes()
    if not blob:
        raise RawError(f"raw file {path} is empty")
    walked = _walk(path, blob)
    if plots is not None and len(walked) != plots:
        raise RawError(f"{path}: {len(walked)} plots ({[w.plotname for w in walked]}), "
                       f"expected {plots}")
    try:
        rr = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False)
    except Exception as e:   # spicelib raises SpiceReadException and others on a damaged file
        raise RawError(f"{path}: spicelib RawRead failed: {e}") from e
    got = [(p.get_plot_name(), p.nPoints, list(p.get_trace_names())) for p in rr.plots]
    want = [(w.plotname, w.npoints, w.names) for w in walked]
    if got != want:
        raise RawError(f"{path}: spicelib RawRead saw plots {[(g[0], g[1]) for g in got]}, "
                       f"the header walk {[(w[0], w[1]) for w in want]}")
    out = []
    for k, (w, p) in enumerate(zip(walked, rr.plots), start=1):
        have = {n.lower(): n for n in w.names}
        if len(have) != len(w.names):
            twice = sorted({n for n in w.names if [x.lower() for x in w.names].count(n.lower()) > 1})
            raise RawError(f"{path}: plot {k} ({w.plotname}) holds {twice} twice, which spicelib's "
                           f"RawRead cannot read; ngspice writes a plot's scale first (for an "
                           f"Operating Point plot its first vector, here {w.names[0]}), so do not "
                           f"name the scale in the `write` command")
        if names is None:
            read = list(w.names)
        else:
            missing = [x for x in names if x.lower() not in have]
            if missing:
                raise RawError(f"{path}: plot {k} ({w.plotname}) has no vector {', '.join(missing)}; "
                               f"it has {w.names}")
            read = [w.names[0]] + [have[x.lower()] for x in names if have[x.lower()] != w.names[0]]
        data = {}
        for n in read:
            try:
                a = np.array(p.get_wave(n))
            except Exception as e:
                raise RawError(f"{path}: plot {k} ({w.plotname}): reading {n} failed: {e}") from e
            if a.shape != (w.npoints,):
                raise RawError(f"{path}: plot {k}: {n} has shape {a.shape}, not ({w.npoints},)")
            if not np.all(np.isfinite(a)):
                raise RawError(f"{path}: plot {k} ({w.plotname}): NaN or inf in {n}")
            a = a.astype(complex) if w.is_complex else a.astype(float)
            data[n.lower()] = a
        sc = data[w.names[0].lower()]
        if w.is_complex:
            if np.any(sc.imag != 0):
                raise RawError(f"{path}: plot {k}: scale {w.names[0]} has a non-zero imaginary part")
            data[w.names[0].lower()] = sc.real.copy()
        out.append(RawPlot(w.plotname, w.title, w.is_complex, w.npoints, tuple(w.names), data))
    return out
