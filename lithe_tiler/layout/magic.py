"""Cell generator: Python plans the tiled layout and writes a Magic Tcl script; Magic runs it
in batch and writes the ``.mag`` views and the GDS.

Flow of :func:`generate_layout`:

1. The tiler places every matched group as a common-centroid array with a dummy ring
   (:func:`lithe_tiler.layout.tiler.place_design`, kit-free, so the dummy list is the same
   one the netlists use).
2. Each distinct unit leaf (kind, W per finger, L, fingers) is drawn once by the kit's
   Magic device generator (``magic::gencell <ns>::<model> ... doports 0``) in a short
   characterisation run; its Activ, gate-contact and source/drain Metal1 shapes are read
   back from the GDS (klayout.db, layer numbers from the kit).
3. The plan: leaves on a uniform cell pitch; per row horizontal Metal2 tracks over the
   source/drain Metal1 stripes (one per net) and in a channel above the gate contacts
   (Metal1 stubs up from each gate contact); Via1 where a track meets its own net; a
   guard ring around every array (ptap for NMOS, n-well with ntap for PMOS, the kit's
   ring procs) tied to the body net by the row supply tracks; one ThickGateOx mask hint
   over each guarded area. Arrays stand in two columns (the split with the smallest
   bounding box); each column has a bus of vertical Metal3 trunks (one per net) on its
   inner side; nets in both buses are joined by Metal2 straps in a channel below the
   arrays. Pins are Metal3 port labels on the trunks.
4. The Tcl script (generated, kept in the build folder) regenerates the leaves with
   ``magic::gencell``, places, paints, labels, saves every cell as ``.mag`` and writes the
   GDS. The element-style netlist for LVS comes from the same design and dummies
   (``render_cell(design, "element", dummies)``).

Planted faults (``fault=``) change only the layout, never the netlist: see ``FAULTS``.

Units: plan coordinates are integer nanometres on the kit's 5 nm grid; the script speaks
micrometres; areas are um^2.
"""
from __future__ import annotations

import json
import math
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..design import Design, Dev, load_design
from ..kit import Kit, NoKit, load_kit
from ..netlist import render_cell
from .tiler import GroupArray, Placement, place_design

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"

GRID = 5                  # nm, manufacturing grid
MAGIC_GUARD_S = 600       # a hung Magic is stopped after this many seconds

FAULTS = {
    "spacing": "a Metal1 spur on one drain stripe ends one grid step (5 nm) inside M1.b "
               "from the neighbouring leaf's stripe",
    "short": "a Via1 joins an output track (dn1, else the first drain net) to a stripe of "
             "another net it passes over",
    "open": "the Via1 from one leaf's drain stripe to its track is left out (drain opened)",
    "width": "one unit leaf is drawn one drawable step (0.01 um) wider per finger than the "
             "netlist says",
    "no_ring": "the guard ring of the first group is left out",
    "no_pin": "the port label of one pin (the last in the pin list) is left out",
    "no_dummy": "one dummy leaf of the first group is left out (its tracks stay)",
}


class LayoutError(RuntimeError):
    """The layout cannot be generated (bad design for the generator, or Magic failed)."""


# ------------------------------------------------------------------ kit's Magic side
@dataclass(frozen=True)
class MagicTech:
    """What the Magic writer needs to know about a kit's Magic tech (type and proc names)."""
    ns: str                        # Tcl namespace of the device generators
    ring_proc: dict                # kind -> guard-ring proc (draws around the box)
    ring_half: int                 # nm, half width of the ring diffusion
    well_grow: dict                # kind -> nm the ring proc grows its well past the centreline
    tgo_hint: str                  # mask-hint layer name for ThickGateOx
    leaf_params: str               # fixed gencell parameters of a unit leaf


MAGIC_TECHS = {
    "ihp-sg13g2": MagicTech(
        ns="sg13g2",
        ring_proc={"nmos": "hvsubconn_guard_draw", "pmos": "hvnwell_draw"},
        ring_half=150,
        well_grow={"nmos": 0, "pmos": 770},
        tgo_hint="THKOX",
        leaf_params="m 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0 doports 0"),
}


def magic_tech(kit: Kit) -> MagicTech:
    if kit.name not in MAGIC_TECHS or kit.root is None:
        raise NoKit(kit.name, "no Magic tech for this kit")
    return MAGIC_TECHS[kit.name]


def rule_nm(kit: Kit, rule_id: str) -> int:
    """A rule value in nm. Metal2..Metal5 and Via2..Via4 use the kit's generic Mn/Vn rows."""
    rid = rule_id
    if rid[:2] in ("M2", "M3", "M4", "M5") and rid[2] == ".":
        rid = "Mn" + rid[2:]
    if rid[:2] == "V2" or rid[:2] == "V3" or rid[:2] == "V4":
        rid = "Vn" + rid[2:]
    return int(round(kit.rule(rid) * 1000))


