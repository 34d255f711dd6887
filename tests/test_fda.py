"""The whole amplifier at schematic level, as CI runs it (one sign-off of the default
block per session, in the short form: the rows of pvt30 at corner set ci): every binding
row met at every point of the run's form (``flow.spec_of``), every figure against its
second method, the benches run at exactly those points with the spec's RES/CAP pairing,
and the planted faults -- a figure a factor of 2 off, a swapped sign or sense, the
differential and CM results swapped, and patched copies of the design file
(``tests/faults/pm_*.patch``: Cc removed, Cc just past and just inside the phase-margin
row at its worst point) -- caught by the functions the sign-off itself calls."""
from dataclasses import replace

import pytest

import faultlib
from lithe_tiler import steps
from lithe_tiler import flow
from lithe_tiler import spec as S
from lithe_tiler.design import load_design
from lithe_tiler.layout.tiler import place_design

BINDING = ("dc_gain", "ugbw", "phase_margin", "gm_variation", "supply_current", "cmfb_gain")
LOOP_GATES = ("xcheck_dc_gain", "xcheck_ugbw", "xcheck_pm_dm", "xcheck_pm_cm", "xcheck_ugf_cm",
              "xcheck_cmfb_gain")


@pytest.fixture(scope="module")
def design(kit):
    return load_design(kit, "fda")


@pytest.fixture(scope="module")
def loops(kit, spec, design, fda_run, tmp_path_factory):
    """The loop-gain bench and its second methods at the nominal point and each loop row's
    worst point, through the sign-off's own functions (identical decks: served from the
    run cache when the sign-off ran them)."""
    d = tmp_path_factory.mktemp("loops")
    nets = flow.write_netlists(kit, design, d / "net")
    worst = {v.row.id: v.worst_at for v in flow.verdicts(spec, fda_run)}
    labels = {"tt 3.3V 27C"} | {worst[r] for r in flow.LOOP_ROWS}
    labels |= {lab for lab, v in fda_run.info["loops"].items()
               if v["pm_dm"] == min(x["pm_dm"] for x in fda_run.info["loops"].values())}
    pts = [p for p in steps.union_points(flow.spec_of(spec, fda_run), flow.LOOP_ROWS,
                                         "schematic") if S.point_label(p) in labels]
    ms, res, cfgs, probe = flow.loop_gain_step(kit, spec, design, nets["sp"], "schematic", pts,
                                               d / "probe", 2)
    second = flow.loop_second_methods(kit, spec, design, nets["sp"], probe, res, d / "second", 2)
    return res, second


# ------------------------------------------------------------------ rows and gates
def test_every_binding_row_met_at_every_point_of_the_run(spec, fda_run):
    ran = flow.spec_of(spec, fda_run)
    vs = {v.row.id: v for v in flow.verdicts(spec, fda_run)}
    for rid in BINDING:
        v = vs[rid]
        assert v.status == "met", (rid, v.failing, v.missing[:3])
        assert v.n == len(ran.view_points(ran.rows[rid], "schematic")) and not v.missing, rid
        assert v.margin > 0, rid
    assert S.unmet(list(vs.values())) == []
    assert vs["gm_variation"].pending == ("lvs", "extracted")
    assert not flow.failures(spec, fda_run)


def test_every_planned_gate_ran_and_passed(spec, fda_run):
    g = {x.name: x for x in fda_run.gates}
    planned = flow.planned_gates(spec, "fda")
    assert fda_run.info["gates_planned"] == planned
    assert set(planned) == ({"dummy_bias", "one_pair_schematic", "analysis_proof", "gm_ac_vs_dc",
                             "mc_yield_gm_variation", "xcheck_supply"} | set(LOOP_GATES)
                            | set(flow.MC_GATES) | {"xcheck_noise", "xcheck_psrr", "xcheck_cmrr",
                                                    "xcheck_slew", "xcheck_settle", "xcheck_swing",
                                                    "xcheck_balanced", "balanced_cm_loop",
                                                    "xcheck_balanced_cm_loop", "xcheck_icm", "one_state",
                                                    "one_state_kick", "xcheck_follow",
                                                    "xcheck_thd"})
    for name in planned:
        assert name in g, f"gate {name} did not run"
        assert g[name].ok, g[name].detail
    # no layout gate for a block at schematic level
    assert not set(g) & set(flow.LAYOUT_GATES)


