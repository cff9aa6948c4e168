# Demonstration block (issue 5)

`make demo` runs `ixshift/flow/demo.py`: `flow/demo.v` (hand-written gate netlist) through OpenROAD
(`flow/demo.tcl`), then the routed DEF merged with `build/ixshift.gds` (KLayout, the kit's
`sg13g2.map`), the kit's DRC (`--no_density`) and LVS against the routed netlist written as
SPICE over the cells' request CDLs, OpenSTA at typ and slow (`flow/demo.sdc`, wire RC from the
tech LEF, estimated from the placement), Icarus on the routed netlist (`flow/tb_demo.v`), and
`reports/demo.md`/`reports/demo.png`.  Build output goes to `build/demo/`.

Floorplan and the choices OpenROAD forced:

- 8 rows of `IxshiftSite`: rows 0-3 are 1.2 V (row 3 flipped), rows 4-7 3.3 V (row 4 unflipped,
  row 7 flipped), so both 3.3 V edges are VSS.  Tracks are the tech LEF's (`make_tracks`: y = 0.42 k
  on Metal1, x = 0.48 k on Metal2), the kit's own pin grid.
- The eleven double-height shifters (eight `ixs_lsup_*`, three enable-gated `ixs_lseg_*`) are
  placed by the script, unflipped across rows 3/4, packed in name order between tap columns
  (`ixs_lv_tap` flipped in row 3, `ixs_hv_tap` in row 4, <= 28 um apart).  The core is as wide as
  they need, computed from the masters' widths (at least 96 um).  The down-shifters `ixs_lsdn_*`
  are 3.3 V-row cells: their input is a 3.3 V net.  The other rows get taps from `place_tapcells` run once per region with only that
  region's rows present (it knows no regions; `tapcell` run twice removed the first run's taps).
- Placement: one odb region + group per domain (gpl and dpl honour groups); the script then
  checks every cell stands in its own domain's rows.  Fillers: `filler_placement` per region,
  again with only that region's rows present.
- Power: a Metal2 special wire over the VDDH track of each 3.3 V row, Metal4 VDDH stripes
  (Metal2-Metal4 connect), and a Metal3/Metal4 core ring of VDD, VSS and VDDH into which the
  Metal1 rails run.  No Metal1->Metal4 vias inside the core: pdngen cannot place them on the
  3.3 V rows' VDD rails (0.22 um from the VDDH wire, PDN-0178), and where it can, it ignores
  cell obstructions (an M2.b error beside a shifter's Metal2).  Regions are created after
  pdngen: with odb regions present pdngen left the rails above the first region unconnected.
- No clock tree: CLK_LV drives one flip-flop, CLK_HV drives eight through one `ixs_hv_buf_2`.

# Ixshift beside the kit's sg13g2_stdcell in one OpenROAD block (issue 10)

For a user whose 1.2 V logic is in the kit's sg13g2_stdcell (3.78 um rows, `CoreSite`) and who
needs Ixshift's up-shifters, clamps and 3.3 V cells (5.04 um rows, `IxshiftSite`) in the same die.

## What you need

- `lef/ixshift.lef`, `lib/ixshift_<corner>.lib` (committed; one per corner of the grid, e.g.
  `ixshift_tt_025C_1v20_3v30.lib`, `ixshift_ss_125C_1v08_3v00.lib`: process, temperature, VDD,
  VDDH; README "Liberty corners") and the library GDS (`make build` writes `build/ixshift.gds`).
  Pair our file with the kit's of the same process, temperature and VDD (the kit's slow is
  1.08 V 125 C, fast 1.32 V -40 C) and the VDDH your 3.3 V supply has.
- `flow/ixshift.tcl`: the Tcl procs (namespace `ixs`), and `flow/orfs/*.tcl`: one ORFS hook per
  step, each sourcing `flow/ixshift.tcl` and calling one or two procs.
- In your netlist or RTL, instantiate the Ixshift cells by name (`ixs_lsup_*` for every 1.2 V ->
  3.3 V signal, `ixs_iso0_*`/`ixs_iso1_*` where the 3.3 V side must hold a value while the 1.2 V
  side sleeps, `ixs_hv_*` for 3.3 V logic).  Example: `flow/mixed/mixed.v`.

