# The template study

Which row template the cells are drawn on: the vertical stack of a row cell, derived from the kit's
rules, for four variants, each judged by sketches of five cells drawn on it, placed as a row places
them and run through the kit's DRC. Design review findings DR-4, DR-9, DR-11 and DR-12 (kauri-wells:
design review of the architecture).

## The question

1. **DigiBnd or not.** Inside DigiBnd (layer 16/0, the marker for digital designs) the NWell rules in
   ThickGateOx are relaxed (layout rules, section 8.1): NW.c1 0.62 to 0.31 um (NW.c1.dig), NW.d1 0.62
   to 0.31 um (NW.d1.dig), NW.e1 0.62 to 0.24 um (NW.e1.dig), NW.f1 0.62 to 0.24 um (NW.f1.digibnd).
   These are the spaces from the ring's walls and the PMOS NWell to the NMOS, the body tie and the
   N+ tie, so they set one to two tracks of the height.
2. **Where the body tie goes.** Either beside the NMOS (a P+ column at the cell's left, as
   `prims.iso_nmos` draws it): no extra height, about 0.59 um more width in every cell; or as a P+
   strip along the bottom of the p-well across the whole cell width: no extra width, but the strip and
   its pSD sit between the bottom wall and the NMOS (about 0.73 um more height).

The variants are those of `kw.study`: dig-beside, dig-strip, nodig-beside, nodig-strip. The choice is
the variant with the least area summed over the sketches of kw_inv_1, kw_nand2_1 and kw_xor2_1 (the
cells the architecture names for it; `kw.sketch.CHOICE_SET`), among the variants whose batch is clean
in the kit's DRC. Two more cells of the architecture's cell list, kw_inv_4 and kw_buf_2, are sketched
as well, and the area summed over all five is recorded beside it.

## The method

Last run on 2026-12-20 (00:54 to 00:58 UTC), with kw/prims.py, kw/stack.py and kw/sketch.py at
commit 17a1e7b and cells/kw_tap_iso/kw_tap_iso.py at 0da0ba5 (the tap with an isolated p-well of its
own, tied to VPW, and its N+ tie stopping max(TGO.a, NW.e1 or its DigiBnd value) short of its
sides):

    python -m kw.sketch --out build/study

For each variant this:

1. writes the variant's template with `python -m kw.study --variant VARIANT --out build/study/VARIANT/kw_template.toml`;
2. draws sketches of kw_inv_1, kw_nand2_1, kw_xor2_1, kw_inv_4 and kw_buf_2 on it, and builds
   `build/study/VARIANT/batch.gds` (top cell `batch`) with `kw.batch.rows_pair`: the five sketches in
   one run of two flipped rows sharing the VDD rail (each row kw_tap_iso + run + kw_tap_iso), then
   each sketch alone between two kw_tap_iso in two flipped rows. The tap is the project's own
   kw_tap_iso, drawn by `kw.cells.draw_cell` with the variant's template;
3. runs the kit's full DRC on the batch, two variants at a time:
   `python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/study/VARIANT/batch.gds --topcell=batch --run_dir=build/study/VARIANT/drc --no_density --mp=2`,
   and counts the markers per rule in its results database (klayout.rdb). A marker that the deck
   reports in the top cell is given to the cell whose outline holds its centre;
4. writes `build/study/summary.json` (sites, areas, the area summed over `kw.sketch.CHOICE_SET` and
   over all five sketches, markers per rule and per cell, and for each sum the least-area variant
   among the clean ones), and its committed copy reports/template_study.json (only a whole run with
   the DRC writes it).

The whole run, four DRC runs included, took 204 s. `--no-drc` leaves the DRC out (widths and areas only).

**What a sketch holds.** What sets a cell's size: Activ, GatPoly with its contact at the template's
gate_y, source and drain contacts with their Metal1, the body tie, the N+ tie under the VDD rail, and
the row's frame (`prims.frame`: bottom wall, nBuLay, NWell band, pSD band, ThickGateOx, DigiBnd by the
template, prBoundary, rails). No signal wiring. Device widths fill the template's bands (NMOS
nmos_top - nmos_bottom, PMOS pmos_top - pmos_bottom); L = 0.6 um (NMOS) and 0.5 um (PMOS), the 3.3 V
ratings (process specification, sections 2.4 to 2.6). The NMOS and PMOS gates of one input share a
centre, one poly column per gate with its contact at gate_y, as kw_nand2_1 does; the pitch of two
columns is the larger of what the NMOS row and the PMOS row need there. The beside tie is drawn by the
primitive's own code (`prims.tie_beside_room`, `prims.draw_body_tie`); the strip is drawn by
`kw.sketch.strip_tie`: P+ Activ from devices.edge_n to the cell width less devices.edge_n, centred on
the template's body.track_y (kw.study puts the body track on the strip's middle) and body.tie_width
high, with a contact row and pSD over it across the whole cell (abutted cells merge it). In a drawn
cell the strip's Metal1 would be cut where the NMOS sources drop to the VSS rail; that does not change
the size. With the dig-beside template the sketches of kw_inv_1 and kw_nand2_1 have the same Activ,
GatPoly, Cont, pSD, NWell, nBuLay and ThickGateOx as the drawn cells (tests/test_stack.py holds this).

