"""Hand analysis of the constant-gm input stage over the input common mode, as code
("Constant transconductance rail-to-rail FDA design with continuous time common-mode
feedback", below the constant-gm FDA paper, sec. 1.2, Fig. 2, equations 1 to 3).

The stage (designs/input_stage.yaml): N pair M1/M2 on the N tail M7; P pair M3/M4 and the
steering device M5 share the P tail M8 (mirrored from the diode MB8 that takes ``ibias``);
M5's current goes into the diode M6, and M7 mirrors it (M7:M6) as the N tail. The paper
splits the common mode into three regions: P pair alone (M5 off, region 1), both pairs
(region 3) and N pair alone (M5 takes the whole P tail, region 2), with
gm_tot = sqrt(Kp Ip) (1), sqrt(Kn In) (2), and their sum (3): square law.

Here the pairs sit near weak inversion, where the square law is far off. The analysis
takes each device's current from the EKV model, which holds from weak to strong inversion
(all voltages magnitudes, source-referenced, NMOS and PMOS alike)::

    I_D  = I_S [F(x_f) - F(x_f - V_DS/U_T)],   x_f = (V_GS - V_T) / (n U_T)
    F(x) = ln^2(1 + e^{x/2}),                   I_S = i_s W / L

so that in saturation g_m / I_D = (1 - e^{-q}) / (n U_T q), q = sqrt(I_D / I_S): 1/(n U_T) in
weak inversion, sqrt(2 K' W/L / I_D) in strong inversion. V_T, n and i_s (the specific
current per square, A) are fitted for each device kind, L, corner and temperature from the
kit's own characterisation tables (:mod:`lithe_tiler.charz`, ``make characterise``) at every
tabulated V_DS >= 1 V (saturation; held below, where the reverse term makes the triode
region) and V_SB, and interpolated between them: the body effect (the pairs' wells sit at
the rails, their sources up to 2.6 V away) comes from the kit, not from a formula. The fit
(:func:`fit_ekv`): n = 1 / (U_T max(g_m/I_D)); i_s by least squares of g_m/I_D against I_D;
V_T the mean threshold that returns each tabulated current; both over the range of
n U_T g_m/I_D where the device works (:data:`FIT_RANGES`: the pairs in weak inversion,
the others over their whole sweep).

g_m of a pair is then the gm/Id method at the current the EKV solve gives it:
g_m = (g_m/I_D) I_D with g_m/I_D read from the same tables at the device's current density,
L, V_DS and V_SB (:class:`GmIdTable`). The simple EKV g_m law (:meth:`Ekv.gm`) reads
about 9 % low in moderate inversion, where the pairs sit at -40 C.

The circuit (:func:`solve_stage`), at each Vcm, all nodes by bisection of monotone
current balances (every device by the same model):

* MB8 takes ``ibias``: its V_SG sets M8's;
* node tailp: I_M8(V_DD - tailp) = I_P(tailp - Vcm) + I_M5(tailp - vb5): the split between
  M5 and the P pair (M5's drain on M6's diode, solved with it);
* M6 takes I_M5 (diode): its V_GS sets M7's; node tailn: I_M7(tailn) = I_N(Vcm - tailn);
* g_m of each pair is g_m of one of its devices at half the pair current (the tail node is a
  differential virtual ground); gm_tot = gm_n + gm_p as they add in a folded cascode.

Region boundaries: where the N pair's current reaches 10 % and 90 % of its tail (its
current at Vcm = VDD): region 1 (P pair alone) below the first, region 3 (both) between,
region 2 (N pair alone) above. :func:`prove` holds the analysis against the ngspice gm
bench (:mod:`lithe_tiler.gm`) with the tolerances of the spec (``benches.analysis``).
The analysis has one device model (:class:`EkvGmId`); the paper's square law and the
analysis with NMOS and PMOS data swapped are planted faults, patches the tests apply to a
copy of this module (``tests/faults/proof_*.patch``), and each must fail the proof.
Where the proof is tightest: a pair's gm at its own 10 % edge, where its current is what
is left of a tail ten times larger (a 1.5 % error in M5's current is 15 % of the P pair's
there).

Units: V, A, S, degrees C; gm in the CSV and the tables in uS.
"""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .design import Design, load_design
from .kit import Kit

K_B = 1.380649e-23          # J/K
Q_E = 1.602176634e-19       # C
ROLES = {"npair": "M1", "ppair": "M3", "steer": "M5", "mirror_in": "M6", "ntail": "M7",
         "ptail": "M8", "pref": "MB8"}
KIND_OF = {"npair": "nmos", "ppair": "pmos", "steer": "pmos", "mirror_in": "nmos",
           "ntail": "nmos", "ptail": "pmos", "pref": "pmos"}


