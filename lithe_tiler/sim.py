"""Batch ngspice runs of the project's benches, through spicelib's ``SimRunner``.

A bench is a Jinja2 template in ``lithe_tiler/benches/<name>.sp.j2`` holding the circuit,
ideal bench sources and a ``.control`` section that writes its figures with ``wrdata``.
Each run gets its own folder (the kit's ``.spiceinit`` copied in, ``num_threads=1``), the
kit's environment (``PDK`` set), a fixed random seed and no time limit.

How spicelib runs ngspice here (spicelib 1.6.4):

- One ``SimRunner(parallel_sims=workers)`` drives a batch of runs (:func:`run_many`); each
  run's rendered deck ``<name>.deck`` is copied by the runner to ``<name>.sp`` in the same
  folder and run there, so ngspice writes ``<name>.log`` (``<name>.fail`` after a nonzero
  exit, spicelib's rename) and its console banner to ``<name>.exe.log``.
- :class:`KitNGspice`, a subclass of spicelib's ``NGspiceSimulator``, differs from it in
  three points: the child gets the kit's environment (``Kit.env()``: ``PDK``, ``PDK_ROOT``)
  instead of this process's; its working folder is the deck's own folder (ngspice reads
  ``.spiceinit`` from there), since a ``SimRunner`` has one ``cwd`` for all its runs; and
  no ``-D ngbehavior=`` is passed (:data:`COMPATIBILITY_MODE` is None): spicelib's default
  ``kiltpsa`` reads ``.lib FILE SECTION`` as an include of the file ``SECTION`` and stops.
- No time limit: the runner is built with ``timeout=math.inf`` (:data:`NO_TIME_LIMIT`), so
  spicelib's waits never expire (``timeout=None`` is not accepted by ``SimRunner.run``), and
  :class:`KitNGspice` starts ngspice with no limit and refuses a finite one. With no
  expiry, spicelib never reaches ``kill_all_spice`` either (on a timeout it ends every
  process of the simulator's name on the machine, not only its own).
- The batch waits by joining the runner's tasks (``RunTask`` threads), then lets
  ``wait_completion`` do its bookkeeping at once: its own loop polls once a second.
- ngspice writes no raw file for a deck whose analyses run inside ``.control`` (``-r`` is
  passed, as spicelib does, and only used by decks without one). ``RunTask`` logs that
  as an error; that one message is dropped (:class:`_NoRawFile`) because the figures come
  from the benches' own ``wrdata`` files and the checks below decide a run.

ngspice exits 0 after most errors inside a ``.control`` section, so a run is accepted only
when the exit code is 0, the log has no error line, the bench printed its end marker and
every data file it promised exists. Anything else raises :class:`SimError` with the tail
of the log.

Run cache. A run whose inputs are byte for byte those of an earlier accepted run is not
simulated again: its outputs and log are copied from ``CACHE_ROOT/<key>/``
(:data:`CACHE_ROOT`, ``build/cache/ngspice`` in the repository) and its :attr:`Run.cached`
is True. The key (:func:`run_key`) is a sha256 over

- the rendered deck text, the bytes of the netlist copied in as ``cell.sp`` (if any), the
  run folder's ``.spiceinit`` text and the sorted names of the promised outputs;
- the ngspice build (:func:`ngspice_identity`): the text ``ngspice -v`` prints (run once per
  process) and the sha256 of the binary's bytes (the version text alone reads the same for
  every build of one release);
- the kit's model inputs (:func:`kit_digest`, once per process per kit): the contents of
  every file under ``Kit.models_dir``, under each folder the kit's ``.spiceinit`` adds to
  ``sourcepath`` and of each OSDI file it loads;
- the environment ngspice gets (``PDK``, ``PDK_ROOT``, ``OMP_NUM_THREADS`` and every
  ``SPICE_*``/``NGSPICE_*`` variable of ``Kit.env()``) and :data:`COMPATIBILITY_MODE`.

An entry is written only after the run was accepted, into a temporary folder beside it
that is then renamed, and holds a manifest with the sha256 of each file. An entry that
is incomplete, differs from its manifest or whose log fails :func:`check_log` is removed
and the run is simulated again (which writes a new entry). A failed run is never cached.
``run_many(..., cache=False)`` neither reads nor writes the cache, nor does any call
while the environment variable ``LITHE_NO_SIM_CACHE`` is set to anything but ``""`` or
``"0"`` (e.g. ``LITHE_NO_SIM_CACHE=1`` for checks that must simulate twice).
The cache never expires by age: remove ``build/cache/ngspice`` to empty it.

Units: volts, amperes, siemens, degrees C, seconds.
"""
from __future__ import annotations

