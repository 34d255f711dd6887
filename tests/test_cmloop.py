"""The CM loop under signal (lithe_tiler/cmloop.py) and the rows it brings: the balanced
unit's CM error, the output CM error over the input CM, the swing and CM movement of the
unity-gain loop, THD; the one-CM-state gate.

* Every gate the sign-off calls (``icm_gate``, ``one_state_gate``, ``kick_gate``,
  ``follow_xcheck_gate``, ``thd_gate``) with planted inputs: just past its tolerance on
  each side (fail) and just inside (pass), one item at a time among passing ones, a
  missing figure, no item.
* Every new row through the checker: just past and just inside its limit, each side
  where the row has one; the swing's limit per supply through its ratio.
* The figures' arithmetic on synthetic curves (the swing's reach on each side, the CM
  movement, the FFT's THD), each worst taken on unequal inputs in both orders.
* Real runs: the two-loop FDA as it stood when the gate came (tests/cases/fda_two_states.yaml)
  fails the one-state gate at ff 3.3 V -40 C; the one-loop FDA (designs/fda.yaml) passes it
  there; each bench and its second method at tt 3.3 V 27 C.
"""
import math
from pathlib import Path

import numpy as np
import pytest

from lithe_tiler import cmloop as CL
from lithe_tiler import flow
from lithe_tiler import spec as S
from lithe_tiler.design import load_design

CASES = Path(__file__).resolve().parent / "cases"
EPS = 1e-3           # fraction of a tolerance: just past / just inside


def _pt(spec, mos, vdd, temp):
    return next(p for p in spec.points("pvt30")
                if S._key(p) == S._key({"mos": mos, "vdd": vdd, "temp": temp}))


# ------------------------------------------------------------------ rows through the checker
ROWS = {"balanced_cm": 10.0, "icm_cm_error": 5.0, "swing_ratio": 1.0, "swing_cm_move": 20.0,
        "thd": -60.0}


def test_the_new_rows_are_the_requirements(spec):
    for rid, lim in ROWS.items():
        r = spec.rows[rid]
        assert r.limit == lim and r.views == ("schematic",), rid
        assert r.binding is (rid != "thd"), rid
        assert r.corners == ("pvt30_3v0" if rid == "thd" else "pvt30"), rid
        assert r.id in spec.blocks["fda"].rows
    assert {p["vdd"] for p in spec.points("pvt30_3v0")} == {3.0}
    assert len(spec.points("pvt30_3v0")) == 15
    assert spec.benches["follow"]["required"] == "3.0 2.0; 3.3 2.2"


@pytest.mark.parametrize("rid", list(ROWS))
@pytest.mark.parametrize("side,ok", [(+1, False), (-1, True)])
def test_each_new_row_just_past_and_just_inside_its_limit(spec, rid, side, ok):
    """One point just past (fail) or just inside (pass) the limit, every other point of the
    row's set well inside."""
    r = spec.rows[rid]
    lim = r.limit
    out = +1 if r.sense == "max" else -1          # the direction past the limit
    pts = spec.points(r.corners)
    inside = lim - out * abs(lim) * 0.5
    ms = [S.Measurement(rid, inside, p) for p in pts]
    ms[3] = S.Measurement(rid, lim + side * out * abs(lim) * EPS, pts[3])
    v = {x.row.id: x for x in S.check(spec, ms)}[rid]
    assert (not v.failing) is ok, (rid, v.failing)
    assert v.failing == ([] if ok else [S.point_label(pts[3])])
    assert v.status == ("stretch" if not r.binding else "met" if ok else "fail")


@pytest.mark.parametrize("vdd,req", [(3.0, 2.0), (3.3, 2.2)])
@pytest.mark.parametrize("side,ok", [(+1, False), (-1, True)])
def test_swing_limit_per_supply_through_its_ratio(spec, vdd, req, side, ok):
    """The swing row holds 2.0 V at 3.0 V and 2.2 V at 3.3 V: a reach just short of the
    supply's swing fails, just past it passes."""
    cfg = spec.benches["follow"]
    assert CL.required_swing(vdd, cfg) == req
    reach = req * (1 - side * EPS)
    assert spec.rows["swing_ratio"].passes(reach / CL.required_swing(vdd, cfg)) is ok
    # 2.1 V meets 3.0 V's swing and misses 3.3 V's
    assert spec.rows["swing_ratio"].passes(2.1 / CL.required_swing(3.0, cfg))
    assert not spec.rows["swing_ratio"].passes(2.1 / CL.required_swing(3.3, cfg))


