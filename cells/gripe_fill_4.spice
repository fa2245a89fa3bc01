* gripe_fill_4: the row filler, 4 site(s): rails, ptap1 strip and VB rail; no devices.
.subckt gripe_fill_4 VB VCC VEE
.ends gripe_fill_4
