"""docs/ sweep plots (agrelle.plots): drawn from the flow's sweep tables only; a missing table fails."""
from __future__ import annotations

import json

import pytest

from agrelle import plots


def test_plot_from_tables_and_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "BUILD", tmp_path / "build")
    with pytest.raises(FileNotFoundError):
        plots.plot_block("pa_ab", tmp_path / "out")
    rep = tmp_path / "build" / "reports" / "pa_ab"
    rep.mkdir(parents=True)
    pts = [{"pin_dbm": p, "pout_dbm": p + 10 - max(0, p) * 0.5, "gain_db": 10 - max(0, p) * 0.5,
            "pae_pct": 3 * (p + 20), "vce_peak_v": 2.0, "pdc_w": 0.04} for p in range(-20, 10, 2)]
    (rep / "power_pre_typ.json").write_text(json.dumps({"block": "pa_ab", "view": "pre", "corner": "typ",
                                                        "run": "t", "numerics": "t", "points": pts}))
    path = plots.plot_block("pa_ab", tmp_path / "out")
    assert path.is_file() and path.stat().st_size > 1000
