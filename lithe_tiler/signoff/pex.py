"""Parasitic extraction of a Magic layout into a netlist the schematic benches can run.

Python renders ``templates/pex_magic.tcl.j2`` into an empty run folder and runs Magic in
batch (``magic -dnull -noconsole -rcfile <kit magicrc>``, environment ``kit.env()``) twice.
Both runs load the cell (from its ``.mag`` files, or from a GDS: both give the same
devices; ``.mag`` is preferred) and work on a FLATTENED copy. The first extracts it with
resistance and coupling capacitance (``extract do capacitance/coupling/local/resistance``,
``extract all``); the second runs ``extresist all`` on that ``.ext`` file and writes the
result twice with ``ext2spice`` (``cthresh 0``, ``rthresh 0``, ``hierarchy off``,
``merge none``): once lumped (``extresist off``) and once with the resistor networks
(``extresist on``). The scripts name the layout relative to the run folder.

Same layout, same bytes. Magic orders part of its output by hash tables keyed by memory
addresses, which change from one process to the next; so between and after the two runs
Magic's files are put in canonical form in place, with no change of meaning: the
``.ext`` coupling capacitors (:func:`canonical_ext`, before ``extresist`` reads them),
the R-network sub-node names (:func:`canonical_nodes`, in the ``.res.ext`` and the
netlist) and the order and numbers of resistors and capacitors
(:func:`canonical_spice`). Every file of the run folder but the logs, and the netlist,
then repeat byte for byte; the sums below use ``math.fsum`` (independent of order).

Magic's output is then post-processed here, and only this far:

1. ``.subckt <cell>_flat <ports in label order>`` becomes ``.subckt <cell> <design pins>``
   (pin order from the design file), so the file replaces the schematic cell netlist.
2. Every MOS instance gets ``pre_layout=0``: the layout's own junction areas and wiring
   capacitance are in the netlist, so the model's pre-layout fringe/overlap estimate is
   switched off. Instance parameters are checked against the model subckt's parameters.
3. Capacitors: ``extresist`` adds each node's coupling capacitance to its substrate
   capacitance while ``ext2spice`` still writes the coupling capacitors (coupling counted
   twice), and it drops the coupling of a net whose node it replaces (an unlabelled
   net). So the capacitors of the R netlist are replaced by the lumped netlist's, placed
   on the R network by :func:`merge_caps`: every net pair keeps the lumped total exactly.
   Capacitors of 0 F and Magic's ``$ **FLOATING`` trailers are dropped.
4. A net the layout left unlabelled (Magic names it ``a_<x>_<y>#``) is renamed to the design
   net whose devices it joins, when exactly one design net has the same per-terminal
   widths (kind, L, terminal role -> summed W, within the specification's
   ``benches.pex.w_sum_tol``). Renames are listed in ``PexResult.renamed``; LVS, not this
   step, is the connectivity gate.

Magic writes one device per gate finger (``ng`` absent, ``w`` per finger, the finger's
own ``as/ad/ps/pd``). A dummy whose source and drain are one net gets all diffusion on one
terminal (``as=0``, so the model estimates that side; its terminals are all on one rail)
and one "device missing 1 terminal" warning; ``PexResult.warnings`` counts them.

:func:`check_pex` is the extraction gate. :func:`kpex_caps` extracts the same GDS with
klayout-pex's 2.5D engine and :func:`crosscheck_kpex` holds every design net's capacitance
(and their sum) against it within the specification's factor (``benches.pex.kpex_factor``),
either way; the sign-off runs both on every extracted view (``lithe_tiler.flow.pex_step``).

Units: lengths in um, capacitance in F, resistance in ohm, time in s.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from ..design import Design, Dev, load_design
from ..kit import Kit, load_kit

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
TEMPLATES = Path(__file__).resolve().parents[1] / "templates"
_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

#: Magic's suffixes for the nodes of one net in an R network (".t3" terminal, ".n5" inner)
_SUFFIX = re.compile(r"\.(?:t|n)\d+$")
_UNLABELLED = re.compile(r"^a_n?\d+_n?\d+#?$")
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class PexError(RuntimeError):
    """Extraction failed or its input is unusable; the message says why."""


@dataclass(frozen=True)
class PexDevice:
    """One extracted transistor. ``w`` is its total width and ``l`` its length, in um;
    ``d g s b`` are net names (node suffixes such as ``.t0`` removed)."""
    name: str
    model: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    ng: int
    params: dict = field(default_factory=dict, compare=False, hash=False)


@dataclass
class PexResult:
    """An extracted cell.

    ``net_caps``: net -> total capacitance in F (to the substrate/ground net and coupling
    to every other net, both counted once per capacitor). ``coupling``: (net_a, net_b)
    sorted -> F. ``resistors``: net -> number of parasitic resistors. ``res_ohm``: net ->
    summed resistance in ohm (a size figure, not a path resistance). ``renamed``:
    unlabelled extracted net -> design net. ``warnings``: Magic's extraction warnings
    (one "device missing 1 terminal" per device whose source and drain are one net, i.e.
    per dummy). ``runtime_s``: wall time of the whole extraction.
    """
    cell: str
    netlist_path: Path
    devices: list
    net_caps: dict
    coupling: dict = field(default_factory=dict)
    resistors: dict = field(default_factory=dict)
    res_ohm: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    subckt: str = ""
    renamed: dict = field(default_factory=dict)
    warnings: int = 0
    min_cap: float = 0.0
    min_res: float = 0.0
    source: str = ""
    runtime_s: float = 0.0
    run_dir: Path | None = None

    @property
    def total_cap(self) -> float:
        """Sum of every parasitic capacitor in the netlist, F (each counted once)."""
        return sum(self.coupling.values())


# ------------------------------------------------------------------ SPICE reading
def _value(tok: str) -> float:
    m = _VALUE.match(tok.strip())
    if not m:
        raise PexError(f"cannot read SPICE value {tok!r}")
    num, suf = m.groups()
    suf = suf.lower()
    if suf.startswith("meg"):
        return float(num) * 1e6
    return float(num) * _SCALE.get(suf[:1], 1.0) if suf else float(num)


def _lines(text: str) -> list[str]:
    """SPICE lines with ``+`` continuations joined, comments and ``$`` trailers dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def model_params(kit: Kit, model: str) -> set[str]:
    """Instance parameter names of the kit's model subckt ``model`` (read from the
    kit's ngspice model files)."""
    pat = re.compile(rf"^\.subckt\s+{re.escape(model)}\s", re.I)
    for lib in sorted(kit.models_dir.glob("*.lib")):
        lines = _lines(lib.read_text(errors="replace"))
        for line in lines:
            if pat.match(line):
                return {t.split("=")[0].lower() for t in line.split() if "=" in t}
    raise PexError(f"model subckt {model} not found in {kit.name}'s ngspice models")


