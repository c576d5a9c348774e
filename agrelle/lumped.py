"""Small-signal impedances of lumped networks by nodal analysis in numpy (no simulator): the closed
form that block analyses hold their AC runs against.

A Network is a list of two-terminal branches between named nodes, each an impedance function of
frequency. Node "0" is ground; nodes listed as `grounded` in z_at() are tied to it (an ideal supply
is an AC ground). Our spiral enters with its own lumped model (agrelle.spiral.Spiral.elements: the
series branch Rdc + L1 + (R2 || L2), the underpass capacitance Cs across it, and at each terminal
Cox/2 in series with Csi/2 || 2 Rsi to the substrate, which is ground here), the kit's cap_cmim with
its model (55 mOhm in series with C = cap_carea x area + 40 aF/um x perimeter, cap_carea scaled by the
corner's factor), a capacitor or resistor by value.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from .passives import MIM_CA, MIM_CP

CMIM_R = 0.055          # ohm, series R1 of the kit's cap_cmim subcircuit (capacitors_mod.lib)
# cap_carea of the kit's cornerCAP.lib sections, relative to typ (1.5 fF/um^2)
CAP_CORNER = {"typ": 1.0, "slow": 1.1, "fast": 0.9}


class LumpedError(ValueError):
    pass


@dataclass
class Network:
    branches: list = field(default_factory=list)   # (n1, n2, zfun(f) -> complex, label)

    def z(self, n1: str, n2: str, zfun, label: str = "") -> "Network":
        self.branches.append((n1, n2, zfun, label))
        return self

    def r(self, n1: str, n2: str, r: float, label: str = "") -> "Network":
        return self.z(n1, n2, lambda f, r=r: complex(r), label)

    def c(self, n1: str, n2: str, c: float, label: str = "") -> "Network":
        if not c > 0:
            raise LumpedError(f"capacitor {label} of {c} F")
        return self.z(n1, n2, lambda f, c=c: 1 / (2j * math.pi * f * c), label)

    def l(self, n1: str, n2: str, l: float, label: str = "") -> "Network":
        return self.z(n1, n2, lambda f, l=l: 2j * math.pi * f * l, label)

    def cmim(self, n1: str, n2: str, w_um: float, l_um: float, corner: str = "typ", label: str = "") -> "Network":
        c = MIM_CA * CAP_CORNER[corner] * w_um * l_um + MIM_CP * 2 * (w_um + l_um)
        return self.z(n1, n2, lambda f, c=c: CMIM_R + 1 / (2j * math.pi * f * c), label)

    def spiral(self, a: str, b: str, sp, label: str = "", sub: str = "0") -> "Network":
        e = sp.elements()

        def zser(f, e=e):
            jw = 2j * math.pi * f
            z = e["Rdc"] + jw * e["L1"]
            if e["R2"] > 0:
                z += 1 / (1 / e["R2"] + 1 / (jw * e["L2"]))
            return z

        def zsh(f, e=e):
            jw = 2j * math.pi * f
            return 2 / (jw * e["Cox"]) + 1 / (jw * e["Csi"] / 2 + 1 / (2 * e["Rsi"]))
        self.z(a, b, zser, label)
        if e["Cs"] > 0:
            self.c(a, b, e["Cs"], label + ".Cs")
        self.z(a, sub, zsh, label + ".sha")
        self.z(b, sub, zsh, label + ".shb")
        return self

    def z_at(self, node: str, f: float, grounded=("0",)) -> complex:
        """Impedance from `node` to ground at f, nodes in `grounded` tied to ground."""
        gnd = set(grounded) | {"0"}
        if node in gnd:
            raise LumpedError(f"node {node} is grounded")
        nodes = sorted({n for b in self.branches for n in b[:2]} - gnd)
        if node not in nodes:
            raise LumpedError(f"node {node} is not in the network")
        ix = {n: i for i, n in enumerate(nodes)}
        y = np.zeros((len(nodes), len(nodes)), complex)
        for n1, n2, zf, label in self.branches:
            z = complex(zf(f))
            if z == 0:
                raise LumpedError(f"branch {label} is a short; merge its nodes")
            g = 1 / z
            for a, b in ((n1, n2), (n2, n1)):
                if a in ix:
                    y[ix[a], ix[a]] += g
                    if b in ix:
                        y[ix[a], ix[b]] -= g
        e = np.zeros(len(nodes), complex)
        e[ix[node]] = 1.0
        try:
            v = np.linalg.solve(y, e)
        except np.linalg.LinAlgError as err:
            raise LumpedError(f"network is singular at {f:g} Hz (a floating node?)") from err
        return complex(v[ix[node]])
