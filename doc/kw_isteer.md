# kw_isteer: the encoder output stage

kw_isteer drives the line of the ternary link. From the encoder's state (Q1, Q0) it sources 0, I or
2I into pin OUT: (0, 0) gives 0, (0, 1) gives I and (1, 1) gives 2I ("Wire Optimization and Delay
Reduction for High-Performance on-Chip Interconnection in GALS Systems", section III.2 and Fig. 5).
The unused state (1, 0) gives I. At the far end of the line kw_icmp3 turns the current back into two
logic levels (doc/kw_icmp3.md). kw_isteer is a block (LEF CLASS BLOCK) with its own isolation ring,
and it carries no DigiBnd.

## Circuit

The schematic is cells/kw_isteer/kw_isteer.spice, the source of truth for LVS and for the layout's
device sizes.

| device | W/L um (fingers) | role |
|---|---|---|
| MP0 | 4/0.5 (2) | reference diode on IREF, which the reference current I is drawn from |
| MS0, MS1 | 4/0.5 (2) each | unit sources of I, gates on IREF, drains S0 and S1 |
| MO0, MO1 | 2/0.5 (1) each | output switches, S0 or S1 to OUT, gates Q0N and Q1N |
| MD0, MD1 | 2/0.5 (1) each | dump switches, S0 or S1 to VSS, gates Q0B and Q1B |
| MNQ0N/MPQ0N, MNQ0B/MPQ0B | 0.68/0.6, 1/0.6 | inverters Q0 to Q0N and Q0N to Q0B |
| MNQ1N/MPQ1N, MNQ1B/MPQ1B | 0.68/0.6, 1/0.6 | inverters Q1 to Q1N and Q1N to Q1B |

| pin | direction | what |
|---|---|---|
| Q1, Q0 | inputs | the encoder's state, full-swing logic levels |
| IREF | input, analog | the reference: a current I drawn out of this pin sets the unit current |
| OUT | output, analog | the line current, 0, I or 2I, sourced from VDD |
| VDD, VSS | supply | Metal1 rails |
| VPW | body | the isolated p-well of the four inverter NMOS, on Metal2, apart from VSS |

Each unit source runs all the time. Its bit steers the current either to OUT or to VSS through the
dump switch, so the source never leaves saturation and its drain moves little between the two
paths (S0 sits at 1.91 V on the dump and 1.94 V on OUT at typ, in the scratch run below). A source
that was cut instead would pull its drain up to VDD while off, and that charge would reach the line
as a burst at the next turn-on.

The two switches of a bit are PMOS whose sources sit near 2 V, so each one conducts only while
its gate is well below mid-supply. If one inverter drove both gates, both switches would be off
while the gates pass each other, and the drain would rise towards VDD. Each bit therefore has two
inverters in series, Q to QN (the output switch) and QN to QB (the dump switch). On a rising Q the
output switch turns on one inverter delay before the dump switch turns off, and the two overlap. On
a falling Q the output switch turns off first and the source's drain rises for about one inverter
delay, then the dump switch drains it to VSS, so that charge does not reach OUT. In a scratch run
of the schematic the first step from 0 to I overshot by 6.5 % at typ with two inverters, and by
70 % with one.

### The reference current and the device sizes

We chose I = 40 uA, the unit of kw_icmp3, because the pair compares the encoder's level with the
decoder's thresholds and both must follow the same reference (see "The pair" below). IREF is drawn
out of a PMOS diode as in kw_icmp3.

The sources and the reference diode share one size, so each unit copies I at a ratio of one. Three
things set that size:
- Headroom. The source must stay in saturation with OUT at the decoder's input voltage at 2I plus
  the line's drop. At slow (3.0 V, 125 C) that is 1.656 V at OUT in the scratch run below, so the
  source and its switch share 1.34 V.
- Mismatch. The level is the ratio of a source to MP0. The kit's mismatch models give the hv PMOS a
  threshold spread of 4.5 mV um over the square root of the gate area.
- Area. The strip of ten PMOS fingers sets the width of the block.

The sizes come from a scratch sweep outside the repository: ngspice 45 on the schematic of both
cells, kw_isteer's OUT through 162.5 ohm into kw_icmp3's IIN, two inverters per bit, an operating
point per state. The spread is over 60 samples of the kit's `mos_tt_mismatch` library.

| unit source (fingers), switch W/L um | source gate area um2 | level_1, level_2 typ | level_1, level_2 slow | S0 at 2I, slow (V) | sigma of level_1, level_2 (I) |
|---|---|---|---|---|---|
| 8/1 (4), 4/0.5 | 8 | 1.003, 2.005 | 1.000, 1.996 | 1.91 | 0.008, 0.013 |
| 4/1 (2), 2/0.5 | 4 | 0.999, 1.998 | 0.990, 1.971 | 2.08 | 0.008, 0.014 |
| 4/0.5 (2), 2/0.5 (chosen) | 2 | 1.007, 2.011 | 0.992, 1.972 | 2.08 | 0.016, 0.028 |
| 2/0.5 (2), 2/0.5 | 1 | 1.000, 1.997 | 0.974, 1.928 | 2.07 | 0.016, 0.028 |
| 2/0.5 (2), 1/0.5 | 1 | 0.989, 1.974 | 0.934, 1.835 | 2.32 | 0.016, 0.027 |

The chosen size keeps level_2 within 1.4 % of 2I at slow without mismatch, well inside the pair's
budget of 4 % (design review DR-16), and level_1 about six standard deviations inside the
specification's window of 10 %. Halving the finger width would let the PMOS band shrink from 2 um
to 1 um, but level_2 at slow would then fall 3.6 % below 2I, too close to the budget. A longer
source halves the spread but doubles the strip's gate length. All gates are at least the 3.3 V
lengths (0.6 um NMOS, 0.5 um PMOS). The inverters use 0.6 um in both devices because their gates are
shared across the bands, as in kw_icmp3.

### Headroom at slow

In the same scratch run, at slow with (Q1, Q0) = (1, 1):

| node | V |
|---|---|
| VDD | 3.000 |
| S0 and S1 (the sources' drains) | 2.080 |
| OUT | 1.656 |

The decoder's input sits 13 mV below OUT (80 uA through 162.5 ohm). The source keeps 0.92 V across
it and the switch takes 0.42 V. The output's compliance, measured with OUT forced to a voltage, is given
under "Measured table".

## Layout

cells/kw_isteer/kw_isteer.py draws the block from the primitives of kw/prims.py on a stack of its
own. The stack is the row template's cross-section without DigiBnd, derived by kw.stack with an NMOS
band of 0.68 um (the drivers' NMOS) and a PMOS band of 2.0 um (the strip's fingers). Without DigiBnd
the NWell spacings are 0.62 um, so the gap between the bands is 1.24 um.

- The PMOS band holds one strip of the ten 0.5 um fingers with shared diffusions. Left to right the
  diffusions are VSS, S0, VDD, IREF, VDD, S1, VDD, S0, OUT, S1 and VSS, for MD0, MS0, MP0, MP0, MS1,
  MS1, MS0, MO0, MO1 and MD1. The six IREF gates lie side by side and are joined by a poly bar under
  the strip, which the diode's drain reaches through one contact. S0 and S1 are joined on Metal2
  across the strip.
- The NMOS of the second inverters (MNQ0B, MNQ1B) lie in the p-well directly under MO0 and MO1 and
  share their gate poly. One poly line carries Q0N to MO0 and MNQ0B, and another carries Q1N to MO1
  and MNQ1B. The 0.5 um switch gates lie within the 0.6 um NMOS gates, and the poly narrows 0.18 um
  below the strip.
- The NMOS of the first inverters (MNQ1N, MNQ0N) and the body tie are to their left in the same
  p-well. The right wall closes it at the block's edge.
- The drivers' PMOS sit on the left in two rows. MPQ0B and MPQ0N are in the PMOS band beside the
  strip. MPQ1B and MPQ1N are in an NWell pocket under them, which reaches from the bottom wall into
  the PMOS band, so it is part of the ring and closes the p-well on its left.
- Gate contacts of the lower devices are on one row in the gap, and those of the upper devices on a
  second row. The drivers' nets run on Metal2 on three tracks under the lower row, on the two
  contact rows and on five tracks across the strip, which they reach by Metal1 over IREF gates.
- S0's track is the lowest across the strip, so the upper contact row runs beside it, and only
  static nets run on that row under S0. Q0B reaches MD0's contact on that row from MPQ0B's drain,
  then drops down MD0's column and runs on the middle track under the lower row to MNQ0B's drain.
  Q1B runs on the bottom track and Q1N on the lower contact row.
- The pins Q1, Q0, IREF and OUT are Metal2 over Via1 on those tracks. VPW is a Metal2 pin on the
  upper contact row, reached from the body tie by a Metal1 column. VDD and VSS are the Metal1 rails
  and the straps to them.
- Finger counts, widths and lengths come from the schematic, and each strip's nets are derived from
  the schematic's terminals. A schematic that the drawing cannot follow is refused with an error
  that names the device: a finger count other than the drawn one, unequal fingers in one strip, or
  second-inverter NMOS shorter than the switches that share their gates.
- The drawing is moved so that its bounding box starts at the origin, and the prBoundary is that
  box: 12.81 by 6.51 um, 83.39 um2 (reports/area.md).

Other arrangements were estimated from the same rules but not drawn. A chain of two inverters at
each end of the strip, with the p-well under the whole block, would be about 17.2 um wide (112 um2).
Both chains on the left would be 16.6 um (108 um2), and all four driver PMOS in the pocket 13.26 um
(86 um2). Two p-wells, each with its own tie, would be 14.1 um (92 um2), but there is no free track
to join the two VPW ties.

The sources are not placed symmetrically about MP0 (MS1 sits right of MP0, MS0 at both ends). A
gradient along the strip would shift level I against half of level 2I, and no bench here measures
that.

The block is its own DRC batch (build/gds/batch_blocks.gds). At commit 61147be, `python -m kw.check
build --jobs 3` found no marker in the kit's DRC, iso_ring.drc or body_pin.drc on that batch, and
the kit's KLayout LVS matched the cell. `signoff run signoff/kw.toml --only drc,lvs,pex,lef,original`
passed it at the same commit. lvs matched 15 devices and 7 ports with the port order of the LEF, and
pex gave 22.41 fF of wiring capacitance. Of that, 0.70 fF is on OUT (the sum of OUT's coupling
capacitors in the extracted netlist), mostly 0.29 fF to Q0N and 0.28 fF to S1.

By hand, from the sidewall coefficients of the kit's Magic extraction rules (Metal1 28.735 aF um
per um of run over the spacing less 0.057 um, Metal2 40.981 aF um over the spacing less 0.033 um):
- Q0N's Metal1 over MO0's gate runs 1.83 um beside OUT's column at 0.28 um, 0.24 fF (0.29 fF
  extracted).
