* Ixshift static current: D2 @ fs, A=0
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_fs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_fs
.include D2.inc
.temp 125
VVDD VDD 0 1.08
VVDDH VDDH 0 3.0
VVSS VSS 0 0
VA A 0 0
Xdut A X VDD VDDH VSS ixshift_cand
CL X VSS 4e-15
.nodeset v(xdut.N1)=3.0 v(xdut.N2)=0 v(X)=0
.op
.print op v(X) i(VVDDH) i(VVDD)
.end
