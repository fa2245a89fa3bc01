<!-- written by python -m gripe qa; do not edit -->
# QA findings: gripe_chef_1

| rule | status | examined | findings |
|---|---|---|---|
| SYM.a | pass | 432 layer windows | 0 |
| SYM.b | pass | 24 span layers | 0 |
| MAT.a | pass | 38 resistor bodies | 0 |
| NX.a | pass | 22 npn13G2 units | 0 |
| HBT.a | pass | 22 TRANS regions | 0 |
| RAIL.a | pass | 1 rails | 0 |
| PTAP.a | pass | 22 HBTs | 0 |
| SPC.a | no subject: no storage pair is declared | 0 collectors | 0 |

## SYM.a

Every layer of the table is judged on its drawing purpose; the kit cell's Metal1 pin shape (8/2) is not symmetric about the device and is not judged.

| objects | result | limit | |
|---|---|---|---|
| pair Q1/Q2 | XOR 0 on all 24 layers | 0 | pass |
| pair Q3/Q4 | XOR 0 on all 24 layers | 0 | pass |
| pair QC3/QC4 | XOR 0 on all 24 layers | 0 | pass |
| pair Q5/Q6 | XOR 0 on all 24 layers | 0 | pass |
| pair R2P/R2N | XOR 0 on all 24 layers | 0 | pass |
| pair R1P/R1N | XOR 0 on all 24 layers | 0 | pass |
| pair RFP/RFN | XOR 0 on all 24 layers | 0 | pass |
| pair RBP/RBN | XOR 0 on all 24 layers | 0 | pass |
| pair RCB | XOR 0 on all 24 layers | 0 | pass |
| pair QT1 | XOR 0 on all 24 layers | 0 | pass |
| pair RCT1 | XOR 0 on all 24 layers | 0 | pass |
| pair RET1 | XOR 0 on all 24 layers | 0 | pass |
| pair QT2 | XOR 0 on all 24 layers | 0 | pass |
| pair RCT2 | XOR 0 on all 24 layers | 0 | pass |
| pair RET2 | XOR 0 on all 24 layers | 0 | pass |
| pair QT5/QT6 | XOR 0 on all 24 layers | 0 | pass |
| pair RCT5/RCT6 | XOR 0 on all 24 layers | 0 | pass |
| pair RET5/RET6 | XOR 0 on all 24 layers | 0 | pass |

## SYM.b

Span whole: x 0..236160 about x = 118080 (dbu).

| objects | result | limit | |
|---|---|---|---|
| span whole | XOR 0 on all 24 layers | 0 | pass |
| spans | width in no span 0 | 0 | pass |

## MAT.a

| objects | result | limit | |
|---|---|---|---|
| group R2P/R2N | W 2000..2000, difference 0; L 900..900, difference 0; segments R2P=1 R2N=1; orientation vertical x2 | 0 | pass |
| group R1P/R1N | W 2000..2000, difference 0; L 2800..2800, difference 0; segments R1P=1 R1N=1; orientation vertical x2 | 0 | pass |
| group RFP/RFN | W 2000..2000, difference 0; L 900..900, difference 0; segments RFP=1 RFN=1; orientation vertical x2 | 0 | pass |
| group RBP/RBN | W 1000..1000, difference 0; L 3230..3230, difference 0; segments RBP=1 RBN=1; orientation vertical x2 | 0 | pass |
| group RCBA/RCBB | W 4000..4000, difference 0; L 1055..1055, difference 0; segments RCBA=1 RCBB=1; orientation vertical x2 | 0 | pass |
| group RCT1A/RCT1B/RCT1C/RCT1D | W 1000..1000, difference 0; L 2450..2450, difference 0; segments RCT1A=1 RCT1B=1 RCT1C=1 RCT1D=1; orientation vertical x4 | 0 | pass |
| group RCT2A/RCT2B/RCT2C/RCT2D | W 1000..1000, difference 0; L 2995..2995, difference 0; segments RCT2A=1 RCT2B=1 RCT2C=1 RCT2D=1; orientation vertical x4 | 0 | pass |
| group RCT5A/RCT5B/RCT6A/RCT6B | W 600..600, difference 0; L 2315..2315, difference 0; segments RCT5A=2 RCT5B=2 RCT6A=2 RCT6B=2; orientation vertical x8 | 0 | pass |
| group RET1A/RET1B/RET1C/RET1D/RET2A/RET2B/RET2C/RET2D/RET5A/RET5B/RET6A/RET6B | W 2000..2000, difference 0; L 3600..3600, difference 0; segments RET1A=1 RET1B=1 RET1C=1 RET1D=1 RET2A=1 RET2B=1 RET2C=1 RET2D=1 RET5A=1 RET5B=1 RET6A=1 RET6B=1; orientation vertical x12 | 0 | pass |

