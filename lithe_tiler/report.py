"""The block report: reports/<cell>.md and one small PNG of gm_tot versus common mode,
both from the last sign-off run (build/<cell>/signoff.json) and the design file."""
from __future__ import annotations

from pathlib import Path

import jinja2
import numpy as np
import yaml

from . import flow
from . import spec as S
from .design import DESIGNS, load_design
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


def facts(kit: Kit, spec: S.Spec, cell: str) -> dict:
    """Every number the report prints, from the design and the last run."""
    run = flow.load_run(cell)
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


def write_report(kit: Kit, spec: S.Spec, cell: str = "input_stage") -> Path:
    """Write reports/<cell>.md and reports/<cell>_gm.png; returns the markdown path."""
    f = facts(kit, spec, cell)
    REPORTS.mkdir(exist_ok=True)
    png = REPORTS / f"{cell}_gm.png"
    plot_gm(f["run"], png)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    md = env.get_template(f"report_{cell}.md.j2").render(png=png.name, **f)
    out = REPORTS / f"{cell}.md"
    out.write_text(md)
    return out