class AnalysisError(ValueError):
    """The analysis cannot run: missing table, a length not characterised, no solution."""


def ut(temp_c: float) -> float:
    """Thermal voltage kT/q in V at ``temp_c`` degrees C."""
    return K_B * (float(temp_c) + 273.15) / Q_E


# ------------------------------------------------------------------ EKV
def _q(x):
    return np.logaddexp(0.0, 0.5 * np.asarray(x, dtype=float))


def ekv_f(x):
    """F(x) = ln^2(1 + e^{x/2}) (normalised current)."""
    return _q(x) ** 2


def ekv_df(x):
    """dF/dx = q (1 - e^{-q}), q = ln(1 + e^{x/2})."""
    q = _q(x)
    return q * -np.expm1(-q)


def ekv_f_inv(i):
    """x with F(x) = i (i > 0): x = 2 ln(e^{sqrt i} - 1)."""
    q = np.sqrt(np.asarray(i, dtype=float))
    return 2.0 * (q + np.log(-np.expm1(-q)))


def gm_id_of_ic(ic):
    """n U_T g_m / I_D in saturation at inversion coefficient ``ic`` = I_D / I_S."""
    q = np.sqrt(np.asarray(ic, dtype=float))
    return -np.expm1(-q) / q


@dataclass
class EkvFit:
    """EKV parameters of one device kind at one L, corner and temperature, on the grid of
    the characterisation table: ``vt`` (V), ``n`` and ``i_s`` (A per square) are arrays over
    (``vds``, ``vsb``) (V). ``err`` is the worst relative g_m/I_D error of the fit over its
    range (fraction)."""
    kind: str
    l: float
    corner: str
    temp: float
    vds: np.ndarray
    vsb: np.ndarray
    vt: np.ndarray
    n: np.ndarray
    i_s: np.ndarray
    err: float = float("nan")

    def params(self, vds, vsb):
        """(vt, n, i_s) at ``vds``, ``vsb`` (arrays, V), bilinear in the grid, clamped."""
        vds = np.clip(np.asarray(vds, dtype=float), self.vds[0], self.vds[-1])
        vsb = np.clip(np.asarray(vsb, dtype=float), self.vsb[0], self.vsb[-1])
        return tuple(_bilinear(self.vds, self.vsb, a, vds, vsb) for a in (self.vt, self.n, self.i_s))


def _bilinear(xg, yg, a, x, y):
    x, y = np.broadcast_arrays(x, y)
    if len(xg) == 1 and len(yg) == 1:
        return np.full(x.shape, a[0, 0])
    if len(yg) == 1:
        return np.interp(x, xg, a[:, 0])
    if len(xg) == 1:
        return np.interp(y, yg, a[0, :])
    i = np.clip(np.searchsorted(xg, x) - 1, 0, len(xg) - 2)
    j = np.clip(np.searchsorted(yg, y) - 1, 0, len(yg) - 2)
    tx = (x - xg[i]) / (xg[i + 1] - xg[i])
    ty = (y - yg[j]) / (yg[j + 1] - yg[j])
    return ((1 - tx) * (1 - ty) * a[i, j] + tx * (1 - ty) * a[i + 1, j]
            + (1 - tx) * ty * a[i, j + 1] + tx * ty * a[i + 1, j + 1])


# Each device's parameters are fitted where it works, as a designer extracts them around a
# bias point: the range of n U_T g_m/I_D (1 in weak inversion, falling as 1/sqrt(IC)).
FIT_RANGES = {
    "weak": (0.5, 0.99),     # the input pairs: IC below about 1.5 (a few uA on W/L of 100s)
    "wide": (0.1, 0.95),     # tails, mirrors, the bias diode and M5 (from off to IC ~ 100)
}
I_FLOOR = 1e-11                 # A per square: table points below it are leakage, not channel
FIT_VDS_MIN = 1.0               # V: parameters are fitted in saturation only and held below
                                # it (the EKV reverse term makes the triode region; fits at low
                                # V_DS in strong inversion mistake triode for a parameter shift)


