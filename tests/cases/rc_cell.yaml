# A tiny cell with one of each device kind the design loader knows: an NMOS, an rppd
# resistor of two series segments and a cap_cmim of two parallel plates (test input for
# the res/cap loader and netlist checks).
cell: rc_cell
pins: [a, b, vss]
supply: {pos: a, neg: vss}
devices:
  M1:  {kind: nmos, d: a, g: a, s: vss, b: vss, w: 2.0, l: 1.0, nf: 1, units: 1}
  R1:  {kind: res, p: a, n: b, b: vss, w: 1.0, l: 5.0, units: 2}
  C1:  {kind: cap, p: b, n: vss, w: 10.0, l: 10.0, units: 2}
groups: {}
operating: {}