import hashlib
import json
import logging
import math
import os
import re
import shutil
import subprocess
import uuid
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np
from spicelib import SimRunner
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from .kit import Kit, NoKit

BENCHES = Path(__file__).resolve().parent / "benches"
END_MARKER = "lithe_bench_done"
CELL_FILE = "cell.sp"
DECK_SUFFIX = ".deck"          # the rendered bench; the runner's copy ``<name>.sp`` is run
#: ngspice compatibility mode (``-D ngbehavior=``); None passes none and keeps ngspice's
#: own reading of ``.lib FILE SECTION``
COMPATIBILITY_MODE: str | None = None
#: the runner's time limit in seconds: none
NO_TIME_LIMIT = math.inf
#: root of the run cache: one folder ``<key>/`` per accepted run (see the module docstring)
CACHE_ROOT = Path(__file__).resolve().parents[1] / "build" / "cache" / "ngspice"
#: environment variable that turns the run cache off (any value but ``""`` and ``"0"``)
NO_CACHE_ENV = "LITHE_NO_SIM_CACHE"
CACHE_LOG = "ngspice.log"        # the run's log, inside an entry
CACHE_OUT = "out"                # the run's outputs, inside an entry
CACHE_MANIFEST = "manifest.json"  # {"key", "files": {path in entry: sha256}}, written last
_CACHE_FORMAT = "lithe-sim-cache 1"
# the child's environment variables that enter the key (besides SPICE_* and NGSPICE_*)
_KEY_ENV = ("PDK", "PDK_ROOT", "OMP_NUM_THREADS")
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
    #: spicelib's ``RunTask`` that ran it (set by :func:`run_many`; None when cached)
    task: object = field(default=None, init=False, repr=False)
    #: True when the outputs and log were copied from the run cache, not simulated
    cached: bool = field(default=False, init=False)
    #: the run's cache key (:func:`run_key`), None when the cache was off for it
    cache_key: str | None = field(default=None, init=False, repr=False)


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
    """Raise SimError if the log is missing, holds an error line or lacks the end marker."""
    if not Path(log).exists():
        raise SimError(f"ngspice wrote no log {log}")
    text = Path(log).read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if _ERROR_RE.search(ln)]
    if bad:
        raise SimError(f"ngspice error in {log}: {bad[0].strip()}\n--- log tail ---\n{tail(log)}")
    if END_MARKER not in text:
        raise SimError(f"ngspice stopped before the end of the bench ({log})\n"
                       f"--- log tail ---\n{tail(log)}")


