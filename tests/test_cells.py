"""The layout test cells, each drawn by the generator and checked on its own
(:func:`lithe_tiler.cellcheck.check_cell`, what ``make cells`` runs): the amplifier's Rc
pair (rppd), its Cc pair (cap_cmim), its CM-sense group with the followers (MOS, rppd and
cap_cmim in one cell) and a small hierarchical cell (the input stage placed as a sub-cell
beside one MOS array). Each: the kit's DRC deck 0 violations (every table, antenna, no
density), the kit's LVS deck "Netlists match" as shipped (the hierarchy compared for the
cell with a sub-cell), Magic extraction with each resistor's R within
``benches.layout.r_extract_rel`` and each capacitor's C within ``c_extract_rel`` of the
schematic's, every group a true common centroid; area, density, centroid error, R, C and
the tools' times printed.

The extraction gate (:func:`lithe_tiler.cellcheck.extract_rc_gate`) is held just past and
just inside each limit, on each side and for each kind, with one device missing while the
rest pass; its worst device does not depend on the order of the devices."""
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

import cleanruns
import faultlib
from lithe_tiler import cellcheck as CC
from lithe_tiler import flow
from lithe_tiler.design import load_design
from lithe_tiler.kinds.cmim import gds_plate_gaps
from lithe_tiler.layout.cells import centroid_errors, generate_layout

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OUT = ROOT / "build" / "tests" / "cells"
CELLS = ("fda_rc_pair", "fda_cc_pair", "fda_cm_sense", "stage_fold")
WORKERS = max(1, min(2, os.cpu_count() or 1))


@pytest.fixture(scope="module")
def checked(kit, spec):
    """{cell: CellCheck}, two cells at a time."""
    with ThreadPoolExecutor(WORKERS) as ex:
        futs = {c: ex.submit(CC.check_cell, kit, spec, CASES / f"{c}.yaml", OUT / c)
                for c in CELLS}
        out = {c: f.result() for c, f in futs.items()}
    for c, r in out.items():                 # the decks' verdicts, for the modules after
        cleanruns.keep("drc", (r.gds, _gate(r, "drc"), None), r.gds)
        cleanruns.keep("lvs", (r.gds, _gate(r, "lvs"), r.lvs), r.gds, r.cdl)
        print(f"{c}: {r.width_um:.2f} x {r.height_um:.2f} um = {r.area_um2:.1f} um2, density "
              f"{r.density:.3f}, centroid error "
              + ", ".join(f"{g} {e:.4f} um" for g, (e, _) in r.centroid.items())
              + f"; times {r.times}")
        for g in r.gates:
            print(f"  {'PASS' if g.ok else 'FAIL'} {g.name}: {g.detail}")
        for d, (a, b) in r.r.items():
            print(f"  R {d}: schematic {a:.2f} Ohm, extracted {b:.2f} Ohm ({100 * (b / a - 1):+.3f} %)")
        for d, (a, b, s) in r.c.items():
            print(f"  C {d}: schematic {a * 1e15:.2f} fF, extracted {b * 1e15:.2f} fF "
                  f"({100 * (b / a - 1):+.3f} %), p net (top plate) to substrate {s * 1e15:.2f} fF")
    return out


def _gate(r, name):
    (g,) = [g for g in r.gates if g.name == name]
    return g


@pytest.mark.parametrize("cell", CELLS)
def test_each_cell_is_drc_clean_and_lvs_matches(checked, cell):
    r = checked[cell]
    drc, lvs = _gate(r, "drc"), _gate(r, "lvs")
    assert drc.ok and drc.data["violations"] == {}, drc.detail
    assert lvs.ok and "Netlists match" in lvs.detail, lvs.detail
    assert r.area_um2 > 0 and 0 < r.density < 1


@pytest.mark.parametrize("cell", [c for c in CELLS if c != "stage_fold"])
def test_extracted_passives_within_their_limits(checked, kit, spec, cell):
    r = checked[cell]
    g = _gate(r, "extract_rc")
    assert g.ok, g.detail
    lay = spec.bench("layout")
    design = load_design(kit, CASES / f"{cell}.yaml")
    rs, cs = CC.probes(design)
    assert sorted(r.r) == sorted(d for d, _, _ in rs) and sorted(r.c) == sorted(d for d, _, _ in cs)
    for d, (a, b) in r.r.items():
        assert abs(b / a - 1) <= float(lay["r_extract_rel"]), d
    for d, (a, b, s) in r.c.items():
        assert abs(b / a - 1) <= float(lay["c_extract_rel"]), d
        assert s > 0, d                               # the p net to substrate, reported apart


