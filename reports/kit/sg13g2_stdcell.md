<!-- written by python -m gripe qa --library sg13g2_stdcell; do not edit -->
# QA findings: sg13g2_stdcell

The decks in report mode on the kit's sg13g2_stdcell (ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds under the kit root), 84 cells. A finding here fails nothing; a rule that could not run fails the run.

| rule | subject in this library |
|---|---|
| SYM.a | whole cell |
| SYM.b | no subject |
| MAT.a | resistors by type and W |
| NX.a | no subject |
| HBT.a | every HBT |
| RAIL.a | rails: VDD on Metal1, centre 3780, width 440 dbu; VSS on Metal1, centre 0, width 440 dbu; row height 3780 dbu |
| PTAP.a | every HBT (ties on VSS) |
| SPC.a | no subject |

## Summary

| cell | SYM.a | SYM.b | MAT.a | NX.a | HBT.a | RAIL.a | PTAP.a | SPC.a |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a21o_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_a21o_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_a21oi_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_a21oi_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_a221oi_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_a22oi_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_and2_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_and2_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_and3_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_and3_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_and4_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_and4_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_antennanp | 3 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_buf_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_buf_16 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_buf_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_buf_4 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_buf_8 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_decap_4 | 3 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_decap_8 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_dfrbp_1 | 6 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_dfrbp_2 | 6 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_dfrbpq_1 | 6 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_dfrbpq_2 | 6 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_dlhq_1 | 6 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_dlhr_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_dlhrq_1 | 6 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_dllr_1 | 6 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_dllrq_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_dlygate4sd1_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_dlygate4sd2_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_dlygate4sd3_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_ebufn_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_ebufn_4 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_ebufn_8 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_einvn_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_einvn_4 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_einvn_8 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_fill_1 | pass | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_fill_2 | pass | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_fill_4 | pass | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_fill_8 | pass | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_inv_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_inv_16 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_inv_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_inv_4 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_inv_8 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_lgcp_1 | 6 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_mux2_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_mux2_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_mux4_1 | 6 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_nand2_1 | 3 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_nand2_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_nand2b_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_nand2b_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_nand3_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_nand3b_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_nand4_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_nor2_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_nor2_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_nor2b_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_nor2b_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_nor3_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_nor3_2 | 4 findings | no subject | no subject | no subject | no subject | 1 finding | no subject | no subject |
| sg13g2_nor4_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_nor4_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_o21ai_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_or2_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_or2_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_or3_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_or3_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_or4_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_or4_2 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_sdfbbp_1 | 6 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_sdfrbp_1 | 6 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_sdfrbp_2 | 6 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_sdfrbpq_1 | 6 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_sdfrbpq_2 | 6 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_sighold | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_slgcp_1 | 6 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_tiehi | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_tielo | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_xnor2_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_xor2_1 | 4 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |

No subject: SYM.b in 84 cells (the library entry gives it no subject); MAT.a in 84 cells (the cell has no resistor); NX.a in 84 cells (the library entry gives it no subject); HBT.a in 84 cells (the cell has no HBT); PTAP.a in 84 cells (the cell has no HBT); SPC.a in 84 cells (the library entry gives it no subject).

## Findings

### sg13g2_a21o_1

- `SYM.a sg13g2_a21o_1 whole cell Activ: XOR 1002600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a21o_1 whole cell GatPoly: XOR 1613525 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a21o_1 whole cell Cont: XOR 512650 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a21o_1 whole cell Metal1: XOR 1892925 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_a21o_2

- `SYM.a sg13g2_a21o_2 whole cell Activ: XOR 675400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a21o_2 whole cell GatPoly: XOR 1570500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a21o_2 whole cell Cont: XOR 644900 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a21o_2 whole cell Metal1: XOR 2284550 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_a21oi_1

