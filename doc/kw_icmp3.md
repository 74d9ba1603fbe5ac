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
| IREF | input, analog | the reference: a current I drawn out of this pin sets the thresholds. With no current drawn from IREF the block reads (A, B) = (0, 0), as at 2I |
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

benches/icmp3.sp steps the line current through 0, I, 2I, I, 0, 2I and 0 (edges of 100 ps, 20 ns a
level) into three copies of the block, each with 10 fF on A and on B:
- one fed straight into IIN;
- one behind the paper's 10 mm line read as 162.5 ohm and 20 fF in all (Table 4);
- one behind the same line read as 162.5 ohm and 20 fF per section (812.5 ohm and 100 fF in all).

The line is five pi sections (c/2, r, c/2). An ideal current source at the near end stands for
the encoder's current source, and IIN is at the far end. The copies behind the line get the same
current as the first through current-controlled sources and draw from their own supply, so the
supply current below is the first copy's. Delays run from the middle of the input edge to the
output's vdd/2 crossing (for 0 to 2I and back, the later of A and B). The supply current is the
current into VDD late in each level. It counts the reference branch, and the line current comes
from outside. After the transient the bench holds the line current at I/2 and at I for an
operating point each, and reads the pin's capacitance from an AC run at 0 and at I.

benches/icmp3_rate.sp searches the shortest hold per level, separately for each copy. It is its own
bench because its ten transient runs take about a minute. The levels are 32 random ones from a fixed
seed, level I first after 20 ns at 0, and each one differs from the one before. Every change between
two levels occurs in the sequence at least twice. A run reads a hold as right when A and B on the
last 10 ps grid point at or before each change match Table 3 at vdd/2. The first run checks that
10 ns reads right, and nine more bisect (geometric middle) between the last hold that read right and
the last that did not, starting from 0.5 ns. A copy with no edge between the two bounds prints no
value, and a transient cut short ends either bench with an error.

All figures below are from `signoff sim signoff/kw.toml icmp3 --samples 0` and `signoff sim
signoff/kw.toml icmp3_rate --samples 0` at commit bed49a9, on the netlist that Magic extracts from
the layout. At both corners together the first bench took 17 s and the second 62 s.

### Levels and supply

| figure | typ | slow |
|---|---|---|
| swing: lowest high, highest low (over vdd) | 1, 8e-11 | 1, 2.4e-8 |
| supply current at 0, I, 2I (uA) | 40.0, 103.1, 120.6 | 40.0, 101.9, 120.4 |

Hand check of the supply current: at 2I both NA and NB are low, so MP1 and MP2 each pass their
full share and the block draws I + 0.5 I + 1.5 I = 3 I = 120 uA. The bench reads 120.6 uA at typ
and 120.4 uA at slow, within 0.5 %. At level 0 only the reference branch conducts (I = 40 uA, read
40.0). At level I MP2 passes what MN3 copies, so the hand figure is I + 0.5 I + I = 2.5 I = 100 uA
against 103.1 read. We take the 3 % to be MN3's output conductance (its drain sits near VDD while
MN1's drain is at its gate voltage), which was not checked apart.

### Delays without and through the line

| delay (ns) | typ, no line | typ, in all | typ, per section | slow, no line | slow, in all | slow, per section |
|---|---|---|---|---|---|---|
| 0 to I | 1.58 | 2.24 | 4.81 | 1.75 | 2.49 | 5.35 |
| I to 2I | 1.18 | 1.34 | 1.98 | 1.31 | 1.52 | 2.32 |
| 2I to I | 1.08 | 1.25 | 1.85 | 1.21 | 1.41 | 2.12 |
| I to 0 | 1.37 | 1.64 | 2.56 | 1.56 | 1.89 | 3.01 |
| 0 to 2I | 1.64 | 1.94 | 3.18 | 1.82 | 2.23 | 3.82 |
| 2I to 0 | 1.60 | 1.96 | 3.22 | 1.82 | 2.26 | 3.82 |
| worst | 1.64 | 2.24 | 4.81 | 1.82 | 2.49 | 5.35 |
| A to B skew at 0 to 2I | 0.87 | 0.97 | 1.54 | 0.89 | 1.04 | 1.84 |
| A to B skew at 2I to 0 | 0.95 | 1.21 | 2.12 | 1.02 | 1.35 | 2.52 |

Without the line the 0 to 2I edge is the slowest, by 0.06 ns at typ. Behind the line the 0 to I edge
is the slowest at both corners and in both readings. The line current must first charge the pin and
the line from 0 V to the diode's voltage at I/2, and only then does node a slew, on at most 0.5 I.
The line's resistance adds little (its own RC is 3.3 ps in all and 81 ps per section). The delay
comes from its capacitance, which the line current must charge together with the pin's.

The A to B skew at 0 to 2I and back is the time the input node takes to pass from 0.5 I to 1.5 I.
Behind the line read per section it grows to 2.1 ns at typ and 2.5 ns at slow. The decoder's delay
D0 (paper, Fig. 8) must cover it (pending row brief:link:data_before_req).

### Input pin

