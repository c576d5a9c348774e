"""pa_in: DC block CDC from RFIN to N1, then the pi match CIM1 (N1 to GND) - LIM (N1 to MIN) -
CIM2 (MIN to GND). MIN is the match's output towards the base network."""
from __future__ import annotations

from agrelle.circuit import Block, Dev


def circuit(d, desc) -> Block:
    return Block(desc["block"], tuple(desc["pins"]), desc["substrate"], [
        Dev("cap_cmim", "CDC", {"PLUS": "RFIN", "MINUS": "N1"}, d.cdc),
        Dev("cap_cmim", "CIM1", {"PLUS": "N1", "MINUS": "GND"}, d.cim1),
        Dev("spiral", "LIM", {"A": "N1", "B": "MIN"}, d.lim),
        Dev("cap_cmim", "CIM2", {"PLUS": "MIN", "MINUS": "GND"}, d.cim2),
    ])
