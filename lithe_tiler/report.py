"""The block reports, from a block's sign-off run (by default its last one,
build/<cell>/signoff.json) and its design file:

* ``input_stage``: reports/input_stage.md and one small PNG of gm_tot versus common mode;
* ``fda`` (the whole amplifier): reports/fda.md; reports/fda_loop.png, the magnitude
  and phase of both loop gains (differential and common mode) at tt 3.3 V 27 C and at
  the phase-margin row's worst point, read from the loop-gain bench's files; and
  reports/fda_noise.png, the input-referred noise density over the noise bench's sweep
  at tt 3.3 V 27 C and at the noise row's worst point, read from the noise bench's files.
  Beside the loops: the stretch rows (noise, PSRR, CMRR, slew), the output swing and
  the balanced-amplifier paper's unit, the whole-FDA Monte Carlo and every second method.

Units: dB, MHz (Hz where a name says so), degrees, uA, V, um, nV/rtHz, V/us, ns, mV, as
each row's unit or the name says.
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
from . import steps
from . import spec as S
from .design import DESIGNS, design_path, load_design
from .kit import Kit

REPORTS = steps.ROOT / "reports"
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
    worst_sch = steps.worst_value(sch.values(), "max") if sch else None
    worst_ext = steps.worst_value([m.value for m in ext], "max") if ext else None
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
               "seed": run.config.get("mc", {}).get("seed"),
               "variation": run.config.get("mc", {}).get("variation", "-")}
    raw = yaml.safe_load((DESIGNS / f"{cell}.yaml").read_text())
    return {"cell": cell, "design": design, "roles": ROLES,
            "ratio_why": str(raw.get("rationale", {}).get("width_ratio", "")).strip(), "wn": wn, "wp": wp, "ratio": wp / wn,
            "l_pair": dev["M1"].l, "run": run, "gates": gates,
            "table": S.format_table(verdicts),
            "unmet": S.format_unmet(S.unmet_lines(spec, {cell: (verdicts, "")})),
            "gmrow": gmrow, "worst_sch": worst_sch, "n_sch": len(sch), "worst_ext": worst_ext,
            "prepost": prepost,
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
               "xcheck_supply": ("uA", 1.0), "xcheck_noise": ("nV/rtHz", 1.0),
               "xcheck_psrr": ("dB of vod per volt", "db"),
               "xcheck_cmrr": ("dB of vod per volt", "db"), "xcheck_slew": ("V/us", 1.0),
               "xcheck_settle": ("ns", 1.0),
               "xcheck_swing": ("dB", "db"), "xcheck_balanced": ("mV", 1e3),
               "xcheck_balanced_cm_loop": ("dB", "db"), "xcheck_icm": ("mV", 1e3),
               "xcheck_follow": ("V", 1.0), "xcheck_thd": ("dB", 1.0)}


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
    phase margin (``DM``, ``CM`` or ``DM = CM``; a loop with no phase margin, nan, binds)."""
    loops = run.info.get("loops") or {}
    order = [S.point_label(p) for p in spec.points(spec.rows["phase_margin"].corners)]
    labels = [x for x in order if x in loops] + [x for x in loops if x not in order]
    out = []
    for lab in labels:
        v = loops[lab]
        dm, cm = v.get("pm_dm", math.nan), v.get("pm_cm", math.nan)
        binds = ("DM = CM" if dm == cm or (steps.missing(dm) and steps.missing(cm)) else
                 steps.worst_of(("DM", "CM"), "min", key={"DM": dm, "CM": cm}.get))
        out.append(dict({k: v.get(k) for k, *_ in LOOP_COLS}, label=lab, binds=binds))
    return out


