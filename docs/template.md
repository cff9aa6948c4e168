# The Ixshift row template

All constants live in `ixshift/template.py`, each beside the rule that sets it;
`tests/test_template.py` reads every generated GDS and asserts them.

![template: 1.2 V row pair below, 3.3 V row pair above](img/template.png)

*From the bottom: a 1.2 V row (R0) and a flipped 1.2 V row (MX), then a 3.3 V row (R0) and a
flipped 3.3 V row (MX); each holds a tap cell, a 4-site fill and an inverter. The 1.2 V / 3.3 V
boundary is a VSS edge.*

| what | value | set by |
|---|---|---|
| SITE `IxshiftSite` | 0.48 x 5.04 um | one Metal2 pitch (tech LEF 0.48); 12 Metal1 tracks of 0.42 |
| Metal1 tracks | y = 0.42 k from the VSS edge | tech LEF Metal1 HORIZONTAL pitch 0.42 offset 0 |
| Metal2 tracks | x = 0.48 k from the cell origin | tech LEF Metal2 VERTICAL pitch 0.48 offset 0: the kit's own pin grid, so one `make_tracks` serves both libraries |
| VDD, VSS rails | Metal1, 0.40 wide, centred on the row edges | M1.e 0.22 kept to everything inside |
| VDDH | Metal2, y 4.20 - 4.62 in every 3.3 V cell, taps and fills included | never on a shared rail; Via1 endcap V1.c1 keeps M1.e to the VDD rail |
| nMOS Activ | starts 0.48 (1.2 V) / 0.82 (3.3 V) above the VSS edge | 1.2 V: pSD.j 0.30 from the thin gate to the kit's pSD (0.18 past a shared VSS edge); 3.3 V: TGO edge 0.43 + TGO.c 0.34 |
| pMOS Activ | ends 0.48 (1.2 V) / 0.44 (3.3 V) below the VDD edge | pSD.i 0.30 / pSD.i1 0.40 enclosure of the gate by the pSD band |
| NWell edge | 2.34 (1.2 V) / 2.76 (3.3 V) above the VSS edge, to 0.31 past the VDD edge | NW.c/NW.d 0.31 (thin), NW.c1/NW.d1 0.62 (thick) |
| pSD band | 1.2 V: 2.34 to 0.18 below the VDD edge; 3.3 V: 2.76 to the VDD edge | 1.2 V: pSD.d1 / Cnt.g1 to the kit's n+ tie across a shared VDD edge; pSD.j/j1, pSD.i/i1 |
| ThickGateOx | 3.3 V rows: 0.43 above the VSS edge to 0.43 past the VDD edge, 0.30 past the side edges | TGO.b 0.27 past the kit's p+ tie (0.15 into our row across a VSS edge); TGO.e 0.86 between two 3.3 V rows on one VSS edge |
| gate columns | first gate at x 0.96, pitch 0.96 (two sites per unit): gates, pin bars and inner contacts on the Metal2 grid | Cnt.f 0.11 with L 0.45; Activ 0.37 from the cell edge (>= Act.b/2) |
| tap cells | 1.2 V: 2 sites, 3.3 V: 4 sites, every <= 28 um of row; p+ tie at 0.52 (1.2 V) / 0.70 (3.3 V) | NW.e1 0.62 at a row end; LU.a/LU.b 20 um; pSD.b 0.31 to the kit's pSD, TGO.a 0.27 |

## Rows and where cells may stand

- **1.2 V and 3.3 V cells never share a row.** 1.2 V cells stand in 1.2 V rows and 3.3 V cells
  (VDDH, thick oxide) in 3.3 V rows. A 3.3 V region is an even number of rows that starts on an
  unflipped row, so both of its boundaries with a 1.2 V region are **VSS edges**.
- NWells of the two supplies therefore only face each other across a VSS edge, 2.34 + 2.76 = 5.10 um
  apart, far above NW.b1 (1.80 um). The kit's deck was seen not to flag NW.b1
  (../shared/notes/toolchain.md), so `ixshift.verify.kit.check_nw_b1` measures it on every DRC
  layout (NWell pieces under ThickGateOx are VDDH, the others VDD); a test shows it fires at 1.0 um.
