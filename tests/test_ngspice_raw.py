"""agrelle.ngspice.read_raw on binary raw files that ngspice writes here (a small kit-free RC deck, run
through agrelle.ngspice.run, i.e. spicelib), against hand calculation; damaged copies of those files
must fail. What runs: one ngspice process for the module (op, ac, an ASCII write and a loop of three
op + ac points into one file). What does not: transient plots (the power bench tests read those)."""
from __future__ import annotations

import shutil
import struct

import numpy as np
import pytest
from spicelib import RawRead

from agrelle import ngspice
from agrelle.paths import run_dir

R1, R2, C1 = 1e3, 3e3, 1e-12
F_AC = (1e8, 2e8, 3e8)
R2_LOOP = (1e3, 2e3, 4e3)

DECK = f"""* rc divider for read_raw
V1 in 0 dc 1 ac 1
R1 in mid {R1:g}
R2 mid 0 {R2:g}
C1 mid 0 {C1:g}
.control
set filetype=binary
op
write rc_op.raw v(mid) i(v1)
write rc_op_scale_twice.raw v(in) v(mid)
ac lin 3 {F_AC[0]:g} {F_AC[-1]:g}
write rc_ac.raw v(mid) i(v1)
set filetype=ascii
write rc_ascii.raw v(mid)
set filetype=binary
set appendwrite
foreach r2 {' '.join(f'{r:g}' for r in R2_LOOP)}
  alter R2 $r2
  op
  write multi.raw v(mid) i(v1)
  ac lin 1 1e8 1e8
  write multi.raw v(mid) i(v1)
end
quit
.endc
.end
"""
OUTS = ("rc_op.raw", "rc_ac.raw", "rc_op_scale_twice.raw", "rc_ascii.raw", "multi.raw")


@pytest.fixture(scope="module")
def rd():
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("PDK", "ihp-sg13g2")
        d = run_dir("tests", "ngspice_raw")
        ngspice.run(DECK, d, "rc", outputs=OUTS)
        yield d


def divider(r2: float, f: np.ndarray | float = 0.0):
    """v(mid) and i(v1) of the deck by hand: Z2 = R2 || C1, v(mid) = Z2/(R1+Z2), i(v1) = -1/(R1+Z2)
    (ngspice's source current flows from + through the source, so a source that delivers is < 0)."""
    z2 = 1.0 / (1.0 / r2 + 2j * np.pi * np.asarray(f) * C1)
    return z2 / (R1 + z2), -1.0 / (R1 + z2)


def test_real_op_plot_against_hand_values(rd):
    (p,) = ngspice.read_raw(rd / "rc_op.raw", names=["v(mid)", "i(v1)"], plots=1)
    assert p.name == "Operating Point" and not p.is_complex and p.npoints == 1
    assert p.vec("v(mid)").dtype == float
    assert p.vec("v(mid)")[0] == pytest.approx(0.75, rel=1e-9)
    assert p.vec("I(V1)")[0] == pytest.approx(-1.0 / (R1 + R2), rel=1e-9)   # names without case


def test_op_plot_naming_its_scale_twice_fails_clearly(rd):
    # after `op` the plot's scale is its first vector, v(in); ngspice writes it first, then v(in) again
    with pytest.raises(ngspice.RawError, match=r"\['v\(in\)'\] twice"):
        ngspice.read_raw(rd / "rc_op_scale_twice.raw")


def test_complex_ac_plot_against_hand_values(rd):
    (p,) = ngspice.read_raw(rd / "rc_ac.raw", plots=1)
    assert p.name == "AC Analysis" and p.is_complex and p.scale_name == "frequency"
    assert p.scale.dtype == float
    np.testing.assert_allclose(p.scale, F_AC, rtol=1e-12)
    v, i = divider(R2, p.scale)
    assert p.vec("V(MID)").dtype == complex
    np.testing.assert_allclose(p.vec("v(mid)"), v, rtol=1e-9)
    np.testing.assert_allclose(p.vec("i(v1)"), i, rtol=1e-9)


