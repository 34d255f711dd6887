"""The Magic cell generator on the real kit: it writes the Tcl, the .mag views, the GDS and
the LVS netlist; the GDS holds every leaf where the tiler put it (common centroid measured
from the GDS itself); the layout gate (:func:`lithe_tiler.flow.layout_check_gate`, the
function the sign-off calls) finds every guard ring and every dummy; the dummy-bias gate
(:func:`lithe_tiler.flow.dummy_gate`) passes the drawn placement and fails one dummy
terminal moved off its well; every Activ lies within the kit's latch-up distance (um) of a
body tie (taps inserted mirror-symmetrically where the ring is too far), and a plan with
those taps removed fails that check.

Planted layout faults are the ``layout`` patches under ``tests/faults/`` whose gate is
``layout_check_gate``, each applied to a copy of the generated Magic script and run through
Magic (:func:`lithe_tiler.layout.tcl.run_script`): a guard ring left out (an NMOS and a
PMOS group), one dummy leaf left out (an NMOS and a PMOS group), a ring cut open by one
grid step on one side (an NMOS and a PMOS group). Each fails the gate naming its group and
nothing else; what each removed is measured on the patched GDS. A missing kit fails these
tests with its `nokit` message (the `kit` fixture); a kit without files (``nokit``) is
refused before anything is written."""
import copy
import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

import faultlib
from lithe_tiler import flow
from lithe_tiler.design import load_design
from lithe_tiler.kinds import mos
from lithe_tiler.layout import cells, geom, leaves, routing
from lithe_tiler.layout.tiler import place_design
from lithe_tiler.netlist import render_cell
from lithe_tiler.signoff.layout_check import expected_groups, rings

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tests" / "layout"
STRESS = ROOT / "tests" / "cases" / "tiler_stress.yaml"
LATCHUP = ROOT / "tests" / "cases" / "latchup_wide.yaml"
FAULTS = faultlib.all_faults(kind="layout", gate="flow.layout_check_gate")
TAP = {"nmos": "ptap", "pmos": "ntap in n-well"}


@pytest.fixture(scope="module")
def design(kit):
    return load_design(kit, "input_stage")


@pytest.fixture(scope="module")
def lu_um(spec):
    """The specification's latch-up margin, um (``benches.layout.lu_margin``)."""
    return float(spec.bench("layout")["lu_margin"])


@pytest.fixture(scope="module")
def lu_nm(lu_um):
    return cells.lu_margin_nm(lu_um)


@pytest.fixture(scope="module")
def clean(kit, design, lu_um):
    return cells.generate_layout(kit, design, OUT / "clean", lu_um)


def _gds(path):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(path))
    return ly


def test_generator_writes_every_view(clean, design):
    cell = design.cell
    assert clean.gds_path == (OUT / "clean" / f"{cell}.gds").resolve() and clean.gds_path.is_file()
    assert (OUT / "clean" / f"{cell}.mag").is_file()
    leaf_mags = sorted(p.name for p in (OUT / "clean").glob("sg13_hv_*.mag"))
    assert len(leaf_mags) == len({lf.geom.cell for lf in clean.plan.all_leaves()}) >= 2
    tcl = clean.tcl_path.read_text()
    assert tcl.count("magic::gencell sg13g2::sg13_hv_") == len(leaf_mags)
    assert all("doports 0" in ln for ln in tcl.splitlines() if "magic::gencell" in ln)
    # Magic's w is per finger: the design's w appears as is
    for d in design.devices.values():
        assert f"w {d.w:g} l {d.l:g} nf {d.nf}" in tcl
    assert f'property MASKHINTS_THKOX "' in tcl
    for pin in design.pins:
        assert f"label {pin} c m3" in tcl


def test_cdl_is_the_design_rendered_with_the_tilers_dummies(clean, design):
    from lithe_tiler.signoff.lvs import DUMMY_PREFIX, drop_shorted_devices
    want, n = drop_shorted_devices(render_cell(design, "element", place_design(design).dummies))
    assert clean.cdl_path.read_text() == want == clean.netlist_text
    n_dummy = sum(1 for ln in want.splitlines() if ln.startswith(DUMMY_PREFIX + "Mdum_"))
    assert n_dummy == n == len(clean.placement.dummies) > 0
    assert not any(ln.startswith("Mdum_") for ln in want.splitlines())


