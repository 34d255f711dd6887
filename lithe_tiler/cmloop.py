"""The common-mode loop under signal: the benches of the whole FDA as a balanced SAR
driver, and their second methods.

Benches (one Jinja2 file each in ``benches/``, one ngspice run per PVT point, the point's
MOS, RES and CAP libraries loaded through :func:`lithe_tiler.amp.point_ctx`, so that each
runs unchanged under Monte Carlo with a ``seed`` and ``variation``):

* ``icm`` -- the output CM error at the operating point over the input CM 0..VDD: the FDA
  in its closed loop of feedback factor 1 (ideal VCVS, as the loop-gain and supply
  benches), one DC sweep of the input CM from 0 up. Row ``icm_cm_error``: the largest
  |vout_cm - vocm| (mV). Second method (``icm_op``, gate ``xcheck_icm``): the same loop
  solved afresh by one operating point at each of ``check_points`` input CMs (evenly
  0..VDD) and at the sweep's worst, at the nominal point and the row's worst; each
  against the sweep within ``xcheck_mV``.
* ``follow`` -- the FDA as the SAR driver: a unity-gain resistive loop (``r_in``,
  ``r_f``, CL per side), the differential source Vd swept by four DC sweeps: up from 0 to
  each end (continued from the state at 0) and fresh from each end back to 0 (ngspice
  starts every DC sweep from its own operating point, which is what finds a second CM
  state; a continued sweep or a slow ramp stays on the first). The ends are the point's
  required swing (``required``: 2.0 V at VDD 3.0 V, 2.2 V at 3.3 V) plus ``beyond``.
  Rows, from the sweeps up from 0: ``swing_ratio`` -- the largest |Vd| up to which
  |vod - Vd| <= ``follow_mV`` on both sides (interpolated; the sweep's end when it never
  leaves the band), over the required swing; ``swing_cm_move`` -- the largest
  |vout_cm(Vd) - vout_cm(0)| over |Vd| <= the required swing (mV).
  Gates: ``one_state`` -- at every point the output CM of the sweeps up from 0 against
  that of the fresh sweeps from each end, on the same Vd grid: no difference above
  ``state_mV``; ``one_state_kick`` -- at the point of the largest such difference (a
  missing one is the largest), the loop held at the Vd of that difference (the required
  swing when none differs), a CM current kick up then down (``kick``): the output CM
  after each kick back within ``state_mV`` of before; ``xcheck_follow`` (second method,
  ``follow_ramp``) -- a slow transient ramp of Vd (0 up to +end, back, down to -end) at
  the nominal point and each row's worst: its swing and CM movement against the DC
  sweeps' within ``xcheck_swing_V`` and ``xcheck_cm_mV``.
* ``thd`` -- THD of vod at ``vpp`` differential, ``freq``, in the same unity-gain loop
  (stretch row ``thd``, dB, harmonics 2..``harmonics``): ngspice's ``fourier`` over the
  last period. Second method (gate ``xcheck_thd``, every point): the FFT of vod over all
  ``periods`` analysed periods (Python, resampled uniformly), within ``xcheck_db``.

* ``balanced_lg`` -- the loop gains where the FDA is used: the balanced-amplifier paper's
  unit (``benches.balanced``, as ``large.bench_balanced`` runs it, at its points) with
  Tian's probe at both outputs of the probe view, the unit's feedback resistors, CL and
  the CMFB sense on the far side (four AC runs, as the ``loop_gain`` bench: T > 0 at DC
  is negative feedback). Gate ``balanced_cm_loop`` (every point): the CM return ratio
  positive at DC, at least ``cm_db_min`` dB, at least ``cm_pm_min`` degrees of margin
  (``benches.balanced_lg``); the differential loop's gain, crossing and margin in the
  unit are printed beside the unity-feedback loop's, with no limit. Second method
  (``balanced_lg_lc``, gate ``xcheck_balanced_cm_loop``, at the nominal point and the
  least CM return ratio): Blackman's impedance relation at the outputs -- the output
  CM's impedance at ``f0`` with the loop closed and with every CM path (the CMFB sense
  gates, the FDA's input CM) broken by a large L/C at the FDA's pins, loads kept:
  T = z_open / z_closed - 1, within ``xcheck_db`` dB and of the same sign.

The balanced-amplifier paper's unit (``large.bench_balanced``) gives the ``balanced_cm``
row. :func:`lines` gives the INFO lines the summary prints.

Units: V, A, F, s, Hz, dB, degrees C; CM errors and movements in mV where a name says so.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import amp as A
from . import sim
from .design import Design
from .kit import Kit
from .spec import point_label


class CmLoopError(ValueError):
    """A design, setting or result the CM-loop benches cannot use."""


def _row(path: Path, n: int) -> list[float]:
    vals = Path(path).read_text().split()
    if len(vals) != n:
        raise sim.SimError(f"{path}: {len(vals)} values, the bench wrote {n}")
    return [float(v) for v in vals]


def abs_gate(name: str, what: str, pairs: list, tol: float, unit: str, scale: float = 1.0):
    """A figure against its second method by an absolute tolerance: ``pairs`` [(label,
    first, second)] in the same unit (shown times ``scale`` in ``unit``); each
    |first - second| <= ``tol`` (in the shown unit). A missing (nan) or infinite value
    fails (the worst is then infinite); no pair fails."""
    from . import steps
    bad, lines, worst = [], [], 0.0
    for lab, a, b in pairs:
        a, b = float(a) * scale, float(b) * scale
        line = f"{lab}: {a:.6g} vs {b:.6g} {unit}"
        lines.append(line)
        d = abs(a - b)
        if not math.isfinite(d):
            worst = math.inf
            bad.append(line)
            continue
        worst = steps.worst_value([worst, d], "max")
        if not d <= tol:
            bad.append(line)
    ok = bool(pairs) and not bad
    return steps.Gate(name, ok, f"{what} at {len(pairs)} points: worst difference "
                      f"{worst:.3g} {unit} (limit {tol:g} {unit})"
                      + ("" if pairs else "; no point ran")
                      + (f"; off at {'; '.join(bad[:3])}" if bad else ""),
                      {"pairs": [[lab, float(a), float(b)] for lab, a, b in pairs],
                       "worst": worst, "tol": tol, "unit": unit, "lines": lines})


# ------------------------------------------------------------------ icm
ICM_FILES = ("icm.dat",)


@dataclass
class IcmResult:
    """The icm bench at one PVT point: over ``vcm_in`` (V, rising) the outputs (V);
    ``vocm`` (V)."""
    point: dict
    vcm_in: np.ndarray
    v_outp: np.ndarray
    v_outn: np.ndarray
    vocm: float
    config: dict = field(default_factory=dict)

    @property
    def cm_error(self) -> np.ndarray:
        """vout_cm - vocm over the input CM (V)."""
        return (self.v_outp + self.v_outn) / 2 - self.vocm

    @property
    def worst(self) -> int:
        """Index of the largest |CM error| (a missing one, nan, is the largest)."""
        from .steps import worst_index
        return worst_index(np.abs(self.cm_error).tolist(), "max")

    @property
    def figure_mV(self) -> float:
        """The row's figure: the largest |vout_cm - vocm| over the sweep (mV); nan when
        any point has none."""
        return 1e3 * abs(float(self.cm_error[self.worst]))


def icm_step_of(vdd: float, cfg: dict) -> float:
    """The input-CM step (V): at most ``cfg["vcm_step"]``, VDD a whole number of steps."""
    n = math.ceil(round(vdd / float(cfg["vcm_step"]), 9))
    return vdd / n


def icm_runs(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path, cfg: dict,
             cl: float, variation: str | None = None, seed: int | None = None) -> list:
    """One icm run per point (not yet run); ``cfg``: ``benches.icm``."""
    return A.point_runs(kit, design.operating, A._cell(netlist, design.cell), points, run_root,
                        "icm", ICM_FILES, lambda ctx: {
                            "cl": float(cl), "vcm_step": icm_step_of(ctx["vdd"], cfg)},
                        variation, seed, netlist=netlist)


def read_icm(run: sim.Run, p: dict, vocm: float, config: dict) -> IcmResult:
    """The icm bench's file of one run as an :class:`IcmResult`."""
    s = sim.read_wrdata(Path(run.run_dir) / "icm.dat", ["outp", "outn"], scale="vcm")
    if s["vcm"].size < 2 or np.any(np.diff(s["vcm"]) <= 0):
        raise sim.SimError(f"{run.run_dir}: the icm sweep's input CM does not rise")
    return IcmResult(point=dict(p), vcm_in=s["vcm"], v_outp=s["outp"], v_outn=s["outn"],
                     vocm=float(vocm), config=config)


