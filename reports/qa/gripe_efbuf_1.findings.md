<!-- written by python -m gripe qa; do not edit -->
# QA findings: gripe_efbuf_1

| rule | status | examined | findings |
|---|---|---|---|
| SYM.a | pass | 96 layer windows | 0 |
| SYM.b | pass | 24 span layers | 0 |
| MAT.a | pass | 8 resistor bodies | 0 |
| NX.a | pass | 6 npn13G2 units | 0 |
| HBT.a | pass | 6 TRANS regions | 0 |
| RAIL.a | pass | 1 rails | 0 |
| PTAP.a | pass | 6 HBTs | 0 |
| SPC.a | no subject: no storage pair is declared | 0 collectors | 0 |

## SYM.a

Every layer of the table is judged on its drawing purpose; the kit cell's Metal1 pin shape (8/2) is not symmetric about the device and is not judged.

| objects | result | limit | |
|---|---|---|---|
| pair QF1/QF2 | XOR 0 on all 24 layers | 0 | pass |
| pair QT1/QT2 | XOR 0 on all 24 layers | 0 | pass |
| pair RCT1/RCT2 | XOR 0 on all 24 layers | 0 | pass |
| pair RET1/RET2 | XOR 0 on all 24 layers | 0 | pass |

## SYM.b

Span whole: x 0..59520 about x = 29760 (dbu).

| objects | result | limit | |
|---|---|---|---|
| span whole | XOR 0 on all 24 layers | 0 | pass |
| spans | width in no span 0 | 0 | pass |

## MAT.a

| objects | result | limit | |
|---|---|---|---|
| group RCT1A/RCT1B/RCT2A/RCT2B | W 1000..1000, difference 0; L 7065..7065, difference 0; segments RCT1A=1 RCT1B=1 RCT2A=1 RCT2B=1; orientation vertical x4 | 0 | pass |
| group RET1A/RET1B/RET2A/RET2B | W 2000..2000, difference 0; L 3600..3600, difference 0; segments RET1A=1 RET1B=1 RET2A=1 RET2B=1; orientation vertical x4 | 0 | pass |

## NX.a

| objects | result | limit | |
|---|---|---|---|
| pair QF1/QF2 | emitters 1 / 1, difference 0 | 0 | pass |
| pair QT1/QT2 | emitters 2 / 2, difference 0 | 0 | pass |

## HBT.a

| objects | result | limit | |
|---|---|---|---|
| TRANS at (6680, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (18180, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (26860, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (32660, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (41340, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (52840, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |

## RAIL.a

| objects | result | limit | |
|---|---|---|---|
| rail VB | centre 8820, offset 0 from the track at 8820; width 500; span 0..59520 | 0 | pass |

## PTAP.a

| objects | result | limit | |
|---|---|---|---|
| TRANS at (6680, 4455) | 1.340 µm to the tie at (4350, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (18180, 4455) | 1.340 µm to the tie at (15570, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (26860, 4455) | 1.340 µm to the tie at (24410, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (32660, 4455) | 1.340 µm to the tie at (30190, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (41340, 4455) | 1.340 µm to the tie at (39030, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (52840, 4455) | 1.340 µm to the tie at (50250, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |

## The whole cell against its reflection

For information, not judged: XOR 0 on every layer.

## Findings

None.
