# Ixshift rows beside the kit's sg13g2_stdcell rows in one OpenROAD block (issue 10 item 3).
#
# Source this file from an OpenROAD script or from an ORFS hook (flow/orfs/*.tcl do), then call
# the procs in the order of a flow:
#
#   ixs::floorplan    die, core and rows with odb (initialize_floorplan refuses the two sites:
#                     IFP-0054): kit rows at the bottom, one Ixshift 1.2 V row, Ixshift 3.3 V rows
#   ixs::tracks       one set of routing tracks from the tech LEF's own pitches and offsets
#   ixs::dont_touch   the 3.3 V nets and the Ixshift instances, so resizer/CTS leave them alone
#   ixs::place_shifters, ixs::place_taps     double-height up-shifters and tap cells (FIRM)
#   ixs::pdn          the kit's grid (ORFS platform pdn.tcl numbers) plus VDDH, then `pdngen`
#   ixs::regions      an odb region + group per Ixshift row kind (after pdngen)
#   ixs::fillers      Ixshift fillers per row kind (before the kit's filler_placement)
#   ixs::check_domains, ixs::check_power   the checks the demo reads from the log ("IXS: ...")
#
# Row stack (bottom to top), chosen so that no 3.3 V NWell faces the kit's 1.2 V NWell across a
# shared rail (NW.b1 1.80 um):
#   kit rows 0..N-1 (CoreSite 3.78 um, R0/MX alternating, N odd so the top one is R0: VDD on top)
#   IXS_LV_0  (IxshiftSite 5.04 um, MX: its VDD edge flush on the kit's top VDD rail, VSS on top)
#   IXS_HV_0  (R0: VSS edge on IXS_LV_0's VSS; the up-shifters stand across IXS_LV_0/IXS_HV_0)
#   IXS_HV_1.. (MX, R0, ...)
# The 3.3 V rows meet the kit rows nowhere; the 1.2 V Ixshift row meets them on VDD (same net).

namespace eval ixs {
  # the up-shifters' row pair and the tap column pitch beside them (LU.a/LU.b: a tie within
  # 20 um of every device; a column every <= 26 um leaves every device within 13 um)
  variable tap_pitch_max 26.0
  variable lv_tap ixs_lv_tap
  variable hv_tap ixs_hv_tap
  variable lv_fill {ixs_lv_decap_8 ixs_lv_decap_4 ixs_lv_fill_8 ixs_lv_fill_4 ixs_lv_fill_2 ixs_lv_fill_1}
  variable hv_fill {ixs_hv_decap_8 ixs_hv_decap_4 ixs_hv_fill_8 ixs_hv_fill_4 ixs_hv_fill_2 ixs_hv_fill_1}
  # VDDH Metal2 track of the Ixshift template, from an R0 row's VSS edge (lef/ixshift.lef, every
  # 3.3 V cell's VDDH pin: RECT x 4.200 x 4.620)
  variable vddh_y0 4.20
  variable vddh_y1 4.62
}

proc ixs::block {} { return [ord::get_db_block] }
proc ixs::dbu {} { return [[ixs::block] getDbUnitsPerMicron] }
proc ixs::um {x} { return [expr {round($x * [ixs::dbu])}] }
proc ixs::to_um {x} { return [expr {$x / double([ixs::dbu])}] }

# ------------------------------------------------------------------ rows
# Rows are found again by name in every later step (each ORFS stage is a new process):
# IXS_LV_<i>, IXS_HV_<i> are ours, every other row is the kit's.
proc ixs::rows {kind} {
  set out {}
  foreach r [[ixs::block] getRows] {
    set n [$r getName]
    switch $kind {
      lv  { if {[string match IXS_LV_* $n]} { lappend out $r } }
      hv  { if {[string match IXS_HV_* $n]} { lappend out $r } }
      ixs { if {[string match IXS_* $n]} { lappend out $r } }
      kit { if {![string match IXS_* $n]} { lappend out $r } }
      all { lappend out $r }
    }
  }
  return [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} $out]
}

