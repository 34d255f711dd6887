"""Benches of the whole fully differential amplifier ("Constant transconductance rail-to-rail
FDA design with continuous time common-mode feedback", sec. 1.4, Fig. 4), and the second
methods each of its figures is held against.

Benches (one Jinja2 file each in ``benches/``, one ngspice run per PVT point, the point's
MOS, RES and CAP corner libraries loaded, ideal sources only in the bench):

* ``loop_gain`` -- Tian's probe at both outputs, differential and CM drive (four AC runs):
  the differential loop gain T_dm (feedback factor 1: the open-loop differential gain
  with the CM loop closed) and the CM loop gain T_cm (the CMFB loop). Figures: DC gain =
  |T_dm(0)|, UGBW = where |T_dm| = 1, phase margin of each loop (the row takes the
  worse), CMFB open-loop gain = |T_cm(0)|. The cell runs as its probe view
  (:func:`split_sense`): the CMFB sense gates on the far side of the break.
* ``supply`` -- all current drawn from vdd (the reference included), closed loop, over the
  input common mode 0..VDD; beside it every channel current leaving the vdd net.

Second methods (:func:`dc_gain_ol_run`, :func:`loop_lc_run`, :func:`loop_lc_cm_run`,
and the branch sum of the supply bench): the open-loop DC transfer, the large-L/C loop
break of the differential loop (at the feedback) and of the CM loop (at the CMFB sense
pins; from the probe's first frequency it also gives the CMFB gain: a CM loop gain of
130 dB and more, as the slow CM path gives, is below what a DC sweep of the loop closed
resolves, by the solver's tolerance).

Units: V, A, Hz, dB, degrees, degrees C; frequencies in Hz unless a name says MHz.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import sim
from .design import Design
from .kit import Kit

PINS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vocm", "ibias")
OUT_NETS = ("outp", "outn")
SENSE_SUFFIX = "_s"            # the probe view's CMFB sense pins: outp_s, outn_s
PROBE_SUFFIX = "_probe"        # the probe view's cell name: <cell>_probe


class AmpError(ValueError):
    """A netlist the FDA benches cannot use, or a result they cannot read."""


# ------------------------------------------------------------------ the probe view
def _logical(text: str) -> list[str]:
    """Netlist lines with ``+`` continuations joined."""
    out: list[str] = []
    for ln in text.splitlines():
        if ln.lstrip().startswith("+") and out:
            out[-1] += " " + ln.lstrip()[1:].strip()
        else:
            out.append(ln)
    return out


def rewrite_cell(text: str, cell: str, suffix: str, new_pins, edit, need_pins=(),
                 error=None) -> tuple[str, str]:
    """A view of ``cell`` in a netlist: ``(netlist text, view cell name)``.

    The ``.subckt cell`` is renamed ``<cell><suffix>`` and ``new_pins`` are appended to its
    pins; each logical line inside it (``+`` continuations joined) is passed to
    ``edit(fields)``, which returns the fields to write or None to keep the line as it is.
    Everything outside the cell is kept. ``error`` (an exception class, AmpError by
    default) is raised when the cell is missing, lacks one of ``need_pins`` or already has
    one of ``new_pins``."""
    error = error or AmpError
    out, inside, found = [], False, False
    for ln in _logical(text):
        f = ln.split()
        low = [x.lower() for x in f]
        if low[:1] == [".subckt"] and len(f) > 1 and f[1] == cell:
            pins = [x for x in f[2:] if "=" not in x]
            missing = [n for n in need_pins if n not in pins]
            if missing:
                raise error(f"subckt {cell} has no pins {missing}")
            clash = [x for x in new_pins if x in pins]
            if clash:
                raise error(f"subckt {cell} already has pins {clash}")
            out.append(" ".join([".subckt", cell + suffix] + f[2:] + list(new_pins)))
            inside, found = True, True
            continue
        if inside and low[:1] == [".ends"]:
            out.append(".ends " + cell + suffix)
            inside = False
            continue
        g = edit(f) if inside and f else None
        out.append(ln if g is None else " ".join(g))
    if not found:
        raise error(f"no subckt {cell} in the netlist")
    return "\n".join(out) + "\n", cell + suffix


def split_sense(text: str, cell: str, mos_models, nets=OUT_NETS) -> tuple[str, str]:
    """The probe view of ``cell`` in a netlist: ``(netlist text, probe cell name)``.

    In the ``.subckt cell``, every MOS gate on one of ``nets`` (the CMFB sense devices:
    the output devices have their drains there, Cc its bottom plate) moves to the new pin
    ``<net>_s``, appended to the pins; the cell is renamed ``<cell>_probe``. Everything
    else (sub-cells included) is kept. A MOS line is an ``M`` element or an ``X`` line
    whose fifth token after the name is one of ``mos_models`` (d g s b model). Works on
    any flat cell (schematic or extracted) whose sense devices are MOS gates on those
    nets. Raises AmpError when the cell is missing or a net has no such gate (the break
    would not cut the CM loop)."""
    models = {m.lower() for m in mos_models}
    moved = {n: 0 for n in nets}

    def edit(f):
        if f[0][:1].upper() in ("M", "X") and len(f) >= 6 and \
                (f[0][:1].upper() == "M" or f[5].lower() in models) and f[2] in nets:
            moved[f[2]] += 1
            return f[:2] + [f[2] + SENSE_SUFFIX] + f[3:]
        return None

    out = rewrite_cell(text, cell, PROBE_SUFFIX, [n + SENSE_SUFFIX for n in nets], edit,
                       need_pins=nets)
    empty = [n for n, k in moved.items() if not k]
    if empty:
        raise AmpError(f"{cell}: no MOS gate on {empty}: the CMFB does not sense the outputs "
                       f"through gates, the probe cannot break its loop")
    return out


def write_probe_view(kit: Kit, netlist: Path, cell: str, out: Path) -> tuple[Path, str]:
    """Write the probe view of ``cell`` (from the netlist file) to ``out``."""
    models = [kit.devices[k].model for k in ("nmos", "pmos")]
    text, name = split_sense(Path(netlist).read_text(), cell, models)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out, name


# ------------------------------------------------------------------ loop figures
def tian(va, vb, il, iz: float = 1.0):
    """Loop gain from Tian's two injections (arrays over frequency, complex).

    ``va``/``vb``: the amplifier-side and far-side voltages with the voltage injection
    (vb - va = the injected voltage); ``il``: the current from the amplifier side to the
    far side with the current ``iz`` injected into the amplifier side.
    Tv = -va/vb, Ti = -(il - iz)/il, T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    va, vb, il = (np.asarray(x, dtype=complex) for x in (va, vb, il))
    tv = -va / vb
    ti = -(il - iz) / il
    return (tv * ti - 1.0) / (tv + ti + 2.0)


