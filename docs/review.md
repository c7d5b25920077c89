# Review table

Each finding of the design review of the architecture (DR-1 to DR-16), each finding made while
building (DR-17 on), and each case of the second review of the plan (RP-1, RP-2), with the test
or run that covers it, or `not built yet` and where it will be. Test names are those of
`tests/*.test`; runs are named by their command.

| finding | what | covered by |
|---|---|---|
| DR-1 | internal stack nodes read as contention | `logic-2` (a2111oi_1 at A1=A2=1: Y is 0, the stack nodes between the levels are not read); `logic-4`, `logic-5` (two inverters fighting: X, an error naming the node and both paths); ebufn_4's function: not built yet (issue "three-state cell") |
| DR-2 | the Yosys proof of a three-state cell is undecided | the `function` bench writes `function` and `three_state` as plain combinational outputs of two Verilog modules and proves each by a SAT miter (`strand::proof`); on the library it proves ebufn_4's `function` and `three_state` apart; `proof.test`: a function one minterm wrong fails, ebufn_4 with `three_state "!TE_B"` fails while its function proves, `three_state` on one side only fails, a Yosys that prints nothing or fails counts unproved |
| DR-3 | no leakage swap is catchable at 25 C | the tt_100C_1v80 library (committed, judged by signoff at every landing); `[[fault]] leakage_swap` swaps two a2111oi_1 states there (1.446 and 60.95 pW) and must fail `spec:leakage_fresh`; reports/leakage.md gives the 25 C span (0.178 to 2.728 pW, inside the 9 pW floor); `leakage-3.5`, `leakage-3.6` |
| DR-4 | signoff's leakage figure and ours use different gmin | reports/leakage.md, DR-4: signoff's 18 leakage items with its figure at its configured gmin and at 1e-15 beside the written and fresh values (inv_1 `A`: 2.728 pW written; 5.965 pW at signoff's gmin, 2.728 pW at 1e-15), and runs at gmin 1e-12 that reproduce signoff's configured-gmin figures within 0.03% |
| DR-5 | pin capacitance from y1 misses coupling | not built yet (Release 2, `strand:r2:pincap`) |
| DR-6 | the sense cross-check on paths of both parities | `arcs-4`, `arcs-5` (a sense forced wrong on a2111oi_1's single-parity path stops the run), `arcs-7`, `arcs-8` (mux2i_2's S has both parities and is not cross-checked); mux2i_2 and fa_1 characterise in the cold run of reports/characterisation.md (S and SUM with a positive and a negative group) |
| DR-7 | the rc library's kit median sits at its bar | not built yet (Release 2, `strand:r2:rc_library`) |
| DR-8 | multiport order below the port count | not built yet (Release 2, `strand:r2:prima`) |
| DR-9 | mapping needs an inverter | inv_1 and nand2_1 are in the library; the `mapping` bench maps a 4-bit adder, a 4-to-1 multiplexer and a 4-bit comparator with `abc -liberty` to the library alone and proves each equal to its RTL (`mapping.test`; a library without an inverter fails) |
| DR-10 | cache keys miss the included files | `runner-key-1` (one value of the inlined netlist changes the key), `runner-key-2` (a copy of the project gives the same key; the keyed deck names no project path) |
| DR-11 | a sense fault planted before the cross-check stops the build | `tests/cases/faults/sense_invert.patch` in the Liberty writer; `[[fault]]` entries `sense_invert_liberty` (fails `liberty`) and `sense_invert_shipped` (fails `spec:arcs_shipped`), whose build reruns only the writer from the records (`bin/strand-scout liberty`); signoff's `faults` check in `make check` |
| DR-12 | plain characterisation took four times its budget | refinement once per related pin, output and sense on the slowest state, sharing its index (`timing::run`); `alter` only; decks of at most 300 weighted jobs, at least one a worker. Run: the cold seven-cell run in reports/characterisation.md (623 s, 4,084 core-seconds, 14,278 jobs of two transients): it still misses the 8-minute budget, and the report says why |
| DR-13 | CI on two cores would take hours | CI rebuilds only the plain tt_025C_1v80 library; `make check` stamps each target and `.ci/run` prints its stage times. Run: reports/characterisation.md, "CI's stage times" (1,075 s on 8 cores); not run on a 2-core machine |
| DR-14 | CharLib as a peer exhausts time and memory | not built yet (`strand:r1:charlib`) |
| DR-15 | fault copies cannot rebuild | not built yet (the faults); the path-free cache key it needs: `runner-key-2` |
| DR-16 | ngspice keeps every transient's vectors | `runner-memory-1` (300 transients with `save` and `destroy all` under a 300 MB address-space limit) |
| DR-17 | the second edge of a two-edge transient does not start from a settled state | found by the paths bench while it was built: a2111oi_1's PMOS stack nodes settle only by leakage, and an A1-fall Y-rise after a 0.34 ns hold took 0.1494 ns against 0.1725 ns from the DC operating point (13%). Fix: each edge in its own transient from the DC operating point (`timing::arc_job`, `maxcap_job`, `pincap_decks`); covered by the `unseen` and `paths` benches and by signoff's `arcs` check, which measure each edge from a settled state |
| DR-18 | a window fixed by a guessed drive extended every round | the first cold run re-ran a quarter of its jobs with doubled windows in every round (a2111oi_1's unloaded output reached only 97% of VDD in 330 ps). Fix: each output's drive from its own `max_capacitance`, and a settle floor (`timing::edge_times`); the cold run in reports/characterisation.md counts no extension |
| DR-19 | abc's mapper crashes on a library without a buffer | found by the mapping bench while it was built: on the six cells (inv_1, nand2_1 and the four of the brief) `abc -liberty` ended on signal 11 in its `&nf` mapper for every design, as it did with the shipped tables of the same cells; with a buffer added it mapped and proved all three. Fix: `sky130_fd_sc_hd__buf_1` is a third support cell, through the same flow and checks (`strand::flow::cells`, `signoff/hd_plain.toml`); the `mapping` bench on the library covers it |
| DR-20 | ebufn_4's enable tables on the data arcs' index | found by a signoff trial of the three-state stage: TE_B -> Z when A, rise transition, 7.1% off between grid points (1.288 ns, 0.97 fF), where the enable edge bends and the data arc A -> Z is flat. Open: the three-state groups stay out of the written library (`strand:r1:ebufn_4/three_state_arcs`) until they are refined on their own index (section 3 refines per related pin, output and sense) |
| DR-21 | the current-stop check of a disable delay leaves out Z's own capacitance | found by `tristate-6.3`: the current stops 12 to 32 ps before the output has moved 10% under the 10 kOhm pull, 6 to 8 times the bound, because the held output has no capacitance to discharge. Open: a listed miss (`tests/misses`) and the disable groups out of the library, until a second measurement that includes Z's capacitance agrees |
| RP-1 | no sign-off check reads the tt_100C_1v80 libraries | fixed for the plain library: `signoff/hd_plain.toml` includes the locked `signoff/corners/hd_plain_tt_100C_1v80.toml`, so signoff runs every check and bench at both corners on the committed libraries and keeps the worst; the rc one: the locked hd_rc limits name only tt_025C_1v80 and no locked corner file exists for it (`strand:r2:rc_corner_tt_100C_1v80`) |
| RP-2 | the cache returns old results after the device models change | fixed: each deck's key lines carry a SHA-256 over the model file and every file it includes, and over the workers' `.spiceinit` (`runner::keyed`); `runner-key-3` changes an included model file in place and the key changes |
