<!-- written by python -m gripe qa --library sg13g2_io; do not edit -->
# QA findings: sg13g2_io

The decks in report mode on the kit's sg13g2_io (ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds under the kit root), 22 cells. A finding here fails nothing; a rule that could not run fails the run.

| rule | subject in this library |
|---|---|
| SYM.a | whole cell |
| SYM.b | no subject |
| MAT.a | resistors by type and W |
| NX.a | no subject |
| HBT.a | every HBT |
| RAIL.a | rails: vdd on Metal3, centre 169000, width 18000 dbu; vss on Metal3, centre 149000, width 18000 dbu; row height 180000 dbu |
| PTAP.a | every HBT (ties on vss) |
| SPC.a | no subject |

## Summary

| cell | SYM.a | SYM.b | MAT.a | NX.a | HBT.a | RAIL.a | PTAP.a | SPC.a |
|---|---|---|---|---|---|---|---|---|
| sg13g2_Corner | 11 findings | no subject | no subject | no subject | no subject | 6 findings | no subject | no subject |
| sg13g2_Filler1000 | 1 finding | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_Filler10000 | 2 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_Filler200 | pass | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_Filler2000 | 1 finding | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_Filler400 | pass | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_Filler4000 | pass | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_IOPadAnalog | 15 findings | no subject | 2 findings | no subject | no subject | pass | no subject | no subject |
| sg13g2_IOPadIOVdd | 12 findings | no subject | 1 finding | no subject | no subject | pass | no subject | no subject |
| sg13g2_IOPadIOVss | 11 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_IOPadIn | 14 findings | no subject | 1 finding | no subject | no subject | pass | no subject | no subject |
| sg13g2_IOPadInOut16mA | 14 findings | no subject | 1 finding | no subject | no subject | pass | no subject | no subject |
| sg13g2_IOPadInOut30mA | 14 findings | no subject | 1 finding | no subject | no subject | pass | no subject | no subject |
| sg13g2_IOPadInOut4mA | 14 findings | no subject | 1 finding | no subject | no subject | pass | no subject | no subject |
| sg13g2_IOPadOut16mA | 10 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_IOPadOut30mA | 11 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_IOPadOut4mA | 10 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_IOPadTriOut16mA | 11 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_IOPadTriOut30mA | 12 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_IOPadTriOut4mA | 11 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |
| sg13g2_IOPadVdd | 11 findings | no subject | 1 finding | no subject | no subject | pass | no subject | no subject |
| sg13g2_IOPadVss | 11 findings | no subject | no subject | no subject | no subject | pass | no subject | no subject |

No subject: SYM.b in 22 cells (the library entry gives it no subject); MAT.a in 15 cells (the cell has no resistor); NX.a in 22 cells (the library entry gives it no subject); HBT.a in 22 cells (the cell has no HBT); PTAP.a in 22 cells (the cell has no HBT); SPC.a in 22 cells (the library entry gives it no subject).

## Findings

### sg13g2_Corner

- `SYM.a sg13g2_Corner whole cell Activ: XOR 5588805196 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_Corner whole cell NWell: XOR 8814636887 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_Corner whole cell Cont: XOR 3653275200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_Corner whole cell Metal1: XOR 5587380058 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_Corner whole cell Metal3: XOR 6313144186 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_Corner whole cell Metal4: XOR 6409109586 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_Corner whole cell Metal5: XOR 6313144186 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_Corner whole cell TopMetal1: XOR 6313144186 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_Corner whole cell TopMetal2: XOR 7700721983 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_Corner whole cell pSD: XOR 6504892474 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_Corner whole cell Substrate: XOR 6320214000 dbu² (limit 0; 24 layer windows examined)`
- `RAIL.a sg13g2_Corner rail vdd Metal3: centre 174692.5, offset 5692.5 from the library's centre 169000 dbu (limit 0; 2 rails examined)`
- `RAIL.a sg13g2_Corner rail vdd Metal3: width 6615 dbu (limit 18000; 2 rails examined)`
- `RAIL.a sg13g2_Corner rail vdd Metal3: span 160000..180000 (limit 0..180000; 2 rails examined)`
- `RAIL.a sg13g2_Corner rail vss Metal3: centre 157622.5, offset 8622.5 from the library's centre 149000 dbu (limit 0; 2 rails examined)`
- `RAIL.a sg13g2_Corner rail vss Metal3: width 755 dbu (limit 18000; 2 rails examined)`
- `RAIL.a sg13g2_Corner rail vss Metal3: span 140000..180000 (limit 0..180000; 2 rails examined)`

