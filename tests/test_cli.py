"""The command line's gates: no release while the UNMET list holds a line (but a row that
analysis and three recorded attempts show out of reach), a release recorded once it is
empty, the milestones cut so far, `check` saying which run it shows and refusing one older
than the design, spec or netlist it judges, `unmet` printing the list before any run, and
one clear message for bad input. Every command judges against the one specification; tests
that need another table point the module's DEFAULT_SPEC at a scratch copy."""
import json

import pytest
import yaml

from lithe_tiler import steps
from lithe_tiler import __main__ as cli
from lithe_tiler import flow
from lithe_tiler import report
from lithe_tiler import spec as S
from lithe_tiler.design import load_design

ROOT = steps.ROOT


def _spec_copy(tmp_path, monkeypatch=None, all_built=False, **row_changes):
    """The spec in a scratch file (with every requirement item marked built, and rows
    changed, when asked); with ``monkeypatch`` the CLI reads it as its one spec."""
    raw = yaml.safe_load(S.DEFAULT_SPEC.read_text())
    if all_built:
        for it in raw["requirement"]:
            it["state"] = "built"
            it.pop("reason", None)
    for r in raw["rows"]:
        r.update(row_changes.get(r["id"], {}))
    p = tmp_path / "fda.yaml"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(yaml.safe_dump(raw, sort_keys=False))
    if monkeypatch is not None:
        monkeypatch.setattr(S, "DEFAULT_SPEC", p)
    return p


def test_no_release_yet_and_the_milestones_are_recorded(spec):
    """Nothing is called a release while the UNMET list holds a line: the records cut so
    far are milestones r1 (the table fixed) and r2 (every binding row met at schematic
    level)."""
    assert spec.released == [] and spec.milestones == ["r1", "r2"]
    record = (ROOT / "reports" / "milestone_r2.md").read_text()
    assert record.startswith("# Milestone r2 of fda")
    assert "FAIL " not in record
    assert not (ROOT / "reports" / "release_r2.md").exists()


def _full_run(kit, spec, value_of, cell="fda"):
    """A run of ``cell`` that measures every row of the block at every point of the views
    the block has with value_of(row), stamped with the current inputs."""
    block = spec.block(cell)
    ms = []
    for rid in block.rows:
        row = spec.rows[rid]
        for view in row.views:
            if view in block.views:
                ms += [S.Measurement(row.id, value_of(row), p, view)
                       for p in spec.view_points(row, view)]
    run = flow.SignoffRun(cell=cell, measurements=ms)
    run.info.update(inputs=flow.inputs_of(load_design(kit, cell), spec), started="t0",
                    finished="t1", views=list(block.views))
    return run


def _inside(r):
    return 1.0 if r.limit is None else r.limit + (1 if r.sense == "min" else -1)


def _runs(kit, spec, value_of=_inside):
    return {name: _full_run(kit, spec, value_of, name) for name in spec.blocks}


def test_release_refused_while_the_list_holds_an_item_not_built(kit, tmp_path, monkeypatch,
                                                                 capsys):
    p = _spec_copy(tmp_path, monkeypatch)
    spec = S.load_spec(p)
    runs = _runs(kit, spec)
    monkeypatch.setattr(flow, "load_run", lambda cell: runs[cell])
    monkeypatch.setattr(report, "REPORTS", tmp_path / "reports")
    assert cli.main(["release", "r3"]) == 1
    out = capsys.readouterr().out
    n = sum(1 for it in spec.items if not it.built)
    assert f"refused: release r3 while the UNMET list holds {n} line(s)" in out
    assert "NOT BUILT fda_layout:" in out
    assert yaml.safe_load(p.read_text())["released"] == []
    assert not (tmp_path / "reports").exists()


def test_release_cut_when_the_list_is_empty_and_a_name_once(kit, tmp_path, monkeypatch, capsys):
    p = _spec_copy(tmp_path, monkeypatch, all_built=True)
    spec = S.load_spec(p)
    runs = _runs(kit, spec)
    monkeypatch.setattr(flow, "load_run", lambda cell: runs[cell])
    monkeypatch.setattr(report, "REPORTS", tmp_path / "reports")
    assert cli.main(["release", "r3"]) == 0
    assert yaml.safe_load(p.read_text())["released"] == ["r3"]
    out = capsys.readouterr().out
    assert "UNMET: 0 (not built 0, rows 0;" in out
    record = (tmp_path / "reports" / "release_r3.md").read_text()
    assert "UNMET: 0 (" in record and "DECISION dc_gain" in record
    assert "Sign-off run of fda" in record and "Sign-off run of input_stage" in record
    assert cli.main(["release", "r3"]) == 1
    assert "already a release" in capsys.readouterr().out
    assert cli.main(["release", "r2"]) == 1          # a milestone's name is taken too


