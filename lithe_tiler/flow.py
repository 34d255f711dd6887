"""The sign-off path of one cell: netlists, gm over corners, Monte Carlo, layout, DRC, LVS,
extraction, post-layout gm, and the spec check. Each step writes under build/<cell>/ and
the whole run is summarised in build/<cell>/signoff.json, which the checker reads.

Gates (each fails the run): a measured spec row past its limit, AC/DC gm disagreement,
a pair conducting where it must not, MC yield, DRC violations, LVS mismatch, an extracted
netlist that lost a device size or a net's capacitance.
"""
from __future__ import annotations

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import spec as S
from .design import Design, load_design
from .kit import Kit
from .netlist import render_cell

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def cell_dir(cell: str) -> Path:
    return BUILD / cell


@dataclass
class Gate:
    """A pass/fail gate other than a spec row (DRC, LVS, extraction, yield, cross-checks)."""
    name: str
    ok: bool
    detail: str
    data: dict = field(default_factory=dict)


@dataclass
class SignoffRun:
    cell: str
    measurements: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    config: dict = field(default_factory=dict)
    info: dict = field(default_factory=dict)

    def to_json(self) -> dict:
        return {"cell": self.cell,
                "measurements": [m.__dict__ for m in self.measurements],
                "gates": [g.__dict__ for g in self.gates],
                "config": self.config, "info": self.info}

    @classmethod
    def from_json(cls, d: dict) -> "SignoffRun":
        return cls(cell=d["cell"], measurements=[S.Measurement(**m) for m in d["measurements"]],
                   gates=[Gate(**g) for g in d["gates"]], config=d.get("config", {}),
                   info=d.get("info", {}))


def results_path(cell: str) -> Path:
    return cell_dir(cell) / "signoff.json"


def save(run: SignoffRun) -> Path:
    p = results_path(run.cell)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(run.to_json(), indent=1, default=float))
    tmp.replace(p)
    return p


def load_run(cell: str) -> SignoffRun | None:
    p = results_path(cell)
    if not p.exists():
        return None
    return SignoffRun.from_json(json.loads(p.read_text()))


# ------------------------------------------------------------------ steps
def write_netlists(kit: Kit, design: Design, out_dir: Path | None = None) -> dict:
    """Place the leaves (for the dummies), write ``<cell>.sp`` (X-style, dummies in) and
    ``<cell>.cdl`` (element-style, as the kit's LVS deck takes it: tied-off dummies left
    out as comments, ``signoff.lvs.drop_shorted_devices``) in ``out_dir`` (default
    ``build/<cell>``). ``dummies`` in the result: how many the ``.cdl`` leaves out."""
    from .layout.tiler import place_design
    from .signoff.lvs import drop_shorted_devices
    placement = place_design(design)
    out = Path(out_dir) if out_dir is not None else cell_dir(design.cell)
    out.mkdir(parents=True, exist_ok=True)
    sp = out / f"{design.cell}.sp"
    cdl = out / f"{design.cell}.cdl"
    sp.write_text(render_cell(design, "x", placement.dummies))
    text, n = drop_shorted_devices(render_cell(design, "element", placement.dummies))
    cdl.write_text(text)
    return {"sp": sp, "cdl": cdl, "placement": placement, "dummies": n}