### sg13g2_Filler1000

- `SYM.a sg13g2_Filler1000 whole cell Cont: XOR 204800 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_Filler10000

- `SYM.a sg13g2_Filler10000 whole cell Cont: XOR 1848000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_Filler10000 whole cell Metal4: XOR 92000000 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_Filler2000

- `SYM.a sg13g2_Filler2000 whole cell Cont: XOR 100800 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_IOPadAnalog

- `SYM.a sg13g2_IOPadAnalog whole cell Activ: XOR 17805200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadAnalog whole cell NWell: XOR 15562800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadAnalog whole cell GatPoly: XOR 3720000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadAnalog whole cell Cont: XOR 14343600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadAnalog whole cell Metal1: XOR 23340700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadAnalog whole cell Metal2: XOR 139508650 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadAnalog whole cell Metal3: XOR 1020800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadAnalog whole cell Metal4: XOR 152000000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadAnalog whole cell Via1: XOR 10252400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadAnalog whole cell Via2: XOR 8802700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadAnalog whole cell pSD: XOR 45307200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadAnalog whole cell SalBlock: XOR 17596000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadAnalog whole cell EXTBlock: XOR 21273600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadAnalog whole cell PolyRes: XOR 8220000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadAnalog whole cell Substrate: XOR 9030400 dbu² (limit 0; 24 layer windows examined)`
- `MAT.a sg13g2_IOPadAnalog rppd W 500: 2 bodies in 2 devices: L 3540..12900, difference 9360 dbu (limit 0; 3 resistor bodies examined)`
- `MAT.a sg13g2_IOPadAnalog rppd W 1000: 1 bodies in 1 devices: bodies without PolyRes 1 (limit 0; 3 resistor bodies examined)`

### sg13g2_IOPadIOVdd

- `SYM.a sg13g2_IOPadIOVdd whole cell Activ: XOR 513300 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVdd whole cell GatPoly: XOR 312612600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVdd whole cell Cont: XOR 36122550 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVdd whole cell Metal1: XOR 342505450 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVdd whole cell Metal2: XOR 790867825 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVdd whole cell Metal3: XOR 3630000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVdd whole cell Metal4: XOR 152000000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVdd whole cell TopMetal2: XOR 695000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVdd whole cell Via1: XOR 120393500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVdd whole cell Via2: XOR 53861200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVdd whole cell pSD: XOR 558600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVdd whole cell Substrate: XOR 282900 dbu² (limit 0; 24 layer windows examined)`
- `MAT.a sg13g2_IOPadIOVdd rppd W 1000: 26 bodies in 1 devices: bodies without PolyRes 26 (limit 0; 26 resistor bodies examined)`

### sg13g2_IOPadIOVss

- `SYM.a sg13g2_IOPadIOVss whole cell Activ: XOR 498916000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVss whole cell NWell: XOR 796253600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVss whole cell Cont: XOR 713102400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVss whole cell Metal1: XOR 498976600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVss whole cell Metal2: XOR 1666726950 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVss whole cell Metal3: XOR 20160000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVss whole cell Metal4: XOR 152000000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVss whole cell Via1: XOR 77615000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVss whole cell Via2: XOR 481585400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVss whole cell pSD: XOR 554609600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIOVss whole cell Substrate: XOR 589456400 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_IOPadIn

- `SYM.a sg13g2_IOPadIn whole cell Activ: XOR 527292400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIn whole cell NWell: XOR 840882000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIn whole cell GatPoly: XOR 8138000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIn whole cell Cont: XOR 715208600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIn whole cell Metal1: XOR 528319500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIn whole cell Metal2: XOR 1258990650 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIn whole cell Metal3: XOR 15134500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIn whole cell Metal4: XOR 152000000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIn whole cell Via1: XOR 78933600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIn whole cell Via2: XOR 50549500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIn whole cell pSD: XOR 590921000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIn whole cell SalBlock: XOR 2800000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIn whole cell EXTBlock: XOR 4379200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadIn whole cell Substrate: XOR 597449800 dbu² (limit 0; 24 layer windows examined)`
- `MAT.a sg13g2_IOPadIn rppd W 1000: 1 bodies in 1 devices: bodies without PolyRes 1 (limit 0; 1 resistor bodies examined)`

### sg13g2_IOPadInOut16mA

