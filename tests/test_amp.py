"""The whole amplifier's bench code, without simulation: the probe view, Tian's formula
and the loop figures against closed-form loops, the cross-check verdict just past each
tolerance, the supply bench's branch list and sweep step, and the check points."""
import math

import numpy as np
import pytest

from lithe_tiler import amp as A
from lithe_tiler import flow
from lithe_tiler import spec as S
from lithe_tiler.design import load_design
from lithe_tiler.netlist import render_cell

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


# ------------------------------------------------------------------ probe view
def test_split_sense_moves_only_the_mos_gates_on_the_outputs(kit):
    design = load_design(kit, "fda")
    text = render_cell(design, "x")
    out, cell = A.split_sense(text, "fda", MODELS)
    assert cell == "fda_probe"
    sub = [ln for ln in out.splitlines() if ln.startswith(".subckt")]
    assert sub[-1] == ".subckt fda_probe vdd vss inp inn outp outn vocm ibias outp_s outn_s"
    assert sub[0].startswith(".subckt input_stage ")          # sub-cells kept as they were
    moved = {ln.split()[0] for ln in out.splitlines() if " outp_s " in f" {ln} " or
             " outn_s " in f" {ln} "} - {".subckt"}
    want = {f"X{d.name}_{i}" for d in design.devices.values() if d.kind in ("nmos", "pmos")
            and d.g in ("outp", "outn") for i in range(d.units)}
    assert moved == want and {m.split("_")[0] for m in moved} == {"XMFN1", "XMFN2", "XMFP1",
                                                                "XMFP2"}
    # drains of the output devices and Cc's bottom plate stay on the amplifier side
    for ln in out.splitlines():
        f = ln.split()
        if f and f[0].startswith(("XM17", "XM18", "XM19", "XM20")):
            assert f[1] in ("outp", "outn")
        if f and f[0].startswith(("XCC1", "XCC2")):
            assert f[2] in ("outp", "outn")
    # the rest of the text is unchanged line for line
    a = [ln for ln in text.splitlines() if "outp" not in ln and "outn" not in ln]
    b = [ln for ln in out.splitlines() if "outp" not in ln and "outn" not in ln]
    assert [x for x in a if not x.startswith((".subckt fda", ".ends fda"))] == \
           [x for x in b if not x.startswith((".subckt fda", ".ends fda"))]


def test_split_sense_reads_element_lines_and_continuations_and_refuses_no_sense():
    text = ("* t\n.subckt amp a b out\nM1 b out\n+ s b sg13_hv_nmos w=1u l=1u\n"
            "M2 out a b b sg13_hv_nmos w=1u l=1u\n.ends amp\n")
    out, cell = A.split_sense(text, "amp", MODELS, nets=("out",))
    assert "M1 b out_s s b sg13_hv_nmos w=1u l=1u" in out and "M2 out a b b" in out
    assert ".subckt amp_probe a b out out_s" in out and ".ends amp_probe" in out
    with pytest.raises(A.AmpError, match="no MOS gate on"):
        A.split_sense(text.replace("M1 b out", "M1 b a"), "amp", MODELS, nets=("out",))
    with pytest.raises(A.AmpError, match="no subckt nokit_cell"):
        A.split_sense(text, "nokit_cell", MODELS, nets=("out",))
    with pytest.raises(A.AmpError, match="no pins"):
        A.split_sense(text, "amp", MODELS, nets=("outz",))


# ------------------------------------------------------------------ Tian and figures
def _driver_load(f, a0, fp, ro, cl):
    """A unilateral loop in closed form: a driver -A(s) v_b behind Ro into node a, the far
    side b loaded by CL. True loop gain T = A Zl / (Zl + Ro)."""
    s = 2j * np.pi * f
    a = a0 / (1 + s / (2 * np.pi * fp))
    zl = 1 / (s * cl)
    # voltage injection (vb = va + 1): i = vb / zl, va = -a vb - ro i
    vb = 1 / (1 + a + ro / zl)
    va = vb - 1
    # current injection (1 A into a): v = (1 + (-a v - v)/ro ... ) solved for the node
    v = 1 / (1 / zl + (1 + a) / ro)
    il = v / zl
    return va, vb, il, a * zl / (zl + ro)


