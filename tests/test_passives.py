"""The one copy of the passive models: values against hand calculations, and no second copy left in
the package (a formula defined twice can drift, as skin_factor once did with its arguments swapped)."""
import math
import re

import pytest

from agrelle import passives
from agrelle.paths import REPO


def test_skin_factor_by_hand():
    rs, t, f = 0.011, 3e-6, 28e9
    delta = math.sqrt(rs * t / (math.pi * f * 4e-7 * math.pi))
    assert passives.skin_factor(rs, t, f) == pytest.approx(t / (delta * (1 - math.exp(-t / delta))), rel=1e-12)
    assert passives.skin_factor(rs, t, 0.0) == 1.0
    # argument order: a thin, resistive layer at low frequency is near 1; swapping rs and t is not
    assert passives.skin_factor(0.115, 0.42e-6, 1e6) == pytest.approx(1.0, abs=0.01)


def test_route_rl_and_bar_L_by_hand():
    r, l = passives.route_rl("TopMetal2", 100, 10, f=0.0)
    assert r == pytest.approx(0.011 * 10)
    assert l == pytest.approx(2e-7 * 100e-6 * (math.log(200 / 13) + 0.50049 + 13 / 300), rel=1e-9)
    with pytest.raises(passives.PassiveError):
        passives.route_rl("Metal9", 1, 1)


def test_mim_and_rppd_by_hand():
    assert passives.cmim_c(10, 20) == pytest.approx(1.5e-15 * 200 + 40e-18 * 60)
    assert passives.rppd_r(2.0, 1.0, 0) == pytest.approx(70e-6 / 2e-6 + 260 * 1e-6 / 2.006e-6)
    # one bend: the kit expression's extra head term (1.081 (w + 6 nm) + 0.18 um) b
    assert passives.rppd_r(2.0, 1.0, 1) == pytest.approx(35 + 260 * (2e-6 + 1.081 * 2.006e-6 + 0.18e-6) / 2.006e-6)


def test_no_second_copy_in_the_package():
    pats = [r"def skin_factor\(", r"def (bar_L|_self_partial)\(", r"def (cmim_c|mim_c|rppd_r|rppd_value)\(",
            r"0\.50049", r"(1\.5e-15|1\.5e-3)\s*\*\s*w", r"70(\.0)?e-6\s*/\s*w"]
    defs = {}
    for p in (REPO / "agrelle").rglob("*.py"):
        for pat in pats:
            for _ in re.finditer(pat, p.read_text()):
                defs.setdefault(pat, []).append(p.relative_to(REPO).as_posix())
    for pat, where in defs.items():
        assert set(where) <= {"agrelle/passives.py"}, (pat, where)
