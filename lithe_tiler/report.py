"""The block reports, from a block's sign-off run (by default its last one,
build/<cell>/signoff.json) and its design file:

* ``input_stage``: reports/input_stage.md and one small PNG of gm_tot versus common mode;
* ``fda`` (the whole amplifier): reports/fda.md and reports/fda_loop.png, the magnitude
  and phase of both loop gains (differential and common mode) at tt 3.3 V 27 C and at
  the phase-margin row's worst point, read from the loop-gain bench's files.

Units: dB, MHz (Hz where a name says so), degrees, uA, V, um, as each row's unit.
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import jinja2
import numpy as np
import yaml

from . import amp as A
from . import flow
from . import spec as S
from .design import DESIGNS, design_path, load_design
from .kit import Kit

REPORTS = flow.ROOT / "reports"
TEMPLATES = Path(__file__).resolve().parent / "templates"
ROLES = {"M1": "N input pair", "M2": "N input pair", "M3": "P input pair", "M4": "P input pair",
         "M5": "current steering", "M6": "mirror input (diode)", "M7": "N tail",
         "M8": "P tail", "MB8": "P tail bias reference (diode)"}


def plot_gm(run: flow.SignoffRun, png: Path) -> None:
    """gm_tot (uS) against Vcm (V): every schematic PVT curve thin, extracted ones bold."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    colors = {"tt": "k", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
    seen = set()
    for c in run.info.get("curves", []):
        ext = c["view"] == "extracted"
        lab = None
        key = (c["mos"], c["view"])
        if key not in seen:
            seen.add(key)
            lab = f"{c['mos']}" + (" extracted" if ext else "")
        ax.plot(c["vcm"], c["gm_uS"], color=colors.get(c["mos"], "gray"),
                lw=2.0 if ext else 0.6, ls="--" if ext else "-", alpha=1.0 if ext else 0.6,
                label=lab)
    ax.set_xlabel("input common mode Vcm (V)")
    ax.set_ylabel("gm_tot (uS)")
    ax.set_title(f"{run.cell}: gm_tot over Vcm, 5 corners x 3.0/3.3 V x -40/27/125 C", fontsize=9)
    ax.grid(alpha=0.3)
    ax.set_ylim(bottom=0)
    ax.legend(fontsize=7, ncol=2, loc="lower center")
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def _curve(run, view, mos, vdd, temp):
    for c in run.info.get("curves", []):
        if (c["view"], c["mos"], round(c["vdd"], 3), round(c["temp"], 1)) == \
                (view, mos, round(vdd, 3), round(temp, 1)):
            return c
    return None


def facts(kit: Kit, spec: S.Spec, cell: str, run: flow.SignoffRun | None = None) -> dict:
    """Every number the input-stage report prints, from the design and ``run`` (default:
    the last run of ``cell``)."""
    run = run if run is not None else flow.load_run(cell)
    if run is None:
        raise FileNotFoundError(f"no sign-off run for {cell}: run `make signoff` first")
    design = load_design(kit, cell)
    dev = design.devices
    wn = dev["M1"].w_total
    wp = dev["M3"].w_total
    gates = {g.name: g for g in run.gates}
    verdicts = flow.verdicts(spec, run)
    gmrow = {v.row.id: v for v in verdicts}["gm_variation"]
    ms = [m for m in run.measurements if m.row == "gm_variation"]
    sch = {(m.point["mos"], m.point["vdd"], m.point["temp"]): m.value for m in ms if m.view == "schematic"}
    ext = [m for m in ms if m.view == "extracted"]
    lvs = {(m.point["mos"], m.point["vdd"], m.point["temp"]): m.value for m in ms if m.view == "lvs"}
    prepost = [{"point": S.point_label(m.point),
                "pre": sch.get((m.point["mos"], m.point["vdd"], m.point["temp"])),
                "lvs": lvs.get((m.point["mos"], m.point["vdd"], m.point["temp"])),
                "post": m.value} for m in ext]
    worst_sch = max(sch.values()) if sch else None
    worst_ext = max((m.value for m in ext), default=None)
    tt = _curve(run, "schematic", "tt", 3.3, 27)
    ends = {}
    if tt:
        ends = {"gm_p_at_0": tt["gm_p_uS"][0], "gm_n_at_vdd": tt["gm_n_uS"][-1],
                "gm_mean": float(np.mean(tt["gm_uS"]))}
    mc = gates.get("mc_yield_gm_variation")
    mcs = {}
    if mc:
        v = np.array(mc.data["variation_pct"])
        o = np.array(mc.data["offset_mV"])
        mcs = {"n": len(v), "yield": 100 * mc.data["yield"], "var_mean": v.mean(), "var_max": v.max(),
               "off_mean": o.mean(), "off_sigma": o.std(ddof=1), "off_maxabs": np.abs(o).max(),
               "seed": run.config.get("mc", {}).get("seed")}
    raw = yaml.safe_load((DESIGNS / f"{cell}.yaml").read_text())
    return {"cell": cell, "design": design, "roles": ROLES,
            "ratio_why": str(raw.get("rationale", {}).get("width_ratio", "")).strip(), "wn": wn, "wp": wp, "ratio": wp / wn,
            "l_pair": dev["M1"].l, "run": run, "gates": gates,
            "table": S.format_table(verdicts), "unmet": S.format_unmet(verdicts),
            "gmrow": gmrow, "worst_sch": worst_sch, "worst_ext": worst_ext, "prepost": prepost,
            "ends": ends, "mc": mcs, "area": run.info.get("area_um2"),
            "mirror": (dev["M7"].units, dev["M6"].units), "op": design.operating}


