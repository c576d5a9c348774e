"""The xschem schematics, netlisted headless by xschem, against the netlists agrelle.circuit writes
directly from the same circuits (two independent writers of one circuit); the composite schematic
wires its children by position, so a child whose pin order changes is miswired."""
import re
from pathlib import Path

import pytest

from agrelle import blocks, circuit, schematic
from agrelle.paths import REPO

from designs import circuits as provisional_circuits

CIRCUITS = provisional_circuits()


def cards(text: str) -> list[tuple]:
    """Element and subckt cards, continuation lines joined, comments dropped, lower case."""
    text = re.sub(r"\n\+\s*", " ", text)
    out = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*") or s.lower().startswith(".end") and s.lower() != ".ends":
            continue
        out.append(tuple(s.lower().split()))
    return out


def blockwise(text: str) -> dict:
    blocks, cur = {}, None
    for c in cards(text):
        if c[0] == ".subckt":
            cur = c[1]
            blocks[cur] = {"pins": c[2:], "cards": set()}
        elif c[0] == ".ends":
            cur = None
        elif cur:
            blocks[cur]["cards"].add(c)
    return blocks


@pytest.fixture(scope="module")
def xschem_netlists(tmp_path_factory):
    root = tmp_path_factory.mktemp("xs")
    schematic.write(CIRCUITS, "pa_ab", root, composites=True)
    sim = schematic.netlist(root / "pa_ab" / "pa_ab.sch", root / "run", lvs=False).read_text()
    lvs = schematic.netlist(root / "pa_ab" / "pa_ab.sch", root / "run", lvs=True).read_text()
    return sim, lvs


@pytest.mark.parametrize("mode", ["sim", "lvs"])
def test_xschem_equals_direct_netlist(xschem_netlists, mode):
    xs = blockwise(xschem_netlists[0 if mode == "sim" else 1])
    direct = blockwise(circuit.netlist(CIRCUITS, "pa_ab", mode))
    assert set(xs) == set(direct)
    for name in direct:
        assert xs[name]["pins"] == direct[name]["pins"], name
        assert xs[name]["cards"] == direct[name]["cards"], name


def test_fix_lvs_refuses_unknown_forms():
    with pytest.raises(schematic.SchematicError):
        schematic.fix_lvs("QQ1 C B E S npn13G2 le=900e-9 we=70.0n\n")          # no m= to convert
    with pytest.raises(schematic.SchematicError):
        schematic.fix_lvs("RR1 A B expr_eng(import os) $SUB=GND $[rppd] w=1e-6 l=1e-6 b=0 m=1\n")


def test_fix_lvs_converts():
    t = schematic.fix_lvs("QQ1 C B E S npn13G2 le=900e-9 we=70.0n m=10\n"
                          "RR1 A B expr_eng( ( 70.0e-6 / 2e-6 + 260.0 * ( (0 + 1)* 1e-6 + 0 ) / ( 2e-6 +\n"
                          "+ 6.0e-9 ) ) / 1 ) $SUB=GND $[rppd] w=2e-6 l=1e-6 b=0 m=1\n")
    assert "Nx=10" in t and " m=10" not in t
    r = float(t.splitlines()[1].split()[3])
    assert abs(r - (35 + 260 * 1e-6 / 2.006e-6)) < 0.01
    from agrelle.passives import rppd_r
    assert abs(r - rppd_r(2.0, 1.0)) < 0.01


def test_committed_composite_wires_by_position(tmp_path):
    """A child's pins swapped in its description (its subcircuit line and symbol) while the parent's
    schematic is not rewritten: xschem's netlist then connects the parent's nets to the wrong ports,
    which is what LVS catches (planted fault lvs_port_swap); rewriting the parent follows the swap."""
    import copy
    root = tmp_path / "v"
    schematic.write(CIRCUITS, "pa_ab", root, composites=True)
    cs = copy.deepcopy(CIRCUITS)
    p = list(cs["pa_ab_load"].pins)
    p[0], p[1] = p[1], p[0]
    cs["pa_ab_load"].pins = tuple(p)
    schematic.write(cs, "pa_ab", root, composites=False)          # symbols and leaves only
    net = blockwise(schematic.netlist(root / "pa_ab" / "pa_ab.sch", tmp_path / "r1", lvs=True).read_text())
    xload = [c for c in net["pa_ab"]["cards"] if c[0] == "xload"][0]
    assert net["pa_ab_load"]["pins"][:2] == ("rfout", "col") and xload[1:3] == ("col", "rfout")   # miswired
    schematic.write(cs, "pa_ab", root, composites=True)           # the views step follows the swap
    net = blockwise(schematic.netlist(root / "pa_ab" / "pa_ab.sch", tmp_path / "r2", lvs=True).read_text())
    xload = [c for c in net["pa_ab"]["cards"] if c[0] == "xload"][0]
    assert xload[1:3] == ("rfout", "col")


def test_committed_views_are_the_writers():
    """The views in blocks/ against what the writer gives for the design in build/. Without
    build/<block>/design.json this fails (it never skips); CI runs it after the analysis."""
    recs = blocks.load_designs("pa_ab")
    assert schematic.check_views(blocks.circuits("pa_ab", recs), "pa_ab") == []
