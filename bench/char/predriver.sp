* One pre-driver edge pair: an ideal ramp into {driver} on {supply} = {v} V, its output into
* {load}.  The output's edges, normalized, become the input edges of the characterization
* (ixshift/sim/procedures/predriver.py).
VS S 0 {v}
VIN in 0 {vin}
{inst}
{dut}
.tran 0.2p {tstop} 0 1p
.control
run
wrdata {wave} v(out)
.endc
.end