# the y range (dbu) covered by rows of a kind
proc ixs::rows_span {kind} {
  set rows [ixs::rows $kind]
  if {![llength $rows]} { error "IXS: no rows of kind $kind" }
  set b0 [[lindex $rows 0] getBBox]
  set b1 [[lindex $rows end] getBBox]
  return [list [$b0 xMin] [$b0 yMin] [$b1 xMax] [$b1 yMax]]
}

# Keep only the rows of the given kinds (place_tapcells and filler_placement know no regions);
# ixs::rows_restore puts every row back as it was.
proc ixs::rows_save {} {
  variable row_specs {}
  foreach r [[ixs::block] getRows] {
    lappend row_specs [list [$r getName] [[$r getSite] getName] {*}[$r getOrigin] [$r getOrient] \
      [$r getDirection] [$r getSiteCount] [$r getSpacing]]
  }
}
proc ixs::rows_only {kinds} {
  variable row_specs
  ixs::rows_save
  set keep {}
  foreach k $kinds { foreach r [ixs::rows $k] { lappend keep [$r getName] } }
  foreach r [[ixs::block] getRows] {
    if {[lsearch -exact $keep [$r getName]] < 0} { odb::dbRow_destroy $r }
  }
  return $row_specs
}
proc ixs::rows_restore {specs} {
  foreach r [[ixs::block] getRows] { odb::dbRow_destroy $r }
  set tech [[ord::get_db] getTech]
  foreach s $specs {
    lassign $s name site x y orient dir n sp
    set st [ixs::find_site $site]
    odb::dbRow_create [ixs::block] $name $st $x $y $orient $dir $n $sp
  }
}
proc ixs::find_site {name} {
  foreach lib [[ord::get_db] getLibs] {
    set s [$lib findSite $name]
    if {$s ne "NULL"} { return $s }
  }
  error "IXS: site $name not found (read the kit's and Ixshift's LEF first)"
}

# Die, core and rows.  -core {x0 y0 width}: x0 on the Metal2 pitch (0.48), y0 on the Metal1
# pitch (0.42), width a whole number of 0.48 sites.  -kit_rows N (odd), -hv_rows H (>= 1).
# -margin: die edge to core on every side (the ring needs 4.5 + 3 x 5.0 + 2 x 2.0 = 23.5 um).
proc ixs::floorplan {args} {
  array set o {-kit_rows 15 -hv_rows 3 -margin 25.2}
  array set o $args
  lassign $o(-core) x0 y0 w
  set nk $o(-kit_rows)
  set nh $o(-hv_rows)
  if {$nk % 2 != 1} { error "IXS: -kit_rows must be odd (the top kit row R0 puts VDD on the Ixshift 1.2 V row)" }
  if {$nh < 1} { error "IXS: -hv_rows must be >= 1" }
  set block [ixs::block]
  set kit_site [ixs::find_site CoreSite]
  set ixs_site [ixs::find_site IxshiftSite]
  set sw [$ixs_site getWidth]
  if {[$kit_site getWidth] != $sw} { error "IXS: CoreSite and IxshiftSite widths differ" }
  set nsites [expr {int(round([ixs::um $w] / double($sw)))}]
  foreach r [$block getRows] { odb::dbRow_destroy $r }
  set y [ixs::um $y0]
  set x [ixs::um $x0]
  for {set i 0} {$i < $nk} {incr i} {
    odb::dbRow_create $block ROW_$i $kit_site $x $y [expr {$i % 2 ? "MX" : "R0"}] HORIZONTAL $nsites $sw
    incr y [$kit_site getHeight]
  }
  odb::dbRow_create $block IXS_LV_0 $ixs_site $x $y MX HORIZONTAL $nsites $sw
  incr y [$ixs_site getHeight]
  for {set i 0} {$i < $nh} {incr i} {
    odb::dbRow_create $block IXS_HV_$i $ixs_site $x $y [expr {$i % 2 ? "MX" : "R0"}] HORIZONTAL $nsites $sw
    incr y [$ixs_site getHeight]
  }
  set m [ixs::um $o(-margin)]
  set xe [expr {$x + $nsites * $sw}]
  $block setDieArea [odb::new_Rect 0 0 [expr {$xe + $m}] [expr {$y + $m}]]
  $block setCoreArea [odb::new_Rect $x [ixs::um $y0] $xe $y]
  puts [format "IXS: floorplan core %.2f x %.2f um, die %.2f x %.2f um, %d kit rows, 1 + %d Ixshift rows" \
    [ixs::to_um [expr {$xe - $x}]] [ixs::to_um [expr {$y - [ixs::um $y0]}]] \
    [ixs::to_um [expr {$xe + $m}]] [ixs::to_um [expr {$y + $m}]] $nk $nh]
}

