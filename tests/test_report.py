"""The whole amplifier's report (reports/fda.md, fda_loop.png and fda_noise.png), built
from this session's FDA sign-off run into a scratch folder: every figure it prints is
held against the run's own records, and against a second reading of the same data (the
worst figure recomputed from the measurements by the row's sense, the loop-gain files
read again through amp.tian and amp.loop_figures, the branch currents summed, the hand
analysis's json; the noise, PSRR/CMRR, slew, swing and balanced-unit bench files read
again here with numpy, the Monte Carlo's per-sample file and its per-sample records
recomputed). Planted faults (a measurement doubled, the two loops swapped, two edges or
two sources swapped, the minimum taken for the maximum) must change what the report
prints where they should. Units as the report prints them: dB, MHz, deg, uA, V, um,
nV/rtHz, V/us, ns, mV."""
import copy
import csv
import hashlib
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from lithe_tiler import steps
from lithe_tiler import amp as A
from lithe_tiler import flow
from lithe_tiler import report as R
from lithe_tiler import spec as S
from lithe_tiler.design import load_design

ROOT = steps.ROOT
TT = "tt 3.3V 27C"


# ------------------------------------------------------------------ reading the markdown
def _label(p: dict) -> str:
    """A PVT point's name, written here apart from spec.point_label."""
    return f"{p['mos']} {float(p['vdd']):.1f}V {float(p['temp']):g}C"


def _tables(md: str) -> list:
    """Every markdown table: [(header cells, [row cells])]."""
    out, lines, i = [], md.splitlines(), 0
    while i < len(lines):
        if lines[i].startswith("|") and i + 1 < len(lines) and lines[i + 1].startswith("|---"):
            head = [c.strip() for c in lines[i].strip().strip("|").split("|")]
            rows, j = [], i + 2
            while j < len(lines) and lines[j].startswith("|"):
                rows.append([c.strip() for c in lines[j].strip().strip("|").split("|")])
                j += 1
            out.append((head, rows))
            i = j
        else:
            i += 1
    return out


def _table(md: str, *first: str) -> list:
    """Rows of the one table whose header starts with ``first`` cells, as dicts."""
    hits = [(h, rows) for h, rows in _tables(md) if h[:len(first)] == list(first)]
    assert len(hits) == 1, f"{len(hits)} tables start with {first}"
    h, rows = hits[0]
    return [dict(zip(h, r)) for r in rows]


def _f(cell: str) -> float:
    """The first number of a table cell (bold marks and units around it dropped)."""
    m = re.search(r"[-+]?\d+(\.\d*)?(e[-+]?\d+)?", cell.replace("*", ""))
    assert m, f"no number in {cell!r}"
    return float(m.group(0))


def _spec_lines(md: str) -> dict:
    """{row: (worst, at, margin, status)} from the spec table block of section 2."""
    block = md.split("## 2. Spec table\n```\n", 1)[1].split("```", 1)[0]
    out = {}
    for ln in block.splitlines():
        m = re.match(r"^(\w+)\s+(binding|stretch)\s+(\S+)\s+((?:tt|ss|ff|sf|fs) \d\.\dV -?\d+C)?"
                     r"\s+.*?\s(\S+)\s{2}(\S.*)$", ln)
        if m:
            out[m.group(1)] = (m.group(3), m.group(4), m.group(5), m.group(6))
    return out


def _ms(run, row, view="schematic") -> list:
    return [m for m in run.measurements if m.row == row and m.view == view]


def _worst(spec, run, row) -> tuple:
    """(worst value, its point's name) of a row, by its sense: the largest for max, the
    smallest for min (recomputed here, not through spec.Row.worst)."""
    ms = _ms(run, row)
    pick = max if spec.rows[row].sense == "max" else min
    m = pick(ms, key=lambda m: m.value)
    return m.value, _label(m.point)


def _value_at(run, row, label) -> float:
    hit = [m.value for m in _ms(run, row) if _label(m.point) == label]
    assert len(hit) == 1, f"{row} at {label}: {len(hit)} measurements"
    return hit[0]


def _points(spec, run, row="dc_gain") -> list:
    """The points ``row`` is held at in ``run``'s form (``flow.spec_of``: CI's run is the
    short form), spec order."""
    form = flow.spec_of(spec, run)
    return form.view_points(form.rows[row], "schematic")


def _render(kit, spec, run, out: Path) -> str:
    out.mkdir(parents=True, exist_ok=True)
    path = R.write_report(kit, spec, "fda", out_dir=out, run=run)
    assert path == out / "fda.md"
    return path.read_text()


@pytest.fixture(scope="module")
def built(kit, spec, fda_run, tmp_path_factory):
    out = tmp_path_factory.mktemp("report")
    md = _render(kit, spec, fda_run, out)
    return {"md": md, "png": out / "fda_loop.png", "noise_png": out / "fda_noise.png",
            "run": fda_run, "out": out}


# ------------------------------------------------------------------ 1. which run
def test_header_names_the_run_and_its_checksums(built, kit, spec):
    run, md = built["run"], built["md"]
    assert flow.run_header(run) in md
    shas = dict(re.findall(r"(?:design|spec|netlist) (\S+) \(([0-9a-f]{12})\)",
                           md.split("## 1. The run", 1)[1].split("##", 1)[0]))
    rec = {k: v for kind in ("design", "spec", "netlist") for k, v in run.info["inputs"][kind].items()}
    assert set(shas) == set(rec) and len(shas) == 4
    for name, sha in shas.items():
        assert rec[name][:12] == sha
    current = "unchanged since this run" in md
    assert current == (not flow.stale(kit, spec, run))
    if current:      # the checksums printed are those of the files now (hashed here)
        for name in ("designs/fda.yaml", "designs/input_stage.yaml", "specs/fda.yaml"):
            assert hashlib.sha256((ROOT / name).read_bytes()).hexdigest()[:12] == shas[name]


# ------------------------------------------------------------------ 2. the spec table
def test_spec_table_figures_equal_the_runs_worst_by_sense(built, spec):
    run, md = built["run"], built["md"]
    lines = _spec_lines(built["md"])
    measured = [r for r in spec.block("fda").rows if _ms(run, r)]
    assert set(measured) == {"dc_gain", "ugbw", "phase_margin", "gm_variation",
                             "supply_current", "cmfb_gain", "noise", "psrr", "cmrr", "slew",
                             "balanced_cm", "icm_cm_error", "swing_ratio", "swing_cm_move",
                             "thd"}
    for rid in measured:
        worst, at, margin, status = lines[rid]
        want, where = _worst(spec, run, rid)
        assert at == where, rid
        assert float(worst) == pytest.approx(want, rel=6e-4), rid
        # the printed figure is the measurement at the printed point
        assert float(worst) == pytest.approx(_value_at(run, rid, at), rel=6e-4), rid
        row = spec.rows[rid]
        if row.limit is None:                       # psrr, cmrr: no limit, no margin
            assert margin == "-" and status == "stretch, no limit", rid
            continue
        inside = want - row.limit if row.sense == "min" else row.limit - want
        assert float(margin) == pytest.approx(inside, rel=6e-4, abs=1e-9), rid
        if row.binding:
            assert status.startswith("met") == (inside >= 0), rid
        else:                                        # a stretch row says whether it misses
            assert status == ("stretch, met" if inside >= 0 else "stretch, MISSES"), rid
    # the slew row is past its limit (a stretch row: printed, not failed)
    assert float(lines["slew"][2]) < 0 < float(lines["noise"][2])
    assert lines["slew"][3] == "stretch, MISSES" and lines["noise"][3] == "stretch, met"
    assert lines["area"][0] == "-" and "view not built" in lines["area"][3]
    assert "built binding rows that miss, which fail CI: 0)" in md


# ------------------------------------------------------------------ 3. hand beside simulation
def test_hand_column_shows_the_json_and_sim_column_the_run(built, spec):
    run = built["run"]
    hand = json.loads((ROOT / "reports" / "hand_analysis.json").read_text())["rows"]
    rows = {r["row"].replace(" (stretch)", ""): r
            for r in _table(built["md"], "row", "unit", f"hand {TT}")}
    block = spec.block("fda").rows
    want = [r for r in block if r in hand and (spec.rows[r].binding or hand[r]["tt"] is not None)]
    assert sorted(rows) == sorted(want)
    assert {"slew", "noise", "area"} <= set(rows)            # the stretch rows it predicts
    assert not {"psrr", "cmrr"} & set(rows)                   # nor those it does not
    for rid, r in rows.items():
        h = hand[rid]
        assert _f(r[f"hand {TT}"]) == pytest.approx(h["tt"], rel=6e-4), rid
        assert _f(r["hand worst"]) == pytest.approx(h["worst"], rel=6e-4), rid
        assert r["hand worst at"] == h["worst_at"], rid
        if not _ms(run, rid):
            assert r[f"sim {TT}"] == "not measured" and r["sim worst"] == "not measured"
            continue
        sim_tt = _value_at(run, rid, TT)
        assert _f(r[f"sim {TT}"]) == pytest.approx(sim_tt, rel=6e-4), rid
        worst, where = _worst(spec, run, rid)
        assert _f(r["sim worst"]) == pytest.approx(worst, rel=6e-4), rid
        assert r["sim worst at"] == where, rid
        d_tt, d_worst = r[f"sim - hand, {TT}"], r["sim - hand, worst"]
        assert _f(d_tt) == pytest.approx(sim_tt - h["tt"], rel=1e-3, abs=1e-3), rid
        assert _f(d_worst) == pytest.approx(worst - h["worst"], rel=1e-3, abs=1e-3), rid
        pct = re.search(r"\(([-+]?\d+\.\d) %\)", d_tt).group(1)
        assert float(pct) == pytest.approx(100 * (sim_tt - h["tt"]) / h["tt"], abs=0.06), rid


