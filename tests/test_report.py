"""The whole amplifier's report (reports/fda.md and fda_loop.png), built from this
session's FDA sign-off run into a scratch folder: every figure it prints is held against
the run's own records, and against a second reading of the same data (the worst figure
recomputed from the measurements by the row's sense, the loop-gain files read again
through amp.tian and amp.loop_figures, the branch currents summed, the hand analysis's
json). Planted faults (a measurement doubled, the two loops swapped) must change what
the report prints where they should. Units as the report prints them: dB, MHz, deg, uA,
V, um."""
import copy
import hashlib
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from lithe_tiler import amp as A
from lithe_tiler import flow
from lithe_tiler import report as R
from lithe_tiler import spec as S
from lithe_tiler.design import load_design

ROOT = flow.ROOT
TT = "tt 3.3V 27C"


# ------------------------------------------------------------------ reading the markdown
def _label(p: dict) -> str:
    """A PVT point's name, written here apart from spec.point_label."""
    return f"{p['mos']} {float(p['vdd']):.1f}V {float(p['temp']):g}C"


def _tables(md: str) -> list:
    """Every markdown table: [(header cells, [row cells])]."""
    out, lines, i = [], md.splitlines(), 0
    while i < len(lines):
        if lines[i].startswith("|") and i + 1 < len(lines) and lines[i + 1].startswith("|---"):
            head = [c.strip() for c in lines[i].strip().strip("|").split("|")]
            rows, j = [], i + 2
            while j < len(lines) and lines[j].startswith("|"):
                rows.append([c.strip() for c in lines[j].strip().strip("|").split("|")])
                j += 1
            out.append((head, rows))
            i = j
        else:
            i += 1
    return out


def _table(md: str, *first: str) -> list:
    """Rows of the one table whose header starts with ``first`` cells, as dicts."""
    hits = [(h, rows) for h, rows in _tables(md) if h[:len(first)] == list(first)]
    assert len(hits) == 1, f"{len(hits)} tables start with {first}"
    h, rows = hits[0]
    return [dict(zip(h, r)) for r in rows]


def _f(cell: str) -> float:
    """The first number of a table cell (bold marks and units around it dropped)."""
    m = re.search(r"[-+]?\d+(\.\d*)?(e[-+]?\d+)?", cell.replace("*", ""))
    assert m, f"no number in {cell!r}"
    return float(m.group(0))


def _spec_lines(md: str) -> dict:
    """{row: (worst, at, margin, status)} from the spec table block of section 2."""
    block = md.split("## 2. Spec table\n```\n", 1)[1].split("```", 1)[0]
    out = {}
    for ln in block.splitlines():
        m = re.match(r"^(\w+)\s+(binding|stretch)\s+(\S+)\s+((?:tt|ss|ff|sf|fs) \d\.\dV -?\d+C)?"
                     r"\s+.*?\s(\S+)\s{2}(\S.*)$", ln)
        if m:
            out[m.group(1)] = (m.group(3), m.group(4), m.group(5), m.group(6))
    return out


def _ms(run, row, view="schematic") -> list:
    return [m for m in run.measurements if m.row == row and m.view == view]


def _worst(spec, run, row) -> tuple:
    """(worst value, its point's name) of a row, by its sense: the largest for max, the
    smallest for min (recomputed here, not through spec.Row.worst)."""
    ms = _ms(run, row)
    pick = max if spec.rows[row].sense == "max" else min
    m = pick(ms, key=lambda m: m.value)
    return m.value, _label(m.point)


def _value_at(run, row, label) -> float:
    hit = [m.value for m in _ms(run, row) if _label(m.point) == label]
    assert len(hit) == 1, f"{row} at {label}: {len(hit)} measurements"
    return hit[0]


def _render(kit, spec, run, out: Path) -> str:
    out.mkdir(parents=True, exist_ok=True)
    path = R.write_report(kit, spec, "fda", out_dir=out, run=run)
    assert path == out / "fda.md"
    return path.read_text()


