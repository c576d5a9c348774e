"""Device facts of npn13G2 by simulation (ngspice with the kit's models), for the blocks' hand
analyses: the VBE for a collector current, the fT sweep, the knee voltage and the output admittance
of n devices at a bias. Nothing here is typed in from a datasheet.

Every deck runs in the run folder its caller names and writes its results to a binary raw file
(ngspice `write`) read back by agrelle.ngspice.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from . import corners, ngspice

LE_UNIT_UM = 0.9                # npn13G2 emitter 0.07 x 0.9 um (kit model / LVS deck)
NX_MAX = 10                     # npn13G2 emitters per device, 1..10
KNEE_FRACTION = 0.9             # knee: VCE where Ic reaches this fraction of the active-region line at fixed VBE

RAW_SETUP = "set filetype=binary\n"  # currents are written with `settype notype` so that their raw names stay plain


class DeviceFactError(RuntimeError):
    pass


def vbe_for_ic(devs: str, ic: float, run: Path, corner: str = "typ", vcc: float = 1.5, lo: float = 0.75,
               hi: float = 1.05, step: float = 0.0002) -> float:
    """VBE (base driven from an ideal source, VCE = vcc) at which the devices in `devs` (lines between
    nodes c, b, 0) carry collector current ic, from a DC sweep."""
    deck = f"""* VBE for a collector current
{corners.deck_lines(corner)}
VC c 0 {vcc}
VB b 0 0.9
{devs}
.control
{RAW_SETUP}dc VB {lo} {hi} {step}
let ic = -i(VC)
settype notype ic
write vbe_data.raw ic
quit
.endc
.end
"""
    ngspice.run(deck, run, "vbe", outputs=("vbe_data.raw",))
    p = ngspice.read_raw(run / "vbe_data.raw", plots=1)[0]
    vb, icv = np.real(p.scale), np.real(p.vec("ic"))
    if not icv[0] < ic < icv[-1]:
        raise DeviceFactError(f"collector current {ic * 1e3:.3f} mA outside the VBE sweep {lo}..{hi} V")
    return float(np.interp(ic, icv, vb))


def ft_sweep(run: Path, corner: str = "typ", vce: float = 1.5, nx: int = NX_MAX) -> dict:
    """fT against collector current for one npn13G2 (Nx emitters) at VCE; fT = f*|h21| at 30 GHz
    (single-pole extrapolation of the short-circuit current gain, collector AC-shorted)."""
    deck = f"""* fT sweep of npn13G2 Nx={nx}
{corners.deck_lines(corner)}
VC c 0 {vce}
VB b 0 dc 0.8 ac 1
X1 c b 0 0 npn13G2 Nx={nx}
.control
{RAW_SETUP}set appendwrite
let v = 0.78
while v < 1.001
  alter VB dc = v
  op
  let ic = -i(VC)
  settype notype ic
  write ft_data.raw ic
  ac lin 1 30e9 30e9
  let hm = mag(i(VC)/i(VB))
  write ft_data.raw hm
  let v = v + 0.005