def test_tian_gives_the_closed_form_loop_gain():
    f = np.logspace(-3, 9, 601)
    va, vb, il, t = _driver_load(f, 1e5, 30.0, 2e5, 5e-12)
    got = A.tian(va, vb, il)
    assert np.max(np.abs(got / t - 1)) < 1e-9
    # not the one-injection formula (Tv), which the loading puts far off
    assert np.max(np.abs(got / (-va / vb) - 1)) > 0.5


def test_loop_figures_of_a_two_pole_loop():
    a0, p1, p2 = 1e6, 10.0, 20e6
    f = np.logspace(-3, 9, 601)
    s = 2j * np.pi * f
    t = a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
    fig = A.loop_figures(f, t)
    # closed form: |T| = 1 where (f/p1) sqrt(1 + (f/p2)^2) = a0 (f >> p1)
    fu = p2 * math.sqrt((-1 + math.sqrt(1 + 4 * (a0 * p1 / p2) ** 2)) / 2)
    pm = 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))
    assert fig.dc_db == pytest.approx(120.0, abs=1e-6)
    assert fig.ugf == pytest.approx(fu, rel=2e-3)
    assert fig.pm == pytest.approx(pm, abs=0.1)
    assert fig.negative_feedback
    # sign swapped: positive feedback at DC has no DC gain or margin
    neg = A.loop_figures(f, -t)
    assert math.isnan(neg.dc_db) and math.isnan(neg.pm) and not neg.negative_feedback
    # a loop that never reaches 1, and one that never falls through it
    assert A.loop_figures(f, t / 1e7).ugf == 0.0
    assert math.isnan(A.loop_figures(f[:100], t[:100]).ugf)
    # a phase that has wrapped past -360 by the crossover is no margin
    four = a0 / (1 + s / (2 * np.pi * p1)) / (1 + s / (2 * np.pi * 1e3)) ** 3
    assert A.loop_figures(f, four).pm < 0
    with pytest.raises(A.AmpError):
        A.loop_figures(f[::-1], t)


# ------------------------------------------------------------------ cross-check verdict
@pytest.mark.parametrize("kind,tol", [("db", 1.0), ("db", 3.0), ("rel", 0.10), ("rel", 0.02),
                                      ("deg", 5.0)])
def test_crosscheck_just_past_each_side_fails_and_just_inside_passes(kind, tol):
    b = 9.65e5 if kind == "db" else (5.9e6 if kind == "rel" else 70.0)

    def at(step):
        if kind == "db":
            return b * 10 ** (step / 20)
        if kind == "rel":
            return b * (1 + step)
        return b + step

    eps = 0.01 if kind != "rel" else 0.001
    for side in (-1, 1):
        bad = flow.crosscheck_gate("x", "x", [("p", at(side * (tol + eps)), b)], kind, tol)
        good = flow.crosscheck_gate("x", "x", [("p", at(side * (tol - eps)), b)], kind, tol)
        assert not bad.ok and good.ok, (kind, side)
    # a factor of 2 and a swapped sign fail; nan and no point at all fail
    if kind != "deg":
        assert not flow.crosscheck_gate("x", "x", [("p", 2 * b, b)], kind, tol).ok
        assert not flow.crosscheck_gate("x", "x", [("p", -b, b)], kind, tol).ok
    else:
        assert not flow.crosscheck_gate("x", "x", [("p", 2 * b, b)], kind, tol).ok
        assert not flow.crosscheck_gate("x", "x", [("p", b - 180, b)], kind, tol).ok
    assert not flow.crosscheck_gate("x", "x", [("p", math.nan, b)], kind, tol).ok
    assert not flow.crosscheck_gate("x", "x", [], kind, tol).ok


# ------------------------------------------------------------------ supply bench pieces
def test_vdd_leaves_are_every_leaf_on_vdd_through_the_hierarchy(kit):
    design = load_design(kit, "fda")
    leaves = A.vdd_leaves(kit, design)
    want = []
    for path, d in design.flat_devices():
        if d.kind not in ("nmos", "pmos"):
            continue
        nets = [d.d, d.s] if not path else [design.instances[path[0]].conn.get(n) for n in
                                            (d.d, d.s)]
        if "vdd" in nets:
            want += [d.name] * d.units
    assert sorted(n for n, _ in leaves) == sorted(want)
    names = {n for n, _ in leaves}
    assert {"MB8", "M8", "MFN1", "M19"} <= names and not names & {"MFP1", "M1", "M17"}
    paths = dict(leaves)
    assert paths["MB8"].startswith("@n.xdut.xin.xmb8_") and paths["M19"].startswith("@n.xdut.xm19_")


