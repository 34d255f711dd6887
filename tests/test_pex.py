"""Parasitic extraction (lithe_tiler/signoff/pex.py) and its gate.

A small cell drawn here (tests/cases/pex_tiny.py) and the input stage's own layout are
extracted by Magic; the extracted netlist must keep every device at its drawn size, give
every signal net capacitance (F) and resistors, carry the design's pins in the design's
order and ``pre_layout=0`` on every device, and run in ngspice like the schematic. The
verdict is :func:`lithe_tiler.flow.pex_gate`, the function the sign-off calls: planted
cases just past each limit (a width one grid step, 0.005 um, off while half a step
passes; a length one step off; a net without capacitance; a negative capacitor; a device
lost; ``pre_layout=1``; pins out of order; a dummy missing; a leaf drawn wider, a drain
opened) fail it; a pin unlabelled or a short in the layout stops the extraction.
"""
import importlib.util
import re
import time
from dataclasses import replace
from pathlib import Path

import pytest

from lithe_tiler import flow
from lithe_tiler.design import load_design
from lithe_tiler.netlist import render_cell
from lithe_tiler.signoff import pex as P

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
def tiny(kit, tiny_design, tiny_layout, tmp_path_factory):
    return P.extract(kit, "pex_tiny", tiny_layout, tmp_path_factory.mktemp("pex_tiny"),
                     design=tiny_design)


def _rewrite(res, tmp_path, fn):
    """Write a changed copy of an extracted netlist; return the re-read result."""
    out = tmp_path / "planted.pex.spice"
    out.write_text(fn(res.netlist_path.read_text()))
    return out


def _fails(gate, *want):
    """The pex gate failed, and each of ``want`` is one of its problems and in its detail."""
    assert gate.name == "pex" and gate.ok is False, gate.detail
    for w in want:
        assert any(w in p for p in gate.data["problems"]), (w, gate.data["problems"])
        assert w in gate.detail, (w, gate.detail)
    return gate.data["problems"]


def test_tiny_devices_kept_at_drawn_size(tiny, tiny_design):
    g = flow.pex_gate(tiny, tiny_design)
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


def test_tiny_gds_gives_the_same_devices_and_caps(kit, tiny, tiny_design, tiny_layout, tmp_path):
    g = P.extract(kit, "pex_tiny", tiny_layout / "pex_tiny.gds", tmp_path, design=tiny_design)
    assert g.source == "gds" and tiny.source == "mag"
    assert flow.pex_gate(g, tiny_design).ok is True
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


# ------------------------------------------------------------------ planted cases
def test_width_one_grid_step_off_fails_the_gate(kit, tiny, tiny_design, tmp_path):
    """One finger's W one grid step (the kit's ``grid`` rule, um) over or under the drawn
    2 um fails the gate; inside half a grid step (a rounding of the extractor, 0.4 grid
    steps) passes, on either side."""
    grid = kit.rule("grid")
    for w in (round(2 + grid, 6), round(2 - grid, 6)):
        step = _rewrite(tiny, tmp_path, lambda t: t.replace("w=2u l=1u", f"w={w:g}u l=1u", 1))
        probs = _fails(flow.pex_gate(P.load_pex(kit, step), tiny_design),
                       f"device W {w:g} um, drawn 2 um")
        assert len(probs) == 1, probs
    # inside half a grid step (a rounding of the extractor) passes
    for w in (round(2 + 0.4 * grid, 6), round(2 - 0.4 * grid, 6)):
        ok = _rewrite(tiny, tmp_path, lambda t: t.replace("w=2u l=1u", f"w={w:g}u l=1u", 1))
        g = flow.pex_gate(P.load_pex(kit, ok), tiny_design)
        assert g.ok is True, (w, g.detail)


def test_length_one_grid_step_off_fails_the_gate(kit, tiny, tiny_design, tmp_path):
    bad = _rewrite(tiny, tmp_path, lambda t: t.replace("w=2u l=1u", "w=2u l=1.005u", 1))
    _fails(flow.pex_gate(P.load_pex(kit, bad), tiny_design), "nmos L=1.005 ",
           "missing in layout", "not in the schematic")


def test_net_without_capacitance_fails_the_gate(kit, tiny, tiny_design, tmp_path):
    def drop_ga_caps(t):
        return "\n".join(ln for ln in t.splitlines()
                         if not (ln.startswith("C") and re.search(r"\sga(\.\w+)?\s", ln + " ")))
    res = P.load_pex(kit, _rewrite(tiny, tmp_path, drop_ga_caps))
    probs = _fails(flow.pex_gate(res, tiny_design), "net ga: no parasitic capacitance")
    assert probs == ["net ga: no parasitic capacitance"]


