# Review table

Each finding of the design review of the architecture (kauri-wells: design review of the
architecture, DR-1 to DR-14), and each case of the second review of the plan (issue 6), with the
test or run that covers it and its result. Runs named here were made on 2026-12-19 on the commit
that adds this table or the one before it; "later" means a later issue owns it and nothing here
covers it yet.

| finding | test or run | result |
|---|---|---|
| DR-1 lone cell bodies | `signoff run signoff/kw.toml` (lvs, pex: Magic extraction of each lone cell against its schematic); the kit's KLayout LVS (`run_lvs.py --run_mode=deep`) of kw_inv_1 and kw_nand2_1 against their schematics | signoff lvs: kw_inv_1 2 devices and 5 ports match, kw_nand2_1 4 devices and 6 ports, kw_tap_iso 0 devices and 2 ports; the extracted NMOS body is VPW and the PMOS body VDD. Kit LVS: both "netlists match". The kit's LVS extracts no circuit from kw_tap_iso, which has no device (it reports a mismatch against the empty subcircuit); signoff's lvs matches its two ports. klayout-pex 0.6.12 (`kpex extract --pdk ihp-sg13g2 --2.5D --schematic CELL.spice`, in a Python 3.12 venv) of kw_inv_1 and kw_nand2_1: its LVS step matches each schematic, the NMOS bodies on VPW and the PMOS bodies on VDD, with no extra port; its wiring capacitance is 1.09 fF (kw_inv_1) and 1.64 fF (kw_nand2_1) against Magic's 1.32 and 1.99 fF (83 % and 82 %). This is a run, not a CI test: klayout-pex enters CI with kw.char |
| DR-2 lone cells not judged alone | `kw/batch.py`: the DRC batch build/gds/batch_rows.gds places every row cell between two kw_tap_iso in two flipped rows; the kit's `run_drc.py --no_density` (main and extra rules) on it, at commit e0b12be, 2026-12-19 22:37 UTC | no marker in any of the 862 rule categories of its results database. signoff's drc places each row cell between taps itself: pass for the three cells |
| DR-3 demonstrator uses every row cell | later (the generated block) | open: kw:routed in signoff/pending |
| DR-4 flipped rows and NBL.b | the batch's two flipped rows sharing VDD, nBuLay drawn up to the VDD edge (template ring and bands); kit DRC on the batch and on the template study's four sketch batches (two flipped rows each); signoff's abutment (every pair and flip, rows sharing rails) | no NBL.b marker in the batch; abutment passes (21 side-by-side junctions in 9 rows). Two abutment faults of the tap were found and mended on the way: abutted taps' walls closer than NW.b (the wall inset is now at least half of NW.b), and the tap's nBuLay window meeting other rows' nBuLay across a notch (NBL.b) and breaking the ring along the VDD edge (nmosi.d): the window is now a hole in the nBuLay, closed above and below |
| DR-5 encoder reset and state (1, 0) | later (the link) | open: kw:spec:link_* |
| DR-6 gap in a wall between body nets | later (iso_ring.drc) | open: brief:decks:own, brief:fault:ring_gap_bodies |
| DR-7 row ends and macro edges | kw_tap_iso is the end cap: both walls inside it, its outer side needing nothing beyond it (abutment of tap against tap passes); the routed block is later | partly: the cell exists and abuts; the row end in a block is open (kw:routed) |
| DR-8 planted faults caught as planned | later (faults) | open: brief:fault:* |
| DR-9 sizing rules and 3.3 V gate lengths | docs/template.md records each template number with its rule; the cells use L = 0.6 um (NMOS) and 0.5 um (PMOS) from the template; tests/test_pcells.py holds l at 0.45u (accepted) and 0.44u (refused), PMOS at 0.40u and 0.39u; tests/test_build.py builds with l_nmos = 0.44 and is refused naming the parameter | pass |
| DR-10 bad parameters and broken builds | `kw.pcells.check` before drawing; build.py checks every written cell's layers and exits 1; tests/test_build.py (unknown cell, no cells, bad template, bad parameter, each exit 1, files already built kept) and tests/test_pcells.py (a PCell given bad values draws nothing and logs the message) | pass; an empty report failing kw.check is later (kw.check) |
| DR-11 side walls and area | reports/area.md (`python -m kw.report area`); the batch's shared-ring pair against the same cells in runs of their own; the template study (`python -m kw.sketch --out build/study`, docs/template.md): sketches of five row cells on four templates, each batch through the kit's DRC | kw_inv_1 5 sites (9.07 um2), kw_nand2_1 7 sites (12.70 um2); a cell with its own walls would be 2.02 um wider; the pair saves 29.03 um2 against two runs of their own. The study's batches are clean in all four variants; the tie beside the NMOS is chosen on the five sketches (3.5 % less than the strip), while the architecture's three-cell sum alone favours the strip by 1.3 % (docs/template.md, "The choice") |
| DR-12 DigiBnd | the template study (docs/template.md): the kit's DRC of each variant's sketch batch (all clean; DigiBnd saves two tracks with the tie beside the NMOS); signoff's drc, lvs and pex on the three cells with DigiBnd and on the same layouts with layer 16/0 removed (a configuration outside the repository naming those layouts, at commit 0e5b0de, 2026-12-19) | with DigiBnd: drc, lvs and pex pass. Without it, the same layouts fail NW.c1, NW.d1, NW.e1 and NW.f1 (the rules that DigiBnd relaxes, layout rules section 8.1) while lvs still matches with the same bodies and the wiring capacitance of kw_inv_1 moves from 1.321 to 1.322 fF. Row cells carry DigiBnd |
| DR-13 CI budget | `.ci/run` prints each stage's time | see the closing note of the issue; characterisation and the link bench are later |
| DR-14 lane waits for second-tier cells | later (the generated block) | open: kw:routed |

## Second review of the plan (issue 6)

Its two cases held for the plan; each is entered in doc/design_review.rst (the place the issue
names), with the rule it adds to the link. Both concern the link, which is not built yet:

| case | where it stands |
|---|---|
| 6.1 req_out can toggle before data_out is valid | not built yet: pending rows brief:link:data_before_req and kw:spec:link_errors |
| 6.2 the A-to-B skew triples at the allowed reference ratio | not built yet: pending row brief:link:ref_ratio_skew |
