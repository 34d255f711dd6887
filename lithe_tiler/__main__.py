"""Command line: ``python3 -m lithe_tiler <command>``.

  signoff [--cell C] [--workers N] [--no-layout]   every bench the block's rows name, on
          [--short]                                every view it has; prints the spec table.
                                                   The full sign-off (every point of each
                                                   row's corner set) writes the committed
                                                   record reports/signoff_<cell>.json;
                                                   --short runs CI's short form (rows of
                                                   corner set pvt30 at corner set ci only,
                                                   the Monte Carlo and every gate as in the
                                                   full form) and writes no record
  check   [--cell C]                               the table and gates from the last run (says
                                                   which run; refuses one older than the design,
                                                   spec or netlist it judges); and a record:
                                                   line holding the committed record
                                                   reports/signoff_<cell>.json to today's
                                                   files and to the run's figures (fails on
                                                   any problem)
  unmet                                            the one UNMET list: every item of the
                                                   requirement not built, every row with no
                                                   figure or that misses, over every block's
                                                   last run (printed before any run too)
  mc      [--cell C] [--n N]                       Monte Carlo with N runs (default: spec's)
  report  [--cell C]                               reports/<cell>.md and its plots (fda:
                                                   fda_loop.png, fda_noise.png; input_stage:
                                                   input_stage_gm.png)
  release NAME                                     cut a release; refused while the UNMET list
                                                   holds a line (but a row that analysis and
                                                   three recorded attempts show out of reach)
  layout  [CELL] [--out DIR]                       draw a cell (a design name or file; default
                                                   --cell's): Magic Tcl -> .mag, GDS, and the
                                                   LVS netlist, into build/<cell>/ (sub-cells
                                                   into build/<cell>/<sub-cell>/); a block whose
                                                   layout view the requirement lists as not
                                                   built is refused in one line
  analysis                                         the input stage's hand analysis at every PVT
                                                   point: region boundaries and gm_tot per region,
                                                   build/analysis/gm_regions.csv; and its proof
                                                   against the gm bench (the last sign-off run's curves, or a fresh run)

C is a block of specs/fda.yaml (``blocks``); the default is its ``default_block``. Every
command judges against that one specification.
Exit status: 0 when every gate passes, 1 when any fails (or a tool stopped), 2 on bad input
(a malformed spec, design or run file, an unknown block, kit or argument, a missing tool):
one line on stderr, and nothing under build/ written.
"""
from __future__ import annotations

import argparse
import os
import sys

from . import flow
from . import steps
from . import spec as S
from .design import DesignError, load_design
from .entry import Parser, bad_input, tool_failed
from .kit import NoKit, NoTool, load_kit


#: the programs each command runs (checked before it writes anything); a sign-off that
#: builds layout views needs :data:`LAYOUT_TOOLS` too
NEEDS = {"signoff": ("ngspice",), "mc": ("ngspice",), "analysis": ("ngspice",)}
LAYOUT_TOOLS = ("magic", "klayout")


def _workers(arg: int | None) -> int:
    return arg or max(1, min(4, os.cpu_count() or 1))


