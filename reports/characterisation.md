# Characterisation of the plain libraries

The plain libraries hold a2111oi_1, mux2i_2, fa_1, o2bb2ai_4, ebufn_4, the support cells
inv_1, nand2_1 and buf_1, and the flip-flops sdfxtp_1 and dfxtp_1, characterised from the kit's plain SPICE netlists with the models of
`libs.tech/combined/sky130.lib.spice`, section `tt`, in ngspice 45 at 1.8 V.

| library | corner | command |
|---|---|---|
| `liberty/plain/tt_025C_1v80/strand_hd.lib` | 25 C | `make lib` |
| `liberty/plain/tt_100C_1v80/strand_hd.lib` | 100 C | `make lib CORNER=tt_100C_1v80` |
| `liberty/sample/plain/tt_025C_1v80/strand_hd.lib` | 25 C | `make sample` |

## Runs

Each figure below names one of these runs. All ran on an 8-core machine of this project.

| run | command | tree | beside it |
|---|---|---|---|
| cold 25 C | `/usr/bin/time -v tclsh bin/strand-scout lib` with no cached result of the current decks | the working tree of the commit that adds `make sample` | the project's test suite for part of the time |
| cold 100 C | the same with `-corner tt_100C_1v80` | the same | nothing |
| warm | `tclsh bin/strand-scout lib` after a cold run, in a copy of the project sharing its cache | the same | nothing |
| sample | `tclsh bin/strand-scout sample` after the cold 25 C run | the same | nothing |
| ebufn_4 25 C, 100 C | `STRAND_JOBS=6 taskset -c 2-7 tclsh bin/strand-scout lib [-corner tt_100C_1v80]`, the other cells from the cache | the working tree of the commit that writes ebufn_4 | a CI run on the other two cores |
| signoff | `taskset -c 2-7 signoff run signoff/hd_plain.toml` | the same | nothing |
| step | `tclsh bin/strand-scout step` (a2111oi_1) | c10f7dc | nothing |

Both cold runs wrote libraries byte-identical to the committed ones, which an earlier tree had
written. The runs changed only comments and the structure of the code, so this is the proof
that the code still computes the same tables. The ebufn_4 runs then added ebufn_4 and left every
other cell's group byte-identical.

## Cells, arcs and grids

The index grids start at 7 x 7, the input transition geometric from 10 ps to
`default_max_transition` (1.5 ns) and the load geometric from 0.5 fF to the pin's
`max_capacitance`. Refinement runs once per related pin, output and sense on the slowest state,
the one whose transition reaches `default_max_transition` at the least load, and its index
serves every state. The group without `when` holds, entry by entry, the largest over the states
of its sense. This table is that of the cold 25 C run.

| cell | related pin to output, sense | states | index after refinement | worst probe, share of max(5%, 2 ps) |
|---|---|---|---|---|
| a2111oi_1 | A1 to Y, negative | 1 | 12 x 9 | 0.34 |
| a2111oi_1 | A2 to Y, negative | 1 | 11 x 8 | 0.40 |
| a2111oi_1 | B1 to Y, negative | 3 | 13 x 12 | 0.33 |
| a2111oi_1 | C1 to Y, negative | 3 | 13 x 13 | 0.33 |
| a2111oi_1 | D1 to Y, negative | 3 | 13 x 13 | 0.43, axes full |
| inv_1 | A to Y, negative | 1, no `when` | 13 x 13 | 0.77, axes full |
| mux2i_2 | A0 to Y, negative | 2 | 13 x 13 | 0.39 |
| mux2i_2 | A1 to Y, negative | 2 | 13 x 13 | 0.39 |
| mux2i_2 | S to Y, negative | 1 | 13 x 13 | 0.30 |
| mux2i_2 | S to Y, positive | 1 | 8 x 7 | 0.40 |
| nand2_1 | A to Y, negative | 1 | 13 x 13 | 0.72, axes full |
| nand2_1 | B to Y, negative | 1 | 13 x 13 | 0.41, axes full |
| fa_1 | A, B, CIN to COUT, positive | 2 each | 9 x 7, 10 x 9, 12 x 12 | 0.31, 0.39, 0.25 |
| fa_1 | A to SUM, positive and negative | 2 and 2 | 9 x 8 and 8 x 11 | 0.28 and 0.26 |
| fa_1 | B to SUM, positive and negative | 2 and 2 | 9 x 8 and 8 x 11 | 0.31 and 0.28 |
| fa_1 | CIN to SUM, positive and negative | 2 and 2 | 10 x 9 and 7 x 7 | 0.38 and 0.39 |
| o2bb2ai_4 | A1_N to Y, positive | 3 | 10 x 7 | 0.36 |
| o2bb2ai_4 | A2_N to Y, positive | 3 | 10 x 7 | 0.36 |
| o2bb2ai_4 | B1 to Y, negative | 3 | 13 x 13 | 0.30 |
| o2bb2ai_4 | B2 to Y, negative | 3 | 13 x 13 | 0.44, axes full |
| buf_1 | A to X, positive | 1, no `when` | 11 x 8 | 0.37 |
| ebufn_4 | A to Z, positive, enabled | 1 | 10 x 8 | 0.34 |
| ebufn_4 | TE_B to Z, `three_state_enable`, negative | 2 | 9 x 11 | 0.39 |
| ebufn_4 | TE_B to Z, `three_state_disable`, positive | 2 | 10 x 7 | 0.34 |

