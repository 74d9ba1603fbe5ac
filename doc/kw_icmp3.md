# kw_icmp3: the decoder front end

kw_icmp3 turns the line current of the ternary link into the two logic nodes of Table 3 of "Wire
Optimization and Delay Reduction for High-Performance on-Chip Interconnection in GALS Systems"
(section III.3, Fig. 8). The encoder sources 0, I or 2I into pin IIN, and the block answers with
(A, B) = (1, 1), (0, 1) and (0, 0). It is a block (LEF CLASS BLOCK) with its own isolation ring,
and it carries no DigiBnd.

## Circuit

The schematic is cells/kw_icmp3/kw_icmp3.spice, the source of truth for LVS and for the layout's
device sizes.

| device | W/L um (fingers) | role |
|---|---|---|
| MN1 | 2/1 (2) | input diode, drain and gate on IIN |
| MN2, MN3 | 2/1 (2) each | copies of the line current into nodes NA and NB |
| MP0 | 2/1 (2) | reference diode on IREF, which the reference current I is drawn from |
| MP1 | 1/1 (1) | threshold 0.5 I into NA |
| MP2 | 3/1 (3) | threshold 1.5 I into NB |
| MNA1/MPA1, MNA2/MPA2 | 0.68/0.6, 1/0.6 | two inverters from NA to A |
| MNB1/MPB1, MNB2/MPB2 | 0.68/0.6, 1/0.6 | two inverters from NB to B |

| pin | direction | what |
|---|---|---|
| IIN | input, analog | the line current (0, I, 2I), sunk to VSS through MN1 |
| IREF | input, analog | the reference: a current I drawn out of this pin sets the thresholds |
| A, B | outputs | full-swing logic levels of nodes NA and NB |
| VDD, VSS | supply | Metal1 rails |
| VPW | body | the isolated p-well of every NMOS, on Metal2, apart from VSS |

With no line current MN2 and MN3 are off, so MP1 and MP2 hold NA and NB at VDD. At I, MN2 takes more
than MP1 gives and pulls NA low, while MP2 still gives more than MN3 takes. At 2I both nodes are low.
Each node is the drain of two opposed current sources, so its voltage moves from rail to rail over a
small range of line current around its threshold, and the inverters only restore the edges. The PMOS
thresholds are built from one unit device (1/1 um): MP0 is two units, MP1 one and MP2 three.

### The reference current and the device sizes

We chose I = 40 uA. The paper's 96 uA at 2.5 V is context only. The choice trades three things:
- Mismatch. The thresholds are ratios of two mirrors (MP1 or MP2 against MP0, MN2 or MN3 against
  MN1). The kit's mismatch models give a threshold voltage spread of 7 mV um (hv NMOS) and 4.5 mV um
  (hv PMOS) over the square root of the gate area. For a given device size a larger current means a
  larger overdrive and a smaller current error.
- Headroom. The input node sits one NMOS gate-source voltage above VSS. At 2I it is 1.45 V at typ
  and 1.66 V at slow (the scratch sweep below, schematic), which leaves the encoder's PMOS sources
  1.34 V at slow (3.0 V supply).
- Speed and power. Each node is slewed by 0.5 I, and the block draws up to 3 I from VDD.

