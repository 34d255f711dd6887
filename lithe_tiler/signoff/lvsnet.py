"""The LVS-extracted view: KLayout's extracted netlist (devices only, fingers merged) made
runnable by the same ngspice benches as the schematic and the parasitic netlists.

KLayout writes element lines ``M$7 d g s b sg13_hv_nmos L=8u W=40u AS=.. AD=.. PS=.. PD=..``
with continuation lines and ``\\$n`` names for unlabelled nets. The kit's models are
subcircuits, so each line becomes ``X$7 d g s b sg13_hv_nmos l=8u w=40u as=.. ad=.. ps=..
pd=..`` (the model uses the given junction areas when ``as`` > 0); net names ``\\$n``
become ``n<n>``. Nothing else changes: the pins keep KLayout's order (the benches find
pins by name).

Units: lengths in m as written by KLayout (``u``/``p`` suffixes kept).
"""
from __future__ import annotations

import re
from pathlib import Path

_KEEP = ("l", "w", "as", "ad", "ps", "pd")


class LvsNetError(ValueError):
    """The extracted netlist is not of the form KLayout writes."""


def _net(tok: str) -> str:
    return "n" + tok[2:] if tok.startswith("\\$") else tok


def _logical_lines(text: str) -> list[str]:
    """The netlist's logical lines (:func:`lithe_tiler.signoff.lvs.logical_lines`)."""
    from .lvs import logical_lines
    try:
        return logical_lines(text)
    except ValueError as e:
        raise LvsNetError(f"continuation line before any statement ({e})") from None


def to_spice(text: str, models: set[str]) -> str:
    """KLayout's extracted netlist text -> an ngspice netlist of X-instances.

    ``models``: the device model names allowed (e.g. {"sg13_hv_nmos", "sg13_hv_pmos"}).
    Raises LvsNetError on an element of another kind or model, or a missing W/L.
    """
    out = ["* LVS-extracted view, converted by lithe_tiler.signoff.lvsnet; do not edit"]
    n_dev = 0
    for ln in _logical_lines(text):
        low = ln.lower()
        if low.startswith(".subckt"):
            t = ln.split()
            out.append(" ".join([".subckt", t[1]] + [_net(x) for x in t[2:]]))
        elif low.startswith(".ends"):
            out.append(".ends " + " ".join(ln.split()[1:2]))
        elif low.startswith(".end"):
            continue
        elif ln[0] in "Mm":
            t = ln.split()
            if len(t) < 6 or t[5] not in models:
                raise LvsNetError(f"unexpected device line: {ln[:80]}")
            params = {}
            for p in t[6:]:
                k, _, v = p.partition("=")
                params[k.lower()] = v
            if "w" not in params or "l" not in params:
                raise LvsNetError(f"device without W or L: {ln[:80]}")
            name = "X" + re.sub(r"[^A-Za-z0-9_]", "_", t[0][1:])
            kv = " ".join(f"{k}={params[k]}" for k in _KEEP if k in params)
            out.append(f"{name} {' '.join(_net(x) for x in t[1:5])} {t[5]} {kv}")
            n_dev += 1
        else:
            raise LvsNetError(f"unexpected line in an extracted netlist: {ln[:80]}")
    if n_dev == 0:
        raise LvsNetError("no device in the extracted netlist")
    return "\n".join(out) + "\n"


def write_view(extracted: Path, out: Path, models: set[str]) -> Path:
    """Convert ``extracted`` (KLayout .cir) into ``out``; returns ``out``."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(to_spice(Path(extracted).read_text(), models))
    return out