def gm_step(kit: Kit, spec: S.Spec, netlist: Path, view: str, points: list[dict],
            run_root: Path, workers: int) -> tuple[list, list, list]:
    """gm_tot sweeps at ``points``; returns (measurements, gates, configs)."""
    from .gm import run_gm
    step = float(spec.benches["gm"]["vcm_step"])
    frac = float(spec.benches["gm"]["one_pair_frac"])
    ms, gates, cfgs, results = [], [], [], []
    by_corner: dict = {}
    for p in points:
        by_corner.setdefault(p["mos"], []).append(p)
    for mos, pts in by_corner.items():
        vdds = sorted({float(p["vdd"]) for p in pts})
        temps = sorted({float(p["temp"]) for p in pts})
        res = run_gm(kit, netlist, [mos], vdds, temps, run_root / mos, workers=workers, step=step)
        want = {(round(float(p["vdd"]), 4), round(float(p["temp"]), 2)) for p in pts}
        results += [r for r in res if (round(r.vdd, 4), round(r.temp, 2)) in want]
    spec_pt = {(p["mos"], round(float(p["vdd"]), 4), round(float(p["temp"]), 2)): p
               for p in points}
    for r in results:
        pt = dict(spec_pt[(r.corner, round(r.vdd, 4), round(r.temp, 2))])
        ms.append(S.Measurement("gm_variation", 100.0 * float(r.variation), pt, view))
        cfgs.append(dict(r.config, view=view, **({"rc": pt["rc"]} if "rc" in pt else {})))
    bad = [S.point_label({"mos": r.corner, "vdd": r.vdd, "temp": r.temp}) for r in results
           if not r.one_pair_ok]
    gates.append(Gate(f"one_pair_{view}", not bad,
                      f"exactly one pair conducts at each end (< {frac:.0%} of its tail)"
                      + (f"; broken at {', '.join(bad[:4])}" if bad else ""),
                      {"bad": bad}))
    return ms, gates, cfgs, results


def crosscheck_step(kit: Kit, spec: S.Spec, netlist: Path, run_dir: Path) -> Gate:
    """AC gm_tot against the DC derivative at a few common-mode points (tt, 3.3 V, 27 C)."""
    from .gm import dc_crosscheck
    n = int(spec.benches["gm"]["dc_check_points"])
    tol = float(spec.benches["gm"]["dc_check_tol"])
    vdd = 3.3
    vcms = [round(vdd * (0.02 + 0.96 * i / (n - 1)), 3) for i in range(n)]
    pts = dc_crosscheck(kit, netlist, "tt", vdd, 27.0, vcms, run_dir)
    errs = [abs(ac - dc) / abs(dc) for _, ac, dc in pts]
    worst = max(errs)
    return Gate("gm_ac_vs_dc", worst <= tol and len(pts) == n,
                f"AC vs DC-derivative gm_tot at {n} Vcm points: worst {100 * worst:.2f} % "
                f"(limit {100 * tol:.0f} %)",
                {"points": [[v, a, d] for v, a, d in pts], "worst": worst})


def mc_step(kit: Kit, spec: S.Spec, netlist: Path, run_dir: Path, n: int | None, workers: int):
    from .mc import run_mc
    mc = spec.benches["mc"]
    n = int(n or mc["n_ci"])
    res = run_mc(kit, netlist, n=n, seed=int(mc["seed"]), vdd=float(mc["vdd"]),
                 corner=mc["mos"], temp=float(mc["temp"]), run_dir=run_dir, workers=workers,
                 step=float(mc["vcm_step"]))
    y = S.check_yield(spec, "gm_variation", [100.0 * v for v in res.variation])
    gate = Gate("mc_yield_gm_variation", y.ok,
                f"MC {mc['mos']} {float(mc['vdd']):.1f} V {float(mc['temp']):g} C, n={y.n}, "
                f"seed {mc['seed']}: gm_variation yield {y.passed}/{y.n} = {100 * y.yield_:.1f} % "
                f"(min {100 * y.limit:.0f} %)",
                {"variation_pct": [100.0 * float(v) for v in res.variation],
                 "offset_mV": [1e3 * float(v) for v in res.offset],
                 "yield": y.yield_, "n": y.n})
    return gate, res


