# A small hierarchical cell: the input stage (designs/input_stage.yaml) placed once as a
# sub-cell, beside one array of this cell's own: the NMOS sinks of the bottom fold on the
# P pair's drains dp1/dp2 (as the amplifier's M15/M16, one pair). The sub-cell is drawn
# once, on its own, and placed; LVS compares the hierarchy. Sizes in um.
cell: stage_fold
pins: [vdd, vss, inp, inn, dn1, dn2, dp1, dp2, ibias, vb5, nm, vbn]
supply: {pos: vdd, neg: vss}
instances:
  IN: {cell: input_stage, pins: {vdd: vdd, vss: vss, inp: inp, inn: inn, dn1: dn1, dn2: dn2, dp1: dp1, dp2: dp2, ibias: ibias, vb5: vb5, nm: nm}}
devices:
  MF1:   {kind: nmos, d: dp1, g: vbn, s: vss, b: vss, w: 4, l: 2, nf: 1, units: 4}
  MF2:   {kind: nmos, d: dp2, g: vbn, s: vss, b: vss, w: 4, l: 2, nf: 1, units: 4}
groups:
  nfold: [MF1, MF2]
operating: {}
