"""The small-signal stretch rows of the whole FDA: input-referred noise, PSRR (vdd, vss)
and CMRR, and the second methods that are gates (xcheck_noise, xcheck_psrr, xcheck_cmrr).

Planted values go through the gate functions the sign-off calls (smallsig.noise_gate,
smallsig.rejection_gate): each side just past its tolerance fails and just inside passes,
a factor of 2, a flipped sign, a figure from another point or another sample fail. A small
real run of each bench at tt 3.3 V 27 C (in a folder of the test's own) checks the numbers,
the wiring of the bench functions into a run, and that one seed gives the same sample and
the same bytes. The tests that take ``fda_run`` read the whole sign-off (CI's short form:
every point of the run's form, ``flow.spec_of``)."""
import math
from dataclasses import replace

import numpy as np
import pytest

from lithe_tiler import steps
from lithe_tiler import flow, sim
from lithe_tiler import smallsig as SS
from lithe_tiler import spec as S
from lithe_tiler.design import load_design

NOM = "tt 3.3V 27C"
ROWS = ("noise", "psrr", "cmrr")
GATES = ("xcheck_noise", "xcheck_psrr", "xcheck_cmrr")


@pytest.fixture(scope="module")
def design(kit):
    return load_design(kit, "fda")


@pytest.fixture(scope="module")
def nominal(spec):
    return next(p for p in spec.points("pvt30") if S.point_label(p) == NOM)


@pytest.fixture(scope="module")
def worst_pt(spec):
    return next(p for p in spec.points("pvt30") if S.point_label(p) == "ss 3.0V 125C")


# ------------------------------------------------------------------ planted: noise
def _noise_result(p, nv, f_row=1e5):
    """A .noise result whose density is ``nv`` nV/rtHz flat around ``f_row``."""
    f = np.array([f_row / 10, f_row, f_row * 10])
    return SS.NoiseResult(point=dict(p), f=f, inoise=np.full(3, nv * 1e-9),
                          onoise=np.full(3, nv * 1e-7), v_out=(1.6, 1.6), i_vdd=1e-4)


def _noise_sum(p, nv, freq=1e5):
    return SS.NoiseSum(point=dict(p), freq=freq, gain=100 + 0j, total=nv * 1e-9,
                       by_device={"M15": (nv * 1e-9) ** 2}, v_out=(1.6, 1.6))


def test_noise_gate_passes_just_inside_and_fails_just_past_on_each_side(spec, nominal):
    tol = float(spec.benches["noise"]["xcheck_rel"])
    assert 0 < tol < 0.2            # well under the 41 % of a factor 2 in power
    for sign in (+1, -1):
        inside = SS.noise_gate(spec, [_noise_result(nominal, 30 * (1 + sign * 0.98 * tol))],
                               [_noise_sum(nominal, 30)])
        past = SS.noise_gate(spec, [_noise_result(nominal, 30 * (1 + sign * 1.02 * tol))],
                             [_noise_sum(nominal, 30)])
        assert inside.ok and inside.name == "xcheck_noise", inside.detail
        assert not past.ok, past.detail
        assert inside.data["worst"] == pytest.approx(0.98 * tol, rel=1e-6)


@pytest.mark.parametrize("bench_nv, sum_nv", [
    (30 * math.sqrt(2), 30),        # a factor 2 in power, either way
    (30, 30 * math.sqrt(2)),
    (60, 30), (30, 60),             # a factor 2 in nV/rtHz
])
def test_noise_gate_catches_a_factor_2(spec, nominal, bench_nv, sum_nv):
    g = SS.noise_gate(spec, [_noise_result(nominal, bench_nv)], [_noise_sum(nominal, sum_nv)])
    assert not g.ok, g.detail