def layout_steps(kit: Kit, design: Design, workers: int) -> tuple[list, dict]:
    """Layout, DRC, LVS, layout checks. Returns (gates, info)."""
    from .layout.magic import generate_layout
    from .signoff.drc import run_drc
    from .signoff.lvs import run_lvs
    from .signoff.layout_check import check_layout
    out = cell_dir(design.cell)
    t0 = time.time()
    views = generate_layout(kit, design, out)
    info = {"area_um2": float(views.area_um2), "t_layout_s": round(time.time() - t0, 1)}
    gates = []
    drc = run_drc(kit, views.gds_path, out / "drc")
    gates.append(Gate("drc", drc.total == 0,
                      f"KLayout DRC (all tables, antenna, no density): {drc.total} violations"
                      + (f" {dict(list(drc.violations.items())[:5])}" if drc.total else ""),
                      {"violations": dict(drc.violations)}))
    lvs = run_lvs(kit, views.gds_path, views.cdl_path, out / "lvs", design.cell)
    gates.append(Gate("lvs", bool(lvs.match), f"KLayout LVS: {lvs.verdict_line}", {}))
    info["lvs_extracted"] = str(lvs.extracted) if lvs.extracted else None
    chk = check_layout(kit, views.gds_path, design)
    gates.append(Gate("layout_check", not chk, "guard rings present and closed"
                      + (f": {'; '.join(chk)}" if chk else ""), {"problems": list(chk)}))
    return gates, info, views


def lvs_view_step(kit: Kit, spec: S.Spec, design: Design, extracted: Path, sch_curves: list,
                  workers: int):
    """The same gm bench on KLayout's LVS-extracted netlist (devices only, fingers merged)
    at the post-layout points; its gm_tot must follow the schematic's within the spec's
    ``benches.gm.lvs_view_tol`` at every Vcm. KLayout merges each device's fingers into
    one wide finger, so the model's per-finger width effects differ a little (about 2 %
    at ss, -40 C); a device lost or on the wrong net differs far more."""
    tol = float(spec.benches["gm"]["lvs_view_tol"])
    from .signoff.lvsnet import write_view
    models = {d.model for d in design.devices.values()}
    net = write_view(extracted, cell_dir(design.cell) / "lvs_view" / f"{design.cell}.lvs.sp", models)
    ms, gates, cfgs, res = gm_step(kit, spec, net, "lvs", spec.points("postlayout"),
                                   cell_dir(design.cell) / "gm_lvs", workers)
    worst, where = 0.0, ""
    for r in res:
        c = next(c for c in sch_curves if c["view"] == "schematic" and c["mos"] == r.corner
                 and round(c["vdd"], 3) == round(r.vdd, 3) and round(c["temp"], 1) == round(r.temp, 1))
        dev = lvs_view_deviation(c["gm_uS"], [1e6 * float(x) for x in r.gm_tot])
        if dev > worst:
            worst, where = dev, S.point_label({"mos": r.corner, "vdd": r.vdd, "temp": r.temp})
    ok = worst <= tol
    g = Gate("lvs_view_gm", ok, f"gm_tot of the LVS-extracted netlist within {100 * worst:.2f} % "
             f"of the schematic at every Vcm ({where}; limit {100 * tol:.0f} %)",
             {"worst": worst})
    return g, gates, ms, cfgs, res


def lvs_view_deviation(sch_uS, lvs_uS) -> float:
    """Largest |lvs - sch| / sch over a gm_tot curve (fraction)."""
    if len(sch_uS) != len(lvs_uS) or not len(sch_uS):
        raise ValueError("gm curves of different length")
    return max(abs(b - a) / abs(a) for a, b in zip(sch_uS, lvs_uS))


def pex_step(kit: Kit, design: Design, dummies, workers: int):
    from .signoff.pex import extract, check_pex
    out = cell_dir(design.cell)
    res = extract(kit, design.cell, out, out / "pex")
    problems = check_pex(res, design, dummies)
    g = Gate("pex", not problems,
             f"extraction: {len(res.devices)} devices at drawn size, C on every signal net"
             + (f"; {'; '.join(problems[:4])}" if problems else ""),
             {"problems": list(problems),
              "net_caps_fF": {k: 1e15 * float(v) for k, v in res.net_caps.items()}})
    return g, res


