"""The device table: one place per device kind for its terminals, its simulation line, its LVS line,
its xschem symbol, the reader of the sizes the kit's LVS extracts, and the kit PCell that draws it.

Kinds (key: what a block's topology names):
  npn13G2       kit HBT; size: emitter count nx (int); terminals C B E S
  rppd          kit poly resistor; size: Res(w, l, b); terminals P M, body B
  cap_cmim      kit MIM cap; size: Cap(w, l); terminals PLUS MINUS
  spiral        our own TopMetal2 spiral (agrelle.spiral): simulated with our lumped model,
                extracted by the kit's LVS as an `inductor`; size: Coil; terminals A B SUB
  sg13_lv_nmos, sg13_lv_pmos
                kit low-voltage MOS; size: Mos(w, l, ng, m) (um); terminals D G S B.
                In the table for the driver and bias switches to come; no block uses them yet, so
                their lines are checked against the kit's xschem symbol formats only (tests), not
                against a kit LVS run.

Lines are written exactly the way the kit's xschem symbols write them (their `format` and
`lvs_format`), with the two LVS repairs the kit's deck needs (agrelle.schematic.fix_lvs): npn13G2
with Nx=<n> (the symbol writes m=<n>) and rppd with its value as a number.
"""
from __future__ import annotations

import dataclasses
import re
from dataclasses import dataclass
from typing import Callable

from .design import Cap, Coil, Res
from .passives import rppd_r


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    w: float      # um, total width of one device (all fingers)
    l: float      # um
    ng: int       # fingers
    m: int        # parallel devices


def um(x: float) -> str:
    """A length in um written in metres for SPICE, on a 1 nm grid."""
    return f"{round(x * 1000) / 1000:g}e-6"


