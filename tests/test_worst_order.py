"""Every worst, least or greatest figure the sign-off judges, prints or writes, on unequal
inputs in both orders, and with a missing figure (nan) first and last: the exact figure
and the point (sample, edge, source, loop) it was taken at, through the function the
sign-off, the report or the hand analysis calls. A missing figure is the worst wherever it
stands, and a row or gate that meets one is not met. Swapping min and max (or least and
greatest) in any of these functions fails a test here.

Functions covered:

* the shared rule, :mod:`lithe_tiler.steps`: ``worst_of``, ``worst_index``, ``worst_value``,
  ``best_value``, ``span``; ``check_points`` (a row's worst point); ``crosscheck_gate``
  (the gates' worst difference);
* :mod:`lithe_tiler.amp`: ``LoopResult.figures`` (phase margin, the worse loop);
  ``SupplyResult.worst`` (the largest current over Vcm); :mod:`lithe_tiler.flow`:
  ``supply_step`` (the supply row, the largest over Vcm) and ``bench_supply`` (the supply
  budget's point and the branch-sum gate's point);
* :mod:`lithe_tiler.large`: ``SlewResult.slew`` (the slower edge), ``SlewResult.settle_ns``
  (the slower settling), ``slew_gate`` and ``settle_gate`` (the slower estimate),
  ``bench_slew`` (the slew row's worst point and the slowest settling's point),
  ``swing_figures`` (the CM drift over the swing), ``swing_check_points`` (the narrowest
  swing), ``balanced_check_points`` (the largest |CM error|), ``balanced_gate`` (its worst
  ratio), ``large_lines`` (the printed worst edges, settling, swing and drift);
* :mod:`lithe_tiler.smallsig`: ``RejectionResult.sample_db``, ``.worst``, ``.value``,
  ``.summary`` (PSRR: the worse rail, the worst sample; CMRR), ``stretch_lines`` (each
  stretch row's printed worst);
* :mod:`lithe_tiler.mc`: ``FdaSample.worst_offset``, ``FdaSample.worst_cm_error``,
  ``worst_rows`` (the least-margin row), ``worst_sample`` (the least-margin sample),
  ``lines`` (the printed ranges, offsets worst first, largest CM errors, worst PSRR/CMRR);
* :mod:`lithe_tiler.report`: ``facts`` (the gm row's worst schematic and extracted
  figure), ``loops_table`` (the binding loop), ``loop_worst``, ``loop_consistency``,
  ``rejection_table`` (the source that sets the row), ``slew_table``,
  ``stretch_consistency``, ``swing_table``, ``balanced_table``, ``mc_summary`` (ranges,
  offsets worst first, largest CM errors, worst PSRR/CMRR), ``mc_checks`` (the largest
  difference of the Monte Carlo's second methods);
* :mod:`lithe_tiler.sizing`: ``analyse`` (phase margin, the worse loop; slew, the slower
  stage and the first stage's smaller current; swing, the nearer rail), ``predictions``
  (each row's predicted worst point), ``check_supply`` (the largest branch sum against
  its margin), ``Sizer.run`` (the ladder's worst DC and CMFB gain), ``Sizer.out_ok``
  (every point's phase margin, UGBW, p2 and output slew), ``Sizer.choose_cc`` (the point
  that sizes Cc), ``Sizer.choose_out_density`` (the least cascode margin),
  ``Sizer.choose_fold_gmid`` (the least fold headroom), ``check_op`` (every device's
  saturation and the supply current of the op bench), ``report_context`` (each device's
  least saturation margin, the branch-sum range, the op bench's least margin);
* :func:`lithe_tiler.gm.ac_dc_agree` (the gm_ac_vs_dc gate's largest difference),
  :class:`lithe_tiler.analysis.Worst` (each worst error of the proof), and
  :func:`lithe_tiler.flow.loop_lines` (the printed least phase margins and the output CM's
  range). The spec checker's own worst point (``spec.worst_index``, ``Row.worst``) is held
  in tests/test_spec.py.

No simulator runs here: the benches' results are built by hand (the simulating function
is replaced by one that hands them back); the sizing's analysis at one point reads the
device tables and the passives' (cached) runs."""
import math
from collections import defaultdict
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lithe_tiler import amp as A
from lithe_tiler import flow
from lithe_tiler import large as L
from lithe_tiler import mc as MC
from lithe_tiler import report as R
from lithe_tiler import sizing as Z
from lithe_tiler import smallsig as SS
from lithe_tiler import spec as S
from lithe_tiler import steps

NAN = math.nan
NOM = "tt 3.3V 27C"
PA, PB = "ss 3.0V 125C", "ff 3.3V -40C"        # two points that are not the nominal one
ORDERS = ("as given", "reversed")


def _pt(spec, lab: str) -> dict:
    return next(p for p in spec.points("pvt30") if S.point_label(p) == lab)


def _order(items: list, order: str) -> list:
    return list(items) if order == "as given" else list(reversed(items))


# ------------------------------------------------------------------ the shared rule
@pytest.mark.parametrize("vals", [[90.0, 85.0], [85.0, 90.0]])
def test_worst_of_takes_the_least_for_a_floor_and_the_greatest_for_a_ceiling(vals):
    assert steps.worst_value(vals, "min") == 85.0
    assert steps.worst_value(vals, "max") == 90.0
    assert steps.worst_index(vals, "min") == vals.index(85.0)
    assert steps.worst_index(vals, "max") == vals.index(90.0)
    assert steps.worst_of(vals, "min", key=lambda v: -v) == 90.0
    assert steps.best_value(vals, "min") == 90.0 and steps.best_value(vals, "max") == 85.0
    for sense in ("min", "max", None):
        assert steps.span(vals, sense) == (85.0, 90.0)


@pytest.mark.parametrize("vals", [[90.0, NAN, 85.0], [NAN, 90.0, 85.0], [90.0, 85.0, NAN],
                                  [90.0, None, 85.0], [None, 85.0, 90.0]])
def test_a_missing_figure_is_the_worst_wherever_it_stands(vals):
    at = next(i for i, v in enumerate(vals) if v is None or math.isnan(v))
    for sense in ("min", "max"):
        assert math.isnan(steps.worst_value(vals, sense))
        assert steps.worst_index(vals, sense) == at
    assert steps.best_value(vals, "min") == 90.0 and steps.best_value(vals, "max") == 85.0
    lo, hi = steps.span(vals, "min")
    assert math.isnan(lo) and hi == 90.0
    lo, hi = steps.span(vals, "max")
    assert lo == 85.0 and math.isnan(hi)
    assert all(math.isnan(x) for x in steps.span(vals, None))


def test_worst_of_refuses_no_figure_and_an_unknown_sense():
    with pytest.raises(ValueError, match="no figure"):
        steps.worst_of([], "min")
    with pytest.raises(ValueError, match="sense"):
        steps.worst_of([1.0], "least")
    assert math.isnan(steps.best_value([NAN, None], "min"))


# ------------------------------------------------------------------ a row's check points
@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("row,a,b,worst", [("phase_margin", 50.0, 60.0, PA),
                                           ("phase_margin", 60.0, 50.0, PB),
                                           ("supply_current", 300.0, 250.0, PA),
                                           ("supply_current", 250.0, 300.0, PB),
                                           ("phase_margin", NAN, 50.0, PA),
                                           ("phase_margin", 50.0, NAN, PB),
                                           ("supply_current", NAN, 300.0, PA),
                                           ("supply_current", 300.0, NAN, PB)])
def test_check_points_takes_the_rows_worst_point(spec, order, row, a, b, worst):
    mid = {"phase_margin": 55.0, "supply_current": 275.0}[row]
    ms = _order([S.Measurement(row, mid, _pt(spec, NOM), "schematic"),
                 S.Measurement(row, a, _pt(spec, PA), "schematic"),
                 S.Measurement(row, b, _pt(spec, PB), "schematic")], order)
    pts = steps.check_points(spec, ms, [row])[row]
    assert [S.point_label(p) for p in pts] == [NOM, worst]


