"""Common-centroid tiling of matched groups into 2-D arrays of unit leaves, with a ring of
dummy leaves. Pure Python: no tool, no kit files.

Each matched group (``design.groups``) becomes one array of ``rows x cols`` cells. Every
cell holds one unit leaf. Cells are paired with their point reflection through the array
centre and each pair goes to one device, so every device's centroid is the array centre.
A device with an odd unit count takes the centre cell; at most one device per group may
have an odd count (a group that cannot be centred raises :class:`TilerError`). Cells left
over when the unit count does not fill a rectangle are filled with dummy pairs (or the
centre) under the same rule. A ring of dummy leaves closes every open side.

Dummies are :class:`~lithe_tiler.design.Dev` objects (``units=1``, ``dummy=True``) with
drain, gate and source on the supply rail of their kind (NMOS ``supply.neg``, PMOS
``supply.pos``) and body on the group's body net, so ``render_cell(design, style,
placement.dummies)`` lists them.

Dummy sizes (lean ring, :func:`dummy_for`). A dummy only has to give the outermost matched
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

The template is the group's most numerous device. All dummy gates, sources and drains are
tied to the rail: "a dummy on every open side, dummy gates tied off".

Latch-up taps (rows/columns of substrate or well ties inside an array) are a physical
decision taken by the layout generator, always between whole leaf rows/columns and
mirror-symmetric (:func:`symmetric_gaps`), so neither the grid-unit nor the physical
centroid moves; :func:`farthest_from_taps` measures the tie distance they guarantee.

Grid coordinates: ``row`` counts up from the bottom dummy row (row 0), ``col`` from the
left dummy column (col 0). Positions ``x, y`` are cell centres in um, ``col * pitch_x`` and
``row * pitch_y`` from the centre of the lower-left (dummy) cell.
"""
from __future__ import annotations

import math
from collections import Counter
from dataclasses import dataclass, field, replace
from fractions import Fraction

from ..design import Design, Dev


class TilerError(ValueError):
    """A group cannot be tiled as a common-centroid array."""


