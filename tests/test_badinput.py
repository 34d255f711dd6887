"""Bad input stops with one clear line and exit status 2, and leaves earlier results intact.

- the spec and the design files: malformed or empty YAML, an unknown key (a row, a corner
  set, a block, a bench block or one of its keys, ``unit:`` for ``units:``), a value of the
  wrong type (``1.0e9``, which YAML 1.1 reads as a string; ``limit: "80"``): one message at
  load time naming the key path, what was expected, the file and the line;
- a missing tool (ngspice, magic, klayout and the kit's KLayout Python): ``notool: <tool>``;
- an unknown kit: ``nokit: <name>``; the machine's own ``PDK`` naming another kit is said
  on stderr and is no error;
- a corrupt run file (``build/<cell>/signoff.json``): ``check`` and ``report`` name it and
  leave its bytes as they were;
- every entry point the Makefile calls: bad input exits 2 with one line on stderr and no
  traceback, before it writes anything; a tool that stops exits 1.

Every case runs on a temporary build root or output folder; none needs a sign-off run.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lithe_tiler import steps
from lithe_tiler import __main__ as cli
from lithe_tiler import charz, flow, sizing
from lithe_tiler import kit as K
from lithe_tiler import report as R
from lithe_tiler import spec as S
from lithe_tiler.design import DESIGNS, DesignError, load_design
from lithe_tiler.signoff import drc as D
from lithe_tiler.signoff import lvs as L
from lithe_tiler.signoff import pex as P

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPEC_TEXT = S.DEFAULT_SPEC.read_text()
STAGE_TEXT = (DESIGNS / "input_stage.yaml").read_text()


@pytest.fixture(autouse=True)
def _own_kit(monkeypatch):
    """The kit's own PDK, so that no notice line joins the one line a case checks."""
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.delenv("LITHE_KIT", raising=False)


def _one_line(err: str) -> str:
    lines = err.strip().splitlines()
    assert len(lines) == 1, err
    assert "Traceback" not in err
    return lines[0]


def _edit(text: str, old: str, new: str) -> tuple:
    """(text with ``old`` replaced once by ``new``, 1-based number of its first changed line)."""
    assert old in text, old
    out = text.replace(old, new, 1)
    a, b = text.splitlines(), out.splitlines()
    return out, next((i + 1 for i in range(len(b)) if i >= len(a) or a[i] != b[i]), None)


def _write(tmp_path, name: str, text: str) -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


# ------------------------------------------------------------------ 1. malformed or empty
@pytest.mark.parametrize("text,want", [
    ("", r"spec\.yaml is empty$"),
    ("# only a comment\n", r"spec\.yaml is empty$"),
    ("rows: [\n  - id: x\n", r"^not valid YAML: .* \(in .*spec\.yaml, line 2 column \d+\)$"),
    ("a: 1\n\tb: 2\n", r"^not valid YAML: .*'\\t'.* \(in .*spec\.yaml, line 2 column 1\)$"),
    ("- rows\n- benches\n", r"spec\.yaml: expected a mapping of keys at the top, got list"),
])
def test_malformed_or_empty_spec_stops_at_load_naming_file_and_line(tmp_path, capsys,
                                                                    monkeypatch, text, want):
    p = _write(tmp_path, "spec.yaml", text)
    with pytest.raises(S.SpecError) as e:
        S.load_spec(p)
    assert re.search(want, str(e.value)), str(e.value)
    monkeypatch.setattr(S, "DEFAULT_SPEC", p)
    assert cli.main(["check"]) == 2
    line = _one_line(capsys.readouterr().err)
    assert line.startswith("error: ") and re.search(want, line[len("error: "):]), line


