"""The ngspice runner: runs go through spicelib's SimRunner (ngspice's own compatibility
mode so `.lib FILE SECTION` works, the kit's PDK in the child, each deck in its own
folder with its own .spiceinit), errors that must stop a run, netlist pin parsing,
reading wrdata files, the content-keyed run cache. A missing kit fails with `nokit`.
Every test here has its own empty run cache under tmp_path."""
import dataclasses
import hashlib
import importlib.metadata
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from spicelib.sim.run_task import RunTask
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from fakekit import nokit
from lithe_tiler import gm as G
from lithe_tiler import sim
from lithe_tiler.kit import NoKit, load_kit

BUILD = Path(__file__).resolve().parents[1] / "build" / "tests" / "sim"


@pytest.fixture(scope="module")
def kit():
    return load_kit()        # a missing kit fails here: "nokit: ihp-sg13g2 (...)"


@pytest.fixture(autouse=True)
def cache_root(monkeypatch, tmp_path):
    """An empty run cache for each test, under tmp_path, switched on."""
    root = tmp_path / "cache"
    monkeypatch.setattr(sim, "CACHE_ROOT", root)
    monkeypatch.delenv(sim.NO_CACHE_ENV, raising=False)
    return root


@pytest.fixture
def starts(monkeypatch):
    """Names of the decks handed to a SimRunner (one per ngspice start), in order."""
    started = []

    class Counting(sim.SimRunner):
        def run(self, netlist, **kw):
            started.append(Path(netlist).name)
            return super().run(netlist, **kw)

    monkeypatch.setattr(sim, "SimRunner", Counting)
    return started


def test_missing_kit_says_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NoKit, match=r"^nokit: ihp-sg13g2 "):
        load_kit("ihp-sg13g2")


