"""pa_core's design record: the output device array."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Design:
    n_dev: int      # npn13G2 devices in parallel, each in its own substrate ring
    nx: int         # emitters per device (0.07 x 0.9 um each)
