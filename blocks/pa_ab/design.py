"""pa_ab's design record: the stage's operating point and the figures its children were sized from."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Design:
    vcc: float                     # V, nominal supply (the corners scale it)
    ibias: float                   # A, current into IBIAS for the quiescent collector current
    icq_target: float              # A, quiescent collector current of the core
    ropt: float                    # ohm, the load line the devices are to see
    vk: float                      # V, knee voltage of npn13G2 at the peak-fT current density
    backannotated_from: str | None  # sha256 (12 hex) of the design a committed layout was drawn from
    # Currents the layout's wires are sized for (agrelle.layout.routes.class_currents), from the analysis:
    i_core_peak: float             # A, peak collector current of the core at the OP1dB target (Ipk)
    i_core_dc: float               # A, DC supply current at that drive: DC term of the clipped class-AB
                                   #    collector current (Icq + Ia cos, Icq + Ia = Ipk, clipped at 0)
    i_input_peak: float            # A, peak RF current into the match output (MIN) and the base at that
                                   #    drive: sqrt(2 Pin / Re Zin(MIN)), Pin = Pout / least gain
    i_bias_dc: float               # A, IBIAS plus the core's base DC at that drive (i_core_dc / beta)
