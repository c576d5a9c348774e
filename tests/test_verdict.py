"""One verdict: the flow's figure records, the specification check and the datasheet judge a figure the
same way, and none of them passes a record that lacks a term of its row."""
import pytest

from agrelle import check, datasheet, flow, spec, verdict


def rec(value, terms=None, row="k", corner="typ"):
    d = {"block": "pa_ab", "row": row, "quantity": "q", "corner": corner, "view": "pre", "value": value, "unit": "",
         "run": "r"}
    if terms is not None:
        d["terms"] = terms
    return d


@pytest.mark.parametrize("terms,want", [
    ({"K_min": 1.5, "delta_max": 0.5}, "meets"),
    ({"K_min": 1.0, "delta_max": 0.5}, "misses"),       # K at the limit (> 1 needed)
    ({"K_min": 1.5, "delta_max": 1.0}, "misses"),       # |Delta| at the limit (< 1 needed)
])
def test_three_users_agree(terms, want):
    r = rec(terms["K_min"], terms)
    assert verdict.judge(r, spec.row("k")) == want
    assert flow.judged(r)["verdict"] == want
    v = check.judge_row(spec.row("k"), "pre", [rec(terms["K_min"], terms, corner=c) for c in ("typ", "slow", "fast")],
                        ["typ", "slow", "fast"], "pa_ab")
    assert (v.status == "met") == (want == "meets")
    table_line = [l for l in datasheet.render([r]).splitlines() if l.startswith("| pa_ab | k |")]
    assert table_line and ("| meets |" in table_line[0]) == (want == "meets")


def test_missing_term_is_judged_by_none():
    r = rec(1.5, {"K_min": 1.5})
    with pytest.raises(verdict.VerdictError):
        verdict.judge(r, spec.row("k"))
    with pytest.raises(verdict.VerdictError):
        flow.judged(r)
    with pytest.raises(check.CheckInputError):
        check.judge_row(spec.row("k"), "pre", [r], ["typ"], "pa_ab")
    with pytest.raises(verdict.VerdictError):
        datasheet.render([r])
