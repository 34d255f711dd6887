"""A drawn cell checked on its own (the layout test cells: an array of each kind, a cell
with a sub-cell): the layout generator, the kit's KLayout DRC and LVS decks as shipped,
Magic extraction with each passive device's R or C held against the schematic's, and the
cell's figures: area, density (gate, resistor-body and plate area over the cell's area), the
centroid error of every group, the tools' times.

:func:`check_cell` does it all and returns a :class:`CellCheck`; :func:`extract_rc_gate`
is the extraction gate (each rppd resistor's R within the specification's
``benches.layout.r_extract_rel`` of the schematic's, each cap_cmim capacitor's C within
``benches.layout.c_extract_rel``), measured by the bench ``extract_rc`` on the schematic's
passive lines and on Magic's extracted ones (flattened copy, R networks, parasitic C; MOS
left out, every named net held).

Units: um, um^2, Ohm, F, s.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import sim
from . import spec as S
from .design import Design, load_design
from .flow import drc_gate, lvs_gate
from .kinds.base import kind as kind_of, kinds
from .kit import Kit
from .layout.cells import centroid_errors, density, generate_layout
from .signoff.pex import extract_raw, merged_elements
from .steps import Gate


@dataclass
class CellCheck:
    """One drawn cell's verdicts and figures (see the module docstring)."""
    cell: str
    area_um2: float
    width_um: float
    height_um: float
    density: float
    centroid: dict                  # group -> (um, device)
    gates: list                     # [Gate]: drc, lvs, extract_rc
    r: dict = field(default_factory=dict)   # device -> (schematic, extracted) Ohm
    c: dict = field(default_factory=dict)   # device -> (schematic, extracted, csub) F
    times: dict = field(default_factory=dict)   # step -> s
    gds: Path | None = None                     # the drawn cell and its LVS netlist
    cdl: Path | None = None
    lvs: object = None                          # the deck's LvsResult

    @property
    def ok(self) -> bool:
        return all(g.ok for g in self.gates)


def probes(design: Design) -> tuple:
    """([(device, p, n)] resistors, [(device, p, n)] capacitors) of the design's own
    passive devices (dummies left out), by each kind's ``probe``."""
    rs, cs = [], []
    for d in design.devices.values():
        p = kind_of(d.kind).probe
        if p == "r":
            rs.append((d.name, d.p, d.n))
        elif p == "c":
            cs.append((d.name, d.p, d.n))
    return rs, cs


def schematic_lines(design: Design) -> list:
    """The X lines of the design's own passive devices (what the bench measures)."""
    return [ln for d in design.devices.values() if kind_of(d.kind).probe
            for ln in kind_of(d.kind).lines(d, "x")]


_NODE = re.compile(r"[^A-Za-z0-9_.\[\]]")


def _node(n: str) -> str:
    return _NODE.sub("_", n)


def extracted_lines(kit: Kit, devices: list, resistors: list, capacitors: list) -> list:
    """Netlist lines of Magic's extraction for the bench: its parasitic resistors and
    capacitors (the lumped extraction's capacitors on the R network,
    :func:`lithe_tiler.signoff.pex.merged_elements`) and its device lines of every kind
    with a probe (rppd, cap_cmim); MOS left out, node names made safe for ngspice."""
    models = {kit.devices[n].model for n, k in kinds().items() if k.probe and n in kit.devices}
    out = [f"{n} {_node(a)} {_node(b)} {v:.6g}" for n, a, b, v in resistors]
    out += [f"{n} {_node(a)} {_node(b)} {v:.6g}" for n, a, b, v in capacitors if v > 0]
    for name, nodes, model, params in devices:
        if model in models:
            out.append(" ".join([name] + [_node(x) for x in nodes] + [model]
                                + [f"{k}={v}" for k, v in params.items()]))
    return out


