"""LVS gate: the kit's KLayout LVS deck (``run_lvs.py``) compares a GDS with an
element-style netlist (``.cdl``), in its strict port mode (top-level pins must match by
name) and with device sizes (W, L) compared.

The deck exits 0 on a mismatch too, so the verdict is read from its log: a line holding
``Netlists match`` passes, a line holding ``Netlists don't match`` fails, anything else
(no verdict line, both lines, a non-zero exit) stops with :class:`LvsError`.

Tied-off dummies: on the layout side the deck removes devices whose terminals all sit on
one net (``purge_devices`` in its RF-MOS mapping step), which is how a tied-off dummy
leaf looks. The schematic side gets no such step, so the ``.cdl`` the project writes
(``flow.write_netlists`` and the layout generator) leaves them out already, through
:func:`drop_shorted_devices`: each one stays as a comment line, under one line that
says how many. The kit's ``run_lvs.py`` run by hand on that ``.cdl`` therefore matches.
:func:`run_lvs` puts every netlist through the same function (a netlist that still holds
such devices goes to the deck as a copy without them); the count is
``LvsResult.shorted``, and the layout check (``layout_check.py``) counts the dummy
leaves' gates in the GDS.

Sizes: the deck sets no tolerance of its own for MOS devices (its ``.lvs`` files give one
only for inductors and diodes), so KLayout's default holds: parallel leaves (same four nets)
are merged first -- only when their L agree within 1e-6 um (absolute) -- and the merged W
and the L are then compared within 1e-6 (relative). A relative change r of one leaf's W,
among N equal parallel leaves, is r/N of the merged W, so one leaf's W may move by up to
N x 1e-6 of its own value unnoticed; one leaf's L that differs by more than 1e-6 um
(whatever L and N) keeps that leaf out of the merge, and the device counts differ (a change
of every leaf's L is held by the compare, within 1e-6 relative). Measured by bisection on
copies of the ``.cdl``; the planted cases are in ``tests/test_lvs_netlist.py``.

Port order: the deck matches a top cell's pins by name, so two ports swapped in the top
``.subckt`` line still match. :func:`subckt_ports` reads every ``.subckt`` line of a netlist
(logical lines, ``+`` continuations joined) and :func:`port_order_problems` holds the port
order of the cell and of each of its sub-cells against the pins of its design; the LVS gate
(``flow.lvs_gate``) fails on any difference, beside the deck's verdict.

Command line: ``python3 -m lithe_tiler.signoff.lvs <gds> <cdl> [--topcell C]`` prints one
verdict line and exits 0 (match), 1 (mismatch, or the deck stopped) or 2 (bad input).
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..kit import Kit, NoKit, load_kit
from ..netlist import DUMMY_NOTE, DUMMY_PREFIX, drop_shorted_devices  # noqa: F401 (re-exported)

MATCH = "Netlists match"
MISMATCH = "Netlists don't match"


class LvsError(RuntimeError):
    """The LVS run itself failed or gave no verdict."""


@dataclass
class LvsResult:
    """``verdict_line``: the deck's own log line; ``log``: the deck's console log (text
    file); ``netlist``: the file the deck read; ``shorted``: tied-off devices (all
    terminals on one net) left out of it."""
    match: bool
    verdict_line: str
    log: Path
    netlist: Path
    extracted: Path | None
    lvsdb: Path | None
    shorted: int = 0
    seconds: float = 0.0
    details: dict | None = None

    def verdict(self) -> str:
        return ("LVS match" if self.match else "LVS FAILED") + f": {self.verdict_line}"


def read_verdict(log_text: str) -> tuple:
    """(match, line) from the deck's log; raises LvsError when it holds no single verdict."""
    bad = [ln.strip() for ln in log_text.splitlines() if MISMATCH in ln]
    good = [ln.strip() for ln in log_text.splitlines() if MATCH in ln]
    if bad and good:
        raise LvsError(f"LVS log says both '{MATCH}' and '{MISMATCH}'")
    if bad:
        return False, bad[0]
    if good:
        return True, good[0]
    raise LvsError("LVS log holds no verdict line")


