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


def _logical_lines(text: str) -> list:
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln.rstrip())
    return out


#: start of the comment line that replaces a tied-off device in an LVS netlist
DUMMY_PREFIX = "* tied-off dummy, left out for LVS: "
#: start of the one line that says how many were left out
DUMMY_NOTE = "* LVS netlist: "


def _dummy_note(n: int) -> str:
    return (f"{DUMMY_NOTE}{n} tied-off dummy devices (drain, gate, source and bulk on one "
            f"net) left out as comments: the kit's LVS deck purges them from the layout, "
            f"and the layout check counts them in the GDS")


def drop_shorted_devices(text: str) -> tuple:
    """(netlist text for the kit's LVS deck, number of tied-off devices it leaves out).

    A MOS element line whose d, g, s and b are one net becomes a comment line
    (``DUMMY_PREFIX`` + the line) and one ``DUMMY_NOTE`` line after the title says how
    many. Idempotent: a netlist that holds no such device comes back unchanged, with the
    count of the dummies an earlier pass left out.
    """
    out, new = [], 0
    for ln in _logical_lines(text):
        if ln.startswith(DUMMY_NOTE):
            continue                       # rewritten below with the total
        f = ln.split()
        if f and f[0][:1].upper() == "M" and len(f) >= 6 and len({x.lower() for x in f[1:5]}) == 1:
            new += 1
            out.append(DUMMY_PREFIX + ln)
            continue
        out.append(ln)
    n = sum(1 for ln in out if ln.startswith(DUMMY_PREFIX))
    if new == 0:
        return text, n
    at = 1 if out and out[0].startswith("*") else 0
    out.insert(at, _dummy_note(n))
    return "\n".join(out) + "\n", n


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


def read_details(lvsdb, topcell: str) -> dict:
    """What the LVS database says beyond the verdict (klayout.db): ``layout_pins`` (pin
    names of the extracted top cell, lower case), and the schematic-side names of nets,
    devices and pins that did not match (``devices_param``: matched by connection but
    with different parameters, i.e. sizes)."""
    import klayout.db as kdb
    l = kdb.LayoutVsSchematic()
    l.read(str(lvsdb))
    out = {"layout_pins": [], "nets": [], "devices": [], "devices_param": [], "pins": [],
           "circuit_match": None}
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
            if p.status() not in (X.Match,):
                out["nets"].append(nm(p.first(), p.second()))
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
    try:
        match, line = read_verdict(p.stdout + p.stderr)
    except LvsError as e:
        raise LvsError(f"{e}; log {log}") from None
    line = line.split(" : ", 1)[-1].strip() if " : " in line else line
    ext = next(iter(sorted(run_dir.glob("*_extracted.cir"))), None)
    db = next(iter(sorted(run_dir.glob("*.lvsdb"))), None)
    details = read_details(db, topcell) if db is not None else None
    return LvsResult(match, line, log, netlist, ext, db, shorted, round(time.time() - t0, 1), details)


def main(argv=None) -> int:
    """Exit 0 match, 1 mismatch or the deck stopped (:class:`LvsError`), 2 on bad input
    (a GDS or netlist missing, a netlist without the top cell, the kit or its KLayout
    missing: one line on stderr, nothing deleted)."""
    from ..__main__ import Parser, bad_input, tool_failed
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
