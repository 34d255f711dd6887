"""The hand analysis of the input stage (release 1) and its proof against ngspice.

Unit checks of the EKV law and its fit on the committed unit-test tables
(tests/cases/char_*_tt_27C_L1.pkl); the proof's limits (``benches.analysis``: gm_tol, a
fraction; boundary_tol, V) just past and just inside each side on synthetic curves through
:func:`lithe_tiler.flow.proof_gate` (the verdict the sign-off's gate takes); and, on the
sign-off run of the input stage the tests share, the gate itself and what it ran against
the spec's values. The planted model faults (the constant-gm FDA paper's square law, NMOS/PMOS data
swapped) are patches to a copy of the source tree, applied in tests/test_code_faults.py.
"""
import copy
import csv
import math
import types

import numpy as np
import pytest

from lithe_tiler import steps
from lithe_tiler import analysis as A
from lithe_tiler import charz, flow


# ------------------------------------------------------------------ the EKV law
def test_ekv_law_limits():
    """g_m/I_D n U_T is 1 in weak inversion and 1/sqrt(IC) in strong inversion; F inverts."""
    assert A.gm_id_of_ic(1e-4) == pytest.approx(1.0, abs=0.01)
    assert A.gm_id_of_ic(1e4) == pytest.approx(1e-2, rel=0.01)
    assert A.gm_id_of_ic(1.0) == pytest.approx(1 - np.exp(-1.0), rel=1e-9)
    x = np.linspace(-20, 30, 11)
    assert np.allclose(A.ekv_f_inv(A.ekv_f(x)), x, atol=1e-6)
    # dF/dx against a finite difference
    h = 1e-5
    assert np.allclose(A.ekv_df(x), (A.ekv_f(x + h) - A.ekv_f(x - h)) / (2 * h), rtol=1e-5)
    assert A.ut(27.0) == pytest.approx(0.025865, rel=1e-4)


@pytest.fixture(scope="module", params=["nmos", "pmos"])
def case_fit(request):
    t = charz.load_table(charz.case_path(request.param))
    f = A.fit_ekv(t, 1.0, A.ut(27.0), request.param, "tt", 27.0, "weak")
    return request.param, t, f


def test_fit_on_committed_table(case_fit):
    """n from the weak-inversion plateau (n near 1.3 for n, 1.5 for p at V_SB = 0), V_T near
    the kit's own threshold at that bias, and the EKV current within 30 % of the table over
    the fit range, weak to moderate inversion (30 % is 7 mV of gate voltage there: the fit
    is a three-parameter law, the stage solve uses it through ratios of like devices)."""
    kind, t, f = case_fit
    n = float(f.n[-1, 0])
    assert (1.2 < n < 1.4) if kind == "nmos" else (1.4 < n < 1.6)
    ia = list(np.round(t["VDS"], 3)).index(1.65)
    vgs = np.asarray(t["VGS"], dtype=float)
    i_d = np.asarray(t["ID"], dtype=float)[0, :, ia, 0]
    g = np.asarray(t["GM"], dtype=float)[0, :, ia, 0]
    # the kit's V_T at moderate inversion, from the table
    k10 = int(np.argmin(np.abs(i_d - 1e-6)))
    vt_kit = float(np.asarray(t["VT"], dtype=float)[0, k10, ia, 0])
    vt_fit = float(f.params(1.65, 0.0)[0])
    assert abs(vt_fit - vt_kit) < 0.08
    y = g / i_d * n * A.ut(27.0)
    sel = (y > A.FIT_RANGES["weak"][0]) & (y < A.FIT_RANGES["weak"][1]) & (i_d > 1e-10)
    m = A.Ekv({(kind, 1.0, "weak"): f}, A.ut(27.0))
    dev = A.Geometry(kind, float(t["W"]), 1.0, "weak")
    model = m.current(dev, vgs[sel], 1.65, 0.0)
    assert np.max(np.abs(model / i_d[sel] - 1)) < 0.30