DUMMY = "~dummy"          # grid marker of a dummy cell (not a legal device name)
EDGE_ROW_W = 1.0          # um per finger: width of the top/bottom ring-row dummies (at most w)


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
    ``pitch_x``/``pitch_y`` in um.
    """
    name: str
    kind: str
    devices: list            # device names in the group, in design order
    grid: list               # [row][col] -> device name (dummy cells: their Dev name)
    core: tuple              # (row0, col0, rows, cols)
    leaves: list             # [Leaf]
    dummies: tuple           # (Dev, ...) in leaf order
    body: str
    supply: str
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
    """All tiled groups of a design, plus every dummy Dev (for ``render_cell``)."""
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


def choose_shape(counts: dict, pitch_x: float = 1.0, pitch_y: float = 1.0,
                 ring: int = 1, edge: tuple | None = None) -> tuple:
    """Pick (rows, cols, fill) for a group with unit ``counts`` {device: n}.

    Minimises the ring-included area (um^2 with the given pitches) times an aspect
    penalty, plus a penalty per fill dummy. ``edge`` = (width of a ring column, height of
    a ring row) in um, default one pitch each (whole-leaf dummies). Raises TilerError when
    no shape can be centred (two or more devices with an odd count)."""
    odd = [d for d, n in counts.items() if n % 2]
    if len(odd) > 1:
        raise TilerError("cannot be centred: " + ", ".join(f"{d} has {counts[d]} units" for d in odd)
                         + " (at most one device of a group may have an odd unit count)")
    n = sum(counts.values())
    if n < 1:
        raise TilerError("empty group")
    best = None
    for rows, cols, fill in _shape_candidates(n):
        if fill % 2 and odd:
            continue                       # dummy fill and a device would both need the centre
        ex, ey = edge if edge is not None else (pitch_x, pitch_y)
        w = cols * pitch_x + 2 * ring * ex
        h = rows * pitch_y + 2 * ring * ey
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
def estimate_pitch(dev: Dev) -> tuple:
    """Kit-free estimate of a leaf cell's pitch (um) used only to choose array shapes:
    x ~ fingers x (L + contact pitch), y ~ W + gate-contact and routing channel."""
    return (dev.nf * (dev.l + 0.9) + 0.5, dev.w + 3.0)


def dummy_for(template: Dev, row: int, col: int, rows: int, cols: int, ring: bool) -> Dev:
    """Size of the dummy at grid cell (row, col) of a ``rows`` x ``cols`` array (ring
    included): one finger in the left/right ring columns, width ``min(w, EDGE_ROW_W)`` um
    in the top/bottom ring rows, the whole template leaf elsewhere (core fill). Name and
    nets are set by the caller."""
    if not ring:
        return template
    side = col in (0, cols - 1)
    end = row in (0, rows - 1)
    nf = 1 if side else template.nf
    w = min(template.w, EDGE_ROW_W) if end else template.w
    return replace(template, nf=nf, w=w)


def tile_group(name: str, devs: list, supply: dict, pitch: tuple | None = None,
               ring: bool = True) -> GroupArray:
    """Tile one matched group ``devs`` (Dev list, one kind) as a common-centroid array.

    ``supply`` is the design's {pos, neg} rails; ``pitch`` (um) defaults to the largest
    estimated leaf. Dummies take the size of the group's most numerous device, trimmed in
    the ring as :func:`dummy_for` says."""
    if not devs:
        raise TilerError(f"group {name}: no devices")
    kinds = {d.kind for d in devs}
    if len(kinds) != 1 or not kinds <= {"nmos", "pmos"}:
        raise TilerError(f"group {name}: one MOS kind per group, got {sorted(kinds)}")
    kind = kinds.pop()
    bodies = {d.b for d in devs}
    if len(bodies) != 1:
        raise TilerError(f"group {name}: devices share one well, but bodies are {sorted(bodies)}")
    body = bodies.pop()
    rail = supply["neg"] if kind == "nmos" else supply["pos"]
    if kind == "nmos" and body != supply["neg"]:
        raise TilerError(f"group {name}: NMOS body {body} must be the substrate rail {supply['neg']}")
    counts = {d.name: d.units for d in devs}
    template = max(devs, key=lambda d: (d.units, -devs.index(d)))
    if pitch is None:
        est = [estimate_pitch(d) for d in devs]
        pitch = (max(p[0] for p in est), max(p[1] for p in est))
    edge = (estimate_pitch(replace(template, nf=1))[0],
            estimate_pitch(replace(template, w=min(template.w, EDGE_ROW_W)))[1])
    try:
        rows, cols, fill = choose_shape(counts, pitch[0], pitch[1], ring=1 if ring else 0,
                                        edge=edge)
        core_counts = dict(counts)
        if fill:
            core_counts[DUMMY] = fill
        core = assign(core_counts, rows, cols)
    except TilerError as e:
        raise TilerError(f"group {name}: {e}") from None
    k = 1 if ring else 0
    R, C = rows + 2 * k, cols + 2 * k
    grid = [[DUMMY] * C for _ in range(R)]
    for r in range(rows):
        for c in range(cols):
            grid[r + k][c + k] = core[r][c]
    leaves, dummies = [], []
    unit = Counter()
    px, py = pitch
    for r in range(R):
        for c in range(C):
            d = grid[r][c]
            if d == DUMMY:
                dv = replace(dummy_for(template, r, c, R, C, ring), name=f"dum_{name}_{len(dummies)}",
                             d=rail, g=rail, s=rail, b=body, units=1, dummy=True)
                dummies.append(dv)
                grid[r][c] = dv.name
                leaves.append(Leaf(dv.name, 0, r, c, round(c * px, 6), round(r * py, 6), True))
            else:
                leaves.append(Leaf(d, unit[d], r, c, round(c * px, 6), round(r * py, 6), False))
                unit[d] += 1
    return GroupArray(name=name, kind=kind, devices=[d.name for d in devs], grid=grid,
                      core=(k, k, rows, cols), leaves=leaves, dummies=tuple(dummies), body=body,
                      supply=rail, pitch_x=px, pitch_y=py)


def groups_of(design: Design) -> dict:
    """{group: [Dev]} including each ungrouped device as its own group (named after it)."""
    out = {g: [design.devices[m] for m in members] for g, members in design.groups.items()}
    seen = {m for members in design.groups.values() for m in members}
    for name, dev in design.devices.items():
        if name not in seen and not dev.dummy:
            out[name] = [dev]
    return out


def place_design(design: Design, pitches: dict | None = None, ring: bool = True) -> Placement:
    """Tile every group of ``design``. ``pitches`` {group: (px, py)} in um overrides the
    kit-free estimate used to choose shapes; the logical placement (rows, cols, which
    device in which cell, the dummy list) depends only on the design unless it is given."""
    pl = Placement(design.cell)
    for g, devs in groups_of(design).items():
        pl.arrays[g] = tile_group(g, devs, design.supply, (pitches or {}).get(g), ring)
    return pl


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