@pytest.mark.parametrize("cell", CELLS)
def test_every_group_is_a_true_common_centroid(checked, cell):
    for g, (e, dev) in checked[cell].centroid.items():
        assert e <= 0.005, (g, dev, e)                 # one grid step at most (rounding)


def test_the_sub_cell_is_placed_once_and_not_drawn_again(checked):
    """stage_fold holds the input stage as one instance of its own cell; the parent's
    script draws none of the stage's leaves, and the GDS holds the stage's cell once."""
    ly = kdb.Layout()
    ly.read(str(OUT / "stage_fold" / "stage_fold.gds"))
    top = ly.cell("stage_fold")
    subs = [ly.cell(i.cell_index).name for i in top.each_inst()]
    assert subs.count("input_stage") == 1
    assert sum(1 for c in ly.each_cell() if c.name == "input_stage") == 1
    tcl = (OUT / "stage_fold" / "stage_fold.tcl").read_text()
    assert tcl.count("getcell input_stage child 0 0") == 1

    def made(text):                       # the leaf cells a script generates
        return {ln.split("(")[1].split(")")[0] for ln in text.splitlines()
                if ln.startswith("set leaf(")}

    stage = made((OUT / "stage_fold" / "input_stage" / "input_stage.tcl").read_text())
    assert stage and made(tcl) and not (made(tcl) & stage)
    assert "use input_stage" in (OUT / "stage_fold" / "stage_fold.mag").read_text()


# ------------------------------------------------------------------ the extraction gate
R0, C0 = 8325.42, 2.294e-12


def _g(spec, r=(), c=()):
    return CC.extract_rc_gate(spec, dict(r), dict(c))


def test_extract_rc_gate_just_past_and_just_inside_each_limit(spec):
    lay = spec.bench("layout")
    rt, ct = float(lay["r_extract_rel"]), float(lay["c_extract_rel"])
    for sign in (1, -1):
        assert not _g(spec, r={"RC1": (R0, R0 * (1 + sign * rt * 1.01))}).ok
        assert _g(spec, r={"RC1": (R0, R0 * (1 + sign * rt * 0.99))}).ok
        assert not _g(spec, c={"CC1": (C0, C0 * (1 + sign * ct * 1.01), 1e-14)}).ok
        assert _g(spec, c={"CC1": (C0, C0 * (1 + sign * ct * 0.99), 1e-14)}).ok


def test_extract_rc_gate_one_device_out_of_many(spec):
    lay = spec.bench("layout")
    rt, ct = float(lay["r_extract_rel"]), float(lay["c_extract_rel"])
    good_r = {"RC1": (R0, R0 * 1.002), "RC2": (R0, R0 * 0.998)}
    good_c = {"CC1": (C0, C0 * 1.004, 1e-14), "CC2": (C0, C0 * 1.004, 1e-14)}
    for side in (1, -1):
        g = _g(spec, r=dict(good_r, RAN1=(3e4, 3e4 * (1 + side * 1.2 * rt))), c=good_c)
        assert not g.ok and "RAN1" in g.detail and "RC1" not in g.detail.split(":", 1)[-1].split("worst")[0]
        g = _g(spec, r=good_r, c=dict(good_c, CAN1=(5.9e-13, 5.9e-13 * (1 + side * 1.2 * ct), 3e-15)))
        assert not g.ok and "C of CAN1" in g.detail
    assert _g(spec, r=good_r, c=good_c).ok


def test_extract_rc_gate_worst_device_in_either_order(spec):
    a = ("RC1", (R0, R0 * 1.001))
    b = ("RC2", (R0, R0 * 1.006))
    for order in ((a, b), (b, a)):
        g = _g(spec, r=order)
        assert "R worst RC2 +0.600 %" in g.detail, g.detail
    ca = ("CC1", (C0, C0 * 0.99, 1e-14))
    cb = ("CC2", (C0, C0 * 1.002, 1e-14))
    for order in ((ca, cb), (cb, ca)):
        assert "C worst CC1 -1.000 %" in _g(spec, c=order).detail


