# A cell with a sub-cell and nothing else: one instance of the input stage
# (designs/input_stage.yaml), its pins listed in another order than the stage's. Its LVS
# netlist holds two .subckt lines, the stage's first: the LVS gate must hold each against
# its own design's pins (a port swapped in the stage's line fails the parent), and its
# layout is the stage's GDS placed once under a top cell carrying the same pin labels.
cell: stage_wrap
pins: [inp, inn, dn1, dn2, dp1, dp2, ibias, vb5, nm, vdd, vss]
supply: {pos: vdd, neg: vss}
instances:
  IN: {cell: input_stage, pins: {vdd: vdd, vss: vss, inp: inp, inn: inn, dn1: dn1, dn2: dn2, dp1: dp1, dp2: dp2, ibias: ibias, vb5: vb5, nm: nm}}
devices: {}
operating: {}
