"""Common-centroid tiling of matched groups into 2-D arrays of unit leaves, with a ring of
dummy leaves. Pure Python: no tool, no kit files.

Each matched group (``design.groups``) becomes one array of ``rows x cols`` cells. Every
cell holds one unit leaf. Cells are paired with their point reflection through the array
centre and each pair goes to one device, so every device's centroid is the array centre.
A device with an odd unit count takes the centre cell; at most one device per group may
have an odd count (a group that cannot be centred raises :class:`TilerError`). Cells left
over when the unit count does not fill a rectangle are filled with dummy pairs (or the
centre) under the same rule. A ring of dummy leaves closes every open side.

A group holds one device kind: ``nmos``, ``pmos``, ``res`` (rppd) or ``cap`` (cap_cmim).

- MOS: a leaf is one unit (``nf`` fingers); the array is 2-D with a lean dummy ring (below).
- cap: a leaf is one unit plate (a device of ``units`` plates has ``units`` leaves); the
  array is 2-D, the same point-symmetric assignment as MOS, with a ring of whole dummy
  plates.
- res: a resistor array is one row of parallel strips and a leaf is one series segment
  (leaf ``unit`` ``k`` of a device is segment ``k`` of ``Res.segments()``); the segments are
  placed common-centroid along the row (``ABBA`` for 2 + 2) with one whole dummy strip at
  each end. All devices of a res group share one substrate net ``b``.

Dummies are biased from their own well: every terminal of a dummy sits on its group's
body/tie net (``GroupArray.body``): a MOS dummy has d = g = s = b = the well or substrate
net of the group's devices (for an NMOS group the substrate rail ``supply.neg``; for a
PMOS group the n-well's net, ``supply.pos`` or, for a device whose body is tied to its
source, that source net), so no dummy junction is forward-biased; a res dummy has
p = n = b = the devices' substrate net; a cap dummy has both plates on ``supply.neg``.
:func:`dummy_bias_problems` lists every dummy that breaks this. Dummies are
:class:`~lithe_tiler.design.Dev` / ``Res`` / ``Cap`` objects of the template's kind
(``units=1``, ``dummy=True``), so ``render_cell(design, style, placement.dummies)`` lists
them.

MOS dummy sizes (lean ring, :func:`dummy_for`). A dummy only has to give the outermost matched
leaves the neighbourhood an inner leaf has; it does not have to be a whole leaf:

- left/right ring columns: ONE finger of the template's ``w`` and ``l``. Along the channel
  length the edge finger of an outer leaf then sees what an inner one sees, a gate of the
  same length behind a source/drain of the same width, on an Activ at the same gap (the
  generator places that finger at the inter-leaf Activ gap). Further fingers would sit
  beyond the reach of those proximity effects (poly etch loading, STI stress on the near
  diffusion edge) and only cost width.
- top/bottom ring rows: the template's finger count and ``l`` at a reduced width
  ``min(w, EDGE_ROW_W)``. Along the width the outer row sees poly line-ends at the same
  pitch and a facing Activ edge at the same distance as between two inner rows (the
  generator aligns the dummy's facing Activ edge where a full leaf's would be); the far
  part of a full-width dummy would only cost height.
- corners: one finger at the reduced width.
- fill dummies inside the core stay whole template leaves (they take a leaf's place).

The template is the group's most numerous device. Passive dummies are whole template
leaves (w x l um). All dummy terminals are tied to the group's body/tie net: "a dummy on
every open side, dummy gates tied off".

Latch-up taps (rows/columns of substrate or well ties inside an array) are a physical
decision taken by the layout generator, always between whole leaf rows/columns and
mirror-symmetric (:func:`symmetric_gaps`), so neither the grid-unit nor the physical
centroid moves; :func:`farthest_from_taps` measures the tie distance they guarantee.

Grid coordinates: ``row`` counts up from the bottom dummy row (row 0; a res row has only
row 0), ``col`` from the left dummy column (col 0). Positions ``x, y`` are cell centres in
um, ``col * pitch_x`` and ``row * pitch_y`` from the centre of the lower-left (dummy) cell.
"""
from __future__ import annotations

