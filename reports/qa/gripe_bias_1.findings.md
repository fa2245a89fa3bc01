<!-- written by python -m gripe qa; do not edit -->
# QA findings: gripe_bias_1

| rule | status | examined | findings |
|---|---|---|---|
| SYM.a | no subject: no pair is declared | 0 layer windows | 0 |
| SYM.b | no subject: no mirror span is declared | 0 span layers | 0 |
| MAT.a | no subject: no matched group is declared | 0 resistor bodies | 0 |
| NX.a | no subject: no HBT pair is declared | 0 npn13G2 units | 0 |
| HBT.a | pass | 2 TRANS regions | 0 |
| RAIL.a | pass | 1 rails | 0 |
| PTAP.a | pass | 2 HBTs | 0 |
| SPC.a | no subject: no storage pair is declared | 0 collectors | 0 |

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

## The whole cell against its reflection

For information, not judged: XOR 25130000 dbu² on Activ, 51749000 dbu² on GatPoly, 2566400 dbu² on Cont, 16571800 dbu² on Metal1, 19988500 dbu² on Metal2, 758100 dbu² on Via1, 108300 dbu² on Via2, 67725600 dbu² on pSD, 54711800 dbu² on SalBlock, 68186600 dbu² on EXTBlock, 43303800 dbu² on PolyRes, 52038000 dbu² on TRANS, 126000 dbu² on EmWind.

## Findings

None.
