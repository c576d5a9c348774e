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