# A floorplan DEF for ORFS's FLOORPLAN_DEF (read_def -floorplan_initialize), made without a
# netlist: the LEFs are read by the caller.  No tracks: ORFS adds them (MAKE_TRACKS), and tracks
# from both gave every IO slot twice (PPL-0106 "At least 2 pins in position", PPL-0107).
proc ixs::write_floorplan_def {path top args} {
  set db [ord::get_db]
  set chip [odb::dbChip_create $db [$db getTech]]
  set block [odb::dbBlock_create $chip $top]
  # DEF units = the tech LEF's database units (1000): at the default 100 the DEF that ORFS
  # writes from this block later rounds pdngen's generated vias (0.005 um enclosures become 0:
  # kit DRC M2.c/V2.c... on every via stack)
  $block setDefUnits [[$db getTech] getDbUnitsPerMicron]
  ixs::floorplan {*}$args
  write_def $path
}

# ------------------------------------------------------------------ tracks
# One set of tracks for both libraries, from the tech LEF: horizontal layers on the Metal1 pitch
# and offset (y = 0.42 k), vertical layers on the Metal2 pitch and offset (x = 0.48 k), the
# kit's pin grid.  (ORFS's platform make_tracks.tcl swaps the two pitches.)
proc ixs::tracks {} {
  set tech [[ord::get_db] getTech]
  set m1 [$tech findLayer Metal1]
  set m2 [$tech findLayer Metal2]
  set py [ixs::to_um [$m1 getPitch]]
  set oy [ixs::to_um [$m1 getOffset]]
  set px [ixs::to_um [$m2 getPitch]]
  set ox [ixs::to_um [$m2 getOffset]]
  foreach l {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $l -x_pitch $px -x_offset $ox -y_pitch $py -y_offset $oy
  }
  foreach l {TopMetal1 TopMetal2} { make_tracks $l }
}

# ------------------------------------------------------------------ instances
proc ixs::is_ixs {inst} { return [string match ixs_* [[$inst getMaster] getName]] }
proc ixs::domain {inst} {
  set m [[$inst getMaster] getName]
  # double height across the boundary row pair: up-shifters and enable-gated up-shifters
  if {[string match ixs_lsup_* $m] || [string match ixs_lseg_* $m]} { return SHIFT }
  # the down-shifter stands in a 3.3 V row (its A is a 3.3 V net)
  if {[string match ixs_lsdn_* $m]} { return HV }
  if {[string match ixs_lv_* $m]}   { return LV }
  if {[string match ixs_* $m]}      { return HV }
  return KIT
}

# Keep the resizer, CTS and buffer removal away from every net that touches a 3.3 V pin (a kit
# buffer there would be a 1.2 V cell on a 3.3 V net).  The Ixshift cells themselves are dont_use
# (DONT_USE_CELLS), so nothing is resized into them; they are not made dont_touch, because
# global_connect skips dont_touch instances (ODB-0383) and their supplies would stay open.
proc ixs::dont_touch {} {
  set n 0
  foreach inst [[ixs::block] getInsts] {
    if {![ixs::is_ixs $inst]} { continue }
    set d [ixs::domain $inst]
    foreach it [$inst getITerms] {
      set net [$it getNet]
      if {$net eq "NULL" || [$net isSpecial]} { continue }
      set pin [[$it getMTerm] getName]
      # a shifter's input is a 1.2 V net: leave it to the resizer
      if {$d eq "SHIFT" && $pin eq "A"} { continue }
      # a down-shifter's output is a 1.2 V net: leave it to the resizer too
      if {[string match ixs_lsdn_* [[$inst getMaster] getName]] && $pin eq "X"} { continue }
      if {$d eq "LV"} { continue }
      set_dont_touch [get_nets [$net getName]]
      incr n
    }
  }
  puts "IXS: dont_touch on the Ixshift instances and $n 3.3 V net connections"
}