def test_negative_capacitor_fails_the_gate(kit, tiny, tiny_design, tmp_path):
    neg = _rewrite(tiny, tmp_path, lambda t: re.sub(r"^(C\S+ \S+ \S+ )(\S+)$", r"\1-\2", t,
                                                    count=1, flags=re.M))
    probs = _fails(flow.pex_gate(P.load_pex(kit, neg), tiny_design), "negative capacitor")
    assert len(probs) == 1, probs


def test_lost_device_and_pre_layout_on_fail_the_gate(kit, tiny, tiny_design, tmp_path):
    lost = _rewrite(tiny, tmp_path, lambda t: re.sub(r"^X\S+ db\.\S+ .*\n", "", t, flags=re.M))
    _fails(flow.pex_gate(P.load_pex(kit, lost), tiny_design), "device count 3 != schematic 4")
    on = _rewrite(tiny, tmp_path, lambda t: t.replace("pre_layout=0", "pre_layout=1", 1))
    probs = _fails(flow.pex_gate(P.load_pex(kit, on), tiny_design), "pre_layout=0 missing")
    assert len(probs) == 1, probs


def test_wrong_pin_order_and_missing_dummy_fail_the_gate(kit, tiny, tiny_design):
    swapped = replace(tiny_design, pins=["vss", "vdd"] + tiny_design.pins[2:])
    _fails(flow.pex_gate(tiny, swapped), "differ from design order")
    dummy = replace(tiny_design.devices["MA"], name="dum_0", d="vss", g="vss", s="vss", dummy=True)
    _fails(flow.pex_gate(tiny, tiny_design, dummies=(dummy,)), "device count 4 != schematic 5")


def test_layout_short_stops_with_one_clear_message(kit, tiny_design, tmp_path):
    lay = tiny_case.build(kit, tmp_path / "layout", short_tail_to_drain=True)
    with pytest.raises(P.PexError, match=r"pex_tiny: layout shorts port\(s\) (da-tail|tail-da)"):
        P.extract(kit, "pex_tiny", lay, tmp_path / "pex", design=tiny_design)


def test_unlabelled_pin_and_missing_layout_stop(kit, tiny_design, tiny_layout, tmp_path):
    extra = replace(tiny_design, pins=tiny_design.pins + ["nolabel"])
    with pytest.raises(P.PexError, match=r"design pin\(s\) nolabel have no label in the layout"):
        P.extract(kit, "pex_tiny", tiny_layout, tmp_path / "a", design=extra)
    with pytest.raises(P.PexError, match=r"no pex_tiny\.mag or pex_tiny\.gds in"):
        P.extract(kit, "pex_tiny", tmp_path, tmp_path / "b", design=tiny_design)


def test_missing_subcell_stops(kit, tiny_design, tiny_layout, tmp_path):
    lay = tmp_path / "layout"
    lay.mkdir()
    for f in tiny_layout.glob("*.mag"):
        if not f.name.startswith("sg13_hv_pmos"):
            (lay / f.name).write_text(f.read_text())
    with pytest.raises(P.PexError, match=r"layout file\(s\) missing or unreadable: "
                                         r"sg13_hv_pmos_\w+\.mag"):
        P.extract(kit, "pex_tiny", lay, tmp_path / "pex", design=tiny_design)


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
def stage_views(kit, stage_design, tmp_path_factory):
    from lithe_tiler.layout.magic import generate_layout
    return generate_layout(kit, stage_design, tmp_path_factory.mktemp("stage_layout"))


@pytest.fixture(scope="module")
def stage(kit, stage_design, stage_views, tmp_path_factory):
    t0 = time.monotonic()
    res = P.extract(kit, "input_stage", stage_views.mag_dir, tmp_path_factory.mktemp("stage_pex"),
                    design=stage_design, dummies=stage_views.placement.dummies)
    res.wall_s = time.monotonic() - t0
    return res


def test_stage_devices_at_drawn_size_and_count(stage, stage_design, stage_views):
    dummies = stage_views.placement.dummies
    g = flow.pex_gate(stage, stage_design, dummies)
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


