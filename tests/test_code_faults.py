"""Planted faults in the source tree (``tests/faults/*.patch`` with target ``source
lithe_tiler``): each patch is applied to a copy of the package (with copies of designs/
and specs/) under tmp_path, and the gate the sign-off calls runs in a child Python whose
import path is that copy, so the product itself carries no wrong-on-purpose model or
switch.

- ``lithe_tiler.flow.analysis_gate`` (the hand analysis' proof against the gm bench), on
  the schematic gm curves of the input stage's sign-off run (fixture ``signoff_run``),
  handed over as a JSON file: the constant-gm FDA paper's square law and the analysis with NMOS and PMOS
  data swapped each fail it, their worst gm error far past the spec's
  ``benches.analysis.gm_tol``. The copy reads the characterisation tables the sign-off
  made (links to them in the copy's ``build/char/<key>/``): nothing is characterised again.
- ``lithe_tiler.flow.dummy_gate`` (every dummy biased from its own well), on the
  placements ``flow.write_netlists`` makes of the whole amplifier (``fda`` and its input
  stage), as the sign-off calls it: one dummy of each kind with a terminal off its net,
  and a tie rule that puts a whole group's dummies on the rail, each fail it, naming the
  dummy or the group.

The unpatched copy passes both gates (the copy alone changes nothing).
"""
import json
import os
import subprocess
import sys

import pytest

import faultlib
from lithe_tiler import charz, flow

ROOT = faultlib.ROOT
PROOF = faultlib.all_faults(kind="source", gate="flow.analysis_gate")
DUMMY = faultlib.all_faults(kind="source", gate="flow.dummy_gate")

#: run in the copy: the gate named by argv[1] ("proof" or "dummy"), its result as JSON
CHILD = r'''
import json, sys
from pathlib import Path
here = Path.cwd().resolve()
import lithe_tiler
assert Path(lithe_tiler.__file__).resolve().is_relative_to(here), lithe_tiler.__file__
from lithe_tiler import charz, flow
from lithe_tiler import spec as S
from lithe_tiler.design import load_design
from lithe_tiler.kit import load_kit
kit, spec = load_kit(), S.load_spec()
what, out = sys.argv[1], Path(sys.argv[2])
if what == "proof":
    want = Path(sys.argv[4])
    have = charz.table_dir(kit)
    if have.resolve() != want.resolve():
        sys.exit(f"the copy's tables would be {have}, not the linked {want}: not characterising")
    curves = json.loads(Path(sys.argv[3]).read_text())
    g = flow.analysis_gate(kit, spec, curves, load_design(kit, "input_stage"), workers=1)
else:
    nets = flow.write_netlists(kit, load_design(kit, "fda"), here / "net")
    g = flow.dummy_gate(nets["placements"])
out.write_text(json.dumps({"name": g.name, "ok": g.ok, "detail": g.detail, "data": g.data}))
print(("PASS" if g.ok else "FAIL"), g.name + ":", g.detail)
for ln in g.data.get("lines", []):
    print("  " + ln)
'''


def source_copy(kit, folder):
    """Copies of lithe_tiler/, designs/ and specs/ in ``folder``, and
    ``folder/build/char/<key>/`` holding links to the sign-off's characterisation tables
    (the folder :func:`lithe_tiler.charz.table_dir` names). Returns that table folder."""
    for d in ("lithe_tiler", "designs", "specs"):
        faultlib.copy_into(ROOT / d, folder)
    real = charz.table_dir(kit)
    tables = sorted(real.glob("*.pkl"))
    assert tables, f"no characterisation tables in {real.name}: run make characterise"
    link = folder / "build" / "char" / real.name
    link.mkdir(parents=True)
    for p in tables:
        (link / p.name).symlink_to(p)
    return link