proc ixs::place_fixed {inst x y orient} {
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
}

# Up-shifters (ixs_lsup_*, ixs_lseg_*) unflipped across IXS_LV_0 / IXS_HV_0, left to right from the core's
# left edge, between tap columns (ixs_lv_tap MX in IXS_LV_0, ixs_hv_tap R0 in IXS_HV_0) at most
# tap_pitch_max apart; tap columns continue to the right end of both rows.
proc ixs::place_shifters {} {
  variable tap_pitch_max
  variable lv_tap
  variable hv_tap
  set block [ixs::block]
  set db [ord::get_db]
  set lv [lindex [ixs::rows lv] end]
  set hv [lindex [ixs::rows hv] 0]
  set y [lindex [$lv getOrigin] 1]
  set yh [lindex [$hv getOrigin] 1]
  set x0 [[$lv getBBox] xMin]
  set x1 [[$lv getBBox] xMax]
  set mlt [$db findMaster $lv_tap]
  set mht [$db findMaster $hv_tap]
  set tw [expr {max([$mlt getWidth], [$mht getWidth])}]
  # whole sites: a column pitch of tap_pitch_max itself (26.0 um, 54.17 sites) put the columns
  # after the shifters off the site grid (DPL-0006 "Site aligned check failed")
  set sw [[$lv getSite] getWidth]
  set pmax [expr {int([ixs::um $tap_pitch_max] / $sw) * $sw}]
  set shifters {}
  foreach inst [$block getInsts] {
    if {[ixs::domain $inst] eq "SHIFT"} { lappend shifters $inst }
  }
  set shifters [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $shifters]
  set cols {}
  set x $x0
  set last_tap $x0
  lappend cols $x
  set x [expr {$x + $tw}]
  foreach s $shifters {
    set w [[$s getMaster] getWidth]
    if {$x + $w - $last_tap > $pmax} {
      lappend cols $x
      set last_tap $x
      set x [expr {$x + $tw}]
    }
    ixs::place_fixed $s $x $y R0
    set x [expr {$x + $w}]
  }
  if {$x + $tw > $x1} { error "IXS: the shifters do not fit in one row pair ([ixs::to_um [expr {$x - $x0}]] um)" }
  # a column right after the last shifter, then on to the row end
  lappend cols $x
  # later columns a whole number of sites apart (28 um is 58.3 sites: unaligned taps, DPL-0006)
  set site [[$lv getSite] getWidth]
  set step [expr {($pmax / $site) * $site}]
  set x [expr {$x + $step}]
  while {$x + $tw <= $x1} { lappend cols $x; set x [expr {$x + $step}] }
  if {[lindex $cols end] + $tw + [ixs::um 13.0] < $x1} { lappend cols [expr {$x1 - $tw}] }
  set k 0
  foreach c $cols {
    ixs::place_fixed [odb::dbInst_create $block $mlt IXS_BTAP_LV_$k] $c $y MX
    ixs::place_fixed [odb::dbInst_create $block $mht IXS_BTAP_HV_$k] $c $yh R0
    incr k
  }
  puts "IXS: [llength $shifters] shifters across IXS_LV_0/IXS_HV_0, $k tap columns"
}

