"""The planted faults themselves: every file under ``tests/faults/`` is a well-formed patch
whose first line says it is a deliberate test bug and what the bug is (``# deliberate test
bug: <what>``), its header names its target, the gate that must catch it, the limit and the
planted value, its gate is a function of the project, and some test applies it (the
collected test ids of the whole suite name every fault file). The product carries no
fault: no function of ``lithe_tiler`` takes a fault, law or ring switch, and no module
holds a fault table or a wrong-on-purpose model."""
import ast
import importlib
import re
import subprocess
import sys
from pathlib import Path

import pytest

import faultlib

ROOT = Path(__file__).resolve().parent.parent
PKG = ROOT / "lithe_tiler"


def test_every_fault_file_is_complete():
    faults = faultlib.all_faults()
    assert len(faults) >= 20, [f.name for f in faults]
    for f in faults:
        assert f.files, f"{f.path.name}: no +++ line"
        gate = f.head["gate"]
        mod, _, fn = gate.rpartition(".")
        assert mod.startswith("lithe_tiler"), gate
        assert callable(getattr(importlib.import_module(mod), fn)), gate
        if f.kind == "design":
            assert all((ROOT / "designs" / p).is_file() for p in f.files), f.files
        if f.kind == "record":
            assert all((ROOT / "reports" / p).is_file() for p in f.files), f.files
        if f.kind == "source":
            assert all(p.startswith("lithe_tiler/") and (ROOT / p).is_file() for p in f.files)
        if f.expect_fail:
            assert f.head["planted"] and f.head["limit"], f.path.name


def test_every_fault_file_first_says_it_is_a_deliberate_test_bug():
    """Every file in tests/faults/ (whatever its name): a patch, its first line
    ``# deliberate test bug: <what>`` with <what> said (not blank), read as its fault."""
    files = sorted(p for p in faultlib.FAULTS.iterdir())
    assert len(files) >= 20, files
    for p in files:
        assert p.is_file() and p.suffix == ".patch", p.name
        first = p.read_text().splitlines()[0]
        assert first.startswith("# deliberate test bug:"), f"{p.name}: {first[:60]!r}"
        what = first[len("# deliberate test bug:"):].strip()
        assert len(what) >= 10 and re.search(r"[a-z]{3}", what), f"{p.name}: {what!r}"
        assert faultlib.load(p).head["fault"] == what, p.name
    assert [f.path for f in faultlib.all_faults()] == files


@pytest.mark.parametrize("first", [
    "# fault: the first line names the key, not a deliberate test bug",
    "# deliberate test bug:",
    "# deliberate test bug:    ",
    "# deliberate test bugs: a near miss",
    "deliberate test bug: not a comment",
    "",
])
def test_a_first_line_not_saying_deliberate_test_bug_is_refused(tmp_path, first):
    p = tmp_path / "x.patch"
    p.write_text(f"{first}\n# target: design a.txt\n# gate: lithe_tiler.flow.drc_gate\n"
                 "# limit: l\n# planted: p\n# expect: fail\n--- a.txt\n+++ a.txt\n")
    with pytest.raises(ValueError, match="first line"):
        faultlib.load(p)


def test_the_header_ends_where_patch_finds_the_diff(tmp_path):
    """A header line not starting with ``#`` before the diff, a second ``fault`` beside the
    first line, or a ``--- `` line without its ``+++ `` line is refused."""
    good = ("# deliberate test bug: one line changed\n# target: design a.txt\n"
            "# gate: lithe_tiler.flow.drc_gate\n# limit: l\n# planted: p\n# expect: fail\n")
    diff = "--- a.txt\n+++ a.txt\n@@ -1 +1 @@\n-one\n+1\n"
    p = tmp_path / "x.patch"
    p.write_text(good + diff)
    assert faultlib.load(p).head["fault"] == "one line changed"
    for text, msg in ((good + "a stray line\n" + diff, "does not start with '#'"),
                      (good + "# fault: said twice\n" + diff, "not by a 'fault' key"),
                      (good + "--- a.txt\n@@ -1 +1 @@\n", "without '\\+\\+\\+ '")):
        p.write_text(text)
        with pytest.raises(ValueError, match=msg):
            faultlib.load(p)


def test_a_header_missing_a_key_is_refused(tmp_path):
    p = tmp_path / "x.patch"
    p.write_text("# deliberate test bug: f\n# target: layout input_stage\n# gate: lithe_tiler.flow.drc_gate\n"
                 "# limit: M1.b\n# expect: fail\n--- a\n+++ a\n")
    with pytest.raises(ValueError, match="header lacks planted"):
        faultlib.load(p)
    p.write_text(p.read_text().replace("# expect: fail", "# planted: 1\n# expect: maybe"))
    with pytest.raises(ValueError, match="expect must be fail or pass"):
        faultlib.load(p)


def test_a_patch_that_no_longer_applies_stops_its_test(tmp_path):
    (tmp_path / "a.txt").write_text("one\ntwo\nthree\n")
    head = {"fault": "f", "target": "design a.txt", "gate": "lithe_tiler.flow.drc_gate",
            "limit": "l", "planted": "p", "expect": "fail"}
    p = tmp_path / "f.patch"
    p.write_text(faultlib.make_patch("one\ntwo\nthree\n", "one\n2\nthree\n", "a.txt", head))
    f = faultlib.load(p)
    assert faultlib.plant(f, tmp_path) == [tmp_path / "a.txt"]
    assert (tmp_path / "a.txt").read_text() == "one\n2\nthree\n"
    with pytest.raises(AssertionError, match="does not apply"):
        faultlib.plant(f, tmp_path)              # already planted: the context is gone
    with pytest.raises(AssertionError, match="never in the project's own files"):
        faultlib.plant(f, ROOT / "designs")


def test_some_test_applies_every_fault_file():
    """The whole suite's collected ids (pytest --collect-only) name every fault file."""
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q",
                        "-p", "no:cacheprovider", str(ROOT / "tests")],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    ids = [ln for ln in p.stdout.splitlines() if "::" in ln]
    for f in faultlib.all_faults():
        hit = [i for i in ids if re.search(rf"[\[-]{re.escape(f.name)}[\]-]", i)]
        assert hit, f"no test applies {f.path.name}"


def _signatures():
    for path in sorted(PKG.rglob("*.py")):
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
                a = node.args
                for arg in a.posonlyargs + a.args + a.kwonlyargs:
                    yield path.relative_to(ROOT), node.name, arg.arg


def test_the_product_has_no_fault_switch():
    bad = [(str(p), fn, a) for p, fn, a in _signatures()
           if a in ("fault", "faults", "law") or (a == "ring" and fn in ("place_design", "tile_group"))]
    assert bad == []
    text = {p: p.read_text() for p in PKG.rglob("*.py")}
    for p, t in text.items():
        assert not re.search(r"^FAULTS\s*=|def apply_fault|class SquareLaw|class Swapped|"
                             r"def fake_kit|--fault", t, re.M), p
