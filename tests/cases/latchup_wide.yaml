# A cell whose arrays are too large for their guard rings alone to hold every Activ within
# the kit's latch-up distance of a tie (SG13G2: LU.a / LU.b = 20 um): the layout generator
# must insert mirror-symmetric tap columns into both the PMOS pair (n-taps in the n-well,
# LU.a) and the long-channel NMOS array (p-taps, LU.b). With the taps left out (the patch
# tests/faults/drc_lua_no_taps.patch) the kit's DRC deck reports LU.a.
cell: latchup_wide
pins: [vdd, vss, a, b, x, y, bias]
supply: {pos: vdd, neg: vss}
devices:
  PA: {kind: pmos, d: x, g: a, s: vdd, b: vdd, w: 10.0, l: 0.5, nf: 6, units: 32}
  PB: {kind: pmos, d: y, g: b, s: vdd, b: vdd, w: 10.0, l: 0.5, nf: 6, units: 32}
  NM: {kind: nmos, d: bias, g: bias, s: vss, b: vss, w: 10.0, l: 10.0, nf: 1, units: 16}
groups:
  ppair: [PA, PB]
operating: {}