def run_icm(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path, cfg: dict,
            cl: float, workers: int = 2, variation: str | None = None,
            seed: int | None = None) -> list[IcmResult]:
    """The icm bench at every point."""
    return A.read_points(
        kit, design.operating, icm_runs(kit, design, netlist, points, run_root, cfg, cl,
                                        variation, seed), points,
        lambda run, p, ctx: read_icm(run, p, ctx["vocm"], A.ran_config(
            ctx, "icm.sp.j2", netlist, run.run_dir, cl=float(cl),
            vcm_step=icm_step_of(ctx["vdd"], cfg))), workers, variation, seed)


def icm_check_vcms(vdd: float, n: int, worst_vcm: float) -> list[float]:
    """The input CMs of the second method: ``n`` evenly over 0..VDD (both ends), and the
    sweep's worst when it is not one of them."""
    if n < 2:
        raise CmLoopError(f"benches.icm.check_points = {n}: at least 2 (both ends)")
    v = [round(vdd * i / (n - 1), 9) for i in range(n)]
    w = round(float(worst_vcm), 9)
    return v + ([w] if math.isfinite(w) and all(abs(w - x) > 1e-9 for x in v) else [])


def icm_op_run(kit: Kit, design: Design, netlist: Path, p: dict, vcms: list, run_dir: Path,
               cl: float) -> sim.Run:
    """The second method at one point: one operating point at each of ``vcms`` (V)."""
    name, ports = A._cell(netlist, design.cell)
    ctx = A.point_ctx(kit, p, design.operating)
    deck = sim.render_bench("icm_op", netlist=sim.CELL_FILE, cell=name, ports=ports, conn={},
                            cl=float(cl), vcms=[float(v) for v in vcms], **ctx)
    return sim.Run("icm_op", Path(run_dir), deck,
                   tuple(f"icm_op_{i}.dat" for i in range(len(vcms))), netlist=Path(netlist))


def read_icm_op(run: sim.Run, vocm: float) -> list[float]:
    """The output CM error (V) of each operating point of the second method."""
    out = []
    for f in run.outputs:
        a, b = _row(Path(run.run_dir) / f, 2)
        out.append((a + b) / 2 - float(vocm))
    return out


def icm_pairs(result: IcmResult, vcms: list, ops: list) -> list:
    """[(label, sweep V, op V)]: the sweep's CM error at each input CM of the second
    method (interpolated) against the operating point's there."""
    lab = point_label(result.point)
    return [(f"{lab} Vcm_in {v:.3f} V", float(np.interp(v, result.vcm_in, result.cm_error)), o)
            for v, o in zip(vcms, ops)]


def icm_gate(cfg: dict, pairs: list):
    """The icm sweep's output CM error against fresh operating points (``pairs``:
    [(label, sweep V, op V)]) within ``cfg["xcheck_mV"]``; no pair fails."""
    return abs_gate("xcheck_icm", "output CM error over the input CM: the sweep against a "
                    "fresh operating point at each checked input CM", pairs,
                    float(cfg["xcheck_mV"]), "mV", 1e3)


# ------------------------------------------------------------------ follow
#: the follow bench's sweeps: up from 0 to each end, then fresh from each end back to 0
FOLLOW_SWEEPS = ("up", "un", "dp", "dn")
#: the sweeps the rows' figures come from (a Monte Carlo sample runs only these)
UP_SWEEPS = ("up", "un")
FOLLOW_FILES = tuple(f"follow_{n}.dat" for n in FOLLOW_SWEEPS)


def required_swing(vdd: float, cfg: dict) -> float:
    """The required |Vd| (V) at supply ``vdd`` from ``cfg["required"]`` (``"VDD swing;
    ..."``). Raises CmLoopError on a malformed entry or a supply it does not name."""
    table = {}
    for item in str(cfg["required"]).split(";"):
        f = item.split()
        try:
            if len(f) != 2:
                raise ValueError
            table[round(float(f[0]), 4)] = float(f[1])
        except ValueError:
            raise CmLoopError(f"benches.follow.required entry {item.strip()!r}: write it as "
                              f"'VDD swing' (V), entries separated by ';'") from None
    k = round(float(vdd), 4)
    if k not in table:
        raise CmLoopError(f"benches.follow.required names no swing for VDD {vdd:g} V "
                          f"(it names {', '.join(f'{v:g}' for v in table)})")
    return table[k]


def follow_levels(vdd: float, cfg: dict) -> tuple[float, float]:
    """(vend, vstep) of the follow sweeps (V): the required swing plus ``beyond``, rounded
    up to a whole number of ``vstep``."""
    step = float(cfg["vstep"])
    n = math.ceil(round((required_swing(vdd, cfg) + float(cfg["beyond"])) / step, 9))
    return n * step, step


def reach(vd, err, tol: float) -> float:
    """The largest |Vd| (V) up to which |err| <= ``tol`` on both sides of 0, from ``vd``
    (V, rising, holding 0) and ``err`` (V): on each side walking out from 0, the first
    level where |err| leaves the band (interpolated linearly from the last level inside);
    the side's end when it never does; the smaller side. 0 when the band is left at 0;
    nan when a level on the way has no figure."""
    vd, err = np.asarray(vd, float), np.asarray(err, float)
    i0 = int(np.argmin(np.abs(vd)))
    if vd.size < 2 or abs(vd[i0]) > 1e-9:
        raise CmLoopError("the follow sweep has no level at Vd = 0")
    sides = []
    for way in (+1, -1):
        i, r = i0, 0.0
        if not abs(err[i0]) <= tol:
            return 0.0 if math.isfinite(err[i0]) else math.nan
        while 0 <= i + way < vd.size:
            j = i + way
            e = abs(err[j])
            if not math.isfinite(e):
                return math.nan
            if e > tol:
                a, b = abs(err[i]), e
                r = abs(vd[i]) + (tol - a) / (b - a) * (abs(vd[j]) - abs(vd[i]))
                break
            i, r = j, abs(vd[j])
        sides.append(r)
    return float(min(sides))


def cm_move(vd, vcm, required: float) -> float:
    """The largest |vcm(Vd) - vcm(0)| (V) over |Vd| <= ``required`` (the ends
    interpolated); nan when any level there has no figure."""
    vd, vcm = np.asarray(vd, float), np.asarray(vcm, float)
    c0 = float(np.interp(0.0, vd, vcm))
    inside = np.abs(vd) < required
    vals = np.concatenate([vcm[inside], [np.interp(-required, vd, vcm),
                                         np.interp(required, vd, vcm)]])
    d = np.abs(vals - c0)
    return math.nan if np.isnan(d).any() else float(d.max())


def follow_figures(vd, vod, vcm, required: float, tol_V: float) -> dict:
    """The follow rows' figures from a curve over Vd (``vd`` V rising, holding 0; ``vod``,
    ``vcm`` V): ``swing_V`` (:func:`reach` of vod - Vd within ``tol_V``), ``swing_ratio``
    (over ``required``), ``cm_move_mV`` (:func:`cm_move` over |Vd| <= ``required``),
    ``err_req_mV`` (the larger |vod - Vd| at +-required), ``cm0`` (V, the output CM at
    Vd = 0)."""
    vd, vod, vcm = (np.asarray(x, float) for x in (vd, vod, vcm))
    err = vod - vd
    sw = reach(vd, err, tol_V)
    e_req = max(abs(float(np.interp(s * required, vd, err))) for s in (-1, 1))
    return {"swing_V": sw, "swing_ratio": sw / required, "cm_move_mV": 1e3 * cm_move(vd, vcm, required),
            "err_req_mV": 1e3 * e_req, "cm0": float(np.interp(0.0, vd, vcm)),
            "required": required}


