"""The npn13G2 model the benches simulate: a copy of the kit's HBT model files in which qco = 0.

Why (the datasheet's model note says the same): ngspice 45's VBIC code (src/spicelib/devices/vbic/
vbicload.c, the stamp of the epi charge Qbcx = QCO*Kbcx) puts the charge's conductance gbcx into the
matrix but only the integrated current cbcx into the right-hand side, without the -gbcx*Vbcx term
that the model's other charges carry. That leaves a spurious base-collector conductance of about
2*Cbcx/h (trapezoidal rule) that grows as the time step h shrinks, so every large-signal figure in
saturation drifts with the step. The kit sets qco = 1e-18 C; with qco = 0 the charge and its faulty
stamp are gone, and the physical charge it stood for is negligible beside the device's other charges
(tests/test_vbic_qco.py computes both from the VBIC equations and the kit's parameters, and shows the
drift with the kit's model as issued and its absence with this copy).

What the copy is: derived by command (`python -m agrelle.models`, run by `make setup`; every bench
derives it again when it is missing or when the kit's file changed) from the kit's files, never
committed and never retyped:
  sg13g2_hbt_mod.lib, sg13g2_hbt_mod_mismatch.lib   each `+ qco = 1.00E-18` line -> `+ qco = 0`
                                                    (exactly QCO_LINES per file, or the derivation fails)
  cornerHBT.lib                                     `.include X` -> `.include <absolute path>`: the copies
                                                    above, the kit's own file for every other X
Nothing else changes (derive() compares every other line with the kit's). The includes must be
absolute: ngspice resolves a relative .include through the kit's sourcepath first (.spiceinit), so
a copy with relative includes would silently load the kit's file.

The copy lives in BUILD/models/ with record.json: for each file the kit's path and sha256, the copy's
sha256 and the lines that differ. corners.deck_lines() names the copy's cornerHBT.lib; its record's
digest goes into each bench's run id (model_tag()).
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import sys
import tempfile
import threading
from pathlib import Path

from . import paths

CORNER_FILE = "cornerHBT.lib"
QCO_FILES = ("sg13g2_hbt_mod.lib", "sg13g2_hbt_mod_mismatch.lib")
QCO_LINES = 6                        # npn13G2, _5t, npn13G2l, _5t, npn13G2v, _5t in each file
QCO_KIT = re.compile(r"^\+\s*qco\s*=\s*1\.00E-18\s*$", re.I)
QCO_COPY = "+ qco = 0"
_INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)(\s*)$", re.I)


class ModelError(RuntimeError):
    """The model copy cannot be derived from the kit's files as they are."""


def kit_dir() -> Path:
    return paths.ngspice_models()


def out_dir() -> Path:
    return paths.BUILD / "models"


ENC = "latin-1"   # the kit's model files hold a few Latin-1 bytes (a degree sign); this keeps every byte


def _sha(text: str) -> str:
    return hashlib.sha256(text.encode(ENC)).hexdigest()


def _qco_copy(text: str, name: str) -> tuple[str, list]:
    lines = text.splitlines(keepends=True)
    changed = []
    for i, line in enumerate(lines):
        if re.search(r"\bqco\b", line, re.I):
            if not QCO_KIT.match(line.rstrip("\n")):
                raise ModelError(f"{name} line {i + 1}: a qco line not in the expected form: {line.strip()!r}")
            lines[i] = QCO_COPY + "\n"
            changed.append((i + 1, line.strip(), QCO_COPY))
    if len(changed) != QCO_LINES:
        raise ModelError(f"{name}: {len(changed)} qco lines, expected {QCO_LINES}: the kit's file changed")
    return "".join(lines), changed


def _corner_copy(text: str, dest: Path) -> tuple[str, list]:
    lines = text.splitlines(keepends=True)
    changed = []
    for i, line in enumerate(lines):
        m = _INCLUDE.match(line.rstrip("\n"))
        if not m:
            if re.match(r"^\s*\.include", line, re.I):
                raise ModelError(f"{CORNER_FILE} line {i + 1}: an include not in the expected form: {line.strip()!r}")
            continue
        f = m.group(2)
        target = dest / f if f in QCO_FILES else kit_dir() / f
        if not (kit_dir() / f).is_file():
            raise ModelError(f"{CORNER_FILE} line {i + 1} includes {f}, which the kit does not have")
        lines[i] = f"{m.group(1)}{target}\n"
        changed.append((i + 1, line.strip(), lines[i].strip()))
    if not changed:
        raise ModelError(f"{CORNER_FILE}: no .include lines")
    return "".join(lines), changed


