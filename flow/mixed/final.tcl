# After ORFS: the routed block (6_final.odb) written out for the checks of ixshift/flow/mixed.py
# (connections and ports for the LVS netlist, a netlist without physical cells for Icarus).
# Timing is flow/mixed/sta.tcl's, once per sign-off corner.
# Environment: RESULTS (ORFS results dir), OUT.
set results $::env(RESULTS)
set out $::env(OUT)
set top ixs_mixed
read_db $results/6_final.odb
set block [ord::get_db_block]

# ---- connections and ports (LVS netlist), simulation netlist
set f [open $out/$top.conn w]
foreach inst [$block getInsts] {
  set line "[$inst getName] [[$inst getMaster] getName]"
  foreach it [$inst getITerms] {
    set n [$it getNet]
    append line " [[$it getMTerm] getName]=[expr {$n eq "NULL" ? "-" : [$n getName]}]"
  }
  puts $f $line
}
close $f
set f [open $out/$top.ports w]
foreach bt [$block getBTerms] { puts $f "[$bt getName] [[$bt getNet] getName] [$bt getIoType]" }
close $f
set phys {}
foreach lib [[ord::get_db] getLibs] {
  foreach m [$lib getMasters] {
    if {[regexp {_(fill|decap)_[0-9]+$|_tap$} [$m getName]]} { lappend phys [$m getName] }
  }
}
write_verilog -remove_cells $phys $out/$top.sim.v