## NX.a

| objects | result | limit | |
|---|---|---|---|
| pair Q1/Q2 | emitters 2 / 2, difference 0 | 0 | pass |
| pair Q3/Q4 | emitters 1 / 1, difference 0 | 0 | pass |
| pair QC3/QC4 | emitters 1 / 1, difference 0 | 0 | pass |
| pair Q5/Q6 | emitters 1 / 1, difference 0 | 0 | pass |
| pair QT1 units at x 41040/195120 | emitters 1 / 1, difference 0 | 0 | pass |
| pair QT1 units at x 29540/206620 | emitters 1 / 1, difference 0 | 0 | pass |
| pair QT2 units at x 6540/229620 | emitters 1 / 1, difference 0 | 0 | pass |
| pair QT2 units at x 18040/218120 | emitters 1 / 1, difference 0 | 0 | pass |
| pair QT5/QT6 | emitters 2 / 2, difference 0 | 0 | pass |

## HBT.a

| objects | result | limit | |
|---|---|---|---|
| TRANS at (6540, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (18040, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (29540, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (41040, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (52540, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (65060, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (79580, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (92080, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (103580, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (109380, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (115180, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (120980, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (126780, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (132580, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (144080, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (156580, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (171100, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (183620, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (195120, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (206620, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (218120, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (229620, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |

## RAIL.a

| objects | result | limit | |
|---|---|---|---|
| rail VB | centre 8820, offset 0 from the track at 8820; width 500; span 0..236160 | 0 | pass |

## PTAP.a

| objects | result | limit | |
|---|---|---|---|
| TRANS at (6540, 4455) | 1.340 µm to the tie at (3930, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (18040, 4455) | 1.340 µm to the tie at (15490, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (29540, 4455) | 1.340 µm to the tie at (27050, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (41040, 4455) | 1.340 µm to the tie at (38610, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (52540, 4455) | 1.340 µm to the tie at (50170, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (65060, 4455) | 1.340 µm to the tie at (62750, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (79580, 4455) | 1.340 µm to the tie at (77030, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (92080, 4455) | 1.340 µm to the tie at (89610, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (103580, 4455) | 1.340 µm to the tie at (101170, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (109380, 4455) | 1.340 µm to the tie at (106950, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (115180, 4455) | 1.340 µm to the tie at (112730, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (120980, 4455) | 1.340 µm to the tie at (118510, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (126780, 4455) | 1.340 µm to the tie at (124290, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (132580, 4455) | 1.340 µm to the tie at (130070, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (144080, 4455) | 1.340 µm to the tie at (141630, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (156580, 4455) | 1.340 µm to the tie at (154210, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (171100, 4455) | 1.340 µm to the tie at (168490, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (183620, 4455) | 1.340 µm to the tie at (181070, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (195120, 4455) | 1.340 µm to the tie at (192630, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (206620, 4455) | 1.340 µm to the tie at (204190, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (218120, 4455) | 1.340 µm to the tie at (215750, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (229620, 4455) | 1.340 µm to the tie at (227310, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |

## The whole cell against its reflection

For information, not judged: XOR 0 on every layer.

## Findings

None.
