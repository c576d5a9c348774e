"""Simulation benches around a device under test (DUT) subcircuit.

The DUT is Dut(include, subckt, pins): the SPICE file holding the subcircuit, its name, and `pins`,
a map from the bench roles rf_in, rf_out, vcc, ibias, gnd to the DUT's pin names (a block's
description gives it: blocks/<block>/block.json "benches"). Every bench
instances it as X1 with the role nodes in, out, vcc, ib, 0; the order of the nodes on the X1 line is
the order of the pins on the DUT's `.subckt` line read from the include file (agrelle.circuit.instance),
never typed here. A subcircuit line with a pin the map does not name, or a map naming a pin the
subcircuit line lacks, raises BenchError naming it. VCC comes from an ideal voltage source `VCC`,
IBIAS from an ideal DC current source `IB` into the IBIAS pin; 50-ohm RF terminations. The DUT's kit
models come from the corner's .lib lines (agrelle.corners).

Results come back as binary ngspice raw files read with agrelle.ngspice.read_raw (spicelib RawRead);
read_results() turns its RawError into BenchError.

Shared here: the Dut record, the deck header, read_results and BenchError.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import circuit as _circuit
from .. import corners as _corners
from .. import ngspice as _ngspice


class BenchError(RuntimeError):
    """A bench could not produce a trustworthy result (missing data, NaN, failed cross-check)."""


# Bench role -> the bench's node for it.
ROLE_NODES = {"rf_in": "in", "rf_out": "out", "vcc": "vcc", "ibias": "ib", "gnd": "0"}
@dataclass(frozen=True)
class Dut:
    include: Path   # SPICE file holding the subcircuit
    subckt: str     # its name
    pins: dict      # bench role -> DUT pin name (every role of ROLE_NODES, each pin once)

    def __post_init__(self):
        object.__setattr__(self, "include", Path(self.include).resolve())
        object.__setattr__(self, "pins", dict(self.pins))
        if not self.include.is_file():
            raise BenchError(f"DUT file {self.include} does not exist")
        if not self.subckt or any(c.isspace() for c in self.subckt):
            raise BenchError(f"bad subcircuit name {self.subckt!r}")
        unknown = sorted(set(self.pins) - set(ROLE_NODES))
        missing = [r for r in ROLE_NODES if r not in self.pins]
        if unknown or missing:
            raise BenchError(f"DUT pin map: unknown roles {unknown}, roles without a pin {missing} "
                             f"(the roles: {list(ROLE_NODES)})")
        seen: dict = {}
        for role, pin in self.pins.items():
            if not isinstance(pin, str) or not pin or any(c.isspace() for c in pin):
                raise BenchError(f"DUT pin map: role {role} names a bad pin {pin!r}")
            if pin.lower() in seen:
                raise BenchError(f"DUT pin map: roles {seen[pin.lower()]} and {role} both name pin {pin}")
            seen[pin.lower()] = role
        self.instance_line()   # the subcircuit line must fit the map; raises BenchError naming a pin

    def instance_line(self, inst: str = "X1") -> str:
        """The instance line, nodes in the order of the DUT's .subckt line in the include file."""
        nodes = {pin: ROLE_NODES[role] for role, pin in self.pins.items()}
        try:
            return _circuit.instance(inst, self.subckt, nodes, self.include.read_text())
        except _circuit.CircuitError as e:
            raise BenchError(f"DUT {self.include.name}: {e}") from e


def as_dut(dut) -> Dut:
    """A Dut from a Dut or (include, subckt, pins); there is no default pin map."""
    if isinstance(dut, Dut):
        return dut
    if len(dut) != 3:
        raise BenchError(f"a DUT is (include, subckt, pins), not {dut!r}: the pin map is never assumed")
    include, subckt, pins = dut
    return Dut(Path(include), subckt, pins)


def header(title: str, dut: Dut, corner: _corners.Corner, vcc: float, ibias: float) -> str:
    """Deck start: title, corner .lib/.temp lines, DUT include, X1, VCC and IBIAS supplies.

    vcc is the already corner-scaled supply voltage.
    """
    if not (vcc > 0 and ibias > 0):
        raise BenchError(f"VCC {vcc} V and IBIAS {ibias} A must be > 0")
    return (
        f"* {title}\n"
        f"* corner {corner.name}: {' '.join(s for _, s in corner.libs)}, {corner.temp:g} C, VCC {vcc:.6g} V\n"
        + _corners.deck_lines(corner)
        + f".include {dut.include}\n"
        + dut.instance_line("X1") + "\n"
        f"VCC vcc 0 dc {vcc:.9g}\n"
        f"IB 0 ib dc {ibias:.9g}\n"
    )


def read_results(path: Path, names, plots: int) -> list:
    """read_raw(path, names, plots) with its RawError turned into BenchError."""
    try:
        return _ngspice.read_raw(path, names=names, plots=plots)
    except _ngspice.RawError as e:
        raise BenchError(str(e)) from e
