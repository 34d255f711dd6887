"""The large-signal benches of the whole amplifier (lithe_tiler/large.py): slew and
settling, output swing, the balanced-amplifier paper's unit; their second methods and the gates
the sign-off calls.

* Gate functions with planted values: just past each tolerance on each side (fail), just
  inside (pass), a factor of 2, a swapped edge or sign, min taken for max.
* The figures' arithmetic on synthetic curves (edge slope and settling, swing edges and
  CM drift, the balanced unit's solve).
* A small real run of each bench and its second method at tt 3.3 V 27 C, numbers asserted.
* The sign-off run (fixture ``fda_run``, the whole sign-off in CI's short form): every
  point of the run's form measured (``flow.spec_of``), the gates planned, present and
  passing, the INFO lines printed."""
import math
from dataclasses import replace

import numpy as np
import pytest

from lithe_tiler import steps
from lithe_tiler import flow
from lithe_tiler import large as L
from lithe_tiler import spec as S
from lithe_tiler import sim
from lithe_tiler import smallsig as SS
from lithe_tiler.design import load_design

NOM = "tt 3.3V 27C"


@pytest.fixture(scope="module")
def design(kit):
    return load_design(kit, "fda")


@pytest.fixture(scope="module")
def nets(kit, design, tmp_path_factory):
    return flow.write_netlists(kit, design, tmp_path_factory.mktemp("large_net"))


@pytest.fixture(scope="module")
def nominal(spec):
    return next(p for p in spec.points("pvt30") if S.point_label(p) == NOM)


def _slew_points(spec, run) -> list:
    """The points the slew row (and the balanced unit, which comes with its bench) is held
    at in ``run``'s form."""
    form = flow.spec_of(spec, run)
    return form.view_points(form.rows["slew"], "schematic")


# ------------------------------------------------------------------ slew: arithmetic
def test_slew_estimate_is_miller_rate_plus_the_rising_outputs_limit():
    cc = {"outp": 2e-12, "outn": 2e-12}
    # Miller-limited: each output at I/(2 Cc) = 2.5 V/us, vod at 5 V/us on both edges
    e = L.slew_estimate(10e-6, {"outp": 50e-6, "outn": 50e-6}, cc, 5e-12)
    assert e == pytest.approx({"rise": 5.0, "fall": 5.0}, rel=1e-12)
    # a weak class-A load on outp slows only the edge on which outp rises
    e = L.slew_estimate(10e-6, {"outp": 10e-6, "outn": 50e-6}, cc, 5e-12)
    assert e["rise"] == pytest.approx(10 / 7 + 2.5, rel=1e-12)
    assert e["fall"] == pytest.approx(5.0, rel=1e-12)
    # the same weak load on outn swaps the edges
    e2 = L.slew_estimate(10e-6, {"outp": 50e-6, "outn": 10e-6}, cc, 5e-12)
    assert (e2["rise"], e2["fall"]) == pytest.approx((e["fall"], e["rise"]), rel=1e-12)
    with pytest.raises(L.LargeError, match="non-physical"):
        L.slew_estimate(0.0, {"outp": 50e-6, "outn": 50e-6}, cc, 5e-12)


def _ramp(v0, v1, sr, t0=1e-6, hold=3e-6, dt=1e-9):
    """A step of vod from v0 to v1 at ``sr`` V/us starting at t0, then flat."""
    t = np.arange(0, t0 + hold, dt)
    v = v0 + np.sign(v1 - v0) * np.clip((t - t0) * sr * 1e6, 0, abs(v1 - v0))
    return t, v


@pytest.mark.parametrize("v0,v1", [(-1.0, 1.0), (1.0, -1.0)])
def test_edge_figures_give_the_ramps_slope_and_settling(v0, v1):
    t, v = _ramp(v0, v1, 4.0)
    e = L.edge_figures(t, v, 1e-6, 4e-6, 1e-3, 0.1)
    assert e.sr == pytest.approx(4.0, rel=1e-3)
    assert (e.v0, e.v1) == pytest.approx((v0, v1), abs=1e-12)
    # the ramp reaches within 1 mV (0.1 % of 1 V) of the final value 0.5 us after the step
    assert e.settle_ns == pytest.approx(500 - 1e-3 / 4.0 * 1e3, abs=1.5)
    # a slow exponential tail after the ramp is settling, not slewing
    tail = np.where(t > 1.5e-6, 0.01 * np.sign(v1 - v0) * np.exp(-(t - 1.5e-6) / 1e-7), 0)
    e2 = L.edge_figures(t, v - tail, 1e-6, 4e-6, 1e-3, 0.1)
    assert e2.sr == pytest.approx(4.0, rel=1e-2)
    assert e2.settle_ns == pytest.approx(500 + 100 * math.log(10), abs=3)