def test_gmid_table_reads_the_kits_ratio(case_fit):
    """GmIdTable at a tabulated point returns the table's own g_m/I_D (independent read)."""
    kind, t, _ = case_fit
    ia = list(np.round(t["VDS"], 3)).index(1.65)
    i_d = np.asarray(t["ID"], dtype=float)[0, :, ia, 0]
    g = np.asarray(t["GM"], dtype=float)[0, :, ia, 0]
    k = int(np.argmin(np.abs(i_d - 5e-7)))
    tab = A.GmIdTable(t)
    got = tab.gm_id(1.0, i_d[k] / float(t["W"]), 1.65, 0.0)
    assert float(got) == pytest.approx(g[k] / i_d[k], rel=1e-3)


def test_square_law_is_far_off_in_weak_inversion(case_fit):
    """At the pairs' weak-inversion current the constant-gm FDA paper's square law (sec. 1.2,
    equations 1 to 3), with K = K' W/L from
    the same fit (EKV's I_S = 2 n K' U_T^2 W/L), gives g_m = sqrt(2 K I) far above the
    kit's own g_m (near I / (n U_T)) and the fitted model's: the planted square-law fault
    (tests/faults/proof_square_law.patch) has something to catch."""
    kind, t, f = case_fit
    u = A.ut(27.0)
    w, l = 120.0, 1.0
    dev = A.Geometry(kind, w, l, "weak")
    ekv = A.Ekv({(kind, 1.0, "weak"): f}, u)
    _, n, i_s = (float(x) for x in f.params(1.65, 0.0))
    k = i_s / (2.0 * n * u ** 2) * w / l                   # A/V^2
    i = 5e-6                                               # A, the pairs' order
    v = float(A._bisect(lambda x: ekv.current(dev, x, 1.65, 0.0) - i, 0.0, 3.0))
    assert float(ekv.current(dev, v, 1.65, 0.0)) == pytest.approx(i, rel=1e-6)
    g_ekv = float(ekv.gm(dev, v, 1.65, 0.0))
    g_sq = math.sqrt(2.0 * k * i)
    # the kit's g_m/I_D at that density (the table's device is W um wide), read directly
    ia = list(np.round(t["VDS"], 3)).index(1.65)
    i_t = np.asarray(t["ID"], dtype=float)[0, :, ia, 0]
    g_t = np.asarray(t["GM"], dtype=float)[0, :, ia, 0]
    j = i / w * float(t["W"])                              # same density on the table's device
    kk = int(np.argmin(np.abs(np.log(i_t) - np.log(j))))
    gmid_kit = g_t[kk] / i_t[kk]
    assert g_ekv / i == pytest.approx(gmid_kit, rel=0.15)
    assert g_sq / g_ekv > 1.5 and g_sq / (gmid_kit * i) > 1.5


# ------------------------------------------------------------------ the proof, just past each limit
VCM = np.round(np.arange(133) * 0.025, 9)


def _curve(centre=1.6, width=0.05, tail=10e-6, mos="tt", vdd=3.3, temp=27.0):
    frac = 1.0 / (1.0 + np.exp(-(VCM - centre) / width))
    i_n, i_p = 0.9 * tail * frac, tail * (1 - frac)
    return types.SimpleNamespace(mos=mos, vdd=vdd, temp=temp, vcm=VCM.copy(), i_n=i_n, i_p=i_p,
                                 gm_n=i_n / 2 / 0.035 + 1e-12, gm_p=i_p / 2 / 0.04 + 1e-12)


def _scaled(c, **k):
    out = types.SimpleNamespace(**vars(c))
    for name, f in k.items():
        setattr(out, name, np.asarray(getattr(c, name)) * f)
    return out


def _gate(spec, model, sim, **bench):
    """The proof's verdict through flow.proof_gate (what the sign-off's gate calls), with
    the spec's own tolerances unless ``bench`` overrides one."""
    if bench:
        spec = copy.copy(spec)
        spec.benches = dict(spec.benches, analysis=dict(spec.benches["analysis"], **bench))
    return flow.proof_gate(spec, model, sim)