- OUT's pin runs 0.76 um beside S1's track at 0.21 um (0.18 fF), and S1's column runs 1.96 um beside
  OUT's at 0.72 um (0.08 fF), 0.26 fF together (0.28 fF extracted).

The two terms come to 0.50 fF by hand against 0.57 fF extracted, close enough to catch a factor of 2.

### The dump gate beside S0

Q0B first ran on the upper contact row under the whole of S0's track. Q0B rises 3.3 V as unit 0
turns on, and the charge it coupled into S0 reached OUT as overshoot. The extraction gave 1.11 fF
between the two on that route (1.07 fF by hand, 5.4 um of Metal2 at 0.24 um), and it gives 0.04 fF
on the present one, close to Q1B's 0.05 fF to S1. A run of the old route's extracted deck with only
that capacitor set to 0.05 fF brought the overshoot on 0 to I from 0.46 I to 0.002 I, so the
coupling was the whole cause. The table gives `signoff sim signoff/kw.toml isteer_table --samples 0`
on the extracted netlist, with the old route at commit dc89846 and the present one at 61147be.

| figure | typ, old route | typ | slow, old route | slow |
|---|---|---|---|---|
| overshoot on 0 to I (I) | 0.457 | 0.002 | 0.248 | 0.002 |
| overshoot on I to 2I (I) | 0.042 | 0.010 | 0.000 | 0.000 |
| overshoot on 0 to 2I (I) | 0.502 | 0.015 | 0.259 | 0.001 |
| worst delay (ns) | 0.199 | 0.207 | 0.295 | 0.305 |
| worst settling (ns) | 0.38 | 0.31 | 0.51 | 0.43 |

