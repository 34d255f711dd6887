"""The whole fully differential amplifier sized on paper, as code ("Constant transconductance
rail-to-rail FDA design with continuous time common-mode feedback", below the constant-gm
FDA paper, sec. 1.4, Fig. 4).

Topology (net names as in ``designs/fda.yaml``):

* **Input stage** (``designs/input_stage.yaml``, signed off; its devices, sizes and nets are
  reused unchanged, its inner net ``nm`` brought out as a pin): N pair M1/M2 (drains
  dn1/dn2), P pair M3/M4 (drains dp1/dp2), the steering device M5 (gate vb5), mirror M6/M7
  (N tail, M6's diode gate nm), P tail M8 and its diode MB8, which takes the one reference
  current at pin ``ibias``.
* **Folded cascode**: PMOS fold sources M9/M10 (vdd -> dn1/dn2), fixed by the bias vbp
  (diode MBP, its drain held at dn's level by the cascode MBPC), and PMOS cascodes M11/M12
  (dn -> xp/xn); NMOS fold sinks M15/M16 (dp1/dp2 -> vss) set by the one CMFB node cmn,
  and NMOS cascodes M13/M14 (xp/xn -> dp). The folding nodes sit near ``fold_n``/``fold_p``
  (0.4 V) from the rails. inp up pulls xp down through both pairs; xp drives outp.
* **Feed-forward of M5's steered current I5**: MFF (gate nm, a copy of M6) pulls a share
  of I5 from the diode MFD; MFF1/MFF2 give back to dn1/dn2 the N-pair current (0.45 I5),
  MFF3/MFF4 put into dp1/dp2 the P-pair current M5 took (0.5 I5): the folds see a constant
  CM current over the input CM, and each cascode carries the top fold's current.
* **Class-A output per side**: NMOS driver M17/M18 (gate xp/xn) and PMOS load M19/M20
  mirrored from MB8.
* **Miller compensation** per side: Rc (rppd, RC1/RC2) from xp to the middle node czp, Cc
  (cap_cmim, CC1/CC2, top plate at czp) from czp to outp.
* **CMFB, one loop**: max/min source followers sense the outputs -- NMOS MFN1/MFN2 (gates
  outp/outn) on one source mn (follows the higher output), PMOS MFP1/MFP2 (body at source)
  on one source mp (follows the lower); reference followers MFN3/MFP3 of vocm (twice the
  width) make snc/spc. Weighted rppd averagers RAN1/RAP1 (mn, mp -> cm) and RAN2/RAP2
  (snc, spc -> cmr), 20:24 segments (weights gP/(gN + gP) cancel the |Vd| term of max +
  min), bypassed by CAN1/CAP1. One error amplifier: a PMOS pair MCP1/MCP2 and an NMOS pair
  MCN1/MCN2 (loads MDP1/MDP2, mirror MMP), both cm vs cmr, sum their sense-side currents
  in the one diode MDN1 (cascode MDNC) at cmn, the master of M15/M16. Beside it a slow
  high-gain path: PMOS pair MSA1/MSA2 (cm vs cmr, tail MSAT), NMOS mirror load MSL1/MSL2,
  integrating on CINT at cint, trims the bottom fold through MT1/MT2; it holds cm = cmr at
  DC. Output CM up -> cm up -> less current in cmn and cint -> less bottom sink -> xp/xn
  up -> outputs down: negative feedback.
* **Bias network** from the one reference current: PMOS mirrors of MB8 (the ``ibias``
  line) feed the NMOS diode MNB (line vbn, the NMOS current sources), the diode MB5 (vb5,
  the M5 gate made on chip), the diode MBCN (vcn, NMOS cascode gate); MNB4 sinks the
  current of the PMOS diode MBCP (vcp, PMOS cascode gate), MNB5 that of the vbp diode MBP.
  No ideal element in the cell.

Sizing (:func:`size`), from the limits of ``specs/fda.yaml`` and the device tables of
:mod:`lithe_tiler.charz` (``charz.lookup(kit, kind, corner, temp)``: pygmid look-ups; L only
on the tabulated grid), by the gm/Id method and the formulas a designer writes:

* gm_tot of the input stage at Vcm = VDD/2 from the current split between the P pair and
  M5 (a current balance at node tailp, by bisection) at every PVT point;
* Cc = min over the points of gm_tot / (2 pi UGBW_target k_cap), k_cap the CAP corner's scale;
* DC gain = gm_tot R1 gm_out R2, R1 = R_up || R_dn with cascode output resistances
  R = r_o,c + R_s (1 + (g_m,c + g_mb,c) r_o,c), R2 = 1/(g_ds,out + g_ds,load); a ladder of
  lengths (cascode, fold source, output NMOS) is climbed until the worst point meets it;
* non-dominant pole p2 = g_m,out Cc / (C1 CL' + Cc (C1 + CL')), zero z = 1/(Cc (Rc - 1/g_m,out)),
  Rc as drawn (``rc_segment``; the length that puts z on p2 at tt 3.3 V 27 C is logged),
  p3 = 1/(Rc C1), fold-node poles (g_m + g_mb)/C_fold; for the CM loop also the follower
  poles, the averager's zero/pole pair, the pole at cmn, the NMOS pair's mirror pole, and
  on the slow path the load mirror's pole and the integrator; the unity-gain frequency and the phase margin from the whole pole/zero set
  (:func:`loop_response`); the output current is the smallest that meets both loops'
  phase margin at every point, and at least ``out_fingers_min``;
* CMFB loop gain at DC = a_cm (G_fast + G_slow) R1 gm_out R2: the sense gain a_cm of the
  followers into the weighted averager, the fast path's transconductance into the bottom
  fold through cmn and the slow path's through the integrating node cint and the trims
  (:data:`FORMULAS`); the four CM rows (balanced unit, input CM, swing and the CM's move
  over it) by :func:`cm_rows`;
* slew (differential) = min(2 min(I_pair/2, I_casc)/Cc, 2 I_out/(CL + Cc));
* noise (input-referred, differential, white) = sqrt(2 sum 4kT n gamma g_m / gm_tot^2) over
  the pair and fold-source devices (gamma from 1/2 in weak to 2/3 in strong inversion);
  flicker noise is not in the tables' agreed keys and is not predicted;
* output swing at 3.0 V = 4 min(VDD - VDSAT_load - Vocm, Vocm - VDSAT_driver);
* supply current = the sum of the branch currents drawn from vdd.

Every device then gets its operating point at all 30 PVT points (5 MOS corners x {3.0,
3.3 V} x {-40, 27, 125 C}; each MOS corner with its RES and CAP corner), its VDS - VDSAT
margin, and each row its predicted figure at tt 3.3 V 27 C and at its worst point.

Units: lengths um, currents A, voltages V, capacitance F, resistance Ohm, frequency Hz,
temperature C; figures in the spec rows' units (dB, MHz, deg, uA, V/us, nV/rtHz, Vpp).
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import jinja2
import numpy as np
import yaml

from . import sim
from .design import DESIGNS, load_design
from .kit import Kit

ROOT = Path(__file__).resolve().parent.parent
REPORTS = ROOT / "reports"
BUILD = ROOT / "build" / "sizing"
TEMPLATES = Path(__file__).resolve().parent / "templates"
K_B = 1.380649e-23            # J/K

# ------------------------------------------------------------------ fixed by the requirement
CELL = "fda"
PINS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vocm", "ibias")
LOAD_F = 5e-12                # F per side: every row says "5 pF per side"
NOISE_HZ = 1e5                # Hz: the noise row is "at 100 kHz"
SWING_VDD = 3.0               # V: output swing is judged at the low supply
NOMINAL = {"mos": "tt", "vdd": 3.3, "temp": 27.0}
BINDING_ROWS = ("dc_gain", "ugbw", "phase_margin", "gm_variation", "supply_current",
                "cmfb_gain")
GM_REGION_NOTE = "from the region analysis"


class SizingError(ValueError):
    """The sizing cannot meet a row, or its inputs are malformed. One clear message."""


# ------------------------------------------------------------------ design choices
@dataclass(frozen=True)
class Choices:
    """The designer's choices the formulas leave open; each is printed with its reason.

    The margins the predictions are held against (:data:`MARGINS`, keyword-only, no
    default) are the specification's ``benches.sizing`` (:meth:`of`); the rest are design
    parameters.
    Margins are in the rows' units; voltages V; ratios plain."""
    ugbw_margin: float = field(kw_only=True)      # Cc for this x the UGBW limit, worst point
    pm_margin: float = field(kw_only=True)        # deg over the limit, both loops, every point
    gain_margin: float = field(kw_only=True)      # dB over the DC gain limit at its worst point
    cmfb_margin: float = field(kw_only=True)      # dB over the CMFB gain limit, worst point
    supply_use: float = field(kw_only=True)       # share of the supply limit the branch sum uses
    sat_margin: float = field(kw_only=True)       # V: VDS - VDSAT, NMOS cascodes, every point
    fold_sat_margin: float = field(kw_only=True)  # V: fold VDSAT <= V_fold - this, every point
    fold_ratio: float = 2.0         # top fold-source current / largest pair-device current
    fold_leaves: int = 4            # leaves of one top fold source: the fold leaf's current
    nfold_w_ratio: float = 0.9      # bottom fold leaf width / the CMFB diode's leaf width
    vbp_fingers: int = 4            # the vbp diode's current, in unit fingers of the vbn line
    ff_m6_share: float = 0.5        # MFF / M6 width: the feed-forward copies this share of I5
    ff_diode_units: int = 10        # MFD leaves (MB8 leaf): MFF1..4 are whole numbers of them
    follower_n: tuple = (8.0, 2.0, 2)   # (w um, l um, leaves) of each NMOS output follower
    follower_p: tuple = (8.0, 2.0, 4)   # (w um, l um, leaves) of each PMOS output follower
    follower_fingers: int = 4       # each follower source's (and its reference's) unit fingers
    avg_res: tuple = (0.5, 60.0)    # um: (w, l) of one rppd segment of the CM averagers
    avg_units: tuple = (20, 24)     # segments: (N side RAN, P side RAP) of each averager
    avg_cap: float = 18.0           # um: side of the P-side bypass plate (CAP1)
    cm_pair_w: tuple = (4.0, 1.0)   # um: (PMOS, NMOS) leaf width of the CM error pairs
    cm_pair_units: int = 2          # leaves per CM error-pair device
    cm_tail_fingers: int = 8        # each CM error-pair tail, unit fingers
    slow_pair: tuple = (10.0, 2.0, 4)   # (w, l, leaves) of the slow path's PMOS pair
    slow_tail_fingers: int = 1      # its tail, unit fingers
    slow_load: tuple = (1.0, 8.0, 2)    # (w, l, leaves) of its NMOS mirror load
    cint_plates: tuple = (30.0, 4)  # (side um, plates) of the integrating cap_cmim CINT
    trim: tuple = (0.75, 8.0, 1)    # (w, l, leaves) of the fold trims MT1/MT2
    bias_fingers: int = 2           # each bias branch, in unit fingers
    gmid_nsrc: float = 10.0         # 1/V: NMOS current-source leaf on the vbn line
    gmid_casc: float = 15.0         # 1/V: cascodes (low VDSAT for the x-node range)
    gmid_fold: tuple = (7.0, 8.0, 9.0, 10.0, 12.0, 14.0)    # tried from the lowest (noise)
    gmid_out: tuple = (16.0, 14.0, 12.0, 10.0, 9.0, 8.0, 7.0, 6.0)  # tried from the highest
    l_mirror: float = 4.0           # um: current sources and bias diodes (as MB8/M8)
    l_cm: float = 2.0               # um: CM error-pair inputs
    #: (L cascode, L fold source, L output NMOS) in um, climbed until the DC gain is met
    gain_ladder: tuple = ((1.0, 2.0, 1.0), (1.0, 4.0, 1.0), (2.0, 4.0, 2.0), (2.0, 8.0, 2.0))
    w_rc: float = 1.0               # um: rppd width (twice the minimum: width tolerance)
    rc_seg_max: float = 20.0        # um: longest rppd segment
    rc_segment: tuple = (15.93, 2)  # (um, segments): Rc as drawn and signed off
    cc_units: int = 4               # cap_cmim plates per Cc (a 2 x 4 common centroid)
    p2_over_ugf: float = field(kw_only=True)      # p2 >= this x 2 pi UGF at every point
    max_out_fingers: int = 160      # unit fingers of the output load: search limit
    out_fingers_min: int = 40       # unit fingers: the output load's least count
    density_factor: float = 4.0     # layout area / drawn MOS and rppd area (rings, dummies, routing)
    mim_factor: float = 1.3         # layout area / MIM plate area (plate spacing, top-plate vias)

    #: the fields the specification gives (``benches.sizing``, same names)
    MARGINS = ("ugbw_margin", "pm_margin", "gain_margin", "cmfb_margin", "supply_use",
               "sat_margin", "fold_sat_margin", "p2_over_ugf")

    @classmethod
    def of(cls, spec, **changes) -> "Choices":
        """The choices with the specification's margins (``benches.sizing``) and the
        design parameters' own values; ``changes`` replace some (what-if)."""
        cfg = spec.bench("sizing")
        return cls(**dict({k: float(cfg[k]) for k in cls.MARGINS}, **changes))


REASONS = {
    "ugbw_margin": "the pole/zero set and the cap corner take part of gm/(2 pi Cc)",
    "pm_margin": "rounding of Rc and Cc, and parasitics the tables do not hold",
    "gain_margin": "junction and wiring conductances the tables do not hold",
    "fold_ratio": "the top fold source carries twice the largest pair-device current: the cascodes never starve when the input steers a whole tail",
    "fold_leaves": "the top fold source in four leaves: every fold-kind device (M15/M16, MDN1/MDN2, MDP1/MDP2/MMP, MBP) is a whole number of leaves at one current density",
    "nfold_w_ratio": "M15/M16 leaves 0.9 x the diode's: the fast path alone sinks less than the bottom fold needs, so the trims MT1/MT2 carry a positive share (about 1.5 uA a side at tt) at every point",
    "vbp_fingers": "5 uA into the vbp diode MBP (half of M9's leaves): the top fold mirrored 1:2",
    "ff_m6_share": "MFF copies M6 at half width: I5/2 through the diode MFD at most 5 uA",
    "ff_diode_units": "MFD in ten MB8 leaves: MFF1/MFF2 give back the N-pair current (M7/M6 = 9/10: nine leaves), MFF3/MFF4 the P-pair current M5 took (ten leaves)",
    "follower_n": "NMOS output followers 8/2 um x 2 leaves (reference twice): L = 2 um keeps their VGS mismatch small; gain ~0.8 (body at vss)",
    "follower_p": "PMOS output followers 8/2 um x 4 leaves (reference twice), body at source: gain ~0.96",
    "follower_fingers": "5 uA on each follower source (both output followers share one): the max/min node keeps its gm",
    "avg_res": "rppd 0.5 x 60 um segments: about a megohm per averager, far above the followers' 1/gm",
    "avg_units": "weights gP/(gN + gP) = 24/44 on the N follower node cancel the |Vd| term of max + min (0.541..0.548 over pvt30)",
    "avg_cap": "bypass plates (N side in the resistors' weight ratio): the averager is capacitive above its RC corner, the CM loop sees no extra pole",
    "cm_pair_w": "PMOS 4 um and NMOS 1 um leaves at L = 2 um: the two pairs give the one diode cmn about equal gm",
    "cm_pair_units": "two leaves per pair device: each pair tiles common-centroid",
    "cm_tail_fingers": "10 uA per tail: at balance MDN1 carries half of each, the top fold's current",
    "slow_pair": "wide PMOS pair: its offset is the loop's DC offset, so area buys matching",
    "slow_tail_fingers": "1.25 uA: a low gm and a high output resistance at cint make the integrator slow",
    "slow_load": "long NMOS load (L = 8 um, the longest the tables hold): low gm/Id, its mismatch counts little",
    "cint_plates": "4 x 30 x 30 um cap_cmim: the slow path crosses the fast one far below the CM loop's crossover",
    "trim": "one long narrow leaf per side (0.75/8 um): the slow path trims the bottom fold by a few uA",
    "rc_segment": "Rc as signed off in simulation (2 x 15.93 um, 8.3 kOhm at tt); the zero-on-p2 formula's length is logged beside it: the zero need only sit near p2, and the phase margin is predicted with the drawn Rc at every point",
    "out_fingers_min": "50 uA per output as signed off in simulation: the search's least count (logged) meets the phase margin with this CMFB; the rest keeps p2 high at the slow corners and drives the SAR's sampling capacitor",
    "gmid_fold": "lowest gm/Id (least noise) whose VDSAT fits the 0.4 V fold headroom",
    "gmid_out": "highest gm/Id that keeps the NMOS cascode saturated over x = VGS_out",
    "l_mirror": "the input stage's tails and MB8 use L = 4 um: one mirror unit everywhere",
    "gain_ladder": "DC gain is set by the NMOS fold side and the output NMOS",
    "p2_over_ugf": "the zero cancels p2 only near tt 27 C; elsewhere p2 alone may cost at most 45 deg",
    "sat_margin": "near its knee the tables' VDS grid is coarse and the cascode's gds uncertain",
}


