"""The tiler (no tools, no kit files): every matched device's centroid is its array's
centre exactly, in grid units; assignments are point-symmetric; a group that cannot be
centred raises; dummies ring every array, are tied off to their own well (or, for
resistors and MIM plates, their tie net), and reach the netlists. Resistor groups are one
row of strips, capacitor groups a 2-D array of plates."""
import math
from dataclasses import replace
from fractions import Fraction
from pathlib import Path

import pytest

from designcopy import design_copy, set_device
from fakekit import nokit
from lithe_tiler.design import Cap, Dev, Res, load_design
from lithe_tiler.layout.tiler import (DUMMY, EDGE_ROW_W, Placement, TilerError, assign,
                                      choose_shape, dummy_bias_problems, dummy_for,
                                      estimate_pitch, farthest_from_taps, groups_of,
                                      place_design, symmetric_gaps, tied_dummy, tile_group)
from lithe_tiler.netlist import render_cell

SUPPLY = {"pos": "vdd", "neg": "vss"}
CASES = Path(__file__).resolve().parent / "cases"
FDA_LIKE = CASES / "fda_like_groups.yaml"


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
    design = load_design(nokit())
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
    with pytest.raises(TilerError, match="one device kind"):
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
    the corners; core fill dummies are whole leaves. All tied to their own body net, which
    in the input stage is the rail of the kind (wells at vdd, substrate at vss)."""
    design = load_design(nokit())
    pl = place_design(design)
    for g, a in pl.arrays.items():
        rail = "vss" if a.kind == "nmos" else "vdd"
        assert a.body == rail == a.supply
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
            assert d == replace(dummy_for(biggest, lf.row, lf.col, a.rows, a.cols),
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

    assert size(dummy_for(t, 0, 0, 6, 8)) == (EDGE_ROW_W, 1.0, 1)     # corner
    assert size(dummy_for(t, 3, 7, 6, 8)) == (9.0, 1.0, 1)           # side column
    assert size(dummy_for(t, 5, 3, 6, 8)) == (EDGE_ROW_W, 1.0, 4)    # top row
    assert dummy_for(t, 2, 3, 6, 8) == t                             # core fill
    narrow = _devs("nmos", {"A": 2}, w=0.6)[0]
    assert dummy_for(narrow, 0, 1, 3, 3).w == 0.6                    # never wider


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
    design = load_design(nokit())
    a, b = place_design(design), place_design(design)
    assert [d.name for d in a.dummies] == [d.name for d in b.dummies]
    assert {g: x.grid for g, x in a.arrays.items()} == {g: x.grid for g, x in b.arrays.items()}


# ------------------------------------------------------------------ passives, well bias
def _fda_like():
    return load_design(nokit(), FDA_LIKE)


def _res(name, units, b="vss", w=1.0, l=10.0):
    return Res(name=name, kind="res", p=f"p{name}", n=f"n{name}", b=b, w=w, l=l,
               units=units, model="rppd")


def _cap(name, units, w=10.0, l=10.0):
    return Cap(name=name, kind="cap", p=f"p{name}", n=f"n{name}", w=w, l=l, units=units,
               model="cap_cmim")


def _replace_dummy(pl, group, index, **nets):
    """A copy of Placement ``pl`` whose dummy ``index`` of ``group`` has ``nets`` changed
    (a planted fault, in the arrays the check reads)."""
    out = Placement(pl.cell, dict(pl.arrays))
    a = out.arrays[group]
    dums = list(a.dummies)
    dums[index] = replace(dums[index], **nets)
    out.arrays[group] = replace(a, dummies=tuple(dums))
    return out


def test_passive_pitch_estimates_in_um():
    assert estimate_pitch(_res("R", 2, w=1.0, l=15.93)) == pytest.approx((2.0, 17.93), abs=1e-12)
    assert estimate_pitch(_cap("C", 4, w=19.5, l=19.5)) == pytest.approx((20.7, 20.7), abs=1e-12)
    mos = _devs("nmos", {"A": 2}, w=4.0, l=1.0, nf=2)[0]
    assert estimate_pitch(mos) == pytest.approx((2 * (1.0 + 0.9) + 0.5, 7.0), abs=1e-12)


def test_res_group_is_one_row_centred_with_an_end_dummy_each_side():
    design = _fda_like()
    a = place_design(design).arrays["rcomp"]
    assert a.kind == "res" and a.body == "vss"
    assert (a.rows, a.cols) == (1, 6) and a.core == (0, 1, 1, 4)
    assert a.grid == [["dum_rcomp_0", "RA", "RB", "RB", "RA", "dum_rcomp_1"]]
    assert a.pattern() == "dABBAd"
    assert a.centre == (Fraction(0), Fraction(5, 2))
    for name in ("RA", "RB"):
        assert a.centroid(name) == a.centre
        assert sorted(lf.unit for lf in a.leaves if lf.device == name) == [0, 1]
    assert (a.pitch_x, a.pitch_y) == pytest.approx((2.0, 12.0), abs=1e-12)
    xs = {lf.device: [] for lf in a.leaves}
    for lf in a.leaves:
        xs[lf.device].append(lf.x)
    assert sum(xs["RA"]) / 2 == sum(xs["RB"]) / 2 == pytest.approx(2.5 * 2.0, abs=1e-9)
    assert len(a.dummies) == 2 == sum(1 for lf in a.leaves if lf.dummy)
    for d in a.dummies:
        assert isinstance(d, Res) and d.dummy and d.units == 1 and d.nf == 1
        assert (d.w, d.l, d.model) == (1.0, 10.0, "rppd")
        assert (d.p, d.n, d.b) == ("vss", "vss", "vss")
    # three devices (2 + 2 + 1 units): the odd one takes the centre strip
    b = tile_group("r3", [_res("A", 2), _res("B", 2), _res("C", 1)], SUPPLY)
    assert (b.rows, b.cols) == (1, 7) and b.grid[0][3] == "C" and len(b.dummies) == 2
    for name in "ABC":
        assert b.centroid(name) == b.centre == (0, 3)


def test_cap_group_is_a_2d_centred_array_ringed_by_whole_plates():
    design = _fda_like()
    a = place_design(design).arrays["ccomp"]
    assert a.kind == "cap" and a.body == "vss"
    _check_array(a, {"CA": 4, "CB": 4})
    assert (a.rows, a.cols) == (4, 6) and a.core == (1, 1, 2, 4)
    assert (a.pitch_x, a.pitch_y) == pytest.approx((11.2, 11.2), abs=1e-12)
    assert len(a.dummies) == 2 * 6 + 2 * 2 == 16
    for d in a.dummies:
        assert isinstance(d, Cap) and d.dummy and d.units == 1
        assert (d.w, d.l, d.model) == (10.0, 10.0, "cap_cmim")       # whole plates
        assert (d.p, d.n) == ("vss", "vss")
    # fill plates: 3 + 4 plates leave one centre cell or fill; every device still centred
    b = tile_group("c7", [_cap("A", 3), _cap("B", 4)], SUPPLY)
    _check_array(b, {"A": 3, "B": 4})
    assert all(d.w == d.l == 10.0 and (d.p, d.n) == ("vss", "vss") for d in b.dummies)
    with pytest.raises(TilerError, match="group c33: cannot be centred") as e:
        tile_group("c33", [_cap("A", 3), _cap("B", 3)], SUPPLY)
    assert "A has 3 units" in str(e.value) and "B has 3 units" in str(e.value)


def test_every_dummy_is_biased_from_its_own_well():
    """d = g = s = b = the group's body net for every MOS dummy (the follower's well is at
    sp, not vdd), p = n = b = the substrate for resistors, both plates on vss for caps."""
    design = _fda_like()
    pl = place_design(design)
    want = {"npair": "vss", "pfollow": "sp", "rcomp": "vss", "ccomp": "vss", "MT": "vss",
            "MSP": "vdd"}
    assert {g: a.body for g, a in pl.arrays.items()} == want
    assert pl.arrays["pfollow"].supply == "vdd"
    for g, a in pl.arrays.items():
        assert a.dummies
        for d in a.dummies:
            if a.kind in ("nmos", "pmos"):
                nets = (d.d, d.g, d.s, d.b)
            elif a.kind == "res":
                nets = (d.p, d.n, d.b)
            else:
                nets = (d.p, d.n)
            assert d.kind == a.kind and set(nets) == {want[g]}, (g, d)
    assert len(pl.arrays["pfollow"].dummies) == 8               # 1 leaf in a 3 x 3 array
    assert dummy_bias_problems(pl) == []


def test_planted_wrong_well_dummy_is_reported():
    """A PMOS dummy in the sp well with d, g, s on vdd (what tying dummies to the rail
    made: a forward-biased p+/n-well junction) is reported, and so is one terminal alone
    off the well net, and a passive dummy off its tie net; the clean placement is not."""
    pl = place_design(_fda_like())
    assert dummy_bias_problems(pl) == []
    a = pl.arrays["pfollow"]
    d0 = a.dummies[0]
    rail_tied = replace(tied_dummy(d0, d0.name, "vdd"), b="sp")     # the old rule
    bad = _replace_dummy(pl, "pfollow", 0, d=rail_tied.d, g=rail_tied.g, s=rail_tied.s)
    probs = dummy_bias_problems(bad)
    assert probs == [f"dummy {d0.name} (pmos, group pfollow): d=vdd g=vdd s=vdd not on its "
                     "well net sp"]
    # just past the rule: one terminal off the well net
    probs = dummy_bias_problems(_replace_dummy(pl, "pfollow", 3, g="vdd"))
    assert len(probs) == 1 and a.dummies[3].name in probs[0]
    assert " g=vdd " in probs[0] and "d=" not in probs[0] and "well net sp" in probs[0]
    # a dummy whose body is off the group's well
    probs = dummy_bias_problems(_replace_dummy(pl, "pfollow", 7, b="vdd"))
    assert len(probs) == 1 and " b=vdd " in probs[0]
    # passives: a MIM plate off vss, a resistor strip's substrate terminal off vss
    c = pl.arrays["ccomp"].dummies[5]
    assert dummy_bias_problems(_replace_dummy(pl, "ccomp", 5, n="vdd")) == [
        f"dummy {c.name} (cap, group ccomp): n=vdd not on its tie net vss"]
    r = pl.arrays["rcomp"].dummies[1]
    assert dummy_bias_problems(_replace_dummy(pl, "rcomp", 1, p="x", b="vdd")) == [
        f"dummy {r.name} (res, group rcomp): p=x b=vdd not on its substrate net vss"]
    # an NMOS dummy with its drain on vdd
    n = pl.arrays["npair"].dummies[2]
    assert dummy_bias_problems(_replace_dummy(pl, "npair", 2, d="vdd")) == [
        f"dummy {n.name} (nmos, group npair): d=vdd not on its substrate net vss"]


def test_a_group_tied_off_its_devices_well_is_reported():
    """The tie net is held against the wells the group's own devices name (``wells``, read
    from the devices): the follower's dummies all on vdd, with the array's tie net moved to
    vdd as well (what a wrong tie rule makes), are reported by group; so is a tie net that
    is right for the dummies but not for the devices. The clean placement names each
    group's own well."""
    pl = place_design(_fda_like())
    assert {g: a.wells for g, a in pl.arrays.items()} == {
        "npair": ("vss",), "pfollow": ("sp",), "rcomp": ("vss",), "ccomp": ("vss",),
        "MT": ("vss",), "MSP": ("vdd",)}
    a = pl.arrays["pfollow"]
    on_rail = tuple(tied_dummy(d, d.name, "vdd") for d in a.dummies)
    bad = Placement(pl.cell, dict(pl.arrays, pfollow=replace(a, body="vdd", dummies=on_rail)))
    assert dummy_bias_problems(bad) == [
        "group pfollow (pmos): its 8 dummies are tied to vdd, its devices' well net is sp"]
    c = pl.arrays["ccomp"]
    bad = Placement(pl.cell, dict(pl.arrays, ccomp=replace(c, wells=("vdd",))))
    assert dummy_bias_problems(bad) == [
        "group ccomp (cap): its 16 dummies are tied to vss, its devices' tie net is vdd"]


