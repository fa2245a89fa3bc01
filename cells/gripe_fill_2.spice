* gripe_fill_2: the row filler, 2 site(s): rails, ptap1 strip and VB rail; no devices.
.subckt gripe_fill_2 VB VCC VEE
.ends gripe_fill_2
