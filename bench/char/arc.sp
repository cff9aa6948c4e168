* One timing arc {cell}: {pin} -> {out} ({unate}), side inputs {side}.
* One copy of the cell per (input slew i, output load j), each with its own supply sources,
* so a single transient gives every point of the 5x5 NLDM tables.  The input of copy k
* rises at T0 and falls at T0+H_k; output thresholds {vout_mid} V (50 %), slews {lo_pct}-{hi_pct} %.
{side_sources}
{copies}
.tran {tstep} {tstop} 0 {tmax}
{meas}
.end
