"""The spec file and its checker: every row of the requirement, limits just past and just
inside on both senses, a missing figure the worst wherever it stands (both orders), no
revision of a limit, the requirement's items held against the repository, the one UNMET
list, and the yield gate."""
import math

import pytest
import yaml

from lithe_tiler import spec as S

BINDING = {"dc_gain": (80, "dB", "min"), "ugbw": (5, "MHz", "min"),
           "phase_margin": (55, "deg", "min"), "gm_variation": (15, "%", "max"),
           "supply_current": (400, "uA", "max"), "cmfb_gain": (60, "dB", "min")}
STRETCH = {"slew": 15, "noise": 64, "psrr": None, "cmrr": None, "area": 13625}


@pytest.fixture(scope="module")
def spec():
    return S.load_spec()


def test_every_row_of_the_requirement_is_in_the_spec(spec):
    for rid, (lim, unit, sense) in BINDING.items():
        r = spec.rows[rid]
        assert (r.limit, r.unit, r.sense, r.binding) == (lim, unit, sense, True)
    for rid, lim in STRETCH.items():
        assert spec.rows[rid].binding is False and spec.rows[rid].limit == lim
    assert spec.rows["cmrr"].reference == 197.5 and "sec. 2" in spec.rows["cmrr"].source
    assert spec.rows["cmrr"].source.startswith("Constant transconductance rail-to-rail FDA")
    assert len(spec.points("pvt30")) == 30


def _all_points(spec, row, value, view="schematic"):
    return [S.Measurement(row.id, value, p, view) for p in spec.view_points(row, view)]


@pytest.mark.parametrize("rid", sorted(BINDING))
def test_just_past_fails_just_inside_passes(spec, rid):
    row = spec.rows[rid]
    step = 1e-6 * max(1.0, abs(row.limit))
    past = row.limit - step if row.sense == "min" else row.limit + step
    inside = row.limit + step if row.sense == "min" else row.limit - step
    for value, want in ((past, "fail"), (inside, "met"), (row.limit, "met")):
        ms = []
        for view in row.views:
            ms += _all_points(spec, row, inside, view)
        ms[7].value = value           # one point only carries the figure under test
        v = {x.row.id: x for x in S.check(spec, ms)}[rid]
        assert v.status == want, (rid, value, v.status)
        assert (rid in [u.row.id for u in S.unmet([v])]) == (want != "met")


def test_worst_is_min_for_min_rows_and_max_for_max_rows(spec):
    row = spec.rows["ugbw"]
    ms = _all_points(spec, row, 9.0)
    ms[3].value = 6.0
    ms[4].value = 12.0
    v = {x.row.id: x for x in S.check(spec, ms)}["ugbw"]
    assert v.worst == 6.0 and v.margin == pytest.approx(1.0)
    row = spec.rows["gm_variation"]
    ms = _all_points(spec, row, 5.0) + _all_points(spec, row, 5.0, "extracted") + \
        _all_points(spec, row, 5.0, "lvs")
    ms[3].value = 2.0
    ms[4].value = 11.0
    v = {x.row.id: x for x in S.check(spec, ms)}["gm_variation"]
    assert v.worst == 11.0 and v.margin == pytest.approx(4.0)


def test_missing_point_or_view_keeps_row_unmet(spec):
    row = spec.rows["gm_variation"]
    full = _all_points(spec, row, 5.0) + _all_points(spec, row, 5.0, "lvs") + \
        _all_points(spec, row, 5.0, "extracted")
    assert {x.row.id: x for x in S.check(spec, full)}["gm_variation"].status == "met"
    v = {x.row.id: x for x in S.check(spec, full[1:])}["gm_variation"]
    assert v.status == "unmet" and len(v.missing) == 1
    v = {x.row.id: x for x in S.check(spec, _all_points(spec, row, 5.0))}["gm_variation"]
    assert v.status == "unmet" and len(v.missing) == 2 * len(spec.points("postlayout"))


