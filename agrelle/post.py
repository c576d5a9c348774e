"""Post-layout netlist of the cell, and the pex step of the main job.

What it is built from (nothing here extracts inductance; no field solver is run):
  - devices and nets: the kit's LVS extraction of the drawn layout (run_lvs.py's
    <layout>_extracted.cir, written by `make lvs`), flattened here; npn13G2, rppd and cap_cmim
    become the kit's simulation models with the extracted sizes; each extracted `inductor` becomes
    our lumped spiral model of the schematic spiral it is matched to, after checking that it carries
    that spiral's LVS parameters (w, s, d within the deck's 5 %, nr_r);
  - capacitance: klayout-pex 2.5D in CC mode with --blackbox (agrelle.signoff.pex), every
    net-to-net and net-to-substrate entry of its table, the substrate being the top block's substrate
    net (its description's "substrate"; every substrate ring is wired to it);
  - series R and L of every drawn route longer than 5 um (build/<block>/layout/routes.json, written by the
    layout generator from what it drew): R from the layer's sheet resistance (SG13G2 Process
    Specification, section 2.13) times length/width with the skin-effect factor at 28 GHz for the
    layer's thickness (section 2.16), L the self partial inductance of a straight bar (Greenhouse),
    inserted between the device terminal and its net. Lumped models of the drawn geometry.

  python -m agrelle.post build [--block B]   -> build/<B>/post/dut_post.spice (+ pex table, report)
  python -m agrelle.post snapshot --block B  -> blocks/<B>/parasitics.json (the back-annotation input)

Everything is read from the top block's circuits (agrelle.blocks / agrelle.circuit) and the device
table (agrelle.devices); nothing here names a block or a device.
"""
from __future__ import annotations

import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import blocks, circuit, devices, passives
from .paths import BUILD

F0 = passives.F0


class PostError(RuntimeError):
    pass


# ------------------------------------------------------------------ extracted netlist
@dataclass
class XDev:
    name: str
    kind: str                 # model name: npn13G2, rppd, cap_cmim, inductor
    nets: list
    params: dict = field(default_factory=dict)


_LINE_DEV = re.compile(r"^([QRCL]\S*)\s+(.*)$")


def _num(v: str) -> float:
    try:
        return devices._num(v)
    except devices.DeviceError as e:
        raise PostError(str(e)) from None


_NTERM = {k.extracted: k.extracted_nterm for k in devices.KINDS.values()}