def test_noise_gate_catches_a_flipped_sign_and_a_missing_figure(spec, nominal):
    assert not SS.noise_gate(spec, [_noise_result(nominal, 30)], [_noise_sum(nominal, -30)]).ok
    assert not SS.noise_gate(spec, [], [_noise_sum(nominal, 30)]).ok
    neg = _noise_result(nominal, 30)
    neg.inoise = -neg.inoise
    with pytest.raises(SS.SmallSigError, match="not positive"):
        SS.noise_gate(spec, [neg], [_noise_sum(nominal, 30)])


def test_noise_gate_fails_a_figure_from_another_point_or_frequency(spec, nominal, worst_pt):
    # the best point's figure held against the worst point's sum (min for max)
    g = SS.noise_gate(spec, [_noise_result(nominal, 26.2), _noise_result(worst_pt, 37.7)],
                      [_noise_sum(worst_pt, 26.2)])
    assert not g.ok
    # the sum at a point the bench did not run
    assert not SS.noise_gate(spec, [_noise_result(nominal, 26.2)], [_noise_sum(worst_pt, 26.2)]).ok
    # the sum at another frequency than the row's
    assert not SS.noise_gate(spec, [_noise_result(nominal, 26.2)],
                             [_noise_sum(nominal, 26.2, freq=1e4)]).ok
    # no check point at all
    assert not SS.noise_gate(spec, [_noise_result(nominal, 26.2)], []).ok


def test_noise_figure_is_read_at_the_rows_frequency_only(nominal):
    r = _noise_result(nominal, 30)
    assert 1e9 * r.at(1e5) == pytest.approx(30)
    with pytest.raises(SS.SmallSigError, match="outside the sweep"):
        r.at(1e7)


# ------------------------------------------------------------------ planted: PSRR, CMRR
def _rej(kind, p, gains, offsets=(1e-3, -2e-3), seeds=(11, 22)):
    srcs = SS.REJECTIONS[kind]["sources"]
    return SS.RejectionResult(kind=kind, point=dict(p), seeds=np.asarray(seeds),
                              offset=np.asarray(offsets, float), vocm=np.full(len(seeds), 1.6),
                              gain={s: np.asarray(gains[s], complex) for s in srcs}, freq=1e-3)


def _step(kind, p, slope, seed=22, offset=-2e-3):
    return SS.RejectionStep(kind=kind, point=dict(p), seed=seed, offset=offset, vocm=1.6,
                            slope=dict(slope))


@pytest.mark.parametrize("kind", ["psrr", "cmrr"])
def test_rejection_gate_just_inside_passes_and_just_past_fails_each_side(spec, nominal, kind):
    tol = float(spec.benches["rejection"]["xcheck_db"])
    assert 0 < tol < 3.0            # a factor 2 is 6 dB
    srcs = SS.REJECTIONS[kind]["sources"]
    gains = {s: [1e-4, 3e-4 * (i + 1)] for i, s in enumerate(srcs)}
    for src in srcs:
        for sign in (+1, -1):
            for frac, ok in ((0.98, True), (1.02, False)):
                slope = {s: gains[s][1] for s in srcs}
                slope[src] = gains[src][1] * 10 ** (sign * frac * tol / 20)
                g = SS.rejection_gate(kind, spec, [_rej(kind, nominal, gains)],
                                      [_step(kind, nominal, slope)])
                assert g.ok is ok, (src, sign, frac, g.detail)
                assert g.name == f"xcheck_{kind}"


@pytest.mark.parametrize("kind", ["psrr", "cmrr"])
@pytest.mark.parametrize("fault", ["factor2", "half", "sign", "other_sample", "offset_past",
                                   "unknown_seed", "other_point"])
