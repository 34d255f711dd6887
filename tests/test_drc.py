"""DRC gate on the real kit deck (all tables, antenna, no density), judged by
:func:`lithe_tiler.flow.drc_gate`, the function the sign-off calls: the generated input
stage, the stress cell and the latch-up case (arrays that need tap columns) pass it. The input stage's
verdict is its sign-off's (the gate it judged and the deck's report in
``build/input_stage/drc``, of the very GDS generated here), not a second run.

Planted faults are the ``layout`` patches under ``tests/faults/`` whose gate is
``drc_gate``: each is applied to a copy of the Magic script the generator wrote for its
target, the copy is run through Magic (:func:`lithe_tiler.layout.tcl.run_script`) and
the GDS goes through the same gate. A failing case must fail naming exactly its rule and
nothing else (the rest of the layout stays clean); a just-inside case must pass:

- M1.b: a Metal1 spur 0.175 um from its neighbour fails, 0.180 um passes;
- M2.c1: a Via1 with 0.045 um of Metal2 endcap fails, 0.050 um passes;
- LU.a: P+ Activ 20.005 um from its nearest n-tie fails, 20.000 um passes; the latch-up
  case with every tap line left out fails.

Each planted value is measured on the patched GDS (klayout.db), so a layout change that
moves a fault is caught; each limit is read from the deck's own report and held against the
fault file's header (and the kit's rule table where it has the rule). The report is read by
tag. A missing kit fails these tests with its `nokit` message (the `kit` fixture)."""
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import cleanruns
import faultlib
from lithe_tiler import flow
from lithe_tiler.design import load_design
from lithe_tiler.layout import cells
from lithe_tiler.signoff import drc as D
from lithe_tiler.signoff.drc import DrcError, read_lyrdb, run_drc

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tests" / "drc"
STRESS = ROOT / "tests" / "cases" / "tiler_stress.yaml"
LATCHUP = ROOT / "tests" / "cases" / "latchup_wide.yaml"
WORKERS = max(1, min(2, os.cpu_count() or 1))
FAULTS = faultlib.all_faults(kind="layout", gate="flow.drc_gate")
M1B = [f for f in FAULTS if f.name.startswith("drc_m1b_")]
M2C1 = [f for f in FAULTS if f.name.startswith("drc_m2c1_")]
LUA = [f for f in FAULTS if f.name.startswith("drc_lua_tie_distance_")]


@pytest.fixture(scope="module")
def clean(kit, spec):
    """{cell: CellViews}: the clean layouts, generated once into build/tests/drc/clean/."""
    out = {}
    for src in ("input_stage", STRESS, LATCHUP):
        d = load_design(kit, src)
        out[d.cell] = cells.generate_layout(kit, d, OUT / "clean" / d.cell,
                                        float(spec.bench("layout")["lu_margin"]))
    return out


@pytest.fixture(scope="module")
def signed(signoff_run, clean):
    """The input stage's DRC as its sign-off ran it, through the same gate (its gate ``drc``
    and the deck's report in ``build/input_stage/drc``; :func:`cleanruns.signed_drc`):
    the layout generated here is the sign-off's, byte for byte."""
    return cleanruns.signed_drc(signoff_run, clean["input_stage"].gds_path)


@pytest.fixture(scope="module")
def runs(kit, clean, signed):
    """{variant: (gds, Gate, DrcResult)} for every clean layout but the input stage's (by
    cell name; the input stage's is the sign-off's: :func:`signed`) and every planted fault
    (by fault name): layouts first (Magic, ~1 s each), then
    :func:`lithe_tiler.flow.drc_gate` on each, two at a time. The DrcResult is the report
    that very gate call judged (recorded on its way to the gate, not a second run). A clean
    layout whose verdict another module already has (:mod:`cleanruns`) is not run again."""
    gds = {c: v.gds_path for c, v in clean.items() if c != "input_stage"}
    for f in FAULTS:
        gds[f.name] = faultlib.plant_layout(kit, f, clean[f.what], OUT / f.name)
    out = {k: cleanruns.known("drc", p) for k, p in gds.items() if k in clean}
    out = {k: v for k, v in out.items() if v is not None}
    real, seen = D.run_drc, {}

    def recorded(kit_, gds_, run_dir, *a, **k):
        res = real(kit_, gds_, run_dir, *a, **k)
        seen[Path(run_dir).resolve()] = res
        return res

    def run_dir(k):
        return (OUT / "clean" / k / "drc") if k in clean else (OUT / k / "drc")

    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(D, "run_drc", recorded)
        with ThreadPoolExecutor(WORKERS) as ex:
            futs = {k: ex.submit(flow.drc_gate, kit, p, run_dir(k)) for k, p in gds.items()
                    if k not in out}
            gates = {k: f.result() for k, f in futs.items()}
    for k, g in gates.items():
        r = seen[run_dir(k).resolve()]
        assert g.name == "drc" and g.data["violations"] == r.violations, (k, g.detail)
        out[k] = (gds[k], g, r)
        if k in clean:
            cleanruns.keep("drc", out[k], gds[k])
    return out


