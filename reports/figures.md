# GRIPE figures

These figures were read at commit 9413140 from the sign-off run gripe of 2026-12-20 21:56 UTC (signoff 1.6c), whose verdict is OPEN.

## gripe_bias_1

Area 362.88 um2 (the drawn layout, at every corner).

| Row | What | tt | ss | Limit | Margin | Status |
|---|---|---|---|---|---|---|
| bias_vce_max | no npn13G2 above the minimum BVCEO | 1.068 V | 0.9107 V | at most 1.4 V | 0.332 V | met |
| bias_vce_max_high_supply | supply +5 %: 0.1 V under the models' 1.6 V limit | 1.1787 V (tt vdd=3.465) | 1.2403 V (ss vdd=3.465) | at most 1.5 V | 0.2597 V | met |
| bias_vce_min | out of saturation | 0.9397 V | 0.6586 V | at least 0.5 V | 0.1586 V | met |
| bias_tail_error | mirrored tail current against reference x ratio, one to eight loads | -3.6283 % | -3.4008 % | at least -5 %, at most 5 % | 1.3717 % | met |

The Liberty entry has no timing arc at tt or ss.

## gripe_efbuf_1

Area 642.816 um2 (the drawn layout, at every corner).

| Row | What | tt | ss | Limit | Margin | Status |
|---|---|---|---|---|---|---|
| efbuf_vce_max | efbuf_vce_max | 1.2058 V | 1.1427 V | at most 1.4 V | 0.1942 V | met |
| efbuf_vce_max_high_supply | efbuf_vce_max_high_supply | 1.3367 V (tt vdd=3.465) | 1.2624 V (ss vdd=3.465) | at most 1.5 V | 0.1633 V | met |
| efbuf_vce_min | efbuf_vce_min | 0.8934 V | 0.6575 V | at least 0.5 V | 0.1575 V | met |
| efbuf_gain | efbuf_gain | -0.0033272 dB | -0.0053425 dB | at least -1.5 dB | 1.4947 dB | met |
| efbuf_bw | efbuf_bw | 104.51 GHz | 81.028 GHz | at least 80 GHz | 1.0275 GHz | met |

Liberty delay at the middle point of each table:

| Arc | Corner | Slew (ps) | Load (fF) | Rise (ps) | Fall (ps) |
|---|---|---|---|---|---|
| A to Y | tt | 15 | 10 | 1.30 | 1.44 |
| A to Y | ss | 15 | 10 | 1.65 | 1.82 |
| A to Y_N | tt | 15 | 10 | 1.30 | 1.44 |
| A to Y_N | ss | 15 | 10 | 1.65 | 1.82 |
| A_N to Y | tt | 15 | 10 | 1.30 | 1.44 |
| A_N to Y | ss | 15 | 10 | 1.65 | 1.82 |
| A_N to Y_N | tt | 15 | 10 | 1.30 | 1.44 |
| A_N to Y_N | ss | 15 | 10 | 1.65 | 1.82 |

## gripe_chef_1

Area 2550.528 um2 (the drawn layout, at every corner).

| Row | What | tt | ss | Limit | Margin | Status |
|---|---|---|---|---|---|---|
| chef_vce_max | chef_vce_max | 1.0594 V | 0.9876 V | at most 1.4 V | 0.3406 V | met |
| chef_vce_max_high_supply | chef_vce_max_high_supply | 1.2161 V (tt vdd=3.465) | 1.1233 V (ss vdd=3.465) | at most 1.5 V | 0.2839 V | met |
| chef_vce_min | chef_vce_min | 0.6489 V | 0.582 V | at least 0.5 V | 0.082 V | met |
| chef_gain | differential small-signal gain | 19.624 dB | 16.775 dB | at least 16 dB | 0.77491 dB | met |
| chef_bw | -3 dB bandwidth | 44.604 GHz | 36.883 GHz | at least 35 GHz | 1.8832 GHz | met |
| chef_q | pole Q fitted to the simulated response; Bessel is 0.577 | 0.60231 | 0.62947 | at least 0.52, at most 0.64 | 0.010533 | met |
| chef_swing | limiting output swing, differential peak to peak | 0.68737 Vppd | 0.74572 Vppd | at least 0.6 Vppd | 0.087373 Vppd | met |
| chef_tail | tail current against its design value | -1.1676 % | -1.1676 % | at least -7 %, at most 7 % | 5.8324 % | met |
| chef_power | chef_power | 19.57 mW | 18.592 mW | at most 25 mW | 5.4304 mW | met |
| chef_gbw_goal | gain x bandwidth goal | 427.13 GHz | 254.43 GHz | at least 500 GHz | -245.57 GHz | missed (stretch) |

Liberty delay at the middle point of each table:

