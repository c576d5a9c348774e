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


def decimals_for(limit: float) -> int:
    """Decimals to print a figure whose convergence limit is `limit`: the printed precision must be
    coarser than what a converged run may still move it by (0.05 -> 1 decimal, 0.5 -> 0)."""
    import math
    if not limit > 0:
        raise VerdictError(f"convergence limit {limit!r}")
    return max(0, math.ceil(-math.log10(limit) - 1e-12) - 1)


def converged(rec: dict) -> bool:
    """False when the record says its run did not converge (a large-signal figure whose re-runs with a
    tighter tolerance, more periods or half the time step moved it past its limit): such a figure
    never meets its row. Records without the key (small-signal, analysis) are not judged on it."""
    return rec.get("converged", True) is not False


def failing_terms(rec: dict, row: spec.Row) -> list[tuple[str, float]]:
    """(term, value) of every term of `row` that `rec` does not meet; every term when the figure did
    not converge."""
    if not converged(rec):
        return [(t.name, None if term_value(rec, t) is None else float(term_value(rec, t)))
                for t in row.judge_terms()]
    out = []
    for t in row.judge_terms():
        v = term_value(rec, t)
        x = None if v is None else float(v)
        if not spec.passes(x, t.sense, t.limit):
            out.append((t.name, x))
    return out


def judge(rec: dict, row: spec.Row) -> str:
    """'meets', 'misses' or 'not converged' (never met)."""
    if not converged(rec):
        return "not converged"
    return "misses" if failing_terms(rec, row) else "meets"