def _clean_gate(runs, signed, cell):
    """The gate's verdict on the clean layout of ``cell``."""
    return signed.gate if cell == "input_stage" else runs[cell][1]


# ------------------------------------------------------------------ reading the patch and the GDS
def _boxes(fault, sign: str, cmd: str) -> list:
    """Rectangles (nm) of the ``box values`` lines the patch adds (``sign`` "+") or removes
    ("-") whose next line on the same side of the diff is ``cmd``."""
    body = fault.path.read_text().split("\n+++ ", 1)[1].splitlines()[1:]
    side = [(ln[0], ln[1:]) for ln in body if ln[:1] in (" ", sign)]
    out = []
    for (s, text), (_, nxt) in zip(side, side[1:]):
        if s == sign and text.startswith("box values ") and nxt == cmd:
            out.append(tuple(int(round(float(x) * 1000)) for x in text.split()[2:6]))
    return out


def _um(text: str) -> float:
    """The first value in um of a header line ("0.175 um spur-to-stripe ...")."""
    return float(re.search(r"([0-9]+\.[0-9]+) um", text).group(1))


def _limit_um(text: str) -> float:
    """The limit's value: the last value in um of the header's ``limit`` line."""
    return float(re.findall(r"([0-9]+\.[0-9]+) um", text)[-1])


def _deck_limit(lyrdb, rule: str) -> float:
    """The value (um) the deck's own report gives for ``rule`` (its category description,
    read by tag: '... Metal1 space or notch: 0.18μm.', '... = 0.05')."""
    import xml.etree.ElementTree as ET
    root = ET.parse(str(lyrdb)).getroot()
    for c in root.find("categories").iter("category"):
        if (c.findtext("name") or "").strip() == rule:
            return float(re.findall(r"\d+\.\d+", c.findtext("description") or "")[-1])
    raise AssertionError(f"rule {rule} not among the categories of {lyrdb}")