def main(argv=None) -> int:
    ap = Parser(prog="lithe_tiler", description=__doc__,
                formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("command", choices=["signoff", "check", "unmet", "mc", "report", "release",
                                        "analysis", "layout", "cells"])
    ap.add_argument("names", nargs="*", metavar="name",
                    help="release name (release), cell or design file (layout), cells' design "
                         "files (cells)")
    ap.add_argument("--out", default=None, help="layout: output folder (default build/<cell>)")
    ap.add_argument("--cell", default=None, help="block (default: the spec's default_block)")
    ap.add_argument("--workers", type=int, default=None, help="parallel ngspice runs")
    ap.add_argument("--no-layout", action="store_true", help="schematic steps only")
    ap.add_argument("--n", type=int, default=None, help="Monte Carlo runs")
    ap.add_argument("--short", action="store_true",
                    help="signoff: the short form (CI), rows of pvt30 at corner set ci only")
    a = ap.parse_args(argv)
    if len(a.names) > 1 and a.command != "cells":
        ap.error(f"{a.command} takes one name at most, not {len(a.names)}")
    a.name = a.names[0] if a.names else None
    if a.short and a.command != "signoff":
        ap.error(f"--short is an option of signoff, not of {a.command}")
    if a.out is not None and a.command not in ("layout", "cells"):
        ap.error(f"--out is an option of layout and cells, not of {a.command}")
    if a.command == "layout":
        return _layout(a)
    if a.command == "cells":
        return _cells(a)
    for opt in ("workers", "n"):
        if getattr(a, opt) is not None and getattr(a, opt) < 1:
            ap.error(f"--{opt} must be at least 1, not {getattr(a, opt)}")
    try:
        kit = load_kit()
        spec = S.load_spec(S.DEFAULT_SPEC)
        a.cell = a.cell or spec.default_block or "fda"
        if a.command != "analysis":
            spec.block(a.cell)
        if a.command in ("check", "unmet", "report", "release"):
            if a.command == "unmet":
                judged = flow.judged_blocks(kit, spec)
                for name, (_, why, source) in judged.items():
                    print(f"{name}: figures from {source}" if source else f"{name}: {why}")
                print(S.format_unmet(S.unmet_lines(spec, judged)))
                return 0
            if a.command == "release":
                return _release(kit, spec, a)
            run = flow.load_run(a.cell)
            if a.command == "report":
                from .report import write_report
                print(write_report(kit, spec, a.cell, run=run))
                return 0
            old = flow.stale(kit, spec, run) if run is not None else []
            record = flow.load_record(a.cell)       # the last full sign-off's, held too
            probs = flow.record_problems(kit, spec, a.cell, record, None if old else run)
            lines = flow.record_lines(a.cell, record, None if old else run, probs, spec)
            if old:
                print(flow.run_header(run))
                print(f"refused: the run of {a.cell} is older than what it judges: "
                      + "; ".join(old))
                print("\n".join(lines))
                return 1
            return _report(spec, run, a.cell, record=(lines, probs))
        design = load_design(kit, "input_stage" if a.command == "analysis" else a.cell)
        if a.command == "analysis":
            flow.load_run("input_stage")
        tools = NEEDS[a.command]
        if a.command == "signoff" and not a.no_layout and flow.plan(spec, spec.block(a.cell)).layout:
            tools += LAYOUT_TOOLS
        kit.need_tools(*tools)
        if a.command == "signoff":
            run = flow.signoff(kit, spec, a.cell, _workers(a.workers), not a.no_layout, a.n,
                               design=design, form="short" if a.short else "full")
            rc = _report(spec, run)
            if not a.no_layout and a.n is None and not a.short:   # the full sign-off: its record
                print(f"record of this full sign-off: {flow._rel(flow.write_record(run))}")
            return rc
        if a.command == "mc":
            return 0 if flow.mc_command(kit, spec, design, a.n, _workers(a.workers)) else 1
        return _analysis(kit, spec, a)
    except (NoKit, NoTool) as e:
        return bad_input(e)
    except _tool_errors() as e:
        return tool_failed(e)
    except (S.SpecError, DesignError, flow.RunFileError, ValueError, FileNotFoundError) as e:
        return bad_input(e)


def _layout(a) -> int:
    """Draw one cell (``a.name``, else ``a.cell``, else the default block): exit 0 with the
    layout written, 1 when Magic stops, 2 on bad input (kit, design, a cell the generator
    cannot draw, a block whose layout view is not built yet, magic missing: one line on
    stderr, nothing written)."""
    import time
    from .layout.cells import drawable_problems, generate_layout
    from .layout.geom import LayoutError
    from .layout.tiler import place_design
    try:
        kit = load_kit()
        spec = S.load_spec(S.DEFAULT_SPEC)
        name = a.name or a.cell or spec.default_block or "fda"
        design = load_design(kit, name)
        for it in spec.items:
            if it.block == design.cell and it.view == "layout" and not it.built:
                raise DesignError(f"{design.cell}: its floorplan is not built yet "
                                  f"(requirement item {it.id}: {it.reason})")
        probs = drawable_problems(kit, design)
        if probs:
            raise DesignError(f"{design.cell}: the layout generator cannot draw it: "
                              + "; ".join(probs))
        place_design(design)
        for sub in design.subcells():
            place_design(sub)
        lu_margin = float(spec.bench("layout")["lu_margin"])
        kit.need_tools("magic")
    except (NoKit, NoTool, ValueError) as e:
        return bad_input(e)
    try:
        t0 = time.time()
        v = generate_layout(kit, design, a.out or (steps.BUILD / design.cell), lu_margin)
    except (LayoutError, ValueError) as e:
        return tool_failed(e)
    print(f"layout {v.cell}: {v.width_um:.2f} x {v.height_um:.2f} um = {v.area_um2:.1f} um2, "
          f"{len(v.placement.leaves)} leaves ({len(v.placement.dummies)} dummies), "
          f"{sum(len(ap.taps) for ap in v.plan.arrays.values())} tap lines, "
          + (f"sub-cells {', '.join(sorted(v.subcells))}, " if v.subcells else "")
          + f"{time.time() - t0:.1f} s -> {v.gds_path}")
    return 0


def _cells(a) -> int:
    """Draw and check each named cell on its own (:func:`lithe_tiler.cellcheck.check_cell`:
    DRC, LVS, extracted R and C against the schematic, area, density, centroid error, the
    tools' times); print one block per cell and write the table to ``--out`` (a Markdown
    file) when given. Exit 1 when a gate fails."""
    from .cellcheck import check_cell, format_checks
    from .layout.geom import LayoutError
    try:
        kit = load_kit()
        spec = S.load_spec(S.DEFAULT_SPEC)
        if not a.names:
            raise ValueError("cells: name the design files of the cells to check")
        designs = [load_design(kit, n) for n in a.names]
        kit.need_tools("magic", "klayout", "ngspice")
    except (NoKit, NoTool, ValueError) as e:
        return bad_input(e)
    try:
        checks = [check_cell(kit, spec, n, steps.BUILD / "cells" / d.cell)
                  for n, d in zip(a.names, designs)]
    except _tool_errors() as e:
        return tool_failed(e)
    text = format_checks(checks)
    print(text)
    if a.out:
        from pathlib import Path
        Path(a.out).write_text(text + "\n")
        print(f"wrote {a.out}")
    return 0 if all(c.ok for c in checks) else 1


def _tool_errors() -> tuple:
    """A tool that stopped (ngspice, Magic, KLayout DRC/LVS, extraction): the run fails
    with the tool's own message; the results written before stay. (A design or spec the
    tools cannot take is bad input: exit 2.)"""
    from .layout.geom import LayoutError
    from .signoff.drc import DrcError
    from .signoff.lvs import LvsError
    from .signoff.pex import PexError
    from .sim import SimError
    return (SimError, LayoutError, DrcError, LvsError, PexError)


def _analysis(kit, spec: S.Spec, a) -> int:
    """Print the regions per PVT point, write the CSV, and prove against the last run."""
    from . import analysis as A
    from .charz import characterise
    points = spec.points(spec.rows["gm_variation"].corners)
    characterise(kit, corners=sorted({p["mos"] for p in points}),
                 temps=sorted({float(p["temp"]) for p in points}), workers=_workers(a.workers),
                 cfg=spec.bench("charz"))
    design = load_design(kit, "input_stage")
    model = A.gm_regions(kit, points, design=design,
                         step=float(spec.benches["gm"]["vcm_step"]))
    print(f"Input stage, hand analysis ({model[0].model}); N pair at 10 % / 90 % of its "
          f"tail; gm_tot in uS, mean [min..max]")
    print(A.format_regions(model))
    out = A.write_csv(model, steps.BUILD / "analysis" / "gm_regions.csv")
    print(f"wrote {out.relative_to(steps.ROOT)} and {out.with_name('gm_split.csv').relative_to(steps.ROOT)}")
    run = flow.load_run("input_stage")
    curves = [c for c in (run.info.get("curves", []) if run else []) if c["view"] == "schematic"]
    if curves:
        print("proof against the gm curves of the last sign-off run (build/input_stage/signoff.json)")
    else:
        print("no sign-off run: the gm bench runs now at every point (build/analysis/gm)")
        nets = flow.write_netlists(kit, design, steps.BUILD / "analysis" / "net")
        _, _, _, res = flow.gm_step(kit, spec, nets["sp"], "schematic", points,
                                    steps.BUILD / "analysis" / "gm", _workers(a.workers))
        curves = flow.gm_curves(res, "schematic")
    g = flow.analysis_gate(kit, spec, curves, design, workers=_workers(a.workers), model=model)
    for ln in g.data.get("lines", []):
        print(f"proof: {ln}")
    print(f"{'PASS' if g.ok else 'FAIL'} {g.name}: {g.detail}")
    return 0 if g.ok else 1


def _report(spec: S.Spec, run, cell: str | None = None, record: tuple | None = None) -> int:
    """Print the table, gates and UNMET list (and ``record``'s ``record:`` lines, a pair
    (lines, problems) from :func:`flow.record_lines` and :func:`flow.record_problems`),
    then one FAIL line per failure; exit status (1 on a failure or a record problem)."""
    lines, probs = record if record is not None else (None, [])
    print(flow.summary(spec, run, cell, record=lines))
    fails = flow.failures(spec, run, cell)
    for f in fails:
        print(f"FAIL {f}")
    return 1 if fails or probs else 0


def _release(kit, spec: S.Spec, a) -> int:
    """Cut release ``a.name``: refused while the UNMET list (every block, every item)
    holds a line other than a row shown out of reach (analysis and three recorded
    attempts), while any block's last run is the short form, fails or judged other files,
    or when the name is taken. Writes ``reports/release_<name>.md`` (every block's table and the list) and adds
    the name to the spec's ``released``."""
    if not a.name:
        print("error: release needs a name", file=sys.stderr)
        return 2
    if a.name in spec.released or a.name in spec.milestones:
        print(f"refused: {a.name} is already a release or milestone")
        return 1
    lines = flow.unmet_list(kit, spec)
    holds = [x for x in lines if x.kind == "not built" or not x.out_of_reach]
    if holds:
        print(S.format_unmet(lines))
        print(f"refused: release {a.name} while the UNMET list holds {len(holds)} line(s)")
        return 1
    runs = {name: flow.load_run(name) for name in spec.blocks}
    fails = [f"{name}: its last run is the {flow.form_text(run)}: a release is cut from full "
             f"sign-offs" for name, run in runs.items()
             if run is not None and flow.spec_of(spec, run) is not spec]
    fails += [f"{name}: {f}" for name, run in runs.items() for f in flow.failures(spec, run, name)]
    if fails:
        print("refused: " + "; ".join(fails))
        return 1
    import yaml
    raw = yaml.safe_load(spec.path.read_text())
    text = spec.path.read_text().replace(f"released: {raw.get('released') or []}",
                                         f"released: {list(raw.get('released') or []) + [a.name]}", 1)
    from .report import REPORTS
    record = REPORTS / f"release_{a.name}.md"
    record.parent.mkdir(parents=True, exist_ok=True)
    body = "\n\n".join(flow.summary(spec, run, name) for name, run in runs.items())
    record.write_text(f"# Release {a.name}\n\nCut from the last sign-off run of every block; "
                      f"the UNMET list holds only rows shown out of reach, with their best "
                      f"figures.\n\n```\n{body}\n\n{S.format_unmet(lines)}\n```\n")
    spec.path.write_text(text)
    print(S.format_unmet(lines))
    print(f"release {a.name} recorded in {spec.path.name} and {record.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
