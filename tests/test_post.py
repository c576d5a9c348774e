"""The post-layout netlist builder: extracted-netlist reader, flattening, route model, pex mapping."""
import json
import math

import pytest

from agrelle import post
from agrelle.paths import REPO
from agrelle.signoff import pex

from designs import top_tree

X = """* Extracted by KLayout
.SUBCKT pa_ab RFIN RFOUT VCC IBIAS GND
X$1 RFIN MIN GND pa_in
.ENDS pa_ab
.SUBCKT pa_in RFIN MIN GND
C$1 RFIN \\$5 cap_cmim w=14.09u l=14.09u A=198.5p P=56.36u m=1
R$2 \\$5 MIN GND rppd w=2u l=0.5u ps=0u b=0 m=1
.ENDS pa_in
"""


def test_parse_and_flatten():
    subs = post.parse_extracted(X)
    pins, devs = post.flatten(subs, "pa_ab")
    assert pins == ["RFIN", "RFOUT", "VCC", "IBIAS", "GND"]
    c = [d for d in devs if d.kind == "cap_cmim"][0]
    assert c.nets == ["RFIN", "X$1/$5"] and c.params["w"] == pytest.approx(14.09e-6)
    r = [d for d in devs if d.kind == "rppd"][0]
    assert r.nets == ["X$1/$5", "MIN", "GND"]


def test_unknown_device_and_garbage_fail():
    with pytest.raises(post.PostError):
        post.parse_extracted(X.replace("cap_cmim", "cap_unknown"))
    with pytest.raises(post.PostError):
        post.parse_extracted(".SUBCKT a b\n.model foo\n.ENDS\n")
    with pytest.raises(post.PostError):
        post.parse_extracted("")
    with pytest.raises(post.PostError):
        post.flatten(post.parse_extracted(X), "nokit_top")


def test_route_model_scales():
    r1, l1 = post.route_rl("TopMetal2", 100, 10)
    r2, l2 = post.route_rl("TopMetal2", 200, 10)
    r3, _ = post.route_rl("TopMetal2", 100, 20)
    assert r2 == pytest.approx(2 * r1) and r3 == pytest.approx(r1 / 2)
    assert 2 * l1 < l2 < 2.6 * l1          # partial L grows a little faster than length
    # DC: 11 mohm/sq x 10 squares = 0.11 ohm; 28 GHz adds the skin factor (> 1, < 10)
    assert 0.11 < r1 < 1.1
    # bar self inductance written out: mu0 l/2pi (ln(2l/(w+t)) + 0.5 + (w+t)/3l), l=100u, w+t=13u
    hand = 2e-7 * 100e-6 * (math.log(200 / 13) + 0.50049 + 13 / 300)
    assert l1 == pytest.approx(hand, rel=1e-6)
    with pytest.raises(post.PostError):
        post.route_rl("Metal9", 10, 1)
    with pytest.raises(post.PostError):
        post.route_rl("Metal1", 0, 1)


def test_skin_factor_limits():
    from agrelle import passives
    assert passives.skin_factor(0.115, 0.42e-6, 1e6) == pytest.approx(1.0, abs=0.01)   # thin metal, low f
    assert passives.skin_factor(0.011, 3e-6) > 3                                       # TopMetal2 at 28 GHz


def _design():
    return top_tree()


def test_pex_net_not_in_lvs_fails(tmp_path):
    d = _design()
    p = tmp_path / "x.cir"
    p.write_text(post.synthetic_extraction(d))
    with pytest.raises(post.PostError):
        post.build_netlist(d, p, [("$99", pex.SUBSTRATE, 1e-15)], [])
    text, st = post.build_netlist(d, p, [("MIN", pex.SUBSTRATE, 2e-15), ("RFIN", "MIN", 1e-15)], [])
    assert "Cpex0 MIN GND 2e-15" in text and "Cpex1 RFIN MIN 1e-15" in text
    assert st["caps"] == 2 and st["c_total_fF"] == pytest.approx(3.0)