tests/test_isteer.py measures how far each dump switch's gate runs beside its unit's drain on
Metal2 in the built layout and holds it under 0.05 um (5.4 um on the old route). With the upper row
empty under S0, S0's track now faces Q1N on the lower row across 1.02 um (0.20 fF extracted, 0.23 fF
by hand). Q1N falls as unit 1 turns on and pulls S0 down while unit 0 drives OUT. In a run of the
same typical deck with that capacitor set to 0.008 fF, the overshoot on I to 2I and on 0 to 2I was
0.032 I each, and the 2I to I delay 22 ps shorter. Q0B now runs beside Q1B (1.37 fF) and Q1 (0.92
fF), and no bench looks at the glitch that puts on Q1B directly. The overshoot figures include its
effect.

## Levels

benches/isteer.sp holds Q1 and Q0 at full swing and feeds OUT through the line's 162.5 ohm (the
paper's Table 4, 10 mm, read in all) into a kw_icmp3 with its own reference, as the link will. One
operating point per state gives the current into IIN over I. A level is printed only while both
inputs sit where they were set, and a failed operating point leaves its level without a value.
level_0 is printed as a magnitude. The locked rows isteer_level_0, isteer_level_1 and isteer_level_2
judge these figures, and the project's rows budget_level_1 and budget_level_2 hold them within 4 %
of I and 2I without mismatch (design review DR-16).

