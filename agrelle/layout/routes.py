"""Current classes, the current-density table and the sanity check of routes.json records.

Current density: SG13G2 Process Specification Rev. 1.2, 2.15 Maximum Current Densities (11 years at
105 C, DC): JMAXM1 1 mA/um (w > 0.36 um), JMAXM2..5 2 mA/um (w > 0.3 um), JMAXM6 (TopMetal1)
15 mA/um, JMAXM7 (TopMetal2) 16 mA/um; per cut: Cont 0.3, Via1..Via4 0.4, TopVia1 1.4, TopVia2 10 mA.

Currents the wires are sized for (mA peak, DC), by class of terminal, from the top block's design file
(its hand analysis computes them; class_currents reads them): "core" (collector, emitter, VCC, GND
paths) the core's peak collector current and its DC at the OP1dB target drive; "rf_out" (CS, LO, CDEC,
RFOUT: RF only, no DC) taken as large as the collector peak; "input" (RFIN, the match, MIN, BASE) the
peak RF current into the match output at that drive; "bias" the DC of IBIAS plus the core's base DC.
Every wire is sized so that its PEAK current stays within the specification's DC electromigration
density (for RF-only wires the DC limit is applied to the RF peak, which is stricter than the
specification asks). Which class a terminal is in is said by the block that owns the device
(blocks/<block>/layout.py CLASSES, PIN_CLASSES).
"""
from __future__ import annotations

from .layers import METALS

J_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
               "TopMetal1": 15.0, "TopMetal2": 16.0}
J_MA_PER_CUT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4,
                "TopVia1": 1.4, "TopVia2": 10.0}
CLASSES = ("core", "rf_out", "input", "bias")
CURRENT_FIELDS = ("i_core_peak", "i_core_dc", "i_input_peak", "i_bias_dc")


def class_currents(records: dict) -> dict[str, tuple[float, float]]:
    """{class: (peak mA, DC mA)} from the design records among `records` ({block: Design}) that carry
    the CURRENT_FIELDS (top blocks' records). A block shared by several tops is sized for the greatest
    of each current over them. Raises ValueError when no record carries them or a current is not a
    positive number."""
    holders = [(b, r) for b, r in records.items() if all(hasattr(r, f) for f in CURRENT_FIELDS)]
    if not holders:
        raise ValueError(f"no design record carries the layout currents {CURRENT_FIELDS} (a top "
                         f"block's design file does; records given: {sorted(records)})")
    out: dict[str, tuple[float, float]] = {}
    for b, r in holders:
        v = {f: getattr(r, f) for f in CURRENT_FIELDS}
        bad = {f: x for f, x in v.items() if not (isinstance(x, (int, float)) and x > 0)}
        if bad:
            raise ValueError(f"{b}'s design: layout currents not positive numbers: {bad}")
        pk, dc, inp, bias = (1e3 * v[f] for f in CURRENT_FIELDS)
        mine = {"core": (pk, dc), "rf_out": (pk, 0.0), "input": (inp, 0.0), "bias": (bias, bias)}
        for k, (a, c) in mine.items():
            o = out.get(k, (a, c))
            out[k] = (max(o[0], a), max(o[1], c))
    return out


def tops_holding(block: str) -> list[str]:
    """The top blocks (agrelle.blocks.tops) with a layout step that have `block` under them (itself
    included). A top not laid out yet does not size the shared cells' wires
    until it is: the unmet list carries its layout as not built."""
    from agrelle import blocks
    return [t for t in blocks.tops() if block in blocks.under(t) and "layout" in blocks.desc(t)["steps"]]


def class_of(table: dict, dev: str, term: str) -> str | None:
    """The class a block's table gives terminal `term` of device `dev`: table[dev] is a class or
    {terminal or '*': class}; table['*'] applies to every device not named."""
    v = table.get(dev, table.get("*"))
    if isinstance(v, dict):
        v = v.get(term, v.get("*"))
    return v


def terminal_nets(blocks: dict, top: str) -> dict[str, str]:
    """'<device>.<terminal>' -> net (top's names) for every device under `top`, and 'PIN.<pin>' for
    its pins (agrelle.circuit.flat_nets; terminal names from agrelle.devices)."""
    from agrelle import circuit, devices
    kinds = {dv.name: dv.kind for b in blocks.values() for dv in b.devs}
    out = {}
    for dev, nets in circuit.flat_nets(blocks, top).items():
        for t, n in zip(devices.kind(kinds[dev]).terminals, nets):
            out[f"{dev}.{t}"] = n
    for p in blocks[top].pins:
        out[f"PIN.{p}"] = p
    return out


def check_routes(routes: list[dict], terms: dict[str, str], classify, currents: dict) -> list[str]:
    """Sanity of routes.json records: known terminal on its net (terms: terminal_nets), carried
    terminals known and on the net, length > 5 um, positive width, a metal layer, the points' length
    equal to length_um, and the width (summed over a parallel group) enough for the terminal's peak
    current (currents[classify(terminal)], class_currents, times `share`). Returns the problems
    (empty = sane)."""
    probs = []
    groups: dict[str, list[dict]] = {}
    for i, r in enumerate(routes):
        for k in ("net", "block", "terminal", "layer", "length_um", "width_um"):
            if k not in r:
                probs.append(f"record {i}: no {k}")
        if any(k not in r for k in ("net", "terminal", "layer", "length_um", "width_um")):
            continue
        t = r["terminal"]
        if t not in terms:
            probs.append(f"record {i}: unknown terminal {t}")
        elif terms[t] != r["net"]:
            probs.append(f"record {i}: {t} is on {terms[t]} in the circuit, record says {r['net']}")
        for c in r.get("carries") or []:
            if c not in terms:
                probs.append(f"record {i}: carries unknown terminal {c}")
            elif terms[c] != r["net"]:
                probs.append(f"record {i}: carries {c} of net {terms[c]} on net {r['net']}")
        if r["layer"] not in METALS:
            probs.append(f"record {i}: layer {r['layer']} is not a metal")
        if not r["length_um"] > 5.0:
            probs.append(f"record {i}: length {r['length_um']} <= 5 um")
        if not r["width_um"] > 0:
            probs.append(f"record {i}: width {r['width_um']}")
        pts = r.get("points")
        if pts:
            ln = abs(pts[2] - pts[0]) + abs(pts[3] - pts[1])
            if abs(ln - r["length_um"]) > 0.011:
                probs.append(f"record {i}: points give {ln:.3f} um, length_um {r['length_um']}")
        groups.setdefault(r.get("parallel") or f"#{i}", []).append(r)
    for rs in groups.values():
        r0 = rs[0]
        if r0.get("terminal") not in terms:
            continue                     # reported above
        cls = classify(r0["terminal"])
        if cls not in currents:
            probs.append(f"{r0['terminal']}: no current class (got {cls!r})")
            continue
        need = currents[cls][0] * r0.get("share", 1.0)
        have = sum(r["width_um"] * J_MA_PER_UM.get(r["layer"], 0.0) for r in rs)
        if have + 1e-9 < need:
            probs.append(f"{r0['terminal']} ({r0['net']}, {'+'.join(r['layer'] for r in rs)}): "
                         f"{have:.1f} mA capacity < {need:.1f} mA")
    return probs