def test_area_is_the_gds_bounding_box(clean):
    ly = _gds(clean.gds_path)
    top = ly.top_cell()
    assert top.name == "input_stage"
    b = top.dbbox()
    area = b.width() * b.height()
    assert clean.area_um2 == pytest.approx(area, rel=0.002)
    assert area > 0.0 and clean.width_um * clean.height_um == pytest.approx(area, rel=1e-3)
    # the arrays fit the box: every leaf's Activ lies inside it
    for lf in clean.plan.all_leaves():
        a = mos.activ(lf)
        assert b.left * 1000 <= a[0] and a[2] <= b.right * 1000
        assert b.bottom * 1000 <= a[1] and a[3] <= b.top * 1000
    print(f"\nlayout input_stage: {b.width():.2f} x {b.height():.2f} um = {area:.0f} um2")


def test_every_leaf_is_placed_and_centred_in_the_gds(clean, design):
    """Instances named after their leaves (GDS property 61); per group, each device's
    leaf (Activ) centroid equals the array's centre within one grid step."""
    ly = _gds(clean.gds_path)
    top = ly.top_cell()
    act = ly.find_layer(1, 0)
    centre_of = {}
    for inst in top.each_inst():
        name = inst.property(61)
        box = inst.cell.bbox_per_layer(act).transformed(inst.trans)
        centre_of[name] = ((box.left + box.right) / 2, (box.bottom + box.top) / 2)
    want = {lf.name for lf in clean.plan.all_leaves()}
    assert set(centre_of) == want
    assert len(want) == len(clean.placement.leaves) == sum(
        d.units for d in design.devices.values()) + len(clean.placement.dummies)
    for g, ap in clean.plan.arrays.items():
        pts = [centre_of[lf.name] for lf in ap.leaves]
        cx = sum(p[0] for p in pts) / len(pts)
        cy = sum(p[1] for p in pts) / len(pts)
        for dev in design.groups[g]:
            mine = [centre_of[lf.name] for lf in ap.leaves if lf.dev.name == dev]
            assert len(mine) == design.devices[dev].units
            mx = sum(p[0] for p in mine) / len(mine)
            my = sum(p[1] for p in mine) / len(mine)
            assert abs(mx - cx) <= 5 and abs(my - cy) <= 5, (g, dev, mx - cx, my - cy)


def test_layout_gate_passes_and_finds_every_ring(kit, clean, design):
    g = flow.layout_check_gate(kit, clean.gds_path, design)
    assert g.name == "layout_check" and g.ok is True, g.detail
    assert g.detail == "guard rings present and closed, every dummy drawn"
    assert g.data["problems"] == []
    found = rings(kit, clean.gds_path)
    want = expected_groups(design)
    assert sorted(n for _, n in found["nmos"]) == sorted(n for k, n in want.values() if k == "nmos")
    assert sorted(n for _, n in found["pmos"]) == sorted(n for k, n in want.values() if k == "pmos")
    # one gate per finger: every leaf's fingers, dummies included
    devs = {d.name: d for d in list(design.devices.values()) + list(clean.placement.dummies)}
    fingers = sum(devs[lf.device].nf for lf in clean.placement.leaves)
    assert found["gates"]["nmos"] + found["gates"]["pmos"] == fingers == sum(
        n for _, n in want.values())


def _changed(fault, sign: str) -> list:
    """The lines (without their sign) the patch adds (``sign`` "+") or removes ("-")."""
    body = fault.path.read_text().split("\n+++ ", 1)[1].splitlines()[1:]
    return [ln[1:] for ln in body if ln[:1] == sign]


def _boxes_before(fault, sign: str, word: str) -> list:
    """Rectangles (nm) of the ``box values`` lines added/removed right before a line of the
    same side starting with ``word``."""
    lines = _changed(fault, sign)
    return [tuple(int(round(float(x) * 1000)) for x in a.split()[2:6])
            for a, b in zip(lines, lines[1:]) if a.startswith("box values ") and b.startswith(word)]


def _activ(kit, gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    return kdb.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(*kit.layers["Activ"]))).merged()


