"""Unit leaves: each distinct leaf (kind, w, l, fingers) is drawn once by its kind's
generator (the kit's Magic device generator) in a short characterisation run, and its
geometry is read back from the GDS (klayout.db, layer numbers from the kit) by its kind
(:meth:`~lithe_tiler.kinds.base.Kind.read_leaf`)."""
from __future__ import annotations

from pathlib import Path

from ..kinds.base import kind as kind_of
from .geom import LayoutError
from .tcl import fix_gds_dates, fresh_dir, run_magic


def characterize(kit, specs, run_dir: Path) -> dict:
    """Draw each LeafSpec once with its kind's generator and read its geometry back.

    Returns {LeafSpec: geometry}. Runs Magic in the empty folder ``run_dir``."""
    import klayout.db as kdb
    specs = sorted(set(specs), key=lambda s: (s.kind, s.w, s.l, s.nf))
    run_dir = fresh_dir(Path(run_dir))
    lines = ["units microns", "snap internal", "load leaves", "box values 0 0 0 0"]
    for i, s in enumerate(specs):
        lines += kind_of(s.kind).proto_tcl(kit, s, f"proto{i}")
        lines += [f'puts "LEAF {i} [instance list celldef proto{i}]"']
    lines += ["gds write leaves.gds", 'puts "LITHE-DONE"', "quit -noprompt"]
    script = run_dir / "leaves.tcl"
    script.write_text("\n".join(lines) + "\n")
    log = run_magic(kit, script, run_dir)
    if not (run_dir / "leaves.gds").exists():
        raise LayoutError(f"leaf generator wrote no leaves.gds (log {run_dir / 'leaves.log'})")
    fix_gds_dates(run_dir / "leaves.gds")
    names = {}
    for ln in log.splitlines():
        if ln.startswith("LEAF "):
            f = ln.split()
            if len(f) == 3:
                names[int(f[1])] = f[2]
    if len(names) != len(specs):
        raise LayoutError(f"leaf generator made {len(names)} of {len(specs)} leaves "
                          f"(log {run_dir / 'leaves.log'})")
    ly = kdb.Layout()
    ly.read(str(run_dir / "leaves.gds"))
    if abs(ly.dbu - 0.001) > 1e-12:
        raise LayoutError(f"leaf GDS database unit {ly.dbu} um, expected 0.001")
    out = {}
    for i, s in enumerate(specs):
        cell = ly.cell(names[i])
        if cell is None:
            raise LayoutError(f"leaf cell {names[i]} missing from leaves.gds")
        out[s] = kind_of(s.kind).read_leaf(kit, ly, cell, s, names[i])
    return out
