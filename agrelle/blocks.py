"""The block registry: every folder under blocks/ with a description (block.json) is a block, and
this is the only place that finds them. Nothing in the shared package names a block.

A block's folder holds what is its own:
  block.json     the description the flow reads (below)
  design.py      its typed design record (class Design, agrelle.design)
  analysis.py    its hand analysis (design equations and sizing; a top block's analysis runs its
                 children's in order and returns every record)
  topology.py    leaf blocks: devices, nets and pins, sized from the design record
  layout.py      its layout generator (floorplan, drawing, routing; placed by its children's ports)
  <block>.sch, <block>.sym   xschem views; notes.md; faults/*.patch

block.json keys (all required; an unknown key fails):
  block       the folder's name
  what        one line on what it is
  pins        pins in subcircuit order
  substrate   the net the substrate terminals of its devices take
  children    [{"inst", "block", "nets": {child pin: net}}], empty for a leaf
  rows        ids of the specification rows (spec/table.json) the block is held against
  benches     {bench name: {"pins": {bench role: pin}, "supplies": {role: design field},
               "probes": {role: net}}}: how the specification's benches drive the block
  corners     the corners its figures are judged at (must be the specification table's)
  views       the views it has, among schematic, layout, pre, post
  steps       the make steps that run on it as a unit (make <step> BLOCK=<block>)
  faults      [{"name", "patch" (under faults/), "check" (lvs, drc, ring or row:<id>[,<id>]),
               "expect" (fail or pass), "why", "also_pass" (checks that must still pass),
               "says" (text the failing check must print; {top} stands for the block it runs on),
               and optionally "tops" (the top blocks it runs on; default every one holding it)}];
               each is run on every block with the faults step that holds this block (and, for a
               sign-off check, that has the layout to check: faults_for)
Optional key:
  sized_by    {child block: top block}: children whose design record another top's analysis sizes
              (a block under several tops has one owner); this top's analysis takes those records
              from the owner's design files and must not change them (agrelle.flow analysis)
"""
from __future__ import annotations

import functools
import importlib
import json
import sys
from pathlib import Path

from . import circuit, design as _design
from .paths import BUILD, REPO

BLOCKS = REPO / "blocks"
KEYS = ("block", "what", "pins", "substrate", "children", "rows", "benches", "corners", "views", "steps",
        "faults")
OPTIONAL = ("sized_by",)
VIEWS = ("schematic", "layout", "pre", "post")
STEPS = ("analysis", "netlist", "sim", "layout", "drc", "lvs", "ring", "pex", "post", "faults")
CHECKS = ("lvs", "drc", "ring")


class BlockError(ValueError):
    pass


def names() -> list[str]:
    return sorted(p.parent.name for p in BLOCKS.glob("*/block.json"))


def tops() -> list[str]:
    """Blocks that are no other block's child."""
    kids = {c["block"] for n in names() for c in desc(n)["children"]}
    return [n for n in names() if n not in kids]


@functools.lru_cache(maxsize=None)
def desc(name: str) -> dict:
    """The validated description of block `name`."""
    p = BLOCKS / name / "block.json"
    if not p.is_file():
        raise BlockError(f"no block {name!r} (no {p.relative_to(REPO)}); blocks: {', '.join(names())}")
    try:
        d = json.loads(p.read_text())
    except json.JSONDecodeError as e:
        raise BlockError(f"{p}: not JSON ({e})") from e
    validate(d, name)
    return d


def validate(d: dict, name: str) -> None:
    where = f"blocks/{name}/block.json"
    missing = [k for k in KEYS if k not in d]
    extra = [k for k in d if k not in KEYS and k not in OPTIONAL and not k.startswith("_")]
    if missing or extra:
        raise BlockError(f"{where}: missing {missing}, unknown {extra}")
    if d["block"] != name:
        raise BlockError(f"{where}: names itself {d['block']!r}")
    if not d["pins"] or len(set(d["pins"])) != len(d["pins"]):
        raise BlockError(f"{where}: pins {d['pins']}")
    for c in d["children"]:
        if set(c) != {"inst", "block", "nets"}:
            raise BlockError(f"{where}: child {c} needs exactly inst, block, nets")
    bad = [v for v in d["views"] if v not in VIEWS]
    if bad:
        raise BlockError(f"{where}: unknown views {bad} (known: {VIEWS})")
    bad = [s for s in d["steps"] if s not in STEPS]
    if bad:
        raise BlockError(f"{where}: unknown steps {bad} (known: {STEPS})")
    for bname, b in d["benches"].items():
        if set(b) - {"pins", "supplies", "probes"} or "pins" not in b:
            raise BlockError(f"{where}: bench {bname} needs pins (and may have supplies, probes): {sorted(b)}")
        bad = [p for p in b["pins"].values() if p not in d["pins"]]
        if bad:
            raise BlockError(f"{where}: bench {bname} maps to pins {bad} the block does not have")
    for child, owner in (d.get("sized_by") or {}).items():
        if child not in {c["block"] for c in d["children"]}:
            raise BlockError(f"{where}: sized_by names {child}, which is not a child")
        if owner == name:
            raise BlockError(f"{where}: sized_by names the block itself as the owner of {child}")
    for f in d["faults"]:
        need = {"name", "patch", "check", "expect", "why", "also_pass", "says"}
        if not need <= set(f) or set(f) - need - {"tops"}:
            raise BlockError(f"{where}: fault {f.get('name')} needs exactly {sorted(need)} (and may have tops)")
        if f["expect"] not in ("fail", "pass"):
            raise BlockError(f"{where}: fault {f['name']} expects {f['expect']!r}")
        if f["check"] not in CHECKS and not f["check"].startswith("row:"):
            raise BlockError(f"{where}: fault {f['name']} has unknown check {f['check']!r}")


