"""Sign-off of the kit probe: our ring rule, the kit's full DRC (every default
table, --mp=2, no density, no fill) and the kit's LVS (deep, strict ports).

Run from the project's venv after probe.py:

    PDK=ihp-sg13g2 .venv/bin/python probes/kit_probe/signoff.py [nx]

nx = 10 (default) checks build/kit_probe/kit_probe.gds against kit_probe.cdl;
nx = 1 checks build/kit_probe_nx1/kit_probe.gds against kit_probe.cdl with
Nx=10 replaced by Nx=1 (written to that build folder). Results:
<build folder>/signoff.json. Exit status 1 unless all three pass.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from agrelle.paths import BUILD  # noqa: E402
from agrelle.signoff import drc, lvs, ring  # noqa: E402


def main(nx: int = 10) -> int:
    out = BUILD / ("kit_probe" if nx == 10 else f"kit_probe_nx{nx}")
    gds = out / "kit_probe.gds"
    if not gds.is_file():
        raise SystemExit(f"{gds} missing: run probe.py first (klayout -zz)")
    cdl = Path(__file__).with_name("kit_probe.cdl")
    if nx != 10:
        text = cdl.read_text()
        if "Nx=10" not in text:
            raise SystemExit("kit_probe.cdl has no Nx=10 to replace")
        cdl = out / "kit_probe.cdl"
        cdl.write_text(text.replace("Nx=10", f"Nx={nx}"))
    res: dict = {"gds": str(gds), "netlist": str(cdl)}
    rg = ring.check(gds, "kit_probe")
    res["ring"] = {d.name: d.violations for d in rg}
    ok_ring = bool(rg) and all(d.ok for d in rg)
    d = drc.run(gds, "kit_probe", out / "drc", mp=2)
    res["drc"] = {"clean": d.clean, "counts": d.counts, "categories": len(d.categories),
                  "tables": len(d.tables), "seconds": d.seconds, "summary": d.summary()}
    v = lvs.run(gds, cdl, "kit_probe", out / "lvs")
    res["lvs"] = {"match": v.match, "circuits": v.circuits, "mismatches": v.mismatches,
                  "warnings": v.warnings, "blackboxes": v.blackboxes, "seconds": v.seconds}
    (out / "signoff.json").write_text(json.dumps(res, indent=1))
    print(f"ring: {'ok' if ok_ring else res['ring']}")
    print(d.summary(), f"({d.seconds} s)")
    print(v.summary(), f"({v.seconds} s)")
    return 0 if (ok_ring and d.clean and v.match) else 1


if __name__ == "__main__":
    raise SystemExit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 10))
