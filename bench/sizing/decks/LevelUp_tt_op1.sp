* Ixshift static current: LevelUp @ tt, A=1
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include LevelUp.inc
.temp 27
VVDD VDD 0 1.2
VVDDH VDDH 0 3.3
VVSS VSS 0 0
VA A 0 1.2
Xdut A VDDH X VDD VSS sg13g2_LevelUp
CL X VSS 4e-15
.nodeset v(xdut.net4)=0 v(xdut.net3)=3.3 v(X)=3.3
.op
.print op v(X) i(VVDDH) i(VVDD)
.end
