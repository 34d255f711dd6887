"""The tiler (no tools, no kit files): every matched device's centroid is its array's
centre exactly, in grid units; assignments are point-symmetric; a group that cannot be
centred raises; dummies ring every array, are tied off, and reach the netlists."""
import math
from dataclasses import replace
from fractions import Fraction

import pytest

from lithe_tiler.design import Dev, load_design
from lithe_tiler.kit import fake_kit
from lithe_tiler.layout.tiler import (DUMMY, EDGE_ROW_W, TilerError, assign, choose_shape,
                                      dummy_for, farthest_from_taps, place_design,
                                      symmetric_gaps, tile_group)
from lithe_tiler.netlist import render_cell

SUPPLY = {"pos": "vdd", "neg": "vss"}


def _devs(kind, counts, w=2.0, l=1.0, nf=1):
    b = "vss" if kind == "nmos" else "vdd"
    model = "sg13_hv_nmos" if kind == "nmos" else "sg13_hv_pmos"
    return [Dev(n, kind, f"d{n}", f"g{n}", "s", b, w, l, nf, u, model) for n, u in counts.items()]


def _check_array(a, counts):
    """Centroid, symmetry, unit count and dummy-ring facts of one GroupArray."""
    R, C = a.rows, a.cols
    assert a.centre == (Fraction(R - 1, 2), Fraction(C - 1, 2))
    for name, n in counts.items():
        assert sum(1 for lf in a.leaves if lf.device == name) == n
        assert a.centroid(name) == a.centre, (name, a.centroid(name), a.centre, a.pattern())
        assert sorted(lf.unit for lf in a.leaves if lf.device == name) == list(range(n))
    r0, c0, rows, cols = a.core
    for r in range(rows):                      # point symmetry of the core
        for c in range(cols):
            mine, mirror = a.grid[r0 + r][c0 + c], a.grid[r0 + rows - 1 - r][c0 + cols - 1 - c]
            if mine in counts or mirror in counts:
                assert mine == mirror
    ring = [(r, c) for r in range(R) for c in range(C) if r in (0, R - 1) or c in (0, C - 1)]
    assert all(a.grid[r][c].startswith("dum_") for r, c in ring)
    assert len(a.dummies) == sum(1 for lf in a.leaves if lf.dummy) >= len(ring)
    assert len(a.leaves) == R * C
    # physical centroid on a non-square pitch is the centre too
    b = a.with_pitch(2.5, 7.0)
    for name in counts:
        xs = [lf.x for lf in b.leaves if lf.device == name]
        ys = [lf.y for lf in b.leaves if lf.device == name]
        assert sum(xs) / len(xs) == pytest.approx((C - 1) * 2.5 / 2, abs=1e-9)
        assert sum(ys) / len(ys) == pytest.approx((R - 1) * 7.0 / 2, abs=1e-9)


def test_real_design_every_group_is_common_centroid():
    design = load_design(fake_kit())
    pl = place_design(design)
    assert set(pl.arrays) == set(design.groups)
    for g, members in design.groups.items():
        a = pl.arrays[g]
        _check_array(a, {m: design.devices[m].units for m in members})
    n_leaves = sum(d.units for d in design.devices.values())
    assert len(pl.leaves) == n_leaves + len(pl.dummies)


@pytest.mark.parametrize("counts", [
    {"A": 4, "B": 4},                 # a pair: ABBA / BAAB style
    {"A": 11, "B": 10},               # odd count takes the centre
    {"A": 2, "B": 8, "C": 2},         # 2:8:2
    {"A": 1, "B": 8, "C": 2},         # one odd device, three devices
    {"A": 6},                         # a single device
    {"A": 3, "B": 4},                 # 7 units: dummy fill or a 1-row array
    {"A": 16, "B": 16},
    {"A": 5, "B": 2, "C": 2, "D": 4},
])
def test_synthetic_groups_are_centred(counts):
    for kind in ("nmos", "pmos"):
        a = tile_group("g", _devs(kind, counts), SUPPLY)
        _check_array(a, counts)


def test_pair_pattern_alternates():
    a = tile_group("p", _devs("nmos", {"A": 4, "B": 4}), SUPPLY, pitch=(1.0, 1.0))
    r0, c0, rows, cols = a.core
    assert (rows, cols) in ((2, 4), (4, 2))
    core = ["".join(a.grid[r0 + r][c0 + c] for c in range(cols)) for r in range(rows)]
    for row in core:                           # no three in a row of one device
        assert "AAA" not in row and "BBB" not in row
    assert a.centroid("A") == a.centroid("B") == a.centre