end
quit
.endc
.end
"""
    ngspice.run(deck, run, "ft", outputs=("ft_data.raw",))
    plots = ngspice.read_raw(run / "ft_data.raw")
    ic = np.array([float(np.real(p.vec("ic"))[0]) for p in plots if "ic" in p])
    hm = np.array([float(np.real(p.vec("hm"))[0]) for p in plots if "hm" in p])
    if ic.size != hm.size or ic.size < 20 or len(plots) != 2 * ic.size:
        raise DeviceFactError(f"fT sweep gave {ic.size} op / {hm.size} ac points in {len(plots)} plots")
    ft = hm * 30e9
    k = ft_peak_index(ft)
    le = nx * LE_UNIT_UM
    return {"ic": ic, "ft": ft, "ft_peak": float(ft[k]), "ic_peak": float(ic[k]),
            "j_peak_ma_um": float(ic[k] * 1e3 / le), "nx": nx}


def ft_peak_index(ft) -> int:
    """Index of the greatest fT of a sweep (it sets the emitter's current density); a peak on the first
    or last point means the sweep did not bracket it: DeviceFactError."""
    ft = np.asarray(ft, dtype=float)
    if ft.ndim != 1 or ft.size < 3 or not np.all(np.isfinite(ft)):
        raise DeviceFactError(f"fT sweep of {ft.size} points (need 3 or more, all finite)")
    k = int(np.argmax(ft))
    if k == 0 or k == len(ft) - 1:
        raise DeviceFactError("fT peak at the edge of the sweep: widen it")
    return k


def knee(j_ma_um: float, run: Path, corner: str = "typ", nx: int = NX_MAX, vcc: float = 1.5) -> float:
    """Knee voltage: VCE where Ic first reaches KNEE_FRACTION of the straight line fitted to the
    active region (VCE from vcc/2 to vcc; the line carries the Early and self-heating slope), at the
    VBE that gives the peak-fT current density at VCE = vcc."""
    ic_target = j_ma_um * 1e-3 * nx * LE_UNIT_UM
    vbe = vbe_for_ic(f"X1 c b 0 0 npn13G2 Nx={nx}", ic_target, run, corner, vcc, 0.80, 1.05, 0.0005)
    deck2 = f"""* knee sweep
{corners.deck_lines(corner)}
VC c 0 {vcc}
VB b 0 {vbe}
X1 c b 0 0 npn13G2 Nx={nx}
.control
{RAW_SETUP}dc VC 0 {vcc} 0.005
let ic = -i(VC)
settype notype ic
write vce_data.raw ic
quit
.endc
.end
"""
    ngspice.run(deck2, run, "vce", outputs=("vce_data.raw",))
    p = ngspice.read_raw(run / "vce_data.raw", plots=1)[0]
    vce, ic = np.real(p.scale), np.real(p.vec("ic"))
    act = vce >= vcc / 2
    slope, icpt = np.polyfit(vce[act], ic[act], 1)
    ref = KNEE_FRACTION * (icpt + slope * vce)
    above = ic >= ref
    k = int(np.argmax(above))
    if k == 0 or not above[k]:
        raise DeviceFactError("knee not found")
    g0, g1 = ic[k - 1] - ref[k - 1], ic[k] - ref[k]
    return float(vce[k - 1] + (vce[k] - vce[k - 1]) * (-g0) / (g1 - g0))


def output_admittance(n_dev: int, nx: int, icq: float, f0: float, run: Path, corner: str = "typ",
                      vcc: float = 1.5) -> dict:
    """VBE for the quiescent current of n_dev parallel devices at VCE = vcc, and Y22 at f0 with the
    base AC-shorted: Cout = Im(Y22)/omega, Gout = Re(Y22); Ic and Ib at that bias."""
    devs = "\n".join(f"X{i} c b 0 0 npn13G2 Nx={nx}" for i in range(n_dev))
    vbe = vbe_for_ic(devs, icq, run, corner, vcc)
    deck2 = f"""* Y22 of the core at the bias
{corners.deck_lines(corner)}
VC c 0 dc {vcc} ac 1
VB b 0 {vbe}
{devs}
.control
{RAW_SETUP}set appendwrite
ac lin 1 {f0} {f0}
let y = -i(VC)
settype notype y
write y22_data.raw y
op
let ic = -i(VC)
settype notype ic
let ib = -i(VB)
settype notype ib
write y22_data.raw ic ib
quit
.endc
.end
"""
    ngspice.run(deck2, run, "y22", outputs=("y22_data.raw",))
    ac, op = ngspice.read_raw(run / "y22_data.raw", plots=2)
    y = complex(ac.vec("y")[0])
    w0 = 2 * math.pi * f0
    return {"vbe": vbe, "cout": y.imag / w0, "gout": y.real, "ic": float(np.real(op.vec("ic"))[0]),
            "ib": float(np.real(op.vec("ib"))[0])}