We chose the sizes from a scratch sweep outside the repository (ngspice 45 on the schematic with the
kit's `mos_tt_mismatch` library, 60 samples each, one DC sweep of IIN per sample). Its result for
th_b, whose window (1.35 to 1.65 I) is the tighter one:

| PMOS unit, NMOS W/L um | I uA | gate area um2 | sigma of th_b (I) | IIN at 2I (V) |
|---|---|---|---|---|
| 2/2, 4/2 | 40 | 48 | 0.017 | 1.48 |
| 1/2, 2/2 | 40 | 24 | 0.018 | 1.83 |
| 1/1, 2/1 (chosen) | 40 | 12 | 0.030 | 1.45 |
| 1/1, 1/1 | 40 | 9 | 0.033 | 1.78 |
| 1/1, 1/0.8 | 40 | 8 | 0.044 | 1.66 |
| 1/1, 2/1 | 20 | 12 | 0.042 | 1.20 |

The chosen sizes keep th_b five standard deviations inside its window with a quarter of the gate
area of the most precise choice, and their wide NMOS keep the input node low. Halving I to 20 uA
with the same devices costs 40 % more spread. All gates are at least the 3.3 V lengths (0.6 um
NMOS, 0.5 um PMOS). The buffers use 0.6 um in both devices because their gates are shared across
the bands.

## Layout

cells/kw_icmp3/kw_icmp3.py draws the block from the primitives (kw_iso_nmos, kw_hv_pmos and the
frame of kw/prims.py) on a stack of its own. The stack is the row template's cross-section without
DigiBnd, derived by kw.stack with an NMOS and a PMOS band of 1.0 um each. Without DigiBnd the NWell
spacings are 0.62 um (NW.c1, NW.d1, NW.e1, NW.f1), so the gap between the bands is 1.24 um.

- One row of devices, left to right: the body tie (VPW), the A inverter pair, the mirror, the B
  inverter pair. The left wall belongs to the A pair's NMOS (ring `shared_left`), the right wall to
  the B pair's (`shared_right`), the bottom wall and nBuLay to the frame, and the top wall is the
  PMOS NWell, tied to VDD by the N+ tie under the VDD rail.
- The mirror's NMOS strip holds MN1, MN2 and MN3 with shared sources (VSS, IIN, VSS, NA, VSS, NB,
  VSS), and the PMOS strip above it holds MP1, MP0 and MP2 (NA, VDD, IREF, VDD, NB, VDD, NB). The
  finger counts come from the schematic, so a changed MP2 changes the strip.
- In the gap, one Metal1 bar joins the NMOS gates and the diode drain (IIN) and a second one the PMOS
  gates and their diode drain (IREF). NA and NB run on Metal2 on one row in the gap, and each
  inverter pair's middle node on a second Metal2 row.
- The pins IIN, IREF, A, B and VPW are Metal2 pads over Via1. VDD and VSS are the Metal1 rails and
  the straps to them.
- The drawing is moved so that its bounding box starts at the origin, and the prBoundary is that
  box: 16.695 by 5.830 um, 97.33 um2 (reports/area.md).

The block is its own DRC batch (build/gds/batch_blocks.gds). `python -m kw.check build` runs the
kit's DRC, iso_ring.drc and body_pin.drc on it and the kit's KLayout LVS on the cell.
`signoff run signoff/kw.toml` (drc, lvs, pex, lef, original) passes it. At commit a53a4b6 lvs
matched 14 devices and 7 ports with the port order of the LEF, and pex gave 13.06 fF of wiring
capacitance.

## Table 3

benches/table3.sp sweeps IIN from 0 to 5.5 I in steps of I/200 and prints the output levels at 0, I
and 2I, the trip currents th_a and th_b, and the reference ratios ref_low and ref_high. For the
ratios it reads the three levels 0, r I and 2 r I for every r on a 0.005 grid and gives the last r
at each end at which all three still read as Table 3 (at least 0.9 vdd for a 1, at most 0.1 vdd for
a 0). The figures below are from `signoff sim signoff/kw.toml table3` at commit a53a4b6 on the
netlist that Magic extracts from the layout, and the schematic figures from the same command with
`--schematic`.

| figure | typ | slow | 30 samples at typ (extracted) | 30 samples at typ (schematic) |
|---|---|---|---|---|
| a_at_0, b_at_0, b_at_1 | 1 | 1 | 1 | 1 |
| a_at_1, a_at_2, b_at_2 | 8e-11 | 2.4e-8 | below 1e-10 | below 2e-10 |
| th_a (I) | 0.4875 | 0.4925 | 0.4525 to 0.5175 (sigma 0.017) | 0.4575 to 0.5075 (sigma 0.015) |
| th_b (I) | 1.4925 | 1.5075 | 1.4129 to 1.6023 (sigma 0.035) | 1.4175 to 1.5525 (sigma 0.033) |
| ref_low | 0.75 | 0.755 | 0.71 to 0.805 | 0.71 to 0.78 |
| ref_high | 1.49 | 1.505 | 1.41 to 1.60 | 1.415 to 1.55 |

