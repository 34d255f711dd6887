"""Device characterisation: gm/Id-style tables of the kit's HV MOS devices, from the kit.

Bench ``benches/char.sp.j2`` sweeps one device per L of ``sg13_hv_nmos`` or ``sg13_hv_pmos``
over VGS (25 mV steps) and VDS at a few VSB, per MOS corner (``kit.corner()``) and
temperature, and reads the compact model's own operating-point values (the PSP OSDI
instance inside the kit's subckt): no derivative of a coarse grid is taken here.

One table per (kind, corner, temperature), a pickle in pygmid's convention
(``pygmid.Lookup(str(path))`` reads it):

* 1-D ``L`` (um), ``VGS``, ``VDS``, ``VSB`` (V, magnitudes, ascending; a pmos too);
  scalars ``W`` (um, width of the characterised device), ``NFING``, ``TEMP`` (K, what
  pygmid's ``gamma()`` reads);
* 4-D float32 arrays shaped (L, VGS, VDS, VSB):
  ``ID`` (A, |channel current| = PSP ``ids``), ``GM``, ``GMB``, ``GDS`` (S), ``VT`` (V,
  |PSP ``vth``| at the bias, DIBL and body effect included), ``VDSAT`` (V, |PSP ``vdss``|),
  ``CGG``, ``CGS``, ``CGD``, ``CDD`` (F, magnitudes, overlap included; CDD holds the drain
  junction too: see the bench), ``N`` = 1 + GMB/GM (slope factor: exact in weak inversion;
  NaN where GM = 0, i.e. at VDS = 0), ``STH`` (A^2/Hz, white drain-current noise, PSP
  ``sid``), ``SFL`` (A^2/Hz, flicker drain-current noise at 1 Hz, PSP ``sfl``);
* ``INFO``: dict(kind, corner, temp, section, lib, key).

Tables live in ``build/char/<key>/``; ``key`` is the first 16 hex digits of a sha256 over
the model files (``kit.mos_model_files``, ``kit.psp_osdi``), the bench text and the grid
(L values, VGS/VDS/VSB, W, table format): a kit, bench or grid change makes a new folder.
The default L values are every MOS ``l`` in ``designs/*.yaml`` and 0.5, 1, 2, 4, 8 um.

Runs: one ngspice process per (corner, kind), looping temperatures, VSB and VDS; every L
in one circuit (one DC sweep of VGS solves them all). Only missing tables are made.

Grid (magnitudes; for a pmos VSB is the bulk above the source): VGS 0..3.3 V in 25 mV,
VDS at :data:`VDS_GRID` (fine near 0), VSB at :data:`VSB_GRID`, W = 10 um, one finger;
each kind only at L >= its minimum L. About 3.3 MB per table at 5 L (float32): 30 tables
are about 100 MB, each further L adds about 20 MB.

Checked once against other analyses of the same model (W 10 um, L 1 um, tt, 27 C): the
capacitance sums against AC gate and drain currents (Cgg within 0.7 %, Cgd exact, Cdd
within 1 %), STH + SFL against a ``.noise`` run of the drain current (1 Hz: equal; 100 MHz
2 % over STH). GM against a finite difference of ID: :func:`gm_fd_error` (tests).

pygmid fit: its ``Lookup`` reads these pickles and is used for look-ups; it opens a
``str`` path only (it tests ``filename.endswith('.pkl')``), and its ``gamma()`` needs
``TEMP`` in K, hence that key. Its sweep generator (``pygmid.sweep``) writes Spectre
netlists only, so the sweep is this bench.

Units: um, V, A, S, F, A^2/Hz, degrees C (``TEMP`` in K).
"""
from __future__ import annotations

import functools
import hashlib
import json
import os
import pickle
import sys
import time
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np
import yaml

from . import sim
from .design import DESIGNS
from .kit import Kit, NoKit