def _env() -> jinja2.Environment:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    env.filters["num"] = num
    return env


def _write_input_stage(kit: Kit, spec: S.Spec, cell: str, out: Path,
                       run: flow.SignoffRun | None) -> Path:
    """reports/input_stage.md and input_stage_gm.png (in ``out``)."""
    f = facts(kit, spec, cell, run)
    png = out / f"{cell}_gm.png"
    plot_gm(f["run"], png)
    md = _env().get_template(f"report_{cell}.md.j2").render(png=png.name, **f)
    path = out / f"{cell}.md"
    path.write_text(md)
    return path


# ------------------------------------------------------------------ the whole amplifier
HAND_JSON = REPORTS / "hand_analysis.json"
#: the sizing's reason text on a device it cut into twice the leaves for common-centroid tiling
CUT_PHRASE = "two leaves per finger group"
#: the loops table's columns: key in ``run.info["loops"]``, heading, unit, digits
LOOP_COLS = (("dc_gain", "DC gain", "dB", 2), ("ugbw", "UGBW", "MHz", 3),
             ("pm_dm", "PM DM loop", "deg", 2), ("pm_cm", "PM CM loop", "deg", 2),
             ("cmfb_gain", "CMFB gain", "dB", 2), ("ugf_cm", "CM loop crossover", "MHz", 3),
             ("vout_cm", "output CM", "V", 4))
#: how the xcheck gates' figures are shown: (unit, "db" for a linear gain shown in dB, or a
#: scale factor from the gate's own unit)
XCHECK_SHOW = {"xcheck_dc_gain": ("dB", "db"), "xcheck_ugbw": ("MHz", 1e-6),
               "xcheck_pm_dm": ("deg", 1.0), "xcheck_pm_cm": ("deg", 1.0),
               "xcheck_ugf_cm": ("MHz", 1e-6), "xcheck_cmfb_gain": ("dB", "db"),
               "xcheck_supply": ("uA", 1.0)}


def num(x, digits: int | str = 4) -> str:
    """A figure as the report prints it: ``digits`` significant figures (an int) or a
    format spec (``"+.2f"``); ``-`` for None, ``nan`` for nan."""
    if x is None:
        return "-"
    x = float(x)
    if math.isnan(x):
        return "nan"
    return f"{x:.{digits}g}" if isinstance(digits, int) else format(x, digits)


def _by_label(run: flow.SignoffRun, row: str, view: str = "schematic") -> dict:
    """{point label: measurement} of one row in one view."""
    return {S.point_label(m.point): m for m in run.measurements
            if m.row == row and m.view == view}