@dataclass
class FollowResult:
    """The follow bench at one PVT point, on one Vd grid (V, rising, -vend..+vend): the
    outputs of the sweeps up from 0 (``up_p``, ``up_n``) and of the fresh sweeps from
    each end (``fresh_p``, ``fresh_n``) (V); the rows' figures (:func:`follow_figures` of
    the sweeps up), ``vocm`` and what it ran."""
    point: dict
    vd: np.ndarray
    up_p: np.ndarray
    up_n: np.ndarray
    fresh_p: np.ndarray
    fresh_n: np.ndarray
    vocm: float
    figures: dict
    config: dict = field(default_factory=dict)

    @property
    def vcm_up(self) -> np.ndarray:
        return (self.up_p + self.up_n) / 2

    @property
    def vcm_fresh(self) -> np.ndarray:
        return (self.fresh_p + self.fresh_n) / 2

    @property
    def state(self) -> tuple[float, float]:
        """(largest |vcm_up - vcm_fresh| V, the Vd where it is V): the one-state figure
        (nan, and that Vd, when a level has no figure)."""
        from .steps import worst_index
        d = np.abs(self.vcm_up - self.vcm_fresh)
        i = worst_index(d.tolist(), "max")
        return float(d[i]), float(self.vd[i])

    def state_range(self, tol: float) -> list | None:
        """The Vd ranges (V) where the two states differ by more than ``tol`` (V) (a
        missing figure counts as differing): [[least, greatest], ...], one per run of
        adjacent levels, rising; None where they never do."""
        d = np.abs(self.vcm_up - self.vcm_fresh)
        bad = ~(d <= tol)
        if not bad.any():
            return None
        out, start = [], None
        for i, b in enumerate(bad.tolist() + [False]):
            if b and start is None:
                start = i
            elif not b and start is not None:
                out.append([float(self.vd[start]), float(self.vd[i - 1])])
                start = None
        return out


def follow_runs(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path,
                cfg: dict, cl: float, variation: str | None = None,
                seed: int | None = None, sweeps: tuple = FOLLOW_SWEEPS,
                nodeset: list | None = None) -> list:
    """One follow run per point (not yet run) of the ``sweeps`` named (all four, or
    :data:`UP_SWEEPS` for the rows alone); ``cfg``: ``benches.follow``; ``nodeset``: a start
    for the operating points (a Monte Carlo sample's own, with the sweeps up alone: the
    fresh sweeps must start from nothing, which is what finds a second CM state)."""
    if nodeset and any(s not in UP_SWEEPS for s in sweeps):
        raise CmLoopError("a nodeset would start the fresh follow sweeps next to the first "
                          "state: give one only with the sweeps up")
    bad = [s for s in sweeps if s not in FOLLOW_SWEEPS]
    if bad or not sweeps:
        raise CmLoopError(f"follow sweeps {list(sweeps)}: each one of {list(FOLLOW_SWEEPS)}")

    def args(ctx):
        vend, vstep = follow_levels(ctx["vdd"], cfg)
        return {"cl": float(cl), "r_in": float(cfg["r_in"]), "r_f": float(cfg["r_f"]),
                "vend": vend, "vstep": vstep, "sweeps": list(sweeps),
                "nodeset": list(nodeset or [])}
    return A.point_runs(kit, design.operating, A._cell(netlist, design.cell), points, run_root,
                        "follow", tuple(f"follow_{n}.dat" for n in sweeps), args, variation,
                        seed, netlist=netlist)


def _sweep(d: Path, name: str) -> dict:
    s = sim.read_wrdata(d / f"follow_{name}.dat", ["outp", "outn"], scale="vd")
    order = np.argsort(s["vd"], kind="stable")
    return {k: v[order] for k, v in s.items()}


def read_follow(run: sim.Run, p: dict, vocm: float, cfg: dict, config: dict) -> FollowResult:
    """The follow bench's four sweeps of one run as a :class:`FollowResult`: the sweeps up
    joined at Vd = 0 (the shared first level once), the fresh sweeps joined there too
    (each from its own end; at Vd = 0 the fresh sweep from +end)."""
    d = Path(run.run_dir)
    up, un, dp, dn = (_sweep(d, n) for n in FOLLOW_SWEEPS)
    vd = np.concatenate([un["vd"], up["vd"][1:]])
    fvd = np.concatenate([dn["vd"][:-1], dp["vd"]])
    if vd.shape != fvd.shape or np.max(np.abs(vd - fvd)) > 1e-9:
        raise sim.SimError(f"{d}: the fresh sweeps' Vd grid is not the sweeps' up")
    res = FollowResult(point=dict(p), vd=np.round(vd, 9) + 0.0,
                       up_p=np.concatenate([un["outp"], up["outp"][1:]]),
                       up_n=np.concatenate([un["outn"], up["outn"][1:]]),
                       fresh_p=np.concatenate([dn["outp"][:-1], dp["outp"]]),
                       fresh_n=np.concatenate([dn["outn"][:-1], dp["outn"]]),
                       vocm=float(vocm), figures={}, config=config)
    res.figures = _up_figures(res.vd, res.up_p, res.up_n, p, cfg)
    return res


def _up_figures(vd, outp, outn, p: dict, cfg: dict) -> dict:
    """:func:`follow_figures` of the sweeps up (V) at point ``p`` with ``benches.follow``."""
    return follow_figures(vd, outp - outn, (outp + outn) / 2,
                          required_swing(float(p["vdd"]), cfg), 1e-3 * float(cfg["follow_mV"]))


def read_follow_rows(run: sim.Run, p: dict, cfg: dict) -> dict:
    """The rows' figures (:func:`follow_figures`) of a run of the sweeps up alone
    (:data:`UP_SWEEPS`, a Monte Carlo sample), as :func:`read_follow` takes them."""
    d = Path(run.run_dir)
    up, un = (_sweep(d, n) for n in UP_SWEEPS)
    return _up_figures(np.round(np.concatenate([un["vd"], up["vd"][1:]]), 9) + 0.0,
                       np.concatenate([un["outp"], up["outp"][1:]]),
                       np.concatenate([un["outn"], up["outn"][1:]]), p, cfg)


def run_follow(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path,
               cfg: dict, cl: float, workers: int = 2, variation: str | None = None,
               seed: int | None = None) -> list[FollowResult]:
    """The follow bench at every point."""
    def read(run, p, ctx):
        vend, vstep = follow_levels(ctx["vdd"], cfg)
        return read_follow(run, p, ctx["vocm"], cfg, A.ran_config(
            ctx, "follow.sp.j2", netlist, run.run_dir, cl=float(cl), r_in=float(cfg["r_in"]),
            r_f=float(cfg["r_f"]), vend=vend, vstep=vstep))
    return A.read_points(kit, design.operating, follow_runs(
        kit, design, netlist, points, run_root, cfg, cl, variation, seed), points, read,
        workers, variation, seed)


def one_state_gate(cfg: dict, states: list):
    """One CM state at every point: ``states`` [(label, largest |vcm_up - vcm_fresh| V,
    its Vd V, the Vd ranges where they differ past the tolerance or None,
    :meth:`FollowResult.state_range`)]; each
    difference <= ``cfg["state_mV"]``. A missing (nan) difference fails; no point fails."""
    from . import steps
    tol = 1e-3 * float(cfg["state_mV"])
    bad, lines = [], []
    for lab, d, vd, rng in states:
        d = float(d)
        line = (f"{lab}: {1e3 * d:.3f} mV at Vd {vd:+.2f} V"
                + (f" (differ past {1e3 * tol:g} mV for Vd "
                   + ", ".join(f"{a:+.2f} .. {b:+.2f}" for a, b in rng) + " V)" if rng else ""))
        lines.append(line)
        if not d <= tol:
            bad.append(line)
    worst, at = 0.0, ""
    if states:
        w = steps.worst_of(states, "max", key=lambda s: float(s[1]))
        worst, at = float(w[1]), w[0]
        worst = worst if math.isfinite(worst) else math.inf
    ok = bool(states) and not bad
    return steps.Gate("one_state", ok,
                      f"one output CM state: DC sweeps of Vd up from 0 against sweeps fresh "
                      f"from each end, at {len(states)} points: largest difference "
                      f"{1e3 * worst:.3g} mV{' at ' + at if at else ''} (limit "
                      f"{1e3 * tol:g} mV)" + ("" if states else "; no point ran")
                      + (f"; two states at {'; '.join(bad[:3])}" if bad else ""),
                      {"states": [[lab, float(d), float(vd), rng or None]
                                  for lab, d, vd, rng in states], "tol_V": tol, "lines": lines})


def kick_level(result: FollowResult, cfg: dict) -> float:
    """The Vd (V) the kick holds: where the two states differ most when they differ past
    ``state_mV``; else the required swing (the top of the rows' range)."""
    d, vd = result.state
    if not d <= 1e-3 * float(cfg["state_mV"]) and math.isfinite(vd):
        return vd
    return required_swing(float(result.point["vdd"]), cfg)


