"""The kit layer: corners, rules read from the kit's own table, and `nokit` for a kit that
is unknown or not installed."""
import json

import pytest

from fakekit import nokit
from lithe_tiler import kit as K


def test_unknown_kit_says_nokit_and_names_it():
    with pytest.raises(K.NoKit, match=r"^nokit: nokit "):
        K.load_kit("nokit")


def test_absent_kit_says_nokit_and_names_it(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(K.NoKit, match=r"^nokit: ihp-sg13g2 .*not installed"):
        K.load_kit("ihp-sg13g2")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(K.NoKit, match=r"^nokit: ihp-sg13g2 .*PDK_ROOT"):
        K.load_kit("ihp-sg13g2")


def test_half_installed_kit_says_nokit(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(K.NoKit, match=r"^nokit: ihp-sg13g2 .*missing"):
        K.load_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def kit():
    return K.load_kit("ihp-sg13g2")      # a missing kit fails here with `nokit: ihp-sg13g2`


def test_rules_are_the_kits_own(kit):
    table = json.loads((kit.root / "libs.tech/klayout/tech/drc/rule_decks/"
                        "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert kit.rule("M1.b") == table["M1_b"] == 0.18
    assert kit.rule("Cnt.a") == 0.16 and kit.rule("TGO.f") == 0.86
    with pytest.raises(KeyError, match="M9.z"):
        kit.rule("M9.z")


def test_layers_from_stream_map(kit):
    assert kit.layers["Metal1"] == (8, 0) and kit.layers["Metal1.pin"] == (8, 2)
    assert kit.layers["Activ"] == (1, 0) and kit.layers["GatPoly"] == (5, 0)


def test_corner_table_maps_to_kit_sections(kit):
    for c in ("tt", "ss", "ff", "sf", "fs"):
        lib = (kit.models_dir / kit.corner(c).lib).read_text()
        assert kit.corner(c).lib == "cornerMOShv.lib"
        assert f".LIB mos_{c}\n" in lib and f".LIB mos_{c}_mismatch\n" in lib
        assert kit.corner(c, mismatch=True).section == f"mos_{c}_mismatch"
    for name, sets in (("cornerRES.lib", kit.res_corners), ("cornerCAP.lib", kit.cap_corners)):
        text = (kit.models_dir / name).read_text()
        for c in sets.values():
            assert f".LIB {c.section}\n" in text
    with pytest.raises(KeyError):
        kit.corner("xx")


def test_device_limits_and_env(kit, tmp_path):
    assert kit.devices["nmos"].model == "sg13_hv_nmos" and kit.devices["nmos"].l_min == 0.45
    assert kit.devices["pmos"].model == "sg13_hv_pmos" and kit.devices["pmos"].l_min == 0.40
    assert kit.env()["PDK"] == "ihp-sg13g2"
    d = kit.prepare_run_dir(tmp_path / "r")
    text = (d / ".spiceinit").read_text()
    assert "psp103.osdi" in text and text.rstrip().endswith("set num_threads=1")
    for p in (kit.magicrc, kit.drc_script, kit.lvs_script, kit.netgen_setup):
        assert p.exists(), p


def test_a_kit_without_files_says_nokit():
    f = nokit()
    assert f.rule("M1.b") == 0.18
    for path in ("magicrc", "spiceinit", "drc_script", "lvs_script", "netgen_setup"):
        with pytest.raises(K.NoKit, match=r"^nokit: nokit \(the kit has no files\)$"):
            getattr(f, path)


def test_a_mos_subckt_without_its_compact_model_instance_says_nokit(tmp_path):
    """The OSDI instance and model names are read from the kit's HV MOS subckt: a subckt
    that is missing, or holds no N line, stops with ``nokit`` naming the kit and the model."""
    models = tmp_path / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    k = nokit()
    k.root = tmp_path
    (models / "sg13g2_moshv_mod.lib").write_text(
        ".subckt sg13_hv_nmos d g s b w=1u l=1u\nR1 d s 1k\n.ends\n")
    for read in (k.mos_inner_instance, k.mos_inner_model):
        with pytest.raises(K.NoKit, match=r"^nokit: nokit .*subckt sg13_hv_nmos holds no OSDI"):
            read("nmos")
        with pytest.raises(K.NoKit, match=r"^nokit: nokit .*no subckt sg13_hv_pmos"):
            read("pmos")
    (models / "sg13g2_moshv_mod.lib").write_text(
        ".subckt sg13_hv_nmos d g s b w=1u l=1u\n"
        "Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp w=w l=l\n.ends\n")
    assert k.mos_inner_instance("nmos") == "nsg13_hv_nmos"
    assert k.mos_inner_model("nmos") == "sg13g2_hv_nmos_psp"
