"""gm_tot of the input stage over common mode (designs/input_stage.yaml as sized).

The sweeps held here are the input stage sign-off's own (the ``signoff_run`` fixture, its
short form's points: the nominal one, each row's worst of the last full sign-off and the
post-layout points), read back from its run folders; its AC-against-DC rows are its gate's.
Numbers asserted: gm variation under the 15 % row with
margin; exactly one pair conducting at each end, judged by the sign-off's gate
:func:`lithe_tiler.flow.one_pair_gate` (off pair under ``benches.gm.one_pair_frac`` of its
tail, a fraction), which fails just past that fraction at either end; AC and DC gm
agreeing within ``benches.gm.dc_check_tol`` (fraction) at ``dc_check_points`` Vcm points,
judged by :func:`lithe_tiler.flow.gm_acdc_gate`, which fails just past the tolerance on
either side and with one point too few or too many; the planted design faults
(``tests/faults/gm_*.patch``: the width ratio set to 1 on a copy of the design file)
failing the row at every point they run, through the sign-off's own steps and checker;
and the bench running unchanged on a parasitic-style netlist. A missing kit fails with
`nokit`.
"""
import re
from pathlib import Path

import numpy as np
import pytest

import faultlib
from lithe_tiler import flow
from lithe_tiler import gm as G
from lithe_tiler import sim
from lithe_tiler import spec as S
from lithe_tiler.design import load_design
from lithe_tiler.spec import load_spec
from lithe_tiler.steps import cell_dir

BUILD = Path(__file__).resolve().parents[1] / "build" / "tests" / "gm"
ROW_LIMIT = load_spec().rows["gm_variation"].limit / 100   # the spec's row, as a fraction
DESIGN_TARGET = 0.08      # sizing aim, margin under the row
FAULT_CLEAR = 0.20        # the planted fault must fail clearly


@pytest.fixture(scope="module")
def design(kit):
    return load_design(kit, "input_stage")


@pytest.fixture(scope="module")
def cell(design):
    return G.write_cell(design, BUILD / "cell.sp")


@pytest.fixture(scope="module")
def results(kit, spec, signoff_run):
    """{(corner, VDD, temp): GmResult}: the input stage sign-off's schematic gm sweeps (its
    short form's points, :func:`lithe_tiler.flow.gm_points`), read back from its run
    folders (``build/input_stage/gm_sch/...``) by :func:`lithe_tiler.gm.read_gm`, each the
    figure the sign-off recorded."""
    run = signoff_run
    ms = [m for m in run.measurements if m.row == "gm_variation" and m.view == "schematic"]
    cfgs = [c for c in run.config["gm"] if c["view"] == "schematic"]
    assert len(ms) == len(cfgs) > 0
    step = float(spec.benches["gm"]["vcm_step"])
    out = {}
    for m, c in zip(ms, cfgs):
        assert (c["vdd"], c["temp"]) == (float(m.point["vdd"]), float(m.point["temp"]))
        net = cell_dir(run.cell) / c["netlist"]
        plan = G.plan_gm(kit, net, [m.point["mos"]], [c["vdd"]], [c["temp"]], c["run_dir"],
                         step=step)
        (r,) = G.read_gm(kit, net, plan, step)
        assert 100 * r.variation == pytest.approx(m.value, rel=1e-12), r.label
        out[(r.corner, r.vdd, r.temp)] = r
    want = flow.gm_points(flow.spec_of(spec, run), run.info["views"])
    assert sorted(out) == sorted((p["mos"], float(p["vdd"]), float(p["temp"])) for p in want)
    return out


@pytest.fixture(scope="module")
def typical(results):
    return results[("tt", 3.3, 27.0)]


# ---------------------------------------------------------------- definitions
def test_variation_definition():
    assert G.variation([90e-6, 100e-6, 110e-6]) == pytest.approx(0.2)
    with pytest.raises(ValueError, match="not positive"):
        G.variation([-1e-4, -1e-4])