def test_rejection_gate_catches_planted_faults(spec, nominal, worst_pt, kind, fault):
    srcs = SS.REJECTIONS[kind]["sources"]
    gains = {s: [1e-4, -3e-4 * (i + 1)] for i, s in enumerate(srcs)}
    slope = {s: gains[s][1] for s in srcs}
    step = _step(kind, nominal, slope)
    tol_v = float(spec.benches["rejection"]["same_sample_v"])
    assert SS.rejection_gate(kind, spec, [_rej(kind, nominal, gains)], [step]).ok
    if fault == "factor2":
        step = replace(step, slope={s: 2 * v for s, v in slope.items()})
    elif fault == "half":
        step = replace(step, slope={s: v / 2 for s, v in slope.items()})
    elif fault == "sign":
        step = replace(step, slope={s: -v for s, v in slope.items()})
    elif fault == "other_sample":        # the DC step ran on the other sample's seed
        step = replace(step, seed=11)
    elif fault == "offset_past":         # same seed, but not the same sample
        step = replace(step, offset=step.offset + 1.05 * tol_v)
    elif fault == "unknown_seed":
        step = replace(step, seed=33)
    else:                                # the worst point's step against the nominal's bench
        step = replace(step, point=dict(worst_pt))
    g = SS.rejection_gate(kind, spec, [_rej(kind, nominal, gains)], [step])
    assert not g.ok, g.detail


def test_same_sample_check_passes_just_inside(spec, nominal):
    tol_v = float(spec.benches["rejection"]["same_sample_v"])
    gains = {"vdd": [1e-4, 2e-4], "vss": [1e-3, 2e-3]}
    step = _step("psrr", nominal, {"vdd": 2e-4, "vss": 2e-3}, offset=-2e-3 + 0.95 * tol_v)
    assert SS.rejection_gate("psrr", spec, [_rej("psrr", nominal, gains)], [step]).ok


def test_psrr_vdd_and_vss_swapped_fail(spec, nominal):
    gains = {"vdd": [1e-4, 2e-5], "vss": [1e-3, 4e-3]}
    step = _step("psrr", nominal, {"vdd": 4e-3, "vss": 2e-5})
    assert not SS.rejection_gate("psrr", spec, [_rej("psrr", nominal, gains)], [step]).ok


def test_rejection_figure_is_the_worst_sample_of_the_worse_rail(nominal):
    r = _rej("psrr", nominal, {"vdd": [1e-4, -1e-5], "vss": [1e-6, 1e-3]})
    assert r.db("vdd") == pytest.approx([80, 100])
    assert r.db("vss") == pytest.approx([120, 60])
    assert r.sample_db() == pytest.approx([80, 60])
    assert r.worst == 1 and r.value == pytest.approx(60)      # sense min: smallest dB
    s = r.summary()
    assert s["vdd"]["worst_db"] == pytest.approx(80) and s["vdd"]["worst_seed"] == 11
    assert s["vss"]["median_db"] == pytest.approx(90)


# ------------------------------------------------------------------ bad input stops
def test_bad_input_stops_with_one_message(kit, spec, design, nominal, tmp_path):
    net = tmp_path / "net"
    nets = flow.write_netlists(kit, design, net)
    nodes = {NOM: [("outp", 1.6)]}
    with pytest.raises(SS.SmallSigError, match="need a variation"):
        SS.rejection_runs("psrr", kit, design, nets["sp"], [nominal], [5, 6], None, tmp_path,
                          spec, nodes)
    with pytest.raises(SS.SmallSigError, match="distinct positive"):
        SS.rejection_runs("psrr", kit, design, nets["sp"], [nominal], [5, 5], "local",
                          tmp_path, spec, nodes)
    with pytest.raises(SS.SmallSigError, match="not one of"):
        SS.rejection_runs("nokit", kit, design, nets["sp"], [nominal], [5], "local",
                          tmp_path, spec, nodes)
    with pytest.raises(SS.SmallSigError, match="no operating point"):
        SS.rejection_runs("cmrr", kit, design, nets["sp"], [nominal], [5], "local",
                          tmp_path, spec, {})
    no_block = replace(spec, benches={k: v for k, v in spec.benches.items() if k != "rejection"})
    with pytest.raises(S.SpecError, match="benches.rejection"):
        SS.sign_off_seeds(no_block)