@pytest.fixture(scope="module")
def built(kit, spec, fda_run, tmp_path_factory):
    out = tmp_path_factory.mktemp("report")
    md = _render(kit, spec, fda_run, out)
    return {"md": md, "png": out / "fda_loop.png", "run": fda_run, "out": out}


# ------------------------------------------------------------------ 1. which run
def test_header_names_the_run_and_its_checksums(built, kit, spec):
    run, md = built["run"], built["md"]
    assert flow.run_header(run) in md
    shas = dict(re.findall(r"(?:design|spec|netlist) (\S+) \(([0-9a-f]{12})\)",
                           md.split("## 1. The run", 1)[1].split("##", 1)[0]))
    rec = {k: v for kind in ("design", "spec", "netlist") for k, v in run.info["inputs"][kind].items()}
    assert set(shas) == set(rec) and len(shas) == 4
    for name, sha in shas.items():
        assert rec[name][:12] == sha
    current = "unchanged since this run" in md
    assert current == (not flow.stale(kit, spec, run))
    if current:      # the checksums printed are those of the files now (hashed here)
        for name in ("designs/fda.yaml", "designs/input_stage.yaml", "specs/fda.yaml"):
            assert hashlib.sha256((ROOT / name).read_bytes()).hexdigest()[:12] == shas[name]


# ------------------------------------------------------------------ 2. the spec table
def test_spec_table_figures_equal_the_runs_worst_by_sense(built, spec):
    run, md = built["run"], built["md"]
    lines = _spec_lines(built["md"])
    measured = [r for r in spec.block("fda").rows if _ms(run, r)]
    assert set(measured) == {"dc_gain", "ugbw", "phase_margin", "gm_variation",
                             "supply_current", "cmfb_gain"}
    for rid in measured:
        worst, at, margin, status = lines[rid]
        want, where = _worst(spec, run, rid)
        assert at == where, rid
        assert float(worst) == pytest.approx(want, rel=6e-4), rid
        # the printed figure is the measurement at the printed point
        assert float(worst) == pytest.approx(_value_at(run, rid, at), rel=6e-4), rid
        row = spec.rows[rid]
        inside = want - row.limit if row.sense == "min" else row.limit - want
        assert float(margin) == pytest.approx(inside, rel=6e-4, abs=1e-9), rid
        assert status.startswith("met") == (inside >= 0), rid
    for rid in ("slew", "noise", "psrr", "cmrr", "area"):
        assert lines[rid][0] == "-" and "not measured" in lines[rid][3]
    assert "UNMET binding rows (fda, views schematic): 0" in md


# ------------------------------------------------------------------ 3. hand beside simulation
def test_hand_column_shows_the_json_and_sim_column_the_run(built, spec):
    run = built["run"]
    hand = json.loads((ROOT / "reports" / "hand_analysis.json").read_text())["rows"]
    rows = {r["row"].replace(" (stretch)", ""): r
            for r in _table(built["md"], "row", "unit", f"hand {TT}")}
    block = spec.block("fda").rows
    want = [r for r in block if r in hand and (spec.rows[r].binding or hand[r]["tt"] is not None)]
    assert sorted(rows) == sorted(want)
    assert {"slew", "noise", "area"} <= set(rows)            # the stretch rows it predicts
    assert not {"psrr", "cmrr"} & set(rows)                   # nor those it does not
    for rid, r in rows.items():
        h = hand[rid]
        assert _f(r[f"hand {TT}"]) == pytest.approx(h["tt"], rel=6e-4), rid
        assert _f(r["hand worst"]) == pytest.approx(h["worst"], rel=6e-4), rid
        assert r["hand worst at"] == h["worst_at"], rid
        if not _ms(run, rid):
            assert r[f"sim {TT}"] == "not measured" and r["sim worst"] == "not measured"
            continue
        sim_tt = _value_at(run, rid, TT)
        assert _f(r[f"sim {TT}"]) == pytest.approx(sim_tt, rel=6e-4), rid
        worst, where = _worst(spec, run, rid)
        assert _f(r["sim worst"]) == pytest.approx(worst, rel=6e-4), rid
        assert r["sim worst at"] == where, rid
        d_tt, d_worst = r[f"sim - hand, {TT}"], r["sim - hand, worst"]
        assert _f(d_tt) == pytest.approx(sim_tt - h["tt"], rel=1e-3, abs=1e-3), rid
        assert _f(d_worst) == pytest.approx(worst - h["worst"], rel=1e-3, abs=1e-3), rid
        pct = re.search(r"\(([-+]?\d+\.\d) %\)", d_tt).group(1)
        assert float(pct) == pytest.approx(100 * (sim_tt - h["tt"]) / h["tt"], abs=0.06), rid


