* Test cell of the VCE check: a line that is no SPICE (the check must fail).
.subckt tcell A B VCC VEE
XQ1 c1 A e1 VEE npn13g2 nx=1
.model broken
XQ2 c2 B e2 VEE npn13G2 nx=1
.ends tcell
