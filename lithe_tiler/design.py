"""Design data: a cell's devices, pins and matched groups, read from YAML.

Lengths in um, currents in A, voltages in V.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .kit import Kit
from .spec import Keys, ListOf, MapOf, YamlFile

DESIGNS = Path(__file__).resolve().parent.parent / "designs"


class DesignError(ValueError):
    """A design file is malformed or breaks a device limit."""


@dataclass(frozen=True)
class Dev:
    """One device: ``units`` identical leaves of ``nf`` fingers, ``w`` um per finger, ``l`` um."""
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    nf: int
    units: int
    model: str
    dummy: bool = False

    @property
    def w_total(self) -> float:
        """Total width of the whole device in um (all units, all fingers)."""
        return self.w * self.nf * self.units


@dataclass(frozen=True, kw_only=True)
class _Passive:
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


@dataclass(frozen=True, kw_only=True)
class Res(_Passive):
    """A resistor (``rppd``): ``units`` identical segments in series, each ``w`` x ``l`` um
    (drawn width and length of the poly body), between ``p`` and ``n``; ``b`` is the
    substrate terminal. The segments' inner nodes are ``<name>_s1`` .. ``<name>_s<units-1>``
    (lower case)."""
    b: str

    @property
    def terminals(self) -> tuple:
        return (self.p, self.n, self.b)

    def segments(self) -> list:
        """``[(node_a, node_b), ...]``: the two ends of each series segment, ``p`` first."""
        inner = [f"{self.name.lower()}_s{i}" for i in range(1, self.units)]
        nodes = [self.p] + inner + [self.n]
        return list(zip(nodes[:-1], nodes[1:]))


@dataclass(frozen=True, kw_only=True)
class Cap(_Passive):
    """A MIM capacitor (``cap_cmim``): ``units`` identical ``w`` x ``l`` um plates in
    parallel between ``p`` (top plate) and ``n`` (bottom plate)."""

    @property
    def terminals(self) -> tuple:
        return (self.p, self.n)

    @property
    def area(self) -> float:
        """Total plate area in um^2 (all units)."""
        return self.w * self.l * self.units


@dataclass(frozen=True)
class Inst:
    """One instance of another cell of ours (a sub-block): ``conn`` maps each of the
    sub-cell's pins to a net of this cell; ``design`` is the sub-cell, loaded. Rendered as
    ``X<name> <nets in the sub-cell's pin order> <cell>``."""
    name: str
    cell: str
    conn: dict
    design: "Design"

    @property
    def nets(self) -> list:
        """Nets of this cell in the sub-cell's pin order."""
        return [self.conn[p] for p in self.design.pins]


@dataclass
class Design:
    cell: str
    pins: list
    supply: dict
    devices: dict            # name -> Dev, in file order
    groups: dict             # group -> [device names]
    operating: dict
    source: str = ""
    extra: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)   # name -> Inst (sub-blocks), file order

    def subcells(self) -> list:
        """Every cell below this one, each once, children before parents (render order)."""
        out: list = []
        for inst in self.instances.values():
            for d in inst.design.subcells() + [inst.design]:
                if d.cell not in [x.cell for x in out]:
                    out.append(d)
        return out

    def flat_devices(self, prefix: tuple = ()) -> list:
        """``[(path, Dev)]`` for every device of the hierarchy; ``path`` is the tuple of
        instance names above the device (``()`` for this cell's own)."""
        out = [(prefix, d) for d in self.devices.values()]
        for inst in self.instances.values():
            out += inst.design.flat_devices(prefix + (inst.name,))
        return out

    def nets(self) -> set:
        """Every net of this cell (pins, device terminals, instance connections)."""
        out = set(self.pins)
        for d in self.devices.values():
            out |= set(d.terminals) if hasattr(d, "terminals") else {d.d, d.g, d.s, d.b}
        for inst in self.instances.values():
            out |= set(inst.conn.values())
        return out

    def net_path(self, net: str) -> tuple:
        """Instance names above the cell that holds ``net`` (``()`` for a net of this cell,
        ``("IN",)`` for an inner net of sub-cell instance IN). Raises DesignError if no cell
        of the hierarchy has it."""
        if net in self.nets():
            return ()
        for inst in self.instances.values():
            try:
                return (inst.name,) + inst.design.net_path(net)
            except DesignError:
                continue
        raise DesignError(f"{self.cell}: no net {net} in its hierarchy")

    def channel_on(self, net: str) -> list:
        """``[(path, Dev)]``: every MOS of the hierarchy whose drain or source is on
        ``net`` of this cell (a sub-cell's pins read through its instance; its inner nets
        are never this cell's). ``path`` as :meth:`flat_devices` gives it."""
        out = []

        def walk(d: "Design", path: tuple, netmap: dict):
            for dev in d.devices.values():
                if dev.kind in ("nmos", "pmos") and net in (netmap.get(dev.d), netmap.get(dev.s)):
                    out.append((path, dev))
            for inst in d.instances.values():
                walk(inst.design, path + (inst.name,),
                     {q: netmap.get(n) for q, n in inst.conn.items()})

        walk(self, (), {n: n for n in self.nets()})
        return out

    def source_files(self) -> list:
        """The design files this cell is made from (its own first, then its sub-cells')."""
        out = [self.source] if self.source else []
        for d in self.subcells():
            if d.source and d.source not in out:
                out.append(d.source)
        return out