## With ORFS: `make -C $FLOW_HOME DESIGN_CONFIG=<your config.mk>`

Copy `flow/mixed/config.mk` and change the design lines.  The Ixshift part is these variables:

| variable | value | why |
|---|---|---|
| `ADDITIONAL_LEFS` | `lef/ixshift.lef` | our site and macros |
| `ADDITIONAL_LIBS`, `ADDITIONAL_TYP_LIBS` / `_SLOW_` / `_FAST_` | `lib/ixshift_*.lib` | the ihp-sg13g2 platform builds `LIB_FILES` from the `ADDITIONAL_<CORNER>_LIBS`; `ADDITIONAL_LIBS` makes the slang front end black-box our cells |
| `ADDITIONAL_GDS` | `build/ixshift.gds` | ORFS's final GDS merge |
| `DONT_USE_CELLS += ixs_*` | | synthesis, resizer and CTS use kit cells only |
| `FLOORPLAN_DEF` | written by `flow/orfs/floorplan_def.sh` (called from config.mk) | stage 2_1 (floorplan): `initialize_floorplan` refuses the netlist for any `-site`, with or without `-additional_sites`: `[ERROR IFP-0054] Site IxshiftSite height 5.04um is not a multiple of site CoreSite height 3.78um`.  The DEF holds die, core and rows made with odb by `ixs::floorplan` (`IXS_CORE` = "x0 y0 width" um, `IXS_KIT_ROWS` odd, `IXS_HV_ROWS`) |
| `MAKE_TRACKS` | `flow/orfs/tracks.tcl` | `ixs::tracks`: one set of tracks from the tech LEF (Metal2/4 x = 0.48 k, Metal1/3/5 y = 0.42 k) for both libraries; the platform's make_tracks.tcl swaps the two pitches |
| `PRE_FLOORPLAN_TCL` | `flow/orfs/pre_floorplan.tcl` | `ixs::dont_touch`: every net on a 3.3 V pin, so no kit buffer lands on it |
| `IO_CONSTRAINTS` | your pin constraints, ending in `place_pins` | with `FLOORPLAN_DEF` set, ORFS skips its IO placement (scripts/io_placement.tcl) and global placement stops with `[ERROR GPL-0326] CLK_HV toplevel port is not placed.`; ORFS documents this file as "also used for manual placement" (`flow/mixed/io.tcl`) |
| `TAPCELL_TCL` | `flow/orfs/tapcell.tcl` | `ixs::place_shifters` (up-shifters unflipped across the 1.2 V / 3.3 V row pair, tap columns <= 26 um apart) and `ixs::place_taps` (3.3 V rows).  The kit has no tap cell: its own tapcell.tcl only runs `cut_rows` |
| `PDN_TCL` | `flow/orfs/pdn.tcl` | `ixs::pdn`, below |
| `POST_PDN_TCL` | `flow/orfs/post_pdn.tcl` | grid check, then `ixs::regions` (an odb region + group for the Ixshift rows with movable cells) |
| `PRE_DETAIL_PLACE_TCL` | `flow/orfs/pre_detail_place.tcl` | `ixs::legalize`, below |
| `ENABLE_DPO = 0` | | stage 3_5: `improve_placement` sees only the kit's rows and stops with `[ERROR DPL-0400] Detailed improvement internal error: Unable to assign single height cell to segment.` |
| `GPL_TIMING_DRIVEN = 0` | | stage 3_3: with the resized unit's cells the timing-driven pass of global placement diverged (`[ERROR GPL-0307] RePlAce divergence detected: Current overflow is low and increasing relative to minimum,and the HPWL has significantly worsened. Consider re-running with a smaller max_phi_cof value.`), also with `GLOBAL_PLACEMENT_ARGS = -max_phi_coef 1.03` and `PLACE_DENSITY 0.65`; timing is still repaired and signed off after CTS and routing |
| `CTS_ARGS` | `-sink_clustering_enable -repair_clock_nets -clk_nets <your 1.2 V clock>` | CTS on the 1.2 V clock only, with kit buffers |
| `PRE_FILLCELL_TCL` | `flow/orfs/pre_fillcell.tcl` | `ixs::fillers`: our fillers in our rows (odb); the kit's `FILL_CELLS` then fill the kit rows. `ixs::tie_sub`: the SUB pin of every guard ring cell (`ixs_*_gr`, on VSS by `ixs::pdn`'s global connection) joined to its VSS rail by a Metal1 piece of the VSS special net in the 0.22 um gap between them (inside the cell, where no route fits) |
| `POST_FILLCELL_TCL`, `POST_FINAL_REPORT_TCL` | `flow/orfs/post_fillcell.tcl`, `post_final_report.tcl` | `ixs::check_domains`; `ixs::check_power final` (check_power_grid on VDD, VSS, VDDH and every supply pin on its net), printed as `IXS: ...` lines in the logs |

