* Clock-to-Q of {cell}: {clk} rising -> {out}, data {data}{extra}.
* Copy c4: output load 4 fF; copy fo4: {fo4_ff} fF (4 x sg13g2_inv_1 input capacitance, this
* run, this corner).  Clock edges at T0, T0+P, T0+2P (P = {period} ns): the first loads 0, the
* second captures D = 1 (tpLH), the third D = 0 (tpHL); D changes P/4 before each edge.
* Copies lk<k>: static, clock low, D = Q = k (state steered by .ic on Q) for the leakage.
{body}
.tran 5p {tstop} 0 20p
{meas}
.end