def test_a_short_result_file_is_refused(nominal, tmp_path):
    (tmp_path / "cmrr_op.dat").write_text(" 3.3 11 1e-3 1.6\n")
    (tmp_path / "cmrr_cm.dat").write_text(" 1e-3 11 1e-4 0\n")
    run = sim.Run("cmrr_0", tmp_path, "")
    with pytest.raises(sim.SimError, match="1 x 4 values"):
        SS.read_rejection("cmrr", run, nominal, [11, 22], {})
    with pytest.raises(sim.SimError, match="samples"):
        SS.read_rejection("cmrr", run, nominal, [12], {})


def test_every_new_bench_loads_the_points_models_and_draws_its_seed_first():
    for name in ("noise", "noise_sum", "psrr", "cmrr", "psrr_dc", "cmrr_dc", "fda_nodes"):
        text = (sim.BENCHES / f"{name}.sp.j2").read_text()
        assert "{{ f.libs(models) }}" in text, name
        assert ".control{{ f.mc(seed) }}" in text, name


# ------------------------------------------------------------------ small real runs
@pytest.fixture(scope="module")
def nets(kit, design, tmp_path_factory):
    return flow.write_netlists(kit, design, tmp_path_factory.mktemp("ss_net"))


@pytest.fixture(scope="module")
def one_point(kit, spec, design, nets, nominal, tmp_path_factory):
    """The three bench functions of the sign-off, run as the sign-off runs them but at tt
    3.3 V 27 C only and in a folder of the test's own (a stand-in for ``fda_run``)."""
    root = tmp_path_factory.mktemp("ss_cells")
    mp = pytest.MonkeyPatch()
    mp.setattr(steps, "cell_dir", lambda cell: root / cell)
    pvt = dict(spec.corner_sets["pvt30"], mos=["tt"], vdd=[3.3], temp=[27])
    small = replace(spec, corner_sets=dict(spec.corner_sets, pvt30=pvt))
    run = flow.SignoffRun(cell="fda")
    ctx = flow.Ctx(kit, small, design, small.block("fda"), nets, 2, run, lambda *a: None)
    try:
        for b in ROWS:
            flow.BENCHES[b][0](ctx, ["schematic"])
    finally:
        mp.undo()
    return run, root


def test_bench_functions_record_each_row_and_its_gate(spec, one_point):
    run, _ = one_point
    ms = {m.row: m for m in run.measurements}
    assert set(ms) == set(ROWS) and len(run.measurements) == 3
    assert all(m.view == "schematic" and S.point_label(m.point) == NOM for m in ms.values())
    assert 10 < ms["noise"].value < 200                     # nV/rtHz
    for r in ("psrr", "cmrr"):
        assert math.isfinite(ms[r].value) and 40 < ms[r].value < 200, (r, ms[r].value)
    g = {x.name: x for x in run.gates}
    assert set(g) == set(GATES)
    for name in GATES:
        assert g[name].ok, g[name].detail
    assert g["xcheck_noise"].data["worst"] < 0.01           # the sum agrees to 1 %
    for name in ("xcheck_psrr", "xcheck_cmrr"):
        assert g[name].data["worst"] < 0.1                  # dB
    assert [lab.split(" seed")[0] for lab, _, _ in g["xcheck_psrr"].data["pairs"]] == [NOM] * 2
    # what the run keeps for printing
    info = run.info
    assert info["noise"][NOM]["nV_rtHz"] == pytest.approx(ms["noise"].value, rel=1e-4)
    assert [f for f, _ in info["noise"][NOM]["curve"]] == [10, 100, 1e3, 1e4, 1e5, 1e6, 1e7]
    k = int(spec.benches["rejection"]["k"])
    for r, srcs in (("psrr", ("vdd", "vss")), ("cmrr", ("cm",))):
        s = info[r][NOM]
        assert s["k"] == k and len(s["offset_mV"]) == k
        assert min(s[x]["worst_db"] for x in srcs) == pytest.approx(ms[r].value, abs=1e-3)
        for x in srcs:
            assert s[x]["worst_db"] <= s[x]["median_db"]
    assert sum(info["noise_split"][NOM].values()) > 90      # the big contributors, in %
    lines = SS.stretch_lines(spec, run)
    assert any(ln.startswith("INFO noise:") and "(limit 64, reference 64)" in ln for ln in lines)
    assert any(ln.startswith("INFO psrr:") and "(reference 138)" in ln for ln in lines)
    assert any(ln.startswith("INFO cmrr:") and "(reference 197.5)" in ln for ln in lines)
    assert any("from vdd median" in ln and "from vss median" in ln for ln in lines)


