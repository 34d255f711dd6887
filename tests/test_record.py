"""The committed record of the last full sign-off (reports/signoff_<cell>.json) held by CI
to today's files (flow.record_problems, which `check` prints as its record: line):

- today's record judged today's files, shows every binding row met and every gate passed,
  and every figure the tests' own run of the block (conftest's, short or full form)
  measured at a row, view and point the record holds agrees with the record's within
  benches.record.repeat_rel;
- planted on copies (tests/faults/record_*.patch, applied with faultlib): a design file
  changed with no new sign-off (the record is stale, naming the file); a record figure at
  a point CI measures just past the repeat tolerance on each side (and just inside, which
  passes), missing, and on one view of many; a binding row just past its limit at one point
  of the record CI does not measure, on each sense (and just inside, which passes); a
  failing gate in the record;
- `check` prints the record: line and fails on a problem.
"""
import math

import pytest

import faultlib
from lithe_tiler import __main__ as cli
from lithe_tiler import design as D
from lithe_tiler import flow, steps
from lithe_tiler import spec as S

GATE = "record_problems"
RECORD_FAULTS = faultlib.all_faults(kind="record", gate=GATE)
DESIGN_FAULTS = faultlib.all_faults(kind="design", gate=GATE)
RUNS = {"fda": "fda_run", "input_stage": "signoff_run"}


def _current(kit, spec, rec) -> None:
    """The record judged today's files (else every case here is moot: a new full sign-off,
    make signoff CELL=<block>, writes it again)."""
    old = flow.stale(kit, spec, rec)
    assert old == [], f"{rec.info['record']} is not today's full sign-off: {old}"


def _cell(fault) -> str:
    """The block a record fault's target (``record signoff_<cell>.json``) belongs to."""
    return fault.what.removeprefix("signoff_").removesuffix(".json")


def test_the_repeat_tolerance_is_the_specs(spec):
    assert spec.bench("record")["repeat_rel"] == 1.0e-3


@pytest.mark.parametrize("cell", sorted(RUNS))
def test_todays_record_holds_against_the_tests_run(kit, spec, request, cell):
    """Today's record judged today's files and passes; every figure the tests' run
    measured is held against the record's at the same row, view and point (the short
    form's points are pvt30 points, so the record holds each) and agrees exactly: the same
    decks on the same simulator."""
    run = request.getfixturevalue(RUNS[cell])
    rec = flow.load_record(cell)
    assert rec is not None and rec.cell == cell
    _current(kit, spec, rec)
    assert flow.record_problems(kit, spec, cell, rec, run) == []
    pairs = flow.record_pairs(rec, run)
    assert len(pairs) == len(run.measurements) > 0
    rel = [flow.repeat_rel(a, b) for *_, a, b in pairs]
    assert max(rel) <= spec.bench("record")["repeat_rel"]
    assert max(rel) == 0.0, max(rel)
    line, = flow.record_lines(cell, rec, run, [], spec)
    assert line.startswith(f"record: PASS {rec.info['record']} (full sign-off started ")
    assert f"{len(pairs)} figures of this {run.info.get('form', 'full')}-form run" in line


def test_repeat_rel_counts_a_missing_figure_as_apart():
    assert flow.repeat_rel(10.0, 10.01) == pytest.approx(1.0e-3)
    assert flow.repeat_rel(-10.0, -9.99) == pytest.approx(1.0e-3)
    assert flow.repeat_rel(math.nan, math.nan) == 0.0
    assert flow.repeat_rel(math.nan, 1.0) == math.inf == flow.repeat_rel(1.0, math.nan)
    assert flow.repeat_rel(0.0, 0.0) == 0.0 and flow.repeat_rel(0.0, 1e-9) == math.inf


@pytest.mark.parametrize("fault", RECORD_FAULTS, ids=faultlib.ids(RECORD_FAULTS))
def test_a_planted_record_fault(kit, spec, request, tmp_path, fault):
    """The fault planted on a copy of the committed record, held against the tests'
    run of its block: a fail case fails naming what it planted, and only that (every
    other figure, row and gate as recorded); a just-inside case passes."""
    cell = _cell(fault)
    run = request.getfixturevalue(RUNS[cell])
    _current(kit, spec, flow.load_record(cell))
    copy = faultlib.copy_into(flow.record_path(cell), tmp_path)
    assert faultlib.plant(fault, tmp_path) == [copy]
    rec = flow.load_record(cell, copy)
    assert rec.info["record"] == copy.name
    probs = flow.record_problems(kit, spec, cell, rec, run)
    if not fault.expect_fail:
        assert probs == [], (fault.describe(), probs)
        return
    assert probs, fault.describe()
    for p in probs:
        assert all(n in p for n in fault.names), (fault.describe(), p)
    line, *rest = flow.record_lines(cell, rec, run, probs, spec)
    assert line.startswith(f"record: FAIL {copy.name}") and len(rest) == len(probs)
    print(fault.describe())
    print("\n".join([line] + rest))


