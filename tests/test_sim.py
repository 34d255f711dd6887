"""The ngspice runner: run folders, errors that must stop a run, netlist pin parsing,
reading wrdata files. A missing kit fails with `nokit`."""
from pathlib import Path

import numpy as np
import pytest

from lithe_tiler import gm as G
from lithe_tiler import sim
from lithe_tiler.kit import NoKit, fake_kit, load_kit

BUILD = Path(__file__).resolve().parents[1] / "build" / "tests" / "sim"


@pytest.fixture(scope="module")
def kit():
    return load_kit()        # a missing kit fails here: "nokit: ihp-sg13g2 (...)"


def test_missing_kit_says_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NoKit, match=r"^nokit: ihp-sg13g2 "):
        load_kit("ihp-sg13g2")


def test_kit_without_models_says_nokit(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text(".subckt input_stage " + " ".join(G.PINS) + "\n.ends\n")
    with pytest.raises(NoKit, match=r"^nokit: fake "):
        G.run_gm(fake_kit(), cell, corners=["tt"], vdds=[3.0], temps=[27], run_root=tmp_path)


def test_subckt_ports_follow_continuations_and_drop_params(tmp_path):
    p = tmp_path / "x.sp"
    p.write_text("* c\n.subckt inner a b\n.ends\n.subckt top vdd vss inp\n+ inn dn1 w=1u\n"
                 "X1 a b inner\n.ends top\n")
    name, ports = sim.subckt_ports(p)
    assert name == "top" and ports == ["vdd", "vss", "inp", "inn", "dn1"]
    with pytest.raises(ValueError, match=r"lacks pins \['ibias'\]"):
        sim.subckt_ports(p, required=["vdd", "ibias"])
    # an extracted file may put helper subckts after the cell: the cell is the one with the pins
    q = tmp_path / "y.sp"
    q.write_text(".subckt cell vdd vss inp\n.ends\n.subckt helper a b\n.ends\n")
    assert sim.subckt_ports(q, required=["vdd", "inp"]) == ("cell", ["vdd", "vss", "inp"])
    assert sim.subckt_ports(q, name="helper")[0] == "helper"


def test_netlist_with_a_pin_the_bench_does_not_drive_is_refused(kit, tmp_path):
    p = tmp_path / "cell.sp"
    p.write_text(".subckt input_stage " + " ".join(G.PINS) + " sub\n.ends\n")
    with pytest.raises(ValueError, match=r"pins \['sub'\]"):
        G.run_gm(kit, p, corners=["tt"], vdds=[3.0], temps=[27], run_root=tmp_path)


def _deck(body: str) -> str:
    return f"* t\n{body}\n.control\nop\nwrdata out.dat v(a)\necho {sim.END_MARKER}\nquit\n.endc\n.end\n"


def test_good_run_writes_in_its_own_folder_with_spiceinit(kit):
    d = BUILD / "good"
    run = sim.run_one(kit, sim.Run("good", d, _deck("V1 a 0 1.25\nR1 a 0 1k"), ("out.dat",)))
    assert (d / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")
    a = sim.read_wrdata(d / "out.dat", ["va"])
    assert a["va"][0] == pytest.approx(1.25, rel=1e-9)
    assert run.log == d / "good.log"


def test_unknown_model_raises_with_log_tail(kit):
    with pytest.raises(sim.SimError, match=r"(?s)ngspice.*--- log tail ---"):
        sim.run_one(kit, sim.Run("bad", BUILD / "bad", _deck("V1 a 0 1\nX1 a 0 nosuchcell"),
                                 ("out.dat",)))


def test_control_error_raises_even_though_ngspice_exits_0(kit):
    deck = "* t\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = nosuchvec + 1\n" \
           f"echo {sim.END_MARKER}\nquit\n.endc\n.end\n"
    with pytest.raises(sim.SimError, match=r"nosuchvec|no such vector|not available"):
        sim.run_one(kit, sim.Run("ctl", BUILD / "ctl", deck))


def test_missing_output_or_marker_raises(kit):
    with pytest.raises(sim.SimError, match=r"wrote no \['other.dat'\]"):
        sim.run_one(kit, sim.Run("noout", BUILD / "noout", _deck("V1 a 0 1\nR1 a 0 1k"),
                                 ("out.dat", "other.dat")))
    deck = "* t\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(sim.SimError, match=r"stopped before the end"):
        sim.run_one(kit, sim.Run("nomark", BUILD / "nomark", deck))


def test_parallel_runs_raise_the_failure(kit):
    good = sim.Run("g", BUILD / "par_g", _deck("V1 a 0 1\nR1 a 0 1k"), ("out.dat",))
    bad = sim.Run("b", BUILD / "par_b", _deck("V1 a 0 1\nX1 a 0 nosuchcell"), ("out.dat",))
    with pytest.raises(sim.SimError):
        sim.run_many(kit, [good, bad], workers=2)


def test_read_wrdata_checks_the_column_count(tmp_path):
    p = tmp_path / "d.dat"
    np.savetxt(p, np.array([[0.0, 1.0, 2.0], [1.0, 3.0, 4.0]]))
    got = sim.read_wrdata(p, ["a", "b"], scale="x")
    assert list(got["x"]) == [0.0, 1.0] and list(got["b"]) == [2.0, 4.0]
    with pytest.raises(sim.SimError, match="3 columns, bench wrote 4"):
        sim.read_wrdata(p, ["a", "b", "c"])