def test_the_bench_ran_the_points_corners_and_the_samples_seeds(spec, one_point):
    run, _ = one_point
    seeds = SS.sign_off_seeds(spec)
    assert len(seeds) == int(spec.benches["rejection"]["k"]) and len(set(seeds)) == len(seeds)
    for r in ("psrr", "cmrr"):
        (cfg,) = run.config[r]
        assert cfg["section"] == "mos_tt" and cfg["res_section"] == "res_typ"
        assert cfg["cap_section"] == "cap_typ" and cfg["seeds"] == seeds
        assert cfg["variation"] == "local" and cfg["seed"] is None
    (cfg,) = run.config["noise"]
    assert cfg["variation"] is None and cfg["vdd"] == 3.3 and cfg["temp"] == 27


def test_one_seed_is_one_sample_in_the_loop_and_in_mc_seed(kit, spec, design, nets, nominal,
                                                         tmp_path):
    """A sample drawn inside the bench's loop equals the same seed drawn by _fda.j2's
    mc(seed) alone (what the Monte Carlo runs), and the DC step recognises it."""
    seeds = SS.sign_off_seeds(spec)[:2]
    nodes = SS.nodesets(kit, design, nets["sp"], [nominal], tmp_path / "nodes")
    loop = SS.run_cmrr(kit, design, nets["sp"], [nominal], seeds, "local", tmp_path / "loop",
                       spec, nodes=nodes)[0]
    one = SS.run_cmrr(kit, design, nets["sp"], [nominal], [], "local", tmp_path / "one", spec,
                      nodes=nodes, seed=seeds[1])[0]
    assert one.offset[0] == loop.offset[1] and one.gain["cm"][0] == loop.gain["cm"][1]
    assert loop.offset[0] != loop.offset[1]
    # the DC step on the other sample is caught: not the same sample
    steps = SS.run_rejection_dc("cmrr", kit, design, nets["sp"], [(nominal, seeds[0])],
                                "local", tmp_path / "dc", spec, nodes=nodes)
    assert SS.rejection_gate("cmrr", spec, [loop], steps).ok
    wrong = [replace(steps[0], seed=seeds[1])]
    g = SS.rejection_gate("cmrr", spec, [loop], wrong)
    assert not g.ok and "not the same sample" in g.detail


def test_same_seed_gives_the_same_bytes(kit, spec, design, nets, nominal, tmp_path, monkeypatch):
    monkeypatch.setenv(sim.NO_CACHE_ENV, "1")
    seeds = SS.sign_off_seeds(spec)[:2]
    nodes = SS.nodesets(kit, design, nets["sp"], [nominal], tmp_path / "nodes")
    out = []
    for tag in ("a", "b"):
        SS.run_psrr(kit, design, nets["sp"], [nominal], seeds, "local", tmp_path / tag, spec,
                    nodes=nodes)
        d = tmp_path / tag / "tt_3p3V_27C"
        out.append({f: (d / f).read_bytes() for f in ("psrr_op.dat", "psrr_vdd.dat",
                                                      "psrr_vss.dat")})
    assert out[0] == out[1]