def test_centroid_error_worst_device_in_either_order():
    """The centroid error of a group is its worst device's, whatever the leaf order:
    A at (1, 0), B at (1, 1), C at (1, 2.6) um against the array's (1, 0.92) um."""
    from types import SimpleNamespace as NS
    geom = NS(centre=(0, 0))

    def leaf(dev, x, y):
        return NS(dev=NS(name=dev, dummy=False), geom=geom, ox=x, oy=y)

    a = [leaf("A", 0, 0), leaf("A", 2000, 0)]
    b = [leaf("B", 0, 1000), leaf("B", 2000, 1000)]
    c = [leaf("C", 1000, 2600)]
    for leaves in (a + b + c, c + b + a, b + c + a):
        (err, who), = centroid_errors(NS(arrays={"g": NS(kind="cap", leaves=leaves)})).values()
        assert (who, err) == ("C", pytest.approx(1.68, abs=1e-9))


# ------------------------------------------------------------------ a kind's own check
PLATE_FAULTS = faultlib.all_faults(kind="layout", gate="cellcheck.kind_gate")


@pytest.fixture(scope="module")
def cc_views(kit, spec):
    d = load_design(kit, CASES / "fda_cc_pair.yaml")
    return d, generate_layout(kit, d, OUT / "cc_views", float(spec.bench("layout")["lu_margin"]))


def test_the_plate_gap_faults_are_planted():
    assert sorted(f.expect_fail for f in PLATE_FAULTS) == [False, True]


@pytest.mark.parametrize("fault", PLATE_FAULTS, ids=faultlib.ids(PLATE_FAULTS))
def test_plate_gap_is_held_on_the_drawn_cell(kit, cc_views, fault):
    """A plate 0.005 um nearer its neighbour (Metal5 0.595 um, under M5.f) fails the
    cap_cmim kind's check, naming the gap; 0.005 um farther (0.605 um) passes. The kit's
    DRC deck passes the 0.595 um case: it does not flag two wide plates facing each other."""
    d, views = cc_views
    gds = faultlib.plant_layout(kit, fault, views, OUT / fault.name)
    g = CC.kind_gate(kit, gds, d)
    print(f"\n{fault.describe()}\n  {'PASS' if g.ok else 'FAIL'} {g.name}: {g.detail}")
    ly = kdb.Layout()
    ly.read(str(gds))
    gaps = gds_plate_gaps(kit, ly, ly.cell(d.cell))
    assert gaps[0][0] == (595 if fault.expect_fail else 600)
    assert g.ok is (not fault.expect_fail)
    for n in fault.names:
        assert n in g.detail, (n, g.detail)
    if fault.expect_fail:
        assert len(g.data["problems"]) == 1            # one pair, the rest stand apart
        assert flow.drc_gate(kit, gds, OUT / fault.name / "drc").ok


def test_strip_order_is_held_against_the_tiler(kit, spec):
    """The rppd plan holds its drawn strips to the tiler's order (the kit's LVS joins a
    device's series segments and cannot see which strip is whose): a copy of the Rc pair's
    plan with two series links' nets swapped, or one strip moved by one grid step, is found;
    the plan as drawn is not."""
    import copy
    from lithe_tiler.kinds.rppd import strip_order_problems
    d = load_design(kit, CASES / "fda_rc_pair.yaml")
    v = generate_layout(kit, d, OUT / "rc_views", float(spec.bench("layout")["lu_margin"]))
    ap = v.plan.arrays["rcomp"]
    assert strip_order_problems(ap) == []
    swapped = copy.deepcopy(ap)
    links = [t for t in swapped.tracks if t.kind == "local"]
    assert len(links) >= 2 and links[0].net != links[1].net
    links[0].net, links[1].net = links[1].net, links[0].net
    assert strip_order_problems(swapped)
    moved = copy.deepcopy(ap)
    moved.leaves[1].ox += 5
    (msg,) = strip_order_problems(moved)
    assert "strip 1" in msg or "strip" in msg


def test_the_cells_command_stops_on_bad_input(capsys, tmp_path):
    """``cells`` with no design stops with one line (exit 2); ``layout`` takes one name."""
    from lithe_tiler import __main__ as cli
    assert cli.main(["cells"]) == 2
    assert capsys.readouterr().err.strip() == \
        "error: cells: name the design files of the cells to check"
    with pytest.raises(SystemExit) as e:
        cli.main(["layout", "input_stage", "fda", "--out", str(tmp_path / "o")])
    assert e.value.code == 2
    assert "layout takes one name at most, not 2" in capsys.readouterr().err
    assert not (tmp_path / "o").exists()
