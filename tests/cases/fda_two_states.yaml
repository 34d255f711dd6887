# Test input: the whole FDA as designs/fda.yaml held it when the one-CM-state gate was added
# (two CM loops; cell renamed). In the unity-gain resistive loop at ff 3.3 V -40 C its output
# CM has two states (about 1.3 V apart for |Vd| from about 1.05 V): the one_state gate must fail
# on it there (tests/test_cmloop.py).
cell: fda_two_states
pins: [vdd, vss, inp, inn, outp, outn, vocm, ibias]
supply: {pos: vdd, neg: vss}
# sub-cells of ours: each pin of the sub-cell on a net of this cell
instances:
  # input stage (designs/input_stage.yaml; its pin nm, M6's diode, connects to nothing else here)
  IN: {cell: input_stage, pins: {vdd: vdd, vss: vss, inp: inp, inn: inn, dn1: dn1, dn2: dn2, dp1: dp1, dp2: dp2, ibias: ibias, vb5: vb5, nm: nm}}
devices:
  # ---- folded cascode: fold sources and cascodes
  # top fold source, 2x MDP1: 10 uA; gm/Id 7 /V, L = 2 um
  M9:   {kind: pmos, d: dn1, g: cmp, s: vdd, b: vdd, w: 5.08, l: 2, nf: 1, units: 4}
  M10:  {kind: pmos, d: dn2, g: cmp, s: vdd, b: vdd, w: 5.08, l: 2, nf: 1, units: 4}
  # PMOS cascode at 5 uA, gm/Id 15 /V, L = 1 um; two leaves per finger group, so that its group tiles common-centroid
  M11:  {kind: pmos, d: xp, g: vcp, s: dn1, b: vdd, w: 8.91, l: 1, nf: 2, units: 2}
  M12:  {kind: pmos, d: xn, g: vcp, s: dn2, b: vdd, w: 8.91, l: 1, nf: 2, units: 2}
  # NMOS cascode at 5 uA, gm/Id 15 /V (low VDSAT: x sits one VGS above vss), L = 1 um (DC gain); two leaves per finger group, so that its group tiles common-centroid
  M13:  {kind: nmos, d: xp, g: vcn, s: dp1, b: vss, w: 5.16, l: 1, nf: 1, units: 2}
  M14:  {kind: nmos, d: xn, g: vcn, s: dp2, b: vss, w: 5.16, l: 1, nf: 1, units: 2}
  # bottom fold source, 2x MDN1: 10 uA = 2 x the largest pair-device current; gm/Id 7 /V (lowest whose VDSAT fits 0.4 V), L = 2 um
  M15:  {kind: nmos, d: dp1, g: cmn, s: vss, b: vss, w: 1.5, l: 2, nf: 1, units: 4}
  M16:  {kind: nmos, d: dp2, g: cmn, s: vss, b: vss, w: 1.5, l: 2, nf: 1, units: 4}
  # ---- class-A output stage per side
  # class-A driver at 50 uA: gm sets p2 for the phase margin; L = 1 um (DC gain); gm/Id from the cascode headroom
  M17:  {kind: nmos, d: outp, g: xp, s: vss, b: vss, w: 9.09, l: 1, nf: 1, units: 2}
  M18:  {kind: nmos, d: outn, g: xn, s: vss, b: vss, w: 9.09, l: 1, nf: 1, units: 2}
  # output load: 40 MB8 fingers = 50 uA
  M19:  {kind: pmos, d: outp, g: ibias, s: vdd, b: vdd, w: 4, l: 4, nf: 4, units: 10}
  M20:  {kind: pmos, d: outn, g: ibias, s: vdd, b: vdd, w: 4, l: 4, nf: 4, units: 10}
  # ---- Miller compensation: Rc (rppd segments in series) and Cc (cap_cmim plates in parallel)
  # Rc puts the zero on p2 at tt 3.3 V 27 C
  RC1:  {kind: res, p: xp, n: czp, b: vss, w: 1, l: 15.93, units: 2}
  RC2:  {kind: res, p: xn, n: czn, b: vss, w: 1, l: 15.93, units: 2}
  # Cc from the UGBW limit at its worst point (top plate at the Rc node)
  CC1:  {kind: cap, p: czp, n: outp, w: 19.5, l: 19.5, units: 4}
  CC2:  {kind: cap, p: czn, n: outn, w: 19.5, l: 19.5, units: 4}
  # ---- CMFB: N followers -> PMOS-input CM amplifier -> bottom folds (MDN1)
  # NMOS follower of outp (down one VGS into the PMOS CM amplifier); two leaves per finger group, so that its group tiles common-centroid
  MFN1: {kind: nmos, d: vdd, g: outp, s: sna, b: vss, w: 1.26, l: 1, nf: 1, units: 2}
  # NMOS follower of outn (down one VGS into the PMOS CM amplifier); two leaves per finger group, so that its group tiles common-centroid
  MFN2: {kind: nmos, d: vdd, g: outn, s: snb, b: vss, w: 1.26, l: 1, nf: 1, units: 2}
  # NMOS follower of vocm (down one VGS into the PMOS CM amplifier); two leaves per finger group, so that its group tiles common-centroid
  MFN3: {kind: nmos, d: vdd, g: vocm, s: snc, b: vss, w: 1.26, l: 1, nf: 1, units: 2}
  # NMOS follower's sink, 2 fingers = 2.5 uA
  MSN1: {kind: nmos, d: sna, g: vbn, s: vss, b: vss, w: 3.98, l: 4, nf: 1, units: 2}
  MSN2: {kind: nmos, d: snb, g: vbn, s: vss, b: vss, w: 3.98, l: 4, nf: 1, units: 2}
  MSN3: {kind: nmos, d: snc, g: vbn, s: vss, b: vss, w: 3.98, l: 4, nf: 1, units: 2}
  # CM sense device (half of the reference), gm/Id 7.81 /V: CM-loop gm = 0.5 x gm_tot; two leaves per finger group, so that its group tiles common-centroid
  MCP1: {kind: pmos, d: cmn, g: sna, s: tcp, b: vdd, w: 3.495, l: 2, nf: 1, units: 2}
  MCP2: {kind: pmos, d: cmn, g: snb, s: tcp, b: vdd, w: 3.495, l: 2, nf: 1, units: 2}
  # CM reference device (vocm through its follower), 2 units
  MCP3: {kind: pmos, d: cmrn, g: snc, s: tcp, b: vdd, w: 6.99, l: 2, nf: 1, units: 2}
  # CM amplifier tail 10 uA = 2 I_fold / M
  MTP:  {kind: pmos, d: tcp, g: ibias, s: vdd, b: vdd, w: 4, l: 4, nf: 1, units: 8}
  # P-input CM amplifier's sense-side diode: master of M15/M16
  MDN1: {kind: nmos, d: cmn, g: cmn, s: vss, b: vss, w: 1.5, l: 2, nf: 1, units: 2}
  # P-input CM amplifier's reference-side diode (keeps the pair balanced)
  MDN2: {kind: nmos, d: cmrn, g: cmrn, s: vss, b: vss, w: 1.5, l: 2, nf: 1, units: 2}
  # ---- CMFB: P followers (body at source) -> NMOS-input CM amplifier -> top folds (MDP1)
  # PMOS follower of outp, body at its source (up one VSG)
  MFP1: {kind: pmos, d: vss, g: outp, s: spa, b: spa, w: 9.32, l: 1, nf: 1, units: 1}
  # PMOS follower of outn, body at its source (up one VSG)
  MFP2: {kind: pmos, d: vss, g: outn, s: spb, b: spb, w: 9.32, l: 1, nf: 1, units: 1}
  # PMOS follower of vocm, body at its source (up one VSG)
  MFP3: {kind: pmos, d: vss, g: vocm, s: spc, b: spc, w: 9.32, l: 1, nf: 1, units: 1}
  # PMOS follower's source, 2 MB8 fingers
  MSP1: {kind: pmos, d: spa, g: ibias, s: vdd, b: vdd, w: 4, l: 4, nf: 1, units: 2}
  MSP2: {kind: pmos, d: spb, g: ibias, s: vdd, b: vdd, w: 4, l: 4, nf: 1, units: 2}
  MSP3: {kind: pmos, d: spc, g: ibias, s: vdd, b: vdd, w: 4, l: 4, nf: 1, units: 2}
  # CM sense device (half of the reference), gm/Id 7.81 /V: CM-loop gm = 0.5 x gm_tot; two leaves per finger group, so that its group tiles common-centroid
  MCN1: {kind: nmos, d: cmp, g: spa, s: tcn, b: vss, w: 0.945, l: 2, nf: 1, units: 2}
  MCN2: {kind: nmos, d: cmp, g: spb, s: tcn, b: vss, w: 0.945, l: 2, nf: 1, units: 2}
  # CM reference device (vocm through its follower), 2 units
  MCN3: {kind: nmos, d: cmrp, g: spc, s: tcn, b: vss, w: 1.89, l: 2, nf: 1, units: 2}
  # CM amplifier tail 10 uA = 2 I_fold / M
  MTN:  {kind: nmos, d: tcn, g: vbn, s: vss, b: vss, w: 3.98, l: 4, nf: 1, units: 8}
  # N-input CM amplifier's sense-side diode: master of M9/M10
  MDP1: {kind: pmos, d: cmp, g: cmp, s: vdd, b: vdd, w: 5.08, l: 2, nf: 1, units: 2}
  # N-input CM amplifier's reference-side diode
  MDP2: {kind: pmos, d: cmrp, g: cmrp, s: vdd, b: vdd, w: 5.08, l: 2, nf: 1, units: 2}
  # ---- bias network from the reference current at pin ibias (MB8 above)
  # feeds the vbn diode: 2 MB8 fingers = 2.5 uA
  MPB1: {kind: pmos, d: vbn, g: ibias, s: vdd, b: vdd, w: 4, l: 4, nf: 1, units: 2}
  # feeds the vcn diode: 2 MB8 fingers = 2.5 uA
  MPB2: {kind: pmos, d: vcn, g: ibias, s: vdd, b: vdd, w: 4, l: 4, nf: 1, units: 2}
  # feeds the vb5 diode: 2 MB8 fingers = 2.5 uA
  MPB3: {kind: pmos, d: vb5, g: ibias, s: vdd, b: vdd, w: 4, l: 4, nf: 1, units: 2}
  # vbn diode: master of the NMOS current sources (gm/Id 10 /V)
  MNB:  {kind: nmos, d: vbn, g: vbn, s: vss, b: vss, w: 3.98, l: 4, nf: 1, units: 2}
  # sinks the vcp diode's current from the vbn line
  MNB4: {kind: nmos, d: vcp, g: vbn, s: vss, b: vss, w: 3.98, l: 4, nf: 1, units: 2}
  # vb5 = 1.1 V at 2.5 uA (M5's gate, made on chip)
  MB5:  {kind: nmos, d: vb5, g: vb5, s: vss, b: vss, w: 1.58, l: 8, nf: 1, units: 1}
  # vcn = 0.4 V + VGS(M13) = 1.197 V: holds dp at 0.4 V
  MBCN: {kind: nmos, d: vcn, g: vcn, s: vss, b: vss, w: 1.11, l: 8, nf: 1, units: 1}
  # vcp = VDD - 1.273 V: holds dn at VDD - 0.4 V
  MBCP: {kind: pmos, d: vcp, g: vcp, s: vdd, b: vdd, w: 1.93, l: 4, nf: 1, units: 1}
