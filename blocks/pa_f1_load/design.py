"""pa_f1_load's design record: the inverse class-F load (sizes in um)."""
from __future__ import annotations

from dataclasses import dataclass

from agrelle.design import Cap, Coil


@dataclass(frozen=True)
class Design:
    lp1: Coil       # parallel network, tank 1 (resonant between f0 and 2f0), COL - P1
    cp1: Cap
    lp2: Coil       # parallel network, tank 2 (resonant between 2f0 and 3f0), P1 - P2
    cp2: Cap
    lp3: Coil       # parallel network, series inductor P2 - VCC (the DC feed runs through LP1, LP2, LP3)
    ls: Coil        # series network, 2f0 tank, COL - S1
    cs: Cap
    com: Cap        # series network, capacitor S1 - RFOUT (cancels the tank's f0 reactance; DC block)
    lo: Coil        # shunt spiral RFOUT - GND: with COM, the step down from 50 ohm to the load the device wants
    cdec: Cap       # VCC decoupling