# ------------------------------------------------------------------ a gate's worst difference
@pytest.mark.parametrize("order", ORDERS)
def test_crosscheck_gate_reports_the_largest_difference(order):
    pairs = _order([(PA, 1.01, 1.0), (PB, 1.03, 1.0)], order)
    g = steps.crosscheck_gate("xcheck_x", "x", pairs, "rel", 0.05)
    assert g.ok and g.data["worst"] == pytest.approx(0.03)
    assert "worst difference 3 %" in g.detail
    g = steps.crosscheck_gate("xcheck_x", "x", pairs, "rel", 0.02)      # one point past
    assert not g.ok and f"off at {PB}" in g.detail and PA not in g.detail.split("off at")[1]


@pytest.mark.parametrize("bad", [NAN, math.inf])
@pytest.mark.parametrize("where", ["first", "last"])
def test_crosscheck_gate_fails_on_a_missing_or_infinite_figure_wherever_it_stands(bad, where):
    pairs = [(PA, 1.001, 1.0), (PB, bad, bad)]
    pairs = pairs[::-1] if where == "first" else pairs
    for kind in ("rel", "db", "deg"):
        g = steps.crosscheck_gate("xcheck_x", "x", pairs, kind, 0.05)
        assert not g.ok and g.data["worst"] == math.inf
        assert g.detail.split("; off at ")[1].startswith(f"{PB}: ")


# ------------------------------------------------------------------ amp: loops and supply
def _loop(pm_dm: float, pm_cm: float) -> A.LoopResult:
    return A.LoopResult(point={}, f=np.array([1.0]), t_dm=np.array([1e4]), t_cm=np.array([1e3]),
                        dm=A.LoopFigures(1e4, 80.0, 1e7, pm_dm),
                        cm=A.LoopFigures(1e3, 60.0, 1e6, pm_cm), v_out=(1.65, 1.65), i_vdd=1e-4)


@pytest.mark.parametrize("dm,cm,want", [(60.0, 50.0, 50.0), (50.0, 60.0, 50.0),
                                        (NAN, 50.0, NAN), (50.0, NAN, NAN)])
def test_phase_margin_is_the_worse_loop(dm, cm, want):
    got = _loop(dm, cm).figures()["phase_margin"]
    assert got == want or (math.isnan(want) and math.isnan(got))


def _supply(spec, lab: str, i_uA: list) -> A.SupplyResult:
    i = 1e-6 * np.array(i_uA, float)
    vcm = np.linspace(0.0, 3.3, len(i))
    return A.SupplyResult(point=_pt(spec, lab), vcm_in=vcm, i_vdd=i, branches=i.copy(),
                          v_outp=vcm * 0 + 1.65, v_outn=vcm * 0 + 1.65,
                          by_device={"M1": float(np.nanmax(i)) if np.isfinite(i).any() else 0.0})


@pytest.mark.parametrize("i_uA,at", [([100.0, 300.0], 1), ([300.0, 100.0], 0),
                                     ([NAN, 300.0, 100.0], 0), ([100.0, 300.0, NAN], 2)])
def test_supply_worst_is_the_largest_current_over_vcm(spec, i_uA, at):
    assert _supply(spec, NOM, i_uA).worst == at


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("pb,worst,ok", [([200.0, 250.0, 210.0], PA, True),
                                         ([200.0, 350.0, 210.0], PB, True),
                                         ([200.0, NAN, 210.0], PB, False),
                                         ([NAN, 250.0, 210.0], PB, False)])
def test_supply_row_and_budget_take_the_largest_current(spec, monkeypatch, order, pb, worst, ok):
    res = _order([_supply(spec, NOM, [180.0, 200.0, 190.0]),
                  _supply(spec, PA, [250.0, 300.0, 240.0]), _supply(spec, PB, pb)], order)
    monkeypatch.setattr(A, "run_supply", lambda *a, **k: res)
    ms, _, _ = flow.supply_step(None, spec, None, Path("x.sp"), "schematic", [], Path("x"), 1)
    got = {S.point_label(m.point): m.value for m in ms}
    assert got[PA] == pytest.approx(300.0) and got[NOM] == pytest.approx(200.0)
    assert got[PB] == pytest.approx(max(pb)) if ok else math.isnan(got[PB])
    run = flow.SignoffRun(cell="fda")
    ctx = SimpleNamespace(kit=None, spec=spec, design=SimpleNamespace(cell="fda"),
                          nets={"sp": Path("x.sp")}, workers=1, run=run, log=lambda s: None)
    flow.bench_supply(ctx, ["schematic"])
    b = run.info["supply_budget"]
    assert b["point"] == worst
    assert (b["i_vdd_uA"] == pytest.approx(300.0 if worst == PA else 350.0)) if ok else \
        math.isnan(b["i_vdd_uA"])
    g = run.gates[0]
    assert g.name == "xcheck_supply" and g.ok is ok
    assert [lab.split(" Vcm")[0] for lab, _, _ in g.data["pairs"]] == [NOM, worst]


# ------------------------------------------------------------------ large: slew and settling
def _edge(sr: float, settle: float, v1: float = 1.0) -> L.Edge:
    return L.Edge(sr=sr, settle_ns=settle, v0=-v1, v1=v1, peak_sr=sr)


def _slew(spec, lab, rise, fall, est=(20.0, 15.0), order="as given"):
    edges = dict(_order([("rise", _edge(*rise)), ("fall", _edge(*fall))], order))
    estimate = dict(_order([("rise", est[0]), ("fall", est[1])], order))
    return L.SlewResult(point=_pt(spec, lab), edges=edges, estimate=estimate,
                        parts={"i_pairs": 1e-4, "i_load": {"outp": 1e-4, "outn": 1e-4},
                               "cc": {"outp": 1e-12, "outn": 1e-12}})


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("rise,fall,slew,settle", [
    ((20.0, 100.0), (15.0, 150.0), 15.0, 150.0), ((15.0, 150.0), (20.0, 100.0), 15.0, 150.0),
    ((NAN, 100.0), (15.0, 150.0), NAN, 150.0), ((20.0, 100.0), (NAN, 150.0), NAN, 150.0),
    ((20.0, NAN), (15.0, 150.0), 15.0, NAN), ((20.0, 100.0), (15.0, NAN), 15.0, NAN)])
def test_slew_is_the_slower_edge_and_settling_the_slower_one(spec, order, rise, fall, slew, settle):
    r = _slew(spec, NOM, rise, fall, order=order)
    for got, want in ((r.slew, slew), (r.settle_ns, settle)):
        assert got == want or (math.isnan(want) and math.isnan(got))


@pytest.mark.parametrize("order", ORDERS)
def test_slew_and_settle_gates_take_the_slower_estimate(spec, order):
    cfg = spec.benches["slew"]
    est = (20.0, 15.0) if order == "as given" else (15.0, 20.0)
    r = _slew(spec, NOM, (20.0, 100.0), (15.0, 150.0), est=est, order=order)
    g = L.slew_gate(cfg, [r], [_pt(spec, NOM)])
    slower = {lab: b for lab, _, b in g.data["pairs"]}[f"{NOM} slower edge"]
    assert slower == 15.0
    frac = float(cfg["settle_frac"])
    want = max(L.settle_estimate(e, 10e6, 2.0, frac * 1.0) for e in est)
    g = L.settle_gate(cfg, [r], [_pt(spec, NOM)], {NOM: 10.0})
    pairs = {lab: (a, b) for lab, a, b in g.data["pairs"]}
    assert pairs[f"{NOM} slower"] == (150.0, pytest.approx(want))
    assert want == pytest.approx(L.settle_estimate(15.0, 10e6, 2.0, frac))   # the slower edge


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("a_slew,b_settle,row_at,settle_at,settle_ok", [
    (12.0, 500.0, PA, PB, True), (16.0, 500.0, PB, PB, True),
    (NAN, 500.0, PA, PB, True), (12.0, NAN, PA, PB, False)])