def test_proof_passes_itself(spec):
    s = _curve()
    g = _gate(spec, [s], [s])
    assert g.name == "analysis_proof" and g.ok is True, g.detail
    assert g.data["worst"]["gm_n"]["value"] == 0
    assert g.data["worst"]["boundary_lo"]["value"] == 0 and len(g.data["ran"]["points"]) == 1


def test_proof_limits_are_the_specs(spec):
    """The gate runs with the spec's tolerances and prints them as its limits."""
    want = spec.benches["analysis"]
    s = _curve()
    g = _gate(spec, [s], [s])
    for k in ("gm_tol", "boundary_tol", "pair_frac", "boundary_lo", "boundary_hi"):
        assert g.data["ran"][k] == pytest.approx(float(want[k])), k
    assert f"(limit {100 * float(want['gm_tol']):.0f} %)" in g.detail
    assert f"(limit {1e3 * float(want['boundary_tol']):.0f} mV)" in g.detail


#: (side, multiple of the spec's tolerance, verdict): just past and just inside, each side
EACH_SIDE = [(+1, 1.05, False), (-1, 1.05, False), (+1, 0.95, True), (-1, 0.95, True)]


@pytest.mark.parametrize("which", ["gm_n", "gm_p"])
@pytest.mark.parametrize("side,past,ok", EACH_SIDE)
def test_proof_pair_gm_limit_each_side(spec, which, side, past, ok):
    """One pair's gm off by 1.05 x the spec's gm_tol (above or below) fails; 0.95 x passes."""
    tol = float(spec.benches["analysis"]["gm_tol"])
    factor = 1 + side * tol * past
    s = _curve()
    g = _gate(spec, [_scaled(s, **{which: factor})], [s])
    assert g.ok is ok, g.detail
    assert g.data["worst"][which]["value"] == pytest.approx(tol * past, rel=1e-6)
    assert f"{which} {100 * tol * past:.1f} %" in g.detail


@pytest.mark.parametrize("side,past,ok", EACH_SIDE)
def test_proof_gm_tot_limit_each_side(spec, side, past, ok):
    """gm_n wrong only where the N pair is under its pair_frac (so only gm_tot sees it),
    by 1.05 x or 0.95 x the spec's gm_tol of gm_tot, above or below."""
    an = spec.benches["analysis"]
    tol = float(an["gm_tol"])
    extra = side * tol * past
    s = _curve()
    m = types.SimpleNamespace(**vars(s))
    k = 20                                          # Vcm 0.5 V: N pair off
    assert s.i_n[k] < float(an["pair_frac"]) * s.i_n[-1]
    m.gm_n = np.array(s.gm_n)
    m.gm_n[k] += extra * (s.gm_n[k] + s.gm_p[k])
    g = _gate(spec, [m], [s])
    assert g.ok is ok, g.detail
    assert g.data["worst"]["gm_tot"]["value"] == pytest.approx(abs(extra), rel=1e-6)
    assert g.data["worst"]["gm_n"]["value"] < 1e-9
    assert f"gm_tot {100 * abs(extra):.1f} %" in g.detail


@pytest.mark.parametrize("side,past,ok", [(+1, 1.01, False), (-1, 1.01, False),
                                          (+1, 0.99, True), (-1, 0.99, True)])
def test_proof_boundary_limit_each_side(spec, side, past, ok):
    """The analysis' N-pair current shifted in Vcm by 1.01 x or 0.99 x the spec's
    boundary_tol (V), up or down: boundaries move by the shift (gm held aside with a wide
    gm tolerance)."""
    tol_b = float(spec.benches["analysis"]["boundary_tol"])
    shift = side * tol_b * past
    s = _curve()
    g = _gate(spec, [_curve(centre=1.6 + shift)], [s], gm_tol=10.0)
    assert g.data["worst"]["boundary_lo"]["value"] == pytest.approx(abs(shift), abs=2e-3)
    assert g.data["worst"]["boundary_hi"]["value"] == pytest.approx(abs(shift), abs=2e-3)
    assert g.ok is ok, g.detail


