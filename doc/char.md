# Characterisation: Liberty and timed Verilog

`python3 -m kw.char` characterises the row cells and the tap at the corners of the specification
and writes three views per cell: `lib/CORNER/CELL.lib` (Liberty), `verilog/CELL.v` (the functional
model with a `specify` block) and, through `kw.lef`, `lef/CELL.lef`. The Liberty is taken from the
netlist of `signoff extract` (Magic, capacitance only), because that is the netlist which signoff's
arcs check simulates again. klayout-pex gives a second extraction, run on the same arcs at one grid
point (`reports/extraction.md`).

## What is simulated

Each corner takes its process, supply, temperature and wiring from the specification (typ: tt,
3.3 V, 25 C; slow: ss, 3.0 V, 125 C, wcs resistors and capacitors), and the matching sections of
the kit's ngspice model files. VPW and VSS are at 0 V, VDD at the corner's supply.

| item | how |
|---|---|
| index grid | 10 input transitions by 12 loads, from 0.0186 to 2.5074 ns and 0.001 to 0.3 pF: the kit's own 7 x 7 points, so that our tables and the kit's meet there, and between them the transitions 0.05, 0.95 and 1.9 ns and the loads 2, 3, 5, 10 and 14 fF (below) |
| thresholds | delay at 50 %, transition from 20 % to 80 % of the supply, as in the kit's Liberty |
| input | a straight ramp whose 20 to 80 % time is the index value (the full swing takes the index over 0.6), from an operating point at the start level |
| load | an ideal capacitor on the output |
| side inputs | every state of the other inputs under which the output follows the pin; each table entry is the slowest of them (and, for a non-unate arc, the slower input edge) |
| energy | VDD's energy over the run, less the leakage and, on a rising output, the load's C V^2; the `internal_power` tables of the output pin per input |
| pin capacitance | the charge that the input's source gives over one swing, divided by the supply, at 0.174 ns and 0.0234 pF, the larger over side states; `rise_capacitance` and `fall_capacitance` apart and `capacitance` their mean |
| leakage | an operating point in every input state, the power of all sources (supply and inputs); `cell_leakage_power` is the mean over states |

The functional model (`cells/CELL/CELL.v`) gives the function and the arcs; the Liberty's
`function` is read from its `assign`. Each run lasts the ramp plus a window that grows with the
load; an output that has not come within 2 % of its rail by the end is run again with the window
doubled, at most three times in all, and then refused. Sessions of 25 runs each are spread over
`--jobs` workers, each in a folder of its own under `build/char/`, one ngspice thread each.
By default `--jobs` is the number of cores that the process may run on
(`os.sched_getaffinity`), not the machine's count, so a container's or `taskset`'s limit holds.