def hand_vs_sim(spec: S.Spec, block: S.Block, verdicts: list, run: flow.SignoffRun,
                hand: dict) -> list[dict]:
    """One entry per row of ``block`` that is binding or that the hand analysis predicts
    (``hand``: reports/hand_analysis.json): the hand figure at tt 3.3 V 27 C and at its
    worst point, the simulated figure (schematic) at tt 3.3 V 27 C and the simulated worst
    with its point, and the differences simulation minus hand (row units, and % of the
    hand figure). Figures in the row's unit; None where there is none."""
    vs = {v.row.id: v for v in verdicts}
    tt = S.point_label(flow.NOMINAL)
    out = []
    for rid in block.rows:
        row, h = spec.rows[rid], hand["rows"].get(rid)
        if h is None or (not row.binding and h.get("tt") is None):
            continue
        m = _by_label(run, rid).get(tt)
        v = vs.get(rid)
        e = {"id": rid, "unit": row.unit, "binding": row.binding, "hand_tt": h.get("tt"),
             "hand_worst": h.get("worst"), "hand_at": h.get("worst_at") or "-",
             "sim_tt": None if m is None else m.value,
             "sim_worst": None if v is None else v.worst,
             "sim_at": (v.worst_at if v is not None and v.worst is not None else "-"),
             "note": h.get("note", "")}
        for k in ("tt", "worst"):
            a, b = e[f"sim_{k}"], e[f"hand_{k}"]
            e[f"d_{k}"] = None if a is None or b is None else a - b
            e[f"p_{k}"] = None if a is None or not b else 100.0 * (a - b) / abs(b)
        out.append(e)
    return out


def centroid_cuts(design_text: str) -> list[str]:
    """The devices of a design file (its text) whose reason comment says that the sizing
    cut them into two leaves per finger group (for common-centroid tiling). A comment
    stands for the device lines after it, up to the next comment."""
    out, inside, why = [], False, ""
    for ln in design_text.splitlines():
        if not ln.strip():
            continue
        if not ln.startswith((" ", "\t")):
            inside = ln.strip() == "devices:"
            why = ""
            continue
        if not inside:
            continue
        s = ln.strip()
        if s.startswith("#"):
            why = "" if s.startswith("# ----") else s
            continue
        name = s.split(":", 1)[0].strip()
        if CUT_PHRASE in why:
            out.append(name)
    return out


def size_check(design, text: str, hand: dict) -> dict:
    """Whether the design file (``design`` loaded, ``text`` its text) is what the hand
    analysis wrote: its header names the generator of ``hand`` (reports/hand_analysis.json)
    and its ``predicted:`` block carries the json's figures (``agree``/``differ``: row
    ids). ``cuts``: the devices the sizing cut into twice the leaves for common-centroid
    tiling (:func:`centroid_cuts`), each with its group, leaf now (units x nf x w um, L
    um), the hand analysis's leaf (units/2 leaves of 2 nf w um) and the total width W
    (um), unchanged by the cut."""
    raw = yaml.safe_load(text) or {}
    gen = str(hand.get("generated_by", ""))
    generated = bool(gen) and f"GENERATED by `{gen}`" in text
    agree, differ = [], []
    for rid, p in (raw.get("predicted") or {}).items():
        h = hand["rows"].get(rid)
        same = h is not None and all(
            (p.get(k) is None and h.get(k) is None) or
            (p.get(k) is not None and h.get(k) is not None and
             math.isclose(float(p[k]), float(h[k]), rel_tol=1e-9, abs_tol=1e-9))
            for k in ("tt", "worst")) and (p.get("worst_at") or None) == (h.get("worst_at") or None)
        (agree if same else differ).append(rid)
    differ += [rid for rid in hand["rows"] if rid not in (raw.get("predicted") or {})]
    group_of = {n: g for g, ms in design.groups.items() for n in ms}
    cuts = []
    for n in centroid_cuts(text):
        d = design.devices[n]
        cuts.append({"name": n, "group": group_of.get(n, "-"), "units": d.units, "nf": d.nf,
                     "w": d.w, "l": d.l, "w_total": d.w_total, "hand_units": d.units / 2,
                     "hand_leaf_w": 2 * d.nf * d.w,
                     "hand_w_total": (d.units / 2) * (2 * d.nf * d.w)})
    return {"generated": generated, "generator": gen, "agree": agree, "differ": differ,
            "cuts": cuts}


def loops_table(spec: S.Spec, run: flow.SignoffRun) -> list[dict]:
    """The loops of ``run.info["loops"]`` per point, in the spec's point order: each
    column of :data:`LOOP_COLS` (dB, MHz, deg, V) and ``binds``, the loop with the smaller
    phase margin (``DM``, ``CM`` or ``DM = CM``)."""
    loops = run.info.get("loops") or {}
    order = [S.point_label(p) for p in spec.points(spec.rows["phase_margin"].corners)]
    labels = [x for x in order if x in loops] + [x for x in loops if x not in order]
    out = []
    for lab in labels:
        v = loops[lab]
        dm, cm = v.get("pm_dm", math.nan), v.get("pm_cm", math.nan)
        binds = "CM" if cm < dm else "DM" if dm < cm else "DM = CM"
        out.append(dict({k: v.get(k) for k, *_ in LOOP_COLS}, label=lab, binds=binds))
    return out


