"""The sign-off path of one block, driven by the spec.

The spec names the block's rows (``blocks.<cell>.rows``) and the views it has so far
(``blocks.<cell>.views``); each row names its bench (``bench:``) and the views it is held
in (``views:``). :func:`plan` turns that into the benches to run, each on the views of its
rows that the block has, and the gates they bring; :func:`signoff` runs them and records
every figure and gate in ``build/<cell>/signoff.json``, which the checker reads.

Benches (:data:`BENCHES`): ``gm`` (the input stage's gm_tot over common mode, on the
sub-cell that has its pins), ``loop_gain`` and ``supply`` (the whole amplifier,
:mod:`lithe_tiler.amp`), ``layout`` (the area of the drawn block), and ``mc`` (the whole
amplifier's Monte Carlo, every binding row on each sample, :mod:`lithe_tiler.mc`; planned
by the binding rows of the whole-amplifier benches, not named by a row); the large-signal
benches (:mod:`lithe_tiler.large`) and the CM loop under signal (:mod:`lithe_tiler.cmloop`:
``icm``, ``follow`` with the one-CM-state gates, ``thd``). The layout views
(``lvs``, ``extracted``, ``layout``) are built once when a planned row needs one: layout,
DRC, LVS, layout check, extraction.

Gates (each fails the run): a measured spec row past its limit; a dummy not biased from
its own well; the gm bench's one-pair, AC/DC, hand-analysis and MC-yield gates; each
whole-amplifier figure against its second method; DRC, LVS (with the netlist's port order
held against the design's pins), layout check, extraction and its klayout-pex cross-check.
The shared building blocks (a gate's verdict, run folders, netlists, check points, second
methods, the loop-gain step) live in :mod:`lithe_tiler.steps`, below the benches.
A gate or row the run planned and did not reach is a failure. The run records what it
judged (design, spec and netlist checksums) so that ``check`` refuses a run older than
them.
"""
from __future__ import annotations

import hashlib
import json
import math
import time
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from . import cmloop
from . import large
from . import sim
from . import smallsig
from . import spec as S
from .design import Design, load_design
from .kit import Kit
from .netlist import render_cell
from . import steps
from .smallsig import loop_gain_step  # noqa: F401 (re-exported)
from .steps import (GM_PINS, LOOP_ROWS, NOMINAL, Gate, _same,  # noqa: F401 (re-exported)
                    check_points, crosscheck_gate, loop_info,
                    loop_measurements, sub_design, union_points, write_netlists)

BENCH_DIR = Path(__file__).resolve().parent / "benches"
LAYOUT_VIEWS = ("lvs", "extracted", "layout")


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


class RunFileError(ValueError):
    """A run file that cannot be read."""


def results_path(cell: str) -> Path:
    return steps.cell_dir(cell) / "signoff.json"


def save(run: SignoffRun) -> Path:
    p = results_path(run.cell)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(run.to_json(), indent=1, default=float))
    tmp.replace(p)
    return p


#: the shape of a sign-off run as ``build/<cell>/signoff.json`` holds it
RUN_FIELDS = {"measurements": {"row": str, "value": (int, float, type(None)), "point": dict,
                               "view": str},
              "gates": {"name": str, "ok": bool, "detail": str, "data": dict}}


def load_run(cell: str) -> SignoffRun | None:
    """The last sign-off run of ``cell`` (None if there is none), its shape checked:
    RunFileError naming ``build/<cell>/signoff.json`` if it is not UTF-8 JSON of a run of
    that cell (fields of the types :data:`RUN_FIELDS` gives). Reads only; the file stays
    as it is."""
    p = results_path(cell)
    if not p.exists():
        return None
    name = _rel(p)

    def bad(what: str):
        raise RunFileError(f"{name} is not a sign-off run ({what})")

    try:
        run = SignoffRun.from_json(json.loads(p.read_text()))
    except UnicodeDecodeError as e:
        bad(f"not UTF-8 text: byte {e.start}")
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as e:
        bad(str(e))
    if run.cell != cell:
        bad(f"cell {run.cell!r}, not {cell!r}")
    for key in ("config", "info"):
        if not isinstance(getattr(run, key), dict):
            bad(f"{key} is {type(getattr(run, key)).__name__}, not a mapping")
    for key, fields in RUN_FIELDS.items():
        for i, item in enumerate(getattr(run, key)):
            for f, t in fields.items():
                v = getattr(item, f)
                if not isinstance(v, t) or (t is not bool and isinstance(v, bool)):
                    bad(f"{key}[{i}].{f} is {v!r}")
    return run


# ------------------------------------------------------------------ what a run judged
def _sha(data: bytes | str) -> str:
    if isinstance(data, str):
        data = data.encode()
    return hashlib.sha256(data).hexdigest()


def netlist_text(design: Design) -> str:
    """The schematic netlist (X style, with the tiler's dummies) exactly as
    :func:`write_netlists` writes ``build/<cell>/<cell>.sp``."""
    from .layout.tiler import place_design
    return render_cell(design, "x", place_design(design).dummies)


def inputs_of(design: Design, spec: S.Spec) -> dict:
    """What a run judges, by sha256: the spec file, each design file of the hierarchy,
    the schematic netlist the design renders to, and the bench templates."""
    from .design import design_path
    designs = {}
    for src in design.source_files():
        designs[_rel(design_path(Path(src).stem))] = _sha(design_path(Path(src).stem).read_bytes())
    benches = {p.name: _sha(p.read_bytes()) for p in sorted(BENCH_DIR.glob("*.j2"))}
    return {"spec": {_rel(Path(spec.path)): _sha(Path(spec.path).read_bytes())},
            "design": designs,
            "netlist": {f"build/{design.cell}/{design.cell}.sp": _sha(netlist_text(design))},
            "benches": benches}


def _rel(p: Path) -> str:
    """A path as the repository names it (relative to its root when inside it)."""
    p = Path(p).resolve()
    try:
        return str(p.relative_to(steps.ROOT))
    except ValueError:
        return p.name


def stale(kit: Kit, spec: S.Spec, run: SignoffRun) -> list[str]:
    """Why ``run`` is older than what it judges (empty when it is current): each spec,
    design, netlist or bench file whose checksum differs from the one the run recorded.
    A run that recorded none is refused."""
    rec = run.info.get("inputs")
    if not rec:
        return ["the run records no checksums of its design, spec and netlist"]
    design = load_design(kit, run.cell)
    now = inputs_of(design, spec)
    out = []
    for kind in ("spec", "design", "netlist", "benches"):
        a, b = rec.get(kind, {}), now[kind]
        for name in sorted(set(a) | set(b)):
            if a.get(name) != b.get(name):
                what = "is new" if name not in a else "is gone" if name not in b else "changed"
                out.append(f"{kind} {name} {what} since the run")
    return out


def run_header(run: SignoffRun) -> str:
    """Which run a table shows: cell, when it ran, and the design, spec and netlist."""
    i = run.info
    ins = i.get("inputs", {})
    parts = []
    for kind in ("design", "spec", "netlist"):
        for name, sha in ins.get(kind, {}).items():
            parts.append(f"{kind} {name} ({sha[:12]})")
    when = i.get("finished") or i.get("started") or "unknown time"
    state = "" if i.get("finished") else " (did not finish)"
    return (f"Sign-off run of {run.cell}, started {i.get('started', '?')}, finished "
            f"{when}{state}; {form_text(run)}; views {', '.join(i.get('views', [])) or '?'}; "
            "judged " + (", ".join(parts) or "nothing recorded"))


def form_text(run: SignoffRun) -> str:
    """What form a run is: ``full form`` or, for a short run, the set its rows of the full
    corner set were held at instead (it is never read as a full sign-off)."""
    if run.info.get("form") == "short":
        return (f"SHORT FORM (rows of corner set {S.FULL_SET} held at corner set "
                f"{S.SHORT_SET} only, not a full sign-off)")
    return "full form"


def dummy_gate(placements: dict) -> Gate:
    """Every dummy of the cell and its sub-cells biased from its own well (or tie net):
    :func:`lithe_tiler.layout.tiler.dummy_bias_problems` over each placement."""
    from .layout.tiler import dummy_bias_problems
    probs, n = [], 0
    for cell, pl in placements.items():
        n += len(pl.dummies)
        probs += [f"{cell}: {p}" for p in dummy_bias_problems(pl)]
    return Gate("dummy_bias", not probs,
                f"{n} dummies, each with every terminal on its own well or tie net" if not probs
                else f"{len(probs)} of the dummy checks over {n} dummies fail: "
                + "; ".join(probs[:4]), {"problems": probs})


# ------------------------------------------------------------------ gm bench
def gm_step(kit: Kit, spec: S.Spec, netlist: Path, view: str, points: list[dict],
            run_root: Path, workers: int) -> tuple[list, list, list, list]:
    """gm_tot sweeps at ``points``, one ngspice run per point (in
    ``run_root/<mos>_<vdd>V_<temp>C``), ``workers`` at a time (a point's deck is the same
    in every block and view that runs it there, so a second block's run of the same
    netlist is served from the run cache); returns (measurements, gates, configs,
    results) in the order of ``points``."""
    from .gm import run_gm
    step = float(spec.benches["gm"]["vcm_step"])
    ms, gates, cfgs = [], [], []
    tasks = [(p["mos"], float(p["vdd"]), float(p["temp"])) for p in points]
    folders = [run_root / f"{m}_{v:g}V_{t:g}C".replace("-", "m").replace(".", "p")
               for m, v, t in tasks]
    results = run_gm_points(kit, netlist, tasks, folders, workers, step)
    for p, r in zip(points, results):
        pt = dict(p)
        ms.append(S.Measurement("gm_variation", 100.0 * float(r.variation), pt, view))
        cfgs.append(dict(r.config, view=view, **({"rc": pt["rc"]} if "rc" in pt else {})))
    gates.append(one_pair_gate(spec, results, view))
    return ms, gates, cfgs, results


