"""The benches' own defaults against the spec file: a bench constant that drifted from the
spec (a tolerance, a step, a corner list) fails here, before any figure is trusted.
(What the sign-off run actually ran is compared in test_signoff.py.)"""
import pytest

from lithe_tiler import gm as G
from lithe_tiler import mc as MC
from lithe_tiler.spec import load_spec


@pytest.fixture(scope="module")
def spec():
    return load_spec()


def test_gm_bench_defaults_are_the_specs(spec):
    gm = spec.benches["gm"]
    pvt = spec.corner_sets["pvt30"]
    assert not hasattr(G, "ONE_PAIR_LIMIT") and not hasattr(G, "AC_DC_TOL")   # the spec's only
    assert tuple(G.CORNERS) == tuple(pvt["mos"])
    assert tuple(G.VDDS) == tuple(pvt["vdd"])
    assert tuple(G.TEMPS) == tuple(float(t) for t in pvt["temp"])
    import inspect
    assert inspect.signature(G.run_gm).parameters["step"].default == gm["vcm_step"]


def test_mc_bench_defaults_are_the_specs(spec):
    mc = spec.benches["mc"]
    assert MC.MC_STEP == mc["vcm_step"]
    assert mc["n_ci"] == 40 and mc["vdd"] == 3.0            # the requirement: 40 runs at 3.0 V in CI
    assert mc["mos"] in spec.corner_sets["pvt30"]["mos"]


def test_postlayout_points_pair_every_corner_with_an_rc_corner(spec):
    pts = spec.points("postlayout")
    assert {(p["mos"], p["vdd"]) for p in pts} >= {("tt", 3.3), ("ss", 3.0)}
    assert all(p["rc"] == "typ" for p in pts)              # Magic extracts one RC corner
    pvt = [{k: p[k] for k in ("mos", "vdd", "temp")} for p in spec.points("pvt30")]
    for p in pts:                                          # each is also a schematic point
        assert {k: p[k] for k in ("mos", "vdd", "temp")} in pvt