def test_real_fda_groups_tile_or_fail_for_their_known_reason():
    """Every group of designs/fda.yaml tiles, except those that cannot be centred (two or
    more devices with an odd unit count) or whose devices sit in different wells, which
    raise saying so; every dummy of the groups that tile is biased from its own well, and
    the compensation resistors and capacitors are centred."""
    design = load_design(nokit(), "fda")
    expect_fail = {}
    for g, devs in groups_of(design).items():
        odd = [d.name for d in devs if d.units % 2]
        if len({d.b for d in devs if hasattr(d, "b")}) > 1:
            expect_fail[g] = "bodies are"
        elif len(odd) > 1:
            expect_fail[g] = "cannot be centred"
    arrays, failed = {}, {}
    for g, devs in groups_of(design).items():
        try:
            arrays[g] = tile_group(g, devs, design.supply)
        except TilerError as e:
            failed[g] = str(e)
    assert set(failed) == set(expect_fail)
    for g, msg in failed.items():
        assert msg.startswith(f"group {g}: ") and expect_fail[g] in msg, msg
    if failed:
        with pytest.raises(TilerError, match=f"group ({'|'.join(failed)}): "):
            place_design(design)
    else:
        assert {g: a.grid for g, a in place_design(design).arrays.items()} == \
            {g: a.grid for g, a in arrays.items()}
    pl = Placement(design.cell, arrays)
    assert dummy_bias_problems(pl) == []
    for g, a in arrays.items():
        devs = [design.devices[m] for m in a.devices]
        if a.kind == "cap":
            assert a.body == design.supply["neg"] and a.wells == (a.body,)
        else:
            assert {a.body} == {d.b for d in devs} == set(a.wells)
        for m in a.devices:
            assert a.centroid(m) == a.centre, (g, m)
    r = arrays["rcomp"]
    assert r.pattern() == "dABBAd" and len(r.dummies) == 2
    assert {(d.w, d.l, d.p, d.n, d.b) for d in r.dummies} == {(1.0, 15.93, "vss", "vss", "vss")}
    c = arrays["ccomp"]
    _check_array(c, {"CC1": 4, "CC2": 4})
    assert {(d.w, d.l, d.p, d.n) for d in c.dummies} == {(19.5, 19.5, "vss", "vss")}
    assert len(c.dummies) == c.rows * c.cols - 8


