"""The loop gains of the FDA where it is used (lithe_tiler/cmloop.py, bench ``balanced_lg``):
the balanced-amplifier paper's unit with Tian's probe at both outputs; gate
``balanced_cm_loop`` (the CM return ratio positive at DC, >= 60 dB, >= 55 deg at every
point) and its second method (gate ``xcheck_balanced_cm_loop``: Blackman's impedance ratio
with the loop broken by L/C at the FDA's sense and input pins).

* The limits are the requirement's figures, held in the spec and frozen.
* Each gate through the function the sign-off calls: just past each limit (fail) and just
  inside (pass), each term, one point failing among passing ones, a missing figure, no
  point; the worst named on unequal inputs in both orders.
* The plan: the bench comes with the balanced unit's bench, at its points, with its gates.
* One real run at tt 3.3 V 27 C through the sign-off's bench function: the figures, the
  second method, the sign against the unity-feedback loop-gain bench, the INFO lines.
"""
import math
from dataclasses import replace

import numpy as np
import pytest

from lithe_tiler import amp as A
from lithe_tiler import cmloop as CL
from lithe_tiler import flow
from lithe_tiler import sim
from lithe_tiler import smallsig as SS
from lithe_tiler import spec as S
from lithe_tiler import steps
from lithe_tiler.design import load_design

NOM = "tt 3.3V 27C"
OK_DB, OK_PM = 137.0, 75.0          # a point well inside both limits


def _cfg(spec):
    return spec.benches["balanced_lg"]


# ------------------------------------------------------------------ the spec
def test_the_limits_are_the_requirements_figures(spec):
    cfg = _cfg(spec)
    assert cfg["cm_db_min"] == 60.0 and cfg["cm_pm_min"] == 55.0
    assert cfg["xcheck_db"] == 1.0
    # the break leaves far less than a 1e-6 part of a 137 dB loop through it at f0
    w = 2 * math.pi * cfg["f0"]
    assert 1 / (w * w * cfg["l_break"] * cfg["c_break"]) < 1e-10
    item = next(it for it in spec.items if it.id == "bench_balanced_lg")
    assert item.built and item.bench == "balanced_lg"


# ------------------------------------------------------------------ gate balanced_cm_loop
def _items(n=5, db=OK_DB, pm=OK_PM):
    return [(f"p{i}", 10 ** (db / 20), db, pm) for i in range(n)]


@pytest.mark.parametrize("db,ok", [(59.9, False), (60.1, True)])
@pytest.mark.parametrize("where", [0, 2, 4])
def test_cm_loop_gate_dc_gain_just_past_and_inside_at_one_point(spec, db, ok, where):
    items = _items()
    items[where] = (f"p{where}", 10 ** (db / 20), db, OK_PM)
    g = CL.balanced_loop_gate(_cfg(spec), items)
    assert g.ok is ok, g.detail
    assert ("off at p%d" % where in g.detail) is (not ok)
    assert g.data["db"] == pytest.approx(db) and g.data["db_at"] == f"p{where}"


@pytest.mark.parametrize("pm,ok", [(54.9, False), (55.1, True)])
@pytest.mark.parametrize("where", [0, 2, 4])
def test_cm_loop_gate_margin_just_past_and_inside_at_one_point(spec, pm, ok, where):
    items = _items()
    items[where] = (f"p{where}", 10 ** (OK_DB / 20), OK_DB, pm)
    g = CL.balanced_loop_gate(_cfg(spec), items)
    assert g.ok is ok, g.detail
    assert ("off at p%d" % where in g.detail) is (not ok)
    assert g.data["pm"] == pytest.approx(pm) and g.data["pm_at"] == f"p{where}"


@pytest.mark.parametrize("t0", [-10 ** (OK_DB / 20), -1.0, 0.0])
@pytest.mark.parametrize("where", [0, 4])
def test_cm_loop_gate_fails_a_return_ratio_not_positive_at_dc(spec, t0, where):
    """A loop of the opposite sign (positive feedback) fails however large |T| and its
    'margin' are; it is then the least gain (nan) whatever the others."""
    items = _items()
    items[where] = (f"p{where}", t0, OK_DB + 10, OK_PM + 10)
    g = CL.balanced_loop_gate(_cfg(spec), items)
    assert not g.ok and "not positive at DC" in g.detail, g.detail
    assert math.isnan(g.data["db"]) and g.data["db_at"] == f"p{where}"


def test_cm_loop_gate_through_the_probes_own_figures(spec):
    """The figures as the sign-off forms them (amp.loop_figures): a one-pole loop of
    +61 dB passes, -61 dB (the same magnitude, the opposite sign) fails."""
    f = np.logspace(-3, 9, 601)
    for sign, ok in ((+1, True), (-1, False)):
        t = sign * 10 ** (61 / 20) / (1 + 1j * f / 1e3)
        lf = A.loop_figures(f, t)
        g = CL.balanced_loop_gate(_cfg(spec), [("p", lf.t0, lf.dc_db, lf.pm)])
        assert g.ok is ok, g.detail