The figures below are from `signoff sim signoff/kw.toml isteer` at commit 0039bb2, on the netlists
that Magic extracts from both layouts.

| figure | typ | slow | 30 samples at typ |
|---|---|---|---|
| level_0 (I) | 4.1e-9 | 5.6e-7 | 4.0e-9 to 4.2e-9 |
| level_1 (I) | 1.0065 | 0.9919 | 0.9449 to 1.0315 (sigma 0.020) |
| level_2 (I) | 2.0111 | 1.9722 | 1.9391 to 2.0497 (sigma 0.031) |

Every row holds. The worst sample of both levels is sample 17, 0.045 I inside level_1's limit and
0.139 I inside level_2's. The typical and slow levels equal the schematic's to the digits shown.
Each unit source is a copy of the reference diode of the same size, so by hand the levels are I and
2I. The bench reads them within 0.7 % at typ and 1.4 % at slow. It takes about 1.4 s per corner on
one core, and about 15 s with the 30 samples.

## Measured table

benches/isteer_table.sp uses the same circuit, with the decoder on its own supply so that the
supply current is the encoder's alone. Operating points give each state's current, OUT's voltage and
the supply current. Three more, with the encoder at (0, 0) and a current held in IIN, give the
voltage at which the decoder's input diode carries half of each step. An AC run at 100 MHz gives the
input node's capacitance (kw_icmp3's pin and kw_isteer's OUT behind the line) and its conductance
at each level.

A transient then steps the inputs through 0, I, 2I, I, 0, 2I and 0 (edges of 100 ps, 20 ns a level,
steps of at most 2 ps). Each change moves the bits that the encoder moves: Q0 alone for 0 to I and
back, Q1 alone for I to 2I and back, both for 0 to 2I and back. All times run from the middle of the
Q edge (vdd/2):
- the delay, to the current into IIN crossing half its step;
- the gate drive, to the gate of the output switch that moves (Q0N or Q1N) crossing vdd/2, the
  later gate where both bits move;
- the node time, from that gate to IIN passing its half-step voltage;
- the settling, to the last 10 ps point within 5 ns at which the current lies more than 10 % of the
  step from its new level.

The overshoot is the current's peak over its new level on each rising change. A change whose
current moves less than I/4 gets no delay, and a transient cut short ends the bench with an error.
The figures are from `signoff sim signoff/kw.toml isteer_table --samples 0` at commit 0039bb2 on
the extracted netlists. The bench takes about 30 s per corner.

| state (Q1, Q0) | current into IIN (I) | OUT (V) | supply current (uA) |
|---|---|---|---|
| (0, 0) | 4.1e-9 / 5.6e-7 | 0.096 / 0.086 | 120.6 / 119.6 |
| (0, 1) | 1.0065 / 0.9919 | 1.180 / 1.324 | 120.6 / 119.5 |
| (1, 1) | 2.0111 / 1.9722 | 1.434 / 1.656 | 120.4 / 118.9 |
| (1, 0), unused | 1.0065 / 0.9919 | 1.180 / 1.324 | 120.6 / 119.5 |

