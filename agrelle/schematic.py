"""xschem views of the blocks, written from their circuits (agrelle.circuit), and headless netlisting.

Each block gets a symbol <block>.sym (its pins in subcircuit order, on the left edge, 20 units
apart) and a schematic <block>.sch in its own folder (blocks/<block>/):
  - a leaf's schematic places each device's symbol (the device table's: the kit's for npn13G2,
    rppd, cap_cmim and MOS, agrelle/xschem/spiral.sym for our spiral) with its sizes and a net
    label on every pin; it is rewritten from the design on every netlist run;
  - a composite's schematic places its children's symbols and a net label at each symbol pin's
    position. Like a drawn schematic it connects by position, so it is written only by the views
    step (`python -m agrelle.flow views`) and committed; CI checks that every committed view is what
    the writer gives now (`views --check`). A child whose pin order changes without the parent's
    schematic being rewritten is then wired wrongly, which LVS catches (planted fault lvs_port_swap).
xschem then writes the simulation netlist (symbol 'format') and the LVS netlist (symbol
'lvs_format', lvs_netlist mode), hierarchical with the top as a subcircuit; fix_lvs() repairs the
two kit symbol forms the kit's LVS deck cannot read.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import circuit, devices
from .paths import REPO, kit_root, private_home

BLOCKS = REPO / "blocks"
OWN_SYMBOLS = REPO / "agrelle" / "xschem"
HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class SchematicError(RuntimeError):
    pass


def pin_y(pins: tuple, i: int) -> int:
    """y of pin i on a block symbol (x = -40): pins top to bottom, 20 apart."""
    h = 20 * len(pins) + 20
    return -h // 2 + 20 * (i + 1)


def sym_text(pins: tuple) -> str:
    h = 20 * len(pins) + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"L 4 -40 -{h // 2} 40 -{h // 2} {{}}", f"L 4 -40 {h // 2} 40 {h // 2} {{}}",
             f"L 4 -40 -{h // 2} -40 {h // 2} {{}}", f"L 4 40 -{h // 2} 40 {h // 2} {{}}"]
    for i, p in enumerate(pins):
        y = pin_y(pins, i)
        lines.append(f"B 5 -42.5 {y - 2.5} -37.5 {y + 2.5} {{name={p} dir=inout}}")
        lines.append(f"L 4 -40 {y} -30 {y} {{}}")
        lines.append(f"T {{{p}}} -27 {y - 5} 0 0 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} -30 -{h // 2 + 15} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} -30 {h // 2 + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def leaf_sch(b: circuit.Block) -> str:
    out = [HEAD.rstrip("\n")]
    k = 0
    for i, p in enumerate(b.pins):
        out.append(f"C {{iopin.sym}} -200 {i * 40} 0 0 {{name=p{k} lab={p}}}")
        k += 1
    for j, dv in enumerate(b.devs):
        kd = devices.kind(dv.kind)
        x, y = 200 * j, 0
        attrs = kd.attrs(dv.name, dv.size, circuit.model_of(b, dv), b.substrate)
        out.append(f"C {{{kd.symbol}}} {x} {y} 0 0 {{{attrs}}}")
        nets = b.nets_of(dv)
        # a kind whose body is an attribute (rppd: body=...) has fewer symbol pins than terminals
        for (dx, dy), net in zip(kd.pin_xy, nets[:len(kd.pin_xy)]):
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{k} lab={net}}}")
            k += 1
    return "\n".join(out) + "\n"


def composite_sch(b: circuit.Block, children: dict) -> str:
    out = [HEAD.rstrip("\n")]
    k = 0
    for i, p in enumerate(b.pins):
        out.append(f"C {{iopin.sym}} -300 {i * 40} 0 0 {{name=p{k} lab={p}}}")
        k += 1
    for j, inst in enumerate(b.insts):
        x = 300 * j
        child = children[inst.block]
        out.append(f"C {{{inst.block}/{inst.block}.sym}} {x} 0 0 0 {{name={inst.name}}}")
        circuit.inst_line(inst, child)           # every child pin connected, no unknown pin
        for i, p in enumerate(child.pins):
            out.append(f"C {{lab_pin.sym}} {x - 40} {pin_y(child.pins, i)} 0 0 {{name=l{k} lab={inst.nets[p]}}}")
            k += 1
    return "\n".join(out) + "\n"


def write(circuits: dict, top: str, root: Path = BLOCKS, composites: bool = False) -> list[Path]:
    """Write the symbol of every block under top and the schematic of every leaf (and, with
    composites=True, of every composite: the views step) into root/<block>/."""
    files = []
    for n in circuit.order(circuits, top):
        b = circuits[n]
        d = root / n
        d.mkdir(parents=True, exist_ok=True)
        (d / f"{n}.sym").write_text(sym_text(b.pins))
        files.append(d / f"{n}.sym")
        if not b.insts:
            (d / f"{n}.sch").write_text(leaf_sch(b))
            files.append(d / f"{n}.sch")
        elif composites:
            (d / f"{n}.sch").write_text(composite_sch(b, circuits))
            files.append(d / f"{n}.sch")
    return files


def check_views(circuits: dict, top: str, root: Path = BLOCKS) -> list[str]:
    """Every view the writer gives now against the committed file under root: the differences."""
    tmp = Path(tempfile.mkdtemp(prefix="views_"))
    try:
        out = []
        for f in write(circuits, top, tmp, composites=True):
            rel = f.relative_to(tmp)
            have = root / rel
            if not have.is_file():
                out.append(f"{rel}: not committed")
            elif have.read_text() != f.read_text():
                out.append(f"{rel}: differs from what the writer gives now (run: python -m agrelle.flow views)")
        return out
    finally:
        shutil.rmtree(tmp, ignore_errors=True)


def netlist(sch: Path, run: Path, lvs: bool, libs: tuple = ()) -> Path:
    """Netlist `sch` headless with the kit's xschemrc; returns the netlist path. The library path gets
    the schematic's block folder root (for child symbols), our own symbols and `libs`. Raises on any
    failure."""
    exe = shutil.which("xschem")
    if exe is None:
        raise SchematicError("xschem is not on PATH")
    rc = kit_root() / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise SchematicError(f"kit xschemrc missing: {rc}")
    run.mkdir(parents=True, exist_ok=True)
    # xschem's own HOME and temp folder (TMPDIR, TMP, TEMP), in a fresh folder of this run: see
    # paths.private_home for why no two tool processes share either
    env = private_home(tempfile.mkdtemp(prefix="xschem_env_", dir=run))
    (Path(env["HOME"]) / ".xschem").mkdir()
    paths = [str(sch.parent.parent), str(OWN_SYMBOLS)] + [str(x) for x in libs]
    tcl = (f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{':'.join(paths)}; set top_is_subckt 1; "
           + ("set lvs_netlist 1; " if lvs else "set lvs_netlist 0; "))
    name = sch.stem + (".lvs.spice" if lvs else ".spice")
    target = run / name
    if target.exists():
        target.unlink()
    cmd = [exe, "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", tcl, "-o", str(run), "-N", name, str(sch)]
    p = subprocess.run(cmd, env=env, capture_output=True, text=True, timeout=300)
    log = (p.stdout or "") + (p.stderr or "")
    (run / (name + ".xschem.log")).write_text(log)
    if p.returncode != 0 or not target.is_file():
        raise SchematicError(f"xschem failed ({p.returncode}) on {sch}: {log[-800:]}")
    text = target.read_text()
    for bad in ("symbol not found", "unconnected", "not found"):
        if bad in log.lower():
            raise SchematicError(f"xschem reported '{bad}' on {sch}: {log[-800:]}")
    if f".subckt {sch.stem.lower()}" not in text.lower():
        raise SchematicError(f"netlist {target} has no .subckt {sch.stem} (cut off?)")
    if lvs:
        target.write_text(fix_lvs(text))
    return target


_EXPR = re.compile(r"expr_eng\((.*?)\)\s+(?=\$SUB=)", re.S)
_NPN_M = re.compile(r"^(Q\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+npn13G2\s+le=\S+\s+we=\S+)\s+m=(\d+)\s*$", re.M)


def fix_lvs(text: str) -> str:
    """Two repairs of the kit xschem symbols' LVS lines, both needed for the kit's KLayout LVS:
    - npn13G2: the symbol writes the emitter count as m=@Nx; the deck compares Nx (m=10 with Nx=1
      does not match a drawn Nx=10 device), so m=N becomes Nx=N;
    - rppd: the symbol writes its value as an expr_eng(...) expression split over continuation lines,
      which the deck's SPICE reader does not evaluate; it is replaced by its number.
    Raises when a line it must repair is not in the expected form."""
    text = re.sub(r"\n\+\s*", " ", text)          # join continuation lines
    n_npn = len(re.findall(r"^Q\S+.*npn13G2", text, re.M))
    text, k = _NPN_M.subn(r"\1 Nx=\2", text)
    if k != n_npn:
        raise SchematicError(f"LVS netlist: {n_npn} npn13G2 lines but {k} in the form '... m=N'")

    def ev(m):
        expr = m.group(1)
        if not re.fullmatch(r"[0-9eE.+\-*/() ]+", expr):
            raise SchematicError(f"LVS netlist: unexpected rppd value expression {expr!r}")
        return f"{eval(expr, {'__builtins__': {}}):.6g} "  # arithmetic of numbers only, checked above
    n_r = len(re.findall(r"^R\S+.*\$\[rppd\]", text, re.M))
    text, k = _EXPR.subn(ev, text)
    if k != n_r:
        raise SchematicError(f"LVS netlist: {n_r} rppd lines but {k} value expressions replaced")
    return text
