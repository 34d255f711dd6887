"""The specification table as milestone r1 fixed it: a limit never changes.

Milestone r1 confirmed every binding row from the hand analysis
(reports/hand_analysis.json, written by `make size`) and fixed the table. These tests fail
on any later change of a limit, a sense, a row's views or corner set, a corner set or its
RES/CAP pairing, the Monte Carlo's sample counts and seeds, or a gate tolerance; and check
that each recorded decision agrees with the analysis it cites. The specification holds no
revision mechanism.
"""
import json
import re
from pathlib import Path

import pytest
import yaml

from lithe_tiler import spec as S

ROOT = Path(__file__).resolve().parent.parent

# row: (limit, sense, corners, views, binding, decision verdict)
FROZEN_ROWS = {
    "dc_gain":        (80.0, "min", "pvt30", ("schematic",), True, "confirmed"),
    "ugbw":           (5.0, "min", "pvt30", ("schematic",), True, "confirmed"),
    "phase_margin":   (55.0, "min", "pvt30", ("schematic",), True, "confirmed"),
    "gm_variation":   (15.0, "max", "pvt30", ("schematic", "lvs", "extracted"), True, "confirmed"),
    "supply_current": (400.0, "max", "pvt30", ("schematic",), True, "confirmed"),
    "cmfb_gain":      (60.0, "min", "pvt30", ("schematic",), True, "confirmed"),
    # the CM loop under signal (the FDA as a balanced SAR driver), added after r1
    "balanced_cm":    (10.0, "max", "pvt30", ("schematic",), True, "confirmed"),
    "icm_cm_error":   (5.0, "max", "pvt30", ("schematic",), True, "confirmed"),
    "swing_ratio":    (1.0, "min", "pvt30", ("schematic",), True, "confirmed"),
    "swing_cm_move":  (20.0, "max", "pvt30", ("schematic",), True, "confirmed"),
    "slew":           (15.0, "min", "pvt30", ("schematic",), False, None),
    "noise":          (64.0, "max", "pvt30", ("schematic",), False, None),
    "psrr":           (None, "min", "pvt30", ("schematic",), False, None),
    "cmrr":           (None, "min", "pvt30", ("schematic",), False, None),
    "thd":            (-60.0, "max", "pvt30_3v0", ("schematic",), False, None),
    "area":           (13625.0, "max", "none", ("layout",), False, None),
}
# benches.<block>.<key>: the Monte Carlo's and the rejection benches' counts, seeds and point
FROZEN_MC = {
    ("mc", "n_ci"): 40, ("mc", "seed"): 20261216, ("mc", "mos"): "tt", ("mc", "vdd"): 3.0,
    ("mc", "temp"): 27, ("mc", "yield_min"): 0.95, ("mc", "variation"): "global+local",
    ("rejection", "k"): 8, ("rejection", "seed"): 20261217,
}
FROZEN_CORNER_SETS = {
    "pvt30": {"mos": ["tt", "ss", "ff", "sf", "fs"], "vdd": [3.0, 3.3], "temp": [-40, 27, 125],
              "pairs": {"tt": {"res": "typ", "cap": "typ"}, "ss": {"res": "wcs", "cap": "wcs"},
                        "ff": {"res": "bcs", "cap": "bcs"}, "sf": {"res": "typ", "cap": "typ"},
                        "fs": {"res": "typ", "cap": "typ"}}},
    "pvt30_3v0": {"mos": ["tt", "ss", "ff", "sf", "fs"], "vdd": [3.0], "temp": [-40, 27, 125],
                  "pairs": {"tt": {"res": "typ", "cap": "typ"}, "ss": {"res": "wcs", "cap": "wcs"},
                            "ff": {"res": "bcs", "cap": "bcs"}, "sf": {"res": "typ", "cap": "typ"},
                            "fs": {"res": "typ", "cap": "typ"}}},
    "postlayout": {"points": [
        {"mos": "tt", "vdd": 3.3, "temp": 27, "rc": "typ"},
        {"mos": "ss", "vdd": 3.0, "temp": -40, "rc": "typ"},
        {"mos": "ss", "vdd": 3.0, "temp": 27, "rc": "typ"},
        {"mos": "ss", "vdd": 3.0, "temp": 125, "rc": "typ"}]},
    # the short form (CI): the nominal point and each binding pvt30 row's worst of the last
    # full sign-off (tests/test_ci_points.py recomputes it from the committed records)
    "ci": {"points": [
        {"mos": "tt", "vdd": 3.3, "temp": 27, "res": "typ", "cap": "typ"},
        {"mos": "ff", "vdd": 3.0, "temp": 125, "res": "bcs", "cap": "bcs"},
        {"mos": "ss", "vdd": 3.0, "temp": 125, "res": "wcs", "cap": "wcs"},
        {"mos": "ff", "vdd": 3.3, "temp": 125, "res": "bcs", "cap": "bcs"},
        {"mos": "sf", "vdd": 3.3, "temp": -40, "res": "typ", "cap": "typ"},
        {"mos": "sf", "vdd": 3.0, "temp": 125, "res": "typ", "cap": "typ"},
        {"mos": "tt", "vdd": 3.3, "temp": -40, "res": "typ", "cap": "typ"},
        {"mos": "ss", "vdd": 3.0, "temp": -40, "res": "wcs", "cap": "wcs"}]},
}