def logical_lines(text: str) -> list:
    """The netlist's logical lines: each ``+`` line joined to the line it continues (comment
    lines between them skipped), comment lines (``*``) and blank lines dropped."""
    out: list = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise ValueError("netlist starts with a continuation line")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckt_ports(text: str) -> list:
    """``[(name, [port, ...]), ...]``: every ``.subckt`` of a netlist in file order, with its
    ports as written (the names after the cell's, up to a ``params:`` keyword or the first
    ``name=value``)."""
    out = []
    for ln in logical_lines(text):
        f = ln.split()
        if f[0].lower() != ".subckt":
            continue
        if len(f) < 2:
            raise ValueError(f"a .subckt line without a name: {ln!r}")
        ports = []
        for tok in f[2:]:
            if "=" in tok or tok.lower() == "params:":
                break
            ports.append(tok)
        out.append((f[1], ports))
    return out


def port_order_problems(text: str, design) -> list:
    """What differs between the netlist ``text``'s ``.subckt`` lines and the interface of
    ``design`` (a :class:`lithe_tiler.design.Design`) and of each sub-cell below it
    (``Design.subcells``): a cell without a ``.subckt``, a cell with more than one, or ports
    not in the order (or not the names) of the design's ``pins``. Names compare without
    case, as SPICE reads them. Empty when every one matches; other ``.subckt`` lines are not
    looked at."""
    found: dict = {}
    for name, ports in subckt_ports(text):
        found.setdefault(name.lower(), []).append(ports)
    out = []
    for d in [design] + list(design.subcells()):
        got = found.get(d.cell.lower(), [])
        if not got:
            out.append(f"no .subckt {d.cell}")
            continue
        if len(got) > 1:
            out.append(f".subckt {d.cell} defined {len(got)} times")
            continue
        if [p.lower() for p in got[0]] != [p.lower() for p in d.pins]:
            out.append(f".subckt {d.cell} ports ({' '.join(got[0])}) are not the pins of "
                       f"{d.source or d.cell} ({' '.join(d.pins)})")
    return out


def read_details(lvsdb, topcell: str) -> dict:
    """What the LVS database says beyond the verdict (klayout.db): ``layout_pins`` (pin
    names of the extracted top cell, lower case), and the schematic-side names of nets,
    devices and pins that did not match (``devices_param``: matched by connection but
    with different parameters, i.e. sizes), and ``pin_names``: pin nets matched by
    connection whose names differ (``layout=schematic``; what the deck's strict port mode
    fails on when a sub-cell's ports are swapped under a parent)."""
    import klayout.db as kdb
    l = kdb.LayoutVsSchematic()
    l.read(str(lvsdb))
    out = {"layout_pins": [], "nets": [], "devices": [], "devices_param": [], "pins": [],
           "pin_names": [], "circuit_match": None}
    lay = l.netlist().circuit_by_name(topcell) if l.netlist() else None
    if lay is None and l.netlist():
        lay = next((c for c in l.netlist().each_circuit() if c.name.lower() == topcell.lower()), None)
    if lay is not None:
        out["layout_pins"] = sorted(p.name().lower() for p in lay.each_pin() if p.name())
    x = l.xref()
    if x is None:
        return out
    X = kdb.NetlistCrossReference

    def nm(a, b):
        o = b if b is not None else a
        return o.expanded_name() if o is not None else "?"

    for cp in x.each_circuit_pair():
        first, second = cp.first(), cp.second()
        if (first or second) is None or (first or second).name.lower() != topcell.lower():
            continue
        out["circuit_match"] = cp.status() == X.Match
        for p in x.each_net_pair(cp):
            a, b = p.first(), p.second()
            if p.status() not in (X.Match,):
                out["nets"].append(nm(a, b))
            elif (a is not None and b is not None and a.pin_count() and b.pin_count()
                  and a.name.lower() != b.name.lower()):
                out["pin_names"].append(f"{a.name}={b.name}")
        for p in x.each_device_pair(cp):
            if p.status() == X.MatchWithWarning:
                out["devices_param"].append(nm(p.first(), p.second()))
            elif p.status() != X.Match:
                out["devices"].append(nm(p.first(), p.second()))
        for p in x.each_pin_pair(cp):
            if p.status() != X.Match:
                out["pins"].append(nm(p.first(), p.second()))
    return out