def _cuts_by_backward_search(text: str) -> set:
    """Devices whose nearest comment line above them (in the devices section) names the
    common-centroid cut: searched upward from each device line."""
    lines = text.splitlines()
    start = lines.index("devices:")
    out = set()
    for i in range(start + 1, len(lines)):
        ln = lines[i]
        if not ln.startswith("  ") or ln.strip().startswith("#"):
            if not ln.startswith("  "):
                break
            continue
        j = i - 1
        while j > start and not lines[j].strip().startswith("#"):
            j -= 1
        if "two leaves per finger group" in lines[j]:
            out.add(ln.split(":")[0].strip())
    return out


def test_sizes_section_states_no_move_and_lists_the_cut_leaves(built, kit):
    md = built["md"]
    text = (ROOT / "designs" / "fda.yaml").read_text()
    sec = md.split("### Sizes moved away from the hand analysis", 1)[1].split("## 4.", 1)[0]
    assert sec.lstrip().startswith("None.")
    n_pred = len(yaml.safe_load(text)["predicted"])
    assert f"for all {n_pred} rows" in sec
    cuts = {r["device"]: r for r in _table(md, "device", "group")}
    want = _cuts_by_backward_search(text)
    assert set(cuts) == want and len(want) >= 4
    design = load_design(kit, "fda")
    for n, r in cuts.items():
        d = design.devices[n]
        assert d.units % 2 == 0
        assert n in design.groups[r["group"]]
        assert _f(r["W total (um)"]) == pytest.approx(d.w * d.nf * d.units, rel=1e-6)
        hu, hw = (float(x) for x in r["hand analysis: leaves x W per leaf (um)"].split(" x "))
        assert hu == d.units / 2 and hu * hw == pytest.approx(d.w * d.nf * d.units, rel=1e-6)
        lu, nf, w = (float(x) for x in r["tiled: leaves x nf x w (um)"].split(" x "))
        assert (lu, nf, w) == (d.units, d.nf, pytest.approx(d.w))
        assert _f(r["L (um)"]) == d.l


def test_planted_design_faults_change_the_sizes_section(kit):
    text = (ROOT / "designs" / "fda.yaml").read_text()
    hand = json.loads((ROOT / "reports" / "hand_analysis.json").read_text())
    design = load_design(kit, "fda")
    ok = R.size_check(design, text, hand)
    assert ok["generated"] and not ok["differ"]
    # a cut comment taken off M11/M12 takes both out of the list, and nothing else
    i = text.index("M11:")
    j = text.rindex("\n  #", 0, i)
    cut = text[:j] + text[j:i].replace("; two leaves per finger group", "") + text[i:]
    assert set(R.centroid_cuts(text)) - set(R.centroid_cuts(cut)) == {"M11", "M12"}
    # a predicted figure doubled in the design file: that row no longer agrees
    moved = text.replace(f"ugbw: {{unit: MHz, tt: {hand['rows']['ugbw']['tt']:g}",
                         f"ugbw: {{unit: MHz, tt: {2 * hand['rows']['ugbw']['tt']:g}")
    assert moved != text
    assert R.size_check(design, moved, hand)["differ"] == ["ugbw"]
    # a file not written by the sizing
    assert not R.size_check(design, text.replace("GENERATED by", "edited from"), hand)["generated"]