- `SYM.a sg13g2_a21oi_1 whole cell Activ: XOR 74400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a21oi_1 whole cell GatPoly: XOR 391800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a21oi_1 whole cell Cont: XOR 217600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a21oi_1 whole cell Metal1: XOR 886875 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_a21oi_2

- `SYM.a sg13g2_a21oi_2 whole cell Activ: XOR 18600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a21oi_2 whole cell GatPoly: XOR 428400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a21oi_2 whole cell Cont: XOR 247600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a21oi_2 whole cell Metal1: XOR 1501575 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_a221oi_1

- `SYM.a sg13g2_a221oi_1 whole cell Activ: XOR 390600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a221oi_1 whole cell GatPoly: XOR 594500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a221oi_1 whole cell Cont: XOR 276800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a221oi_1 whole cell Metal1: XOR 1563450 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_a22oi_1

- `SYM.a sg13g2_a22oi_1 whole cell Activ: XOR 5600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a22oi_1 whole cell GatPoly: XOR 659700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a22oi_1 whole cell Cont: XOR 129600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_a22oi_1 whole cell Metal1: XOR 768375 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_and2_1

- `SYM.a sg13g2_and2_1 whole cell Activ: XOR 443600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and2_1 whole cell GatPoly: XOR 1211900 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and2_1 whole cell Cont: XOR 376800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and2_1 whole cell Metal1: XOR 1822725 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_and2_2

- `SYM.a sg13g2_and2_2 whole cell Activ: XOR 484400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and2_2 whole cell GatPoly: XOR 1200600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and2_2 whole cell Cont: XOR 427400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and2_2 whole cell Metal1: XOR 1668525 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_and3_1

- `SYM.a sg13g2_and3_1 whole cell Activ: XOR 562300 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and3_1 whole cell GatPoly: XOR 1570650 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and3_1 whole cell Cont: XOR 460800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and3_1 whole cell Metal1: XOR 1962950 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_and3_2

- `SYM.a sg13g2_and3_2 whole cell Activ: XOR 845400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and3_2 whole cell GatPoly: XOR 2063600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and3_2 whole cell Cont: XOR 537600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and3_2 whole cell Metal1: XOR 2418450 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_and4_1

- `SYM.a sg13g2_and4_1 whole cell Activ: XOR 397200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and4_1 whole cell GatPoly: XOR 1537750 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and4_1 whole cell Cont: XOR 344000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and4_1 whole cell Metal1: XOR 2033300 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_and4_2

- `SYM.a sg13g2_and4_2 whole cell Activ: XOR 914400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and4_2 whole cell GatPoly: XOR 1451100 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and4_2 whole cell Cont: XOR 612450 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_and4_2 whole cell Metal1: XOR 2592550 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_antennanp

- `SYM.a sg13g2_antennanp whole cell Activ: XOR 84800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_antennanp whole cell Cont: XOR 76800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_antennanp whole cell Metal1: XOR 286700 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_buf_1

- `SYM.a sg13g2_buf_1 whole cell Activ: XOR 391400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_buf_1 whole cell GatPoly: XOR 829700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_buf_1 whole cell Cont: XOR 257000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_buf_1 whole cell Metal1: XOR 911475 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_buf_16

- `SYM.a sg13g2_buf_16 whole cell Activ: XOR 16800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_buf_16 whole cell GatPoly: XOR 138600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_buf_16 whole cell Cont: XOR 385600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_buf_16 whole cell Metal1: XOR 3081300 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_buf_2

- `SYM.a sg13g2_buf_2 whole cell Activ: XOR 296000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_buf_2 whole cell GatPoly: XOR 1167000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_buf_2 whole cell Cont: XOR 327600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_buf_2 whole cell Metal1: XOR 1698450 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_buf_4

- `SYM.a sg13g2_buf_4 whole cell Activ: XOR 387000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_buf_4 whole cell GatPoly: XOR 1047300 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_buf_4 whole cell Cont: XOR 452000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_buf_4 whole cell Metal1: XOR 1854275 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_buf_8

- `SYM.a sg13g2_buf_8 whole cell Activ: XOR 91100 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_buf_8 whole cell GatPoly: XOR 1623400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_buf_8 whole cell Cont: XOR 702200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_buf_8 whole cell Metal1: XOR 3013350 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_decap_4

