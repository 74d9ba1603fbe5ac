# The demonstrator block

`make block` places and routes a small design that uses every row cell, so that signoff's routed
check can judge the cells in a real block: kit DRC of the merged GDS and LVS of the routed netlist.
The same netlist is also placed and routed on the kit's cells of the same functions, and
`python -m kw.report block` sets the two side by side in `reports/block.md`.

## Design

`python -m kw.block design` writes `build/block/kw_demo.v` from the row-cell list (`kw.cells.ROW_CELLS`).
Each row cell is instantiated by name, in list order, and the list is repeated six times as one
chain:

- a cell's first input takes the previous stage's first output (the first stage takes port `in0`);
- its other inputs get block input ports of their own (`in1` to `in6` today);
- its other outputs become block output ports, and the last stage's output is port `out`.

A latch (kw_srlatch) sits beside the chain instead, once a copy, each of its inputs on an input
port and each output on an output port of its own. Its arcs start only from an input's fall
(preset and clear), so in the chain it would pass a rising edge nowhere, and OpenSTA times preset
and clear arcs only with `sta_preset_clear_arcs_enabled` set. So every input is driven and every
output is read, and a cell added to `ROW_CELLS` (with its functional model `cells/CELL/CELL.v`)
appears in the next block without further work. Every
instance carries `(* keep *)`, which Yosys keeps. OpenROAD marks every instance dont_touch before
global placement (`block/dont_touch.tcl`). This cannot be done earlier, because `global_connect`
in the power-grid step skips an instance that is dont_touch, and its VDD, VSS and VPW pins would
stay unconnected. The Verilog attribute `dont_touch` is not used, since OpenROAD's Verilog reader
stops on a string value and takes an integer one as dont_touch before the power grid.

`build/block/kw_demo_kit.v` is the same netlist with sg13g2_inv_1 and sg13g2_nand2_1 (the kit's
cells named in `reports/compare.md`). The kit has no SR latch, and the flow's synthesis ends in
Yosys's `check -assert`, which refuses the loop of two cross-coupled NAND2. So each kw_srlatch
becomes two sg13g2_nand2_1 with the loop opened: the set gate's second input takes the R_N port
where the latch closes it on Q_N (`KIT_STAND_IN` in kw/block.py). The pair has the latch's ports
and the area that reports/area.md compares it with, not its function.

## Platform

`python -m kw.block platform` makes `build/block/platform` at run time from the kit's technology
LEF (`libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`), the project's LEF, site, Liberty (typ and
slow) and GDS of the row cells, the tap and the fill, the flow files in `block/platform/`, and the
KLayout technology, layer map, extraction rules and layer RC of the flow's own ihp-sg13g2 platform
(same metal stack). Nothing is written into the flow's tree.

| setting | value | why |
|---|---|---|
| site | kw_site, 0.48 by 3.78 um | the template's site and height |
| core margin | 6.72 um | 14 sites and 16 tracks, so the core's corner lies on both grids |
| core utilisation | 40 % of the synthesised area | the taps come on top, so the placed share is higher (reports/block.md) |
| Metal1 to Metal5 tracks | x = 0.24 um + k x 0.48 um, y on 0.42 um, written from the template into the platform copy | the cells' pin grid (template rule KW.tpl.c), so every Via1 of a pin lies on a Metal2 track |
| taps | kw_tap_iso at both ends of every row (`cut_rows`, `place_endcaps`) | the template's tap policy "ends"; every row cell ties its own wells |
| fill | kw_fill_1 | keeps a run one p-well across a gap |
| power grid | Metal1 rails, vertical Metal4 stripes (1.2 um, pitch 19.2 um) to the die's top and bottom edges as the VDD and VSS pins | no core ring, because the block is far smaller than the 100 um core that the flow's ring wants |
| tie cell | kw_tie (not built yet) | a constant in the design stops the flow at link |
| seed | OR_SEED = 1 | the flow's only seed |