# ------------------------------------------------------------------ 4. both loops
COLS = {"dc_gain": "DC gain (dB)", "ugbw": "UGBW (MHz)", "pm_dm": "PM DM loop (deg)",
        "pm_cm": "PM CM loop (deg)", "cmfb_gain": "CMFB gain (dB)",
        "ugf_cm": "CM loop crossover (MHz)", "vout_cm": "output CM (V)"}


def test_loops_table_equals_the_run_at_every_point(built, spec):
    run, md = built["run"], built["md"]
    loops = run.info["loops"]
    rows = {r["point"]: r for r in _table(md, "point", "DC gain (dB)")}
    assert len(rows) == 30 and set(rows) == {_label(p) for p in spec.points("pvt30")}
    for lab, r in rows.items():
        for k, col in COLS.items():
            digits = len(r[col].split(".")[1])
            assert _f(r[col]) == pytest.approx(loops[lab][k], abs=0.51 * 10 ** -digits), (lab, k)
        # the loop rows' own measurements, point by point
        assert _f(r["DC gain (dB)"]) == pytest.approx(_value_at(run, "dc_gain", lab), abs=0.006)
        assert _f(r["UGBW (MHz)"]) == pytest.approx(_value_at(run, "ugbw", lab), abs=6e-4)
        assert _f(r["CMFB gain (dB)"]) == pytest.approx(_value_at(run, "cmfb_gain", lab), abs=0.006)
        dm, cm = _f(r["PM DM loop (deg)"]), _f(r["PM CM loop (deg)"])
        assert min(dm, cm) == pytest.approx(_value_at(run, "phase_margin", lab), abs=0.006)
        assert r["worse PM"] == ("CM" if loops[lab]["pm_cm"] < loops[lab]["pm_dm"] else "DM")
    # which loop binds the phase-margin row: the one whose margin is the row's worst figure
    worst, where = _worst(spec, run, "phase_margin")
    near_cm = abs(loops[where]["pm_cm"] - worst) < abs(loops[where]["pm_dm"] - worst)
    which = "CM" if near_cm else "differential"
    assert f"**The phase-margin row is bound by the {which} loop**" in md
    assert f"its worst point is {where} at {worst:.4g} deg" in md
    n_cm = sum(v["pm_cm"] < v["pm_dm"] for v in loops.values())
    assert f"smaller margin at {n_cm} of 30 points" in md
    assert "The loops table agrees with the run's other records" in md


def test_plot_crossings_read_back_equal_the_ugbw_in_the_table(built, spec):
    run, md = built["run"], built["md"]
    loops = {r["point"]: r for r in _table(md, "point", "DC gain (dB)")}
    marks = _table(md, "point", "loop", "unity crossing (MHz)")
    _, pm_at = _worst(spec, run, "phase_margin")
    assert [(m["point"], m["loop"]) for m in marks] == \
        [(TT, "DM"), (TT, "CM"), (pm_at, "DM"), (pm_at, "CM")]
    pts = {_label(m.point): m.point for m in _ms(run, "phase_margin")}
    for m in marks:
        p = pts[m["point"]]
        path = flow.cell_dir("fda") / "loop_gain" / "probe" / A._pname(p) / "lg_ac.dat"
        a = np.loadtxt(path)
        c = [a[:, 1 + 2 * i] + 1j * a[:, 2 + 2 * i] for i in range(6)]
        t = A.tian(*c[:3]) if m["loop"] == "DM" else A.tian(*c[3:])
        fig = A.loop_figures(a[:, 0], t)
        assert _f(m["unity crossing (MHz)"]) == pytest.approx(fig.ugf / 1e6, rel=2e-5)
        assert _f(m["phase margin (deg)"]) == pytest.approx(fig.pm, abs=0.006)
        assert _f(m["phase there (deg)"]) == pytest.approx(fig.pm - 180, abs=0.006)
        col = "UGBW (MHz)" if m["loop"] == "DM" else "CM loop crossover (MHz)"
        assert fig.ugf / 1e6 == pytest.approx(_f(loops[m["point"]][col]), abs=6e-4)
        # and the plot's crossing is the UGBW row's own figure at that point
        if m["loop"] == "DM":
            assert fig.ugf / 1e6 == pytest.approx(_value_at(run, "ugbw", m["point"]), rel=1e-6)
    png = built["png"]
    assert png.stat().st_size < 100_000
    import matplotlib.image as mpimg
    assert mpimg.imread(png).shape[:2] == (round(5.2 * 90), round(6.4 * 90))      # dpi 90


