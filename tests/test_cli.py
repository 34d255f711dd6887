"""The command line's gates: no release while the UNMET list holds a row, a release
recorded once it is empty, `check` saying which run it shows and refusing one older than
the design, spec or netlist it judges, and one clear message for bad input."""
import json
import re

import pytest
import yaml

from lithe_tiler import steps
from lithe_tiler import __main__ as cli
from lithe_tiler import flow
from lithe_tiler import report
from lithe_tiler import spec as S
from lithe_tiler.design import load_design

ROOT = steps.ROOT


def _spec_copy(tmp_path, released=()):
    """The spec in a scratch file, with the releases cut so far set to ``released`` (none
    by default: the release mechanism is tested from a table with no release)."""
    p = tmp_path / "fda.yaml"
    p.parent.mkdir(parents=True, exist_ok=True)
    text, n = re.subn(r"^released: \[[^\]]*\]", f"released: {list(released)}",
                      S.DEFAULT_SPEC.read_text(), count=1, flags=re.M)
    assert n == 1
    p.write_text(text)
    return p


def test_release_r2_is_recorded_with_the_unmet_list_printed_empty(spec):
    """Release r2 was cut from a sign-off run whose UNMET list was empty; from then on an
    unmet binding row fails CI."""
    assert spec.released == ["r2"]
    record = (ROOT / "reports" / "release_r2.md").read_text()
    assert "UNMET binding rows (fda, views schematic): 0" in record
    assert "\nUNMET " not in record.split("UNMET binding rows (fda, views schematic): 0", 1)[1]
    assert "FAIL " not in record
    missing = flow.SignoffRun(cell="fda", measurements=[])
    assert any(f.startswith("unmet dc_gain after release r2") for f in flow.failures(spec, missing))


def _full_run(kit, spec, value_of, cell="fda"):
    """A run of ``cell`` that measures every binding row of the block at every point of
    the views the block has with value_of(row), stamped with the current inputs."""
    block = spec.block(cell)
    ms = []
    for rid in block.rows:
        row = spec.rows[rid]
        if not row.binding:
            continue
        for view in row.views:
            if view in block.views:
                ms += [S.Measurement(row.id, value_of(row), p, view)
                       for p in spec.view_points(row, view)]
    run = flow.SignoffRun(cell=cell, measurements=ms)
    run.info.update(inputs=flow.inputs_of(load_design(kit, cell), spec), started="t0",
                    finished="t1", views=list(block.views))
    return run


def test_release_refused_while_unmet(tmp_path, monkeypatch, capsys):
    p = _spec_copy(tmp_path)
    monkeypatch.setattr(flow, "load_run", lambda cell: flow.SignoffRun(cell=cell))
    assert cli.main(["release", "r1", "--spec", str(p)]) == 1
    assert "refused" in capsys.readouterr().out
    assert yaml.safe_load(p.read_text())["released"] == []


def test_release_cut_when_every_binding_row_is_met_and_then_unmet_fails(kit, tmp_path,
                                                                           monkeypatch, capsys):
    p = _spec_copy(tmp_path)
    spec = S.load_spec(p)
    inside = _full_run(kit, spec, lambda r: r.limit + (1 if r.sense == "min" else -1))
    monkeypatch.setattr(flow, "load_run", lambda cell: inside)
    monkeypatch.setattr(report, "REPORTS", tmp_path / "reports")
    assert cli.main(["release", "r1", "--spec", str(p)]) == 0
    assert yaml.safe_load(p.read_text())["released"] == ["r1"]
    out = capsys.readouterr().out
    assert "UNMET binding rows (fda, views schematic): 0" in out
    record = (tmp_path / "reports" / "release_r1.md").read_text()
    assert "UNMET binding rows (fda, views schematic): 0" in record and "DECISION dc_gain" in record
    # from the first release on, a binding row that goes unmeasured fails the check
    spec = S.load_spec(p)
    missing_one = flow.SignoffRun(cell="fda",
                                  measurements=[m for m in inside.measurements if m.row != "ugbw"])
    assert any("unmet ugbw" in f for f in flow.failures(spec, missing_one))
    assert flow.failures(spec, inside) == []
    # before any release the same run only lists the row as unmet
    assert flow.failures(S.load_spec(_spec_copy(tmp_path / "none")), missing_one) == []