import math
from collections import Counter
from dataclasses import dataclass, field, replace
from fractions import Fraction

from ..design import Design, Dev
from ..kinds.base import kind as kind_of, kinds
from ..kinds.cmim import CAP_GAP  # noqa: F401 (re-exported)
from ..kinds.mos import EDGE_ROW_W  # noqa: F401 (re-exported)
from ..kinds.rppd import RES_GAP_X, RES_HEAD_Y  # noqa: F401 (re-exported)
from .geom import farthest_from_taps, symmetric_gaps  # noqa: F401 (re-exported)


class TilerError(ValueError):
    """A group cannot be tiled as a common-centroid array."""


DUMMY = "~dummy"          # grid marker of a dummy cell (not a legal device name)


@dataclass(frozen=True)
class Leaf:
    """One placed unit leaf. ``device`` is the device name (a dummy's Dev name for dummies);
    ``unit`` is the unit index within the device (0 for dummies); x, y in um."""
    device: str
    unit: int
    row: int
    col: int
    x: float
    y: float
    dummy: bool = False


@dataclass
class GroupArray:
    """One tiled group. ``grid[row][col]`` names the device in each cell (ring included).

    ``rows``/``cols`` count the whole array with its dummy ring; ``core`` is the
    (row0, col0, rows, cols) window holding the group's own leaves (and fill dummies).
    ``body`` is the net every dummy terminal sits on (MOS: the group's well or substrate
    net; res: the devices' substrate net ``b``; cap: the design's ``supply.neg``);
    ``wells`` the nets the group's own devices put their body on, read from the devices
    themselves (MOS, res: each device's ``b``; cap: ``supply.neg``), against which
    :func:`dummy_bias_problems` holds ``body``;
    ``supply`` is the design's rail of the kind (PMOS ``supply.pos``, else ``supply.neg``).
    ``pitch_x``/``pitch_y`` in um.
    """
    name: str
    kind: str
    devices: list            # device names in the group, in design order
    grid: list               # [row][col] -> device name (dummy cells: their Dev name)
    core: tuple              # (row0, col0, rows, cols)
    leaves: list             # [Leaf]
    dummies: tuple           # (Dev | Res | Cap, ...) in leaf order
    body: str                # body/tie net of every dummy terminal
    wells: tuple             # body nets of the group's own devices (sorted)
    supply: str              # the design's rail of this kind
    pitch_x: float = 1.0
    pitch_y: float = 1.0

    @property
    def rows(self) -> int:
        return len(self.grid)

    @property
    def cols(self) -> int:
        return len(self.grid[0]) if self.grid else 0

    def centroid(self, device: str) -> tuple:
        """(row, col) centroid of a device's leaves, exact (Fractions of a grid step)."""
        cells = [(lf.row, lf.col) for lf in self.leaves if lf.device == device]
        if not cells:
            raise KeyError(f"{self.name}: no leaf of {device}")
        n = len(cells)
        return (Fraction(sum(r for r, _ in cells), n), Fraction(sum(c for _, c in cells), n))

    @property
    def centre(self) -> tuple:
        """(row, col) of the array centre, exact; the same for the core and the ring."""
        return (Fraction(self.rows - 1, 2), Fraction(self.cols - 1, 2))

    def pattern(self) -> str:
        """The grid as text, top row first: one letter per device (in group order, A, B,
        ...), ``d`` for a dummy."""
        letters = {d: chr(ord("A") + i) for i, d in enumerate(self.devices)}
        return "\n".join("".join(letters.get(c, "d") for c in row) for row in reversed(self.grid))

    def with_pitch(self, pitch_x: float, pitch_y: float) -> "GroupArray":
        """A copy whose leaf positions use the given cell pitch (um)."""
        leaves = [replace(lf, x=round(lf.col * pitch_x, 6), y=round(lf.row * pitch_y, 6))
                  for lf in self.leaves]
        return replace(self, leaves=leaves, pitch_x=pitch_x, pitch_y=pitch_y)


