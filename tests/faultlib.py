"""Planted faults: patches under ``tests/faults/``, each applied by a test to a copy of
what it damages, never to the product itself.

A fault file is a unified diff (as ``diff -u`` writes it) behind a header of ``#`` lines,
which ``patch`` skips as leading text (it reads from the first ``--- `` line followed by a
``+++ `` line; :func:`load` takes every line before the first ``--- `` line as the header
and refuses one that does not start with ``#``, so the two agree on where the diff
begins). The header's FIRST line says that the file is a deliberate test bug and what it
is:

- ``# deliberate test bug: <what the patch damages, in words>`` (read as ``fault``);

then ``# key: value`` lines:

- ``target``: what it applies to, a kind and a name: ``layout <design>`` (the Magic Tcl the
  generator writes for ``designs/<design>.yaml`` or ``tests/cases/<design>.yaml``), ``cdl
  <design>`` (the element-style netlist LVS compares), ``pex <design>`` (the
  extracted netlist), ``design <file>`` (a copy of ``designs/<file>``), ``record <file>``
  (a copy of the committed sign-off record ``reports/<file>``) or ``source lithe_tiler``
  (a copy of the source tree);
- ``gate``: the gate function the sign-off calls on it (``lithe_tiler.flow.drc_gate`` ...);
- ``limit``: the limit that gate holds, with its rule id or specification row;
- ``planted``: the planted value;
- ``expect``: ``fail`` (the gate must fail, naming ``names`` when given) or ``pass`` (a
  just-inside case: the gate must pass);
- ``names`` (optional): what the failing gate must name (a rule id, a net, a row).

The diff's file names are relative to the folder the copy sits in (``--- input_stage.tcl``,
``--- lithe_tiler/analysis.py``). :func:`plant` applies it with GNU patch and no fuzz: a
patch whose context no longer matches (the generator or the design changed) stops the test
that applies it, with patch's own words, and must be planted again.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
KEYS = ("fault", "target", "gate", "limit", "planted", "expect")
#: how every fault file's first line starts; the rest of the line says what the fault is
BUG = "# deliberate test bug:"
KINDS = ("layout", "cdl", "pex", "design", "record", "source")


@dataclass(frozen=True)
class Fault:
    path: Path
    head: dict

    @property
    def name(self) -> str:
        return self.path.stem

    @property
    def kind(self) -> str:
        return self.head["target"].split()[0]

    @property
    def what(self) -> str:
        """The target's name (a design, a file, the source tree)."""
        return self.head["target"].split()[1]

    @property
    def expect_fail(self) -> bool:
        return self.head["expect"] == "fail"

    @property
    def names(self) -> list[str]:
        return self.head.get("names", "").split()

    @property
    def files(self) -> list[str]:
        """The files the diff changes (its ``+++`` lines)."""
        return [ln[4:].split("\t")[0].strip() for ln in self.path.read_text().splitlines()
                if ln.startswith("+++ ")]

    def describe(self) -> str:
        return (f"{self.path.name}: {self.head['fault']} -> {self.head['gate']} "
                f"(limit {self.head['limit']}; planted {self.head['planted']})")


_HEAD = re.compile(r"^#\s*([a-z]+):\s*(.*?)\s*$")


def first_line_bug(path) -> str:
    """What the fault is, from the first line of the file ``path`` (``# deliberate test
    bug: <what>``); a file whose first line is not that, or says nothing after it, raises
    ValueError."""
    path = Path(path)
    lines = path.read_text().splitlines()
    first = lines[0] if lines else ""
    if not first.startswith(BUG):
        raise ValueError(f"{path.name}: the first line must start with {BUG!r}, "
                         f"got {first[:60]!r}")
    what = first[len(BUG):].strip()
    if not what:
        raise ValueError(f"{path.name}: the first line does not say what the fault is")
    return what


