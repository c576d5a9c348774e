"""pa_ab_load's design record: the class-AB load (sizes in um)."""
from __future__ import annotations

from dataclasses import dataclass

from agrelle.design import Cap, Coil


@dataclass(frozen=True)
class Design:
    lp: Coil        # shunt spiral COL - VCC, resonating the device output capacitance
    cs: Cap         # series cap COL - RFOUT (L-section and DC block)
    lo: Coil        # shunt spiral RFOUT - GND (L-section)
    cdec: Cap       # VCC decoupling
