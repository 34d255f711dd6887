# The amplifier's Cc pair (designs/fda.yaml, CC1 and CC2) alone: two cap_cmim capacitors of
# four 19.5 x 19.5 um plates each (top plate at the Rc node), tiled as one common-centroid
# array with a ring of dummy plates on vss. A layout test cell: kit DRC and LVS as shipped,
# Magic extraction, C against the schematic. Sizes in um.
cell: fda_cc_pair
pins: [czp, outp, czn, outn, vss]
supply: {pos: czp, neg: vss}
devices:
  CC1:   {kind: cap, p: czp, n: outp, w: 19.5, l: 19.5, units: 4}
  CC2:   {kind: cap, p: czn, n: outn, w: 19.5, l: 19.5, units: 4}
groups:
  ccomp: [CC1, CC2]
operating: {}