def test_plot_crossing_of_a_one_pole_loop():
    """The crossings the plot marks (amp.loop_figures) against the closed form of
    T = A0 / (1 + j f/fp): |T| = 1 at fp sqrt(A0^2 - 1), phase -atan(f/fp) there."""
    a0, fp = 1e4, 100.0
    f = np.logspace(-1, 9, 2001)
    fig = A.loop_figures(f, a0 / (1 + 1j * f / fp))
    want = fp * math.sqrt(a0 ** 2 - 1)
    assert fig.ugf == pytest.approx(want, rel=1e-3)
    assert fig.pm - 180 == pytest.approx(-math.degrees(math.atan(want / fp)), abs=0.01)
    assert A.loop_figures(f, 0.5 / (1 + 1j * f / fp)).ugf == 0.0


# ------------------------------------------------------------------ 5. second methods
def test_second_methods_are_the_gates_pairs_and_the_runs_figures(built, spec):
    run, md = built["run"], built["md"]
    gates = {g.name: g for g in run.gates if g.name.startswith("xcheck_")}
    assert set(gates) == {"xcheck_dc_gain", "xcheck_ugbw", "xcheck_pm_dm", "xcheck_pm_cm",
                          "xcheck_ugf_cm", "xcheck_cmfb_gain", "xcheck_supply"}
    heads = re.findall(r"^### (PASS|FAIL) `(xcheck_\w+)`: .* \(limit ([^)]*)\)$", md, re.M)
    assert [h[1] for h in heads] == [g.name for g in run.gates if g.name in gates]
    unit = {"db": "dB", "rel": "%", "deg": "deg"}
    chunks = md.split("## 5.", 1)[1].split("## 6.", 1)[0].split("### ")[1:]
    for ok, name, lim in heads:
        g = gates[name]
        assert (ok == "PASS") == g.ok
        tol = g.data["tol"] * (100 if g.data["kind"] == "rel" else 1)
        assert lim == f"{tol:g} {unit[g.data['kind']]}"
        rows = [dict(zip(h, r)) for h, rs in _tables(next(c for c in chunks if f"`{name}`" in c))
                for r in rs]
        assert [r["point"] for r in rows] == [p[0] for p in g.data["pairs"]]
        for r, (lab, a, b) in zip(rows, g.data["pairs"]):
            probe, second = (_f(r[k]) for k in r if k.startswith(("probe", "second")))
            if name in ("xcheck_dc_gain", "xcheck_cmfb_gain"):
                a, b = 20 * math.log10(abs(a)), 20 * math.log10(abs(b))
            elif name in ("xcheck_ugbw", "xcheck_ugf_cm"):
                a, b = a / 1e6, b / 1e6
            assert probe == pytest.approx(a, rel=1e-6) and second == pytest.approx(b, rel=1e-6)
            # the probe figure is the row's figure at that point
            pt = lab.split(" Vcm")[0]
            row = {"xcheck_dc_gain": "dc_gain", "xcheck_ugbw": "ugbw",
                   "xcheck_cmfb_gain": "cmfb_gain", "xcheck_supply": "supply_current"}.get(name)
            loop_key = {"xcheck_pm_dm": "pm_dm", "xcheck_pm_cm": "pm_cm",
                        "xcheck_ugf_cm": "ugf_cm"}.get(name)
            if row:
                assert probe == pytest.approx(_value_at(run, row, pt), rel=1e-5), (name, pt)
            else:
                assert probe == pytest.approx(run.info["loops"][pt][loop_key], abs=1e-3)
    # every check point holds tt 3.3 V 27 C and the row's worst
    for name, row in (("xcheck_dc_gain", "dc_gain"), ("xcheck_ugbw", "ugbw"),
                      ("xcheck_cmfb_gain", "cmfb_gain"), ("xcheck_supply", "supply_current")):
        pts = [p[0].split(" Vcm")[0] for p in gates[name].data["pairs"]]
        assert TT in pts and _worst(spec, run, row)[1] in pts