def test_required_swing_refuses_a_supply_it_does_not_name(spec):
    with pytest.raises(CL.CmLoopError, match="names no swing for VDD 2.5"):
        CL.required_swing(2.5, spec.benches["follow"])
    with pytest.raises(CL.CmLoopError, match="write it as"):
        CL.required_swing(3.0, {"required": "3.0"})
    assert CL.follow_levels(3.0, spec.benches["follow"]) == pytest.approx((2.6, 0.01))
    assert CL.follow_levels(3.3, spec.benches["follow"]) == pytest.approx((2.8, 0.01))


def test_short_form_holds_thd_at_the_ci_points_at_3v0(spec):
    sh = spec.short()
    pts = sh.points(sh.rows["thd"].corners)
    assert pts and all(p["vdd"] == 3.0 for p in pts)
    assert {S._key(p) for p in pts} <= {S._key(p) for p in spec.points("ci")}
    assert sh.rows["swing_ratio"].corners == "ci"


# ------------------------------------------------------------------ figures: arithmetic
def _curve(err_pos: float, err_neg: float, vend: float = 2.6, step: float = 0.01):
    """vd over -vend..vend; err 0 inside |vd| <= 1.5 V, then rising linearly to err_pos
    (err_neg) at the ends."""
    vd = np.round(np.arange(-round(vend / step), round(vend / step) + 1) * step, 9)
    ramp = np.clip((np.abs(vd) - 1.5) / (vend - 1.5), 0, None)
    err = np.where(vd >= 0, err_pos, err_neg) * ramp
    return vd, err


@pytest.mark.parametrize("order", ["pos_first", "neg_first"])
def test_reach_takes_the_shorter_side_in_both_orders(order):
    tol = 0.010
    # +side leaves the band at 1.5 + 1.1 * 10/30 V, -side at 1.5 + 1.1 * 10/20 V
    a, b = (0.030, 0.020) if order == "pos_first" else (0.020, 0.030)
    vd, err = _curve(a, b)
    r = CL.reach(vd, err, tol)
    assert r == pytest.approx(1.5 + 1.1 * 10 / 30, abs=1e-9)


def test_reach_is_the_sweeps_end_when_the_band_holds_and_nan_with_a_hole():
    vd, err = _curve(0.009, -0.009)
    assert CL.reach(vd, err, 0.010) == pytest.approx(2.6)
    err[vd == 1.0] = math.nan
    assert math.isnan(CL.reach(vd, err, 0.010))


@pytest.mark.parametrize("k,ok", [(1 + EPS, False), (1 - EPS, True)])
@pytest.mark.parametrize("sign", [+1, -1])
def test_reach_just_past_and_inside_the_band_at_the_required_swing(spec, k, ok, sign):
    """|vod - Vd| reaches the band's 10 mV exactly at the required swing times k (above: past
    the swing at the required level), on one side, of either sign."""
    cfg = spec.benches["follow"]
    tol = 1e-3 * cfg["follow_mV"]
    req = CL.required_swing(3.0, cfg)
    vd = np.round(np.arange(-260, 261) * 0.01, 9)
    # err linear in |vd| from 0 at 1.0 V so that it is tol at req / k on the +side
    s = tol / (req / k - 1.0)
    err = np.where(vd > 0, sign * s * np.clip(vd - 1.0, 0, None), 0.0)
    f = CL.follow_figures(vd, vd + err, np.full(vd.size, 1.5), req, tol)
    assert f["swing_V"] == pytest.approx(req / k, rel=1e-9)
    assert spec.rows["swing_ratio"].passes(f["swing_ratio"]) is ok


