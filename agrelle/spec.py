"""The specification table (spec/table.json) and a parser for the brief's own words.

The table is the project's single copy of the Agrelle product brief's section
"Specification"; tests/test_spec_table.py parses the section (copied by command
into tests/fixtures/brief/) with parse_brief_rows() and fails on any difference.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from .paths import REPO

TABLE = REPO / "spec" / "table.json"

_OPS = [("≥", ">="), ("≤", "<="), (">=", ">="), ("<=", "<="), (">", ">"), ("<", "<"), (" below ", "<")]
_NUM = re.compile(r"^\s*([−\-+]?\d+(?:\.\d+)?)\s*(%|dBm|dB|ns|GHz|V)?")


@dataclass(frozen=True)
class Term:
    name: str
    sense: str
    limit: float


@dataclass(frozen=True)
class Row:
    id: str
    klass: str
    text: str
    quantity: str
    sense: str
    limit: float
    unit: str
    bench: str
    terms: tuple[Term, ...] = field(default_factory=tuple)
    limit_text: str | None = None

    def judge_terms(self) -> tuple[Term, ...]:
        return self.terms or (Term("value", self.sense, self.limit),)


def load_table(path: Path = TABLE) -> dict:
    data = json.loads(Path(path).read_text())
    if "rows" not in data or "corners" not in data:
        raise ValueError(f"{path}: no rows or corners")
    return data


def rows(path: Path = TABLE) -> list[Row]:
    out = []
    for r in load_table(path)["rows"]:
        terms = tuple(Term(t["name"], t["sense"], float(t["limit"])) for t in r.get("terms", []))
        out.append(Row(r["id"], r["class"], r["text"], r["quantity"], r["sense"], float(r["limit"]),
                       r["unit"], r["bench"], terms, r.get("limit_text")))
    return out


def row(rid: str) -> Row:
    for r in rows():
        if r.id == rid:
            return r
    raise KeyError(rid)


def corners(path: Path = TABLE) -> list[dict]:
    return load_table(path)["corners"]


def passes(value: float, sense: str, limit: float) -> bool:
    """True when value meets `sense limit`. A NaN or None never passes."""
    if value is None or value != value:
        return False
    if sense == ">=":
        return value >= limit
    if sense == "<=":
        return value <= limit
    if sense == ">":
        return value > limit
    if sense == "<":
        return value < limit
    raise ValueError(f"unknown sense {sense!r}")


def parse_brief_rows(text: str) -> list[dict]:
    """Parse the brief's "Specification" section into rows: class, text, quantity, sense, limit, unit.

    A row whose limit is words (e.g. "below the kit's stated breakdown") gets limit None and limit_text.
    Raises ValueError on a bullet it cannot read.
    """
    out, klass = [], None
    for line in text.splitlines():
        s = line.strip()
        if s.rstrip(":").lower() in ("binding", "stretch"):
            klass = s.rstrip(":").lower()
            continue
        if not s.startswith("- "):
            continue
        if klass is None:
            raise ValueError(f"row before Binding/Stretch heading: {s!r}")
        body = s[2:]
        for tok, sense in _OPS:
            i = body.find(tok)
            if i > 0:
                qty = body[:i].strip()
                rest = body[i + len(tok):]
                m = _NUM.match(rest)
                if m:
                    lim = float(m.group(1).replace("−", "-"))
                    unit = m.group(2) or ""
                    out.append(dict(klass=klass, text=body, quantity=qty, sense=sense, limit=lim, unit=unit,
                                    limit_text=None))
                else:
                    out.append(dict(klass=klass, text=body, quantity=qty, sense=sense, limit=None, unit=None,
                                    limit_text=rest.strip().rstrip(".")))
                break
        else:
            raise ValueError(f"cannot read specification row {body!r}")
    return out


_BAND = re.compile(r"^\s*(\d+(?:\.\d+)?)\s*to\s*(\d+(?:\.\d+)?)\s*GHz\s*$")


def conditions(path: Path | None = None) -> dict:
    """The benches' conditions read from the specification table: f0 (Hz, "frequency_ghz": every row is
    at it) and the band over which k is judged (Hz, the k row's "over", e.g. "1 to 100 GHz").
    Raises ValueError when either is missing or cannot be read."""
    t = load_table(path or TABLE)
    f = t.get("frequency_ghz")
    if not isinstance(f, (int, float)) or not f > 0:
        raise ValueError(f"specification table: frequency_ghz {f!r} is not a positive number")
    ks = [r for r in t["rows"] if r["id"] == "k"]
    if len(ks) != 1:
        raise ValueError("specification table: no single row 'k'")
    m = _BAND.match(str(ks[0].get("over", "")))
    if not m:
        raise ValueError(f"specification table: k row's band {ks[0].get('over')!r} is not 'A to B GHz'")
    lo, hi = float(m.group(1)) * 1e9, float(m.group(2)) * 1e9
    if not 0 < lo < hi:
        raise ValueError(f"specification table: k band {lo:g} to {hi:g} Hz")
    return {"f0": float(f) * 1e9, "k_band": (lo, hi)}
