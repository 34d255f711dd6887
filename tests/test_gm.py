"""gm_tot of the input stage over common mode (designs/input_stage.yaml as sized).

Fewer points than the checker's 30 (which runs them all): the worst corner of the full run
(fs, -40 C), typical, and hot. Numbers asserted: gm variation under the 15 % row with
margin, exactly one pair conducting at each end, AC and DC gm agreeing within 5 %, the
planted width-ratio-1 fault failing the row, and the bench running unchanged on a
parasitic-style netlist. A missing kit fails with `nokit`.
"""
import re
from pathlib import Path

import numpy as np
import pytest

from lithe_tiler import gm as G
from lithe_tiler import sim
from lithe_tiler.design import load_design
from lithe_tiler.kit import load_kit
from lithe_tiler.spec import Measurement, check, load_spec

BUILD = Path(__file__).resolve().parents[1] / "build" / "tests" / "gm"
ROW_LIMIT = load_spec().rows["gm_variation"].limit / 100   # the spec's row, as a fraction
DESIGN_TARGET = 0.08      # sizing aim, margin under the row
FAULT_CLEAR = 0.20        # the planted fault must fail clearly


@pytest.fixture(scope="module")
def kit():
    return load_kit()        # a missing kit fails here: "nokit: ihp-sg13g2 (...)"


@pytest.fixture(scope="module")
def design(kit):
    return load_design(kit)


@pytest.fixture(scope="module")
def cell(design):
    return G.write_cell(design, BUILD / "cell.sp")


@pytest.fixture(scope="module")
def results(kit, cell):
    res = G.run_gm(kit, cell, corners=["tt", "fs"], vdds=[3.0, 3.3], temps=[-40, 125],
                   run_root=BUILD / "runs", workers=2)
    return {(r.corner, r.vdd, r.temp): r for r in res}


@pytest.fixture(scope="module")
def typical(kit, cell):
    (r,) = G.run_gm(kit, cell, corners=["tt"], vdds=[3.3], temps=[27],
                    run_root=BUILD / "typ", workers=1)
    return r


def width_ratio_one(design):
    """The planted fault: PMOS pair finger width set so total Wp = total Wn."""
    m1, m3 = design.devices["M1"], design.devices["M3"]
    w = m1.w_total / (m3.nf * m3.units)
    return design.with_device("M3", w=w).with_device("M4", w=w)


# ---------------------------------------------------------------- definitions
def test_variation_definition():
    assert G.variation([90e-6, 100e-6, 110e-6]) == pytest.approx(0.2)
    with pytest.raises(ValueError, match="not positive"):
        G.variation([-1e-4, -1e-4])


def test_one_pair_check_just_past_its_limit():
    on = np.array([0.0, 5e-6, 10e-6])
    assert G.one_pair(on * 1 + [0.099e-6, 0, 0], on[::-1])[0]          # 0.99 %: passes
    ok, n_off, _ = G.one_pair(on + [0.101e-6, 0, 0], on[::-1])         # 1.01 %: fails
    assert not ok and n_off == pytest.approx(0.0101)
    ok, _, p_off = G.one_pair(on, on[::-1] + [0, 0, 0.101e-6])
    assert not ok and p_off == pytest.approx(0.0101)


def test_unsettled_supply_current_is_refused():
    flat = np.full(20, 12.5e-6)
    G._check_settled(Path("."), flat)
    bad = flat.copy()
    bad[0] = 134e-6                                   # a "transient op" left unsettled
    with pytest.raises(sim.SimError, match="unsettled"):
        G._check_settled(Path("."), bad)


def test_vcm_grid_covers_both_rails():
    g = G.vcm_grid(3.3, 0.025)
    assert g[0] == 0.0 and g[-1] == 3.3 and len(g) == 133
    with pytest.raises(ValueError):
        G.vcm_grid(3.3, 0.04)


# ---------------------------------------------------------------- the sized stage
def test_gm_variation_within_row_with_margin(results, typical):
    for r in list(results.values()) + [typical]:
        assert r.variation <= DESIGN_TARGET, f"{r.label}: {r.variation:.3f}"
        assert r.variation <= ROW_LIMIT
        assert np.all(r.gm_tot > 0) and r.vcm[0] == 0.0 and r.vcm[-1] == r.vdd
    assert len(typical.vcm) == 133                    # 25 mV steps over 0..3.3 V


def test_exactly_one_pair_conducts_at_each_end(results, typical):
    for r in list(results.values()) + [typical]:
        assert r.one_pair_ok, r.label
        assert abs(r.i_n[0]) < 0.01 * r.i_n[-1], r.label       # Vcm = 0: N pair off
        assert abs(r.i_p[-1]) < 0.01 * r.i_p[0], r.label       # Vcm = VDD: P pair off
        # and the conducting pair carries the whole gm at its rail
        assert r.gm_p[0] == pytest.approx(r.gm_tot[0], rel=1e-3)
        assert r.gm_n[-1] == pytest.approx(r.gm_tot[-1], rel=1e-3)


def test_rails_are_balanced_by_the_width_ratio(typical, design):
    """Kn = Kp: the two pairs give the same gm at their own rails (within 3 %)."""
    assert typical.gm_p[0] == pytest.approx(typical.gm_n[-1], rel=0.03)
    wn, wp = design.devices["M1"].w_total, design.devices["M3"].w_total
    assert design.devices["M1"].l == design.devices["M3"].l         # equal L (document 1)
    assert 3.0 <= wp / wn <= 4.5                                     # sg13_hv, not 3x


def test_stage_current_is_modest(typical):
    i_vdd = float(np.mean(typical.i_vdd))                  # MB8 + M8 (P tail or M5/M6)
    total = i_vdd + float(np.max(typical.i_n))             # + N pair fed by the fold
    assert 8e-6 <= i_vdd <= 20e-6
    assert 15e-6 <= total <= 30e-6


