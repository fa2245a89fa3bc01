* gripe_efbuf_1: differential emitter-follower buffer of the GRIPE CML library (IHP SG13G2)
* Y and Y_N follow A and A_N one VBE lower. Each output is pulled down by two tail units of
* 0.5 mA biased from VB of gripe_bias_1, whose emitter resistors RET* must equal its RE.
* RCT* takes up about 0.94 V at 0.5 mA, so that every tail unit stays inside VCE 0.5..1.4 V
* in both input states.
* The fourth terminal of npn13G2 and rppd is the substrate, tied to VEE.
.subckt gripe_efbuf_1 A A_N Y Y_N VB VCC VEE
XQF1 VCC A Y VEE npn13G2 Nx=1
XQF2 VCC A_N Y_N VEE npn13G2 Nx=1
XQT1A ct1a VB et1a VEE npn13G2 Nx=1
XRCT1A Y ct1a VEE rppd w=1e-6 l=7.065e-6
XRET1A et1a VEE VEE rppd w=2e-6 l=3.6e-6
XQT1B ct1b VB et1b VEE npn13G2 Nx=1
XRCT1B Y ct1b VEE rppd w=1e-6 l=7.065e-6
XRET1B et1b VEE VEE rppd w=2e-6 l=3.6e-6
XQT2A ct2a VB et2a VEE npn13G2 Nx=1
XRCT2A Y_N ct2a VEE rppd w=1e-6 l=7.065e-6
XRET2A et2a VEE VEE rppd w=2e-6 l=3.6e-6
XQT2B ct2b VB et2b VEE npn13G2 Nx=1
XRCT2B Y_N ct2b VEE rppd w=1e-6 l=7.065e-6
XRET2B et2b VEE VEE rppd w=2e-6 l=3.6e-6
.ends gripe_efbuf_1
