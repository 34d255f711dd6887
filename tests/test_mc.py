"""Mismatch Monte Carlo of the input stage: 40 fixed-seed runs at 3.0 V, tt, 27 C.

Same seed gives the same bytes (whatever the worker count), another seed other numbers;
every run stays under the gm row; the offset is a plausible mismatch offset (V). The
yield verdict is :func:`lithe_tiler.flow.mc_gate`, the function the sign-off calls: with
the spec's run count (``benches.mc.n_ci``) it passes at exactly ``benches.mc.yield_min``
and fails one run under it; a run exactly at the gm row's limit (%) counts as inside, one
just past it (or NaN) as outside. A missing kit fails with `nokit`.
"""
import math
from pathlib import Path

import numpy as np
import pytest

from lithe_tiler import flow
from lithe_tiler import gm as G
from lithe_tiler import mc as MC
from lithe_tiler.design import load_design
from lithe_tiler.kit import load_kit
from lithe_tiler.spec import load_spec

BUILD = Path(__file__).resolve().parents[1] / "build" / "tests" / "mc"
ROW_LIMIT = load_spec().rows["gm_variation"].limit / 100     # the spec's row, as a fraction
N = 40
SEED = 1


@pytest.fixture(scope="module")
def kit():
    return load_kit()        # a missing kit fails here: "nokit: ihp-sg13g2 (...)"


@pytest.fixture(scope="module")
def cell(kit):
    return G.write_cell(load_design(kit, "input_stage"), BUILD / "cell.sp")


@pytest.fixture(scope="module")
def forty(kit, cell):
    return MC.run_mc(kit, cell, n=N, seed=SEED, vdd=3.0, corner="tt", temp=27,
                     run_dir=BUILD / "seed1", workers=2)


def test_forty_runs_under_the_gm_row(spec, forty):
    assert forty.n == N and forty.variation.shape == (N,) and forty.offset.shape == (N,)
    g = flow.mc_gate(spec, [100.0 * v for v in forty.variation],
                     [1e3 * float(v) for v in forty.offset])
    assert g.name == "mc_yield_gm_variation" and g.ok is True, g.detail
    assert g.data["yield"] == 1.0 and g.data["n"] == N and f"yield {N}/{N}" in g.detail
    assert float(np.max(forty.variation)) <= 0.08
    assert forty.gm_tot.shape == (N, len(forty.vcm)) and forty.vcm[-1] == 3.0
    assert np.all(forty.gm_tot > 0)


def test_mismatch_really_varies_the_circuit(forty):
    sigma = float(np.std(forty.offset))
    assert 20e-6 < sigma < 5e-3                   # V: a mismatch offset, not zero, not broken
    assert abs(float(np.mean(forty.offset))) < 3 * sigma
    assert len(set(forty.offset.tolist())) == N   # every run its own draw
    assert np.std(forty.variation) > 0


def test_config_records_the_mismatch_section(forty):
    c = forty.config
    assert (c["lib"], c["section"]) == ("cornerMOShv.lib", "mos_tt_mismatch")
    assert (c["vdd"], c["temp"], c["step"], c["vcm_offset"]) == (3.0, 27.0, 0.05, 1.5)


def test_same_seed_same_bytes_other_workers(kit, cell, forty):
    again = MC.run_mc(kit, cell, n=8, seed=SEED, vdd=3.0, corner="tt", temp=27,
                      run_dir=BUILD / "seed1_again", workers=1)
    assert again.seeds.tolist() == forty.seeds[:8].tolist()
    assert again.variation.tobytes() == forty.variation[:8].tobytes()
    assert again.offset.tobytes() == forty.offset[:8].tobytes()


def test_other_seed_other_numbers(kit, cell, forty):
    other = MC.run_mc(kit, cell, n=8, seed=SEED + 1, vdd=3.0, corner="tt", temp=27,
                      run_dir=BUILD / "seed2", workers=2)
    assert not set(other.seeds.tolist()) & set(forty.seeds.tolist())
    assert not np.allclose(other.offset, forty.offset[:8])
    assert not np.allclose(other.variation, forty.variation[:8])


def test_mc_gm_matches_the_ac_sweep_in_the_mean(forty, kit, cell):
    """The DC-difference gm of the MC bench against the AC gm bench (no mismatch)."""
    (r,) = G.run_gm(kit, cell, corners=["tt"], vdds=[3.0], temps=[27], step=0.05,
                    run_root=BUILD / "nominal", workers=1)
    assert np.allclose(np.mean(forty.gm_tot, axis=0), r.gm_tot, rtol=0.02)


def _runs(spec, n_inside, n, outside):
    """``n`` gm variations (%): ``n_inside`` at half the row's limit, the rest ``outside``."""
    lim = spec.rows["gm_variation"].limit
    return [0.5 * lim] * n_inside + [outside] * (n - n_inside)


def _need(spec, n):
    """The fewest runs of ``n`` inside the row that meet ``benches.mc.yield_min``."""
    return math.ceil(float(spec.benches["mc"]["yield_min"]) * n - 1e-9)


@pytest.mark.parametrize("short,ok", [(1, False), (0, True), (-1, True)])
def test_mc_gate_just_under_its_yield(spec, short, ok):
    """With the spec's run count, one run fewer inside the row than ``yield_min`` needs
    fails the gate; exactly enough, or one more, passes."""
    n = int(spec.benches["mc"]["n_ci"])
    k = _need(spec, n) - short
    lim = spec.rows["gm_variation"].limit
    g = flow.mc_gate(spec, _runs(spec, k, n, 1.01 * lim), [0.0] * n)
    assert g.ok is ok, g.detail
    assert g.data["yield"] == pytest.approx(k / n) and g.data["n"] == n
    assert f"yield {k}/{n} = {100 * k / n:.1f} %" in g.detail
    assert f"(min {100 * float(spec.benches['mc']['yield_min']):.0f} %)" in g.detail


@pytest.mark.parametrize("factor,ok", [(1.0, True), (0.999, True), (1.001, False),
                                       (float("nan"), False)])
def test_mc_gate_counts_a_run_at_the_row_limit_as_inside(spec, factor, ok):
    """One run more outside the row than ``yield_min`` allows: at the row's limit (or
    just under) those runs count as inside and the gate passes; just past it, or NaN,
    they count as outside and it fails."""
    n = int(spec.benches["mc"]["n_ci"])
    lim = spec.rows["gm_variation"].limit
    k = _need(spec, n) - 1
    g = flow.mc_gate(spec, _runs(spec, k, n, factor * lim), [0.0] * n)
    assert g.ok is ok, g.detail
    assert g.data["yield"] == pytest.approx(1.0 if ok else k / n)


def test_sample_seeds_are_fixed_and_distinct():
    a = MC.sample_seeds(7, 40)
    assert a.tolist() == MC.sample_seeds(7, 40).tolist()
    assert len(set(a.tolist())) == 40 and a.min() >= 1 and a.max() < MC.SEED_MAX
    assert MC.sample_seeds(7, 5).tolist() == a[:5].tolist()