@dataclass(frozen=True)
class LoopFigures:
    """Figures of one loop gain T(f): ``t0`` (T at the lowest frequency, real part: > 0
    for negative feedback), ``dc_db`` = 20 log10 |T(f0)| (dB), ``ugf`` (Hz, where |T|
    first falls through 1; 0 when |T(f0)| < 1, nan when it never does) and ``pm`` =
    180 + phase of T there (degrees, the phase unwrapped from f0), taken into
    (-180, 180]: a phase that has risen above 0 or fallen below -360 by the crossover
    (a loop with right-half-plane poles) is no margin and shows as negative. A loop
    whose T(f0) is not positive has no valid DC gain or margin: ``dc_db`` and ``pm`` are
    nan."""
    t0: float
    dc_db: float
    ugf: float
    pm: float

    @property
    def negative_feedback(self) -> bool:
        return self.t0 > 0


def loop_figures(f, t) -> LoopFigures:
    """:class:`LoopFigures` of a loop gain ``t`` (complex) over ``f`` (Hz, increasing)."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise AmpError("loop gain needs at least two increasing frequencies")
    if not np.all(np.isfinite(t)):
        raise AmpError("loop gain is not finite")
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    t0 = float(t[0].real)
    if t0 <= 0:
        return LoopFigures(t0=t0, dc_db=math.nan, ugf=_ugf(f, mag), pm=math.nan)
    ph -= 360.0 * round(ph[0] / 360.0)            # start within +-180 of 0
    ugf = _ugf(f, mag)
    if not ugf or math.isnan(ugf):
        pm = math.nan
    else:
        pm = 180.0 + float(np.interp(math.log(ugf), np.log(f), ph))
        pm = (pm + 180.0) % 360.0 - 180.0         # a margin lies in (-180, 180]
        if pm == -180.0:
            pm = 180.0
    return LoopFigures(t0=t0, dc_db=20 * math.log10(mag[0]), ugf=ugf, pm=pm)


def _ugf(f, mag) -> float:
    """First frequency (Hz) where ``mag`` falls through 1, log-log interpolated."""
    if mag[0] < 1:
        return 0.0
    below = np.nonzero(mag < 1)[0]
    if below.size == 0:
        return math.nan
    i = int(below[0])
    x = math.log(mag[i - 1]) / (math.log(mag[i - 1]) - math.log(mag[i]))
    return float(math.exp(math.log(f[i - 1]) + x * (math.log(f[i]) - math.log(f[i - 1]))))


# ------------------------------------------------------------------ bench context
def point_ctx(kit: Kit, p: dict, operating: dict, variation: str | None = None,
              seed: int | None = None) -> dict:
    """The libraries and sources of one PVT point ``p`` (mos, vdd, temp, res, cap): model
    library paths and sections, the deck lines that load them (``models``, through
    :meth:`lithe_tiler.kit.Kit.model_block` with ``variation``: None, ``"local"`` or
    ``"global+local"``), the Monte Carlo ``seed`` (None: no draw; else the bench runs
    ``setseed seed`` and ``mc_source`` before its first analysis), VDD (V), temperature
    (C), the reference current (A, the design's ``operating.ibias``) and the output and
    input common mode (VDD/2, V)."""
    for k in ("mos", "vdd", "temp", "res", "cap"):
        if k not in p:
            raise AmpError(f"PVT point {p} lacks {k!r} (the spec pairs RES/CAP corners)")
    if seed is not None and variation is None:
        raise AmpError("a Monte Carlo seed needs a variation (local or global+local)")
    lib, section = sim.model_lib(kit, p["mos"])
    rc, cc = kit.res_corners[p["res"]], kit.cap_corners[p["cap"]]
    vdd = float(p["vdd"])
    return dict(lib=lib, section=section, res_lib=str(kit.models_dir / rc.lib),
                res_section=rc.section, cap_lib=str(kit.models_dir / cc.lib),
                cap_section=cc.section,
                models=kit.model_block(p["mos"], p["res"], p["cap"], variation),
                variation=variation, seed=None if seed is None else int(seed),
                vdd=vdd, temp=float(p["temp"]),
                ibias=float(operating["ibias"]), vocm=vdd / 2, vcm_in=vdd / 2)


def ran_config(ctx: dict, bench: str, netlist: Path, run_dir: Path, **extra) -> dict:
    """What a bench ran, for the config tests: file names of the libraries, sections,
    VDD, temperature, sources, netlist and folder."""
    return dict(bench=bench, lib=Path(ctx["lib"]).name, section=ctx["section"],
                variation=ctx.get("variation"), seed=ctx.get("seed"),
                res_lib=Path(ctx["res_lib"]).name, res_section=ctx["res_section"],
                cap_lib=Path(ctx["cap_lib"]).name, cap_section=ctx["cap_section"],
                vdd=ctx["vdd"], temp=ctx["temp"], ibias=ctx["ibias"], vocm=ctx["vocm"],
                vcm_in=ctx["vcm_in"], netlist=Path(netlist).name, run_dir=str(run_dir),
                **extra)


def _cell(netlist: Path, name: str | None = None, extra_pins=()) -> tuple[str, list]:
    """(cell, its pins in order) of the FDA in a netlist: every FDA pin must be there, and
    any other pin must be one of ``extra_pins``."""
    name, ports = sim.subckt_ports(netlist, required=PINS, name=name)
    extra = [q for q in ports if q not in PINS and q not in extra_pins]
    if extra:
        raise AmpError(f"{Path(netlist).name}: subckt {name} has pins {extra} the bench "
                       f"does not drive")
    return name, ports


# ------------------------------------------------------------------ loop gain
@dataclass
class LoopResult:
    """The loop-gain bench at one PVT point: ``f`` (Hz), ``t_dm``, ``t_cm`` (complex),
    their figures, the output voltages (V) and the supply current (A) of its operating
    point, and what it ran (``config``)."""
    point: dict
    f: np.ndarray
    t_dm: np.ndarray
    t_cm: np.ndarray
    dm: LoopFigures
    cm: LoopFigures
    v_out: tuple
    i_vdd: float
    config: dict = field(default_factory=dict)

    def figures(self) -> dict:
        """Row figures: dc_gain (dB), ugbw (MHz), phase_margin (deg, the worse loop),
        cmfb_gain (dB); and pm_dm, pm_cm (deg), ugf_cm (MHz). nan where a loop is not
        negative feedback."""
        pms = [self.dm.pm, self.cm.pm]
        return {"dc_gain": self.dm.dc_db, "ugbw": self.dm.ugf / 1e6,
                "phase_margin": math.nan if any(math.isnan(x) for x in pms) else min(pms),
                "cmfb_gain": self.cm.dc_db, "pm_dm": self.dm.pm, "pm_cm": self.cm.pm,
                "ugf_cm": self.cm.ugf / 1e6}


#: the loop-gain bench's nets (probe view, feedback factor 1) and the net of the closed
#: loop (``benches/fda_nodes.sp.j2``) each one sits at in the operating point: the probes
#: carry no DC, so both sides of each probe are at the output's voltage
PROBE_NETS = {"ap": "outp", "bp": "outp", "an": "outn", "bn": "outn", "inp": "inp",
              "inn": "inn"}


def probe_nodeset(nodes: list) -> list:
    """``[(node, V)]`` for a bench on the probe view (``loop_gain``, ``balanced_lg``) from
    the operating point ``nodes`` (``[(node, V)]``) of the same DC circuit with the FDA
    whole (``fda_nodes``, the closed loop; ``balanced``, the balanced unit): the FDA's own
    nets (:func:`own_nets`) and its outputs and inputs on the probe's nets
    (:data:`PROBE_NETS`). With the FDA's nodes alone the outputs would start from nothing,
    and on some Monte Carlo samples the solution then fell through gmin and source stepping
    to ngspice's transient-op fallback."""
    top = dict(nodes)
    missing = sorted({v for v in PROBE_NETS.values() if v not in top})
    if missing:
        raise AmpError(f"the operating point lacks nets {missing}")
    return own_nets(nodes) + [(n, top[v]) for n, v in PROBE_NETS.items()]


def own_nets(nodes: list) -> list:
    """The nets of ``[(node, V)]`` a probe-view bench's nodeset holds: the FDA's own nets
    (``xdut.<net>``), not those inside its sub-cells, nor the joints inside its series
    resistor strings (``<string>_s<k>``, as the netlist names them), which follow from the
    others. ngspice applies a nodeset with a pass over the matrix per held node in each of
    its first iterations: the whole FDA's 275 nets held cost about 0.8 s per operating
    point, these 33 about 0.2 s, and Newton converges from either (measured on the 40
    Monte Carlo samples and the short form's points)."""
    return [(n, v) for n, v in nodes if n.startswith("xdut.") and n.count(".") == 1
            and not re.search(r"_s\d+$", n)]


def loop_gain_runs(kit: Kit, probe_netlist: Path, probe_cell: str, points: list, run_root: Path,
                   operating: dict, cfg: dict, nodes: dict | None = None) -> list:
    """One loop-gain run per point (sim.Run list, not yet run). ``cfg``: the spec's
    ``benches.loop_gain`` (cl F, fstart Hz, fstop Hz, ppd); ``nodes``: {point label:
    [(node, V)]}, the closed loop's operating point at each point
    (:func:`lithe_tiler.smallsig.nodesets`), the start of the bench's five operating points
    (:func:`probe_nodeset`: from it Newton converges at once; from zero each takes gmin
    stepping); None: from zero."""
    from .spec import point_label
    name, ports = _cell(probe_netlist, probe_cell,
                           extra_pins=tuple(n + SENSE_SUFFIX for n in OUT_NETS))
    conn = {"outp": "ap", "outn": "an", "outp" + SENSE_SUFFIX: "bp", "outn" + SENSE_SUFFIX: "bn"}
    runs = []
    for k, p in enumerate(points):
        ctx = point_ctx(kit, p, operating)
        if nodes is not None and point_label(p) not in nodes:
            raise AmpError(f"no closed-loop operating point for {point_label(p)}")
        ns = [] if nodes is None else probe_nodeset(nodes[point_label(p)])
        deck = sim.render_bench("loop_gain", netlist=sim.CELL_FILE, cell=name, ports=ports,
                                conn=conn, cl=float(cfg["cl"]), fstart=float(cfg["fstart"]),
                                fstop=float(cfg["fstop"]), ppd=int(cfg["ppd"]), nodeset=ns,
                                **ctx)
        runs.append(sim.Run(f"lg_{k}", Path(run_root) / _pname(p), deck,
                            ("lg_op.dat", "lg_ac.dat"), netlist=Path(probe_netlist)))
    return runs


def _pname(p: dict) -> str:
    """A folder name for a PVT point: ``tt_3p3V_27C``."""
    t = f"{float(p['temp']):g}".replace("-", "m")
    return f"{p['mos']}_{float(p['vdd']):g}V_{t}C".replace(".", "p")


def point_runs(kit: Kit, operating: dict, cell: tuple, points: list, run_root: Path,
               bench: str, files: tuple, args, variation: str | None = None,
               seed: int | None = None, conn: dict | None = None,
               netlist: Path | None = None, nodes: dict | None = None) -> list:
    """One run of ``bench`` per point (not yet run), in ``run_root/<point>``, writing
    ``files``: ``cell`` = (subckt name, ports) of ``netlist`` (:func:`_cell`), the pins
    renamed by ``conn``; each deck gets the point's context (:func:`point_ctx` with
    ``operating``, ``variation`` and ``seed``) and ``args(ctx)`` (a dict); ``nodes``:
    {point label: [(node, V)]}, each point's ``nodeset`` (a start for the bench's operating
    points; None: none)."""
    from .spec import point_label
    name, ports = cell
    runs = []
    for k, p in enumerate(points):
        ctx = point_ctx(kit, p, operating, variation, seed)
        extra = {}
        if nodes is not None:
            if point_label(p) not in nodes:
                raise AmpError(f"no operating point (nodeset) for {point_label(p)}")
            extra["nodeset"] = list(nodes[point_label(p)])
        deck = sim.render_bench(bench, netlist=sim.CELL_FILE, cell=name, ports=ports,
                                conn=dict(conn or {}), **args(ctx), **extra, **ctx)
        runs.append(sim.Run(f"{bench}_{k}", Path(run_root) / _pname(p), deck, tuple(files),
                            netlist=Path(netlist)))
    return runs


def read_points(kit: Kit, operating: dict, runs: list, points: list, read,
                workers: int = 2, variation: str | None = None,
                seed: int | None = None) -> list:
    """Run ``runs`` (one per point, :func:`point_runs`) and read each: ``read(run, point,
    ctx)`` with the point's context as the deck had it."""
    sim.run_many(kit, runs, workers)
    return [read(run, p, point_ctx(kit, p, operating, variation, seed))
            for run, p in zip(runs, points)]


def read_lg_ac(path: Path) -> tuple:
    """``(f Hz, T_dm, T_cm)`` from a loop-gain bench's ``lg_ac.dat``: frequency, then six
    complex vectors (re, im), the differential injection's three first, through
    :func:`tian`."""
    a = np.loadtxt(path, ndmin=2)
    if a.shape[1] != 13:
        raise sim.SimError(f"{path}: {a.shape[1]} columns, the bench wrote 13 "
                           f"(freq and six complex vectors)")
    c = [a[:, 1 + 2 * i] + 1j * a[:, 2 + 2 * i] for i in range(6)]
    return a[:, 0], tian(c[0], c[1], c[2]), tian(c[3], c[4], c[5])


def read_loop_gain(run: sim.Run, p: dict, config: dict) -> LoopResult:
    """The loop-gain bench's files of one run, as a :class:`LoopResult`."""
    d = Path(run.run_dir)
    op = (d / "lg_op.dat").read_text().split()
    if len(op) != 3:
        raise sim.SimError(f"{d / 'lg_op.dat'}: {len(op)} values, the bench wrote 3")
    f, t_dm, t_cm = read_lg_ac(d / "lg_ac.dat")
    return LoopResult(point=dict(p), f=f, t_dm=t_dm, t_cm=t_cm, dm=loop_figures(f, t_dm),
                      cm=loop_figures(f, t_cm), v_out=(float(op[0]), float(op[1])),
                      i_vdd=float(op[2]), config=config)


def run_loop_gain(kit: Kit, probe_netlist: Path, probe_cell: str, points: list, run_root: Path,
                  operating: dict, cfg: dict, workers: int = 2,
                  nodes: dict | None = None) -> list[LoopResult]:
    """The loop-gain bench at every point, ``workers`` ngspice runs at a time (``nodes``:
    as :func:`loop_gain_runs` takes it)."""
    runs = loop_gain_runs(kit, probe_netlist, probe_cell, points, run_root, operating, cfg,
                          nodes)
    return read_points(kit, operating, runs, points, lambda run, p, ctx: read_loop_gain(
        run, p, ran_config(ctx, "loop_gain.sp.j2", probe_netlist, run.run_dir,
                           cl=float(cfg["cl"]), fstart=float(cfg["fstart"]),
                           fstop=float(cfg["fstop"]), ppd=int(cfg["ppd"]))), workers)


# ------------------------------------------------------------------ supply
@dataclass
class SupplyResult:
    """The supply bench at one PVT point: over ``vcm_in`` (V), ``i_vdd`` (A, drawn from
    vdd) and ``branches`` (A, the sum of the channel currents leaving the vdd net), and
    the output voltages (V)."""
    point: dict
    vcm_in: np.ndarray
    i_vdd: np.ndarray
    branches: np.ndarray
    v_outp: np.ndarray
    v_outn: np.ndarray
    by_device: dict
    config: dict = field(default_factory=dict)

    @property
    def worst(self) -> int:
        """Index of the input common mode with the largest supply current."""
        return int(np.argmax(self.i_vdd))


def vdd_leaves(kit: Kit, design: Design) -> list[tuple[str, str]]:
    """``[(device, ngspice path of its ids)]`` for every leaf of the hierarchy whose
    drain or source is on the cell's vdd net (a sub-cell's pins read through its
    instance): the branches that carry the supply current."""
    out = []
    for path, dev in design.channel_on(design.supply["pos"]):
        prefix = "".join(f"x{x.lower()}." for x in path)
        inner = kit.mos_inner_instance(dev.kind)
        out += [(dev.name, f"@n.xdut.{prefix}x{dev.name.lower()}_{i}.{inner}[ids]")
                for i in range(dev.units)]
    return out


def supply_runs(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path,
                cfg: dict) -> tuple[list, list]:
    """(runs, leaves): one supply run per point (not yet run); ``cfg`` the spec's
    ``benches.supply`` (vcm_step V)."""
    name, ports = _cell(netlist, design.cell)
    leaves = vdd_leaves(kit, design)
    runs = []
    for k, p in enumerate(points):
        ctx = point_ctx(kit, p, design.operating)
        deck = sim.render_bench("supply", netlist=sim.CELL_FILE, cell=name, ports=ports,
                                conn={}, vcm_step=supply_step_of(ctx["vdd"], cfg),
                                leaves=[x for _, x in leaves], **ctx)
        runs.append(sim.Run(f"supply_{k}", Path(run_root) / _pname(p), deck, SUPPLY_FILES,
                            netlist=Path(netlist)))
    return runs, leaves


SUPPLY_FILES = ("supply_up.dat", "supply_up_out.dat", "supply_dn.dat", "supply_dn_out.dat")


def supply_step_of(vdd: float, cfg: dict) -> float:
    """The input common-mode step (V) of the supply sweep: at most ``cfg["vcm_step"]``,
    with VDD/2 a whole number of steps (both sweeps start there and end on a rail)."""
    n = math.ceil(round(vdd / 2 / float(cfg["vcm_step"]), 9))
    return vdd / 2 / n


def read_supply(run: sim.Run, p: dict, leaves: list, config: dict) -> SupplyResult:
    d = Path(run.run_dir)
    cols = ["i_vdd"] + [f"br{i}" for i in range(len(leaves))]
    s = _join(sim.read_wrdata(d / "supply_dn.dat", cols, scale="vcm_in"),
              sim.read_wrdata(d / "supply_up.dat", cols, scale="vcm_in"))
    o = _join(sim.read_wrdata(d / "supply_dn_out.dat", ["outp", "outn"], scale="vcm_in"),
              sim.read_wrdata(d / "supply_up_out.dat", ["outp", "outn"], scale="vcm_in"))
    br = np.sum([s[f"br{i}"] for i in range(len(leaves))], axis=0) if leaves else \
        np.zeros_like(s["i_vdd"])
    by_dev: dict = {}
    w = int(np.argmax(s["i_vdd"]))
    for i, (dev, _) in enumerate(leaves):
        by_dev[dev] = by_dev.get(dev, 0.0) + float(s[f"br{i}"][w])
    return SupplyResult(point=dict(p), vcm_in=s["vcm_in"], i_vdd=s["i_vdd"], branches=br,
                        v_outp=o["outp"], v_outn=o["outn"], by_device=by_dev, config=config)


def _join(dn: dict, up: dict) -> dict:
    """The two sweeps from VDD/2 as one, in rising input common mode (the shared first
    point once)."""
    return {k: np.concatenate([dn[k][::-1], up[k][1:]]) for k in dn}


def run_supply(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path,
               cfg: dict, workers: int = 2) -> list[SupplyResult]:
    """The supply bench at every point."""
    runs, leaves = supply_runs(kit, design, netlist, points, run_root, cfg)
    return read_points(kit, design.operating, runs, points, lambda run, p, ctx: read_supply(
        run, p, leaves, ran_config(ctx, "supply.sp.j2", netlist, run.run_dir,
                                   vcm_step=supply_step_of(ctx["vdd"], cfg))), workers)


# ------------------------------------------------------------------ second methods
def dc_gain_ol_run(kit: Kit, netlist: Path, cell: str, p: dict, run_dir: Path, operating: dict,
                   cfg: dict) -> sim.Run:
    """The open-loop DC transfer at one point (``cfg``: ``benches.crosscheck``: ol_span V,
    ol_points)."""
    name, ports = _cell(netlist, cell)
    ctx = point_ctx(kit, p, operating)
    deck = sim.render_bench("dc_gain_ol", netlist=sim.CELL_FILE, cell=name, ports=ports,
                            conn={}, span=float(cfg["ol_span"]), points=int(cfg["ol_points"]),
                            **ctx)
    return sim.Run("dc_gain_ol", Path(run_dir), deck, ("ol_op.dat", "ol_dc.dat"),
                   netlist=Path(netlist))


def read_dc_gain_ol(run: sim.Run, window: float) -> float:
    """Open-loop DC gain (V/V, signed: vod over vid) from the sweep: the slope of a
    straight line through the sweep points whose vod lies within ``window`` (V) of the
    vod at the offset (the middle point)."""
    d = sim.read_wrdata(Path(run.run_dir) / "ol_dc.dat", ["vid", "vod"], scale="vd")
    vid, vod = d["vid"], d["vod"]
    mid = int(np.argmin(np.abs(d["vd"])))
    keep = np.abs(vod - vod[mid]) <= window
    if keep.sum() < 3:
        raise sim.SimError(f"{run.run_dir}: fewer than 3 open-loop points within "
                           f"{window} V of the balance (gain too high for the sweep span)")
    slope = np.polyfit(vid[keep] - vid[mid], vod[keep], 1)[0]
    return float(slope)


def loop_lc_run(kit: Kit, netlist: Path, cell: str, p: dict, run_dir: Path, operating: dict,
                lg_cfg: dict, cfg: dict) -> sim.Run:
    """The large-L/C loop break at one point (``lg_cfg``: ``benches.loop_gain``; ``cfg``:
    ``benches.crosscheck``: l_break H, c_break F)."""
    name, ports = _cell(netlist, cell)
    ctx = point_ctx(kit, p, operating)
    deck = sim.render_bench("loop_lc", netlist=sim.CELL_FILE, cell=name, ports=ports, conn={},
                            cl=float(lg_cfg["cl"]), l_break=float(cfg["l_break"]),
                            c_break=float(cfg["c_break"]), fstart=float(cfg["lc_fstart"]),
                            fstop=float(lg_cfg["fstop"]), ppd=int(lg_cfg["ppd"]), **ctx)
    return sim.Run("loop_lc", Path(run_dir), deck, ("lc_ac.dat",), netlist=Path(netlist))


def loop_lc_cm_run(kit: Kit, probe_netlist: Path, probe_cell: str, p: dict, run_dir: Path,
                   operating: dict, lg_cfg: dict, cfg: dict) -> sim.Run:
    """The CM loop broken by a large L/C at the CMFB sense pins, at one point (the probe
    view; ``lg_cfg``: ``benches.loop_gain``; ``cfg``: ``benches.crosscheck``)."""
    name, ports = _cell(probe_netlist, probe_cell,
                        extra_pins=tuple(n + SENSE_SUFFIX for n in OUT_NETS))
    conn = {"outp" + SENSE_SUFFIX: "sp", "outn" + SENSE_SUFFIX: "sn"}
    ctx = point_ctx(kit, p, operating)
    deck = sim.render_bench("loop_lc_cm", netlist=sim.CELL_FILE, cell=name, ports=ports,
                            conn=conn, cl=float(lg_cfg["cl"]), l_break=float(cfg["l_break"]),
                            c_break=float(cfg["c_break"]), fstart=float(cfg["lc_fstart"]),
                            fstop=float(lg_cfg["fstop"]), ppd=int(lg_cfg["ppd"]), **ctx)
    return sim.Run("loop_lc_cm", Path(run_dir), deck, ("lccm_ac.dat",),
                   netlist=Path(probe_netlist))


def read_loop_lc(run: sim.Run, name: str = "lc_ac.dat") -> LoopFigures:
    """The figures of a loop-break bench's loop gain (``lc_ac.dat``, or ``lccm_ac.dat`` of
    the CM break): freq | t (re im)."""
    a = np.loadtxt(Path(run.run_dir) / name, ndmin=2)
    if a.shape[1] != 3:
        raise sim.SimError(f"{run.run_dir}/{name}: {a.shape[1]} columns, the bench wrote 3")
    return loop_figures(a[:, 0], a[:, 1] + 1j * a[:, 2])


def db(x: float) -> float:
    """20 log10 |x| (dB)."""
    return 20 * math.log10(abs(x)) if x else -math.inf