def _cuts_by_backward_search(text: str) -> set:
    """Devices whose nearest comment line above them (in the devices section) names the
    common-centroid cut: searched upward from each device line."""
    lines = text.splitlines()
    start = lines.index("devices:")
    out = set()
    for i in range(start + 1, len(lines)):
        ln = lines[i]
        if not ln.startswith("  ") or ln.strip().startswith("#"):
            if not ln.startswith("  "):
                break
            continue
        j = i - 1
        while j > start and not lines[j].strip().startswith("#"):
            j -= 1
        if "two leaves per finger group" in lines[j]:
            out.add(ln.split(":")[0].strip())
    return out


def test_sizes_section_states_no_move_and_lists_the_cut_leaves(built, kit):
    md = built["md"]
    text = (ROOT / "designs" / "fda.yaml").read_text()
    sec = md.split("### Sizes moved away from the hand analysis", 1)[1].split("## 4.", 1)[0]
    assert sec.lstrip().startswith("None.")
    n_pred = len(yaml.safe_load(text)["predicted"])
    assert f"for all {n_pred} rows" in sec
    cuts = {r["device"]: r for r in _table(md, "device", "group")}
    want = _cuts_by_backward_search(text)
    assert set(cuts) == want and len(want) >= 4
    design = load_design(kit, "fda")
    for n, r in cuts.items():
        d = design.devices[n]
        assert d.units % 2 == 0
        assert n in design.groups[r["group"]]
        assert _f(r["W total (um)"]) == pytest.approx(d.w * d.nf * d.units, rel=1e-6)
        hu, hw = (float(x) for x in r["hand analysis: leaves x W per leaf (um)"].split(" x "))
        assert hu == d.units / 2 and hu * hw == pytest.approx(d.w * d.nf * d.units, rel=1e-6)
        lu, nf, w = (float(x) for x in r["tiled: leaves x nf x w (um)"].split(" x "))
        assert (lu, nf, w) == (d.units, d.nf, pytest.approx(d.w))
        assert _f(r["L (um)"]) == d.l


def test_planted_design_faults_change_the_sizes_section(kit):
    text = (ROOT / "designs" / "fda.yaml").read_text()
    hand = json.loads((ROOT / "reports" / "hand_analysis.json").read_text())
    design = load_design(kit, "fda")
    ok = R.size_check(design, text, hand)
    assert ok["generated"] and not ok["differ"]
    # a cut comment taken off M11/M12 takes both out of the list, and nothing else
    i = text.index("M11:")
    j = text.rindex("\n  #", 0, i)
    cut = text[:j] + text[j:i].replace("; two leaves per finger group", "") + text[i:]
    assert set(R.centroid_cuts(text)) - set(R.centroid_cuts(cut)) == {"M11", "M12"}
    # a predicted figure doubled in the design file: that row no longer agrees
    moved = text.replace(f"ugbw: {{unit: MHz, tt: {hand['rows']['ugbw']['tt']:g}",
                         f"ugbw: {{unit: MHz, tt: {2 * hand['rows']['ugbw']['tt']:g}")
    assert moved != text
    assert R.size_check(design, moved, hand)["differ"] == ["ugbw"]
    # a file not written by the sizing
    assert not R.size_check(design, text.replace("GENERATED by", "edited from"), hand)["generated"]


# ------------------------------------------------------------------ 4. both loops
COLS = {"dc_gain": "DC gain (dB)", "ugbw": "UGBW (MHz)", "pm_dm": "PM DM loop (deg)",
        "pm_cm": "PM CM loop (deg)", "cmfb_gain": "CMFB gain (dB)",
        "ugf_cm": "CM loop crossover (MHz)", "vout_cm": "output CM (V)"}


def test_loops_table_equals_the_run_at_every_point(built, spec):
    run, md = built["run"], built["md"]
    loops = run.info["loops"]
    rows = {r["point"]: r for r in _table(md, "point", "DC gain (dB)")}
    assert len(rows) == len(_points(spec, run)) and \
        set(rows) == {_label(p) for p in _points(spec, run)}
    for lab, r in rows.items():
        for k, col in COLS.items():
            digits = len(r[col].split(".")[1])
            assert _f(r[col]) == pytest.approx(loops[lab][k], abs=0.51 * 10 ** -digits), (lab, k)
        # the loop rows' own measurements, point by point
        assert _f(r["DC gain (dB)"]) == pytest.approx(_value_at(run, "dc_gain", lab), abs=0.006)
        assert _f(r["UGBW (MHz)"]) == pytest.approx(_value_at(run, "ugbw", lab), abs=6e-4)
        assert _f(r["CMFB gain (dB)"]) == pytest.approx(_value_at(run, "cmfb_gain", lab), abs=0.006)
        dm, cm = _f(r["PM DM loop (deg)"]), _f(r["PM CM loop (deg)"])
        assert min(dm, cm) == pytest.approx(_value_at(run, "phase_margin", lab), abs=0.006)
        assert r["worse PM"] == ("CM" if loops[lab]["pm_cm"] < loops[lab]["pm_dm"] else "DM")
    # which loop binds the phase-margin row: the one whose margin is the row's worst figure
    worst, where = _worst(spec, run, "phase_margin")
    near_cm = abs(loops[where]["pm_cm"] - worst) < abs(loops[where]["pm_dm"] - worst)
    which = "CM" if near_cm else "differential"
    assert f"**The phase-margin row is bound by the {which} loop**" in md
    assert f"its worst point is {where} at {worst:.4g} deg" in md
    n_cm = sum(v["pm_cm"] < v["pm_dm"] for v in loops.values())
    assert f"smaller margin at {n_cm} of {len(_points(spec, run))} points" in md
    assert "The loops table agrees with the run's other records" in md


def test_plot_crossings_read_back_equal_the_ugbw_in_the_table(built, spec):
    run, md = built["run"], built["md"]
    loops = {r["point"]: r for r in _table(md, "point", "DC gain (dB)")}
    marks = _table(md, "point", "loop", "unity crossing (MHz)")
    _, pm_at = _worst(spec, run, "phase_margin")
    assert [(m["point"], m["loop"]) for m in marks] == \
        [(TT, "DM"), (TT, "CM"), (pm_at, "DM"), (pm_at, "CM")]
    pts = {_label(m.point): m.point for m in _ms(run, "phase_margin")}
    for m in marks:
        p = pts[m["point"]]
        path = steps.cell_dir("fda") / "loop_gain" / "probe" / A._pname(p) / "lg_ac.dat"
        a = np.loadtxt(path)
        c = [a[:, 1 + 2 * i] + 1j * a[:, 2 + 2 * i] for i in range(6)]
        t = A.tian(*c[:3]) if m["loop"] == "DM" else A.tian(*c[3:])
        fig = A.loop_figures(a[:, 0], t)
        assert _f(m["unity crossing (MHz)"]) == pytest.approx(fig.ugf / 1e6, rel=2e-5)
        assert _f(m["phase margin (deg)"]) == pytest.approx(fig.pm, abs=0.006)
        assert _f(m["phase there (deg)"]) == pytest.approx(fig.pm - 180, abs=0.006)
        col = "UGBW (MHz)" if m["loop"] == "DM" else "CM loop crossover (MHz)"
        assert fig.ugf / 1e6 == pytest.approx(_f(loops[m["point"]][col]), abs=6e-4)
        # and the plot's crossing is the UGBW row's own figure at that point
        if m["loop"] == "DM":
            assert fig.ugf / 1e6 == pytest.approx(_value_at(run, "ugbw", m["point"]), rel=1e-6)
    png = built["png"]
    assert png.stat().st_size < 100_000
    import matplotlib.image as mpimg
    assert mpimg.imread(png).shape[:2] == (round(5.2 * 90), round(6.4 * 90))      # dpi 90


