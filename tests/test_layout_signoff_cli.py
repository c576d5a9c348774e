"""The sign-off command (python -m agrelle.signoff.cli {drc,lvs,ring} --block <name>): a check that
cannot run is exit 2 with its message, never a pass. Only the cases that need no kit run are here
(the kit's DRC/LVS take minutes; blocks/pa_ab/layout.md says what was run)."""
from __future__ import annotations

import os
import subprocess
import sys

import pytest

from agrelle import blocks
from agrelle.paths import REPO


def cli(tmp_path, *args, pdk="ihp-sg13g2"):
    env = dict(os.environ, PDK=pdk, AGRELLE_BUILD=str(tmp_path / "build"))
    return subprocess.run([sys.executable, "-m", "agrelle.signoff.cli", *args], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("step", ["drc", "lvs", "ring"])
def test_missing_layout_is_exit_2(tmp_path, step):
    p = cli(tmp_path, step, "--block", "pa_ab")
    assert p.returncode == 2, p.stdout + p.stderr
    assert "CANNOT RUN" in p.stderr and "pa_ab" in p.stderr
    assert not (tmp_path / "build" / "reports" / "pa_ab" / f"{step}.json").exists()


def test_unknown_block_wrong_kit_and_bad_file_are_exit_2(tmp_path):
    p = cli(tmp_path, "ring", "--block", "nokit_block")
    assert p.returncode == 2 and "no block 'nokit_block'" in p.stderr, p.stderr
    gds = tmp_path / "x.gds"
    gds.write_text("not a layout\n")
    net = tmp_path / "x.spice"
    net.write_text(".subckt pa_ab RFIN RFOUT VCC IBIAS GND\n.ends\n")
    p = cli(tmp_path, "lvs", "--block", "pa_ab", "--gds", str(gds), "--netlist", str(net), pdk="nokit")
    assert p.returncode == 2 and "nokit" in p.stderr, p.stderr
    p = cli(tmp_path, "ring", "--block", "pa_ab", "--gds", str(gds))
    assert p.returncode == 2 and "CANNOT RUN" in p.stderr, p.stderr


def test_blocks_by_step(tmp_path):
    """Without --block every block whose description lists the step is checked (here: its layout is
    missing, so exit 2 naming it); a named block without the step is refused."""
    holding = [b for b in blocks.names() if "ring" in blocks.desc(b)["steps"]]
    assert holding
    p = cli(tmp_path, "ring")
    assert p.returncode == 2 and all(f"RING OF {b} CANNOT RUN" in p.stderr for b in holding), p.stderr
    lacking = [b for b in blocks.names() if "drc" not in blocks.desc(b)["steps"]]
    if lacking:
        p = cli(tmp_path, "drc", "--block", lacking[0])
        assert p.returncode == 2 and "has no step 'drc'" in p.stderr, p.stderr
    p = cli(tmp_path, "drc", "--block", ",".join(holding + holding), "--gds", str(tmp_path / "x.gds"))
    assert p.returncode == 2 and "name one block" in p.stderr, p.stderr
