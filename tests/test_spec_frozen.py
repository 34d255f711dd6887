"""The specification table as release 1 fixed it.

Release 1 confirmed every binding row from the hand analysis (reports/hand_analysis.json,
written by `make size`) and fixed the table. These tests fail on any later change of a
limit, a sense, a corner set or a revision record, and check that each recorded decision
agrees with the analysis it cites.
"""
import json
import re
from pathlib import Path

import pytest
import yaml

from lithe_tiler import spec as S

ROOT = Path(__file__).resolve().parent.parent

# row: (limit, sense, corners, binding, brief, revision, decision verdict)
FROZEN_ROWS = {
    "dc_gain":        (80.0, "min", "pvt30", True, 80.0, None, "confirmed"),
    "ugbw":           (5.0, "min", "pvt30", True, 5.0, None, "confirmed"),
    "phase_margin":   (55.0, "min", "pvt30", True, 55.0, None, "confirmed"),
    "gm_variation":   (15.0, "max", "pvt30", True, 15.0, None, "confirmed"),
    "supply_current": (400.0, "max", "pvt30", True, 400.0, None, "confirmed"),
    "cmfb_gain":      (60.0, "min", "pvt30", True, 60.0, None, "confirmed"),
    "slew":           (15.0, "min", "pvt30", False, 15.0, None, None),
    "noise":          (64.0, "max", "pvt30", False, 64.0, None, None),
    "psrr":           (None, "min", "pvt30", False, None, None, None),
    "cmrr":           (None, "min", "pvt30", False, None, None, None),
    "area":           (13625.0, "max", "none", False, 13625.0, None, None),
}
FROZEN_CORNER_SETS = {
    "pvt30": {"mos": ["tt", "ss", "ff", "sf", "fs"], "vdd": [3.0, 3.3], "temp": [-40, 27, 125],
              "pairs": {"tt": {"res": "typ", "cap": "typ"}, "ss": {"res": "wcs", "cap": "wcs"},
                        "ff": {"res": "bcs", "cap": "bcs"}, "sf": {"res": "typ", "cap": "typ"},
                        "fs": {"res": "typ", "cap": "typ"}}},
    "postlayout": {"points": [
        {"mos": "tt", "vdd": 3.3, "temp": 27, "rc": "typ"},
        {"mos": "ss", "vdd": 3.0, "temp": -40, "rc": "typ"},
        {"mos": "ss", "vdd": 3.0, "temp": 27, "rc": "typ"},
        {"mos": "ss", "vdd": 3.0, "temp": 125, "rc": "typ"}]},
}

# benches.<block>.<key>: the gate tolerances held here as fixed as the rows
FROZEN_TOLERANCES = {
    ("pex", "kpex_factor"): 2.0,
}


@pytest.fixture(scope="module")
def raw():
    return yaml.safe_load(S.DEFAULT_SPEC.read_text())


def _row_tuple(r: dict) -> tuple:
    dec = r.get("decision")
    return (None if r["limit"] is None else float(r["limit"]), r["sense"], r["corners"],
            bool(r["binding"]), None if r["brief"] is None else float(r["brief"]),
            r["revision"], dec["verdict"] if dec else None)


def test_table_is_fixed_at_release_1(raw):
    assert raw["frozen_at"] == "r1"
    got = {r["id"]: _row_tuple(r) for r in raw["rows"]}
    assert got == FROZEN_ROWS


def test_corner_sets_are_fixed(raw):
    assert raw["corner_sets"] == FROZEN_CORNER_SETS


def test_gate_tolerances_are_fixed(raw):
    got = {(b, k): raw["benches"][b][k] for b, k in FROZEN_TOLERANCES}
    assert got == FROZEN_TOLERANCES
    assert all(type(v) is float for v in got.values()), got