def test_plot_crossing_of_a_one_pole_loop():
    """The crossings the plot marks (amp.loop_figures) against the closed form of
    T = A0 / (1 + j f/fp): |T| = 1 at fp sqrt(A0^2 - 1), phase -atan(f/fp) there."""
    a0, fp = 1e4, 100.0
    f = np.logspace(-1, 9, 2001)
    fig = A.loop_figures(f, a0 / (1 + 1j * f / fp))
    want = fp * math.sqrt(a0 ** 2 - 1)
    assert fig.ugf == pytest.approx(want, rel=1e-3)
    assert fig.pm - 180 == pytest.approx(-math.degrees(math.atan(want / fp)), abs=0.01)
    assert A.loop_figures(f, 0.5 / (1 + 1j * f / fp)).ugf == 0.0


# ------------------------------------------------------------------ bench files, read here
def _bench_dir(bench: str, label: str, *sub: str) -> Path:
    """build/fda/<bench>/<sub...>/<point folder> of a point named by its label."""
    mos, vdd, temp = label.split()
    v, t = float(vdd[:-1]), float(temp[:-1])
    folder = f"{mos}_{v:g}V_{t:g}C".replace("-", "m").replace(".", "p")
    return steps.cell_dir("fda").joinpath(bench, *sub, folder)


def _section(md: str, start: str, end: str) -> str:
    return md.split(start, 1)[1].split(end, 1)[0]


def _noise_file(label: str) -> tuple:
    """(f Hz, input-referred nV/rtHz) of the noise bench's file."""
    a = np.loadtxt(_bench_dir("noise", label, "bench") / "noise.dat", ndmin=2)
    return a[:, 0], 1e9 * a[:, 1]


def _loglog_at(f, y, x: float) -> float:
    return float(10 ** np.interp(math.log10(x), np.log10(f), np.log10(y)))


def _rejection_file(kind: str, label: str, source: str) -> tuple:
    """(seeds, rejection dB) of each sample: -20 log10 |vod per volt| from the bench's file
    (columns freq, sample, re, im)."""
    a = np.loadtxt(_bench_dir(kind, label, "bench") / f"{kind}_{source}.dat", ndmin=2)
    return a[:, 1].round().astype(int), -20 * np.log10(np.hypot(a[:, 2], a[:, 3]))


def _edge(t, v, t0, t1, frac, final_frac) -> tuple:
    """(20-80 % slope V/us, settling ns) of one edge of a transient: the final value the
    mean of the last ``final_frac`` of the hold; settling the first sample after the last
    one outside +-frac of it."""
    v0 = v[t <= t0][-1]
    w = (t >= t0) & (t <= t1)
    tw, vw = t[w], v[w]
    v1 = vw[tw >= t1 - final_frac * (t1 - t0)].mean()
    u = (vw - v0) / (v1 - v0)
    tc = []
    for lev in (0.2, 0.8):
        j = int(np.argmax(u >= lev))
        tc.append(tw[j - 1] + (lev - u[j - 1]) / (u[j] - u[j - 1]) * (tw[j] - tw[j - 1]))
    out = np.where(np.abs(vw - v1) > frac * abs(v1))[0]
    return 0.6 * abs(v1 - v0) / (tc[1] - tc[0]) / 1e6, (tw[out[-1] + 1] - t0) * 1e9


def _slew_file(spec, label: str) -> dict:
    """rise, fall (V/us) and settle_rise_ns, settle_fall_ns read from the slew bench's
    transient (columns t, vod, vcm, vstep)."""
    c = spec.benches["slew"]
    a = np.loadtxt(_bench_dir("slew", label) / "slew_tran.dat", ndmin=2)
    t, v = a[:, 0], a[:, 1]
    ta = c["t_rise"]
    tb = ta + c["t_edge"] + c["t_hold"]
    r = _edge(t, v, ta, tb, c["settle_frac"], c["final_frac"])
    f = _edge(t, v, tb, tb + c["t_edge"] + c["t_hold"], c["settle_frac"], c["final_frac"])
    return {"rise": r[0], "fall": f[0], "settle_rise_ns": r[1], "settle_fall_ns": f[1]}


def _swing_file(spec, label: str) -> dict:
    """The swing figures recomputed from the two sweeps (columns vref, outp, outn, vod_a,
    vod_b): gain = (vod_a - vod_b) / (2 delta), the edges where it falls drop_db below its
    peak and below the dc_gain row's limit, and the output CM span over each range."""
    c = spec.benches["swing"]
    d = _bench_dir("swing", label)
    up, dn = np.loadtxt(d / "swing_up.dat", ndmin=2), np.loadtxt(d / "swing_dn.dat", ndmin=2)
    a = np.vstack([dn[::-1], up[1:]])
    vod, vcm = a[:, 1] - a[:, 2], (a[:, 1] + a[:, 2]) / 2
    g = (a[:, 3] - a[:, 4]) / (2 * c["delta"])
    gdb = np.array([20 * math.log10(x) if x > 0 else -math.inf for x in g])
    k = int(np.argmax(gdb))

    def edge(level, way):
        i = k
        while 0 <= i + way < len(vod):
            j = i + way
            if gdb[j] < level:
                if not math.isfinite(gdb[j]):
                    return vod[i]
                return vod[i] + (level - gdb[i]) * (vod[j] - vod[i]) / (gdb[j] - gdb[i])
            i = j
        return math.nan

    out = {"peak_db": gdb[k]}
    for key, level in (("", gdb[k] - c["drop_db"]), ("floor_", spec.rows["dc_gain"].limit)):
        lo, hi = edge(level, -1), edge(level, +1)
        inside = list(vcm[(vod > lo) & (vod < hi)]) + [np.interp(lo, vod, vcm),
                                                      np.interp(hi, vod, vcm)]
        out.update({f"{key}lo": lo, f"{key}hi": hi, f"{key}vpp": hi - lo,
                    f"{key}drift": 1e3 * (max(inside) - min(inside))})
    return out


def _balanced_file(label: str) -> dict:
    """The balanced unit's operating point (outp, outn, inp, inn V, i_vdd A): output CM,
    vod, input CM (V), and the output CM error (mV) against VDD/2 of the point."""
    o = [float(x) for x in (_bench_dir("balanced", label) / "bal_op.dat").read_text().split()]
    vdd = float(label.split()[1][:-1])
    return {"vout_cm": (o[0] + o[1]) / 2, "vod": o[0] - o[1], "vin_cm": (o[2] + o[3]) / 2,
            "cm_error_mV": 1e3 * ((o[0] + o[1]) / 2 - vdd / 2), "vocm": vdd / 2}


def _mc_csv() -> list:
    """The Monte Carlo's per-sample file, one dict of floats per sample (seed an int)."""
    path = steps.cell_dir("fda") / "mc_fda" / "samples" / "mc_samples.csv"
    with open(path) as fh:
        return [{k: (int(v) if k == "seed" else float(v)) for k, v in r.items()}
                for r in csv.DictReader(fh)]


# ------------------------------------------------------------------ 5. stretch rows
STRETCH = ("noise", "psrr", "cmrr", "slew")


def test_stretch_table_is_the_rows_and_the_bench_files(built, spec):
    run, md = built["run"], built["md"]
    rows = {r["row"]: r for r in _table(md, "row", "unit", TT, "worst")}
    assert list(rows) == list(STRETCH)
    for rid, r in rows.items():
        row = spec.rows[rid]
        worst, where = _worst(spec, run, rid)
        assert _f(r[TT]) == pytest.approx(_value_at(run, rid, TT), rel=6e-4), rid
        assert _f(r["worst"]) == pytest.approx(worst, rel=6e-4) and r["worst at"] == where, rid
        assert r["reference"] == ("-" if row.reference is None else f"{row.reference:g}"), rid
        assert r["limit"] == ("-" if row.limit is None else
                              f"{'>=' if row.sense == 'min' else '<='} {row.limit:g}"), rid
        if row.limit is None:
            assert r["margin"] == "-"
        else:
            inside = worst - row.limit if row.sense == "min" else row.limit - worst
            assert _f(r["margin"]) == pytest.approx(inside, rel=6e-4), rid
        assert int(r["points"]) == len(_ms(run, rid)) == len(_points(spec, run, rid))
    assert rows["psrr"]["reference"] == "138" and rows["cmrr"]["reference"] == "197.5"
    assert R.FDA_PAPER in md and R.FDA_PAPER.startswith('"Constant transconductance rail-to-rail FDA')
    # the second reading: each printed figure from the bench's own files
    for lab, col in ((TT, TT), (rows["noise"]["worst at"], "worst")):
        f, y = _noise_file(lab)
        assert _f(rows["noise"][col]) == pytest.approx(
            _loglog_at(f, y, spec.benches["noise"]["f_row"]), rel=6e-4)
    for kind, srcs in (("psrr", ("vdd", "vss")), ("cmrr", ("cm",))):
        for lab, col in ((TT, TT), (rows[kind]["worst at"], "worst")):
            worst_db = min(_rejection_file(kind, lab, s)[1].min() for s in srcs)
            assert _f(rows[kind][col]) == pytest.approx(worst_db, rel=6e-4), (kind, lab)
    for lab, col in ((TT, TT), (rows["slew"]["worst at"], "worst")):
        e = _slew_file(spec, lab)
        assert _f(rows["slew"][col]) == pytest.approx(min(e["rise"], e["fall"]), rel=6e-4)
    # the worst over every point, read from the files: the PSRR row's worst point
    pts = [_label(p) for p in _points(spec, run, "psrr")]
    by_file = {lab: min(_rejection_file("psrr", lab, s)[1].min() for s in ("vdd", "vss"))
               for lab in pts}
    assert min(by_file, key=by_file.get) == rows["psrr"]["worst at"]
    n = sum(len(_points(spec, run, rid)) for rid in ("noise", "psrr", "cmrr", "slew"))
    assert n == 4 * len(pts)
    assert f"agree with the benches' own records at all {n} figures" in md


