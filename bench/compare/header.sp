* Ixshift comparison deck (ixshift/compare.py, bench/compare/): {title}
* corner {corner}: {section}, VDD {vdd} V, VDDH {vddh} V, {temp} C
* netlist {netlist}
.lib {models}/cornerMOSlv.lib {section}
.lib {models}/cornerMOShv.lib {section}
.include {netlist}
.temp {temp}
.option method=gear
