* Static (leakage) power of the flip-flop {cell}: one copy per state, each with its own supplies.
* Q is led to its value through RFQ; the CLK-high copies share VCLKS, swept up from 0 so that
* each point starts from the previous solution (the master latch keeps the value it took while
* CLK was low).  Currents are read at the last point of the sweep.
VCLKS clks 0 0
{copies}
.dc VCLKS 0 {vclk} {vstep}
{meas}
.end
