"""Gates of the flow that need no simulator: the S21/gain cross-check, the figure-file staleness
check, the kit guard, and the planted-fault list."""
import json
import subprocess

import pytest

from agrelle import datasheet, faults, flow, ngspice, paths
from agrelle.paths import REPO


def test_s21_vs_gain_cross_check_limits():
    flow.crosscheck({"corner": "typ", "s21_db_f0": 9.5}, {"gain_ss_db": 9.0})        # 0.5 dB: at the limit
    for g in (8.99, 10.01):
        with pytest.raises(RuntimeError):
            flow.crosscheck({"corner": "typ", "s21_db_f0": 9.5}, {"gain_ss_db": g})
    with pytest.raises(RuntimeError):      # a factor of 2 in power is 3 dB
        flow.crosscheck({"corner": "slow", "s21_db_f0": 9.5}, {"gain_ss_db": 6.5})


def rec(v, corner="typ", row="op1db", terms=None, block="pa_ab"):
    d = {"block": block, "row": row, "quantity": "q", "corner": corner, "view": "pre", "value": v, "unit": "dBm",
         "run": "r"}
    if terms:
        d["terms"] = terms
    return d


def test_compare_rounding_and_changes():
    assert datasheet.compare([rec(12.34)], [rec(12.34)]) == []
    assert datasheet.compare([rec(12.35)], [rec(12.34)]) == []          # last digit moved by 1
    assert datasheet.compare([rec(12.40)], [rec(12.34)])                # beyond rounding
    assert datasheet.compare([rec(12.34), rec(1.0, "slow")], [rec(12.34)])   # extra record
    assert datasheet.compare([rec(12.34)], [rec(12.34), rec(1.0, "slow")])   # missing record
    a = rec(1.5, row="k", terms={"K_min": 1.5, "delta_max": 0.9})
    b = rec(1.5, row="k", terms={"K_min": 1.5, "delta_max": 0.95})
    assert datasheet.compare([a], [b])
    assert datasheet.compare([rec(12.34)], [rec(12.34, block="pa_f_nokit")])   # the same figure of another block


def test_committed_datasheet_is_rendered_from_committed_figures():
    figs = REPO / "docs" / "figures.json"
    if not figs.is_file():
        pytest.fail("docs/figures.json missing")
    from agrelle import check
    assert datasheet.render(check.load_figures(figs)) == (REPO / "docs" / "datasheet.md").read_text()


def test_every_row_figure_names_corner_view_run():
    data = json.loads((REPO / "docs" / "figures.json").read_text())["figures"]
    assert data
    from agrelle import blocks
    for f in data:
        assert f["corner"] in ("typ", "slow", "fast") and f["view"] in ("analysis", "pre", "post") and f["run"]
        assert f["block"] in blocks.names()


def test_wrong_kit_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(paths.KitError):
        paths.kit_root()
    with pytest.raises(paths.KitError):
        ngspice.run("* x\n.end\n", tmp_path / "r")


def test_fault_patches_are_marked_and_apply():
    """Every fault a description lists has its patch in the owning block's faults/ folder, marked as a
    deliberate test bug, and applies to the repository; no patch on disk is left out of the list."""
    listed = faults.listed()
    assert listed
    names = {(f.owner, f.patch) for f in listed}
    on_disk = {(p.parent.parent.name, f"faults/{p.name}") for p in (REPO / "blocks").glob("*/faults/*.patch")}
    assert names == on_disk, (names ^ on_disk)
    for f in listed:
        path = REPO / "blocks" / f.owner / f.patch
        assert faults.patch_header_ok(path.read_text()), f.patch
        p = subprocess.run(["git", "apply", "--check", str(path)], cwd=REPO, capture_output=True, text=True)
        assert p.returncode == 0, f"{f.patch}: {p.stderr}"


def test_unmarked_patch_is_refused():
    assert not faults.patch_header_ok("--- a/x\n+++ b/x\n")


