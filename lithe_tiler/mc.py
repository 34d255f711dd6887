"""Monte Carlo: the input stage's gm alone, and the whole FDA with every binding row
measured on each sample.

Models. A sample draws with ``variation`` ``"local"`` (the corner's ``_mismatch`` section:
every leaf its own draw) or ``"global+local"`` (:meth:`lithe_tiler.kit.Kit.model_block`:
the kit's ``_stat`` section, whose ``gauss`` draws move every device of a kind alike, with
the ``_mismatch`` section's models; the kit has no section holding both). The draws happen
when ngspice parses the deck, so every bench draws a sample with ``setseed N`` then
``mc_source`` (parse-time draws ignore ``rndseed``). One seed gives the same global draw
in every bench that loads the same model lines, and the same local draw of every leaf in
every bench whose netlist holds the same leaves in the same order: the loop-gain bench's
probe view, the supply bench's cell and the gm view (:func:`gm_view`) only rename nets.

Per-sample seeds are drawn from the spec's one seed by numpy's default generator
(:func:`lithe_tiler.sim.sample_seeds`): the first k of n are the k of a shorter run, and a sample's
figures do not depend on how the samples are split over ngspice processes.

The input stage alone (:func:`run_mc`, the ``input_stage`` block's gate), per sample:

* gm_tot over Vcm = 0..VDD by the central difference of two DC sweeps of Vcm at
  vid = -dv and +dv (dv = 1 mV), Vcm step ``benches.mc.vcm_step``; DC difference and AC
  agree to far better than 1 % (:func:`lithe_tiler.gm.dc_crosscheck`). gm variation =
  (max - min) / mean (:func:`lithe_tiler.gm.variation`).
* input offset of the stage (V): the vid at which (Id1 - Id2) + (Id4 - Id3) crosses zero,
  at Vcm = VDD / 2 (a DC sweep of vid, 0.5 mV steps, interpolated).

The whole FDA (:func:`run_fda_mc`, the ``fda`` block's ``mc`` bench), per sample, each
figure by the function the nominal sign-off uses:

* ``loop_gain`` bench (probe view): dc_gain (dB), ugbw (MHz), phase_margin (deg, the worse
  loop; both kept), cmfb_gain (dB) -- :meth:`lithe_tiler.amp.LoopResult.figures`; the
  output CM error at its operating point (Vcm_in = VDD/2): (v(outp) + v(outn))/2 - vocm.
* ``supply`` bench: supply_current (uA), the largest over the input CM; the input offset
  over the input CM from its closed loop of feedback factor 1: vid = -vod, vod =
  A (vid - vos), so vos = -vod (1 + A)/A with A = T_dm(0) of the same sample (the vid at
  which vod would be 0); the output CM error over the input CM.
* ``mc_gm`` bench on the gm view (:func:`gm_view`): gm_variation (%) of the FDA's own
  input stage (the same leaves, the same draw), its drains and M5 gate held as in the gm
  bench, gm_tot by the central difference of two DC sweeps as for the input stage alone.
* ``balanced`` bench, the balanced-amplifier paper's unit (:mod:`lithe_tiler.large`, inputs
  1.5 V and 0.5 V): balanced_cm (mV), |its output CM - vocm|.
* icm_cm_error (mV), the largest |output CM - vocm| over the input CM 0..VDD
  (:class:`lithe_tiler.cmloop.IcmResult`'s figure): from the supply bench's sweep, which is
  the ``icm`` bench's circuit (the closed loop of feedback factor 1) on the supply bench's
  grid, so a sample runs no ``icm`` bench of its own.
* ``follow`` bench (:mod:`lithe_tiler.cmloop`, the unity-gain resistive loop): swing_ratio
  (the swing within the band over the required swing) and swing_cm_move (mV), from its
  sweeps up from 0, the only ones a sample runs (the fresh sweeps serve the one-state gate
  of the sign-off, not a row).
* not rows, printed: the PSRR and CMRR benches of
  :mod:`lithe_tiler.smallsig` (stretch rows) over the same seeds, whose closed-loop vod
  is held against the supply bench's (the same draw).

Independent checks (:func:`second_check`, gate ``mc_second_methods``): on the sample
nearest its limits, both loops broken by L/C at the probe's break points (the nominal
second methods open one loop and keep the other closed: with a drawn sample the loops
couple and those read another quantity), the offset by the open-loop DC transfer; every
sample's supply current against its branch sum; the gm view with the draw at zero against
the AC gm bench of the stage alone.

Yield of a row: the fraction of samples inside its limit (:meth:`lithe_tiler.spec.Row.passes`;
a nan figure fails); yield of all rows together: the fraction of samples inside every one.

Units: V, A, S, Hz, dB, degrees, degrees C; row figures in the row's unit (dB, MHz, deg,
uA, %).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import amp as A
from . import cmloop as CL
from . import gm as G
from . import large as L
from . import sim
from . import smallsig as SS
from .kit import Kit
from .sim import SEED_MAX, sample_seeds  # noqa: F401 (the samples' seeds, re-exported)
from .spec import point_label

MC_STEP = 0.05          # V, Vcm step of the MC gm sweep
MC_DV = 1e-3            # V, +-vid for the gm difference
OFF_SPAN = 0.02         # V, vid range searched for the offset
OFF_STEP = 5e-4         # V
VARIATIONS = ("local", "global+local")
#: the rows the whole-FDA Monte Carlo measures on each sample, and the bench each comes from
FDA_ROWS = {"dc_gain": "loop_gain", "ugbw": "loop_gain", "phase_margin": "loop_gain",
            "cmfb_gain": "loop_gain", "supply_current": "supply", "gm_variation": "gm",
            "balanced_cm": "balanced", "icm_cm_error": "supply", "swing_ratio": "follow",
            "swing_cm_move": "follow"}
#: the input stage's pins the gm view brings out of the FDA (prefixed ``GM_VIEW_PREFIX``):
#: its own vdd pin, fed through a 0 V source, and the drains and M5's gate, held as in the gm
#: bench; the bench reads the stage's own supply current (flat over Vcm when
#: settled; the FDA's whole supply is not: its folds take M5's steered current)
GM_VIEW_PINS = ("vdd", "dn1", "dn2", "dp1", "dp2", "vb5")
#: the bench net each brought-out pin connects to
GM_VIEW_NETS = {"vdd": "vdd_stage"}
GM_VIEW_PREFIX = "g_"
GM_VIEW_SUFFIX = "_gmview"
SAMPLES_FILE = "mc_samples.csv"


class McError(ValueError):
    """A Monte Carlo set-up the benches cannot run (bad count, variation, netlist)."""


@dataclass
class McResult:
    """``n`` runs of the input stage: ``variation`` (fraction) and ``offset`` (V) per run.

    ``seeds`` are the per-sample ngspice seeds; ``vcm`` (V) and ``gm_tot`` (S, n x len(vcm))
    the curves behind ``variation``. ``config`` records what the bench ran.
    """
    seed: int
    n: int
    variation: np.ndarray
    offset: np.ndarray
    config: dict = field(default_factory=dict)
    seeds: np.ndarray | None = None
    vcm: np.ndarray | None = None
    gm_tot: np.ndarray | None = None


def _check_variation(variation: str) -> str:
    if variation not in VARIATIONS:
        raise McError(f"Monte Carlo variation {variation!r} is not one of {VARIATIONS}")
    return variation


# ------------------------------------------------------------------ gm samples
def gm_mc_run(kit: Kit, netlist_path: Path, name: str, run_dir: Path, seeds, corner: str,
              vdd: float, temp: float, operating_point: dict, step: float, variation: str,
              res: str | None = None, cap: str | None = None) -> sim.Run:
    """One ``mc`` bench run of the input stage (not yet run) drawing ``seeds`` in turn."""
    ctx = G._cell_ctx(kit, Path(netlist_path), corner, G.operating(kit, operating=operating_point),
                      variation=_check_variation(variation), res=res, cap=cap)
    ctx.pop("seed")
    G.vcm_grid(vdd, step)
    deck = sim.render_bench("mc", vdd=float(vdd), temp=float(temp), seeds=[int(s) for s in seeds],
                            step=step, dv=MC_DV, vcm_off=round(vdd / 2, 9), off_span=OFF_SPAN,
                            off_step=OFF_STEP, **ctx)
    return sim.Run(name, Path(run_dir), deck, ("mc_m.dat", "mc_p.dat", "mc_off.dat"),
                   netlist=Path(netlist_path))


def read_gm_mc(run: sim.Run, seeds, vdd: float, step: float) -> dict:
    """``{seed: (gm_tot S over the Vcm grid, variation fraction, stage offset V)}`` of one
    ``mc`` bench run; a sample whose vdd current is not flat over Vcm is refused
    (:func:`lithe_tiler.gm._check_settled`)."""
    grid = G.vcm_grid(vdd, step)
    m = _by_sample(run.run_dir / "mc_m.dat", ["smp", "itot", "i_vdd"], "vcm", seeds, grid)
    p = _by_sample(run.run_dir / "mc_p.dat", ["smp", "itot", "i_vdd"], "vcm", seeds, grid)
    o = _by_sample(run.run_dir / "mc_off.dat", ["smp", "itot"], "vid", seeds, None)
    out = {}
    for s in seeds:
        G._check_settled(run.run_dir, m[s]["i_vdd"])
        G._check_settled(run.run_dir, p[s]["i_vdd"])
        g = (p[s]["itot"] - m[s]["itot"]) / (2 * MC_DV)
        out[int(s)] = (g, G.variation(g), _zero_crossing(o[s]["vid"], o[s]["itot"],
                                                         run.run_dir, int(s)))
    return out


def run_mc(kit: Kit, netlist_path, n: int = 40, seed: int = 1, vdd: float = 3.0,
           corner: str = "tt", temp: float = 27.0, run_dir=None, workers: int = 1,
           operating_point: dict | None = None, step: float = MC_STEP,
           variation: str = "local", res: str | None = None, cap: str | None = None
           ) -> McResult:
    """``n`` fixed-seed runs of the input stage at (``corner``, ``vdd``, ``temp``) with
    ``variation`` (``"global+local"`` needs the ``res`` and ``cap`` corners).

    The samples are split over ``workers`` ngspice processes, each in its own folder
    ``run_dir/w<i>``; results do not depend on ``workers``.
    """
    if run_dir is None:
        raise McError("run_dir is required (a folder under build/)")
    op = G.operating(kit, operating=operating_point)
    netlist_path = Path(netlist_path)
    seeds = sample_seeds(seed, n)
    workers = max(1, min(int(workers), n))
    chunks = [c for c in np.array_split(seeds, workers) if c.size]
    runs = [gm_mc_run(kit, netlist_path, f"mc_{corner}", Path(run_dir) / f"w{i}", chunk, corner,
                      vdd, temp, op, step, variation, res, cap) for i, chunk in enumerate(chunks)]
    sim.run_many(kit, runs, workers)
    got: dict = {}
    for run, chunk in zip(runs, chunks):
        got.update(read_gm_mc(run, [int(s) for s in chunk], vdd, step))
    curves = [got[int(s)][0] for s in seeds]
    lib, section = sim.model_lib(kit, corner, mismatch=variation == "local")
    config = dict(lib=Path(lib).name, section=section, variation=variation,
                  sections=model_sections(kit, corner, variation, res, cap), corner=corner,
                  res=res, cap=cap, vdd=float(vdd), temp=float(temp), step=step, dv=MC_DV,
                  vcm_offset=round(vdd / 2, 9),
                  fold_n=op["fold_n"], fold_p=op["fold_p"], ibias=op["ibias"], vb5=op["vb5"],
                  drain_n=float(vdd) - op["fold_n"], drain_p=op["fold_p"],
                  netlist=netlist_path.name, run_dir=str(run_dir), workers=workers,
                  bench="mc.sp.j2", gm_method="DC central difference +-dv")
    return McResult(seed=int(seed), n=int(n), variation=np.asarray([got[int(s)][1] for s in seeds]),
                    offset=np.asarray([got[int(s)][2] for s in seeds]), config=config,
                    seeds=seeds, vcm=G.vcm_grid(vdd, step), gm_tot=np.asarray(curves))


def model_sections(kit: Kit, mos: str, variation: str | None, res: str | None = None,
                   cap: str | None = None) -> list[str]:
    """The kit's library sections a bench with ``variation`` draws from, as the config
    records them: ``mos_tt_mismatch`` (local), ``mos_tt_stat`` + ``mos_tt_mismatch``
    (global+local; the same for the RES and CAP corners when given)."""
    out = []
    corners = [kit.corner(mos)] + ([kit.res_corners[res], kit.cap_corners[cap]]
                                   if res is not None and cap is not None else [])
    for c in corners:
        if variation is None:
            out.append(c.section)
        elif variation == "local":
            out.append(c.section + "_mismatch")
        else:
            out += [c.section + "_stat", c.section + "_mismatch"]
    return out


def _by_sample(path: Path, cols, scale, chunk, grid) -> dict:
    """Split an appended wrdata file into samples; check each sample's sweep grid."""
    d = sim.read_wrdata(path, cols, scale=scale)
    out = {}
    for s in chunk:
        sel = np.nonzero(d["smp"] == float(s))[0]
        if sel.size == 0:
            raise sim.SimError(f"{path}: no rows for sample seed {s}")
        rows = {k: v[sel] for k, v in d.items()}
        if grid is not None and (rows[scale].shape != grid.shape
                                 or np.max(np.abs(rows[scale] - grid)) > 1e-6):
            raise sim.SimError(f"{path}: sample {s} swept {rows[scale].size} points, "
                               f"expected {grid.size}")
        out[s] = rows
    if len(d["smp"]) != sum(len(v["smp"]) for v in out.values()):
        raise sim.SimError(f"{path}: rows from samples that were not asked for")
    return out


