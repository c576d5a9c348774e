"""Current classes, the current-density table and the sanity check of routes.json records.

Current density: SG13G2 Process Specification Rev. 1.2, 2.15 Maximum Current Densities (11 years at
105 C, DC): JMAXM1 1 mA/um (w > 0.36 um), JMAXM2..5 2 mA/um (w > 0.3 um), JMAXM6 (TopMetal1)
15 mA/um, JMAXM7 (TopMetal2) 16 mA/um; per cut: Cont 0.3, Via1..Via4 0.4, TopVia1 1.4, TopVia2 10 mA.

Currents the wires are sized for (mA peak, DC), by class of terminal. From the project brief:
collector and emitter paths of the core up to ~70 mA peak and ~25 mA DC at full drive, VCC the same;
base and bias a few mA at most. The output side (CS, LO, CDEC, RFOUT) carries RF only (no DC), taken
as large as the collector peak. Every wire is sized so that its PEAK current stays within the
specification's DC electromigration density (a margin of ~2.8 on the DC figure for the core; for
RF-only wires the DC limit is applied to the RF peak, which is stricter than the specification
asks). Which class a terminal is in is said by the block that owns the device
(blocks/<block>/layout.py CLASSES, PIN_CLASSES).
"""
from __future__ import annotations

from .layers import METALS

J_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
               "TopMetal1": 15.0, "TopMetal2": 16.0}
J_MA_PER_CUT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4,
                "TopVia1": 1.4, "TopVia2": 10.0}
I_CLASS_MA = {"core": (70.0, 25.0), "rf_out": (70.0, 0.0), "input": (5.0, 5.0), "bias": (3.0, 3.0)}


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


def check_routes(routes: list[dict], terms: dict[str, str], classify) -> list[str]:
    """Sanity of routes.json records: known terminal on its net (terms: terminal_nets), carried
    terminals known and on the net, length > 5 um, positive width, a metal layer, the points' length
    equal to length_um, and the width (summed over a parallel group) enough for the terminal's peak
    current (I_CLASS_MA of classify(terminal), times `share`). Returns the problems (empty = sane)."""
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
        if cls not in I_CLASS_MA:
            probs.append(f"{r0['terminal']}: no current class (got {cls!r})")
            continue
        need = I_CLASS_MA[cls][0] * r0.get("share", 1.0)
        have = sum(r["width_um"] * J_MA_PER_UM.get(r["layer"], 0.0) for r in rs)
        if have + 1e-9 < need:
            probs.append(f"{r0['terminal']} ({r0['net']}, {'+'.join(r['layer'] for r in rs)}): "
                         f"{have:.1f} mA capacity < {need:.1f} mA")
    return probs
