"""The ngspice runner: runs go through spicelib's SimRunner (ngspice's own compatibility
mode so `.lib FILE SECTION` works, the kit's PDK in the child, each deck in its own
folder with its own .spiceinit), errors that must stop a run, netlist pin parsing,
reading wrdata files. A missing kit fails with `nokit`."""
import importlib.metadata
import math
from pathlib import Path

import numpy as np
import pytest
from spicelib.sim.run_task import RunTask
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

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
    run = sim.Run("bad", BUILD / "bad", _deck("V1 a 0 1\nX1 a 0 nosuchcell"), ("out.dat",))
    with pytest.raises(sim.SimError, match=r"(?s)ngspice exit 1 .*--- log tail ---.*"
                                           r"unknown subckt"):
        sim.run_one(kit, run)
    assert run.log == BUILD / "bad" / "bad.fail"       # spicelib's rename after a nonzero exit
    assert run.task.retcode == 1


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


# ------------------------------------------------------------------ through spicelib
def _nmos_deck(lib_line: str, extra: str = "") -> str:
    """A diode-connected sg13_hv_nmos (W = L = 1 um) at 1.0 V; writes its current."""
    return (f"* t\n{lib_line}\nV1 d 0 1.0\nX1 d d 0 0 sg13_hv_nmos w=1u l=1u ng=1\n"
            f".control\nop\n{extra}wrdata id.dat -i(V1)\necho {sim.END_MARKER}\nquit\n"
            f".endc\n.end\n")


def test_runs_go_through_spicelib_simrunner(kit):
    assert importlib.metadata.version("spicelib") == "1.6.4"
    d = BUILD / "spicelib"
    run = sim.run_one(kit, sim.Run("sl", d, _deck("V1 a 0 1.25\nR1 a 0 1k"), ("out.dat",)))
    t = run.task
    assert isinstance(t, RunTask) and t.retcode == 0
    assert issubclass(t.simulator, sim.KitNGspice) and issubclass(t.simulator, NGspiceSimulator)
    assert t.simulator._compatibility_mode is None
    assert t.simulator.env["PDK"] == kit.name
    assert t.timeout == math.inf                      # no time limit
    assert t.netlist_file == d / "sl.sp"              # the runner's copy of the rendered deck
    assert (d / "sl.sp").read_text() == (d / "sl.deck").read_text() == run.deck
    with pytest.raises(ValueError, match="no time limit"):
        t.simulator.run(d / "sl.sp", timeout=600.0)


def test_a_batch_is_one_runner_with_parallel_workers(kit):
    runs = [sim.Run(f"p{i}", BUILD / f"batch{i}", _deck(f"V1 a 0 {i + 1}\nR1 a 0 1k"), ("out.dat",))
            for i in range(3)]
    sim.run_many(kit, runs, workers=2)
    assert [r.task.runno for r in runs] == [1, 2, 3]  # one SimRunner numbered them all
    for i, r in enumerate(runs):
        assert sim.read_wrdata(r.run_dir / "out.dat", ["va"])["va"][0] == pytest.approx(i + 1)


def test_lib_file_section_needs_ngspices_own_compatibility_mode(kit, monkeypatch):
    lib, section = sim.model_lib(kit, "tt")
    deck = _nmos_deck(f".lib {lib} {section}")
    run = sim.run_one(kit, sim.Run("lib", BUILD / "lib_ok", deck, ("id.dat",)))
    i_d = sim.read_wrdata(run.run_dir / "id.dat", ["id"])["id"][0]
    assert 5e-6 < i_d < 20e-6                         # 9.9 uA in tt: the section was read
    # spicelib's default mode reads `.lib FILE SECTION` as an include of the file SECTION
    monkeypatch.setattr(sim, "COMPATIBILITY_MODE", "kiltpsa")
    with pytest.raises(sim.SimError, match=f"Could not find include file {section}"):
        sim.run_one(kit, sim.Run("lib", BUILD / "lib_kiltpsa", deck, ("id.dat",)))


def test_each_deck_reads_its_own_spiceinit_with_the_kits_pdk(kit, monkeypatch):
    # this process names another kit; the child must still get the kit's own PDK. The deck
    # names the model library without a path: only the sourcepath that the kit's
    # .spiceinit builds from $PDK_ROOT/$PDK finds it, and only when ngspice runs in the
    # deck's folder. num_threads=1 is set by our copy of .spiceinit alone.
    monkeypatch.setenv("PDK", "nokit")
    extra = "echo pdk=$PDK threads=$num_threads\n"
    runs = [sim.Run("own", BUILD / f"own{i}", _nmos_deck(".lib cornerMOShv.lib mos_tt", extra),
                    ("id.dat",)) for i in range(2)]
    sim.run_many(kit, runs, workers=2)
    for r in runs:
        assert "pdk=ihp-sg13g2 threads=1" in r.log.read_text()
        assert 5e-6 < sim.read_wrdata(r.run_dir / "id.dat", ["id"])["id"][0] < 20e-6
    # the same deck with the kit's environment naming another kit fails, loudly
    env = kit.env()
    monkeypatch.setattr(kit, "env", lambda: dict(env, PDK="nokit"))
    with pytest.raises(sim.SimError, match=r"(?i)osdi|could not find library"):
        sim.run_one(kit, sim.Run("own", BUILD / "own_nokit",
                                 _nmos_deck(".lib cornerMOShv.lib mos_tt", extra), ("id.dat",)))


def test_two_runs_in_one_folder_are_refused(kit):
    runs = [sim.Run(n, BUILD / "shared", _deck("V1 a 0 1\nR1 a 0 1k"), ("out.dat",))
            for n in ("a", "b")]
    with pytest.raises(ValueError, match="one run folder per ngspice run"):
        sim.run_many(kit, runs, workers=2)
    with pytest.raises(ValueError, match="plain file stems"):
        sim.run_one(kit, sim.Run("gm_3.3", BUILD / "dotted", _deck("V1 a 0 1\nR1 a 0 1k")))
