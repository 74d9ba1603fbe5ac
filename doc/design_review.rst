kauri-wells: design review table
================================

One row for each finding of kauri-wells: design review of the architecture (DR-1 to DR-29), for
the cases of the plan's second review (6.1, 6.2) and for the repairs found at the reviews of the
landings (8.4, 9.x, 10.x and 16.x, by issue and item). A row whose part is not built yet says "Later" and names
its rows in signoff/pending. Run records stay in the closing notes and the history.

Severity is the review's own for DR-15 to DR-29. The other rows are graded by what the case breaks:
high where sign-off or the silicon fails, medium where a check could miss a fault, low otherwise.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Case
     - Severity
     - Fix, or why none
     - Test or run
   * - DR-1. A row cell without an NWell tie leaves every PMOS body floating in its own
       extraction.
     - high
     - Every cell ties its NWell (N+ under VDD) and its p-well (P+ to VPW).
     - signoff's lvs and pex of each lone cell, the kit's KLayout LVS in ``python -m kw.check``
       (a port check stands in for the device-less tap), and klayout-pex of each lone row cell and
       the tap in tests/test_kpex.py (devices, sizes and ports against the schematic, and
       klayout-pex's own LVS verdict).
   * - DR-2. A lone row cell cannot pass DRC, because its ring closes only with its neighbours.
     - high
     - DRC batches place each row cell between two kw_tap_iso. Only template.drc runs per cell.
     - The kit's DRC and the own decks on the built batches (``python -m kw.check build``), and
       the clean-batch cases of tests/test_decks.py.
   * - DR-3. A link lane as demonstrator uses neither kw_inv_4 nor kw_buf_2, so the routed check
       fails.
     - high
     - The first block is generated from the row-cell list, every cell dont_touch. The lane comes
       second.
     - signoff's routed check on ``make block``'s kw_demo (every row cell, the tap and the fill
       used as drawn, the kit's DRC and LVS), and tests/test_block.py (every row cell used, every
       input driven and output read, a cell added to the list appears).
   * - DR-4. In flipped rows the kit's generated nBuLay sits 0.38 um from the drawn sheet (NBL.b).
     - high
     - nBuLay is drawn up to the VDD edge, and the template study runs on two flipped rows.
     - The kit's DRC of the batches and of the template study's sketches, and signoff's abutment.
   * - DR-5. The encoder had no reset, and its unused state (1, 0) loses a token.
     - high
     - Reset to (0, 0) with the line at 0. The decoder resets data_out and req_out.
     - Later (brief:link:start_state, kw:spec:link_tokens).
   * - DR-6. The ring deck could not see a gap in a wall between wells of different body nets.
     - medium
     - iso_ring.drc traces each p-well through its P+ ties. Two body nets or none fails
       (KW.body.a).
     - tests/test_decks.py (bodies_gap, bodies_apart) and the planted fault ring_gap_bodies in
       signoff's faults check.
   * - DR-7. Row ends and rows cut by a macro were left open in the routed block.
     - high
     - kw_tap_iso, both walls inside it, is the end cap and the tap.
     - tests/test_decks.py (row_end, macro_edge, block_edge), the fault ring_gap_tap, and
       signoff's routed check on ``make block``'s kw_demo, whose rows are closed by kw_tap_iso
       (``cut_rows`` and ``place_endcaps``). The demonstrator has no macro yet, so a row cut by
       a macro is judged only by the deck case macro_edge.
   * - DR-8. Two planted faults were not caught as planned.
     - medium
     - The Table 3 fault patches schematic and layout, in two entries. The VPW/VSS swap is caught
       by lvs against the unchanged LEF.
     - signoff's faults check (``make mutants``).
   * - DR-9. Cells were sized by rules that do not bind, with gate lengths not rated for 3.3 V.
     - high
     - The sizing rules of the architecture (section "The cell"). L = 0.6 um (NMOS) and 0.5 um
       (PMOS) at 3.3 V.
     - The template study's table of rules, and tests/test_pcells.py (l at and past 0.45u and
       0.40u).
   * - DR-10. A bad PCell parameter raised no error, and a broken build exited 0.
     - medium
     - ``kw.pcells.check`` before drawing, a layer check of every written cell, and exit 1.
     - tests/test_build.py, tests/test_pcells.py and tests/test_check.py.
   * - DR-11. Side walls in every cell nearly doubled the area.
     - low
     - Row cells draw no side walls and share one ring per run.
     - reports/area.md, and the shared-ring pair against the same cells apart, measured on the
       built batch in tests/test_report.py.
   * - DR-12. DigiBnd halves the NWell spacings and was not considered.
     - low
     - Decided by the template study. Row cells carry DigiBnd, blocks never.
     - The template study (doc/template.md), and tests/test_icmp3.py (no DigiBnd in kw_icmp3).
   * - DR-13. CI had no time budget.
     - low
     - A 40-minute aim on 8 cores, each stage's time printed.
     - ``.ci/run`` prints the stage times, and ``make test`` the time of kw.char, which spreads
       its ngspice sessions over every core (about 15 s for three cells at two corners on 8
       cores, doc/char.md). The link bench is later (kw:spec:link_tokens).
   * - DR-14. A link lane as first block had to wait for second-tier cells.
     - high
     - As DR-3.
     - As DR-3.
   * - DR-15. VPW is a supply in the views, but nothing in the block wires it.
     - high
     - One Metal3 strap per row on the body track with a Via2 onto every VPW pin, taps included,
       joined by a Metal4 trunk to the block pin (doc/block.md).
     - signoff's routed check on ``make block``'s kw_demo, and the planted fault vpw_strap_row
       (the second row's strap left out) in two entries. signoff's routed LVS still matched that
       block, so the routed check fails it only on M3.d at the orphaned Via2 landings. The own
       count in ``python -m kw.report block`` (every VPW pin under a Via2 on a strap that reaches
       the trunk) fails it too and stands in for the one-net test (brief:block:vpw_one_net).
   * - DR-16. The level and threshold rows each pass while the pair fails at ratios 0.85 and 1.3.
     - medium
     - The project's own systematic budget at both corners, and a pair bench.
     - benches/pair.sp with rows pair_r085_level_0 to pair_r130_level_2 (every level decodes at
       ratios 0.85, 1 and 1.3 at typ and slow, and in 30 of 30 mismatch samples at typ), the budget
       rows budget_level_1, budget_level_2, budget_th_a and budget_th_b, and the stand-in cases of
       tests/test_pair_bench.py.
   * - DR-17. The ring deck as first written flags the plan's own tap.
     - medium
     - The deck judges p-regions over nBuLay that hold Activ.
     - tests/test_decks.py (row_end with tap against tap, tap_fill_tap, fill_between), and the
       runs tap, kw_fill_1, tap in batch_rows and batch_edges, clean in the kit's DRC, iso_ring.drc
       and body_pin.drc (``python -m kw.check build --jobs 4`` at 6c38e00).
   * - DR-18. The isteer delay's hand check could not catch a factor of 2.
     - medium
     - Time from the switch gate's crossing against the node term at the decoder input.
     - tests/test_isteer_hand.py on the extracted netlists. The node time from the gate holds on
       2I to I, I to 0, 2I to 0 and 0 to I at both corners. I to 2I and 0 to 2I are listed misses
       (brief:isteer:delay_hand_check). The gate drive has its own hand check.
   * - DR-19. Walls that merge break nmosi.c beside an ordinary cell.
     - low
     - Walled cells inset their walls by the template's wall inset.
     - Later (brief:abutment:kw_dly8).
   * - DR-20. A tapless body bounces by tenths of a volt.
     - high
     - The tapless change is set aside. Every row cell keeps its own tie.
     - None here, because signoff's extraction puts the body on an ideal node. The review's
       ngspice decks are the only run.
   * - DR-21 to DR-24. Further faults of the tapless proposal.
     - moot
     - None, because the change was set aside (DR-20).
     - None.
   * - DR-25. Yosys refuses a latch group without data_in and enable, so make block stops at
       synthesis once kw_srlatch is in.
     - high
     - The latch group also carries ``enable : "!S_N | !R_N"`` and ``data_in : "!S_N"``.
     - tests/test_latch.py reads both committed Liberty files of kw_srlatch with Yosys's
       ``read_liberty -wb -ignore_miss_func -ignore_buses`` and with OpenSTA and fails on any error
       or warning, and refuses a copy without enable and data_in (also the planted fault
       latch_no_enable). signoff's liberty passed on them at commit ae78860, and make block at the
       same commit synthesised and routed the demonstrator with six kw_srlatch (signoff's routed
       check passed).
   * - DR-26. D0 cannot both hide the A-to-B skew and stay out of the latency, and the skew grows
       about 2.6 times at the ratio limits.
     - high
     - req_out toggles at the end of the merged change pulse. D0 is sized at typ from the worst
       skew at 0.85 and 1.3 on both readings of the line.
     - Later (brief:link:d0_sizing, brief:link:data_before_req). kw_icmp3's measured table gives
       the skew at ratio 1 through both readings of the line.
   * - DR-27. The keep-alive's mismatch and the locked tolerances narrow the ratio window.
     - medium
     - A keep-alive source is matched with the threshold sources and counted in the mismatch sum.
       The two references must agree within 0.82 to 1.37.
     - Later (brief:link:ratio_window). The pair bench and the Table 3 samples after any change.
   * - DR-28. The decoder's reset has no path to data_out.
     - medium
     - During reset S_N is forced high and R_N low, for at least the 2I to 0 settle plus D0 at
       slow.
     - Later (brief:link:decoder_reset). The link bench from every encoder power-up state.
   * - DR-29. A pulse width stated at the flip boundary fails signoff's arcs check.
     - medium
     - kw.char finds the boundary at each input transition of its index with signoff's pulse
       (straight ramps, 50 % crossings, 1 fF on each output) and states 1.2 times the worse
       input's, rounded up to 5 ps, and refuses a width whose 0.7 times reaches either input's
       boundary.
     - signoff's arcs on kw_srlatch at typ and slow (``signoff run signoff/kw.toml`` at commit
       776b38e: at 18.6 ps boundary 135.5 and 210.9 ps, stated 165 and 255 ps, every pulse item
       passed), the planted fault latch_pulse_short (stated at 0.9 times), and tests/test_latch.py
       (the found boundary within 35 % of the two NAND delays, the search's refusals, the worse
       input picked in both orders). doc/kw_srlatch.md.
   * - 6.1. req_out can toggle before data_out is valid.
     - high
     - req_out toggles only after D0, longer than the worst A-to-B skew plus the latch delay.
     - Later (brief:link:data_before_req, kw:spec:link_errors).
   * - 6.2. The A-to-B skew triples at the allowed reference ratio.
     - high
     - The link bench runs at ratios 0.85, 1 and 1.3 at both corners, and D0 is sized from the
       worst skew.
     - Later (brief:link:ref_ratio_skew, kw:spec:link_errors).
   * - 8.4. kw_tap_iso tied the global substrate and had no p-well or VPW pin of its own.
     - high
     - The tap's inside is an isolated p-well with a P+ tie to VPW on the body track. The
       substrate is tied at the block's edge.
     - tests/test_tap.py, and signoff's drc, abutment, lvs and lef on the tap. The demonstrator
       passed signoff's routed check without a substrate tie, and the tie waits for the first
       block that meets other circuits (brief:block:substrate_tie).
   * - 16.1. A misspelt PCell parameter drew the default, a w wider than its band drew nothing,
       and an NMOS under 0.41 um wide drew a body tie under Act.d.
     - medium
     - One table (``kw.pcells.TABLE``) gives the declarations and ``check`` their defaults and
       limits. ``kw.pcells.create`` checks the caller's dict before KLayout drops a key, and the
       tie grows to meet Act.d.
     - tests/test_pcells.py (a misspelt name, each limit on both sides, the example set, and the
       limits case clean in the kit's DRC).
   * - 16.3. kw_icmp3's measured table drove IIN directly, and its rate was a definition.
     - medium
     - The table gives each delay through both readings of the paper's line, the pin's
       capacitance, and a level rate searched by bisection (doc/kw_icmp3.md).
     - tests/test_icmp3_hand.py (the slowest edge, the shortest hold and the capacitance against
       hand figures), and the stand-in tests of both benches.
   * - 16.4. Every batch put a tap's mirror above it, so a gap across the tap's NWell band joined
       two wells of one body net and no rule fired. KW.pin.a read only the pin shape.
     - medium
     - batch_edges adds a lone upright row, a lone flipped row and a staggered pair. KW.ring.d fails
       a p-well that enters a row cell's NWell band, and KW.pin.a also judges the drawn Metal2.
     - tests/test_decks.py (a band gap in each arrangement, the Metal2 and Via1 moved off the
       track), the planted fault ring_gap_band, and the kit's DRC of batch_edges in kw.check.
   * - 9.1. In kw_isteer's first layout Q0B ran 5.4 um beside S0, and the 1.11 fF between them
       made the current into the decoder overshoot by 0.46 I on 0 to I (0.05 I on the schematic).
     - medium
     - Q0B leaves the contact row under S0 at MD0 and runs on a track under the lower row. The
       coupling is 0.04 fF, and the overshoot 0.002 I.
     - The isteer_table bench's overshoot figures on the extracted netlist, and tests/test_isteer.py,
       which holds each dump gate's Metal2 clear of its unit's drain track.
   * - 9.2. kw_isteer's unit sources are not placed symmetrically about the reference diode.
     - low
     - None yet. A gradient along the strip would shift level I against half of level 2I.
     - No bench measures a gradient (doc/kw_isteer.md, Layout).
   * - 10.1. klayout-pex exits 0 when its own LVS finds that the layout does not match the
       schematic, so a wrong schematic still gives a netlist.
     - medium
     - kw.kpex reads klayout-pex's LVS log and refuses a cell without a "Netlists match" verdict,
       and compares the devices with the schematic itself.
     - tests/test_kpex.py (a schematic with the NMOS at 0.73 um refused on the real cell, and the
       stand-in runs with a mismatch and with no verdict).
   * - 10.2. klayout-pex's netlist of a row cell holds a net that only capacitors reach, and
       ngspice's operating point was singular on it.
     - medium
     - kw.kpex leaks each such net to ground through 1e15 ohm, as Magic's netlist does.
     - tests/test_kpex.py (the leak on a case netlist, and kw_inv_1's klayout-pex netlist inverting
       in ngspice with no warning).
   * - 10.3. klayout-pex's devices carry no pre_layout=0, so the kit's models added their own
       fringe and overlap estimate beside the extracted capacitors, and the second extraction's
       delays came out 2 to 3 % slower than Magic's with 18 % less wiring.
     - low
     - kw.kpex sets pre_layout=0 on every device, as Magic's netlist does. The delays are now 0.3
       to 0.8 % faster than Magic's (reports/extraction.md).
     - tests/test_kpex.py (test_devices_kept_as_extracted_with_pre_layout_off).
   * - 10.4. A comparison with the kit that read both libraries on one assumed grid, axis order
       or unit would misstate every ratio without a sign.
     - low
     - kw.report compare reads every table on its own index and axis order, each library in its
       own units, and refuses an unknown unit, a point outside a table and thresholds that differ.
     - tests/test_compare.py (hand values on two stand-in libraries in different units and grids,
       and the kit's typ library at its own nodes).
   * - 11.1. signoff's routed LVS matched the demonstrator with one row's VPW strap and Via3 left
       out, so it cannot show that the block has one VPW net.
     - medium
     - The flow's own count of VPW pins under a Via2 on a strap that reaches the trunk, in
       ``python -m kw.report block``, which refuses a block with any pin off its strap.
     - The planted fault vpw_strap_row (entries vpw_strap_row_routed and vpw_strap_row_report),
       tests/test_block.py (test_unstrapped_body_pin_fails, test_every_body_pin_on_a_strap), and
       the 'tool:' row brief:block:vpw_one_net.
   * - 11.2. The library has no buffer, so OpenROAD's repair_design, repair_timing, port buffering
       and clock tree stop the flow (RSZ-0022, RSZ-0110).
     - medium
     - Both runs leave these steps out (block/common.mk, block/no_buffer.tcl,
       block/no_clock_tree.tcl). Every cell is dont_touch, so none of them would change the design,
       and a clock with a source pin stops the flow with a message.
     - ``make block`` in ``make test``. The steps come back with kw_buf_2.
   * - 11.3. global_connect skips a dont_touch instance, and OpenROAD's Verilog reader takes the
       attribute dont_touch as set, so cells marked in the Verilog lost their VDD, VSS and VPW
       connections.
     - high
     - The Verilog carries only keep. OpenROAD marks the cells dont_touch before global placement,
       after the power grid (block/dont_touch.tcl).
     - signoff's routed LVS on kw_demo (every device's body and rails on their nets), and
       test_every_body_pin_on_a_strap (a Via2 on every placed cell's VPW pin).
   * - 22.1. A body pin that ties nothing passed every own deck: a row cell's well runs on into
       its neighbours' and stays named by their pins, and a tap whose tie has lost its Activ holds
       no well to judge. The kit's LVS cannot judge the tap and the port check only counts labels.
     - medium
     - iso_ring.drc's KW.body.b asks the net of every body label for a P+ tie inside an isolated
       p-well.
     - tests/test_decks.py (pin_untied, tap_untied, tie_on_substrate) and the planted fault
       tap_tie_removed, which KW.body.b alone reports.
   * - 22.2. An NMOS of a cell with a body pin could sit on the global substrate. The kit's LVS
       matched kw_inv_1 with its nBuLay cut back to the NWell band, and in a run between two taps
       no ring rule fires, because only the slivers outside the taps' walls lie beside it.
     - medium
     - iso_ring.drc's KW.body.c asks every NMOS gate within the extent of a cell that holds a body
       label to lie inside an isolated p-well.
     - tests/test_decks.py (nmos_at_wall, nmos_into_wall, nmos_outside, nmos_outside_own_cell,
       nmos_outside_label_in_child, nmos_past_outline, nmos_off_nbulay) and the planted fault
       nmos_on_substrate.
   * - 22.3. Lone PCell instances failed the kit's DRC: kw_iso_nmos with ``ring = "full"`` drew
       only its two side walls (NBL.a, NBL.c, NBL.e, NW.d1, NW.f1) and every kw_hv_pmos lacked an
       N+ tie (LU.a, NW.c1).
     - medium
     - The full ring of the PCell is a closed kw_iso_ring tied to VDD, and kw_hv_pmos draws its
       own N+ tie (``tie``, default true). The partial rings and the PMOS without its tie say in
       their descriptions and in the README what a lone instance needs (doc/pcells.md).
     - tests/test_pcells_drc.py (every clean configuration alone at its defaults and least lengths,
       and a full ring inside row cells among the batches' runs, in the kit's DRC).
   * - 22.4. kw.char and kw.check ended some bad inputs in a traceback or wrote into a folder that
       was given wrongly.
     - low
     - Both check every folder they will write before they start (kw.files.folder_problem) and
       refuse a file, a read-only folder, and for kw.check a report folder on what it reads. kw.char
       with cells named reads only their layouts and writes only their views.
     - tests/test_char.py, tests/test_build.py and tests/test_check.py (a case for each refusal,
       each showing that nothing was written).
   * - 22.5. Yosys warned on every specify delay of the timed Verilog (a real number replaced by a
       string).
     - low
     - The specify delays are whole picoseconds under a timescale of 1 ps.
     - tests/test_char.py reads every committed Verilog with ``read_verilog -specify`` and fails on
       any warning.
   * - 32. Tables on the kit's 7 x 7 grid read far short between 1 and 23.4 fF.
     - high
     - kw.char adds 0.05, 0.95 and 1.9 ns and 2, 3, 5, 10 and 14 fF.
     - tests/test_interpolation.py and the planted fault char_kit_grid.
   * - 33. A width stated at 50 ps edges did not flip the latch at 0.174 ns edges.
     - high
     - A min_pulse_width table over the pin's own transition.
     - tests/test_latch.py, a pulse of each stated width up to max_transition.
   * - 34. The latch's fall arcs hold only with the other output unloaded, and kw_icmp3 reads 2I
       without a reference.
     - medium
     - Documented. The decoder's reset lasts until its reference has settled.
     - Later (brief:link:decoder_reset).
