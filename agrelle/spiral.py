"""Our own planar square spirals on TopMetal2: geometry, layout, lumped model, LVS line.

One object, `Spiral`, is used three ways:

1. Lumped model (`L`, `R_dc`, `R_ac`, `caps`, `subckt`).  A hand model from the
   drawn geometry; there is no field solver behind any number here.
2. Layout (`draw`, `regions`).  Drawn with klayout.db; no kit macro or PCell is
   used or copied.  The cell is recognised by the kit's KLayout LVS as an
   `inductor` (inductor2) device.
3. LVS device line (`lvs_line`), in the units the kit's LVS compares, with the
   values the kit's deck measures on the drawn shapes (`lvs_params`).

Drawn shape (local coordinates, um; the outer square of the coil is [0, D] x [0, D]):

* TopMetal2 (134/0) square spiral, clockwise from the outer end: the outer end
  (lead LA) leaves the bottom-left corner downwards; turns step inwards by
  p = width + spacing.  D = inner + 2 N width + 2 (N - 1) spacing.
* The inner end is brought out under the winding on TopMetal1 (126/0), straight
  down, with a TopVia2 (133/0) array at each end; lead LB leaves on TopMetal2
  next to LA.  Both leads leave the same (bottom) side for every turn count:
  for half-integer turns the inner end lies at the top of the opening and the
  underpass runs down through the opening.  One turn needs no underpass.
* IND (27/0) rectangle enclosing the coil (keep-out margin on three sides, its
  bottom edge flush with the bottom of the LB via pad); IND.pin (27/2)
  rectangles crossing the IND bottom edge on each lead, inset by width/4 from
  the lead edges; IND.text (27/25) "LA" / "LB" inside them; TEXT (63/0)
  "inductor2" inside IND; PWell:block (46/21) over the IND area (so that the
  substrate under the coil is the bulk wafer the substrate model assumes, as
  the kit's own inductor cell also does).
* Leads run `lead_len` um beyond the IND edge on TopMetal2; `lead_a`, `lead_b`
  give their end points (`Lead`: x, y, layer, width, direction).

How the kit's LVS measures it (read in the kit's
libs.tech/klayout/tech/lvs/rule_decks: ind_derivations.lvs, ind_extraction.lvs,
custom_extractor.lvs calc_ind_params, custom_devices.lvs DeviceCustomInd):

* core = (TopMetal2 + TopMetal1) and IND, merged; ports = IND.pin and core,
  touching an IND edge, labelled LA / LB; meas = TopMetal2 and core.
* w = least nonzero width_check distance of meas (projection metrics,
  min projection 10 dbu, limit = longest IND edge).
* s = least space_check distance of meas (the deck passes the metrics object
  where Ruby expects whole_edges, so: Euclidian, whole edges): turn gaps and
  lead gaps alike.
* nr_r = number of separate TopMetal2 pieces in core (here 2: winding and the
  LB pad; 1 for a one-turn spiral).  It is NOT the turn count.  It has no
  tolerance entry, yet the kit LVS rejects a reference nr_r off by one (probe).
* d: the bounding-box edges of core that touch a port are removed, and so is
  every box edge that shares a point with a removed edge; d = (total length of
  what is left) - 2 (nr_r - 1) s - 2 nr_r w, floored at 0.  With both ports on
  one box edge and away from its corners (that is why the pins are inset) only
  the opposite edge is left, so d = D - 2 (nr_r - 1) s - 2 nr_r w.  For our
  spirals that equals the drawn inner diameter only for 1 and 2 turns; for
  other turn counts it is d_inner + 2 (N - 2)(w + s).  Ports on two sides give
  d = 0 for any size, which is why both leads leave one side.
* w, s, d are compared within 5 % (relative; custom_devices.lvs DeviceCustomInd:
  EqualDeviceParameters(w/s/d, 0.0, 0.05)); nr_r must be equal (see above).
* Terminal order is by port position (smallest lower-left x, then y) in the
  frame of the cell holding the spiral, not by the LA / LB label, and the two
  terminals are not swappable (probe: swapped nets fail): `lvs_line` orders
  the nets from the pins as drawn in that cell; instance rotation or mirroring
  of that cell does not change it (probe).
* IND.text LA / LB also label the lead nets: drawn flat in a cell with
  top-level ports they rename them ("LA,a") and the kit's strict top-port
  check fails; use `make_cell` and instantiate (probe).
* TopMetal1/TopMetal2 inside IND are taken out of net connectivity
  (topmetal*_con = topmetal* not IND): nothing may be wired through an IND
  area; leads connect only on TopMetal2 through the IND.pin overlap.
* The third terminal connects to the p-well / substrate region under IND
  (pwell or PWell:block inside IND), i.e. the substrate net of the layout.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .passives import F0, LAYER_RS_T, R_TOPVIA2, bar_L, skin_factor

# ---------------------------------------------------------------------------
# Kit figures. Source: SG13G2 Process Specification (IHP open PDK), section given.
# ---------------------------------------------------------------------------
# Sheet resistances (RSTM2 target 11 mohm/sq, 7.5 .. 14.5; RSTM1 18, 15 .. 21; section 2.13),
# thicknesses (TTM2 3.0 um, TTM1 2.0 um; section 2.16) and TopVia2 (RTV2 1.1 ohm; section 2.14):
# the one copy in agrelle.passives.
RS_TM2, T_TM2 = LAYER_RS_T["TopMetal2"]
RS_TM1, T_TM1 = LAYER_RS_T["TopMetal1"]
R_TV2 = R_TOPVIA2
CA_TM2_TM1 = 13e-6    # F/m^2 (= 13 aF/um^2), CATOPMET2 target, section 2.17
RHO_SUB = 0.50        # ohm m (= 50 ohm cm), RSBLK target (37.5 .. 62.5), section 2.13
EPS_R_OX = 4.1        # relative permittivity of the inter-metal oxide, section 1.1 figure
# Dielectric and metal thicknesses from the silicon surface up, nm (section 2.16):
# TSTI 400 (field oxide: no Activ under IND), TILD0 640, TMET1 420, TILD1 540, TMET2 490,
# TILD2 540, TMET3 490, TILD3 540, TMET4 490, TILD4 540, TMET5 490, TILDTM1 850.
_H_TM1_BOTTOM_NM = 400 + 640 + 420 + 540 + 490 + 540 + 490 + 540 + 490 + 540 + 490 + 850
H_TM1 = _H_TM1_BOTTOM_NM * 1e-9                 # 6.43 um: TopMetal1 bottom above silicon
H_TM2 = (_H_TM1_BOTTOM_NM + 2000 + 2800) * 1e-9  # 11.23 um: + TTM1 + TILTM2
# Not from the kit:
EPS_R_SI = 11.9       # silicon, textbook value
MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# Layout rules used (SG13G2 Layout Rules): TM2.a/TM2.b 2.00 um (5.25), TM1.a 1.64 um (5.22),
# TV2.a 0.90, TV2.b 1.06, TV2.c/TV2.d 0.50 um (5.24), Slt.c 30 um (7.3: wider metal needs
# slits; not required inside IND (Slt.e2) but our leads leave IND, and the kit's DRC deck does
# not check Slt.c, so it is enforced here).
TM2_MIN_W = 2.0
TM2_MIN_S = 2.0
SLIT_MAX_W = 30.0
TV2_SIZE_NM, TV2_SPACE_NM, TV2_ENC_NM = 900, 1060, 500
GRID_NM = 5           # kit manufacturing grid (offgrid check)

LAYERS = {
    "TopMetal2": (134, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "IND": (27, 0),
    "IND.pin": (27, 2),
    "IND.text": (27, 25),
    "TEXT": (63, 0),
    "PWell.block": (46, 21),
}

# Mohan, Hershenson, Boyd, Lee, "Simple accurate expressions for planar spiral
# inductances", IEEE JSSC 34(10), 1999: Table I (modified Wheeler K1, K2), Table II
# (current sheet c1..c4), Table III (monomial beta, alpha1..alpha5; L in nH, lengths in um).
_WHEELER = {"square": (2.34, 2.75), "hexagonal": (2.33, 3.82), "octagonal": (2.25, 3.55)}
_SHEET = {"square": (1.27, 2.07, 0.18, 0.13), "hexagonal": (1.09, 2.23, 0.00, 0.17),
          "octagonal": (1.07, 2.29, 0.00, 0.19)}
_MONO = {"square": (1.62e-3, -1.21, -0.147, 2.40, 1.78, -0.030),
         "hexagonal": (1.28e-3, -1.24, -0.174, 2.47, 1.77, -0.049),
         "octagonal": (1.33e-3, -1.21, -0.163, 2.43, 1.75, -0.049)}

# F0 (imported from agrelle.passives) is the specification's frequency.
# Formula behind the model inductance.  "greenhouse": partial-inductance sum over the drawn
# bars (winding, underpass, leads) with thick-bar self terms (w + t).  Mohan's expressions
# describe thin sheets; with TopMetal2 3 um thick they come out 5-20 % above the thick-bar
# sum (thin-bar sum agrees with them within about 4 %), so the thick-bar sum is the default.
DEFAULT_FORMULA = "greenhouse"


class SpiralError(ValueError):
    """A spiral that cannot be drawn or modelled as asked."""


# ---------------------------------------------------------------------------
# Inductance formulas (lengths in um, result in H)
# ---------------------------------------------------------------------------
def _check_mohan(n, d_out, d_in):
    if not (n > 0 and d_out > d_in > 0):
        raise SpiralError(f"need n > 0 and d_out > d_in > 0 (n={n}, d_out={d_out}, d_in={d_in})")


def L_current_sheet(n: float, d_out: float, d_in: float, shape: str = "square") -> float:
    """Current-sheet expression, Mohan et al. 1999 eq. (3) with Table II:
    L = mu0 n^2 d_avg c1 / 2 * (ln(c2/rho) + c3 rho + c4 rho^2),
    d_avg = (d_out + d_in)/2, rho = (d_out - d_in)/(d_out + d_in)."""
    _check_mohan(n, d_out, d_in)
    c1, c2, c3, c4 = _SHEET[shape]
    d_avg = 0.5 * (d_out + d_in) * 1e-6
    rho = (d_out - d_in) / (d_out + d_in)
    return MU0 * n * n * d_avg * c1 / 2 * (math.log(c2 / rho) + c3 * rho + c4 * rho * rho)


def L_wheeler(n: float, d_out: float, d_in: float, shape: str = "square") -> float:
    """Modified Wheeler expression, Mohan et al. 1999 eq. (1) with Table I:
    L = K1 mu0 n^2 d_avg / (1 + K2 rho)."""
    _check_mohan(n, d_out, d_in)
    k1, k2 = _WHEELER[shape]
    d_avg = 0.5 * (d_out + d_in) * 1e-6
    rho = (d_out - d_in) / (d_out + d_in)
    return k1 * MU0 * n * n * d_avg / (1 + k2 * rho)


def L_monomial(n: float, d_out: float, d_in: float, w: float, s: float,
               shape: str = "square") -> float:
    """Data-fitted monomial, Mohan et al. 1999 eq. (4) with Table III:
    L[nH] = beta d_out^a1 w^a2 d_avg^a3 n^a4 s^a5 (lengths in um)."""
    _check_mohan(n, d_out, d_in)
    b, a1, a2, a3, a4, a5 = _MONO[shape]
    d_avg = 0.5 * (d_out + d_in)
    return b * d_out ** a1 * w ** a2 * d_avg ** a3 * n ** a4 * s ** a5 * 1e-9




def _gmd(d_um: float, w_um: float) -> float:
    """Geometric mean distance of two parallel strips of width w at centre distance d
    (Greenhouse 1974, series in w/d); d = 0 (same line) uses 0.2235 w."""
    if d_um <= 0:
        return 0.2235 * w_um
    r = (w_um / d_um) ** 2
    return d_um * math.exp(-(r / 12 + r ** 2 / 60 + r ** 3 / 168 + r ** 4 / 360 + r ** 5 / 660))


def _mutual_parallel(a1, a2, b1, b2, d_um):
    """Neumann mutual inductance (H) of two parallel filaments along one axis,
    spans [a1, a2] and [b1, b2] (um), at distance d (um), currents both +axis."""
    d = d_um

    def g(u):
        return u * math.asinh(u / d) - math.sqrt(u * u + d * d)

    val = g(a2 - b1) - g(a2 - b2) - g(a1 - b1) + g(a1 - b2)
    return MU0 / (4 * math.pi) * val * 1e-6


def L_greenhouse(filaments, t_um: float = T_TM2 * 1e6) -> float:
    """Greenhouse partial-inductance sum over straight Manhattan bars.

    filaments: list of (x1, y1, x2, y2, w) in um, in the order the current flows.
    L = sum(self) + sum over parallel pairs of +-M (sign from current direction),
    perpendicular pairs contribute nothing.  Uniform current (low frequency)."""
    bars = []
    for x1, y1, x2, y2, w in filaments:
        if x1 != x2 and y1 != y2:
            raise SpiralError("L_greenhouse takes Manhattan bars only")
        if x1 == x2 and y1 == y2:
            continue
        horiz = y1 == y2
        if horiz:
            bars.append(("h", y1, x1, x2, w))
        else:
            bars.append(("v", x1, y1, y2, w))
    total = 0.0
    for i, (ori, c, p1, p2, w) in enumerate(bars):
        total += bar_L(abs(p2 - p1), w, t_um)
        for ori2, c2, q1, q2, w2 in bars[i + 1:]:
            if ori2 != ori:
                continue
            sign = (1 if p2 > p1 else -1) * (1 if q2 > q1 else -1)
            a1, a2 = sorted((p1, p2))
            b1, b2 = sorted((q1, q2))
            dist = abs(c2 - c)
            if dist == 0 and (a2 <= b1 or b2 <= a1):
                dist_g = _gmd(0.0, 0.5 * (w + w2))   # collinear, apart
            else:
                dist_g = _gmd(dist, 0.5 * (w + w2))
            total += 2 * sign * _mutual_parallel(a1, a2, b1, b2, dist_g)
    return total


# ---------------------------------------------------------------------------
# Resistance with skin effect
# ---------------------------------------------------------------------------


# ---------------------------------------------------------------------------
# The spiral
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Lead:
    """End of a lead, where the block's wiring connects (um, in the frame given)."""
    name: str            # "LA" (outer end) or "LB" (inner end)
    x: float             # centre of the lead end
    y: float
    layer: tuple         # (134, 0): TopMetal2
    width: float
    direction: tuple     # unit vector pointing away from the coil


