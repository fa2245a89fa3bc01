* gripe_bias_1: tail-current bias of the GRIPE CML library (IHP SG13G2)
* A 0.5 mA reference from VCC into IREF sets VB; a tail unit on VB (npn13G2 Nx=1, emitter
* resistor equal to RE) then sinks 0.5 mA.
* Series bodies of one resistor are R<name>_1, R<name>_2, ..., the table's segments.
.subckt gripe_bias_1 IREF VB VCC VEE
XQR nc VB ner VEE npn13G2 Nx=1
* beta helper: the base current of QR and of every tail unit on VB
XQH nh IREF VB VEE npn13G2 Nx=1
* RC keeps QR under the 1.4 V VCE ceiling (about 0.27 V over it at tt without RC)
XRC_1 IREF nc_1 VEE rppd w=2e-6 l=4.37e-6
XRC_2 nc_1 nc VEE rppd w=2e-6 l=4.37e-6
XRE ner VEE VEE rppd w=2e-6 l=3.6e-6
* RH takes up the supply above QH for the same reason
XRH_1 VCC nh_1 VEE rppd w=1e-6 l=4.79e-6
XRH_2 nh_1 nh_2 VEE rppd w=1e-6 l=4.79e-6
XRH_3 nh_2 nh VEE rppd w=1e-6 l=4.79e-6
* RPD keeps about 0.3 mA in QH
XRPD_1 VB vb_1 VEE rppd w=1e-6 l=4.46e-6
XRPD_2 vb_1 vb_2 VEE rppd w=1e-6 l=4.46e-6
XRPD_3 vb_2 VEE VEE rppd w=1e-6 l=4.46e-6
.ends gripe_bias_1
