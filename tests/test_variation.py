"""How a bench loads the models of one point: the corner alone, with local mismatch, or
with global and local variation together (a section the project makes from the kit's own
`_stat` and `_mismatch` sections), and the Monte Carlo draw lines a seeded bench adds."""
import re

import pytest

from lithe_tiler import amp as A
from lithe_tiler import sim
from lithe_tiler.kit import load_kit


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def _incs(text):
    return [m.group(1).rsplit("/", 1)[-1] for m in re.finditer(r"^\.include (\S+)", text, re.M)]


def test_corner_and_local_load_the_kits_sections(kit):
    plain = kit.model_block("ss", "wcs", "wcs").splitlines()
    assert [ln.split()[-1] for ln in plain] == ["mos_ss", "res_wcs", "cap_wcs"]
    local = kit.model_block("ff", "bcs", "bcs", "local").splitlines()
    assert [ln.split()[-1] for ln in local] == ["mos_ff_mismatch", "res_bcs_mismatch",
                                                "cap_bcs_mismatch"]


def test_global_plus_local_is_the_stat_section_with_the_mismatch_models(kit):
    text = kit.model_block("tt", "typ", "typ", "global+local")
    assert not re.search(r"^\.lib ", text, re.M)
    # the statistics files draw the process parameters; the models are the mismatch ones
    assert _incs(text) == [
        "sg13g2_moshv_stat.lib", "sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib",
        "sg13g2_svaricaphv_mod_mismatch.lib",
        "resistors_stat.lib", "resistors_mod_mismatch.lib",
        "capacitors_stat.lib", "capacitors_mod_mismatch.lib"]
    # the `_norm` parameters the statistics files centre their draws on come from `_stat`
    assert re.search(r"^\.param sg13g2_hv_nmos_vfbo_norm\s*=\s*1\.0\b", text, re.M)
    assert re.search(r"^\.param rsh_rppd_norm\s*=\s*260", text, re.M)
    assert re.search(r"^\.param cap_carea_norm\s*=\s*1\.5E-15", text, re.M)
    # none of the plain model files (which would drop the local draws)
    assert not {"sg13g2_moshv_mod.lib", "resistors_mod.lib", "capacitors_mod.lib"} & set(_incs(text))


def test_global_variation_exists_for_the_typical_corners_only(kit):
    with pytest.raises(KeyError, match="mos_ss_stat"):
        kit.model_block("ss", "typ", "typ", "global+local")
    with pytest.raises(ValueError, match="variation"):
        kit.model_block("tt", "typ", "typ", "global")


def _deck(kit, **kw):
    ctx = A.point_ctx(kit, {"mos": "tt", "vdd": 3.0, "temp": 27.0, "res": "typ", "cap": "typ"},
                      {"ibias": 2.5e-6}, **kw)
    return sim.render_bench("loop_gain", netlist="cell.sp", cell="fda_probe", ports=["vdd"],
                            conn={}, cl=5e-12, fstart=1e-3, fstop=1e9, ppd=50, **ctx)


def test_a_seeded_bench_draws_its_sample_first(kit):
    plain = _deck(kit)
    assert "setseed" not in plain and "mc_source" not in plain
    seeded = _deck(kit, variation="global+local", seed=1234)
    ctrl = seeded.split(".control\n", 1)[1].splitlines()
    assert ctrl[:2] == ["setseed 1234", "mc_source"]
    assert _deck(kit, variation="global+local", seed=1234) == seeded
    assert _deck(kit, variation="global+local", seed=1235) != seeded


def test_a_seed_without_variation_is_refused(kit):
    with pytest.raises(A.AmpError, match="variation"):
        _deck(kit, seed=3)
