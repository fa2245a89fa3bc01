gripe_chef_1 differential gain, bandwidth and pole Q, driven and loaded by gripe_efbuf_1 as in a chain
* The CHEF under test (Xdut) is fed by a gripe_efbuf_1 from 100 ohm a side around the middle of
* the table's cml level and drives the rest of a chain, so its load is what follows a CHEF. No AC
* point below 1 GHz is used:
* ngspice's small-signal model of the npn13G2 self-heating is wrong below the thermal pole.

VCC VCC 0 {vdd}
IREF VCC IREF DC 0.5m
Xbias IREF VB VCC 0 gripe_bias_1

* source
.param cml_high=-0.04 cml_low=-0.33
VCM cm VCC DC {(cml_high + cml_low)/2}
VD vd 0 DC 0 AC 1
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp ia 100
RSN sn ian 100

* chain
Xdrv ia ian A A_N VB VCC 0 gripe_efbuf_1
Xdut A A_N Y Y_N VB VCC 0 gripe_chef_1
VLP Y ly 0
VLN Y_N lyn 0
Xload ly lyn la lan VB VCC 0 gripe_efbuf_1
Xnext la lan ny nyn VB VCC 0 gripe_chef_1
Xnl ny nyn nla nlan VB VCC 0 gripe_efbuf_1

* replicas for equations (9) and (10), each on its own supply
VRR rr 0 DC 1
VR1 rr r1a 0
XRR1 r1a 0 0 rsil w=2e-6 l=2.8e-6
VR2 rr r2a 0
XRR2 r2a 0 0 rppd w=2e-6 l=0.9e-6
VRF rr rfa 0
XRRF rfa 0 0 rppd w=2e-6 l=0.9e-6
VRB rr rba 0
XRRB rba 0 0 rppd w=1e-6 l=3.230e-6
* VT from two diodes at 1 uA and 10 uA
ID1 0 d1 DC 1u
XD1 d1 d1 0 0 npn13G2 Nx=1
ID2 0 d2 DC 10u
XD2 d2 d2 0 0 npn13G2 Nx=1
* Q3 at 1 mA, VCE about 0.6 V
VB3 b3 0 DC 1.4 AC 1
VC3 c3 0 DC 1.4
VS3 s3 0 DC 0
XQR3 c3 b3 e3 s3 npn13G2 Nx=1
IE3 e3 0 DC 1m
CE3 e3 0 1n
VB3C b3c 0 DC 1.4
VC3C c3c 0 DC 1.4 AC 1
VS3C s3c 0 DC 0
XQR3C c3c b3c e3c s3c npn13G2 Nx=1
IE3C e3c 0 DC 1m
CE3C e3c 0 1n
* Q1, one of two devices, at 0.5 mA
VB1R b1r 0 DC 1.4
VC1R c1r 0 DC 1.4 AC 1
VS1R s1r 0 DC 0
XQR1 c1r b1r e1r s1r npn13G2 Nx=1
IE1R e1r 0 DC 0.5m
CE1R e1r 0 1n

.nodeset v(IREF)=1.9 v(VB)=1.1

.control
set num_threads=1

* DC slope over +-2 mV, thermal feedback included: information only
dc VD -0.002 0.002 0.002
let vout = v(Y) - v(Y_N)
let vin = v(A) - v(A_N)
let gain_dc_db = db((vout[2] - vout[0]) / (vin[2] - vin[0]))
print gain_dc_db

* equations (9) and (10) of Holdenried, Haslett and Lynch, Analysis and Design of HBT
* Cherry-Hooper Amplifiers With Emitter-Follower Feedback, Section III, for information:
* R'f + rd5 taken as (Rf + re5 + rd5) || RB, resistances from replica bodies, VT from two
* replica diodes, re from the model card, C1 = Cpi3 + 2 Cmu3 + 2 (Cmu1 + Csub1) (two Q1
* devices, the cascode holds A2 near -1), CL = the load buffer's input + Cmu + Csub of the
* cascode. Wiring is not in them.
op
let r1 = 1/i(VR1)
let r2 = 1/i(VR2)
let rf = 1/i(VRF)
let rb = 1/i(VRB)
let vt = (v(d2) - v(d1)) / ln(10)
let irf = (v(xdut.e5) - v(xdut.v1)) / rf
let re = 28.5
let rdd3 = vt/1e-3 + re
let rd5 = vt/(1e-3 + irf)
let zf = 1/(1/(rf + re + rd5) + 1/rb)

ac lin 1 10e9 10e9
let w = 2*pi*10e9
let cpm3 = imag(-i(VB3))/w
let cs3c = imag(-i(VS3C))/w
let cc3c = imag(-i(VC3C))/w
let cmu3 = cc3c + cs3c
let cs1 = imag(-i(VS1R))/w
let cc1 = imag(-i(VC1R))/w
let cl_ef = imag((i(VLP) - i(VLN))/(v(Y) - v(Y_N)))/w
let c1 = cpm3 + cmu3 + 2*cc1
let cl = cl_ef + cc3c
let ra = op1.r1
let rl = op1.r1 + op1.r2
let rz = op1.zf
let rd3 = op1.rdd3
let q_eq9 = sqrt(c1*cl*rl*rz*(ra + rd3) / (rd3*(c1*rz + cl*rl)^2))
let f0_eq10_ghz = 1e-9/(2*pi)*sqrt((ra + rd3)/(rd3*c1*cl*rl*rz))
let c1_ff = 1e15*c1
let cl_ff = 1e15*cl
print q_eq9 f0_eq10_ghz c1_ff cl_ff

* gain at the 1 GHz plateau, the -3 dB point under it, and H = G0 / (1 - x^2 + j x/Q),
* x = f/f0, fitted to |H| at f1 (1 dB under) and f3 (3 dB under): with p = 1/f0^2 and
* a = 1/Q^2 - 2, each point gives y/f^2 = a p + p^2 f^2, y = (G0/|H|)^2 - 1
ac dec 200 1e9 300e9
let h = (v(Y) - v(Y_N)) / (v(A) - v(A_N))
let hdb = db(h)
let g0 = abs(h[0])
let gain_db = db(g0)
let l1 = gain_db - 1
let l3 = gain_db - 3
meas ac f1 when hdb = l1 fall = 1
meas ac f3 when hdb = l3 fall = 1
let y1 = 10^0.1 - 1
let y3 = 10^0.3 - 1
let pp = (y1/f1^2 - y3/f3^2) / (f1^2 - f3^2)
let ap = y1/f1^2 - pp*f1^2
let q = 1/sqrt(ap/sqrt(pp) + 2)
let f0_ghz = 1e-9/sqrt(sqrt(pp))
let bw_ghz = f3/1e9
let gbw_ghz = g0*bw_ghz
print gain_db bw_ghz q f0_ghz gbw_ghz
.endc
.end
