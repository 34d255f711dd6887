"""The specification table as data, and the checker that holds measured figures against it.

A row's figure is judged by its worst value over the corner points its ``corners`` set
names, in every view it lists (``schematic``, ``lvs``, ``extracted``, ``layout``); a
missing or NaN figure counts as the worst there is, wherever it stands. A limit is the
specification's and never changes (``tests/test_spec_frozen.py``). The specification also
names every cell, view, bench, row and fault the requirement asks for
(``requirement:``, :class:`Item`), built or not; the one UNMET list
(:func:`unmet_lines`) holds every item not built, every row with no figure and every row
whose figure misses its limit.

Units are the row's ``unit`` (e.g. gm variation in %, currents in uA).
"""
from __future__ import annotations

import difflib
import math
import re
from contextlib import contextmanager
from dataclasses import dataclass, field, replace
from itertools import product
from pathlib import Path

import yaml

SPECS = Path(__file__).resolve().parent.parent / "specs"
DEFAULT_SPEC = SPECS / "fda.yaml"



class SpecError(ValueError):
    """The spec file is malformed or breaks one of its rules."""


# Every key of every ``benches.<bench>`` block the code reads, with its type (``float``: a
# number, an int is accepted; ``int``: a whole number; ``str``: a word). load_spec refuses a
# bench block or a key not listed here and a value of the wrong type, naming the key path.
# EACH NEW benches KEY (or new bench block) GOES HERE, with its unit in the comment.
BENCH_KEYS: dict[str, dict[str, type]] = {
    "loop_gain": {"cl": float,            # F, load per output side
                  "fstart": float,        # Hz
                  "fstop": float,         # Hz
                  "ppd": int},            # AC points per decade
    "supply": {"vcm_step": float},        # V
    "crosscheck": {"dc_gain_db": float,   # dB
                   "ugbw_rel": float,     # fraction
                   "pm_deg": float,       # deg
                   "cmfb_db": float,      # dB
                   "supply_rel": float,   # fraction
                   "ol_span": float,      # V
                   "ol_points": int,      # count
                   "ol_window": float,    # V
                   "l_break": float,      # H
                   "c_break": float,      # F
                   "lc_fstart": float},   # Hz
    "gm": {"vcm_step": float,             # V
           "dc_check_points": int,        # count
           "dc_check_tol": float,         # fraction
           "one_pair_frac": float,        # fraction
           "lvs_view_tol": float},        # fraction
    "pex": {"kpex_factor": float,         # factor: net C, Magic against klayout-pex, either way
            "w_sum_tol": float},          # fraction: summed W per group, extracted vs drawn
    "analysis": {"gm_tol": float,         # fraction
                 "boundary_tol": float,   # V
                 "pair_frac": float,      # fraction
                 "boundary_lo": float,    # fraction
                 "boundary_hi": float},   # fraction
    "mc": {"n_ci": int,                   # count
           "seed": int,                   # ngspice setseed
           "mos": str,                    # MOS corner
           "vdd": float,                  # V
           "temp": float,                 # C
           "vcm_step": float,             # V
           "yield_min": float,            # fraction
           "variation": str,              # local | global+local (mc.VARIATIONS)
           "same_draw_rel": float,        # fraction: supply current, loop vs supply bench
           "same_draw_v": float,          # V: outputs, loop vs supply bench
           "offset_tol": float},          # V: MC offset against the open-loop transfer
    "noise": {"f_row": float,             # Hz, frequency of the noise row's figure
              "fstart": float,            # Hz, .noise sweep start
              "fstop": float,             # Hz, .noise sweep stop
              "ppd": int,                 # points per decade of the sweep
              "xcheck_rel": float},       # fraction (of nV/rtHz): .noise against the device sum
    "rejection": {"k": int,               # count: mismatch samples per PVT point (PSRR, CMRR)
                  "seed": int,            # the seed the samples' seeds are drawn from
                  "freq": float,          # Hz, the AC frequency taken as DC
                  "dc_step": float,       # V, +- step of the DC second method
                  "xcheck_db": float,     # dB: AC against the DC step
                  "same_sample_v": float},  # V: output offset, AC bench against DC step
    "slew": {"step": float,               # V, differential step of vod
             "t_rise": float,             # s, time of the first edge
             "t_edge": float,             # s, edge time of the step source
             "t_hold": float,             # s, hold after each edge
             "t_max": float,              # s, largest transient time step
             "settle_frac": float,        # fraction of the final value: settling band
             "final_frac": float,         # fraction of the hold averaged as the final value
             "xcheck_rel": float,         # fraction: each edge against I/C
             "xcheck_settle_rel": float},  # fraction: settling against slew then one pole
    "swing": {"vstep": float,             # V, vod step of the sweeps
              "vmax_frac": float,         # fraction of VDD: end of the sweeps
              "delta": float,             # V, +- vid of the open-loop twins
              "drop_db": float,           # dB below the peak gain: the swing's edges
              "f0": float,                # Hz, AC frequency of the second method
              "xcheck_db": float,         # dB: twin gain against the AC injection
              "points": str},             # pvt30 points, "mos vdd temp; ..."
    "balanced": {"vin_p": float,          # V, source of the inp side
                 "vin_n": float,          # V, source of the inn side
                 "r_in": float,           # Ohm, input resistor per side
                 "r_f": float,            # Ohm, feedback resistor per side
                 "cm_step": float,        # V, input-CM step of the second method
                 "xcheck_rel": float,     # fraction: CM error, unit against solved transfer
                 "xcheck_abs_mV": float},  # mV: the tolerance's floor
    "balanced_lg": {"cm_db_min": float,   # dB: least CM return ratio at DC in the unit
                    "cm_pm_min": float,   # deg: least CM phase margin in the unit
                    "xcheck_db": float,   # dB: probe against the L/C break's impedance ratio
                    "f0": float,          # Hz, the second method's AC frequency
                    "l_break": float,     # H, the second method's break inductor
                    "c_break": float},    # F, the second method's break capacitor
    "icm": {"vcm_step": float,            # V, input-CM step of the sweep 0..VDD
            "check_points": int,          # count: input CMs of the second method (.op each)
            "xcheck_mV": float},          # mV: .op against the sweep at each of them
    "follow": {"r_in": float,             # Ohm, input resistor per side
               "r_f": float,              # Ohm, feedback resistor per side
               "vstep": float,            # V, Vd step of the DC sweeps
               "beyond": float,           # V, the sweeps end this far past the required swing
               "required": str,           # "VDD swing; ...": required |Vd| per supply (V)
               "follow_mV": float,        # mV: |vod - Vd| bound that defines the swing
               "state_mV": float,         # mV: one CM state (sweeps and kick)
               "ramp_time": float,        # s, each segment of the slow ramp
               "ramp_tmax": float,        # s, largest time step of the ramp
               "xcheck_cm_mV": float,     # mV: CM move, ramp against DC sweep
               "xcheck_cm_rel": float,    # fraction of the ramp's CM move, where larger
               "xcheck_swing_V": float,   # V: swing, ramp against DC sweep
               "kick_i": float,           # A, CM current per output during a kick
               "kick_t": float,           # s, length of a kick
               "kick_settle": float},     # s, wait after a kick
    "thd": {"vpp": float,                 # V, differential peak to peak
            "freq": float,                # Hz
            "periods_settle": int,        # count: periods before the analysed ones
            "periods": int,               # count: periods analysed
            "tstep": float,               # s, largest time step
            "harmonics": int,             # count: highest harmonic summed
            "xcheck_db": float,           # dB: fourier against the FFT
            "xcheck_floor_db": float},    # dB: both at or below it pass the check
    "charz": {"ids_on": float,            # A: |ids| above which terminal current is held to ids
              "ids_ratio_lo": float,      # ratio: terminal current / model ids, lowest
              "ids_ratio_hi": float,      # ratio: terminal current / model ids, highest
              "neg_g_rel": float,         # fraction of the largest gm (gds): most negative accepted
              "kratio_lo": float,         # ratio: K'n/K'p at the pair point, lowest
              "kratio_hi": float},        # ratio: K'n/K'p at the pair point, highest
    "layout": {"lu_margin": float,        # um: Activ kept inside the kit's LU.a / LU.b distance
               "r_extract_rel": float,    # fraction: extracted R of each rppd resistor
               "c_extract_rel": float},   # fraction: extracted C of each cap_cmim capacitor
    "sizing": {"ugbw_margin": float,      # factor over the UGBW limit (Cc)
               "pm_margin": float,        # deg over the phase-margin limit
               "gain_margin": float,      # dB over the DC gain limit
               "cmfb_margin": float,      # dB over the CMFB gain limit
               "supply_use": float,       # fraction of the supply-current limit
               "sat_margin": float,       # V: VDS - VDSAT of the NMOS cascodes
               "fold_sat_margin": float,  # V: fold sources' VDSAT below V_fold
               "p2_over_ugf": float,      # factor: p2 over 2 pi UGF
               "op_supply_tol": float},   # fraction: op bench supply current vs predicted sum
    "record": {"repeat_rel": float},      # fraction of the record's figure: CI's figure at a
                                          # shared row, view and point against the record's
}


