"""One item past its limit, the rest as measured: every check the sign-off makes over several
points, edges, rails, samples, Vcm points or views, planted with a single item just past
its limit on each side (and for each term of the verdict) while every other item keeps the
value the sign-off measured. The gate fails naming that item and nothing else; the same
item just inside (0.99 of the tolerance, against 1.01 past) passes.

The inputs are the sign-off's own: the whole amplifier's sign-off (``flow.signoff``, the
run the ``fda_run`` fixture holds, CI's short form) records, as it runs, the arguments it
passes each gate function (``fda_signed``, ``conftest.RECORDED``); a test then calls that
same function on a copy with one item changed. The
input stage's gm curves and measurements come from ``signoff_run``, the spec rows from
``fda_run``. Tolerances are the spec's; "side +1" puts the figure above its second method
(or limit), "side -1" below.

Gates and terms covered (items in brackets):

- ``flow.loop_gates`` (each second method at its check points): ``xcheck_dc_gain``,
  ``xcheck_ugbw``, ``xcheck_pm_dm``, ``xcheck_pm_cm``, ``xcheck_ugf_cm``,
  ``xcheck_cmfb_gain`` [each check point], each side; a check point whose second
  method is missing.
- ``flow.supply_gate``: supply current against the branch sum [each check point], each
  side; a check point without its result.
- ``smallsig.noise_gate``: ``.noise`` against the device sum [each check point], each side;
  the sum's frequency against the row's (1e-6 of it) [each check point], each side.
- ``smallsig.rejection_gate`` for psrr and cmrr: the AC transfer against the DC step [each
  point and source: vdd, vss; cm], the same-sample term (output offset) [each point], and
  the sample's seed recognised [each point].
- ``large.slew_gate``: each edge [point, rise/fall], each side; the slower-edge term [each
  point] by the row's figure taken as the faster edge; a check point without its result.
- ``large.settle_gate``: each edge [point, rise/fall], each side; the slower-settling term
  [each point] by the faster edge's settling taken for the slower; a check point without
  its UGBW.
- ``large.swing_gate``: the twin DC gain against the AC injection [point, lo/peak/hi] and
  the drop to each edge [point, lo/hi], each side.
- ``large.balanced_gate``: the relative band [each point] and the absolute floor [each
  point], each side. Its sign term cannot fail alone: a sign flip with the solved error
  above the floor is always outside the band too.
- ``flow.mc_draw_gate`` (one sample of 40): supply current, v(outp), v(outn), the PSRR
  bench's vod and the CMRR bench's vod, each side.
- ``flow.mc_xcheck_gate``: DC gain, UGBW, differential phase margin, CM phase margin, CM
  crossover, CMFB gain [the sample nearest its limits], supply current [one sample of 40],
  offset [the sample], gm with the draw at zero [one Vcm of 61], each side.
- ``flow.mc_yield_gate``: each binding row on one sample just past (and just inside) its
  limit: named as the only failing seed; at 40 samples the yield stays 39/40 = 97.5 %, over
  95 % as the spec's yield allows, and over the sign-off's first 19 samples (the largest
  count where one sample decides) the same single sample fails the gate.
- ``flow.proof_gate`` (every point of the run's form): gm_n, gm_p, gm_tot, the N pair's 10 % and 90 %
  boundaries [one Vcm or boundary of one point, at two points], each side; a point
  without its analysis.
  The gate names the point in its ``worst`` data and the INFO lines the summary prints.
- ``flow.lvs_view_gate`` (4 post-layout points): the LVS view's gm_tot above and below the
  schematic's [one Vcm of each point]; a point without a schematic curve.
- ``flow.failures`` / ``spec.check``: each binding row (min: dc_gain, ugbw, phase_margin,
  cmfb_gain; max: supply_current, gm_variation) at one point of the run's; the stretch row noise
  named but gating nothing (the slew row, a stretch row too, is under its limit at every
  point already); the input stage's gm row at one point of each view (schematic, lvs,
  extracted).

``flow.layout_check_gate`` (over groups) is held in tests/test_layout.py by the patches
``tests/faults/layout_*.patch``: each leaves out one ring, cuts one ring open or leaves out
one dummy of a single NMOS or PMOS group, and the gate fails naming that group only.
"""
import copy
import math
import types
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lithe_tiler import analysis as A
from lithe_tiler import flow
from lithe_tiler import large as L
from lithe_tiler import smallsig as SS
from lithe_tiler import spec as S
from test_largesignal import _MaxSlew
from test_mc import _inside, _past

ROOT = Path(__file__).resolve().parent.parent
NOM = "tt 3.3V 27C"
SIDES = (+1, -1)
#: (multiple of the tolerance, the gate passes): just past, just inside
CASES = [(1.01, False), (0.99, True)]

@pytest.fixture(scope="module")
def signed(fda_signed):
    """The whole amplifier's sign-off (``fda_run``) with the arguments it passed each
    recorded gate function: ``run``, ``inputs`` {gate function: [(args, kwargs)]} in call
    order, ``recorded`` (the functions, by module)."""
    return fda_signed


def _args(signed, name: str, i: int = 0):
    return signed.inputs[name][i][0]


def _second(first: float, kind: str, x: float) -> float:
    """The second method's value that puts ``first`` ``x`` past it, signed (above: x > 0):
    x in dB (``db``), a fraction (``rel``) or degrees (``deg``)."""
    return {"db": first * 10 ** (-x / 20), "rel": first / (1 + x), "deg": first - x}[kind]


def off_at(detail: str) -> list[str]:
    """The items a gate's detail names as off (each ``off at`` entry is ``item: ...``)."""
    out = []
    for seg in detail.split("; off at ")[1:]:
        out += [e.split(": ", 1)[0] for e in seg.split("; ") if ": " in e]
    return out


def _say(what: str, g) -> None:
    print(f"\n{what} -> {'PASS' if g.ok else 'FAIL'} {g.name}: {g.detail}")


def _one_off(gates: dict, name: str, item: str, ok: bool, worst: float) -> None:
    """``name`` (among ``gates``) passes, or fails naming ``item`` alone while the other
    gates pass; its worst difference is the planted one (``worst``: in the gate's unit, dB,
    a fraction or degrees)."""
    g = gates[name]
    failing = {n for n, x in gates.items() if not x.ok}
    if ok:
        assert failing == set(), [gates[n].detail for n in failing]
    else:
        assert failing == {name}, [gates[n].detail for n in failing]
        assert off_at(g.detail) == [item], g.detail
    assert g.data["worst"] == pytest.approx(worst, rel=1e-6)