def run_extract_rc(kit: Kit, design: Design, lines: list, run_dir: Path, title: str,
                   sub: str = "") -> tuple:
    """({device: R}, {device: (C, csub)}) measured by the bench ``extract_rc`` on ``lines``
    (every net of the design held at 0 V but the one driven)."""
    rs, cs = probes(design)
    nets = sorted(design.nets() | ({sub} if sub else set()))
    res_lib, res_sec = _lib(kit, "res")
    cap_lib, cap_sec = _lib(kit, "cap")
    deck = sim.render_bench("extract_rc", title=title, res_lib=res_lib, res_section=res_sec,
                            cap_lib=cap_lib, cap_section=cap_sec, lines=lines, nets=nets,
                            sub=sub, rprobes=[{"p": p, "n": n} for _, p, n in rs],
                            cprobes=[{"p": p, "n": n} for _, p, n in cs])
    run = sim.Run("extract_rc", Path(run_dir), deck, outputs=("extract_rc.dat",))
    sim.run_one(kit, run)
    vals = [float(x) for x in (Path(run_dir) / "extract_rc.dat").read_text().split()]
    nr, nc = len(rs), len(cs)
    if len(vals) != nr + 2 * nc:
        raise sim.SimError(f"extract_rc wrote {len(vals)} values, expected {nr + 2 * nc}")
    r = {d: vals[i] for i, (d, _, _) in enumerate(rs)}
    c = {d: (vals[nr + i], vals[nr + nc + i]) for i, (d, _, _) in enumerate(cs)}
    return r, c


def _lib(kit: Kit, which: str) -> tuple:
    """(library file, section) of the typical RES or CAP corner."""
    c = (kit.res_corners if which == "res" else kit.cap_corners)["typ"]
    return str(kit.models_dir / c.lib), c.section


def extract_rc_gate(spec: S.Spec, r: dict, c: dict) -> Gate:
    """Each resistor's extracted R within ``benches.layout.r_extract_rel`` of its
    schematic R, each capacitor's extracted C within ``benches.layout.c_extract_rel``;
    ``r`` {device: (schematic, extracted)} Ohm, ``c`` {device: (schematic, extracted,
    csub)} F. The detail names the worst device of each kind and every one that misses."""
    lay = spec.bench("layout")
    tol = {"R": float(lay["r_extract_rel"]), "C": float(lay["c_extract_rel"])}
    rows = [("R", d, a, b) for d, (a, b) in r.items()] + [("C", d, a, b) for d, (a, b, _) in c.items()]
    bad, parts = [], []
    for what in ("R", "C"):
        mine = [(abs(b / a - 1.0) if a else float("inf"), d, a, b) for w, d, a, b in rows if w == what]
        if not mine:
            continue
        worst = S.worst_of(mine, "max", key=lambda m: m[0])
        parts.append(f"{what} worst {worst[1]} {100 * (worst[3] / worst[2] - 1):+.3f} % "
                     f"(limit {100 * tol[what]:g} %)")
        bad += [f"{what} of {d} {100 * (b / a - 1):+.3f} %" for e, d, a, b in mine if e > tol[what]]
    ok = not bad
    detail = ("; ".join(parts) or "no passive device") + ("" if ok else ": " + ", ".join(bad))
    return Gate("extract_rc", ok, detail, {"r": r, "c": c})