def test_plan_follows_the_rows_bench_field(spec):
    p = flow.plan(spec, spec.block("fda"))
    assert p.benches == {b: ["schematic"] for b in (
        "gm", "loop_gain", "supply", "mc", "noise", "psrr", "cmrr", "slew", "swing", "balanced",
        "balanced_lg", "icm", "follow", "thd")}
    assert list(p.benches) == ["gm", "loop_gain", "supply", "mc", "noise", "psrr", "cmrr",
                               "slew", "swing", "balanced", "balanced_lg", "icm", "follow",
                               "thd"]
    assert p.no_bench == []
    # swing has no row: it comes with the slew row's bench; balanced has its own row
    no_slew = replace(spec, rows=dict(spec.rows, slew=replace(spec.rows["slew"], bench="nokit_bench")))
    q = flow.plan(no_slew, no_slew.block("fda")).benches
    assert not {"slew", "swing"} & set(q) and "balanced" in q
    assert not p.layout
    # a binding row naming a bench that does not exist stops the plan
    bad = replace(spec, rows=dict(spec.rows, ugbw=replace(spec.rows["ugbw"], bench="nokit_bench")))
    with pytest.raises(S.SpecError, match="names bench 'nokit_bench'"):
        flow.plan(bad, bad.block("fda"))
    # the bench field is used: moving a row to another bench moves what runs
    moved = replace(spec, rows=dict(spec.rows, supply_current=replace(
        spec.rows["supply_current"], bench="loop_gain")))
    assert "supply" not in flow.plan(moved, moved.block("fda")).benches


def test_the_table_prints_worst_point_limit_brief_and_margin(spec, fda_run):
    text = flow.summary(spec, fda_run)
    vs = {v.row.id: v for v in flow.verdicts(spec, fda_run)}
    for rid in BINDING:
        line = next(ln for ln in text.splitlines() if ln.startswith(rid + " "))
        v, r = vs[rid], spec.rows[rid]
        assert v.worst_at[:20] in line and f"{r.limit:g} {r.unit}" in line and "met" in line
        assert f"{v.margin:.4g}" in line
    assert "built binding rows that miss, which fail CI: 0)" in text
    assert "MISSES slew (fda): stretch, worst " in text      # the stretch row that misses
    assert "phase margin, differential loop" in text and "phase margin, CM loop" in text
    assert text.startswith("Sign-off run of fda")


def test_phase_margin_row_takes_the_worse_loop(spec, fda_run):
    loops = fda_run.info["loops"]
    ms = {S.point_label(m.point): m.value for m in fda_run.measurements
          if m.row == "phase_margin"}
    assert set(ms) == set(loops)
    for lab, v in loops.items():
        assert ms[lab] == pytest.approx(min(v["pm_dm"], v["pm_cm"]), abs=1e-3)
    # at the worst point the CM loop binds (it carries the mirror and follower poles)
    w = min(ms, key=ms.get)
    assert loops[w]["pm_cm"] < loops[w]["pm_dm"]


# ------------------------------------------------------------------ what the benches ran
def test_benches_ran_the_spec_points_with_their_res_and_cap_corners(spec, fda_run):
    form = flow.spec_of(spec, fda_run)
    pts = form.view_points(form.rows["dc_gain"], "schematic")
    assert all(form.view_points(form.rows[r], "schematic") == pts for r in BINDING)
    want = {(f"mos_{p['mos']}", f"res_{p['res']}", f"cap_{p['cap']}", round(p["vdd"], 3),
             round(p["temp"], 2)) for p in pts}
    assert len(want) == len(pts) == {"full": 30, "short": len(spec.points(S.SHORT_SET))}[
        fda_run.info["form"]]
    for bench in ("loop_gain", "supply"):
        ran = fda_run.config[bench]
        got = {(c["section"], c["res_section"], c["cap_section"], round(c["vdd"], 3),
                round(c["temp"], 2)) for c in ran}
        assert got == want and len(ran) == len(want), bench
        assert {c["lib"] for c in ran} == {"cornerMOShv.lib"}
        assert {c["res_lib"] for c in ran} == {"cornerRES.lib"}
        assert {c["cap_lib"] for c in ran} == {"cornerCAP.lib"}
        assert all(c["vocm"] == pytest.approx(c["vdd"] / 2) for c in ran)
    lg = spec.benches["loop_gain"]
    for c in fda_run.config["loop_gain"]:
        assert (c["cl"], c["fstart"], c["fstop"], c["ppd"]) == \
               (lg["cl"], lg["fstart"], lg["fstop"], lg["ppd"])
        assert c["netlist"] == "fda_probe.sp"
    gm = {(c["section"], round(c["vdd"], 3), round(c["temp"], 2)) for c in fda_run.config["gm"]}
    assert gm == {(f"mos_{p['mos']}", round(p["vdd"], 3), round(p["temp"], 2)) for p in pts}
    assert {c["netlist"] for c in fda_run.config["gm"]} == {"input_stage.sp"}
    mc, want_mc = fda_run.config["mc"], spec.benches["mc"]
    assert (mc["n"], mc["seed"]) == (want_mc["n_ci"], want_mc["seed"])