def test_bench_slew_checks_the_slowest_edge_and_the_slowest_settling(
        spec, monkeypatch, order, a_slew, b_settle, row_at, settle_at, settle_ok):
    """The row's worst point (slowest edge; a missing slew is the slowest) goes to the I/C
    check; the slowest settling (a missing settling, never settled, is the slowest) goes
    to the settling check, whatever order the points come in."""
    res = _order([_slew(spec, NOM, (20.0, 150.0), (18.0, 160.0), est=(20.0, 18.0)),
                  _slew(spec, PA, (a_slew, 200.0), (20.0, 210.0), est=(12.0, 20.0)),
                  _slew(spec, PB, (15.0, b_settle), (20.0, 300.0), est=(15.0, 20.0))], order)
    monkeypatch.setattr(L, "run_slew", lambda *a, **k: res)
    run = flow.SignoffRun(cell="fda", info={"loops": {lab: {"ugbw": 10.0}
                                                      for lab in (NOM, PA, PB)}})
    ctx = SimpleNamespace(kit=None, spec=spec, design=SimpleNamespace(cell="fda"),
                          nets={"sp": Path("x.sp")}, workers=1, run=run, log=lambda s: None)
    L.bench_slew(ctx, ["schematic"])
    gs = {g.name: g for g in run.gates}
    labs = {" ".join(lab.split()[:3]) for lab, *_ in gs["xcheck_slew"].data["pairs"]}
    assert labs == {NOM, row_at}
    labs = {" ".join(lab.split()[:3]) for lab, *_ in gs["xcheck_settle"].data["pairs"]}
    assert labs == {NOM, settle_at}
    if not settle_ok:
        assert not gs["xcheck_settle"].ok and f"{PB} slower" in gs["xcheck_settle"].detail
    if math.isnan(a_slew):
        assert not gs["xcheck_slew"].ok and f"{PA} slower edge" in gs["xcheck_slew"].detail


# ------------------------------------------------------------------ large: swing and balanced
@pytest.mark.parametrize("rising", [True, False])
def test_swing_cm_drift_is_the_span_of_the_output_cm(rising):
    vod = np.linspace(-2.0, 2.0, 81)
    gain = 1e4 * np.exp(-(vod / 1.2) ** 2)
    vcm = 1.5 + (0.01 if rising else -0.01) * vod
    f = L.swing_figures(vod, vcm, gain, 6.0)
    want = 1e3 * 0.01 * (f["hi"] - f["lo"])
    assert f["cm_drift_mV"] == pytest.approx(want, rel=1e-9) and want > 0
    vcm[40] = NAN
    assert math.isnan(L.swing_figures(vod, vcm, gain, 6.0)["cm_drift_mV"])


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("a,b,want", [(3.0, 2.5, PB), (2.5, 3.0, PA), (NAN, 2.5, PA),
                                      (2.5, NAN, PB)])
def test_swing_check_points_take_the_narrowest(spec, order, a, b, want):
    res = _order([SimpleNamespace(point=_pt(spec, NOM), figures={"swing_vpp": 3.2}),
                  SimpleNamespace(point=_pt(spec, PA), figures={"swing_vpp": a}),
                  SimpleNamespace(point=_pt(spec, PB), figures={"swing_vpp": b})], order)
    assert [S.point_label(r.point) for r in L.swing_check_points(spec, res)] == [NOM, want]


def _bal(spec, lab, err_mV):
    v = 1.65 + 1e-3 * err_mV
    return L.BalancedResult(point=_pt(spec, lab), v_out=(v + 0.5, v - 0.5), v_in=(1.6, 1.6),
                            vocm=1.65, i_vdd=1e-4)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("a,b,want", [(1.0, -3.0, PB), (-3.0, 1.0, PA), (NAN, -3.0, PA),
                                      (-3.0, NAN, PB)])
def test_balanced_check_points_take_the_largest_error(spec, order, a, b, want):
    res = _order([_bal(spec, NOM, 0.5), _bal(spec, PA, a), _bal(spec, PB, b)], order)
    assert [S.point_label(r.point) for r in L.balanced_check_points(spec, res)] == [NOM, want]


@pytest.mark.parametrize("order", ORDERS)
def test_balanced_gate_reports_the_largest_ratio(spec, order):
    cfg = spec.benches["balanced"]            # 0.5 mV floor: these errors sit under it
    pairs = _order([(PA, 1.1e-4, 0.1e-4), (PB, 3.1e-4, 0.1e-4)], order)
    g = L.balanced_gate(cfg, pairs)
    assert g.ok and "worst 0.6 of the tolerance" in g.detail
    for bad in ((NAN, 1e-4), (math.inf, 1e-4), (math.inf, math.inf), (NAN, NAN)):
        for p in (pairs + [(NOM,) + bad], [(NOM,) + bad] + pairs):
            g = L.balanced_gate(cfg, p)
            assert not g.ok and "worst inf" in g.detail and f"off at {NOM}" in g.detail


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("missing", [None, PA, PB])
def test_large_lines_print_the_worst_of_each_kind(order, missing):
    sl = {NOM: dict(rise=20.0, fall=18.0, est_rise=20.0, est_fall=18.0, settle_rise_ns=150.0,
                    settle_fall_ns=160.0),
          PA: dict(rise=12.0, fall=19.0, est_rise=12.0, est_fall=19.0, settle_rise_ns=200.0,
                   settle_fall_ns=210.0),
          PB: dict(rise=15.0, fall=14.0, est_rise=15.0, est_fall=14.0, settle_rise_ns=500.0,
                   settle_fall_ns=300.0)}
    sw = {NOM: dict(swing_vpp=3.2, cm_drift_mV=5.0, peak_db=90.0, lo=-1.6, hi=1.6),
          PA: dict(swing_vpp=2.5, cm_drift_mV=7.0, peak_db=85.0, lo=-1.2, hi=1.3),
          PB: dict(swing_vpp=2.8, cm_drift_mV=9.0, peak_db=88.0, lo=-1.4, hi=1.4)}
    if missing:
        for k in ("rise", "fall", "settle_fall_ns"):
            sl[missing][k] = NAN
        sw[missing]["swing_vpp"] = sw[missing]["cm_drift_mV"] = NAN
    run = SimpleNamespace(info={"slew": dict(_order(list(sl.items()), order)),
                                "swing": dict(_order(list(sw.items()), order))})
    out = L.large_lines(run, 15.0)
    worst = next(ln for ln in out if "slew worst over" in ln)
    if missing:
        assert f"rise nan V/us at {missing}, fall nan V/us at {missing}" in worst
        assert f"settling nan ns at {missing}" in worst
    else:
        assert f"rise 12 V/us at {PA}, fall 14 V/us at {PB}" in worst
        assert f"settling 500 ns at {PB}" in worst
    swing = [ln.split(": ")[0] for ln in out if "output swing at" in ln]
    assert swing == [f"INFO output swing at {x}" for x in
                     ([NOM, missing] if missing else [NOM, PA, PB])]


# ------------------------------------------------------------------ smallsig: PSRR, CMRR
def _rej(kind, gains: dict, seeds, order_src="as given"):
    g = dict(_order([(s, np.array(v, complex)) for s, v in gains.items()], order_src))
    n = len(next(iter(gains.values())))
    return SS.RejectionResult(kind=kind, point={}, seeds=np.array(seeds), offset=np.zeros(n),
                              vocm=np.zeros(n), gain=g, freq=100.0)


@pytest.mark.parametrize("order_src", ORDERS)
@pytest.mark.parametrize("order", ORDERS)
def test_psrr_is_the_worse_rail_of_the_worst_sample(order_src, order):
    # sample 11: vdd 60 dB, vss 80 dB -> 60; sample 12: vdd 90 dB, vss 70 dB -> 70
    vdd, vss, seeds = _order([1e-3, 10 ** -4.5], order), _order([1e-4, 10 ** -3.5], order), \
        _order([11, 12], order)
    r = _rej("psrr", {"vdd": vdd, "vss": vss}, seeds, order_src)
    assert np.allclose(r.sample_db(), _order([60.0, 70.0], order))
    assert int(r.seeds[r.worst]) == 11 and r.value == pytest.approx(60.0)
    s = r.summary()
    assert (s["vdd"]["worst_db"], s["vdd"]["worst_seed"]) == (60.0, 11)
    assert (s["vss"]["worst_db"], s["vss"]["worst_seed"]) == (70.0, 12)


