"""Monte Carlo: the whole FDA with every binding row on each sample (global and local
variation together, 40 fixed-seed samples at the spec's point), and the input stage's gm
alone.

The gates go through the functions the sign-off calls: ``flow.mc_yield_gate`` (all
binding rows together; a yield just under ``benches.mc.yield_min`` fails, at it passes;
a figure just past its row's limit, on each sense, or nan fails its sample, named by
seed), ``flow.mc_draw_gate`` (every bench of a sample drew the same sample),
``flow.mc_xcheck_gate`` (second methods on the sample nearest its limits) and
``flow.mc_gate`` (the input stage's gm yield). Small simulations here: the global+local
draw on single leaves (tests/cases/mc_leaves.sp), two FDA samples on one worker with the
run cache off, held against the first two of the sign-off's run on two workers (same seed,
same bytes, whatever the worker count), the input stage's gm
Monte Carlo. The tests that read ``fda_run`` / ``signoff_run`` need the whole sign-off.
"""
import math
import types
from pathlib import Path

import numpy as np
import pytest

from lithe_tiler import amp as A
from lithe_tiler import flow
from lithe_tiler import gm as G
from lithe_tiler import mc as MC
from lithe_tiler import sim
from lithe_tiler import spec as S
from lithe_tiler.design import load_design
from lithe_tiler.steps import cell_dir

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests" / "mc"
CASES = Path(__file__).resolve().parent / "cases"
ROWS = ("dc_gain", "ugbw", "phase_margin", "cmfb_gain", "supply_current", "gm_variation",
        "balanced_cm", "icm_cm_error", "swing_ratio", "swing_cm_move")


@pytest.fixture(scope="module")
def fda(kit):
    return load_design(kit, "fda")


@pytest.fixture(scope="module")
def nets(kit, fda):
    return flow.write_netlists(kit, fda, BUILD / "net")


def _inside(spec, row, frac=0.5):
    """A figure inside ``row``'s limit (row units): ``frac`` of the way from the limit to
    twice it (min rows) or to 0 (max rows)."""
    r = spec.rows[row]
    return r.limit * (1 + frac) if r.sense == "min" else r.limit * (1 - frac)


def _past(spec, row, rel=1e-3):
    """A figure just past ``row``'s limit on its own sense."""
    r = spec.rows[row]
    return r.limit * (1 - rel) if r.sense == "min" else r.limit * (1 + rel)


def _good(spec):
    return {r: _inside(spec, r) for r in ROWS}


def _need(spec, n):
    """The fewest samples of ``n`` that meet ``benches.mc.yield_min``."""
    return math.ceil(float(spec.benches["mc"]["yield_min"]) * n - 1e-9)


# ------------------------------------------------------------------ the spec's MC settings
def test_spec_holds_the_mc_settings_with_their_types(spec):
    mc = spec.benches["mc"]
    assert mc["n_ci"] == 40 and mc["seed"] == 20261216
    assert (mc["mos"], float(mc["vdd"]), float(mc["temp"])) == ("tt", 3.0, 27.0)
    assert mc["variation"] == "global+local" and mc["variation"] in MC.VARIATIONS
    keys = S.BENCH_KEYS["mc"]
    for k in ("variation", "same_draw_rel", "same_draw_v", "offset_tol"):
        assert k in keys and isinstance(mc[k], keys[k]), k


def test_mc_point_pairs_the_res_and_cap_corners_as_the_rows(spec):
    p = MC.mc_point(spec)
    pair = spec.corner_sets["pvt30"]["pairs"]["tt"]
    assert p == {"mos": "tt", "vdd": 3.0, "temp": 27.0, "res": pair["res"], "cap": pair["cap"]}


def test_the_fda_block_plans_the_mc_bench_and_the_input_stage_does_not(spec):
    fda = flow.plan(spec, spec.block("fda"), ("schematic",))
    order = list(fda.benches)
    assert fda.benches["mc"] == ["schematic"]
    assert order.index("mc") > max(order.index(b) for b in flow.MC_BENCHES)
    assert set(flow.MC_GATES) <= set(fda.gates)
    stage = flow.plan(spec, spec.block("input_stage"), ("schematic",))
    assert "mc" not in stage.benches and "mc_yield_gm_variation" in stage.gates
    assert not set(flow.MC_GATES) & set(stage.gates)


def test_sample_seeds_are_fixed_distinct_and_a_prefix_of_a_longer_run():
    a = MC.sample_seeds(7, 40)
    assert a.tolist() == MC.sample_seeds(7, 40).tolist()
    assert len(set(a.tolist())) == 40 and a.min() >= 1 and a.max() < MC.SEED_MAX
    assert MC.sample_seeds(7, 5).tolist() == a[:5].tolist()
    assert not set(MC.sample_seeds(8, 40).tolist()) & set(a.tolist())
    with pytest.raises(ValueError, match="n must be >= 1"):
        MC.sample_seeds(7, 0)