# ------------------------------------------------------------------ 6. the budget
def test_budget_lines_sum_to_the_supply_current(built, spec):
    run, md = built["run"], built["md"]
    rows = _table(md, "device", "current (uA)")
    lines = [(r["device"], _f(r["current (uA)"])) for r in rows
             if not r["device"].startswith(("**", "supply"))]
    supply = _f(next(r for r in rows if r["device"] == "**supply current**")["current (uA)"])
    worst, where = _worst(spec, run, "supply_current")
    assert supply == pytest.approx(worst, rel=1e-6)
    assert f"At the supply row's worst point, {where}," in md
    assert {d for d, _ in lines} == set(run.info["supply_budget"]["branches_uA"])
    total = sum(i for _, i in lines)
    assert abs(total - supply) <= 1e-3 * supply
    printed = _f(next(r for r in rows if r["device"] == "**sum of the branches**")["current (uA)"])
    assert printed == pytest.approx(total, abs=1e-3)
    currents = [i for _, i in lines]
    assert currents == sorted(currents, reverse=True)
    assert "is not the supply row's worst point" not in md


# ------------------------------------------------------------------ planted faults
def test_planted_doubled_measurements_move_the_tables(built, kit, spec, tmp_path):
    run = copy.deepcopy(built["run"])
    _, ug_at = _worst(spec, run, "ugbw")
    for m in run.measurements:
        if m.view == "schematic" and ((m.row == "ugbw" and _label(m.point) == ug_at) or
                                      (m.row == "supply_current" and _label(m.point) == TT)):
            m.value *= 2
    md = _render(kit, spec, run, tmp_path)
    lines = _spec_lines(md)
    new_ug, new_at = _worst(spec, run, "ugbw")               # the next smallest UGBW
    assert new_at != ug_at and float(lines["ugbw"][0]) == pytest.approx(new_ug, rel=6e-4)
    assert lines["ugbw"][1] == new_at
    sup = 2 * _value_at(built["run"], "supply_current", TT)
    assert float(lines["supply_current"][0]) == pytest.approx(sup, rel=6e-4)
    assert lines["supply_current"][1] == TT
    hand = {r["row"]: r for r in _table(md, "row", "unit", f"hand {TT}")}
    assert _f(hand["supply_current"][f"sim {TT}"]) == pytest.approx(sup, rel=6e-4)
    assert hand["ugbw"]["sim worst at"] == new_at
    # the loops table no longer agrees with the UGBW row where it was doubled
    assert f"- ugbw (row) at {ug_at}: loops table" in md
    assert "is not the supply row's worst point (tt 3.3V 27C)" in md
    # and the untouched report had neither
    assert f"- ugbw (row) at {ug_at}" not in built["md"]


def _swap(run, pairs):
    run = copy.deepcopy(run)
    for v in run.info["loops"].values():
        for a, b in pairs:
            v[a], v[b] = v[b], v[a]
    return run