def test_rejection_table_medians_recomputed_from_the_samples(built, spec):
    run, md = built["run"], built["md"]
    rows = _table(md, "row", "point", "from", "samples")
    names = {"vdd": "vdd", "vss": "vss", "input CM": "cm"}
    want = []
    for kind in ("psrr", "cmrr"):
        _, where = _worst(spec, run, kind)
        for lab in dict.fromkeys([TT, where]):
            want += [(kind, lab, s) for s in (("vdd", "vss") if kind == "psrr" else ("input CM",))]
    assert [(r["row"], r["point"], r["from"]) for r in rows] == want
    for r in rows:
        src = names[r["from"]]
        rec = run.info[r["row"]][r["point"]]
        seeds, db = _rejection_file(r["row"], r["point"], src)
        assert int(r["samples"]) == rec["k"] == len(db) == spec.benches["rejection"]["k"]
        assert _f(r["median (dB)"]) == pytest.approx(rec[src]["median_db"], abs=0.006)
        assert _f(r["median (dB)"]) == pytest.approx(float(np.median(db)), abs=0.006)
        assert _f(r["worst (dB)"]) == pytest.approx(db.min(), abs=0.006)
        assert _f(r["worst (dB)"]) == pytest.approx(rec[src]["worst_db"], abs=0.006)
        assert int(r["worst sample's seed"]) == seeds[int(np.argmin(db))] == rec[src]["worst_seed"]
        # the source that sets the row: its worst is the row's figure at that point
        if r["sets the row"] == "yes":
            assert _f(r["worst (dB)"]) == pytest.approx(_value_at(run, r["row"], r["point"]),
                                                        abs=0.006)
    # PSRR from vss is the worse rail at both points, far below vdd's
    ps = {(r["point"], r["from"]): r for r in rows if r["row"] == "psrr"}
    for lab in {p for p, _ in ps}:
        assert ps[(lab, "vss")]["sets the row"] == "yes" and ps[(lab, "vdd")]["sets the row"] == ""
        assert _f(ps[(lab, "vdd")]["median (dB)"]) > _f(ps[(lab, "vss")]["median (dB)"]) + 10


def test_slew_table_edges_recomputed_from_the_transient(built, spec):
    run, md = built["run"], built["md"]
    rows = {r["point"]: r for r in _table(md, "point", "shown as", "rise (V/us)")}
    sl = run.info["slew"]
    worst, where = _worst(spec, run, "slew")
    settle = {k: max(v["settle_rise_ns"], v["settle_fall_ns"]) for k, v in sl.items()}
    s_at = max(settle, key=settle.get)
    assert list(rows) == list(dict.fromkeys([TT, where, s_at]))
    assert "row's worst" in rows[where]["shown as"] and "settling" in rows[s_at]["shown as"]
    for lab, r in rows.items():
        e = _slew_file(spec, lab)
        for col, key in (("rise (V/us)", "rise"), ("fall (V/us)", "fall")):
            assert _f(r[col]) == pytest.approx(sl[lab][key], abs=6e-4), (lab, key)
            assert _f(r[col]) == pytest.approx(e[key], rel=1e-3), (lab, key)
        for col, key in (("settling rise (ns)", "settle_rise_ns"),
                         ("settling fall (ns)", "settle_fall_ns")):
            assert _f(r[col]) == pytest.approx(sl[lab][key], abs=0.06), (lab, key)
            assert _f(r[col]) == pytest.approx(e[key], abs=0.06), (lab, key)
        assert _f(r["row: slower edge (V/us)"]) == pytest.approx(_value_at(run, "slew", lab),
                                                                 abs=6e-4)
        assert _f(r["row: slower edge (V/us)"]) == pytest.approx(min(e["rise"], e["fall"]),
                                                                 rel=1e-3)
        for col, key in (("I/C rise (V/us)", "est_rise"), ("I/C fall (V/us)", "est_fall")):
            assert _f(r[col]) == pytest.approx(sl[lab][key], abs=6e-4)
    # the slowest of each over every point
    assert len(sl) == len(_points(spec, run, "slew"))
    line = " ".join(_section(md, f"Over all {len(sl)} points:", "###").split())
    for key in ("rise", "fall"):
        v, lab = min((sl[k][key], k) for k in sl)
        assert f"slowest {key} {v:.3f} V/us ({lab})" in line
    assert f"slowest settling {settle[s_at]:.1f} ns ({s_at})" in line
    assert worst == pytest.approx(min(min(v["rise"], v["fall"]) for v in sl.values()))


def test_noise_curve_table_and_plot_read_back(built, spec):
    run, md = built["run"], built["md"]
    worst, where = _worst(spec, run, "noise")
    heads = [h for h, _ in _tables(md) if h[0] == "f (Hz)"]
    assert len(heads) == 1 and heads[0][1:] == [f"{TT} (nV/rtHz)", f"{where} (nV/rtHz)"]
    rows = _table(md, "f (Hz)")
    f_tt, y_tt = _noise_file(TT)
    f_w, y_w = _noise_file(where)
    assert [_f(r["f (Hz)"]) for r in rows] == pytest.approx(
        [10.0 ** k for k in range(round(math.log10(f_tt[0])), round(math.log10(f_tt[-1])) + 1)])
    for r, kept_tt, kept_w in zip(rows, run.info["noise"][TT]["curve"],
                                  run.info["noise"][where]["curve"]):
        f = _f(r["f (Hz)"])
        assert kept_tt[0] == pytest.approx(f) and kept_w[0] == pytest.approx(f)
        for col, kept, (ff, yy) in ((f"{TT} (nV/rtHz)", kept_tt, (f_tt, y_tt)),
                                    (f"{where} (nV/rtHz)", kept_w, (f_w, y_w))):
            assert _f(r[col]) == pytest.approx(kept[1], abs=0.006)
            assert _f(r[col]) == pytest.approx(_loglog_at(ff, yy, f), rel=1e-3)
    marks = {m["point"]: m for m in _table(md, "point", "at 100 kHz, from the file (nV/rtHz)")}
    assert list(marks) == [TT, where]
    for lab, (ff, yy) in ((TT, (f_tt, y_tt)), (where, (f_w, y_w))):
        assert _f(marks[lab]["at 100 kHz, from the file (nV/rtHz)"]) == pytest.approx(
            _loglog_at(ff, yy, 1e5), abs=6e-4)
        assert _f(marks[lab]["noise row (nV/rtHz)"]) == pytest.approx(
            _value_at(run, "noise", lab), abs=6e-4)
    assert "`build/fda/noise/bench/tt_3p3V_27C/noise.dat`" in md
    png = built["noise_png"]
    assert "![input-referred noise](fda_noise.png)" in md
    assert 10_000 < png.stat().st_size < 80_000
    import matplotlib.image as mpimg
    assert mpimg.imread(png).shape[:2] == (round(3.6 * 90), round(6.4 * 90))


