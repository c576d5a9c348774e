"""Typed design records: a misspelt, missing or extra key, or a value of the wrong type, fails at load
with its name; a record round-trips through its file."""
import json

import pytest

from agrelle import blocks, design
from designs import CASES, provisional


def test_every_block_record_roundtrips(tmp_path):
    recs = provisional()
    assert set(recs) == set(blocks.under("pa_ab"))
    for n, r in recs.items():
        p = design.save(r, tmp_path / n / "design.json")
        assert design.load(blocks.design_class(n), p) == r


@pytest.mark.parametrize("mutate,name", [
    (lambda d: d.pop("cim2"), "pa_in.cim2"),                                      # missing field
    (lambda d: d.update(cim3=d["cim2"]), "pa_in.cim3"),                           # unknown field
    (lambda d: d["lim"].update(innner=1.0), "pa_in.lim.innner"),                   # misspelt nested key
    (lambda d: d["lim"].pop("inner"), "pa_in.lim.inner"),
    (lambda d: d["cdc"].update(w="14"), "pa_in.cdc.w"),                            # text for a number
    (lambda d: d["cdc"].update(w=float("nan")), "pa_in.cdc.w"),
    (lambda d: d["cdc"].update(w=True), "pa_in.cdc.w"),
])
def test_bad_pa_in_record_names_the_key(tmp_path, mutate, name):
    d = json.loads((CASES / "pa_in.json").read_text())
    mutate(d)
    p = tmp_path / "pa_in" / "design.json"
    p.parent.mkdir()
    p.write_text(json.dumps(d))
    with pytest.raises(design.DesignError, match=name.replace(".", r"\.")):
        design.load(blocks.design_class("pa_in"), p)


def test_int_fields_refuse_fractions_and_optional_text(tmp_path):
    d = json.loads((CASES / "pa_core.json").read_text())
    with pytest.raises(design.DesignError, match="n_dev"):
        design.from_dict(blocks.design_class("pa_core"), dict(d, n_dev=2.5), "pa_core")
    top = json.loads((CASES / "pa_ab.json").read_text())
    assert design.from_dict(blocks.design_class("pa_ab"), dict(top, backannotated_from=None)).backannotated_from is None
    with pytest.raises(design.DesignError, match="backannotated_from"):
        design.from_dict(blocks.design_class("pa_ab"), dict(top, backannotated_from=12), "pa_ab")


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="missing"):
        design.load(blocks.design_class("pa_in"), tmp_path / "none.json")
    with pytest.raises(design.DesignError):
        blocks.load_designs("pa_ab", tmp_path)