def load(path) -> Fault:
    """Read one fault file's header: its first line (:func:`first_line_bug`, the ``fault``)
    and its ``# key: value`` lines up to the first ``--- `` line. A first line that is not
    the deliberate-test-bug line, a ``fault`` key besides it, a header line not starting
    with ``#``, a ``--- `` line not followed by ``+++ ``, a missing key or an unknown kind
    raises ValueError."""
    path = Path(path)
    head = {"fault": first_line_bug(path)}
    lines = path.read_text().splitlines()
    for i, ln in enumerate(lines[1:], 1):
        if ln.startswith("--- "):
            if i + 1 >= len(lines) or not lines[i + 1].startswith("+++ "):
                raise ValueError(f"{path.name}: line {i + 1} starts a diff without '+++ '")
            break
        if not ln.startswith("#"):
            raise ValueError(f"{path.name}: header line {i + 1} does not start with '#' "
                             f"(before the diff's '--- ' line): {ln[:60]!r}")
        m = _HEAD.match(ln)
        if m and m.group(1) == "fault":
            raise ValueError(f"{path.name}: line {i + 1}: the fault is said by the first "
                             f"line ({BUG!r}), not by a 'fault' key")
        if m:
            head[m.group(1)] = (head[m.group(1)] + " " + m.group(2)) if m.group(1) in head \
                else m.group(2)
    missing = [k for k in KEYS if k not in head]
    if missing:
        raise ValueError(f"{path.name}: header lacks {', '.join(missing)}")
    if head["expect"] not in ("fail", "pass"):
        raise ValueError(f"{path.name}: expect must be fail or pass, got {head['expect']!r}")
    kind = head["target"].split()[0]
    if kind not in KINDS or len(head["target"].split()) != 2:
        raise ValueError(f"{path.name}: target {head['target']!r} is not '<{'|'.join(KINDS)}> <name>'")
    return Fault(path, head)


def all_faults(kind: str | None = None, gate: str | None = None) -> list[Fault]:
    """Every fault file (sorted by name), or those of one target kind and/or gate."""
    out = [load(p) for p in sorted(FAULTS.glob("*.patch"))]
    return [f for f in out if (kind is None or f.kind == kind)
            and (gate is None or f.head["gate"].endswith(gate))]


def ids(faults) -> list[str]:
    return [f.name for f in faults]


def plant(fault: Fault, folder) -> list[Path]:
    """Apply ``fault`` to the copies in ``folder`` (in place: the folder holds copies, never
    the project's files). Returns the files it changed. Raises AssertionError with patch's
    output when it does not apply cleanly."""
    folder = Path(folder).resolve()
    assert ROOT.resolve() not in (folder, *folder.parents) or "build" in folder.parts, \
        f"{folder}: a fault is planted in a copy, never in the project's own files"
    if shutil.which("patch") is None:
        raise AssertionError("GNU patch is not on PATH (.ci/run installs it)")
    p = subprocess.run(["patch", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                        "-p0", "-d", str(folder), "-i", str(fault.path)],
                       capture_output=True, text=True)
    assert p.returncode == 0, (f"{fault.path.name} does not apply (plant it again): "
                               f"{(p.stdout + p.stderr).strip()}")
    return [folder / f for f in fault.files]


def copy_into(src, folder) -> Path:
    """Copy a file (or a tree, without build/ and caches) into ``folder``; returns the copy."""
    src, folder = Path(src), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    dst = folder / src.name
    if src.is_dir():
        shutil.copytree(src, dst, ignore=shutil.ignore_patterns("__pycache__", "build", "*.pyc"))
    else:
        shutil.copy2(src, dst)
    return dst


def make_patch(original: str, damaged: str, name: str, head: dict, context: int = 3) -> str:
    """The text of a fault file: ``head["fault"]`` as its first line (``# deliberate test
    bug: ...``), the rest of ``head`` as ``# key: value`` lines, then the unified diff of
    ``original`` against ``damaged`` for the file ``name`` (how the files under
    tests/faults/ are first planted)."""
    import difflib
    diff = difflib.unified_diff(original.splitlines(keepends=True),
                                damaged.splitlines(keepends=True), name, name, n=context)
    lines = [f"{BUG} {head['fault']}\n"] + [f"# {k}: {v}\n" for k, v in head.items()
                                            if k != "fault"]
    return "".join(lines) + "".join(diff)


def plant_layout(kit, fault: Fault, views, folder) -> Path:
    """``fault`` applied to a copy of the Magic script ``views`` (the generator's
    CellViews of the fault's target cell) wrote, in a fresh ``folder``, run through Magic
    (:func:`lithe_tiler.layout.tcl.run_script`, which leaves the GDS and the ``.mag``
    views there); returns the GDS path."""
    from lithe_tiler.layout.tcl import run_script
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    tcl = copy_into(views.tcl_path, folder)
    assert plant(fault, folder) == [tcl]
    assert tcl.read_text() != Path(views.tcl_path).read_text()
    return run_script(kit, tcl, folder, views.cell)


def planted_design(kit, fault: Fault, folder):
    """The design file ``fault`` targets (``design <file>``), copied into ``folder``, the
    patch applied to the copy, and the copy loaded and checked against the kit (its
    sub-cells read from ``designs/``, unchanged)."""
    from lithe_tiler.design import DESIGNS, load_design
    copy = copy_into(DESIGNS / fault.what, folder)
    plant(fault, folder)
    return load_design(kit, copy)