def test_route_attaches_to_device_terminal(tmp_path):
    d = _design()
    p = tmp_path / "x.cir"
    p.write_text(post.synthetic_extraction(d))
    routes = [{"net": "RFIN", "block": "pa_in", "terminal": "CDC.PLUS", "layer": "TopMetal2",
               "length_um": 50, "width_um": 6}]
    text, st = post.build_netlist(d, p, [], routes)
    assert "RFIN_t_CDC_PLUS" in text and "Lroute0 rm0 RFIN" in text
    with pytest.raises(post.PostError):      # a route whose terminal is not on that net
        post.build_netlist(d, p, [], [dict(routes[0], net="VCC")])
    with pytest.raises(post.PostError):
        post.build_netlist(d, p, [], [dict(routes[0], terminal="CNONE.PLUS")])


def test_extraction_missing_a_device_fails(tmp_path):
    d = _design()
    p = tmp_path / "x.cir"
    p.write_text(post.synthetic_extraction(d).replace("C$CDC", "* C$CDC"))
    with pytest.raises(post.PostError):
        post.build_netlist(d, p, [], [])


def test_spiral_key_unique_and_tolerance():
    from agrelle.spiral import Spiral
    d = _design()
    lp = [dv for _, _, dv in d.devices() if dv.name == "LP"][0]
    lv = Spiral.from_coil(lp.size).lvs_params_closed_form()
    p = {"w": lv["w"] * 1e-6, "s": lv["s"] * 1e-6, "d": lv["d"] * 1e-6, "nr_r": lv["nr_r"]}
    assert post.spiral_key(d, p) == "LP"
    with pytest.raises(post.PostError):
        post.spiral_key(d, dict(p, w=p["w"] * 1.2))


def test_full_synthetic_post_netlist(tmp_path):
    d = _design()
    p = tmp_path / "x.cir"
    p.write_text(post.synthetic_extraction(d))
    routes = [
        {"net": "COL", "block": "pa_core", "terminal": "Q1.C", "layer": "TopMetal2", "length_um": 20, "width_um": 10,
         "carries": ["Q1.C"]},
        {"net": "COL", "block": "pa_core", "terminal": "Q2.C", "layer": "TopMetal2", "length_um": 20, "width_um": 10,
         "carries": ["Q1.C", "Q2.C"]},
        {"net": "COL", "block": "pa_core", "terminal": "Q3.C", "layer": "TopMetal2", "length_um": 20, "width_um": 10,
         "carries": ["Q1.C", "Q2.C", "Q3.C"]},
        {"net": "VCC", "block": "pa_ab_load", "terminal": "PIN.VCC", "layer": "TopMetal2", "length_um": 100, "width_um": 10},
        {"net": "GND", "block": "pa_core", "terminal": "Q1.E", "layer": "Metal3", "length_um": 10, "width_um": 5, "parallel": "p1"},
        {"net": "GND", "block": "pa_core", "terminal": "Q1.E", "layer": "Metal4", "length_um": 10, "width_um": 5, "parallel": "p1"},
    ]
    text, st = post.build_netlist(d, p, [("COL", pex.SUBSTRATE, 5e-15)], routes)
    assert st["devices"] == len(d.devices()) == 17
    # the trunk carrying all three collectors ends on COL; the pin route joins VCC to VCC_int
    assert any(l.startswith("Lroute") and l.endswith(" COL " + l.split()[-1]) or " COL " in l for l in text.splitlines())
    assert "VCC_int" in text and "Cpex0 COL GND 5e-15" in text
    # stacked metals: one R (in parallel), so R of Metal3||Metal4 is half of one of them
    r3, _ = post.route_rl("Metal3", 10, 5)
    rr = [float(l.split()[-1]) for l in text.splitlines() if l.startswith("Rroute") and "GND_t_Q1_E" in l]
    assert rr and rr[0] == pytest.approx(r3 / 2, rel=1e-4)