# ------------------------------------------------------------------ 6. swing, balanced unit
def test_swing_table_recomputed_from_the_sweeps(built, spec):
    run, md = built["run"], built["md"]
    rows = {r["point"]: r for r in _table(md, "point", "peak gain (dB)")}
    sw = run.info["swing"]
    gain_at = {_label(p) for p in _points(spec, run, "dc_gain")}
    assert set(rows) == set(sw) == {_label(p) for p in
                                   [dict(zip(("mos", "vdd", "temp"), x.split()))
                                    for x in spec.benches["swing"]["points"].split(";")]}
    for lab, r in rows.items():
        rec, fil = sw[lab], _swing_file(spec, lab)
        for key, fk in (("", ""), ("floor_", "floor_")):
            col = "vod range, -6 dB (V)" if not key else "vod range, gain >= 80 dB (V)"
            lo, hi = (float(x) for x in r[col].split(" .. "))
            assert (lo, hi) == (pytest.approx(rec[f"{key}lo"], abs=6e-4),
                                pytest.approx(rec[f"{key}hi"], abs=6e-4)), lab
            assert (lo, hi) == (pytest.approx(fil[f"{fk}lo"], abs=6e-4),
                                pytest.approx(fil[f"{fk}hi"], abs=6e-4)), lab
        assert _f(r["swing (Vpp)"]) == pytest.approx(rec["swing_vpp"], abs=6e-4)
        assert _f(r["swing (Vpp)"]) == pytest.approx(fil["vpp"], abs=6e-4)
        assert _f(r["swing, gain >= 80 dB (Vpp)"]) == pytest.approx(fil["floor_vpp"], abs=6e-4)
        assert _f(r["CM drift (mV)"]) == pytest.approx(rec["cm_drift_mV"], abs=0.06)
        assert _f(r["CM drift (mV)"]) == pytest.approx(fil["drift"], abs=0.06)
        assert _f(r["CM drift there (mV)"]) == pytest.approx(fil["floor_drift"], abs=0.06)
        assert _f(r["peak gain (dB)"]) == pytest.approx(fil["peak_db"], abs=0.006)
        # the peak of the swing sweep (the twins' DC difference) is the DC gain row's figure
        # (the probe's) at that point (where the run's form measures the row) when it lies
        # at vod = 0, to 0.1 dB (0.07 dB apart at ss 3.0 V 125 C), and above it when it
        # lies one step off (ss 3.0 V -40 C: 0.05 dB higher at vod -0.1 V)
        if lab in gain_at:
            g0 = _value_at(run, "dc_gain", lab)
            if abs(rec["vod_peak"]) < 1e-6:
                assert _f(r["peak gain (dB)"]) == pytest.approx(g0, abs=0.1), lab
            else:
                assert g0 - 0.02 <= _f(r["peak gain (dB)"]) <= g0 + 0.2, lab
    # only the swing's point of the narrowest swing at 3.3 V is not a ci point
    assert set(rows) - gain_at <= ({"ff 3.3V -40C"} if run.info["form"] == "short" else set())
    v, lab = min((_swing_file(spec, k)["vpp"], k) for k in rows)
    assert f"Narrowest swing: {v:.3f} Vpp at {lab}." in md


def test_balanced_table_recomputed_from_the_operating_points(built, spec):
    run, md = built["run"], built["md"]
    rows = {r["point"]: r for r in _table(md, "point", "vocm (V)")}
    ran = {_label(p) for p in _points(spec, run, "slew")}   # in the spec's (pvt30) order
    assert list(rows) == [_label(p) for p in spec.points("pvt30") if _label(p) in ran]
    assert set(rows) == ran
    bal = run.info["balanced"]
    for lab, r in rows.items():
        fil = _balanced_file(lab)
        for col, key, tol in (("vocm (V)", "vocm", 6e-4), ("output CM (V)", "vout_cm", 6e-5),
                              ("output CM error (mV)", "cm_error_mV", 6e-4),
                              ("vod (V)", "vod", 6e-5), ("FDA input CM (V)", "vin_cm", 6e-5)):
            assert _f(r[col]) == pytest.approx(bal[lab][key], abs=tol), (lab, key)
            assert _f(r[col]) == pytest.approx(fil[key], abs=tol), (lab, key)
    errs = {lab: _balanced_file(lab)["cm_error_mV"] for lab in rows}
    hi = max(errs, key=lambda k: abs(errs[k]))
    lo = min(errs, key=lambda k: abs(errs[k]))
    text = " ".join(_section(md, "### The balanced-amplifier paper's unit", "| point").split())
    assert f"**{errs[hi]:.3f} mV at {hi}**" in text
    assert f"the smallest {errs[lo]:.3f} mV at {lo}" in text
    assert "an output CM error of 50 uV (sec. 4, Table 3)" in text and R.BALANCED_PAPER in text
    u = run.info["balanced_unit"]
    assert f"sources {u['vin_p']:g} V and {u['vin_n']:g} V" in text
    assert f"r_in {u['r_in'] / 1e3:g} kOhm, r_f {u['r_f'] / 1e3:g} kOhm" in text


# ------------------------------------------------------------------ 7. Monte Carlo
MC_ROWS = ("dc_gain", "ugbw", "phase_margin", "cmfb_gain", "supply_current", "gm_variation",
           "balanced_cm", "icm_cm_error", "swing_ratio", "swing_cm_move")


def test_mc_yield_table_recomputed_from_the_samples(built, spec):
    run, md = built["run"], built["md"]
    mc, smp = run.info["mc"], _mc_csv()
    sec = _section(md, "## 7. Monte Carlo", "## 8.")
    head = " ".join(sec.split("|")[0].split())
    cfg = spec.benches["mc"]
    assert (f"{cfg['n_ci']} samples at {cfg['mos']} {float(cfg['vdd']):.1f}V "
            f"{float(cfg['temp']):g}C, {cfg['variation']} variation, seed {cfg['seed']}") in head
    assert len(smp) == mc["n"] == cfg["n_ci"] == 40
    assert [s["seed"] for s in smp] == [s["seed"] for s in mc["samples"]]
    rows = {r["row"]: r for r in _table(md, "row", "limit", "passed")}
    assert list(rows) == list(MC_ROWS) + ["**all binding rows together**"]
    all_pass = [True] * len(smp)
    for rid in MC_ROWS:
        row, r = spec.rows[rid], rows[rid]
        vals = np.array([s[rid] for s in smp])
        rec = np.array([s["figures"][rid] for s in mc["samples"]])
        assert vals == pytest.approx(rec, rel=1e-12)
        ok = vals >= row.limit if row.sense == "min" else vals <= row.limit
        all_pass = [a and b for a, b in zip(all_pass, ok)]
        assert r["passed"] == f"{ok.sum()}/{len(vals)}" == \
            f"{mc['yield'][rid]['passed']}/{mc['yield'][rid]['n']}"
        assert _f(r["yield (%)"]) == pytest.approx(100 * ok.mean(), abs=0.06)
        assert _f(r["lowest"]) == pytest.approx(vals.min(), rel=6e-4)
        assert _f(r["median"]) == pytest.approx(float(np.median(vals)), rel=6e-4)
        assert _f(r["highest"]) == pytest.approx(vals.max(), rel=6e-4)
        assert r["unit"] == row.unit and r["failing seeds"] == "none"
    a = rows["**all binding rows together**"]
    assert a["passed"] == f"{sum(all_pass)}/{len(smp)}" and all(all_pass)
    assert _f(a["yield (%)"]) == pytest.approx(100 * sum(all_pass) / len(smp), abs=0.06)
    assert a["limit"] == f"yield >= {100 * cfg['yield_min']:g} %"
    assert not mc["failing"] and "No sample fails a binding row: there is no failing seed." in sec


def test_mc_offset_and_cm_error_recomputed_from_the_samples(built, spec):
    run, md = built["run"], built["md"]
    mc, smp = run.info["mc"], _mc_csv()
    arr = np.array([s["offset_mV"]["over_vcm"] for s in mc["samples"]])
    vcm = np.array(mc["vcm_in"])
    # each sample's own worst offset (its record and the csv) is the worst of its curve
    for s, c, row in zip(mc["samples"], smp, arr):
        i = int(np.argmax(np.abs(row)))
        assert row[i] == pytest.approx(s["offset_mV"]["worst"], abs=1e-5)
        assert row[i] == pytest.approx(1e3 * c["offset_V"], abs=1e-5)
        assert vcm[i] == pytest.approx(c["offset_vcm_V"])
    rows = _table(md, "Vcm_in (V)", "largest offset (mV)")
    worst = np.max(np.abs(arr), axis=0)
    order = np.argsort(-worst, kind="stable")
    assert [_f(r["Vcm_in (V)"]) for r in rows] == pytest.approx(list(vcm[order]))
    for r, i in zip(rows, order):
        j = int(np.argmax(np.abs(arr[:, i])))
        assert _f(r["largest offset (mV)"]) == pytest.approx(arr[j, i], abs=6e-4)
        assert int(r["its seed"]) == smp[j]["seed"]
        assert _f(r["mean (mV)"]) == pytest.approx(arr[:, i].mean(), abs=6e-4)
        assert _f(r["sigma (mV)"]) == pytest.approx(np.std(arr[:, i], ddof=1), abs=6e-4)
    assert abs(_f(rows[0]["largest offset (mV)"])) >= abs(_f(rows[-1]["largest offset (mV)"]))
    # the output CM error: each from the csv's per-sample columns
    cm = {r["where"].split(" (")[0].split(",")[0]: r for r in
          _table(md, "where", "samples", "mean (mV)")}
    assert list(cm) == ["loop bench's operating point", "over the input CM",
                        "the balanced-amplifier paper's unit"]
    for key, col, vcol in (("loop bench's operating point", "cm_error_op_V", None),
                           ("over the input CM", "cm_error_V", "cm_error_vcm_V"),
                           ("the balanced-amplifier paper's unit", "balanced_cm_error_V", None)):
        x = np.array([1e3 * s[col] for s in smp])
        j = int(np.argmax(np.abs(x)))
        r = cm[key]
        assert int(r["samples"]) == len(x)
        assert _f(r["mean (mV)"]) == pytest.approx(x.mean(), abs=6e-4)
        assert _f(r["sigma (mV)"]) == pytest.approx(np.std(x, ddof=1), abs=6e-4)
        assert _f(r["largest (mV)"]) == pytest.approx(x[j], abs=6e-4)
        assert int(r["its seed"]) == smp[j]["seed"]
        assert r["at Vcm_in (V)"] == ("-" if vcol is None else f"{smp[j][vcol]:.2f}")
    rej = {r["figure"]: r for r in _table(md, "figure", "samples", "median (dB)")}
    for what, col in (("PSRR", "psrr_dB"), ("CMRR", "cmrr_dB")):
        x = np.array([s[col] for s in smp])
        rec = np.array([s[col.replace("_dB", "_db")] for s in mc["samples"]])
        assert x == pytest.approx(rec, rel=1e-12)
        r = rej[what]
        assert int(r["samples"]) == 40
        assert _f(r["median (dB)"]) == pytest.approx(float(np.median(x)), abs=0.006)
        assert _f(r["worst (dB)"]) == pytest.approx(x.min(), abs=0.006)
        assert int(r["its seed"]) == smp[int(np.argmin(x))]["seed"]


