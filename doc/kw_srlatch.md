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
| arcs | each input's fall flips both outputs: S_N to Q (preset, cell_rise) and to Q_N (clear, cell_fall), R_N to Q_N (preset) and to Q (clear), on kw.char's 10 x 12 grid. Each arc's runs start from the state that the fall flips, the other input high, and load only the arc's output. Q and Q_N are not buffered, so each fall arc passes through the other output and holds only with that output unloaded (Delays at the comparison point) |
| energy | the whole flip's energy stands in the table of the output that the input drives directly (S_N to Q, R_N to Q_N), so a flip is counted once; each input's rise, which moves no output, is a scalar rise_power on the input |
| pulse width | a `min_pulse_width` timing group on S_N and R_N whose fall_constraint is a table over the pin's own transition (`constrained_pin_transition`, the ten transitions of kw.char's index), as in the kit's Liberty. The pins carry no `min_pulse_width_low`, because OpenSTA takes that attribute over the table |
| capacitance | the input's charge over one swing at 0.174 ns and 0.0234 pF: falling the larger of its two arcs' runs, rising from the release run |
| leakage | four states: both inputs high with Q = 1 and with Q = 0 (each held by nodesets), and each input low |

OpenSTA times preset and clear arcs only with `sta_preset_clear_arcs_enabled` set; by default a
path through S_N or R_N to an output is not reported.

## The pulse width

The shortest low pulse that flips the latch grows with the input's transition, so the width is
stated at each of the ten transitions of kw.char's index, from 0.0186 ns to the pins'
max_transition of 2.5074 ns. At each transition kw.char searches the shortest low pulse on each
input that still flips the latch, by bisection with a fixed count: 14 halvings of 5 ns, after
checking that a 5 ns pulse flips it and that it stays without a pulse. Both edges are straight
ramps whose 20 % to 80 % time is the transition, the width lies between the 50 % crossings, and
a pulse narrower than its full swing is a triangle with the same slopes. Each output is loaded
with 1 fF. At 50 ps this is the pulse that signoff's arcs check drives, as its decks show. A pulse
flips the latch when both outputs end within 10 % of their new rails. Both inputs state, at each
transition, the worse input's width, 1.2 times its boundary rounded up to 5 ps, and kw.char
refuses a width whose 0.7 times reaches either input's boundary, because signoff checks that the
latch flips at the stated width (at 1.05 times it) and is disturbed 30 % short of it (design
review DR-29).

Run `python3 -m kw.char` at commit 737b9aa, boundaries of S_N and R_N and the stated width in ps:

| input transition (ns) | typ: S_N | typ: R_N | typ: stated | slow: S_N | slow: R_N | slow: stated |
|---|---|---|---|---|---|---|
| 0.0186 | 135.5 | 135.5 | 165 | 210.9 | 210.9 | 255 |
| 0.05 | 144.0 | 144.0 | 175 | 217.3 | 217.0 | 265 |
| 0.0966 | 167.2 | 167.2 | 205 | 233.5 | 233.2 | 285 |
| 0.174 | 207.5 | 207.2 | 250 | 273.4 | 273.4 | 330 |
| 0.3294 | 267.9 | 267.9 | 325 | 343.6 | 343.3 | 415 |
| 0.6408 | 360.1 | 359.8 | 435 | 443.7 | 443.4 | 535 |
| 0.95 | 433.7 | 433.3 | 525 | 520.3 | 520.0 | 625 |
| 1.263 | 499.0 | 498.7 | 600 | 585.9 | 585.3 | 705 |
| 1.9 | 615.8 | 615.5 | 740 | 697.0 | 696.7 | 840 |
| 2.5074 | 715.3 | 715.0 | 860 | 787.0 | 786.4 | 945 |

tests/test_latch.py drives a pulse of the width that OpenSTA reads from the committed Liberty at
every transition of the index and midway between them, on both inputs at typ and slow, and fails
if one leaves the latch unchanged. Note that OpenSTA looks the table up at the slew of the
pulse's closing (rising) edge, while the entries were found with both edges alike.

