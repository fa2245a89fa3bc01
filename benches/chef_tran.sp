gripe_chef_1 limiting swing, tail currents and power, driven and loaded by gripe_efbuf_1 as in a chain
* gripe_bias_1 (ideal 0.5 mA reference from VCC into IREF) makes VB for every tail here.
* Chain as in benches/chef_ac.sp: source -> gripe_efbuf_1 (Xdrv) -> gripe_chef_1 (Xdut) ->
* gripe_efbuf_1 (Xload) -> gripe_chef_1 (Xnext) -> gripe_efbuf_1 (Xnl, outputs open).
* The source is a full `cml` swing: one side at VCC, the other at VCC - 0.4 V, swapped as a
* 2 GHz square (20 ps edges) through 100 ohm per side; Xdrv hands it on at the `ef` level, so
* the CHEF sees about +-0.4 V differential: far beyond its linear range (a few tens of mV).
* swing_vppd: the mean of v(Y) - v(Y_N) over 400..490 ps of the last period (A high), less
*   its mean over 150..240 ps of the same period (A low); each window ends before an edge.
* tail_error_pct, one line per tail (IEE1: QT1A..D, IEE2: QT2A..D, follower of Y: QT5A/B,
*   follower of Y_N: QT6A/B): 100 x (mean emitter voltage of its units / emitter voltage of
*   QR in gripe_bias_1 - 1), over one whole period: each unit's emitter current against the
*   reference device's (equal emitter resistors), i.e. against 0.5 mA a unit. The last line is
*   all 12 units from the pins: 100 x ((current out of VEE - current into VB) / 6 mA - 1).
* power_mw: vdd x the mean current into the CHEF's VCC pin over one whole period (the CHEF
*   alone: not the bias cell, the driver or the load; its inputs draw only base currents).

VCC VCC 0 {vdd}
IREF VCC IREF DC 0.5m
Xbias IREF VB VCC 0 gripe_bias_1

VSQ sq 0 DC 0 PULSE(0 0.4 0 20p 20p 230p 500p)
ESP sp VCC sq 0 -1
ESN sn VCC sq 0 1
VSN0 sn0 sn DC -0.4
RSP sp ia 100
RSN sn0 ian 100
Xdrv ia ian A A_N VB VCC 0 gripe_efbuf_1
VDCC VCC vccd DC 0
VDEE veed 0 DC 0
VDVB VB vbd DC 0
Xdut A A_N Y Y_N vbd vccd veed gripe_chef_1
Xload Y Y_N la lan VB VCC 0 gripe_efbuf_1
Xnext la lan ny nyn VB VCC 0 gripe_chef_1
Xnl ny nyn nla nlan VB VCC 0 gripe_efbuf_1

.nodeset v(IREF)=1.9 v(VB)=1.1

.control
tran 1p 2n
* sq = 0.4 (A low): A side at VCC - 0.4 V, A_N side at VCC, during 20..250 ps of each period;
* sq = 0 (A high) during 270..500 ps
let vout = v(Y) - v(Y_N)
meas tran vlo avg vout from=1.65n to=1.74n
meas tran vhi avg vout from=1.90n to=1.99n
let swing_vppd = abs(vhi - vlo)
print swing_vppd
meas tran ve1a avg v(xdut.et1a) from=1.5n to=2n
meas tran ve1b avg v(xdut.et1b) from=1.5n to=2n
meas tran ve1c avg v(xdut.et1c) from=1.5n to=2n
meas tran ve1d avg v(xdut.et1d) from=1.5n to=2n
meas tran ve2a avg v(xdut.et2a) from=1.5n to=2n
meas tran ve2b avg v(xdut.et2b) from=1.5n to=2n
meas tran ve2c avg v(xdut.et2c) from=1.5n to=2n
meas tran ve2d avg v(xdut.et2d) from=1.5n to=2n
meas tran ve5a avg v(xdut.et5a) from=1.5n to=2n
meas tran ve5b avg v(xdut.et5b) from=1.5n to=2n
meas tran ve6a avg v(xdut.et6a) from=1.5n to=2n
meas tran ve6b avg v(xdut.et6b) from=1.5n to=2n
meas tran vref avg v(xbias.ner) from=1.5n to=2n
meas tran iee avg i(VDEE) from=1.5n to=2n
meas tran ivb avg i(VDVB) from=1.5n to=2n
meas tran icc avg i(VDCC) from=1.5n to=2n
let tail_error_pct = 100*((ve1a + ve1b + ve1c + ve1d)/(4*vref) - 1)
print tail_error_pct
let tail_error_pct = 100*((ve2a + ve2b + ve2c + ve2d)/(4*vref) - 1)
print tail_error_pct
let tail_error_pct = 100*((ve5a + ve5b)/(2*vref) - 1)
print tail_error_pct
let tail_error_pct = 100*((ve6a + ve6b)/(2*vref) - 1)
print tail_error_pct
let tail_error_pct = 100*((iee - ivb)/(12*0.5e-3) - 1)
print tail_error_pct
let vdd_v = v(VCC)[0]
let power_mw = 1e3*vdd_v*icc
print power_mw
.endc
.end