# ------------------------------------------------------------------ 8. second methods
XCHECKS = ("xcheck_dc_gain", "xcheck_ugbw", "xcheck_pm_dm", "xcheck_pm_cm", "xcheck_ugf_cm",
           "xcheck_cmfb_gain", "xcheck_supply", "xcheck_noise", "xcheck_psrr", "xcheck_cmrr",
           "xcheck_slew", "xcheck_settle", "xcheck_swing", "xcheck_balanced")


def _bench_figure(run, name: str, lab: str) -> float:
    """The figure the run's own records hold for one check point of an xcheck gate, in
    the gate's units (a linear gain or a transfer as V/V; MHz as Hz; mV as V)."""
    pt = lab.split(" Vcm")[0].split(" seed")[0]
    for suffix in (" rise", " fall", " slower edge", " slower"):
        if name in ("xcheck_slew", "xcheck_settle") and lab.endswith(suffix):
            pt = lab[:-len(suffix)]
            break
    if name == "xcheck_swing":
        pt = " ".join(lab.split()[:3])
    row = {"xcheck_dc_gain": "dc_gain", "xcheck_ugbw": "ugbw", "xcheck_cmfb_gain": "cmfb_gain",
           "xcheck_supply": "supply_current", "xcheck_noise": "noise"}.get(name)
    if row in ("dc_gain", "cmfb_gain"):
        return 10 ** (_value_at(run, row, pt) / 20)
    if row == "ugbw":
        return 1e6 * _value_at(run, row, pt)
    if row:
        return _value_at(run, row, pt)
    if name in ("xcheck_pm_dm", "xcheck_pm_cm", "xcheck_ugf_cm"):
        k = name[len("xcheck_"):]
        return run.info["loops"][pt][k] * (1e6 if k == "ugf_cm" else 1.0)
    if name in ("xcheck_psrr", "xcheck_cmrr"):
        kind, src = name[len("xcheck_"):], lab.split()[-1]
        seed = int(lab.split(" seed ")[1].split()[0])
        seeds, db = _rejection_file(kind, pt, src)
        return 10 ** (-db[list(seeds).index(seed)] / 20)
    if name == "xcheck_slew":
        e = run.info["slew"][pt]
        return {"rise": e["rise"], "fall": e["fall"]}.get(lab.split()[-1], e["slew"])
    if name == "xcheck_settle":
        e = run.info["slew"][pt]
        rise, fall = e["settle_rise_ns"], e["settle_fall_ns"]
        return {"rise": rise, "fall": fall}.get(lab.split()[-1], max(rise, fall))
    if name == "xcheck_swing":
        f = run.info["swing"][pt]
        return 10 ** ((f["peak_db"] - (0 if " peak " in lab else run.info["swing_drop_db"])) / 20)
    if name == "xcheck_balanced":
        return 1e-3 * run.info["balanced"][pt]["cm_error_mV"]
    raise AssertionError(name)


def test_second_methods_are_the_gates_pairs_and_the_runs_figures(built, spec):
    run, md = built["run"], built["md"]
    gates = {g.name: g for g in run.gates if g.name in XCHECKS}
    assert set(gates) == set(XCHECKS)
    # the CM-loop benches' second methods are shown too, each under its own heading
    # (their figures are checked in tests/test_cmloop.py and tests/test_balanced_loop.py)
    others = [g.name for g in run.gates if g.name.startswith("xcheck_") and g.name not in gates]
    assert set(others) == {"xcheck_balanced_cm_loop", "xcheck_icm", "xcheck_follow",
                           "xcheck_thd"}
    for name in others:
        assert re.search(rf"^### PASS `{name}`: .* \(limit [^)]*\)$", md, re.M), name
    heads = re.findall(r"^### (PASS|FAIL) `(xcheck_\w+)`: .* \(limit ([^)]*)\)$", md, re.M)
    heads = [h for h in heads if h[1] in gates]
    assert [h[1] for h in heads] == [g.name for g in run.gates if g.name in gates]
    unit = {"db": "dB", "rel": "%", "deg": "deg"}
    chunks = _section(md, "## 8.", "## 9.").split("### ")[1:]
    shown_db = ("xcheck_dc_gain", "xcheck_cmfb_gain", "xcheck_psrr", "xcheck_cmrr",
                "xcheck_swing")
    for ok, name, lim in heads:
        g = gates[name]
        assert (ok == "PASS") == g.ok
        if name == "xcheck_balanced":
            assert lim == f"max of {100 * g.data['rel']:g} % and {1e3 * g.data['abs_V']:g} mV"
            assert lim == (f"max of {100 * spec.benches['balanced']['xcheck_rel']:g} % and "
                           f"{spec.benches['balanced']['xcheck_abs_mV']:g} mV")
        else:
            tol = g.data["tol"] * (100 if g.data["kind"] == "rel" else 1)
            assert lim == f"{tol:g} {unit[g.data['kind']]}"
        rows = [dict(zip(h, r)) for h, rs in _tables(next(c for c in chunks if f"`{name}`" in c))
                for r in rs]
        assert [r["point"] for r in rows] == [p[0] for p in g.data["pairs"]]
        for r, (lab, a, b) in zip(rows, g.data["pairs"]):
            bench, second = (_f(r[k]) for k in r if k.startswith(("bench", "second")))
            # the bench's figure is the run's own record at that point (read again here)
            rec = _bench_figure(run, name, lab)
            assert abs(a) == pytest.approx(abs(rec), rel=2e-4, abs=1e-12), (name, lab)
            if name in shown_db:
                a, b = 20 * math.log10(abs(a)), 20 * math.log10(abs(b))
            elif name in ("xcheck_ugbw", "xcheck_ugf_cm"):
                a, b = a / 1e6, b / 1e6
            elif name == "xcheck_balanced":
                a, b = 1e3 * a, 1e3 * b
            assert bench == pytest.approx(a, rel=1e-6) and second == pytest.approx(b, rel=1e-6)
            d = _f(r["difference"])
            want = {"db": a - b, "rel": 100 * (a - b) / abs(b) if b else 0,
                    "deg": a - b}.get(g.data.get("kind"), a - b)
            assert d == pytest.approx(want, rel=6e-3, abs=1e-9), (name, lab)   # 3 digits
    # every check point holds tt 3.3 V 27 C and the row's worst
    for name, row in (("xcheck_dc_gain", "dc_gain"), ("xcheck_ugbw", "ugbw"),
                      ("xcheck_cmfb_gain", "cmfb_gain"), ("xcheck_supply", "supply_current"),
                      ("xcheck_noise", "noise"), ("xcheck_psrr", "psrr"), ("xcheck_cmrr", "cmrr"),
                      ("xcheck_slew", "slew")):
        pts = [" ".join(p[0].split()[:3]) for p in gates[name].data["pairs"]]
        assert TT in pts and _worst(spec, run, row)[1] in pts, name
    # the balanced unit: tt and the largest |error|; the swing: tt and the narrowest
    bal = run.info["balanced"]
    pts = [p[0] for p in gates["xcheck_balanced"].data["pairs"]]
    assert pts == [TT, max(bal, key=lambda k: abs(bal[k]["cm_error_mV"]))]
    sw = run.info["swing"]
    pts = list(dict.fromkeys(" ".join(p[0].split()[:3])
                             for p in gates["xcheck_swing"].data["pairs"]))
    assert pts == [TT, min(sw, key=lambda k: sw[k]["swing_vpp"])]
    drops = _section(md, "`xcheck_swing`", "###")
    for ln in gates["xcheck_swing"].data["drops"]:
        assert f"- {ln}" in drops