Where a stock stage could not do the job, the hook does it and the stock stage runs on:

- Floorplan (2_1): IFP-0054 above; rows from `FLOORPLAN_DEF`.  The DEF is written with the tech
  LEF's 1000 units: at 100 units ORFS's final DEF rounded pdngen's via enclosures (0.005 um) to
  0, and the kit DRC found 6700 M2.c/V2.c/V3.c/... errors on the via stacks.
- IO placement (3_2): skipped by ORFS with `FLOORPLAN_DEF`; pins placed in `IO_CONSTRAINTS`.
- Detailed placement (3_5): with both row heights present, `detailed_placement` legalizes the
  Ixshift group's cells but its own check then rejects them all (`[WARNING DPL-0008] Region
  placement check failed (17).`, `[ERROR DPL-0033] detailed placement checks failed.`).
  `ixs::legalize` (PRE_DETAIL_PLACE) runs `detailed_placement` with only the Ixshift rows
  present and the kit's cells held FIRM, then fixes the Ixshift cells and drops their regions;
  ORFS's `detailed_placement` then places the kit's cells.  `improve_placement` is off (above).
- Fill (5_3): `filler_placement` knows no regions; called a second time after the rows were
  narrowed to one kind it crashed (signal 11 in `dpl::Grid::visitDbRows` from
  `dpl::Opendp::fillerPlacement`).  `ixs::fillers` places our fillers with odb.

## Rows (`ixs::floorplan`)

Bottom to top: the kit's rows (`ROW_<i>`, R0/MX from R0, an odd count so the top one is R0 with
VDD on top), `IXS_LV_0` (MX: its VDD edge flush on the kit's top VDD rail, VSS on top),
`IXS_HV_0` (R0, VSS on `IXS_LV_0`'s VSS; the up-shifters stand across these two rows), then
`IXS_HV_1...`.  No 3.3 V NWell faces the kit's 1.2 V NWell across a shared rail (NW.b1 1.80 um):
the 3.3 V rows do not meet the kit's rows at all, and the 1.2 V Ixshift row meets them on VDD.
Later procs find the rows by name.

## Power (`ixs::pdn`): one grid with the kit's numbers

The ORFS platform's pdn.tcl, unchanged in its numbers (Metal1 followpins 0.44; TopMetal1 and
TopMetal2 stripes 2.2 wide, pitch 75.6, offset 13.6; ring on TopMetal1/TopMetal2, 5.0 wide, 2.0
apart, 4.5 from the core; the same connects), plus VDDH, all by pdngen's own means:

- VDDH is the core domain's secondary supply and the ring's innermost net (`-nets {VDDH VDD VSS}`).
- A Metal2 special wire over the VDDH track of every 3.3 V row (where every 3.3 V cell has its
  VDDH pin), from the core edge into the VDDH ring; `add_pdn_connect {Metal2 TopMetal1}` joins it
  to the ring there, outside the cells.
- A routing obstruction on TopMetal1 over the Ixshift rows: pdngen cuts its TopMetal1 stripes
  there, so it places no Metal1 -> TopMetal1 via stacks on our rows (beside the VDDH wire they
  were obstructed, elsewhere they landed beside the cells' own Metal2).  Our rows' Metal1 rails
  join the ring at both ends, as every followpin of the kit's grid does.  No via is deleted after
  pdngen.

## Without ORFS

Source `flow/ixshift.tcl` in an OpenROAD script and call, after reading the LEFs, Liberty and
netlist: `ixs::floorplan -core {x0 y0 w} -kit_rows N -hv_rows H`, `ixs::tracks`,
`ixs::dont_touch`, `ixs::place_shifters`, `ixs::place_taps`, `ixs::pdn`, `pdngen`,
`ixs::regions`, pin placement, `global_placement`, `ixs::legalize`, `detailed_placement`, CTS,
routing, `ixs::fillers`, `ixs::tie_sub`, `filler_placement <kit fillers>`, `ixs::check_domains`,
`ixs::check_power final`.

## The demonstration: `make mixed-demo`

`ixshift/flow/mixed.py` runs ORFS with `flow/mixed/config.mk` into `build/mixed/orfs`, then
`flow/mixed/final.tcl` (netlists), `flow/mixed/sta.tcl` (OpenSTA with ORFS's SPEF and
`flow/mixed/mixed.sdc`: both clocks 10 ns, CLK_HV half a period after clk_lv, so each crossing is
a timed 5 ns path) at typ and at the sign-off corners: the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty, each with ours of the same corner at VDDH 3.00, 3.30 and 3.60 V, the merged GDS (kit + Ixshift cells, only the block's top pin
labels), the kit's DRC (flat, --no_density) and LVS (the deck's own verdict), Icarus with
`flow/mixed/tb_mixed.v` (the RTL as reference model), the UPF attempt (`flow/mixed/upf.tcl`),
`reports/mixed.md` and `reports/mixed.png`.  tests/test_mixed.py runs the same into a temporary
folder and asserts every figure.

# Your own cells (issue 19)

`ixshift lib` builds the cells you ask for, with every view and its sign-off (README, "A cell on
request"), and the files a flow reads:

```
# mine.yaml
cells:
  - {function: up-shift, drive: 2, hv_units: 10}
  - {function: isolate-to-1, drive: 4, hv_units: 12}
