"""pa_core's hand analysis: the emitter length from the current density at peak fT, and the device
count (Class-AB, F and F-1 PAs at 28 GHz thesis, section 3.2.2)."""
from __future__ import annotations

import math

from agrelle.hbt import LE_UNIT_UM, NX_MAX

from .design import Design


def size(ipk: float, j_peak_ma_um: float) -> tuple[Design, dict]:
    """Emitter length = Ipk / J_peak, rounded up to whole emitters, then to devices of NX_MAX emitters.
    Returns the design and the numbers for the report."""
    le_tot = ipk * 1e3 / j_peak_ma_um
    n_em = math.ceil(le_tot / LE_UNIT_UM)
    n_dev = math.ceil(n_em / NX_MAX)
    return Design(n_dev=n_dev, nx=NX_MAX), {"le_um": le_tot, "n_emitters": n_em,
                                            "le_drawn_um": n_dev * NX_MAX * LE_UNIT_UM}
