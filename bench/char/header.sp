* Ixshift characterization deck: {title}
* corner {corner}: {section}, VDD {vdd} V, VDDH {vddh} V, {temp} C
* written by ixshift/sim/characterize.py from bench/char/header.sp; extracted netlist {pex}
{libs}
.include {pex}
.temp {temp}
.option {options}