# ------------------------------------------------------------------ the yield gate
@pytest.mark.parametrize("short,ok", [(1, False), (0, True), (-1, True)])
def test_mc_yield_just_under_its_limit_fails_at_it_passes(spec, short, ok):
    """With the spec's sample count, one sample fewer inside every row than
    ``yield_min`` needs fails the gate; exactly enough, or one more, passes; the failing
    samples are named by seed."""
    n = int(spec.benches["mc"]["n_ci"])
    k = _need(spec, n) - short
    seeds = [1000 + i for i in range(n)]
    figs = [_good(spec) for _ in range(n)]
    for i in range(k, n):                       # the last n - k fail the UGBW row
        figs[i]["ugbw"] = _past(spec, "ugbw")
    g = flow.mc_yield_gate(spec, ROWS, seeds, figs, n_planned=n)
    assert g.name == "mc_yield" and g.ok is ok, g.detail
    assert g.data["yield"] == pytest.approx(k / n) and g.data["n"] == n
    assert f"{k}/{n} = {100 * k / n:.1f} %" in g.detail
    assert f"(min {100 * float(spec.benches['mc']['yield_min']):.0f} %)" in g.detail
    assert set(g.data["failing"]) == {str(s) for s in seeds[k:]}
    for s in seeds[k:]:
        assert f"seed {s}: ugbw" in g.detail
    assert g.data["per_row"]["ugbw"]["passed"] == k
    assert all(g.data["per_row"][r]["passed"] == n for r in ROWS if r != "ugbw")


@pytest.mark.parametrize("row", ROWS)
@pytest.mark.parametrize("how,ok", [("at", True), ("past", False), ("nan", False),
                                    ("missing", False)])
def test_a_sample_at_a_rows_limit_passes_and_just_past_it_fails(spec, row, how, ok):
    """Each binding row on its own sense (min rows just under, max rows just over): a
    figure exactly at the limit is inside, just past it or nan or missing fails the
    sample; with one sample more failing than ``yield_min`` allows, the gate follows."""
    n = int(spec.benches["mc"]["n_ci"])
    k = _need(spec, n) - 1                      # k good + 1 judged: at the limit exactly
    figs = [_good(spec) for _ in range(n)]
    for i in range(k, n):
        figs[i][row] = _past(spec, row)
    j = k                                        # the judged sample
    if how == "at":
        figs[j][row] = spec.rows[row].limit
    elif how == "past":
        figs[j][row] = _past(spec, row)
    elif how == "nan":
        figs[j][row] = math.nan
    else:
        del figs[j][row]
    g = flow.mc_yield_gate(spec, ROWS, list(range(1, n + 1)), figs)
    assert g.ok is ok, (row, how, g.detail)
    assert (str(j + 1) in g.data["failing"]) is (not ok)
    assert g.data["per_row"][row]["passed"] == k + (1 if ok else 0)


def test_the_yield_gate_fails_a_run_of_another_sample_count(spec):
    n = int(spec.benches["mc"]["n_ci"])
    figs = [_good(spec) for _ in range(n - 1)]
    g = flow.mc_yield_gate(spec, ROWS, list(range(n - 1)), figs, n_planned=n)
    assert not g.ok and f"{n} samples planned" in g.detail
    assert flow.mc_yield_gate(spec, ROWS, list(range(n - 1)), figs).ok


def test_yield_per_row_and_all_rows_together(spec):
    """Two samples failing different rows: each row's yield counts its own, all rows
    together count both."""
    figs = [_good(spec) for _ in range(4)]
    figs[1]["dc_gain"] = _past(spec, "dc_gain")
    figs[2]["supply_current"] = _past(spec, "supply_current")
    y = MC.yields(spec, ROWS, [11, 12, 13, 14], figs)
    assert y["rows"]["dc_gain"].passed == 3 and y["rows"]["supply_current"].passed == 3
    assert y["rows"]["ugbw"].passed == 4
    assert y["all"] == (2, 4, 0.5) and y["failing"] == {12: ["dc_gain"], 13: ["supply_current"]}
    with pytest.raises(MC.McError):
        MC.yields(spec, ROWS, [1, 2], figs)


def test_the_worst_sample_is_the_smallest_relative_margin_and_nan_first(spec):
    figs = [_good(spec) for _ in range(3)]
    figs[1]["phase_margin"] = spec.rows["phase_margin"].limit * 1.01
    assert MC.worst_sample(spec, ROWS, figs) == 1
    figs[2]["gm_variation"] = math.nan
    assert MC.worst_sample(spec, ROWS, figs) == 2


# ------------------------------------------------------------------ the same-draw gate
def _draw(i=174e-6, vp=1.4485, vn=1.4475):
    return {"loop": [i, vp, vn], "supply": [i, vp, vn]}


@pytest.mark.parametrize("what,factor,ok", [("i", 1.0, True), ("i", 1.01, False),
                                            ("v", 1.0, True), ("v", 1.01, False),
                                            ("psrr", 1.0, True), ("psrr", 1.01, False),
                                            ("psrr", math.nan, False)])
def test_mc_same_draw_at_its_tolerance_passes_just_past_fails(spec, what, factor, ok):
    mc = spec.benches["mc"]
    d = _draw()
    if what == "i":
        d["supply"][0] = d["loop"][0] * (1 + factor * float(mc["same_draw_rel"]) * 0.999999)
    elif what == "v":
        d["supply"][2] = d["loop"][2] - factor * float(mc["same_draw_v"]) * 0.999999
    else:
        d["vod"] = {"supply": 1e-3, "psrr": 1e-3 + factor * float(mc["same_draw_v"]) * 0.999999}
    g = flow.mc_draw_gate(spec, [(5, _draw()), (6, d)])
    assert g.name == "mc_same_draw" and g.ok is ok, g.detail
    assert ("seed 6" in g.detail) is (not ok)
    assert not flow.mc_draw_gate(spec, []).ok


