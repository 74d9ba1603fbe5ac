# kw_srlatch: the data latch

kw_srlatch holds the decoder's data_out (F0 in Fig. 8 of "Wire Optimization and Delay Reduction for
High-Performance on-Chip Interconnection in GALS Systems", section III.3, Table 3). It is the
library's first sequential cell: two cross-coupled NAND2 on kw_nand2_1's devices, set by S_N and
reset by R_N, both active low.

| S_N | R_N | Q | Q_N |
|---|---|---|---|
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 1 | held | held |
| 0 | 0 | 1 | 1 |

In the decoder S_N = B and R_N = NOT A, so (A, B) = (1, 1) resets data_out, (0, 0) sets it and
(0, 1) holds it. (A, B) = (1, 0) never reaches the latch, and releasing both inputs together is a
race that no model states. signoff's `legal = "S_N | R_N"` in signoff/kw.toml keeps that vector
out of the logic and arcs checks.

## Circuit and layout

`cells/kw_srlatch/kw_srlatch.spice` is the schematic: Q = !(S_N & Q_N) and Q_N = !(R_N & Q), NMOS
0.68 um and PMOS 1.02 um wide, L = 0.6 and 0.5 um, as kw_nand2_1. Each device row is one strip
of Activ, and the four poly columns carry S_N, Q_N, Q and R_N:

| row | nets between gates, (x) uncontacted |
|---|---|
| NMOS | Q (S_N) (n1) (Q_N) VSS (Q) (n2) (R_N) Q_N |
| PMOS | VDD (S_N) Q (Q_N) VDD (Q) Q_N (R_N) VDD |

The cross-coupling needs no second metal. Q's PMOS joint comes down between the first two gate
pads to a low wire, under the pads over the NMOS, which runs left to Q's NMOS end. A high wire
above the pads runs right from the same joint to Q's gate pad. Q_N's PMOS joint comes down
between the last two pads to the low wire, which runs right to Q_N's NMOS end and left under Q's
pad to Q_N's gate pad. So the VSS joint keeps its one contact under the low wire, and the middle
VDD joint keeps its contacts above the high wire. The ring is shared_both, the body tie sits
beside the NMOS with VPW on the body track, and every pin holds a Via1 landing on the pin grid.

The cell is 11 sites, 5.28 by 3.78 um, 19.96 um2 (reports/area.md, `python -m kw.report area` at
commit a485c9b). The kit has no SR latch, so the report sets it beside two sg13g2_nand2_1
(14.52 um2): 1.37 times. Ten sites (4.80 um) are out of reach with each NMOS gate on the column of
its PMOS gate. Summed from the rules, not drawn: the NMOS joint contacted to VSS needs a
0.98 um gate pitch, and the PMOS contacted joints 0.88 um (Cnt.f, Cnt.a, Cnt.f and the 0.5 um
gate). With 0.88, 0.98 and 0.88 um between the four columns, 0.34 um for each NMOS end, 0.695 um for
the body tie beside the NMOS and half of Act.b (0.105 um), the cell would be 4.82 um, still over ten
sites. The drawn cell puts all four columns on the 0.98 um pitch (5.02 um of drawing in 11 sites).

## Liberty

