# strand-scout

strand-scout characterises sky130 standard cells from their transistor netlists alone. It finds
each cell's function, its timing arcs with the side states (`when`) that sensitise them, leakage
per state and NLDM delay and transition tables, all from its own ngspice runs, and writes
Liberty that OpenSTA and Yosys read. Its user maintains the sky130 libraries and checks the
shipped `sky130_fd_sc_hd` Liberty against the cells, so every disagreement is a finding.

The cell record and the interfaces of the stages are described in `doc/record.md`, the review
table is `doc/design_review.rst`, and the reports are in `reports/`.

## Commands

    make lib      # every default cell at tt_025C_1v80 into build/lib/plain/tt_025C_1v80/strand_hd.lib
    make reduce   # every default cell's reduced netlist into build/reduced
    make lib NETLIST=reduced   # the rc library, on the reduced netlists
    make check    # the extension and the tests, the samples rebuilt afresh, the peer, then signoff

`make check` is the test command. It builds the numerical extension `strandnum` into
`build/ext` and runs its ctest tests (`make ext-test`), runs the tcltest files of `tests/`
(two files at once, each in a process of its own, or `STRAND_TEST_FILES` at once, after the
flip-flop records that several files read have been simulated once into the cache), extracts the default cells with Magic (`make extract`), rebuilds the plain sample library, reduces
the sample cells and rebuilds the reduced sample library on their reduced netlists (`make
sample`), runs CharLib 1.0.0 as a peer on the combinational cells (`make peers`) and runs
`signoff run` on `signoff/hd_plain.toml` and `signoff/hd_rc.toml`. `.ci/run` installs the Debian
packages the project uses and runs `make check BENCH_CELLS=sample`, which has the benches that
simulate judge the sample cells alone, each naming the cells it left out. A plain `make check`
judges every cell, and reduces every cell (`make reduce`) before signoff, since the `playback`
bench fails on a judged cell with no reduced netlist.

`make peers` builds a venv of its own under `build/peers/charlib/` from the pins of
`peers/charlib/requirements.txt` and applies `peers/charlib/pyspice-ngspice45.patch` to its
PySpice, a change to the peer's simulator interface that lets it run ngspice 45 in batch mode
and read its output. CharLib's arc enumeration is not changed. The `arcs` bench compares its arc
sets with the library's and prints `charlib_disagreements`. A cell outside the default cells is
compared only where CharLib has been run on it, and a library of which no cell is compared
prints no figure.

`STRAND_JOBS` sets the number of ngspice workers and defaults to `nproc`. Results are cached
under `build/cache` by the SHA-256 of each deck's text, which carries the ngspice version and
SHA-256 sums of the model files and of the workers' `.spiceinit`.

## Libraries

| file | cells | made by |
|---|---|---|
| `liberty/plain/tt_025C_1v80/strand_hd.lib` | the default cells, dfxtp_1 and sdfxtp_1 | `make lib` |
| `liberty/plain/tt_100C_1v80/strand_hd.lib` | the default cells, dfxtp_1 and sdfxtp_1 | `make lib CORNER=tt_100C_1v80` |
| `liberty/sample/plain/tt_025C_1v80/strand_hd.lib` | a2111oi_1, inv_1, mux2i_2, nand2_1, buf_1 | `make sample` |
| `liberty/rc/tt_025C_1v80/strand_hd.lib` | the default cells, on their reduced netlists | `make reduce`, then `make lib NETLIST=reduced` |
| `liberty/rc/tt_100C_1v80/strand_hd.lib` | the default cells, on their reduced netlists | `make lib NETLIST=reduced CORNER=tt_100C_1v80` |
| `liberty/sample/reduced/tt_025C_1v80/strand_hd.lib` | a2111oi_1, inv_1, mux2i_2, nand2_1, buf_1, on their reduced netlists | `make sample` |

The plain libraries are characterised on the kit's SPICE netlists. The rc libraries are
characterised on the reduced netlists under `build/reduced`, which `make reduce` makes from the
cells' own Magic 8.3 extractions with R and C (`make extract`, into `build/rc`), each holding the
capacitors of Magic's C-only extraction of the same run on its resistor networks' nodes, and signoff
simulates the full extractions, so that it judges the reduced model against the layout. A
reduced netlist keeps a net as extracted where the net's realisation would hold more elements,
which on the default cells is every net (`reports/reduction.md`).

