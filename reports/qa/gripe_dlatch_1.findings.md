<!-- written by python -m gripe qa; do not edit -->
# QA findings: gripe_dlatch_1

| rule | status | examined | findings |
|---|---|---|---|
| SYM.a | pass | 192 layer windows | 0 |
| SYM.b | pass | 24 span layers | 0 |
| MAT.a | pass | 14 resistor bodies | 0 |
| NX.a | pass | 14 npn13G2 units | 0 |
| HBT.a | pass | 14 TRANS regions | 0 |
| RAIL.a | pass | 1 rails | 0 |
| PTAP.a | pass | 14 HBTs | 0 |
| SPC.a | reported | 2 collectors | 0 |

## SYM.a

Every layer of the table is judged on its drawing purpose; the kit cell's Metal1 pin shape (8/2) is not symmetric about the device and is not judged.

Pair QS1/QS2 has a crossover [60340, 7180, 67340, 8120] (dbu), inside which Metal2 is judged against the mirror image of Metal3 and the reverse.

| objects | result | limit | |
|---|---|---|---|
| pair QS1/QS2 | XOR 0 on all 24 layers | 0 | pass |
| pair QD1/QD2 | XOR 0 on all 24 layers | 0 | pass |
| pair RL1/RL2 | XOR 0 on all 24 layers | 0 | pass |
| pair QK1 | XOR 0 on all 24 layers | 0 | pass |
| pair QK2 | XOR 0 on all 24 layers | 0 | pass |
| pair QT | XOR 0 on all 24 layers | 0 | pass |
| pair RCT | XOR 0 on all 24 layers | 0 | pass |
| pair RET | XOR 0 on all 24 layers | 0 | pass |

## SYM.b

Span whole: x 0..127680 about x = 63840 (dbu); inside [60340, 7180, 67340, 8120] Metal2 is judged against the mirror image of Metal3 and the reverse.

| objects | result | limit | |
|---|---|---|---|
| span whole | XOR 0 on all 24 layers | 0 | pass |
| spans | width in no span 0 | 0 | pass |

## MAT.a

| objects | result | limit | |
|---|---|---|---|
| group RL1/RL2 | W 3000..3000, difference 0; L 1045..1045, difference 0; segments RL1=1 RL2=1; orientation vertical x2 | 0 | pass |
| group RCTA/RCTB/RCTC/RCTD/RCTE/RCTF | W 1000..1000, difference 0; L 2060..2060, difference 0; segments RCTA=1 RCTB=1 RCTC=1 RCTD=1 RCTE=1 RCTF=1; orientation vertical x6 | 0 | pass |
| group RETA/RETB/RETC/RETD/RETE/RETF | W 2000..2000, difference 0; L 3600..3600, difference 0; segments RETA=1 RETB=1 RETC=1 RETD=1 RETE=1 RETF=1; orientation vertical x6 | 0 | pass |

## NX.a

| objects | result | limit | |
|---|---|---|---|
| pair QS1/QS2 | emitters 1 / 1, difference 0 | 0 | pass |
| pair QD1/QD2 | emitters 1 / 1, difference 0 | 0 | pass |
| pair QK1 units at x 44460/83220 | emitters 1 / 1, difference 0 | 0 | pass |
| pair QK2 units at x 38660/89020 | emitters 1 / 1, difference 0 | 0 | pass |
| pair QT units at x 6650/121030 | emitters 1 / 1, difference 0 | 0 | pass |
| pair QT units at x 18150/109530 | emitters 1 / 1, difference 0 | 0 | pass |
| pair QT units at x 29650/98030 | emitters 1 / 1, difference 0 | 0 | pass |

## HBT.a

| objects | result | limit | |
|---|---|---|---|
| TRANS at (6650, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (18150, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (29650, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (38660, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (44460, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (55140, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (60940, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (66740, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (72540, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (83220, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (89020, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (98030, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (109530, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (121030, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |

## RAIL.a

| objects | result | limit | |
|---|---|---|---|
| rail VB | centre 8820, offset 0 from the track at 8820; width 500; span 0..127680 | 0 | pass |

## PTAP.a

| objects | result | limit | |
|---|---|---|---|
| TRANS at (6650, 4455) | 1.340 µm to the tie at (4260, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (18150, 4455) | 1.340 µm to the tie at (15820, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (29650, 4455) | 1.340 µm to the tie at (27040, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (38660, 4455) | 1.340 µm to the tie at (36220, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (44460, 4455) | 1.340 µm to the tie at (42000, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (55140, 4455) | 1.340 µm to the tie at (52540, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (60940, 4455) | 1.340 µm to the tie at (58660, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (66740, 4455) | 1.340 µm to the tie at (64440, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (72540, 4455) | 1.340 µm to the tie at (70220, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (83220, 4455) | 1.340 µm to the tie at (80760, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (89020, 4455) | 1.340 µm to the tie at (86540, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (98030, 4455) | 1.340 µm to the tie at (95720, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (109530, 4455) | 1.340 µm to the tie at (106940, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (121030, 4455) | 1.340 µm to the tie at (118500, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |

## SPC.a

Reported for information, not judged: the storage pair's collector bars (Metal1 of the kit's npn13G2, dbu) are QS1 [60015, 3430, 61865, 3670], QS2 [65815, 3430, 67665, 3670].

| objects | result | limit | |
|---|---|---|---|
| storage QS1/QS2 | edge distance 3.950 µm (dx 3950, dy 0 dbu); centre distance 5.800 µm (dx 5800, dy 0 dbu) | none, reported, not judged | reported |

## The whole cell against its reflection

For information, not judged, with the crossovers of the pairs on the centre line swapped: XOR 0 on every layer.

## Findings

None.
