gripe_efbuf_1 differential gain and bandwidth, pin to pin, in both of its uses in the routed slice
* gain_db is the AC gain at 1 GHz and bw_ghz the -3 dB point under it, each pin to pin,
* printed for Xef1 (into a CHEF input) and then Xef2 (into the latches' clock pairs).
* No AC point below 1 GHz: ngspice's small-signal model of the npn13G2 self-heating is
* wrong below the thermal pole (some tens of MHz).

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

* the slice's chain
Xef1 A A_N a1 a1_n VB VCC 0 gripe_efbuf_1
Xchef a1 a1_n c1 c1_n VB VCC 0 gripe_chef_1
Xef2 c1 c1_n Y Y_N VB VCC 0 gripe_efbuf_1

* the divider's two latches, clocked crossed as in the slice, with D held high
VDH dh VCC DC {cml_high}
VDL dl VCC DC {cml_low}
Xl1 dh dl Y Y_N q1 q1_n VB VCC 0 gripe_dlatch_1
Xl2 dh dl Y_N Y q2 q2_n VB VCC 0 gripe_dlatch_1

.nodeset v(IREF)=1.9 v(VB)=1.1

.control
set num_threads=1
ac dec 100 1e9 1e12
let h1db = db((v(a1) - v(a1_n)) / (v(A) - v(A_N)))
let h2db = db((v(Y) - v(Y_N)) / (v(c1) - v(c1_n)))

let gain_db = h1db[0]
let l3 = gain_db - 3
meas ac f3db1 when h1db = l3 fall = 1
let bw_ghz = f3db1 / 1e9
print gain_db bw_ghz

let gain_db = h2db[0]
let l3 = gain_db - 3
meas ac f3db2 when h2db = l3 fall = 1
let bw_ghz = f3db2 / 1e9
print gain_db bw_ghz
.endc
.end