Five groups end with both axes at 13 points and a probe still above 40% of the bound. inv_1's A
is the worst, at large input transitions and small loads, where the fall delay crosses zero and
bends. Each of them stays within the bound itself, so each is written, and the `unseen` bench
and signoff's `arcs` check judge it. No arc is left out.

`max_capacitance` is the load at which the output transition reaches `default_max_transition`
at the least input slew, by bisection in 8 steps on a log scale and interpolation in the last
bracket. The test `timing-maxcap-1` holds a separate transient at that load to
`default_max_transition` within 2%.

| cell and output | `max_capacitance` at 25 C (pF) |
|---|---|
| a2111oi_1 Y | 0.03327 |
| inv_1 Y | 0.1424 |
| mux2i_2 Y | 0.1393 |
| nand2_1 Y | 0.1415 |
| fa_1 COUT, SUM | 0.1422, 0.1421 |
| o2bb2ai_4 Y | 0.2809 |
| buf_1 X | 0.1131 |

## Cost

| figure | cold 25 C | cold 100 C | warm |
|---|---|---|---|
| wall time | 468.1 s | 424.6 s | 11.4 s |
| ngspice core-seconds | 3,328 | 3,039 | 0 |
| decks run, one model load each | 155 | 154 | 0 |
| decks served from the cache | 9 | 1 | 164 |
| jobs of two transients | 14,988 | 14,174 | 0 |
| peak memory of the process tree's largest member (GNU time) | 80.3 MB | 80.4 MB | |

Rounds of the cold 25 C run, in decks, jobs and core-seconds: logic, leakage and pin
capacitance 28, 374 and 234; `max_capacitance` 11, 51 and 192; grid and probes 49, 5,788 and
1,097; refinement 67, 8,775 and 1,805. The 9 decks from the cache were ebufn_4's three-state
arcs, whose deck text an earlier run had already made. No job needed its window extended.

The budget of section 10 of the architecture allows 8 minutes for seven cells on 8 cores. The
cold 25 C run took 7.8 minutes for eight, with the test suite beside it for part of the time.
The warm rerun meets its 30 s.

The sample run served 45 of its 52 decks from the cache of the cold 25 C run and took 16.6 s.
Large runs split each group's jobs into decks by the group's own weight, so a deck of a sample
cell is the same deck in the full run. Only the `max_capacitance` decks, which several arcs of a
small cell share, differ.

Each job is two transients, one an edge, each from the DC operating point. Each transient stops
once its output is within 1% of VDD of its rail, an ngspice `stop` breakpoint, so its window is
only a bound. A model load takes about 10 s here.

## The libraries on extractions

The committed rc libraries and the library on the C-only extractions were characterised on an
eight-core machine, in the working tree of the commit whose RC netlists give every transistor
nrs=0 and nrd=0. The rc libraries are characterised on the reduced netlists of `make reduce`,
which on these cells keep every net as extracted (`reports/reduction.md`), with pin capacitance
from y1. The three runs, runs of single cells and `make sample` shared the machine, so the
core-seconds include time lost to that sharing.

