# GRIPE figures

These figures were read at commit 849f4c8 from the sign-off run gripe of 2026-12-21 09:23 UTC (signoff 1.6c), whose verdict is OPEN.

## gripe_bias_1

Area 362.88 um2 (the drawn layout, at every corner).
Standing power 1.9549 mW at tt and 1.715 mW at ss (cell_leakage_power of our Liberty, drawn whether the cell switches or not).

| Row | What | tt | ss | Limit | Margin | Status |
|---|---|---|---|---|---|---|
| bias_vce_max | no npn13G2 above the minimum BVCEO | 1.068 V | 0.9107 V | at most 1.4 V | 0.332 V | met |
| bias_vce_max_high_supply | supply +5 %: 0.1 V under the models' 1.6 V limit | 1.1787 V (tt vdd=3.465) | 1.2403 V (ss vdd=3.465) | at most 1.5 V | 0.2597 V | met |
| bias_vce_min | out of saturation | 0.9397 V | 0.6586 V | at least 0.5 V | 0.1586 V | met |
| bias_tail_error | mirrored tail current against reference x ratio, one to eight loads | -3.6283 % | -3.4008 % | at least -5 %, at most 5 % | 1.3717 % | met |

The Liberty entry has no timing arc at tt or ss.

## gripe_efbuf_1

Area 642.816 um2 (the drawn layout, at every corner).
Standing power 6.5785 mW at tt and 6.2402 mW at ss (cell_leakage_power of our Liberty, drawn whether the cell switches or not).