def test_planted_dm_cm_swap_changes_the_loops_section(built, kit, spec, tmp_path):
    run = _swap(built["run"], [("pm_dm", "pm_cm"), ("ugbw", "ugf_cm"), ("dc_gain", "cmfb_gain")])
    md = _render(kit, spec, run, tmp_path)
    loops0 = built["run"].info["loops"]
    rows = {r["point"]: r for r in _table(md, "point", "DC gain (dB)")}
    for lab, r in rows.items():
        assert _f(r["PM DM loop (deg)"]) == pytest.approx(loops0[lab]["pm_cm"], abs=0.006)
        assert _f(r["UGBW (MHz)"]) == pytest.approx(loops0[lab]["ugf_cm"], abs=6e-4)
        assert r["worse PM"] == "DM"
    assert "**The phase-margin row is bound by the differential loop**" in md
    assert "**The phase-margin row is bound by the CM loop**" in built["md"]
    # the run's other records catch it: the rows' measurements and the xcheck probes
    assert "The loops table disagrees with the run's other records" in md
    assert re.search(r"- ugbw \(row\) at tt 3\.3V 27C", md)
    assert re.search(r"- pm_dm \(xcheck_pm_dm probe\) at tt 3\.3V 27C", md)
    # the plot reads the bench's files: its DM crossing now differs from the UGBW column
    marks = _table(md, "point", "loop", "unity crossing (MHz)")
    dm = next(m for m in marks if m["point"] == TT and m["loop"] == "DM")
    assert _f(dm["unity crossing (MHz)"]) == pytest.approx(loops0[TT]["ugbw"], rel=1e-4)
    assert abs(_f(dm["loops table (MHz)"]) - _f(dm["unity crossing (MHz)"])) > 1.0


def test_planted_phase_margin_swap_alone_is_caught_by_the_probe(built, kit, spec, tmp_path):
    """Swapping only the two margins leaves the row (the worse of both) unchanged, but
    not the DM margin the xcheck gate's probe recorded at its check points."""
    run = _swap(built["run"], [("pm_dm", "pm_cm")])
    md = _render(kit, spec, run, tmp_path)
    pts = [p[0] for g in run.gates if g.name == "xcheck_pm_dm" for p in g.data["pairs"]]
    for lab in pts:
        assert f"- pm_dm (xcheck_pm_dm probe) at {lab}: loops table" in md
    assert not re.search(r"- phase_margin \(row\)", md)
    assert "bound by the differential loop" in md


def test_input_stage_report_writes_into_the_folder_given(kit, spec, tmp_path):
    """The input stage's report, from a planted run, goes where it is told; the worst gm
    variation it prints is the largest of the planted figures."""
    pts = spec.points("pvt30")
    vals = [3.0 + 0.1 * i for i in range(len(pts))]
    ms = [S.Measurement("gm_variation", v, p, "schematic") for v, p in zip(vals, pts)]
    run = flow.SignoffRun(cell="input_stage", measurements=ms)
    run.gates.append(flow.mc_gate(spec, [4.0, 5.0, 6.0], [0.1, -0.2, 0.3]))
    run.info.update(area_um2=1234.0, curves=[{
        "view": "schematic", "mos": "tt", "vdd": 3.3, "temp": 27.0, "vcm": [0.0, 1.65, 3.3],
        "gm_uS": [100.0, 110.0, 126.0], "gm_n_uS": [0.0, 50.0, 126.0],
        "gm_p_uS": [100.0, 60.0, 0.0]}])
    run.config["mc"] = {"seed": 7}
    before = (ROOT / "reports" / "input_stage.md").stat().st_mtime_ns
    path = R.write_report(kit, spec, "input_stage", out_dir=tmp_path, run=run)
    assert path == tmp_path / "input_stage.md" and (tmp_path / "input_stage_gm.png").exists()
    md = path.read_text()
    assert f"Worst gm variation: {max(vals):.2f} % before layout" in md
    assert "## Monte Carlo (3 runs" in md and "gm variation mean 5.00 %" in md
    assert "gm_p at Vcm = 0 is 100.0 uS" in md and "mean gm_tot 112.0 uS" in md
    assert (ROOT / "reports" / "input_stage.md").stat().st_mtime_ns == before
    with pytest.raises(ValueError, match="no report for cell"):
        R.write_report(kit, spec, "nokit_block", out_dir=tmp_path, run=run)