@pytest.mark.parametrize("cell", sorted(RUNS))
@pytest.mark.parametrize("fault", DESIGN_FAULTS, ids=faultlib.ids(DESIGN_FAULTS))
def test_a_design_changed_after_the_record_makes_it_stale(kit, tmp_path, monkeypatch, fault,
                                                          cell):
    """The repository's designs/ and spec copied into a scratch root (so that the files
    keep the names the record gives them); the copies as they are judge alike, the record
    passes; with the fault planted on the design copy (no new sign-off), the record is
    stale and fails naming the design file and the netlist it renders to."""
    rec = flow.load_record(cell)
    _current(kit, S.load_spec(), rec)
    root = tmp_path / "root"
    designs = faultlib.copy_into(D.DESIGNS, root)
    spec_copy = faultlib.copy_into(S.DEFAULT_SPEC, root / "specs")
    monkeypatch.setattr(D, "DESIGNS", designs)
    monkeypatch.setattr(steps, "ROOT", root)
    spec = S.load_spec(spec_copy)
    assert flow.record_problems(kit, spec, cell, rec, None) == []
    assert faultlib.plant(fault, designs) == [designs / fault.what]
    probs = flow.record_problems(kit, spec, cell, rec, None)
    name = rec.info["record"]
    assert probs == [f"{name} is older than today's files: design {n} changed since the run"
                     for n in fault.names] + \
        [f"{name} is older than today's files: netlist build/{cell}/{cell}.sp changed since "
         f"the run"], probs
    print(fault.describe())
    print("\n".join(flow.record_lines(cell, rec, None, probs, spec)))


def test_no_record_or_no_shared_point_is_a_problem(kit, spec, tmp_path):
    """No record is a problem; so is a run that shares no row, view and point with it
    (nothing was compared)."""
    assert flow.record_problems(kit, spec, "fda", None, None) == [
        f"no record of a full sign-off of fda ({flow._rel(flow.record_path('fda'))}; make "
        f"signoff CELL=fda writes it)"]
    rec = flow.load_record("fda")
    other = flow.SignoffRun(cell="fda", measurements=[
        S.Measurement("ugbw", 9.0, {"mos": "tt", "vdd": 3.15, "temp": 0.0})])
    probs = flow.record_problems(kit, spec, "fda", rec, other)
    assert probs == [f"this run of fda shares no row, view and point with "
                     f"{rec.info['record']}: no figure compared"]


def test_check_prints_the_record_line_and_fails_on_a_problem(spec, fda_run, tmp_path,
                                                             monkeypatch, capsys):
    """`check` (the function CI runs) on the tests' run of the fda: record: PASS and
    exit 0 with today's record; with the record copy's UGBW at the nominal point just past
    the repeat tolerance, record: FAIL naming the row, point and both figures, exit 1."""
    monkeypatch.setattr(flow, "load_run", lambda cell: fda_run)
    assert cli.main(["check"]) == 0
    out = capsys.readouterr().out
    name = flow._rel(flow.record_path("fda"))
    assert f"\nrecord: PASS {name} (full sign-off started " in out
    fault = faultlib.load(faultlib.FAULTS / "record_figure_past.patch")
    copy = faultlib.copy_into(flow.record_path("fda"), tmp_path)
    faultlib.plant(fault, tmp_path)
    monkeypatch.setattr(flow, "record_path", lambda cell: tmp_path / f"signoff_{cell}.json")
    assert cli.main(["check"]) == 1
    out = capsys.readouterr().out
    assert f"\nrecord: FAIL {copy.name} (full sign-off started " in out
    ugbw = next(m.value for m in fda_run.measurements if m.row == "ugbw"
                and S.point_label(m.point) == "tt 3.3V 27C")
    assert f"record: FAIL row ugbw (schematic) at tt 3.3V 27C: this run {ugbw:.10g} MHz, the " \
           f"record {ugbw * (1 + 1.01e-3):.10g} MHz: 0.00101 of the record's figure apart " \
           "(benches.record.repeat_rel 0.001)" in out, out