# ------------------------------------------------------------------ device tables
class Mos:
    """One device kind's table at one MOS corner and temperature (pygmid ``Lookup``).

    All voltages are magnitudes; W in um, currents A. L must be on the table's grid."""

    def __init__(self, lk, kind: str, corner: str, temp: float):
        self.lk, self.kind, self.corner, self.temp = lk, kind, corner, float(temp)
        self.L = np.asarray(lk["L"], dtype=float)
        self.W = float(np.asarray(lk["W"]))
        self.VGS = np.asarray(lk["VGS"], dtype=float)
        self.VDS = np.asarray(lk["VDS"], dtype=float)
        self.VSB = np.asarray(lk["VSB"], dtype=float)
        self.clipped: list = []
        self._curves: dict = {}
        self._vds_lo = float(self.VDS[1] if self.VDS[0] == 0 else self.VDS[0])
        self._vds_hi = float(self.VDS[-1])
        self._vsb_lo, self._vsb_hi = float(self.VSB[0]), float(self.VSB[-1])
        self._brk: dict = {}
        self._at: dict = {}
        self._l_ok: dict = {}

    def check_l(self, l: float) -> float:
        """``l`` (um) as it stands in the table; an L off the grid stops here."""
        if l in self._l_ok:
            return self._l_ok[l]
        i = np.flatnonzero(np.isclose(self.L, l, atol=1e-6))
        if i.size == 0:
            raise SizingError(f"{self.kind} L = {l} um is not characterised "
                              f"(table L: {', '.join(f'{x:g}' for x in self.L)})")
        self._l_ok[l] = float(self.L[i[0]])
        return self._l_ok[l]

    def _bias(self, vds: float, vsb: float) -> tuple:
        vds_c = min(max(vds, self._vds_lo), self._vds_hi)
        vsb_c = min(max(vsb, self._vsb_lo), self._vsb_hi)
        if abs(vsb_c - vsb) > 0.05 or vds < -0.05:
            self.clipped.append((vds, vsb))
        return vds_c, vsb_c

    def id_w_curve(self, l: float, vds: float, vsb: float) -> tuple:
        """(ln(ID/W), VGS) over the table's VGS grid where ID/W rises strictly (leakage
        floors at low VGS are flat); cached per bias, to 0.1 mV."""
        vds, vsb = self._bias(vds, vsb)
        key = (round(l, 6), round(vds, 4), round(vsb, 4))
        got = self._curves.get(key)
        if got is None:
            cur = np.atleast_1d(self.lk.look_up("ID_W", VGS=self.VGS, VDS=key[1], VSB=key[2],
                                                L=self.check_l(l)))
            lc = np.log(np.maximum(cur, 1e-30))
            keep = (cur > 0) & np.concatenate(([True], np.diff(lc) > 0))
            got = self._curves[key] = (lc[keep], self.VGS[keep])
        return got

    def vsb_brackets(self, vsb: float) -> list:
        """``[(grid VSB, weight)]``: the one or two tabulated VSB values around ``vsb``.

        The body effect moves a weak-inversion current by a factor of ten or more between
        grid points 0.5 V apart, so nothing exponential is interpolated across VSB: the
        look-ups run at the grid values and the smooth results (VGS, gm/Id, ...) are
        interpolated, at constant current."""
        v = round(min(max(vsb, self._vsb_lo), self._vsb_hi), 9)
        got = self._brk.get(v)
        if got is not None:
            return got
        j = int(np.searchsorted(self.VSB, v))
        if j < len(self.VSB) and abs(self.VSB[j] - v) < 1e-9:
            got = [(float(self.VSB[j]), 1.0)]
        else:
            lo, hi = float(self.VSB[j - 1]), float(self.VSB[j])
            f = (v - lo) / (hi - lo)
            got = [(lo, 1.0 - f), (hi, f)]
        self._brk[v] = got
        return got

    def _vgs_grid(self, l: float, id_w: float, vds: float, vsb: float) -> float:
        """VGS at a tabulated VSB: ln(ID/W) interpolated over the VGS grid (the current is
        exponential in weak inversion; 25 mV steps double it)."""
        x, y = self.id_w_curve(l, vds, vsb)
        if math.log(id_w) > x[-1]:
            raise SizingError(f"{self.kind} L={l}: {id_w:.3g} A/um needs VGS above the table")
        return float(np.interp(math.log(id_w), x, y))

    def vgs_at(self, l: float, id_w: float, vds: float, vsb: float) -> float:
        """VGS (V) that gives ``id_w`` (A/um) at VDS, VSB (see :meth:`vsb_brackets`)."""
        if not id_w > 0:
            raise SizingError(f"{self.kind}: current density {id_w} A/um must be > 0")
        return sum(wt * self._vgs_grid(l, id_w, vds, vb) for vb, wt in self.vsb_brackets(vsb))

    def at(self, out: str, l: float, vgs: float, vds: float, vsb: float) -> float:
        """One tabulated quantity (per the table's W for extensive ones) at a bias
        (pygmid ``look_up``; remembered per bias to 1 uV, the search repeats biases)."""
        vds, vsb = self._bias(vds, vsb)
        key = (out, round(l, 6), round(vgs, 6), round(vds, 6), round(vsb, 6))
        v = self._at.get(key)
        if v is None:
            v = self._at[key] = float(self.lk.look_up(out, VGS=key[2], VDS=key[3], VSB=key[4],
                                                      L=self.check_l(l)))
        return v

    def id_w_at_gmid(self, l: float, gm_id: float, vds: float, vsb: float = 0.0) -> float:
        """ID/W (A/um) at a gm/Id (1/V), strong-inversion side: pygmid mode 3, at the
        tabulated VSB around ``vsb``, interpolated between them."""
        vds, vsb = self._bias(vds, vsb)
        v = 0.0
        for vb, wt in self.vsb_brackets(vsb):
            v += wt * float(np.atleast_1d(self.lk.look_up("ID_W", GM_ID=gm_id,
                                                          L=self.check_l(l), VDS=vds,
                                                          VSB=vb))[0])
        if not v > 0:
            raise SizingError(f"{self.kind} L={l}: gm/Id {gm_id} /V is out of the table")
        return v

    def op(self, name: str, l: float, w: float, i: float, vds: float, vsb: float,
           vgs: float | None = None) -> "Op":
        """Operating point of a device of total width ``w`` (um) at current ``i`` (A).

        Without ``vgs`` the gate voltage is the one that carries ``i``; with it (a mirror
        output at its master's VGS) the ratios are read at that VGS and scaled by ``i``.
        Small-signal values come as ratios to the current (GM_ID, GMB_ID, GDS_ID) and the
        capacitances per width (CGG_W ...), each at the tabulated VSB around ``vsb`` and
        interpolated between them (:meth:`vsb_brackets`)."""
        acc: dict = {}
        vg_tot = 0.0
        for vb, wt in self.vsb_brackets(vsb):
            vg = self._vgs_grid(l, i / w, vds, vb) if vgs is None else vgs
            vg_tot += wt * vg
            for k in ("GM_ID", "GMB_ID", "GDS_ID", "VDSAT", "VT", "CGG_W", "CGS_W",
                      "CGD_W", "CDD_W", "ID_W"):
                acc[k] = acc.get(k, 0.0) + wt * self.at(k, l, vg, vds, vb)
        return Op(name=name, kind=self.kind, l=l, w=w, i=i, vgs=vg_tot, vds=vds, vsb=vsb,
                  gm=acc["GM_ID"] * i, gmb=acc["GMB_ID"] * i, gds=acc["GDS_ID"] * i,
                  vdsat=acc["VDSAT"], vt=acc["VT"], cgg=acc["CGG_W"] * w,
                  cgs=acc["CGS_W"] * w, cgd=acc["CGD_W"] * w, cdd=acc["CDD_W"] * w,
                  id_table=acc["ID_W"] * w, temp=self.temp)

    def diode(self, name: str, l: float, w: float, i: float, vsb: float = 0.0) -> "Op":
        """A diode-connected device (VDS = VGS), by three fixed-point steps."""
        v = 0.8
        for _ in range(4):
            v = self.vgs_at(l, i / w, v, vsb)
        return self.op(name, l, w, i, v, vsb, vgs=v)


@dataclass
class Op:
    """A device's operating point. Voltages V (magnitudes), currents A, S, F, um."""
    name: str
    kind: str
    l: float
    w: float
    i: float
    vgs: float
    vds: float
    vsb: float
    gm: float
    gmb: float
    gds: float
    vdsat: float
    vt: float
    cgg: float
    cgs: float
    cgd: float
    cdd: float
    id_table: float
    temp: float

    @property
    def margin(self) -> float:
        """VDS - VDSAT (V): positive in saturation."""
        return self.vds - self.vdsat

    @property
    def n(self) -> float:
        """Slope factor 1 + gmb/gm."""
        return 1.0 + self.gmb / self.gm

    @property
    def gm_id(self) -> float:
        return self.gm / self.i

    def gamma(self) -> float:
        """Excess-noise factor of S_id = 4kT n gamma g_m: 1/2 in weak inversion, 2/3 in
        strong, by x = g_m n U_T / I_D (1 in weak inversion, towards 0 in strong)."""
        from .analysis import ut
        x = min(1.0, max(0.0, self.gm * self.n * ut(self.temp) / self.i))
        return 0.5 * x + (2.0 / 3.0) * (1.0 - x)


class Tables:
    """The device tables of every (kind, corner, temperature) the sizing visits.

    ``lookup`` is ``charz.lookup``'s signature: ``(kit, kind, corner, temp) -> Lookup``."""

    def __init__(self, kit: Kit, lookup=None):
        if lookup is None:
            from . import charz
            lookup = charz.lookup
        self.kit, self._lookup, self._cache = kit, lookup, {}
        self._models: dict = {}
        self.splits: dict = {}          # input_split results, by plan, point and bias

    def get(self, kind: str, corner: str, temp: float) -> Mos:
        key = (kind, corner, float(temp))
        if key not in self._cache:
            self._cache[key] = Mos(self._lookup(self.kit, kind, corner, float(temp)),
                                   kind, corner, temp)
        return self._cache[key]

    def lengths(self, kind: str) -> np.ndarray:
        return self.get(kind, NOMINAL["mos"], NOMINAL["temp"]).L

    def stage_model(self, geo: dict, corner: str, temp: float):
        """The region analysis's device model of the input stage ``geo`` at one corner and
        temperature (:func:`lithe_tiler.analysis.model_for`), made once."""
        from . import analysis as A
        key = (tuple(sorted((r, g.kind, g.w, g.l) for r, g in geo.items())), corner, float(temp))
        if key not in self._models:
            self._models[key] = A.model_for(self.kit, geo, corner, float(temp))
        return self._models[key]


# ------------------------------------------------------------------ passives (from the kit)
@dataclass(frozen=True)
class Passives:
    """rppd and cap_cmim at one (RES corner, CAP corner, temperature), from the kit's
    models by the ``passives`` bench: R(w_rc, l) = r_per_um l + r_ends (Ohm, l in um);
    C(w, l) = c_area w l + c_perim 2 (w + l) (F, um)."""
    r_per_um: float
    r_ends: float
    c_area: float
    c_perim: float

    def r(self, l: float) -> float:
        return self.r_per_um * l + self.r_ends

    def c(self, w: float, l: float) -> float:
        return self.c_area * w * l + self.c_perim * 2 * (w + l)


_R_LENGTHS = (5.0, 20.0)          # um, the two rppd lengths the bench measures
_C_SIZES = ((2.0, 2.0), (20.0, 20.0))


def passives(kit: Kit, w_rc: float, temps, pairs: set, run_root: Path | None = None,
             workers: int = 2) -> dict:
    """``{(res corner, cap corner, temp): Passives}`` from one ngspice run per corner pair
    (benches/passives.sp.j2)."""
    run_root = Path(run_root or BUILD / "passives")
    runs, keys = [], []
    temps = [float(t) for t in temps]
    for res, cap in sorted(pairs):
        rc, cc = kit.res_corners[res], kit.cap_corners[cap]
        deck = sim.render_bench("passives", res_lib=str(kit.models_dir / rc.lib),
                                res_section=rc.section, cap_lib=str(kit.models_dir / cc.lib),
                                cap_section=cc.section,
                                resistors=[{"w": w_rc, "l": l} for l in _R_LENGTHS],
                                caps=[{"w": w, "l": l} for w, l in _C_SIZES], temps=temps)
        outs = tuple(f"passives_{x}{k}.dat" for k in range(len(temps)) for x in "rc")
        runs.append(sim.Run(f"passives_{res}_{cap}", run_root / f"{res}_{cap}", deck, outs))
        keys.append((res, cap))
    sim.run_many(kit, runs, workers)
    out = {}
    for (res, cap), run in zip(keys, runs):
        for k, t in enumerate(temps):
            r = [float(x) for x in (run.run_dir / f"passives_r{k}.dat").read_text().split()]
            c = [float(x) for x in (run.run_dir / f"passives_c{k}.dat").read_text().split()]
            if len(r) != len(_R_LENGTHS) or len(c) != len(_C_SIZES):
                raise sim.SimError(f"{run.run_dir}: passives bench wrote {r} {c}")
            a = (r[1] - r[0]) / (_R_LENGTHS[1] - _R_LENGTHS[0])
            b = r[0] - a * _R_LENGTHS[0]
            (w0, l0), (w1, l1) = _C_SIZES
            m = np.array([[w0 * l0, 2 * (w0 + l0)], [w1 * l1, 2 * (w1 + l1)]])
            ca, cp = np.linalg.solve(m, np.array(c))
            if not (a > 0 and ca > 0):
                raise sim.SimError(f"{run.run_dir}: non-physical passive values {r} {c}")
            out[(res, cap, t)] = Passives(a, b, float(ca), float(cp))
    return out


# ------------------------------------------------------------------ targets and points
def targets_from_spec(spec, overrides: dict | None = None) -> dict:
    """Limit in force per row id (row units); ``overrides`` replace some (what-if)."""
    t = {rid: r.limit for rid, r in spec.rows.items()}
    for k, v in (overrides or {}).items():
        if k not in t:
            raise SizingError(f"no row {k!r} in the spec")
        t[k] = float(v)
    return t


def pvt_points(spec) -> list[dict]:
    """The binding rows' points (``pvt30``), each with its RES and CAP corner as the spec
    pairs them (``corner_sets.pvt30.pairs``)."""
    if spec.corner_sets.get("pvt30") is None:
        raise SizingError("the spec has no corner set pvt30")
    out = spec.points("pvt30")
    bad = [label(p) for p in out if "res" not in p or "cap" not in p]
    if bad:
        raise SizingError(f"the spec pairs no RES/CAP corner with {bad[0]} "
                          f"(corner_sets.pvt30.pairs)")
    return out


def label(p: dict) -> str:
    return f"{p['mos']} {float(p['vdd']):.1f}V {float(p['temp']):g}C"


# ------------------------------------------------------------------ the device list
@dataclass
class Plan:
    """Every device of the FDA (name -> dict with kind, terminals, w (per finger, um),
    l (um), nf, units) plus the compensation values and the operating point."""
    devices: dict
    groups: dict
    operating: dict
    choices: Choices
    reasons: dict = field(default_factory=dict)
    ladder: int = 0

    def cc_of(self, ps: Passives) -> float:
        """Cc per side (F) with the passive values ``ps``."""
        d = self.devices["CC1"]
        return d["units"] * ps.c(d["w"], d["l"])

    def rc_of(self, ps: Passives) -> float:
        """Rc per side (Ohm) with the passive values ``ps`` (measured at ``w_rc``)."""
        d = self.devices["RC1"]
        if abs(d["w"] - self.choices.w_rc) > 1e-9:
            raise SizingError(f"RC1 w = {d['w']} um, the passives were measured at "
                              f"{self.choices.w_rc} um")
        return d["units"] * ps.r(d["l"])

    def wt(self, name: str) -> float:
        """Total width of a MOS device (um)."""
        d = self.devices[name]
        return d["w"] * d["nf"] * d["units"]

    def l(self, name: str) -> float:
        return self.devices[name]["l"]


def _mos(kind, d, g, s, b, w, l, nf=1, units=1):
    return {"kind": kind, "d": d, "g": g, "s": s, "b": b, "w": round(float(w), 3),
            "l": float(l), "nf": int(nf), "units": int(units)}


def _split_fingers(fingers: int, max_units: int = 16) -> tuple:
    """(units, nf) with units * nf == fingers, units <= max_units, nf as small as possible."""
    if fingers < 1:
        raise SizingError(f"a device needs at least one finger, not {fingers}")
    for nf in range(1, fingers + 1):
        if fingers % nf == 0 and fingers // nf <= max_units:
            return fingers // nf, nf
    return 1, fingers


def split_for_centroid(devices: dict, members: list, w_min: float = 0.3) -> list:
    """Make a matched group tileable common-centroid: when two or more of its ``members``
    have an odd unit count, each of those is cut into twice the units (half the fingers
    per leaf, or half the finger width, um, when it has one finger; total width, length
    and current unchanged). Edits ``devices`` (name -> dict) in place; returns the names cut.
    A group of one device, or with at most one odd count, is left alone; passives (whose
    segments or plates the sizing counts itself) are not cut, nor a one-finger leaf whose
    half would be narrower than ``w_min`` (the tiler then refuses the group: the design
    file the sizing writes is tiled by the tests)."""
    odd = [n for n in members if devices[n]["units"] % 2]
    if len(members) < 2 or len(odd) < 2:
        return []
    if any(devices[n]["kind"] not in ("nmos", "pmos") for n in odd):
        return []
    cut = []
    for n in odd:
        d = devices[n]
        if d["nf"] % 2 == 0:
            d["nf"] //= 2
        elif round(d["w"] / 2, 3) >= w_min:
            d["w"] = round(d["w"] / 2, 3)
        else:
            continue                  # a finger too narrow to halve: left whole
        d["units"] *= 2
        cut.append(n)
    return cut


def _leaf_w(w_total: float, w_max: float = 10.0, w_min: float = 0.5) -> tuple:
    """(w per finger, fingers) for a total width (um): fingers of at most w_max."""
    n = max(1, math.ceil(w_total / w_max - 1e-9))
    w = max(w_min, round(w_total / n, 2))
    return w, n


# ------------------------------------------------------------------ one PVT point
@dataclass
class PointResult:
    """Everything predicted at one PVT point. Figures in row units; ``ops`` by device."""
    point: dict
    ops: dict
    nodes: dict
    currents: dict
    figures: dict
    poles: dict
    dm: dict
    cm: dict


def loop_response(f: np.ndarray, dc: float, poles, zeros=()) -> np.ndarray:
    """T(j 2 pi f) = dc prod(1 + s/z) / prod(1 + s/p); poles and zeros in rad/s, a negative
    zero is a right-half-plane zero (1 - s/|z|)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    t = np.full(s.shape, dc, dtype=complex)
    for p in poles:
        t = t / (1 + s / p)
    for z in zeros:
        if z is not None and np.isfinite(z) and z != 0:
            t = t * (1 + s / z)
    return t


def crossing(fun, f_lo: float = 1.0, f_hi: float = 1e11) -> tuple:
    """(unity-gain frequency Hz, phase margin deg) of a loop-gain function of f (Hz)."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), 441)
    t = fun(f)
    mag = np.abs(t)
    if mag[0] < 1:
        raise SizingError("loop gain below 1 at DC: no unity-gain frequency")
    i = int(np.argmax(mag < 1))
    if i == 0:
        raise SizingError("loop gain does not fall to 1 below 100 GHz")
    lo, hi = f[i - 1], f[i]
    for _ in range(24):                          # bisection on log f (grid step 4.8 %)
        mid = math.sqrt(lo * hi)
        if abs(fun(np.array([mid]))[0]) >= 1:
            lo = mid
        else:
            hi = mid
    fu = math.sqrt(lo * hi)
    ph = np.unwrap(np.angle(fun(np.concatenate((f[f < fu], [fu])))))
    return fu, 180.0 + math.degrees(ph[-1])


def _iterate(fun, x0: float, n: int = 4) -> float:
    x = x0
    for _ in range(n):
        x = fun(x)
    return x


def input_split(plan: Plan, tables: "Tables", corner: str, temp: float, vdd: float, vcm: float,
                vb5: float, v_fbot: float, v_ftop: float, ibias: float) -> dict:
    """Current split of the P tail between the P pair and M5 at input common mode ``vcm``
    (the constant-gm FDA paper, sec. 1.2): the region analysis's node solve
    (:func:`lithe_tiler.analysis.solve_stage`, proven against the gm bench) on this plan's
    input stage, with ``vb5`` as made on chip and the pair drains at the fold nodes
    ``v_fbot``/``v_ftop`` (V). Returns currents (A) and the tail voltages (V), remembered
    per bias (voltages to 1 mV)."""
    from . import analysis as A
    sizes = {n: (plan.devices[n]["kind"], plan.wt(n), plan.l(n)) for n in A.ROLES.values()}
    key = (tuple(sorted(sizes.items())), corner, float(temp), round(vdd, 4), round(vcm, 4),
           round(vb5, 3), round(v_fbot, 3), round(v_ftop, 3), ibias)
    if key not in tables.splits:
        geo = A.geometry_of(sizes, "the plan")
        s = A.solve_stage(tables.stage_model(geo, corner, temp), geo,
                          {"ibias": ibias, "vb5": vb5, "fold_n": vdd - v_ftop, "fold_p": v_fbot},
                          vdd, np.array([vcm]))
        tables.splits[key] = {"i_p": float(s["i_p"][0]), "i_5": float(s["i5"][0]),
                              "i_n": float(s["i_n"][0]), "tailp": float(s["tailp"][0]),
                              "tailn": float(s["tailn"][0])}
    return dict(tables.splits[key])


def _mirror(master: Op, out: Op, i_master: float) -> float:
    """Current (A) of a mirror output whose operating point was read at its master's VGS:
    the master's current times the tables' current ratio (widths and both VDS)."""
    return i_master * out.id_table / master.id_table


def avg_r(plan: Plan, ps: Passives, name: str) -> float:
    """Resistance (Ohm) of an averager resistor: ``units`` rppd segments, each the
    measured rppd (at ``w_rc``) of its length scaled by w_rc / w (its squares; the width
    bias of the narrower segment is not held)."""
    d = plan.devices[name]
    return d["units"] * ps.r(d["l"]) * plan.choices.w_rc / d["w"]


def cap_of(plan: Plan, ps: Passives, name: str) -> float:
    """Capacitance (F) of a cap_cmim device: ``units`` plates of w x l."""
    d = plan.devices[name]
    return d["units"] * ps.c(d["w"], d["l"])


