* Delay of {cell}: {pin} -> {out} ({sense}), other inputs held at {side}.
* Copy c4: output load 4 fF.  Copy fo4: output load {fo4_ff} fF = 4 x the input capacitance
* of sg13g2_inv_1 measured in this run at this corner.  One ideal input source drives both
* copies (20-80 % {slew} ns, linear); each copy has its own supply sources.
* Delays between the 50 % points of the input's and the output's own supply.
* Copies lk<k>: one per input state, inputs static, for the leakage (average supply current
* over the last {leak_win} ns).
{body}
.tran 5p {tstop} 0 20p
{meas}
.end