Values are typ / slow. Both unit sources conduct in every state and only their path changes, so by
hand the encoder draws 3 I = 120 uA whatever its state. The bench reads it within 0.5 % at typ and
1 % at slow. OUT at I is the decoder's input at I plus the line's drop. kw_icmp3's own bench gives
1.1718 V (typ) and 1.3204 V (slow) at I with an ideal source, so the hand figures are 1.1783 V and
1.3269 V against 1.1802 V and 1.3237 V read. The unused state (1, 0) sources I, like (0, 1).

| change (bits) | delay | gate drive | node from gate | settling | overshoot (I) |
|---|---|---|---|---|---|
| 0 to I (Q0) | 0.207 / 0.305 | 0.109 / 0.161 | 0.597 / 0.723 | 0.24 / 0.34 | 0.002 / 0.002 |
| I to 2I (Q1) | 0.183 / 0.274 | 0.097 / 0.143 | 0.219 / 0.315 | 0.20 / 0.32 | 0.010 / 0.000 |
| 2I to I (Q1) | 0.180 / 0.281 | 0.163 / 0.252 | 0.130 / 0.192 | 0.31 / 0.38 | |
| I to 0 (Q0) | 0.164 / 0.289 | 0.180 / 0.278 | 0.173 / 0.237 | 0.27 / 0.43 | |
| 0 to 2I (both) | 0.191 / 0.280 | 0.107 / 0.159 | 0.322 / 0.427 | 0.22 / 0.32 | 0.015 / 0.001 |
| 2I to 0 (both) | 0.178 / 0.284 | 0.177 / 0.278 | 0.131 / 0.185 | 0.25 / 0.39 | |
| worst | 0.207 / 0.305 | | | 0.31 / 0.43 | |

Times are in ns, typ / slow. The current into IIN moves as soon as a switch conducts, because the
pin's capacitance takes it, so the delay is mostly gate drive. On falling changes the current falls
before the gate reaches vdd/2.

| input node | typ | slow |
|---|---|---|
| capacitance at 0, I, 2I (fF) | 15.3, 29.0, 34.8 | 15.8, 29.1, 38.4 |
| conductance at I, 2I (uS) | 137.5, 187.6 | 102.4, 140.3 |
| half-step voltage, 0 and I, I and 2I, 0 and 2I (V) | 1.003, 1.306, 1.173 | 1.090, 1.492, 1.315 |
| IIN before 0 to I and before 0 to 2I (V) | 0.105, 0.534 | 0.095, 0.475 |

IIN drains slowly at level 0. It is still at 0.53 V 20 ns after 2I to 0, so the node time of an
edge out of 0 depends on how long the line sat there.

### Output compliance

benches/isteer_out.sp forces OUT from 0 V to the supply at level I and at 2I and gives the highest
OUT at which the level stays within 2 % of its value at 0 V. From `signoff sim signoff/kw.toml
isteer_out --samples 0` at commit 66abf18 on the extracted netlist, it is 2.238 V at typ and 1.903 V
at slow at both levels (the two units are alike). At slow OUT sits at 1.656 V at 2I, so the output
keeps 0.25 V of headroom before its level falls by 2 %.

### Hand checks

The node time. The node passes half a current step in C/g x ln 2. We take g at the level the node
settles to on I to 2I and 2I to I, and at the level it leaves on I to 0 and 2I to 0, because the
diode's conductance at 0 is nil. The edges out of 0 start with the diode off. For those the hand
figure is the charge of the node from its voltage before the edge to the half-step voltage at the
new current, with the mean of the capacitances at 0 and at I. The gate drive is not in either
figure (design review DR-18). The time is taken from the output switch's gate, and apart from the
current's half-step at IIN.

| edge | hand (ns) | from the gate | from the current |
|---|---|---|---|
| I to 2I | 0.129 / 0.190 | 1.71 / 1.66 (listed miss) | 1.04 / 0.97 |
| 2I to I | 0.146 / 0.197 | 0.89 / 0.97 | 0.78 / 0.83 |
| I to 0 | 0.146 / 0.197 | 1.19 / 1.20 | 1.30 / 1.15 |
| 2I to 0 | 0.129 / 0.190 | 1.02 / 0.98 | 1.01 / 0.95 |
| 0 to I | 0.494 / 0.563 | 1.21 / 1.29 | 1.01 / 1.03 |
| 0 to 2I | 0.176 / 0.239 | 1.83 / 1.79 (listed miss) | 1.35 (listed miss) / 1.28 |