@dataclass
class Placement:
    """All tiled groups of a design, plus every dummy leaf (for ``render_cell``)."""
    cell: str
    arrays: dict = field(default_factory=dict)    # group name -> GroupArray

    @property
    def dummies(self) -> tuple:
        return tuple(d for a in self.arrays.values() for d in a.dummies)

    @property
    def leaves(self) -> list:
        return [lf for a in self.arrays.values() for lf in a.leaves]


# ------------------------------------------------------------------ assignment
def _shape_candidates(n: int):
    """(rows, cols, fill) with rows*cols = n + fill, fill < cols (no empty row)."""
    for rows in range(1, n + 1):
        cols = math.ceil(n / rows)
        for c in (cols, cols + 1):
            fill = rows * c - n
            if fill < c:
                yield rows, c, fill


def _odd_check(counts: dict) -> None:
    """Raise TilerError when two or more devices of ``counts`` {device: units} have an odd
    unit count (no point-symmetric assignment then exists)."""
    odd = [d for d, n in counts.items() if n % 2]
    if len(odd) > 1:
        raise TilerError("cannot be centred: " + ", ".join(f"{d} has {counts[d]} units" for d in odd)
                         + " (at most one device of a group may have an odd unit count)")


def choose_shape(counts: dict, pitch_x: float = 1.0, pitch_y: float = 1.0,
                 edge: tuple | None = None) -> tuple:
    """Pick (rows, cols, fill) for a group with unit ``counts`` {device: n}.

    Minimises the ring-included area (um^2 with the given pitches) times an aspect
    penalty, plus a penalty per fill dummy. ``edge`` = (width of a ring column, height of
    a ring row) in um, default one pitch each (whole-leaf dummies). Raises TilerError when
    no shape can be centred (two or more devices with an odd count)."""
    _odd_check(counts)
    odd = [d for d, n in counts.items() if n % 2]
    n = sum(counts.values())
    if n < 1:
        raise TilerError("empty group")
    best = None
    for rows, cols, fill in _shape_candidates(n):
        if fill % 2 and odd:
            continue                       # dummy fill and a device would both need the centre
        ex, ey = edge if edge is not None else (pitch_x, pitch_y)
        w = cols * pitch_x + 2 * ex
        h = rows * pitch_y + 2 * ey
        aspect = max(w / h, h / w)
        cost = w * h * (1.0 + 0.1 * (aspect - 1.0)) * (1.0 + 0.15 * fill)
        key = (round(cost, 9), fill, rows)
        if best is None or key < best[0]:
            best = (key, (rows, cols, fill))
    if best is None:
        raise TilerError(f"no centred shape for {counts}")
    return best[1]


