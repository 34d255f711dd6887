"""Cell generator: Python plans the tiled layout and writes a Magic Tcl script; Magic runs it
in batch and writes the ``.mag`` views and the GDS.

Flow of :func:`generate_layout`:

1. Each sub-cell of the design (``instances``) is drawn first, once per cell, into
   ``<out>/<sub-cell>/`` (its own :func:`generate_layout`); the parent places it as a Magic
   sub-cell (its ``.mag`` views copied into the parent's run folder) and draws it no
   second time.
2. The tiler places every matched group as a common-centroid array with dummies
   (:func:`lithe_tiler.layout.tiler.place_design`, kit-free, so the dummy list is the same
   one the netlists use).
3. Each distinct unit leaf is drawn once by its kind's generator and characterised
   (:mod:`lithe_tiler.layout.leaves`); each array is planned by its kind
   (:meth:`~lithe_tiler.kinds.base.Kind.plan_array`); the floorplan and the routing of
   :mod:`lithe_tiler.layout.routing` place the arrays and sub-cells and join every net.
4. The Tcl script (:func:`lithe_tiler.layout.tcl.write_tcl`, kept in the output folder)
   regenerates the leaves, places, paints, labels, saves every cell as ``.mag`` and writes
   the GDS. The element-style netlist for LVS comes from the same design and dummies
   (``render_cell(design, "element", dummies)``, sub-cells' ``.subckt`` first), the
   tied-off MOS dummies left out as the kit's LVS deck wants (``drop_shorted_devices``).

Same design, same bytes (Tcl, every ``.mag``, the GDS, the ``.cdl``, ``layout.json``):
the plan iterates only lists and dicts filled in design order, or sorted sets; Magic's
time stamps are fixed (:mod:`lithe_tiler.layout.tcl`).

Units: plan coordinates are integer nanometres on the kit's 5 nm grid; areas are um^2.
"""
from __future__ import annotations

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..design import Design
from ..kinds.base import kind as kind_of
from ..netlist import drop_shorted_devices, render_cell
from ..spec import worst_of
from .geom import GRID, LayoutError, LeafSpec, snap
from .leaves import characterize
from .routing import LayoutPlan, latchup_problems, plan_layout
from .tcl import run_script, write_tcl
from .tiler import Placement, place_design

__all__ = ["CellViews", "generate_layout", "lvs_netlist", "gds_size", "lu_margin_nm",
           "GRID", "LayoutError"]


@dataclass
class CellViews:
    """What the generator wrote. Paths are absolute; area in um^2, sizes in um."""
    cell: str
    tcl_path: Path
    gds_path: Path
    cdl_path: Path
    mag_dir: Path
    netlist_text: str
    area_um2: float
    width_um: float
    height_um: float
    placement: Placement
    plan: LayoutPlan
    t_magic_s: float = 0.0
    subcells: dict = field(default_factory=dict)    # cell -> CellViews


def lu_margin_nm(lu_margin_um: float) -> int:
    """The latch-up margin (the specification's ``benches.layout.lu_margin``, um) in nm on
    the layout grid: kept below the kit's latch-up distance for the sampling of the
    latch-up check and the deck's own steps."""
    return snap(float(lu_margin_um) * 1000)


def lvs_netlist(design: Design, dummies) -> str:
    """The element-style netlist the LVS deck compares with the layout: the design with
    its placed dummies (sub-cells' ``.subckt`` first), the tied-off MOS dummies left out
    (:func:`drop_shorted_devices`)."""
    text, _ = drop_shorted_devices(render_cell(design, "element", dummies))
    return text


def drawable_problems(kit, design: Design) -> list:
    """Why the generator cannot draw ``design`` (empty: it can): a device kind no kind
    module draws for this kit, a dummy outside the kit's limits."""
    out = []
    for d in design.devices.values():
        try:
            kind_of(d.kind)
        except KeyError as e:
            out.append(str(e))
    for sub in design.subcells():
        out += [f"sub-cell {sub.cell}: {p}" for p in drawable_problems(kit, sub)]
    return out