- `SYM.a sg13g2_IOPadInOut16mA whole cell Activ: XOR 93235100 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut16mA whole cell NWell: XOR 155388900 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut16mA whole cell GatPoly: XOR 30699000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut16mA whole cell Cont: XOR 26076800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut16mA whole cell Metal1: XOR 98067650 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut16mA whole cell Metal2: XOR 540075100 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut16mA whole cell Metal3: XOR 435000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut16mA whole cell Metal4: XOR 152000000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut16mA whole cell Via1: XOR 36244400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut16mA whole cell Via2: XOR 7111700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut16mA whole cell pSD: XOR 122780700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut16mA whole cell SalBlock: XOR 2800000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut16mA whole cell EXTBlock: XOR 4379200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut16mA whole cell Substrate: XOR 11392900 dbu² (limit 0; 24 layer windows examined)`
- `MAT.a sg13g2_IOPadInOut16mA rppd W 1000: 1 bodies in 1 devices: bodies without PolyRes 1 (limit 0; 1 resistor bodies examined)`

### sg13g2_IOPadInOut30mA

- `SYM.a sg13g2_IOPadInOut30mA whole cell Activ: XOR 93613100 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut30mA whole cell NWell: XOR 155388900 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut30mA whole cell GatPoly: XOR 110241000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut30mA whole cell Cont: XOR 28048000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut30mA whole cell Metal1: XOR 200650200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut30mA whole cell Metal2: XOR 570775450 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut30mA whole cell Metal3: XOR 3403000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut30mA whole cell Metal4: XOR 152000000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut30mA whole cell Via1: XOR 67362600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut30mA whole cell Via2: XOR 27616500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut30mA whole cell pSD: XOR 123374700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut30mA whole cell SalBlock: XOR 2800000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut30mA whole cell EXTBlock: XOR 4379200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut30mA whole cell Substrate: XOR 11392900 dbu² (limit 0; 24 layer windows examined)`
- `MAT.a sg13g2_IOPadInOut30mA rppd W 1000: 1 bodies in 1 devices: bodies without PolyRes 1 (limit 0; 1 resistor bodies examined)`

### sg13g2_IOPadInOut4mA

- `SYM.a sg13g2_IOPadInOut4mA whole cell Activ: XOR 93235100 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut4mA whole cell NWell: XOR 155388900 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut4mA whole cell GatPoly: XOR 30699000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut4mA whole cell Cont: XOR 26064000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut4mA whole cell Metal1: XOR 98794550 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut4mA whole cell Metal2: XOR 697860800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut4mA whole cell Metal3: XOR 435000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut4mA whole cell Metal4: XOR 152000000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut4mA whole cell Via1: XOR 48157400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut4mA whole cell Via2: XOR 7111700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut4mA whole cell pSD: XOR 122780700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut4mA whole cell SalBlock: XOR 2800000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut4mA whole cell EXTBlock: XOR 4379200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadInOut4mA whole cell Substrate: XOR 11392900 dbu² (limit 0; 24 layer windows examined)`
- `MAT.a sg13g2_IOPadInOut4mA rppd W 1000: 1 bodies in 1 devices: bodies without PolyRes 1 (limit 0; 1 resistor bodies examined)`

### sg13g2_IOPadOut16mA

- `SYM.a sg13g2_IOPadOut16mA whole cell Activ: XOR 21922800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut16mA whole cell NWell: XOR 9321600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut16mA whole cell GatPoly: XOR 14215200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut16mA whole cell Cont: XOR 17001600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut16mA whole cell Metal1: XOR 24948600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut16mA whole cell Metal2: XOR 470546850 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut16mA whole cell Metal4: XOR 152000000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut16mA whole cell Via1: XOR 32417800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut16mA whole cell Via2: XOR 7003400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut16mA whole cell pSD: XOR 16348800 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_IOPadOut30mA

- `SYM.a sg13g2_IOPadOut30mA whole cell Activ: XOR 22300800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut30mA whole cell NWell: XOR 9321600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut30mA whole cell GatPoly: XOR 93757200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut30mA whole cell Cont: XOR 18998400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut30mA whole cell Metal1: XOR 127531150 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut30mA whole cell Metal2: XOR 503217750 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut30mA whole cell Metal3: XOR 2968000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut30mA whole cell Metal4: XOR 152000000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut30mA whole cell Via1: XOR 63536000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut30mA whole cell Via2: XOR 27508200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut30mA whole cell pSD: XOR 16942800 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_IOPadOut4mA