def _sweep(n_off=0.0, p_off=0.0, corner="tt", vdd=3.3, temp=27.0, tail=10e-6):
    """A synthetic gm sweep (GmResult; V, S, A) whose off pair carries ``n_off`` of the N
    pair's tail at Vcm = 0 and ``p_off`` of the P pair's at Vcm = VDD (fractions)."""
    vcm = G.vcm_grid(vdd, 0.025)
    ramp = vcm / vdd
    i_n, i_p = tail * ramp, tail * ramp[::-1]
    i_n[0], i_p[-1] = n_off * tail, p_off * tail
    gm = np.full(vcm.shape, 100e-6)
    return G.GmResult(corner=corner, vdd=vdd, temp=temp, vcm=vcm, gm_tot=gm, gm_n=gm / 2,
                      gm_p=gm / 2, i_n=i_n, i_p=i_p, variation=0.0)


@pytest.mark.parametrize("end", ["n", "p"])
@pytest.mark.parametrize("past,ok", [(1.01, False), (0.99, True)])
def test_one_pair_gate_just_past_its_limit_at_each_end(spec, end, past, ok):
    """The off pair at 1.01 x the spec's ``one_pair_frac`` of its tail (N pair at Vcm = 0,
    or P pair at Vcm = VDD) fails the gate, naming the point; 0.99 x passes."""
    frac = float(spec.benches["gm"]["one_pair_frac"])
    bad = _sweep(**{f"{end}_off": frac * past}, corner="ss", vdd=3.0, temp=125.0)
    g = flow.one_pair_gate(spec, [_sweep(), bad], "schematic")
    assert g.name == "one_pair_schematic" and g.ok is ok, g.detail
    assert f"limit {frac:.0%}" in g.detail
    assert g.data["worst"] == pytest.approx(frac * past, rel=1e-6)
    if not ok:
        assert g.data["bad"] == ["ss 3.0V 125C"] and "broken at ss 3.0V 125C" in g.detail


def test_one_pair_gate_fails_a_dead_pair_and_no_sweep(spec):
    dead = _sweep()
    dead.i_n = np.zeros_like(dead.i_n)                    # the N pair never conducts
    g = flow.one_pair_gate(spec, [dead], "lvs")
    assert g.name == "one_pair_lvs" and g.ok is False and "broken at tt 3.3V 27C" in g.detail
    g = flow.one_pair_gate(spec, [], "extracted")
    assert g.ok is False and "no sweep ran" in g.detail


def test_unsettled_supply_current_is_refused():
    flat = np.full(20, 12.5e-6)
    G._check_settled(Path("."), flat)
    bad = flat.copy()
    bad[0] = 134e-6                                   # a "transient op" left unsettled
    with pytest.raises(sim.SimError, match="unsettled"):
        G._check_settled(Path("."), bad)


def test_vcm_grid_covers_both_rails():
    g = G.vcm_grid(3.3, 0.025)
    assert g[0] == 0.0 and g[-1] == 3.3 and len(g) == 133
    with pytest.raises(ValueError):
        G.vcm_grid(3.3, 0.04)


# ---------------------------------------------------------------- the sized stage
def test_gm_variation_within_row_with_margin(results, typical):
    for r in list(results.values()) + [typical]:
        assert r.variation <= DESIGN_TARGET, f"{r.label}: {r.variation:.3f}"  # < ROW_LIMIT
        assert np.all(r.gm_tot > 0) and r.vcm[0] == 0.0 and r.vcm[-1] == r.vdd
    assert len(typical.vcm) == 133                    # 25 mV steps over 0..3.3 V


def test_exactly_one_pair_conducts_at_each_end(spec, results, typical):
    g = flow.one_pair_gate(spec, list(results.values()) + [typical], "schematic")
    assert g.ok is True and g.data["bad"] == [], g.detail
    for r in list(results.values()) + [typical]:
        assert r.one_pair_ok(float(S.load_spec().benches["gm"]["one_pair_frac"])), r.label
        assert abs(r.i_n[0]) < 0.01 * r.i_n[-1], r.label       # Vcm = 0: N pair off
        assert abs(r.i_p[-1]) < 0.01 * r.i_p[0], r.label       # Vcm = VDD: P pair off
        # and the conducting pair carries the whole gm at its rail
        assert r.gm_p[0] == pytest.approx(r.gm_tot[0], rel=1e-3)
        assert r.gm_n[-1] == pytest.approx(r.gm_tot[-1], rel=1e-3)


