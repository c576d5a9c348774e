"""The base of every block's layout generator (blocks/<block>/layout.py, class Layout).

A generator draws its block into the block's own cell, in the block's own frame, in three phases:

  plan(iface)   floorplan: every coordinate of the block, from its design record and the interface
                values its parent hands it (iface: the block's Iface dataclass; its defaults are the
                documented values for drawing the block alone). Pure arithmetic plus the kit cells
                whose geometry the plan needs; it may be called again with other interface values.
                It sets self.ports (Port, agrelle.layout.ports) and self.extents (what the parent
                reads to compute its children's interface values).
  draw()        devices, spirals, plates.
  route()       wires and their routes.json records (agrelle.layout.wires), rails, net labels.

A composite block (children in its description) plans its children, places each by landing one of
its ports on a port of a child already placed (`place`), draws them and adds its own pins; its
routes.json holds every child's records mapped into its frame.

`build(as_top=True)` runs the three phases for the cell a file is written for, draws its pins (a
TopMetal2/TopMetal1 stub with a pin shape and a text, on the block's pin ports) and runs the
self-checks: the spiral keep-out on the flattened cell and the routes.json sanity check against the
block's circuit (agrelle.blocks). A failed check raises LayoutError.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass

import klayout.db as db

from . import LayoutError, geom, routes
from .geom import snap
from .ports import Port, onto, trans_dict
from .spirals import PlacedSpiral, check_keepout, place_spiral
from .wires import Wires, mapped, renumber_parallel


@dataclass
class Child:
    inst: str                  # instance name in the parent's description
    gen: "BlockLayout"
    nets: dict                 # child pin -> parent net
    trans: db.DTrans | None = None


class BlockLayout:
    name = ""                  # the block's name = its cell's name
    CLASSES: dict = {}         # device -> current class or {terminal or '*': class} (routes)
    PIN_CLASSES: dict = {}     # pin -> current class (PIN.<pin> routes)
    Iface = None               # the interface values a parent hands down (a dataclass)

    def __init__(self, ly: db.Layout, records: dict):
        from agrelle import blocks
        if not self.name:
            raise LayoutError(f"{type(self).__name__} names no block")
        self.ly = ly
        self.designs = records
        self.d = records[self.name]
        self.desc = blocks.desc(self.name)
        self.circuit = blocks.build_circuit(self.name, records)
        self.cell = ly.create_cell(self.name)
        self.w = Wires(self.cell, self.name)
        self.ports: dict[str, Port] = {}
        self.extents: dict = {}
        self.spirals: dict[str, PlacedSpiral] = {}
        self.labels: list = []               # (net, x, y) in the block's frame
        self.info: dict = {"devices": {}}
        self.children: list[Child] = []
        self.iface = None
        self.as_top = False

    # ------------------------------------------------------------ phases (overridden)
    def plan(self, iface=None) -> None:
        raise NotImplementedError

    def draw(self) -> None:
        raise NotImplementedError

    def route(self) -> None:
        raise NotImplementedError

    def build(self, iface=None, as_top: bool = False) -> "BlockLayout":
        self.as_top = as_top
        self.plan(iface)
        self.draw()
        self.route()
        self.finish()
        return self

    def finish(self) -> None:
        """Hand each spiral its own lead wires (for the keep-out check); as the top: pins, checks."""
        for n, s in self.spirals.items():
            s.lead_boxes = list(self.w.lead_boxes.get(n, []))
        if self.as_top:
            self.draw_pins()
            probs = self.check()
            if probs:
                raise LayoutError(f"{self.name}: " + "; ".join(probs[:10]))

    # ------------------------------------------------------------ helpers for the phases
    def iface_or_default(self, iface):
        if iface is None:
            return self.Iface()
        if not isinstance(iface, self.Iface):
            raise LayoutError(f"{self.name}: interface {iface!r} is not a {self.Iface.__name__}")
        return iface

    def device_names(self, kind: str | None = None) -> list[str]:
        return [dv.name for dv in self.circuit.devs if kind is None or dv.kind == kind]

    def kit(self, kind: str, size):
        from . import kitcells
        return kitcells.device(self.ly, kind, size)

    def place_kit(self, name: str, kind: str, size, x: float, y: float):
        """Device `name` (a kit PCell of `kind`, agrelle.devices) with its origin at (x, y)."""
        from . import kitcells
        p = kitcells.place(self.cell, self.kit(kind, size), x, y)
        self.info["devices"][name] = [p.x, p.y]
        b = p.bbox
        self.info.setdefault("device_boxes", {})[name] = [snap(b.left), snap(b.bottom), snap(b.right), snap(b.top)]
        return p

    def place_cap(self, name: str, cap, x0: float, y0: float):
        """cap_cmim `name` of size `cap` (agrelle.design.Cap) with its MIM lower-left at (x0, y0)."""
        return self.place_kit(name, "cap_cmim", cap, x0, y0)

    def spiral(self, name: str, key: str, coil, x0: float, y0: float, orient: str = "n") -> dict:
        """Our spiral `name` (design field `key`, a Coil) in its own cell <block>_<name>; see
        agrelle.layout.spirals.place_spiral. Returns its leads in the block's frame."""
        from agrelle.spiral import Spiral
        s = place_spiral(self.cell, Spiral.from_coil(coil), f"{self.name}_{name}", name, key, x0, y0, orient)
        self.spirals[name] = s
        return s.leads

    def label(self, net: str, x: float, y: float) -> None:
        """Net label (TopMetal2.text) inside this block's cell, on this block's own TopMetal2: a label
        at a parent level over a block's metal makes that net an extra pin of the block in the kit's
        deep LVS (seen on the class-AB stage: its layout.md, "Net labels")."""
        x, y = snap(x), snap(y)
        self.cell.shapes(geom.layer(self.ly, "TopMetal2.text")).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
        self.labels.append((net, x, y))

    def port(self, name: str, **kw) -> Port:
        p = Port(name=name, **kw)
        self.ports[name] = p
        return p

    # ------------------------------------------------------------ composite blocks
    def add_child(self, inst: str, gen: "BlockLayout") -> Child:
        c = [x for x in self.desc["children"] if x["inst"] == inst]
        if len(c) != 1 or c[0]["block"] != gen.name:
            raise LayoutError(f"{self.name}: no child {inst} of block {gen.name} in its description")
        ch = Child(inst, gen, dict(c[0]["nets"]))
        self.children.append(ch)
        return ch

    def place(self, child: Child, port: str, target: Child | None, target_port: str,
              mirror: bool = False) -> db.DTrans:
        """Land `child`'s port on `target`'s port (target already placed; None: a port of this
        block's own frame in self.ports). The two must be on the same net of this block."""
        cp = child.gen.ports[port]
        if target is None:
            tp, tnet = self.ports[target_port], self.ports[target_port].net
        else:
            if target.trans is None:
                raise LayoutError(f"{self.name}: {target.inst} is not placed yet")
            tp = target.gen.ports[target_port].transformed(target.trans)
            tnet = target.nets.get(tp.net, tp.net)
        cnet = child.nets.get(cp.net, cp.net)
        if cnet != tnet:
            raise LayoutError(f"{self.name}: {child.inst}.{port} is on {cnet}, {target_port} on {tnet}")
        child.trans = onto(cp, tp, mirror)
        return child.trans

    def child_port(self, child: Child, port: str) -> Port:
        """A placed child's port in this block's frame."""
        return child.gen.ports[port].transformed(child.trans)

    def to_child(self, child: Child, x: float, y: float) -> tuple[float, float]:
        p = child.trans.inverted() * db.DPoint(x, y)
        return snap(p.x), snap(p.y)

    def from_child(self, child: Child, x: float, y: float) -> tuple[float, float]:
        p = child.trans * db.DPoint(x, y)
        return snap(p.x), snap(p.y)

    def instantiate(self) -> None:
        for ch in self.children:
            self.cell.insert(db.DCellInstArray(ch.gen.cell.cell_index(), ch.trans))

    # ------------------------------------------------------------ records, spirals, checks
    def records_raw(self) -> list:
        """This block's records and its children's, in this block's frame, points not yet snapped
        (a point is snapped once, in the frame of the file written), parallel ids numbered over the
        children in drawing order."""
        groups = []
        for ch in self.children:
            groups.append(mapped(ch.gen.records_raw(), ch.trans, ch.nets, tuple(self.desc["pins"]),
                                 snapped=False))
        groups.append(self.w.records)
        return renumber_parallel(groups)

    def records(self) -> list:
        """routes.json of this block (frame: this block's cell)."""
        return mapped(self.records_raw())

    def all_spirals(self) -> list[tuple[PlacedSpiral, db.DTrans]]:
        out = [(s, db.DTrans()) for s in self.spirals.values()]
        for ch in self.children:
            out += [(s, ch.trans * t) for s, t in ch.gen.all_spirals()]
        return out

    def leaves(self) -> list["BlockLayout"]:
        out = [self] if self.circuit.devs else []
        for ch in self.children:
            out += ch.gen.leaves()
        return out

    def classify(self, term: str) -> str | None:
        dev, t = term.split(".", 1)
        if dev == "PIN":
            return self.PIN_CLASSES.get(t)
        for g in self.leaves():
            if dev in g.device_names():
                return routes.class_of(g.CLASSES, dev, t)
        return None

    def currents(self) -> dict:
        """{class: (peak mA, DC mA)} from the top block's design file (routes.class_currents)."""
        try:
            return routes.class_currents(self.designs)
        except ValueError as e:
            raise LayoutError(f"{self.name}: {e}") from e

    def terminal_nets(self) -> dict:
        from agrelle import blocks
        return routes.terminal_nets(blocks.circuits(self.name, self.designs), self.name)

    def check(self) -> list[str]:
        probs = [f"spiral keep-out: {p}" for p in check_keepout(self.cell, self.all_spirals())]
        probs += [f"routes: {p}" for p in routes.check_routes(self.records(), self.terminal_nets(),
                                                               self.classify, self.currents())]
        return probs

    def draw_pins(self) -> None:
        """As the written top cell: every pin of the block on its pin port, a metal stub with a pin
        shape and a text (geom.pin: what the kit's LVS reads as a top-level pin)."""
        for p in self.desc["pins"]:
            port = self.ports.get(p)
            if port is None or port.box is None:
                raise LayoutError(f"{self.name}: no port with a box for pin {p}")
            box = port.dbox
            geom.rect(self.cell, port.layer, box)
            if any(n == p and box.contains(db.DPoint(x, y)) for n, x, y in self.labels):
                geom.rect(self.cell, f"{port.layer}.pin", box)    # its net label already names it there
            else:
                geom.pin(self.cell, port.layer, p, box)
        self.info["pins"] = {p: list(self.ports[p].box) for p in self.desc["pins"]}

    # ------------------------------------------------------------ layout.json
    def layout_info(self) -> dict:
        """Facts of the drawn block (frame: this block's cell)."""
        bb = self.cell.dbbox()
        out = dict(self.info)
        out.update({
            "block": self.name,
            "ports": {k: p.to_dict() for k, p in self.ports.items()},
            "extents": _plain(self.extents),
            "interface": _plain(dataclasses.asdict(self.iface)) if dataclasses.is_dataclass(self.iface) else None,
            "spirals": {s.name: s.info(t) for s, t in self.all_spirals()},
            "net_labels": self.net_labels(),
            "children": {ch.inst: {"block": ch.gen.name, "trans": trans_dict(ch.trans)} for ch in self.children},
            "size_um": [round(bb.width(), 3), round(bb.height(), 3)],
            "bbox": [bb.left, bb.bottom, bb.right, bb.top],
            "currents_mA_peak_dc": self.currents(), "J_mA_per_um": routes.J_MA_PER_UM,
            "J_mA_per_cut": routes.J_MA_PER_CUT})
        return out

    def net_labels(self) -> dict:
        out = {net: [self.name, x, y] for net, x, y in self.labels}
        for ch in self.children:
            for net, (blk, x, y) in ch.gen.net_labels().items():
                out[net] = [blk, *self.from_child(ch, x, y)]
        return out


def _plain(v):
    if isinstance(v, dict):
        return {k: _plain(x) for k, x in v.items()}
    if isinstance(v, (list, tuple)):
        return [_plain(x) for x in v]
    if isinstance(v, db.DBox):
        return [v.left, v.bottom, v.right, v.top]
    if isinstance(v, Port):
        return v.to_dict()
    return v