# ------------------------------------------------------------------ the inputs are the sign-off's
def test_the_recorded_inputs_give_the_sign_offs_verdicts(spec, signed, fda_run):
    """Each recorded gate function, called again on what the sign-off passed it, gives the
    verdict and the words the sign-off recorded in ``fda_run``: every gate passes."""
    want = {g.name: g for g in fda_run.gates}
    mods = {n: mod for mod, names in signed.recorded for n in names}
    assert {n for _, names in signed.recorded for n in names} == {
        "loop_gates", "supply_gate", "mc_yield_gate", "mc_draw_gate", "mc_xcheck_gate",
        "proof_gate", "noise_gate", "rejection_gate", "slew_gate", "settle_gate",
        "swing_gate", "balanced_gate"}
    assert set(signed.inputs) == set(mods)
    for name, calls in signed.inputs.items():
        for a, k in calls:
            got = getattr(mods[name], name)(*a, **k)
            for g in (got if isinstance(got, list) else [got]):
                assert g.ok and g.detail == want[g.name].detail, (g.name, g.detail)
    assert flow.failures(spec, signed.run) == []


# ------------------------------------------------------------------ loop gates
#: gate: (second-method key, its field, tolerance key, kind, the probe's figure)
LOOP = {
    "xcheck_dc_gain": ("ol", None, "dc_gain_db", "db", lambda r: r.dm.t0),
    "xcheck_ugbw": ("lc", "ugf", "ugbw_rel", "rel", lambda r: r.dm.ugf),
    "xcheck_pm_dm": ("lc", "pm", "pm_deg", "deg", lambda r: r.dm.pm),
    "xcheck_pm_cm": ("lccm", "pm", "pm_deg", "deg", lambda r: r.cm.pm),
    "xcheck_ugf_cm": ("lccm", "ugf", "ugbw_rel", "rel", lambda r: r.cm.ugf),
    "xcheck_cmfb_gain": ("cm", None, "cmfb_db", "db", lambda r: r.cm.t0),
}


@pytest.mark.parametrize("m,ok", CASES)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("gate", list(LOOP))
def test_loop_gate_one_check_point(signed, gate, side, m, ok):
    """One check point's second method moved to ``m`` x the tolerance from the probe's
    figure (above or below it), the other points as measured: that gate alone fails,
    naming that point; just inside, all six pass."""
    spec, res, second = _args(signed, "loop_gates")
    key, fld, tol_key, kind, first = LOOP[gate]
    tol = float(spec.benches["crosscheck"][tol_key])
    real = {g.name: g for g in flow.loop_gates(spec, res, second)}
    assert all(g.ok for g in real.values())
    labels = [p[0] for p in real[gate].data["pairs"]]
    assert len(labels) >= 2 and labels[0] == NOM, labels
    by = {S.point_label(r.point): r for r in res}
    for lab in labels:
        v = _second(first(by[lab]), kind, side * m * tol)
        planted = dict(second, **{key: dict(second[key])})
        planted[key][lab] = v if fld is None else replace(second[key][lab], **{fld: v})
        got = {g.name: g for g in flow.loop_gates(spec, res, planted)}
        _say(f"{gate} at {lab}: second method {v:.6g}, the probe {side * m:+.2f} x {tol:g} "
             f"{kind} from it", got[gate])
        _one_off(got, gate, lab, ok, m * tol)


@pytest.mark.parametrize("key", ["ol", "lc", "lccm", "cm"])
def test_loop_gates_one_check_point_without_its_second_method(signed, key):
    """One check point's second method missing (the others as measured): each gate that
    holds that point against it fails, naming that point alone."""
    spec, res, second = _args(signed, "loop_gates")
    real = {g.name: g for g in flow.loop_gates(spec, res, second)}
    users = [n for n, v in LOOP.items() if v[0] == key]
    for lab in second[key]:
        planted = dict(second, **{key: {k: v for k, v in second[key].items() if k != lab}})
        got = {g.name: g for g in flow.loop_gates(spec, res, planted)}
        want = {n for n in users if lab in [p[0] for p in real[n].data["pairs"]]}
        for n in want:
            _say(f"{n}: no {key} second method at {lab}", got[n])
        assert want and {n for n, g in got.items() if not g.ok} == want
        assert all(off_at(got[n].detail) == [lab] for n in want)


# ------------------------------------------------------------------ supply
@pytest.mark.parametrize("m,ok", CASES)
@pytest.mark.parametrize("side", SIDES)
def test_supply_gate_one_check_point(signed, side, m, ok):
    """One check point's branch sum moved to put the supply current ``m`` x the tolerance
    above or below it."""
    spec, res, ms = _args(signed, "supply_gate")
    tol = float(spec.benches["crosscheck"]["supply_rel"])
    real = flow.supply_gate(spec, res, ms)
    assert real.ok and len(real.data["pairs"]) >= 2
    for lab, a, b in real.data["pairs"]:
        i = next(k for k, r in enumerate(res) if lab.startswith(S.point_label(r.point) + " Vcm"))
        new_b = _second(a, "rel", side * m * tol)
        bad = list(res)
        bad[i] = replace(res[i], branches=res[i].branches * (new_b / b))
        g = flow.supply_gate(spec, bad, ms)
        _say(f"supply at {lab}: branch sum {new_b:.4f} uA against {a:.4f} uA", g)
        _one_off({g.name: g}, "xcheck_supply", lab, ok, m * tol)


def test_supply_gate_one_check_point_without_its_result(signed):
    spec, res, ms = _args(signed, "supply_gate")
    for lab, _, _ in flow.supply_gate(spec, res, ms).data["pairs"]:
        point = lab.split(" Vcm")[0]
        g = flow.supply_gate(spec, [r for r in res if S.point_label(r.point) != point], ms)
        _say(f"supply without its result at {point}", g)
        assert not g.ok and off_at(g.detail) == [point]


# ------------------------------------------------------------------ noise, PSRR, CMRR
@pytest.mark.parametrize("m,ok", CASES)
@pytest.mark.parametrize("side", SIDES)
def test_noise_gate_one_check_point(signed, side, m, ok):
    """One check point's device-by-device sum moved to put the ``.noise`` figure ``m`` x
    the tolerance above or below it."""
    spec, results, sums = _args(signed, "noise_gate")
    cfg = spec.bench("noise")
    tol, f_row = float(cfg["xcheck_rel"]), float(cfg["f_row"])
    assert SS.noise_gate(spec, results, sums).ok and len(sums) >= 2
    by = {S.point_label(r.point): r for r in results}
    for i, s in enumerate(sums):
        lab = S.point_label(s.point)
        first = 1e9 * by[lab].at(f_row)
        bad = list(sums)
        bad[i] = replace(s, total=1e-9 * _second(first, "rel", side * m * tol))
        g = SS.noise_gate(spec, results, bad)
        _say(f"noise at {lab}: sum {1e9 * bad[i].total:.4f} against .noise {first:.4f} "
             f"nV/rtHz", g)
        _one_off({g.name: g}, "xcheck_noise", lab, ok, m * tol)


