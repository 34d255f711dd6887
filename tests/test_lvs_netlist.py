"""LVS alone catches two damages of a copy of each laid-out cell's schematic netlist (the
``.cdl`` the layout generator writes), through :func:`lithe_tiler.flow.lvs_gate`, the
function the sign-off calls; DRC (:func:`lithe_tiler.flow.drc_gate`) passes the same layout.

Sizes: the kit's deck sets no MOS tolerance, so KLayout's default holds. Measured by
bisection on copies of the ``.cdl`` (one leaf changed, the rest as written):

- W: the deck merges parallel leaves (same four nets) and compares the merged W within
  :data:`W_REL_TOL` (relative). One leaf of N equal leaves moves the merged W by 1/N of its
  own relative change: M1 (12 leaves) passed +1.2001e-5 of one leaf's W and failed
  +1.2011e-5 (either sign); M5 (2 leaves) 1.9994e-6 / 2.0014e-6; M6 (10) 0.9997e-5 /
  1.0007e-5; M3 (12, PMOS) 1.1993e-5 / 1.2005e-5: 1.000e-6 of the merged W in every case.
- L: a leaf whose L differs from its parallel leaves by more than :data:`L_ABS_TOL_UM`
  (absolute, um) is not merged and the device counts differ: L = 1 um passed +1.0000e-6 um
  and failed +1.0011e-6 um (and -1.0000e-6 um), L = 4 um 0.9989e-6 / 1.0000e-6 um, L = 8 um
  0.9994e-6 / 1.0006e-6 um, whatever N (2, 10, 12). The same change on every leaf of a
  device is the compare's, 1e-6 relative (M1 and M6 alike).

Each size fault sits at twice the tolerance (must fail) or at half of it (must pass), on an
NMOS and on a PMOS leaf, for W and for L, larger on one and smaller on the other; the test
reads the planted number back from the patched copy.

Ports: the deck matches a top cell's pins by name, so two ports swapped in the top
``.subckt`` line pass the deck (asserted here); the gate holds every ``.subckt`` of the
design's hierarchy against that design's ``pins``. The parent cell
``tests/cases/stage_wrap.yaml`` (one instance of the input stage) is drawn by the generator,
the stage placed as a Magic sub-cell and drawn once. Two ports swapped in the stage's ``.subckt`` line of the parent's netlist fail the
gate's port check and the kit's deck as well (its strict port mode: the parent's pins are
matched to nets of other names); two swapped in the parent's own line fail the port check
only."""
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import cleanruns
import faultlib
from lithe_tiler import flow
from lithe_tiler.design import load_design
from lithe_tiler.kinds.base import kind as kind_of
from lithe_tiler.layout.cells import generate_layout
from lithe_tiler.signoff.lvs import (MATCH, MISMATCH, logical_lines, port_order_problems,
                                     subckt_ports)

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tests" / "lvs_netlist"
CASES = ROOT / "tests" / "cases"
#: the laid-out cells (design file by name or path)
LAID_OUT = {"input_stage": "input_stage", "tiler_stress": CASES / "tiler_stress.yaml",
            "latchup_wide": CASES / "latchup_wide.yaml",
            "fda_rc_pair": CASES / "fda_rc_pair.yaml", "fda_cc_pair": CASES / "fda_cc_pair.yaml"}
#: the deck's resistor compare: a device's series segments joined, their summed L within
#: this fraction (measured: one of 2 segments' L +2e-6 passed, +3e-6 failed); W exact
R_L_REL_TOL = 1e-6
#: the size faults each laid-out cell carries, by the kinds it holds: MOS W and L past and
#: inside; rppd L past and inside, W past (compared exactly: a W 1e-7 off fails, so the
#: clean netlist is its inside case); cap_cmim W past (area and perimeter compared exactly:
#: a plate's W 1e-9 off fails)
SIZE_FAULTS = {"mos": ("w_past", "w_inside", "l_past", "l_inside"),
               "res": ("l_past", "l_inside", "w_past"), "cap": ("w_past",)}
#: the cell with a sub-cell, and the laid-out cell its layout is made of
PARENT = CASES / "stage_wrap.yaml"
FAULTS = faultlib.all_faults(kind="cdl")
WORKERS = max(1, min(2, os.cpu_count() or 1))
#: KLayout's default MOS compare as the kit's deck runs it: merged W within this fraction
W_REL_TOL = 1e-6
#: ... and one leaf's L within this many um of its parallel leaves' (else it is not merged)
L_ABS_TOL_UM = 1e-6
MOS = re.compile(r"^M\S+$", re.I)
ELEMENT = {"M": 4, "R": 3, "C": 2}