class KitNGspice(NGspiceSimulator):
    """spicelib's ngspice simulator for one kit (made by :func:`simulator`).

    Same command line as ``NGspiceSimulator.run`` (``-b -o <log> -r <raw> <deck>``, plus
    ``-D ngbehavior=<mode>`` when a compatibility mode is set), but the child gets the
    kit's environment :attr:`env`, runs in the deck's own folder unless the runner gives a
    ``cwd``, reads no stdin, and has no time limit.
    """
    env: dict = {}
    _compatibility_mode = None

    @classmethod
    def run(cls, netlist_file, cmd_line_switches=None, timeout=None, stdout=None, stderr=None,
            cwd=None, exe_log: bool = False) -> int:
        """Run ngspice on ``netlist_file`` and return its exit code.

        ``timeout`` (s) must be None or infinite: runs here are limited by count, not time.
        """
        if timeout is not None and not math.isinf(timeout):
            raise ValueError(f"no time limit on ngspice runs (asked for {timeout} s)")
        if not cls.is_available():
            raise SimError("ngspice is not on PATH")
        deck = Path(netlist_file)
        switches = list(cmd_line_switches or [])
        if cls._compatibility_mode:
            switches += ["-D", f"ngbehavior={cls._compatibility_mode}"]
        cmd = cls.spice_exe + switches + ["-b", "-o", deck.with_suffix(".log").as_posix(),
                                          "-r", deck.with_suffix(cls.raw_extension).as_posix(),
                                          deck.as_posix()]
        where = Path(cwd) if cwd is not None else deck.parent
        if exe_log:
            with open(deck.with_suffix(".exe.log"), "w") as fh:
                return subprocess.run(cmd, cwd=where, env=cls.env, stdin=subprocess.DEVNULL,
                                      stdout=fh, stderr=subprocess.STDOUT).returncode
        return subprocess.run(cmd, cwd=where, env=cls.env, stdin=subprocess.DEVNULL,
                              stdout=stdout, stderr=stderr).returncode


def simulator(kit: Kit, compatibility: str | None = None) -> type[KitNGspice]:
    """A :class:`KitNGspice` for ``kit``: the ``ngspice`` on PATH, ``kit.env()`` for the
    child, ``compatibility`` as its ``ngbehavior`` (None: none passed)."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimError("ngspice is not on PATH")
    cls = type(f"KitNGspice_{kit.name}", (KitNGspice,), {"env": kit.env()})
    cls.create_from(exe)
    cls.set_compatibility_mode(compatibility)
    return cls


class _NoRawFile(logging.Filter):
    """Drop spicelib's "Raw file or Log file were not found" message: the control-script
    benches write no raw file by design, and a missing log is a SimError (check_log)."""

    def filter(self, record: logging.LogRecord) -> bool:
        return "Simulation Raw file or Log file were not found" not in record.getMessage()


_runtask_log = logging.getLogger("spicelib.RunTask")
if not any(isinstance(f, _NoRawFile) for f in _runtask_log.filters):
    _runtask_log.addFilter(_NoRawFile())


def _stage(kit: Kit, run: Run) -> Path:
    """Make the run folder (kit ``.spiceinit``, ``cell.sp``), clear what an earlier run left
    there, write the rendered deck; return the deck file the runner copies and runs."""
    d = kit.prepare_run_dir(run.run_dir)
    stale = list(run.outputs) + [f"{run.name}{ext}" for ext in
                                 (".sp", ".log", ".fail", ".raw", ".exe.log")]
    for name in stale:                           # stale data must never pass as new
        (d / name).unlink(missing_ok=True)
    if run.netlist is not None:
        shutil.copyfile(run.netlist, d / CELL_FILE)
    src = d / f"{run.name}{DECK_SUFFIX}"
    src.write_text(run.deck)
    return src


def _accept(run: Run) -> None:
    """Raise SimError unless the run exited 0, logged no error, printed the end marker and
    wrote every promised output."""
    task = run.task
    deck = task.netlist_file
    run.log = Path(task.log_file) if task.log_file is not None else deck.with_suffix(".log")
    if task.retcode == -2:
        raise SimError(f"ngspice did not run {deck}: {task.exception_text}")
    if task.retcode != 0:
        raise SimError(f"ngspice exit {task.retcode} on {deck}\n--- log tail ---\n"
                       f"{tail(run.log)}\n--- console ---\n{tail(deck.with_suffix('.exe.log'), 10)}")
    _check_outputs(run)


def _check_outputs(run: Run) -> None:
    """Raise SimError if the run's log fails :func:`check_log` or a promised output is
    missing from its folder."""
    check_log(run.log)
    d = Path(run.run_dir)
    missing = [o for o in run.outputs if not (d / o).exists()]
    if missing:
        raise SimError(f"ngspice wrote no {missing} in {d}\n--- log tail ---\n{tail(run.log)}")


# ---------------------------------------------------------------- run cache
_NGSPICE_IDS: dict = {}      # resolved binary path -> identity text, once per process
_KIT_DIGESTS: dict = {}      # (kit name, kit root) -> hex digest, once per process


def cache_enabled(cache: bool = True) -> bool:
    """Whether :func:`run_many` reads and writes the run cache: ``cache`` and the
    environment variable :data:`NO_CACHE_ENV` unset, empty or ``"0"``."""
    return bool(cache) and os.environ.get(NO_CACHE_ENV, "") in ("", "0")


def _sha256_file(path: Path) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as fh:
        for block in iter(lambda: fh.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def ngspice_identity(exe: str | Path) -> str:
    """The ngspice build at ``exe``: the text ``ngspice -v`` prints and the sha256 of the
    binary's bytes (symlinks resolved). Computed once per process per binary."""
    real = Path(os.path.realpath(exe))
    if real not in _NGSPICE_IDS:
        out = subprocess.run([str(real), "-v"], stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, errors="replace")
        version = out.stdout.strip()
        if out.returncode != 0 or "ngspice" not in version.lower():
            raise SimError(f"ngspice -v exit {out.returncode}: {version or out.stderr.strip()}")
        _NGSPICE_IDS[real] = f"{version}\nbinary sha256 {_sha256_file(real)}"
    return _NGSPICE_IDS[real]


