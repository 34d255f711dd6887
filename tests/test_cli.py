"""The command line's gates: no release while the UNMET list holds a row, a release
recorded once it is empty, and one clear message for bad input."""
import shutil

import yaml

from lithe_tiler import __main__ as cli
from lithe_tiler import flow
from lithe_tiler import spec as S


def _spec_copy(tmp_path):
    p = tmp_path / "fda.yaml"
    shutil.copy(S.DEFAULT_SPEC, p)
    return p


def _full_run(spec, value_of):
    """A run that measures every binding row at every point with value_of(row)."""
    ms = []
    for row in spec.rows.values():
        if not row.binding:
            continue
        for view in row.views:
            ms += [S.Measurement(row.id, value_of(row), p, view) for p in spec.view_points(row, view)]
    return flow.SignoffRun(cell="input_stage", measurements=ms)


def test_release_refused_while_unmet(tmp_path, monkeypatch, capsys):
    p = _spec_copy(tmp_path)
    monkeypatch.setattr(flow, "load_run", lambda cell: flow.SignoffRun(cell=cell))
    assert cli.main(["release", "r1", "--spec", str(p)]) == 1
    assert "refused" in capsys.readouterr().out
    assert yaml.safe_load(p.read_text())["released"] == []


def test_release_cut_when_every_binding_row_is_met_and_then_unmet_fails(tmp_path, monkeypatch,
                                                                           capsys):
    p = _spec_copy(tmp_path)
    spec = S.load_spec(p)
    inside = _full_run(spec, lambda r: r.limit + (1 if r.sense == "min" else -1))
    monkeypatch.setattr(flow, "load_run", lambda cell: inside)
    assert cli.main(["release", "r1", "--spec", str(p)]) == 0
    assert yaml.safe_load(p.read_text())["released"] == ["r1"]
    # from the first release on, a binding row that goes unmeasured fails the check
    spec = S.load_spec(p)
    missing_one = flow.SignoffRun(cell="input_stage",
                                  measurements=[m for m in inside.measurements if m.row != "ugbw"])
    assert any("unmet ugbw" in f for f in flow.failures(spec, missing_one))
    assert flow.failures(spec, inside) == []
    # before any release the same run only lists the row as unmet
    assert flow.failures(S.load_spec(S.DEFAULT_SPEC), missing_one) == []


def test_failing_row_fails_check_whatever_the_release(tmp_path):
    spec = S.load_spec(_spec_copy(tmp_path))
    past = _full_run(spec, lambda r: r.limit + (-1 if r.sense == "min" else 1))
    fails = flow.failures(spec, past)
    assert len([f for f in fails if f.startswith("row ")]) == 6


def test_bad_spec_stops_with_one_message(tmp_path, capsys):
    p = tmp_path / "bad.yaml"
    raw = yaml.safe_load(S.DEFAULT_SPEC.read_text())
    raw["rows"][0]["sense"] = "sideways"
    p.write_text(yaml.safe_dump(raw))
    assert cli.main(["check", "--spec", str(p)]) == 2
    err = capsys.readouterr().err
    assert err.startswith("error: row dc_gain: sense") and len(err.strip().splitlines()) == 1
