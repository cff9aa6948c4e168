* Ixshift guard-ring bench: {cell} (extracted), written by ixshift/reports/ringbench.py from bench/ring/coupling.sp
* corner {section}, {temp} C, VDD {vdd} V, VDDH {vddh} V.
* The kit's models hold no substrate network: every sg13_lv/hv device is the PSP model with
* rfmode=0, which zeroes its bulk resistances (rbulko, rwello, rjunso, rjundo), and the substrate
* tie ptap1 is a plain resistor whose value the schematic tool computes (ptap1.sym:
* R = 1 / (A / 980 + P / 980) with A in um2, P in um).  So the substrate under the cell is one
* node B: the extracted cell's nMOS bodies and substrate capacitances (its SUB port: Magic joins
* the ring to the substrate) sit on B, and B reaches ground through the ptap1 of the tap cells
* beside it ({taps}) and, with the ring, through the ring's own ptap1 (A, P of the ring, as the
* kit's LVS extracts it) to SUB at 0 V.
* Aggressor: the cell itself, A toggled every {half} ns ({vin} V swing), {load} on X.
* Victim: a quiet 1.2 V inverter of kit devices (sg13_lv, 0.7/1.0 um) with its nMOS body on B,
* input low (output high, the nMOS off: its drain junction couples B to the output), 2 fF load.
.lib {models}/cornerMOSlv.lib {section}
.lib {models}/cornerMOShv.lib {section}
.lib {models}/cornerRES.lib res_typ
.include {netfile}
.temp {temp}
.option method=gear
VVDD VDD 0 {vdd}
VVDDH VDDH 0 {vddh}
VVSS VSS 0 0
VA A 0 PULSE(0 {vin} {t0}n {ramp}n {ramp}n {pw}n {period}n)
{sleep}
X1 {ports} {cell}
CL X 0 {load}
* the substrate node B and its ties
{ties}
* the quiet victim
XVN vo 0 0 B sg13_lv_nmos w=0.7u l=0.13u
XVP vo 0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
CV vo 0 2f
.tran 2p {tstop}n 0 5p
.meas tran bmax MAX v(B) FROM={tm}n TO={tstop}n
.meas tran bmin MIN v(B) FROM={tm}n TO={tstop}n
.meas tran vomin MIN v(vo) FROM={tm}n TO={tstop}n
.meas tran xmax MAX v(X) FROM={tm}n TO={tstop}n
.meas tran xmin MIN v(X) FROM={tm}n TO={tstop}n
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} v(B) v(vo) v(X)
.endc
.end