def loop_worst(table: list[dict]) -> dict:
    """Per column of the loops table: the smallest figure and its point (for the output
    CM: the range, (lowest, its point, highest, its point)). A missing figure (None or
    nan) is the smallest, and both ends of the output CM's range; a column no point has a
    figure in (all None) is left out."""
    out = {}
    for k, *_ in LOOP_COLS:
        if all(e.get(k) is None for e in table):
            continue
        vals = [(math.nan if e.get(k) is None else float(e[k]), e["label"]) for e in table]
        lo = steps.worst_of(vals, "min", key=lambda t: t[0])
        hi = steps.worst_of(vals, "max", key=lambda t: t[0])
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
            a = steps.worst_value([v["pm_dm"], v["pm_cm"]], "min") if key is None else v.get(key)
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
    bench's figure, the second method's figure and their difference, shown in
    :data:`XCHECK_SHOW` units (linear gains and transfers in dB, UGBW in MHz, degrees, uA,
    nV/rtHz, V/us, mV); the difference in the gate's own measure (dB, %, deg; mV for the
    balanced unit, whose limit is the larger of a fraction and an absolute floor)."""
    out = []
    for g in run.gates:
        if not g.name.startswith("xcheck_"):
            continue
        data = g.data
        if "pairs" not in data and "swing" in data:
            # the unity-gain loop's check: its swing pairs here, the CM move in its detail
            cm = data["cm_move"]
            data = dict(data["swing"], note=f"; CM move within the larger of {cm['tol']:g} mV "
                                            f"and {100 * cm['rel']:g} %, worst "
                                            f"{cm['worst']:.3g} of it")
        kind, tol = data.get("kind"), data.get("tol")
        unit, how = XCHECK_SHOW.get(g.name, ("", 1.0))
        absolute = kind is None and "abs_V" in data
        # a figure against its second method in a unit of its own (cmloop.abs_gate)
        own = kind is None and not absolute and "unit" in data
        rows = []
        for lab, a, b in data.get("pairs", []):
            sa, sb = (A.db(a), A.db(b)) if how == "db" else (a * how, b * how)
            d, du = ((1e3 * (a - b), "mV") if absolute else (sa - sb, data["unit"]) if own
                     else _diff(kind, a, b))
            rows.append({"point": lab, "probe": sa, "second": sb, "diff": d, "diff_unit": du})
        lim = (f"max of {100 * data['rel']:g} % and {1e3 * data['abs_V']:g} mV" if absolute
               else f"{tol:g} {data['unit']}" if own else _tol_text(kind, tol))
        if "floor_db" in data:
            lim += f", or both at or below {data['floor_db']:g} dB"
        lim += data.get("note", "")
        what = re.split(r",? at \d+ points", g.detail)[0]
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


# ------------------------------------------------------------------ stretch rows
#: the stretch rows measured by the small- and large-signal benches, in the report's order
STRETCH_ROWS = ("noise", "psrr", "cmrr", "slew")
#: the documents the report cites, by file name
#: the reference documents, cited by title
FDA_PAPER = ("\"Constant transconductance rail-to-rail FDA design with continuous time common-mode "
        "feedback\"")
BALANCED_PAPER = "\"The design of balanced amplifier based on common-mode feedback\""
#: how the rejection tables name each source of a PSRR/CMRR bench
SOURCE_SHOW = {"vdd": "vdd", "vss": "vss", "cm": "input CM"}


def _limit_text(row) -> str:
    """``>= 15`` / ``<= 64`` (the row's unit apart), ``-`` for a row without a limit."""
    if row.limit is None:
        return "-"
    return f"{'>=' if row.sense == 'min' else '<='} {row.limit:g}"


def stretch_table(spec: S.Spec, run: flow.SignoffRun, verdicts: list) -> list[dict]:
    """Each row of :data:`STRETCH_ROWS` the run measured (schematic): its figure at tt 3.3 V
    27 C, its worst by the row's sense and that point, the limit (text), the reference figure
    (the row's ``reference``), the margin (None without a limit) and the number of
    points; figures in the row's unit (nV/rtHz, dB, V/us)."""
    vs = {v.row.id: v for v in verdicts}
    tt = S.point_label(flow.NOMINAL)
    out = []
    for rid in STRETCH_ROWS:
        ms = _by_label(run, rid)
        if rid not in spec.rows or not ms:
            continue
        row, v = spec.rows[rid], vs.get(rid)
        m = ms.get(tt)
        out.append({"id": rid, "unit": row.unit, "sense": row.sense,
                    "tt": None if m is None else m.value,
                    "worst": None if v is None else v.worst,
                    "at": "-" if v is None else v.worst_at, "limit": _limit_text(row),
                    "reference": row.reference, "source": row.source,
                    "margin": None if v is None else v.margin, "n": len(ms)})
    return out


def rejection_table(spec: S.Spec, run: flow.SignoffRun, verdicts: list) -> list[dict]:
    """PSRR (from vdd and from vss apart) and CMRR over the mismatch samples
    (``run.info["psrr"]``, ``["cmrr"]``) at tt 3.3 V 27 C and at the row's worst point: per
    row, point and source the number of samples, the median and the worst (dB, the
    smallest rejection) and the worst sample's seed; ``sets`` marks the source whose worst
    sample is the row's figure at that point."""
    from . import smallsig as SS
    vs = {v.row.id: v for v in verdicts}
    tt = S.point_label(flow.NOMINAL)
    out = []
    for rid in ("psrr", "cmrr"):
        info, v = run.info.get(rid) or {}, vs.get(rid)
        if not info or v is None or v.worst is None:
            continue
        for lab in dict.fromkeys([tt, v.worst_at]):
            s = info.get(lab)
            if not s:
                continue
            srcs = [x for x in SS.REJECTIONS[rid]["sources"] if x in s]
            low = steps.worst_of(srcs, "min", key=lambda x: s[x]["worst_db"])
            for x in srcs:
                out.append({"row": rid, "point": lab, "source": SOURCE_SHOW[x], "k": s["k"],
                            "median": s[x]["median_db"], "worst": s[x]["worst_db"],
                            "seed": s[x]["worst_seed"], "sets": x == low,
                            "why": "tt" if lab == tt else "worst"})
    return out


def slew_table(run: flow.SignoffRun, verdicts: list) -> dict | None:
    """Both edges of the slew bench (``run.info["slew"]``, V/us), their I/C estimates
    (V/us) and the settling to 0.1 % (ns) at tt 3.3 V 27 C, at the slew row's worst point
    and at the point of the slowest settling (``rows``, each with ``why``); and over every
    point (``worst``): the slowest rise, the slowest fall (V/us) and the slowest settling
    (ns), each (figure, point); an edge or a settling with no figure (nan) is the slowest."""
    sl = run.info.get("slew") or {}
    if not sl:
        return None
    vs = {v.row.id: v for v in verdicts}
    tt = S.point_label(flow.NOMINAL)
    settle = {k: steps.worst_value([e["settle_rise_ns"], e["settle_fall_ns"]], "max")
              for k, e in sl.items()}
    s_at = steps.worst_of(settle, "max", key=settle.get)
    row_at = vs["slew"].worst_at if "slew" in vs and vs["slew"].worst is not None else None
    why = {}
    for lab, w in ((tt, "tt"), (row_at, "slowest edge (the row's worst)"),
                   (s_at, "slowest settling")):
        if lab in sl:
            why.setdefault(lab, []).append(w)
    rows = [dict(label=lab, why=", ".join(w), **{k: sl[lab][k] for k in (
        "rise", "fall", "slew", "est_rise", "est_fall", "settle_rise_ns", "settle_fall_ns")})
        for lab, w in why.items()]
    worst = {e: steps.worst_of(((sl[k][e], k) for k in sl), "min", key=lambda t: t[0])
             for e in ("rise", "fall")}
    worst["settle"] = (settle[s_at], s_at)
    return {"rows": rows, "worst": worst, "n": len(sl)}


def noise_file(cell: str, point: dict, root: Path | None = None) -> Path:
    """The noise bench's file of one point: ``build/<cell>/noise/bench/<point folder>/noise.dat``
    (f Hz, input-referred and output noise V/rtHz)."""
    root = Path(root) if root is not None else steps.cell_dir(cell) / "noise" / "bench"
    return root / A._pname(point) / "noise.dat"


def read_noise_file(path: Path) -> dict:
    """``f`` (Hz) and ``inoise`` (V/rtHz, input-referred) from a noise bench's file."""
    from . import sim
    a = sim.read_wrdata(Path(path), ["inoise", "onoise"], scale="f")
    return {"f": a["f"], "inoise": a["inoise"]}


def noise_table(run: flow.SignoffRun, verdicts: list) -> dict | None:
    """The noise curve the run kept (``run.info["noise"][point]["curve"]``: a point per
    decade, nV/rtHz) at tt 3.3 V 27 C and at the noise row's worst point: ``labels`` and
    ``rows`` [{f Hz, label: nV/rtHz}]."""
    nz = run.info.get("noise") or {}
    if not nz:
        return None
    vs = {v.row.id: v for v in verdicts}
    tt = S.point_label(flow.NOMINAL)
    labs = [x for x in dict.fromkeys([tt, vs["noise"].worst_at]) if x in nz]
    freqs = [f for f, _ in nz[labs[0]]["curve"]]
    rows = []
    for i, f in enumerate(freqs):
        rows.append(dict({lab: nz[lab]["curve"][i][1] for lab in labs}, f=f))
    return {"labels": labs, "rows": rows}


def plot_noise(curves: list[dict], png: Path, f_row: float, limit: float | None,
               cell: str = "fda") -> list[dict]:
    """Input-referred noise density (nV/rtHz) against frequency (Hz) of each of ``curves``
    ({label, f Hz, inoise V/rtHz}), the row's frequency ``f_row`` (Hz) and ``limit``
    (nV/rtHz) marked. Writes ``png`` (dpi 90) and returns, per curve, the density at
    ``f_row`` read from the curve (log-log interpolation): [{point, nv}]."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    marks = []
    for c, col in zip(curves, ["k", "tab:red", "tab:blue"]):
        f, y = np.asarray(c["f"], float), 1e9 * np.asarray(c["inoise"], float)
        at = float(np.exp(np.interp(math.log(f_row), np.log(f), np.log(y))))
        ax.loglog(f, y, color=col, lw=1.0, label=f"{c['label']}: {at:.2f} nV/rtHz at "
                  f"{f_row / 1e3:g} kHz")
        ax.plot([f_row], [at], "o", color=col, ms=5, mfc="none")
        marks.append({"point": c["label"], "nv": at})
    if limit is not None:
        ax.axhline(limit, color="gray", lw=0.8, ls="--", label=f"limit {limit:g} nV/rtHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (nV/rtHz)")
    ax.set_title(f"{cell}: input-referred differential noise (.noise, open loop, DC servo)",
                 fontsize=9)
    ax.grid(alpha=0.3, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
    return marks


def stretch_consistency(spec: S.Spec, run: flow.SignoffRun) -> tuple[int, list[str]]:
    """(figures compared, disagreements): the stretch rows' measurements against what the
    benches kept in ``run.info`` at every point: noise against ``noise[point]["nV_rtHz"]``,
    PSRR against the worse source's worst sample, CMRR against the input CM's, slew
    against the slower of both edges. Within 1e-3 (row units) or 1e-5 relative agrees."""
    n, bad = 0, []
    keep = {"noise": lambda d: d.get("nV_rtHz"),
            "psrr": lambda d: steps.worst_value([d[s]["worst_db"] for s in ("vdd", "vss")
                                                 if s in d], "min"),
            "cmrr": lambda d: d["cm"]["worst_db"],
            "slew": lambda d: steps.worst_value([d["rise"], d["fall"]], "min")}
    for rid, f in keep.items():
        info = run.info.get(rid) or {}
        for lab, m in _by_label(run, rid).items():
            n += 1
            d = info.get(lab)
            a = None if d is None else f(d)
            if a is None or math.isnan(a) or abs(a - m.value) > max(1e-3, 1e-5 * abs(m.value)):
                bad.append(f"{rid} at {lab}: row {num(m.value, 6)}, the bench's record "
                           f"{num(a, 6)}")
    return n, bad


# ------------------------------------------------------------------ swing, balanced unit
def swing_table(spec: S.Spec, run: flow.SignoffRun) -> dict | None:
    """The output swing at each point of ``run.info["swing"]`` (spec order): peak gain (dB),
    the vod range (V) within ``drop_db`` of it and its width (Vpp), the output CM drift over
    it (mV), and the same for the range with the gain at least ``floor_db`` (the dc_gain
    row's limit); ``narrowest``: (Vpp, point) of the smallest swing (a missing one, nan,
    is the smallest)."""
    sw = run.info.get("swing") or {}
    if not sw:
        return None
    order = [S.point_label(p) for p in spec.points("pvt30")]
    labs = [x for x in order if x in sw] + [x for x in sw if x not in order]
    rows = [dict(sw[lab], label=lab) for lab in labs]
    nar = steps.worst_of(rows, "min", key=lambda r: r["swing_vpp"])
    return {"rows": rows, "drop_db": run.info.get("swing_drop_db"),
            "floor_db": run.info.get("swing_floor_db"),
            "narrowest": (nar["swing_vpp"], nar["label"])}


def balanced_table(spec: S.Spec, run: flow.SignoffRun) -> dict | None:
    """The balanced-amplifier paper's unit at every point of ``run.info["balanced"]`` (spec order):
    vocm, the output CM, vod and the FDA's input CM (V), the output CM error (mV); the unit
    (``run.info["balanced_unit"]``: sources V, resistors Ohm); the largest and the smallest
    |error| (mV, point), beside the paper's measured figure (uV, sec. 4, Table 3). A missing error (nan)
    is the largest; the smallest is the least finite |error| (nan when none is finite)."""
    from . import large as L
    bal = run.info.get("balanced") or {}
    if not bal:
        return None
    order = [S.point_label(p) for p in spec.points("pvt30")]
    labs = [x for x in order if x in bal] + [x for x in bal if x not in order]
    rows = [dict(bal[lab], label=lab) for lab in labs]
    hi = steps.worst_of(rows, "max", key=lambda r: abs(r["cm_error_mV"]))
    fin = [r for r in rows if not steps.missing(r["cm_error_mV"])]
    lo = min(fin, key=lambda r: abs(r["cm_error_mV"])) if fin else \
        {"cm_error_mV": math.nan, "label": "-"}
    return {"rows": rows, "unit": run.info.get("balanced_unit") or {}, "doc2_uV": L.DOC2_UV,
            "largest": (hi["cm_error_mV"], hi["label"]),
            "smallest": (lo["cm_error_mV"], lo["label"])}


# ------------------------------------------------------------------ Monte Carlo
def _sigma(x) -> float:
    x = np.asarray(x, float)
    return float(np.std(x, ddof=1)) if x.size > 1 else 0.0


def _largest(vals: list) -> tuple:
    """(value, seed, extra) of the largest |value| of [(value, seed, extra)]; a missing
    value (nan) is the largest."""
    return steps.worst_of(vals, "max", key=lambda t: abs(t[0]))


def mc_summary(spec: S.Spec, run: flow.SignoffRun) -> dict | None:
    """The whole-FDA Monte Carlo (``run.info["mc"]``): its point, variation, n and seed;
    per binding row the limit, samples passed, yield (%), lowest, median and highest figure
    (row unit) and the failing seeds; the yield of all rows together and the failing
    samples; the input offset over the input CM (mV, worst first: largest |offset|, its
    seed, sigma); the output CM error (mV: mean, sigma, largest with its seed) at the loop
    bench's operating point, over the input CM (with its Vcm_in) and in the balanced-amplifier
    paper's unit; PSRR and CMRR (dB: median, worst, its seed). A missing figure (nan) is
    the worst wherever one is taken: the row's worst end of its range (lowest for a floor,
    highest for a ceiling), the largest error, the worst rejection, the first of the
    offsets; means, sigmas and medians are over the samples with a figure (``n``)."""
    m = run.info.get("mc") or {}
    smp = m.get("samples") or []
    if not smp:
        return None
    fail = m.get("failing") or {}
    rows = []
    for r in m["rows"]:
        vals = np.array([s["figures"][r] for s in smp], float)
        fin = vals[np.isfinite(vals)]
        y = m["yield"][r]
        lo, hi = steps.span(vals.tolist(), spec.rows[r].sense)
        rows.append({"id": r, "unit": spec.rows[r].unit, "limit": _limit_text(spec.rows[r]),
                     "passed": y["passed"], "n": y["n"], "yield": 100.0 * y["yield"],
                     "lo": lo,
                     "median": float(np.median(fin)) if fin.size else math.nan,
                     "hi": hi,
                     "failing": [k for k, v in fail.items() if r in v]})
    a = m["yield_all"]
    vcm = [float(v) for v in m["vcm_in"]]
    arr = np.array([s["offset_mV"]["over_vcm"] for s in smp], float)
    offs = []
    for i, v in enumerate(vcm):
        j = int(np.argmax(np.abs(arr[:, i])))
        offs.append({"vcm": v, "largest": float(arr[j, i]), "seed": smp[j]["seed"],
                     "mean": float(arr[:, i].mean()), "sigma": _sigma(arr[:, i])})
    offs.sort(key=lambda o: (0, 0.0) if steps.missing(o["largest"]) else (1, -abs(o["largest"])))
    cm = []
    for key, what, vkey in (("op", "loop bench's operating point (Vcm_in = VDD/2)", None),
                            ("worst", "over the input CM (supply bench), each sample's largest",
                             "vcm_in"),
                            ("balanced", f"the balanced-amplifier paper's unit ({BALANCED_PAPER})", None)):
        vals = [(s["cm_error_mV"].get(key, math.nan), s["seed"],
                 s["cm_error_mV"].get(vkey) if vkey else None)
                for s in smp if key in s["cm_error_mV"]]
        if not vals:
            continue
        x = [v[0] for v in vals if not steps.missing(v[0])]
        big = _largest(vals)
        cm.append({"what": what, "mean": float(np.mean(x)) if x else math.nan,
                   "sigma": _sigma(x) if x else math.nan,
                   "largest": big[0], "seed": big[1], "vcm": big[2], "n": len(x)})
    rej = []
    for key, what in (("psrr_db", "PSRR"), ("cmrr_db", "CMRR")):
        vals = [(s.get(key, math.nan), s["seed"]) for s in smp if key in s]
        x = [v[0] for v in vals if not steps.missing(v[0])]
        if vals:
            lo = steps.worst_of(vals, "min", key=lambda v: v[0])
            rej.append({"what": what, "median": float(np.median(x)) if x else math.nan,
                        "worst": lo[0], "seed": lo[1], "n": len(x)})
    return {"point": S.point_label(m["point"]), "variation": m["variation"], "n": m["n"],
            "seed": m["seed"], "yield_min": 100.0 * float(spec.benches["mc"]["yield_min"]),
            "rows": rows,
            "all": {"passed": a["passed"], "n": a["n"], "yield": 100.0 * a["yield"]},
            "failing": fail, "offset": offs, "cm": cm, "rejection": rej,
            "samples_file": flow._rel(mc_samples_file(run.cell))}


def mc_samples_file(cell: str) -> Path:
    """The whole-FDA Monte Carlo's per-sample file of ``cell``'s sign-off:
    ``build/<cell>/mc_fda/samples/mc_samples.csv`` (:func:`lithe_tiler.mc.write_samples`)."""
    from .mc import SAMPLES_FILE
    return steps.cell_dir(cell) / "mc_fda" / "samples" / SAMPLES_FILE


#: mc_second_methods' sub-checks as the report shows them: (heading, unit, "db" for a
#: linear gain shown in dB, or a scale factor from the check's own unit)
MC_SUBS = {"dc_gain": ("DC gain", "dB", "db"), "ugbw": ("UGBW", "MHz", 1e-6),
           "pm_dm": ("PM DM loop", "deg", 1.0), "pm_cm": ("PM CM loop", "deg", 1.0),
           "ugf_cm": ("CM loop crossover", "MHz", 1e-6), "cmfb_gain": ("CMFB gain", "dB", "db"),
           "supply": ("supply current (the largest difference over the samples)", "uA", 1.0)}


def _diff(kind: str, a: float, b: float) -> tuple[float, str]:
    """The difference of a first figure and its second method in the check's measure."""
    if kind == "rel":
        return (100.0 * (a - b) / abs(b) if b else math.nan), "%"
    if kind == "db":
        return A.db(a) - A.db(b), "dB"
    return a - b, "deg"