def test_a_nan_figure_is_the_worst_in_either_order(spec):
    """[90, nan, 85] and [nan, 90, 85] judge alike: the NaN point is the worst and fails."""
    for rid in ("dc_gain", "gm_variation"):
        row = spec.rows[rid]
        good = row.limit + 10 if row.sense == "min" else row.limit - 10
        worse = row.limit + 5 if row.sense == "min" else row.limit - 5
        for vals in ([good, math.nan, worse], [math.nan, good, worse], [good, worse, math.nan]):
            i = row.worst(vals)
            assert math.isnan(vals[i]), (rid, vals)
            ms = []
            for view in row.views:
                ms += _all_points(spec, row, good, view)
            for k, x in enumerate(vals):
                ms[k].value = x
            v = {x.row.id: x for x in S.check(spec, ms)}[rid]
            assert v.status == "fail" and math.isnan(v.worst), (rid, vals)
            assert v.worst_at == S.point_label(ms[i].point)
            assert v.failing == [S.point_label(ms[k].point) for k, x in enumerate(vals)
                                 if math.isnan(x)]


@pytest.mark.parametrize("sense,vals,want", [
    ("min", [3.0, 1.0, 2.0], 1), ("min", [1.0, 3.0, 2.0], 0),
    ("max", [3.0, 1.0, 2.0], 0), ("max", [1.0, 3.0, 2.0], 1),
    ("min", [None, 1.0], 0), ("max", [1.0, None], 1)])
def test_worst_index_takes_the_sense_in_both_orders(sense, vals, want):
    """Unequal inputs in both orders: swapping min and max in the code fails."""
    assert S.worst_index(vals, sense) == want
    with pytest.raises(ValueError):
        S.worst_index([], sense)


def test_a_missing_figure_never_passes_and_has_no_margin(spec):
    row = spec.rows["ugbw"]
    assert not row.passes(math.nan) and not row.passes(None)
    assert math.isnan(row.margin(math.nan)) and row.margin(6.0) == pytest.approx(1.0)
    assert spec.rows["psrr"].passes(math.nan)          # no limit: measured and printed only


def test_the_unmet_list_before_any_run(spec):
    """With no run, every item not built and every row of every block with a view stands in
    the list, the rows as having no figure; nothing of it fails CI."""
    judged = {name: (None, "no sign-off run of this block yet") for name in spec.blocks}
    lines = S.unmet_lines(spec, judged)
    built = {it.id for it in spec.items if it.built}
    assert [x.name for x in lines if x.kind == "not built"] == \
        [it.id for it in spec.items if not it.built]
    assert not built & {x.name for x in lines if x.kind == "not built"}
    rows = {x.name for x in lines if x.kind == "no figure"}
    assert rows == {f"{r} ({b})" for b, blk in spec.blocks.items() for r in blk.rows
                    if set(spec.rows[r].views) & set(blk.views)}
    assert not any(x.fails_ci for x in lines)
    text = S.format_unmet(lines)
    assert text.splitlines()[0].startswith(f"UNMET: {len(lines)} (not built ")
    assert "NOT BUILT fda_layout:" in text and "NO FIGURE dc_gain (fda):" in text


def test_the_unmet_list_names_a_missing_stretch_row_and_a_failing_binding_row(spec):
    """A stretch row past its limit stands in the list with its worst figure and point and
    fails nothing; a binding row past its limit at one point fails CI; a row met is not
    listed; a row with points missing stands with the count."""
    def block_verdicts(overrides):
        ms = []
        for rid in spec.blocks["fda"].rows:
            row = spec.rows[rid]
            if "schematic" not in row.views:
                continue
            # well inside: twice a floor, half a ceiling (a negative limit, THD in dB,
            # moved the same distance the other way)
            good = 1.0 if row.limit is None else (row.limit + abs(row.limit)
                                                 if row.sense == "min"
                                                 else row.limit - abs(row.limit) / 2)
            ms += _all_points(spec, row, good)
        for rid, k, x in overrides:
            [m for m in ms if m.row == rid][k].value = x
        return S.check(spec, ms, spec.blocks["fda"])

    lines = S.unmet_lines(spec, {"fda": (block_verdicts([]), "")})
    assert not [x for x in lines if x.kind != "not built"]
    lines = S.unmet_lines(spec, {"fda": (block_verdicts([("slew", 4, 3.79),
                                                         ("ugbw", 9, 4.99)]), "")})
    rows = {x.name: x for x in lines if x.kind != "not built"}
    assert set(rows) == {"slew (fda)", "ugbw (fda)"}
    assert rows["slew (fda)"].kind == "misses" and not rows["slew (fda)"].fails_ci
    assert "worst 3.79 V/us at " in rows["slew (fda)"].text
    assert ">= 15 V/us" in rows["slew (fda)"].text
    assert rows["ugbw (fda)"].fails_ci and "worst 4.99 MHz" in rows["ugbw (fda)"].text
    vs = block_verdicts([])
    v = next(x for x in vs if x.row.id == "noise")
    v.missing.append("tt 3.3V 27C")
    lines = S.unmet_lines(spec, {"fda": (vs, "")})
    assert [str(x) for x in lines if x.kind == "missing"] == \
        ["MISSING noise (fda): stretch, measured at 30 points, 1 missing (tt 3.3V 27C)"]


