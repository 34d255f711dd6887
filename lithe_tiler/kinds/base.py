"""Device kinds: what the project knows of each kind of device, one module per kind.

A kind module (``kinds/<name>.py``) defines one :class:`Kind` object named ``KIND`` that
holds everything about its devices in one place: the kit devices it stands for and their
limits per kit (:meth:`Kind.device`), the design file's keys and the device record
(:meth:`Kind.build`), its terminals, its netlist lines in both styles (X for ngspice,
element for the kit's KLayout LVS), the tiler's policy (array form, dummy ring, dummy
size and bias, shape estimate), its leaf drawing (the kit's Magic generator) and leaf
geometry, its array plan, and its extraction check. The tiler, the netlist writer and the
layout writer ask :func:`kind` and never name a kind themselves: a new kind is one new file
in this folder (found by :func:`kinds`), plus its kit's device entry there.

Lengths in um unless a name says nm.
"""
from __future__ import annotations

import importlib
import pkgutil
from dataclasses import dataclass
from pathlib import Path

import jinja2

_LINE_ENV = jinja2.Environment(undefined=jinja2.StrictUndefined)


class DesignError(ValueError):
    """A design file is malformed or breaks a device limit."""


@dataclass(frozen=True)
class Device:
    """A kit device as the netlists name it.

    Lengths in um. ``w_finger_min``/``w_finger_max`` bound the width of one finger (a
    passive's width), ``l_min`` the drawn length, ``v_max`` the rated voltage in V.
    """
    kind: str            # "nmos" | "pmos" | "cap" | "res"
    model: str           # subckt / element model name
    l_min: float
    w_finger_min: float
    w_finger_max: float
    v_max: float
    pins: tuple = ("d", "g", "s", "b")


@dataclass(frozen=True, kw_only=True)
class Passive:
    """What a resistor and a capacitor share: two terminals ``p`` and ``n``, ``units``
    identical ``w`` x ``l`` um pieces of the kit's ``model``; no fingers."""
    name: str
    kind: str
    p: str
    n: str
    w: float
    l: float
    units: int
    model: str
    dummy: bool = False
    nf: int = 1


def render_line(template: str, **fields) -> str:
    """One netlist line from a kind's Jinja2 line template."""
    return _LINE_ENV.from_string(template).render(**fields)


def g4(v: float) -> str:
    """A size as the netlists write it (``%.4g``)."""
    return "%.4g" % v


def precheck_terminals(name: str, kind: str, d: dict, info: Device) -> None:
    """A passive names exactly its own terminals (``info.pins``)."""
    terms = info.pins
    extra = [k for k in ("d", "g", "s") if k in d]
    if extra:
        raise DesignError(f"{name}: a {kind} has terminals {' '.join(terms)}, not {extra}")
    missing = [t for t in terms if t not in d]
    if missing:
        raise DesignError(f"{name}: {kind} lacks terminal(s) {' '.join(missing)}")


def passive_size(name: str, kind: str, d: dict, info: Device) -> tuple:
    """(w, l, units) of a passive's design entry, checked against the kit's limits (um): w
    within the device's width range, l at least its minimum length."""
    if "nf" in d and int(d["nf"]) != 1:
        raise DesignError(f"{name}: a {kind} has no fingers (nf must be 1)")
    w, l, units = float(d["w"]), float(d["l"]), int(d.get("units", 1))
    if not (info.w_finger_min <= w <= info.w_finger_max):
        raise DesignError(f"{name}: w={w} um outside {info.w_finger_min}..{info.w_finger_max}"
                          f" for {info.model}")
    if l < info.l_min:
        raise DesignError(f"{name}: l={l} um below the {info.model} minimum {info.l_min}")
    return w, l, units


class PassiveKind:
    """What the passive kinds (two plates, or two ends and a substrate) share: a design
    entry names exactly its terminals; mixed into a kind's class before :class:`Kind`."""

    def precheck(self, name, kind, d, info):
        precheck_terminals(name, kind, d, info)


