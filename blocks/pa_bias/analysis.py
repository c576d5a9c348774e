"""pa_bias's hand analysis: the base feed, the stabiliser and the mirror reference, and IBIAS for the
quiescent collector current (by DC runs the top's analysis supplies)."""
from __future__ import annotations

from agrelle.design import Cap, Res
from agrelle.passives import cmim_side_um, rppd_dims
from agrelle.spiral import Spiral

from .design import Design

# Thesis starting values (Class-AB, F and F-1 PAs at 28 GHz thesis, Table 3.3 and section 3.5)
RBB_OHM = 195.0                 # base feed DC resistance, < 250 ohm (section 3.5)
LBB_H = 500e-12                 # feed isolation inductance (Table 3.3)
RB_OHM = 100.0                  # stabilising R of the base R||C (thesis Table 3.3 has 7 ohm; with 7 ohm
                                # K fell to -4 near 6 GHz here: see blocks/pa_ab/notes.md)
CB_F = 300e-15                  # stabilising C of the base R||C (thesis 1000 fF; see blocks/pa_ab/notes.md)
CREF_F = 1.0e-12                # mirror reference decoupling
NX_REF = 1                      # mirror reference device
LBB_W_UM, LBB_S_UM = 4.0, 3.0   # LBB spiral width and spacing


class BiasError(RuntimeError):
    pass


def cap(c: float) -> Cap:
    s = cmim_side_um(c)
    return Cap(s, s)


def res(r: float) -> Res:
    d = rppd_dims(r)
    return Res(d["w"], d["l"], d["b"])


def design(f0: float, say) -> Design:
    lbb = Spiral.solve_for_L(LBB_H, width=LBB_W_UM, spacing=LBB_S_UM)
    say(f"feed: RBB = {RBB_OHM:.0f} ohm (< 250 ohm, thesis section 3.5), LBB = {LBB_H * 1e12:.0f} pH (thesis Table 3.3)")
    say(f"  LBB spiral: {lbb.describe(f0)}")
    say(f"stabiliser: RB = {RB_OHM:.0f} ohm || CB = {CB_F * 1e15:.0f} fF between the match and the base "
        f"(thesis Table 3.3 form; values from the search in blocks/pa_ab/notes.md)")
    return Design(qref_nx=NX_REF, cref=cap(CREF_F), rbb=res(RBB_OHM), lbb=lbb.to_coil(), rb=res(RB_OHM),
                  cb=cap(CB_F))


def tune_ibias(icq_of, icq: float, ratio: float, iters: int = 6) -> dict:
    """IBIAS for the quiescent collector current icq: secant on icq_of(ibias) (a DC run of the mirror
    with the output devices), started at icq / ratio, a fixed number of iterations."""
    x0 = icq / ratio
    f0 = icq_of(x0) - icq
    x1 = x0 * 1.2
    f1 = icq_of(x1) - icq
    for _ in range(iters):
        if abs(f1) < 1e-3 * icq or f1 == f0:
            break
        x0, x1, f0 = x1, x1 - f1 * (x1 - x0) / (f1 - f0), f1
        f1 = icq_of(x1) - icq
    if abs(f1) > 0.02 * icq:
        raise BiasError(f"IBIAS tuning missed Icq by {f1 * 1e3:.2f} mA")
    return {"ibias": x1, "icq": f1 + icq, "ratio_nominal": ratio}
