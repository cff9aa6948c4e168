* Input pin capacitance of {cell}, the second measurement: each copy drives one input through
* {r} ohm from slow linear ramps ({ramp} ns, quasi-static); the charge through the resistor over
* each edge's window, over the swing, is its capacitance (ixshift/sim/procedures/pincap.py).
{copies}
.tran 20p {tstop} 0 50p
{meas}
.end
