"""Circuits as blocks of devices and instances, and the netlists written from them.

A leaf block's topology (blocks/<block>/topology.py) returns a Block of devices (kinds from the
device table, agrelle.devices) with their nets and typed sizes taken from the block's design
record. A composite block is its description's children (blocks/<block>/block.json), each an
instance wired by pin name. netlist() writes the hierarchical SPICE text (simulation: kit models and
our spiral model subcircuits; LVS: kit devices) directly from these records; the xschem schematics
are a second, independent writer of the same circuit (agrelle.schematic), and the tests compare the
two.

Decks never type a pin order: instance() reads the pin order from the subcircuit line of the text
that defines the subcircuit and writes the nodes in that order from a map by pin name.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from . import devices


class CircuitError(ValueError):
    pass


@dataclass
class Dev:
    kind: str            # a key of agrelle.devices.KINDS
    name: str            # schematic name
    nets: dict           # terminal -> net; the kind's substrate terminal defaults to the block's substrate
    size: object         # typed size (int emitters, Res, Cap, Coil, Mos)


@dataclass
class Inst:
    name: str
    block: str
    nets: dict           # child pin -> net of this block


@dataclass
class Block:
    name: str
    pins: tuple
    substrate: str
    devs: list = field(default_factory=list)
    insts: list = field(default_factory=list)

    def nets_of(self, dv: Dev) -> tuple:
        """The device's nets in its kind's terminal order, the substrate terminal filled in."""
        k = devices.kind(dv.kind)
        unknown = set(dv.nets) - set(k.terminals)
        if unknown:
            raise CircuitError(f"{self.name}.{dv.name}: {dv.kind} has no terminal {sorted(unknown)}")
        out = []
        for t in k.terminals:
            if t in dv.nets:
                out.append(dv.nets[t])
            elif t == k.substrate:
                out.append(self.substrate)
            else:
                raise CircuitError(f"{self.name}.{dv.name}: terminal {t} of {dv.kind} is not connected")
        return tuple(out)

    def check(self) -> None:
        if len(set(self.pins)) != len(self.pins):
            raise CircuitError(f"{self.name}: a pin is named twice in {self.pins}")
        names = [d.name for d in self.devs] + [i.name for i in self.insts]
        if len(set(names)) != len(names):
            raise CircuitError(f"{self.name}: a device or instance name is used twice")
        used = set()
        for dv in self.devs:
            devices.kind(dv.kind).check_size(dv.size, f"{self.name}.{dv.name}")
            used |= set(self.nets_of(dv))
        for i in self.insts:
            used |= set(i.nets.values())
        missing = [p for p in self.pins if p not in used]
        if missing:
            raise CircuitError(f"{self.name}: pins {missing} connect to nothing")


def spiral_model(block: str, dev: str) -> str:
    """Name of our lumped model subcircuit for one spiral device."""
    return f"spiral_{block}_{dev}".lower()


def model_of(block: Block, dv: Dev) -> str | None:
    return spiral_model(block.name, dv.name) if dv.kind == "spiral" else None


def dev_line(block: Block, dv: Dev, mode: str) -> str:
    k = devices.kind(dv.kind)
    nets = block.nets_of(dv)
    if mode == "sim":
        return k.sim(dv.name, nets, dv.size, model_of(block, dv))
    if mode == "lvs":
        return k.lvs(dv.name, nets, dv.size)
    raise CircuitError(f"unknown netlist mode {mode!r}")


def inst_line(inst: Inst, child: Block) -> str:
    """An instance line of `child`, nodes in the child's pin order, from the instance's map by name."""
    extra = set(inst.nets) - set(child.pins)
    missing = [p for p in child.pins if p not in inst.nets]
    if extra or missing:
        raise CircuitError(f"instance {inst.name} of {child.name}: pins {sorted(extra)} unknown, "
                           f"{missing} not connected (the block's pins: {list(child.pins)})")
    return f"{inst.name} {' '.join(inst.nets[p] for p in child.pins)} {child.name}"


def order(blocks: dict, top: str) -> list[str]:
    """Block names under `top` (itself included), children before their parents, each once."""
    out: list[str] = []

    def walk(n, path):
        if n in path:
            raise CircuitError(f"block {n} contains itself: {' -> '.join(path + [n])}")
        if n not in blocks:
            raise CircuitError(f"block {n} is not built")
        for i in blocks[n].insts:
            walk(i.block, path + [n])
        if n not in out:
            out.append(n)
    walk(top, [])
    return out


def netlist(blocks: dict, top: str, mode: str = "sim", title: str = "") -> str:
    """Hierarchical netlist of `top` and everything under it (each subcircuit once, children first)."""
    out = [f"* {top}: {title or 'netlist'} ({mode} netlist written by agrelle.circuit)"]
    for n in order(blocks, top):
        b = blocks[n]
        b.check()
        out.append(f".subckt {b.name} {' '.join(b.pins)}")
        out += [dev_line(b, dv, mode) for dv in b.devs]
        out += [inst_line(i, blocks[i.block]) for i in b.insts]
        out.append(".ends")
    return "\n".join(out) + "\n"


def spirals(blocks: dict, top: str) -> list[tuple[str, Dev, str]]:
    """(block, device, model name) of every spiral under top."""
    return [(n, dv, model_of(blocks[n], dv)) for n in order(blocks, top) for dv in blocks[n].devs
            if dv.kind == "spiral"]


def spiral_models(blocks: dict, top: str, f0: float = 28e9) -> str:
    """Our lumped model subcircuits (agrelle.spiral) for every spiral under top."""
    from .spiral import Spiral
    return "\n".join(Spiral.from_coil(dv.size).subckt(model, f0) for _, dv, model in spirals(blocks, top))


def devices_flat(blocks: dict, top: str) -> list[tuple[str, Block, Dev]]:
    """(block name, block, device) of every device under top in netlist order (children first).
    A block instanced twice is listed once: the post-layout builder and the back-annotation match
    devices by schematic name, which needs every device name unique under a top."""
    out = [(n, blocks[n], dv) for n in order(blocks, top) for dv in blocks[n].devs]
    names = [dv.name for _, _, dv in out]
    dup = {x for x in names if names.count(x) > 1}
    if dup:
        raise CircuitError(f"device names used in two blocks under {top}: {sorted(dup)}")
    return out


def flat_nets(blocks: dict, top: str) -> dict[str, tuple]:
    """Device name -> its nets in the top's net names. Inside a block, pin nets take the parent's
    net; the block's other nets keep their own names (unique under a top: checked)."""
    out: dict[str, tuple] = {}
    owner: dict[str, str] = {}

    def walk(n, netmap):
        b = blocks[n]
        for dv in b.devs:
            nets = tuple(netmap.get(x, x) for x in b.nets_of(dv))
            for x, y in zip(b.nets_of(dv), nets):
                if x not in b.pins and x != b.substrate:
                    if owner.setdefault(y, n) != n:
                        raise CircuitError(f"internal net {y} of {n} is also a net of {owner[y]}")
            out[dv.name] = nets
        for i in b.insts:
            walk(i.block, {p: netmap.get(v, v) for p, v in i.nets.items()})
    walk(top, {})
    return out


