"""The provisional design records the tests use (tests/cases/designs_provisional/<block>.json: values
typed in for tests, not a design the flow signs off), loaded as each block's typed record."""
from __future__ import annotations

from agrelle import blocks, design, post
from agrelle.paths import REPO

CASES = REPO / "tests" / "cases" / "designs_provisional"
TOP = "pa_ab"


def provisional(top: str = TOP) -> dict:
    return {n: design.load(blocks.design_class(n), CASES / f"{n}.json") for n in blocks.under(top)}


def circuits(top: str = TOP) -> dict:
    return blocks.circuits(top, provisional(top))


def top_tree(top: str = TOP) -> post.Top:
    return post.Top(top, circuits(top))