def run_gm_points(kit: Kit, netlist: Path, tasks: list[tuple], folders: list[Path],
                  workers: int, step: float) -> list:
    """:func:`lithe_tiler.gm.run_gm` at each ``(mos, vdd V, temp C)`` of ``tasks``, one
    ngspice run each in the matching folder, all handed to one runner (``workers`` at a
    time); results in the order of ``tasks``."""
    from .gm import plan_gm, read_gm
    plans = [plan_gm(kit, netlist, [m], [v], [t], d, step=step)
             for (m, v, t), d in zip(tasks, folders)]
    sim.run_many(kit, [run for plan in plans for _, _, run in plan], workers)
    out = []
    for plan in plans:
        (r,) = read_gm(kit, netlist, plan, step)
        out.append(r)
    return out


def one_pair_gate(spec: S.Spec, results: list, view: str) -> Gate:
    """Exactly one pair conducts at each end of every gm sweep (judged by
    :func:`lithe_tiler.gm.one_pair` against ``benches.gm.one_pair_frac``)."""
    from .gm import one_pair
    frac = float(spec.benches["gm"]["one_pair_frac"])
    bad, worst = [], 0.0
    for r in results:
        ok, n_off, p_off = one_pair(r.i_n, r.i_p, frac)
        worst = S.worst_value([worst, n_off, p_off], "max")
        if not ok:
            bad.append(S.point_label({"mos": r.corner, "vdd": r.vdd, "temp": r.temp}))
    return Gate(f"one_pair_{view}", bool(results) and not bad,
                f"exactly one pair conducts at each end (off pair at most {100 * worst:.3g} % "
                f"of its tail; limit {frac:.0%})" + ("" if results else "; no sweep ran")
                + (f"; broken at {', '.join(bad[:4])}" if bad else ""),
                {"bad": bad, "worst": worst})


def gm_acdc_gate(spec: S.Spec, rows: list) -> Gate:
    """AC gm_tot against the DC derivative, ``rows`` [(vcm V, gm_ac S, gm_dc S)]: every
    point within ``benches.gm.dc_check_tol`` (:func:`lithe_tiler.gm.ac_dc_agree`; a sign
    flip fails), and as many points as ``benches.gm.dc_check_points``."""
    from .gm import ac_dc_agree
    n = int(spec.benches["gm"]["dc_check_points"])
    tol = float(spec.benches["gm"]["dc_check_tol"])
    ok, worst = ac_dc_agree(rows, tol)
    return Gate("gm_ac_vs_dc", ok and len(rows) == n,
                f"AC vs DC-derivative gm_tot at {len(rows)} Vcm points: worst "
                f"{100 * worst:.2f} % (limit {100 * tol:.0f} %)"
                + ("" if len(rows) == n else f"; {n} points planned"),
                {"points": [[v, a, d] for v, a, d in rows], "worst": worst})


def crosscheck_step(kit: Kit, spec: S.Spec, netlist: Path, run_dir: Path) -> Gate:
    """AC gm_tot against the DC derivative at a few common-mode points (tt, 3.3 V, 27 C)."""
    from .gm import dc_crosscheck
    n = int(spec.benches["gm"]["dc_check_points"])
    vdd = 3.3
    vcms = [round(vdd * (0.02 + 0.96 * i / (n - 1)), 3) for i in range(n)]
    pts = dc_crosscheck(kit, netlist, "tt", vdd, 27.0, vcms, run_dir)
    return gm_acdc_gate(spec, pts)


def mc_step(kit: Kit, spec: S.Spec, netlist: Path, run_dir: Path, n: int | None, workers: int):
    """The input stage's gm Monte Carlo (:func:`lithe_tiler.mc.run_mc`) at the spec's
    point (``benches.mc``: mos, vdd, temp, the paired RES/CAP corners, ``variation``),
    ``n`` runs (default ``n_ci``): (its yield gate, the McResult)."""
    from .mc import mc_point, run_mc
    mc = spec.benches["mc"]
    n = int(n or mc["n_ci"])
    p = mc_point(spec)
    res = run_mc(kit, netlist, n=n, seed=int(mc["seed"]), vdd=p["vdd"], corner=p["mos"],
                 temp=p["temp"], run_dir=run_dir, workers=workers, step=float(mc["vcm_step"]),
                 variation=str(mc["variation"]), res=p["res"], cap=p["cap"])
    return mc_gate(spec, [100.0 * v for v in res.variation],
                   [1e3 * float(v) for v in res.offset]), res


def mc_gate(spec: S.Spec, variation_pct: list, offset_mV: list) -> Gate:
    """The Monte Carlo yield gate of the gm row: the fraction of runs inside the row's
    limit against ``benches.mc.yield_min`` (:func:`lithe_tiler.spec.check_yield`)."""
    mc = spec.benches["mc"]
    y = S.check_yield(spec, "gm_variation", variation_pct)
    return Gate("mc_yield_gm_variation", y.ok,
                f"MC {mc['mos']} {float(mc['vdd']):.1f} V {float(mc['temp']):g} C "
                f"({mc['variation']}), n={y.n}, "
                f"seed {mc['seed']}: gm_variation yield {y.passed}/{y.n} = {100 * y.yield_:.1f} % "
                f"(min {100 * y.limit:.0f} %)",
                {"variation_pct": [float(v) for v in variation_pct],
                 "offset_mV": [float(v) for v in offset_mV], "yield": y.yield_, "n": y.n})


#: the whole-amplifier benches whose binding rows plan the FDA's Monte Carlo (``mc``)
MC_BENCHES = ("loop_gain", "supply")
#: the gates the FDA's Monte Carlo brings
MC_GATES = ("mc_yield", "mc_same_draw", "mc_second_methods")


def mc_fda_step(kit: Kit, spec: S.Spec, design: Design, nets: dict, run_root: Path,
                n: int | None, workers: int):
    """The whole FDA's Monte Carlo (:func:`lithe_tiler.mc.run_fda_mc`, ``n`` samples,
    default ``benches.mc.n_ci``) and its checks (:func:`lithe_tiler.mc.second_check`).
    Returns (gates ``mc_yield``, ``mc_same_draw``, ``mc_second_methods``; the run's
    ``info["mc"]``; its config; the FdaMcResult)."""
    from . import mc as MC
    stage = sub_design(design)
    stage_net = nets["sp"] if stage is design else nets["subs"][stage.cell]
    planned = int(n or spec.benches["mc"]["n_ci"])
    res = MC.run_fda_mc(kit, spec, design, nets["sp"], Path(run_root) / "samples", n=planned,
                        workers=workers)
    figs = [s.figures for s in res.samples]
    gates = [mc_yield_gate(spec, res.rows, res.seeds, figs, n_planned=planned),
             mc_draw_gate(spec, [(s.seed, s.same_draw) for s in res.samples])]
    chk = MC.second_check(kit, spec, design, nets["sp"], stage_net, res,
                          Path(run_root) / "check", workers)
    gates.append(mc_xcheck_gate(spec, chk))
    info = MC.info(res, MC.yields(spec, res.rows, res.seeds, figs))
    info["check"] = {"seed": chk["seed"], "label": chk["label"]}
    return gates, info, dict(res.config), res


def mc_yield_gate(spec: S.Spec, rows, seeds, figures: list, n_planned: int | None = None
                  ) -> Gate:
    """The whole FDA's Monte Carlo yield gate: a sample passes when every one of ``rows``
    (binding rows) is inside its limit on it (:meth:`lithe_tiler.spec.Row.passes`; a nan
    or missing figure fails); the fraction of samples that pass against
    ``benches.mc.yield_min``. ``figures``: one ``{row: value}`` per sample (row units),
    in ``seeds`` order. Yield per row beside it; failing samples named by seed. With
    ``n_planned``, a run of another sample count fails."""
    from .mc import yields
    if not rows:
        raise S.SpecError("the Monte Carlo yield needs at least one binding row")
    mc = spec.benches["mc"]
    y = yields(spec, rows, seeds, figures)
    passed, n, frac = y["all"]
    lim = float(mc["yield_min"])
    count_ok = n_planned is None or n == int(n_planned)
    per = ", ".join(f"{r} {v.passed}/{v.n}" for r, v in y["rows"].items())
    fail = "; ".join(f"seed {k}: {', '.join(v)}" for k, v in y["failing"].items())
    return Gate("mc_yield", bool(frac >= lim and count_ok),
                f"MC of the whole FDA, {mc['mos']} {float(mc['vdd']):.1f} V "
                f"{float(mc['temp']):g} C ({mc['variation']}), n={n}, seed {mc['seed']}: all "
                f"binding rows together {passed}/{n} = {100 * frac:.1f} % (min "
                f"{100 * lim:.0f} %); per row {per}"
                + (f"; failing {fail}" if fail else "; no sample fails")
                + ("" if count_ok else f"; {n_planned} samples planned"),
                {"yield": frac, "passed": passed, "n": n, "seeds": [int(s) for s in seeds],
                 "per_row": {r: {"passed": v.passed, "n": v.n, "yield": v.yield_}
                             for r, v in y["rows"].items()},
                 "failing": {str(k): v for k, v in y["failing"].items()}})


