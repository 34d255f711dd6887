"""The building blocks of a sign-off that more than one bench uses: where a block's runs
go, a gate's verdict, the netlists of a design, the check points of a row (nominal and
worst), a figure against its second method, and the loop-gain step.

It sits below the benches (:mod:`lithe_tiler.large`, :mod:`lithe_tiler.smallsig`,
:mod:`lithe_tiler.mc`) and the sign-off path (:mod:`lithe_tiler.flow`, which registers the
benches and re-exports these names), so that the benches never import the flow that
plans them. Run folders: ``build/<cell>`` (:func:`cell_dir`; ``BUILD`` is read at call
time).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import spec as S
from .spec import best_value, missing, span, worst_index, worst_of, worst_value  # noqa: F401
from .design import Design
from .kit import Kit
from .netlist import render_cell

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

#: the input stage's pins, which the gm bench connects by name; nm (M6's diode, M5's steered
#: current, mirrored by the FDA's feed-forward) is a gate node the bench leaves open
GM_PINS = ("vdd", "vss", "inp", "inn", "dn1", "dn2", "dp1", "dp2", "ibias", "vb5", "nm")


def cell_dir(cell: str) -> Path:
    """The run folder of a block: ``build/<cell>``."""
    return BUILD / cell


@dataclass
class Gate:
    """A pass/fail gate other than a spec row (DRC, LVS, extraction, yield, cross-checks)."""
    name: str
    ok: bool
    detail: str
    data: dict = field(default_factory=dict)


# ------------------------------------------------------------------ netlists
def write_netlists(kit: Kit, design: Design, out_dir: Path | None = None) -> dict:
    """Place the leaves (for the dummies), write ``<cell>.sp`` (X-style, dummies in, the
    sub-cells' ``.subckt`` first) and ``<cell>.cdl`` (element-style, as the kit's LVS deck
    takes it: tied-off dummies left out as comments, ``signoff.lvs.drop_shorted_devices``)
    in ``out_dir`` (default ``build/<cell>``), and each sub-cell alone as ``<sub>.sp`` (the
    same text its own block writes). ``dummies`` in the result: how many the ``.cdl``
    leaves out; ``placements``: {cell: Placement} of the cell and every sub-cell."""
    from .layout.tiler import place_design
    from .netlist import drop_shorted_devices
    placement = place_design(design)
    out = Path(out_dir) if out_dir is not None else cell_dir(design.cell)
    out.mkdir(parents=True, exist_ok=True)
    sp = out / f"{design.cell}.sp"
    cdl = out / f"{design.cell}.cdl"
    sp.write_text(render_cell(design, "x", placement.dummies))
    text, n = drop_shorted_devices(render_cell(design, "element", placement.dummies))
    cdl.write_text(text)
    subs, placements = {}, {design.cell: placement}
    for sub in design.subcells():
        pl = place_design(sub)
        placements[sub.cell] = pl
        subs[sub.cell] = out / f"{sub.cell}.sp"
        subs[sub.cell].write_text(render_cell(sub, "x", pl.dummies))
    return {"sp": sp, "cdl": cdl, "placement": placement, "dummies": n, "subs": subs,
            "placements": placements}


def sub_design(design: Design, pins=GM_PINS) -> Design:
    """The cell of the hierarchy (the design itself first) whose pins are exactly
    ``pins``: the input stage the gm bench drives."""
    for d in [design] + design.subcells():
        if sorted(d.pins) == sorted(pins):
            return d
    raise S.SpecError(f"{design.cell}: no cell of its hierarchy has the gm bench's pins "
                      f"{list(pins)}")


LOOP_ROWS = ("dc_gain", "ugbw", "phase_margin", "cmfb_gain")
NOMINAL = {"mos": "tt", "vdd": 3.3, "temp": 27.0}


def loop_gain_step(kit: Kit, spec: S.Spec, design: Design, netlist: Path, view: str,
                   points: list[dict], run_root: Path, workers: int, nodes: dict | None = None):
    """The loop-gain bench (:mod:`lithe_tiler.amp`) on the probe view of ``netlist`` at
    ``points`` (``nodes``: {point label: [(node, V)]}, the closed loop's operating points
    the bench starts from, :func:`lithe_tiler.amp.loop_gain_runs`). Returns (measurements
    of dc_gain, ugbw, phase_margin, cmfb_gain; results; configs; the probe view's path and
    cell)."""
    from . import amp as A
    probe, pcell = A.write_probe_view(kit, netlist, design.cell,
                                      Path(run_root) / f"{design.cell}{A.PROBE_SUFFIX}.sp")
    res = A.run_loop_gain(kit, probe, pcell, points, run_root, design.operating,
                          spec.benches["loop_gain"], workers, nodes)
    return loop_measurements(res, view), res, [dict(r.config, view=view) for r in res], \
        (probe, pcell)


def loop_measurements(results: list, view: str) -> list:
    """One measurement per loop row and point (row units: dB, MHz, deg, dB)."""
    ms = []
    for r in results:
        fig = r.figures()
        ms += [S.Measurement(row, float(fig[row]), dict(r.point), view) for row in LOOP_ROWS]
    return ms


def _same(p: dict, q: dict) -> bool:
    return S._key(p) == S._key(q)


# ------------------------------------------------------------------ worst of several
def check_points(spec: S.Spec, measurements: list, rows, view: str = "schematic") -> dict:
    """{row: [points]}: the nominal point (tt 3.3 V 27 C, with its RES/CAP corners) and the
    row's worst point among ``measurements`` (by the row's sense, :func:`worst_of`: a
    missing figure is the worst, the first of them in ``measurements`` order), where a
    second method checks the row's figure. A row with no measurement gets the nominal
    point only."""
    nominal = next(p for p in spec.points("pvt30") if _same(p, NOMINAL))
    out = {}
    for row in rows:
        ms = [m for m in measurements if m.row == row and m.view == view]
        pts = [nominal]
        if ms:
            w = worst_of(ms, spec.rows[row].sense, key=lambda m: m.value).point
            if not _same(w, nominal):
                pts.append(dict(w))
        out[row] = pts
    return out


def crosscheck_gate(name: str, what: str, pairs: list, kind: str, tol: float) -> Gate:
    """A figure against its second method at each check point.

    ``pairs``: ``[(point label, first, second)]``. ``kind``: ``"db"`` (signed linear gains:
    same sign, and |20 log10 |first| - 20 log10 |second|| <= ``tol`` dB), ``"rel"`` (same
    sign, |first - second| <= ``tol`` |second|), ``"deg"`` (|first - second| <= ``tol``
    degrees). A point where either figure is missing (nan) or not finite fails, and the
    gate's worst difference is then infinite; no point fails."""
    if kind not in ("db", "rel", "deg"):
        raise ValueError(f"crosscheck kind {kind!r}")
    unit = {"db": "dB", "rel": "%", "deg": "deg"}[kind]
    bad, worst, lines = [], 0.0, []
    for lab, a, b in pairs:
        a, b = float(a), float(b)
        if not (math.isfinite(a) and math.isfinite(b)) or (kind != "deg" and (a == 0 or b == 0)):
            bad.append(f"{lab}: {a:.6g} against {b:.6g}")
            worst = math.inf
            continue
        if kind != "deg" and (a > 0) != (b > 0):
            bad.append(f"{lab}: sign {a:+.4g} against {b:+.4g}")
            worst = math.inf
            continue
        if kind == "db":
            d = abs(20 * math.log10(abs(a)) - 20 * math.log10(abs(b)))
            lines.append(f"{lab}: {20 * math.log10(abs(a)):.2f} vs {20 * math.log10(abs(b)):.2f} dB")
        elif kind == "rel":
            d = abs(a - b) / abs(b)
            lines.append(f"{lab}: {a:.6g} vs {b:.6g} ({100 * d:.3f} %)")
        else:
            d = abs(a - b)
            lines.append(f"{lab}: {a:.2f} vs {b:.2f} deg")
        worst = worst_value([worst, d], "max")
        if not d <= tol:
            bad.append(lines[-1])
    ok = bool(pairs) and not bad
    shown = worst * (100 if kind == "rel" else 1)
    lim = tol * (100 if kind == "rel" else 1)
    return Gate(name, ok, f"{what} at {len(pairs)} points: worst difference "
                f"{shown:.3g} {unit} (limit {lim:g} {unit})"
                + ("" if pairs else "; no point ran")
                + (f"; off at {'; '.join(bad[:3])}" if bad else ""),
                {"pairs": [[lab, float(a), float(b)] for lab, a, b in pairs], "worst": worst,
                 "tol": tol, "kind": kind, "lines": lines})


def union_points(spec: S.Spec, rows: list, view: str) -> list[dict]:
    """Every point any of ``rows`` is held at in ``view``, once each, in spec order."""
    out, seen = [], set()
    for rid in rows:
        for p in spec.view_points(spec.rows[rid], view):
            if S._key(p) not in seen:
                seen.add(S._key(p))
                out.append(p)
    return out


def loop_info(results: list) -> dict:
    """Per point: the figures of both loops (for the table's notes and the report)."""
    out = {}
    for r in results:
        f = r.figures()
        out[S.point_label(r.point)] = {k: round(float(v), 4) for k, v in f.items()} | {
            "vout_cm": round((r.v_out[0] + r.v_out[1]) / 2, 6), "i_vdd_uA": round(1e6 * r.i_vdd, 4)}
    return out
