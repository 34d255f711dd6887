"""Parasitic extraction (lithe_tiler/signoff/pex.py) and its two gates.

A small cell drawn here (tests/cases/pex_tiny.py) and the input stage's own layout are
extracted by Magic; the extracted netlist must keep every device at its drawn size, give
every signal net capacitance (F) and resistors, carry the design's pins in the design's
order and ``pre_layout=0`` on every device, and run in ngspice like the schematic. The
verdicts are the functions the sign-off calls (``lithe_tiler.flow.pex_step``):
:func:`lithe_tiler.flow.pex_gate`, and :func:`lithe_tiler.flow.pex_kpex_gate`, which holds
every design net's capacitance against klayout-pex's 2.5D extraction of the same GDS within
the specification's ``benches.pex.kpex_factor``.

Planted faults are the patches ``tests/faults/pex_*.patch``, applied to copies: of the
input stage's extracted netlist (one finger's W or L just past half the grid rule on each
side, for an NMOS and a PMOS leaf, and just inside; a net's capacitors lost, one kept; a
negative capacitor, a 0 F one; a device lost; ``pre_layout=1``; two pins swapped; one net's
capacitance just past the kpex factor and its inverse, and just inside) and of the
generated Magic Tcl (a leaf one drawable step wider, a drain opened: the gate fails; a drain
track shorted to another pin: the extraction stops naming both). A pin unlabelled, a short
in the small cell or a missing subcell stops the extraction.
"""
import importlib.util
import re
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import faultlib
from lithe_tiler import flow
from lithe_tiler import spec as S
from lithe_tiler.design import load_design
from lithe_tiler.netlist import render_cell
from lithe_tiler.signoff import pex as P
from lithe_tiler.steps import cell_dir

CASES = Path(__file__).parent / "cases"