def _zero_crossing(vid: np.ndarray, itot: np.ndarray, run_dir, s: int) -> float:
    """vid (V) where itot changes sign, by linear interpolation; raises if none."""
    sign = np.sign(itot)
    idx = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if idx.size == 0:
        raise sim.SimError(f"{run_dir}: sample {s}: offset outside +-{OFF_SPAN} V "
                           f"(itot {itot[0]:.3g} .. {itot[-1]:.3g} A)")
    i = int(idx[0])
    x0, x1, y0, y1 = vid[i], vid[i + 1], itot[i], itot[i + 1]
    return float(x0 if y1 == y0 else x0 - y0 * (x1 - x0) / (y1 - y0))


# ------------------------------------------------------------------ the gm view of the FDA
def gm_view(text: str, cell: str, stage_cell: str, pins=GM_VIEW_PINS) -> tuple[str, str]:
    """The gm view of ``cell`` in a netlist: ``(netlist text, view cell name)``.

    In ``.subckt cell`` the one instance of ``stage_cell`` gets, at each of its pins named
    in ``pins``, a new net ``g_<pin>`` that becomes a pin of the cell (appended); the
    cell is renamed ``<cell>_gmview``. Nothing else changes: every leaf stays where it was
    (the same Monte Carlo draw as the cell itself), the FDA's own nets keep their devices.
    Raises McError when the cell, the stage's ``.subckt`` or exactly one instance of it is
    missing, or a pin is not one of the stage's."""
    lines = A._logical(text)
    stage_pins = None
    for ln in lines:
        f = ln.split()
        if len(f) > 1 and f[0].lower() == ".subckt" and f[1] == stage_cell:
            stage_pins = [x for x in f[2:] if "=" not in x]
    if stage_pins is None:
        raise McError(f"no subckt {stage_cell} in the netlist")
    bad = [p for p in pins if p not in stage_pins]
    if bad:
        raise McError(f"subckt {stage_cell} has no pins {bad}")
    new = [GM_VIEW_PREFIX + p for p in pins]
    inst = 0

    def edit(f):
        nonlocal inst
        nodes = [x for x in f[1:] if "=" not in x]
        if f[0][:1].upper() != "X" or not nodes or nodes[-1] != stage_cell:
            return None
        if len(nodes) - 1 != len(stage_pins):
            raise McError(f"{f[0]}: {len(nodes) - 1} nets for the {len(stage_pins)} "
                          f"pins of {stage_cell}")
        f = list(f)
        for p, g in zip(pins, new):
            f[1 + stage_pins.index(p)] = g
        inst += 1
        return f

    out = A.rewrite_cell(text, cell, GM_VIEW_SUFFIX, new, edit, error=McError)
    if inst != 1:
        raise McError(f"subckt {cell} holds {inst} instances of {stage_cell}, the gm view "
                      f"needs exactly one")
    return out