def analysis_gate(kit: Kit, spec: S.Spec, curves: list[dict], design: Design,
                  law: str = "ekv", workers: int = 2) -> Gate:
    """The proof of the hand analysis (release 1): the input stage's analysis
    (:mod:`lithe_tiler.analysis`, ``law`` as :func:`lithe_tiler.analysis.model_for` names
    it) against the gm bench's schematic ``curves`` (``gm_curves`` dicts) at every point they
    hold, judged by :func:`proof_gate`. Builds the characterisation tables first if they
    are missing. The sign-off calls it with ``law="ekv"``; the planted faults (``square``,
    ``swapped``) go through it too."""
    import types
    from . import analysis as A
    from .charz import characterise
    sims = [types.SimpleNamespace(
        mos=c["mos"], vdd=float(c["vdd"]), temp=float(c["temp"]),
        vcm=[float(v) for v in c["vcm"]], gm_n=[1e-6 * float(v) for v in c["gm_n_uS"]],
        gm_p=[1e-6 * float(v) for v in c["gm_p_uS"]], i_n=[1e-6 * float(v) for v in c["i_n_uA"]],
        i_p=[1e-6 * float(v) for v in c["i_p_uA"]]) for c in curves if c["view"] == "schematic"]
    points = [{"mos": c.mos, "vdd": c.vdd, "temp": c.temp} for c in sims]
    model = []
    if sims:
        characterise(kit, corners=sorted({p["mos"] for p in points}),
                     temps=sorted({p["temp"] for p in points}), workers=workers)
        model = A.gm_regions(kit, points, design=design, law=law,
                             step=float(spec.benches["gm"]["vcm_step"]))
    return proof_gate(spec, model, sims, law)


def proof_gate(spec: S.Spec, model: list, sims: list, law: str = "ekv") -> Gate:
    """The verdict of the analysis proof: ``model`` curves (the analysis) against ``sims``
    (the gm bench), with the spec's tolerances (``benches.analysis``, a missing block is an
    error) through :func:`lithe_tiler.analysis.prove`. No simulated curve fails it."""
    from . import analysis as A
    if "analysis" not in spec.benches:
        raise S.SpecError("the spec has no benches.analysis block (the proof's tolerances)")
    cfg = {k: float(spec.benches["analysis"][k])
           for k in ("gm_tol", "boundary_tol", "pair_frac", "boundary_lo", "boundary_hi")}
    name = "analysis_proof" if law == "ekv" else f"analysis_proof_{law}"
    if not sims:
        return Gate(name, False, "no schematic gm curves to prove the analysis against", {})
    pr = A.prove(model, sims, tol_gm=cfg["gm_tol"], tol_b=cfg["boundary_tol"],
                 pair_frac=cfg["pair_frac"], lo=cfg["boundary_lo"], hi=cfg["boundary_hi"])
    worst = {k: {"value": w.value, "where": w.where, "vcm": w.vcm}
             for k, w in (("gm_n", pr.gm_n), ("gm_p", pr.gm_p), ("gm_tot", pr.gm_tot),
                          ("boundary_lo", pr.b_lo), ("boundary_hi", pr.b_hi))}
    step = float(spec.benches["gm"]["vcm_step"])
    points = [{"mos": getattr(c, "mos", None) or c.corner, "vdd": float(c.vdd),
               "temp": float(c.temp)} for c in sims]
    ran = dict(cfg, law=law, model=pr.model, points=points, step=step)
    return Gate(name, pr.ok,
                f"hand analysis ({pr.model}) against the gm bench at {pr.n_points} PVT points: "
                f"gm_n {100 * pr.gm_n.value:.1f} %, gm_p {100 * pr.gm_p.value:.1f} %, gm_tot "
                f"{100 * pr.gm_tot.value:.1f} % (limit {100 * pr.tol_gm:.0f} %); boundaries "
                f"{1e3 * pr.b_lo.value:.0f}/{1e3 * pr.b_hi.value:.0f} mV (limit "
                f"{1e3 * pr.tol_b:.0f} mV)" + (f"; no analysis at {pr.missing}" if pr.missing else ""),
                {"worst": worst, "lines": pr.lines(), "ran": ran,
                 "variation_pct": {A.curve_label(c): 100.0 * A.regions(c).variation for c in model}})


