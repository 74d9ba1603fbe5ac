# Own rules

The kit's decks check the layers but not what makes these cells what they are: every NMOS sits in an
isolated p-well, closed by a ring of NWell over nBuLay, tied to a body net of its own that never
meets the rails. Three KLayout decks in `rules/` check that, beside the kit's DRC and LVS:

- `iso_ring.drc` and `body_pin.drc` run on the DRC batches (build/gds/batch_*.gds), the blocks'
  batch `batch_blocks` among them, and will run on the routed block's GDS. A lone row cell is never
  judged by them, because its ring closes only with its neighbours (design review, DR-2). A block
  (kw_icmp3) closes its own ring, so its batch holds it alone.
- In `batch_rows` and `batch_bodies` the row above every tap is the tap's own mirror, which hides a
  gap in the tap's NWell band. `batch_edges` therefore holds the runs whose VDD edge meets something
  else: a lone upright row (a block's top row), a lone flipped row, and a staggered pair whose upper
  row is moved right by a tap's width, so that one tap of each row faces the other row's cells.
- `template.drc` runs on the GDS of each row cell and of the tap. A block keeps no row template, so
  it is not run there.

`python -m kw.check build` runs them with the kit's DRC and LVS and writes every report to
build/check (see the README's "Commands"). A deck can also be run alone:

    klayout -b -r rules/iso_ring.drc -rd input=build/gds/batch_rows.gds -rd report=iso_ring.lyrdb

| option | default |
|---|---|
| `input` | required: the GDS |
| `report` | required: the report database to write |
| `topcell` | the GDS's top cell |
| `layers` | the kit's layer properties (`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp`) |
| `template` | template/kw_template.toml |
| `rules` (template.drc) | the kit's rule table (`sg13g2_tech_default.json` of its DRC decks) |
| `supply` (iso_ring.drc) | VDD |
| `body` (every deck) | VPW |
| `rails` (every deck) | VDD,VSS |

Layer numbers come from the kit's layer properties by the kit's names (NWell.drawing, Metal2.text),
and every geometry number from the template, so no number is typed twice. Each deck writes one
category per rule, present even when it holds no marker; kw.check fails a report that lacks one. A
deck stops with an error, and writes no report, when an input is missing or cannot be read, and when
the layout holds nothing for it to judge (no isolated p-well, no VPW label, no prBoundary), so that
a wrong layer map cannot pass quietly.

## iso_ring.drc

An isolated p-well is a region over nBuLay and outside NWell that holds Activ. Slivers of that
region without Activ (outside a kw_tap_iso's inset walls at a row end, between two abutted taps, in
tap, kw_fill_1, tap) are not wells and are not judged (design review, DR-17).

| rule | checks | why |
|---|---|---|
| KW.ring.a | every isolated p-well is enclosed by NWell AND nBuLay at least ring.wall (0.62 um) wide, and two wells lie at least that far apart | nmosi.d asks for 0.62 um of ring. A thinner wall, or one with a gap, lets the well reach the substrate or another well |
| KW.ring.b | every NWell polygon that rings a p-well reaches a VDD label through an N+ tie | a floating ring does not isolate |
| KW.ring.c | no isolated p-well reaches the edge of its nBuLay | an open ring (a row end without its tap) |
| KW.ring.d | no isolated p-well enters the NWell band of a row cell, from bands.nwell_bottom up to the cell's VDD edge in its own coordinates | the band is the top wall of every well in the row. A well through a gap in it is closed only by what lies beyond the VDD edge (the mirror row, another cell, or nothing at a block's edge) |
| KW.body.a | each isolated p-well, traced through its P+ ties, contacts, Metal1 to Metal5 and vias, reaches exactly one net, and that net is not a rail (VDD, VSS) | a gap between two wells of different body nets shorts them, a well without a tie floats, and a well tied only to a rail has no body pin (design review, DR-6) |
| KW.body.b | the net of every body label (VPW, or VPW_x), traced the same way, reaches a P+ tie inside an isolated p-well | a body pin that ties nothing leaves its cell's well to its neighbours' ties, or floating in a cell alone. The tap is judged too |
| KW.body.c | every NMOS gate (GatPoly over Activ, outside pSD) within the extent of a cell that holds a body label lies inside an isolated p-well | an NMOS left on the global substrate (by a missing or cut nBuLay) has no body pin at all |

The trace joins the labels of each net as KLayout's netlist extraction does (texts on MetalN.text).
Two labels of one name on separate wires count as one body net, so the VPW pins of all cells of a
run, which the block joins by a Metal3 strap, do not fail KW.body.a.

KW.body.a judges wells and KW.body.b judges pins. A row cell's well runs on into its neighbours',
so a cell whose own tie is open still has its well named by the next cell's pin and passes KW.body.a.
A tap whose tie has lost its Activ holds no well at all. Neither the kit's LVS (which cannot judge a
cell without devices) nor the port check sees that, so KW.body.b asks every body pin for a P+ tie on
its own net.

