"""lithe-tiler: tiles matched leaf cells into common-centroid arrays on SG13G2 and signs
the blocks off through ngspice, the kit's KLayout DRC/LVS and Magic extraction."""
__version__ = "0.1.0"
