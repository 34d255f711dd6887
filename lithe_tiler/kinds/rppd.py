"""The rppd kind (the kit's p+ poly resistor): a device is ``units`` identical segments in
series, each a strip ``w`` um wide and ``l`` um long (the poly body), between ``p`` and
``n``; ``b`` is the substrate terminal.

- Netlist lines, one per segment: ``X<name>_<k> a b <b> rppd w=<w>u l=<l>u b=0 m=1``
  (ngspice) and ``R<name>_<k> a b <b> rppd w=<w>u l=<l>u m=1 b=0`` (the kit's KLayout LVS).
- Tiler: one row of parallel strips, a leaf per series segment (leaf ``unit`` ``k`` of a
  device is segment ``k`` of :meth:`Res.segments`), placed common-centroid along the row,
  with one whole dummy strip at each end, every dummy terminal on the devices' common
  substrate net.
- Leaf: ``magic::gencell <ns>::rppd ... vias 0 doports 0``, then edited inside the leaf cell:
  a Metal1 pad over each contact head (the contact bar grown by CntB.h1, the generator's
  Metal1 encloses the bar by 0 in y) and ``property MASKHINTS_EXTBLOCK`` (the poly grown by
  Rppd.d; without it the kit's LVS deck sees no resistor). Read back from the GDS as
  :class:`StripGeom`.
- Array plan (:meth:`RppdKind.plan_array`): the strips at a pitch of the poly width plus
  Gat.b (the EXTBlock, SalBlock and pSD of neighbours overlap and merge); segments joined in
  series as a serpentine (segment ``k`` has node ``a`` at its bottom head for even ``k``, at
  its top head for odd ``k``): Metal1 stubs from the heads to horizontal Metal2 tracks in a
  channel above and one below the row (left-edge packing), two cuts per Via1 row; a p-tap
  guard ring (the kit's ring proc) on the substrate net, which the dummy strips' heads reach
  by Metal1 stubs; one Metal2 pin track per terminal net (and one on the ring's top side for
  the substrate net) running from well inside the array to its edge on the bus side.
  :func:`strip_order_problems` holds the drawn strips against the tiler's order.

Lengths in um for devices, nm in plans.
"""
from __future__ import annotations

from dataclasses import dataclass, replace

from ..layout.geom import (ArrayPlan, GRID, LayoutError, LeafSpec, PlacedLeaf, Track, box_tcl,
                           left_edge, rule_nm, shift, snap, um, union, up)
from ..spec import Keys
from .base import (DesignError, Device, Kind, Passive, PassiveKind, g4, kind as kind_of,
                   passive_size, render_line)

RES_HEAD_Y = 2.0          # um: both contact heads of an rppd strip plus their spacing
RES_GAP_X = 1.0           # um: strip-to-strip spacing in a resistor row


@dataclass(frozen=True, kw_only=True)
class Res(Passive):
    """A resistor (``rppd``): ``units`` identical segments in series, each ``w`` x ``l`` um
    (drawn width and length of the poly body), between ``p`` and ``n``; ``b`` is the
    substrate terminal. The segments' inner nodes are ``<name>_s1`` .. ``<name>_s<units-1>``
    (lower case)."""
    b: str

    @property
    def terminals(self) -> tuple:
        return (self.p, self.n, self.b)

    def segments(self) -> list:
        """``[(node_a, node_b), ...]``: the two ends of each series segment, ``p`` first."""
        inner = [f"{self.name.lower()}_s{i}" for i in range(1, self.units)]
        nodes = [self.p] + inner + [self.n]
        return list(zip(nodes[:-1], nodes[1:]))


@dataclass(frozen=True)
class MagicFacts:
    """What drawing an rppd row needs of a kit's Magic generator (names; lengths in nm,
    measured on the generator's output: the leaf is checked against them when it is read
    back, :meth:`RppdKind.read_leaf`)."""
    ns: str                 # Tcl namespace of the device generator
    leaf_params: str        # fixed gencell parameters of one strip
    head_poly: int          # poly head past each end of the body
    cont_from: int          # contact bar: from this far past the body end ...
    cont_to: int            # ... to this far
    m1_inset: int           # the generator's head Metal1 stays this far inside the strip's edge
    sal_x: int              # SalBlock past the poly at the strip's sides
    ring_proc: str          # p-tap guard-ring proc (draws around the box)
    ring_half: int          # half width of the ring's diffusion
    ring_m1_half: int       # half width of the ring's Metal1
    box_margin: int         # ring diffusion to the array box edge


