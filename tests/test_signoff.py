"""The whole sign-off path of the input stage (a block of its own, laid out), as CI runs it
(the short form: the schematic view at corner set ci, the post-layout views at their own
points): every gate must pass, the gm row must be met before and after layout, and the
benches must have run exactly the corners, supplies, temperatures, MC count and seed that
the spec file names for the run's form."""
import pytest

from lithe_tiler import flow
from lithe_tiler import spec as S


def test_gm_row_met_before_and_after_layout(spec, signoff_run):
    form = flow.spec_of(spec, signoff_run)
    v = {x.row.id: x for x in S.check(form, signoff_run.measurements)}["gm_variation"]
    assert v.status == "met", (v.failing, v.missing[:5])
    views = {m.view for m in signoff_run.measurements if m.row == "gm_variation"}
    assert views == {"schematic", "lvs", "extracted"}
    assert v.worst <= spec.rows["gm_variation"].limit


@pytest.mark.parametrize("gate", ["dummy_bias", "one_pair_schematic", "one_pair_extracted",
                                  "gm_ac_vs_dc", "mc_yield_gm_variation", "drc", "lvs",
                                  "layout_check", "pex", "pex_kpex", "lvs_view_gm", "one_pair_lvs",
                                  "analysis_proof"])
def test_gate_passes(signoff_run, gate):
    g = {g.name: g for g in signoff_run.gates}
    assert gate in g, f"gate {gate} did not run"
    assert g[gate].ok, g[gate].detail
    assert gate in signoff_run.info["gates_planned"]


def test_the_extracted_view_is_held_against_klayout_pex(spec, signoff_run):
    """The sign-off's second extraction: every net of the input stage within the spec's
    factor of Magic's capacitance, planned with the other layout gates."""
    assert "pex_kpex" in flow.LAYOUT_GATES
    g = {g.name: g for g in signoff_run.gates}["pex_kpex"]
    assert g.data["factor"] == spec.bench("pex")["kpex_factor"] == 2.0
    nets = ["vdd", "vss", "inp", "inn", "dn1", "dn2", "dp1", "dp2", "ibias", "vb5", "nm",
            "tailn", "tailp"]
    assert list(g.data["ratio"]) == nets and g.data["problems"] == []
    for n in nets:
        assert 0.5 <= g.data["ratio"][n] <= 2.0, n
        assert g.data["kpex_fF"][n] > 1.0 and g.data["magic_fF"][n] > 1.0, n
    assert g.data["t_kpex_s"] > 0


def test_a_planned_gate_that_did_not_run_fails(spec, signoff_run):
    """A gate the run planned but never reached (a run stopped half way) is a failure in
    flow.failures, which `check` and the sign-off's exit status use."""
    assert set(signoff_run.info["gates_planned"]) == {g.name for g in signoff_run.gates}
    cut = flow.SignoffRun.from_json(signoff_run.to_json())
    cut.gates = [g for g in cut.gates if g.name != "analysis_proof"]
    assert "gate analysis_proof did not run" in flow.failures(spec, cut)
    assert not flow.failures(spec, signoff_run)


def test_the_input_stage_block_holds_its_one_row_in_all_three_views(spec, signoff_run):
    vs = flow.verdicts(spec, signoff_run)
    assert [v.row.id for v in vs] == ["gm_variation"]
    assert vs[0].status == "met" and vs[0].pending == ()
    assert S.unmet(vs) == []
    assert not flow.failures(spec, signoff_run)
    assert signoff_run.info["rows_planned"] == [["gm_variation", v] for v in
                                                ("schematic", "lvs", "extracted")]


def test_benches_ran_the_spec_corners(spec, signoff_run):
    """Config test: what the gm bench actually ran equals the spec's corner sets: the
    schematic view at the row's points in the run's form and at the post-layout points
    (the layout views are held against it there; in the full form they are among the
    row's), the layout views at the post-layout points."""
    ran = signoff_run.config["gm"]
    form = flow.spec_of(spec, signoff_run)
    got = {(c["view"], c["section"], round(c["vdd"], 3), round(c["temp"], 2)) for c in ran}
    sch = form.view_points(form.rows["gm_variation"], "schematic") + spec.points("postlayout")
    want = {("schematic", f"mos_{p['mos']}", round(p["vdd"], 3), round(p["temp"], 2))
            for p in sch}
    short = len({S._key(p) for p in spec.points(S.SHORT_SET) + spec.points("postlayout")})
    assert len(want) == {"full": 30, "short": short}[signoff_run.info["form"]]
    for view in ("lvs", "extracted"):
        want |= {(view, f"mos_{p['mos']}", round(p["vdd"], 3), round(p["temp"], 2))
                 for p in spec.points("postlayout")}
    assert got == want
    assert len(ran) == len(want)
    assert {c["lib"] for c in ran} == {"cornerMOShv.lib"}
    assert {round(c["step"], 4) for c in ran} == {spec.benches["gm"]["vcm_step"]}
    rc = {c.get("rc") for c in ran if c["view"] in ("lvs", "extracted")}
    assert rc == {p["rc"] for p in spec.points("postlayout")}


