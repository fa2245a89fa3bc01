gripe_efbuf_1 differential gain and bandwidth, fed by gripe_bias_1, 100 ohm source, 20 fF loads
* The gain is v(Y) - v(Y_N) over VD, the open-circuit voltage of the differential source.
* gain_db is the AC gain at 1 GHz and bw_ghz the first frequency where the AC gain falls 3 dB
* under it. No AC point below 1 GHz is used, because ngspice's small-signal model of the npn13G2
* self-heating (selft=1) is wrong below the thermal pole (some tens of MHz). gain_dc_db, the slope
* of a DC sweep of VD over +-10 mV, holds the thermal feedback and is printed for information.

VCC VCC 0 {vdd}
IREF VCC IREF DC 0.5m
Xbias IREF VB VCC 0 gripe_bias_1

* source: 100 ohm a side around the middle of the table's cml level
.param cml_high=-0.04 cml_low=-0.33
VCM cm VCC DC {(cml_high + cml_low)/2}
VD vd 0 DC 0 AC 1
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp A 100
RSN sn A_N 100

* buffer and the next stage's input
Xdut A A_N Y Y_N VB VCC 0 gripe_efbuf_1
CY Y 0 20f
CYN Y_N 0 20f

.nodeset v(IREF)=1.9 v(VB)=1.1

.control
set num_threads=1

dc VD -0.01 0.01 0.01
let vdiff = v(Y) - v(Y_N)
let gain_dc_db = db((vdiff[2] - vdiff[0]) / 0.02)
print gain_dc_db

ac dec 100 1e9 1e12
let h = (v(Y) - v(Y_N)) / v(vd)
let hdb = db(h)
let gain_db = hdb[0]
let l3 = gain_db - 3
meas ac f3db when hdb = l3 fall = 1
let bw_ghz = f3db / 1e9
print gain_db bw_ghz
.endc
.end