ROOT = Path(__file__).resolve().parent.parent
CHAR_ROOT = ROOT / "build" / "char"
BENCH = "char"
KINDS = ("nmos", "pmos")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40.0, 27.0, 125.0)
ISSUE_LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)     # um, always characterised
TABLE_FORMAT = 1                               # bump when the pickle layout changes
W_UM = 10.0                                    # um, width of the characterised device
NFING = 1
SIGN = {"nmos": 1, "pmos": -1}
# VDS: fine near 0 (triode, Vdsat), coarse where the curves are flat; 0.1 V and the
# folding-node drop 0.4 V are on the grid.
VDS_GRID = (0.0, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.3, 1.65, 2.0,
            2.5, 3.3)
VSB_GRID = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5)
VGS_MAX, VGS_STEP = 3.3, 0.025
# bench columns per L, in the order the bench writes them
COLUMNS = ("idt", "ids", "gm", "gmb", "gds", "vth", "vdss", "cgg", "cgs", "cgd", "cdd",
           "sid", "sfl")
ARRAYS = ("ID", "GM", "GMB", "GDS", "VT", "VDSAT", "CGG", "CGS", "CGD", "CDD", "N",
          "STH", "SFL")
# the committed unit-test tables: one L, VSB 0, coarse VDS, finer VGS (for the
# finite-difference check of GM), tt, 27 C
SMALL_L, SMALL_CORNER, SMALL_TEMP = 1.0, "tt", 27.0
SMALL_VDS = (0.0, 0.05, 0.1, 0.2, 0.4, 0.8, 1.65, 3.3)
SMALL_VGS_STEP = 0.01
CASES = ROOT / "tests" / "cases"
MISSING_MSG = "run `make characterise`"


class TableMissing(FileNotFoundError):
    """A characterisation table is not there; the message says ``make characterise``."""


@dataclass(frozen=True)
class Grid:
    """Sweep grid of one table set. Lengths and W in um, voltages in V (magnitudes)."""
    lengths: tuple
    vds: tuple = VDS_GRID
    vsb: tuple = VSB_GRID
    vgs_max: float = VGS_MAX
    vgs_step: float = VGS_STEP
    w: float = W_UM
    nf: int = NFING

    @property
    def vgs(self) -> np.ndarray:
        n = round(self.vgs_max / self.vgs_step)
        if n < 2 or abs(n * self.vgs_step - self.vgs_max) > 1e-9:
            raise ValueError(f"VGS max {self.vgs_max} V is not a whole number of "
                             f"{self.vgs_step} V steps")
        return np.round(np.arange(n + 1) * self.vgs_step, 9)

    def check(self) -> "Grid":
        for name in ("lengths", "vds", "vsb"):
            v = np.asarray(getattr(self, name), dtype=float)
            if v.size == 0 or np.any(np.diff(v) <= 0) or v[0] < 0:
                raise ValueError(f"grid {name} must be non-empty, ascending, >= 0: {v}")
        if self.vgs_step > 0.025 + 1e-12:
            raise ValueError(f"VGS step {self.vgs_step} V is over 25 mV (weak inversion "
                             f"needs it finer)")
        self.vgs
        return self

    def as_dict(self) -> dict:
        d = asdict(self)
        d["format"] = TABLE_FORMAT
        return {k: (list(v) if isinstance(v, tuple) else v) for k, v in d.items()}


# ---------------------------------------------------------------- grid and key
def default_lengths(designs: Path = DESIGNS) -> tuple:
    """L values (um, ascending) of every MOS device in ``designs/*.yaml`` united with
    0.5, 1, 2, 4 and 8 um. A design file without a ``devices`` map stops with its name."""
    ls = set(ISSUE_LENGTHS)
    for p in sorted(Path(designs).glob("*.yaml")):
        ls.update(_mos_lengths(p.name, p.read_text()))
    return tuple(sorted(ls))


