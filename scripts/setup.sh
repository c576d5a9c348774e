#!/usr/bin/env bash
# Install what the project imports into two venvs: .venv (Python 3.11) and .venv-kpex (klayout-pex, Python 3.12).
# Works with an empty HOME (no pip cache). The EDA tools (ngspice 45, xschem, klayout, the IHP kit under
# $PDK_ROOT) are taken from the machine; their presence is checked here.
set -euo pipefail
here=$(cd "$(dirname "$0")/.." && pwd)
cd "$here"
export PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1
for t in ngspice xschem klayout git make; do
  command -v "$t" >/dev/null || { echo "setup: $t is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech" ] || { echo "setup: the ihp-sg13g2 kit is not under PDK_ROOT" >&2; exit 1; }
py=$(command -v python3.11 || true)
[ -n "$py" ] || { echo "setup: python3.11 not found" >&2; exit 1; }
if [ ! -x .venv/bin/python ] || ! .venv/bin/python -c 'import numpy, scipy, skrf, klayout.db, pytest, spicelib' 2>/dev/null; then
  "$py" -m venv .venv
  .venv/bin/pip install -q -r requirements.txt
fi
.venv/bin/python -c 'import numpy, scipy, skrf, klayout.db, pytest, spicelib; from importlib.metadata import version; print("venv ok: numpy", numpy.__version__, "scipy", scipy.__version__, "scikit-rf", skrf.__version__, "spicelib", version("spicelib"))'
bash scripts/setup_kpex.sh "$here/.venv-kpex"