- `SYM.a sg13g2_decap_4 whole cell GatPoly: XOR 169850 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_decap_4 whole cell Cont: XOR 1600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_decap_4 whole cell Metal1: XOR 1247875 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_decap_8

- `SYM.a sg13g2_decap_8 whole cell Activ: XOR 34200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_decap_8 whole cell GatPoly: XOR 138675 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_decap_8 whole cell Cont: XOR 56000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_decap_8 whole cell Metal1: XOR 185075 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_dfrbp_1

- `SYM.a sg13g2_dfrbp_1 whole cell Activ: XOR 7809825 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbp_1 whole cell NWell: XOR 1470650 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbp_1 whole cell GatPoly: XOR 6937500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbp_1 whole cell Cont: XOR 1601100 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbp_1 whole cell Metal1: XOR 8477925 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbp_1 whole cell pSD: XOR 1696575 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_dfrbp_2

- `SYM.a sg13g2_dfrbp_2 whole cell Activ: XOR 7679075 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbp_2 whole cell NWell: XOR 1852150 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbp_2 whole cell GatPoly: XOR 7157875 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbp_2 whole cell Cont: XOR 1745200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbp_2 whole cell Metal1: XOR 9540350 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbp_2 whole cell pSD: XOR 1839325 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_dfrbpq_1

- `SYM.a sg13g2_dfrbpq_1 whole cell Activ: XOR 7642775 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbpq_1 whole cell NWell: XOR 1297850 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbpq_1 whole cell GatPoly: XOR 6607950 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbpq_1 whole cell Cont: XOR 1541050 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbpq_1 whole cell Metal1: XOR 7927600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbpq_1 whole cell pSD: XOR 1686975 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_dfrbpq_2

- `SYM.a sg13g2_dfrbpq_2 whole cell Activ: XOR 8119475 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbpq_2 whole cell NWell: XOR 1679350 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbpq_2 whole cell GatPoly: XOR 5743175 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbpq_2 whole cell Cont: XOR 1558800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbpq_2 whole cell Metal1: XOR 7150975 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dfrbpq_2 whole cell pSD: XOR 1829725 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_dlhq_1

- `SYM.a sg13g2_dlhq_1 whole cell Activ: XOR 4225550 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlhq_1 whole cell NWell: XOR 294250 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlhq_1 whole cell GatPoly: XOR 3544450 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlhq_1 whole cell Cont: XOR 1142950 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlhq_1 whole cell Metal1: XOR 5672150 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlhq_1 whole cell pSD: XOR 302375 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_dlhr_1

- `SYM.a sg13g2_dlhr_1 whole cell Activ: XOR 3000000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlhr_1 whole cell GatPoly: XOR 4625175 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlhr_1 whole cell Cont: XOR 1403200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlhr_1 whole cell Metal1: XOR 6394200 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_dlhrq_1

- `SYM.a sg13g2_dlhrq_1 whole cell Activ: XOR 2263075 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlhrq_1 whole cell NWell: XOR 40250 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlhrq_1 whole cell GatPoly: XOR 3177150 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlhrq_1 whole cell Cont: XOR 884650 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlhrq_1 whole cell Metal1: XOR 4354025 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlhrq_1 whole cell pSD: XOR 36750 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_dllr_1

- `SYM.a sg13g2_dllr_1 whole cell Activ: XOR 2927050 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dllr_1 whole cell NWell: XOR 90475 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dllr_1 whole cell GatPoly: XOR 4206100 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dllr_1 whole cell Cont: XOR 1503600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dllr_1 whole cell Metal1: XOR 6797175 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dllr_1 whole cell pSD: XOR 624525 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_dllrq_1