def is_leaf(name: str) -> bool:
    return not desc(name)["children"]


def module(name: str, part: str):
    """blocks/<name>/<part>.py as a module (blocks.<name>.<part>)."""
    if str(REPO) not in sys.path:
        sys.path.insert(0, str(REPO))
    desc(name)
    try:
        return importlib.import_module(f"blocks.{name}.{part}")
    except ModuleNotFoundError as e:
        if e.name in (f"blocks.{name}.{part}",):
            raise BlockError(f"block {name} has no {part}.py") from None
        raise


def design_class(name: str):
    return module(name, "design").Design


def under(top: str) -> list[str]:
    """Blocks under top (itself included), children before parents, each once."""
    out: list[str] = []

    def walk(n, path):
        if n in path:
            raise BlockError(f"block {n} contains itself: {' -> '.join(path + [n])}")
        for c in desc(n)["children"]:
            walk(c["block"], path + [n])
        if n not in out:
            out.append(n)
    walk(top, [])
    return out


def design_path(name: str, build: Path | None = None) -> Path:
    return (build or BUILD) / name / "design.json"


def load_designs(top: str, build: Path | None = None) -> dict:
    """{block: typed design record} for top and every block under it, from build/<block>/design.json."""
    return {n: _design.load(design_class(n), design_path(n, build)) for n in under(top)}


def save_designs(records: dict, build: Path | None = None) -> list[Path]:
    out = []
    for n, rec in records.items():
        if not isinstance(rec, design_class(n)):
            raise BlockError(f"record for {n} is a {type(rec).__name__}, not blocks.{n}.design.Design")
        out.append(_design.save(rec, design_path(n, build)))
    return out


def build_circuit(name: str, records: dict) -> circuit.Block:
    """The circuit of one block from its design record: a leaf's topology, or a composite's children."""
    d = desc(name)
    if d["children"]:
        b = circuit.Block(name, tuple(d["pins"]), d["substrate"],
                          insts=[circuit.Inst(c["inst"], c["block"], dict(c["nets"])) for c in d["children"]])
    else:
        b = module(name, "topology").circuit(records[name], d)
        if b.name != name or tuple(b.pins) != tuple(d["pins"]) or b.substrate != d["substrate"]:
            raise BlockError(f"{name}: topology returns {b.name} {b.pins} on {b.substrate}, the description "
                             f"says {name} {d['pins']} on {d['substrate']}")
    b.check()
    return b


def circuits(top: str, records: dict) -> dict:
    """{block: circuit.Block} for top and everything under it."""
    return {n: build_circuit(n, records) for n in under(top)}


def holding(step: str) -> list[str]:
    """Blocks whose description lists `step`."""
    return [n for n in names() if step in desc(n)["steps"]]


def select(step: str, block: str | None) -> list[str]:
    """The blocks a make step runs on: BLOCK (if given; it must list the step) or every block that
    lists it."""
    if block:
        for b in block.split(","):
            if step not in desc(b)["steps"]:
                raise BlockError(f"block {b} has no step {step!r} (its description lists {desc(b)['steps']})")
        return block.split(",")
    return holding(step)


SIGNOFF_STEP = {"lvs": "lvs", "drc": "drc", "ring": "ring"}


def _fault_on(f: dict, top: str) -> dict:
    return dict(f, says=f["says"].replace("{top}", top))


def _faults_split(top: str) -> tuple[list, list]:
    """(faults that run on top, faults that would but need a layout top does not have), each as
    (owning block, fault); faults whose "tops" do not name top are in neither."""
    run, not_run = [], []
    for n in under(top):
        for f in desc(n)["faults"]:
            if "tops" in f and top not in f["tops"]:
                continue
            if f["check"] in SIGNOFF_STEP and SIGNOFF_STEP[f["check"]] not in desc(top)["steps"]:
                not_run.append((n, f))
            else:
                run.append((n, _fault_on(f, top)))
    return run, not_run


def faults_for(top: str) -> list[tuple[str, dict]]:
    """(owning block, fault) for every planted fault of top and the blocks under it that runs on top:
    its "tops" (if given) name top, and a sign-off check (lvs, drc, ring) runs only on a top whose
    steps list that check (a top with no layout yet: faults_not_run lists them)."""
    return _faults_split(top)[0]


def faults_not_run(top: str) -> list[tuple[str, dict]]:
    """(owning block, fault) of the faults under top that would run on it but cannot yet: their
    sign-off check needs a layout top does not have. The unmet list prints them."""
    return _faults_split(top)[1]


def sized_by(top: str) -> dict:
    """{child: owner top} of the children top takes from another top's analysis."""
    return dict(desc(top).get("sized_by") or {})


def analysis_order(names_: list[str]) -> list[str]:
    """Tops ordered so that each comes after the tops that size its shared children."""
    out: list[str] = []

    def visit(n, path):
        if n in out:
            return
        if n in path:
            raise BlockError(f"sized_by cycle: {' -> '.join(path + [n])}")
        for owner in sized_by(n).values():
            visit(owner, path + [n])
        out.append(n)
    for n in names_:
        visit(n, [])
    return [n for n in out if n in names_] + [n for n in names_ if n not in out]