def fit_ekv(table: dict, l: float, ut_v: float, kind: str = "", corner: str = "",
            temp: float = float("nan"), region: str = "wide") -> EkvFit:
    """Fit V_T, n and i_s at every (V_DS >= FIT_VDS_MIN, V_SB) of a characterisation table
    (pygmid convention, see :mod:`lithe_tiler.charz`) at length ``l`` (um, must be
    tabulated). ``ut_v``: thermal voltage (V) at the table's temperature."""
    ls = np.atleast_1d(np.asarray(table["L"], dtype=float))
    il = np.nonzero(np.isclose(ls, l, rtol=0, atol=1e-6))[0]
    if il.size == 0:
        raise AnalysisError(f"L = {l} um is not characterised (table has {list(ls)}); "
                            f"run make characterise")
    il = int(il[0])
    w = float(table["W"])
    vgs = np.asarray(table["VGS"], dtype=float)
    vds_all = np.asarray(table["VDS"], dtype=float)
    vsb = np.atleast_1d(np.asarray(table["VSB"], dtype=float))
    keep = np.nonzero(vds_all >= FIT_VDS_MIN - 1e-9)[0]
    vds = vds_all[keep]
    shape = (len(ls), len(vgs), len(vds_all), len(vsb))
    ident = np.abs(np.asarray(table["ID"], dtype=float).reshape(shape)[il][:, keep, :])
    gm = np.asarray(table["GM"], dtype=float).reshape(shape)[il][:, keep, :]
    sq = w / l                                              # squares of the table's device
    if region not in FIT_RANGES:
        raise AnalysisError(f"unknown fit region {region!r} ({', '.join(FIT_RANGES)})")
    lo_y, hi_y = FIT_RANGES[region]
    vt = np.empty((len(vds), len(vsb)))
    n = np.empty_like(vt)
    i_s = np.empty_like(vt)
    worst = 0.0
    log_is = np.linspace(math.log(1e-10), math.log(1e-5), 401)   # A per square
    for a in range(len(vds)):
        for b in range(len(vsb)):
            i_d, g = ident[:, a, b], gm[:, a, b]
            ok = (i_d > I_FLOOR * sq) & (g > 0)     # above junction leakage
            gi = np.where(ok, g / np.where(ok, i_d, 1.0), 0.0)
            n_ab = 1.0 / (ut_v * gi.max())
            y = gi * n_ab * ut_v                               # normalised gm/Id, 0..1
            sel = ok & (y > lo_y) & (y < hi_y)
            if sel.sum() < 4:
                raise AnalysisError(f"{kind} L={l} VDS={vds[a]:.2f} VSB={vsb[b]:.2f}: "
                                    f"too few table points to fit")
            ic = i_d[sel][None, :] / (np.exp(log_is)[:, None] * sq)
            e = (gm_id_of_ic(ic) - y[sel][None, :]) / y[sel][None, :]
            k = int(np.argmin(np.sum(e ** 2, axis=1)))
            is_ab = float(np.exp(log_is[k]))
            worst = max(worst, float(np.max(np.abs(e[k]))))
            # V_T: the threshold that returns each tabulated current (with the reverse term)
            x = _solve_xf(i_d[sel] / (is_ab * sq), vds[a] / ut_v)
            vt[a, b] = float(np.mean(vgs[sel] - n_ab * ut_v * x))
            n[a, b], i_s[a, b] = n_ab, is_ab
    return EkvFit(kind, float(l), corner, float(temp), vds, vsb, vt, n, i_s, worst)


def _solve_xf(i_norm, vds_ut):
    """x_f with F(x_f) - F(x_f - vds_ut) = i_norm (vectorised bisection)."""
    i_norm = np.asarray(i_norm, dtype=float)
    lo = ekv_f_inv(i_norm) - 1e-9          # F(x) - F(x - v) < F(x): the answer lies above
    hi = lo + 80.0
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        f = ekv_f(mid) - ekv_f(mid - vds_ut) - i_norm
        lo = np.where(f < 0, mid, lo)
        hi = np.where(f < 0, hi, mid)
    return 0.5 * (lo + hi)


# ------------------------------------------------------------------ device models
@dataclass(frozen=True)
class Geometry:
    """One device of the stage: kind, total width W and length L (um), and the region
    (``weak`` or ``strong``, a key of :data:`FIT_RANGES`) its parameters are fitted in."""
    kind: str
    w: float
    l: float
    region: str = "wide"


class Ekv:
    """EKV devices from fitted tables: ``fits[(kind, l)] -> EkvFit`` at one corner and
    temperature. ``current`` and ``gm`` take magnitudes (V) and return A and S."""
    name = "EKV (weak to strong inversion)"

    def __init__(self, fits: dict, ut_v: float):
        self.fits = fits
        self.ut = ut_v

    def _fit(self, dev: Geometry) -> EkvFit:
        try:
            return self.fits[(dev.kind, round(dev.l, 6), dev.region)]
        except KeyError:
            raise AnalysisError(f"no fit for {dev.kind} L = {dev.l} um") from None

    def _x(self, dev, vgs, vds, vsb):
        vt, n, i_s = self._fit(dev).params(vds, vsb)
        xf = (np.asarray(vgs, dtype=float) - vt) / (n * self.ut)
        return xf, xf - np.asarray(vds, dtype=float) / self.ut, n, i_s * dev.w / dev.l

    def current(self, dev: Geometry, vgs, vds, vsb):
        xf, xr, n, isp = self._x(dev, vgs, vds, vsb)
        return isp * (ekv_f(xf) - ekv_f(xr))

    def gm(self, dev: Geometry, vgs, vds, vsb):
        xf, xr, n, isp = self._x(dev, vgs, vds, vsb)
        return isp / (n * self.ut) * (ekv_df(xf) - ekv_df(xr))