def _tol_text(kind: str, tol: float | None) -> str:
    return ("-" if tol is None else f"{100 * tol:g} %" if kind == "rel" else
            f"{tol:g} dB" if kind == "db" else f"{tol:g} deg")


def mc_checks(run: flow.SignoffRun) -> dict | None:
    """The Monte Carlo's gates as the second-methods section shows them: ``yield`` and
    ``same_draw`` (the gates, with their details), and ``second``: gate
    ``mc_second_methods`` -- the sample it checked (``label``), per loop figure the
    Monte Carlo's figure and the L/C break's (:data:`MC_SUBS` units) with their
    difference and limit, the supply current against its branch sum on the sample with
    the largest difference, the offset closed loop against open loop (uV) and the gm
    view with the draw at zero against the gm bench (worst %, points)."""
    gates = {g.name: g for g in run.gates}
    if not any(k in gates for k in ("mc_yield", "mc_same_draw", "mc_second_methods")):
        return None
    out = {"yield": gates.get("mc_yield"), "same_draw": gates.get("mc_same_draw")}
    g = gates.get("mc_second_methods")
    if g is not None:
        d = g.data
        rows = []
        for k, (what, unit, how) in MC_SUBS.items():
            s = (d.get("subs") or {}).get(k)
            if not s or not s.get("pairs"):
                continue
            pairs = s["pairs"]
            lab, a, b = steps.worst_of(pairs, "max",
                                       key=lambda p: abs(_diff(s["kind"], p[1], p[2])[0]))
            sa, sb = (A.db(a), A.db(b)) if how == "db" else (a * how, b * how)
            dv, du = _diff(s["kind"], a, b)
            rows.append({"key": k, "what": what, "unit": unit, "at": lab.split(" (")[0],
                         "first": sa,
                         "second": sb, "diff": dv, "diff_unit": du, "ok": s["ok"],
                         "limit": _tol_text(s["kind"], s.get("tol")), "n": len(pairs)})
        off, gm = d.get("offset") or {}, d.get("gm") or {}
        out["second"] = {"gate": g, "label": d.get("label", "-"), "rows": rows,
                         "offset": off, "gm": gm}
    return out