| figure | rc, tt_025C_1v80 | rc, tt_100C_1v80 | C-only, tt_025C_1v80 |
|---|---|---|---|
| command | `make lib NETLIST=reduced` | `make lib NETLIST=reduced CORNER=tt_100C_1v80` | `STRAND_JOBS=2 bin/strand-scout lib -netlist c` |
| decks run, one model load each | 118 | 116 | 146 |
| decks served from the cache | 43 | 37 | 0 |
| decks failed | 0 | 0 | 0 |
| ngspice core-seconds | 9,962 | 10,254 | 2,213 |
| wall time | 1,337 s | 1,411 s | 1,144 s |

The decks served from the cache had been run by `make reduce`, by runs of single cells on the
same netlists and, at 25 C, by an earlier start of the same command. The kit medians and the
netlists are in `reports/extraction.md`.

## Flip-flops

sdfxtp_1 and dfxtp_1 are recognised from the kit's plain netlists by `bin/strand-scout
sequential`. Their first round gives the figures below at tt_025C_1v80.

| figure | sdfxtp_1 | dfxtp_1 |
|---|---|---|
| clock, edge | CLK, rising | CLK, rising |
| `next_state` | `(D&!SCE) \| (SCD&SCE)` | `D` |
| Q | `IQ` | `IQ` |
| storage nodes, CLK low | a_1349_413#, a_1520_315# | a_891_413#, a_1059_315# |
| storage nodes, CLK high | a_1092_183#, a_1349_413#, a_1520_315#, a_933_413# | a_466_413#, a_634_159#, a_891_413#, a_1059_315# |
| leakage states | 32 | 8 |
| CLK, D capacitance (pF) | 0.001332, 0.001331 | 0.001332, 0.001090 |
| SCD, SCE capacitance (pF) | 0.001283, 0.002646 | |

The shipped library writes 0.00178 pF for sdfxtp_1's CLK, 0.00170 for D, 0.00181 for SCD and
0.00339 for SCE, and 0.00179 and 0.00168 for dfxtp_1's CLK and D. The values measured here are
21% to 35% smaller. Each input of both cells drives an inverter first, so the charge differs
little between states, and a window four times as long changed none of them in five digits.
The leakage per state against the shipped values is in `reports/leakage.md`.

The recognition of sdfxtp_1 is one deck of 256 transients, the seven phases of each ordered
pair of vectors of the other three inputs for each of its four inputs as the candidate clock,
with eight driven nodes read at the end of each phase. Run alone with an empty cache on one
core (`STRAND_CACHE=<empty folder> STRAND_JOBS=1 taskset -c 7`, the tree of this change), it
took 29.2 core-seconds and one model load, and the deck text is 1.19 MB. The first round of
both cells with an empty cache on two workers (`bin/strand-scout sequential`, the same tree)
took 119 s wall and 203 core-seconds in 18 decks: 41.7 core-seconds for the two behaviour decks
and 161.2 for the 16 decks of leakage and pin capacitance.

The transient step of the behaviour deck is 50 ps. With 10 ps it took 127 s for sdfxtp_1, and
both steps read the same levels, since each phase is read 2 ns after its last input edge, when
every node has settled.

The plain tt_025C_1v80 library rebuilt with this change and an empty cache (`STRAND_JOBS=3
bin/strand-scout lib -out <file>`, 167 decks, 4,358 core-seconds) is byte-identical to the
committed one. The tt_100C_1v80 and rc libraries were not rebuilt whole; CI rebuilds their
samples.

## Clock arcs and constraints of the flip-flops

Both flip-flops are in both plain libraries. dfxtp_1's tables came first from these runs, each `STRAND_JOBS=3
tclsh bin/strand-scout lib -corner C -cells "<the default cells> dfxtp_1" -out <file>` on the
tree of the commit that adds them, with the combinational cells and dfxtp_1's first round and
CLK-to-Q served from the cache of earlier runs and its constraint searches run afresh. Two
such runs, one a corner, shared the 8-core machine.

| figure | tt_025C_1v80 | tt_100C_1v80 |
|---|---|---|
| CLK to Q grid (CLK transition by Q load) | 8 x 7, worst probe 0.30 of the bound | 7 x 7, worst probe 0.39 of the bound |
| Q max_capacitance (pF) | 0.1424 | 0.1531 |
| setup and hold of D, grid (CLK by D transition) | 8 x 8 each, worst probe 0.98 of the bound | 8 x 8 each, worst probe 0.98 of the bound |
| min_pulse_width of CLK, grid | 6 points, worst probe 0.11 of the bound | 7 points, worst probe 0.04 of the bound |
| constraint searches: decks, searches | 42, 1,130 | 42, 1,138 |
| constraint core-seconds, wall | 3,162, 1,462 s | 3,120, 1,466 s |

Every search stopped with its bracket at most 0.25 ps wide (1 ps for a probe), a step
passing at the written value and one failing below it, as the stage checks. Nothing was left
out. The budget of section 10 of the architecture names sdfxtp_1 alone, 12 minutes at one
corner on 8 cores; dfxtp_1, with one data input, took 3,162 core-seconds at 25 C, 6.6 minutes
of 8 cores.

Against the shipped tables, each of our index points with the shipped table interpolated there
(`strand::report::flop_tables`, run on the committed libraries):

| corner | pin | table | points | median | largest |
|---|---|---|---|---|---|
| tt_025C_1v80 | Q | rising_edge cell_rise, shipped over ours | 56 | 1.44 | 1.82 |
| tt_025C_1v80 | Q | rising_edge cell_fall, shipped over ours | 56 | 1.63 | 1.98 |
| tt_025C_1v80 | D | setup_rising rise_constraint, shipped less ours | 64 | +11.9 ps | 109.3 ps |
| tt_025C_1v80 | D | setup_rising fall_constraint, shipped less ours | 64 | +19.3 ps | 106.5 ps |
| tt_025C_1v80 | D | hold_rising rise_constraint, shipped less ours | 64 | -2.0 ps | 107.0 ps |
| tt_025C_1v80 | D | hold_rising fall_constraint, shipped less ours | 64 | -0.8 ps | 116.5 ps |
| tt_025C_1v80 | CLK | min_pulse_width rise_constraint, shipped less ours | 6 | +256.5 ps | 2,284.5 ps |
| tt_025C_1v80 | CLK | min_pulse_width fall_constraint, shipped less ours | 6 | +214.6 ps | 1,843.2 ps |
| tt_100C_1v80 | Q | rising_edge cell_rise, shipped over ours | 49 | 1.44 | 1.84 |
| tt_100C_1v80 | Q | rising_edge cell_fall, shipped over ours | 49 | 1.62 | 1.99 |
| tt_100C_1v80 | D | setup_rising rise_constraint, shipped less ours | 64 | +12.5 ps | 108.1 ps |
| tt_100C_1v80 | D | setup_rising fall_constraint, shipped less ours | 64 | +14.6 ps | 105.6 ps |
| tt_100C_1v80 | D | hold_rising rise_constraint, shipped less ours | 64 | -2.9 ps | 99.0 ps |
| tt_100C_1v80 | D | hold_rising fall_constraint, shipped less ours | 64 | +3.4 ps | 114.4 ps |
| tt_100C_1v80 | CLK | min_pulse_width rise_constraint, shipped less ours | 7 | +321.7 ps | 2,295.3 ps |
| tt_100C_1v80 | CLK | min_pulse_width fall_constraint, shipped less ours | 7 | +280.1 ps | 1,981.9 ps |

The shipped CLK-to-Q delays are 1.4 to 2.0 times ours on the kit's plain netlist, which holds
no wiring capacitance; the test that bounds them at 1.5 times stands as a listed miss
(`timing-clock-2`). Setup and hold agree with the shipped tables within about 20 ps at the
median. The shipped pulse widths are far longer than ours, up to 2.3 ns at the slowest clock,
where ours is the least width at which Q still captures within the pushout.

### sdfxtp_1

Both plain libraries were then characterised whole with an empty cache, one run a corner, each
`STRAND_JOBS=3 taskset -c 2-7 tclsh bin/strand-scout lib -corner C -cells "<the default cells>
dfxtp_1 sdfxtp_1"`. The two runs shared cores 2 to 7, and two-core CI runs took cores 0 and 1
for part of the time. Each library's nine earlier cells came out byte-identical to the committed
groups, so the libraries gained sdfxtp_1 and its templates and nothing else changed.