@functools.lru_cache(maxsize=64)
def _mos_lengths(name: str, text: str) -> tuple:
    """L values (um) of the MOS devices of the design file ``name`` holding ``text`` (its
    text is the key: a file read again with the same text is not parsed again)."""
    raw = yaml.safe_load(text)
    devs = raw.get("devices") if isinstance(raw, dict) else None
    if not isinstance(devs, dict):
        raise ValueError(f"{name}: no devices map")
    ls = []
    for dev, d in devs.items():
        if d.get("kind") in KINDS:
            if "l" not in d:
                raise ValueError(f"{name}: MOS device {dev} has no l")
            ls.append(round(float(d["l"]), 6))
    return tuple(ls)


def default_grid(lengths=None) -> Grid:
    """The grid of the full tables; ``lengths`` (um) default :func:`default_lengths`."""
    ls = default_lengths() if lengths is None else tuple(sorted(round(float(x), 6)
                                                               for x in set(lengths)))
    return Grid(lengths=ls).check()


def small_grid() -> Grid:
    """Grid of the committed unit-test tables (one L, VSB 0, coarse VDS, 10 mV VGS)."""
    return Grid(lengths=(SMALL_L,), vds=SMALL_VDS, vsb=(0.0,),
                vgs_step=SMALL_VGS_STEP).check()


def key_inputs(kit: Kit, grid: Grid) -> dict:
    """What the table key hashes: model files and OSDI (sha256 each), bench text, grid."""
    files = [Path(f) for f in list(kit.mos_model_files) + [kit.psp_osdi]]
    missing = [f.name for f in files if not f.exists()]
    if missing:
        raise NoKit(kit.name, f"missing {', '.join(missing)}")
    bench = (sim.BENCHES / f"{BENCH}.sp.j2").read_text()
    return {"files": {f.name: hashlib.sha256(f.read_bytes()).hexdigest() for f in files},
            "bench": hashlib.sha256(bench.encode()).hexdigest(),
            "grid": grid.as_dict()}


def table_key(kit: Kit, grid: Grid | None = None) -> str:
    """First 16 hex digits of sha256 over :func:`key_inputs`."""
    grid = grid or default_grid()
    blob = json.dumps(key_inputs(kit, grid), sort_keys=True).encode()
    return hashlib.sha256(blob).hexdigest()[:16]


def table_dir(kit: Kit, grid: Grid | None = None, root=None) -> Path:
    """``<root>/<key>`` (root defaults to ``build/char``)."""
    return Path(root or CHAR_ROOT) / table_key(kit, grid)


def _name(kind: str, corner: str, temp: float) -> str:
    return f"{kind}_{corner}_{float(temp):g}C.pkl"


def table_path(kit: Kit, kind: str, corner: str, temp: float, root=None) -> Path:
    """Pickle of one (kind, corner, temperature in C) table of the default grid."""
    if kind not in KINDS:
        raise ValueError(f"kind {kind!r} is not one of {KINDS}")
    kit.corner(corner)
    return table_dir(kit, None, root) / _name(kind, corner, temp)


def load_table(path) -> dict:
    """The table dict from a pickle; a missing file raises :class:`TableMissing`."""
    path = Path(path)
    if not path.exists():
        raise TableMissing(f"no characterisation table {path.name} in {path.parent}: "
                           f"{MISSING_MSG}")
    with open(path, "rb") as fh:
        d = pickle.load(fh)
    missing = [k for k in ("L", "VGS", "VDS", "VSB", "W", "NFING", "INFO") + ARRAYS
               if k not in d]
    if missing:
        raise ValueError(f"{path.name}: not a characterisation table (lacks {missing})")
    return d


def lookup(kit: Kit, kind: str, corner: str, temp: float, root=None):
    """``pygmid.Lookup`` over one table (see :func:`table_path`)."""
    from pygmid import Lookup
    p = table_path(kit, kind, corner, temp, root)
    load_table(p)                          # clear message when missing or malformed
    return Lookup(str(p))


