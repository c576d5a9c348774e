"""Where things are: the repository, the run folders and the process kit.

Every step that needs the kit calls kit_root(); it fails loudly when PDK names
a kit that is not ihp-sg13g2 or when the kit folder is missing (a check that
can't run is never a pass).
"""
from __future__ import annotations

import os
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("AGRELLE_BUILD", REPO / "build"))
KIT_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    """The process kit is not the one this project is drawn for, or is missing."""


def kit_root() -> Path:
    pdk = os.environ.get("PDK", KIT_NAME)
    if pdk != KIT_NAME:
        raise KitError(f"PDK={pdk!r}: this project is drawn only for {KIT_NAME}; set PDK={KIT_NAME}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root) / KIT_NAME
    if not (kit / "libs.tech").is_dir():
        raise KitError(f"kit folder {kit} has no libs.tech")
    return kit


def ngspice_models() -> Path:
    return kit_root() / "libs.tech" / "ngspice" / "models"


def klayout_tech() -> Path:
    return kit_root() / "libs.tech" / "klayout"


def run_dir(*parts: str) -> Path:
    d = BUILD.joinpath(*parts)
    d.mkdir(parents=True, exist_ok=True)
    return d


def private_home(folder) -> dict:
    """An environment for one KLayout, kpex, xschem or Magic process with a HOME and a temp folder of
    its own: HOME is folder/home and TMPDIR, TMP and TEMP are folder/tmp, both emptied first and
    created here (Python's tempfile.gettempdir() takes TMPDIR only when it exists and is writable,
    else it falls back to /tmp).

    Why HOME: KLayout creates ~/.klayout/{macros,python,drc,...} at every start, and processes that
    share one HOME (parallel fault copies, a CI with an empty HOME) would race on it.
    Why the temp folder: the kit's SG13_dev PCell library (libs.tech/klayout/python/
    sg13g2_pycell_lib/__init__.py) writes each preprocessed PCell module to the fixed name
    tempfile.gettempdir()/<module>_pre.py, runs it and deletes it at every KLayout start, so
    KLayout processes sharing one temp folder can delete each other's file (a fault run failed with
    FileNotFoundError on bondpad_code_pre.py, then "PCell library SG13_dev is not loaded").
    PDK is set to the kit here too."""
    import shutil
    base = Path(folder)
    made = {}
    for name in ("home", "tmp"):
        d = base / name
        if d.exists():
            shutil.rmtree(d)
        d.mkdir(parents=True)
        made[name] = str(d.resolve())
    tmp = made["tmp"]
    return dict(os.environ, HOME=made["home"], TMPDIR=tmp, TMP=tmp, TEMP=tmp, PDK=KIT_NAME)