def test_multi_plot_file_gives_every_plot(rd):
    plots = ngspice.read_raw(rd / "multi.raw", names=["v(mid)", "i(v1)"], plots=6)
    assert [p.name for p in plots] == ["Operating Point", "AC Analysis"] * 3
    for k, r2 in enumerate(R2_LOOP):
        op, ac = plots[2 * k], plots[2 * k + 1]
        assert op.vec("v(mid)")[0] == pytest.approx(r2 / (R1 + r2), rel=1e-9)
        assert op.vec("i(v1)")[0] == pytest.approx(-1.0 / (R1 + r2), rel=1e-9)
        v, i = divider(r2, 1e8)
        assert ac.vec("v(mid)")[0] == pytest.approx(v, rel=1e-9)
        assert ac.vec("i(v1)")[0] == pytest.approx(i, rel=1e-9)
    # spicelib's RawRead itself returns all six plots of this file (why read_raw does not split it)
    assert RawRead(rd / "multi.raw", dialect="ngspice", verbose=False).get_nr_plots() == 6


def test_plot_count_other_than_expected_fails(rd):
    with pytest.raises(ngspice.RawError, match="6 plots"):
        ngspice.read_raw(rd / "multi.raw", plots=5)


def test_missing_vector_fails_naming_it(rd):
    with pytest.raises(ngspice.RawError, match=r"no vector v\(nosuch\)"):
        ngspice.read_raw(rd / "rc_ac.raw", names=["v(mid)", "v(nosuch)"])
    (p,) = ngspice.read_raw(rd / "rc_ac.raw", names=["v(mid)"])
    with pytest.raises(ngspice.RawError, match=r"'v\(nosuch\)' is not in this plot"):
        p.vec("v(nosuch)")
    with pytest.raises(ngspice.RawError, match=r"'i\(v1\)' was not read"):
        p.vec("i(v1)")


def _copy(rd, name, tmp_path) -> bytes:
    shutil.copy(rd / name, tmp_path / name)
    return (tmp_path / name).read_bytes()


def test_truncated_file_fails(rd, tmp_path):
    blob = _copy(rd, "multi.raw", tmp_path)
    p = tmp_path / "cut.raw"
    p.write_bytes(blob[:-8])                              # inside the last plot's data
    with pytest.raises(ngspice.RawError, match="truncated"):
        ngspice.read_raw(p)
    third = blob.find(b"Title:", blob.find(b"Title:", 1) + 1)
    p.write_bytes(blob[:third + 40])                      # inside the third plot's header
    with pytest.raises(ngspice.RawError, match="truncated"):
        ngspice.read_raw(p)
    # spicelib alone drops that plot without a word: two plots, no error
    assert RawRead(p, dialect="ngspice", verbose=False).get_nr_plots() == 2
    p.write_bytes(blob + b"\0\0\0")                       # bytes after the last plot
    with pytest.raises(ngspice.RawError, match="3 bytes follow plot 6"):
        ngspice.read_raw(p)


def test_empty_missing_and_ascii_files_fail(rd, tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(ngspice.RawError, match="empty"):
        ngspice.read_raw(tmp_path / "empty.raw")
    with pytest.raises(ngspice.RawError, match="missing"):
        ngspice.read_raw(tmp_path / "none.raw")
    with pytest.raises(ngspice.RawError, match="ASCII"):
        ngspice.read_raw(rd / "rc_ascii.raw")


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_nan_or_inf_fails_naming_the_vector(rd, tmp_path, bad):
    blob = bytearray(_copy(rd, "rc_op.raw", tmp_path))
    (p,) = ngspice.read_raw(rd / "rc_op.raw")
    k = [n.lower() for n in p.names].index("v(mid)")
    at = blob.index(b"\nBinary:\n") + len(b"\nBinary:\n") + 8 * k
    assert struct.unpack("<d", blob[at:at + 8])[0] == pytest.approx(0.75)   # the value replaced
    blob[at:at + 8] = struct.pack("<d", bad)
    (tmp_path / "bad.raw").write_bytes(bytes(blob))
    with pytest.raises(ngspice.RawError, match=r"NaN or inf in v\(mid\)"):
        ngspice.read_raw(tmp_path / "bad.raw")
    # the same in a complex plot (imaginary part of i(v1) at the second frequency)
    blob = bytearray(_copy(rd, "rc_ac.raw", tmp_path))
    (p,) = ngspice.read_raw(rd / "rc_ac.raw")
    k = [n.lower() for n in p.names].index("i(v1)")
    at = blob.index(b"\nBinary:\n") + len(b"\nBinary:\n") + 16 * (len(p.names) * 1 + k) + 8
    blob[at:at + 8] = struct.pack("<d", bad)
    (tmp_path / "bad_ac.raw").write_bytes(bytes(blob))
    with pytest.raises(ngspice.RawError, match=r"NaN or inf in i\(v1\)"):
        ngspice.read_raw(tmp_path / "bad_ac.raw")