| run | tree | decks run | failed | ngspice core-seconds | wall |
|---|---|---|---|---|---|
| tt_025C_1v80 | 94f6608 | 379 | 0 | 25,188 | 9,111 s |
| tt_100C_1v80, first | 94f6608 | 280 | 3, sdfxtp_1 left out (DR-55) | 12,755 | 4,686 s |
| tt_100C_1v80, second, from the first's cache | b18e842 | 6 | 4, sdfxtp_1 left out | 682 | 261 s |
| tt_100C_1v80, third, from the same cache | 0f59735 | 108 | 9, each passed when run again checked to its stops | 12,800 | 4,683 s |

At tt_025C_1v80 the constraint stage of both flip-flops took 17,986 core-seconds: 1,879 for
the 4 x 4 grids, 10,529 for the probes and 5,578 for the refined grids. The earlier runs above
measured dfxtp_1's searches alone at 3,162 core-seconds, which leaves about 14,800 for
sdfxtp_1's, 31 minutes of 8 cores. The budget of section 10 of the architecture is 12 minutes
on 8 cores for sdfxtp_1 at one corner, so sdfxtp_1 takes about 2.6 times its budget.

| figure | tt_025C_1v80 | tt_100C_1v80 |
|---|---|---|
| CLK to Q grid (CLK transition by Q load) | 8 x 7, worst probe 0.30 of the bound | 7 x 7, worst probe 0.39 of the bound |
| Q max_capacitance (pF) | 0.1424 | 0.1531 |
| setup of D, SCD and SCE, grid | 8 x 8, 8 x 7 and 8 x 7; worst probes 0.74, 0.41 and 0.59 | 8 x 8, 8 x 7 and 8 x 7; worst probes 0.73, 0.35 and 0.54 |
| hold of D, SCD and SCE, grid | 8 x 8 each; worst probes 0.98, 0.19 and 0.98 | 8 x 8, 7 x 8 and 8 x 8; worst probes 0.98, 0.18 and 0.98 |
| min_pulse_width of CLK, grid | 6 points, worst probe 0.09 of the bound | 7 points, worst probe 0.06 of the bound |

