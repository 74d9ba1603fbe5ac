# kw_fill_1, the fill cell

kw_fill_1 is one site wide (0.48 by 3.78 um, 1.81 um2) and holds no device. It carries the row's
frame as `prims.frame` draws it for every row cell: the VSS and VDD rails, the bottom wall of the
ring, nBuLay up to the VDD edge, the NWell band, the pSD band, ThickGateOx, DigiBnd and the
prBoundary. Between the bottom wall and the NWell band lies the p-well band, a p-region over nBuLay
that joins the p-wells of its neighbours. A run of row cells with a fill in it therefore stays one
isolated p-well, closed by the taps at its ends. The block's flow places it as its only filler
(OpenROAD `filler_placement`), so it must abut every row cell, kw_tap_iso and itself in every flip.

## Ports

| pin | LEF | layer and place |
|---|---|---|
| VDD | INOUT, POWER, SHAPE ABUTMENT | Metal1 rail on the top edge |
| VSS | INOUT, GROUND, SHAPE ABUTMENT | Metal1 rail on the bottom edge |

The fill has no VPW pin, because it ties no body. Its p-well band takes the body net of the run
that it sits in. Between two taps, with no row cell beside it, the band is a sliver of p-region
without Activ, which iso_ring.drc does not judge as a well (Own rules, iso_ring.drc).

The views follow the tap's. The LEF says CLASS CORE SPACER. `python -m kw.char` writes a Liberty
per corner with the area, `dont_touch`, `dont_use` and the pg_pins VDD and VSS only, and a Verilog
module with the two supply ports.

## N+ tie under VDD

We draw the N+ tie under the VDD rail across the whole site, as every row cell does, with one
contact on the site centre. The architecture asks every cell to tie its own NWell (kauri-wells:
architecture, The cell). Without the tie the fill's NWell band would be a floating node in its own
extraction, and it costs no area because it lies under the rail. One contact with its Activ
enclosure fits in one site. The tie reaches both sides of the cell, so it merges with the tie of a
row cell or another fill beside it, and beside a tap it keeps the tap's tie inset.

## The tap's tie inset

A one-site cell lets two rows that share VDD put a tap over a tap shifted by six sites (a fill and
a kw_inv_1 in one row). The N+ ties of both taps lie on the same line across VDD, and with the old
inset of 0.27 um (TGO.a) their ends were 0.06 um apart, which signoff's abutment check reported as
Act.b. kw_tap_iso now stops its tie 0.345 um short of each side, so that for every shift by whole
sites the two ties overlap or keep Act.b (0.21 um at six sites). The inset is computed in
`cells/kw_tap_iso/kw_tap_iso.py`, and tests/test_tap.py checks every shift.

## Checks

The kit's DRC and the own decks see the fill in two batches. batch_rows holds tap, fill, tap and
kw_inv_1, fill, kw_nand2_1 between taps, each in two flipped rows. batch_edges holds tap, fill, tap
in a lone upright and a lone flipped row. tests/test_decks.py draws the cases tap_fill_tap and
fill_between, which must be clean in iso_ring.drc and body_pin.drc.

| run at commit 6c38e00 | result |
|---|---|
| `signoff run signoff/kw.toml --only drc,abutment,lvs,lef,original,liberty,logic,rebuilt` | drc, abutment, lvs, lef, original, liberty, logic and rebuilt passed, SIGNOFF PARTIAL (the checks left out by `--only`) |
| `python -m kw.check build --jobs 4` | kw.check PASS, the kit's DRC without markers on all four batches |
| `python -m pytest -q tests/test_decks.py tests/test_build.py tests/test_lef.py tests/test_tap.py tests/test_check.py` | 250 passed |

The kit's KLayout LVS cannot judge a cell without devices, so kw.check's port check stands in for
the fill as it does for the tap. Note that KLayout 0.30.8 crashed on about half the runs of the
kit's maximal deck on batch_rows with these runs in it, in its threaded deep mode. kw.check
therefore runs the kit's DRC with one KLayout thread per deck (`--density_thr=1`), as signoff's drc
does, and six runs of batch_rows in a row passed.
