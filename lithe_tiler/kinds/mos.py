"""The MOS kind (``sg13_hv_nmos`` / ``sg13_hv_pmos``): a unit leaf is ``nf`` fingers of
``w`` um each at length ``l`` um, drawn by the kit's Magic device generator.

- Terminals ``d g s b``; netlist lines ``X<name>_<k> d g s b <model> w=<w*nf>u l=<l>u
  ng=<nf> m=1`` (ngspice) and the same as ``M`` elements (the kit's KLayout LVS); merged
  dummies are one X line with ``m`` = their count.
- Tiler: a 2-D array with a lean dummy ring (:meth:`MosKind.dummy_size`: one finger in the
  ring columns, ``EDGE_ROW_W`` um wide in the ring rows); every dummy terminal on the
  group's well or substrate net.
- Leaf: ``magic::gencell <ns>::<model> ... doports 0``; its Activ, gate-contact and
  source/drain Metal1 shapes are read back from the GDS (:class:`LeafGeom`).
- Array plan (:meth:`MosKind.plan_array`): core leaves on a uniform cell pitch; the lean
  ring dummies in ring rows as low as their own tracks allow, with the Activ edge facing the
  core where a whole leaf's would be, and in ring columns at the inter-leaf Activ gap. Per
  row horizontal Metal2 tracks over the source/drain Metal1 stripes (one per net) and in a
  channel above the gate contacts (Metal1 stubs up from each gate contact); Via1 where a
  track meets its own net; a guard ring (ptap for NMOS, n-well with ntap for PMOS, the
  kit's ring procs) tied to the body net by the row supply tracks; one ThickGateOx mask
  hint over the guarded area. Latch-up: when the ring alone leaves some Activ farther than
  the kit's LU.a (PMOS, to an n-tie) or LU.b (NMOS, to a p-tie) distance less the
  specification's latch-up margin, the cheapest mirror-symmetric set of tap rows/columns
  (drawn like one ring side, between whole leaf rows/columns) is inserted.

Lengths in um for devices, nm in plans.
"""
from __future__ import annotations

from dataclasses import dataclass, replace

from ..layout.geom import (ArrayPlan, LayoutError, LeafSpec, PlacedLeaf, Track, Via, box_tcl, dn,
                           farthest_from_taps, grow, rule_nm, snap, symmetric_gaps, union,
                           up)
from ..spec import Keys
from .base import DesignError, Device, Kind, g4, render_line

EDGE_ROW_W = 1.0          # um per finger: width of the top/bottom ring-row dummies (at most w)


@dataclass(frozen=True)
class Dev:
    """One device: ``units`` identical leaves of ``nf`` fingers, ``w`` um per finger, ``l`` um."""
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    nf: int
    units: int
    model: str
    dummy: bool = False

    @property
    def w_total(self) -> float:
        """Total width of the whole device in um (all units, all fingers)."""
        return self.w * self.nf * self.units


@dataclass(frozen=True)
class MagicFacts:
    """What drawing a MOS array needs of a kit's Magic tech (proc and type names, nm)."""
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


#: per kit: its MOS devices (min L and finger widths: kit notes, measured, and the model's
#: parm file) and its Magic facts
KITS = {
    "ihp-sg13g2": {
        "devices": {
            "nmos": Device("nmos", "sg13_hv_nmos", l_min=0.45, w_finger_min=0.30,
                           w_finger_max=10.0, v_max=3.3),
            "pmos": Device("pmos", "sg13_hv_pmos", l_min=0.40, w_finger_min=0.30,
                           w_finger_max=10.0, v_max=3.3),
        },
        "magic": MagicFacts(
            ns="sg13g2",
            ring_proc={"nmos": "hvsubconn_guard_draw", "pmos": "hvnwell_draw"},
            ring_half=150,
            well_grow={"nmos": 0, "pmos": 770},
            tgo_hint="THKOX",
            leaf_params="m 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0 doports 0",
            tap_types={"nmos": ("hvpsc", "hvpsd"), "pmos": ("hvnsc", "hvnsd")},
            tap_m1_half=80, tap_cont_half=80, tap_cont_clear=300),
    },
}


