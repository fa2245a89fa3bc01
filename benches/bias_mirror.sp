gripe_bias_1 mirror accuracy: tail current with one and with eight gripe_efbuf_1 loads on VB
* Each circuit has its own gripe_bias_1 and ideal 0.5 mA reference; each load has four tail
* units, so its tail current should be 4 x IREF. Circuits 3 and 4 put the loads' VEE 10 mV above
* and below the bias cell's, the table's limits.vee_drop_mv.

VCC VCC 0 {vdd}
* the table's cml level, A high
.param cml_high=-0.04 cml_low=-0.33
VA A VCC DC {cml_high}
VAN A_N VCC DC {cml_low}

* circuit 1: one load
IREF1 VCC IREF1 DC 0.5m
Xbias1 IREF1 VB1 VCC 0 gripe_bias_1
VB1L VB1 VB1L DC 0
Xload1 A A_N ya1 yb1 VB1L VCC ee1 gripe_efbuf_1
VEE1 ee1 0 DC 0

* circuit 2: eight loads, sharing one VB lead and one VEE lead
IREF8 VCC IREF8 DC 0.5m
Xbias8 IREF8 VB8 VCC 0 gripe_bias_1
VB8L VB8 VB8L DC 0
VEE8 ee8 0 DC 0
Xload81 A A_N ya81 yb81 VB8L VCC ee8 gripe_efbuf_1
Xload82 A A_N ya82 yb82 VB8L VCC ee8 gripe_efbuf_1
Xload83 A A_N ya83 yb83 VB8L VCC ee8 gripe_efbuf_1
Xload84 A A_N ya84 yb84 VB8L VCC ee8 gripe_efbuf_1
Xload85 A A_N ya85 yb85 VB8L VCC ee8 gripe_efbuf_1
Xload86 A A_N ya86 yb86 VB8L VCC ee8 gripe_efbuf_1
Xload87 A A_N ya87 yb87 VB8L VCC ee8 gripe_efbuf_1
Xload88 A A_N ya88 yb88 VB8L VCC ee8 gripe_efbuf_1

* circuits 3 and 4: eight loads whose VEE is 10 mV above / below the bias cell's
IREFP VCC IREFP DC 0.5m
XbiasP IREFP VBP VCC 0 gripe_bias_1
VBPL VBP VBPL DC 0
VEEP eeP 0 DC 10m
XloadP1 A A_N yaP1 ybP1 VBPL VCC eeP gripe_efbuf_1
XloadP2 A A_N yaP2 ybP2 VBPL VCC eeP gripe_efbuf_1
XloadP3 A A_N yaP3 ybP3 VBPL VCC eeP gripe_efbuf_1
XloadP4 A A_N yaP4 ybP4 VBPL VCC eeP gripe_efbuf_1
XloadP5 A A_N yaP5 ybP5 VBPL VCC eeP gripe_efbuf_1
XloadP6 A A_N yaP6 ybP6 VBPL VCC eeP gripe_efbuf_1
XloadP7 A A_N yaP7 ybP7 VBPL VCC eeP gripe_efbuf_1
XloadP8 A A_N yaP8 ybP8 VBPL VCC eeP gripe_efbuf_1
IREFM VCC IREFM DC 0.5m
XbiasM IREFM VBM VCC 0 gripe_bias_1
VBML VBM VBML DC 0
VEEM eeM 0 DC -10m
XloadM1 A A_N yaM1 ybM1 VBML VCC eeM gripe_efbuf_1
XloadM2 A A_N yaM2 ybM2 VBML VCC eeM gripe_efbuf_1
XloadM3 A A_N yaM3 ybM3 VBML VCC eeM gripe_efbuf_1
XloadM4 A A_N yaM4 ybM4 VBML VCC eeM gripe_efbuf_1
XloadM5 A A_N yaM5 ybM5 VBML VCC eeM gripe_efbuf_1
XloadM6 A A_N yaM6 ybM6 VBML VCC eeM gripe_efbuf_1
XloadM7 A A_N yaM7 ybM7 VBML VCC eeM gripe_efbuf_1
XloadM8 A A_N yaM8 ybM8 VBML VCC eeM gripe_efbuf_1

.nodeset v(IREF1)=1.9 v(IREF8)=1.9 v(VB1)=1.1 v(VB8)=1.1 v(IREFP)=1.9 v(VBP)=1.1 v(IREFM)=1.9 v(VBM)=1.1

.control
set num_threads=1

op
* tail (collector) current of the loads: out of the VEE lead less into the VB lead;
* tail_error_pct for one load, eight, eight with VEE +10 mV, eight with VEE -10 mV
let iref = 0.5e-3
let itail1 = i(VEE1) - i(VB1L)
let itail8 = i(VEE8) - i(VB8L)
let tail_error_pct = 100 * (itail1 / (1 * 4 * iref) - 1)
print tail_error_pct
let tail_error_pct = 100 * (itail8 / (8 * 4 * iref) - 1)
print tail_error_pct
let itailp = i(VEEP) - i(VBPL)
let tail_error_pct = 100 * (itailp / (8 * 4 * iref) - 1)
print tail_error_pct
let itailm = i(VEEM) - i(VBML)
let tail_error_pct = 100 * (itailm / (8 * 4 * iref) - 1)
print tail_error_pct

let vb_v = v(VB1)
print vb_v
let vb_v = v(VB8)
print vb_v
.endc
.end
