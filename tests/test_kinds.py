"""Device kinds as plug-ins (``lithe_tiler/kinds/``): the registry finds every kind module by
its file, the kit's device table is read from them, and a new kind is one new file (shown
on a copy of the source tree, in a child process). Each kind's netlist lines, and the LVS
netlist's tied-off dummies of every kind."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from lithe_tiler.design import load_design
from lithe_tiler.kinds.base import kind, kinds
from lithe_tiler.netlist import DUMMY_PREFIX, drop_shorted_devices

ROOT = Path(__file__).resolve().parent.parent

TOY = '''"""A kind for the test: a two-terminal device of another kit's model."""
from .base import Device, Kind, PassiveKind

KITS = {"ihp-sg13g2": {"devices": {"toy": Device("toy", "toy_model", l_min=1.0,
                                                 w_finger_min=1.0, w_finger_max=2.0,
                                                 v_max=1.0, pins=("p", "n"))}}}


class ToyKind(PassiveKind, Kind):
    names = ("toy",)
    order = 9
    kits = KITS


KIND = ToyKind()
'''


def test_every_kind_module_is_found_in_kit_order(kit):
    assert list(kinds()) == ["nmos", "pmos", "cap", "res"]
    assert list(kit.devices) == ["nmos", "pmos", "cap", "res"]
    assert {k: kit.devices[k].model for k in kit.devices} == {
        "nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos", "cap": "cap_cmim", "res": "rppd"}
    assert kind("nmos") is kind("pmos") and kind("res") is not kind("cap")


def test_a_new_kind_is_one_new_file(tmp_path):
    """A copy of the package with one more file in ``kinds/``: the registry, the kit's
    device table and the design loader's known kinds hold it, with no other edit."""
    shutil.copytree(ROOT / "lithe_tiler", tmp_path / "lithe_tiler",
                    ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "lithe_tiler" / "kinds" / "toy.py").write_text(TOY)
    code = ("import json; from lithe_tiler.kinds.base import kinds; "
            "from lithe_tiler.kit import load_kit; k = load_kit(); "
            "print(json.dumps([list(kinds()), list(k.devices), k.devices['toy'].model]))")
    p = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, capture_output=True,
                       text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert p.returncode == 0, p.stderr
    got = json.loads(p.stdout.strip().splitlines()[-1])
    assert got == [["nmos", "pmos", "cap", "res", "toy"], ["nmos", "pmos", "cap", "res", "toy"],
                   "toy_model"]


def test_each_kinds_lines_in_both_styles(kit):
    d = load_design(kit, ROOT / "tests" / "cases" / "rc_cell.yaml")
    m, r, c = d.devices["M1"], d.devices["R1"], d.devices["C1"]
    assert kind("nmos").lines(m, "x") == ["XM1_0 a a vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1"]
    assert kind("nmos").lines(m, "element") == ["MM1_0 a a vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1"]
    assert kind("res").lines(r, "x") == ["XR1_0 a r1_s1 vss rppd w=1u l=5u b=0 m=1",
                                         "XR1_1 r1_s1 b vss rppd w=1u l=5u b=0 m=1"]
    assert kind("res").lines(r, "element") == ["RR1_0 a r1_s1 vss rppd w=1u l=5u m=1 b=0",
                                               "RR1_1 r1_s1 b vss rppd w=1u l=5u m=1 b=0"]
    assert kind("cap").lines(c, "element") == ["CC1_0 b vss cap_cmim w=10u l=10u m=1",
                                               "CC1_1 b vss cap_cmim w=10u l=10u m=1"]


def test_tied_off_dummies_of_every_kind_leave_the_lvs_netlist():
    text = ("* t\n.subckt t a b vss\n"
            "M1 vss vss vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1\n"
            "R1 vss vss vss rppd w=1u l=2u m=1 b=0\n"
            "C1 vss vss cap_cmim w=2u l=2u m=1\n"
            "R2 a vss vss rppd w=1u l=2u m=1 b=0\n"
            "C2 a vss cap_cmim w=2u l=2u m=1\n.ends t\n")
    out, n = drop_shorted_devices(text)
    assert n == 3
    kept = [ln.split()[0] for ln in out.splitlines() if ln[:1] in "MRC"]
    assert kept == ["R2", "C2"]
    assert sum(ln.startswith(DUMMY_PREFIX) for ln in out.splitlines()) == 3
    assert "every terminal on one net" in out