def test_every_layout_fault_family_is_planted_on_both_kinds(design):
    kinds = {}
    for f in FAULTS:
        fam = f.name.rsplit("_", 1)[0]
        kinds.setdefault(fam, set()).add(expected_groups(design)[f.names[0]][0])
    assert kinds == {"layout_no_ring": {"nmos", "pmos"}, "layout_no_dummy": {"nmos", "pmos"},
                     "layout_ring_gap": {"nmos", "pmos"}}, kinds


@pytest.mark.parametrize("fault", FAULTS, ids=faultlib.ids(FAULTS))
def test_layout_gate_fails_on_each_planted_fault(kit, clean, design, fault):
    """The gate fails naming the fault's group and nothing else: a ring left out or cut
    open leaves that group without a closed ring (and its gates outside every ring of their
    kind); a dummy left out leaves the group's ring one leaf's gates short. The removed
    piece is measured on the patched GDS against the clean one."""
    import klayout.db as kdb
    assert fault.what == design.cell and fault.expect_fail
    (group,) = fault.names
    kind, n = expected_groups(design)[group]
    gds = faultlib.plant_layout(kit, fault, clean, OUT / fault.name)
    g = flow.layout_check_gate(kit, gds, design)
    print(f"\n{fault.describe()}: {g.detail}")
    assert g.name == "layout_check" and g.ok is False
    problems = g.data["problems"]
    assert problems[0].startswith(f"group {group} ({kind.upper()}, {n} gates): no closed "
                                  f"{TAP[kind]} ring around exactly its gates (rings hold ")
    assert all(p in g.detail for p in problems)
    act, act0 = _activ(kit, gds), _activ(kit, clean.gds_path)
    gates, gates0 = rings(kit, gds)["gates"], rings(kit, clean.gds_path)["gates"]
    if fault.name.startswith("layout_no_dummy_"):
        (name,) = [ln.split()[1] for ln in _changed(fault, "-") if ln.startswith("identify ")]
        leaf = next(lf for lf in clean.plan.all_leaves() if lf.name == name)
        assert leaf.dev.dummy and leaf.group == group
        nf = leaf.dev.nf
        assert len(problems) == 1
        assert f"{n - nf}" in problems[0].split("rings hold")[1]
        assert gates[kind] == gates0[kind] - nf
        box = kdb.Region(kdb.Box(*mos.activ(leaf)))
        assert (act & box).is_empty() and not (act0 & box).is_empty()
        return
    assert problems[1:] == [f"{n} of {gates0[kind]} {kind.upper()} gates lie outside every "
                            f"closed {TAP[kind]} ring"]
    assert gates == gates0                     # every leaf still drawn
    h = mos.facts(kit).ring_half
    if fault.name.startswith("layout_no_ring_"):
        ring = clean.plan.arrays[group].ring
        (x0, y0, x1, y1), = _boxes_before(fault, "-", mos.facts(kit).ns + "::")
        assert (x0, y0, x1, y1) == ring
        for x, y in ((x0, y0), (x0, y1), (x1, y0), (x1, y1)):     # the ring's corners
            corner = kdb.Region(kdb.Box(x - h, y - h, x + h, y + h))
            assert (act & corner).is_empty() and not (act0 & corner).is_empty()
    else:
        (cut,) = _boxes_before(fault, "+", "erase ")
        assert cut[3] - cut[1] == geom.GRID and cut[2] - cut[0] == 2 * h
        window = kdb.Region(kdb.Box(cut[0], cut[1] - 1000, cut[2], cut[3] + 1000))
        assert (act & kdb.Region(kdb.Box(*cut))).is_empty()
        pieces = sorted(((p.bbox().bottom, p.bbox().top) for p in (act & window).each()))
        assert len(pieces) == 2 and pieces[1][0] - pieces[0][1] == geom.GRID    # one grid step
        assert (act0 & window).count() == 1


