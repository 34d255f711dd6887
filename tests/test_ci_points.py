"""The short form of the sign-off (CI's) and its points.

``corner_sets.ci`` is recomputed here from the committed records of the last full sign-off
(``reports/signoff_<block>.json``) and the spec: the nominal point and, for every binding
row held at pvt30, the pvt30 point where that sign-off found the row's worst (by the row's
sense, ``spec.worst_of``), each with the RES and CAP corners pvt30 pairs with its MOS
corner (the stretch rows are measured at these points in CI, and at every point in the
full sign-off, whose record CI holds); it
must equal the set the spec file holds, and the comment beside each point must name the
rows whose worst it is. So the CI set follows the last full sign-off: a new record with
another worst point fails here until ``ci`` follows it.

A short run is judged on ``Spec.short()`` (rows of pvt30 held at ci) and says so wherever
it is printed; judged as a full sign-off it lacks the other points. Only the full form
writes the committed record."""
import re

import pytest

from lithe_tiler import __main__ as cli
from lithe_tiler import flow
from lithe_tiler import spec as S

NOMINAL = {"mos": "tt", "vdd": 3.3, "temp": 27.0}


def _worst_points(spec) -> dict:
    """{label: [rows whose worst it is]} in the order the ci set lists them: the nominal
    point first, then each binding row held at pvt30 (file order) over every block that
    holds it in the schematic view, its worst point in that block's committed record."""
    full = {S._key(p): p for p in spec.points(S.FULL_SET)}
    nominal = full[S._key(NOMINAL)]
    out = {S.point_label(nominal): (nominal, [])}
    for rid, row in spec.rows.items():
        if row.corners != S.FULL_SET or not row.binding:
            continue
        for name, block in spec.blocks.items():
            if rid not in block.rows or "schematic" not in block.views:
                continue
            rec = flow.load_record(name)
            assert rec is not None, f"no committed record of {name}"
            ms = [m for m in rec.measurements if m.row == rid and m.view == "schematic"]
            # the record is a full sign-off's: every pvt30 point, once
            assert sorted(S._key(m.point) for m in ms) == sorted(full), (name, rid)
            w = S.worst_of(ms, row.sense, key=lambda m: m.value)
            p = full[S._key(w.point)]
            assert {k: w.point[k] for k in ("res", "cap")} == {k: p[k] for k in ("res", "cap")}
            pt, rows = out.setdefault(S.point_label(p), (p, []))
            if rid not in rows:
                rows.append(rid)
    return out


def test_ci_is_the_nominal_and_each_rows_worst_of_the_last_full_signoff(spec):
    want = _worst_points(spec)
    got = spec.points(S.SHORT_SET)
    print("\n" + "\n".join(f"{lab}: {', '.join(rows) or 'nominal'}"
                           for lab, (_, rows) in want.items()))
    assert [S.point_label(p) for p in got] == list(want)
    for p, (q, _) in zip(got, want.values()):
        assert set(p) == {"mos", "vdd", "temp", "res", "cap"}, p
        assert S._key(p) == S._key(q) and (p["res"], p["cap"]) == (q["res"], q["cap"]), p
    # every binding row held at pvt30 has its worst point in ci
    held = [rid for rid, r in spec.rows.items() if r.corners == S.FULL_SET and r.binding]
    assert sorted(r for _, rows in want.values() for r in rows) == sorted(held)


def test_each_ci_point_names_the_rows_whose_worst_it_is(spec):
    """The comment beside each point of ``corner_sets.ci`` in the spec file names the rows
    whose worst it is (``nominal`` for tt 3.3 V 27 C)."""
    text = S.DEFAULT_SPEC.read_text()
    block = text.split("\n  ci:\n", 1)[1].split("\n\n", 1)[0]
    point = re.compile(r"-\s*\{mos:\s*(\w+),\s*vdd:\s*([\d.]+),\s*temp:\s*(-?[\d.]+),[^}]*\}"
                       r"\s*#\s*(.*)$")
    got = {}
    for ln in block.splitlines():
        m = point.search(ln)
        if m:
            lab = S.point_label({"mos": m[1], "vdd": float(m[2]), "temp": float(m[3])})
            note = m[4].strip()
            got[lab] = [] if note == "nominal" else note.removeprefix("worst of ").split(", ")
    assert got == {lab: rows for lab, (_, rows) in _worst_points(spec).items()}


