"""pa_f1_load: the inverse class-F load of the Class-AB, F and F-1 PAs at 28 GHz thesis, section 3.6.5:
a parallel network from the collector to VCC (tanks LP1 || CP1 and LP2 || CP2 in series with LP3),
a series network to the output (the 2f0 tank LS || CS in series with COM), and a shunt spiral LO at
RFOUT that with COM steps 50 ohm down to the load the device wants (blocks/pa_f1/notes.md);
VCC decoupling CDEC."""
from __future__ import annotations

from agrelle.circuit import Block, Dev


def circuit(d, desc) -> Block:
    return Block(desc["block"], tuple(desc["pins"]), desc["substrate"], [
        Dev("spiral", "LP1", {"A": "COL", "B": "P1"}, d.lp1),
        Dev("cap_cmim", "CP1", {"PLUS": "COL", "MINUS": "P1"}, d.cp1),
        Dev("spiral", "LP2", {"A": "P1", "B": "P2"}, d.lp2),
        Dev("cap_cmim", "CP2", {"PLUS": "P1", "MINUS": "P2"}, d.cp2),
        Dev("spiral", "LP3", {"A": "P2", "B": "VCC"}, d.lp3),
        Dev("spiral", "LS", {"A": "COL", "B": "S1"}, d.ls),
        Dev("cap_cmim", "CS", {"PLUS": "COL", "MINUS": "S1"}, d.cs),
        Dev("cap_cmim", "COM", {"PLUS": "S1", "MINUS": "RFOUT"}, d.com),
        Dev("spiral", "LO", {"A": "RFOUT", "B": "GND"}, d.lo),
        Dev("cap_cmim", "CDEC", {"PLUS": "VCC", "MINUS": "GND"}, d.cdec),
    ])