class Kind:
    """The interface every kind module's ``KIND`` fills in (defaults for a two-terminal
    passive are here; see the module docstring)."""
    #: the kit device kinds this module stands for (``kit.devices`` keys)
    names: tuple = ()
    #: place in the kit's device table (lower first)
    order: int = 99
    #: the array form: "grid" (2-D, a dummy ring all round) or "row" (one row, a dummy at
    #: each end)
    form: str = "grid"
    #: {element letter of its LVS lines: number of node terminals} (a line whose nodes are
    #: all one net is a tied-off dummy the kit's LVS deck purges from the layout)
    element_nodes: dict = {}
    #: whether its leaves are gates the layout check counts inside guard rings
    gated: bool = False
    #: the kind's extraction check: what a drawn cell's check measures between a device's
    #: p and n in the extracted netlist against the schematic (lithe_tiler/cellcheck.py):
    #: "r" (DC resistance), "c" (capacitance at 1 MHz) or None (MOS: the extraction gate
    #: holds every finger at its drawn size, lithe_tiler/signoff/pex.py)
    probe: str | None = None

    def tie_word(self, kind: str) -> str:
        """The word for the net the dummies of device kind ``kind`` sit on (messages)."""
        return "tie"

    #: per kit name: {"devices": {device kind: Device}, ...} (the kind module's table)
    kits: dict = {}

    # ---- kit and design file
    def device(self, kit_name: str, name: str) -> Device:
        """The kit device ``name`` of kit ``kit_name`` (model and limits), from ``kits``."""
        try:
            return self.kits[kit_name]["devices"][name]
        except KeyError:
            raise KeyError(f"kit {kit_name} has no device {name} of this kind") from None

    keys = None          # the design file's keys of one device (spec.Keys)

    def precheck(self, name: str, kind: str, d: dict, info: Device) -> None:
        """Checks before the keys are (a terminal of another kind named)."""

    def build(self, name: str, kind: str, d: dict, info: Device):
        """The device record from its design-file entry; DesignError on a broken limit."""
        raise NotImplementedError

    # ---- circuit
    def terminals(self, dev) -> dict:
        """``{terminal: net}``."""
        raise NotImplementedError

    def lines(self, dev, style: str) -> list:
        """The device's netlist lines in ``style`` "x" (ngspice) or "element" (LVS)."""
        raise NotImplementedError

    def merge_key(self, dev):
        """Dummies of equal key are one device of summed units in the X netlist (None:
        never merged)."""
        return None

    # ---- tiler
    def estimate_pitch(self, dev) -> tuple:
        """Kit-free estimate (um) of a leaf's pitch (x, y), to choose array shapes."""
        raise NotImplementedError

    def edge(self, template) -> tuple | None:
        """(ring column width, ring row height) in um of the dummy ring, None for whole
        leaves (one pitch each)."""
        return None

    def tie_net(self, group: str, devs: list, supply: dict) -> str:
        """The net every dummy terminal of the group sits on."""
        return supply["neg"]

    def wells(self, devs: list, supply: dict) -> tuple:
        """The nets the group's own devices put their body on."""
        return (supply["neg"],)

    def rail(self, kind: str, supply: dict) -> str:
        """The design's rail of device kind ``kind``."""
        return supply["neg"]

    def dummy_size(self, template, row: int, col: int, rows: int, cols: int):
        """The dummy leaf at grid cell (row, col) of a rows x cols array (ring included)."""
        return template

    def tied_dummy(self, template, name: str, tie: str):
        """A dummy of ``template``'s size named ``name`` with every terminal on ``tie``."""
        raise NotImplementedError

    # ---- layout (nm)
    def proto_tcl(self, kit, spec, inst: str) -> list:
        """Magic Tcl that draws one leaf of ``spec`` as instance ``inst`` of a new cell."""
        raise NotImplementedError

    def read_leaf(self, kit, layout, cell, spec, name: str):
        """The leaf's geometry, read from the characterisation GDS (klayout.db cell)."""
        raise NotImplementedError

    def plan_array(self, kit, rules, design, arr, geoms: dict, bus_side: str,
                   taps=None, lu_margin=None):
        """The array's plan (:class:`~lithe_tiler.layout.geom.ArrayPlan`) at (0, 0)."""
        raise NotImplementedError

    def array_tcl(self, kit, ap) -> list:
        """Tcl the array needs beyond leaves, ring proc, ``m1``, ``paints``, tracks, vias."""
        return []

    def leaf_centre(self, geom) -> tuple:
        """(x, y) nm of a characterised leaf's centre (gate, strip or plate) in its own
        coordinates: what the centroid of a device is taken over."""
        return geom.centre

    def active_area(self, dev) -> float:
        """um^2 of the device's gate, resistor body or plate area (all units)."""
        return dev.w * dev.l * dev.nf * dev.units

    def gds_problems(self, kit, layout, top) -> list:
        """What the kit's decks do not hold but this kind needs, read from a drawn cell
        (klayout.db ``layout``, its ``top`` cell; empty: nothing found)."""
        return []

    def array_summary(self, kit, ap) -> dict:
        """Figures of a planned array for ``layout.json`` beyond grid, pitch and pattern."""
        return {}

    def latchup_problems(self, kit, ap, lu_margin: int) -> list:
        """Latch-up problems of a planned array (empty: none, or not this kind's concern)."""
        return []


_KINDS: dict | None = None


def kinds() -> dict:
    """``{kit device kind: Kind}`` of every kind module in this folder, in kit order."""
    global _KINDS
    if _KINDS is None:
        found = []
        pkg = Path(__file__).resolve().parent
        for m in pkgutil.iter_modules([str(pkg)]):
            if m.name == "base":
                continue
            mod = importlib.import_module(f"{__package__}.{m.name}")
            k = getattr(mod, "KIND", None)
            if isinstance(k, Kind):
                found.append(k)
        out = {}
        for k in sorted(found, key=lambda k: (k.order, k.names)):
            for n in k.names:
                if n in out:
                    raise RuntimeError(f"two kind modules stand for device kind {n}")
                out[n] = k
        _KINDS = out
    return _KINDS


def kind(name: str) -> Kind:
    """The kind module's ``KIND`` for device kind ``name`` (KeyError when none)."""
    ks = kinds()
    if name not in ks:
        raise KeyError(f"no device kind {name!r} (known: {', '.join(ks)})")
    return ks[name]


def kit_devices(kit_name: str) -> dict:
    """``{device kind: Device}`` of kit ``kit_name``, from every kind module."""
    out = {}
    for n, k in kinds().items():
        try:
            out[n] = k.device(kit_name, n)
        except KeyError:
            continue
    return out