def test_short_holds_the_pvt30_rows_at_ci_and_nothing_else_changes(spec):
    short = spec.short()
    assert short is not spec and spec.rows["dc_gain"].corners == "pvt30"
    for rid, r in spec.rows.items():
        s = short.rows[rid]
        # a row held at a part of pvt30 (thd: its 3.0 V points) is held at the ci points in it
        want = {"pvt30": "ci", "pvt30_3v0": "ci:pvt30_3v0"}.get(r.corners, r.corners)
        assert s.corners == want, rid
        assert (s.limit, s.sense, s.views, s.binding, s.bench) == \
               (r.limit, r.sense, r.views, r.binding, r.bench), rid
    assert short.rows["area"].corners == "none"
    assert short.rows["thd"].corners == "ci:pvt30_3v0"
    assert short.points("ci:pvt30_3v0") == [p for p in spec.points("ci") if p["vdd"] == 3.0]
    assert len(short.points("ci:pvt30_3v0")) == 4
    assert short.corner_sets == dict(spec.corner_sets, **{
        "ci:pvt30_3v0": short.corner_sets["ci:pvt30_3v0"]}) and short.benches == spec.benches
    assert short.blocks == spec.blocks and short.items == spec.items
    row = short.rows["gm_variation"]
    assert short.view_points(row, "schematic") == spec.points("ci")
    for view in ("lvs", "extracted"):          # post-layout views keep their own points
        assert short.view_points(row, view) == spec.points("postlayout")
    assert len(spec.points("ci")) == 8
    assert len(spec.view_points(spec.rows["gm_variation"], "schematic")) == 30


def test_a_spec_without_the_short_forms_points_has_no_short_form(spec):
    from dataclasses import replace
    bare = replace(spec, corner_sets={k: v for k, v in spec.corner_sets.items() if k != "ci"})
    with pytest.raises(S.SpecError, match="no corner set ci"):
        bare.short()


def _record_run(spec, cell: str, form: str) -> flow.SignoffRun:
    """The committed record of ``cell`` cut to the ci points (the post-layout views whole),
    as a run of ``form``."""
    rec = flow.load_record(cell)
    ci = {S._key(p) for p in spec.points("ci")}
    run = flow.SignoffRun(cell=cell, measurements=[
        m for m in rec.measurements if m.view != "schematic" or S._key(m.point) in ci],
        gates=list(rec.gates))
    run.info.update(rec.info, form=form)
    return run


@pytest.mark.parametrize("cell", ["fda", "input_stage"])
def test_a_short_run_is_judged_at_ci_and_never_read_as_a_full_one(spec, cell):
    short = _record_run(spec, cell, "short")
    assert flow.spec_of(spec, short).rows["dc_gain"].corners == "ci"
    vs = {v.row.id: v for v in flow.verdicts(spec, short)}
    assert vs["gm_variation"].n == 8 + (8 if cell == "input_stage" else 0)
    assert all(not v.missing for v in vs.values()), {k: v.missing for k, v in vs.items()}
    assert [f for f in flow.failures(spec, short) if f.startswith("row ")] == []
    # the same figures read as a full run: every other pvt30 point missing
    full = _record_run(spec, cell, "full")
    assert flow.spec_of(spec, full) is spec
    fails = [f for f in flow.failures(spec, full) if f.startswith("row ")]
    binding = [r for r in spec.block(cell).rows if spec.rows[r].binding]
    ci = {S._key(q) for q in spec.points("ci")}
    gone = [S.point_label(p) for p in spec.points("pvt30") if S._key(p) not in ci]
    assert len(gone) == 22
    assert fails == [f"row {r} unmet: 22 points missing ({', '.join(gone[:3])})"
                     for r in binding]
    # what prints it says which form it is
    text = flow.summary(spec, short)
    head = text.splitlines()[0]
    assert head.startswith(f"Sign-off run of {cell}") and "SHORT FORM" in head
    assert "from a run of the SHORT FORM" in text
    assert "SHORT FORM" not in flow.summary(spec, full)
    src = flow.judged_blocks(None, spec, {cell: short})[cell][2]
    assert "SHORT FORM" in src and "not a full sign-off" in src
    assert "full form" in flow.judged_blocks(None, spec, {cell: full})[cell][2]


def test_signoff_refuses_an_unknown_form(kit, spec):
    with pytest.raises(ValueError, match="sign-off form 'half'"):
        flow.signoff(kit, spec, "fda", form="half")


