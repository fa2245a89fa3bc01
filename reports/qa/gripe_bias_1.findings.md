<!-- written by python -m gripe qa; do not edit -->
# QA findings: gripe_bias_1

| rule | status | examined | findings |
|---|---|---|---|
| SYM.a | no subject: no pair is declared | 0 layer windows | 0 |
| MAT.a | no subject: no matched group is declared | 0 resistor bodies | 0 |
| NX.a | no subject: no HBT pair is declared | 0 npn13G2 units | 0 |
| HBT.a | pass | 2 TRANS regions | 0 |
| RAIL.a | pass | 1 rails | 0 |
| PTAP.a | pass | 2 HBTs | 0 |

## HBT.a

| objects | result | limit | |
|---|---|---|---|
| TRANS at (11790, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |
| TRANS at (29750, 4455) | the kit's npn13G2, nothing foreign inside | 0 | pass |

## RAIL.a

| objects | result | limit | |
|---|---|---|---|
| rail VB | centre 8820, offset 0 from the track at 8820; width 500; span 0..33600 | 0 | pass |

## PTAP.a

| objects | result | limit | |
|---|---|---|---|
| TRANS at (11790, 4455) | 1.340 µm to the tie at (9410, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |
| TRANS at (29750, 4455) | 1.340 µm to the tie at (27430, 300) (dx 0, dy 1340 dbu) | 5.000 µm | pass |

## Findings

None.