KICK_FILES = ("kick.dat",)


def kick_timing(cfg: dict) -> dict:
    """The kick's times (s): t1 (the first kick), t2 (the second), t_end, tmax."""
    tk, ts = float(cfg["kick_t"]), float(cfg["kick_settle"])
    t1 = 5e-6
    t2 = t1 + tk + ts
    return {"t1": t1, "t2": t2, "t_end": t2 + tk + ts, "tmax": min(tk / 20, 1e-7),
            "kick_t": tk}


def kick_run(kit: Kit, design: Design, netlist: Path, p: dict, vk: float, run_dir: Path,
             cfg: dict, cl: float) -> sim.Run:
    """The CM current kick at one point, the loop held at Vd = ``vk`` (V)."""
    name, ports = A._cell(netlist, design.cell)
    ctx = A.point_ctx(kit, p, design.operating)
    deck = sim.render_bench("kick", netlist=sim.CELL_FILE, cell=name, ports=ports, conn={},
                            cl=float(cl), r_in=float(cfg["r_in"]), r_f=float(cfg["r_f"]),
                            vk=float(vk), kick_i=float(cfg["kick_i"]), **kick_timing(cfg),
                            **ctx)
    return sim.Run("kick", Path(run_dir), deck, KICK_FILES, netlist=Path(netlist))


def read_kick(run: sim.Run) -> dict:
    """The kick's output CM (V): before (``cm0``), after the kick up (``cm1``), after the
    kick down (``cm2``), its largest and least over the run."""
    v = _row(Path(run.run_dir) / "kick.dat", 5)
    return dict(zip(("cm0", "cm1", "cm2", "cm_hi", "cm_lo"), v))


def kick_gate(cfg: dict, label: str, vk: float, kick: dict | None):
    """The output CM after each kick (``kick``: :func:`read_kick` at ``label``, Vd =
    ``vk``) back within ``cfg["state_mV"]`` of before; a missing kick or figure fails."""
    from . import steps
    tol = 1e-3 * float(cfg["state_mV"])
    if kick is None:
        return steps.Gate("one_state_kick", False, f"CM current kick: no kick ran at {label}",
                          {"label": label})
    d1, d2 = abs(kick["cm1"] - kick["cm0"]), abs(kick["cm2"] - kick["cm0"])
    ok = bool(d1 <= tol and d2 <= tol)
    return steps.Gate("one_state_kick", ok,
                      f"CM current kick ({1e6 * float(cfg['kick_i']):g} uA per output for "
                      f"{1e6 * float(cfg['kick_t']):g} us, up then down) at {label}, Vd "
                      f"{vk:+.2f} V: output CM {kick['cm0']:.4f} V before, moved "
                      f"{1e3 * (kick['cm1'] - kick['cm0']):+.3f} mV after the kick up and "
                      f"{1e3 * (kick['cm2'] - kick['cm0']):+.3f} mV after the kick down "
                      f"(limit {1e3 * tol:g} mV; during the kicks {kick['cm_lo']:.3f} .. "
                      f"{kick['cm_hi']:.3f} V)" + ("" if ok else ": the kick moved it for good"),
                      {"label": label, "vd": float(vk), **{k: float(v) for k, v in kick.items()},
                       "tol_V": tol})


# ------------------------------------------------------------------ follow: second method
RAMP_FILES = ("follow_ramp.dat",)
RAMP_T0 = 2e-5          # s, Vd held at 0 before the ramp


def ramp_run(kit: Kit, design: Design, netlist: Path, p: dict, run_dir: Path, cfg: dict,
             cl: float) -> sim.Run:
    """The slow ramp at one point (the sweeps' ends)."""
    name, ports = A._cell(netlist, design.cell)
    ctx = A.point_ctx(kit, p, design.operating)
    vend, _ = follow_levels(ctx["vdd"], cfg)
    deck = sim.render_bench("follow_ramp", netlist=sim.CELL_FILE, cell=name, ports=ports,
                            conn={}, cl=float(cl), r_in=float(cfg["r_in"]), r_f=float(cfg["r_f"]),
                            vend=vend, t0=RAMP_T0, ramp_time=float(cfg["ramp_time"]),
                            tmax=float(cfg["ramp_tmax"]), **ctx)
    return sim.Run("follow_ramp", Path(run_dir), deck, RAMP_FILES, netlist=Path(netlist))


def read_ramp(run: sim.Run, p: dict, cfg: dict) -> dict:
    """The ramp's figures (:func:`follow_figures`) from its two segments that leave 0
    (0 up to +end, 0 down to -end), joined over rising Vd."""
    w = sim.read_wrdata(Path(run.run_dir) / "follow_ramp.dat", ["vd", "outp", "outn"], scale="t")
    T = float(cfg["ramp_time"])
    t = w["t"]
    up = (t >= RAMP_T0) & (t <= RAMP_T0 + T)
    dn = t >= RAMP_T0 + 2 * T
    vd = np.concatenate([w["vd"][dn][::-1], w["vd"][up]])
    op = np.concatenate([w["outp"][dn][::-1], w["outp"][up]])
    on = np.concatenate([w["outn"][dn][::-1], w["outn"][up]])
    vd, idx = np.unique(np.round(vd, 12), return_index=True)
    op, on = op[idx], on[idx]
    if not np.any(np.abs(vd) < 1e-9):              # the level 0 from the hold before the ramp
        c = np.searchsorted(vd, 0.0)
        i0 = int(np.argmin(np.abs(t - RAMP_T0)))
        vd = np.insert(vd, c, 0.0)
        op, on = np.insert(op, c, w["outp"][i0]), np.insert(on, c, w["outn"][i0])
    return follow_figures(vd, op - on, (op + on) / 2, required_swing(float(p["vdd"]), cfg),
                          1e-3 * float(cfg["follow_mV"]))


def follow_xcheck_gate(cfg: dict, pairs: list):
    """The follow rows' figures against the slow ramp's: ``pairs`` [(label, sweep
    figures, ramp figures)] (:func:`follow_figures`): swing within ``xcheck_swing_V`` V;
    CM movement within ``xcheck_cm_mV`` mV, or ``xcheck_cm_rel`` of the ramp's movement
    where that is larger (a CM that moves by hundreds of mV lags the ramp by a few mV).
    A missing figure fails; no pair fails."""
    from . import steps
    sw = abs_gate("swing", "swing", [(lab, a["swing_V"], b["swing_V"]) for lab, a, b in pairs],
                  float(cfg["xcheck_swing_V"]), "V")
    floor, rel = float(cfg["xcheck_cm_mV"]), float(cfg["xcheck_cm_rel"])
    bad, worst = [], 0.0                       # worst: the largest difference / its tolerance
    for lab, a, b in pairs:
        x, y = float(a["cm_move_mV"]), float(b["cm_move_mV"])
        tol = max(floor, rel * abs(y)) if math.isfinite(y) else floor
        d = abs(x - y) / tol
        if not math.isfinite(d):
            worst = math.inf
        else:
            worst = max(worst, d)
        if not d <= 1.0:
            bad.append(f"{lab}: {x:.6g} vs {y:.6g} mV (tolerance {tol:.3g} mV)")
    cm_ok = bool(pairs) and not bad
    ok = sw.ok and cm_ok
    return steps.Gate("xcheck_follow", ok,
                      f"unity-gain loop: DC sweeps up from 0 against a slow ramp at "
                      f"{len(pairs)} points: swing worst difference {sw.data['worst']:.3g} V "
                      f"(limit {sw.data['tol']:g} V), CM move worst {worst:.3g} of its "
                      f"tolerance (max of {floor:g} mV and {100 * rel:g} %)"
                      + ("" if pairs else "; no point ran")
                      + ("" if sw.ok else f"; swing off: {sw.detail}")
                      + (f"; CM move off at {'; '.join(bad[:3])}" if bad else ""),
                      {"swing": sw.data, "cm_move": {"worst": worst, "tol": floor, "rel": rel,
                                                     "bad": bad}})


# ------------------------------------------------------------------ THD
THD_FILES = ("thd.dat",)
_THD_RE = re.compile(r"Fourier analysis for vod\b.*?THD:\s*([-+0-9.eE]+)\s*%", re.S | re.I)


