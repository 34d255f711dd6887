"""The kit decks' verdicts on the clean layouts, each run once per test session.

The input stage's DRC and LVS are its sign-off's (the ``signoff_run`` fixture): the gates
it judged, and the deck's report and run folder in ``build/input_stage`` read back
(:func:`signed_drc`, :func:`signed_lvs`), once the layout a test module generated is shown
to be the sign-off's, byte for byte. Any other clean cell's verdict is kept by the first
test module that runs the gate on it (:func:`keep`) and found again by the next
(:func:`known`), keyed by the bytes of the files the deck read (a layout generated twice is
the same file), so no module runs a deck on a clean layout that another already ran."""
import hashlib
import types
from pathlib import Path

from lithe_tiler.signoff.drc import read_lyrdb
from lithe_tiler.signoff.lvs import read_lvs
from lithe_tiler.steps import cell_dir

_KEPT: dict = {}


def _key(tool: str, *paths) -> tuple:
    return (tool,) + tuple(hashlib.sha256(Path(p).read_bytes()).hexdigest() for p in paths)


def known(tool: str, *paths):
    """What :func:`keep` kept for ``tool`` on these very files, else None."""
    return _KEPT.get(_key(tool, *paths))


def keep(tool: str, value, *paths):
    """Keep ``value`` (a gate's verdict and its deck's result) for ``tool`` on ``paths``."""
    _KEPT[_key(tool, *paths)] = value
    return value


def _gate(run, name: str):
    (g,) = [g for g in run.gates if g.name == name]
    return g


def same_as_signed(run, *made) -> None:
    """Each file of ``made`` is, byte for byte, the sign-off's file of that name in
    ``build/<cell>``."""
    for p in made:
        p = Path(p)
        assert (cell_dir(run.cell) / p.name).read_bytes() == p.read_bytes(), \
            f"{p.name} differs from the sign-off's"


def signed_drc(run, gds):
    """The sign-off's DRC of its cell, whose GDS is ``gds`` (checked): its gate ``drc``
    and the deck's report (``lyrdb``, read by tag: ``names`` checked, ``violations`` counted)
    and log, in ``build/<cell>/drc``."""
    same_as_signed(run, gds)
    folder = cell_dir(run.cell) / "drc"
    (lyrdb,) = sorted(folder.glob("*_full.lyrdb"))
    names, counts = read_lyrdb(lyrdb)
    return types.SimpleNamespace(gate=_gate(run, "drc"), lyrdb=lyrdb, names=names,
                                 violations=dict(counts), log=folder / "drc.log")


def signed_lvs(run, gds, cdl):
    """The sign-off's LVS of its cell, whose GDS and ``.cdl`` are ``gds`` and ``cdl``
    (checked): (its gate ``lvs``, the LvsResult of its run folder ``build/<cell>/lvs``)."""
    same_as_signed(run, gds, cdl)
    return _gate(run, "lvs"), read_lvs(cell_dir(run.cell) / Path(cdl).name,
                                       cell_dir(run.cell) / "lvs", run.cell)