def _layers(kit, gds, *names) -> dict:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    out = {}
    for n in names:
        li = ly.find_layer(*kit.layers[n])
        out[n] = kdb.Region(top.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()
    return out


def _beyond(kit, gds, d_nm: int):
    """P+ Activ in the n-well farther than ``d_nm`` from every n-tie, measured as the deck
    measures LU.a: the n-ties (Activ in the NWell, not under pSD or GatPoly, holding a
    contact) grown by ``d_nm`` with square corners inside the NWell; what P+ Activ lies
    outside that. Returns a Region (empty: every P+ Activ within ``d_nm``)."""
    L = _layers(kit, gds, "Activ", "pSD", "NWell", "GatPoly", "Cont")
    nw = L["NWell"]
    pact = L["Activ"] & L["pSD"] & nw
    ntie = (((L["Activ"] - L["pSD"]) & nw).interacting(L["Cont"])) - L["GatPoly"]
    return pact - (ntie.sized(d_nm, 2) & nw)


# ------------------------------------------------------------------ clean layouts
def test_clean_stage_passes_the_gate_over_the_full_deck(signed):
    """The sign-off's gate on the input stage, and the report it judged."""
    g = signed.gate
    print(f"\n{g.detail}")
    assert g.ok is True and g.data["violations"] == {}
    assert "0 violations" in g.detail
    # the deck's own verdict: no marker in its report, and it says it passed (exit 0)
    assert sum(signed.violations.values()) == 0 and signed.violations == {}
    assert "KLayout DRC Check Passed: No DRC violations" in signed.log.read_text()
    names = signed.names
    assert len(set(names)) >= 800            # every table, maximal and antenna rules
    assert "M1.b" in names and "Ant.a" in names and "LU.b" in names
    assert "M2.c1" in names and "LU.a" in names
    assert not any(n.endswith(".j") and n.startswith("M1") for n in signed.violations)  # no density run
    assert not [n for n in names if n in ("M1.j", "M2.j", "AFil.g")]


def test_stress_cell_passes_the_gate(runs, clean):
    cell = next(c for c in clean if c not in ("input_stage", "latchup_wide"))
    _, g, _ = runs[cell]
    assert g.ok is True, g.detail
    assert g.data["violations"] == {}


def test_latchup_case_passes_the_gate_with_its_taps(runs, clean):
    v = clean["latchup_wide"]
    assert all(ap.taps for ap in v.plan.arrays.values())
    _, g, _ = runs["latchup_wide"]
    assert g.ok is True, g.detail


# ------------------------------------------------------------------ planted faults
def test_every_drc_fault_family_is_planted():
    """Each rule has its just-past case and its just-inside case; the latch-up case also
    loses all its taps."""
    assert {f.name for f in FAULTS} >= {
        "drc_m1b_spacing_past", "drc_m1b_spacing_at_limit", "drc_m2c1_via_endcap_past",
        "drc_m2c1_via_endcap_at_limit", "drc_lua_tie_distance_past",
        "drc_lua_tie_distance_at_limit", "drc_lua_no_taps"}
    for fam in (M1B, M2C1, LUA):
        assert sorted(f.head["expect"] for f in fam) == ["fail", "pass"], [f.name for f in fam]


@pytest.mark.parametrize("fault", FAULTS, ids=faultlib.ids(FAULTS))
def test_planted_fault_through_the_gate(runs, signed, fault):
    """expect fail: the gate fails naming exactly the fault's rules (no other violation
    anywhere in the layout); expect pass: the gate passes, nothing reported."""
    _, g, r = runs[fault.name]
    g0 = _clean_gate(runs, signed, fault.what)
    assert g0.ok is True, g0.detail            # the same layout unpatched is clean
    print(f"\n{fault.describe()}: {g.detail}")
    if fault.expect_fail:
        assert g.ok is False, g.detail
        assert fault.names and set(g.data["violations"]) == set(fault.names), g.detail
        assert all(f"'{n}': " in g.detail for n in fault.names), g.detail
        assert r.exit_code == 1 and r.total == sum(g.data["violations"].values())
    else:
        assert g.ok is True, g.detail
        assert g.data["violations"] == {} and r.total == 0 and r.exit_code == 0
        assert "0 violations" in g.detail


def _limit_and_planted(kit, fault, r, rule: str, value: float, sense: int) -> tuple:
    """(limit, planted, grid) in um: the rule's limit as the deck that judged the case
    reports it (``value`` expected), the header's limit and planted value checked against
    it: one grid step past (``sense`` -1: a minimum, +1: a maximum) when the case must
    fail, exactly the limit when it must pass."""
    lim = _deck_limit(r.lyrdb, rule)
    assert lim == pytest.approx(value) and _limit_um(fault.head["limit"]) == pytest.approx(lim)
    grid = kit.rule("grid")
    planted = _um(fault.head["planted"])
    assert planted == pytest.approx(lim + sense * grid if fault.expect_fail else lim)
    return lim, planted, grid


@pytest.mark.parametrize("fault", M1B, ids=faultlib.ids(M1B))
def test_m1b_spacing_is_planted_where_and_as_the_header_says(kit, runs, fault):
    """The spur's space to its neighbour, measured on the patched GDS, is the header's
    planted value: M1.b less one grid step (fails, one marker) or exactly M1.b (passes)."""
    gds, g, r = runs[fault.name]
    assert kit.rule("M1.b") == pytest.approx(0.18)
    lim, planted, grid = _limit_and_planted(kit, fault, r, "M1.b", kit.rule("M1.b"), -1)
    (spur,) = _boxes(fault, "+", "paint m1")
    import klayout.db as kdb
    m1 = _layers(kit, gds, "Metal1")["Metal1"]
    near = kdb.Box(*spur).enlarged(1, 1)
    pairs = [ep for ep in m1.space_check(int(round((lim + grid) * 1000))).each()
             if near.touches(ep.first.bbox()) or near.touches(ep.second.bbox())]
    assert pairs, "no Metal1 space near the spur"
    assert min(ep.distance() for ep in pairs) == round(planted * 1000)
    if fault.expect_fail:
        assert g.data["violations"] == {"M1.b": 1}


@pytest.mark.parametrize("fault", M2C1, ids=faultlib.ids(M2C1))
def test_m2c1_endcap_is_planted_where_and_as_the_header_says(kit, runs, clean, fault):
    """The Metal2 past the Via1 cut at the moved track end, measured on the patched GDS, is
    the header's planted value (0.045 fails with one marker, 0.050 passes); across the
    track it is 0.025 um on both sides (allowed as a pair of opposite sides), so the end
    is the via's only endcap. The unpatched layout has 0.055 um there."""
    gds, g, r = runs[fault.name]
    lim, planted, _ = _limit_and_planted(kit, fault, r, "M2.c1", 0.05, -1)
    (old,), (new,) = _boxes(fault, "-", "paint m2"), _boxes(fault, "+", "paint m2")
    assert new[1:] == old[1:] and new[0] > old[0]        # the left (free) end moved right
    import klayout.db as kdb

    def endcap(path):
        L = _layers(kit, path, "Metal2", "Via1")
        cuts = L["Via1"] & kdb.Region(kdb.Box(*new))
        cut = min((p.bbox() for p in cuts.each()), key=lambda b: b.left)
        assert cut.width() == cut.height() == round(kit.rule("V1.a") * 1000)
        m2 = (L["Metal2"] & kdb.Region(cut.enlarged(300, 300))).bbox()
        return cut.left - m2.left, cut.bottom - m2.bottom, m2.top - cut.top

    assert endcap(gds) == (round(planted * 1000), 25, 25)
    assert endcap(clean[fault.what].gds_path) == (55, 25, 25)
    if fault.expect_fail:
        assert g.data["violations"] == {"M2.c1": 1}


@pytest.mark.parametrize("fault", LUA, ids=faultlib.ids(LUA))
def test_lua_tie_distance_is_planted_as_the_header_says(kit, spec, runs, clean, fault):
    """Measured on the patched GDS as the deck measures LU.a: every P+ Activ lies within
    the planted distance of an n-tie and some lies farther than one grid step less; past
    the limit, the deck's markers are exactly the P+ Activ pieces beyond LU.a. The
    unpatched case keeps the spec's latch-up margin (``benches.layout.lu_margin``) to
    spare."""
    gds, g, r = runs[fault.name]
    assert kit.rule("LU.a") == pytest.approx(20.0)
    lim, planted, grid = _limit_and_planted(kit, fault, r, "LU.a", kit.rule("LU.a"), +1)
    p_nm, g_nm, l_nm = (round(x * 1000) for x in (planted, grid, lim))
    assert _beyond(kit, gds, p_nm).is_empty()
    assert not _beyond(kit, gds, p_nm - g_nm).is_empty()
    far = _beyond(kit, gds, l_nm)
    if fault.expect_fail:
        assert g.data["violations"] == {"LU.a": far.count()} and far.count() >= 1
    else:
        assert far.is_empty()
    margin = cells.lu_margin_nm(spec.bench("layout")["lu_margin"])
    assert _beyond(kit, clean[fault.what].gds_path, l_nm - margin).is_empty()


def test_taps_left_out_fail_on_lua_for_every_piece_beyond_it(kit, runs):
    gds, g, _ = runs["drc_lua_no_taps"]
    assert not any(_boxes(faultlib.load(faultlib.FAULTS / "drc_lua_no_taps.patch"), "+", c)
                   for c in ("paint hvnsd", "paint hvpsd"))
    far = _beyond(kit, gds, round(kit.rule("LU.a") * 1000))
    assert g.data["violations"] == {"LU.a": far.count()} and far.count() > 2


# ------------------------------------------------------------------ the report and bad input
def _lyrdb(path, items):
    cats = "".join(f"<category><name>{n}</name><description>d</description><categories/></category>"
                   for n in ("M1.b", "Ant.a", "V1.c1"))
    its = "".join(f"<item><tags/><category>{c}</category><cell>top</cell><visited>false</visited>"
                  f"<multiplicity>{m}</multiplicity><values/></item>" for c, m in items)
    path.write_text(f"<?xml version='1.0' encoding='utf-8'?><report-database><description/>"
                    f"<top-cell>top</top-cell><categories>{cats}</categories><cells/>"
                    f"<items>{its}</items></report-database>")
    return path


def test_report_is_read_by_tag(tmp_path):
    p = _lyrdb(tmp_path / "r.lyrdb", [("'M1.b'", 1), ("'M1.b'", 2), ("'V1.c1'", 1)])
    names, counts = read_lyrdb(p)
    assert names == ["M1.b", "Ant.a", "V1.c1"]
    assert counts == {"M1.b": 3, "V1.c1": 1}
    bad = tmp_path / "x.lyrdb"
    bad.write_text("<other/>")
    with pytest.raises(DrcError, match="not a KLayout report database"):
        read_lyrdb(bad)


def test_broken_input_stops_with_a_clear_error(kit, tmp_path):
    with pytest.raises(DrcError, match="no layout file"):
        run_drc(kit, tmp_path / "absent.gds", tmp_path / "d0")
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"this is not a stream file")
    with pytest.raises(DrcError, match="exit|no report"):
        run_drc(kit, junk, tmp_path / "d1")