@pytest.mark.parametrize("m,ok", CASES)
@pytest.mark.parametrize("side", SIDES)
def test_noise_gate_one_sum_at_another_frequency(signed, side, m, ok):
    """One check point's sum taken ``m`` x 1e-6 of the row's frequency above or below it
    (the gate's frequency match): that point alone fails."""
    spec, results, sums = _args(signed, "noise_gate")
    f_row = float(spec.bench("noise")["f_row"])
    for i, s in enumerate(sums):
        lab = S.point_label(s.point)
        bad = list(sums)
        bad[i] = replace(s, freq=f_row * (1 + side * m * 1e-6))
        g = SS.noise_gate(spec, results, bad)
        _say(f"noise at {lab}: sum at {bad[i].freq:.6f} Hz", g)
        assert g.ok is ok and off_at(g.detail) == ([] if ok else [lab]), g.detail


def _rejection(signed, kind):
    """(spec, results, steps, {label: result}) the sign-off passed the ``kind`` gate."""
    _, spec, results, steps_ = next(c[0] for c in signed.inputs["rejection_gate"]
                                    if c[0][0] == kind)
    return spec, results, steps_, {S.point_label(r.point): r for r in results}


def _sample(r, seed) -> int:
    (j,) = np.nonzero(r.seeds == seed)[0]
    return int(j)


@pytest.mark.parametrize("m,ok", CASES)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("kind", ["psrr", "cmrr"])
def test_rejection_gate_one_source_at_one_point(signed, kind, side, m, ok):
    """One source's DC slope (vdd or vss; the input CM) at one check point moved to put
    the AC transfer ``m`` x the tolerance (dB) above or below it."""
    spec, results, steps_, by = _rejection(signed, kind)
    tol = float(spec.bench("rejection")["xcheck_db"])
    assert SS.rejection_gate(kind, spec, results, steps_).ok and len(steps_) >= 2
    n = 0
    for i, st in enumerate(steps_):
        lab = S.point_label(st.point)
        r = by[lab]
        j = _sample(r, st.seed)
        for src in st.slope:
            first = SS._signed(r.gain[src][j])
            v = _second(first, "db", side * m * tol)
            bad = list(steps_)
            bad[i] = replace(st, slope=dict(st.slope, **{src: v}))
            g = SS.rejection_gate(kind, spec, results, bad)
            _say(f"{kind} at {lab} seed {st.seed} from {src}: DC slope {v:.6g} against AC "
                 f"{first:.6g} V/V", g)
            _one_off({g.name: g}, f"xcheck_{kind}", f"{lab} seed {st.seed} {src}", ok, m * tol)
            n += 1
    assert n == len(steps_) * len(SS.REJECTIONS[kind]["sources"])


@pytest.mark.parametrize("m,ok", CASES)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("kind", ["psrr", "cmrr"])
def test_rejection_same_sample_term_at_one_point(signed, kind, side, m, ok):
    """One DC step's output offset ``m`` x ``same_sample_v`` above or below the AC
    bench's for its seed: not the same sample there, and only there."""
    spec, results, steps_, by = _rejection(signed, kind)
    tol_v = float(spec.bench("rejection")["same_sample_v"])
    for i, st in enumerate(steps_):
        lab = S.point_label(st.point)
        r = by[lab]
        ac = float(r.offset[_sample(r, st.seed)])
        bad = list(steps_)
        bad[i] = replace(st, offset=ac - side * m * tol_v)
        g = SS.rejection_gate(kind, spec, results, bad)
        _say(f"{kind} at {lab} seed {st.seed}: DC offset {1e3 * bad[i].offset:.9f} mV against "
             f"{1e3 * ac:.9f} mV", g)
        assert g.ok is ok, g.detail
        assert off_at(g.detail) == []                  # every transfer agrees
        if not ok:
            (other,) = g.data["same_sample"]
            assert other.startswith(f"{lab} seed {st.seed}: output offset ")
            assert other.endswith("not the same sample") and other in g.detail


@pytest.mark.parametrize("kind", ["psrr", "cmrr"])
def test_rejection_seed_term_at_one_point(signed, kind):
    """One DC step on a seed the AC bench did not draw: that point's step alone fails."""
    spec, results, steps_, by = _rejection(signed, kind)
    for i, st in enumerate(steps_):
        lab = S.point_label(st.point)
        seed = int(max(by[lab].seeds)) + 1
        bad = list(steps_)
        bad[i] = replace(st, seed=seed)
        g = SS.rejection_gate(kind, spec, results, bad)
        _say(f"{kind} at {lab}: DC step on seed {seed}", g)
        assert not g.ok
        assert g.data["same_sample"] == [f"{lab}: sample {seed} not among the bench's"]
        # each source of that step has no AC twin, and the step is named: that point only
        assert off_at(g.detail) == [f"{lab} seed {seed} {s}" for s in st.slope] + [lab]


# ------------------------------------------------------------------ slew and settling
def _recorded(signed, gate, fn):
    """(cfg, results, check points or second methods, {point label: index}) of a large-
    signal gate as the sign-off called it; the gate passes on them and checks >= 2."""
    cfg, res, other = _args(signed, gate)
    assert fn(cfg, res, other).ok and len(other) >= 2
    return cfg, res, other, {S.point_label(r.point): i for i, r in enumerate(res)}


def _slew(signed):
    return _recorded(signed, "slew_gate", L.slew_gate)


@pytest.mark.parametrize("m,ok", CASES)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("edge", L.EDGES)
def test_slew_gate_one_edge_at_one_point(signed, edge, side, m, ok):
    """One edge at one check point ``m`` x the tolerance faster (its slope raised) or
    slower (its I/C estimate raised) than its estimate; the row's figure, the slower
    edge, keeps agreeing."""
    cfg, res, points, idx = _slew(signed)
    tol = float(cfg["xcheck_rel"])
    for p in points:
        lab = S.point_label(p)
        i = idx[lab]
        r, e = res[i], res[i].edges[edge]
        if side > 0:
            r2 = replace(r, edges=dict(r.edges, **{edge: replace(
                e, sr=r.estimate[edge] * (1 + m * tol))}))
        else:
            r2 = replace(r, estimate=dict(r.estimate, **{edge: e.sr / (1 - m * tol)}))
        bad = list(res)
        bad[i] = r2
        g = L.slew_gate(cfg, bad, points)
        _say(f"slew at {lab} {edge}: {r2.edges[edge].sr:.4f} against I/C "
             f"{r2.estimate[edge]:.4f} V/us", g)
        _one_off({g.name: g}, "xcheck_slew", f"{lab} {edge}", ok, m * tol)