# ------------------------------------------------------------------ the design file's schema
#: a device by its kind: its keys (lengths in um; nf fingers per leaf, units leaves)
DEVICE_KEYS = {
    "mos": Keys({"kind": str, "d": str, "g": str, "s": str, "b": str, "w": float, "l": float,
                 "nf": int, "units": int}, required=("kind", "d", "g", "s", "b", "w", "l")),
    "res": Keys({"kind": str, "p": str, "n": str, "b": str, "w": float, "l": float, "nf": int,
                 "units": int}, required=("kind", "p", "n", "b", "w", "l")),
    "cap": Keys({"kind": str, "p": str, "n": str, "w": float, "l": float, "nf": int,
                 "units": int}, required=("kind", "p", "n", "w", "l")),
}
#: the top of a design file (``devices`` each by :data:`DEVICE_KEYS`; ``operating``: V, A;
#: ``rationale`` and ``predicted``: the reasons and figures the reports print)
DESIGN_KEYS = Keys({"cell": str, "pins": ListOf(str),
                    "supply": Keys({"pos": str, "neg": str}, required=("pos", "neg")),
                    "devices": MapOf(dict),
                    "groups": MapOf(ListOf(str)), "operating": MapOf(float),
                    "instances": MapOf(Keys({"cell": str, "pins": MapOf(str)},
                                            required=("cell", "pins"))),
                    "rationale": object, "predicted": MapOf(dict)},
                   required=("cell", "pins", "supply", "devices"))


def design_path(name_or_path: str | Path) -> Path:
    """``designs/<name>.yaml`` for a cell name, or the path itself."""
    p = Path(name_or_path)
    return p if p.suffix else DESIGNS / f"{name_or_path}.yaml"


def load_design(kit: Kit, name_or_path: str | Path = "input_stage", _above: tuple = ()) -> Design:
    """Read ``designs/<name>.yaml`` (or a path) and check every device against the kit.

    ``instances`` (optional) name sub-cells of ours, each ``{cell: <name>, pins: {sub-cell
    pin: net}}`` with every pin of the sub-cell connected; the sub-cell is read from
    ``designs/<cell>.yaml`` and checked the same way. A malformed or empty file, an unknown
    key (``unit:`` for ``units:``), a missing one or a value of the wrong type stops with one
    DesignError naming the key path, what was expected, the file and its line."""
    p = design_path(name_or_path)
    doc = YamlFile(p, DesignError, "design file")
    doc.check(DESIGN_KEYS)
    raw = doc.data
    devs = {}
    for name, d in raw["devices"].items():
        with doc.at(("devices", name)):
            if not isinstance(d.get("kind"), str):      # which kind's keys are unknown
                every = {k: object for keys in DEVICE_KEYS.values() for k in keys.fields}
                doc.check(Keys(dict(every, kind=str), required=("kind",)), d, ("devices", name))
            kind = d["kind"]
            if kind not in kit.devices:
                raise DesignError(f"{name}: unknown device kind {kind!r} (known: "
                                  f"{', '.join(kit.devices)})")
            info = kit.devices[kind]
            if kind in ("res", "cap"):
                _terminals(name, kind, d, info)
                doc.check(DEVICE_KEYS[kind], d, ("devices", name))
                devs[name] = _passive(name, kind, d, info)
                continue
            doc.check(DEVICE_KEYS["mos"], d, ("devices", name))
            dev = Dev(name=name, kind=kind, d=d["d"], g=d["g"], s=d["s"], b=d["b"],
                      w=float(d["w"]), l=float(d["l"]), nf=int(d.get("nf", 1)),
                      units=int(d.get("units", 1)), model=info.model)
            if not (info.w_finger_min <= dev.w <= info.w_finger_max):
                raise DesignError(f"{name}: w={dev.w} um per finger outside "
                                  f"{info.w_finger_min}..{info.w_finger_max}")
            if dev.l < info.l_min:
                raise DesignError(f"{name}: l={dev.l} um below the {info.model} minimum {info.l_min}")
            if dev.units < 1 or dev.nf < 1:
                raise DesignError(f"{name}: units and nf must be >= 1")
            devs[name] = dev
    groups = {g: list(m) for g, m in (raw.get("groups") or {}).items()}
    for g, members in groups.items():
        with doc.at(("groups", g)):
            for m in members:
                if m not in devs:
                    raise DesignError(f"group {g}: no device {m}")
    insts = {}
    for name, spec_ in (raw.get("instances") or {}).items():
        with doc.at(("instances", name)):
            insts[name] = _instance(kit, p.name, name, spec_, devs, _above + (raw["cell"],))
    return Design(cell=raw["cell"], pins=list(raw["pins"]), supply=dict(raw["supply"]),
                  devices=devs, groups=groups, operating=dict(raw.get("operating") or {}),
                  source=p.name, instances=insts)


