gripe_chef_1 limiting swing, tail current and power, driven and loaded by gripe_efbuf_1 as in a chain
* The CHEF under test (Xdut) is fed by a gripe_efbuf_1 and drives the rest of a chain (gripe_efbuf_1
* Xload, gripe_chef_1, gripe_efbuf_1). The source swaps a full `cml` swing (one side at VCC, the
* other at VCC - 0.4 V, 100 ohm a side) as a 2 GHz square with 20 ps edges, far beyond the CHEF's
* linear range. A is high while sq = 0 (270..500 ps of each period) and low while sq = 0.4.
* swing_vppd is the mean of v(Y) - v(Y_N) over 400..490 ps of the last period (A high) less its mean
* over 150..240 ps (A low). Y follows A, so the figure is signed and an inverted output reads negative.
* tail_error_pct compares the CHEF's summed tail collector current with 12 units x 0.5 mA: the mean
* current out of its VEE pin less the mean current into its VB pin, over the last period. It is taken
* at the pins because extraction does not keep the names of the tail units' inner nets.
* power_mw is vdd x the mean current into the CHEF's own VCC pin. stage_power_mw adds Xload's VCC
* current (the bias cell is left out). vb_v is printed for information.

VCC VCC 0 {vdd}
IREF VCC IREF DC 0.5m
Xbias IREF VB VCC 0 gripe_bias_1

* source
VSQ sq 0 DC 0 PULSE(0 0.4 0 20p 20p 230p 500p)
ESP sp VCC sq 0 -1
ESN sn VCC sq 0 1
VSN0 sn0 sn DC -0.4
RSP sp ia 100
RSN sn0 ian 100

* chain, with 0 V sources in the supply and bias leads that are measured
Xdrv ia ian A A_N VB VCC 0 gripe_efbuf_1
VDCC VCC vccd DC 0
VDEE veed 0 DC 0
VDVB VB vbd DC 0
Xdut A A_N Y Y_N vbd vccd veed gripe_chef_1
VLCC VCC vccl DC 0
Xload Y Y_N la lan VB vccl 0 gripe_efbuf_1
Xnext la lan ny nyn VB VCC 0 gripe_chef_1
Xnl ny nyn nla nlan VB VCC 0 gripe_efbuf_1

.nodeset v(IREF)=1.9 v(VB)=1.1

.control
set num_threads=1

tran 1p 2n

* swing
let vout = v(Y) - v(Y_N)
meas tran vlo avg vout from=1.65n to=1.74n
meas tran vhi avg vout from=1.90n to=1.99n
let swing_vppd = vhi - vlo
print swing_vppd

* tail current
meas tran iee avg i(VDEE) from=1.5n to=2n
meas tran ivb avg i(VDVB) from=1.5n to=2n
let tail_error_pct = 100*((iee - ivb)/(12*0.5e-3) - 1)
print tail_error_pct

* power
meas tran icc avg i(VDCC) from=1.5n to=2n
meas tran iload avg i(VLCC) from=1.5n to=2n
let vdd_v = v(VCC)[0]
let power_mw = 1e3*vdd_v*icc
let stage_power_mw = 1e3*vdd_v*(icc + iload)
print power_mw stage_power_mw
meas tran vb_v avg v(VB) from=1.5n to=2n
.endc
.end