def test_stage_gm_bench_runs_on_the_extracted_netlist(kit, stage, stage_design, stage_views,
                                                      tmp_path):
    from lithe_tiler import gm
    sch = gm.write_cell(stage_design, tmp_path / "input_stage.sp", stage_views.placement.dummies)
    kw = dict(corners=("tt",), vdds=(3.3,), temps=(27.0,), workers=1, step=0.1)
    a = gm.run_gm(kit, sch, run_root=tmp_path / "sch", **kw)[0]
    b = gm.run_gm(kit, stage.netlist_path, run_root=tmp_path / "pex", **kw)[0]
    assert a.gm_tot.shape == b.gm_tot.shape == (34,)
    # DC and low-frequency gm are set by the devices, which extraction must not change
    assert max(abs(b.gm_tot / a.gm_tot - 1)) < 0.01
    assert b.variation == pytest.approx(a.variation, abs=0.005)


def test_stage_planted_width_step_and_lost_caps_are_rejected(kit, stage, stage_design,
                                                             stage_views, tmp_path):
    dummies = stage_views.placement.dummies
    grid = kit.rule("grid")
    m1 = stage_design.devices["M1"]
    line = next(ln for ln in stage.netlist_path.read_text().splitlines()
                if ln.startswith("X") and " inp." in ln and f"w={m1.w:g}u" in ln)
    wide = line.replace(f"w={m1.w:g}u", f"w={m1.w + grid:g}u")
    step = _rewrite(stage, tmp_path, lambda t: t.replace(line, wide))
    probs = _fails(flow.pex_gate(P.load_pex(kit, step), stage_design, dummies),
                   f"device W {m1.w + grid:g} um, drawn {m1.w:g} um")
    assert len(probs) == 1, probs

    def drop(t, net="tailn"):
        return "\n".join(ln for ln in t.splitlines()
                         if not (ln.startswith("C") and re.search(rf"\s{net}(\.\w+)?\s", ln + " ")))
    probs = _fails(flow.pex_gate(P.load_pex(kit, _rewrite(stage, tmp_path, drop)), stage_design,
                                 dummies), "net tailn: no parasitic capacitance")
    assert probs == ["net tailn: no parasitic capacitance"]


@pytest.mark.parametrize("fault", ["width", "open", "short"])
def test_stage_planted_layout_faults_are_rejected(kit, stage_design, fault, tmp_path):
    """The layout generator's electrical faults (one leaf of the first device drawn wider,
    one leaf's drain opened, a drain track joined to another net) must fail: a short
    between two pins stops the extraction, anything else fails the pex gate."""
    from lithe_tiler.layout.magic import generate_layout
    v = generate_layout(kit, stage_design, tmp_path / "layout", fault=fault)
    dev = stage_design.devices[next(iter(stage_design.groups.values()))[0]]
    tag = f"{dev.kind} L={dev.l:g} d/s={'/'.join(sorted((dev.d, dev.s)))} g={dev.g} b={dev.b}: "
    try:
        res = P.extract(kit, "input_stage", v.mag_dir, tmp_path / "pex", design=stage_design,
                        dummies=v.placement.dummies)
    except P.PexError as e:
        assert fault == "short", e
        assert re.search(rf"input_stage: layout shorts port\(s\) \S*\b{dev.d}\b", str(e)), e
        return
    g = flow.pex_gate(res, stage_design, v.placement.dummies)
    assert g.ok is False, (fault, g.detail)
    probs = g.data["problems"]
    if fault == "width":
        hit = [p for p in probs if (p.startswith(tag) and "device W" in p)
               or (f"g={dev.g}" in p and "not in the schematic" in p)]
    elif fault == "open":
        n = dev.units * dev.nf
        hit = [p for p in probs if p == f"{tag}{n - dev.nf} devices, schematic {n}"]
    else:
        hit = [p for p in probs if p.startswith(tag) and "missing in layout" in p]
    assert hit, probs
    assert hit[0] in g.detail, (g.detail, probs)       # the gate's detail names it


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


def test_stage_caps_agree_with_klayout_pex_within_a_factor_of_2(kit, stage, stage_design,
                                                                stage_views, tmp_path):
    kp = P.kpex_caps(kit, stage_views.gds_path, stage_views.cdl_path, "input_stage",
                     tmp_path / "kpex", substrate=stage_design.supply["neg"])
    pins = stage_design.pins
    assert P.crosscheck_kpex(stage, kp, pins) == []
    for n in pins:
        assert 1e-15 < kp[n] < 1e-12, n
    # just past the limit on either side must fail; just inside must pass
    for f, ok in ((2.02, False), (1.98, True), (1 / 2.02, False), (1 / 1.98, True)):
        moved = replace(stage, net_caps={**stage.net_caps, "dn1": kp["dn1"] * f})
        probs = P.crosscheck_kpex(moved, kp, pins)
        assert (probs == []) == ok, (f, probs)
