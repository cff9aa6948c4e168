# Ixshift demonstration block: floorplan to routed DEF with OpenROAD (issue 5).
# Run from the repository root through `make demo` (flow/run.py sets the environment):
#   TECH_LEF  kit tech LEF            IXS_LEF  lef/ixshift.lef
#   NETLIST   flow/demo.v             OUT      build/demo
#   LIBS      optional Liberty files (space separated); without them no timing is run here
#
# Floorplan (flow/README.md has the reasons): 8 rows of IxshiftSite.  Rows 0-3 are the 1.2 V region
# (row 3 is flipped, its top a VSS edge), rows 4-7 the 3.3 V region (starts unflipped, ends
# flipped, so both of its edges are VSS).  The double-height shifters (ixs_lsup_*, ixs_lseg_*)
# stand unflipped across rows 3/4 at fixed places between tap columns, the core as wide as they
# need (from the masters' widths); everything else (the down-shifters ixs_lsdn_* in the 3.3 V
# rows) is placed by gpl/dpl inside its own region.

set tech_lef $::env(TECH_LEF)
set ixs_lef  $::env(IXS_LEF)
set netlist  $::env(NETLIST)
set out      $::env(OUT)
set top      ixs_demo

read_lef $tech_lef
read_lef $ixs_lef
if {[info exists ::env(LIBS)] && $::env(LIBS) ne ""} {
  foreach lib $::env(LIBS) { read_liberty $lib }
}
read_verilog $netlist
link_design $top

set db    [ord::get_db]
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
proc um {x} { return [expr {round($x * $::dbu)}] }

# ------------------------------------------------------------------ floorplan
set row_h   5.04
set site_w  0.48
set nlv     4 ;# 1.2 V rows (even count, last one flipped)
set nhv     4 ;# 3.3 V rows (even count, first one unflipped)
set core_x0 9.60   ;# 20 sites: core columns fall on the Metal2 track grid (x = 0.48 k)
set core_y0 10.08  ;# 24 Metal1 tracks
set min_core_w 96.00 ;# room for the single-height logic, spare cells and fillers
set tap_pitch_max 28.0 ;# boundary tap columns at most this far apart (the library's shifter rows)

# Domain of an instance by its master: double-height shifters (up-shifters and enable-gated
# up-shifters) stand across the boundary rows; ixs_lv_* in the 1.2 V rows; everything else
# (ixs_hv_*, clamps, down-shifters) in the 3.3 V rows.
proc inst_domain {inst} {
  set m [[$inst getMaster] getName]
  if {[string match ixs_lsup_* $m] || [string match ixs_lseg_* $m]} { return SHIFT }
  if {[string match ixs_lsdn_* $m]} { return HV }
  if {[string match ixs_lv_* $m]}   { return LV }
  return HV
}

# Boundary columns from the masters' widths: tap columns (ixs_hv_tap's width; ixs_lv_tap is
# narrower) with the shifters packed between them, in name order, so that no two columns are
# more than tap_pitch_max apart.  Each entry: {TAP x} or {inst x}, x relative to the core.
set hv_tap_w [expr {[[$db findMaster ixs_hv_tap] getWidth] / double($dbu)}]
set shifters {}
foreach inst [$block getInsts] {
  if {[inst_domain $inst] eq "SHIFT"} { lappend shifters $inst }
}
set shifters [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $shifters]
set columns [list [list TAP 0.0]]
set last_tap 0.0
set x $hv_tap_w
foreach inst $shifters {
  set w [expr {[[$inst getMaster] getWidth] / double($dbu)}]
  if {$w + $hv_tap_w > $tap_pitch_max + 1e-6} { error "IXS: [$inst getName] is wider than a tap pitch" }
  if {$x + $w - $last_tap > $tap_pitch_max + 1e-6} {
    lappend columns [list TAP $x]; set last_tap $x; set x [expr {$x + $hv_tap_w}]
  }
  lappend columns [list $inst $x]
  set x [expr {$x + $w}]
}
lappend columns [list TAP $x]; set last_tap $x
set span [expr {$x + $hv_tap_w}]
set core_w [expr {max($span, $min_core_w)}]
set core_w [expr {ceil($core_w / $site_w - 1e-6) * $site_w}]
# a wider core than the shifters need: further boundary tap columns up to the right edge
if {$core_w - $span > 1e-6} {
  set step [expr {floor($tap_pitch_max / $site_w) * $site_w}]
  set xr [expr {$core_w - $hv_tap_w}]
  while {$xr - $last_tap > $tap_pitch_max + 1e-6} {
    set last_tap [expr {$last_tap + $step}]; lappend columns [list TAP $last_tap]
  }
  lappend columns [list TAP $xr]
}
set pitch 0.0; set prev {}
foreach c $columns {
  if {[lindex $c 0] ne "TAP"} { continue }
  if {$prev ne ""} { set pitch [expr {max($pitch, [lindex $c 1] - $prev)}] }
  set prev [lindex $c 1]
}
if {$pitch > $tap_pitch_max + 1e-6} { error "IXS: boundary tap pitch $pitch um > $tap_pitch_max" }
puts [format "IXS: [llength $shifters] shifters need %.2f um of the boundary rows; core width %.2f um; boundary tap pitch max %.2f um" $span $core_w $pitch]

