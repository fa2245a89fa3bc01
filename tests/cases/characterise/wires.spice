* wire resistances on both sides of the floor
.subckt wires A B VCC VEE
Rw0 A n1 0.001
rw1 n1 n2 0.0499
Rw2 n2 n3 0.05
Rw3 n3 n4 13.5617
Rsheet n4 B {rsheet*2}
Cw0 A VEE 1.2e-17
XQ1 n4 B VEE npn13G2 Nx=1
.ends wires