def kind_gate(kit: Kit, gds: Path | str, design: Design) -> Gate:
    """What each device kind of the cell holds on the drawn GDS beyond the kit's decks
    (:meth:`~lithe_tiler.kinds.base.Kind.gds_problems`: cap_cmim, its plates at least M5.f
    apart on Metal5). Passes with no problem."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(design.cell)
    used = {d.kind for _, d in design.flat_devices()}
    probs = [p for k in sorted(used) for p in kind_of(k).gds_problems(kit, ly, top)]
    return Gate("kind_checks", not probs,
                "; ".join(probs) if probs else
                f"every kind's own checks on the drawn cell ({', '.join(sorted(used))}): none "
                f"found", {"problems": probs})


def check_cell(kit: Kit, spec: S.Spec, name, out_dir, extract: bool = True) -> CellCheck:
    """Draw cell ``name`` (design name or file) into ``out_dir``, run DRC and LVS, extract it
    and hold its passives against the schematic; the figures as :class:`CellCheck`."""
    design = load_design(kit, name)
    out = Path(out_dir)
    t0 = time.time()
    v = generate_layout(kit, design, out, float(spec.bench("layout")["lu_margin"]))
    times = {"layout": round(time.time() - t0, 1)}
    t0 = time.time()
    g_drc = drc_gate(kit, v.gds_path, out / "drc")
    times["drc"] = round(time.time() - t0, 1)
    t0 = time.time()
    g_lvs, lvs = lvs_gate(kit, v.gds_path, v.cdl_path, out / "lvs", design)
    times["lvs"] = round(time.time() - t0, 1)
    gates = [g_drc, g_lvs, kind_gate(kit, v.gds_path, design)]
    r, c = {}, {}
    if extract:
        t0 = time.time()
        rs, cs = probes(design)
        if rs or cs:
            run, _, raw_text, lumped, ext, _ = extract_raw(kit, design.cell, v.mag_dir,
                                                           out / "pex")
            m = re.search(r'^substrate "([^"]+)"', ext.read_text(), re.M)
            substrate = m.group(1) if m else ""
            sub = _node(substrate) if substrate else ""
            lines = extracted_lines(kit, *merged_elements(raw_text, lumped.read_text(), substrate))
            r_s, c_s = run_extract_rc(kit, design, schematic_lines(design), out / "rc_sch",
                                      f"{design.cell} schematic")
            r_x, c_x = run_extract_rc(kit, design, lines, out / "rc_ext",
                                      f"{design.cell} extracted", sub=sub)
            r = {d: (r_s[d], r_x[d]) for d in r_s}
            c = {d: (c_s[d][0], c_x[d][0], c_x[d][1]) for d in c_s}
            gates.append(extract_rc_gate(spec, r, c))
        times["extract"] = round(time.time() - t0, 1)
    return CellCheck(design.cell, v.area_um2, v.width_um, v.height_um, density(design, v),
                     centroid_errors(v.plan), gates, r, c, times, v.gds_path, v.cdl_path, lvs)


def format_checks(checks: list) -> str:
    """The cells' table (Markdown): per cell its size, area, density, worst centroid error,
    gates, R and C against the schematic, and the tools' times."""
    out = ["# Layout test cells", "",
           "Each cell drawn by the generator and checked on its own (`make cells`): the kit's "
           "KLayout DRC deck (every table, antenna, no density) and LVS deck as shipped, Magic "
           "extraction with each rppd resistor's R (end to end, with its wiring) and each "
           "cap_cmim capacitor's C (with the parasitics in parallel) against the schematic's. "
           "Centroid error: per group, the largest distance from a device's centroid to the "
           "array's (0 for a true common centroid). Density: gate, resistor-body and plate "
           "area over the cell's area.", "",
           "| cell | size (um) | area (um2) | density | centroid error (um) | DRC | LVS | "
           "layout / DRC / LVS / extraction (s) |", "|---|---|---|---|---|---|---|---|"]
    for c in checks:
        g = {x.name: x for x in c.gates}
        worst = max((e for e, _ in c.centroid.values()), default=0.0)
        t = c.times
        out.append(f"| {c.cell} | {c.width_um:.2f} x {c.height_um:.2f} | {c.area_um2:.1f} | "
                   f"{c.density:.3f} | {worst:.4f} | {'clean' if g['drc'].ok else 'FAIL'} | "
                   f"{'match' if g['lvs'].ok else 'FAIL'} | {t.get('layout', 0):g} / "
                   f"{t.get('drc', 0):g} / {t.get('lvs', 0):g} / {t.get('extract', 0):g} |")
    out += ["", "| cell | device | schematic | extracted | difference | p net (top plate and wiring) to substrate |",
            "|---|---|---|---|---|---|"]
    for c in checks:
        for d, (a, b) in c.r.items():
            out.append(f"| {c.cell} | {d} (R) | {a:.2f} Ohm | {b:.2f} Ohm | "
                       f"{100 * (b / a - 1):+.3f} % | |")
        for d, (a, b, s) in c.c.items():
            out.append(f"| {c.cell} | {d} (C) | {a * 1e15:.2f} fF | {b * 1e15:.2f} fF | "
                       f"{100 * (b / a - 1):+.3f} % | {s * 1e15:.2f} fF |")
    for c in checks:
        for x in c.gates:
            out.append(f"- {c.cell}: {'PASS' if x.ok else 'FAIL'} {x.name}: {x.detail}")
    return "\n".join(out)