- `SYM.a sg13g2_dllrq_1 whole cell Activ: XOR 3622500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dllrq_1 whole cell GatPoly: XOR 2714950 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dllrq_1 whole cell Cont: XOR 1046100 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dllrq_1 whole cell Metal1: XOR 4847725 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_dlygate4sd1_1

- `SYM.a sg13g2_dlygate4sd1_1 whole cell Activ: XOR 1647900 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlygate4sd1_1 whole cell GatPoly: XOR 1181300 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlygate4sd1_1 whole cell Cont: XOR 479200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlygate4sd1_1 whole cell Metal1: XOR 2518575 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_dlygate4sd2_1

- `SYM.a sg13g2_dlygate4sd2_1 whole cell Activ: XOR 1647900 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlygate4sd2_1 whole cell GatPoly: XOR 1479100 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlygate4sd2_1 whole cell Cont: XOR 525000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlygate4sd2_1 whole cell Metal1: XOR 2201825 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_dlygate4sd3_1

- `SYM.a sg13g2_dlygate4sd3_1 whole cell Activ: XOR 1638800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlygate4sd3_1 whole cell GatPoly: XOR 1826200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlygate4sd3_1 whole cell Cont: XOR 629800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_dlygate4sd3_1 whole cell Metal1: XOR 2429125 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_ebufn_2

- `SYM.a sg13g2_ebufn_2 whole cell Activ: XOR 1243900 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_ebufn_2 whole cell GatPoly: XOR 2221375 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_ebufn_2 whole cell Cont: XOR 748400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_ebufn_2 whole cell Metal1: XOR 3169550 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_ebufn_4

- `SYM.a sg13g2_ebufn_4 whole cell Activ: XOR 1729700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_ebufn_4 whole cell GatPoly: XOR 3010100 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_ebufn_4 whole cell Cont: XOR 1066200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_ebufn_4 whole cell Metal1: XOR 5187050 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_ebufn_8

- `SYM.a sg13g2_ebufn_8 whole cell Activ: XOR 2668600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_ebufn_8 whole cell GatPoly: XOR 6050650 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_ebufn_8 whole cell Cont: XOR 1771650 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_ebufn_8 whole cell Metal1: XOR 7400675 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_einvn_2

- `SYM.a sg13g2_einvn_2 whole cell Activ: XOR 1453100 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_einvn_2 whole cell GatPoly: XOR 2072600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_einvn_2 whole cell Cont: XOR 793600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_einvn_2 whole cell Metal1: XOR 3225900 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_einvn_4

- `SYM.a sg13g2_einvn_4 whole cell Activ: XOR 962000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_einvn_4 whole cell GatPoly: XOR 2628450 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_einvn_4 whole cell Cont: XOR 904000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_einvn_4 whole cell Metal1: XOR 3852000 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_einvn_8

- `SYM.a sg13g2_einvn_8 whole cell Activ: XOR 939550 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_einvn_8 whole cell GatPoly: XOR 5585325 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_einvn_8 whole cell Cont: XOR 1922450 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_einvn_8 whole cell Metal1: XOR 7716425 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_inv_1

- `SYM.a sg13g2_inv_1 whole cell Activ: XOR 18600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_inv_1 whole cell GatPoly: XOR 141850 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_inv_1 whole cell Cont: XOR 41600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_inv_1 whole cell Metal1: XOR 435600 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_inv_16

- `SYM.a sg13g2_inv_16 whole cell Activ: XOR 37000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_inv_16 whole cell GatPoly: XOR 2198300 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_inv_16 whole cell Cont: XOR 636800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_inv_16 whole cell Metal1: XOR 2195950 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_inv_2

- `SYM.a sg13g2_inv_2 whole cell Activ: XOR 124600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_inv_2 whole cell GatPoly: XOR 501500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_inv_2 whole cell Cont: XOR 188800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_inv_2 whole cell Metal1: XOR 527700 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_inv_4

- `SYM.a sg13g2_inv_4 whole cell Activ: XOR 93000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_inv_4 whole cell GatPoly: XOR 540500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_inv_4 whole cell Cont: XOR 283800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_inv_4 whole cell Metal1: XOR 903850 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_inv_8

