# Ixshift

A parameterised Python generator of 1.2 V to 3.3 V level shifters, isolation clamps and the
support cells a place-and-route flow needs, for the IHP SG13G2 130 nm open process, on a row
template of its own (12 Metal1 tracks, 5.04 um rows, site `IxshiftSite` 0.48 um, VDDH on its own
Metal2 track). See [docs/template.md](docs/template.md) for the template and its pictures.

## A cell on request

```
ixshift cell --function isolate-to-0 --drive 2 --hv-units 8 --corners typ,slow --out mycells
```

writes every view of `ixs_iso0_2_hv8` (an isolate-to-0 clamp at drive 2 with 8 thick-oxide units)
into `mycells/cells/ixs_iso0_2_hv8/`, signed off: the request CDL, GDS and LEF; the Magic
extraction; a Liberty file per corner from our own ngspice runs (`<cell>__<corner>.lib`, the
library's procedures: driven input edges, every arc, power, leakage, constraints); Verilog with a
specify block from that Liberty; the half-page datasheet and its picture; and `signoff.md`, one line
per check with the tool's own verdict and its numbers:

- the kit's DRC (`run_drc.py --no_density`) of the cell between taps and beside itself in the four
  mirror pairs, and our NW.b1, fused-well and oxide-stress checks: 0;
- the kit's LVS against the request CDL: the deck's own line `Comparison mode: PASS (netlists match).`,
  every pin net paired by name, and the CDL's `.SUBCKT` ports in the order its other views give;
- at least two on-grid Via1 access points per signal pin on the tech LEF's Metal2 grid;
- the extracted netlist in ngspice against the cell's Verilog model at typ and slow;
- every specify path's rise and fall delay and every `$setup`/`$hold` limit of the cell's Verilog
  against the Liberty it names (cell_rise / cell_fall at the middle table point; the larger of rise
  and fall constraint, 0 when negative), printed to four digits, read apart from the Verilog
  writer, and each path's two output edges run in Icarus ("Checks and their limits");
- one arc re-simulated at an off-grid point against the new Liberty (within 10 %), and OpenSTA reads
  the Liberty without a warning;
- a cell with more units than its drive's default: its Liberty no slower than the library's default
  cell at the default's largest load, every arc and input slew, at each corner ("More units" below);
- every figure of the datasheet against the new Liberty files, the LEF and the ring bench record
  (ixshift/verify/datasheets.py, "Datasheets" below).

A check with nothing to look at says so (`N/A` and why: a tap cell has no devices for the LVS, whose
place Magic's wells-tied check takes; a tie cell has no inputs to drive against its Verilog).
A failed check exits 1 naming the check and its numbers, and leaves the cell folder as it was (the
work is done in `mycells/ixshift-work/`, emptied at the start of each run and kept for a look; the folder is replaced only when every check
passed). A request the layout cannot meet (a cell wider than fits between the flow's tap columns,
a ring wider than LU.d1 allows, a unit count not offered: "More units") is refused before anything is built, like any bad request: one line
naming the field and the allowed values, exit 2, nothing written. `--corners` takes the grid's
names or `typ`, `slow`, `fast` (default `typ,slow,fast`).  Several cells at once, in parallel, with
the merged LEF, GDS, Verilog and one Liberty per corner that a flow reads:
`ixshift lib --requests mine.yaml --corners typ,slow,fast --out mylib` (flow/README.md, "Your own
cells", shows them used through ORFS's ADDITIONAL_LEFS / ADDITIONAL_LIBS / ADDITIONAL_GDS).
`make bench-cell` times one up-shifter variant at three corners (figures.yaml `bench_cell`).

## Two commands

On a fresh machine of this kind (SG13G2 kit under `$PDK_ROOT`, KLayout's decks run with
`$PYTHON_EXE`, ngspice/Magic/OpenROAD installed as the machine image ships them):

```
make            # installs the Python packages (pip, from pyproject.toml), builds every cell (CDL, GDS,
                # LEF) into build/, extracts them with Magic, characterizes them with ngspice at the 27
                # corners of the grid (below) and writes the Liberty, Verilog and datasheet views
                # (the characterization alone took 54 min on 8 cores)
make test       # every check, in four pytest sessions side by side (tests/parallel.py; logs in
                # build/test/<group>.log): requests, template offsets, LEF access and LEF-vs-layout,
                # XOR vs kit cells, kit DRC and LVS, cells flush against the kit's rows, planted
                # faults, proof benches, Liberty rebuild/OpenSTA/Icarus, SPICE-vs-Verilog agreement,
                # the routed demo block and the mixed kit-logic block through ORFS
```

Measured run times (issue 14's targets: `make` <= 10 min and `make test` <= 10 min on 8 cores,
<= 45 min on 2; `make unmet` lists them): the grid's characterization alone 3244 s on 8 cores
(so `make` about 55 min, missed); `.ci/run` on a clean clone of 258b9d4 pinned to 2 cores
(`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, shared case c-ci-time): `make test`
2206 s (36.8 min, 570 passed), CI total 2213 s (36.9 min), 4379 CPU-s (30.8 min and 3666 CPU-s at
0496d18: the machine's speed varies by 15-30 %); on 8 cores, a clean clone of 893fe30, nothing
else running: `make test` 540 s (9.0 min, 568 passed), 3911 CPU-s.

At 76dc023 the same run was past 60 min (shared case c-ci-time). Most of it was the kit's DRC: each run was
split into the deck's ~38 `--mp` parts, each starting KLayout and deriving the layers again (98
CPU-s for one cell's harness, 11.5 in one process), and the library's abutment array had 14.6 mm
rows, on which the flat deck slows more than in proportion, and placed each edge pairing several
times. `make test` on 8 cores took 5908 CPU-s at dd0c171 and 3867 at 0496d18. Every group's log ends
with each test file's wall and CPU time and the ten tests of most CPU time, and `make test`'s last
line gives the four sessions' CPU time and the least time 2 cores need for it: CPU time, not the
wall time of an 8-core run, is what a 2-core machine pays.

`.ci/run` runs `make setup` and `make test`, records the time `make test` took in
`build/ci_times.json`, and prints the list of figures not yet met (below), pass or fail.

Other targets: `make drc`, `make lvs` (the kit's decks on the library, with a per-cell report),
`make proof` (ngspice proof benches of shifters and clamps -> reports/proof.md), `make bench`
(our up-shifter beside the kit's sg13g2_LevelUp; the down-shifter beside sg13g2_LevelDown and
sg13g2_buf_1; the enable-gated up-shifter beside LevelUp -> reports/bench.md), `make lseg` (the
enable-gated up-shifter against ixs_lsup + ixs_iso0, area and slow-corner delay -> reports/lseg.md), `make compare` (every
logic cell beside the kit's nearest inverter/buffer -> reports/compare.md), `make demo` (the
demonstration block through OpenROAD -> reports/demo.md, flow/README.md), `make mixed-demo` (kit
sg13g2_stdcell logic from RTL beside Ixshift rows through ORFS unchanged, with flow/ixshift.tcl and
the hooks in flow/orfs/ -> reports/mixed.md; flow/README.md says how to use it in your own ORFS
design), `make lowvdd` (the
up-shifters at low VDD, slow corner -> reports/lowvdd.md), `make ringbench` (the guard ring
cells: substrate bounce with and without the ring on the kit's models -> reports/ring.md), `make buf1bench` (ixs_lsup_1 and
sg13g2_LevelUp behind a kit buf_1 -> reports/buf1bench.md), `make sweep` (the up-shifter and both
clamps, the first 7 unit counts per side the request check offers: area, LEF and routed pin access,
delay at 4 fF and FO4, kit DRC/LVS -> reports/sweep.md, reports/sweep.png), `make units` (every
unit count of every family and drive against the drive's default at its largest load ->
ixshift/cells/units.yaml, reports/units.md), `make report` (sizes
beside the kit's cells with DRC/LVS per cell -> reports/library.md), `make views` (extraction,
characterization, lib/*.lib, verilog/ixshift.v), `make datasheets` (the sheets, quoting lib/*.lib),
`make datasheet-check` (every sheet's figures against lib/, the LEF and reports/ring.json), `make clean`.  Cells on request
take every field of a request (below), e.g. a guard ring cell at one corner:

```
ixshift cell --function up-shift --drive 1 --guard-ring --corners typ --out mycells   # ixs_lsup_1_gr: inside a p+ ring on pin SUB
```

A bad request prints one line naming the field and the allowed values, exits 2 and writes nothing.
So does every other input the command reads: the requests file (one it cannot read, not a regular
file, not UTF-8 YAML, too deeply nested, not a mapping whose only key `cells` lists at least one
request, a key given twice in one mapping, a cell asked for twice; the line names the file and the
line), the `--out` folder (a file on its way, a folder that cannot be made or written in, a file
where ixshift puts a folder or a folder where it puts a file), `-j` and `JOBS` (a whole number, 1 or
more) and the command line itself (argparse's own message, on one line). Drive, unit counts and
sites are whole numbers (YAML's `1.0` and `true` are refused), `guard_ring` is `true` or `false`,
and a corner is named once. A unit count 200 or more past its side's minimum
(`request.MAX_UNITS_TRIED`) is refused before any layout is drawn. `tests/test_bad_input.py` tries
each of these kinds (shared case c-bad-input among them).

## What a request names

`function` (`up-shift`, `down-shift`, `enable-gated-up-shift`, `isolate-to-0`, `isolate-to-1`,
and the support kinds `inv`, `buf`, `tiehi`, `tielo`, `tap`, `fill`, `decap`, `dff` (drive 1)),
`supply` (`lv` 1.2 V, `hv` 3.3 V, `mixed` for the double-height shifters; the down-shifter is
`hv`: it stands in a 3.3 V row and takes VDD from that row's rail),
`drive` (1, 2, 4), `lv_units`/`hv_units` (unit count per side; the default per drive is what the
library ships, more units are dealt over every stage: "More units" below), `guard_ring` (`true`: the cell inside a p+
substrate ring on its own pin SUB, named `<cell>_gr`; shifters and clamps only, up to 12.96 um
wide, see [docs/request.md](docs/request.md)),
`corners` (names of the corner grid, below, or their short names `typ`, `slow`, `fast`; `ixshift
cell` and `ixshift lib` characterize at `--corners`, default `typ,slow,fast`), `sites` (width of
fill and decap). The library's own cell list is [library.yaml](library.yaml). A unit count is
accepted from the family's minimum for the drive up to the largest whose cell is at most 24 um
wide (`template.MAX_CELL_W`: it must fit between the flow's tap columns, 26 um apart, LU.a), or
12.96 um with a guard ring (its bar's LU.d1), where its cell drives the default's largest load at
least as fast as the default (below); `ixshift.request.accepted_units` gives the counts and
`ixshift.request.width_limit` the limit, the same ones the request check applies.

**More units.** A side's units past the drive's default are dealt over that side's stages in
proportion to the default's (`ixshift.cells.common.deal`): the up-shifters' input branches, NB
pull-downs, mirror MP2 and output (and SLEEP) fingers; the down-shifter's two inverters and X's
pull-ups and pull-downs; the clamps' NAND2 / NOR2 copies and output inverter; both stages of a
buffer; an inverter's fingers. The Liberty load axis, and with it `max_capacitance`, grows with
the output stage (`ixshift.cells.strength`: its fingers over the drive-1 default's). A count is
offered only where the cell drives the default's largest load (its `max_capacitance`) at least as
fast as the default, on every arc, both edges, every input slew of the table: `make units`
simulated every count of every family and drive that way (Magic-extracted, typ, slow and fast;
reports/units.md) and the request check offers the ones it verified (ixshift/cells/units.yaml,
each with its CDL's digest, which tests/test_units_drive.py holds against the generator). The
others are refused before anything is drawn, with the counts offered: 1.2 V units past the
up-shifters' default (their A inverter stays one pair, A's load, so a wider AB inverter only
loads AN: one to four more slowed both edges at every drive); 3.3 V counts of the up-shifters
that add no input branch to the mirror (X's fall is set by the branch current); clamp counts past
twice the gate stage's copies (the layouts draw one or two, so isolate-to-0 ends at 9 units and
isolate-to-1 at 8 at every drive); and the counts `make units` found slower somewhere
(its run at 3235c89, 2471 s on 8 jobs, offers: up-shifter 4, 9..23 / 6, 13..23 / 14, 21..23 at
drives 1 / 2 / 4; enable-gated 5, 12..24 / 9, 16..24 / 18; down-shifter 5, 7, 9..23 / 9, 11..23 /
16, 18, 21, 23; isolate-to-0 4, 5 / 7, 8 / 9; isolate-to-1 3, 5..8 / 6 / 8; every buffer count
but 3.3 V drive 2's 4 and drive 4's 7 and 8.  28 of the 236 counts it tried were slower
somewhere: 27 at the table's largest input slew, 1.25 ns on a 3.3 V input or 0.75 ns on a 1.2 V
one, and one at 0.03 ns, by at most 7.3 %, but isolate-to-0 drive 1 at 6 units by 25 %: SLEEP ->
X, its two NAND copies on its one SLEEP inverter). The inverters are not run there: one stage, more fingers only drive the same load
harder. The sign-off of a cell on request compares the same at each corner asked for (its Liberty
against the library's committed one of the default); a ring cell is compared with the plain
default. Corners other than typ, slow and fast are checked by that sign-off only.

## The cells

| cell | what | size (um) |
|---|---|---|
| `ixs_lsup_{1,2,4}` | 1.2 V -> 3.3 V up-shifter, double height across a 1.2 V / 3.3 V row boundary | 5.28 / 7.20 / 14.40 x 10.08 |
| `ixs_lsdn_{1,2,4}` | 3.3 V -> 1.2 V down-shifter, thick oxide only, single height in a 3.3 V row; X = 0 with VDDH off | 6.72 / 10.08 / 16.80 x 5.04 |
| `ixs_lseg_{1,2,4}` | enable-gated 1.2 V -> 3.3 V up-shifter, X = A & !SLEEP (SLEEP on VDDH, active high), holds X = 0 with VDD off; double height | 6.24 / 10.08 / 18.24 x 10.08 |
| `ixs_iso0_{1,2,4}` | isolate-to-0 clamp, X = A & !SLEEP, on VDDH (SLEEP active high) | 5.28 / 7.68 / 9.60 x 5.04 |
| `ixs_iso1_{1,2,4}` | isolate-to-1 clamp, X = A \| SLEEP, on VDDH | 3.84 / 7.20 / 9.12 x 5.04 |
| `ixs_{lsup,lsdn,lseg,iso0,iso1}_1_gr` | the drive-1 shifters and clamps inside a p+ guard ring on pin SUB (tie SUB to VSS in the block); 2.88 um wider | 8.16 / 9.60 / 9.12 / 8.16 / 6.72 wide |
| `ixs_{lv,hv}_inv_{1,2,4}`, `_buf_{1,2,4}` | inverters, buffers (1.2 V on VDD, 3.3 V on VDDH) | inv_1 1.92, buf_1 2.88 wide |
| `ixs_{lv,hv}_dff_1` | positive-edge static master-slave D flip-flop, clocked by CLK and one inverted clock | 10.08 x 5.04 |
| `ixs_{lv,hv}_tiehi`, `_tielo`, `_tap`, `_fill_{1,2,4,8}`, `_decap_{4,8}` | support cells | tap 0.96 (1.2 V) / 1.92 (3.3 V) |

Every cell is tiled from the four-transistor unit (sg13_lv pair 0.7/1.0 um at L 0.13, sg13_hv
pair 0.7/1.0 um at L 0.45); the widths come from the second sizing study in
bench/sizing/RESULTS2.md, which searched them together with each family's topology (the first
study, bench/sizing/RESULTS.md, sized the former latch shifter alone). The thick pMOS is as wide
as the 3.3 V band holds, so the 3.3 V cells' edges are within 2x of each other. The up-shifter is
a current mirror whose input branch its own output cuts: no edge waits for a 1.2 V-gated nMOS to
overpower a conducting pMOS, so it switches down to 0.70 V at the slow corner, and only a small
inverter loads A. Its price is delay: about 0.7x the kit's sg13g2_LevelUp behind a buf_1, where
the target is 0.5x (see `make unmet`).

## Layout of the repository

The package follows the data: request -> circuit (CDL) -> layout -> views -> checks.

| path | what |
|---|---|
| `ixshift/request.py` | request fields, validation (unit counts asked of the cell family), YAML loading |
| `ixshift/template.py` | every offset of the row template, each with the rule that sets it |
| `ixshift/corners.py` | the corner grid and its names, used by every Liberty file, bench, report and datasheet |
| `ixshift/circuit.py` | devices and the CDL writer |
| `ixshift/cells/` | one module per cell family, its netlist and layout side by side: `inv`, `buf`, `tie`, `tapfill`, `decap`, `dff`, `clamp` (isolation), `upshift`, `downshift`; `ring.py` the guard ring option (its ptap1 and its layout, applied to a family's cell); `common.py` holds the Design record, the single-band builder and `deal` (units past a default over the stages); `__init__.py` is the registry (function -> family) and the unit counts offered (`unusable`, from `units.yaml`, which `make units` writes) |
| `ixshift/layout/` | `canvas.py` (shapes by layer and net), `unit.py` (the fixed four-transistor unit and the band drawing that tiles it), `render.py` (PNG) |
| `ixshift/build.py` | the library build: CDL, GDS, LEF per cell, written atomically |
| `ixshift/views/` | LEF (`lef.py`), Liberty (`liberty.py`), Verilog (`verilog.py`), datasheet (`datasheet.py`) |
| `ixshift/sim/` | Magic extraction (`extract.py`), ngspice runs (`spice.py`), what a cell is to the characterizer (`cellinfo.py`), the characterization driver (`characterize.py`) and its measurement procedures per arc kind in `procedures/` (`combinational`, `sequential`, `constraint`, `leakage`; `predriver` the input edges of a real driver; `pincap` the second measurement of pin capacitance, resistor-driven slow ramps) |
| `ixshift/verify/` | the kit's DRC/LVS runners, our NW.b1 check and the XOR against kit cells in every orientation and at any offset (`kit.py`), test arrays (`arrays.py`: harnesses, the abutment array, one cell beside itself), library DRC/LVS (`library.py`), ngspice against Verilog and the off-grid arc (`agreement.py`), OpenSTA's reading of a Liberty (`sta.py`), oxide stress (`oxide.py`), every Liberty corner against a re-simulation of every cell at one table point (`grid.py`), a second simulation of the Liberty entries apart from the characterization (`second.py`), every datasheet figure against the files it quotes (`datasheets.py`), every figure the docs quote from a report or Liberty file (`quoted.py`, listed in quoted.yaml), a cell with more units against its default (`units.py`), the Verilog specify blocks against their Liberty (`specify.py`) |
| `ixshift/flow/` | the OpenROAD demonstration block (`demo.py`) and the mixed block through ORFS (`mixed.py`); their Tcl, SDC and netlists are in `flow/` |
| `flow/ixshift.tcl`, `flow/orfs/` | Tcl procs that put Ixshift rows beside the kit's rows in OpenROAD, and the ORFS hooks that call them (flow/README.md) |
| `ixshift/reports/` | proof benches, the LevelUp bench, the comparison with kit cells, the guard ring bench, the library summary, the unit-count sweep (`sweep.py`, its block in `flow/sweep.tcl`), the unit counts verified against their default (`units.py`) |
| `ixshift/deliver.py` | a cell on request (`ixshift cell`, `ixshift lib`): every view and the sign-off, installed only when every check passed |
| `ixshift/cli.py`, `ixshift/cmdline.py` | the `ixshift` command; the options the module command lines share |
| `cells/<name>/` | the committed views of each cell: CDL, LEF, datasheet (.md + layout .png, "Datasheets" below); GDS is built into `build/` |
| `lef/ixshift.lef` | the library LEF (SITE + all macros), equal to what the build writes |
| `lib/ixshift_<corner>.lib` | Liberty per corner of the grid (27 files) from our ngspice runs on the Magic-extracted netlists; what CI compares with a source in each is under "Liberty corners" |
| `verilog/ixshift.v` | Verilog models with specify blocks (delays and limits from the typical Liberty, checked by `make verilog-check`) |
| `bench/` | SPICE bench templates (sizing study, proof, characterization, comparison) |
| `reports/` | generated short reports (proof, bench, compare, library, demo) |

## Datasheets

`cells/<name>/<name>.md` (and a cell on request's `<name>.md`) is written by
ixshift/views/datasheet.py from the request, the layout and the Liberty files it names: it reads
lib/ixshift_<corner>.lib back (`records()`), so every figure of characterization is the file's own
table at the stated point (50 ps input slew, 5 fF load; setup/hold at 50 ps on both pins), the
shifters' supply sweep from the 18 tt and ss files.

ixshift/verify/datasheets.py checks every figure of a sheet against those files, reading the
Markdown and the Liberty itself (not through the writer): delays, internal energy (every
related_pg_pin's rise_power + fall_power), setup/hold, the sweep (each entry from the file whose
header has that process, both supplies and the stated temperature), pin capacitances (the named
corner's rise_capacitance), directions and supplies, the leakage line's corner (model section,
voltage_map, nom_temperature) and its least and greatest state with their count, every truth
table row against the Liberty `function`, the size against the LEF's SIZE and SITE, and a ring
cell's bench figures against reports/ring.json. Tables are oriented by their template's variables
and read in the file's units. A figure passes when it is its reference rounded to the sheet's
precision for that kind (1 ps, 0.01 fJ, 0.01 fF, 0.01 um, three significant digits of leakage):
within half a unit of its last digit. A row or section the files call for and the sheet lacks, a
row twice, a line or table of no known kind, a missing Liberty file or LEF, ring bench figures
without their record: each is a miss. tests/test_datasheet.py runs it on the 52 committed sheets
(1580 figures, 0 misses: `make datasheet-check` at c78ccb1) and asserts that each sheet is what
the writer makes of the committed files today, to the byte (this also covers the words:
description, unit use, guard ring lines, which the check does not read). Shared case c-datasheet
(ixs_lsup_1's typ A -> X rise written 1110 ps for 555) is one miss. Each kind of figure 0.45 of
its unit off its reference passes and 0.55 off fails, on each side. Not compared: the layout
picture (`<name>.png`: only that it exists), and the ring bench figures against the bench itself
(reports/ring.json is its output). A cell on request's sign-off runs the same check on its own
sheet, Liberty files and LEF.

## Liberty corners

One file per corner of a grid (ixshift/corners.py), named as the SkyWater libraries name theirs:
process, temperature, VDD, VDDH, e.g. `lib/ixshift_ss_125C_1v08_3v60.lib`. The grid is every
VDD in {1.08, 1.20, 1.32} V with every VDDH in {3.00, 3.30, 3.60} V at each of `ss_125C`
(mos_ss), `tt_025C` (mos_tt) and `ff_n40C` (mos_ff): 27 files, because the two domains' supplies
move independently in a die (the slow corner must hold with VDD low and VDDH high, the fast one
with VDD high and VDDH low). The kit's sg13g2_stdcell Liberty has the same three process and
temperature corners (slow 1.08 V 125 C, typ 1.20 V 25 C, fast 1.32 V -40 C): pair our file of
the same process, temperature and VDD with it. `typ`, `slow` and `fast` are short names of
`tt_025C_1v20_3v30`, `ss_125C_1v08_3v00` and `ff_n40C_1v32_3v60`, and every bench and report
uses the grid's temperature (25 C at typ, also in reports/proof.md and reports/bench.md).

- Each file states `voltage_map` for VDD, VDDH and VSS, `nom_voltage` (VDD), `nom_temperature`
  and `operating_conditions` of its name; a shifter's `input_voltage_range` /
  `output_voltage_range` claim the grid's range of that supply, no more (tests/test_liberty.py).
- A cell runs once per corner of the supplies it connects: a 1.2 V inverter is the same at every
  VDDH, so it is simulated at VDDH 3.30 V and that result goes into the three files that differ
  only in VDDH (each record's `simulated_at`). The shifters run at all 27.
- **Input edges from a real driver.** Every input edge of the characterization (combinational
  arcs, CLK and D of the flip-flops) is the output edge of a driver stage, not an ideal ramp:
  the kit's sg13g2_buf_1 for a 1.2 V pin, our ixs_hv_buf_1 for a 3.3 V pin (the kit has no 3.3 V
  core buffer), recorded at each corner driving the very pin being characterized (its cell's
  other inputs at the arc's values) and time-scaled so that its 20-80 % time is the
  table's input slew (ixshift/sim/procedures/predriver.py; the pre-driver method of commercial
  characterizers). Its slow tail is what an ideal ramp lacked.
- **Checked as data** (tests/test_libdata.py, every file): delay and transition tables rise with
  load, and with input slew within 5 % per step; pins and directions equal the request CDL's;
  `area` equals the LEF SIZE; every input's capacitance agrees within 10 % with a second,
  independent measurement (a slow ramp through 10 kohm, the charge over the swing,
  procedures/pincap.py); setup/hold searches
  never end at their bound; every arc has `internal_power` per supply, every cell its leakage;
  OpenSTA reads each file without a warning (tests/test_liberty.py).
- **A second simulation** (ixshift/verify/second.py, tests/test_second.py). Every comparison
  above of a Liberty value with a simulation runs the characterization's own procedures, so a
  fault in how they book a value (which edge, window, supply, sign, a mean for a max) would be
  in both. second.py shares with them only the ngspice runner, the models folder and the scan
  of which MOS libraries a netlist needs (spice.oxides): it reads the corner, the supplies, the
  input-edge driver, the pins' functions and the tables' axes from the Liberty file, builds its
  own decks on the extracted netlist and measures every entry type:
  cell_rise / cell_fall / rise_transition / fall_transition and, per supply, rise_power /
  fall_power of an arc at a table point (the input edge is the stated driver's output edge into
  the pin, recorded, thinned and time-scaled to the table's slew; energy from each supply over
  the window of the output edge, less C V^2 of the load on a rising output); timing_sense (from
  the output's `function`); leakage_power per `when` state (a transient held 1 ms, a flip-flop
  clocked into its state) and cell_leakage_power as their mean; rise/fall_capacitance and
  capacitance (the charge the pin's source gives over each edge at the middle slew and smallest
  load, the characterization's conditions; in a flip-flop's CLK -> Q decks, as there, D's edges
  have the tables' second slew); setup/hold (D at the entry + 3 ps must pass, at the
  entry less the search's resolution less 3 ps must fail); max_transition and max_capacitance
  (the largest slew and load of the pin's tables). An entry agrees when within 3 % of the
  larger value (or closer than 1e-3 ns, 1e-4 pJ, 1e-5 nW, 1e-5 pF). A rise and a fall entry
  filed under each other are caught where the two differ by more than that: at the CI plan's
  points every pair differs by 3.3 % or more (the closest: ixs_iso0_1 A -> X cell_rise /
  cell_fall at [2][2], 0.2085 / 0.2017 ns; energies by 26 % or more). A pin's rise and fall
  capacitances differ by less than 1 % except a flip-flop's CLK (4.3 %, ixs_lv_dff_1 at typ), so
  a swap of the two is caught only there (and matters nowhere else).
  - CI (`CI_PLAN`: shared case c-power-edges's arcs of ixs_iso0_1 and ixs_lsup_1, ixs_lv_inv_1,
    ixs_hv_buf_1 and ixs_lv_dff_1's CLK -> Q at [2][2], the flip-flop's setup and hold at
    [0][0], the leakage of ixs_iso0_1 and ixs_lv_dff_1, the capacitances of three cells, the
    limits of every cell) compares 67 entries and 4 constraints of the typical file: worst
    delay 0.81 %, energy 0.17 %, leakage 0.10 %, capacitance 0.08 %; the whole test file took
    72 s and 88 CPU-s on 2 cores (`JOBS=2 taskset -c 0,1 pytest -s tests/test_second.py` with
    an empty IXSHIFT_TEST_OUT, at 217ceb2). The case's swap_committed.py on a copy fails it (all
    14 energies; ixs_iso0_1 A -> X rise_power 0.0892 pJ against 0.0347 simulated, 2.6x), and
    tests/test_liberty.py shows that the writer with the case's writer_swap.patch writes exactly
    that copy.
  - `make lib-second` compares the whole typical file: every arc at [0][0], [2][2] and [4][4],
    both flip-flops' setup and hold at [0][0], [1][1] and [2][2], every cell's leakage states and
    input capacitances: 1202 entries and 24 constraints, 0 misses; worst delay 1.95 %, energy
    1.66 %, leakage 1.51 %, capacitance 0.09 % (`python -m ixshift.verify.second --plan full`
    on 6 cores, at 217ceb2: 106 s, 422 CPU-s).
  - It found the flip-flops' leakage low where Q is high (the char's forcing source took the
    output's off-leakage and its power was not counted: ixs_lv_dff_1 0.206 instead of 0.240 nW,
    D = Q = 1 at typ). procedures/leakage.py now counts it, and the 27 files carry the new values.
  - Not compared by it: the other 26 files (figures.yaml `not_built:` lib_second_scope).
- **Behind a real driver** (tests/test_driven.py): every arc of the shifters, clamps and buffers
  at drives 1 and 4, at typ and slow, re-simulated behind the driver with two input ramps and two
  loads between the table's points; the Liberty delay at the pin's measured slew must agree
  within 5 %.
- **What is compared with a source at each corner.** `make views` (and so `make`) characterizes
  the whole grid: 612 cell runs, 4338 decks, 54 min on 8 cores (383 CPU-min; measured before
  each ngspice run was held to one thread at c2232ac). CI cannot hold that; it runs four parts:
  - `CI_CORNERS` (ixshift/corners.py: `tt_025C_1v20_3v30`): every cell rebuilt, the file
    compared whole (tests/test_liberty.py).
  - The slow and fast files (`ss_125C_1v08_3v00`, `ff_n40C_1v32_3v60`; `CI_FILES` in
    ixshift/verify/grid.py), every cell (tests/test_liberty_grid.py): each cell run they take (a
    cell at a corner of the supplies it connects) is simulated again on a fresh extraction with
    the characterization's own procedures, at one point of its tables (one copy, in the window
    its table row had): every timing arc, a flip-flop's CLK -> Q included, gives its cell_rise,
    cell_fall, rise_transition, fall_transition and, per supply, rise_power and fall_power there,
    and the leakage deck runs whole. Each must agree with the entry of every file that takes that
    run within 2 % of the larger value (energies also within 1e-4 pJ). 104 cell runs; the test
    took 136 s on 2 cores (`JOBS=2 pytest tests/test_liberty_grid.py` pinned with taskset, at
    ff3ef24).
  - In all 27 files, a cell that runs once for several files (a 1.2 V or 3.3 V cell) has the
    same group text in each of them, so where its run is at `tt_025C_1v20_3v30` every copy of
    its group is the rebuilt one.
  - `SAMPLE` (ixs_lsup_1, ixs_lv_inv_1, ixs_hv_inv_1): rebuilt whole at the 26 corners, their
    groups and the files' headers compared (tests/test_liberty_sample.py).

  `make lib-grid` runs the same re-simulation for all 26 files other than `tt_025C_1v20_3v30`:
  560 cell runs, 1216 decks, 11216 entries and 1404 groups compared, 0 misses on the committed
  files; worst delay 0.11 %, energy 0.76 %, leakage 0.05 % (`JOBS=6 make lib-grid OUT=<empty>`
  pinned to 6 cores, at ff3ef24: 371 s, 2205 CPU-s with build and extraction; with an earlier,
  uncommitted point rule 1475 s on 2 cores). Its point moves with the corner: the n-th of the 26
  (`ORDER` in ixshift/verify/grid.py, from 0, n = 5a + b) takes slew index (b + 2) mod 5 and load index (a + b + 2) mod 5, so they
  visit all 25 points between them. The data checks, the second pin capacitance measurement and
  OpenSTA read all 27 files.

  **Not compared with a source by CI** (figures.yaml `not_built:`, printed by `make unmet`): in
  the 24 files other than typ, slow and fast, the groups of the 49 cells outside `SAMPLE`, except
  a single-supply cell's group that is the same run as in one of those three files; at slow and
  fast, the 24 other points of each delay, transition and power table; and the flip-flops' setup
  and hold tables at all 26 (their searches are most of the characterization's cost; rebuilt in
  CI at typ only). A damaged or stale entry there goes through CI unless it breaks a shape check
  of tests/test_libdata.py or differs between two files that share a run. `make lib-grid` finds
  one at a compared point; `make views` and `git diff lib/` find any.

## Where the requested base falls short

The requested base was PDKMaster, c4m-flexcell and c4m-pdk-ihpsg13g2. The layout is drawn with
`klayout.db` instead, for reasons measured before this project started
(../shared/notes/toolchain.md, "PDKMaster stack"): flexcell's canvas holds one oxide per cell, so
the shifters (sg13_lv and sg13_hv devices in one cell) cannot be made with it; at 5.04 um it
produced DRC errors unless the rails were 1.22 um wide; its export leaves out prBoundary; and
NW.b1 is not encoded in c4m-pdk-ihpsg13g2. The rule values our template uses are copied by
hand from the kit's layout-rule document, named beside each constant, and checked by the kit's
own DRC deck on every cell and abutment.

## Checks and their limits

- The checks read the files the build wrote (`build/cells/<c>/<c>.gds` and `.cdl`), never the
  generator's memory: `make drc` / `make lvs` fail with "run `make build` first" when a file is
  missing, and a damaged file on disk is caught (tests/test_faults.py).
- No kit cell (tests/test_xor.py, `ixshift.verify.kit.xor_against_kit`): each of our cells
  against each of the kit's 130 standard and IO cells (the GDS's top cells and its `sg13g2_`
  cells), in each of the eight orientations and at any offset. A pair is found when the kit
  cell so placed XORs with ours to nothing in Activ, GatPoly and Metal1, aligned on the GatPoly
  bounding box ("equal"), or when every gate poly of the kit cell and the Activ it crosses is a
  shape of ours unchanged ("devices": the kit cell with its rails redrawn for our 5.04 um row,
  or beside devices of ours). Until 2026-12-18 the XOR compared origins only: the kit's
  sg13g2_inv_1 moved up 0.63 um, moved right by one 0.48 um site, or mirrored passed as no kit cell
  (shared case c-xor-moved; tests/fixtures/c-xor-moved). What it does not find: a copy with a
  shape changed by one database unit (tested: a gate poly or a transistor's Activ 1 nm wider or
  moved is not found), or whose gate poly or Activ merges with a shape of ours. It finds
  equality, not likeness; it computes no nearness measure.
- DRC: the kit's `run_drc.py --no_density --run_mode=flat` on one merged layout: every cell
  between tap cells, plus an abutment array where every two single-height cells of one supply,
  and every shifter with every single-height cell, stand side by side in the four mirror pairs
  (each edge of one against each edge of the other; b beside a is the mirror image of a beside
  b and is not placed again), rows alternating R0/MX and ending past 300 um. Beside the deck,
  our own checks: NW.b1 (the deck misses it), no merged NWell holding both thin- and
  thick-oxide pMOS (a 1.2 V well fused with a 3.3 V one, which NW.b1 cannot see), and every
  edge pairing the array is built to show is in it (`arrays.missing_pairings`; the array
  before 2026-12-18 lacked 11, split by taps). The deck runs as one process (its `--mp` parts
  each start KLayout and derive the layers again: 11.5 CPU-s against 98 on one harness).
- Beside the kit's rows (tests/test_flush.py, and `make drc`): every single-height cell and every
  shifter stands flush against rows of all the kit's sg13g2_stdcell cells (read from the kit's
  GDS as neighbours, never copied into our library), on a VSS edge for every row kind and on a
  VDD edge for 1.2 V rows and the shifters' 1.2 V half, in both orientations; the kit's DRC must
  be 0 in flat and in deep mode. A 3.3 V VDD edge on the kit's VDD (fused wells) and a pSD band
  run up to a shared 1.2 V VDD edge are shown to be caught. Offsets: docs/template.md.
- Pins: signal pins sit on the tech LEF's Metal2 grid (x = 0.48 k from the cell origin, where the
  kit's own pins are); tests/test_lef.py reads that grid from the tech LEF and asserts two Via1
  access points per pin on it, and fails for a pin moved half a track.
- LVS: the kit's `run_lvs.py` on each cell between taps against its request CDL. The script
  exits 0 on a mismatch, and a circuit pair can read `Match` while the deck itself prints
  `Comparison mode: FAIL` (it did for the fill harnesses until their probe inverters stood
  unlabelled). So both are required: every circuit pair of the `.lvsdb` is `Match` and the deck's
  own line reads `Comparison mode: PASS (netlists match).` Cells without devices (fills) stand
  between two inverters whose supplies are labelled on one side only, so a broken rail shows as
  a mismatch.
- The kit's LVS comparison pairs nets by topology only: with two inputs of a cell exchanged, or
  an input cut off from the gates it drives, it still reported `Match`. `ixshift.verify.kit.run_lvs`
  therefore also requires every pin net of the schematic top to pair with a layout net whose only
  label is that pin's name. The harness's top labels are copied from the cell's own GDS, so a
  label swapped in the cell is not hidden by the generator's correct one.
- Port order: the harness schematic instances the cell with its nets in the order every view
  gives the ports (the request's pin order, the Verilog module's), never the order the CDL file
  under test gives. A CDL with two ports swapped in its `.SUBCKT` line is then wired as a
  netlist that instantiates the cell by position wires it, and the pin check above fails
  (ixs_iso0_1 with A and SLEEP swapped: `PinNetMismatch(SLEEP->A)`, and the deck prints FAIL).
  Where the circuit cannot tell the two ports apart (the empty bodies of taps and fills, two
  ports the devices treat alike), topology cannot; so the per-cell LVS
  (`ixshift.verify.library.lvs_cell`, used by `make lvs` and the sign-off of a cell on request)
  also requires the `.SUBCKT` line to list the ports in that order (`<ports>`).
- W and L: the kit deck compares MOS W and L exactly; tests/test_lvs.py runs shared case
  c-lvs-ports (one device 5 nm over in W, one in L, and the swap above, on ixs_iso0_1) and the
  other side on 1.2 V devices of ixs_lsup_1 (a pMOS W and an nMOS L 5 nm under, VDD and VDDH
  swapped): each fails. The deck appends to its log and `run_lvs.py` reads its verdict from
  there, a match first, so a mismatch run in a folder that had passed before read
  `Comparison mode: PASS`; `run_lvs` now empties the deck's files from its folder first, and
  the case test runs the passing file and the damaged copies in one folder.
- Oxide stress (`ixshift/verify/oxide.py`, tests/test_oxide.py): no sg13_lv gate, drain, source or
  bulk on a net that can reach 3.3 V (VDDH, the cell's 3.3 V inputs as its request defines them,
  or a net joined to either through a thick-oxide channel), in every request CDL and every
  extracted netlist.
- Taps carry no Substrate marker, so the kit's LVS makes no `ptap1` device; see docs/template.md.
- Planted faults (tests/test_faults.py) damage the written files in a scratch build and assert
  that the named check catches them: swapped shifter inputs (LVS and the switching bench), the
  enable contact removed (LVS; the clamp's and the enable-gated shifter's only SLEEP contact),
  the down-shifter's input device written as sg13_lv (the oxide check names it, and LVS), a thick-oxide device emitted as thin (LVS), a pin half a track off
  grid (LEF access check), a Metal1 spacing cut (DRC), an inner node cut (LVS and the clamp
  bench), two clamp inputs swapped (LVS), a clamp's A/SLEEP labels swapped (LVS), a contact
  removed from a written GDS (LVS), a fused well (our well check).
- Verilog delays (`ixshift/verify/specify.py`, tests/test_specify.py; `make verilog` runs it after
  writing, `make verilog-check` alone): verilog/ixshift.v and each cell on request's `.v` against
  the Liberty their header names, both read apart from the writer (views/verilog.py). Every arc
  with delay tables has one specify path and every path one arc; the first value is cell_rise and
  the second cell_fall at the middle point of the arc's tables (middle entry of the input-slew and
  of the load index, found by the template's variables), each within half a unit of its fourth
  significant digit in the module's `timescale unit; every setup/hold group has one
  `$setup`/`$hold` whose limit is the larger of its rise and fall constraint at the middle point,
  or 0. Icarus then runs every arc with the output rising and falling (the other inputs set from
  the Liberty function, a flip-flop's data from its ff group) and each delay must be the Liberty's
  for that output edge within half the module's time precision (1 ps: Icarus rounds a delay to it)
  plus the printed half unit. Each slot, limit and side is tried just past and just inside; shared
  case c-verilog-delays (the writer with each combinational path as (fall, rise)) fails: 88
  misses in the text and 87 in Icarus (`python -m ixshift.verify.specify` on the case's file at
  93a81a3; the one edge Icarus passes is a path whose rise and fall are within its 1 ps of each
  other); a writer taking the smaller constraint
  (tests/cases/patches/verilog_limit_min.patch) fails with the larger in rise and in fall. Icarus
  ignores `$setup`/`$hold` (they sit in `` `ifndef __ICARUS__``), so those limits are checked in
  the text only.
- Figures the docs quote (`ixshift/verify/quoted.py`, tests/test_quoted.py, `make quoted`): each
  figure README.md, flow/README.md and docs/ state beside a generated file (a report under
  reports/, a Liberty file) is listed in quoted.yaml with where in that file it is, and must be
  that file's value today at the digits printed (within half a unit of the last digit); a claim
  the words make about such figures ("drive 4 is slower than drive 1") is an expression checked on
  the same values. In every paragraph, list item or table row that names a report, Liberty or LEF
  file by its path, each number with a unit is either quoted or listed there as no figure of that
  file, with why (a condition, a limit). Until 2026-12-18 nothing compared them: the clamps' A->X
  fall stood at 233 / 206 / 269 and 369 / 324 / 437 ps, an older design's report, 1.50-1.76x
  today's (shared case c-readme-figures: six misses; the case's separate simulation agrees with
  today's figures, the report and the typical Liberty within its 5 %). Not covered: a figure whose
  source is named without a path, a number without a unit (the unit counts offered), and the
  figures of runs, which the text gives with their commit and command.
  `python -m ixshift.verify.quoted --write` rewrites the quoted figures from their sources (after
  `make compare` or `make views`).
- Nothing is skipped: a missing tool fails its test with the tool's name (tests/tools.py), and
  tests/test_no_skips.py fails on any skip or xfail.
- Parallel steps obey one knob, `JOBS` (default: the machine's cores), e.g. `make JOBS=2 views`;
  long steps print `[done/total] ... elapsed, ~estimate left`. A kit DRC run is one process
  whatever `JOBS` says (its `--mp` parts cost several times the CPU time, ixshift/verify/kit.py).

## Figures not yet met

Every target the project has set is in [figures.yaml](figures.yaml) (`targets:`: comparison,
value, unit, what and where it is measured), beside the ONE list of those not yet met (`unmet:`:
the value last measured, its date and source). `make unmet` prints the list; CI prints it after
`make test`. `make figures` measures every figure now and prints it beside its target.
tests/test_figures.py measures each figure once per session (reusing the compare, bench and
proof procedures on the cells and corners the figure names; about 45 s) and fails when a
figure misses its target without a row, when a listed figure now meets it (the row must go), or
when a row's value is stale; no target may be looser than its issue set it. Run times (`make`,
`make test`) are read from the records `.ci/run` leaves in `build/ci_times.json`; without a
record they count as not measured and keep their row. `make release` tags `v<version>` from
pyproject.toml and refuses (exit 1, the list printed) while the list holds a row.

## Known limits

- The clamps at drives 2 and 4 have two copies of their NAND2 / NOR2 stage (ixshift/cells/clamp.py,
  gate_copies). A->X falling at typ, 4 fF (reports/compare.md), drives 1 / 2 / 4:
  isolate-to-0 155.5 / 136.2 / 164.7 ps, isolate-to-1 219.7 / 189.3 / 248.5 ps. Drive 4 still
  fans out 2 from that stage and is slower than drive 1 at 4 fF. The isolate-to-0 SLEEP inverter
  drives both copies: SLEEP->X rising at drive 4 is 327.1 ps at 0.0966 ns and 4 fF in the typical
  Liberty (lib/ixshift_tt_025C_1v20_3v30.lib).
- Figures below their targets (the shifter's area, input capacitance, lowest VDD, the 3.3 V
  cells' slow rising edge, ...) are not repeated here: see `make unmet`.
- The down-shifter's X is driven by thick nMOS only (pull-up gated by a 3.3 V node, so the full
  VDD passes) plus one thick nMOS gated by VDD from its internal 3.3 V node ABB: the oxide check
  therefore counts X as a net that can reach 3.3 V (it cannot: that device passes at most
  VDD - Vt, and is off whenever X is high).  No thin device is on X inside the cell; a check
  across cells would flag the 1.2 V gates X drives.  The power-down proof (reports/proof.md)
  measures X's level.
- Issue 11 designs (ixshift/cells/downshift.py, upshift.py): the down-shifter's power-down
  level (X = 0 with VDDH off) needs a device that turns on when VDDH falls; a thick nMOS gated by
  VDD from the VDDH-side node ABB is the only one found that draws no static current in any
  state.  The enable-gated up-shifter is the up-shifter's current mirror with X = NOR(NB, SLEEP)
  in place of its output inverter: the output pMOS reach VDDH through SLEEP-gated pMOS (node XM,
  on a Metal2 strap when it has more than one contact), and under SLEEP X = 0 also cuts the
  mirror's input branch (X gates MN3).  Its NB fingers and SLEEP columns are odd in number (the
  diffusion rows then need no XM wiring below the pMOS), so they grow by two and the mirror's stages take the rest.
  Its rising edge goes through two pMOS in series: the pull-up is 0.5 / 0.75 / 1.9 units at drives
  1 / 2 / 4 (xo NB pMOS in series with ns SLEEP pMOS), against 1 / 2 / 4 of ixs_iso0 (its
  pull-down is 1 / 3 / 5 units). At 4 fF, slow corner, it is still faster than ixs_lsup + ixs_iso0
  (reports/lseg.md); at larger loads the Liberty tables show the weaker rise.
