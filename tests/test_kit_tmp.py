"""Each KLayout process gets a temp folder of its own (agrelle.paths.private_home).

Why: at every KLayout start the kit's SG13_dev PCell library (libs.tech/klayout/python/
sg13g2_pycell_lib/__init__.py) writes each preprocessed PCell module to the fixed name
tempfile.gettempdir()/<module>_pre.py, runs it and deletes it. KLayout processes that share one
temp folder delete each other's files; the library then stays unloaded ("PCell library SG13_dev
is not loaded").

What the tests here do:
- private_home's environment: TMPDIR, TMP and TEMP name one existing, empty folder, not HOME, and
  a different one on each call; a Python started with that environment gets it from
  tempfile.gettempdir(); a second call on the same folder empties it again.
- 12 KLayout processes started at once (`klayout -zz -n sg13g2 -r SCRIPT`, KLAYOUT_PATH set to
  the kit's libs.tech/klayout, the way agrelle/layout/__main__.py starts it), each with
  private_home of its own folder: each must load SG13_dev, draw a non-empty npn13G2 through
  agrelle.layout.kitcells, and report its own folder as tempfile.gettempdir().

No test with one SHARED temp folder is kept, because that failure did not happen every time.
Trials run here (KLayout 0.30.8; a script that loads SG13_dev and draws npn13G2 through kitcells
like SCRIPT below; each process with its own HOME but one temp folder shared by all in a trial;
all processes pinned to 4 CPUs with taskset; 10 trials per run):
   6 processes: 2 of 10 trials had a failed process (3 of 60 processes failed)
   9 processes: 6 of 10 trials (11 of 90 processes)
  12 processes, first run: 9 of 10 trials (24 of 120); second run: 10 of 10 trials (39 of 120)
The logs kept (the first two failures of each trial, in the 9-process run and the second
12-process run: 30 logs) all show a FileNotFoundError raised in sg13g2_pycell_lib/__init__.py
(running or removing a <module>_pre.py: bondpad_code, via_stack_code, ptap1_code, ...; when it is
raised while running the module the message names the kit's module file instead, because the
library prints its traceback with the temp path replaced), then KitLibraryError "PCell library
SG13_dev is not loaded". With a private temp folder each (private_home), 12 processes x 10 trials:
no process failed. So a pass of the parallel test below is evidence, not proof: with a shared
folder the same start passed in 1 of 20 trials at 12 processes.

Fails (never skips) when klayout or the kit is missing.
"""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from agrelle.paths import REPO, kit_root, private_home

N_PROCESSES = 12

# Run inside KLayout; REPO and OUT are prepended. Exits non-zero (an uncaught exception in a
# `klayout -zz -r` script) when SG13_dev is not loaded or the PCell draws nothing.
SCRIPT = r'''
import json, sys, tempfile
sys.path.insert(0, REPO)
from agrelle.layout import kitcells
ly = kitcells.new_layout()          # KitLibraryError when SG13_dev is not loaded
kc = kitcells.npn13g2(ly, 1)        # KitLibraryError when the PCell is empty or not as expected
if kc.cell.is_empty():
    raise SystemExit("npn13G2 cell is empty")
open(OUT, "w").write(json.dumps({"tempdir": tempfile.gettempdir(), "cell": kc.cell.name,
                                 "bbox": [kc.bbox.width(), kc.bbox.height()]}))
'''


def _temp_keys(env: dict) -> Path:
    assert env["TMPDIR"] == env["TMP"] == env["TEMP"]
    return Path(env["TMPDIR"])


def test_private_home_gives_an_empty_temp_folder_of_its_own(tmp_path):
    a, b = private_home(tmp_path / "a"), private_home(tmp_path / "b")
    for env in (a, b):
        tmp = _temp_keys(env)
        assert tmp.is_absolute() and tmp.is_dir() and not any(tmp.iterdir())
        assert Path(env["HOME"]).is_dir() and tmp != Path(env["HOME"])
        assert env["PDK"] == "ihp-sg13g2"
    assert _temp_keys(a) != _temp_keys(b) and a["HOME"] != b["HOME"]
    # a process started with the environment gets the folder from tempfile.gettempdir()
    p = subprocess.run([sys.executable, "-c", "import tempfile; print(tempfile.gettempdir())"],
                       env=a, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0 and p.stdout.strip() == a["TMPDIR"], p.stdout + p.stderr
    # a second call on the same folder empties it again
    (_temp_keys(a) / "left_over_pre.py").write_text("x = 1\n")
    again = private_home(tmp_path / "a")
    assert _temp_keys(again) == _temp_keys(a) and not any(_temp_keys(again).iterdir())


def test_parallel_klayout_starts_with_private_temp_folders_all_load_the_kit(tmp_path):
    exe = shutil.which("klayout")
    if exe is None:
        pytest.fail("klayout is not on PATH: the kit's PCell library cannot be loaded")
    tech = kit_root() / "libs.tech" / "klayout"     # raises KitError when the kit is missing
    runs = []
    for i in range(N_PROCESSES):
        d = tmp_path / f"k{i}"
        env = dict(private_home(d), KLAYOUT_PATH=str(tech))
        script, out = d / "load.py", d / "out.json"
        script.write_text(f"REPO = {str(REPO)!r}\nOUT = {str(out)!r}\n" + SCRIPT)
        runs.append((env, out, subprocess.Popen([exe, "-zz", "-n", "sg13g2", "-r", str(script)], env=env,
                                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)))
    failed = []
    for env, out, p in runs:
        try:
            log = p.communicate(timeout=600)[0]
        except subprocess.TimeoutExpired:
            p.kill()
            log = p.communicate()[0] + "\n(timed out after 600 s)"
        if p.returncode != 0 or not out.is_file():
            failed.append(f"{out.parent.name}: exit {p.returncode}\n{log[-1500:]}")
            continue
        got = json.loads(out.read_text())
        if got["tempdir"] != env["TMPDIR"] or got["cell"] != "npn13G2" or min(got["bbox"]) <= 0:
            failed.append(f"{out.parent.name}: {got} (own temp folder {env['TMPDIR']})")
    assert not failed, f"{len(failed)} of {N_PROCESSES} KLayout processes failed:\n" + "\n".join(failed)