def parse_extracted(text: str) -> dict:
    """{subckt: {"pins": [...], "devs": [XDev], "insts": [(name, nets, subckt)]}} of run_lvs.py's
    extracted netlist. Any line it cannot read raises."""
    text = re.sub(r"\n\+\s*", " ", text)
    subs, cur = {}, None
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        toks = s.split()
        key = toks[0].upper()
        if key == ".SUBCKT":
            cur = {"pins": [t.replace("\\", "") for t in toks[2:]], "devs": [], "insts": []}
            subs[toks[1]] = cur
            continue
        if key == ".ENDS":
            cur = None
            continue
        if key.startswith(".") or cur is None:
            if key in (".GLOBAL",):
                continue
            raise PostError(f"unexpected line in extracted netlist: {s!r}")
        toks = [t.replace("\\", "") for t in toks]
        if key.startswith("X"):
            cur["insts"].append((toks[0], toks[1:-1], toks[-1]))
            continue
        pos = [t for t in toks[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in toks[1:] if "=" in t)
        model = pos[-1]
        if model not in _NTERM:
            raise PostError(f"unknown device model {model!r} in {s!r}")
        nets = pos[:-1][:_NTERM[model]]
        if len(nets) != _NTERM[model]:
            raise PostError(f"{model} with {len(nets)} terminals in {s!r}")
        cur["devs"].append(XDev(toks[0], model, nets, {k: _num(v) for k, v in params.items()}))
    if not subs:
        raise PostError("no .SUBCKT in the extracted netlist")
    return subs


def flatten(subs: dict, top: str) -> tuple[list, list]:
    """Devices of `top` with every instance expanded. A net that is unnamed ($n) where it is made but
    carries a label inside a block (a block pin named by its label) takes that label; other nets
    inside an instance are named <instance path>/<net>. A device extracted with m = k > 1 (the kit's
    LVS combines parallel devices) becomes k devices. Returns (pins of top, devices)."""
    if top not in subs:
        raise PostError(f"top {top} not in the extracted netlist ({', '.join(subs)})")
    out, alias = [], {}

    def walk(name, netmap, path):
        sc = subs[name]

        def m(n):
            return netmap.get(n, f"{path}/{n}" if path else n)
        for d in sc["devs"]:
            k = d.params.get("m", 1.0)
            if abs(k - round(k)) > 1e-9 or k < 1:
                raise PostError(f"device {d.name} with m={k}")
            params = {**d.params, "m": 1.0}
            for j in range(int(round(k))):
                nm = (f"{path}/{d.name}" if path else d.name) + (f"#{j}" if k > 1 else "")
                out.append(XDev(nm, d.kind, [m(n) for n in d.nets], params))
        for iname, nets, sub in sc["insts"]:
            if sub not in subs:
                raise PostError(f"instance {iname} of unknown subckt {sub}")
            pins = subs[sub]["pins"]
            if len(pins) != len(nets):
                raise PostError(f"instance {iname}: {len(nets)} nets for {len(pins)} pins of {sub}")
            for p_, n_ in zip(pins, nets):
                outer = m(n_)
                if outer.rsplit("/", 1)[-1].startswith("$") and not p_.startswith("$"):
                    if alias.get(outer, p_) != p_:
                        raise PostError(f"net {outer} carries two labels: {alias[outer]} and {p_}")
                    alias[outer] = p_
            walk(sub, {p: m(n) for p, n in zip(pins, nets)}, f"{path}/{iname}" if path else iname)
    walk(top, {}, "")
    labels = set(alias.values())
    for dv in out:
        dv.nets = [alias.get(n, n) for n in dv.nets]
    named = {n for dv in out for n in dv.nets if not n.rsplit("/", 1)[-1].startswith("$")}
    clash = {n for n in labels if n in named and n not in alias.values()}
    if clash:
        raise PostError(f"labels used for two nets: {clash}")
    return subs[top]["pins"], out


# ------------------------------------------------------------------ routes
def route_rl(layer: str, length_um: float, width_um: float) -> tuple[float, float]:
    try:
        return passives.route_rl(layer, length_um, width_um)
    except passives.PassiveError as e:
        raise PostError(str(e)) from None


# ------------------------------------------------------------------ the netlist
@dataclass
class Top:
    """A top block's circuits (agrelle.blocks.circuits) and what the builder reads from them."""
    name: str
    circuits: dict

    @property
    def pins(self) -> tuple:
        return tuple(self.circuits[self.name].pins)

    @property
    def substrate(self) -> str:
        return self.circuits[self.name].substrate

    def devices(self) -> list:
        """(block, circuit.Block, circuit.Dev) of every device under the top, schematic order."""
        return circuit.devices_flat(self.circuits, self.name)

    def nets(self) -> dict:
        """Device name -> nets in the top's net names, in its kind's terminal order."""
        return circuit.flat_nets(self.circuits, self.name)

    def model(self, dev_name: str) -> str | None:
        for _, b, dv in self.devices():
            if dv.name == dev_name:
                return circuit.model_of(b, dv)
        raise PostError(f"no schematic device {dev_name}")


def top_of(name: str, records: dict) -> Top:
    return Top(name, blocks.circuits(name, records))


def spiral_keys(top: Top, params: dict) -> list:
    """Every schematic spiral whose LVS parameters the extracted inductor carries (within the deck's 5 %)."""
    return [dv.name for _, _, dv in top.devices()
            if dv.kind == "spiral" and devices.extracted_matches("spiral", dv.size, params)]


def spiral_key(top: Top, params: dict) -> str:
    """The one schematic spiral whose LVS parameters the extracted inductor carries."""
    hits = spiral_keys(top, params)
    if len(hits) != 1:
        raise PostError(f"extracted inductor {params} matches schematic spirals {hits}")
    return hits[0]


def _node(n: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", n)


def norm_net(n: str) -> str:
    """Net name of the flattened extraction without its instance path when the rest is a label
    (block-internal nets are labelled inside their block cells and their names are unique)."""
    tail = n.rsplit("/", 1)[-1]
    return tail if "/" in n and not tail.startswith("$") else n


def term_index(kind_key: str, term: str) -> int:
    k = devices.kind(kind_key)
    if term not in k.terminals[:k.compared]:
        raise PostError(f"{kind_key} has no routed terminal {term!r} (its terminals: {k.terminals[:k.compared]})")
    return k.terminals.index(term)


def match_devices(top: Top, devs: list) -> dict:
    """Schematic device name -> index into the extracted devices: same kind and the same nets in
    terminal order (LVS has matched the two netlists; identical devices on identical nets, such as
    parallel output devices, are interchangeable and are assigned in order)."""
    taken, out = set(), {}
    flat = top.nets()
    for _, _, dv in top.devices():
        k = devices.kind(dv.kind)
        nets = list(flat[dv.name][:k.compared])
        hits = [i for i, x in enumerate(devs) if i not in taken and x.kind == k.extracted
                and [norm_net(n) for n in x.nets[:len(nets)]] == nets]
        if not hits and k.two_terminal:      # two-terminal devices may be extracted reversed
            hits = [i for i, x in enumerate(devs) if i not in taken and x.kind == k.extracted
                    and [norm_net(n) for n in x.nets[:2]] == nets[::-1]]
        if not hits:
            raise PostError(f"schematic device {dv.name} ({dv.kind} on {nets}) has no extracted device")
        taken.add(hits[0])
        out[dv.name] = hits[0]
    if len(taken) != len(devs):
        extra = [devs[i].name for i in range(len(devs)) if i not in taken]
        raise PostError(f"extracted devices without a schematic device: {extra}")
    return out


def _segments(routes: list) -> list:
    """Route records -> segments (R, L): the same wire drawn on stacked metals (one 'parallel' id)
    becomes one segment with the metals' R in parallel and the least of their L."""
    groups, segs = {}, []
    for r in routes:
        R, L = route_rl(r["layer"], r["length_um"], r["width_um"])
        if r.get("parallel"):
            groups.setdefault(r["parallel"], []).append((r, R, L))
        else:
            segs.append({**r, "R": R, "L": L})
    for gid, items in groups.items():
        r0 = items[0][0]
        if any(it[0]["net"] != r0["net"] or it[0]["terminal"] != r0["terminal"] for it in items):
            raise PostError(f"parallel group {gid} mixes nets or terminals")
        segs.append({**r0, "layer": "+".join(it[0]["layer"] for it in items),
                     "R": 1 / sum(1 / it[1] for it in items), "L": min(it[2] for it in items)})
    return segs


def _same(a: XDev, b: XDev) -> bool:
    return a.kind == b.kind and devices.same_size(a.kind, a.params, b.params)


def map_kpex_nets(kpex_devs: list, lvs_devs: list) -> tuple[dict, list]:
    """Match klayout-pex's own extraction to the kit LVS extraction device by device (kind and sizes,
    nets consistent) and return (kpex net -> LVS net, LVS devices kpex did not extract). The two tools
    name unlabelled nets independently; this ties them through the devices on them."""
    netmap: dict = {}
    used = set()
    order = sorted(range(len(kpex_devs)), key=lambda i: kpex_devs[i].kind != "inductor")
    for i in order:
        kd = kpex_devs[i]
        cands = [j for j, ld in enumerate(lvs_devs) if j not in used and _same(kd, ld)]
        pick = None
        for j in cands:
            ld = lvs_devs[j]
            nt = 2 if devices.extracted_kind(kd.kind).two_terminal else len(kd.nets)
            for ln in ([ld.nets[:nt]] + ([ld.nets[:2][::-1]] if nt == 2 else [])):
                if all(netmap.get(a, b) == b for a, b in zip(kd.nets[:nt], ln)):
                    pick = (j, ln)
                    break
            if pick:
                break
        if pick is None:
            raise PostError(f"klayout-pex device {kd.name} ({kd.kind} {kd.params}) has no counterpart "
                            "in the kit LVS extraction")
        used.add(pick[0])
        for a, b in zip(kd.nets, pick[1]):
            netmap[a] = b
    missing = [lvs_devs[j] for j in range(len(lvs_devs)) if j not in used]
    return netmap, missing


def build_netlist(top: Top, extracted: Path, caps: list, routes: list) -> tuple[str, dict]:
    """The post-layout DUT text of `top` from the kit LVS extraction, the pex capacitance (in LVS net
    names) and the route records, and its statistics."""
    pins, devs = flatten(parse_extracted(extracted.read_text()), top.name)
    if sorted(pins) != sorted(top.pins):
        raise PostError(f"extracted top pins {pins} are not {list(top.pins)}")
    sch = {dv.name: dv for _, _, dv in top.devices()}
    flat = top.nets()
    idx = match_devices(top, devs)
    lines, stats = [], {"devices": 0, "routes": 0, "caps": 0, "c_total_fF": 0.0}
    k = [0]

    def rl(a, b, R, L, why):
        i = k[0]
        k[0] += 1
        m = f"rm{i}"
        lines.extend([f"* route {i}: {why}", f"Rroute{i} {a} {m} {R:.6g}", f"Lroute{i} {m} {b} {L:.6g}"])

    segs = _segments(routes)
    stats["routes"] = len(routes)
    # per net: pin segments, chains of shared trunks, single-terminal segments
    node_of = {}          # (device index, terminal index) -> node
    net_core = {n: n for n in {norm_net(x) for dv in devs for x in dv.nets}}
    by_net = {}
    for sg in segs:
        by_net.setdefault(sg["net"], []).append(sg)
    for net, ss in by_net.items():
        if net not in net_core:
            raise PostError(f"route on net {net} that the extraction does not have")
        pin = [s_ for s_ in ss if s_["terminal"].startswith("PIN.")]
        if pin:
            if net not in top.pins or any(s_["terminal"] != f"PIN.{net}" for s_ in pin):
                raise PostError(f"pin route on {net} names another pin")
            inner = f"{net}_int"
            rl(net, inner, sum(s_["R"] for s_ in pin), sum(s_["L"] for s_ in pin), f"pin {net} to its net")
            net_core[net] = inner
        trunks = {}
        singles = {}
        for s_ in ss:
            if s_["terminal"].startswith("PIN."):
                continue
            car = frozenset(s_.get("carries") or [s_["terminal"]])
            if s_["terminal"] not in car:
                raise PostError(f"route of {s_['terminal']} carries {sorted(car)} without it")
            (trunks if len(car) > 1 else singles).setdefault(car if len(car) > 1 else s_["terminal"], []).append(s_)
        attach = {}       # terminal -> node it hangs on
        chain = sorted(trunks, key=len)
        for a_, b_ in zip(chain, chain[1:]):
            if not a_ < b_:
                raise PostError(f"shared routes on {net} do not nest: {sorted(a_)} / {sorted(b_)}")
        for i, car in enumerate(chain):
            j = f"{net}_j{i}"
            for t in car:
                attach.setdefault(t, j)
            dst = f"{net}_j{i + 1}" if i + 1 < len(chain) else net_core[net]
            R = sum(x["R"] for x in trunks[car])
            L = sum(x["L"] for x in trunks[car])
            rl(j, dst, R, L, f"{net} trunk carrying {', '.join(sorted(car))}")
        terms = {t for car in trunks for t in car} | set(singles)
        for t in sorted(terms):
            dname, tname = t.split(".")
            if dname not in sch:
                raise PostError(f"route names unknown device {dname}")
            dv = sch[dname]
            ti = term_index(dv.kind, tname)
            if flat[dname][ti] != net:
                raise PostError(f"route on {net} names {t}, which is on {flat[dname][ti]}")
            base = attach.get(t, net_core[net])
            if t in singles:
                node = f"{net}_t_{dname}_{tname}"
                rl(node, base, sum(x["R"] for x in singles[t]), sum(x["L"] for x in singles[t]), f"{t} to {net}")
            else:
                node = base
            node_of[(idx[dname], ti)] = node
    # lines in the schematic's device order, named by schematic device: the text does not depend on
    # the order in which the extraction lists its devices (seen to change between runs)
    for name in [dv.name for _, _, dv in top.devices()]:
        i = idx[name]
        x = devs[i]
        nets = [_node(node_of.get((i, ti), net_core.get(norm_net(n), norm_net(n)))) for ti, n in enumerate(x.nets)]
        p = x.params
        k = devices.extracted_kind(x.kind)
        if k.key == "spiral" and not devices.extracted_matches("spiral", sch[name].size, p):
            raise PostError(f"extracted inductor {p} on {x.nets} is matched to {name} but its size is not "
                            f"that of the schematic spiral {name} (within the deck's 5 %)")
        lines.append(k.sim_extracted(name, nets, p, top.model(name)))
        stats["devices"] += 1
    from .signoff import pex
    netset = set(net_core)
    for j, (a, b, c) in enumerate(caps):
        a = norm_net(a)
        b = b if b == pex.SUBSTRATE else norm_net(b)
        for n in (a, b):
            if n != pex.SUBSTRATE and n not in netset:
                raise PostError(f"pex net {n!r} is not a net of the LVS extraction (label it in the layout)")
        na = _node(net_core[a])
        nb = _node(net_core[top.substrate]) if b == pex.SUBSTRATE else _node(net_core[b])
        if na == nb or c <= 0:
            continue
        lines.append(f"Cpex{j} {na} {nb} {c:.6g}")
        stats["caps"] += 1
        stats["c_total_fF"] += c * 1e15
    head = ["* post-layout DUT: devices and nets from the kit's LVS extraction, klayout-pex 2.5D CC capacitance,",
            "* lumped R and L of routes (routes.json of the layout) and our lumped spiral models; see agrelle/post.py",
            circuit.spiral_models(top.circuits, top.name), f".subckt {top.name} {' '.join(top.pins)}"]
    return "\n".join(head + lines + [f".ends {top.name}"]) + "\n", stats


def reconcile_caps(caps: list, kpex_devs: list, lvs_devs: list) -> tuple[list, list]:
    """klayout-pex's table in LVS net names. Where kpex did not extract a cap_cmim that the kit's LVS
    did (seen: kpex 0.6.12 missed the two MIM caps between signal nets), its table holds that MIM's
    plate capacitance between the two nets; the model capacitance is subtracted there so it is not
    counted twice (the residual is the stray/fringe part; a negative residual fails).
    Returns (caps, notes)."""
    from .signoff import pex
    netmap, missing = map_kpex_nets(kpex_devs, lvs_devs)
    out, notes = [], []
    table = {}
    for a, b, c in caps:
        na = netmap.get(a, a if a in {n for d in lvs_devs for n in d.nets} else None)
        nb = pex.SUBSTRATE if b == pex.SUBSTRATE else netmap.get(b, b if b in {n for d in lvs_devs for n in d.nets} else None)
        if na is None or nb is None:
            raise PostError(f"klayout-pex net {a if na is None else b!r} has no LVS net")
        key = tuple(sorted((na, nb)))
        table[key] = table.get(key, 0.0) + c
    for d in missing:
        if d.kind != "cap_cmim":
            raise PostError(f"klayout-pex did not extract {d.kind} {d.name} {d.params}")
        key = tuple(sorted(d.nets[:2]))
        cm = passives.cmim_c(d.params["w"] * 1e6, d.params["l"] * 1e6)
        got = table.get(key, 0.0)
        if got < cm * 0.97:
            raise PostError(f"kpex did not extract cap_cmim {d.name} on {key} and its table holds "
                            f"{got * 1e15:.2f} fF there, less than the MIM's {cm * 1e15:.2f} fF")
        table[key] = max(got - cm, 0.0)
        notes.append(f"kpex did not extract cap_cmim {d.name} ({d.params['w'] * 1e6:.2f} x {d.params['l'] * 1e6:.2f} um) "
                     f"on {key[0]}-{key[1]}: its {got * 1e15:.2f} fF there less the model {cm * 1e15:.2f} fF leaves "
                     f"{table[key] * 1e15:.2f} fF of stray capacitance")
    for (a, b), c in sorted(table.items()):
        if a == pex.SUBSTRATE:
            a, b = b, a
        out.append((a, b, c))
    return out, notes


def synthetic_extraction(top: Top) -> str:
    """The top written in the form of the kit LVS extraction, flat: what a layout that matches the
    schematic gives. Used to annotate the schematic with a layout's parasitics (the back-annotation,
    agrelle.backannotate) and by the tests."""
    lines = [f".SUBCKT {top.name} {' '.join(top.pins)}"]
    flat = top.nets()
    for _, _, dv in top.devices():
        lines.append(devices.kind(dv.kind).synthetic(dv.name, flat[dv.name], dv.size))
    lines.append(f".ENDS {top.name}")
    return "\n".join(lines) + "\n"


def paths(top: str, build: Path | None = None) -> dict:
    """Where the layout, sign-off and pex steps of block `top` leave what this module reads."""
    b = (build or BUILD) / top
    return {"design_dir": b, "gds": b / "layout" / f"{top}.gds", "routes": b / "layout" / "routes.json",
            "extracted": b / "signoff" / "lvs" / f"{top}_extracted.cir", "pex": b / "signoff" / "pex",
            "post": b / "post" / "dut_post.spice", "report": b / "post" / "pex.txt"}


def design_sha(top: str, build: Path | None = None) -> str:
    """sha256 (12 hex) over the design files of every block under top (sorted by block)."""
    import hashlib
    h = hashlib.sha256()
    for n in sorted(blocks.under(top)):
        h.update(n.encode() + b"\0" + blocks.design_path(n, build).read_bytes())
    return h.hexdigest()[:12]


def _extractions(top: Top, pp: dict, table: Path) -> tuple[list, list]:
    kx = table.parent / f"{top.name}_extracted.cir"
    if not kx.is_file():
        raise PostError(f"klayout-pex's extracted netlist {kx} missing: its nets cannot be tied to LVS nets")
    if not pp["extracted"].is_file():
        raise PostError(f"{pp['extracted']} missing (run make lvs first)")
    _, kdevs = flatten(parse_extracted(kx.read_text()), top.name)
    _, ldevs = flatten(parse_extracted(pp["extracted"].read_text()), top.name)
    return kdevs, ldevs


def snapshot(top_name: str) -> Path:
    """Write the layout's parasitics (routes and the reconciled pex table, in schematic net names)
    for the back-annotation of the hand analysis: blocks/<top>/parasitics.json (a developer step,
    `make backannotate`, committed so that CI's analysis is the same as the one that was laid out)."""
    from .signoff import pex
    pp = paths(top_name)
    top = top_of(top_name, blocks.load_designs(top_name))
    routes = json.loads(pp["routes"].read_text())
    table = next(pp["pex"].rglob(f"{top.name}_k25d_pex_netlist.csv"), None)
    if table is None:
        raise PostError(f"no klayout-pex table in {pp['pex']}: run make pex first")
    kdevs, ldevs = _extractions(top, pp, table)
    caps, notes = reconcile_caps(pex.parse_caps(table), kdevs, ldevs)
    caps = [(norm_net(a), b if b == pex.SUBSTRATE else norm_net(b), c) for a, b, c in caps]
    out = blocks.BLOCKS / top.name / "parasitics.json"
    out.write_text(json.dumps({
        "_about": "Parasitics of the drawn layout (routes.json and the klayout-pex table reconciled with the kit "
                  "LVS extraction) that the hand analysis folds into its load and match solve. Written by "
                  "`make backannotate` from the layout of the design named here.",
        "design_sha256": design_sha(top.name),
        "routes": routes, "caps": [[a, b, float(f"{c:.4g}")] for a, b, c in caps], "notes": notes},
        indent=1) + "\n")
    return out


def build(top_name: str) -> Path:
    from .signoff import pex
    pp = paths(top_name)
    top = top_of(top_name, blocks.load_designs(top_name))
    for p in (pp["gds"], pp["extracted"], pp["routes"]):
        if not p.is_file():
            raise PostError(f"{p} missing (run make layout and make lvs first)")
    table = pex.run(pp["gds"], top.name, pp["pex"])
    kdevs, ldevs = _extractions(top, pp, table)
    caps, notes = reconcile_caps(pex.parse_caps(table), kdevs, ldevs)
    routes = json.loads(pp["routes"].read_text())
    text, stats = build_netlist(top, pp["extracted"], caps, routes)
    pp["post"].parent.mkdir(parents=True, exist_ok=True)
    pp["post"].write_text(text)
    rep = (f"post-layout netlist of {top.name}: {stats['devices']} devices from the LVS extraction, "
           f"{stats['routes']} route records (lumped R, L), {stats['caps']} pex capacitances totalling "
           f"{stats['c_total_fF']:.1f} fF (substrate capacitance of the substrate net itself left out)\n"
           + "".join(f"  {n}\n" for n in notes))
    pp["report"].write_text(rep)
    print(rep, end="")
    return pp["post"]


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="post-layout netlist (build) or parasitics snapshot")
    ap.add_argument("step", choices=["build", "snapshot"])
    ap.add_argument("--block", default=None, help="block(s), comma-separated; default: every block with the pex step")
    a = ap.parse_args(argv)
    try:
        todo = blocks.select("pex", a.block)
        for b in todo:
            print(build(b) if a.step == "build" else snapshot(b))
    except Exception as e:  # a step that cannot run fails with its reason (exit 2, never a pass)
        print(f"PEX/POST CANNOT RUN: {type(e).__name__}: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    from . import cli as _cli
    sys.exit(_cli.guarded("POST", main))