@pytest.mark.parametrize("order", ["up_first", "down_first"])
def test_cm_move_is_the_largest_either_way_within_the_swing(order):
    vd = np.round(np.arange(-260, 261) * 0.01, 9)
    a, b = (0.015, -0.019) if order == "up_first" else (-0.019, 0.015)
    cm = 1.5 + np.where(vd >= 0, a, b) * np.abs(vd) / 2.0
    cm[np.abs(vd) > 2.0] = 3.0                    # outside the required swing: not counted
    assert CL.cm_move(vd, cm, 2.0) == pytest.approx(0.019, rel=1e-9)
    cm[vd == -1.0] = math.nan                    # a hole inside the swing
    assert math.isnan(CL.cm_move(vd, cm, 2.0))


@pytest.mark.parametrize("h3_db", [-60.0, -80.0])
def test_fft_thd_of_a_known_sine(h3_db):
    f = 1e4
    t = np.sort(np.random.default_rng(1).uniform(2e-4, 4e-4, 6000))
    t = np.concatenate([[2e-4], t, [4e-4]])
    a3 = 2.0 * 10 ** (h3_db / 20)
    v = 2.0 * np.sin(2 * np.pi * f * t) + a3 * np.sin(2 * np.pi * 3 * f * t + 0.3)
    assert CL.fft_thd(t, v, f, 2, 9) == pytest.approx(h3_db, abs=0.1)


def test_icm_figure_is_the_largest_magnitude_and_a_hole_is_the_worst():
    vcm = np.linspace(0, 3.3, 5)
    for e in ([0.001, -0.004, 0.003, 0.0, 0.002], [0.002, 0.0, 0.003, -0.004, 0.001]):
        r = CL.IcmResult({}, vcm, 1.65 + np.array(e), 1.65 + np.array(e), 1.65)
        assert r.figure_mV == pytest.approx(4.0)
    r = CL.IcmResult({}, vcm, np.array([1.65, np.nan, 1.7, 1.65, 1.65]),
                     np.full(5, 1.65), 1.65)
    assert math.isnan(r.figure_mV)


def test_icm_check_vcms_span_the_range_and_add_the_worst():
    assert CL.icm_check_vcms(3.3, 5, 1.95) == [0.0, 0.825, 1.65, 2.475, 3.3, 1.95]
    assert CL.icm_check_vcms(3.3, 5, 1.65) == [0.0, 0.825, 1.65, 2.475, 3.3]


# ------------------------------------------------------------------ gates: planted inputs
def _cfg(spec, bench):
    return spec.benches[bench]


@pytest.mark.parametrize("k,ok", [(1 + EPS, False), (1 - EPS, True)])
@pytest.mark.parametrize("sign", [+1, -1])
def test_icm_gate_one_input_cm_just_past_and_inside(spec, k, ok, sign):
    cfg = _cfg(spec, "icm")
    tol = 1e-3 * cfg["xcheck_mV"]
    pairs = [(f"p Vcm_in {v} V", 0.002, 0.002 + 1e-6) for v in range(5)]
    pairs[2] = ("p Vcm_in 2 V", 0.002 + sign * k * tol, 0.002)
    g = CL.icm_gate(cfg, pairs)
    assert g.ok is ok, g.detail
    assert g.name == "xcheck_icm"
    assert ("off at p Vcm_in 2 V" in g.detail) is (not ok)
    assert g.data["worst"] == pytest.approx(k * cfg["xcheck_mV"], rel=1e-6)


def test_icm_gate_fails_on_a_hole_and_on_nothing(spec):
    cfg = _cfg(spec, "icm")
    assert not CL.icm_gate(cfg, [("a", math.nan, 0.0), ("b", 0.0, 0.0)]).ok
    assert not CL.icm_gate(cfg, []).ok


def _states(n=5, d=2e-5):
    return [(f"pt{i}", d, 0.5, None) for i in range(n)]


@pytest.mark.parametrize("k,ok", [(1 + EPS, False), (1 - EPS, True)])
@pytest.mark.parametrize("where", [0, 2, 4])
def test_one_state_gate_one_point_just_past_and_inside(spec, k, ok, where):
    cfg = _cfg(spec, "follow")
    tol = 1e-3 * cfg["state_mV"]
    st = _states()
    st[where] = (f"pt{where}", k * tol, 1.2, [[1.1, 2.5]] if not ok else None)
    g = CL.one_state_gate(cfg, st)
    assert g.ok is ok, g.detail
    assert g.name == "one_state"
    assert (f"two states at pt{where}:" in g.detail) is (not ok)
    assert f"at pt{where} " in g.detail                 # the largest is named, wherever it stands