@pytest.mark.parametrize("where", [0, 1])
@pytest.mark.parametrize("src", ["vdd", "vss"])
def test_psrr_with_a_missing_transfer_is_missing_and_the_worst(where, src):
    gains = {"vdd": [1e-3, 1e-3], "vss": [1e-4, 1e-4]}
    gains[src][where] = NAN
    r = _rej("psrr", gains, [11, 12])
    assert r.worst == where and math.isnan(r.value)
    s = r.summary()
    assert math.isnan(s[src]["worst_db"]) and s[src]["worst_seed"] == [11, 12][where]
    assert math.isnan(s[src]["median_db"])


def _stretch_run(spec, rid, vals: dict, order):
    ms = _order([S.Measurement(rid, v, _pt(spec, lab), "schematic") for lab, v in vals.items()],
                order)
    return SimpleNamespace(measurements=ms, info={})


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("rid,a,b,want", [("psrr", 60.0, 70.0, PA), ("psrr", 70.0, 60.0, PB),
                                          ("cmrr", NAN, 60.0, PA), ("cmrr", 60.0, NAN, PB),
                                          ("noise", 30.0, 40.0, PB), ("noise", NAN, 40.0, PA)])
def test_stretch_lines_print_each_rows_worst(spec, order, rid, a, b, want):
    mid = {"psrr": 65.0, "cmrr": 65.0, "noise": 35.0}[rid]
    run = _stretch_run(spec, rid, {NOM: mid, PA: a, PB: b}, order)
    line = next(ln for ln in SS.stretch_lines(spec, run) if ln.startswith(f"INFO {rid}: "))
    w = {PA: a, PB: b}[want]
    assert f"worst {w:.4g} {spec.rows[rid].unit} at {want}" in line


# ------------------------------------------------------------------ mc: samples and lines
def _sample(seed, offset_mV, cm_mV, figures=None) -> MC.FdaSample:
    vcm = np.array([0.0, 1.5, 3.0])
    return MC.FdaSample(seed=seed, figures=figures or {}, a0=1e4, vcm_in=vcm,
                        offset=1e-3 * np.array(offset_mV, float),
                        cm_error=1e-3 * np.array(cm_mV, float), cm_error_op=0.0, same_draw={},
                        i_vdd_worst=0.0, branches_worst=0.0, vcm_worst=0.0, gm_tot=np.zeros(3))


@pytest.mark.parametrize("offs,want", [([0.3, -3.0, 2.0], (-3.0, 1.5)), ([2.0, -3.0, 0.3], (-3.0, 1.5)),
                                       ([-3.0, 0.3, 2.0], (-3.0, 0.0)), ([0.3, 2.0, -3.0], (-3.0, 3.0)),
                                       ([NAN, -3.0, 2.0], (NAN, 0.0)), ([0.3, -3.0, NAN], (NAN, 3.0))])
def test_mc_worst_offset_and_cm_error_are_the_largest_magnitude(offs, want):
    s = _sample(1, offs, offs)
    for got in (s.worst_offset(), s.worst_cm_error()):
        v, vcm = got
        assert vcm == want[1]
        assert (math.isnan(v) and math.isnan(want[0])) or v == pytest.approx(1e-3 * want[0])


def _figs(spec, **over):
    out = {}
    for r in ("dc_gain", "ugbw", "phase_margin", "cmfb_gain", "supply_current", "gm_variation"):
        row = spec.rows[r]
        out[r] = row.limit * (1.5 if row.sense == "min" else 0.5)
    out.update(over)
    return out


ROWS = ("dc_gain", "ugbw", "phase_margin", "cmfb_gain", "supply_current", "gm_variation")


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("pm_b,sup_a,want_sample,want_row", [
    (56.0, 200.0, 1, "phase_margin"), (80.0, 390.0, 0, "supply_current"),
    (NAN, 200.0, 1, "phase_margin"), (80.0, NAN, 0, "supply_current")])
def test_mc_least_margin_sample_and_row(spec, order, pm_b, sup_a, want_sample, want_row):
    figs = [_figs(spec, supply_current=sup_a), _figs(spec, phase_margin=pm_b)]
    seq = _order(list(enumerate(figs)), order)
    i = MC.worst_sample(spec, ROWS, [f for _, f in seq])
    assert seq[i][0] == want_sample
    assert MC.worst_rows(spec, _order(list(ROWS), order), figs[want_sample]).startswith(want_row)


def _mc_info(spec, samples: list) -> dict:
    """``run.info["mc"]`` as :func:`lithe_tiler.mc.info` writes it, from [(seed, figures,
    offsets over vcm mV, worst CM error mV, balanced mV, psrr dB, cmrr dB)]."""
    smp = [{"seed": sd, "figures": f,
            "offset_mV": {"worst": 0.0, "vcm_in": 0.0, "over_vcm": list(off)},
            "cm_error_mV": {"op": -50.0, "worst": cm, "vcm_in": 1.5, "balanced": bal},
            "psrr_db": ps, "cmrr_db": cr} for sd, f, off, cm, bal, ps, cr in samples]
    n = len(smp)
    return {"point": {"mos": "tt", "vdd": 3.0, "temp": 27.0, "res": "typ", "cap": "typ"},
            "variation": "global+local", "n": n, "seed": 7, "rows": list(ROWS),
            "vcm_in": [0.0, 1.5, 3.0], "samples": smp,
            "yield": {r: {"passed": n, "n": n, "yield": 1.0} for r in ROWS},
            "yield_all": {"passed": n, "n": n, "yield": 1.0}, "failing": {},
            "balanced": {"vin_p": 1.5, "vin_n": 0.5, "r_in": 1e5, "r_f": 1e5}}


def _mc_samples(spec, nan_at: int | None, order: str) -> list:
    rows = [(101, _figs(spec, phase_margin=60.0, supply_current=300.0), [0.3, -1.0, 2.0],
             -90.0, 0.2, 60.0, 75.0),
            (102, _figs(spec, phase_margin=50.0, supply_current=250.0), [0.1, -3.0, 1.0],
             50.0, -0.5, 70.0, 65.0)]
    if nan_at is not None:
        rows.insert(nan_at, (103, _figs(spec, phase_margin=NAN, supply_current=NAN),
                             [0.2, 0.5, NAN], NAN, NAN, NAN, NAN))
    return _order(rows, order)


@pytest.mark.parametrize("order", ORDERS)
def test_mc_lines_print_ranges_and_worsts_in_either_order(spec, order):
    out = MC.lines(_mc_info(spec, _mc_samples(spec, None, order)))
    pm = next(ln for ln in out if "phase_margin yield" in ln)
    assert "(50 .. 60)" in pm
    sup = next(ln for ln in out if "supply_current yield" in ln)
    assert "(250 .. 300)" in sup
    off = next(ln for ln in out if "input offset" in ln)
    assert off.index("1.50 V: |max| 3.000 mV (seed 102)") < off.index("3.00 V: |max| 2.000 mV "
                                                                     "(seed 101)") < off.index("0.00 V")
    cm = next(ln for ln in out if "output CM error (output" in ln)
    assert "over the input CM largest -90.000 mV at Vcm_in 1.50 V (seed 101)" in cm
    bal = next(ln for ln in out if "balanced-amplifier paper's unit" in ln)
    assert "largest -0.500 mV (seed 102)" in bal and "no figure" not in bal
    assert "worst 60.00 dB (seed 101) over 2 samples" in next(ln for ln in out if "MC PSRR" in ln)
    assert "worst 65.00 dB (seed 102) over 2 samples" in next(ln for ln in out if "MC CMRR" in ln)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("nan_at", [0, 2])
