"""pa_ab_load: shunt spiral LP from the collector to VCC (resonates the device output capacitance),
series CS to RFOUT and shunt spiral LO at RFOUT (a high-pass L-section down to Ropt; notes.md),
VCC decoupling CDEC."""
from __future__ import annotations

from agrelle.circuit import Block, Dev


def circuit(d, desc) -> Block:
    return Block(desc["block"], tuple(desc["pins"]), desc["substrate"], [
        Dev("spiral", "LP", {"A": "COL", "B": "VCC"}, d.lp),
        Dev("cap_cmim", "CS", {"PLUS": "COL", "MINUS": "RFOUT"}, d.cs),
        Dev("spiral", "LO", {"A": "RFOUT", "B": "GND"}, d.lo),
        Dev("cap_cmim", "CDEC", {"PLUS": "VCC", "MINUS": "GND"}, d.cdec),
    ])