def write_gm_view(netlist: Path, cell: str, stage_cell: str, out: Path) -> tuple[Path, str]:
    """Write the gm view of ``cell`` (from the netlist file) to ``out``."""
    text, name = gm_view(Path(netlist).read_text(), cell, stage_cell)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out, name


def gm_view_run(kit: Kit, gmview: tuple, p: dict, run_dir: Path, operating: dict, step: float,
                variation: str | None, seeds, nodeset: list | None = None,
                write_nodes: bool = False) -> sim.Run:
    """The ``mc_gm`` bench on the gm view ``(netlist, cell)`` at point ``p`` (mos, vdd,
    temp, res, cap), one sample per entry of ``seeds`` (None: no draw; needs
    ``variation`` None), the stage held at ``operating`` (ibias A, vb5 V, fold_n V,
    fold_p V); ``nodeset``: a start for each sweep (:func:`gm_view_start`);
    ``write_nodes``: the operating point at Vcm = 0 first, into ``mc_gm_nodes.dat``
    (:func:`gm_view_nodes_run`)."""
    seeds = [None if s is None else int(s) for s in seeds]
    if variation is None and any(s is not None for s in seeds):
        raise McError("a Monte Carlo seed needs a variation (local or global+local)")
    if variation is not None:
        _check_variation(variation)
    netlist, cell = Path(gmview[0]), gmview[1]
    conn = {GM_VIEW_PREFIX + q: GM_VIEW_NETS.get(q, q) for q in GM_VIEW_PINS}
    name, ports = A._cell(netlist, cell, extra_pins=tuple(conn))
    missing = [q for q in conn if q not in ports]
    if missing:
        raise McError(f"{netlist.name}: subckt {name} lacks the gm view's pins {missing}")
    vdd = float(p["vdd"])
    G.vcm_grid(vdd, step)
    op = G.operating(kit, operating=operating)
    deck = sim.render_bench("mc_gm", netlist=sim.CELL_FILE, cell=name, ports=ports, conn=conn,
                            models=G.model_lines(kit, p["mos"], variation, p["res"], p["cap"]),
                            variation=variation, vdd=vdd, temp=float(p["temp"]), vocm=vdd / 2,
                            seeds=seeds, step=float(step), dv=MC_DV, nodeset=list(nodeset or []),
                            write_nodes=bool(write_nodes), **op)
    outs = (("mc_gm_nodes.dat",) if write_nodes else ()) + (("mc_gm.dat",) if seeds else ())
    return sim.Run("mc_gm", Path(run_dir), deck, outs, netlist=netlist)


def gm_view_nodes_run(kit: Kit, gmview: tuple, p: dict, run_dir: Path, operating: dict,
                      step: float) -> sim.Run:
    """The gm view's operating point with no draw at Vcm = 0, vid = 0 (``mc_gm`` with no
    sample and ``write_nodes``): the start of every sample's sweeps (:func:`gm_view_start`)."""
    return gm_view_run(kit, gmview, p, run_dir, operating, step, None, [], write_nodes=True)


def gm_view_start(run: sim.Run) -> list:
    """``[(node, V)]`` of :func:`gm_view_nodes_run`: the FDA's own nets
    (:func:`lithe_tiler.amp.own_nets`), the nodeset of each sample's ``mc_gm`` sweeps. From
    it a sweep's first operating point converges at once where from zero it took gmin
    stepping; the sweeps' further points continue from their neighbours as before (the
    figures agree to about 1e-8)."""
    return A.own_nets(SS.read_nodes(run, "mc_gm_nodes.dat"))


def read_gm_view(run: sim.Run, seeds, vdd: float, step: float) -> dict:
    """``{seed: (gm_tot S over the Vcm grid, variation fraction)}`` of one ``mc_gm`` run
    (seed None is tagged 0), by the central difference of its two sweeps; a sample whose
    input stage's own vdd current is not flat over Vcm is refused
    (:func:`lithe_tiler.gm._check_settled`)."""
    grid = G.vcm_grid(vdd, step)
    path = Path(run.run_dir) / "mc_gm.dat"
    tags = [0 if s is None else int(s) for s in seeds]
    d = _by_sample(path, ["smp", "itot", "i_vdd"], "vcm", tags, np.concatenate([grid, grid]))
    out = {}
    for s, t in zip(seeds, tags):
        k = grid.size
        it, iv = d[t]["itot"], d[t]["i_vdd"]
        G._check_settled(run.run_dir, iv)
        g = (it[k:] - it[:k]) / (2 * MC_DV)
        out[s] = (g, G.variation(g))
    return out


# ------------------------------------------------------------------ whole-FDA runs of one sample
def _render_fda(kit: Kit, bench: str, netlist: Path, cell: str, p: dict, operating: dict,
                variation: str | None, seed: int | None, extra_pins=(), conn=None, **kw):
    """A whole-FDA bench deck at point ``p`` drawing sample ``seed`` (None: no draw), as
    :mod:`lithe_tiler.amp` renders it for the nominal run; returns (deck, context)."""
    name, ports = A._cell(Path(netlist), cell, extra_pins=extra_pins)
    ctx = A.point_ctx(kit, p, operating, variation=variation, seed=seed)
    deck = sim.render_bench(bench, netlist=sim.CELL_FILE, cell=name, ports=ports,
                            conn=dict(conn or {}), **kw, **ctx)
    return deck, ctx