- `SYM.a sg13g2_IOPadOut4mA whole cell Activ: XOR 21922800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut4mA whole cell NWell: XOR 9321600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut4mA whole cell GatPoly: XOR 14215200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut4mA whole cell Cont: XOR 17001600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut4mA whole cell Metal1: XOR 25675500 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut4mA whole cell Metal2: XOR 661123950 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut4mA whole cell Metal4: XOR 152000000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut4mA whole cell Via1: XOR 44330800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut4mA whole cell Via2: XOR 7003400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadOut4mA whole cell pSD: XOR 16348800 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_IOPadTriOut16mA

- `SYM.a sg13g2_IOPadTriOut16mA whole cell Activ: XOR 45796700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut16mA whole cell NWell: XOR 39898700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut16mA whole cell GatPoly: XOR 20081800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut16mA whole cell Cont: XOR 21696000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut16mA whole cell Metal1: XOR 46405350 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut16mA whole cell Metal2: XOR 480444200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut16mA whole cell Metal4: XOR 152000000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut16mA whole cell Via1: XOR 34367200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut16mA whole cell Via2: XOR 7003400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut16mA whole cell pSD: XOR 38628900 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut16mA whole cell Substrate: XOR 406500 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_IOPadTriOut30mA

- `SYM.a sg13g2_IOPadTriOut30mA whole cell Activ: XOR 46174700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut30mA whole cell NWell: XOR 39898700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut30mA whole cell GatPoly: XOR 99623800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut30mA whole cell Cont: XOR 23692800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut30mA whole cell Metal1: XOR 148987900 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut30mA whole cell Metal2: XOR 513115100 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut30mA whole cell Metal3: XOR 2968000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut30mA whole cell Metal4: XOR 152000000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut30mA whole cell Via1: XOR 65485400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut30mA whole cell Via2: XOR 27508200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut30mA whole cell pSD: XOR 39222900 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut30mA whole cell Substrate: XOR 406500 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_IOPadTriOut4mA

- `SYM.a sg13g2_IOPadTriOut4mA whole cell Activ: XOR 45796700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut4mA whole cell NWell: XOR 39898700 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut4mA whole cell GatPoly: XOR 20081800 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut4mA whole cell Cont: XOR 21683200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut4mA whole cell Metal1: XOR 47132250 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut4mA whole cell Metal2: XOR 671021300 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut4mA whole cell Metal4: XOR 152000000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut4mA whole cell Via1: XOR 46280200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut4mA whole cell Via2: XOR 7003400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut4mA whole cell pSD: XOR 38628900 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadTriOut4mA whole cell Substrate: XOR 406500 dbu² (limit 0; 24 layer windows examined)`

### sg13g2_IOPadVdd

- `SYM.a sg13g2_IOPadVdd whole cell Activ: XOR 371850 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVdd whole cell GatPoly: XOR 312612600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVdd whole cell Cont: XOR 34193600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVdd whole cell Metal1: XOR 342505450 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVdd whole cell Metal2: XOR 788921925 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVdd whole cell Metal3: XOR 3630000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVdd whole cell Metal4: XOR 152000000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVdd whole cell TopMetal2: XOR 1385000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVdd whole cell Via1: XOR 119599300 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVdd whole cell Via2: XOR 53861200 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVdd whole cell Substrate: XOR 141450 dbu² (limit 0; 24 layer windows examined)`
- `MAT.a sg13g2_IOPadVdd rppd W 1000: 26 bodies in 1 devices: bodies without PolyRes 26 (limit 0; 26 resistor bodies examined)`

### sg13g2_IOPadVss

- `SYM.a sg13g2_IOPadVss whole cell Activ: XOR 498916000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVss whole cell NWell: XOR 796253600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVss whole cell Cont: XOR 713102400 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVss whole cell Metal1: XOR 498976600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVss whole cell Metal2: XOR 1944082750 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVss whole cell Metal3: XOR 15120000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVss whole cell Metal4: XOR 152000000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVss whole cell Via1: XOR 77615000 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVss whole cell Via2: XOR 180032600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVss whole cell pSD: XOR 554609600 dbu² (limit 0; 24 layer windows examined)`
- `SYM.a sg13g2_IOPadVss whole cell Substrate: XOR 589456400 dbu² (limit 0; 24 layer windows examined)`