@dataclass
class _Raw:
    subckt: str
    ports: list
    xlines: list          # (name, [nodes: d g s b of a MOS], model, {param: text})
    caps: list            # (name, a, b, F)
    res: list             # (name, a, b, ohm)


def _parse(text: str) -> _Raw:
    sub, ports, xl, caps, res = "", [], [], [], []
    for line in _lines(text):
        f = line.split()
        head = f[0].lower()
        if head == ".subckt":
            if sub:
                raise PexError("extracted netlist holds more than one .subckt")
            sub, ports = f[1], f[2:]
        elif head.startswith("x"):
            pos = [t for t in f[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in f[1:] if "=" in t)
            if len(pos) < 3:
                raise PexError(f"unexpected instance line: {line}")
            xl.append((f[0], pos[:-1], pos[-1], params))
        elif head.startswith("c"):
            caps.append((f[0], f[1], f[2], _value(f[3])))
        elif head.startswith("r"):
            res.append((f[0], f[1], f[2], _value(f[3])))
        elif head in (".ends", ".end"):
            continue
        elif head.startswith("."):
            continue
        else:
            raise PexError(f"unexpected element in extracted netlist: {line}")
    if not sub:
        raise PexError("extracted netlist has no .subckt")
    return _Raw(sub, ports, xl, caps, res)


class _Nets:
    """Union-find over node names; parasitic resistors join the nodes of one net."""

    def __init__(self):
        self.up: dict[str, str] = {}

    def find(self, a: str) -> str:
        self.up.setdefault(a, a)
        while self.up[a] != a:
            self.up[a] = self.up[self.up[a]]
            a = self.up[a]
        return a

    def join(self, a: str, b: str):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.up[rb] = ra

    def names(self) -> dict[str, str]:
        """node -> net name (the component's label, node suffixes removed)."""
        comp: dict[str, list] = defaultdict(list)
        for n in list(self.up):
            comp[self.find(n)].append(n)
        out = {}
        for members in comp.values():
            stems = Counter(_SUFFIX.sub("", m) for m in members)
            plain = [m for m in members if not _SUFFIX.search(m)]
            labelled = [s for s in (plain or stems) if not _UNLABELLED.match(s)]
            name = sorted(labelled or plain or stems, key=lambda s: (-stems[s], s))[0]
            for m in members:
                out[m] = name
        return out


def _union(raw: "_Raw") -> "_Nets":
    """Nodes joined through resistors into nets; every device pin and capacitor node known."""
    nets = _Nets()
    for _, a, b, _ in raw.res:
        nets.join(a, b)
    for _, pins, _, _ in raw.xlines:
        for p in pins:
            nets.find(p)
    for _, a, b, _ in raw.caps:
        nets.find(a), nets.find(b)
    return nets


def _analyse(raw: _Raw, kit: Kit) -> tuple[list, dict, dict, dict, dict]:
    nets = _union(raw)
    for p in raw.ports:
        nets.find(p)
    name = nets.names()
    kinds = {d.model: d.kind for d in kit.devices.values()}
    devices = []
    for inst, pins, model, params in raw.xlines:
        if model not in kinds:
            raise PexError(f"{inst}: extracted device {model} is not a {kit.name} device")
        if kinds[model] not in ("nmos", "pmos"):
            continue                     # a passive: held by its kind's extraction check
        if len(pins) != 4:
            raise PexError(f"unexpected instance line: {inst} {' '.join(pins)} {model}")
        d, g, s, b = (name[p] for p in pins)
        w = _value(params.get("w", "0")) * 1e6
        l = _value(params.get("l", "0")) * 1e6
        ng = int(round(_value(params.get("ng", "1"))))
        devices.append(PexDevice(inst, model, kinds[model], d, g, s, b, w, l, ng, dict(params)))
    caps: dict[str, float] = defaultdict(float)
    coupling: dict[tuple, float] = defaultdict(float)
    for _, a, b, c in raw.caps:
        na, nb = name[a], name[b]
        if na == nb:
            continue
        coupling[tuple(sorted((na, nb)))] += c
        caps[na] += c
        caps[nb] += c
    rcount: dict[str, int] = defaultdict(int)
    rsum: dict[str, float] = defaultdict(float)
    for _, a, b, r in raw.res:
        rcount[name[a]] += 1
        rsum[name[a]] += r
    return devices, dict(caps), dict(coupling), dict(rcount), dict(rsum)


def _signature(items) -> dict:
    """(kind, L, role) -> summed W, um, for the terminals of one net."""
    sig: dict = defaultdict(float)
    for kind, l, role, w in items:
        sig[(kind, round(l, 4), role)] += w
    return dict(sig)


def _same_signature(a: dict, b: dict, tol: float) -> bool:
    """Same (kind, L, role) keys, each summed W within ``tol`` (fraction) of ``b``'s."""
    if set(a) != set(b):
        return False
    return all(abs(a[k] - b[k]) <= tol * max(b[k], 1e-9) for k in a)


def _design_leaves(design: Design, dummies=()) -> list[Dev]:
    return list(design.devices.values()) + list(dummies)


def _rename_unlabelled(devices: list, design: Design, dummies, w_sum_tol: float) -> dict:
    """Map unlabelled extracted nets to design nets by their per-terminal widths (each
    summed W within ``w_sum_tol``, a fraction)."""
    want: dict[str, list] = defaultdict(list)
    for dev in _design_leaves(design, dummies):
        for role in "dgsb":
            role_key = "sd" if role in "sd" else role
            want[getattr(dev, role)].append((dev.kind, dev.l, role_key, dev.w_total))
    have: dict[str, list] = defaultdict(list)
    for dev in devices:
        for role in "dgsb":
            role_key = "sd" if role in "sd" else role
            have[getattr(dev, role)].append((dev.kind, dev.l, role_key, dev.w))
    have_names = set(have)
    missing = {n: _signature(v) for n, v in want.items() if n not in have_names}
    out = {}
    for net, items in have.items():
        if not _UNLABELLED.match(net):
            continue
        sig = _signature(items)
        hits = [n for n, s in missing.items() if _same_signature(sig, s, w_sum_tol)]
        if len(hits) == 1 and hits[0] not in out.values():
            out[net] = hits[0]
    return out


# ------------------------------------------------------------------ post-processing
def merge_caps(rc: _Raw, lumped: _Raw, substrate: str) -> list:
    """Capacitors for the R-network netlist ``rc`` whose net-to-net totals equal the lumped
    extraction's (``lumped``, same layout, ``ext2spice extresist off``).

    Magic's ``extresist`` adds each node's coupling capacitance to its substrate
    capacitance (so coupling is counted twice), and drops the coupling capacitors of a
    net whose original node it removes (an unlabelled net). Here every lumped capacitor
    is placed back: a net-to-substrate capacitance is spread over the net's nodes in
    proportion to the substrate capacitance Magic gave each node (on the same substrate
    node); a net-to-net coupling joins the two nets' main nodes (the labelled node, else
    the node with the largest substrate capacitance). Returns (name, a, b, F) tuples.
    """
    uf = _union(rc)
    names = uf.names()
    net_of = {n: names[n].rstrip("#") for n in uf.up}
    members: dict[str, list] = defaultdict(list)
    for node, net in net_of.items():
        members[net].append(node)
    sub = substrate.rstrip("#")
    wparts: dict[str, dict] = defaultdict(lambda: defaultdict(list))
    for _, a, b, c in rc.caps:
        na, nb = net_of[a], net_of[b]
        if na == sub and nb != sub:
            wparts[nb][(b, a)].append(c)
        elif nb == sub and na != sub:
            wparts[na][(a, b)].append(c)
    weight = {net: {k: math.fsum(v) for k, v in w.items()} for net, w in wparts.items()}

    def main(net: str) -> str:
        nodes = members.get(net)
        if not nodes:
            raise PexError(f"lumped extraction has net {net}, the R extraction has not")
        plain = [n for n in nodes if n.rstrip("#") == net]
        if plain:
            return plain[0]
        w = defaultdict(list)
        for (node, _), c in weight.get(net, {}).items():
            w[node].append(c)
        return max(sorted(nodes), key=lambda n: math.fsum(w.get(n, ())))

    # sums by math.fsum (correctly rounded, so independent of the order of the lines)
    parts: dict[tuple, list] = defaultdict(list)
    for _, a, b, c in lumped.caps:
        na, nb = a.rstrip("#"), b.rstrip("#")
        if na != nb and c != 0.0:
            parts[tuple(sorted((na, nb)))].append(c)
    totals = {k: math.fsum(v) for k, v in parts.items()}
    out, k = [], 0
    for (na, nb), c in sorted(totals.items()):
        if sub in (na, nb):
            net = nb if na == sub else na
            w = weight.get(net, {})
            tw = math.fsum(w.values())
            if tw > 0:
                for (node, snode), x in sorted(w.items()):
                    out.append((f"C{k}", node, snode, c * x / tw))
                    k += 1
                continue
            out.append((f"C{k}", main(net), main(sub), c))
        else:
            out.append((f"C{k}", main(na), main(nb), c))
        k += 1
    # self-check: the placed capacitors add up to the lumped totals, pair by pair
    got: dict[tuple, float] = defaultdict(float)
    for _, a, b, c in out:
        got[tuple(sorted((net_of[a], net_of[b])))] += c
    for key, c in totals.items():
        if abs(got.get(key, 0.0) - c) > 1e-9 * c + 1e-24:
            raise PexError(f"capacitance {key[0]}-{key[1]}: placed {got.get(key, 0.0):.4g} F, "
                           f"lumped extraction {c:.4g} F")
    return out


_SUBNODE = re.compile(r"^(.*)\.([tn])(\d+)$")
_RNODE = re.compile(r'^rnode\s+"([^"]*)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)(?:\s|$)')


def canonical_nodes(raw: _Raw, res_ext: str) -> dict:
    """Old -> canonical name of every R-network sub-node (``<net>.t<k>`` terminal,
    ``<net>.n<k>`` inner) of the extracted netlist ``raw``, given the ``.res.ext`` file
    that ``extresist`` wrote with it (its ``rnode`` lines place each sub-node, in Magic
    internal units). The map permutes the numbers ``k`` within each net and kind.

    Why: ``extresist`` numbers the sub-nodes in the order it meets them, and part of that
    order comes from Magic's hash tables keyed by memory addresses, which change from one
    Magic process to the next (the network itself, its resistors, positions and device
    terminals, is the same). The canonical number is a sub-node's rank, within its net
    and kind, by what it is: its position, the device terminals on it (instance name and
    role; the instances come in layout order), then, refined until nothing more splits,
    the same for its neighbours through each resistor (with the resistance). Sub-nodes
    nothing tells apart (same place, same terminals, same neighbourhood) keep Magic's
    relative order. Renaming a node changes no meaning. Raises PexError on an ``rnode``
    line of another form."""
    loc: dict = {}
    for i, ln in enumerate(res_ext.splitlines()):
        if ln.startswith("rnode"):
            m = _RNODE.match(ln)
            if not m:
                raise PexError(f".res.ext line {i + 1} is not an rnode record: {ln[:80]}")
            loc[m.group(1)] = (int(m.group(2)), int(m.group(3)))
    att: dict = defaultdict(list)
    for inst, pins, _, _ in raw.xlines:
        for role, node in zip("dgsb", pins):
            att[node].append((inst, role))
    nbr: dict = defaultdict(list)
    for _, a, b, r in raw.res:
        nbr[a].append((b, r))
        nbr[b].append((a, r))
    seen = [n for n in dict.fromkeys([p for _, ps, _, _ in raw.xlines for p in ps]
                                     + [n for _, a, b, _ in raw.res + raw.caps for n in (a, b)])]
    subs = [n for n in seen if _SUBNODE.match(n)]

    def stem_kind(n):
        m = _SUBNODE.match(n)
        return m.group(1), m.group(2)

    def ranks(keys: dict) -> dict:
        order = {k: i for i, k in enumerate(sorted(set(keys.values())))}
        return {n: order[k] for n, k in keys.items()}

    color = ranks({n: (stem_kind(n), (0,) + loc[n] if n in loc else (1, 0, 0),
                       tuple(sorted(att.get(n, ())))) for n in subs})
    while True:
        def token(m):
            return (1, color[m], "") if m in color else (0, 0, m)
        new = ranks({n: (color[n], tuple(sorted((token(m), r) for m, r in nbr.get(n, ()))))
                     for n in subs})
        if len(set(new.values())) == len(set(color.values())):
            break
        color = new
    groups: dict = defaultdict(list)
    for n in subs:
        groups[stem_kind(n)].append(n)
    out = {}
    for (stem, kind), nodes in groups.items():
        nodes.sort(key=lambda n: (color[n], int(_SUBNODE.match(n).group(3))))
        for k, n in enumerate(nodes):
            out[n] = f"{stem}.{kind}{k}"
    return out


def _rename_quoted(text: str, nodes: dict) -> str:
    """``text`` with every double-quoted name that ``nodes`` maps renamed (``.res.ext``)."""
    return re.sub(r'"([^"]*)"', lambda m: f'"{nodes.get(m.group(1), m.group(1))}"', text)


def canonical_spice(text: str, nodes: dict | None = None) -> str:
    """Magic's ``ext2spice`` output in canonical form: node names renamed by ``nodes``
    (old -> new, :func:`canonical_nodes`); the resistors, and the capacitors, sorted (by
    their two nodes, put in sorted order, then value; Magic's ``$`` trailer kept) and
    renumbered ``R0``.., ``C0``.. where the first of their kind stood; continuation lines
    joined; every other line unchanged.

    Why: ``ext2spice`` writes the coupling capacitors from a hash table keyed by memory
    addresses (their order and numbers change from one Magic process to the next), and
    the resistors in the order of the sub-nodes ``extresist`` numbered. A resistor or a
    capacitor is symmetric and stands alone, so this changes no meaning."""
    nodes = nodes or {}
    logical: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and logical:
            logical[-1] += " " + raw[1:].strip()
        else:
            logical.append(raw)
    out: list = []
    groups: dict = {"R": [], "C": []}
    for ln in logical:
        head = ln[:1].upper()
        if head not in ("X", "R", "C"):
            out.append(ln)
            continue
        body, sep, trailer = ln.partition(" $ ")
        f = body.split()
        if head == "X":
            out.append(" ".join([f[0]] + [nodes.get(t, t) for t in f[1:]]) + sep + trailer)
            continue
        if len(f) < 4:
            raise PexError(f"unexpected {head} line in Magic's netlist: {ln[:80]}")
        a, b = sorted((nodes.get(f[1], f[1]), nodes.get(f[2], f[2])))
        if not groups[head]:
            out.append((head,))                 # where the sorted group goes
        groups[head].append((a, b, " ".join(f[3:]), sep + trailer))
    text_out = []
    for ln in out:
        if isinstance(ln, tuple):
            text_out += [f"{ln[0]}{k} {a} {b} {rest}{tr}"
                         for k, (a, b, rest, tr) in enumerate(sorted(groups[ln[0]]))]
        else:
            text_out.append(ln)
    return "\n".join(text_out) + "\n"


def postprocess(text: str, cell: str, pins: list, kit: Kit, renamed: dict | None = None,
                lumped_text: str | None = None, substrate: str | None = None) -> str:
    """Magic's ext2spice output -> ``.subckt <cell> <pins>`` with ``pre_layout=0`` on every
    MOS instance; with ``lumped_text`` (the ``extresist off`` netlist) and the substrate
    net name, the capacitors are re-placed by :func:`merge_caps` (see the module
    docstring for every step)."""
    raw = _parse(text)
    if lumped_text is not None:
        if not substrate:
            raise PexError(f"{cell}: the substrate net name is needed to place capacitors")
        raw.caps = merge_caps(raw, _parse(lumped_text), substrate)
    renamed = renamed or {}
    kinds = {d.model: d.kind for d in kit.devices.values()}
    allowed = {m: model_params(kit, m) for m in {x[2] for x in raw.xlines}
               if kinds.get(m) in ("nmos", "pmos")}

    def rn(node: str) -> str:
        stem = _SUFFIX.sub("", node)
        if stem in renamed:
            return renamed[stem] + node[len(stem):]
        return node

    nodes = {rn(n) for _, p, _, _ in raw.xlines for n in p}
    nodes |= {rn(n) for _, a, b, _ in raw.caps + raw.res for n in (a, b)}
    nodes |= {rn(p) for p in raw.ports}
    missing = [p for p in pins if p not in nodes]
    if missing:
        raise PexError(f"{cell}: design pin(s) {', '.join(missing)} have no label in the layout "
                       f"(extracted ports: {' '.join(raw.ports) or 'none'})")
    out = [f"* {cell}: parasitic extraction (Magic, flattened; R and C), post-processed by "
           f"lithe-tiler; do not edit",
           f"* source subckt {raw.subckt}; ports {' '.join(raw.ports)}",
           f".subckt {cell} {' '.join(pins)}"]
    for inst, p, model, params in raw.xlines:
        params = dict(params)
        if model in allowed:
            params["pre_layout"] = "0"
            bad = [k for k in params if k.lower() not in allowed[model]]
            if bad:
                raise PexError(f"{inst}: parameter(s) {', '.join(bad)} are not parameters "
                               f"of the {model} model subckt")
        ptxt = " ".join(f"{k}={v}" for k, v in params.items())
        out.append(f"{inst} {' '.join(rn(n) for n in p)} {model} {ptxt}")
    for name, a, b, c in raw.caps:
        if c == 0.0:
            continue
        out.append(f"{name} {rn(a)} {rn(b)} {c:.6g}")
    for name, a, b, r in raw.res:
        out.append(f"{name} {rn(a)} {rn(b)} {r:.6g}")
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def load_pex(kit: Kit, netlist: Path) -> PexResult:
    """Read a post-processed extracted netlist back into a PexResult (no Magic run)."""
    netlist = Path(netlist)
    if not netlist.exists():
        raise PexError(f"extracted netlist not found: {netlist}")
    raw = _parse(netlist.read_text())
    devices, caps, coupling, rcount, rsum = _analyse(raw, kit)
    return PexResult(cell=raw.subckt, netlist_path=netlist, devices=devices, net_caps=caps,
                     coupling=coupling, resistors=rcount, res_ohm=rsum, pins=list(raw.ports),
                     subckt=raw.subckt, min_cap=min((c for *_, c in raw.caps), default=0.0),
                     min_res=min((r for *_, r in raw.res), default=0.0))


# ------------------------------------------------------------------ running Magic
def _layout_source(cell: str, layout: Path) -> tuple[str, Path]:
    layout = Path(layout)
    if layout.is_file():
        if layout.suffix.lower() not in (".gds", ".gds2", ".gdsii"):
            raise PexError(f"layout file {layout.name} is not a GDS file")
        return "gds", layout.resolve()
    if not layout.is_dir():
        raise PexError(f"layout not found: {layout}")
    if (layout / f"{cell}.mag").exists():
        return "mag", layout.resolve()
    if (layout / f"{cell}.gds").exists():
        return "gds", (layout / f"{cell}.gds").resolve()
    raise PexError(f"no {cell}.mag or {cell}.gds in {layout}")


def render_script(cell: str, source: str, layout: Path, out: str, stage: str = "extract",
                  run_dir: Path | None = None) -> str:
    """The Magic Tcl extraction script of one ``stage`` ("extract" | "netlist", see
    ``templates/pex_magic.tcl.j2``) for ``cell`` (``source`` "mag": ``layout`` is the folder
    with ``<cell>.mag``; "gds": ``layout`` is the GDS file).

    The layout is named relative to ``run_dir`` (the folder Magic runs in) when it is
    given, so that the script's bytes do not depend on where the build folder lies."""
    if stage not in ("extract", "netlist"):
        raise ValueError(f"stage must be 'extract' or 'netlist', not {stage!r}")
    where = os.path.relpath(layout, run_dir) if run_dir is not None else str(layout)
    return _env.get_template("pex_magic.tcl.j2").render(
        stage=stage, cell=cell, flat=f"{cell}_flat", source=source,
        search_dir=where if source == "mag" else "",
        gds=where if source == "gds" else "", out=out,
        lumped=out.replace(".spice", ".lumped.spice"))


_EXT_CAP = re.compile(r'^cap\s+("(?:[^"\\]|\\.)*"|\S+)\s+("(?:[^"\\]|\\.)*"|\S+)\s+(\S+)\s*$')


def canonical_ext(text: str) -> str:
    """A Magic ``.ext`` file with its ``cap`` (coupling capacitor) lines in canonical form:
    each line's two nodes in sorted order, the lines sorted and gathered where the first
    one stood; every other line keeps its place and its bytes.

    Why: Magic keeps the coupling capacitors of ``extract`` in a hash table keyed by the
    two node records' memory addresses, and writes them in that table's order and with
    the two nodes in either order. With address-space randomisation both change from one
    Magic process to the next (the capacitances do not). ``extresist`` reads the ``.ext``
    in file order: it adds the couplings to each node in that order (float sums differing
    in the last bits) and numbers the R-network sub-nodes (``vss.t115``) in the order it
    meets them, so the same capacitance landed on differently named sub-nodes and the
    post-layout figures moved by a few thousandths. A ``cap`` line stands alone (one
    capacitance between two nodes, summed by every reader), so this changes no meaning.
    Raises PexError on a ``cap`` line of another form."""
    lines = text.splitlines(keepends=True)
    caps = [i for i, ln in enumerate(lines) if ln.startswith("cap ")]
    if not caps:
        return text
    canon = []
    for i in caps:
        m = _EXT_CAP.match(lines[i].rstrip("\n"))
        if not m:
            raise PexError(f".ext line {i + 1} is not a coupling capacitor: {lines[i].strip()[:80]}")
        a, b, value = m.groups()
        a, b = sorted((a, b))
        canon.append(f"cap {a} {b} {value}\n")
    drop = set(caps)
    rest = [ln for i, ln in enumerate(lines) if i not in drop]
    at = caps[0]
    return "".join(rest[:at] + sorted(canon) + rest[at:])


def _run_magic(kit: Kit, cell: str, run: Path, script: Path, stage: str) -> str:
    """Run one Magic stage in ``run``; return its log (also kept as ``<script>.log``);
    raise PexError naming the problem Magic reported or the exit status."""
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc),
                        script.name], cwd=run, env=kit.env(), capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    log_path = run / (script.stem + ".log")
    log_path.write_text(log)
    problem = _magic_problem(log)
    if problem:
        raise PexError(f"{cell}: {problem} (log: {log_path})")
    if p.returncode != 0 or f"LITHE-PEX-DONE {stage}" not in p.stdout:
        raise PexError(f"{cell}: magic extraction ({stage}) failed (exit {p.returncode}); "
                       f"log: {log_path}")
    return log