class GmIdTable:
    """g_m/I_D of one device kind against its current density I_D/W, read from a
    characterisation table at one corner and temperature (the gm/Id method).

    The curve g_m/I_D(log I_D/W) is taken at each tabulated (V_DS, V_SB) and interpolated
    there at the asked density; only then are the four neighbouring (V_DS, V_SB) values
    interpolated bilinearly. (pygmid's ``look_up('GM_ID', ID_W=...)`` interpolates I_D and
    g_m in V_DS and V_SB first, at equal V_GS, which mixes currents that differ by an order
    of magnitude between two V_SB grid points and puts bumps of about 8 % in g_m/I_D; that is
    why this look-up is done here.)"""

    def __init__(self, table: dict):
        self.l = np.atleast_1d(np.asarray(table["L"], dtype=float))
        self.w = float(table["W"])
        self.vds = np.asarray(table["VDS"], dtype=float)
        self.vsb = np.atleast_1d(np.asarray(table["VSB"], dtype=float))
        shape = (len(self.l), -1, len(self.vds), len(self.vsb))
        self.id = np.abs(np.asarray(table["ID"], dtype=float).reshape(shape))
        self.gm = np.asarray(table["GM"], dtype=float).reshape(shape)
        self._curves: dict = {}

    def _curve(self, il, a, b):
        key = (il, a, b)
        if key not in self._curves:
            i_d, g = self.id[il, :, a, b], self.gm[il, :, a, b]
            ok = (i_d > I_FLOOR * self.w) & (g > 0)
            x = np.log(i_d[ok] / self.w)
            y = g[ok] / i_d[ok]
            keep = np.concatenate([[True], np.diff(x) > 0])      # strictly increasing
            self._curves[key] = (x[keep], y[keep])
        return self._curves[key]

    def gm_id(self, l: float, j, vds, vsb):
        """g_m/I_D (1/V) at density ``j`` (A/um), ``vds``, ``vsb`` (V) (arrays), length ``l`` (um)."""
        il = np.nonzero(np.isclose(self.l, l, rtol=0, atol=1e-6))[0]
        if il.size == 0:
            raise AnalysisError(f"L = {l} um is not characterised; run make characterise")
        il = int(il[0])
        j, vds, vsb = np.broadcast_arrays(np.asarray(j, dtype=float),
                                          np.asarray(vds, dtype=float), np.asarray(vsb, dtype=float))
        vds = np.clip(vds, self.vds[1], self.vds[-1])          # V_DS = 0 carries no current
        vsb = np.clip(vsb, self.vsb[0], self.vsb[-1])
        ia = np.clip(np.searchsorted(self.vds, vds) - 1, 1, len(self.vds) - 2)
        ib = np.clip(np.searchsorted(self.vsb, vsb) - 1, 0, max(len(self.vsb) - 2, 0))
        ta = (vds - self.vds[ia]) / (self.vds[ia + 1] - self.vds[ia])
        tb = ((vsb - self.vsb[ib]) / (self.vsb[ib + 1] - self.vsb[ib]) if len(self.vsb) > 1
              else np.zeros_like(vsb))
        x = np.log(np.maximum(j, 1e-30))
        out = np.zeros(j.shape)
        for da, db, wgt in ((0, 0, (1 - ta) * (1 - tb)), (1, 0, ta * (1 - tb)),
                            (0, 1, (1 - ta) * tb), (1, 1, ta * tb)):
            if len(self.vsb) == 1 and db:
                continue
            val = np.empty(j.shape)
            pa, pb = ia + da, ib + db
            for key in set(zip(pa.ravel().tolist(), pb.ravel().tolist())):
                m = (pa == key[0]) & (pb == key[1])
                cx, cy = self._curve(il, *key)
                val[m] = np.interp(x[m], cx, cy)
            out += wgt * val
        return out


class EkvGmId(Ekv):
    """The analysis' model: the large-signal currents (the node solve, the split between M5
    and the P pair) from :class:`Ekv`, and g_m = (g_m/I_D) I_D with g_m/I_D from the kit's
    table (:class:`GmIdTable`) at the device's own current density, L, V_DS and V_SB: the
    gm/Id method, which holds from weak to strong inversion without the simple EKV law's
    error in moderate inversion (about 9 % low there)."""
    name = "EKV currents, gm/Id from the kit's tables"

    def __init__(self, fits: dict, ut_v: float, gmid: dict):
        super().__init__(fits, ut_v)
        self.gmid = gmid                # kind -> GmIdTable (one corner, temperature)

    def gm(self, dev: Geometry, vgs, vds, vsb):
        i_d = np.abs(np.asarray(self.current(dev, vgs, vds, vsb), dtype=float))
        return self.gmid[dev.kind].gm_id(dev.l, i_d / dev.w, vds, vsb) * i_d


