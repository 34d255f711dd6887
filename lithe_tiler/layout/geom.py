"""Plan geometry the layout writer and every device kind share: the grid, rectangles, the
plan's records (placed leaves, tracks, vias, array plans) and the drawing dimensions
derived from the kit's rule table. Pure Python; it knows no kind and runs no tool.

Units: plan coordinates are integer nanometres on the kit's 5 nm grid; Magic scripts speak
micrometres (:func:`um`); areas are um^2.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

GRID = 5                  # nm, manufacturing grid


class LayoutError(RuntimeError):
    """The layout cannot be generated (bad design for the generator, or Magic failed)."""


def rule_nm(kit, rule_id: str) -> int:
    """A rule value in nm. Metal2..Metal5 and Via2..Via4 use the kit's generic Mn/Vn rows."""
    rid = rule_id
    if rid[:2] in ("M2", "M3", "M4", "M5") and rid[2] == ".":
        rid = "Mn" + rid[2:]
    if rid[:2] == "V2" or rid[:2] == "V3" or rid[:2] == "V4":
        rid = "Vn" + rid[2:]
    return int(round(kit.rule(rid) * 1000))


def up(v: float) -> int:
    """Round nm up to the grid."""
    return int(math.ceil(v / GRID - 1e-9)) * GRID


def dn(v: float) -> int:
    """Round nm down to the grid."""
    return int(math.floor(v / GRID + 1e-9)) * GRID


def snap(v: float) -> int:
    """Round nm to the nearest grid point."""
    return int(round(v / GRID)) * GRID


def um(v: int) -> str:
    """nm as the micrometres a Magic script writes."""
    return f"{v / 1000:.3f}"


Rect = tuple  # (x0, y0, x1, y1) nm


def grow(r: Rect, d: int) -> Rect:
    return (r[0] - d, r[1] - d, r[2] + d, r[3] + d)


def shift(r: Rect, dx: int, dy: int) -> Rect:
    return (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy)


def union(rs) -> Rect:
    rs = list(rs)
    return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


def box_tcl(r: Rect) -> str:
    """The Magic command that sets the box to ``r`` (nm)."""
    return f"box values {um(r[0])} {um(r[1])} {um(r[2])} {um(r[3])}"


# ------------------------------------------------------------------ plan records
@dataclass(frozen=True)
class LeafSpec:
    """One unit leaf to draw: device ``kind`` (the kit's: nmos, pmos, res, cap), ``w`` um (per
    finger for MOS), ``l`` um, ``nf`` fingers (1 for a passive)."""
    kind: str
    w: float
    l: float
    nf: int

    @classmethod
    def of(cls, dev) -> "LeafSpec":
        return cls(dev.kind, round(dev.w, 4), round(dev.l, 4), int(dev.nf))


@dataclass
class Via:
    layer: str          # Magic paint type: "via1" | "via2" | "via3" | ...
    x: int
    y: int
    net: str


@dataclass
class Track:
    """A horizontal metal track of one net in one array row; x0..x1 grows to the bus.

    ``kind`` "sd" | "gate" (MOS rows), "strap" (the buses' Metal4 straps), "pin" (a
    passive array's way out to the bus) or "local" (a link inside an array that never
    reaches a bus)."""
    net: str
    y: int
    x0: int
    x1: int
    group: str
    row: int
    kind: str
    layer: str = "m2"   # "m2" (array tracks) | "m4" (straps)


@dataclass
class PlacedLeaf:
    """One unit leaf of an array: its device, unit index, grid cell, characterised geometry
    (the kind's) and origin in stage coordinates (nm)."""
    group: str
    dev: object
    unit: int
    row: int
    col: int
    geom: object
    ox: int
    oy: int

    @property
    def name(self) -> str:
        return self.dev.name if self.dev.dummy else f"{self.dev.name}_{self.unit}"

    def at(self, r: Rect) -> Rect:
        """A rectangle of the leaf's own coordinates in stage coordinates."""
        return shift(r, self.ox, self.oy)


