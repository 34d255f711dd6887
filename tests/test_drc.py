"""DRC gate on the real kit deck (all tables, antenna, no density), judged by
:func:`lithe_tiler.flow.drc_gate`, the function the sign-off calls: the generated input
stage, the stress cell and the latch-up case (arrays that need tap columns) pass it; the
same stage with one Metal1 spacing cut by one grid step (0.175 um against M1.b = 0.18 um)
fails it, naming M1.b and nothing else; the latch-up case with its taps left out fails it
naming LU.a and nothing else. The report is read by tag. A missing kit fails these tests
with its `nokit` message (the `kit` fixture)."""
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lithe_tiler import flow
from lithe_tiler.design import load_design
from lithe_tiler.layout import magic as M
from lithe_tiler.signoff import drc as D
from lithe_tiler.signoff.drc import DrcError, read_lyrdb, run_drc

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tests" / "drc"
STRESS = ROOT / "tests" / "cases" / "tiler_stress.yaml"
LATCHUP = ROOT / "tests" / "cases" / "latchup_wide.yaml"
WORKERS = max(1, min(2, os.cpu_count() or 1))


@pytest.fixture(scope="module")
def runs(kit):
    """{variant: (CellViews, Gate, DrcResult)}: layouts first (Magic, ~1 s each), then
    :func:`lithe_tiler.flow.drc_gate` on each, two at a time. The DrcResult is the report
    that very gate call judged (recorded on its way to the gate, not a second run)."""
    stage = load_design(kit, "input_stage")
    views = {"clean": M.generate_layout(kit, stage, OUT / "clean"),
             "spacing": M.generate_layout(kit, stage, OUT / "spacing", fault="spacing"),
             "stress": M.generate_layout(kit, load_design(kit, STRESS), OUT / "stress"),
             "latchup": M.generate_layout(kit, load_design(kit, LATCHUP), OUT / "latchup"),
             "no_taps": M.generate_layout(kit, load_design(kit, LATCHUP), OUT / "no_taps",
                                          fault="no_taps")}
    real, seen = D.run_drc, {}

    def recorded(kit_, gds, run_dir, *a, **k):
        res = real(kit_, gds, run_dir, *a, **k)
        seen[Path(run_dir).resolve()] = res
        return res

    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(D, "run_drc", recorded)
        with ThreadPoolExecutor(WORKERS) as ex:
            futs = {k: ex.submit(flow.drc_gate, kit, v.gds_path, OUT / k / "drc")
                    for k, v in views.items()}
            gates = {k: f.result() for k, f in futs.items()}
    out = {}
    for k, g in gates.items():
        r = seen[(OUT / k / "drc").resolve()]
        assert g.name == "drc" and g.data["violations"] == r.violations, (k, g.detail)
        out[k] = (views[k], g, r)
    return out


def test_clean_stage_passes_the_gate_over_the_full_deck(runs):
    v, g, r = runs["clean"]
    print(f"\n{g.detail}; {r.verdict()}")
    assert g.ok is True and g.data["violations"] == {}
    assert "0 violations" in g.detail
    assert r.total == 0 and r.violations == {} and r.exit_code == 0
    assert r.rules_checked >= 800            # every table, maximal and antenna rules
    names, counts = read_lyrdb(r.lyrdb)
    assert "M1.b" in names and "Ant.a" in names and "LU.b" in names
    assert not any(n.endswith(".j") and n.startswith("M1") for n in counts)   # no density run
    assert not [n for n in names if n in ("M1.j", "M2.j", "AFil.g")]


def test_stress_cell_passes_the_gate(runs):
    _, g, _ = runs["stress"]
    assert g.ok is True, g.detail
    assert g.data["violations"] == {}


def test_spacing_cut_by_one_grid_step_fails_the_gate_naming_m1b(runs, kit):
    v, g, r = runs["spacing"]
    assert v.fault_notes and "0.175 um" in v.fault_notes[-1]
    assert kit.rule("M1.b") == pytest.approx(0.18)
    assert kit.rule("M1.b") - kit.rule("grid") == pytest.approx(0.175)   # one grid step inside
    assert g.ok is False
    assert "1 violations" in g.detail and "'M1.b': 1" in g.detail, g.detail
    assert g.data["violations"] == {"M1.b": 1}
    assert r.exit_code == 1 and r.total == 1


def test_latchup_taps_pass_the_gate_and_leaving_them_out_fails_it_naming_lu_a(runs, kit):
    v, g, _ = runs["latchup"]
    assert all(ap.taps for ap in v.plan.arrays.values())
    assert g.ok is True, g.detail
    v, g, r = runs["no_taps"]
    assert v.fault_notes[-1].startswith("no_taps: ")
    assert kit.rule("LU.a") == pytest.approx(20.0)
    assert g.ok is False and "'LU.a': " in g.detail, g.detail
    assert set(g.data["violations"]) == {"LU.a"} and g.data["violations"]["LU.a"] >= 1
    assert r.exit_code == 1


def _lyrdb(path, items):
    cats = "".join(f"<category><name>{n}</name><description>d</description><categories/></category>"
                   for n in ("M1.b", "Ant.a", "V1.c1"))
    its = "".join(f"<item><tags/><category>{c}</category><cell>top</cell><visited>false</visited>"
                  f"<multiplicity>{m}</multiplicity><values/></item>" for c, m in items)
    path.write_text(f"<?xml version='1.0' encoding='utf-8'?><report-database><description/>"
                    f"<top-cell>top</top-cell><categories>{cats}</categories><cells/>"
                    f"<items>{its}</items></report-database>")
    return path


def test_report_is_read_by_tag(tmp_path):
    p = _lyrdb(tmp_path / "r.lyrdb", [("'M1.b'", 1), ("'M1.b'", 2), ("'V1.c1'", 1)])
    names, counts = read_lyrdb(p)
    assert names == ["M1.b", "Ant.a", "V1.c1"]
    assert counts == {"M1.b": 3, "V1.c1": 1}
    bad = tmp_path / "x.lyrdb"
    bad.write_text("<other/>")
    with pytest.raises(DrcError, match="not a KLayout report database"):
        read_lyrdb(bad)


def test_broken_input_stops_with_a_clear_error(kit, tmp_path):
    with pytest.raises(DrcError, match="no layout file"):
        run_drc(kit, tmp_path / "absent.gds", tmp_path / "d0")
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"this is not a stream file")
    with pytest.raises(DrcError, match="exit|no report"):
        run_drc(kit, junk, tmp_path / "d1")