set core_h  [expr {($nlv + $nhv) * $row_h}]
set die_w   [expr {$core_w + 2 * $core_x0}]
set die_h   [expr {$core_h + 2 * $core_y0}]
initialize_floorplan -site IxshiftSite \
  -die_area  [list 0 0 $die_w $die_h] \
  -core_area [list $core_x0 $core_y0 [expr {$core_x0 + $core_w}] [expr {$core_y0 + $core_h}]]

# Tracks from the tech LEF (make_tracks with no arguments): Metal1 y = 0.42 k, Metal2 x = 0.48 k,
# the kit's own pin grid, on which our pins sit too (issue 10).
make_tracks

# rows by index (ROW_0 at the bottom)
set rows {}
foreach r [$block getRows] { lappend rows $r }
set rows [lsort -command {apply {{a b} {
  expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} $rows]
if {[llength $rows] != $nlv + $nhv} { error "expected [expr {$nlv+$nhv}] rows, got [llength $rows]" }
set i 0
foreach r $rows {
  set want [expr {$i % 2 ? "MX" : "R0"}]
  if {[$r getOrient] ne $want} { error "row $i is [$r getOrient], expected $want" }
  incr i
}
proc row_spec {r} {
  return [list [$r getName] [$r getSite] {*}[$r getOrigin] [$r getOrient] [$r getDirection] \
    [$r getSiteCount] [$r getSpacing]]
}
set row_specs {}
foreach r $rows { lappend row_specs [row_spec $r] }
proc rows_keep {idx} {
  # leave only the rows whose index is in idx (the same call with all indices restores them)
  foreach r [$::block getRows] { odb::dbRow_destroy $r }
  foreach i $idx {
    lassign [lindex $::row_specs $i] name site x y orient dir n sp
    odb::dbRow_create $::block $name $site $x $y $orient $dir $n $sp
  }
}
proc lseq_n {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }

set lv_rows [lseq_n $nlv]
set hv_rows {}
for {set i $nlv} {$i < $nlv + $nhv} {incr i} { lappend hv_rows $i }
set y_lv0 [expr {$core_y0}]
set y_hv0 [expr {$core_y0 + $nlv * $row_h}]
set y_top [expr {$core_y0 + $core_h}]

# power nets and global connections (every cell has VDD and VSS; 3.3 V cells and shifters VDDH)
foreach {n t} {VDD POWER VSS GROUND VDDH POWER} {
  set net [$block findNet $n]
  if {$net eq "NULL"} { set net [odb::dbNet_create $block $n] }
  $net setSpecial
  $net setSigType $t
}
add_global_connection -net VDD  -pin_pattern {^VDD$}  -power
add_global_connection -net VSS  -pin_pattern {^VSS$}  -ground
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
# guard ring cells (ixs_*_gr): SUB on VSS; ixs::tie_sub (flow/ixshift.tcl) draws the tie below
add_global_connection -net VSS  -pin_pattern {^SUB$}  -ground
set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDH

# ------------------------------------------------------------------ shifters and boundary taps
# Boundary rows (nlv-1 flipped 1.2 V, nlv unflipped 3.3 V): the columns computed above.
proc place_fixed {inst x y orient status} {
  $inst setOrient $orient
  $inst setLocation [um $x] [um $y]
  $inst setPlacementStatus $status
}
set y_sh [expr {$y_hv0 - $row_h}]
set m_lvtap [$db findMaster ixs_lv_tap]
set m_hvtap [$db findMaster ixs_hv_tap]
set k 0
set btap_x {}
foreach c $columns {
  lassign $c item cx
  if {$item eq "TAP"} {
    set t [odb::dbInst_create $block $m_lvtap BTAP_LV_$k]
    place_fixed $t [expr {$core_x0 + $cx}] $y_sh MX FIRM
    set t [odb::dbInst_create $block $m_hvtap BTAP_HV_$k]
    place_fixed $t [expr {$core_x0 + $cx}] $y_hv0 R0 FIRM
    lappend btap_x $cx
    incr k
  } else {
    place_fixed $item [expr {$core_x0 + $cx}] $y_sh R0 FIRM
  }
}
puts "IXS: boundary tap columns at x = $btap_x (core-relative)"

# ------------------------------------------------------------------ tap cells per region
# tapcell knows no regions: run it once per region with only that region's rows present
# (the boundary rows hold the shifters and are tapped above).
set lv_inner [lrange $lv_rows 0 end-1]
set hv_inner [lrange $hv_rows 1 end]
rows_keep $lv_inner
place_tapcells -master ixs_lv_tap -distance 14
rows_keep $hv_inner
place_tapcells -master ixs_hv_tap -distance 14
rows_keep [lseq_n [expr {$nlv + $nhv}]]
global_connect

# ------------------------------------------------------------------ PDN
# VDDH: a Metal2 special wire over the VDDH track of every 3.3 V row (y 4.20-4.62 from the
# row's VSS edge), Metal4 stripes of VDD, VSS and VDDH, connected Metal1/Metal2 -> Metal4.
set vddh [$block findNet VDDH]
set m2 [[$db getTech] findLayer Metal2]
set sw [odb::dbSWire_create $vddh ROUTED]
foreach i $hv_rows {
  set y0 [expr {$core_y0 + $i * $row_h}]
  if {$i % 2 == 0} {
    set ya [expr {$y0 + 4.20}]; set yb [expr {$y0 + 4.62}]
  } else {
    set ya [expr {$y0 + $row_h - 4.62}]; set yb [expr {$y0 + $row_h - 4.20}]
  }
  odb::dbSBox_create $sw $m2 [um $core_x0] [um $ya] [um [expr {$core_x0 + $core_w}]] [um $yb] STRIPE
}
define_pdn_grid -name core -voltage_domains CORE
# Core ring (Metal3 horizontal, Metal4 vertical) holding VDD, VSS and VDDH.  The Metal1 rails
# run into it and are joined to it there, outside the cells: inside the core pdngen's
# Metal1->Metal4 via stacks land next to the cells' own Metal2 (the shifters' Metal2 across the
# VSS rail at the domain boundary gave M2.b 0.19 um; it does not check cell OBS), and on the
# Metal1 VDD rails of the 3.3 V rows they cannot be placed at all, 0.22 um from the VDDH Metal2
# wire (PDN-0178).  VDDH reaches the ring through Metal4 stripes over the Metal2 VDDH wires.
add_pdn_ring -grid core -layers {Metal3 Metal4} -widths 1.20 -spacings 0.60 -core_offsets 1.20 \
  -nets {VDD VSS VDDH} -extend_to_boundary
add_pdn_stripe -grid core -layer Metal1 -width 0.40 -followpins -nets {VDD VSS} -extend_to_core_ring
add_pdn_stripe -grid core -layer Metal4 -width 1.20 -pitch 24.00 -offset 12.00 \
  -nets {VDDH} -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal2 Metal4}
add_pdn_connect -grid core -layers {Metal3 Metal4}
pdngen
set pg_ok 1
foreach n {VDD VSS VDDH} {
  if {[catch {check_power_grid -net $n} msg]} {
    puts "IXS: check_power_grid $n FAILED: $msg"; set pg_ok 0
  } else { puts "IXS: check_power_grid $n clean" }
}

# ------------------------------------------------------------------ regions
# Placement regions for the two domains.  Created after pdngen: pdngen reads odb regions as
# voltage domains and then leaves the rails above the first region unconnected (PDN-0178).
set reg_lv [odb::dbRegion_create $block LV]
odb::dbBox_create $reg_lv [um $core_x0] [um $y_lv0] [um [expr {$core_x0 + $core_w}]] [um $y_hv0]
set reg_hv [odb::dbRegion_create $block HV]
odb::dbBox_create $reg_hv [um $core_x0] [um $y_hv0] [um [expr {$core_x0 + $core_w}]] [um $y_top]
set grp_lv [odb::dbGroup_create $reg_lv LV_cells]
set grp_hv [odb::dbGroup_create $reg_hv HV_cells]
foreach inst [$block getInsts] {
  if {[$inst isFixed]} { continue }
  switch [inst_domain $inst] {
    LV { $grp_lv addInst $inst }
    HV { $grp_hv addInst $inst }
  }
}


# ------------------------------------------------------------------ IO pins
# 1.2 V clock on the left edge beside the 1.2 V rows, 3.3 V pins on the top edge.
set_io_pin_constraint -pin_names {CLK_LV} -region left:[expr {$y_lv0}]-[expr {$y_hv0 - $row_h}]
set_io_pin_constraint -pin_names {CLK_HV SLEEP R[0] R[1] R[2] R[3] R[4] R[5] R[6] R[7] Z[0] Z[1] Z[2]} -region top:*
# Y (1.2 V outputs of the down-shifters, which stand in the 3.3 V rows): right edge beside those rows
set_io_pin_constraint -pin_names {Y[0] Y[1] Y[2]} -region right:[expr {$y_hv0}]-[expr {$y_top}]
place_pins -hor_layers Metal3 -ver_layers Metal2

# ------------------------------------------------------------------ placement
global_placement -density 0.75
detailed_placement
check_placement -verbose
# every cell in its own domain's rows
set bad 0
foreach inst [$block getInsts] {
  set d [inst_domain $inst]
  set bb [$inst getBBox]
  set y [expr {[$bb yMin] / double($dbu)}]
  set top_y [expr {[$bb yMax] / double($dbu)}]
  if {$d eq "LV" && $top_y > $y_hv0 + 1e-6} { puts "IXS: [$inst getName] (1.2 V) above the boundary"; incr bad }
  if {$d eq "HV" && $y < $y_hv0 - 1e-6} { puts "IXS: [$inst getName] (3.3 V) below the boundary"; incr bad }
}
if {$bad} { error "IXS: $bad cells outside their domain's rows" }
puts "IXS: domain check clean (every 1.2 V cell in rows 0-[expr {$nlv-1}], every 3.3 V cell in rows $nlv-[expr {$nlv+$nhv-1}])"

# ------------------------------------------------------------------ clock tree
# None, on purpose: CLK_LV drives one flip-flop (the counter ripples, every other bit is
# clocked by the previous bit's inverter), and CLK_HV drives the 8 register flip-flops through
# one hand-instantiated ixs_hv_buf_2.  clock_tree_synthesis knows no voltage domains and would
# put buffers of one supply in rows of the other.

# ------------------------------------------------------------------ routing
set_routing_layers -signal Metal2-Metal5
global_route -verbose
# pin access on its own first: it prints #stdCellPinNoAp / #stdCellPinCnt (every pin of every
# unique instance must have at least two access points, as the library promises)
pin_access -min_access_points 2
set n_checked 0
foreach inst [$block getInsts] {
  foreach it [$inst getITerms] {
    if {[$it getSigType] ne "SIGNAL" || [$it getNet] eq "NULL"} { continue }
    incr n_checked
    if {[llength [$it getPrefAccessPoints]] == 0} {
      puts "IXS: no access point [$inst getName]/[[$it getMTerm] getName] ([[$inst getMaster] getName])"
    }
  }
}
puts "IXS: connected signal pins checked for access: $n_checked"
detailed_route -output_drc $out/drt_violations.rpt -verbose 1

# ------------------------------------------------------------------ fillers per region
set lv_fill {ixs_lv_decap_8 ixs_lv_decap_4 ixs_lv_fill_8 ixs_lv_fill_4 ixs_lv_fill_2 ixs_lv_fill_1}
set hv_fill {ixs_hv_decap_8 ixs_hv_decap_4 ixs_hv_fill_8 ixs_hv_fill_4 ixs_hv_fill_2 ixs_hv_fill_1}
rows_keep $lv_rows
filler_placement -prefix FILL_LV_ $lv_fill
rows_keep $hv_rows
filler_placement -prefix FILL_HV_ $hv_fill
rows_keep [lseq_n [expr {$nlv + $nhv}]]
global_connect
if {![llength [info commands ixs::tie_sub]]} { source [file join [file dirname [info script]] ixshift.tcl] }
ixs::tie_sub
check_placement -verbose
foreach n {VDD VSS VDDH} {
  if {[catch {check_power_grid -net $n} msg]} {
    puts "IXS: final check_power_grid $n FAILED"
  } else { puts "IXS: final check_power_grid $n clean" }
}

# ------------------------------------------------------------------ outputs
write_def     $out/$top.def
write_db      $out/$top.odb
write_verilog -include_pwr_gnd $out/$top.routed.v
# for simulation: the routed netlist without the physical-only cells
set phys {}
foreach lib [$db getLibs] {
  foreach m [$lib getMasters] {
    if {[regexp {_(fill|decap)_[0-9]+$|_tap$} [$m getName]]} { lappend phys [$m getName] }
  }
}
write_verilog -remove_cells $phys $out/$top.sim.v
# connections for the SPICE netlist (flow/run.py orders them by the cells' CDL pin lists)
set f [open $out/$top.conn w]
foreach inst [$block getInsts] {
  set line "[$inst getName] [[$inst getMaster] getName]"
  foreach it [$inst getITerms] {
    set n [$it getNet]
    set nn [expr {$n eq "NULL" ? "-" : [$n getName]}]
    append line " [[$it getMTerm] getName]=$nn"
  }
  puts $f $line
}
close $f
set f [open $out/$top.ports w]
foreach bt [$block getBTerms] { puts $f "[$bt getName] [[$bt getNet] getName] [$bt getIoType]" }
close $f
puts [format "IXS: core %.2f x %.2f um" $core_w $core_h]
puts [format "IXS: die %.2f x %.2f um" $die_w $die_h]
puts "IXS: power grid [expr {$pg_ok ? "clean" : "FAILED"}]"
