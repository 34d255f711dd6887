"""The cap_cmim kind (the kit's MIM capacitor between Metal5 and TopMetal1): a device is
``units`` identical ``w`` x ``l`` um plates in parallel between ``p`` (top plate) and
``n`` (bottom plate).

- Netlist lines, one per plate: ``X<name>_<k> p n cap_cmim w=<w>u l=<l>u m=1`` (ngspice)
  and the same as a ``C`` element (the kit's KLayout LVS).
- Tiler: a 2-D common-centroid array of unit plates (a device of ``units`` plates has
  ``units`` leaves), ringed by whole dummy plates with both plates on ``supply.neg``.
- Leaf: ``magic::gencell <ns>::cap_cmim ... nx 1 ny 1 doports 0`` (origin at the plate
  centre); its Metal5, MIM and TopMetal1 boxes are read back from the GDS
  (:class:`PlateGeom`).
- Array plan (:func:`plan_caps`): plates on a uniform grid M5.f apart (held by
  :func:`plate_gap_problems`: the kit's KLayout M5.f does not flag two wide plates facing
  each other); bottom plates joined on Metal5, top plates on TopMetal2 strips; every net
  leaves on a TopMetal1 spine on the side away from the cell's bus, down a via stack above
  the plates to one Metal2 pin track. Nothing below Metal5 lies under a plate, so the array
  may sit over arrays routed in Metal1..Metal4.

Lengths in um for devices, nm in plans.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, replace

from ..layout.geom import (ArrayPlan, LayoutError, LeafSpec, PlacedLeaf, Track, Via, snap,
                           rule_nm, up)
from ..spec import Keys
from .base import (DesignError, Device, Kind, Passive, PassiveKind, g4, passive_size,
                   render_line)

CAP_GAP = 1.2             # um: plate-to-plate spacing (MIM space and top-via margin)


@dataclass(frozen=True, kw_only=True)
class Cap(Passive):
    """A MIM capacitor (``cap_cmim``): ``units`` identical ``w`` x ``l`` um plates in
    parallel between ``p`` (top plate) and ``n`` (bottom plate)."""

    @property
    def terminals(self) -> tuple:
        return (self.p, self.n)

    @property
    def area(self) -> float:
        """Total plate area in um^2 (all units)."""
        return self.w * self.l * self.units


@dataclass(frozen=True)
class MagicFacts:
    """What drawing a cap_cmim array needs of a kit's Magic tech: the generator's namespace
    and fixed parameters, and the paint type of each layer the array draws (by the kit's
    layer name)."""
    ns: str                        # Tcl namespace of the device generators
    leaf_params: str               # fixed gencell parameters of a unit plate
    types: dict                    # kit layer name -> Magic paint type


#: per kit: its cap device (limits: kit notes, DRC MIM.a / MIM.g) and its Magic facts
KITS = {
    "ihp-sg13g2": {
        "devices": {
            "cap": Device("cap", "cap_cmim", l_min=1.14, w_finger_min=1.14, w_finger_max=75.0,
                          v_max=3.6, pins=("p", "n")),
        },
        "magic": MagicFacts(
            ns="sg13g2", leaf_params="nx 1 ny 1 doports 0",
            types={"Metal3": "m3", "Metal4": "m4", "Metal5": "m5", "TopMetal1": "m6",
                   "TopMetal2": "m7", "Via3": "via3", "Via4": "via4", "TopVia1": "via5",
                   "TopVia2": "via6"}),
    },
}

LINE = "{{ x }}{{ name }} {{ p }} {{ n }} {{ model }} w={{ w }}u l={{ l }}u m=1"


class CmimKind(PassiveKind, Kind):
    names = ("cap",)
    kits = KITS
    order = 1
    form = "grid"
    element_nodes = {"C": 2}
    probe = "c"
    keys = Keys({"kind": str, "p": str, "n": str, "w": float, "l": float, "nf": int,
                 "units": int}, required=("kind", "p", "n", "w", "l"))

    def build(self, name: str, kind: str, d: dict, info: Device) -> Cap:
        w, l, units = passive_size(name, kind, d, info)
        if l > info.w_finger_max:
            raise DesignError(f"{name}: l={l} um above the {info.model} maximum {info.w_finger_max}")
        if units < 1:
            raise DesignError(f"{name}: units must be >= 1")
        return Cap(name=name, kind=kind, p=d["p"], n=d["n"], w=w, l=l, units=units,
                   model=info.model)

    def terminals(self, dev) -> dict:
        return {"p": dev.p, "n": dev.n}

    def lines(self, dev, style: str) -> list:
        x = "X" if style == "x" else "C"
        return [render_line(LINE, x=x, name=f"{dev.name}_{i}", p=dev.p, n=dev.n,
                            model=dev.model, w=g4(dev.w), l=g4(dev.l))
                for i in range(dev.units)]

    def estimate_pitch(self, dev) -> tuple:
        """x = w + ``CAP_GAP``, y = l + ``CAP_GAP``."""
        return (dev.w + CAP_GAP, dev.l + CAP_GAP)

    def tied_dummy(self, template, name: str, tie: str):
        return replace(template, name=name, p=tie, n=tie, units=1, dummy=True)


    # ---- layout (nm)
    def proto_tcl(self, kit, spec, inst: str) -> list:
        mt = facts(kit)
        model = kit.devices[spec.kind].model
        return [f"magic::gencell {mt.ns}::{model} {inst} w {spec.w:g} l {spec.l:g} "
                f"{mt.leaf_params}"]

    def read_leaf(self, kit, ly, cell, spec, name: str) -> "PlateGeom":
        import klayout.db as kdb
        boxes = {}
        for n in ("Metal5", "MIM", "TopMetal1"):
            li = ly.find_layer(*kit.layers[n])
            reg = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li)).merged()
            if reg.count() != 1:
                raise LayoutError(f"leaf {name} ({spec}): expected one {n} shape, found "
                                  f"{reg.count()}")
            b = reg.bbox()
            boxes[n] = (b.left, b.bottom, b.right, b.top)
        m5, mim, tm1 = boxes["Metal5"], boxes["MIM"], boxes["TopMetal1"]
        if not (_inside(mim, m5) and _inside(tm1, mim)):
            raise LayoutError(f"leaf {name}: MIM {mim} not inside Metal5 {m5} or TopMetal1 "
                              f"{tm1} not inside MIM")
        return PlateGeom(name, m5, mim, tm1)

    def plan_array(self, kit, R, design, arr, geoms: dict, bus_side: str, taps=None,
                   lu_margin=None) -> ArrayPlan:
        """Physical plan of one tiled cap group in its own coordinates (array box at 0, 0);
        see :func:`plan_caps`. ``taps`` and ``lu_margin`` do not apply (no diffusion)."""
        return plan_caps(kit, R, design, arr, geoms, bus_side)

    def gds_problems(self, kit, layout, top) -> list:
        """Plates closer than M5.f on Metal5 in the drawn cell (:func:`gds_plate_gaps`): the
        kit's KLayout M5.f does not flag two wide plates facing each other."""
        lim = rule_nm(kit, "M5.f")
        return [f"plates at {a} and {b} (um) lie {g / 1000:.3f} um apart on Metal5 "
                f"(M5.f = {lim / 1000:g} um)" for g, a, b in gds_plate_gaps(kit, layout, top)
                if g < lim]

    def array_summary(self, kit, ap) -> dict:
        gaps = plate_gaps(ap)
        return {"plate_gap_um": round(min(gaps) / 1000, 3) if gaps else None}