# ---------------------------------------------------------------- bench
def kind_grid(kit: Kit, kind: str, grid: Grid) -> Grid:
    """The grid one kind is swept on: the L values at or above the kind's minimum L
    (``kit.devices[kind].l_min``); the table key is that of the whole grid."""
    ls = tuple(l for l in grid.lengths if l >= kit.devices[kind].l_min - 1e-9)
    if not ls:
        raise ValueError(f"no L in {grid.lengths} is at or above the {kind} minimum "
                         f"{kit.devices[kind].l_min} um")
    return replace(grid, lengths=ls)


def _run(kit: Kit, kind: str, corner: str, temps, grid: Grid, run_dir: Path) -> sim.Run:
    lib, section = sim.model_lib(kit, corner)
    deck = sim.render_bench(BENCH, lib=lib, section=section, model=kit.devices[kind].model,
                            inner=kit.mos_inner_instance(kind), sign=SIGN[kind],
                            w=grid.w, nf=grid.nf, lengths=list(grid.lengths),
                            vgs=(grid.vgs_max, grid.vgs_step), vds=list(grid.vds),
                            vsb=list(grid.vsb), temps=[float(t) for t in temps])
    outs = tuple(f"char_t{k}.dat" for k in range(len(temps)))
    return sim.Run(f"char_{kind}_{corner}", Path(run_dir), deck, outs)


def read_table(path: Path, kind: str, grid: Grid, cfg: dict) -> dict:
    """Arrays of one temperature's bench file (``char_t<k>.dat``), shaped
    (L, VGS, VDS, VSB), magnitudes; checks the sweep values and the sign of the terminal
    current against ``kind`` (a swapped kind or sign convention stops here), with the
    specification's ``benches.charz`` (``cfg``): where |ids| is over ``ids_on`` (A), the
    terminal current over the model's ids lies in ``ids_ratio_lo`` .. ``ids_ratio_hi``;
    gm and gds are no more negative than ``neg_g_rel`` of their largest value."""
    vgs, vds, vsb = grid.vgs, np.asarray(grid.vds), np.asarray(grid.vsb)
    nl, ng, nd, nb = len(grid.lengths), vgs.size, vds.size, vsb.size
    a = np.loadtxt(path, ndmin=2)
    ncol = 3 + nl * len(COLUMNS)
    if a.shape != (nb * nd * ng, ncol):
        raise sim.SimError(f"{path}: shape {a.shape}, bench should write "
                           f"{(nb * nd * ng, ncol)} (VSB x VDS x VGS rows)")
    a = a.reshape(nb, nd, ng, ncol)
    s = SIGN[kind]
    want = {"vgs": s * vgs[None, None, :], "vds": s * vds[None, :, None],
            "vsb": -s * vsb[:, None, None]}
    for j, name in enumerate(("vgs", "vds", "vsb")):
        if np.max(np.abs(a[..., j] - want[name])) > 1e-6:
            raise sim.SimError(f"{path}: the {name} column is not the grid the bench swept")
    # -> (L, VGS, VDS, VSB, column)
    cols = a[..., 3:].reshape(nb, nd, ng, nl, len(COLUMNS)).transpose(3, 2, 1, 0, 4)
    c = {name: cols[..., i] for i, name in enumerate(COLUMNS)}
    if not all(np.all(np.isfinite(v)) for v in c.values()):
        raise sim.SimError(f"{path}: non-finite operating-point values")
    # terminal current out of the bench source: nmos draws it (negative), pmos pushes it
    on = c["ids"] > float(cfg["ids_on"])
    ratio = -s * c["idt"][on] / c["ids"][on]
    if ratio.size == 0 or np.min(ratio) < float(cfg["ids_ratio_lo"]) or \
            np.max(ratio) > float(cfg["ids_ratio_hi"]):
        raise sim.SimError(f"{path}: drain terminal current disagrees with the model's ids "
                           f"for a {kind} (ratio {np.min(ratio, initial=0):.3g}.."
                           f"{np.max(ratio, initial=0):.3g}): wrong device or sign")
    gm, gmb = c["gm"], c["gmb"]
    # off-state leakage (GIDL at VGS = 0) may give a gm of -1e-12 S; more is an error
    for q in ("gm", "gds"):
        if np.min(c[q]) < -float(cfg["neg_g_rel"]) * np.max(c[q]):
            raise sim.SimError(f"{path}: negative {q} from the model ({np.min(c[q]):.3g} S)")
    with np.errstate(divide="ignore", invalid="ignore"):
        n = np.where(gm > 0, 1.0 + gmb / np.where(gm > 0, gm, 1.0), np.nan)
    out = {"ID": np.abs(c["ids"]), "GM": gm, "GMB": gmb, "GDS": c["gds"],
           "VT": np.abs(c["vth"]), "VDSAT": np.abs(c["vdss"]), "CGG": np.abs(c["cgg"]),
           "CGS": np.abs(c["cgs"]), "CGD": np.abs(c["cgd"]), "CDD": np.abs(c["cdd"]),
           "N": n, "STH": c["sid"], "SFL": c["sfl"]}
    return {k: np.ascontiguousarray(v, dtype=np.float32) for k, v in out.items()}


