"""Test cell ``pex_tiny`` for the parasitic-extraction tests (design: pex_tiny.yaml, layout
script: pex_tiny.tcl).

The Magic script places three devices from the kit's generator (``magic::gencell``, guard
rings on, gate contacts on top only), straps them on Metal2 and labels every net as a port;
Magic then writes ``pex_tiny.mag`` (+ device subcells) and ``pex_tiny.gds``. Coordinates are
in um, relative to each device's centre, and follow the generator's pad positions for
exactly these sizes (ihp-sg13g2 0.3.0). A planted fault is a patch of a copy of the script
(``tests/faults/pex_tiny_*.patch``).
"""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

DESIGN = Path(__file__).with_suffix(".yaml")
SCRIPT = Path(__file__).with_suffix(".tcl")
CELL = "pex_tiny"


def build(kit, out_dir: Path, script: Path = SCRIPT) -> Path:
    """Draw ``pex_tiny`` with ``script`` (default the committed one) into the empty folder
    ``out_dir``; returns the folder."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    tcl = out_dir / f"{CELL}.tcl"
    if Path(script).resolve() != tcl.resolve():
        shutil.copy2(script, tcl)
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), tcl.name],
                       cwd=out_dir, env=kit.env(), capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    if "PEX-TINY-DONE" not in p.stdout or not (out_dir / f"{CELL}.gds").exists():
        raise RuntimeError(f"magic did not draw {CELL}:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    return out_dir