def test_edge_figures_refuse_an_edge_that_does_not_move_or_jumps():
    t, v = _ramp(-1.0, 1.0, 4.0)
    with pytest.raises(L.LargeError, match="does not move"):
        L.edge_figures(t, np.full_like(v, -1.0), 1e-6, 4e-6, 1e-3, 0.1)
    # already at its final value at the step: no slope to measure
    with pytest.raises(L.LargeError, match="never crosses 20%"):
        L.edge_figures(t, np.where(t >= 1e-6, 1.0, -1.0), 1e-6, 4e-6, 1e-3, 0.1)


# ------------------------------------------------------------------ slew: the gate
def _slew(lab_point, rise, fall, est_rise, est_fall):
    edges = {"rise": L.Edge(rise, 500.0, -1, 1, rise), "fall": L.Edge(fall, 500.0, 1, -1, fall)}
    return L.SlewResult(point=lab_point, edges=edges,
                        estimate={"rise": est_rise, "fall": est_fall}, parts={})


class _MaxSlew(L.SlewResult):
    """A planted fault: the row taking the faster edge (max) instead of the slower."""
    @property
    def slew(self):
        return max(self.edges[e].sr for e in L.EDGES)


def test_slew_gate_just_inside_passes_and_just_past_fails_on_each_side(spec, nominal):
    tol = float(spec.benches["slew"]["xcheck_rel"])
    cfg = spec.benches["slew"]
    ok = [_slew(nominal, 4.0 * (1 + 0.99 * tol), 4.0 * (1 - 0.99 * tol), 4.0, 4.0)]
    assert L.slew_gate(cfg, ok, [nominal]).ok
    for k in (1.01, -1.01):
        assert not L.slew_gate(cfg, [_slew(nominal, 4.0 * (1 + k * tol), 4.0, 4.0, 4.0)],
                               [nominal]).ok
        assert not L.slew_gate(cfg, [_slew(nominal, 4.0, 4.0 * (1 + k * tol), 4.0, 4.0)],
                               [nominal]).ok


@pytest.mark.parametrize("rise,fall", [(8.0, 4.0), (2.0, 4.0), (4.0, 8.0), (4.0, 2.0)])
def test_slew_gate_catches_a_factor_of_2_on_either_edge(spec, nominal, rise, fall):
    assert not L.slew_gate(spec.benches["slew"], [_slew(nominal, rise, fall, 4.0, 4.0)],
                           [nominal]).ok


def test_slew_gate_catches_swapped_edges_and_the_faster_edge_for_the_slower(spec, nominal):
    cfg = spec.benches["slew"]
    assert L.slew_gate(cfg, [_slew(nominal, 3.0, 6.0, 3.0, 6.0)], [nominal]).ok
    swapped = _slew(nominal, 6.0, 3.0, 3.0, 6.0)
    g = L.slew_gate(cfg, [swapped], [nominal])
    assert not g.ok and "rise" in g.detail
    r = _slew(nominal, 3.0, 6.0, 3.0, 6.0)
    assert r.slew == 3.0
    planted = _MaxSlew(**r.__dict__)
    g = L.slew_gate(cfg, [planted], [nominal])
    assert not g.ok and "slower edge" in g.detail


def test_slew_gate_fails_a_check_point_without_a_result(spec, nominal):
    other = next(p for p in spec.points("pvt30") if S.point_label(p) == "ss 3.0V 125C")
    g = L.slew_gate(spec.benches["slew"], [_slew(nominal, 4.0, 4.0, 4.0, 4.0)],
                    [nominal, other])
    assert not g.ok and "ss 3.0V 125C" in g.detail
    assert not L.slew_gate(spec.benches["slew"], [], []).ok


# ------------------------------------------------------------------ settling: the gate
def test_settle_estimate_is_slewing_then_one_pole():
    """2 V at 4 V/us with 10 MHz: v_lin = 4e6 / (2 pi 1e7) = 63.7 mV; slewing
    (2 - 0.0637) / 4e6 = 484.1 ns; then ln(63.7 mV / 1 mV) / (2 pi 1e7) = 66.1 ns."""
    w = 2 * math.pi * 1e7
    v_lin = 4e6 / w
    want = 1e9 * ((2.0 - v_lin) / 4e6 + math.log(v_lin / 1e-3) / w)
    assert L.settle_estimate(4.0, 1e7, 2.0, 1e-3) == pytest.approx(want, rel=1e-12)
    assert want == pytest.approx(550.2, abs=0.1)
    # a step inside the linear range settles as one pole from the start
    assert L.settle_estimate(4.0, 1e7, 0.01, 1e-5) == pytest.approx(
        1e9 * math.log(0.01 / 1e-5) / w, rel=1e-12)
    # twice the slew rate or twice the bandwidth: faster, each by its own part
    assert L.settle_estimate(8.0, 1e7, 2.0, 1e-3) < 0.6 * want
    assert L.settle_estimate(4.0, 2e7, 2.0, 1e-3) < want
    for bad in ((0.0, 1e7, 2.0, 1e-3), (4.0, 0.0, 2.0, 1e-3), (4.0, 1e7, 2.0, 0.0),
                (4.0, math.nan, 2.0, 1e-3)):
        with pytest.raises(L.LargeError, match="settling estimate"):
            L.settle_estimate(*bad)