The default cells are a2111oi_1, mux2i_2, fa_1, o2bb2ai_4 and ebufn_4, and the support cells
inv_1, nand2_1 and buf_1, which Yosys's `abc -liberty` needs to map any design. Each library is
committed by copying the file that its command writes under `build/lib/`, and its header names
that command. signoff judges the full libraries whole on every run. CI rebuilds only the
samples, and signoff's `rebuilt` check holds each committed sample to the fresh one. Each sample
holds nand2_1 and buf_1 so that Yosys maps designs with it, and the `mapping` bench maps every
committed library, the samples too.

Both rc libraries hold all eight cells. signoff's `reference` check and the locked `[[goal]]`
of each corner (`signoff/hd_rc.limits.toml` and `signoff/corners/hd_rc_tt_100C_1v80.toml`) hold
the rc libraries' kit medians to the specification's 10% for extracted netlists, and their
figures are in `reports/release2.md`. A cell with which a library misses that median is left out
of `make lib NETLIST=reduced` at that corner by `strand::flow::left_out` and listed in
`signoff/pending` with its measured error. No cell is left out now. A cell named with `-cells`
is characterised all the same, and on a library without fa_1 the paths bench times
`sta/chain_short.v`, the chain of `sta/chain.v` without it.

Magic's resistor networks hold each transistor's source and drain contacts and diffusion. The
kit's nfet_01v8 and pfet_01v8_hvt wrappers set nrs and nrd to 0.14/w squares, so that the model
would add that resistance again, and every transistor of an RC netlist therefore carries nrs=0
and nrd=0. The C-only and kit netlists keep the models' defaults. The RC and C-only extractions hold the same
capacitance, and the extracted resistance makes the difference between them
(`reports/extraction.md`).

## Flip-flops

sdfxtp_1, the scan flip-flop, and dfxtp_1, the flip-flop that Yosys's `dfflibmap` takes, are
recognised from their transistors, and both are in both plain libraries. A loop of
channel-connected components marks a cell as sequential, and one deck of transient sequences
finds its clock, the clock edge, `next_state` over the data inputs and `IQ`, each output as `IQ`
or `IQ_N`, and the internal nodes that hold the stored value at each clock level. The arcs
follow from `next_state` with the side states under which it depends on each data input. Leakage
is measured in every state of the inputs and the stored value, each a `.op` with `.nodeset` on
the storage nodes, and pin capacitance by charge in every side state and stored value. A latch,
an asynchronous pin or a cell with no clock or two clocks stops with the sequence and phase that
show it. `bin/strand-scout sequential` runs this first round alone.

The library run then measures CLK to Q as a delay arc (`rising_edge`, `non_unate`), each entry the
slowest over the data vectors that give that Q edge, and searches setup, hold and the clock's
minimum pulse width by bisection inside ngspice. A search step passes when Q captures the
next state with at most 10% more delay than with the data settled long before, and stays there
to the end of its window. Each written constraint is the largest over the input's side states,
on a grid of clock transition by data transition that starts at 4 by 4 and grows to at most 8
a side where a probe between the points misses. A table that still misses at 8 points is left
out and listed with its error. The writer gives a scan flip-flop a `test_cell` that names its
scan-in and scan-enable pins.

ngspice sometimes gives up with "Timestep too small" on the last step of a transient, exactly at
its stop time, where the step before fell a few units in the last place short of it. A
constraint deck that fails so runs once more with each step printing where its transient ended,
and is taken whole where every step reached its stop. In the run that wrote the tt_100C_1v80
library, nine of sdfxtp_1's constraint decks failed so, and each passed when run again.

The flip-flops are the cells of the plain libraries furthest from the kit's tables. Signoff's
`reference` check passes both plain libraries, at a kit median of 18.54% at tt_025C_1v80 and
19.00% at tt_100C_1v80 against its bar of 25%, and names sdfxtp_1 as the furthest cell, at 26.2%
and 25.6% (signoff run on the plain libraries with every cell judged). Without sdfxtp_1 the
furthest was dfxtp_1, at 25.2% and 25.4% (signoff run on a clean clone of b0e6ddf). At the median
of its index points the CLK-to-Q delay of either cell on the kit's plain netlist is 1.44 times
shorter than the shipped tables for Q rising and 1.63 times shorter for Q falling
(`reports/characterisation.md`). A design timed on the plain libraries therefore sees its
registers launch that much sooner than on the shipped tables. The plain netlist holds no wiring
capacitance on the cells' internal clock nets, and the rc libraries will carry the layout's
capacitance once the flip-flops' extractions are built.