@pytest.mark.parametrize("term", [1, 2, 3])
def test_cm_loop_gate_fails_a_missing_figure_and_no_point(spec, term):
    items = _items()
    x = list(items[1])
    x[term] = math.nan
    items[1] = tuple(x)
    assert not CL.balanced_loop_gate(_cfg(spec), items).ok
    assert not CL.balanced_loop_gate(_cfg(spec), []).ok


@pytest.mark.parametrize("order", [0, 1])
def test_cm_loop_gate_names_the_least_in_both_orders(spec, order):
    a = ("a", 10 ** (90 / 20), 90.0, 70.0)       # the least gain
    b = ("b", 10 ** (120 / 20), 120.0, 62.0)     # the least margin
    items = [a, b] if order == 0 else [b, a]
    g = CL.balanced_loop_gate(_cfg(spec), items)
    assert g.ok
    assert (g.data["db_at"], g.data["db"]) == ("a", 90.0)
    assert (g.data["pm_at"], g.data["pm"]) == ("b", 62.0)


# ------------------------------------------------------------------ gate xcheck_balanced_cm_loop
@pytest.mark.parametrize("k,ok", [(1.001, False), (0.999, True)])
@pytest.mark.parametrize("side", [+1, -1])
def test_xcheck_gate_just_past_and_inside_each_side(spec, k, ok, side):
    tol = _cfg(spec)["xcheck_db"]
    a = 10 ** (137.0 / 20)
    b = a * 10 ** (side * k * tol / 20)
    g = CL.balanced_loop_xcheck_gate(_cfg(spec), [(NOM, a, b), ("q", a, a)])
    assert g.ok is ok, g.detail
    assert g.name == "xcheck_balanced_cm_loop"


def test_xcheck_gate_fails_a_sign_a_hole_and_nothing(spec):
    a = 10 ** (137.0 / 20)
    cfg = _cfg(spec)
    assert not CL.balanced_loop_xcheck_gate(cfg, [(NOM, a, -a)]).ok
    assert not CL.balanced_loop_xcheck_gate(cfg, [(NOM, math.nan, a)]).ok
    assert not CL.balanced_loop_xcheck_gate(cfg, []).ok


def test_blackman_t_of_a_known_loop():
    z_open = 1.2e5
    for t in (7.5e6, 10.0, -0.5):
        assert CL.blackman_t(z_open / (1 + t), z_open).real == pytest.approx(t, rel=1e-9)
    with pytest.raises(CL.CmLoopError):
        CL.blackman_t(0, z_open)


# ------------------------------------------------------------------ check points and lines
class _R:
    def __init__(self, lab, mos, db, t0=1.0):
        self.point = {"mos": mos, "vdd": 3.3 if lab == NOM else 3.0,
                      "temp": 27.0 if lab == NOM else 125.0}
        self.cm = A.LoopFigures(t0=t0, dc_db=db, ugf=1e6, pm=70.0)


@pytest.mark.parametrize("order", [0, 1])
def test_second_method_takes_the_nominal_and_the_least_in_both_orders(order):
    nom, lo, hi = _R(NOM, "tt", 137.0), _R("x", "ff", 120.0), _R("y", "ss", 130.0)
    rs = [nom, lo, hi] if order == 0 else [hi, lo, nom]
    assert CL.balanced_lg_check_points(rs) == [nom, lo]
    bad = _R("z", "sf", 150.0, t0=-1.0)                # not positive: the least
    assert CL.balanced_lg_check_points(rs + [bad]) == [nom, bad]


def _info(db, cm_pm, dm_pm):
    return {"cm_t0": 10 ** (db / 20), "cm_db": db, "cm_ugf_MHz": 1.6, "cm_pm": cm_pm,
            "dm_t0": 1e5, "dm_db": 100.0, "dm_ugf_MHz": 3.0, "dm_pm": dm_pm}


@pytest.mark.parametrize("order", [0, 1])
def test_lines_print_the_nominal_and_each_worst_beside_the_unity_loop(order):
    bl = {NOM: _info(137.0, 76.0, 41.0), "a": _info(100.0, 75.0, 45.0),
          "b": _info(130.0, 60.0, 44.0), "c": _info(131.0, 74.0, 33.0),
          "d": _info(132.0, 73.0, 48.0)}
    keys = list(bl) if order == 0 else list(reversed(bl))
    run = flow.SignoffRun(cell="fda")
    run.info["balanced_lg"] = {k: bl[k] for k in keys}
    run.info["balanced_lg_limits"] = {"cm_db_min": 60.0, "cm_pm_min": 55.0}
    run.info["loops"] = {k: {"cmfb_gain": 145.7, "pm_cm": 74.8, "pm_dm": 80.0} for k in bl}
    ls = [x for x in CL.lines(run) if "balanced unit" in x]
    assert [x.split(" at ")[1].split(":")[0] for x in ls] == [NOM, "a", "b", "c"]
    assert all("CMFB gain 145.70 dB, CM PM 74.8 deg" in x and "(positive)" in x for x in ls)
    assert "differential loop in the unit: 100.00 dB, crossing 3 MHz, PM 33.0 deg" in ls[3]