def test_mc_lines_take_a_sample_with_no_figure_as_the_worst(spec, order, nan_at):
    out = MC.lines(_mc_info(spec, _mc_samples(spec, nan_at, order)))
    pm = next(ln for ln in out if "phase_margin yield" in ln)
    assert "(nan .. nan; 1 of 3 samples with no figure, the others 50 .. 60)" in pm
    off = next(ln for ln in out if "input offset" in ln)
    assert off.index("3.00 V: |max| nan mV (seed 103)") < off.index("1.50 V") < off.index("0.00 V")
    cm = next(ln for ln in out if "output CM error (output" in ln)
    assert "over the input CM largest +nan mV at Vcm_in 1.50 V (seed 103)" in cm
    bal = next(ln for ln in out if "balanced-amplifier paper's unit" in ln)
    assert "largest +nan mV (seed 103); 1 of 3 samples with no figure" in bal
    for what in ("PSRR", "CMRR"):
        ln = next(x for x in out if f"MC {what}" in x)
        assert "worst nan dB (seed 103) over 3 samples, 1 with no figure" in ln


# ------------------------------------------------------------------ report
def _verdict(rid, worst, at):
    return SimpleNamespace(row=SimpleNamespace(id=rid), worst=worst, worst_at=at)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("a,b,want", [(10.0, 12.0, 12.0), (12.0, 10.0, 12.0), (NAN, 12.0, NAN),
                                      (12.0, NAN, NAN)])
def test_report_facts_take_the_gm_rows_largest_figure(kit, spec, order, a, b, want):
    post = spec.points("postlayout")
    ms = _order([S.Measurement("gm_variation", a, _pt(spec, PA), "schematic"),
                 S.Measurement("gm_variation", b, _pt(spec, PB), "schematic"),
                 S.Measurement("gm_variation", a, post[0], "extracted"),
                 S.Measurement("gm_variation", b, post[-1], "extracted")], order)
    f = R.facts(kit, spec, "input_stage", flow.SignoffRun(cell="input_stage", measurements=ms))
    for got in (f["worst_sch"], f["worst_ext"]):
        assert got == want or (math.isnan(want) and math.isnan(got))


def _loops(vals: dict) -> dict:
    return {lab: {"dc_gain": 90.0, "ugbw": 6.0, "pm_dm": dm, "pm_cm": cm, "cmfb_gain": 70.0,
                  "ugf_cm": 2.0, "vout_cm": v} for lab, (dm, cm, v) in vals.items()}


@pytest.mark.parametrize("order", ORDERS)
def test_report_loops_bind_on_the_worse_loop_and_take_the_least(spec, order):
    loops = _loops({NOM: (70.0, 65.0, 1.65), PA: (58.0, 62.0, 1.60), PB: (NAN, 60.0, 1.70)})
    run = flow.SignoffRun(cell="fda", info={"loops": dict(_order(list(loops.items()), order))})
    t = R.loops_table(spec, run)
    binds = {e["label"]: e["binds"] for e in t}
    assert binds == {NOM: "CM", PA: "DM", PB: "DM"}
    w = R.loop_worst(_order(t, order))
    assert w["pm_cm"] == (60.0, PB) and w["pm_dm"][1] == PB and math.isnan(w["pm_dm"][0])
    assert w["vout_cm"] == (1.60, PA, 1.70, PB)
    fin = [dict(e, pm_dm=58.0 if e["label"] == PB else e["pm_dm"]) for e in t]
    assert R.loop_worst(_order(fin, order))["pm_dm"] == (58.0, _order([PA, PB], order)[0])


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("dm,cm,row,ok", [(58.0, 62.0, 58.0, True), (62.0, 58.0, 58.0, True),
                                          (NAN, 62.0, 62.0, False), (62.0, NAN, 62.0, False)])
def test_report_loop_consistency_takes_the_worse_loop(spec, order, dm, cm, row, ok):
    loops = _loops({PA: (dm, cm, 1.65)})
    loops[PA] = dict(_order(list(loops[PA].items()), order))
    run = flow.SignoffRun(cell="fda", info={"loops": loops}, measurements=[
        S.Measurement("phase_margin", row, _pt(spec, PA), "schematic")])
    n, bad = R.loop_consistency(run)
    assert n == 1 and (bad == []) is ok


def _rej_info(vdd, vss):
    return {"k": 4, "vdd": {"median_db": 80.0, "worst_db": vdd, "worst_seed": 1},
            "vss": {"median_db": 80.0, "worst_db": vss, "worst_seed": 2}}


@pytest.mark.parametrize("vdd,vss,sets", [(60.0, 70.0, "vdd"), (70.0, 60.0, "vss"),
                                          (NAN, 60.0, "vdd"), (60.0, NAN, "vss")])
def test_report_rejection_table_marks_the_worse_rail(spec, vdd, vss, sets):
    run = flow.SignoffRun(cell="fda", info={"psrr": {NOM: _rej_info(vdd, vss)}})
    t = R.rejection_table(spec, run, [_verdict("psrr", 60.0, NOM)])
    assert {e["source"] for e in t if e["sets"]} == {R.SOURCE_SHOW[sets]}


@pytest.mark.parametrize("vdd,vss,row,ok", [(60.0, 70.0, 60.0, True), (70.0, 60.0, 60.0, True),
                                            (NAN, 70.0, 70.0, False), (70.0, NAN, 70.0, False)])
def test_report_stretch_consistency_takes_the_worse_rail_and_slower_edge(spec, vdd, vss, row, ok):
    sl = {"rise": vdd / 4, "fall": vss / 4}               # V/us, the same order as the rails
    run = flow.SignoffRun(cell="fda", info={"psrr": {NOM: _rej_info(vdd, vss)}, "slew": {NOM: sl}},
                          measurements=[S.Measurement("psrr", row, _pt(spec, NOM), "schematic"),
                                        S.Measurement("slew", row / 4, _pt(spec, NOM), "schematic")])
    n, bad = R.stretch_consistency(spec, run)
    assert n == 2 and len(bad) == (0 if ok else 2)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("missing", [None, PA, PB])
def test_report_slew_table_takes_the_slowest(spec, order, missing):
    def e(rise, fall, sr, sf):
        return dict(rise=rise, fall=fall, slew=min(rise, fall), est_rise=rise, est_fall=fall,
                    settle_rise_ns=sr, settle_fall_ns=sf)
    sl = {NOM: e(20.0, 18.0, 150.0, 160.0), PA: e(12.0, 19.0, 200.0, 210.0),
          PB: e(15.0, 14.0, 500.0, 300.0)}
    if missing:
        sl[missing].update(rise=NAN, fall=NAN, settle_fall_ns=NAN)
    run = flow.SignoffRun(cell="fda", info={"slew": dict(_order(list(sl.items()), order))})
    t = R.slew_table(run, [_verdict("slew", 12.0, PA)])
    w = t["worst"]
    if missing:
        for k in ("rise", "fall", "settle"):
            assert w[k][1] == missing and math.isnan(w[k][0])
    else:
        assert w == {"rise": (12.0, PA), "fall": (14.0, PB), "settle": (500.0, PB)}


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("a,b,want", [(2.5, 2.8, (2.5, PA)), (2.8, 2.5, (2.5, PB)),
                                      (NAN, 2.5, (NAN, PA)), (2.5, NAN, (NAN, PB))])
def test_report_swing_table_takes_the_narrowest(spec, order, a, b, want):
    sw = dict(_order([(NOM, {"swing_vpp": 3.2}), (PA, {"swing_vpp": a}), (PB, {"swing_vpp": b})],
                     order))
    v, at = R.swing_table(spec, flow.SignoffRun(cell="fda", info={"swing": sw}))["narrowest"]
    assert at == want[1] and (v == want[0] or math.isnan(want[0]) and math.isnan(v))


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("a,b,largest,smallest", [(1.0, -3.0, (-3.0, PB), (0.5, NOM)),
                                                  (-3.0, 0.2, (-3.0, PA), (0.2, PB)),
                                                  (NAN, 0.2, (NAN, PA), (0.2, PB)),
                                                  (0.2, NAN, (NAN, PB), (0.2, PA))])
