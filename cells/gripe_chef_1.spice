* gripe_chef_1: CHEF limiting stage of the GRIPE CML library (IHP SG13G2)
* Cherry-Hooper amplifier with emitter-follower feedback (Holdenried, Haslett and Lynch,
* Analysis and Design of HBT Cherry-Hooper Amplifiers With Emitter-Follower Feedback for
* Optical Communications, Fig. 1), with a cascode on the second pair and a bypass RB beside
* each follower. A, A_N are at the `ef` level and Y, Y_N at `cml`; Y follows A.
* Series bodies of one resistor are R<name>_1, R<name>_2, ..., the table's segments.
.subckt gripe_chef_1 A A_N Y Y_N VB VCC VEE
XQ1A v1 A ec1 VEE npn13G2 Nx=1
XQ1B v1 A ec1 VEE npn13G2 Nx=1
XQ3 x3 v1 ec2 VEE npn13G2 Nx=1
* cascode: its base vcas sits about 0.1 V under VCC, set by the followers' own
* current (about 2 mA) through RCBA || RCBB
XQC3 Y vcas x3 VEE npn13G2 Nx=1
XR2P Y t1 VEE rppd w=2e-6 l=0.9e-6
XR1P t1 VCC VEE rsil w=2e-6 l=2.8e-6
XQ5 vcas t1 e5 VEE npn13G2 Nx=1
XRFP e5 v1 VEE rppd w=2e-6 l=0.9e-6
* RB lifts v1 by about 0.2 V so that Q1 keeps VCE >= 0.5 V fully switched
* (The CHEF stage, The input level and the level shift)
XRBP t1 v1 VEE rppd w=1e-6 l=3.23e-6
* tail units of 0.5 mA (base on VB, emitter resistor equal to RE of gripe_bias_1): two on
* each follower, four on ec1, four on ec2; RCT* take up the surplus voltage of each unit
XQT5A ct5a VB et5a VEE npn13G2 Nx=1
XRCT5A_1 e5 rct5a_1 VEE rppd w=0.6e-6 l=2.315e-6
XRCT5A_2 rct5a_1 ct5a VEE rppd w=0.6e-6 l=2.315e-6
XRET5A et5a VEE VEE rppd w=2e-6 l=3.6e-6
XQT5B ct5b VB et5b VEE npn13G2 Nx=1
XRCT5B_1 e5 rct5b_1 VEE rppd w=0.6e-6 l=2.315e-6
XRCT5B_2 rct5b_1 ct5b VEE rppd w=0.6e-6 l=2.315e-6
XRET5B et5b VEE VEE rppd w=2e-6 l=3.6e-6
XQ2A v2 A_N ec1 VEE npn13G2 Nx=1
XQ2B v2 A_N ec1 VEE npn13G2 Nx=1
XQ4 x4 v2 ec2 VEE npn13G2 Nx=1
XQC4 Y_N vcas x4 VEE npn13G2 Nx=1
XR2N Y_N t2 VEE rppd w=2e-6 l=0.9e-6
XR1N t2 VCC VEE rsil w=2e-6 l=2.8e-6
XQ6 vcas t2 e6 VEE npn13G2 Nx=1
XRFN e6 v2 VEE rppd w=2e-6 l=0.9e-6
XRBN t2 v2 VEE rppd w=1e-6 l=3.23e-6
XQT6A ct6a VB et6a VEE npn13G2 Nx=1
XRCT6A_1 e6 rct6a_1 VEE rppd w=0.6e-6 l=2.315e-6
XRCT6A_2 rct6a_1 ct6a VEE rppd w=0.6e-6 l=2.315e-6
XRET6A et6a VEE VEE rppd w=2e-6 l=3.6e-6
XQT6B ct6b VB et6b VEE npn13G2 Nx=1
XRCT6B_1 e6 rct6b_1 VEE rppd w=0.6e-6 l=2.315e-6
XRCT6B_2 rct6b_1 ct6b VEE rppd w=0.6e-6 l=2.315e-6
XRET6B et6b VEE VEE rppd w=2e-6 l=3.6e-6
XQT1A ct1a VB et1a VEE npn13G2 Nx=1
XRCT1A ec1 ct1a VEE rppd w=1e-6 l=2.450e-6
XRET1A et1a VEE VEE rppd w=2e-6 l=3.6e-6
XQT1B ct1b VB et1b VEE npn13G2 Nx=1
XRCT1B ec1 ct1b VEE rppd w=1e-6 l=2.450e-6
XRET1B et1b VEE VEE rppd w=2e-6 l=3.6e-6
XQT1C ct1c VB et1c VEE npn13G2 Nx=1
XRCT1C ec1 ct1c VEE rppd w=1e-6 l=2.450e-6
XRET1C et1c VEE VEE rppd w=2e-6 l=3.6e-6
XQT1D ct1d VB et1d VEE npn13G2 Nx=1
XRCT1D ec1 ct1d VEE rppd w=1e-6 l=2.450e-6
XRET1D et1d VEE VEE rppd w=2e-6 l=3.6e-6
XQT2A ct2a VB et2a VEE npn13G2 Nx=1
XRCT2A ec2 ct2a VEE rppd w=1e-6 l=2.995e-6
XRET2A et2a VEE VEE rppd w=2e-6 l=3.6e-6
XQT2B ct2b VB et2b VEE npn13G2 Nx=1
XRCT2B ec2 ct2b VEE rppd w=1e-6 l=2.995e-6
XRET2B et2b VEE VEE rppd w=2e-6 l=3.6e-6
XQT2C ct2c VB et2c VEE npn13G2 Nx=1
XRCT2C ec2 ct2c VEE rppd w=1e-6 l=2.995e-6
XRET2C et2c VEE VEE rppd w=2e-6 l=3.6e-6
XQT2D ct2d VB et2d VEE npn13G2 Nx=1
XRCT2D ec2 ct2d VEE rppd w=1e-6 l=2.995e-6
XRET2D et2d VEE VEE rppd w=2e-6 l=3.6e-6
XRCBA VCC vcas VEE rppd w=4e-6 l=1.055e-6
XRCBB VCC vcas VEE rppd w=4e-6 l=1.055e-6
.ends gripe_chef_1