def mc_draw_gate(spec: S.Spec, pairs: list) -> Gate:
    """Every bench of a sample drew the same sample: per sample ``(seed, {"loop": [i_vdd A,
    v(outp) V, v(outn) V], "supply": [...], "vod": {bench: V}})``, the loop-gain bench's
    operating point against the supply bench's point at Vcm_in = VDD/2 (the same
    closed-loop circuit): supply current within ``benches.mc.same_draw_rel`` (fraction),
    each output within ``benches.mc.same_draw_v`` (V); and the closed-loop vod of every
    other bench in ``vod`` (PSRR, CMRR) against the supply bench's (``vod["supply"]``)
    within ``same_draw_v``. No sample fails."""
    mc = spec.benches["mc"]
    rel, tol_v = float(mc["same_draw_rel"]), float(mc["same_draw_v"])
    bad, worst_i, worst_v, benches = [], 0.0, 0.0, ["loop-gain", "supply"]
    for seed, d in pairs:
        a, b = [float(x) for x in d["loop"]], [float(x) for x in d["supply"]]
        di = abs(a[0] - b[0]) / abs(b[0]) if b[0] else math.inf
        dv = max(abs(a[1] - b[1]), abs(a[2] - b[2]))
        vod = dict(d.get("vod") or {})
        ref = vod.pop("supply", None)
        others = {k: abs(float(v) - float(ref)) for k, v in vod.items()} if ref is not None \
            else {k: math.inf for k in vod}
        benches += [k for k in others if k not in benches]
        if math.isnan(di) or any(math.isnan(x) for x in [dv] + list(others.values())):
            di = dv = math.inf
        dv = max([dv] + list(others.values()))
        worst_i, worst_v = max(worst_i, di), max(worst_v, dv)
        if di > rel or dv > tol_v:
            bad.append(f"seed {seed}: i_vdd {1e6 * a[0]:.4f} against {1e6 * b[0]:.4f} uA, "
                       f"outputs {a[1]:.5f}/{a[2]:.5f} against {b[1]:.5f}/{b[2]:.5f} V"
                       + "".join(f", vod of {k} off by {1e6 * v:.3g} uV"
                                 for k, v in others.items()))
    return Gate("mc_same_draw", bool(pairs) and not bad,
                f"each of {len(pairs)} samples drew alike in the {', '.join(benches)} benches "
                f"(operating point at Vcm_in = VDD/2): worst {100 * worst_i:.2g} % supply "
                f"current (limit {100 * rel:g} %), {1e6 * worst_v:.3g} uV output (limit "
                f"{1e6 * tol_v:g} uV)" + ("" if pairs else "; no sample ran")
                + (f"; differ at {'; '.join(bad[:3])}" if bad else ""),
                {"worst_rel": worst_i, "worst_v": worst_v, "bad": bad})


def mc_xcheck_gate(spec: S.Spec, chk: dict) -> Gate:
    """Independent checks of the Monte Carlo figures (``chk``, from
    :func:`lithe_tiler.mc.second_check`), each through :func:`crosscheck_gate` with the
    sign-off's tolerances (``benches.crosscheck``) unless said: on the sample nearest its
    limits (``label``), the probe's loop figures (``loop``) against both loops broken by
    L/C at the same points (``lc_dm``, ``lc_cm``): DC gain and CMFB gain (T(f0), dB),
    UGBW and CM crossover (rel), both phase margins (deg); its input offset at VDD/2
    (``offset`` V, closed loop) against the vid where the open-loop DC transfer crosses
    vod = 0 (``ol_offset`` V; nan: no crossing), within ``benches.mc.offset_tol`` V; every
    sample's supply current against its branch sum (``supply``: [(label, uA, uA)]); and
    the gm view's DC-difference gm_tot with the draw at zero against the gm bench's AC
    gm_tot of the input stage alone at the Monte Carlo point (``gm_rows``: [(vcm V,
    gm_ac S, gm_dc S)], :func:`lithe_tiler.gm.ac_dc_agree`, ``benches.gm.dc_check_tol``)."""
    from .gm import ac_dc_agree
    cfg, mc = spec.benches["crosscheck"], spec.benches["mc"]
    lab, lr, dm, cm = chk["label"], chk["loop"], chk["lc_dm"], chk["lc_cm"]
    subs = [
        crosscheck_gate("dc_gain", "DC gain", [(lab, lr.dm.t0, dm.t0)], "db",
                        float(cfg["dc_gain_db"])),
        crosscheck_gate("ugbw", "UGBW", [(lab, lr.dm.ugf, dm.ugf)], "rel", float(cfg["ugbw_rel"])),
        crosscheck_gate("pm_dm", "differential phase margin", [(lab, lr.dm.pm, dm.pm)], "deg",
                        float(cfg["pm_deg"])),
        crosscheck_gate("pm_cm", "CM phase margin", [(lab, lr.cm.pm, cm.pm)], "deg",
                        float(cfg["pm_deg"])),
        crosscheck_gate("ugf_cm", "CM crossover", [(lab, lr.cm.ugf, cm.ugf)], "rel",
                        float(cfg["ugbw_rel"])),
        crosscheck_gate("cmfb_gain", "CMFB gain", [(lab, lr.cm.t0, cm.t0)], "db",
                        float(cfg["cmfb_db"])),
        crosscheck_gate("supply", "supply current against the branch sum, every sample",
                        chk["supply"], "rel", float(cfg["supply_rel"])),
    ]
    off, ol_off, tol = float(chk["offset"]), float(chk["ol_offset"]), float(mc["offset_tol"])
    d_off = abs(off - ol_off)
    off_ok = math.isfinite(d_off) and d_off <= tol
    gm_rows = list(chk["gm_rows"])
    gm_tol = float(spec.benches["gm"]["dc_check_tol"])
    gm_ok, gm_worst = ac_dc_agree(gm_rows, gm_tol) if gm_rows else (False, math.inf)
    ok = all(g.ok for g in subs) and off_ok and gm_ok
    parts = []
    for g in subs:
        d = g.data
        parts.append(f"{g.name} {d['worst'] * (100 if d['kind'] == 'rel' else 1):.3g} "
                     f"{ {'db': 'dB', 'rel': '%', 'deg': 'deg'}[d['kind']] } (limit "
                     f"{d['tol'] * (100 if d['kind'] == 'rel' else 1):g})"
                     + ("" if g.ok else f" FAIL: {g.detail}"))
    parts.append(f"offset {1e6 * off:.2f} vs {1e6 * ol_off:.2f} uV (limit {1e6 * tol:g} uV)"
                 + ("" if math.isfinite(ol_off) else ": the open-loop transfer does not "
                    "cross vod = 0 within its sweep"))
    gm_off = [v for v, a, d in gm_rows if not (d > 0 and abs(a - d) / d <= gm_tol)]
    parts.append(f"gm with the draw at zero against the gm bench {100 * gm_worst:.3g} % at "
                 f"{len(gm_rows)} Vcm points (limit {100 * gm_tol:g} %)"
                 + (f" FAIL: off at Vcm {', '.join(f'{v:.2f} V' for v in gm_off[:3])}"
                    if gm_off else ""))
    return Gate("mc_second_methods", bool(ok),
                f"MC figures against second methods on {lab}; loop figures against both "
                f"loops broken by L/C at the probe points: " + "; ".join(parts),
                {"label": lab, "subs": {g.name: {"ok": g.ok, "detail": g.detail, **g.data}
                                        for g in subs},
                 "offset": {"ok": off_ok, "closed_V": off, "open_V": ol_off, "tol_V": tol},
                 "gm": {"ok": gm_ok, "worst": gm_worst, "tol": gm_tol,
                        "points": [[float(v), float(a), float(d)] for v, a, d in gm_rows]}})


def mc_lines(run: SignoffRun) -> list[str]:
    """INFO lines of the whole FDA's Monte Carlo (yield per row and of all rows, failing
    seeds, input offset over the input CM worst first, output CM error)."""
    from .mc import lines
    return lines(run.info.get("mc") or {})


def mc_command(kit: Kit, spec: S.Spec, design: Design, n: int | None, workers: int,
               log=print) -> bool:
    """``make mc``: ``n`` samples (default ``benches.mc.n_ci``) of the block's Monte Carlo
    -- the whole FDA's when the block of ``design`` plans it (:func:`plan`), else the input
    stage's gm -- in ``build/<cell>/mc_make``; prints its gates and lines; True when every
    gate passes."""
    from .mc import lines
    out = steps.cell_dir(design.cell) / "mc_make"
    nets = write_netlists(kit, design, out / "net")
    if "mc" in plan(spec, spec.block(design.cell), ("schematic",)).benches:
        gates, info, _, _ = mc_fda_step(kit, spec, design, nets, out, n, workers)
        for ln in lines(info):
            log(ln)
    else:
        stage = sub_design(design)
        net = nets["sp"] if stage is design else nets["subs"][stage.cell]
        gates = [mc_step(kit, spec, net, out / "gm", n, workers)[0]]
    for g in gates:
        log(f"{'PASS' if g.ok else 'FAIL'} {g.name}: {g.detail}")
    return all(g.ok for g in gates)


# ------------------------------------------------------------------ layout views
def drc_gate(kit: Kit, gds: Path, run_dir: Path) -> Gate:
    """The kit's KLayout DRC on ``gds`` (every table, antenna, no density): no violation."""
    from .signoff.drc import run_drc
    drc = run_drc(kit, gds, run_dir)
    return Gate("drc", drc.total == 0,
                f"KLayout DRC (all tables, antenna, no density): {drc.total} violations"
                + (f" {dict(list(drc.violations.items())[:5])}" if drc.total else ""),
                {"violations": dict(drc.violations)})


def lvs_gate(kit: Kit, gds: Path, cdl: Path, run_dir: Path, design: Design):
    """(Gate, LvsResult): the kit's KLayout LVS of ``gds`` (top cell ``design.cell``)
    against ``cdl``, passing only on its ``Netlists match`` line and when every ``.subckt``
    of the design's hierarchy (the cell and each sub-cell reachable through its instances)
    lists its ports in the order of that design's ``pins``
    (:func:`lithe_tiler.signoff.lvs.port_order_problems`; the deck matches a top cell's
    pins by name and would not see two of them swapped). The port check runs beside the
    deck: the detail gives both verdicts."""
    from .signoff.lvs import port_order_problems, run_lvs
    ports = port_order_problems(Path(cdl).read_text(), design)
    lvs = run_lvs(kit, gds, cdl, run_dir, design.cell)
    det = {k: list(v) for k, v in (lvs.details or {}).items()
           if k in ("nets", "devices", "devices_param", "pins", "pin_names") and v}
    more = "; ".join(f"{k} {', '.join(v[:4])}" for k, v in det.items())
    cells = [design.cell] + [d.cell for d in design.subcells()]
    head = (f"port order: {'; '.join(ports)}" if ports else
            f"port order of {', '.join(cells)} as the design's pins")
    return Gate("lvs", bool(lvs.match) and not ports, f"{head}; KLayout LVS: {lvs.verdict_line}"
                + (f" (mismatched {more})" if more else ""),
                {"mismatched": det, "ports": list(ports)}), lvs