The `specify` delays of `verilog/CELL.v` are the typ Liberty's cell_rise and cell_fall at
0.174 ns input transition and 0.0234 pF load, one of the kit's own grid points, which is also the
point of `reports/compare.md`. They are written in whole picoseconds under
`` `timescale 1ps/1ps ``, because Yosys (`read_verilog -specify`) turns a real delay into a string
with a warning. A test reads every committed Verilog view in Yosys and fails on any warning.

A run on named cells (`python3 -m kw.char kw_inv_1`) reads only their layouts and writes only
their Liberty, Verilog and LEF. The second extraction and `reports/extraction.md` cover every cell,
so only a run on every cell makes them. Before anything runs, every folder that the run will write
(under `--out`, under `--work`, and `build/extracted`) must be a folder that can be written or made.
Otherwise the run stops with one line that names the folder, and nothing is written.

The tap has no signal pin, so its Liberty gives area and the three pg_pins only, marked
`dont_use` and `dont_touch`.

The latch, kw_srlatch, is characterised in the same runs with preset and clear arcs, the energy
of an input's rise that moves no output, leakage in each held state and the low pulse width found
by a search; doc/kw_srlatch.md gives the method and its figures.

Not characterised yet: internal energy of a combinational cell's input whose output does not
switch, setup and hold (no clocked cell yet), a measured `max_capacitance` (the grid's largest load
stands in) and current-source models.

## Between the index points

OpenSTA reads a table bilinearly between its nodes, so the tables must hold within 5 % or 2 ps of
ngspice there too, not only at the nodes that signoff's arcs check simulates again. On the kit's
grid alone they did not. Under about 23 fF the delay of these thick-oxide cells bends sharply with
the load, because at a slow input the output first follows the input. The straight line between
the kit's first two loads (1 and 23.4 fF) then lies far under the curve, just where a fanout of
one or two row cells (about 4 fF each) sits. Near the fastest and slowest transitions the output
transition bends the same way along the other axis.

The added points were picked from a sweep of every arc of kw_inv_1, kw_nand2_1 and kw_srlatch at
both corners over 13 transitions and 24 loads, run once with kw.char's own sessions, so that every
figure of the sweep, read between them, held within the limit. The sweep is not committed.

tests/test_interpolation.py holds the committed tables to the limit. For each arc of those cells at
typ and slow, it runs kw.char's stimulus on Magic's netlist at the midpoint of every interval of the
Liberty's own index, and at 0.0966 and 0.6408 ns and 4 and 8 fF, crossed, and compares each delay
and output transition with the table read as OpenSTA reads it. Most of these points lie off the
sweep's. In `python3 -m pytest tests/test_interpolation.py` at commit c3f2955 it passed on all 5280
figures. The planted fault char_kit_grid puts the grid back to the kit's points alone, and the test
must then fail.

## Results at the comparison point

Run: `python3 -m kw.char` at commit c3f2955, both corners, 0.174 ns input transition, 0.0234 pF
load. Delays and transitions in ns, capacitance in fF, leakage in pW.

| cell, arc | corner | rise delay | fall delay | rise transition | fall transition | input capacitance | leakage (mean) |
|---|---|---|---|---|---|---|---|
| kw_inv_1, A to Y | typ | 0.288 | 0.205 | 0.304 | 0.198 | 4.14 | 0.20 |
| kw_inv_1, A to Y | slow | 0.419 | 0.295 | 0.482 | 0.305 | 3.98 | 30.8 |
| kw_nand2_1, A to Y | typ | 0.308 | 0.294 | 0.327 | 0.331 | 4.11 | 0.21 |
| kw_nand2_1, A to Y | slow | 0.450 | 0.469 | 0.516 | 0.545 | 3.95 | 31.0 |
| kw_nand2_1, B to Y | typ | 0.295 | 0.299 | 0.307 | 0.331 | 4.28 | 0.21 |
| kw_nand2_1, B to Y | slow | 0.431 | 0.466 | 0.488 | 0.545 | 4.11 | 31.0 |

signoff's arcs check simulates one grid point of each table again, with its own decks, and the
capacitance, leakage and energy of each pin. In `signoff run signoff/kw.toml` at commit c3f2955
every item passed (80 arcs items, 53 liberty items). For instance kw_inv_1's fall delay at typ,
1.263 ns and 14 fF, is 248.3 ps in the table and 247.1 ps in signoff's run, and its input
capacitance 4.144 fF against 4.142 fF. The largest difference among the delay and transition
items of that run was 3.1 % (kw_srlatch's R_N to Q_N rise transition at typ, 50 ps and 5 fF,
144.1 ps against 139.7 ps), within the check's 5 %.

`reports/compare.md` sets these figures beside the kit's sg13g2_inv_1 and sg13g2_nand2_1 at the
same point. Our cells are 1.67 and 1.75 times the kit's area, their delays 1.35 to 1.88 times and
their input capacitance 1.38 to 1.50 times the kit's, all at 3.3 V against the kit's 1.2 V.

## Second extraction

klayout-pex (`kpex --pdk ihp-sg13g2 --2.5D --mode CC`, version 0.6.12 in its own venv) extracts
each cell again, and `kw.kpex` rewrites its netlist for ngspice: the schematic's port order, legal
net names, `pre_layout=0` on every device as in Magic's netlist (without it the kit's model adds
its own fringe and overlap estimate beside the extracted capacitors), klayout-pex's substrate net
`sub!` on ground, and a 1e15 ohm leak on each net that only capacitors reach. Before a netlist is
used, its devices, sizes and ports are compared with the schematic, and klayout-pex's own LVS log
must say that the netlists match.

The same arcs then run at 0.174 ns and 0.0234 pF on these netlists. In `reports/extraction.md`
(from `python3 -m kw.char` at commit ff3c799) klayout-pex's wiring capacitance is 82.6 % of
Magic's on kw_inv_1, 82.1 % on kw_nand2_1 and 98.3 % on kw_tap_iso, and its delays are 0.3 to
0.8 % shorter than Magic's at both corners. klayout-pex puts the substrate of a lone row cell on
VPW, so the 0.07 fF between VPW and the substrate is dropped; Magic ties its untied_substrate to
ground.

## Run time

ngspice time per cell and corner, summed over the arc sessions, from `python3 -m kw.char --out
build/views` in the clean-clone CI run of commit 7ff6fc5 on 8 workers (the whole run, both
extractions, both corners and the latch's 40 pulse searches, took 93.9 s):

| cell | typ | slow |
|---|---|---|
| kw_inv_1 (1 arc, 240 runs) | 12.8 s | 17.0 s |
| kw_nand2_1 (2 arcs, 480 runs) | 41.4 s | 50.4 s |
| kw_srlatch (4 arcs, 482 runs) | 70.2 s | 81.6 s |

The time grows with the number of arcs and side states, about 13 to 25 s per arc and corner, and
the sessions spread over every core. The slow corner retries a few runs at the largest loads whose
first window was too short. The pulse searches, ten transitions on each latch input at each
corner, run after the arc sessions on the same workers.

## Code

The package `kw/char/` holds one module per part. The latch's arcs (setup, hold and pulse width)
will go into `timing.py` with their stimuli and tables, and their Liberty groups into `liberty.py`.

| module | contents |
|---|---|
| `timing.py` | the index grid and thresholds, the arcs read from the functional model, the runs of each arc, the tables made from their measurements and the judge of a table's figure against ngspice (within 5 % or 2 ps) |
| `sessions.py` | the corners and their model sections, the extraction, the ngspice decks and sessions, the reading of their output and the retries of an output that has not settled |
| `liberty.py` | the Liberty library of a cell at a corner |
| `verilog.py` | the functional model with its `specify` block |
| `__init__.py` | the command (`python3 -m kw.char`), the second extraction and its report, and the arcs of a cell at any points (`arc_figures`, for tests/test_interpolation.py) |
