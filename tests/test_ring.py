"""Substrate-ring rule (agrelle.signoff.ring) on small layouts built here with
klayout.db: no kit, no KLayout application."""
from __future__ import annotations

import klayout.db as db
import pytest

from agrelle.layout import geom
from agrelle.layout.geom import dbox, rect
from agrelle.signoff import ring as rr

W, SP, PSD = 0.50, 0.20, 0.20          # ring width, TRANS-to-ring space, pSD overhang


def new():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly, ly.create_cell("TOP")


def device(cell, x, y, w=10.0, h=5.0) -> db.DBox:
    """An npn marker as the kit's decks see it: TRANS box with an EmWind inside."""
    t = rect(cell, "TRANS", dbox(x, y, x + w, y + h))
    cx, cy = x + w / 2, y + h / 2
    rect(cell, "EmWind", dbox(cx - 0.035, cy - 0.45, cx + 0.035, cy + 0.45))
    return t


def _sides(inner: db.DBox, width: float) -> dict[str, db.DBox]:
    o = inner.enlarged(width, width)
    return {"left": db.DBox(o.left, inner.bottom, inner.left, inner.top),
            "right": db.DBox(inner.right, inner.bottom, o.right, inner.top),
            "bottom": db.DBox(o.left, o.bottom, o.right, inner.bottom),
            "top": db.DBox(o.left, inner.top, o.right, o.top)}


def _cut(b: db.DBox, side: str, length: float) -> list[db.DBox]:
    """Band b with a stretch `length` long removed from its middle."""
    if side in ("left", "right"):
        m = (b.bottom + b.top) / 2
        return [dbox(b.left, b.bottom, b.right, m - length / 2), dbox(b.left, m + length / 2, b.right, b.top)]
    m = (b.left + b.right) / 2
    return [dbox(b.left, b.bottom, m - length / 2, b.top), dbox(m + length / 2, b.bottom, b.right, b.top)]


def ring(cell, trans: db.DBox, width=W, space=SP, gap: tuple[str, str] | None = None,
         gap_len=1.0, label="GND"):
    """p-tap ring drawn as four bands per layer (Activ, pSD, Metal1) plus Cont
    rows; `gap` = (layer, side) leaves a `gap_len` stretch of that layer out."""
    inner = trans.enlarged(space, space)
    for lay, inn, wid in (("Activ", inner, width), ("Metal1", inner, width),
                          ("pSD", inner.enlarged(-PSD, -PSD), width + 2 * PSD)):
        for side, b in _sides(inn, wid).items():
            parts = _cut(b, side, gap_len) if gap == (lay, side) else [b]
            for p in parts:
                rect(cell, lay, p)
    for side, b in _sides(inner, width).items():
        parts = _cut(b, side, gap_len) if gap == ("Cont", side) else [b]
        for p in parts:
            geom.cut_array(cell, "Cont", p, 0.16, 0.18, 0.07)
    if label:
        left = _sides(inner, width)["left"]
        geom.pin(cell, "Metal1", label, dbox(left.left, left.bottom + 0.5, left.right, left.bottom + 1.5))
    return inner


def run(ly, top, **kw):
    return rr.check_layout(ly, top, rr.RingLimits(**kw))


def one(ly, top):
    res = run(ly, top)
    assert len(res) == 1
    return res[0]


def test_good_ring_passes():
    ly, top = new()
    ring(top, device(top, 0, 0))
    d = one(ly, top)
    assert d.ok, d.violations


def test_no_ring_fails():
    ly, top = new()
    device(top, 0, 0)
    d = one(ly, top)
    assert not d.ok
    assert any("no closed p-tap ring" in v and "ring missing" in v for v in d.violations)


@pytest.mark.parametrize("layer,side", [("Activ", "bottom"), ("pSD", "left"), ("Cont", "top"),
                                        ("Metal1", "right")])
def test_gap_in_one_side_fails(layer, side):
    ly, top = new()
    # Cont gap 3 um (> the 2 um limit); other layers 1 um
    ring(top, device(top, 0, 0), gap=(layer, side), gap_len=3.0 if layer == "Cont" else 1.0)
    d = one(ly, top)
    assert not d.ok, f"gap in {layer} on {side} passed"
    text = " | ".join(d.violations)
    assert f"{side} side" in text, text
    for other in {"left", "right", "bottom", "top"} - {side}:
        assert f"{other} side" not in text, text
    if layer in ("Activ", "pSD"):
        assert f"{layer} is open" in text, text
    elif layer == "Cont":
        assert "without Cont" in text, text
    else:
        assert "Metal1 over the ring is not closed" in text, text


def test_side_without_any_cont_fails():
    ly, top = new()
    ring(top, device(top, 0, 0), gap=("Cont", "left"), gap_len=6.0)   # whole left side
    d = one(ly, top)
    assert any("no Cont on the left side" in v for v in d.violations), d.violations


def test_ring_narrower_than_limit_fails():
    ly, top = new()
    ring(top, device(top, 0, 0), width=W - 0.005)
    d = one(ly, top)
    assert any("ring width 0.495" in v for v in d.violations), d.violations


def test_ring_exactly_at_width_limit_passes():
    ly, top = new()
    ring(top, device(top, 0, 0), width=W)
    assert one(ly, top).ok


