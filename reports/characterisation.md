# Characterisation of the plain library, tt_025C_1v80

Cells `sky130_fd_sc_hd__a2111oi_1`, `mux2i_2`, `fa_1`, `o2bb2ai_4` and the support cells `inv_1`,
`nand2_1`, `buf_1`, from the kit's plain SPICE netlists, models
`libs.tech/combined/sky130.lib.spice` section `tt`, ngspice 45, at 25 C and 1.8 V. The committed
library is `liberty/plain/tt_025C_1v80/strand_hd.lib`.

## The runs that made these figures

| run | command | commit | machine |
|---|---|---|---|
| cold | `rm -rf build/cache build/cells; /usr/bin/time -v tclsh bin/strand-scout lib` | 1aef7da (its timing code is that of 5e6a2c8, whose library is byte-identical to this run's by `cmp`) | this 8-core machine, 8 workers; one helper's single-deck bench ran beside it for part of the time |
| warm | `/usr/bin/time tclsh bin/strand-scout lib -out /tmp/warm.lib` after the cold run | the tree of the commit after 5e6a2c8 (the runner reads each model file's includes once), before its commit | the same, with a CI run of the project beside it |
| step | `tclsh bin/strand-scout step` (a2111oi_1) | c10f7dc | the same |
| signoff | `signoff run signoff/hd_plain.toml -v` | the tree of 5e6a2c8 before its commit | the same |
| two-cell cold | as cold, with a2111oi_1 and inv_1 only | 0d12491 | the same, nothing else running |

## Cells, arcs and grids

The index grids start at 7 x 7 (input transition geometric from 10 ps to
`default_max_transition` 1.5 ns, load geometric from 0.5 fF to the pin's `max_capacitance`);
refinement runs once per related pin, output and sense, on the slowest state (the one whose
transition reaches `default_max_transition` at the least load), and its index serves every state.
The group without `when` holds, entry by entry, the largest over the states of its sense.

| cell | related pin -> output, sense | states | index after refinement | refinement's worst probe (share of max(5%, 2 ps)) |
|---|---|---|---|---|
| a2111oi_1 | A1 -> Y negative | 1 | 12 x 9 | 0.34 |
| a2111oi_1 | A2 -> Y negative | 1 | 11 x 8 | 0.40 |
| a2111oi_1 | B1 -> Y negative | 3 | 13 x 12 | 0.33 |
| a2111oi_1 | C1 -> Y negative | 3 | 13 x 13 | 0.33 |
| a2111oi_1 | D1 -> Y negative | 3 | 13 x 13 | 0.43, axes full |
| inv_1 | A -> Y negative | 1 (no `when`) | 13 x 13 | 0.77, axes full |
| mux2i_2 | A0 -> Y negative | 2 | 13 x 13 | 0.39 |
| mux2i_2 | A1 -> Y negative | 2 | 13 x 13 | 0.39 |
| mux2i_2 | S -> Y negative | 1 | 13 x 13 | 0.30 |
| mux2i_2 | S -> Y positive | 1 | 8 x 7 | 0.40 |
| nand2_1 | A -> Y negative | 1 | 13 x 13 | 0.72, axes full |
| nand2_1 | B -> Y negative | 1 | 13 x 13 | 0.41, axes full |
| fa_1 | A, B, CIN -> COUT positive | 2 each | 9 x 7, 10 x 9, 12 x 12 | 0.31, 0.39, 0.25 |
| fa_1 | A -> SUM positive / negative | 2 / 2 | 9 x 8 / 8 x 11 | 0.28 / 0.26 |
| fa_1 | B -> SUM positive / negative | 2 / 2 | 9 x 8 / 8 x 11 | 0.31 / 0.28 |
| fa_1 | CIN -> SUM positive / negative | 2 / 2 | 10 x 9 / 7 x 7 | 0.38 / 0.39 |
| o2bb2ai_4 | A1_N -> Y positive | 3 | 10 x 7 | 0.36 |
| o2bb2ai_4 | A2_N -> Y positive | 3 | 10 x 7 | 0.36 |
| o2bb2ai_4 | B1 -> Y negative | 3 | 13 x 13 | 0.30 |
| o2bb2ai_4 | B2 -> Y negative | 3 | 13 x 13 | 0.44, axes full |
| buf_1 | A -> X positive | 1 (no `when`) | 11 x 8 | 0.37 |

Four groups end with both axes at 13 points and a probe still above 40% of the bound (inv_1 A,
nand2_1 A and B, a2111oi_1 D1, o2bb2ai_4 B2; the worst inv_1's A at 0.77, at large input
transitions and small loads, where the fall delay crosses zero and bends). Each stays within the
bound itself, so each is written (section 8 of the architecture leaves out what misses an
accuracy bound); the `unseen` bench and signoff's `arcs` check judge them. Without the 13-point
cap, inv_1's A converged at 17 x 19 (a trial run with the cap at 25, not committed). No arc was
left out.

`max_capacitance` (pF; bisection, 8 steps on a log scale, interpolated in the last bracket; the
test `timing-maxcap-1` holds a separate transient at that load to `default_max_transition`
within 2%): a2111oi_1 0.03327, inv_1 0.1424, mux2i_2 0.1393, nand2_1 0.1415, fa_1 COUT 0.1422
and SUM 0.1421, o2bb2ai_4 0.2809, buf_1 0.1131.

## Cost

| figure | seven cells, cold | seven cells, warm | two cells, cold | two cells, warm |
|---|---|---|---|---|
| wall time | 623.1 s | 14.2 s | 155.2 s | 15.2 s |
| ngspice core-seconds | 4,084 | 0 | 931 | 0 |
| decks run (one model load each) | 149 | 0 | 41 | 0 |
| arc jobs (two transients each) | 14,278 | 0 | 4,144 | 0 |
| peak memory of one ngspice worker (GNU time, maximum resident set) | 80.3 MB | - | 79.7 MB | - |

Seven cells by round (decks, jobs, core-seconds): logic, leakage and pin capacitance 25, 358,
300.5; `max_capacitance` 11, 51 (bisections of 8 steps x 2 edges), 218.8; grid and probes 47,
5,619, 1,446; refinement 66, 8,659, 2,119. No job needed its window extended. Peak
memory in all: at most 8 workers of 80 MB and the Tcl process (under 80 MB), under 0.8 GB.

Against the budgets: memory (at most 2 GB) is met. The cold run misses both of its figures: 623 s
for seven cells against at most 8 minutes for six (issue "remaining combinational cells") and
155 s for two against at most 2 minutes (issue "first cells"). The warm reruns meet at most 30 s: 14.2 s for seven cells (with a CI run beside it), 15.2 s for
two. (Before the runner kept each model file's list of includes, the seven-cell warm rerun took
43.8 s, 33 s of it re-reading the model files to hash each deck's.) Where
the time goes: each job is two transients, one an edge, each from the DC operating point (DR-17;
the architecture's cost model counts one transient a job); model loads take about 10 s here
against the 6.5 s the cost model took, and 149 decks pay one each (about 1,500 core-seconds);
and refinement takes 10 of the 26 groups to 13 x 13 points. Each transient stops once its output
is within 1% of VDD of its rail (an ngspice `stop` breakpoint) instead of running its whole
window; on 36 jobs of fa_1 and a2111oi_1 on one worker this gave the same figures to the last
digit. A six-cell run before that change and before decks were weighed by cell (commit 0d12491,
buf_1 not yet in) took 6,579 core-seconds and 1,272 s, with helpers' benches running beside it,
so the two runs are not a controlled comparison.

## Differences from the shipped library

- Functions: the `function` bench proves every output's `function` of the seven cells equal to
  the shipped Liberty's (Yosys, a SAT miter per output): no cell unproved.
- Arc sets (`related_pin`, `pin`, `timing_type`, `timing_sense`, without `when`): the `arcs`
  bench finds 0 differences for all seven cells (a2111oi_1 5 tuples on each side, buf_1 1, fa_1 9,
  inv_1 1, mux2i_2 4, nand2_1 2, o2bb2ai_4 4). It reads both libraries' arcs through OpenSTA's
  own Tcl API (the timing arc sets of each library cell, their from and to pins, role and edges),
  not a parser of the project's, so that the arcs compared are those the timer builds; OpenSTA
  gives no sense or Liberty timing type, so both are derived from the role and the edges as
  OpenSTA's Liberty reader sets them.
- Delays and transitions: signoff's kit median is 18.287% (fa_1 furthest, 20.3%).
- Leakage, `max_capacitance` and pin capacitance: see below.

## The transient step

The step of a job is a share of the output's own edge time (`timing::edge_times`: 50 ps plus the
output's drive times the load, plus the input ramp over 10), chosen by the convergence test of
section 3 of the architecture: 11 arcs of a2111oi_1 at 9 points each (input transition 10 ps,
100 ps, 1.5 ns; load 0.5 fF, 10 fF, 50 fF), simulated at a share and at half of it; the largest
share whose halving moves no delay or transition of 5 ps or more by more than 0.5% is taken.

| share of the edge time | halving it moves delays and transitions of 5 ps or more by at most |
|---|---|
| 0.02 | 0.665% |
| 0.01 | 0.212% |
| 0.005 | 0.145% |
| 0.0025 | 0.105% |

Chosen: 0.01 (`timing.tcl`, `step_share`); 0.02 misses 0.5%. None of the 99 points had a value
under 5 ps. The run took 89.5 s.

## Figures of signoff's run

- `reference`: kit median of delays and transitions 18.287% (at most 25%), over 33,756 entries;
  fa_1 furthest at 20.3%.
- `arcs`: 644 of 644 items passed (delays and transitions at grid points and between them, the
  slowest `when` state; pin capacitance, leakage within the factor 1.35).
- `spec:unseen` (`unseen.worst_share`): 0.3059 of the bound (at most 1), worst at fa_1
  CIN -> SUM `A&!B`, `cell_fall`, at 1.226 ns and 1.036 fF.
- `spec:paths` (`paths.worst_error_pct`): 3.3816% (at most 10) on the chain inv_1 -> a2111oi_1
  (A1) -> mux2i_2 (A0) -> nand2_1 (A) -> o2bb2ai_4 (A1_N) -> fa_1 (A to SUM) -> buf_1 -> inv_1,
  worst at input transition 0.6 ns and 2 fF on the input's rising edge; OpenSTA used the `when`
  group of each stage's constant side inputs (fa_1 `!B&!CIN`, mux2i_2 `!A1&!S`).
- `spec:function_unproved` 0, `spec:arcs_shipped` 0, `spec:mapping` 0 (the 4-bit adder mapped to
  48 cells of inv_1 and nand2_1, the 4-to-1 multiplexer to 3 mux2i_2, the comparator to 30 of
  a2111oi_1, inv_1 and nand2_1; each proved equal to its RTL by a SAT miter).
- `faults`: both `sense_invert` entries fail their checks (`liberty`; `spec:arcs_shipped`, where
  A0 -> Y and A1 -> Y change sense; S's pair of senses is unchanged by an inversion).
- DR-4: signoff judges each leakage state at its configured gmin and at 1e-15; for inv_1 `A` it
  printed: Liberty 2.728 pW; all sources in ngspice 5.965 pW at the configured gmin and
  2.728 pW at 1e-15.
- Energy is not compared: the library has no `internal_power` in Release 1.

## Further disagreements with the shipped library (findings)

- Delays and transitions: the kit median above; the shipped tables are slower than the kit's own
  plain netlists where the paths bench looked (an earlier run, on the chain inv_1 -> a2111oi_1 ->
  inv_1):
  the shipped library's a2111oi_1 A1-fall to Y-rise stage took 0.312 ns against 0.206 ns in
  ngspice, and OpenSTA on a library of the shipped tables missed the chain by up to 56.7% (a
  scratch library of the shipped header and these two cells, not committed), where this
  project's library misses it by 4.3%.
- Leakage (gmin 1e-15, all sources): the shipped values and ours differ by more than their own
  size in most states; for example inv_1 `A` 10.46 pW shipped against 2.728 pW here, a2111oi_1
  `A1&A2&B1&C1&D1` 0.0272 pW shipped against 2.726 pW here (every state with Y = 0 and D1 = 1
  leaks 2.727 pW, the hvt PMOS on D1 with its drain at 0 V). The leakage bench and its median
  are not built yet (issue "three-state cell, hot corner, leakage proofs").
- `max_capacitance`: a2111oi_1 0.03327 pF here against 0.03114 pF shipped.
- Pin capacitance: a2111oi_1 A1 2.025 fF here (the mean of the largest rise and fall over the
  side states) against 2.289 fF shipped.

## CI's stage times (DR-13)

`HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of commit 5e6a2c8 with a copy of the
shared folder beside it, on this 8-core machine while the tt_100C_1v80 library was characterised
beside it from its eleventh minute on: install 5 s; tests 121 s (336 passed); `make lib`, the
seven-cell library afresh, 788 s (146 decks, 5,405 core-seconds, 3 decks served from the cache
the tests had filled); signoff 161 s (`SIGNOFF OPEN`, only the not-built leakage rows open;
`rebuilt` holds the committed library to the fresh one); in all 1,075 s, within 30 minutes.

The same on commit e2e953b (eight cells, ebufn_4 measured with its three-state arcs and left out
of the written library; both corners judged), with nothing else running: install 3 s; tests
143 s (416, one of them the listed miss tristate-6.3); `make lib` 518 s (161 decks, 3,753
core-seconds, the eight cells cold: the only cold run of the characterisation with nothing
beside it, at most 8 minutes missed by 38 s with a cell more than the budget counts); signoff
97 s at both corners (`SIGNOFF OPEN`: ebufn_4's absence and the leakage kit median open); in all
761 s.

## The tt_100C_1v80 library and ebufn_4

- tt_100C_1v80 (`tclsh bin/strand-scout lib -corner tt_100C_1v80 -out build/lib/plain/tt_100C_1v80/strand_hd.lib`,
  cold, seven cells, at commit 1390a23's timing code, with a CI run of the project and helpers'
  benches beside it): 968 s wall, 6,848 core-seconds, 140 decks. Header from the shipped tt
  Liberty at 100 C; committed as `liberty/plain/tt_100C_1v80/strand_hd.lib`, which CI does not
  rebuild and signoff judges at every landing.
- ebufn_4 (both corners, then the rest from the cache: 60 s and 85 s): its data arc A -> Z
  (enabled, TE_B = 0) refined to 10 x 8; `three_state` `TE_B`; Z's capacitance with the driver
  off 6.14 fF (rise 6.35, fall 5.94; shipped 5.20 fF); its three_state_enable and
  three_state_disable groups measured (8 decks, 324 jobs, 83 core-seconds at 100 C). The cell is
  left out of both written libraries, and stands in `signoff/pending` with the reasons: a signoff
  trial on a library with its three-state groups found TE_B -> Z when A, rise transition, 7.1%
  off between grid points (1.288 ns, 0.97 fF; the enable groups took the data arc's index), and
  the disable delay disagrees with the current-stop check (DR-20, DR-21).