def layout_check_gate(kit: Kit, gds: Path, design: Design) -> Gate:
    """Guard rings present and closed, every dummy drawn
    (:func:`lithe_tiler.signoff.layout_check.check_layout`)."""
    from .signoff.layout_check import check_layout
    chk = check_layout(kit, gds, design)
    return Gate("layout_check", not chk,
                "guard rings present and closed, every dummy drawn" if not chk else
                f"layout check: {'; '.join(chk)}", {"problems": list(chk)})


def pex_gate(res, design: Design, dummies=(), grid: float = 0.005, *,
             w_sum_tol: float) -> Gate:
    """An extracted netlist ``res`` (:func:`lithe_tiler.signoff.pex.extract`) that kept
    every device at its drawn size (each finger's L and W to half the layout ``grid``, um:
    the kit's ``grid`` rule in the sign-off; each group's summed W within ``w_sum_tol``, a
    fraction: the spec's ``benches.pex.w_sum_tol``) and a capacitance on every signal net
    (:func:`lithe_tiler.signoff.pex.check_pex`)."""
    from .signoff.pex import check_pex
    problems = check_pex(res, design, dummies, grid=grid, w_sum_tol=w_sum_tol)
    return Gate("pex", not problems,
                f"extraction: {len(res.devices)} devices at drawn size, C on every signal net"
                + (f"; {'; '.join(problems[:4])}" if problems else ""),
                {"problems": list(problems),
                 "net_caps_fF": {k: 1e15 * float(v) for k, v in res.net_caps.items()}})


def layout_steps(kit: Kit, spec: S.Spec, design: Design, workers: int
                 ) -> tuple[list, dict, object]:
    """Layout (its latch-up margin the spec's ``benches.layout.lu_margin``, um), DRC, LVS,
    layout check. Returns (gates, info, views)."""
    from .layout.cells import generate_layout
    out = steps.cell_dir(design.cell)
    t0 = time.time()
    views = generate_layout(kit, design, out, float(spec.bench("layout")["lu_margin"]))
    info = {"area_um2": float(views.area_um2), "t_layout_s": round(time.time() - t0, 1)}
    gates = [drc_gate(kit, views.gds_path, out / "drc")]
    g, lvs = lvs_gate(kit, views.gds_path, views.cdl_path, out / "lvs", design)
    gates.append(g)
    info["lvs_extracted"] = str(lvs.extracted) if lvs.extracted else None
    gates.append(layout_check_gate(kit, views.gds_path, design))
    return gates, info, views


def pex_kpex_gate(res, kpex: dict, design: Design, factor: float) -> Gate:
    """Magic's net capacitances (``res``, :func:`lithe_tiler.signoff.pex.extract`) against
    klayout-pex's 2.5D extraction of the same layout (``kpex``: net -> F,
    :func:`lithe_tiler.signoff.pex.kpex_caps`): every net of the design, and their sum,
    within ``factor`` either way (the spec's ``benches.pex.kpex_factor``;
    :func:`lithe_tiler.signoff.pex.crosscheck_kpex`). Data in fF."""
    from .signoff.pex import crosscheck_kpex, design_nets
    nets = design_nets(design)
    problems = crosscheck_kpex(res, kpex, nets, factor)
    mag = {n: res.net_caps.get(n, 0.0) for n in nets}
    kp = {n: kpex.get(n, 0.0) for n in nets}
    ratio = {n: mag[n] / kp[n] for n in nets if kp[n] > 0}
    total = sum(kp.values())
    rsum = sum(mag.values()) / total if total > 0 else float("nan")
    span = (f"Magic/kpex {min(ratio.values()):.2f}..{max(ratio.values()):.2f}, sum {rsum:.2f}"
            if ratio else "no net in common")
    return Gate("pex_kpex", not problems,
                f"klayout-pex 2.5D against Magic, {len(nets)} nets and their sum within a "
                f"factor {factor:g}: {span}" + (f"; {'; '.join(problems[:4])}" if problems else ""),
                {"problems": list(problems), "factor": float(factor),
                 "magic_fF": {n: 1e15 * v for n, v in mag.items()},
                 "kpex_fF": {n: 1e15 * v for n, v in kp.items()},
                 "ratio": {n: round(v, 4) for n, v in ratio.items()}})


def pex_step(kit: Kit, spec: S.Spec, design: Design, dummies, workers: int):
    """Magic's extraction of ``build/<cell>/`` (held by :func:`pex_gate`), then
    klayout-pex's of the same GDS in ``build/<cell>/kpex`` (held against it by
    :func:`pex_kpex_gate`; a kpex run that stops fails that gate, saying why). Returns
    ([pex gate, pex_kpex gate], PexResult); the kpex wall time (s) is the second gate's
    ``t_kpex_s``."""
    from .signoff.pex import PexError, design_nets, extract, kpex_caps
    cell = design.cell
    out = steps.cell_dir(cell)
    w_sum_tol = float(spec.bench("pex")["w_sum_tol"])
    res = extract(kit, cell, out, out / "pex", design=design, dummies=dummies,
                  w_sum_tol=w_sum_tol)
    gates = [pex_gate(res, design, dummies, grid=kit.rule("grid"), w_sum_tol=w_sum_tol)]
    factor = float(spec.bench("pex")["kpex_factor"])
    t0 = time.time()
    try:
        kp = kpex_caps(kit, out / f"{cell}.gds", out / f"{cell}.cdl", cell, out / "kpex",
                       substrate=design.supply["neg"], names=design_nets(design))
    except PexError as e:
        g = Gate("pex_kpex", False, f"klayout-pex cross-check did not run: {e}",
                 {"problems": [str(e)], "factor": factor})
    else:
        g = pex_kpex_gate(res, kp, design, factor)
    g.data["t_kpex_s"] = round(time.time() - t0, 1)
    gates.append(g)
    return gates, res


def lvs_view_step(kit: Kit, spec: S.Spec, design: Design, extracted: Path, sch_curves: list,
                  workers: int):
    """The same gm bench on KLayout's LVS-extracted netlist (devices only, fingers merged)
    at the post-layout points; its gm_tot must follow the schematic's within the spec's
    ``benches.gm.lvs_view_tol`` at every Vcm. KLayout merges each device's fingers into
    one wide finger, so the model's per-finger width effects differ a little (about 2 %
    at ss, -40 C); a device lost or on the wrong net differs far more."""
    from .signoff.lvsnet import write_view
    models = {d.model for d in design.devices.values()}
    net = write_view(extracted, steps.cell_dir(design.cell) / "lvs_view" / f"{design.cell}.lvs.sp", models)
    ms, gates, cfgs, res = gm_step(kit, spec, net, "lvs", spec.points("postlayout"),
                                   steps.cell_dir(design.cell) / "gm_lvs", workers)
    return lvs_view_gate(spec, sch_curves, res), gates, ms, cfgs, res


def lvs_view_gate(spec: S.Spec, sch_curves: list, results: list) -> Gate:
    """gm_tot of the LVS-extracted view (``results``, GmResult) within
    ``benches.gm.lvs_view_tol`` of the schematic's curve (``gm_curves`` dicts) at every
    Vcm of every point (:func:`lvs_view_deviation`); a point without a schematic curve
    fails."""
    tol = float(spec.benches["gm"]["lvs_view_tol"])
    worst, where, missing = 0.0, "", []
    for r in results:
        lab = S.point_label({"mos": r.corner, "vdd": r.vdd, "temp": r.temp})
        c = next((c for c in sch_curves if c["view"] == "schematic" and c["mos"] == r.corner
                  and round(c["vdd"], 3) == round(r.vdd, 3)
                  and round(c["temp"], 1) == round(r.temp, 1)), None)
        if c is None:
            missing.append(lab)
            continue
        dev = lvs_view_deviation(c["gm_uS"], [1e6 * float(x) for x in r.gm_tot])
        if dev > worst:
            worst, where = dev, lab
    ok = bool(results) and not missing and worst <= tol
    return Gate("lvs_view_gm", ok, f"gm_tot of the LVS-extracted netlist within "
                f"{100 * worst:.2f} % of the schematic at every Vcm ({where}; limit "
                f"{100 * tol:.0f} %)" + (f"; no schematic curve at {missing}" if missing else "")
                + ("" if results else "; no point ran"), {"worst": worst})


def lvs_view_deviation(sch_uS, lvs_uS) -> float:
    """Largest |lvs - sch| / sch over a gm_tot curve (fraction)."""
    if len(sch_uS) != len(lvs_uS) or not len(sch_uS):
        raise ValueError("gm curves of different length")
    return max(abs(b - a) / abs(a) for a, b in zip(sch_uS, lvs_uS))


def analysis_gate(kit: Kit, spec: S.Spec, curves: list[dict], design: Design,
                  workers: int = 2, model: list | None = None) -> Gate:
    """The proof of the hand analysis (milestone r1): the input stage's analysis
    (:mod:`lithe_tiler.analysis`) against the gm bench's schematic ``curves``
    (``gm_curves`` dicts) at every point they hold, judged by :func:`proof_gate`. Builds
    the characterisation tables first if they are missing. ``model``: the analysis of
    ``design`` at the gm bench's step already made at some points (StageCurves; each
    point's stands alone): those points are taken from it, only the others analysed."""
    import types
    from . import analysis as A
    from .charz import characterise
    sims = [types.SimpleNamespace(
        mos=c["mos"], vdd=float(c["vdd"]), temp=float(c["temp"]),
        vcm=[float(v) for v in c["vcm"]], gm_n=[1e-6 * float(v) for v in c["gm_n_uS"]],
        gm_p=[1e-6 * float(v) for v in c["gm_p_uS"]], i_n=[1e-6 * float(v) for v in c["i_n_uA"]],
        i_p=[1e-6 * float(v) for v in c["i_p_uA"]]) for c in curves if c["view"] == "schematic"]
    points = [{"mos": c.mos, "vdd": c.vdd, "temp": c.temp} for c in sims]
    have = {A.curve_label(c): c for c in model or ()}
    todo = [p for p in points if A.curve_label(types.SimpleNamespace(**p)) not in have]
    if todo:
        characterise(kit, corners=sorted({p["mos"] for p in todo}),
                     temps=sorted({p["temp"] for p in todo}), workers=workers,
                     cfg=spec.bench("charz"))
        have.update({A.curve_label(c): c for c in A.gm_regions(
            kit, todo, design=design, step=float(spec.benches["gm"]["vcm_step"]))})
    model = [have[A.curve_label(types.SimpleNamespace(**p))] for p in points]
    return proof_gate(spec, model, sims)


