"""LVS reader (agrelle.signoff.lvs.parse) on hand-written case folders
(tests/cases/signoff/lvs) and on real kit-produced outputs of the probe
(tests/fixtures/signoff/lvs_*). No kit run."""
from __future__ import annotations

from pathlib import Path

import pytest

from agrelle.signoff import lvs
from signoff_cases import stage

CASES = Path(__file__).parent / "cases" / "signoff" / "lvs"
FIXTURES = Path(__file__).parent / "fixtures" / "signoff"


def load(case: str, tmp_path: Path) -> Path:
    return stage(CASES / case, tmp_path / case)


def test_match_passes(tmp_path):
    r = lvs.parse(load("match", tmp_path), "probe", "probe")
    assert r.match, r.summary()
    assert r.circuits == {"probe/PROBE": "match"}


def test_dont_match_fails(tmp_path):
    r = lvs.parse(load("dont_match", tmp_path), "probe", "probe")
    assert not r.match
    assert r.log_says == "mismatch"
    text = "\n".join(r.mismatches)
    assert "Net B is not matching" in text
    assert "net 2/() only in layout" in text and "net ()/2 only in reference" in text
    assert "device 1/1 mismatch" in text


@pytest.mark.parametrize("case,msg", [
    ("both_phrases", "both"),
    ("neither_phrase", "neither"),
    ("missing_log", "LVS log missing"),
    ("missing_lvsdb", "LVS database missing"),
    ("truncated_lvsdb", "truncated"),
    ("empty_lvsdb", "empty"),
    ("no_xref", "xref"),
])
def test_untrustworthy_runs_raise(case, msg, tmp_path):
    with pytest.raises(lvs.LvsError, match=msg):
        lvs.parse(load(case, tmp_path), "probe", "probe")


def test_log_match_but_parameter_mismatch_in_lvsdb_fails(tmp_path):
    r = lvs.parse(load("log_match_param_mismatch", tmp_path), "probe", "probe")
    assert not r.match
    assert any("device parameters differ" in m and "w=2.002" in m for m in r.mismatches), r.mismatches


def test_blackbox_fails(tmp_path):
    r = lvs.parse(load("blackbox", tmp_path), "probe", "probe")
    assert r.log_says == "match" and not r.mismatches
    assert r.blackboxes == ["probe/PROBE"]
    assert not r.match
    assert lvs.parse(load("blackbox", tmp_path / "again"), "probe", "probe",
                     allowed_blackboxes=("probe",)).match


def test_missing_top_cell_in_xref_raises(tmp_path):
    with pytest.raises(lvs.LvsError, match="top cell"):
        lvs.parse(load("match", tmp_path), "probe", "other_top")


def test_tokenizer_handles_quotes_and_escapes():
    t = lvs.parse_lvsdb_text("#%lvsdb-klayout\nZ(M(E B('a \\'q\\' (x)\\nb')) N(() 1 0))")
    z = t.nodes("Z")[0]
    msg = z.nodes("M")[0].nodes("B")[0].atoms()[0]
    assert msg == "a 'q' (x)\nb"
    n = z.nodes("N")[0]
    assert n.items[0].key is None and n.items[1:] == ["1", "0"]


REAL = [("lvs_probe_match", True, None),
        ("lvs_probe_rppd_w", False, "device parameters differ"),
        ("lvs_probe_npn_m_eq_nx", False, "hbt_cell/HBT_CELL: nomatch"),
        ("lvs_probe_no_ring_taps", False, "Port mismatch")]


@pytest.mark.parametrize("name,ok,msg", REAL)
def test_real_kit_outputs(name, ok, msg, tmp_path):
    src = FIXTURES / name
    if not src.is_dir():
        pytest.fail(f"real LVS fixture tests/fixtures/signoff/{name} missing")
    r = lvs.parse(stage(src, tmp_path / name), "kit_probe", "kit_probe")
    assert r.match is ok, r.summary()
    if msg:
        assert msg in r.summary(), r.summary()
