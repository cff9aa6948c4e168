* Ixshift sizing bench: V5 @ ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.include V5.inc
.temp 125
.param vdd=1.08 vddh=3.0
VVDD VDD 0 1.08
VVDDH VDDH 0 3.0
VVSS VSS 0 0
VA A 0 PULSE(0 1.08 1e-09 6.25e-11 6.25e-11 4.9375e-09 1e-08)
Xdut A X VDD VDDH VSS ixshift_cand
CL X VSS 4e-15
.option method=gear
.tran 2p 2.1e-08
.meas tran tplh TRIG v(A) VAL=0.54 RISE=2 TARG v(X) VAL=1.5 RISE=2
.meas tran tphl TRIG v(A) VAL=0.54 FALL=2 TARG v(X) VAL=1.5 FALL=2
.meas tran qvddh INTEG i(VVDDH) FROM=1.08e-08 TO=2.08e-08
.meas tran qvdd INTEG i(VVDD) FROM=1.08e-08 TO=2.08e-08
.meas tran trx TRIG v(X) VAL=0.6000000000000001 RISE=2 TARG v(X) VAL=2.4000000000000004 RISE=2
.meas tran tfx TRIG v(X) VAL=2.4000000000000004 FALL=2 TARG v(X) VAL=0.6000000000000001 FALL=2
.meas tran x_hi FIND v(X) AT=1.59e-08
.meas tran x_lo FIND v(X) AT=2.09e-08
.end
