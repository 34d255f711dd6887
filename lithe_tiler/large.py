"""Large-signal benches of the whole fully differential amplifier, and their second methods.

Benches (one Jinja2 file each in ``benches/``, one ngspice run per PVT point, the point's
MOS, RES and CAP libraries loaded through :func:`lithe_tiler.amp.point_ctx`, so that each
runs unchanged under Monte Carlo with a ``seed`` and ``variation``):

* ``slew`` -- a differential step of ``benches.slew.step`` volts (vod from -step/2 to
  +step/2 and back), the FDA in closed loop with feedback factor 1 (ideal VCVS, as the
  loop-gain bench), CL per side. Slew rate of each edge of vod = the slope between the
  20 % and 80 % crossings of the edge (V/us); settling time = from the step to the last
  time |vod - final| exceeds ``settle_frac`` x |final| (the final value: the mean of vod
  over the last ``final_frac`` of the hold). The ``slew`` row takes the slower edge.
  Second method (:func:`slew_estimate`): I/C from the bench's own operating point --
  each Miller node gets half the input pairs' current, so each output moves at
  I_pairs/(2 Cc) and vod at I_pairs/Cc, unless the rising output's class-A load cannot
  charge CL + Cc that fast (I_load/(CL + Cc)); per edge: the rising output's rate
  (the smaller of the two) plus the falling output's (the Miller rate).
  The two edges of vod are alike by the circuit's symmetry (each has one output rising
  and one falling); they differ under mismatch or when a class-A load limits.
* ``swing`` -- vod held at a level through the closed loop (a reference in the feedback:
  vid = vref - vod), swept from 0 to +-``vmax_frac`` VDD in ``vstep`` steps; at each
  level the open-loop differential gain (CM loop closed) by two open-loop twins of the
  cell that see the held inputs with +-``delta`` added: (vod_a - vod_b) / (2 delta).
  Output swing = the vod range around the gain's peak over which the gain stays within
  ``drop_db`` of the peak (Vpp, differential); CM drift = the output CM's span over it;
  beside it the range over which the gain stays above the dc_gain row's limit.
  Second method (``swing_ac``, :func:`swing_gate`): Middlebrook's voltage injection in
  series with the inputs (ideal VCVS source, gate load: the voltage ratio is exact) at
  ``f0``, at the two edges and the peak: each level's gain against the twins', and the AC
  gain's drop from the peak to each edge against ``drop_db``.
* ``balanced`` -- the unit of "The design of balanced amplifier based on common-mode
  feedback" (below the balanced-amplifier paper; sec. 2, Fig. 2, its simulated common mode
  in Table 1): an inverting resistive unit (``r_in`` from each input source, ``r_f`` from
  each output back to the opposite input), sources at ``vin_p`` and ``vin_n``; the output
  CM error against vocm. Second method (``balanced_cm``): the FDA's output CM over its
  input CM with vod held at the unit's level by ideal VCVS, and the unit's resistor
  equations solved for the input CM by Python (:func:`solve_unit`).

In the sign-off: :func:`bench_slew` (the ``slew`` row at every point of its corner set,
gate ``xcheck_slew`` at the nominal point and the row's worst), :func:`bench_swing` (no row
names it: ``flow.EXTRA_BENCHES`` plans it with the slew row's bench; gate ``xcheck_swing``)
and :func:`bench_balanced` (the binding row ``balanced_cm``, |output CM error| in mV; also
planned with the slew row's bench; gate ``xcheck_balanced``); :func:`large_lines` gives the
INFO lines CI prints. :func:`balanced` runs the balanced unit for one Monte Carlo sample.

Units: V, A, F, s, Hz, dB, degrees C; slew in V/us, times in ns, CM errors in mV where a
name says so.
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

OUT_NETS = ("outp", "outn")
IN_NETS = ("inp", "inn")


class LargeError(ValueError):
    """A design, setting or result the large-signal benches cannot use."""


# ------------------------------------------------------------------ what the I/C method reads
def _flat(design: Design) -> list:
    """``[(path, Dev, {terminal: net})]`` of every device of the hierarchy; a net of the
    top cell by its name, an inner net of a sub-cell as ``<INST>.<net>``."""
    out = []

    def walk(d: Design, path: tuple, netmap: dict):
        for dev in d.devices.values():
            terms = ("d", "g", "s", "b") if dev.kind in ("nmos", "pmos") else \
                tuple(t for t in ("p", "n", "b") if hasattr(dev, t))
            nets = {t: netmap.get(getattr(dev, t)) or ".".join(path + (getattr(dev, t),))
                    for t in terms}
            out.append((path, dev, nets))
        for inst in d.instances.values():
            walk(inst.design, path + (inst.name,),
                 {q: netmap.get(n) or ".".join(path + (n,)) for q, n in inst.conn.items()})

    walk(design, (), {n: n for n in design.nets()})
    return out


def _leaf_paths(kit: Kit, path: tuple, dev) -> list[str]:
    """ngspice paths of each leaf's drain current (``@n....[ids]``) of a MOS device."""
    prefix = "".join(f"x{x.lower()}." for x in path)
    inner = kit.mos_inner_instance(dev.kind)
    return [f"@n.xdut.{prefix}x{dev.name.lower()}_{i}.{inner}[ids]" for i in range(dev.units)]


def cap_inner_element(kit: Kit) -> str:
    """The capacitor element inside the kit's MIM capacitor subckt (lower case, e.g.
    ``c1``), read from the first model file under the kit's models folder that defines the
    subckt: its capacitance reads as ``@c.<x instance>.<this>[capacitance]``."""
    model = kit.devices["cap"].model
    for f in sorted(Path(kit.models_dir).glob("*.lib")):
        m = re.search(rf"^\.subckt\s+{model}\b(.*?)^\.ends", f.read_text(errors="replace"),
                      re.MULTILINE | re.DOTALL | re.I)
        if m:
            c = re.search(r"^\s*(C\S*)\s", m.group(1), re.MULTILINE | re.I)
            if not c:
                raise LargeError(f"subckt {model} in {f.name} holds no C element")
            return c.group(1).lower()
    raise LargeError(f"no subckt {model} in the kit's model files")


@dataclass(frozen=True)
class SlewParts:
    """What the I/C method reads at the operating point, by ngspice path: the leaves of
    the input pairs (MOS gated by inp or inn), the class-A output loads per output (MOS
    from the positive supply to the output), and the Cc plates per output (caps with a
    terminal on the output), each as (device name, path)."""
    pairs: tuple
    loads: dict
    caps: dict

    @property
    def leaves(self) -> list[str]:
        return [p for _, p in self.pairs] + [p for o in OUT_NETS for _, p in self.loads[o]]

    @property
    def cap_paths(self) -> list[str]:
        return [p for o in OUT_NETS for _, p in self.caps[o]]


