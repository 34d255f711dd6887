# Small cell for the parasitic-extraction tests: two NMOS with a common source and one
# two-finger PMOS, each from the kit's device generator with its own guard ring.
# Drawn by tests/cases/pex_tiny.py. Lengths in um (w per finger).
cell: pex_tiny
pins: [vdd, vss, ga, gb, da, db, gp, out, ps, tail]
supply: {pos: vdd, neg: vss}
devices:
  MA: {kind: nmos, d: da,  g: ga, s: tail, b: vss, w: 2.0, l: 1.0, nf: 1, units: 1}
  MB: {kind: nmos, d: db,  g: gb, s: tail, b: vss, w: 2.0, l: 1.0, nf: 1, units: 1}
  MP: {kind: pmos, d: out, g: gp, s: ps,   b: vdd, w: 1.5, l: 0.5, nf: 2, units: 1}
groups: {}
operating: {}