def test_rails_are_balanced_by_the_width_ratio(typical, design):
    """Kn = Kp: the two pairs give the same gm at their own rails (within 3 %)."""
    assert typical.gm_p[0] == pytest.approx(typical.gm_n[-1], rel=0.03)
    wn, wp = design.devices["M1"].w_total, design.devices["M3"].w_total
    assert design.devices["M1"].l == design.devices["M3"].l         # equal L (the paper's sec. 1.2)
    assert 3.0 <= wp / wn <= 4.5                                     # sg13_hv, not 3x


def test_stage_current_is_modest(typical):
    i_vdd = float(np.mean(typical.i_vdd))                  # MB8 + M8 (P tail or M5/M6)
    total = i_vdd + float(np.max(typical.i_n))             # + N pair fed by the fold
    assert 8e-6 <= i_vdd <= 20e-6
    assert 15e-6 <= total <= 30e-6


def test_config_records_what_ran(typical, design):
    c = typical.config
    assert (c["lib"], c["section"]) == ("cornerMOShv.lib", "mos_tt")
    assert (c["vdd"], c["temp"], c["step"]) == (3.3, 27.0, 0.025)
    op = design.operating
    assert (c["ibias"], c["vb5"], c["fold_n"], c["fold_p"]) == \
        (op["ibias"], op["vb5"], op["fold_n"], op["fold_p"])
    assert c["drain_n"] == pytest.approx(3.3 - op["fold_n"])
    assert 0.3 <= op["fold_n"] <= 0.5 and 0.3 <= op["fold_p"] <= 0.5
    deck = (Path(c["run_dir"]) / f"gm_tt{sim.DECK_SUFFIX}").read_text()    # the rendered bench
    assert re.search(r"^\.lib \S*cornerMOShv\.lib mos_tt$", deck, re.M)
    assert re.search(r"^Iibias ibias vss DC " + re.escape(f"{op['ibias']:.10g}"), deck, re.M)


# ---------------------------------------------------------------- AC versus DC
@pytest.fixture(scope="module")
def crosscheck(signoff_run):
    """The input stage sign-off's AC-against-DC rows (vcm V, gm_ac S, gm_dc S) at tt 3.3 V
    27 C (:func:`lithe_tiler.flow.crosscheck_step`), as its gate ``gm_ac_vs_dc`` holds
    them."""
    g = {g.name: g for g in signoff_run.gates}["gm_ac_vs_dc"]
    return [tuple(float(x) for x in row) for row in g.data["points"]]


def test_ac_and_dc_gm_agree_within_the_specs_tolerance(spec, crosscheck, typical):
    g = flow.gm_acdc_gate(spec, crosscheck)
    assert g.name == "gm_ac_vs_dc" and g.ok is True, g.detail
    assert g.data["worst"] < float(spec.benches["gm"]["dc_check_tol"])
    assert len(crosscheck) == int(spec.benches["gm"]["dc_check_points"])
    # the AC points of the cross-check are the sweep's own figures where they coincide
    same = 0
    for vcm, gm_ac, _ in crosscheck:
        i = int(np.argmin(np.abs(typical.vcm - vcm)))
        if abs(typical.vcm[i] - vcm) < 1e-9:
            assert gm_ac == pytest.approx(typical.gm_tot[i], rel=1e-6)
            same += 1
    assert same >= 1


def test_halved_or_flipped_gm_fails_the_gate(spec, crosscheck):
    tol = float(spec.benches["gm"]["dc_check_tol"])
    halved = [(v, a * 0.5, d) for v, a, d in crosscheck]
    flipped = [(v, -a, d) for v, a, d in crosscheck]
    flipped_dc = [(v, a, -d) for v, a, d in crosscheck]
    doubled_dc = [(v, a, 2 * d) for v, a, d in crosscheck]
    just_past = [(v, d * (1 + 1.01 * tol), d) for v, a, d in crosscheck]
    for rows in (halved, flipped, flipped_dc, doubled_dc, just_past):
        g = flow.gm_acdc_gate(spec, rows)
        assert g.ok is False, g.detail
        assert g.data["worst"] > tol
        assert f"(limit {100 * tol:.0f} %)" in g.detail


