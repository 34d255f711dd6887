"""Mismatch Monte Carlo of the input stage: gm variation and input offset per run.

Bench ``benches/mc.sp.j2`` loads the corner's ``_mismatch`` model section (every leaf
draws its own local variation) and, per sample, re-parses the netlist with ``setseed N``
then ``mc_source`` inside one ``.control`` loop -- the seeding that reproduces (parse-time
``agauss`` ignores ``rndseed``). The per-sample seeds are drawn from ``seed`` by numpy's
default generator, so one ``seed`` gives the same ``n`` runs whatever ``workers`` is.

Per sample:

* gm_tot over Vcm = 0..VDD by the central difference of two DC sweeps of Vcm at
  vid = -dv and +dv (dv = 1 mV). The Vcm step is 50 mV (coarser than the 25 mV of the
  gm row, to keep 40 runs in about a minute); DC difference and AC agree to far better
  than 1 % (see :func:`lithe_tiler.gm.dc_crosscheck`). gm variation = (max - min) / mean.
* input offset (V): the vid at which the total differential output current of both
  pairs, (Id1 - Id2) + (Id4 - Id3), crosses zero, at Vcm = VDD / 2 (a DC sweep of vid,
  0.5 mV steps, interpolated).

Yield of a row = fraction of runs at or under its limit (:func:`yield_of`; the limit is
the caller's, from the spec).

Units: V, A, S, degrees C.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import gm as G
from . import sim
from .kit import Kit

MC_STEP = 0.05          # V, Vcm step of the MC gm sweep
MC_DV = 1e-3            # V, +-vid for the gm difference
OFF_SPAN = 0.02         # V, vid range searched for the offset
OFF_STEP = 5e-4         # V
SEED_MAX = 10**8        # per-sample seeds are 1 .. SEED_MAX-1


@dataclass
class McResult:
    """``n`` mismatch runs: ``variation`` (fraction) and ``offset`` (V) per run.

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


def sample_seeds(seed: int, n: int) -> np.ndarray:
    """``n`` distinct ngspice seeds drawn from ``seed`` (numpy default RNG).

    Seeds stay below 1e8 so that ``wrdata`` (9 significant digits) writes them exactly:
    the bench tags every data row with its sample's seed."""
    if n < 1:
        raise ValueError("n must be >= 1")
    rng = np.random.default_rng(int(seed))
    got: list[int] = []
    seen: set[int] = set()
    while len(got) < n:
        v = int(rng.integers(1, SEED_MAX))
        if v not in seen:
            seen.add(v)
            got.append(v)
    return np.asarray(got, dtype=np.int64)


def yield_of(values, limit: float) -> float:
    """Fraction of ``values`` at or under ``limit`` (NaN counts as a failure)."""
    v = np.asarray(values, dtype=float)
    if v.size == 0:
        raise ValueError("no values")
    return float(np.sum(np.isfinite(v) & (v <= limit)) / v.size)


def run_mc(kit: Kit, netlist_path, n: int = 40, seed: int = 1, vdd: float = 3.0,
           corner: str = "tt", temp: float = 27.0, run_dir=None, workers: int = 1,
           operating_point: dict | None = None, step: float = MC_STEP) -> McResult:
    """``n`` fixed-seed mismatch runs at (``corner``, ``vdd``, ``temp``).

    The samples are split over ``workers`` ngspice processes, each in its own folder
    ``run_dir/w<i>``; results do not depend on ``workers``.
    """
    if run_dir is None:
        raise ValueError("run_dir is required (a folder under build/)")
    op = G.operating(kit, operating=operating_point)
    netlist_path = Path(netlist_path)
    ctx = G._cell_ctx(kit, netlist_path, corner, op, mismatch=True)
    ctx.pop("seed")
    seeds = sample_seeds(seed, n)
    grid = G.vcm_grid(vdd, step)
    vcm_off = round(vdd / 2, 9)
    workers = max(1, min(int(workers), n))
    chunks = [c for c in np.array_split(seeds, workers) if c.size]
    runs = []
    for i, chunk in enumerate(chunks):
        deck = sim.render_bench("mc", vdd=float(vdd), temp=float(temp), seeds=[int(s) for s in chunk],
                                step=step, dv=MC_DV, vcm_off=vcm_off, off_span=OFF_SPAN,
                                off_step=OFF_STEP, **ctx)
        runs.append(sim.Run(f"mc_{corner}", Path(run_dir) / f"w{i}", deck,
                            ("mc_m.dat", "mc_p.dat", "mc_off.dat"), netlist=netlist_path))
    sim.run_many(kit, runs, workers)
    variation, offset, curves = [], [], []
    for run, chunk in zip(runs, chunks):
        m = _by_sample(run.run_dir / "mc_m.dat", ["smp", "itot", "i_vdd"], "vcm", chunk, grid)
        p = _by_sample(run.run_dir / "mc_p.dat", ["smp", "itot", "i_vdd"], "vcm", chunk, grid)
        o = _by_sample(run.run_dir / "mc_off.dat", ["smp", "itot"], "vid", chunk, None)
        for s in chunk:
            G._check_settled(run.run_dir, m[s]["i_vdd"])
            G._check_settled(run.run_dir, p[s]["i_vdd"])
            g = (p[s]["itot"] - m[s]["itot"]) / (2 * MC_DV)
            curves.append(g)
            variation.append(G.variation(g))
            offset.append(_zero_crossing(o[s]["vid"], o[s]["itot"], run.run_dir, int(s)))
    lib, section = sim.model_lib(kit, corner, mismatch=True)
    config = dict(lib=Path(lib).name, section=section, corner=corner, vdd=float(vdd),
                  temp=float(temp), step=step, dv=MC_DV, vcm_offset=vcm_off,
                  fold_n=op["fold_n"], fold_p=op["fold_p"], ibias=op["ibias"], vb5=op["vb5"],
                  drain_n=float(vdd) - op["fold_n"], drain_p=op["fold_p"],
                  netlist=netlist_path.name, run_dir=str(run_dir), workers=workers,
                  bench="mc.sp.j2", gm_method="DC central difference +-dv")
    return McResult(seed=int(seed), n=int(n), variation=np.asarray(variation),
                    offset=np.asarray(offset), config=config, seeds=seeds, vcm=grid,
                    gm_tot=np.asarray(curves))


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