def slew_parts(kit: Kit, design: Design) -> SlewParts:
    """The devices the I/C second method of the slew bench reads (:class:`SlewParts`),
    found by their nets in the hierarchy. Raises LargeError when the FDA has no input
    pair, no class-A load or no Cc on an output."""
    pos = design.supply["pos"]
    pairs, loads, caps = [], {o: [] for o in OUT_NETS}, {o: [] for o in OUT_NETS}
    c_el = None
    for path, dev, nets in _flat(design):
        if dev.kind in ("nmos", "pmos"):
            if nets["g"] in IN_NETS:
                pairs += [(dev.name, p) for p in _leaf_paths(kit, path, dev)]
            if dev.kind == "pmos" and nets["s"] == pos and nets["d"] in OUT_NETS:
                loads[nets["d"]] += [(dev.name, p) for p in _leaf_paths(kit, path, dev)]
        elif dev.kind == "cap":
            hit = [nets[t] for t in ("p", "n") if nets[t] in OUT_NETS]
            if hit:
                c_el = c_el or cap_inner_element(kit)
                prefix = "".join(f"x{x.lower()}." for x in path)
                caps[hit[0]] += [(dev.name, f"@c.xdut.{prefix}x{dev.name.lower()}_{i}."
                                            f"{c_el}[capacitance]") for i in range(dev.units)]
    missing = ([] if pairs else ["input pair (MOS gated by inp/inn)"]) + \
        [f"class-A load on {o}" for o in OUT_NETS if not loads[o]] + \
        [f"Cc on {o}" for o in OUT_NETS if not caps[o]]
    if missing:
        raise LargeError(f"{design.cell}: no {', '.join(missing)}: the I/C slew estimate "
                         f"cannot be formed")
    return SlewParts(tuple(pairs), {o: tuple(v) for o, v in loads.items()},
                     {o: tuple(v) for o, v in caps.items()})


# ------------------------------------------------------------------ slew
SLEW_FILES = ("slew_op.dat", "slew_i.dat", "slew_c.dat", "slew_tran.dat")
EDGES = ("rise", "fall")


@dataclass
class Edge:
    """One edge of vod: ``sr`` (V/us, the 20-80 % slope), ``settle_ns`` (ns from the
    step to the last excursion past the band; nan when it never settles in the hold),
    ``v0``, ``v1`` (V, vod before the edge and its final value), ``peak_sr`` (V/us, the
    largest |dvod/dt| of the edge, for information)."""
    sr: float
    settle_ns: float
    v0: float
    v1: float
    peak_sr: float


@dataclass
class SlewResult:
    """The slew bench at one PVT point: both edges, the I/C estimate of each
    (``estimate``, V/us) and the quantities it was formed from (``parts``: I_pairs A,
    I_load per output A, Cc per output F, CL F), and what it ran."""
    point: dict
    edges: dict
    estimate: dict
    parts: dict
    config: dict = field(default_factory=dict)

    @property
    def slew(self) -> float:
        """The row's figure: the slower edge (V/us); nan when either edge has no figure."""
        from .steps import worst_value
        return worst_value([self.edges[e].sr for e in EDGES], "min")

    @property
    def settle_ns(self) -> float:
        """The slower settling of the two edges (ns); nan (never settles) when either edge
        does not settle."""
        from .steps import worst_value
        return worst_value([self.edges[e].settle_ns for e in EDGES], "max")


def slew_timing(cfg: dict) -> dict:
    """The step's timing (s) from ``benches.slew``: t_rise (the first edge), t_edge,
    t_hold, t_max."""
    return {k: float(cfg[k]) for k in ("t_rise", "t_edge", "t_hold", "t_max")}


def slew_runs(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path,
              cfg: dict, cl: float, variation: str | None = None,
              seed: int | None = None) -> tuple[list, SlewParts]:
    """(runs, parts): one slew run per point (not yet run). ``cfg``: ``benches.slew``
    (step V, t_rise, t_edge, t_hold, t_max s); ``cl`` F per side."""
    parts = slew_parts(kit, design)
    return A.point_runs(kit, design.operating, A._cell(netlist, design.cell), points, run_root,
                        "slew", SLEW_FILES, lambda ctx: dict(
                            cl=float(cl), step=float(cfg["step"]), leaves=parts.leaves,
                            caps=parts.cap_paths, **slew_timing(cfg)),
                        variation, seed, netlist=netlist), parts


def _row(path: Path, n: int) -> list[float]:
    vals = Path(path).read_text().split()
    if len(vals) != n:
        raise sim.SimError(f"{path}: {len(vals)} values, the bench wrote {n}")
    return [float(v) for v in vals]