def facts(kit) -> MagicFacts:
    """The kit's Magic facts for MOS arrays; LayoutError for a kit without them."""
    if kit.name not in KITS or kit.root is None:
        raise LayoutError(f"no Magic tech for MOS arrays of kit {kit.name}")
    return KITS[kit.name]["magic"]


@dataclass
class LeafGeom:
    """A characterised leaf, nm in the leaf's own coordinates.

    ``stripes``: source/drain Metal1 stripes left to right with role "d"/"s" (the kit's
    generator puts the drain left of the first finger). ``pads``: gate-contact Metal1.
    ``extent``: union of Activ, GatPoly and Metal1."""
    cell: str
    activ: tuple
    stripes: list
    pads: list
    extent: tuple

    @property
    def acx(self) -> int:
        return (self.activ[0] + self.activ[2]) // 2

    @property
    def acy(self) -> int:
        return (self.activ[1] + self.activ[3]) // 2


LU_RULE = {"pmos": "LU.a", "nmos": "LU.b"}   # P+ in the n-well to an n-tie; N+ to a p-tie

X_LINE = ("{{ x }}{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ w }}u l={{ l }}u "
          "ng={{ nf }} m={{ m }}")


class MosKind(Kind):
    names = ("nmos", "pmos")
    kits = KITS
    order = 0

    def tie_word(self, kind: str) -> str:
        return "well" if kind == "pmos" else "substrate"
    form = "grid"
    element_nodes = {"M": 4}
    gated = True
    keys = Keys({"kind": str, "d": str, "g": str, "s": str, "b": str, "w": float, "l": float,
                 "nf": int, "units": int}, required=("kind", "d", "g", "s", "b", "w", "l"))

    # ---- kit and design file
    def build(self, name: str, kind: str, d: dict, info: Device) -> Dev:
        dev = Dev(name=name, kind=kind, d=d["d"], g=d["g"], s=d["s"], b=d["b"],
                  w=float(d["w"]), l=float(d["l"]), nf=int(d.get("nf", 1)),
                  units=int(d.get("units", 1)), model=info.model)
        if not (info.w_finger_min <= dev.w <= info.w_finger_max):
            raise DesignError(f"{name}: w={dev.w} um per finger outside "
                              f"{info.w_finger_min}..{info.w_finger_max}")
        if dev.l < info.l_min:
            raise DesignError(f"{name}: l={dev.l} um below the {info.model} minimum {info.l_min}")
        if dev.units < 1 or dev.nf < 1:
            raise DesignError(f"{name}: units and nf must be >= 1")
        return dev

    # ---- circuit
    def terminals(self, dev) -> dict:
        return {"d": dev.d, "g": dev.g, "s": dev.s, "b": dev.b}

    def lines(self, dev, style: str) -> list:
        f = dict(d=dev.d, g=dev.g, s=dev.s, b=dev.b, model=dev.model, w=g4(dev.w * dev.nf),
                 l=g4(dev.l), nf=dev.nf)
        if style == "x" and dev.dummy:              # merged dummies: one line, m = count
            return [render_line(X_LINE, x="X", name=dev.name, m=dev.units, **f)]
        x = "X" if style == "x" else "M"
        return [render_line(X_LINE, x=x, name=f"{dev.name}_{i}", m=1, **f)
                for i in range(dev.units)]

    def merge_key(self, dev):
        return (dev.kind, dev.model, dev.w, dev.l, dev.nf, dev.d, dev.g, dev.s, dev.b)

    # ---- tiler
    def estimate_pitch(self, dev) -> tuple:
        """x ~ fingers x (L + contact pitch), y ~ W + gate-contact and routing channel."""
        return (dev.nf * (dev.l + 0.9) + 0.5, dev.w + 3.0)

    def edge(self, template) -> tuple:
        return (self.estimate_pitch(replace(template, nf=1))[0],
                self.estimate_pitch(replace(template, w=min(template.w, EDGE_ROW_W)))[1])

    def tie_net(self, group: str, devs: list, supply: dict) -> str:
        """The devices' common body (one well; an NMOS body must be ``supply["neg"]``)."""
        bodies = {d.b for d in devs}
        if len(bodies) != 1:
            raise ValueError(f"group {group}: devices share one well, but bodies are "
                             f"{sorted(bodies)}")
        body = bodies.pop()
        if devs[0].kind == "nmos" and body != supply["neg"]:
            raise ValueError(f"group {group}: NMOS body {body} must be the substrate rail "
                             f"{supply['neg']}")
        return body

    def wells(self, devs: list, supply: dict) -> tuple:
        return tuple(sorted({d.b for d in devs}))

    def rail(self, kind: str, supply: dict) -> str:
        return supply["pos"] if kind == "pmos" else supply["neg"]

    def dummy_size(self, template, row: int, col: int, rows: int, cols: int):
        """One finger in the left/right ring columns, width ``min(w, EDGE_ROW_W)`` um in the
        top/bottom ring rows, the whole template leaf elsewhere (core fill)."""
        side = col in (0, cols - 1)
        end = row in (0, rows - 1)
        nf = 1 if side else template.nf
        w = min(template.w, EDGE_ROW_W) if end else template.w
        return replace(template, nf=nf, w=w)

    def tied_dummy(self, template, name: str, tie: str):
        return replace(template, name=name, d=tie, g=tie, s=tie, b=tie, units=1, dummy=True)

    # ---- layout
    def proto_tcl(self, kit, spec, inst: str) -> list:
        mt = facts(kit)
        model = kit.devices[spec.kind].model
        return [f"magic::gencell {mt.ns}::{model} {inst} w {spec.w:g} l {spec.l:g} "
                f"nf {spec.nf} {mt.leaf_params}"]

    def read_leaf(self, kit, ly, cell, spec, name: str) -> LeafGeom:
        import klayout.db as kdb
        lid = {n: ly.find_layer(*kit.layers[n]) for n in ("Activ", "GatPoly", "Metal1", "Cont")}

        def region(n):
            if lid[n] is None:
                return kdb.Region()
            return kdb.Region(cell.begin_shapes_rec(lid[n])).merged()

        act, poly, m1, cont = region("Activ"), region("GatPoly"), region("Metal1"), region("Cont")
        if act.count() != 1:
            raise LayoutError(f"leaf {name}: expected one Activ shape, found {act.count()}")
        ab = act.bbox()
        activ = (ab.left, ab.bottom, ab.right, ab.top)
        m1_sd = m1.interacting(cont & act)
        stripes = sorted(((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
                          for p in m1_sd.each()), key=lambda r: r[0])
        pads = sorted(((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
                       for p in (m1 - m1_sd).each()), key=lambda r: r[0])
        if len(stripes) != spec.nf + 1 or len(pads) != spec.nf:
            raise LayoutError(f"leaf {name} ({spec}): {len(stripes)} S/D stripes and "
                              f"{len(pads)} gate contacts, expected {spec.nf + 1} and {spec.nf}")
        roles = ["d" if k % 2 == 0 else "s" for k in range(len(stripes))]
        ext = union([activ] + [(b.left, b.bottom, b.right, b.top) for b in (poly.bbox(), m1.bbox())])
        return LeafGeom(name, activ, list(zip(stripes, roles)), pads, ext)

    def plan_array(self, kit, R, design, arr, geoms: dict, bus_side: str, taps=None,
                   lu_margin=None) -> ArrayPlan:
        """Physical plan of one tiled group in its own coordinates (array box at 0,0).

        ``taps`` = (row gaps, column gaps) of the core (see
        :func:`~lithe_tiler.layout.tiler.symmetric_gaps`) that get a row/column of body
        ties; ``None`` picks the smallest mirror-symmetric set that keeps every Activ within
        the kit's latch-up distance of a tie (LU.a for PMOS in the n-well, LU.b for NMOS)
        less ``lu_margin`` (nm, the specification's ``benches.layout.lu_margin``; needed
        then)."""
        if taps is None:
            if lu_margin is None:
                raise LayoutError(f"{arr.name}: choosing tap rows needs the latch-up margin "
                                  f"(benches.layout.lu_margin)")
            return self._plan_with_taps(kit, R, design, arr, geoms, bus_side, lu_margin)
        return _plan_mos(kit, R, design, arr, geoms, bus_side, taps)

    def _plan_with_taps(self, kit, R, design, arr, geoms, bus_side, lu_margin: int) -> ArrayPlan:
        """The array plan with the cheapest (smallest area, then fewest taps)
        mirror-symmetric set of tap rows/columns that passes the latch-up check with
        ``lu_margin`` (nm)."""
        r0, c0, crow, ccol = arr.core
        bare = _plan_mos(kit, R, design, arr, geoms, bus_side, ((), ()))
        if not self.latchup_problems(kit, bare, lu_margin):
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
            ap = _plan_mos(kit, R, design, arr, geoms, bus_side, (gr, gcs))
            if not self.latchup_problems(kit, ap, lu_margin):
                return ap
        raise LayoutError(f"{arr.name}: no mirror-symmetric set of tap rows/columns keeps "
                          f"every Activ within the latch-up distance; "
                          + "; ".join(self.latchup_problems(kit, bare, lu_margin)))

    def array_tcl(self, kit, ap) -> list:
        if not ap.taps:
            return []
        return ["tech unlock *"] + tap_tcl(kit, ap) + ["tech revert"]

    def leaf_centre(self, geom) -> tuple:
        return (geom.acx, geom.acy)

    def array_summary(self, kit, ap) -> dict:
        return {"tie_distance_um": round(latchup_worst(kit, ap)[0] / 1000, 2)}

    def latchup_problems(self, kit, ap, lu_margin: int) -> list:
        lim = latchup_limit(kit, ap.kind, lu_margin)
        d, who = latchup_worst(kit, ap)
        if d <= lim:
            return []
        rid = LU_RULE[ap.kind]
        return [f"{ap.name}: Activ of {who} lies {d / 1000:.2f} um from the nearest "
                f"{'n-tie' if ap.kind == 'pmos' else 'p-tie'} ({rid} = {kit.rule(rid):g} um, "
                f"kept {lu_margin / 1000:g} um below)"]


KIND = MosKind()


# ------------------------------------------------------------------ the array plan
def stripes(pl: PlacedLeaf) -> list:
    """[(rect, net)] of a placed MOS leaf's source/drain stripes, stage coordinates."""
    return [(pl.at(r), pl.dev.d if role == "d" else pl.dev.s) for r, role in pl.geom.stripes]


def pads(pl: PlacedLeaf) -> list:
    """The placed leaf's gate-contact Metal1, stage coordinates."""
    return [pl.at(r) for r in pl.geom.pads]


def activ(pl: PlacedLeaf) -> tuple:
    return pl.at(pl.geom.activ)


def _row_geom(R, types, n_sd: int, n_g: int) -> dict:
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
    ext = up(max(0, need - avail))
    sd_y0 = s0 - ext + margin if ext else snap(s0 + margin + (avail - need) / 2)
    sd_ys = [sd_y0 + i * R.track_pitch for i in range(n_sd)]
    g_y0 = up(pad_top + R.via // 2 + R.v1_m1_end + 60)
    g_ys = [g_y0 + i * R.track_pitch for i in range(n_g)]
    stub_top = g_ys[-1] + R.via // 2 + R.v1_m1_end
    return {"s0": s0, "ext": ext, "sd_ys": sd_ys, "g_ys": g_ys,
            "lo": min(bottom, s0 - ext), "hi": max(top, stub_top, g_ys[-1] + R.track_w // 2),
            "hy": max(g.acy - g.activ[1] for g in types)}


def _plan_mos(kit, R, design, arr, geoms: dict, bus_side: str, taps: tuple) -> ArrayPlan:
    """The MOS array plan with the given tap gaps (see :meth:`MosKind.plan_array`)."""
    mt = facts(kit)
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
    py = up(gc["hi"] - gc["lo"] + R.row_gap)
    # columns: core Activ width sets the pitch; ring columns hold one-finger dummies
    aw = {cls: max(g.activ[2] - g.activ[0] for lf, _, g in cells if cclass(lf.col) == cls)
          for cls in sorted({cclass(c) for c in range(ncol)})}
    px = up(aw["c"] + R.gap_x)
    tap = 2 * R.ring_gap                    # a tap row/column adds this much (ring spacing)
    # Activ centres (nm, relative; shifted below)
    y_ac, x_ac = {}, {}
    for i in range(crow):
        y_ac[r0 + i] = i * py + tap * sum(1 for g in tap_rows if g <= i)
    for j in range(ccol):
        x_ac[c0 + j] = j * px + tap * sum(1 for g in tap_cols if g <= j)
    if ring:
        gb, gt = geo["b"], geo["t"]
        off = up(max(py - gc["hy"] + max(gb["hy"], gt["hy"]),
                     gb["hi"] + R.row_gap - gc["lo"], gc["hi"] + R.row_gap - gt["lo"]))
        y_ac[0] = y_ac[1] - off
        y_ac[nrow - 1] = y_ac[nrow - 2] + off
        offx = up(aw["c"] / 2 + R.gap_x + aw["e"] / 2)
        x_ac[0] = x_ac[1] - offx
        x_ac[ncol - 1] = x_ac[ncol - 2] + offx
        lo_y = dn(y_ac[0] + gb["lo"] - R.row_gap / 2)
        hi_y = up(y_ac[nrow - 1] + gt["hi"] + R.row_gap / 2)
        lo_x = dn(x_ac[0] - (aw["e"] + R.gap_x) / 2)
        hi_x = up(x_ac[ncol - 1] + (aw["e"] + R.gap_x) / 2)
    else:
        lo_y, hi_y = dn(gc["lo"] - R.row_gap / 2), up(y_ac[nrow - 1] + gc["hi"] + R.row_gap / 2)
        lo_x, hi_x = dn(-(aw["c"] + R.gap_x) / 2), up(x_ac[ncol - 1] + (aw["c"] + R.gap_x) / 2)
    ring_pad = R.ring_gap + mt.ring_half
    well = mt.well_grow[arr.kind]
    outer = max(ring_pad + mt.ring_half + 300, ring_pad + well)   # core box to array box
    dx, dy = outer - lo_x, outer - lo_y
    core = (lo_x + dx, lo_y + dy, hi_x + dx, hi_y + dy)
    ap = ArrayPlan(name=arr.name, kind=arr.kind, arr=arr, body=arr.body, px=px, py=py,
                   width=core[2] + outer, height=core[3] + outer, bus_side=bus_side)
    ap.ring = grow(core, R.ring_gap)
    ap.ring_proc = f"{mt.ns}::{mt.ring_proc[arr.kind]}"
    ap.tgo = grow(ap.ring, mt.ring_half + 300)
    ap.hints = [(mt.tgo_hint, ap.tgo)]
    ap.well = grow(ap.ring, well) if well else None
    ap.tap_gaps = (tap_rows, tap_cols)
    # tap rows/columns: centred in the widened gap, ring centreline to ring centreline
    for g in tap_rows:
        ra, rb = r0 + g - 1, r0 + g
        y = snap((y_ac[ra] + gc["hi"] + y_ac[rb] + gc["lo"]) / 2) + dy
        ap.taps.append(("h", y, ap.ring[0], ap.ring[2]))
    for g in tap_cols:
        ca, cb = c0 + g - 1, c0 + g
        x = snap((x_ac[ca] + x_ac[cb]) / 2) + dx
        ap.taps.append(("v", x, ap.ring[1], ap.ring[3]))
    # leaves
    for lf, dev, g in cells:
        cx = x_ac[lf.col] + dx
        cy = y_ac[lf.row] + dy
        ap.leaves.append(PlacedLeaf(arr.name, dev, lf.unit, lf.row, lf.col, g,
                                    snap(cx - g.acx), snap(cy - g.acy)))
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
            for rect, net in stripes(pl):
                if ext:
                    ap.m1.append(((rect[0], base + s0 - ext, rect[2], rect[1] + 10), net))
                x = (rect[0] + rect[2]) // 2
                ap.vias.append(Via("via1", x, ymap[net], net))
                xs[net].append(x)
            for pad in pads(pl):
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


# ------------------------------------------------------------------ ties and latch-up
def tie_rects(kit, ap: ArrayPlan) -> list:
    """The body-tie diffusion of an array (nm): the four ring sides and every tap
    row/column, as drawn (centreline +- the ring half width, ends overlapping)."""
    h = facts(kit).ring_half
    out = []
    if ap.ring is not None:
        x0, y0, x1, y1 = ap.ring
        out += [(x0 - h, y0 - h, x1 + h, y0 + h), (x0 - h, y1 - h, x1 + h, y1 + h),
                (x0 - h, y0 - h, x0 + h, y1 + h), (x1 - h, y0 - h, x1 + h, y1 + h)]
    for o, c, a, b in ap.taps:
        out.append((a - h, c - h, b + h, c + h) if o == "h" else (c - h, a - h, c + h, b + h))
    return out


def latchup_limit(kit, kind: str, lu_margin: int) -> int:
    """nm: the kit's latch-up distance for ``kind``'s Activ, less ``lu_margin`` (nm)."""
    return rule_nm(kit, LU_RULE[kind]) - lu_margin


def latchup_worst(kit, ap: ArrayPlan) -> tuple:
    """(nm, leaf name): the largest distance from any point of the array's Activ to its
    nearest body tie (ring or tap row/column), and the leaf where it occurs."""
    leaves = list(ap.leaves)
    d, i = farthest_from_taps([activ(lf) for lf in leaves], tie_rects(kit, ap), step=250)
    return d, (leaves[i].name if i >= 0 else "")


def tap_tcl(kit, ap: ArrayPlan) -> list:
    """Tcl painting the array's tap rows/columns the way the kit's ring proc paints one
    ring side: Metal1 and a contact strip on the centreline, diffusion +- the ring half
    width. Contact strips stop ``tap_cont_clear`` short of every crossing tie (ring sides
    and other taps) so the contact cuts of the two never come closer than Cnt.b."""
    mt = facts(kit)
    ctype, dtype = mt.tap_types[ap.kind]
    h, m, c, clr = mt.ring_half, mt.tap_m1_half, mt.tap_cont_half, mt.tap_cont_clear
    out = []
    for o, pos, a, b in ap.taps:          # a, b: the ring sides' centrelines
        cuts = sorted({a, b} | {t[1] for t in ap.taps if t[0] != o and a < t[1] < b})
        segs = [(p + clr, q - clr) for p, q in zip(cuts, cuts[1:]) if q - p > 2 * clr + 2 * c]

        def rect(u0, u1, half):
            return (u0, pos - half, u1, pos + half) if o == "h" else (pos - half, u0, pos + half, u1)

        out += [box_tcl(rect(a - m, b + m, m)), "paint m1"]
        out += [x for u0, u1 in segs for x in (box_tcl(rect(u0, u1, c)), f"paint {ctype}")]
        out += [box_tcl(rect(a - h, b + h, h)), f"paint {dtype}"]
    return out
