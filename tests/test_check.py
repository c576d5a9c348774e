"""Gate tests of the specification check: limits on each side, one corner failing, both terms of k,
worst over corners in both orders, once-met regressions, unreadable inputs."""
import json

import pytest

from agrelle import check, spec

CORNERS = ["typ", "slow", "fast"]


def fig(row, corner, value, view="pre", terms=None, unit="", block="pa_ab"):
    d = {"block": block, "row": row, "corner": corner, "view": view, "value": value, "unit": unit, "run": "test"}
    if terms:
        d["terms"] = terms
    return d


def verdict(rid, figs, view="pre", block="pa_ab"):
    return check.judge_row(spec.row(rid), view, figs, CORNERS, block)


@pytest.mark.parametrize("rid,good,bad", [
    ("gain_ss", 9.0, 8.999), ("op1db", 10.0, 9.999), ("pae", 25.0, 24.999), ("psat", 15.0, 14.999),
    ("s11", -10.0, -9.999), ("enable", 100.0, 100.001), ("vga_step", 0.5, 0.5001),
    ("vce_peak", 3.799, 3.8), ("evm16qam", 5.499, 5.5),
])
def test_one_corner_just_past_limit_fails(rid, good, bad):
    for failing in CORNERS:
        figs = [fig(rid, c, bad if c == failing else good) for c in CORNERS]
        v = verdict(rid, figs)
        assert v.status == "missed" and v.failing == [failing]
    v = verdict(rid, [fig(rid, c, good) for c in CORNERS])
    assert v.status == "met"


def test_k_each_term_alone_fails_on_one_corner():
    good = {"K_min": 1.001, "delta_max": 0.999}
    for term, bad in (("K_min", 1.0), ("delta_max", 1.0)):
        for failing in CORNERS:
            figs = []
            for c in CORNERS:
                t = dict(good)
                if c == failing:
                    t[term] = bad
                figs.append(fig("k", c, t["K_min"], terms=t))
            v = verdict("k", figs)
            assert v.status == "missed", (term, failing)
            assert len(v.failing) == 1 and v.failing[0].startswith(failing) and term in v.failing[0]
    assert verdict("k", [fig("k", c, 1.001, terms=good) for c in CORNERS]).status == "met"


def test_k_figure_missing_a_term_cannot_be_judged():
    with pytest.raises(check.CheckInputError):
        verdict("k", [fig("k", c, 2.0, terms={"K_min": 2.0}) for c in CORNERS])


@pytest.mark.parametrize("order", [(1, 5, 9), (9, 5, 1), (5, 9, 1)])
def test_worst_is_min_for_ge_and_max_for_le(order):
    vals = list(zip(CORNERS, order))
    assert check.worst(vals, ">=")[1] == 1 and check.worst(vals, ">")[1] == 1
    assert check.worst(vals, "<=")[1] == 9 and check.worst(vals, "<")[1] == 9
    assert check.best(vals, ">=")[1] == 9 and check.best(vals, "<=")[1] == 1


def test_worst_reported_in_both_orders():
    for vals in ((8.0, 12.0, 11.0), (12.0, 11.0, 8.0)):
        v = verdict("op1db", [fig("op1db", c, x) for c, x in zip(CORNERS, vals)])
        assert v.worst["value"][1] == 8.0 and v.best["value"][1] == 12.0
        v = verdict("s11", [fig("s11", c, -x) for c, x in zip(CORNERS, vals)])
        assert v.worst["value"][1] == -8.0 and v.best["value"][1] == -12.0


def test_missing_corner_is_not_met():
    v = verdict("op1db", [fig("op1db", "typ", 12.0), fig("op1db", "fast", 12.0)])
    assert v.status == "incomplete" and v.missing == ["slow"]


def test_post_view_needs_typ_only():
    t = spec.load_table()
    assert t["views"]["post"]["required_corners"] == ["typ"]
    assert t["views"]["pre"]["required_corners"] == ["typ", "slow", "fast"]


def test_no_figures_is_not_built():
    assert verdict("enable", []).status == "not built"


def test_duplicate_figure_is_an_error():
    with pytest.raises(check.CheckInputError):
        verdict("op1db", [fig("op1db", "typ", 12.0), fig("op1db", "typ", 11.0)])


def test_nan_fails():
    v = verdict("op1db", [fig("op1db", c, float("nan") if c == "slow" else 12.0) for c in CORNERS])
    assert v.status == "missed"


def test_once_met_binding_row_now_missed_fails():
    figs = [fig("op1db", c, 9.0 if c == "fast" else 12.0) for c in CORNERS]
    vs = [verdict("op1db", figs)]
    assert check.regressions(vs, {"pa_ab/op1db/pre": "run1"})
    assert not check.regressions(vs, {})
    assert not check.regressions(vs, {"nokit_block/op1db/pre": "run1"})    # another block's record
    # a stretch row gates nothing even when recorded
    vs = [verdict("psat", [fig("psat", c, 1.0) for c in CORNERS])]
    assert not check.regressions(vs, {"pa_ab/psat/pre": "run1"})
    # unmeasured once-met binding row also fails
    vs = [verdict("op1db", [])]
    assert check.regressions(vs, {"pa_ab/op1db/pre": "run1"})