def _settling(point, rise_ns, fall_ns, sr=4.0):
    edges = {"rise": L.Edge(sr, rise_ns, -1.0, 1.0, sr), "fall": L.Edge(sr, fall_ns, 1.0, -1.0, sr)}
    return L.SlewResult(point=point, edges=edges, estimate={"rise": sr, "fall": sr}, parts={})


def test_settle_gate_just_inside_passes_and_just_past_fails_on_each_side(spec, nominal):
    cfg, tol = spec.benches["slew"], float(spec.benches["slew"]["xcheck_settle_rel"])
    est = L.settle_estimate(4.0, 1e7, 2.0, float(cfg["settle_frac"]) * 1.0)
    f_u = {NOM: 10.0}
    assert L.settle_gate(cfg, [_settling(nominal, est, est)], [nominal], f_u).ok
    inside = _settling(nominal, est * (1 + 0.99 * tol), est * (1 - 0.99 * tol))
    assert L.settle_gate(cfg, [inside], [nominal], f_u).ok
    for k in (1.01, -1.01):
        for r in (_settling(nominal, est * (1 + k * tol), est),
                  _settling(nominal, est, est * (1 + k * tol))):
            assert not L.settle_gate(cfg, [r], [nominal], f_u).ok
    # a factor of 2 in the settling time, or a UGBW off by 2 (MHz read as twice)
    assert not L.settle_gate(cfg, [_settling(nominal, 2 * est, 2 * est)], [nominal], f_u).ok
    assert not L.settle_gate(cfg, [_settling(nominal, est / 2, est / 2)], [nominal], f_u).ok
    slow_sr = _settling(nominal, est, est, sr=2.0)
    assert not L.settle_gate(cfg, [slow_sr], [nominal], f_u).ok


def test_settle_gate_catches_the_faster_edge_for_the_slower_and_a_missing_ugbw(spec, nominal):
    cfg = spec.benches["slew"]
    band = float(cfg["settle_frac"])
    # edges of different slew rates, each settling at its own estimate: 550 and 843 ns
    e_rise, e_fall = (L.settle_estimate(sr, 1e7, 2.0, band) for sr in (4.0, 2.5))
    assert e_fall > 1.5 * e_rise
    r = _settling(nominal, e_rise, e_fall)
    r.estimate = {"rise": 4.0, "fall": 2.5}
    g = L.settle_gate(cfg, [r], [nominal], {NOM: 10.0})
    assert g.ok, g.detail
    assert (f"{NOM} slower", e_fall, e_fall) == tuple(g.data["pairs"][-1][:1]) + \
        tuple(pytest.approx(x) for x in g.data["pairs"][-1][1:])
    # the edges swapped against their estimates
    sw = _settling(nominal, e_fall, e_rise)
    sw.estimate = {"rise": 4.0, "fall": 2.5}
    assert not L.settle_gate(cfg, [sw], [nominal], {NOM: 10.0}).ok

    class _MinSettle(L.SlewResult):
        """A planted fault: the slower settling taken as the faster edge's (min for max)."""
        @property
        def settle_ns(self):
            return min(self.edges[e].settle_ns for e in L.EDGES)
    g = L.settle_gate(cfg, [_MinSettle(**r.__dict__)], [nominal], {NOM: 10.0})
    assert not g.ok and "slower" in g.detail
    # no UGBW for the point, or no result at all
    g = L.settle_gate(cfg, [_settling(nominal, e_rise, e_rise)], [nominal], {})
    assert not g.ok and NOM in g.detail
    assert not L.settle_gate(cfg, [], [], {}).ok


# ------------------------------------------------------------------ swing: arithmetic
def _curve(peak=120.0, half=0.3, vmax=2.0, step=0.05):
    """A gain curve peaking at vod = 0, ``peak`` dB, 6 dB down at +-``half`` V
    (parabolic in dB), and an output CM sagging as -0.1 vod^2."""
    vod = np.round(np.arange(-vmax, vmax + step / 2, step), 9)
    g_db = peak - 6.0 * (vod / half) ** 2
    return vod, 1.65 - 0.1 * vod ** 2, 10 ** (g_db / 20)


