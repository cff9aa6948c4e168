# Asking for a cell

A request is one mapping, in [library.yaml](../library.yaml) (a list under `cells`) or on the
command line (`ixshift cell --function ... --drive ...`). Its fields, their allowed values and
the one-line error a bad value gives are in `ixshift/request.py`; README.md, "What a request
names", lists them. A requests file (`ixshift lib --requests`, `--lib`) is UTF-8 YAML: a mapping
whose only key `cells` lists one mapping per cell; a key given twice in one mapping, or a cell
asked for twice, is refused with the file's line (`ixshift.request.read` and `load`).

## More units than the default (`lv_units`, `hv_units`)

```
- {function: down-shift, drive: 4, hv_units: 23}      # -> ixs_lsdn_4_hv23
```

- **Where they go**: a side's units past the drive's default are dealt over that side's stages in
  proportion to the default's (`ixshift.cells.common.deal`: each unit to the stage furthest
  below its default share that it fits), so a stage never waits on a driver that stayed at its
  default size. The family's `sizes` (or `stages`) says which stages: the up-shifters' input
  branches (two columns each), NB pull-downs, mirror MP2 (never fewer than the output fingers)
  and output (and SLEEP, by two) fingers; the down-shifter's two inverters, pull-ups and
  pull-downs; the clamps' NAND2 / NOR2 copies (one or two are drawn) and output inverter; a
  buffer's two stages; an inverter's fingers.
- **Which counts**: those whose cell drives the default's largest load (its `max_capacitance`)
  at least as fast as the default, on every arc, both edges, at every input slew of the table,
  at typ, slow and fast. `make units` simulated every count up to the width limit on the
  extracted cell (reports/units.md: each count's slowest delay against the default's) and wrote
  the verified ones to ixshift/cells/units.yaml, which the request check reads
  (`ixshift.cells.unusable`). A count it did not verify, 1.2 V units past the up-shifters'
  default, an up-shifter count that adds no input branch, or a clamp count past twice its gate
  copies is refused before anything is drawn, with the counts offered; `ixshift.request.
  accepted_units` lists them.
- **Its Liberty**: the load axis is the default's times the output stage's growth
  (`ixshift.cells.strength`), so `max_capacitance` follows the larger output.
- **Its sign-off**: beside the other checks, its Liberty at each corner asked for against the
  library's committed Liberty of the default (`ixshift.verify.units`); a slower delay fails it.

## The p+ guard ring (`guard_ring: true`)

```
- {function: up-shift, supply: mixed, drive: 1, guard_ring: true}    # -> ixs_lsup_1_gr
```
```
ixshift cell --function isolate-to-0 --drive 2 --guard-ring          # -> ixs_iso0_2_gr
```

- **Which cells**: `up-shift`, `down-shift`, `enable-gated-up-shift`, `isolate-to-0`,
  `isolate-to-1`, any drive and unit count whose ring cell is at most 12.96 um wide (LU.d1: the
  ring's bar under the VSS rail has no contact of its own, so its middle must lie within 6 um of
  a leg's contacts). Today that is drive 1 and 2 of every one of them and drive 4 of both clamps.
  Any other request with a ring is refused with one line naming `guard_ring` (or, when a unit
  count makes it too wide, naming that count and the counts that fit), never built without.
  `ixshift.request.accepted_units` gives the counts a ring request accepts on each side: the
  same limit, so every count it gives is built and the next one is refused.
- **Name**: the plain cell's name and `_gr` (`ixs_lsup_1_gr`). The library ships drive 1 of each.
- **What you get**: the plain cell's circuit, moved 1.44 um (3 sites) right, in a cell 2.88 um
  wider; same height, rails, VDDH track and pin grid, so it stands in the same rows and abuts the
  same neighbours. Around its devices, in the substrate: a p+ leg in a column at each side and a
  p+ bar under the VSS rail (between the 1.2 V and the 3.3 V devices of a double-height cell);
  the NWell edges close it (why not a closed rectangle: `ixshift/cells/ring.py`,
  docs/template.md "The guard ring"). Cost per cell: reports/library.md.
- **Its pin SUB**: in the LEF (`USE GROUND`, Metal1 legs), the CDL, the Verilog (under
  `USE_POWER_PINS`) and the Liberty (`pg_pin (SUB)`, `pg_type : pwell`). **Tie SUB to VSS** in
  the block: flow/ixshift.tcl does with a global connection and a Metal1 bridge from each SUB
  leg to the VSS rail (`ixs::tie_sub`, run before fillers). A separate quiet ground, as the
  thesis's shield has (../shared/refs/000_c247dd7cd39137d8.txt line 1102), is the block's choice.
- **Its CDL**: the plain cell's devices and one `ptap1` (TIE SUB, WELL VSS) with the ring's area
  and perimeter, which is the device the kit's LVS extracts from it (the ring carries the kit's
  Substrate marker and a `sub!` label; the tap cells do not, they are the substrate's short to
  VSS).
- **What it buys**: reports/ring.md (`make ringbench`) and each ring cell's datasheet. The kit's
  models have no substrate network; the bench says what it can measure instead.