# ------------------------------------------------------------------ the second-method gate
def _lf(t0, ugf, pm):
    return A.LoopFigures(t0=t0, dc_db=20 * math.log10(abs(t0)) if t0 > 0 else math.nan,
                         ugf=ugf, pm=pm)


def _chk(**change):
    lr = types.SimpleNamespace(dm=_lf(8.1e5, 9.2e6, 78.1), cm=_lf(4.7e5, 4.8e6, 72.0))
    grid = np.linspace(0, 3.0, 7)
    c = {"label": "seed 1", "loop": lr, "lc_dm": _lf(8.1e5, 9.2e6, 78.1),
         "lc_cm": _lf(4.7e5, 4.8e6, 72.0), "offset": -2.6e-3, "ol_offset": -2.6e-3,
         "supply": [("seed 1 Vcm 3.00 V", 183.0, 183.0), ("seed 2 Vcm 3.00 V", 181.0, 181.0)],
         "gm_rows": [(float(v), 1.2e-4, 1.2e-4) for v in grid]}
    c.update(change)
    return c


def test_mc_second_methods_passes_on_agreeing_figures(spec):
    g = flow.mc_xcheck_gate(spec, _chk())
    assert g.name == "mc_second_methods" and g.ok, g.detail


def _planted(spec):
    """(name, chk changes) of each planted fault: a factor of 2, a swapped sign or sense,
    DM and CM swapped, and each check just past its tolerance."""
    cfg, mc = spec.benches["crosscheck"], spec.benches["mc"]
    db = 10 ** ((float(cfg["dc_gain_db"]) * 1.01) / 20)
    dbc = 10 ** ((float(cfg["cmfb_db"]) * 1.01) / 20)
    rel = 1 + float(cfg["ugbw_rel"]) * 1.01
    pm = float(cfg["pm_deg"]) * 1.01
    tol = float(mc["offset_tol"])
    gtol = float(spec.benches["gm"]["dc_check_tol"])
    s_rel = 1 + float(cfg["supply_rel"]) * 1.01
    return [
        ("dc_gain x2", {"lc_dm": _lf(8.1e5 * 2, 9.2e6, 78.1)}),
        ("dc_gain sign", {"lc_dm": _lf(-8.1e5, 9.2e6, 78.1)}),
        ("dc_gain just past", {"lc_dm": _lf(8.1e5 * db, 9.2e6, 78.1)}),
        ("ugbw x2", {"lc_dm": _lf(8.1e5, 9.2e6 / 2, 78.1)}),
        ("ugbw just past", {"lc_dm": _lf(8.1e5, 9.2e6 / rel, 78.1)}),
        ("pm_dm just past", {"lc_dm": _lf(8.1e5, 9.2e6, 78.1 + pm)}),
        ("pm_dm nan", {"lc_dm": _lf(8.1e5, 9.2e6, math.nan)}),
        ("pm_cm just past", {"lc_cm": _lf(4.7e5, 4.8e6, 72.0 - pm)}),
        ("ugf_cm just past", {"lc_cm": _lf(4.7e5, 4.8e6 / rel, 72.0)}),
        ("cmfb just past", {"lc_cm": _lf(4.7e5 * dbc, 4.8e6, 72.0)}),
        ("dm and cm swapped", {"lc_dm": _lf(4.7e5, 4.8e6, 72.0), "lc_cm": _lf(8.1e5, 9.2e6, 78.1)}),
        ("offset sign", {"ol_offset": 2.6e-3}),
        ("offset x2", {"ol_offset": -5.2e-3}),
        ("offset just past", {"ol_offset": -2.6e-3 + tol * 1.01}),
        ("offset no crossing", {"ol_offset": math.nan}),
        ("supply just past", {"supply": [("seed 1 Vcm 3.00 V", 183.0 * s_rel, 183.0)]}),
        ("supply x2", {"supply": [("seed 1 Vcm 3.00 V", 366.0, 183.0)]}),
        ("gm x2", {"gm_rows": [(0.0, 1.2e-4, 2.4e-4)]}),
        ("gm just past", {"gm_rows": [(0.0, 1.2e-4 * (1 + gtol * 1.01), 1.2e-4)]}),
        ("gm none", {"gm_rows": []}),
    ]


#: every planted fault of :func:`_planted`, by name (each one a case below)
PLANTED = [name for name, _ in _planted(S.load_spec())]


@pytest.mark.parametrize("name", PLANTED)
def test_mc_second_methods_catches_each_planted_fault(spec, name):
    change = dict(_planted(spec))[name]
    g = flow.mc_xcheck_gate(spec, _chk(**change))
    assert not g.ok, (name, g.detail)


