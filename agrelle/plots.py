"""Small plots for docs/: the power sweeps (Pout, gain and PAE against Pin) of each block, view and
corner, drawn from the sweep tables the flow writes (build/reports/<block>/power_<view>_<corner>.json).

  python -m agrelle.plots [out_dir]      (default docs/; `make publish` runs it)

A missing or unreadable table fails (exit 2); nothing is drawn from anything else.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from .paths import BUILD, REPO


def sweep_files(block: str) -> list[Path]:
    return sorted((BUILD / "reports" / block).glob("power_*_*.json"))


def plot_block(block: str, out: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    files = sweep_files(block)
    if not files:
        raise FileNotFoundError(f"no sweep tables build/reports/{block}/power_<view>_<corner>.json: run the benches")
    fig, ax = plt.subplots(1, 3, figsize=(12, 3.6))
    for f in files:
        d = json.loads(f.read_text())
        pin = [p["pin_dbm"] for p in d["points"]]
        lab = f"{d['view']} {d['corner']}"
        ls = "-" if d["view"] == "pre" else "--"
        ax[0].plot(pin, [p["pout_dbm"] for p in d["points"]], ls, marker=".", label=lab)
        ax[1].plot(pin, [p["gain_db"] for p in d["points"]], ls, marker=".", label=lab)
        ax[2].plot(pin, [p["pae_pct"] for p in d["points"]], ls, marker=".", label=lab)
    for a, y in zip(ax, ("Pout (dBm)", "transducer gain (dB)", "PAE (%)")):
        a.set_xlabel("available input power (dBm)")
        a.set_ylabel(y)
        a.grid(True, alpha=0.3)
    ax[2].legend(fontsize=7)
    fig.suptitle(f"{block}: power sweeps at 28 GHz (transient bench; step T/128; see docs/datasheet.md "
                 f"for which figures converged)", fontsize=9)
    fig.tight_layout()
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{block}_power.png"
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return path


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else REPO / "docs"
    from . import blocks
    names = [b for b in blocks.names() if "power" in (blocks.desc(b).get("benches") or {})]
    for b in names:
        print(plot_block(b, out))
    return 0


if __name__ == "__main__":
    from . import cli as _cli
    sys.exit(_cli.guarded("PLOTS", main))