# Taps in the other Ixshift 3.3 V rows (the shifter row pair is tapped by place_shifters): a
# column at each row end and every tap_pitch_max between, staggered by half a pitch from row to
# row.  (place_tapcells knows no regions, and its column pitch left gaps narrower than a
# flip-flop.)  The kit's cells carry their own wells' ties: the kit has no tap cell (its ORFS
# tapcell.tcl only runs cut_rows).
proc ixs::place_taps {} {
  variable tap_pitch_max
  variable hv_tap
  set block [ixs::block]
  set m [[ord::get_db] findMaster $hv_tap]
  set tw [$m getWidth]
  set site [[lindex [ixs::rows hv] 0] getSite]
  set sw [$site getWidth]
  set pitch [expr {int([ixs::um $tap_pitch_max] / $sw) * $sw}]
  set k 0
  set i 0
  foreach r [lrange [ixs::rows hv] 1 end] {
    set bb [$r getBBox]
    set x0 [$bb xMin]; set x1 [$bb xMax]
    set cols [list $x0]
    set x [expr {$x0 + ($i % 2 ? $pitch / 2 / $sw * $sw : $pitch)}]
    while {$x + $tw < $x1 - $tw} { lappend cols $x; incr x $pitch }
    lappend cols [expr {$x1 - $tw}]
    foreach c $cols {
      ixs::place_fixed [odb::dbInst_create $block $m IXS_TAP_HV_$k] $c [lindex [$r getOrigin] 1] [$r getOrient]
      incr k
    }
    incr i
  }
  puts "IXS: $k taps in the other 3.3 V rows"
}

# ------------------------------------------------------------------ power
# One grid for the whole block with the numbers of ORFS's platforms/ihp-sg13g2/pdn.tcl (Metal1
# followpins 0.44; TopMetal1 and TopMetal2 stripes 2.2 wide, pitch 75.6, offset 13.6; a ring on
# TopMetal1/TopMetal2 5.0 wide, 2.0 apart, 4.5 from the core), and VDDH for the Ixshift rows:
#  - VDDH is a secondary supply of the core domain and the ring's innermost net;
#  - a Metal2 special wire over the VDDH track of every 3.3 V row (the cells' VDDH pins), from
#    the core edge to the VDDH ring; add_pdn_connect Metal2 TopMetal1 joins it to the ring there,
#    outside the cells;
#  - a routing obstruction on TopMetal1 over the Ixshift rows: pdngen keeps its TopMetal1
#    stripes, and so its Metal1 -> TopMetal1 via stacks, off our rows (next to the VDDH wire
#    they are obstructed, elsewhere they would land beside the cells' own Metal2).  Our rows'
#    Metal1 rails join the ring at both ends, as every followpin of the kit's grid does.
proc ixs::pdn {} {
  variable vddh_y0
  variable vddh_y1
  set block [ixs::block]
  set tech [[ord::get_db] getTech]
  foreach {n t} {VDD POWER VSS GROUND VDDH POWER} {
    set net [$block findNet $n]
    if {$net eq "NULL"} { set net [odb::dbNet_create $block $n] }
    $net setSpecial
    $net setSigType $t
  }
  # the kit's global connections (pdn.tcl) and VDDH
  add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
  add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
  add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
  add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
  add_global_connection -net {VSS} -pin_pattern {^VSSE$}
  add_global_connection -net {VDDH} -pin_pattern {^VDDH$} -power
  # a guard ring cell's SUB (ixs_*_gr): tied to VSS in the block; ixs::tie_sub draws the wire
  add_global_connection -net {VSS} -pin_pattern {^SUB$} -ground
  global_connect

  set core [$block getCoreArea]
  set cx0 [$core xMin]; set cx1 [$core xMax]
  # ring geometry (kit numbers): innermost ring's inner edge 4.5 um from the core
  set off [ixs::um 4.5]; set rw [ixs::um 5.0]
  # VDDH wires: from the inside edge of the innermost (VDDH) ring's left side to its right side
  set m2 [$tech findLayer Metal2]
  set sw [odb::dbSWire_create [$block findNet VDDH] ROUTED]
  foreach r [ixs::rows hv] {
    set ry [lindex [$r getOrigin] 1]
    set rh [[$r getSite] getHeight]
    if {[$r getOrient] eq "R0"} {
      set ya [expr {$ry + [ixs::um $vddh_y0]}]; set yb [expr {$ry + [ixs::um $vddh_y1]}]
    } else {
      set ya [expr {$ry + $rh - [ixs::um $vddh_y1]}]; set yb [expr {$ry + $rh - [ixs::um $vddh_y0]}]
    }
    odb::dbSBox_create $sw $m2 [expr {$cx0 - $off - $rw}] $ya [expr {$cx1 + $off + $rw}] $yb STRIPE
  }
  # TopMetal1 obstruction over the Ixshift rows (core width; the ring lies outside it)
  lassign [ixs::rows_span ixs] ox0 oy0 ox1 oy1
  set tm1 [$tech findLayer TopMetal1]
  odb::dbObstruction_create $block $tm1 $ox0 $oy0 $ox1 $oy1

  set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDH}
  define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
  add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
    -core_offsets {4.5} -nets {VDDH VDD VSS}
  add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
    -extend_to_core_ring -nets {VDD VSS}
  add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
    -extend_to_core_ring -nets {VDD VSS}
  add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
    -extend_to_core_ring -nets {VDD VSS}
  add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
  add_pdn_connect -grid {grid} -layers {Metal2 TopMetal1}
  add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
}