def analyse(plan: Plan, p: dict, tables: Tables, pas: dict, vcm: float | None = None) -> PointResult:
    """Operating point, small-signal figures and row predictions at one PVT point ``p``
    (dict with mos, vdd, temp, res, cap): input CM ``vcm`` (V, default VDD/2), outputs at
    vocm = VDD/2, Vd = 0. A loop with no gain at an input CM where a pair is off gives
    nan figures (its unity-gain frequency and phase margin)."""
    mos, vdd, temp = p["mos"], float(p["vdd"]), float(p["temp"])
    nm, pm = tables.get("nmos", mos, temp), tables.get("pmos", mos, temp)
    ps = pas[(p["res"], p["cap"], temp)]
    opn = plan.operating
    ibias = float(opn["ibias"])
    vocm = vdd / 2.0
    vcm = vdd / 2.0 if vcm is None else float(vcm)
    wt, L = plan.wt, plan.l
    ops: dict = {}

    # ---- currents set by mirror ratios from the one reference (A)
    u_p = ibias / wt("MB8")
    cur = {n: u_p * wt(n) for n in ("MB8", "M8", "M19", "M20", "MTP", "MSP1", "MSP3", "MPB1",
                                    "MPB2", "MPB3", "MSAT")}
    cur["MNB"] = cur["MPB1"]
    u_n = cur["MNB"] / wt("MNB")
    for n in ("MTN", "MSN1", "MSN3", "MNB4", "MNB5"):
        cur[n] = u_n * wt(n)
    cur["MBCN"], cur["MB5"], cur["MBCP"] = cur["MPB2"], cur["MPB3"], cur["MNB4"]
    cur["MBP"] = cur["MBPC"] = cur["MNB5"]
    i_out = cur["M19"]
    cur["M17"], cur["M18"] = i_out, cur["M20"]

    # ---- bias lines (V)
    ops["MB8"] = pm.diode("MB8", L("MB8"), wt("MB8"), cur["MB8"])
    v_ib = vdd - ops["MB8"].vgs
    ops["MNB"] = nm.diode("MNB", L("MNB"), wt("MNB"), cur["MNB"])
    vbn = ops["MNB"].vgs
    ops["MB5"] = nm.diode("MB5", L("MB5"), wt("MB5"), cur["MB5"])
    vb5 = ops["MB5"].vgs
    ops["MBCN"] = nm.diode("MBCN", L("MBCN"), wt("MBCN"), cur["MBCN"])
    vcn = ops["MBCN"].vgs
    ops["MBCP"] = pm.diode("MBCP", L("MBCP"), wt("MBCP"), cur["MBCP"])
    vcp = vdd - ops["MBCP"].vgs

    # ---- output stage: x = VGS of the driver at I_out, outputs at vocm
    ops["M17"] = nm.op("M17", L("M17"), wt("M17"), i_out, vocm, 0.0)
    vx = ops["M17"].vgs

    def fold_nodes(ic):
        vfb = _iterate(lambda v: max(0.02, vcn - nm.vgs_at(L("M13"), ic / wt("M13"),
                                                           max(vx - v, 0.02), v)), 0.4)
        vft = _iterate(lambda v: min(vdd - 0.02, vcp + pm.vgs_at(
            L("M11"), ic / wt("M11"), max(v - vx, 0.02), vdd - v)), vdd - 0.4)
        return vfb, vft

    # ---- top fold: MBP (vbp diode through its cascode MBPC) mirrored into M9/M10
    i_top0 = cur["MBP"] * wt("M9") / wt("MBP")
    v_fbot, v_ftop = fold_nodes(i_top0)
    sp = input_split(plan, tables, mos, temp, vdd, vcm, vb5, v_fbot, v_ftop, ibias)
    i_p_dev, i_n_dev, i5 = sp["i_p"] / 2, sp["i_n"] / 2, sp["i_5"]
    vbq = v_ftop
    for _ in range(4):
        vsg_bp = pm.vgs_at(L("MBP"), cur["MBP"] / wt("MBP"), vdd - vbq, 0.0)
        vbq = min(vdd - 0.02, vcp + pm.vgs_at(L("MBPC"), cur["MBP"] / wt("MBPC"),
                                              max(vbq - (vdd - vsg_bp), 0.02), vdd - vbq))
    vbp = vdd - vsg_bp
    ops["MBP"] = pm.op("MBP", L("MBP"), wt("MBP"), cur["MBP"], vdd - vbq, 0.0, vgs=vsg_bp)
    ops["MBPC"] = pm.op("MBPC", L("MBPC"), wt("MBPC"), cur["MBP"], vbq - vbp, vdd - vbq)
    o9 = pm.op("M9", L("M9"), wt("M9"), i_top0, vdd - v_ftop, 0.0, vgs=vsg_bp)
    i_top = _mirror(ops["MBP"], o9, cur["MBP"])

    # ---- feed-forward: MFF copies M6 (I5), MFD diode, MFF1/2 into dn, MFF3/4 into dp
    i5_op = max(i5, 1e-4 * cur["M8"])               # an op needs a current; ratios hold
    ops["M6"] = nm.diode("M6", L("M6"), wt("M6"), i5_op)
    i_ff = i5_op * wt("MFF") / wt("M6")
    for _ in range(2):
        ops["MFD"] = pm.diode("MFD", L("MFD"), wt("MFD"), i_ff)
        o_ff = nm.op("MFF", L("MFF"), wt("MFF"), i_ff, vdd - ops["MFD"].vgs, 0.0,
                     vgs=ops["M6"].vgs)
        i_ff = _mirror(ops["M6"], o_ff, i5_op)
    ops["MFF"] = nm.op("MFF", L("MFF"), wt("MFF"), i_ff, vdd - ops["MFD"].vgs, 0.0,
                       vgs=ops["M6"].vgs)
    vffp = vdd - ops["MFD"].vgs
    r_ff = i_ff / i5_op                               # I_MFF / I5
    o1 = pm.op("MFF1", L("MFF1"), wt("MFF1"), i_ff, vdd - v_ftop, 0.0, vgs=ops["MFD"].vgs)
    o3 = pm.op("MFF3", L("MFF3"), wt("MFF3"), i_ff, vdd - v_fbot, 0.0, vgs=ops["MFD"].vgs)
    k1, k3 = _mirror(ops["MFD"], o1, 1.0), _mirror(ops["MFD"], o3, 1.0)
    i_ff1, i_ff3 = k1 * r_ff * i5, k3 * r_ff * i5
    # what the feed-forward leaves uncancelled (A, per side): N-pair current given back
    # less the N-pair current, and P-pair current put back less what M5 took
    i_unc = (i_ff1 - i_n_dev) + (i_ff3 - i5 / 2)
    i_casc = i_top + i_ff1 - i_n_dev
    i_bsum = i_casc + i_p_dev + i_ff3                  # what M15 + MT1 sink from dp1
    if i_casc <= 0:
        raise SizingError(f"{label(p)}: the cascodes starve (I_top {i_top:.3g} A, N-pair "
                          f"device {i_n_dev:.3g} A)")
    v_fbot, v_ftop = fold_nodes(i_casc)
    ops["M9"] = pm.op("M9", L("M9"), wt("M9"), i_top, vdd - v_ftop, 0.0, vgs=vsg_bp)
    ops["MFF1"] = pm.op("MFF1", L("MFF1"), wt("MFF1"), i_ff1 if i_ff1 > 0 else 1e-12,
                        vdd - v_ftop, 0.0, vgs=ops["MFD"].vgs)
    ops["MFF3"] = pm.op("MFF3", L("MFF3"), wt("MFF3"), i_ff3 if i_ff3 > 0 else 1e-12,
                        vdd - v_fbot, 0.0, vgs=ops["MFD"].vgs)
    ops["MFD"] = pm.diode("MFD", L("MFD"), wt("MFD"), i_ff)

    # ---- CM sense at Vd = 0: followers (the two of each kind share their source's
    # current, less what flows from mp to mn through the averager) and the averagers
    r_n, r_p = avg_r(plan, ps, "RAN1"), avg_r(plan, ps, "RAP1")
    w_n = r_p / (r_n + r_p)                            # cm = w_n mn + (1 - w_n) mp

    def n_follower(n, vin, i):       # NMOS, body at vss: source vin - VGS
        vg = _iterate(lambda v: nm.vgs_at(L(n), i / wt(n), vdd - (vin - v),
                                          max(vin - v, 0.0)), 0.9)
        return nm.op(n, L(n), wt(n), i, vdd - (vin - vg), max(vin - vg, 0.0), vgs=vg)

    def p_follower(n, vin, i):       # PMOS, body at its source: source vin + VSG
        vg = _iterate(lambda v: pm.vgs_at(L(n), i / wt(n), vin + v, 0.0), 0.9)
        return pm.op(n, L(n), wt(n), i, vin + vg, 0.0, vgs=vg)

    i_r = 0.0
    for _ in range(4):
        fn = n_follower("MFN1", vocm, (cur["MSN1"] - i_r) / 2)
        fp = p_follower("MFP1", vocm, (cur["MSP1"] - i_r) / 2)
        v_mn, v_mp = vocm - fn.vgs, vocm + fp.vgs
        i_r = (v_mp - v_mn) / (r_n + r_p)
    ops["MFN1"], ops["MFP1"] = fn, fp
    ops["MFN3"] = n_follower("MFN3", vocm, cur["MSN3"] - i_r)
    ops["MFP3"] = p_follower("MFP3", vocm, cur["MSP3"] - i_r)
    v_snc, v_spc = vocm - ops["MFN3"].vgs, vocm + ops["MFP3"].vgs
    v_cm = w_n * v_mn + (1 - w_n) * v_mp
    v_cmr = w_n * v_snc + (1 - w_n) * v_spc
    for n, v_s in (("MSN1", v_mn), ("MSN3", v_snc)):
        ops[n] = nm.op(n, L(n), wt(n), cur[n], v_s, 0.0, vgs=vbn)
    for n, v_s in (("MSP1", v_mp), ("MSP3", v_spc)):
        ops[n] = pm.op(n, L(n), wt(n), cur[n], vdd - v_s, 0.0, vgs=ops["MB8"].vgs)
    g_mn = 2 * (fn.gm + fn.gmb + fn.gds) + ops["MSN1"].gds
    g_mp = 2 * (fp.gm + fp.gds) + ops["MSP1"].gds
    a_fn = 2 * fn.gm / g_mn
    a_fp = 2 * fp.gm / g_mp
    a_cm = w_n * a_fn + (1 - w_n) * a_fp               # output CM -> cm (V/V)

    # ---- the one CM error amplifier at balance (cm = cmr), the one diode cmn
    i_tp, i_tn = cur["MTP"], cur["MTN"]
    ops["MDP2"] = pm.diode("MDP2", L("MDP2"), wt("MDP2"), i_tn / 2)
    ops["MDP1"] = pm.diode("MDP1", L("MDP1"), wt("MDP1"), i_tn / 2)
    v_cmrp = vdd - ops["MDP2"].vgs
    i_dn1 = i_tp / 2 + i_tn / 2 * wt("MMP") / wt("MDP2")
    cmn, cmq = 0.7, v_fbot
    for _ in range(4):
        o_mmp = pm.op("MMP", L("MMP"), wt("MMP"), i_dn1, vdd - cmn, 0.0, vgs=ops["MDP2"].vgs)
        i_dn1 = i_tp / 2 + _mirror(ops["MDP2"], o_mmp, i_tn / 2)
        cmq = _iterate(lambda v: max(0.02, vcn - nm.vgs_at(L("MDNC"), i_dn1 / wt("MDNC"),
                                                           max(cmn - v, 0.02), v)), cmq, 3)
        cmn = nm.vgs_at(L("MDN1"), i_dn1 / wt("MDN1"), cmq, 0.0)
    i_mmp = i_dn1 - i_tp / 2
    ops["MMP"] = pm.op("MMP", L("MMP"), wt("MMP"), i_mmp, vdd - cmn, 0.0, vgs=ops["MDP2"].vgs)
    ops["MDN1"] = nm.op("MDN1", L("MDN1"), wt("MDN1"), i_dn1, cmq, 0.0, vgs=cmn)
    ops["MDNC"] = nm.op("MDNC", L("MDNC"), wt("MDNC"), i_dn1, cmn - cmq, cmq)
    ops["MDN2"] = nm.diode("MDN2", L("MDN2"), wt("MDN2"), i_tp / 2)   # VDS ~ its VGS
    cmrq = _iterate(lambda v: max(0.02, vcn - nm.vgs_at(L("MDNC2"), i_tp / 2 / wt("MDNC2"),
                                                        max(ops["MDN2"].vgs - v, 0.02), v)), v_fbot)
    ops["MDN2"] = nm.op("MDN2", L("MDN2"), wt("MDN2"), i_tp / 2, cmrq, 0.0)
    v_cmrn = ops["MDN2"].vgs
    ops["MDNC2"] = nm.op("MDNC2", L("MDNC2"), wt("MDNC2"), i_tp / 2, v_cmrn - cmrq, cmrq)
    tcp = _iterate(lambda t: v_cm + pm.vgs_at(L("MCP1"), i_tp / 2 / wt("MCP1"),
                                              max(t - cmn, 0.05), vdd - t), 1.5 * vdd / 2)
    for n, vd in (("MCP1", cmn), ("MCP2", v_cmrn)):
        ops[n] = pm.op(n, L(n), wt(n), i_tp / 2, tcp - vd, vdd - tcp)
    ops["MTP"] = pm.op("MTP", L("MTP"), wt("MTP"), i_tp, vdd - tcp, 0.0, vgs=ops["MB8"].vgs)
    v_cmx = vdd - ops["MDP1"].vgs
    tcn = _iterate(lambda t: max(0.02, v_cm - nm.vgs_at(L("MCN1"), i_tn / 2 / wt("MCN1"),
                                                        max(v_cmx - t, 0.05), t)), 0.5)
    for n, vd in (("MCN1", v_cmx), ("MCN2", v_cmrp)):
        ops[n] = nm.op(n, L(n), wt(n), i_tn / 2, vd - tcn, tcn)
    ops["MTN"] = nm.op("MTN", L("MTN"), wt("MTN"), i_tn, tcn, 0.0, vgs=vbn)

    # ---- bottom fold: M15 mirrors MDN1; the trims MT1/MT2 carry the rest (slow path)
    o15 = nm.op("M15", L("M15"), wt("M15"), i_dn1, v_fbot, 0.0, vgs=cmn)
    i_15 = _mirror(ops["MDN1"], o15, i_dn1)
    ops["M15"] = nm.op("M15", L("M15"), wt("M15"), i_15, v_fbot, 0.0, vgs=cmn)
    i_mt = i_bsum - i_15
    trim_ok = i_mt > 0
    i_mt_op = i_mt if trim_ok else 1e-3 * i_bsum       # at its floor: the trim is off
    ops["MT1"] = nm.op("MT1", L("MT1"), wt("MT1"), i_mt_op, v_fbot, 0.0)
    v_cint = ops["MT1"].vgs
    # slow OTA: MSA1 (gate cm) into cint, MSA2 (gate cmr) into the diode MSL1, MSL2 onto cint
    i_sa = cur["MSAT"] / 2
    ops["MSL1"] = nm.diode("MSL1", L("MSL1"), wt("MSL1"), i_sa)
    v_sdi = ops["MSL1"].vgs
    tsa = _iterate(lambda t: v_cm + pm.vgs_at(L("MSA1"), i_sa / wt("MSA1"),
                                              max(t - v_cint, 0.05), vdd - t), 1.5 * vdd / 2)
    ops["MSA1"] = pm.op("MSA1", L("MSA1"), wt("MSA1"), i_sa, tsa - v_cint, vdd - tsa)
    ops["MSA2"] = pm.op("MSA2", L("MSA2"), wt("MSA2"), i_sa, tsa - v_sdi, vdd - tsa,
                        vgs=ops["MSA1"].vgs)
    ops["MSL2"] = nm.op("MSL2", L("MSL2"), wt("MSL2"), i_sa, v_cint, 0.0, vgs=v_sdi)
    ops["MSAT"] = pm.op("MSAT", L("MSAT"), wt("MSAT"), cur["MSAT"], vdd - tsa, 0.0,
                        vgs=ops["MB8"].vgs)
    # the integrator holds I(MSA1) = I(MSL2): cm - cmr = (k_a - k_l) I_sa / g_sa, k_a the
    # pair's current ratio from its two drain voltages, k_l the load mirror's, each
    # 1 + (g_ds/I_D) dV_DS (the pair's sources sit off the tables' VSB grid: no current
    # is read across it)
    k_a = 1 + ops["MSA1"].gds / i_sa * (ops["MSA1"].vds - ops["MSA2"].vds)
    k_l = 1 + ops["MSL2"].gds / i_sa * (ops["MSL2"].vds - ops["MSL1"].vds)
    v_os = (k_a - k_l) * i_sa / ops["MSA1"].gm

    # ---- cascodes, output loads, input stage, bias feeders
    for n in ("M13", "M14"):
        ops[n] = nm.op(n, L(n), wt(n), i_casc, vx - v_fbot, v_fbot)
    for n in ("M11", "M12"):
        ops[n] = pm.op(n, L(n), wt(n), i_casc, v_ftop - vx, vdd - v_ftop)
    for n in ("M19", "M20"):
        ops[n] = pm.op(n, L(n), wt(n), i_out, vdd - vocm, 0.0, vgs=ops["MB8"].vgs)
    tailp, tailn = sp["tailp"], sp["tailn"]
    ops["M7"] = nm.op("M7", L("M7"), wt("M7"), max(sp["i_n"], 1e-4 * cur["M8"]), tailn, 0.0,
                      vgs=ops["M6"].vgs)
    ops["M5"] = pm.op("M5", L("M5"), wt("M5"), i5_op, tailp - ops["M6"].vgs, vdd - tailp,
                      vgs=tailp - vb5)
    ops["M8"] = pm.op("M8", L("M8"), wt("M8"), cur["M8"], vdd - tailp, 0.0, vgs=ops["MB8"].vgs)
    for n in ("M3", "M4"):
        ops[n] = pm.op(n, L(n), wt(n), max(i_p_dev, 1e-4 * cur["M8"]), tailp - v_fbot, vdd - tailp)
    for n in ("M1", "M2"):
        ops[n] = nm.op(n, L(n), wt(n), max(i_n_dev, 1e-4 * cur["M8"]), v_ftop - tailn, tailn)
    for n, vd in (("MPB1", vdd - vbn), ("MPB2", vdd - vcn), ("MPB3", vdd - vb5)):
        ops[n] = pm.op(n, L(n), wt(n), cur[n], vd, 0.0, vgs=ops["MB8"].vgs)
    ops["MNB4"] = nm.op("MNB4", L("MNB4"), wt("MNB4"), cur["MNB4"], vcp, 0.0, vgs=vbn)
    ops["MNB5"] = nm.op("MNB5", L("MNB5"), wt("MNB5"), cur["MNB5"], vbp, 0.0, vgs=vbn)

    # ---- small signal (per side)
    gm_n = ops["M1"].gm if i_n_dev > 1e-4 * cur["M8"] else 0.0
    gm_p = ops["M3"].gm if i_p_dev > 1e-4 * cur["M8"] else 0.0
    gm_tot = gm_n + gm_p

    def cascode_r(c: Op, r_s: float) -> float:
        ro = 1.0 / c.gds
        return ro + r_s * (1.0 + (c.gm + c.gmb) * ro)

    g_ft = ops["M9"].gds + ops["M1"].gds + ops["MFF1"].gds
    g_fb = ops["M15"].gds + ops["M3"].gds + ops["MFF3"].gds + ops["MT1"].gds
    r_up = cascode_r(ops["M11"], 1.0 / g_ft)
    r_dn = cascode_r(ops["M13"], 1.0 / g_fb)
    r1 = 1.0 / (1.0 / r_up + 1.0 / r_dn)
    r2 = 1.0 / (ops["M17"].gds + ops["M19"].gds)
    gm_o = ops["M17"].gm
    a1, a2 = gm_tot * r1, gm_o * r2
    cc = plan.cc_of(ps)
    rc = plan.rc_of(ps)
    c1 = ops["M17"].cgg + ops["M11"].cdd + ops["M13"].cdd
    cl = LOAD_F + ops["M17"].cdd + ops["M19"].cdd + ops["MFN1"].cgd + ops["MFP1"].cgd \
        + (1 - a_fn) * ops["MFN1"].cgs + (1 - a_fp) * ops["MFP1"].cgs
    p1 = 1.0 / (r1 * (c1 + cc * (1 + a2)) + r2 * (cl + cc))
    p2 = gm_o * cc / (c1 * cl + cc * (c1 + cl))
    z = 1.0 / (cc * (rc - 1.0 / gm_o))
    p3 = 1.0 / (rc * c1)
    c_ft = ops["M9"].cdd + ops["M1"].cdd + ops["MFF1"].cdd + ops["M11"].cgs + ops["M11"].cdd
    c_fb = ops["M15"].cdd + ops["M3"].cdd + ops["MFF3"].cdd + ops["MT1"].cdd \
        + ops["M13"].cgs + ops["M13"].cdd
    p_ft = (ops["M11"].gm + ops["M11"].gmb) / c_ft
    p_fb = (ops["M13"].gm + ops["M13"].gmb) / c_fb
    # CM loop: follower nodes mn/mp, the averager (R || C to cm), the pairs into cmn (the
    # NMOS pair through the mirror MDP2 -> MMP), M15/M16 from cmn; the slow path
    # integrating on cint through the trims
    c_n, c_p = cap_of(plan, ps, "CAN1"), cap_of(plan, ps, "CAP1")
    c_mn = ops["MSN1"].cdd + c_n * (1 - w_n) * abs(a_fn - a_fp) / a_fn
    c_mp = ops["MSP1"].cdd + c_p * w_n * abs(a_fn - a_fp) / a_fp
    p_fn = g_mn / c_mn
    p_fp = g_mp / c_mp
    r_par = r_n * r_p / (r_n + r_p)
    c_g = ops["MCP1"].cgg + ops["MCN1"].cgg + ops["MSA1"].cgg
    z_avg = 1.0 / (r_par * (c_n + c_p))
    p_avg = 1.0 / (r_par * (c_n + c_p + c_g))
    c_cmn = ops["MDN1"].cgg + 2 * ops["M15"].cgg + ops["MCP1"].cdd + ops["MMP"].cdd \
        + ops["MDNC"].cdd
    p_cmn = ops["MDN1"].gm / c_cmn
    p_mir = ops["MDP2"].gm / (ops["MDP2"].cgg + ops["MMP"].cgg + ops["MCN2"].cdd)
    p_sl = ops["MSL1"].gm / (ops["MSL1"].cgg + ops["MSL2"].cgg + ops["MSA2"].cdd)
    c_int = cap_of(plan, ps, "CINT") + 2 * ops["MT1"].cgg + ops["MSA1"].cdd + ops["MSL2"].cdd
    r_int = 1.0 / (ops["MSA1"].gds + ops["MSL2"].gds)
    p_int = 1.0 / (r_int * c_int)
    m_n = ops["M15"].gm / ops["MDN1"].gm
    k_mmp = ops["MMP"].gm / ops["MDP2"].gm
    k_sl = ops["MSL2"].gm / ops["MSL1"].gm
    g_mt = ops["MT1"].gm if trim_ok else 0.0
    g_fast = a_cm * m_n * (ops["MCP1"].gm + k_mmp * ops["MCN1"].gm) / 2
    g_slow = a_cm * ops["MSA1"].gm * (1 + k_sl) / 2 * r_int * g_mt

    def z_stage(f):
        return loop_response(f, r1 * a2, (p1, p2, p3), (z,))

    def t_dm(f):
        return z_stage(f) * (loop_response(f, gm_n, (p_ft,)) + loop_response(f, gm_p, (p_fb,)))

    def sense(f):
        return (loop_response(f, w_n * a_fn, (p_fn,)) + loop_response(f, (1 - w_n) * a_fp, (p_fp,))) \
            * loop_response(f, 1.0, (p_avg,), (z_avg,))

    def t_cm(f):
        fast = m_n * (loop_response(f, ops["MCP1"].gm / 2, ()) +
                      loop_response(f, k_mmp * ops["MCN1"].gm / 2, (p_mir,))) \
            * loop_response(f, 1.0, (p_cmn,))
        slow = ops["MSA1"].gm / 2 * (1 + loop_response(f, k_sl, (p_sl,))) \
            * loop_response(f, r_int * g_mt, (p_int,))
        return z_stage(f) * sense(f) * (fast + slow) * loop_response(f, 1.0, (p_fb,))

    def cross(fun):
        try:
            return crossing(fun)
        except SizingError:
            return math.nan, math.nan
    ugf_dm, pm_dm = cross(t_dm)
    ugf_cm, pm_cm = cross(t_cm)
    a0 = a1 * a2
    t_cm0 = (g_fast + g_slow) * r1 * a2

    # ---- output CM error at this point (Vd = 0, input CM VDD/2): what the loop leaves of
    # the uncancelled current, the slow path's systematic offset through the sense gain;
    # with the trims off, the fast path alone takes the bottom fold's excess
    d_cm = v_os / a_cm + i_unc / (g_fast + g_slow)
    if not trim_ok:
        d_cm += -i_mt / g_fast

    # ---- large signal and noise (the worse of two is nan when either is: steps.worst_value)
    from .steps import worst_value
    i_pair = sp["i_p"] + sp["i_n"]
    sr1 = 2 * worst_value([i_pair / 2, i_casc], "min") / cc
    sr2 = 2 * i_out / (LOAD_F + cc)
    kt4 = 4 * K_B * (temp + 273.15)
    s_i = sum(o_.n * o_.gamma() * o_.gm for o_ in
              ([ops["M1"]] if gm_n else []) + [ops["M3"], ops["M9"], ops["M15"]])
    noise = math.sqrt(2 * kt4 * s_i) / gm_tot if gm_tot > 0 else math.nan
    hi = vdd - ops["M19"].vdsat
    lo = ops["M17"].vdsat
    swing = 4 * worst_value([hi - vocm, vocm - lo], "min")

    branches = {
        "reference MB8 (ibias)": cur["MB8"],
        "input tail M8": cur["M8"],
        "top fold sources M9+M10": 2 * i_top,
        "vbp diode MBP": cur["MBP"],
        "feed-forward MFD+MFF1..4": i_ff + 2 * i_ff1 + 2 * i_ff3,
        "output loads M19+M20": 2 * i_out,
        "PMOS error-pair tail MTP": i_tp,
        "NMOS error-pair loads MDP1+MDP2+MMP": i_tn + i_mmp,
        "slow-path tail MSAT": cur["MSAT"],
        "P follower sources MSP1+MSP3": cur["MSP1"] + cur["MSP3"],
        "N followers MFN1..3": cur["MSN1"] + cur["MSN3"] - 2 * i_r,
        "bias feeders MPB1..3": cur["MPB1"] + cur["MPB2"] + cur["MPB3"],
        "vcp diode MBCP": cur["MBCP"],
    }
    i_vdd = sum(branches.values())

    nodes = {"ibias": v_ib, "vbn": vbn, "vb5": vb5, "vcn": vcn, "vcp": vcp, "xp": vx,
             "dp": v_fbot, "dn": v_ftop, "tailp": tailp, "tailn": tailn, "nm": ops["M6"].vgs,
             "vbp": vbp, "vbq": vbq, "ffp": vffp, "mn": v_mn, "mp": v_mp, "snc": v_snc,
             "spc": v_spc, "cm": v_cm, "cmr": v_cmr, "cmn": cmn, "cmq": cmq, "cmrn": v_cmrn,
             "cmrq": cmrq, "cmx": v_cmx, "cmrp": v_cmrp, "tcp": tcp, "tcn": tcn, "tsa": tsa,
             "sdi": v_sdi, "cint": v_cint, "out": vocm, "vocm": vocm, "out_cm_error": d_cm}
    figures = {
        "dc_gain": 20 * math.log10(a0) if a0 > 0 else math.nan,
        "ugbw": ugf_dm / 1e6,
        "phase_margin": worst_value([pm_dm, pm_cm], "min"),
        "supply_current": i_vdd * 1e6,
        "cmfb_gain": 20 * math.log10(t_cm0),
        "slew": worst_value([sr1, sr2], "min") / 1e6,
        "noise": noise * 1e9,
        "output_swing": swing,
    }
    poles = {"p1": p1, "p2": p2, "z": z, "p3": p3, "p_fold_top": p_ft, "p_fold_bot": p_fb,
             "p_follow_n": p_fn, "p_follow_p": p_fp, "z_avg": z_avg, "p_avg": p_avg,
             "p_cmn": p_cmn, "p_mirror": p_mir, "p_slow_load": p_sl, "p_int": p_int}
    dm = {"gm_n": gm_n, "gm_p": gm_p, "gm_tot": gm_tot, "r_up": r_up, "r_dn": r_dn, "r1": r1,
          "r2": r2, "gm_out": gm_o, "a1": a1, "a2": a2, "c1": c1, "cl": cl, "cc": cc, "rc": rc,
          "ugf": ugf_dm, "pm": pm_dm, "ugbw_first_order": gm_tot / (2 * math.pi * cc),
          "sr_stage1": sr1, "sr_out": sr2, "i_pair": i_pair, "i_casc": i_casc,
          "noise_si": s_i, "swing_hi": hi, "swing_lo": lo, "c_ft": c_ft, "c_fb": c_fb,
          "g_ft": g_ft, "g_fb": g_fb}
    cm = {"a_fn": a_fn, "a_fp": a_fp, "w_n": w_n, "a_cm": a_cm, "m_n": m_n, "k_mmp": k_mmp,
          "k_sl": k_sl, "g_fast": g_fast, "g_slow": g_slow, "r_int": r_int, "c_int": c_int,
          "g_mn": g_mn, "g_mp": g_mp, "c_mn": c_mn, "c_mp": c_mp, "r_n": r_n, "r_p": r_p,
          "c_n": c_n, "c_p": c_p, "c_g": c_g, "c_cmn": c_cmn,
          "t0": t_cm0, "ugf": ugf_cm, "pm": pm_cm, "i_top": i_top, "i_bot": i_bsum,
          "i_15": i_15, "i_mt": i_mt, "trim_ok": trim_ok, "i_unc": i_unc, "v_os": v_os,
          "k_a": k_a, "k_l": k_l, "i_r": i_r, "d_cm": d_cm}
    currents = dict(cur, i_p=sp["i_p"], i_5=i5, i_n=sp["i_n"], i_top=i_top, i_bot=i_bsum,
                    i_casc=i_casc, i_ff=i_ff, i_ff1=i_ff1, i_ff3=i_ff3, i_dn1=i_dn1,
                    i_15=i_15, i_mt=i_mt, i_r=i_r, branches=branches, i_vdd=i_vdd)
    for a, b in (("M1", "M2"), ("M3", "M4"), ("M9", "M10"), ("M15", "M16"), ("MT1", "MT2"),
                 ("MFF1", "MFF2"), ("MFF3", "MFF4"), ("MFN1", "MFN2"), ("MFP1", "MFP2")):
        ops[b] = replace(ops[a], name=b)
    ops["M18"] = replace(ops["M17"], name="M18")
    return PointResult(point=dict(p), ops=ops, nodes=nodes, currents=currents,
                       figures=figures, poles=poles, dm=dm, cm=cm)