# matched groups, each tiled as one common-centroid array
groups:
  pfold: [M9, M10, MDP1, MDP2]
  nfold: [M15, M16, MDN1, MDN2]
  pcasc: [M11, M12]
  ncasc: [M13, M14]
  nout: [M17, M18]
  pload: [M19, M20, MTP, MSP1, MSP2, MSP3, MPB1, MPB2, MPB3]
  nsrc: [MNB, MNB4, MTN, MSN1, MSN2, MSN3]
  ncmamp: [MCN1, MCN2, MCN3]
  pcmamp: [MCP1, MCP2, MCP3]
  nfollow: [MFN1, MFN2, MFN3]
  rcomp: [RC1, RC2]
  ccomp: [CC1, CC2]
operating:
  ibias: 2.5e-06      # A, sunk from pin ibias by the bench
  vdd: 3.3          # V, nominal supply
  vocm: 1.65        # V, output common mode at the nominal supply (VDD/2)
  vb5: 1.1          # V, M5 gate, made on chip by MB5 (input stage's value)
  fold_n: 0.4       # V below VDD: the N-pair drains (dn1/dn2)
  fold_p: 0.4       # V above VSS: the P-pair drains (dp1/dp2)
  cl: 5.0e-12        # F, load per output side the rows are held at
rationale:
  method: gm/Id with the kit's characterisation tables at every PVT point; formulas in lithe_tiler/sizing.py,
    figures in reports/hand_analysis.md
  choices:
    ugbw_margin: 1.2
    pm_margin: 5.0
    gain_margin: 6.0
    sat_margin: 0.1
    fold_ratio: 2.0
    cm_mirror: 2
    cm_bw_ratios:
    - 0.5
    - 0.35
    - 0.25
    gmid_fold:
    - 7.0
    - 8.0
    - 9.0
    - 10.0
    - 12.0
    - 14.0
    gmid_out:
    - 16.0
    - 14.0
    - 12.0
    - 10.0
    - 9.0
    - 8.0
    - 7.0
    - 6.0
    l_mirror: 4.0
    gain_ladder:
    - - 1.0
      - 2.0
      - 1.0
    - - 1.0
      - 4.0
      - 1.0
    - - 2.0
      - 4.0
      - 2.0
    - - 2.0
      - 8.0
      - 2.0
    p2_over_ugf: 1.0
  why:
    ugbw_margin: the pole/zero set and the cap corner take part of gm/(2 pi Cc)
    pm_margin: rounding of Rc and Cc, and parasitics the tables do not hold
    gain_margin: junction and wiring conductances the tables do not hold
    fold_ratio: the CMFB shifts up to half a tail between the folds; the cascodes never starve
    cm_mirror: 'fold current from a diode of half the width: mirror pole stays high'
    cm_bw_ratios: 'the CM loop carries two more poles (mirror, follower): less bandwidth'
    gmid_fold: lowest gm/Id (least noise) whose VDSAT fits the 0.4 V fold headroom
    gmid_out: highest gm/Id that keeps the NMOS cascode saturated over x = VGS_out
    l_mirror: 'the input stage''s tails and MB8 use L = 4 um: one mirror unit everywhere'
    gain_ladder: DC gain is set by the NMOS fold side and the output NMOS
    p2_over_ugf: the zero cancels p2 only near tt 27 C; elsewhere p2 alone may cost at most 45 deg
    sat_margin: near its knee the tables' VDS grid is coarse and the cascode's gds uncertain
  log:
  - Cc plate 19.50 um from gm_tot 95.6 uS at ss 3.0V 125C
  - 'ladder 0 (1.0, 2.0, 1.0): I_out 40 fingers, worst DC gain 113.1 dB, CMFB 108.7 dB'