The library has no buffer yet (kw_buf_2 is a later cell), so the resizer cannot run. Ports are
not buffered, global placement is neither timing- nor routability-driven, the repair steps after
placement, clock tree and global route are left out (`block/no_buffer.tcl`), and the clock tree is
not built (`block/no_clock_tree.tcl`, which refuses a clock with a source pin). Every cell is
dont_touch, so none of these steps would change the design. The kit's run uses the same settings
(`block/common.mk`), so both blocks are placed and routed alike.

The constraints (`block/constraint.sdc`) time the design against a virtual clock of 10 ns, with
the input slew and output load at the kit's index point (0.174 ns, 0.0234 pF).

## Body net

VPW is a supply in every view: LEF `USE GROUND`, a Liberty pg_pin, and connected by pin name in
OpenROAD (`add_global_connection -net VPW -pin_pattern {^VPW$} -ground`). The routers skip
supplies, so the flow wires it itself:

- after the power grid (`vpw_straps.tcl`), one horizontal Metal3 strap per row on the body track,
  0.2 um wide, at the tap's VPW pin height (1.04 um above an upright row's edge, mirrored in a
  flipped row), from the trunk to the row's end;
- a vertical Metal4 trunk 2 um left of the core, with a Via3 onto every strap, reaching the die's
  bottom edge as the block pin VPW;
- after the cells have their final places (`vpw_vias.tcl`, after the clock-tree step), a Via2_XX
  at the centre of every VPW pin, taps included.

Metal2 is the kit's vertical routing layer, so no body wire runs along a row on it. Each strap
blocks two Metal3 tracks of the row's nine, because the body track lies between two tracks.

`block/figures.tcl` counts the VPW pins that do not sit under a Via2 on a Metal3 strap reaching
the trunk, and `python -m kw.report block` refuses a block with any. This own check stands beside
signoff's routed check, whose LVS still matched when one row's strap was left out (that block
failed only on the kit's M3.d at the orphaned Via2 landings). The planted fault
`vpw_strap_row` leaves out the second row's strap, and both checks must fail it.

## Figures

At commit c3f2955 (`make block`, then `python -m kw.report block`, reports/block.md) the
demonstrator on our cells has six rows in a core of 566.1 um2 (die 1479.2 um2), with eighteen
logic cells (250.4 um2: six each of kw_inv_1, kw_nand2_1 and kw_srlatch), twelve kw_tap_iso
(152.4 um2) and ninety kw_fill_1. The placed share of the core is 71.2 %, because the taps come on
top of the 40 % that sized the core. On the kit's cells the same netlist, with the six latches as
twelve sg13g2_nand2_1, needs five rows in 381.0 um2 with 42.9 % placed. The worst path, in0 to
out through the twelve chained stages, takes 1.406 ns at typ and 2.165 ns at slow (slack 8.594
and 7.835 ns against the 10 ns clock), against 0.615 and 0.954 ns on the kit's cells at their own
1.2 V and 1.08 V. The routed wire length is 433.8 um on ours and 371.3 um on the kit's. signoff's
routed check passed on that block (`signoff run signoff/kw.toml` at the same commit, 7 of 7 items).

In rows this short the taps cost more than half as much as the logic: two taps of seven sites
close every row of 52. A wider block, or rows that hold more cells, spreads that cost.

`reports/block.md` gives the die and core area, rows, utilisation, cell area by cell, wire length
beside the half-perimeter of each net's pins, and the worst slack and path delay at typ and slow
from OpenSTA, for both runs, and names its run. tests/test_block.py holds four of them against a
hand calculation on the built block:

- the worst path's delay against the sum of each stage's Liberty delay, at the slew of the stage
  before and at the next input's capacitance plus an average net's wire, within 25 %;
- the routed wire length against the half-perimeter of each net's pins, within 25 %;
- the utilisation against the Liberty areas of the logic cells and two taps a row, within 1 %;
- the core area against the placed cells' areas, fill included, which close every row, within
  0.1 %.