@pytest.mark.parametrize("attempts,ok", [(3, True), (0, False)])
def test_only_a_row_shown_out_of_reach_may_stand_at_a_release(kit, tmp_path, monkeypatch,
                                                              capsys, attempts, ok):
    """The slew row misses at one point: with its analysis and three recorded attempts the
    release is cut and the record shows the row with its figure; without them it is
    refused."""
    oor = {"analysis": "SR = I_tail / Cc", "attempts": [
        {"what": f"attempt {i}", "figure": 4.0 + i} for i in range(3)]}
    p = _spec_copy(tmp_path, monkeypatch, all_built=True,
                   **({"slew": {"out_of_reach": oor}} if attempts else {}))
    spec = S.load_spec(p)
    runs = _runs(kit, spec)
    next(m for m in runs["fda"].measurements if m.row == "slew").value = 3.79
    monkeypatch.setattr(flow, "load_run", lambda cell: runs[cell])
    monkeypatch.setattr(report, "REPORTS", tmp_path / "reports")
    assert cli.main(["release", "r3"]) == (0 if ok else 1)
    out = capsys.readouterr().out
    assert "MISSES slew (fda): stretch, worst 3.79 V/us at tt 3.0V -40C" in out
    assert ("refused" in out) != ok


def test_release_refused_from_a_stale_run(kit, tmp_path, monkeypatch, capsys):
    p = _spec_copy(tmp_path, monkeypatch, all_built=True)
    spec = S.load_spec(p)
    runs = _runs(kit, spec)
    runs["fda"].info["inputs"]["design"]["designs/fda.yaml"] = "0" * 64
    monkeypatch.setattr(flow, "load_run", lambda cell: runs[cell])
    assert cli.main(["release", "r3"]) == 1
    out = capsys.readouterr().out
    assert "judged other files than today's (design designs/fda.yaml changed" in out
    assert yaml.safe_load(p.read_text())["released"] == []


def test_unmet_prints_the_list_before_any_run(tmp_path, monkeypatch, capsys):
    """With no run and no record, every item not built and every row with no figure."""
    monkeypatch.setattr(steps, "BUILD", tmp_path / "build")
    monkeypatch.setattr(flow, "record_path", lambda cell: tmp_path / f"signoff_{cell}.json")
    assert cli.main(["unmet"]) == 0
    out = capsys.readouterr().out
    spec = S.load_spec()
    assert out.startswith("fda: no sign-off run of this block yet, and no current record\n")
    for it in spec.items:
        assert (f"NOT BUILT {it.id}:" in out) != it.built, it.id
    assert "NO FIGURE dc_gain (fda): DC gain, differential, 5 pF per side, >= 80 dB: no sign-off " \
           "run of this block yet" in out
    assert "NO FIGURE gm_variation (input_stage):" in out
    assert not (tmp_path / "build").exists()


def test_unmet_in_a_fresh_clone_reads_the_committed_record(kit, tmp_path, monkeypatch, capsys):
    """With no run (a fresh clone), the figures come from the committed record of the last
    full sign-off, which judged today's files: the list names every item not built and the
    slew row with its figure, and no built binding row that misses."""
    monkeypatch.setattr(steps, "BUILD", tmp_path / "build")
    assert cli.main(["unmet"]) == 0
    out = capsys.readouterr().out
    assert "fda: figures from the committed record reports/signoff_fda.json (full sign-off" in out
    assert "input_stage: figures from the committed record reports/signoff_input_stage.json" in out
    rec = flow.load_record("fda")
    slew = S.worst_of([m for m in rec.measurements if m.row == "slew"], "min",
                      key=lambda m: m.value)
    assert f"MISSES slew (fda): stretch, worst {slew.value:.4g} V/us at " \
           f"{S.point_label(slew.point)} against >= 15 V/us" in out
    assert "which fail CI: 0)" in out and "NO FIGURE" not in out
    for it in S.load_spec().items:
        assert (f"NOT BUILT {it.id}:" in out) != it.built, it.id


def test_a_record_that_judged_other_files_or_is_broken_is_not_used(kit, spec, tmp_path,
                                                                    monkeypatch):
    """The record serves only while its checksums are today's files'; a record that is not
    one stops with RunFileError (bad input)."""
    rec = json.loads(flow.record_path("fda").read_text())
    rec["inputs"]["design"]["designs/fda.yaml"] = "0" * 64
    p = tmp_path / "signoff_fda.json"
    p.write_text(json.dumps(rec))
    monkeypatch.setattr(steps, "BUILD", tmp_path / "build")
    monkeypatch.setattr(flow, "record_path", lambda cell: tmp_path / f"signoff_{cell}.json")
    vs, why, source = flow.judged_blocks(kit, spec)["fda"]
    assert vs is None and source == "" and why.startswith("no sign-off run")
    p.write_text("{not json")
    with pytest.raises(flow.RunFileError, match="signoff_fda.json is not a sign-off record"):
        flow.judged_blocks(kit, spec)


