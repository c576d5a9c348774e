"""DRC reader (agrelle.signoff.drc.parse) on hand-written case folders
(tests/cases/signoff/drc) and on a real kit-produced report
(tests/fixtures/signoff/drc_fail_m1). No kit run."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from agrelle.signoff import drc
from signoff_cases import stage

CASES = Path(__file__).parent / "cases" / "signoff" / "drc"
FIXTURES = Path(__file__).parent / "fixtures" / "signoff"


def load(case: str, tmp_path: Path) -> Path:
    return stage(CASES / case, tmp_path / case)


def test_clean_passes(tmp_path):
    r = drc.parse(load("clean", tmp_path), "probe")
    assert r.clean and r.total == 0
    assert set(r.categories) == {"M1.a", "M1.b", "Cnt.h", "M2.e"}
    assert r.log_verdict == "passed"


def test_one_item_fails(tmp_path):
    r = drc.parse(load("one_item", tmp_path), "probe")
    assert not r.clean
    assert r.counts == {"M1.a": 1}


def test_one_rule_among_clean_categories_fails(tmp_path):
    r = drc.parse(load("one_of_many", tmp_path), "probe")
    assert not r.clean
    assert r.counts == {"Cnt.h": 2}
    assert "Cnt.h: 2" in r.summary()


@pytest.mark.parametrize("case,msg", [
    ("missing_lyrdb", "no DRC report"),
    ("truncated_lyrdb", "unparsable or truncated"),
    ("empty_lyrdb", "empty"),
    ("log_error", "crashed"),
    ("log_unfinished", "did not finish"),
    ("table_crashed", "crashed or was cut off"),
    ("log_pass_but_items", "log says passed"),
    ("log_rules_differ", "differ"),
    ("undeclared_category", "undeclared category"),
])
def test_untrustworthy_runs_raise(case, msg, tmp_path):
    with pytest.raises(drc.DrcError, match=msg):
        drc.parse(load(case, tmp_path), "probe")


def test_missing_run_dir_raises(tmp_path):
    with pytest.raises(drc.DrcError):
        drc.parse(tmp_path / "nothing")


def test_wrong_top_cell_raises(tmp_path):
    with pytest.raises(drc.DrcError, match="top cell"):
        drc.parse(load("clean", tmp_path), "other")


def test_stale_second_report_raises(tmp_path):
    d = load("clean", tmp_path)
    shutil.copy(d / "probe_probe_full.lyrdb", d / "probe_probe_metal1.lyrdb")
    with pytest.raises(drc.DrcError, match="2 DRC reports"):
        drc.parse(d, "probe")


def test_manifest_table_without_log_raises(tmp_path):
    d = load("clean", tmp_path)
    (d / drc.MANIFEST).write_text(json.dumps(
        {"cmd": [], "tables": ["metal1", "cont", "sg13g2_maximal", "via1"], "log_prefix": "probe_probe_"}))
    with pytest.raises(drc.DrcError, match="via1"):
        drc.parse(d, "probe")


def test_manifest_all_tables_present_passes(tmp_path):
    d = load("clean", tmp_path)
    (d / drc.MANIFEST).write_text(json.dumps(
        {"cmd": [], "tables": ["metal1", "cont", "sg13g2_maximal"], "log_prefix": "probe_probe_"}))
    assert drc.parse(d, "probe").clean


def test_real_kit_report_with_violations(tmp_path):
    """Real run_drc.py output (tests/fixtures/signoff/drc_fail_m1)."""
    src = FIXTURES / "drc_fail_m1"
    if not src.is_dir():
        pytest.fail("real DRC fixture tests/fixtures/signoff/drc_fail_m1 missing")
    r = drc.parse(stage(src, tmp_path / "real"), "drc_fail")
    assert not r.clean
    assert r.counts == {"M1.a": 1, "M1.b": 1}
    assert len(r.categories) > 500 and r.log_verdict == "failed"