def thd_timing(cfg: dict) -> dict:
    f = float(cfg["freq"])
    ns, na = int(cfg["periods_settle"]), int(cfg["periods"])
    if ns < 1 or na < 1:
        raise CmLoopError(f"benches.thd: periods_settle {ns} and periods {na} must be >= 1")
    return {"tstart": ns / f, "tstop": (ns + na) / f, "tstep": float(cfg["tstep"])}


def thd_runs(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path, cfg: dict,
             fcfg: dict, cl: float, variation: str | None = None,
             seed: int | None = None) -> list:
    """One THD run per point (not yet run); ``cfg``: ``benches.thd``; ``fcfg``:
    ``benches.follow`` (its resistors)."""
    return A.point_runs(kit, design.operating, A._cell(netlist, design.cell), points, run_root,
                        "thd", THD_FILES, lambda ctx: dict(
                            cl=float(cl), r_in=float(fcfg["r_in"]), r_f=float(fcfg["r_f"]),
                            vpp=float(cfg["vpp"]), freq=float(cfg["freq"]),
                            nfreqs=int(cfg["harmonics"]) + 1, **thd_timing(cfg)),
                        variation, seed, netlist=netlist)


def fft_thd(t, v, freq: float, periods: int, harmonics: int, n_per: int = 2048) -> float:
    """THD (dB) of ``v`` over ``t`` (s): the last ``periods`` whole periods of ``freq``
    resampled to ``n_per`` points a period (linear), a DFT over all of them (rectangular
    window over whole periods: each harmonic on its own bin), harmonics 2..``harmonics``
    against the fundamental. The waveform must span the periods to within 1 % of a
    period (its first sample is taken for the window's start when that is earlier)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    T = periods / freq
    if t[-1] - t[0] < T - 0.01 / freq:
        raise CmLoopError(f"THD: the waveform spans {t[-1] - t[0]:.3g} s, {periods} periods "
                          f"need {T:.3g} s")
    n = n_per * periods
    tu = np.clip(t[-1] - T + np.arange(n) * (T / n), t[0], t[-1])
    x = np.fft.rfft(np.interp(tu, t, v)) / n
    fund = abs(x[periods])
    harm = [abs(x[h * periods]) for h in range(2, harmonics + 1) if h * periods < x.size]
    return 20 * math.log10(math.sqrt(sum(h * h for h in harm)) / fund)


@dataclass
class ThdResult:
    """THD of vod at one point: ngspice's fourier (``thd_db``, the row's figure) and the
    FFT over all analysed periods (``fft_db``), dB; the output CM's span over them (mV)."""
    point: dict
    thd_db: float
    fft_db: float
    cm_pp_mV: float
    config: dict = field(default_factory=dict)


def read_thd(run: sim.Run, p: dict, cfg: dict, config: dict) -> ThdResult:
    """The THD run's log (ngspice's fourier) and waveform (the FFT) as a
    :class:`ThdResult`; a log without the fourier's THD is a SimError."""
    log = Path(run.log).read_text(errors="replace") if run.log else ""
    m = _THD_RE.search(log)
    if not m:
        raise sim.SimError(f"{run.run_dir}: no fourier THD of vod in the log")
    pct = float(m.group(1))
    w = sim.read_wrdata(Path(run.run_dir) / "thd.dat", ["outp", "outn"], scale="t")
    vod = w["outp"] - w["outn"]
    cm = (w["outp"] + w["outn"]) / 2
    fft = fft_thd(w["t"], vod, float(cfg["freq"]), int(cfg["periods"]), int(cfg["harmonics"]))
    return ThdResult(point=dict(p), thd_db=20 * math.log10(pct / 100) if pct > 0 else -math.inf,
                     fft_db=fft, cm_pp_mV=1e3 * float(cm.max() - cm.min()), config=config)


def run_thd(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path, cfg: dict,
            fcfg: dict, cl: float, workers: int = 2) -> list[ThdResult]:
    """The THD bench at every point."""
    runs = thd_runs(kit, design, netlist, points, run_root, cfg, fcfg, cl)
    return A.read_points(kit, design.operating, runs, points, lambda run, p, ctx: read_thd(
        run, p, cfg, A.ran_config(ctx, "thd.sp.j2", netlist, run.run_dir, cl=float(cl),
                                  vpp=float(cfg["vpp"]), freq=float(cfg["freq"]),
                                  **thd_timing(cfg))), workers)


def thd_gate(cfg: dict, pairs: list):
    """ngspice's fourier THD against the FFT's (``pairs`` [(label, fourier dB, FFT dB)])
    within ``cfg["xcheck_db"]`` dB, or both at or below ``cfg["xcheck_floor_db"]`` (far
    inside the row's limit, where the two estimates part at the transient's numerical
    floor; both then say the row is met by that margin). A missing figure fails; no pair
    fails."""
    from . import steps
    tol, floor = float(cfg["xcheck_db"]), float(cfg["xcheck_floor_db"])
    near = [(lab, a, b) for lab, a, b in pairs if not (float(a) <= floor and float(b) <= floor)]
    g = abs_gate("xcheck_thd", "THD: ngspice's fourier over the last period against an FFT "
                 "over all analysed periods", near, tol, "dB")
    low = [lab for lab, a, b in pairs if float(a) <= floor and float(b) <= floor]
    ok = bool(pairs) and (not near or g.ok)
    return steps.Gate("xcheck_thd", ok,
                      f"THD: ngspice's fourier over the last period against an FFT over all "
                      f"analysed periods at {len(pairs)} points: {len(low)} with both at or "
                      f"below {floor:g} dB" + (f"; the others: worst difference "
                                               f"{g.data['worst']:.3g} dB (limit {tol:g} dB)"
                                               if near else "")
                      + ("" if pairs else "; no point ran")
                      + (g.detail[g.detail.index("; off at"):] if "; off at" in g.detail
                         else ""),
                      dict(g.data, pairs=[[lab, float(a), float(b)] for lab, a, b in pairs],
                           floor_db=floor, below_floor=low))


# ------------------------------------------------------------------ balanced_lg
BAL_LG_FILES = ("bal_lg_op.dat", "bal_lg_ac.dat")
BAL_LG_LC_FILES = ("bal_lc_op.dat", "bal_lc_ac.dat")


@dataclass
class BalancedLoopResult:
    """The loop gains of the FDA in the balanced-amplifier paper's unit at one PVT point
    (Tian's probe at both outputs, ``balanced_lg``): ``f`` (Hz), ``t_dm``, ``t_cm``
    (complex, > 0 at DC for negative feedback, the loop_gain bench's convention), their
    :class:`lithe_tiler.amp.LoopFigures`, the outputs and the FDA's inputs (V) and the
    supply current (A) of its operating point."""
    point: dict
    f: np.ndarray
    t_dm: np.ndarray
    t_cm: np.ndarray
    dm: A.LoopFigures
    cm: A.LoopFigures
    v_out: tuple
    v_in: tuple
    i_vdd: float
    config: dict = field(default_factory=dict)

    def figures(self) -> dict:
        """cm_t0 (T_cm at the lowest frequency, real part), cm_db (dB, nan when not
        positive), cm_ugf_MHz, cm_pm (deg); dm_t0, dm_db, dm_ugf_MHz, dm_pm."""
        return {"cm_t0": self.cm.t0, "cm_db": self.cm.dc_db, "cm_ugf_MHz": self.cm.ugf / 1e6,
                "cm_pm": self.cm.pm, "dm_t0": self.dm.t0, "dm_db": self.dm.dc_db,
                "dm_ugf_MHz": self.dm.ugf / 1e6, "dm_pm": self.dm.pm}


def _bal(bcfg: dict) -> dict:
    """The unit's sources and resistors (``benches.balanced``), as the balanced bench
    takes them (:func:`lithe_tiler.large._bal_args`)."""
    from . import large as L
    return L._bal_args(bcfg)


def _probe_cell(probe_netlist: Path, probe_cell: str) -> tuple[str, list]:
    return A._cell(probe_netlist, probe_cell,
                   extra_pins=tuple(n + A.SENSE_SUFFIX for n in A.OUT_NETS))