OpenSTA 3.1 reads the table without a warning, but it does not hold a design to it. In a probe at
commit 737b9aa (the latch alone, each input on a port with a clock of its own, 0.174 ns input
transition, `report_check_types -min_pulse_width`) both inputs showed a required width of 0, and
without a clock on the pin no check at all. Further probes on variants of the Liberty showed that
sta fills a width arc only on a pin that has another timing check too (the kit's sg13g2_dfrbp_1
lost RESET_B's width when its recovery and removal arcs were taken out), and the latch's inputs
have none. A design that
must hold the width states it in its constraints (`set_min_pulse_width -low` on the pin, with a
clock on it), taking the value from the table at the pin's transition.

signoff's arcs check simulates the width at one point, the table's first transition (18.6 ps).
In `signoff run signoff/kw.toml` at commit 776b38e, whose table was the same, the latch worked at
173.3 ps and was disturbed at 115.5 ps at typ, and 267.8 and 178.5 ps at slow, on both inputs.
Once, at commit ae78860 and with the scalar width of then, the stated widths in a copy of the two
Liberty files were set so that signoff would try S_N at 1.03 times the typ and slow boundaries and
R_N at 0.97 times: S_N worked and R_N was disturbed at both corners, so signoff's own boundary lay
within 3 % of the found one at 50 ps. In a probe on the schematic netlist with the outputs unloaded,
the search had found a boundary 10 to 15 % under signoff's; the 1 fF loads closed that gap.

The hand figure is the two NAND delays that close the loop, read from kw_nand2_1's Liberty at the
same corner: the first NAND's rise from its input B (the gate at the output end of the stack, where
S_N and R_N sit) at 50 ps into the second NAND's input A and 1 fF, then the second NAND's fall from
A at that transition into the first NAND's input A and 1 fF. Once Q_N has fallen that far the loop
holds Q without the pulse, so the boundary must come somewhat under the sum. From kw.char.latch's
functions on build/extracted/kw_srlatch.spice at commit 737b9aa, as tests/test_latch.py runs them:

| corner | first NAND (ps) | second NAND (ps) | hand figure (ps) | found at 50 ps (ps) | found over hand |
|---|---|---|---|---|---|
| typ | 92.0 | 105.3 | 197.3 | 144.0 | 0.73 |
| slow | 133.9 | 170.2 | 304.1 | 217.3 | 0.71 |

The test holds the found boundary within 35 % of the hand figure, which a boundary off by a
factor of 2 fails.

## Energy, a second simulation

signoff's arcs check notes that no legal input sequence shows the latch's energy alone, so it
does not simulate it. tests/test_latch.py runs a set and then a reset in one bench, each input low
for 6 ns with the 0.174 ns transition, both outputs loaded with 0.0234 pF, and takes the supply's
energy less the leakage and the two loads' C V^2. The Liberty's figure is the sum of S_N to Q's and
R_N to Q_N's rise_power at that point and both inputs' release energy. From kw.char.latch's
functions at commit 776b38e:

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

The falls pass through both gates. Q and Q_N are not buffered: each fall arc passes through the
other output and is characterised with it unloaded. A load on Q lengthens S_N to Q_N, and a load
on Q_N lengthens R_N to Q, which the Liberty does not show, so a design should use one output or
buffer the other. Input capacitance at typ is 3.52 fF (S_N) and 3.58 fF (R_N).
Leakage is 0.72 to 0.75 pW at typ and 109 to 113 pW at slow.

## In the block

A latch's arcs start only from an input's fall, so it cannot pass the demonstrator chain's edges
in both senses. `python -m kw.block design` places each copy's kw_srlatch beside the chain, its
inputs and outputs on ports of its own (doc/block.md). The kit's netlist holds two
sg13g2_nand2_1 per latch with the loop opened, since Yosys's check in the flow's synthesis refuses
the loop of two cross-coupled NAND2.