def test_config_records_what_ran(typical, design):
    c = typical.config
    assert (c["lib"], c["section"]) == ("cornerMOShv.lib", "mos_tt")
    assert (c["vdd"], c["temp"], c["step"]) == (3.3, 27.0, 0.025)
    op = design.operating
    assert (c["ibias"], c["vb5"], c["fold_n"], c["fold_p"]) == \
        (op["ibias"], op["vb5"], op["fold_n"], op["fold_p"])
    assert c["drain_n"] == pytest.approx(3.3 - op["fold_n"])
    assert 0.3 <= op["fold_n"] <= 0.5 and 0.3 <= op["fold_p"] <= 0.5
    deck = (Path(c["run_dir"]) / "gm_tt.sp").read_text()
    assert re.search(r"^\.lib \S*cornerMOShv\.lib mos_tt$", deck, re.M)
    assert re.search(r"^Iibias ibias vss DC " + re.escape(f"{op['ibias']:.10g}"), deck, re.M)


# ---------------------------------------------------------------- AC versus DC
@pytest.fixture(scope="module")
def crosscheck(kit, cell, typical):
    x = G.crossover_vcm(typical)
    vcms = [0.05, round(x - 0.1, 3), x, round(x + 0.1, 3), 3.25]
    return G.dc_crosscheck(kit, cell, "tt", 3.3, 27, vcms, BUILD / "xcheck")


def test_ac_and_dc_gm_agree_within_5_percent(crosscheck, typical):
    ok, worst = G.ac_dc_agree(crosscheck)
    assert ok and worst < 0.05, crosscheck
    assert len(crosscheck) == 5
    # the AC points of the cross-check are the sweep's own figures where they coincide
    for vcm, gm_ac, _ in crosscheck:
        i = int(np.argmin(np.abs(typical.vcm - vcm)))
        if abs(typical.vcm[i] - vcm) < 1e-9:
            assert gm_ac == pytest.approx(typical.gm_tot[i], rel=1e-6)


def test_halved_or_flipped_gm_fails_the_comparison(crosscheck):
    halved = [(v, a * 0.5, d) for v, a, d in crosscheck]
    flipped = [(v, -a, d) for v, a, d in crosscheck]
    doubled_dc = [(v, a, 2 * d) for v, a, d in crosscheck]
    just_past = [(v, a * 1.051, d) for v, a, d in crosscheck]
    for rows in (halved, flipped, doubled_dc, just_past):
        assert not G.ac_dc_agree(rows)[0]


# ---------------------------------------------------------------- planted fault
def test_width_ratio_one_fails_the_gm_row(kit, design):
    faulty = width_ratio_one(design)
    assert faulty.devices["M3"].w_total == pytest.approx(design.devices["M1"].w_total)
    cell = G.write_cell(faulty, BUILD / "fault" / "cell.sp")
    res = G.run_gm(kit, cell, corners=["tt", "fs"], vdds=[3.3], temps=[-40, 27],
                   run_root=BUILD / "fault" / "runs", workers=2)
    worst = G.worst(res)
    assert worst.variation > FAULT_CLEAR, [(r.label, r.variation) for r in res]
    assert all(r.variation > ROW_LIMIT for r in res)
    # and the checker fails the row on these figures (not merely reports it unmet)
    spec = load_spec()
    ms = [Measurement("gm_variation", 100 * r.variation,
                      {"mos": r.corner, "vdd": r.vdd, "temp": r.temp}) for r in res]
    v = {x.row.id: x for x in check(spec, ms)}["gm_variation"]
    assert v.status == "fail" and len(v.failing) == len(res)


# ---------------------------------------------------------------- parasitic netlist
def parasitic_style(schematic: str) -> str:
    """A stand-in for an extracted netlist: pins in another order over two lines,
    every source terminal through its own 2 Ohm strap, 2 fF on every net, devices with
    pre_layout=0. Same pins, same subckt name."""
    lines = schematic.splitlines()
    out, nets, n = [], set(), 0
    for ln in lines:
        if ln.lower().startswith(".subckt"):
            t = ln.split()
            pins = t[2:]
            out.append(f".subckt {t[1]} {' '.join(reversed(pins[5:]))}")
            out.append("+ " + " ".join(reversed(pins[:5])))
        elif ln.startswith("X"):
            t = ln.split()
            n += 1
            s_int = f"{t[3]}_s{n}"
            out.append(" ".join([t[0], t[1], t[2], s_int] + t[4:]) + " pre_layout=0")
            out.append(f"Rp{n} {t[3]} {s_int} 2")
            nets.update([t[1], t[2], t[3]])
        elif ln.lower().startswith(".ends"):
            for i, net in enumerate(sorted(nets)):
                if net != "vss":
                    out.append(f"Cp{i} {net} vss 2f")
            out.append(ln)
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


def test_same_bench_runs_on_a_parasitic_netlist(kit, cell, typical):
    pex = BUILD / "pex" / "cell_rc.sp"
    pex.parent.mkdir(parents=True, exist_ok=True)
    pex.write_text(parasitic_style(cell.read_text()))
    name, ports = sim.subckt_ports(pex, required=G.PINS)
    assert ports != list(G.PINS)                          # really another pin order
    (r,) = G.run_gm(kit, pex, corners=["tt"], vdds=[3.3], temps=[27],
                    run_root=BUILD / "pex" / "runs", workers=1)
    assert r.config["bench"] == typical.config["bench"] == "gm.sp.j2"
    assert np.allclose(r.gm_tot, typical.gm_tot, rtol=0.03)
    assert r.variation == pytest.approx(typical.variation, abs=0.01)
    assert r.one_pair_ok