def _case(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


tiny_case = _case("pex_tiny")


# ------------------------------------------------------------------ the small cell
@pytest.fixture(scope="module")
def tiny_design(kit):
    return load_design(kit, tiny_case.DESIGN)


@pytest.fixture(scope="module")
def tiny_layout(kit, tmp_path_factory):
    return tiny_case.build(kit, tmp_path_factory.mktemp("pex_tiny_layout"))


@pytest.fixture(scope="module")
def w_tol(spec):
    """The specification's summed-W tolerance of the extraction (fraction)."""
    return float(spec.bench("pex")["w_sum_tol"])


@pytest.fixture(scope="module")
def tiny(kit, tiny_design, tiny_layout, w_tol, tmp_path_factory):
    return P.extract(kit, "pex_tiny", tiny_layout, tmp_path_factory.mktemp("pex_tiny"),
                     design=tiny_design, w_sum_tol=w_tol)


def _fails(gate, *want):
    """The pex gate failed, and each of ``want`` is one of its problems and in its detail."""
    assert gate.name == "pex" and gate.ok is False, gate.detail
    for w in want:
        assert any(w in p for p in gate.data["problems"]), (w, gate.data["problems"])
        assert w in gate.detail, (w, gate.detail)
    return gate.data["problems"]


def test_tiny_devices_kept_at_drawn_size(tiny, tiny_design, w_tol):
    g = flow.pex_gate(tiny, tiny_design, w_sum_tol=w_tol)
    assert g.name == "pex" and g.ok is True, g.detail
    assert g.data["problems"] == [] and g.detail.startswith("extraction: 4 devices at drawn size")
    # one device per gate finger: MA 1 + MB 1 + MP 2
    assert len(tiny.devices) == 4 == sum(d.units * d.nf for d in tiny_design.devices.values())
    n = sorted((d.kind, d.w, d.l) for d in tiny.devices)
    assert n == [("nmos", 2.0, 1.0), ("nmos", 2.0, 1.0), ("pmos", 1.5, 0.5), ("pmos", 1.5, 0.5)]
    nets = {(d.kind, d.g, tuple(sorted((d.d, d.s))), d.b) for d in tiny.devices}
    assert nets == {("nmos", "ga", ("da", "tail"), "vss"), ("nmos", "gb", ("db", "tail"), "vss"),
                    ("pmos", "gp", ("out", "ps"), "vdd")}
    # Magic's junction areas: the outer MA diffusion is 2 um x 0.34 um
    ma = next(d for d in tiny.devices if d.g == "ga")
    assert P._value(ma.params["ad"]) == pytest.approx(0.68e-12, rel=1e-6)


def test_tiny_pins_in_design_order_and_pre_layout_off(tiny, tiny_design):
    text = tiny.netlist_path.read_text()
    assert re.search(r"^\.subckt pex_tiny vdd vss ga gb da db gp out ps tail$", text, re.M)
    assert tiny.pins == tiny_design.pins and tiny.subckt == "pex_tiny"
    xl = [ln for ln in text.splitlines() if ln.startswith("X")]
    assert len(xl) == 4 and all(ln.endswith(" pre_layout=0") for ln in xl)
    assert "pre_layout=1" not in text and "**FLOATING" not in text


def test_tiny_every_net_has_capacitance_and_resistors(tiny, tiny_design):
    nets = set(tiny_design.pins)
    assert set(tiny.net_caps) == nets
    for n in nets:
        assert 0.3e-15 < tiny.net_caps[n] < 20e-15, (n, tiny.net_caps[n])
        assert tiny.resistors[n] >= 1, n
        assert 0.1 < tiny.res_ohm[n] < 500.0, (n, tiny.res_ohm[n])
    # the tail strap runs beside MA's gate: they couple; total in the 5..50 fF range
    assert tiny.coupling[("ga", "tail")] > 0.02e-15
    assert 5e-15 < tiny.total_cap < 50e-15


def test_tiny_substrate_cap_is_counted_once(tiny):
    """Each net's capacitance to the substrate (here vss, tied by the guard rings) equals
    Magic's own node capacitance in the .ext file (aF), not that plus its coupling."""
    ext = (tiny.run_dir / "pex_tiny_flat.ext").read_text()
    for net in ("da", "db", "ga", "gb", "tail"):
        m = re.search(rf'^node "{net}" \S+ (\S+) ', ext, re.M)
        assert m, net
        assert tiny.coupling[(net, "vss") if net < "vss" else ("vss", net)] == \
            pytest.approx(float(m.group(1)) * 1e-18, rel=1e-4), net


def test_tiny_gds_gives_the_same_devices_and_caps(kit, tiny, tiny_design, tiny_layout, w_tol,
                                                  tmp_path):
    g = P.extract(kit, "pex_tiny", tiny_layout / "pex_tiny.gds", tmp_path, design=tiny_design,
                  w_sum_tol=w_tol)
    assert g.source == "gds" and tiny.source == "mag"
    assert flow.pex_gate(g, tiny_design, w_sum_tol=w_tol).ok is True
    assert sorted((d.kind, d.w, d.l, d.g) for d in g.devices) == \
        sorted((d.kind, d.w, d.l, d.g) for d in tiny.devices)
    assert g.total_cap == pytest.approx(tiny.total_cap, rel=0.02)
    for n in tiny_design.pins:
        assert g.net_caps[n] == pytest.approx(tiny.net_caps[n], rel=0.05), n


def test_tiny_extracted_netlist_runs_like_the_schematic(kit, tiny, tiny_design, tmp_path):
    sch = tmp_path / "pex_tiny.sp"
    sch.write_text(render_cell(tiny_design, "x"))
    v = dict(vdd=3.3, vss=0.0, ga=1.5, gb=1.2, da=2.0, db=2.0, tail=0.3, gp=1.5, ps=3.3, out=1.0)
    a = P.op_currents(kit, sch, "pex_tiny", tiny_design.pins, v, tmp_path / "sch")
    b = P.op_currents(kit, tiny.netlist_path, "pex_tiny", tiny_design.pins, v, tmp_path / "pex")
    assert a["da"] > 10e-6 and a["out"] < -50e-6          # the devices conduct
    for p in ("da", "db", "out", "ps", "tail"):
        assert b[p] == pytest.approx(a[p], rel=0.01), p


# ------------------------------------------------------------------ stops and misses
def test_a_dummy_the_layout_lacks_fails_the_gate(kit, tiny, tiny_design, w_tol):
    dummy = replace(tiny_design.devices["MA"], name="dum_0", d="vss", g="vss", s="vss", dummy=True)
    _fails(flow.pex_gate(tiny, tiny_design, dummies=(dummy,), w_sum_tol=w_tol),
           "device count 4 != schematic 5")


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("past,ok", [(1.01, False), (0.99, True)])
def test_summed_width_just_past_the_specs_tolerance_fails_each_side(tiny, tiny_design, w_tol,
                                                                    side, past, ok):
    """One group's summed W (MA's single finger, 2 um) off by 1.01 x the spec's
    ``benches.pex.w_sum_tol`` (wider or narrower) fails the pex gate naming that group;
    0.99 x passes. A 1 um grid lets each finger's own check pass, so the sum decides."""
    devs = [replace(d, w=d.w * (1 + side * past * w_tol)) if d.g == "ga" else d
            for d in tiny.devices]
    g = flow.pex_gate(replace(tiny, devices=devs), tiny_design, grid=1.0, w_sum_tol=w_tol)
    assert g.ok is ok, g.detail
    if not ok:
        assert g.data["problems"] == [f"nmos L=1 d/s=da/tail g=ga b=vss: summed W "
                                      f"{2.0 * (1 + side * past * w_tol):.4g} um, schematic 2 um"]


TINY_FAULTS = faultlib.all_faults(kind="layout", gate="pex.extract")


@pytest.mark.parametrize("fault", TINY_FAULTS, ids=faultlib.ids(TINY_FAULTS))
def test_layout_short_stops_with_one_clear_message(kit, tiny_design, w_tol, tmp_path, fault):
    """A short between two pins of the tiny cell (a patch of a copy of its Magic script)
    stops the extraction, naming both pins."""
    assert fault.what == "pex_tiny" and fault.expect_fail and fault.names == ["da", "tail"]
    (script,) = faultlib.plant(fault, faultlib.copy_into(tiny_case.SCRIPT, tmp_path / "src").parent)
    lay = tiny_case.build(kit, tmp_path / "layout", script)
    with pytest.raises(P.PexError, match=r"pex_tiny: layout shorts port\(s\) (da-tail|tail-da)"):
        P.extract(kit, "pex_tiny", lay, tmp_path / "pex", design=tiny_design, w_sum_tol=w_tol)


def test_the_tiny_cells_fault_is_there():
    assert faultlib.ids(TINY_FAULTS) == ["pex_tiny_tail_drain_short"]


def test_unlabelled_pin_and_missing_layout_stop(kit, tiny_design, tiny_layout, w_tol, tmp_path):
    extra = replace(tiny_design, pins=tiny_design.pins + ["nolabel"])
    with pytest.raises(P.PexError, match=r"design pin\(s\) nolabel have no label in the layout"):
        P.extract(kit, "pex_tiny", tiny_layout, tmp_path / "a", design=extra, w_sum_tol=w_tol)
    with pytest.raises(P.PexError, match=r"no pex_tiny\.mag or pex_tiny\.gds in"):
        P.extract(kit, "pex_tiny", tmp_path, tmp_path / "b", design=tiny_design, w_sum_tol=w_tol)


def test_missing_subcell_stops(kit, tiny_design, tiny_layout, w_tol, tmp_path):
    lay = tmp_path / "layout"
    lay.mkdir()
    for f in tiny_layout.glob("*.mag"):
        if not f.name.startswith("sg13_hv_pmos"):
            (lay / f.name).write_text(f.read_text())
    with pytest.raises(P.PexError, match=r"layout file\(s\) missing or unreadable: "
                                         r"sg13_hv_pmos_\w+\.mag"):
        P.extract(kit, "pex_tiny", lay, tmp_path / "pex", design=tiny_design, w_sum_tol=w_tol)


def test_cli_writes_the_netlist_and_prints_counts(kit, tiny_layout, tmp_path, capsys):
    rc = P.main(["pex_tiny", "--design", str(tiny_case.DESIGN), "--layout", str(tiny_layout),
                 "--out", str(tmp_path)])
    out = capsys.readouterr().out
    assert rc == 0 and (tmp_path / "pex_tiny.pex.spice").exists()
    m = re.search(r"devices (\d+) .* total C ([\d.]+) fF", out)
    assert m and int(m.group(1)) == 4 and 5 < float(m.group(2)) < 50


# ------------------------------------------------------------------ the input stage
SIGNAL_NETS = ("inp", "inn", "dn1", "dn2", "dp1", "dp2", "tailn", "tailp", "nm", "ibias", "vb5")


@pytest.fixture(scope="module")
def stage_design(kit):
    return load_design(kit, "input_stage")


@pytest.fixture(scope="module")
def stage_views(kit, spec, stage_design, tmp_path_factory):
    from lithe_tiler.layout.cells import generate_layout
    return generate_layout(kit, stage_design, tmp_path_factory.mktemp("stage_layout"),
                           float(spec.bench("layout")["lu_margin"]))


@pytest.fixture(scope="module")
def stage(kit, stage_design, stage_views, w_tol, tmp_path_factory):
    t0 = time.monotonic()
    res = P.extract(kit, "input_stage", stage_views.mag_dir, tmp_path_factory.mktemp("stage_pex"),
                    design=stage_design, dummies=stage_views.placement.dummies, w_sum_tol=w_tol)
    res.wall_s = time.monotonic() - t0
    return res


def test_stage_devices_at_drawn_size_and_count(stage, stage_design, stage_views, w_tol):
    dummies = stage_views.placement.dummies
    g = flow.pex_gate(stage, stage_design, dummies, w_sum_tol=w_tol)
    assert g.ok is True and g.data["problems"] == [], g.detail
    fingers = sum(d.units * d.nf for d in list(stage_design.devices.values()) + list(dummies))
    sch_lines = [ln for ln in render_cell(stage_design, "x", dummies).splitlines()
                 if ln.startswith("X")]
    sch_fingers = sum(int(re.search(r"ng=(\d+)", ln).group(1)) * int(re.search(r"m=(\d+)", ln).group(1))
                      for ln in sch_lines)
    assert len(stage.devices) == fingers == sch_fingers
    # summed W per device of the design, by its gate / drain nets
    for dev in stage_design.devices.values():
        got = [x for x in stage.devices if x.kind == dev.kind and x.g == dev.g and x.l == dev.l
               and {x.d, x.s} == {dev.d, dev.s} and x.b == dev.b]
        assert sum(x.w for x in got) == pytest.approx(dev.w_total, rel=0.01), dev.name
        assert len(got) == dev.units * dev.nf, dev.name
    # Magic warns once per device (finger) whose source and drain are one net: the dummies
    assert stage.warnings == sum(1 for x in stage.devices if x.d == x.s) == \
        sum(d.units * d.nf for d in dummies)


def test_stage_signal_nets_have_capacitance_and_resistors(stage, stage_design):
    # the layout names its internal nets: nothing has to be guessed from terminal widths
    assert stage.renamed == {} and {"tailn", "tailp", "nm"} <= set(stage.net_caps)
    for n in SIGNAL_NETS:
        assert 1e-15 < stage.net_caps[n] < 1e-12, (n, stage.net_caps.get(n))
        assert stage.resistors[n] >= 3, (n, stage.resistors.get(n))
    assert set(stage.net_caps) == set(SIGNAL_NETS) | {"vdd", "vss"}
    assert 100e-15 < stage.total_cap < 10e-12


def test_stage_netlist_shape(stage, stage_design):
    text = stage.netlist_path.read_text()
    assert re.search(r"^\.subckt input_stage " + " ".join(stage_design.pins) + "$", text, re.M)
    xl = [ln for ln in text.splitlines() if ln.startswith("X")]
    assert len(xl) == len(stage.devices) and all("pre_layout=0" in ln for ln in xl)
    assert stage.source == "mag"


def _curve(run, view, point):
    """The sign-off's gm curve of ``view`` at ``point`` (mos, vdd, temp), as arrays (V, S)."""
    (c,) = [c for c in run.info["curves"] if c["view"] == view and c["mos"] == point[0]
            and round(c["vdd"], 3) == point[1] and round(c["temp"], 1) == point[2]]
    return np.array(c["vcm"]), 1e-6 * np.array(c["gm_uS"])


def test_stage_gm_bench_runs_on_the_extracted_netlist(spec, signoff_run):
    """The sign-off's gm bench on its extracted netlist (view ``extracted``) against the
    same bench on its schematic, at the nominal post-layout point (tt 3.3 V 27 C): the
    same sweep (0..VDD at the spec's step), gm_tot within 1 % at every Vcm and the same
    variation within 0.5 points."""
    from lithe_tiler import gm
    pt = ("tt", 3.3, 27.0)
    assert any(S.point_label(p) == "tt 3.3V 27C" for p in spec.points("postlayout"))
    va, a = _curve(signoff_run, "schematic", pt)
    vb, b = _curve(signoff_run, "extracted", pt)
    n = len(gm.vcm_grid(3.3, float(spec.benches["gm"]["vcm_step"])))
    assert a.shape == b.shape == (n,) and np.allclose(va, vb)
    # DC and low-frequency gm are set by the devices, which extraction must not change
    assert max(abs(b / a - 1)) < 0.01
    assert gm.variation(b) == pytest.approx(gm.variation(a), abs=0.005)
    # the row's figures the sign-off recorded are these curves'
    by_view = {m.view: m.value for m in signoff_run.measurements if m.row == "gm_variation"
               and (m.point["mos"], m.point["vdd"], m.point["temp"]) == pt}
    assert by_view["extracted"] == pytest.approx(100 * gm.variation(b), rel=1e-3)
    assert by_view["schematic"] == pytest.approx(100 * gm.variation(a), rel=1e-3)


NETLIST_FAULTS = faultlib.all_faults(kind="pex", gate="flow.pex_gate")
KPEX_FAULTS = faultlib.all_faults(kind="pex", gate="flow.pex_kpex_gate")
LAYOUT_FAULTS = faultlib.all_faults(kind="layout", gate="flow.pex_gate")


def _planted_netlist(kit, fault, stage, folder):
    """A copy of the input stage's extracted netlist with ``fault`` applied, read back."""
    assert fault.what == "input_stage", fault.describe()
    faultlib.copy_into(stage.netlist_path, folder)
    (path,) = faultlib.plant(fault, folder)
    return P.load_pex(kit, path)


def _named(problems, fault):
    """The problems that carry every word of the fault's ``names``."""
    return [p for p in problems if all(n in p for n in fault.names)]


def test_the_pex_faults_cover_each_side_and_kind():
    """W and L, over and under, NMOS and PMOS: each just past (fail) and just inside (pass)."""
    names = {f.name: f.expect_fail for f in NETLIST_FAULTS}
    for kind in ("nmos", "pmos"):
        for par, sides in (("w", ("wide", "narrow")), ("l", ("long", "short"))):
            for side in sides:
                assert names[f"pex_{kind}_{par}_{side}_past"] is True
                assert names[f"pex_{kind}_{par}_{side}_inside"] is False
    assert {f.name: f.expect_fail for f in KPEX_FAULTS} == {
        "pex_kpex_dn1_high_past": True, "pex_kpex_dn1_high_inside": False,
        "pex_kpex_dn1_low_past": True, "pex_kpex_dn1_low_inside": False}
    assert {f.name for f in LAYOUT_FAULTS} == {"pex_layout_leaf_wider", "pex_layout_drain_open",
                                              "pex_layout_drain_short"}


@pytest.mark.parametrize("fault", NETLIST_FAULTS, ids=faultlib.ids(NETLIST_FAULTS))
def test_stage_planted_netlist_faults(kit, stage, stage_design, stage_views, w_tol, fault,
                                      tmp_path):
    """One fault in a copy of the extracted netlist: just past a limit the pex gate fails,
    naming it and nothing else (besides the device count a lost device changes); just
    inside it passes."""
    res = _planted_netlist(kit, fault, stage, tmp_path)
    g = flow.pex_gate(res, stage_design, stage_views.placement.dummies, grid=kit.rule("grid"),
                      w_sum_tol=w_tol)
    assert g.name == "pex"
    if not fault.expect_fail:
        assert g.ok is True and g.data["problems"] == [], (fault.describe(), g.detail)
        return
    probs = _fails(g)
    hit = _named(probs, fault)
    assert hit and hit[0] in g.detail, (fault.describe(), probs)
    others = [p for p in probs if fault.names[0] not in p and not p.startswith("device count")]
    assert others == [], (fault.describe(), probs)


def test_stage_width_and_length_faults_print_the_planted_value(kit, stage, stage_design,
                                                               stage_views, w_tol, tmp_path):
    """The gate's words for a W and an L just past: the finger's value and the drawn one."""
    byname = {f.name: f for f in NETLIST_FAULTS}
    want = {"pex_nmos_w_wide_past": "nmos L=1 d/s=dn1/tailn g=inp b=vss: device W 10.0026 um, "
                                    "drawn 10 um",
            "pex_pmos_l_short_past": "pmos L=1 d/s=dp1/tailp g=inp b=vdd: device L 0.9974 um, "
                                     "drawn 1 um"}
    for name, text in want.items():
        res = _planted_netlist(kit, byname[name], stage, tmp_path / name)
        g = flow.pex_gate(res, stage_design, stage_views.placement.dummies, grid=kit.rule("grid"),
                          w_sum_tol=w_tol)
        assert g.data["problems"] == [text], g.data["problems"]


@pytest.mark.parametrize("fault", LAYOUT_FAULTS, ids=faultlib.ids(LAYOUT_FAULTS))
def test_stage_planted_layout_faults_are_rejected(kit, stage_design, stage_views, w_tol, fault,
                                                   tmp_path):
    """A fault in a copy of the generated Magic Tcl (one leaf one drawable step wider, one
    leaf's drain opened, a drain track joined to another pin), run by Magic into its own
    folder and extracted: a short between two pins stops the extraction naming both;
    anything else fails the pex gate, which names the damaged device group."""
    views = faultlib.plant_layout(kit, fault, stage_views, tmp_path / "views").parent
    dummies = stage_views.placement.dummies
    stops = "shorts" in fault.names
    try:
        res = P.extract(kit, "input_stage", views, views / "pex", design=stage_design,
                        dummies=dummies, w_sum_tol=w_tol)
    except P.PexError as e:
        assert stops, (fault.describe(), e)
        m = re.search(r"input_stage: layout shorts port\(s\) (\S+)-(\S+) ", str(e))
        assert m and set(m.groups()) == set(fault.names[1:]), (fault.describe(), e)
        return
    assert not stops, f"{fault.describe()}: the extraction did not stop"
    g = flow.pex_gate(res, stage_design, dummies, grid=kit.rule("grid"), w_sum_tol=w_tol)
    assert g.ok is (not fault.expect_fail), (fault.describe(), g.detail)
    hit = _named(g.data["problems"], fault)
    assert hit and hit[0] in g.detail, (fault.describe(), g.data["problems"])


def test_stage_capacitance_equals_the_lumped_extraction(kit, stage):
    """Capacitors are re-placed on the R network so that every net pair keeps the lumped
    extraction's total (Magic's extresist alone counts coupling twice)."""
    lumped = P._parse((stage.run_dir / "input_stage_flat.lumped.spice").read_text())
    want = {}
    for _, a, b, c in lumped.caps:
        a, b = a.rstrip("#"), b.rstrip("#")
        a, b = stage.renamed.get(a, a), stage.renamed.get(b, b)
        if a != b and c:
            key = tuple(sorted((a, b)))
            want[key] = want.get(key, 0.0) + c
    assert set(want) == set(stage.coupling)
    for key, c in want.items():
        assert stage.coupling[key] == pytest.approx(c, rel=1e-6), key
    rc = P._parse((stage.run_dir / "input_stage_flat.spice").read_text())
    raw_total = sum(c for *_, c in rc.caps)
    assert raw_total > 1.2 * stage.total_cap       # what the correction removed


@pytest.fixture(scope="module")
def stage_kpex(kit, stage_design, stage_views, signoff_run):
    """klayout-pex's net capacitances (F) of the input stage's GDS, as the sign-off ran it
    (its gate ``pex_kpex``; the run in ``build/input_stage/kpex``), read back by
    :func:`lithe_tiler.signoff.pex.read_kpex_caps`; and that gate. The sign-off's GDS and
    netlist are the ones generated here, byte for byte."""
    out = cell_dir("input_stage")
    for made in (stage_views.gds_path, stage_views.cdl_path):
        assert (out / made.name).read_bytes() == made.read_bytes(), made.name
    kp = P.read_kpex_caps(out / "kpex", "input_stage", substrate=stage_design.supply["neg"],
                          names=P.design_nets(stage_design))
    return kp, {g.name: g for g in signoff_run.gates}["pex_kpex"]


def test_stage_caps_agree_with_klayout_pex(spec, stage, stage_design, stage_kpex):
    """Every design net (the pins by their labels, the internal nets through kpex's LVS
    pairing) and their sum within the specification's factor of Magic's figure."""
    kp, signed = stage_kpex
    factor = spec.bench("pex")["kpex_factor"]
    assert factor == 2.0
    nets = P.design_nets(stage_design)
    assert nets == stage_design.pins + ["tailn", "tailp"]   # the inner nets (nm is a pin)
    g = flow.pex_kpex_gate(stage, kp, stage_design, factor)
    assert g.name == "pex_kpex" and g.ok is True and g.data["problems"] == [], g.detail
    assert set(g.data["ratio"]) == set(nets)
    for n in nets:
        assert 1e-15 < kp[n] < 1e-12, n
        assert 1 / factor <= g.data["ratio"][n] <= factor, n
    assert not [n for n in kp if n.startswith("$")], kp      # kpex names every net here
    assert g.detail.startswith("klayout-pex 2.5D against Magic, 13 nets and their sum "
                               "within a factor 2: Magic/kpex ")
    # the sign-off's own verdict on the same figures
    assert signed.ok is True and signed.data["problems"] == [], signed.detail
    assert signed.data["kpex_fF"] == pytest.approx({n: 1e15 * kp[n] for n in nets}, rel=1e-9)
    assert signed.data["ratio"] == pytest.approx(g.data["ratio"], abs=1e-4)


@pytest.mark.parametrize("fault", KPEX_FAULTS, ids=faultlib.ids(KPEX_FAULTS))
def test_stage_kpex_planted_faults(kit, spec, stage, stage_design, stage_kpex, fault, tmp_path):
    """One net's capacitance in a copy of the extracted netlist moved just past the factor
    (or its inverse) fails the cross-check, naming that net alone; just inside passes."""
    kp, _ = stage_kpex
    res = _planted_netlist(kit, fault, stage, tmp_path)
    g = flow.pex_kpex_gate(res, kp, stage_design, spec.bench("pex")["kpex_factor"])
    assert g.name == "pex_kpex" and g.ok is (not fault.expect_fail), (fault.describe(), g.detail)
    if fault.expect_fail:
        (net,) = fault.names
        assert len(g.data["problems"]) == 1, g.data["problems"]
        assert g.data["problems"][0].startswith(f"net {net}: ") and g.data["problems"][0] in g.detail
        r = g.data["ratio"][net]
        assert r > 2.0 or r < 0.5, r
    else:
        assert g.data["problems"] == []