The thresholds and ratios at typ and slow are the same on the schematic and on the extracted netlist
to the digits shown. Every row of the specification's Table 3 holds. The worst sample of th_b (1.6023 I,
sample 17) is 0.048 I inside the limit. Without mismatch th_a and th_b lie within 2.5 % and 0.5 %
of 0.5 I and 1.5 I at both corners.

By hand, with thresholds of 0.5 I and 1.5 I, the encoder's level 2 r I must pass 1.5 I and its level
r I must stay under 1.5 I, so ref_low = max(th_a, th_b / 2) = 0.75 and ref_high = th_b = 1.5.
tests/test_table3_hand.py holds the extracted ref_low and ref_high at both corners within 0.1 of
these values, which a swapped threshold would miss by far.

## Measured table

benches/icmp3.sp steps IIN through 0, I, 2I, I, 0, 2I and 0 (edges of 100 ps, 20 ns a level) with
10 fF on A and on B. Delays run from the middle of the input edge to the output's vdd/2 crossing
(for 0 to 2I and back, the later of A and B). The supply current is the current into VDD late in
each level. It counts the reference branch, and the line current comes from outside. The figures
are from `signoff sim signoff/kw.toml icmp3 --samples 0` at commit a53a4b6, on the extracted
netlist.

| figure | typ | slow |
|---|---|---|
| swing: lowest high, highest low (over vdd) | 1, 8e-11 | 1, 2.4e-8 |
| supply current at 0, I, 2I (uA) | 40.0, 103.1, 120.6 | 40.0, 101.9, 120.4 |
| delay 0 to I, I to 2I (ns) | 1.58, 1.18 | 1.75, 1.31 |
| delay 2I to I, I to 0 (ns) | 1.08, 1.37 | 1.21, 1.56 |
| delay 0 to 2I, 2I to 0 (ns) | 1.64, 1.60 | 1.82, 1.82 |
| A to B skew at 0 to 2I, 2I to 0 (ns) | 0.87, 0.95 | 0.89, 1.02 |
| worst delay (ns) | 1.64 | 1.82 |
| maximum token rate (MHz) | 306 | 274 |

The maximum token rate is defined as 1 / (2 x worst delay), so that each output has settled for
one delay before the next change. It was not confirmed by a run at that rate.

Hand check of the supply current: at 2I both NA and NB are low, so MP1 and MP2 each pass their
full share and the block draws I + 0.5 I + 1.5 I = 3 I = 120 uA. The bench reads 120.6 uA at typ
and 120.4 uA at slow, within 0.5 %. At level 0 only the reference branch conducts (I = 40 uA, read
40.0). At level I MP2 passes what MN3 copies, so the hand figure is I + 0.5 I + I = 2.5 I = 100 uA
against 103.1 read. We take the 3 % to be MN3's output conductance (its drain sits near VDD while
MN1's drain is at its gate voltage), which was not checked apart.

The A to B skew of about 0.9 ns at 0 to 2I and back is the time the input node takes to pass from
0.5 I to 1.5 I. The decoder's delay D0 (paper, Fig. 8) must cover it (pending row
brief:link:data_before_req).

## Planted faults

| fault | patch | caught by |
|---|---|---|
| MP2 given MP1's width (one finger of 1 um), schematic and layout alike | tests/faults/icmp3_threshold_width.patch | spec:table3_b_at_1 (b_at_1 = 8e-11) and spec:table3_th_b (th_b 0.46 to 0.52 I), two entries |
| VPW and VSS swapped in the `.subckt` line, the LEF left as built | tests/faults/icmp3_vpw_vss_swap.patch | lvs (port order against the LEF's pins) |

The layout takes its sizes from the schematic, so the first patch changes both, and its build
remakes kw_icmp3. The swap changes nothing that a bench could see (both nets at 0 V). Its build
remakes the GDS but not the LEF, whose pin order the lvs check compares. `signoff run
signoff/kw.toml` at commit a53a4b6 caught all three entries.

## Open points

- The pair bench (kw_isteer through the line's resistance into kw_icmp3 at reference ratios 0.85,
  1 and 1.3) waits for kw_isteer (brief:link:pair_bench).
- The maximum token rate is a definition, not a measured decode.
- The block sits in no routed design yet. Its walls are flush with its outline, so a neighbour's
  NWell of another net must keep NW.b from it, as for any macro.
