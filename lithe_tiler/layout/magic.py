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
3. The plan: core leaves on a uniform cell pitch; the lean ring dummies (see the tiler)
   in ring rows as low as their own tracks allow, with the Activ edge facing the core
   where a whole leaf's would be, and in ring columns at the inter-leaf Activ gap, so the
   outer leaves see what inner ones see. Per row horizontal Metal2 tracks over the
   source/drain Metal1 stripes (one per net) and in a channel above the gate contacts
   (Metal1 stubs up from each gate contact); Via1 where a track meets its own net; a
   guard ring around every array (ptap for NMOS, n-well with ntap for PMOS, the kit's
   ring procs) tied to the body net by the row supply tracks; one ThickGateOx mask hint
   over each guarded area. Latch-up: when the ring alone leaves some Activ farther than
   the kit's LU.a (PMOS, to an n-tie) or LU.b (NMOS, to a p-tie) distance less the
   specification's latch-up margin (``benches.layout.lu_margin``), the cheapest
   mirror-symmetric set of tap rows/columns (drawn like one ring side, between whole leaf
   rows/columns) is inserted; :func:`latchup_problems`
   checks every plan. Arrays stand in two columns (the split with the smallest
   bounding box); each column has a bus of vertical Metal3 trunks (one per net) running
   over the inner side of its arrays (the arrays route in Metal1/Metal2 only); nets in
   both buses are joined by Metal4 straps over the arrays' lower edge. Pins are Metal3
   port labels on the trunks; internal nets get plain name labels in the ``.mag`` views.
4. The Tcl script (generated, kept in the build folder) regenerates the leaves with
   ``magic::gencell``, places, paints, labels, saves every cell as ``.mag`` and writes the
   GDS. The element-style netlist for LVS comes from the same design and dummies
   (``render_cell(design, "element", dummies)``), the tied-off dummies left out as the
   kit's LVS deck wants (``signoff.lvs.drop_shorted_devices``).

Same design, same bytes (Tcl, every ``.mag``, the GDS, the ``.cdl``, ``layout.json``):
the plan iterates only lists and dicts filled in design order, or sorted sets; Magic's own
time stamps are fixed: every cell's ``timestamp`` (``.mag``, and the parent's ``use``
records) is set to ``LAYOUT_TIMESTAMP`` by ``cellname timestamp`` before ``writeall``,
and the dates in the GDS headers, which Magic takes from the clock (the modification
dates of the library and of every structure; no ``gds`` option fixes them) and prints in
local time, are rewritten by :func:`fix_gds_dates`.