def test_second_methods_ran_at_the_nominal_and_each_rows_worst_point(spec, fda_run):
    worst = {v.row.id: v.worst_at for v in flow.verdicts(spec, fda_run)}
    ran = fda_run.config["crosscheck"]
    for row in flow.LOOP_ROWS:
        want = ["tt 3.3V 27C"] + ([worst[row]] if worst[row] != "tt 3.3V 27C" else [])
        assert ran[row] == want, row
    g = {x.name: x for x in fda_run.gates}
    labs = lambda name: [p[0].split(" Vcm")[0] for p in g[name].data["pairs"]]  # noqa: E731
    assert labs("xcheck_dc_gain") == ran["dc_gain"]
    assert labs("xcheck_cmfb_gain") == ran["cmfb_gain"]
    assert labs("xcheck_ugbw") == ran["ugbw"]
    assert set(ran["phase_margin"]) <= set(labs("xcheck_pm_dm"))
    assert set(ran["phase_margin"]) <= set(labs("xcheck_pm_cm")) == set(labs("xcheck_ugf_cm"))
    assert labs("xcheck_supply")[-1] == worst["supply_current"]


def test_the_gm_row_is_the_signed_off_input_stage(kit, spec, design, fda_run, tmp_path):
    """The FDA holds the input stage as a sub-cell: its netlist in the FDA's file is the
    input stage's own, byte for byte, and the gm bench ran on it."""
    nets = flow.write_netlists(kit, design, tmp_path)
    stage = load_design(kit, "input_stage")
    own = flow.render_cell(stage, "x", place_design(stage).dummies)
    assert nets["subs"]["input_stage"].read_text() == own
    assert nets["sp"].read_text().startswith(own)
    assert "XIN vdd vss inp inn dn1 dn2 dp1 dp2 ibias vb5 nm input_stage" in nets["sp"].read_text()


# ------------------------------------------------------------------ planted faults
def test_loop_gates_pass_on_the_real_results(spec, loops):
    res, second = loops
    gates = flow.loop_gates(spec, res, second)
    assert [g.name for g in gates] == list(LOOP_GATES)
    assert all(g.ok for g in gates), [g.detail for g in gates if not g.ok]


def _plant(res, **figs):
    """Results with one loop's figures replaced (dm=..., cm=...)."""
    return [replace(r, **{k: v(r) for k, v in figs.items()}) for r in res]


def _failing(spec, res, second):
    return {g.name for g in flow.loop_gates(spec, res, second) if not g.ok}