def test_dummy_gate_passes_the_drawn_placement_and_fails_one_terminal_off_its_well(clean,
                                                                                  design):
    """The dummies the generator drew (its placement) are biased from their own wells;
    one dummy's gate moved to another net (one terminal, the smallest fault) fails the
    gate, naming that dummy and terminal."""
    pl = clean.placement
    g = flow.dummy_gate({design.cell: pl})
    assert g.name == "dummy_bias" and g.ok is True, g.detail
    assert g.detail.startswith(f"{len(pl.dummies)} dummies") and g.data["problems"] == []
    grp, ap = next((k, a) for k, a in pl.arrays.items() if a.kind in ("nmos", "pmos") and a.dummies)
    d0 = ap.dummies[0]
    other = next(n for n in design.pins if n != ap.body)
    moved = copy.copy(pl)
    moved.arrays = dict(pl.arrays, **{grp: replace(ap, dummies=(replace(d0, g=other),)
                                                   + tuple(ap.dummies[1:]))})
    g = flow.dummy_gate({design.cell: moved})
    assert g.ok is False
    assert g.data["problems"] == [f"{design.cell}: dummy {d0.name} ({d0.kind}, group {grp}): "
                                  f"g={other} not on its "
                                  f"{'well' if ap.kind == 'pmos' else 'substrate'} net {ap.body}"]
    assert g.data["problems"][0] in g.detail


def _device_centroids(ap):
    """{device: (x, y)} of the Activ centres (nm) of its leaves, and the array's centre
    (mean over every leaf, dummies included)."""
    pts = {}
    for lf in ap.leaves:
        a = mos.activ(lf)
        pts.setdefault(lf.dev.name if not lf.dev.dummy else "~", []).append(
            ((a[0] + a[2]) / 2, (a[1] + a[3]) / 2))
    every = [p for v in pts.values() for p in v]
    mean = (sum(p[0] for p in every) / len(every), sum(p[1] for p in every) / len(every))
    return {d: (sum(p[0] for p in v) / len(v), sum(p[1] for p in v) / len(v))
            for d, v in pts.items() if d != "~"}, mean


def test_stage_activ_is_within_the_latchup_distance_of_a_tie(kit, clean, lu_nm):
    """LU.a (P+ in the n-well to an n-tie) and LU.b (N+ to a p-tie) hold in the plan with
    the spec's latch-up margin to spare, whatever taps the sizes needed; removing any
    inserted taps breaks it for exactly those arrays."""
    assert kit.rule("LU.a") == pytest.approx(20.0) and kit.rule("LU.b") == pytest.approx(20.0)
    assert lu_nm == 500
    assert mos.latchup_limit(kit, "pmos", lu_nm) == 19500 == mos.latchup_limit(kit, "nmos", lu_nm)
    assert routing.latchup_problems(kit, clean.plan, lu_nm) == []
    for g, ap in clean.plan.arrays.items():
        d, who = mos.latchup_worst(kit, ap)
        assert 0 < d <= mos.latchup_limit(kit, ap.kind, lu_nm), (g, d, who)
        if ap.taps:
            bare = copy.copy(ap)
            bare.taps = []
            probs = routing.latchup_problems(kit, bare, lu_nm)
            assert len(probs) == 1 and probs[0].startswith(f"{g}: ")
            assert mos.LU_RULE[ap.kind] in probs[0]
    # the check's own edge, array by array: a margin that leaves the array's farthest Activ
    # at the limit passes, one nm more fails that array (and says the margin it kept)
    for g, ap in clean.plan.arrays.items():
        d, _ = mos.latchup_worst(kit, ap)
        at = math.floor(geom.rule_nm(kit, mos.LU_RULE[ap.kind]) - d)
        assert routing.latchup_problems(kit, ap, at) == [], g
        past = routing.latchup_problems(kit, ap, at + 1)
        assert len(past) == 1 and past[0].startswith(f"{g}: "), past
        assert past[0].endswith(f"kept {(at + 1) / 1000:g} um below)"), past


@pytest.fixture(scope="module")
def latchup(kit, lu_um):
    return cells.generate_layout(kit, load_design(kit, LATCHUP), OUT / "latchup", lu_um)


