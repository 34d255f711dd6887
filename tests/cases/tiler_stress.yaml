# A small cell that exercises the layout generator where the input stage does not:
# narrow fingers (source/drain stripes extended for their tracks), several fingers per
# leaf, minimum lengths, a three-device PMOS group with an odd count in the centre,
# and an ungrouped device (tiled alone).
cell: tiler_stress
pins: [vdd, vss, a, b, x, y, z, bias]
supply: {pos: vdd, neg: vss}
devices:
  MA: {kind: nmos, d: x, g: a, s: t, b: vss, w: 0.6, l: 0.45, nf: 2, units: 2}
  MB: {kind: nmos, d: y, g: b, s: t, b: vss, w: 0.6, l: 0.45, nf: 2, units: 2}
  MT: {kind: nmos, d: t, g: bias, s: vss, b: vss, w: 1.0, l: 2.0, nf: 1, units: 3}
  PA: {kind: pmos, d: z, g: a, s: vdd, b: vdd, w: 2.0, l: 0.4, nf: 3, units: 2}
  PB: {kind: pmos, d: z, g: b, s: vdd, b: vdd, w: 2.0, l: 0.4, nf: 3, units: 3}
  PC: {kind: pmos, d: bias, g: bias, s: vdd, b: vdd, w: 2.0, l: 0.4, nf: 3, units: 2}
groups:
  npair: [MA, MB]
  pgroup: [PA, PB, PC]
operating: {}