sdfxtp_1's CLK to Q and Q's `max_capacitance` equal dfxtp_1's to every digit written. In the
kit's netlists 23 of dfxtp_1's 24 devices stand in sdfxtp_1 with the same model and size, beside
nine more. Nothing was left out. Signoff's `arcs` check ran each of sdfxtp_1's 28 setup, hold and pulse-width tables at
one grid point and its CLK to Q, and every item passed: at 25 C, for example, the table gives
-137.6 ps for the hold of D falling at CLK 10 ps and D 167.7 ps, the cell works at -130.7 ps
and is disturbed at -178.9 ps (`signoff run signoff/hd_plain.toml` with every cell judged, on
the working tree of the commit that adds sdfxtp_1).

Against the shipped tables, each of our index points with the shipped table interpolated there:

| corner | pin | table | points | median | largest |
|---|---|---|---|---|---|
| tt_025C_1v80 | Q | rising_edge cell_rise, shipped over ours | 56 | 1.44 | 1.82 |
| tt_025C_1v80 | Q | rising_edge cell_fall, shipped over ours | 56 | 1.63 | 1.98 |
| tt_025C_1v80 | D | setup_rising rise_constraint, shipped less ours | 64 | +30.2 ps | 114.8 ps |
| tt_025C_1v80 | D | setup_rising fall_constraint, shipped less ours | 64 | +75.2 ps | 171.4 ps |
| tt_025C_1v80 | D | hold_rising rise_constraint, shipped less ours | 64 | -19.2 ps | 102.2 ps |
| tt_025C_1v80 | D | hold_rising fall_constraint, shipped less ours | 64 | -47.4 ps | 149.5 ps |
| tt_025C_1v80 | SCD | setup_rising rise_constraint, shipped less ours | 56 | +45.5 ps | 133.6 ps |
| tt_025C_1v80 | SCD | setup_rising fall_constraint, shipped less ours | 56 | +72.2 ps | 110.2 ps |
| tt_025C_1v80 | SCD | hold_rising rise_constraint, shipped less ours | 64 | -33.1 ps | 122.6 ps |
| tt_025C_1v80 | SCD | hold_rising fall_constraint, shipped less ours | 64 | -41.4 ps | 95.5 ps |
| tt_025C_1v80 | SCE | setup_rising rise_constraint, shipped less ours | 56 | +69.6 ps | 143.0 ps |
| tt_025C_1v80 | SCE | setup_rising fall_constraint, shipped less ours | 56 | +69.2 ps | 170.7 ps |
| tt_025C_1v80 | SCE | hold_rising rise_constraint, shipped less ours | 64 | -25.1 ps | 164.8 ps |
| tt_025C_1v80 | SCE | hold_rising fall_constraint, shipped less ours | 64 | -41.5 ps | 188.3 ps |
| tt_025C_1v80 | CLK | min_pulse_width rise_constraint, shipped less ours | 6 | +255.8 ps | 2,284.4 ps |
| tt_025C_1v80 | CLK | min_pulse_width fall_constraint, shipped less ours | 6 | +226.3 ps | 1,833.5 ps |
| tt_100C_1v80 | Q | rising_edge cell_rise, shipped over ours | 49 | 1.45 | 1.83 |
| tt_100C_1v80 | Q | rising_edge cell_fall, shipped over ours | 49 | 1.62 | 1.99 |
| tt_100C_1v80 | D | setup_rising rise_constraint, shipped less ours | 64 | +27.8 ps | 110.3 ps |
| tt_100C_1v80 | D | setup_rising fall_constraint, shipped less ours | 64 | +58.4 ps | 172.3 ps |
| tt_100C_1v80 | D | hold_rising rise_constraint, shipped less ours | 64 | -22.1 ps | 98.8 ps |
| tt_100C_1v80 | D | hold_rising fall_constraint, shipped less ours | 64 | -45.3 ps | 143.0 ps |
| tt_100C_1v80 | SCD | setup_rising rise_constraint, shipped less ours | 56 | +51.7 ps | 134.4 ps |
| tt_100C_1v80 | SCD | setup_rising fall_constraint, shipped less ours | 56 | +72.8 ps | 110.0 ps |
| tt_100C_1v80 | SCD | hold_rising rise_constraint, shipped less ours | 56 | -32.8 ps | 121.5 ps |
| tt_100C_1v80 | SCD | hold_rising fall_constraint, shipped less ours | 56 | -35.8 ps | 96.0 ps |
| tt_100C_1v80 | SCE | setup_rising rise_constraint, shipped less ours | 56 | +63.3 ps | 138.4 ps |
| tt_100C_1v80 | SCE | setup_rising fall_constraint, shipped less ours | 56 | +49.4 ps | 72.7 ps |
| tt_100C_1v80 | SCE | hold_rising rise_constraint, shipped less ours | 64 | -68.5 ps | 159.0 ps |
| tt_100C_1v80 | SCE | hold_rising fall_constraint, shipped less ours | 64 | -40.8 ps | 153.9 ps |
| tt_100C_1v80 | CLK | min_pulse_width rise_constraint, shipped less ours | 7 | +321.1 ps | 2,295.3 ps |
| tt_100C_1v80 | CLK | min_pulse_width fall_constraint, shipped less ours | 7 | +291.1 ps | 1,970.4 ps |