# ------------------------------------------------------------------ the stage
@dataclass
class StageCurves:
    """One PVT point of the analysis: arrays over ``vcm`` (V); currents in A, gm in S.
    ``i_n``/``i_p``: pair currents; ``i5``: M5's (the P tail's share steered away);
    ``i_tailp``: M8's current; ``tailp``/``tailn``: the tail node voltages."""
    mos: str
    vdd: float
    temp: float
    vcm: np.ndarray
    gm_n: np.ndarray
    gm_p: np.ndarray
    i_n: np.ndarray
    i_p: np.ndarray
    i5: np.ndarray = None
    i_tailp: np.ndarray = None
    tailp: np.ndarray = None
    tailn: np.ndarray = None
    model: str = ""

    @property
    def gm_tot(self) -> np.ndarray:
        return self.gm_n + self.gm_p

    @property
    def label(self) -> str:
        return f"{self.mos} {self.vdd:.1f}V {self.temp:g}C"


def stage_geometry(design: Design) -> dict:
    """Role -> Geometry (total W, L in um) from the input-stage design file."""
    missing = [n for n in ROLES.values() if n not in design.devices]
    if missing:
        raise AnalysisError(f"{design.source}: no device {missing[0]} of the input stage")
    d = design.devices
    return geometry_of({n: (d[n].kind, d[n].w * d[n].nf * d[n].units, d[n].l)
                        for n in ROLES.values()}, design.source)


def geometry_of(sizes: dict, source: str = "") -> dict:
    """Role -> Geometry from ``{device name: (kind, total W um, L um)}`` of the stage's
    devices (:data:`ROLES`): the pairs are fitted in weak inversion, the rest wide."""
    out = {}
    for role, name in ROLES.items():
        kind, w, l = sizes[name]
        if kind != KIND_OF[role]:
            raise AnalysisError(f"{source}: {name} is {kind}, the analysis wants {KIND_OF[role]}")
        out[role] = Geometry(kind, float(w), float(l),
                             "weak" if role in ("npair", "ppair") else "wide")
    return out


def _bisect(f, lo, hi, iters=60):
    """Root of a vectorised increasing function ``f`` between arrays lo and hi."""
    lo, hi = np.array(lo, dtype=float), np.array(hi, dtype=float)
    for _ in range(iters):
        mid = 0.5 * (lo + hi)
        up = f(mid) > 0
        hi = np.where(up, mid, hi)
        lo = np.where(up, lo, mid)
    return 0.5 * (lo + hi)


def solve_stage(model, geo: dict, op: dict, vdd: float, vcm) -> dict:
    """Node voltages, branch currents and pair gm over ``vcm`` (array, V).

    ``op``: ibias (A), vb5 (V), fold_n (V below VDD: N-pair drains), fold_p (V above VSS:
    P-pair drains). Returns arrays: tailp, tailn (V), i_p, i_n, i5, i_tailp (A), gm_n, gm_p (S).
    """
    vcm = np.asarray(vcm, dtype=float)
    z = np.zeros_like(vcm)
    ib, vb5 = float(op["ibias"]), float(op["vb5"])
    vdn, vdp = vdd - float(op["fold_n"]), float(op["fold_p"])
    pref, pt, pp, st = geo["pref"], geo["ptail"], geo["ppair"], geo["steer"]
    mi, nt, npr = geo["mirror_in"], geo["ntail"], geo["npair"]
    # MB8 diode: V_SG with I = ibias (V_SD = V_SG, V_SB = 0)
    vsg_b = float(_bisect(lambda v: model.current(pref, v, v, 0.0) - ib, 0.0, vdd))

    def i_p_of(tp):                        # P pair (both devices), body at VDD
        return 2.0 * model.current(pp, tp - vcm, tp - vdp, vdd - tp)

    def i5_of(tp, vnm):                    # M5: drain on M6's diode (node nm)
        return model.current(st, tp - vb5, np.maximum(tp - vnm, 0.0), vdd - tp)

    def vgs6_of(i5):                       # M6 diode: V_GS that takes i5
        return _bisect(lambda v: model.current(mi, v, v, 0.0) - i5, z, z + vdd)

    # tailp and node nm: the current balance at tailp (increasing in tailp) for a given nm,
    # then nm from M6 with the new M5 current; three passes settle nm to well under 1 mV
    vnm = z + 0.7
    for _ in range(3):
        tailp = _bisect(lambda tp: i_p_of(tp) + i5_of(tp, vnm)
                        - model.current(pt, vsg_b + z, vdd - tp, 0.0), z, z + vdd)
        i5 = np.maximum(i5_of(tailp, vnm), 0.0)
        vnm = vgs6_of(i5)
    i_p = np.maximum(i_p_of(tailp), 0.0)
    i_tp = model.current(pt, vsg_b + z, vdd - tailp, 0.0)
    vgs6 = vnm                             # M7 mirrors M6

    def balance_n(tn):                     # increases with tailn
        return model.current(nt, vgs6, tn, 0.0) - 2.0 * model.current(npr, vcm - tn, vdn - tn, tn)

    tailn = _bisect(balance_n, z - 0.0, z + vdd)
    i_n = np.maximum(2.0 * model.current(npr, vcm - tailn, vdn - tailn, tailn), 0.0)
    gm_n = model.gm(npr, vcm - tailn, vdn - tailn, tailn)
    gm_p = model.gm(pp, tailp - vcm, tailp - vdp, vdd - tailp)
    return dict(tailp=tailp, tailn=tailn, i_p=i_p, i_n=i_n, i5=i5, i_tailp=i_tp,
                gm_n=np.asarray(gm_n, dtype=float), gm_p=np.asarray(gm_p, dtype=float))