@pytest.mark.parametrize("side", [-1, +1])
def test_each_binding_row_just_past_its_limit_fails_and_just_inside_passes(kit, tmp_path, side):
    """Through flow.failures, the function `check` and the sign-off's exit status use: a
    value 0.1 % of the limit past it fails that row alone, one 0.1 % inside passes."""
    spec = S.load_spec()
    for rid in spec.block("fda").rows:
        row = spec.rows[rid]
        if not row.binding:
            continue
        step = 1e-3 * abs(row.limit)
        past = row.limit + (-step if row.sense == "min" else step)
        inner = row.limit + (step if row.sense == "min" else -step)
        other = _inside
        bad = _full_run(kit, spec, lambda r: past if r.id == rid else other(r))
        good = _full_run(kit, spec, lambda r: inner if r.id == rid else other(r))
        if side < 0:        # one point past, the rest inside
            pts = [m for m in bad.measurements if m.row == rid]
            for m in pts[1:]:
                m.value = inner
        fails = flow.failures(spec, bad)
        assert fails and all(f.startswith(f"row {rid} fails") for f in fails), (rid, fails)
        assert flow.failures(spec, good) == [], rid


def test_each_failing_binding_row_fails_check_and_a_failing_stretch_row_does_not(kit, spec):
    past = _full_run(kit, spec, lambda r: 1.0 if r.limit is None else
                     r.limit + (-1 if r.sense == "min" else 1))
    fails = flow.failures(spec, past)
    assert sorted(f.split()[1] for f in fails) == sorted(r.id for r in spec.rows.values()
                                                         if r.binding)


def test_a_planned_row_that_did_not_run_fails(kit, spec):
    run = _full_run(kit, spec, _inside)
    run.info["rows_planned"] = [["ugbw", "schematic"], ["dc_gain", "schematic"]]
    assert flow.failures(spec, run) == []
    run.measurements = [m for m in run.measurements if m.row != "ugbw"]
    # a built binding row with no figure fails on its own too
    assert flow.failures(spec, run) == ["row ugbw unmet: not measured",
                                        "row ugbw did not run in view schematic"]
    # one point gone: unmet, naming the point
    run = _full_run(kit, spec, _inside)
    gone = next(m for m in run.measurements if m.row == "dc_gain")
    run.measurements.remove(gone)
    assert flow.failures(spec, run) == [f"row dc_gain unmet: 1 points missing "
                                        f"({S.point_label(gone.point)})"]


def test_check_says_which_run_and_refuses_a_stale_one(kit, tmp_path, monkeypatch, capsys):
    spec = S.load_spec()
    run = _full_run(kit, spec, _inside)
    monkeypatch.setattr(flow, "load_run", lambda cell: run)
    # the committed record check holds the run's figures: a record of this same run
    flow.write_record(run, tmp_path / "signoff_fda.json")
    monkeypatch.setattr(flow, "record_path", lambda cell: tmp_path / f"signoff_{cell}.json")
    assert cli.main(["check"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("Sign-off run of fda, started t0, finished t1")
    assert "design designs/fda.yaml" in out and "spec specs/fda.yaml" in out
    assert "netlist build/fda/fda.sp" in out and "The UNMET list's items, and the rows of fda" in out
    for kind, name in (("design", "designs/input_stage.yaml"), ("spec", "specs/fda.yaml"),
                       ("netlist", "build/fda/fda.sp"), ("benches", "loop_gain.sp.j2")):
        old = flow.SignoffRun.from_json(json.loads(json.dumps(run.to_json())))
        old.info["inputs"][kind][name] = "f" * 64
        monkeypatch.setattr(flow, "load_run", lambda cell, o=old: o)
        assert cli.main(["check"]) == 1, kind
        out = capsys.readouterr().out
        assert f"refused: the run of fda is older than what it judges: {kind} {name} changed" \
               in out, out
    bare = flow.SignoffRun.from_json(json.loads(json.dumps(run.to_json())))
    bare.info.pop("inputs")
    monkeypatch.setattr(flow, "load_run", lambda cell: bare)
    assert cli.main(["check"]) == 1
    assert "records no checksums" in capsys.readouterr().out


def test_bad_spec_stops_with_one_message(tmp_path, monkeypatch, capsys):
    _spec_copy(tmp_path, monkeypatch, dc_gain={"sense": "sideways"})
    assert cli.main(["check"]) == 2
    err = capsys.readouterr().err
    assert err.startswith("error: row dc_gain: sense") and len(err.strip().splitlines()) == 1


def test_unknown_block_and_corrupt_run_file_stop_with_one_message(tmp_path, monkeypatch, capsys):
    assert cli.main(["check", "--cell", "nokit_block"]) == 2
    err = capsys.readouterr().err
    assert "no block 'nokit_block'" in err and len(err.strip().splitlines()) == 1
    bad = tmp_path / "fda" / "signoff.json"
    bad.parent.mkdir()
    bad.write_text("{not json")
    monkeypatch.setattr(steps, "BUILD", tmp_path)
    monkeypatch.setattr(steps, "ROOT", tmp_path)
    assert cli.main(["check"]) == 2
    err = capsys.readouterr().err
    assert "fda/signoff.json is not a sign-off run" in err and len(err.strip().splitlines()) == 1
