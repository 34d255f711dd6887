# Milestone r2 of fda

Cut, as a record of the whole FDA signed off at schematic level, from this sign-off run
(then called release r2): every binding row met at all 30 PVT points, the binding rows'
UNMET list of that day printed empty. It is a milestone, not a release: the complete UNMET
list (`python3 -m lithe_tiler unmet`) still holds the items not built and the slew row.

```
Sign-off run of fda, started 2026-12-17 02:58:53 UTC, finished 2026-12-17 02:59:14 UTC; views schematic; judged design designs/fda.yaml (51d5c6a81b66), design designs/input_stage.yaml (d500a3afe3c1), spec specs/fda.yaml (39519620bd07), netlist build/fda/fda.sp (a2b31acfac2c)

row              kind            worst at                                    limit       req.     margin  status
----------------------------------------------------------------------------------------------------------------
dc_gain          binding         111.9 ff 3.0V 125C                       >= 80 dB         80       31.9  met
ugbw             binding         5.913 ss 3.0V 125C                       >= 5 MHz          5     0.9134  met
phase_margin     binding         64.83 ff 3.0V 125C                      >= 55 deg         55      9.834  met
gm_variation     binding         6.646 sf 3.3V -40C                        <= 15 %         15      8.354  met; lvs/extracted not built
supply_current   binding         183.8 ff 3.3V -40C                      <= 400 uA        400      216.2  met
cmfb_gain        binding           108 ff 3.0V 125C                       >= 60 dB         60         48  met
slew             stretch         3.787 ss 3.3V -40C                     >= 15 V/us 15 FDA-paper 15     -11.21  stretch
noise            stretch         37.73 ss 3.0V 125C                  <= 64 nV/rtHz 64 FDA-paper 64      26.27  stretch
psrr             stretch         46.69 ff 3.3V -40C                              - - FDA-paper 138          -  stretch
cmrr             stretch         46.53 ff 3.3V -40C                              - - FDA-paper 197.5          -  stretch
area             stretch             -                                <= 13625 um2      13625          -  stretch, not measured; layout not built

PASS dummy_bias: 342 dummies, each with every terminal on its own well or tie net
PASS one_pair_schematic: exactly one pair conducts at each end (off pair at most 0.114 % of its tail; limit 1%)
PASS analysis_proof: hand analysis (EKV currents, gm/Id from the kit's tables) against the gm bench at 30 PVT points: gm_n 5.0 %, gm_p 17.3 %, gm_tot 1.9 % (limit 20 %); boundaries 7/13 mV (limit 100 mV)
PASS gm_ac_vs_dc: AC vs DC-derivative gm_tot at 5 Vcm points: worst 0.02 % (limit 5 %)
PASS mc_yield_gm_variation: MC tt 3.0 V 27 C (global+local), n=40, seed 20261216: gm_variation yield 40/40 = 100.0 % (min 95 %)
PASS xcheck_dc_gain: DC gain: probe T_dm(0) against the open-loop DC transfer at 2 points: worst difference 0.0399 dB (limit 1 dB)
PASS xcheck_ugbw: UGBW: probe against the L/C loop break at 2 points: worst difference 3.27e-07 % (limit 10 %)
PASS xcheck_pm_dm: differential phase margin: probe against the L/C loop break at 4 points: worst difference 1.2e-07 deg (limit 5 deg)
PASS xcheck_pm_cm: CM loop phase margin: probe against the L/C break at the CMFB sense pins at 2 points: worst difference 0.0205 deg (limit 5 deg)
PASS xcheck_ugf_cm: CM loop crossover: probe against the L/C break at the CMFB sense pins at 2 points: worst difference 0.00857 % (limit 10 %)
PASS xcheck_cmfb_gain: CMFB gain: probe T_cm(0) against the CM-current injection, loop open against closed at 2 points: worst difference 0.00126 dB (limit 3 dB)
PASS xcheck_supply: supply current against the sum of the branch currents leaving vdd at 2 points: worst difference 0.00524 % (limit 2 %)
PASS mc_yield: MC of the whole FDA, tt 3.0 V 27 C (global+local), n=40, seed 20261216: all binding rows together 40/40 = 100.0 % (min 95 %); per row dc_gain 40/40, ugbw 40/40, phase_margin 40/40, cmfb_gain 40/40, supply_current 40/40, gm_variation 40/40; no sample fails
PASS mc_same_draw: each of 40 samples drew alike in the loop-gain, supply, psrr, cmrr benches (operating point at Vcm_in = VDD/2): worst 0.00028 % supply current (limit 0.01 %), 4.91 uV output (limit 100 uV)
PASS mc_second_methods: MC figures against second methods on seed 27454674 (phase_margin 72.05 deg, the smallest margin); loop figures against both loops broken by L/C at the probe points: dc_gain 0.018 dB (limit 1); ugbw 0.0251 % (limit 10); pm_dm 0.03 deg (limit 5); pm_cm 0.0192 deg (limit 5); ugf_cm 0.0115 % (limit 10); cmfb_gain 0.0179 dB (limit 3); supply 0.00308 % (limit 2); offset -2635.48 vs -2635.39 uV (limit 10 uV); gm with the draw at zero against the gm bench 0.0235 % at 61 Vcm points (limit 5 %)
PASS xcheck_noise: input-referred noise at 100 kHz (nV/rtHz): .noise against the sum of each device's noise from its operating point at 2 points: worst difference 0.09 % (limit 5 %)
PASS xcheck_psrr: PSRR (vod per volt on vdd and on vss): AC at 0.001 Hz against the DC step of +-20 mV on the same mismatch sample at 4 points: worst difference 0.0331 dB (limit 0.5 dB)
PASS xcheck_cmrr: CMRR (vod per volt of input common mode): AC at 0.001 Hz against the DC step of +-20 mV on the same mismatch sample at 2 points: worst difference 0.0346 dB (limit 0.5 dB)
PASS xcheck_slew: slew rate of each edge against I/C of the operating point at 6 points: worst difference 0.501 % (limit 15 %)
PASS xcheck_settle: settling time of each edge against slewing at I/C then one pole at the loop's UGBW at 6 points: worst difference 1.78 % (limit 25 %)
PASS xcheck_swing: output swing: twin DC gain against the AC injection at the edges and the peak at 6 points: worst difference 0.0148 dB (limit 1 dB); drop to each edge 6 dB within 1 dB
PASS xcheck_balanced: balanced unit's output CM error against the FDA's CM transfer with the unit solved for its input CM, at 2 points: worst 0.000104 of the tolerance (max of 5 % and 0.5 mV)
INFO analysis proof: gm_n  worst 5.0 % at tt 3.3V 125C, Vcm 1.425 V (limit 20 %)
INFO analysis proof: gm_p  worst 17.3 % at ss 3.0V -40C, Vcm 1.750 V (limit 20 %)
INFO analysis proof: gm_tot worst 1.9 % at ss 3.3V 27C, Vcm 3.050 V (limit 20 %)
INFO analysis proof: N pair 10 % boundary worst 7 mV at tt 3.0V 125C (limit 100 mV)
INFO analysis proof: N pair 90 % boundary worst 13 mV at ss 3.0V 125C (limit 100 mV)
INFO xcheck_dc_gain: tt 3.3V 27C: 119.69 vs 119.65 dB
INFO xcheck_dc_gain: ff 3.0V 125C: 111.90 vs 111.88 dB
INFO xcheck_ugbw: tt 3.3V 27C: 9.31604e+06 vs 9.31604e+06 (0.000 %)
INFO xcheck_ugbw: ss 3.0V 125C: 5.91336e+06 vs 5.91336e+06 (0.000 %)
INFO xcheck_pm_dm: tt 3.3V 27C: 81.01 vs 81.01 deg
INFO xcheck_pm_dm: ss 3.0V 125C: 81.66 vs 81.66 deg
INFO xcheck_pm_dm: ff 3.0V 125C: 70.29 vs 70.29 deg
INFO xcheck_pm_dm: ff 3.3V 125C: 70.26 vs 70.26 deg
INFO xcheck_pm_cm: tt 3.3V 27C: 74.75 vs 74.77 deg
INFO xcheck_pm_cm: ff 3.0V 125C: 64.83 vs 64.85 deg
INFO xcheck_ugf_cm: tt 3.3V 27C: 4.74976e+06 vs 4.75016e+06 (0.008 %)
INFO xcheck_ugf_cm: ff 3.0V 125C: 4.16992e+06 vs 4.17028e+06 (0.009 %)
INFO xcheck_cmfb_gain: tt 3.3V 27C: 114.75 vs 114.75 dB
INFO xcheck_cmfb_gain: ff 3.0V 125C: 108.00 vs 108.00 dB
INFO xcheck_supply: tt 3.3V 27C Vcm 3.30 V: 183.432 vs 183.423 (0.005 %)
INFO xcheck_supply: ff 3.3V -40C Vcm 3.30 V: 183.782 vs 183.772 (0.005 %)
INFO xcheck_noise: tt 3.3V 27C: 26.2431 vs 26.2209 (0.085 %)
INFO xcheck_noise: ss 3.0V 125C: 37.7295 vs 37.6956 (0.090 %)
INFO xcheck_psrr: tt 3.3V 27C seed 65933320 vdd: -87.87 vs -87.87 dB
INFO xcheck_psrr: tt 3.3V 27C seed 65933320 vss: -48.24 vs -48.24 dB
INFO xcheck_psrr: ff 3.3V -40C seed 65933320 vdd: -81.62 vs -81.62 dB
INFO xcheck_psrr: ff 3.3V -40C seed 65933320 vss: -46.69 vs -46.72 dB
INFO xcheck_cmrr: tt 3.3V 27C seed 65933320 cm: -48.14 vs -48.15 dB
INFO xcheck_cmrr: ff 3.3V -40C seed 65933320 cm: -46.53 vs -46.57 dB
INFO xcheck_slew: tt 3.3V 27C rise: 4.16271 vs 4.1546 (0.195 %)
INFO xcheck_slew: tt 3.3V 27C fall: 4.16274 vs 4.1546 (0.196 %)
INFO xcheck_slew: tt 3.3V 27C slower edge: 4.16271 vs 4.1546 (0.195 %)
INFO xcheck_slew: ss 3.3V -40C rise: 3.78655 vs 3.76797 (0.493 %)
INFO xcheck_slew: ss 3.3V -40C fall: 3.78684 vs 3.76797 (0.501 %)
INFO xcheck_slew: ss 3.3V -40C slower edge: 3.78655 vs 3.76797 (0.493 %)
INFO xcheck_settle: tt 3.3V 27C rise: 539.815 vs 537.126 (0.501 %)
INFO xcheck_settle: tt 3.3V 27C fall: 539.808 vs 537.126 (0.499 %)
INFO xcheck_settle: tt 3.3V 27C slower: 539.815 vs 537.126 (0.501 %)
INFO xcheck_settle: ss 3.3V 125C rise: 621.388 vs 610.522 (1.780 %)
INFO xcheck_settle: ss 3.3V 125C fall: 621.396 vs 610.522 (1.781 %)
INFO xcheck_settle: ss 3.3V 125C slower: 621.396 vs 610.522 (1.781 %)
INFO xcheck_swing: tt 3.3V 27C lo (vod -0.317 V): 113.69 vs 113.71 dB
INFO xcheck_swing: tt 3.3V 27C peak (vod +0.000 V): 119.69 vs 119.69 dB
INFO xcheck_swing: tt 3.3V 27C hi (vod +0.317 V): 113.69 vs 113.69 dB
INFO xcheck_swing: ff 3.3V -40C lo (vod -0.294 V): 115.42 vs 115.43 dB
INFO xcheck_swing: ff 3.3V -40C peak (vod +0.000 V): 121.42 vs 121.42 dB
INFO xcheck_swing: ff 3.3V -40C hi (vod +0.294 V): 115.42 vs 115.43 dB
INFO xcheck_swing: tt 3.3V 27C lo: AC drop from the peak 5.98 dB (expect 6)
INFO xcheck_swing: tt 3.3V 27C hi: AC drop from the peak 6.00 dB (expect 6)
INFO xcheck_swing: ff 3.3V -40C lo: AC drop from the peak 5.99 dB (expect 6)
INFO xcheck_swing: ff 3.3V -40C hi: AC drop from the peak 5.99 dB (expect 6)
INFO xcheck_balanced: tt 3.3V 27C: unit -294.573 mV vs solved -294.571 mV
INFO xcheck_balanced: ff 3.0V -40C: unit -334.469 mV vs solved -334.469 mV
INFO phase margin, differential loop: worst 70.26 deg at ff 3.3V 125C
INFO phase margin, CM loop: worst 64.83 deg at ff 3.0V 125C
INFO CM loop crossover: worst 3.342 MHz at ss 3.0V 125C
INFO output CM (vocm = VDD/2): 1.415 V (ss 3.0V 125C) .. 1.662 V (ff 3.3V -40C)
INFO supply budget at ff 3.3V -40C, Vcm 3.30 V: 183.78 uA = M19 50.10, M20 50.10, M9 12.82, M10 12.82, MTP 10.01, M8 9.99, MDP1 6.46, MDP2 3.77, MBCP 2.60, MFN1 2.52, MFN2 2.52, MFN3 2.52, MPB1 2.51, MPB3 2.51, MPB2 2.51, MB8 2.50, MSP3 2.50, MSP1 2.50, MSP2 2.50 (uA)
INFO noise: 26.24 nV/rtHz at tt 3.3V 27C, worst 37.73 nV/rtHz at ss 3.0V 125C (limit 64, requirement 64, the constant-gm FDA paper 64)
INFO noise split at tt 3.3V 27C: M15 25.4 %, M16 25.4 %, M9 11.0 %, M10 11.0 %, M3 6.9 %, M4 6.9 %, M1 6.7 %, M2 6.7 %
INFO noise split at ss 3.0V 125C: M15 28.2 %, M16 28.2 %, M3 11.2 %, M4 11.2 %, M9 9.5 %, M10 9.5 %, M1 1.1 %, M2 1.1 %
INFO psrr: 48.24 dB at tt 3.3V 27C, worst 46.69 dB at ff 3.3V -40C (the constant-gm FDA paper 138)
INFO psrr over 8 mismatch samples at tt 3.3V 27C: from vdd median 88.0 dB, worst 78.7 dB (seed 10180730), from vss median 57.2 dB, worst 48.2 dB (seed 65933320)
INFO psrr over 8 mismatch samples at ff 3.3V -40C: from vdd median 86.2 dB, worst 81.3 dB (seed 10180730), from vss median 53.1 dB, worst 46.7 dB (seed 65933320)
INFO cmrr: 48.14 dB at tt 3.3V 27C, worst 46.53 dB at ff 3.3V -40C (the constant-gm FDA paper 197.5)
INFO cmrr over 8 mismatch samples at tt 3.3V 27C: from the input common mode median 57.1 dB, worst 48.1 dB (seed 65933320)
INFO cmrr over 8 mismatch samples at ff 3.3V -40C: from the input common mode median 53.0 dB, worst 46.5 dB (seed 65933320)
INFO slew at tt 3.3V 27C (20-80 % of vod): rise 4.16, fall 4.16 V/us (I/C 4.15/4.15); settling to 0.1 %: rise 540, fall 540 ns; requirement 15 V/us
INFO slew worst over 30 points: rise 3.79 V/us at ss 3.3V -40C, fall 3.79 V/us at ss 3.3V -40C; settling 621 ns at ss 3.3V 125C; requirement 15 V/us
INFO output swing at tt 3.3V 27C: 0.634 Vpp differential (gain within 6 dB of its 119.7 dB peak, vod -0.317 .. +0.317 V), output CM drift 14.2 mV; gain >= 80 dB over 3.676 Vpp (CM drift 524 mV)
INFO output swing at ff 3.3V -40C: 0.588 Vpp differential (gain within 6 dB of its 121.4 dB peak, vod -0.294 .. +0.294 V), output CM drift 10.3 mV; gain >= 80 dB over 3.913 Vpp (CM drift 556 mV)
INFO output swing at ss 3.0V -40C: 0.645 Vpp differential (gain within 6 dB of its 120.1 dB peak, vod -0.322 .. +0.322 V), output CM drift 21.4 mV; gain >= 80 dB over 3.187 Vpp (CM drift 505 mV)
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at tt 3.0V -40C: output CM error -329.280 mV against vocm 1.500 V (vod 1.0000 V, FDA input CM 1.085 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at tt 3.0V 27C: output CM error -294.004 mV against vocm 1.500 V (vod 1.0000 V, FDA input CM 1.103 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at tt 3.0V 125C: output CM error -248.754 mV against vocm 1.500 V (vod 0.9999 V, FDA input CM 1.126 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at tt 3.3V -40C: output CM error -330.599 mV against vocm 1.650 V (vod 1.0000 V, FDA input CM 1.160 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at tt 3.3V 27C: output CM error -294.573 mV against vocm 1.650 V (vod 1.0000 V, FDA input CM 1.178 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at tt 3.3V 125C: output CM error -245.734 mV against vocm 1.650 V (vod 0.9999 V, FDA input CM 1.202 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at ss 3.0V -40C: output CM error -323.799 mV against vocm 1.500 V (vod 1.0000 V, FDA input CM 1.088 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at ss 3.0V 27C: output CM error -288.447 mV against vocm 1.500 V (vod 1.0000 V, FDA input CM 1.106 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at ss 3.0V 125C: output CM error -248.641 mV against vocm 1.500 V (vod 0.9999 V, FDA input CM 1.126 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at ss 3.3V -40C: output CM error -325.670 mV against vocm 1.650 V (vod 1.0000 V, FDA input CM 1.162 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at ss 3.3V 27C: output CM error -289.143 mV against vocm 1.650 V (vod 1.0000 V, FDA input CM 1.180 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at ss 3.3V 125C: output CM error -243.302 mV against vocm 1.650 V (vod 0.9999 V, FDA input CM 1.203 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at ff 3.0V -40C: output CM error -334.469 mV against vocm 1.500 V (vod 1.0000 V, FDA input CM 1.083 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at ff 3.0V 27C: output CM error -299.732 mV against vocm 1.500 V (vod 1.0000 V, FDA input CM 1.100 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at ff 3.0V 125C: output CM error -251.078 mV against vocm 1.500 V (vod 0.9999 V, FDA input CM 1.124 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at ff 3.3V -40C: output CM error -333.599 mV against vocm 1.650 V (vod 1.0000 V, FDA input CM 1.158 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at ff 3.3V 27C: output CM error -298.175 mV against vocm 1.650 V (vod 1.0000 V, FDA input CM 1.176 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at ff 3.3V 125C: output CM error -247.864 mV against vocm 1.650 V (vod 0.9999 V, FDA input CM 1.201 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at sf 3.0V -40C: output CM error -326.600 mV against vocm 1.500 V (vod 1.0000 V, FDA input CM 1.087 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at sf 3.0V 27C: output CM error -290.985 mV against vocm 1.500 V (vod 1.0000 V, FDA input CM 1.105 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at sf 3.0V 125C: output CM error -246.022 mV against vocm 1.500 V (vod 0.9999 V, FDA input CM 1.127 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at sf 3.3V -40C: output CM error -328.251 mV against vocm 1.650 V (vod 1.0000 V, FDA input CM 1.161 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at sf 3.3V 27C: output CM error -291.943 mV against vocm 1.650 V (vod 1.0000 V, FDA input CM 1.179 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at sf 3.3V 125C: output CM error -242.611 mV against vocm 1.650 V (vod 0.9999 V, FDA input CM 1.204 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at fs 3.0V -40C: output CM error -331.918 mV against vocm 1.500 V (vod 1.0000 V, FDA input CM 1.084 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at fs 3.0V 27C: output CM error -296.994 mV against vocm 1.500 V (vod 1.0000 V, FDA input CM 1.102 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at fs 3.0V 125C: output CM error -251.701 mV against vocm 1.500 V (vod 0.9999 V, FDA input CM 1.124 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at fs 3.3V -40C: output CM error -332.480 mV against vocm 1.650 V (vod 1.0000 V, FDA input CM 1.159 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at fs 3.3V 27C: output CM error -296.774 mV against vocm 1.650 V (vod 1.0000 V, FDA input CM 1.177 V); the balanced-amplifier paper measured 50 uV
INFO balanced unit (the balanced-amplifier paper, inputs 1.5/0.5 V, r_in 100, r_f 100 kOhm) at fs 3.3V 125C: output CM error -248.681 mV against vocm 1.650 V (vod 0.9999 V, FDA input CM 1.201 V); the balanced-amplifier paper measured 50 uV
INFO MC of the whole FDA at tt 3 V 27 C (global+local, n=40, seed 20261216): dc_gain yield 40/40 = 100.0 % (117.5 .. 118.9)
INFO MC of the whole FDA at tt 3 V 27 C (global+local, n=40, seed 20261216): ugbw yield 40/40 = 100.0 % (8.609 .. 9.436)
INFO MC of the whole FDA at tt 3 V 27 C (global+local, n=40, seed 20261216): phase_margin yield 40/40 = 100.0 % (72.05 .. 77.08)
INFO MC of the whole FDA at tt 3 V 27 C (global+local, n=40, seed 20261216): cmfb_gain yield 40/40 = 100.0 % (112.9 .. 114)
INFO MC of the whole FDA at tt 3 V 27 C (global+local, n=40, seed 20261216): supply_current yield 40/40 = 100.0 % (181.4 .. 185.9)
INFO MC of the whole FDA at tt 3 V 27 C (global+local, n=40, seed 20261216): gm_variation yield 40/40 = 100.0 % (3.648 .. 5.211)
INFO MC of the whole FDA at tt 3 V 27 C (global+local, n=40, seed 20261216): all binding rows together yield 40/40 = 100.0 %; no sample fails
INFO MC input offset over the input CM, worst first: 1.20 V: |max| 4.206 mV (seed 14073271), sigma 1.827 mV; 0.90 V: |max| 4.193 mV (seed 90425206), sigma 1.817 mV; 0.60 V: |max| 4.167 mV (seed 90425206), sigma 1.802 mV; 0.30 V: |max| 4.145 mV (seed 90425206), sigma 1.790 mV; 0.00 V: |max| 4.129 mV (seed 90425206), sigma 1.781 mV; 1.50 V: |max| 4.070 mV (seed 14073271), sigma 1.708 mV; 2.10 V: |max| 3.995 mV (seed 3869855), sigma 1.747 mV; 2.40 V: |max| 3.988 mV (seed 3869855), sigma 1.738 mV; 3.00 V: |max| 3.987 mV (seed 3869855), sigma 1.730 mV; 2.70 V: |max| 3.984 mV (seed 3869855), sigma 1.732 mV; 1.80 V: |max| 3.941 mV (seed 3869855), sigma 1.664 mV
INFO MC output CM error of the balanced-amplifier paper's unit (inputs 1.5 V and 0.5 V): mean -293.246 mV, sigma 17.531 mV, largest -321.942 mV (seed 3869855)
INFO MC PSRR (stretch row, the worse source): median 59.35 dB, worst 48.18 dB (seed 9927908) over 40 samples
INFO MC CMRR (stretch row, the worse source): median 59.27 dB, worst 48.14 dB (seed 89441637) over 40 samples
INFO MC output CM error (output CM - vocm): at Vcm_in = VDD/2 mean -54.320 mV, sigma 7.465 mV, largest |72.130| mV; over the input CM largest -99.623 mV at Vcm_in 0.00 V (seed 37715882)

Spec table decisions (fixed at r1)
DECISION dc_gain: confirmed at >= 80 dB (requirement 80): the hand analysis (reports/hand_analysis.md) predicts 120.2 dB at tt 3.3 V 27 C and 113.1 dB at its worst point, ff 3.0 V 125 C (NMOS cascodes and output at L = 1 um), 33 dB inside the limit.
DECISION ugbw: confirmed at >= 5 MHz (requirement 5): predicted 9.10 MHz at tt 3.3 V 27 C and 5.87 MHz at its worst point, ss 3.0 V 125 C, with Cc = 2.29 pF sized from that point (gm_tot falls about 30 % from 27 to 125 C); 18 % inside the limit, the thinnest margin of the table.
DECISION phase_margin: confirmed at >= 55 deg (requirement 55): predicted 74.1 deg (CM loop; DM 83.2) at tt 3.3 V 27 C and 64.5 deg at its worst point, ff 3.3 V 125 C (CM loop; DM 72.6), with Rc = 8.3 kOhm rppd placing the zero on the second pole.
DECISION gm_variation: confirmed at <= 15 % (requirement 15): the region analysis (lithe_tiler/analysis.py, proven against ngspice within 20 %) predicts 4.2 % at tt 3.3 V 27 C and 6.7 % at its worst point, sf 3.3 V -40 C; the gm bench measures 4.3 % and 6.6 % there.
DECISION supply_current: confirmed at <= 400 uA (requirement 400): the branch currents from the one 2.5 uA reference sum to 177.4 uA at tt 3.3 V 27 C and 180.6 uA at the worst point, ff 3.3 V -40 C; an ngspice operating point at tt gives 177.3 uA.
DECISION cmfb_gain: confirmed at >= 60 dB (requirement 60): predicted 114.8 dB at tt 3.3 V 27 C and 108.7 dB at its worst point, ff 3.0 V 125 C (complementary follower sensing, each CM amplifier into its own fold).

UNMET binding rows (fda, views schematic): 0
NOT BUILT gm_variation: views lvs, extracted of fda are not built yet; the row is held in them once they are
```