- `SYM.a sg13g2_inv_8 whole cell Activ: XOR 74400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_inv_8 whole cell GatPoly: XOR 1008800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_inv_8 whole cell Cont: XOR 472000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_inv_8 whole cell Metal1: XOR 1432800 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_lgcp_1

- `SYM.a sg13g2_lgcp_1 whole cell Activ: XOR 2039550 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_lgcp_1 whole cell NWell: XOR 147825 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_lgcp_1 whole cell GatPoly: XOR 3266000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_lgcp_1 whole cell Cont: XOR 885050 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_lgcp_1 whole cell Metal1: XOR 4294400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_lgcp_1 whole cell pSD: XOR 147350 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_mux2_1

- `SYM.a sg13g2_mux2_1 whole cell Activ: XOR 473400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_mux2_1 whole cell GatPoly: XOR 1337600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_mux2_1 whole cell Cont: XOR 493800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_mux2_1 whole cell Metal1: XOR 2176375 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_mux2_2

- `SYM.a sg13g2_mux2_2 whole cell Activ: XOR 685400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_mux2_2 whole cell GatPoly: XOR 1777500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_mux2_2 whole cell Cont: XOR 688400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_mux2_2 whole cell Metal1: XOR 3422500 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_mux4_1

- `SYM.a sg13g2_mux4_1 whole cell Activ: XOR 3930300 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_mux4_1 whole cell NWell: XOR 515700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_mux4_1 whole cell GatPoly: XOR 5389675 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_mux4_1 whole cell Cont: XOR 1434300 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_mux4_1 whole cell Metal1: XOR 7157050 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_mux4_1 whole cell pSD: XOR 507600 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_nand2_1

- `SYM.a sg13g2_nand2_1 whole cell GatPoly: XOR 9000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand2_1 whole cell Cont: XOR 9600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand2_1 whole cell Metal1: XOR 175250 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_nand2_2

- `SYM.a sg13g2_nand2_2 whole cell Activ: XOR 166000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand2_2 whole cell GatPoly: XOR 1302300 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand2_2 whole cell Cont: XOR 378200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand2_2 whole cell Metal1: XOR 1187625 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_nand2b_1

- `SYM.a sg13g2_nand2b_1 whole cell Activ: XOR 462600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand2b_1 whole cell GatPoly: XOR 1195100 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand2b_1 whole cell Cont: XOR 358400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand2b_1 whole cell Metal1: XOR 1591325 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_nand2b_2

- `SYM.a sg13g2_nand2b_2 whole cell Activ: XOR 961500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand2b_2 whole cell GatPoly: XOR 1946950 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand2b_2 whole cell Cont: XOR 755200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand2b_2 whole cell Metal1: XOR 3180825 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_nand3_1

- `SYM.a sg13g2_nand3_1 whole cell Activ: XOR 130000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand3_1 whole cell GatPoly: XOR 489375 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand3_1 whole cell Cont: XOR 164800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand3_1 whole cell Metal1: XOR 904650 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_nand3b_1

- `SYM.a sg13g2_nand3b_1 whole cell Activ: XOR 577400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand3b_1 whole cell GatPoly: XOR 1343000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand3b_1 whole cell Cont: XOR 521600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand3b_1 whole cell Metal1: XOR 2018250 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_nand4_1

- `SYM.a sg13g2_nand4_1 whole cell Activ: XOR 37200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand4_1 whole cell GatPoly: XOR 504000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand4_1 whole cell Cont: XOR 179200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nand4_1 whole cell Metal1: XOR 934850 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_nor2_1

