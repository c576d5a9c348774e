"""pa_core: n_dev x npn13G2 (nx emitters each) in parallel, collectors on COL, bases on BASE,
emitters on GND."""
from __future__ import annotations

from agrelle.circuit import Block, Dev


def circuit(d, desc) -> Block:
    return Block(desc["block"], tuple(desc["pins"]), desc["substrate"], [
        Dev("npn13G2", f"Q{i + 1}", {"C": "COL", "B": "BASE", "E": "GND"}, d.nx) for i in range(d.n_dev)
    ])