def _sense_pins():
    return tuple(n + A.SENSE_SUFFIX for n in A.OUT_NETS)


def loop_run(kit: Kit, probe: Path, probe_cell: str, p: dict, run_dir: Path, operating: dict,
             cfg: dict, variation: str | None = None, seed: int | None = None,
             nodeset: list | None = None) -> sim.Run:
    """The loop-gain bench of one sample (``cfg``: ``benches.loop_gain``; ``nodeset``: the
    sample's own operating point, :func:`sample_nodesets`, the start of its operating
    point and of each AC run's)."""
    conn = {"outp": "ap", "outn": "an", "outp" + A.SENSE_SUFFIX: "bp", "outn" + A.SENSE_SUFFIX: "bn"}
    deck, _ = _render_fda(kit, "loop_gain", probe, probe_cell, p, operating, variation, seed,
                          extra_pins=_sense_pins(), conn=conn, cl=float(cfg["cl"]),
                          fstart=float(cfg["fstart"]), fstop=float(cfg["fstop"]),
                          ppd=int(cfg["ppd"]), nodeset=list(nodeset or []))
    return sim.Run("lg", Path(run_dir), deck, ("lg_op.dat", "lg_ac.dat"), netlist=Path(probe))


def supply_run(kit: Kit, design, netlist: Path, p: dict, run_dir: Path, cfg: dict, leaves: list,
               variation: str | None = None, seed: int | None = None,
               nodeset: list | None = None) -> sim.Run:
    """The supply bench of one sample (``cfg``: ``benches.supply``; ``leaves``:
    :func:`lithe_tiler.amp.vdd_leaves`; ``nodeset``: the sample's own operating point,
    :func:`sample_nodesets`)."""
    deck, _ = _render_fda(kit, "supply", netlist, design.cell, p, design.operating, variation,
                          seed, vcm_step=A.supply_step_of(float(p["vdd"]), cfg),
                          leaves=[x for _, x in leaves], nodeset=list(nodeset or []))
    return sim.Run("supply", Path(run_dir), deck, A.SUPPLY_FILES, netlist=Path(netlist))


def ol_run(kit: Kit, netlist: Path, cell: str, p: dict, run_dir: Path, operating: dict,
           cfg: dict, variation: str | None = None, seed: int | None = None) -> sim.Run:
    """The open-loop DC transfer (``dc_gain_ol``, the DC gain's second method of the
    nominal sign-off) of one sample; ``cfg``: ``benches.crosscheck`` (ol_span V,
    ol_points)."""
    deck, _ = _render_fda(kit, "dc_gain_ol", netlist, cell, p, operating, variation, seed,
                          span=float(cfg["ol_span"]), points=int(cfg["ol_points"]))
    return sim.Run("dc_gain_ol", Path(run_dir), deck, ("ol_op.dat", "ol_dc.dat"),
                   netlist=Path(netlist))


def lc_run(kit: Kit, probe: tuple, p: dict, run_dir: Path, operating: dict, lg_cfg: dict,
           l_break: float, c_break: float, variation: str | None = None,
           seed: int | None = None) -> sim.Run:
    """The ``mc_lc`` bench of one sample: both loops broken by ``l_break`` (H) and
    ``c_break`` (F) at the outputs of the probe view ``probe`` (netlist, cell), over the
    loop-gain bench's frequencies (``lg_cfg``: ``benches.loop_gain``)."""
    conn = {"outp" + A.SENSE_SUFFIX: "bp", "outn" + A.SENSE_SUFFIX: "bn"}
    deck, _ = _render_fda(kit, "mc_lc", probe[0], probe[1], p, operating, variation, seed,
                          extra_pins=_sense_pins(), conn=conn, cl=float(lg_cfg["cl"]),
                          l_break=float(l_break), c_break=float(c_break),
                          fstart=float(lg_cfg["fstart"]), fstop=float(lg_cfg["fstop"]),
                          ppd=int(lg_cfg["ppd"]))
    return sim.Run("mc_lc", Path(run_dir), deck, ("mclc_ac.dat",), netlist=Path(probe[0]))


def read_lc(run: sim.Run):
    """(:class:`lithe_tiler.amp.LoopFigures` of T_dm, of T_cm) from an ``mc_lc`` run,
    by :func:`lithe_tiler.amp.loop_figures` (the probe's reader)."""
    a = np.loadtxt(Path(run.run_dir) / "mclc_ac.dat", ndmin=2)
    if a.shape[1] != 5:
        raise sim.SimError(f"{run.run_dir}/mclc_ac.dat: {a.shape[1]} columns, the bench "
                           f"wrote 5 (freq and two complex vectors)")
    f = a[:, 0]
    return (A.loop_figures(f, a[:, 1] + 1j * a[:, 2]), A.loop_figures(f, a[:, 3] + 1j * a[:, 4]))


def read_ol_offset(run: sim.Run) -> float:
    """The input offset (V) by the open-loop DC transfer of ``dc_gain_ol``: the vid at
    which vod crosses zero in the sweep around the closed loop's balance (the first
    crossing, linearly interpolated); nan when the sweep does not cross (the check that
    reads it then fails, saying so)."""
    d = sim.read_wrdata(Path(run.run_dir) / "ol_dc.dat", ["vid", "vod"], scale="vd")
    vid, vod = d["vid"], d["vod"]
    idx = np.nonzero(np.sign(vod[:-1]) * np.sign(vod[1:]) <= 0)[0]
    if idx.size == 0:
        return math.nan
    i = int(idx[0])
    x0, x1, y0, y1 = vid[i], vid[i + 1], vod[i], vod[i + 1]
    return float(x0 if y1 == y0 else x0 - y0 * (x1 - x0) / (y1 - y0))


# ------------------------------------------------------------------ whole-FDA Monte Carlo
@dataclass
class FdaSample:
    """One Monte Carlo sample of the whole FDA.

    ``figures``: each row's figure in the row's unit (dc_gain dB, ugbw MHz, phase_margin
    deg, cmfb_gain dB, supply_current uA, gm_variation %), plus ``pm_dm``, ``pm_cm`` (deg).
    ``a0``: T_dm(0) (V/V). Over ``vcm_in`` (V, the supply sweep): ``offset`` (V, the input
    offset) and ``cm_error`` (V, output CM minus vocm). ``cm_error_op`` (V) at the loop
    bench's operating point (Vcm_in = VDD/2). ``same_draw``: the loop bench's operating
    point against the supply bench's at VDD/2 (A, V): i_vdd, v(outp), v(outn) of each.
    ``i_vdd_worst``/``branches_worst`` (A): the supply current at its worst input CM
    (``vcm_worst`` V) and the sum of the channel currents leaving vdd there. ``gm_tot`` (S)
    of the input stage over the gm grid. ``balanced_cm_error`` (V), ``psrr_db`` and
    ``cmrr_db`` (dB): the stretch benches of :mod:`lithe_tiler.large` and
    :mod:`lithe_tiler.smallsig` drawn with the same seed; ``same_draw`` also holds their
    closed-loop vod (V) under ``"vod"`` beside the supply bench's at VDD/2."""
    seed: int
    figures: dict
    a0: float
    vcm_in: np.ndarray
    offset: np.ndarray
    cm_error: np.ndarray
    cm_error_op: float
    same_draw: dict
    i_vdd_worst: float
    branches_worst: float
    vcm_worst: float
    gm_tot: np.ndarray
    #: the balanced-amplifier paper's unit on this sample: output CM - vocm (V, lithe_tiler.large)
    balanced_cm_error: float = math.nan
    #: PSRR and CMRR of this sample (dB, the worse source; lithe_tiler.smallsig)
    psrr_db: float = math.nan
    cmrr_db: float = math.nan

    def worst_offset(self) -> tuple[float, float]:
        """(offset V, Vcm_in V) of the largest |offset| over the input CM (the first
        missing one, nan, when there is one: numpy's argmax takes it)."""
        i = int(np.argmax(np.abs(self.offset)))
        return float(self.offset[i]), float(self.vcm_in[i])

    def worst_cm_error(self) -> tuple[float, float]:
        """(CM error V, Vcm_in V) of the largest |output CM - vocm| over the input CM (a
        missing one, nan, is the largest)."""
        i = int(np.argmax(np.abs(self.cm_error)))
        return float(self.cm_error[i]), float(self.vcm_in[i])


