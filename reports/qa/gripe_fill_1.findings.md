<!-- written by python -m gripe qa; do not edit -->
# QA findings: gripe_fill_1

| rule | status | examined | findings |
|---|---|---|---|
| SYM.a | no subject: no pair is declared | 0 layer windows | 0 |
| SYM.b | pass | 24 span layers | 0 |
| MAT.a | no subject: no matched group is declared | 0 resistor bodies | 0 |
| NX.a | no subject: no HBT pair is declared | 0 npn13G2 units | 0 |
| HBT.a | no subject: the cell has no HBT | 0 TRANS regions | 0 |
| RAIL.a | pass | 1 rails | 0 |
| PTAP.a | no subject: the cell has no HBT | 0 HBTs | 0 |
| SPC.a | no subject: no storage pair is declared | 0 collectors | 0 |

## SYM.b

Span whole: x 0..480 about x = 240 (dbu).

| objects | result | limit | |
|---|---|---|---|
| span whole | XOR 0 on all 24 layers | 0 | pass |
| spans | width in no span 0 | 0 | pass |

## RAIL.a

| objects | result | limit | |
|---|---|---|---|
| rail VB | centre 8820, offset 0 from the track at 8820; width 500; span 0..480 | 0 | pass |

## The whole cell against its reflection

For information, not judged: XOR 0 on every layer.

## Findings

None.
