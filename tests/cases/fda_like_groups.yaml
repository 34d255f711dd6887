# A small cell with the kinds of group the fully differential amplifier has and the input
# stage has not: an rppd resistor pair (2 series segments each) and a cap_cmim pair
# (4 plates each), each tiled as one common-centroid group; a PMOS follower whose body is
# tied to its own source (its n-well sits at net sp, not at a rail), alone in its group,
# with its current source (ungrouped, well at vdd); and an NMOS pair of 2 units each with
# its tail (ungrouped). Sizes in um.
cell: fda_like_groups
pins: [vdd, vss, inp, inn, outp, outn, bias, pbias]
supply: {pos: vdd, neg: vss}
devices:
  MA:  {kind: nmos, d: outp, g: inp, s: t, b: vss, w: 2.0, l: 1.0, nf: 1, units: 2}
  MB:  {kind: nmos, d: outn, g: inn, s: t, b: vss, w: 2.0, l: 1.0, nf: 1, units: 2}
  MT:  {kind: nmos, d: t, g: bias, s: vss, b: vss, w: 2.0, l: 2.0, nf: 1, units: 2}
  MFP: {kind: pmos, d: vss, g: outp, s: sp, b: sp, w: 4.0, l: 1.0, nf: 1, units: 1}
  MSP: {kind: pmos, d: sp, g: pbias, s: vdd, b: vdd, w: 4.0, l: 4.0, nf: 1, units: 2}
  RA:  {kind: res, p: outp, n: za, b: vss, w: 1.0, l: 10.0, units: 2}
  RB:  {kind: res, p: outn, n: zb, b: vss, w: 1.0, l: 10.0, units: 2}
  CA:  {kind: cap, p: za, n: inp, w: 10.0, l: 10.0, units: 4}
  CB:  {kind: cap, p: zb, n: inn, w: 10.0, l: 10.0, units: 4}
groups:
  npair: [MA, MB]
  pfollow: [MFP]
  rcomp: [RA, RB]
  ccomp: [CA, CB]
operating: {}