def _share(vgs, i_tot: float, dv: float, n: int = 24) -> float:
    """Current (A) of the follower whose gate is ``dv`` (V, >= 0) beyond its twin's when
    the two share one source and ``i_tot`` (A): VGS(x) - VGS(i_tot - x) = dv, by bisection
    on log(i_tot - x); ``vgs(i)`` is the follower's VGS at current i. All of i_tot (less a
    part in 1e9) when even that leaves the twin more than dv below."""
    lo, hi = math.log(1e-9), math.log(0.5)
    if vgs(i_tot * (1 - 1e-9)) - vgs(i_tot * 1e-9) <= dv:
        return i_tot * (1 - 1e-9)
    for _ in range(n):
        mid = 0.5 * (lo + hi)
        y = math.exp(mid) * i_tot
        if vgs(i_tot - y) - vgs(y) > dv:
            lo = mid
        else:
            hi = mid
    return i_tot - math.exp(0.5 * (lo + hi)) * i_tot


def sense_cm(plan: Plan, r: PointResult, tables: Tables, v_hi: float, v_lo: float) -> float:
    """The averager's output cm (V) with the outputs at ``v_hi`` >= ``v_lo`` (V): the N
    followers (body at vss) share the sink less the averager's current, the higher gate
    carrying the share :func:`_share` finds; the P followers (body at source) likewise,
    the lower gate carrying the most; cm = w_N mn + (1 - w_N) mp, the averager's current
    (mp - mn)/(R_N + R_P) taken from both sources (fixed-point steps until the sources
    move less than 1 uV; the body effect makes each step shrink the error some 4 times)."""
    p = r.point
    vdd = float(p["vdd"])
    nm, pm = tables.get("nmos", p["mos"], p["temp"]), tables.get("pmos", p["mos"], p["temp"])
    wt, L, cm_ = plan.wt, plan.l, r.cm
    dv = v_hi - v_lo
    mn, mp, i_r = r.nodes["mn"], r.nodes["mp"], r.currents["i_r"]
    for _ in range(16):
        i_n = r.currents["MSN1"] - i_r
        i_p = r.currents["MSP1"] - i_r
        vn, vsb_n = vdd - mn, max(mn, 0.0)
        g_n = lambda i: nm.vgs_at(L("MFN1"), i / wt("MFN1"), vn, vsb_n)
        x = _share(g_n, i_n, dv)
        mn_new = v_hi - g_n(x)
        g_p = lambda i: pm.vgs_at(L("MFP1"), i / wt("MFP1"), max(mp, 0.05), 0.0)
        y = _share(g_p, i_p, dv)
        mp_new = v_lo + g_p(y)
        step = max(abs(mn_new - mn), abs(mp_new - mp))
        mn, mp = mn_new, mp_new
        i_r = (mp - mn) / (cm_["r_n"] + cm_["r_p"])
        if step < 1e-6:
            break
    else:
        raise SizingError(f"{label(p)}: the sense followers' sources do not settle "
                          f"(outputs {v_hi:.3f}/{v_lo:.3f} V)")
    return cm_["w_n"] * mn + (1 - cm_["w_n"]) * mp


def out_cm(plan: Plan, r: PointResult, tables: Tables, vd: float) -> float:
    """Output CM (V) at differential output ``vd`` (V) that gives the averager the cm it
    gives at Vd = 0 (the slow path holds cm at its DC target whatever Vd): Newton steps
    on the sense gain a_cm."""
    ref = sense_cm(plan, r, tables, r.nodes["vocm"], r.nodes["vocm"])
    c = r.nodes["vocm"]
    for _ in range(3):
        got = sense_cm(plan, r, tables, c + abs(vd) / 2, c - abs(vd) / 2)
        c -= (got - ref) / r.cm["a_cm"]
    return c


def cm_rows(plan: Plan, r: PointResult, tables: Tables, pas: dict, spec) -> dict:
    """The four CM rows at one point (row units), from the point's analysis ``r``:

    * ``swing_ratio``: 2 min(VDD - VDSAT,M19 - Vocm, Vocm - VDSAT,M17, follower headroom)
      / the required swing at the point's VDD (``benches.follow.required``); the follower
      headroom is the least of Vocm - VGS_N - VDSAT,MSN1 and VDD - VDSAT,MSP1 - Vocm -
      VSG_P (max/min sensing: the N followers follow the higher output, the P the lower,
      so neither moves towards its rail over the swing);
    * ``swing_cm_move`` (mV): the largest |CM(Vd) - CM(0)| over |Vd| up to the required
      swing (12 steps), CM(Vd) from :func:`out_cm`;
    * ``icm_cm_error`` (mV): the largest |output CM error| over the input CM 0..VDD
      (7 steps, feedback factor 1, Vd = 0): :func:`analyse` at each input CM, its
      out_cm_error = V_os/a_cm + I_unc/(G_fast + G_slow) (the slow path's offset through
      the sense gain, the steering current the feed-forward leaves over the CM
      transconductance);
    * ``balanced_cm`` (mV): the balanced unit (``benches.balanced``): Vd = (vin_p - vin_n)
      r_f/r_in, input CM (source CM + Vocm)/2 (equal resistors), each output sourcing
      I_L = (Vocm - input CM)/r_f into its feedback resistor: |(CM(Vd) - CM(0)) + the
      output CM error at that input CM + I_L r2 / T_cm0|."""
    from .cmloop import required_swing
    p = r.point
    vdd, vocm = float(p["vdd"]), r.nodes["vocm"]
    o = r.ops
    follow = spec.bench("follow")
    req = required_swing(vdd, follow)
    head = min(vdd - o["M19"].vdsat - vocm, vocm - o["M17"].vdsat)
    follow_head = min(vocm - o["MFN1"].vgs - o["MSN1"].vdsat,
                      vdd - o["MSP1"].vdsat - vocm - o["MFP1"].vgs)
    swing = 2 * head if follow_head >= 0 else 0.0
    c0 = out_cm(plan, r, tables, 0.0)
    moves = [abs(out_cm(plan, r, tables, vd) - c0) for vd in np.linspace(0, req, 13)[1:]]
    errs = []
    for v in np.linspace(0.0, vdd, 7):
        errs.append(abs(analyse(plan, p, tables, pas, vcm=float(v)).nodes["out_cm_error"]))
    bal = spec.bench("balanced")
    vd = (float(bal["vin_p"]) - float(bal["vin_n"])) * float(bal["r_f"]) / float(bal["r_in"])
    v_in = ((float(bal["vin_p"]) + float(bal["vin_n"])) / 2 + vocm) / 2
    i_l = (vocm - v_in) / float(bal["r_f"])
    e_in = analyse(plan, p, tables, pas, vcm=v_in).nodes["out_cm_error"]
    e_bal = (out_cm(plan, r, tables, vd) - c0) + e_in + i_l * r.dm["r2"] / r.cm["t0"]
    return {"swing_ratio": swing / req, "swing_cm_move": 1e3 * max(moves),
            "icm_cm_error": 1e3 * max(errs), "balanced_cm": 1e3 * abs(e_bal),
            "_cm_detail": {"req": req, "head": head, "follow_head": follow_head,
                           "move_at": float(np.linspace(0, req, 13)[1:][int(np.argmax(moves))]),
                           "icm_at": float(np.linspace(0.0, vdd, 7)[int(np.argmax(errs))]),
                           "bal_vd": vd, "bal_vin": v_in, "bal_sense": out_cm(plan, r, tables, vd) - c0,
                           "bal_in": e_in, "bal_load": i_l * r.dm["r2"] / r.cm["t0"]}}


# ------------------------------------------------------------------ building the plan
def _input_stage_raw() -> dict:
    """The signed-off input stage's YAML (devices, groups, operating), read as it is."""
    return yaml.safe_load((DESIGNS / "input_stage.yaml").read_text())


@dataclass
class Params:
    """The free variables the sizing procedure settles (um, A, F, Ohm)."""
    ladder: int = 0
    out_fingers: int = 24
    out_density: float = 0.0        # A/um, output NMOS
    cc_side: float = 10.0           # um, side of a square cap_cmim plate
    rc_l: float = 10.0              # um, rppd segment length
    rc_units: int = 1
    rc_formula_l: float = 0.0       # um, the zero-on-p2 segment length (rc_for)
    out_fingers_search: int = 0     # the search's least output count meeting out_ok
    fold_gmid: float = 8.0


