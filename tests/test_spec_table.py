"""The spec table must equal the brief's "Specification" section, row by row."""
import json
import subprocess
from pathlib import Path

import pytest

from agrelle import spec
from agrelle.paths import REPO

FIX = REPO / "tests" / "fixtures" / "brief"


def brief_rows():
    return spec.parse_brief_rows((FIX / "specification.md").read_text())


def test_fixture_is_the_briefs_own_text():
    """The fixture was copied by scripts/copy_brief_sections.sh; when the brief is beside us, re-copy and compare."""
    brief = REPO.parent / "shared" / "references" / "agrelle-product-brief.md"
    if not brief.is_file():
        pytest.fail(f"brief not found at {brief}: cannot confirm the fixture is unchanged")
    text = brief.read_text()
    for f in ("requirements.md", "specification.md", "acceptance.md", "datasheet_phase2_ci.md"):
        assert (FIX / f).read_text().strip() in text, f


def test_six_binding_four_stretch():
    b = brief_rows()
    assert [r["klass"] for r in b].count("binding") == 6
    assert [r["klass"] for r in b].count("stretch") == 4


def test_table_equals_brief():
    b = brief_rows()
    t = spec.rows()
    assert len(t) == len(b)
    for br, tr in zip(b, t):
        assert tr.text == br["text"]
        assert tr.klass == br["klass"]
        assert tr.quantity == br["quantity"]
        assert tr.sense == br["sense"], tr.id
        if br["limit"] is None:
            assert tr.limit_text == br["limit_text"]
        else:
            assert tr.limit == br["limit"], tr.id
            assert tr.unit == br["unit"], tr.id


def test_breakdown_limit_is_a_kit_figure_and_not_eased():
    """The breakdown row holds the peak against a figure of the SG13G2 Process Specification, section 3.1."""
    r = spec.row("vce_peak")
    kit_figures = {1.4, 1.6, 3.8, 4.8}  # BVCEO min/target, BVCBO min/target for npn13g2
    assert r.limit in kit_figures
    assert r.limit <= 3.8  # BVCBO at its minimum or stricter (BVCEO); the target 4.8 V would be easier
    assert r.sense == "<"


def test_k_row_has_both_terms():
    r = spec.row("k")
    names = {t.name: (t.sense, t.limit) for t in r.terms}
    assert names == {"K_min": (">", 1.0), "delta_max": ("<", 1.0)}


def test_corners_are_the_issues():
    c = {x["name"]: x for x in spec.corners()}
    assert c["typ"] == {"name": "typ", "hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ", "mos": "mos_tt", "temp_c": 27, "vcc_scale": 1.0}
    assert c["slow"] == {"name": "slow", "hbt": "hbt_wcs", "res": "res_wcs", "cap": "cap_wcs", "mos": "mos_ss", "temp_c": 85, "vcc_scale": 0.95}
    assert c["fast"] == {"name": "fast", "hbt": "hbt_bcs", "res": "res_bcs", "cap": "cap_bcs", "mos": "mos_ff", "temp_c": -40, "vcc_scale": 1.05}


def test_parser_rejects_garbled_row():
    with pytest.raises(ValueError):
        spec.parse_brief_rows("Binding:\n- Small-signal gain is large.\n")


def test_parser_changed_limit_is_seen():
    text = (FIX / "specification.md").read_text().replace("OP1dB ≥ 10 dBm", "OP1dB ≥ 9 dBm")
    rows = spec.parse_brief_rows(text)
    op = [r for r in rows if r["quantity"] == "OP1dB"][0]
    assert op["limit"] == 9 and spec.row("op1db").limit != op["limit"]


def test_passes_senses_just_past_limits():
    assert spec.passes(9.0, ">=", 9) and not spec.passes(8.999, ">=", 9)
    assert spec.passes(-10.0, "<=", -10) and not spec.passes(-9.999, "<=", -10)
    assert not spec.passes(1.0, ">", 1) and spec.passes(1.001, ">", 1)
    assert not spec.passes(1.0, "<", 1) and spec.passes(0.999, "<", 1)
    assert not spec.passes(float("nan"), ">=", 0) and not spec.passes(None, "<=", 0)
    with pytest.raises(ValueError):
        spec.passes(1, "=>", 0)


def test_conditions_are_the_briefs():
    """f0 and the k band the benches use are the brief's: "Specification, all at 28 GHz." and
    "k > 1 from 1 to 100 GHz." (read from the fixture's words, not typed here)."""
    import re
    text = (FIX / "specification.md").read_text()
    f = float(re.search(r"all at (\d+(?:\.\d+)?) GHz", text).group(1))
    lo, hi = map(float, re.search(r"k > 1 from (\d+(?:\.\d+)?) to (\d+(?:\.\d+)?) GHz", text).groups())
    c = spec.conditions()
    assert c["f0"] == f * 1e9
    assert c["k_band"] == (lo * 1e9, hi * 1e9)


@pytest.mark.parametrize("edit", [("frequency_ghz", None), ("frequency_ghz", "28"), ("over", "1 - 100 GHz"),
                                  ("over", None)])
def test_conditions_unreadable_fail(tmp_path, edit):
    t = json.loads(spec.TABLE.read_text())
    key, val = edit
    if key == "frequency_ghz":
        if val is None:
            del t["frequency_ghz"]
        else:
            t["frequency_ghz"] = val
    else:
        k = next(r for r in t["rows"] if r["id"] == "k")
        if val is None:
            del k["over"]
        else:
            k["over"] = val
    p = tmp_path / "table.json"
    p.write_text(json.dumps(t))
    with pytest.raises(ValueError):
        spec.conditions(p)
