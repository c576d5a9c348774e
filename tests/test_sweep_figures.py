"""Greatest values of a power sweep (Psat, peak PAE, peak Vce) on unequal inputs, in both orders."""
import pytest

from agrelle.benches import BenchError
from agrelle.benches.power import sweep_figures


def table(pouts, paes, vces, gains=None):
    n = len(pouts)
    gains = gains or [10.0, 10.0] + [10.0 - i for i in range(1, n - 1)]
    return [{"pin_dbm": -10.0 + i, "pout_dbm": pouts[i], "gain_db": gains[i], "pae_pct": paes[i],
             "vce_peak_v": vces[i], "icc_dc_a": 0.03 + 0.001 * vces[i]} for i in range(n)]


@pytest.mark.parametrize("rev", [False, True])
def test_greatest_values_wherever_they_sit(rev):
    pouts = [0.0, 1.0, 9.0, 5.0, 2.0]
    paes = [1.0, 30.0, 12.0, 11.0, 10.0]
    vces = [2.0, 2.1, 2.2, 3.3, 2.4]
    if rev:
        pouts, paes, vces = pouts[::-1], paes[::-1], vces[::-1]
    f = sweep_figures(table(pouts, paes, vces))
    assert f["psat_dbm"] == 9.0 and f["pae_peak_pct"] == 30.0 and f["vce_peak_v"] == 3.3
    assert f["psat_pin_dbm"] == -10.0 + pouts.index(9.0)
    assert f["pae_peak_pin_dbm"] == -10.0 + paes.index(30.0)


def test_small_signal_gain_is_the_lowest_pin_point():
    f = sweep_figures(table([0, 1, 2, 3], [1, 2, 3, 4], [1, 1, 1, 1], gains=[9.5, 9.5, 9.0, 7.0]))
    assert f["gain_ss_db"] == 9.5
    assert f["compression_top_db"] == pytest.approx(2.5)


def test_unsorted_or_short_sweep_fails():
    t = table([0, 1, 2, 3], [1, 2, 3, 4], [1, 1, 1, 1])
    with pytest.raises(BenchError):
        sweep_figures(t[::-1])
    with pytest.raises(BenchError):
        sweep_figures(t[:1])