@pytest.mark.parametrize("counts", [{"A": 3, "B": 3}, {"A": 1, "B": 1}, {"A": 5, "B": 2, "C": 7}])
def test_group_that_cannot_be_centred_raises(counts):
    with pytest.raises(TilerError, match="cannot be centred") as e:
        tile_group("bad", _devs("nmos", counts), SUPPLY)
    assert "bad" in str(e.value)
    odd = [n for n, u in counts.items() if u % 2]
    assert all(f"{n} has {counts[n]} units" in str(e.value) for n in odd)


def test_assign_rejects_wrong_totals_and_two_odd_counts():
    with pytest.raises(TilerError):
        assign({"A": 3, "B": 4}, 2, 4)
    with pytest.raises(TilerError, match="cannot be centred"):
        assign({"A": 3, "B": 3}, 2, 3)
    grid = assign({"A": 2, "B": 2, DUMMY: 1}, 1, 5)
    assert grid[0][2] == DUMMY and grid[0][0] == grid[0][4] and grid[0][1] == grid[0][3]


def test_shape_minimises_ring_area_and_fill():
    rows, cols, fill = choose_shape({"A": 4, "B": 4}, 1.0, 1.0)
    assert rows * cols - fill == 8 and fill == 0 and {rows, cols} == {2, 4}
    rows, cols, fill = choose_shape({"A": 11, "B": 10}, 1.0, 1.0)
    assert rows * cols == 21 + fill and (rows * cols) % 2 == 1
    # a tall leaf makes a wide array
    rows, cols, fill = choose_shape({"A": 8, "B": 8}, 1.0, 10.0)
    assert cols > rows


def test_mixed_kinds_bodies_and_nmos_body_off_substrate_raise():
    n = _devs("nmos", {"A": 2})
    p = _devs("pmos", {"B": 2})
    with pytest.raises(TilerError, match="one MOS kind"):
        tile_group("mix", n + p, SUPPLY)
    q = [p[0], Dev("C", "pmos", "x", "y", "s", "tail", 2.0, 1.0, 1, 2, "sg13_hv_pmos")]
    with pytest.raises(TilerError, match="bodies"):
        tile_group("wells", q, SUPPLY)
    odd = [Dev("D", "nmos", "x", "y", "s", "tail", 2.0, 1.0, 1, 2, "sg13_hv_nmos")]
    with pytest.raises(TilerError, match="substrate rail"):
        tile_group("sub", odd, SUPPLY)


def test_dummies_are_tied_off_lean_and_in_both_netlists():
    """Ring dummies: one finger of the template's w and l in the side columns, the
    template's fingers at min(w, EDGE_ROW_W) in the top/bottom rows, one narrow finger in
    the corners; core fill dummies are whole leaves. All tied to the rail."""
    design = load_design(fake_kit())
    pl = place_design(design)
    for g, a in pl.arrays.items():
        rail = "vss" if a.kind == "nmos" else "vdd"
        biggest = max((design.devices[m] for m in design.groups[g]), key=lambda d: d.units)
        by_name = {d.name: d for d in a.dummies}
        assert len(by_name) == len(a.dummies)
        for lf in (x for x in a.leaves if x.dummy):
            d = by_name[lf.device]
            assert d.dummy and d.units == 1 and d.kind == a.kind
            assert (d.d, d.g, d.s, d.b) == (rail, rail, rail, a.body)
            side, end = lf.col in (0, a.cols - 1), lf.row in (0, a.rows - 1)
            assert d.l == biggest.l
            assert d.nf == (1 if side else biggest.nf), (g, lf)
            assert d.w == (min(biggest.w, EDGE_ROW_W) if end else biggest.w), (g, lf)
            assert d == replace(dummy_for(biggest, lf.row, lf.col, a.rows, a.cols, True),
                                name=d.name, d=rail, g=rail, s=rail, b=a.body, units=1, dummy=True)
        # the lean ring is smaller than a ring of whole leaves: per array, less dummy gate area
        ring = [by_name[lf.device] for lf in a.leaves
                if lf.dummy and (lf.row in (0, a.rows - 1) or lf.col in (0, a.cols - 1))]
        assert sum(d.w * d.nf * d.l for d in ring) < len(ring) * biggest.w * biggest.nf * biggest.l
    names = [d.name for d in pl.dummies]
    assert len(set(names)) == len(names)
    # LVS netlist: one line per leaf, every dummy by name
    lines = [ln for ln in render_cell(design, "element", pl.dummies).splitlines() if ln.startswith("M")]
    assert len(lines) == len(pl.leaves)
    assert sum(1 for ln in lines if ln.startswith("Mdum_")) == len(pl.dummies)
    # simulation netlist: real leaves one per line; identical tied-off dummies may share a
    # line (m = count), so the m's of the all-on-one-rail lines add up to the dummy count
    lines = [ln.split() for ln in render_cell(design, "x", pl.dummies).splitlines()
             if ln.startswith("X")]
    tied = [f for f in lines if len(set(f[1:5])) == 1]
    assert len(lines) - len(tied) == sum(d.units for d in design.devices.values())
    assert sum(int(next(x for x in f if x.startswith("m="))[2:]) for f in tied) == len(pl.dummies)
    sizes = {(f[5], next(x for x in f if x.startswith("w=")), next(x for x in f if x.startswith("ng=")))
             for f in tied}
    assert sizes == {(d.model, f"w={d.w * d.nf:.4g}u", f"ng={d.nf}") for d in pl.dummies}