# ------------------------------------------------------------------ YAML files and their schema
@dataclass(frozen=True)
class Keys:
    """A mapping with these keys (each ``key: schema``), those in ``required`` always;
    ``kind`` names its keys in messages (``key``, ``bench block``)."""
    fields: dict
    required: tuple = ()
    kind: str = "key"


@dataclass(frozen=True)
class ListOf:
    """A list whose every item has the schema ``item``."""
    item: object


@dataclass(frozen=True)
class MapOf:
    """A mapping with keys of any name whose every value has the schema ``value``."""
    value: object


#: a schema leaf: ``float`` a number (an int is accepted), ``int`` a whole number, ``str``,
#: ``bool``, ``dict``, ``list``, ``None`` (null), a tuple of these (any of them), ``object``
#: (anything)
_KIND = {float: "a number", int: "a whole number", str: "a string", bool: "true or false",
         dict: "a mapping", list: "a list", type(None): "null"}
# a number YAML 1.1 reads as a string: an exponent form without the mantissa's dot or the
# exponent's sign (``1.0e9``, ``5e-12``)
_EXP = re.compile(r"([-+]?)(\d*)(\.?)(\d*)[eE]([-+]?)(\d+)")


def _is(value, t) -> bool:
    if t is None:
        t = type(None)
    if t is object:
        return True
    if isinstance(value, bool) and t in (float, int):
        return False
    if t is float:
        return isinstance(value, (int, float))
    return isinstance(value, t)


def _expected(schema) -> str:
    if isinstance(schema, tuple):
        return " or ".join(_expected(t) for t in schema)
    if isinstance(schema, (Keys, MapOf)):
        return "a mapping"
    if isinstance(schema, ListOf):
        return "a list"
    return _KIND[type(None) if schema is None else schema]


def _got(value, quoted: bool = False) -> str:
    """How a wrong value reads in a message, with the hint that fixes it when it is a
    number written as a string (in quotes, or an exponent form YAML 1.1 does not read)."""
    if isinstance(value, str):
        hint, m = "", _EXP.fullmatch(value.strip())
        if quoted:
            try:
                float(value)
                hint = " (a number in quotes: write it without them)"
            except ValueError:
                pass
        elif m and (m.group(2) or m.group(4)):
            sign, a, _, b, esign, e = m.groups()
            fixed = f"{sign}{a or '0'}.{b or '0'}e{esign or '+'}{e}"
            hint = f" (YAML 1.1 reads {value} as a string: write {fixed})"
        return f"the string {value!r}{hint}"
    if value is None:
        return "null"
    return f"{type(value).__name__} {value!r}"


