"""pa_f1's design record: the inverse class-F stage's operating point and the figures its load was
sized from."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Design:
    vcc: float                     # V, nominal supply (the corners scale it), chosen from the breakdown row
    ibias: float                   # A, current into IBIAS for the quiescent collector current
    icq_target: float              # A, quiescent collector current of the core
    ropt: float                    # ohm, the fundamental load the devices are to see (inverse class-F)
    vk: float                      # V, knee voltage of npn13G2 at the peak-fT current density, at VCC
    cp: float                      # F, output capacitance of the core at its bias (CP of the load network)
    gout: float                    # S, output conductance of the core at its bias
    backannotated_from: str | None  # sha256 (12 hex) of the design a committed layout was drawn from
    # Currents a layout's wires are to be sized for (as pa_ab's), from the analysis:
    i_core_peak: float             # A, peak collector current at the OP1dB target drive (inverse class-F waveform)
    i_core_dc: float               # A, DC collector current at the Psat target (inverse class-F waveform)
    i_input_peak: float            # A, peak RF current into the match output (MIN) at the OP1dB target drive
    i_bias_dc: float               # A, IBIAS plus the core's base DC at that drive
