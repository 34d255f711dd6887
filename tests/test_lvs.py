"""LVS gate on the real kit deck, judged by :func:`lithe_tiler.flow.lvs_gate`, the function
the sign-off calls: the generated input stage (its sign-off's verdict and run folder,
``build/input_stage/lvs``, of the very layout generated here) and the stress cell pass it
(pins and sizes compared). Planted layout faults are the ``layout`` patches under ``tests/faults/`` whose
gate is ``lvs_gate``, each applied to a copy of the generated Magic script, run through
Magic (:func:`lithe_tiler.layout.tcl.run_script`) and compared with the design's own
netlist: an output shorted to a neighbouring net, a drain opened, one leaf drawn one
drawable step (0.01 um per finger) wider or narrower than the netlist, one pin label
missing; each fails the gate for its own reason, measured on the patched GDS too. The
`.cdl` the project writes passes the kit's `run_lvs.py` run by hand, as a new user would;
the same netlist with the tied-off dummies still in it does not. The LVS-extracted view's
gm gate (:func:`lithe_tiler.flow.lvs_view_gate`) holds gm_tot (S) within the spec's
``benches.gm.lvs_view_tol`` (fraction) of the schematic's and fails just past it on either
side. A missing kit fails these tests with its `nokit` message (the `kit` fixture)."""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

import cleanruns
import faultlib
from lithe_tiler import flow
from lithe_tiler.design import load_design
from lithe_tiler.flow import write_netlists
from lithe_tiler.gm import GmResult
from lithe_tiler.kinds import mos
from lithe_tiler.layout import cells
from lithe_tiler.netlist import render_cell
from lithe_tiler.signoff.layout_check import rings
from lithe_tiler.steps import cell_dir
from lithe_tiler.signoff.lvs import (DUMMY_NOTE, DUMMY_PREFIX, LvsError, drop_shorted_devices,
                                     read_verdict, run_lvs)

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tests" / "lvs"
STRESS = ROOT / "tests" / "cases" / "tiler_stress.yaml"
WORKERS = max(1, min(2, os.cpu_count() or 1))
FAULTS = faultlib.all_faults(kind="layout", gate="flow.lvs_gate")
WIDTH = [f for f in FAULTS if f.name.startswith("lvs_layout_width_")]
MISMATCH = "Netlists don't match"


@pytest.fixture(scope="module")
def design(kit):
    return load_design(kit, "input_stage")


@pytest.fixture(scope="module")
def clean(kit, spec, design):
    """{cell: (Design, CellViews)}: the clean layouts, generated once into
    build/tests/lvs/clean/."""
    stress = load_design(kit, STRESS)
    lu = float(spec.bench("layout")["lu_margin"])
    return {d.cell: (d, cells.generate_layout(kit, d, OUT / "clean" / d.cell, lu))
            for d in (design, stress)}


@pytest.fixture(scope="module")
def signed(signoff_run, clean, design):
    """The input stage's LVS as its sign-off ran it through the same gate: (its gate
    ``lvs``, the LvsResult of its run folder ``build/input_stage/lvs``); the GDS and
    ``.cdl`` generated here are the sign-off's, byte for byte (:func:`cleanruns.signed_lvs`)."""
    _, v = clean[design.cell]
    return cleanruns.signed_lvs(signoff_run, v.gds_path, v.cdl_path)


@pytest.fixture(scope="module")
def runs(kit, clean, design, signed):
    """{variant: (gds, Gate, LvsResult)} for each clean layout (by cell name: the input
    stage's is its sign-off's, :func:`signed`; another's found again when a module before
    ran it, :mod:`cleanruns`) and each planted fault (by fault name, against the clean
    layout's own netlist: a fault changes the layout only); layouts one by one, then the
    gate two at a time."""
    out = {design.cell: (clean[design.cell][1].gds_path, *signed)}
    jobs = {}
    for c, (d, v) in clean.items():
        if c in out:
            continue
        have = cleanruns.known("lvs", v.gds_path, v.cdl_path)
        if have is not None:
            out[c] = have
        else:
            jobs[c] = (d, v.gds_path, v.cdl_path, OUT / "clean" / c / "lvs")
    for f in FAULTS:
        d, v = clean[f.what]
        jobs[f.name] = (d, faultlib.plant_layout(kit, f, v, OUT / f.name), v.cdl_path, OUT / f.name / "lvs")
    with ThreadPoolExecutor(WORKERS) as ex:
        futs = {k: ex.submit(flow.lvs_gate, kit, gds, cdl, run_dir, d)
                for k, (d, gds, cdl, run_dir) in jobs.items()}
        for k, f in futs.items():
            g, r = f.result()
            assert g.name == "lvs", g.name
            out[k] = (jobs[k][1], g, r)
            if k in clean:
                cleanruns.keep("lvs", out[k], jobs[k][1], jobs[k][2])
        return out