@pytest.mark.parametrize("fault,gate", [
    (lambda r: {"dm": replace(r.dm, t0=2 * r.dm.t0)}, "xcheck_dc_gain"),
    (lambda r: {"dm": replace(r.dm, ugf=2 * r.dm.ugf)}, "xcheck_ugbw"),
    (lambda r: {"dm": replace(r.dm, ugf=0.5 * r.dm.ugf)}, "xcheck_ugbw"),
    (lambda r: {"dm": replace(r.dm, pm=2 * r.dm.pm)}, "xcheck_pm_dm"),
    (lambda r: {"cm": replace(r.cm, t0=2 * r.cm.t0)}, "xcheck_cmfb_gain"),
    (lambda r: {"cm": replace(r.cm, pm=2 * r.cm.pm)}, "xcheck_pm_cm"),
    (lambda r: {"cm": replace(r.cm, pm=r.cm.pm - 180.0)}, "xcheck_pm_cm"),     # sense
    (lambda r: {"cm": replace(r.cm, ugf=2 * r.cm.ugf)}, "xcheck_ugf_cm"),
    (lambda r: {"dm": replace(r.dm, t0=-r.dm.t0)}, "xcheck_dc_gain"),          # sign
    (lambda r: {"cm": replace(r.cm, t0=-r.cm.t0)}, "xcheck_cmfb_gain"),        # sign
    (lambda r: {"dm": replace(r.dm, pm=r.dm.pm - 180.0)}, "xcheck_pm_dm"),     # sense
])
def test_a_figure_off_by_2_or_of_the_wrong_sign_fails_its_check(spec, loops, fault, gate):
    res, second = loops
    bad = [replace(r, **fault(r)) for r in res]
    assert _failing(spec, bad, second) == {gate}


def test_dm_and_cm_results_swapped_fail_every_loop_check(spec, loops):
    res, second = loops
    swapped = [replace(r, dm=r.cm, cm=r.dm) for r in res]
    assert _failing(spec, swapped, second) == set(LOOP_GATES)


@pytest.mark.parametrize("kind,key,tol_key", [("ol", None, "dc_gain_db"),
                                              ("cm", None, "cmfb_db"),
                                              ("lc", "ugf", "ugbw_rel"),
                                              ("lc", "pm", "pm_deg"),
                                              ("lccm", "ugf", "ugbw_rel"),
                                              ("lccm", "pm", "pm_deg")])
def test_second_method_just_past_its_tolerance_fails_on_each_side(spec, loops, kind, key,
                                                                  tol_key):
    res, second = loops
    tol = float(spec.benches["crosscheck"][tol_key])
    gate = {"ol": "xcheck_dc_gain", "cm": "xcheck_cmfb_gain"}.get(kind) or {
        ("lc", "ugf"): "xcheck_ugbw", ("lc", "pm"): "xcheck_pm_dm",
        ("lccm", "ugf"): "xcheck_ugf_cm", ("lccm", "pm"): "xcheck_pm_cm"}[(kind, key)]
    by = {S.point_label(r.point): r for r in res}
    for side in (-1, 1):
        for margin, fails in ((1.01, True), (0.99, False)):
            s2 = dict(second, **{kind: dict(second[kind])})
            for lab in s2[kind]:
                r = by[lab]
                if kind == "ol":
                    s2[kind][lab] = r.dm.t0 * 10 ** (side * margin * tol / 20)
                elif kind == "cm":
                    s2[kind][lab] = r.cm.t0 * 10 ** (side * margin * tol / 20)
                else:
                    loop = r.dm if kind == "lc" else r.cm
                    if key == "ugf":
                        # |probe - second| / second = margin * tol
                        s2[kind][lab] = replace(s2[kind][lab],
                                                ugf=loop.ugf / (1 + side * margin * tol))
                    else:
                        s2[kind][lab] = replace(s2[kind][lab], pm=loop.pm + side * margin * tol)
            failing = _failing(spec, res, s2)
            assert (gate in failing) == fails, (kind, key, side, margin)


def test_supply_check_catches_factor_2_sign_and_just_past_its_tolerance(kit, spec, design,
                                                                       fda_run, tmp_path):
    pts = [p for p in spec.points("pvt30") if S.point_label(p) in
           {"tt 3.3V 27C", next(v.worst_at for v in flow.verdicts(spec, fda_run)
                                if v.row.id == "supply_current")}]
    ms, res, _ = flow.supply_step(kit, spec, design, steps.cell_dir("fda") / "fda.sp", "schematic",
                                  pts, tmp_path, 2)
    assert flow.supply_gate(spec, res, ms).ok
    tol = float(spec.benches["crosscheck"]["supply_rel"])
    for f, ok in ((2.0, False), (-1.0, False), (1 + 1.01 * tol, False), (1 - 1.01 * tol, False),
                  (1 + 0.99 * tol, True), (1 - 0.99 * tol, True)):
        bad = [replace(r, i_vdd=r.i_vdd * f) for r in res]
        assert flow.supply_gate(spec, bad, ms).ok is ok, f