def _magic_problem(log: str) -> str:
    shorts = sorted(set(re.findall(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted', log)))
    if shorts:
        return "layout shorts port(s) " + ", ".join(f"{a}-{b}" for a, b in shorts)
    unread = sorted(set(re.findall(r"File (\S+) couldn't be read", log)))
    if unread:
        return "layout file(s) missing or unreadable: " + ", ".join(Path(u).name for u in unread)
    m = re.search(r"LITHE-PEX-ERROR: (.*)", log)
    if m:
        return m.group(1)
    return ""


def extract_raw(kit: Kit, cell: str, layout_dir_or_gds, out_dir) -> tuple:
    """Magic's two extraction stages of ``cell`` (a flattened copy, R and C) in
    ``out_dir/magic`` (emptied first), its files put in canonical form; no post-processing.
    Returns (run folder, netlist name, R-network netlist text, lumped netlist path, ``.ext``
    path, the first stage's log). Errors stop with PexError."""
    source, layout = _layout_source(cell, Path(layout_dir_or_gds))
    if shutil.which("magic") is None:
        raise PexError("magic is not on PATH")
    out_dir = Path(out_dir).resolve()
    run = out_dir / "magic"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    raw_name = f"{cell}_flat.spice"
    ext = run / f"{cell}_flat.ext"
    logs = []
    for stage in ("extract", "netlist"):
        script = run / f"pex_{stage}.tcl"
        script.write_text(render_script(cell, source, layout, raw_name, stage, run))
        logs.append(_run_magic(kit, cell, run, script, stage))
        if stage == "extract":
            if not ext.exists():
                raise PexError(f"{cell}: magic wrote no {ext.name} in {run}")
            ext.write_text(canonical_ext(ext.read_text()))
    log = logs[0]
    (run / "magic.log").write_text("".join(logs))
    if not (run / raw_name).exists():
        raise PexError(f"{cell}: magic wrote no {raw_name}; log: {run / 'magic.log'}")
    lumped_path = run / raw_name.replace(".spice", ".lumped.spice")
    res_ext = run / f"{cell}_flat.res.ext"
    for f in (lumped_path, res_ext):
        if not f.exists():
            raise PexError(f"{cell}: magic wrote no {f.name} in {run}")
    # Magic's own files, put in canonical form in place (same layout, same bytes)
    raw_text = (run / raw_name).read_text()
    nodes = canonical_nodes(_parse(raw_text), res_ext.read_text())
    res_ext.write_text(_rename_quoted(res_ext.read_text(), nodes))
    raw_text = canonical_spice(raw_text, nodes)
    (run / raw_name).write_text(raw_text)
    lumped_path.write_text(canonical_spice(lumped_path.read_text()))
    return run, raw_name, raw_text, lumped_path, ext, log


def merged_elements(raw_text: str, lumped_text: str, substrate: str) -> tuple:
    """(devices, resistors, capacitors) of Magic's R-network netlist with its capacitors
    replaced by the lumped extraction's (:func:`merge_caps`): devices [(name, [nodes],
    model, {param: text})], resistors and capacitors [(name, a, b, Ohm or F)]."""
    raw = _parse(raw_text)
    caps = merge_caps(raw, _parse(lumped_text), substrate)
    return raw.xlines, raw.res, caps


def extract(kit: Kit, cell: str, layout_dir_or_gds, out_dir, design: Design | None = None,
            dummies=None, *, w_sum_tol: float) -> PexResult:
    """Extract ``cell`` from a layout folder (``<cell>.mag`` preferred, else ``<cell>.gds``)
    or a GDS file into ``out_dir/<cell>.pex.spice``; return the parsed result.

    ``design`` (default: ``designs/<cell>.yaml``) gives the pin order; ``dummies`` (the
    tiler's dummy leaves; default: the tiler's placement of ``design``) help name
    unlabelled nets, each summed W within ``w_sum_tol`` (fraction; the specification's
    ``benches.pex.w_sum_tol``). Magic runs in ``out_dir/magic``, emptied first. Errors
    stop with PexError.
    """
    t0 = time.monotonic()
    design = design or load_design(kit, cell)
    if design.cell != cell:
        raise PexError(f"design is for cell {design.cell}, not {cell}")
    if dummies is None:
        from ..layout.tiler import place_design
        dummies = place_design(design).dummies
    run, raw_name, raw_text, lumped_path, ext, log = extract_raw(kit, cell, layout_dir_or_gds,
                                                                 out_dir)
    source, layout = _layout_source(cell, Path(layout_dir_or_gds))
    out_dir = Path(out_dir).resolve()
    m = re.search(r'^substrate "([^"]+)"', ext.read_text(), re.M)
    if not m:
        raise PexError(f"{cell}: {ext.name} names no substrate node")
    substrate = m.group(1)
    raw = _parse(raw_text)
    if not raw.xlines:
        raise PexError(f"{cell}: no devices extracted from {layout}")
    first, *_ = _analyse(raw, kit)
    renamed = _rename_unlabelled(first, design, dummies, w_sum_tol)
    text = postprocess(raw_text, cell, design.pins, kit, renamed,
                       lumped_text=lumped_path.read_text(), substrate=substrate)
    net = out_dir / f"{cell}.pex.spice"
    net.write_text(text)
    res = load_pex(kit, net)
    res.renamed, res.source, res.run_dir = renamed, source, run
    m = re.search(r"Total of (\d+) warnings?", log)
    res.warnings = int(m.group(1)) if m else 0
    res.runtime_s = time.monotonic() - t0
    return res


# ------------------------------------------------------------------ checking
def _key(kind, d, g, s, b):
    sd = tuple(sorted((d, s)))
    return (kind, sd, g, b)


def check_pex(result: PexResult, design: Design, dummies=(), grid: float = 0.005, *,
              w_sum_tol: float) -> list[str]:
    """Problems with an extracted netlist against its design; empty when it is fine.

    Magic writes one device per gate finger, so the schematic's count is the number of
    fingers (``units * nf`` per device; equal to the leaf count when ``nf`` is 1).
    Checked: subckt name and pin order; device count; per (kind, {d,s}, g, b) group the
    count and summed W (within ``w_sum_tol``, a fraction: the specification's
    ``benches.pex.w_sum_tol``), and every finger's L and W equal to a drawn finger's
    to half a ``grid`` (um; fingers paired in order of L, then W); ``pre_layout=0`` on
    every MOS; every non-supply design net present, with capacitance > 0 and at least one
    parasitic resistor; no negative R or C.
    """
    probs: list[str] = []
    if result.min_cap < 0:
        probs.append(f"negative capacitor in the netlist ({result.min_cap:.3g} F)")
    if result.min_res < 0:
        probs.append(f"negative resistor in the netlist ({result.min_res:.3g} ohm)")
    if result.subckt != design.cell:
        probs.append(f"subckt is {result.subckt}, not {design.cell}")
    if list(result.pins) != list(design.pins):
        probs.append(f"pins {' '.join(result.pins)} differ from design order {' '.join(design.pins)}")
    leaves = _design_leaves(design, dummies)
    want: dict = defaultdict(list)
    for dev in leaves:                       # Magic writes one device per gate finger
        for _ in range(dev.units * dev.nf):
            want[_key(dev.kind, dev.d, dev.g, dev.s, dev.b)].append((dev.l, dev.w))
    have: dict = defaultdict(list)
    for dev in result.devices:
        have[_key(dev.kind, dev.d, dev.g, dev.s, dev.b)].append((dev.l, dev.w))
        if str(dev.params.get("pre_layout", "")).strip() != "0" and dev.kind in ("nmos", "pmos"):
            probs.append(f"{dev.name}: pre_layout=0 missing")
    n_want = sum(len(v) for v in want.values())
    if len(result.devices) != n_want:
        probs.append(f"device count {len(result.devices)} != schematic {n_want}")
    half = grid / 2 + 1e-9
    for key in sorted(set(want) | set(have), key=str):
        w, h = sorted(want.get(key, [])), sorted(have.get(key, []))
        kind, sd, g, b = key
        ls = "/".join(f"{x:g}" for x in sorted({round(l, 4) for l, _ in (w or h)}))
        tag = f"{kind} L={ls} d/s={'/'.join(sd)} g={g} b={b}"
        wsum, hsum = sum(x for _, x in w), sum(x for _, x in h)
        if not h:
            probs.append(f"{tag}: missing in layout ({len(w)} x, W={wsum:.4g} um)")
            continue
        if not w:
            probs.append(f"{tag}: {len(h)} device(s) not in the schematic (W={hsum:.4g} um)")
            continue
        if len(w) != len(h):
            probs.append(f"{tag}: {len(h)} devices, schematic {len(w)}")
        if abs(hsum - wsum) > w_sum_tol * wsum:
            probs.append(f"{tag}: summed W {hsum:.4g} um, schematic {wsum:.4g} um")
        for (la, wa), (lb, wb) in zip(w, h):
            if abs(la - lb) > half:
                probs.append(f"{tag}: device L {lb:.6g} um, drawn {la:.6g} um")
                break
            if abs(wa - wb) > half:
                probs.append(f"{tag}: device W {wb:.6g} um, drawn {wa:.6g} um")
                break
    supplies = set(design.supply.values())
    nets = {n for dev in leaves for n in (dev.d, dev.g, dev.s, dev.b)} | set(design.pins)
    present = {n for dev in result.devices for n in (dev.d, dev.g, dev.s, dev.b)} | set(result.net_caps)
    for n in sorted(nets - supplies):
        if n not in present:
            probs.append(f"net {n}: not in the extracted netlist")
            continue
        if result.net_caps.get(n, 0.0) <= 0.0:
            probs.append(f"net {n}: no parasitic capacitance")
        if result.resistors.get(n, 0) < 1:
            probs.append(f"net {n}: no parasitic resistor")
    return probs


# ------------------------------------------------------------------ running the netlist
def op_currents(kit: Kit, netlist, cell: str, pins: list, volts: dict, run_dir,
                corner: str = "tt", temp: float = 27.0) -> dict:
    """DC current (A) into each pin of ``cell`` from ``netlist`` with every pin held at
    ``volts[pin]`` (V), by ngspice (``templates/pex_op.sp.j2``)."""
    from .. import sim
    lib, section = sim.model_lib(kit, corner)
    deck = _env.get_template("pex_op.sp.j2").render(
        netlist=sim.CELL_FILE, cell=cell, pins=pins, volts={p: sim.fmt(volts[p]) for p in pins},
        lib=lib, section=section, temp=sim.fmt(temp), end_marker=sim.END_MARKER)
    run = sim.run_one(kit, sim.Run("pex_op", Path(run_dir), deck, outputs=("pex_op.dat",),
                                   netlist=Path(netlist)))
    vals = [float(t) for t in (run.run_dir / "pex_op.dat").read_text().split()]
    if len(vals) < len(pins):
        raise PexError(f"pex_op.dat holds {len(vals)} values for {len(pins)} pins")
    return dict(zip(pins, vals[-len(pins):]))


# ------------------------------------------------------------------ klayout-pex cross-check
KPEX_VERSION = "0.6.12"
KPEX_VENV = BUILD / "kpex-venv"


def _python312() -> str:
    """A Python 3.12 interpreter for the klayout-pex venv: ``$LITHE_PYTHON312``, else
    ``python3.12`` on PATH, else pyenv's newest 3.12."""
    cand = [os.environ.get("LITHE_PYTHON312"), shutil.which("python3.12")]
    if shutil.which("pyenv"):
        root = subprocess.run(["pyenv", "root"], capture_output=True, text=True).stdout.strip()
        if root:
            cand += [str(p) for p in sorted(Path(root, "versions").glob("3.12*/bin/python"),
                                            reverse=True)]
    for c in cand:
        if not c or not Path(c).exists():
            continue
        v = subprocess.run([c, "-c", "import sys; print(sys.version_info[:2] == (3, 12))"],
                           capture_output=True, text=True)
        if v.returncode == 0 and v.stdout.strip() == "True":
            return c
    raise PexError("klayout-pex needs a Python 3.12 interpreter: none found "
                   "(set LITHE_PYTHON312, or install python3.12)")


def ensure_kpex(venv: Path = KPEX_VENV) -> Path:
    """The ``kpex`` executable, installing klayout-pex ``KPEX_VERSION`` into its own
    Python 3.12 venv (``build/kpex-venv``) on first use."""
    venv = Path(venv)
    exe = venv / "bin" / "kpex"
    ver = venv / "kpex.version"
    if exe.exists() and ver.exists() and ver.read_text().strip() == KPEX_VERSION:
        return exe
    if venv.exists():
        shutil.rmtree(venv)
    venv.parent.mkdir(parents=True, exist_ok=True)
    for cmd in ([_python312(), "-m", "venv", str(venv)],
                [str(venv / "bin" / "python"), "-m", "pip", "install", "-q",
                 f"klayout-pex=={KPEX_VERSION}"]):
        p = subprocess.run(cmd, capture_output=True, text=True)
        if p.returncode != 0:
            raise PexError(f"klayout-pex install failed ({' '.join(cmd[:3])} ...): "
                           f"{(p.stdout + p.stderr)[-1500:]}")
    if not exe.exists():
        raise PexError(f"klayout-pex installed no kpex in {venv}")
    ver.write_text(KPEX_VERSION + "\n")
    return exe


def kpex_names(lvsdb, names) -> dict:
    """kpex's unnamed layout nets (``$n``) -> design net, from the net cross-reference of
    the LVS run kpex makes before it extracts (``<cell>.lvsdb.gz``, read with KLayout's
    ``LayoutVsSchematic``): a ``$n`` net that the comparison paired with a schematic net
    named (case aside) as one of ``names``. The layout's labelled nets keep their
    labels. kpex's own LVS deck is not the kit's (its verdict is not read here; the kit's
    LVS is the connectivity gate): only its pairing names the nets the GDS leaves
    unlabelled."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        raise PexError(f"{Path(lvsdb).name} holds no cross-reference")
    want = {n.lower(): n for n in names}
    out = {}
    for cp in xref.each_circuit_pair():
        if cp.first() is None or cp.second() is None:
            continue
        for npair in xref.each_net_pair(cp):
            a, b = npair.first(), npair.second()
            if a is None or b is None:
                continue
            lay = a.expanded_name()
            sch = want.get(b.name.lower()) if b.name else None
            if lay.startswith("$") and sch is not None and sch not in out.values():
                out[lay] = sch
    return out


def kpex_caps(kit: Kit, gds, cdl, cell: str, out_dir, substrate: str, names=()) -> dict:
    """Net -> total capacitance (F) from klayout-pex's 2.5D engine (coupling mode,
    devices black-boxed) on ``gds``/``cdl``. kpex's substrate node ``VSUBS`` is merged
    into ``substrate`` (Magic ties the substrate to the net of its taps); a net kpex
    leaves unnamed (``$n``: the GDS labels the pins only) takes the name of the design
    net of ``names`` its LVS pairs it with (:func:`kpex_names`), else keeps ``$n``.
    kpex runs in ``out_dir`` (emptied first) on one thread; its log is ``kpex.log``;
    its figures are read by :func:`read_kpex_caps`."""
    exe = ensure_kpex()
    out_dir = Path(out_dir).resolve()
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    cmd = [str(exe), "extract", "--pdk", kit.name, "--2.5D", "--mode", "CC",
           "--blackbox", "true", "--gds", str(Path(gds).resolve()),
           "--schematic", str(Path(cdl).resolve()), "--cell", cell, "--out-dir", "out",
           "--threads", "1", "--tool-version-checks", "warn", "--cache-lvs", "false"]
    p = subprocess.run(cmd, cwd=out_dir, env=kit.env(), capture_output=True, text=True)
    (out_dir / "kpex.log").write_text(p.stdout + p.stderr)
    found = sorted(out_dir.glob(f"out/*/{cell}_k25d_pex_netlist.csv"))
    if p.returncode != 0 or not found:
        raise PexError(f"{cell}: kpex failed (exit {p.returncode}); log {out_dir / 'kpex.log'}")
    return read_kpex_caps(out_dir, cell, substrate, names)


def read_kpex_caps(out_dir, cell: str, substrate: str, names=()) -> dict:
    """The net capacitances (F) of a finished klayout-pex run in ``out_dir``
    (:func:`kpex_caps`, which runs it and reads them so): its 2.5D netlist CSV, ``VSUBS``
    merged into ``substrate``, unnamed nets named through its LVS (``names``)."""
    import csv
    out_dir = Path(out_dir).resolve()
    found = sorted(out_dir.glob(f"out/*/{cell}_k25d_pex_netlist.csv"))
    if not found:
        raise PexError(f"{cell}: no klayout-pex netlist in {out_dir}")
    named = {}
    if names:
        lvsdb = sorted(out_dir.glob(f"out/*/{cell}.lvsdb.gz"))
        if not lvsdb:
            raise PexError(f"{cell}: kpex wrote no {cell}.lvsdb.gz; log {out_dir / 'kpex.log'}")
        named = kpex_names(lvsdb[0], names)
    caps: dict[str, float] = defaultdict(float)
    with open(found[0], newline="") as fh:
        rows = list(csv.reader(fh, delimiter=";"))
    head = rows[0]
    try:
        ia, ib = head.index("Net1"), head.index("Net2")
        ic = next(i for i, h in enumerate(head) if h.startswith("Capacitance"))
    except (ValueError, StopIteration):
        raise PexError(f"{found[0].name}: unexpected header {head}") from None
    if "[fF]" not in head[ic]:
        raise PexError(f"{found[0].name}: capacitance column is not in fF: {head[ic]}")
    for r in rows[1:]:
        if len(r) <= max(ia, ib, ic) or not r[ic].strip():
            continue
        a, b = (substrate if n == "VSUBS" else named.get(n, n) for n in (r[ia], r[ib]))
        if a == b:
            continue
        c = float(r[ic]) * 1e-15
        caps[a] += c
        caps[b] += c
    return dict(caps)


def design_nets(design: Design) -> list:
    """The design's nets: its pins in their order, then its devices' other nets, sorted."""
    inner = {n for dev in design.devices.values() for n in (dev.d, dev.g, dev.s, dev.b)}
    return list(design.pins) + sorted(inner - set(design.pins))


def crosscheck_kpex(result: PexResult, kpex: dict, nets, factor: float) -> list:
    """Problems where Magic's (``result.net_caps``) and kpex's (``kpex``) net capacitance,
    F, differ by more than ``factor`` either way (each net of ``nets``, and the sum over
    them), or where either extractor gives a net none; empty when they agree. The factor
    is the specification's (``benches.pex.kpex_factor``)."""
    probs = []
    for n in list(nets) + ["(sum)"]:
        if n == "(sum)":
            a = sum(result.net_caps.get(x, 0.0) for x in nets)
            b = sum(kpex.get(x, 0.0) for x in nets)
        else:
            a, b = result.net_caps.get(n, 0.0), kpex.get(n, 0.0)
        if a <= 0 or b <= 0:
            probs.append(f"net {n}: Magic {a * 1e15:.4g} fF, kpex {b * 1e15:.4g} fF "
                         f"({'Magic' if a <= 0 else 'kpex'} gives it no capacitance)")
        elif not (1 / factor <= a / b <= factor):
            probs.append(f"net {n}: Magic {a * 1e15:.4g} fF, kpex {b * 1e15:.4g} fF, "
                         f"Magic/kpex {a / b:.4f} (allowed 1/{factor:g}..{factor:g})")
    return probs


# ------------------------------------------------------------------ CLI
def main(argv=None) -> int:
    """Exit 0 with the netlist written, 1 when Magic stops (:class:`PexError`), 2 on bad
    input (kit, design, no layout, magic missing: one line on stderr, nothing written)."""
    from ..entry import Parser
    ap = Parser(prog="python3 -m lithe_tiler.signoff.pex",
                description="Extract R and C parasitics of build/<cell>/ with "
                            "Magic into build/<cell>/pex/<cell>.pex.spice")
    ap.add_argument("cell")
    ap.add_argument("--layout", help="layout folder or GDS file (default build/<cell>/)")
    ap.add_argument("--gds", action="store_true", help="read build/<cell>/<cell>.gds, not .mag")
    ap.add_argument("--design", help="design file (default designs/<cell>.yaml)")
    ap.add_argument("--out", help="output folder (default build/<cell>/pex)")
    a = ap.parse_args(argv)
    from ..entry import bad_input, tool_failed
    from ..kit import NoKit, NoTool
    from ..spec import load_spec
    try:                                # bad input: one line, exit 2, nothing written
        kit = load_kit()
        w_sum_tol = float(load_spec().bench("pex")["w_sum_tol"])
        design = load_design(kit, a.design or a.cell)
        if design.cell != a.cell:
            raise ValueError(f"design {design.source} is for cell {design.cell}, not {a.cell}")
        layout = Path(a.layout) if a.layout else BUILD / a.cell
        if a.gds and not a.layout:
            layout = layout / f"{a.cell}.gds"
        try:
            _layout_source(a.cell, layout)
        except PexError as e:
            raise FileNotFoundError(str(e)) from None
        kit.need_tools("magic")
    except (NoKit, NoTool, ValueError, FileNotFoundError) as e:
        return bad_input(e)
    try:
        r = extract(kit, a.cell, layout, Path(a.out) if a.out else BUILD / a.cell / "pex",
                    design=design, w_sum_tol=w_sum_tol)
    except (PexError, ValueError) as e:
        return tool_failed(e)
    print(f"{r.netlist_path.relative_to(ROOT) if r.netlist_path.is_relative_to(ROOT) else r.netlist_path}")
    print(f"devices {len(r.devices)}  nets {len(r.net_caps)}  resistors {sum(r.resistors.values())}  "
          f"warnings {r.warnings}  "
          f"total C {r.total_cap * 1e15:.2f} fF  ({r.source}, {r.runtime_s:.1f} s)")
    for n in design.pins + sorted(set(r.net_caps) - set(design.pins)):
        if n in r.net_caps:
            print(f"  {n:12s} {r.net_caps[n] * 1e15:9.3f} fF  R x{r.resistors.get(n, 0)}")
    if r.renamed:
        print("  named by terminal widths: " + ", ".join(f"{k}->{v}" for k, v in r.renamed.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