def _expand_kit_path(kit: Kit, text: str) -> Path:
    """A path as the kit's ``.spiceinit`` writes it, ``$PDK_ROOT`` and ``$PDK`` expanded."""
    return Path(text.replace("$PDK_ROOT", str(kit.root.parent)).replace("$PDK", kit.name))


def kit_model_inputs(kit: Kit) -> list[Path]:
    """Files and folders of the kit that a run reads besides its deck: ``Kit.models_dir``,
    each folder the kit's ``.spiceinit`` adds to ``sourcepath`` and each OSDI file it
    loads (``$PDK_ROOT``/``$PDK`` expanded); sorted, without repeats."""
    text = kit.spiceinit.read_text()
    found = {kit.models_dir}
    for m in re.finditer(r"^\s*setc?s?\s+sourcepath\s*=\s*\((.*?)\)", text, re.MULTILINE):
        found.update(_expand_kit_path(kit, t.strip("'\"")) for t in m.group(1).split()
                     if "/" in t)
    for m in re.finditer(r"^\s*osdi\s+'?([^'\s]+)'?", text, re.MULTILINE):
        found.add(_expand_kit_path(kit, m.group(1)))
    return sorted(found, key=str)


def _digest_kit(kit: Kit) -> str:
    """sha256 over the kit's name and the contents of every file of
    :func:`kit_model_inputs` (folders walked), in sorted path order; a missing file or
    folder enters as missing. Paths enter relative to ``$PDK_ROOT``."""
    base = kit.root.parent
    files: dict = {}
    for p in kit_model_inputs(kit):
        if p.is_dir():
            for f in p.rglob("*"):
                if f.is_file():
                    files[f] = f
        else:
            files[p] = p
    h = hashlib.sha256(f"{_CACHE_FORMAT}\nkit {kit.name}\n".encode())
    for f in sorted(files, key=str):
        rel = f.relative_to(base).as_posix() if f.is_relative_to(base) else f.as_posix()
        digest = _sha256_file(f) if f.is_file() else "missing"
        h.update(f"{rel}\0{digest}\n".encode())
    return h.hexdigest()


def kit_digest(kit: Kit) -> str:
    """Digest of the kit's model inputs (:func:`_digest_kit`), computed once per process
    per kit (name and root)."""
    k = (kit.name, str(kit.root))
    if k not in _KIT_DIGESTS:
        _KIT_DIGESTS[k] = _digest_kit(kit)
    return _KIT_DIGESTS[k]


