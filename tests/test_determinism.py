"""Same inputs, same bytes: every generated view of the input stage (the layout's Magic Tcl,
``.mag`` views and GDS, the LVS ``.cdl``, ``layout.json``, the leaf characterisation, Magic's
extraction files, the parasitic netlist, the LVS-extracted view) and the schematic
netlists of both blocks (``.sp``, ``.cdl``, the sub-cell's ``.sp``) with the tiler's
placement are generated twice, in two Python processes with different ``PYTHONHASHSEED``
(set order) and time zones (local-time stamps), into two folders, and compared byte for
byte. The parasitic netlist is the post-layout gm bench's input, so equal bytes give an
equal figure (and the ngspice cache, keyed by its checksum, serves the same result).

Excluded, as not views: the tools' logs and the kit LVS deck's own run folder (its
extracted netlist carries KLayout's clock in a comment; the LVS view made from it does
not). The canonical forms that make Magic's extraction repeat are checked on their own:
a scrambled copy (sub-node numbers permuted, capacitor and resistor lines shuffled and
renumbered, node pairs swapped: what Magic does from one process to the next) comes back
to the same bytes; the GDS dates are fixed; malformed inputs stop with an error.

Cost: one fixture, two generations of the input stage's layout, extraction and LVS run
side by side (about 10 s on 2 cores). ``test_signoff_views_equal_a_fresh_generation``
needs the whole sign-off (the ``signoff_run`` fixture)."""
import hashlib
import json
import os
import random
import re
import struct
import subprocess
import sys
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lithe_tiler.design import load_design
from lithe_tiler.layout import geom, tcl
from lithe_tiler.layout.tiler import place_design
from lithe_tiler.signoff import pex as P

ROOT = Path(__file__).resolve().parent.parent
CELL = "input_stage"

#: runs in a fresh Python process: argv[1] is the output folder
DRIVER = r"""
import dataclasses, json, sys, time
from pathlib import Path
from lithe_tiler import flow
from lithe_tiler.design import load_design
from lithe_tiler.kit import load_kit
from lithe_tiler.layout.cells import generate_layout
from lithe_tiler.signoff.lvs import run_lvs
from lithe_tiler.signoff.lvsnet import write_view
from lithe_tiler.signoff.pex import extract
from lithe_tiler.spec import load_spec

out = Path(sys.argv[1])
kit, spec = load_kit(), load_spec()
for cell in ("fda", "input_stage"):
    nets = flow.write_netlists(kit, load_design(kit, cell), out / "netlists" / cell)
    pl = {c: {g: {"pattern": a.pattern(), "leaves": [dataclasses.asdict(lf) for lf in a.leaves],
                  "dummies": [dataclasses.asdict(d) for d in a.dummies], "body": a.body}
              for g, a in p.arrays.items()} for c, p in nets["placements"].items()}
    (out / "netlists" / cell / "placement.json").write_text(json.dumps(pl, indent=1, default=str))
design = load_design(kit, "input_stage")
t = {}
t0 = time.monotonic()
views = generate_layout(kit, design, out / "input_stage", spec.bench("layout")["lu_margin"])
t["layout_s"] = time.monotonic() - t0
t0 = time.monotonic()
extract(kit, "input_stage", out / "input_stage", out / "input_stage" / "pex", design=design,
        dummies=views.placement.dummies, w_sum_tol=spec.bench("pex")["w_sum_tol"])
t["pex_s"] = time.monotonic() - t0
t0 = time.monotonic()
lvs = run_lvs(kit, views.gds_path, views.cdl_path, out / "input_stage" / "lvs", "input_stage")
write_view(lvs.extracted, out / "input_stage" / "lvs_view" / "input_stage.lvs.sp",
           {d.model for d in design.devices.values()})
t["lvs_s"] = time.monotonic() - t0
t["lvs_match"] = bool(lvs.match)
print("RESULT " + json.dumps(t))
"""

#: (PYTHONHASHSEED, TZ as a POSIX string: no zone data needed)
RUNS = {"a": ("1", "UTC0"), "b": ("2", "EST5")}