@dataclass
class FdaMcResult:
    """``n`` samples of the whole FDA at ``point`` (mos, vdd, temp, res, cap) with
    ``variation``, per-sample seeds drawn from ``seed``; ``rows`` the binding rows judged;
    ``vcm_gm`` (V) the gm grid; ``loops`` the loop-gain results per sample (the second
    methods run on one); ``config`` what the benches ran; ``probe`` and ``gmview`` the
    (netlist, cell) of the probe view and the gm view."""
    seed: int
    n: int
    point: dict
    variation: str
    rows: tuple
    samples: list
    vcm_gm: np.ndarray
    loops: list = field(default_factory=list)
    config: dict = field(default_factory=dict)
    probe: tuple = ()
    gmview: tuple = ()

    @property
    def seeds(self) -> list[int]:
        return [s.seed for s in self.samples]


def mc_point(spec) -> dict:
    """The Monte Carlo's PVT point from ``benches.mc`` (mos, vdd V, temp C) with the RES
    and CAP corners the rows' corner set pairs with its MOS corner (its ``pairs``, or the
    corners its points carry: the short form's set)."""
    mc = spec.benches["mc"]
    mos = str(mc["mos"])
    sets = {spec.rows[r].corners for r in FDA_ROWS if r in spec.rows}
    pairs = {}
    for cs in sorted(sets):
        pairs.update((spec.corner_sets.get(cs) or {}).get("pairs") or {})
        pairs.update({p["mos"]: {"res": p["res"], "cap": p["cap"]}
                      for p in (spec.corner_sets.get(cs) or {}).get("points") or []
                      if "res" in p and "cap" in p})
    if mos not in pairs:
        raise McError(f"benches.mc.mos {mos!r}: no RES/CAP corner is paired with it in "
                      f"corner sets {sorted(sets)}")
    return {"mos": mos, "vdd": float(mc["vdd"]), "temp": float(mc["temp"]),
            "res": pairs[mos]["res"], "cap": pairs[mos]["cap"]}


def _sample_dir(root: Path, seed: int) -> Path:
    return Path(root) / f"s{int(seed)}"


def sample_nodes_runs(kit: Kit, design, netlist: Path, p: dict, seeds: list, root: Path,
                      variation: str) -> list:
    """One closed-loop operating point per sample (``root/s<seed>/nodes``, the
    ``fda_nodes`` bench drawing the sample): the start of its loop-gain, supply,
    unity-gain-loop and balanced-unit benches (the first three share it at Vd = 0 and
    Vcm_in = VDD/2; the balanced unit starts next to it). From zero each
    operating point of the one-loop FDA takes about 1200 gmin-stepping iterations; from the
    sample's own point, Newton converges at once. (Each starts from zero: started from the
    point's operating point with no draw, its solution moved within the solver's tolerance,
    and the supply and unity-gain-loop sweeps started from it moved the offset and CM
    figures by up to 3e-3 of their value.)"""
    return [SS.nodes_runs(kit, design, netlist, [p], _sample_dir(root, s) / "nodes", variation,
                          s)[0] for s in seeds]


def sample_nodesets(runs: list) -> list:
    """``[[(node, V)], ...]`` of :func:`sample_nodes_runs`: the FDA's own nodes (``xdut.*``,
    the same names in every bench that instantiates it as ``Xdut``)."""
    return [[(n, v) for n, v in SS.read_nodes(r) if n.startswith("xdut.")] for r in runs]


def loop_nodeset(run) -> list:
    """``[(node, V)]`` of one :func:`sample_nodes_runs` run on the loop-gain bench's nets
    (:func:`lithe_tiler.amp.probe_nodeset`)."""
    return A.probe_nodeset(SS.read_nodes(run))


def fda_sample_runs(kit: Kit, design, stage, netlist: Path, probe: tuple, gmview: tuple,
                    p: dict, seed: int, root: Path, benches: dict, variation: str,
                    leaves: list, nodeset: list | None = None,
                    loop_nodes: list | None = None, gm_start: list | None = None) -> dict:
    """``{bench: sim.Run}`` of one sample (``loop``, ``supply``, ``gm``, ``balanced``:
    the balanced-amplifier paper's unit, :func:`lithe_tiler.large.balanced_runs`; ``follow``,
    :mod:`lithe_tiler.cmloop`, its sweeps up alone), in
    ``root/s<seed>/<bench>``; ``benches``: the spec's ``benches``; ``nodeset``: the
    sample's own operating point (:func:`sample_nodesets`), the start of the supply,
    unity-gain-loop and balanced-unit benches; ``loop_nodes``: the same on the loop-gain
    bench's nets (:func:`loop_nodeset`), the start of its operating points; ``gm_start``:
    the gm view's operating point with no draw (:func:`gm_view_start`), the start of the
    ``mc_gm`` sweeps."""
    d = _sample_dir(root, seed)
    return {
        "loop": loop_run(kit, probe[0], probe[1], p, d / "loop", design.operating,
                         benches["loop_gain"], variation, seed, loop_nodes),
        "supply": supply_run(kit, design, netlist, p, d / "supply", benches["supply"], leaves,
                             variation, seed, nodeset),
        "gm": gm_view_run(kit, gmview, p, d / "gm", stage.operating,
                          float(benches["mc"]["vcm_step"]), variation, [seed], gm_start),
        "balanced": L.balanced_runs(kit, design, netlist, [p], d / "balanced",
                                    benches["balanced"], float(benches["loop_gain"]["cl"]),
                                    variation, seed,
                                    None if nodeset is None else {point_label(p): nodeset})[0],
        "follow": CL.follow_runs(kit, design, netlist, [p], d / "follow", benches["follow"],
                                 float(benches["loop_gain"]["cl"]), variation, seed,
                                 CL.UP_SWEEPS, nodeset)[0],
    }


