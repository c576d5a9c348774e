"""Every command line of the project maps an unexpected exception to exit 2 ("could not run"), never a
traceback exit 1 that a caller could read as a verdict. What runs: agrelle.cli.guarded on small mains,
each module with a `__main__` block read for its use of it, and two real command lines started with a
planted crash (python -c wrapping the module's main through the same guard)."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from agrelle import cli

REPO = Path(__file__).resolve().parents[1]
MODULES = ["agrelle/check.py", "agrelle/datasheet.py", "agrelle/faults.py", "agrelle/flow.py",
           "agrelle/post.py", "agrelle/signoff/cli.py", "agrelle/layout/__main__.py", "agrelle/plots.py",
           "agrelle/models.py"]


def test_guarded_maps_exceptions_to_2(capsys):
    def boom(argv):
        raise ZeroDivisionError("deliberate")
    assert cli.guarded("NOKIT", boom) == 2
    assert "NOKIT CANNOT RUN: ZeroDivisionError: deliberate" in capsys.readouterr().err
    assert cli.guarded("X", lambda argv: 0) == 0 and cli.guarded("X", lambda argv: 1) == 1
    assert cli.guarded("X", lambda argv: None) == 2          # no exit code is not a pass
    with pytest.raises(SystemExit):
        cli.guarded("X", lambda argv: sys.exit(3))


def test_every_command_line_uses_the_guard():
    found = sorted(str(p.relative_to(REPO)) for p in (REPO / "agrelle").rglob("*.py")
                   if 'if __name__ == "__main__":' in p.read_text() and p.name != "draw.py")
    assert found == sorted(MODULES)
    for m in MODULES:
        tail = (REPO / m).read_text().split('if __name__ == "__main__":', 1)[1]
        assert "_cli.guarded(" in tail, m


@pytest.mark.parametrize("mod,patch", [("agrelle.check", "judge_all"), ("agrelle.datasheet", "render")])
def test_a_crash_inside_a_command_is_exit_2(tmp_path, mod, patch):
    figs = REPO / "docs" / "figures.json"
    code = (f"import sys, {mod} as m; from agrelle import cli\n"
            f"def boom(*a, **k): raise KeyError('deliberate test crash')\n"
            f"setattr(m, {patch!r}, boom)\n"
            f"args = ['--figures', {str(figs)!r}] if {mod!r} == 'agrelle.check' else "
            f"['write', {str(figs)!r}, {str(tmp_path / 'd.md')!r}]\n"
            f"sys.exit(cli.guarded('T', m.main, args))\n")
    p = subprocess.run([sys.executable, "-c", code], cwd=REPO, capture_output=True, text=True, timeout=300)
    assert p.returncode == 2, p.stdout + p.stderr
    assert "CANNOT RUN" in p.stderr