def stage_curves(model, geo: dict, op: dict, mos: str, vdd: float, temp: float,
                 step: float = 0.025) -> StageCurves:
    """:func:`solve_stage` over Vcm = 0..VDD in ``step`` (V)."""
    n = round(vdd / step)
    vcm = np.round(np.arange(n + 1) * step, 9)
    s = solve_stage(model, geo, op, vdd, vcm)
    return StageCurves(mos, float(vdd), float(temp), vcm, s["gm_n"], s["gm_p"], s["i_n"],
                       s["i_p"], s["i5"], s["i_tailp"], s["tailp"], s["tailn"],
                       getattr(model, "name", type(model).__name__))


# ------------------------------------------------------------------ regions
def crossing(vcm, frac_curve, level: float) -> float:
    """First Vcm (V, linear between grid points) where ``frac_curve`` rises through ``level``."""
    f = np.asarray(frac_curve, dtype=float)
    idx = np.nonzero(f >= level)[0]
    if idx.size == 0:
        return float("nan")
    k = int(idx[0])
    if k == 0:
        return float(vcm[0])
    x0, x1, y0, y1 = vcm[k - 1], vcm[k], f[k - 1], f[k]
    return float(x0 + (level - y0) * (x1 - x0) / (y1 - y0)) if y1 != y0 else float(x1)


@dataclass
class Regions:
    """The paper's three regions (sec. 1.2) at one point: boundaries (V) where the N pair reaches
    ``lo``/``hi`` of its tail, and gm_tot (S) mean/min/max in each region."""
    b_lo: float
    b_hi: float
    gm: dict = field(default_factory=dict)     # region -> (mean, min, max) in S
    variation: float = float("nan")            # (max - min) / mean of gm_tot, fraction


REGION_NAMES = {1: "P pair alone", 3: "both pairs", 2: "N pair alone"}


def regions(c, lo: float = 0.1, hi: float = 0.9) -> Regions:
    """Region boundaries and gm_tot per region of a curve set (``vcm``, ``i_n``, ``gm_n``,
    ``gm_p`` attributes; StageCurves or the bench's GmResult)."""
    vcm = np.asarray(c.vcm, dtype=float)
    i_n = np.asarray(c.i_n, dtype=float)
    tail = i_n[-1]
    if not tail > 0:
        raise AnalysisError("N pair carries no current at Vcm = VDD")
    frac = i_n / tail
    b_lo, b_hi = crossing(vcm, frac, lo), crossing(vcm, frac, hi)
    g = np.asarray(c.gm_n, dtype=float) + np.asarray(c.gm_p, dtype=float)
    out = Regions(b_lo, b_hi)
    for r, mask in ((1, vcm < b_lo), (3, (vcm >= b_lo) & (vcm <= b_hi)), (2, vcm > b_hi)):
        if mask.any():
            out.gm[r] = (float(g[mask].mean()), float(g[mask].min()), float(g[mask].max()))
    out.variation = float((g.max() - g.min()) / g.mean())
    return out


# ------------------------------------------------------------------ proof
@dataclass
class Worst:
    """A worst case: ``value`` (fraction or V) and where (point label, Vcm in V)."""
    value: float = 0.0
    where: str = ""
    vcm: float = float("nan")

    def take(self, value, where, vcm=float("nan")):
        """Keep the larger error; a NaN error is the worst there is: the first one taken
        stays, whatever comes after it (the verdict never depends on the order)."""
        if math.isnan(self.value) and self.where:
            return
        if math.isnan(float(value)) or value > self.value or not self.where:
            self.value, self.where, self.vcm = float(value), where, float(vcm)