#: the design faults held against the phase-margin row (``limit: phase_margin ...``)
PM_FAULTS = [f for f in faultlib.all_faults(kind="design")
             if f.head["limit"].split()[:1] == ["phase_margin"]]


def _pm_lines(res) -> str:
    """Both loops' phase margins (deg) per point."""
    return "; ".join(f"{S.point_label(r.point)} {min(r.dm.pm, r.cm.pm):.2f} deg "
                     f"(differential {r.dm.pm:.2f}, CM {r.cm.pm:.2f})" for r in res)


def test_the_phase_margin_rows_design_faults_are_there():
    """Cc removed, Cc just past and Cc just inside the row are patch files on a copy of
    designs/fda.yaml (an empty list would leave the test below without a case)."""
    assert {f.name: f.head["expect"] for f in PM_FAULTS} == {
        "pm_cc_removed": "fail", "pm_cc_just_past": "fail", "pm_cc_just_inside": "pass"}
    assert all(f.what == "fda.yaml" for f in PM_FAULTS)


@pytest.fixture(scope="module")
def pm_points(kit, spec, design, fda_run, tmp_path_factory):
    """The design's own loop gain at every point of the phase-margin row, through the
    sign-off's step (decks identical to the sign-off's: served from the run cache when it
    ran them), and the row's check points by the sign-off's rule
    (:func:`lithe_tiler.flow.check_points`): the nominal point and the row's worst point.
    Returns (check points, {label: LoopResult} of the design at them, {label: the row's
    figure, deg} at every point the row is held at in the sign-off's form (``fda_run``'s:
    the short form's in CI, where its worst point of the last full sign-off is one))."""
    d = tmp_path_factory.mktemp("pm_design")
    nets = flow.write_netlists(kit, design, d / "net")
    form = flow.spec_of(spec, fda_run)
    pts = form.view_points(form.rows["phase_margin"], "schematic")
    ms, res, _, _ = flow.loop_gain_step(kit, spec, design, nets["sp"], "schematic", pts,
                                        d / "lg", 2)
    assert len(res) == len(pts) == len({S.point_label(m.point) for m in fda_run.measurements
                                        if m.row == "phase_margin"})
    check = flow.check_points(spec, ms, ["phase_margin"])["phase_margin"]
    by = {S.point_label(r.point): r for r in res}
    row = {S.point_label(m.point): m.value for m in ms if m.row == "phase_margin"}
    return check, {S.point_label(p): by[S.point_label(p)] for p in check}, row


def test_the_designs_cc_passes_the_phase_margin_row_at_its_worst_point(spec, fda_run,
                                                                       pm_points):
    """The design's own Cc (the case inside the row every planted Cc is held beside): the
    phase-margin row met at the nominal point and at its worst of the points the row is held
    at (the sign-off's form), where the CM loop binds."""
    check, res, row = pm_points
    limit = spec.rows["phase_margin"].limit
    labels = [S.point_label(p) for p in check]
    print(f"design's Cc: {_pm_lines(res.values())}; the row over {len(row)} points "
          f"{min(row.values()):.2f}..{max(row.values()):.2f} deg")
    assert labels[0] == "tt 3.3V 27C" and len(labels) == 2, labels
    assert labels[1] == min(row, key=row.get)
    assert set(row) == {S.point_label(m.point) for m in fda_run.measurements
                        if m.row == "phase_margin"}
    worst = res[labels[1]]
    assert row[labels[1]] == min(worst.dm.pm, worst.cm.pm) and worst.cm.pm < worst.dm.pm
    run = flow.SignoffRun(cell="fda", measurements=flow.loop_measurements(res.values(),
                                                                          "schematic"))
    assert [f for f in flow.failures(spec, run) if " unmet: " not in f] == []
    assert min(row.values()) >= limit


