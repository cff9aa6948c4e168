* Ixshift static current: V1 @ tt, A=1
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include V1.inc
.temp 27
VVDD VDD 0 1.2
VVDDH VDDH 0 3.3
VVSS VSS 0 0
VA A 0 1.2
Xdut A X VDD VDDH VSS ixshift_cand
CL X VSS 4e-15
.nodeset v(xdut.N1)=0 v(xdut.N2)=3.3 v(X)=3.3
.op
.print op v(X) i(VVDDH) i(VVDD)
.end