@pytest.mark.parametrize("m,ok", CASES)
def test_slew_gate_slower_edge_term_at_one_point(signed, m, ok):
    """At one check point the fall edge made ``m`` x the tolerance slower than the rise
    edge, each edge at its own estimate: the row's figure taken as the faster edge
    (:class:`test_largesignal._MaxSlew`) fails the slower-edge term there alone; the
    proper figure passes. (This term is off only when the figure is taken from the wrong
    edge: with each edge within its tolerance, the slower against the slower estimate is
    too, so it has one side.)"""
    cfg, res, points, idx = _slew(signed)
    tol = float(cfg["xcheck_rel"])
    for p in points:
        lab = S.point_label(p)
        i = idx[lab]
        r = res[i]
        f = r.edges["rise"].sr / (1 + m * tol)
        good = replace(r, edges=dict(r.edges, fall=replace(r.edges["fall"], sr=f)),
                       estimate=dict(r.estimate, fall=f))
        bad = list(res)
        bad[i] = good
        assert L.slew_gate(cfg, bad, points).ok
        bad[i] = _MaxSlew(**vars(good))
        g = L.slew_gate(cfg, bad, points)
        _say(f"slew at {lab}: fall {f:.4f} V/us at its estimate, the row's figure taken as "
             f"the rise edge {r.edges['rise'].sr:.4f} V/us", g)
        _one_off({g.name: g}, "xcheck_slew", f"{lab} slower edge", ok, m * tol)


def test_slew_and_settle_gates_one_check_point_without_its_result(signed):
    """One check point's slew result missing, or its UGBW: that point alone named."""
    cfg, res, points, _ = _slew(signed)
    cfg_s, res_s, points_s, ugbw = _args(signed, "settle_gate")
    for p in points:
        lab = S.point_label(p)
        g = L.slew_gate(cfg, [r for r in res if S.point_label(r.point) != lab], points)
        _say(f"slew without its result at {lab}", g)
        assert not g.ok and g.detail.endswith(f"; no slew result at {lab}")
    for p in points_s:
        lab = S.point_label(p)
        g = L.settle_gate(cfg_s, res_s, points_s, {k: v for k, v in ugbw.items() if k != lab})
        _say(f"settling without the UGBW at {lab}", g)
        assert not g.ok and g.detail.endswith(f"; no slew result or UGBW at {lab}")


class _MinSettle(L.SlewResult):
    """A planted fault: the slower settling taken as the faster edge's (min for max)."""
    @property
    def settle_ns(self):
        return min(self.edges[e].settle_ns for e in L.EDGES)


def _settle_est(r, edge: str, f_mhz: float, frac: float) -> float:
    """The settling gate's estimate of ``edge`` (ns), as it forms it."""
    e = r.edges[edge]
    return L.settle_estimate(r.estimate[edge], 1e6 * f_mhz, abs(e.v1 - e.v0), frac * abs(e.v1))


def _sr_for(r, edge: str, f_mhz: float, frac: float, target_ns: float) -> float:
    """The I/C slew estimate (V/us) for which ``edge``'s settling estimate is
    ``target_ns`` (the estimate falls as the slew rate rises: bisection)."""
    lo, hi = 1e-3, 1e3
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if _settle_est(replace(r, estimate=dict(r.estimate, **{edge: mid})), edge, f_mhz,
                       frac) > target_ns:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def _settle(signed):
    cfg, res, points, ugbw = _args(signed, "settle_gate")
    assert L.settle_gate(cfg, res, points, ugbw).ok and len(points) >= 2
    return (cfg, res, points, ugbw, {S.point_label(r.point): i for i, r in enumerate(res)},
            float(cfg["xcheck_settle_rel"]), float(cfg["settle_frac"]))


@pytest.mark.parametrize("m,ok", CASES)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("edge", L.EDGES)
def test_settle_gate_one_edge_at_one_point(signed, edge, side, m, ok):
    """One edge at one check point settling ``m`` x the tolerance slower (its I/C estimate
    raised, so its settling estimate falls) or faster (its settling time lowered) than its
    estimate; the slower settling keeps agreeing."""
    cfg, res, points, ugbw, idx, tol, frac = _settle(signed)
    for p in points:
        lab = S.point_label(p)
        i = idx[lab]
        r, e = res[i], res[i].edges[edge]
        if side > 0:
            sr = _sr_for(r, edge, ugbw[lab], frac, e.settle_ns / (1 + m * tol))
            r2 = replace(r, estimate=dict(r.estimate, **{edge: sr}))
        else:
            r2 = replace(r, edges=dict(r.edges, **{edge: replace(
                e, settle_ns=_settle_est(r, edge, ugbw[lab], frac) * (1 - m * tol))}))
        bad = list(res)
        bad[i] = r2
        g = L.settle_gate(cfg, bad, points, ugbw)
        _say(f"settling at {lab} {edge}: {r2.edges[edge].settle_ns:.2f} against "
             f"{_settle_est(r2, edge, ugbw[lab], frac):.2f} ns", g)
        _one_off({g.name: g}, "xcheck_settle", f"{lab} {edge}", ok, m * tol)


@pytest.mark.parametrize("m,ok", CASES)
def test_settle_gate_slower_term_at_one_point(signed, m, ok):
    """At one check point the fall edge made to settle ``m`` x the tolerance slower than
    the rise edge, each at its own estimate: the faster settling taken for the slower
    (:class:`_MinSettle`) fails the slower term there alone; the proper figure passes."""
    cfg, res, points, ugbw, idx, tol, frac = _settle(signed)
    for p in points:
        lab = S.point_label(p)
        i = idx[lab]
        r = res[i]
        slow = r.edges["rise"].settle_ns / (1 - m * tol)
        sr = _sr_for(r, "fall", ugbw[lab], frac, slow)
        good = replace(r, edges=dict(r.edges, fall=replace(r.edges["fall"], settle_ns=slow)),
                       estimate=dict(r.estimate, fall=sr))
        bad = list(res)
        bad[i] = good
        assert L.settle_gate(cfg, bad, points, ugbw).ok
        bad[i] = _MinSettle(**vars(good))
        g = L.settle_gate(cfg, bad, points, ugbw)
        _say(f"settling at {lab}: fall {slow:.2f} ns at its estimate, the slower taken as "
             f"the rise edge {r.edges['rise'].settle_ns:.2f} ns", g)
        _one_off({g.name: g}, "xcheck_settle", f"{lab} slower", ok, m * tol)


# ------------------------------------------------------------------ swing
LEVELS = ("lo", "peak", "hi")


def _twin_db(r, v: float) -> float:
    g = r.gain_db
    fin = np.isfinite(g)
    return float(np.interp(v, r.vod[fin], g[fin]))