def balanced_lg_runs(kit: Kit, design: Design, probe_netlist: Path, probe_cell: str,
                     points: list, run_root: Path, bcfg: dict, lcfg: dict,
                     variation: str | None = None, seed: int | None = None,
                     nodes: dict | None = None) -> list:
    """One balanced_lg run per point (not yet run), on the probe view
    (:func:`lithe_tiler.amp.write_probe_view`); ``bcfg``: ``benches.balanced`` (the unit),
    ``lcfg``: ``benches.loop_gain`` (cl, fstart, fstop, ppd); ``nodes``: {point label:
    [(node, V)]}, the start of each point's operating points (:func:`balanced_lg_start`)."""
    conn = {"outp": "ap", "outn": "an", "outp" + A.SENSE_SUFFIX: "bp",
            "outn" + A.SENSE_SUFFIX: "bn"}
    return A.point_runs(kit, design.operating, _probe_cell(probe_netlist, probe_cell), points,
                        run_root, "balanced_lg", BAL_LG_FILES, lambda ctx: dict(
                            cl=float(lcfg["cl"]), fstart=float(lcfg["fstart"]),
                            fstop=float(lcfg["fstop"]), ppd=int(lcfg["ppd"]), **_bal(bcfg)),
                        variation, seed, conn=conn, netlist=probe_netlist, nodes=nodes)


def balanced_lg_start(units: list) -> dict:
    """{point label: [(node, V)]}: the start of the balanced_lg bench's operating points at
    each point of ``units`` (:class:`lithe_tiler.large.BalancedResult`): the balanced
    unit's own operating point (the same DC circuit, :func:`lithe_tiler.large.balanced_nodes`)
    on the probe view's nets (:func:`lithe_tiler.amp.probe_nodeset`: the outputs on both
    sides of each probe)."""
    from . import large as L
    return {point_label(u.point): A.probe_nodeset(L.balanced_nodes(u)) for u in units}


def read_balanced_lg(run: sim.Run, p: dict, config: dict) -> BalancedLoopResult:
    """The balanced_lg bench's files of one run as a :class:`BalancedLoopResult` (the AC
    file through :func:`lithe_tiler.amp.read_lg_ac`: the same columns and Tian's T)."""
    d = Path(run.run_dir)
    v = _row(d / "bal_lg_op.dat", 5)
    f, t_dm, t_cm = A.read_lg_ac(d / "bal_lg_ac.dat")
    return BalancedLoopResult(point=dict(p), f=f, t_dm=t_dm, t_cm=t_cm,
                              dm=A.loop_figures(f, t_dm), cm=A.loop_figures(f, t_cm),
                              v_out=(v[0], v[1]), v_in=(v[2], v[3]), i_vdd=v[4], config=config)


def run_balanced_lg(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path,
                    bcfg: dict, lcfg: dict, workers: int = 2, variation: str | None = None,
                    seed: int | None = None, nodes: dict | None = None
                    ) -> list[BalancedLoopResult]:
    """The balanced_lg bench at every point; the probe view of ``netlist`` is written into
    ``run_root`` (``nodes``: as :func:`balanced_lg_runs` takes them)."""
    probe, pcell = A.write_probe_view(kit, netlist, design.cell,
                                      Path(run_root) / f"{design.cell}{A.PROBE_SUFFIX}.sp")
    runs = balanced_lg_runs(kit, design, probe, pcell, points, run_root, bcfg, lcfg,
                            variation, seed, nodes)
    return A.read_points(kit, design.operating, runs, points, lambda run, p, ctx: read_balanced_lg(
        run, p, A.ran_config(ctx, "balanced_lg.sp.j2", probe, run.run_dir, cl=float(lcfg["cl"]),
                             fstart=float(lcfg["fstart"]), fstop=float(lcfg["fstop"]),
                             ppd=int(lcfg["ppd"]), **_bal(bcfg))), workers, variation, seed)


def balanced_lg_lc_run(kit: Kit, design: Design, netlist: Path, p: dict, run_dir: Path,
                       bcfg: dict, cfg: dict, cl: float) -> sim.Run:
    """The second method at one point (``balanced_lg_lc``): the output CM's impedance at
    ``cfg["f0"]`` with the loop closed and with every CM path broken by a large L/C
    (``cfg["l_break"]``, ``cfg["c_break"]``) at the FDA's sense and input pins; the probe
    view of ``netlist`` (its sense pins apart) is written into ``run_dir``. ``cfg``:
    ``benches.balanced_lg``; ``bcfg``: ``benches.balanced``."""
    probe, pcell = A.write_probe_view(kit, netlist, design.cell,
                                      Path(run_dir) / f"{design.cell}{A.PROBE_SUFFIX}.sp")
    name, ports = _probe_cell(probe, pcell)
    conn = {"inp": "ipd", "inn": "ind", "outp" + A.SENSE_SUFFIX: "senp",
            "outn" + A.SENSE_SUFFIX: "senn"}
    ctx = A.point_ctx(kit, p, design.operating)
    deck = sim.render_bench("balanced_lg_lc", netlist=sim.CELL_FILE, cell=name, ports=ports,
                            conn=conn, cl=float(cl), f0=float(cfg["f0"]),
                            l_break=float(cfg["l_break"]), c_break=float(cfg["c_break"]),
                            **_bal(bcfg), **ctx)
    return sim.Run("balanced_lg_lc", Path(run_dir), deck, BAL_LG_LC_FILES, netlist=probe)


def blackman_t(z_closed: complex, z_open: complex) -> complex:
    """The return ratio from the impedance at a node with the loop closed and with it
    broken (loads kept): T = z_open / z_closed - 1 (Blackman, with no loop left when the
    node is held). Raises CmLoopError on a zero closed-loop impedance."""
    if z_closed == 0:
        raise CmLoopError("no output CM response with the loop closed")
    return complex(z_open) / complex(z_closed) - 1.0


def read_balanced_lg_lc(run: sim.Run) -> tuple[float, dict]:
    """(T_cm near DC, signed: the real part of :func:`blackman_t`; the impedances, Ohm) of
    the second method's run."""
    d = Path(run.run_dir)
    a = np.loadtxt(d / "bal_lc_ac.dat", ndmin=2)
    if a.shape != (1, 5):
        raise sim.SimError(f"{d / 'bal_lc_ac.dat'}: shape {a.shape}, the bench wrote one row "
                           f"of 5 (freq and two complex values)")
    zc, zo = complex(a[0, 1], a[0, 2]), complex(a[0, 3], a[0, 4])
    t = blackman_t(zc, zo)
    return float(t.real), {"f0": float(a[0, 0]), "z_closed": [zc.real, zc.imag],
                           "z_open": [zo.real, zo.imag], "t_imag": float(t.imag)}


def balanced_loop_gate(cfg: dict, items: list):
    """Gate ``balanced_cm_loop``: the CM return ratio of the balanced unit at every point,
    ``items`` [(point label, T_cm(0) real part, |T_cm(0)| dB, CM phase margin deg)]:
    positive at DC (negative feedback), at least ``cfg["cm_db_min"]`` dB, at least
    ``cfg["cm_pm_min"]`` degrees of margin. A missing (nan) figure fails and is the worst;
    no item fails. The data hold the least gain and margin and where they are."""
    from . import steps
    db_min, pm_min = float(cfg["cm_db_min"]), float(cfg["cm_pm_min"])
    bad, lines = [], []
    for lab, t0, db, pm in items:
        t0, db, pm = float(t0), float(db), float(pm)
        line = (f"{lab}: T_cm(0) {'+' if t0 > 0 else '-' if t0 < 0 else ''}{db:.2f} dB, "
                f"PM {pm:.2f} deg")
        lines.append(line)
        why = [w for w, off in (("not positive at DC", not t0 > 0),
                                (f"below {db_min:g} dB", not db >= db_min),
                                (f"margin below {pm_min:g} deg", not pm >= pm_min)) if off]
        if why:
            bad.append(f"{line} ({', '.join(why)})")
    if items:
        wd = steps.worst_of(items, "min", key=lambda x: float(x[2]) if float(x[1]) > 0
                            else math.nan)
        wp = steps.worst_of(items, "min", key=lambda x: float(x[3]))
        worst = {"db": float(wd[2]) if float(wd[1]) > 0 else math.nan, "db_at": wd[0],
                 "pm": float(wp[3]), "pm_at": wp[0]}
        head = (f"least {worst['db']:.2f} dB at {worst['db_at']}, least margin "
                f"{worst['pm']:.2f} deg at {worst['pm_at']}")
    else:
        worst, head = {}, "no point ran"
    ok = bool(items) and not bad
    return steps.Gate("balanced_cm_loop", ok,
                      f"CM return ratio of the balanced unit at {len(items)} points (positive "
                      f"at DC, >= {db_min:g} dB, margin >= {pm_min:g} deg): {head}"
                      + (f"; off at {'; '.join(bad[:3])}" if bad else ""),
                      dict(worst, items=[[lab, float(a), float(b), float(c)]
                                         for lab, a, b, c in items],
                           db_min=db_min, pm_min=pm_min, lines=lines))


