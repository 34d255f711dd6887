# The amplifier's CM-sense group (designs/fda.yaml) with its followers: the NMOS followers of
# both outputs on one source mn and of vocm (snc), their sinks; the PMOS followers (body at
# their own source: mp, spc) and their sources; the weighted rppd averager to cm and its
# reference twin to cmr (20 and 24 segments of w 0.5 x l 60 um); the two bypass plates.
# Sizes as in the amplifier. A layout test cell: every kind in one cell, kit DRC and LVS as
# shipped, Magic extraction, R and C against the schematic. Sizes in um.
cell: fda_cm_sense
pins: [vdd, vss, outp, outn, vocm, vbn, ibias, cm, cmr]
supply: {pos: vdd, neg: vss}
devices:
  MFN1:  {kind: nmos, d: vdd, g: outp, s: mn, b: vss, w: 8, l: 2, nf: 1, units: 2}
  MFN2:  {kind: nmos, d: vdd, g: outn, s: mn, b: vss, w: 8, l: 2, nf: 1, units: 2}
  MFN3:  {kind: nmos, d: vdd, g: vocm, s: snc, b: vss, w: 8, l: 2, nf: 1, units: 4}
  MSN1:  {kind: nmos, d: mn, g: vbn, s: vss, b: vss, w: 3.98, l: 4, nf: 1, units: 4}
  MSN3:  {kind: nmos, d: snc, g: vbn, s: vss, b: vss, w: 3.98, l: 4, nf: 1, units: 4}
  MFP1:  {kind: pmos, d: vss, g: outp, s: mp, b: mp, w: 8, l: 2, nf: 1, units: 4}
  MFP2:  {kind: pmos, d: vss, g: outn, s: mp, b: mp, w: 8, l: 2, nf: 1, units: 4}
  MFP3:  {kind: pmos, d: vss, g: vocm, s: spc, b: spc, w: 8, l: 2, nf: 1, units: 8}
  MSP1:  {kind: pmos, d: mp, g: ibias, s: vdd, b: vdd, w: 4, l: 4, nf: 1, units: 4}
  MSP3:  {kind: pmos, d: spc, g: ibias, s: vdd, b: vdd, w: 4, l: 4, nf: 1, units: 4}
  RAN1:  {kind: res, p: mn, n: cm, b: vss, w: 0.5, l: 60, units: 20}
  RAP1:  {kind: res, p: mp, n: cm, b: vss, w: 0.5, l: 60, units: 24}
  RAN2:  {kind: res, p: snc, n: cmr, b: vss, w: 0.5, l: 60, units: 20}
  RAP2:  {kind: res, p: spc, n: cmr, b: vss, w: 0.5, l: 60, units: 24}
  CAN1:  {kind: cap, p: mn, n: cm, w: 19.72, l: 19.72, units: 1}
  CAP1:  {kind: cap, p: mp, n: cm, w: 18, l: 18, units: 1}
groups:
  nfollow: [MFN1, MFN2, MFN3]
  nsink: [MSN1, MSN3]
  pfollow: [MFP1, MFP2]
  psource: [MSP1, MSP3]
  ravg: [RAN1, RAN2, RAP1, RAP2]
  # not grouped: MFP3 (its own well spc), CAN1 and CAP1 (unequal plates)
operating: {}