def test_each_item_state_agrees_with_the_repository(spec):
    """A view item is built when its block has that view; a bench item when a row names
    the bench or the sign-off registers it; a fault item when its patch file exists; a
    cell item naming design files when they all exist; a row item when some block holds the
    row in a view it has."""
    from lithe_tiler import flow
    root = S.SPECS.parent
    benches = set(flow.BENCHES) | {r.bench for r in spec.rows.values()}
    for it in spec.items:
        if it.kind == "view" and it.block:
            assert it.built == (it.view in spec.blocks[it.block].views), it.id
        if it.kind == "bench" and it.bench:
            assert it.built == (it.bench in benches), it.id
        if it.kind == "fault":
            assert it.built == bool(it.patch and (root / "tests" / "faults" /
                                                  f"{it.patch}.patch").is_file()), it.id
        if it.kind == "cell" and it.design:            # its test cells' design files
            assert it.built == all((root / p).is_file() for p in it.design.split()), it.id
        if it.kind == "row":
            assert it.built == any(it.id in b.rows and set(spec.rows[it.id].views) & set(b.views)
                                   for b in spec.blocks.values()), it.id
    assert {it.id for it in spec.items if it.kind == "row"} == set(spec.rows)


def test_an_item_not_built_needs_a_reason(tmp_path):
    raw = yaml.safe_load(S.DEFAULT_SPEC.read_text())
    raw["requirement"][-1] = {"id": "x", "kind": "cell", "what": "w", "state": "not built"}
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(raw))
    with pytest.raises(S.SpecError, match="requirement item x: an item not built says why"):
        S.load_spec(p)
    raw["requirement"][-1] = {"id": "x", "kind": "cell", "what": "w", "state": "half"}
    p.write_text(yaml.safe_dump(raw))
    with pytest.raises(S.SpecError, match="state 'half'"):
        S.load_spec(p)


def _spec_with(tmp_path, rid, **changes):
    raw = yaml.safe_load(S.DEFAULT_SPEC.read_text())
    for r in raw["rows"]:
        if r["id"] == rid:
            r.update(changes)
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(raw))
    return p


def test_no_revision_and_a_sense_is_min_or_max(tmp_path):
    """A limit never changes: the spec has no revision record to change it with."""
    with pytest.raises(S.SpecError, match="revision: unknown key"):
        S.load_spec(_spec_with(tmp_path, "ugbw", revision={"limit": 4.0, "reason": "r"}))
    with pytest.raises(S.SpecError, match="sense"):
        S.load_spec(_spec_with(tmp_path, "ugbw", sense="above"))


def test_out_of_reach_needs_three_attempts(tmp_path):
    att = [{"what": f"attempt {i}", "figure": 4.0 + i} for i in range(2)]
    with pytest.raises(S.SpecError, match="slew: out_of_reach needs its analysis and three"):
        S.load_spec(_spec_with(tmp_path, "slew", out_of_reach={"analysis": "a", "attempts": att}))
    att.append({"what": "attempt 2", "figure": 6.0})
    row = S.load_spec(_spec_with(tmp_path, "slew", out_of_reach={"analysis": "SR = I/C",
                                                                 "attempts": att})).rows["slew"]
    assert row.reachable_out() and not S.load_spec().rows["slew"].reachable_out()


def test_yield_gate_just_past_and_inside(spec):
    lim = spec.rows["gm_variation"].limit
    n = spec.benches["mc"]["n_ci"]
    need = int(round(spec.benches["mc"]["yield_min"] * n))
    good = [lim - 1.0] * need + [lim + 1.0] * (n - need)
    bad = [lim - 1.0] * (need - 1) + [lim + 1.0] * (n - need + 1)
    assert S.check_yield(spec, "gm_variation", good).ok
    assert not S.check_yield(spec, "gm_variation", bad).ok
    with pytest.raises(S.SpecError):
        S.check_yield(spec, "gm_variation", [])