def test_mc_gates_in_the_second_methods_section(built, spec):
    run, md = built["run"], built["md"]
    sec = _section(md, "### Monte Carlo gates", "## 9.")
    gates = {g.name: g for g in run.gates}
    for name in ("mc_yield", "mc_same_draw"):
        g = gates[name]
        assert f"- {'PASS' if g.ok else 'FAIL'} `{name}`: {g.detail}" in sec
    # mc_yield's figures: 40/40 per row and together, recomputed from the samples
    smp = _mc_csv()
    for rid in MC_ROWS:
        row = spec.rows[rid]
        n = sum((s[rid] >= row.limit) if row.sense == "min" else (s[rid] <= row.limit)
                for s in smp)
        assert f"{rid} {n}/{len(smp)}" in gates["mc_yield"].detail
    mc = spec.benches["mc"]
    d = gates["mc_same_draw"].data
    assert (f"worst {100 * d['worst_rel']:.2g} % supply current (limit "
            f"{100 * mc['same_draw_rel']:g} %)") in sec
    assert f"{1e6 * d['worst_v']:.3g} uV output (limit {1e6 * mc['same_draw_v']:g} uV)" in sec
    g = gates["mc_second_methods"]
    m = re.search(r"^#### (PASS|FAIL) `mc_second_methods`: on (seed (\d+) .*)$", sec, re.M)
    assert m and (m.group(1) == "PASS") == g.ok and m.group(2) == g.data["label"]
    seed = int(m.group(3))
    rows = {r["figure"]: r for r in _table(sec, "figure", "at", "Monte Carlo")}
    sample = next(s for s in smp if s["seed"] == seed)
    # the sample checked is the one with the smallest relative margin (recomputed)
    def margin(s):
        return min(((s[r] - spec.rows[r].limit) if spec.rows[r].sense == "min" else
                    (spec.rows[r].limit - s[r])) / abs(spec.rows[r].limit) for r in MC_ROWS)
    assert seed == min(smp, key=margin)["seed"]
    subs = g.data["subs"]
    for fig, key, col in (("DC gain", "dc_gain", "dc_gain"), ("UGBW", "ugbw", "ugbw"),
                          ("PM DM loop", "pm_dm", "pm_dm"), ("PM CM loop", "pm_cm", "pm_cm"),
                          ("CM loop crossover", "ugf_cm", None),
                          ("CMFB gain", "cmfb_gain", "cmfb_gain")):
        r, (_, a, b) = rows[fig], subs[key]["pairs"][0]
        scale = {"dc_gain": "db", "cmfb_gain": "db", "ugbw": 1e-6, "ugf_cm": 1e-6}.get(key, 1.0)
        a, b = (20 * math.log10(a), 20 * math.log10(b)) if scale == "db" else (a * scale, b * scale)
        assert _f(r["Monte Carlo"]) == pytest.approx(a, rel=1e-6)
        assert _f(r["second method"]) == pytest.approx(b, rel=1e-6)
        assert r["at"] == f"seed {seed}"
        if col:      # the Monte Carlo figure is the sample's own (its csv line)
            assert _f(r["Monte Carlo"]) == pytest.approx(sample[col], rel=1e-5), fig
    sup = next(r for f, r in rows.items() if f.startswith("supply current"))
    pairs = subs["supply"]["pairs"]
    lab, a, b = max(pairs, key=lambda p: abs(p[1] - p[2]) / abs(p[2]))
    assert sup["at"] == lab and _f(sup["Monte Carlo"]) == pytest.approx(a, rel=1e-6)
    assert _f(sup["difference"]) == pytest.approx(100 * (a - b) / b, rel=6e-3)
    assert len(pairs) == len(smp)
    for (lab, a, _), s in zip(pairs, smp):
        assert lab.startswith(f"seed {s['seed']} ") and a == pytest.approx(s["supply_current"])
    off = next(r for f, r in rows.items() if f.startswith("input offset"))
    o = g.data["offset"]
    assert _f(off["Monte Carlo"]) == pytest.approx(1e6 * o["closed_V"], rel=1e-6)
    assert _f(off["second method"]) == pytest.approx(1e6 * o["open_V"], rel=1e-6)
    assert _f(off["limit"]) == pytest.approx(1e6 * mc["offset_tol"])
    # the offset checked is the sample's offset at VDD/2 in its record
    rec = next(s for s in run.info["mc"]["samples"] if s["seed"] == seed)
    half = run.info["mc"]["vcm_in"].index(min(run.info["mc"]["vcm_in"],
                                              key=lambda v: abs(v - mc["vdd"] / 2)))
    assert 1e6 * o["closed_V"] == pytest.approx(1e3 * rec["offset_mV"]["over_vcm"][half], abs=0.01)
    gm = next(r for f, r in rows.items() if f.startswith("gm_tot"))
    pts = g.data["gm"]["points"]
    assert f"worst of {len(pts)} Vcm points" in next(f for f in rows if f.startswith("gm_tot"))
    assert _f(gm["difference"]) == pytest.approx(
        100 * max(abs(a - b) / abs(b) for _, a, b in pts), rel=6e-3)


# ------------------------------------------------------------------ 9. the budget
def test_budget_lines_sum_to_the_supply_current(built, spec):
    run, md = built["run"], built["md"]
    rows = _table(md, "device", "current (uA)")
    lines = [(r["device"], _f(r["current (uA)"])) for r in rows
             if not r["device"].startswith(("**", "supply"))]
    supply = _f(next(r for r in rows if r["device"] == "**supply current**")["current (uA)"])
    worst, where = _worst(spec, run, "supply_current")
    assert supply == pytest.approx(worst, rel=1e-6)
    assert f"At the supply row's worst point, {where}," in md
    assert {d for d, _ in lines} == set(run.info["supply_budget"]["branches_uA"])
    total = sum(i for _, i in lines)
    assert abs(total - supply) <= 1e-3 * supply
    printed = _f(next(r for r in rows if r["device"] == "**sum of the branches**")["current (uA)"])
    assert printed == pytest.approx(total, abs=1e-3)
    currents = [i for _, i in lines]
    assert currents == sorted(currents, reverse=True)
    assert "is not the supply row's worst point" not in md


# ------------------------------------------------------------------ planted faults
def test_planted_doubled_measurements_move_the_tables(built, kit, spec, tmp_path):
    run = copy.deepcopy(built["run"])
    _, ug_at = _worst(spec, run, "ugbw")
    for m in run.measurements:
        if m.view == "schematic" and ((m.row == "ugbw" and _label(m.point) == ug_at) or
                                      (m.row == "supply_current" and _label(m.point) == TT)):
            m.value *= 2
    md = _render(kit, spec, run, tmp_path)
    lines = _spec_lines(md)
    new_ug, new_at = _worst(spec, run, "ugbw")               # the next smallest UGBW
    assert new_at != ug_at and float(lines["ugbw"][0]) == pytest.approx(new_ug, rel=6e-4)
    assert lines["ugbw"][1] == new_at
    sup = 2 * _value_at(built["run"], "supply_current", TT)
    assert float(lines["supply_current"][0]) == pytest.approx(sup, rel=6e-4)
    assert lines["supply_current"][1] == TT
    hand = {r["row"]: r for r in _table(md, "row", "unit", f"hand {TT}")}
    assert _f(hand["supply_current"][f"sim {TT}"]) == pytest.approx(sup, rel=6e-4)
    assert hand["ugbw"]["sim worst at"] == new_at
    # the loops table no longer agrees with the UGBW row where it was doubled
    assert f"- ugbw (row) at {ug_at}: loops table" in md
    assert "is not the supply row's worst point (tt 3.3V 27C)" in md
    # and the untouched report had neither
    assert f"- ugbw (row) at {ug_at}" not in built["md"]


def _swap(run, pairs):
    run = copy.deepcopy(run)
    for v in run.info["loops"].values():
        for a, b in pairs:
            v[a], v[b] = v[b], v[a]
    return run