predicted:
  dc_gain: {unit: dB, tt: 120.2103, worst: 113.1188, worst_at: ff 3.0V 125C}
  ugbw: {unit: MHz, tt: 9.0999, worst: 5.8733, worst_at: ss 3.0V 125C}
  phase_margin: {unit: deg, tt: 74.0575, worst: 64.5315, worst_at: ff 3.3V 125C}
  gm_variation: {unit: '%', tt: 4.1918, worst: 6.7367, worst_at: sf 3.3V -40C}
  supply_current: {unit: uA, tt: 177.3822, worst: 180.5683, worst_at: ff 3.3V -40C}
  cmfb_gain: {unit: dB, tt: 114.8005, worst: 108.707, worst_at: ff 3.0V 125C}
  slew: {unit: V/us, tt: 4.1347, worst: 3.7563, worst_at: ss 3.3V -40C}
  noise: {unit: nV/rtHz, tt: 19.9028, worst: 28.3953, worst_at: ss 3.0V 125C}
  psrr: {unit: dB, tt: null, worst: null, worst_at: null}
  cmrr: {unit: dB, tt: null, worst: null, worst_at: null}
  area: {unit: um2, tt: 21059.7, worst: 21059.7, worst_at: layout}
  output_swing: {unit: Vpp, tt: 5.6961, worst: 4.8937, worst_at: ss 3.0V 125C}