def _table(arrays: dict, kind: str, corner: str, temp: float, grid: Grid, lib: str,
           section: str, key: str) -> dict:
    d = {"L": np.asarray(grid.lengths, dtype=float), "VGS": grid.vgs,
         "VDS": np.asarray(grid.vds, dtype=float), "VSB": np.asarray(grid.vsb, dtype=float),
         "W": float(grid.w), "NFING": int(grid.nf), "TEMP": float(temp) + 273.15}
    d.update(arrays)
    d["INFO"] = dict(kind=kind, corner=corner, temp=float(temp), section=section,
                     lib=Path(lib).name, key=key)
    return d


def _dump(d: dict, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    with open(tmp, "wb") as fh:
        pickle.dump(d, fh, protocol=pickle.HIGHEST_PROTOCOL)
    os.replace(tmp, path)
    return path


def characterise(kit: Kit, kinds=KINDS, corners=CORNERS, temps=TEMPS, lengths=None,
                 workers: int = 2, root=None, *, cfg: dict) -> Path:
    """Make the missing tables of ``kinds`` x ``corners`` x ``temps`` (C) over ``lengths``
    (um; default :func:`default_lengths`) and return their folder ``<root>/<key>``; each
    table checked against the specification's ``benches.charz`` (``cfg``:
    :func:`read_table`, :func:`check_pair`).

    One ngspice run per (corner, kind) holding only its missing temperatures, ``workers``
    at a time, each in ``<folder>/runs/<kind>_<corner>``; the bench's data files are
    removed once their tables are written (deck and log stay)."""
    grid = default_grid(lengths)
    for k in kinds:
        if k not in KINDS:
            raise ValueError(f"kind {k!r} is not one of {KINDS}")
    key = table_key(kit, grid)
    folder = Path(root or CHAR_ROOT) / key
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "key.json").write_text(json.dumps(key_inputs(kit, grid), indent=1,
                                                sort_keys=True))
    plan = []
    for corner in corners:
        kit.corner(corner)
        for kind in kinds:
            todo = [float(t) for t in temps if not (folder / _name(kind, corner, t)).exists()]
            if todo:
                run = _run(kit, kind, corner, todo, kind_grid(kit, kind, grid),
                           folder / "runs" / f"{kind}_{corner}")
                plan.append((kind, corner, todo, run))
    sim.run_many(kit, [p[3] for p in plan], workers)
    for kind, corner, todo, run in plan:
        lib, section = sim.model_lib(kit, corner)
        for k, t in enumerate(todo):
            dat = run.run_dir / f"char_t{k}.dat"
            kg = kind_grid(kit, kind, grid)
            arrays = read_table(dat, kind, kg, cfg)
            _dump(_table(arrays, kind, corner, t, kg, lib, section, key),
                  folder / _name(kind, corner, t))
            dat.unlink()
    # every (corner, temperature) with a new table and both kinds: not swapped
    made = {(corner, t) for _, corner, todo, _ in plan for t in todo}
    for corner, t in sorted(made):
        pair = [folder / _name(kind, corner, t) for kind in KINDS]
        if all(p.exists() for p in pair) and 1.0 in grid.lengths:
            try:
                check_pair(load_table(pair[0]), load_table(pair[1]), cfg)
            except ValueError:
                for p in pair:                 # never left to pass as made next time
                    p.unlink()
                raise
    return folder