def derive(dest: Path | None = None) -> dict:
    """Write the copy into dest (default BUILD/models) and return its record. Each file is written under
    a temporary name and renamed, so that processes deriving at once never read half a file."""
    dest = Path(dest or out_dir()).resolve()
    dest.mkdir(parents=True, exist_ok=True)
    rec = {"why": "qco = 0: ngspice 45 VBIC Qbcx stamp (vbicload.c) lacks -gbcx*Vbcx on the right-hand side",
           "kit_dir": str(kit_dir()), "files": {}}
    for name in QCO_FILES + (CORNER_FILE,):
        src = kit_dir() / name
        if not src.is_file():
            raise ModelError(f"kit model file {src} is missing")
        text = src.read_text(encoding=ENC)
        new, changed = _qco_copy(text, name) if name in QCO_FILES else _corner_copy(text, dest)
        a, b = text.splitlines(), new.splitlines()
        if len(a) != len(b) or sum(x != y for x, y in zip(a, b)) != len(changed):
            raise ModelError(f"{name}: the copy differs from the kit's file in more than the intended lines")
        _write(dest / name, new)
        rec["files"][name] = {"kit_path": str(src), "kit_sha256": _sha(text), "copy_sha256": _sha(new),
                              "changed": [list(c) for c in changed]}
    rec["digest"] = _digest(rec["files"], dest)
    _write(dest / "record.json", json.dumps(rec, indent=1) + "\n")
    return rec


def _digest(files: dict, dest: Path) -> str:
    """A digest of the kit files' checksums and of what the copy changes, with the copy's folder and the kit's
    folder written as <copy> and <kit>: the same kit gives the same digest in every checkout (run ids and the
    datasheet's staleness check compare it)."""
    norm = json.dumps({n: {"kit_sha256": f["kit_sha256"], "changed": f["changed"]} for n, f in files.items()},
                      sort_keys=True).replace(str(dest), "<copy>").replace(str(kit_dir()), "<kit>")
    return _sha(norm)[:10]


def _write(path: Path, text: str) -> None:
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    with os.fdopen(fd, "w", encoding=ENC) as f:
        f.write(text)
    os.replace(tmp, path)


_LOCK = threading.Lock()   # threads of one process (the flow's corners) derive once


def record() -> dict:
    """The copy's record; derives the copy first when it is missing, stale (a kit file's checksum or a
    copy's content differs from the record) or damaged."""
    with _LOCK:
        return _record()


def _record() -> dict:
    dest = out_dir()
    try:
        rec = json.loads((dest / "record.json").read_text(encoding=ENC))
        ok = rec.get("kit_dir") == str(kit_dir()) and set(rec["files"]) == set(QCO_FILES + (CORNER_FILE,)) \
            and rec.get("digest") == _digest(rec["files"], dest.resolve())
        for name, f in rec["files"].items():
            ok = ok and _sha((kit_dir() / name).read_text(encoding=ENC)) == f["kit_sha256"] \
                and _sha((dest / name).read_text(encoding=ENC)) == f["copy_sha256"]
        if ok:
            return rec
    except (OSError, ValueError, KeyError, TypeError):
        pass
    return derive(dest)


def hbt_corner_lib() -> Path:
    """The copy's cornerHBT.lib (absolute), derived when needed."""
    record()
    return out_dir().resolve() / CORNER_FILE


def model_tag() -> str:
    """Short text naming the model copy for run ids: its digest over the kit checksums and the copies."""
    return f"npn13G2 qco=0 copy {record()['digest']}"


def main(argv=None) -> int:
    rec = derive()
    for name, f in rec["files"].items():
        print(f"{name}: kit {f['kit_path']} sha256 {f['kit_sha256'][:16]}; copy sha256 {f['copy_sha256'][:16]}; "
              f"{len(f['changed'])} lines changed")
    print(f"model copy in {out_dir()} (digest {rec['digest']})")
    return 0


if __name__ == "__main__":
    from . import cli as _cli
    sys.exit(_cli.guarded("MODELS", main))
