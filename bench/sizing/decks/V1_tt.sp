* Ixshift sizing bench: V1 @ tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include V1.inc
.temp 27
.param vdd=1.2 vddh=3.3
VVDD VDD 0 1.2
VVDDH VDDH 0 3.3
VVSS VSS 0 0
VA A 0 PULSE(0 1.2 1e-09 6.25e-11 6.25e-11 4.9375e-09 1e-08)
Xdut A X VDD VDDH VSS ixshift_cand
CL X VSS 4e-15
.option method=gear
.tran 2p 2.1e-08
.meas tran tplh TRIG v(A) VAL=0.6 RISE=2 TARG v(X) VAL=1.65 RISE=2
.meas tran tphl TRIG v(A) VAL=0.6 FALL=2 TARG v(X) VAL=1.65 FALL=2
.meas tran qvddh INTEG i(VVDDH) FROM=1.08e-08 TO=2.08e-08
.meas tran qvdd INTEG i(VVDD) FROM=1.08e-08 TO=2.08e-08
.meas tran trx TRIG v(X) VAL=0.66 RISE=2 TARG v(X) VAL=2.64 RISE=2
.meas tran tfx TRIG v(X) VAL=2.64 FALL=2 TARG v(X) VAL=0.66 FALL=2
.meas tran x_hi FIND v(X) AT=1.59e-08
.meas tran x_lo FIND v(X) AT=2.09e-08
.end