# ------------------------------------------------------------------ subcircuit lines of a text
_CONT = re.compile(r"\n\+\s*")


def subckt_pins(text: str, name: str) -> list[str]:
    """The pins of `.subckt <name> ...` in `text` (continuation lines joined; case-insensitive name).
    Raises CircuitError unless exactly one such line is there."""
    hits = []
    for line in _CONT.sub(" ", text).splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1].lower() == name.lower():
            hits.append([x for x in t[2:] if "=" not in x])
    if len(hits) != 1:
        raise CircuitError(f"{len(hits)} subcircuit lines for {name!r} (need exactly one)")
    return hits[0]


def instance(inst_name: str, subckt: str, nodes: dict, text: str) -> str:
    """An instance line of `subckt` as defined in `text`: the nodes in the order of its subcircuit
    line, taken from `nodes` (pin name -> node, names compared without case). A pin with no node, or
    a node for a pin the subcircuit does not have, raises CircuitError naming it."""
    pins = subckt_pins(text, subckt)
    low = {k.lower(): v for k, v in nodes.items()}
    missing = [p for p in pins if p.lower() not in low]
    extra = [k for k in nodes if k.lower() not in {p.lower() for p in pins}]
    if missing or extra:
        raise CircuitError(f"{inst_name} of {subckt}: the subcircuit line has pins {pins}; "
                           f"no node given for {missing}, nodes given for pins it lacks: {extra}")
    return f"{inst_name} {' '.join(low[p.lower()] for p in pins)} {subckt}"


