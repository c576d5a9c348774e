"""pa_bias's design record: the mirror reference, the base feed and the stabiliser (sizes in um)."""
from __future__ import annotations

from dataclasses import dataclass

from agrelle.design import Cap, Coil, Res


@dataclass(frozen=True)
class Design:
    qref_nx: int    # emitters of the diode-connected mirror reference QREF
    cref: Cap       # decoupling of the mirror node IBIAS
    rbb: Res        # base feed resistor IBIAS - NF
    lbb: Coil       # base feed spiral NF - BASE
    rb: Res         # stabiliser R between the match output MIN and the base
    cb: Cap         # stabiliser C across RB
