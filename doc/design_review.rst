kauri-wells: design review table
================================

The library's hv cells keep every NMOS in an isolated p-well on a shared ring, as planned in
kauri-wells: architecture. Every finding of the plan's design review (kauri-wells: design review of
the architecture, DR-1 to DR-14, and DR-15 to DR-24 from its later rounds) and both cases of the
second review of the plan (6.1, 6.2) have one row below, and so has the repair of kw_tap_iso
found at the review of the first landing (8.4), with the case that fails, its severity, the
fix or the reason for none, and the test or run that covers it. A row whose part is not built yet
says "later" and names the rows of the pending list (signoff/pending) that hold it.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Case
     - Severity
     - Fix, or why none
     - Test or run
   * - DR-1. A row cell had no NWell tie, so its own extraction left every PMOS body floating.
     - high
     - Every cell ties its own NWell (N+ under the VDD rail) and its own p-well (P+ to VPW).
     - * ``signoff run signoff/kw.toml``, lvs and pex (Magic extraction of each lone cell against
         its schematic). kw_inv_1 2 devices and 5 ports match, kw_nand2_1 4 devices and 6 ports.
         The extracted NMOS body is VPW and the PMOS body VDD. kw_tap_iso matched 0 devices and 2
         ports before its repair (row 8.4) and 0 devices and 3 ports after it (VDD, VSS, VPW, at
         commit 8a1ce9f).
       * The kit's KLayout LVS (``run_lvs.py --run_mode=deep``) reports "netlists match" for
         kw_inv_1 and kw_nand2_1. It extracts no circuit from kw_tap_iso, which has no device, and
         reports a mismatch against the empty subcircuit. On the repaired tap (commit b283db3,
         2026-12-20 01:03 UTC) it again writes an empty extracted netlist and reports the same
         mismatch.
         ``python -m kw.check`` now runs it on every cell in CI. For the device-less tap it records
         the kit's verdict as "not judged" and a port check stands in (each port of the subcircuit
         on one net of its own, tests/test_check.py).
       * klayout-pex 0.6.12 (``kpex extract --pdk ihp-sg13g2 --2.5D --schematic CELL.spice``, in a
         Python 3.12 venv) of kw_inv_1 and kw_nand2_1. Its LVS step matches each schematic, the NMOS
         bodies on VPW and the PMOS bodies on VDD, with no extra port. Its wiring capacitance is
         1.09 fF (kw_inv_1) and 1.64 fF (kw_nand2_1) against Magic's 1.32 and 1.99 fF (83 % and
         82 %). This is a run, not a CI test. klayout-pex enters CI with kw.char
         (brief:char:kw.char).
   * - DR-2. A lone row cell cannot pass DRC, because its ring closes only with its neighbours.
     - high
     - DRC batches place each row cell between two kw_tap_iso in two flipped rows. Only
       template.drc runs per cell.
     - * The kit's ``run_drc.py --no_density`` (main and extra rules) on the DRC batch
         build/gds/batch_rows.gds, at commit e0b12be, 2026-12-19 22:37 UTC. kw/batch.py builds it
         with every row cell between two kw_tap_iso in two flipped rows. No marker in any of the 862
         rule categories of its results database.
       * signoff's drc places each row cell between taps itself and passes the three cells.
       * The own decks iso_ring.drc and body_pin.drc run on the batches only and template.drc on
         each cell (``python -m kw.check``). tests/test_decks.py holds the clean case, the built
         batches batch_rows and batch_bodies, clean in both decks.
   * - DR-3. The demonstrator (one link lane) uses neither kw_inv_4 nor kw_buf_2, so signoff's
       routed check fails.
     - high
     - The first block is generated from the row-cell list, every row cell at least once and
       dont_touch. The lane comes second.
     - Later (kw:routed). ``signoff run signoff/kw.toml --only routed`` on the first block.
   * - DR-4. In flipped rows the kit generates nBuLay inside the merged PMOS NWell, 0.38 um from the
       drawn sheet (NBL.b).
     - high
     - nBuLay is drawn up to the VDD edge. The template study runs on two flipped rows.
     - * The kit's DRC on the DRC batch (two flipped rows sharing VDD, as in DR-2) finds no NBL.b
         marker, and on the template study's four sketch batches (two flipped rows each) none at all.
       * signoff's abutment (every pair and flip, rows sharing rails) passes, 21 side-by-side
         junctions in 9 rows at commit e0b12be, and in 8 rows with the repaired tap at commit
         8a1ce9f.
       * Two abutment faults of the tap were found and mended on the way. Abutted taps' walls were
         closer than NW.b, so the wall inset is now at least half of NW.b. The tap's nBuLay window
         met other rows' nBuLay across a notch (NBL.b) and broke the ring along the VDD edge
         (nmosi.d), so the window became a hole in the nBuLay, closed above and below. The repair
         of row 8.4 removed the window, and the tap now lies on one nBuLay sheet.
   * - DR-5. The encoder had no reset, and its unused state (1, 0) loses a token.
     - high
     - The encoder resets to (0, 0) with the line at 0. The decoder's reset puts data_out and
       req_out at 0.
     - Later (kw:spec:link_tokens and the other link rows, brief:link:start_state). The link bench
       starts from reset, and a second run starts from (1, 0) and records what the first token does.
   * - DR-6. The ring deck could not see a gap in a wall between two p-wells of different body
       nets.
     - medium
     - iso_ring.drc traces each p-well through its P+ ties to body labels. Two body nets or none
       fails.
     - Pass.

       * tests/test_decks.py: two wells on VPW and VPW_B with a 0.1 um gap in the NWell of the wall
         between them fail KW.body.a, and without the gap pass every rule of iso_ring.drc. A well
         tied only to VSS and a well without a tie fail KW.body.a too.
       * Planted fault ring_gap_bodies (a gap one wall width tall in kw_tap_iso's right wall, which
         in the batch batch_bodies parts the tap's own well on VPW from a run on VPW_B): caught by
         ``python -m kw.check build --skip-kit-drc`` with KW.body.a in signoff's faults check. The
         kit's ``run_drc.py --no_density`` on the same build reports no marker (run on 2026-12-20,
         outside CI).
   * - DR-7. Row ends and rows cut by a macro were left open in the routed block (NW.a, nmosi.d,
       nmosi.b).
     - high
     - kw_tap_iso, with both walls wholly inside it, is the end cap (``tapcell -endcap_master``) and
       the tap.
     - Partly. kw_tap_iso is the end cap, with both walls inside it and its outer side needing
       nothing beyond it. It exists and abuts (abutment of tap against tap passes).

       * tests/test_decks.py: a row end with tap against tap (kw_tap_iso, kw_tap_iso, cells,
         kw_tap_iso in two flipped rows) and a macro edge (rows cut by a block with its own ring,
         the runs closed by kw_tap_iso against its edge) are clean in iso_ring.drc and body_pin.drc.
       * Planted fault ring_gap_tap (a gap one wall width tall in the tap's left wall): caught by
         kw.check with KW.ring.c (the tap's well reaches the nBuLay's edge at every row's left end)
         in signoff's faults check, while the kit's DRC of the same build reports no marker.
       * The row end in a routed block is later (kw:routed), and so is the case tap, kw_fill_1, tap
         (brief:cell:kw_fill_1).
   * - DR-8. Two planted faults were not caught as planned.
     - medium
     - The Table 3 fault patches schematic and layout alike and its build remakes kw_icmp3, in two
       entries (spec:table3_b_at_1, spec:table3_th_b). The VPW/VSS swap is caught by signoff's lvs
       (port order), and its build does not regenerate the LEF.
     - Pass. signoff's faults check (``make mutants``, and ``signoff run signoff/kw.toml`` at
       commit a53a4b6) catches all seven entries. The body pin merged onto the VSS rail
       (tests/faults/body_on_vss.patch) is caught by signoff's lvs ("the ports VSS and VPW are
       shorted") and by kw.check (KW.pin.b), and the two ring gaps by kw.check (KW.ring.c,
       KW.body.a). kw_icmp3's MP2 given MP1's width (tests/faults/icmp3_threshold_width.patch, the
       layout drawn from the patched schematic) is caught by spec:table3_b_at_1 (b_at_1 = 8e-11 at
       typ) and spec:table3_th_b (th_b 0.46 to 0.52 I over the 30 samples). VPW and VSS swapped in
       kw_icmp3's ``.subckt`` line (tests/faults/icmp3_vpw_vss_swap.patch, the LEF not remade) is
       caught by lvs: the port order differs from the LEF's pins.
   * - DR-9. Cells were sized by rules that do not bind, with gate lengths not rated for 3.3 V.
     - high
     - The sizing rules of kauri-wells: architecture, section "The cell". 3.3 V gates at
       L = 0.6 um (NMOS) and 0.5 um (PMOS).
     - Pass.

       * The template study records each template number with its rule (section "The chosen
         template").
       * The cells use L = 0.6 um (NMOS) and 0.5 um (PMOS) from the template.
       * tests/test_pcells.py holds l at 0.45u (accepted) and 0.44u (refused), and the PMOS at 0.40u
         and 0.39u. tests/test_build.py builds with l_nmos = 0.44 and is refused naming the
         parameter.
   * - DR-10. A bad PCell parameter could not raise an error, and a broken build exited 0.
     - medium
     - ``kw.pcells.check`` runs before drawing. build.py checks every written cell's layers and
       exits 1. kw.check fails a missing or incomplete report.
     - Pass.

       * tests/test_build.py: unknown cell, no cells, bad template and bad parameter each exit 1,
         files already built are kept, and an empty cell fails the layer check.
       * tests/test_pcells.py: a PCell given bad values draws nothing and logs the message.
       * tests/test_check.py: a missing, garbled or empty report, a report lacking one section, a
         deck that stops on an error, a kit DRC run without results or with a rule table dropped,
         and a kit LVS run with no verdict each fail kw.check. tests/test_decks.py: each deck
         refuses a missing or unreadable GDS, a missing layer map, a garbled template and a
         layout with nothing to judge, and writes no report then.
   * - DR-11. Side walls in every cell nearly doubled the area.
     - low
     - Row cells draw no side walls, and a run shares one ring closed by kw_tap_iso. Only a cell with
       a body of its own (kw_dly8) draws full walls.
     - * Area report (``python -m kw.report area``, commit e0b12be). kw_inv_1 5 sites (9.07 um2),
         kw_nand2_1 7 sites (12.70 um2). A cell with its own walls would be 2.02 um wider. The
         batch's shared-ring pair saves 29.03 um2 against the same cells in two runs of their own.
         With the repaired tap of 7 sites (area report at commit 0da0ba5) the pair saves 25.40 um2.
       * Template study (``python -m kw.sketch --out build/study``, 2026-12-19). Sketches of five row
         cells on four templates, each batch clean in the kit's DRC. The tie beside the NMOS is
         chosen on the five sketches (3.5 % less than the strip), while the architecture's
         three-cell sum alone favours the strip by 1.3 % (the template study, section "The choice").
   * - DR-12. DigiBnd halves the NWell spacings and was not considered.
     - low
     - The template study decides, by DRC of both choices and by signoff's extraction. Row cells
       carry DigiBnd, blocks never.
     - * Template study. The kit's DRC of each variant's sketch batch is clean, and DigiBnd saves
         two tracks with the tie beside the NMOS.
       * signoff's drc, lvs and pex on the three cells with DigiBnd and on the same layouts with
         layer 16/0 removed (a configuration outside the repository naming those layouts, commit
         0e5b0de, 2026-12-19). With DigiBnd drc, lvs and pex pass. Without it the same layouts fail
         NW.c1, NW.d1, NW.e1 and NW.f1 (the rules that DigiBnd relaxes, layout rules section 8.1),
         while lvs still matches with the same bodies and the wiring capacitance of kw_inv_1 moves
         from 1.321 to 1.322 fF.
       * The block kw_icmp3 is drawn on a stack without DigiBnd (0.62 um NWell spacings), and
         tests/test_icmp3.py finds no DigiBnd in its GDS. The kit's DRC of batch_blocks and
         signoff's drc, lvs and pex pass it (commit a53a4b6).
   * - DR-13. No CI time budget, and characterisation and the link bench ran serially.
     - low
     - A 40-minute budget on 8 cores with each stage's time printed. kw.char spread over ``nproc``
       workers. The link bench sized from a measured time per token.
     - ``.ci/run`` prints each stage's time. On a clean clone at the first landing (closing note of
       issue 2) install took 3 s and make test 48 s. Characterisation and the link bench are later
       (brief:char:kw.char, kw:spec:link_tokens).
   * - DR-14. A link lane as first block had to wait for second-tier cells and be redone.
     - high
     - As DR-3, the generated block grows with each cell.
     - Later (kw:routed). The routed check in each issue.
   * - DR-15. VPW was a supply in the views, but nothing in the block could wire it.
     - high
     - VPW stays a supply. One Metal3 strap per row on the body track, with a Via2 onto every VPW
       pin, taps included (kauri-wells: architecture, section "Body net in the block").
     - Later (kw:routed). The routed check finds exactly one VPW net.
   * - DR-16. The level and threshold rows each pass while the pair fails at reference ratios 0.85
       and 1.3.
     - medium
     - A systematic budget as the project's own rows at both corners (L1 and L2/2 within 4 %, th_a
       and th_b within 5 %), and a pair bench with separate references at 0.85, 1 and 1.3.
     - Partly. kw_icmp3's thresholds without mismatch lie within 5 % of 0.5 I and 1.5 I at both
       corners (th_a 0.4875 and 0.4925 I, th_b 1.4925 and 1.5075 I, ``signoff sim signoff/kw.toml
       table3`` at commit a53a4b6, doc/kw_icmp3.md). The levels of kw_isteer and the pair bench
       are later (brief:link:pair_bench, brief:link:systematic_budget).
   * - DR-17. The ring deck as first written flags the plan's own tap.
     - medium
     - The deck judges p-regions over nBuLay that hold Activ, and fails one that reaches the
       nBuLay's edge (kauri-wells: architecture, section "Own Ruby decks").
     - Partly. tests/test_decks.py: the row end and tap against tap are clean in iso_ring.drc, and a
       well reaching the nBuLay's edge fails KW.ring.c (the ring_gap_tap fault). The case tap,
       kw_fill_1, tap comes with kw_fill_1 (brief:cell:kw_fill_1).
   * - DR-18. The isteer delay's hand check could not catch a factor of 2.
     - medium
     - Time from the switch gate's crossing and compare that with the node term at the decoder
       input (its capacitance over the input diode's gm, times ln 2). The gate drive is reported
       apart.
     - Later (brief:isteer:delay_hand_check). The hand check in the isteer bench's tests.
   * - DR-19. Walls that touch and merge break nmosi.c beside an ordinary cell.
     - low
     - Every walled cell insets its walls by the template's wall inset. Walls never merge.
     - Later (brief:cell:kw_dly8, brief:abutment:kw_dly8). signoff's abutment with kw_dly8 in every
       flip.
   * - DR-20. A tapless body bounces by tenths of a volt.
     - high
     - The tapless change is set aside, and every row cell keeps its own tie (kauri-wells:
       architecture, section "Why every row cell ties its own well").
     - No test here, because signoff's extraction puts the body on an ideal VPW node and cannot
       see the bounce. The review's own ngspice decks are the only run. Each cell's own tie shows
       in signoff's lvs (DR-1).
   * - 8.4. kw_tap_iso tied its ring and the global substrate, and had no p-well of its own and
       no VPW pin, against the cell list of the specification.
     - high
     - The tap's inside, between its walls, is an isolated p-well on one nBuLay sheet, with a P+
       tie wired to pin VPW on Metal2 on the body track, as in every row cell. The window and its
       substrate tie are gone, and the tap is 7 sites (12.70 um2) instead of 8 (14.52 um2). No row
       cell ties the global substrate, which is tied to VSS at the block's edge (see below).
     - * tests/test_tap.py: the tap holds one isolated p-well with Activ, closed and wholly on
         nBuLay. Its P+ tie reaches the VPW pin on the body track and no rail. Both walls lie inside
         the tap, and its width in the template study is 7 sites at the limit and 8 one grid past.
       * signoff's drc, abutment, lvs, pex, lef and rebuilt pass at commit 8a1ce9f. lvs matches 0
         devices and 3 ports (VDD, VSS, VPW) with the port order of the LEF.
       * The kit's ``run_drc.py --no_density`` on build/gds/batch_rows.gds built at commit
         8a1ce9f (2026-12-20 00:43 UTC) reports no marker in any of its 862 rule categories.
       * The template study's sketch batches hold the tap of each variant's template. On
         2026-12-20 the run at 00:48 UTC found M1.d twice in the tap in each strip variant, its via
         to VPW below its tie. With the tie reaching the body track (commit 0da0ba5) the run at
         00:54 UTC is clean in all four variants.
       * The substrate tie at the block's edge is later (brief:block:substrate_tie, kw:routed).
   * - DR-21 to DR-24. Further faults of the tapless proposal.
     - moot
     - None, because the change they concern was set aside (DR-20).
     - None.
   * - 6.1. req_out can toggle before data_out is valid.
     - high
     - req_out toggles only after the delay D0, which exceeds the worst A-to-B skew plus the latch
       delay. The link bench samples data_out at each req_out edge.
     - Later (brief:link:data_before_req, kw:spec:link_errors).
   * - 6.2. The A-to-B skew triples at the allowed reference ratio.
     - high
     - The link bench runs at ratios 0.85, 1 and 1.3 at both corners with zero errors, and D0 is
       sized from the worst skew found.
     - Later (brief:link:ref_ratio_skew, kw:spec:link_errors).

Runs named "kw.check" here are ``python -m kw.check build`` on 2026-12-20, on the tree of commit
f6aed9b, with the kit's DRC (both batches without a marker), and with ``--skip-kit-drc`` in CI.

The review grades DR-15 to DR-20 itself. The other rows are graded by what the case breaks: high
where sign-off or the silicon fails, medium where a check could miss a fault, and low otherwise.

Runs that give no commit or date were made on 2026-12-19, at the commit that added the first review
table (dcb75be) or the one before it.

The global substrate (8.4)
--------------------------

Inside a row every Activ lies over nBuLay, and no N+ Activ sits in the global substrate, so the
kit's latch-up rules ask for no substrate tie there (the kit's DRC of the batch is clean without
one). The substrate still must be held at VSS under the block, to keep the nBuLay junction reverse
biased. It is tied at the block's edge, where the nBuLay of the rows ends. The first block must
draw that tie and the routed check must judge it. Magic's extraction of each lone cell shows the
substrate as untied_substrate, which will stay so for a lone cell.