def _up(v: float) -> int:
    """Round nm up to the grid."""
    return int(math.ceil(v / GRID - 1e-9)) * GRID


def _snap(v: float) -> int:
    return int(round(v / GRID)) * GRID


def um(v: int) -> str:
    return f"{v / 1000:.3f}"


Rect = tuple  # (x0, y0, x1, y1) nm


def grow(r: Rect, d: int) -> Rect:
    return (r[0] - d, r[1] - d, r[2] + d, r[3] + d)


def shift(r: Rect, dx: int, dy: int) -> Rect:
    return (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy)


def union(rs) -> Rect:
    rs = list(rs)
    return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


# ------------------------------------------------------------------ leaves
@dataclass(frozen=True)
class LeafSpec:
    """One unit leaf: ``w`` um per finger, ``l`` um, ``nf`` fingers."""
    kind: str
    w: float
    l: float
    nf: int

    @classmethod
    def of(cls, dev: Dev) -> "LeafSpec":
        return cls(dev.kind, round(dev.w, 4), round(dev.l, 4), int(dev.nf))

    def gencell(self, kit: Kit, inst: str) -> str:
        mt = magic_tech(kit)
        model = kit.devices[self.kind].model
        return (f"magic::gencell {mt.ns}::{model} {inst} w {self.w:g} l {self.l:g} "
                f"nf {self.nf} {mt.leaf_params}")


@dataclass
class LeafGeom:
    """A characterised leaf, nm in the leaf's own coordinates.

    ``stripes``: source/drain Metal1 stripes left to right with role "d"/"s" (the kit's
    generator puts the drain left of the first finger). ``pads``: gate-contact Metal1.
    ``extent``: union of Activ, GatPoly and Metal1."""
    cell: str
    activ: Rect
    stripes: list
    pads: list
    extent: Rect

    @property
    def acx(self) -> int:
        return (self.activ[0] + self.activ[2]) // 2

    @property
    def acy(self) -> int:
        return (self.activ[1] + self.activ[3]) // 2


def _magic(kit: Kit, script: Path, cwd: Path) -> str:
    """Run Magic in batch on ``script`` in ``cwd``; return its log; raise on failure."""
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    env = kit.env()
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), script.name],
                           cwd=cwd, env=env, capture_output=True, text=True, timeout=MAGIC_GUARD_S,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic did not finish within {MAGIC_GUARD_S} s on {script}") from None
    log = p.stdout + p.stderr
    (cwd / (script.stem + ".log")).write_text(log)
    if p.returncode != 0:
        raise LayoutError(f"magic failed (exit {p.returncode}) on {script}; log {cwd / (script.stem + '.log')}")
    if "LITHE-FAIL" in log or "LITHE-DONE" not in log:
        line = next((ln for ln in log.splitlines() if "LITHE-FAIL" in ln), "the script stopped early")
        raise LayoutError(f"magic: {line.strip()} (log {cwd / (script.stem + '.log')})")
    for bad in ("Error while reading", "invalid command name", "can't read", "wrong # args"):
        if bad in log:
            line = next(ln for ln in log.splitlines() if bad in ln)
            raise LayoutError(f"magic: {line.strip()} (log {cwd / (script.stem + '.log')})")
    return log