def loop_worst(table: list[dict]) -> dict:
    """Per column of the loops table: the smallest figure and its point (for the output
    CM: the range, (lowest, its point, highest, its point))."""
    out = {}
    for k, *_ in LOOP_COLS:
        vals = [(e[k], e["label"]) for e in table if e.get(k) is not None
                and not math.isnan(e[k])]
        if not vals:
            continue
        lo, hi = min(vals), max(vals)
        out[k] = lo if k != "vout_cm" else lo + hi
    return out


def loop_consistency(run: flow.SignoffRun) -> tuple[int, list[str]]:
    """(figures compared, disagreements): the loops of ``run.info["loops"]`` against the
    loop rows' measurements at every point (DC gain, UGBW, CMFB gain; the phase-margin row
    against the worse loop) and against the probe figures of the xcheck gates at their
    check points (DM phase margin, UGBW, DC gain, CMFB gain). The loops are rounded to 4
    decimals: within 1e-3 (row units) or 1e-5 relative agrees."""
    loops = run.info.get("loops") or {}
    n, bad = 0, []

    def cmp(what, lab, a, b, tol):
        nonlocal n
        n += 1
        if a is None or b is None or math.isnan(a) or math.isnan(b) or abs(a - b) > tol:
            bad.append(f"{what} at {lab}: loops table {num(a, 6)}, against {num(b, 6)}")

    for row, key in (("dc_gain", "dc_gain"), ("ugbw", "ugbw"), ("cmfb_gain", "cmfb_gain"),
                     ("phase_margin", None)):
        for lab, m in _by_label(run, row).items():
            v = loops.get(lab)
            if v is None:
                bad.append(f"{row} at {lab}: not in the loops table")
                continue
            a = min(v["pm_dm"], v["pm_cm"]) if key is None else v.get(key)
            cmp(f"{row} (row)", lab, a, m.value, max(1e-3, 1e-5 * abs(m.value)))
    conv = {"xcheck_pm_dm": ("pm_dm", lambda x: x), "xcheck_ugbw": ("ugbw", lambda x: x / 1e6),
            "xcheck_pm_cm": ("pm_cm", lambda x: x), "xcheck_ugf_cm": ("ugf_cm", lambda x: x / 1e6),
            "xcheck_dc_gain": ("dc_gain", A.db), "xcheck_cmfb_gain": ("cmfb_gain", A.db)}
    for g in run.gates:
        if g.name not in conv:
            continue
        key, f = conv[g.name]
        for lab, first, _ in g.data.get("pairs", []):
            v = loops.get(lab)
            b = f(first)
            cmp(f"{key} ({g.name} probe)", lab, None if v is None else v.get(key), b,
                max(1e-3, 1e-5 * abs(b)))
    return n, bad


def xcheck_tables(run: flow.SignoffRun) -> list[dict]:
    """Each xcheck gate of the run: what it compares, its limit, and per check point the
    probe figure, the second method's figure and their difference, shown in
    :data:`XCHECK_SHOW` units (linear gains in dB, UGBW in MHz, degrees, uA); the
    difference in the gate's own measure (dB, %, deg)."""
    out = []
    for g in run.gates:
        if not g.name.startswith("xcheck_"):
            continue
        kind, tol = g.data.get("kind"), g.data.get("tol")
        unit, how = XCHECK_SHOW.get(g.name, ("", 1.0))
        rows = []
        for lab, a, b in g.data.get("pairs", []):
            sa, sb = (A.db(a), A.db(b)) if how == "db" else (a * how, b * how)
            if kind == "rel":
                d, du = (100.0 * (a - b) / abs(b) if b else math.nan), "%"
            elif kind == "db":
                d, du = A.db(a) - A.db(b), "dB"
            else:
                d, du = a - b, "deg"
            rows.append({"point": lab, "probe": sa, "second": sb, "diff": d, "diff_unit": du})
        lim = ("-" if tol is None else f"{100 * tol:g} %" if kind == "rel" else
               f"{tol:g} dB" if kind == "db" else f"{tol:g} deg")
        what = re.split(r" at \d+ points", g.detail)[0]
        out.append({"name": g.name, "ok": g.ok, "what": what, "unit": unit, "limit": lim,
                    "rows": rows, "lines": list(g.data.get("lines", [])), "detail": g.detail})
    return out