def test_the_cli_runs_the_short_form_with_short_and_writes_no_record(spec, monkeypatch,
                                                                     capsys):
    """``signoff`` is the full form and writes the committed record; ``signoff --short``
    runs the short form and writes none; ``--short`` is refused on other commands."""
    calls, written = [], []

    def fake(kit, spec_, cell, workers, with_layout, n, design=None, form="full"):
        calls.append(form)
        return _record_run(spec_, cell, form)

    monkeypatch.setattr(flow, "signoff", fake)
    monkeypatch.setattr(flow, "write_record", lambda run: written.append(run) or
                        flow.record_path(run.cell))
    assert cli.main(["signoff", "--cell", "fda", "--short"]) == 0
    out = capsys.readouterr().out
    assert calls == ["short"] and written == [] and "SHORT FORM" in out
    assert "record of this full sign-off" not in out
    monkeypatch.setattr(flow, "signoff", lambda *a, **k: calls.append(k.get("form")) or
                        flow.load_record("fda"))
    cli.main(["signoff", "--cell", "fda"])
    out = capsys.readouterr().out
    assert calls[-1] == "full" and len(written) == 1 and "record of this full sign-off" in out
    with pytest.raises(SystemExit) as e:
        cli.main(["check", "--short"])
    assert e.value.code == 2
    assert "--short is an option of signoff" in capsys.readouterr().err


def test_the_short_form_keeps_the_mc_point_the_nominal_and_the_swing_points(spec):
    """What a short run takes from the spec besides its rows' points: the Monte Carlo's
    point with its RES/CAP corners, the nominal check point (tt 3.3 V 27 C, a ci point),
    and the swing bench's named points (pvt30 points), as in the full form."""
    from lithe_tiler import large as L
    from lithe_tiler import mc as MC
    from lithe_tiler import steps
    short = spec.short()
    assert MC.mc_point(short) == MC.mc_point(spec) == {
        "mos": "tt", "vdd": 3.0, "temp": 27.0, "res": "typ", "cap": "typ"}
    pts = short.points("ci")
    ms = [S.Measurement("ugbw", 10.0 - i, p) for i, p in enumerate(pts)]
    got = steps.check_points(short, ms, ["ugbw"])["ugbw"]
    assert [S.point_label(p) for p in got] == ["tt 3.3V 27C", S.point_label(pts[-1])]
    assert got[0] == pts[0]
    names = L.parse_points(spec.benches["swing"]["points"])
    assert L._pvt_points(short, names) == L._pvt_points(spec, names)
    # the balanced unit comes with the slew row's bench: at its points in either form
    assert steps.union_points(short, ["slew"], "schematic") == pts
    assert steps.union_points(spec, ["slew"], "schematic") == spec.points("pvt30")


def test_make_lists_the_full_and_the_short_sign_off():
    """``make help`` names both forms and ``make ci-signoff`` runs the short one (asked as
    a make of its own: a test run under ``make test`` passes none of its make settings)."""
    import os
    import subprocess
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    out = subprocess.run(["make", "-s", "help"], cwd=S.SPECS.parent, capture_output=True,
                         text=True, check=True, env=env).stdout
    lines = {ln.split()[1]: ln for ln in out.splitlines() if ln.strip().startswith("make ")}
    assert "full sign-off" in lines["signoff"] and "reports/signoff_CELL.json" in lines["signoff"]
    assert "short form" in lines["ci-signoff"] and "no record" in lines["ci-signoff"]
    dry = subprocess.run(["make", "-n", "--no-print-directory", "ci-signoff"],
                         cwd=S.SPECS.parent, capture_output=True, text=True, check=True,
                         env=env).stdout
    assert "-m lithe_tiler signoff --cell fda" in dry and dry.strip().endswith("--short")


def test_no_release_is_cut_from_a_short_run(kit, tmp_path, monkeypatch, capsys):
    """A release is cut from full sign-offs: with every item built and every row met, a
    block whose last run is the short form refuses it (the same runs as full cut it,
    tests/test_cli.py)."""
    import yaml
    from lithe_tiler import report
    from test_cli import _runs, _spec_copy
    p = _spec_copy(tmp_path, monkeypatch, all_built=True)
    spec = S.load_spec(p)
    runs = _runs(kit, spec)
    runs["input_stage"].info["form"] = "short"
    monkeypatch.setattr(flow, "load_run", lambda cell: runs[cell])
    monkeypatch.setattr(report, "REPORTS", tmp_path / "reports")
    assert cli.main(["release", "r3"]) == 1
    out = capsys.readouterr().out
    assert "refused: input_stage: its last run is the SHORT FORM (rows of corner set pvt30 " \
           "held at corner set ci only, not a full sign-off): a release is cut from full " \
           "sign-offs" in out, out
    assert "fda: its last run" not in out
    assert yaml.safe_load(p.read_text())["released"] == []
    assert not (tmp_path / "reports").exists()