def test_release_refused_from_a_stale_run(kit, tmp_path, monkeypatch, capsys):
    p = _spec_copy(tmp_path)
    spec = S.load_spec(p)
    inside = _full_run(kit, spec, lambda r: r.limit + (1 if r.sense == "min" else -1))
    inside.info["inputs"]["design"]["designs/fda.yaml"] = "0" * 64
    monkeypatch.setattr(flow, "load_run", lambda cell: inside)
    assert cli.main(["release", "r1", "--spec", str(p)]) == 1
    assert "older than what it judges" in capsys.readouterr().out
    assert yaml.safe_load(p.read_text())["released"] == []


@pytest.mark.parametrize("side", [-1, +1])
def test_each_binding_row_just_past_its_limit_fails_and_just_inside_passes(kit, tmp_path, side):
    """Through flow.failures, the function `check` and the sign-off's exit status use: a
    value 0.1 % of the limit past it fails that row alone, one 0.1 % inside passes."""
    spec = S.load_spec(_spec_copy(tmp_path))
    for rid in spec.block("fda").rows:
        row = spec.rows[rid]
        if not row.binding:
            continue
        step = 1e-3 * abs(row.limit)
        past = row.limit + (-step if row.sense == "min" else step)
        inner = row.limit + (step if row.sense == "min" else -step)
        other = lambda r: r.limit + (1 if r.sense == "min" else -1)        # noqa: E731
        bad = _full_run(kit, spec, lambda r: past if r.id == rid else other(r))
        good = _full_run(kit, spec, lambda r: inner if r.id == rid else other(r))
        if side < 0:        # one point past, the rest inside
            pts = [m for m in bad.measurements if m.row == rid]
            for m in pts[1:]:
                m.value = inner
        fails = flow.failures(spec, bad)
        assert fails and all(f.startswith(f"row {rid} fails") for f in fails), (rid, fails)
        assert flow.failures(spec, good) == [], rid


def test_failing_row_fails_check_whatever_the_release(kit, tmp_path):
    spec = S.load_spec(_spec_copy(tmp_path))
    past = _full_run(kit, spec, lambda r: r.limit + (-1 if r.sense == "min" else 1))
    fails = flow.failures(spec, past)
    assert len([f for f in fails if f.startswith("row ")]) == 6


def test_a_planned_row_that_did_not_run_fails(kit, spec):
    run = _full_run(kit, spec, lambda r: r.limit + (1 if r.sense == "min" else -1))
    run.info["rows_planned"] = [["ugbw", "schematic"], ["dc_gain", "schematic"]]
    assert flow.failures(spec, run) == []
    run.measurements = [m for m in run.measurements if m.row != "ugbw"]
    # after release r2 the row is also an unmet binding row, which fails on its own
    assert flow.failures(spec, run) == ["row ugbw did not run in view schematic",
                                        "unmet ugbw after release r2"]


def test_check_says_which_run_and_refuses_a_stale_one(kit, monkeypatch, capsys):
    spec = S.load_spec()
    run = _full_run(kit, spec, lambda r: r.limit + (1 if r.sense == "min" else -1))
    monkeypatch.setattr(flow, "load_run", lambda cell: run)
    assert cli.main(["check"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("Sign-off run of fda, started t0, finished t1")
    assert "design designs/fda.yaml" in out and "spec specs/fda.yaml" in out
    assert "netlist build/fda/fda.sp" in out and "UNMET binding rows (fda" in out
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


def test_bad_spec_stops_with_one_message(tmp_path, capsys):
    p = tmp_path / "bad.yaml"
    raw = yaml.safe_load(S.DEFAULT_SPEC.read_text())
    raw["rows"][0]["sense"] = "sideways"
    p.write_text(yaml.safe_dump(raw))
    assert cli.main(["check", "--spec", str(p)]) == 2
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