def test_report_balanced_table_takes_the_largest_and_smallest_error(spec, order, a, b, largest,
                                                                    smallest):
    bal = dict(_order([(NOM, {"cm_error_mV": 0.5}), (PA, {"cm_error_mV": a}),
                       (PB, {"cm_error_mV": b})], order))
    t = R.balanced_table(spec, flow.SignoffRun(cell="fda", info={"balanced": bal}))
    assert t["smallest"] == smallest
    v, at = t["largest"]
    assert at == largest[1] and (v == largest[0] or math.isnan(largest[0]) and math.isnan(v))


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("nan_at", [None, 0, 2])
def test_report_mc_summary_takes_nan_as_the_worst(spec, order, nan_at):
    run = flow.SignoffRun(cell="fda", info={"mc": _mc_info(spec, _mc_samples(spec, nan_at, order))})
    m = R.mc_summary(spec, run)
    rows = {r["id"]: r for r in m["rows"]}
    pm, sup = rows["phase_margin"], rows["supply_current"]        # a floor and a ceiling
    if nan_at is None:
        assert (pm["lo"], pm["hi"], sup["lo"], sup["hi"]) == (50.0, 60.0, 250.0, 300.0)
    else:
        assert math.isnan(pm["lo"]) and pm["hi"] == 60.0
        assert sup["lo"] == 250.0 and math.isnan(sup["hi"])
    offs = [(o["vcm"], o["seed"]) for o in m["offset"]]
    assert offs == ([(3.0, 103), (1.5, 102), (0.0, 101)] if nan_at is not None else
                    [(1.5, 102), (3.0, 101), (0.0, 101)])
    cm = {c["what"].split(" ")[0]: c for c in m["cm"]}
    big = cm["over"]
    bal = next(c for c in m["cm"] if "balanced" in c["what"])
    rej = {r["what"]: r for r in m["rejection"]}
    if nan_at is None:
        assert (big["largest"], big["seed"]) == (-90.0, 101)
        assert (bal["largest"], bal["seed"]) == (-0.5, 102)
        assert (rej["PSRR"]["worst"], rej["PSRR"]["seed"]) == (60.0, 101)
        assert (rej["CMRR"]["worst"], rej["CMRR"]["seed"]) == (65.0, 102)
    else:
        for c in (big, bal, rej["PSRR"], rej["CMRR"]):
            v = c.get("largest", c.get("worst"))
            assert math.isnan(v) and c["seed"] == 103 and c["n"] == 2


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("bad", [None, NAN])
def test_report_mc_checks_show_the_largest_difference(order, bad):
    pairs = [["seed 1 (x)", 1.01, 1.0], ["seed 2 (x)", 1.05, 1.0], ["seed 3 (x)", 0.98, 1.0]]
    if bad is not None:
        pairs.append(["seed 4 (x)", bad, 1.0])
    g = steps.Gate("mc_second_methods", True, "", {"label": "seed 2", "subs": {
        "ugbw": {"pairs": _order(pairs, order), "kind": "rel", "ok": True, "tol": 0.1}}})
    r = R.mc_checks(flow.SignoffRun(cell="fda", gates=[g]))["second"]["rows"][0]
    if bad is None:
        assert r["at"] == "seed 2" and r["diff"] == pytest.approx(5.0)
    else:
        assert r["at"] == "seed 4" and math.isnan(r["diff"])


# ------------------------------------------------------------------ sizing
def _zpt(spec, lab):
    """A pvt30 point (the sizing's points carry the same RES/CAP pairs)."""
    return _pt(spec, lab)


def _fake_sizing(spec, pm: dict, sup: dict, order: str):
    res = [SimpleNamespace(point=_zpt(spec, lab), figures={"phase_margin": pm[lab],
                                                           "supply_current": sup[lab],
                                                           "output_swing": 3.0})
           for lab in _order([NOM, PA, PB], order)]
    nom = next(r for r in res if S.point_label(r.point) == NOM)
    return SimpleNamespace(nominal=nom, results=res, plan=SimpleNamespace(devices={}),
                           choices=SimpleNamespace(density_factor=1.0, mim_factor=1.0))


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("a,b,pm_at,sup_at", [((56.0, 300.0), (58.0, 250.0), PA, PA),
                                              ((58.0, 250.0), (56.0, 300.0), PB, PB),
                                              ((NAN, 250.0), (56.0, NAN), PA, PB),
                                              ((56.0, NAN), (NAN, 250.0), PB, PA)])
def test_sizing_predicts_each_rows_worst_point(spec, order, a, b, pm_at, sup_at):
    pm = {NOM: 60.0, PA: a[0], PB: b[0]}
    sup = {NOM: 200.0, PA: a[1], PB: b[1]}
    p = Z.predictions(_fake_sizing(spec, pm, sup, order), spec)
    for rid, vals, at in (("phase_margin", pm, pm_at), ("supply_current", sup, sup_at)):
        e = p[rid]
        assert e["worst_at"] == Z.label(_zpt(spec, at))
        want = vals[at]
        if math.isnan(want):
            assert math.isnan(e["worst"]) and e["meets"] is False
        else:
            assert e["worst"] == want and e["meets"] is True


@pytest.mark.parametrize("vals", [[100.0, 300.0], [300.0, 100.0]])
def test_sizing_check_supply_takes_the_largest_sum(spec, vals):
    c = Z.Choices.of(spec)
    res = [SimpleNamespace(figures={"supply_current": v}) for v in vals]
    assert Z.check_supply(res, {"supply_current": 300.0 / c.supply_use * 1.001}, c) == 300.0
    with pytest.raises(Z.SizingError, match="branch currents"):
        Z.check_supply(res, {"supply_current": 200.0 / c.supply_use}, c)
    for bad in ([NAN] + vals, vals + [NAN]):
        res = [SimpleNamespace(figures={"supply_current": v}) for v in bad]
        with pytest.raises(Z.SizingError, match="sum to nan"):
            Z.check_supply(res, {"supply_current": 1e9}, c)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("which", ["dc_gain", "cmfb_gain"])
@pytest.mark.parametrize("ladder0", [[100.0, 82.0], [NAN, 100.0]])
def test_sizing_ladder_judges_its_worst_gain(spec, order, which, ladder0):
    """A ladder step whose worst DC gain (or CMFB gain) misses its margin (80 + 5 dB, 60 +
    5 dB) is passed over, however the points are ordered; a missing gain is the worst."""
    shift = {"dc_gain": 0.0, "cmfb_gain": -20.0}[which]       # the CMFB target is 20 dB lower
    gains = {0: _order([g + shift for g in ladder0], order),
             1: _order([95.0 + shift, 90.0 + shift], order)}

    def found(prm):
        other = {"dc_gain": "cmfb_gain", "cmfb_gain": "dc_gain"}[which]
        return prm, f"plan {prm.ladder}", [SimpleNamespace(figures={
            which: g, other: 100.0, "supply_current": 100.0}) for g in gains[prm.ladder]]
    c = Z.Choices.of(spec)
    fake = SimpleNamespace(c=SimpleNamespace(gain_ladder=[(0, 1.0, 1.0), (1, 2.0, 2.0)],
                                             cm_bw_ratios=[0.5], max_out_fingers=64,
                                             gain_margin=5.0, cmfb_margin=5.0,
                                             supply_use=c.supply_use),
                           t={"dc_gain": 80.0, "cmfb_gain": 60.0, "supply_current": 400.0},
                           choose_cc=lambda: (10.0, {"mos": "tt", "vdd": 3.3, "temp": 27.0},
                                              1e-3),
                           choose_fold_gmid=lambda lf: 8.0, search_out=found, log=[],
                           tables=SimpleNamespace(_cache={}), points=[])
    sz = Z.Sizer.run(fake)
    assert sz.params.ladder == 1 and sz.plan == "plan 1"
    what = {"dc_gain": "worst DC gain", "cmfb_gain": "CMFB"}[which]
    worst = "nan" if math.isnan(ladder0[0]) else f"{82.0 + shift:.1f}"
    assert any(x.startswith("ladder 0") and f"{what} {worst} dB" in x for x in sz.log)


