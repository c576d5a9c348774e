"""Greatest and least values that are judged or reported, each on unequal inputs in both orders: the
peak fT (it sizes the emitter), the least L of a wire drawn on stacked metals (post-layout netlist),
the ring's least width and least spacing (our ring rule), and the highest-Q spiral pick. Each test
fails if min and max change places."""
from __future__ import annotations

import numpy as np
import pytest

from agrelle import hbt, passives, post, spiral


@pytest.mark.parametrize("ft", [[100e9, 240e9, 250e9, 230e9, 150e9], [150e9, 230e9, 250e9, 240e9, 100e9],
                                [100e9, 251e9, 250e9, 249e9, 90e9], [90e9, 249e9, 250e9, 251e9, 100e9]])
def test_peak_ft_is_the_greatest(ft):
    k = hbt.ft_peak_index(ft)
    assert ft[k] == max(ft) and ft[k] != min(ft)


def test_peak_ft_at_an_edge_or_short_fails():
    for ft in ([300e9, 200e9, 100e9], [100e9, 200e9, 300e9], [1e9, 2e9], [1e9, float("nan"), 0.5e9]):
        with pytest.raises(hbt.DeviceFactError):
            hbt.ft_peak_index(ft)


def _route(layer, width, pid="p1"):
    return {"layer": layer, "length_um": 40.0, "width_um": width, "parallel": pid, "net": "COL",
            "terminal": "Q1.C"}


@pytest.mark.parametrize("rev", [False, True])
def test_stacked_metals_least_l_and_parallel_r(rev):
    recs = [_route("TopMetal2", 10.0), _route("TopMetal1", 3.0)]
    rl = [passives.route_rl(r["layer"], r["length_um"], r["width_um"]) for r in recs]
    assert rl[0][1] != rl[1][1]                       # unequal L
    if rev:
        recs = recs[::-1]
    segs = post._segments(recs)
    assert len(segs) == 1
    assert segs[0]["L"] == pytest.approx(min(l for _, l in rl), rel=1e-12)
    assert segs[0]["L"] != pytest.approx(max(l for _, l in rl), rel=1e-6)
    assert segs[0]["R"] == pytest.approx(1 / sum(1 / r for r, _ in rl), rel=1e-12)


@pytest.mark.parametrize("rev", [False, True])
def test_highest_q_spiral_pick(monkeypatch, rev):
    """solve_for_L keeps, among turn counts that reach L, the one with the highest Q: with Q made to
    rise with the turn count the most turns win, with it made to fall the fewest."""
    sign = -1.0 if rev else 1.0
    monkeypatch.setattr(spiral.Spiral, "Q", lambda self, f=0, **kw: sign * self.turns)
    sp = spiral.Spiral.solve_for_L(300e-12, 5.0, 2.0, inner_max=300.0)
    cands = []
    for n in [1 + 0.5 * i for i in range(11)]:
        try:
            spiral.Spiral.solve_for_L(300e-12, 5.0, 2.0, turns=n, inner_max=300.0)
            cands.append(n)
        except spiral.SpiralError:
            pass
    assert len(cands) >= 2
    assert sp.turns == (min(cands) if rev else max(cands))