@pytest.mark.parametrize("which", ["offset", "gm", "pm"])
def test_mc_second_methods_at_its_tolerances_passes(spec, which):
    cfg, mc = spec.benches["crosscheck"], spec.benches["mc"]
    if which == "offset":
        c = _chk(ol_offset=-2.6e-3 + float(mc["offset_tol"]) * 0.999)
    elif which == "gm":
        c = _chk(gm_rows=[(0.0, 1.2e-4 * (1 + float(spec.benches["gm"]["dc_check_tol"]) * 0.999),
                           1.2e-4)])
    else:
        c = _chk(lc_dm=_lf(8.1e5, 9.2e6, 78.1 + float(cfg["pm_deg"]) * 0.999))
    assert flow.mc_xcheck_gate(spec, c).ok


# ------------------------------------------------------------------ views and decks
def _leaves(lines):
    """(instance, model or sub-cell, parameters) of every X line, in order: what decides
    the order and size of the Monte Carlo draws."""
    out = []
    for ln in lines:
        f = ln.split()
        if f and f[0][:1].upper() == "X":
            nodes = [t for t in f if "=" not in t]
            out.append((f[0], nodes[-1], [t for t in f if "=" in t]))
    return out


def test_the_gm_view_changes_only_the_stages_instance(nets, fda):
    text = Path(nets["sp"]).read_text()
    stage = flow.sub_design(fda)
    view, name = MC.gm_view(text, fda.cell, stage.cell)
    assert name == fda.cell + MC.GM_VIEW_SUFFIX
    a, b = A._logical(text), A._logical(view)
    assert len(a) == len(b)
    changed = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(changed) == 3                      # .subckt, the stage's instance, .ends
    sub, inst, ends = changed
    assert sub[1].split()[-len(MC.GM_VIEW_PINS):] == [MC.GM_VIEW_PREFIX + p for p in MC.GM_VIEW_PINS]
    assert inst[0].split()[-1] == stage.cell and inst[1].split()[-1] == stage.cell
    assert [t for t in inst[1].split() if t.startswith(MC.GM_VIEW_PREFIX)] == \
        [MC.GM_VIEW_PREFIX + p for p in MC.GM_VIEW_PINS]
    # every leaf in the same order with the same device and sizes: the same draw
    assert _leaves(a) == _leaves(b)
    with pytest.raises(MC.McError, match="no subckt"):
        MC.gm_view(text, fda.cell, "no_such_stage")
    twice = text.replace(f"\n.ends {fda.cell}", "\n" + inst[0].replace("XIN", "XIN2", 1)
                         + f"\n.ends {fda.cell}")
    with pytest.raises(MC.McError, match="2 instances"):
        MC.gm_view(twice, fda.cell, stage.cell)


def test_the_probe_and_gm_views_hold_the_same_leaves_in_the_same_order(kit, nets, fda, tmp_path):
    """Same model lines and the same leaves in the same order: one seed draws the same
    global and local variation in the loop-gain, supply and gm benches."""
    probe, _ = A.write_probe_view(kit, nets["sp"], fda.cell, tmp_path / "p.sp")
    gmv, _ = MC.write_gm_view(nets["sp"], fda.cell, flow.sub_design(fda).cell, tmp_path / "g.sp")

    read = lambda p: _leaves(A._logical(Path(p).read_text()))      # noqa: E731
    assert read(nets["sp"]) == read(probe) == read(gmv)


def test_mc_decks_are_the_nominal_benches_with_the_draw(kit, spec, fda, nets, tmp_path):
    """With no draw the Monte Carlo renders the nominal benches byte for byte (amp's own
    run builders); with one, the same deck but the model lines of the variation and the
    draw as the first lines of .control."""
    p = MC.mc_point(spec)
    probe = A.write_probe_view(kit, nets["sp"], fda.cell, tmp_path / "fda_probe.sp")
    (nom_lg,) = A.loop_gain_runs(kit, probe[0], probe[1], [p], tmp_path, fda.operating,
                                 spec.benches["loop_gain"])
    mine = MC.loop_run(kit, probe[0], probe[1], p, tmp_path / "x", fda.operating,
                       spec.benches["loop_gain"])
    assert mine.deck == nom_lg.deck
    (nom_sup,), leaves = A.supply_runs(kit, fda, nets["sp"], [p], tmp_path, spec.benches["supply"])
    assert MC.supply_run(kit, fda, nets["sp"], p, tmp_path / "y", spec.benches["supply"],
                         leaves).deck == nom_sup.deck
    nom_ol = A.dc_gain_ol_run(kit, nets["sp"], fda.cell, p, tmp_path, fda.operating,
                              spec.benches["crosscheck"])
    assert MC.ol_run(kit, nets["sp"], fda.cell, p, tmp_path / "z", fda.operating,
                     spec.benches["crosscheck"]).deck == nom_ol.deck
    drawn = MC.loop_run(kit, probe[0], probe[1], p, tmp_path / "d", fda.operating,
                        spec.benches["loop_gain"], "global+local", 4242)
    assert ".control\nsetseed 4242\nmc_source\n" in drawn.deck
    block = kit.model_block(p["mos"], p["res"], p["cap"], "global+local")
    assert block in drawn.deck and block not in mine.deck
    assert drawn.deck.replace(block, "").replace("\nsetseed 4242\nmc_source", "") == \
        mine.deck.replace(kit.model_block(p["mos"], p["res"], p["cap"]), "")
    with pytest.raises(A.AmpError):
        MC.loop_run(kit, probe[0], probe[1], p, tmp_path / "e", fda.operating,
                    spec.benches["loop_gain"], None, 4242)


