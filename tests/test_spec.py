"""The spec file and its checker: every binding row of the brief, limits just past and
just inside on both senses, the one-revision rule, the UNMET list and the yield gate."""
from pathlib import Path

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


def test_every_brief_row_is_in_the_spec(spec):
    for rid, (lim, unit, sense) in BINDING.items():
        r = spec.rows[rid]
        assert (r.limit, r.brief, r.unit, r.sense, r.binding) == (lim, lim, unit, sense, True)
    for rid, lim in STRETCH.items():
        assert spec.rows[rid].binding is False and spec.rows[rid].limit == lim
    assert spec.rows["cmrr"].paper == 197.5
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


def test_unmet_list_names_unmeasured_binding_rows(spec):
    verdicts = S.check(spec, [])
    assert {v.row.id for v in S.unmet(verdicts)} == set(BINDING)
    text = S.format_unmet(verdicts)
    assert text.splitlines()[0] == "UNMET binding rows: 6"
    assert all(f"UNMET {rid}:" in text for rid in BINDING)
    # stretch rows never enter the list, even failing
    row = spec.rows["slew"]
    v = S.check(spec, _all_points(spec, row, 1.0))
    assert "slew" not in {x.row.id for x in S.unmet(v)}


def _spec_with(tmp_path, rid, **changes):
    raw = yaml.safe_load(S.DEFAULT_SPEC.read_text())
    for r in raw["rows"]:
        if r["id"] == rid:
            r.update(changes)
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(raw))
    return p


@pytest.mark.parametrize("rid,new,ok", [
    ("gm_variation", 30.0, True), ("gm_variation", 30.1, False),      # factor 2 up
    ("gm_variation", 7.5, True), ("gm_variation", 7.4, False),        # factor 2 down
    ("dc_gain", 74.0, True), ("dc_gain", 73.9, False),                # 6 dB
    ("phase_margin", 45.0, True), ("phase_margin", 44.9, False),      # 10 degrees
])
def test_one_revision_by_a_factor_of_two_at_most(tmp_path, rid, new, ok):
    p = _spec_with(tmp_path, rid, revision={"limit": new, "reason": "hand analysis, release 1"},
                   decision={"verdict": "revised", "reason": "hand analysis, release 1"})
    if ok:
        assert S.load_spec(p).rows[rid].limit == new
    else:
        with pytest.raises(S.SpecError, match=rid):
            S.load_spec(p)


def test_revision_needs_a_reason_and_limit_stays_the_briefs(tmp_path):
    with pytest.raises(S.SpecError, match="reason"):
        S.load_spec(_spec_with(tmp_path, "ugbw", revision={"limit": 4.0, "reason": " "}))
    with pytest.raises(S.SpecError, match="brief"):
        S.load_spec(_spec_with(tmp_path, "ugbw", limit=4.0))
    with pytest.raises(S.SpecError, match="sense"):
        S.load_spec(_spec_with(tmp_path, "ugbw", sense="above"))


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
