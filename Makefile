# Ixshift: `make` sets up and builds the whole library; `make test` runs every check.
PY      ?= python3
OUT     ?= build
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
# one knob for every parallel step (extraction, characterization, LVS, benches, tests)
export JOBS ?= $(shell nproc)

.PHONY: all setup build cells drc lvs test bench proof clean

all: setup build views datasheets

# Python packages from pyproject.toml (klayout, PyYAML, pytest, matplotlib); the EDA tools (ngspice,
# the kit) are part of this kind of machine and are checked, not installed, here.
setup:
	$(PY) -m pip install --quiet --disable-pip-version-check -e .
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "no SG13G2 kit under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@test -x $(PYTHON_EXE) || { echo "PYTHON_EXE=$(PYTHON_EXE) (the kit decks' python) missing"; exit 1; }

build:
	$(PY) -m ixshift.cli build --out $(OUT)

drc: build
	$(PY) -m ixshift.cli drc --out $(OUT)

lvs: build
	$(PY) -m ixshift.cli lvs --out $(OUT)

# four groups of test files side by side (tests/parallel.py); `pytest tests` runs them in one session
test:
	$(PY) tests/parallel.py

clean:
	rm -rf $(OUT)

# ngspice proof benches of shifters and clamps (schematic + extracted) -> reports/proof.md
proof: build
	$(PY) -m ixshift.reports.proof

# our up-shifter beside the kit's sg13g2_LevelUp on the same bench -> reports/bench.md
bench: build
	$(PY) -m ixshift.reports.benchmark

# ---- views from simulation (extraction, characterization, Liberty, Verilog)
.PHONY: extract characterize liberty verilog views
extract: build
	$(PY) -m ixshift.sim.extract --out $(OUT)

characterize: extract
	$(PY) -m ixshift.sim.characterize --out $(OUT)

# lib/ixshift_<corner>.lib (committed), every corner of ixshift/corners.py, from $(OUT)/char/*.json
liberty: characterize
	$(PY) -m ixshift.views.liberty --out $(OUT) --lib-dir lib

# every committed Liberty corner file but CI's whole rebuild against a re-simulation of every
# cell at one table point (ixshift/verify/grid.py; CI runs it for the slow and fast files only)
.PHONY: lib-grid
lib-grid: extract
	$(PY) -m ixshift.verify.grid --out $(OUT) --corners all

# the committed typical Liberty file against a second simulation written apart from the
# characterization (ixshift/verify/second.py; CI compares its CI_PLAN, tests/test_second.py)
.PHONY: lib-second
lib-second: extract
	$(PY) -m ixshift.verify.second --out $(OUT) --plan full

# verilog/ixshift.v (committed); path delays from the committed typical Liberty, then every path
# and timing check against that Liberty, read apart from the writer and run in Icarus
# (ixshift/verify/specify.py; CI runs it, tests/test_specify.py)
.PHONY: verilog-check
verilog:
	$(PY) -m ixshift.views.verilog --liberty lib/ixshift_tt_025C_1v20_3v30.lib --out verilog/ixshift.v
	$(MAKE) verilog-check

verilog-check:
	$(PY) -m ixshift.verify.specify --verilog verilog/ixshift.v --liberty lib/ixshift_tt_025C_1v20_3v30.lib

views: liberty
	$(MAKE) verilog

# demonstration block (issue 5): flow/demo.v through OpenROAD, merged GDS, kit DRC/LVS, STA,
# Icarus simulation -> build/demo/, reports/demo.md, reports/demo.png
.PHONY: demo
demo: build
	$(PY) -m ixshift.flow.demo --out $(OUT)/demo

# mixed block (issue 10): kit sg13g2_stdcell logic from RTL beside Ixshift rows through ORFS
# (flow/mixed/config.mk, flow/ixshift.tcl), merged GDS, kit DRC/LVS, STA, Icarus, UPF attempt
# -> build/mixed/, reports/mixed.md, reports/mixed.png (flow/README.md)
.PHONY: mixed-demo
mixed-demo: build
	$(PY) -m ixshift.flow.mixed --out $(OUT)/mixed --gds $(OUT)/ixshift.gds --cells $(OUT)/cells

# cell sizes beside the kit's nearest cells, with the last DRC/LVS results -> reports/library.md
report:
	$(PY) -m ixshift.reports.summary

# half-page datasheet per cell: cells/<name>/<name>.md + .png, quoting the Liberty files of lib/
# (`make views` writes them); datasheet-check compares every figure of every sheet with those files,
# the cell's LEF and reports/ring.json (ixshift/verify/datasheets.py; CI runs it, tests/test_datasheet.py)
.PHONY: datasheets datasheet-check
datasheets:
	$(PY) -m ixshift.views.datasheet --lib-dir lib

datasheet-check:
	$(PY) -m ixshift.verify.datasheets --cells-dir cells --lib-dir lib

# every figure the docs quote from a generated file (quoted.yaml) against that file today, and
# every number with a unit beside a named report, Liberty or LEF accounted for
# (ixshift/verify/quoted.py; CI runs it, tests/test_quoted.py).  After `make compare` or `make
# views`: `$(PY) -m ixshift.verify.quoted --write` rewrites the quoted figures from their sources.
.PHONY: quoted
quoted:
	$(PY) -m ixshift.verify.quoted

# our logic cells (extracted) beside the kit's nearest buffer/inverter on one bench, typ and slow
# -> reports/compare.md (decks and logs in $(OUT)/compare/)
.PHONY: compare
compare: extract
	$(PY) -m ixshift.reports.compare --out $(OUT)

# unit-count sweep: up-shifter and clamps, the first 7 counts per side the request check
# offers; area, LEF and routed pin access (flow/sweep.tcl), delay at 4 fF / FO4, kit DRC/LVS
# -> build/sweep/, reports/sweep.md, reports/sweep.png
.PHONY: sweep
sweep:
	$(PY) -m ixshift.reports.sweep --out $(OUT)

# the unit counts the request check offers (shared case c-units-drive): every count of every
# family and drive, extracted, against the drive's default at its largest load, typ/slow/fast
# -> ixshift/cells/units.yaml (read by the request check), reports/units.md
.PHONY: units
units:
	$(PY) -m ixshift.reports.units --out $(OUT) -j $(JOBS)

# issue 19's benchmark: `ixshift cell` for one up-shifter variant at typ, slow and fast, from an
# empty folder -> reports/bench_cell.json (the figure bench_cell reads it)
.PHONY: bench-cell
bench-cell: setup
	$(PY) -m ixshift.reports.bench_cell --out $(OUT)/bench-cell

# ---- figures (figures.yaml): every target and the ONE list of those not yet met
.PHONY: unmet figures release lowvdd buf1bench
# print the list of figures not yet met (CI prints it after `make test`)
unmet:
	@$(PY) -m ixshift.figures unmet

# measure every figure now and print it beside its target and the list (tests/test_figures.py checks it)
figures:
	$(PY) -m ixshift.reports.figures --out $(OUT)/figures

# tag v<version from pyproject.toml>; refused while the list holds a row
VERSION = $(shell sed -n 's/^version *= *"\(.*\)"/\1/p' pyproject.toml)
release:
	@$(PY) -m ixshift.figures release-check
	@test -n "$(VERSION)" || { echo "release: no version in pyproject.toml"; exit 1; }
	git tag v$(VERSION)

# the enable-gated up-shifters beside ixs_lsup + ixs_iso0 (area, slow-corner delay) -> reports/lseg.md
.PHONY: lseg
lseg: build
	$(PY) -m ixshift.reports.lseg --out $(OUT) -j $(JOBS)

# the up-shifters at low VDD, slow corner (bench/figures/lowvdd.sp) -> reports/lowvdd.md
lowvdd: build
	$(PY) -m ixshift.reports.lowvdd --out $(OUT)

# ixs_lsup_1 and sg13g2_LevelUp behind a kit buf_1 (bench/figures/upshift_buf1.sp) -> reports/buf1bench.md
buf1bench: build
	$(PY) -m ixshift.reports.buf1bench --out $(OUT)

# the guard ring cells (ixs_*_gr): substrate bounce with and without the ring on the kit's models,
# substrate capacitance, ring DC current -> reports/ring.md, reports/ring.json, cells/<c>/<c>_ring.png
.PHONY: ringbench
ringbench: build
	$(PY) -m ixshift.reports.ringbench --out $(OUT)