def test_mc_ran_the_spec_count_and_seed(spec, signoff_run):
    mc, want = signoff_run.config["mc"], spec.benches["mc"]
    assert mc["n"] == want["n_ci"] and mc["seed"] == want["seed"]
    # global and local variation together: the kit's _stat and _mismatch sections of the
    # spec's corner (and of its paired RES/CAP corners)
    assert mc["variation"] == want["variation"] == "global+local"
    assert mc["sections"][:2] == [f"mos_{want['mos']}_stat", f"mos_{want['mos']}_mismatch"]
    assert round(mc["vdd"], 3) == want["vdd"] and round(mc["temp"], 2) == want["temp"]
    g = {g.name: g for g in signoff_run.gates}["mc_yield_gm_variation"]
    assert len(g.data["variation_pct"]) == want["n_ci"]


def _within_factor(a: float, b: float, f: float = 2.0) -> bool:
    return a > 0 and b > 0 and 1 / f <= a / b <= f


def test_mc_offset_agrees_with_pelgrom_hand_estimate(kit, spec, signoff_run, tmp_path):
    """Independent method for the reported offset: sigma(Vos) from the kit's area-law
    coefficients, weighted by each pair's share of gm_tot at the offset's common mode (the
    gm bench at the Monte Carlo's own point, tt 3.0 V 27 C, run here through the
    sign-off's step: the short form's points do not hold it)."""
    import numpy as np
    from lithe_tiler.design import load_design
    from lithe_tiler.mc import mc_point
    mc = spec.benches["mc"]
    d = load_design(kit, "input_stage")
    nets = flow.write_netlists(kit, d, tmp_path / "net")
    *_, res = flow.gm_step(kit, spec, nets["sp"], "schematic", [mc_point(spec)],
                           tmp_path / "gm", 1)
    (curve,) = flow.gm_curves(res, "schematic")
    assert (curve["mos"], curve["vdd"], curve["temp"]) == (mc["mos"], mc["vdd"], mc["temp"])
    vcm = float(signoff_run.config["mc"]["vcm_offset"])
    gmn = np.interp(vcm, curve["vcm"], curve["gm_n_uS"])
    gmp = np.interp(vcm, curve["vcm"], curve["gm_p_uS"])
    sig = {}
    for kind, dev in (("nmos", d.devices["M1"]), ("pmos", d.devices["M3"])):
        a = kit.mos_mismatch(kind)["delvto"]
        sig[kind] = np.sqrt(2) * a / np.sqrt(dev.w_total * dev.l)          # V, one pair
    hand = np.hypot(gmn * sig["nmos"], gmp * sig["pmos"]) / (gmn + gmp)
    off = np.array({g.name: g for g in signoff_run.gates}["mc_yield_gm_variation"]
                   .data["offset_mV"]) * 1e-3
    assert _within_factor(off.std(ddof=1), hand), (off.std(ddof=1), hand)
    assert abs(off.mean()) < 2 * off.std(ddof=1)


def test_reported_area_agrees_with_the_drawn_arrays(kit, signoff_run):
    """Independent method for the area: the GDS bounding box the report prints against
    the sum of the drawn cell instances' boxes (must be smaller, and not by 2x)."""
    import klayout.db as kdb
    from lithe_tiler.steps import cell_dir
    ly = kdb.Layout()
    ly.read(str(cell_dir("input_stage") / "input_stage.gds"))
    top = ly.top_cell()
    inst_area = sum(i.bbox().width() * i.bbox().height() for i in top.each_inst()) * ly.dbu ** 2
    area = signoff_run.info["area_um2"]
    assert inst_area < area * 1.0001 and _within_factor(area, inst_area)
