"""Typed design records: each block's design is a dataclass read from and written to its design
file (build/<block>/design.json). A misspelt, missing or extra key, or a value of the wrong type,
fails at load with its name (DesignError). The flow loads the records and hands them down to the
topology, schematic, layout and post-layout code; nothing fetches a design back up.

Pure Python (no numpy, no klayout): the layout generators import it inside `klayout -zz`.

Shared field types (lengths in um, as the kit's PCells and LVS take them):
  Cap(w, l)                   cap_cmim plate
  Res(w, l, b)                rppd body width, length, bends
  Coil(turns, width, spacing, inner)   one of our TopMetal2 spirals (agrelle.spiral.Spiral)
"""
from __future__ import annotations

import dataclasses
import json
import types
import typing
from pathlib import Path


class DesignError(ValueError):
    """A design file or record that cannot be read as its block's typed record."""


@dataclasses.dataclass(frozen=True)
class Cap:
    w: float
    l: float


@dataclasses.dataclass(frozen=True)
class Res:
    w: float
    l: float
    b: int


@dataclasses.dataclass(frozen=True)
class Coil:
    turns: float
    width: float
    spacing: float
    inner: float


def _check(tp, v, where: str):
    """v converted to type tp (dataclass, float, int, str, bool, Optional[...]); raises DesignError."""
    origin = typing.get_origin(tp)
    if origin in (typing.Union, types.UnionType):
        args = typing.get_args(tp)
        if v is None and type(None) in args:
            return None
        inner = [a for a in args if a is not type(None)]
        if len(inner) != 1:
            raise DesignError(f"{where}: unsupported type {tp}")
        return _check(inner[0], v, where)
    if dataclasses.is_dataclass(tp):
        return from_dict(tp, v, where)
    if origin is dict:
        kt, vt = typing.get_args(tp)
        if not isinstance(v, dict):
            raise DesignError(f"{where}: expected a mapping, got {type(v).__name__}")
        return {_check(kt, k, f"{where}.{k}"): _check(vt, x, f"{where}.{k}") for k, x in v.items()}
    if tp is float:
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise DesignError(f"{where}: expected a number, got {v!r}")
        if v != v or v in (float("inf"), float("-inf")):
            raise DesignError(f"{where}: {v!r} is not a finite number")
        return float(v)
    if tp is int:
        if isinstance(v, bool) or not (isinstance(v, int) or (isinstance(v, float) and v.is_integer())):
            raise DesignError(f"{where}: expected an integer, got {v!r}")
        return int(v)
    if tp is str:
        if not isinstance(v, str):
            raise DesignError(f"{where}: expected text, got {v!r}")
        return v
    if tp is bool:
        if not isinstance(v, bool):
            raise DesignError(f"{where}: expected true/false, got {v!r}")
        return v
    raise DesignError(f"{where}: unsupported field type {tp}")


def from_dict(cls, data, where: str = ""):
    """An instance of dataclass `cls` from `data`; every field must be present, nothing else."""
    where = where or cls.__name__
    if not isinstance(data, dict):
        raise DesignError(f"{where}: expected a mapping, got {type(data).__name__}")
    hints = typing.get_type_hints(cls)
    names = [f.name for f in dataclasses.fields(cls)]
    missing = [n for n in names if n not in data]
    extra = [k for k in data if k not in names]
    if missing or extra:
        parts = []
        if missing:
            parts.append("missing " + ", ".join(f"{where}.{n}" for n in missing))
        if extra:
            parts.append("unknown " + ", ".join(f"{where}.{k}" for k in extra))
        raise DesignError("; ".join(parts))
    return cls(**{n: _check(hints[n], data[n], f"{where}.{n}") for n in names})


def to_dict(rec) -> dict:
    return dataclasses.asdict(rec)


def load(cls, path: Path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file missing: {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise DesignError(f"{path}: not JSON ({e})") from e
    return from_dict(cls, data, f"{path.parent.name}")


def save(rec, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(to_dict(rec), indent=1, sort_keys=True) + "\n")
    return path
