"""The port mechanism (agrelle.layout.ports): landing one block's port on another's, from the venv."""
from __future__ import annotations

import klayout.db as db
import pytest

from agrelle.layout import LayoutError
from agrelle.layout.ports import Port, onto, orient_in


def port(**kw):
    p = dict(name="P", net="N", layer="TopMetal2", point=(0.0, 0.0), width=4.0, direction="w",
             box=(-1.0, -2.0, 1.0, 2.0))
    p.update(kw)
    return Port(**p)


def test_translation_lands_the_point():
    target = port(point=(50.0, 10.0), direction="e", box=(49.0, 8.0, 51.0, 12.0))
    child = port(point=(3.0, 1.0), direction="w", box=(2.0, -1.0, 4.0, 3.0))
    t = onto(child, target)
    assert not t.is_mirror()
    p = child.transformed(t)
    assert p.point == (50.0, 10.0) and p.direction == "w" and p.box == (49.0, 8.0, 51.0, 12.0)


def test_mirrored_landing_flips_north_and_south():
    target = port(point=(10.0, -4.0), direction="e", box=(8.0, -8.0, 12.0, 0.0))
    child = port(point=(1.4, 4.0), direction="w", box=(-0.6, 0.0, 3.4, 8.0))
    t = onto(child, target, mirror=True)
    assert t.is_mirror()
    p = child.transformed(t)
    assert p.point == (10.0, -4.0) and p.box == (8.0, -8.0, 12.0, 0.0)
    up = port(direction="n").transformed(t)
    assert up.direction == "s"
    assert orient_in(t, "r180") == "mx" and orient_in(t, "n") == "my" and orient_in(db.DTrans(), "my") == "my"


@pytest.mark.parametrize("change, why", [
    (dict(direction="e"), "leaves e"),
    (dict(layer="TopMetal1"), "TopMetal1 onto TopMetal2"),
    (dict(box=(10.0, 10.0, 12.0, 12.0)), "do not overlap"),
])
def test_a_port_that_does_not_meet_is_refused(change, why):
    target = port(direction="e")
    with pytest.raises(LayoutError, match=why):
        onto(port(**change), target)


def test_direction_must_be_a_side():
    with pytest.raises(LayoutError):
        port(direction="up")


def test_block_transform_with_a_turn_is_refused():
    with pytest.raises(LayoutError, match="rotation"):
        orient_in(db.DTrans(1, False, db.DVector(0, 0)), "n")
