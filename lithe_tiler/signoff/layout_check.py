"""Layout check read from the GDS alone (klayout.db; layer numbers from the kit): every
matched group sits inside its own closed guard ring, and all its leaves (dummies too) are
drawn.

- NMOS group: a closed ptap ring (Activ under pSD, outside NWell) whose hole holds
  exactly the group's gates.
- PMOS group: a closed ntap ring (Activ in NWell, not under pSD) whose hole holds exactly
  the group's gates, with the NWell covering the ring.

A gate is GatPoly over Activ; a leaf of ``nf`` fingers has ``nf`` gates. Groups are matched
to rings by kind and gate count (the tiler's placement says how many each group has).
Every gate of the layout must lie inside some ring of its kind.
"""
from __future__ import annotations

import sys
from pathlib import Path

from ..design import Design, load_design
from ..kinds.base import kind as kind_of
from ..kit import Kit, NoKit, load_kit


def _region(ly, top, kit: Kit, name: str):
    import klayout.db as kdb
    if name not in kit.layers:
        raise NoKit(kit.name, f"layer {name} unknown")
    li = ly.find_layer(*kit.layers[name])
    if li is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(li)).merged()


def rings(kit: Kit, gds) -> dict:
    """Closed tap rings found in the GDS: {"nmos": [(ring polygon, gate count inside)],
    "pmos": [...]}, plus the gate totals under key "gates" {kind: n}."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{Path(gds).name}: expected one top cell, found {len(tops)}")
    top = tops[0]
    act = _region(ly, top, kit, "Activ")
    poly = _region(ly, top, kit, "GatPoly")
    psd = _region(ly, top, kit, "pSD")
    nw = _region(ly, top, kit, "NWell")
    gates = act & poly
    gate_polys = {"pmos": gates & nw, "nmos": gates - nw}
    taps = (act - poly).merged()
    tap_kind = {"nmos": (taps & psd) - nw, "pmos": (taps & nw) - psd}
    out = {"gates": {k: g.count() for k, g in gate_polys.items()}}
    for kind in ("nmos", "pmos"):
        found = []
        for poly_ in tap_kind[kind].each():
            if poly_.holes() == 0:
                continue
            hole = kdb.Region(poly_).holes()
            n = gate_polys[kind].inside(hole).count()
            if n == 0:
                continue
            if kind == "pmos" and not kdb.Region(poly_).inside(nw).count():
                continue                     # an ntap ring must sit in its n-well
            found.append((poly_, n))
        out[kind] = found
    return out


def expected_groups(design: Design) -> dict:
    """{group: (kind, gate count)} of every group of gates (MOS) from the tiler's placement
    (dummies included)."""
    from ..layout.tiler import place_design
    pl = place_design(design)
    devs = {d.name: d for d in design.devices.values()}
    devs.update({d.name: d for d in pl.dummies})
    return {g: (a.kind, sum(devs[lf.device].nf for lf in a.leaves)) for g, a in pl.arrays.items()
            if kind_of(a.kind).gated}


def check_layout(kit: Kit, gds, design: Design) -> list:
    """Problems found (empty list: every group has its closed ring and all its leaves)."""
    gds = Path(gds)
    if not gds.is_file():
        return [f"no layout file {gds}"]
    found = rings(kit, gds)
    problems = []
    want = expected_groups(design)
    pool = {k: list(found[k]) for k in ("nmos", "pmos")}
    tap = {"nmos": "ptap", "pmos": "ntap in n-well"}
    for g, (kind, n) in sorted(want.items()):
        hit = next((r for r in pool[kind] if r[1] == n), None)
        if hit is None:
            near = sorted(c for _, c in pool[kind])
            problems.append(f"group {g} ({kind.upper()}, {n} gates): no closed {tap[kind]} ring "
                            f"around exactly its gates (rings hold {near or 'none'})")
        else:
            pool[kind].remove(hit)
    for kind in ("nmos", "pmos"):
        inside = sum(n for _, n in found[kind])
        total = found["gates"][kind]
        if inside != total:
            problems.append(f"{total - inside} of {total} {kind.upper()} gates lie outside every "
                            f"closed {tap[kind]} ring")
    return problems


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m lithe_tiler.signoff.layout_check")
    ap.add_argument("gds")
    ap.add_argument("--cell", default=None, help="design name (default: the GDS stem)")
    a = ap.parse_args(argv)
    try:
        kit = load_kit()
        design = load_design(kit, a.cell or Path(a.gds).stem)
        problems = check_layout(kit, a.gds, design)
    except (NoKit, ValueError) as e:
        print(f"layout check ERROR: {e}")
        return 2
    if problems:
        print("layout check FAILED: " + "; ".join(problems))
        return 1
    print(f"layout check passed: {len(expected_groups(design))} groups, each in its closed guard ring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
