* Test cell of the VCE check: no npn13G2 at all (the check must fail).
.subckt tcell A B VCC VEE
R1 VCC A 1k
XR2 A B VEE rppd w=1e-6 l=4e-6
.ends tcell