def read_fda_sample(runs: dict, p: dict, seed: int, leaves: list, step: float,
                    follow_cfg: dict | None = None):
    """(:class:`FdaSample`, :class:`lithe_tiler.amp.LoopResult`) from one sample's runs,
    each figure by the reader the nominal benches use (``follow_cfg``: ``benches.follow``,
    needed when ``runs`` holds the ``follow`` run)."""
    lr = A.read_loop_gain(runs["loop"], p, {})
    sr = A.read_supply(runs["supply"], p, leaves, {})
    vdd = float(p["vdd"])
    g, var = read_gm_view(runs["gm"], [seed], vdd, step)[seed]
    fig = lr.figures()
    a0 = float(lr.dm.t0)
    vod = sr.v_outp - sr.v_outn
    gain = (1.0 + a0) / a0 if a0 > 0 else math.nan
    offset = -vod * gain
    cm = (sr.v_outp + sr.v_outn) / 2 - vdd / 2
    half = int(np.argmin(np.abs(sr.vcm_in - vdd / 2)))
    if abs(sr.vcm_in[half] - vdd / 2) > 1e-9:
        raise sim.SimError(f"{runs['supply'].run_dir}: the supply sweep has no point at "
                           f"VDD/2 = {vdd / 2} V")
    w = sr.worst
    figures = {"dc_gain": fig["dc_gain"], "ugbw": fig["ugbw"],
               "phase_margin": fig["phase_margin"], "cmfb_gain": fig["cmfb_gain"],
               "supply_current": 1e6 * float(sr.i_vdd.max()), "gm_variation": 100.0 * var,
               "pm_dm": fig["pm_dm"], "pm_cm": fig["pm_cm"]}
    same = {"loop": [lr.i_vdd, lr.v_out[0], lr.v_out[1]],
            "supply": [float(sr.i_vdd[half]), float(sr.v_outp[half]), float(sr.v_outn[half])]}
    same["vod"] = {"supply": float(vod[half])}
    bal = L.read_balanced(runs["balanced"], p, vdd / 2, {})
    figures["balanced_cm"] = 1e3 * abs(float(bal.cm_error))
    # the output CM error over the input CM (row icm_cm_error): the supply bench is the icm
    # bench's circuit (the closed loop of feedback factor 1, the input CM swept 0..VDD), on
    # its own grid; a sample reads the row from it by the icm bench's figure
    figures["icm_cm_error"] = CL.IcmResult(point=dict(p), vcm_in=sr.vcm_in, v_outp=sr.v_outp,
                                           v_outn=sr.v_outn, vocm=vdd / 2).figure_mV
    if "follow" in runs:
        fo = CL.read_follow_rows(runs["follow"], p, follow_cfg)
        figures["swing_ratio"] = float(fo["swing_ratio"])
        figures["swing_cm_move"] = float(fo["cm_move_mV"])
    s = FdaSample(seed=int(seed), figures=figures, a0=a0, vcm_in=np.round(sr.vcm_in, 9) + 0.0,
                  offset=offset,
                  cm_error=cm, cm_error_op=(lr.v_out[0] + lr.v_out[1]) / 2 - vdd / 2,
                  same_draw=same, i_vdd_worst=float(sr.i_vdd[w]),
                  branches_worst=float(sr.branches[w]), vcm_worst=round(float(sr.vcm_in[w]), 9) + 0.0,
                  gm_tot=g, balanced_cm_error=bal.cm_error)
    return s, lr


def run_fda_mc(kit: Kit, spec, design, netlist: Path, run_root: Path, n: int | None = None,
               workers: int = 2, seed: int | None = None) -> FdaMcResult:
    """``n`` samples (default ``benches.mc.n_ci``) of the whole FDA (``design``, schematic
    ``netlist``) at the spec's Monte Carlo point with ``benches.mc.variation``, per-sample
    seeds from ``seed`` (default ``benches.mc.seed``). Five ngspice runs per sample
    (loop gain, supply, gm view, the balanced-amplifier paper's unit, the unity-gain loop's
    sweeps up), each in
    ``run_root/s<seed>/<bench>``, and the PSRR and CMRR benches of
    :mod:`lithe_tiler.smallsig` looping over the samples (one run per worker, in
    ``run_root/<psrr|cmrr>/w<i>``, from the closed loop's nodeset in ``run_root/nodes``),
    ``workers`` runs at a time. Writes ``run_root/mc_samples.csv``
    (:func:`write_samples`)."""
    from .steps import sub_design
    mc = spec.benches["mc"]
    variation = _check_variation(str(mc["variation"]))
    n = int(mc["n_ci"]) if n is None else int(n)
    seed = int(mc["seed"]) if seed is None else int(seed)
    seeds = [int(s) for s in sample_seeds(seed, n)]
    p = mc_point(spec)
    root = Path(run_root)
    stage = sub_design(design)
    probe = A.write_probe_view(kit, netlist, design.cell, root / f"{design.cell}{A.PROBE_SUFFIX}.sp")
    gmview = write_gm_view(netlist, design.cell, stage.cell,
                           root / f"{design.cell}{GM_VIEW_SUFFIX}.sp")
    leaves = A.vdd_leaves(kit, design)
    # each sample's closed-loop operating point; the point's with no draw (the start of the
    # PSRR and CMRR benches) and the gm view's (the start of each sample's gm sweeps)
    starts = sample_nodes_runs(kit, design, Path(netlist), p, seeds, root, variation)
    (nom,) = SS.nodes_runs(kit, design, Path(netlist), [p], root / "nodes")
    gm_nodes = gm_view_nodes_run(kit, gmview, p, root / "gm_nodes", stage.operating,
                                 float(mc["vcm_step"]))
    sim.run_many(kit, [nom, gm_nodes] + starts, workers)
    nodes = {point_label(p): SS.read_nodes(nom)}
    gm_start = gm_view_start(gm_nodes)
    per = [fda_sample_runs(kit, design, stage, Path(netlist), probe, gmview, p, s, root,
                           spec.benches, variation, leaves, ns, loop_nodeset(r), gm_start)
           for s, ns, r in zip(seeds, sample_nodesets(starts), starts)]
    chunks = [[int(x) for x in c] for c in np.array_split(seeds, max(1, min(workers, n))) if c.size]
    rej = [(kind, c, SS.rejection_runs(kind, kit, design, Path(netlist), [p], c, variation,
                                       root / kind / f"w{i}", spec, nodes)[0])
           for kind in ("psrr", "cmrr") for i, c in enumerate(chunks)]
    # the PSRR and CMRR runs (each loops over a share of the samples, the longest runs of
    # the batch) go first, so that the samples' short runs fill the other workers
    sim.run_many(kit, [r for _, _, r in rej] + [r for runs in per for r in runs.values()],
                 workers)
    step = float(mc["vcm_step"])
    samples, loops = [], []
    for s, runs in zip(seeds, per):
        smp, lr = read_fda_sample(runs, p, s, leaves, step, spec.benches["follow"])
        samples.append(smp)
        loops.append(lr)
    by_seed = {x.seed: x for x in samples}
    for kind, c, run in rej:
        rr = SS.read_rejection(kind, run, p, c, {})
        for k, sd in enumerate(rr.seeds.tolist()):
            setattr(by_seed[int(sd)], f"{kind}_db", float(rr.sample_db()[k]))
            by_seed[int(sd)].same_draw["vod"][kind] = float(rr.offset[k])
    rows = tuple(r for r in FDA_ROWS if r in spec.rows and spec.rows[r].binding)
    config = dict(point=p, variation=variation, sections=model_sections(
        kit, p["mos"], variation, p["res"], p["cap"]), n=n, seed=seed, seeds=seeds,
        workers=int(workers), vcm_step=step, run_dir=str(root),
        benches={"loop": "loop_gain.sp.j2", "supply": "supply.sp.j2", "gm": "mc_gm.sp.j2",
                 "balanced": "balanced.sp.j2", "psrr": "psrr.sp.j2", "cmrr": "cmrr.sp.j2",
                 "follow": "follow.sp.j2"},
        netlists={"loop": probe[0].name, "supply": Path(netlist).name, "gm": gmview[0].name,
                  "balanced": Path(netlist).name, "psrr": Path(netlist).name,
                  "cmrr": Path(netlist).name, "follow": Path(netlist).name},
        loop_gain={k: spec.benches["loop_gain"][k] for k in ("cl", "fstart", "fstop", "ppd")},
        supply_vcm_step=A.supply_step_of(float(p["vdd"]), spec.benches["supply"]),
        balanced={k: float(spec.benches["balanced"][k]) for k in ("vin_p", "vin_n", "r_in", "r_f")})
    res = FdaMcResult(seed=seed, n=n, point=p, variation=variation, rows=rows, samples=samples,
                      vcm_gm=G.vcm_grid(float(p["vdd"]), step), loops=loops, config=config,
                      probe=probe, gmview=gmview)
    write_samples(res, root / SAMPLES_FILE)
    return res