def run_key(kit: Kit, run: Run, sim_cls: type[KitNGspice]) -> str:
    """Cache key of a staged run (hex sha256; see the module docstring): deck text, the
    copied netlist's bytes, the run folder's ``.spiceinit``, the sorted output names, the
    ngspice build of ``sim_cls``, the kit digest, the child's kit environment and the
    compatibility mode. Each part enters with its name and length."""
    d = Path(run.run_dir)
    env = sim_cls.env
    env_keys = sorted(k for k in env if k in _KEY_ENV or k.startswith(("SPICE_", "NGSPICE_")))
    parts = [
        ("format", _CACHE_FORMAT.encode()),
        ("deck", run.deck.encode()),
        ("netlist", b"none" if run.netlist is None else b"file\0" + (d / CELL_FILE).read_bytes()),
        ("spiceinit", (d / ".spiceinit").read_bytes()),
        ("outputs", json.dumps(sorted(run.outputs)).encode()),
        ("ngspice", ngspice_identity(sim_cls.spice_exe[0]).encode()),
        ("kit", kit_digest(kit).encode()),
        ("env", json.dumps([[k, env[k]] for k in env_keys]).encode()),
        ("compatibility", repr(sim_cls._compatibility_mode).encode()),
    ]
    h = hashlib.sha256()
    for name, data in parts:
        h.update(f"{name}\0{len(data)}\0".encode())
        h.update(data)
    return h.hexdigest()


def _entry_files(run: Run) -> dict:
    """``{path inside a cache entry: path in the run folder}`` of a run's log and outputs."""
    d = Path(run.run_dir)
    files = {CACHE_LOG: d / f"{run.name}.log"}
    files.update({f"{CACHE_OUT}/{o}": d / o for o in run.outputs})
    return files


def _remove_entry(entry: Path) -> None:
    """Take a cache entry out of use at once (rename), then delete it."""
    gone = entry.with_name(f".gone.{entry.name}.{uuid.uuid4().hex}")
    try:
        os.rename(entry, gone)
    except FileNotFoundError:
        return
    shutil.rmtree(gone)


def _valid_entry(entry: Path, run: Run) -> bool:
    """Whether ``entry`` holds a complete accepted run for ``run``: its manifest names the
    run's key and exactly the run's log and outputs, every file matches its sha256 and
    the log passes :func:`check_log`."""
    try:
        manifest = json.loads((entry / CACHE_MANIFEST).read_text())
        files = manifest["files"]
        if manifest.get("key") != run.cache_key or set(files) != set(_entry_files(run)):
            return False
        if any(_sha256_file(entry / rel) != files[rel] for rel in files):
            return False
        check_log(entry / CACHE_LOG)
    except (OSError, ValueError, KeyError, TypeError, SimError):
        return False
    return True


def _serve(entry: Path, run: Run) -> None:
    """Copy a valid cache entry's outputs and log into the (staged) run folder."""
    for rel, dst in _entry_files(run).items():
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(entry / rel, dst)
    run.log = Path(run.run_dir) / f"{run.name}.log"
    run.cached = True


def _store(run: Run) -> None:
    """Write an accepted run's log and outputs as the cache entry of its key: into a
    temporary folder beside it, renamed into place once complete (manifest last). An
    entry another process completed first is kept."""
    root = Path(CACHE_ROOT)
    root.mkdir(parents=True, exist_ok=True)
    entry = root / run.cache_key
    tmp = root / f".tmp.{run.cache_key}.{uuid.uuid4().hex}"
    try:
        tmp.mkdir()
        sums = {}
        for rel, src in _entry_files(run).items():
            dst = tmp / rel
            dst.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(src, dst)
            sums[rel] = _sha256_file(dst)
        (tmp / CACHE_MANIFEST).write_text(
            json.dumps({"key": run.cache_key, "files": sums}, indent=1, sort_keys=True))
        if entry.exists() and not _valid_entry(entry, run):
            _remove_entry(entry)
        try:
            os.rename(tmp, entry)
        except OSError:
            if not entry.is_dir():               # not another writer's entry: a real error
                raise
    finally:
        if tmp.exists():
            shutil.rmtree(tmp)


def _check_output_names(runs: list[Run]) -> None:
    """Raise ValueError for an output name that is not a relative path inside its folder."""
    bad = [o for r in runs for o in r.outputs
           if not o or Path(o).is_absolute() or ".." in Path(o).parts]
    if bad:
        raise ValueError(f"outputs must be relative paths inside the run folder: {bad}")


