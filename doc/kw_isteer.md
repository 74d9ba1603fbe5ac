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
it and the switch takes 0.42 V. The level at 2I measured against OUT forced to a voltage gives the
output's compliance in the table under "Measured table".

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