@pytest.mark.parametrize("order", [0, 1])
def test_one_state_gate_names_the_largest_in_both_orders_and_a_hole_first(spec, order):
    cfg = _cfg(spec, "follow")
    st = [("a", 0.3e-3, 0.1, None), ("b", 0.6e-3, 0.2, None)]
    st = st if order == 0 else st[::-1]
    g = CL.one_state_gate(cfg, st)
    assert g.ok and "0.6 mV at b" in g.detail
    st2 = st + [("c", math.nan, 0.0, None)]
    g = CL.one_state_gate(cfg, st2)
    assert not g.ok and "at c" in g.detail and "inf" in g.detail
    assert not CL.one_state_gate(cfg, []).ok


@pytest.mark.parametrize("k,ok", [(1 + EPS, False), (1 - EPS, True)])
@pytest.mark.parametrize("which", ["cm1", "cm2"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_kick_gate_each_reading_just_past_and_inside(spec, k, ok, which, sign):
    cfg = _cfg(spec, "follow")
    tol = 1e-3 * cfg["state_mV"]
    kick = {"cm0": 1.5, "cm1": 1.5 + 1e-6, "cm2": 1.5 - 1e-6, "cm_hi": 1.55, "cm_lo": 1.45}
    kick[which] = 1.5 + sign * k * tol
    g = CL.kick_gate(cfg, "ff 3.3V -40C", 2.0, kick)
    assert g.ok is ok, g.detail
    assert g.name == "one_state_kick"


def test_kick_gate_fails_without_a_kick_or_with_a_hole(spec):
    cfg = _cfg(spec, "follow")
    assert not CL.kick_gate(cfg, "x", 0.0, None).ok
    kick = {"cm0": 1.5, "cm1": math.nan, "cm2": 1.5, "cm_hi": 1.6, "cm_lo": 1.4}
    assert not CL.kick_gate(cfg, "x", 0.0, kick).ok


def _fig(swing, cm):
    return {"swing_V": swing, "cm_move_mV": cm}


@pytest.mark.parametrize("k,ok", [(1 + EPS, False), (1 - EPS, True)])
@pytest.mark.parametrize("term", ["swing", "cm"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_follow_xcheck_gate_one_term_at_one_point(spec, k, ok, term, sign):
    cfg = _cfg(spec, "follow")
    pairs = [(f"p{i}", _fig(2.5, 10.0), _fig(2.5 + 1e-6, 10.0 + 1e-4)) for i in range(3)]
    d_sw = sign * k * cfg["xcheck_swing_V"] if term == "swing" else 0.0
    d_cm = sign * k * cfg["xcheck_cm_mV"] if term == "cm" else 0.0
    pairs[1] = ("p1", _fig(2.5 + d_sw, 10.0 + d_cm), _fig(2.5, 10.0))
    g = CL.follow_xcheck_gate(cfg, pairs)
    assert g.ok is ok, g.detail
    assert g.data["swing"]["worst"] < 1e-3 if term == "cm" else g.data["cm_move"]["worst"] < 1e-3
    assert ((("swing off" if term == "swing" else "CM move off") in g.detail) is (not ok))


@pytest.mark.parametrize("k,ok", [(1 + EPS, False), (1 - EPS, True)])
@pytest.mark.parametrize("sign", [+1, -1])
def test_follow_xcheck_gate_large_cm_move_by_its_fraction(spec, k, ok, sign):
    """A CM move of 700 mV (today's design) is held to xcheck_cm_rel of the ramp's."""
    cfg = _cfg(spec, "follow")
    y = 700.0
    g = CL.follow_xcheck_gate(cfg, [("p", _fig(2.0, y + sign * k * cfg["xcheck_cm_rel"] * y),
                                     _fig(2.0, y))])
    assert g.ok is ok, g.detail
    assert g.data["cm_move"]["worst"] == pytest.approx(k, rel=1e-6)


def test_follow_xcheck_gate_fails_on_a_hole_and_on_nothing(spec):
    cfg = _cfg(spec, "follow")
    assert not CL.follow_xcheck_gate(cfg, [("a", _fig(math.nan, 1.0), _fig(2.0, 1.0))]).ok
    assert not CL.follow_xcheck_gate(cfg, []).ok


@pytest.mark.parametrize("k,ok", [(1 + EPS, False), (1 - EPS, True)])
@pytest.mark.parametrize("sign", [+1, -1])
def test_thd_gate_one_point_just_past_and_inside(spec, k, ok, sign):
    cfg = _cfg(spec, "thd")
    pairs = [(f"p{i}", -70.0, -70.1) for i in range(4)]       # above the floor: compared
    pairs[2] = ("p2", -70.0 + sign * k * cfg["xcheck_db"], -70.0)
    g = CL.thd_gate(cfg, pairs)
    assert g.ok is ok, g.detail
    assert ("off at p2" in g.detail) is (not ok)
    assert not CL.thd_gate(cfg, []).ok


@pytest.mark.parametrize("k,ok", [(1 + EPS, True), (1 - EPS, False)])
@pytest.mark.parametrize("which", [1, 2])
def test_thd_gate_below_its_floor_only_when_both_are(spec, k, ok, which):
    """Below the floor the two may part; one of them just above the floor (k < 1 moves it
    up: -80 dB times k) brings the tolerance back, and a 10 dB gap then fails; just below
    it (k > 1) the pair passes."""
    cfg = _cfg(spec, "thd")
    fl = cfg["xcheck_floor_db"]
    a, b = fl - 30.0, fl - 10.0
    assert CL.thd_gate(cfg, [("p", a, b)]).ok
    if which == 1:
        a = fl * k
    else:
        b = fl * k
    g = CL.thd_gate(cfg, [("p", a, b), ("q", -100.0, -95.0)])
    assert g.ok is ok, g.detail
    assert not CL.thd_gate(cfg, [("p", math.nan, b)]).ok


# ------------------------------------------------------------------ the plan
def test_the_rows_plan_their_benches_and_gates(spec):
    p = flow.plan(spec, spec.block("fda"), ("schematic",))
    for b in ("balanced", "balanced_lg", "icm", "follow", "thd"):
        assert b in p.benches
    for g in ("xcheck_balanced", "balanced_cm_loop", "xcheck_balanced_cm_loop", "xcheck_icm",
              "one_state", "one_state_kick", "xcheck_follow", "xcheck_thd"):
        assert g in p.gates
    assert ("balanced_cm", "schematic") in p.rows and ("swing_ratio", "schematic") in p.rows


# ------------------------------------------------------------------ real runs
@pytest.fixture(scope="module")
def ff_cold(spec):
    return _pt(spec, "ff", 3.3, -40)


def _follow(kit, spec, design, point, tmp):
    nets = flow.write_netlists(kit, design, tmp / "net")
    return CL.run_follow(kit, design, nets["sp"], [point], tmp / "follow",
                         spec.benches["follow"], float(spec.benches["loop_gain"]["cl"]))[0]


def test_one_state_gate_fails_on_the_two_loop_fda_at_ff_cold(kit, spec, ff_cold,
                                                             tmp_path):
    """Today's design as it stood (tests/cases/fda_two_states.yaml): a sweep fresh from
    each end finds a second output CM, about 1.3 V from the first for |Vd| from about
    1.05 V; the gate fails there."""
    design = load_design(kit, CASES / "fda_two_states.yaml")
    r = _follow(kit, spec, design, ff_cold, tmp_path)
    cfg = spec.benches["follow"]
    tol = 1e-3 * cfg["state_mV"]
    d, vd = r.state
    assert 1.2 < d < 1.45, d
    rng = r.state_range(tol)
    assert len(rng) == 2, rng
    (a, b), (c, e) = rng
    assert -2.81 < a and b == pytest.approx(-1.05, abs=0.06)
    assert c == pytest.approx(1.05, abs=0.06) and e < 2.81
    g = CL.one_state_gate(cfg, [("ff 3.3V -40C", d, vd, rng)])
    assert not g.ok and "two states at ff 3.3V -40C" in g.detail


def test_one_state_gate_passes_on_the_one_loop_fda_at_ff_cold(kit, spec, ff_cold, tmp_path):
    """The one-loop FDA (designs/fda.yaml) at the same point: one output CM state."""
    design = load_design(kit, "fda")
    r = _follow(kit, spec, design, ff_cold, tmp_path)
    cfg = spec.benches["follow"]
    d, vd = r.state
    g = CL.one_state_gate(cfg, [("ff 3.3V -40C", d, vd, r.state_range(1e-3 * cfg["state_mV"]))])
    assert g.ok, g.detail
    assert r.figures["swing_ratio"] > 1.2          # follows to the sweeps' end (2.8 V)


def test_each_bench_and_its_second_method_at_the_nominal_point(spec, fda_run):
    """The sign-off's run (short form in CI) at tt 3.3 V 27 C: the icm sweep against fresh
    .op's there, the follow sweeps against the slow ramp there, the kick at the point where
    the states differ most, THD by fourier against the FFT at every 3.0 V point it ran;
    each gate passing, with the figures it judged."""
    nom = S.point_label({"mos": "tt", "vdd": 3.3, "temp": 27})
    gates = {g.name: g for g in fda_run.gates}
    icm = [m.value for m in fda_run.measurements if m.row == "icm_cm_error"
           and S.point_label(m.point) == nom]
    assert len(icm) == 1 and 0.05 < icm[0] < 5.0, icm
    g = gates["xcheck_icm"]
    at = [pr for pr in g.data["pairs"] if pr[0].startswith(nom + " ")]
    assert g.ok and len(at) >= int(spec.benches["icm"]["check_points"]), g.detail
    # the sweep's largest |error| at the nominal point is one the .op's checked
    assert max(abs(pr[1]) for pr in at) == pytest.approx(1e-3 * icm[0], rel=1e-6)
    g = gates["xcheck_follow"]
    assert g.ok and nom in fda_run.info["follow_ramp"], g.detail
    ramp, sweep = fda_run.info["follow_ramp"][nom], fda_run.info["follow"][nom]
    assert abs(ramp["swing_V"] - sweep["swing_V"]) <= spec.benches["follow"]["xcheck_swing_V"]
    assert sweep["swing_ratio"] >= 1.0 and sweep["cm_move_mV"] < 20.0
    assert gates["one_state_kick"].ok, gates["one_state_kick"].detail
    g = gates["xcheck_thd"]
    th = fda_run.info["thd"]
    assert g.ok and th, g.detail
    cfg = spec.benches["thd"]
    assert all(v["thd_db"] < -60 and (abs(v["thd_db"] - v["fft_db"]) <= cfg["xcheck_db"] or
                                      max(v["thd_db"], v["fft_db"]) <= cfg["xcheck_floor_db"])
               for v in th.values()), th


# ------------------------------------------------------------------ the sign-off's run
def test_the_sign_off_ran_the_new_rows_at_their_points(spec, fda_run):
    """Every point of each new row (in the run's form) measured, each bench at the RES and
    CAP corners its point pairs, and the gates present and passing."""
    form = flow.spec_of(spec, fda_run)
    for rid in ROWS:
        want = {S.point_label(p) for p in form.view_points(form.rows[rid], "schematic")}
        got = {S.point_label(m.point) for m in fda_run.measurements if m.row == rid}
        assert got == want, rid
    for bench in ("icm", "follow", "thd"):
        for c in fda_run.config[bench]:
            p = next(q for q in form.points("pvt30_3v0" if bench == "thd" else "pvt30")
                     if abs(q["vdd"] - c["vdd"]) < 1e-9 and q["temp"] == c["temp"]
                     and c["section"].endswith(q["mos"]))
            assert c["res_section"].endswith(p["res"]) and c["cap_section"].endswith(p["cap"])
    gates = {g.name: g for g in fda_run.gates}
    new = ("xcheck_icm", "one_state", "one_state_kick", "xcheck_follow", "xcheck_thd")
    assert set(new) <= set(gates)
    assert all(gates[n].ok for n in new), [gates[n].detail for n in new if not gates[n].ok]