def balanced_loop_xcheck_gate(cfg: dict, pairs: list):
    """Gate ``xcheck_balanced_cm_loop``: the CM return ratio at DC by Tian's probe against
    the second method (Blackman's impedance ratio, the loop broken by L/C at the FDA's
    sense and input pins), ``pairs`` [(point label, probe T signed, second T signed)]: the
    same sign and within ``cfg["xcheck_db"]`` dB
    (:func:`lithe_tiler.steps.crosscheck_gate`; a missing figure or no pair fails)."""
    from . import steps
    return steps.crosscheck_gate("xcheck_balanced_cm_loop", "CM return ratio at DC in the "
                                 "balanced unit, Tian's probe against the output CM's "
                                 "impedance with the loop closed and broken at the FDA's "
                                 "sense and input pins", pairs, "db", float(cfg["xcheck_db"]))


def balanced_lg_check_points(results: list) -> list:
    """The results the second method checks: the nominal point (when among them) and the
    least CM return ratio at DC (a missing or not positive one is the least)."""
    from .steps import NOMINAL, worst_of
    nom = point_label(NOMINAL)
    w = worst_of(results, "min", key=lambda r: r.cm.dc_db if r.cm.t0 > 0 else math.nan)
    out = [r for r in results if point_label(r.point) == nom]
    return out + ([w] if point_label(w.point) != nom else [])


# ------------------------------------------------------------------ the sign-off's benches
def _rows_of(ctx, rows) -> list:
    return [r for r in rows if r in ctx.spec.rows and r in ctx.block.rows]


def bench_icm(ctx, views: list) -> None:
    """Row ``icm_cm_error`` at every point of the row; fresh operating points at the
    nominal point and the row's worst (gate ``xcheck_icm``)."""
    from . import steps
    from . import spec as S
    spec, run = ctx.spec, ctx.run
    cfg, cl = spec.benches["icm"], float(spec.benches["loop_gain"]["cl"])
    out = steps.cell_dir(ctx.design.cell) / "icm"
    pts = steps.union_points(spec, ["icm_cm_error"], "schematic")
    res = run_icm(ctx.kit, ctx.design, ctx.nets["sp"], pts, out, cfg, cl, ctx.workers)
    ms = [S.Measurement("icm_cm_error", r.figure_mV, dict(r.point), "schematic") for r in res]
    run.measurements += ms
    run.config["icm"] = [dict(r.config, view="schematic") for r in res]
    run.info["icm"] = {point_label(r.point): {
        "cm_error_mV": 1e3 * float(r.cm_error[r.worst]), "vcm_in": float(r.vcm_in[r.worst]),
        "span_mV": 1e3 * float(np.nanmax(r.cm_error) - np.nanmin(r.cm_error))} for r in res}
    ctx.log(f"[{run.cell}] output CM error over the input CM at {len(res)} PVT points")
    by = {point_label(r.point): r for r in res}
    checks = [by[point_label(p)] for p in steps.check_points(spec, ms, ["icm_cm_error"])
              ["icm_cm_error"] if point_label(p) in by]
    vc = [icm_check_vcms(float(r.point["vdd"]), int(cfg["check_points"]),
                         float(r.vcm_in[r.worst])) for r in checks]
    runs = [icm_op_run(ctx.kit, ctx.design, ctx.nets["sp"], r.point, v,
                       out / "second" / A._pname(r.point), cl) for r, v in zip(checks, vc)]
    sim.run_many(ctx.kit, runs, ctx.workers)
    pairs = []
    for r, v, x in zip(checks, vc, runs):
        pairs += icm_pairs(r, v, read_icm_op(x, r.vocm))
    g = icm_gate(cfg, pairs)
    run.gates.append(g)
    ctx.log(f"[{run.cell}] {g.detail}")


def bench_balanced_lg(ctx, views: list) -> None:
    """The loop gains of the FDA in the balanced unit (``balanced_lg``) at every point the
    balanced bench runs (:func:`lithe_tiler.large.balanced_points`: the ``balanced_cm``
    row's): gate ``balanced_cm_loop`` (every point: the CM return ratio positive at DC,
    >= ``cm_db_min`` dB, margin >= ``cm_pm_min`` deg); the second method at the nominal
    point and the least CM return ratio (gate ``xcheck_balanced_cm_loop``). The figures of
    both loops per point go to ``run.info["balanced_lg"]`` (printed by :func:`lines`
    beside the unity-feedback loop's, ``run.info["loops"]``)."""
    from . import large as L
    from . import steps
    spec, run = ctx.spec, ctx.run
    cfg, bcfg, lcfg = spec.benches["balanced_lg"], spec.benches["balanced"], \
        spec.benches["loop_gain"]
    out = steps.cell_dir(ctx.design.cell) / "balanced_lg"
    pts = L.balanced_points(ctx)
    # the unit's own operating point (its bench ran before this one: the run cache serves
    # it) starts this bench's
    units = L.run_balanced(ctx.kit, ctx.design, ctx.nets["sp"], pts,
                           steps.cell_dir(ctx.design.cell) / "balanced", bcfg,
                           float(lcfg["cl"]), ctx.workers, nodes=L.balanced_start(ctx))
    res = run_balanced_lg(ctx.kit, ctx.design, ctx.nets["sp"], pts, out, bcfg, lcfg,
                          ctx.workers, nodes=balanced_lg_start(units))
    run.config["balanced_lg"] = [dict(r.config, view="schematic") for r in res]
    run.info["balanced_lg"] = {point_label(r.point): r.figures() for r in res}
    run.info["balanced_lg_limits"] = {k: float(cfg[k]) for k in ("cm_db_min", "cm_pm_min")}
    ctx.log(f"[{run.cell}] loop gains in the balanced unit at {len(res)} PVT points")
    g = balanced_loop_gate(cfg, [(point_label(r.point), r.cm.t0, r.cm.dc_db, r.cm.pm)
                                 for r in res])
    run.gates.append(g)
    ctx.log(f"[{run.cell}] {g.detail}")
    checks = balanced_lg_check_points(res)
    runs = [balanced_lg_lc_run(ctx.kit, ctx.design, ctx.nets["sp"], r.point,
                               out / "second" / A._pname(r.point), bcfg, cfg,
                               float(lcfg["cl"])) for r in checks]
    sim.run_many(ctx.kit, runs, ctx.workers)
    pairs = []
    for r, x in zip(checks, runs):
        t, _ = read_balanced_lg_lc(x)
        pairs.append((point_label(r.point), r.cm.t0, t))
        run.info["balanced_lg"][point_label(r.point)]["second_t0"] = t
    g = balanced_loop_xcheck_gate(cfg, pairs)
    run.gates.append(g)
    ctx.log(f"[{run.cell}] {g.detail}")


def follow_check_points(spec, results: list) -> list:
    """The follow results the slow ramp checks: the nominal point (when among them), the
    least swing ratio and the largest CM movement (a missing figure is the worst)."""
    from .steps import NOMINAL, worst_of
    nom = point_label(NOMINAL)
    picks = [r for r in results if point_label(r.point) == nom]
    picks += [worst_of(results, "min", key=lambda r: r.figures["swing_ratio"]),
              worst_of(results, "max", key=lambda r: r.figures["cm_move_mV"])]
    out, seen = [], set()
    for r in picks:
        if point_label(r.point) not in seen:
            seen.add(point_label(r.point))
            out.append(r)
    return out


def state_worst(results: list):
    """The follow result whose two states differ most (a missing difference is the
    largest)."""
    from .steps import worst_of
    return worst_of(results, "max", key=lambda r: r.state[0])


