"""Command line: ``python3 -m lithe_tiler <command>``.

  signoff [--cell C] [--workers N] [--no-layout]   the whole path; prints the spec table
  check   [--cell C]                               the table and gates from the last run
  unmet   [--cell C]                               the UNMET list only
  mc      [--cell C] [--n N]                       Monte Carlo with N runs (default: spec's)
  report  [--cell C]                               reports/<cell>.md and its plot
  release NAME                                     cut a release; refused while UNMET holds a row

Exit status: 0 when every gate passes, 1 when any fails, 2 on bad input.
"""
from __future__ import annotations

import argparse
import os
import sys

from . import flow
from . import spec as S
from .kit import NoKit, load_kit


def _workers(arg: int | None) -> int:
    return arg or max(1, min(4, os.cpu_count() or 1))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="lithe_tiler", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("command", choices=["signoff", "check", "unmet", "mc", "report", "release"])
    ap.add_argument("name", nargs="?", help="release name (release only)")
    ap.add_argument("--cell", default="input_stage")
    ap.add_argument("--workers", type=int, default=None, help="parallel ngspice runs")
    ap.add_argument("--no-layout", action="store_true", help="schematic steps only")
    ap.add_argument("--n", type=int, default=None, help="Monte Carlo runs")
    ap.add_argument("--spec", default=str(S.DEFAULT_SPEC))
    a = ap.parse_args(argv)
    try:
        spec = S.load_spec(a.spec)
        if a.command in ("check", "unmet"):
            run = flow.load_run(a.cell)
            if a.command == "unmet":
                print(S.format_unmet(flow.verdicts(spec, run)))
                return 0
            return _report(spec, run)
        if a.command == "release":
            return _release(spec, a)
        kit = load_kit()
        if a.command == "signoff":
            run = flow.signoff(kit, spec, a.cell, _workers(a.workers), not a.no_layout, a.n)
            return _report(spec, run)
        if a.command == "mc":
            nets = flow.write_netlists(kit, __import__("lithe_tiler.design", fromlist=["x"])
                                       .load_design(kit, a.cell))
            gate, _ = flow.mc_step(kit, spec, nets["sp"], flow.cell_dir(a.cell) / "mc_make",
                                   a.n, _workers(a.workers))
            print(f"{'PASS' if gate.ok else 'FAIL'} {gate.detail}")
            return 0 if gate.ok else 1
        if a.command == "report":
            from .report import write_report
            print(write_report(kit, spec, a.cell))
            return 0
    except NoKit as e:
        print(str(e), file=sys.stderr)
        return 2
    except (S.SpecError, ValueError, FileNotFoundError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 2


def _report(spec: S.Spec, run) -> int:
    """Print the table, gates and UNMET list, then one FAIL line per failure; exit status."""
    print(flow.summary(spec, run))
    fails = flow.failures(spec, run)
    for f in fails:
        print(f"FAIL {f}")
    return 1 if fails else 0


def _release(spec: S.Spec, a) -> int:
    if not a.name:
        print("error: release needs a name", file=sys.stderr)
        return 2
    run = flow.load_run(a.cell)
    um = S.unmet(flow.verdicts(spec, run))
    if um:
        print(S.format_unmet(flow.verdicts(spec, run)))
        print(f"refused: release {a.name} while the UNMET list holds {len(um)} rows")
        return 1
    fails = flow.failures(spec, run)
    if fails:
        print("refused: " + "; ".join(fails))
        return 1
    import yaml
    raw = yaml.safe_load(spec.path.read_text())
    text = spec.path.read_text().replace(f"released: {raw.get('released') or []}",
                                         f"released: {list(raw.get('released') or []) + [a.name]}", 1)
    spec.path.write_text(text)
    print(f"release {a.name} recorded in {spec.path.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