def _twin_moved(r, v: float, db: float):
    """``r`` with its twin DC gain at vod ``v`` moved by ``db`` (dB): the two held levels
    around ``v`` scaled alike, so the interpolated gain there moves by exactly ``db``."""
    fin = np.nonzero(np.isfinite(r.gain_db))[0]
    j = int(np.searchsorted(r.vod[fin], v))
    g = np.array(r.gain, dtype=float)
    g[fin[[j - 1, j]]] *= 10 ** (db / 20)
    return replace(r, gain=g)


def _swing(signed):
    return _recorded(signed, "swing_gate", L.swing_gate)


@pytest.mark.parametrize("m,ok", CASES)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("level", LEVELS)
def test_swing_gate_gain_at_one_level_of_one_point(signed, level, side, m, ok):
    """One check point's twin DC gain at one level ``m`` x the tolerance (dB) above or
    below the AC injection's; the AC gains, and so the drops to the edges, as measured."""
    cfg, res, second, idx = _swing(signed)
    tol = float(cfg["xcheck_db"])
    k = LEVELS.index(level)
    for lab, (vods, t) in second.items():
        i, v = idx[lab], float(vods[k])
        ac = 20 * math.log10(t[k].real)
        bad = list(res)
        bad[i] = _twin_moved(res[i], v, ac + side * m * tol - _twin_db(res[i], v))
        g = L.swing_gate(cfg, bad, second)
        _say(f"swing at {lab} {level}: twin {_twin_db(bad[i], v):.3f} against AC {ac:.3f} dB",
             g)
        _one_off({g.name: g}, "xcheck_swing", f"{lab} {level} (vod {v:+.3f} V)", ok, m * tol)


@pytest.mark.parametrize("m,ok", CASES)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("edge", ("lo", "hi"))
def test_swing_gate_drop_at_one_edge_of_one_point(signed, edge, side, m, ok):
    """One check point's edge ``drop_db`` +- ``m`` x the tolerance below the peak, in the AC
    injection and the twins alike (the edge not where the swing says): the drop term
    fails there alone; the gains keep agreeing."""
    cfg, res, second, idx = _swing(signed)
    tol, drop = float(cfg["xcheck_db"]), float(cfg["drop_db"])
    real_worst = L.swing_gate(cfg, res, second).data["worst"]
    k = LEVELS.index(edge)
    for lab, (vods, t) in second.items():
        i, v = idx[lab], float(vods[k])
        want = 20 * math.log10(t[1].real) - (drop + side * m * tol)
        t2 = np.array(t, dtype=complex)
        t2[k] = complex(10 ** (want / 20), t[k].imag)
        bad = list(res)
        bad[i] = _twin_moved(res[i], v, want - _twin_db(res[i], v))
        g = L.swing_gate(cfg, bad, dict(second, **{lab: (vods, t2)}))
        _say(f"swing at {lab} {edge}: edge {drop + side * m * tol:.2f} dB under the peak", g)
        assert g.ok is ok, g.detail
        assert g.data["worst"] <= real_worst + 1e-12       # the gains agree as measured
        line = f"{lab} {edge}: AC drop from the peak {drop + side * m * tol:.2f} dB"
        assert any(x.startswith(line) for x in g.data["drops"]), g.data["drops"]
        assert off_at(g.detail) == ([] if ok else [f"{lab} {edge}"]), g.detail


# ------------------------------------------------------------------ balanced unit
@pytest.mark.parametrize("m,ok", CASES)
@pytest.mark.parametrize("side", SIDES)
def test_balanced_gate_relative_band_at_one_point(signed, side, m, ok):
    """One check point's unit error ``m`` x ``xcheck_rel`` of the solved error above or
    below it (larger or smaller |error|); the errors are far over the absolute floor: the
    run's pairs, each scaled to a solved error of 200 mV (the FDA's own, a few mV, sit under
    the floor, where the relative band never binds; the floor's own case is below)."""
    cfg, pairs = _args(signed, "balanced_gate")
    rel, floor = float(cfg["xcheck_rel"]), 1e-3 * float(cfg["xcheck_abs_mV"])
    assert L.balanced_gate(cfg, pairs).ok and len(pairs) >= 2
    assert all(b != 0 for _, _, b in pairs)
    pairs = [(lab, a * 0.2 / abs(b), b * 0.2 / abs(b)) for lab, a, b in pairs]
    assert L.balanced_gate(cfg, pairs).ok
    for i, (lab, a, b) in enumerate(pairs):
        assert rel * abs(b) > 10 * floor
        bad = list(pairs)
        bad[i] = (lab, b * (1 + side * m * rel), b)
        g = L.balanced_gate(cfg, bad)
        _say(f"balanced at {lab}: unit {1e3 * bad[i][1]:+.3f} against solved {1e3 * b:+.3f} mV",
             g)
        assert g.ok is ok and f"worst {m:.3g} of the tolerance" in g.detail, g.detail
        assert off_at(g.detail) == ([] if ok else [lab])


@pytest.mark.parametrize("m,ok", CASES)
@pytest.mark.parametrize("side", SIDES)
def test_balanced_gate_floor_at_one_point(signed, side, m, ok):
    """One check point whose solved error is under the absolute floor (0.2 of it), the
    unit's ``m`` x the floor above or below it (below: of the other sign, which under the
    floor is not judged): the floor decides there alone."""
    cfg, pairs = _args(signed, "balanced_gate")
    floor = 1e-3 * float(cfg["xcheck_abs_mV"])
    b0 = 0.2 * floor
    for i, (lab, _, _) in enumerate(pairs):
        bad = list(pairs)
        bad[i] = (lab, b0 + side * m * floor, b0)
        g = L.balanced_gate(cfg, bad)
        _say(f"balanced at {lab}: unit {1e3 * bad[i][1]:+.4f} against solved {1e3 * b0:+.4f} mV",
             g)
        assert g.ok is ok and f"worst {m:.3g} of the tolerance" in g.detail, g.detail
        assert off_at(g.detail) == ([] if ok else [lab])


# ------------------------------------------------------------------ Monte Carlo
DRAW_TERMS = ("i_vdd", "outp", "outn", "psrr", "cmrr")


