"""The planted-fault runner fails when a check crashes: a crash is "could not run", never a caught
fault. What runs: the runner (agrelle.faults.main) on one fault whose patch
(tests/cases/faults/ring_crash.patch, a deliberate test bug in no block's list) makes the ring check
raise before it prints a verdict; the copy is drawn (klayout) and the ring check started. Needs the
designs of pa_ab's blocks in build/ (the main job's analysis); without them this fails, it never skips."""
from __future__ import annotations

from pathlib import Path

from agrelle import blocks, faults

CASE = Path(__file__).parent / "cases" / "faults" / "ring_crash.patch"


def test_crashing_check_makes_the_runner_fail(monkeypatch, capsys):
    for b in blocks.under("pa_ab"):
        assert blocks.design_path(b).is_file(), f"{blocks.design_path(b)} missing: run `make analysis` first"
    rel = Path("..") / ".." / CASE.relative_to(blocks.BLOCKS.parent)
    f = faults.Fault("ring_crash_test", str(rel), "ring", "fail", "test: the ring check crashes", (), "",
                     "pa_ab", "pa_ab")
    assert (blocks.BLOCKS / f.owner / f.patch).resolve() == CASE.resolve()
    monkeypatch.setattr(faults, "listed", lambda block=None: [f])
    rc = faults.main([])
    out = capsys.readouterr().out
    assert rc == 1
    assert "MISS ring_crash_test" in out and "ring could not run (wanted failed)" in out
    assert "planted faults: 0 caught as required, 1 not" in out
    assert "log tail" in out and "CANNOT RUN: ZeroDivisionError" in out


def test_runner_crash_is_could_not_run(monkeypatch):
    f = faults.Fault("nokit_crash", "faults/none.patch", "ring", "fail", "test", (), "", "pa_ab", "pa_ab")

    def boom(*a, **k):
        raise OSError("deliberate: the copy cannot be made")
    monkeypatch.setattr(faults, "_run_fault", boom)
    r = faults.run_fault(f)
    assert r["ok"] is False and r["detail"].startswith("could not run")