def supply_budget(run: flow.SignoffRun, verdicts: list) -> dict | None:
    """The current budget by branch (uA) at the supply row's worst point, from
    ``run.info["supply_budget"]``: branches sorted largest first with their share of the
    supply current (%), their sum, the supply current, the difference (uA and %), and the
    supply row's worst figure and point beside the budget's point."""
    b = run.info.get("supply_budget")
    if not b:
        return None
    br = sorted(b["branches_uA"].items(), key=lambda kv: (-kv[1], kv[0]))
    i = float(b["i_vdd_uA"])
    total = float(sum(v for _, v in br))
    v = {x.row.id: x for x in verdicts}.get("supply_current")
    return {"point": b["point"], "vcm_in": float(b["vcm_in"]), "i_vdd": i,
            "lines": [(k, float(x), 100.0 * x / i if i else math.nan) for k, x in br],
            "total": total, "diff": i - total, "diff_pct": 100.0 * (i - total) / i if i else math.nan,
            "row_worst": None if v is None else v.worst,
            "row_at": "-" if v is None else v.worst_at}


def loop_file(cell: str, point: dict, root: Path | None = None) -> Path:
    """The loop-gain bench's AC file of one point: ``build/<cell>/loop_gain/probe/<point
    folder>/lg_ac.dat`` (folder as :func:`lithe_tiler.amp._pname` names it)."""
    root = Path(root) if root is not None else flow.cell_dir(cell) / "loop_gain" / "probe"
    return root / A._pname(point) / "lg_ac.dat"


def read_loops(path: Path) -> dict:
    """``f`` (Hz), ``t_dm``, ``t_cm`` (complex) from a loop-gain bench's ``lg_ac.dat``
    (:func:`lithe_tiler.amp.read_lg_ac`)."""
    f, t_dm, t_cm = A.read_lg_ac(Path(path))
    return {"f": f, "t_dm": t_dm, "t_cm": t_cm}