def test_missing_spec_file_names_it(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(S, "DEFAULT_SPEC", tmp_path / "nospec.yaml")
    assert cli.main(["unmet"]) == 2
    assert _one_line(capsys.readouterr().err) == \
        f"error: spec file not found: {tmp_path / 'nospec.yaml'}"


@pytest.mark.parametrize("text,want", [
    ("", r"d\.yaml is empty$"),
    ("cell: x\npins: [a, b\n", r"^not valid YAML: .* \(in .*d\.yaml, line \d+ column \d+\)$"),
    ("just a string\n", r"d\.yaml: expected a mapping of keys at the top, got the string"),
])
def test_malformed_or_empty_design_stops_at_load_naming_file(kit, tmp_path, text, want):
    with pytest.raises(DesignError, match=want):
        load_design(kit, _write(tmp_path, "d.yaml", text))


def test_missing_design_file_names_it(kit, tmp_path):
    with pytest.raises(DesignError, match=r"^design file not found: .*nodesign\.yaml$"):
        load_design(kit, tmp_path / "nodesign.yaml")


# ------------------------------------------------------------------ 2. keys and types
PPD = next(x for x in SPEC_TEXT.splitlines() if x.startswith("    ppd: 50")) + "\n"
SPEC_CASES = {
    # name: (old, new, key path, what)
    "row key": ("    bench: loop_gain\n", "    bench: loop_gain\n    bnch: gm\n",
                "rows[dc_gain].bnch", "unknown key (known: id, text, unit, sense, limit, bench, "
                "corners, binding, views, reference, decision, out_of_reach); did you mean 'bench'?"),
    "corner set key": ("    temp: [-40, 27, 125]\n", "    temp: [-40, 27, 125]\n    tmep: [0]\n",
                       "corner_sets.pvt30.tmep", "unknown key (known: mos, vdd, temp, pairs, "
                       "points); did you mean 'temp'?"),
    "block key": ("    views: [schematic]\n  input_stage:",
                  "    views: [schematic]\n    veiws: [lvs]\n  input_stage:",
                  "blocks.fda.veiws", "unknown key (known: rows, views); did you mean 'views'?"),
    "bench block": ("  supply:\n    vcm_step", "  suply:\n    vcm_step", "benches.suply",
                    "unknown bench block (known: " + ", ".join(S.BENCH_KEYS)
                    + "); did you mean 'supply'?"),
    "bench key": (PPD, PPD + "    pdd: 50\n", "benches.loop_gain.pdd",
                  "unknown key (known: cl, fstart, fstop, ppd); did you mean 'ppd'?"),
    "yaml 1.1 float": ("fstop: 1.0e+9", "fstop: 1.0e9", "benches.loop_gain.fstop",
                       "expected a number, got the string '1.0e9' (YAML 1.1 reads 1.0e9 as a "
                       "string: write 1.0e+9)"),
    "quoted limit": ("    limit: 80\n", '    limit: "80"\n', "rows[dc_gain].limit",
                     "expected a number or null, got the string '80' (a number in quotes: "
                     "write it without them)"),
    "float count": ("    ppd: 50", "    ppd: 50.5", "benches.loop_gain.ppd",
                    "expected a whole number, got float 50.5"),
    "string bool": ("    binding: true\n", "    binding: 'yes'\n", "rows[dc_gain].binding",
                    "expected true or false, got the string 'yes'"),
    "bool number": ("    yield_min: 0.95", "    yield_min: true", "benches.mc.yield_min",
                    "expected a number, got bool True"),
    "duplicate key": (PPD, PPD + "    ppd: 60\n", "benches.loop_gain.ppd",
                      "key given twice"),
}


@pytest.mark.parametrize("case", sorted(SPEC_CASES))
def test_spec_key_or_type_past_the_schema_stops_naming_path_file_and_line(tmp_path, capsys,
                                                                         monkeypatch, case):
    old, new, path, what = SPEC_CASES[case]
    text, line = _edit(SPEC_TEXT, old, new)
    p = _write(tmp_path, "spec.yaml", text)
    want = f"{path}: {what} (in {p}, line {line})"
    with pytest.raises(S.SpecError) as e:
        S.load_spec(p)
    assert str(e.value) == want
    monkeypatch.setattr(S, "DEFAULT_SPEC", p)
    assert cli.main(["check"]) == 2
    assert _one_line(capsys.readouterr().err) == f"error: {want}"


@pytest.mark.parametrize("old,inside,past", [
    ("fstop: 1.0e+9", "fstop: 1000000000", "fstop: '1000000000'"),     # number, not a string
    ("fstop: 1.0e+9", "fstop: 1.0e+9", "fstop: 1.0e9"),                 # YAML 1.1 exponent
    ("    ppd: 50", "    ppd: 50", "    ppd: 50.0"),                     # whole number
    ("    yield_min: 0.95", "    yield_min: 1", "    yield_min: true"),  # an int is a number
    ("    limit: 80\n", "    limit: 80.0\n", '    limit: "80.0"\n'),
])
def test_each_type_gate_passes_just_inside_and_fails_just_past(tmp_path, old, inside, past):
    S.load_spec(_write(tmp_path, "in.yaml", _edit(SPEC_TEXT, old, inside)[0]))
    with pytest.raises(S.SpecError, match=r"expected (a|true)"):
        S.load_spec(_write(tmp_path, "past.yaml", _edit(SPEC_TEXT, old, past)[0]))


def test_missing_bench_key_and_missing_row_field_stop(tmp_path):
    text = re.sub(r"\n    ppd: 50[^\n]*", "", SPEC_TEXT, count=1)
    line = SPEC_TEXT.splitlines().index(next(x for x in SPEC_TEXT.splitlines()
                                             if x.startswith("  loop_gain:"))) + 1
    with pytest.raises(S.SpecError, match=rf"^benches\.loop_gain: missing key 'ppd' \(in .*, "
                                          rf"line {line}\)$"):
        S.load_spec(_write(tmp_path, "a.yaml", text))
    text = SPEC_TEXT.replace("    unit: dB\n", "", 1)
    with pytest.raises(S.SpecError, match=r"^rows\[dc_gain\]: missing key 'unit'"):
        S.load_spec(_write(tmp_path, "b.yaml", text))


def test_bench_keys_table_is_every_key_the_code_reads_and_the_spec_holds():
    """Each ``benches["<bench>"]["<key>"]`` the code reads is in BENCH_KEYS, and the real
    spec holds exactly the table's blocks and keys."""
    read = set()
    for f in (ROOT / "lithe_tiler").rglob("*.py"):
        read |= set(re.findall(r"""benches\[["'](\w+)["']\]\[["'](\w+)["']\]""", f.read_text()))
    assert read, "no bench keys found in the code"
    missing = sorted((b, k) for b, k in read if k not in S.BENCH_KEYS.get(b, {}))
    assert missing == []
    spec = S.load_spec()
    assert {b: set(v) for b, v in spec.benches.items()} == \
        {b: set(v) for b, v in S.BENCH_KEYS.items()}


DESIGN_CASES = {
    "unit for units": ("nf: 1, units: 12}", "nf: 1, unit: 12}", "devices.M1.unit",
                       "unknown key (known: kind, d, g, s, b, w, l, nf, units); did you mean "
                       "'units'?"),
    "width as string": ("w: 10.0, l: 1.0", "w: '10.0', l: 1.0", "devices.M1.w",
                        "expected a number, got the string '10.0' (a number in quotes: write it "
                        "without them)"),
    "units as float": ("nf: 1, units: 12}", "nf: 1, units: 12.5}", "devices.M1.units",
                       "expected a whole number, got float 12.5"),
    "net as number": ("d: dn1,   g: inp", "d: 7,   g: inp", "devices.M1.d",
                      "expected a string, got int 7"),
    "top key": ("groups:\n", "gropus:\n", "gropus", "unknown key (known: cell, pins, supply, "
                "devices, groups, operating, instances, rationale, predicted); did you mean "
                "'groups'?"),
    "operating float": ("  vb5: 1.1 ", "  vb5: 11e-1 ", "operating.vb5",
                        "expected a number, got the string '11e-1' (YAML 1.1 reads 11e-1 as a "
                        "string: write 11.0e-1)"),
    "supply key": ("supply: {pos: vdd, neg: vss}", "supply: {pos: vdd}", "supply",
                   "missing key 'neg'"),
    "device missing": ("  M1:  {kind: nmos, d: dn1,   g: inp,   s: tailn, b: vss, ",
                       "  M1:  {kind: nmos, d: dn1,   g: inp,   s: tailn, ",
                       "devices.M1", "missing key 'b'"),
}


@pytest.mark.parametrize("case", sorted(DESIGN_CASES))
def test_design_key_or_type_past_the_schema_stops_naming_path_file_and_line(kit, tmp_path,
                                                                             capsys, case):
    old, new, path, what = DESIGN_CASES[case]
    text, line = _edit(STAGE_TEXT, old, new)
    p = _write(tmp_path, "input_stage.yaml", text)
    want = f"{path}: {what} (in {p}, line {line})"
    with pytest.raises(DesignError) as e:
        load_design(kit, p)
    assert str(e.value) == want
    # the layout command, which takes a design file, stops on it before writing anything
    out = tmp_path / "out"
    assert cli.main(["layout", str(p), "--out", str(out)]) == 2
    assert _one_line(capsys.readouterr().err) == f"error: {want}"
    assert not out.exists()


def test_every_real_spec_and_design_file_loads(kit):
    S.load_spec()
    for p in sorted(DESIGNS.glob("*.yaml")) + sorted(CASES.glob("*.yaml")):
        load_design(kit, p)


def test_a_sub_cell_file_that_is_missing_is_named_with_the_instance_line(kit, tmp_path):
    text = (DESIGNS / "fda.yaml").read_text()
    bad, line = _edit(text, "IN: {cell: input_stage,", "IN: {cell: nokit_cell,")
    p = _write(tmp_path, "fda.yaml", bad)
    with pytest.raises(DesignError) as e:
        load_design(kit, p)
    assert re.fullmatch(rf"design file not found: .*designs/nokit_cell\.yaml \(in {re.escape(str(p))}"
                        rf", line {line}\)", str(e.value)), str(e.value)


# ------------------------------------------------------------------ 3. a missing tool
@pytest.fixture
def bare_path(tmp_path, monkeypatch):
    """PATH with none of the tools; ``link(tool)`` puts one back."""
    b = tmp_path / "bin"
    b.mkdir()
    monkeypatch.setenv("PATH", str(b))

    def link(tool):
        (b / tool).symlink_to(shutil.which(tool, path=_REAL_PATH))
    return link


_REAL_PATH = os.environ.get("PATH", "")


def _forbid(monkeypatch, obj, name):
    """Replace ``obj.name`` by a function that fails the test if it is reached."""
    def reached(*a, **k):
        raise AssertionError(f"{name} ran after bad input")
    monkeypatch.setattr(obj, name, reached)


@pytest.mark.parametrize("tool", ["ngspice", "magic", "klayout"])
def test_need_tools_names_the_missing_one(kit, bare_path, tool):
    for t in K.TOOLS:
        if t != tool:
            bare_path(t)
    with pytest.raises(K.NoTool, match=rf"^notool: {tool} \(not on PATH\)$"):
        kit.need_tools(*K.TOOLS)
    bare_path(tool)
    kit.need_tools(*K.TOOLS)                      # all there: passes


def test_klayout_python_missing_or_without_klayout_is_named(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "nokit_python"))
    with pytest.raises(K.NoTool, match=r"^notool: klayout \(the kit's KLayout Python "
                                       r"\$PYTHON_EXE=.*nokit_python is not there\)$"):
        kit.need_tools("klayout")
    fake = tmp_path / "python_without_klayout"
    fake.write_text("#!/bin/sh\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(fake))
    with pytest.raises(K.NoTool, match=r"cannot import klayout\.db\)$"):
        kit.need_tools("klayout")


@pytest.mark.parametrize("argv,have,tool", [
    (["signoff"], (), "ngspice"),
    (["signoff", "--cell", "input_stage"], ("ngspice",), "magic"),
    (["signoff", "--cell", "input_stage"], ("ngspice", "magic"), "klayout"),
    (["mc"], (), "ngspice"),
    (["analysis"], (), "ngspice"),
])
def test_cli_stops_on_a_missing_tool_before_writing(bare_path, tmp_path, monkeypatch, capsys,
                                                    argv, have, tool):
    for t in have:
        bare_path(t)
    monkeypatch.setattr(steps, "BUILD", tmp_path / "build")
    for name in ("signoff", "write_netlists", "mc_step"):
        _forbid(monkeypatch, flow, name)
    _forbid(monkeypatch, charz, "characterise")
    assert cli.main(argv) == 2
    assert _one_line(capsys.readouterr().err) == f"notool: {tool} (not on PATH)"
    assert not (tmp_path / "build").exists()


def test_schematic_signoff_needs_no_layout_tool(bare_path, tmp_path, monkeypatch, capsys):
    bare_path("ngspice")
    seen = {}

    def fake_signoff(kit, spec, cell, workers, with_layout, mc_n, design=None, form="full"):
        seen.update(cell=cell, with_layout=with_layout, form=form)
        raise K.NoKit("nokit", "stand-in: the sign-off was reached")
    monkeypatch.setattr(flow, "signoff", fake_signoff)
    assert cli.main(["signoff", "--cell", "input_stage", "--no-layout"]) == 2
    assert seen == {"cell": "input_stage", "with_layout": False, "form": "full"}
    assert "stand-in" in capsys.readouterr().err


# ------------------------------------------------------------------ 4. the kit
def test_unknown_kit_stops_every_entry_point_with_nokit(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("LITHE_KIT", "nokit")
    want = "nokit: nokit (unknown kit; known: ihp-sg13g2)"
    for main, argv in ((cli.main, ["unmet"]), (cli.main, ["signoff"]),
                       (cli.main, ["layout", "input_stage", "--out", str(tmp_path / "o")]),
                       (D.main, [str(tmp_path / "x.gds")]),
                       (L.main, [str(tmp_path / "x.gds"), str(tmp_path / "x.cdl")]),
                       (P.main, ["input_stage", "--out", str(tmp_path / "o")]),
                       (charz.main, []), (sizing.main, [])):
        assert main(argv) == 2, main
        assert _one_line(capsys.readouterr().err) == want, main
    assert not (tmp_path / "o").exists()


def test_machine_pdk_naming_another_kit_is_said_not_an_error(monkeypatch, capsys):
    monkeypatch.setattr(K, "_PDK_SAID", set())
    monkeypatch.setenv("PDK", "nokit")
    kit = K.load_kit()
    assert kit.name == "ihp-sg13g2" and kit.env()["PDK"] == "ihp-sg13g2"
    assert capsys.readouterr().err == ("PDK=nokit names another kit; using ihp-sg13g2 (the "
                                       "default) and setting PDK for the tools\n")
    K.load_kit()                                  # said once per process
    assert capsys.readouterr().err == ""
    monkeypatch.setattr(K, "_PDK_SAID", set())
    monkeypatch.setenv("PDK", "ihp-sg13g2")       # the kit's own: nothing said
    K.load_kit()
    assert capsys.readouterr().err == ""


# ------------------------------------------------------------------ 5. a corrupt run file
def _valid_run_json(kit, spec) -> str:
    run = flow.SignoffRun(cell="fda", measurements=[
        S.Measurement("dc_gain", 100.0, {"mos": "tt", "vdd": 3.3, "temp": 27.0})],
        gates=[flow.Gate("dummy_bias", True, "ok")])
    run.info.update(inputs=flow.inputs_of(load_design(kit, "fda"), spec), started="t0",
                    finished="t1", views=["schematic"])
    return json.dumps(run.to_json(), indent=1)


def _corrupt(good: str) -> dict:
    d = json.loads(good)
    out = {"truncated": good[: len(good) // 2].encode(), "empty": b"",
           "not json": b"{not json", "binary": b"\xff\xfe\x00garbage",
           "a list": b"[]"}
    for name, edit in (("no measurements", lambda x: x.pop("measurements")),
                       ("info a list", lambda x: x.update(info=[])),
                       ("value a string", lambda x: x["measurements"][0].update(value="100")),
                       ("gate ok a string", lambda x: x["gates"][0].update(ok="yes")),
                       ("unknown field", lambda x: x["measurements"][0].update(unit="dB")),
                       ("another cell", lambda x: x.update(cell="input_stage"))):
        dd = json.loads(json.dumps(d))
        edit(dd)
        out[name] = json.dumps(dd).encode()
    return out


@pytest.fixture
def build_root(tmp_path, monkeypatch):
    """A temporary build root (and reports folder): build/fda and build/input_stage are
    never touched."""
    monkeypatch.setattr(steps, "BUILD", tmp_path / "build")
    monkeypatch.setattr(steps, "ROOT", tmp_path)
    monkeypatch.setattr(R, "REPORTS", tmp_path / "reports")
    return tmp_path / "build"


def test_a_valid_run_file_is_read(kit, spec, build_root):
    p = build_root / "fda" / "signoff.json"
    p.parent.mkdir(parents=True)
    p.write_text(_valid_run_json(kit, spec))
    run = flow.load_run("fda")
    assert run.cell == "fda" and run.measurements[0].value == 100.0
    assert flow.load_run("input_stage") is None


@pytest.mark.parametrize("command", ["check", "report", "unmet", "release"])
def test_corrupt_run_file_stops_naming_it_and_stays_byte_for_byte(kit, spec, build_root, capsys,
                                                                  command):
    p = build_root / "fda" / "signoff.json"
    p.parent.mkdir(parents=True)
    for name, data in _corrupt(_valid_run_json(kit, spec)).items():
        p.write_bytes(data)
        argv = [command] + (["r9"] if command == "release" else [])
        assert cli.main(argv) == 2, name
        line = _one_line(capsys.readouterr().err)
        assert line.startswith("error: build/fda/signoff.json is not a sign-off run ("), (name, line)
        assert p.read_bytes() == data, name
        assert sorted(x.name for x in build_root.rglob("*")) == ["fda", "signoff.json"]
    assert not (build_root.parent / "reports").exists()


# ------------------------------------------------------------------ 6. every entry point
def test_bad_command_line_is_one_line_exit_2(capsys):
    for main, argv in ((cli.main, ["nokit_command"]), (cli.main, ["mc", "--workers", "0"]),
                       (cli.main, ["mc", "--n", "-1"]), (D.main, []), (L.main, ["a.gds"]),
                       (D.main, ["a.gds", "--mp", "0"]), (P.main, []),
                       (cli.main, ["layout", "input_stage", "--out"]),
                       (charz.main, ["--workers", "0"]), (sizing.main, ["--nokit"])):
        with pytest.raises(SystemExit) as e:
            main(argv)
        assert e.value.code == 2, argv
        assert "(--help lists the arguments)" in _one_line(capsys.readouterr().err), argv


def test_bad_design_stops_signoff_and_mc_before_writing(tmp_path, monkeypatch, capsys, kit):
    designs = tmp_path / "designs"
    designs.mkdir()
    shutil.copy(DESIGNS / "input_stage.yaml", designs)
    bad, line = _edit((DESIGNS / "fda.yaml").read_text(), "  M9:    {kind: pmos,",
                      "  M9:    {knd: pmos,")
    (designs / "fda.yaml").write_text(bad)
    monkeypatch.setattr("lithe_tiler.design.DESIGNS", designs)
    monkeypatch.setattr(steps, "BUILD", tmp_path / "build")
    for name in ("signoff", "write_netlists"):
        _forbid(monkeypatch, flow, name)
    for argv in (["signoff"], ["mc"]):
        assert cli.main(argv) == 2
        assert _one_line(capsys.readouterr().err).startswith(
            "error: devices.M9.knd: unknown key (known: kind, ")
    assert not (tmp_path / "build").exists()


def test_drc_and_lvs_bad_input_leave_the_run_folder(tmp_path, monkeypatch, capsys):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / "earlier.lyrdb").write_text("earlier result\n")
    gds, cdl = tmp_path / "c.gds", tmp_path / "c.cdl"
    assert D.main([str(gds), "--run-dir", str(run_dir)]) == 2
    assert _one_line(capsys.readouterr().err) == f"error: no layout file {gds}"
    gds.write_bytes(b"")
    assert L.main([str(gds), str(cdl), "--run-dir", str(run_dir)]) == 2
    assert _one_line(capsys.readouterr().err) == f"error: no netlist file {cdl}"
    cdl.write_text("* netlist\n.subckt other a b\n.ends\n")
    assert L.main([str(gds), str(cdl), "--run-dir", str(run_dir)]) == 2
    assert _one_line(capsys.readouterr().err) == f"error: {cdl} has no .subckt c"
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "nokit_python"))
    assert D.main([str(gds), "--run-dir", str(run_dir)]) == 2
    assert _one_line(capsys.readouterr().err).startswith("notool: klayout (the kit's KLayout")
    assert [p.name for p in run_dir.iterdir()] == ["earlier.lyrdb"]