class Sizer:
    """The sizing procedure: the nominal point's tables set the leaf widths, the 30 PVT
    points check them (see the module docstring)."""

    def __init__(self, kit: Kit, spec, targets: dict, choices: Choices, tables: Tables,
                 pas: dict, points: list[dict]):
        self.kit, self.spec, self.t, self.c = kit, spec, targets, choices
        self.tables, self.pas, self.points = tables, pas, points
        self.nom = next(p for p in points if p["mos"] == NOMINAL["mos"] and
                        float(p["vdd"]) == NOMINAL["vdd"] and float(p["temp"]) == NOMINAL["temp"])
        self.nm = tables.get("nmos", NOMINAL["mos"], NOMINAL["temp"])
        self.pm = tables.get("pmos", NOMINAL["mos"], NOMINAL["temp"])
        raw = _input_stage_raw()
        self.ist = raw
        self.op_in = dict(raw["operating"])
        self.ibias = float(self.op_in["ibias"])
        devs = raw["devices"]
        mb8 = devs["MB8"]
        self.p_unit = dict(w=float(mb8["w"]), l=float(mb8["l"]))
        self.u = self.ibias / (int(mb8["units"]) * int(mb8.get("nf", 1)))   # A per finger
        wt = lambda n: float(devs[n]["w"]) * int(devs[n].get("nf", 1)) * int(devs[n]["units"])
        self.i_tail = self.ibias * wt("M8") / wt("MB8")
        self.i_pair_max = 0.5 * max(self.i_tail, self.i_tail * wt("M7") / wt("M6"))
        self.i_fold = choices.fold_ratio * self.i_pair_max
        self.i_casc = self.i_fold - self.i_pair_max
        self.i_leaf = self.i_fold / choices.fold_leaves      # A, one fold leaf
        self.log: list = []
        # the M5 gate diode first: gm_tot over the points depends on it
        self.i_b = choices.bias_fingers * self.u
        self.vb5_target = float(self.op_in["vb5"])
        self.mb5 = self.diode_for(self.nm, self.i_b, self.vb5_target,
                                  [l for l in self.nm.L if l >= 1.0])
        ist = {n: _mos(d["kind"], d["d"], d["g"], d["s"], d["b"], d["w"], d["l"],
                       d.get("nf", 1), d["units"]) for n, d in devs.items()}
        ist["MB5"] = _mos("nmos", "vb5", "vb5", "vss", "vss", self.mb5[0], self.mb5[1], 1, 1)
        self._ist_plan = Plan(devices=ist, groups={}, operating=self.op_in, choices=choices)

    # ---- leaves
    def fingers(self, current: float) -> int:
        """Unit fingers (of ``self.u`` A each) for a current, rounded to the nearest."""
        f = int(round(current / self.u))
        if f < 1 or abs(f * self.u - current) > 0.01 * current:
            raise SizingError(f"{current:.3g} A is not a whole number of {self.u:.3g} A unit fingers")
        return f

    @staticmethod
    def whole(x: float, name: str) -> int:
        """``x`` as a whole leaf count; a count that is not whole (1 %) stops here."""
        n = int(round(x))
        if n < 1 or abs(n - x) > 0.01 * x:
            raise SizingError(f"{name}: {x:.3g} leaves is not a whole number")
        return n

    def leaves(self, i: float, i_leaf: float, name: str) -> int:
        """Leaves of current ``i_leaf`` (A) that carry ``i`` (A), a whole number."""
        return self.whole(i / i_leaf, name)

    def width(self, mos: Mos, l: float, i: float, gm_id: float, vds: float, vsb: float = 0.0) -> float:
        """Total width (um) for current ``i`` at ``gm_id`` (nominal tables)."""
        return i / mos.id_w_at_gmid(l, gm_id, vds, vsb)

    def diode_for(self, mos: Mos, i: float, v_target: float, lengths) -> tuple:
        """(w, l) of a diode that shows ``v_target`` (V) at ``i`` (A): the shortest L on the
        grid whose width comes out between 1 and 10 um (strong inversion, long device)."""
        best = None
        for l in sorted(lengths):
            idw = mos.at("ID", l, v_target, v_target, 0.0) / mos.W
            if idw <= 0:
                continue
            w = i / idw
            if 1.0 <= w <= 10.0:
                return round(w, 2), float(l)
            if best is None or abs(math.log(w / 3.0)) < abs(math.log(best[0] / 3.0)):
                best = (w, float(l))
        if best is None:
            raise SizingError(f"no diode gives {v_target} V at {i:.3g} A")
        w = min(10.0, max(0.5, round(best[0], 2)))
        return w, best[1]

    # ---- the whole device list for a set of parameters
    def plan(self, prm: Params) -> Plan:
        c, nm, pm = self.c, self.nm, self.pm
        vdd = NOMINAL["vdd"]
        vocm = vdd / 2
        lc, lf, lo = c.gain_ladder[prm.ladder]
        for l in (lc, lf, lo, c.l_mirror, c.l_cm, c.follower_n[1], c.follower_p[1],
                  c.slow_pair[1], c.slow_load[1], c.trim[1]):
            nm.check_l(l), pm.check_l(l)
        v_fold_n, v_fold_p = float(self.op_in["fold_n"]), float(self.op_in["fold_p"])
        reasons: dict = {}
        D: dict = {}
        # input stage: unchanged (vb5 is now made on chip)
        for name, d in self.ist["devices"].items():
            D[name] = _mos(d["kind"], d["d"], d["g"], d["s"], d["b"], d["w"], d["l"],
                           d.get("nf", 1), d["units"])
            reasons[name] = "input stage as signed off (designs/input_stage.yaml), unchanged"
        pu = self.p_unit
        # ---- fold sources: the top fold fixed by the vbp mirror, the bottom fold set by
        # the one CMFB node cmn (the diode MDN1) plus the slow path's trims; one leaf
        # current everywhere (i_leaf), the bottom leaf narrower by nfold_w_ratio
        i_leaf = self.i_leaf
        wfn = self.width(nm, lf, i_leaf, prm.fold_gmid, v_fold_p)
        wfp = self.width(pm, lf, i_leaf, prm.fold_gmid, v_fold_n)
        wfn, wfp = min(10.0, round(wfn, 2)), min(10.0, round(wfp, 2))
        i_bot = self.i_fold + self.i_tail / 2                  # top fold + half the P tail
        n_top = c.fold_leaves
        n_bot = self.leaves(i_bot, i_leaf, "M15")
        for n, d in (("M9", "dn1"), ("M10", "dn2")):
            D[n] = _mos("pmos", d, "vbp", "vdd", "vdd", wfp, lf, 1, n_top)
            reasons[n] = (f"top fold source, {self.i_fold * 1e6:.3g} uA = {c.fold_ratio:g} x the "
                          f"largest pair-device current, fixed (mirror of MBP); gm/Id "
                          f"{prm.fold_gmid:g} /V (lowest whose VDSAT fits 0.4 V), L = {lf:g} um")
        for n, d in (("M15", "dp1"), ("M16", "dp2")):
            D[n] = _mos("nmos", d, "cmn", "vss", "vss", wfn * c.nfold_w_ratio, lf, 1, n_bot)
            reasons[n] = (f"bottom fold sink: {i_bot * 1e6:.3g} uA = top fold + half the P tail "
                          f"(fed forward), set by cmn; {n_bot} leaves of {c.nfold_w_ratio:g} x "
                          f"MDN1's width: the trims MT1/MT2 carry the rest")
        # ---- cascodes
        wcn = self.width(nm, lc, self.i_casc, c.gmid_casc, 0.35, v_fold_p)
        wcp = self.width(pm, lc, self.i_casc, c.gmid_casc, 1.0, v_fold_n)
        for n, d, s_ in (("M13", "xp", "dp1"), ("M14", "xn", "dp2")):
            w, nfin = _leaf_w(wcn)
            D[n] = _mos("nmos", d, "vcn", s_, "vss", w, lc, nfin, 1)
            reasons[n] = (f"NMOS cascode: width of {self.i_casc * 1e6:.3g} uA (I_fold - I_pair,max) at "
                          f"gm/Id {c.gmid_casc:g} /V (low VDSAT: x sits one VGS above vss); with the "
                          f"feed-forward it carries I_fold = {self.i_fold * 1e6:.3g} uA; L = {lc:g} um (DC gain)")
        for n, d, s_ in (("M11", "xp", "dn1"), ("M12", "xn", "dn2")):
            w, nfin = _leaf_w(wcp)
            D[n] = _mos("pmos", d, "vcp", s_, "vdd", w, lc, nfin, 1)
            reasons[n] = (f"PMOS cascode: width of {self.i_casc * 1e6:.3g} uA at gm/Id {c.gmid_casc:g} /V "
                          f"(carries I_fold = {self.i_fold * 1e6:.3g} uA), L = {lc:g} um")
        # ---- output stage
        i_out = prm.out_fingers * self.u
        w_out = i_out / prm.out_density
        w, nfin = _leaf_w(w_out)
        units, nfin2 = _split_fingers(nfin, 8)
        for n, d, g in (("M17", "outp", "xp"), ("M18", "outn", "xn")):
            D[n] = _mos("nmos", d, g, "vss", "vss", w, lo, nfin2, units)
            reasons[n] = (f"class-A driver at {i_out * 1e6:.3g} uA: gm sets p2 for the phase "
                          f"margin; L = {lo:g} um (DC gain); gm/Id from the cascode headroom")
        units, nf = _split_fingers(prm.out_fingers, 12)
        for n, d in (("M19", "outp"), ("M20", "outn")):
            D[n] = _mos("pmos", d, "ibias", "vdd", "vdd", pu["w"], pu["l"], nf, units)
            reasons[n] = f"output load: {prm.out_fingers} MB8 fingers = {i_out * 1e6:.3g} uA"
        # ---- compensation
        D["RC1"] = {"kind": "res", "p": "xp", "n": "czp", "b": "vss", "w": c.w_rc,
                    "l": round(prm.rc_l, 2), "units": prm.rc_units}
        D["RC2"] = {"kind": "res", "p": "xn", "n": "czn", "b": "vss", "w": c.w_rc,
                    "l": round(prm.rc_l, 2), "units": prm.rc_units}
        D["CC1"] = {"kind": "cap", "p": "czp", "n": "outp", "w": round(prm.cc_side, 2),
                    "l": round(prm.cc_side, 2), "units": c.cc_units}
        D["CC2"] = {"kind": "cap", "p": "czn", "n": "outn", "w": round(prm.cc_side, 2),
                    "l": round(prm.cc_side, 2), "units": c.cc_units}
        reasons["RC1"] = reasons["RC2"] = (f"Rc (rc_segment) near the zero-on-p2 value at tt 3.3 V "
                                           f"27 C ({prm.rc_units} x {prm.rc_formula_l:g} um)")
        reasons["CC1"] = reasons["CC2"] = "Cc from the UGBW limit at its worst point (top plate at the Rc node)"
        # ---- NMOS current-source leaf (vbn line) and the bias network
        w_ns = self.width(nm, c.l_mirror, self.u, c.gmid_nsrc, 0.5)
        w_ns = min(10.0, round(w_ns, 2))
        bf, ff = c.bias_fingers, c.follower_fingers
        D["MNB"] = _mos("nmos", "vbn", "vbn", "vss", "vss", w_ns, c.l_mirror, 1, bf)
        reasons["MNB"] = f"vbn diode: master of the NMOS current sources (gm/Id {c.gmid_nsrc:g} /V)"
        D["MPB1"] = _mos("pmos", "vbn", "ibias", "vdd", "vdd", pu["w"], pu["l"], 1, bf)
        D["MPB2"] = _mos("pmos", "vcn", "ibias", "vdd", "vdd", pu["w"], pu["l"], 1, bf)
        D["MPB3"] = _mos("pmos", "vb5", "ibias", "vdd", "vdd", pu["w"], pu["l"], 1, bf)
        for n, what in (("MPB1", "vbn"), ("MPB2", "vcn"), ("MPB3", "vb5")):
            reasons[n] = f"feeds the {what} diode: {bf} MB8 fingers = {bf * self.u * 1e6:.3g} uA"
        D["MNB4"] = _mos("nmos", "vcp", "vbn", "vss", "vss", w_ns, c.l_mirror, 1, bf)
        reasons["MNB4"] = "sinks the vcp diode's current from the vbn line"
        i_b = bf * self.u
        # vb5: the M5 gate the input stage was signed off with
        vb5_t = self.vb5_target
        lens = [l for l in nm.L if l >= 1.0]
        w, l = self.mb5
        D["MB5"] = _mos("nmos", "vb5", "vb5", "vss", "vss", w, l, 1, 1)
        reasons["MB5"] = f"vb5 = {vb5_t:g} V at {i_b * 1e6:.3g} uA (M5's gate, made on chip)"
        # vcn = V_fold + VGS of the NMOS cascode; vcp = VDD - (V_fold + VSG of the PMOS cascode)
        vx = nm.vgs_at(lo, prm.out_density, vocm, 0.0)
        vgs_cn = nm.vgs_at(lc, self.i_casc / wcn, max(vx - v_fold_p, 0.05), v_fold_p)
        vsg_cp = pm.vgs_at(lc, self.i_casc / wcp, max(vdd - v_fold_n - vx, 0.05), v_fold_n)
        w, l = self.diode_for(nm, i_b, v_fold_p + vgs_cn, lens)
        D["MBCN"] = _mos("nmos", "vcn", "vcn", "vss", "vss", w, l, 1, 1)
        reasons["MBCN"] = (f"vcn = {v_fold_p:g} V + VGS(M13 at {self.i_casc * 1e6:.3g} uA) = "
                           f"{v_fold_p + vgs_cn:.3f} V: dp a little below {v_fold_p:g} V at I_fold")
        w, l = self.diode_for(pm, i_b, v_fold_n + vsg_cp, [l_ for l_ in pm.L if l_ >= 1.0])
        D["MBCP"] = _mos("pmos", "vcp", "vcp", "vdd", "vdd", w, l, 1, 1)
        reasons["MBCP"] = (f"vcp = VDD - {v_fold_n + vsg_cp:.3f} V (VSG of M11 at {self.i_casc * 1e6:.3g} uA): "
                           f"dn a little above VDD - {v_fold_n:g} V at I_fold")
        # ---- feed-forward of M5's steered current I5 (input stage pin nm)
        m6 = self.ist["devices"]["M6"]
        ist_w = lambda n: (float(self.ist["devices"][n]["w"]) * int(self.ist["devices"][n].get("nf", 1))
                           * int(self.ist["devices"][n]["units"]))
        r76 = ist_w("M7") / ist_w("M6")
        u_ff = self.whole(int(m6["units"]) * c.ff_m6_share, "MFF")
        D["MFF"] = _mos("nmos", "ffp", "nm", "vss", "vss", m6["w"], m6["l"], m6.get("nf", 1), u_ff)
        reasons["MFF"] = (f"copy of M6 at {u_ff}/{m6['units']}: pulls {c.ff_m6_share:g} I5 from "
                          f"the diode MFD")
        kd = c.ff_diode_units
        D["MFD"] = _mos("pmos", "ffp", "ffp", "vdd", "vdd", pu["w"], pu["l"], 1, kd)
        reasons["MFD"] = f"diode of the feed-forward mirror ({c.ff_m6_share:g} I5)"
        u_n = self.whole(kd * (r76 / 2) / c.ff_m6_share, "MFF1")
        u_p = self.whole(kd * 0.5 / c.ff_m6_share, "MFF3")
        for n, d in (("MFF1", "dn1"), ("MFF2", "dn2")):
            D[n] = _mos("pmos", d, "ffp", "vdd", "vdd", pu["w"], pu["l"], 1, u_n)
            reasons[n] = (f"gives back to {d[:2]} the N-pair CM current {r76 / 2:.3g} I5 "
                          f"(M7/M6 = {r76:g})")
        for n, d in (("MFF3", "dp1"), ("MFF4", "dp2")):
            D[n] = _mos("pmos", d, "ffp", "vdd", "vdd", pu["w"], pu["l"], 1, u_p)
            reasons[n] = "puts into dp the P-pair current M5 took, 0.5 I5"
        # ---- CM sense: max/min source followers, one weighted rppd averager per side
        ff = c.follower_fingers
        (wn_, ln_, un_), (wp_, lp_, up_) = c.follower_n, c.follower_p
        for n, g in (("MFN1", "outp"), ("MFN2", "outn")):
            D[n] = _mos("nmos", "vdd", g, "mn", "vss", wn_, ln_, 1, un_)
        D["MFN3"] = _mos("nmos", "vdd", "vocm", "snc", "vss", wn_, ln_, 1, 2 * un_)
        reasons["MFN1"] = reasons["MFN2"] = ("NMOS followers of outp and outn on one source mn: "
                                             "mn follows the higher output")
        reasons["MFN3"] = ("NMOS reference follower of vocm: the two followers in one, at the "
                           "same current")
        for n, s_ in (("MSN1", "mn"), ("MSN3", "snc")):
            D[n] = _mos("nmos", s_, "vbn", "vss", "vss", w_ns, c.l_mirror, 1, ff)
        reasons["MSN1"] = f"the N followers' sink, {ff} fingers = {ff * self.u * 1e6:.3g} uA"
        reasons["MSN3"] = "the N reference's sink"
        for n, g in (("MFP1", "outp"), ("MFP2", "outn")):
            D[n] = _mos("pmos", "vss", g, "mp", "mp", wp_, lp_, 1, up_)
        D["MFP3"] = _mos("pmos", "vss", "vocm", "spc", "spc", wp_, lp_, 1, 2 * up_)
        reasons["MFP1"] = reasons["MFP2"] = ("PMOS followers of outp and outn on one source mp "
                                             "(body at it): mp follows the lower output")
        reasons["MFP3"] = "PMOS reference follower of vocm, body at its source"
        for n, s_ in (("MSP1", "mp"), ("MSP3", "spc")):
            D[n] = _mos("pmos", s_, "ibias", "vdd", "vdd", pu["w"], pu["l"], 1, ff)
        reasons["MSP1"] = f"the P followers' source, {ff} MB8 fingers = {ff * self.u * 1e6:.3g} uA"
        reasons["MSP3"] = "the P reference's source"
        (rw, rl), (rn, rp) = c.avg_res, c.avg_units
        for n, a_, units in (("RAN1", "mn", rn), ("RAP1", "mp", rp)):
            D[n] = {"kind": "res", "p": a_, "n": "cm", "b": "vss", "w": rw, "l": rl, "units": units}
        for n, a_, units in (("RAN2", "snc", rn), ("RAP2", "spc", rp)):
            D[n] = {"kind": "res", "p": a_, "n": "cmr", "b": "vss", "w": rw, "l": rl, "units": units}
        wgt = rp / (rn + rp)
        reasons["RAN1"] = reasons["RAP1"] = (f"weighted averager: cm = {wgt:.4f} mn + {1 - wgt:.4f} "
                                             f"mp (weights gP/(gN + gP))")
        reasons["RAN2"] = reasons["RAP2"] = "reference averager, the same weights: cmr is cm at Vd = 0"
        cn_ = round(c.avg_cap * math.sqrt(rp / rn), 2)
        D["CAN1"] = {"kind": "cap", "p": "mn", "n": "cm", "w": cn_, "l": cn_, "units": 1}
        D["CAP1"] = {"kind": "cap", "p": "mp", "n": "cm", "w": c.avg_cap, "l": c.avg_cap, "units": 1}
        reasons["CAN1"] = reasons["CAP1"] = ("bypass: the averager is capacitive at high frequency "
                                             "(plates in the resistors' weights)")
        # ---- the one CM error amplifier: PMOS and NMOS pairs (cm vs cmr) into the one diode cmn
        cu, ft = c.cm_pair_units, c.cm_tail_fingers
        i_t = ft * self.u
        D["MCP1"] = _mos("pmos", "cmn", "cm", "tcp", "vdd", c.cm_pair_w[0], c.l_cm, 1, cu)
        D["MCP2"] = _mos("pmos", "cmrn", "cmr", "tcp", "vdd", c.cm_pair_w[0], c.l_cm, 1, cu)
        D["MTP"] = _mos("pmos", "tcp", "ibias", "vdd", "vdd", pu["w"], pu["l"], 1, ft)
        D["MCN1"] = _mos("nmos", "cmx", "cm", "tcn", "vss", c.cm_pair_w[1], c.l_cm, 1, cu)
        D["MCN2"] = _mos("nmos", "cmrp", "cmr", "tcn", "vss", c.cm_pair_w[1], c.l_cm, 1, cu)
        D["MTN"] = _mos("nmos", "tcn", "vbn", "vss", "vss", w_ns, c.l_mirror, 1, ft)
        reasons["MCP1"] = "PMOS pair, sense side: into cmn"
        reasons["MCP2"] = "PMOS pair, reference side"
        reasons["MCN1"] = "NMOS pair, sense side"
        reasons["MCN2"] = "NMOS pair, reference side: mirrored into cmn"
        reasons["MTP"] = reasons["MTN"] = f"its tail, {ft} fingers = {i_t * 1e6:.3g} uA"
        u_half = self.leaves(i_t / 2, i_leaf, "MDP1")
        for n, d_, g_ in (("MDP1", "cmx", "cmx"), ("MDP2", "cmrp", "cmrp"), ("MMP", "cmn", "cmrp")):
            D[n] = _mos("pmos", d_, g_, "vdd", "vdd", wfp, lf, 1, u_half)
        reasons["MDP1"] = "sense-side load (top fold leaf)"
        reasons["MDP2"] = "reference-side diode"
        reasons["MMP"] = "its mirror: the NMOS pair's share into cmn"
        D["MDN1"] = _mos("nmos", "cmq", "cmn", "vss", "vss", wfn, lf, 1,
                         self.leaves(i_t, i_leaf, "MDN1"))
        reasons["MDN1"] = ("the one control node cmn: master of M15/M16, half of each tail at "
                           "balance (its drain held at dp's level by MDNC)")
        D["MDN2"] = _mos("nmos", "cmrq", "cmrn", "vss", "vss", wfn, lf, 1, u_half)
        reasons["MDN2"] = "reference-side load (keeps the pair balanced)"
        # ---- the slow high-gain CM path
        (sw, sl, su), (lw, ll, lu), (tw, tl, tu) = c.slow_pair, c.slow_load, c.trim
        D["MSA1"] = _mos("pmos", "cint", "cm", "tsa", "vdd", sw, sl, 1, su)
        D["MSA2"] = _mos("pmos", "sdi", "cmr", "tsa", "vdd", sw, sl, 1, su)
        D["MSAT"] = _mos("pmos", "tsa", "ibias", "vdd", "vdd", pu["w"], pu["l"], 1, c.slow_tail_fingers)
        D["MSL1"] = _mos("nmos", "sdi", "sdi", "vss", "vss", lw, ll, 1, lu)
        D["MSL2"] = _mos("nmos", "cint", "sdi", "vss", "vss", lw, ll, 1, lu)
        ci_w, ci_u = c.cint_plates
        D["CINT"] = {"kind": "cap", "p": "cint", "n": "vss", "w": ci_w, "l": ci_w, "units": ci_u}
        D["MT1"] = _mos("nmos", "dp1", "cint", "vss", "vss", tw, tl, 1, tu)
        D["MT2"] = _mos("nmos", "dp2", "cint", "vss", "vss", tw, tl, 1, tu)
        reasons["MSA1"] = ("PMOS pair, sense side: its drain is the integrating node (cm up: "
                           "cint down: fold current down)")
        reasons["MSA2"] = "PMOS pair, reference side: into the load diode"
        reasons["MSAT"] = (f"its tail, {c.slow_tail_fingers} MB8 finger(s) = "
                           f"{c.slow_tail_fingers * self.u * 1e6:.3g} uA")
        reasons["MSL1"] = "load diode (long: low gm/Id, its mismatch counts little)"
        reasons["MSL2"] = "load mirror onto cint"
        reasons["CINT"] = "integrating capacitor of the slow path (top plate cint)"
        reasons["MT1"] = reasons["MT2"] = "fold trim beside M15/M16: the slow path's share of the bottom fold"
        # ---- the vbp diode (top fold master) from the vbn line
        fb_ = c.vbp_fingers
        D["MNB5"] = _mos("nmos", "vbp", "vbn", "vss", "vss", w_ns, c.l_mirror, 1, fb_)
        reasons["MNB5"] = f"sinks the vbp diode's current ({fb_ * self.u * 1e6:.3g} uA)"
        i_bp = fb_ * self.u
        D["MBP"] = _mos("pmos", "vbq", "vbp", "vdd", "vdd", wfp, lf, 1, self.leaves(i_bp, i_leaf, "MBP"))
        reasons["MBP"] = ("vbp diode: master of the top fold M9/M10 (its drain held at dn's "
                          "level by MBPC)")
        groups = {g: list(m) for g, m in self.ist.get("groups", {}).items()}
        groups.update({
            "pfold": ["M9", "M10", "MBP"],
            "nfold": ["M15", "M16", "MDN1", "MDN2"],
            "ncasc2": ["MDNC", "MDNC2"],
            "pcasc2": ["MBPC"],
            "pcasc": ["M11", "M12"],
            "ncasc": ["M13", "M14"],
            "nout": ["M17", "M18"],
            "pload": ["M19", "M20", "MTP", "MSP1", "MSP3", "MPB1", "MPB2", "MPB3", "MSAT"],
            "nsrc": ["MNB", "MNB4", "MNB5", "MTN", "MSN1", "MSN3"],
            "ncmamp": ["MCN1", "MCN2"],
            "pcmamp": ["MCP1", "MCP2"],
            "pcmload": ["MDP1", "MDP2", "MMP"],
            "nfollow": ["MFN1", "MFN2", "MFN3"],
            "ravg": ["RAN1", "RAN2", "RAP1", "RAP2"],
            "rcomp": ["RC1", "RC2"],
            "ccomp": ["CC1", "CC2"],
            "pslow": ["MSA1", "MSA2"],
            "nslowload": ["MSL1", "MSL2"],
            "cint": ["CINT"],
        })
        # left out of the groups: the P followers (bodies on their own sources, each in a
        # well of its own), the feed-forward mirror and the trims (odd unit counts the
        # tiler would have to cut), the two bypass plates (unequal sides)
        replicas = ("MDNC", "MDNC2", "MBPC")

        def cut(done: bool):
            for g, members in groups.items():
                if g in self.ist.get("groups", {}) or done != any(m in replicas for m in members):
                    continue
                for n in split_for_centroid(D, members):
                    reasons[n] += "; two leaves per finger group, so that its group tiles common-centroid"
        cut(False)
        # ---- cascode replicas (after the cut: leaves of M13/M11 as drawn), by current ratio
        m13, m11 = D["M13"], D["M11"]
        i_c = self.i_fold                                     # each cascode's current
        D["MDNC"] = dict(m13, d="cmn", g="vcn", s="cmq",
                         units=self.whole(m13["units"] * i_t / i_c, "MDNC"))
        D["MDNC2"] = dict(m13, d="cmrn", g="vcn", s="cmrq",
                          units=self.whole(m13["units"] * i_t / 2 / i_c, "MDNC2"))
        D["MBPC"] = dict(m11, d="vbp", g="vcp", s="vbq",
                         units=self.whole(m11["units"] * i_bp / i_c, "MBPC"))
        reasons["MDNC"] = "cascode of MDN1 (M13's leaf), gate vcn as M13: MDN1 sees M15's VDS"
        reasons["MDNC2"] = "its cascode"
        reasons["MBPC"] = "cascode of MBP (M11's leaf), gate vcp as M11: MBP sees M9's VDS"
        cut(True)
        operating = {"ibias": self.ibias, "vdd": NOMINAL["vdd"], "vocm": vocm,
                     "vocm_rule": "VDD/2", "fold_n": v_fold_n, "fold_p": v_fold_p,
                     "vb5": vb5_t}
        return Plan(devices=D, groups=groups, operating=operating, choices=c,
                    reasons=reasons, ladder=prm.ladder)

    # ---- input-stage gm over the points (needs only the input stage and vb5)
    def gm_tot_at(self, p: dict, vb5: float | None = None) -> float:
        """gm_tot (S) of the input stage at Vcm = VDD/2 at point ``p`` (folds at 0.4 V)."""
        mos, vdd, temp = p["mos"], float(p["vdd"]), float(p["temp"])
        nm, pm = self.tables.get("nmos", mos, temp), self.tables.get("pmos", mos, temp)
        plan = self._ist_plan
        if vb5 is None:
            d = plan.devices["MB5"]
            vb5 = nm.diode("MB5", d["l"], d["w"] * d["nf"] * d["units"],
                           self.c.bias_fingers * self.u).vgs
        vfb, vft = float(self.op_in["fold_p"]), vdd - float(self.op_in["fold_n"])
        sp = input_split(plan, self.tables, mos, temp, vdd, vdd / 2, vb5, vfb, vft, self.ibias)
        gm = 0.0
        if sp["i_p"] > 1e-4 * self.i_tail:
            gm += pm.op("M3", plan.l("M3"), plan.wt("M3"), sp["i_p"] / 2, sp["tailp"] - vfb,
                        vdd - sp["tailp"]).gm
        if sp["i_n"] > 1e-4 * self.i_tail:
            gm += nm.op("M1", plan.l("M1"), plan.wt("M1"), sp["i_n"] / 2, vft - sp["tailn"],
                        sp["tailn"]).gm
        return gm

    def gm_tot_nominal(self) -> float:
        return self.gm_tot_at(self.nom)

    # ---- the procedure
    def choose_fold_gmid(self, lf: float) -> float:
        """Lowest gm/Id of the fold leaves whose VDSAT fits V_fold - margin at every
        (corner, temperature), NMOS and PMOS (a missing VDSAT, nan, does not fit)."""
        c = self.c
        i_leaf = self.i_fold / c.fold_leaves
        for gmid in sorted(c.gmid_fold):
            ok = True
            for kind, v_f in (("nmos", float(self.op_in["fold_p"])), ("pmos", float(self.op_in["fold_n"]))):
                nom = self.tables.get(kind, NOMINAL["mos"], NOMINAL["temp"])
                w = min(10.0, round(i_leaf / nom.id_w_at_gmid(lf, gmid, v_f), 2))
                for p in self.points:
                    t = self.tables.get(kind, p["mos"], p["temp"])
                    vgs = t.vgs_at(lf, i_leaf / w, v_f, 0.0)
                    if not t.at("VDSAT", lf, vgs, v_f, 0.0) <= v_f - c.fold_sat_margin:
                        ok = False
                        break
                if not ok:
                    break
            if ok:
                return gmid
        raise SizingError(f"no fold-source gm/Id in {c.gmid_fold} fits the fold headroom")

    def cascode_margin(self, plan: Plan, p: dict) -> float:
        """VDS - VDSAT (V) of the NMOS cascode at point ``p``: x = VGS(M17) against
        dp = vcn - VGS(M13) (the fold node the vcn diode sets)."""
        vdd, nm = float(p["vdd"]), self.tables.get("nmos", p["mos"], p["temp"])
        d17, dc, db = plan.devices["M17"], plan.devices["M13"], plan.devices["MBCN"]
        i_out = plan.wt("M19") / plan.wt("MB8") * self.ibias
        vx = nm.vgs_at(d17["l"], i_out / plan.wt("M17"), vdd / 2, 0.0)
        vcn = nm.diode("MBCN", db["l"], plan.wt("MBCN"), self.i_b).vgs
        vfb = _iterate(lambda v: max(0.02, vcn - nm.vgs_at(dc["l"], self.i_casc / plan.wt("M13"),
                                                            max(vx - v, 0.02), v)), 0.4)
        vgs = nm.vgs_at(dc["l"], self.i_casc / plan.wt("M13"), max(vx - vfb, 0.02), vfb)
        return (vx - vfb) - nm.at("VDSAT", dc["l"], vgs, max(vx - vfb, 0.02), vfb)

    def choose_out_density(self, prm: Params) -> float:
        """Highest gm/Id of the output NMOS (A/um at tt 27 C) that keeps the NMOS cascode
        saturated by ``sat_margin`` at every point."""
        lo = self.c.gain_ladder[prm.ladder][2]
        for gmid in self.c.gmid_out:
            dens = self.nm.id_w_at_gmid(lo, gmid, NOMINAL["vdd"] / 2)
            plan = self.plan(replace(prm, out_density=dens))
            from .steps import worst_value
            if worst_value([self.cascode_margin(plan, p) for p in self.points], "min") \
                    >= self.c.sat_margin:
                return dens
        raise SizingError("no output-NMOS gm/Id keeps the NMOS cascode saturated")

    def choose_cc(self) -> tuple:
        """(plate side um, worst point, gm_tot there S): Cc = min over the points of
        gm_tot / (2 pi UGBW_target margin k_cap), k_cap = the point's C / cap_typ 27 C's. A
        point with no gm_tot (nan) is the worst and stops the sizing (SizingError)."""
        from .steps import missing, worst_of
        f_t = self.t["ugbw"] * 1e6 * self.c.ugbw_margin
        ref = self.pas[(self.nom["res"], self.nom["cap"], NOMINAL["temp"])]
        cand = []
        for p in self.points:
            gm = self.gm_tot_at(p)
            k = self.pas[(p["res"], p["cap"], float(p["temp"]))].c_area / ref.c_area
            cand.append((gm / (2 * math.pi * f_t * k), (p, gm)))
        need, at = worst_of(cand, "min", key=lambda c: c[0])
        if missing(need):
            raise SizingError(f"no gm_tot at {label(at[0])}: Cc cannot be sized")
        c_unit = need / self.c.cc_units
        a, b = ref.c_area, 4 * ref.c_perim               # a s^2 + b s = c_unit
        side = (-b + math.sqrt(b * b + 4 * a * c_unit)) / (2 * a)
        side = math.floor(side / 0.05) * 0.05            # round down: C no larger
        if side < 1.14:
            raise SizingError(f"Cc = {need:.3g} F needs plates below the MIM minimum")
        return side, at[0], at[1]

    def rc_for(self, plan: Plan, prm: Params) -> Params:
        """Rc as drawn (``rc_segment``: rppd segment length and count, the value the design
        was signed off with in simulation) and, beside it, the length (``rc_formula_l``,
        um, same count) that puts the zero on p2 at the nominal point:
        Rc = (1/gm_out) (1 + (C1 + CL')/Cc + C1 CL'/Cc^2), CL' with the sense followers'
        gates; the phase margin is predicted with the drawn Rc at every point."""
        r = analyse(plan, self.nom, self.tables, self.pas)
        gm, c1, cl, cc = r.dm["gm_out"], r.dm["c1"], r.dm["cl"], r.dm["cc"]
        rc = (1 / gm) * (1 + (c1 + cl) / cc + c1 * cl / cc ** 2)
        ps = self.pas[(self.nom["res"], self.nom["cap"], NOMINAL["temp"])]
        l_seg, n = self.c.rc_segment
        l = (rc / n - ps.r_ends) / ps.r_per_um
        if not 0.5 <= l_seg <= self.c.rc_seg_max:
            raise SizingError(f"rc_segment {l_seg} um is outside 0.5 .. {self.c.rc_seg_max} um")
        return replace(prm, rc_l=float(l_seg), rc_units=int(n), rc_formula_l=round(l, 2))

    def evaluate(self, prm: Params) -> tuple:
        """(plan, [PointResult at every point]) with Rc from :meth:`rc_for`."""
        plan = self.plan(prm)
        prm = self.rc_for(plan, prm)
        plan = self.plan(prm)
        return prm, plan, [analyse(plan, p, self.tables, self.pas) for p in self.points]

    def out_ok(self, res) -> bool:
        """The output stage is large enough when, at every point: both loops' phase margin
        is the limit plus margin; the UGBW row is met; p2 alone is at or above the UGF
        (``p2_over_ugf``: the zero cancels p2 only near the nominal point); and the output
        stage slews no slower than the first stage. A missing figure (nan) at any point
        is not large enough."""
        c = self.c
        for r in res:
            if not r.figures["phase_margin"] >= self.t["phase_margin"] + c.pm_margin:
                return False
            if not r.figures["ugbw"] >= self.t["ugbw"]:
                return False
            if not r.poles["p2"] >= c.p2_over_ugf * 2 * math.pi * r.dm["ugf"]:
                return False
            if not r.dm["sr_out"] >= r.dm["sr_stage1"]:
                return False
        return True

    def search_out(self, prm: Params) -> tuple:
        """Smallest output current (unit fingers) that meets the phase margin of both loops at
        every point (doubling, then bisection; kept in ``out_fingers_search``), at least
        ``out_fingers_min``, even."""
        prm = replace(prm, out_density=self.choose_out_density(prm))
        lo, hi = None, None
        f = 8
        cache = {}
        while f <= self.c.max_out_fingers:
            cache[f] = self.evaluate(replace(prm, out_fingers=f))
            if self.out_ok(cache[f][2]):
                hi = f
                break
            lo = f
            f *= 2
        if hi is None:
            return None
        lo = lo or 1
        while hi - lo > 1:
            mid = (lo + hi) // 2
            cache[mid] = self.evaluate(replace(prm, out_fingers=mid))
            if self.out_ok(cache[mid][2]):
                hi = mid
            else:
                lo = mid
        least = hi
        hi = max(hi, self.c.out_fingers_min)
        if hi % 2:                               # even count: the load splits into units
            hi += 1
        if hi not in cache:
            cache[hi] = self.evaluate(replace(prm, out_fingers=hi))
        p_, plan, res = cache[hi]
        return replace(p_, out_fingers_search=least), plan, res

    def run(self) -> "Sizing":
        c, t = self.c, self.t
        side, cc_at, cc_gm = self.choose_cc()
        self.log.append(f"Cc plate {side:.2f} um from gm_tot {cc_gm * 1e6:.1f} uS at {label(cc_at)}")
        for ladder in range(len(c.gain_ladder)):
            lf = c.gain_ladder[ladder][1]
            gmid_f = self.choose_fold_gmid(lf)
            found = self.search_out(Params(ladder=ladder, cc_side=side, fold_gmid=gmid_f))
            if found is None:
                raise SizingError("no output current up to "
                                  f"{c.max_out_fingers} fingers meets the phase margin")
            prm, plan, res = found
            from .steps import worst_value
            gain = worst_value([r.figures["dc_gain"] for r in res], "min")
            cmfb = worst_value([r.figures["cmfb_gain"] for r in res], "min")
            self.log.append(f"ladder {ladder} {c.gain_ladder[ladder]}: I_out {prm.out_fingers} "
                            f"fingers (the phase margin needs {prm.out_fingers_search}), worst DC "
                            f"gain {gain:.1f} dB, CMFB {cmfb:.1f} dB; Rc {prm.rc_units} x "
                            f"{prm.rc_l:g} um drawn, {prm.rc_units} x {prm.rc_formula_l:g} um puts "
                            f"the zero on p2 at tt 3.3 V 27 C")
            if gain >= t["dc_gain"] + c.gain_margin and cmfb >= t["cmfb_gain"] + c.cmfb_margin:
                break
        else:
            raise SizingError(f"no length ladder step meets DC gain {t['dc_gain']} dB and "
                              f"CMFB gain {t['cmfb_gain']} dB with their margins")
        check_supply(res, t, c)
        clipped = sum(len(m.clipped) for m in self.tables._cache.values())
        if clipped:
            self.log.append(f"{clipped} look-ups asked for a bias beyond the tables' VDS/VSB "
                            f"range and were read at its edge")
        return Sizing(plan=plan, params=prm, results=res, points=self.points, targets=dict(t),
                      choices=c, log=list(self.log), cc_worst=(cc_at, cc_gm))