def _cc_self(spec, gms: dict, order):
    pts = [_zpt(spec, lab) for lab in _order([NOM, PA, PB], order)]
    cap = SimpleNamespace(c_area=1e-15, c_perim=0.0)
    return SimpleNamespace(
        t={"ugbw": 5.0}, c=SimpleNamespace(ugbw_margin=1.0, cc_units=1),
        pas={(p["res"], p["cap"], float(p["temp"])): cap for p in pts} |
            {("typ", "typ", 27.0): cap},
        nom={"res": "typ", "cap": "typ"}, points=pts,
        gm_tot_at=lambda p: gms[S.point_label(p)])


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("a,b,want", [(1e-3, 0.8e-3, PB), (0.8e-3, 1e-3, PA)])
def test_sizing_sizes_cc_at_the_least_gm(spec, order, a, b, want):
    gms = {NOM: 1.2e-3, PA: a, PB: b}
    side, at, gm = Z.Sizer.choose_cc(_cc_self(spec, gms, order))
    assert S.point_label(at) == want and gm == 0.8e-3
    need = 0.8e-3 / (2 * math.pi * 5e6)
    assert side == pytest.approx(math.floor(math.sqrt(need / 1e-15) / 0.05) * 0.05)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("where", [PA, PB])
def test_sizing_refuses_cc_at_a_point_with_no_gm(spec, order, where):
    gms = {NOM: 1.2e-3, PA: 1e-3, PB: 0.8e-3, where: NAN}
    with pytest.raises(Z.SizingError, match=f"no gm_tot at {Z.label(_zpt(spec, where))}"):
        Z.Sizer.choose_cc(_cc_self(spec, gms, order))


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("first", [[0.3, 0.05], [NAN, 0.3]])
def test_sizing_out_density_needs_the_least_cascode_margin(spec, order, first):
    margins = {10.0: first, 12.0: [0.2, 0.15]}
    pts = [_zpt(spec, PA), _zpt(spec, PB)]
    fake = SimpleNamespace(
        c=SimpleNamespace(gain_ladder=[(0, 1.0, 1.0)], gmid_out=[10.0, 12.0], sat_margin=0.1),
        nm=SimpleNamespace(id_w_at_gmid=lambda l, g, v: g), plan=lambda prm: prm,
        points=_order(pts, order),
        cascode_margin=lambda plan, p: margins[plan.out_density][
            [S.point_label(q) for q in pts].index(S.point_label(p))])
    assert Z.Sizer.choose_out_density(fake, Z.Params()) == 12.0


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("missing", [None, PA, PB])
def test_sizing_report_context_takes_each_least_margin(spec, monkeypatch, order, missing):
    monkeypatch.setattr(Z, "_used", lambda sz, preds: {})
    monkeypatch.setattr(Z, "_size_rows", lambda plan: [])
    monkeypatch.setattr(Z, "check_op", lambda *a, **k: [])
    names = [n for _, ns in Z._SECTIONS for n in ns][:2]

    def ops(m0, m1):
        return {names[0]: SimpleNamespace(margin=m0), names[1]: SimpleNamespace(margin=m1)}
    margin = {NOM: (0.30, 0.40), PA: (0.10, 0.35), PB: (0.20, 0.05)}
    sup = {NOM: 200.0, PA: 300.0, PB: 250.0}
    if missing:
        margin[missing] = (NAN, NAN)
        sup[missing] = NAN
    res = [SimpleNamespace(point=_zpt(spec, lab), ops=ops(*margin[lab]),
                           figures={"supply_current": sup[lab]})
           for lab in _order([NOM, PA, PB], order)]
    nom = next(r for r in res if S.point_label(r.point) == NOM)
    nom.currents = {"branches": {}, "i_vdd": 2e-4}
    nom.nodes = defaultdict(float)
    sz = SimpleNamespace(nominal=nom, results=res, points=[r.point for r in res],
                         plan=SimpleNamespace(operating={}), choices=Z.Choices.of(spec), log=[])
    devs = [("M2", {"vds": 0.5, "vdss": 0.2}), ("M1", {"vds": 0.4, "vdss": 0.3}),
            ("M3", {"vds": 0.9, "vdss": 0.2})]
    if missing:
        devs.append(("M4", {"vds": NAN, "vdss": 0.2}))
    devs = dict(_order(devs, order))
    opb = SimpleNamespace(devices=devs, nodes={n: 0.0 for n in Z.OP_NODES},
                          branch_sum=lambda design: 0.0)
    ctx = Z.report_context(sz, {}, opb, None, 0.2)
    w = {n: x for n, _, x in ctx["ops"]}
    lo, hi = ctx["i_range"]
    if missing:
        lab = Z.label(_zpt(spec, missing))
        assert all(x[1] == lab and math.isnan(x[0]) for x in w.values())
        assert lo == 200.0 and math.isnan(hi)
    else:
        assert w == {names[0]: (0.10, Z.label(_zpt(spec, PA))),
                     names[1]: (0.05, Z.label(_zpt(spec, PB)))}
        assert (lo, hi) == (200.0, 300.0)
    if missing:
        assert ctx["op_min"][1] == "M4" and math.isnan(ctx["op_min"][0])
    else:
        assert ctx["op_min"][1] == "M1" and ctx["op_min"][0] == pytest.approx(0.1)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("bad", [None, "phase_margin", "ugbw", "sr_out", "p2", "ugf"])
def test_sizing_out_ok_holds_every_point_and_fails_on_a_missing_figure(spec, order, bad):
    c = Z.Choices.of(spec)
    t = {"phase_margin": 55.0, "ugbw": 5.0}

    def res(pm):
        r = SimpleNamespace(figures={"phase_margin": pm, "ugbw": 6.0}, poles={"p2": 1e9},
                            dm={"ugf": 1e6, "sr_out": 2.0, "sr_stage1": 1.0})
        return r
    good = [res(55.0 + c.pm_margin + 1.0), res(55.0 + c.pm_margin + 3.0)]
    fake = SimpleNamespace(c=c, t=t)
    assert Z.Sizer.out_ok(fake, _order(good, order))
    short = [res(55.0 + c.pm_margin - 0.01), good[1]]         # one point just short
    assert not Z.Sizer.out_ok(fake, _order(short, order))
    if bad:
        odd = res(55.0 + c.pm_margin + 1.0)
        {"sr_out": odd.dm, "ugf": odd.dm, "p2": odd.poles}.get(bad, odd.figures)[bad] = NAN
        assert not Z.Sizer.out_ok(fake, _order([odd, good[1]], order))


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("worst", [0.55, NAN])
def test_sizing_fold_gmid_needs_the_fold_headroom_at_every_point(spec, order, worst):
    """gm/Id 7 fits at one point but not (or with no VDSAT) at the other: 8 is chosen,
    whatever the order of the points; the fold headroom is 0.6 V less the margin."""
    c = Z.Choices.of(spec)
    pts = _order([_zpt(spec, PA), _zpt(spec, PB)], order)
    vdsat = {(PA, 7.0): 0.30, (PB, 7.0): worst, (PA, 8.0): 0.28, (PB, 8.0): 0.29}

    class Tab:
        def __init__(self, lab):
            self.lab = lab

        def id_w_at_gmid(self, l, gmid, v):
            return 1.0 / gmid                      # w = i_leaf gmid: the leaf shows its gm/Id

        def vgs_at(self, l, idw, vds, vsb):
            return 1.0 / idw                       # passes gm/Id on to at()

        def at(self, out, l, vgs, vds, vsb):
            return vdsat[(self.lab, round(vgs, 6))] if self.lab else 0.1

    fake = SimpleNamespace(
        c=SimpleNamespace(gmid_fold=(8.0, 7.0), fold_leaves=1, fold_sat_margin=0.1),
        i_fold=1.0, op_in={"fold_p": 0.6, "fold_n": 0.6}, points=pts,
        tables=SimpleNamespace(get=lambda kind, mos, temp: Tab(
            None if (mos, float(temp)) == ("tt", 27.0) else
            next(S.point_label(p) for p in pts if p["mos"] == mos and float(p["temp"]) == temp))))
    assert c.fold_sat_margin > 0
    assert Z.Sizer.choose_fold_gmid(fake, 1.0) == 8.0


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("bad", [None, "device", "supply"])
def test_sizing_check_op_takes_every_device_and_a_missing_figure_fails(order, bad):
    devs = [("M1", {"vds": 0.5, "vdss": 0.2}), ("M2", {"vds": 0.25, "vdss": 0.2})]
    if bad == "device":
        devs.append(("M3", {"vds": NAN, "vdss": 0.2}))
    op = SimpleNamespace(devices=dict(_order(devs, order)),
                         i_vdd=NAN if bad == "supply" else 1.1e-4)
    fails = Z.check_op(op, 1e-4, 0.2)
    assert fails == [] if bad is None else len(fails) == 1
    assert sorted(f.split()[0] for f in Z.check_op(op, 1e-4, 0.2, margin=0.1)) == \
        ["M2"] + (["M3"] if bad == "device" else ["supply"] if bad == "supply" else [])