The last two columns are measured over hand, typ / slow, from the same run. tests/test_isteer_hand.py
runs the benches through signoff on the extracted netlists and holds each within 35 %, which a
factor of 2 misses. Timed from the gate, I to 2I runs long because the unit reaches OUT in full only
when its dump switch's gate rises, one inverter later. 0 to 2I runs long because the diode carries
part of the new current before the half-step, which the charge term leaves out. The three misses
stay in the test as listed misses.

The gate drive is the first inverter moving the output switch's gate through half the supply. The
load on QN is the oxide of the gates on it (MO0 or MO1 and the second inverter's two gates) over
their drawn area, 9.85 fF per bit from the kit's typical model card, plus the wiring on QN in the
extracted netlist (5.55 fF on Q0N, 3.95 fF on Q1N). The current is the mean drain current of a copy
of MNQ0N (Q rising) or MPQ0N (Q falling) with its gate at the full supply while its drain crosses the
first half of the swing, which the isteer_out bench prints (282 and 156 uA at typ, 166 and 90 uA
at slow). The hand time is the load times vdd/2 over that current.

| change | measured / hand, typ (ns) | measured / hand, slow (ns) |
|---|---|---|
| 0 to I (Q0N falls) | 0.109 / 0.090 | 0.161 / 0.139 |
| I to 0 (Q0N rises) | 0.180 / 0.163 | 0.278 / 0.258 |
| I to 2I (Q1N falls) | 0.097 / 0.081 | 0.143 / 0.125 |
| 2I to I (Q1N rises) | 0.163 / 0.146 | 0.253 / 0.231 |

The hand time sits 8 to 21 % under the measured one because it leaves out the driver's own drain
junctions and overlap and the input's 100 ps edge. The test holds each change within 35 %, and the
falling-to-rising ratio of each bit within 35 % of the ratio of the two currents, so a swapped sense
fails.

The compliance. A unit keeps its level while both the source and its output switch stay in
saturation, so the compliance should lie a source's and a switch's saturation voltage below VDD.
The isteer_out bench biases copies of MS0 and MO0 as the cell is with OUT at 0 V and prints the
saturation voltage that the kit's model gives each of them: 0.369 V and 0.564 V at typ (0.933 V
together, against VDD less the compliance of 1.062 V), 0.433 V and 0.643 V at slow (1.076 V against
1.097 V). The test holds the two within 35 %. It holds the sum only. A sweep outside the repository
showed the source keeping 0.87 V and the switch 0.19 V at the 2 % point at typ.

### Level rate

benches/isteer_rate.sp follows kw_icmp3's rate bench, and both take their levels from
benches/level_sequence.inc. It steps 32 random levels from a fixed seed
(I first after 20 ns at 0, each differing from the one before) and reads the current into IIN on the
last 1 ps point before each change. A hold reads right when every sample lies within 10 % of its
change's step from the settled level, taken from an operating point per state. One run checks
10 ns, and nine more bisect down from 0.1 ns. From `signoff sim signoff/kw.toml isteer_rate
--samples 0` at commit 0039bb2 on the extracted netlists (about 35 s per corner):

| figure | typ | slow |
|---|---|---|
| shortest hold that settles (ns) | 0.372 | 0.491 |
| longest hold that does not (ns) | 0.368 | 0.487 |
| maximum level rate (MHz) | 2690 | 2035 |
| hand: slowest settling plus half the edge (ns) | 0.36 | 0.48 |

The measured hold is 1.03 (typ) and 1.02 (slow) times the hand figure, which tests/test_isteer_hand.py
holds within 35 %. This is the encoder's own rate into the decoder's pin. Through kw_icmp3 the link
is slower by far (doc/kw_icmp3.md gives 434 MHz at typ behind the line read in all).

## The pair