def check_supply(results: list, targets: dict, choices: Choices) -> float:
    """The largest branch-current sum over the points (uA); raises SizingError when it
    is over ``supply_use`` times the supply limit (the sizing keeps that much margin) or
    missing at a point (nan: the largest of all)."""
    from .steps import worst_value
    supply = worst_value([r.figures["supply_current"] for r in results], "max")
    if not supply <= choices.supply_use * targets["supply_current"]:
        raise SizingError(f"the branch currents sum to {supply:.1f} uA, over "
                          f"{choices.supply_use:g} x the {targets['supply_current']:g} uA limit")
    return supply


@dataclass
class Sizing:
    """The outcome: the plan (devices), its parameters, and the analysis at every point."""
    plan: Plan
    params: Params
    results: list
    points: list
    targets: dict
    choices: Choices
    log: list
    cc_worst: tuple
    gm_variation: list | None = None      # % per point, from analysis.gm_regions

    def at(self, p: dict) -> PointResult:
        for r in self.results:
            q = r.point
            if q["mos"] == p["mos"] and float(q["vdd"]) == float(p["vdd"]) and \
                    float(q["temp"]) == float(p["temp"]):
                return r
        raise KeyError(label(p))

    @property
    def nominal(self) -> PointResult:
        return self.at(NOMINAL)


def size(kit: Kit, spec, overrides: dict | None = None, choices: Choices | None = None,
         lookup=None, pas: dict | None = None, tables: Tables | None = None,
         workers: int = 2, with_cm_rows: bool = True) -> Sizing:
    """Size the FDA from the spec's limits (``overrides``: row id -> limit, what-if);
    ``with_cm_rows``: predict the four CM rows at every point too (:func:`cm_rows`)."""
    choices = choices or Choices.of(spec)
    targets = targets_from_spec(spec, overrides)
    for rid in ("dc_gain", "ugbw", "phase_margin", "supply_current", "cmfb_gain"):
        if targets.get(rid) is None:
            raise SizingError(f"row {rid} has no limit")
    points = pvt_points(spec)
    tables = tables or Tables(kit, lookup)
    if pas is None:
        pas = passives(kit, choices.w_rc, sorted({float(p["temp"]) for p in points}),
                       {(p["res"], p["cap"]) for p in points}, workers=workers)
    sz = Sizer(kit, spec, targets, choices, tables, pas, points).run()
    if with_cm_rows:
        add_cm_rows(sz, tables, pas, spec)
    return sz


def add_cm_rows(sz: "Sizing", tables: Tables, pas: dict, spec) -> None:
    """The four CM rows (:func:`cm_rows`) into each point's figures; their working into
    the point's ``cm["rows"]``."""
    for r in sz.results:
        d = cm_rows(sz.plan, r, tables, pas, spec)
        r.cm["rows"] = d.pop("_cm_detail")
        r.figures.update(d)


# ------------------------------------------------------------------ design file
def _num(x: float) -> str:
    """``x`` as ``{:g}`` writes it, with the mantissa's dot that YAML 1.1 needs to read an
    exponent form as a number (``5e-12`` is a string there, ``5.0e-12`` a float)."""
    s = f"{x:g}"
    m, e = s.split("e") if "e" in s else (s, None)
    return s if e is None or "." in m else f"{m}.0e{e}"


def _flow(d: dict, keys) -> str:
    def val(v):
        return _num(v) if isinstance(v, float) else str(v)
    return "{" + ", ".join(f"{k}: {val(d[k])}" for k in keys if k in d) + "}"


