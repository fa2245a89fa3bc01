* gripe_bias_1: tail-current bias of the GRIPE CML library (IHP SG13G2, npn13G2 + rppd).
* An external 0.5 mA reference flows from VCC into IREF. QR mirrors it onto VB, and every
* tail unit (npn13G2 Nx=1, base on VB, emitter resistor equal to RE) sinks 0.5 mA.
*   QR   reference device; its base is VB, its collector is fed from IREF through RC.
*   QH   beta helper: emitter follower from IREF onto VB; supplies the base current of QR
*        and of every tail unit on VB, so that IREF reaches QR's collector almost whole.
*   RC   IREF to QR collector: takes up about 0.6 V so that QR runs at VCE 0.85..1.1 V
*        (2 x rppd w=2 um l=4.37 um, about 1199 ohm).
*   RE   QR emitter degeneration, about 0.25 V at 0.5 mA (rppd w=2 um l=3.6 um, about 500 ohm).
*   RH   VCC to QH collector: takes up the surplus supply so that QH stays under 1.4 V
*        (3 x rppd w=1 um l=4.79 um, about 3902 ohm).
*   RPD  VB to VEE: keeps about 0.3 mA in QH (3 x rppd w=1 um l=4.46 um, about 3648 ohm).
* Series bodies of one resistor are named R<name>_1, R<name>_2, ... Every npn13G2 is Nx=1;
* the fourth terminal of npn13G2 and rppd is the substrate, tied to VEE.
.subckt gripe_bias_1 IREF VB VCC VEE
XQR nc VB ner VEE npn13G2 Nx=1
XQH nh IREF VB VEE npn13G2 Nx=1
XRC_1 IREF nc_1 VEE rppd w=2e-6 l=4.37e-6
XRC_2 nc_1 nc VEE rppd w=2e-6 l=4.37e-6
XRE ner VEE VEE rppd w=2e-6 l=3.6e-6
XRH_1 VCC nh_1 VEE rppd w=1e-6 l=4.79e-6
XRH_2 nh_1 nh_2 VEE rppd w=1e-6 l=4.79e-6
XRH_3 nh_2 nh VEE rppd w=1e-6 l=4.79e-6
XRPD_1 VB vb_1 VEE rppd w=1e-6 l=4.46e-6
XRPD_2 vb_1 vb_2 VEE rppd w=1e-6 l=4.46e-6
XRPD_3 vb_2 VEE VEE rppd w=1e-6 l=4.46e-6
.ends gripe_bias_1
