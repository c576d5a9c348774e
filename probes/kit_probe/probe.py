"""Kit probe cell: one npn13G2 (Nx=10) in its p-tap ring, one rppd, one cmim,
wired and pinned, to prove the device cells, the ring, the pin labels and the
sign-off readers against the kit's own DRC and LVS.

Run (writes build/kit_probe/kit_probe.gds and kit_probe_terminals.json):

    PDK=ihp-sg13g2 KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -r probes/kit_probe/probe.py

Circuit (hand-written netlist next to this file: kit_probe.cdl):
    hbt_cell (sub-cell): Q1 npn13G2 Nx=10, C/B/E brought out on Metal2,
        substrate = its ring's Metal1 = GND
    top kit_probe: R1 rppd w=2 l=4 b=0 from BIAS to BASE, body GND;
        C1 cmim 5x5, top plate RFOUT, bottom plate COL.
Pins (text on <metal>.text, datatype 25): BIAS Metal1, BASE/COL/EMIT Metal2,
GND Metal1 (on the npn's ring), RFOUT TopMetal1.
"""
from __future__ import annotations

import json
import os
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

import klayout.db as db  # noqa: E402

from agrelle.layout import geom, kitcells as kc  # noqa: E402
from agrelle.layout.geom import dbox, rect  # noqa: E402

NX = 10
RPPD = dict(w=2.0, l=4.0, b=0)
CMIM = dict(w=5.0, l=5.0)


def build(out_dir: Path, nx: int = NX) -> dict:
    ly = kc.new_layout()
    top = ly.create_cell("kit_probe")
    hbt = ly.create_cell("hbt_cell")

    # ---- hbt_cell: npn + taps on its own ring + Metal2 over C and B bars
    q = kc.npn13g2(ly, nx)
    qp = kc.place(hbt, q, 0.0, 0.0)
    ring = kc.add_npn_ring_taps(hbt, qp)
    t = qp.terminals
    m2 = kc.npn_bars_to_metal2(hbt, qp)
    top.insert(db.DCellInstArray(hbt.cell_index(), db.DTrans(db.DVector(0, 0))))

    c_bar, b_bar, e_bar = m2["C"], m2["B"], t["E"].box
    xc = geom.snap((c_bar.left + c_bar.right) / 2)
    xs0, xs1 = xc - 1.5, xc + 1.5              # strap x-range for C (up) and B (down)

    # ---- C: Metal2 strap up over the ring, stack to Metal5, into the cap's bottom plate
    cap = kc.cmim(ly, **CMIM)
    cap_y = 10.0
    cp = kc.place(top, cap, xs0 - 1.0, cap_y)
    bot = cp.terminals["bot"].box
    rect(top, "Metal2", dbox(xs0, c_bar.bottom, xs1, 8.6))
    geom.via_stack(top, dbox(xs0, 6.6, xs1, 8.6), "Metal2", "Metal5")
    rect(top, "Metal5", dbox(xs0, 6.6, xs1, bot.bottom + 0.2))

    # ---- B: Metal2 strap down over the ring, then left to the rppd's M pad
    r = kc.rppd(ly, **RPPD)
    rx, ry = -10.0, -12.0
    rp = kc.place(top, r, rx, ry)
    m_pad, p_pad = rp.terminals["M"].box, rp.terminals["P"].box
    yb0, yb1 = m_pad.bottom - 0.07, m_pad.top + 0.07
    rect(top, "Metal2", dbox(xs0, yb0, xs1, b_bar.top))
    rect(top, "Metal2", dbox(m_pad.left, yb0, xs1, yb1))
    geom.via_row(top, "Via1", m_pad)

    # ---- E: Metal2 bar extended right over the ring
    e_ext = dbox(e_bar.right - 1.0, e_bar.bottom, ring.outer.right + 4.0, e_bar.top)
    rect(top, "Metal2", e_ext)

    # ---- pins
    geom.pin(top, "Metal1", "GND", dbox(ring.outer.left, 0.0, ring.inner.left, 1.0))
    geom.pin(top, "Metal1", "BIAS", p_pad)
    geom.pin(top, "Metal2", "BASE", dbox(-2.0, yb0, -1.0, yb1))
    geom.pin(top, "Metal2", "COL", dbox(xs0, 4.5, xs1, 5.5))
    geom.pin(top, "Metal2", "EMIT", dbox(e_ext.right - 1.0, e_ext.bottom, e_ext.right, e_ext.top))
    tb = cp.terminals["top"].box
    geom.pin(top, "TopMetal1", "RFOUT", dbox(tb.center().x - 1, tb.center().y - 1, tb.center().x + 1, tb.center().y + 1))

    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / "kit_probe.gds"
    ly.write(str(gds))
    info = {"gds": str(gds), "topcell": "kit_probe",
            "cells": {"Q1": kc.describe(q), "R1": kc.describe(r), "C1": kc.describe(cap)},
            "placements": {"Q1": [qp.x, qp.y, "in hbt_cell at (0,0)"], "R1": [rp.x, rp.y], "C1": [cp.x, cp.y]},
            "ring": {"inner": list(map(lambda v: round(v, 4), [ring.inner.left, ring.inner.bottom, ring.inner.right, ring.inner.top])),
                     "width": ring.width}}
    (out_dir / "kit_probe_terminals.json").write_text(json.dumps(info, indent=1))
    return info


if __name__ == "__main__":
    # AGRELLE_PROBE_NX=1 builds the same probe around a 1-emitter npn13G2 into
    # build/kit_probe_nx1 (its netlist: kit_probe.cdl with Nx=1).
    nx = int(os.environ.get("AGRELLE_PROBE_NX", NX))
    out = Path(os.environ.get("AGRELLE_BUILD", REPO / "build")) / ("kit_probe" if nx == NX else f"kit_probe_nx{nx}")
    info = build(out, nx)
    print("wrote", info["gds"])