@pytest.mark.parametrize("vdd", [3.0, 3.3])
def test_supply_sweep_step_lands_on_both_rails(spec, vdd):
    step = A.supply_step_of(vdd, spec.benches["supply"])
    assert step <= spec.benches["supply"]["vcm_step"] + 1e-12
    n = (vdd / 2) / step
    assert abs(n - round(n)) < 1e-9


def test_check_points_are_the_nominal_and_each_rows_worst(spec):
    pts = spec.points("pvt30")
    ms = [S.Measurement("ugbw", 10.0 + i, p) for i, p in enumerate(pts)]
    ms += [S.Measurement("supply_current", 100.0 + i, p) for i, p in enumerate(pts)]
    got = flow.check_points(spec, ms, ["ugbw", "supply_current"])
    assert [S.point_label(p) for p in got["ugbw"]] == ["tt 3.3V 27C", S.point_label(pts[0])]
    assert [S.point_label(p) for p in got["supply_current"]] == ["tt 3.3V 27C",
                                                                  S.point_label(pts[-1])]
    assert got["ugbw"][0]["res"] == "typ" and got["ugbw"][1]["res"] == pts[0]["res"]


# ------------------------------------------------------------------ nodesets of the probe view
NODES = [("cmi", 1.5), ("inn", 1.5001), ("inp", 1.4999), ("outn", 1.5013), ("outp", 1.5015),
         ("vdd", 3.0), ("xdut.cint", 0.107), ("xdut.czn", 1.196), ("xdut.ran1_s1", 0.42),
         ("xdut.ran1_s11", 0.9), ("xdut.xcc2_0.1", 1.196), ("xdut.mn", 0.8)]


def test_own_nets_are_the_fdas_own_without_sub_cells_and_resistor_joints():
    assert A.own_nets(NODES) == [("xdut.cint", 0.107), ("xdut.czn", 1.196), ("xdut.mn", 0.8)]
    assert A.own_nets([("xdut.ran1", 1.0), ("xdut.s1", 2.0)]) == [("xdut.ran1", 1.0),
                                                                  ("xdut.s1", 2.0)]


def test_probe_nodeset_puts_each_output_on_both_sides_of_its_probe():
    got = dict(A.probe_nodeset(NODES))
    assert (got["ap"], got["bp"], got["an"], got["bn"]) == (1.5015, 1.5015, 1.5013, 1.5013)
    assert (got["inp"], got["inn"]) == (1.4999, 1.5001)
    assert set(got) == {"ap", "bp", "an", "bn", "inp", "inn", "xdut.cint", "xdut.czn",
                        "xdut.mn"}
    with pytest.raises(A.AmpError, match="outn"):
        A.probe_nodeset([n for n in NODES if n[0] != "outn"])


def test_loop_gain_decks_hold_the_nodeset_of_their_own_point(kit, spec, tmp_path):
    design = load_design(kit, "fda")
    nets = flow.write_netlists(kit, design, tmp_path / "net")
    probe, pcell = A.write_probe_view(kit, nets["sp"], design.cell, tmp_path / "p.sp")
    pts = spec.short().points("ci")[:2]
    nodes = {S.point_label(p): [(n, v + k) for n, v in NODES] for k, p in enumerate(pts)}
    runs = A.loop_gain_runs(kit, probe, pcell, pts, tmp_path, design.operating,
                            spec.benches["loop_gain"], nodes)
    for k, r in enumerate(runs):
        lines = [ln for ln in r.deck.splitlines() if ln.startswith(".nodeset")]
        assert f".nodeset v(ap)={1.5015 + k:.10g}" in lines and len(lines) == 9
        assert r.deck.index(".nodeset") < r.deck.index(".control")
    bare, = A.loop_gain_runs(kit, probe, pcell, pts[:1], tmp_path, design.operating,
                             spec.benches["loop_gain"])
    assert ".nodeset" not in bare.deck
    assert bare.deck == runs[0].deck.replace(
        "".join(f"\n{ln}" for ln in runs[0].deck.splitlines() if ln.startswith(".nodeset")), "")
    with pytest.raises(A.AmpError, match="no closed-loop operating point"):
        A.loop_gain_runs(kit, probe, pcell, pts, tmp_path, design.operating,
                         spec.benches["loop_gain"], {S.point_label(pts[0]): NODES})
