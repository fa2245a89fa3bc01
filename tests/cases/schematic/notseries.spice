* Test cell of the schematic reader: the two bodies of R1 do not share a node.
.subckt tcell A Y VCC VEE
XQ1 Y A e1 VEE npn13G2 Nx=1
XR1_1 e1 r1 VEE rppd w=2e-6 l=3.6e-6
XR1_2 r2 VEE VEE rppd w=2e-6 l=3.6e-6
XRL VCC Y VEE rsil w=2e-6 l=2.8e-6
.ends tcell