def test_planted_dm_cm_swap_changes_the_loops_section(built, kit, spec, tmp_path):
    run = _swap(built["run"], [("pm_dm", "pm_cm"), ("ugbw", "ugf_cm"), ("dc_gain", "cmfb_gain")])
    md = _render(kit, spec, run, tmp_path)
    loops0 = built["run"].info["loops"]
    rows = {r["point"]: r for r in _table(md, "point", "DC gain (dB)")}
    for lab, r in rows.items():
        assert _f(r["PM DM loop (deg)"]) == pytest.approx(loops0[lab]["pm_cm"], abs=0.006)
        assert _f(r["UGBW (MHz)"]) == pytest.approx(loops0[lab]["ugf_cm"], abs=6e-4)
        assert r["worse PM"] == "DM"
    assert "**The phase-margin row is bound by the differential loop**" in md
    assert "**The phase-margin row is bound by the CM loop**" in built["md"]
    # the run's other records catch it: the rows' measurements and the xcheck probes
    assert "The loops table disagrees with the run's other records" in md
    assert re.search(r"- ugbw \(row\) at tt 3\.3V 27C", md)
    assert re.search(r"- pm_dm \(xcheck_pm_dm probe\) at tt 3\.3V 27C", md)
    # the plot reads the bench's files: its DM crossing now differs from the UGBW column
    marks = _table(md, "point", "loop", "unity crossing (MHz)")
    dm = next(m for m in marks if m["point"] == TT and m["loop"] == "DM")
    assert _f(dm["unity crossing (MHz)"]) == pytest.approx(loops0[TT]["ugbw"], rel=1e-4)
    assert abs(_f(dm["loops table (MHz)"]) - _f(dm["unity crossing (MHz)"])) > 1.0


def test_planted_phase_margin_swap_alone_is_caught_by_the_probe(built, kit, spec, tmp_path):
    """Swapping only the two margins leaves the row (the worse of both) unchanged, but
    not the DM margin the xcheck gate's probe recorded at its check points."""
    run = _swap(built["run"], [("pm_dm", "pm_cm")])
    md = _render(kit, spec, run, tmp_path)
    pts = [p[0] for g in run.gates if g.name == "xcheck_pm_dm" for p in g.data["pairs"]]
    for lab in pts:
        assert f"- pm_dm (xcheck_pm_dm probe) at {lab}: loops table" in md
    assert not re.search(r"- phase_margin \(row\)", md)
    assert "bound by the differential loop" in md


def test_planted_stretch_faults_change_the_new_sections(built, kit, spec, tmp_path):
    """A noise figure doubled at tt, the two slew edges swapped at the row's worst point,
    PSRR's two rails swapped at tt, one balanced-unit error raised past the largest, and a
    Monte Carlo sample's UGBW doubled: each moves what the report prints, and the records
    that no longer agree with each other are named."""
    run = copy.deepcopy(built["run"])
    base = built["run"]
    _, slew_at = _worst(spec, run, "slew")
    for m in run.measurements:
        if m.row == "noise" and _label(m.point) == TT:
            m.value *= 2
    sl = run.info["slew"][slew_at]
    sl["rise"], sl["fall"] = sl["fall"] + 1.0, sl["rise"]          # rise now 1 V/us faster
    ps = run.info["psrr"][TT]
    ps["vdd"], ps["vss"] = ps["vss"], ps["vdd"]
    # the run's point with the smallest error (one of its form's points), raised to twice
    # the largest
    err = {lab: abs(v["cm_error_mV"]) for lab, v in base.info["balanced"].items()}
    bal_at = min(err, key=err.get)
    k = 2 * max(err.values()) / err[bal_at]
    assert bal_at != TT and k > 2
    run.info["balanced"][bal_at]["cm_error_mV"] *= k
    run.info["mc"]["samples"][0]["figures"]["ugbw"] *= 2
    md = _render(kit, spec, run, tmp_path)
    st = {r["row"]: r for r in _table(md, "row", "unit", TT, "worst")}
    assert _f(st["noise"][TT]) == pytest.approx(2 * _value_at(base, "noise", TT), rel=6e-4)
    assert f"- noise at {TT}: row " in md and f"- noise at {TT}" not in built["md"]
    sr = {r["point"]: r for r in _table(md, "point", "shown as", "rise (V/us)")}
    sr0 = {r["point"]: r for r in _table(built["md"], "point", "shown as", "rise (V/us)")}
    assert _f(sr[slew_at]["fall (V/us)"]) == pytest.approx(_f(sr0[slew_at]["rise (V/us)"]),
                                                            abs=1e-3)
    assert _f(sr[slew_at]["rise (V/us)"]) == pytest.approx(_f(sr0[slew_at]["fall (V/us)"]) + 1,
                                                            abs=1e-3)
    rj = {(r["point"], r["from"]): r for r in _table(md, "row", "point", "from", "samples")
          if r["row"] == "psrr"}
    rj0 = {(r["point"], r["from"]): r for r in _table(built["md"], "row", "point", "from",
                                                       "samples") if r["row"] == "psrr"}
    assert rj[(TT, "vdd")]["median (dB)"] == rj0[(TT, "vss")]["median (dB)"]
    assert rj[(TT, "vdd")]["sets the row"] == "yes" and rj[(TT, "vss")]["sets the row"] == ""
    bal = {r["point"]: r for r in _table(md, "point", "vocm (V)")}
    want = k * base.info["balanced"][bal_at]["cm_error_mV"]
    assert _f(bal[bal_at]["output CM error (mV)"]) == pytest.approx(want, abs=6e-4)
    assert f"**{want:.3f} mV at {bal_at}**" in md          # now the largest
    mcr = {r["row"]: r for r in _table(md, "row", "limit", "passed")}
    hi = max(2 * base.info["mc"]["samples"][0]["figures"]["ugbw"],
             max(s["figures"]["ugbw"] for s in base.info["mc"]["samples"]))
    assert _f(mcr["ugbw"]["highest"]) == pytest.approx(hi, rel=6e-4)
    # and the minimum taken for the maximum: the lowest column is the smallest figure
    assert _f(mcr["ugbw"]["lowest"]) == pytest.approx(
        min(s["figures"]["ugbw"] for s in run.info["mc"]["samples"]), rel=6e-4)
    assert _f(mcr["ugbw"]["lowest"]) < _f(mcr["ugbw"]["median"]) < _f(mcr["ugbw"]["highest"])


def test_planted_mc_failure_names_its_seed(built, kit, spec, tmp_path):
    """A Monte Carlo record with one failing sample prints its seed, per row and in the
    failing list, and the yield it recorded."""
    run = copy.deepcopy(built["run"])
    mc = run.info["mc"]
    seed = str(mc["samples"][3]["seed"])
    mc["failing"] = {seed: ["ugbw"]}
    mc["yield"]["ugbw"] = {"passed": 39, "n": 40, "yield": 39 / 40}
    mc["yield_all"] = {"passed": 39, "n": 40, "yield": 39 / 40}
    md = _render(kit, spec, run, tmp_path)
    rows = {r["row"]: r for r in _table(md, "row", "limit", "passed")}
    assert rows["ugbw"]["passed"] == "39/40" and rows["ugbw"]["failing seeds"] == seed
    assert _f(rows["ugbw"]["yield (%)"]) == pytest.approx(97.5)
    assert rows["**all binding rows together**"]["failing seeds"] == seed
    assert f"- seed {seed}: ugbw" in md and "there is no failing seed" not in md
    assert rows["dc_gain"]["failing seeds"] == "none"


def test_input_stage_report_writes_into_the_folder_given(kit, spec, tmp_path):
    """The input stage's report, from a planted run, goes where it is told; the worst gm
    variation it prints is the largest of the planted figures."""
    pts = spec.points("pvt30")
    vals = [3.0 + 0.1 * i for i in range(len(pts))]
    ms = [S.Measurement("gm_variation", v, p, "schematic") for v, p in zip(vals, pts)]
    run = flow.SignoffRun(cell="input_stage", measurements=ms)
    run.gates.append(flow.mc_gate(spec, [4.0, 5.0, 6.0], [0.1, -0.2, 0.3]))
    run.info.update(area_um2=1234.0, curves=[{
        "view": "schematic", "mos": "tt", "vdd": 3.3, "temp": 27.0, "vcm": [0.0, 1.65, 3.3],
        "gm_uS": [100.0, 110.0, 126.0], "gm_n_uS": [0.0, 50.0, 126.0],
        "gm_p_uS": [100.0, 60.0, 0.0]}])
    run.config["mc"] = {"seed": 7, "variation": "global+local"}
    before = (ROOT / "reports" / "input_stage.md").stat().st_mtime_ns
    path = R.write_report(kit, spec, "input_stage", out_dir=tmp_path, run=run)
    assert path == tmp_path / "input_stage.md" and (tmp_path / "input_stage_gm.png").exists()
    md = path.read_text()
    assert f"Worst gm variation: {max(vals):.2f} % before layout" in md
    assert "## Monte Carlo (3 runs, tt, 3.0 V, 27 C, seed 7, global+local variation)" in md
    assert "gm variation mean 5.00 %" in md and "worst 6.00 %" in md
    assert "gm_p at Vcm = 0 is 100.0 uS" in md and "mean gm_tot 112.0 uS" in md
    assert (ROOT / "reports" / "input_stage.md").stat().st_mtime_ns == before
    with pytest.raises(ValueError, match="no report for cell"):
        R.write_report(kit, spec, "nokit_block", out_dir=tmp_path, run=run)