def test_clean_stage_passes_the_gate_with_pins_and_sizes(signed, clean, design):
    """The sign-off's gate on the input stage and the run it judged."""
    _, v = clean[design.cell]
    g, r = signed
    print(f"\n{g.detail}")
    assert g.ok is True and g.detail.endswith("Netlists match.")
    assert r.match and r.verdict_line.endswith("Netlists match.")
    assert g.detail.endswith(r.verdict_line)
    d = r.details
    assert d["circuit_match"] is True and not (d["nets"] or d["devices"] or d["devices_param"])
    assert d["layout_pins"] == sorted(design.pins)
    # the .cdl as written leaves the tied-off dummies out (the deck drops them from the
    # layout): the deck read that file itself, no copy
    assert r.netlist == (cell_dir(design.cell) / v.cdl_path.name).resolve()
    assert not (r.log.parent / f"{design.cell}.lvs.cdl").exists()
    assert r.shorted == len(v.placement.dummies) > 0
    assert sum(1 for ln in r.netlist.read_text().splitlines() if ln.startswith("M")) == \
        sum(d.units for d in design.devices.values())
    # sizes reached the comparison: the extracted W of M1 (all units) is the design's
    ext = r.extracted.read_text()
    m1 = design.devices["M1"]
    assert f"W={m1.w_total:g}u" in ext.replace(".0u", "u")


def test_stress_cell_passes_the_gate(runs, clean, design):
    (cell,) = [c for c in clean if c != design.cell]
    _, g, r = runs[cell]
    assert g.ok is True, (g.detail, r.details)


# ------------------------------------------------------------------ planted layout faults
def _changed(fault, sign: str) -> list:
    """The lines (without their sign) the patch adds (``sign`` "+") or removes ("-")."""
    body = fault.path.read_text().split("\n+++ ", 1)[1].splitlines()[1:]
    return [ln[1:] for ln in body if ln[:1] == sign]


def _boxes_before(fault, sign: str, cmd: str) -> list:
    """Rectangles (nm) of the ``box values`` lines added/removed right before ``cmd``."""
    lines = _changed(fault, sign)
    return [tuple(int(round(float(x) * 1000)) for x in a.split()[2:6])
            for a, b in zip(lines, lines[1:]) if a.startswith("box values ") and b == cmd]