Units: plan coordinates are integer nanometres on the kit's 5 nm grid; the script speaks
micrometres; areas are um^2.
"""
from __future__ import annotations

import json
import math
import shutil
import struct
import subprocess
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..design import Design, Dev, load_design
from ..kit import Kit, NoKit, load_kit
from ..netlist import drop_shorted_devices, render_cell
from .tiler import GroupArray, Placement, farthest_from_taps, place_design, symmetric_gaps

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"

GRID = 5                  # nm, manufacturing grid
#: s since 1970-01-01 UTC: the one time stamp of every generated cell (``.mag`` and GDS);
#: 1 s, not 0: Magic replaces a zero time stamp by the clock's when it writes the cell
LAYOUT_TIMESTAMP = 1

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
    tap_types: dict                # kind -> (contact type, diffusion type) of a body tie
    tap_m1_half: int               # nm, half width of a tie's Metal1 (as the ring proc draws)
    tap_cont_half: int             # nm, half width of a tie's contact strip
    tap_cont_clear: int            # nm, a tie's contact strip stops this far from a crossing
                                   # tie's centreline (the crossing's own contacts + Cnt.b)


MAGIC_TECHS = {
    "ihp-sg13g2": MagicTech(
        ns="sg13g2",
        ring_proc={"nmos": "hvsubconn_guard_draw", "pmos": "hvnwell_draw"},
        ring_half=150,
        well_grow={"nmos": 0, "pmos": 770},
        tgo_hint="THKOX",
        leaf_params="m 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0 doports 0",
        tap_types={"nmos": ("hvpsc", "hvpsd"), "pmos": ("hvnsc", "hvnsd")},
        tap_m1_half=80, tap_cont_half=80, tap_cont_clear=300),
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


def _dn(v: float) -> int:
    """Round nm down to the grid."""
    return int(math.floor(v / GRID + 1e-9)) * GRID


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
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), script.name],
                       cwd=cwd, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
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
    layer: str = "m2"   # "m2" (array tracks) | "m4" (straps)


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
    taps: list = field(default_factory=list)       # [("h", y, x0, x1) | ("v", x, y0, y1)] centrelines
    tap_gaps: tuple = ((), ())                     # core (row gaps, column gaps) holding taps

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
        self.taps = [(o, c + (dy if o == "h" else dx), a + (dx if o == "h" else dy),
                      b + (dx if o == "h" else dy)) for o, c, a, b in self.taps]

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
    net_labels: list = field(default_factory=list)  # (net, rect): names of internal nets

    @property
    def area_um2(self) -> float:
        b = self.bbox
        return (b[2] - b[0]) * (b[3] - b[1]) / 1e6

    def all_leaves(self):
        return [lf for a in self.arrays.values() for lf in a.leaves]

    def all_tracks(self):
        return [t for a in self.arrays.values() for t in a.tracks] + list(self.straps)


def _row_geom(R: Rules, types, n_sd: int, n_g: int) -> dict:
    """Track layout of one class of rows (core, bottom ring row, top ring row) relative to
    the Activ centre of its leaves (nm): S/D track ys, gate track ys, stripe extension,
    lowest and highest feature, Activ half height."""
    s0 = max(r[1] - g.acy for g in types for r, _ in g.stripes)
    s1 = min(r[3] - g.acy for g in types for r, _ in g.stripes)
    pad_top = max(p[3] - g.acy for g in types for p in g.pads)
    bottom = min(g.extent[1] - g.acy for g in types)
    top = max(g.extent[3] - g.acy for g in types)
    margin = R.via // 2 + R.v1_m1_end
    need = (n_sd - 1) * R.track_pitch
    avail = (s1 - margin) - (s0 + margin)
    ext = _up(max(0, need - avail))
    sd_y0 = s0 - ext + margin if ext else _snap(s0 + margin + (avail - need) / 2)
    sd_ys = [sd_y0 + i * R.track_pitch for i in range(n_sd)]
    g_y0 = _up(pad_top + R.via // 2 + R.v1_m1_end + 60)
    g_ys = [g_y0 + i * R.track_pitch for i in range(n_g)]
    stub_top = g_ys[-1] + R.via // 2 + R.v1_m1_end
    return {"s0": s0, "ext": ext, "sd_ys": sd_ys, "g_ys": g_ys,
            "lo": min(bottom, s0 - ext), "hi": max(top, stub_top, g_ys[-1] + R.track_w // 2),
            "hy": max(g.acy - g.activ[1] for g in types)}


def plan_array(kit: Kit, R: Rules, design: Design, arr: GroupArray, geoms: dict,
               bus_side: str, taps: tuple | None = None, lu_margin: int | None = None
               ) -> ArrayPlan:
    """Physical plan of one tiled group in its own coordinates (array box at 0,0).

    Core rows share one pitch; the top and bottom ring rows (narrow dummies) are as low
    as their own tracks allow, with the Activ edge facing the core where a full leaf's
    would be; the side ring columns (one-finger dummies) sit at the inter-leaf Activ gap.
    ``taps`` = (row gaps, column gaps) of the core (see
    :func:`~lithe_tiler.layout.tiler.symmetric_gaps`) that get a row/column of body
    ties; ``None`` picks the smallest mirror-symmetric set that keeps every Activ within
    the kit's latch-up distance of a tie (LU.a for PMOS in the n-well, LU.b for NMOS) less
    ``lu_margin`` (nm, the specification's ``benches.layout.lu_margin``; needed then)."""
    if taps is None:
        if lu_margin is None:
            raise LayoutError(f"{arr.name}: choosing tap rows needs the latch-up margin "
                              f"(benches.layout.lu_margin)")
        return _plan_with_taps(kit, R, design, arr, geoms, bus_side, lu_margin)
    mt = magic_tech(kit)
    devs = {d.name: d for d in design.devices.values()}
    devs.update({d.name: d for d in arr.dummies})
    cells = []
    for lf in arr.leaves:
        dev = devs[lf.device]
        cells.append((lf, dev, geoms[LeafSpec.of(dev)]))
    nrow, ncol = arr.rows, arr.cols
    r0, c0, crow, ccol = arr.core
    ring = r0 > 0
    tap_rows, tap_cols = (tuple(taps[0]), tuple(taps[1]))
    for gaps, n in ((tap_rows, crow), (tap_cols, ccol)):
        if any(not 1 <= g <= n - 1 for g in gaps):
            raise LayoutError(f"{arr.name}: tap gaps {gaps} outside 1..{n - 1}")

    def rclass(r):
        return "b" if ring and r == 0 else "t" if ring and r == nrow - 1 else "c"

    def cclass(c):
        return "e" if ring and c in (0, ncol - 1) else "c"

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
    geo = {}
    for cls in sorted({rclass(r) for r in range(nrow)}):
        rs = [r for r in range(nrow) if rclass(r) == cls]
        types = list({id(g): g for lf, _, g in cells if lf.row in rs}.values())
        geo[cls] = _row_geom(R, types, max(len(rows_sd[r]) for r in rs),
                             max(len(rows_g[r]) for r in rs))
    gc = geo["c"]
    py = _up(gc["hi"] - gc["lo"] + R.row_gap)
    # columns: core Activ width sets the pitch; ring columns hold one-finger dummies
    aw = {cls: max(g.activ[2] - g.activ[0] for lf, _, g in cells if cclass(lf.col) == cls)
          for cls in sorted({cclass(c) for c in range(ncol)})}
    px = _up(aw["c"] + R.gap_x)
    tap = 2 * R.ring_gap                    # a tap row/column adds this much (ring spacing)
    # Activ centres (nm, relative; shifted below)
    y_ac, x_ac = {}, {}
    for i in range(crow):
        y_ac[r0 + i] = i * py + tap * sum(1 for g in tap_rows if g <= i)
    for j in range(ccol):
        x_ac[c0 + j] = j * px + tap * sum(1 for g in tap_cols if g <= j)
    if ring:
        gb, gt = geo["b"], geo["t"]
        off = _up(max(py - gc["hy"] + max(gb["hy"], gt["hy"]),
                      gb["hi"] + R.row_gap - gc["lo"], gc["hi"] + R.row_gap - gt["lo"]))
        y_ac[0] = y_ac[1] - off
        y_ac[nrow - 1] = y_ac[nrow - 2] + off
        offx = _up(aw["c"] / 2 + R.gap_x + aw["e"] / 2)
        x_ac[0] = x_ac[1] - offx
        x_ac[ncol - 1] = x_ac[ncol - 2] + offx
        lo_y = _dn(y_ac[0] + gb["lo"] - R.row_gap / 2)
        hi_y = _up(y_ac[nrow - 1] + gt["hi"] + R.row_gap / 2)
        lo_x = _dn(x_ac[0] - (aw["e"] + R.gap_x) / 2)
        hi_x = _up(x_ac[ncol - 1] + (aw["e"] + R.gap_x) / 2)
    else:
        lo_y, hi_y = _dn(gc["lo"] - R.row_gap / 2), _up(y_ac[nrow - 1] + gc["hi"] + R.row_gap / 2)
        lo_x, hi_x = _dn(-(aw["c"] + R.gap_x) / 2), _up(x_ac[ncol - 1] + (aw["c"] + R.gap_x) / 2)
    ring_pad = R.ring_gap + mt.ring_half
    well = mt.well_grow[arr.kind]
    outer = max(ring_pad + mt.ring_half + 300, ring_pad + well)   # core box to array box
    dx, dy = outer - lo_x, outer - lo_y
    core = (lo_x + dx, lo_y + dy, hi_x + dx, hi_y + dy)
    ap = ArrayPlan(name=arr.name, kind=arr.kind, arr=arr, body=arr.body, px=px, py=py,
                   width=core[2] + outer, height=core[3] + outer, bus_side=bus_side)
    ap.ring = grow(core, R.ring_gap)
    ap.tgo = grow(ap.ring, mt.ring_half + 300)
    ap.well = grow(ap.ring, well) if well else None
    ap.tap_gaps = (tap_rows, tap_cols)
    # tap rows/columns: centred in the widened gap, ring centreline to ring centreline
    for g in tap_rows:
        ra, rb = r0 + g - 1, r0 + g
        y = _snap((y_ac[ra] + gc["hi"] + y_ac[rb] + gc["lo"]) / 2) + dy
        ap.taps.append(("h", y, ap.ring[0], ap.ring[2]))
    for g in tap_cols:
        ca, cb = c0 + g - 1, c0 + g
        x = _snap((x_ac[ca] + x_ac[cb]) / 2) + dx
        ap.taps.append(("v", x, ap.ring[1], ap.ring[3]))
    # leaves
    for lf, dev, g in cells:
        cx = x_ac[lf.col] + dx
        cy = y_ac[lf.row] + dy
        ap.leaves.append(PlacedLeaf(arr.name, dev, lf.unit, lf.row, lf.col, g,
                                    _snap(cx - g.acx), _snap(cy - g.acy)))
    # tracks and vias
    half = R.via // 2
    for r in range(nrow):
        gr = geo[rclass(r)]
        base = y_ac[r] + dy                     # Activ centre of the row
        s0, ext = gr["s0"], gr["ext"]
        row_leaves = [pl for pl in ap.leaves if pl.row == r]
        sd_nets, g_nets = rows_sd[r], rows_g[r]
        ymap = {n: base + gr["sd_ys"][i] for i, n in enumerate(sd_nets)}
        gmap = {n: base + gr["g_ys"][i] for i, n in enumerate(g_nets)}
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


def tie_rects(kit: Kit, ap: ArrayPlan) -> list:
    """The body-tie diffusion of an array (nm): the four ring sides and every tap
    row/column, as drawn (centreline +- the ring half width, ends overlapping)."""
    h = magic_tech(kit).ring_half
    out = []
    if ap.ring is not None:
        x0, y0, x1, y1 = ap.ring
        out += [(x0 - h, y0 - h, x1 + h, y0 + h), (x0 - h, y1 - h, x1 + h, y1 + h),
                (x0 - h, y0 - h, x0 + h, y1 + h), (x1 - h, y0 - h, x1 + h, y1 + h)]
    for o, c, a, b in ap.taps:
        out.append((a - h, c - h, b + h, c + h) if o == "h" else (c - h, a - h, c + h, b + h))
    return out


LU_RULE = {"pmos": "LU.a", "nmos": "LU.b"}   # P+ in the n-well to an n-tie; N+ to a p-tie


def lu_margin_nm(lu_margin_um: float) -> int:
    """The latch-up margin (the specification's ``benches.layout.lu_margin``, um) in nm on
    the layout grid: kept below the kit's latch-up distance for the sampling of
    :func:`latchup_worst` and the deck's own steps."""
    return _snap(float(lu_margin_um) * 1000)


def latchup_limit(kit: Kit, kind: str, lu_margin: int) -> int:
    """nm: the kit's latch-up distance for ``kind``'s Activ, less ``lu_margin`` (nm)."""
    return rule_nm(kit, LU_RULE[kind]) - lu_margin


def latchup_worst(kit: Kit, ap: ArrayPlan) -> tuple:
    """(nm, leaf name): the largest distance from any point of the array's Activ to its
    nearest body tie (ring or tap row/column), and the leaf where it occurs."""
    leaves = list(ap.leaves)
    d, i = farthest_from_taps([lf.activ for lf in leaves], tie_rects(kit, ap), step=250)
    return d, (leaves[i].name if i >= 0 else "")


def latchup_problems(kit: Kit, plan, lu_margin: int) -> list:
    """Arrays whose Activ lies farther than the kit's latch-up distance less ``lu_margin``
    (nm) from every body tie; empty when the plan meets LU.a/LU.b with that to spare."""
    out = []
    arrays = plan.arrays.values() if hasattr(plan, "arrays") else [plan]
    for ap in arrays:
        lim = latchup_limit(kit, ap.kind, lu_margin)
        d, who = latchup_worst(kit, ap)
        if d > lim:
            rid = LU_RULE[ap.kind]
            out.append(f"{ap.name}: Activ of {who} lies {d / 1000:.2f} um from the nearest "
                       f"{'n-tie' if ap.kind == 'pmos' else 'p-tie'} ({rid} = {kit.rule(rid):g} um, "
                       f"kept {lu_margin / 1000:g} um below)")
    return out


def _plan_with_taps(kit, R, design, arr, geoms, bus_side, lu_margin: int) -> ArrayPlan:
    """The array plan with the cheapest (smallest area, then fewest taps) mirror-symmetric
    set of tap rows/columns that passes :func:`latchup_problems` with ``lu_margin`` (nm)."""
    r0, c0, crow, ccol = arr.core
    bare = plan_array(kit, R, design, arr, geoms, bus_side, taps=((), ()))
    if not latchup_problems(kit, bare, lu_margin):
        return bare
    t = 2 * R.ring_gap
    cands = []
    for kr in range(crow):
        gr = symmetric_gaps(crow, kr)
        if gr is None:
            continue
        for kc in range(ccol):
            gcs = symmetric_gaps(ccol, kc)
            if gcs is None or (kr, kc) == (0, 0):
                continue
            cands.append(((bare.width + kc * t) * (bare.height + kr * t), kr + kc, gr, gcs))
    for _, _, gr, gcs in sorted(cands):
        ap = plan_array(kit, R, design, arr, geoms, bus_side, taps=(gr, gcs))
        if not latchup_problems(kit, ap, lu_margin):
            return ap
    raise LayoutError(f"{arr.name}: no mirror-symmetric set of tap rows/columns keeps every "
                      f"Activ within the latch-up distance; "
                      + "; ".join(latchup_problems(kit, bare, lu_margin)))


def _stack(plans: list, gap: int) -> int:
    """Stack array plans upwards from y=0 (PMOS above NMOS); return the column height."""
    y = 0
    for ap in sorted(plans, key=lambda a: (a.kind == "pmos", a.name)):
        ap.move(0, y - ap.y)
        y += ap.height + gap
    return y - gap if plans else 0


def plan_layout(kit: Kit, design: Design, placement: Placement, geoms: dict,
                lu_margin: int) -> LayoutPlan:
    """Place the arrays in two columns around two Metal3 buses and route every net; tap
    rows/columns where the latch-up check (``lu_margin``, nm) asks for them."""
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
    top = max(a.box[3] for a in plans.values())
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
    bbox = union([a.box for a in plans.values()]
                 + [(x - R.trunk_w // 2, y0, x + R.trunk_w // 2, y1) for x, y0, y1 in trunks.values()]
                 + [(t.x0, t.y - R.track_w // 2, t.x1, t.y + R.track_w // 2) for t in straps])
    return LayoutPlan(design.cell, plans, trunks, straps, vias, labels, bbox, geoms,
                      net_labels=net_labels)


def _nets(ap: ArrayPlan) -> set:
    return {t.net for t in ap.tracks}


def assign_columns(kit: Kit, R: Rules, design: Design, arrays: dict, geoms: dict,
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


# ------------------------------------------------------------------ Tcl
_PAINT = {"m1": "m1", "m2": "m2", "m3": "m3", "m4": "m4", "via1": "via1", "via2": "via2",
          "via3": "via3"}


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
        if ap.taps:
            L += ["tech unlock *"] + tap_tcl(kit, ap, box) + ["tech revert"]
        hints.append(ap.tgo)
        for r, _ in ap.m1:
            L += [box(r), "paint m1"]
    half = R.via // 2
    tw = R.track_w // 2
    for t in plan.all_tracks():
        L += [box((t.x0, t.y - tw, t.x1, t.y + tw)), f"paint {_PAINT[t.layer]}"]
    for (side, n), (x, y0, y1) in sorted(plan.trunks.items()):
        L += [box((x - R.trunk_w // 2, y0, x + R.trunk_w // 2, y1)), "paint m3"]
    for v in [v for ap in plan.arrays.values() for v in ap.vias] + plan.vias:
        L += [box((v.x - half, v.y - half, v.x + half, v.y + half)), f"paint {_PAINT[v.layer]}"]
    for i, (n, r) in enumerate(plan.labels):
        L += [box(r), f"label {n} c m3", "port make"]
    hint = " ".join(f"{um(r[0])} {um(r[1])} {um(r[2])} {um(r[3])}" for r in hints)
    L += [f'property MASKHINTS_{mt.tgo_hint} "{hint}"', "select top cell",
          f"gds write {plan.cell}.gds"]
    # internal-net names go into the .mag views only (Magic's extraction keeps them); in
    # the GDS the KLayout LVS deck would turn every labelled top-level net into a pin
    for n, r in plan.net_labels:                 # names only, not ports
        L += [box(r), f"label {n} c m3"]
    # one fixed time stamp on every cell (Magic would write the clock's): see the module
    # docstring; the placeholder cell "(UNNAMED)" is never written
    L += ["foreach c [cellname list allcells] {",
          f'    if {{$c ne "(UNNAMED)"}} {{cellname timestamp $c {LAYOUT_TIMESTAMP}}}', "}",
          "writeall force", 'puts "LITHE-DONE"', "quit -noprompt"]
    path.write_text("\n".join(L) + "\n")
    return path


#: GDS record types whose body is two dates (creation, last modification), 12 two-byte ints
_GDS_DATED = {0x0102: "BGNLIB", 0x0502: "BGNSTR"}
_GDS_ENDLIB = 0x0400


def fix_gds_dates(gds: Path, stamp: int = LAYOUT_TIMESTAMP) -> int:
    """Rewrite, in place, both dates of the GDS library header (BGNLIB) and of every
    structure (BGNSTR) of ``gds`` to ``stamp`` (s since 1970-01-01 UTC, written as UTC);
    return how many records were rewritten. Nothing else changes.

    Why: Magic writes the clock's time (in local time) as every modification date, and
    the cell's time stamp as the creation date, so two runs of the same script gave GDS
    files differing in those bytes only. Raises LayoutError on a file that is not a
    well-formed GDS stream (no BGNLIB, a record too short, no ENDLIB)."""
    gds = Path(gds)
    data = bytearray(gds.read_bytes())
    t = time.gmtime(stamp)
    date = (t.tm_year - 1900, t.tm_mon, t.tm_mday, t.tm_hour, t.tm_min, t.tm_sec)
    i, seen = 0, []
    while i + 4 <= len(data):
        size, rtype = struct.unpack_from(">HH", data, i)
        if size < 4 or i + size > len(data):
            raise LayoutError(f"{gds.name}: bad GDS record (length {size}) at byte {i}")
        if rtype in _GDS_DATED:
            if size != 28:
                raise LayoutError(f"{gds.name}: {_GDS_DATED[rtype]} record of {size} bytes "
                                  f"at byte {i}, expected 28")
            struct.pack_into(">12h", data, i + 4, *(date + date))
            seen.append(rtype)
        i += size
        if rtype == _GDS_ENDLIB:
            break
    else:
        raise LayoutError(f"{gds.name}: no ENDLIB record: not a complete GDS stream")
    if not seen or seen[0] != 0x0102 or seen.count(0x0102) != 1:
        raise LayoutError(f"{gds.name}: expected one BGNLIB before every structure, "
                          f"found {[_GDS_DATED[r] for r in seen][:3]}")
    n = len(seen)
    gds.write_bytes(bytes(data))
    return n


def tap_tcl(kit: Kit, ap: ArrayPlan, box) -> list:
    """Tcl painting the array's tap rows/columns the way the kit's ring proc paints one
    ring side: Metal1 and a contact strip on the centreline, diffusion +- the ring half
    width. Contact strips stop ``tap_cont_clear`` short of every crossing tie (ring sides
    and other taps) so the contact cuts of the two never come closer than Cnt.b."""
    mt = magic_tech(kit)
    ctype, dtype = mt.tap_types[ap.kind]
    h, m, c, clr = mt.ring_half, mt.tap_m1_half, mt.tap_cont_half, mt.tap_cont_clear
    out = []
    for o, pos, a, b in ap.taps:          # a, b: the ring sides' centrelines
        cuts = sorted({a, b} | {t[1] for t in ap.taps if t[0] != o and a < t[1] < b})
        segs = [(p + clr, q - clr) for p, q in zip(cuts, cuts[1:]) if q - p > 2 * clr + 2 * c]

        def rect(u0, u1, half):
            return (u0, pos - half, u1, pos + half) if o == "h" else (pos - half, u0, pos + half, u1)

        out += [box(rect(a - m, b + m, m)), "paint m1"]
        out += [x for u0, u1 in segs for x in (box(rect(u0, u1, c)), f"paint {ctype}")]
        out += [box(rect(a - h, b + h, h)), f"paint {dtype}"]
    return out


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
    t_magic_s: float = 0.0


def run_script(kit: Kit, tcl: Path, out_dir, cell: str) -> Path:
    """Run the Magic layout script ``tcl`` (as :func:`write_tcl` writes it) in a fresh
    ``<out_dir>/magic`` folder, fix the GDS dates (:func:`fix_gds_dates`), and leave
    ``<cell>.gds``, every ``.mag`` view and a copy of the script in ``out_dir`` (earlier
    ``.mag`` views there are removed first). Returns the GDS path. Raises LayoutError when
    Magic stops or writes no GDS."""
    tcl, out = Path(tcl).resolve(), Path(out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    run = _fresh_dir(out / "magic")
    script = run / f"{cell}.tcl"
    if script != tcl:
        shutil.copy2(tcl, script)
    _magic(kit, script, run)
    gds = run / f"{cell}.gds"
    if not gds.exists():
        raise LayoutError(f"magic wrote no {gds.name} (log {run / (script.stem + '.log')})")
    fix_gds_dates(gds)
    for old in sorted(out.glob("*.mag")):
        old.unlink()
    for mag in sorted(run.glob("*.mag")):
        shutil.copy2(mag, out / mag.name)
    shutil.copy2(gds, out / gds.name)
    if (out / script.name) != tcl:
        shutil.copy2(script, out / script.name)
    return out / gds.name


def lvs_netlist(design: Design, dummies) -> str:
    """The element-style netlist the LVS deck compares with the layout: the design with
    its placed dummies, the tied-off ones left out (:func:`drop_shorted_devices`)."""
    text, _ = drop_shorted_devices(render_cell(design, "element", dummies))
    return text


def generate_layout(kit: Kit, design: Design, out_dir, lu_margin: float) -> CellViews:
    """Write ``<out_dir>/<cell>.tcl``, run Magic, and leave ``<cell>.gds``, every ``.mag``
    and the LVS netlist ``<cell>.cdl`` in ``out_dir``. ``lu_margin`` (um, the
    specification's ``benches.layout.lu_margin``): every Activ lies that much inside the
    kit's latch-up distance of a body tie (:func:`latchup_problems`)."""
    margin = lu_margin_nm(lu_margin)
    passives = [d.name for d in design.devices.values() if d.kind not in ("nmos", "pmos")]
    if design.instances or passives:
        raise LayoutError(f"{design.cell}: the generator draws MOS arrays only; this cell holds "
                          + ", ".join(([f"sub-cells {list(design.instances)}"] if design.instances
                                       else []) + ([f"passives {passives[:4]}"] if passives else [])))
    magic_tech(kit)
    out = Path(out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    placement = place_design(design)
    for d in placement.dummies:             # the lean ring's sizes must be drawable
        lim = kit.devices[d.kind]
        if not (lim.w_finger_min <= d.w <= lim.w_finger_max and d.l >= lim.l_min):
            raise LayoutError(f"dummy {d.name}: w={d.w:g} l={d.l:g} um outside the kit's "
                              f"{lim.model} limits")
    devs = {d.name: d for d in design.devices.values()}
    specs = {LeafSpec.of(d) for d in list(devs.values()) + list(placement.dummies)}
    geoms = characterize(kit, specs, out / "leaves")
    plan = plan_layout(kit, design, placement, geoms, margin)
    lu = latchup_problems(kit, plan, margin)
    if lu:                                  # the planner guarantees this; a bug if not
        raise LayoutError("latch-up: " + "; ".join(lu))
    tcl = write_tcl(kit, plan, out / f"{design.cell}.tcl")
    t0 = time.time()
    gds = run_script(kit, tcl, out, design.cell)
    t_magic = time.time() - t0
    text = lvs_netlist(design, placement.dummies)
    cdl = out / f"{design.cell}.cdl"
    cdl.write_text(text)
    w_um, h_um = gds_size(gds, design.cell)
    views = CellViews(design.cell, tcl, gds, cdl, out, text,
                      round(w_um * h_um, 3), w_um, h_um, placement, plan, round(t_magic, 2))
    (out / "layout.json").write_text(json.dumps({
        "cell": design.cell, "area_um2": round(views.area_um2, 2),
        "width_um": views.width_um, "height_um": views.height_um, "arrays": {
            g: {"rows": a.arr.rows, "cols": a.arr.cols, "pitch_um": [a.px / 1000, a.py / 1000],
                "tap_gaps": {"rows": list(a.tap_gaps[0]), "cols": list(a.tap_gaps[1])},
                "tie_distance_um": round(latchup_worst(kit, a)[0] / 1000, 2),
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


def build_layout(kit: Kit, design: Design, lu_margin: float) -> CellViews:
    """``generate_layout`` into ``build/<cell>/`` (``lu_margin`` um, as there)."""
    return generate_layout(kit, design, BUILD / design.cell, lu_margin)


def main(argv=None) -> int:
    """``python3 -m lithe_tiler.layout.magic [cell] [--out DIR]``: exit 0 with the layout
    written, 1 when Magic stops, 2 on bad input (kit, design, a cell the generator cannot
    draw, magic missing: one line on stderr, nothing written)."""
    from ..design import DesignError
    from ..entry import Parser, bad_input, tool_failed
    from ..kit import NoTool
    from ..spec import load_spec
    ap = Parser(prog="python3 -m lithe_tiler.layout.magic",
                description="Generate the layout (Magic Tcl -> .mag, GDS) and the LVS netlist.")
    ap.add_argument("cell", nargs="?", default="input_stage")
    ap.add_argument("--out", default=None, help="output folder (default build/<cell>)")
    a = ap.parse_args(argv)
    try:
        kit = load_kit()
        lu_margin = float(load_spec().bench("layout")["lu_margin"])
        design = load_design(kit, a.cell)
        passives = [d.name for d in design.devices.values() if d.kind not in ("nmos", "pmos")]
        if design.instances or passives:
            raise DesignError(f"{design.cell}: the layout generator draws MOS arrays only; "
                              f"this cell holds sub-cells or passives")
        place_design(design)
        kit.need_tools("magic")
    except (NoKit, NoTool, ValueError) as e:
        return bad_input(e)
    try:
        t0 = time.time()
        v = generate_layout(kit, design, Path(a.out) if a.out else BUILD / design.cell,
                            lu_margin)
    except (LayoutError, ValueError) as e:
        return tool_failed(e)
    print(f"layout {v.cell}: {v.width_um:.2f} x {v.height_um:.2f} um = {v.area_um2:.1f} um2, "
          f"{len(v.placement.leaves)} leaves ({len(v.placement.dummies)} dummies), "
          f"{sum(len(ap.taps) for ap in v.plan.arrays.values())} tap lines, "
          f"{time.time() - t0:.1f} s -> {v.gds_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
