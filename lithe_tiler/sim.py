"""Batch ngspice runs of the project's benches.

A bench is a Jinja2 template in ``lithe_tiler/benches/<name>.sp.j2`` holding the circuit,
ideal bench sources and a ``.control`` section that writes its figures with ``wrdata``.
Each run gets its own folder (the kit's ``.spiceinit`` copied in, ``num_threads=1``), the
kit's environment (``PDK`` set), a fixed random seed and no time limit.

ngspice is started with a plain ``subprocess`` call, not through spicelib's ``SimRunner``:
the control-script benches write their own data files and no ``-r`` raw file (spicelib's
run bookkeeping expects one), a ``SimRunner`` has one working folder for all its runs
whereas ngspice reads ``.spiceinit`` from the working folder and every run here has its
own, spicelib's call passes no environment (the kit's ``PDK`` must be set per run, not
in this process), and its runs carry a time limit in seconds. Parallel runs use a thread
pool of ``workers`` (one ngspice process, one thread each).

ngspice exits 0 after most errors inside a ``.control`` section, so a run is accepted only
when the exit code is 0, the log has no error line, the bench printed its end marker and
every data file it promised exists. Anything else raises :class:`SimError` with the tail
of the log.

Units: volts, amperes, siemens, degrees C, seconds.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from .kit import Kit, NoKit

BENCHES = Path(__file__).resolve().parent / "benches"
END_MARKER = "lithe_bench_done"
CELL_FILE = "cell.sp"
_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(BENCHES)),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

# log lines that mean the run did not do what the bench asked
# gmin/source stepping "failed" warnings are not here: ngspice falls back to the next
# method. Its last fallback, the "transient op", is: it can end unsettled and hand on a
# wrong operating point without any error, so a run that needed it is refused.
_ERROR_RE = re.compile(r"^\s*(error|fatal)\b|doAnalyses|timestep too small|"
                       r"transient op started|"
                       r"simulation\(s\) aborted|op failed|"
                       r"is not available or has zero length|"
                       r"unknown subckt|could not find|cannot open|no such vector",
                       re.IGNORECASE)


class SimError(RuntimeError):
    """An ngspice run failed; the message ends with the tail of its log."""


@dataclass
class Run:
    """One ngspice run: the rendered deck, its folder and the data files it must write."""
    name: str
    run_dir: Path
    deck: str
    outputs: tuple = ()
    netlist: Path | None = None     # copied into the run folder as ``cell.sp``
    log: Path | None = field(default=None, init=False)


def render_bench(bench: str, **ctx) -> str:
    """Render ``benches/<bench>.sp.j2`` with ``ctx`` (unknown names are errors)."""
    return _env.get_template(f"{bench}.sp.j2").render(end_marker=END_MARKER, **ctx)


def subckt_ports(netlist_path: Path, required=None, name: str | None = None
                 ) -> tuple[str, list[str]]:
    """Name and port list of the cell's ``.subckt`` in a netlist file.

    The cell is the top-level subckt called ``name`` if given and present, else the one
    subckt holding every ``required`` port, else the last one in the file. ``required``:
    port names that must all be present (raises ValueError naming the missing ones).
    Continuation lines (``+``) are followed; parameters (``a=b``) are dropped.
    """
    netlist_path = Path(netlist_path)
    if not netlist_path.exists():
        raise FileNotFoundError(f"netlist not found: {netlist_path}")
    lines = netlist_path.read_text().splitlines()
    found: list[tuple[str, list[str]]] = []
    depth = 0
    for i, line in enumerate(lines):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if depth == 0:
                toks = line.split()[1:]
                j = i + 1
                while j < len(lines) and lines[j].lstrip().startswith("+"):
                    toks += lines[j].lstrip()[1:].split()
                    j += 1
                toks = [t for t in toks if "=" not in t and t.lower() != "params:"]
                found.append((toks[0], toks[1:]))
            depth += 1
        elif low.startswith(".ends"):
            depth = max(0, depth - 1)
    if not found:
        raise ValueError(f"{netlist_path.name}: no .subckt line")
    named = [f for f in found if name is not None and f[0] == name]
    full = [f for f in found if required and all(p in f[1] for p in required)]
    cell = named[-1] if named else full[0] if len(full) == 1 else found[-1]
    if required:
        missing = [p for p in required if p not in cell[1]]
        if missing:
            raise ValueError(f"{netlist_path.name}: subckt {cell[0]} lacks pins {missing}")
    return cell


def model_lib(kit: Kit, corner: str, mismatch: bool = False) -> tuple[str, str]:
    """``(library file path, section)`` of a MOS corner, e.g. ``(.../cornerMOShv.lib, mos_tt)``."""
    c = kit.corner(corner, mismatch=mismatch)
    path = kit.models_dir / c.lib
    if not path.exists():
        raise NoKit(kit.name, f"missing {c.lib}")
    return str(path), c.section


def tail(path: Path, n: int = 40) -> str:
    """Last ``n`` lines of a text file (or a note that it is missing)."""
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-n:])
    except FileNotFoundError:
        return f"(no log at {path})"


def check_log(log: Path) -> None:
    """Raise SimError if the log holds an error line or lacks the end marker."""
    text = Path(log).read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if _ERROR_RE.search(ln)]
    if bad:
        raise SimError(f"ngspice error in {log}: {bad[0].strip()}\n--- log tail ---\n{tail(log)}")
    if END_MARKER not in text:
        raise SimError(f"ngspice stopped before the end of the bench ({log})\n"
                       f"--- log tail ---\n{tail(log)}")


def run_one(kit: Kit, run: Run) -> Run:
    """Run one deck in its own folder; raise SimError on any failure (never swallowed)."""
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH")
    d = kit.prepare_run_dir(run.run_dir)
    for out in run.outputs:                      # stale data must never pass as new
        (d / out).unlink(missing_ok=True)
    if run.netlist is not None:
        shutil.copyfile(run.netlist, d / CELL_FILE)
    deck = d / f"{run.name}.sp"
    deck.write_text(run.deck)
    log = d / f"{run.name}.log"
    run.log = log
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=d, env=kit.env(),
                            stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if rc != 0:
        raise SimError(f"ngspice exit {rc} on {deck}\n--- log tail ---\n{tail(log)}")
    check_log(log)
    missing = [o for o in run.outputs if not (d / o).exists()]
    if missing:
        raise SimError(f"ngspice wrote no {missing} in {d}\n--- log tail ---\n{tail(log)}")
    return run


def run_many(kit: Kit, runs: list[Run], workers: int = 1) -> list[Run]:
    """Run decks ``workers`` at a time (each its own folder and single-threaded ngspice).

    Results come back in input order; the first failure is raised after all runs end.
    """
    if workers < 1:
        raise ValueError("workers must be >= 1")
    if workers == 1 or len(runs) <= 1:
        return [run_one(kit, r) for r in runs]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = [ex.submit(run_one, kit, r) for r in runs]
        errors = [f.exception() for f in futs]
    for e in errors:
        if e is not None:
            raise e
    return runs


def read_wrdata(path: Path, columns: list[str], scale: str | None = None) -> dict:
    """Read a file written by ``wrdata`` with ``wr_singlescale`` set and no header.

    ``scale`` names the first (scale) column or None to drop it; ``columns`` names the
    vectors in the order the bench wrote them. Column count is checked, not assumed.
    """
    a = np.loadtxt(path, ndmin=2)
    want = len(columns) + 1
    if a.shape[1] != want:
        raise SimError(f"{path}: {a.shape[1]} columns, bench wrote {want} "
                       f"({scale or 'scale'}, {', '.join(columns)})")
    out = {name: a[:, i + 1] for i, name in enumerate(columns)}
    if scale:
        out[scale] = a[:, 0]
    return out


def fmt(x: float) -> str:
    """A number for a deck: enough digits that round trips do not move grid points."""
    return f"{float(x):.10g}"


_env.filters["fmt"] = fmt