@dataclass
class ArrayPlan:
    """One tiled group, planned by its device kind. ``width``/``height``: nm of the whole
    array box (ring and well included), lower-left at (``x``, ``y``).

    Drawn, in this order, by the Tcl writer: the leaves; the ring (``ring``: centreline box,
    drawn by the kind's ring proc ``ring_proc``), the kind's own lines ``tcl`` (tap rows,
    heads, plates' metal), the Metal1 ``m1`` pieces, the ``paints`` [(Magic type, rect,
    net)]; then with every array's: ``tracks``, ``vias``; ``hints`` [(mask-hint layer name,
    rect)] (a MOS array's ThickGateOx over its guarded area, ``tgo``)."""
    name: str
    kind: str
    arr: object
    body: str
    px: int
    py: int
    width: int
    height: int
    x: int = 0
    y: int = 0
    bus_side: str = "R"
    leaves: list = field(default_factory=list)
    tracks: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    m1: list = field(default_factory=list)         # [(rect, net)] stubs, extensions, pads
    paints: list = field(default_factory=list)     # [(Magic type, rect, net)]
    ring: Rect | None = None
    ring_proc: str | None = None                   # the kit's Tcl proc that draws the ring
    tgo: Rect | None = None
    well: Rect | None = None
    taps: list = field(default_factory=list)       # [("h", y, x0, x1) | ("v", x, y0, y1)] centrelines
    tap_gaps: tuple = ((), ())                     # core (row gaps, column gaps) holding taps
    hints: list = field(default_factory=list)      # [(mask-hint layer name, rect)]

    def move(self, dx: int, dy: int):
        self.x += dx
        self.y += dy
        for lf in self.leaves:
            lf.ox += dx
            lf.oy += dy
        for t in self.tracks:
            t.x0 += dx
            t.x1 += dx
            t.y += dy
        for v in self.vias:
            v.x += dx
            v.y += dy
        self.m1 = [(shift(r, dx, dy), n) for r, n in self.m1]
        self.paints = [(ly, shift(r, dx, dy), n) for ly, r, n in self.paints]
        self.ring = shift(self.ring, dx, dy) if self.ring else None
        self.tgo = shift(self.tgo, dx, dy) if self.tgo else None
        self.well = shift(self.well, dx, dy) if self.well else None
        self.taps = [(o, c + (dy if o == "h" else dx), a + (dx if o == "h" else dy),
                      b + (dx if o == "h" else dy)) for o, c, a, b in self.taps]
        self.hints = [(n, shift(r, dx, dy)) for n, r in self.hints]

    @property
    def box(self) -> Rect:
        return (self.x, self.y, self.x + self.width, self.y + self.height)


@dataclass
class Rules:
    """Drawing dimensions in nm derived from the kit's rule table."""
    track_w: int
    track_pitch: int
    via: int            # painted via area (Magic generates the cut inside)
    v1_m1_end: int      # metal past a via on its long side
    stub_w: int
    trunk_w: int
    trunk_pitch: int
    gap_x: int          # Activ to Activ between leaves of a row
    row_gap: int
    ring_gap: int       # core box to ring centreline
    array_gap: int
    m1_b: int
    grid: int = GRID

    @classmethod
    def of(cls, kit) -> "Rules":
        v1 = rule_nm(kit, "V1.a")
        track_w = max(rule_nm(kit, "M2.a"), v1 + 2 * rule_nm(kit, "M2.c")) + 40
        end = max(rule_nm(kit, "V1.c1"), rule_nm(kit, "V2.c1"))
        m1_b = rule_nm(kit, "M1.b")
        return cls(track_w=track_w,
                   track_pitch=up(track_w + rule_nm(kit, "M2.b") + 30),
                   via=v1 + 2 * GRID, v1_m1_end=end,
                   stub_w=v1 + 2 * 35,
                   trunk_w=up(max(rule_nm(kit, "M3.a"), v1 + 2 * rule_nm(kit, "V2.c1")) + 10),
                   trunk_pitch=up(max(rule_nm(kit, "M3.a"), v1 + 2 * rule_nm(kit, "V2.c1")) + 10
                                  + rule_nm(kit, "M3.b") + 80),
                   gap_x=rule_nm(kit, "Act.b") + 100,
                   row_gap=2 * m1_b + 60,
                   ring_gap=500,
                   array_gap=max(rule_nm(kit, "NW.b1"), rule_nm(kit, "TGO.e")) + 200,
                   m1_b=m1_b)