def test_swing_figures_find_the_6db_edges_and_the_cm_drift():
    vod, vcm, g = _curve()
    f = L.swing_figures(vod, vcm, g, 6.0, 80.0)
    assert f["peak_db"] == pytest.approx(120.0) and f["vod_peak"] == 0.0
    assert (f["lo"], f["hi"]) == pytest.approx((-0.3, 0.3), abs=3e-3)
    assert f["swing_vpp"] == pytest.approx(0.6, abs=5e-3)
    assert f["cm_drift_mV"] == pytest.approx(1e3 * 0.1 * 0.3 ** 2, rel=0.03)
    # the 80 dB floor: 40 dB below the peak at +-0.3 sqrt(40/6) V
    assert f["floor_vpp"] == pytest.approx(2 * 0.3 * math.sqrt(40 / 6), abs=0.01)
    # a gain that never falls 6 dB inside the sweep stops with one message
    with pytest.raises(L.LargeError, match="widen vmax_frac"):
        L.swing_figures(vod, vcm, np.full_like(g, 1e6), 6.0)
    # a level where the twins moved the wrong way counts as no gain (-inf dB)
    g2 = g.copy()
    g2[vod > 0.25] = -1.0
    assert L.swing_figures(vod, vcm, g2, 6.0)["hi"] == pytest.approx(0.25, abs=1e-9)


def test_swing_points_parse_and_must_be_pvt30_points(spec):
    pts = L._pvt_points(spec, L.parse_points(spec.benches["swing"]["points"]))
    assert S.point_label(pts[0]) == NOM and all("res" in p and "cap" in p for p in pts)
    with pytest.raises(L.LargeError, match="mos vdd temp"):
        L.parse_points("tt 3.3V")
    with pytest.raises(L.LargeError, match="not a point of corner set pvt30"):
        L._pvt_points(spec, L.parse_points("tt 2.5 27"))


# ------------------------------------------------------------------ swing: the gate
def _swing_second(res, ac_db=None, sign=1.0):
    """The AC injection's levels and gains as the real one would give them: the curve's
    own gain at lo, peak and hi (``ac_db`` overrides the three values in dB)."""
    f = res.figures
    vods = [f["lo"], f["vod_peak"], f["hi"]]
    if ac_db is None:
        ac_db = [float(np.interp(v, res.vod, res.gain_db)) for v in vods]
    return {S.point_label(res.point): (np.array(vods),
                                       np.array([sign * 10 ** (x / 20) + 0j for x in ac_db]))}


@pytest.fixture
def swing_res(nominal):
    vod, vcm, g = _curve()
    return L.SwingResult(point=nominal, vref=vod, vod=vod, vcm=vcm, gain=g,
                         figures=L.swing_figures(vod, vcm, g, 6.0))


def test_swing_gate_just_inside_passes_and_just_past_fails_on_each_side(spec, swing_res):
    cfg = spec.benches["swing"]
    tol = float(cfg["xcheck_db"])
    base = [float(np.interp(v, swing_res.vod, swing_res.gain_db))
            for v in (swing_res.figures["lo"], 0.0, swing_res.figures["hi"])]
    assert L.swing_gate(cfg, [swing_res], _swing_second(swing_res)).ok
    # the peak off by just under / over the tolerance (each side): the gain check and the
    # drop check move together
    for k, ok in ((0.99, True), (-0.99, True), (1.01, False), (-1.01, False)):
        ac = [base[0], base[1] + k * tol, base[2]]
        assert L.swing_gate(cfg, [swing_res], _swing_second(swing_res, ac)).ok is ok, k
    # one edge off: its gain and its drop are both past
    for k in (1.01, -1.01):
        ac = [base[0] + k * tol, base[1], base[2]]
        assert not L.swing_gate(cfg, [swing_res], _swing_second(swing_res, ac)).ok


def test_swing_gate_catches_factor_2_sign_and_min_for_max(spec, swing_res):
    cfg = spec.benches["swing"]
    base = [float(np.interp(v, swing_res.vod, swing_res.gain_db))
            for v in (swing_res.figures["lo"], 0.0, swing_res.figures["hi"])]
    two = 20 * math.log10(2)
    assert not L.swing_gate(cfg, [swing_res],
                            _swing_second(swing_res, [x + two for x in base])).ok
    assert not L.swing_gate(cfg, [swing_res],
                            _swing_second(swing_res, [x - two for x in base])).ok
    assert not L.swing_gate(cfg, [swing_res], _swing_second(swing_res, sign=-1.0)).ok
    # the swing taken at the gain's minimum instead of its peak: the AC gain then rises
    # from the 'peak' to the 'edges', the drop is negative
    flipped = L.SwingResult(point=swing_res.point, vref=swing_res.vref, vod=swing_res.vod,
                            vcm=swing_res.vcm, gain=swing_res.gain,
                            figures=dict(swing_res.figures, vod_peak=swing_res.vod[0]))
    assert not L.swing_gate(cfg, [flipped], _swing_second(flipped)).ok
    assert not L.swing_gate(cfg, [swing_res], {}).ok


