"""Test cell ``pex_tiny`` for the parasitic-extraction tests (design: pex_tiny.yaml).

Python writes a Magic Tcl script that places three devices from the kit's generator
(``magic::gencell``, guard rings on, gate contacts on top only), straps them on Metal2 and
labels every net as a port; Magic then writes ``pex_tiny.mag`` (+ device subcells) and
``pex_tiny.gds``. Coordinates are in um, relative to each device's centre, and follow the
generator's pad positions for exactly these sizes (ihp-sg13g2 0.3.0).

``build(kit, out_dir, short_tail_to_drain=False)`` draws the cell; the flag plants a fault:
a Metal2 bar from the tail strap to MA's drain pad, so ``da`` and ``tail`` become one net.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

DESIGN = Path(__file__).with_suffix(".yaml")
CELL = "pex_tiny"

_TCL = r"""# pex_tiny: test cell for parasitic extraction, generated; do not edit
crashbackups stop
cellname rename (UNNAMED) {cell}
load {cell}
snap internal
proc place {{name gen x y args}} {{
    box 0 0 0 0
    eval magic::gencell sg13g2::$gen $name $args
    select cell $name
    set bb [box values]
    set cx [expr {{([lindex $bb 0] + [lindex $bb 2]) / 2.0}}]
    set cy [expr {{([lindex $bb 1] + [lindex $bb 3]) / 2.0}}]
    move [expr {{$x - $cx}}]um [expr {{$y - $cy}}]um
    select clear
}}
proc rect {{layer x1 y1 x2 y2}} {{ box ${{x1}}um ${{y1}}um ${{x2}}um ${{y2}}um; paint $layer }}
proc pin {{name layer x y}} {{
    box [expr {{$x - 0.05}}]um [expr {{$y - 0.05}}]um [expr {{$x + 0.05}}]um [expr {{$y + 0.05}}]um
    paint $layer
    label $name c $layer
}}
place MA sg13_hv_nmos 0 0 w 2 l 1 nf 1 guard 1 doports 0 botc 0
place MB sg13_hv_nmos 2.4 0 w 2 l 1 nf 1 guard 1 doports 0 botc 0
place MP sg13_hv_pmos 1.2 6 w 1.5 l 0.5 nf 2 guard 1 doports 0 botc 0
# common source of MA/MB: both source pads down to one Metal2 strap
rect metal2 -0.79 -3.0 -0.59 0.0
rect metal2 1.61 -3.0 1.81 0.0
rect metal2 -0.79 -3.0 1.81 -2.7
# MP: join the two gate pads, and the two source pads below the drain pad
rect metal2 0.62 6.73 1.78 7.02
rect metal2 0.22 4.5 0.42 5.4
rect metal2 1.98 4.5 2.18 5.4
rect metal2 0.22 4.5 2.18 4.7
{short}
pin tail metal2 0.5 -2.85
pin ga   metal2 0 1.1
pin gb   metal2 2.4 1.1
pin da   metal2 0.69 0
pin db   metal2 3.09 0
pin vss  metal1 -1.1 -1.45
pin gp   metal2 1.2 6.88
pin out  metal2 1.2 5.5
pin ps   metal2 1.2 4.6
pin vdd  metal1 -0.05 7.25
select top cell
port makeall
writeall force
gds write {cell}.gds
puts stdout "PEX-TINY-DONE"
quit -noprompt
"""

# planted fault: a Metal2 bar from the tail strap up to MA's drain pad (x 0.59..0.79)
_SHORT = "rect metal2 0.59 -2.7 0.79 -0.5"


def build(kit, out_dir: Path, short_tail_to_drain: bool = False) -> Path:
    """Draw ``pex_tiny`` into the empty folder ``out_dir``; returns the folder.

    ``short_tail_to_drain`` plants a Metal2 short between nets ``tail`` and ``da``.
    """
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    tcl = out_dir / f"{CELL}.tcl"
    tcl.write_text(_TCL.format(cell=CELL, short=_SHORT if short_tail_to_drain else ""))
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), tcl.name],
                       cwd=out_dir, env=kit.env(), capture_output=True, text=True, timeout=120)
    if "PEX-TINY-DONE" not in p.stdout or not (out_dir / f"{CELL}.gds").exists():
        raise RuntimeError(f"magic did not draw {CELL}:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    return out_dir