def plot_loops(curves: list[dict], png: Path, cell: str = "fda") -> list[dict]:
    """|T| (dB) and phase (deg) against frequency (Hz) of the differential and CM loops
    at each point of ``curves`` ({label, f, t_dm, t_cm}), the unity crossings marked.
    Writes ``png`` (dpi 90) and returns the crossings: [{point, loop (DM/CM), f_hz,
    phase_deg, pm_deg}]."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (am, ap) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=90, sharex=True)
    colors = ["k", "tab:red", "tab:blue", "tab:green"]
    marks = []
    for c, col in zip(curves, colors):
        for loop, key, ls in (("DM", "t_dm", "-"), ("CM", "t_cm", "--")):
            t = c[key]
            ph = np.degrees(np.unwrap(np.angle(t)))
            ph -= 360.0 * round(ph[0] / 360.0)
            fig_ = A.loop_figures(c["f"], t)
            fc, pm = fig_.ugf, fig_.pm
            phc = pm - 180.0
            lab = f"{loop} {c['label']}: {num(fc / 1e6, 4)} MHz, PM {num(pm, '.1f')} deg"
            am.semilogx(c["f"], 20 * np.log10(np.abs(t)), color=col, ls=ls, lw=1.0, label=lab)
            ap.semilogx(c["f"], ph, color=col, ls=ls, lw=1.0)
            if fc and not math.isnan(fc):
                am.plot([fc], [0.0], "o", color=col, ms=5, mfc="none")
                ap.plot([fc], [phc], "o", color=col, ms=5, mfc="none")
            marks.append({"point": c["label"], "loop": loop, "f_hz": fc, "phase_deg": phc,
                          "pm_deg": pm})
    am.axhline(0, color="gray", lw=0.6)
    ap.axhline(-180, color="gray", lw=0.6)
    am.set_ylim(-80, None)
    ap.set_ylim(-300, 20)
    am.set_ylabel("|T| (dB)")
    ap.set_ylabel("phase of T (deg)")
    ap.set_xlabel("frequency (Hz)")
    am.set_title(f"{cell}: loop gains, DM solid, CM dashed; o = unity crossing", fontsize=9)
    for a in (am, ap):
        a.grid(alpha=0.3, which="both", lw=0.3)
    am.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
    return marks


def _point_of(run: flow.SignoffRun, row: str, label: str) -> dict | None:
    m = _by_label(run, row).get(label)
    return None if m is None else dict(m.point)


def fda_facts(kit: Kit, spec: S.Spec, cell: str = "fda", run: flow.SignoffRun | None = None,
              hand_path: Path | None = None, design_file: Path | None = None) -> dict:
    """Every number the whole amplifier's report prints (except the plot's crossings):
    from ``run`` (default: the last run of ``cell``), reports/hand_analysis.json
    (``hand_path``) and the design file (``design_file``, default designs/<cell>.yaml)."""
    run = run if run is not None else flow.load_run(cell)
    if run is None:
        raise FileNotFoundError(f"no sign-off run for {cell}: run `make signoff CELL={cell}` first")
    if not run.info.get("loops"):
        raise ValueError(f"the run of {cell} has no loop-gain results (info['loops'])")
    block = spec.block(cell)
    verdicts = flow.verdicts(spec, run, cell)
    hand = json.loads(Path(hand_path or HAND_JSON).read_text())
    dpath = Path(design_file) if design_file is not None else design_path(cell)
    design = load_design(kit, dpath)
    table = loops_table(spec, run)
    vs = {v.row.id: v for v in verdicts}
    pm = vs.get("phase_margin")
    by = {e["label"]: e for e in table}
    pm_at = pm.worst_at if pm is not None and pm.worst is not None else None
    ncheck, bad = loop_consistency(run)
    old = flow.stale(kit, spec, run)
    return {
        "cell": cell, "run": run, "header": flow.run_header(run), "stale": old,
        "table": S.format_table(verdicts), "unmet": S.format_unmet(verdicts, block),
        "verdicts": verdicts, "hand": hand_vs_sim(spec, block, verdicts, run, hand),
        "hand_tt": hand.get("point_tt", S.point_label(flow.NOMINAL)),
        "tt": S.point_label(flow.NOMINAL),
        "sizes": size_check(design, dpath.read_text(), hand), "design_file": flow._rel(dpath),
        "loops": table, "loop_worst": loop_worst(table), "loop_cols": LOOP_COLS,
        "pm_row": pm, "pm_at": pm_at, "pm_binds": by[pm_at]["binds"] if pm_at in by else "-",
        "binds_count": {k: sum(e["binds"] == k for e in table) for k in ("DM", "CM", "DM = CM")},
        "consistency": (ncheck, bad), "xchecks": xcheck_tables(run),
        "budget": supply_budget(run, verdicts),
        "gates": run.gates, "no_bench": run.info.get("no_bench", []),
    }


def _write_fda(kit: Kit, spec: S.Spec, cell: str, out: Path,
               run: flow.SignoffRun | None) -> Path:
    """reports/<cell>.md and <cell>_loop.png (in ``out``) of the whole amplifier."""
    f = fda_facts(kit, spec, cell, run)
    run = f["run"]
    pts = [("tt", _point_of(run, "phase_margin", f["tt"]))]
    if f["pm_at"] and f["pm_at"] != f["tt"]:
        pts.append(("worst", _point_of(run, "phase_margin", f["pm_at"])))
    curves = []
    for _, p in pts:
        if p is None:
            continue
        path = loop_file(cell, p)
        curves.append(dict(read_loops(path), label=S.point_label(p), file=flow._rel(path)))
    png = out / f"{cell}_loop.png"
    marks = plot_loops(curves, png, cell)
    by = {e["label"]: e for e in f["loops"]}
    for m in marks:
        e = by.get(m["point"], {})
        m["table"] = e.get("ugbw" if m["loop"] == "DM" else "ugf_cm")
    md = _env().get_template(f"report_{cell}.md.j2").render(
        png=png.name, curves=curves, marks=marks,
        files=" and ".join(f"`{c['file']}`" for c in curves), **f)
    path = out / f"{cell}.md"
    path.write_text(md)
    return path


#: cell -> the function that writes its report
WRITERS = {"input_stage": _write_input_stage, "fda": _write_fda}


def write_report(kit: Kit, spec: S.Spec, cell: str | None = None, out_dir: Path | None = None,
                 run: flow.SignoffRun | None = None) -> Path:
    """Write the report of ``cell`` (default: the spec's default block) into ``out_dir``
    (default reports/) from ``run`` (default: the cell's last sign-off run); returns the
    markdown path. ``input_stage``: <cell>.md and <cell>_gm.png; ``fda``: <cell>.md and
    <cell>_loop.png."""
    cell = cell or spec.default_block or "input_stage"
    if cell not in WRITERS:
        raise ValueError(f"no report for cell {cell!r} (reports: {', '.join(WRITERS)})")
    out = Path(out_dir) if out_dir is not None else REPORTS
    out.mkdir(parents=True, exist_ok=True)
    return WRITERS[cell](kit, spec, cell, out, run)