class YamlFile:
    """A YAML file read to be checked: ``data`` (what ``yaml.safe_load`` gives), its node
    tree (for line numbers) and ``name`` (relative to the repository when inside it).
    Every problem is raised as ``error`` (a ValueError subclass) in one line that names
    the key path, what was expected, the file and, where YAML knows it, the line."""

    def __init__(self, path: str | Path, error: type = ValueError, what: str = "file"):
        self.path, self.error = Path(path), error
        self.name = _display(self.path)
        if not self.path.is_file():
            raise error(f"{what} not found: {self.name}")
        try:
            text = self.path.read_text()
        except UnicodeDecodeError as e:
            raise error(f"{self.name} is not UTF-8 text (byte {e.start})") from None
        try:
            self.node = yaml.compose(text, Loader=yaml.SafeLoader)
            self.data = yaml.safe_load(text)
        except yaml.YAMLError as e:
            mark = getattr(e, "problem_mark", None) or getattr(e, "context_mark", None)
            at = f", line {mark.line + 1} column {mark.column + 1}" if mark else ""
            why = getattr(e, "problem", None) or str(e).splitlines()[0]
            raise error(f"not valid YAML: {why} (in {self.name}{at})") from None
        if self.data is None:
            raise error(f"{self.name} is empty")
        if not isinstance(self.data, dict):
            raise error(f"{self.name}: expected a mapping of keys at the top, got "
                        f"{_got(self.data)}")
        self._duplicates(self.node, ())

    # ---- where
    def _find(self, path: tuple) -> tuple:
        """(node, mark): the node at ``path`` (None if absent) and the mark of its key or
        item (of its nearest existing parent if absent)."""
        node, mark = self.node, None
        for k in path:
            if isinstance(node, yaml.MappingNode):
                hit = next(((kn, vn) for kn, vn in node.value if kn.value == str(k)), None)
                if hit is None:
                    return None, mark
                mark, node = hit[0].start_mark, hit[1]
            elif isinstance(node, yaml.SequenceNode) and isinstance(k, int) \
                    and 0 <= k < len(node.value):
                node = node.value[k]
                mark = node.start_mark
            else:
                return None, mark
        return node, mark

    def line(self, path: tuple) -> int | None:
        """Line (1-based) of the key or item at ``path`` (its nearest existing parent)."""
        mark = self._find(path)[1]
        return None if mark is None else mark.line + 1

    def _wrong(self, path: tuple, value, schema):
        node = self._find(path)[0]
        quoted = isinstance(node, yaml.ScalarNode) and node.style in ("'", '"')
        self.fail(path, f"expected {_expected(schema)}, got {_got(value, quoted)}")

    def where(self, path: tuple = ()) -> str:
        n = self.line(path) if path else None
        return f" (in {self.name}" + (f", line {n})" if n else ")")

    def key_path(self, path: tuple) -> str:
        """``benches.loop_gain.fstop``, ``rows[dc_gain].limit`` (a row by its id)."""
        out, node = "", self.data
        for k in path:
            if isinstance(k, int):
                item = node[k] if isinstance(node, list) and 0 <= k < len(node) else None
                label = item.get("id") if isinstance(item, dict) else None
                out += f"[{label if isinstance(label, str) else k}]"
                node = item
            else:
                out += ("." if out else "") + str(k)
                node = node.get(k) if isinstance(node, dict) else None
        return out

    def fail(self, path: tuple, what: str):
        """Raise ``error``: ``<key path>: <what> (in <file>, line <n>)``."""
        e = self.error(f"{self.key_path(path)}: {what}{self.where(path)}")
        e.located = True
        raise e

    @contextmanager
    def at(self, path: tuple):
        """Errors raised inside (without a place) get the file and the line of ``path``."""
        try:
            yield
        except self.error as e:
            if getattr(e, "located", False):
                raise
            new = self.error(f"{e}{self.where(path)}")
            new.located = True
            raise new from None

    # ---- what
    def check(self, schema, value=None, path: tuple = ()):
        """Hold ``value`` (default: the whole file) at ``path`` against ``schema``."""
        value = self.data if value is None and not path else value
        if isinstance(schema, tuple):            # any of these: the one of the value's kind
            for alt in schema:
                outer = dict if isinstance(alt, (Keys, MapOf)) else \
                    list if isinstance(alt, ListOf) else alt
                if _is(value, outer):
                    return self.check(alt, value, path)
            self._wrong(path, value, schema)
        if isinstance(schema, Keys):
            if not isinstance(value, dict):
                self.fail(path, f"expected a mapping, got {_got(value)}")
            for k, v in value.items():
                if k not in schema.fields:
                    known = [str(x) for x in schema.fields]
                    near = difflib.get_close_matches(str(k), known, n=1, cutoff=0.6)
                    self.fail(path + (k,), f"unknown {schema.kind} (known: " + ", ".join(known) + ")"
                              + (f"; did you mean {near[0]!r}?" if near else ""))
                self.check(schema.fields[k], v, path + (k,))
            missing = [k for k in schema.required if k not in value]
            if missing:
                self.fail(path, f"missing key {missing[0]!r}")
        elif isinstance(schema, MapOf):
            if not isinstance(value, dict):
                self.fail(path, f"expected a mapping, got {_got(value)}")
            for k, v in value.items():
                self.check(schema.value, v, path + (k,))
        elif isinstance(schema, ListOf):
            if not isinstance(value, list):
                self.fail(path, f"expected a list, got {_got(value)}")
            for i, v in enumerate(value):
                self.check(schema.item, v, path + (i,))
        elif not _is(value, schema):
            self._wrong(path, value, schema)

    def _duplicates(self, node, path: tuple):
        if isinstance(node, yaml.MappingNode):
            seen = set()
            for kn, vn in node.value:
                if kn.value in seen and kn.value != "<<":
                    e = self.error(f"{self.key_path(path + (kn.value,))}: key given twice "
                                   f"(in {self.name}, line {kn.start_mark.line + 1})")
                    e.located = True
                    raise e
                seen.add(kn.value)
                self._duplicates(vn, path + (kn.value,))
        elif isinstance(node, yaml.SequenceNode):
            for i, vn in enumerate(node.value):
                self._duplicates(vn, path + (i,))