# ------------------------------------------------------------------ balanced: arithmetic
def test_solve_unit_gives_the_resistor_divider_fixed_point():
    x = np.linspace(0, 3.3, 331)
    g = 1.2 + 0.1 * x                                   # the FDA's output CM over its input CM
    vicm, vocm = L.solve_unit(x, g, 1.0, 1e5, 1e5)
    # x = (1.0 + 1.2 + 0.1 x) / 2  ->  x = 2.2 / 1.9
    assert vicm == pytest.approx(2.2 / 1.9, abs=1e-9)
    assert vocm == pytest.approx(1.2 + 0.1 * 2.2 / 1.9, abs=1e-9)
    # r_f = 2 r_in weighs the input side twice
    vicm2, _ = L.solve_unit(x, g, 1.0, 1e5, 2e5)
    assert vicm2 == pytest.approx((2.0 + 1.2) / 2.9, abs=1e-9)
    with pytest.raises(L.LargeError, match="roots"):
        L.solve_unit(x, 2 * x, 1.0, 1e5, 1e5)       # h = -x/... never crosses: no root
    with pytest.raises(L.LargeError, match="does not increase"):
        L.solve_unit(x[::-1], g, 1.0, 1e5, 1e5)


def test_unit_vod_follows_the_resistor_ratio(spec):
    cfg = spec.benches["balanced"]
    assert L.unit_vod(cfg) == pytest.approx(float(cfg["r_f"]) / float(cfg["r_in"]) *
                                            (float(cfg["vin_p"]) - float(cfg["vin_n"])))
    with pytest.raises(L.LargeError, match="positive"):
        L._bal_args(dict(cfg, r_in=0.0))


# ------------------------------------------------------------------ balanced: the gate
def test_balanced_gate_just_inside_and_past_each_side_and_the_floor(spec):
    cfg = spec.benches["balanced"]
    rel, floor = float(cfg["xcheck_rel"]), 1e-3 * float(cfg["xcheck_abs_mV"])
    e = -0.29
    for k, ok in ((0.99, True), (-0.99, True), (1.01, False), (-1.01, False)):
        g = L.balanced_gate(cfg, [(NOM, e * (1 + k * rel), e)])
        assert g.ok is ok, k
    # near zero the absolute floor decides, on each side
    for k, ok in ((0.99, True), (-0.99, True), (1.01, False), (-1.01, False)):
        assert L.balanced_gate(cfg, [(NOM, 1e-5 + k * floor, 1e-5)]).ok is ok, k


def test_balanced_gate_catches_factor_2_sign_and_missing(spec):
    cfg = spec.benches["balanced"]
    for a in (-0.58, -0.145, 0.29):
        assert not L.balanced_gate(cfg, [(NOM, a, -0.29)]).ok, a
    # a sign flip of an error smaller than the relative band but above the floor
    assert not L.balanced_gate(cfg, [(NOM, 0.0006, -0.0006)]).ok
    assert not L.balanced_gate(cfg, [(NOM, math.nan, -0.29)]).ok
    assert not L.balanced_gate(cfg, []).ok


# ------------------------------------------------------------------ the plan
def test_the_slew_row_plans_slew_swing_and_balanced_with_their_gates(spec):
    p = flow.plan(spec, spec.block("fda"))
    for b in ("slew", "swing", "balanced"):
        assert p.benches[b] == ["schematic"]
        assert set(L.GATES[b]) <= set(p.gates)
    assert "slew" not in p.no_bench
    assert ("slew", "schematic") in p.rows
    # no slew row (and no balanced_cm row, which names the balanced bench): none of the
    # three runs (nor its gates)
    rows = tuple(r for r in spec.block("fda").rows if r not in ("slew", "balanced_cm"))
    blk = replace(spec.block("fda"), rows=rows)
    q = flow.plan(replace(spec, blocks=dict(spec.blocks, fda=blk)), blk)
    assert not {"slew", "swing", "balanced"} & set(q.benches)
    assert not {"xcheck_slew", "xcheck_settle", "xcheck_swing", "xcheck_balanced"} & set(q.gates)
    stage = flow.plan(spec, spec.block("input_stage"))
    assert not {"slew", "swing", "balanced"} & set(stage.benches)


def test_the_slew_parts_are_found_by_their_nets(kit, design, tmp_path):
    parts = L.slew_parts(kit, design)
    names = {n for n, _ in parts.pairs}
    assert names == {"M1", "M2", "M3", "M4"}
    assert all(".xin." in p for _, p in parts.pairs)
    assert {n for n, _ in parts.loads["outp"]} == {"M19"}
    assert {n for n, _ in parts.loads["outn"]} == {"M20"}
    assert {n for n, _ in parts.caps["outp"]} == {"CC1"}
    assert len(parts.caps["outn"]) == design.devices["CC2"].units
    from designcopy import design_copy, drop_devices
    cut = design_copy(kit, "fda", tmp_path, drop_devices("CC1"))   # a copy without CC1
    assert "CC1" not in cut.devices and "CC2" in cut.devices
    with pytest.raises(L.LargeError, match="Cc on outp"):
        L.slew_parts(kit, cut)