`python3 -m kw.char` writes the latch as Liberty's `latch (IQ, IQN)` group: `preset : "!S_N"`,
`clear : "!R_N"`, both clear_preset_var H, and beside them `enable : "!S_N | !R_N"` and
`data_in : "!S_N"`. ORFS's synthesis reads every library a second time with `read_liberty -wb
-ignore_miss_func -ignore_buses`, which refuses a latch group without data_in and enable (design
review DR-25). tests/test_latch.py reads both committed files in that mode and in OpenSTA, and fails
on any error or warning. A copy without enable and data_in is refused by that Yosys read (also a
planted fault, latch_no_enable).

| what | how |
|---|---|
| arcs | each input's fall flips both outputs: S_N to Q (preset, cell_rise) and to Q_N (clear, cell_fall), R_N to Q_N (preset) and to Q (clear), on kw.char's 10 x 12 grid. Each arc's runs start from the state that the fall flips, the other input high, and load only the arc's output |
| energy | the whole flip's energy stands in the table of the output that the input drives directly (S_N to Q, R_N to Q_N), so a flip is counted once; each input's rise, which moves no output, is a scalar rise_power on the input |
| pulse width | `min_pulse_width_low` on S_N and R_N, and the same value as a `min_pulse_width` timing group (fall_constraint), the form that signoff's arcs check simulates |
| capacitance | the input's charge over one swing at 0.174 ns and 0.0234 pF: falling the larger of its two arcs' runs, rising from the release run |
| leakage | four states: both inputs high with Q = 1 and with Q = 0 (each held by nodesets), and each input low |

OpenSTA times preset and clear arcs only with `sta_preset_clear_arcs_enabled` set; by default a
path through S_N or R_N to an output is not reported.

## The pulse width

kw.char searches the shortest low pulse on each input that still flips the latch, by bisection
with a fixed count: 14 halvings of 5 ns, after checking that a 5 ns pulse flips it and that it
stays without a pulse. The pulse is the one signoff's arcs check drives, as its decks show: a straight ramp of
50 ps from 20 % to 80 %, the width between the 50 % crossings, each output loaded with 1 fF. A
pulse flips the latch when both outputs end within 10 % of their new rails. Both inputs state the
worse input's width, 1.2 times its boundary rounded up to 5 ps, and kw.char refuses a width whose
0.7 times reaches either input's boundary, because signoff checks that the latch flips at the
stated width (at 1.05 times it) and is disturbed 30 % short of it (design review DR-29).

Run `python3 -m kw.char` at commit ae78860:

| corner | boundary, S_N (ps) | boundary, R_N (ps) | stated (ps) | signoff: works at, disturbed at (ps) |
|---|---|---|---|---|
| typ | 144.0 | 144.0 | 175 | 183.8, 122.5 |
| slow | 217.3 | 217.0 | 265 | 278.2, 185.5 |

The last column is from `signoff run signoff/kw.toml --only liberty,logic,arcs` at the same
commit. Once, outside CI, the stated widths in a copy of the two Liberty files were set so that
signoff would try S_N at 1.03 times the typ and slow boundaries and R_N at 0.97 times: S_N worked
and R_N was disturbed at both corners, so signoff's own boundary lies within 3 % of the found
one. In a probe on the schematic netlist with the outputs unloaded, the search had found a
boundary 10 to 15 % under signoff's; the 1 fF loads closed that gap.

The hand figure is the two NAND delays that close the loop, read from kw_nand2_1's Liberty at the
same corner: the first NAND's rise from its input B (the gate at the output end of the stack, where
S_N and R_N sit) at 50 ps into the second NAND's input A and 1 fF, then the second NAND's fall from
A at that transition into the first NAND's input A and 1 fF. Once Q_N has fallen that far the loop
holds Q without the pulse, so the boundary must come somewhat under the sum. From kw.char.latch's
functions on build/extracted/kw_srlatch.spice at commit ae78860, as tests/test_latch.py runs them:

| corner | first NAND (ps) | second NAND (ps) | hand figure (ps) | found (ps) | found over hand |
|---|---|---|---|---|---|
| typ | 89.9 | 102.4 | 192.3 | 144.0 | 0.75 |
| slow | 130.9 | 166.2 | 297.1 | 217.3 | 0.73 |

The test holds the found boundary within 35 % of the hand figure, which a boundary off by a
factor of 2 fails.

## Energy, a second simulation

signoff's arcs check notes that no legal input sequence shows the latch's energy alone, so it
does not simulate it. tests/test_latch.py runs a set and then a reset in one bench, each input low
for 6 ns with the 0.174 ns transition, both outputs loaded with 0.0234 pF, and takes the supply's
energy less the leakage and the two loads' C V^2. The Liberty's figure is the sum of S_N to Q's and
R_N to Q_N's rise_power at that point and both inputs' release energy. Same run as above:

| corner | bench (fJ) | Liberty (fJ) | Liberty over bench |
|---|---|---|---|
| typ | 172.2 | 175.8 | 1.02 |
| slow | 138.2 | 140.0 | 1.01 |

The test's limit is 25 %.

## Delays at the comparison point

Run `python3 -m kw.char` at commit ae78860, 0.174 ns input transition and 0.0234 pF load, in ps:

| arc | typ | slow |
|---|---|---|
| S_N to Q, rise | 332.5 | 487.3 |
| R_N to Q_N, rise | 332.7 | 487.8 |
| S_N to Q_N, fall | 454.6 | 703.1 |
| R_N to Q, fall | 454.9 | 703.7 |

The falls pass through both gates. Input capacitance at typ is 3.52 fF (S_N) and 3.58 fF (R_N).
Leakage is 0.72 to 0.75 pW at typ and 109 to 113 pW at slow.

## In the block

A latch's arcs start only from an input's fall, so it cannot pass the demonstrator chain's edges
in both senses. `python -m kw.block design` places each copy's kw_srlatch beside the chain, its
inputs and outputs on ports of its own (doc/block.md). The kit's netlist holds two
sg13g2_nand2_1 per latch with the loop opened, since Yosys's check in the flow's synthesis refuses
the loop of two cross-coupled NAND2.
