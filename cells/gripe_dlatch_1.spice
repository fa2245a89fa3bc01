* gripe_dlatch_1: CML D-latch of the GRIPE CML library (IHP SG13G2)
* Transparent while CLK is above CLK_N. D and Q are at `cml`, CLK at `ef`.
* The fourth terminal of npn13G2 and rppd is the substrate, tied to VEE.
.subckt gripe_dlatch_1 D D_N CLK CLK_N Q Q_N VB VCC VEE
XRL1 VCC Q_N VEE rppd w=3e-6 l=1.045e-6
XRL2 VCC Q VEE rppd w=3e-6 l=1.045e-6
XQD1 Q_N D ed VEE npn13G2 Nx=1
XQD2 Q D_N ed VEE npn13G2 Nx=1
XQS1 Q_N Q es VEE npn13G2 Nx=1
XQS2 Q Q_N es VEE npn13G2 Nx=1
* each clock device is two units, one either side of the centre line
XQK1A ed CLK tail VEE npn13G2 Nx=1
XQK1B ed CLK tail VEE npn13G2 Nx=1
XQK2A es CLK_N tail VEE npn13G2 Nx=1
XQK2B es CLK_N tail VEE npn13G2 Nx=1
* six tail units of 0.5 mA; RET* equal RE of gripe_bias_1, RCT* take up the surplus
XQTA cta VB eta VEE npn13G2 Nx=1
XRCTA tail cta VEE rppd w=1e-6 l=2.06e-6
XRETA eta VEE VEE rppd w=2e-6 l=3.6e-6
XQTB ctb VB etb VEE npn13G2 Nx=1
XRCTB tail ctb VEE rppd w=1e-6 l=2.06e-6
XRETB etb VEE VEE rppd w=2e-6 l=3.6e-6
XQTC ctc VB etc VEE npn13G2 Nx=1
XRCTC tail ctc VEE rppd w=1e-6 l=2.06e-6
XRETC etc VEE VEE rppd w=2e-6 l=3.6e-6
XQTD ctd VB etd VEE npn13G2 Nx=1
XRCTD tail ctd VEE rppd w=1e-6 l=2.06e-6
XRETD etd VEE VEE rppd w=2e-6 l=3.6e-6
XQTE cte VB ete VEE npn13G2 Nx=1
XRCTE tail cte VEE rppd w=1e-6 l=2.06e-6
XRETE ete VEE VEE rppd w=2e-6 l=3.6e-6
XQTF ctf VB etf VEE npn13G2 Nx=1
XRCTF tail ctf VEE rppd w=1e-6 l=2.06e-6
XRETF etf VEE VEE rppd w=2e-6 l=3.6e-6
.ends gripe_dlatch_1