def second_check(kit: Kit, spec, design, netlist: Path, stage_netlist: Path, res: FdaMcResult,
                 run_root: Path, workers: int = 2) -> dict:
    """The independent checks of a whole-FDA Monte Carlo (judged by
    :func:`lithe_tiler.flow.mc_xcheck_gate`):

    * on the sample nearest its limits (:func:`worst_sample`), drawn with its seed: both
      loops broken by L/C at the probe's break points (:func:`lc_run`, ``l_break`` and
      ``c_break`` of ``benches.crosscheck``): ``lc_dm`` and ``lc_cm`` (LoopFigures) beside
      the probe's ``loop`` (LoopResult); and the open-loop DC transfer (:func:`ol_run`):
      ``ol_offset`` (V, where it crosses vod = 0; nan if it does not) beside the sample's
      ``offset`` (V, its closed-loop offset at VDD/2);
    * ``supply``: every sample's supply current at its worst input CM against the sum of
      the channel currents leaving vdd there, [(label, uA, uA)];
    * ``gm_rows``: [(vcm V, gm_ac S, gm_dc S)]: the gm bench's AC gm_tot of the input stage
      alone (``stage_netlist``) at the Monte Carlo point against the gm view's DC-difference
      gm_tot with the draw at zero (variation None: the deck's own models).

    Runs in ``run_root`` (``lc``, ``ol``, ``gm_zero``, ``gm_ac``)."""
    from .steps import sub_design
    if not res.samples:
        raise McError("no Monte Carlo samples to check")
    i = worst_sample(spec, res.rows, [s.figures for s in res.samples])
    smp, lr = res.samples[i], res.loops[i]
    p, root = res.point, Path(run_root)
    cfg, lg = spec.benches["crosscheck"], spec.benches["loop_gain"]
    stage = sub_design(design)
    step = float(spec.benches["mc"]["vcm_step"])
    lc = lc_run(kit, res.probe, p, root / "lc", design.operating, lg, float(cfg["l_break"]),
                float(cfg["c_break"]), res.variation, smp.seed)
    ol = ol_run(kit, netlist, design.cell, p, root / "ol", design.operating, cfg, res.variation,
                smp.seed)
    zero = gm_view_run(kit, res.gmview, p, root / "gm_zero", stage.operating, step, None, [None])
    sim.run_many(kit, [lc, ol, zero], workers)
    (ac,) = G.run_gm(kit, stage_netlist, corners=[p["mos"]], vdds=[float(p["vdd"])],
                     temps=[float(p["temp"])], run_root=root / "gm_ac", workers=1, step=step,
                     operating_point=stage.operating)
    g0, _ = read_gm_view(zero, [None], float(p["vdd"]), step)[None]
    if ac.vcm.shape != res.vcm_gm.shape or np.max(np.abs(ac.vcm - res.vcm_gm)) > 1e-9:
        raise McError("the gm bench's grid differs from the Monte Carlo's")
    half = int(np.argmin(np.abs(smp.vcm_in - float(p["vdd"]) / 2)))
    lc_dm, lc_cm = read_lc(lc)
    return {"seed": smp.seed, "label": f"seed {smp.seed} ({worst_rows(spec, res.rows, smp.figures)})",
            "loop": lr, "lc_dm": lc_dm, "lc_cm": lc_cm,
            "ol_offset": read_ol_offset(ol), "offset": float(smp.offset[half]),
            "supply": [(f"seed {s.seed} Vcm {s.vcm_worst:.2f} V", 1e6 * s.i_vdd_worst,
                        1e6 * s.branches_worst) for s in res.samples],
            "gm_rows": [(float(v), float(a), float(d)) for v, a, d in
                        zip(res.vcm_gm, ac.gm_tot, g0)]}


def worst_rows(spec, rows, figures: dict) -> str:
    """``row value unit`` of the row nearest its limit (or furthest past it) on one
    sample (relative margin), for a label."""
    def key(r):
        v = _num(figures.get(r))
        return -math.inf if math.isnan(v) else spec.rows[r].margin(v) / abs(spec.rows[r].limit)
    r = min(rows, key=key)
    return f"{r} {_num(figures.get(r)):.4g} {spec.rows[r].unit}, the smallest margin"


# ------------------------------------------------------------------ verdicts and records
def failing_rows(spec, figures: dict, rows) -> list[str]:
    """The rows (of ``rows``) a sample's ``figures`` fail (:meth:`Row.passes`: a nan or
    missing figure fails)."""
    return [r for r in rows if not spec.rows[r].passes(_num(figures.get(r)))]


def _num(x) -> float:
    return math.nan if x is None else float(x)


def yields(spec, rows, seeds, figures: list[dict]) -> dict:
    """Yield per row and of all rows together: ``{"rows": {row: YieldVerdict}, "all":
    (passed, n, fraction), "failing": {seed: [rows]}}``; ``figures`` one dict per sample
    (row units), in ``seeds`` order."""
    from . import spec as S
    if len(seeds) != len(figures):
        raise McError(f"{len(seeds)} seeds for {len(figures)} samples")
    if not figures:
        raise McError("no Monte Carlo samples")
    per = {r: S.check_yield(spec, r, [_num(f.get(r)) for f in figures]) for r in rows}
    failing = {}
    for s, f in zip(seeds, figures):
        bad = failing_rows(spec, f, rows)
        if bad:
            failing[int(s)] = bad
    passed = len(figures) - len(failing)
    return {"rows": per, "all": (passed, len(figures), passed / len(figures)),
            "failing": failing}


def worst_sample(spec, rows, figures: list[dict]) -> int:
    """Index of the sample nearest to (or furthest past) a limit: the smallest relative
    margin (margin / |limit|) over ``rows``; a nan figure is the worst."""
    def key(f):
        m = []
        for r in rows:
            row = spec.rows[r]
            v = _num(f.get(r))
            m.append(-math.inf if math.isnan(v) else row.margin(v) / abs(row.limit))
        return min(m)
    return min(range(len(figures)), key=lambda i: key(figures[i]))


