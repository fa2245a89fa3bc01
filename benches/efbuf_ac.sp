gripe_efbuf_1 differential gain and bandwidth, fed by gripe_bias_1, 100 ohm source, 20 fF loads
* gripe_bias_1 (ideal 0.5 mA reference from VCC into IREF) biases the buffer through VB, as
* in the library. The inputs come from a differential source of 100 ohm per side (a CML
* output's collector resistor) around a common level of VCC - 0.2 V; each output drives
* 20 fF to VEE, standing for the next stage's input.
* One differential stimulus VD drives both sides: A's source is VCC - 0.2 V + VD/2, A_N's
* is VCC - 0.2 V - VD/2. The gain is v(Y) - v(Y_N) over VD (the sources' open-circuit
* voltage).
* gain_db: the low-frequency differential gain in dB, as the slope of a DC sweep of VD over
*   +-10 mV. It is taken from DC, not from AC, because ngspice's small-signal model of the
*   npn13G2 self-heating (selft=1) disagrees with its own DC slope below the thermal pole
*   (around 10 MHz): AC reads the follower's thermal term with the wrong sign there.
* bw_ghz: the first frequency where the AC differential gain falls 3 dB under gain_db, GHz.

VCC VCC 0 {vdd}
IREF VCC IREF DC 0.5m
Xbias IREF VB VCC 0 gripe_bias_1

VCM cm VCC DC -0.2
VD vd 0 DC 0 AC 1
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp A 100
RSN sn A_N 100
Xdut A A_N Y Y_N VB VCC 0 gripe_efbuf_1
CY Y 0 20f
CYN Y_N 0 20f

.nodeset v(IREF)=1.9 v(VB)=1.1

.control
dc VD -0.01 0.01 0.01
let vdiff = v(Y) - v(Y_N)
let gain_db = db((vdiff[2] - vdiff[0]) / 0.02)
print gain_db
ac dec 100 100meg 1t
let gdiff = db(v(Y) - v(Y_N))
let glow = dc1.gain_db - 3
meas ac f3db when gdiff = glow fall = 1
let bw_ghz = f3db / 1e9
print bw_ghz
.endc
.end