def edge_figures(t, v, t0: float, t1: float, frac: float, final_frac: float) -> Edge:
    """The figures of one edge of ``v`` (V) over ``t`` (s): the step at ``t0``, the hold
    ending at ``t1``. v0 = v just before t0; final = mean of v over the last
    ``final_frac`` of [t0, t1]; slew = 0.6 |final - v0| / (t80 - t20) with t20/t80 the
    first crossings of 20 % / 80 % of the edge after t0 (V/us); settling = the last time
    in [t0, t1] that |v - final| > ``frac`` |final|, less t0 (ns). Raises LargeError when
    the edge never reaches 80 % or moves the wrong way."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    before = t <= t0
    if not before.any():
        raise LargeError("no sample before the step")
    v0 = float(v[before][-1])
    win = (t >= t0) & (t <= t1)
    tail = win & (t >= t1 - final_frac * (t1 - t0))
    if tail.sum() < 2:
        raise LargeError("fewer than 2 samples in the final window of an edge")
    v1 = float(np.mean(v[tail]))
    dv = v1 - v0
    if abs(dv) <= 0:
        raise LargeError("the edge does not move")
    tw, vw = t[win], (v[win] - v0) / dv          # 0 -> 1 along the edge
    cross = {}
    for lev in (0.2, 0.8):
        i = np.nonzero(vw >= lev)[0]
        if i.size == 0 or i[0] == 0:
            raise LargeError(f"the edge never crosses {lev:.0%} of its step after the step")
        j = int(i[0])
        cross[lev] = tw[j - 1] + (lev - vw[j - 1]) * (tw[j] - tw[j - 1]) / (vw[j] - vw[j - 1])
    sr = 0.6 * abs(dv) / (cross[0.8] - cross[0.2]) / 1e6
    band = frac * abs(v1)
    out = np.nonzero(np.abs(v[win] - v1) > band)[0]
    settle = (tw[out[-1] + 1] - t0) * 1e9 if out.size and out[-1] + 1 < tw.size else \
        (math.nan if out.size else 0.0)
    dvdt = np.abs(np.diff(v[win]) / np.diff(tw))
    return Edge(sr=float(sr), settle_ns=float(settle), v0=v0, v1=v1,
                peak_sr=float(dvdt.max() / 1e6))


def slew_estimate(i_pairs: float, i_load: dict, cc: dict, cl: float) -> dict:
    """I/C estimate of each edge of vod (V/us). Each Miller node is driven by half the
    input pairs' current ``i_pairs`` (A), so an output moves at i_pairs / (2 Cc) (the
    Miller rate); a rising output also needs its class-A load (``i_load`` A per output)
    to charge CL + Cc, at most i_load / (CL + Cc). The rising edge of vod (outp up, outn
    down): min(Miller_p, load_p) + Miller_n; the falling edge: min(Miller_n, load_n) +
    Miller_p. ``cc`` F per output, ``cl`` F per side."""
    if i_pairs <= 0 or any(cc[o] <= 0 or i_load[o] <= 0 for o in OUT_NETS) or cl < 0:
        raise LargeError(f"non-physical I/C inputs: I_pairs {i_pairs} A, I_load {i_load}, "
                         f"Cc {cc}, CL {cl}")
    miller = {o: i_pairs / 2 / cc[o] for o in OUT_NETS}
    load = {o: i_load[o] / (cl + cc[o]) for o in OUT_NETS}
    return {"rise": (min(miller["outp"], load["outp"]) + miller["outn"]) / 1e6,
            "fall": (min(miller["outn"], load["outn"]) + miller["outp"]) / 1e6}


def settle_estimate(sr_vus: float, ugbw_hz: float, step_v: float, band_v: float) -> float:
    """Settling time (ns) of a step of ``step_v`` (V) in a loop with feedback factor 1,
    from figures of other benches: the loop slews at ``sr_vus`` (V/us, the I/C estimate
    of the operating point) until its error is within the input stage's linear range,
    v_lin = SR / (2 pi UGBW) (the pair's I/gm), then settles as one pole at 2 pi UGBW
    (``ugbw_hz``, Hz, the loop-gain bench's) down to the band ``band_v`` (V):
    t = (step - v_lin) / SR + ln(v_lin / band) / (2 pi UGBW). A step inside the linear
    range settles linearly from the start. Raises LargeError on a non-physical input."""
    if not (sr_vus > 0 and ugbw_hz > 0 and step_v > 0 and band_v > 0) or \
            not all(math.isfinite(x) for x in (sr_vus, ugbw_hz, step_v, band_v)):
        raise LargeError(f"settling estimate needs positive SR, UGBW, step and band "
                         f"(got {sr_vus}, {ugbw_hz}, {step_v}, {band_v})")
    sr, w = 1e6 * sr_vus, 2 * math.pi * ugbw_hz
    v_lin = min(sr / w, step_v)
    t = (step_v - v_lin) / sr + max(math.log(v_lin / band_v), 0.0) / w
    return 1e9 * t


def read_slew(run: sim.Run, p: dict, parts: SlewParts, cfg: dict, cl: float,
              config: dict) -> SlewResult:
    """The slew bench's files of one run as a :class:`SlewResult` (``cfg``:
    ``benches.slew``)."""
    d = Path(run.run_dir)
    _row(d / "slew_op.dat", 3)
    cur = _row(d / "slew_i.dat", len(parts.leaves))
    caps = _row(d / "slew_c.dat", len(parts.cap_paths))
    n = len(parts.pairs)
    i_pairs = sum(cur[:n])
    i_load, k = {}, n
    for o in OUT_NETS:
        i_load[o] = sum(cur[k:k + len(parts.loads[o])])
        k += len(parts.loads[o])
    cc, k = {}, 0
    for o in OUT_NETS:
        cc[o] = sum(caps[k:k + len(parts.caps[o])])
        k += len(parts.caps[o])
    w = sim.read_wrdata(d / "slew_tran.dat", ["vod", "vcm", "vstep"], scale="t")
    tm = slew_timing(cfg)
    frac, ff = float(cfg["settle_frac"]), float(cfg["final_frac"])
    t_a = tm["t_rise"]
    t_b = t_a + tm["t_edge"] + tm["t_hold"]
    edges = {"rise": edge_figures(w["t"], w["vod"], t_a, t_b, frac, ff),
             "fall": edge_figures(w["t"], w["vod"], t_b, t_b + tm["t_edge"] + tm["t_hold"],
                                  frac, ff)}
    if not (edges["rise"].v1 > edges["rise"].v0 and edges["fall"].v1 < edges["fall"].v0):
        raise LargeError(f"{d}: vod did not follow the step (rise {edges['rise'].v0:.3f} -> "
                         f"{edges['rise'].v1:.3f} V, fall {edges['fall'].v0:.3f} -> "
                         f"{edges['fall'].v1:.3f} V)")
    est = slew_estimate(i_pairs, i_load, cc, cl)
    return SlewResult(point=dict(p), edges=edges, estimate=est,
                      parts={"i_pairs": i_pairs, "i_load": i_load, "cc": cc, "cl": cl},
                      config=config)


def run_slew(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path,
             cfg: dict, cl: float, workers: int = 2, variation: str | None = None,
             seed: int | None = None) -> list[SlewResult]:
    """The slew bench at every point, ``workers`` ngspice runs at a time."""
    runs, parts = slew_runs(kit, design, netlist, points, run_root, cfg, cl, variation, seed)
    return A.read_points(kit, design.operating, runs, points, lambda run, p, ctx: read_slew(
        run, p, parts, cfg, cl, A.ran_config(ctx, "slew.sp.j2", netlist, run.run_dir,
                                             cl=float(cl), step=float(cfg["step"]),
                                             **slew_timing(cfg))), workers, variation, seed)


# ------------------------------------------------------------------ swing
SWING_FILES = ("swing_up.dat", "swing_dn.dat")


@dataclass
class SwingResult:
    """The swing bench at one PVT point: over the held levels (``vref``, V) the output
    voltages (V) and the open-loop differential gain (``gain``, V/V, signed: the twins'
    central difference); the figures (:func:`swing_figures`) and what it ran."""
    point: dict
    vref: np.ndarray
    vod: np.ndarray
    vcm: np.ndarray
    gain: np.ndarray
    figures: dict
    config: dict = field(default_factory=dict)

    @property
    def gain_db(self) -> np.ndarray:
        return gain_db(self.gain)


def gain_db(g) -> np.ndarray:
    """20 log10 of a signed gain (dB); a gain that is not positive (no negative feedback
    around it: the twins moved the wrong way) is -inf."""
    g = np.asarray(g, dtype=float)
    with np.errstate(divide="ignore"):
        return np.where(g > 0, 20 * np.log10(np.where(g > 0, g, 1.0)), -np.inf)


def swing_levels(vdd: float, cfg: dict) -> tuple[float, float]:
    """(vmax, vstep) of the swing sweeps (V): vmax = ``vmax_frac`` VDD rounded down to a
    whole number of ``vstep``."""
    step = float(cfg["vstep"])
    n = math.floor(round(float(cfg["vmax_frac"]) * vdd / step, 9))
    if n < 2:
        raise LargeError(f"swing sweep of {n} steps: vmax_frac x VDD must span at least 2 "
                         f"steps of {step} V")
    return n * step, step


def _crossing(x, y, level: float, start: int, way: int) -> float:
    """First x, walking from index ``start`` by ``way`` (+1/-1), where y falls below
    ``level`` (linear interpolation; where the next y is -inf, no gain, the last x with
    one); nan when it never does."""
    i = start
    while 0 <= i + way < len(x):
        j = i + way
        if y[j] < level:
            if not math.isfinite(y[j]):
                return float(x[i])
            return float(x[i] + (level - y[i]) * (x[j] - x[i]) / (y[j] - y[i]))
        i = j
    return math.nan


def level_range(vod, g_db, level: float, peak: int) -> tuple[float, float]:
    """(lo, hi) vod (V) where the gain ``g_db`` (dB, over ``vod`` increasing) first falls
    below ``level`` on each side of index ``peak``; nan on a side where it never does."""
    return _crossing(vod, g_db, level, peak, -1), _crossing(vod, g_db, level, peak, +1)


def swing_figures(vod, vcm, gain, drop_db: float, floor_db: float | None = None) -> dict:
    """The figures of a swing sweep (``vod`` V increasing, ``vcm`` V, ``gain`` V/V):
    ``peak_db`` and ``vod_peak`` (V), the edges ``lo``/``hi`` (V) where the gain falls
    ``drop_db`` below its peak, ``swing_vpp`` = hi - lo (V, differential peak to peak),
    ``cm_drift_mV`` = the output CM's span over [lo, hi] (edges interpolated), ``vcm_peak``
    (V); and with ``floor_db`` the range where the gain stays above it (``floor_lo``,
    ``floor_hi``, ``floor_vpp``, ``floor_cm_drift_mV``). Raises LargeError when the gain
    never falls ``drop_db`` below its peak on a side (the sweep is too short)."""
    vod, vcm = np.asarray(vod, float), np.asarray(vcm, float)
    if vod.size < 3 or np.any(np.diff(vod) <= 0):
        raise LargeError("the swing sweep's vod does not increase: the loop did not hold "
                         "the output at the reference")
    g = gain_db(gain)
    if not np.isfinite(g).any():
        raise LargeError("no level of the swing sweep has a positive open-loop gain")
    k = int(np.argmax(g))
    out = {"peak_db": float(g[k]), "vod_peak": float(vod[k]), "vcm_peak": float(vcm[k])}
    for key, level in (("", g[k] - drop_db),) + ((("floor_", floor_db),) if floor_db is not None
                                                   else ()):
        lo, hi = level_range(vod, g, level, k)
        if key == "" and (math.isnan(lo) or math.isnan(hi)):
            raise LargeError(f"the gain stays within {drop_db} dB of its peak up to the end "
                             f"of the sweep ({vod[0]:.3f} .. {vod[-1]:.3f} V): widen vmax_frac")
        if math.isnan(lo) or math.isnan(hi) or g[k] < level:
            out.update({f"{key}lo": lo, f"{key}hi": hi, f"{key}vpp": math.nan,
                        f"{key}cm_drift_mV": math.nan})
            continue
        inside = (vod > lo) & (vod < hi)
        cms = np.array(list(vcm[inside]) + [float(np.interp(lo, vod, vcm)),
                                            float(np.interp(hi, vod, vcm))])
        out.update({f"{key}lo": lo, f"{key}hi": hi, f"{key}vpp": hi - lo,
                    f"{key}cm_drift_mV": 1e3 * float(np.max(cms) - np.min(cms))})
    out["swing_vpp"] = out.pop("vpp")
    out["cm_drift_mV"] = out.pop("cm_drift_mV")
    return out


def swing_runs(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path,
               cfg: dict, cl: float, variation: str | None = None,
               seed: int | None = None) -> list:
    """One swing run per point (not yet run); ``cfg``: ``benches.swing``."""
    def args(ctx):
        vmax, vstep = swing_levels(ctx["vdd"], cfg)
        return {"cl": float(cl), "delta": float(cfg["delta"]), "vmax": vmax, "vstep": vstep}
    return A.point_runs(kit, design.operating, A._cell(netlist, design.cell), points, run_root,
                        "swing", SWING_FILES, args, variation, seed, netlist=netlist)


def read_swing(run: sim.Run, p: dict, cfg: dict, floor_db: float | None,
               config: dict) -> SwingResult:
    """The swing bench's files of one run as a :class:`SwingResult`."""
    d = Path(run.run_dir)
    cols = ["outp", "outn", "vod_a", "vod_b"]
    up = sim.read_wrdata(d / "swing_up.dat", cols, scale="vref")
    dn = sim.read_wrdata(d / "swing_dn.dat", cols, scale="vref")
    s = A._join(dn, up)
    vod = s["outp"] - s["outn"]
    vcm = (s["outp"] + s["outn"]) / 2
    gain = (s["vod_a"] - s["vod_b"]) / (2 * float(cfg["delta"]))
    fig = swing_figures(vod, vcm, gain, float(cfg["drop_db"]), floor_db)
    return SwingResult(point=dict(p), vref=s["vref"], vod=vod, vcm=vcm, gain=gain,
                       figures=fig, config=config)


def run_swing(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path,
              cfg: dict, cl: float, floor_db: float | None = None, workers: int = 2,
              variation: str | None = None, seed: int | None = None) -> list[SwingResult]:
    """The swing bench at every point."""
    runs = swing_runs(kit, design, netlist, points, run_root, cfg, cl, variation, seed)

    def read(run, p, ctx):
        vmax, vstep = swing_levels(ctx["vdd"], cfg)
        return read_swing(run, p, cfg, floor_db, A.ran_config(
            ctx, "swing.sp.j2", netlist, run.run_dir, cl=float(cl), delta=float(cfg["delta"]),
            vmax=vmax, vstep=vstep))
    return A.read_points(kit, design.operating, runs, points, read, workers, variation, seed)


# ------------------------------------------------------------------ balanced unit
BAL_FILES = ("bal_op.dat", "bal_nodes.dat")
BAL_CM_FILES = ("bal_cm_up.dat", "bal_cm_dn.dat")


@dataclass
class BalancedResult:
    """The balanced-amplifier paper's unit at one PVT point: the outputs and the FDA's inputs (V),
    the output CM error against vocm (``cm_error``, V: vout_cm - vocm), vod (V), and the
    FDA's input CM (V)."""
    point: dict
    v_out: tuple
    v_in: tuple
    vocm: float
    i_vdd: float
    config: dict = field(default_factory=dict)

    @property
    def vout_cm(self) -> float:
        return (self.v_out[0] + self.v_out[1]) / 2

    @property
    def cm_error(self) -> float:
        return self.vout_cm - self.vocm

    @property
    def vod(self) -> float:
        return self.v_out[0] - self.v_out[1]

    @property
    def vin_cm(self) -> float:
        return (self.v_in[0] + self.v_in[1]) / 2


def unit_vod(cfg: dict) -> float:
    """The balanced unit's ideal differential output (V): (r_f / r_in) (vin_p - vin_n)."""
    return float(cfg["r_f"]) / float(cfg["r_in"]) * (float(cfg["vin_p"]) - float(cfg["vin_n"]))


def balanced_runs(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path,
                  cfg: dict, cl: float, variation: str | None = None,
                  seed: int | None = None, nodes: dict | None = None) -> list:
    """One balanced-unit run per point (not yet run); ``cfg``: ``benches.balanced``
    (vin_p, vin_n V, r_in, r_f Ohm); ``nodes``: {point label: [(node, V)]}, a start for
    each point's operating point (the FDA's own nodes of the closed loop at Vd = 0,
    :func:`closed_loop_start`, or a Monte Carlo sample's own,
    :func:`lithe_tiler.mc.sample_nodesets`: Newton converges from there, not from zero)."""
    return A.point_runs(kit, design.operating, A._cell(netlist, design.cell), points, run_root,
                        "balanced", BAL_FILES, lambda ctx: dict(cl=float(cl), **_bal_args(cfg)),
                        variation, seed, netlist=netlist, nodes=nodes)


def closed_loop_start(nodes: dict) -> dict:
    """{point label: [(node, V)]}: the FDA's own nodes (``xdut.*``) of the closed loop's
    operating points ``nodes`` (:func:`lithe_tiler.smallsig.nodesets`), the start of the
    balanced unit's operating point at each point."""
    return {k: [(n, v) for n, v in ns if n.startswith("xdut.")] for k, ns in nodes.items()}


def _bal_args(cfg: dict) -> dict:
    out = {k: float(cfg[k]) for k in ("vin_p", "vin_n", "r_in", "r_f")}
    if out["r_in"] <= 0 or out["r_f"] <= 0:
        raise LargeError(f"balanced unit resistors must be positive: r_in {out['r_in']}, "
                         f"r_f {out['r_f']} Ohm")
    return out


def balanced_nodes(res: BalancedResult) -> list:
    """``[(node, V)]``: the balanced unit's operating point of one result (its run's
    ``bal_nodes.dat``, read as :func:`lithe_tiler.smallsig.read_nodes` reads the closed
    loop's)."""
    from . import smallsig
    return smallsig.read_nodes(sim.Run("balanced", Path(res.config["run_dir"]), ""),
                               "bal_nodes.dat")


def read_balanced(run: sim.Run, p: dict, vocm: float, config: dict) -> BalancedResult:
    v = _row(Path(run.run_dir) / "bal_op.dat", 5)
    return BalancedResult(point=dict(p), v_out=(v[0], v[1]), v_in=(v[2], v[3]),
                          vocm=float(vocm), i_vdd=v[4], config=config)


def run_balanced(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path,
                 cfg: dict, cl: float, workers: int = 2, variation: str | None = None,
                 seed: int | None = None, nodes: dict | None = None) -> list[BalancedResult]:
    """The balanced-amplifier paper's unit at every point (``variation``/``seed``: a Monte Carlo
    sample, as :func:`lithe_tiler.amp.point_ctx` takes them; ``nodes``: as
    :func:`balanced_runs` takes them)."""
    runs = balanced_runs(kit, design, netlist, points, run_root, cfg, cl, variation, seed,
                         nodes)
    return A.read_points(kit, design.operating, runs, points, lambda run, p, ctx: read_balanced(
        run, p, ctx["vocm"], A.ran_config(ctx, "balanced.sp.j2", netlist, run.run_dir,
                                          cl=float(cl), **_bal_args(cfg))),
        workers, variation, seed)


def balanced(points: list, variation: str | None = None, seed: int | None = None, *,
             kit: Kit | None = None, design: Design | None = None, netlist: Path | None = None,
             spec=None, run_root: Path | None = None, workers: int = 2) -> list[BalancedResult]:
    """The balanced-amplifier paper's unit at ``points`` (PVT points with their RES/CAP corners,
    as the spec's corner sets give them), for one Monte Carlo sample when ``seed`` is
    given (``variation`` ``"local"`` or ``"global+local"``): the entry point of the
    Monte Carlo. Unset arguments come from the project: the kit, the ``fda`` design, its
    schematic netlist (written into ``run_root``), the spec's ``benches.balanced`` and
    ``benches.loop_gain.cl``, and ``run_root`` =
    ``build/balanced/<variation>_<seed>`` (``nominal`` without a seed). Returns one
    :class:`BalancedResult` per point (``cm_error`` in V)."""
    from . import steps
    from . import spec as S
    from .design import load_design
    from .kit import load_kit
    kit = kit or load_kit()
    design = design or load_design(kit, "fda")
    spec = spec or S.load_spec()
    tag = "nominal" if seed is None else f"{variation}_{int(seed)}".replace("+", "_")
    run_root = Path(run_root) if run_root is not None else steps.BUILD / "balanced" / tag
    if netlist is None:
        netlist = steps.write_netlists(kit, design, run_root / "netlist")["sp"]
    return run_balanced(kit, design, Path(netlist), list(points), run_root,
                        spec.benches["balanced"], float(spec.benches["loop_gain"]["cl"]),
                        workers, variation, seed)


def cm_step_of(vdd: float, cfg: dict) -> float:
    """The input-CM step of the second method's sweeps (V): at most ``cfg["cm_step"]``,
    VDD/2 a whole number of steps."""
    n = math.ceil(round(vdd / 2 / float(cfg["cm_step"]), 9))
    return vdd / 2 / n


def balanced_cm_run(kit: Kit, design: Design, netlist: Path, p: dict, run_dir: Path,
                    cfg: dict, cl: float) -> sim.Run:
    """The second method's sweep at one point: output CM over input CM, vod held at the
    unit's level (:func:`unit_vod`)."""
    name, ports = A._cell(netlist, design.cell)
    ctx = A.point_ctx(kit, p, design.operating)
    deck = sim.render_bench("balanced_cm", netlist=sim.CELL_FILE, cell=name, ports=ports,
                            conn={}, cl=float(cl), vod_ref=unit_vod(cfg),
                            cm_step=cm_step_of(ctx["vdd"], cfg), **ctx)
    return sim.Run("balanced_cm", Path(run_dir), deck, BAL_CM_FILES, netlist=Path(netlist))


def read_balanced_cm(run: sim.Run) -> dict:
    """The sweep as arrays over rising input CM: ``vicm``, ``vout_cm``, ``vod`` (V)."""
    d = Path(run.run_dir)
    cols = ["outp", "outn", "inp", "inn"]
    s = A._join(sim.read_wrdata(d / "bal_cm_dn.dat", cols, scale="vcmi"),
                sim.read_wrdata(d / "bal_cm_up.dat", cols, scale="vcmi"))
    return {"vicm": (s["inp"] + s["inn"]) / 2, "vout_cm": (s["outp"] + s["outn"]) / 2,
            "vod": s["outp"] - s["outn"]}


def solve_unit(vicm, vout_cm, vin_cm: float, r_in: float, r_f: float) -> tuple[float, float]:
    """The balanced unit's input CM and output CM (V) from the FDA's output CM over its
    input CM (``vicm`` increasing, ``vout_cm``): the root of
    h(x) = x - (r_f vin_cm + r_in g(x)) / (r_in + r_f), g interpolated linearly. Raises
    LargeError when h has no root in the sweep or more than one."""
    x, g = np.asarray(vicm, float), np.asarray(vout_cm, float)
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise LargeError("the CM sweep's input CM does not increase")
    h = x - (r_f * vin_cm + r_in * g) / (r_in + r_f)
    s = np.nonzero(np.sign(h[:-1]) != np.sign(h[1:]))[0]
    if s.size != 1:
        raise LargeError(f"the balanced unit's CM equation has {s.size} roots over "
                         f"{x[0]:.3f} .. {x[-1]:.3f} V (one expected)")
    i = int(s[0])
    xr = x[i] - h[i] * (x[i + 1] - x[i]) / (h[i + 1] - h[i])
    return float(xr), float(np.interp(xr, x, g))


# ------------------------------------------------------------------ swing: second method
SWAC_FILES = ("swac_op.dat", "swac_ac.dat")
SWING_LEVELS = ("lo", "peak", "hi")


def swing_ac_run(kit: Kit, design: Design, netlist: Path, p: dict, levels: list, run_dir: Path,
                 cfg: dict, cl: float) -> sim.Run:
    """The AC injection at the held levels ``levels`` (V of vod) of one point."""
    name, ports = A._cell(netlist, design.cell)
    ctx = A.point_ctx(kit, p, design.operating)
    deck = sim.render_bench("swing_ac", netlist=sim.CELL_FILE, cell=name, ports=ports, conn={},
                            cl=float(cl), f0=float(cfg["f0"]),
                            levels=[float(v) for v in levels], **ctx)
    return sim.Run("swing_ac", Path(run_dir), deck, SWAC_FILES, netlist=Path(netlist))


def read_swing_ac(run: sim.Run, n: int) -> tuple[np.ndarray, np.ndarray]:
    """(vod V, open-loop gain T(f0) complex) at each of the ``n`` levels."""
    d = Path(run.run_dir)
    op = np.loadtxt(d / "swac_op.dat", ndmin=2)
    ac = np.loadtxt(d / "swac_ac.dat", ndmin=2)
    if op.shape != (n, 3) or ac.shape != (n, 2):
        raise sim.SimError(f"{d}: swing_ac wrote {op.shape} and {ac.shape} values, "
                           f"{n} levels asked")
    return op[:, 1] - op[:, 2], ac[:, 0] + 1j * ac[:, 1]


def swing_gate(cfg: dict, results: list, second: dict):
    """The swing's figures against the AC injection at the check points: ``second``
    {point label: (vod at lo/peak/hi V, T complex at each)}. Passes when at every check
    point (a) each level's twin gain and AC gain agree within ``cfg["xcheck_db"]`` dB
    with the same sign (:func:`lithe_tiler.steps.crosscheck_gate`, kind ``db``) and (b)
    the drop of the AC gain from the peak to each edge is ``cfg["drop_db"]`` within
    ``cfg["xcheck_db"]`` dB (the edges sit where the swing says). No point fails."""
    from . import steps
    tol, drop = float(cfg["xcheck_db"]), float(cfg["drop_db"])
    by = {point_label(r.point): r for r in results}
    pairs, drops, bad = [], [], []
    for lab, (vods, t) in second.items():
        r = by.get(lab)
        if r is None:
            bad.append(f"{lab}: no swing result")
            continue
        g = r.gain_db
        fin = np.isfinite(g)
        for name, v, tv in zip(SWING_LEVELS, vods, t):
            twin = float(np.interp(v, r.vod[fin], g[fin]))
            pairs.append((f"{lab} {name} (vod {v:+.3f} V)", 10 ** (twin / 20), float(tv.real)))
        ac_db = [20 * math.log10(abs(x.real)) if x.real > 0 else -math.inf for x in t]
        for i, name in ((0, "lo"), (2, "hi")):
            d = ac_db[1] - ac_db[i]
            drops.append(f"{lab} {name}: AC drop from the peak {d:.2f} dB (expect {drop:g})")
            if not (abs(d - drop) <= tol):
                bad.append(drops[-1])
    g1 = steps.crosscheck_gate("xcheck_swing", "output swing: twin DC gain against the AC "
                           "injection at the edges and the peak", pairs, "db", tol)
    ok = g1.ok and not bad and bool(second)
    detail = g1.detail + f"; drop to each edge {drop:g} dB within {tol:g} dB" + \
        (f"; off at {'; '.join(bad[:3])}" if bad else "") + ("" if second else "; no point ran")
    return steps.Gate("xcheck_swing", ok, detail, dict(g1.data, lines=g1.data["lines"] + drops,
                                                    drops=drops))


# ------------------------------------------------------------------ gates
def slew_gate(cfg: dict, results: list, points: list):
    """Each edge's slew rate against its I/C estimate at ``points`` (the nominal point
    and the row's worst), and the row's figure (the slower edge) against the slower
    estimate; relative tolerance ``cfg["xcheck_rel"]``
    (:func:`lithe_tiler.steps.crosscheck_gate`, kind ``rel``). A point without a result
    fails."""
    from . import steps
    by = {point_label(r.point): r for r in results}
    pairs, missing = [], []
    for p in points:
        lab = point_label(p)
        r = by.get(lab)
        if r is None:
            missing.append(lab)
            continue
        pairs += [(f"{lab} {e}", r.edges[e].sr, r.estimate[e]) for e in EDGES]
        pairs.append((f"{lab} slower edge", r.slew,
                      steps.worst_value([r.estimate[e] for e in EDGES], "min")))
    g = steps.crosscheck_gate("xcheck_slew", "slew rate of each edge against I/C of the "
                          "operating point", pairs, "rel", float(cfg["xcheck_rel"]))
    if missing:
        g.ok = False
        g.detail += f"; no slew result at {', '.join(missing)}"
    return g


def settle_gate(cfg: dict, results: list, points: list, ugbw_mhz: dict):
    """Each edge's settling time to ``settle_frac`` of its final value against
    :func:`settle_estimate` from the edge's I/C slew estimate and the loop-gain bench's
    UGBW at that point (``ugbw_mhz`` {point label: MHz}), at ``points`` (the nominal point
    and the point of the slowest settling), and the slower settling against the slower
    estimate; relative tolerance ``cfg["xcheck_settle_rel"]`` (kind ``rel``). A point
    without a slew result or a UGBW fails."""
    from . import steps
    by = {point_label(r.point): r for r in results}
    frac = float(cfg["settle_frac"])
    pairs, missing = [], []
    for p in points:
        lab = point_label(p)
        r, f_u = by.get(lab), ugbw_mhz.get(lab)
        if r is None or f_u is None or not math.isfinite(f_u):
            missing.append(lab)
            continue
        est = {e: settle_estimate(r.estimate[e], 1e6 * f_u, abs(r.edges[e].v1 - r.edges[e].v0),
                                  frac * abs(r.edges[e].v1)) for e in EDGES}
        pairs += [(f"{lab} {e}", r.edges[e].settle_ns, est[e]) for e in EDGES]
        pairs.append((f"{lab} slower", r.settle_ns, steps.worst_value([est[e] for e in EDGES],
                                                                      "max")))
    g = steps.crosscheck_gate("xcheck_settle", "settling time of each edge against slewing at "
                          "I/C then one pole at the loop's UGBW", pairs, "rel",
                          float(cfg["xcheck_settle_rel"]))
    if missing:
        g.ok = False
        g.detail += f"; no slew result or UGBW at {', '.join(missing)}"
    return g


def balanced_gate(cfg: dict, pairs: list):
    """The balanced unit's output CM error against the second method's, ``pairs``
    [(point label, unit V, second V)]: |unit - second| <= max(``xcheck_rel`` |second|,
    ``xcheck_abs_mV``) and, where |second| exceeds the absolute floor, the same sign. A
    missing (nan) or infinite value fails (the worst is then infinite); no pair fails."""
    from . import steps
    rel, floor = float(cfg["xcheck_rel"]), 1e-3 * float(cfg["xcheck_abs_mV"])
    bad, lines, worst = [], [], 0.0
    for lab, a, b in pairs:
        a, b = float(a), float(b)
        line = f"{lab}: unit {1e3 * a:+.3f} mV vs solved {1e3 * b:+.3f} mV"
        lines.append(line)
        if not (math.isfinite(a) and math.isfinite(b)):
            bad.append(line)
            worst = math.inf
            continue
        lim = max(rel * abs(b), floor)
        d = abs(a - b)
        worst = steps.worst_value([worst, d / lim], "max")
        if not d <= lim or (abs(b) > floor and (a > 0) != (b > 0)):
            bad.append(line)
    ok = bool(pairs) and not bad
    return steps.Gate("xcheck_balanced", ok,
                  f"balanced unit's output CM error against the FDA's CM transfer with the "
                  f"unit solved for its input CM, at {len(pairs)} points: worst "
                  f"{worst:.3g} of the tolerance (max of {100 * rel:g} % and "
                  f"{1e3 * floor:g} mV)" + ("" if pairs else "; no point ran")
                  + (f"; off at {'; '.join(bad[:3])}" if bad else ""),
                  {"pairs": [[lab, float(a), float(b)] for lab, a, b in pairs],
                   "rel": rel, "abs_V": floor, "lines": lines})


# ------------------------------------------------------------------ the sign-off's benches
DOC2_UV = 50.0            # uV: the balanced-amplifier paper's measured output CM (Table 3), printed beside


def parse_points(text: str) -> list[dict]:
    """``"tt 3.3 27; ff 3.3 -40"`` -> ``[{mos, vdd V, temp C}, ...]`` (``benches.swing.points``).
    Raises LargeError on an entry that is not three words ``mos vdd temp``."""
    out = []
    for item in str(text).split(";"):
        f = item.split()
        try:
            if len(f) != 3:
                raise ValueError
            out.append({"mos": f[0], "vdd": float(f[1]), "temp": float(f[2])})
        except ValueError:
            raise LargeError(f"point {item.strip()!r}: write it as 'mos vdd temp' "
                             f"(e.g. 'tt 3.3 27'), points separated by ';'") from None
    if not out:
        raise LargeError("no point given")
    return out


def _pvt_points(spec, wanted: list) -> list:
    """The points of ``pvt30`` (with their RES/CAP pairs) that ``wanted`` names by mos,
    vdd and temp, in ``wanted`` order; a name that is not a pvt30 point is an error."""
    from . import spec as S
    have = {S._key(p): p for p in spec.points("pvt30")}
    out = []
    for w in wanted:
        k = S._key({"mos": w["mos"], "vdd": float(w["vdd"]), "temp": float(w["temp"])})
        if k not in have:
            raise LargeError(f"point {w['mos']} {w['vdd']:g} V {w['temp']:g} C is not a point "
                             f"of corner set pvt30")
        out.append(have[k])
    return out


def bench_slew(ctx, views: list) -> None:
    """The ``slew`` row (the slower edge of vod, V/us, at every point of the row) and its
    I/C check at the nominal point and the row's worst (gate ``xcheck_slew``); both
    edges, the settling times and the estimates go to ``run.info["slew"]``."""
    from . import steps
    from . import spec as S
    spec, run = ctx.spec, ctx.run
    pts = steps.union_points(spec, ["slew"], "schematic")
    cfg = spec.benches["slew"]
    res = run_slew(ctx.kit, ctx.design, ctx.nets["sp"], pts, steps.cell_dir(ctx.design.cell) /
                   "slew", cfg, float(spec.benches["loop_gain"]["cl"]), ctx.workers)
    ms = [S.Measurement("slew", float(r.slew), dict(r.point), "schematic") for r in res]
    run.measurements += ms
    run.config["slew"] = [dict(r.config, view="schematic") for r in res]
    run.info["slew"] = slew_info(res)
    ctx.log(f"[{run.cell}] slew at {len(res)} PVT points")
    g = slew_gate(cfg, res, steps.check_points(spec, ms, ["slew"])["slew"])
    run.gates.append(g)
    ctx.log(f"[{run.cell}] {g.detail}")
    # settling: at the nominal point and the slowest; UGBW from the loop-gain bench (run
    # here at the points it has not reached, when the block's plan did not run it first)
    slow = [S.Measurement("slew", -float(r.settle_ns), dict(r.point), "schematic")
            for r in res]
    pts_s = steps.check_points(spec, slow, ["slew"])["slew"]
    loops = dict(run.info.get("loops") or {})
    need = [p for p in pts_s if point_label(p) not in loops]
    if need:
        from . import smallsig
        _, lres, _, _ = smallsig.loop_gain_step(ctx.kit, spec, ctx.design, ctx.nets["sp"],
                                                "schematic", need,
                                                steps.cell_dir(ctx.design.cell) / "slew_lg",
                                                ctx.workers)
        loops.update(steps.loop_info(lres))
    g = settle_gate(cfg, res, pts_s, {k: v["ugbw"] for k, v in loops.items()})
    run.gates.append(g)
    ctx.log(f"[{run.cell}] {g.detail}")


def slew_info(results: list) -> dict:
    """Per point: both edges (V/us), settling (ns), peak dV/dt (V/us), the I/C estimate
    of each edge (V/us) and its inputs (uA, pF)."""
    out = {}
    for r in results:
        e = r.edges
        out[point_label(r.point)] = {
            "rise": e["rise"].sr, "fall": e["fall"].sr, "slew": r.slew,
            "settle_rise_ns": e["rise"].settle_ns, "settle_fall_ns": e["fall"].settle_ns,
            "peak_rise": e["rise"].peak_sr, "peak_fall": e["fall"].peak_sr,
            "est_rise": r.estimate["rise"], "est_fall": r.estimate["fall"],
            "i_pairs_uA": 1e6 * r.parts["i_pairs"],
            "i_load_uA": {o: 1e6 * v for o, v in r.parts["i_load"].items()},
            "cc_pF": {o: 1e12 * v for o, v in r.parts["cc"].items()}}
    return out


def bench_swing(ctx, views: list) -> None:
    """Output swing and the output CM drift over it at ``benches.swing.points`` (no spec
    row: ``run.info["swing"]``), and the AC injection at the nominal point and the point
    of the narrowest swing (gate ``xcheck_swing``)."""
    from . import steps
    from . import sim as _sim
    spec, run = ctx.spec, ctx.run
    cfg = spec.benches["swing"]
    cl = float(spec.benches["loop_gain"]["cl"])
    floor = spec.rows["dc_gain"].limit if "dc_gain" in spec.rows else None
    pts = _pvt_points(spec, parse_points(cfg["points"]))
    out = steps.cell_dir(ctx.design.cell) / "swing"
    res = run_swing(ctx.kit, ctx.design, ctx.nets["sp"], pts, out, cfg, cl, floor, ctx.workers)
    run.config["swing"] = [dict(r.config, view="schematic") for r in res]
    run.info["swing"] = {point_label(r.point): dict(r.figures) for r in res}
    run.info["swing_floor_db"] = floor
    run.info["swing_drop_db"] = float(cfg["drop_db"])
    ctx.log(f"[{run.cell}] output swing at {len(res)} PVT points")
    checks = swing_check_points(spec, res)
    runs = [swing_ac_run(ctx.kit, ctx.design, ctx.nets["sp"], r.point,
                         [r.figures[k] for k in ("lo", "vod_peak", "hi")],
                         out / "second" / A._pname(r.point), cfg, cl) for r in checks]
    _sim.run_many(ctx.kit, runs, ctx.workers)
    second = {point_label(r.point): read_swing_ac(x, 3) for r, x in zip(checks, runs)}
    g = swing_gate(cfg, res, second)
    run.gates.append(g)
    ctx.log(f"[{run.cell}] {g.detail}")


def swing_check_points(spec, results: list) -> list:
    """The swing results the second method checks: the nominal point (when it is among
    them) and the narrowest swing (a missing swing is the narrowest)."""
    from .steps import worst_of
    return _nominal_and(results, worst_of(results, "min", key=lambda r: r.figures["swing_vpp"]))


def _nominal_and(results: list, worst) -> list:
    """The nominal point's result (when it is among ``results``), then ``worst`` unless it
    is that same point."""
    from .steps import NOMINAL
    nom = point_label(NOMINAL)
    out = [r for r in results if point_label(r.point) == nom]
    return out + ([worst] if point_label(worst.point) != nom else [])


def _balanced_rows(ctx) -> list:
    return [r for r in ("balanced_cm", "slew") if r in ctx.spec.rows and r in ctx.block.rows]


def balanced_points(ctx) -> list:
    """The points the balanced unit runs at in a sign-off (the one place: its own bench and
    the loop gains in it, ``cmloop.bench_balanced_lg``): every point of the
    ``balanced_cm`` row and of the slew row, whose bench it also comes with (pvt30; the
    short form's points in a short run)."""
    from . import steps
    return steps.union_points(ctx.spec, _balanced_rows(ctx) or ["slew"], "schematic")


def balanced_start(ctx) -> dict:
    """{point label: [(node, V)]}: the start of the balanced unit's operating point at
    each of :func:`balanced_points` (:func:`closed_loop_start` of the closed loop's
    operating points, which the small-signal benches start from too: the run cache serves
    them)."""
    from . import smallsig
    return closed_loop_start(smallsig._nodes(ctx, balanced_points(ctx)))


def bench_balanced(ctx, views: list) -> None:
    """The balanced-amplifier paper's unit at every point of the ``balanced_cm`` row (and of
    the slew row, whose bench it also comes with; pvt30, the short form's points in a short
    run): the row's figure |vout_cm - vocm| (mV) when the block holds the row, the output
    CM error per point in ``run.info["balanced"]``; and the second method at the nominal
    point and the largest |error| (gate ``xcheck_balanced``)."""
    from . import steps
    from . import sim as _sim
    from . import spec as S
    spec, run = ctx.spec, ctx.run
    cfg = spec.benches["balanced"]
    cl = float(spec.benches["loop_gain"]["cl"])
    out = steps.cell_dir(ctx.design.cell) / "balanced"
    res = run_balanced(ctx.kit, ctx.design, ctx.nets["sp"], balanced_points(ctx), out, cfg,
                       cl, ctx.workers, nodes=balanced_start(ctx))
    if "balanced_cm" in _balanced_rows(ctx):
        run.measurements += [S.Measurement("balanced_cm", 1e3 * abs(float(r.cm_error)),
                                           dict(r.point), "schematic") for r in res]
    run.config["balanced"] = [dict(r.config, view="schematic") for r in res]
    run.info["balanced_unit"] = _bal_args(cfg)
    run.info["balanced"] = {point_label(r.point): {
        "cm_error_mV": 1e3 * r.cm_error, "vod": r.vod, "vin_cm": r.vin_cm,
        "vout_cm": r.vout_cm, "vocm": r.vocm} for r in res}
    ctx.log(f"[{run.cell}] balanced unit at {len(res)} PVT points")
    checks = balanced_check_points(spec, res)
    runs = [balanced_cm_run(ctx.kit, ctx.design, ctx.nets["sp"], r.point,
                            out / "second" / A._pname(r.point), cfg, cl) for r in checks]
    _sim.run_many(ctx.kit, runs, ctx.workers)
    pairs = []
    for r, x in zip(checks, runs):
        c = read_balanced_cm(x)
        vin_cm = (float(cfg["vin_p"]) + float(cfg["vin_n"])) / 2
        _, g = solve_unit(c["vicm"], c["vout_cm"], vin_cm, float(cfg["r_in"]), float(cfg["r_f"]))
        pairs.append((point_label(r.point), r.cm_error, g - r.vocm))
        run.info["balanced"][point_label(r.point)]["cm_span_mV"] = \
            1e3 * float(c["vout_cm"].max() - c["vout_cm"].min())
    g = balanced_gate(cfg, pairs)
    run.gates.append(g)
    ctx.log(f"[{run.cell}] {g.detail}")


def balanced_check_points(spec, results: list) -> list:
    """The balanced results the second method checks: the nominal point and the largest
    |output CM error| (a missing error is the largest)."""
    from .steps import worst_of
    return _nominal_and(results, worst_of(results, "max", key=lambda r: abs(r.cm_error)))


# ------------------------------------------------------------------ what CI prints
def large_lines(run, slew_limit: float) -> list[str]:
    """INFO lines of the large-signal benches of a sign-off run (empty for a run without
    them): slew of both edges and settling at the nominal point and the worst, beside
    the ``slew`` row's limit ``slew_limit`` (V/us, the spec's); the output swing and CM
    drift at the nominal point and the worst; the balanced unit's output CM error at every
    point, beside the balanced-amplifier paper's measured 50 uV (sec. 4, Table 3). A missing figure (nan) is the worst of its kind."""
    from . import steps
    out = []
    nom = "tt 3.3V 27C"
    sl = run.info.get("slew") or {}
    if sl:
        n = sl.get(nom)
        if n:
            out.append(f"INFO slew at {nom} (20-80 % of vod): rise {n['rise']:.3g}, fall "
                       f"{n['fall']:.3g} V/us (I/C {n['est_rise']:.3g}/{n['est_fall']:.3g}); "
                       f"settling to 0.1 %: rise {n['settle_rise_ns']:.0f}, fall "
                       f"{n['settle_fall_ns']:.0f} ns; limit {slew_limit:g} V/us")
        parts = []
        for key, what in (("rise", "rise"), ("fall", "fall")):
            w = steps.worst_of(sl, "min", key=lambda k: sl[k][key])
            parts.append(f"{what} {sl[w][key]:.3g} V/us at {w}")
        settle = {k: steps.worst_value([sl[k]["settle_rise_ns"], sl[k]["settle_fall_ns"]], "max")
                  for k in sl}
        ws = steps.worst_of(settle, "max", key=settle.get)
        st = settle[ws]
        out.append(f"INFO slew worst over {len(sl)} points: {', '.join(parts)}; settling "
                   f"{st:.0f} ns at {ws}; limit {slew_limit:g} V/us")
    sw = run.info.get("swing") or {}
    if sw:
        fl = run.info.get("swing_floor_db")
        drop = run.info.get("swing_drop_db", math.nan)
        labs = ([nom] if nom in sw else []) + [
            steps.worst_of(sw, "min", key=lambda k: sw[k]["swing_vpp"]),
            steps.worst_of(sw, "max", key=lambda k: sw[k]["cm_drift_mV"])]
        for lab in dict.fromkeys(labs):
            f = sw[lab]
            tail = "" if fl is None else (
                f"; gain >= {fl:g} dB over {f['floor_vpp']:.3f} Vpp (CM drift "
                f"{f['floor_cm_drift_mV']:.0f} mV)" if math.isfinite(f.get("floor_vpp", math.nan))
                else f"; gain >= {fl:g} dB beyond the sweep")
            out.append(f"INFO output swing at {lab}: {f['swing_vpp']:.3f} Vpp differential "
                       f"(gain within {drop:g} dB of its {f['peak_db']:.1f} dB peak, vod "
                       f"{f['lo']:+.3f} .. {f['hi']:+.3f} V), output CM drift "
                       f"{f['cm_drift_mV']:.1f} mV" + tail)
    bal = run.info.get("balanced") or {}
    u = run.info.get("balanced_unit") or {}
    unit = (f"inputs {u['vin_p']:g}/{u['vin_n']:g} V, r_in {u['r_in'] / 1e3:g}, r_f "
            f"{u['r_f'] / 1e3:g} kOhm" if u else "?")
    for lab, v in bal.items():
        out.append(f"INFO balanced unit ({unit}) at {lab}: output CM "
                   f"error {v['cm_error_mV']:+.3f} mV against vocm {v['vocm']:.3f} V "
                   f"(vod {v['vod']:.4f} V, FDA input CM {v['vin_cm']:.3f} V); the "
                   f"balanced-amplifier paper measured {DOC2_UV:g} uV (Table 3)")
    return out


#: the gates each large-signal bench brings (flow.BENCHES)
GATES = {"slew": ("xcheck_slew", "xcheck_settle"), "swing": ("xcheck_swing",), "balanced": ("xcheck_balanced",)}