The shipped setups of sdfxtp_1 are longer than ours by 28 to 75 ps at the median, and its
holds shorter by 19 to 69 ps, against about 20 ps for dfxtp_1. Wiring on the scan multiplexer,
which the plain netlist lacks, would explain it, but no extraction of the flip-flops exists yet
to show it. CLK to Q and the pulse widths stand as for dfxtp_1.

## CI on two cores

The two-core run was `HOME=$(mktemp -d) /usr/bin/time taskset -c 0,1 bash .ci/run` on a clean
clone of commit 4c3812e, with the shared folder beside it and the machine's other six cores idle.
It ended with `722 passed, 1 failed`: the five listed misses stood, `hd_plain` ended in
`SIGNOFF OPEN`, and `hd_rc` in `SIGNOFF FAIL` on its kit median at tt_025C_1v80
(`reports/extraction.md`).

| stage | time |
|---|---|
| install | 3 s |
| the extension and its ctest tests | 56 s |
| tests, 725 tcltest cases with five listed misses | 854 s |
| Magic's extractions | 16 s |
| `make sample`: the plain sample of five cells, 55 decks run and 7 from the cache filled by the tests, 1,064 ngspice core-seconds | 547 s |
| `make sample`: the order search on the sample cells, 91 decks, 733 core-seconds | 432 s |
| `make sample`: the reduced sample, 37 decks run and 13 from the cache filled by the order search, 1,352 core-seconds | 701 s |
| CharLib on the combinational cells | 488 s |
| signoff on both configurations at both corners, the six fault copies included | 939 s |
| in all | 4,035 s |

