"""Design data: a cell's devices, pins and matched groups, read from YAML.

Lengths in um, currents in A, voltages in V.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .kinds.base import DesignError, kind as kind_of, kinds
from .kinds.cmim import Cap
from .kinds.mos import Dev
from .kinds.rppd import Res
from .kit import Kit
from .spec import Keys, ListOf, MapOf, YamlFile

__all__ = ["Cap", "Dev", "Res", "DesignError", "Design", "Inst", "load_design", "design_path"]

DESIGNS = Path(__file__).resolve().parent.parent / "designs"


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
#: a device's keys in the design file are its kind module's (``kinds.<kind>.KIND.keys``)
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
                every = {k: object for kd in kinds().values() for k in kd.keys.fields}
                doc.check(Keys(dict(every, kind=str), required=("kind",)), d, ("devices", name))
            kind = d["kind"]
            if kind not in kit.devices:
                raise DesignError(f"{name}: unknown device kind {kind!r} (known: "
                                  f"{', '.join(kit.devices)})")
            info = kit.devices[kind]
            k = kind_of(kind)
            k.precheck(name, kind, d, info)
            doc.check(k.keys, d, ("devices", name))
            devs[name] = k.build(name, kind, d, info)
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