def write_samples(res: FdaMcResult, path: Path) -> Path:
    """One line per sample: seed, each row's figure, pm_dm, pm_cm, the worst offset and
    its Vcm_in, the output CM error at the operating point and the worst over the input
    CM with its Vcm_in, the balanced unit's CM error, PSRR and CMRR (``repr`` of each
    float: the same draw gives the same bytes)."""
    cols = list(res.rows) + ["pm_dm", "pm_cm"]
    lines = ["seed," + ",".join(cols) + ",offset_V,offset_vcm_V,cm_error_op_V,cm_error_V,"
             "cm_error_vcm_V,balanced_cm_error_V,psrr_dB,cmrr_dB"]
    for s in res.samples:
        off, vo = s.worst_offset()
        cm, vc = s.worst_cm_error()
        vals = [s.figures[c] for c in cols] + [off, vo, s.cm_error_op, cm, vc,
                                               s.balanced_cm_error, s.psrr_db, s.cmrr_db]
        lines.append(",".join([str(s.seed)] + [repr(float(v)) for v in vals]))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def info(res: FdaMcResult, y: dict) -> dict:
    """What the run records in ``run.info["mc"]``: per sample its seed, each row's figure,
    offset summary, output CM error (loop bench's operating point, worst over the input
    CM, the balanced-amplifier paper's unit), PSRR and CMRR; yield per row and of all rows; failing
    seeds."""
    out = []
    for s in res.samples:
        off, vo = s.worst_offset()
        cm, vc = s.worst_cm_error()
        out.append({"seed": s.seed,
                    "figures": {k: float(v) for k, v in s.figures.items()},
                    "offset_mV": {"worst": 1e3 * off, "vcm_in": vo,
                                  "over_vcm": [round(1e3 * float(x), 6) for x in s.offset]},
                    "cm_error_mV": {"op": 1e3 * s.cm_error_op, "worst": 1e3 * cm,
                                    "vcm_in": vc, "balanced": 1e3 * s.balanced_cm_error},
                    "psrr_db": s.psrr_db, "cmrr_db": s.cmrr_db})
    return {"point": dict(res.point), "variation": res.variation, "n": res.n,
            "seed": res.seed, "rows": list(res.rows),
            "vcm_in": [float(v) for v in res.samples[0].vcm_in] if res.samples else [],
            "samples": out,
            "yield": {r: {"passed": v.passed, "n": v.n, "yield": v.yield_}
                      for r, v in y["rows"].items()},
            "yield_all": {"passed": y["all"][0], "n": y["all"][1], "yield": y["all"][2]},
            "failing": {str(k): v for k, v in y["failing"].items()},
            "balanced": dict(res.config.get("balanced") or {})}


def lines(info_mc: dict) -> list[str]:
    """INFO lines of the whole-FDA Monte Carlo (``run.info["mc"]``) for the summary: yield
    per row and of all rows with the failing seeds and the range of its figure, the input
    offset over the input CM (worst first), the output CM error, the balanced unit's, PSRR
    and CMRR. A missing figure (nan) is the worst wherever it is taken (a range's ends, the
    largest error, the worst rejection, the first input CM of the offsets) and is counted."""
    from .steps import missing, span, worst_of
    if not info_mc or not info_mc.get("samples"):
        return []
    p, smp = info_mc["point"], info_mc["samples"]
    head = (f"MC of the whole FDA at {p['mos']} {p['vdd']:g} V {p['temp']:g} C "
            f"({info_mc['variation']}, n={info_mc['n']}, seed {info_mc['seed']})")
    out = []
    for r, y in info_mc["yield"].items():
        bad = [k for k, v in info_mc["failing"].items() if r in v]
        vals = [s["figures"][r] for s in smp]
        fin = [v for v in vals if not missing(v)]
        lo, hi = span(vals, None)
        rng = f"{lo:.4g} .. {hi:.4g}" + (
            f"; {len(vals) - len(fin)} of {len(vals)} samples with no figure"
            + (f", the others {min(fin):.4g} .. {max(fin):.4g}" if fin else "")
            if len(fin) < len(vals) else "")
        out.append(f"INFO {head}: {r} yield {y['passed']}/{y['n']} = {100 * y['yield']:.1f} % "
                   f"({rng})" + (f"; failing seeds {', '.join(bad)}" if bad else ""))
    a = info_mc["yield_all"]
    fail = info_mc["failing"]
    out.append(f"INFO {head}: all binding rows together yield {a['passed']}/{a['n']} = "
               f"{100 * a['yield']:.1f} %" + ("; failing seeds " + "; ".join(
                   f"{k} ({', '.join(v)})" for k, v in fail.items()) if fail else
                   "; no sample fails"))
    vcm = np.asarray(info_mc["vcm_in"], dtype=float)
    arr = np.array([s["offset_mV"]["over_vcm"] for s in smp], dtype=float)
    worst = np.max(np.abs(arr), axis=0)
    order = sorted(range(worst.size), key=lambda i: (0, 0.0) if math.isnan(worst[i])
                   else (1, -float(worst[i])))
    parts = []
    for i in order:
        j = int(np.argmax(np.abs(arr[:, i])))
        parts.append(f"{vcm[i]:.2f} V: |max| {worst[i]:.3f} mV (seed {smp[j]['seed']}), "
                     f"sigma {np.std(arr[:, i], ddof=1) if len(smp) > 1 else 0.0:.3f} mV")
    out.append("INFO MC input offset over the input CM, worst first: " + "; ".join(parts))
    op = np.array([s["cm_error_mV"]["op"] for s in smp])
    wc = [(abs(s["cm_error_mV"]["worst"]), s["cm_error_mV"]["worst"], s["cm_error_mV"]["vcm_in"],
           s["seed"]) for s in smp]
    w = worst_of(wc, "max", key=lambda t: t[0])
    bal = [(s["cm_error_mV"].get("balanced", math.nan), s["seed"]) for s in smp]
    fin = [b for b in bal if not missing(b[0])]
    ub = info_mc.get("balanced") or {}
    if fin or ub:
        arr_b = np.array([b[0] for b in fin])
        wb = worst_of(bal, "max", key=lambda b: abs(b[0]))
        stats = (f"mean {arr_b.mean():+.3f} mV, sigma "
                 f"{arr_b.std(ddof=1) if len(arr_b) > 1 else 0.0:.3f} mV, " if fin else "")
        out.append(f"INFO MC output CM error of the balanced-amplifier paper's unit (inputs "
                   f"{ub.get('vin_p', math.nan):g} V and {ub.get('vin_n', math.nan):g} V): "
                   f"{stats}largest {wb[0]:+.3f} mV (seed {wb[1]})"
                   + (f"; {len(bal) - len(fin)} of {len(bal)} samples with no figure"
                      if len(fin) < len(bal) else ""))
    for key, what in (("psrr_db", "PSRR"), ("cmrr_db", "CMRR")):
        v = [(s.get(key, math.nan), s["seed"]) for s in smp]
        fv = [x[0] for x in v if not missing(x[0])]
        lo = worst_of(v, "min", key=lambda x: x[0])
        med = f"median {float(np.median(fv)):.2f} dB, " if fv else ""
        out.append(f"INFO MC {what} (stretch row, the worse source): {med}worst {lo[0]:.2f} dB "
                   f"(seed {lo[1]}) over {len(v)} samples"
                   + (f", {len(v) - len(fv)} with no figure" if len(fv) < len(v) else ""))
    out.append(f"INFO MC output CM error (output CM - vocm): at Vcm_in = VDD/2 mean "
               f"{op.mean():+.3f} mV, sigma {op.std(ddof=1) if len(op) > 1 else 0.0:.3f} mV, "
               f"largest |{np.max(np.abs(op)):.3f}| mV; over the input CM largest "
               f"{w[1]:+.3f} mV at Vcm_in {w[2]:.2f} V (seed {w[3]})")
    return out
