"""Pin orders in every deck come from the subcircuit line, never typed: the analysis decks and the
back-annotation decks follow a subcircuit line whose ports were swapped in a copy, or fail naming the
pin. (The benches' decks: tests/test_benches.py.)"""
import dataclasses

import pytest

from agrelle import backannotate, blocks, circuit
from blocks.pa_ab import analysis as top_an
from designs import circuits, provisional, top_tree


def test_instance_follows_the_subcircuit_line():
    text = ".subckt amp IN OUT\n+ VDD GND\nR1 IN OUT 1\n.ends\n"
    assert circuit.instance("X1", "amp", {"GND": "0", "OUT": "o", "IN": "i", "VDD": "v"}, text) == "X1 i o v 0 amp"
    swapped = text.replace(".subckt amp IN OUT", ".subckt amp OUT IN")
    assert circuit.instance("X1", "amp", {"GND": "0", "OUT": "o", "IN": "i", "VDD": "v"}, swapped) == "X1 o i v 0 amp"


@pytest.mark.parametrize("nodes,msg", [
    ({"IN": "i", "OUT": "o", "VDD": "v"}, "GND"),                         # a pin with no node
    ({"IN": "i", "OUT": "o", "VDD": "v", "GND": "0", "SUB": "0"}, "SUB"),  # a node for a pin it lacks
])
def test_instance_names_the_pin_it_cannot_place(nodes, msg):
    text = ".subckt amp IN OUT VDD GND\n.ends\n"
    with pytest.raises(circuit.CircuitError, match=msg):
        circuit.instance("X1", "amp", nodes, text)
    with pytest.raises(circuit.CircuitError, match="2 subcircuit lines"):
        circuit.instance("X1", "amp", nodes, text + text)


def _swap_subckt(text: str, name: str, a: str, b: str) -> str:
    out = []
    for line in text.splitlines():
        t = line.split()
        if t and t[0] == ".subckt" and t[1] == name:
            i, j = t.index(a), t.index(b)
            t[i], t[j] = t[j], t[i]
            line = " ".join(t)
        out.append(line)
    return "\n".join(out) + "\n"


def test_analysis_instance_lines_follow_a_swapped_child(monkeypatch):
    cs = circuits()
    net = circuit.netlist(cs, "pa_ab", "sim")
    lines = top_an._inst_lines(net, skip=("XIN",))
    sw = _swap_subckt(net, "pa_ab_load", "COL", "RFOUT")
    lines_sw = top_an._inst_lines(sw, skip=("XIN",))
    xl = [l for l in lines.splitlines() if l.startswith("XLOAD")][0].split()
    xl_sw = [l for l in lines_sw.splitlines() if l.startswith("XLOAD")][0].split()
    assert xl[1:3] == ["col", "rfout"] and xl_sw[1:3] == ["rfout", "col"]


def test_zin_and_mirror_runs_are_the_same_with_a_swapped_child(monkeypatch, tmp_path):
    """The Zin AC run and the mirror DC run on the netlist with COL and RFOUT swapped in pa_ab_load's
    subcircuit line (body unchanged, so the block is the same circuit): the same numbers."""
    recs = provisional()
    cs = circuits()
    z0 = top_an.zin_at_min(cs, recs["pa_ab"], tmp_path / "z0")
    i0 = top_an.mirror_icq(cs, recs["pa_ab"], recs["pa_ab"].ibias, tmp_path / "i0")
    real = circuit.netlist
    monkeypatch.setattr(circuit, "netlist", lambda *a, **k: _swap_subckt(real(*a, **k), "pa_ab_load", "COL", "RFOUT"))
    z1 = top_an.zin_at_min(cs, recs["pa_ab"], tmp_path / "z1")
    i1 = top_an.mirror_icq(cs, recs["pa_ab"], recs["pa_ab"].ibias, tmp_path / "i1")
    assert z1 == pytest.approx(z0, rel=1e-9) and i1 == pytest.approx(i0, rel=1e-9)
    # and a subcircuit line that lost a pin fails, naming it
    monkeypatch.setattr(circuit, "netlist", lambda *a, **k: real(*a, **k).replace(
        ".subckt pa_ab_load COL RFOUT VCC GND", ".subckt pa_ab_load COL RFOUT VCC"))
    with pytest.raises(circuit.CircuitError, match="GND"):
        top_an.zin_at_min(cs, recs["pa_ab"], tmp_path / "z2")


def test_backannotation_deck_follows_the_top_subcircuit_line(tmp_path):
    top = top_tree()
    roles = blocks.desc("pa_ab")["benches"]["sparam"]["pins"]
    _, text = backannotate.parasitic_dut(top, {"routes": [], "caps": []}, tmp_path, "d")
    x1 = backannotate._x1(top, text, roles)
    assert x1 == "X1 in out vcc ib 0 pa_ab"
    sw = _swap_subckt(text, "pa_ab", "RFIN", "VCC")
    assert backannotate._x1(top, sw, roles) == "X1 vcc out in ib 0 pa_ab"
    with pytest.raises(backannotate.BackannotateError, match="IBIAS"):
        backannotate._x1(top, text, {k: v for k, v in roles.items() if k != "ibias"})