@dataclass
class Proof:
    """The analysis held against ngspice: worst relative gm errors (fractions) and worst
    boundary errors (V) over every point; ``ok`` when each is inside its tolerance and every
    point of the simulation had its analysis twin."""
    ok: bool
    gm_n: Worst
    gm_p: Worst
    gm_tot: Worst
    b_lo: Worst
    b_hi: Worst
    n_points: int
    tol_gm: float
    tol_b: float
    missing: list = field(default_factory=list)
    model: str = ""

    def lines(self) -> list[str]:
        f = lambda w: f"{100 * w.value:.1f} % at {w.where}, Vcm {w.vcm:.3f} V"
        b = lambda w: f"{1e3 * w.value:.0f} mV at {w.where}"
        return [f"gm_n  worst {f(self.gm_n)} (limit {100 * self.tol_gm:.0f} %)",
                f"gm_p  worst {f(self.gm_p)} (limit {100 * self.tol_gm:.0f} %)",
                f"gm_tot worst {f(self.gm_tot)} (limit {100 * self.tol_gm:.0f} %)",
                f"N pair 10 % boundary worst {b(self.b_lo)} (limit {1e3 * self.tol_b:.0f} mV)",
                f"N pair 90 % boundary worst {b(self.b_hi)} (limit {1e3 * self.tol_b:.0f} mV)"]


def curve_label(c) -> str:
    """``tt 3.3V 27C``: the PVT point of a curve set (StageCurves, or the bench's GmResult)."""
    mos = getattr(c, "mos", None) or getattr(c, "corner")
    return f"{mos} {float(c.vdd):.1f}V {float(c.temp):g}C"


def prove(model_curves: list, sim_curves: list, tol_gm: float, tol_b: float,
          pair_frac: float = 0.1, lo: float = 0.1, hi: float = 0.9) -> Proof:
    """Hold analysis curves against simulated ones, point by point (matched on corner,
    VDD, temperature; same Vcm grid).

    gm_n and gm_p must agree within ``tol_gm`` (fraction of the simulated value) at every
    Vcm where that pair carries more than ``pair_frac`` of its tail (simulated currents:
    the N pair's at Vcm = VDD, the P pair's at 0); gm_tot within ``tol_gm`` at every Vcm;
    each boundary (N pair at ``lo`` and ``hi`` of its tail) within ``tol_b`` (V).
    A simulated point with no analysis twin fails the proof.
    """
    by_key = {curve_label(c): c for c in model_curves}
    wn, wp, wt, wbl, wbh = Worst(), Worst(), Worst(), Worst(), Worst()
    missing = []
    for s in sim_curves:
        key = curve_label(s)
        m = by_key.get(key)
        if m is None:
            missing.append(key)
            continue
        vs, vm = np.asarray(s.vcm, dtype=float), np.asarray(m.vcm, dtype=float)
        if vs.shape != vm.shape or np.max(np.abs(vs - vm)) > 1e-6:
            raise AnalysisError(f"{key}: analysis and simulation Vcm grids differ")
        sn, sp = np.asarray(s.gm_n, dtype=float), np.asarray(s.gm_p, dtype=float)
        mn, mp = np.asarray(m.gm_n, dtype=float), np.asarray(m.gm_p, dtype=float)
        i_n, i_p = np.asarray(s.i_n, dtype=float), np.asarray(s.i_p, dtype=float)
        on_n = i_n > pair_frac * i_n[-1]
        on_p = i_p > pair_frac * i_p[0]
        for on, a, b, w in ((on_n, mn, sn, wn), (on_p, mp, sp, wp)):
            if on.any():
                e = np.abs(a[on] - b[on]) / np.abs(b[on])
                k = int(np.argmax(e))
                w.take(e[k], key, vs[on][k])
        st, mt = sn + sp, mn + mp
        e = np.abs(mt - st) / np.abs(st)
        k = int(np.argmax(e))
        wt.take(e[k], key, vs[k])
        rs, rm = regions(s, lo, hi), regions(m, lo, hi)
        for a, b, w in ((rm.b_lo, rs.b_lo, wbl), (rm.b_hi, rs.b_hi, wbh)):
            d = abs(a - b) if np.isfinite(a) and np.isfinite(b) else float("inf")
            w.take(d, key, b)
    ok = (not missing and bool(sim_curves) and wn.value <= tol_gm and wp.value <= tol_gm
          and wt.value <= tol_gm and wbl.value <= tol_b and wbh.value <= tol_b)
    name = getattr(model_curves[0], "model", "") if model_curves else ""
    return Proof(ok, wn, wp, wt, wbl, wbh, len(sim_curves), tol_gm, tol_b, missing, name)