def run_lvs(kit: Kit, gds, cdl, run_dir, topcell: str) -> LvsResult:
    """Compare ``gds`` (top cell ``topcell``) with the element netlist ``cdl``; ``run_dir``
    is made empty first, once the inputs are known to be there (a missing file or a netlist
    without the top cell leaves an earlier run's folder as it was)."""
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    for f in (gds, cdl):
        if not f.is_file():
            raise LvsError(f"no file {f}")
    script = kit.lvs_script
    if not script.is_file():
        raise NoKit(kit.name, f"no LVS deck at {script.name}")
    src = cdl.read_text()
    text, shorted = drop_shorted_devices(src)
    if f".subckt {topcell}".lower() not in text.lower():      # before the folder is cleared
        raise LvsError(f"{cdl.name} has no .subckt {topcell}")
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    netlist = cdl
    if text != src:                     # still holds tied-off devices: the deck gets a copy
        netlist = run_dir / f"{topcell}.lvs.cdl"
        netlist.write_text(text)
    py = os.environ.get("PYTHON_EXE") or sys.executable
    cmd = [py, str(script), f"--layout={gds}", f"--netlist={netlist}", f"--run_dir={run_dir}",
           f"--topcell={topcell}"]
    t0 = time.time()
    p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    log = run_dir / "lvs.log"
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise LvsError(f"LVS deck failed on {gds.name} (exit {p.returncode}); log {log}")
    return read_lvs(cdl, run_dir, topcell, round(time.time() - t0, 1))


def read_lvs(cdl, run_dir, topcell: str, seconds: float = 0.0) -> LvsResult:
    """The result of a finished run of the deck in ``run_dir`` (:func:`run_lvs`, which runs
    it and reads it so) of ``cdl`` against top cell ``topcell``: the verdict of its log
    ``lvs.log``, its extracted netlist and database, the file the deck read (``cdl``, or
    the copy without tied-off devices the run wrote beside them)."""
    cdl, run_dir = Path(cdl).resolve(), Path(run_dir).resolve()
    src = cdl.read_text()
    text, shorted = drop_shorted_devices(src)
    netlist = cdl if text == src else run_dir / f"{topcell}.lvs.cdl"
    log = run_dir / "lvs.log"
    try:
        match, line = read_verdict(log.read_text())
    except (LvsError, OSError) as e:
        raise LvsError(f"{e}; log {log}") from None
    line = line.split(" : ", 1)[-1].strip() if " : " in line else line
    ext = next(iter(sorted(run_dir.glob("*_extracted.cir"))), None)
    db = next(iter(sorted(run_dir.glob("*.lvsdb"))), None)
    details = read_details(db, topcell) if db is not None else None
    return LvsResult(match, line, log, netlist, ext, db, shorted, seconds, details)


def main(argv=None) -> int:
    """Exit 0 match, 1 mismatch or the deck stopped (:class:`LvsError`), 2 on bad input
    (a GDS or netlist missing, a netlist without the top cell, the kit or its KLayout
    missing: one line on stderr, nothing deleted)."""
    from ..entry import Parser, bad_input, tool_failed
    from ..kit import NoTool
    ap = Parser(prog="python3 -m lithe_tiler.signoff.lvs",
                description="Kit KLayout LVS of a GDS against an element netlist.")
    ap.add_argument("gds")
    ap.add_argument("cdl")
    ap.add_argument("--topcell", default=None, help="default: the GDS file name's stem")
    ap.add_argument("--run-dir", default=None, help="default: <gds folder>/lvs")
    a = ap.parse_args(argv)
    gds, cdl = Path(a.gds), Path(a.cdl)
    top = a.topcell or gds.stem
    try:
        kit = load_kit()
        for f, what in ((gds, "layout"), (cdl, "netlist")):
            if not f.is_file():
                raise FileNotFoundError(f"no {what} file {f}")
        if f".subckt {top}".lower() not in cdl.read_text().lower():
            raise ValueError(f"{cdl} has no .subckt {top}")
        kit.need_tools("klayout")
    except (NoKit, NoTool, FileNotFoundError, ValueError) as e:
        return bad_input(e)
    try:
        res = run_lvs(kit, gds, cdl, Path(a.run_dir) if a.run_dir else gds.parent / "lvs", top)
    except LvsError as e:
        return tool_failed(e)
    print(res.verdict() + f" ({res.seconds:.0f} s, {res.shorted} tied-off dummies left to the layout check)")
    return 0 if res.match else 1


if __name__ == "__main__":
    sys.exit(main())