def _instance(kit: Kit, file: str, name: str, spec_: dict, devs: dict, above: tuple) -> Inst:
    """One sub-cell instance from its YAML entry (its keys already checked), its design
    loaded and its pins checked."""
    if name in devs:
        raise DesignError(f"instance {name} has a device's name")
    cell = str(spec_["cell"])
    if cell in above:
        raise DesignError(f"instance {name} of {cell} makes a loop ({' > '.join(above)})")
    sub = load_design(kit, cell, above)
    conn = {str(k): str(v) for k, v in (spec_["pins"] or {}).items()}
    if set(conn) != set(sub.pins):
        missing = [x for x in sub.pins if x not in conn]
        extra = [x for x in conn if x not in sub.pins]
        raise DesignError(f"instance {name} of {cell}: "
                          + (f"pins not connected {missing}" if missing else "")
                          + ("; " if missing and extra else "")
                          + (f"no such pins {extra}" if extra else ""))
    return Inst(name=name, cell=cell, conn=conn, design=sub)


def _terminals(name: str, kind: str, d: dict, info) -> None:
    """A ``res`` or ``cap`` names exactly its own terminals (``info.pins``)."""
    terms = info.pins
    extra = [k for k in ("d", "g", "s") if k in d]
    if extra:
        raise DesignError(f"{name}: a {kind} has terminals {' '.join(terms)}, not {extra}")
    missing = [t for t in terms if t not in d]
    if missing:
        raise DesignError(f"{name}: {kind} lacks terminal(s) {' '.join(missing)}")


def _passive(name: str, kind: str, d: dict, info) -> "Res | Cap":
    """A ``res`` (terminals p n b) or ``cap`` (terminals p n) device from its YAML entry,
    checked against the kit's limits (um): w within the device's width range, l at least
    its minimum length (and, for a MIM plate, within the same range as w)."""
    if "nf" in d and int(d["nf"]) != 1:
        raise DesignError(f"{name}: a {kind} has no fingers (nf must be 1)")
    w, l, units = float(d["w"]), float(d["l"]), int(d.get("units", 1))
    if not (info.w_finger_min <= w <= info.w_finger_max):
        raise DesignError(f"{name}: w={w} um outside {info.w_finger_min}..{info.w_finger_max}"
                          f" for {info.model}")
    if l < info.l_min:
        raise DesignError(f"{name}: l={l} um below the {info.model} minimum {info.l_min}")
    if kind == "cap" and l > info.w_finger_max:
        raise DesignError(f"{name}: l={l} um above the {info.model} maximum {info.w_finger_max}")
    if units < 1:
        raise DesignError(f"{name}: units must be >= 1")
    if kind == "res":
        return Res(name=name, kind=kind, p=d["p"], n=d["n"], b=d["b"], w=w, l=l,
                   units=units, model=info.model)
    return Cap(name=name, kind=kind, p=d["p"], n=d["n"], w=w, l=l, units=units,
               model=info.model)