- `SYM.a sg13g2_nor2_1 whole cell Activ: XOR 152000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor2_1 whole cell GatPoly: XOR 332000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor2_1 whole cell Cont: XOR 172800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor2_1 whole cell Metal1: XOR 608000 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_nor2_2

- `SYM.a sg13g2_nor2_2 whole cell Activ: XOR 14800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor2_2 whole cell GatPoly: XOR 223600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor2_2 whole cell Cont: XOR 179200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor2_2 whole cell Metal1: XOR 789800 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_nor2b_1

- `SYM.a sg13g2_nor2b_1 whole cell Activ: XOR 399600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor2b_1 whole cell GatPoly: XOR 907800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor2b_1 whole cell Cont: XOR 343600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor2b_1 whole cell Metal1: XOR 1367225 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_nor2b_2

- `SYM.a sg13g2_nor2b_2 whole cell Activ: XOR 144800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor2b_2 whole cell GatPoly: XOR 799200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor2b_2 whole cell Cont: XOR 426000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor2b_2 whole cell Metal1: XOR 1646450 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_nor3_1

- `SYM.a sg13g2_nor3_1 whole cell Activ: XOR 378000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor3_1 whole cell GatPoly: XOR 1235400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor3_1 whole cell Cont: XOR 368000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor3_1 whole cell Metal1: XOR 1347200 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_nor3_2

- `SYM.a sg13g2_nor3_2 whole cell Activ: XOR 244500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor3_2 whole cell GatPoly: XOR 515700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor3_2 whole cell Cont: XOR 250000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor3_2 whole cell Metal1: XOR 1433750 dbu² (limit 0; 24 layer windows examined)`
- `RAIL.a sg13g2_nor3_2 rail VSS Metal1: span 0..4325 (limit 0..4320; 2 rails examined)`

### sg13g2_nor4_1

- `SYM.a sg13g2_nor4_1 whole cell Activ: XOR 97025 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor4_1 whole cell GatPoly: XOR 413000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor4_1 whole cell Cont: XOR 217600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor4_1 whole cell Metal1: XOR 1079800 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_nor4_2

- `SYM.a sg13g2_nor4_2 whole cell Activ: XOR 400700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor4_2 whole cell GatPoly: XOR 2179000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor4_2 whole cell Cont: XOR 864000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_nor4_2 whole cell Metal1: XOR 2328400 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_o21ai_1

- `SYM.a sg13g2_o21ai_1 whole cell Activ: XOR 539400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_o21ai_1 whole cell GatPoly: XOR 1407000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_o21ai_1 whole cell Cont: XOR 420800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_o21ai_1 whole cell Metal1: XOR 1689100 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_or2_1

- `SYM.a sg13g2_or2_1 whole cell Activ: XOR 451100 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or2_1 whole cell GatPoly: XOR 742400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or2_1 whole cell Cont: XOR 270400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or2_1 whole cell Metal1: XOR 1018625 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_or2_2

- `SYM.a sg13g2_or2_2 whole cell Activ: XOR 503750 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or2_2 whole cell GatPoly: XOR 1103400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or2_2 whole cell Cont: XOR 318400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or2_2 whole cell Metal1: XOR 1148075 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_or3_1

- `SYM.a sg13g2_or3_1 whole cell Activ: XOR 291500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or3_1 whole cell GatPoly: XOR 781800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or3_1 whole cell Cont: XOR 397200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or3_1 whole cell Metal1: XOR 1459650 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_or3_2

- `SYM.a sg13g2_or3_2 whole cell Activ: XOR 535100 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or3_2 whole cell GatPoly: XOR 967950 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or3_2 whole cell Cont: XOR 487200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or3_2 whole cell Metal1: XOR 2370950 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_or4_1

- `SYM.a sg13g2_or4_1 whole cell Activ: XOR 320300 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or4_1 whole cell GatPoly: XOR 1059700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or4_1 whole cell Cont: XOR 339700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or4_1 whole cell Metal1: XOR 1731700 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_or4_2

- `SYM.a sg13g2_or4_2 whole cell Activ: XOR 449000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or4_2 whole cell GatPoly: XOR 1059350 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or4_2 whole cell Cont: XOR 441500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_or4_2 whole cell Metal1: XOR 1571925 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_sdfbbp_1

