"""DRC gate on the real kit deck (all tables, antenna, no density): the generated input
stage, the stress cell and the latch-up case (arrays that need tap columns) are clean;
the same stage with one Metal1 spacing cut by one grid step fails, naming M1.b and
nothing else; the latch-up case with its taps left out fails LU.a and nothing else. The
report is read by tag. A missing kit fails these tests with its `nokit` message (the
`kit` fixture)."""
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lithe_tiler.design import load_design
from lithe_tiler.layout import magic as M
from lithe_tiler.signoff.drc import DrcError, read_lyrdb, run_drc

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tests" / "drc"
STRESS = ROOT / "tests" / "cases" / "tiler_stress.yaml"
LATCHUP = ROOT / "tests" / "cases" / "latchup_wide.yaml"
WORKERS = max(1, min(2, os.cpu_count() or 1))


@pytest.fixture(scope="module")
def runs(kit):
    """{variant: (CellViews, DrcResult)}: layouts first (Magic, ~1 s each), then the DRC
    runs two at a time."""
    stage = load_design(kit)
    views = {"clean": M.generate_layout(kit, stage, OUT / "clean"),
             "spacing": M.generate_layout(kit, stage, OUT / "spacing", fault="spacing"),
             "stress": M.generate_layout(kit, load_design(kit, STRESS), OUT / "stress"),
             "latchup": M.generate_layout(kit, load_design(kit, LATCHUP), OUT / "latchup"),
             "no_taps": M.generate_layout(kit, load_design(kit, LATCHUP), OUT / "no_taps",
                                          fault="no_taps")}
    with ThreadPoolExecutor(WORKERS) as ex:
        futs = {k: ex.submit(run_drc, kit, v.gds_path, OUT / k / "drc") for k, v in views.items()}
        return {k: (views[k], f.result()) for k, f in futs.items()}


def test_clean_stage_has_zero_violations_over_the_full_deck(runs):
    v, r = runs["clean"]
    print(f"\n{r.verdict()}")
    assert r.total == 0 and r.violations == {} and r.exit_code == 0
    assert r.rules_checked >= 800            # every table, maximal and antenna rules
    names, counts = read_lyrdb(r.lyrdb)
    assert "M1.b" in names and "Ant.a" in names and "LU.b" in names
    assert not any(n.endswith(".j") and n.startswith("M1") for n in counts)   # no density run
    assert not [n for n in names if n in ("M1.j", "M2.j", "AFil.g")]


def test_stress_cell_is_clean(runs):
    _, r = runs["stress"]
    assert r.total == 0, r.violations


def test_spacing_cut_by_one_grid_step_fails_naming_m1b(runs, kit):
    v, r = runs["spacing"]
    assert v.fault_notes and "0.175 um" in v.fault_notes[-1]
    assert kit.rule("M1.b") == pytest.approx(0.18)
    assert r.exit_code == 1 and not r.clean
    assert r.violations == {"M1.b": 1}, r.violations
    assert r.total == 1


def test_latchup_taps_keep_lu_clean_and_leaving_them_out_fails_lu_a(runs, kit):
    v, r = runs["latchup"]
    assert all(ap.taps for ap in v.plan.arrays.values())
    assert r.total == 0, r.violations
    v, r = runs["no_taps"]
    assert v.fault_notes[-1].startswith("no_taps: ")
    assert kit.rule("LU.a") == pytest.approx(20.0)
    assert r.exit_code == 1 and set(r.violations) == {"LU.a"} and r.violations["LU.a"] >= 1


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