def test_judged_record_fields_and_verdicts():
    r = flow.judged({"block": "pa_ab", "row": "op1db", "corner": "typ", "view": "pre", "value": 10.0, "unit": "dBm",
                     "run": "x"})
    assert (r["limit"], r["sense"], r["verdict"]) == (10.0, ">=", "meets")
    assert flow.judged({**r, "value": 9.999})["verdict"] == "misses"
    k = {"row": "k", "corner": "typ", "view": "pre", "value": 1.5, "unit": "", "run": "x",
         "terms": {"K_min": 1.5, "delta_max": 1.0}}
    assert flow.judged(k)["verdict"] == "misses"          # |Delta| term alone fails it
    assert flow.judged({**k, "terms": {"K_min": 1.5, "delta_max": 0.99}})["verdict"] == "meets"
    assert flow.judged({"row": None, "quantity": "q", "corner": "typ", "view": "pre", "value": 1, "unit": "",
                        "run": "x"})["verdict"] == "no limit"


def test_compare_sees_a_changed_verdict_or_run():
    a = flow.judged(rec(10.0))
    b = dict(a, verdict="misses")
    assert datasheet.compare([a], [b])
    assert datasheet.compare([a], [dict(a, run="other")])


def test_benches_are_chosen_by_the_rows_bench_names(monkeypatch):
    from agrelle import blocks
    assert flow.benches_of("pa_ab") == ["sparam", "power"]
    real = blocks.desc
    monkeypatch.setattr(blocks, "desc", lambda n: dict(real(n), rows=["s11"]) if n == "pa_ab" else real(n))
    assert flow.benches_of("pa_ab") == ["sparam"]
    monkeypatch.setattr(blocks, "desc", lambda n: dict(real(n), rows=["enable", "evm16qam"]) if n == "pa_ab" else real(n))
    assert flow.benches_of("pa_ab") == []             # no bench of that name is built: rows stay not built
    with pytest.raises(blocks.BlockError, match="has a built bench"):
        flow.run_view("pa_ab", "pre", REPO / "README.md", ["typ"])


def test_a_step_that_cannot_run_exits_2(monkeypatch, tmp_path):
    monkeypatch.setattr(paths, "BUILD", tmp_path)
    monkeypatch.setattr(flow, "BUILD", tmp_path)
    assert flow.main(["figures"]) == 2                # no figure files: cannot run, never a pass
    assert flow.main(["sim", "--block", "nokit_block"]) == 2


@pytest.mark.parametrize("check,rc,out,says,want", [
    ("lvs", 1, "LVS of pa_ab: FAIL\n", "", 1),
    ("lvs", 0, "LVS of pa_ab: PASS\n", "", 0),
    ("lvs", 1, "Traceback (most recent call last):\n  ...\nKeyError: 'x'\n", "", 2),   # a crash is not a catch
    ("lvs", 2, "", "", 2),
    ("lvs", 1, "LVS of pa_ab: PASS\n", "", 2),             # exit code and verdict disagree
    ("lvs", 1, "LVS of pa_in: FAIL\n", "", 2),             # another block's verdict
    ("drc", 1, "DRC of pa_ab: FAIL\nTM1.b: 3\n", "TM1.b", 1),
    ("drc", 1, "DRC of pa_ab: FAIL\nM1.a: 1\n", "TM1.b", 2),   # failed for another rule
    ("row:op1db", 1, "NOT MET: [binding] op1db (pa_ab, pre): ...\n", "", 1),
    ("row:op1db", 0, "met: [binding] op1db (pa_ab, pre): ...\n", "", 0),
    ("row:op1db,k", 1, "NOT MET: [binding] op1db (pa_ab, pre): ...\n", "", 2),   # row k not judged
    ("row:k", 1, "", "", 2),
])
def test_fault_counts_only_on_the_checks_own_verdict(check, rc, out, says, want):
    assert faults.verdict(check, "pa_ab", rc, out, says) == want
