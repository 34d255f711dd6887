# Layout test cells

Each cell drawn by the generator and checked on its own (`make cells`): the kit's KLayout DRC deck (every table, antenna, no density) and LVS deck as shipped, Magic extraction with each rppd resistor's R (end to end, with its wiring) and each cap_cmim capacitor's C (with the parasitics in parallel) against the schematic's. Centroid error: per group, the largest distance from a device's centroid to the array's (0 for a true common centroid). Density: gate, resistor-body and plate area over the cell's area.

| cell | size (um) | area (um2) | density | centroid error (um) | DRC | LVS | layout / DRC / LVS / extraction (s) |
|---|---|---|---|---|---|---|---|
| fda_rc_pair | 8.65 x 20.86 | 180.4 | 0.353 | 0.0000 | clean | match | 0.7 / 14 / 4.3 / 0.6 |
| fda_cc_pair | 145.60 x 93.84 | 13663.1 | 0.223 | 0.0000 | clean | match | 0.6 / 12.4 / 3.7 / 0.5 |
| fda_cm_sense | 109.71 x 210.69 | 23114.8 | 0.173 | 0.0000 | clean | match | 1.4 / 16 / 3.8 / 0.8 |
| stage_fold | 114.59 x 88.79 | 10174.4 | 0.193 | 0.0000 | clean | match | 2.3 / 16.3 / 3.8 / 0 |

| cell | device | schematic | extracted | difference | p net (top plate and wiring) to substrate |
|---|---|---|---|---|---|
| fda_rc_pair | RC1 (R) | 8325.40 Ohm | 8397.30 Ohm | +0.864 % | |
| fda_rc_pair | RC2 (R) | 8325.40 Ohm | 8395.76 Ohm | +0.845 % | |
| fda_cc_pair | CC1 (C) | 2293.98 fF | 2304.58 fF | +0.462 % | 15.64 fF |
| fda_cc_pair | CC2 (C) | 2293.98 fF | 2304.89 fF | +0.476 % | 11.81 fF |
| fda_cm_sense | RAN1 (R) | 612180.00 Ohm | 613121.00 Ohm | +0.154 % | |
| fda_cm_sense | RAP1 (R) | 734618.00 Ohm | 735732.00 Ohm | +0.152 % | |
| fda_cm_sense | RAN2 (R) | 612180.00 Ohm | 613120.00 Ohm | +0.154 % | |
| fda_cm_sense | RAP2 (R) | 734618.00 Ohm | 735722.00 Ohm | +0.150 % | |
| fda_cm_sense | CAN1 (C) | 567.21 fF | 565.51 fF | -0.300 % | 102.05 fF |
| fda_cm_sense | CAP1 (C) | 465.81 fF | 459.54 fF | -1.345 % | 113.16 fF |
- fda_rc_pair: PASS drc: KLayout DRC (all tables, antenna, no density): 0 violations
- fda_rc_pair: PASS lvs: port order of fda_rc_pair as the design's pins; KLayout LVS: INFO : Congratulations! Netlists match.
- fda_rc_pair: PASS kind_checks: every kind's own checks on the drawn cell (res): none found
- fda_rc_pair: PASS extract_rc: R worst RC1 +0.864 % (limit 1 %)
- fda_cc_pair: PASS drc: KLayout DRC (all tables, antenna, no density): 0 violations
- fda_cc_pair: PASS lvs: port order of fda_cc_pair as the design's pins; KLayout LVS: INFO : Congratulations! Netlists match.
- fda_cc_pair: PASS kind_checks: every kind's own checks on the drawn cell (cap): none found
- fda_cc_pair: PASS extract_rc: C worst CC2 +0.476 % (limit 3 %)
- fda_cm_sense: PASS drc: KLayout DRC (all tables, antenna, no density): 0 violations
- fda_cm_sense: PASS lvs: port order of fda_cm_sense as the design's pins; KLayout LVS: INFO : Congratulations! Netlists match.
- fda_cm_sense: PASS kind_checks: every kind's own checks on the drawn cell (cap, nmos, pmos, res): none found
- fda_cm_sense: PASS extract_rc: R worst RAN1 +0.154 % (limit 1 %); C worst CAP1 -1.345 % (limit 3 %)
- stage_fold: PASS drc: KLayout DRC (all tables, antenna, no density): 0 violations
- stage_fold: PASS lvs: port order of stage_fold, input_stage as the design's pins; KLayout LVS: INFO : Congratulations! Netlists match.
- stage_fold: PASS kind_checks: every kind's own checks on the drawn cell (nmos, pmos): none found