def loop_file(cell: str, point: dict, root: Path | None = None) -> Path:
    """The loop-gain bench's AC file of one point: ``build/<cell>/loop_gain/probe/<point
    folder>/lg_ac.dat`` (folder as :func:`lithe_tiler.amp._pname` names it)."""
    root = Path(root) if root is not None else steps.cell_dir(cell) / "loop_gain" / "probe"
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
        "table": S.format_table(verdicts),
        "unmet": S.format_unmet(S.unmet_lines(spec, {block.name: (verdicts, "")})),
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
        "fda_paper": FDA_PAPER, "balanced_paper": BALANCED_PAPER, "stretch": stretch_table(spec, run, verdicts),
        "stretch_check": stretch_consistency(spec, run),
        "rejection": rejection_table(spec, run, verdicts),
        "slew": slew_table(run, verdicts), "noise": noise_table(run, verdicts),
        "noise_f_row": float(spec.benches["noise"]["f_row"]),
        "slew_cfg": spec.benches["slew"],
        "swing": swing_table(spec, run), "balanced": balanced_table(spec, run),
        "mc": mc_summary(spec, run), "mc_checks": mc_checks(run),
    }


def _write_fda(kit: Kit, spec: S.Spec, cell: str, out: Path,
               run: flow.SignoffRun | None) -> Path:
    """reports/<cell>.md, <cell>_loop.png and <cell>_noise.png (in ``out``) of the whole
    amplifier."""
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
    noise_png, noise_marks, noise_files = None, [], ""
    if f["noise"]:
        ncurves = []
        for lab in f["noise"]["labels"]:
            p = _point_of(run, "noise", lab)
            path = noise_file(cell, p)
            ncurves.append(dict(read_noise_file(path), label=lab, file=flow._rel(path)))
        noise_png = out / f"{cell}_noise.png"
        row = spec.rows["noise"]
        noise_marks = plot_noise(ncurves, noise_png, f["noise_f_row"], row.limit, cell)
        rows = _by_label(run, "noise")
        for m in noise_marks:
            m["row"] = rows[m["point"]].value
        noise_files = " and ".join(f"`{c['file']}`" for c in ncurves)
    md = _env().get_template(f"report_{cell}.md.j2").render(
        png=png.name, curves=curves, marks=marks,
        files=" and ".join(f"`{c['file']}`" for c in curves),
        noise_png=None if noise_png is None else noise_png.name, noise_marks=noise_marks,
        noise_files=noise_files, **f)
    path = out / f"{cell}.md"
    path.write_text(md)
    return path


#: cell -> the function that writes its report
WRITERS = {"input_stage": _write_input_stage, "fda": _write_fda}


def write_report(kit: Kit, spec: S.Spec, cell: str | None = None, out_dir: Path | None = None,
                 run: flow.SignoffRun | None = None) -> Path:
    """Write the report of ``cell`` (default: the spec's default block) into ``out_dir``
    (default reports/) from ``run`` (default: the cell's last sign-off run); returns the
    markdown path. ``input_stage``: <cell>.md and <cell>_gm.png; ``fda``: <cell>.md,
    <cell>_loop.png and <cell>_noise.png."""
    cell = cell or spec.default_block or "input_stage"
    if cell not in WRITERS:
        raise ValueError(f"no report for cell {cell!r} (reports: {', '.join(WRITERS)})")
    out = Path(out_dir) if out_dir is not None else REPORTS
    out.mkdir(parents=True, exist_ok=True)
    return WRITERS[cell](kit, spec, cell, out, run)
