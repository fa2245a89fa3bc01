gripe_chef_1 limiting swing, tail current and power, driven and loaded by gripe_efbuf_1 as in a chain
* The CHEF under test (Xdut) is fed by a gripe_efbuf_1 and drives the rest of a chain. The source
* swaps the table's cml pair (100 ohm a side) as a 2 GHz square with 20 ps edges, far beyond the
* CHEF's linear range: A is high while sq = 0 (270..500 ps of each period), low while sq is up.

VCC VCC 0 {vdd}
IREF VCC IREF DC 0.5m
Xbias IREF VB VCC 0 gripe_bias_1

* source
.param cml_high=-0.04 cml_low=-0.33
VHI hi VCC DC {cml_high}
VLO lo VCC DC {cml_low}
VSQ sq 0 DC 0 PULSE(0 {cml_high - cml_low} 0 20p 20p 230p 500p)
ESP sp hi sq 0 -1
ESN sn lo sq 0 1
RSP sp ia 100
RSN sn ian 100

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

* swing: A high less A low, each window ending before an edge; Y follows A, so an
* inverted output reads negative
let vout = v(Y) - v(Y_N)
meas tran vlo avg vout from=1.65n to=1.74n
meas tran vhi avg vout from=1.90n to=1.99n
let swing_vppd = vhi - vlo
print swing_vppd

* tail current against 12 units x 0.5 mA, from the pins: out of VEE less into VB
* (extraction does not keep the names of the units' inner nets)
meas tran iee avg i(VDEE) from=1.5n to=2n
meas tran ivb avg i(VDVB) from=1.5n to=2n
let tail_error_pct = 100*((iee - ivb)/(12*0.5e-3) - 1)
print tail_error_pct

* power: the CHEF alone, and with the EF buffer it drives (bias cell in neither)
meas tran icc avg i(VDCC) from=1.5n to=2n
meas tran iload avg i(VLCC) from=1.5n to=2n
let vdd_v = v(VCC)[0]
let power_mw = 1e3*vdd_v*icc
let stage_power_mw = 1e3*vdd_v*(icc + iload)
print power_mw stage_power_mw
meas tran vb_v avg v(VB) from=1.5n to=2n
.endc
.end
