* gripe_fill_8: the row filler, 8 site(s): rails, ptap1 strip and VB rail; no devices.
.subckt gripe_fill_8 VB VCC VEE
.ends gripe_fill_8
