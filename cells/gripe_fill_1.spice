* gripe_fill_1: the row filler, 1 site(s): rails, ptap1 strip and VB rail; no devices.
.subckt gripe_fill_1 VB VCC VEE
.ends gripe_fill_1