def proof_gate(spec: S.Spec, model: list, sims: list) -> Gate:
    """The verdict of the analysis proof: ``model`` curves (the analysis) against ``sims``
    (the gm bench), with the spec's tolerances (``benches.analysis``, a missing block is an
    error) through :func:`lithe_tiler.analysis.prove`. No simulated curve fails it."""
    from . import analysis as A
    if "analysis" not in spec.benches:
        raise S.SpecError("the spec has no benches.analysis block (the proof's tolerances)")
    cfg = {k: float(spec.benches["analysis"][k])
           for k in ("gm_tol", "boundary_tol", "pair_frac", "boundary_lo", "boundary_hi")}
    name = "analysis_proof"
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
    ran = dict(cfg, model=pr.model, points=points, step=step)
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




# ------------------------------------------------------------------ the whole amplifier
def loop_second_methods(kit: Kit, spec: S.Spec, design: Design, netlist: Path, probe: tuple,
                        results: list, run_root: Path, workers: int) -> dict:
    """The second methods of the loop rows at their check points (:func:`check_points`,
    plus the worst points of each loop's own phase margin):
    ``{"ol": {label: DC gain V/V}, "lc": {label: LoopFigures of the differential loop},
    "lccm": {label: LoopFigures of the CM loop}, "cm": {label: T_cm(0)},
    "points": {row: [points]}}``."""
    from . import amp as A
    from . import sim
    cfg, lg = spec.benches["crosscheck"], spec.benches["loop_gain"]
    ms = loop_measurements(results, "schematic")
    pm_dm = [S.Measurement("phase_margin", r.dm.pm if not math.isnan(r.dm.pm) else -math.inf,
                           dict(r.point)) for r in results]
    pm_cm = [S.Measurement("phase_margin", r.cm.pm if not math.isnan(r.cm.pm) else -math.inf,
                           dict(r.point)) for r in results]
    pts = check_points(spec, ms, LOOP_ROWS)
    pts["pm_dm"] = check_points(spec, pm_dm, ["phase_margin"])["phase_margin"]
    pts["pm_cm"] = check_points(spec, pm_cm, ["phase_margin"])["phase_margin"]
    want = {"ol": pts["dc_gain"], "lc": pts["ugbw"] + pts["phase_margin"] + pts["pm_dm"],
            "lccm": pts["phase_margin"] + pts["pm_cm"], "cm": pts["cmfb_gain"]}
    runs, keys = [], []
    for kind, plist in want.items():
        seen = set()
        for p in plist:
            lab = S.point_label(p)
            if lab in seen:
                continue
            seen.add(lab)
            d = Path(run_root) / kind / A._pname(p)
            if kind == "ol":
                runs.append(A.dc_gain_ol_run(kit, netlist, design.cell, p, d, design.operating, cfg))
            elif kind == "lc":
                runs.append(A.loop_lc_run(kit, netlist, design.cell, p, d, design.operating, lg, cfg))
            else:
                # the CM loop broken by L/C at the sense pins, from the probe's first
                # frequency: its phase margin and crossover (lccm), and its |T| there, the
                # CMFB gain (cm), by another circuit; one deck for both (the run cache
                # runs it once where a point checks both)
                runs.append(A.loop_lc_cm_run(kit, probe[0], probe[1], p, d, design.operating,
                                             lg, dict(cfg, lc_fstart=float(lg["fstart"]))))
            keys.append((kind, lab))
    sim.run_many(kit, runs, workers)
    out: dict = {"ol": {}, "lc": {}, "lccm": {}, "cm": {}, "points": pts}
    for (kind, lab), run in zip(keys, runs):
        if kind == "ol":
            out["ol"][lab] = A.read_dc_gain_ol(run, float(cfg["ol_window"]))
        elif kind == "lc":
            out["lc"][lab] = A.read_loop_lc(run)
        elif kind == "lccm":
            out["lccm"][lab] = A.read_loop_lc(run, "lccm_ac.dat")
        else:
            out["cm"][lab] = A.read_loop_lc(run, "lccm_ac.dat").t0
    return out


def loop_gates(spec: S.Spec, results: list, second: dict) -> list:
    """The loop rows against their second methods (the verdict the sign-off takes; the
    planted faults go through it): DC gain (probe T_dm(0) against the open-loop DC
    slope, dB), UGBW and differential phase margin (probe against the L/C break at the
    feedback), the CM loop's phase margin and crossover (probe against the L/C break at
    the CMFB sense pins), CMFB gain (probe T_cm(0) against the L/C break at the sense pins
    at the probe's first frequency, dB).
    A check point whose probe result or second method is missing fails its gate."""
    cfg = spec.benches["crosscheck"]
    by = {S.point_label(r.point): r for r in results}
    pts = second["points"]

    def pairs(rows, first, kind):
        out, seen = [], set()
        for row in rows:
            for p in pts[row]:
                lab = S.point_label(p)
                if lab in seen:
                    continue
                seen.add(lab)
                if lab not in by or lab not in second[kind]:    # a check point not run
                    out.append((lab, math.nan, math.nan))
                    continue
                out.append((lab,) + first(by[lab], second[kind][lab]))
        return out

    return [
        crosscheck_gate("xcheck_dc_gain", "DC gain: probe T_dm(0) against the open-loop DC "
                        "transfer", pairs(["dc_gain"], lambda r, s: (r.dm.t0, s), "ol"),
                        "db", float(cfg["dc_gain_db"])),
        crosscheck_gate("xcheck_ugbw", "UGBW: probe against the L/C loop break",
                        pairs(["ugbw"], lambda r, s: (r.dm.ugf, s.ugf), "lc"),
                        "rel", float(cfg["ugbw_rel"])),
        crosscheck_gate("xcheck_pm_dm", "differential phase margin: probe against the L/C "
                        "loop break", pairs(["ugbw", "phase_margin", "pm_dm"],
                                            lambda r, s: (r.dm.pm, s.pm), "lc"),
                        "deg", float(cfg["pm_deg"])),
        crosscheck_gate("xcheck_pm_cm", "CM loop phase margin: probe against the L/C break at "
                        "the CMFB sense pins", pairs(["phase_margin", "pm_cm"],
                                                     lambda r, s: (r.cm.pm, s.pm), "lccm"),
                        "deg", float(cfg["pm_deg"])),
        crosscheck_gate("xcheck_ugf_cm", "CM loop crossover: probe against the L/C break at "
                        "the CMFB sense pins", pairs(["phase_margin", "pm_cm"],
                                                     lambda r, s: (r.cm.ugf, s.ugf), "lccm"),
                        "rel", float(cfg["ugbw_rel"])),
        crosscheck_gate("xcheck_cmfb_gain", "CMFB gain: probe T_cm(0) against the L/C break "
                        "at the CMFB sense pins at the same frequency",
                        pairs(["cmfb_gain"], lambda r, s: (r.cm.t0, s), "cm"),
                        "db", float(cfg["cmfb_db"])),
    ]


def supply_step(kit: Kit, spec: S.Spec, design: Design, netlist: Path, view: str,
                points: list[dict], run_root: Path, workers: int):
    """The supply bench at ``points``: (measurements of supply_current in uA, the largest
    over the input common mode; results; configs)."""
    from . import amp as A
    res = A.run_supply(kit, design, netlist, points, run_root, spec.benches["supply"], workers)
    ms = [S.Measurement("supply_current", 1e6 * float(r.i_vdd.max()), dict(r.point), view)
          for r in res]
    return ms, res, [dict(r.config, view=view) for r in res]


def supply_gate(spec: S.Spec, results: list, measurements: list) -> Gate:
    """The supply current against the sum of the branch currents leaving vdd, at the
    nominal point and the row's worst point, each at its worst input common mode. A check
    point without a result fails."""
    pts = check_points(spec, measurements, ["supply_current"])["supply_current"]
    by = {S.point_label(r.point): r for r in results}
    pairs = []
    for p in pts:
        r = by.get(S.point_label(p))
        if r is None:                                  # a check point without a result
            pairs.append((S.point_label(p), math.nan, math.nan))
            continue
        pairs.append((S.point_label(p) + f" Vcm {r.vcm_in[r.worst]:.2f} V",
                      1e6 * float(r.i_vdd[r.worst]), 1e6 * float(r.branches[r.worst])))
    return crosscheck_gate("xcheck_supply", "supply current against the sum of the branch "
                           "currents leaving vdd", pairs, "rel",
                           float(spec.benches["crosscheck"]["supply_rel"]))


# ------------------------------------------------------------------ the plan
@dataclass
class Ctx:
    """One sign-off in progress."""
    kit: Kit
    spec: S.Spec
    design: Design
    block: S.Block
    nets: dict
    workers: int
    run: SignoffRun
    log: object
    mc_n: int | None = None
    layout: dict = field(default_factory=dict)