- Taps only in tap cells: a 1.2 V tap ties the substrate to VSS and the NWell to VDD; a 3.3 V
  tap ties the NWell to VDDH through Via1 on the VDDH track. The NWell and pSD bands run the
  whole row, so every well of a cell reaches a tap; the abutment array drops a tap at least
  every 28 um, which keeps LU.a/LU.b (20 um) clean in the kit's deck.
- The taps are drawn without the kit's Substrate marker and `sub!` label, so the kit's LVS
  extracts them as plain connections (no `ptap1` device); the request CDL therefore carries
  nMOS bodies on VSS and pMOS bodies on VDD or VDDH, and the harness LVS proves those ties.

## Beside the kit's rows (sg13g2_stdcell, 3.78 um)

Our rows abut the kit's rows flush, with no gap (issue 10). Every kit cell carries a p+ tie
across its VSS edge (Activ 0.15 and pSD 0.18 past it) and an n+ tie across its VDD edge (Activ
0.15 past it; its pSD stops 0.18 before). Measured on the kit's GDS, `KIT_*` in
`ixshift/template.py`; the offsets above keep every rule to those shapes:

- **VSS edges**, every row kind (1.2 V, 3.3 V, the shifters' 1.2 V half): our VSS edge on the
  kit's VSS rail. Our nMOS and ThickGateOx start far enough up (table above).
- **VDD edges**, only a 1.2 V row or a shifter's 1.2 V half: our VDD edge on the kit's VDD rail;
  our pSD stops 0.18 short of it. The wells merge into one 1.2 V NWell, as they should.
- **Never**: a 3.3 V row's VDD edge on the kit's VDD rail. The VDDH NWell and the kit's VDD NWell
  would fuse into one polygon (`check_fused_wells` flags it); any 3.3 V NWell keeps NW.b1 1.80
  from a kit NWell across a VSS edge: 1.74 (kit) + 2.76 (ours) = 4.50 um.

`tests/test_flush.py` stands every single-height cell and every shifter flush against rows of
all the kit's cells (read from the kit's GDS, neighbours only) in both orientations, and runs the
kit's DRC in flat and in deep mode: 0 in both. It also shows that the forbidden edge and a pSD
band run up to a shared 1.2 V VDD edge are caught.

## Cells that need both wells: double height across a VSS edge

A level shifter needs a 1.2 V input stage and a 3.3 V stage. We chose a **double-height cell
that straddles the 1.2 V / 3.3 V boundary** (as the SkyWater HVL shifters are double height),
not a single row with the two wells side by side:

- side by side, NW.b1 would cost 1.80 um of empty PWell inside every shifter, and a 1.2 V
  and a 3.3 V NWell would both have to reach across the row to tap cells of two supplies;
- across the boundary the two wells are already 5.10 um apart, each half sits in a row of its
  own supply with the same NWell/pSD offsets as every other cell of that row, and each half's
  wells reach that row's taps by abutment.

The cell is 10.08 um tall: the lower half is a flipped 1.2 V row (VDD rail at y 0, VSS at 5.04),
the upper half an unflipped 3.3 V row (VSS at 5.04, VDD rail and VDDH track above). Mirrored in
x it fits the upper end of a 3.3 V region. Its inputs cross the shared VSS rail on Metal2.

The four-transistor unit (`ixshift/layout/unit.py`) is one gate column spanning both halves: an
sg13_lv pair in the 1.2 V half and an sg13_hv pair in the 3.3 V half, after the unit of four
devices of the variable-size cell (../shared/refs/000_c247dd7cd39137d8.txt lines 291-296). A
single-height cell uses the slots of one half only and its CDL lists the slots left empty.
The widths (`UNIT_W`) are 0.70 um nMOS / 1.00 um pMOS in both halves (bench/sizing/RESULTS2.md).
The 3.3 V band holds no wider pMOS: its Activ ends 0.44 below the VDD edge, and its source strips
must keep M1.b 0.18 from the pMOS joiner at Y_PJOIN, so the pMOS Activ can start no lower than
3.60.

## The issue 11 shifters