**Topologies.**

| sketch | NMOS row (nets between gates; (x) uncontacted) | PMOS row (\| a break in the Activ) |
|---|---|---|
| kw_inv_1 | VSS A Y | VDD A Y |
| kw_nand2_1 | VSS A (n1) B Y | VDD A Y B VDD |
| kw_xor2_1 = NOR(A&B, NOR(A, B)) | VSS A N1 B VSS C Y A (m) B VSS, C = N1 | VDD A (p1) B N1 \| Y C q A VDD B q |
| kw_inv_4 (four fingers in parallel) | VSS A Y A VSS A Y A VSS | VDD A Y A VDD A Y A VDD |
| kw_buf_2 (inverter of one finger driving one of two) | X A VSS X Y X VSS | X A VDD X Y X VDD |

The xor2's PMOS pull-up has four nodes of odd degree (VDD, q, N1, Y), so one row of Activ cannot hold
it without a break; the break sits between the NOR2's B and the AOI21's C, and the gate order A B C A B
is the NMOS row's, so every gate has one poly column. The two q diffusions are joined in Metal1 in a
drawn cell. kw_inv_4 has one poly column per NMOS/PMOS finger pair, every diffusion between two
fingers shared and contacted. kw_buf_2 puts the first inverter's output X at the row's left end and
shares the rail diffusion between its gate A and the first of the second inverter's two X gates: a
chain of three gates with contacted joints in each row.

**Width.** Each sketch's width is the whole number of 0.48 um sites that its widest row needs: the
body tie when beside (`prims.tie_beside_room`: half of pSD.b, pSD.c1, the tie, then Act.b or
pSD.c1 + pSD.d to the N+ Activ: 0.695 um), else devices.edge_n (Act.b / 2); the row; devices.edge_n
(or edge_p) on the right. "needs" in the tables is that width before rounding to sites.

## The variants

Figures from `python -m kw.sketch --out build/study` (2026-12-19, run at 22:23 to 22:26 UTC and
again, with kw.sketch.CHOICE_SET set to all five sketches, at 22:27 to 22:30 UTC: the same sites,
areas and DRC results). After the repair of kw_tap_iso the study was run twice more on 2026-12-20.
The run at 00:48 to 00:52 UTC found M1.d twice in kw_tap_iso in each strip variant, because the
tap's via to VPW sat on the strip's body track, below its tie. With the tie reaching the track (commit
0da0ba5) the run at 00:54 to 00:58 UTC gave the same sites and areas as before (the tap is in no
sum) and no kit DRC marker in any variant. That run wrote reports/template_study.json. Area = sites x 0.48 um x
height. "three named" is the sum over kw_inv_1, kw_nand2_1 and kw_xor2_1, the cells the architecture
names for the choice; "all five" adds kw_inv_4 and kw_buf_2.

### dig-beside (DigiBnd, tie beside the NMOS)

Height 9 tracks, 3.78 um.

| sketch | needs (um) | sites | area (um2) |
|---|---|---|---|
| kw_inv_1 | 2.08 | 5 | 9.07 |
| kw_nand2_1 | 2.96 | 7 | 12.70 |
| kw_xor2_1 | 6.31 | 14 | 25.40 |
| kw_inv_4 | 5.02 | 11 | 19.96 |
| kw_buf_2 | 4.04 | 9 | 16.33 |
| **sum, three named** | | 26 | **47.17** |
| **sum, all five** | | 46 | **83.46** |

Kit DRC markers: none.

### dig-strip (DigiBnd, tie as a strip)

Height 11 tracks, 4.62 um.