def gm_curves(results, view: str) -> list[dict]:
    """gm_tot(Vcm) curves for the report: V and uS, rounded for a small JSON."""
    return [{"view": view, "mos": r.corner, "vdd": float(r.vdd), "temp": float(r.temp),
             "vcm": [round(float(x), 4) for x in r.vcm],
             "gm_uS": [round(1e6 * float(x), 4) for x in r.gm_tot],
             "gm_n_uS": [round(1e6 * float(x), 4) for x in r.gm_n],
             "gm_p_uS": [round(1e6 * float(x), 4) for x in r.gm_p],
             "i_n_uA": [round(1e6 * float(x), 5) for x in r.i_n],
             "i_p_uA": [round(1e6 * float(x), 5) for x in r.i_p]} for r in results]


def signoff(kit: Kit, spec: S.Spec, cell: str = "input_stage", workers: int = 2,
            with_layout: bool = True, mc_n: int | None = None, log=print) -> SignoffRun:
    """Run the whole sign-off path of ``cell``; save and return the SignoffRun."""
    design = load_design(kit, cell)
    run = SignoffRun(cell=cell)
    run.info["gates_planned"] = planned_gates(with_layout)
    t0 = time.time()
    nets = write_netlists(kit, design)
    log(f"[{cell}] netlists: {nets['sp'].name}, {nets['cdl'].name}")
    ms, gates, cfgs, res = gm_step(kit, spec, nets["sp"], "schematic",
                                   spec.points(spec.rows["gm_variation"].corners),
                                   cell_dir(cell) / "gm_sch", workers)
    run.info["curves"] = gm_curves(res, "schematic")
    run.measurements += ms
    run.gates += gates
    run.config["gm"] = cfgs
    log(f"[{cell}] gm over {len(ms)} PVT points (schematic), {time.time() - t0:.0f} s")
    g = analysis_gate(kit, spec, run.info["curves"], design, workers=workers)
    run.gates.append(g)
    log(f"[{cell}] {g.detail}")
    run.gates.append(crosscheck_step(kit, spec, nets["sp"], cell_dir(cell) / "gm_dc"))
    gate, mc = mc_step(kit, spec, nets["sp"], cell_dir(cell) / "mc", mc_n, workers)
    run.gates.append(gate)
    run.config["mc"] = dict(mc.config, n=int(mc.n), seed=int(mc.seed))
    log(f"[{cell}] {gate.detail}")
    save(run)
    if with_layout:
        gates, info, views = layout_steps(kit, design, workers)
        run.gates += gates
        run.info.update(info)
        log(f"[{cell}] layout {info['area_um2']:.0f} um2; " + "; ".join(g.detail for g in gates))
        save(run)
        if run.info.get("lvs_extracted"):
            g, gates, ms, cfgs, res = lvs_view_step(kit, spec, design,
                                                    Path(run.info["lvs_extracted"]),
                                                    run.info["curves"], workers)
            run.gates += [g] + gates
            run.measurements += ms
            run.config["gm"] += cfgs
            run.info["curves"] += gm_curves(res, "lvs")
            log(f"[{cell}] {g.detail}")
        g, pex = pex_step(kit, design, nets["placement"].dummies, workers)
        run.gates.append(g)
        log(f"[{cell}] {g.detail}")
        ms, gates, cfgs, res = gm_step(kit, spec, pex.netlist_path, "extracted",
                                       spec.points("postlayout"), cell_dir(cell) / "gm_pex", workers)
        run.info["curves"] += gm_curves(res, "extracted")
        run.measurements += ms
        run.gates += gates
        run.config["gm"] += cfgs
    run.info["t_total_s"] = round(time.time() - t0, 1)
    save(run)
    return run