def test_proof_fails_a_point_without_analysis_and_no_curves(spec):
    s, s2 = _curve(), _curve(mos="ss")
    g = _gate(spec, [s], [s, s2])
    assert g.ok is False and "no analysis at ['ss 3.3V 27C']" in g.detail
    g = _gate(spec, [], [])
    assert g.ok is False and "no schematic gm curves" in g.detail


def test_regions_of_a_known_curve():
    r = A.regions(_curve(centre=1.6, width=0.05))
    # N pair at 10 % / 90 % of its tail: centre -/+ w ln 9
    assert r.b_lo == pytest.approx(1.6 - 0.05 * np.log(9), abs=2e-3)
    assert r.b_hi == pytest.approx(1.6 + 0.05 * np.log(9), abs=2e-3)
    assert set(r.gm) == {1, 2, 3}


# ------------------------------------------------------------------ on the sign-off run
def test_analysis_gate_passes_and_ran_the_spec(spec, signoff_run):
    g = {g.name: g for g in signoff_run.gates}
    assert "analysis_proof" in g, "the analysis proof did not run"
    gate = g["analysis_proof"]
    assert gate.ok is True, gate.detail
    ran, want = gate.data["ran"], spec.benches["analysis"]
    assert ran["model"] == "EKV currents, gm/Id from the kit's tables"
    for k in ("gm_tol", "boundary_tol", "pair_frac", "boundary_lo", "boundary_hi"):
        assert ran[k] == pytest.approx(float(want[k])), k
    assert ran["step"] == pytest.approx(spec.benches["gm"]["vcm_step"])
    got = {(p["mos"], round(p["vdd"], 3), round(p["temp"], 1)) for p in ran["points"]}
    form = flow.spec_of(spec, signoff_run)   # the points of the run's form, and post-layout's
    assert got == {(p["mos"], round(p["vdd"], 3), round(p["temp"], 1))
                   for p in form.view_points(form.rows["gm_variation"], "schematic")
                   + spec.points("postlayout")}
    assert len(ran["points"]) == len(got)
    w = gate.data["worst"]
    assert w["gm_tot"]["value"] <= want["gm_tol"] and w["boundary_hi"]["value"] <= want["boundary_tol"]


def test_analysis_predicts_the_gm_row(signoff_run):
    """Independent check of the analysis' gm variation: within 1 point of the bench's at
    every PVT point (a factor of 2 or a swapped curve would be far off)."""
    g = {g.name: g for g in signoff_run.gates}["analysis_proof"]
    sim = {S_label(m.point): m.value for m in signoff_run.measurements
           if m.row == "gm_variation" and m.view == "schematic"}
    pred = g.data["variation_pct"]
    assert set(pred) == set(sim)
    for k, v in sim.items():
        assert abs(pred[k] - v) < 1.0, (k, pred[k], v)


def S_label(p):
    return f"{p['mos']} {float(p['vdd']):.1f}V {float(p['temp']):g}C"


def test_make_analysis_writes_the_csv(tmp_path, monkeypatch, signoff_run):
    """`make analysis` (the CLI command): the CSV has the analysis' columns
    (``A.CSV_COLUMNS``), every PVT point from 0 to VDD in 25 mV steps, and the proof
    passes."""
    from lithe_tiler.__main__ import main
    rc = main(["analysis", "--workers", "2"])
    assert rc == 0
    path = steps.BUILD / "analysis" / "gm_regions.csv"
    rows = list(csv.reader(open(path)))
    assert tuple(rows[0]) == A.CSV_COLUMNS
    body = rows[1:]
    pts = {(r[0], r[1], r[2]) for r in body}
    assert len(pts) == 30
    n33 = sum(1 for r in body if (r[0], r[1], r[2]) == ("tt", "3.3", "27"))
    assert n33 == 133
    # gm_tot = gm_n + gm_p in every row
    for r in body[:200]:
        assert float(r[6]) == pytest.approx(float(r[4]) + float(r[5]), abs=2e-4)
