"""Input-stage transconductance over the input common-mode range ("Constant transconductance
rail-to-rail FDA design with continuous time common-mode feedback", sec. 1.2).

Bench ``benches/gm.sp.j2`` drives the cell differentially (vid = v(inp) - v(inn)) with the
four drains held at the folding-node voltages from the design's ``operating`` block, sweeps
the common mode Vcm from 0 to VDD and takes, at each point, by AC at 1 Hz:

* ``gm_n = d(Id1 - Id2)/dvid`` (N pair, drains dn1/dn2),
* ``gm_p = d(Id4 - Id3)/dvid`` (P pair, drains dp1/dp2; Id = current out of the drain),
* ``gm_tot = gm_n + gm_p`` -- the two add like this into a folded cascode,

plus the pair currents ``i_n = Id1 + Id2`` and ``i_p = Id3 + Id4`` from a DC sweep.

gm variation (fixed definition) = (max - min) / mean of gm_tot over the sweep.
One pair conducts at each end when i_n(0) < 1 % of i_n(VDD) and i_p(VDD) < 1 % of i_p(0).

Bench ``benches/gm_dc.sp.j2`` gives the same gm_tot by the derivative of a DC differential
sweep, for :func:`dc_crosscheck`.

Both benches instantiate the cell by its pin names, so a parasitic netlist with the same
pins (in any order) runs through them unchanged.

Units: V, A, S, degrees C.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import math

import numpy as np

from . import sim
from .design import Design, load_design
from .kit import Kit
from .netlist import render_cell

#: the input stage's pins (nm, M6's diode, is left open: the bench drives no current into it)
PINS = ("vdd", "vss", "inp", "inn", "dn1", "dn2", "dp1", "dp2", "ibias", "vb5", "nm")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
VDDS = (3.0, 3.3)
TEMPS = (-40.0, 27.0, 125.0)
SEED = 1                       # fixed ngspice seed (the gm benches draw nothing random)
_OP_KEYS = ("ibias", "vb5", "fold_n", "fold_p")


@dataclass
class GmResult:
    """gm over common mode at one (corner, VDD, temperature).

    Arrays are over ``vcm`` (V): gm in S, pair currents in A. ``variation`` is a fraction.
    ``config`` records what the bench ran (lib file and section, vdd, temp, step, fold
    voltages, ibias, vb5, netlist, run folder).
    """
    corner: str
    vdd: float
    temp: float
    vcm: np.ndarray
    gm_tot: np.ndarray
    gm_n: np.ndarray
    gm_p: np.ndarray
    i_n: np.ndarray
    i_p: np.ndarray
    variation: float
    config: dict = field(default_factory=dict)
    i_vdd: np.ndarray | None = None     # A, current into the vdd pin (MB8 + M8 branch)
    n_off: float = float("nan")         # i_n(Vcm=0) / i_n(Vcm=VDD)
    p_off: float = float("nan")         # i_p(Vcm=VDD) / i_p(Vcm=0)

    @property
    def label(self) -> str:
        return f"{self.corner} {self.vdd:g}V {self.temp:g}C"

    def one_pair_ok(self, limit: float) -> bool:
        """Exactly one pair conducts at each end of the sweep (:func:`one_pair`; ``limit``
        the spec's ``benches.gm.one_pair_frac``)."""
        return one_pair(self.i_n, self.i_p, limit)[0]


def variation(gm_tot) -> float:
    """(max - min) / mean of a gm_tot curve (fraction)."""
    g = np.asarray(gm_tot, dtype=float)
    if g.size == 0 or not np.all(np.isfinite(g)):
        raise ValueError("gm_tot is empty or not finite")
    m = float(np.mean(g))
    if m <= 0:
        raise ValueError(f"mean gm_tot {m:g} S is not positive (sign convention broken?)")
    return float((g.max() - g.min()) / m)


def one_pair(i_n, i_p, limit: float) -> tuple[bool, float, float]:
    """Exactly one pair conducts at each end of a sweep from Vcm = 0 to VDD.

    ``i_n``, ``i_p``: pair currents (A) over the sweep. Returns ``(ok, n_off, p_off)`` with
    ``n_off = |i_n(0)| / i_n(VDD)`` and ``p_off = |i_p(VDD)| / i_p(0)``; ok when both are
    under ``limit`` (fraction). A pair with no current at its own rail is not ok.
    """
    i_n = np.asarray(i_n, dtype=float)
    i_p = np.asarray(i_p, dtype=float)
    n_off = float(abs(i_n[0]) / i_n[-1]) if i_n[-1] > 0 else float("inf")
    p_off = float(abs(i_p[-1]) / i_p[0]) if i_p[0] > 0 else float("inf")
    return bool(n_off < limit and p_off < limit), n_off, p_off


def vcm_grid(vdd: float, step: float) -> np.ndarray:
    """0 .. VDD in ``step`` (V); VDD must be a whole number of steps."""
    n = round(vdd / step)
    if n < 2 or abs(n * step - vdd) > 1e-9:
        raise ValueError(f"VDD {vdd} V is not a whole number of {step} V steps")
    return np.round(np.arange(n + 1) * step, 9)


def operating(kit: Kit, design: Design | None = None, operating: dict | None = None) -> dict:
    """Bench operating point (ibias A, vb5 V, fold_n V, fold_p V) from the design file."""
    op = dict(operating) if operating is not None else \
        dict((design or load_design(kit)).operating)
    missing = [k for k in _OP_KEYS if k not in op]
    if missing:
        raise ValueError(f"operating point lacks {missing}")
    return {k: float(op[k]) for k in _OP_KEYS}


def write_cell(design: Design, path: Path, dummies=()) -> Path:
    """Write the schematic netlist (X-style ``.subckt``) of a design to ``path``."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render_cell(design, "x", dummies))
    return path


#: how a bench loads the MOS models: the corner alone, with local mismatch (every leaf its
#: own draw), or global (process) and local variation together
VARIATIONS = (None, "local", "global+local")


def model_lines(kit: Kit, corner: str, variation: str | None = None, res: str | None = None,
                cap: str | None = None) -> str:
    """The deck lines that load the models of a gm bench.

    Without ``res``/``cap``: the MOS corner's library only, ``.lib <file> <section>``
    (``variation`` None) or its ``_mismatch`` section (``"local"``); ``"global+local"``
    needs the RES and CAP corners. With ``res`` and ``cap`` (names of the kit's RES/CAP
    corners, as the spec pairs them): :meth:`lithe_tiler.kit.Kit.model_block`, the lines
    the whole-FDA benches load, so one seed draws the same global parameters in both."""
    if variation not in VARIATIONS:
        raise ValueError(f"variation {variation!r} is not one of {VARIATIONS}")
    if (res is None) != (cap is None):
        raise ValueError("give both the RES and the CAP corner, or neither")
    if res is not None:
        return kit.model_block(corner, res, cap, variation)
    if variation == "global+local":
        raise ValueError("global+local variation needs the RES and CAP corners (the kit's "
                         "_stat sections of all three libraries are loaded together)")
    lib, section = sim.model_lib(kit, corner, mismatch=variation == "local")
    return f".lib {lib} {section}"


def _cell_ctx(kit: Kit, netlist_path: Path, corner: str, op: dict, mismatch=False,
              variation: str | None = None, res: str | None = None, cap: str | None = None,
              pins=PINS) -> dict:
    """Template context of the gm benches: the cell and its pins (every one of ``pins``,
    no other), the MOS library and section of the corner (``mismatch``: its ``_mismatch``
    section) and the deck lines that load the models (``models``, :func:`model_lines`
    with ``variation`` -- ``mismatch`` alone means ``"local"`` -- ``res`` and ``cap``)."""
    name, ports = sim.subckt_ports(netlist_path, required=pins)
    extra = [p for p in ports if p not in pins]
    if extra:
        raise ValueError(f"{Path(netlist_path).name}: subckt {name} has pins {extra} "
                         f"that the bench does not drive")
    if mismatch and variation is None:
        variation = "local"
    lib, section = sim.model_lib(kit, corner, mismatch=variation == "local")
    return dict(netlist=sim.CELL_FILE, cell=name, ports=ports, lib=lib, section=section,
                models=model_lines(kit, corner, variation, res, cap), variation=variation,
                seed=SEED, **op)


def _gm_run(kit, netlist_path, corner, points, run_dir, op, settle=False) -> sim.Run:
    ctx = _cell_ctx(kit, netlist_path, corner, op)
    deck = sim.render_bench("gm", points=points, settle=settle, **ctx)
    outs = tuple(f"gm_{k}_{s}.dat" for k in range(len(points)) for s in ("op", "ac"))
    return sim.Run(f"gm_{corner}", Path(run_dir), deck, outs, netlist=Path(netlist_path))


def run_gm(kit: Kit, netlist_path, corners=CORNERS, vdds=VDDS, temps=TEMPS, run_root=None,
           workers: int = 2, step: float = 0.025, operating_point: dict | None = None,
           ) -> list[GmResult]:
    """gm_tot over Vcm = 0..VDD (``step`` V) at every corner x VDD x temperature.

    One ngspice process per corner (all VDDs and temperatures looped inside its
    ``.control``), ``workers`` processes at a time, each in ``run_root/<corner>``.
    ``operating_point`` defaults to the ``operating`` block of designs/input_stage.yaml.
    Results are ordered corner, VDD, temperature.
    """
    if run_root is None:
        raise ValueError("run_root is required (a folder under build/)")
    plan = plan_gm(kit, netlist_path, corners, vdds, temps, run_root, step, operating_point,
                   per_corner=True)
    sim.run_many(kit, [run for _, _, run in plan], workers)
    return read_gm(kit, netlist_path, plan, step, operating_point)


def plan_gm(kit: Kit, netlist_path, corners, vdds, temps, run_root, step: float = 0.025,
            operating_point: dict | None = None, per_corner: bool = False) -> list:
    """The ngspice runs of :func:`run_gm`, not yet run: [(corner, points, Run)], one run
    per corner in ``run_root/<corner>`` (``per_corner``), or, with one corner, VDD and
    temperature, one run in ``run_root`` itself."""
    if run_root is None:
        raise ValueError("run_root is required (a folder under build/)")
    op = operating(kit, operating=operating_point)
    netlist_path = Path(netlist_path)
    plan = []
    for corner in corners:
        points = []
        for vdd in vdds:
            grid = vcm_grid(vdd, step)
            for t in temps:
                points.append(dict(vdd=float(vdd), temp=float(t), sweep=(0.0, float(vdd), step),
                                   vcms=list(grid)))
        folder = Path(run_root) / corner if per_corner else Path(run_root)
        plan.append((corner, points, _gm_run(kit, netlist_path, corner, points, folder, op)))
    if not per_corner and len(plan) * len(plan[0][1]) != 1:
        raise ValueError("a run of its own holds one corner, VDD and temperature")
    return plan


def read_gm(kit: Kit, netlist_path, plan: list, step: float,
            operating_point: dict | None = None) -> list[GmResult]:
    """The results of the runs of ``plan`` (:func:`plan_gm`), once they ran."""
    op = operating(kit, operating=operating_point)
    netlist_path = Path(netlist_path)
    out = []
    for corner, points, run in plan:
        lib, section = sim.model_lib(kit, corner)
        for k, p in enumerate(points):
            out.append(_read_point(run.run_dir, k, corner, p, dict(
                lib=Path(lib).name, section=section, vdd=p["vdd"], temp=p["temp"], step=step,
                fold_n=op["fold_n"], fold_p=op["fold_p"], ibias=op["ibias"], vb5=op["vb5"],
                drain_n=p["vdd"] - op["fold_n"], drain_p=op["fold_p"],
                netlist=netlist_path.name, run_dir=str(run.run_dir), bench="gm.sp.j2")))
    return out


def _read_point(run_dir: Path, k: int, corner: str, p: dict, config: dict) -> GmResult:
    ac = _read_ac(run_dir / f"gm_{k}_ac.dat")
    opd = sim.read_wrdata(run_dir / f"gm_{k}_op.dat", ["i_n", "i_p", "i_vdd"], scale="vcm")
    _check_settled(run_dir, opd["i_vdd"])
    vcm = np.asarray(p["vcms"], dtype=float)
    if ac["vcm"].shape != vcm.shape or np.max(np.abs(ac["vcm"] - vcm)) > 1e-6:
        raise sim.SimError(f"{run_dir}: AC points {ac['vcm'].size} do not match the "
                           f"{vcm.size} asked for")
    if opd["vcm"].shape != vcm.shape or np.max(np.abs(opd["vcm"] - vcm)) > 1e-6:
        raise sim.SimError(f"{run_dir}: DC sweep grid ({opd['vcm'].size} points) differs "
                           f"from the AC grid ({vcm.size})")
    gm_tot = ac["gm_n"] + ac["gm_p"]
    i_n, i_p = opd["i_n"], opd["i_p"]
    _, n_off, p_off = one_pair(i_n, i_p, 1.0)
    return GmResult(corner=corner, vdd=p["vdd"], temp=p["temp"], vcm=vcm, gm_tot=gm_tot,
                    gm_n=ac["gm_n"], gm_p=ac["gm_p"], i_n=i_n, i_p=i_p,
                    variation=variation(gm_tot),
                    config=config, i_vdd=opd["i_vdd"], n_off=n_off, p_off=p_off)


def _read_ac(path: Path) -> dict:
    """AC rows of the gm bench (written from high to low Vcm), sorted by Vcm."""
    ac = sim.read_wrdata(path, ["vcm", "gm_n", "gm_p"])
    order = np.argsort(ac["vcm"], kind="stable")
    return {k: v[order] for k, v in ac.items()}


def _check_settled(run_dir: Path, i_vdd: np.ndarray, tol: float = 0.2) -> None:
    """The vdd pin feeds only MB8 and M8 (both set by ibias), so its current is flat over
    Vcm. A point off the median by more than ``tol`` (fraction) means an unsettled
    operating point (or M8 out of saturation): stop, do not report it."""
    med = float(np.median(i_vdd))
    bad = np.nonzero(np.abs(i_vdd - med) > tol * abs(med))[0]
    if med <= 0 or bad.size:
        first = int(bad[0]) if bad.size else -1
        raise sim.SimError(f"{run_dir}: supply current off its median {med:.4g} A at "
                           f"{bad.size} sweep point(s) (first index {first}): unsettled "
                           f"operating point, or M8 out of saturation")


def dc_crosscheck(kit: Kit, netlist_path, corner: str, vdd: float, temp: float, vcms,
                  run_dir, operating_point: dict | None = None, vid_step: float = 1e-3,
                  ) -> list[tuple[float, float, float]]:
    """``[(vcm, gm_ac, gm_dc)]`` (V, S, S): gm_tot by AC (gm bench) and by the central
    difference of a DC differential sweep (+-``vid_step`` V, gm_dc bench) at each ``vcms``.
    Both benches run in ``run_dir`` (sub-folders ``ac`` and ``dc``)."""
    op = operating(kit, operating=operating_point)
    netlist_path = Path(netlist_path)
    vcms = sorted(float(v) for v in vcms)
    p = dict(vdd=float(vdd), temp=float(temp), sweep=(0.0, float(vdd), float(vdd) / 10),
             vcms=vcms)
    ac_run = _gm_run(kit, netlist_path, corner, [p], Path(run_dir) / "ac", op, settle=True)
    ctx = _cell_ctx(kit, netlist_path, corner, op)
    deck = sim.render_bench("gm_dc", vdd=float(vdd), temp=float(temp), vcms=vcms,
                            vid_max=2 * vid_step, vid_step=vid_step, **ctx)
    dc_run = sim.Run(f"gm_dc_{corner}", Path(run_dir) / "dc", deck,
                     tuple(f"gmdc_{j}.dat" for j in range(len(vcms))), netlist=netlist_path)
    sim.run_many(kit, [ac_run, dc_run], workers=2)
    ac = _read_ac(ac_run.run_dir / "gm_0_ac.dat")
    rows = []
    for j, vc in enumerate(vcms):
        d = sim.read_wrdata(dc_run.run_dir / f"gmdc_{j}.dat", ["idiff_n", "idiff_p"], scale="vid")
        itot = d["idiff_n"] + d["idiff_p"]
        hi = int(np.argmin(np.abs(d["vid"] - vid_step)))
        lo = int(np.argmin(np.abs(d["vid"] + vid_step)))
        if abs(d["vid"][hi] - vid_step) > 1e-9 or abs(d["vid"][lo] + vid_step) > 1e-9:
            raise sim.SimError(f"{dc_run.run_dir}: DC sweep lacks vid = +-{vid_step} V")
        gm_dc = float((itot[hi] - itot[lo]) / (d["vid"][hi] - d["vid"][lo]))
        gm_ac = float(ac["gm_n"][j] + ac["gm_p"][j])
        rows.append((vc, gm_ac, gm_dc))
    return rows


def ac_dc_agree(rows, tol: float) -> tuple[bool, float]:
    """Whether every ``(vcm, gm_ac, gm_dc)`` row agrees within ``tol`` (fraction of gm_dc).

    Returns ``(ok, worst relative difference)``. A sign flip or a factor of 2 fails; a
    missing figure (NaN) anywhere fails, whatever its place among the rows.
    """
    worst = 0.0
    for _, a, d in rows:
        if not d > 0 or not math.isfinite(a):
            return False, float("inf")
        worst = max(worst, abs(a - d) / d)
    return worst <= tol, worst


def crossover_vcm(r: GmResult) -> float:
    """Common mode (V) where the N pair's gm first reaches the P pair's."""
    idx = np.nonzero(r.gm_n >= r.gm_p)[0]
    if idx.size == 0:
        raise ValueError(f"{r.label}: gm_n never reaches gm_p")
    return float(r.vcm[idx[0]])


def worst(results: list[GmResult]) -> GmResult:
    """The result with the largest gm variation."""
    return max(results, key=lambda r: r.variation)
