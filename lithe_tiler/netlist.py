"""Render a cell's netlist from its design data: X-style for ngspice, element-style (.cdl)
for the kit's KLayout LVS. One template, two styles; dummies come from the tiler.

A cell with sub-cells (``instances`` in its design) is written as one file: every sub-cell's
``.subckt`` first (children before parents, each once, with its own dummies), then the
cell itself, whose sub-cell instances are ``X`` lines in both styles."""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import jinja2

from .design import Design, Dev
from .kinds.base import kind as kind_of, kinds

TEMPLATES = Path(__file__).resolve().parent / "templates"
_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _placed_dummies(design: Design) -> tuple:
    from .layout.tiler import place_design
    return place_design(design).dummies


def render_cell(design: Design, style: str = "x", dummies: tuple[Dev, ...] = (),
                sub_dummies=_placed_dummies) -> str:
    """The cell as a ``.subckt`` (after its sub-cells' ``.subckt``\\ s, if it has any).
    ``style`` is ``"x"`` (simulation) or ``"element"`` (LVS).

    MOS devices give one line per leaf (``X``/``M``); a ``res`` (rppd) one line per series
    segment (``X ... rppd w l b=0 m=1`` / ``R a b sub rppd w l m=1 b=0``); a ``cap``
    (cap_cmim) one line per plate (``X``/``C a b cap_cmim w l m=1``).
    ``dummies`` are the tiler's dummy leaves of this cell (each a Dev with units=1,
    dummy=True); ``sub_dummies(design)`` gives a sub-cell's (default: its own placement).
    """
    if style not in ("x", "element"):
        raise ValueError(f"style must be 'x' or 'element', not {style!r}")
    parts = [_one(sub, style, sub_dummies(sub)) for sub in design.subcells()]
    return "".join(parts) + _one(design, style, dummies)


def _one(design: Design, style: str, dummies) -> str:
    devices = list(design.devices.values())
    if style == "x":
        devices += merge_dummies(dummies)
    else:
        devices += list(dummies)
    lines = [ln for d in devices for ln in kind_of(d.kind).lines(d, style)]
    return _env.get_template("cell.sp.j2").render(
        cell=design.cell, pins=design.pins, lines=lines, source=design.source,
        instances=list(design.instances.values()))


def merge_dummies(dummies) -> list[Dev]:
    """Dummies with the same model, size and nets as one device of ``units`` leaves.

    A dummy has every terminal on one net, so k identical dummies are one device with
    k times the current; the simulator then evaluates one instance instead of k (a gm
    sweep runs twice as fast). The LVS netlist keeps one line per dummy leaf.
    """
    groups: dict = {}
    passives = []
    for d in dummies:
        key = kind_of(d.kind).merge_key(d)
        if key is None:
            passives.append(d)                    # a kind that never merges keeps its lines
            continue
        if key in groups:
            groups[key] = replace(groups[key], units=groups[key].units + d.units)
        else:
            groups[key] = replace(d, name=f"DUM{len(groups)}")
    return list(groups.values()) + passives


# ------------------------------------------------------------------ the LVS form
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


def _dummy_note(n: int, mos_only: bool = True) -> str:
    if mos_only:
        return (f"{DUMMY_NOTE}{n} tied-off dummy devices (drain, gate, source and bulk on one "
                f"net) left out as comments: the kit's LVS deck purges them from the layout, "
                f"and the layout check counts them in the GDS")
    return (f"{DUMMY_NOTE}{n} tied-off dummy devices (every terminal on one net) left out as "
            f"comments: the kit's LVS deck purges them from the layout side only")


def drop_shorted_devices(text: str) -> tuple:
    """(netlist text for the kit's LVS deck, number of tied-off devices it leaves out).

    An element line whose nodes are all one net (a MOS's d, g, s and b; an rppd segment's
    two ends and substrate; a MIM plate's two plates: each kind's ``element_nodes``)
    becomes a comment line
    (``DUMMY_PREFIX`` + the line) and one ``DUMMY_NOTE`` line after the title says how
    many. Idempotent: a netlist that holds no such device comes back unchanged, with the
    count of the dummies an earlier pass left out.
    """
    nodes = {k.upper(): n for kd in kinds().values() for k, n in kd.element_nodes.items()}
    out, new = [], 0
    for ln in _logical_lines(text):
        if ln.startswith(DUMMY_NOTE):
            continue                       # rewritten below with the total
        f = ln.split()
        k = nodes.get(f[0][:1].upper()) if f else None
        if k and len(f) >= k + 2 and len({x.lower() for x in f[1:k + 1]}) == 1:
            new += 1
            out.append(DUMMY_PREFIX + ln)
            continue
        out.append(ln)
    n = sum(1 for ln in out if ln.startswith(DUMMY_PREFIX))
    if new == 0:
        return text, n
    at = 1 if out and out[0].startswith("*") else 0
    mos_only = all(ln[len(DUMMY_PREFIX):][:1].upper() == "M" for ln in out
                   if ln.startswith(DUMMY_PREFIX))
    out.insert(at, _dummy_note(n, mos_only))
    return "\n".join(out) + "\n", n
