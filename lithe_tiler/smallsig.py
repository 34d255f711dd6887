"""Small-signal stretch rows of the whole FDA: input-referred noise, PSRR (from vdd and
from vss) and CMRR, each with an independent second method that is a sign-off gate.

Benches (one Jinja2 file each in ``benches/``; the point's MOS, RES and CAP libraries
through ``amp.point_ctx``; ideal sources in the bench only):

* ``noise`` -- ``.noise`` of the amplifier open loop with a DC servo (the outputs fed back
  through a large L, the input source through a large C, as ``loop_lc``), 5 pF per side:
  the input-referred differential noise density (V/rtHz) from ``fstart`` to ``fstop``; the
  row's figure is the density at ``f_row`` in nV/rtHz.
* ``psrr`` and ``cmrr`` -- a symmetric netlist has no finite PSRR or CMRR, so both come from
  mismatch samples (``variation="local"``: the corner's ``_mismatch`` sections). Per point,
  ``k`` samples, each with its own seed (``sim.sample_seeds`` of the spec's seed), drawn
  inside one ``.control`` loop exactly as ``_fda.j2``'s ``mc(seed)`` draws one (``setseed``
  then ``mc_source``). The amplifier is in its closed loop with feedback factor 1 (ideal
  VCVS from the outputs to the inputs, as the loop-gain bench), so the low-frequency
  transfer from a supply (or the input common mode) to vod is the input-referred
  rejection: vod / v_x = A_x / (1 + A_dm) = 1 / PSRR_x (1 / CMRR). Rejection in dB =
  -20 log10 |vod / v_x|. For the vss rail the bench's references (input common mode,
  vocm, the loads) sit on the bench ground, not on vss, so that vss moves against them.

Second methods (gates, at the nominal point tt 3.3 V 27 C and at the row's worst point,
:func:`lithe_tiler.steps.check_points`):

* ``noise_sum`` -- each MOS leaf's drain-current noise PSD from its own operating point
  (the model's white ``sid`` plus flicker ``sfl / f^efo``) and each resistor segment's
  4kT/R, times |transfer|^2 from a current injected across that device (drain-source,
  one AC run per device, switched on by ``alter``) to vod, root-sum-square, divided by
  the differential gain: against ``.noise`` within ``benches.noise.xcheck_rel``.
* ``psrr_dc`` / ``cmrr_dc`` -- the DC step: the slope of vod over a step of +-``dc_step``
  of vdd, vss (or the input common mode), on the same mismatch sample (the worst sample
  of the point, drawn by ``mc(seed)`` alone): against the AC figure within
  ``benches.rejection.xcheck_db`` dB, signed (a flipped sign fails); the sample is first
  shown to be the same one (the closed-loop output offset agrees within
  ``same_sample_v``).

Units: V, A, Hz, Ohm, dB, nV/rtHz (row figure), degrees C.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import amp as A
from . import sim
from . import spec as S
from .design import Design
from .kit import Kit

BOLTZMANN = 1.380649e-23          # J/K
ZERO_C = 273.15                   # K


class SmallSigError(ValueError):
    """Bad input to a small-signal bench or a result it cannot read."""




# ------------------------------------------------------------------ operating point
def nodes_runs(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path,
               variation: str | None = None, seed: int | None = None) -> list:
    """One closed-loop operating point per point (``benches/fda_nodes.sp.j2``): the start
    (``.nodeset``) of every small-signal bench at that point (no variation), or of a Monte
    Carlo sample's benches (``variation`` and ``seed``: that sample's own)."""
    name, ports = A._cell(netlist, design.cell)
    runs = []
    for k, p in enumerate(points):
        ctx = A.point_ctx(kit, p, design.operating, variation, seed)
        deck = sim.render_bench("fda_nodes", netlist=sim.CELL_FILE, cell=name, ports=ports,
                                conn={}, **ctx)
        runs.append(sim.Run(f"nodes_{k}", Path(run_root) / A._pname(p), deck, ("nodes.dat",),
                            netlist=Path(netlist)))
    return runs


def read_nodes(run: sim.Run, name: str = "nodes.dat") -> list:
    """``[(node, V)]`` of an operating-point file ``name`` of ``run`` (``wrdata all`` with
    vector names): the node voltages; branch currents (``#branch``), device-internal values
    and the bench ground are left out."""
    path = Path(run.run_dir) / name
    lines = path.read_text().splitlines()
    if len(lines) != 2:
        raise sim.SimError(f"{path}: {len(lines)} lines, the bench wrote a header and one row")
    names, vals = lines[0].split(), lines[1].split()
    if len(names) != len(vals) or len(names) < 2:
        raise sim.SimError(f"{path}: {len(names)} names for {len(vals)} values")
    out, seen = [], set()
    for n, v in zip(names[1:], vals[1:]):         # the first column is the scale
        if "#" in n or "[" in n or "@" in n or "(" in n or n in seen or n == "0":
            continue
        seen.add(n)
        out.append((n, float(v)))
    if not out:
        raise sim.SimError(f"{path}: no node voltage")
    return out


def nodesets(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path,
             workers: int = 2) -> dict:
    """``{point label: [(node, V)]}``: the closed-loop operating point at each point."""
    runs = nodes_runs(kit, design, netlist, points, run_root)
    sim.run_many(kit, runs, workers)
    return {S.point_label(p): read_nodes(r) for r, p in zip(runs, points)}


def loop_gain_step(kit: Kit, spec: S.Spec, design: Design, netlist: Path, view: str,
                   points: list, run_root: Path, workers: int = 2):
    """The loop-gain bench at ``points`` as the sign-off runs it
    (:func:`lithe_tiler.steps.loop_gain_step`), each point's five operating points started
    from the closed loop's (:func:`nodesets`, in ``run_root/nodes``: the same decks as the
    small-signal benches' starts, so the run cache serves whichever runs second). Returns
    what :func:`lithe_tiler.steps.loop_gain_step` returns."""
    from . import steps
    nodes = nodesets(kit, design, netlist, points, Path(run_root) / "nodes", workers)
    return steps.loop_gain_step(kit, spec, design, netlist, view, points, run_root, workers,
                                nodes)


def _nodes_at(nodes: dict, p: dict) -> list:
    lab = S.point_label(p)
    if lab not in nodes:
        raise SmallSigError(f"no operating point (nodeset) for {lab}")
    return nodes[lab]


# ------------------------------------------------------------------ noise
@dataclass
class NoiseResult:
    """The noise bench at one point: ``f`` (Hz), ``inoise`` (V/rtHz, input-referred,
    differential), ``onoise`` (V/rtHz at vod), the operating point's output voltages (V)
    and supply current (A), what it ran (``config``)."""
    point: dict
    f: np.ndarray
    inoise: np.ndarray
    onoise: np.ndarray
    v_out: tuple
    i_vdd: float
    config: dict = field(default_factory=dict)

    def at(self, freq: float) -> float:
        """Input-referred density (V/rtHz) at ``freq`` (Hz), log-log interpolated; a
        frequency outside the sweep is an error."""
        return _loglog(self.f, self.inoise, freq)

    def curve(self, per_decade: int = 1) -> list:
        """``[[f Hz, nV/rtHz]]`` at ``per_decade`` log-spaced frequencies per decade of
        the sweep (a small list for the report)."""
        lo, hi = math.log10(self.f[0]), math.log10(self.f[-1])
        n = int(round((hi - lo) * per_decade))
        fs = [10 ** (lo + i / per_decade) for i in range(n + 1)]
        return [[float(f"{f:.6g}"), round(1e9 * self.at(f), 4)] for f in fs]


def _loglog(f, y, x: float) -> float:
    f, y = np.asarray(f, float), np.asarray(y, float)
    if not (f[0] * (1 - 1e-9) <= x <= f[-1] * (1 + 1e-9)):
        raise SmallSigError(f"{x:g} Hz is outside the sweep {f[0]:g} .. {f[-1]:g} Hz")
    if np.any(y <= 0):
        raise SmallSigError("a noise density is not positive")
    return float(np.exp(np.interp(math.log(x), np.log(f), np.log(y))))


def noise_ctx(lc: dict, lg: dict) -> dict:
    """The load and the DC servo of the noise benches from the spec: ``lc`` =
    ``benches.crosscheck`` (l_break H, c_break F, the loop break's), ``lg`` =
    ``benches.loop_gain`` (cl F)."""
    return dict(cl=float(lg["cl"]), l_break=float(lc["l_break"]), c_break=float(lc["c_break"]))


def noise_runs(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path,
               spec: S.Spec, nodes: dict, variation: str | None = None,
               seed: int | None = None) -> list:
    """One noise run per point (sim.Run list, not yet run); ``nodes`` as
    :func:`nodesets` gives them."""
    cfg = spec.bench("noise")
    name, ports = A._cell(netlist, design.cell)
    base = noise_ctx(spec.benches["crosscheck"], spec.benches["loop_gain"])
    runs = []
    for k, p in enumerate(points):
        ctx = A.point_ctx(kit, p, design.operating, variation, seed)
        deck = sim.render_bench("noise", netlist=sim.CELL_FILE, cell=name, ports=ports, conn={},
                                fstart=float(cfg["fstart"]), fstop=float(cfg["fstop"]),
                                ppd=int(cfg["ppd"]), nodeset=_nodes_at(nodes, p), **base,
                                **ctx)
        runs.append(sim.Run(f"noise_{k}", Path(run_root) / A._pname(p), deck,
                            ("noise_op.dat", "noise.dat"), netlist=Path(netlist)))
    return runs


def read_noise(run: sim.Run, p: dict, config: dict) -> NoiseResult:
    """The noise bench's files of one run."""
    d = Path(run.run_dir)
    op = (d / "noise_op.dat").read_text().split()
    if len(op) != 3:
        raise sim.SimError(f"{d / 'noise_op.dat'}: {len(op)} values, the bench wrote 3")
    n = sim.read_wrdata(d / "noise.dat", ["inoise", "onoise"], scale="f")
    if n["f"].size < 2 or np.any(np.diff(n["f"]) <= 0):
        raise sim.SimError(f"{d / 'noise.dat'}: frequencies not increasing")
    return NoiseResult(point=dict(p), f=n["f"], inoise=n["inoise"], onoise=n["onoise"],
                       v_out=(float(op[0]), float(op[1])), i_vdd=float(op[2]), config=config)


def run_noise(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path,
              spec: S.Spec, workers: int = 2, variation: str | None = None,
              seed: int | None = None, nodes: dict | None = None) -> list[NoiseResult]:
    """The noise bench at every point, ``workers`` ngspice runs at a time (``nodes``: the
    operating points of :func:`nodesets`, run here when not given)."""
    cfg = spec.bench("noise")
    if nodes is None:
        nodes = nodesets(kit, design, netlist, points, Path(run_root) / "nodes", workers)
    runs = noise_runs(kit, design, netlist, points, run_root, spec, nodes, variation, seed)
    return A.read_points(kit, design.operating, runs, points, lambda run, p, ctx: read_noise(
        run, p, A.ran_config(ctx, "noise.sp.j2", netlist, run.run_dir,
                             fstart=float(cfg["fstart"]), fstop=float(cfg["fstop"]),
                             ppd=int(cfg["ppd"]))), workers, variation, seed)


# ------------------------------------------------------------------ noise, second method
@dataclass(frozen=True)
class Injection:
    """One current injection of the noise sum: bench nodes ``a``, ``b`` (a device's drain
    and source, or a resistor segment's ends) and the leaves across them: MOS leaves
    ``(device, op instance path, model path)``, resistor segments ``(device, op instance
    path)``."""
    a: str
    b: str
    mos: tuple = ()
    res: tuple = ()


def _bench_net(design: Design, net: str, path: tuple, netmap: dict) -> str:
    """The bench node of ``net`` of the cell at ``path``: a pin of the top cell by its
    bench net (the benches connect pins by name), an inner net as ``xdut.<x...>.<net>``."""
    top = netmap.get(net)
    if top is not None:
        return top if top in design.pins else "xdut." + top.lower()
    return "xdut." + "".join(f"x{x.lower()}." for x in path) + net.lower()


def injections(kit: Kit, design: Design) -> list[Injection]:
    """Every drain-source pair of the hierarchy's MOS leaves and every resistor segment,
    as :class:`Injection` s (leaves of one device share one pair; a pair shorted by its
    nets carries no noise to the output and is left out). Dummies are not in the design
    (the tiler adds them, every terminal on one net) and carry none either."""
    pairs: dict = {}
    mos_inner = {k: kit.mos_inner_instance(k) for k in ("nmos", "pmos")}
    mos_model = {k: kit.mos_inner_model(k) for k in ("nmos", "pmos")}
    res_inner = kit.res_inner_instance()

    def walk(d: Design, path: tuple, netmap: dict):
        prefix = "xdut." + "".join(f"x{x.lower()}." for x in path)
        for dev in d.devices.values():
            if getattr(dev, "dummy", False):
                continue
            if dev.kind in ("nmos", "pmos"):
                a = _bench_net(design, dev.d, path, netmap)
                b = _bench_net(design, dev.s, path, netmap)
                if a == b:
                    continue
                leaves = tuple((dev.name, f"n.{prefix}x{dev.name.lower()}_{i}.{mos_inner[dev.kind]}",
                                f"{prefix}x{dev.name.lower()}_{i}:{mos_model[dev.kind]}")
                               for i in range(dev.units))
                key = tuple(sorted((a, b)))
                cur = pairs.setdefault(key, Injection(a, b))
                pairs[key] = Injection(cur.a, cur.b, cur.mos + leaves, cur.res)
            elif dev.kind == "res":
                for i, (p, n) in enumerate(dev.segments()):
                    a = _bench_net(design, p, path, netmap)
                    b = _bench_net(design, n, path, netmap)
                    if a == b:
                        continue
                    key = tuple(sorted((a, b)))
                    cur = pairs.setdefault(key, Injection(a, b))
                    seg = ((dev.name, f"n.{prefix}x{dev.name.lower()}_{i}.{res_inner}"),)
                    pairs[key] = Injection(cur.a, cur.b, cur.mos, cur.res + seg)
        for inst in d.instances.values():
            walk(inst.design, path + (inst.name,),
                 {q: netmap.get(n) for q, n in inst.conn.items()})

    walk(design, (), {n: n for n in design.nets()})
    return list(pairs.values())


NSUM_FILES = ("nsum_op.dat", "nsum_mos.dat", "nsum_res.dat", "nsum_gain.dat", "nsum_z.dat")


def noise_sum_run(kit: Kit, design: Design, netlist: Path, p: dict, run_dir: Path,
                  spec: S.Spec, nodeset: list, inj: list | None = None,
                  variation: str | None = None, seed: int | None = None) -> sim.Run:
    """The device-by-device noise sum at one point, at ``benches.noise.f_row``."""
    cfg = spec.bench("noise")
    name, ports = A._cell(netlist, design.cell)
    inj = injections(kit, design) if inj is None else inj
    ctx = A.point_ctx(kit, p, design.operating, variation, seed)
    deck = sim.render_bench(
        "noise_sum", netlist=sim.CELL_FILE, cell=name, ports=ports, conn={},
        freq=float(cfg["f_row"]), inj=[(j.a, j.b) for j in inj],
        mos=[(path, model) for j in inj for _, path, model in j.mos],
        res=[path for j in inj for _, path in j.res], nodeset=nodeset,
        **noise_ctx(spec.benches["crosscheck"], spec.benches["loop_gain"]), **ctx)
    return sim.Run("noise_sum", Path(run_dir), deck, NSUM_FILES, netlist=Path(netlist))


@dataclass
class NoiseSum:
    """The noise sum at one point: ``freq`` (Hz), ``gain`` (vod/vid, complex),
    ``total`` (V/rtHz, input-referred), ``by_device`` {device: input-referred V^2/Hz},
    the output voltages (V) of its operating point."""
    point: dict
    freq: float
    gain: complex
    total: float
    by_device: dict
    v_out: tuple


def _rows(path: Path, ncol: int, nrow: int) -> np.ndarray:
    """A bench's table of ``nrow`` rows of ``ncol`` numbers (``echo`` or ``wrdata``
    lines), its shape checked."""
    a = np.loadtxt(path, ndmin=2) if nrow else np.zeros((0, ncol))
    if a.shape != (nrow, ncol):
        raise sim.SimError(f"{path}: {a.shape[0]} x {a.shape[1]} values, the bench wrote "
                           f"{nrow} x {ncol}")
    return a


def read_noise_sum(run: sim.Run, p: dict, inj: list, temp: float) -> NoiseSum:
    """Sum the noise bench's second method (``temp`` in C, for 4kT/R)."""
    d = Path(run.run_dir)
    op = (d / "nsum_op.dat").read_text().split()
    nmos = sum(len(j.mos) for j in inj)
    nres = sum(len(j.res) for j in inj)
    mos = _rows(d / "nsum_mos.dat", 4, nmos)
    res = _rows(d / "nsum_res.dat", 1, nres)
    g = np.loadtxt(d / "nsum_gain.dat", ndmin=2)
    z = np.loadtxt(d / "nsum_z.dat", ndmin=2)
    if g.shape != (1, 3) or z.shape != (len(inj), 3):
        raise sim.SimError(f"{d}: gain {g.shape}, transfers {z.shape}; the bench wrote "
                           f"(1, 3) and ({len(inj)}, 3)")
    freq = float(g[0, 0])
    if np.any(np.abs(z[:, 0] - freq) > 1e-6 * freq):
        raise sim.SimError(f"{d / 'nsum_z.dat'}: a transfer at another frequency than {freq:g} Hz")
    if np.any(mos[:, :2] < 0) or np.any(mos[:, 2] <= 0) or np.any(res[:, 0] <= 0):
        raise sim.SimError(f"{d}: a negative noise density or a non-positive exponent or "
                           f"resistance in the operating point")
    gain = complex(g[0, 1], g[0, 2])
    if gain == 0:
        raise sim.SimError(f"{d / 'nsum_gain.dat'}: zero differential gain")
    kt4 = 4 * BOLTZMANN * (temp + ZERO_C)
    by: dict = {}
    im = ir = 0
    for k, j in enumerate(inj):
        z2 = z[k, 1] ** 2 + z[k, 2] ** 2
        for dev, _, _ in j.mos:
            sid, sfl, ef, _ = mos[im]
            im += 1
            by[dev] = by.get(dev, 0.0) + z2 * (sid + sfl / freq ** ef)
        for dev, _ in j.res:
            by[dev] = by.get(dev, 0.0) + z2 * kt4 / res[ir, 0]
            ir += 1
    g2 = abs(gain) ** 2
    by = {k: v / g2 for k, v in by.items()}
    return NoiseSum(point=dict(p), freq=freq, gain=gain, total=math.sqrt(sum(by.values())),
                    by_device=by, v_out=(float(op[0]), float(op[1])))


def run_noise_sum(kit: Kit, design: Design, netlist: Path, points: list, run_root: Path,
                  spec: S.Spec, workers: int = 2, nodes: dict | None = None) -> list[NoiseSum]:
    """The noise sum at each of ``points`` (one folder per point under ``run_root``)."""
    inj = injections(kit, design)
    if nodes is None:
        nodes = nodesets(kit, design, netlist, points, Path(run_root) / "nodes", workers)
    runs = [noise_sum_run(kit, design, netlist, p, Path(run_root) / A._pname(p), spec,
                          _nodes_at(nodes, p), inj) for p in points]
    sim.run_many(kit, runs, workers)
    return [read_noise_sum(r, p, inj, float(p["temp"])) for r, p in zip(runs, points)]


# ------------------------------------------------------------------ PSRR and CMRR
#: per rejection bench: its template, the files it writes, the sources it drives (the
#: name each source's transfer file ends with), and its DC-step second method
REJECTIONS = {
    "psrr": {"bench": "psrr", "op": "psrr_op.dat", "sources": ("vdd", "vss"),
             "dc_bench": "psrr_dc", "dc_op": "psrrdc_op.dat"},
    "cmrr": {"bench": "cmrr", "op": "cmrr_op.dat", "sources": ("cm",),
             "dc_bench": "cmrr_dc", "dc_op": "cmrrdc_op.dat"},
}


def _rej(kind: str) -> dict:
    if kind not in REJECTIONS:
        raise SmallSigError(f"rejection bench {kind!r} is not one of {', '.join(REJECTIONS)}")
    return REJECTIONS[kind]


def rejection_db(gain) -> np.ndarray:
    """Rejection in dB of a transfer from a supply (or the input CM) to vod in the
    feedback-factor-1 loop: -20 log10 |vod / v_x| (the input-referred PSRR, CMRR)."""
    g = np.abs(np.asarray(gain, dtype=complex))
    with np.errstate(divide="ignore"):
        return -20 * np.log10(g)


@dataclass
class RejectionResult:
    """A rejection bench (``kind`` psrr or cmrr) at one point over its samples: ``seeds``
    (0 for a sample without a loop draw), ``offset`` (V, vod of the closed-loop operating
    point: the sample's output offset), ``vocm`` (V, its output CM), ``gain`` {source:
    vod per volt on it, complex, at ``freq`` Hz}; what it ran (``config``)."""
    kind: str
    point: dict
    seeds: np.ndarray
    offset: np.ndarray
    vocm: np.ndarray
    gain: dict
    freq: float
    config: dict = field(default_factory=dict)

    def db(self, source: str) -> np.ndarray:
        """Rejection (dB) of each sample from ``source``."""
        return rejection_db(self.gain[source])

    def sample_db(self) -> np.ndarray:
        """Each sample's figure (dB): the worse (smaller) of its sources; nan when any
        source has none (numpy's min carries the nan)."""
        return np.min([self.db(s) for s in self.gain], axis=0)

    @property
    def worst(self) -> int:
        """Index of the worst sample (smallest figure; the first with no figure, nan, when
        there is one: numpy's argmin takes it)."""
        return int(np.argmin(self.sample_db()))

    @property
    def value(self) -> float:
        """The row's figure at this point (dB): the worst sample's."""
        return float(self.sample_db()[self.worst])

    def summary(self) -> dict:
        """Per source: median and worst (dB) over the samples and the worst one's seed (a
        sample with no figure, nan, is the worst and makes the median nan); ``k`` samples;
        the output offsets (mV)."""
        out: dict = {"k": int(self.seeds.size)}
        for s in self.gain:
            d = self.db(s)
            w = int(np.argmin(d))
            out[s] = {"median_db": round(float(np.median(d)), 3), "worst_db": round(float(d[w]), 3),
                      "worst_seed": int(self.seeds[w])}
        out["offset_mV"] = [round(1e3 * float(v), 6) for v in self.offset]
        return out


def rejection_runs(kind: str, kit: Kit, design: Design, netlist: Path, points: list,
                   seeds, variation: str | None, run_root: Path, spec: S.Spec, nodes: dict,
                   seed: int | None = None) -> list:
    """One run of the ``kind`` bench per point over ``seeds`` (one .control loop; an empty
    list: one sample, drawn by ``seed`` when given). ``variation`` as
    :func:`lithe_tiler.amp.point_ctx` takes it (None gives the symmetric netlist)."""
    r = _rej(kind)
    cfg = spec.bench("rejection")
    seeds = [int(s) for s in seeds]
    if seeds and variation is None:
        raise SmallSigError(f"{kind}: mismatch samples need a variation (local or global+local)")
    if any(s <= 0 for s in seeds) or len(set(seeds)) != len(seeds):
        raise SmallSigError(f"{kind}: seeds must be distinct positive integers")
    if seeds and seed is not None:
        raise SmallSigError(f"{kind}: give the samples' seeds or one seed, not both")
    name, ports = A._cell(netlist, design.cell)
    runs = []
    for k, p in enumerate(points):
        ctx = A.point_ctx(kit, p, design.operating, variation, seed)
        deck = sim.render_bench(r["bench"], netlist=sim.CELL_FILE, cell=name, ports=ports,
                                conn={}, seeds=seeds, nodeset=_nodes_at(nodes, p),
                                cl=float(spec.benches["loop_gain"]["cl"]),
                                freq=float(cfg["freq"]), **ctx)
        outs = (r["op"],) + tuple(f"{kind}_{s}.dat" for s in r["sources"])
        runs.append(sim.Run(f"{kind}_{k}", Path(run_root) / A._pname(p), deck, outs,
                            netlist=Path(netlist)))
    return runs


def read_rejection(kind: str, run: sim.Run, p: dict, seeds, config: dict) -> RejectionResult:
    """A rejection run's files: every sample asked for, once, in order."""
    r = _rej(kind)
    d = Path(run.run_dir)
    want = [int(s) for s in seeds] or [0]
    op = _rows(d / r["op"], 4, len(want))[:, 1:]          # (scale) smp vod voc
    if [int(round(x)) for x in op[:, 0]] != want:
        raise sim.SimError(f"{d / r['op']}: samples {op[:, 0].tolist()}, asked {want}")
    gain, freq = {}, None
    for s in r["sources"]:
        a = np.loadtxt(d / f"{kind}_{s}.dat", ndmin=2)
        if a.shape != (len(want), 4):
            raise sim.SimError(f"{d}/{kind}_{s}.dat: {a.shape}, the bench wrote "
                               f"({len(want)}, 4): freq smp re im")
        if [int(round(x)) for x in a[:, 1]] != want:
            raise sim.SimError(f"{d}/{kind}_{s}.dat: samples {a[:, 1].tolist()}, asked {want}")
        freq = float(a[0, 0])
        gain[s] = a[:, 2] + 1j * a[:, 3]
    return RejectionResult(kind=kind, point=dict(p), seeds=np.asarray(want, dtype=np.int64),
                           offset=op[:, 1], vocm=op[:, 2], gain=gain, freq=freq, config=config)


def run_rejection(kind: str, kit: Kit, design: Design, netlist: Path, points: list, seeds,
                  variation: str | None, run_root: Path, spec: S.Spec, workers: int = 2,
                  nodes: dict | None = None, seed: int | None = None) -> list[RejectionResult]:
    """The ``kind`` bench (psrr or cmrr) at every point over the mismatch samples
    ``seeds`` with ``variation`` (``"local"`` in the sign-off; the Monte Carlo may pass
    its own seeds and ``"global+local"``). ``nodes``: :func:`nodesets`, run when not
    given."""
    if nodes is None:
        nodes = nodesets(kit, design, netlist, points, Path(run_root) / "nodes", workers)
    runs = rejection_runs(kind, kit, design, netlist, points, seeds, variation, run_root,
                          spec, nodes, seed)
    return A.read_points(kit, design.operating, runs, points, lambda run, p, ctx: read_rejection(
        kind, run, p, seeds, A.ran_config(ctx, f"{kind}.sp.j2", netlist, run.run_dir,
                                          seeds=[int(s) for s in seeds],
                                          freq=float(spec.benches["rejection"]["freq"]))),
        workers, variation, seed)


def run_psrr(kit: Kit, design: Design, netlist: Path, points: list, seeds, variation: str | None,
             run_root: Path, spec: S.Spec, workers: int = 2, nodes: dict | None = None,
             seed: int | None = None) -> list[RejectionResult]:
    """PSRR from vdd and from vss at ``points`` over the samples ``seeds``
    (:func:`run_rejection`)."""
    return run_rejection("psrr", kit, design, netlist, points, seeds, variation, run_root,
                         spec, workers, nodes, seed)


def run_cmrr(kit: Kit, design: Design, netlist: Path, points: list, seeds, variation: str | None,
             run_root: Path, spec: S.Spec, workers: int = 2, nodes: dict | None = None,
             seed: int | None = None) -> list[RejectionResult]:
    """CMRR at ``points`` over the samples ``seeds`` (:func:`run_rejection`)."""
    return run_rejection("cmrr", kit, design, netlist, points, seeds, variation, run_root,
                         spec, workers, nodes, seed)


def sign_off_seeds(spec: S.Spec) -> list:
    """The sign-off's mismatch samples: ``benches.rejection.k`` seeds drawn from its
    ``seed`` (:func:`lithe_tiler.sim.sample_seeds`)."""
    from .sim import sample_seeds
    cfg = spec.bench("rejection")
    return [int(s) for s in sample_seeds(int(cfg["seed"]), int(cfg["k"]))]


# ------------------------------------------------------------------ PSRR/CMRR, second method
@dataclass
class RejectionStep:
    """The DC step on one sample: ``seed``, ``offset`` and ``vocm`` (V) of its operating
    point, ``slope`` {source: d vod / d v_source, V/V, signed}."""
    kind: str
    point: dict
    seed: int
    offset: float
    vocm: float
    slope: dict


def rejection_dc_run(kind: str, kit: Kit, design: Design, netlist: Path, p: dict, seed: int,
                     variation: str, run_dir: Path, spec: S.Spec, nodeset: list) -> sim.Run:
    """The DC step of ``kind`` on the sample ``seed`` at one point."""
    r = _rej(kind)
    cfg = spec.bench("rejection")
    name, ports = A._cell(netlist, design.cell)
    ctx = A.point_ctx(kit, p, design.operating, variation, seed)
    deck = sim.render_bench(r["dc_bench"], netlist=sim.CELL_FILE, cell=name, ports=ports,
                            conn={}, nodeset=nodeset, cl=float(spec.benches["loop_gain"]["cl"]),
                            dv=float(cfg["dc_step"]), **ctx)
    outs = (r["dc_op"],) + tuple(f"{kind}dc_{s}.dat" for s in r["sources"])
    return sim.Run(f"{kind}_dc", Path(run_dir), deck, outs, netlist=Path(netlist))


def read_rejection_dc(kind: str, run: sim.Run, p: dict, seed: int, dv: float) -> RejectionStep:
    """Slopes of vod over the three-point sweeps (central difference over 2 ``dv``)."""
    r = _rej(kind)
    d = Path(run.run_dir)
    op = _rows(d / r["dc_op"], 3, 1)[0, 1:]               # (scale) vod voc
    slope = {}
    for s in r["sources"]:
        a = sim.read_wrdata(d / f"{kind}dc_{s}.dat", ["vod"], scale="v")
        if a["v"].size != 3 or abs((a["v"][2] - a["v"][0]) - 2 * dv) > 1e-6 * dv:
            raise sim.SimError(f"{d}/{kind}dc_{s}.dat: {a['v'].size} points over "
                               f"{a['v'][-1] - a['v'][0]:g} V, the bench swept 3 over {2 * dv:g} V")
        slope[s] = float((a["vod"][2] - a["vod"][0]) / (a["v"][2] - a["v"][0]))
    return RejectionStep(kind=kind, point=dict(p), seed=int(seed), offset=float(op[0]),
                         vocm=float(op[1]), slope=slope)


def run_rejection_dc(kind: str, kit: Kit, design: Design, netlist: Path, cases: list,
                     variation: str, run_root: Path, spec: S.Spec, workers: int = 2,
                     nodes: dict | None = None) -> list[RejectionStep]:
    """The DC step at each ``(point, seed)`` of ``cases``."""
    pts = [p for p, _ in cases]
    if nodes is None:
        nodes = nodesets(kit, design, netlist, pts, Path(run_root) / "nodes", workers)
    runs = [rejection_dc_run(kind, kit, design, netlist, p, s, variation,
                             Path(run_root) / f"{A._pname(p)}_s{s}", spec, _nodes_at(nodes, p))
            for p, s in cases]
    sim.run_many(kit, runs, workers)
    dv = float(spec.benches["rejection"]["dc_step"])
    return [read_rejection_dc(kind, r, p, s, dv) for r, (p, s) in zip(runs, cases)]


# ------------------------------------------------------------------ gates
def _signed(g: complex) -> float:
    """A low-frequency transfer as a signed real number: its magnitude with the sign of
    its real part (its imaginary part is a phase of microradians there)."""
    return math.copysign(abs(g), g.real)


def noise_gate(spec: S.Spec, results: list, sums: list):
    """The noise row against its second method: at each point of ``sums``
    (:class:`NoiseSum`), the ``.noise`` density at ``benches.noise.f_row`` (nV/rtHz,
    from ``results``, :class:`NoiseResult`) against the device-by-device sum, within
    ``benches.noise.xcheck_rel`` of the sum (:func:`lithe_tiler.steps.crosscheck_gate`,
    kind ``rel``: a figure off in sign or missing fails). A sum at a point the bench did
    not run, or at another frequency than the row's, fails."""
    from .steps import crosscheck_gate
    cfg = spec.bench("noise")
    f_row = float(cfg["f_row"])
    by = {S.point_label(r.point): r for r in results}
    pairs = []
    for s in sums:
        lab = S.point_label(s.point)
        first = 1e9 * by[lab].at(f_row) if lab in by else math.nan
        second = 1e9 * s.total if abs(s.freq - f_row) <= 1e-6 * f_row else math.nan
        pairs.append((lab, first, second))
    return crosscheck_gate("xcheck_noise", f"input-referred noise at {f_row / 1e3:g} kHz "
                           f"(nV/rtHz): .noise against the sum of each device's noise from "
                           f"its operating point", pairs, "rel", float(cfg["xcheck_rel"]))


def rejection_gate(kind: str, spec: S.Spec, results: list, steps: list):
    """The ``kind`` (psrr or cmrr) row against its DC step, on the same samples: for each
    :class:`RejectionStep`, the sample is first recognised in the AC bench's results (the
    same seed at the same point, and its output offset within
    ``benches.rejection.same_sample_v``), then each source's AC transfer (signed) against
    the DC slope within ``benches.rejection.xcheck_db`` dB
    (:func:`lithe_tiler.steps.crosscheck_gate`, kind ``db``: a flipped sign fails). A step
    on a sample the bench did not run, or on another sample, fails."""
    from .steps import Gate, crosscheck_gate
    _rej(kind)
    cfg = spec.bench("rejection")
    tol_v = float(cfg["same_sample_v"])
    by = {S.point_label(r.point): r for r in results}
    pairs, other = [], []
    for st in steps:
        lab = S.point_label(st.point)
        r = by.get(lab)
        hit = np.nonzero(r.seeds == st.seed)[0] if r is not None else []
        if r is None or len(hit) != 1:
            other.append(f"{lab}: sample {st.seed} not among the bench's")
            pairs += [(f"{lab} seed {st.seed} {s}", math.nan, v) for s, v in st.slope.items()]
            continue
        i = int(hit[0])
        d = abs(float(r.offset[i]) - st.offset)
        if not d <= tol_v:
            other.append(f"{lab} seed {st.seed}: output offset {1e3 * r.offset[i]:.6f} mV "
                         f"against {1e3 * st.offset:.6f} mV: not the same sample")
        for s, v in st.slope.items():
            first = _signed(r.gain[s][i]) if s in r.gain else math.nan
            pairs.append((f"{lab} seed {st.seed} {s}", first, v))
    what = {"psrr": "PSRR (vod per volt on vdd and on vss)",
            "cmrr": "CMRR (vod per volt of input common mode)"}[kind]
    g = crosscheck_gate(f"xcheck_{kind}", f"{what}: AC at {float(cfg['freq']):g} Hz against "
                        f"the DC step of +-{1e3 * float(cfg['dc_step']):g} mV on the same "
                        f"mismatch sample", pairs, "db", float(cfg["xcheck_db"]))
    if not other:
        return g
    return Gate(g.name, False, g.detail + "; " + "; ".join(other[:3]),
                dict(g.data, same_sample=other))


# ------------------------------------------------------------------ the sign-off
def _nodes(ctx, points: list) -> dict:
    """The closed-loop operating points at ``points`` (served from the run cache when an
    earlier bench of the sign-off ran them)."""
    from .steps import cell_dir
    return nodesets(ctx.kit, ctx.design, ctx.nets["sp"], points,
                    cell_dir(ctx.design.cell) / "smallsig_nodes", ctx.workers)


def bench_noise(ctx, views: list) -> None:
    """Input-referred noise of the whole amplifier (schematic) at every point of the noise
    row, and its second method at the nominal and the worst point."""
    from .steps import cell_dir, check_points, union_points
    spec, run, kit, design = ctx.spec, ctx.run, ctx.kit, ctx.design
    cfg = spec.bench("noise")
    out = cell_dir(design.cell) / "noise"
    pts = union_points(spec, ["noise"], "schematic")
    nodes = _nodes(ctx, pts)
    res = run_noise(kit, design, ctx.nets["sp"], pts, out / "bench", spec, ctx.workers,
                    nodes=nodes)
    f_row = float(cfg["f_row"])
    ms = [S.Measurement("noise", 1e9 * r.at(f_row), dict(r.point), "schematic") for r in res]
    run.measurements += ms
    run.config["noise"] = [dict(r.config, view="schematic") for r in res]
    run.info["noise"] = {S.point_label(r.point): {"nV_rtHz": round(1e9 * r.at(f_row), 4),
                                                  "curve": r.curve()} for r in res}
    ctx.log(f"[{run.cell}] noise at {len(res)} PVT points")
    chk = check_points(spec, ms, ["noise"])["noise"]
    sums = run_noise_sum(kit, design, ctx.nets["sp"], chk, out / "sum", spec, ctx.workers,
                         nodes=nodes)
    run.info["noise_split"] = {S.point_label(s.point): {
        k: round(100 * v / s.total ** 2, 2) for k, v in
        sorted(s.by_device.items(), key=lambda kv: -kv[1]) if 100 * v / s.total ** 2 >= 1.0}
        for s in sums}
    g = noise_gate(spec, res, sums)
    run.gates.append(g)
    ctx.log(f"[{run.cell}] {g.detail}")


def _bench_rejection(kind: str, ctx) -> None:
    from .steps import cell_dir, check_points, union_points
    spec, run, kit, design = ctx.spec, ctx.run, ctx.kit, ctx.design
    out = cell_dir(design.cell) / kind
    pts = union_points(spec, [kind], "schematic")
    nodes = _nodes(ctx, pts)
    seeds = sign_off_seeds(spec)
    res = run_rejection(kind, kit, design, ctx.nets["sp"], pts, seeds, "local", out / "bench",
                        spec, ctx.workers, nodes=nodes)
    ms = [S.Measurement(kind, r.value, dict(r.point), "schematic") for r in res]
    run.measurements += ms
    run.config[kind] = [dict(r.config, view="schematic") for r in res]
    run.info[kind] = {S.point_label(r.point): r.summary() for r in res}
    ctx.log(f"[{run.cell}] {kind} at {len(res)} PVT points, {len(seeds)} mismatch samples each")
    by = {S.point_label(r.point): r for r in res}
    cases = [(p, int(by[S.point_label(p)].seeds[by[S.point_label(p)].worst]))
             for p in check_points(spec, ms, [kind])[kind]]
    steps = run_rejection_dc(kind, kit, design, ctx.nets["sp"], cases, "local", out / "dc",
                             spec, ctx.workers, nodes=nodes)
    g = rejection_gate(kind, spec, res, steps)
    run.gates.append(g)
    ctx.log(f"[{run.cell}] {g.detail}")


def bench_psrr(ctx, views: list) -> None:
    """PSRR from vdd and from vss (schematic) over the mismatch samples at every point of
    the psrr row (the row takes each point's worst sample and the worse rail), and its DC
    step at the nominal and the worst point."""
    _bench_rejection("psrr", ctx)


def bench_cmrr(ctx, views: list) -> None:
    """CMRR (schematic) over the mismatch samples at every point of the cmrr row, and its
    DC step at the nominal and the worst point."""
    _bench_rejection("cmrr", ctx)


#: how the printed lines name each source of a rejection bench
SOURCE_NAMES = {"vdd": "vdd", "vss": "vss", "cm": "the input common mode"}

#: the gates the small-signal benches bring (flow.BENCHES)
GATES = {"noise": ("xcheck_noise",), "psrr": ("xcheck_psrr",), "cmrr": ("xcheck_cmrr",)}


# ------------------------------------------------------------------ the printed lines
def stretch_lines(spec: S.Spec, run) -> list:
    """INFO lines of the small-signal rows: each figure at tt 3.3 V 27 C and at its worst
    point, with the limit and the reference document's figure (the row's ``reference``)
    beside it; the median and worst over the mismatch samples of PSRR (vdd and vss apart)
    and CMRR, at the nominal and the worst point."""
    from .steps import NOMINAL, _same, worst_of
    out = []
    for rid in ("noise", "psrr", "cmrr"):
        ms = [m for m in run.measurements if m.row == rid and m.view == "schematic"]
        if rid not in spec.rows or not ms:
            continue
        row = spec.rows[rid]
        w = worst_of(ms, row.sense, key=lambda m: m.value)
        nom = next((m for m in ms if _same(m.point, NOMINAL)), None)
        refs = ", ".join(f"{k} {v:g}" for k, v in (("limit", row.limit),
                                                   ("reference", row.reference)) if v is not None)
        out.append(f"INFO {rid}: "
                   + (f"{nom.value:.4g} {row.unit} at {S.point_label(nom.point)}, " if nom else "")
                   + f"worst {w.value:.4g} {row.unit} at {S.point_label(w.point)}"
                   + (f" ({refs})" if refs else ""))
        if rid == "noise":
            split = run.info.get("noise_split", {})
            for lab, parts in split.items():
                out.append(f"INFO noise split at {lab}: " + ", ".join(
                    f"{k} {v:.1f} %" for k, v in list(parts.items())[:8]))
            continue
        info = run.info.get(rid, {})
        labs = [S.point_label(m.point) for m in ([nom] if nom else []) + [w]]
        for lab in dict.fromkeys(labs):
            s = info.get(lab)
            if not s:
                continue
            src = ", ".join(f"from {SOURCE_NAMES[x]} median {s[x]['median_db']:.1f} dB, worst "
                            f"{s[x]['worst_db']:.1f} dB (seed {s[x]['worst_seed']})"
                            for x in REJECTIONS[rid]["sources"] if x in s)
            out.append(f"INFO {rid} over {s['k']} mismatch samples at {lab}: {src}")
    return out