# ------------------------------------------------------------------ the plan
def test_the_bench_comes_with_the_balanced_unit_and_brings_its_gates(spec):
    p = flow.plan(spec, spec.block("fda"), ("schematic",))
    assert p.benches["balanced_lg"] == ["schematic"]
    assert list(p.benches).index("balanced_lg") == list(p.benches).index("balanced") + 1
    assert {"balanced_cm_loop", "xcheck_balanced_cm_loop"} <= set(p.gates)
    rows = tuple(r for r in spec.block("fda").rows if r not in ("slew", "balanced_cm"))
    blk = replace(spec.block("fda"), rows=rows)
    q = flow.plan(replace(spec, blocks=dict(spec.blocks, fda=blk)), blk)
    assert "balanced_lg" not in q.benches and "balanced_cm_loop" not in q.gates


def test_the_bench_loads_the_points_models_and_draws_its_seed_first():
    for name in ("balanced_lg", "balanced_lg_lc"):
        text = (sim.BENCHES / f"{name}.sp.j2").read_text()
        assert "{{ f.libs(models) }}" in text, name
        assert ".control{{ f.mc(seed) }}" in text, name


# ------------------------------------------------------------------ a real run
@pytest.fixture(scope="module")
def nominal_run(kit, spec, tmp_path_factory):
    """The sign-off's bench function with pvt30 narrowed to tt 3.3 V 27 C, in a folder of
    the test's own; beside it the unity-feedback loop-gain bench at the same point."""
    root = tmp_path_factory.mktemp("balanced_lg")
    design = load_design(kit, "fda")
    nets = flow.write_netlists(kit, design, root / "net")
    pvt = dict(spec.corner_sets["pvt30"], mos=["tt"], vdd=[3.3], temp=[27])
    small = replace(spec, corner_sets=dict(spec.corner_sets, pvt30=pvt))
    mp = pytest.MonkeyPatch()
    mp.setattr(steps, "cell_dir", lambda cell: root / cell)
    run = flow.SignoffRun(cell="fda")
    ctx = flow.Ctx(kit, small, design, small.block("fda"), nets, 2, run, lambda *a: None)
    try:
        flow.BENCHES["balanced_lg"][0](ctx, ["schematic"])
    finally:
        mp.undo()
    nom = small.points("pvt30")[0]
    probe, pcell = A.write_probe_view(kit, nets["sp"], design.cell, root / "lg" / "probe.sp")
    # started from the closed loop's operating point, as the sign-off starts it
    nodes = SS.nodesets(kit, design, nets["sp"], [nom], root / "nodes", 1)
    unity, = A.run_loop_gain(kit, probe, pcell, [nom], root / "lg", design.operating,
                             spec.benches["loop_gain"], 1, nodes)
    return run, unity


def test_the_cm_return_ratio_at_tt_against_the_second_method(spec, nominal_run):
    run, unity = nominal_run
    v = run.info["balanced_lg"][NOM]
    # the requirement's figures, and the figure the sign-off measures here (133.6 dB)
    assert v["cm_t0"] > 0 and v["cm_db"] >= 60.0 and v["cm_pm"] >= 55.0
    assert v["cm_db"] == pytest.approx(133.6, abs=1.5) and v["cm_pm"] > 70
    # the second method: same sign, within the gate's tolerance
    assert v["second_t0"] > 0
    assert abs(20 * math.log10(v["second_t0"] / v["cm_t0"])) <= _cfg(spec)["xcheck_db"]
    g = {x.name: x for x in run.gates}
    assert set(g) == {"balanced_cm_loop", "xcheck_balanced_cm_loop"}
    assert all(x.ok for x in g.values()), [x.detail for x in g.values()]
    # the differential loop in the unit: printed only (41.5 deg here, 32.8 deg at its least)
    assert v["dm_t0"] > 0 and 30 < v["dm_pm"] < 55
    # the sign convention is the unity-feedback bench's: both loops positive at DC there
    assert unity.cm.t0 > 0 and unity.dm.t0 > 0
    (cfg,) = run.config["balanced_lg"]
    assert (cfg["section"], cfg["res_section"], cfg["cap_section"]) == \
        ("mos_tt", "res_typ", "cap_typ")
    run.info["loops"] = steps.loop_info([unity])
    line, = [x for x in CL.lines(run) if "balanced unit" in x]
    assert line.startswith(f"INFO CM loop in the balanced unit at {NOM}: return ratio ")
    assert "unity-feedback loop: CMFB gain" in line
