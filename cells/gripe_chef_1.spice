* gripe_chef_1: CHEF limiting stage of the GRIPE CML library (IHP SG13G2, npn13G2 + rppd + rsil).
* Cherry-Hooper amplifier with emitter-follower feedback (Holdenried, Haslett and Lynch, Fig. 1),
* with a cascode on the second pair and a resistive bypass of each follower.
* Input A, A_N at the `ef` level (VCC - 0.85 V high, VCC - 1.25 V low: a gripe_efbuf_1 output);
* output Y, Y_N at the `cml` level (VCC high, about VCC - 0.4 V low). Y follows A (non-inverting).
* Every tail is a stack of tail units (npn13G2 Nx=1, base on VB, emitter resistor equal to RE of
* gripe_bias_1), each 0.5 mA: IEE1 = 4 units (2 mA), IEE2 = 4 units (2 mA), 2 units (1 mA) on
* each follower: 12 units, 6 mA.
*   Q1A/Q1B, Q2A/Q2B  input pair; each side two parallel npn13G2 Nx=1 (same C, B, E nets).
*   Q3, Q4            second pair; bases on V1 (v1), V2 (v2), the collectors of the input pair.
*   QC3, QC4          cascodes of Q3, Q4; bases on vcas; collectors are Y, Y_N.
*   R1P/R1N, R2P/R2N  load: VCC - R1 - tap (t1, t2) - R2 - Y (Y_N). R1 rsil, R2 rppd.
*   Q5, Q6            emitter followers of the taps t1, t2; collectors on vcas.
*   RFP/RFN           feedback from the follower emitters (e5, e6) to v1, v2 (the paper's Rf).
*   RBP/RBN           bypass from the tap to v1, v2: lifts v1, v2 by about 0.2 V so
*                     that Q1/Q2 keep VCE >= 0.5 V fully switched (see docs/chef.md).
*   RCBA, RCBB        VCC to vcas, two equal bodies in parallel (one per side): the followers'
*                     current (about 2 mA in all) sets vcas about 0.1 V under VCC: the cascode base.
*   QT1A..D  tail units of IEE1 (ec1); QT2A..D of IEE2 (ec2); QT5A/B of Q5 (e5); QT6A/B of Q6 (e6).
*   RET*     tail emitter resistors (rppd w=2 um l=3.6 um, about 500 ohm).
*   RCT*     tail collector resistors (take up the surplus voltage): RCT1* 700 ohm, RCT2* 840 ohm,
*            RCT5*/RCT6* 2200 ohm (two bodies of w=0.6 um in series).
* Series bodies of one resistor are named R<name>_1, R<name>_2, ... Every npn13G2 is Nx=1;
* the fourth terminal of npn13G2, rppd and rsil is the substrate, tied to VEE.
.subckt gripe_chef_1 A A_N Y Y_N VB VCC VEE
XQ1A v1 A ec1 VEE npn13G2 Nx=1
XQ1B v1 A ec1 VEE npn13G2 Nx=1
XQ3 x3 v1 ec2 VEE npn13G2 Nx=1
XQC3 Y vcas x3 VEE npn13G2 Nx=1
XR2P Y t1 VEE rppd w=2e-6 l=0.9e-6
XR1P t1 VCC VEE rsil w=2e-6 l=2.8e-6
XQ5 vcas t1 e5 VEE npn13G2 Nx=1
XRFP e5 v1 VEE rppd w=2e-6 l=0.9e-6
XRBP t1 v1 VEE rppd w=1e-6 l=3.23e-6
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