def test_a_changed_limit_sense_corner_set_or_revision_is_caught(raw):
    """The comparison above is not blind: each kind of change, planted, differs."""
    rows = {r["id"]: dict(r) for r in raw["rows"]}
    for field, value in (("limit", 79.0), ("sense", "max"), ("corners", "postlayout"),
                         ("revision", {"limit": 74, "reason": "x"})):
        changed = dict(rows["dc_gain"], **{field: value})
        assert _row_tuple(changed) != FROZEN_ROWS["dc_gain"], field
    cs = json.loads(json.dumps(raw["corner_sets"]))
    cs["pvt30"]["temp"] = [-40, 27, 85]
    assert cs != FROZEN_CORNER_SETS
    cs = json.loads(json.dumps(raw["corner_sets"]))
    cs["pvt30"]["pairs"]["ss"]["res"] = "typ"
    assert cs != FROZEN_CORNER_SETS


def test_every_point_carries_its_res_and_cap_corner(spec):
    """The one place the MOS/RES/CAP pairing is kept: every pvt30 point carries it, and the
    kit has each named corner."""
    from lithe_tiler.kit import load_kit
    kit = load_kit()
    pts = spec.points("pvt30")
    assert len(pts) == 30
    for p in pts:
        assert p["res"] in kit.res_corners and p["cap"] in kit.cap_corners, p
    by_mos = {p["mos"]: (p["res"], p["cap"]) for p in pts}
    assert by_mos == {"tt": ("typ", "typ"), "ss": ("wcs", "wcs"), "ff": ("bcs", "bcs"),
                      "sf": ("typ", "typ"), "fs": ("typ", "typ")}


def test_loader_refuses_pairs_that_miss_a_corner(tmp_path):
    raw = yaml.safe_load(S.DEFAULT_SPEC.read_text())
    del raw["corner_sets"]["pvt30"]["pairs"]["fs"]
    with pytest.raises(S.SpecError, match="pvt30: pairs must give each"):
        S.load_spec(_write(tmp_path, yaml.safe_dump(raw, sort_keys=False)))


def test_spec_loads_with_every_binding_decision():
    spec = S.load_spec()
    assert spec.frozen_at == "r1"
    for r in spec.rows.values():
        if r.binding:
            assert r.decision and r.decision["verdict"] in ("confirmed", "revised"), r.id
            assert r.decision["reason"].strip()


def test_decisions_agree_with_the_hand_analysis():
    """A binding row predicted to meet its brief figure at its worst PVT point stays at the
    brief's figure (confirmed); its reason quotes that worst prediction (within 1 %)."""
    pred = json.loads((ROOT / "reports" / "hand_analysis.json").read_text())["rows"]
    spec = S.load_spec()
    for r in spec.rows.values():
        if not r.binding:
            continue
        p = pred[r.id]
        worst = float(p["worst"])
        meets_brief = worst >= r.brief if r.sense == "min" else worst <= r.brief
        if meets_brief:
            assert r.decision["verdict"] == "confirmed" and r.limit == r.brief, r.id
        else:
            assert r.decision["verdict"] == "revised", r.id
        nums = [float(x) for x in re.findall(r"\d+(?:\.\d+)?", r.decision["reason"])]
        assert any(abs(x - worst) <= 0.01 * abs(worst) for x in nums), (r.id, worst)


def _write(tmp_path, text):
    p = tmp_path / "spec.yaml"
    p.write_text(text)
    return p


def test_loader_refuses_a_decision_that_disagrees_with_the_revision(tmp_path):
    text = S.DEFAULT_SPEC.read_text()
    bad = text.replace("verdict: confirmed", "verdict: revised", 1)
    with pytest.raises(S.SpecError, match="dc_gain: decision 'revised' does not agree"):
        S.load_spec(_write(tmp_path, bad))


def test_loader_refuses_a_fixed_table_without_a_decision(tmp_path):
    raw = yaml.safe_load(S.DEFAULT_SPEC.read_text())
    del raw["rows"][0]["decision"]
    with pytest.raises(S.SpecError, match="dc_gain: the table was fixed at r1"):
        S.load_spec(_write(tmp_path, yaml.safe_dump(raw, sort_keys=False)))


def test_loader_refuses_a_decision_without_a_reason(tmp_path):
    raw = yaml.safe_load(S.DEFAULT_SPEC.read_text())
    raw["rows"][1]["decision"]["reason"] = " "
    with pytest.raises(S.SpecError, match="ugbw: a decision is"):
        S.load_spec(_write(tmp_path, yaml.safe_dump(raw, sort_keys=False)))