def _acdc_rows(n, f=1.0, at=2):
    """``n`` rows (vcm V, gm_ac S, gm_dc S) over 0.05..3.25 V; AC = DC except at row
    ``at``, where AC is ``f`` x DC."""
    vcms = np.linspace(0.05, 3.25, n)
    dc = 100e-6 * (1 + 0.05 * np.cos(vcms))
    return [(float(v), float(d * (f if k == at else 1.0)), float(d))
            for k, (v, d) in enumerate(zip(vcms, dc))]


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("past,ok", [(1.01, False), (0.99, True)])
def test_acdc_gate_just_past_its_tolerance_each_side(spec, side, past, ok):
    """AC gm_tot 1.01 x the spec's ``dc_check_tol`` above or below DC at one point fails
    the gate; 0.99 x passes."""
    n = int(spec.benches["gm"]["dc_check_points"])
    tol = float(spec.benches["gm"]["dc_check_tol"])
    g = flow.gm_acdc_gate(spec, _acdc_rows(n, 1 + side * tol * past))
    assert g.ok is ok, g.detail
    assert g.data["worst"] == pytest.approx(tol * past, rel=1e-9)
    assert f"worst {100 * tol * past:.2f} %" in g.detail


@pytest.mark.parametrize("extra", [-1, +1])
def test_acdc_gate_fails_one_point_too_few_or_too_many(spec, extra):
    n = int(spec.benches["gm"]["dc_check_points"])
    assert flow.gm_acdc_gate(spec, _acdc_rows(n)).ok is True
    g = flow.gm_acdc_gate(spec, _acdc_rows(n + extra))
    assert g.ok is False and f"at {n + extra} Vcm points" in g.detail
    assert f"{n} points planned" in g.detail


# ---------------------------------------------------------------- planted faults
#: the design faults held against the gm row (``limit: gm_variation ...``)
GM_FAULTS = [f for f in faultlib.all_faults(kind="design")
             if f.head["limit"].split()[:1] == ["gm_variation"]]
#: where a planted design fault runs: two points of the short form's (CI's) sign-off of the
#: gm row, the nominal one and the row's worst of the last full sign-off
FAULT_POINTS = ("tt 3.3V 27C", "sf 3.3V -40C")


def test_the_gm_rows_design_faults_are_there():
    """The requirement's fault for the gm row is a patch file (an empty list would leave the
    test below without a case)."""
    assert [f.name for f in GM_FAULTS if f.expect_fail] == ["gm_width_ratio_one"]
    assert all(f.what == "input_stage.yaml" for f in GM_FAULTS)


@pytest.mark.parametrize("fault", GM_FAULTS, ids=faultlib.ids(GM_FAULTS))
def test_a_planted_design_fault_against_the_gm_row(kit, spec, design, fault, tmp_path):
    """A patched copy of designs/input_stage.yaml, rendered and swept by the sign-off's own
    steps (:func:`lithe_tiler.flow.write_netlists`, :func:`lithe_tiler.flow.gm_step`) at
    :data:`FAULT_POINTS`, judged by :func:`lithe_tiler.flow.failures` (the row through
    :func:`lithe_tiler.spec.check`): ``expect: fail`` fails the gm row at every point
    it runs, and nothing else; ``expect: pass`` fails nothing."""
    planted = faultlib.planted_design(kit, fault, tmp_path / "design")
    changed = sorted(n for n in design.devices if planted.devices.get(n) != design.devices[n])
    assert changed, f"{fault.path.name} changes no device"
    ratio = planted.devices["M3"].w_total / planted.devices["M1"].w_total
    if fault.name == "gm_width_ratio_one":
        assert changed == ["M3", "M4"] and ratio == pytest.approx(1.0)
    nets = flow.write_netlists(kit, planted, tmp_path / "net")
    pts = [p for p in spec.short().view_points(spec.rows["gm_variation"], "schematic")
           if S.point_label(p) in FAULT_POINTS]
    assert len(pts) == len(FAULT_POINTS)
    ms, gates, _, res = flow.gm_step(kit, spec, nets["sp"], "schematic", pts,
                                     BUILD / "fault" / fault.name, 2)
    run = flow.SignoffRun(cell="input_stage", measurements=ms, gates=gates)
    v = {x.row.id: x for x in flow.verdicts(spec, run)}["gm_variation"]
    # (after the release the row's points not run here stand unmet: not this case)
    fails = [f for f in flow.failures(spec, run) if " unmet: " not in f]
    print(f"{fault.describe()}: Wp/Wn {ratio:.3g}; gm variation "
          + ", ".join(f"{r.label} {100 * r.variation:.2f} %" for r in res)
          + f" (limit {ROW_LIMIT:.0%}); {fails or 'nothing fails'}")
    assert len(ms) == len(pts) and {m.row for m in ms} == {"gm_variation"}
    if fault.expect_fail:
        assert v.status == "fail" and len(v.failing) == len(pts), (v.status, v.failing)
        assert fails == [f"row gm_variation fails at {', '.join(v.failing[:3])}"], fails
        assert fault.names == ["gm_variation"]
        assert min(r.variation for r in res) > ROW_LIMIT
        assert G.worst(res).variation > FAULT_CLEAR
    else:
        assert v.failing == [] and fails == [], fails