def test_mc_refuses_an_unknown_variation(kit, spec, fda, nets, tmp_path):
    with pytest.raises(MC.McError, match="variation"):
        MC.run_mc(kit, nets["subs"]["input_stage"], n=2, run_dir=tmp_path, variation="global")
    with pytest.raises(ValueError, match="RES and CAP"):
        G.model_lines(kit, "tt", "global+local")


# ------------------------------------------------------------------ the draw itself (small runs)
@pytest.fixture(scope="module")
def draws(kit):
    """The drain current of every leaf of tests/cases/mc_leaves.sp for: no draw; local
    only, seeds 11, 12, 11; global+local, seeds 11, 12, 11 (cache off: simulated)."""
    inner = {k: kit.mos_inner_instance(k) for k in ("nmos", "pmos")}
    names = ["ng0", "ng1", "ng2", "nl0", "nl1", "nl2", "pg0", "pg1", "pg2", "pl0", "pl1", "pl2"]
    paths = [f"@n.xdut.x{n}.{inner['nmos' if n[0] == 'n' else 'pmos']}[ids]" for n in names]
    out = {}
    runs = []
    for var, seeds in ((None, [None]), ("local", [11, 12, 11]), ("global+local", [11, 12, 11])):
        deck = sim.render_bench("mc_draw", netlist=sim.CELL_FILE, cell="mc_leaves",
                                models=G.model_lines(kit, "tt", var, "typ", "typ"),
                                variation=var, seeds=seeds, vdd=1.0, vgn=1.0, vgp=0.0,
                                leaves=paths)
        runs.append(sim.Run("mc_draw", BUILD / "draw" / str(var).replace("+", "_"), deck,
                            ("mc_draw.dat",), netlist=CASES / "mc_leaves.sp"))
    sim.run_many(kit, runs, 2, cache=False)
    for run, var in zip(runs, (None, "local", "global+local")):
        d = sim.read_wrdata(run.run_dir / "mc_draw.dat", ["smp"] + names)
        out[var] = {"smp": d["smp"], "bytes": (run.run_dir / "mc_draw.dat").read_bytes(),
                    **{n: d[n] for n in names}}
    return out


def test_global_draw_moves_every_leaf_of_a_kind_alike(draws):
    g, nom = draws["global+local"], draws[None]
    for kind in ("n", "p"):
        for k in range(3):                                   # seeds 11, 12, 11
            vals = [g[f"{kind}g{j}"][k] for j in range(3)]   # mm_ok=0: global only
            assert vals[0] == vals[1] == vals[2]
            assert abs(vals[0] / nom[f"{kind}g0"][0] - 1) > 1e-3   # moved by the draw
        assert g[f"{kind}g0"][0] != g[f"{kind}g0"][1]        # another seed, another shift


def test_local_draw_differs_per_leaf_and_local_alone_leaves_global_at_nominal(draws):
    g, loc, nom = draws["global+local"], draws["local"], draws[None]
    for kind in ("n", "p"):
        for d in (g, loc):
            for k in range(3):
                vals = {d[f"{kind}l{j}"][k] for j in range(3)}   # mm_ok=1: own draw each
                assert len(vals) == 3
        for j in range(3):
            assert np.all(loc[f"{kind}g{j}"] == nom[f"{kind}g0"][0])   # no global draw


def test_same_seed_same_draw_in_one_process(draws):
    for var in ("local", "global+local"):
        d = draws[var]
        assert d["smp"].tolist() == [11, 12, 11]
        rows = d["bytes"].decode().splitlines()
        assert rows[0].split()[1:] == rows[2].split()[1:] and rows[0] != rows[1]


@pytest.fixture(scope="module")
def two_samples(kit, spec, fda, nets, fda_run):
    """The spec seed's first two FDA samples simulated here with the run cache off (for
    this run only) on one worker; and the whole amplifier sign-off's Monte Carlo (its
    config: ``benches.mc.n_ci`` samples from the same seed on two workers, in
    ``build/fda/mc_fda/samples``)."""
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv(sim.NO_CACHE_ENV, "1")
        a = MC.run_fda_mc(kit, spec, fda, nets["sp"], BUILD / "fda_w1", n=2, workers=1)
    return a, fda_run.config["mc_fda"]


