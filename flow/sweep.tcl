# Unit-count sweep (issue 12): one small block that uses one cell variant several times, placed
# and routed with the procs of flow/ixshift.tcl (the same ones the mixed demo's ORFS hooks call),
# so a variant's pin access is measured in the flow a user runs.  Driven by
# ixshift/reports/sweep.py, which writes the netlist and reads the "IXS: ..." lines back.
#
# Environment: TECH_LEF, KIT_LEF (sg13g2_stdcell.lef), IXS_LEF (lef/ixshift.lef), VAR_LEF (the
# variant's own LEF), NETLIST, TOP, VARIANT (the variant's macro name), CORE_W (um), HV_ROWS,
# OUT.
#
# Rows: 9 kit rows (the 1.2 V drivers, sg13g2_buf_1; the kit grid's TopMetal2 stripes need a
# core over 27.4 um tall, PDN-0185), IXS_LV_0 and IXS_HV_0 (the up-shifters
# across them), further 3.3 V rows for clamps.

source [file join [file dirname [info script]] ixshift.tcl]

set out $::env(OUT)
set top $::env(TOP)
read_lef $::env(TECH_LEF)
read_lef $::env(KIT_LEF)
read_lef $::env(IXS_LEF)
read_lef $::env(VAR_LEF)
read_verilog $::env(NETLIST)
link_design $top

# core x0 on the Metal2 pitch, y0 on the Metal1 pitch (ixs::floorplan)
ixs::floorplan -core [list 30.24 30.24 $::env(CORE_W)] -kit_rows 9 -hv_rows $::env(HV_ROWS)
ixs::tracks
ixs::place_shifters
ixs::place_taps
ixs::pdn
pdngen
ixs::check_power pdn
ixs::regions

lassign [ixs::rows_span kit] kx0 ky0 kx1 ky1
set_io_pin_constraint -pin_names [get_ports A*] -region left:[ixs::to_um $ky0]-[ixs::to_um $ky1]
place_pins -hor_layers Metal3 -ver_layers Metal2

# initial (wirelength-driven) placement only: with 4 + 4 movable cells, one of them in a group,
# Nesterov diverged at every density tried (0.3, 0.6, 0.8: GPL-0305); legalization follows
global_placement -skip_nesterov_place
ixs::legalize
detailed_placement
check_placement -verbose
ixs::check_domains

set_routing_layers -signal Metal2-Metal5
global_route
# pin access on its own first: #stdCellPinNoAp / #stdCellPinCnt (OpenROAD's count)
pin_access -min_access_points 2
# every connected signal pin of the block without a preferred access point
set n_checked 0
set orients [dict create]
foreach inst [[ixs::block] getInsts] {
  foreach it [$inst getITerms] {
    if {[$it getSigType] ne "SIGNAL" || [$it getNet] eq "NULL"} { continue }
    incr n_checked
    if {[llength [$it getPrefAccessPoints]] == 0} {
      puts "IXS: no access point [$inst getName]/[[$it getMTerm] getName] ([[$inst getMaster] getName])"
    }
  }
  if {[[$inst getMaster] getName] eq $::env(VARIANT)} { dict incr orients [$inst getOrient] }
}
puts "IXS: variant orientations $orients"
# the valid access points pin_access stored for each pin of the variant's master (over its
# unique instance classes: one per orientation and track offset that occurs)
set aps [dict create]
foreach ap [[ixs::block] getAccessPoints] {
  set mp [$ap getMPin]
  if {$mp eq "NULL" || [[$mp getMaster] getName] ne $::env(VARIANT)} { continue }
  dict incr aps [[$mp getMTerm] getName]
}
dict for {p n} $aps { puts "IXS: variant pin $p access points $n" }
puts "IXS: connected signal pins checked for access: $n_checked"
detailed_route -output_drc $out/drt_violations.rpt -verbose 1

ixs::fillers
check_placement -verbose
ixs::check_power final
write_def $out/$top.def
puts "IXS: done"
