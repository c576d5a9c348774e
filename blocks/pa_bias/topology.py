"""pa_bias: mirror reference QREF (npn13G2, diode-connected, fed from IBIAS) with CREF, the base
feed RBB (rppd) + LBB (our spiral) from the mirror node to the base, and the stabiliser RB (rppd)
|| CB (cap_cmim) between the match output MIN and the base."""
from __future__ import annotations

from agrelle.circuit import Block, Dev


def circuit(d, desc) -> Block:
    return Block(desc["block"], tuple(desc["pins"]), desc["substrate"], [
        Dev("npn13G2", "QREF", {"C": "IBIAS", "B": "IBIAS", "E": "GND"}, d.qref_nx),
        Dev("cap_cmim", "CREF", {"PLUS": "IBIAS", "MINUS": "GND"}, d.cref),
        Dev("rppd", "RBB", {"P": "IBIAS", "M": "NF"}, d.rbb),
        Dev("spiral", "LBB", {"A": "NF", "B": "BASE"}, d.lbb),
        Dev("rppd", "RB", {"P": "MIN", "M": "BASE"}, d.rb),
        Dev("cap_cmim", "CB", {"PLUS": "MIN", "MINUS": "BASE"}, d.cb),
    ])