def test_dummy_sizes_by_position():
    t = _devs("pmos", {"A": 4}, w=9.0, l=1.0, nf=4)[0]
    def size(d):
        return (d.w, d.l, d.nf)

    assert size(dummy_for(t, 0, 0, 6, 8, True)) == (EDGE_ROW_W, 1.0, 1)     # corner
    assert size(dummy_for(t, 3, 7, 6, 8, True)) == (9.0, 1.0, 1)           # side column
    assert size(dummy_for(t, 5, 3, 6, 8, True)) == (EDGE_ROW_W, 1.0, 4)    # top row
    assert dummy_for(t, 2, 3, 6, 8, True) == t                             # core fill
    assert dummy_for(t, 0, 0, 6, 8, False) == t                            # no ring
    narrow = _devs("nmos", {"A": 2}, w=0.6)[0]
    assert dummy_for(narrow, 0, 1, 3, 3, True).w == 0.6                    # never wider


@pytest.mark.parametrize("n", range(1, 12))
def test_tap_gaps_are_mirror_symmetric_and_spread(n):
    for k in range(0, n + 1):
        gaps = symmetric_gaps(n, k)
        if k > n - 1 or (k % 2 and n % 2):
            assert gaps is None
            continue
        assert gaps is not None and len(gaps) == k == len(set(gaps))
        assert all(1 <= g <= n - 1 for g in gaps)
        assert sorted(n - g for g in gaps) == list(gaps)          # mirror: centroid kept
        if k:                                   # no run of rows longer than an even share + 1
            edges = [0] + list(gaps) + [n]
            assert max(b - a for a, b in zip(edges, edges[1:])) <= -(-n // (k + 1)) + 1
    with pytest.raises(ValueError):
        symmetric_gaps(4, -1)


def test_tie_distance_planted_just_past_the_limit():
    """farthest_from_taps: a 20-unit limit holds for an Activ whose far edge is exactly 20
    from a tap and fails 0.01 past it (the sampler hits corners and edges exactly)."""
    taps = [(0.0, 0.0, 100.0, 0.3)]
    at = [(10.0, 5.0, 90.0, 20.3)]
    past = [(10.0, 5.0, 90.0, 20.31)]
    d, i = farthest_from_taps(at, taps, step=0.25)
    assert d == pytest.approx(20.0, abs=1e-9) and i == 0
    d, _ = farthest_from_taps(past, taps, step=0.25)
    assert d > 20.0
    # a second tap above: the worst point is midway between the two (sampling error
    # below step / sqrt(2))
    d, _ = farthest_from_taps(past, taps + [(0.0, 25.0, 100.0, 25.3)], step=0.25)
    assert (25.0 - 0.3) / 2 - 0.25 / math.sqrt(2) <= d <= (25.0 - 0.3) / 2
    d, i = farthest_from_taps([(0, 0, 1, 1), (200, 0, 201, 1)], [(0, 0, 1, 1)], step=0.25)
    assert i == 1 and d == pytest.approx(200.0)
    assert farthest_from_taps([], taps) == (0.0, -1)
    assert farthest_from_taps(at, [])[0] == math.inf


def test_placement_is_kit_free_and_repeatable():
    design = load_design(fake_kit())
    a, b = place_design(design), place_design(design)
    assert [d.name for d in a.dummies] == [d.name for d in b.dummies]
    assert {g: x.grid for g, x in a.arrays.items()} == {g: x.grid for g, x in b.arrays.items()}