# ---------------------------------------------------------------- figures and checks
def figures(table: dict, id_a: float, l: float, vds: float, vsb: float = 0.0) -> dict:
    """Figures of the table's device (width ``W``) at drain current ``id_a`` (A), on the
    grid's ``l`` (um), ``vds`` and ``vsb`` (V), interpolated along VGS in the rising part
    of ID: ``vgs`` (V), ``gm_id`` (1/V), ``kprime`` = gm^2/(2 Id) * L/W (A/V^2), ``vt``
    (V), ``gm_gds``, ``n``. A point off the grid or a current out of range stops."""
    def idx(axis, v, name):
        a = np.asarray(table[axis], dtype=float)
        j = int(np.argmin(np.abs(a - v)))
        if abs(a[j] - v) > 1e-9:
            raise ValueError(f"{name} {v} is not on the table's grid {a.tolist()}")
        return j
    i, j, k = idx("L", l, "L"), idx("VDS", vds, "VDS"), idx("VSB", vsb, "VSB")
    cur = np.asarray(table["ID"][i, :, j, k], dtype=float)
    top = int(np.argmax(cur))
    if not (cur[0] < id_a < cur[top]):
        raise ValueError(f"{id_a:g} A is outside the table's current range")
    lo = int(np.nonzero(cur[: top + 1] < id_a)[0][-1])  # last point below, then rising
    seg = slice(lo, top + 1)
    x = cur[seg]
    at = {q: float(np.interp(id_a, x, np.asarray(table[q][i, seg, j, k], dtype=float)))
          for q in ("GM", "GDS", "VT", "N")}
    gm_id = at["GM"] / id_a
    return {"vgs": float(np.interp(id_a, x, table["VGS"][seg])), "gm_id": gm_id,
            "kprime": gm_id ** 2 * id_a / 2 * l / float(table["W"]), "vt": at["VT"],
            "gm_gds": at["GM"] / at["GDS"], "n": at["N"]}


#: where K'n/K'p is taken (A, um, V): 10 uA, L = 1 um, |VDS| = 1.65 V (W = 10 um)
PAIR_POINT = dict(id_a=10e-6, l=1.0, vds=1.65)


def check_pair(nmos: dict, pmos: dict, cfg: dict) -> float:
    """K'n/K'p of an nmos and a pmos table of one corner and temperature at
    :data:`PAIR_POINT`; raises ValueError naming the tables when the kinds recorded are
    wrong or the ratio is outside the specification's ``benches.charz`` ``kratio_lo`` ..
    ``kratio_hi`` (``cfg``; this kit gives 2.5 to 2.8 over corners and temperatures, so a
    swapped pair, about 0.4, or a table from another device kind fails)."""
    for want, t in (("nmos", nmos), ("pmos", pmos)):
        if t["INFO"]["kind"] != want:
            raise ValueError(f"table {t['INFO']} given as the {want} table")
    r = figures(nmos, **PAIR_POINT)["kprime"] / figures(pmos, **PAIR_POINT)["kprime"]
    limits = (float(cfg["kratio_lo"]), float(cfg["kratio_hi"]))
    if not (limits[0] <= r <= limits[1]):
        raise ValueError(f"K'n/K'p = {r:.3g} at {nmos['INFO']['corner']} "
                         f"{nmos['INFO']['temp']:g} C is outside {limits}: nmos and pmos "
                         f"data swapped or foreign")
    return r


