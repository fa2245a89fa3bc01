gripe_dlatch_1 divide-by-two, output period and swing by meas
* The test writes toggle.spice beside this deck: the kit's corner, the schematics or netlists of
* gripe_bias_1, gripe_efbuf_1 and gripe_dlatch_1, and the parameters f (input clock, Hz),
* settle and judged (clock cycles), ck_centre and ck_amplitude (the cml pair about VCC, V).
.include toggle.spice
.param per={1/f} t0={settle/f}

VCC VCC 0 {vdd}
IREF VCC IREF DC 0.5m
Xbias IREF VB VCC 0 gripe_bias_1

* sine clock in antiphase, at its peak at 0: the first latch transparent
VCKP cp VCC SIN({ck_centre} {ck_amplitude} {f} 0 0 90)
VCKN cn VCC SIN({ck_centre} {-ck_amplitude} {f} 0 0 90)
Xbuf cp cn k kn VB VCC 0 gripe_efbuf_1

* master on k, slave on kn, the slave's outputs back to the master crossed
Xm sn sp k kn mp mn VB VCC 0 gripe_dlatch_1
Xs mp mn kn k sp sn VB VCC 0 gripe_dlatch_1
Xld sp sn lp ln VB VCC 0 gripe_efbuf_1

* the balanced operating point is left by a short pulse into the slave's outputs
IST sn sp PULSE(0 0.5m 0 1p 1p 2p 1)
EOUT out 0 sp sn 1
.nodeset v(IREF)=1.9 v(VB)=1.1
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=3.3e-09
.tran {per/50} {(settle + judged + 2)*per} 0 {per/50}

* 17 zero crossings after t0, one a clock period apart when it divides
.meas tran c1 when v(out)=0 cross=1 td={t0}
.meas tran c2 when v(out)=0 cross=2 td={t0}
.meas tran c3 when v(out)=0 cross=3 td={t0}
.meas tran c4 when v(out)=0 cross=4 td={t0}
.meas tran c5 when v(out)=0 cross=5 td={t0}
.meas tran c6 when v(out)=0 cross=6 td={t0}
.meas tran c7 when v(out)=0 cross=7 td={t0}
.meas tran c8 when v(out)=0 cross=8 td={t0}
.meas tran c9 when v(out)=0 cross=9 td={t0}
.meas tran c10 when v(out)=0 cross=10 td={t0}
.meas tran c11 when v(out)=0 cross=11 td={t0}
.meas tran c12 when v(out)=0 cross=12 td={t0}
.meas tran c13 when v(out)=0 cross=13 td={t0}
.meas tran c14 when v(out)=0 cross=14 td={t0}
.meas tran c15 when v(out)=0 cross=15 td={t0}
.meas tran c16 when v(out)=0 cross=16 td={t0}
.meas tran c17 when v(out)=0 cross=17 td={t0}

* output swing over each of 8 output periods (2 clock periods)
.meas tran hi1 max v(out) from={t0} to={t0+2*per}
.meas tran lo1 min v(out) from={t0} to={t0+2*per}
.meas tran hi2 max v(out) from={t0+2*per} to={t0+4*per}
.meas tran lo2 min v(out) from={t0+2*per} to={t0+4*per}
.meas tran hi3 max v(out) from={t0+4*per} to={t0+6*per}
.meas tran lo3 min v(out) from={t0+4*per} to={t0+6*per}
.meas tran hi4 max v(out) from={t0+6*per} to={t0+8*per}
.meas tran lo4 min v(out) from={t0+6*per} to={t0+8*per}
.meas tran hi5 max v(out) from={t0+8*per} to={t0+10*per}
.meas tran lo5 min v(out) from={t0+8*per} to={t0+10*per}
.meas tran hi6 max v(out) from={t0+10*per} to={t0+12*per}
.meas tran lo6 min v(out) from={t0+10*per} to={t0+12*per}
.meas tran hi7 max v(out) from={t0+12*per} to={t0+14*per}
.meas tran lo7 min v(out) from={t0+12*per} to={t0+14*per}
.meas tran hi8 max v(out) from={t0+14*per} to={t0+16*per}
.meas tran lo8 min v(out) from={t0+14*per} to={t0+16*per}
.control
set num_threads=1
run
.endc
.end
