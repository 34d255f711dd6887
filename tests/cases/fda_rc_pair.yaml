# The amplifier's Rc pair (designs/fda.yaml, RC1 and RC2) alone: two rppd resistors of two
# series segments each (w 1 x l 15.93 um), tiled as one common-centroid row ABBA with a
# dummy strip at each end, substrate at vss. A layout test cell: kit DRC and LVS as
# shipped, Magic extraction, R against the schematic. Sizes in um.
cell: fda_rc_pair
pins: [xp, czp, xn, czn, vss]
supply: {pos: xp, neg: vss}
devices:
  RC1:   {kind: res, p: xp, n: czp, b: vss, w: 1, l: 15.93, units: 2}
  RC2:   {kind: res, p: xn, n: czn, b: vss, w: 1, l: 15.93, units: 2}
groups:
  rcomp: [RC1, RC2]
operating: {}