#: per kit: its rppd device (limits: the model's parm file) and its Magic facts
KITS = {
    "ihp-sg13g2": {
        "devices": {
            "res": Device("res", "rppd", l_min=0.5, w_finger_min=0.5, w_finger_max=10.0,
                          v_max=3.6, pins=("p", "n", "b")),
        },
        "magic": MagicFacts(
            ns="sg13g2",
            leaf_params="m 1 nx 1 guard 0 vias 0 doports 0",
            head_poly=430, cont_from=200, cont_to=360, m1_inset=20, sal_x=200,
            ring_proc="subconn_guard_draw", ring_half=150, ring_m1_half=80, box_margin=300),
    },
}

VIA_CUTS = 2     # cuts per Via1 row: the Rc pair's wiring adds +0.64 % to R (one cut: +0.96 %)


def facts(kit) -> MagicFacts:
    """The kit's Magic facts for rppd rows; LayoutError for a kit without them."""
    if kit.name not in KITS or "magic" not in KITS[kit.name] or kit.root is None:
        raise LayoutError(f"no Magic tech for rppd rows of kit {kit.name}")
    return KITS[kit.name]["magic"]


@dataclass
class StripGeom:
    """A characterised rppd leaf (one strip), nm in the leaf's own coordinates.

    ``centre``: the body's centre (PolyRes); ``body``: the PolyRes box (w x l);
    ``poly``: the GatPoly box (body and both heads); ``heads``: {"top" | "bot": (contact
    bar box, head Metal1 pad box)}; ``extent``: union of every shape of the leaf."""
    cell: str
    centre: tuple
    body: tuple
    poly: tuple
    heads: dict
    extent: tuple


def leaf_boxes(kit, w: float, l: float) -> dict:
    """The leaf edits of a w x l um strip (nm, leaf coordinates, the body centred on the
    origin as the generator draws it): {"top" | "bot": head Metal1 pad, "extb": the
    EXTBlock mask hint}. Pad: the contact bar grown by CntB.h1 in y, the generator's Metal1
    width in x; hint: the poly grown by Rppd.d."""
    f = facts(kit)
    hw, hl = snap(w * 500), snap(l * 500)
    enc = rule_nm(kit, "CntB.h1")                   # Metal1 enclosure of a bar contact
    px = hw - f.m1_inset
    top = (-px, hl + f.cont_from - enc, px, hl + f.cont_to + enc)
    bot = (-px, -top[3], px, -top[1])
    d = rule_nm(kit, "Rppd.d")                      # EXTBlock enclosure of the poly
    extb = (-hw - d, -hl - f.head_poly - d, hw + d, hl + f.head_poly + d)
    return {"top": top, "bot": bot, "extb": extb}


def via_row_half(kit, ncut: int = VIA_CUTS) -> int:
    """nm: half the length of a painted Via1 row of ``ncut`` cuts (Magic places the cuts of
    V1.a at V1.b inside it, a grid step from its border)."""
    return (ncut * rule_nm(kit, "V1.a") + (ncut - 1) * rule_nm(kit, "V1.b") + 2 * GRID) // 2


LINE = ("{{ x }}{{ name }} {{ a }} {{ b }} {{ sub }} {{ model }} w={{ w }}u l={{ l }}u "
        "{{ tail }}")