def test_taps_are_inserted_mirror_symmetric_and_needed(kit, latchup, lu_nm):
    """The planted large arrays get tap columns (PMOS: n-taps, LU.a; NMOS: p-taps, LU.b),
    placed between whole leaf columns, mirror-symmetric about the array centre, so every
    device's centroid stays the centre; the same plan without them fails the check."""
    plan = latchup.plan
    assert {ap.kind for ap in plan.arrays.values()} == {"nmos", "pmos"}
    assert routing.latchup_problems(kit, plan, lu_nm) == []
    for g, ap in plan.arrays.items():
        assert ap.taps, g
        cents, (cx, cy) = _device_centroids(ap)
        for dev, (x, y) in cents.items():
            assert abs(x - cx) <= 5 and abs(y - cy) <= 5, (g, dev, x - cx, y - cy)
        xs = sorted(c for o, c, _, _ in ap.taps if o == "v")
        ys = sorted(c for o, c, _, _ in ap.taps if o == "h")
        assert len(xs) == len(ap.tap_gaps[1]) and len(ys) == len(ap.tap_gaps[0])
        assert all(abs(a + b - 2 * cx) <= 10 for a, b in zip(xs, reversed(xs)))
        assert all(abs(a + b - 2 * cy) <= 10 for a, b in zip(ys, reversed(ys)))
        # no tap cuts through a leaf: each lies in a gap between leaf columns/rows
        for o, c, _, _ in ap.taps:
            for lf in ap.leaves:
                a = mos.activ(lf)
                lo, hi = (a[0], a[2]) if o == "v" else (a[1], a[3])
                assert not lo - 150 < c < hi + 150, (g, o, c, lf.name)
        bare = copy.copy(ap)
        bare.taps = []
        probs = routing.latchup_problems(kit, bare, lu_nm)
        assert len(probs) == 1 and mos.LU_RULE[ap.kind] in probs[0] and probs[0].startswith(g)
        assert mos.latchup_worst(kit, bare)[0] > mos.latchup_limit(kit, ap.kind, lu_nm)
    # the tap lines are drawn: a tie contact strip per tap line in the generated script
    tcl = latchup.tcl_path.read_text()
    n_lines = sum(len(ap.taps) for ap in plan.arrays.values())
    assert tcl.count("paint hvnsd") + tcl.count("paint hvpsd") == n_lines


def test_no_taps_patch_removes_only_the_taps(kit, latchup):
    """The DRC gate's far-past latch-up fault (``drc_lua_no_taps``) takes out every tap
    line and nothing else: on the patched GDS every ring is still closed around exactly its
    group's gates (the layout gate passes, every gate drawn), each ring now with one hole
    where the tap lines split it into several."""
    fault = faultlib.load(faultlib.FAULTS / "drc_lua_no_taps.patch")
    assert fault.what == latchup.cell
    n_lines = sum(len(ap.taps) for ap in latchup.plan.arrays.values())
    gds = faultlib.plant_layout(kit, fault, latchup, OUT / fault.name)
    tcl = gds.with_suffix(".tcl").read_text()
    assert tcl.count("paint hvnsd") + tcl.count("paint hvpsd") == 0 < n_lines
    g = flow.layout_check_gate(kit, gds, load_design(kit, LATCHUP))
    assert g.ok is True, g.detail
    found, found0 = rings(kit, gds), rings(kit, latchup.gds_path)
    assert found["gates"] == found0["gates"]
    for kind in ("nmos", "pmos"):
        assert [p.holes() for p, _ in found[kind]] == [1] * len(found0[kind])
        assert sum(p.holes() for p, _ in found0[kind]) == len(found0[kind]) + sum(
            len(ap.taps) for ap in latchup.plan.arrays.values() if ap.kind == kind)


def test_multifinger_narrow_leaves_are_characterised(kit):
    d = load_design(kit, STRESS)
    specs = {geom.LeafSpec.of(x) for x in d.devices.values()}
    geoms = leaves.characterize(kit, specs, OUT / "stress_leaves")
    assert len(geoms) == len(specs) == 3
    for s, g in geoms.items():
        assert len(g.stripes) == s.nf + 1 and len(g.pads) == s.nf
        xs = [(r[0] + r[2]) / 2 for r, _ in g.stripes]
        for k, pad in enumerate(g.pads):              # each gate contact between its S/D pair
            assert xs[k] < (pad[0] + pad[2]) / 2 < xs[k + 1]
        assert (g.activ[3] - g.activ[1]) / 1000 == pytest.approx(s.w, abs=0.011)


def test_kit_without_files_is_refused(design, lu_um):
    """A kit that is not on the machine (``nokit``, no files) stops the generator before it
    writes anything."""
    from fakekit import nokit
    from lithe_tiler.kit import NoKit
    out = OUT / "nokit"
    if out.exists():
        shutil.rmtree(out)
    with pytest.raises(NoKit, match=r"^nokit: nokit \("):
        cells.generate_layout(nokit(), design, out, lu_um)
    assert not out.exists()