def test_netlists_list_passive_dummies_with_every_terminal_on_one_net():
    design = _fda_like()
    pl = place_design(design)
    n_res = len(pl.arrays["rcomp"].dummies)
    n_cap = len(pl.arrays["ccomp"].dummies)
    assert (n_res, n_cap) == (2, 16)
    for style, r, c in (("x", "X", "X"), ("element", "R", "C")):
        lines = [ln.split() for ln in render_cell(design, style, pl.dummies).splitlines()]
        rdum = [f for f in lines if f and f[0].startswith(f"{r}dum_rcomp_")]
        cdum = [f for f in lines if f and f[0].startswith(f"{c}dum_ccomp_")]
        assert len(rdum) == n_res and len(cdum) == n_cap, style
        assert all(f[1:4] == ["vss"] * 3 and f[4] == "rppd" and "w=1u" in f and "l=10u" in f
                   for f in rdum)
        assert all(f[1:3] == ["vss"] * 2 and f[3] == "cap_cmim" and "w=10u" in f and "l=10u" in f
                   for f in cdum)
        # the follower's well dummies: every terminal at sp, never at vdd
        mdum = [f for f in lines if f and f[0][:1] in "XM" and "sg13_hv_pmos" in f
                and len(set(f[1:5])) == 1]
        assert {f[1] for f in mdum} == {"sp", "vdd"}
        m = sum(int(next(x for x in f if x.startswith("m="))[2:]) for f in mdum if f[1] == "sp")
        assert m == len(pl.arrays["pfollow"].dummies) == 8
    el = render_cell(design, "element", pl.dummies).splitlines()
    assert sum(1 for ln in el if ln[:1] in "MRC" and "dum_" in ln) == len(pl.dummies)


def test_res_group_with_two_substrate_nets_raises(tmp_path):
    design = design_copy(nokit(), FDA_LIKE, tmp_path, set_device(name="RB", b="sub2"))
    with pytest.raises(TilerError, match=r"group rcomp: .*substrate.*\['sub2', 'vss'\]"):
        place_design(design)
    with pytest.raises(TilerError, match="cannot be centred"):
        tile_group("r", [_res("A", 1), _res("B", 3)], SUPPLY)
    with pytest.raises(TilerError, match="one device kind"):
        tile_group("rc", [_res("A", 2), _cap("B", 2)], SUPPLY)
    with pytest.raises(TilerError, match="one device kind"):
        tile_group("rm", [_res("A", 2)] + _devs("nmos", {"B": 2}), SUPPLY)


def test_passive_and_well_placement_is_repeatable():
    design = _fda_like()
    a, b = place_design(design), place_design(design)
    assert a.dummies == b.dummies
    assert a.leaves == b.leaves
    assert {g: x.grid for g, x in a.arrays.items()} == {g: x.grid for g, x in b.arrays.items()}
    assert list(a.arrays) == list(b.arrays) == ["npair", "pfollow", "rcomp", "ccomp", "MT", "MSP"]