def bench_follow(ctx, views: list) -> None:
    """Rows ``swing_ratio`` and ``swing_cm_move`` at every point of the rows; gates
    ``one_state`` (every point), ``one_state_kick`` (the point whose states differ most)
    and ``xcheck_follow`` (the slow ramp at the nominal point and each row's worst)."""
    from . import steps
    from . import spec as S
    spec, run = ctx.spec, ctx.run
    cfg, cl = spec.benches["follow"], float(spec.benches["loop_gain"]["cl"])
    out = steps.cell_dir(ctx.design.cell) / "follow"
    rows = _rows_of(ctx, ("swing_ratio", "swing_cm_move")) or ["swing_ratio"]
    pts = steps.union_points(spec, rows, "schematic")
    res = run_follow(ctx.kit, ctx.design, ctx.nets["sp"], pts, out, cfg, cl, ctx.workers)
    for row, key in (("swing_ratio", "swing_ratio"), ("swing_cm_move", "cm_move_mV")):
        if row in rows:
            run.measurements += [S.Measurement(row, float(r.figures[key]), dict(r.point),
                                               "schematic") for r in res]
    run.config["follow"] = [dict(r.config, view="schematic") for r in res]
    tol = 1e-3 * float(cfg["state_mV"])
    run.info["follow"] = {point_label(r.point): dict(
        r.figures, state_mV=1e3 * r.state[0], state_vd=r.state[1],
        state_range=r.state_range(tol)) for r in res}
    ctx.log(f"[{run.cell}] unity-gain loop (swing, CM move, one state) at {len(res)} PVT points")
    g = one_state_gate(cfg, [(point_label(r.point), r.state[0], r.state[1], r.state_range(tol))
                             for r in res])
    run.gates.append(g)
    ctx.log(f"[{run.cell}] {g.detail}")
    w = state_worst(res)
    vk = kick_level(w, cfg)
    kx = kick_run(ctx.kit, ctx.design, ctx.nets["sp"], w.point, vk,
                  out / "kick" / A._pname(w.point), cfg, cl)
    checks = follow_check_points(spec, res)
    rx = [ramp_run(ctx.kit, ctx.design, ctx.nets["sp"], r.point,
                   out / "second" / A._pname(r.point), cfg, cl) for r in checks]
    sim.run_many(ctx.kit, [kx] + rx, ctx.workers)
    kick = read_kick(kx)
    run.info["follow_kick"] = dict(kick, point=point_label(w.point), vd=vk)
    g = kick_gate(cfg, point_label(w.point), vk, kick)
    run.gates.append(g)
    ctx.log(f"[{run.cell}] {g.detail}")
    pairs = [(point_label(r.point), r.figures, read_ramp(x, r.point, cfg))
             for r, x in zip(checks, rx)]
    run.info["follow_ramp"] = {lab: b for lab, _, b in pairs}
    g = follow_xcheck_gate(cfg, pairs)
    run.gates.append(g)
    ctx.log(f"[{run.cell}] {g.detail}")


def bench_thd(ctx, views: list) -> None:
    """The stretch row ``thd`` at every point of the row, and its FFT at each (gate
    ``xcheck_thd``)."""
    from . import steps
    from . import spec as S
    spec, run = ctx.spec, ctx.run
    cfg, cl = spec.benches["thd"], float(spec.benches["loop_gain"]["cl"])
    pts = steps.union_points(spec, ["thd"], "schematic")
    res = run_thd(ctx.kit, ctx.design, ctx.nets["sp"], pts,
                  steps.cell_dir(ctx.design.cell) / "thd", cfg, spec.benches["follow"], cl,
                  ctx.workers)
    run.measurements += [S.Measurement("thd", float(r.thd_db), dict(r.point), "schematic")
                         for r in res]
    run.config["thd"] = [dict(r.config, view="schematic") for r in res]
    run.info["thd"] = {point_label(r.point): {"thd_db": r.thd_db, "fft_db": r.fft_db,
                                              "cm_pp_mV": r.cm_pp_mV} for r in res}
    ctx.log(f"[{run.cell}] THD at {len(res)} PVT points")
    g = thd_gate(cfg, [(point_label(r.point), r.thd_db, r.fft_db) for r in res])
    run.gates.append(g)
    ctx.log(f"[{run.cell}] {g.detail}")


# ------------------------------------------------------------------ what CI prints
def lines(run) -> list[str]:
    """INFO lines of the CM-loop benches of a run (empty without them): per bench the
    nominal point and the worst (a missing figure is the worst)."""
    from . import steps
    out = []
    nom = "tt 3.3V 27C"
    icm = run.info.get("icm") or {}
    if icm:
        w = steps.worst_of(icm, "max", key=lambda k: abs(icm[k]["cm_error_mV"]))
        for lab in dict.fromkeys(([nom] if nom in icm else []) + [w]):
            v = icm[lab]
            out.append(f"INFO output CM error over the input CM 0..VDD at {lab}: largest "
                       f"{v['cm_error_mV']:+.3f} mV at Vcm_in {v['vcm_in']:.3f} V (span "
                       f"{v['span_mV']:.3f} mV)")
    fo = run.info.get("follow") or {}
    if fo:
        picks = ([nom] if nom in fo else []) + [
            steps.worst_of(fo, "min", key=lambda k: fo[k]["swing_ratio"]),
            steps.worst_of(fo, "max", key=lambda k: fo[k]["cm_move_mV"]),
            steps.worst_of(fo, "max", key=lambda k: fo[k]["state_mV"])]
        for lab in dict.fromkeys(picks):
            v = fo[lab]
            rng = v.get("state_range")
            out.append(f"INFO unity-gain loop at {lab}: follows within the band to "
                       f"|Vd| {v['swing_V']:.3f} V ({v['swing_ratio']:.3f} of the required "
                       f"{v['required']:g} V), CM moves {v['cm_move_mV']:.2f} mV over it; "
                       f"up against fresh sweeps {v['state_mV']:.3f} mV at Vd "
                       f"{v['state_vd']:+.2f} V" + (" (two states for Vd " + ", ".join(
                           f"{a:+.2f} .. {b:+.2f}" for a, b in rng) + " V)" if rng else ""))
    k = run.info.get("follow_kick")
    if k:
        out.append(f"INFO CM kick at {k['point']}, Vd {k['vd']:+.2f} V: CM "
                   f"{1e3 * (k['cm1'] - k['cm0']):+.3f} / {1e3 * (k['cm2'] - k['cm0']):+.3f} mV "
                   f"after the kick up / down")
    bl = run.info.get("balanced_lg") or {}
    if bl:
        lim = run.info.get("balanced_lg_limits") or {}
        loops = run.info.get("loops") or {}

        def cm_db(k):
            return bl[k]["cm_db"] if bl[k]["cm_t0"] > 0 else math.nan
        picks = ([nom] if nom in bl else []) + [
            steps.worst_of(bl, "min", key=cm_db),
            steps.worst_of(bl, "min", key=lambda k: bl[k]["cm_pm"]),
            steps.worst_of(bl, "min", key=lambda k: bl[k]["dm_pm"])]
        for lab in dict.fromkeys(picks):
            v, u = bl[lab], loops.get(lab)
            sign = "positive" if v["cm_t0"] > 0 else "NOT positive"
            unity = (f"unity-feedback loop: CMFB gain {u['cmfb_gain']:.2f} dB, CM PM "
                     f"{u['pm_cm']:.1f} deg, DM PM {u['pm_dm']:.1f} deg" if u else
                     "unity-feedback loop not run at this point")
            out.append(f"INFO CM loop in the balanced unit at {lab}: return ratio "
                       f"{A.db(v['cm_t0']):.2f} dB at DC ({sign}), crossing "
                       f"{v['cm_ugf_MHz']:.3g} MHz, PM {v['cm_pm']:.1f} deg (limits "
                       f">= {lim.get('cm_db_min', math.nan):g} dB, >= "
                       f"{lim.get('cm_pm_min', math.nan):g} deg); {unity}; differential loop "
                       f"in the unit: {v['dm_db']:.2f} dB, crossing {v['dm_ugf_MHz']:.3g} MHz, "
                       f"PM {v['dm_pm']:.1f} deg (printed, no limit)")
    th = run.info.get("thd") or {}
    if th:
        w = steps.worst_of(th, "max", key=lambda k: th[k]["thd_db"])
        out.append(f"INFO THD worst over {len(th)} points: {th[w]['thd_db']:.1f} dB at {w} "
                   f"(FFT {th[w]['fft_db']:.1f} dB, output CM {th[w]['cm_pp_mV']:.1f} mV pp)")
    return out


#: the gates each CM-loop bench brings (flow.BENCHES)
GATES = {"icm": ("xcheck_icm",), "follow": ("one_state", "one_state_kick", "xcheck_follow"),
         "thd": ("xcheck_thd",), "balanced_lg": ("balanced_cm_loop", "xcheck_balanced_cm_loop")}