- The **down-shifter** (`ixs_lsdn_*`) holds only thick-oxide devices, so it is a single-height cell
  of a 3.3 V row: its output pull-ups take VDD from that row's VDD rail (every 3.3 V cell carries
  it), and it needs no 1.2 V well.
- The **enable-gated up-shifter** (`ixs_lseg_*`) is the up-shifter's double-height cell with
  SLEEP columns after the output columns: each SLEEP column is a shared-gate pair (a pull-down of
  X, a SLEEP pMOS between VDDH and the output pMOS' source node XM); one poly bar joins the SLEEP
  gates with its only contact on the last column, where the pin bar rises to the tracks 2.94 /
  3.36 (X's joiner runs under it).

## The guard ring (`guard_ring: true`, ixshift/cells/ring.py)

![ixs_lsup_1_gr: the up-shifter inside its ring](img/ixs_lsup_1_gr.png)

*ixs_lsup_1_gr: the legs at both sides, the bar under the shared VSS rail between the 1.2 V
nMOS (below) and the 3.3 V nMOS (above); the ThickGateOx stops 1.16 um in from the sides below
2.79 um of the 3.3 V band.*

| what | value | set by |
|---|---|---|
| shift of the plain cell | 1.44 um (3 sites) each side | its first Activ 1.81 from the edge: TGO.a 0.27 inside the ring cell's ThickGateOx at 1.16 |
| legs | Activ x 0.57 - 0.87 from each side, VSS edge to 0.24 below the NWell edge | TGO.b 0.27 from a 3.3 V neighbour's ThickGateOx (0.30 into the cell); NW.f 0.24 (outside ThickGateOx) |
| bar | Activ 0.15 each side of the VSS edge it lies under (a single-height cell's: its own side), to 0.11 from the cell sides; uncontacted; its pSD 0.18 each side of the edge, the whole width | pSD.j 0.30 from a 1.2 V gate 0.48 away; TGO.b 0.27 below TGO_Y0 0.43; Act.b 0.21 between the ends of two bars meeting at a cell edge (same row, or rows flipped on one VSS edge, whose bars touch); pSD.b/pSD.a: their pSD merges edge to edge |
| ThickGateOx | x 1.16 from the sides up to 2.79, full width above | TGO.e 0.86 from the neighbour's; TGO.b 0.27 over the legs |
| Metal1 | legs only, 0.42 from the VSS rail | M1.e 0.22 to the 0.40 rail: open where the rail crosses |
| width | at most 12.96 um | LU.d1: the bar's middle within 6 um of a leg contact |

- The ring is p+ in the substrate only. A closed rectangle cannot be drawn on this template: the
  unit's gate poly crosses the channel from nMOS to pMOS (Activ across it would make
  transistors), p+ in an NWell is no substrate tie (the kit's LVS: ptap1_tie = pSD Activ not
  NWell) and breaks NW.c/NW.f at the well edge, and the NWell and ThickGateOx bands must run on
  to the neighbours. So each PWell region holding nMOS is closed by the ring on three sides and
  by the NWell edge on the fourth.
- In a single-height cell the bar lies under the bottom VSS rail, 0 - 0.15 um: a kit row flush
  on that edge puts its own p+ tie (0.15 past the edge) on the bar, joining SUB to VSS there, as
  the block does anyway.
- The ring carries the kit's Substrate marker (40/0, exactly its Activ) and a `sub!` label, so
  the kit's LVS extracts one ptap1 (SUB to the substrate); without them it would merge the ring
  into the substrate (connect(pwell, ptap)) and short SUB to VSS. Our tap cells keep no marker:
  they are that short, and the CDL's ptap1 has its WELL on VSS.

## Pictures

| 1.2 V buffer (ixs_lv_buf_1) | 3.3 V buffer (ixs_hv_buf_1) | isolate-to-0 clamp (ixs_iso0_1) |
|---|---|---|
| ![](img/ixs_lv_buf_1.png) | ![](img/ixs_hv_buf_1.png) | ![](img/ixs_iso0_1.png) |

| up-shifter (ixs_lsup_1): 1.2 V half below, 3.3 V half above | D flip-flop (ixs_lv_dff_1): clocks on Metal2 |
|---|---|
| ![](img/ixs_lsup_1.png) | ![](img/ixs_lv_dff_1.png) |