def run_one(kit: Kit, run: Run, cache: bool = True) -> Run:
    """Run one deck in its own folder; raise SimError on any failure (never swallowed).
    ``cache``: as in :func:`run_many`."""
    return run_many(kit, [run], workers=1, cache=cache)[0]


def run_many(kit: Kit, runs: list[Run], workers: int = 1, cache: bool = True) -> list[Run]:
    """Run decks ``workers`` at a time through one spicelib ``SimRunner``, each in its own
    folder with a single-threaded ngspice.

    Results come back in input order; the first failure is raised after all runs end.
    Two runs may not share a folder; a run name is a file stem (no ``.`` or ``/``); an
    output is a relative path inside the run folder.

    ``cache``: serve runs whose key (:func:`run_key`) has a valid entry under
    :data:`CACHE_ROOT` from it (``Run.cached`` True, ngspice not started) and store every
    accepted simulated run there; False (or ``LITHE_NO_SIM_CACHE`` set, see
    :func:`cache_enabled`) neither reads nor writes the cache.
    """
    if workers < 1:
        raise ValueError("workers must be >= 1")
    if not runs:
        return runs
    bad = [r.name for r in runs if not r.name or "." in r.name or "/" in r.name]
    if bad:
        raise ValueError(f"run names must be plain file stems: {bad}")
    dirs = [Path(r.run_dir).resolve() for r in runs]
    shared = sorted({str(d) for d in dirs if dirs.count(d) > 1})
    if shared:
        raise ValueError(f"one run folder per ngspice run; shared: {shared}")
    _check_output_names(runs)
    use_cache = cache_enabled(cache)
    cls = simulator(kit, COMPATIBILITY_MODE)
    decks = [_stage(kit, r) for r in runs]
    todo = []                                    # (run, deck) to simulate
    for run, deck in zip(runs, decks):
        run.task, run.log, run.cached, run.cache_key = None, None, False, None
        if use_cache:
            run.cache_key = run_key(kit, run, cls)
            entry = Path(CACHE_ROOT) / run.cache_key
            if entry.is_dir():
                if _valid_entry(entry, run):
                    _serve(entry, run)
                    continue
                _remove_entry(entry)             # incomplete or altered: simulate anew
        todo.append((run, deck))
    if not todo:
        return runs
    runner = SimRunner(simulator=cls, parallel_sims=min(workers, len(todo)),
                       timeout=NO_TIME_LIMIT)
    tasks = []
    try:
        for run, deck in todo:
            task = runner.run(deck, run_filename=f"{run.name}.sp", exe_log=True)
            if task is None:                     # only on an expired wait: none here
                raise SimError(f"spicelib did not start {deck}")
            run.task = task
            tasks.append(task)
    finally:
        for task in tasks:                       # every started run ends before we go on
            task.join()
    runner.wait_completion()                     # bookkeeping only: every task has ended
    errors = []
    for run, _ in todo:
        try:
            _accept(run)
        except SimError as e:
            errors.append(e)
            continue
        if use_cache:
            _store(run)                          # only accepted runs are ever cached
    if errors:
        raise errors[0]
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


# ------------------------------------------------------------------ Monte Carlo seeds
SEED_MAX = 10**8        # per-sample seeds are 1 .. SEED_MAX-1


def sample_seeds(seed: int, n: int) -> np.ndarray:
    """``n`` distinct ngspice seeds drawn from ``seed`` (numpy default RNG).

    Seeds stay below 1e8 so that ``wrdata`` (9 significant digits) writes them exactly:
    the bench tags every data row with its sample's seed."""
    if n < 1:
        raise ValueError("n must be >= 1")
    rng = np.random.default_rng(int(seed))
    got: list[int] = []
    seen: set[int] = set()
    while len(got) < n:
        v = int(rng.integers(1, SEED_MAX))
        if v not in seen:
            seen.add(v)
            got.append(v)
    return np.asarray(got, dtype=np.int64)