# A guard ring cell's SUB pin (Metal1 legs that stop M1.e short of the VSS rail, ixshift/cells/
# ring.py) joined to the VSS rail by a Metal1 piece of the VSS special net in that gap: for every
# SUB pin shape, a bridge as wide as the shape to the nearest VSS pin shape above or below it.
# Run after routing (pre_fillcell): the gap is inside the cell, where no route fits (0.22 um
# between two pin shapes), so nothing the router drew is touched.
proc ixs::tie_sub {} {
  set block [ixs::block]
  set m1 [[[ord::get_db] getTech] findLayer Metal1]
  set vss [$block findNet VSS]
  set sw [odb::dbSWire_create $vss ROUTED]
  set n 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set st [$master findMTerm SUB]
    if {$st eq "NULL"} { continue }
    set it [$inst findITerm SUB]
    if {[$it getNet] eq "NULL" || [[$it getNet] getName] ne "VSS"} {
      error "IXS: [$inst getName]/SUB is not on VSS (global connect)"
    }
    set vboxes {}
    foreach mp [[$master findMTerm VSS] getMPins] {
      foreach g [$mp getGeometry] {
        if {[[$g getTechLayer] getName] eq "Metal1"} { lappend vboxes [list [$g xMin] [$g yMin] [$g xMax] [$g yMax]] }
      }
    }
    set bb [$inst getBBox]
    set ox [$bb xMin]; set oy [$bb yMin]
    set w [$master getWidth]; set h [$master getHeight]
    set o [$inst getOrient]
    foreach mp [$st getMPins] {
      foreach g [$mp getGeometry] {
        set x0 [$g xMin]; set y0 [$g yMin]; set x1 [$g xMax]; set y1 [$g yMax]
        set best {}
        foreach vb $vboxes {
          lassign $vb a0 b0 a1 b1
          if {$a1 < $x1 || $a0 > $x0} { continue }
          if {$b1 <= $y0} { set gap [expr {$y0 - $b1}]; set br [list $x0 $b1 $x1 $y0] } \
          elseif {$b0 >= $y1} { set gap [expr {$b0 - $y1}]; set br [list $x0 $y1 $x1 $b0] } else { continue }
          if {$best eq {} || $gap < [lindex $best 0]} { set best [list $gap $br] }
        }
        if {$best eq {}} { error "IXS: [$inst getName]: no VSS rail beside a SUB shape" }
        lassign [lindex $best 1] bx0 by0 bx1 by1
        # the bridge overlaps both shapes by 0.05 um; master -> block coordinates by orientation
        set by0 [expr {$by0 - 50}]; set by1 [expr {$by1 + 50}]
        if {$o in {MY R180}} { lassign [list [expr {$w - $bx1}] [expr {$w - $bx0}]] bx0 bx1 }
        if {$o in {MX R180}} { lassign [list [expr {$h - $by1}] [expr {$h - $by0}]] by0 by1 }
        odb::dbSBox_create $sw $m1 [expr {$ox + $bx0}] [expr {$oy + $by0}] [expr {$ox + $bx1}] [expr {$oy + $by1}] STRIPE
        incr n
      }
    }
  }
  puts "IXS: $n SUB-to-VSS bridges on Metal1 (guard ring cells)"
}