# benches.<block>.<key>: the gate tolerances held here as fixed as the rows
FROZEN_TOLERANCES = {
    # sign-off gates: second methods, cross-checks, extraction
    ("crosscheck", "dc_gain_db"): 1.0, ("crosscheck", "ugbw_rel"): 0.10,
    ("crosscheck", "pm_deg"): 5.0, ("crosscheck", "cmfb_db"): 3.0,
    ("crosscheck", "supply_rel"): 0.02,
    ("gm", "dc_check_points"): 5, ("gm", "dc_check_tol"): 0.05,
    ("gm", "one_pair_frac"): 0.01, ("gm", "lvs_view_tol"): 0.05,
    ("pex", "kpex_factor"): 2.0, ("pex", "w_sum_tol"): 0.01,
    ("analysis", "gm_tol"): 0.20, ("analysis", "boundary_tol"): 0.100,
    ("analysis", "pair_frac"): 0.10, ("analysis", "boundary_lo"): 0.10,
    ("analysis", "boundary_hi"): 0.90,
    ("mc", "same_draw_rel"): 1.0e-4, ("mc", "same_draw_v"): 1.0e-4, ("mc", "offset_tol"): 1.0e-5,
    ("noise", "xcheck_rel"): 0.05,
    ("rejection", "xcheck_db"): 0.5, ("rejection", "same_sample_v"): 1.0e-8,
    ("slew", "xcheck_rel"): 0.15, ("slew", "xcheck_settle_rel"): 0.25,
    ("swing", "drop_db"): 6.0, ("swing", "xcheck_db"): 1.0,
    ("balanced", "xcheck_rel"): 0.05, ("balanced", "xcheck_abs_mV"): 0.5,
    ("balanced_lg", "cm_db_min"): 60.0, ("balanced_lg", "cm_pm_min"): 55.0,
    ("balanced_lg", "xcheck_db"): 1.0,
    ("icm", "xcheck_mV"): 0.5,
    ("follow", "follow_mV"): 10.0, ("follow", "state_mV"): 1.0, ("follow", "required"): "3.0 2.0; 3.3 2.2",
    ("follow", "xcheck_cm_mV"): 1.0, ("follow", "xcheck_cm_rel"): 0.01, ("follow", "xcheck_swing_V"): 0.02,
    ("thd", "xcheck_db"): 3.0, ("thd", "xcheck_floor_db"): -80.0,
    # the characterisation tables' checks, the layout's latch-up check, the sizing's targets
    ("charz", "ids_on"): 1.0e-7, ("charz", "ids_ratio_lo"): 0.95, ("charz", "ids_ratio_hi"): 1.1,
    ("charz", "neg_g_rel"): 1.0e-6, ("charz", "kratio_lo"): 1.5, ("charz", "kratio_hi"): 6.0,
    ("layout", "lu_margin"): 0.5,
    # a drawn cell's extraction check: each rppd R and each cap_cmim C against the schematic
    ("layout", "r_extract_rel"): 0.01, ("layout", "c_extract_rel"): 0.03,
    ("sizing", "ugbw_margin"): 1.2, ("sizing", "pm_margin"): 5.0, ("sizing", "gain_margin"): 6.0,
    ("sizing", "cmfb_margin"): 6.0, ("sizing", "supply_use"): 0.9, ("sizing", "sat_margin"): 0.1,
    ("sizing", "fold_sat_margin"): 0.1, ("sizing", "p2_over_ugf"): 1.0,
    ("sizing", "op_supply_tol"): 0.20,
    # the committed record of the last full sign-off against CI's figures at shared points
    ("record", "repeat_rel"): 1.0e-3,
}
# benches.<block>.<key> no gate judges with: how a bench drives and reads its circuit (a
# frequency, a step, a time, a sweep's span, a fit window, a source). Every other key of
# every bench block is frozen above or in FROZEN_MC.
BENCH_SETTINGS = {
    ("loop_gain", k) for k in ("cl", "fstart", "fstop", "ppd")} | {
    ("supply", "vcm_step"), ("gm", "vcm_step"), ("mc", "vcm_step")} | {
    ("crosscheck", k) for k in ("ol_span", "ol_points", "ol_window", "l_break", "c_break",
                                "lc_fstart")} | {
    ("noise", k) for k in ("f_row", "fstart", "fstop", "ppd")} | {
    ("rejection", k) for k in ("freq", "dc_step")} | {
    ("slew", k) for k in ("step", "t_rise", "t_edge", "t_hold", "t_max", "settle_frac",
                          "final_frac")} | {
    ("swing", k) for k in ("vstep", "vmax_frac", "delta", "f0", "points")} | {
    ("balanced", k) for k in ("vin_p", "vin_n", "r_in", "r_f", "cm_step")} | {
    ("balanced_lg", k) for k in ("f0", "l_break", "c_break")} | {
    ("icm", k) for k in ("vcm_step", "check_points")} | {
    ("follow", k) for k in ("r_in", "r_f", "vstep", "beyond", "ramp_time", "ramp_tmax",
                            "kick_i", "kick_t", "kick_settle")} | {
    ("thd", k) for k in ("vpp", "freq", "periods_settle", "periods", "tstep", "harmonics")}