@pytest.fixture(scope="module")
def clean(kit, spec):
    """{cell: (Design, gds, cdl)}: each laid-out cell generated in
    ``build/tests/lvs_netlist/clean/<cell>``, the parent cell with its sub-cell too."""
    out = {}
    for src in list(LAID_OUT.values()) + [PARENT]:
        d = load_design(kit, src)
        v = generate_layout(kit, d, OUT / "clean" / d.cell,
                            float(spec.bench("layout")["lu_margin"]))
        out[d.cell] = (d, v.gds_path, v.cdl_path)
    return out


@pytest.fixture(scope="module")
def drc(kit, clean, signoff_run):
    """{cell: Gate}: the kit's DRC on each clean layout, one run at a time (the damages
    touch the netlist only: each cell's layout is the same for all of them); the input
    stage's is its sign-off's gate on the very same GDS, another cell's the one a module
    before ran on it when there is one (:mod:`cleanruns`)."""
    out = {}
    for c, (_, gds, _) in clean.items():
        if c == signoff_run.cell:
            out[c] = cleanruns.signed_drc(signoff_run, gds).gate
            continue
        have = cleanruns.known("drc", gds)
        out[c] = have[1] if have is not None else \
            cleanruns.keep("drc", (gds, flow.drc_gate(kit, gds, OUT / "clean" / c / "drc"), None),
                           gds)[1]
    return out


def _copy(fault, clean) -> Path:
    """The fault planted in a copy of its cell's clean ``.cdl``, in its own folder."""
    folder = OUT / fault.name
    if folder.exists():
        shutil.rmtree(folder)
    _, _, cdl = clean[fault.what]
    faultlib.copy_into(cdl, folder)
    (changed,) = faultlib.plant(fault, folder)
    assert changed.name == cdl.name, changed
    return changed


@pytest.fixture(scope="module")
def runs(kit, clean, signoff_run):
    """{cell or fault name: (cdl, Gate, LvsResult) or the exception}: the gate on each clean
    netlist and on each planted copy, two at a time; on the input stage's clean netlist the
    sign-off's gate and run, and on another cell's the run a module before made when there
    is one (:mod:`cleanruns`)."""
    out, jobs = {}, {}
    for c, (d, gds, cdl) in clean.items():
        if c == signoff_run.cell:                # the sign-off's, of the same files
            out[c] = (cdl, *cleanruns.signed_lvs(signoff_run, gds, cdl))
        elif (have := cleanruns.known("lvs", gds, cdl)) is not None:
            out[c] = (cdl, *have[1:])
        else:
            jobs[c] = (d, gds, cdl, OUT / "clean" / c / "lvs")
    for f in FAULTS:
        d, gds, _ = clean[f.what]
        try:
            jobs[f.name] = (d, gds, _copy(f, clean), OUT / f.name / "lvs")
        except AssertionError as e:              # a patch that no longer applies
            out[f.name] = e
    with ThreadPoolExecutor(WORKERS) as ex:
        futs = {k: ex.submit(flow.lvs_gate, kit, gds, cdl, run_dir, d)
                for k, (d, gds, cdl, run_dir) in jobs.items()}
        for k, fut in futs.items():
            try:
                g, r = fut.result()
                out[k] = (jobs[k][2], g, r)
                if k in clean:
                    cleanruns.keep("lvs", (jobs[k][1], g, r), jobs[k][1], jobs[k][2])
            except Exception as e:               # raised again by the test that reads it
                out[k] = e
        return out


def _run(runs, key):
    r = runs[key]
    if isinstance(r, Exception):
        raise r
    return r


def _mos(text: str) -> dict:
    """{leaf: (d, g, s, b, model, w um, l um)} of the MOS element lines of a netlist."""
    return {k: v[1:] for k, v in _elements(text).items() if v[0] == "M"}


def _elements(text: str) -> dict:
    """{leaf: (letter, *nodes, model, w um, l um)} of the M, R and C element lines."""
    out = {}
    um = lambda v: float(v[:-1]) if v.endswith("u") else float(v) * 1e6  # noqa: E731
    for ln in logical_lines(text):
        f = ln.split()
        k = ELEMENT.get(f[0][0].upper())
        if k:
            p = dict(x.lower().split("=", 1) for x in f[k + 2:] if "=" in x)
            out[f[0]] = (f[0][0].upper(), *f[1:k + 2], um(p["w"]), um(p["l"]))
    return out


