"""The one-device bench of tests/test_vbic_qco.py: one npn13G2 (Nx=10) at f0 = 28 GHz, typ corner.

Circuit (deck()):
    VCC vcc 0 dc 1.5                        supply
    LCH vcc c 2 nH                          choke (j352 ohm at f0, 7 x RL)
    CDC c out 2 pF                          DC block (j2.8 ohm at f0)
    RL out 0 50                             load
    VS src 0 dc VB sin(VB A f0)             base bias and drive
    RS src b 10                             source resistance
    X1 c b 0 0 npn13G2 Nx=10 selft=0        the device, emitter and substrate grounded
selft=0 turns the kit's self-heating off (rth = 0): with it on, rth*cth of one Nx=10 device is about
5.5 ns (150 periods), and the device temperature, not the numerics, would set how long a run settles.
The choke and DC block are small so that the bias network settles in a few periods.

The run covers `settle` + `periods` whole periods from the DC operating point with `.tran T/spp
tstop 0 T/steps` (T/steps is the time-step cap) and `.options reltol=...`; ngspice writes the native
points (v(out), v(b), v(c) and Vbci, the device's intrinsic base-collector voltage @q.x1.qnpn13g2[vbc])
and then v(out) linearized on the T/spp grid. Pout at f0 is |V1|^2/(2 RL) from agrelle.rf.harmonics
over the last `periods` periods of the uniform grid; the greatest base-collector voltages (terminal
v(b)-v(c) and intrinsic Vbci) are taken over the same window on the native points.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from agrelle import corners, ngspice, rf

F0 = 28e9
VCC = 1.5
RL = 50.0
RS = 10.0
L_CHOKE = 2e-9
C_BLOCK = 2e-12
NX = 10
SPP = 64            # output grid: samples per period
VBIAS = 0.93        # base DC bias (Ic 18 mA at VCE 1.5 V, no drive: ngspice DC sweep, selft=0)
DEV = "q.x1.qnpn13g2"


def deck(hbt: str, amp: float, steps: int, reltol: float, settle: int, periods: int,
         vbias: float = VBIAS, spp: int = SPP) -> str:
    period = 1.0 / F0
    tstop = (settle + periods) * period
    return (
        f"* npn13G2 Nx={NX} at {F0 / 1e9:g} GHz, drive {amp:g} V, model {hbt}, cap T/{steps}, reltol {reltol:g}\n"
        + corners.deck_lines("typ", hbt=hbt)
        + f"VCC vcc 0 dc {VCC:g}\n"
        + f"LCH vcc c {L_CHOKE:g}\n"
        + f"CDC c out {C_BLOCK:g}\n"
        + f"RL out 0 {RL:g}\n"
        + f"VS src 0 dc {vbias:g} sin({vbias:g} {amp:.9g} {F0:.9g} 0 0 0)\n"
        + f"RS src b {RS:g}\n"
        + f"X1 c b 0 0 npn13G2 Nx={NX} selft=0\n"
        + f".save v(out) v(b) v(c) @{DEV}[vbc]\n"
        + f".options reltol={reltol:g}\n"
        + f".tran {period / spp:.15g} {tstop:.15g} 0 {period / steps:.15g}\n"
        + ".control\nset filetype=binary\nrun\n"
        + f"let vbci = @{DEV}[vbc]\nsettype notype vbci\n"
        + "write tran_data.raw v(out) v(b) v(c) vbci\n"
        + "linearize v(out)\nset appendwrite\nwrite tran_data.raw v(out)\n"
        + "quit\n.endc\n.end\n"
    )


def run(folder: Path, hbt: str, amp: float, steps: int, reltol: float, settle: int, periods: int,
        vbias: float = VBIAS) -> dict:
    """Run one deck in `folder` and return Pout (dBm) and the greatest base-collector voltages."""
    log = ngspice.run(deck(hbt, amp, steps, reltol, settle, periods, vbias), folder, "bench",
                      outputs=("tran_data.raw",))
    corners.check_temp_in_log(log, "typ")
    nat, lin = ngspice.read_raw(Path(folder) / "tran_data.raw", plots=2)
    period = 1.0 / F0
    t0, t1 = settle * period, (settle + periods) * period
    t = lin.scale
    i0 = settle * SPP
    i1 = i0 + periods * SPP
    if t.size < i1 or abs(t[i0] - t0) > 1e-3 * period / SPP:
        raise AssertionError(f"uniform grid of {t.size} points does not hold the window {i0}:{i1}")
    h = rf.harmonics(t[i0:i1], lin.vec("v(out)")[i0:i1], F0)
    pout = abs(h[1]) ** 2 / (2 * RL)
    tn = nat.scale
    w = (tn >= t0 - 1e-18) & (tn <= t1 + 1e-18)
    return {"pout_dbm": float(rf.w_to_dbm(pout)),
            "vbc_max": float(np.max(nat.vec("v(b)")[w] - nat.vec("v(c)")[w])),
            "vbci_max": float(np.max(nat.vec("vbci")[w])),
            "points": int(tn.size)}
