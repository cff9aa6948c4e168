* One pre-driver edge pair: an ideal ramp into {driver} on {supply} = {v} V, its output into
* {load} pF.  The output's edges, normalized, become every input edge of the characterization
* (ixshift/sim/procedures/predriver.py).
VS S 0 {v}
VIN in 0 {vin}
{inst}
CL out 0 {load}p
.tran 0.2p {tstop} 0 1p
.control
run
wrdata {wave} v(out)
.endc
.end
