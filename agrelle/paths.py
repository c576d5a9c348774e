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
    """An environment for one KLayout, xschem or kpex process whose HOME is a fresh folder of its own
    (folder/home, emptied first): KLayout creates ~/.klayout/{macros,python,drc,...} at every start,
    and processes that share one HOME (parallel fault copies, a CI with an empty HOME) would race on
    it. PDK is set to the kit here too."""
    import os
    import shutil
    home = Path(folder) / "home"
    if home.exists():
        shutil.rmtree(home)
    home.mkdir(parents=True)
    return dict(os.environ, HOME=str(home.resolve()), PDK=KIT_NAME)
