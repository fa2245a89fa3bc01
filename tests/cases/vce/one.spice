* Test cell of the VCE check: a schematic of tcell with one npn13G2 (against two.spice: the count differs).
.subckt tcell A B VCC VEE
XQ1 c1 A e1 VEE npn13G2 nx=1
R1 c2 B 1k
.ends tcell
