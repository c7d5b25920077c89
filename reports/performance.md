# Performance

## strand-scout against CharLib on one grid

Both characterisers ran on a2111oi_1 and mux2i_2 from the kit's netlists at tt_025C_1v80, on
one 2 x 2 grid: input transitions of 0.05 and 0.5 ns between the slew thresholds (CharLib's
ramps of 0.0833 and 0.833 ns from rail to rail are the same edges) and loads of 0.005 and
0.05 pF. `peers/charlib/benchmark.tcl strand` runs strand-scout's flow with that grid and
refinement off, on a cache of its own that starts empty. `peers/charlib/benchmark.tcl charlib`
runs CharLib 1.0.0 with the same edges and loads in `ngspice-subprocess` mode. Both ran with
`STRAND_JOBS=2`, pinned to two of the machine's eight cores, in turn, two runs each after no
warm-up, timed whole by the operating system.

| figure, median of two runs | strand-scout | CharLib | strand-scout / CharLib |
|---|---|---|---|
| wall time | 57.3 s | 559.1 s | 0.103 |
| CPU time, user and system | 103.3 s | 866.5 s | 0.120 |
| peak memory of the largest process | 77.4 MiB | 125.3 MiB | |

The two do different work. strand-scout derives the function, the arcs and their side states,
leakage in every state, pin capacitance by charge in every side state and `max_capacitance` by
bisection, and simulates every side state at the four grid points and at the five probes of
each group. CharLib takes the functions it is given and simulates its own harnesses at the four
grid points, with one AC run an input for its pin capacitance. CharLib pays a model load for
each simulation, about 6 s here, where strand-scout loads the models once a deck of up to 300
jobs.

## strand-scout alone on the full library

The cold 25 C run of `reports/characterisation.md` characterised the eight cells on eight
workers.

| figure | value |
|---|---|
| decks run, one model load each | 155 |
| jobs, one transient an edge and two a job | 14,988 |
| transients | 29,976 |
| ngspice core-seconds | 3,328 |
| wall time | 468.1 s |
| model load, `.lib` of the combined models and one `.op`, median of three runs on one core | 4.91 s |
| time per transient, the core-seconds less a model load a deck over the transients | 0.0856 s |

The floor of the architecture's cost model is the transients times the time per transient over
the cores, plus one model load a deck over the cores: 29,976 x 0.0856 s / 8 + 155 x 4.91 s / 8
= 321 s + 95 s = 416 s. The run took 1.13 times the floor, the rest being the rounds' tails,
when fewer decks remain than workers. With the cost model's own figures of 0.23 s a job and
6.5 s a load, the floor would be 14,988 x 0.23 s / 8 + 155 x 6.5 s / 8 = 557 s, more than the run
took, since most jobs here are smaller cells than o2bb2ai_4 and each transient stops once its
output has settled.

## CharLib on the library's combinational cells

`make peers` runs CharLib on the seven combinational cells with one slew and one load, at most
`STRAND_JOBS` cells at once. At four jobs it took 228 s wall and 689 CPU-seconds. fa_1 alone
took 226 s over 39 CharLib runs, and no process grew past 132 MB.

## Reduced netlists against the full extractions

The reduced netlists with every signal net at the order that playback chose
(`build/reduced/<cell>.chosen.spice`) and the full extractions characterised the sample cells
a2111oi_1, inv_1 and mux2i_2 at tt_025C_1v80 in one call, `STRAND_JOBS=2 farm-bench -n 2
--warmup 0 --pin 2,3 --vs "run.sh rc" -- run.sh chosen`, which ran the two in turn, A B A B, on
two cores of the eight. `run.sh KIND` empties a cache of its own and runs `tclsh
bin/strand-scout sample -netlist KIND`. The netlists that the rc libraries are characterised on
equal the full extractions on these cells (`reports/reduction.md`), so the full column is also
their cost. Both runs of each side made the same libraries, and the first runs' counts are
given.

| figure | chosen, reduced | full extraction | reduced / full |
|---|---|---|---|
| wall time, median of two runs | 803.2 s | 506.5 s | 1.59 |
| CPU time, user and system, median of two runs | 1,500.5 s | 961.1 s | 1.56 |
| ngspice core-seconds, median of two runs | 1,496.5 | 956.7 | 1.56 |
| decks run, one model load each | 35 | 37 | |
| transients, two a job of `max_capacitance`, the grid and refinement | 9,232 | 9,656 | |
| time per transient, the core-seconds of those rounds less 4.91 s a deck, over the transients | 0.142 s | 0.0792 s | 1.79 |
| peak memory of the largest process | 78.7 MiB | 78.6 MiB | |

The full extraction ran 424 more transients, since one refinement deck of a2111oi_1 failed when
some of its transients reached their stop condition before their measurements triggered, and
its 212 jobs ran again with doubled windows. A reduced net's VCCS couple every state node to
every other and to every port, so each Newton step of ngspice factors a denser matrix, and a
transient took 1.79 times as long.

The two libraries differ little. `bin/strand-scout report tables` on them gives a median
difference under 0.011% for each cell over 10,340 delay and transition entries, and a worst of
0.407 of max(5%, 2 ps), a2111oi_1 A1 to Y rising at 1.075 ns and 0.5 fF (576.2 ps against
588.2 ps). Refinement chose grids of the same sizes on both, and the load indexes, which end at
`max_capacitance`, differ by at most 0.022% (a2111oi_1's Y, 27.927 fF against 27.921 fF).

## The cost of the reduction

`STRAND_JOBS=2 farm-bench -n 2 --warmup 0 --pin 4,5 -- reduce.sh` timed the order search on the
sample cells twice, each time on an empty cache of its own and in a clone of the project at the
commit that adds the playback. `reduce.sh` runs `tclsh bin/strand-scout reduce -sample 1`, which
views each net, runs PRIMA and the realisation's AC check for each candidate order, and plays
back every candidate at the four corners of each arc's grid. Both runs chose the same orders and
wrote the same netlists.

| figure | value |
|---|---|
| wall time, median of two runs | 224.9 s |
| CPU time, user and system, median of two runs | 402.9 s |
| decks whose results the cache then held | 66 |
| peak memory of the largest process | 78.7 MiB |

The order search costs 0.42 of the CPU time of characterising the same cells on their full
extractions. Since the chosen netlists take 1.56 times the CPU time of the full ones, a
characterisation on them never repays the search, and the rc libraries are characterised on
netlists that keep every net as extracted.
