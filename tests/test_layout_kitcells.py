"""agrelle.layout.kitcells.device: one dispatch by device kind (agrelle.devices.KINDS[kind].pcell) to
the kit's SG13_dev PCells, run under `klayout -zz` with the kit (a few seconds). Each kind with a
PCell is drawn and its terminals read: npn13G2 C above B with E between, rppd P and M pads, cmim
plates, and the MOS PCells (nmos, pmos for sg13_lv_nmos / sg13_lv_pmos; no block uses MOS yet):
source, gate, drain left to right, ng + 1 strips. Our spiral has no PCell and is refused. Fails (not
skips) when klayout or the kit is missing.
"""
from __future__ import annotations

import json
import shutil
import subprocess

import pytest

from agrelle.paths import REPO

SCRIPT = r'''
import json, sys
sys.path.insert(0, REPO)
from agrelle.design import Cap, Coil, Res
from agrelle.devices import Mos
from agrelle.layout import kitcells
ly = kitcells.new_layout()
def bx(b):
    return [round(b.left, 4), round(b.bottom, 4), round(b.right, 4), round(b.top, 4)]
out = {}
for key, kind, size in (("npn", "npn13G2", 10), ("rppd", "rppd", Res(2.0, 0.5, 0)),
                        ("cmim", "cap_cmim", Cap(14.09, 14.09)),
                        ("nmos", "sg13_lv_nmos", Mos(2.0, 0.13, 1, 1)),
                        ("nmos3", "sg13_lv_nmos", Mos(3.0, 0.13, 3, 1)),
                        ("pmos2", "sg13_lv_pmos", Mos(2.0, 0.13, 2, 1))):
    kc = kitcells.device(ly, kind, size)
    again = kitcells.device(ly, kind, size)
    out[key] = {"cell": kc.cell.name, "same": again is kc, "params": kc.params,
                "terms": {k: [t.layer] + bx(t.box) for k, t in kc.terminals.items()},
                "extra": {k: [bx(b) for b in v] for k, v in kc.extra.items() if k in ("S", "D", "G")}}
for kind, size in (("spiral", Coil(1.0, 6.0, 3.0, 40.0)), ("sg13_lv_nmos", Mos(2.0, 0.13, 1, 2))):
    try:
        kitcells.device(ly, kind, size)
        out["refused_" + kind] = None
    except Exception as e:
        out["refused_" + kind] = f"{type(e).__name__}: {e}"
open(OUT, "w").write(json.dumps(out))
'''


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    exe = shutil.which("klayout")
    if exe is None:
        pytest.fail("klayout is not on PATH: the kit's PCells cannot be drawn")
    from agrelle.paths import kit_root, private_home
    d = tmp_path_factory.mktemp("kitcells")
    script, out = d / "probe.py", d / "out.json"
    script.write_text(f"REPO = {str(REPO)!r}\nOUT = {str(out)!r}\n" + SCRIPT)
    # KLayout's own HOME and temp folder (paths.private_home: the kit's PCell library writes
    # fixed-name temp files at every start)
    env = dict(private_home(d / "klayout"), KLAYOUT_PATH=str(kit_root() / "libs.tech" / "klayout"))
    p = subprocess.run([exe, "-zz", "-n", "sg13g2", "-r", str(script)], capture_output=True, text=True,
                       env=env, timeout=300)
    assert p.returncode == 0 and out.is_file(), p.stdout + p.stderr
    return json.loads(out.read_text())


def test_kit_devices_by_kind(drawn):
    npn = drawn["npn"]
    assert npn["params"]["Nx"] == 10 and npn["same"]
    c, b, e = (npn["terms"][k] for k in ("C", "B", "E"))
    assert c[0] == b[0] == "Metal1" and e[0] == "Metal2"
    assert c[2] >= e[4] and b[4] <= e[2]                              # C bar above the E bar, B below
    r = drawn["rppd"]
    assert r["params"] == {"w": "2u", "l": "0.5u", "b": "0"} and set(r["terms"]) == {"P", "M"}
    cm = drawn["cmim"]
    assert cm["terms"]["top"][0] == "TopMetal1" and cm["terms"]["bot"][0] == "Metal5"
    assert cm["terms"]["bot"][1:] == [-0.6, -0.6, 14.69, 14.69]


@pytest.mark.parametrize("key, ng", [("nmos", 1), ("nmos3", 3), ("pmos2", 2)])
def test_mos_terminals(drawn, key, ng):
    m = drawn[key]
    assert m["cell"].startswith(key[:4]) and m["params"]["ng"] == ng and m["same"]
    s, g, d = (m["terms"][k] for k in ("S", "G", "D"))
    assert s[0] == d[0] == "Metal1" and g[0] == "GatPoly"
    assert s[3] <= g[1] and g[3] <= d[1]                              # S | G | D, left to right
    ex = m["extra"]
    assert len(ex["G"]) == ng and len(ex["S"]) + len(ex["D"]) == ng + 1
    strips = sorted(ex["S"] + ex["D"])
    assert [x in ex["S"] for x in strips] == [i % 2 == 0 for i in range(ng + 1)]   # S, D, S, ...


def test_kinds_without_a_drawing_are_refused(drawn):
    assert "no kit PCell" in (drawn["refused_spiral"] or "")
    assert "m = 2" in (drawn["refused_sg13_lv_nmos"] or "")