def _generate(out: Path, seed: str, tz: str) -> dict:
    env = dict(os.environ, PYTHONHASHSEED=seed, TZ=tz,
               PYTHONPATH=os.pathsep.join([str(ROOT)] + [p for p in
                                           os.environ.get("PYTHONPATH", "").split(os.pathsep) if p]))
    p = subprocess.run([sys.executable, "-c", DRIVER, str(out)], cwd=ROOT, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    line = next((ln for ln in p.stdout.splitlines() if ln.startswith("RESULT ")), None)
    assert p.returncode == 0 and line, (f"generation into {out} failed (exit {p.returncode}):\n"
                                        f"{(p.stdout + p.stderr)[-3000:]}")
    return json.loads(line[len("RESULT "):])


@pytest.fixture(scope="module")
def twice(tmp_path_factory):
    """{"a": folder, "b": folder, "times": {...}}: two generations side by side."""
    base = tmp_path_factory.mktemp("determinism")
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {k: ex.submit(_generate, base / k, seed, tz) for k, (seed, tz) in RUNS.items()}
        times = {k: f.result() for k, f in futs.items()}
    return {"a": base / "a", "b": base / "b", "times": times}


def _views(root: Path) -> dict:
    """Relative path -> bytes of every generated file under ``root``, but logs and the kit
    LVS deck's run folder."""
    out = {}
    for f in sorted(root.rglob("*")):
        rel = f.relative_to(root)
        if f.is_file() and f.suffix != ".log" and rel.parts[:2] != (CELL, "lvs"):
            out[str(rel)] = f.read_bytes()
    return out


def _same(twice, *rels):
    for rel in rels:
        a, b = (twice[k] / rel for k in "ab")
        assert a.is_file() and b.is_file(), f"{rel} not generated"
        da, db = a.read_bytes(), b.read_bytes()
        assert len(da) > 0 and da == db, (
            f"{rel} differs between two generations: sha256 "
            f"{hashlib.sha256(da).hexdigest()[:12]} vs {hashlib.sha256(db).hexdigest()[:12]}")


# ------------------------------------------------------------------ generated twice
def test_both_generations_ran_and_passed_lvs(twice):
    for k in "ab":
        t = twice["times"][k]
        assert t["lvs_match"] is True, t
        assert 0 < t["layout_s"] < 60 and 0 < t["pex_s"] < 60, t


def test_every_generated_file_repeats_byte_for_byte(twice):
    va, vb = _views(twice["a"]), _views(twice["b"])
    assert sorted(va) == sorted(vb), sorted(set(va) ^ set(vb))
    differ = [rel for rel in va if va[rel] != vb[rel]]
    assert differ == [], f"{len(differ)} of {len(va)} files differ: {differ[:10]}"
    # the views the sign-off reads are among them (no vacuous pass)
    for rel in (f"{CELL}/{CELL}.tcl", f"{CELL}/{CELL}.gds", f"{CELL}/{CELL}.mag",
                f"{CELL}/{CELL}.cdl", f"{CELL}/layout.json", f"{CELL}/leaves/leaves.gds",
                f"{CELL}/pex/{CELL}.pex.spice", f"{CELL}/pex/magic/{CELL}_flat.ext",
                f"{CELL}/pex/magic/{CELL}_flat.res.ext", f"{CELL}/pex/magic/{CELL}_flat.spice",
                f"{CELL}/pex/magic/{CELL}_flat.lumped.spice", f"{CELL}/lvs_view/{CELL}.lvs.sp",
                "netlists/fda/fda.sp", "netlists/fda/fda.cdl", f"netlists/fda/{CELL}.sp",
                f"netlists/{CELL}/{CELL}.sp", f"netlists/{CELL}/{CELL}.cdl",
                "netlists/fda/placement.json", f"netlists/{CELL}/placement.json"):
        assert rel in va and len(va[rel]) > 0, rel
    assert len([r for r in va if r.endswith(".mag")]) >= 2 * 3   # top + leaf cells, twice over


def test_schematic_netlists_and_placement_repeat_under_two_hash_seeds(twice):
    _same(twice, "netlists/fda/fda.sp", "netlists/fda/fda.cdl", f"netlists/fda/{CELL}.sp",
          f"netlists/{CELL}/{CELL}.sp", f"netlists/{CELL}/{CELL}.cdl",
          "netlists/fda/placement.json", f"netlists/{CELL}/placement.json")


def test_layout_views_repeat(twice):
    mags = sorted(p.name for p in (twice["a"] / CELL).glob("*.mag"))
    assert f"{CELL}.mag" in mags and len(mags) >= 3, mags
    _same(twice, f"{CELL}/{CELL}.tcl", f"{CELL}/{CELL}.gds", f"{CELL}/{CELL}.cdl",
          f"{CELL}/layout.json", *(f"{CELL}/{m}" for m in mags))


def test_extraction_files_and_pex_netlist_repeat(kit, twice):
    """The parasitic netlist (the post-layout gm bench's input) and Magic's own files; the
    netlist holds one device per drawn finger and the R networks."""
    run = f"{CELL}/pex/magic"
    _same(twice, f"{CELL}/pex/{CELL}.pex.spice", f"{run}/{CELL}_flat.ext",
          f"{run}/{CELL}_flat.res.ext", f"{run}/{CELL}_flat.spice",
          f"{run}/{CELL}_flat.lumped.spice", f"{run}/pex_extract.tcl", f"{run}/pex_netlist.tcl")
    design = load_design(kit, CELL)
    fingers = sum(d.units * d.nf for d in list(design.devices.values())
                  + list(place_design(design).dummies))
    res = P.load_pex(kit, twice["a"] / f"{CELL}/pex/{CELL}.pex.spice")
    assert len(res.devices) == fingers and sum(res.resistors.values()) > 1000, (
        len(res.devices), fingers, sum(res.resistors.values()))


def test_lvs_view_repeats(twice):
    _same(twice, f"{CELL}/lvs_view/{CELL}.lvs.sp")


def test_gds_and_mag_carry_the_fixed_time_stamp(twice):
    """Every BGNLIB/BGNSTR date is LAYOUT_TIMESTAMP in UTC; every .mag time stamp (the
    cell's own and its parent's record of each child) is LAYOUT_TIMESTAMP."""
    want = (70, 1, 1, 0, 0, 1)
    assert tcl.LAYOUT_TIMESTAMP == 1
    for gds in (twice["a"] / CELL / f"{CELL}.gds", twice["a"] / CELL / "leaves" / "leaves.gds"):
        data = gds.read_bytes()
        dates, i = [], 0
        while i + 4 <= len(data):
            size, rtype = struct.unpack_from(">HH", data, i)
            if rtype in (0x0102, 0x0502):
                v = struct.unpack_from(">12h", data, i + 4)
                dates += [v[:6], v[6:]]
            if rtype == 0x0400:
                break
            i += size
        assert len(dates) >= 4 and set(dates) == {want}, (gds.name, sorted(set(dates))[:3])
    for mag in (twice["a"] / CELL).glob("*.mag"):
        stamps = re.findall(r"^timestamp (\d+)$", mag.read_text(), re.M)
        assert stamps and set(stamps) == {"1"}, (mag.name, sorted(set(stamps))[:3])


# ------------------------------------------------------------------ the canonical forms
def test_scrambled_ext_comes_back_to_the_same_bytes(twice):
    """Magic writes the .ext coupling capacitors in hash order, node pairs either way."""
    ext = (twice["a"] / CELL / "pex" / "magic" / f"{CELL}_flat.ext").read_text()
    lines = ext.splitlines(keepends=True)
    caps = [i for i, ln in enumerate(lines) if ln.startswith("cap ")]
    assert len(caps) > 20
    rng = random.Random(11)
    body = [lines[i] for i in caps]
    rng.shuffle(body)
    swapped = []
    for ln in body:
        f = ln.split()
        swapped.append(f"cap {f[2]} {f[1]} {f[3]}\n" if rng.random() < 0.5 else ln)
    scrambled = "".join(lines[:caps[0]] + swapped + lines[caps[-1] + 1:])
    assert scrambled != ext and P.canonical_ext(scrambled) == ext
    with pytest.raises(P.PexError, match=r"line 3 is not a coupling capacitor"):
        P.canonical_ext('timestamp 0\ncap "a" "b" 1.0\ncap "a"\n')


def test_scrambled_r_network_comes_back_to_the_same_bytes(twice):
    """What extresist/ext2spice vary between processes: the numbers of each net's sub-nodes
    (.t/.n), and the order and numbers of resistors and capacitors. The canonical names
    (found from positions, terminals and neighbourhoods) and order undo it exactly."""
    run = twice["a"] / CELL / "pex" / "magic"
    res_ext = (run / f"{CELL}_flat.res.ext").read_text()
    spice = (run / f"{CELL}_flat.spice").read_text()
    rng = random.Random(5)
    groups = defaultdict(list)
    for name in sorted(set(re.findall(r'"([^"]+)"', res_ext))):
        m = P._SUBNODE.match(name)
        if m:
            groups[m.group(1), m.group(2)].append(name)
    assert sum(len(v) for v in groups.values()) > 1000
    perm = {}
    for names in groups.values():
        shuffled = list(names)
        rng.shuffle(shuffled)
        perm.update(zip(names, shuffled))
    assert sum(a != b for a, b in perm.items()) > 900
    lines = spice.splitlines()
    slots = {h: [i for i, ln in enumerate(lines) if ln[:1] == h] for h in "RC"}
    out = list(lines)
    for h, idx in slots.items():
        moved = [lines[i] for i in idx]
        rng.shuffle(moved)
        for n, (i, ln) in enumerate(zip(idx, moved)):
            body, sep, tr = ln.partition(" $ ")
            f = body.split()
            a, b = perm.get(f[1], f[1]), perm.get(f[2], f[2])
            if rng.random() < 0.5:
                a, b = b, a
            out[i] = " ".join([f"{h}{len(idx) - n}", a, b] + f[3:]) + sep + tr
    for i, ln in enumerate(lines):
        if ln[:1] == "X":
            f = ln.split()
            out[i] = " ".join([f[0]] + [perm.get(t, t) for t in f[1:]])
    scrambled_spice = "\n".join(out) + "\n"
    scrambled_res = P._rename_quoted(res_ext, perm)
    assert scrambled_spice != spice and scrambled_res != res_ext
    nodes = P.canonical_nodes(P._parse(scrambled_spice), scrambled_res)
    assert P._rename_quoted(scrambled_res, nodes) == res_ext
    assert P.canonical_spice(scrambled_spice, nodes) == spice
    with pytest.raises(P.PexError, match=r"line 1 is not an rnode record"):
        P.canonical_nodes(P._parse(scrambled_spice), 'rnode "x.t0" 0\n')


def test_gds_dates_rewritten_and_broken_streams_refused(twice, tmp_path):
    src = (twice["a"] / CELL / "leaves" / "leaves.gds").read_bytes()
    # two copies with different dates in every dated record: equal after the rewrite
    copies = []
    for k, date in enumerate([(125, 12, 31, 23, 59, 58), (99, 2, 3, 4, 5, 6)]):
        data, i = bytearray(src), 0
        while i + 4 <= len(data):
            size, rtype = struct.unpack_from(">HH", data, i)
            if rtype in (0x0102, 0x0502):
                struct.pack_into(">12h", data, i + 4, *(date + date))
            if rtype == 0x0400:
                break
            i += size
        p = tmp_path / f"copy{k}.gds"
        p.write_bytes(bytes(data))
        copies.append(p)
    assert copies[0].read_bytes() != copies[1].read_bytes() != src
    n = [tcl.fix_gds_dates(p) for p in copies]
    assert n[0] == n[1] >= 2
    assert copies[0].read_bytes() == copies[1].read_bytes() == src
    cut = tmp_path / "cut.gds"
    cut.write_bytes(src[:len(src) // 2])
    with pytest.raises(geom.LayoutError, match="bad GDS record|no ENDLIB"):
        tcl.fix_gds_dates(cut)
    assert cut.read_bytes() == src[:len(src) // 2]          # left as it was
    bad = tmp_path / "bad.gds"
    bad.write_bytes(src[:6] + struct.pack(">HH", 8, 0x0102) + b"\0" * 4 + src[34:])
    with pytest.raises(geom.LayoutError, match="BGNLIB record of 8 bytes"):
        tcl.fix_gds_dates(bad)


def test_pex_script_names_the_layout_relative_to_its_run_folder(tmp_path):
    run = tmp_path / "x" / CELL / "pex" / "magic"
    def commands(text):
        return [ln.strip() for ln in text.splitlines() if ln.strip() and not ln.startswith("#")]

    s = commands(P.render_script(CELL, "mag", tmp_path / "x" / CELL, f"{CELL}_flat.spice",
                                 "netlist", run))
    assert "addpath ../.." in s and not any(str(tmp_path) in ln for ln in s)
    assert "extresist all" in s and "extract all" not in s
    assert not any(ln.startswith("ext2sim") for ln in s)
    e = commands(P.render_script(CELL, "gds", tmp_path / "x" / CELL / f"{CELL}.gds",
                                 f"{CELL}_flat.spice", "extract", run))
    assert f"gds read ../../{CELL}.gds" in e and "extract all" in e
    assert not any(ln.startswith(("extresist", "ext2spice")) for ln in e)
    with pytest.raises(ValueError, match="stage must be"):
        P.render_script(CELL, "mag", tmp_path, "x.spice", "both", run)


# ------------------------------------------------------------------ the sign-off's own views
def test_signoff_views_equal_a_fresh_generation(signoff_run, twice):
    """The sign-off's views in build/input_stage (made in the test process) equal the
    fresh generation made in another process (needs the whole sign-off)."""
    build = ROOT / "build" / CELL
    pairs = [(f"{CELL}.tcl", f"{CELL}/{CELL}.tcl"), (f"{CELL}.gds", f"{CELL}/{CELL}.gds"),
             (f"{CELL}.mag", f"{CELL}/{CELL}.mag"), (f"{CELL}.cdl", f"{CELL}/{CELL}.cdl"),
             (f"{CELL}.sp", f"netlists/{CELL}/{CELL}.sp"),
             (f"pex/{CELL}.pex.spice", f"{CELL}/pex/{CELL}.pex.spice"),
             (f"lvs_view/{CELL}.lvs.sp", f"{CELL}/lvs_view/{CELL}.lvs.sp")]
    differ = [ours for ours, fresh in pairs
              if (build / ours).read_bytes() != (twice["a"] / fresh).read_bytes()]
    assert differ == [], f"build/{CELL} differs from a fresh generation in {differ}"