Cases 6.1 and 6.2
-----------------

Both cases of the second review held when read against kauri-wells: architecture (sections "Analog
blocks" and "The link, assembled from the cells"). Nothing was simulated, because the link is not
built yet.

**6.1.** The decoder clocks its toggle flip-flop on the change pulse of node A or B and sets
data_out from the set-reset latch on NOT B. On a step from 0 to 2I the input current passes 0.5I
before 1.5I, so A falls and starts the pulse before B falls and sets the latch. A receiver that
captures data_out on the req_out edge then reads the old value. The step from 2I to 0 fails the same
way, with B rising before A resets the latch. The plan states no order between the two outputs, and
a bench that samples both at the end of each token counts no error.

**6.2.** Encoder and decoder have separate references, and row table3_ref_low asks for correct
levels down to an encoder-to-decoder unit-current ratio of 0.85. Take a step from 0 to 2I, with
nodes a and b each needing a charge Q to switch. At ratio 1 the net currents past the thresholds
0.5I and 1.5I are 1.5I and 0.5I, a skew of Q/(0.5I) - Q/(1.5I) = 1.33 Q/I. At ratio 0.85 the line
carries 1.7I and the net currents are 1.2I and 0.2I, a skew of 5 Q/I - 0.83 Q/I = 4.17 Q/I, about
three times as long. A D0 sized on the matched link no longer covers it. A and B then give separate
pulses and req_out toggles twice for one token, while every spec row still passes.