def test_the_monte_carlo_can_run_the_benches_with_global_and_local_variation(
        kit, spec, design, nets, nominal, tmp_path):
    nodes = SS.nodesets(kit, design, nets["sp"], [nominal], tmp_path / "nodes")
    (r,) = SS.run_psrr(kit, design, nets["sp"], [nominal], [101, 202], "global+local",
                       tmp_path / "mc", spec, nodes=nodes)
    assert r.config["variation"] == "global+local" and list(r.seeds) == [101, 202]
    assert np.all(np.isfinite(r.sample_db())) and np.all(r.sample_db() > 20)
    (n,) = SS.run_noise(kit, design, nets["sp"], [nominal], tmp_path / "noise", spec,
                        variation="global+local", seed=101, nodes=nodes)
    assert n.config["seed"] == 101 and 10e-9 < n.at(1e5) < 200e-9


# ------------------------------------------------------------------ the whole sign-off
def test_each_small_signal_row_is_measured_at_all_its_points(spec, fda_run):
    form = flow.spec_of(spec, fda_run)
    n = {"full": 30, "short": len(spec.points(S.SHORT_SET))}[fda_run.info["form"]]
    for rid in ROWS:
        pts = {S.point_label(p) for p in form.view_points(form.rows[rid], "schematic")}
        got = [m for m in fda_run.measurements if m.row == rid and m.view == "schematic"]
        assert len(got) == len(pts) == n, rid
        assert {S.point_label(m.point) for m in got} == pts, rid
        assert all(math.isfinite(m.value) for m in got), rid
    vs = {v.row.id: v for v in flow.verdicts(spec, fda_run)}
    for rid in ROWS:        # every point measured, none past a limit (psrr, cmrr have none)
        v = vs[rid]
        assert v.n == n and v.missing == [] and v.failing == [], (rid, v.missing, v.failing)
    assert vs["noise"].margin > 0                         # inside its 64 nV/rtHz
    noise = [m.value for m in fda_run.measurements if m.row == "noise"]
    assert 10 < min(noise) and max(noise) < 200
    for rid in ("psrr", "cmrr"):
        assert min(m.value for m in fda_run.measurements if m.row == rid) > 40


def test_small_signal_gates_were_planned_ran_and_passed(spec, fda_run):
    assert set(GATES) <= set(fda_run.info["gates_planned"])
    g = {x.name: x for x in fda_run.gates}
    for name in GATES:
        assert name in g, name
        assert g[name].ok, g[name].detail


def test_second_methods_ran_at_the_nominal_and_the_worst_point(spec, fda_run):
    g = {x.name: x for x in fda_run.gates}
    for rid, gate in zip(ROWS, GATES):
        want = {S.point_label(p) for p in flow.check_points(spec, fda_run.measurements,
                                                            [rid])[rid]}
        got = {lab.split(" seed")[0] for lab, _, _ in g[gate].data["pairs"]}
        assert NOM in want and got == want, (rid, got, want)


def test_the_summary_prints_the_stretch_figures(spec, fda_run):
    text = flow.summary(spec, fda_run)
    for rid in ROWS:
        assert f"INFO {rid}:" in text
    assert "INFO psrr over" in text and "INFO cmrr over" in text
    for lab in fda_run.info["psrr"]:
        s = fda_run.info["psrr"][lab]
        assert {"vdd", "vss", "k", "offset_mV"} <= set(s)


def test_the_benches_ran_the_spec_points_with_their_res_and_cap_corners(spec, fda_run):
    form = flow.spec_of(spec, fda_run)
    pts = form.view_points(form.rows["noise"], "schematic")
    want = {(f"mos_{p['mos']}", f"res_{p['res']}", f"cap_{p['cap']}", round(p["vdd"], 3),
             round(p["temp"], 2)) for p in pts}
    seeds = SS.sign_off_seeds(spec)
    for bench in ROWS:
        ran = fda_run.config[bench]
        got = {(c["section"], c["res_section"], c["cap_section"], round(c["vdd"], 3),
                round(c["temp"], 2)) for c in ran}
        assert got == want and len(ran) == len(pts), bench
        assert {c["variation"] for c in ran} == ({None} if bench == "noise" else {"local"})
        if bench != "noise":
            assert all(c["seeds"] == seeds for c in ran), bench