def gm_points(spec: S.Spec, views) -> list[dict]:
    """The points of the gm bench in the schematic view: the gm row's, and, when ``views``
    holds a layout view (``lvs``, ``extracted``), each post-layout point not among them (the
    layout views are held against the schematic there: ``lvs_view_gm``, the pre/post
    lines), as the full corner set gives it, with its RES/CAP corners. In the full form
    the row's points hold every post-layout point already; in the short form they add to
    its points (a row measured at more points than its set names is judged on them all)."""
    pts = spec.view_points(spec.rows["gm_variation"], "schematic")
    if not {"lvs", "extracted"} & set(views):
        return pts
    have = {S._key(p) for p in pts}
    full = {S._key(p): p for p in spec.points(S.FULL_SET)}
    out = list(pts)
    for p in spec.points("postlayout"):
        if S._key(p) in have:
            continue
        if S._key(p) not in full:
            raise S.SpecError(f"post-layout point {S.point_label(p)} is not a point of corner "
                              f"set {S.FULL_SET}")
        have.add(S._key(p))
        out.append(full[S._key(p)])
    return out


def bench_gm(ctx: Ctx, views: list) -> None:
    """gm_tot of the input stage (the sub-cell with the gm pins) in each view; the
    schematic at :func:`gm_points`."""
    spec, run, kit = ctx.spec, ctx.run, ctx.kit
    stage = sub_design(ctx.design)
    net = ctx.nets["sp"] if stage is ctx.design else ctx.nets["subs"][stage.cell]
    out = steps.cell_dir(ctx.design.cell)
    row = spec.rows["gm_variation"]
    if "schematic" in views:
        ms, gates, cfgs, res = gm_step(kit, spec, net, "schematic", gm_points(spec, views),
                                       out / "gm_sch", ctx.workers)
        run.info["curves"] = gm_curves(res, "schematic")
        run.measurements += ms
        run.gates += gates
        run.config.setdefault("gm", []).extend(cfgs)
        ctx.log(f"[{run.cell}] gm over {len(ms)} PVT points (schematic, {stage.cell})")
        g = analysis_gate(kit, spec, run.info["curves"], stage, workers=ctx.workers)
        run.gates.append(g)
        ctx.log(f"[{run.cell}] {g.detail}")
        run.gates.append(crosscheck_step(kit, spec, net, out / "gm_dc"))
        gate, mc = mc_step(kit, spec, net, out / "mc", ctx.mc_n, ctx.workers)
        run.gates.append(gate)
        run.config["mc"] = dict(mc.config, n=int(mc.n), seed=int(mc.seed))
        ctx.log(f"[{run.cell}] {gate.detail}")
        save(run)
    if "lvs" in views:
        ext = ctx.layout.get("lvs_extracted")
        if ext:
            g, gates, ms, cfgs, res = lvs_view_step(kit, spec, stage, Path(ext),
                                                    run.info.get("curves", []), ctx.workers)
            run.gates += [g] + gates
            run.measurements += ms
            run.config.setdefault("gm", []).extend(cfgs)
            run.info.setdefault("curves", []).extend(gm_curves(res, "lvs"))
            ctx.log(f"[{run.cell}] {g.detail}")
    if "extracted" in views and ctx.layout.get("pex_netlist"):
        ms, gates, cfgs, res = gm_step(kit, spec, Path(ctx.layout["pex_netlist"]), "extracted",
                                       spec.view_points(row, "extracted"), out / "gm_pex",
                                       ctx.workers)
        run.info.setdefault("curves", []).extend(gm_curves(res, "extracted"))
        run.measurements += ms
        run.gates += gates
        run.config.setdefault("gm", []).extend(cfgs)


def bench_loop_gain(ctx: Ctx, views: list) -> None:
    """Loop gain of the whole amplifier (schematic), and its rows' second methods."""
    spec, run, kit, design = ctx.spec, ctx.run, ctx.kit, ctx.design
    out = steps.cell_dir(design.cell) / "loop_gain"
    pts = union_points(spec, [r for r in LOOP_ROWS if r in ctx.block.rows], "schematic")
    ms, res, cfgs, probe = loop_gain_step(kit, spec, design, ctx.nets["sp"], "schematic", pts,
                                          out / "probe", ctx.workers)
    keep = set(ctx.block.rows)
    run.measurements += [m for m in ms if m.row in keep]
    run.config["loop_gain"] = cfgs
    run.info["loops"] = loop_info(res)
    ctx.log(f"[{run.cell}] loop gain at {len(res)} PVT points")
    save(run)
    second = loop_second_methods(kit, spec, design, ctx.nets["sp"], probe, res,
                                 out / "second", ctx.workers)
    run.config["crosscheck"] = {k: [S.point_label(p) for p in v]
                                for k, v in second["points"].items()}
    for g in loop_gates(spec, res, second):
        run.gates.append(g)
        ctx.log(f"[{run.cell}] {g.detail}")


def bench_supply(ctx: Ctx, views: list) -> None:
    """Supply current of the whole amplifier (schematic) and its branch sum."""
    spec, run = ctx.spec, ctx.run
    pts = union_points(spec, ["supply_current"], "schematic")
    ms, res, cfgs = supply_step(ctx.kit, spec, ctx.design, ctx.nets["sp"], "schematic", pts,
                                steps.cell_dir(ctx.design.cell) / "supply", ctx.workers)
    run.measurements += ms
    run.config["supply"] = cfgs
    w = steps.worst_of(res, "max", key=lambda r: float(r.i_vdd.max()))
    run.info["supply_budget"] = {"point": S.point_label(w.point),
                                 "vcm_in": float(w.vcm_in[w.worst]),
                                 "i_vdd_uA": 1e6 * float(w.i_vdd[w.worst]),
                                 "branches_uA": {k: round(1e6 * v, 4)
                                                 for k, v in w.by_device.items()}}
    g = supply_gate(spec, res, ms)
    run.gates.append(g)
    ctx.log(f"[{run.cell}] {g.detail}")


def bench_layout(ctx: Ctx, views: list) -> None:
    """The area of the drawn block (the layout view)."""
    if "area_um2" in ctx.layout:
        ctx.run.measurements.append(S.Measurement("area", float(ctx.layout["area_um2"]), {},
                                                  "layout"))


def bench_mc(ctx: Ctx, views: list) -> None:
    """Monte Carlo of the whole amplifier (schematic): every binding row on each sample,
    its yield gate and checks (:func:`mc_fda_step`), in ``build/<cell>/mc_fda``."""
    gates, info, cfg, _ = mc_fda_step(ctx.kit, ctx.spec, ctx.design, ctx.nets,
                                      steps.cell_dir(ctx.design.cell) / "mc_fda", ctx.mc_n, ctx.workers)
    ctx.run.gates += gates
    ctx.run.info["mc"] = info
    ctx.run.config["mc_fda"] = cfg
    for g in gates:
        ctx.log(f"[{ctx.run.cell}] {g.detail}")


#: bench name -> (function, the views it runs on, {view: the gates it brings})
BENCHES = {
    "gm": (bench_gm, ("schematic", "lvs", "extracted"),
           {"schematic": ("one_pair_schematic", "analysis_proof", "gm_ac_vs_dc",
                          "mc_yield_gm_variation"),
            "lvs": ("lvs_view_gm", "one_pair_lvs"), "extracted": ("one_pair_extracted",)}),
    "loop_gain": (bench_loop_gain, ("schematic",),
                  {"schematic": ("xcheck_dc_gain", "xcheck_ugbw", "xcheck_pm_dm",
                                 "xcheck_pm_cm", "xcheck_ugf_cm", "xcheck_cmfb_gain")}),
    "supply": (bench_supply, ("schematic",), {"schematic": ("xcheck_supply",)}),
    "layout": (bench_layout, ("layout",), {}),
    # planned by the whole-amplifier rows (MC_BENCHES), not named by a row
    "mc": (bench_mc, ("schematic",), {"schematic": MC_GATES}),
    # the small-signal stretch rows (lithe_tiler/smallsig.py)
    "noise": (smallsig.bench_noise, ("schematic",), {"schematic": smallsig.GATES["noise"]}),
    "psrr": (smallsig.bench_psrr, ("schematic",), {"schematic": smallsig.GATES["psrr"]}),
    "cmrr": (smallsig.bench_cmrr, ("schematic",), {"schematic": smallsig.GATES["cmrr"]}),
    # the large-signal benches (lithe_tiler/large.py): the slew row's, and two no row
    # names (EXTRA_BENCHES): output swing, the balanced-amplifier paper's unit
    "slew": (large.bench_slew, ("schematic",), {"schematic": large.GATES["slew"]}),
    "swing": (large.bench_swing, ("schematic",), {"schematic": large.GATES["swing"]}),
    "balanced": (large.bench_balanced, ("schematic",), {"schematic": large.GATES["balanced"]}),
    # the CM loop under signal (lithe_tiler/cmloop.py): output CM error over the input CM,
    # the unity-gain loop (swing, CM movement, one CM state), THD
    "icm": (cmloop.bench_icm, ("schematic",), {"schematic": cmloop.GATES["icm"]}),
    "follow": (cmloop.bench_follow, ("schematic",), {"schematic": cmloop.GATES["follow"]}),
    "thd": (cmloop.bench_thd, ("schematic",), {"schematic": cmloop.GATES["thd"]}),
    # the loop gains in the balanced unit (no row: planned with the balanced bench, at its
    # points): the CM return ratio gated, the differential loop's margin printed
    "balanced_lg": (cmloop.bench_balanced_lg, ("schematic",),
                    {"schematic": cmloop.GATES["balanced_lg"]}),
}
#: benches no row names, planned (on the views they run on of those of the bench they are
#: listed under) whenever that bench is planned: the output swing and the
#: balanced-amplifier paper's unit run with the slew row's bench, the loop gains in that
#: unit with the unit's bench (listed after the bench that plans it)
EXTRA_BENCHES = {"slew": ("swing", "balanced"), "balanced": ("balanced_lg",)}
LAYOUT_GATES = ("drc", "lvs", "layout_check", "pex", "pex_kpex")


@dataclass
class Plan:
    """What a sign-off of one block runs: ``benches`` {bench: [views]} in run order,
    ``rows`` [(row, view)] it must measure, ``gates`` it must hold, ``layout`` (whether
    the layout views are built) and ``no_bench`` (stretch rows whose bench does not exist
    yet: printed as not measured)."""
    block: S.Block
    benches: dict
    rows: list
    gates: list
    layout: bool
    no_bench: list