def _nm(v_um: float, what: str) -> int:
    n = round(v_um * 1000)
    if abs(v_um * 1000 - n) > 1e-6 or n % 10:
        raise SpiralError(f"{what}={v_um} um is not a multiple of 0.01 um")
    return n


def _number(v, what):
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise SpiralError(f"{what} must be a number, got {v!r}")
    v = float(v)
    if not math.isfinite(v):
        raise SpiralError(f"{what} must be finite, got {v!r}")
    return v


class Spiral:
    """A square TopMetal2 spiral with a TopMetal1 underpass.

    Geometry (um): turns N (a multiple of 0.5, 1 .. 10), width w (2 .. <30),
    spacing s (>= 2), inner diameter d_in (>= w + s), all lengths multiples of
    0.01 um.  lead_len: TopMetal2 lead length beyond the IND edge; keepout:
    IND margin around the coil on the three sides without leads.

    Attributes: turns, width, spacing, inner, metal, outer (D), lead_a, lead_b
    (Lead, local frame), ind_box (x1, y1, x2, y2 of IND, um), n_vias (TopVia2 per
    via pad), n_crossings (TopMetal1-under-TopMetal2 crossings).
    """

    KEYS = ("turns", "width", "spacing", "inner")

    def __init__(self, turns: float, width: float, spacing: float, inner: float,
                 metal: str = "TopMetal2", lead_len: float = 5.0, keepout: float = 5.0,
                 pwell_block: bool = True):
        turns = _number(turns, "turns")
        width = _number(width, "width")
        spacing = _number(spacing, "spacing")
        inner = _number(inner, "inner")
        lead_len = _number(lead_len, "lead_len")
        keepout = _number(keepout, "keepout")
        if metal != "TopMetal2":
            raise SpiralError(f"metal {metal!r}: only TopMetal2 spirals are drawn")
        if abs(turns * 2 - round(turns * 2)) > 1e-9 or not (1 <= turns <= 10):
            raise SpiralError(f"turns={turns}: need a multiple of 0.5 from 1 to 10")
        if not (TM2_MIN_W <= width < SLIT_MAX_W):
            raise SpiralError(f"width={width} um: need {TM2_MIN_W} <= width < {SLIT_MAX_W} "
                              "(TM2.a; Slt.c slit rule for the leads outside IND)")
        if spacing < TM2_MIN_S:
            raise SpiralError(f"spacing={spacing} um < TM2.b {TM2_MIN_S} um")
        if inner < width + spacing:
            raise SpiralError(f"inner={inner} um < width + spacing = {width + spacing} um")
        if lead_len < 1.0 or keepout < 0:
            raise SpiralError("lead_len must be >= 1 um (IND.pin overlap) and keepout >= 0")
        self.turns, self.width, self.spacing, self.inner = turns, width, spacing, inner
        self.metal, self.lead_len, self.keepout = metal, lead_len, keepout
        self.pwell_block = bool(pwell_block)
        self._h = int(round(turns * 2))           # half turns
        self._w = _nm(width, "width")
        self._s = _nm(spacing, "spacing")
        self._d = _nm(inner, "inner")
        self._ll = _nm(lead_len, "lead_len")
        self._ko = _nm(keepout, "keepout")
        self._build()

    # ------------------------------------------------------------ construction
    @classmethod
    def from_dict(cls, d: dict, **kw) -> "Spiral":
        """Read {"turns", "width", "spacing", "inner"} (optional "metal"); anything
        missing, extra, non-numeric or out of range raises SpiralError."""
        if not isinstance(d, dict):
            raise SpiralError(f"spiral geometry must be a dict, got {type(d).__name__}")
        missing = [k for k in cls.KEYS if k not in d]
        if missing:
            raise SpiralError(f"spiral geometry lacks {missing}: {d}")
        extra = [k for k in d if k not in cls.KEYS + ("metal",)]
        if extra:
            raise SpiralError(f"spiral geometry has unknown keys {extra}: {d}")
        return cls(d["turns"], d["width"], d["spacing"], d["inner"],
                   metal=d.get("metal", "TopMetal2"), **kw)

    @classmethod
    def from_coil(cls, c, **kw) -> "Spiral":
        """From a typed design field (agrelle.design.Coil)."""
        return cls(c.turns, c.width, c.spacing, c.inner, **kw)

    def to_coil(self):
        from .design import Coil
        return Coil(self.turns, self.width, self.spacing, self.inner)

    def to_dict(self) -> dict:
        return {"turns": self.turns, "width": self.width, "spacing": self.spacing,
                "inner": self.inner}

    def __repr__(self):
        return (f"Spiral(turns={self.turns}, width={self.width}, spacing={self.spacing}, "
                f"inner={self.inner})")

    def _build(self):
        w, s, d, h = self._w, self._s, self._d, self._h
        p = w + s
        D = d + h * w + (h - 2) * s                      # outer side, nm
        a = D - w
        dirs = [(0, 1), (1, 0), (0, -1), (-1, 0)]
        x, y = w // 2, w // 2
        pts = [(x, y)]
        for i in range(2 * h):                           # 4N segments
            ln = a - p * max(0, (i - 1) // 2)
            dx, dy = dirs[i % 4]
            x, y = x + dx * ln, y + dy * ln
            pts.append((x, y))
        self._pts = pts
        self._D = D
        ex, ey = pts[-1]
        self._E = (ex, ey)
        y_ind = -(s + w)                                 # IND bottom edge
        y_end = y_ind - self._ll                         # lead ends
        self._y_ind, self._y_end = y_ind, y_end
        self._under = h >= 3                             # 1.5 turns and more
        self._xa, self._xb = w // 2, ex                  # lead centre lines
        self.outer = D / 1000
        self.ind_box = ((-self._ko) / 1000, y_ind / 1000, (D + self._ko) / 1000,
                        (D + self._ko) / 1000)
        self.n_vias = self._via_n() ** 2 if self._under else 0
        self.n_crossings = (math.ceil(self.turns) - 1) if self._under else 0
        self.lead_a = Lead("LA", self._xa / 1000, y_end / 1000, LAYERS["TopMetal2"],
                           self.width, (0, -1))
        self.lead_b = Lead("LB", self._xb / 1000, y_end / 1000, LAYERS["TopMetal2"],
                           self.width, (0, -1))

    def _via_n(self) -> int:
        return (self._w - 2 * TV2_ENC_NM + TV2_SPACE_NM) // (TV2_SIZE_NM + TV2_SPACE_NM)

    # ------------------------------------------------------------ layout
    def boxes(self) -> dict:
        """Drawn rectangles per layer name, integer nm, local frame: {layer: [(x1,y1,x2,y2)]}.
        Labels: {"IND.text": [(text, x, y)], "TEXT": [(text, x, y)]}."""
        w, hw = self._w, self._w // 2
        out = {k: [] for k in LAYERS}
        # winding: one rectangle per centre-line segment, widened by w/2 on every side
        for (x1, y1), (x2, y2) in zip(self._pts[:-1], self._pts[1:]):
            out["TopMetal2"].append((min(x1, x2) - hw, min(y1, y2) - hw,
                                     max(x1, x2) + hw, max(y1, y2) + hw))
        # LA lead: from the outer corner down past the IND edge
        out["TopMetal2"].append((0, self._y_end, w, hw))
        ex, ey = self._E
        if self._under:
            yb_top = -self._s                            # LB via pad [-s-w, -s]
            out["TopMetal2"].append((ex - hw, self._y_end, ex + hw, yb_top))
            out["TopMetal1"].append((ex - hw, self._y_ind, ex + hw, ey + hw))
            for cx, cy in ((ex, ey), (ex, yb_top - hw)):
                out["TopVia2"].extend(self._via_array(cx, cy))
        else:                                            # one turn: LB straight down on TM2
            out["TopMetal2"].append((ex - hw, self._y_end, ex + hw, ey + hw))
        ind = (-self._ko, self._y_ind, self._D + self._ko, self._D + self._ko)
        out["IND"].append(ind)
        if self.pwell_block:
            out["PWell.block"].append(ind)
        pin_in = min(1000, hw)                           # pin depth inside IND
        ins = w // 4 // GRID_NM * GRID_NM                # inset from the lead edges
        labels = {"IND.text": [], "TEXT": []}
        for name, xc in (("LA", self._xa), ("LB", self._xb)):
            out["IND.pin"].append((xc - hw + ins, self._y_ind - 1000, xc + hw - ins,
                                   self._y_ind + pin_in))
            labels["IND.text"].append((name, xc, self._y_ind + pin_in // 2))
        labels["TEXT"].append(("inductor2", self._D // 2 // GRID_NM * GRID_NM,
                               self._D // 2 // GRID_NM * GRID_NM))
        for k in ("IND.text", "TEXT"):
            del out[k]
        out["labels"] = labels
        return out

    def _via_array(self, cx, cy):
        n = self._via_n()
        ext = n * TV2_SIZE_NM + (n - 1) * TV2_SPACE_NM
        off = (self._w - ext) // 2 // GRID_NM * GRID_NM
        x0 = cx - self._w // 2 + off
        y0 = cy - self._w // 2 + off
        step = TV2_SIZE_NM + TV2_SPACE_NM
        return [(x0 + i * step, y0 + j * step, x0 + i * step + TV2_SIZE_NM,
                 y0 + j * step + TV2_SIZE_NM) for i in range(n) for j in range(n)]

    def regions(self, dbu: float = 0.001) -> dict:
        """klayout.db Regions per layer name (merged), local frame, in dbu (default 1 nm)."""
        import klayout.db as db
        if abs(dbu - 0.001) > 1e-12:
            raise SpiralError("regions() is drawn on a 1 nm database unit")
        out = {}
        for k, bxs in self.boxes().items():
            if k == "labels":
                continue
            r = db.Region()
            for b in bxs:
                r.insert(db.Box(*b))
            out[k] = r.merged()
        return out

    def draw(self, layout, cell, x: float = 0.0, y: float = 0.0, rot: int = 0,
             mirror: bool = False) -> dict:
        """Draw into `cell` of `layout` (klayout.db; dbu must be 0.001 um) with the coil's
        local origin at (x, y) um, rotated rot*90 deg, optionally mirrored about x.
        Returns {"LA": Lead, "LB": Lead} in the cell's frame and keeps the transform
        for lvs_line()."""
        import klayout.db as db
        if abs(layout.dbu - 0.001) > 1e-12:
            raise SpiralError(f"layout dbu {layout.dbu} um: the spiral is drawn on 0.001 um")
        t = db.Trans(int(rot) % 4, bool(mirror), _nm5(x, "x"), _nm5(y, "y"))
        bx = self.boxes()
        labels = bx.pop("labels")
        for k, bxs in bx.items():
            li = layout.layer(*LAYERS[k])
            for b in bxs:
                cell.shapes(li).insert(db.Box(*b).transformed(t))
        for k, items in labels.items():
            li = layout.layer(*LAYERS[k])
            for text, lx, ly in items:
                cell.shapes(li).insert(db.Text(text, db.Trans(db.Vector(lx, ly))).transformed(t))
        self._placed_trans = (int(rot) % 4, bool(mirror), _nm5(x, "x"), _nm5(y, "y"))
        return {ld.name: self._lead_placed(ld, t) for ld in (self.lead_a, self.lead_b)}

    def make_cell(self, layout, name: str, rot: int = 0, mirror: bool = False):
        """New cell `name` holding the spiral at its origin (rotated rot*90 deg, mirrored
        if asked).  Returns (cell, {"LA": Lead, "LB": Lead} in the cell's frame).

        Instantiate this cell rather than drawing the spiral flat into a cell that has
        top-level ports: IND.text LA/LB are net labels too, and flat in the top cell
        they rename the lead nets ("LA,a"), which the kit's strict top-port check
        (flag_missing_ports) reports as a mismatch.  lvs_line() afterwards orders the
        nets in this cell's frame, which is where the kit extracts the device."""
        cell = layout.create_cell(name)
        leads = self.draw(layout, cell, 0.0, 0.0, rot, mirror)
        return cell, leads

    @staticmethod
    def _lead_placed(ld: Lead, t) -> Lead:
        import klayout.db as db
        p = t * db.Point(round(ld.x * 1000), round(ld.y * 1000))
        v = t * db.Vector(ld.direction[0] * 1000, ld.direction[1] * 1000)
        return Lead(ld.name, p.x / 1000, p.y / 1000, ld.layer, ld.width,
                    (round(v.x / 1000), round(v.y / 1000)))

    # ------------------------------------------------------------ LVS
    def lvs_params(self) -> dict:
        """w, s, d (um) and nr_r as the kit's LVS deck measures them, computed by
        running the deck's own steps (custom_extractor.lvs calc_ind_params) with
        klayout.db on the drawn regions."""
        return measure_like_kit(self.regions(), self.boxes()["labels"])

    def lvs_params_closed_form(self) -> dict:
        """Same numbers from the geometry in closed form (see module docstring)."""
        nr = 2 if self._under else 1
        d = self._D - 2 * (nr - 1) * self._s - 2 * nr * self._w
        return {"w": self.width, "s": self.spacing, "d": max(d, 0) / 1000, "nr_r": nr}

    def lvs_line(self, inst: str = "1", la: str = "a", lb: str = "b", sub: str = "sub",
                 params: dict | None = None, placement: tuple | None = None) -> str:
        """Reference-netlist line `L<inst> n1 n2 sub inductor w=..u s=..u d=..u nr_r=..`.

        n1/n2 are the nets on LA/LB put in the deck's terminal order (port with the
        smaller lower-left x, then y, first) for `placement` = (x, y, rot, mirror) as
        given to draw(); default: the last draw() call, or identity if never drawn.
        Units: um suffix; the kit reader scales W/S/D by 1e6 and compares w, s, d
        within 5 %.  params: override the numbers (default lvs_params_closed_form())."""
        import klayout.db as db
        pr = params or self.lvs_params_closed_form()
        if placement is not None:
            x, y, rot, mir = placement
            tr = (int(rot) % 4, bool(mir), _nm5(x, "x"), _nm5(y, "y"))
        else:
            tr = getattr(self, "_placed_trans", (0, False, 0, 0))
        t = db.Trans(*tr)
        pins = self.boxes()["IND.pin"]
        keyed = []
        for net, b in zip((la, lb), pins):
            bb = db.Box(*b).transformed(t)
            keyed.append(((bb.left, bb.bottom), net))
        keyed.sort()
        n1, n2 = keyed[0][1], keyed[1][1]
        return (f"L{inst} {n1} {n2} {sub} inductor w={_fmt(pr['w'])}u s={_fmt(pr['s'])}u "
                f"d={_fmt(pr['d'])}u nr_r={int(pr['nr_r'])}")

    # ------------------------------------------------------------ lumped model
    def filaments(self, leads: bool = True):
        """Centre-line bars (x1, y1, x2, y2, w) in um in current order LA -> LB.
        leads=False: the winding alone (what Mohan's formulas describe)."""
        k = 1e-3
        w = self.width
        pts = [(px * k, py * k) for px, py in self._pts]
        bars = []
        first = (pts[0][0], self._y_end * k if leads else pts[0][1])
        bars.append((first[0], first[1], pts[1][0], pts[1][1], w))
        for p1, p2 in zip(pts[1:-1], pts[2:]):
            bars.append((p1[0], p1[1], p2[0], p2[1], w))
        if leads:
            ex, ey = pts[-1]
            bars.append((ex, ey, ex, self._y_end * k, w))
        return bars

    def lengths(self) -> dict:
        """Centre-line lengths (um) by layer, corners counted to the centre line,
        plus the via count."""
        k = 1e-3
        tm2 = sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2)
                  in zip(self._pts[:-1], self._pts[1:])) * k
        tm2 += (self._pts[0][1] - self._y_end) * k                 # LA lead
        ex, ey = self._E
        if self._under:
            yb = -self._s - self._w // 2                          # LB pad centre
            tm1 = (ey - yb) * k
            tm2 += (yb - self._y_end) * k
        else:
            tm1 = 0.0
            tm2 += (ey - self._y_end) * k
        return {"TopMetal2": tm2, "TopMetal1": tm1, "TopVia2": 2 * self.n_vias}

    def R_parts(self, f: float = 0.0) -> dict:
        """Series resistance parts (ohm) at frequency f (0 = DC)."""
        ln = self.lengths()
        r2 = RS_TM2 * ln["TopMetal2"] / self.width * skin_factor(RS_TM2, T_TM2, f)
        r1 = RS_TM1 * ln["TopMetal1"] / self.width * skin_factor(RS_TM1, T_TM1, f)
        rv = 2 * R_TV2 / self.n_vias if self._under else 0.0
        return {"TopMetal2": r2, "TopMetal1": r1, "TopVia2": rv}

    def R_dc(self) -> float:
        return sum(self.R_parts(0.0).values())

    def R_ac(self, f: float = F0) -> float:
        """R_dc of each metal times t/(delta (1 - exp(-t/delta))); vias not scaled."""
        return sum(self.R_parts(f).values())

    def L_coil(self, formula: str = "current_sheet") -> float:
        n, do, di = self.turns, self.outer, self.inner
        if formula == "current_sheet":
            return L_current_sheet(n, do, di)
        if formula == "wheeler":
            return L_wheeler(n, do, di)
        if formula == "monomial":
            return L_monomial(n, do, di, self.width, self.spacing)
        if formula == "greenhouse":
            return L_greenhouse(self.filaments(leads=False))
        raise SpiralError(f"unknown formula {formula!r}")

    def L_leads(self) -> float:
        """Self partial inductance of the two straight lead runs below the coil
        (from y = 0 to the lead ends, um) -- their mutuals are neglected."""
        ll = (-self._y_end) / 1000
        return 2 * bar_L(ll, self.width, T_TM2 * 1e6)

    def L(self, formula: str = DEFAULT_FORMULA) -> float:
        """Model inductance (H) of the drawn metal from lead end to lead end.
        greenhouse: partial-inductance sum over every drawn bar, leads and underpass
        included; Mohan formulas: the coil by the formula plus the lead runs' self
        inductance."""
        if formula == "greenhouse":
            return L_greenhouse(self.filaments(leads=True))
        return self.L_coil(formula) + self.L_leads()

    def compare(self) -> dict:
        """Coil inductance by every expression (H) and the spread against the current sheet."""
        res = {f: self.L_coil(f) for f in ("current_sheet", "wheeler", "monomial", "greenhouse")}
        res["greenhouse_thin"] = L_greenhouse(self.filaments(leads=False), t_um=0.0)
        ref = res["current_sheet"]
        res["spread_pct"] = {f: 100 * (v / ref - 1) for f, v in res.items() if f != "current_sheet"}
        res["L_leads"] = self.L_leads()
        res["L_model"] = self.L()
        res["model_formula"] = DEFAULT_FORMULA
        return res

    def areas(self) -> dict:
        """Drawn areas (um^2): TopMetal2, TopMetal1, and TM1-under-TM2 overlap
        outside the via pads (the underpass crossings)."""
        r = self.regions()
        a2 = r["TopMetal2"].area() * 1e-6
        a1 = r["TopMetal1"].area() * 1e-6
        ov = (r["TopMetal2"] & r["TopMetal1"]).area() * 1e-6
        pads = 2 * self.width ** 2 if self._under else 0.0
        return {"TopMetal2": a2, "TopMetal1": a1, "overlap_all": ov, "crossing": ov - pads}

    def caps(self, h_eff_um: float = 50.0) -> dict:
        """Capacitances (F) and substrate resistance (ohm) of the pi model.

        Cox: parallel plate to the silicon surface, eps_r 4.1, TopMetal2 area not over
        TopMetal1 at H_TM2 = 11.23 um and TopMetal1 area at H_TM1 = 6.43 um (stack of
        section 2.16, field oxide included).  Substrate: Yue & Wong's Csi/Rsi form
        (Csi = A Csub, Rsi = 1/(A Gsub)) with Csub = eps_si/h_eff, Gsub = 1/(rho h_eff),
        rho = RSBLK 50 ohm cm; h_eff (default 50 um) is an assumed effective depth,
        not a kit figure.  Cs: TopMetal1-TopMetal2 overlap of the crossings times
        CATOPMET2 = 13 aF/um^2 (section 2.17); lateral turn-to-turn capacitance is
        left out (adjacent turns sit at nearly equal potential).  Each of Cox, Csi is
        split half per terminal; Rsi doubled per terminal."""
        ar = self.areas()
        a2 = (ar["TopMetal2"] - ar["overlap_all"]) * 1e-12
        a1 = ar["TopMetal1"] * 1e-12
        cox = EPS0 * EPS_R_OX * (a2 / H_TM2 + a1 / H_TM1)
        a = a1 + a2
        h = h_eff_um * 1e-6
        csi = EPS0 * EPS_R_SI * a / h
        rsi = RHO_SUB * h / a
        cs = CA_TM2_TM1 * ar["crossing"] * 1e-12
        return {"Cox": cox, "Csi": csi, "Rsi": rsi, "Cs": cs, "area_um2": a * 1e12,
                "h_eff_um": h_eff_um}

    def elements(self, f0: float = F0, formula: str = DEFAULT_FORMULA,
                 h_eff_um: float = 50.0) -> dict:
        """Element values of the subcircuit.  Series branch: Rdc + L1 + (R2 || L2);
        R2 = 2 (R_ac(f0) - R_dc), L2 = R2 / (2 pi f0), L1 = L - L2/2, so that at f0
        the branch is exactly R_ac(f0) + j 2 pi f0 L and at DC it is R_dc."""
        L = self.L(formula)
        rdc, rac = self.R_dc(), self.R_ac(f0)
        dr = rac - rdc
        w0 = 2 * math.pi * f0
        if dr > 0:
            r2 = 2 * dr
            l2 = r2 / w0
        else:
            r2, l2 = 0.0, 0.0
        l1 = L - l2 / 2
        if l1 <= 0:
            raise SpiralError("skin-effect network needs more inductance than the coil has")
        c = self.caps(h_eff_um)
        return {"L": L, "Rdc": rdc, "Rac": rac, "L1": l1, "R2": r2, "L2": l2, "f0": f0, **c}

    def Zin(self, f: float, **kw) -> complex:
        """Impedance into terminal a with b and sub grounded (the pi model)."""
        e = self.elements(**kw)
        jw = 2j * math.pi * f
        zser = e["Rdc"] + jw * e["L1"]
        if e["R2"] > 0:
            zser += 1 / (1 / e["R2"] + 1 / (jw * e["L2"]))
        ysh = 1 / (2 / (jw * e["Cox"]) + 1 / (jw * e["Csi"] / 2 + 1 / (2 * e["Rsi"])))
        y = 1 / zser + jw * e["Cs"] + ysh
        return 1 / y

    def Q(self, f: float = F0, **kw) -> float:
        """Q = Im(Zin)/Re(Zin) of the pi model, b and sub grounded."""
        z = self.Zin(f, **kw)
        return z.imag / z.real

    def Q_series(self, f: float = F0, formula: str = DEFAULT_FORMULA) -> float:
        """omega L / R_ac(f) of the series branch alone."""
        return 2 * math.pi * f * self.L(formula) / self.R_ac(f)

    def srf(self, fmax: float = 1e12, **kw) -> float:
        """First frequency (Hz) where Im(Zin) turns negative (scan in 1 % steps)."""
        f = 1e9
        while f < fmax:
            if self.Zin(f, **kw).imag < 0:
                return f
            f *= 1.01
        return math.inf

    def subckt(self, name: str, f0: float = F0, formula: str = DEFAULT_FORMULA,
               h_eff_um: float = 50.0) -> str:
        """ngspice subcircuit `.subckt <name> a b sub`."""
        e = self.elements(f0, formula, h_eff_um)
        lines = [
            f"* {name}: {self!r}",
            "* Lumped hand model from the drawn geometry; no field solver behind it.",
            (f"* L: Greenhouse (1974) partial-inductance sum over the drawn bars, thick-bar"
             " self terms." if formula == "greenhouse" else
             f"* L: Mohan et al. 1999 {formula} expression for the coil + lead self L."),
            "*    Series R: RSTM2/RSTM1 (SG13G2",
            "*    Process Specification 2.13) x length/width, TopVia2 RTV2 (2.14); skin",
            f"*    factor t/(delta(1-exp(-t/delta))) fitted exactly at f0 = {f0 / 1e9:g} GHz by",
            "*    Rdc + L1 + (R2 || L2); DC resistance exact.  Pi caps: oxide (eps_r 4.1,",
            "*    stack of section 2.16) in series with Yue & Wong Csi || Rsi (rho 50 ohm cm,",
            f"*    assumed effective depth {h_eff_um:g} um), half per terminal; Cs = underpass",
            "*    overlap x CATOPMET2 (2.17).",
            f"* R_dc={e['Rdc']:.4g} ohm R_ac(f0)={e['Rac']:.4g} ohm L={e['L'] * 1e12:.4g} pH",
            f".subckt {name} a b sub",
            f"Rdc a spi_n1 {e['Rdc']:.6g}",
            f"L1 spi_n1 spi_n2 {e['L1']:.6g}",
        ]
        if e["R2"] > 0:
            lines += [f"R2 spi_n2 b {e['R2']:.6g}", f"L2 spi_n2 b {e['L2']:.6g}"]
        else:
            lines += ["V0 spi_n2 b 0"]
        lines += [
            f"Cs a b {e['Cs']:.6g}" if e["Cs"] > 0 else "* no underpass: Cs = 0",
            f"Coxa a spi_xa {e['Cox'] / 2:.6g}",
            f"Csia spi_xa sub {e['Csi'] / 2:.6g}",
            f"Rsia spi_xa sub {2 * e['Rsi']:.6g}",
            f"Coxb b spi_xb {e['Cox'] / 2:.6g}",
            f"Csib spi_xb sub {e['Csi'] / 2:.6g}",
            f"Rsib spi_xb sub {2 * e['Rsi']:.6g}",
            f".ends {name}",
        ]
        return "\n".join(lines) + "\n"

    # ------------------------------------------------------------ synthesis
    @classmethod
    def solve_for_L(cls, L_target: float, width: float, spacing: float, turns=None,
                    formula: str = DEFAULT_FORMULA, f: float = F0,
                    inner_min: float | None = None, inner_max: float = 300.0,
                    **kw) -> "Spiral":
        """Pick the inner diameter (0.01 um steps) and, if `turns` is None, the turn
        count among 1, 1.5, ... 6 so that L(formula) (coil + leads) is nearest
        L_target; among turn counts that reach it, the one with the highest pi-model
        Q at f.  Raises SpiralError when no candidate reaches L_target."""
        from scipy.optimize import brentq
        L_target = _number(L_target, "L_target")
        if L_target <= 0:
            raise SpiralError("L_target must be > 0")
        lo = inner_min if inner_min is not None else max(width + spacing, 2 * width, 10.0)
        cand_turns = [turns] if turns is not None else [1 + 0.5 * i for i in range(11)]
        best = None
        for n in cand_turns:
            def err(d, n=n):
                return cls(n, width, spacing, round(d, 2), **kw).L(formula) - L_target
            try:
                e_lo, e_hi = err(lo), err(inner_max)
            except SpiralError:
                continue
            if e_lo > 0 or e_hi < 0:
                continue
            d = brentq(err, lo, inner_max, xtol=1e-3)
            d = min((math.floor(d * 100) / 100, math.ceil(d * 100) / 100),
                    key=lambda v: abs(err(v)))
            sp = cls(n, width, spacing, d, **kw)
            q = sp.Q(f, formula=formula)
            if best is None or q > best[0]:
                best = (q, sp)
        if best is None:
            raise SpiralError(f"no {formula} spiral of width {width}, spacing {spacing}, "
                              f"turns {cand_turns}, inner {lo}..{inner_max} um reaches "
                              f"{L_target * 1e12:.1f} pH")
        return best[1]

    def z_series(self, f: float = F0) -> complex:
        """Series impedance R_ac(f) + j omega L (its substrate caps are handled in simulation)."""
        return complex(self.R_ac(f), 2 * math.pi * f * self.L())

    def describe(self, f: float = F0) -> str:
        """One line: geometry, model L and R at f, Q, L by the second formula."""
        return (f"{self.turns} turns, w {self.width} um, s {self.spacing} um, inner {self.inner} um "
                f"(outer {self.outer:.1f} um): L = {self.L() * 1e12:.1f} pH (partial-inductance sum), "
                f"{self.L('current_sheet') * 1e12:.1f} pH (Mohan current sheet + leads); "
                f"R({f / 1e9:g} GHz) = {self.R_ac(f):.3f} ohm, R(DC) = {self.R_dc():.3f} ohm, Q = {self.Q(f):.1f}")

    def summary(self, f: float = F0) -> dict:
        e = self.elements(f)
        return {"geometry": self.to_dict(), "outer_um": self.outer,
                "L_pH": e["L"] * 1e12, "L_coil_pH": self.L_coil() * 1e12,
                "Rdc_ohm": e["Rdc"], "Rac_ohm": e["Rac"], "Q_series": self.Q_series(f),
                "Q_pi": self.Q(f), "Cox_fF": e["Cox"] * 1e15, "Csi_fF": e["Csi"] * 1e15,
                "Rsi_ohm": e["Rsi"], "Cs_fF": e["Cs"] * 1e15, "srf_GHz": self.srf() / 1e9,
                "lvs": self.lvs_params_closed_form()}


def _nm5(v_um: float, what: str) -> int:
    n = round(v_um * 1000)
    if abs(v_um * 1000 - n) > 1e-6 or n % GRID_NM:
        raise SpiralError(f"{what}={v_um} um is off the {GRID_NM} nm grid")
    return n


def _fmt(v: float) -> str:
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return s if s else "0"


# ---------------------------------------------------------------------------
# The kit deck's measurement, step by step, on klayout.db regions
# ---------------------------------------------------------------------------
def measure_like_kit(regions: dict, labels: dict | None = None) -> dict:
    """Run the steps of the kit's inductor2 extraction (ind_derivations.lvs and
    custom_extractor.lvs calc_ind_params) on regions {layer name: Region, dbu 1 nm}.
    Returns {"w", "s", "d" (um), "nr_r"}.  Raises SpiralError when the deck would
    not make a device (ports missing)."""
    import klayout.db as db
    tm2, tm1 = regions["TopMetal2"], regions.get("TopMetal1", db.Region())
    ind, pin = regions["IND"], regions["IND.pin"]
    core = (tm2 + tm1).merged() & ind
    ports = (pin & core).interacting(ind.edges())
    if labels is not None:
        names = {t for t, _, _ in labels.get("IND.text", [])}
        if not {"LA", "LB"} <= names:
            raise SpiralError("IND.text labels LA and LB are both needed")
    n_ports = ports.merged().count()
    if n_ports != 2:
        raise SpiralError(f"{n_ports} ports touch the IND edge; the deck needs 2")
    meas = (tm2 & core).merged()
    max_mk = max(e.length() for e in ind.edges().each())
    # width: `width_check(max, metrics: Projection, min_projection: 10)` (keywords in Ruby)
    wvals = [ep.distance() for ep in
             meas.width_check(max_mk, metrics=db.Metrics.Projection, min_projection=10).each()]
    wvals = [v for v in wvals if v > 0]
    # space: the deck calls `space_check(max, proj)`: in Ruby the second positional
    # argument is whole_edges, so this is whole_edges = true with Euclidian metrics.
    svals = [ep.distance() for ep in meas.space_check(max_mk, True).each()]
    nr = meas.count()
    ext_edges = core.extents().edges()
    exc = ext_edges.interacting(ports)
    rest = ext_edges.not_interacting(exc)
    width, space = min(wvals), min(svals)
    d = rest.length() - 2 * (nr - 1) * space - 2 * nr * width
    return {"w": width / 1000, "s": space / 1000, "d": max(d, 0) / 1000, "nr_r": nr}