def assign(counts: dict, rows: int, cols: int) -> list:
    """Point-symmetric assignment of devices to a rows x cols core.

    ``counts`` {device: units} must sum to rows*cols (use ``DUMMY`` for fill). Returns
    ``grid[row][col]``. Every cell gets the device of its point reflection; the odd
    device, if any, takes the centre. Pairs are dealt in raster order to the device most
    behind its share, avoiding the device of the left and lower neighbours."""
    total = sum(counts.values())
    if total != rows * cols:
        raise TilerError(f"counts sum to {total}, not {rows}x{cols}")
    odd = [d for d, n in counts.items() if n % 2]
    if len(odd) > 1:
        raise TilerError("cannot be centred: " + ", ".join(f"{d} ({counts[d]})" for d in odd))
    grid = [[None] * cols for _ in range(rows)]
    n_cells = rows * cols
    if n_cells % 2:
        if not odd:
            raise TilerError("odd cell count needs one device with an odd count")
        grid[rows // 2][cols // 2] = odd[0]
    pairs = {d: n // 2 for d, n in counts.items()}
    total_pairs = sum(pairs.values())
    done = Counter()
    order = list(counts)
    for k in range(n_cells // 2):
        r, c = divmod(k, cols)
        rr, cc = rows - 1 - r, cols - 1 - c
        neigh = set()
        for (nr, nc) in ((r, c - 1), (r - 1, c), (rr, cc + 1), (rr + 1, cc), (r, c + 1), (r + 1, c)):
            if 0 <= nr < rows and 0 <= nc < cols and grid[nr][nc] is not None:
                neigh.add(grid[nr][nc])
        best, best_key = None, None
        for i, d in enumerate(order):
            if done[d] >= pairs[d]:
                continue
            deficit = (k + 1) * pairs[d] / total_pairs - done[d]
            key = (d not in neigh, round(deficit, 9), -i)
            if best_key is None or key > best_key:
                best, best_key = d, key
        grid[r][c] = grid[rr][cc] = best
        done[best] += 1
    return grid


# ------------------------------------------------------------------ groups
def estimate_pitch(dev) -> tuple:
    """Kit-free estimate (um) of a leaf cell's pitch ``(x, y)``, used only to choose array
    shapes: the device kind's (:meth:`~lithe_tiler.kinds.base.Kind.estimate_pitch`)."""
    return kind_of(dev.kind).estimate_pitch(dev)


def dummy_for(template: Dev, row: int, col: int, rows: int, cols: int) -> Dev:
    """Size of the dummy at grid cell (row, col) of a ``rows`` x ``cols`` array (ring
    included), by the template's kind (MOS: one finger in the left/right ring columns, width
    ``min(w, EDGE_ROW_W)`` um in the top/bottom ring rows, the whole template leaf elsewhere;
    a passive: the whole template). Name and nets are set by the caller."""
    return kind_of(template.kind).dummy_size(template, row, col, rows, cols)


def tied_dummy(template, name: str, tie: str):
    """A dummy leaf of ``template``'s kind and size (w, l um; nf unchanged) named ``name``
    with every terminal on the net ``tie``: MOS d = g = s = b, res p = n = b, cap p = n.
    ``units=1``, ``dummy=True``."""
    if template.kind not in kinds():
        raise TilerError(f"{name}: no dummy for kind {template.kind!r}")
    return kind_of(template.kind).tied_dummy(template, name, tie)


def dummy_terminals(dev) -> dict:
    """``{terminal: net}`` of a device of any kind (MOS d g s b, res p n b, cap p n)."""
    return kind_of(dev.kind).terminals(dev)


def _tie_of(name: str, kind: str, devs: list, supply: dict) -> str:
    """The net every dummy terminal of a ``kind`` group sits on (its body/tie net), by the
    kind: MOS the devices' common body (one well; an NMOS body must be ``supply["neg"]``),
    res the devices' common substrate terminal ``b``, cap ``supply["neg"]``."""
    try:
        return kind_of(kind).tie_net(name, devs, supply)
    except ValueError as e:
        raise TilerError(str(e)) from None


def tile_group(name: str, devs: list, supply: dict, pitch: tuple | None = None) -> GroupArray:
    """Tile one matched group ``devs`` (one kind: nmos, pmos, res or cap) as a
    common-centroid array.

    ``supply`` is the design's {pos, neg} rails; ``pitch`` (um) defaults to the largest
    estimated leaf (:func:`estimate_pitch`). Dummies take the size of the group's most
    numerous device and have every terminal on the group's body/tie net (:func:`_tie_of`).

    - MOS: a 2-D array of leaves ringed by dummies trimmed as :func:`dummy_for` says.
    - cap: a 2-D array of unit plates (a device of ``units`` plates has ``units`` leaves),
      ringed by whole dummy plates with both plates on ``supply["neg"]``.
    - res: one row of parallel strips, a leaf per series segment (a device's leaf ``unit``
      ``k`` is segment ``k`` of :meth:`~lithe_tiler.design.Res.segments`), with one whole
      dummy strip at each end, all its terminals on the devices' common substrate net."""
    if not devs:
        raise TilerError(f"group {name}: no devices")
    kinds_ = {d.kind for d in devs}
    if len(kinds_) != 1 or not kinds_ <= set(kinds()):
        raise TilerError(f"group {name}: one device kind per group ({', '.join(kinds())}), "
                         f"got {sorted(kinds_)}")
    kind = kinds_.pop()
    K = kind_of(kind)
    tie = _tie_of(name, kind, devs, supply)
    wells = K.wells(devs, supply)
    rail = K.rail(kind, supply)
    counts = {d.name: d.units for d in devs}
    template = max(devs, key=lambda d: (d.units, -devs.index(d)))
    if pitch is None:
        est = [estimate_pitch(d) for d in devs]
        pitch = (max(p[0] for p in est), max(p[1] for p in est))
    try:
        if K.form == "row":
            _odd_check(counts)
            rows, cols, fill = 1, sum(counts.values()), 0
            kr, kc = 0, 1                      # dummy strips at the two ends only
        else:
            rows, cols, fill = choose_shape(counts, pitch[0], pitch[1], edge=K.edge(template))
            kr, kc = 1, 1
        core_counts = dict(counts)
        if fill:
            core_counts[DUMMY] = fill
        core = assign(core_counts, rows, cols)
    except TilerError as e:
        raise TilerError(f"group {name}: {e}") from None
    R, C = rows + 2 * kr, cols + 2 * kc
    grid = [[DUMMY] * C for _ in range(R)]
    for r in range(rows):
        for c in range(cols):
            grid[r + kr][c + kc] = core[r][c]
    leaves, dummies = [], []
    unit = Counter()
    px, py = pitch
    for r in range(R):
        for c in range(C):
            d = grid[r][c]
            if d == DUMMY:
                size = dummy_for(template, r, c, R, C)
                dv = tied_dummy(size, f"dum_{name}_{len(dummies)}", tie)
                dummies.append(dv)
                grid[r][c] = dv.name
                leaves.append(Leaf(dv.name, 0, r, c, round(c * px, 6), round(r * py, 6), True))
            else:
                leaves.append(Leaf(d, unit[d], r, c, round(c * px, 6), round(r * py, 6), False))
                unit[d] += 1
    return GroupArray(name=name, kind=kind, devices=[d.name for d in devs], grid=grid,
                      core=(kr, kc, rows, cols), leaves=leaves, dummies=tuple(dummies), body=tie,
                      wells=wells, supply=rail, pitch_x=px, pitch_y=py)


def dummy_bias_problems(placement: Placement) -> list:
    """Every dummy of ``placement`` with a terminal off its group's body/tie net
    (``GroupArray.body``: a MOS dummy's d, g, s and b must all be the well or substrate net
    the group's devices sit in; a res dummy's p, n, b the substrate net; a cap dummy's p, n
    ``supply["neg"]``), one message per dummy naming it, the terminals and their nets; and
    every group whose tie net is not the one net its own devices put their body on
    (``GroupArray.wells``, read from the devices, so a wrong tie rule for a whole group is
    seen too), one message per group naming it. Empty list: every dummy is biased from its
    own well."""
    out = []
    for g, a in placement.arrays.items():
        what = kind_of(a.kind).tie_word(a.kind)
        if tuple(a.wells) != (a.body,):
            out.append(f"group {g} ({a.kind}): its {len(a.dummies)} dummies are tied to "
                       f"{a.body}, its devices' {what} net is {' '.join(a.wells) or 'none'}")
        for d in a.dummies:
            off = [f"{t}={net}" for t, net in dummy_terminals(d).items() if net != a.body]
            if off:
                out.append(f"dummy {d.name} ({d.kind}, group {g}): {' '.join(off)} not on its "
                           f"{what} net {a.body}")
    return out


def groups_of(design: Design) -> dict:
    """{group: [Dev]} including each ungrouped device as its own group (named after it)."""
    out = {g: [design.devices[m] for m in members] for g, members in design.groups.items()}
    seen = {m for members in design.groups.values() for m in members}
    for name, dev in design.devices.items():
        if name not in seen and not dev.dummy:
            out[name] = [dev]
    return out


def place_design(design: Design, pitches: dict | None = None) -> Placement:
    """Tile every group of ``design`` (MOS, res and cap groups; every ungrouped device as
    a group of its own). ``pitches`` {group: (px, py)} in um overrides the kit-free
    estimate used to choose shapes; the logical placement (rows, cols, which device in
    which cell, the dummy list) depends only on the design unless it is given. A group
    that cannot be tiled raises :class:`TilerError` naming it."""
    pl = Placement(design.cell)
    for g, devs in groups_of(design).items():
        pl.arrays[g] = tile_group(g, devs, design.supply, (pitches or {}).get(g))
    return pl