# ------------------------------------------------------------------ small real runs at tt
def test_slew_bench_at_tt(kit, spec, design, nets, nominal, tmp_path):
    cfg = spec.benches["slew"]
    cl = float(spec.benches["loop_gain"]["cl"])
    r, = L.run_slew(kit, design, nets["sp"], [nominal], tmp_path, cfg, cl)
    for e in L.EDGES:
        # 9.5 uA of input pairs into 2.29 pF: about 4.16 V/us on each edge
        assert r.edges[e].sr == pytest.approx(4.16, rel=0.05)
        assert r.estimate[e] == pytest.approx(r.edges[e].sr, rel=0.02)
        assert 400 < r.edges[e].settle_ns < 700
        assert abs(r.edges[e].v1) == pytest.approx(float(cfg["step"]) / 2, rel=1e-3)
    assert r.parts["i_pairs"] == pytest.approx(9.5e-6, rel=0.05)
    assert r.parts["cc"]["outp"] == pytest.approx(2.29e-12, rel=0.02)
    assert r.parts["i_load"]["outp"] == pytest.approx(50e-6, rel=0.02)
    assert r.slew == min(r.edges["rise"].sr, r.edges["fall"].sr)
    assert L.slew_gate(cfg, [r], [nominal]).ok
    assert r.config["section"] == "mos_tt" and r.config["cap_section"] == "cap_typ"


def test_swing_bench_and_its_ac_check_at_tt(kit, spec, design, nets, nominal, tmp_path):
    cfg = spec.benches["swing"]
    cl = float(spec.benches["loop_gain"]["cl"])
    r, = L.run_swing(kit, design, nets["sp"], [nominal], tmp_path / "twin", cfg, cl, 80.0)
    f = r.figures
    assert f["peak_db"] == pytest.approx(111.1, abs=1.0) and abs(f["vod_peak"]) < 1e-6
    assert f["swing_vpp"] == pytest.approx(4.987, abs=0.03)
    assert f["lo"] == pytest.approx(-f["hi"], abs=0.01)
    assert f["cm_drift_mV"] == pytest.approx(3.3, abs=1.0)
    assert f["floor_vpp"] == pytest.approx(5.96, abs=0.1)
    # the loop held vod at the reference wherever the gain is high
    held = r.gain_db > 60
    assert np.max(np.abs(r.vod[held] - r.vref[held])) < 1e-3
    run = L.swing_ac_run(kit, design, nets["sp"], nominal, [f["lo"], f["vod_peak"], f["hi"]],
                         tmp_path / "ac", cfg, cl)
    sim.run_many(kit, [run], 1)
    vods, t = L.read_swing_ac(run, 3)
    assert vods == pytest.approx([f["lo"], 0.0, f["hi"]], abs=1e-3)
    assert 20 * math.log10(t[1].real) == pytest.approx(f["peak_db"], abs=0.2)
    g = L.swing_gate(cfg, [r], {NOM: (vods, t)})
    assert g.ok, g.detail


def test_balanced_unit_and_its_second_method_at_tt(kit, spec, design, nets, nominal, tmp_path):
    cfg = spec.benches["balanced"]
    cl = float(spec.benches["loop_gain"]["cl"])
    # started from the closed loop's operating point, as the sign-off starts it
    start = L.closed_loop_start(SS.nodesets(kit, design, nets["sp"], [nominal], tmp_path / "nodes"))
    r, = L.run_balanced(kit, design, nets["sp"], [nominal], tmp_path / "unit", cfg, cl,
                        nodes=start)
    assert r.vod == pytest.approx(L.unit_vod(cfg), rel=1e-3)
    # the unit puts the FDA's input CM at (vin_cm + vout_cm) / 2 (r_in = r_f)
    vin_cm = (float(cfg["vin_p"]) + float(cfg["vin_n"])) / 2
    assert r.vin_cm == pytest.approx((vin_cm + r.vout_cm) / 2, abs=1e-4)
    # the one CM loop holds the output CM within 1.5 mV of vocm here (vod 1 V); the two-loop
    # FDA it replaced sat 294.6 mV under it
    assert 1e3 * r.cm_error == pytest.approx(-1.50, abs=0.2)
    run = L.balanced_cm_run(kit, design, nets["sp"], nominal, tmp_path / "cm", cfg, cl)
    sim.run_many(kit, [run], 1)
    c = L.read_balanced_cm(run)
    assert np.allclose(c["vod"], L.unit_vod(cfg), atol=1e-3)
    x, g = L.solve_unit(c["vicm"], c["vout_cm"], vin_cm, float(cfg["r_in"]), float(cfg["r_f"]))
    assert x == pytest.approx(r.vin_cm, abs=2e-3)
    assert L.balanced_gate(cfg, [(NOM, r.cm_error, g - r.vocm)]).ok
    # over the input CM 0..VDD the output CM spans 0.03 mV at vod = 1 V (the two-loop FDA's
    # spanned several hundred mV): the N/P current shift no longer reaches it
    assert 1e3 * (c["vout_cm"].max() - c["vout_cm"].min()) < 0.5