def _subckts(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """name (lower) -> (pins, instance lines as token lists) of every .subckt in `text`."""
    out, cur = {}, None
    for line in _CONT.sub(" ", text).splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0].lower()
        if k == ".subckt":
            cur = t[1].lower()
            out[cur] = ([x for x in t[2:] if "=" not in x], [])
        elif k == ".ends":
            cur = None
        elif cur is not None and k[0] == "x":
            out[cur][1].append([x for x in t if "=" not in x])
    return out


def device_nodes(text: str, top: str, names: list[str], kind: str, pin_nodes: dict) -> dict[str, tuple]:
    """The terminal nodes of the `kind` devices (a subcircuit model such as npn13G2, not defined in
    `text`) whose instance name is X<name> or X<letter>_<name> (the post-layout netlist's names) for a
    name in `names`, anywhere under subcircuit `top` of `text`, as the bench sees them: a pin of `top`
    becomes pin_nodes[pin]; a node inside is x1.<path>.<node> in ngspice's vector naming (lower case).
    Returns {instance path: (node, node, ...)} in the device's terminal order; raises CircuitError
    unless every name is found exactly once."""
    subs = _subckts(text)
    if top.lower() not in subs:
        raise CircuitError(f"no .subckt {top} in the text")
    want = {n.lower() for n in names}
    pat = re.compile(r"^x(?:[a-z]_)?(.+)$")
    found: dict[str, tuple] = {}
    hits: dict[str, int] = {n: 0 for n in want}
    low_pins = {k.lower(): v for k, v in pin_nodes.items()}

    def walk(sub: str, path: str, nodemap: dict):
        pins, insts = subs[sub]
        def node(n):
            n = n.lower()
            if n in nodemap:
                return nodemap[n]
            return "0" if n in ("0", "gnd!") else f"{path}.{n}"
        for t in insts:
            model = t[-1].lower()
            name = t[0].lower()
            if model in subs:
                child_pins = subs[model][0]
                if len(child_pins) != len(t) - 2:
                    raise CircuitError(f"{path}.{name}: {len(t) - 2} nodes for {model}'s {len(child_pins)} pins")
                walk(model, f"{path}.{name}", {p.lower(): node(n) for p, n in zip(child_pins, t[1:-1])})
            elif model == kind.lower():
                m = pat.match(name)
                for cand in ((name[1:],) + ((m.group(1),) if m else ())):
                    if cand in want:
                        hits[cand] += 1
                        found[f"{path}.{name}"] = tuple(node(n) for n in t[1:-1])
                        break
    walk(top.lower(), "x1", {p.lower(): low_pins[p.lower()] for p in subs[top.lower()][0]
                              if p.lower() in low_pins})
    bad = {n: c for n, c in hits.items() if c != 1}
    if bad:
        raise CircuitError(f"{kind} devices {sorted(names)} under {top}: found {bad} times (need once each)")
    return found