The whole run used 190% of one core and at most 878 MB in one process, and took 67.3 minutes on
this machine. The same machine ran `.ci/run` on commit 9db067a for more than 3,542 s before a
restart cut the run short in its last stage, where the landing of that commit took 2,283 s.
## The transient step

The step of a job is a share of the output's own edge time: 50 ps plus the output's drive times
the load, plus the input ramp over 10. The step run simulated 11 arcs of a2111oi_1 at 9 points
each (input transition 10 ps, 100 ps and 1.5 ns, load 0.5 fF, 10 fF and 50 fF), at a share and
at half of it. The largest share whose halving moves no delay or transition of 5 ps or more by
more than 0.5% is taken.

| share of the edge time | halving it moves delays and transitions of 5 ps or more by at most |
|---|---|
| 0.02 | 0.665% |
| 0.01 | 0.212% |
| 0.005 | 0.145% |
| 0.0025 | 0.105% |

The share is 0.01. None of the 99 points had a value under 5 ps. The run took 89.5 s.

## Figures of the signoff run

| check or row | figure | bound |
|---|---|---|
| `reference`, kit median of delays and transitions | 18.49% at 25 C, 18.96% at 100 C | 25% |
| `arcs` | 1314 of 1362 items passed; the 48 others are ebufn_4's, pending under `tool:` rows | 5% or 2 ps |
| `spec:unseen` | 0.3326 of the bound, worst at a2111oi_1 C1 to Y `!A1&!A2&!B1&!D1` `cell_fall` at 1.189 ns and 0.709 fF (100 C); ebufn_4's worst 0.293 | 1 |
| `spec:paths` | 5.28% (25 C) and 5.44% (100 C), worst on the enable chain | 10% |
| `spec:function_unproved`, `spec:arcs_shipped`, `spec:mapping` | 0, 0, 0 | 0 |
| `spec:leakage_fresh` | under 0.0001 of the bound | 1 |
| `spec:leakage_kit_median` | 95.85%, pending | 40% |
| `faults` | `sense_invert_liberty`, `sense_invert_shipped` and `leakage_swap` each fail their check | |

The verdict is `SIGNOFF OPEN`. Open are the leakage kit median, whose evidence is in
`reports/leakage.md`, and signoff's `arcs` items on ebufn_4's tables, explained below. Energy is
not compared, since the libraries have no `internal_power`.

The `paths` bench times three chains. The first runs inv_1, a2111oi_1 (A1), mux2i_2 (A0),
nand2_1 (A), o2bb2ai_4 (A1_N), fa_1 (A to SUM), buf_1 and inv_1, at 3 input transitions and 2
loads on both edges. The second runs inv_1, ebufn_4 enabled (A to Z) and inv_1 on both edges. The
third drives ebufn_4's TE_B from the chain input with A = 1 and times the enabling fall alone,
with Z held at the low rail until the edge starts. OpenSTA uses the `when` group of each stage's
constant side inputs. The `arcs` bench reads both libraries' arcs through OpenSTA's own Tcl API,
so that the arcs compared are those the timer builds.