def test_balanced_entry_point_runs_a_monte_carlo_sample(kit, spec, design, nets, nominal,
                                                        tmp_path):
    nom, = L.balanced([nominal], kit=kit, design=design, netlist=nets["sp"], spec=spec,
                      run_root=tmp_path / "nom")
    a, = L.balanced([nominal], "local", 7, kit=kit, design=design, netlist=nets["sp"],
                    spec=spec, run_root=tmp_path / "a")
    b, = L.balanced([nominal], "local", 7, kit=kit, design=design, netlist=nets["sp"],
                    spec=spec, run_root=tmp_path / "b")
    assert a.config["seed"] == 7 and a.config["variation"] == "local"
    assert a.cm_error == b.cm_error                    # the same seed, the same sample
    assert a.cm_error != nom.cm_error                  # and a draw happened
    assert abs(a.cm_error - nom.cm_error) < 0.05
    with pytest.raises(ValueError, match="seed needs a variation"):
        L.balanced([nominal], None, 7, kit=kit, design=design, netlist=nets["sp"], spec=spec,
                   run_root=tmp_path / "c")


def test_every_large_signal_bench_loads_the_points_models_and_draws_its_seed_first():
    for name in ("slew", "swing", "swing_ac", "balanced", "balanced_cm"):
        text = (sim.BENCHES / f"{name}.sp.j2").read_text()
        assert "{{ f.libs(models) }}" in text, name
        assert ".control{{ f.mc(seed) }}" in text, name


@pytest.fixture(scope="module")
def one_point(kit, spec, design, nets, tmp_path_factory):
    """The three bench functions of the sign-off, run as the sign-off runs them but with
    pvt30 narrowed to tt 3.3 V 27 C and in a folder of the test's own (a stand-in for
    ``fda_run``)."""
    root = tmp_path_factory.mktemp("large_cells")
    pvt = dict(spec.corner_sets["pvt30"], mos=["tt"], vdd=[3.3], temp=[27])
    small = replace(spec, corner_sets=dict(spec.corner_sets, pvt30=pvt),
                    benches=dict(spec.benches, swing=dict(spec.benches["swing"],
                                                          points="tt 3.3 27")))
    mp = pytest.MonkeyPatch()
    mp.setattr(steps, "cell_dir", lambda cell: root / cell)
    run = flow.SignoffRun(cell="fda")
    ctx = flow.Ctx(kit, small, design, small.block("fda"), nets, 2, run, lambda *a: None)
    try:
        for b in ("slew", "swing", "balanced"):
            flow.BENCHES[b][0](ctx, ["schematic"])
    finally:
        mp.undo()
    return run


def test_bench_functions_record_the_row_the_info_and_their_gates(spec, one_point):
    run = one_point
    # the slew row, and the balanced unit's row balanced_cm (|its CM error|, mV)
    assert sorted(x.row for x in run.measurements) == ["balanced_cm", "slew"]
    (m,) = [x for x in run.measurements if x.row == "slew"]
    (b,) = [x for x in run.measurements if x.row == "balanced_cm"]
    assert S.point_label(b.point) == NOM and b.view == "schematic"
    assert b.value == pytest.approx(abs(run.info["balanced"][NOM]["cm_error_mV"]), rel=1e-12)
    assert m.row == "slew" and S.point_label(m.point) == NOM and m.view == "schematic"
    sl = run.info["slew"][NOM]
    assert m.value == min(sl["rise"], sl["fall"]) == pytest.approx(4.16, rel=0.05)
    assert sl["est_rise"] == pytest.approx(sl["rise"], rel=0.02)
    g = {x.name: x for x in run.gates}
    assert set(g) == {"xcheck_slew", "xcheck_settle", "xcheck_swing", "xcheck_balanced"}
    for x in g.values():
        assert x.ok, x.detail
    assert run.info["swing"][NOM]["swing_vpp"] == pytest.approx(4.987, abs=0.03)
    assert run.info["balanced"][NOM]["cm_error_mV"] == pytest.approx(-1.50, abs=0.2)
    assert run.info["balanced"][NOM]["cm_span_mV"] < 0.5
    for b in ("slew", "swing", "balanced"):
        (cfg,) = run.config[b]
        assert (cfg["section"], cfg["res_section"], cfg["cap_section"]) == \
            ("mos_tt", "res_typ", "cap_typ")
        assert cfg["variation"] is None and cfg["seed"] is None
    lim = spec.rows["slew"].limit
    lines = L.large_lines(run, lim)
    assert any(ln.startswith(f"INFO slew at {NOM}") and f"limit {lim:g} V/us" in ln
               for ln in lines)
    # the figure printed is the one handed over (the spec's row limit), not one of its own
    other = [ln for ln in L.large_lines(run, 2 * lim) if ln.startswith("INFO slew")]
    assert len(other) == 2 and all(f"limit {2 * lim:g} V/us" in ln for ln in other)
    assert any(ln.startswith(f"INFO output swing at {NOM}") and "CM drift" in ln for ln in lines)
    assert any(ln.startswith("INFO balanced unit") and "the balanced-amplifier paper measured 50 uV (Table 3)" in ln
               for ln in lines)