# check_power_grid per net; prints "IXS: <tag> check_power_grid <net> clean|FAILED".  Beside
# it, every supply pin of every instance must be on its own net (check_power_grid looks at
# shapes, not at unconnected instance pins).
proc ixs::check_power {tag} {
  set ok 1
  set open 0
  foreach inst [[ixs::block] getInsts] {
    foreach it [$inst getITerms] {
      set mt [$it getMTerm]
      if {[$mt getSigType] ni {POWER GROUND}} { continue }
      set net [$it getNet]
      set want [expr {[$mt getName] eq "SUB" ? "VSS" : [$mt getName]}]
      if {$net eq "NULL" || [$net getName] ne $want} {
        puts "IXS: supply pin [$inst getName]/[$mt getName] on [expr {$net eq "NULL" ? "no net" : [$net getName]}]"
        incr open
      }
    }
  }
  puts "IXS: $tag supply pins not on their net: $open"
  if {$open} { set ok 0 }
  foreach n {VDD VSS VDDH} {
    if {[catch {check_power_grid -net $n} msg]} {
      puts "IXS: $tag check_power_grid $n FAILED: $msg"; set ok 0
    } else { puts "IXS: $tag check_power_grid $n clean" }
  }
  return $ok
}

# ------------------------------------------------------------------ placement
# A region + group per Ixshift row kind.  Made after pdngen: pdngen reads odb regions as voltage
# domains and left the rails above the first region unconnected when they existed before it.
proc ixs::regions {} {
  set block [ixs::block]
  # movable cells per kind; a region without movable cells is not made (gpl diverges on an
  # empty region: GPL-0304 "RePlAce diverged at initial iteration")
  set members [dict create LV {} HV {}]
  foreach inst [$block getInsts] {
    if {[$inst isFixed] || [$inst getPlacementStatus] eq "FIRM"} { continue }
    set d [ixs::domain $inst]
    if {[dict exists $members $d]} { dict lappend members $d $inst }
  }
  foreach {kind name} {lv IXS_LV hv IXS_HV} {
    set insts [dict get $members [string toupper $kind]]
    if {![llength $insts]} { puts "IXS: no movable cells for region $name"; continue }
    lassign [ixs::rows_span $kind] x0 y0 x1 y1
    set reg [odb::dbRegion_create $block $name]
    odb::dbBox_create $reg $x0 $y0 $x1 $y1
    set grp [odb::dbGroup_create $reg ${name}_cells]
    foreach inst $insts { $grp addInst $inst }
    puts "IXS: region $name with [llength $insts] cells"
  }
}

# Legalize the Ixshift cells on their own, then fix them (FIRM) and drop their regions, so the
# stock detailed_placement that follows only moves kit cells.  With both row heights present
# detailed_placement itself legalizes the group's cells, but its region check then fails them
# all ("[WARNING DPL-0008] Region placement check failed", "[ERROR DPL-0033] detailed placement
# checks failed": 5.04 um rows off the 3.78 um grid).  Here only the Ixshift rows exist while
# dpl runs, and the kit's cells are held FIRM.
proc ixs::legalize {} {
  set block [ixs::block]
  set held {}
  foreach inst [$block getInsts] {
    if {[ixs::domain $inst] eq "KIT" && [$inst getPlacementStatus] eq "PLACED"} {
      lappend held $inst
      $inst setPlacementStatus FIRM
    }
  }
  set specs [ixs::rows_only {ixs}]
  set err [catch {detailed_placement} msg]
  ixs::rows_restore $specs
  foreach inst $held { $inst setPlacementStatus PLACED }
  if {$err} { error "IXS: legalizing the Ixshift cells: $msg" }
  set n 0
  foreach inst [$block getInsts] {
    if {[ixs::is_ixs $inst] && [$inst getPlacementStatus] eq "PLACED"} {
      $inst setPlacementStatus FIRM
      incr n
    }
  }
  foreach r [$block getRegions] {
    if {[string match IXS_* [$r getName]]} { odb::dbRegion_destroy $r }
  }
  puts "IXS: $n Ixshift cells legalized in their rows and fixed"
}