def run_in_copy(folder, what, *args):
    """Run the gate ``what`` in the copy at ``folder`` (child Python, import path the
    copy); returns (gate dict, what the child printed)."""
    out = folder / f"{what}_gate.json"
    env = dict(os.environ, PYTHONPATH=str(folder), OMP_NUM_THREADS="1")
    p = subprocess.run([sys.executable, "-c", CHILD, what, str(out), *map(str, args)],
                       cwd=folder, env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    return json.loads(out.read_text()), p.stdout


@pytest.fixture(scope="module")
def curves_file(spec, signoff_run, tmp_path_factory):
    """The schematic gm curves of the input stage's sign-off run (one per point of the
    run's form and per post-layout point), as a JSON file."""
    curves = [c for c in signoff_run.info["curves"] if c["view"] == "schematic"]
    form = flow.spec_of(spec, signoff_run)
    pts = form.view_points(form.rows["gm_variation"], "schematic") + spec.points("postlayout")
    assert len(curves) == len({(p["mos"], float(p["vdd"]), float(p["temp"])) for p in pts})
    p = tmp_path_factory.mktemp("curves") / "curves.json"
    p.write_text(json.dumps(curves))
    return p


def _proof(kit, folder, curves_file, fault=None):
    link = source_copy(kit, folder)
    if fault is not None:
        changed = faultlib.plant(fault, folder)
        assert changed == [folder / "lithe_tiler" / "analysis.py"]
    return run_in_copy(folder, "proof", curves_file, link)


def _worst_gm(gate) -> float:
    w = gate["data"]["worst"]
    return max(w["gm_n"]["value"], w["gm_p"]["value"], w["gm_tot"]["value"])


def test_the_unpatched_copy_passes_the_proof(kit, spec, curves_file, tmp_path):
    gate, printed = _proof(kit, tmp_path, curves_file)
    print(printed)
    tol = float(spec.benches["analysis"]["gm_tol"])
    assert gate["name"] == "analysis_proof" and gate["ok"] is True, gate["detail"]
    assert _worst_gm(gate) <= tol
    assert len(gate["data"]["ran"]["points"]) == len(json.loads(curves_file.read_text()))
    assert gate["data"]["ran"]["model"] == "EKV currents, gm/Id from the kit's tables"


@pytest.mark.parametrize("fault", PROOF, ids=faultlib.ids(PROOF))
def test_planted_model_fault_fails_the_proof(kit, spec, curves_file, tmp_path, fault):
    """Each model fault fails the proof through the function the sign-off calls, its worst
    gm error (gm_n, gm_p or gm_tot) over twice the spec's gm_tol, and the gate prints it."""
    assert fault.expect_fail
    gate, printed = _proof(kit, tmp_path, curves_file, fault)
    print(fault.describe())
    print(printed)
    tol = float(spec.benches["analysis"]["gm_tol"])
    assert gate["name"] == "analysis_proof" and gate["ok"] is False, gate["detail"]
    assert all(n in (gate["name"], *gate["detail"].split()) for n in fault.names)
    worst = _worst_gm(gate)
    assert worst > 2 * tol, gate["detail"]
    assert f"{100 * worst:.1f} %" in gate["detail"]
    assert len(gate["data"]["ran"]["points"]) == len(json.loads(curves_file.read_text()))


def _dummy(folder, fault=None):
    for d in ("lithe_tiler", "designs", "specs"):
        faultlib.copy_into(ROOT / d, folder)
    if fault is not None:
        changed = faultlib.plant(fault, folder)
        # the tiler's dummy loop, or the tie rule of a device kind (kinds/<kind>.py)
        assert len(changed) == 1 and changed[0].parent.name in ("layout", "kinds")
    return run_in_copy(folder, "dummy")


def test_the_unpatched_copy_passes_the_dummy_gate(tmp_path):
    gate, printed = _dummy(tmp_path)
    print(printed)
    assert gate["name"] == "dummy_bias" and gate["ok"] is True, gate["detail"]
    assert gate["data"]["problems"] == []
    assert gate["detail"].startswith("578 dummies")


@pytest.mark.parametrize("fault", DUMMY, ids=faultlib.ids(DUMMY))
def test_planted_dummy_fault_fails_the_dummy_gate(tmp_path, fault):
    """One dummy (or one group's tie rule) off its own well fails the gate, which names that
    dummy (or group) and nothing else: every other dummy still passes."""
    assert fault.expect_fail and fault.names
    gate, printed = _dummy(tmp_path, fault)
    print(fault.describe())
    print(printed)
    assert gate["name"] == "dummy_bias" and gate["ok"] is False, gate["detail"]
    probs = gate["data"]["problems"]
    assert len(probs) == len(fault.names), probs
    for name, prob in zip(fault.names, probs):
        assert (f"dummy {name} " in prob) or (f"group {name} " in prob), (name, prob)
        assert prob in gate["detail"]
    assert gate["detail"].startswith(f"{len(probs)} of the dummy checks over 578 dummies fail: ")
