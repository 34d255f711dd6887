"""Floorplan and routing of a cell: its arrays in two columns around two Metal3 buses, and
its sub-cells beside them, joined through a Metal4 channel above.

- Arrays stand in two columns (the split with the smallest bounding box); each column has
  a bus of vertical Metal3 trunks (one per net) running over the inner side of its arrays
  (the arrays route in Metal1/Metal2, a passive array's pins leave on Metal2 tracks too);
  nets in both buses are joined by Metal4 straps over the arrays' lower edge. Pins are
  Metal3 port labels on the trunks at the top edge; internal nets get plain name labels in
  the ``.mag`` views.
- Sub-cells (``instances`` of the design, each drawn once on its own) stand in a row to
  the right of the columns, bottom-aligned; their pins are Metal3 trunks ending at their
  top edge. Above everything a channel holds one Metal4 track per net that joins two or
  more of: sub-cell pins, this cell's bus trunks; Metal3 stubs rise from each to its track
  (Via3). A pin of this cell is labelled at the channel's top on a Metal3 stub.

Units: nm.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..kinds.base import kind as kind_of
from .geom import LayoutError, Rules, Track, Via, union


@dataclass
class PlacedSub:
    """A sub-cell instance placed in this cell: ``pins`` {sub-cell pin: (x, y_top)} of its
    Metal3 pin trunks' top ends, in this cell's coordinates (nm)."""
    name: str
    cell: str
    x: int
    y: int
    width: int
    height: int
    pins: dict
    conn: dict

    @property
    def box(self):
        return (self.x, self.y, self.x + self.width, self.y + self.height)


@dataclass
class LayoutPlan:
    cell: str
    arrays: dict                       # group -> ArrayPlan
    trunks: dict                       # (side, net) -> (x, y0, y1)
    straps: list                       # Track (kind "strap") joining the two buses
    vias: list                         # stage-level vias (Via2 at trunks, Via3 ...)
    labels: list                       # (net, rect)
    bbox: tuple                        # planned extent; the GDS bounding box is the measure
    specs: dict                        # LeafSpec -> leaf geometry
    net_labels: list = field(default_factory=list)  # (net, rect): names of internal nets
    subcells: list = field(default_factory=list)    # PlacedSub
    paints: list = field(default_factory=list)      # [(Magic type, rect, net)] stage level
    rules: Rules | None = None

    @property
    def area_um2(self) -> float:
        b = self.bbox
        return (b[2] - b[0]) * (b[3] - b[1]) / 1e6

    def all_leaves(self):
        return [lf for a in self.arrays.values() for lf in a.leaves]

    def all_tracks(self):
        return [t for a in self.arrays.values() for t in a.tracks] + list(self.straps)


def plan_array(kit, R: Rules, design, arr, geoms: dict, bus_side: str, taps=None,
               lu_margin: int | None = None):
    """The plan of one tiled group by its device kind (array box at 0, 0)."""
    return kind_of(arr.kind).plan_array(kit, R, design, arr, geoms, bus_side, taps=taps,
                                        lu_margin=lu_margin)


def latchup_problems(kit, plan, lu_margin: int) -> list:
    """Arrays whose Activ lies farther than the kit's latch-up distance less ``lu_margin``
    (nm) from every body tie (each kind's check); empty when the plan meets it."""
    arrays = plan.arrays.values() if hasattr(plan, "arrays") else [plan]
    return [p for ap in arrays for p in kind_of(ap.kind).latchup_problems(kit, ap, lu_margin)]


def _stack(plans: list, gap: int) -> int:
    """Stack array plans upwards from y=0 (PMOS above NMOS); return the column height."""
    y = 0
    for ap in sorted(plans, key=lambda a: (a.kind == "pmos", a.name)):
        ap.move(0, y - ap.y)
        y += ap.height + gap
    return y - gap if plans else 0


def _bus_nets(t_list) -> list:
    return [t.net for t in t_list if t.kind != "local"]


def plan_layout(kit, design, placement, geoms: dict, lu_margin: int, subcells=()) -> LayoutPlan:
    """Place the arrays in two columns around two Metal3 buses and route every net; tap
    rows/columns where the latch-up check (``lu_margin``, nm) asks for them; ``subcells``
    [(instance name, cell name, LayoutPlan of the drawn sub-cell)] stand to the right,
    joined through the Metal4 channel above."""
    R = Rules.of(kit)
    arrays = placement.arrays
    taps = {g: plan_array(kit, R, design, a, geoms, "R", lu_margin=lu_margin).tap_gaps
            for g, a in arrays.items()}
    cols = assign_columns(kit, R, design, arrays, geoms, taps, lu_margin)
    plans = {}
    for side in ("L", "R"):
        for g in cols[side]:
            plans[g] = plan_array(kit, R, design, arrays[g], geoms,
                                  bus_side="R" if side == "L" else "L", taps=taps[g])
    # nets per bus
    bus_nets = {s: [] for s in "LR"}
    for side in "LR":
        for g in cols[side]:
            for n in _bus_nets(plans[g].tracks):
                if n not in bus_nets[side]:
                    bus_nets[side].append(n)
    pins = list(design.pins)

    def net_order(n):
        return (0 if n in (design.supply["neg"], design.supply["pos"]) else 1,
                pins.index(n) if n in pins else len(pins), n)

    for s in "LR":
        bus_nets[s].sort(key=net_order)
    sub_nets = {inst.conn[p] for inst in design.instances.values() for p in inst.conn}
    missing = [p for p in pins if p not in bus_nets["L"] and p not in bus_nets["R"]
               and p not in sub_nets]
    if missing:
        raise LayoutError(f"{design.cell}: pins {missing} connect to no device")
    shared = [n for n in bus_nets["L"] if n in bus_nets["R"]]
    # vertical placement: the columns from y = 0 (the straps run over them in Metal4)
    for s in "LR":
        _stack([plans[g] for g in cols[s]], R.array_gap)
    y_base = 0
    wL = max((plans[g].width for g in cols["L"]), default=0)
    # left column: right-aligned to the bus
    for g in cols["L"]:
        ap = plans[g]
        ap.move(wL - ap.width, y_base)
    # the buses lie over the arrays' inner sides (Metal3 crosses the arrays' Metal1/Metal2
    # freely; a Via2 lands only on a track of the trunk's own net)
    xRA = wL + R.array_gap
    trunk_x = {}
    for i, n in enumerate(bus_nets["L"]):
        trunk_x[("L", n)] = wL - R.trunk_pitch - R.trunk_w // 2 - i * R.trunk_pitch
    for i, n in enumerate(bus_nets["R"]):
        trunk_x[("R", n)] = xRA + R.trunk_pitch + R.trunk_w // 2 + i * R.trunk_pitch
    for g in cols["R"]:
        plans[g].move(xRA, y_base)
    # tracks to trunks
    vias, spans = [], {}
    half, end = R.via // 2, R.v1_m1_end
    for side in "LR":
        for g in cols[side]:
            for t in plans[g].tracks:
                if t.kind == "local":
                    continue
                x = trunk_x[(side, t.net)]
                if side == "L":
                    t.x1 = max(t.x1, x + half + end)
                else:
                    t.x0 = min(t.x0, x - half - end)
                vias.append(Via("via2", x, t.y, t.net))
                spans.setdefault((side, t.net), []).append(t.y)
    # nets in both buses: Metal4 straps across the arrays' lower edge (over Metal3 only)
    straps = []
    for i, n in enumerate(shared):
        y = y_base + R.track_pitch + i * R.track_pitch
        xl, xr = trunk_x[("L", n)], trunk_x[("R", n)]
        straps.append(Track(n, y, xl - half - end, xr + half + end, "", -1, "strap", "m4"))
        for s, x in (("L", xl), ("R", xr)):
            vias.append(Via("via3", x, y, n))
            spans[(s, n)].append(y)
    boxes = [a.box for a in plans.values()]
    placed_subs = _place_subcells(R, design, subcells, boxes)
    boxes += [s.box for s in placed_subs]
    if not boxes:
        raise LayoutError(f"{design.cell}: nothing to draw (no device, no sub-cell)")
    top = max(b[3] for b in boxes)
    paints: list = []
    if placed_subs:
        top = _channel(R, design, placed_subs, trunk_x, spans, top, vias, paints)
    labels, net_labels = [], []
    trunks = {}
    for (side, n), ys in spans.items():
        x = trunk_x[(side, n)]
        y0, y1 = min(ys) - half - end, max(ys) + half + end
        if n in pins and not any(lbl[0] == n for lbl in labels):
            y1 = top                                    # pins run to the top edge
            labels.append((n, (x - R.trunk_w // 2, top - 500, x + R.trunk_w // 2, top)))
        elif n not in pins and not any(lbl[0] == n for lbl in net_labels):
            ym = (y0 + y1) // 2                         # internal nets keep their names
            net_labels.append((n, (x - R.trunk_w // 2, ym - 100, x + R.trunk_w // 2, ym + 100)))
        trunks[(side, n)] = (x, y0, y1)
    for s in placed_subs:                               # pins reached through a sub-cell only
        for p, (x, yt) in s.pins.items():
            n = s.conn[p]
            if n in pins and not any(lbl[0] == n for lbl in labels):
                paints.append(("m3", (x - R.trunk_w // 2, yt, x + R.trunk_w // 2, top), n))
                labels.append((n, (x - R.trunk_w // 2, top - 500, x + R.trunk_w // 2, top)))
    bbox = union(boxes
                 + [(x - R.trunk_w // 2, y0, x + R.trunk_w // 2, y1) for x, y0, y1 in trunks.values()]
                 + [(t.x0, t.y - R.track_w // 2, t.x1, t.y + R.track_w // 2) for t in straps]
                 + [r for _, r, _ in paints])
    return LayoutPlan(design.cell, plans, trunks, straps, vias, labels, bbox, geoms,
                      net_labels=net_labels, subcells=placed_subs, paints=paints, rules=R)


def _place_subcells(R: Rules, design, subcells, boxes: list) -> list:
    """Each sub-cell to the right of what is placed, bottom at y = 0, ``array_gap`` apart."""
    x = (max(b[2] for b in boxes) + R.array_gap) if boxes else 0
    out = []
    for name, cell, sub in subcells:
        x0, y0, x1, y1 = sub.bbox
        dx, dy = x - x0, -y0
        pins = {}
        for n, r in sub.labels:
            pins[n] = ((r[0] + r[2]) // 2 + dx, r[3] + dy)
        inst = design.instances[name]
        missing = [p for p in inst.conn if p not in pins]
        if missing:
            raise LayoutError(f"{design.cell}: sub-cell {cell} ({name}) has no pin label for "
                              f"{missing}")
        out.append(PlacedSub(name, cell, dx, dy, x1 - x0, y1 - y0, pins, dict(inst.conn)))
        x += (x1 - x0) + R.array_gap
    return out


def _channel(R: Rules, design, subs: list, trunk_x: dict, spans: dict, top: int,
             vias: list, paints: list) -> int:
    """The Metal4 channel above everything: one track per net joining two or more stubs
    (sub-cell pins, this cell's bus trunks); Metal3 stubs up to it and Via3. Trunks of such
    nets grow into it (``spans``). Returns the new top edge (nm)."""
    half, end = R.via // 2, R.v1_m1_end
    stubs: dict = {}
    for s in subs:
        for p, (x, yt) in sorted(s.pins.items()):
            stubs.setdefault(s.conn[p], []).append(("sub", x, yt))
    for (side, n), ys in spans.items():
        if n in stubs:
            stubs[n].append(("bus", trunk_x[(side, n)], max(ys)))
    nets = [n for n in sorted(stubs, key=lambda n: min(x for _, x, _ in stubs[n]))
            if len(stubs[n]) > 1]
    y0 = top + R.array_gap
    y = y0
    for n in nets:
        xs = [x for _, x, _ in stubs[n]]
        paints.append(("m4", (min(xs) - half - end, y - R.track_w // 2,
                              max(xs) + half + end, y + R.track_w // 2), n))
        for what, x, yt in stubs[n]:
            vias.append(Via("via3", x, y, n))
            if what == "sub":
                paints.append(("m3", (x - R.trunk_w // 2, yt, x + R.trunk_w // 2,
                                      y + half + end), n))
            else:
                side = next(s for (s, m) in spans if m == n and trunk_x[(s, m)] == x)
                spans[(side, n)].append(y)
        y += R.track_pitch
    return y + R.array_gap


def _nets(ap) -> set:
    return {t.net for t in ap.tracks if t.kind != "local"}


def assign_columns(kit, R: Rules, design, arrays: dict, geoms: dict,
                   taps: dict | None = None, lu_margin: int | None = None) -> dict:
    """{"L": [groups], "R": [groups]} giving the smallest bounding box: every split of the
    arrays over the two columns is tried (up to 12 arrays; beyond that, tallest first into
    the shorter column). Width = both columns (each bus lies over its column, or sticks out
    where it is wider) and the gap; height = the taller column."""
    trial = {g: plan_array(kit, R, design, a, geoms, "R", taps=(taps or {}).get(g),
                           lu_margin=lu_margin) for g, a in arrays.items()}
    names = sorted(trial)

    def cost(left):
        cols = {"L": [g for g in names if g in left], "R": [g for g in names if g not in left]}
        w = h = 0
        for s in "LR":
            if not cols[s]:
                continue
            band = (len(set().union(*(_nets(trial[g]) for g in cols[s]))) + 1) * R.trunk_pitch
            w += max(band, max(trial[g].width for g in cols[s]))
            h = max(h, sum(trial[g].height for g in cols[s]) + R.array_gap * (len(cols[s]) - 1))
        w += R.array_gap
        return w * h, cols

    if not names:
        return {"L": [], "R": []}
    if len(names) <= 12:
        best = min((cost({g for i, g in enumerate(names) if mask >> i & 1})
                    for mask in range(1 << len(names))), key=lambda c: (c[0], sorted(c[1]["L"])))
        return best[1]
    cols, hs = {"L": [], "R": []}, {"L": 0, "R": 0}
    for g in sorted(names, key=lambda g: -trial[g].height):
        side = "L" if hs["L"] <= hs["R"] else "R"
        cols[side].append(g)
        hs[side] += trial[g].height + R.array_gap
    return cols