def plan(spec: S.Spec, block: S.Block, views=None) -> Plan:
    """The benches the block's rows name, each on the views of its rows that the block has
    (``views`` narrows them further, e.g. to the schematic); a binding row whose bench does
    not exist is an error."""
    have = [v for v in block.views if views is None or v in views]
    benches: dict = {}
    rows, no_bench = [], []
    for rid in block.rows:
        row = spec.rows[rid]
        vs = [v for v in row.views if v in have]
        if not vs:
            continue
        if row.bench not in BENCHES:
            if row.binding:
                raise S.SpecError(f"row {rid} names bench {row.bench!r}, which does not exist "
                                  f"(benches: {', '.join(BENCHES)})")
            no_bench.append(rid)
            continue
        ok = [v for v in vs if v in BENCHES[row.bench][1]]
        if len(ok) != len(vs):
            raise S.SpecError(f"row {rid}: bench {row.bench} does not run on views "
                              f"{[v for v in vs if v not in ok]}")
        cur = benches.setdefault(row.bench, [])
        cur += [v for v in ok if v not in cur]
        rows += [(rid, v) for v in ok]
    if any(spec.rows[r].binding and spec.rows[r].bench in MC_BENCHES and v == "schematic"
           for r, v in rows):
        benches["mc"] = ["schematic"]          # the whole amplifier's Monte Carlo
    for b, extra in EXTRA_BENCHES.items():     # benches no row names, planned with b
        for x in extra if b in benches else ():
            benches.setdefault(x, [v for v in benches[b] if v in BENCHES[x][1]])
    layout = any(v in LAYOUT_VIEWS for vs in benches.values() for v in vs)
    gates = ["dummy_bias"] + (list(LAYOUT_GATES) if layout else [])
    for b, vs in benches.items():
        for v in ("schematic", "lvs", "extracted", "layout"):
            if v in vs:
                gates += list(BENCHES[b][2].get(v, ()))
    order = {"layout": 0, "gm": 1, "loop_gain": 2, "supply": 3, "mc": 4, "noise": 5,
             "psrr": 6, "cmrr": 7, "slew": 8, "swing": 9, "balanced": 10, "balanced_lg": 11,
             "icm": 12, "follow": 13, "thd": 14}
    benches = dict(sorted(benches.items(), key=lambda kv: order.get(kv[0], 9)))
    return Plan(block=block, benches=benches, rows=rows, gates=gates, layout=layout,
                no_bench=no_bench)


def planned_gates(spec: S.Spec, cell: str, with_layout: bool = True) -> list[str]:
    """The gates a sign-off of ``cell`` must hold (recorded when it starts, so that a run
    that stopped half way shows what it never reached)."""
    return plan(spec, spec.block(cell), None if with_layout else ("schematic",)).gates


def _now() -> str:
    return datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")


#: the forms of a sign-off: ``full`` holds every row at every point of its corner set
#: (``make signoff``, the committed record); ``short`` (CI, ``make ci-signoff``) holds the
#: rows of the full corner set at the short form's points instead (:meth:`Spec.short`)
FORMS = ("full", "short")


def spec_of(spec: S.Spec, run: SignoffRun | None) -> S.Spec:
    """The specification ``run`` is judged on: ``spec.short()`` for a run of the short
    form (``run.info["form"]``), ``spec`` itself for a full run (or no run)."""
    return spec.short() if run is not None and run.info.get("form") == "short" else spec


def signoff(kit: Kit, spec: S.Spec, cell: str | None = None, workers: int = 2,
            with_layout: bool = True, mc_n: int | None = None, log=print,
            design: Design | None = None, form: str = "full") -> SignoffRun:
    """Sign off ``cell`` (default: the spec's default block) as its spec entry plans it;
    save and return the SignoffRun. ``with_layout=False`` keeps to the schematic view.
    ``form`` (:data:`FORMS`): ``full``, every point of each row's corner set, or
    ``short``, the run held to :meth:`lithe_tiler.spec.Spec.short` (recorded in
    ``run.info["form"]``; the Monte Carlo and every gate run as in the full form)."""
    if form not in FORMS:
        raise ValueError(f"sign-off form {form!r} (known: {', '.join(FORMS)})")
    spec = spec.short() if form == "short" else spec
    cell = cell or spec.default_block
    block = spec.block(cell)
    design = design or load_design(kit, cell)
    p = plan(spec, block, None if with_layout else ("schematic",))
    run = SignoffRun(cell=cell)
    run.info.update(gates_planned=list(p.gates), rows_planned=[list(x) for x in p.rows],
                    views=sorted({v for vs in p.benches.values() for v in vs},
                                 key=S.VIEWS.index),
                    benches={b: list(v) for b, v in p.benches.items()},
                    no_bench=list(p.no_bench), started=_now(), inputs=inputs_of(design, spec),
                    form=form)
    t0 = time.time()
    nets = write_netlists(kit, design)
    log(f"[{cell}] netlists: {nets['sp'].name}, {nets['cdl'].name}")
    run.gates.append(dummy_gate(nets["placements"]))
    save(run)
    ctx = Ctx(kit, spec, design, block, nets, workers, run, log, mc_n)
    if p.layout:
        gates, info, views = layout_steps(kit, spec, design, workers)
        run.gates += gates
        run.info.update(info)
        ctx.layout.update(info)
        log(f"[{cell}] layout {info['area_um2']:.0f} um2; " + "; ".join(g.detail for g in gates))
        pgates, pex = pex_step(kit, spec, design, nets["placement"].dummies, workers)
        run.gates += pgates
        ctx.layout["pex_netlist"] = str(pex.netlist_path)
        log(f"[{cell}] " + "; ".join(g.detail for g in pgates))
        save(run)
    for bench, views in p.benches.items():
        BENCHES[bench][0](ctx, views)
        save(run)
    run.info["t_total_s"] = round(time.time() - t0, 1)
    run.info["finished"] = _now()
    save(run)
    return run


# ------------------------------------------------------------------ the committed record
def record_path(cell: str) -> Path:
    """``reports/signoff_<cell>.json``: the record of the block's last full sign-off."""
    return steps.ROOT / "reports" / f"signoff_{cell}.json"


def write_record(run: SignoffRun, path: Path | None = None) -> Path:
    """Write the small record of a full sign-off (``make signoff``), committed beside the
    reports: when it ran, the sha256 of what it judged (spec, design files, netlist,
    benches), per row, view and point its figure (row units; null for a missing one), and
    per gate its verdict and the first line of its detail. Nothing else from ``build/``."""
    path = Path(path) if path is not None else record_path(run.cell)
    rec = {"cell": run.cell, "started": run.info.get("started"),
           "finished": run.info.get("finished"), "inputs": run.info.get("inputs", {}),
           "measurements": [{"row": m.row, "view": m.view, "point": m.point,
                             "value": None if S.missing(m.value) else float(m.value)}
                            for m in run.measurements],
           "gates": [{"name": g.name, "ok": bool(g.ok), "detail": g.detail[:300]}
                     for g in run.gates]}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rec, indent=0, sort_keys=True) + "\n")
    return path


def load_record(cell: str, path: Path | None = None) -> SignoffRun | None:
    """The committed record of ``cell``'s last full sign-off as a SignoffRun (figures and
    gate verdicts; ``info["record"]`` names the file), or None when there is none.
    RunFileError on a file that is not such a record."""
    path = Path(path) if path is not None else record_path(cell)
    if not path.exists():
        return None
    try:
        d = json.loads(path.read_text())
        run = SignoffRun(cell=d["cell"], measurements=[
            S.Measurement(m["row"], math.nan if m["value"] is None else float(m["value"]),
                          dict(m["point"]), m["view"]) for m in d["measurements"]],
            gates=[Gate(g["name"], bool(g["ok"]), g["detail"]) for g in d["gates"]])
        run.info.update(inputs=d["inputs"], started=d["started"], finished=d["finished"],
                        record=_rel(path))
    except (ValueError, KeyError, TypeError) as e:
        raise RunFileError(f"{_rel(path)} is not a sign-off record ({e})") from None
    if run.cell != cell:
        raise RunFileError(f"{_rel(path)} records {run.cell}, not {cell}")
    return run


# ------------------------------------------------------------------ verdicts
def block_of(spec: S.Spec, run: SignoffRun | None, cell: str | None = None) -> S.Block | None:
    """The block a run (or ``cell``) is judged as; None when the spec has no such block."""
    name = run.cell if run is not None else cell
    return spec.blocks.get(name) if name else None


def verdicts(spec: S.Spec, run: SignoffRun | None, cell: str | None = None) -> list[S.Verdict]:
    """The block's rows held in the views the block has (every row when the spec has no
    block of that name), on the specification the run's form is judged on
    (:func:`spec_of`: a short run at the short form's points)."""
    return S.check(spec_of(spec, run), run.measurements if run else [],
                   block_of(spec, run, cell))


def failures(spec: S.Spec, run: SignoffRun | None, cell: str | None = None) -> list[str]:
    """Everything that fails the run: a binding row whose figure misses its limit or that
    lacks points in a view the block has (a missing or NaN figure counts as missing its
    limit), failing gates, and planned gates and rows that did not run. Stretch rows and
    views not built yet fail nothing (they stand in the UNMET list)."""
    out = []
    vs = verdicts(spec, run, cell)
    out += [f"row {v.row.id} fails at {', '.join(v.failing[:3])}" for v in vs if v.status == "fail"]
    out += [f"row {v.row.id} unmet: " + ("not measured" if not v.n else
                                          f"{len(v.missing)} points missing ({', '.join(v.missing[:3])})")
            for v in vs if v.status == "unmet"]
    if run:
        out += [f"gate {g.name}: {g.detail}" for g in run.gates if not g.ok]
        ran = {g.name for g in run.gates}
        out += [f"gate {name} did not run" for name in run.info.get("gates_planned", [])
                if name not in ran]
        have = {(m.row, m.view) for m in run.measurements}
        out += [f"row {r} did not run in view {v}" for r, v in run.info.get("rows_planned", [])
                if (r, v) not in have]
    return out


