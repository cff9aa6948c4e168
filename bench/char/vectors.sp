* Truth-table vectors on {cell}: inputs change every {period} s; outputs sampled before
* each change.  Output load {load} F.
{sources}
{dut}
.tran {tstep} {tstop}
{meas}
.end