# Every cell in its own rows: kit cells in kit rows, Ixshift 1.2 V / 3.3 V cells in their rows,
# shifters across IXS_LV_0/IXS_HV_0.  Errors out on a misplaced cell.
proc ixs::check_domains {} {
  set span(kit) [ixs::rows_span kit]
  set span(lv) [ixs::rows_span lv]
  set span(hv) [ixs::rows_span hv]
  set bad 0
  foreach inst [[ixs::block] getInsts] {
    set bb [$inst getBBox]
    set y0 [$bb yMin]; set y1 [$bb yMax]
    switch [ixs::domain $inst] {
      KIT   { set k kit }
      LV    { set k lv }
      HV    { set k hv }
      SHIFT { set k {} }
    }
    if {$k eq ""} {
      set ok [expr {$y0 == [lindex $span(lv) 1] && $y1 == [lindex $span(hv) 1] + ($y1 - $y0) / 2}]
    } else {
      set ok [expr {$y0 >= [lindex $span($k) 1] && $y1 <= [lindex $span($k) 3]}]
    }
    if {!$ok} { puts "IXS: [$inst getName] ([[$inst getMaster] getName]) outside its rows"; incr bad }
  }
  if {$bad} { error "IXS: $bad cells outside their rows" }
  puts "IXS: domain check clean"
}

# Ixshift fillers in the Ixshift rows of each kind, before the kit's filler_placement (which then
# finds only kit rows with gaps).  Placed with odb, widest first, in every gap of every Ixshift
# row: filler_placement knows no regions, and called again after the rows were narrowed to one
# kind it crashed (signal 11 in dpl::Grid::visitDbRows, from dpl::Opendp::fillerPlacement).
proc ixs::fillers {} {
  variable lv_fill
  variable hv_fill
  set block [ixs::block]
  set db [ord::get_db]
  set n 0
  foreach {kind masters} [list lv $lv_fill hv $hv_fill] {
    set ms {}
    foreach m $masters { lappend ms [$db findMaster $m] }
    foreach r [ixs::rows $kind] {
      set bb [$r getBBox]
      set ry0 [$bb yMin]; set ry1 [$bb yMax]
      set used {}
      foreach inst [$block getInsts] {
        set ib [$inst getBBox]
        if {[$ib yMin] < $ry1 && [$ib yMax] > $ry0} { lappend used [list [$ib xMin] [$ib xMax]] }
      }
      set used [lsort -integer -index 0 $used]
      lappend used [list [$bb xMax] [$bb xMax]]
      set x [$bb xMin]
      foreach u $used {
        lassign $u ux0 ux1
        while {$x < $ux0} {
          set placed 0
          foreach m $ms {
            if {$x + [$m getWidth] <= $ux0} {
              set inst [odb::dbInst_create $block $m IXS_FILL_[string toupper $kind]_$n]
              ixs::place_fixed $inst $x $ry0 [$r getOrient]
              $inst setPlacementStatus PLACED
              incr x [$m getWidth]
              incr n
              set placed 1
              break
            }
          }
          if {!$placed} { error "IXS: a gap of [ixs::to_um [expr {$ux0 - $x}]] um in [$r getName] fits no filler" }
        }
        set x [expr {max($x, $ux1)}]
      }
    }
  }
  global_connect
  puts "IXS: $n Ixshift fillers"
}