def gm_fd_error(table: dict, vds_min: float = 0.05, id_min: float = 1e-9) -> float:
    """Largest relative difference between the model's GM and the central finite
    difference of ID over VGS (an independent method), where ID > ``id_min`` (A) and
    VDS >= ``vds_min`` (V). On a 10 mV VGS grid the difference's own error is under
    about 1.5 % (weak inversion, (h/(n Ut))^2/6)."""
    vgs = np.asarray(table["VGS"], dtype=float)
    cur = np.asarray(table["ID"], dtype=float)
    gm = np.asarray(table["GM"], dtype=float)
    fd = (cur[:, 2:] - cur[:, :-2]) / (vgs[2:] - vgs[:-2])[None, :, None, None]
    mid = gm[:, 1:-1]
    sel = (cur[:, 1:-1] > id_min) & (np.asarray(table["VDS"])[None, None, :, None] >= vds_min)
    if not sel.any():
        raise ValueError("no table point above the current floor")
    return float(np.max(np.abs(mid[sel] - fd[sel]) / fd[sel]))


# ---------------------------------------------------------------- committed small tables
def case_path(kind: str) -> Path:
    """``tests/cases/char_<kind>_tt_27C_L1.pkl``."""
    return CASES / f"char_{kind}_{SMALL_CORNER}_{SMALL_TEMP:g}C_L{SMALL_L:g}.pkl"


def small_table(kit: Kit, kind: str, run_dir, cfg: dict) -> dict:
    """The unit-test table of one kind (L = 1 um, tt, 27 C, VSB 0; :func:`small_grid`),
    made by the same bench and reader (its checks ``cfg``: ``benches.charz``) as the full
    tables."""
    grid = small_grid()
    run = _run(kit, kind, SMALL_CORNER, [SMALL_TEMP], grid, Path(run_dir))
    sim.run_many(kit, [run], 1)
    lib, section = sim.model_lib(kit, SMALL_CORNER)
    arrays = read_table(run.run_dir / "char_t0.dat", kind, grid, cfg)
    return _table(arrays, kind, SMALL_CORNER, SMALL_TEMP, grid, lib, section,
                  table_key(kit, grid))


def write_cases(kit: Kit, cfg: dict, run_root=None) -> list:
    """Write both committed unit-test tables (tests/cases/char_*.pkl; checks ``cfg``:
    ``benches.charz``)."""
    run_root = Path(run_root or CHAR_ROOT / "cases")
    return [_dump(small_table(kit, kind, run_root / kind, cfg), case_path(kind))
            for kind in KINDS]


def folder_size(path) -> int:
    """Bytes of the table pickles in a folder."""
    return sum(p.stat().st_size for p in Path(path).glob("*.pkl"))


def main(argv=None) -> int:
    """``python3 -m lithe_tiler.charz [--cases] [--workers N]``: make the missing tables
    (or, with ``--cases``, rewrite the committed unit-test tables) and say where. Exit 1
    when ngspice stops, 2 on bad input (kit, spec, ngspice missing: one line, nothing
    written)."""
    from .entry import Parser, bad_input, tool_failed
    from .kit import NoTool, load_kit
    from .spec import SpecError, load_spec
    ap = Parser(prog="python3 -m lithe_tiler.charz", description=main.__doc__)
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--cases", action="store_true", help="rewrite tests/cases/char_*.pkl")
    a = ap.parse_args(argv)
    if a.workers < 1:
        ap.error(f"--workers must be at least 1, not {a.workers}")
    try:
        kit = load_kit()
        cfg = load_spec().bench("charz")
        kit.need_tools("ngspice")
    except (NoKit, NoTool, SpecError) as e:
        return bad_input(e)
    try:
        t0 = time.monotonic()
        if a.cases:
            for p in write_cases(kit, cfg):
                print(f"wrote {p.relative_to(ROOT)} ({p.stat().st_size / 1e3:.0f} kB)")
            return 0
        folder = characterise(kit, workers=a.workers, cfg=cfg)
    except (sim.SimError, ValueError) as e:
        return tool_failed(e)
    n = len(list(folder.glob("*.pkl")))
    print(f"characterisation tables: {folder} ({n} tables, "
          f"{folder_size(folder) / 1e6:.1f} MB, {time.monotonic() - t0:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