def judged_blocks(kit: Kit | None, spec: S.Spec, runs: dict | None = None) -> dict:
    """{block: (verdicts, why, source)} for the UNMET list
    (:func:`lithe_tiler.spec.unmet_lines`): each block's rows judged on its last sign-off
    run (``runs`` gives some blocks' runs directly), or, when it has none or (with ``kit``)
    that run judged other files than today's, on the committed record of its last full
    sign-off (:func:`load_record`) if that judged today's files; verdicts None, with
    ``why``, when neither serves. ``source`` names what the figures come from, and for a
    run its form (:func:`form_text`: a short run is judged at the short form's points and
    says so). A run file that cannot be read stops with RunFileError (bad input), as
    everywhere."""
    out = {}
    for name in spec.blocks:
        run = (runs or {}).get(name) or load_run(name)
        old = stale(kit, spec, run) if (run is not None and kit is not None) else []
        if run is None or old:
            rec = load_record(name)
            if rec is not None and (kit is None or not stale(kit, spec, rec)):
                out[name] = (verdicts(spec, rec, name), "", f"the committed record "
                             f"{rec.info['record']} (full sign-off, {rec.info.get('started')})")
                continue
        if run is None:
            out[name] = (None, "no sign-off run of this block yet, and no current record", "")
            continue
        if old:
            out[name] = (None, "its last run judged other files than today's ("
                         + "; ".join(old[:2]) + ")", "")
            continue
        out[name] = (verdicts(spec, run, name), "", f"{_rel(results_path(name))} "
                     f"({run.info.get('started')}, {form_text(run)})")
    return out


def unmet_list(kit: Kit | None, spec: S.Spec, runs: dict | None = None) -> list:
    """The one UNMET list (:class:`lithe_tiler.spec.UnmetLine`): every item of the
    requirement not built, every row with no figure, every row that misses, over every
    block's last run (:func:`judged_blocks`)."""
    return S.unmet_lines(spec, judged_blocks(kit, spec, runs))


# ------------------------------------------------------------------ the record, held by CI
def record_pairs(record: SignoffRun, run: SignoffRun | None) -> list[tuple]:
    """The figures ``run`` measured at a row, view and point the record also holds:
    ``(row, view, point, record's figure, run's figure)`` in the run's order, figures in
    row units (NaN for a missing one)."""
    if run is None:
        return []
    held = {(m.row, m.view, S._key(m.point)): m.value for m in record.measurements}
    return [(m.row, m.view, m.point, held[k], m.value) for m in run.measurements
            if (k := (m.row, m.view, S._key(m.point))) in held]


def repeat_rel(a: float, b: float) -> float:
    """How far a figure ``b`` is from the record's ``a``, as a fraction of ``|a|``: 0 when
    both are missing, infinite when one is (or ``a`` is 0 and ``b`` is not)."""
    if S.missing(a) or S.missing(b):
        return 0.0 if S.missing(a) and S.missing(b) else math.inf
    if a == b:
        return 0.0
    return abs(b - a) / abs(a) if a != 0 else math.inf


def record_problems(kit: Kit, spec: S.Spec, cell: str, record: SignoffRun | None,
                    run: SignoffRun | None) -> list[str]:
    """Why the committed record of ``cell``'s last full sign-off (:func:`load_record`) does
    not stand for today's files (empty when it does), as CI holds it beside its own run
    ``run`` of the block (short or full form; None: no figure compared):

    - the record judged other files than today's (:func:`stale`: a design, spec, netlist or
      bench changed without a new full sign-off), each file named;
    - a figure ``run`` measured at a row, view and point the record also holds differs from
      the record's by more than ``benches.record.repeat_rel`` of the record's figure (a
      figure missing on one side only differs); row, view, point and both figures named;
    - the record shows a binding row unmet (past its limit, or points missing) or a gate
      failing (:func:`failures` of the record);
    - there is no record, or ``run`` shares no row, view and point with it."""
    if record is None:
        return [f"no record of a full sign-off of {cell} ({_rel(record_path(cell))}; "
                f"make signoff CELL={cell} writes it)"]
    name = record.info.get("record") or _rel(record_path(cell))
    out = [f"{name} is older than today's files: {why}" for why in stale(kit, spec, record)]
    tol = float(spec.bench("record")["repeat_rel"])
    pairs = record_pairs(record, run)
    for row, view, point, a, b in pairs:
        if repeat_rel(a, b) > tol:
            unit = spec.rows[row].unit if row in spec.rows else ""
            fig = [("no figure" if S.missing(x) else f"{x:.10g} {unit}") for x in (b, a)]
            out.append(f"row {row} ({view}) at {S.point_label(point)}: this run {fig[0]}, "
                       f"the record {fig[1]}: " + (
                           "a figure on one side only" if S.missing(a) or S.missing(b) else
                           f"{repeat_rel(a, b):.3g} of the record's figure apart")
                       + f" (benches.record.repeat_rel {tol:g})")
    if run is not None and run.measurements and not pairs:
        out.append(f"this run of {cell} shares no row, view and point with {name}: no "
                   f"figure compared")
    out += [f"{name} shows {f}" for f in failures(spec, record, cell)]
    return out


def record_lines(cell: str, record: SignoffRun | None, run: SignoffRun | None,
                 problems: list[str], spec: S.Spec) -> list[str]:
    """The ``record:`` lines ``check`` prints for a block: PASS with what was held (the
    record's run, the figures compared and the largest difference), or FAIL with each of
    :func:`record_problems`' problems on its own line."""
    name = record.info.get("record") if record is not None else _rel(record_path(cell))
    when = f" (full sign-off started {record.info.get('started')})" if record is not None else ""
    if problems:
        return ([f"record: FAIL {name}{when}: {len(problems)} problem(s)"]
                + [f"record: FAIL {p}" for p in problems])
    pairs = record_pairs(record, run)
    worst = max((repeat_rel(a, b) for *_, a, b in pairs), default=0.0)
    held = (f"{len(pairs)} figures of this {run.info.get('form', 'full')}-form run at the "
            f"record's rows, views and points agree with it (largest difference {worst:.3g} "
            f"of the record's figure; limit {float(spec.bench('record')['repeat_rel']):g})"
            if run is not None else "no current run to compare figures with")
    return [f"record: PASS {name}{when}: judged today's files; every binding row met and "
            f"every gate passed; {held}"]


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


def loop_lines(run: SignoffRun) -> list[str]:
    """The two loops' phase margins and the CM loop's crossover, worst over the points."""
    loops = run.info.get("loops") or {}
    if not loops:
        return []
    out = []
    for key, what, unit, lo in (("pm_dm", "phase margin, differential loop", "deg", True),
                                ("pm_cm", "phase margin, CM loop", "deg", True),
                                ("ugf_cm", "CM loop crossover", "MHz", True),
                                ("vout_cm", "output CM (vocm = VDD/2)", "V", None)):
        vals = {lab: v[key] for lab, v in loops.items() if key in v}
        if not vals:
            continue
        if lo is None:          # a range: a missing figure stands at both ends
            lab_lo = S.worst_of(vals, "min", key=vals.get)
            lab_hi = S.worst_of(vals, "max", key=vals.get)
            out.append(f"INFO {what}: {vals[lab_lo]:.4g} {unit} ({lab_lo}) .. "
                       f"{vals[lab_hi]:.4g} {unit} ({lab_hi})")
            continue
        w = S.worst_of(vals, "min", key=vals.get)
        out.append(f"INFO {what}: worst {vals[w]:.4g} {unit} at {w}")
    b = run.info.get("supply_budget")
    if b:
        parts = ", ".join(f"{k} {v:.2f}" for k, v in sorted(b["branches_uA"].items(),
                                                            key=lambda kv: -kv[1]))
        out.append(f"INFO supply budget at {b['point']}, Vcm {b['vcm_in']:.2f} V: "
                   f"{b['i_vdd_uA']:.2f} uA = {parts} (uA)")
    return out


def summary(spec: S.Spec, run: SignoffRun | None, cell: str | None = None,
            record: list[str] | None = None) -> str:
    """The spec table, the gates, and the UNMET list, as CI prints them; then ``record``,
    the ``record:`` lines of the committed record held beside the run
    (:func:`record_lines`), when given."""
    vs = verdicts(spec, run, cell)
    block = block_of(spec, run, cell)
    lines = ([run_header(run)] if run else [f"No sign-off run of {cell or '?'}"]) + [""]
    lines += [S.format_table(vs), ""]
    if run:
        for g in run.gates:
            lines.append(f"{'PASS' if g.ok else 'FAIL'} {g.name}: {g.detail}")
        for g in run.gates:
            if g.name == "analysis_proof":
                lines += [f"INFO analysis proof: {ln}" for ln in g.data.get("lines", [])]
            if g.name.startswith("xcheck_"):
                lines += [f"INFO {g.name}: {ln}" for ln in g.data.get("lines", [])]
        if "area_um2" in run.info:
            lines.append(f"INFO area of {run.cell}: {run.info['area_um2']:.0f} um2")
        lines += prepost_lines(run)
        lines += loop_lines(run)
        lines += smallsig.stretch_lines(spec, run)
        lines += large.large_lines(run, spec.rows["slew"].limit)
        lines += cmloop.lines(run)
        lines += mc_lines(run)
        for rid in run.info.get("no_bench", []):
            lines.append(f"INFO {rid}: stretch row, no bench yet: not measured")
        lines.append("")
    lines.append(S.format_decisions(spec))
    lines.append("")
    name = block.name if block is not None else (cell or "?")
    own = S.unmet_lines(spec, {name: (vs, "")} if block is not None else {})
    lines.append(f"The UNMET list's items, and the rows of {name} (python3 -m lithe_tiler "
                 f"unmet prints it for every block)"
                 + (f", from a run of the {form_text(run)}" if spec_of(spec, run) is not spec
                    else "") + ":")
    lines.append(S.format_unmet(own))
    if record:
        lines += [""] + list(record)
    return "\n".join(lines)
