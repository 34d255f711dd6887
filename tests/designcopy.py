"""A changed copy of a design file, for tests: read the YAML (``designs/<name>.yaml`` or a
path), change the dict, write it to a folder of the test's own and load that copy with
:func:`lithe_tiler.design.load_design`, so the copy goes through every check a design file
goes through. Sub-cells (``instances``) are still read from ``designs/``.
Lengths in um."""
from pathlib import Path

import yaml

from lithe_tiler.design import design_path, load_design


def load_raw(name_or_path) -> dict:
    """The design file's YAML as a dict."""
    return yaml.safe_load(design_path(name_or_path).read_text())


def design_copy(kit, name_or_path, folder, change):
    """Load a copy of the design file ``name_or_path`` after ``change(raw)`` (a function
    that edits the YAML dict in place); the copy is written to ``folder`` under the
    original's file name and returned as a Design."""
    src = design_path(name_or_path)
    raw = load_raw(src)
    change(raw)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / src.name
    out.write_text(yaml.safe_dump(raw, sort_keys=False))
    return load_design(kit, out)


def set_device(**keys):
    """A ``change`` that sets ``keys`` of one device: ``set_device(name="M3", w=6.0)``."""
    name = keys.pop("name")

    def change(raw):
        if name not in raw["devices"]:
            raise KeyError(f"no device {name}")
        raw["devices"][name].update(keys)
    return change


def drop_devices(*names):
    """A ``change`` that removes devices, and them from their groups (a group left empty
    goes too)."""
    def change(raw):
        missing = [n for n in names if n not in raw["devices"]]
        if missing:
            raise KeyError(f"no device {', '.join(missing)}")
        for n in names:
            del raw["devices"][n]
        if raw.get("groups"):
            groups = {g: [m for m in ms if m not in names] for g, ms in raw["groups"].items()}
            raw["groups"] = {g: ms for g, ms in groups.items() if ms}
    return change
