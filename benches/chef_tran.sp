gripe_chef_1 limiting swing, tail currents and power, driven and loaded by gripe_efbuf_1 as in a chain
* gripe_bias_1 (ideal 0.5 mA reference from VCC into IREF) makes VB for every tail here.
* Chain as in benches/chef_ac.sp: source -> gripe_efbuf_1 (Xdrv) -> gripe_chef_1 (Xdut) ->
* gripe_efbuf_1 (Xload) -> gripe_chef_1 (Xnext) -> gripe_efbuf_1 (Xnl, outputs open).
* The source is a full `cml` swing: one side at VCC, the other at VCC - 0.4 V, swapped as a
* 2 GHz square (20 ps edges) through 100 ohm per side; Xdrv hands it on at the `ef` level, so
* the CHEF sees about +-0.4 V differential: far beyond its linear range (a few tens of mV).
* swing_vppd: the mean of v(Y) - v(Y_N) over 400..490 ps of the last period (A high), less
*   its mean over 150..240 ps of the same period (A low); each window ends before an edge.
* tail_error_pct: the total tail collector current of the CHEF from its pins only, against
*   its design value of 12 units x 0.5 mA: 100 x ((mean current out of its VEE pin - mean
*   current into its VB pin) / 6 mA - 1), over one whole period (0 V sources VDEE and VDVB in
*   those leads). The VEE pin carries every tail unit's emitter current (collector plus base
*   current) and the VB pin every unit's base current, so their difference is the sum of the
*   units' collector currents. Inner nets (the units' emitters) are not probed: extraction
*   does not keep their names (the tail units are permutable).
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
meas tran iee avg i(VDEE) from=1.5n to=2n
meas tran ivb avg i(VDVB) from=1.5n to=2n
meas tran icc avg i(VDCC) from=1.5n to=2n
let tail_error_pct = 100*((iee - ivb)/(12*0.5e-3) - 1)
print tail_error_pct
let vdd_v = v(VCC)[0]
let power_mw = 1e3*vdd_v*icc
print power_mw
.endc
.end