@pytest.mark.parametrize("m,ok", CASES)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("term", DRAW_TERMS)
def test_mc_same_draw_one_term_of_one_sample(signed, term, side, m, ok):
    """One sample (the 21st of 40): one term of its same-draw check ``m`` x its tolerance
    above or below -- the supply bench's current or one output against the loop-gain
    bench's, or the PSRR or CMRR bench's vod against the supply bench's."""
    spec, pairs = _args(signed, "mc_draw_gate")
    mc = spec.benches["mc"]
    rel, tol_v = float(mc["same_draw_rel"]), float(mc["same_draw_v"])
    assert flow.mc_draw_gate(spec, pairs).ok and len(pairs) == int(mc["n_ci"])
    j = len(pairs) // 2
    seed, d = pairs[j]
    d2 = copy.deepcopy(d)
    if term == "i_vdd":
        d2["supply"][0] = d["loop"][0] / (1 + side * m * rel)
        want, worst = (f"i_vdd {1e6 * d['loop'][0]:.4f} against {1e6 * d2['supply'][0]:.4f} uA",
                       ("worst_rel", m * rel))
    elif term in ("outp", "outn"):
        k = 1 if term == "outp" else 2
        d2["supply"][k] = d["loop"][k] - side * m * tol_v
        want = (f"outputs {d['loop'][1]:.5f}/{d['loop'][2]:.5f} against "
                f"{d2['supply'][1]:.5f}/{d2['supply'][2]:.5f} V")
        worst = ("worst_v", m * tol_v)
    else:
        d2["vod"][term] = d["vod"]["supply"] + side * m * tol_v
        want, worst = f"vod of {term} off by {1e6 * m * tol_v:.3g} uV", ("worst_v", m * tol_v)
    bad = list(pairs)
    bad[j] = (seed, d2)
    g = flow.mc_draw_gate(spec, bad)
    _say(f"same draw, seed {seed}, {term} {side * m:+.2f} x its tolerance", g)
    assert g.ok is ok, g.detail
    assert g.data[worst[0]] == pytest.approx(worst[1], rel=1e-6)
    if ok:
        assert g.data["bad"] == []
    else:
        (line,) = g.data["bad"]
        assert line.startswith(f"seed {seed}: ") and want in line, line
        assert g.detail.count("seed ") == 1                # one sample named


#: term: (check key, its field, tolerance key, kind, the probe's figure)
XLOOP = {
    "dc_gain": ("lc_dm", "t0", "dc_gain_db", "db", lambda lr: lr.dm.t0),
    "ugbw": ("lc_dm", "ugf", "ugbw_rel", "rel", lambda lr: lr.dm.ugf),
    "pm_dm": ("lc_dm", "pm", "pm_deg", "deg", lambda lr: lr.dm.pm),
    "pm_cm": ("lc_cm", "pm", "pm_deg", "deg", lambda lr: lr.cm.pm),
    "ugf_cm": ("lc_cm", "ugf", "ugbw_rel", "rel", lambda lr: lr.cm.ugf),
    "cmfb_gain": ("lc_cm", "t0", "cmfb_db", "db", lambda lr: lr.cm.t0),
}


@pytest.mark.parametrize("m,ok", CASES)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("term", list(XLOOP) + ["supply", "offset", "gm"])
def test_mc_second_methods_one_term(signed, term, side, m, ok):
    """One term of the Monte Carlo's second methods ``m`` x its tolerance above or below:
    a loop figure of the sample nearest its limits against its L/C break, one sample's
    supply current against its branch sum (the 21st of 40), the offset against the
    open-loop crossing, or one Vcm's gm (the 31st of 61) against the gm bench; the other
    terms as measured. The gate names the term (``FAIL``) and the item."""
    spec, chk = _args(signed, "mc_xcheck_gate")
    cfg = spec.benches["crosscheck"]
    real = flow.mc_xcheck_gate(spec, chk)
    assert real.ok, real.detail
    c = dict(chk)
    if term in XLOOP:
        key, fld, tol_key, kind, first = XLOOP[term]
        tol = float(cfg[tol_key])
        v = _second(first(chk["loop"]), kind, side * m * tol)
        more = {"dc_db": 20 * math.log10(v)} if fld == "t0" else {}
        c[key] = replace(chk[key], **{fld: v}, **more)
        item, what = chk["label"], f"{key}.{fld} {v:.6g}"
    elif term == "supply":
        tol = float(cfg["supply_rel"])
        j = len(chk["supply"]) // 2
        item, a, _ = chk["supply"][j]
        c["supply"] = list(chk["supply"])
        c["supply"][j] = (item, a, _second(a, "rel", side * m * tol))
        what = f"{item}: branch sum {c['supply'][j][2]:.4f} against {a:.4f} uA"
    elif term == "offset":
        tol = float(spec.benches["mc"]["offset_tol"])
        c["ol_offset"] = chk["offset"] - side * m * tol
        item, what = chk["label"], f"open-loop offset {1e6 * c['ol_offset']:.3f} uV"
    else:
        tol = float(spec.benches["gm"]["dc_check_tol"])
        j = len(chk["gm_rows"]) // 2
        vcm, a, _ = chk["gm_rows"][j]
        c["gm_rows"] = list(chk["gm_rows"])
        c["gm_rows"][j] = (vcm, a, _second(a, "rel", side * m * tol))
        item, what = f"Vcm {vcm:.2f} V", f"gm at Vcm {vcm:.2f} V with the draw at zero " \
            f"{1e6 * c['gm_rows'][j][2]:.4f} against {1e6 * a:.4f} uS"
    g = flow.mc_xcheck_gate(spec, c)
    _say(f"MC second methods, {term}: {what}", g)
    d = g.data
    failing = {n for n, s in d["subs"].items() if not s["ok"]}
    failing |= {n for n in ("offset", "gm") if not d[n]["ok"]}
    assert g.ok is ok and failing == (set() if ok else {term}), (failing, g.detail)
    if term in d["subs"]:
        assert d["subs"][term]["worst"] == pytest.approx(m * tol, rel=1e-6)
        assert off_at(d["subs"][term]["detail"]) == ([] if ok else [item])
    elif term == "offset":
        assert abs(d["offset"]["closed_V"] - d["offset"]["open_V"]) == pytest.approx(m * tol,
                                                                                   rel=1e-6)
        assert f"offset {1e6 * chk['offset']:.2f} vs {1e6 * c['ol_offset']:.2f} uV" in g.detail
    else:
        assert d["gm"]["worst"] == pytest.approx(m * tol, rel=1e-6)
    # the offset term has no FAIL mark: its line gives both offsets and the limit
    assert g.detail.count(" FAIL") == (0 if ok or term == "offset" else 1)
    if not ok and term != "offset":
        assert (f"{term} " if term != "gm" else "gm with the draw") in \
            g.detail.split(" FAIL")[0].rsplit("; ", 1)[-1]
        assert item in g.detail.split(" FAIL", 1)[1]


def _limit_value(spec, row: str, past: bool) -> float:
    """Just past ``row``'s limit (1e-3 of it) on its own sense, or just inside."""
    return _past(spec, row) if past else _inside(spec, row, 1e-3)


@pytest.mark.parametrize("past", [True, False])
@pytest.mark.parametrize("row", ["dc_gain", "ugbw", "phase_margin", "cmfb_gain",
                                 "supply_current", "gm_variation"])