# ------------------------------------------------------------------ the sign-off run
def test_slew_row_measured_at_every_point_as_the_slower_edge(spec, fda_run):
    want = {S.point_label(p) for p in _slew_points(spec, fda_run)}
    ms = {S.point_label(m.point): m.value for m in fda_run.measurements if m.row == "slew"}
    assert set(ms) == want
    info = fda_run.info["slew"]
    assert set(info) == want
    for lab, v in info.items():
        assert ms[lab] == pytest.approx(min(v["rise"], v["fall"]), abs=1e-12)
        assert 2.0 < v["rise"] < 8.0 and 2.0 < v["fall"] < 8.0
        assert math.isfinite(v["settle_rise_ns"]) and math.isfinite(v["settle_fall_ns"])
    got = {(c["section"], c["res_section"], c["cap_section"]) for c in fda_run.config["slew"]}
    assert got == {(f"mos_{p['mos']}", f"res_{p['res']}", f"cap_{p['cap']}")
                   for p in _slew_points(spec, fda_run)}


def test_swing_and_balanced_ran_at_their_points(spec, fda_run):
    sw = fda_run.info["swing"]
    want = {S.point_label(p) for p in L._pvt_points(spec, L.parse_points(
        spec.benches["swing"]["points"]))}
    assert set(sw) == want and NOM in sw and len(sw) >= 3
    for v in sw.values():
        # the CMFB holds the output CM within 20 mV over the swing (3 to 11 mV at these
        # points); a drift of exactly 0 would be a sweep that never moved the outputs
        assert 4.0 < v["swing_vpp"] < 6.0 and 0 < v["cm_drift_mV"] < 20
    bal = fda_run.info["balanced"]
    assert set(bal) == {S.point_label(p) for p in _slew_points(spec, fda_run)}
    for v in bal.values():
        assert abs(v["vod"] - L.unit_vod(spec.benches["balanced"])) < 1e-2
        assert math.isfinite(v["cm_error_mV"])


def test_large_signal_gates_planned_ran_and_passed(spec, fda_run):
    planned = fda_run.info["gates_planned"]
    g = {x.name: x for x in fda_run.gates}
    for name in ("xcheck_slew", "xcheck_settle", "xcheck_swing", "xcheck_balanced"):
        assert name in planned
        assert name in g and g[name].ok, g.get(name) and g[name].detail
        assert g[name].data["lines"]
    # the slew check ran at the nominal point and the row's worst
    worst = {v.row.id: v.worst_at for v in flow.verdicts(spec, fda_run)}["slew"]
    labs = {lab.rsplit(" ", 1)[0] for lab, _, _ in g["xcheck_slew"].data["pairs"]}
    assert {NOM, worst} <= {x.replace(" slower", "") for x in labs}


def test_the_summary_prints_the_large_signal_lines(spec, fda_run):
    text = flow.summary(spec, fda_run)
    lim = spec.rows["slew"].limit
    slew = [ln for ln in text.splitlines() if ln.startswith("INFO slew")]
    assert len(slew) == 2 and all(ln.endswith(f"limit {lim:g} V/us") for ln in slew), slew
    assert f"INFO output swing at {NOM}" in text
    lines = [ln for ln in text.splitlines() if ln.startswith("INFO balanced unit")]
    assert len(lines) == len(_slew_points(spec, fda_run)) and all("the balanced-amplifier paper measured 50 uV (Table 3)" in ln for ln in lines)


def test_the_large_signal_benches_ran_the_spec_points_with_their_res_and_cap_corners(spec,
                                                                                     fda_run):
    """What the benches ran (their recorded configs) against the spec: the MOS, RES and CAP
    sections the spec pairs at each point, VDD and temperature, no Monte Carlo draw; slew
    and balanced at every point of the slew row in the run's form, swing at the points its
    block names."""
    pairs = {(f"mos_{p['mos']}", f"res_{p['res']}", f"cap_{p['cap']}", round(p["vdd"], 3),
              round(p["temp"], 2)) for p in _slew_points(spec, fda_run)}
    swing_pts = L._pvt_points(spec, L.parse_points(spec.benches["swing"]["points"]))
    want = {"slew": pairs, "balanced": pairs,
            "swing": {(f"mos_{p['mos']}", f"res_{p['res']}", f"cap_{p['cap']}",
                       round(p["vdd"], 3), round(p["temp"], 2)) for p in swing_pts}}
    for bench, pts in want.items():
        ran = fda_run.config[bench]
        got = {(c["section"], c["res_section"], c["cap_section"], round(c["vdd"], 3),
                round(c["temp"], 2)) for c in ran}
        assert got == pts and len(ran) == len(pts), bench
        assert {c["variation"] for c in ran} == {None} and {c["seed"] for c in ran} == {None}
