<!-- written by python -m gripe qa; do not edit -->
# QA findings: gripe_fill_2

| rule | status | examined | findings |
|---|---|---|---|
| SYM.a | no subject: no pair is declared | 0 layer windows of pairs | 0 |
| MAT.a | no subject: no matched group is declared | 0 resistor bodies | 0 |
| NX.a | no subject: no HBT pair is declared | 0 npn13G2 units | 0 |
| HBT.a | pass | 0 TRANS regions | 0 |

## Findings

None.