def size_change(clean_text: str, damaged_text: str) -> tuple:
    """(param, leaf, N, ratio) of a damage to one leaf's size: ``ratio`` is the change over
    the deck's tolerance -- for a MOS W the change of the merged W of the leaf's N parallel
    leaves (same nets and model, in the clean netlist) over :data:`W_REL_TOL`, for a MOS L
    the change in um over :data:`L_ABS_TOL_UM`; for an rppd segment's L the change of its
    device's summed L (N series segments) over :data:`R_L_REL_TOL`; None where the deck
    compares exactly (rppd W, cap_cmim W and L); signed."""
    a, b = _elements(clean_text), _elements(damaged_text)
    assert a.keys() == b.keys()
    (leaf,) = [k for k in a if a[k] != b[k]]
    assert a[leaf][:-2] == b[leaf][:-2], "only the size changes"
    dw, dl = b[leaf][-2] - a[leaf][-2], b[leaf][-1] - a[leaf][-1]
    assert (dw == 0) != (dl == 0), "one of W and L changes"
    letter = a[leaf][0]
    if letter == "M":
        group = [k for k in a if a[k][:-2] == a[leaf][:-2] and a[k][-1] == a[leaf][-1]]
        if dw:
            return "w", leaf, len(group), dw / sum(a[k][-2] for k in group) / W_REL_TOL
        return "l", leaf, len(group), dl / L_ABS_TOL_UM
    device = leaf.rsplit("_", 1)[0]
    group = [k for k in a if k.rsplit("_", 1)[0] == device]
    if letter == "R" and dl:
        return "l", leaf, len(group), dl / sum(a[k][-1] for k in group) / R_L_REL_TOL
    return ("w" if dw else "l"), leaf, len(group), None


def _port_damage(clean_text: str, damaged_text: str):
    """(cell, ports as damaged) when the damage is to a ``.subckt`` line, else None."""
    a, b = subckt_ports(clean_text), subckt_ports(damaged_text)
    diff = [(y[0], y[1]) for x, y in zip(a, b) if x != y]
    return diff[0] if diff else None


# ------------------------------------------------------------------ the port-order reading
def test_ports_are_read_from_logical_lines():
    text = ("* a title\n.SUBCKT amp vdd vss\n* a comment inside the line\n+ inp inn params: g=1\n"
            "M1 a b c d sg13_hv_nmos w=1u l=1u\n.ends amp\n.subckt other x y\n.ends\n")
    assert subckt_ports(text) == [("amp", ["vdd", "vss", "inp", "inn"]), ("other", ["x", "y"])]
    assert subckt_ports(".subckt k a b w=2\n.ends\n") == [("k", ["a", "b"])]
    with pytest.raises(ValueError, match="continuation"):
        subckt_ports("+ a b\n")


def test_port_order_is_held_for_the_cell_and_each_sub_cell(kit):
    p = load_design(kit, PARENT)
    (inst,) = p.instances.values()
    sub = inst.design
    good = (f".subckt {sub.cell} {' '.join(sub.pins)}\n.ends\n"
            f".subckt {p.cell} {' '.join(p.pins[:4])}\n+ {' '.join(p.pins[4:])}\n.ends\n"
            f".subckt unrelated b a\n.ends\n")
    assert port_order_problems(good, p) == []
    assert port_order_problems(good.upper().replace(".SUBCKT", ".subckt"), p) == []
    sw = list(sub.pins)
    sw[2], sw[3] = sw[3], sw[2]
    bad = good.replace(" ".join(sub.pins), " ".join(sw), 1)
    (msg,) = port_order_problems(bad, p)
    assert msg == (f".subckt {sub.cell} ports ({' '.join(sw)}) are not the pins of "
                   f"{sub.source} ({' '.join(sub.pins)})")
    assert port_order_problems(bad, sub) == [msg]          # the stage alone, as top cell
    assert port_order_problems(good.replace(f".subckt {sub.cell}", ".subckt gone"), p) == \
        [f"no .subckt {sub.cell}"]
    assert port_order_problems(good + good.split(".ends\n")[0] + "\n.ends\n", p) == \
        [f".subckt {sub.cell} defined 2 times"]
    short = good.replace(f" {sub.pins[-1]}\n", "\n", 1)
    assert port_order_problems(short, p)[0].startswith(f".subckt {sub.cell} ports (")


# ------------------------------------------------------------------ on the kit's deck
def test_every_cell_has_its_netlist_faults(kit):
    """Per laid-out cell: one leaf's size just past the tolerance and just inside, by the
    kinds it holds (:data:`SIZE_FAULTS`), and two ports swapped; the input stage on an NMOS
    and a PMOS leaf each; the parent: a sub-cell's ports swapped, and its own."""
    have = {(f.what, f.expect_fail) for f in FAULTS}
    exact = {"fda_cc_pair"}          # compared exactly: its clean netlist is the inside case
    assert {(c, e) for c in list(LAID_OUT) + ["stage_wrap"] for e in (True, False)
            if e or c not in exact | {"stage_wrap"}} <= have
    names = {f.name for f in FAULTS}
    for c, src in LAID_OUT.items():
        kinds = {("mos" if d.kind in ("nmos", "pmos") else d.kind)
                 for d in load_design(kit, src).devices.values()}
        for kind in kinds:
            for case in SIZE_FAULTS[kind]:
                what, where = case.split("_")
                for k in (("nmos", "pmos") if c == "input_stage" else ("",)):
                    stem = f"lvs_cdl_{c}_{what}" + (f"_{k}" if k else "")
                    assert f"{stem}_{where}" in names, (stem, where)
        assert f"lvs_cdl_{c}_ports_swapped" in names
    assert {"lvs_cdl_stage_wrap_sub_ports_swapped", "lvs_cdl_stage_wrap_ports_swapped"} <= names