def test_same_seeds_give_byte_identical_results_whatever_the_workers(spec, fda_run, nets,
                                                                     two_samples):
    """Two samples on one worker are, byte for byte, the first two of the sign-off's run
    on two workers (the seeds are drawn in turn from the one seed, so the first ``k`` of
    ``n`` are the same whatever ``n``): the samples file's lines and every bench's data."""
    a, b = two_samples
    n = int(spec.benches["mc"]["n_ci"])
    want = MC.sample_seeds(int(spec.benches["mc"]["seed"]), n)
    assert (b["n"], b["workers"], b["seeds"]) == (n, 2, want.tolist())
    assert a.seeds == want[:2].tolist() and a.config["workers"] == 1  # the CI run's first two
    # the same netlist as the sign-off's
    assert nets["sp"].read_bytes() == (cell_dir(fda_run.cell) / nets["sp"].name).read_bytes()
    ra, rb = Path(a.config["run_dir"]), Path(b["run_dir"])
    la = (ra / MC.SAMPLES_FILE).read_bytes().splitlines(keepends=True)
    lb = (rb / MC.SAMPLES_FILE).read_bytes().splitlines(keepends=True)
    assert len(la) == 3 and len(lb) == n + 1 and la == lb[:3]   # header + the two samples
    for s in a.seeds:
        for bench, files in (("loop", ("lg_op.dat", "lg_ac.dat")), ("supply", A.SUPPLY_FILES),
                             ("gm", ("mc_gm.dat",))):
            for f in files:
                assert (ra / f"s{s}" / bench / f).read_bytes() == \
                    (rb / f"s{s}" / bench / f).read_bytes(), (s, bench, f)


def test_each_sample_is_its_own_draw_drawn_alike_in_every_bench(spec, two_samples):
    a, _ = two_samples
    s0, s1 = a.samples
    assert s0.figures != s1.figures and s0.offset.tolist() != s1.offset.tolist()
    g = flow.mc_draw_gate(spec, [(s.seed, s.same_draw) for s in a.samples])
    assert g.ok, g.detail
    # the other sample's operating point is far outside the same-draw tolerance
    x = flow.mc_draw_gate(spec, [(s0.seed, {"loop": s0.same_draw["loop"],
                                            "supply": s1.same_draw["supply"]})])
    assert not x.ok


def test_mc_figures_are_the_nominal_readers_on_the_sample(spec, two_samples):
    """Each row's figure of a sample from the readers the nominal sign-off uses, in the
    row's unit; the offset is the closed loop's vid for vod = 0."""
    a, _ = two_samples
    s, lr = a.samples[0], a.loops[0]
    f = lr.figures()
    for r in ("dc_gain", "ugbw", "phase_margin", "cmfb_gain"):
        assert s.figures[r] == f[r]
    assert s.figures["phase_margin"] == min(f["pm_dm"], f["pm_cm"])
    assert 60 < s.figures["dc_gain"] < 200 and 1 < s.figures["ugbw"] < 100      # dB, MHz
    assert 50 < s.figures["supply_current"] < 1000                               # uA
    assert 0 < s.figures["gm_variation"] < 50                                    # %
    assert s.offset.shape == s.vcm_in.shape and s.vcm_in[0] == 0.0
    assert s.vcm_in[-1] == pytest.approx(float(spec.benches["mc"]["vdd"]))
    assert 1e-6 < float(np.max(np.abs(s.offset))) < 20e-3                        # V


# ------------------------------------------------------------------ the input stage alone
@pytest.fixture(scope="module")
def stage_runs(kit, spec, nets):
    mc = spec.benches["mc"]
    p = MC.mc_point(spec)
    kw = dict(vdd=p["vdd"], corner=p["mos"], temp=p["temp"], variation=mc["variation"],
              res=p["res"], cap=p["cap"], step=float(mc["vcm_step"]))
    net = nets["subs"]["input_stage"]
    a = MC.run_mc(kit, net, n=6, seed=1, run_dir=BUILD / "stage_w2", workers=2, **kw)
    b = MC.run_mc(kit, net, n=4, seed=1, run_dir=BUILD / "stage_w1", workers=1, **kw)
    c = MC.run_mc(kit, net, n=4, seed=2, run_dir=BUILD / "stage_s2", workers=2, **kw)
    (nom,) = G.run_gm(kit, net, corners=[p["mos"]], vdds=[p["vdd"]], temps=[p["temp"]],
                      step=float(mc["vcm_step"]), run_root=BUILD / "stage_nom", workers=1)
    return a, b, c, nom


def test_the_stage_mc_same_seed_same_bytes_other_workers_other_seed(stage_runs):
    a, b, c, _ = stage_runs
    assert b.seeds.tolist() == a.seeds[:4].tolist()
    assert b.variation.tobytes() == a.variation[:4].tobytes()
    assert b.offset.tobytes() == a.offset[:4].tobytes()
    assert not set(c.seeds.tolist()) & set(a.seeds.tolist())
    assert not np.allclose(c.offset, a.offset[:4])


def test_the_stage_mc_draws_global_and_local_and_records_it(spec, stage_runs):
    a, *_ = stage_runs
    cfg = a.config
    assert cfg["variation"] == spec.benches["mc"]["variation"] == "global+local"
    assert cfg["sections"] == ["mos_tt_stat", "mos_tt_mismatch", "res_typ_stat",
                               "res_typ_mismatch", "cap_typ_stat", "cap_typ_mismatch"]
    assert (cfg["vdd"], cfg["temp"], cfg["step"], cfg["vcm_offset"]) == (3.0, 27.0, 0.05, 1.5)
    assert len(set(a.offset.tolist())) == a.n and np.std(a.variation) > 0
    assert 20e-6 < float(np.std(a.offset)) < 5e-3            # V: a mismatch offset