def _display(path: Path) -> str:
    """A file as messages name it: relative to the repository when inside it."""
    try:
        return str(path.resolve().relative_to(SPECS.parent))
    except ValueError:
        return str(path)


#: the spec file's schema (``benches`` from :data:`BENCH_KEYS`, read at each load)
_PAIR = Keys({"res": str, "cap": str}, required=("res", "cap"))
_POINT = Keys({"mos": str, "vdd": float, "temp": float, "rc": str, "res": str, "cap": str},
              required=("mos", "vdd", "temp"))
CORNER_SET_KEYS = Keys({"mos": ListOf(str), "vdd": ListOf(float), "temp": ListOf(float),
                        "pairs": MapOf(_PAIR), "points": ListOf(_POINT)})
_ATTEMPT = Keys({"what": str, "figure": float}, required=("what", "figure"))
ROW_KEYS = Keys({"id": str, "text": str, "unit": str, "sense": str, "limit": (float, None),
                 "bench": str, "corners": str, "binding": bool, "views": ListOf(str),
                 "reference": Keys({"value": float, "source": str}, ("value", "source")),
                 "decision": Keys({"verdict": str, "reason": str}, ("verdict", "reason")),
                 "out_of_reach": Keys({"analysis": str, "attempts": ListOf(_ATTEMPT)},
                                      ("analysis", "attempts"))},
                required=("id", "text", "unit", "sense", "limit", "bench", "corners",
                          "binding"))
BLOCK_KEYS = Keys({"rows": ListOf(str), "views": ListOf(str)}, required=("rows", "views"))
ITEM_KEYS = Keys({"id": str, "kind": str, "what": str, "state": str, "reason": str,
                  "block": str, "view": str, "bench": str, "patch": str, "design": str},
                 required=("id", "kind", "what", "state"))


def spec_schema() -> Keys:
    """The whole spec file's schema; every bench block and key from :data:`BENCH_KEYS`."""
    benches = Keys({b: Keys(dict(keys), required=tuple(keys)) for b, keys in BENCH_KEYS.items()},
                   kind="bench block")
    return Keys({"released": ListOf(str), "milestones": ListOf(str), "frozen_at": (str, None),
                 "corner_sets": MapOf(CORNER_SET_KEYS), "blocks": MapOf(BLOCK_KEYS),
                 "default_block": str, "benches": benches, "rows": ListOf(ROW_KEYS),
                 "requirement": ListOf(ITEM_KEYS)},
                required=("corner_sets", "blocks", "benches", "rows", "requirement"))


def missing(x) -> bool:
    """True when a figure is missing: None or NaN."""
    return x is None or (isinstance(x, (float, int)) and math.isnan(float(x)))