_KEYS = {"nmos": ("kind", "d", "g", "s", "b", "w", "l", "nf", "units"),
         "pmos": ("kind", "d", "g", "s", "b", "w", "l", "nf", "units"),
         "res": ("kind", "p", "n", "b", "w", "l", "units"),
         "cap": ("kind", "p", "n", "w", "l", "units")}

#: the signed-off input stage: one instance (``IN``) of the cell ``input_stage``, its pins on
#: the FDA's nets of the same names (vb5 is made on chip by MB5)
INPUT_STAGE = ("input_stage", "IN", ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "MB8", "M8"))

_SECTIONS = (
    ("input stage (designs/input_stage.yaml, unchanged; vb5 made on chip by MB5, its nm "
     "brought out for the feed-forward)", INPUT_STAGE[2]),
    ("folded cascode: top fold fixed by bias, bottom fold set by the one CMFB node cmn",
     ("M9", "M10", "M11", "M12", "M13", "M14", "M15", "M16")),
    ("feed-forward of M5's steered current I5 (input stage pin nm): the folds see a constant "
     "CM current", ("MFF", "MFD", "MFF1", "MFF2", "MFF3", "MFF4")),
    ("class-A output stage per side", ("M17", "M18", "M19", "M20")),
    ("Miller compensation: Rc (rppd segments in series) and Cc (cap_cmim plates in parallel)",
     ("RC1", "RC2", "CC1", "CC2")),
    ("CMFB sense: max/min source followers (N pair on one source: the higher output; P pair "
     "on one source: the lower output), one weighted rppd averager of the two",
     ("MFN1", "MFN2", "MFN3", "MSN1", "MSN3", "MFP1", "MFP2", "MFP3", "MSP1", "MSP3",
      "RAN1", "RAP1", "RAN2", "RAP2", "CAN1", "CAP1")),
    ("the one CM error amplifier: a PMOS pair and an NMOS pair, both cm vs cmr, whose "
     "currents sum in the one diode cmn",
     ("MCP1", "MCP2", "MTP", "MDN2", "MDNC2", "MCN1", "MCN2", "MTN", "MDP1", "MDP2", "MMP",
      "MDN1", "MDNC")),
    ("slow high-gain CM path beside the fast one: an OTA (cm vs cmr) integrating on cint "
     "trims the bottom fold through MT1/MT2; it holds cm = cmr at DC",
     ("MSA1", "MSA2", "MSAT", "MSL1", "MSL2", "CINT", "MT1", "MT2")),
    ("bias network from the reference current at pin ibias (MB8 above)",
     ("MPB1", "MPB2", "MPB3", "MNB", "MNB4", "MNB5", "MBP", "MBPC", "MB5", "MBCN", "MBCP")),
)

#: devices kept out of the matched groups, and why (written as a comment under groups)
UNGROUPED = (("MFP1", "MFP2", "MFP3"), "the P followers: bodies on their own sources, a well each"), \
    (("MFD", "MFF1", "MFF2", "MFF3", "MFF4"), "the feed-forward mirror: odd unit counts"), \
    (("MT1", "MT2"), "the trims: one leaf each"), \
    (("CAN1", "CAP1"), "the bypass plates: unequal sides")

COMMAND = "make size  (python3 -m lithe_tiler.sizing)"


def design_text(sz: "Sizing", predictions: dict) -> str:
    """``designs/fda.yaml`` as text: header, pins, devices (one leaf line each, with its
    reason), groups, operating point, rationale and the predicted figures."""
    plan = sz.plan
    cell, inst, ist_devs = INPUT_STAGE
    ist = _input_stage_raw()
    names = [n for _, ns in _SECTIONS for n in ns]
    if sorted(names) != sorted(plan.devices):
        raise SizingError(f"device sections and plan differ: "
                          f"{sorted(set(names) ^ set(plan.devices))}")
    lines = [
        "# Fully differential amplifier of \"Constant transconductance rail-to-rail FDA design with continuous time common-mode feedback\" (sec. 1.4, Fig. 4) on sg13_hv, sized on paper.",
        f"# GENERATED by `{COMMAND}` from specs/fda.yaml and the device",
        "# characterisation tables; do not edit: change the spec or lithe_tiler/sizing.py.",
        "# Each MOS device is `units` identical leaves of `nf` fingers, `w` um per finger,",
        "# `l` um long; a res (rppd) is `units` segments in series, each w x l um; a cap",
        "# (cap_cmim, p = top plate) is `units` plates of w x l um in parallel.",
        "# The predicted figures and the reasons are in reports/hand_analysis.md.",
        f"cell: {CELL}",
        f"pins: [{', '.join(PINS)}]",
        "supply: {pos: vdd, neg: vss}",
        "# sub-cells of ours: each pin of the sub-cell on a net of this cell",
        "instances:",
        f"  # {_SECTIONS[0][0]}",
        f"  {inst}: {{cell: {cell}, pins: {{{', '.join(f'{q}: {q}' for q in ist['pins'])}}}}}",
        "devices:",
    ]
    width = max(len(n) for n in names) + 1
    for title, ns in _SECTIONS:
        if ns == ist_devs:
            continue
        lines.append(f"  # ---- {title}")
        last = None
        for n in ns:
            d = plan.devices[n]
            why = plan.reasons.get(n, "")
            if why and why != last:
                lines.append(f"  # {why}")
            last = why
            lines.append(f"  {(n + ':').ljust(width)} {_flow(d, _KEYS[d['kind']])}")
    lines.append("# matched groups, each tiled as one common-centroid array")
    lines.append("groups:")
    for g, m in plan.groups.items():
        if g not in ist.get("groups", {}):
            lines.append(f"  {g}: [{', '.join(m)}]")
    for ns, why in UNGROUPED:
        lines.append(f"  # not grouped: {', '.join(ns)} ({why})")
    lines.append("operating:")
    op = plan.operating
    lines.append(f"  ibias: {_num(op['ibias'])}      # A, sunk from pin ibias by the bench")
    lines.append(f"  vdd: {op['vdd']:g}          # V, nominal supply")
    lines.append(f"  vocm: {op['vocm']:g}        # V, output common mode at the nominal supply (VDD/2)")
    lines.append(f"  vb5: {op['vb5']:g}          # V, M5 gate, made on chip by MB5 (input stage's value)")
    lines.append(f"  fold_n: {op['fold_n']:g}       # V below VDD: the N-pair drains (dn1/dn2)")
    lines.append(f"  fold_p: {op['fold_p']:g}       # V above VSS: the P-pair drains (dp1/dp2)")
    lines.append(f"  cl: {_num(LOAD_F)}        # F, load per output side the rows are held at")
    c = sz.choices
    rat = {
        "method": "gm/Id with the kit's characterisation tables at every PVT point; "
                  "formulas in lithe_tiler/sizing.py, figures in reports/hand_analysis.md",
        "choices": {k: (list(v) if isinstance(v, tuple) else v)
                    for k, v in c.__dict__.items() if k in REASONS},
        "why": dict(REASONS),
        "log": list(sz.log),
    }
    lines.append("rationale:")
    for ln in yaml.safe_dump(rat, sort_keys=False, width=100, default_flow_style=False).splitlines():
        lines.append("  " + ln)
    lines.append("predicted:")
    pred = {rid: {k: v for k, v in r.items() if k in ("tt", "worst", "worst_at", "unit")}
            for rid, r in predictions.items()}
    for ln in yaml.safe_dump(pred, sort_keys=False, width=100, default_flow_style=None).splitlines():
        lines.append("  " + ln)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ predictions per row
FORMULAS = {
    "dc_gain": "A0 = gm_tot R1 gm_out R2; R1 = R_up || R_dn, R = r_o,c + R_s (1 + (g_m,c + g_mb,c) r_o,c), "
               "1/R_s = g_ds of M9 + M1 + MFF1 (top), of M15 + M3 + MFF3 + MT1 (bottom: the trim in "
               "triode counts); R2 = 1/(g_ds,M17 + g_ds,M19)",
    "ugbw": "unity-gain frequency of T_dm(s) = [gm_n/(1+s/p_ft) + gm_p/(1+s/p_fb)] R1 A2 (1+s/z) / "
            "((1+s/p1)(1+s/p2)(1+s/p3)); first order gm_tot/(2 pi Cc)",
    "phase_margin": "180 + arg T at |T| = 1, worse of T_dm and T_cm; p2 = gm_out Cc/(C1 CL' + Cc (C1+CL')), "
                    "z = 1/(Cc (Rc - 1/gm_out)), p3 = 1/(Rc C1), fold poles (g_m+g_mb)/C_fold; "
                    "T_cm(s) = z_stage(s) sense(s) [fast(s) + slow(s)]/(1 + s/p_fb): follower poles "
                    "g/C at mn and mp, the averager's zero 1/(R C_by) and pole 1/(R (C_by + C_gates)), "
                    "the pole at cmn g_m,MDN1/C_cmn, the NMOS pair's mirror pole, and on the slow path "
                    "its load mirror's pole and the integrator 1/(r_int C_int)",
    "gm_variation": "(max - min)/mean of gm_tot over Vcm 0..VDD (analysis.gm_regions)",
    "supply_current": "sum of the branch currents drawn from vdd (mirror ratios of the 2.5 uA reference)",
    "cmfb_gain": "T_cm(0) = a_cm (G_fast + G_slow) R1 gm_out R2; a_cm = w_N a_fN + (1 - w_N) a_fP "
                 "(max/min followers into the weighted averager); G_fast = (gm_M15/gm_MDN1) (gm_MCP1 + "
                 "(gm_MMP/gm_MDP2) gm_MCN1)/2 (both pairs into the diode cmn); G_slow = gm_MSA (1 + "
                 "gm_MSL2/gm_MSL1)/2 r_int gm_MT, r_int = 1/(g_ds,MSA1 + g_ds,MSL2) (the integrating node at DC)",
    "balanced_cm": "|dCM_sense(Vd) + V_os/a_cm + I_unc/(G_fast + G_slow) + I_L R2/T_cm(0)| in the balanced unit: "
                   "Vd = (1.5 - 0.5) V x r_f/r_in, input CM (1.0 V + Vocm)/2, I_L = (Vocm - input CM)/r_f; "
                   "dCM_sense(Vd) = the output CM shift that keeps w_N mn + (1 - w_N) mp at its Vd = 0 value "
                   "(max/min followers, tables, the averager's current), V_os = (k_a - k_l) I_MSA/gm_MSA the "
                   "slow path's systematic offset (k = 1 + (g_ds/I_D) dV_DS of its pair and load)",
    "icm_cm_error": "largest over input CM 0..VDD (7 steps) of |V_os/a_cm + I_unc/(G_fast + G_slow)|, I_unc = "
                    "(I_MFF1 - I_N/2) + (I_MFF3 - I5/2) the steering current the feed-forward leaves",
    "swing_ratio": "2 min(VDD - VDSAT,M19 - Vocm, Vocm - VDSAT,M17) / required swing (2.0 V at 3.0 V, 2.2 V at "
                   "3.3 V); zero if a follower's headroom (Vocm - VGS_N - VDSAT,MSN1, VDD - VDSAT,MSP1 - Vocm "
                   "- VSG_P) is negative",
    "swing_cm_move": "largest |dCM_sense(Vd)| over |Vd| up to the required swing (12 steps): the max/min "
                     "sensing's residual of w_N a_fN - (1 - w_N) a_fP and of the followers' current doubling",
    "slew": "differential: min(2 min(I_pair/2, I_casc)/Cc, 2 I_out/(CL + Cc))",
    "noise": "white, input-referred, differential: sqrt(2 * 4kT sum(n gamma g_m)) / gm_tot over the "
             "pair and fold-source devices (flicker not predicted)",
    "output_swing": "at 3.0 V: 4 min(VDD - VDSAT,M19 - Vocm, Vocm - VDSAT,M17) (differential Vpp)",
    "area": "drawn MOS gate and rppd area x density_factor + MIM plate area x mim_factor",
    "psrr": "not predicted by hand: with matched halves the differential output rejects the "
            "supply entirely; the figure is set by mismatch (Monte Carlo)",
    "cmrr": "not predicted by hand: with matched halves it is unbounded; the figure is set by "
            "mismatch (Monte Carlo)",
}
EXTRA_ROWS = {"output_swing": {"unit": "Vpp", "sense": "min", "text": "Output swing, differential, at 3.0 V"}}


def drawn_area(plan: Plan) -> tuple:
    """Drawn device area (um^2): (MOS gate area W L of every leaf plus rppd bodies,
    MIM plates)."""
    a, m = 0.0, 0.0
    for d in plan.devices.values():
        if d["kind"] in ("nmos", "pmos"):
            a += d["w"] * d["nf"] * d["units"] * d["l"]
        elif d["kind"] == "res":
            a += d["w"] * d["l"] * d["units"]
        else:
            m += d["w"] * d["l"] * d["units"]
    return a, m


def predictions(sz: Sizing, spec, gm_variation: list | None = None) -> dict:
    """Per row (every spec row, plus the output swing): tt value (tt 3.3 V 27 C), worst
    value and its point (a point with no figure, nan, is the worst, and does not meet the
    limit), unit, limit, binding, whether the worst meets the limit, formula."""
    from .steps import worst_of
    out = {}
    nom = sz.nominal
    rows = dict(spec.rows)
    for rid, row in list(rows.items()) + [(k, None) for k in EXTRA_ROWS]:
        unit = row.unit if row else EXTRA_ROWS[rid]["unit"]
        sense = row.sense if row else EXTRA_ROWS[rid]["sense"]
        e = {"unit": unit, "sense": sense, "limit": row.limit if row else None,
             "binding": bool(row and row.binding),
             "spec_row": row is not None, "formula": FORMULAS.get(rid, ""),
             "tt": None, "worst": None, "worst_at": None, "meets": None, "note": ""}
        vals = None
        if rid in nom.figures and rid != "output_swing":
            vals = [(r.figures[rid], r.point) for r in sz.results]
        elif rid == "output_swing":
            vals = [(r.figures[rid], r.point) for r in sz.results if float(r.point["vdd"]) == SWING_VDD]
            e["tt"] = round(nom.figures[rid], 4)
            e["note"] = f"tt column at {NOMINAL['vdd']} V; worst over the {SWING_VDD} V points"
        elif rid == "gm_variation":
            if gm_variation is None:
                e["note"] = GM_REGION_NOTE
            else:
                vals = [(v, p) for v, p in gm_variation]
                e["note"] = GM_REGION_NOTE
        elif rid == "area":
            a, m = drawn_area(sz.plan)
            est = a * sz.choices.density_factor + m * sz.choices.mim_factor
            e["tt"] = e["worst"] = round(est, 1)
            e["worst_at"] = "layout"
            e["note"] = (f"MOS gates and rppd {a:.0f} um^2 x {sz.choices.density_factor:g} + "
                         f"MIM plates {m:.0f} um^2 x {sz.choices.mim_factor:g}")
        else:
            e["note"] = FORMULAS.get(rid, "")
        if vals:
            v, p = worst_of(vals, sense, key=lambda x: x[0])
            e["worst"], e["worst_at"] = round(float(v), 4), label(p)
            if e["tt"] is None:
                tt = [x for x, q in vals if q["mos"] == NOMINAL["mos"] and
                      float(q["vdd"]) == NOMINAL["vdd"] and float(q["temp"]) == NOMINAL["temp"]]
                e["tt"] = round(float(tt[0]), 4) if tt else None
        if row is not None and row.limit is not None and e["worst"] is not None:
            e["meets"] = bool(row.passes(e["worst"]))
        out[rid] = e
    return out


def gm_variation_from_regions(kit: Kit, points: list[dict]) -> list:
    """``[(gm variation %, point)]`` at every point from the region analysis
    (:func:`lithe_tiler.analysis.gm_regions`, proven against the gm bench)."""
    from . import analysis as A
    pts = [{"mos": p["mos"], "vdd": float(p["vdd"]), "temp": float(p["temp"])} for p in points]
    return [(100.0 * A.regions(c).variation, p) for p, c in zip(pts, A.gm_regions(kit, pts))]


def check_predictions(spec, preds: dict) -> list[str]:
    """Failures of the binding rows by their predicted worst figure (the spec's own
    ``Row.passes``); a binding row with no prediction is only listed when it is not the
    region-analysis row."""
    bad = []
    for rid, row in spec.rows.items():
        if not row.binding:
            continue
        e = preds.get(rid)
        if e is None or e["worst"] is None:
            if rid != "gm_variation":
                bad.append(f"{rid}: no prediction")
            continue
        if not row.passes(e["worst"]):
            bad.append(f"{rid}: predicted {e['worst']:g} {row.unit} at {e['worst_at']} "
                       f"misses {'>=' if row.sense == 'min' else '<='} {row.limit:g}")
    return bad


# ------------------------------------------------------------------ the operating-point bench
OP_NODES = ("xp", "xn", "outp", "outn", "dp1", "dp2", "dn1", "dn2", "tailp", "tailn", "nm",
            "vb5", "vcn", "vcp", "vbn", "ibias", "vbp", "ffp", "mn", "mp", "cm", "cmr", "cmn",
            "tcp", "tcn", "cint")


@dataclass
class OpBench:
    """One ngspice operating point of the FDA: supply current (A), node voltages (V), and
    per MOS device (leaf 0) ids, vds, vgs, vdss, vth (A, V), gm, gds (S)."""
    i_vdd: float
    nodes: dict
    devices: dict
    point: dict
    run_dir: Path

    def branch_sum(self, design) -> float:
        """Sum over the devices with a channel terminal on vdd of units x |ids| (A):
        every current the cell draws from vdd (gates draw none)."""
        return sum(d.units * abs(self.devices[d.name]["ids"])
                   for _, d in design.channel_on(design.supply["pos"]))


def nodeset_of(r: PointResult) -> dict:
    """Node voltages of the hand analysis, as the bench's .nodeset (V)."""
    n = r.nodes
    out = {"xp": n["xp"], "xn": n["xp"], "outp": n["out"], "outn": n["out"], "czp": n["xp"],
           "czn": n["xp"], "dp1": n["dp"], "dp2": n["dp"], "dn1": n["dn"], "dn2": n["dn"]}
    for k in ("tailp", "tailn", "nm", "vb5", "vcn", "vcp", "vbn", "ibias", "vbp", "vbq", "ffp",
              "mn", "mp", "snc", "spc", "cm", "cmr", "cmn", "cmq", "cmrn", "cmrq", "cmx",
              "cmrp", "tcp", "tcn", "tsa", "sdi", "cint"):
        out[k] = n[k]
    return out