def test_kit_without_models_says_nokit(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text(".subckt input_stage " + " ".join(G.PINS) + "\n.ends\n")
    with pytest.raises(NoKit, match=r"^nokit: nokit "):
        G.run_gm(nokit(), cell, corners=["tt"], vdds=[3.0], temps=[27], run_root=tmp_path)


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


# ------------------------------------------------------------------ run cache
def _entries(root: Path) -> list:
    """Every name in the cache root (entries and any temporary folder), sorted."""
    return sorted(p.name for p in root.iterdir()) if root.exists() else []


def _va(run) -> float:
    return float(sim.read_wrdata(Path(run.run_dir) / "out.dat", ["va"])["va"][0])


def test_a_repeated_run_is_served_from_the_cache_byte_for_byte(kit, cache_root, starts, tmp_path):
    deck = _deck("V1 a 0 1.25\nR1 a 0 1k")
    first = sim.run_one(kit, sim.Run("c1", tmp_path / "a", deck, ("out.dat",)))
    assert first.cached is False and starts == ["c1.deck"]
    assert len(first.cache_key) == 64 and _entries(cache_root) == [first.cache_key]
    # the same inputs under another name and folder; stale files there are cleared first
    b = tmp_path / "b"
    b.mkdir()
    (b / "c2.fail").write_text("stale\n")
    (b / "out.dat").write_text("0 9.99\n")
    second = sim.run_one(kit, sim.Run("c2", b, deck, ("out.dat",)))
    assert second.cached is True and second.task is None and starts == ["c1.deck"]
    assert second.cache_key == first.cache_key
    assert (b / "out.dat").read_bytes() == (tmp_path / "a" / "out.dat").read_bytes()
    assert second.log == b / "c2.log"
    assert second.log.read_bytes() == first.log.read_bytes()
    assert not (b / "c2.fail").exists() and not (b / "c2.sp").exists()
    assert _va(second) == pytest.approx(1.25, rel=1e-9)
    # a batch mixing a hit and a miss: one ngspice start, results in input order
    hit = sim.Run("c3", tmp_path / "c", deck, ("out.dat",))
    miss = sim.Run("c4", tmp_path / "d", _deck("V1 a 0 2.5\nR1 a 0 1k"), ("out.dat",))
    assert sim.run_many(kit, [hit, miss], workers=2) == [hit, miss]
    assert [hit.cached, miss.cached] == [True, False] and starts == ["c1.deck", "c4.deck"]
    assert [_va(hit), _va(miss)] == pytest.approx([1.25, 2.5], rel=1e-9)


def test_one_byte_more_in_deck_netlist_or_outputs_misses(kit, starts, tmp_path):
    net = tmp_path / "load_a.sp"
    net.write_text("* a\n.subckt rload p n\nR1 p n 1k\n.ends\n")
    body = "V1 a 0 1.25\n.include cell.sp\nX1 a 0 rload"
    deck = "* t\n" + body + "\n.control\nop\nwrdata out.dat v(a)\nwrdata out2.dat v(a)\n" \
           f"echo {sim.END_MARKER}\nquit\n.endc\n.end\n"
    outs = ("out.dat", "out2.dat")
    n = iter(range(100))

    def go(deck=deck, outputs=outs, netlist=net):
        i = next(n)
        run = sim.Run(f"k{i}", tmp_path / f"k{i}", deck, outputs, netlist=netlist)
        return sim.run_one(kit, run)

    base = go()
    assert base.cached is False and len(starts) == 1
    assert go().cached is True and len(starts) == 1                  # identical: served
    assert go(outputs=("out2.dat", "out.dat")).cached is True         # the names are sorted
    deck1 = deck.replace("* t\n", "* u\n", 1)                        # one byte of the deck
    assert len(deck1) == len(deck) and deck1 != deck
    other = go(deck=deck1)
    assert other.cached is False and other.cache_key != base.cache_key and len(starts) == 2
    net1 = tmp_path / "load_b.sp"                                     # one byte of the netlist
    net1.write_bytes(net.read_bytes().replace(b"* a", b"* b"))
    assert go(netlist=net1).cached is False and len(starts) == 3
    assert go(outputs=("out.dat",)).cached is False and len(starts) == 4   # one output fewer
    assert go(deck=deck1).cached is True and len(starts) == 4         # each miss was stored


def test_spiceinit_ngspice_build_kit_models_and_environment_enter_the_key(kit, monkeypatch,
                                                                          starts, tmp_path):
    deck = _deck("V1 a 0 1.25\nR1 a 0 1k")
    n = iter(range(100))

    def go():
        i = next(n)
        return sim.run_one(kit, sim.Run(f"e{i}", tmp_path / f"e{i}", deck, ("out.dat",)))

    base = go()
    keys = {base.cache_key}
    # an unrelated variable of the child's environment does not enter the key
    env = kit.env()
    monkeypatch.setattr(kit, "env", lambda: dict(env, LITHE_UNRELATED="1"))
    assert go().cached is True and len(starts) == 1
    # one ngspice variable more in the child's environment
    monkeypatch.setattr(kit, "env", lambda: dict(env, NGSPICE_LITHE_PROBE="1"))
    r = go()
    assert r.cached is False and r.cache_key not in keys and len(starts) == 2
    keys.add(r.cache_key)
    monkeypatch.setattr(kit, "env", lambda: env)
    # one comment line more in the run folder's .spiceinit
    prepare = kit.prepare_run_dir

    def prepare_more(run_dir):
        d = prepare(run_dir)
        (d / ".spiceinit").write_text((d / ".spiceinit").read_text() + "*\n")
        return d

    monkeypatch.setattr(kit, "prepare_run_dir", prepare_more)
    r = go()
    assert r.cached is False and r.cache_key not in keys and len(starts) == 3
    keys.add(r.cache_key)
    monkeypatch.setattr(kit, "prepare_run_dir", prepare)
    # another ngspice build, other kit models
    real_id = sim.ngspice_identity
    monkeypatch.setattr(sim, "ngspice_identity", lambda exe: real_id(exe) + "\nrebuilt")
    r = go()
    assert r.cached is False and r.cache_key not in keys and len(starts) == 4
    keys.add(r.cache_key)
    monkeypatch.setattr(sim, "ngspice_identity", real_id)
    real_kit = sim.kit_digest(kit)
    monkeypatch.setattr(sim, "kit_digest", lambda k: hashlib.sha256(real_kit.encode()).hexdigest())
    r = go()
    assert r.cached is False and r.cache_key not in keys and len(starts) == 5
    monkeypatch.setattr(sim, "kit_digest", lambda k: real_kit)
    assert go().cached is True and len(starts) == 5                   # all back: served


def test_cache_off_by_argument_or_environment_simulates_again(kit, monkeypatch, cache_root,
                                                              starts, tmp_path):
    deck = _deck("V1 a 0 1.25\nR1 a 0 1k")
    n = iter(range(100))

    def go(deck=deck, **kw):
        i = next(n)
        return sim.run_one(kit, sim.Run(f"o{i}", tmp_path / f"o{i}", deck, ("out.dat",)), **kw)

    base = go()
    assert _entries(cache_root) == [base.cache_key]
    r = go(cache=False)
    assert r.cached is False and r.cache_key is None and len(starts) == 2
    assert _va(r) == pytest.approx(1.25, rel=1e-9)
    go(deck=_deck("V1 a 0 1.5\nR1 a 0 1k"), cache=False)             # nothing written either
    assert _entries(cache_root) == [base.cache_key] and len(starts) == 3
    monkeypatch.setenv(sim.NO_CACHE_ENV, "1")
    assert go().cached is False and len(starts) == 4
    go(deck=_deck("V1 a 0 1.75\nR1 a 0 1k"))
    assert _entries(cache_root) == [base.cache_key] and len(starts) == 5
    monkeypatch.setenv(sim.NO_CACHE_ENV, "0")                          # "0" leaves it on
    assert go().cached is True and len(starts) == 5
    for value, on in (("", True), ("0", True), ("1", False), ("yes", False)):
        monkeypatch.setenv(sim.NO_CACHE_ENV, value)
        assert sim.cache_enabled(True) is on and sim.cache_enabled(False) is False


def test_a_failing_run_is_never_cached(kit, cache_root, starts, tmp_path):
    deck = "* t\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = nosuchvec + 1\n" \
           f"echo {sim.END_MARKER}\nquit\n.endc\n.end\n"
    for i in range(2):                                   # the second try is simulated too
        with pytest.raises(sim.SimError, match=r"nosuchvec|no such vector|not available"):
            sim.run_one(kit, sim.Run(f"f{i}", tmp_path / f"f{i}", deck))
        assert _entries(cache_root) == [] and len(starts) == i + 1
    # exit 0 with the end marker, but a promised output missing
    for i in range(2):
        with pytest.raises(sim.SimError, match=r"wrote no \['other.dat'\]"):
            sim.run_one(kit, sim.Run(f"m{i}", tmp_path / f"m{i}", _deck("V1 a 0 1\nR1 a 0 1k"),
                                     ("out.dat", "other.dat")))
        assert _entries(cache_root) == [] and len(starts) == 3 + i
    # in a batch the accepted run is stored, the failing one is not
    good = sim.Run("g", tmp_path / "g", _deck("V1 a 0 1\nR1 a 0 1k"), ("out.dat",))
    bad = sim.Run("b", tmp_path / "b", _deck("V1 a 0 1\nX1 a 0 nosuchcell"), ("out.dat",))
    with pytest.raises(sim.SimError, match="unknown subckt"):
        sim.run_many(kit, [good, bad], workers=2)
    assert _entries(cache_root) == [good.cache_key] and bad.cache_key != good.cache_key


def test_a_corrupted_entry_is_simulated_again_and_repaired(kit, cache_root, starts, tmp_path):
    deck = _deck("V1 a 0 1.25\nR1 a 0 1k")
    n = iter(range(100))

    def go():
        i = next(n)
        return sim.run_one(kit, sim.Run(f"x{i}", tmp_path / f"x{i}", deck, ("out.dat",)))

    base = go()
    entry = cache_root / base.cache_key
    good = (entry / "out" / "out.dat").read_bytes()
    assert good == (tmp_path / "x0" / "out.dat").read_bytes()

    def repaired():
        manifest = json.loads((entry / sim.CACHE_MANIFEST).read_text())
        return ((entry / "out" / "out.dat").read_bytes() == good
                and manifest["files"]["out/out.dat"] == hashlib.sha256(good).hexdigest())

    (entry / "out" / "out.dat").unlink()                             # an output missing
    r = go()
    assert r.cached is False and len(starts) == 2 and _va(r) == pytest.approx(1.25, rel=1e-9)
    assert repaired() and _entries(cache_root) == [base.cache_key]
    assert go().cached is True and len(starts) == 2
    bad = bytearray(good)                                            # one byte of an output
    bad[-2] = ord("0") if bad[-2] != ord("0") else ord("1")
    (entry / "out" / "out.dat").write_bytes(bytes(bad))
    assert go().cached is False and len(starts) == 3 and repaired()
    (entry / sim.CACHE_MANIFEST).unlink()                            # no manifest
    assert go().cached is False and len(starts) == 4 and repaired()
    # a log the acceptance rules now refuse, its manifest matching: not served
    log = entry / sim.CACHE_LOG
    log.write_text(log.read_text() + "Error: planted\n")
    manifest = json.loads((entry / sim.CACHE_MANIFEST).read_text())
    manifest["files"][sim.CACHE_LOG] = hashlib.sha256(log.read_bytes()).hexdigest()
    (entry / sim.CACHE_MANIFEST).write_text(json.dumps(manifest))
    assert go().cached is False and len(starts) == 5
    assert "planted" not in log.read_text() and go().cached is True and len(starts) == 5


def test_a_cache_entry_is_written_whole_or_not_at_all(kit, monkeypatch, cache_root, starts,
                                                      tmp_path):
    deck = _deck("V1 a 0 1.25\nR1 a 0 1k")
    real = sim._entry_files
    with monkeypatch.context() as m:                 # the copy breaks after the first files
        m.setattr(sim, "_entry_files",
                  lambda run: dict(real(run), **{"out/zz.dat": Path(run.run_dir) / "zz.dat"}))
        with pytest.raises(FileNotFoundError, match="zz.dat"):
            sim.run_one(kit, sim.Run("w0", tmp_path / "w0", deck, ("out.dat",)))
    assert _entries(cache_root) == []                # no entry, no temporary folder
    r = sim.run_one(kit, sim.Run("w1", tmp_path / "w1", deck, ("out.dat",)))
    assert r.cached is False and len(starts) == 2 and _entries(cache_root) == [r.cache_key]
    assert sorted(p.relative_to(cache_root / r.cache_key).as_posix()
                  for p in (cache_root / r.cache_key).rglob("*") if p.is_file()) == \
        [sim.CACHE_MANIFEST, sim.CACHE_LOG, "out/out.dat"]
    assert sim.run_one(kit, sim.Run("w2", tmp_path / "w2", deck, ("out.dat",))).cached is True


def test_output_names_must_stay_in_the_run_folder(kit, tmp_path):
    deck = _deck("V1 a 0 1\nR1 a 0 1k")
    with pytest.raises(ValueError, match=r"relative paths inside the run folder: \['../out.dat'\]"):
        sim.run_one(kit, sim.Run("up", tmp_path / "up", deck, ("../out.dat",)))
    assert sim.run_one(kit, sim.Run("in", tmp_path / "in", deck, ("out.dat",))).cached is False


def _mini_kit(kit, root: Path):
    """A copy of the kit's ngspice inputs at ``root/<kit name>``, one small file each."""
    top = root / kit.name
    ng = top / "libs.tech" / "ngspice"
    (ng / "models" / "sub").mkdir(parents=True)
    (ng / "osdi").mkdir()
    shutil.copyfile(kit.spiceinit, ng / ".spiceinit")
    (ng / "models" / "cornerMOShv.lib").write_text("* corner\n")
    (ng / "models" / "sub" / "card.lib").write_text(".param a=1\n")
    for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        (ng / "osdi" / f).write_bytes(b"\x7fELF" + f.encode())
    for lib in ("sg13g2_stdcell", "sg13g2_io"):
        (top / "libs.ref" / lib / "spice").mkdir(parents=True)
        (top / "libs.ref" / lib / "spice" / f"{lib}.spice").write_text(f"* {lib}\n")
    (ng / "readme.txt").write_text("not read by ngspice\n")
    return dataclasses.replace(kit, root=top)


def test_kit_digest_covers_each_model_and_osdi_file_once_per_process(kit, monkeypatch, tmp_path):
    assert kit.models_dir in sim.kit_model_inputs(kit)
    assert kit.psp_osdi in sim.kit_model_inputs(kit)
    mini = _mini_kit(kit, tmp_path)
    ng = mini.root / "libs.tech" / "ngspice"
    d0 = sim._digest_kit(mini)
    assert len(d0) == 64 and sim._digest_kit(mini) == d0

    def changed(path: Path) -> str:                  # one byte changed, digest, restored
        data = path.read_bytes()
        path.write_bytes(data[:-1] + bytes([data[-1] ^ 1]))
        d = sim._digest_kit(mini)
        path.write_bytes(data)
        return d

    for path in (ng / "models" / "sub" / "card.lib", ng / "osdi" / "psp103.osdi",
                 ng / "osdi" / "mosvar.osdi",
                 mini.root / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"):
        assert changed(path) != d0, path.name
    assert changed(ng / "readme.txt") == d0          # not a model input
    assert sim._digest_kit(mini) == d0
    (ng / "osdi" / "r3_cmc.osdi").unlink()           # a loaded OSDI file missing
    d1 = sim._digest_kit(mini)
    assert d1 != d0
    # memoised per kit: computed once per process
    monkeypatch.setattr(sim, "_KIT_DIGESTS", {})
    assert sim.kit_digest(mini) == d1
    (ng / "models" / "cornerMOShv.lib").write_text("* corner 2\n")
    assert sim.kit_digest(mini) == d1 and sim._digest_kit(mini) != d1


def test_ngspice_identity_is_read_once_and_refuses_another_program(monkeypatch, tmp_path):
    monkeypatch.setattr(sim, "_NGSPICE_IDS", {})
    calls = []
    real_run = sim.subprocess.run

    def counting(cmd, *a, **kw):
        calls.append(cmd[-1])
        return real_run(cmd, *a, **kw)

    monkeypatch.setattr(sim.subprocess, "run", counting)
    exe = shutil.which("ngspice")
    ident = sim.ngspice_identity(exe)
    assert "ngspice-45" in ident
    assert ident.splitlines()[-1] == "binary sha256 " + hashlib.sha256(
        Path(exe).resolve().read_bytes()).hexdigest()
    assert sim.ngspice_identity(exe) == ident and calls == ["-v"]
    fake = tmp_path / "fake"
    fake.write_text("#!/bin/sh\necho hello\n")
    fake.chmod(0o755)
    with pytest.raises(sim.SimError, match=r"ngspice -v exit 0: hello"):
        sim.ngspice_identity(fake)