# ------------------------------------------------------------------ the whole analysis
def fits_for(kit: Kit, geo: dict, mos: str, temp: float, root=None) -> dict:
    """EKV fits of every (kind, L) the stage uses, at one corner and temperature."""
    from . import charz
    out = {}
    tables = {}
    for dev in geo.values():
        key = (dev.kind, round(dev.l, 6), dev.region)
        if key in out:
            continue
        if dev.kind not in tables:
            tables[dev.kind] = charz.load_table(charz.table_path(kit, dev.kind, mos, temp, root=root))
        out[key] = fit_ekv(tables[dev.kind], dev.l, ut(temp), dev.kind, mos, temp, dev.region)
    return out


def model_for(kit: Kit, geo: dict, mos: str, temp: float, root=None) -> EkvGmId:
    """The analysis' device model of one corner and temperature (C): :class:`EkvGmId`,
    EKV currents fitted to the kit's tables and g_m/I_D read from them."""
    from . import charz
    fits = fits_for(kit, geo, mos, temp, root=root)
    tabs = {k: charz.load_table(charz.table_path(kit, k, mos, temp, root=root))
            for k in ("nmos", "pmos")}
    return EkvGmId(fits, ut(temp), {k: GmIdTable(t) for k, t in tabs.items()})


def gm_regions(kit: Kit, points: list[dict], design: Design | None = None,
               step: float = 0.025, operating: dict | None = None, root=None) -> list[StageCurves]:
    """The analysis at every PVT point (dicts with mos, vdd V, temp C): one StageCurves
    each, Vcm from 0 to VDD in ``step`` (V)."""
    from .gm import operating as op_of
    design = design or load_design(kit, "input_stage")
    geo = stage_geometry(design)
    op = op_of(kit, design, operating)
    models: dict = {}
    out = []
    for p in points:
        key = (p["mos"], float(p["temp"]))
        if key not in models:
            models[key] = model_for(kit, geo, p["mos"], float(p["temp"]), root=root)
        out.append(stage_curves(models[key], geo, op, p["mos"], float(p["vdd"]),
                                float(p["temp"]), step))
    return out


CSV_COLUMNS = ("mos", "vdd", "temp", "vcm", "gm_n_uS", "gm_p_uS", "gm_tot_uS")
SPLIT_COLUMNS = ("mos", "vdd", "temp", "vcm", "i_n_uA", "i_p_uA", "i_m5_uA", "i_m8_uA",
                 "tailp_V", "tailn_V")


def write_csv(curves: list[StageCurves], path: Path) -> Path:
    """``gm_regions.csv`` (columns :data:`CSV_COLUMNS`) and, beside it, ``gm_split.csv``
    (the current split between M5 and the P pair, :data:`SPLIT_COLUMNS`)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    u = lambda a, k: f"{1e6 * a[k]:.4f}"
    tables = ((path, CSV_COLUMNS, lambda c, k: [u(c.gm_n, k), u(c.gm_p, k), u(c.gm_tot, k)]),
              (path.with_name("gm_split.csv"), SPLIT_COLUMNS,
               lambda c, k: [u(c.i_n, k), u(c.i_p, k), u(c.i5, k), u(c.i_tailp, k),
                             f"{c.tailp[k]:.4f}", f"{c.tailn[k]:.4f}"]))
    for out, columns, values in tables:
        with open(out, "w", newline="") as fh:
            w = csv.writer(fh)
            w.writerow(columns)
            for c in curves:
                for k, v in enumerate(c.vcm):
                    w.writerow([c.mos, f"{c.vdd:g}", f"{c.temp:g}", f"{v:.3f}"] + values(c, k))
    return path


def format_regions(curves: list[StageCurves]) -> str:
    """One line per point: boundaries and gm_tot (uS, mean [min..max]) of each region."""
    hdr = (f"{'point':18} {'N 10%':>7} {'N 90%':>7}  {'region 1 (P alone)':>22} "
           f"{'region 3 (both)':>22} {'region 2 (N alone)':>22} {'var %':>6}")
    lines = [hdr, "-" * len(hdr)]
    for c in curves:
        r = regions(c)
        cell = lambda k: ("-" if k not in r.gm else
                          f"{1e6 * r.gm[k][0]:.1f} [{1e6 * r.gm[k][1]:.1f}..{1e6 * r.gm[k][2]:.1f}]")
        lines.append(f"{c.label:18} {r.b_lo:7.3f} {r.b_hi:7.3f}  {cell(1):>22} {cell(3):>22} "
                     f"{cell(2):>22} {100 * r.variation:6.2f}")
    return "\n".join(lines)
