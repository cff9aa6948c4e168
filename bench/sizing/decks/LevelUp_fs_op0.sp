* Ixshift static current: LevelUp @ fs, A=0
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_fs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_fs
.include LevelUp.inc
.temp 125
VVDD VDD 0 1.08
VVDDH VDDH 0 3.0
VVSS VSS 0 0
VA A 0 0
Xdut A VDDH X VDD VSS sg13g2_LevelUp
CL X VSS 4e-15
.nodeset v(xdut.net4)=3.0 v(xdut.net3)=0 v(X)=0
.op
.print op v(X) i(VVDDH) i(VVDD)
.end
