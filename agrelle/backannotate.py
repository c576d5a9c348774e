"""Back-annotation: the schematic of a top block with a drawn layout's parasitics, for the hand
analysis's re-solve of its load and match (README, "Back-annotation").

The parasitics (blocks/<top>/parasitics.json, written by `make backannotate` from a layout: route
records and the klayout-pex table reconciled with the kit's LVS extraction, in schematic net names)
are put into the schematic by the post-layout builder (agrelle.post) from a synthetic extraction,
i.e. what a layout that matches the schematic gives. The AC runs here then measure, at f0:
  s_at()    S11 and S21 between 50-ohm ports, bias applied (a corner's VCC scale applied);
  load_y()  the admittance the output devices see at their collector terminals.
The caller names the bench roles of the top's pins (rf_in, rf_out, vcc, ibias, gnd) and, for
load_y, the output devices; the deck's instance line follows the top's subcircuit line.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from . import circuit, corners, ngspice, post

Z0 = 50.0
NODES = {"rf_in": "in", "rf_out": "out", "vcc": "vcc", "ibias": "ib", "gnd": "0"}


class BackannotateError(RuntimeError):
    pass


def parasitic_dut(top: post.Top, par: dict, run: Path, name: str = "dut_par") -> tuple[Path, str]:
    """The schematic of `top` with the parasitics `par` written in. Returns (file, text)."""
    run.mkdir(parents=True, exist_ok=True)
    x = run / f"{name}_synthetic.cir"
    x.write_text(post.synthetic_extraction(top))
    text, _ = post.build_netlist(top, x, [tuple(c) for c in par["caps"]], par["routes"])
    f = run / f"{name}.spice"
    f.write_text(text)
    return f, text


def _deck(body: str, probes: str, corner: str, f0: float) -> str:
    return f"""* back-annotation AC run
{corners.deck_lines(corner)}
{body}
.control
set filetype=binary
ac lin 1 {f0} {f0}
{probes}
quit
.endc
.end
"""


def _x1(top: post.Top, text: str, roles: dict) -> str:
    """X1 of the top, nodes by role (roles: bench role -> top pin), in the subcircuit line's order."""
    nodes = {}
    for role, pin in roles.items():
        if role not in NODES:
            raise BackannotateError(f"unknown bench role {role!r} (known: {', '.join(NODES)})")
        nodes[pin] = NODES[role]
    try:
        return circuit.instance("X1", top.name, nodes, text)
    except circuit.CircuitError as e:
        raise BackannotateError(str(e)) from None


def s_at(top: post.Top, par: dict, run: Path, roles: dict, vcc: float, ibias: float, f0: float,
         corner: str = "typ") -> tuple[complex, complex]:
    """(S11, S21) at f0 with the parasitics `par` (none: {"routes": [], "caps": []} is the schematic):
    a 1 V source behind 50 ohm at rf_in, 50 ohm at rf_out; S11 from Zin, S21 = 2 V(rf_out)."""
    f, text = parasitic_dut(top, par, run, "dut_in")
    v = vcc * corners.get(corner).vcc_scale
    body = f""".include {f}
{_x1(top, text, roles)}
VCC vcc 0 {v}
IB 0 ib dc {ibias}
VS src 0 dc 0 ac 1
RS src in {Z0}
RL out 0 {Z0}
"""
    ngspice.run(_deck(body, "write zin_data.raw v(in) v(out)", corner, f0), run, "zin", outputs=("zin_data.raw",))
    p = ngspice.read_raw(run / "zin_data.raw", plots=1)[0]
    vin, vout = complex(p.vec("v(in)")[0]), complex(p.vec("v(out)")[0])
    z = vin * Z0 / (1 - vin)          # 1 V behind 50 ohm: I = (1 - V)/50
    return (z - Z0) / (z + Z0), 2 * vout


def load_y(top: post.Top, par: dict, run: Path, roles: dict, vcc: float, out_devices: list[str],
           cout: float, gout: float, f0: float) -> complex:
    """Admittance the output devices see at their collector terminals, layout included: each named
    device is replaced by its share of the output capacitance and conductance (from the AC run at the
    bias) and driven by an AC current, the currents summing to 1 A; Y = 1 / mean terminal voltage.
    Bias sources off (IBIAS 0), typ corner."""
    _, text = parasitic_dut(top, par, run, "dut_load")
    lines, cols = [], []
    n = len(out_devices)
    want = set(out_devices)
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0].startswith("X") and t[0].split("_", 1)[-1] in want:
            c, gnd = t[1], t[3]
            k = len(cols)
            cols.append(c)
            lines += [f"Ccout{k} {c} {gnd} {cout / n:.6g}", f"Rgout{k} {c} {gnd} {n / gout:.6g}",
                      f"Iinj{k} {gnd} {c} dc 0 ac {1.0 / n:.6g}"]
        else:
            lines.append(ln)
    if len(cols) != n:
        raise BackannotateError(f"found {len(cols)} output devices in the annotated netlist, not {n}")
    body = "\n".join(lines) + f"""
{_x1(top, text, roles)}
VCC vcc 0 {vcc}
IB 0 ib dc 0
RS in 0 {Z0}
RL out 0 {Z0}
"""
    vecs = " ".join(f"v(x1.{c.lower()})" for c in cols)
    ngspice.run(_deck(body, f"write yl_data.raw {vecs}", "typ", f0), run, "yl", outputs=("yl_data.raw",))
    p = ngspice.read_raw(run / "yl_data.raw", plots=1)[0]
    v = np.mean([complex(p.vec(f"v(x1.{c.lower()})")[0]) for c in cols])
    return 1 / v