KIND = CmimKind()


# ------------------------------------------------------------------ the array plan (nm)
def facts(kit) -> MagicFacts:
    """The kit's Magic facts for cap_cmim arrays; LayoutError for a kit without them."""
    if kit.name not in KITS or "magic" not in KITS[kit.name] or kit.root is None:
        raise LayoutError(f"no Magic tech for cap_cmim arrays of kit {kit.name}")
    return KITS[kit.name]["magic"]


def _inside(a, b) -> bool:
    return a[0] >= b[0] and a[1] >= b[1] and a[2] <= b[2] and a[3] <= b[3]


def _overlap(a, b) -> bool:
    """Rectangles share interior (touching edges do not count)."""
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _gap(a, b) -> float:
    """Euclidean distance (nm) between two rectangles; 0 when they touch or overlap."""
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return math.hypot(dx, dy)


@dataclass
class PlateGeom:
    """A characterised unit plate, nm in the leaf's own coordinates (the kit's generator
    puts the origin at the plate centre): the bottom plate ``m5`` (Metal5), the ``mim``
    dielectric, the top plate's ``tm1`` (TopMetal1)."""
    cell: str
    m5: tuple
    mim: tuple
    tm1: tuple

    @property
    def centre(self) -> tuple:
        """(x, y) nm of the MIM centre."""
        return ((self.mim[0] + self.mim[2]) // 2, (self.mim[1] + self.mim[3]) // 2)


@dataclass(frozen=True)
class CapDims:
    """Drawing dimensions of a cap array (nm), each from the kit's rule named beside it."""
    m5_gap: int          # M5.f: Metal5 space next to a line wider than M5.f's width
    m5_track: int        # M5.a: width of a bottom-plate channel track
    tab: int             # Metal5 tab (plate to plate, plate to track, plate to spine)
    strip_w: int         # TopMetal2 strip: TM2.a, and one TopVia2 with its TV2.c border
    strip_pitch: int     # strip_w + TM2.b
    tv2_inset: int       # TV2.c / TV2.d: TopVia2 area inside a plate's TopMetal1
    spine_w: int         # TopMetal1 spine: TM1.a, and one TopVia2 area
    spine_pitch: int     # spine_w + TM1.b
    edge_gap: int        # plate Metal5 edge to the first spine's centre
    tv1: int             # TopVia1 area: TV1.a + 2 TV1.c (one cut)
    pad: int             # Metal3/Metal4 pad of a stack: Mn.d area, Vn.c1 around a via
    margin: int          # outermost shape to the array box (TM2.b / 2 each side)

    @classmethod
    def of(cls, kit, R, plates: list) -> "CapDims":
        """``plates``: the array's PlateGeoms (the generator's MIM / TopMetal1 insets)."""
        m5_gap = rule_nm(kit, "M5.f")                                   # 600
        tv2 = rule_nm(kit, "TV2.a") + 2 * max(rule_nm(kit, "TV2.c"), rule_nm(kit, "TV2.d"))
        strip_w = up(max(rule_nm(kit, "TM2.a"), tv2))                   # 2000 (1900)
        spine_w = up(max(rule_nm(kit, "TM1.a"), strip_w))               # 2000
        tv1 = rule_nm(kit, "TV1.a") + 2 * rule_nm(kit, "TV1.c")         # 620
        # spine TopMetal1 edge to a plate's TopMetal1 >= TM1.b, to its MIM >= MIM.e; the
        # spine's TopVia1 Metal5 to the plate's Metal5 >= M5.f
        mim_in = max(max(p.mim[0] - p.m5[0], p.m5[2] - p.mim[2]) for p in plates)
        tm1_in = max(max(p.tm1[0] - p.m5[0], p.m5[2] - p.tm1[2]) for p in plates)
        edge = max(rule_nm(kit, "TM1.b") - tm1_in, rule_nm(kit, "Mim.e") - mim_in,
                   0) + spine_w // 2
        edge = up(max(edge, m5_gap + tv1 // 2))                         # 1840
        # Metal3/Metal4 pad: area M4.d (the kit's Mn.d, um^2), Vn.c1 around a painted via
        pad = up(max(math.sqrt(kit.rule("Mn.d")) * 1000, R.via + 2 * rule_nm(kit, "V4.c1")))
        return cls(m5_gap=m5_gap, m5_track=rule_nm(kit, "M5.a"), tab=TAB_W,
                   strip_w=strip_w, strip_pitch=strip_w + rule_nm(kit, "TM2.b"),
                   tv2_inset=max(rule_nm(kit, "TV2.c"), rule_nm(kit, "TV2.d")),
                   spine_w=spine_w, spine_pitch=up(spine_w + rule_nm(kit, "TM1.b")),
                   edge_gap=edge, tv1=tv1, pad=pad,
                   margin=up(rule_nm(kit, "TM2.b") / 2))


TAB_W = 2000              # nm: Metal5 tab width (low resistance; not a rule minimum)
INTO = 10                 # nm: a tab reaches this far into the plate it joins
CHANNEL_SEARCH_MAX = 200000  # assignments of bottom nets to row channels tried at most
#: pin tracks run side by side across the whole array: this many track pitches apart
#: (Metal2 space 720 nm instead of 240) keeps their side coupling a few fF
PIN_PITCHES = 2


def _bottom_links(bot: dict, nrow: int, ncol: int, ch: tuple, bus_side: str):
    """How the bottom plates (Metal5) join for the channel assignment ``ch`` (channel ``k``
    lies between rows ``k`` and ``k + 1``; a net or None): ``(htabs, vtabs, spans,
    feeders)`` or None when some plate cannot reach its net's spine.

    Same-net row neighbours are joined by a tab; same-net column neighbours too, unless
    the channel between them holds another net's track at that column (a track runs from
    the far-side spine to its last plate on the bus side). A track is tabbed to every plate
    of its net next to it. Every group of joined plates without a track leaves through one
    of its far-column plates (a feeder to the spine); a group without either fails."""
    fcol = 0 if bus_side == "R" else ncol - 1
    spans = {}
    for k, net in enumerate(ch):
        if net is None:
            continue
        cols = [c for r in (k, k + 1) for c in range(ncol) if bot[(r, c)] == net]
        if not cols:
            return None
        spans[k] = (min(cols), max(cols))
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    def join(a, b):
        parent[find(a)] = find(b)

    htabs, vtabs = [], []
    for r in range(nrow):
        for c in range(ncol):
            find((r, c))
            if c + 1 < ncol and bot[(r, c + 1)] == bot[(r, c)]:
                htabs.append((r, c))
                join((r, c), (r, c + 1))
            if r + 1 < nrow and bot[(r + 1, c)] == bot[(r, c)]:
                net = ch[r]
                if net == bot[(r, c)]:
                    continue                    # both tabbed to the track
                if net is not None:
                    lo, hi = spans[r]
                    if not (c > hi if bus_side == "R" else c < lo):
                        continue                # the track passes here
                vtabs.append((r, c))
                join((r, c), (r + 1, c))
    for k, (lo, hi) in spans.items():
        for r in (k, k + 1):
            for c in range(ncol):
                if bot[(r, c)] == ch[k]:
                    join((r, c), ("t", k))
    groups = {}
    for r in range(nrow):
        for c in range(ncol):
            groups.setdefault(find((r, c)), []).append((r, c))
    feeders = []
    for root, members in groups.items():
        if any(find(("t", k)) == root for k in spans):
            continue
        far = [rc for rc in members if rc[1] == fcol]
        if not far:
            return None
        feeders.append(max(far))               # the highest: the spine stays short
    return htabs, vtabs, spans, sorted(feeders)


def assign_channels(bot: dict, nrow: int, ncol: int, bus_side: str):
    """The channel assignment (tuple, one net or None per channel between rows) with the
    fewest tracks, then the fewest feeders, then the first in order, and its links (see
    :func:`_bottom_links`). LayoutError when none joins every plate."""
    nets = sorted({bot[rc] for rc in bot})
    options = []
    for k in range(nrow - 1):
        near = {bot[(r, c)] for r in (k, k + 1) for c in range(ncol)}
        options.append([None] + [n for n in nets if n in near])
    if math.prod(len(o) for o in options) > CHANNEL_SEARCH_MAX:
        raise LayoutError(f"{nrow} rows x {len(nets)} bottom nets: too many channel "
                          f"assignments to try")
    best = None
    for ch in itertools.product(*options):
        links = _bottom_links(bot, nrow, ncol, ch, bus_side)
        if links is None:
            continue
        cost = (sum(n is not None for n in ch), len(links[3]))
        if best is None or cost < best[0]:
            best = (cost, ch, links)
    if best is None:
        raise LayoutError("no assignment of bottom-plate tracks to row channels joins "
                          "every plate")
    return best[1], best[2]


def net_order(tie: str, devices: list, top: dict, bot: dict) -> list:
    """The array's nets in spine and pin-track order: the top-plate nets (devices in
    group order), the tie net, the bottom-plate nets; so no device's two nets are
    neighbours when the tie net can sit between them (their side coupling would add to
    the device's own C)."""
    tops, bots = [], []
    for d in devices:
        if d.p != tie and d.p not in tops:
            tops.append(d.p)
    for d in devices:
        if d.n != tie and d.n not in tops and d.n not in bots:
            bots.append(d.n)
    rest = sorted({n for m in (top, bot) for n in m.values()} - set(tops) - set(bots) - {tie})
    every = {n for m in (top, bot) for n in m.values()}
    return tops + ([tie] if tie in every else []) + bots + rest


def plan_caps(kit, R, design, arr, geoms: dict, bus_side: str) -> ArrayPlan:
    """The plan of a cap_cmim array (nm, array box at 0, 0; ``bus_side`` "R" or "L": where
    the cell's Metal3 bus trunks run over the array).

    - Plates on a uniform grid (``arr.grid``, row 0 at the bottom): column pitch = widest
      Metal5 + M5.f; row pitch = tallest Metal5 + M5.f, or + M5.f + a Metal5 track (M5.a)
      + M5.f when some bottom net needs a track between rows (:func:`assign_channels`).
    - Bottom plates (Metal5): tabs between same-net neighbours, tracks in row channels,
      feeders from far-column plates (:func:`_bottom_links`); the tracks and feeders end on
      a TopVia1 under their net's spine.
    - Top plates: one TopMetal2 strip per row and top net (the tie net's strip in the
      middle), TopVia2 over the plates of that net only; each strip ends on a TopVia2 on its
      net's spine. A bus-side column of dummies is joined by one vertical TopMetal2 strip
      to the end rows' tie strips (the other rows' tie strips then stop at the far column).
      A row of k strips needs (k - 1) x 4 + 2 um of TopMetal1 height on its plates
      (TM2.a, TM2.b; LayoutError otherwise): 10.4 um plates for two top nets and the tie.
    - Spines: one vertical TopMetal1 line per net on the side away from the bus, outside
      the plates (feeders in TopMetal2 and Metal5 cross the other nets' spines on their own
      layers), up into a margin above the plates, where a stack (TopVia1, Via4, Via3, Via2)
      brings the net down to a Metal2 pin track that runs to the array box's bus-side edge.
    - Dummies: both plates on ``arr.body`` (their top through the tie strip, their bottom
      by tabs and feeders).

    Nothing below Metal5 lies over a plate's footprint (:func:`under_plate_problems`), no
    Metal3 in the bus band, and plates keep M5.f apart (:func:`plate_gap_problems`)."""
    if bus_side not in ("L", "R"):
        raise LayoutError(f"{arr.name}: bus side {bus_side!r} is not L or R")
    mt = facts(kit)
    T = mt.types
    devs = {d.name: d for d in design.devices.values()}
    devs.update({d.name: d for d in arr.dummies})
    nrow, ncol = arr.rows, arr.cols
    cells = {}
    for lf in arr.leaves:
        dev = devs[lf.device]
        cells[(lf.row, lf.col)] = (lf, dev, geoms[LeafSpec.of(dev)])
    if len(cells) != nrow * ncol:
        raise LayoutError(f"{arr.name}: {len(cells)} leaves for a {nrow} x {ncol} grid")
    plates = [g for _, _, g in cells.values()]
    D = CapDims.of(kit, R, plates)
    bot = {rc: dev.n for rc, (_, dev, _) in cells.items()}
    top = {rc: dev.p for rc, (_, dev, _) in cells.items()}
    ch, (htabs, vtabs, spans, feeders) = assign_channels(bot, nrow, ncol, bus_side)
    m5w = max(g.m5[2] - g.m5[0] for g in plates)
    m5h = max(g.m5[3] - g.m5[1] for g in plates)
    gap_y = (2 * D.m5_gap + D.m5_track) if any(n is not None for n in ch) else D.m5_gap
    px, py = up(m5w + D.m5_gap), up(m5h + gap_y)
    far = -1 if bus_side == "R" else 1          # x direction of the spines
    fcol = 0 if bus_side == "R" else ncol - 1

    def xc(c):
        return c * px

    def yc(r):
        return r * py

    # placed plates (local frame: plate (0, 0) centred at the origin)
    placed = {}
    for (r, c), (lf, dev, g) in cells.items():
        cx, cy = g.centre
        ox, oy = snap(xc(c) - cx), snap(yc(r) - cy)
        placed[(r, c)] = PlacedLeaf(arr.name, dev, lf.unit, r, c, g, ox, oy)
    m5 = {rc: pl.at(pl.geom.m5) for rc, pl in placed.items()}
    tm1 = {rc: pl.at(pl.geom.tm1) for rc, pl in placed.items()}
    # nets and their spines (nearest the plates first): top nets, the tie, bottom nets
    nets = net_order(arr.body, [devs[n] for n in arr.devices], top, bot)
    far_edge = min(r[0] for r in m5.values()) if far < 0 else max(r[2] for r in m5.values())
    spine_x = {n: snap(far_edge + far * (D.edge_gap + k * D.spine_pitch))
               for k, n in enumerate(nets)}
    reach = {n: [] for n in nets}               # ys where a feeder meets the spine
    paints = []

    def paint(layer, rect, net):
        paints.append((T[layer], tuple(int(v) for v in rect), net))

    def hspan(x_spine, xs):
        """x0, x1 of a line from a spine to the bus-side-most of ``xs``."""
        if far < 0:
            return x_spine - D.spine_w // 2, max(xs)
        return min(xs), x_spine + D.spine_w // 2

    # -- bottom plates: tabs
    t2 = D.tab // 2
    for r, c in htabs:
        a, b = m5[(r, c)], m5[(r, c + 1)]
        paint("Metal5", (a[2] - INTO, yc(r) - t2, b[0] + INTO, yc(r) + t2), bot[(r, c)])
    for r, c in vtabs:
        a, b = m5[(r, c)], m5[(r + 1, c)]
        paint("Metal5", (xc(c) - t2, a[3] - INTO, xc(c) + t2, b[1] + INTO), bot[(r, c)])
    # -- bottom plates: channel tracks
    for k, (lo, hi) in sorted(spans.items()):
        net = ch[k]
        y = snap((yc(k) + yc(k + 1)) / 2)
        xs = []
        for r in (k, k + 1):
            for c in range(ncol):
                if bot[(r, c)] != net:
                    continue
                edge = m5[(r, c)][3] - INTO if r == k else m5[(r, c)][1] + INTO
                y0, y1 = sorted((edge, y))
                paint("Metal5", (xc(c) - t2, y0, xc(c) + t2, y1), net)
                xs += [xc(c) - t2, xc(c) + t2]
        x0, x1 = hspan(spine_x[net], xs)
        paint("Metal5", (x0, y - D.m5_track // 2, x1, y + D.m5_track // 2), net)
        reach[net].append(("m5", y))
    # -- bottom plates: feeders from far-column plates
    for r, c in feeders:
        net = bot[(r, c)]
        a = m5[(r, c)]
        x = spine_x[net]
        x0, x1 = (x - D.tv1 // 2, a[0] + INTO) if far < 0 else (a[2] - INTO, x + D.tv1 // 2)
        paint("Metal5", (x0, yc(r) - t2, x1, yc(r) + t2), net)
        reach[net].append(("m5", yc(r)))
    # -- top plates: TopMetal2 strips, TopVia2 over the strip's own plates. A bus-side
    # column of tie plates is joined by one vertical strip to the end rows' tie strips, so
    # the other rows' tie strips stop short of it (they need not cross signal plates)
    bcol = ncol - 1 if bus_side == "R" else 0
    tie_col = nrow > 2 and all(top[(r, bcol)] == arr.body for r in range(nrow))

    def strip_cols(r, net):
        return [c for c in range(ncol) if top[(r, c)] == net
                and not (tie_col and c == bcol and 0 < r < nrow - 1)]

    tie_ys = {}
    for r in range(nrow):
        row_nets = [n for n in nets if strip_cols(r, n)]
        order = [n for n in row_nets if n != arr.body]
        if arr.body in row_nets:
            order.insert(len(order) // 2, arr.body)
        for i, net in enumerate(order):
            y = yc(r) + snap((i - (len(order) - 1) / 2) * D.strip_pitch)
            y0, y1 = y - D.strip_w // 2, y + D.strip_w // 2
            if net == arr.body:
                tie_ys[r] = y
            xs = []
            for c in strip_cols(r, net):
                t = tm1[(r, c)]
                if y0 < t[1] or y1 > t[3]:
                    raise LayoutError(
                        f"{arr.name}: {len(order)} TopMetal2 strips of row {r} "
                        f"({' '.join(order)}) need "
                        f"{((len(order) - 1) * D.strip_pitch + D.strip_w) / 1000:g} um of "
                        f"TopMetal1 height, plate {placed[(r, c)].name} has "
                        f"{(t[3] - t[1]) / 1000:g} um")
                via = (t[0] + D.tv2_inset, y0, t[2] - D.tv2_inset, y1)
                paint("TopVia2", via, net)
                xs += [via[0], via[2]]
            x0, x1 = hspan(spine_x[net], xs)
            paint("TopMetal2", (x0, y0, x1, y1), net)
            reach[net].append(("m7", y))
    if tie_col:
        x = xc(bcol)
        paint("TopMetal2", (x - D.strip_w // 2, tie_ys[0] - D.strip_w // 2, x + D.strip_w // 2,
                            tie_ys[nrow - 1] + D.strip_w // 2), arr.body)
        for r in range(1, nrow - 1):
            t = tm1[(r, bcol)]
            paint("TopVia2", (x - D.strip_w // 2, t[1] + D.tv2_inset, x + D.strip_w // 2,
                              t[3] - D.tv2_inset), arr.body)
    # -- spines and stacks (above the plates, one Metal2 pin track each)
    p_top = max(r[3] for r in m5.values())
    y_stack0 = up(p_top + max(D.m5_gap + D.tv1 // 2, D.spine_w // 2))
    s2, v2, pd2, t1 = D.spine_w // 2, R.via // 2, D.pad // 2, D.tv1 // 2
    stacks = {}
    for k, net in enumerate(nets):
        x = spine_x[net]
        ys = reach[net]
        if not ys:
            raise LayoutError(f"{arr.name}: net {net} reaches no spine")
        y_s = y_stack0 + k * PIN_PITCHES * R.track_pitch
        stacks[net] = y_s
        paint("TopMetal1", (x - s2, min(y for _, y in ys) - s2, x + s2, y_s + s2), net)
        for lev, y in ys:
            if lev == "m7":
                paint("TopVia2", (x - s2, y - s2, x + s2, y + s2), net)
            else:
                paint("TopVia1", (x - t1, y - t1, x + t1, y + t1), net)
        paint("TopVia1", (x - t1, y_s - t1, x + t1, y_s + t1), net)
        paint("Via4", (x - v2, y_s - v2, x + v2, y_s + v2), net)
        paint("Metal4", (x - pd2, y_s - pd2, x + pd2, y_s + pd2), net)
        paint("Via3", (x - v2, y_s - v2, x + v2, y_s + v2), net)
        paint("Metal3", (x - pd2, y_s - pd2, x + pd2, y_s + pd2), net)
    # metals first, then the vias from the top down (Magic stacks the contacts)
    rank = {T[n]: i for i, n in enumerate(("Metal5", "TopMetal1", "TopMetal2", "Metal4",
                                           "Metal3", "TopVia2", "TopVia1", "Via4", "Via3"))}
    paints.sort(key=lambda p: rank[p[0]])
    # -- the array box
    xs0 = [r[0] for r in m5.values()] + [p[1][0] for p in paints]
    xs1 = [r[2] for r in m5.values()] + [p[1][2] for p in paints]
    ys1 = [p[1][3] for p in paints] + [y + R.track_w // 2 for y in stacks.values()]
    bx0, bx1 = min(xs0) - D.margin, max(xs1) + D.margin
    by0 = min(r[1] for r in m5.values()) - D.margin
    by1 = max(ys1) + D.margin
    ap = ArrayPlan(name=arr.name, kind=arr.kind, arr=arr, body=arr.body, px=px, py=py,
                   width=bx1 - bx0, height=by1 - by0, bus_side=bus_side)
    ap.ring, ap.hints = None, []
    ap.leaves = [placed[(lf.row, lf.col)] for lf in arr.leaves]
    ap.paints = paints
    end = v2 + R.v1_m1_end
    for net in nets:
        x, y = spine_x[net], stacks[net]
        ap.vias.append(Via("via2", x, y, net))
        x0, x1 = (x - end, bx1) if bus_side == "R" else (bx0, x + end)
        ap.tracks.append(Track(net, y, x0, x1, arr.name, -1, "pin", "m2"))
    ap.move(-bx0, -by0)
    ap.x = ap.y = 0
    probs = plate_gap_problems(kit, ap) + under_plate_problems(R, ap) + bus_band_problems(R, ap)
    if probs:
        raise LayoutError("; ".join(probs))
    return ap


# ------------------------------------------------------------------ checks of a plan
def plates(ap: ArrayPlan) -> list:
    """[(leaf name, Metal5 rect)] of the array's placed plates (nm, stage coordinates)."""
    return [(pl.name, pl.at(pl.geom.m5)) for pl in ap.leaves]


def plate_gaps(ap: ArrayPlan) -> list:
    """The Metal5 gap (nm, Euclidean) of every pair of the array's plates."""
    return [_gap(a, b) for (_, a), (_, b) in itertools.combinations(plates(ap), 2)]


def plate_gap_problems(kit, ap: ArrayPlan) -> list:
    """Pairs of plates whose Metal5 lie closer than M5.f (the kit's space next to a line
    wider than 10 um; the kit's KLayout deck does not flag two wide plates facing each
    other, so the plan holds it here). Empty: every gap is at least M5.f."""
    lim = rule_nm(kit, "M5.f")
    out = []
    ps = plates(ap)
    for (na, a), (nb, b) in itertools.combinations(ps, 2):
        g = _gap(a, b)
        if g < lim:
            out.append(f"{ap.name}: plates {na} and {nb} lie {g / 1000:.3f} um apart on "
                       f"Metal5 (M5.f = {lim / 1000:g} um)")
    return out


_BELOW_M5 = ("m2", "m3", "m4", "via2", "via3", "via4")


def under_plate_problems(R, ap: ArrayPlan) -> list:
    """Shapes of the array below Metal5 (Metal2..Metal4, Via2..Via4: paints, tracks and
    vias as drawn, ``R``'s widths) over a plate's Metal5 footprint. Empty: none."""
    tw, vh = R.track_w // 2, R.via // 2
    shapes = [(ly, r, n) for ly, r, n in ap.paints if ly in _BELOW_M5]
    shapes += [(t.layer, (t.x0, t.y - tw, t.x1, t.y + tw), t.net) for t in ap.tracks]
    shapes += [(v.layer, (v.x - vh, v.y - vh, v.x + vh, v.y + vh), v.net) for v in ap.vias]
    return [f"{ap.name}: {ly} of {n} at {r} over plate {name}"
            for ly, r, n in shapes for name, p in plates(ap) if _overlap(r, p)]


def bus_band_problems(R, ap: ArrayPlan) -> list:
    """Metal3 of the array within the cell's bus band: (nets + 1) trunk pitches from the
    array box's bus-side edge (array coordinates). Empty: none."""
    nets = {t.net for t in ap.tracks if t.kind != "local"}
    band = (len(nets) + 1) * R.trunk_pitch
    lo, hi = ((ap.x + ap.width - band, ap.x + ap.width) if ap.bus_side == "R"
              else (ap.x, ap.x + band))
    return [f"{ap.name}: Metal3 of {n} at {r} in the bus band {lo}..{hi}"
            for ly, r, n in ap.paints if ly == "m3" and r[0] < hi and r[2] > lo]


def gds_plate_gaps(kit, layout, top) -> list:
    """[(gap nm, centre a um, centre b um)] between every two plates of a drawn cell that
    face each other: a plate is a placed cell holding MIM (every level of the hierarchy),
    measured on its Metal5 box; two plates face when their boxes overlap in x or in y.
    Sorted by gap, the closest first."""
    mim = layout.find_layer(*kit.layers["MIM"])
    m5 = layout.find_layer(*kit.layers["Metal5"])
    if mim is None or m5 is None:
        return []
    boxes = []
    it = top.begin_instances_rec()
    while not it.at_end():
        child = layout.cell(it.inst_cell().cell_index())
        if not child.bbox_per_layer(mim).empty():
            t = it.trans() * it.inst_trans()
            b = child.bbox_per_layer(m5).transformed(t)
            boxes.append((b.left, b.bottom, b.right, b.top))
        it.next()
    out = []
    for a, b in itertools.combinations(sorted(set(boxes)), 2):
        if a[0] < b[2] and b[0] < a[2]:
            g = max(a[1], b[1]) - min(a[3], b[3])
        elif a[1] < b[3] and b[1] < a[3]:
            g = max(a[0], b[0]) - min(a[2], b[2])
        else:
            continue
        ca = ((a[0] + a[2]) / 2000, (a[1] + a[3]) / 2000)
        cb = ((b[0] + b[2]) / 2000, (b[1] + b[3]) / 2000)
        out.append((g, ca, cb))
    return sorted(out)