def test_a_tool_that_stops_exits_1(tmp_path, monkeypatch, capsys):
    gds = tmp_path / "c.gds"
    gds.write_bytes(b"")

    def stops(*a, **k):
        raise D.DrcError("the deck stopped (exit 3)")
    monkeypatch.setattr(D, "run_drc", stops)
    assert D.main([str(gds), "--run-dir", str(tmp_path / "run")]) == 1
    assert _one_line(capsys.readouterr().err) == "FAIL DrcError: the deck stopped (exit 3)"


def test_pex_and_layout_bad_input(tmp_path, capsys, bare_path):
    out = tmp_path / "out"
    tiny = str(CASES / "pex_tiny.yaml")
    assert P.main(["pex_tiny", "--design", tiny, "--layout", str(tmp_path / "nolayout"),
                   "--out", str(out)]) == 2
    assert _one_line(capsys.readouterr().err) == \
        f"error: layout not found: {tmp_path / 'nolayout'}"
    assert P.main(["other", "--design", tiny, "--layout", str(tmp_path), "--out", str(out)]) == 2
    assert _one_line(capsys.readouterr().err) == \
        "error: design pex_tiny.yaml is for cell pex_tiny, not other"
    (tmp_path / "pex_tiny.gds").write_bytes(b"")
    assert P.main(["pex_tiny", "--design", tiny, "--layout", str(tmp_path), "--out", str(out)]) == 2
    assert _one_line(capsys.readouterr().err) == "notool: magic (not on PATH)"
    assert cli.main(["layout", "fda", "--out", str(out)]) == 2
    assert _one_line(capsys.readouterr().err).startswith("error: fda: its floorplan is not built yet")
    assert cli.main(["layout", str(CASES / "rc_cell.yaml"), "--out", str(out)]) == 2
    assert _one_line(capsys.readouterr().err) == "notool: magic (not on PATH)"
    assert cli.main(["layout", "input_stage", "--out", str(out)]) == 2
    assert _one_line(capsys.readouterr().err) == "notool: magic (not on PATH)"
    assert not out.exists()