def test_unreadable_figures_fail(tmp_path):
    p = tmp_path / "f.json"
    with pytest.raises(check.CheckInputError):
        check.load_figures(p)
    p.write_text("{not json")
    with pytest.raises(check.CheckInputError):
        check.load_figures(p)
    p.write_text(json.dumps({"figures": [{"row": "op1db", "corner": "typ", "view": "pre", "value": 1}]}))
    with pytest.raises(check.CheckInputError):
        check.load_figures(p)
    p.write_text(json.dumps({"nothing": []}))
    with pytest.raises(check.CheckInputError):
        check.load_figures(p)


GOOD = {"gain_ss": 10.0, "s11": -12.0, "op1db": 12.0, "pae": 30.0, "psat": 16.0, "vce_peak": 3.0}


def full_set(skip=()):
    """A figure for every row of every block at every corner of every view it is checked at, except
    the (row, view, corner) in skip."""
    out = []
    for rid, blocks in check.holders().items():
        for view, vd in spec.load_table()["views"].items():
            for c in vd["required_corners"]:
                if (rid, view, c) in skip:
                    continue
                for b in blocks:
                    if rid == "k":
                        out.append(fig("k", c, 1.5, view, {"K_min": 1.5, "delta_max": 0.5}, block=b))
                    else:
                        out.append(fig(rid, c, GOOD[rid], view, block=b))
    return out


def test_main_exit_codes(tmp_path):
    figs = tmp_path / "f.json"
    met = tmp_path / "m.json"
    recs = [f for f in full_set() if not (f["row"] == "op1db" and f["view"] == "pre" and f["corner"] == "slow"
                                          and f["block"] == "pa_ab")]
    recs.append(fig("op1db", "slow", 9.0))
    figs.write_text(json.dumps({"figures": recs}))
    met.write_text(json.dumps({"met": {}}))
    assert check.main(["--figures", str(figs), "--met-once", str(met)]) == 0
    met.write_text(json.dumps({"met": {"pa_ab/op1db/pre": "r"}}))
    assert check.main(["--figures", str(figs), "--met-once", str(met)]) == 1
    assert check.main(["--figures", str(tmp_path / "none.json"), "--met-once", str(met)]) == 2


@pytest.mark.parametrize("skip", [("psat", "pre", "slow"), ("k", "post", "typ"), ("gain_ss", "pre", "typ")])
def test_built_bench_without_a_figure_fails(tmp_path, skip, capsys):
    """A row whose bench is built but that has no figure at one corner or view it is checked at fails
    CI with a clear message (stretch rows too); it is never called "not built"."""
    figs, met = tmp_path / "f.json", tmp_path / "m.json"
    met.write_text(json.dumps({"met": {}}))
    figs.write_text(json.dumps({"figures": full_set()}))
    assert check.main(["--figures", str(figs), "--met-once", str(met)]) == 0
    figs.write_text(json.dumps({"figures": full_set(skip={skip})}))
    assert check.main(["--figures", str(figs), "--met-once", str(met)]) == 1
    out = capsys.readouterr().out
    assert "GAVE NO FIGURE" in out and f"no figure at {skip[2]}" in out
    # every figure of the row in the view missing: "NO FIGURE", not "NOT BUILT"
    rid, view, _ = skip
    none = [f for f in full_set() if not (f["row"] == rid and f["view"] == view)]
    v = check.judge_row(spec.row(rid), view, none, spec.load_table()["views"][view]["required_corners"], "pa_ab")
    assert v.status == "no figure" and "NO FIGURE" in v.line() and "NOT BUILT" not in v.line()


def test_not_built_only_for_a_bench_that_does_not_exist():
    v = check.judge_row(spec.row("enable"), "pre", [], CORNERS, "pa_ab")
    assert v.status == "not built"
    assert not check.bench_built("enable") and check.bench_built("power") and check.bench_built("sparam")


@pytest.mark.parametrize("flag,status", [(False, "missed"), (True, "met"), (None, "met")])
def test_unconverged_figure_never_meets(flag, status):
    figs = [fig("op1db", c, 12.0) for c in CORNERS]
    for f in figs:
        if flag is not None:
            f["converged"] = flag if f["corner"] == "fast" else True
    v = verdict("op1db", figs)
    assert v.status == status
    if flag is False:
        assert v.failing == ["fast (not converged)"]


def test_figures_of_another_block_are_not_judged_for_this_one():
    figs = [fig("op1db", c, 12.0) for c in CORNERS] + [fig("op1db", "slow", 3.0, block="pa_f_nokit")]
    assert verdict("op1db", figs).status == "met"
    assert verdict("op1db", figs, block="pa_f_nokit").status == "missed"


def test_row_no_block_holds_is_not_built_and_named():
    vs = check.judge_all([fig("op1db", c, 12.0) for c in CORNERS], held={"op1db": ["pa_ab"]})
    enable = [v for v in vs if v.row.id == "enable"]
    assert enable and all(v.status == "not built" and not v.block for v in enable)
    assert "no block is held against it" in enable[0].line()
    with pytest.raises(check.CheckInputError):
        check.judge_all([], held={"nokit_row": ["pa_ab"]})


def test_record_without_block_is_refused(tmp_path):
    p = tmp_path / "f.json"
    d = fig("op1db", "typ", 12.0)
    del d["block"]
    p.write_text(json.dumps({"figures": [d]}))
    with pytest.raises(check.CheckInputError):
        check.load_figures(p)
