* Input capacitance of {cell} pin {pin}: the charge the ideal input source delivers over its
* rising (falling) edge's half period, divided by the input swing {vin} V.  Output loaded with
* {load_ff} fF.  Input ramp 20-80 % {slew} ns (linear, 0-100 % = slew / 0.6).
{body}
.tran 5p {tstop} 0 20p
{meas}
.end