def test_charz_and_sizing_stop_on_a_missing_ngspice_before_writing(bare_path, monkeypatch,
                                                                   capsys):
    _forbid(monkeypatch, charz, "characterise")
    _forbid(monkeypatch, charz, "write_cases")
    _forbid(monkeypatch, sizing, "write_all")
    for main in (charz.main, sizing.main):
        assert main([]) == 2
        assert _one_line(capsys.readouterr().err) == "notool: ngspice (not on PATH)"


@pytest.mark.parametrize("module,args,env,want", [
    ("lithe_tiler", ["check", "--cell", "nokit_block"], {},
     "error: no block 'nokit_block' in fda.yaml (blocks: fda, input_stage)"),
    ("lithe_tiler", ["signoff"], {"LITHE_KIT": "nokit"}, "nokit: nokit (unknown kit; known: ihp-sg13g2)"),
    ("lithe_tiler", ["layout", "input_stage", "--out", "{tmp}/o"], {"PATH": "{tmp}"},
     "notool: magic (not on PATH)"),
    ("lithe_tiler.signoff.drc", ["{tmp}/none.gds"], {}, "error: no layout file {tmp}/none.gds"),
    ("lithe_tiler.signoff.lvs", ["{tmp}/none.gds", "{tmp}/none.cdl"], {},
     "error: no layout file {tmp}/none.gds"),
    ("lithe_tiler.signoff.pex", ["input_stage", "--layout", "{tmp}/none", "--out", "{tmp}/o"], {},
     "error: layout not found: {tmp}/none"),
    ("lithe_tiler.charz", [], {"PATH": "{tmp}"}, "notool: ngspice (not on PATH)"),
    ("lithe_tiler.sizing", [], {"LITHE_KIT": "nokit"}, "nokit: nokit (unknown kit; known: ihp-sg13g2)"),
])
def test_each_makefile_entry_point_as_a_process(tmp_path, module, args, env, want):
    """One line on stderr, exit 2, no traceback, nothing written."""
    (tmp_path / "empty.yaml").write_text("")
    e = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(ROOT))
    e.pop("LITHE_KIT", None)
    e.update({k: v.format(tmp=tmp_path) for k, v in env.items()})
    p = subprocess.run([sys.executable, "-m", module] + [a.format(tmp=tmp_path) for a in args],
                       cwd=ROOT, env=e, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 2, p.stderr
    assert _one_line(p.stderr) == want.format(tmp=tmp_path)
    assert not (tmp_path / "o").exists()


def test_the_machine_pdk_is_said_once_as_a_process(tmp_path):
    e = dict(os.environ, PDK="nokit", PYTHONPATH=str(ROOT))
    e.pop("LITHE_KIT", None)
    p = subprocess.run([sys.executable, "-m", "lithe_tiler.signoff.drc", str(tmp_path / "n.gds")],
                       cwd=ROOT, env=e, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 2
    assert p.stderr.splitlines() == [
        "PDK=nokit names another kit; using ihp-sg13g2 (the default) and setting PDK for the "
        "tools", f"error: no layout file {tmp_path / 'n.gds'}"]