KW.body.c takes its scope from each body label's cell as placed in the top cell (the row cell, also
when the label lies deeper, in a cell placed inside it), over the cell's whole extent, so that an
NMOS drawn past the prBoundary is judged too. A layout whose top cell holds the label (a routed
block) is judged whole. An NMOS in a cell without a body pin is not judged, because such a cell would tie its NMOS to
the substrate on purpose. The kit's LVS matched kw_inv_1 with its nBuLay cut back to the NWell band
(design review, 22.2), so the cell's own LVS does not see a misplaced NMOS either.

tests/test_decks.py holds the cases of both rules:

| case | drawing | fires |
|---|---|---|
| pin_untied | kw_inv_1 beside kw_nand2_1 between taps, the inverter's tie without its contacts | KW.body.b |
| tap_untied | kw_inv_1 between taps whose tie has lost its Activ and contacts | KW.body.b |
| tie_on_substrate | a tied well and, beside its ring, a P+ tie on the substrate labelled VPW_C | KW.body.b |
| nmos_at_wall | an NMOS whose gate ends on the inner edge of the well's wall | none |
| nmos_into_wall | the same gate one grid step (5 nm) into the wall | KW.body.c |
| nmos_outside | an NMOS on the substrate beside the ring, in the cell that holds VPW | KW.body.c |
| nmos_outside_own_cell | the same NMOS in a cell of its own without a body pin | none |
| nmos_outside_label_in_child | the NMOS of nmos_outside, the VPW label moved into a small cell inside the well's cell | KW.body.c |
| nmos_past_outline | the NMOS of nmos_outside, outside a prBoundary drawn around the ring | KW.body.c |
| nmos_off_nbulay | kw_inv_1 between taps, its nBuLay cut back to the NWell band | KW.body.b, KW.body.c |

In nmos_off_nbulay no ring rule fires, because beside the inverter lie only the slivers outside the
taps' walls, which hold no Activ.

A gap in a wall between two wells of the same body net merges them into one well. That is not an
isolation fault, and KW.ring.a does not flag it when what remains around the merged well is still a
full wall.

KW.ring.d finds the row cells as body_pin.drc does (a prBoundary one template height tall) and
places each one's band by its instance, so it judges a layout that keeps its hierarchy. A block has
no row cells and no band to judge. The rule catches a gap across the band in every arrangement,
also where the other rules see nothing:

| tap with a 1 um gap across its band | KW.ring.a | KW.ring.c | KW.ring.d |
|---|---|---|---|
| lone row, upright or flipped (the VDD edge faces nothing) | fires | fires | fires |
| under or over another row cell (the staggered pair) | | | fires |
| under its own mirror (the two wells join, one body net) | | | fires |

tests/test_decks.py holds each of these as a case (gap_lone_upright, gap_lone_flipped,
gap_under_cell, gap_over_cell, gap_mirrored), and a notch one grid step deep into the band of the
mirrored pair (notch_mirrored), which fails KW.ring.d alone.

## body_pin.drc

| rule | checks | why |
|---|---|---|
| KW.pin.a | every VPW label lies on Metal2.text, and in a row cell (its prBoundary one template height tall) on a Metal2.pin shape and on drawn Metal2, each centred on body.track_y in the cell's own coordinates | the block wires VPW with one Metal3 strap per row on that track |
| KW.pin.b | no net carries a VPW label (or VPW_x, a body net of its own) and a VDD or VSS label | the body pin merged onto a rail defeats the isolated well |

KW.pin.a takes the pin shape and the drawn Metal2 that hold the label's point, and compares their
bottom + top with twice the track, in database units. A shape one unit too tall is off by half a
unit and fails. The drawn metal is judged on its own, because a pin shape can stay on the track
while the Metal2 and its Via1 under it have moved.

KW.pin.b looks at nets, so it catches a VPW shape touching or overlapping a shape of VDD or VSS on
the same layer, or joined to one through a via. Shapes on different layers that only overlap do not
connect and are not flagged.

## template.drc

| rule | checks | why |
|---|---|---|
| KW.tpl.a | the prBoundary is one box at the origin, cell.height_tracks x grid.track high and a whole number of grid.site wide | cells must land on the rows' sites |
| KW.tpl.b | VSS and VDD rails on rails.layer, rails.width wide, centred on the lower and upper edges over the whole width and labelled; no other metal of that layer leaves the outline | abutted cells share their rails |
| KW.tpl.c | each signal pin (pins.layer, label other than VDD, VSS, VPW) holds a Via1 with its Metal1 enclosure (V1.c at two sides, V1.c1 at the ends, along x or along y) centred on an x of the pin grid (pins.x_offset + k x pins.x_grid) | the router reaches a pin on its grid |
| KW.tpl.d | at both sides of the cell, NWell, pSD, nBuLay, ThickGateOx, DigiBnd (when the template has it) and the rail layer are exactly the template's bands | abutted cells continue each other's frame. kw_tap_iso (tap.cell) carries no pSD band |