| Row | What | tt | ss | Limit | Margin | Status |
|---|---|---|---|---|---|---|
| efbuf_vce_max | no npn13G2 above the minimum BVCEO | 1.2058 V | 1.1427 V | at most 1.4 V | 0.1942 V | met |
| efbuf_vce_max_high_supply | supply +5 %: 0.1 V under the models' 1.6 V limit | 1.3367 V (tt vdd=3.465) | 1.2624 V (ss vdd=3.465) | at most 1.5 V | 0.1633 V | met |
| efbuf_vce_min | out of saturation | 0.8934 V | 0.6575 V | at least 0.5 V | 0.1575 V | met |
| efbuf_gain | small-signal gain, input to output | -0.061896 dB | -0.17578 dB | at least -1.5 dB | 1.3242 dB | met |
| efbuf_bw | -3 dB bandwidth, pin to pin, loaded as in the routed slice (a gripe_chef_1 input; the divider's clock pairs) | 25.344 GHz | 19.173 GHz | at least 80 GHz | -60.827 GHz | missed |

Liberty delay of each arc at 20 ps input slew and 10 fF load:

| Arc | Corner | Rise at 20 ps, 10 fF (ps) | Fall at 20 ps, 10 fF (ps) |
|---|---|---|---|
| A to Y | tt | 1.33 | 1.45 |
| A to Y | ss | 1.70 | 1.85 |
| A to Y_N | tt | 1.33 | 1.45 |
| A to Y_N | ss | 1.70 | 1.85 |
| A_N to Y | tt | 1.33 | 1.45 |
| A_N to Y | ss | 1.70 | 1.85 |
| A_N to Y_N | tt | 1.33 | 1.45 |
| A_N to Y_N | ss | 1.70 | 1.85 |

## gripe_chef_1

Area 2550.528 um2 (the drawn layout, at every corner).
Standing power 19.566 mW at tt and 18.585 mW at ss (cell_leakage_power of our Liberty, drawn whether the cell switches or not).

| Row | What | tt | ss | Limit | Margin | Status |
|---|---|---|---|---|---|---|
| chef_vce_max | no npn13G2 above the minimum BVCEO | 1.0594 V | 0.9876 V | at most 1.4 V | 0.3406 V | met |
| chef_vce_max_high_supply | supply +5 %: 0.1 V under the models' 1.6 V limit | 1.2161 V (tt vdd=3.465) | 1.1233 V (ss vdd=3.465) | at most 1.5 V | 0.2839 V | met |
| chef_vce_min | out of saturation | 0.6489 V | 0.582 V | at least 0.5 V | 0.082 V | met |
| chef_gain | differential small-signal gain | 19.624 dB | 16.775 dB | at least 16 dB | 0.77491 dB | met |
| chef_bw | -3 dB bandwidth | 44.604 GHz | 36.883 GHz | at least 35 GHz | 1.8832 GHz | met |
| chef_q | pole Q of a second-order all-pole \|H\| matched at the points 1 dB and 3 dB under the gain; Bessel is 0.577 | 0.60231 | 0.62947 | at least 0.52, at most 0.64 | 0.010533 | met |
| chef_swing | limiting output swing, differential peak to peak | 0.68737 Vppd | 0.74572 Vppd | at least 0.6 Vppd | 0.087373 Vppd | met |
| chef_tail | tail current against its design value | -1.1676 % | -1.1676 % | at least -7 %, at most 7 % | 5.8324 % | met |
| chef_power | standing power of the stage with its followers | 19.57 mW | 18.592 mW | at most 25 mW | 5.4304 mW | met |
| chef_gbw_goal | gain x bandwidth goal | 427.13 GHz | 254.43 GHz | at least 500 GHz | -245.57 GHz | missed (stretch) |

Liberty delay of each arc at 20 ps input slew and 10 fF load:

| Arc | Corner | Rise at 20 ps, 10 fF (ps) | Fall at 20 ps, 10 fF (ps) |
|---|---|---|---|
| A to Y | tt | 7.71 | 11.37 |
| A to Y | ss | 9.89 | 13.49 |
| A to Y_N | tt | 7.71 | 11.38 |
| A to Y_N | ss | 9.89 | 13.49 |
| A_N to Y | tt | 7.71 | 11.37 |
| A_N to Y | ss | 9.89 | 13.49 |
| A_N to Y_N | tt | 7.71 | 11.38 |
| A_N to Y_N | ss | 9.89 | 13.49 |

## gripe_dlatch_1

Area 1378.944 um2 (the drawn layout, at every corner).

| Row | What | tt | ss | Limit | Margin | Status |
|---|---|---|---|---|---|---|
| dlatch_vce_max | no npn13G2 above the minimum BVCEO | 1.1114 V | 1.1015 V | at most 1.4 V | 0.2886 V | met |
| dlatch_vce_max_high_supply | supply +5 %: 0.1 V under the models' 1.6 V limit | 1.1114 V (tt vdd=3.465) | 1.1014 V (ss vdd=3.465) | at most 1.5 V | 0.3886 V | met |
| dlatch_vce_min | out of saturation | 0.5959 V | 0.2807 V | at least 0.5 V | -0.2193 V | missed |
| dlatch_toggle | maximum input clock of two latches as a divide-by-two | 83.15 GHz | 62.06 GHz | at least 60 GHz | 2.06 GHz | met |
| dlatch_swing | output swing of the divide-by-two at a 30 GHz clock | 0.7339 Vppd | 0.694 Vppd | at least 0.5 Vppd | 0.194 Vppd | met |
| dlatch_toggle_goal | maximum input clock goal | 83.15 GHz | 62.06 GHz | at least 100 GHz | -37.94 GHz | missed (stretch) |
| dlatch_qcrit | least critical charge over collector nodes and stored states | not measured | not measured | at least 50 fC |  | not measured (stretch) |

No Liberty entry at tt or ss.

## gripe_div2_1

Nothing of this cell is in the run yet: report.json has no area for it, our Liberty has no entry for it and none of its rows has a value.

| Row | What | tt | ss | Limit | Margin | Status |
|---|---|---|---|---|---|---|
| div2_vce_max | no npn13G2 above the minimum BVCEO | not measured | not measured | at most 1.4 V |  | not measured |
| div2_vce_max_high_supply | supply +5 %: 0.1 V under the models' 1.6 V limit | not measured | not measured | at most 1.5 V |  | not measured |
| div2_vce_min | out of saturation | not measured | not measured | at least 0.5 V |  | not measured |
| div2_fmax | highest input clock at which the output divides and keeps 0.5 Vppd | not measured | not measured | at least 70 GHz |  | not measured |
| div2_gaps | grid clocks from 2 GHz up to fmax at which it does not divide | not measured | not measured | at most 0 |  | not measured |
| div2_swing | output swing at a 30 GHz clock | not measured | not measured | at least 0.5 Vppd |  | not measured |
| div2_power | standing power of the cell: 10 mA at 3.3 V | not measured | not measured | at most 33 mW |  | not measured |
| div2_fmax_goal | maximum input clock goal | not measured | not measured | at least 100 GHz |  | not measured (stretch) |

## Routed slice chain

| Row | What | tt | ss | Limit | Margin | Status |
|---|---|---|---|---|---|---|
| slice_vce_max | every npn13G2 of the slice's chain, at its operating points | 1.2406 V | 1.2114 V | at most 1.4 V | 0.1594 V | met |
| slice_vce_max_high_supply | the slice's chain at supply +5 % | 1.3555 V (tt vdd=3.465) | 1.2764 V (ss vdd=3.465) | at most 1.5 V | 0.1445 V | met |
| slice_vce_min | every conducting npn13G2 of the slice's chain out of saturation | 0.6489 V | 0.582 V | at least 0.5 V | 0.082 V | met |

## Kit cells for comparison

The kit has no library at our supply, so each of our corners is compared with the nearest of the kit's corners: sg13g2_stdcell_typ_1p20V_25C for tt (ours at 3.3 V, 25 C), and sg13g2_stdcell_slow_1p08V_125C for ss (ours at 3.135 V, 125 C). Our Liberty and the kit's both measure slews from 20 to 80 % of the swing.

Every delay and internal energy of this report, ours and the kit's, is read at an input slew of 20 ps and a load of 10 fF, a point inside both grids. Each table is interpolated there as OpenSTA does, linearly in slew and in load between the two entries that bracket the point. The internal energy is rise_power plus fall_power of the output pin for the arc. Each of these is the energy of one output transition, in the kit's capacitive_load_unit times voltage_unit squared (shown here in fJ), so their sum is the energy of one output cycle. The toggle rate counts output cycles per second, each one rise and one fall (a buffer that passes a clock of that frequency). OpenSTA counts transitions instead, so its activity density is twice the toggle rate and it takes the mean of the two energies. Power at 1 GHz is the internal energy times 1 GHz plus the leakage (cell_leakage_power in the kit's leakage_power_unit), without the power that charges the load itself.

| Cell | Corner | Area (um2) | Arc | Rise at 20 ps, 10 fF (ps) | Fall at 20 ps, 10 fF (ps) | Leakage (uW) | Internal energy at 20 ps, 10 fF (fJ) | Power at 1 GHz (mW) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_buf_1 | tt | 7.2576 | A to X | 76.67 | 75.47 | 0.0001103 | 11.67 | 0.01167 |
| sg13g2_buf_4 | tt | 14.5152 | A to X | 78.96 | 69.36 | 0.0003374 | 36.23 | 0.03623 |
| sg13g2_dlhq_1 | tt | 30.8448 | D to Q | 203.91 | 179.64 | 0.0003685 | 30.03 | 0.03003 |
| sg13g2_dfrbp_1 | tt | 52.6176 | CLK to Q (rising_edge) | 214.15 | 193.64 | 0.000567 | 74.37 | 0.07437 |
| sg13g2_buf_1 | ss | 7.2576 | A to X | 116.25 | 115.10 | 0.0005317 | 9.446 | 0.009446 |
| sg13g2_buf_4 | ss | 14.5152 | A to X | 120.45 | 102.58 | 0.001653 | 28.58 | 0.02858 |
| sg13g2_dlhq_1 | ss | 30.8448 | D to Q | 315.29 | 279.09 | 0.001701 | 23.45 | 0.02345 |
| sg13g2_dfrbp_1 | ss | 52.6176 | CLK to Q (rising_edge) | 331.14 | 304.60 | 0.002634 | 59.36 | 0.05936 |

Toggle rate at which the paired kit cell would draw as much as our cell's standing power:

- gripe_bias_1 draws 1.9549 mW at tt and 1.715 mW at ss but has no logic function, so no kit cell is paired with it.
- gripe_efbuf_1 draws 6.5785 mW at tt and 6.2402 mW at ss. sg13g2_buf_1 would draw as much at 563.9 GHz at tt and 660.6 GHz at ss, and sg13g2_buf_4 would draw as much at 181.6 GHz at tt and 218.4 GHz at ss.
- gripe_chef_1 draws 19.566 mW at tt and 18.585 mW at ss. sg13g2_buf_1 would draw as much at 1677 GHz at tt and 1967 GHz at ss, and sg13g2_buf_4 would draw as much at 540 GHz at tt and 650.3 GHz at ss.
- gripe_dlatch_1 is paired with sg13g2_dlhq_1, but our Liberty has no entry for it yet, so there is no standing power to compare.
- gripe_div2_1 is paired with sg13g2_dfrbp_1, but our Liberty has no entry for it yet, so there is no standing power to compare.

## Misses

- efbuf_bw (gripe_efbuf_1): missed, 19.173 GHz at ss against at least 80 GHz (margin -60.827 GHz; the worst of 2 values there, in the bench's order 45.416, 19.173); open in signoff/pending: the EF buffer's -3 dB bandwidth into its real loads is under 80 GHz at tt and ss: 45.4 GHz into a gripe_chef_1 input and 19.2 GHz into the divider's clock pairs at ss; two followers a side would reach 80 GHz into the CHEF but take its Q to 0.649, five into the clock pairs but take the CHEF to Q 0.690 and 31.7 GHz
- chef_gbw_goal (gripe_chef_1): missed (stretch), 254.43 GHz at ss against at least 500 GHz (margin -245.57 GHz)
- dlatch_vce_min (gripe_dlatch_1): missed, 0.2807 V at ss against at least 0.5 V (margin -0.2193 V); open in signoff/pending: with its clock at exactly the ef level pair, a latch storage device conducts under 0.5 V of VCE at ss: QS1 0.281 V at 47.9 uA (transparent, CLK = VCC - 0.93 V, CLK_N = VCC - 1.13 V); more clock units or a smaller tail leave the leak over 10 uA
- dlatch_toggle_goal (gripe_dlatch_1): missed (stretch), 62.06 GHz at ss against at least 100 GHz (margin -37.94 GHz)
- dlatch_qcrit (gripe_dlatch_1): not measured (stretch), there is no [[bench]] named dlatch_seu yet
- div2_vce_max (gripe_div2_1): not measured, there is no [[bench]] named div2_vce yet; open in signoff/pending: the divide-by-two and its benches are not built yet
- div2_vce_max_high_supply (gripe_div2_1): not measured, there is no [[bench]] named div2_vce yet; open in signoff/pending: the divide-by-two and its benches are not built yet
- div2_vce_min (gripe_div2_1): not measured, there is no [[bench]] named div2_vce yet; open in signoff/pending: the divide-by-two and its benches are not built yet
- div2_fmax (gripe_div2_1): not measured, there is no [[bench]] named div2_toggle yet; open in signoff/pending: the divide-by-two and its benches are not built yet
- div2_gaps (gripe_div2_1): not measured, there is no [[bench]] named div2_toggle yet; open in signoff/pending: the divide-by-two and its benches are not built yet
- div2_swing (gripe_div2_1): not measured, there is no [[bench]] named div2_toggle yet; open in signoff/pending: the divide-by-two and its benches are not built yet
- div2_power (gripe_div2_1): not measured, there is no [[bench]] named div2_toggle yet; open in signoff/pending: the divide-by-two and its benches are not built yet
- div2_fmax_goal (gripe_div2_1): not measured (stretch), there is no [[bench]] named div2_toggle yet
- gripe_dlatch_1: no Liberty entry at tt or ss
- gripe_div2_1: no Liberty entry at tt or ss