def test_the_stage_mc_gm_follows_the_ac_gm_bench_in_the_mean(stage_runs):
    a, _, _, nom = stage_runs
    assert np.allclose(np.mean(a.gm_tot, axis=0), nom.gm_tot, rtol=0.05)
    assert np.all(a.gm_tot > 0)


@pytest.mark.parametrize("short,ok", [(1, False), (0, True), (-1, True)])
def test_stage_mc_gate_just_under_its_yield(spec, short, ok):
    n = int(spec.benches["mc"]["n_ci"])
    k = _need(spec, n) - short
    lim = spec.rows["gm_variation"].limit
    g = flow.mc_gate(spec, [0.5 * lim] * k + [1.01 * lim] * (n - k), [0.0] * n)
    assert g.name == "mc_yield_gm_variation" and g.ok is ok, g.detail
    assert g.data["yield"] == pytest.approx(k / n) and g.data["n"] == n
    assert f"yield {k}/{n} = {100 * k / n:.1f} %" in g.detail


@pytest.mark.parametrize("factor,ok", [(1.0, True), (1.001, False), (float("nan"), False)])
def test_stage_mc_gate_counts_a_run_at_the_row_limit_as_inside(spec, factor, ok):
    n = int(spec.benches["mc"]["n_ci"])
    lim = spec.rows["gm_variation"].limit
    k = _need(spec, n) - 1
    g = flow.mc_gate(spec, [0.5 * lim] * k + [factor * lim] * (n - k), [0.0] * n)
    assert g.ok is ok, g.detail


# ------------------------------------------------------------------ the summary lines
def _info(spec, figs, seeds):
    y = MC.yields(spec, ROWS, seeds, figs)
    vcm = np.array([0.0, 1.5, 3.0])
    samples = [MC.FdaSample(seed=s, figures=f, a0=8e5, vcm_in=vcm,
                            offset=np.array([0.3e-3, -1e-3 * (i + 1), 2e-3]),
                            cm_error=np.array([-0.09, -0.05, -0.07]), cm_error_op=-0.05,
                            same_draw={}, i_vdd_worst=0.0, branches_worst=0.0, vcm_worst=0.0,
                            gm_tot=np.zeros(3)) for i, (s, f) in enumerate(zip(seeds, figs))]
    res = MC.FdaMcResult(seed=7, n=len(figs), point={"mos": "tt", "vdd": 3.0, "temp": 27.0,
                                                      "res": "typ", "cap": "typ"},
                         variation="global+local", rows=ROWS, samples=samples,
                         vcm_gm=vcm)
    return MC.info(res, y)


def test_the_summary_prints_yield_per_row_failing_seeds_and_offsets_worst_first(spec):
    figs = [_good(spec) for _ in range(3)]
    figs[2]["cmfb_gain"] = _past(spec, "cmfb_gain")
    info = _info(spec, figs, [101, 102, 103])
    lines = MC.lines(info)
    rows = [ln for ln in lines if " yield " in ln and "together" not in ln]
    assert len(rows) == len(ROWS)
    assert any("cmfb_gain yield 2/3 = 66.7 %" in ln and "failing seeds 103" in ln for ln in rows)
    assert any("ugbw yield 3/3 = 100.0 %" in ln for ln in rows)
    assert any("all binding rows together yield 2/3 = 66.7 %" in ln and "103 (cmfb_gain)" in ln
               for ln in lines)
    off = next(ln for ln in lines if "input offset" in ln)
    assert off.index("1.50 V: |max| 3.000 mV (seed 103)") < off.index("3.00 V: |max| 2.000")
    assert off.index("3.00 V") < off.index("0.00 V: |max| 0.300")
    cm = next(ln for ln in lines if "output CM error" in ln)
    assert "mean -50.000 mV" in cm and "-90.000 mV at Vcm_in 0.00 V" in cm
    run = flow.SignoffRun(cell="fda", info={"mc": info})
    assert all(ln in flow.summary(spec, run) for ln in lines)
    assert MC.lines({}) == []


# ------------------------------------------------------------------ from the sign-off (full run)
def test_fda_mc_ran_the_spec_count_seeds_point_and_variation(spec, fda_run):
    mc = spec.benches["mc"]
    info, cfg = fda_run.info["mc"], fda_run.config["mc_fda"]
    n, seed = int(mc["n_ci"]), int(mc["seed"])
    assert (info["n"], info["seed"], cfg["n"], cfg["seed"]) == (n, seed, n, seed)
    assert [s["seed"] for s in info["samples"]] == MC.sample_seeds(seed, n).tolist()
    assert cfg["seeds"] == MC.sample_seeds(seed, n).tolist()
    assert cfg["variation"] == info["variation"] == mc["variation"]
    assert cfg["point"] == MC.mc_point(spec)
    assert cfg["sections"] == ["mos_tt_stat", "mos_tt_mismatch", "res_typ_stat",
                               "res_typ_mismatch", "cap_typ_stat", "cap_typ_mismatch"]
    lg = spec.benches["loop_gain"]
    assert cfg["loop_gain"] == {k: lg[k] for k in ("cl", "fstart", "fstop", "ppd")}
    assert cfg["vcm_step"] == mc["vcm_step"]