A cell whose measurement fails is left out of the library with its error printed. The run goes
on, writes the other cells and exits non-zero naming every cell left out.

## Tools the project needs

- Tcl 8.6 and tcllib, ngspice 45, Magic 8.3, OpenSTA (`sta`), Yosys with its abc, `sha256sum`,
  gnuplot, Python 3.11 with venv, and `patch`.
- CMake, g++, SWIG 4 and Eigen 3 for the numerical extension `strandnum` (`ext/`, `make ext`).
- The sky130A kit under `$PDK_ROOT` (`libs.ref/sky130_fd_sc_hd` and `libs.tech/combined`).
- `signoff`, the sign-off command of this machine. `make check` ends with `signoff run` on
  `signoff/hd_plain.toml` and `signoff/hd_rc.toml`, and only a last line `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
  which lists every unmet figure and everything of the brief not built yet.

## The command line

    bin/strand-scout lib [-corner C] [-cells "a2111oi_1 inv_1"] [-netlist plain|rc|c|reduced|chosen] [-out FILE]
    bin/strand-scout sample [-corner C] [-netlist plain|rc|c|reduced|chosen] [-out FILE]
    bin/strand-scout extract [-mode rc|c] [CELL ...]
    bin/strand-scout liberty [-corner C] [-cells "..."] [-netlist plain|rc|c|reduced|chosen] [-out FILE]
    bin/strand-scout liberty -cells mux2i_2 -into FILE
    bin/strand-scout function|arcs|leakage|timing CELL [-corner C]
    bin/strand-scout sequential [-cells "sdfxtp_1 dfxtp_1"] [-corner C]
    bin/strand-scout reduce [-k K] [-corner C] [-sample 1] [CELL ...]
    bin/strand-scout step [-cell CELL]
    bin/strand-scout bench unseen|paths|leakage|reduction|pincap|playback|function|arcs|mapping [-lib FILE] [-corner C] [-all 1] [-kind plain|rc]
    bin/strand-scout report leakage|release1|release2|extraction|reduction [-corners "tt_025C_1v80 tt_100C_1v80"]
    bin/strand-scout report tables FILE_A FILE_B

| command | does |
|---|---|
| `lib` | characterises the cells at one corner and writes their library |
| `sample` | the same for the sample cells, with `make sample` in the header |
| `extract` | Magic's extraction of each cell into `build/rc` (`-mode c`: capacitance alone, into `build/rc_c`), checked against the kit's ports and devices |
| `liberty` | writes a library from the records that `lib` left in `build/cells` |
| `liberty -into FILE` | rewrites the named cells' groups inside an existing library from their records and leaves every other byte alone |
| `function`, `arcs`, `leakage`, `timing` | one stage on one cell, printed (`function` and `arcs` take a flip-flop too) |
| `sequential` | the first round of the flip-flops (behaviour, arcs, leakage and pin capacitance by stored value), saved under `build/cells` and printed |
| `reduce` | reduces every signal net of each cell that has an internal node by PRIMA at `q = k·p` columns, `k` chosen per net by playback against the full extraction (or `-k K` for all), checks each realisation by an AC run, and writes `build/reduced/<cell>.chosen.spice` with every net at its chosen order, `build/reduced/<cell>.spice` with a net reduced only where its realisation has fewer elements, and the choices in `build/reduced/<cell>.orders`. `-sample 1` takes the sample cells. |
| `step` | the transient step's convergence test |
| `bench` | a bench that signoff runs, printing its figures as `name = value`; `-kind rc` judges the rc library on the extractions |
| `report leakage` | writes `reports/leakage.md` from the leakage bench at each corner |
| `report release1` | writes `reports/release1.md` from the last signoff run and its bench logs |
| `report extraction` | writes `reports/extraction.md` from the extractions and the reference tables of signoff's runs |
| `report release2` | writes `reports/release2.md` from the last signoff runs on both configurations and their bench logs |
| `report tables` | compares two libraries' delay and transition tables per cell at each point of the first within the second's index, the second interpolated bilinearly: the median difference and the worst share of max(5%, 2 ps) |
| `report reduction` | writes `reports/reduction.md` from the `reduction` bench of the last signoff run on `signoff/hd_rc.toml` |
