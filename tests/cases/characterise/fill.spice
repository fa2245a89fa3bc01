* two fillers and a stray card outside them
.subckt gripe_fill_1 VB VCC VEE
Cw0 VB VCC 4.96e-18
* Cw9 VB VEE 1e-12
Cw1 untied_substrate VB 6.2e-17
Cw2 VCC untied_substrate 1.3398e-16
Cw3 VEE untied_substrate 1.3398e-16
Cw4 VBX VEE 1e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends gripe_fill_1
.subckt gripe_fill_2 VB VCC VEE
Cw0 VB VCC 1e-17
Cw1 VB untied_substrate 1.24e-16
.ends gripe_fill_2
Cstray VB 0 1e-15
