# Characterisation of the plain library, tt_025C_1v80

Cells `sky130_fd_sc_hd__a2111oi_1` and `sky130_fd_sc_hd__inv_1`, from the kit's plain SPICE
netlists, models `libs.tech/combined/sky130.lib.spice` section `tt`, ngspice 45, at 25 C and
1.8 V. The committed library is `liberty/plain/tt_025C_1v80/strand_hd.lib`.

## The runs that made these figures

| run | command | commit | machine |
|---|---|---|---|
| cold | `rm -rf build/cache build/cells; /usr/bin/time -v tclsh bin/strand-scout lib` | 0d12491 | this 8-core machine, `STRAND_JOBS` unset (8 workers), nothing else running |
| warm | the same again, cache kept | 0d12491 | the same |
| step | `tclsh bin/strand-scout step` (a2111oi_1) | c10f7dc | the same |
| signoff | `signoff run signoff/hd_plain.toml -v` | 79319db (its library is byte-identical to 0d12491's, by `cmp`) | the same |

## Cells, arcs and grids

The index grids start at 7 x 7 (input transition geometric from 10 ps to
`default_max_transition` 1.5 ns, load geometric from 0.5 fF to the pin's `max_capacitance`);
refinement runs once per related pin, output and sense, on the slowest state (the one whose
transition reaches `default_max_transition` at the least load), and its index serves every state.
Every arc of both cells is negative unate; the group without `when` holds, entry by entry, the
largest over the states.

| cell | related pin | states (`when`) | index after refinement | refinement's worst probe, share of max(5%, 2 ps) |
|---|---|---|---|---|
| a2111oi_1 | A1 | 1: `A2&!B1&!C1&!D1` | 12 x 9 | 0.34 |
| a2111oi_1 | A2 | 1: `A1&!B1&!C1&!D1` | 11 x 8 | 0.40 |
| a2111oi_1 | B1 | 3: `!A1&!A2&!C1&!D1`, `!A1&A2&!C1&!D1`, `A1&!A2&!C1&!D1` (slowest) | 13 x 12 | 0.33 |
| a2111oi_1 | C1 | 3, of the same form (slowest `A1&!A2&!B1&!D1`) | 13 x 13 | 0.33 |
| a2111oi_1 | D1 | 3, of the same form (slowest `A1&!A2&!B1&!C1`) | 13 x 13 | 0.43, axes full |
| inv_1 | A | 1 (no side input, no `when`) | 13 x 13 | 0.77, axes full |

Two groups end with both axes at 13 points and a probe still above 40% of the bound: inv_1's A
(0.77 of the bound, at large input transitions and small loads, where the fall delay crosses zero
and bends) and a2111oi_1's D1 (0.43). Both stay within the bound itself, so both are written
(section 8 of the architecture leaves out what misses an accuracy bound); the `unseen` bench and
signoff's `arcs` check judge them. Without the 13-point cap, inv_1's A converged at 17 x 19
(a trial run with the cap at 25, not committed).

`max_capacitance`: a2111oi_1 Y 0.03327 pF, inv_1 Y 0.1424 pF (bisection, 8 steps on a log scale,
interpolated in the last bracket; the test `timing-maxcap-1` holds a separate transient at that
load to `default_max_transition` within 2%).

## Cost

| figure | cold | warm |
|---|---|---|
| wall time | 155.2 s | 15.2 s |
| ngspice core-seconds | 931.4 | 0 |
| decks run (one model load each) | 41 | 0 (41 served from the cache) |
| transients | 8,644 | 0 |
| peak memory of one ngspice worker (GNU time, maximum resident set) | 79.7 MB | - |
| peak memory in all | at most 8 workers x 80 MB plus the Tcl process (41 MB), about 0.7 GB | 41 MB |

Transients: 4,144 arc jobs of two transients each (one per input edge, each from the DC
operating point), 12 `max_capacitance` bisections of 8 steps x 2 edges, 82 pin-capacitance jobs
of 2 edges; and 68 + 34 operating points for logic and leakage.

By round (decks, jobs, core-seconds): logic, leakage and pin capacitance 9, 183, 96.6;
`max_capacitance` 7, 12, 73.8; grid and probes 8, 1,308, 240.2; refinement (two rounds) 17, 2,836,
520.7. No job needed its window extended.

Against the budgets of the issue: the warm rerun (15 s, at most 30) and memory (about 0.7 GB, at
most 2 GB) meet them; the cold run does not: 155 s against at most 2 minutes. Most of it is
transients (about 0.075 core-seconds each, 650 core-seconds in all) and the four serial rounds'
model loads (about 10 s each here, 41 decks in all). The miss stands as a weakness in the
closing note of the issue.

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

- `reference`: kit median of delays and transitions 17.719% (at most 25%), over 9,340 entries;
  a2111oi_1 furthest at 18.1%.
- `arcs`: 149 of 149 items passed (delays and transitions at grid points and between them, the
  slowest `when` state; pin capacitance, leakage within the factor 1.35).
- `spec:unseen` (`unseen.worst_share`): 0.2585 of the bound (at most 1).
- `spec:paths` (`paths.worst_error_pct`): 4.3134% (at most 10), at input transition 0.6 ns and
  2 fF on the input's rising edge.
- DR-4: signoff judges each leakage state at its configured gmin and at 1e-15; for inv_1 `A` it
  printed: Liberty 2.728 pW; all sources in ngspice 5.965 pW at the configured gmin and
  2.728 pW at 1e-15.
- Energy is not compared: the library has no `internal_power` in Release 1.

## Disagreements with the shipped library (findings)

- Delays and transitions: the kit median above, 17.7%; the shipped tables are slower than the
  kit's own plain netlists where the paths bench looked: on the chain inv_1 -> a2111oi_1 -> inv_1,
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