| sketch | needs (um) | sites | area (um2) |
|---|---|---|---|
| kw_inv_1 | 1.49 | 4 | 8.87 |
| kw_nand2_1 | 2.37 | 5 | 11.09 |
| kw_xor2_1 | 5.72 | 12 | 26.61 |
| kw_inv_4 | 4.43 | 10 | 22.18 |
| kw_buf_2 | 3.45 | 8 | 17.74 |
| **sum, three named** | | 21 | **46.57** |
| **sum, all five** | | 39 | **86.49** |

Kit DRC markers: none.

### nodig-beside (no DigiBnd, tie beside the NMOS)

Height 11 tracks, 4.62 um.

| sketch | needs (um) | sites | area (um2) |
|---|---|---|---|
| kw_inv_1 | 2.08 | 5 | 11.09 |
| kw_nand2_1 | 2.96 | 7 | 15.52 |
| kw_xor2_1 | 6.31 | 14 | 31.05 |
| kw_inv_4 | 5.02 | 11 | 24.39 |
| kw_buf_2 | 4.04 | 9 | 19.96 |
| **sum, three named** | | 26 | **57.66** |
| **sum, all five** | | 46 | **102.01** |

Kit DRC markers: none.

### nodig-strip (no DigiBnd, tie as a strip)

Height 12 tracks, 5.04 um.

| sketch | needs (um) | sites | area (um2) |
|---|---|---|---|
| kw_inv_1 | 1.49 | 4 | 9.68 |
| kw_nand2_1 | 2.37 | 5 | 12.10 |
| kw_xor2_1 | 5.72 | 12 | 29.03 |
| kw_inv_4 | 4.43 | 10 | 24.19 |
| kw_buf_2 | 3.45 | 8 | 19.35 |
| **sum, three named** | | 21 | **50.80** |
| **sum, all five** | | 39 | **94.35** |

Kit DRC markers: none.

An earlier run of this study (2026-12-19, three sketches) found nmosi.b in the dig-strip sketches and
NBL.a and NW.e1 in kw_tap_iso. They came from ring.nbulay_bottom, which kw/stack.py then took from the
NMOS band even where the strip is the lowest iso-PWell Activ, and from the tap's window band and N+
tie. With kw/stack.py and kw_tap_iso at 1255598 the kit's DRC reported none in any variant.

### Summary

| variant | tracks | height (um) | inv_1 / nand2_1 / xor2_1 / inv_4 / buf_2 sites | area, three named (um2) | area, all five (um2) | kit DRC markers |
|---|---|---|---|---|---|---|
| dig-beside | 9 | 3.78 | 5 / 7 / 14 / 11 / 9 | 47.17 | 83.46 | none |
| dig-strip | 11 | 4.62 | 4 / 5 / 12 / 10 / 8 | 46.57 | 86.49 | none |
| nodig-beside | 11 | 4.62 | 5 / 7 / 14 / 11 / 9 | 57.66 | 102.01 | none |
| nodig-strip | 12 | 5.04 | 4 / 5 / 12 / 10 / 8 | 50.80 | 94.35 | none |

Per cell, strip minus beside (um2; a negative number: the strip is smaller):

| variants | kw_inv_1 | kw_nand2_1 | kw_xor2_1 | kw_inv_4 | kw_buf_2 | three named | all five |
|---|---|---|---|---|---|---|---|
| dig-strip - dig-beside | -0.20 | -1.61 | +1.21 | +2.22 | +1.41 | -0.60 | +3.02 |
| nodig-strip - nodig-beside | -1.41 | -3.43 | -2.02 | -0.20 | -0.60 | -6.85 | -7.66 |

Among the clean variants the least area over the three named sketches is dig-strip's, over all five
dig-beside's. reports/template_study.json (written by the run, committed) records the sites, areas
and DRC results and, for kw.sketch.CHOICE_SET, the least-area clean variant (`least_area_clean`).