```
```
ixshift lib --requests mine.yaml --corners typ,slow,fast --out mylib     # JOBS=n sets the parallel jobs
```

gives `mylib/cells/<cell>/` per cell (CDL, GDS, LEF, extraction, `<cell>__<corner>.lib`, Verilog,
datasheet, `signoff.md`) and, merged: `mylib/mine.lef` (the site `IxshiftSite` and every macro),
`mylib/mine.gds`, `mylib/mine.v` and `mylib/lib/mine_<corner>.lib` (library `mine_<corner>`).  The
library's name is the requests file's name, or `--name`.  Nothing is installed unless every check of
every cell passed.

Beside ours, in your copy of `flow/mixed/config.mk` (ORFS reads every file of these lists; the site
that both LEFs define is read once, OpenROAD says so in one INFO line, ODB-0394):

```
export ADDITIONAL_LEFS += $(IXSHIFT)/lef/ixshift.lef $(MYLIB)/mine.lef
export ADDITIONAL_LIBS += $(IXSHIFT)/lib/ixshift_tt_025C_1v20_3v30.lib $(MYLIB)/lib/mine_tt_025C_1v20_3v30.lib
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_GDS  += $(IXSHIFT)/build/ixshift.gds $(MYLIB)/mine.gds
```

In place of ours: the same lines without the Ixshift files.  The tap, fill and shifter rows that
`flow/ixshift.tcl` builds take our support cells (`ixs_lv_tap`, `ixs_hv_tap`, the fills) by name, so
a block that uses only your cells still reads `lef/ixshift.lef` for them, or you ask for them too
(`{function: tap, supply: hv}`, `{function: fill, supply: hv, sites: 1}` ...).  Pair the Liberty of
each corner with the kit's of the same process, temperature and VDD as for ours (above).
tests/test_on_request.py builds two such cells and reads the merged LEF and Liberty beside the kit's
and ours in OpenROAD with no warning.