def _fresh_dir(d: Path) -> Path:
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def characterize(kit: Kit, specs, run_dir: Path) -> dict:
    """Draw each LeafSpec once with the kit's generator and read its geometry back.

    Returns {LeafSpec: LeafGeom}. Runs Magic in the empty folder ``run_dir``."""
    import klayout.db as kdb
    specs = sorted(set(specs), key=lambda s: (s.kind, s.w, s.l, s.nf))
    run_dir = _fresh_dir(Path(run_dir))
    lines = ["units microns", "snap internal", "load leaves", "box values 0 0 0 0"]
    for i, s in enumerate(specs):
        lines += [s.gencell(kit, f"proto{i}"),
                  f'puts "LEAF {i} [instance list celldef proto{i}]"']
    lines += ["gds write leaves.gds", 'puts "LITHE-DONE"', "quit -noprompt"]
    script = run_dir / "leaves.tcl"
    script.write_text("\n".join(lines) + "\n")
    log = _magic(kit, script, run_dir)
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
    lid = {n: ly.find_layer(*kit.layers[n]) for n in ("Activ", "GatPoly", "Metal1", "Cont")}
    out = {}
    for i, s in enumerate(specs):
        cell = ly.cell(names[i])
        if cell is None:
            raise LayoutError(f"leaf cell {names[i]} missing from leaves.gds")

        def region(name):
            if lid[name] is None:
                return kdb.Region()
            return kdb.Region(cell.begin_shapes_rec(lid[name])).merged()

        act, poly, m1, cont = region("Activ"), region("GatPoly"), region("Metal1"), region("Cont")
        if act.count() != 1:
            raise LayoutError(f"leaf {names[i]}: expected one Activ shape, found {act.count()}")
        ab = act.bbox()
        activ = (ab.left, ab.bottom, ab.right, ab.top)
        m1_sd = m1.interacting(cont & act)
        stripes = sorted(((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
                          for p in m1_sd.each()), key=lambda r: r[0])
        pads = sorted(((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
                       for p in (m1 - m1_sd).each()), key=lambda r: r[0])
        if len(stripes) != s.nf + 1 or len(pads) != s.nf:
            raise LayoutError(f"leaf {names[i]} ({s}): {len(stripes)} S/D stripes and "
                              f"{len(pads)} gate contacts, expected {s.nf + 1} and {s.nf}")
        roles = ["d" if k % 2 == 0 else "s" for k in range(len(stripes))]
        ext = union([activ] + [(b.left, b.bottom, b.right, b.top) for b in (poly.bbox(), m1.bbox())])
        out[s] = LeafGeom(names[i], activ, list(zip(stripes, roles)), pads, ext)
    return out


# ------------------------------------------------------------------ plan
@dataclass
class Via:
    layer: str          # "via1" | "via2"
    x: int
    y: int
    net: str


@dataclass
class Track:
    """A horizontal Metal2 track of one net in one array row; x0..x1 grows to the bus."""
    net: str
    y: int
    x0: int
    x1: int
    group: str
    row: int
    kind: str           # "sd" | "gate" | "strap"


@dataclass
class PlacedLeaf:
    group: str
    dev: Dev
    unit: int
    row: int
    col: int
    geom: LeafGeom
    ox: int             # leaf origin in stage coordinates, nm
    oy: int

    @property
    def name(self) -> str:
        return self.dev.name if self.dev.dummy else f"{self.dev.name}_{self.unit}"

    def stripes(self):
        """[(rect, net)] in stage coordinates."""
        out = []
        for r, role in self.geom.stripes:
            out.append((shift(r, self.ox, self.oy), self.dev.d if role == "d" else self.dev.s))
        return out

    def pads(self):
        return [shift(r, self.ox, self.oy) for r in self.geom.pads]

    @property
    def activ(self) -> Rect:
        return shift(self.geom.activ, self.ox, self.oy)


@dataclass
class ArrayPlan:
    name: str
    kind: str
    arr: GroupArray
    body: str
    px: int
    py: int
    width: int                 # nm of the whole array box (ring and well included)
    height: int
    x: int = 0                 # lower-left of the array box in stage coordinates
    y: int = 0
    bus_side: str = "R"        # where the tracks leave the array
    # local (array-box) geometry, shifted when the array is placed
    leaves: list = field(default_factory=list)
    tracks: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    m1: list = field(default_factory=list)         # [(rect, net)] stubs, extensions, pads
    ring: Rect | None = None                       # ring centreline box
    tgo: Rect | None = None
    well: Rect | None = None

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
        self.ring = shift(self.ring, dx, dy) if self.ring else None
        self.tgo = shift(self.tgo, dx, dy) if self.tgo else None
        self.well = shift(self.well, dx, dy) if self.well else None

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
    def of(cls, kit: Kit) -> "Rules":
        v1 = rule_nm(kit, "V1.a")
        track_w = max(rule_nm(kit, "M2.a"), v1 + 2 * rule_nm(kit, "M2.c")) + 40
        end = max(rule_nm(kit, "V1.c1"), rule_nm(kit, "V2.c1"))
        m1_b = rule_nm(kit, "M1.b")
        return cls(track_w=track_w,
                   track_pitch=_up(track_w + rule_nm(kit, "M2.b") + 30),
                   via=v1 + 2 * GRID, v1_m1_end=end,
                   stub_w=v1 + 2 * 35,
                   trunk_w=_up(max(rule_nm(kit, "M3.a"), v1 + 2 * rule_nm(kit, "V2.c1")) + 10),
                   trunk_pitch=_up(max(rule_nm(kit, "M3.a"), v1 + 2 * rule_nm(kit, "V2.c1")) + 10
                                   + rule_nm(kit, "M3.b") + 80),
                   gap_x=rule_nm(kit, "Act.b") + 100,
                   row_gap=2 * m1_b + 60,
                   ring_gap=500,
                   array_gap=max(rule_nm(kit, "NW.b1"), rule_nm(kit, "TGO.e")) + 200,
                   m1_b=m1_b)


@dataclass
class LayoutPlan:
    cell: str
    arrays: dict                       # group -> ArrayPlan
    trunks: dict                       # (side, net) -> (x, y0, y1)
    straps: list                       # Track (kind "strap") joining the two buses
    vias: list                         # stage-level vias (Via2 at trunks)
    labels: list                       # (net, rect)
    bbox: Rect                         # planned extent; the GDS bounding box is the measure
    specs: dict                        # LeafSpec -> LeafGeom
    notes: list = field(default_factory=list)   # what a fault changed

    @property
    def area_um2(self) -> float:
        b = self.bbox
        return (b[2] - b[0]) * (b[3] - b[1]) / 1e6

    def all_leaves(self):
        return [lf for a in self.arrays.values() for lf in a.leaves]

    def all_tracks(self):
        return [t for a in self.arrays.values() for t in a.tracks] + list(self.straps)


def _leaf_spec_for(dev: Dev, overrides: dict, unit: int) -> LeafSpec:
    if (dev.name, unit) in overrides:
        return overrides[(dev.name, unit)]
    return LeafSpec.of(dev)


def plan_array(kit: Kit, R: Rules, design: Design, arr: GroupArray, geoms: dict,
               overrides: dict, bus_side: str) -> ArrayPlan:
    """Physical plan of one tiled group in its own coordinates (array box at 0,0)."""
    mt = magic_tech(kit)
    devs = {d.name: d for d in design.devices.values()}
    devs.update({d.name: d for d in arr.dummies})
    cells = []
    for lf in arr.leaves:
        dev = devs[lf.device]
        cells.append((lf, dev, geoms[_leaf_spec_for(dev, overrides, lf.unit)]))
    types = {id(g): g for _, _, g in cells}.values()
    # leaf-relative (to Activ centre) features
    aw = max(g.activ[2] - g.activ[0] for g in types)
    px = _up(aw + R.gap_x)
    s0 = max(r[1] - g.acy for g in types for r, _ in g.stripes)
    s1 = min(r[3] - g.acy for g in types for r, _ in g.stripes)
    pad_top = max(p[3] - g.acy for g in types for p in g.pads)
    bottom = min(g.extent[1] - g.acy for g in types)
    top = max(g.extent[3] - g.acy for g in types)
    # nets per row
    rows_sd, rows_g = {}, {}
    for lf, dev, g in cells:
        sd = rows_sd.setdefault(lf.row, [])
        for _, role in g.stripes:
            net = dev.d if role == "d" else dev.s
            if net not in sd:
                sd.append(net)
        gl = rows_g.setdefault(lf.row, [])
        if dev.g not in gl:
            gl.append(dev.g)
    for r in rows_sd:
        if arr.body not in rows_sd[r]:
            rows_sd[r].append(arr.body)         # every row ties the ring
    n_sd = max(len(v) for v in rows_sd.values())
    n_g = max(len(v) for v in rows_g.values())
    margin = R.via // 2 + R.v1_m1_end
    need = (n_sd - 1) * R.track_pitch
    avail = (s1 - margin) - (s0 + margin)
    ext = _up(max(0, need - avail))
    if ext:
        sd_y0 = s0 - ext + margin
    else:
        sd_y0 = _snap(s0 + margin + (avail - need) / 2)
    sd_ys = [sd_y0 + i * R.track_pitch for i in range(n_sd)]
    g_y0 = _up(pad_top + R.via // 2 + R.v1_m1_end + 60)
    g_ys = [g_y0 + i * R.track_pitch for i in range(n_g)]
    stub_top = g_ys[-1] + R.via // 2 + R.v1_m1_end
    lo = min(bottom, s0 - ext)
    hi = max(top, stub_top, g_ys[-1] + R.track_w // 2)
    py = _up(hi - lo + R.row_gap)
    ac_off = _up(R.row_gap / 2 - lo)          # Activ centre above the row base
    nrow, ncol = arr.rows, arr.cols
    ring_pad = R.ring_gap + mt.ring_half
    well = mt.well_grow[arr.kind]
    outer = max(ring_pad + mt.ring_half + 300, ring_pad + well)   # core box to array box
    core_x0 = core_y0 = outer
    ap = ArrayPlan(name=arr.name, kind=arr.kind, arr=arr, body=arr.body, px=px, py=py,
                   width=2 * outer + ncol * px, height=2 * outer + nrow * py, bus_side=bus_side)
    core = (core_x0, core_y0, core_x0 + ncol * px, core_y0 + nrow * py)
    ap.ring = grow(core, R.ring_gap)
    ap.tgo = grow(ap.ring, mt.ring_half + 300)
    ap.well = grow(ap.ring, well) if well else None
    # leaves
    for lf, dev, g in cells:
        cx = core_x0 + lf.col * px + px // 2
        cy = core_y0 + lf.row * py + ac_off
        ap.leaves.append(PlacedLeaf(arr.name, dev, lf.unit, lf.row, lf.col, g,
                                    _snap(cx - g.acx), _snap(cy - g.acy)))
    # tracks and vias
    half = R.via // 2
    for r in range(nrow):
        base = core_y0 + r * py + ac_off
        row_leaves = [pl for pl in ap.leaves if pl.row == r]
        sd_nets, g_nets = rows_sd[r], rows_g[r]
        ymap = {n: base + sd_ys[i] for i, n in enumerate(sd_nets)}
        gmap = {n: base + g_ys[i] for i, n in enumerate(g_nets)}
        xs = {n: [] for n in list(ymap) + [("g", n) for n in gmap]}
        for pl in row_leaves:
            for rect, net in pl.stripes():
                if ext:
                    ap.m1.append(((rect[0], base + s0 - ext, rect[2], rect[1] + 10), net))
                x = (rect[0] + rect[2]) // 2
                ap.vias.append(Via("via1", x, ymap[net], net))
                xs[net].append(x)
            for pad in pl.pads():
                x = (pad[0] + pad[2]) // 2
                y = gmap[pl.dev.g]
                ap.m1.append(((x - R.stub_w // 2, pad[1], x + R.stub_w // 2, y + half + R.v1_m1_end),
                              pl.dev.g))
                ap.vias.append(Via("via1", x, y, pl.dev.g))
                xs[("g", pl.dev.g)].append(x)
        # the body net reaches the ring on the bus side
        ring_x = ap.ring[2] if bus_side == "R" else ap.ring[0]
        ap.vias.append(Via("via1", ring_x, ymap[arr.body], arr.body))
        ap.m1.append(((ring_x - half - R.v1_m1_end, ymap[arr.body] - half - R.v1_m1_end,
                       ring_x + half + R.v1_m1_end, ymap[arr.body] + half + R.v1_m1_end), arr.body))
        xs[arr.body].append(ring_x)
        for key, xl in xs.items():
            if not xl:
                continue
            net, kind, y = (key[1], "gate", gmap[key[1]]) if isinstance(key, tuple) else (key, "sd", ymap[key])
            ap.tracks.append(Track(net, y, min(xl) - half - R.v1_m1_end, max(xl) + half + R.v1_m1_end,
                                   arr.name, r, kind))
    return ap


def _stack(plans: list, gap: int) -> int:
    """Stack array plans upwards from y=0 (PMOS above NMOS); return the column height."""
    y = 0
    for ap in sorted(plans, key=lambda a: (a.kind == "pmos", a.name)):
        ap.move(0, y - ap.y)
        y += ap.height + gap
    return y - gap if plans else 0


def plan_layout(kit: Kit, design: Design, placement: Placement, geoms: dict,
                overrides: dict | None = None) -> LayoutPlan:
    """Place the arrays in two columns around two Metal3 buses and route every net."""
    R = Rules.of(kit)
    overrides = overrides or {}
    arrays = placement.arrays
    cols = assign_columns(kit, R, design, arrays, geoms, overrides)
    plans = {}
    for side in ("L", "R"):
        for g in cols[side]:
            plans[g] = plan_array(kit, R, design, arrays[g], geoms, overrides,
                                  bus_side="R" if side == "L" else "L")
    # nets per bus
    bus_nets = {s: [] for s in "LR"}
    for side in "LR":
        for g in cols[side]:
            for t in plans[g].tracks:
                if t.net not in bus_nets[side]:
                    bus_nets[side].append(t.net)
    pins = list(design.pins)

    def net_order(n):
        return (0 if n in (design.supply["neg"], design.supply["pos"]) else 1,
                pins.index(n) if n in pins else len(pins), n)

    for s in "LR":
        bus_nets[s].sort(key=net_order)
    missing = [p for p in pins if p not in bus_nets["L"] and p not in bus_nets["R"]]
    if missing:
        raise LayoutError(f"{design.cell}: pins {missing} connect to no device")
    shared = [n for n in bus_nets["L"] if n in bus_nets["R"]]
    # vertical placement: strap channel at the bottom, then the columns
    chan_h = (len(shared) + 1) * R.track_pitch if shared else 0
    col_h = {s: _stack([plans[g] for g in cols[s]], R.array_gap) for s in "LR"}
    y_base = chan_h + (R.array_gap if shared else 0)
    wL = max((plans[g].width for g in cols["L"]), default=0)
    # left column: right-aligned to the bus
    for g in cols["L"]:
        ap = plans[g]
        ap.move(wL - ap.width, y_base)
    xL0 = wL + R.array_gap // 2
    trunk_x = {}
    for i, n in enumerate(bus_nets["L"]):
        trunk_x[("L", n)] = xL0 + R.trunk_w // 2 + i * R.trunk_pitch
    xR0 = xL0 + len(bus_nets["L"]) * R.trunk_pitch + R.trunk_pitch
    for i, n in enumerate(bus_nets["R"]):
        trunk_x[("R", n)] = xR0 + R.trunk_w // 2 + i * R.trunk_pitch
    xRA = xR0 + len(bus_nets["R"]) * R.trunk_pitch + R.array_gap // 2
    for g in cols["R"]:
        plans[g].move(xRA, y_base)
    # tracks to trunks
    vias, spans = [], {}
    half, end = R.via // 2, R.v1_m1_end
    for side in "LR":
        for g in cols[side]:
            for t in plans[g].tracks:
                x = trunk_x[(side, t.net)]
                if side == "L":
                    t.x1 = max(t.x1, x + half + end)
                else:
                    t.x0 = min(t.x0, x - half - end)
                vias.append(Via("via2", x, t.y, t.net))
                spans.setdefault((side, t.net), []).append(t.y)
    straps = []
    for i, n in enumerate(shared):
        y = R.track_pitch // 2 + i * R.track_pitch + R.track_pitch // 2
        xl, xr = trunk_x[("L", n)], trunk_x[("R", n)]
        straps.append(Track(n, y, xl - half - end, xr + half + end, "", -1, "strap"))
        for s, x in (("L", xl), ("R", xr)):
            vias.append(Via("via2", x, y, n))
            spans[(s, n)].append(y)
    top = max(a.box[3] for a in plans.values())
    labels = []
    trunks = {}
    for (side, n), ys in spans.items():
        x = trunk_x[(side, n)]
        y0, y1 = min(ys) - half - end, max(ys) + half + end
        if n in pins and not any(lbl[0] == n for lbl in labels):
            y1 = top                                    # pins run to the top edge
            labels.append((n, (x - R.trunk_w // 2, top - 500, x + R.trunk_w // 2, top)))
        trunks[(side, n)] = (x, y0, y1)
    bbox = union([a.box for a in plans.values()]
                 + [(x - R.trunk_w // 2, y0, x + R.trunk_w // 2, y1) for x, y0, y1 in trunks.values()]
                 + [(t.x0, t.y - R.track_w // 2, t.x1, t.y + R.track_w // 2) for t in straps])
    return LayoutPlan(design.cell, plans, trunks, straps, vias, labels, bbox, geoms)


def _nets(ap: ArrayPlan) -> set:
    return {t.net for t in ap.tracks}


def assign_columns(kit: Kit, R: Rules, design: Design, arrays: dict, geoms: dict,
                   overrides: dict) -> dict:
    """{"L": [groups], "R": [groups]} giving the smallest bounding box: every split of the
    arrays over the two columns is tried (up to 12 arrays; beyond that, tallest first into
    the shorter column). Width = both columns + both buses; height = the taller column."""
    trial = {g: plan_array(kit, R, design, a, geoms, overrides, "R") for g, a in arrays.items()}
    names = sorted(trial)

    def cost(left):
        cols = {"L": [g for g in names if g in left], "R": [g for g in names if g not in left]}
        w = h = 0
        for s in "LR":
            if not cols[s]:
                continue
            w += max(trial[g].width for g in cols[s])
            w += len(set().union(*(_nets(trial[g]) for g in cols[s]))) * R.trunk_pitch
            h = max(h, sum(trial[g].height for g in cols[s]) + R.array_gap * (len(cols[s]) - 1))
        return w * h, cols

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


# ------------------------------------------------------------------ faults
def apply_fault(kit: Kit, plan: LayoutPlan, fault: str, design: Design) -> None:
    """Change ``plan`` in place for a planted fault (layout only); note what changed."""
    R = Rules.of(kit)
    outs = [p for p in design.pins if p not in design.supply.values()]
    drains = [d.d for d in design.devices.values()]
    target = "dn1" if "dn1" in drains else next(n for n in outs if n in drains)
    real = [lf for lf in plan.all_leaves() if not lf.dev.dummy]
    if fault == "spacing":
        for lf in real:
            right = lf.stripes()[-1][0]
            nb = [o for o in plan.arrays[lf.group].leaves if o.row == lf.row and o.col == lf.col + 1]
            if not nb:
                continue
            left = nb[0].stripes()[0][0]
            y = (max(right[1], left[1]) + min(right[3], left[3])) // 2
            # between two S/D tracks so no via sits beside the spur
            x1 = left[0] - (R.m1_b - GRID)
            spur = (right[2] - 10, y - 80, x1, y + 80)
            plan.arrays[lf.group].m1.append((spur, lf.dev.d))
            plan.notes.append(f"spacing: Metal1 spur from {lf.name} ends {(R.m1_b - GRID) / 1000:.3f} um "
                              f"from {nb[0].name} (M1.b = {R.m1_b / 1000:.3f} um)")
            return
        raise LayoutError("fault spacing: no two leaves side by side")
    if fault == "short":
        # the target's track over a stripe of another net; another output first
        cands = []
        for ap in plan.arrays.values():
            for t in ap.tracks:
                if t.net != target or t.kind != "sd":
                    continue
                for lf in ap.leaves:
                    if lf.row != t.row:
                        continue
                    for rect, net in lf.stripes():
                        x = (rect[0] + rect[2]) // 2
                        if net != target and t.x0 < x < t.x1 and rect[1] < t.y < rect[3]:
                            cands.append((net not in outs, abs(x - t.x0), ap.name, x, t.y, net, lf.name))
        if not cands:
            raise LayoutError(f"fault short: no track of {target} crosses another net")
        _, _, g, x, y, net, who = min(cands)
        plan.arrays[g].vias.append(Via("via1", x, y, f"{target}+{net}"))
        plan.notes.append(f"short: {target} track joined to {net} ({who})")
        return
    if fault == "open":
        for ap in plan.arrays.values():
            for lf in ap.leaves:
                if lf.dev.dummy or lf.dev.d != target:
                    continue
                for rect, net in lf.stripes():
                    if net != target:
                        continue
                    x = (rect[0] + rect[2]) // 2
                    hits = [v for v in ap.vias if v.layer == "via1" and v.x == x and v.net == net
                            and rect[1] < v.y < rect[3]]
                    for v in hits:
                        ap.vias.remove(v)
                plan.notes.append(f"open: drain of {lf.name} ({target}) left unconnected")
                return
        raise LayoutError(f"fault open: no leaf drives {target}")
    if fault == "no_ring":
        first = sorted(plan.arrays)[0]
        plan.arrays[first].ring = None
        plan.notes.append(f"no_ring: guard ring of {first} left out")
        return
    if fault == "no_dummy":
        first = sorted(plan.arrays)[0]
        ap = plan.arrays[first]
        gone = next(lf for lf in ap.leaves if lf.dev.dummy)
        ap.leaves.remove(gone)
        plan.notes.append(f"no_dummy: dummy leaf {gone.name} of {first} left out")
        return
    if fault == "no_pin":
        pin = design.pins[-1]
        plan.labels = [lb for lb in plan.labels if lb[0] != pin]
        plan.notes.append(f"no_pin: port label {pin} left out")
        return
    if fault == "width":
        return          # handled by leaf overrides before planning
    raise LayoutError(f"unknown fault {fault!r}; known: {', '.join(FAULTS)}")


def width_override(design: Design) -> tuple:
    """(overrides, note) for the width fault: unit 0 of the first device of the first group
    drawn 0.01 um wider per finger (the generator centres Activ on the 5 nm grid, so 0.01 um
    is the smallest width step it can draw)."""
    g = next(iter(design.groups.values()))
    dev = design.devices[g[0]]
    w = round(dev.w + 2 * GRID / 1000, 4)
    spec = replace(LeafSpec.of(dev), w=w)
    return {(dev.name, 0): spec}, f"width: {dev.name}_0 drawn at w={w:g} um per finger (netlist {dev.w:g})"


# ------------------------------------------------------------------ Tcl
_PAINT = {"m1": "m1", "m2": "m2", "m3": "m3", "via1": "via1", "via2": "via2"}


def write_tcl(kit: Kit, plan: LayoutPlan, path: Path) -> Path:
    """The Magic script that builds ``plan.cell`` and writes ``<cell>.gds`` and ``.mag``."""
    mt = magic_tech(kit)
    R = Rules.of(kit)
    L = [f"# {plan.cell}: generated by lithe-tiler (lithe_tiler/layout/magic.py); do not edit",
         "units microns", "snap internal", f"load {plan.cell}", "box values 0 0 0 0"]
    used = {}
    for lf in plan.all_leaves():
        used.setdefault(lf.geom.cell, None)
    inv = {g.cell: s for s, g in plan.specs.items()}
    for i, cell in enumerate(sorted(used)):
        spec = inv[cell]
        L += [spec.gencell(kit, f"proto{i}"),
              f"set leaf({cell}) [instance list celldef proto{i}]",
              f'if {{$leaf({cell}) ne "{cell}"}} {{puts "LITHE-FAIL leaf $leaf({cell}) is not {cell}"; '
              f'quit -noprompt}}',
              f"select cell proto{i}", "delete"]

    def box(r):
        return f"box values {um(r[0])} {um(r[1])} {um(r[2])} {um(r[3])}"

    for lf in plan.all_leaves():
        L += [f"box position {um(lf.ox)} {um(lf.oy)}", f"getcell {lf.geom.cell} child 0 0",
              f"identify {lf.name}"]
    L.append("select clear")
    hints = []
    for ap in plan.arrays.values():
        if ap.ring is not None:
            L += [box(ap.ring), f"{mt.ns}::{mt.ring_proc[ap.kind]}"]
        hints.append(ap.tgo)
        for r, _ in ap.m1:
            L += [box(r), "paint m1"]
    half = R.via // 2
    tw = R.track_w // 2
    for t in plan.all_tracks():
        L += [box((t.x0, t.y - tw, t.x1, t.y + tw)), "paint m2"]
    for (side, n), (x, y0, y1) in sorted(plan.trunks.items()):
        L += [box((x - R.trunk_w // 2, y0, x + R.trunk_w // 2, y1)), "paint m3"]
    for v in [v for ap in plan.arrays.values() for v in ap.vias] + plan.vias:
        L += [box((v.x - half, v.y - half, v.x + half, v.y + half)), f"paint {_PAINT[v.layer]}"]
    for i, (n, r) in enumerate(plan.labels):
        L += [box(r), f"label {n} c m3", "port make"]
    hint = " ".join(f"{um(r[0])} {um(r[1])} {um(r[2])} {um(r[3])}" for r in hints)
    L += [f'property MASKHINTS_{mt.tgo_hint} "{hint}"', "select top cell",
          "writeall force", f"gds write {plan.cell}.gds", 'puts "LITHE-DONE"', "quit -noprompt"]
    path.write_text("\n".join(L) + "\n")
    return path


# ------------------------------------------------------------------ top level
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
    fault: str | None = None
    fault_notes: list = field(default_factory=list)
    t_magic_s: float = 0.0


def generate_layout(kit: Kit, design: Design, out_dir, fault: str | None = None) -> CellViews:
    """Write ``<out_dir>/<cell>.tcl``, run Magic, and leave ``<cell>.gds``, every ``.mag``
    and the LVS netlist ``<cell>.cdl`` in ``out_dir``. ``fault`` plants one of ``FAULTS``
    in the layout only (the netlist stays the design's)."""
    if fault is not None and fault not in FAULTS:
        raise LayoutError(f"unknown fault {fault!r}; known: {', '.join(FAULTS)}")
    magic_tech(kit)
    out = Path(out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    placement = place_design(design)
    overrides, notes = {}, []
    if fault == "width":
        overrides, note = width_override(design)
        notes.append(note)
    devs = {d.name: d for d in design.devices.values()}
    specs = {LeafSpec.of(d) for d in list(devs.values()) + list(placement.dummies)}
    specs |= set(overrides.values())
    geoms = characterize(kit, specs, out / "leaves")
    plan = plan_layout(kit, design, placement, geoms, overrides)
    if fault:
        apply_fault(kit, plan, fault, design)
    plan.notes = notes + plan.notes
    run = _fresh_dir(out / "magic")
    tcl = write_tcl(kit, plan, run / f"{design.cell}.tcl")
    t0 = time.time()
    _magic(kit, tcl, run)
    t_magic = time.time() - t0
    gds = run / f"{design.cell}.gds"
    if not gds.exists():
        raise LayoutError(f"magic wrote no {gds.name} (log {run / (tcl.stem + '.log')})")
    for old in out.glob("*.mag"):
        old.unlink()
    for mag in run.glob("*.mag"):
        shutil.copy2(mag, out / mag.name)
    shutil.copy2(gds, out / gds.name)
    shutil.copy2(tcl, out / tcl.name)
    text = render_cell(design, "element", placement.dummies)
    cdl = out / f"{design.cell}.cdl"
    cdl.write_text(text)
    w_um, h_um = gds_size(out / gds.name, design.cell)
    views = CellViews(design.cell, out / tcl.name, out / gds.name, cdl, out, text,
                      round(w_um * h_um, 3), w_um, h_um, placement, plan, fault,
                      list(plan.notes), round(t_magic, 2))
    (out / "layout.json").write_text(json.dumps({
        "cell": design.cell, "area_um2": round(views.area_um2, 2),
        "width_um": views.width_um, "height_um": views.height_um, "fault": fault,
        "notes": plan.notes, "arrays": {
            g: {"rows": a.arr.rows, "cols": a.arr.cols, "pitch_um": [a.px / 1000, a.py / 1000],
                "pattern": a.arr.pattern().splitlines(), "box_um": [v / 1000 for v in a.box]}
            for g, a in plan.arrays.items()}}, indent=1))
    return views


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


def build_layout(kit: Kit, design: Design, fault: str | None = None) -> CellViews:
    """``generate_layout`` into ``build/<cell>/``."""
    return generate_layout(kit, design, BUILD / design.cell, fault)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m lithe_tiler.layout.magic",
                                 description="Generate the layout (Magic Tcl -> .mag, GDS) and the LVS netlist.")
    ap.add_argument("cell", nargs="?", default="input_stage")
    ap.add_argument("--fault", choices=sorted(FAULTS), default=None)
    ap.add_argument("--out", default=None, help="output folder (default build/<cell>)")
    a = ap.parse_args(argv)
    try:
        kit = load_kit()
        design = load_design(kit, a.cell)
        t0 = time.time()
        v = generate_layout(kit, design, Path(a.out) if a.out else BUILD / design.cell, a.fault)
    except (NoKit, LayoutError, ValueError) as e:
        print(f"layout FAILED: {e}")
        return 1
    print(f"layout {v.cell}: {v.width_um:.2f} x {v.height_um:.2f} um = {v.area_um2:.1f} um2, "
          f"{len(v.placement.leaves)} leaves ({len(v.placement.dummies)} dummies), "
          f"{time.time() - t0:.1f} s -> {v.gds_path}" + (f"; fault: {'; '.join(v.fault_notes)}" if a.fault else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