def test_non_nested_trunks_fail(tmp_path):
    d = _design()
    p = tmp_path / "x.cir"
    p.write_text(post.synthetic_extraction(d))
    routes = [
        {"net": "COL", "block": "pa_core", "terminal": "Q1.C", "layer": "TopMetal2", "length_um": 20, "width_um": 10,
         "carries": ["Q1.C", "Q2.C"]},
        {"net": "COL", "block": "pa_core", "terminal": "Q3.C", "layer": "TopMetal2", "length_um": 20, "width_um": 10,
         "carries": ["Q2.C", "Q3.C"]},
    ]
    with pytest.raises(post.PostError):
        post.build_netlist(d, p, [], routes)


def test_missing_mim_in_kpex_is_subtracted_once():
    lv = [post.XDev("C1", "cap_cmim", ["MIN", "BASE"], {"w": 14.09e-6, "l": 14.09e-6}),
          post.XDev("C2", "cap_cmim", ["N1", "GND"], {"w": 15e-6, "l": 15e-6})]
    kx = [post.XDev("K2", "cap_cmim", ["$1.N1", "GND"], {"w": 15e-6, "l": 15e-6})]
    from agrelle import passives
    cm = passives.cmim_c(14.09, 14.09)
    caps, notes = post.reconcile_caps([("$1.N1", "GND", 1e-15), ("BASE", "MIN", cm + 3e-15)], kx, lv)
    assert ("N1", "GND", 1e-15) in caps or ("GND", "N1", 1e-15) in caps
    assert notes and any(set((a, b)) == {"BASE", "MIN"} and c == pytest.approx(3e-15) for a, b, c in caps)
    with pytest.raises(post.PostError):       # table holding less than the MIM: cannot be the plate
        post.reconcile_caps([("BASE", "MIN", cm / 2)], kx, lv)


def test_post_netlist_does_not_depend_on_hash_seed(tmp_path):
    """The post-layout netlist (and so the run id of the figures) must be the same in every process."""
    import subprocess
    import sys
    code = ("import sys; sys.path[:0] = ['tests', '.']; from pathlib import Path; from agrelle import post; "
            "from designs import top_tree; d=top_tree(); p=Path(sys.argv[1]); "
            "p.write_text(post.synthetic_extraction(d)); "
            "r=[{'net':'IBIAS','block':'pa_bias','terminal':t,'layer':'Metal2','length_um':10,'width_um':1} "
            "for t in ('QREF.C','QREF.B','RBB.P','CREF.PLUS')]; "
            "print(post.build_netlist(d,p,[],r)[0])")
    outs = set()
    for seed in ("1", "2", "3"):
        env = dict(__import__("os").environ, PYTHONHASHSEED=seed, PDK="ihp-sg13g2")
        outs.add(subprocess.run([sys.executable, "-c", code, str(tmp_path / f"x{seed}.cir")], cwd=REPO, env=env,
                                capture_output=True, text=True, check=True).stdout)
    assert len(outs) == 1


def test_post_netlist_does_not_depend_on_extraction_order(tmp_path):
    """The kit's extraction was seen to list blocks in another order from run to run."""
    d = _design()
    text = post.synthetic_extraction(d)
    lines = text.splitlines()
    body = lines[1:-1]
    a, b = tmp_path / "a.cir", tmp_path / "b.cir"
    a.write_text(text)
    b.write_text("\n".join([lines[0]] + body[::-1] + [lines[-1]]) + "\n")
    routes = [{"net": "COL", "block": "pa_core", "terminal": f"Q{k}.C", "layer": "TopMetal2", "length_um": 10 * k,
               "width_um": 6} for k in (1, 2, 3)]
    assert post.build_netlist(d, a, [], routes)[0] == post.build_netlist(d, b, [], routes)[0]
