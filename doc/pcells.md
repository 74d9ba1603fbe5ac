# Lone PCells in the kit's DRC

The PCell library KW draws the primitives of the row cells (kw_iso_nmos, kw_hv_pmos, kw_iso_ring,
kw_tap) for a user who places them by hand. Every primitive has a configuration that is clean alone
in the kit's DRC, and the others are parts of a row that need their neighbours:

- kw_iso_nmos with `ring = "full"` draws the device in a closed NWell and nBuLay ring of its own.
  An N+ tie in the ring's bottom wall ties it, with its Metal1 as pin VDD.
- kw_hv_pmos with `tie = "true"` (the default) draws an N+ tie to VDD on the VDD edge along the
  device, where a row puts it, with its Metal1 as pin VDD.
- kw_iso_ring and kw_tap are clean alone at every size and kind.

A lone instance carries no DigiBnd, so the full ring keeps NW.d1 and NW.f1 (0.62 um) from the
device's Activ, and the tied PMOS's NWell encloses the device by NW.c1 and the tie by NW.e1 (both
0.62 um). These values hold inside DigiBnd too. The row cells never place the PCells. They draw the
primitives with kw.prims, whose drawing is unchanged, so every row cell builds the same geometry
as before (`make cells`, each GDS compared shape by shape with the build of commit 5edeaa2).

## What the partial configurations need

| configuration | alone in the kit's DRC | what a lone instance needs |
|---|---|---|
| kw_iso_nmos, `shared_left` or `shared_right` | NBL.a, NW.f1 or NW.d1, NBL.e | the row's frame (bottom wall, nBuLay, NWell band) with DigiBnd, and a wall on the open side from a neighbour or a kw_tap_iso |
| kw_iso_nmos, `shared_both` | clean, but on the global substrate | a row or a kw_iso_ring around it |
| kw_hv_pmos, `tie = "false"` | LU.a, NW.c1 | an N+ tie in its NWell within LU.a (a kw_tap of kind nwell on its VDD edge) and DigiBnd over it, because its NWell keeps only NW.c1.dig (0.31 um) |
| kw_tap, kind `iso` | clean, but a tie of the global substrate | a kw_iso_ring around it |

The kit's DRC has no rule that finds an NMOS or a P+ tie on the substrate where an isolated p-well
was meant. At commit 5edeaa2 the shared rings failed alone as the table shows, a lone kw_iso_nmos
with `ring = "full"` drew only its two side walls and failed NBL.a, NBL.c, NBL.e, NW.d1 and NW.f1,
and every lone kw_hv_pmos failed LU.a and NW.c1.

## Full ring in a row

kw_dly8 will draw `ring = "full"` inside a row cell. There the two side walls of kw.prims lie inset
from the cell's sides by the tap's wall inset (0.31 um), and the row's frame closes the ring with
the bottom wall, the nBuLay sheet and the NWell band. The test draws two such cells, one with its
left wall and one with its right wall at the inset, with a PMOS on the same gate, the body tie on
VPW and the N+ tie under VDD. They sit between kw_inv_1 and kw_nand2_1 in the runs of two flipped
rows between kw_tap_iso that the build's DRC batches use, together and each alone.

## Results

tests/test_pcells_drc.py draws each clean configuration alone at its defaults and with each length
at its least (l and w, the ring's hole, the tie's length), each in a GDS and a run folder of its
own. It fails on any marker, on a run that exits with an error, and on results that are missing or
cannot be read. The PMOS without its tie must show exactly LU.a and NW.c1. Each run is

`python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=RUN/lone.gds --topcell=TOP --run_dir=RUN/drc --no_density --mp=1 --density_thr=1`

The table below was made at commit f0bf0cf with the test's own functions, two runs at a time.

| run | parameters | markers | result |
|---|---|---|---|
| kw_iso_nmos, defaults | l=0.6u w=0.68u nf=1 ring=full stack=parallel | 0 | clean |
| kw_iso_nmos, least | l=0.45u w=0.3u nf=1 ring=full stack=parallel | 0 | clean |
| kw_hv_pmos, defaults | l=0.5u w=1.02u nf=1 stack=parallel tie=true | 0 | clean |
| kw_hv_pmos, least | l=0.4u w=0.3u nf=1 stack=parallel tie=true | 0 | clean |
| kw_iso_ring, defaults | w=4u h=3u | 0 | clean |
| kw_iso_ring, least | w=0.62u h=0.62u | 0 | clean |
| kw_tap nwell, defaults | kind=nwell length=1u | 0 | clean |
| kw_tap nwell, least | kind=nwell length=0.41u | 0 | clean |
| kw_tap iso, defaults | kind=iso length=1u | 0 | clean |
| kw_tap iso, least | kind=iso length=0.41u | 0 | clean |
| kw_tap sub, defaults | kind=sub length=1u | 0 | clean |
| kw_tap sub, least | kind=sub length=0.41u | 0 | clean |
| full ring in a row (two cells among kw_inv_1, kw_nand2_1 and kw_tap_iso) | l=0.6u w=0.68u nf=1 ring=full | 0 | clean |
| kw_hv_pmos without its tie, alone | l=0.5u w=1.02u nf=1 stack=parallel tie=false | 4 | LU.a, NW.c1 (as it must) |

In the clean-clone CI run of dccffbc (pytest on 8 cores), the lone runs among pytest's 15 slowest
tests took 10 to 13 s each and the row 29 s.