## Disagreements with the shipped library

- Functions and arc sets agree for all eight cells, ebufn_4's `three_state` and its enable and
  disable arcs included.
- ebufn_4's disable delays: the shipped `three_state_disable` tables hold 41 to 48 ps at every
  load, where this library's, measured to a 10% move under the pull, grow with the load
  (0.14 ns at 0.5 fF and the least slew, 2.5 ns at the greatest load at 25 C). The shipped
  figures do not depend on the load and so are not a 10% move of the output through it.
- ebufn_4's load index: the shipped A to Z tables run over the net's total, their index_2 5.2039
  fF (the shipped Z capacitance) above that of the shipped enable and disable tables, which run
  over the load outside the cell. OpenSTA reads all of them as the net's total.
- ebufn_4's TE_B capacitance is 5.86 fF here against 6.868 fF shipped, and Z's 6.144 fF against
  5.204 fF.
- Delays and transitions: the shipped tables are slower than the kit's own plain netlists. On
  an earlier chain of inv_1, a2111oi_1 and inv_1, the shipped a2111oi_1 A1 fall to Y rise stage
  took 0.312 ns against 0.206 ns in ngspice, and OpenSTA on a scratch library of the shipped
  tables of these cells missed the chain by up to 56.7%, where this project's library missed it
  by 4.3%.
- Leakage: see `reports/leakage.md`.
- `max_capacitance` of a2111oi_1 is 0.03327 pF here against 0.03114 pF shipped.
- Pin capacitance of a2111oi_1's A1 is 2.025 fF here, the mean of the largest rise and fall
  over the side states, against 2.289 fF shipped.

## ebufn_4

ebufn_4's `three_state` is `TE_B`. Its three-state groups have their own index, 7 x 7 to start,
refined like the data arcs with every state probed, since each state drives one direction.

| figure | 25 C | 100 C |
|---|---|---|
| enable index after refinement, worst probe | 9 x 11, 0.39 | 13 x 13, 0.37 |
| disable index after refinement, worst probe | 10 x 7, 0.34 | 9 x 7, 0.35 |
| disable pull, 20 times Z's drive | 78.51 kOhm | 72.67 kOhm |
| Z's capacitance with the driver off (rise, fall) | 6.144 fF (6.351, 5.937) | 6.669 fF (6.880, 6.459) |
| `max_capacitance` of Z, the load outside the cell | 0.2756 pF | 0.2978 pF |

The disable pull follows the output's own drive, the time constant per load at
`max_capacitance`, so a 1x driver gets a pull four times as large and its driven level stays
near its rail (`tristate-7.7`: ebufn_1 and ebufn_4 each within 6% of VDD).

Z's own capacitance joins the net it drives in OpenSTA, so the tables of Z and its
`max_capacitance` are written over the net's total, the load outside the cell plus 6.144 fF at
25 C. With the load outside the cell alone, OpenSTA timed the ebufn_4 chains up to 34.4% long.
signoff's `arcs` check takes the index as the load outside the cell and so finds ebufn_4's
tables 6 fF light, which stands in `signoff/pending` under `tool:` rows while the `unseen`
bench, which loads Z with the written load less its capacitance, stands in.

The second measurement of a disable delay adds the driver's stop time by charge, with Z held at
its driven level, to the pull's RC time through the load and Z's capacitance over the move. At
the least slew and the greatest load it agrees with both disable groups (25 C: 0.05 and 0.00 of
the bound max(5%, 2 ps)). At the middle of both axes (0.374 ns, 11.7 fF) it agrees for 1 to Z
(0.89) and misses for 0 to Z by 1.98 of the bound, since there the output moves while the
driver is still turning off.

A signoff run on the tables written over the load outside the cell, before they were written
over the net's total, passed every ebufn_4 item at 25 C and all but one at 100 C. That one was
TE_B to Z when A at 466.5 ps and 0.5 fF: 81.7 ps in the table and 75.6 ps in signoff's harness,
which sets A by an edge, lets Z float for 0.43 ns and so starts the enable with the cell's
internal stack node charged from before. The project starts each edge from the DC operating
point of its state.
