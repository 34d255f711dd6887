"""DRC gate: the kit's KLayout DRC deck (``run_drc.py``) on a GDS, every table plus the
extra ``maximal`` rules and the antenna rules; density is left out (``--no_density``): a
block alone is not a finished tile.

The verdict comes from the report database (``.lyrdb``, XML) read by tag: every
``<category>`` is a rule checked, every ``<item>`` a violation of the rule its
``<category>`` names. Exit code 0 with an empty report passes; exit code 1 with a
non-empty report is a failing layout; anything else (another exit code, no report, a
report that disagrees with the exit code) stops with :class:`DrcError`.

Command line: ``python3 -m lithe_tiler.signoff.drc <gds> [--run-dir D]`` prints one verdict
line and exits 0 (clean), 1 (violations, or the deck stopped) or 2 (bad input).
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ..kit import Kit, NoKit, load_kit



class DrcError(RuntimeError):
    """The DRC run itself failed (not a layout violation)."""


@dataclass
class DrcResult:
    """``violations``: rule id -> count of markers (rules with markers only); ``total``:
    their sum; ``rules_checked``: categories in the report; ``seconds``: wall time."""
    violations: dict
    total: int
    lyrdb: Path
    rules_checked: int
    log: Path
    seconds: float = 0.0
    exit_code: int = 0

    @property
    def clean(self) -> bool:
        return self.total == 0

    def verdict(self) -> str:
        if self.clean:
            return f"DRC clean: 0 violations over {self.rules_checked} rules ({self.seconds:.0f} s)"
        top = ", ".join(f"{k} x{v}" for k, v in sorted(self.violations.items(), key=lambda kv: -kv[1])[:6])
        return f"DRC FAILED: {self.total} violations ({top})"


def _rule_name(text: str) -> str:
    """An item's category reference -> rule id. KLayout quotes names holding dots
    (``'M1.b'``) and joins nested categories with dots outside quotes; the rule is the
    last part."""
    text = (text or "").strip()
    parts, cur, quoted = [], "", False
    for ch in text:
        if ch == "'":
            quoted = not quoted
        elif ch == "." and not quoted:
            parts.append(cur)
            cur = ""
        else:
            cur += ch
    parts.append(cur)
    return parts[-1]


def read_lyrdb(path: Path) -> tuple:
    """(rule names checked, Counter rule -> violations) from a KLayout report database."""
    try:
        root = ET.parse(str(path)).getroot()
    except (ET.ParseError, OSError) as e:
        raise DrcError(f"cannot read DRC report {path}: {e}") from None
    if root.tag != "report-database":
        raise DrcError(f"{path} is not a KLayout report database (root <{root.tag}>)")
    cats = root.find("categories")
    names = []
    if cats is not None:
        for c in cats.iter("category"):
            n = c.findtext("name")
            if n:
                names.append(n.strip())
    counts = Counter()
    items = root.find("items")
    if items is not None:
        for it in items.findall("item"):
            rule = _rule_name(it.findtext("category"))
            mult = it.findtext("multiplicity")
            counts[rule] += int(mult) if mult and mult.strip().isdigit() else 1
    return names, counts


def run_drc(kit: Kit, gds, run_dir, topcell: str | None = None, mp: int = 1,
            threads: int = 1) -> DrcResult:
    """Run the kit's DRC deck on ``gds`` in ``run_dir`` (made empty first).

    ``mp`` = 1 runs the deck as three KLayout processes (main tables, antenna, maximal),
    the fastest on a small block; larger ``mp`` splits tables over processes.
    ``threads``: KLayout threads per process (the deck's ``--density_thr``, which its
    tiled runs use too; the deck's own default is every core of the machine)."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise DrcError(f"no layout file {gds}")
    script = kit.drc_script
    if not script.is_file():
        raise NoKit(kit.name, f"no DRC deck at {script.name}")
    py = os.environ.get("PYTHON_EXE") or sys.executable
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [py, str(script), f"--path={gds}", f"--run_dir={run_dir}", f"--mp={int(mp)}",
           f"--density_thr={max(1, int(threads))}", "--no_density", "--antenna"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    t0 = time.time()
    log = run_dir / "drc.log"
    # run_drc.py with --mp=1 writes under the working directory: keep it in run_dir
    p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    log.write_text(p.stdout + p.stderr)
    dt = time.time() - t0
    if p.returncode not in (0, 1):
        raise DrcError(f"DRC deck failed on {gds.name} (exit {p.returncode}); log {log}")
    # the deck merges its table reports into one *_full.lyrdb; read the parts if it did not
    reports = sorted(run_dir.rglob("*_full.lyrdb"))[:1] or sorted(run_dir.rglob("*.lyrdb"))
    if not reports:
        raise DrcError(f"DRC deck wrote no report for {gds.name} (exit {p.returncode}); log {log}")
    names, counts = [], Counter()
    for rep in reports:
        n, c = read_lyrdb(rep)
        names += n
        counts += c
    total = sum(counts.values())
    if names == []:
        raise DrcError(f"DRC report {reports[0].name} lists no rule; log {log}")
    if (p.returncode == 0) != (total == 0):
        raise DrcError(f"DRC exit {p.returncode} disagrees with its report ({total} markers); log {log}")
    return DrcResult(dict(sorted(counts.items())), total, reports[0], len(set(names)), log,
                     round(dt, 1), p.returncode)


def main(argv=None) -> int:
    """Exit 0 clean, 1 violations or the deck stopped (:class:`DrcError`), 2 on bad input
    (no GDS file, the kit or its KLayout missing: one line on stderr, nothing deleted)."""
    from ..entry import Parser, bad_input, tool_failed
    from ..kit import NoTool
    ap = Parser(prog="python3 -m lithe_tiler.signoff.drc",
                description="Kit KLayout DRC (all tables, antenna, no density).")
    ap.add_argument("gds")
    ap.add_argument("--run-dir", default=None, help="default: <gds folder>/drc")
    ap.add_argument("--mp", type=int, default=1)
    ap.add_argument("--threads", type=int, default=1, help="KLayout threads per deck process")
    a = ap.parse_args(argv)
    if a.mp < 1 or a.threads < 1:
        ap.error("--mp and --threads must be at least 1")
    gds = Path(a.gds)
    try:
        kit = load_kit()
        if not gds.is_file():
            raise FileNotFoundError(f"no layout file {gds}")
        kit.need_tools("klayout")
    except (NoKit, NoTool, FileNotFoundError) as e:
        return bad_input(e)
    try:
        res = run_drc(kit, gds, Path(a.run_dir) if a.run_dir else gds.parent / "drc", mp=a.mp,
                      threads=a.threads)
    except DrcError as e:
        return tool_failed(e)
    print(res.verdict() + f" [{res.lyrdb}]")
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