# ---------------------------------------------------------------- parasitic netlist
def parasitic_style(schematic: str) -> str:
    """A stand-in for an extracted netlist: pins in another order over two lines,
    every source terminal through its own 2 Ohm strap, 2 fF on every net, devices with
    pre_layout=0. Same pins, same subckt name."""
    lines = schematic.splitlines()
    out, nets, n = [], set(), 0
    for ln in lines:
        if ln.lower().startswith(".subckt"):
            t = ln.split()
            pins = t[2:]
            out.append(f".subckt {t[1]} {' '.join(reversed(pins[5:]))}")
            out.append("+ " + " ".join(reversed(pins[:5])))
        elif ln.startswith("X"):
            t = ln.split()
            n += 1
            s_int = f"{t[3]}_s{n}"
            out.append(" ".join([t[0], t[1], t[2], s_int] + t[4:]) + " pre_layout=0")
            out.append(f"Rp{n} {t[3]} {s_int} 2")
            nets.update([t[1], t[2], t[3]])
        elif ln.lower().startswith(".ends"):
            for i, net in enumerate(sorted(nets)):
                if net != "vss":
                    out.append(f"Cp{i} {net} vss 2f")
            out.append(ln)
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


def test_same_bench_runs_on_a_parasitic_netlist(kit, signoff_run, typical):
    """The sign-off's schematic of the stage made parasitic-style, swept by the same bench
    at tt 3.3 V 27 C on a 0.1 V grid (every fourth point of the sign-off's sweep): the
    same gm_tot, within 3 %, as the sign-off's sweep at those points."""
    sch = cell_dir(signoff_run.cell) / typical.config["netlist"]
    pex = BUILD / "pex" / "cell_rc.sp"
    pex.parent.mkdir(parents=True, exist_ok=True)
    pex.write_text(parasitic_style(sch.read_text()))
    name, ports = sim.subckt_ports(pex, required=G.PINS)
    assert ports != list(G.PINS)                          # really another pin order
    (r,) = G.run_gm(kit, pex, corners=["tt"], vdds=[3.3], temps=[27],
                    run_root=BUILD / "pex" / "runs", workers=1, step=0.1)
    assert r.config["bench"] == typical.config["bench"] == "gm.sp.j2"
    at = [int(i) for i in np.flatnonzero(np.isin(np.round(typical.vcm, 6), np.round(r.vcm, 6)))]
    assert len(at) == len(r.vcm) == 34 and np.allclose(typical.vcm[at], r.vcm)
    assert np.allclose(r.gm_tot, typical.gm_tot[at], rtol=0.03)
    assert r.variation == pytest.approx(G.variation(typical.gm_tot[at]), abs=0.01)
    assert r.one_pair_ok(float(S.load_spec().benches["gm"]["one_pair_frac"]))
