"""Everything lithe-tiler knows about a process kit lives here.

Only this module knows paths, layer numbers, model-library sections and design-rule
values. Rule values are read from the kit's own rule table
(``libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json``) and keyed by
the kit's rule id with the dot written as an underscore (``M1.b`` -> ``M1_b``).
GDS layer numbers are read from the kit's KLayout layer properties (``sg13g2.lyp``).

An unknown or absent kit stops with ``NoKit("nokit: <name> ...")``.

Units: lengths in micrometres, voltages in volts, temperatures in degrees C.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .kinds.base import Device, kit_devices  # noqa: F401 (Device re-exported)


class NoKit(RuntimeError):
    """The requested process kit is unknown or not installed. Message starts ``nokit:``."""

    def __init__(self, name: str, why: str):
        self.name = name
        super().__init__(f"nokit: {name} ({why})")


class NoTool(RuntimeError):
    """A program a command needs (ngspice, magic, klayout and the kit's KLayout Python) is
    not there. Message starts ``notool:`` and names it."""

    def __init__(self, tool: str, why: str):
        self.tool = tool
        super().__init__(f"notool: {tool} ({why})")


#: the programs :meth:`Kit.need_tools` knows how to look for
TOOLS = ("ngspice", "magic", "klayout")


@dataclass(frozen=True)
class Corner:
    """One model corner: our name -> (library file, section)."""
    name: str
    lib: str
    section: str


@dataclass
class Kit:
    """A process kit: paths, corners, devices, rules and layers.

    Rules are in um keyed ``<RULE>_<sub>`` exactly as the kit's table spells them.
    """
    name: str
    root: Path | None
    devices: dict
    mos_corners: dict
    res_corners: dict
    cap_corners: dict
    rules: dict = field(default_factory=dict)
    layers: dict = field(default_factory=dict)

    # ---- paths (a kit without a root folder has no files: NoKit) ----
    def path(self, *parts) -> Path:
        if self.root is None:
            raise NoKit(self.name, "the kit has no files")
        return self.root.joinpath(*parts)

    @property
    def models_dir(self) -> Path:
        return self.path("libs.tech", "ngspice", "models")

    @property
    def spiceinit(self) -> Path:
        return self.path("libs.tech", "ngspice", ".spiceinit")

    @property
    def magicrc(self) -> Path:
        return self.path("libs.tech", "magic", f"{self.name}.magicrc")

    @property
    def drc_script(self) -> Path:
        return self.path("libs.tech", "klayout", "tech", "drc", "run_drc.py")

    @property
    def lvs_script(self) -> Path:
        return self.path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")

    @property
    def netgen_setup(self) -> Path:
        return self.path("libs.tech", "netgen", f"{self.name}_setup.tcl")

    @property
    def mos_model_files(self) -> tuple:
        """The HV MOS model library files the device characterisation depends on:
        the corner library, the subckt definitions and the model cards."""
        return tuple(self.models_dir / f for f in
                     ("cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib"))

    @property
    def psp_osdi(self) -> Path:
        """The PSP 103 OSDI binary that the kit's ``.spiceinit`` loads (``$PDK_ROOT`` and
        ``$PDK`` expanded), as named there."""
        text = self.spiceinit.read_text()
        m = re.search(r"^\s*osdi\s+'?([^'\s]*/psp103\.osdi)'?", text, re.MULTILINE)
        if not m:
            raise NoKit(self.name, "its .spiceinit loads no psp103.osdi")
        p = m.group(1).replace("$PDK_ROOT", str(self.root.parent)).replace("$PDK", self.name)
        return Path(p)

    def _subckt_body(self, lib: str, model: str) -> str:
        """The text of subckt ``model`` in the kit's model file ``lib``; NoKit without it."""
        text = (self.models_dir / lib).read_text()
        m = re.search(rf"^\.subckt\s+{model}\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.I)
        if not m:
            raise NoKit(self.name, f"no subckt {model} in {lib}")
        return m.group(1)

    def _mos_subckt_body(self, kind: str) -> str:
        """The text of the kit's HV MOS subckt of ``kind`` in ``sg13g2_moshv_mod.lib``."""
        return self._subckt_body("sg13g2_moshv_mod.lib", self.devices[kind].model)

    def mos_inner_instance(self, kind: str) -> str:
        """Name of the compact-model (OSDI) instance inside the kit's HV MOS subckt, lower
        case (``nsg13_hv_nmos``): its operating-point values read as
        ``@n.<x instance>.<this>[gm]``. Read from the subckt in ``sg13g2_moshv_mod.lib``."""
        inst = re.search(r"^\s*(N\S+)\s", self._mos_subckt_body(kind), re.MULTILINE)
        if not inst:
            raise NoKit(self.name, f"subckt {self.devices[kind].model} holds no OSDI (N) instance")
        return inst.group(1).lower()

    def mos_inner_model(self, kind: str) -> str:
        """Name of the compact model (``.model``) the OSDI instance inside the kit's HV MOS
        subckt uses, lower case (``sg13g2_hv_nmos_psp``): its parameters read as
        ``@<x instance>:<this>[efo]``. The fifth word of the subckt's first N line."""
        inst = re.search(r"^\s*N\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)",
                         self._mos_subckt_body(kind), re.MULTILINE)
        if not inst:
            raise NoKit(self.name, f"subckt {self.devices[kind].model} holds no OSDI (N) instance")
        return inst.group(1).lower()

    def res_inner_instance(self) -> str:
        """Name of the compact-model (OSDI, r3_cmc) instance inside the kit's resistor
        subckt (``devices["res"]``), lower case (``nr1``): its operating-point values read
        as ``@n.<x instance>.<this>[r_ac]`` (Ohm). Read from ``resistors_mod.lib``."""
        model = self.devices["res"].model
        inst = re.search(r"^\s*(N\S+)\s", self._subckt_body("resistors_mod.lib", model),
                         re.MULTILINE)
        if not inst:
            raise NoKit(self.name, f"subckt {model} holds no OSDI (N) instance")
        return inst.group(1).lower()

    def rule(self, rule_id: str) -> float:
        """Value of a design rule in um, by the kit's id (``"M1.b"`` or ``"M1_b"``)."""
        key = rule_id.replace(".", "_")
        if key not in self.rules:
            raise KeyError(f"rule {rule_id} is not in the {self.name} rule table")
        return float(self.rules[key])

    def corner(self, name: str, mismatch: bool = False) -> Corner:
        """MOS corner by our name (tt, ss, ff, sf, fs); ``mismatch`` picks ``_mismatch``."""
        if name not in self.mos_corners:
            raise KeyError(f"corner {name!r} is not one of {sorted(self.mos_corners)}")
        c = self.mos_corners[name]
        if mismatch:
            return Corner(name + "_mm", c.lib, c.section + "_mismatch")
        return c

    #: the ways a bench can load the models: the corner alone, the corner with local
    #: (per-device) mismatch, or global (process) and local variation together
    VARIATIONS = (None, "local", "global+local")

    def model_block(self, mos: str, res: str, cap: str, variation: str | None = None) -> str:
        """The deck lines that load the MOS, RES and CAP models of one point.

        ``variation`` None: ``.lib <corner file> <section>`` of each (``mos_tt``,
        ``res_typ``, ``cap_typ``); ``"local"``: their ``_mismatch`` sections (every leaf
        draws its own local variation); ``"global+local"``: a section the project makes
        from the kit's own two (the kit has none that holds both): the body of the
        ``_stat`` section (its ``_norm`` parameters and its statistics file, whose
        ``gauss`` draws set the process parameters) with the plain section's model
        includes replaced by the ``_mismatch`` section's ones. Only the corners the kit
        has a ``_stat`` section of (tt, typ) have it; others raise KeyError. Included
        files are named by absolute path. The draws happen when ngspice parses the deck:
        a bench re-draws them with ``setseed N`` then ``mc_source``."""
        if variation not in self.VARIATIONS:
            raise ValueError(f"variation {variation!r} is not one of {self.VARIATIONS}")
        out = []
        for c in (self.corner(mos), self.res_corners[res], self.cap_corners[cap]):
            lib = self.models_dir / c.lib
            if not lib.exists():
                raise NoKit(self.name, f"missing {c.lib}")
            if variation is None:
                out.append(f".lib {lib} {c.section}")
            elif variation == "local":
                out.append(f".lib {lib} {c.section}_mismatch")
            else:
                out += [f"* {c.section}: {c.section}_stat with the models of "
                        f"{c.section}_mismatch (global and local variation)"]
                out += self._stat_mismatch(lib, c.section)
        return "\n".join(out)

    def _stat_mismatch(self, lib: Path, section: str) -> list:
        """Lines of ``section``'s global+local section (see :meth:`model_block`)."""
        secs = _lib_sections(lib.read_text())
        for need in (section, section + "_stat", section + "_mismatch"):
            if need not in secs:
                raise KeyError(f"{lib.name} has no section {need} (global and local "
                               f"variation exist for the typical corners only)")
        inc = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.IGNORECASE)
        plain = {m.group(1) for ln in secs[section] if (m := inc.match(ln))}
        mism = [m.group(1) for ln in secs[section + "_mismatch"] if (m := inc.match(ln))]
        out, placed = [], False
        for ln in secs[section + "_stat"]:
            m = inc.match(ln)
            if m and m.group(1) in plain:
                if not placed:
                    out += [f".include {lib.parent / f}" for f in mism]
                    placed = True
                continue
            out.append(f".include {lib.parent / m.group(1)}" if m else ln.strip())
        if not placed:
            raise KeyError(f"{lib.name}: section {section}_stat includes none of "
                           f"{section}'s model files")
        return [ln for ln in out if ln]

    def mos_mismatch(self, kind: str) -> dict:
        """Local-mismatch coefficients of an HV MOS from the kit's mismatch library:
        ``delvto`` in V*um (sigma of Vth = delvto / sqrt(W*L in um^2)) and ``factuo``
        (relative sigma of mobility, same area law)."""
        text = (self.models_dir / "sg13g2_moshv_mismatch.lib").read_text()
        out = {}
        for key in ("delvto", "factuo"):
            m = re.search(rf"\.param\s+sg13g2_hv_{kind}_{key}_mm\s*=\s*([0-9.eE+-]+)", text)
            if not m:
                raise NoKit(self.name, f"no {kind} {key} mismatch parameter in the model library")
            out[key] = float(m.group(1))
        return out

    def env(self) -> dict:
        """Process environment for ngspice, magic and the KLayout decks."""
        e = dict(os.environ)
        e["PDK"] = self.name
        if self.root is not None:
            e["PDK_ROOT"] = str(self.root.parent)
        e.setdefault("OMP_NUM_THREADS", "1")
        return e

    def need_tools(self, *tools: str) -> None:
        """Raise NoTool naming the first of ``tools`` (:data:`TOOLS`) missing from the
        environment the tools run in (:meth:`env`): ``ngspice`` and ``magic`` on ``PATH``;
        ``klayout`` on ``PATH`` and the kit's KLayout Python (``$PYTHON_EXE``, else this
        Python) able to import ``klayout.db``, as the kit's DRC and LVS decks need."""
        env = self.env()
        for tool in tools:
            if tool not in TOOLS:
                raise ValueError(f"unknown tool {tool!r} (known: {', '.join(TOOLS)})")
            if shutil.which(tool, path=env.get("PATH", "")) is None:
                raise NoTool(tool, "not on PATH")
            if tool != "klayout":
                continue
            py = env.get("PYTHON_EXE") or sys.executable
            label = f"$PYTHON_EXE={py}" if env.get("PYTHON_EXE") else py
            exe = shutil.which(py, path=env.get("PATH", ""))
            if exe is None:
                raise NoTool("klayout", f"the kit's KLayout Python {label} is not there")
            p = subprocess.run([exe, "-c", "import klayout.db"], env=env, capture_output=True,
                               stdin=subprocess.DEVNULL)
            if p.returncode != 0:
                raise NoTool("klayout", f"the kit's KLayout Python {label} cannot import "
                                        "klayout.db")

    def prepare_run_dir(self, run_dir: Path) -> Path:
        """Make ``run_dir`` and copy the kit's ``.spiceinit`` into it (ngspice reads it
        from its working directory). One thread per ngspice run is forced there too."""
        run_dir = Path(run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        text = self.spiceinit.read_text()
        text += "\nset num_threads=1\n"
        (run_dir / ".spiceinit").write_text(text)
        return run_dir


def _lib_sections(text: str) -> dict:
    """``{section: [lines]}`` of a SPICE library file (``.LIB name`` .. ``.ENDL``)."""
    out, cur = {}, None
    for ln in text.splitlines():
        f = ln.split()
        if len(f) >= 2 and f[0].lower() == ".lib" and cur is None:
            cur = f[1]
            out[cur] = []
        elif f and f[0].lower() == ".endl":
            cur = None
        elif cur is not None:
            out[cur].append(ln)
    return out


# ---------------------------------------------------------------- SG13G2
#: the kit's devices (model, limits), each from its kind module (lithe_tiler/kinds/)
_SG13G2_DEVICES = kit_devices("ihp-sg13g2")

_MOS = {c: Corner(c, "cornerMOShv.lib", f"mos_{c}") for c in ("tt", "ss", "ff", "sf", "fs")}
_RES = {c: Corner(c, "cornerRES.lib", f"res_{c}") for c in ("typ", "bcs", "wcs")}
_CAP = {c: Corner(c, "cornerCAP.lib", f"cap_{c}") for c in ("typ", "bcs", "wcs")}


def _read_layer_props(path: Path) -> dict:
    """``{name: (layer, datatype)}`` from the kit's KLayout layer properties (``.lyp``):
    ``Metal1`` is the drawing purpose, ``Metal1.pin`` etc. the others."""
    out: dict = {}
    for m in re.finditer(r"<name>([^<]+)</name>\s*(?:<[^>]*>[^<]*</[^>]*>\s*)*?<source>(\d+)/(\d+)",
                         path.read_text()):
        name, layer, dtype = m.group(1).strip(), int(m.group(2)), int(m.group(3))
        if name.endswith(".drawing"):
            name = name[: -len(".drawing")]
        out.setdefault(name, (layer, dtype))
    return out


def _sg13g2(root: Path) -> Kit:
    tech = root / "libs.tech" / "klayout" / "tech"
    rules_json = tech / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    for must in (rules_json, root / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"):
        if not must.exists():
            raise NoKit("ihp-sg13g2", f"missing {must.name}")
    rules = json.loads(rules_json.read_text())["drc_rules"]
    if not (tech / "sg13g2.lyp").exists():
        raise NoKit("ihp-sg13g2", "missing sg13g2.lyp")
    layers = _read_layer_props(tech / "sg13g2.lyp")
    return Kit("ihp-sg13g2", root, dict(_SG13G2_DEVICES), dict(_MOS), dict(_RES), dict(_CAP),
               rules=rules, layers=layers)


KNOWN_KITS = {"ihp-sg13g2": _sg13g2}
_PDK_SAID: set = set()        # (PDK, kit) pairs already reported on stderr


def load_kit(name: str | None = None) -> Kit:
    """Load a kit by name (default ``$LITHE_KIT`` or ``ihp-sg13g2``) from ``$PDK_ROOT``.

    Raises NoKit naming the kit when it is unknown, ``PDK_ROOT`` is unset, or the kit
    is not installed there. The machine's own ``$PDK`` never picks the kit: when it names
    another, one line on stderr says which kit is used (:meth:`Kit.env` sets ``PDK`` for
    the tools), once per process.
    """
    how = "given" if name else "LITHE_KIT" if os.environ.get("LITHE_KIT") else "the default"
    name = name or os.environ.get("LITHE_KIT") or "ihp-sg13g2"
    if name not in KNOWN_KITS:
        raise NoKit(name, f"unknown kit; known: {', '.join(sorted(KNOWN_KITS))}")
    pdk = os.environ.get("PDK")
    if pdk and pdk != name and (pdk, name) not in _PDK_SAID:
        _PDK_SAID.add((pdk, name))
        print(f"PDK={pdk} names another kit; using {name} ({how}) and setting PDK for the "
              "tools", file=sys.stderr)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NoKit(name, "PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise NoKit(name, "not installed under PDK_ROOT")
    return KNOWN_KITS[name](root)
