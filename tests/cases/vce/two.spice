* Test cell of the VCE check: two npn13G2 (read with order_a.raw, order_b.raw,
* threshold.raw, high.raw, nan.raw, missing_node.raw, garbled.raw).
.subckt tcell A B VCC VEE
XQ1 c1 A e1 VEE npn13g2 nx=1
XQ2 c2 B e2 VEE npn13G2 nx=1
.ends tcell