# ------------------------------------------------------------------ sizing: one point by hand
@pytest.fixture(scope="module")
def hand(kit, spec, tmp_path_factory):
    """A plan at the nominal point with the sizing's own tables and passives (no search)."""
    tables = Z.Tables(kit)
    pts = Z.pvt_points(spec)
    c = Z.Choices.of(spec)
    pas = Z.passives(kit, c.w_rc, sorted({float(p["temp"]) for p in pts}),
                     {(p["res"], p["cap"]) for p in pts},
                     run_root=tmp_path_factory.mktemp("passives"))

    def plan(**choice):
        sz = Z.Sizer(kit, spec, Z.targets_from_spec(spec), Z.Choices.of(spec, **choice), tables,
                     pas, pts)
        prm = Z.Params(ladder=0, cc_side=30.0, fold_gmid=8.0,
                       out_density=sz.nm.id_w_at_gmid(1.0, 12.0, 1.65))
        return sz.plan(prm), sz.nom
    return SimpleNamespace(plan=plan, tables=tables, pas=pas)


@pytest.mark.parametrize("dm,cm,want", [(60.0, 50.0, 50.0), (50.0, 60.0, 50.0),
                                        (NAN, 50.0, NAN), (50.0, NAN, NAN)])
def test_sizing_phase_margin_is_the_worse_loop(hand, monkeypatch, dm, cm, want):
    real = Z.crossing
    pm = {"t_dm": dm, "t_cm": cm}

    def crossing(fun, *a):
        fu, _ = real(fun, *a)
        return fu, pm[fun.__name__]
    monkeypatch.setattr(Z, "crossing", crossing)
    plan, nom = hand.plan()
    r = Z.analyse(plan, nom, hand.tables, hand.pas)
    got = r.figures["phase_margin"]
    assert got == want or (math.isnan(want) and math.isnan(got))


@pytest.mark.parametrize("load,slower", [(5e-12, "sr_stage1"), (100e-12, "sr_out")])
@pytest.mark.parametrize("fold_ratio,sets", [(2.0, "pair"), (0.5, "cascode")])
def test_sizing_slew_is_the_slower_stage_and_swing_the_nearer_rail(hand, monkeypatch, load, slower,
                                                                   fold_ratio, sets):
    """The load decides which stage slews slower; the fold ratio which current limits the
    first stage; the swing is four times the nearer of the two headrooms."""
    monkeypatch.setattr(Z, "LOAD_F", load)
    plan, nom = hand.plan(fold_ratio=fold_ratio)
    r = Z.analyse(plan, nom, hand.tables, hand.pas)
    d = r.dm
    other = {"sr_stage1": "sr_out", "sr_out": "sr_stage1"}[slower]
    assert d[slower] < d[other] and r.figures["slew"] == pytest.approx(d[slower] / 1e6)
    lim = {"pair": d["i_pair"] / 2, "cascode": d["i_casc"]}
    assert lim[sets] == min(lim.values()) < max(lim.values())
    assert d["sr_stage1"] == pytest.approx(2 * lim[sets] / d["cc"])
    head = (d["swing_hi"] - r.nodes["vocm"], r.nodes["vocm"] - d["swing_lo"])
    assert head[0] != head[1] and r.figures["output_swing"] == pytest.approx(4 * min(head))


# ------------------------------------------------------------------ gm, the proof, the flow's lines
@pytest.mark.parametrize("rows,ok", [
    ([(0.5, 1.00, 1.00), (1.5, 1.04, 1.00)], True), ([(1.5, 1.04, 1.00), (0.5, 1.00, 1.00)], True),
    ([(0.5, 1.00, 1.00), (1.5, 1.06, 1.00)], False), ([(1.5, 1.06, 1.00), (0.5, 1.00, 1.00)], False),
    ([(0.5, math.nan, 1.0), (1.5, 1.0, 1.0)], False), ([(1.5, 1.0, 1.0), (0.5, math.nan, 1.0)], False),
    ([(0.5, 1.0, math.nan), (1.5, 1.0, 1.0)], False), ([(1.5, 1.0, 1.0), (0.5, 1.0, math.nan)], False)])
def test_gm_ac_dc_agreement_takes_the_largest_difference_and_fails_a_nan(rows, ok):
    """:func:`lithe_tiler.gm.ac_dc_agree` (the gm_ac_vs_dc gate's verdict): the largest
    relative difference in either order; a NaN AC or DC figure fails first or last."""
    from lithe_tiler import gm as G
    got, worst = G.ac_dc_agree(rows, 0.05)
    assert got is ok
    if ok:
        assert worst == pytest.approx(0.04)
    elif all(math.isfinite(x) for r in rows for x in r):
        assert worst == pytest.approx(0.06)
    else:
        assert worst == math.inf


@pytest.mark.parametrize("seq,want", [
    ([0.10, 0.30, 0.20], (0.30, "b")), ([0.30, 0.10, 0.20], (0.30, "a")),
    ([math.nan, 0.30], ("nan", "a")), ([0.30, math.nan, 0.10], ("nan", "b"))])
def test_the_proofs_worst_error_is_the_largest_and_a_nan_stays(seq, want):
    """:class:`lithe_tiler.analysis.Worst` (each worst error of the proof gate): the largest
    in either order; a NaN error is the worst and is never replaced."""
    from lithe_tiler.analysis import Worst
    w = Worst()
    for lab, v in zip("abc", seq):
        w.take(v, lab)
    if want[0] == "nan":
        assert math.isnan(w.value) and w.where == want[1]
    else:
        assert (w.value, w.where) == (pytest.approx(want[0]), want[1])


@pytest.mark.parametrize("order", [1, -1])
def test_flow_loop_lines_print_the_least_margin_and_the_cm_range(order):
    """:func:`lithe_tiler.flow.loop_lines` (printed under the spec table): the least phase
    margin of each loop, and the output CM's range, in either order; a NaN margin is the
    worst wherever it stands."""
    loops = dict(list({"p1": {"pm_dm": 80.0, "pm_cm": 70.0, "vout_cm": 1.49},
                       "p2": {"pm_dm": 75.0, "pm_cm": 72.0, "vout_cm": 1.52}}.items())[::order])
    run = flow.SignoffRun(cell="fda", info={"loops": loops})
    lines = flow.loop_lines(run)
    assert "INFO phase margin, differential loop: worst 75 deg at p2" in lines
    assert "INFO phase margin, CM loop: worst 70 deg at p1" in lines
    assert "INFO output CM (vocm = VDD/2): 1.49 V (p1) .. 1.52 V (p2)" in lines
    loops["p2"]["pm_cm"] = math.nan
    assert "INFO phase margin, CM loop: worst nan deg at p2" in flow.loop_lines(run)
