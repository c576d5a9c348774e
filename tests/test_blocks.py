"""The block structure: every block in its own folder with what is its own, descriptions that agree with
the specification table and with their children, and a shared package that names no block."""
import json
import re

import pytest

from agrelle import blocks, circuit, spec
from agrelle.paths import REPO

from designs import circuits, provisional


def test_every_block_has_its_folder_and_files():
    assert set(blocks.names()) >= {"pa_in", "pa_bias", "pa_core", "pa_ab_load", "pa_ab"}
    for n in blocks.names():
        d = REPO / "blocks" / n
        need = ["block.json", "design.py", "analysis.py" if "analysis" in blocks.desc(n)["steps"] else None,
                "topology.py" if blocks.is_leaf(n) else None, "notes.md" if "layout" in blocks.desc(n)["views"] else None,
                f"{n}.sym", f"{n}.sch"]
        for f in filter(None, need):
            assert (d / f).is_file(), f"blocks/{n}/{f} missing"


def test_descriptions_against_the_specification():
    rows = {r.id for r in spec.rows()}
    corners = [c["name"] for c in spec.corners()]
    for n in blocks.names():
        d = blocks.desc(n)
        assert set(d["rows"]) <= rows, n
        if d["rows"]:
            assert d["corners"] == corners, f"{n}: corners {d['corners']} are not the table's {corners}"
            assert "pre" in set(d["views"])
            assert ("post" in d["views"]) == ("layout" in d["views"]), n
        for bname in d["benches"]:
            assert any(spec.row(r).bench == bname for r in d["rows"]), f"{n}: bench {bname} serves no row it holds"


def test_children_wired_to_their_pins():
    for n in blocks.names():
        for c in blocks.desc(n)["children"]:
            assert set(c["nets"]) == set(blocks.desc(c["block"])["pins"]), (n, c["inst"])


def test_topologies_match_descriptions():
    for n, b in circuits().items():
        assert b.name == n and list(b.pins) == blocks.desc(n)["pins"]


def test_shared_package_names_no_block():
    """Nothing in agrelle/ (code, not the xschem symbol) names a block: the descriptions are read."""
    names = blocks.names()
    pat = re.compile(r"\b(" + "|".join(map(re.escape, names)) + r")\b")
    hits = []
    for p in sorted((REPO / "agrelle").rglob("*.py")):
        for i, line in enumerate(p.read_text().splitlines(), 1):
            if pat.search(line):
                hits.append(f"{p.relative_to(REPO)}:{i}: {line.strip()}")
    assert not hits, "\n".join(hits)


def test_unknown_block_step_and_key_fail(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.desc("nokit_block")
    with pytest.raises(blocks.BlockError):
        blocks.select("sim", "pa_in")                  # pa_in has no sim step
    d = dict(blocks.desc("pa_in"), pinz=["X"])
    with pytest.raises(blocks.BlockError, match="pinz"):
        blocks.validate(d, "pa_in")
    d = dict(blocks.desc("pa_in"))
    del d["faults"]
    with pytest.raises(blocks.BlockError, match="faults"):
        blocks.validate(d, "pa_in")
    bad = dict(blocks.desc("pa_ab"), benches={"power": {"pins": {"rf_in": "NOPIN"}}})
    with pytest.raises(blocks.BlockError, match="NOPIN"):
        blocks.validate(bad, "pa_ab")


def test_select_default_is_every_block_with_the_step():
    assert blocks.select("sim", None) == [n for n in blocks.names() if "sim" in blocks.desc(n)["steps"]]
    assert "pa_ab" in blocks.select("faults", None)


def test_readme_says_how_to_add_a_block_in_five_lines():
    text = (REPO / "README.md").read_text()
    m = re.search(r"## Adding a block\n\n((?:.+\n)+)", text)
    assert m, "README has no 'Adding a block' section"
    lines = [l for l in m.group(1).splitlines() if l.strip()]
    assert 1 <= len(lines) <= 5, lines
    for f in ("block.json", "design.py", "topology.py", "analysis.py", "layout.py"):
        assert f in m.group(1), f
