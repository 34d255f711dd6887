"""Modules import downward only. The package's layers, bottom first: the kit and the
specification (and the entry points' shared parser), the design, its placement and
netlists, simulation, the benches and analyses, the layout writer, the sign-off tools, the
sign-off path, the reports, the command line. Every import of every module, at its top or
inside a function, goes to its own layer or one below, and the graph has no cycle; nothing
imports the command line. A new module must be given its layer here."""
import ast
import graphlib
from pathlib import Path

PKG = Path(__file__).resolve().parent.parent / "lithe_tiler"

LAYERS = [
    ("specification", ["spec"]),
    ("plan geometry", ["layout.geom"]),
    ("device kinds", ["kinds.base", "kinds.*"]),
    ("kit, entry", ["kit", "entry"]),
    ("design", ["design"]),
    ("placement and netlist", ["layout.tiler", "netlist"]),
    ("simulation", ["sim"]),
    ("benches and analyses", ["amp", "gm", "charz", "analysis", "steps", "smallsig", "large",
                              "cmloop", "mc", "sizing"]),
    ("layout", ["layout.tcl", "layout.leaves", "layout.routing", "layout.cells"]),
    ("sign-off tools", ["signoff.drc", "signoff.lvs", "signoff.lvsnet",
                        "signoff.layout_check", "signoff.pex"]),
    ("sign-off path", ["flow", "cellcheck"]),
    ("reports", ["report"]),
    ("command line", ["__main__"]),
]


def modules() -> dict:
    out = {}
    for p in sorted(PKG.rglob("*.py")):
        rel = p.relative_to(PKG).with_suffix("")
        if rel.name == "__init__":
            continue
        out[".".join(rel.parts)] = p
    return out


def edges(mods: dict) -> dict:
    """{module: {modules of the package it imports}} (relative and absolute imports)."""
    out = {}
    for name, path in mods.items():
        pkg = name.split(".")[:-1]
        deps = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom):
                if node.level:
                    base = pkg[:len(pkg) - (node.level - 1)] if node.level > 1 else pkg
                    mod = ".".join(base + ([node.module] if node.module else []))
                elif (node.module or "").startswith("lithe_tiler"):
                    mod = node.module[len("lithe_tiler"):].lstrip(".")
                else:
                    continue
                for cand in [mod] + [f"{mod}.{a.name}".lstrip(".") for a in node.names]:
                    if cand in mods and cand != name:
                        deps.add(cand)
            elif isinstance(node, ast.Import):
                for a in node.names:
                    if a.name.startswith("lithe_tiler."):
                        cand = a.name[len("lithe_tiler."):]
                        if cand in mods:
                            deps.add(cand)
        out[name] = deps
    return out


def ranks(mods) -> dict:
    """{module: layer index}; ``pkg.*`` in a layer stands for every module of ``pkg`` not
    named elsewhere (a new device kind is one new file of ``kinds``)."""
    named = {m: i for i, (_, ms) in enumerate(LAYERS) for m in ms if not m.endswith(".*")}
    out = dict(named)
    for i, (_, ms) in enumerate(LAYERS):
        for m in ms:
            if m.endswith(".*"):
                pre = m[:-1]
                out.update({x: i for x in mods if x.startswith(pre) and x not in named})
    return out


def test_every_module_has_a_layer():
    mods = modules()
    placed = [m for _, ms in LAYERS for m in ms if not m.endswith(".*")]
    assert len(placed) == len(set(placed))               # each module once
    assert sorted(ranks(mods)) == sorted(mods)           # none left out, none unknown
    assert {"kinds.mos", "kinds.rppd", "kinds.cmim"} <= set(ranks(mods))


def test_imports_go_down_only_and_form_no_cycle():
    rank = ranks(modules())
    e = edges(modules())
    up = sorted(f"{a} ({LAYERS[rank[a]][0]}) imports {b} ({LAYERS[rank[b]][0]})"
                for a, bs in e.items() for b in bs if rank[b] > rank[a])
    assert up == []
    assert not [a for a, bs in e.items() if "__main__" in bs]
    graphlib.TopologicalSorter(e).prepare()          # raises CycleError on a cycle


def test_the_reader_sees_function_level_imports(tmp_path):
    """A planted upward import inside a function is found (the test can fail)."""
    src = (PKG / "kit.py").read_text() + "\n\ndef _late():\n    from .flow import Gate\n"
    (tmp_path / "kit.py").write_text(src)
    mods = dict(modules(), kit=tmp_path / "kit.py")
    assert "flow" in edges(mods)["kit"]