KW.tpl.d compares a strip one database unit wide at each side of the outline with the bands, so a
band moved by one grid step fails.

## kw.check

`python -m kw.check build` runs every step on a thread pool and writes each step's reports in a
folder of its own under build/check, emptied first, so that no report of an earlier run is read:

| step | input | passes when |
|---|---|---|
| kit_drc | each DRC batch | the kit's `run_drc.py --no_density` writes its results and they hold no marker (left out with `--skip-kit-drc`) |
| kit_lvs | each cell | the kit's `run_lvs.py --run_mode=deep` reports that the netlists match |
| port_check | each cell without devices | each port of the schematic's subcircuit names one net of the layout, and no net carries two |
| iso_ring, body_pin | each DRC batch | the report holds every rule of the deck and no marker |
| template | each row cell and the tap | as above |

The kit's LVS extracts no circuit from a cell without devices (kw_tap_iso) and reports a mismatch
against its empty subcircuit, so it cannot judge such a cell. It is still run, its verdict is shown
in the summary as "not judged", and the port check stands in for it. signoff's lvs judges the same
ports with its own extraction.

kw.check refuses a BUILD or `--out` that is a file, a report folder that is read-only (no write
bit, which it reads from the mode as well, because root may write anywhere) or cannot be made, and a
report folder that is or holds what it reads (the build folder, its gds folder, cells/, rules/,
template/). It then writes nothing and leaves every file as it was.

Each failure is printed as `FAIL STEP INPUT RULE: DETAIL`, and the last line is `kw.check: PASS` or
`kw.check: FAIL (N failures)`. A missing tool, input or report, a deck that stops on an error, and a
kit script that drops a rule table all fail.

## Planted faults

signoff's faults check applies each patch of tests/faults to a copy of the project, runs the build
it names and expects a check to fail there that passes on the clean copy (`make mutants` runs them
alone). The kit's DRC (`run_drc.py --no_density`) was run once on both batches of each gap fault's
build (2026-12-20, outside CI) and reported no marker, so the own deck is what catches them. The band
gap of ring_gap_band is an exception, because the tap's N+ tie under VDD runs across it. On a build
of commit 91b97d8 with that patch applied, `python -m kw.check build` with the kit's DRC reported
NW.e1.dig, nmosi.b and nmosi.c in batch_rows, batch_bodies and batch_edges.

The two body faults were run the same way on the sources of 5edeaa2 with the new rules (kw.check with
the kit's DRC). With tap_tie_removed the kit's DRC had no marker on any batch, the kit's LVS
matched every cell with devices, the tap's port check passed, and KW.body.b was the only failure
(32 markers in batch_rows). With nmos_on_substrate the kit's LVS matched kw_inv_1, and the kit's DRC
reported NBL.f and nmosi.b in the batches (where the cut nBuLay meets the neighbours' wells), beside
KW.body.b, KW.body.c, KW.ring.a, KW.ring.c and KW.tpl.d.

| fault | patch | caught by |
|---|---|---|
| ring_gap_tap | a gap one wall width tall in the NWell of kw_tap_iso's left wall | kw.check: KW.ring.c (and KW.ring.a) at every row's left end |
| ring_gap_bodies | the same gap in the tap's right wall, which in batch_bodies parts the tap's own well (VPW) from a run on VPW_B | kw.check: KW.body.a in batch_bodies |
| ring_gap_band | a gap 1 um wide across kw_tap_iso's NWell band, over its own p-well | kw.check: KW.ring.d in every batch (and KW.ring.a, KW.ring.c in batch_edges' lone rows) |
| body_on_vss_deck | kw_inv_1's body tie column run down onto the VSS rail in Metal1 | kw.check: KW.pin.b (and KW.body.a) |
| body_on_vss_lvs | the same patch | signoff's lvs |
| icmp3_threshold_width_b_at_1, _th_b | kw_icmp3's MP2 given MP1's width (doc/kw_icmp3.md) | signoff's spec: rows table3_b_at_1 and table3_th_b |
| icmp3_vpw_vss_swap | VPW and VSS swapped in kw_icmp3's subcircuit line, the LEF left as built | signoff's lvs (port order) |
| tap_tie_removed | kw_tap_iso's P+ tie without its Activ and contacts, its pSD, Metal1 column and VPW pin left | kw.check: KW.body.b in every batch, and nothing else |
| nmos_on_substrate | kw_inv_1's nBuLay drawn under its NWell band alone | kw.check: KW.body.c and KW.body.b (and KW.ring.a, KW.ring.c where the inverter meets another cell, KW.tpl.d on the cell) |