| figure | typ | slow |
|---|---|---|
| IIN at I/2, where node a trips (V) | 1.001 | 1.093 |
| IIN at I (V) | 1.172 | 1.320 |
| capacitance at 0 V (fF) | 14.3 | 14.8 |
| capacitance at I (fF) | 26.8 | 25.9 |

The capacitance is the imaginary part of the admittance at IIN over 2 pi f, at f = 100 MHz. A sweep
from 1 MHz to 10 GHz outside the repository (the same deck on the typical netlist) found it within
0.2 % of its 1 MHz value up to 100 MHz at both levels. At I the real part is the diode's
conductance (137 uS in that sweep), which does not enter the imaginary part.

Hand check from the gate area. MN1 to MN3 have 6 um2 of gate on IIN, and the kit's hv NMOS has
7.43 nm of oxide (4.65 fF/um2), so the oxide alone is 27.9 fF. The overlaps (53.9 nm on each of
10 um of edge that does not belong to IIN itself) add 2.5 fF, and the extracted wiring on IIN
3.4 fF.
- At I the channel is in saturation and the gate sees two thirds of the oxide, so the hand figure
  is 18.6 + 2.5 + 3.4 = 24.5 fF against 26.8 fF measured (9 % under).
- At 0 V the channel is off and the oxide is in series with the depletion layer. With the model's
  flat band of -0.90 V and body doping of 1.86e17 cm-3 the series capacitance is 0.27 of the oxide,
  so the hand figure is 7.6 + 2.5 + 3.4 = 13.4 fF against 14.3 fF measured (6 % under).

tests/test_icmp3_hand.py runs both benches through signoff once and holds both capacitances at
both corners within 30 % of these hand figures, which a factor of 2 misses.

### Hand check of the slowest edge

The 0 to I edge through the line, by hand, is the charge of the pin and the line to the trip
voltage over I, plus the time that the inverters take:

t = (Q_pin + C_line x V_trip) / I + t_inv, with t_inv = t_0 - Q_pin / I

where V_trip is IIN at I/2, Q_pin = V_trip times the mean of the two measured capacitances, and
t_0 is the 0 to I delay without the line.

| figure | typ | slow |
|---|---|---|
| Q_pin (fC), Q_pin / I (ns) | 20.6, 0.51 | 22.2, 0.56 |
| t_inv (ns) | 1.06 | 1.19 |
| line in all: C_line x V_trip / I, hand t, measured (ns) | 0.50, 2.08, 2.24 | 0.55, 2.29, 2.49 |
| per section: C_line x V_trip / I, hand t, measured (ns) | 2.50, 4.08, 4.81 | 2.73, 4.48, 5.35 |

The measured edge is 8 to 9 % (in all) and 18 to 20 % (per section) longer than the hand figure.
tests/test_icmp3_hand.py holds it within 35 % at both corners, which a factor of 2 in the
measured edge or a swapped edge misses. A factor of 2 in the line's charge term alone fails the
check only in the per-section reading, because in the other reading t_inv and the pin's charge make
up most of the edge. The line adds about 30 % more than its charge term (0.66 against 0.50
ns, and 3.24 against 2.50 ns, at typ). We take the difference to come from two things that the hand
figure leaves out, which were not checked apart. The diode takes a growing share of the current as
IIN nears V_trip, and node a's overdrive then grows as slowly as IIN does, so the inverters' part is
longer than without the line. The stand-in tests hold the line's values themselves (the lag of each
reading within 3 %).

### Level rate

| figure | typ, no line | typ, in all | typ, per section | slow, no line | slow, in all | slow, per section |
|---|---|---|---|---|---|---|
| shortest hold that reads right (ns) | 1.659 | 2.302 | 4.898 | 1.876 | 2.543 | 5.442 |
| longest hold that reads wrong (ns) | 1.649 | 2.289 | 4.869 | 1.865 | 2.528 | 5.410 |
| maximum level rate, 1 / hold (MHz) | 603 | 434 | 204 | 533 | 393 | 184 |
| hand: 1 / worst delay (MHz) | 611 | 447 | 208 | 548 | 402 | 187 |

Every change of the link's level carries one token, so the level rate is the token rate that the
block alone allows. By hand a level must settle before the next change, so the shortest hold is
close to the worst delay of the table. The measured hold is 1 to 3 % longer than the worst delay
in all six cases, which tests/test_icmp3_hand.py holds within 35 %. The rate defined earlier as
1 / (2 x worst delay) (306 MHz at typ) was half the measured one.

The search takes the read as monotonic in the hold. A probe at typ outside the repository (13
holds from 1.68 to 8 ns, each run once) found every copy right at every hold above its edge. The
figure covers kw_icmp3 alone with an ideal source. It leaves out the decoder's D0 filter, which
must also cover the A to B skew above, and the latch.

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
- The level rate is measured on kw_icmp3 with an ideal source. The link's rate, with kw_isteer, D0
  and the latch, waits for the link bench.
- The block sits in no routed design yet. Its walls are flush with its outline, so a neighbour's
  NWell of another net must keep NW.b from it, as for any macro.
