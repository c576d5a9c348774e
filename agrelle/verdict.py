"""The one verdict of a figure against its specification row, used by the flow (figure records),
the specification check (agrelle.check) and the datasheet (agrelle.datasheet).

A row with terms (k: K_min and delta_max) meets only when every term does. A record that lacks a
term its row judges cannot be judged: VerdictError (never a pass, never a miss). A NaN or missing
value never passes (agrelle.spec.passes).
"""
from __future__ import annotations

from . import spec


class VerdictError(RuntimeError):
    """A figure record, figure file or table that cannot be read or judged: never a pass."""


def term_value(rec: dict, term: spec.Term):
    if term.name == "value":
        if "value" not in rec:
            raise VerdictError(f"figure for row {rec.get('row')} at {rec.get('corner')} has no value")
        return rec["value"]
    terms = rec.get("terms") or {}
    if term.name not in terms:
        raise VerdictError(f"figure for row {rec.get('row')} at {rec.get('corner')} ({rec.get('view')}) "
                           f"lacks term {term.name}")
    return terms[term.name]


def failing_terms(rec: dict, row: spec.Row) -> list[tuple[str, float]]:
    """(term, value) of every term of `row` that `rec` does not meet."""
    out = []
    for t in row.judge_terms():
        v = term_value(rec, t)
        x = None if v is None else float(v)
        if not spec.passes(x, t.sense, t.limit):
            out.append((t.name, x))
    return out


def judge(rec: dict, row: spec.Row) -> str:
    """'meets' or 'misses'."""
    return "misses" if failing_terms(rec, row) else "meets"