- `SYM.a sg13g2_sdfbbp_1 whole cell Activ: XOR 5843375 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfbbp_1 whole cell GatPoly: XOR 8471650 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfbbp_1 whole cell Cont: XOR 2246200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfbbp_1 whole cell Metal1: XOR 12164600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfbbp_1 whole cell Metal2: XOR 1239775 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfbbp_1 whole cell Via1: XOR 108300 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_sdfrbp_1

- `SYM.a sg13g2_sdfrbp_1 whole cell Activ: XOR 8574575 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbp_1 whole cell NWell: XOR 1112400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbp_1 whole cell GatPoly: XOR 8390400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbp_1 whole cell Cont: XOR 2292750 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbp_1 whole cell Metal1: XOR 11958875 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbp_1 whole cell pSD: XOR 1104550 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_sdfrbp_2

- `SYM.a sg13g2_sdfrbp_2 whole cell Activ: XOR 7653675 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbp_2 whole cell NWell: XOR 1389900 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbp_2 whole cell GatPoly: XOR 9189925 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbp_2 whole cell Cont: XOR 2428800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbp_2 whole cell Metal1: XOR 12448325 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbp_2 whole cell pSD: XOR 1328725 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_sdfrbpq_1

- `SYM.a sg13g2_sdfrbpq_1 whole cell Activ: XOR 6977225 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbpq_1 whole cell NWell: XOR 319000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbpq_1 whole cell GatPoly: XOR 7044450 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbpq_1 whole cell Cont: XOR 1886350 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbpq_1 whole cell Metal1: XOR 10982800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbpq_1 whole cell pSD: XOR 319300 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_sdfrbpq_2

- `SYM.a sg13g2_sdfrbpq_2 whole cell Activ: XOR 6907625 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbpq_2 whole cell NWell: XOR 479100 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbpq_2 whole cell GatPoly: XOR 7713950 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbpq_2 whole cell Cont: XOR 1932700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbpq_2 whole cell Metal1: XOR 11218400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sdfrbpq_2 whole cell pSD: XOR 196925 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_sighold

- `SYM.a sg13g2_sighold whole cell Activ: XOR 627500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sighold whole cell GatPoly: XOR 823900 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sighold whole cell Cont: XOR 196800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_sighold whole cell Metal1: XOR 677575 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_slgcp_1

- `SYM.a sg13g2_slgcp_1 whole cell Activ: XOR 2900550 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_slgcp_1 whole cell NWell: XOR 114400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_slgcp_1 whole cell GatPoly: XOR 4447175 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_slgcp_1 whole cell Cont: XOR 1195400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_slgcp_1 whole cell Metal1: XOR 5603950 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_slgcp_1 whole cell pSD: XOR 112800 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_tiehi

- `SYM.a sg13g2_tiehi whole cell Activ: XOR 878325 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_tiehi whole cell GatPoly: XOR 816800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_tiehi whole cell Cont: XOR 238400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_tiehi whole cell Metal1: XOR 928650 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_tielo

- `SYM.a sg13g2_tielo whole cell Activ: XOR 843050 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_tielo whole cell GatPoly: XOR 541450 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_tielo whole cell Cont: XOR 238000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_tielo whole cell Metal1: XOR 771100 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_xnor2_1

- `SYM.a sg13g2_xnor2_1 whole cell Activ: XOR 1077000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_xnor2_1 whole cell GatPoly: XOR 1408700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_xnor2_1 whole cell Cont: XOR 526200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_xnor2_1 whole cell Metal1: XOR 1542125 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_xor2_1

- `SYM.a sg13g2_xor2_1 whole cell Activ: XOR 1204850 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_xor2_1 whole cell GatPoly: XOR 1979400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_xor2_1 whole cell Cont: XOR 643000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_xor2_1 whole cell Metal1: XOR 2734925 dbu² (limit 0; 24 layer windows examined)`
