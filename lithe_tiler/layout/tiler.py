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
                 ring: int = 1) -> tuple:
    """Pick (rows, cols, fill) for a group with unit ``counts`` {device: n}.

    Minimises the ring-included area (um^2 with the given pitches) times an aspect
    penalty, plus a penalty per fill dummy. Raises TilerError when no shape can be
    centred (two or more devices with an odd count)."""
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
        w = (cols + 2 * ring) * pitch_x
        h = (rows + 2 * ring) * pitch_y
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


def tile_group(name: str, devs: list, supply: dict, pitch: tuple | None = None,
               ring: bool = True) -> GroupArray:
    """Tile one matched group ``devs`` (Dev list, one kind) as a common-centroid array.

    ``supply`` is the design's {pos, neg} rails; ``pitch`` (um) defaults to the largest
    estimated leaf. Dummies take the size of the group's most numerous device."""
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
    if pitch is None:
        est = [estimate_pitch(d) for d in devs]
        pitch = (max(p[0] for p in est), max(p[1] for p in est))
    try:
        rows, cols, fill = choose_shape(counts, pitch[0], pitch[1], ring=1 if ring else 0)
        core_counts = dict(counts)
        if fill:
            core_counts[DUMMY] = fill
        core = assign(core_counts, rows, cols)
    except TilerError as e:
        raise TilerError(f"group {name}: {e}") from None
    template = max(devs, key=lambda d: (d.units, -devs.index(d)))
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
                dv = replace(template, name=f"dum_{name}_{len(dummies)}", d=rail, g=rail, s=rail,
                             b=body, units=1, dummy=True)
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