def verdicts(spec: S.Spec, run: SignoffRun | None) -> list[S.Verdict]:
    return S.check(spec, run.measurements if run else [])


SCHEMATIC_GATES = ("one_pair_schematic", "analysis_proof", "gm_ac_vs_dc", "mc_yield_gm_variation")
LAYOUT_GATES = ("drc", "lvs", "layout_check", "lvs_view_gm", "one_pair_lvs", "pex",
                "one_pair_extracted")


def planned_gates(with_layout: bool) -> list[str]:
    """The gates a sign-off run must hold (recorded when it starts, so that a run that
    stopped half way shows what it never reached)."""
    return list(SCHEMATIC_GATES) + (list(LAYOUT_GATES) if with_layout else [])


def failures(spec: S.Spec, run: SignoffRun | None) -> list[str]:
    """Everything that fails the run: failing rows, failing gates, planned gates that did
    not run, and (once a release has been cut) any unmet binding row."""
    out = []
    vs = verdicts(spec, run)
    out += [f"row {v.row.id} fails at {', '.join(v.failing[:3])}" for v in vs if v.status == "fail"]
    if run:
        out += [f"gate {g.name}: {g.detail}" for g in run.gates if not g.ok]
        ran = {g.name for g in run.gates}
        out += [f"gate {name} did not run" for name in run.info.get("gates_planned", [])
                if name not in ran]
    if spec.released:
        out += [f"unmet {v.row.id} after release {spec.released[-1]}" for v in S.unmet(vs)
                if v.status == "unmet"]
    return out


def prepost_lines(run: SignoffRun, row: str = "gm_variation") -> list[str]:
    """One line per post-layout point: the row's figure on the schematic, the
    LVS-extracted devices and the parasitic netlist."""
    by_view: dict = {}
    for m in run.measurements:
        if m.row == row:
            by_view.setdefault(m.view, {})[_pkey(m.point)] = m
    out = []
    for key, m in by_view.get("extracted", {}).items():
        pre = by_view.get("schematic", {}).get(key)
        lvs = by_view.get("lvs", {}).get(key)
        if pre is None:
            continue
        mid = f" lvs {lvs.value:.3f}," if lvs else ""
        out.append(f"INFO {row} pre/post layout at {S.point_label(m.point)}: schematic "
                   f"{pre.value:.3f},{mid} extracted {m.value:.3f} ({m.value - pre.value:+.3f})")
    return out


def _pkey(p: dict) -> tuple:
    return (p.get("mos"), round(float(p.get("vdd", 0)), 3), round(float(p.get("temp", 0)), 1))


def summary(spec: S.Spec, run: SignoffRun | None) -> str:
    """The spec table, the gates, and the UNMET list, as CI prints them."""
    vs = verdicts(spec, run)
    lines = [S.format_table(vs), ""]
    if run:
        for g in run.gates:
            lines.append(f"{'PASS' if g.ok else 'FAIL'} {g.name}: {g.detail}")
        for g in run.gates:
            if g.name == "analysis_proof":
                lines += [f"INFO analysis proof: {ln}" for ln in g.data.get("lines", [])]
        if "area_um2" in run.info:
            lines.append(f"INFO area of {run.cell}: {run.info['area_um2']:.0f} um2")
        lines += prepost_lines(run)
        lines.append("")
    lines.append(S.format_decisions(spec))
    lines.append("")
    lines.append(S.format_unmet(vs))
    return "\n".join(lines)