@pytest.mark.parametrize("fault", PM_FAULTS, ids=faultlib.ids(PM_FAULTS))
def test_a_planted_cc_against_the_phase_margin_row(kit, spec, design, pm_points, fault,
                                                   tmp_path):
    """A patched copy of designs/fda.yaml (Cc removed, or both plates alike made smaller),
    through the sign-off's own steps (:func:`lithe_tiler.flow.write_netlists`,
    :func:`lithe_tiler.flow.loop_gain_step`) at the phase-margin row's check points (the
    nominal and the design's worst point), judged by :func:`lithe_tiler.flow.failures`:
    ``expect: fail`` fails the row, and nothing else, at the worst point at least; a
    ``*_just_past`` case misses the limit there by less than 2 deg and meets it at the
    nominal point; ``expect: pass`` fails nothing, a ``*_just_inside`` case within 2 deg of
    the limit."""
    check, ours, _ = pm_points
    limit = spec.rows["phase_margin"].limit
    planted = faultlib.planted_design(kit, fault, tmp_path / "design")
    cc = [planted.devices.get(n) for n in ("CC1", "CC2")]
    if cc == [None, None]:
        assert "ccomp" not in planted.groups
    else:                                          # both sides alike, smaller than the design's
        assert None not in cc and (cc[0].w, cc[0].l, cc[0].units) == (cc[1].w, cc[1].l,
                                                                       cc[1].units)
        assert cc[0].area < design.devices["CC1"].area
    nets = flow.write_netlists(kit, planted, tmp_path / "net")
    if cc == [None, None]:
        body = nets["sp"].read_text().split(".subckt fda ")[1].splitlines()
        # no plate left on the Rc nodes (the CMFB's own plates stay)
        assert not [ln for ln in body if "cap_cmim" in ln and {"czp", "czn"} & set(ln.split())]
    ms, res, _, _ = flow.loop_gain_step(kit, spec, planted, nets["sp"], "schematic", check,
                                        tmp_path / "lg", 2)
    run = flow.SignoffRun(cell="fda", measurements=ms)
    # (after the release the rows measured at no other point stand unmet: not this case)
    fails = [f for f in flow.failures(spec, run) if " unmet: " not in f]
    pm = {S.point_label(m.point): m.value for m in ms if m.row == "phase_margin"}
    worst = S.point_label(check[-1])
    print(f"{fault.describe()}: {_pm_lines(res)}; the design's Cc there: "
          f"{_pm_lines([ours[worst]])}; {fails or 'nothing fails'}")
    assert set(pm) == set(ours) and all(pm[lab] < min(ours[lab].dm.pm, ours[lab].cm.pm)
                                        for lab in pm)
    failing = [lab for lab in pm if pm[lab] < limit]
    if fault.expect_fail:
        assert worst in failing and fault.names == ["phase_margin"]
        assert fails == [f"row phase_margin fails at {', '.join(failing)}"], fails
    else:
        assert fails == [] and failing == [], fails
    if fault.name.endswith("_just_past"):
        assert limit - 2 < pm[worst] < limit and len(failing) == 1, pm
    if fault.name.endswith("_just_inside"):
        assert limit <= pm[worst] < limit + 2, pm
    if fault.name == "pm_cc_removed":
        assert all(v < limit - 50 for v in pm.values()), pm


def test_a_dummy_in_the_wrong_well_fails_the_dummy_gate(kit, design):
    placements = {"fda": place_design(design)}
    assert flow.dummy_gate(placements).ok
    arr = next(a for a in placements["fda"].arrays.values() if a.body == "mp")
    bad = replace(arr.dummies[0], d="vdd", g="vdd", s="vdd")
    arr.dummies = (bad,) + tuple(arr.dummies[1:])
    g = flow.dummy_gate(placements)
    assert not g.ok and bad.name in g.detail and "its well net mp" in g.detail


def test_second_methods_ran_with_the_specs_tolerances(spec, fda_run):
    cfg = spec.benches["crosscheck"]
    g = {x.name: x for x in fda_run.gates}
    for name, key, kind in (("xcheck_dc_gain", "dc_gain_db", "db"),
                            ("xcheck_ugbw", "ugbw_rel", "rel"),
                            ("xcheck_pm_dm", "pm_deg", "deg"),
                            ("xcheck_pm_cm", "pm_deg", "deg"),
                            ("xcheck_ugf_cm", "ugbw_rel", "rel"),
                            ("xcheck_cmfb_gain", "cmfb_db", "db"),
                            ("xcheck_supply", "supply_rel", "rel")):
        assert (g[name].data["tol"], g[name].data["kind"]) == (cfg[key], kind), name
        assert g[name].data["worst"] <= cfg[key]
        assert len(g[name].data["pairs"]) >= 2, name
