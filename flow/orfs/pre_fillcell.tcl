# PRE_FILLCELL_TCL: Ixshift fillers in the Ixshift rows of each kind; ORFS's filler_placement of
# the kit's FILL_CELLS follows.
source [file join [file dirname [info script]] common.tcl]
ixs::fillers
# guard ring cells: SUB (on VSS by global connect) joined to the VSS rail
ixs::tie_sub