The encoder and the decoder sit at the two ends of the line, and each takes its unit current from
its own reference. The level rows of kw_isteer and the threshold rows of kw_icmp3 judge each cell
alone, and both can pass while the pair misreads a level once the two references differ (design
review DR-16). benches/pair.sp therefore joins the two cells as the link does in a steady state.
kw_isteer's OUT drives kw_icmp3's IIN through the 162.5 ohm of the line, read in all. kw_isteer's
IREF draws r x 40 uA and kw_icmp3's draws 40 uA.

For each ratio r (0.85, 1 and 1.3) and each state the bench solves one operating point. It prints a
figure that reads 1 when A and B decode as Table 3 says, with the logic levels of the Table 3 bench
(at least 0.9 vdd for a 1, at most 0.1 vdd for a 0). An undecided output or a failed operating point
never reads 1. Notes give the line current and the voltages of A and B for each case, and no row
reads them.

| figures | (Q1, Q0) sent | (A, B) wanted |
|---|---|---|
| r085_level_0, r100_level_0, r130_level_0 | (0, 0) | (1, 1) |
| r085_level_1, r100_level_1, r130_level_1 | (0, 1) | (0, 1) |
| r085_level_2, r100_level_2, r130_level_2 | (1, 1) | (0, 0) |

The rows pair_r085_level_0 to pair_r130_level_2 hold every figure at 1, at typ and slow, without
mismatch, and the rows budget_th_a and budget_th_b hold kw_icmp3's thresholds within 5 % of 0.5 I and
1.5 I. From `signoff sim signoff/kw.toml pair --samples 0` at commit 0039bb2 on the extracted
netlists, every figure reads 1 at both corners, and A and B sit within 1e-7 V of the rails.

| r | line current at I, typ / slow (I) | line current at 2I, typ / slow (I) |
|---|---|---|
| 0.85 | 0.858 / 0.848 | 1.715 / 1.690 |
| 1 | 1.006 / 0.992 | 2.011 / 1.972 |
| 1.3 | 1.301 / 1.271 | 2.598 / 2.502 |

The line currents lie within 1 % of r times the level. The closest cases are 2I at 0.85 and I at
1.3, both against th_b. At typ they lie 0.22 I and 0.19 I from kw_icmp3's 1.4925 I, and at slow
0.18 I and 0.24 I from 1.5075 I. As an estimate from these currents and thresholds, not a
measurement, the pair decodes from r = 0.74 to 1.49 at typ and from 0.76 to 1.54 at slow.

With 30 mismatch samples at typ (`signoff sim signoff/kw.toml pair --samples 30 --corner typ` at
commit 66abf18, extracted), all 30 decode every case at each ratio. The line current spreads by
0.023 I (sigma) at I and r = 1.3 (1.231 to 1.331 I) and by 0.027 I at 2I and r = 0.85 (1.649 to
1.749 I). With th_b's sigma of 0.035 I (doc/kw_icmp3.md) the closest margin is about 4.5 standard deviations.

tests/test_pair_bench.py runs the bench on behavioural stand-ins of both cells: a level 2 of 1.45 I
reads 0 at ratio 1, a level 1 of 1.2 I reads 0 at 1.3, an output between 0.1 and 0.9 vdd reads 0, and
a failed operating point leaves its figure without a value.

## Planted faults

| fault | patch | caught by |
|---|---|---|
| bit 0's switch gates swapped in the layout (MO0 on Q0B, MD0 on Q0N) | tests/faults/isteer_switch_gates_swap.patch | lvs (q0n, q0b wired differently), and spec:isteer_level_1 (level_1 at 4e-9 I in every sample), two entries |

`signoff run signoff/kw.toml --only faults` caught both entries at commit 61147be.

## Open points

- The unused state (1, 0) sources I, like (0, 1). From (1, 0) the encoder's next state is (0, 1)
  whatever the data, so the first token after such a power-up leaves the line unchanged. The link
  bench that starts from (1, 0) must show it (brief:link:start_state).
- The sources are not placed symmetrically about MP0, and no bench measures a gradient.
- The rate and the delays cover kw_isteer into the decoder's pin. The link's rate, with the line's
  capacitance, D0 and the latch, waits for the link bench.
- The block sits in no routed design yet. The demonstrator holds the row cells only, and the
  link lane, which will place kw_isteer and kw_icmp3 as macros, is not built.