class RppdKind(PassiveKind, Kind):
    names = ("res",)
    kits = KITS
    order = 2

    def tie_word(self, kind: str) -> str:
        return "substrate"
    form = "row"
    element_nodes = {"R": 3}
    probe = "r"
    keys = Keys({"kind": str, "p": str, "n": str, "b": str, "w": float, "l": float, "nf": int,
                 "units": int}, required=("kind", "p", "n", "b", "w", "l"))

    def build(self, name: str, kind: str, d: dict, info: Device) -> Res:
        w, l, units = passive_size(name, kind, d, info)
        if units < 1:
            raise DesignError(f"{name}: units must be >= 1")
        return Res(name=name, kind=kind, p=d["p"], n=d["n"], b=d["b"], w=w, l=l,
                   units=units, model=info.model)

    def terminals(self, dev) -> dict:
        return {"p": dev.p, "n": dev.n, "b": dev.b}

    def lines(self, dev, style: str) -> list:
        x, tail = ("X", "b=0 m=1") if style == "x" else ("R", "m=1 b=0")
        return [render_line(LINE, x=x, name=f"{dev.name}_{i}", a=a, b=b, sub=dev.b,
                            model=dev.model, w=g4(dev.w), l=g4(dev.l), tail=tail)
                for i, (a, b) in enumerate(dev.segments())]

    def estimate_pitch(self, dev) -> tuple:
        """x = w + ``RES_GAP_X`` (strip pitch), y = l + ``RES_HEAD_Y`` (the poly body plus
        its two contact heads)."""
        return (dev.w + RES_GAP_X, dev.l + RES_HEAD_Y)

    def tie_net(self, group: str, devs: list, supply: dict) -> str:
        """The devices' common substrate terminal ``b``."""
        bodies = {d.b for d in devs}
        if len(bodies) != 1:
            raise ValueError(f"group {group}: devices share one substrate net, but bodies "
                             f"are {sorted(bodies)}")
        return bodies.pop()

    def wells(self, devs: list, supply: dict) -> tuple:
        return tuple(sorted({d.b for d in devs}))

    def tied_dummy(self, template, name: str, tie: str):
        return replace(template, name=name, p=tie, n=tie, b=tie, units=1, dummy=True)

    # ---- layout (nm)
    def proto_tcl(self, kit, spec, inst: str) -> list:
        """The strip by the kit's generator, then the leaf edits inside the leaf cell (head
        Metal1 pads, the EXTBlock mask hint, :func:`leaf_boxes`); the cell shown before
        (the window's) is shown again at the end."""
        f = facts(kit)
        b = leaf_boxes(kit, spec.w, spec.l)
        e = b["extb"]
        return [f"magic::gencell {f.ns}::{kit.devices[spec.kind].model} {inst} w {spec.w:g} "
                f"l {spec.l:g} {f.leaf_params}",
                "set rppd_parent [cellname list window]",
                f"load [instance list celldef {inst}]",
                box_tcl(b["top"]), "paint m1", box_tcl(b["bot"]), "paint m1",
                f'property MASKHINTS_EXTBLOCK "{um(e[0])} {um(e[1])} {um(e[2])} {um(e[3])}"',
                "load $rppd_parent", "box values 0 0 0 0"]

    def read_leaf(self, kit, ly, cell, spec, name: str) -> StripGeom:
        """The strip's geometry from the GDS; LayoutError when the generator's output
        differs from the kit's facts (one body, two contact bars, head pads enclosing them
        by CntB.h1, the EXTBlock hint enclosing the poly by Rppd.d)."""
        import klayout.db as kdb
        names = ("GatPoly", "Cont", "Metal1", "PolyRes", "EXTBlock", "SalBlock", "pSD")
        lid = {n: ly.find_layer(*kit.layers[n]) for n in names}

        def boxes(n):
            if lid[n] is None:
                return []
            r = kdb.Region(cell.begin_shapes_rec(lid[n])).merged()
            return sorted(((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
                           for p in r.each()), key=lambda t: (t[1], t[0]))

        got = {n: boxes(n) for n in names}
        if len(got["PolyRes"]) != 1 or len(got["Cont"]) != 2 or len(got["EXTBlock"]) != 1:
            raise LayoutError(f"leaf {name} ({spec}): {len(got['PolyRes'])} body, "
                              f"{len(got['Cont'])} contact bars, {len(got['EXTBlock'])} EXTBlock "
                              f"shapes; expected 1, 2, 1")
        body = got["PolyRes"][0]
        poly = union(got["GatPoly"])
        heads = {}
        enc = rule_nm(kit, "CntB.h1")
        for key, cont in (("bot", got["Cont"][0]), ("top", got["Cont"][1])):
            pads = [m for m in got["Metal1"] if m[0] <= cont[0] and m[2] >= cont[2]
                    and m[1] <= cont[1] - enc and m[3] >= cont[3] + enc]
            if len(pads) != 1:
                raise LayoutError(f"leaf {name}: no head Metal1 pad enclosing the {key} contact "
                                  f"bar by CntB.h1 = {enc} nm")
            heads[key] = (cont, pads[0])
        d = rule_nm(kit, "Rppd.d")
        x = got["EXTBlock"][0]
        if not (x[0] <= poly[0] - d and x[1] <= poly[1] - d and x[2] >= poly[2] + d
                and x[3] >= poly[3] + d):
            raise LayoutError(f"leaf {name}: EXTBlock {x} does not enclose the poly {poly} by "
                              f"Rppd.d = {d} nm")
        centre = ((body[0] + body[2]) // 2, (body[1] + body[3]) // 2)
        ext = union([b for n in names for b in got[n]])
        return StripGeom(name, centre, body, poly, heads, ext)

    def plan_array(self, kit, R, design, arr, geoms: dict, bus_side: str, taps=None,
                   lu_margin=None) -> ArrayPlan:
        """Physical plan of one resistor row (array box at 0, 0): see the module docstring.
        ``taps`` and ``lu_margin`` are not used (the row holds no Activ but its ring)."""
        return _plan_rppd(kit, R, design, arr, geoms, bus_side)

    def array_summary(self, kit, ap) -> dict:
        """Strip count and the channels' Metal2 track counts (above, below the row)."""
        yc = ap.leaves[0].oy + ap.leaves[0].geom.centre[1]
        ring_top = ap.ring[3] if ap.ring else None
        ys = {t.y for t in ap.tracks if t.y != ring_top}
        return {"strips": len(ap.leaves),
                "channel_tracks": [len([y for y in ys if y > yc]), len([y for y in ys if y < yc])]}


KIND = RppdKind()


# ------------------------------------------------------------------ the array plan
def head_nets(dev, unit: int) -> tuple:
    """(top net, bottom net) of segment ``unit`` of ``dev`` in the serpentine: node ``a`` at
    the bottom for an even segment, at the top for an odd one (so every inner node joins
    two top heads or two bottom heads); a dummy has its substrate net on both."""
    if dev.dummy:
        return (dev.b, dev.b)
    a, b = dev.segments()[unit]
    return (b, a) if unit % 2 == 0 else (a, b)


def _nets_of(design) -> set:
    """Every net a device of ``design`` names (an upper bound of a bus's nets)."""
    out = set()
    for d in design.devices.values():
        out |= set(kind_of(d.kind).terminals(d).values())
    return out


def _plan_rppd(kit, R, design, arr, geoms: dict, bus_side: str) -> ArrayPlan:
    """The plan of :meth:`RppdKind.plan_array`; nm, strip centres at y = 0 until the box is
    moved to (0, 0) at the end."""
    f = facts(kit)
    devs = {d.name: d for d in design.devices.values()}
    devs.update({d.name: d for d in arr.dummies})
    leaves = sorted(arr.leaves, key=lambda lf: lf.col)
    if [lf.col for lf in leaves] != list(range(len(leaves))) or any(lf.row for lf in leaves):
        raise LayoutError(f"{arr.name}: an rppd array is one row of consecutive columns")
    specs = {LeafSpec.of(devs[lf.device]) for lf in leaves}
    if len(specs) != 1:
        raise LayoutError(f"{arr.name}: one row holds one strip size, not {sorted(map(str, specs))}")
    g = geoms[specs.pop()]
    cx, cy = g.centre

    def rel(r):                                  # leaf coordinates -> strip-centre coordinates
        return shift(r, -cx, -cy)

    poly = rel(g.poly)
    pad = {k: rel(g.heads[k][1]) for k in ("top", "bot")}
    gat_b = rule_nm(kit, "Gat.b")                # GatPoly space between neighbours' heads
    px = up(poly[2] - poly[0] + gat_b)
    m1_b = rule_nm(kit, "M1.b")                  # Metal1 space
    m2_b = rule_nm(kit, "M2.b")                  # Metal2 space
    v1_b = rule_nm(kit, "V1.b")                  # Via1 space: closer rows of a net merge
    end = R.v1_m1_end                            # V1.c1: metal past a via row's ends
    hx = via_row_half(kit)
    reach = hx + end                             # strip centre to a track's / pad's end
    tw = R.track_w // 2
    lap = 2 * GRID                               # a stub's overlap into the pad it leaves
    patch = max(tw, f.ring_m1_half)              # half height of the body pin's pad on the ring
    # ring sides: SalBlock (sal_x past the poly) keeps Sal.d from the ring's diffusion
    side = up(f.sal_x + rule_nm(kit, "Sal.d") + f.ring_half) + 2 * GRID
    outer = f.ring_half + f.box_margin           # ring centreline to the array box edge
    x0 = outer + side - poly[0]                  # centre of strip 0
    xs = [x0 + i * px for i in range(len(leaves))]
    ring_x = (xs[0] + poly[0] - side, xs[-1] + poly[2] + side)
    width = ring_x[1] + outer
    # the bus's trunks lie within ``band`` of the bus-side edge: pin tracks run through it
    band = (len(_nets_of(design) | {arr.body}) + 1) * R.trunk_pitch + R.trunk_w // 2 + reach

    def pin_span(lo, hi):                        # within the array box
        if bus_side == "R":
            return (max(0, min(lo, width - band)), width)
        return (0, min(width, max(hi, band)))

    strips = []
    for lf, x in zip(leaves, xs):
        dev = devs[lf.device]
        strips.append((lf, dev, x, head_nets(dev, lf.unit)))
    ext = {n for lf, dev, x, _ in strips if not dev.dummy for n in (dev.p, dev.n)}
    ap = ArrayPlan(name=arr.name, kind=arr.kind, arr=arr, body=arr.body, px=px,
                   py=poly[3] - poly[1], width=width, height=0, bus_side=bus_side)
    ap.hints = []
    stub_end = {"top": pad["top"][3], "bot": pad["bot"][1]}
    for ch, sgn in (("top", 1), ("bot", -1)):
        nets = {}
        for lf, dev, x, (tn, bn) in strips:
            if not dev.dummy:
                nets.setdefault(tn if ch == "top" else bn, []).append(x)
        items = []
        for n, px_ in nets.items():
            lo, hi = min(px_) - reach, max(px_) + reach
            if n in ext:
                lo, hi = pin_span(lo, hi)
                items.append((n, px_, lo, hi, "pin"))
            elif len(px_) > 1:
                items.append((n, px_, lo, hi, "local"))
            else:
                raise LayoutError(f"{arr.name}: inner node {n} reaches one head only")
        idx = left_edge([(lo, hi + m2_b) for _, _, lo, hi, _ in items])
        edge = pad[ch][3] if ch == "top" else pad[ch][1]
        y_first = edge + sgn * (m1_b + tw)       # landing pad of track 0 keeps M1.b to the head pad
        for (n, px_, lo, hi, kind), j in zip(items, idx):
            y = y_first + sgn * j * R.track_pitch
            ap.tracks.append(Track(n, y, lo, hi, arr.name, -1 if kind == "pin" else 0, kind, "m2"))
            rows = []
            for x in sorted(px_):
                ya, yb = sorted((edge - sgn * lap, y + sgn * (R.via // 2 + end)))
                ap.m1.append(((x - R.stub_w // 2, ya, x + R.stub_w // 2, yb), n))
                if rows and x - hx - rows[-1][1] < v1_b + 2 * GRID:
                    rows[-1][1] = x + hx
                else:
                    rows.append([x - hx, x + hx])
            for v0, v1 in rows:
                ap.paints.append(("via1", (v0, y - R.via // 2, v1, y + R.via // 2), n))
                ap.m1.append(((v0 - end, y - tw, v1 + end, y + tw), n))
            stub_end[ch] = (max if sgn > 0 else min)(stub_end[ch], y + sgn * (R.via // 2 + end))
    # ring centrelines above/below: Metal1 space from the stubs to the body pin's landing
    # pad on the ring, a track pitch from the outermost channel track (the body pin track)
    ys = {ch: [t.y for t in ap.tracks if (t.y > 0) == (ch == "top")] for ch in ("top", "bot")}
    ring_y1 = up(max([stub_end["top"] + m1_b + patch] + [y + R.track_pitch for y in ys["top"]]))
    ring_y0 = -up(max([-stub_end["bot"] + m1_b + patch] + [-y + R.track_pitch for y in ys["bot"]]))
    ap.ring = (ring_x[0], ring_y0, ring_x[1], ring_y1)
    ap.ring_proc = f"{f.ns}::{f.ring_proc}"
    # dummies: Metal1 from both head pads straight to the ring
    for lf, dev, x, _ in strips:
        if dev.dummy:
            ap.m1.append(((x - R.stub_w // 2, pad["top"][3] - lap, x + R.stub_w // 2, ring_y1),
                          arr.body))
            ap.m1.append(((x - R.stub_w // 2, ring_y0, x + R.stub_w // 2, pad["bot"][1] + lap),
                          arr.body))
    # the substrate net's pin: a Via1 row on the ring's top side near the bus, its track
    # along the side
    vx = ring_x[1] - 2 * reach if bus_side == "R" else ring_x[0] + 2 * reach
    ap.paints.append(("via1", (vx - hx, ring_y1 - R.via // 2, vx + hx, ring_y1 + R.via // 2),
                      arr.body))
    ap.m1.append(((vx - reach, ring_y1 - patch, vx + reach, ring_y1 + patch), arr.body))
    lo, hi = pin_span(vx - reach, vx + reach)
    ap.tracks.append(Track(arr.body, ring_y1, lo, hi, arr.name, -1, "pin", "m2"))
    # leaves, then the box to (0, 0)
    for lf, dev, x, _ in strips:
        ap.leaves.append(PlacedLeaf(arr.name, dev, lf.unit, lf.row, lf.col, g, x - cx, -cy))
    y_lo = ring_y0 - outer
    ap.height = ring_y1 + outer - y_lo
    ap.y = y_lo
    ap.move(0, -y_lo)
    probs = strip_order_problems(ap)          # the plan holds itself to the tiler's order
    if probs:
        raise LayoutError("; ".join(probs))
    return ap


def _touch(a, b) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def strip_order_problems(ap) -> list:
    """The drawn strips of an rppd array plan held against the tiler's assignment
    (``ap.arr.leaves``): strip ``i`` from the left must stand at ``i`` strip pitches
    (``ap.px``, nm) from the first, and the nets its two heads are wired to (head pad ->
    Metal1 stub -> Via1 row -> Metal2 track; a dummy's stubs to the ring) must be the two
    ends of the segment the tiler put in column ``i`` (both the substrate net for a dummy).
    The kit's LVS joins series segments and cannot see which strip belongs to which
    device. Returns one message per problem (empty: the row is as tiled)."""
    out = []
    drawn = sorted(ap.leaves, key=lambda pl: pl.ox + pl.geom.centre[0])
    tiled = sorted(ap.arr.leaves, key=lambda lf: lf.col)
    if len(drawn) != len(tiled):
        return [f"{ap.name}: {len(drawn)} strips drawn, the tiler placed {len(tiled)}"]
    devs = {pl.dev.name: pl.dev for pl in ap.leaves}
    seg = {}                                    # {frozenset of head nets: [(device, unit)]}
    for d in devs.values():
        if not d.dummy:
            for k, (a, b) in enumerate(d.segments()):
                seg.setdefault(frozenset((a, b)), []).append((d.name, k))
    x_first = drawn[0].ox + drawn[0].geom.centre[0]
    vias = [(r, n) for ly, r, n in ap.paints if ly == "via1"]
    for i, (pl, lf) in enumerate(zip(drawn, tiled)):
        xc = pl.ox + pl.geom.centre[0]
        if xc - x_first != i * ap.px:
            out.append(f"{ap.name}: strip {i} stands {(xc - x_first) / 1000:g} um from the "
                       f"first, not {i} x {ap.px / 1000:g} um")
        nets = []
        for key in ("top", "bot"):
            head = pl.at(pl.geom.heads[key][1])
            found = set()
            for r, _ in ap.m1:
                if not _touch(r, head) or (r[0] >= head[0] and r[2] <= head[2]
                                           and r[1] >= head[1] and r[3] <= head[3]):
                    continue
                if ap.ring and (_touch(r, (ap.ring[0], ap.ring[3], ap.ring[2], ap.ring[3]))
                                or _touch(r, (ap.ring[0], ap.ring[1], ap.ring[2], ap.ring[1]))):
                    found.add(ap.body)
                for v, _ in vias:
                    if _touch(v, r):
                        vy = (v[1] + v[3]) // 2
                        found |= {t.net for t in ap.tracks if t.layer == "m2" and t.y == vy
                                  and t.x0 <= v[0] and v[2] <= t.x1}
            nets.append(found)
        if any(len(n) != 1 for n in nets):
            out.append(f"{ap.name}: strip {i} ({pl.name}) heads wired to "
                       f"{[sorted(n) for n in nets]}, not one net each")
            continue
        top, bot = nets[0].pop(), nets[1].pop()
        want_dummy = lf.dummy or devs.get(lf.device, pl.dev).dummy
        if want_dummy:
            if (top, bot) != (ap.body, ap.body):
                out.append(f"{ap.name}: strip {i} is a dummy of the tiler's but is wired to "
                           f"{top} / {bot}")
            continue
        got = seg.get(frozenset((top, bot)), [])
        if (lf.device, lf.unit) not in got:
            what = ", ".join(f"{d} segment {k}" for d, k in got) or "no segment"
            out.append(f"{ap.name}: strip {i} is wired {top} / {bot} ({what}); the tiler put "
                       f"{lf.device} segment {lf.unit} there")
    return out
