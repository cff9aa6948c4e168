# OpenSTA on the routed mixed block at one corner (ixshift/flow/mixed.py runs it at typ and at
# each sign-off corner): the kit's Liberty and ours of that corner, ORFS's extracted parasitics
# (6_final.spef), the block's SDC.  Prints IXS_ lines that mixed.py reads; reports go to
# $OUT/sta_$CORNER*.rpt.
# Environment: RESULTS (ORFS results dir), OUT, CORNER, KIT_LIB, IXS_LIB.
set results $::env(RESULTS)
set out $::env(OUT)
set corner $::env(CORNER)
read_liberty $::env(KIT_LIB)
read_liberty $::env(IXS_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set block [ord::get_db_block]

puts "IXS_WNS_SETUP [sta::worst_slack_cmd max]"
puts "IXS_WNS_HOLD [sta::worst_slack_cmd min]"
foreach clk {clk_lv clk_hv} {
  foreach {kind pd} {SETUP max HOLD min} {
    set paths [find_timing_paths -path_delay $pd -group_path_count 1 -endpoint_path_count 1 -path_group $clk]
    foreach p $paths { puts "IXS_CLK_$kind $clk [get_property $p slack]" }
  }
}
# every crossing: the path through each up-shifter's output (ixs_lsup_*, and ixs_lseg_* with its
# clamp inside), setup and hold
foreach inst [$block getInsts] {
  if {![regexp {^ixs_(lsup|lseg)_} [[$inst getMaster] getName]]} { continue }
  set n [$inst getName]
  foreach {kind pd} {SETUP max HOLD min} {
    set paths [find_timing_paths -path_delay $pd -through [get_pins $n/X] -group_path_count 1]
    if {![llength $paths]} { puts "IXS_XING_$kind $n none"; continue }
    set p [lindex $paths 0]
    puts "IXS_XING_$kind $n [get_property $p slack] [get_full_name [get_property $p startpoint]] [get_full_name [get_property $p endpoint]]"
  }
}
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded -digits 3 > $out/sta_$corner.rpt
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded -digits 3 >> $out/sta_$corner.rpt
report_checks -through [get_pins ls0/X] -path_delay max -format full_clock_expanded -digits 3 > $out/sta_${corner}_crossing.rpt
report_checks -unconstrained -path_delay max -group_path_count 1 -digits 3 > $out/sta_${corner}_unconstrained.rpt
report_check_types -max_slew -max_capacitance -violators >> $out/sta_$corner.rpt
# clock tree: buffers on the 1.2 V clock
set nbuf 0
foreach inst [$block getInsts] {
  if {[string match clkbuf* [$inst getName]] || [string match *clkbuf* [$inst getName]]} { incr nbuf }
}
puts "IXS_CTS_BUFFERS $nbuf"