def test_every_binding_row_has_one_mc_figure_per_sample(spec, fda_run):
    info = fda_run.info["mc"]
    binding = [r for r in spec.block("fda").rows if spec.rows[r].binding]
    assert sorted(info["rows"]) == sorted(binding) == sorted(ROWS)
    n = int(spec.benches["mc"]["n_ci"])
    for r in ROWS:
        vals = [s["figures"][r] for s in info["samples"]]
        assert len(vals) == n and all(math.isfinite(v) for v in vals), r
        assert info["yield"][r]["n"] == n
        ok = sum(spec.rows[r].passes(v) for v in vals)
        assert info["yield"][r]["passed"] == ok, r
    assert len({s["figures"]["dc_gain"] for s in info["samples"]}) == n   # each its own draw


def test_fda_mc_gates_ran_and_passed_and_the_summary_prints_the_yield(spec, fda_run):
    g = {x.name: x for x in fda_run.gates}
    for name in flow.MC_GATES:
        assert name in fda_run.info["gates_planned"] and g[name].ok, g[name].detail
    y = g["mc_yield"]
    assert y.data["n"] == int(spec.benches["mc"]["n_ci"])
    assert y.data["yield"] >= float(spec.benches["mc"]["yield_min"])
    text = flow.summary(spec, fda_run)
    for r in ROWS:
        assert f": {r} yield " in text, r
    assert "all binding rows together yield" in text and "input offset over the input CM" in text
    assert "output CM error" in text


def test_fda_mc_offsets_and_cm_error_are_plausible(spec, fda_run):
    """Offset over the input CM (V) of each sample, worst first in the summary: a mismatch
    offset (not zero, under 20 mV), mean near zero; the output CM error at the loop
    bench's operating point within 0.2 V of vocm."""
    info = fda_run.info["mc"]
    off = np.array([s["offset_mV"]["over_vcm"] for s in info["samples"]])       # mV
    assert off.shape == (int(spec.benches["mc"]["n_ci"]), len(info["vcm_in"]))
    sig = off.std(axis=0, ddof=1)
    assert np.all(sig > 0.02) and np.all(np.abs(off) < 20)
    assert np.all(np.abs(off.mean(axis=0)) < 3 * sig / math.sqrt(off.shape[0]) + 0.5)
    cm = np.array([s["cm_error_mV"]["op"] for s in info["samples"]])
    assert np.all(np.abs(cm) < 200) and cm.std(ddof=1) > 0


def test_the_input_stage_mc_ran_the_spec_count_seed_and_variation(spec, signoff_run):
    mc, want = signoff_run.config["mc"], spec.benches["mc"]
    assert (mc["n"], mc["seed"]) == (want["n_ci"], want["seed"])
    assert mc["variation"] == want["variation"]
    assert round(mc["vdd"], 3) == want["vdd"] and round(mc["temp"], 2) == want["temp"]
    g = {x.name: x for x in signoff_run.gates}["mc_yield_gm_variation"]
    assert g.ok and len(g.data["variation_pct"]) == want["n_ci"]


def test_a_samples_icm_and_unity_gain_loop_figures_against_their_own_benches(kit, spec, fda,
                                                                             fda_run, tmp_path):
    """The Monte Carlo reads icm_cm_error from the supply bench's sweep (the icm bench's
    circuit on the supply's grid) and runs the unity-gain loop's sweeps up from the sample's
    own operating point (``.nodeset``). The first sample again, by the icm bench itself (its
    0.025 V grid) and by the follow bench from nothing: the same figures, the icm error at
    most a tenth of the row's 5 mV below the finer grid's (a coarser grid finds no larger
    maximum), the unity-gain loop's to the solver's tolerance."""
    from lithe_tiler import cmloop as CL
    smp = fda_run.info["mc"]["samples"][0]
    seed, fig = int(smp["seed"]), smp["figures"]
    p = MC.mc_point(spec)
    nets = flow.write_netlists(kit, fda, tmp_path / "net")
    variation = spec.benches["mc"]["variation"]
    cl = float(spec.benches["loop_gain"]["cl"])
    icm, = CL.run_icm(kit, fda, nets["sp"], [p], tmp_path / "icm", spec.benches["icm"], cl, 1,
                      variation, seed)
    # (-0.01 mV: the two sweeps reach a shared level by other paths, to the solver's tolerance)
    assert -0.01 <= icm.figure_mV - fig["icm_cm_error"] < 0.5, (icm.figure_mV,
                                                                fig["icm_cm_error"])
    run, = CL.follow_runs(kit, fda, nets["sp"], [p], tmp_path / "follow", spec.benches["follow"],
                          cl, variation, seed, CL.UP_SWEEPS)
    assert "nodeset" not in run.deck
    sim.run_many(kit, [run], 1)
    fo = CL.read_follow_rows(run, p, spec.benches["follow"])
    assert fo["swing_ratio"] == pytest.approx(fig["swing_ratio"], abs=1e-6)
    assert fo["cm_move_mV"] == pytest.approx(fig["swing_cm_move"], abs=0.01)
    with pytest.raises(CL.CmLoopError, match="fresh follow sweeps"):
        CL.follow_runs(kit, fda, nets["sp"], [p], tmp_path / "f2", spec.benches["follow"], cl,
                       variation, seed, CL.FOLLOW_SWEEPS, [("xdut.cm", 1.5)])