@pytest.fixture(scope="module")
def raw():
    return yaml.safe_load(S.DEFAULT_SPEC.read_text())


def _row_tuple(r: dict) -> tuple:
    dec = r.get("decision")
    return (None if r["limit"] is None else float(r["limit"]), r["sense"], r["corners"],
            tuple(r.get("views", ["schematic"])), bool(r["binding"]),
            dec["verdict"] if dec else None)


def test_table_is_fixed_at_milestone_r1(raw):
    assert raw["frozen_at"] == "r1"
    got = {r["id"]: _row_tuple(r) for r in raw["rows"]}
    assert got == FROZEN_ROWS
    assert not any("revision" in r for r in raw["rows"])


def test_mc_counts_and_seeds_are_fixed(raw):
    got = {(b, k): raw["benches"][b][k] for b, k in FROZEN_MC}
    assert got == FROZEN_MC


def test_corner_sets_are_fixed(raw):
    assert raw["corner_sets"] == FROZEN_CORNER_SETS


def test_gate_tolerances_are_fixed(raw):
    got = {(b, k): raw["benches"][b][k] for b, k in FROZEN_TOLERANCES}
    assert got == FROZEN_TOLERANCES
    # read as the type the loader holds it to (a number, not a string YAML 1.1 made of it)
    bad = {bk: v for bk, v in got.items() if type(v) is not S.BENCH_KEYS[bk[0]][bk[1]]}
    assert bad == {}


def test_every_bench_key_is_frozen_or_a_setting(raw):
    """A key of a bench block is either judged with (frozen here or in FROZEN_MC) or
    how a bench runs (BENCH_SETTINGS): a new tolerance cannot join the spec unfrozen."""
    keys = {(b, k) for b, ks in S.BENCH_KEYS.items() for k in ks}
    frozen = set(FROZEN_TOLERANCES) | set(FROZEN_MC)
    assert keys == {(b, k) for b, ks in raw["benches"].items() for k in ks}
    assert not frozen & BENCH_SETTINGS
    assert keys - frozen - BENCH_SETTINGS == set()
    assert (frozen | BENCH_SETTINGS) - keys == set()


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
            assert r.decision and r.decision["verdict"] == "confirmed", r.id
            assert r.decision["reason"].strip()


def test_decisions_agree_with_the_hand_analysis():
    """Every binding row is predicted to meet its limit at its worst PVT point (confirmed);
    its reason quotes that worst prediction (within 1 %)."""
    pred = json.loads((ROOT / "reports" / "hand_analysis.json").read_text())["rows"]
    spec = S.load_spec()
    for r in spec.rows.values():
        if not r.binding:
            continue
        p = pred[r.id]
        worst = float(p["worst"])
        assert r.passes(worst), (r.id, worst)
        assert r.decision["verdict"] == "confirmed", r.id
        nums = [float(x) for x in re.findall(r"\d+(?:\.\d+)?", r.decision["reason"])]
        assert any(abs(x - worst) <= 0.01 * abs(worst) for x in nums), (r.id, worst)


def _write(tmp_path, text):
    p = tmp_path / "spec.yaml"
    p.write_text(text)
    return p


def test_loader_refuses_a_revised_decision_or_a_revision(tmp_path):
    """A limit never changes: a decision other than confirmed, or a revision record, is
    refused."""
    text = S.DEFAULT_SPEC.read_text()
    bad = text.replace("verdict: confirmed", "verdict: revised", 1)
    with pytest.raises(S.SpecError, match="dc_gain: a decision is .*a limit never changes"):
        S.load_spec(_write(tmp_path, bad))
    raw = yaml.safe_load(text)
    raw["rows"][0]["revision"] = {"limit": 74, "reason": "x"}
    with pytest.raises(S.SpecError, match=r"rows\[0\]\.revision.*unknown key|revision: unknown key"):
        S.load_spec(_write(tmp_path, yaml.safe_dump(raw, sort_keys=False)))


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