def worst_of(items, sense: str, key=None):
    """The worst of ``items`` (any iterable; a dict gives its keys), judged on
    ``key(item)`` (the item itself without ``key``): with ``sense`` ``"min"`` the least
    figure is the worst (a floor, e.g. phase margin), with ``"max"`` the greatest (a
    ceiling, e.g. supply current). A missing figure (None or nan) is worse than any
    number, so it can never hide behind a finite one: the first missing item is returned,
    wherever it stands. Among equal figures the first is returned. Raises ValueError when
    there is no item or ``sense`` is neither."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense {sense!r} is neither 'min' nor 'max'")
    items = list(items)
    if not items:
        raise ValueError("no figure to take the worst of")
    fig = [x if key is None else key(x) for x in items]

    def rank(i):
        v = fig[i]
        if missing(v):
            return (0, 0.0)
        return (1, float(v) if sense == "min" else -float(v))
    return items[min(range(len(items)), key=rank)]


def worst_index(values, sense: str) -> int:
    """Index of the worst of ``values`` (:func:`worst_of`: a missing figure is the worst)."""
    values = list(values)
    return worst_of(range(len(values)), sense, key=values.__getitem__)


def worst_value(values, sense: str) -> float:
    """The worst of ``values`` as a float (:func:`worst_of`): nan when any is missing."""
    v = worst_of(values, sense)
    return math.nan if missing(v) else float(v)


def best_value(values, sense: str) -> float:
    """The best finite figure of ``values`` (the greatest for ``sense`` ``"min"``, the
    least for ``"max"``); a missing figure is never the best; nan when none is finite."""
    fin = [float(v) for v in values if not missing(v)]
    if not fin:
        return math.nan
    return max(fin) if sense == "min" else min(fin)


def span(values, sense: str | None) -> tuple[float, float]:
    """(lowest, highest) of ``values`` for a range that is printed: the end that is the
    worst by ``sense`` is nan when any figure is missing (:func:`worst_value`), the other
    end is the best finite figure; with ``sense`` None both ends are nan then."""
    values = list(values)
    if sense is None:
        return worst_value(values, "min"), worst_value(values, "max")
    if sense == "min":
        return worst_value(values, "min"), best_value(values, "min")
    return best_value(values, "max"), worst_value(values, "max")


@dataclass(frozen=True)
class Row:
    id: str
    text: str
    unit: str
    sense: str               # "min" | "max"
    limit: float | None      # the specification's; None: measured and printed only
    bench: str
    corners: str
    views: tuple
    binding: bool
    reference: float | None = None   # a reference document's figure, printed beside
    source: str | None = None        # where that figure stands (title, section)
    decision: dict | None = None     # {verdict: confirmed, reason: ...} (milestone r1)
    out_of_reach: dict | None = None  # {analysis: ..., attempts: [{what, figure}, ...]}

    def passes(self, value: float) -> bool:
        """True when ``value`` (row units) is inside the limit; a missing figure (None,
        NaN) never is, unless the row has no limit."""
        if self.limit is None:
            return True
        if missing(value):
            return False
        return value >= self.limit if self.sense == "min" else value <= self.limit

    def margin(self, value: float) -> float | None:
        """Distance inside the limit (positive = inside), in row units; NaN for a missing
        figure against a limit."""
        if self.limit is None:
            return None
        if missing(value):
            return math.nan
        return value - self.limit if self.sense == "min" else self.limit - value

    def worst(self, values):
        """Index of the worst of ``values`` for this row's sense (:func:`worst_index`: a
        missing figure is the worst)."""
        return worst_index(values, self.sense)

    def reachable_out(self) -> bool:
        """True when analysis and at least three recorded attempts show the limit out of
        reach (the only row that may stand at a release, with its best figure)."""
        o = self.out_of_reach or {}
        return bool(str(o.get("analysis", "")).strip()) and len(o.get("attempts", [])) >= 3


#: the views a row can be held in: the schematic netlist, the LVS-extracted devices, the
#: parasitic netlist, and the layout itself (area)
VIEWS = ("schematic", "lvs", "extracted", "layout")


@dataclass(frozen=True)
class Block:
    """A cell the sign-off knows: the rows it is held to and the views it has so far
    (a row's other views stand as not yet built)."""
    name: str
    rows: tuple
    views: tuple


#: what an item of the requirement can be, and its states
ITEM_KINDS = ("cell", "view", "bench", "row", "fault", "check")
ITEM_STATES = ("built", "not built")


@dataclass(frozen=True)
class Item:
    """One thing the requirement names (a cell, a view of a block, a bench, a row, a
    planted fault, a check), with its state; ``reason`` says why it is not built yet.
    ``block``/``view``, ``bench``, ``patch`` and ``design`` name what makes it built, so a
    test can hold the state against the repository."""
    id: str
    kind: str
    what: str
    state: str
    reason: str = ""
    block: str | None = None
    view: str | None = None
    bench: str | None = None
    patch: str | None = None
    design: str | None = None

    @property
    def built(self) -> bool:
        return self.state == "built"


@dataclass
class Spec:
    rows: dict
    corner_sets: dict
    benches: dict
    released: list
    path: Path
    frozen_at: str | None = None     # the milestone at which the table was confirmed and fixed
    blocks: dict = field(default_factory=dict)      # name -> Block
    default_block: str | None = None
    milestones: list = field(default_factory=list)  # records cut before the first release
    items: list = field(default_factory=list)       # the requirement's items (Item)

    def block(self, name: str) -> Block:
        """The block called ``name``; SpecError naming the known ones otherwise."""
        if name not in self.blocks:
            raise SpecError(f"no block {name!r} in {self.path.name} (blocks: "
                            f"{', '.join(self.blocks)})")
        return self.blocks[name]

    def bench(self, name: str) -> dict:
        """The settings of ``benches.<name>``; SpecError when the spec has no such block
        (its keys and their types were checked when the file was loaded, BENCH_KEYS)."""
        if name not in self.benches:
            raise SpecError(f"the spec has no benches.{name} block")
        return self.benches[name]

    def points(self, corner_set: str) -> list[dict]:
        """The PVT points of a corner set: dicts with mos, vdd (V), temp (C)[, rc], and
        res, cap (the RES and CAP corners paired with the MOS corner) where the set pairs
        them -- the one place that pairing is kept."""
        if corner_set == "none":
            return [{}]
        cs = self.corner_sets[corner_set]
        if "points" in cs:
            return [dict(p) for p in cs["points"]]
        pairs = cs.get("pairs") or {}
        return [dict({"mos": m, "vdd": float(v), "temp": float(t)}, **pairs.get(m, {}))
                for m, v, t in product(cs["mos"], cs["vdd"], cs["temp"])]

    def view_points(self, row: Row, view: str) -> list[dict]:
        """Points a row must be measured at in one view: the layout views (``lvs``, the
        LVS-extracted devices; ``extracted``, with parasitics) use ``postlayout``; the
        ``layout`` view (area) has one point and no corner."""
        if view in ("lvs", "extracted"):
            return self.points("postlayout")
        if view == "layout":
            return [{}]
        return self.points(row.corners)

    def short(self) -> "Spec":
        """The specification the short form of the sign-off (CI's) is judged on: a copy
        whose rows held at the full corner set (:data:`FULL_SET`) are held at
        :data:`SHORT_SET` instead (the nominal point and each such binding row's worst
        point of the last full sign-off), and rows held at a part of it at the short
        form's points in that part; every other row, corner set, limit and bench setting
        as they are. SpecError when the file has no such set."""
        if SHORT_SET not in self.corner_sets:
            raise SpecError(f"the spec has no corner set {SHORT_SET} (the short form's points)")
        sets, rows = dict(self.corner_sets), {}
        for k, r in self.rows.items():
            if r.corners == FULL_SET:
                r = replace(r, corners=SHORT_SET)
            elif r.corners in self._subsets_of_full():
                # a part of the full set (e.g. its 3.0 V points): the short form's points in it
                name = f"{SHORT_SET}:{r.corners}"
                keep = {_key(p) for p in self.points(r.corners)}
                sets[name] = {"points": [p for p in self.points(SHORT_SET) if _key(p) in keep]}
                r = replace(r, corners=name)
            rows[k] = r
        return replace(self, rows=rows, corner_sets=sets)

    def _subsets_of_full(self) -> list[str]:
        """The grid corner sets (other than the full one) whose every point is a point of
        the full set, with the same RES/CAP corners."""
        if FULL_SET not in self.corner_sets:
            return []
        full = {(_key(p), p.get("res"), p.get("cap")) for p in self.points(FULL_SET)}
        return [n for n, cs in self.corner_sets.items()
                if n != FULL_SET and "points" not in cs and all(
                    (_key(p), p.get("res"), p.get("cap")) in full for p in self.points(n))]


#: the corner set of the full sign-off's PVT points, and the one the short form holds its
#: rows at instead (:meth:`Spec.short`)
FULL_SET, SHORT_SET = "pvt30", "ci"


def load_spec(path: str | Path = DEFAULT_SPEC) -> Spec:
    """Read and validate a spec file. Raises SpecError with one clear message naming the
    key path, what was expected, the file and its line: a malformed or empty file, an
    unknown key or bench block (:data:`BENCH_KEYS`), a value of the wrong type, or a row,
    corner set or block that breaks the rules below."""
    path = Path(path)
    doc = YamlFile(path, SpecError, "spec file")
    doc.check(spec_schema())
    raw = doc.data
    for name, cs in raw["corner_sets"].items():
        with doc.at(("corner_sets", name)):
            if "points" not in cs and not all(k in cs for k in ("mos", "vdd", "temp")):
                raise SpecError(f"corner set {name}: give either points or mos, vdd and temp")
            pairs = cs.get("pairs")
            if pairs is None:
                continue
            if set(pairs) != set(cs.get("mos", [])):
                raise SpecError(f"corner set {name}: pairs must give each of its MOS corners "
                                f"{cs.get('mos')} exactly a res and a cap corner")
    rows = {}
    for i, r in enumerate(raw["rows"]):
        with doc.at(("rows", i)):
            rows[r["id"]] = _row(r, raw, rows)
    blocks = {}
    for name, b in raw["blocks"].items():
        with doc.at(("blocks", name)):
            unknown = [x for x in b["rows"] if x not in rows]
            if unknown:
                raise SpecError(f"block {name}: no rows {unknown}")
            bad = [v for v in b["views"] if v not in VIEWS]
            if bad:
                raise SpecError(f"block {name}: unknown views {bad} (known: {', '.join(VIEWS)})")
            blocks[name] = Block(name=name, rows=tuple(b["rows"]), views=tuple(b["views"]))
    default = raw.get("default_block")
    if default is not None and default not in blocks:
        doc.fail(("default_block",), f"{default!r} is not a block ({', '.join(blocks)})")
    items, seen = [], set()
    for i, it in enumerate(raw["requirement"]):
        with doc.at(("requirement", i)):
            items.append(_item(it, seen, rows, blocks))
    return Spec(rows=rows, corner_sets=raw["corner_sets"], benches=raw["benches"],
                released=list(raw.get("released") or []), path=path,
                frozen_at=raw.get("frozen_at"), blocks=blocks, default_block=default,
                milestones=list(raw.get("milestones") or []), items=items)


def _item(it: dict, seen: set, rows: dict, blocks: dict) -> Item:
    """One item of the requirement; SpecError naming it otherwise."""
    iid = it["id"]
    if iid in seen:
        raise SpecError(f"requirement item {iid}: defined twice")
    seen.add(iid)
    if it["kind"] not in ITEM_KINDS:
        raise SpecError(f"requirement item {iid}: kind {it['kind']!r} (known: "
                        f"{', '.join(ITEM_KINDS)})")
    if it["state"] not in ITEM_STATES:
        raise SpecError(f"requirement item {iid}: state {it['state']!r} (known: "
                        f"{', '.join(ITEM_STATES)})")
    if it["state"] != "built" and not str(it.get("reason", "")).strip():
        raise SpecError(f"requirement item {iid}: an item not built says why (reason)")
    if it["kind"] == "row" and iid not in rows:
        raise SpecError(f"requirement item {iid}: no row {iid}")
    if it.get("block") is not None and it["block"] not in blocks:
        raise SpecError(f"requirement item {iid}: no block {it['block']!r}")
    if it.get("view") is not None and it["view"] not in VIEWS:
        raise SpecError(f"requirement item {iid}: unknown view {it['view']!r}")
    return Item(id=iid, kind=it["kind"], what=it["what"], state=it["state"],
                reason=str(it.get("reason", "")).strip(), block=it.get("block"),
                view=it.get("view"), bench=it.get("bench"), patch=it.get("patch"),
                design=it.get("design"))


def _row(r: dict, raw: dict, rows: dict) -> Row:
    """One row of the spec, its types already checked; SpecError naming it otherwise."""
    rid = r["id"]
    if r["sense"] not in ("min", "max"):
        raise SpecError(f"row {rid}: sense must be min or max, not {r['sense']!r}")
    if rid in rows:
        raise SpecError(f"row {rid}: defined twice")
    limit = r["limit"]
    if r["binding"] and limit is None:
        raise SpecError(f"row {rid}: a binding row needs a limit")
    dec = r.get("decision")
    if dec is not None:
        if dec["verdict"] != "confirmed" or not str(dec["reason"]).strip():
            raise SpecError(f"row {rid}: a decision is {{verdict: confirmed, reason: ...}} "
                            f"(a limit never changes)")
    elif raw.get("frozen_at") and r["binding"]:
        raise SpecError(f"row {rid}: the table was fixed at {raw['frozen_at']}, and this "
                        f"binding row has no decision")
    if r["corners"] != "none" and r["corners"] not in raw["corner_sets"]:
        raise SpecError(f"row {rid}: unknown corner set {r['corners']!r}")
    views = r.get("views", ["schematic"])
    bad = [v for v in views if v not in VIEWS]
    if bad or not views:
        raise SpecError(f"row {rid}: views {views} (known: {', '.join(VIEWS)})")
    ref = r.get("reference") or {}
    oor = r.get("out_of_reach")
    if oor is not None and len(oor["attempts"]) < 3:
        raise SpecError(f"row {rid}: out_of_reach needs its analysis and three recorded "
                        f"attempts, not {len(oor['attempts'])}")
    return Row(id=rid, text=r["text"], unit=r["unit"], sense=r["sense"],
               limit=None if limit is None else float(limit),
               bench=r["bench"], corners=r["corners"], views=tuple(views),
               binding=r["binding"],
               reference=None if not ref else float(ref["value"]), source=ref.get("source"),
               decision=dec, out_of_reach=oor)


@dataclass
class Measurement:
    """One measured figure: ``value`` in the row's unit, at ``point`` (mos, vdd, temp[, rc])."""
    row: str
    value: float
    point: dict
    view: str = "schematic"


@dataclass
class Verdict:
    row: Row
    status: str                          # met | fail | unmet | stretch
    worst: float | None = None
    worst_at: str = ""
    margin: float | None = None
    n: int = 0
    missing: list = field(default_factory=list)
    failing: list = field(default_factory=list)
    pending: tuple = ()                  # the row's views the block has not built yet


def _key(p: dict) -> tuple:
    return (p.get("mos"), None if p.get("vdd") is None else round(float(p["vdd"]), 4),
            None if p.get("temp") is None else round(float(p["temp"]), 2))


def point_label(p: dict, view: str = "") -> str:
    """Short name of a PVT point, e.g. ``ss 3.0V -40C (extracted)``."""
    if not p:
        return view
    s = f"{p.get('mos')} {float(p['vdd']):.1f}V {float(p['temp']):g}C"
    return s + (f" ({view})" if view and view != "schematic" else "")


def check(spec: Spec, measurements: list[Measurement], block: Block | None = None
          ) -> list[Verdict]:
    """Hold every row against its measurements; one Verdict per spec row, in file order
    (with ``block``: one per row of the block, each held in the views the block has; its
    other views stand in ``pending``)."""
    by_row: dict = {}
    for m in measurements:
        if m.row not in spec.rows:
            raise SpecError(f"measurement for unknown row {m.row!r}")
        by_row.setdefault(m.row, []).append(m)
    out = []
    ids = list(block.rows) if block is not None else list(spec.rows)
    for rid in ids:
        row = spec.rows[rid]
        views = [x for x in row.views if block is None or x in block.views]
        ms = [m for m in by_row.get(rid, []) if m.view in views]
        v = Verdict(row=row, status="unmet", n=len(ms),
                    pending=tuple(x for x in row.views if x not in views))
        if ms:
            vals = [m.value for m in ms]
            i = row.worst(vals)
            v.worst, v.worst_at = vals[i], point_label(ms[i].point, ms[i].view)
            v.margin = row.margin(vals[i])
            v.failing = [point_label(m.point, m.view) for m in ms if not row.passes(m.value)]
        have = {(m.view, _key(m.point)) for m in ms}
        for view in views:
            for p in spec.view_points(row, view):
                if (view, _key(p)) not in have:
                    v.missing.append(point_label(p, view))
        if not views:
            v.missing = []
            v.status = "pending"
        elif not row.binding:
            v.status = "stretch"
        elif v.failing:
            v.status = "fail"
        elif ms and not v.missing:
            v.status = "met"
        out.append(v)
    return out


def unmet(verdicts: list[Verdict]) -> list[Verdict]:
    """Binding rows not met in the views their block has (not measured everywhere, or
    failing): what fails a sign-off run. A row whose every view is still to be built is
    not in it (``pending``); the complete list (:func:`unmet_lines`) names those too."""
    return [v for v in verdicts if v.row.binding and v.status not in ("met", "pending")]


def _fmt(x, unit=""):
    if x is None:
        return "-"
    if isinstance(x, float) and math.isnan(x):
        return "nan"
    return f"{x:.4g}" + (f" {unit}" if unit else "")


def limit_text(r: Row) -> str:
    """``>= 80 dB``, ``<= 15 %`` or ``-`` (no limit)."""
    return "-" if r.limit is None else f"{'>=' if r.sense == 'min' else '<='} {r.limit:g} {r.unit}"


def format_table(verdicts: list[Verdict]) -> str:
    """The spec table as text: worst figure and where, the limit, a reference document's
    figure, the margin, the status."""
    hdr = (f"{'row':16} {'kind':8} {'worst':>12} {'at':28} {'limit':>14} {'reference':>10} "
           f"{'margin':>10}  status")
    lines = [hdr, "-" * len(hdr)]
    for v in verdicts:
        r = v.row
        ref = "-" if r.reference is None else f"{r.reference:g}"
        status = v.status
        if v.status == "unmet":
            status = "UNMET (not measured)" if not v.n else f"UNMET ({len(v.missing)} points missing)"
        elif v.status == "stretch":
            status = ("stretch, not measured" if not v.n else
                      "stretch, no limit" if r.limit is None else
                      "stretch, met" if not v.failing and not v.missing else
                      "stretch, MISSES" if v.failing else
                      f"stretch, {len(v.missing)} points missing")
        elif v.status == "pending":
            status = "view not built"
        if v.pending and v.status != "pending":
            status += f"; {'/'.join(v.pending)} not built"
        lines.append(f"{r.id:16} {'binding' if r.binding else 'stretch':8} {_fmt(v.worst):>12} "
                     f"{v.worst_at[:28]:28} {limit_text(r):>14} {ref:>10} {_fmt(v.margin):>10}  "
                     f"{status}")
    refs = sorted({v.row.source for v in verdicts if v.row.source})
    lines += [f"reference: {s}" for s in refs]
    return "\n".join(lines)


@dataclass(frozen=True)
class UnmetLine:
    """One line of the UNMET list. ``kind``: ``not built`` (an item), ``no figure`` (a
    row of a block with no measured figure), ``misses`` (a row whose figure misses its
    limit), ``missing`` (a row measured at fewer points than its corner set names).
    ``fails_ci``: a built binding row that misses, or has points missing in a view its
    block has: CI fails on it. ``out_of_reach``: the row's limit is shown out of reach by
    analysis and three recorded attempts."""
    kind: str
    name: str
    text: str
    binding: bool = False
    fails_ci: bool = False
    out_of_reach: bool = False

    def __str__(self) -> str:
        tag = {"not built": "NOT BUILT", "no figure": "NO FIGURE", "misses": "MISSES",
               "missing": "MISSING"}[self.kind]
        return f"{tag} {self.name}: {self.text}"


def unmet_lines(spec: Spec, judged: dict) -> list[UnmetLine]:
    """The one UNMET list: every item of the requirement not built (with its reason); then,
    per block (``judged``: {block name: (verdicts, why[, source])}, verdicts None when the
    block has no usable run, ``why`` saying so), every row of the block in the views it has that has
    no figure, misses its limit (binding or stretch, with its worst figure and point) or
    lacks points. Rows with no limit (measured and printed only) are listed only when they
    have no figure. Empty only when all is built and met."""
    out = [UnmetLine("not built", it.id, f"{it.what} ({it.kind}): {it.reason}")
           for it in spec.items if not it.built]
    for name, (vs, why, *_) in judged.items():
        block = spec.blocks[name]
        if vs is None:
            for rid in block.rows:
                r = spec.rows[rid]
                views = [x for x in r.views if x in block.views]
                if views:
                    out.append(UnmetLine("no figure", f"{rid} ({name})",
                                         f"{r.text}, {limit_text(r)}: {why}", r.binding,
                                         False, r.reachable_out()))
            continue
        for v in vs:
            r = v.row
            if v.status == "pending":
                continue
            kind = "binding" if r.binding else "stretch"
            if not v.n:
                out.append(UnmetLine("no figure", f"{r.id} ({name})",
                                     f"{kind}, {r.text}, {limit_text(r)}: not measured"
                                     + (f" in {', '.join(x for x in r.views if x in block.views)}"),
                                     r.binding, r.binding, r.reachable_out()))
            elif v.failing:
                out.append(UnmetLine("misses", f"{r.id} ({name})",
                                     f"{kind}, worst {_fmt(v.worst, r.unit)} at {v.worst_at} "
                                     f"against {limit_text(r)} (misses at {len(v.failing)} of "
                                     f"{v.n} points: {', '.join(v.failing[:3])})",
                                     r.binding, r.binding, r.reachable_out()))
            elif v.missing and r.limit is not None:
                out.append(UnmetLine("missing", f"{r.id} ({name})",
                                     f"{kind}, measured at {v.n} points, {len(v.missing)} "
                                     f"missing ({', '.join(v.missing[:3])})",
                                     r.binding, r.binding, r.reachable_out()))
    return out


def format_unmet(lines: list[UnmetLine]) -> str:
    """The UNMET list as CI prints it: a count, then one line each (the items not built
    first, then the rows)."""
    ci = sum(1 for x in lines if x.fails_ci)
    head = (f"UNMET: {len(lines)} (not built {sum(1 for x in lines if x.kind == 'not built')}, "
            f"rows {sum(1 for x in lines if x.kind != 'not built')}; built binding rows that "
            f"miss, which fail CI: {ci})")
    return "\n".join([head] + [f"  {x}" for x in lines])


@dataclass
class YieldVerdict:
    row: str
    passed: int
    n: int
    yield_: float
    limit: float
    ok: bool


def check_yield(spec: Spec, row_id: str, values) -> YieldVerdict:
    """Monte Carlo yield of one row: fraction of runs inside the row's limit, against
    ``benches.mc.yield_min``. ``values`` in the row's unit."""
    row = spec.rows[row_id]
    vals = list(values)
    if not vals:
        raise SpecError(f"yield of {row_id}: no Monte Carlo values")
    passed = sum(1 for x in vals if row.passes(float(x)))
    y = passed / len(vals)
    lim = float(spec.benches["mc"]["yield_min"])
    return YieldVerdict(row_id, passed, len(vals), y, lim, y >= lim)


def format_decisions(spec: Spec) -> str:
    """One line per binding row: the milestone-r1 decision on its limit (confirmed from
    the hand analysis), and the reason."""
    head = f"Spec table decisions ({'fixed at ' + spec.frozen_at if spec.frozen_at else 'not yet fixed'})"
    lines = [head]
    for r in spec.rows.values():
        if not r.binding:
            continue
        d = r.decision or {}
        lines.append(f"DECISION {r.id}: {d.get('verdict', 'none')} at {limit_text(r)}: "
                     f"{d.get('reason', 'no decision recorded')}")
    return "\n".join(lines)
