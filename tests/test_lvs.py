"""LVS gate on the real kit deck, judged by :func:`lithe_tiler.flow.lvs_gate`, the function
the sign-off calls: the generated input stage and the stress cell pass it (pins and sizes
compared); each planted layout fault fails it for its own reason: an output shorted to a
neighbouring net, a drain opened, one leaf one drawable step (0.01 um) wider than the
netlist, one pin label missing. The `.cdl` the project writes passes the kit's
`run_lvs.py` run by hand, as a new user would; the same netlist with the tied-off dummies
still in it does not. The LVS-extracted view's gm gate
(:func:`lithe_tiler.flow.lvs_view_gate`) holds gm_tot (S) within the spec's
``benches.gm.lvs_view_tol`` (fraction) of the schematic's and fails just past it on either
side. A missing kit fails these tests with its `nokit` message (the `kit` fixture)."""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from lithe_tiler import flow
from lithe_tiler.design import load_design
from lithe_tiler.flow import write_netlists
from lithe_tiler.gm import GmResult
from lithe_tiler.layout import magic as M
from lithe_tiler.netlist import render_cell
from lithe_tiler.signoff.layout_check import rings
from lithe_tiler.signoff.lvs import (DUMMY_NOTE, DUMMY_PREFIX, LvsError, drop_shorted_devices,
                                     read_verdict, run_lvs)

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tests" / "lvs"
STRESS = ROOT / "tests" / "cases" / "tiler_stress.yaml"
WORKERS = max(1, min(2, os.cpu_count() or 1))
FAULTS = ("short", "open", "width", "no_pin")
MISMATCH = "Netlists don't match"


@pytest.fixture(scope="module")
def design(kit):
    return load_design(kit, "input_stage")


@pytest.fixture(scope="module")
def runs(kit, design):
    """{variant: (CellViews, Gate, LvsResult)}; layouts one by one, then
    :func:`lithe_tiler.flow.lvs_gate` (gate and the LVS result it judged) two at a time."""
    views = {"clean": M.generate_layout(kit, design, OUT / "clean")}
    for f in FAULTS:
        views[f] = M.generate_layout(kit, design, OUT / f, fault=f)
    stress = load_design(kit, STRESS)
    views["stress"] = M.generate_layout(kit, stress, OUT / "stress")
    with ThreadPoolExecutor(WORKERS) as ex:
        futs = {k: ex.submit(flow.lvs_gate, kit, v.gds_path, v.cdl_path, OUT / k / "lvs", v.cell)
                for k, v in views.items()}
        out = {}
        for k, f in futs.items():
            g, r = f.result()
            assert g.name == "lvs", g.name
            out[k] = (views[k], g, r)
        return out


def test_clean_stage_passes_the_gate_with_pins_and_sizes(runs, design):
    v, g, r = runs["clean"]
    print(f"\n{g.detail} ({r.seconds:.0f} s)")
    assert g.ok is True and g.detail.endswith("Netlists match.")
    assert r.match and r.verdict_line.endswith("Netlists match.")
    d = r.details
    assert d["circuit_match"] is True and not (d["nets"] or d["devices"] or d["devices_param"])
    assert d["layout_pins"] == sorted(design.pins)
    # the .cdl as written leaves the tied-off dummies out (the deck drops them from the
    # layout): the deck read that file itself, no copy
    assert r.netlist == v.cdl_path and r.shorted == len(v.placement.dummies) > 0
    assert sum(1 for ln in r.netlist.read_text().splitlines() if ln.startswith("M")) == \
        sum(d.units for d in design.devices.values())
    # sizes reached the comparison: the extracted W of M1 (all units) is the design's
    ext = r.extracted.read_text()
    m1 = design.devices["M1"]
    assert f"W={m1.w_total:g}u" in ext.replace(".0u", "u")


def test_stress_cell_passes_the_gate(runs):
    _, g, r = runs["stress"]
    assert g.ok is True, (g.detail, r.details)


def test_output_shorted_to_its_neighbour_fails_the_gate(runs):
    v, g, r = runs["short"]
    assert "dn1 track joined to" in v.fault_notes[-1]
    other = v.fault_notes[-1].split("joined to ")[1].split()[0]
    assert g.ok is False and MISMATCH in g.detail, g.detail
    assert not r.match
    assert {"DN1", other.upper()} <= set(r.details["nets"])
    assert any(p == f"dn1,{other}" or p == f"{other},dn1" for p in r.details["layout_pins"])


def test_opened_drain_fails_the_gate(runs):
    v, g, r = runs["open"]
    assert "left unconnected" in v.fault_notes[-1]
    leaf = v.fault_notes[-1].split("drain of ")[1].split()[0].upper()
    assert g.ok is False and MISMATCH in g.detail, g.detail
    assert leaf in r.details["devices"] and "DN1" in r.details["nets"]


def test_one_leaf_one_step_wider_fails_the_gate_on_its_size(runs, design):
    v, g, r = runs["width"]
    dev = design.devices[next(iter(design.groups.values()))[0]]
    assert f"{dev.name}_0 drawn at w={round(dev.w + 0.01, 4):g} um per finger " \
        f"(netlist {dev.w:g})" in v.fault_notes[-1], v.fault_notes
    leaf = v.fault_notes[-1].split("width: ")[1].split()[0].upper()
    assert g.ok is False and MISMATCH in g.detail, g.detail
    assert r.details["devices_param"] == [leaf]     # matched by connection, not by size
    assert r.details["devices"] == []


def test_missing_pin_label_fails_the_gate_in_strict_port_mode(runs, design):
    v, g, r = runs["no_pin"]
    pin = design.pins[-1]
    assert g.ok is False and MISMATCH in g.detail, g.detail
    assert pin not in r.details["layout_pins"]
    assert r.details["circuit_match"] is True     # only the port check catches it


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
                    variation=float((gm_tot.max() - gm_tot.min()) / gm_tot.mean()),
                    one_pair_ok=True)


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


def test_written_cdl_passes_the_kits_deck_run_by_hand(kit, runs, design):
    v, _, _ = runs["clean"]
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
    g, r = flow.lvs_gate(kit, v.gds_path, old, OUT / "by_hand" / "gate_old", v.cell)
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