def _gds(kit, path):
    """(Layout, top cell, {layer name: merged Region}) of a GDS."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    reg = {}
    for n in ("Activ", "Metal1", "Via1", "Metal2"):
        li = ly.find_layer(*kit.layers[n])
        reg[n] = kdb.Region(top.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()
    return ly, top, reg


def _texts(ly, top) -> set:
    return {sh.text_string for li in ly.layer_indexes()
            for sh in top.shapes(li).each() if sh.is_text()}


def test_every_lvs_layout_fault_is_planted():
    assert {f.name for f in FAULTS} >= {"lvs_layout_short", "lvs_layout_open",
                                        "lvs_layout_no_pin", "lvs_layout_width_wide",
                                        "lvs_layout_width_narrow"}
    assert all(f.expect_fail and f.names for f in FAULTS)


@pytest.mark.parametrize("fault", FAULTS, ids=faultlib.ids(FAULTS))
def test_planted_layout_fault_fails_the_gate(runs, clean, fault):
    """Each fault fails the gate on the deck's verdict line, its names among what the
    comparison reports (mismatched nets, devices, sized devices; pins the layout lacks);
    the same layout unpatched matches."""
    _, g, r = runs[fault.name]
    _, g0, _ = runs[fault.what]
    assert g0.ok is True, g0.detail
    print(f"\n{fault.describe()}: {g.detail}")
    assert g.ok is False and MISMATCH in g.detail and not r.match, g.detail
    assert g.data["ports"] == []                 # the netlist is the design's: the deck fails it
    d = r.details
    drawn = {p for lp in d["layout_pins"] for p in lp.split(",")}
    lacking = set(clean[fault.what][0].pins) - drawn
    said = {x.upper() for x in set(d["nets"]) | set(d["devices"]) | set(d["devices_param"])
            | set(d["pins"]) | lacking}
    assert {n.upper() for n in fault.names} <= said, (fault.names, d)


def test_output_shorted_to_its_neighbour_fails_the_gate(kit, runs, clean):
    fault = faultlib.load(faultlib.FAULTS / "lvs_layout_short.patch")
    a, b = fault.names
    gds, g, r = runs[fault.name]
    assert {a, b} <= set(r.details["nets"])
    assert any(p in (f"{a.lower()},{b.lower()}", f"{b.lower()},{a.lower()}")
               for p in r.details["layout_pins"])
    # the added Via1 is drawn where the track of one net crosses the stripe of the other
    import klayout.db as kdb
    (via,) = _boxes_before(fault, "+", "paint via1")
    spot = kdb.Region(kdb.Box(*via))
    _, _, L = _gds(kit, gds)
    _, _, L0 = _gds(kit, clean[fault.what][1].gds_path)
    cut = L["Via1"] & spot
    assert cut.count() == 1 and (L0["Via1"] & spot).is_empty()
    assert not (L["Metal1"] & cut).is_empty() and not (L["Metal2"] & cut).is_empty()


def test_opened_drain_fails_the_gate(kit, runs, clean):
    fault = faultlib.load(faultlib.FAULTS / "lvs_layout_open.patch")
    leaf, net = fault.names
    gds, g, r = runs[fault.name]
    assert leaf.upper() in r.details["devices"] and net in r.details["nets"]
    import klayout.db as kdb
    (via,) = _boxes_before(fault, "-", "paint via1")
    spot = kdb.Region(kdb.Box(*via))
    _, _, L = _gds(kit, gds)
    _, _, L0 = _gds(kit, clean[fault.what][1].gds_path)
    assert (L["Via1"] & spot).is_empty() and (L0["Via1"] & spot).count() == 1


@pytest.mark.parametrize("fault", WIDTH, ids=faultlib.ids(WIDTH))
def test_one_leaf_one_step_off_its_width_fails_the_gate_on_its_size(kit, runs, clean, fault):
    """One leaf of 12 parallel ones drawn 0.01 um per finger wider or narrower: matched by
    connection, failed on its size alone; its Activ measured on the patched GDS."""
    import klayout.db as kdb
    design, v = clean[fault.what]
    (leaf,) = fault.names
    lf = next(x for x in v.plan.all_leaves() if x.name == leaf)
    w = float(re.search(r"w = ([0-9.]+) um", fault.head["planted"]).group(1))
    step = 2 * kit.rule("grid")
    assert abs(w - lf.dev.w) == pytest.approx(step)
    gds, g, r = runs[fault.name]
    assert r.details["devices_param"] == [leaf.upper()]    # matched by connection, not by size
    assert r.details["devices"] == []
    spot = kdb.Region(kdb.Box(*mos.activ(lf)).enlarged(-100, -100))

    def height(path):
        (p,) = list(_gds(kit, path)[2]["Activ"].interacting(spot).each())
        return p.bbox().height()

    assert height(v.gds_path) == round(lf.dev.w * 1000)
    assert height(gds) == round(w * 1000)


def test_missing_pin_label_fails_the_gate_in_strict_port_mode(kit, runs, clean, design):
    fault = faultlib.load(faultlib.FAULTS / "lvs_layout_no_pin.patch")
    (pin,) = fault.names
    assert pin in design.pins and len(design.pins) == 11
    gds, g, r = runs[fault.name]
    assert pin not in r.details["layout_pins"]
    assert sorted(r.details["layout_pins"]) == sorted(p for p in design.pins if p != pin)
    assert r.details["circuit_match"] is True     # only the port check catches it
    assert pin not in _texts(*_gds(kit, gds)[:2])
    assert pin in _texts(*_gds(kit, clean[fault.what][1].gds_path)[:2])


# ------------------------------------------------------------------ the LVS-extracted view's gm gate
VDD = 3.3
VCM = np.round(np.arange(round(VDD / 0.025) + 1) * 0.025, 9)


def _gm(gm_tot, corner="ss", vdd=VDD, temp=-40.0) -> GmResult:
    """A synthetic gm sweep (S over V, currents in A) at one point."""
    gm_tot = np.asarray(gm_tot, dtype=float)
    half = 0.5 * gm_tot
    i_n = 10e-6 * VCM / VDD
    return GmResult(corner=corner, vdd=vdd, temp=temp, vcm=VCM.copy(), gm_tot=gm_tot,
                    gm_n=half, gm_p=half, i_n=i_n, i_p=i_n[::-1].copy(),
                    variation=float((gm_tot.max() - gm_tot.min()) / gm_tot.mean()))


SCH_GM = 100e-6 * (1 + 0.05 * np.sin(VCM))            # S, a schematic gm_tot curve


def _moved(f, k=40):
    """The schematic curve with gm_tot at one Vcm (index ``k``) scaled by ``f``."""
    g = SCH_GM.copy()
    g[k] *= f
    return g


def test_lvs_view_gate_passes_its_own_curve(spec):
    sch = flow.gm_curves([_gm(SCH_GM)], "schematic")
    g = flow.lvs_view_gate(spec, sch, [_gm(SCH_GM)])
    assert g.name == "lvs_view_gm" and g.ok is True, g.detail
    assert g.data["worst"] < 1e-6


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("past,ok", [(1.01, False), (0.99, True)])
def test_lvs_view_gate_just_past_its_limit_each_side(spec, side, past, ok):
    """gm_tot of the LVS view off the schematic's by 1.01 x the spec's tolerance at one
    Vcm, above or below, fails the gate; 0.99 x passes."""
    tol = float(spec.benches["gm"]["lvs_view_tol"])
    sch = flow.gm_curves([_gm(SCH_GM)], "schematic")
    g = flow.lvs_view_gate(spec, sch, [_gm(_moved(1 + side * tol * past))])
    assert g.ok is ok, g.detail
    assert g.data["worst"] == pytest.approx(tol * past, rel=1e-3)
    assert f"limit {100 * tol:.0f} %" in g.detail and "ss 3.3V -40C" in g.detail


def test_lvs_view_gate_fails_without_a_schematic_curve_or_a_point(spec):
    sch = flow.gm_curves([_gm(SCH_GM)], "schematic")
    g = flow.lvs_view_gate(spec, sch, [_gm(SCH_GM), _gm(SCH_GM, corner="ff")])
    assert g.ok is False and "no schematic curve at ['ff 3.3V -40C']" in g.detail, g.detail
    lvs_only = flow.gm_curves([_gm(SCH_GM)], "lvs")          # a curve of another view
    g = flow.lvs_view_gate(spec, lvs_only, [_gm(SCH_GM)])
    assert g.ok is False and "no schematic curve" in g.detail
    g = flow.lvs_view_gate(spec, sch, [])
    assert g.ok is False and "no point ran" in g.detail


def test_verdict_is_read_from_the_log_line():
    assert read_verdict("x\n... : INFO : Congratulations! Netlists match.\n") == \
        (True, "... : INFO : Congratulations! Netlists match.")
    ok, line = read_verdict("a\nERROR : Netlists don't match\n| Outcome | FAIL (netlists do not match) |")
    assert not ok and line == "ERROR : Netlists don't match"
    with pytest.raises(LvsError, match="no verdict"):
        read_verdict("Comparison mode: PASS (netlists match).")    # the summary table is not the verdict
    with pytest.raises(LvsError, match="both"):
        read_verdict("Netlists match\nNetlists don't match")


def test_only_fully_shorted_devices_are_dropped():
    text = ("* c: title\n.subckt c a b vss\nMa a b vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1\n"
            "Mdum vss vss vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1\n"
            "Mb a a a\n+ vss sg13_hv_nmos w=1u l=1u ng=1 m=1\n.ends c\n")
    out, n = drop_shorted_devices(text)
    assert n == 1
    assert "\nMa a b vss vss" in out and "\nMdum" not in out and "Mb a a a vss" in out
    lines = out.splitlines()
    assert lines[0] == "* c: title" and lines[1].startswith(f"{DUMMY_NOTE}1 tied-off dummy")
    assert DUMMY_PREFIX + "Mdum vss vss vss vss" in out
    assert drop_shorted_devices(out) == (out, 1)      # a second pass changes nothing
    assert drop_shorted_devices(".subckt c a\n.ends c\n") == (".subckt c a\n.ends c\n", 0)


def _ng(lines) -> int:
    return sum(int(re.search(r"\bng=(\d+)", ln).group(1)) for ln in lines)


def _lvs_by_hand(kit, gds, cdl, run_dir) -> tuple:
    """The kit's run_lvs.py as a new user runs it: $PYTHON_EXE, layout, netlist, run folder."""
    py = os.environ.get("PYTHON_EXE")
    assert py, "PYTHON_EXE (the kit's KLayout Python) is not set"
    p = subprocess.run([py, str(kit.lvs_script), f"--layout={gds}", f"--netlist={cdl}",
                        f"--run_dir={run_dir}"], env=kit.env(), capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert p.returncode == 0, (p.stdout + p.stderr)[-2000:]
    return read_verdict(p.stdout + p.stderr)


def test_written_cdl_passes_the_kits_deck_run_by_hand(kit, runs, clean, design):
    _, v = clean[design.cell]
    # the flow's netlist writer and the layout generator write the same .cdl
    nets = write_netlists(kit, design, OUT / "by_hand" / "flow")
    cdl = nets["cdl"].read_text()
    assert cdl == v.cdl_path.read_text()
    lines = cdl.splitlines()
    active = [ln for ln in lines if ln.startswith("M")]
    dummy = [ln for ln in lines if ln.startswith(DUMMY_PREFIX)]
    n = len(v.placement.dummies)
    assert nets["dummies"] == len(dummy) == n > 0
    assert sum(ln.startswith(f"{DUMMY_NOTE}{n} tied-off dummy devices") for ln in lines) == 1
    # every gate the GDS draws is in the .cdl, active or as a dummy comment line
    gates = rings(kit, v.gds_path)["gates"]
    assert sum(gates.values()) == _ng(active) + _ng(dummy)
    assert _ng(dummy) > 0
    # the same design netlist with the dummies left in (what was written before) fails
    old = OUT / "by_hand" / "with_dummies.cdl"
    old.write_text(render_cell(design, "element", v.placement.dummies))
    with ThreadPoolExecutor(WORKERS) as ex:
        f_new = ex.submit(_lvs_by_hand, kit, v.gds_path, nets["cdl"], OUT / "by_hand" / "run")
        f_old = ex.submit(_lvs_by_hand, kit, v.gds_path, old, OUT / "by_hand" / "run_old")
        (ok, line), (ok_old, line_old) = f_new.result(), f_old.result()
    assert ok and line.endswith("Netlists match.")
    assert not ok_old and "Netlists don't match" in line_old
    # handed to the gate, the old netlist goes through the same function and passes
    g, r = flow.lvs_gate(kit, v.gds_path, old, OUT / "by_hand" / "gate_old", design)
    assert g.ok is True and g.detail.endswith("Netlists match.")
    assert r.match and r.shorted == n and r.netlist != old
    assert r.netlist.read_text() == cdl


def test_missing_files_stop_with_a_clear_error(kit, tmp_path):
    with pytest.raises(LvsError, match="no file"):
        run_lvs(kit, tmp_path / "a.gds", tmp_path / "a.cdl", tmp_path / "l", "a")


def test_a_netlist_without_the_top_cell_leaves_the_earlier_run_folder(kit, tmp_path):
    """Bad input stops before the LVS folder of an earlier run is cleared."""
    from lithe_tiler.signoff.lvs import LvsError, run_lvs
    gds, cdl, run_dir = tmp_path / "x.gds", tmp_path / "x.cdl", tmp_path / "lvs"
    gds.write_bytes(b"\0")
    cdl.write_text("* no cell here\n.subckt other a b\n.ends\n")
    run_dir.mkdir()
    (run_dir / "earlier.lvsdb").write_text("kept")
    with pytest.raises(LvsError, match="has no .subckt x"):
        run_lvs(kit, gds, cdl, run_dir, "x")
    assert (run_dir / "earlier.lvsdb").read_text() == "kept"