@pytest.mark.parametrize("cell", list(LAID_OUT) + ["stage_wrap"])
def test_clean_netlist_passes_the_gate(runs, clean, cell):
    cdl, g, r = _run(runs, cell)
    d = clean[cell][0]
    print(f"\n{cell}: {g.detail} ({r.seconds:.0f} s)")
    assert g.ok is True and r.match and g.data["ports"] == []
    assert g.detail.startswith(f"port order of {', '.join([cell] + [s.cell for s in d.subcells()])}")
    assert g.detail.endswith(MATCH + ".")
    # a pin that only tied-off dummies touch (the Cc pair's vss) has no device left on the
    # layout side once the deck purges them, and is no pin there
    used = {n for dev in d.devices.values() for n in kind_of(dev.kind).terminals(dev).values()}
    used |= {n for i in d.instances.values() for n in i.conn.values()}
    assert r.details["layout_pins"] == sorted(p for p in d.pins if p in used)


@pytest.mark.parametrize("fault", FAULTS, ids=faultlib.ids(FAULTS))
def test_netlist_fault(runs, clean, drc, fault):
    """Each damaged copy: the gate's verdict as the fault says (names in its detail when it
    fails), the planted number read back, and DRC on the same layout clean."""
    cdl, g, r = _run(runs, fault.name)
    d, gds, clean_cdl = clean[fault.what]
    before, after = clean_cdl.read_text(), cdl.read_text()
    dr = drc[fault.what]
    print(f"\n{fault.describe()}\n  LVS gate: {'PASS' if g.ok else 'FAIL'} {g.detail}\n"
          f"  DRC gate: {'PASS' if dr.ok else 'FAIL'} {dr.detail}")
    assert dr.ok is True and dr.detail.endswith(": 0 violations"), dr.detail
    port = _port_damage(before, after)
    if port is None:                                   # one leaf's W or L
        what, leaf, n, ratio = size_change(before, after)
        if ratio is None:                              # compared exactly: any change fails
            print(f"  {leaf}: {what} moved (compared exactly, {n} leaves of the device)")
            assert fault.expect_fail
        else:
            print(f"  {leaf}: {what} moved {ratio:+.3f} x the tolerance ({n} leaves)")
            assert abs(abs(ratio) - (2.0 if fault.expect_fail else 0.5)) < 1e-3, ratio
        assert g.data["ports"] == []                   # the port order is untouched
        assert g.ok is (not fault.expect_fail) and r.match is (not fault.expect_fail)
        if fault.expect_fail:                          # the deck's own finding
            assert MISMATCH in g.detail, g.detail
            said = r.details["devices"] + r.details["devices_param"]
            assert any(x.upper().startswith(leaf[1:].rsplit("_", 1)[0].upper() + "_")
                       for x in said), said
            if what == "l" and leaf[0].upper() == "M":   # the leaf is not merged
                assert r.details["devices"], r.details
    else:                                              # two ports swapped in a .subckt line
        cell, ports = port
        assert fault.expect_fail and g.ok is False
        sub = next(x for x in [d] + d.subcells() if x.cell == cell)
        assert sorted(ports) == sorted(sub.pins) and ports != sub.pins
        assert g.data["ports"] == [f".subckt {cell} ports ({' '.join(ports)}) are not the "
                                   f"pins of {sub.source} ({' '.join(sub.pins)})"]
        assert g.detail.startswith(f"port order: .subckt {cell} ports (")
        if cell == d.cell:         # the top cell's pins go by name: the deck alone matches
            assert r.match is True and g.detail.endswith(MATCH + ".")
        else:                      # under a parent, the deck fails too (strict port mode)
            assert r.match is False and MISMATCH in g.detail
            (inst,) = [i for i in d.instances.values() if i.cell == cell]
            swapped = sorted(inst.conn[p] for p, q in zip(ports, sub.pins) if p != q)
            assert sorted(x.split("=")[0].lower() for x in r.details["pin_names"]) == swapped
    for n in fault.names:
        assert n in g.detail, (n, g.detail)