| Arc | Corner | Slew (ps) | Load (fF) | Rise (ps) | Fall (ps) |
|---|---|---|---|---|---|
| A to Y | tt | 15 | 10 | 7.37 | 11.16 |
| A to Y | ss | 15 | 10 | 9.58 | 13.37 |
| A to Y_N | tt | 15 | 10 | 7.37 | 11.17 |
| A to Y_N | ss | 15 | 10 | 9.58 | 13.37 |
| A_N to Y | tt | 15 | 10 | 7.37 | 11.16 |
| A_N to Y | ss | 15 | 10 | 9.58 | 13.37 |
| A_N to Y_N | tt | 15 | 10 | 7.37 | 11.17 |
| A_N to Y_N | ss | 15 | 10 | 9.58 | 13.37 |

## gripe_dlatch_1

Area 1378.944 um2 (the drawn layout, at every corner).

| Row | What | tt | ss | Limit | Margin | Status |
|---|---|---|---|---|---|---|
| dlatch_vce_max | dlatch_vce_max | 1.1873 V | 1.1151 V | at most 1.4 V | 0.2127 V | met |
| dlatch_vce_max_high_supply | dlatch_vce_max_high_supply | 1.1875 V (tt vdd=3.465) | 1.1153 V (ss vdd=3.465) | at most 1.5 V | 0.3125 V | met |
| dlatch_vce_min | dlatch_vce_min | 0.5961 V | 0.5393 V | at least 0.5 V | 0.0393 V | met |
| dlatch_toggle | maximum input clock of two latches as a divide-by-two | 83.15 GHz | 62.06 GHz | at least 60 GHz | 2.06 GHz | met |
| dlatch_swing | dlatch_swing | 0.7339 Vppd | 0.694 Vppd | at least 0.5 Vppd | 0.194 Vppd | met |
| dlatch_toggle_goal | dlatch_toggle_goal | 83.15 GHz | 62.06 GHz | at least 100 GHz | -37.94 GHz | missed (stretch) |
| dlatch_qcrit | least critical charge over collector nodes and stored states | not measured | not measured | at least 50 fC |  | not measured (stretch) |

No Liberty entry at tt or ss.

## Routed slice chain

| Row | What | tt | ss | Limit | Margin | Status |
|---|---|---|---|---|---|---|
| slice_vce_max | every npn13G2 of the slice's chain, at its operating points | 1.2406 V | 1.2114 V | at most 1.4 V | 0.1594 V | met |
| slice_vce_max_high_supply | the slice's chain at supply +5 % | 1.3555 V (tt vdd=3.465) | 1.2764 V (ss vdd=3.465) | at most 1.5 V | 0.1445 V | met |
| slice_vce_min | every conducting npn13G2 of the slice's chain out of saturation | 0.6489 V | 0.582 V | at least 0.5 V | 0.082 V | met |

## Kit cells for comparison

The kit has no library at our supply, so each of our corners is compared with the nearest of the kit's corners: sg13g2_stdcell_typ_1p20V_25C for tt (ours at 3.3 V, 25 C), and sg13g2_stdcell_slow_1p08V_125C for ss (ours at 3.135 V, 125 C). Delay and internal energy (rise_power plus fall_power of the output pin for the same arc) are at the first point of each table.

| Cell | Corner | Area (um2) | Arc | Slew (ps) | Load (fF) | Rise (ps) | Fall (ps) | Leakage (uW) | Internal energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_buf_1 | tt | 7.2576 | A to X | 18.6 | 1 | 49.70 | 52.70 | 0.0001103 | 11.32 |
| sg13g2_buf_4 | tt | 14.5152 | A to X | 18.6 | 1 | 70.86 | 62.44 | 0.0003374 | 35.86 |
| sg13g2_dlhq_1 | tt | 30.8448 | D to Q | 18.6 | 1 | 176.48 | 156.21 | 0.0003685 | 29.68 |
| sg13g2_dfrbp_1 | tt | 52.6176 | CLK to Q (rising_edge) | 18.6 | 1 | 189.86 | 172.33 | 0.000567 | 60.86 |
| sg13g2_buf_1 | ss | 7.2576 | A to X | 18.6 | 1 | 74.42 | 78.16 | 0.0005317 | 9.2 |
| sg13g2_buf_4 | ss | 14.5152 | A to X | 18.6 | 1 | 108.18 | 91.77 | 0.001653 | 28.29 |
| sg13g2_dlhq_1 | ss | 30.8448 | D to Q | 18.6 | 1 | 273.12 | 241.24 | 0.001701 | 23.18 |
| sg13g2_dfrbp_1 | ss | 52.6176 | CLK to Q (rising_edge) | 18.6 | 1 | 293.44 | 269.92 | 0.002634 | 48.44 |

## Misses

- chef_gbw_goal (gripe_chef_1): missed (stretch), 254.43 GHz at ss against at least 500 GHz (margin -245.57 GHz)
- dlatch_toggle_goal (gripe_dlatch_1): missed (stretch), 62.06 GHz at ss against at least 100 GHz (margin -37.94 GHz)
- dlatch_qcrit (gripe_dlatch_1): not measured (stretch), there is no [[bench]] named dlatch_seu yet
- gripe_dlatch_1: no Liberty entry at tt or ss