def test_ring_too_close_fails_and_at_limit_passes():
    ly, top = new()
    ring(top, device(top, 0, 0), space=SP - 0.005)          # one 5 nm grid step inside
    d = one(ly, top)
    assert any("ring 0.195 um from TRANS" in v for v in d.violations), d.violations
    ly, top = new()
    ring(top, device(top, 0, 0), space=SP)
    assert one(ly, top).ok


def test_ring_not_on_ground_net_fails():
    ly, top = new()
    ring(top, device(top, 0, 0), label="VSS")
    d = one(ly, top)
    assert any("not on net GND" in v and "VSS" in v for v in d.violations), d.violations


def test_ring_reaching_ground_label_through_vias_passes():
    ly, top = new()
    inner = ring(top, device(top, 0, 0), label=None)
    pad = dbox(inner.left - W, inner.bottom, inner.left, inner.bottom + 1.0)
    geom.via_stack(top, pad, "Metal1", "Metal3")
    geom.pin(top, "Metal3", "GND", pad)
    assert one(ly, top).ok


def test_two_devices_only_the_one_without_ring_is_named():
    ly, top = new()
    qa, qb = ly.create_cell("QA"), ly.create_cell("QB")
    ring(qa, device(qa, 0, 0), label=None)
    device(qb, 0, 0)
    top.insert(db.DCellInstArray(qa.cell_index(), db.DTrans(db.DVector(0, 0))))
    top.insert(db.DCellInstArray(qb.cell_index(), db.DTrans(db.DVector(30, 0))))
    # GND label at the top level on QA's ring Metal1
    geom.pin(top, "Metal1", "GND", dbox(-0.7, 1.0, -0.2, 2.0))
    res = run(ly, top)
    assert len(res) == 2
    bad = rr.violations(res)
    assert list(bad) == ["TOP/QB @(35.0,2.5)"], bad
    assert next(d for d in res if d.name.startswith("TOP/QA")).ok


def test_nwell_over_device_fails():
    ly, top = new()
    t = device(top, 0, 0)
    ring(top, t)
    rect(top, "NWell", t)
    assert any("NWell over the device" in v for v in one(ly, top).violations)


def test_missing_gds_raises(tmp_path):
    with pytest.raises(rr.RingCheckError):
        rr.check(tmp_path / "none.gds")


def ring_uneven(cell, trans: db.DBox, widths: dict, spaces: dict):
    """A p-tap ring whose four sides have their own widths and spaces to TRANS (sides not named: W, SP)."""
    sp = {k: spaces.get(k, SP) for k in ("left", "right", "bottom", "top")}
    wd = {k: widths.get(k, W) for k in ("left", "right", "bottom", "top")}
    inner = db.DBox(trans.left - sp["left"], trans.bottom - sp["bottom"], trans.right + sp["right"],
                    trans.top + sp["top"])
    outer = db.DBox(inner.left - wd["left"], inner.bottom - wd["bottom"], inner.right + wd["right"],
                    inner.top + wd["top"])
    bands = {"left": db.DBox(outer.left, inner.bottom, inner.left, inner.top),
             "right": db.DBox(inner.right, inner.bottom, outer.right, inner.top),
             "bottom": db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
             "top": db.DBox(outer.left, inner.top, outer.right, outer.top)}
    for b in bands.values():
        rect(cell, "Activ", b)
        rect(cell, "Metal1", b)
        rect(cell, "pSD", b.enlarged(PSD, PSD))
        geom.cut_array(cell, "Cont", b, 0.16, 0.18, 0.07)
    left = bands["left"]
    geom.pin(cell, "Metal1", "GND", dbox(left.left, left.bottom + 0.5, left.right, left.bottom + 1.5))


@pytest.mark.parametrize("a,b", [("left", "right"), ("right", "left"), ("bottom", "top"), ("top", "bottom")])
def test_least_ring_width_is_reported(a, b):
    """Two sides narrower than the limit by one and by two 5 nm grid steps: the least width is the one
    reported, whichever side holds it; one side one step narrow alone fails too."""
    ly, top = new()
    ring_uneven(top, device(top, 0, 0), {a: W - 0.005, b: W - 0.010}, {})
    d = one(ly, top)
    assert any(v.startswith("ring width 0.49 um") for v in d.violations), d.violations
    ly, top = new()
    ring_uneven(top, device(top, 0, 0), {a: W - 0.005, b: W + 0.5}, {})
    d = one(ly, top)
    assert any(v.startswith("ring width 0.495 um") for v in d.violations), d.violations
    ly, top = new()
    ring_uneven(top, device(top, 0, 0), {a: W, b: W + 0.5}, {})
    assert one(ly, top).ok


@pytest.mark.parametrize("a,b", [("left", "right"), ("right", "left"), ("bottom", "top"), ("top", "bottom")])
def test_least_ring_spacing_is_reported(a, b):
    ly, top = new()
    ring_uneven(top, device(top, 0, 0), {}, {a: SP - 0.005, b: SP - 0.010})
    d = one(ly, top)
    assert any("ring 0.19 um from TRANS" in v for v in d.violations), d.violations
    ly, top = new()
    ring_uneven(top, device(top, 0, 0), {}, {a: SP - 0.005, b: SP + 0.5})
    d = one(ly, top)
    assert any("ring 0.195 um from TRANS" in v for v in d.violations), d.violations
    ly, top = new()
    ring_uneven(top, device(top, 0, 0), {}, {a: SP, b: SP + 0.5})
    assert one(ly, top).ok
