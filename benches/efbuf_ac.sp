gripe_efbuf_1 differential gain and bandwidth, pin to pin, in both of its uses in the routed slice
* The routed slice's chain (block/gripe_slice.v): a 100 ohm a side source around the middle of the
* table's cml level drives the first gripe_efbuf_1 (Xef1), which drives a gripe_chef_1; the CHEF
* drives the second gripe_efbuf_1 (Xef2), the clock buffer, whose outputs clock two gripe_dlatch_1.
* Each buffer is judged pin to pin: v(Y) - v(Y_N) over v(A) - v(A_N) of that buffer, so the
* first is loaded by a CHEF input and the second is fed by a CHEF and loaded by the latches' clock
* pairs. The latches' D inputs are held at the cml pair, so their clock pairs sit at the balanced
* point that the AC analysis linearises about (half of the tail in each clock device).
* gain_db is the AC gain at 1 GHz and bw_ghz the first frequency where the AC gain falls 3 dB
* under it; each is printed once for each buffer, first buffer first. No AC point below 1 GHz is
* used, because ngspice's small-signal model of the npn13G2 self-heating (selft=1) is wrong below
* the thermal pole (some tens of MHz).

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

* the divider's two latches, clocked crossed as in the slice, D held high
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