def _num(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise DeviceError(f"cannot read number {v!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    s = m.group(2).lower()
    if s not in scale:
        raise DeviceError(f"unknown unit in {v!r}")
    return float(m.group(1)) * scale[s]


@dataclass(frozen=True)
class Kind:
    key: str
    terminals: tuple            # every terminal, in the order of the lines below
    substrate: str | None       # the terminal tied to the block's substrate net when a topology leaves it out
    compared: int               # leading terminals whose nets identify the device after extraction
    two_terminal: bool          # the compared terminals may be extracted in either order
    size_type: type             # int (npn emitters), Res, Cap, Coil, Mos
    symbol: str                 # xschem symbol (kit library path, or ours)
    pin_xy: tuple               # symbol pin offsets (rotation 0), in the order of `terminals`
    extracted: str              # the device class name in the kit LVS extraction
    extracted_nterm: int        # terminals the extraction lists
    size_keys: tuple            # extracted parameters that must agree between two extractions
    pcell: str | None           # SG13_dev PCell (None: drawn by our own code)
    sim: Callable               # (name, nets, size, model) -> simulation line
    lvs: Callable               # (name, nets, size) -> LVS reference line
    attrs: Callable             # (name, size, model, body) -> xschem attributes
    sim_extracted: Callable     # (name, nets, params from the extraction, model) -> simulation line
    synthetic: Callable         # (name, nets, size) -> line in the form of the kit's extraction

    def check_size(self, size, where: str):
        if self.size_type is int:
            if isinstance(size, bool) or not isinstance(size, int):
                raise DeviceError(f"{where}: {self.key} size must be an int, got {size!r}")
        elif not isinstance(size, self.size_type):
            raise DeviceError(f"{where}: {self.key} size must be {self.size_type.__name__}, got {size!r}")


def _j(nets) -> str:
    return " ".join(nets)


# ------------------------------------------------------------------ npn13G2
def _npn_sim(name, nets, nx, model=None):
    return f"X{name} {_j(nets)} npn13G2 Nx={nx}"


def _npn_lvs(name, nets, nx):
    return f"Q{name} {_j(nets)} npn13G2 le=900e-9 we=70.0n Nx={nx}"


def _npn_attrs(name, nx, model=None, body=None):
    return f"name={name} model=npn13G2 spiceprefix=X Nx={nx}"


def _npn_sx(name, nets, p, model=None):
    return f"XQ_{name} {_j(nets)} npn13G2 Nx={int(round(p['Nx']))}"


def _npn_syn(name, nets, nx):
    return f"Q${name} {_j(nets)} npn13G2 we=70n le=900n Nx={nx} m=1"


# ------------------------------------------------------------------ rppd
def _rppd_sim(name, nets, r: Res, model=None):
    p, m_, body = nets
    return f"X{name} {p} {m_} {body} rppd w={um(r.w)} l={um(r.l)} m=1 b={r.b}"


def _rppd_lvs(name, nets, r: Res):
    p, m_, body = nets
    return (f"R{name} {p} {m_} {rppd_r(r.w, r.l, r.b):.6g} $SUB={body} $[rppd] "
            f"w={um(r.w)} l={um(r.l)} b={r.b} m=1")


def _rppd_attrs(name, r: Res, model=None, body=None):
    return f"name={name} model=rppd spiceprefix=X body={body} b={r.b} m=1 w={um(r.w)} l={um(r.l)}"


def _rppd_sx(name, nets, p, model=None):
    return f"XR_{name} {_j(nets)} rppd w={p['w']:.6g} l={p['l']:.6g} b={int(round(p.get('b', 0)))} m=1"


def _rppd_syn(name, nets, r: Res):
    return f"R${name} {_j(nets)} rppd w={r.w}u l={r.l}u ps=0u b={r.b} m=1"


# ------------------------------------------------------------------ cap_cmim
def _cmim_sim(name, nets, c: Cap, model=None):
    return f"X{name} {_j(nets)} cap_cmim w={um(c.w)} l={um(c.l)} m=1"


def _cmim_lvs(name, nets, c: Cap):
    return f"C{name} {_j(nets)} cap_cmim w={um(c.w)} l={um(c.l)} m=1"


def _cmim_attrs(name, c: Cap, model=None, body=None):
    return f"name={name} model=cap_cmim spiceprefix=X w={um(c.w)} l={um(c.l)} m=1"


def _cmim_sx(name, nets, p, model=None):
    return f"XC_{name} {_j(nets)} cap_cmim w={p['w']:.6g} l={p['l']:.6g} m=1"


def _cmim_syn(name, nets, c: Cap):
    return f"C${name} {_j(nets)} cap_cmim w={c.w}u l={c.l}u m=1"


# ------------------------------------------------------------------ our spiral
def spiral_lvs_params(coil: Coil) -> dict:
    """w, s, d (um) and nr_r as the kit's LVS measures our drawn spiral (agrelle.spiral)."""
    from .spiral import Spiral
    return Spiral.from_coil(coil).lvs_params_closed_form()


def _sp_sim(name, nets, coil: Coil, model):
    if not model:
        raise DeviceError(f"spiral {name}: no model name")
    return f"X{name} {_j(nets)} {model}"


def _sp_lvs(name, nets, coil: Coil):
    lv = spiral_lvs_params(coil)
    # nets in this device's order (A, B, SUB): a layout places each spiral so that its A net is the
    # deck's first terminal (agrelle.spiral.Spiral.lvs_line gives the deck's ordering rule)
    return f"L{name} {_j(nets)} inductor w={lv['w']:g}u s={lv['s']:g}u d={lv['d']:g}u nr_r={int(lv['nr_r'])}"


def _sp_attrs(name, coil: Coil, model=None, body=None):
    lv = spiral_lvs_params(coil)
    f = lambda v: f"{v:g}u"  # noqa: E731
    return (f"name={name} spiceprefix=X model={model} "
            f"w={f(lv['w'])} s={f(lv['s'])} d={f(lv['d'])} nr_r={int(lv['nr_r'])}")


def _sp_sx(name, nets, p, model):
    return f"XL_{name} {_j(nets)} {model}"


def _sp_syn(name, nets, coil: Coil):
    lv = spiral_lvs_params(coil)
    return f"1${name} {_j(nets)} inductor w={lv['w']}u s={lv['s']}u d={lv['d']}u nr_r={lv['nr_r']}"


# ------------------------------------------------------------------ MOS (kit sg13_lv_*)
def _mos(model):
    def sim(name, nets, m: Mos, _model=None):
        return f"X{name} {_j(nets)} {model} w={um(m.w)} l={um(m.l)} ng={m.ng} m={m.m}"

    def lvs(name, nets, m: Mos):
        return f"M{name} {_j(nets)} {model} w={um(m.w)} l={um(m.l)} ng={m.ng} m={m.m}"

    def attrs(name, m: Mos, _model=None, body=None):
        return f"name={name} model={model} spiceprefix=X w={um(m.w)} l={um(m.l)} ng={m.ng} m={m.m}"

    def sx(name, nets, p, _model=None):
        return f"XM_{name} {_j(nets)} {model} w={p['w']:.6g} l={p['l']:.6g} ng={int(round(p.get('ng', 1)))} m=1"

    def syn(name, nets, m: Mos):
        return f"M${name} {_j(nets)} {model} L={m.l}u W={m.w}u"
    return sim, lvs, attrs, sx, syn


_NMOS = _mos("sg13_lv_nmos")
_PMOS = _mos("sg13_lv_pmos")

KINDS: dict[str, Kind] = {
    "npn13G2": Kind("npn13G2", ("C", "B", "E", "S"), "S", 3, False, int, "sg13g2_pr/npn13G2.sym",
                    ((20, -30), (-20, 0), (20, 30), (20, 0)), "npn13G2", 4, ("Nx",), "npn13G2",
                    _npn_sim, _npn_lvs, _npn_attrs, _npn_sx, _npn_syn),
    "rppd": Kind("rppd", ("P", "M", "B"), "B", 2, True, Res, "sg13g2_pr/rppd.sym",
                 ((0, -30), (0, 30)), "rppd", 3, ("w", "l", "b"), "rppd",
                 _rppd_sim, _rppd_lvs, _rppd_attrs, _rppd_sx, _rppd_syn),
    "cap_cmim": Kind("cap_cmim", ("PLUS", "MINUS"), None, 2, True, Cap, "sg13g2_pr/cap_cmim.sym",
                     ((0, -30), (0, 30)), "cap_cmim", 2, ("w", "l"), "cmim",
                     _cmim_sim, _cmim_lvs, _cmim_attrs, _cmim_sx, _cmim_syn),
    "spiral": Kind("spiral", ("A", "B", "SUB"), "SUB", 2, False, Coil, "spiral.sym",
                   ((0, -30), (0, 30), (20, 0)), "inductor", 3, ("w", "s", "d", "nr_r"), None,
                   _sp_sim, _sp_lvs, _sp_attrs, _sp_sx, _sp_syn),
    "sg13_lv_nmos": Kind("sg13_lv_nmos", ("D", "G", "S", "B"), "B", 3, False, Mos, "sg13g2_pr/sg13_lv_nmos.sym",
                         ((20, -30), (-20, 0), (20, 30), (20, 0)), "sg13_lv_nmos", 4, ("w", "l"), "nmos",
                         *_NMOS),
    "sg13_lv_pmos": Kind("sg13_lv_pmos", ("D", "G", "S", "B"), "B", 3, False, Mos, "sg13g2_pr/sg13_lv_pmos.sym",
                         ((20, 30), (-20, 0), (20, -30), (20, 0)), "sg13_lv_pmos", 4, ("w", "l"), "pmos",
                         *_PMOS),
}
BY_EXTRACTED = {k.extracted: k for k in KINDS.values()}


def kind(key: str) -> Kind:
    try:
        return KINDS[key]
    except KeyError:
        raise DeviceError(f"unknown device kind {key!r}; known: {', '.join(KINDS)}") from None


def extracted_kind(model: str) -> Kind:
    try:
        return BY_EXTRACTED[model]
    except KeyError:
        raise DeviceError(f"unknown extracted device class {model!r}; known: {', '.join(BY_EXTRACTED)}") from None


def read_extracted(params: dict) -> dict:
    """Parameters of a line of the kit's LVS extraction (key=value strings) as numbers (SI units)."""
    return {k: _num(v) for k, v in params.items()}


def same_size(kind_key: str, a: dict, b: dict, rel: float = 1e-6) -> bool:
    """Two extracted devices of one kind have the same size (the kind's size parameters agree)."""
    import math
    k = extracted_kind(kind_key)
    return all(math.isclose(a.get(p, 0.0), b.get(p, 0.0), rel_tol=rel, abs_tol=1e-12) for p in k.size_keys)


def extracted_matches(kind_key: str, size, params: dict) -> bool:
    """An extracted device's parameters (SI) agree with a schematic size: exactly for the kit's own
    devices (the kit deck compares them to 1e-6), within the deck's 5 % on w, s, d for our spirals."""
    import math
    k = kind(kind_key)
    if k.key == "spiral":
        lv = spiral_lvs_params(size)
        return all(abs(params[x] * 1e6 - lv[x]) <= 0.05 * lv[x] for x in ("w", "s", "d")) and \
            int(round(params["nr_r"])) == int(lv["nr_r"])
    if k.key == "npn13G2":
        return int(round(params["Nx"])) == size
    if k.key == "rppd":
        return (math.isclose(params["w"], size.w * 1e-6, rel_tol=1e-6) and
                math.isclose(params["l"], size.l * 1e-6, rel_tol=1e-6))
    if k.key == "cap_cmim":
        return (math.isclose(params["w"], size.w * 1e-6, rel_tol=1e-6) and
                math.isclose(params["l"], size.l * 1e-6, rel_tol=1e-6))
    return (math.isclose(params["w"], size.w * 1e-6, rel_tol=1e-6) and
            math.isclose(params["l"], size.l * 1e-6, rel_tol=1e-6))


def size_fields(size) -> dict:
    return dataclasses.asdict(size) if dataclasses.is_dataclass(size) else {"nx": size}