def test_mc_yield_one_sample_one_row(signed, row, past):
    """The sample with the least margin in ``row`` moved just past (or just inside) its
    limit, every other figure as drawn: the gate names that seed, and that row, alone.
    At 40 samples one failing sample leaves 39/40 = 97.5 %, inside ``yield_min`` (95 %);
    over the sign-off's first 19 samples (the largest count where one sample decides:
    18/19 = 94.7 %) the same kind of single sample fails the gate."""
    (spec, rows, seeds, figs), kw = signed.inputs["mc_yield_gate"][0]
    ymin = float(spec.benches["mc"]["yield_min"])
    assert row in rows and flow.mc_yield_gate(spec, rows, seeds, figs, **kw).ok
    n_one = max(k for k in range(1, len(seeds) + 1) if (k - 1) / k < ymin)
    for n, kwn in ((len(seeds), kw), (n_one, {})):
        sub = [dict(f) for f in figs[:n]]
        j = spec.rows[row].worst([f[row] for f in sub])
        was = sub[j][row]
        sub[j][row] = _limit_value(spec, row, past)
        g = flow.mc_yield_gate(spec, rows, seeds[:n], sub, **kwn)
        _say(f"MC yield over {n} samples: seed {seeds[j]} {row} {was:.5g} -> "
             f"{sub[j][row]:.5g} (limit {spec.rows[row].limit:g})", g)
        per = g.data["per_row"]
        if past:
            assert g.data["failing"] == {str(seeds[j]): [row]}
            assert f"failing seed {seeds[j]}: {row}" in g.detail and g.detail.count("seed ") == 2
            assert per[row]["passed"] == n - 1
            assert g.ok is ((n - 1) / n >= ymin) and g.ok is (n == len(seeds))
        else:
            assert g.ok and g.data["failing"] == {} and per[row]["passed"] == n
        assert all(per[r]["passed"] == n for r in rows if r != row)


# ------------------------------------------------------------------ the analysis proof
PROOF_TERMS = ("gm_n", "gm_p", "gm_tot", "boundary_lo", "boundary_hi")


def _crossing_at(vcm, i_n, level: float, target: float):
    """``i_n`` (A) changed only about its first crossing of ``level`` of its tail, so that
    the crossing (linear between grid points, as :func:`lithe_tiler.analysis.crossing`
    reads it) falls at ``target`` V; every value before it held under the level."""
    vcm, i_n = np.asarray(vcm, float), np.asarray(i_n, float)
    f = i_n / i_n[-1]
    k = int(np.searchsorted(vcm, target))
    h, dl = vcm[k] - vcm[k - 1], 1e-3
    f[:k - 1] = np.minimum(f[:k - 1], level - dl)
    f[k - 1] = level - dl * (target - vcm[k - 1]) / h
    f[k] = level + dl * (vcm[k] - target) / h
    return f * i_n[-1]