def run_op(kit: Kit, design, run_dir: Path, point: dict | None = None,
           nodeset: dict | None = None) -> OpBench:
    """Render the cell (X style) and run ``benches/fda_op.sp.j2`` once (sim.run_one) at
    ``point`` (a PVT point with its RES and CAP corners, as :func:`pvt_points` gives)."""
    from .netlist import render_cell
    p = dict(point or {})
    res, cap = p.get("res"), p.get("cap")
    if res is None or cap is None or "mos" not in p:
        raise SizingError(f"run_op needs a PVT point with its RES/CAP corners, not {point!r}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    net = run_dir / f"{design.cell}.sp"
    net.write_text(render_cell(design, "x"))
    name, ports = sim.subckt_ports(net, required=PINS)
    if sorted(ports) != sorted(PINS):
        raise SizingError(f"{net.name}: pins {ports}, the bench drives {list(PINS)}")
    lib, section = sim.model_lib(kit, p["mos"])
    rc, cc = kit.res_corners[res], kit.cap_corners[cap]
    vdd = float(p["vdd"])
    mos = [(path, d) for path, d in design.flat_devices() if d.kind in ("nmos", "pmos")]
    deck = sim.render_bench(
        "fda_op", netlist=sim.CELL_FILE, cell=name, ports=ports, lib=lib, section=section,
        res_lib=str(kit.models_dir / rc.lib), res_section=rc.section,
        cap_lib=str(kit.models_dir / cc.lib), cap_section=cc.section, vdd=vdd,
        temp=float(p["temp"]), ibias=float(design.operating["ibias"]), vocm=vdd / 2,
        vin=vdd / 2, cl=LOAD_F, nodeset=nodeset or {}, nodes=list(OP_NODES),
        where={n: "".join(f"x{x.lower()}." for x in design.net_path(n))
               for n in set(OP_NODES) | set(nodeset or {}) if n not in ports},
        devices=[{"name": d.name, "path": "".join(f"x{x.lower()}." for x in path),
                  "inner": kit.mos_inner_instance(d.kind)} for path, d in mos])
    run = sim.run_one(kit, sim.Run("fda_op", run_dir / "run", deck,
                                   outputs=("fda_op.dat", "fda_op_dev.dat"), netlist=net))
    vals = [float(x) for x in (run.run_dir / "fda_op.dat").read_text().split()]
    if len(vals) != 1 + len(OP_NODES):
        raise sim.SimError(f"fda_op.dat holds {len(vals)} values, the bench wrote "
                           f"{1 + len(OP_NODES)}")
    devs = {}
    for line in (run.run_dir / "fda_op_dev.dat").read_text().splitlines():
        t = line.split()
        if not t:
            continue
        if len(t) != 8:
            raise sim.SimError(f"fda_op_dev.dat: bad line {line!r}")
        devs[t[0]] = dict(zip(("ids", "vds", "vgs", "vdss", "vth", "gm", "gds"),
                              (float(x) for x in t[1:])))
    missing = [d.name for _, d in mos if d.name not in devs]
    if missing:
        raise sim.SimError(f"fda_op_dev.dat lacks {missing}")
    return OpBench(i_vdd=vals[0], nodes=dict(zip(OP_NODES, vals[1:])),
                   devices=devs, point=p, run_dir=run.run_dir)


#: devices the design runs out of saturation on purpose, each with its reason (the op
#: check passes them over; the analysis reads their conductance where they sit)
NOT_SATURATED = {
    "MT1": "fold trim (0.75/8 um): the slow path sets its current through cint; at dp = 0.4 V "
           "it is a gate-controlled conductance in triode, its g_ds counted in R_dn",
    "MT2": "fold trim beside M16 (0.75/8 um): in triode at dp = 0.4 V as MT1, a conductance "
           "the slow path sets through cint, its g_ds counted in R_dn",
}


def check_op(op: OpBench, predicted_i_vdd: float, tol: float,
             margin: float = 0.0, exempt=()) -> list[str]:
    """Failures of the operating point: a MOS device out of saturation (|vds| - |vdss| <
    ``margin`` V: the analysis puts every device but those ``exempt`` names in saturation),
    or the supply current more than ``tol`` (fraction: the specification's
    ``benches.sizing.op_supply_tol``) from the predicted branch sum (A)."""
    bad = []
    for name, d in op.devices.items():
        if name in exempt:
            continue
        m = abs(d["vds"]) - abs(d["vdss"])
        if not m >= margin:                      # a missing figure (nan) fails too
            bad.append(f"{name} not in saturation: |vds| {abs(d['vds']):.3f} V < "
                       f"vdsat {abs(d['vdss']):.3f} V")
    err = op.i_vdd / predicted_i_vdd - 1.0
    if not abs(err) <= tol:
        bad.append(f"supply current {op.i_vdd * 1e6:.1f} uA is {100 * err:+.1f} % from the "
                   f"predicted {predicted_i_vdd * 1e6:.1f} uA (limit {100 * tol:g} %)")
    return bad


# ------------------------------------------------------------------ design-file gate
def check_input_stage(design) -> list[str]:
    """Failures where the FDA does not hold the signed-off input stage unchanged: one
    instance ``IN`` of the cell ``input_stage`` with each pin on the FDA net of its name,
    whose devices (size, count, nets) are those of ``designs/input_stage.yaml``."""
    cell, inst, _ = INPUT_STAGE
    raw = _input_stage_raw()
    i = design.instances.get(inst)
    if i is None or i.cell != cell:
        return [f"no instance {inst} of {cell}"]
    bad = [f"{inst}: pin {q} on net {n}" for q, n in i.conn.items() if q != n]
    sub = i.design
    for name, d in raw["devices"].items():
        if name not in sub.devices:
            bad.append(f"{name}: missing")
            continue
        e = sub.devices[name]
        want = (d["kind"], float(d["w"]), float(d["l"]), int(d.get("nf", 1)), int(d["units"]),
                d["d"], d["g"], d["s"], d["b"])
        have = (e.kind, e.w, e.l, e.nf, e.units, e.d, e.g, e.s, e.b)
        if want != have:
            bad.append(f"{name}: {have} differs from the input stage's {want}")
    extra = [n for n in sub.devices if n not in raw["devices"]]
    bad += [f"{n}: not in the input stage" for n in extra]
    return bad


# ------------------------------------------------------------------ report
def _fmt(x) -> str:
    if x is None:
        return "-"
    if isinstance(x, str):
        return x
    return f"{x:.4g}"


def _used(sz: Sizing, preds: dict) -> dict:
    """Per row, the device data its formula used, at tt and at the row's worst point."""
    out = {}

    def pt(rid):
        at = preds[rid]["worst_at"]
        rs = [sz.nominal]
        for r in sz.results:
            if label(r.point) == at and r is not sz.nominal:
                rs.append(r)
        return rs

    def u(x):
        return f"{x * 1e6:.2f}"

    for rid in ("dc_gain", "ugbw", "phase_margin", "cmfb_gain", "balanced_cm", "icm_cm_error",
                "swing_ratio", "swing_cm_move", "slew", "noise", "output_swing", "supply_current"):
        if preds.get(rid, {}).get("worst") is None:
            continue
        blocks = []
        for r in pt(rid):
            o, dm, cm, pl = r.ops, r.dm, r.cm, r.poles
            at = label(r.point)
            if rid == "dc_gain":
                t = (f"gm_tot {u(dm['gm_tot'])} uS; M13 gm {u(o['M13'].gm)} gmb {u(o['M13'].gmb)} "
                     f"gds {o['M13'].gds * 1e9:.2f} nS, M15 gds {o['M15'].gds * 1e9:.2f} nS, M3 gds "
                     f"{o['M3'].gds * 1e9:.2f} nS -> R_dn {dm['r_dn'] / 1e6:.1f} MOhm; R_up "
                     f"{dm['r_up'] / 1e6:.0f} MOhm; R1 {dm['r1'] / 1e6:.1f} MOhm; M17 gm "
                     f"{u(o['M17'].gm)} uS, gds M17/M19 {o['M17'].gds * 1e9:.1f}/{o['M19'].gds * 1e9:.1f} nS "
                     f"-> A1 {20 * math.log10(dm['a1']):.1f} dB, A2 {20 * math.log10(dm['a2']):.1f} dB")
            elif rid == "ugbw":
                t = (f"gm_n {u(dm['gm_n'])} + gm_p {u(dm['gm_p'])} = {u(dm['gm_tot'])} uS; Cc "
                     f"{dm['cc'] * 1e12:.3f} pF; gm_tot/(2 pi Cc) {dm['ugbw_first_order'] / 1e6:.2f} MHz; "
                     f"with the pole/zero set {dm['ugf'] / 1e6:.2f} MHz")
            elif rid == "phase_margin":
                mhz = lambda w: w / 2e6 / math.pi
                t = (f"poles (MHz) p2 {mhz(pl['p2']):.2f}, z {mhz(pl['z']):.2f}, "
                     f"p3 {mhz(pl['p3']):.0f}, folds {mhz(pl['p_fold_top']):.0f}/"
                     f"{mhz(pl['p_fold_bot']):.0f}; CM: followers {mhz(pl['p_follow_n']):.0f}/"
                     f"{mhz(pl['p_follow_p']):.0f}, averager zero/pole {mhz(pl['z_avg']):.3f}/"
                     f"{mhz(pl['p_avg']):.3f}, cmn {mhz(pl['p_cmn']):.0f}, mirror {mhz(pl['p_mirror']):.0f}, "
                     f"slow load {mhz(pl['p_slow_load']):.1f}, integrator {mhz(pl['p_int']) * 1e6:.0f} Hz; "
                     f"gm_out {u(dm['gm_out'])} uS, C1 "
                     f"{dm['c1'] * 1e15:.0f} fF, CL' {dm['cl'] * 1e12:.3f} pF, Rc {dm['rc'] / 1e3:.2f} kOhm; "
                     f"DM {dm['pm']:.1f} deg at {dm['ugf'] / 1e6:.2f} MHz, CM {cm['pm']:.1f} deg at "
                     f"{cm['ugf'] / 1e6:.2f} MHz")
            elif rid == "cmfb_gain":
                t = (f"a_fN {cm['a_fn']:.3f}, a_fP {cm['a_fp']:.3f}, weight {cm['w_n']:.4f} -> a_cm "
                     f"{cm['a_cm']:.3f}; M15/MDN1 {cm['m_n']:.3f}; pair gm {u(o['MCP1'].gm)} (P) / "
                     f"{u(o['MCN1'].gm)} (N) uS, MMP/MDP2 {cm['k_mmp']:.3f} -> G_fast "
                     f"{u(cm['g_fast'])} uS; slow pair gm {u(o['MSA1'].gm)} uS, r_int "
                     f"{cm['r_int'] / 1e6:.0f} MOhm, MT gm {u(o['MT1'].gm)} uS -> G_slow "
                     f"{cm['g_slow'] * 1e3:.2f} mS; R1 {dm['r1'] / 1e6:.1f} MOhm, A2 {dm['a2']:.1f}")
            elif rid in ("balanced_cm", "icm_cm_error", "swing_cm_move", "swing_ratio"):
                w = cm["rows"]
                if rid == "balanced_cm":
                    t = (f"Vd {w['bal_vd']:g} V, input CM {w['bal_vin']:.3f} V: sensing "
                         f"{w['bal_sense'] * 1e3:+.2f} mV, offset at that input CM "
                         f"{w['bal_in'] * 1e3:+.3f} mV, load {w['bal_load'] * 1e6:+.3f} uV")
                elif rid == "icm_cm_error":
                    t = (f"V_os {cm['v_os'] * 1e3:+.3f} mV (k_a {cm['k_a']:.4f}, k_l {cm['k_l']:.4f}), "
                         f"a_cm {cm['a_cm']:.3f}, I_unc {cm['i_unc'] * 1e9:+.1f} nA at VDD/2; largest at "
                         f"input CM {w['icm_at']:.2f} V")
                elif rid == "swing_cm_move":
                    t = (f"largest at |Vd| {w['move_at']:.2f} V of {w['req']:g} V; weights "
                         f"{cm['w_n']:.4f}/{1 - cm['w_n']:.4f}, follower gains {cm['a_fn']:.3f}/{cm['a_fp']:.3f}")
                else:
                    t = (f"headroom {w['head']:.3f} V (VDSAT M19 {o['M19'].vdsat:.3f}, M17 "
                         f"{o['M17'].vdsat:.3f} V), followers' {w['follow_head']:.3f} V; required "
                         f"{w['req']:g} V")
            elif rid == "slew":
                t = (f"I_pair {u(dm['i_pair'])} uA, I_casc {u(dm['i_casc'])} uA, Cc {dm['cc'] * 1e12:.3f} pF "
                     f"-> {dm['sr_stage1'] / 1e6:.2f} V/us; I_out {u(r.currents['M19'])} uA -> "
                     f"{dm['sr_out'] / 1e6:.2f} V/us")
            elif rid == "noise":
                parts = [f"{n} gm {u(o[n].gm)} uS n {o[n].n:.2f} gamma {o[n].gamma():.2f}"
                         for n in ("M1", "M3", "M9", "M15") if not (n == "M1" and dm["gm_n"] == 0)]
                t = "; ".join(parts) + f"; gm_tot {u(dm['gm_tot'])} uS"
            elif rid == "output_swing":
                t = (f"VDSAT M19 {o['M19'].vdsat:.3f} V, M17 {o['M17'].vdsat:.3f} V, VDD "
                     f"{float(r.point['vdd']):g} V -> high {dm['swing_hi']:.3f} V, low {dm['swing_lo']:.3f} V")
            else:
                t = f"branch sum {r.currents['i_vdd'] * 1e6:.2f} uA"
            blocks.append({"at": at, "text": t})
        out[rid] = blocks
    return out


def _size_rows(plan: Plan) -> list:
    rows = []
    for _, ns in _SECTIONS:
        for n in ns:
            d = plan.devices[n]
            if d["kind"] in ("nmos", "pmos"):
                nets = f"d {d['d']} g {d['g']} s {d['s']} b {d['b']}"
                leaf = f"w {d['w']:g} x l {d['l']:g} um"
                count = f"{d['units']} x {d['nf']}"
            else:
                nets = " ".join(f"{k} {d[k]}" for k in ("p", "n", "b") if k in d)
                leaf = f"w {d['w']:g} x l {d['l']:g} um"
                count = f"{d['units']} {'in series' if d['kind'] == 'res' else 'in parallel'}"
            rows.append((n, {"kind": d["kind"], "nets": nets, "leaf": leaf, "count": count},
                         plan.reasons.get(n, "")))
    return rows


def report_context(sz: Sizing, preds: dict, opb: OpBench | None, design,
                   op_tol: float) -> dict:
    """What the hand analysis prints. Every worst and every range over the points takes a
    missing figure (nan) as the worst: the least saturation margin of each device and of
    the op bench, the largest branch-current sum (:mod:`lithe_tiler.steps`)."""
    from .steps import span, worst_of
    nom = sz.nominal
    worst = {}
    for n in dict.fromkeys(n for r in sz.results for n in r.ops):
        worst[n] = worst_of([(r.ops[n].margin, label(r.point)) for r in sz.results
                             if n in r.ops], "min", key=lambda t: t[0])
    names = [n for _, ns in _SECTIONS for n in ns if n in nom.ops]
    ctx = {
        "command": COMMAND, "op": sz.plan.operating, "npoints": len(sz.points),
        "pairs": {p["mos"]: (p["res"], p["cap"]) for p in sz.points}, "cl": LOAD_F, "preds": preds,
        "fmt": _fmt, "used": _used(sz, preds), "branches": nom.currents["branches"],
        "i_vdd": nom.currents["i_vdd"],
        "i_range": span([r.figures["supply_current"] for r in sz.results], "max"),
        "opb": opb, "op_tol": op_tol, "sizes": _size_rows(sz.plan), "nom": nom,
        "ops": [(n, nom.ops[n], worst[n]) for n in names],
        "choices": {k: (getattr(sz.choices, k), REASONS[k]) for k in REASONS},
        "log": sz.log,
    }
    if opb is not None:
        fails = check_op(opb, nom.currents["i_vdd"], op_tol, exempt=NOT_SATURATED)
        m = worst_of([(abs(d["vds"]) - abs(d["vdss"]), n) for n, d in sorted(opb.devices.items())
                      if n not in NOT_SATURATED],
                     "min", key=lambda t: t[0])
        hand = {"xp": nom.nodes["xp"], "xn": nom.nodes["xp"], "outp": nom.nodes["out"] + nom.nodes["out_cm_error"],
                "outn": nom.nodes["out"] + nom.nodes["out_cm_error"], "dp1": nom.nodes["dp"],
                "dp2": nom.nodes["dp"], "dn1": nom.nodes["dn"], "dn2": nom.nodes["dn"]}
        for k in OP_NODES:
            if k not in hand:
                hand[k] = nom.nodes[k]
        ctx.update(op_fail=fails, op_min=(m[0], m[1]), opb_branch=opb.branch_sum(design),
                   op_triode=[(n, abs(opb.devices[n]["vds"]) - abs(opb.devices[n]["vdss"]), why)
                              for n, why in NOT_SATURATED.items() if n in opb.devices],
                   op_nodes=[(n, hand[n], opb.nodes[n]) for n in OP_NODES])
    return ctx


def render_report(ctx: dict) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template("hand_analysis.md.j2").render(**ctx)


def predictions_json(preds: dict, opb: OpBench | None, nom: PointResult) -> dict:
    """The machine-readable predictions: per row tt, worst, worst point, unit (and limit,
    binding, meets); plus the op bench's supply current against the predicted sum."""
    rows = {rid: {k: e[k] for k in ("tt", "worst", "worst_at", "unit", "limit", "sense",
                                     "binding", "meets", "note")} for rid, e in preds.items()}
    out = {"generated_by": COMMAND, "point_tt": label(NOMINAL), "rows": rows}
    if opb is not None:
        out["op_bench"] = {"i_vdd_uA": round(opb.i_vdd * 1e6, 3),
                           "predicted_uA": round(nom.currents["i_vdd"] * 1e6, 3),
                           "saturation_failures": check_op(opb, nom.currents["i_vdd"], tol=math.inf,
                                                           exempt=NOT_SATURATED),
                           "not_saturated_on_purpose": dict(NOT_SATURATED)}
    return out


def write_all(kit: Kit, spec, workers: int = 2, design_path: Path | None = None,
              reports: Path | None = None, run_dir: Path | None = None,
              tables: Tables | None = None, pas: dict | None = None) -> dict:
    """Size, write ``designs/fda.yaml``, run the operating point once, write
    ``reports/hand_analysis.md`` and ``.json``. Returns the paths and the outcome."""
    design_path = Path(design_path or DESIGNS / f"{CELL}.yaml")
    reports = Path(reports or REPORTS)
    sz = size(kit, spec, workers=workers, tables=tables, pas=pas)
    gmv = gm_variation_from_regions(kit, sz.points)
    preds = predictions(sz, spec, gmv)
    design_path.write_text(design_text(sz, preds))
    design = load_design(kit, design_path)
    bad = check_input_stage(design)
    if bad:
        raise SizingError("the FDA changed the input stage: " + "; ".join(bad))
    opb = run_op(kit, design, Path(run_dir or BUILD / "op"), point=sz.nominal.point,
                 nodeset=nodeset_of(sz.nominal))
    op_tol = float(spec.bench("sizing")["op_supply_tol"])
    ctx = report_context(sz, preds, opb, design, op_tol)
    reports.mkdir(parents=True, exist_ok=True)
    md = reports / "hand_analysis.md"
    md.write_text(render_report(ctx))
    js = reports / "hand_analysis.json"
    js.write_text(json.dumps(predictions_json(preds, opb, sz.nominal), indent=1) + "\n")
    rows = check_predictions(spec, preds)
    return {"design": design_path, "report": md, "json": js, "sizing": sz, "preds": preds,
            "op": opb, "op_failures": check_op(opb, sz.nominal.currents["i_vdd"], op_tol,
                                               exempt=NOT_SATURATED),
            "row_failures": [f for f in rows if not f.startswith("gm_variation")],
            "region_failures": [f for f in rows if f.startswith("gm_variation")]}


def main(argv=None) -> int:
    """``python3 -m lithe_tiler.sizing [--workers N]``: size the FDA, write
    designs/fda.yaml and reports/hand_analysis.{md,json}; exit 1 if a binding row's
    prediction or the operating-point check fails, or a tool stops; exit 2 on bad input
    (kit, spec, the input stage's design, ngspice missing: one line, nothing written)."""
    from .entry import Parser, bad_input, tool_failed
    from .design import DesignError
    from .kit import NoKit, NoTool, load_kit
    from .spec import SpecError, load_spec
    ap = Parser(prog="python3 -m lithe_tiler.sizing", description=main.__doc__)
    ap.add_argument("--workers", type=int, default=2)
    a = ap.parse_args(argv)
    if a.workers < 1:
        ap.error(f"--workers must be at least 1, not {a.workers}")
    try:
        kit, spec = load_kit(), load_spec()
        load_design(kit, "input_stage")
        kit.need_tools("ngspice")
    except (NoKit, NoTool, SpecError, DesignError) as e:
        return bad_input(e)
    try:
        out = write_all(kit, spec, workers=a.workers)
    except (SizingError, sim.SimError, FileNotFoundError) as e:
        return tool_failed(e)
    for rid, e in out["preds"].items():
        print(f"{rid:15s} tt {_fmt(e['tt']):>10}  worst {_fmt(e['worst']):>10} {e['unit']:8s} "
              f"at {e['worst_at'] or '-'}")
    opb, nom = out["op"], out["sizing"].nominal
    print(f"op bench: supply {opb.i_vdd * 1e6:.1f} uA, predicted {nom.currents['i_vdd'] * 1e6:.1f} uA")
    for f in out["region_failures"]:
        print(f"UNMET by the region analysis (not a size this code sets): {f}")
    for f in out["row_failures"] + out["op_failures"]:
        print(f"FAIL {f}")
    print(f"wrote {out['design'].relative_to(ROOT)}, {out['report'].relative_to(ROOT)}, "
          f"{out['json'].relative_to(ROOT)}")
    return 1 if out["op_failures"] or out["row_failures"] else 0


if __name__ == "__main__":
    raise SystemExit(main())