**DigiBnd and extraction.** Whether DigiBnd changes what extraction sees (Magic reads layer 16/0 as
its digisub layer) is judged by signoff's lvs on the chosen cells, `signoff run signoff/kw.toml --only
lvs`; the result is row DR-12 of the design review table (kauri-wells: design review table).

## The choice

**DigiBnd: yes.** It takes two tracks off the beside variants (9 against 11) and one off the strip
variants (11 against 12), and every variant is clean in the kit's DRC. What extraction sees does not
change: signoff's lvs and pex on the three drawn cells with DigiBnd and on the same layouts with layer
16/0 removed match the same devices with the same bodies, and kw_inv_1's wiring capacitance moves
from 1.321 to 1.322 fF; without DigiBnd the same layouts fail NW.c1, NW.d1, NW.e1 and NW.f1 (design
review table, row DR-12).

**Body tie: beside the NMOS (dig-beside).** The architecture asks for the choice by least area over
the sketches of kw_inv_1, kw_nand2_1 and kw_xor2_1. Over those three, dig-strip is 0.60 um2 (1.3 %)
smaller. Over the five sketches, kw_inv_4 and kw_buf_2 added (two more row cells of the
architecture's list), dig-beside is 3.02 um2 (3.5 %) smaller. The strip saves the tie's 0.59 um of
width in every cell and costs 0.84 um (two tracks) of height, so it wins only in cells narrower than
about 3.25 um before rounding to sites: kw_inv_1 and kw_nand2_1 are, kw_xor2_1, kw_inv_4 and kw_buf_2
are not, and neither are the row cells still to come (kw_srlatch, kw_dly8, the flip-flops of the
link), nor kw_tap_iso (seven sites either way, 9 against 11 tracks). The template is the row of every
cell, so it is chosen on the five sketches: kw.sketch.CHOICE_SET holds all five, and
tests/test_stack.py holds kw.study.CHOSEN to the least-area clean variant over that set. The
three-cell sums of the architecture's criterion stay in the tables above; by that criterion alone
this choice costs 0.60 um2 over kw_inv_1, kw_nand2_1 and kw_xor2_1.

## The chosen template

Every number of template/kw_template.toml (dig-beside), with the rule that set it. The stack's part
is the text of `python -m kw.study` (2026-12-19):

    ring.wall                    0.62 nmosi.d (ring at least 0.62 um, unbroken)
    body.tie_width                0.3 Cnt.a + 2 Cnt.c
    cell.height_tracks              9 whole tracks of 0.42 um holding the stack (3.58 um with NMOS 0.6 um and PMOS 0.9 um)
    bands.nmos_bottom             0.7 bottom wall (half of 0.62) + nmosi.c
    bands.nmos_top               1.38 NMOS band of 0.68 um (0.6 um and 0.08 um of slack)
    bands.nwell_bottom           1.77 NMOS top + nmosi.c
    bands.psd_bottom             1.78 NMOS top + pSD.j1 (pSD space to NFET gate)
    bands.pmos_bottom            2.18 NMOS top + pSD.j1 + pSD.i1
    bands.gate_y                 1.78 midway between the bands (gate contacts; Cnt.e on each side)
    bands.pmos_top                3.2 PMOS band of 1.02 um (0.9 um and 0.12 um of slack)
    bands.psd_top                 3.6 PMOS top + pSD.i1 (pSD encloses the PFET gate)
    bands.ntie_bottom            3.63 PMOS top + pSD.i1 + pSD.d1
    bands.nwell_top              4.17 N+ tie centred on the VDD edge, enclosed by NW.e1.dig (merges with the row above)
    ring.nbulay_bottom          -0.54 nmosi.b (nBuLay encloses iso-PWell Activ by 1.24 um) from the lowest iso-PWell Activ (the NMOS band), below the VSS edge
    ring.tgo_bottom             -0.31 the bottom wall's lower edge (no Activ below the NMOS band)
    ring.tgo_top                  4.2 TGO.a over the N+ tie on the VDD edge
    _h                           3.78 height
    _fixed                       2.08 rule-set part of the height

The other keys, as `kw.study.data_for` sets them:

| key | value | set by |
|---|---|---|
| grid.track | 0.42 | the architecture's track (Layers of the design, item 1); not a rule of the kit |
| grid.site | 0.48 | the architecture's site width; not a rule of the kit |
| cell.digibnd | true | this study |
| rails.layer, rails.width | Metal1, 0.44 | a choice, not a rule: the kit's own row cells draw their rails 0.44 um wide (their LEF), and Metal1 on the VSS edge lies over the bottom wall, where nothing else is drawn |
| pins.layer, pins.x_grid, pins.x_offset | Metal1, 0.48, 0.24 | one pin column per site, on the site's middle |
| devices.l_nmos, devices.l_pmos | 0.6, 0.5 | 3.3 V ratings (process specification, sections 2.4 to 2.6) |
| devices.edge_n, devices.edge_p | 0.105 | Act.b / 2: abutted cells keep Act.b between their Activ |
| body.tie | beside | this study |
| body.track_y | 1.04 | the middle of the NMOS band, (0.70 + 1.38) / 2, on the 5 nm grid |
| body.track_layer | Metal2 | the architecture (the cell, body pin on its own Metal2 track) |
| tap.cell, tap.policy | kw_tap_iso, ends | the architecture's tap policy |
| tap.wall_inset | 0.31 | the larger of max(NW.d1.dig 0.31, nmosi.c 0.39, NW.f1.digibnd 0.24) - Act.b / 2 = 0.285 (a neighbour's Activ keeps its space to the tap's wall) and NW.b / 2 = 0.31 (two taps side by side keep NW.b between their walls) |
| tap.sites | 7 | `kw.study.tap_sites`: on each side the wall inset, the wall and the space from it to the tie's Activ, max(wall_inset + ring.wall + max(NW.d1.dig 0.31, nmosi.c 0.39, NW.f1.digibnd 0.24), nmosi.b 1.24) = 1.32, and the P+ tie 0.30 between them: 2.94 um, whole sites 7 (3.36 um) |

The rules' sections in the layout rules: NW 5.1, NBL 5.3, Act 5.5, TGO 5.7, Gat 5.8, pSD 5.10,
Cnt 5.14; the DigiBnd values 8.1; nmosi.b, nmosi.c and nmosi.d are the isolated NMOS rules.

## kw_inv_1, hand calculation: the rule-limited minimum

With the chosen template (DigiBnd, tie beside the NMOS), rule values from the kit's rule table.

**Height**, from the VSS edge up (the bottom wall and the N+ tie are centred on the cell's edges and
shared with the rows below and above, so half of each counts):

| term | rule | um |
|---|---|---|
| bottom wall, upper half | nmosi.d / 2 = 0.62 / 2 | 0.31 |
| wall to NMOS Activ | max(nmosi.c 0.39, NW.d1.dig 0.31, NW.f1.digibnd 0.24) | 0.39 |
| NMOS Activ | the template's reference width (the least with a contact: Cnt.a + 2 Cnt.c = 0.30) | 0.60 |
| NMOS Activ to PMOS Activ | max(pSD.j1 + pSD.i1 = 0.40 + 0.40, nmosi.c + NW.c1.dig = 0.39 + 0.31) | 0.80 |
| PMOS Activ | the template's reference width (least 0.30) | 0.90 |
| PMOS Activ to N+ tie Activ | max(pSD.i1 + pSD.d1 = 0.40 + 0.03, Gat.c + Gat.d = 0.18 + 0.07, Act.b 0.21) | 0.43 |
| N+ tie, lower half | (Cnt.a + 2 Cnt.c) / 2 | 0.15 |

height = 0.31 + 0.39 + 0.60 + 0.80 + 0.90 + 0.43 + 0.15 = 3.58 um = 8.52 tracks, so 9 tracks
(3.78 um). With the least device widths (0.30 and 0.30) the sum is 2.68 um = 6.38 tracks, so 7 tracks
(2.94 um).

**Width**, from the left edge (no side walls: the run's ring is closed by kw_tap_iso):

| term | rule | um |
|---|---|---|
| half the pSD space to a neighbour's tie | pSD.b / 2 = 0.31 / 2 | 0.155 |
| pSD over the P+ tie | pSD.c1 | 0.03 |
| P+ tie Activ | Cnt.a + 2 Cnt.c = 0.16 + 2 x 0.07 | 0.30 |
| tie to NMOS Activ | max(Act.b 0.21, pSD.c1 + pSD.d = 0.03 + 0.18) | 0.21 |
| source | Cnt.c + Cnt.a + Cnt.f = 0.07 + 0.16 + 0.11 | 0.34 |
| gate | L of the 3.3 V NMOS | 0.60 |
| drain | Cnt.f + Cnt.a + Cnt.c | 0.34 |
| right edge | Act.b / 2 | 0.105 |

width = 0.155 + 0.03 + 0.30 + 0.21 + 0.34 + 0.60 + 0.34 + 0.105 = 2.08 um = 4.33 sites, so 5 sites
(2.40 um). The PMOS row (0.105 + 0.34 + 0.50 + 0.34 + 0.105 = 1.39 um) does not bind.

**Against the drawn cell.** kw_inv_1 is drawn 5 sites by 9 tracks (2.40 x 3.78 = 9.07 um2), the
rule-limited minimum for the template's reference widths; the ninth track's spare 0.20 um goes to the
bands (NMOS 0.68 um, PMOS 1.02 um), and 0.32 um of the fifth site is unused. With the least device
widths the cell could be 5 sites by 7 tracks (7.06 um2); the row height is set for the library's
reference devices, not for the inverter alone. With the strip tie (dig-strip) the inverter needs
0.105 + 1.28 + 0.105 = 1.49 um, 4 sites, on 11 tracks (8.87 um2).
