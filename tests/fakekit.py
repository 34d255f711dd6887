"""A kit without files, for tests of generic code (the tiler, netlists, design checks) and
of what a kit without files does: ``nokit()``.

Its name is ``nokit`` (any kit a test names that is not on the machine is ``nokit``); it
has no root folder, so every path of it stops with ``NoKit("nokit: nokit (the kit has no
files)")``. Devices and corners are SG13G2's own (the kit module's tables), so rendered
netlists read as the real kit's; rule values are round numbers, not the kit's; layers are
numbered 1, 2, ... in the order below. Lengths in um.
"""
from lithe_tiler.kit import _CAP, _MOS, _RES, _SG13G2_DEVICES, Kit

NAME = "nokit"

#: round rule values (um), keyed as the kit's rule table keys them
RULES = {"grid": 0.005, "Act_a": 0.15, "Act_b": 0.21, "Gat_a": 0.13, "Gat_b": 0.18,
         "Cnt_a": 0.16, "Cnt_b": 0.18, "M1_a": 0.16, "M1_b": 0.18, "NW_b": 0.62,
         "NW_c": 0.31, "TGO_f": 0.86}

#: layer names the project draws or checks, as spelled in the kit's stream map
LAYER_NAMES = ("Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell", "ThickGateOx",
               "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
               "TopMetal1", "TopMetal2", "MIM")


def nokit() -> Kit:
    """A fresh kit named ``nokit``, without files (``root`` None)."""
    return Kit(NAME, None, dict(_SG13G2_DEVICES), dict(_MOS), dict(_RES), dict(_CAP),
               rules=dict(RULES), layers={n: (i + 1, 0) for i, n in enumerate(LAYER_NAMES)})