def left_edge(spans: list) -> list:
    """Track index of each span [(x0, x1)] (nm) by the left-edge rule: spans sorted by
    their left end take the lowest track whose last span ended before them (ends that
    touch do not share). Returns one index per span, in the order given."""
    order = sorted(range(len(spans)), key=lambda i: (spans[i][0], spans[i][1]))
    ends: list = []
    out = [0] * len(spans)
    for i in order:
        x0, x1 = spans[i]
        for t, e in enumerate(ends):
            if e < x0:
                ends[t] = x1
                out[i] = t
                break
        else:
            ends.append(x1)
            out[i] = len(ends) - 1
    return out


# ------------------------------------------------------------------ latch-up taps
def symmetric_gaps(n: int, k: int):
    """``k`` tap positions among the ``n - 1`` gaps of ``n`` core rows (or columns), as a
    sorted tuple of gap indices (gap ``g`` lies between core rows ``g - 1`` and ``g``),
    mirror-symmetric (``g`` with ``n - g``) and as evenly spread as the grid allows.
    ``None`` when no such set exists (odd ``k`` with odd ``n``, or ``k > n - 1``).

    Whole rows/columns of taps at mirrored gaps keep every device's centroid (grid units
    are unchanged; physically the array stays point-symmetric)."""
    if k < 0:
        raise ValueError("negative tap count")
    if k == 0:
        return ()
    if k > n - 1 or (k % 2 and n % 2):
        return None
    gaps = set()
    for i in range(1, k // 2 + 1):
        g = math.floor(i * n / (k + 1) + 0.5)
        gaps |= {g, n - g}
    if k % 2:
        gaps.add(n // 2)
    if len(gaps) != k or not all(1 <= g <= n - 1 for g in gaps):
        return None
    return tuple(sorted(gaps))


def farthest_from_taps(activs, taps, step: float = 0.25) -> tuple:
    """(distance, index): the largest distance (same unit as the rectangles) from any
    sampled point of the rectangles ``activs`` [(x0, y0, x1, y1)] to the nearest of the
    rectangles ``taps``, and the index of the Activ holding that point.

    Points are sampled on a grid of pitch at most ``step`` (corners and edges included),
    so the true maximum exceeds the result by at most ``step / sqrt(2)``."""
    import numpy as np
    if not activs:
        return 0.0, -1
    if not taps:
        return math.inf, 0
    t = np.asarray(taps, dtype=float)
    worst, where = -1.0, -1
    for i, (x0, y0, x1, y1) in enumerate(activs):
        nx = max(2, int(math.ceil((x1 - x0) / step)) + 1)
        ny = max(2, int(math.ceil((y1 - y0) / step)) + 1)
        X, Y = np.meshgrid(np.linspace(x0, x1, nx), np.linspace(y0, y1, ny))
        px, py = X.ravel()[:, None], Y.ravel()[:, None]
        dx = np.maximum(np.maximum(t[None, :, 0] - px, px - t[None, :, 2]), 0.0)
        dy = np.maximum(np.maximum(t[None, :, 1] - py, py - t[None, :, 3]), 0.0)
        d = float(np.sqrt(dx * dx + dy * dy).min(axis=1).max())
        if d > worst:
            worst, where = d, i
    return worst, where