def _proof_plant(spec, mc, s, term: str, x: float):
    """The analysis curve ``mc`` of one point with ``term`` put ``x`` past the simulated
    curve ``s`` (fraction of the simulated gm, or V for a boundary) at one Vcm (the one
    where no other term moves past its tolerance) or one boundary."""
    an = spec.benches["analysis"]
    pf, lo, hi = float(an["pair_frac"]), float(an["boundary_lo"]), float(an["boundary_hi"])
    sn, sp = np.asarray(s.gm_n, float), np.asarray(s.gm_p, float)
    i_n, i_p = np.asarray(s.i_n, float), np.asarray(s.i_p, float)
    mn, mp = np.array(mc.gm_n, float), np.array(mc.gm_p, float)
    tot = lambda k, a, b: abs(a + b - sn[k] - sp[k]) / (sn[k] + sp[k])   # noqa: E731
    if term == "gm_n":
        cand = np.nonzero(i_n > pf * i_n[-1])[0]
        k = min(cand, key=lambda k: tot(k, sn[k] * (1 + x), mp[k]))
        mn[k] = sn[k] * (1 + x)
    elif term == "gm_p":
        cand = np.nonzero(i_p > pf * i_p[0])[0]
        k = min(cand, key=lambda k: tot(k, mn[k], sp[k] * (1 + x)))
        mp[k] = sp[k] * (1 + x)
    elif term == "gm_tot":                        # where the N pair is off: gm_tot alone
        cand = np.nonzero(~(i_n > pf * i_n[-1]))[0]
        k = cand[len(cand) // 2]
        mn[k] = (sn[k] + sp[k]) * (1 + x) - mp[k]
    else:
        rs = A.regions(s, lo, hi)
        level, b = (lo, rs.b_lo) if term == "boundary_lo" else (hi, rs.b_hi)
        return replace(mc, i_n=_crossing_at(mc.vcm, mc.i_n, level, b + x)), f"{b + x:.4f} V"
    return replace(mc, gm_n=mn, gm_p=mp), f"Vcm {float(s.vcm[k]):.3f} V"


@pytest.mark.parametrize("m,ok", CASES)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("term", PROOF_TERMS)
@pytest.mark.parametrize("which", [0, -1])
def test_proof_one_term_at_one_point(signed, which, term, side, m, ok):
    """The analysis at one of the run's points (every point of its form) put ``m`` x the
    tolerance above or below the gm bench in one term (at one Vcm, or one boundary), the
    other points as the proof found them: that term alone fails, its worst at that point
    (the gate's ``worst`` data and the INFO line the summary prints). The point: the first
    (or last) of them where the proof has none of its worsts."""
    spec, model, sims = _args(signed, "proof_gate")
    an = spec.benches["analysis"]
    tol = float(an["boundary_tol"] if term.startswith("boundary") else an["gm_tol"])
    tols = {k: float(an["boundary_tol"] if k.startswith("boundary") else an["gm_tol"])
            for k in PROOF_TERMS}
    real = flow.proof_gate(spec, model, sims)
    form = flow.spec_of(spec, signed.run)
    n = len(form.view_points(form.rows["gm_variation"], "schematic"))
    assert real.ok and len(sims) == n == len(real.data["ran"]["points"])
    # the first and the last point (spec order) where no term has its worst
    where = [A.curve_label(c) for c in sims if A.curve_label(c) not in
             {real.data["worst"][k]["where"] for k in PROOF_TERMS}][which]
    i = next(k for k, c in enumerate(model) if A.curve_label(c) == where)
    s = next(c for c in sims if A.curve_label(c) == where)
    bad = list(model)
    bad[i], at = _proof_plant(spec, model[i], s, term, side * m * tol)
    g = flow.proof_gate(spec, bad, sims)
    _say(f"proof at {where}: {term} {side * m:+.2f} x {tol:g} at {at}", g)
    w = g.data["worst"]
    assert g.ok is ok, g.detail
    assert {k for k in PROOF_TERMS if w[k]["value"] > tols[k]} == (set() if ok else {term})
    assert w[term]["where"] == where and w[term]["value"] == pytest.approx(m * tol, rel=1e-6)
    line = g.data["lines"][PROOF_TERMS.index(term)]
    assert f"at {where}" in line, line


def test_proof_fails_a_point_without_its_analysis(signed):
    spec, model, sims = _args(signed, "proof_gate")
    for where in (A.curve_label(sims[0]), A.curve_label(sims[-1])):
        g = flow.proof_gate(spec, [c for c in model if A.curve_label(c) != where], sims)
        _say(f"proof without the analysis at {where}", g)
        assert not g.ok and f"no analysis at ['{where}']" in g.detail


# ------------------------------------------------------------------ the LVS view of the gm row
def _lvs_inputs(signoff_run):
    """The schematic curves and the LVS view's results (gm_tot in S) the input stage's
    sign-off holds."""
    curves = signoff_run.info["curves"]
    res = [types.SimpleNamespace(corner=c["mos"], vdd=float(c["vdd"]), temp=float(c["temp"]),
                                 gm_tot=1e-6 * np.asarray(c["gm_uS"], float))
           for c in curves if c["view"] == "lvs"]
    return [c for c in curves if c["view"] == "schematic"], res


def _lab(r) -> str:
    return S.point_label({"mos": r.corner, "vdd": r.vdd, "temp": r.temp})


@pytest.mark.parametrize("m,ok", CASES)
@pytest.mark.parametrize("side", SIDES)
def test_lvs_view_gate_one_vcm_of_one_point(spec, signoff_run, side, m, ok):
    """One post-layout point's LVS-view gm_tot at one Vcm (the middle of the sweep)
    ``m`` x the tolerance above or below the schematic's, the other points as extracted:
    the gate's worst is that point."""
    tol = float(spec.benches["gm"]["lvs_view_tol"])
    sch, res = _lvs_inputs(signoff_run)
    real = flow.lvs_view_gate(spec, sch, res)
    rec = {g.name: g for g in signoff_run.gates}["lvs_view_gm"]
    assert real.ok and real.data["worst"] == pytest.approx(rec.data["worst"], abs=1e-4)
    assert len(res) >= 2
    for i, r in enumerate(res):
        lab = _lab(r)
        c = next(c for c in sch if S.point_label(c) == lab)
        k = len(r.gm_tot) // 2
        gm = r.gm_tot.copy()
        gm[k] = 1e-6 * c["gm_uS"][k] * (1 + side * m * tol)
        bad = list(res)
        bad[i] = types.SimpleNamespace(**dict(vars(r), gm_tot=gm))
        g = flow.lvs_view_gate(spec, sch, bad)
        _say(f"LVS view at {lab}, Vcm {c['vcm'][k]:.3f} V: {1e6 * gm[k]:.4f} against "
             f"{c['gm_uS'][k]:.4f} uS", g)
        assert g.ok is ok and g.data["worst"] == pytest.approx(m * tol, rel=1e-6), g.detail
        assert f"% of the schematic at every Vcm ({lab}; limit" in g.detail


def test_lvs_view_gate_fails_a_point_without_a_schematic_curve(spec, signoff_run):
    sch, res = _lvs_inputs(signoff_run)
    for r in res:
        lab = _lab(r)
        g = flow.lvs_view_gate(spec, [c for c in sch if S.point_label(c) != lab], res)
        _say(f"LVS view without the schematic curve at {lab}", g)
        assert not g.ok and g.detail.endswith(f"; no schematic curve at ['{lab}']")


# ------------------------------------------------------------------ the spec table
@pytest.mark.parametrize("past", [True, False])
@pytest.mark.parametrize("row", ["dc_gain", "ugbw", "phase_margin", "cmfb_gain",
                                 "supply_current", "gm_variation", "noise"])
def test_spec_check_one_point_of_the_run(spec, fda_run, row, past):
    """The point with the most margin in ``row`` set just past (or just inside) the limit,
    the other points of the run's form as measured: a binding row fails there alone (min rows: under the
    limit; max rows: over it) and nothing else newly fails; a stretch row names the point
    but fails nothing; just inside, the point is the row's worst and the row is met."""
    r = spec.rows[row]
    ms = [x for x in fda_run.measurements if x.row == row and x.view == "schematic"]
    base = flow.failures(spec, fda_run)         # (the gates: held by their own tests)
    form = flow.spec_of(spec, fda_run)
    n = len(form.view_points(form.rows[row], "schematic"))
    assert len(ms) == n >= 2 and not [f for f in base if f.startswith("row ")], base
    best = max(ms, key=lambda x: r.margin(x.value))
    lab = S.point_label(best.point)
    v = _limit_value(spec, row, past)
    run = replace(fda_run, measurements=[replace(x, value=v) if x is best else x
                                         for x in fda_run.measurements])
    verdict = {x.row.id: x for x in flow.verdicts(spec, run)}[row]
    fails = [f for f in flow.failures(spec, run) if f not in base]
    print(f"\n{row} ({r.sense}) at {lab}: {best.value:.5g} -> {v:.5g} (limit {r.limit:g}): "
          f"{verdict.status}, failing {verdict.failing}; failures {fails}")
    assert verdict.worst_at == lab and verdict.n == n
    assert verdict.failing == ([lab] if past else [])
    if r.binding:
        assert fails == ([f"row {row} fails at {lab}"] if past else [])
        assert verdict.status == ("fail" if past else "met")
    else:
        assert fails == [] and verdict.status == "stretch"


@pytest.mark.parametrize("past", [True, False])
@pytest.mark.parametrize("view", ["schematic", "lvs", "extracted"])
def test_spec_check_gm_row_one_point_of_one_view(spec, signoff_run, view, past):
    """The input stage's gm row, held in three views: one point of one view set just past
    (or just inside) the limit fails the row there alone, named with its view."""
    r = spec.rows["gm_variation"]
    ms = [x for x in signoff_run.measurements if x.row == "gm_variation" and x.view == view]
    base = flow.failures(spec, signoff_run)     # (the gates: held by their own tests)
    assert len(ms) >= 2 and not [f for f in base if f.startswith("row ")], base
    best = max(ms, key=lambda x: r.margin(x.value))
    lab = S.point_label(best.point, view)
    v = _limit_value(spec, "gm_variation", past)
    run = replace(signoff_run, measurements=[replace(x, value=v) if x is best else x
                                             for x in signoff_run.measurements])
    fails = [f for f in flow.failures(spec, run) if f not in base]
    print(f"\ngm_variation at {lab}: {best.value:.4g} -> {v:.4g} %: failures {fails}")
    assert fails == ([f"row gm_variation fails at {lab}"] if past else [])
