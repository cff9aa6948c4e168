# ORFS design config of the mixed demonstration block (issue 10): kit sg13g2_stdcell logic from
# RTL beside Ixshift rows.  Run from anywhere:
#   make -C $FLOW_HOME DESIGN_CONFIG=<repo>/flow/mixed/config.mk [WORK_HOME=<dir>]
# Ixshift's part is all in ORFS variables and hooks (flow/README.md lists them); the cell library
# comes from the repository (lef/, lib/) and its GDS from `make build` (IXS_GDS).
IXS_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
export IXS_HOME
export IXS_GDS  ?= $(IXS_HOME)/build/ixshift.gds
export IXS_BUILD ?= $(IXS_HOME)/build/mixed

export DESIGN_NAME     = ixs_mixed
export DESIGN_NICKNAME = ixs_mixed
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(IXS_HOME)/flow/mixed/mixed_core.v $(IXS_HOME)/flow/mixed/mixed.v
export SDC_FILE      = $(IXS_HOME)/flow/mixed/mixed.sdc

# the Ixshift library beside the kit's
export ADDITIONAL_LEFS      = $(IXS_HOME)/lef/ixshift.lef
# (corner names of ixshift/corners.py: the kit's typ, slow and fast with VDDH at its own corner)
export ADDITIONAL_LIBS      = $(IXS_HOME)/lib/ixshift_tt_025C_1v20_3v30.lib
export ADDITIONAL_TYP_LIBS  = $(IXS_HOME)/lib/ixshift_tt_025C_1v20_3v30.lib
export ADDITIONAL_SLOW_LIBS = $(IXS_HOME)/lib/ixshift_ss_125C_1v08_3v00.lib
export ADDITIONAL_FAST_LIBS = $(IXS_HOME)/lib/ixshift_ff_n40C_1v32_3v60.lib
export ADDITIONAL_GDS       = $(IXS_GDS)
# synthesis, resizer and CTS use only kit cells; the Ixshift cells are instantiated by name
export DONT_USE_CELLS      += ixs_*

# floorplan: initialize_floorplan refuses the two row heights (IFP-0054), so the rows come from
# a DEF that flow/ixshift.tcl writes (flow/orfs/floorplan_def.sh, run here while make reads
# this file)
export IXS_TOP       = $(DESIGN_NAME)
export IXS_CORE      = 25.44 25.2 120.0
export IXS_KIT_ROWS  = 25
export IXS_HV_ROWS   = 3
export IXS_LEF       = $(IXS_HOME)/lef/ixshift.lef
export IXS_FLOORPLAN_DEF = $(IXS_BUILD)/floorplan.def
export TECH_LEF ?= $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
export SC_LEF   ?= $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef
_ixs_fp := $(shell IXS_TOP="$(IXS_TOP)" IXS_CORE="$(IXS_CORE)" IXS_KIT_ROWS=$(IXS_KIT_ROWS) \
  IXS_HV_ROWS=$(IXS_HV_ROWS) IXS_LEF=$(IXS_LEF) IXS_FLOORPLAN_DEF=$(IXS_FLOORPLAN_DEF) \
  TECH_LEF=$(TECH_LEF) SC_LEF=$(SC_LEF) $(IXS_HOME)/flow/orfs/floorplan_def.sh 1>&2 || echo FAILED)
ifneq ($(_ixs_fp),)
  $(error flow/orfs/floorplan_def.sh failed: see $(IXS_FLOORPLAN_DEF).log)
endif
export FLOORPLAN_DEF = $(IXS_FLOORPLAN_DEF)

export MAKE_TRACKS       = $(IXS_HOME)/flow/orfs/tracks.tcl
export PRE_FLOORPLAN_TCL = $(IXS_HOME)/flow/orfs/pre_floorplan.tcl
export IO_CONSTRAINTS    = $(IXS_HOME)/flow/mixed/io.tcl
export TAPCELL_TCL       = $(IXS_HOME)/flow/orfs/tapcell.tcl
export PDN_TCL           = $(IXS_HOME)/flow/orfs/pdn.tcl
export POST_PDN_TCL      = $(IXS_HOME)/flow/orfs/post_pdn.tcl
export PRE_DETAIL_PLACE_TCL = $(IXS_HOME)/flow/orfs/pre_detail_place.tcl
export PRE_FILLCELL_TCL  = $(IXS_HOME)/flow/orfs/pre_fillcell.tcl
export POST_FILLCELL_TCL = $(IXS_HOME)/flow/orfs/post_fillcell.tcl
export POST_FINAL_REPORT_TCL = $(IXS_HOME)/flow/orfs/post_final_report.tcl

# clock tree on the 1.2 V clock only, kit buffers (clk_hv is a dont_touch 3.3 V net)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk_lv

export PLACE_DENSITY = 0.60
# with the resized unit's cells RePlAce diverged in its timing-driven pass, where the resizer's
# changes are kept ("[ERROR GPL-0307] RePlAce divergence detected", also with -max_phi_coef 1.03
# and PLACE_DENSITY 0.65): global placement runs without the timing-driven pass
export GPL_TIMING_DRIVEN = 0
# improve_placement sees only the kit's rows and stops with "[ERROR DPL-0400] Detailed
# improvement internal error: Unable to assign single height cell to segment." (flow/README.md)
export ENABLE_DPO = 0
