"""Mismatch Monte Carlo of the input stage: 40 fixed-seed runs at 3.0 V, tt, 27 C.

Same seed gives the same bytes (whatever the worker count), another seed other numbers;
every run stays under the gm row; the offset is a plausible mismatch offset. A missing
kit fails with `nokit`.
"""
from pathlib import Path

import numpy as np
import pytest

from lithe_tiler import gm as G
from lithe_tiler import mc as MC
from lithe_tiler.design import load_design
from lithe_tiler.kit import load_kit

BUILD = Path(__file__).resolve().parents[1] / "build" / "tests" / "mc"
ROW_LIMIT = 0.15
N = 40
SEED = 1


@pytest.fixture(scope="module")
def kit():
    return load_kit()        # a missing kit fails here: "nokit: ihp-sg13g2 (...)"


@pytest.fixture(scope="module")
def cell(kit):
    return G.write_cell(load_design(kit), BUILD / "cell.sp")


@pytest.fixture(scope="module")
def forty(kit, cell):
    return MC.run_mc(kit, cell, n=N, seed=SEED, vdd=3.0, corner="tt", temp=27,
                     run_dir=BUILD / "seed1", workers=2)


def test_forty_runs_under_the_gm_row(forty):
    assert forty.n == N and forty.variation.shape == (N,) and forty.offset.shape == (N,)
    assert MC.yield_of(forty.variation, ROW_LIMIT) == 1.0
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


def test_yield_counts_the_limit_itself():
    assert MC.yield_of([0.149, 0.15, 0.151], 0.15) == pytest.approx(2 / 3)
    assert MC.yield_of([0.1, float("nan")], 0.15) == 0.5


def test_sample_seeds_are_fixed_and_distinct():
    a = MC.sample_seeds(7, 40)
    assert a.tolist() == MC.sample_seeds(7, 40).tolist()
    assert len(set(a.tolist())) == 40 and a.min() >= 1 and a.max() < MC.SEED_MAX
    assert MC.sample_seeds(7, 5).tolist() == a[:5].tolist()