def generate_layout(kit, design: Design, out_dir, lu_margin: float, _drawn: dict | None = None,
                    net_labels: bool = True) -> CellViews:
    """Write ``<out_dir>/<cell>.tcl``, run Magic, and leave ``<cell>.gds``, every ``.mag``
    and the LVS netlist ``<cell>.cdl`` in ``out_dir``; each sub-cell is drawn once into
    ``<out_dir>/<sub-cell>/``. ``lu_margin`` (um, the specification's
    ``benches.layout.lu_margin``): every Activ lies that much inside the kit's latch-up
    distance of a body tie (the MOS kind's check). ``net_labels``: name the internal nets in
    the ``.mag`` views (for Magic's extraction); a sub-cell is drawn without them, since
    the parent's GDS is written from the ``.mag`` views and a labelled internal net would
    become a pin of the sub-cell's circuit on the kit's LVS deck."""
    kit.magicrc                             # a kit without files stops here (NoKit)
    probs = drawable_problems(kit, design)
    if probs:
        raise LayoutError(f"{design.cell}: " + "; ".join(probs))
    margin = lu_margin_nm(lu_margin)
    out = Path(out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    drawn = {} if _drawn is None else _drawn
    subs = []
    for inst in design.instances.values():
        if inst.cell not in drawn:
            drawn[inst.cell] = generate_layout(kit, inst.design, out / inst.cell, lu_margin,
                                               drawn, net_labels=False)
        subs.append((inst.name, inst.cell, drawn[inst.cell].plan))
    placement = place_design(design)
    for d in placement.dummies:             # the lean ring's sizes must be drawable
        lim = kit.devices[d.kind]
        if not (lim.w_finger_min <= d.w <= lim.w_finger_max and d.l >= lim.l_min):
            raise LayoutError(f"dummy {d.name}: w={d.w:g} l={d.l:g} um outside the kit's "
                              f"{lim.model} limits")
    devs = {d.name: d for d in design.devices.values()}
    specs = {LeafSpec.of(d) for d in list(devs.values()) + list(placement.dummies)}
    geoms = characterize(kit, specs, out / "leaves") if specs else {}
    plan = plan_layout(kit, design, placement, geoms, margin, subcells=subs)
    if not net_labels:
        plan.net_labels = []
    lu = latchup_problems(kit, plan, margin)
    if lu:                                  # the planner guarantees this; a bug if not
        raise LayoutError("latch-up: " + "; ".join(lu))
    tcl = write_tcl(kit, plan, out / f"{design.cell}.tcl")
    t0 = time.time()
    views_dirs = sorted({str(drawn[c].mag_dir) for _, c, _ in subs})
    gds = run_script(kit, tcl, out, design.cell, subcell_views=[Path(p) for p in views_dirs])
    t_magic = time.time() - t0
    text = lvs_netlist(design, placement.dummies)
    cdl = out / f"{design.cell}.cdl"
    cdl.write_text(text)
    w_um, h_um = gds_size(gds, design.cell)
    views = CellViews(design.cell, tcl, gds, cdl, out, text,
                      round(w_um * h_um, 3), w_um, h_um, placement, plan, round(t_magic, 2),
                      subcells={c: drawn[c] for _, c, _ in subs})
    (out / "layout.json").write_text(json.dumps(layout_summary(kit, views), indent=1))
    return views


def layout_summary(kit, views: CellViews) -> dict:
    """What ``layout.json`` holds: area, size, and per array its grid, pitch, tap lines,
    tie distance (MOS), pattern and box; per sub-cell its box."""
    plan = views.plan
    arrays = {}
    for g, a in plan.arrays.items():
        e = {"rows": a.arr.rows, "cols": a.arr.cols, "pitch_um": [a.px / 1000, a.py / 1000],
             "tap_gaps": {"rows": list(a.tap_gaps[0]), "cols": list(a.tap_gaps[1])}}
        e.update(kind_of(a.kind).array_summary(kit, a))
        e.update({"pattern": a.arr.pattern().splitlines(), "box_um": [v / 1000 for v in a.box]})
        arrays[g] = e
    out = {"cell": views.cell, "area_um2": round(views.area_um2, 2),
           "width_um": views.width_um, "height_um": views.height_um, "arrays": arrays}
    if plan.subcells:
        out["subcells"] = {s.name: {"cell": s.cell, "box_um": [v / 1000 for v in s.box]}
                           for s in plan.subcells}
    return out


def centroid_errors(plan) -> dict:
    """{group: (um, device)}: per array, the largest distance from a device's centroid (the
    mean of its leaves' centres, as drawn) to the centroid of all the array's leaves
    (dummies included), and the device where it occurs; 0 for a true common centroid (up to
    the grid's rounding of leaf origins)."""
    import math
    out = {}
    for g, ap in plan.arrays.items():
        K = kind_of(ap.kind)
        pts = {}
        for lf in ap.leaves:
            cx, cy = K.leaf_centre(lf.geom)
            pts.setdefault(None if lf.dev.dummy else lf.dev.name, []).append(
                (lf.ox + cx, lf.oy + cy))
        every = [p for ps in pts.values() for p in ps]
        mx = sum(x for x, _ in every) / len(every)
        my = sum(y for _, y in every) / len(every)
        errs = [(math.hypot(sum(x for x, _ in ps) / len(ps) - mx,
                            sum(y for _, y in ps) / len(ps) - my) / 1000, dev)
                for dev, ps in pts.items() if dev is not None]
        worst, who = worst_of(errs, "max", key=lambda e: e[0])
        out[g] = (round(worst, 4), who)
    return out


def density(design: Design, views: "CellViews") -> float:
    """The gate, resistor-body and plate area (um^2) of every device of the hierarchy
    (sub-cells' included, dummies left out) over the cell's area."""
    a = sum(kind_of(d.kind).active_area(d) for _, d in design.flat_devices())
    return a / views.area_um2 if views.area_um2 else 0.0


def gds_size(gds: Path, cell: str) -> tuple:
    """(width, height) in um of ``cell``'s bounding box in ``gds`` (all layers)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise LayoutError(f"{gds.name} has no cell {cell}")
    b = c.dbbox()
    return round(b.width(), 3), round(b.height(), 3)
