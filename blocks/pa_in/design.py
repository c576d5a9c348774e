"""pa_in's design record: the input DC block and pi match (sizes in um)."""
from __future__ import annotations

from dataclasses import dataclass

from agrelle.design import Cap, Coil


@dataclass(frozen=True)
class Design:
    cdc: Cap        # DC block in series at RFIN
    cim1: Cap       # pi match shunt cap at N1
    lim: Coil       # pi match series spiral N1 - MIN
    cim2: Cap       # pi match shunt cap at MIN
