* gripe_bias_1 as extracted at tt (signoff extract, RC), cut down to its two
* npn13G2 and the wire Rw1 from QR's emitter to the labelled head of RE.
.subckt gripe_bias_1 IREF VB VCC VEE
XQR nc VB ner VEE npn13g2 nx=1
XQH nh IREF VB VEE npn13g2 nx=1
Rw1 ner ner__emitter0xt0 13.5617
.ends gripe_bias_1
