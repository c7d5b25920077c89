# The cell record and the stage interfaces

The characteriser's stages, its job runner and its flow are in `tcl/strand/`, one file a stage.
Each stage adds keys to one Tcl dict per cell and corner, the cell record, which the flow keeps
in `build/cells/<corner>/<netlist>/<cell>.dict` so that a stage can be rerun from it. The
benches that signoff runs and their OpenSTA and Yosys glue are in `tcl/bench/` (`bench.tcl`,
`leakbench.tcl`, `paths.tcl`, `proof.tcl`, `arcdiff.tcl`, `mapping.tcl` and `sta.tcl`).

Values inside the record are in the engineering units of the Liberty header rather than SI
units: ns, pF, V and nW, and um for geometry.

## Corner (`corner.tcl`)

`strand::corner::load NAME ?KIT?` returns the corner dict, read from the header of the shipped
`sky130_fd_sc_hd__NAME.lib`. An unknown corner or kit (for example `nokit`) is an error.

| key | meaning |
|---|---|
| `name` | the corner's name, such as `tt_025C_1v80` |
| `section` | the model section of `libs.tech/combined/sky130.lib.spice`, taken from the file name (`tt`) |
| `models` | the absolute path of `sky130.lib.spice` |
| `vdd`, `temp` | from `operating_conditions` |
| `shipped` | the path of the corner's shipped Liberty |
| `kit` | the kit's standard-cell library, `sky130_fd_sc_hd` by default. The Liberty writer finds the LEF by it and names the library `strand_hd__<name>`. |
| `header` | a dict of the header's simple attributes by their Liberty names (`time_unit`, `default_max_transition`, `input_threshold_pct_rise`, ... `slew_derate_from_library`, `nom_voltage`, ...), with their values as written |
| `capacitive_load_unit` | `{1 pf}` |
| `operating_conditions` | a dict of `name voltage process temperature tree_type` |
| `voltage_map` | a dict such as `VPWR 1.8 VGND 0 ...` |

## Netlist (`netlist.tcl`)

`strand::netlist::read CELL FILE` returns the record's first keys.

| key | meaning |
|---|---|
| `cell` | the full name, such as `sky130_fd_sc_hd__a2111oi_1` |
| `ports` | the ports in subckt order |
| `pg` | a dict from each supply and bias port to its `voltage_map` name |
| `signals` | the other ports, in subckt order |
| `devices` | a list of dicts `name model type d g s b w l`, with `type` `n` or `p` and `w`, `l` in um. A device line's other parameters, where it has any, are a dict `params` from name to value as written. |
| `text` | the `.subckt` ... `.ends` text as it stands in the file |

An extraction (`build/rc/<cell>.spice`) also holds R and C lines and names each node after its
net before the first dot, as `Y.t1`. Its devices name the nets, and the record gains three keys.

| key | meaning |
|---|---|
| `parasitics` | a dict `R C`, the counts of resistors and capacitors |
| `probe` | a dict from each internal net to one of its nodes, at which the logic stage reads the net's level |
| `dc_text` | the subckt with the devices alone on their nets and the extraction's junction geometry, which the leakage stage simulates |

## Extraction (`extract.tcl`) and nets (`rc.tcl`)

`strand::extract::run CELLS ?-mode rc|c?` runs Magic on each cell's layout in its own run folder
(`build/rc/run/<cell>/`) and writes `build/rc/<cell>.spice`, or `build/rc_c/<cell>.spice` for the
C-only recipe. An RC run writes Magic's C-only netlist too (`<cell>.c.spice` in the run
folder), and `strand::extract::place` keeps the devices and resistors of Magic's RC netlist with
the C-only capacitors put on its nodes, so that each coupling capacitor is counted once. The port
order and the devices, their resistor networks collapsed, must equal the kit netlist's, and
`strand::extract::capacitance CELL RCFILE CFILE` must find each signal net's capacitance and each
coupling between two signal nets within 1% or 0.01 fF of the C-only netlist. It returns per cell
the file and the counts of devices, resistors and capacitors by class.

`strand::rc::read FILE` parses an extraction. `strand::rc::nets PARSED ?RAILS?` groups it into
nets and returns a dict with four keys.

| key | meaning |
|---|---|
| `nets` | a dict from net to its record: `rail`, `pin` (the port's name or empty), `nodes`, `ports` (the pin first, then every device terminal), `internal`, `resistors` (`{n1 n2 ohms}`), `kind` (`tree` or `mesh`, of the resistor graph alone), `grounded` (node to farads) and `coupling` (`{port port farads}`, this net's port first) |
| `grounded` | `{name node rail farads}` for each capacitor from a signal node to a rail |
| `coupling` | `{name port port farads}` for each capacitor between two signal nets, each end on an internal node moved to its net's port of least resistance |
| `between_rails` | `{name node node farads}` for each capacitor between two rails |

## Driving-point views (`view.tcl`) and the reduction bench (`tcl/bench/reduction.tcl`)

`strand::view::driving CELL PIN STATE ?-netlist FILE? ?-corner NAME?` assembles the view of a
pin at a DC state, given as a dict from pin to 0 or 1. One ngspice `.op` of the full extraction
(`decks/view_op.sp`) prints each device's BSIM4 values, and the view takes the pin's wires, its
grounded capacitors, its coupling capacitors grounded at their own nodes and the device
terminals' capacitances. A gate takes `cgg + cgdo + cgso + cgbo`, a drain `cdd + cgdo + capbd`
and a source `css + cgso + capbs`. A channel conducts when its `gds` is at least 1 µS, and then
joins the terminal to a lumped node holding the net beyond it, or to ground as a shunt where that
net is a rail or a held pin. Every pin that reaches only gates must be in the state. A
three-state output with its driver off must be given a level too.

| key | meaning |
|---|---|
| `name`, `nodes`, `resistors`, `shunts`, `caps`, `ports` | the network as `strandnum` takes it, in kOhm, mS and fF, the pin as node 0 and its only port |
| `named` | node index to extracted node, or to the net of a lumped node |
| `kind` | `tree` or `mesh`, of the assembled view with ground as one more node |
| `rail` | 1 when a channel reaches a rail or a held pin, so that `y0` is not zero |
| `channels`, `lumped`, `dropped` | the conducting channels, the lumped nets, and the coupling capacitors with both ends in the view, which are left out |

`strand::view::admittance` gives the same pin's capacitance and conductance from an AC run of
the full extraction at 1 MHz (`decks/view_ac.sp`).

The `reduction` bench views every pin of each cell of the library with all inputs low, and a
three-state output also in each state that disables it, held low. A tree that reaches no rail
takes its moments `y0` to `y3` from `strandnum::tree_moments` and any other view from
`strandnum::mna_moments`. PRIMA with four columns must match them within 1e-6, and its model
must be passive. The bench prints one line a view and the figures `views`,
`moment_worst_share` and `nonpassive_nets`.

## Reduction (`reduce.tcl`, `realise.tcl`) and playback (`playback.tcl`)

`strand::reduce::multiport LOADED NET` gives a net as a `strandnum` network: its extracted
nodes, its resistors, its capacitance to the rails at its nodes, and its ports, the pin and then
every device terminal. `strand::reduce::model NETWORK K` runs `prima` with `q = K·p` columns, cut
at `nodes + ports`, where the model is exact. `strand::realise::subckt MODEL NAME` writes the
model as a SPICE subckt after a congruence that makes `C~` diagonal, with one state node per
column, and `strand::realise::check` holds an ngspice AC run of it to `admittance` within 1e-6
at three frequencies around its slowest pole. `strand::reduce::build CELL ORDERS` writes a cell
with the nets of ORDERS (net to `K`) realised and every other net as extracted.

`strand::playback::orders` chooses each net's `K`. Every round plays back each undecided net's
candidate, that net alone reduced, on every arc whose path crosses the net, three-state arcs
included, at the four corners of its grid, and a net takes the first `K` within half of
max(5%, 2 ps) on every delay, or its full size. A playback job prints `R JOB notrigger = NAME`
with ngspice's reason where a measurement does not trigger, and the runner accepts that line in
decks marked `tagged` only. `strand::playback::reduce` writes, for each cell,

| file | content |
|---|---|
| `build/reduced/<cell>.chosen.spice` | every net at its chosen order, which the `playback` bench judges and `-netlist chosen` characterises |
| `build/reduced/<cell>.spice` | the netlist characterised with `-netlist reduced`, each net reduced only where its realisation has fewer elements than the net as extracted |
| `build/reduced/<cell>.orders` | per net its `k`, `p`, `q`, training worst, orders tried, AC check, element counts and how it is characterised, and the nets kept with the reason |

## CCCs, logic, function and arcs (`ccc.tcl`, `logic.tcl`, `function.tcl`, `arcs.tcl`)

| key | meaning |
|---|---|
| `inputs`, `outputs` | the signal pins, in subckt order |
| `cccs` | a list of dicts `nodes devices gates drives` |
| `order` | the stage order: CCC indices into `cccs`, each after every CCC that drives one of its gates |
| `vectors` | the list of input vectors. Vector i gives input k the bit (i >> (n-1-k)) & 1, so the first input is the most significant. |
| `levels` | a list over vectors of dicts from node to `0`, `1` or `Z`, for the level nodes only: the CCCs' `drives`, which are gates and output pins |
| `truth` | a dict from output to a list over vectors of `0`, `1`, `Z` or `X` |
| `function`, `three_state` | dicts from output to a Liberty expression. `three_state` is empty where the output never floats. |
| `arcs` | a list of dicts `related pin sense type state when sdf_cond`. `sense` is `positive_unate` or `negative_unate`, `type` is `combinational`, `state` is a dict of the side inputs' values in port order, and `sdf_cond` is written as the kit's Liberty files write it (`A2==1'b1 & B1==1'b0`). |
| `three_state_arcs` | the same dicts for the enable input of a three-state output, one of each type per side state where the output is Z for one value of the input and driven for the other. `type` is `three_state_enable` (Z to driven, sense positive when the input rises to enable) or `three_state_disable` (driven to Z, positive when the input rises to disable). |

## Flip-flops (`ccc.tcl`, `logic.tcl`, `arcs.tcl`)

`ccc::build` adds `sequential` and `loop` only to a cell whose components form a loop, so a
combinational cell's record is as before. The logic stage then runs the sequences of
`decks/seq_tran.sp` in place of the states deck: for each input as the candidate clock and each
ordered pair of vectors `a`, `b` of the other inputs, seven phases, with every driven node read
at the end of each.

| phase | candidate clock | other inputs |
|---|---|---|
| 0 | 0 | `a` (the DC operating point) |
| 1 | 1 | `a` |
| 2 | 0 | `a` |
| 3 | 0 | `b` |
| 4 | 1 | `b` |
| 5 | 1 | `b` inverted |
| 6 | 0 | `b` inverted |

The clock is the one input for which every move of the outputs falls at one kind of its edges.

| key | meaning |
|---|---|
| `sequential`, `loop` | 1, and the indices into `cccs` of the components on a loop |
| `clock`, `edge`, `clocked_on` | the clock pin, `rising` or `falling`, and the Liberty expression (`CLK` or `!CLK`) |
| `data` | the other inputs, in subckt order |
| `next_state` | the value captured at the edge, a list over the vectors of `data` followed by `IQ`, the stored value before the edge, numbered as `vectors` are. `IQ` is the level of the first output whose name does not end in `_N`. |
| `next_state_function` | `next_state` minimised as a Liberty expression over `data` and `IQ` |
| `function` | a dict from output to `IQ` or `IQ_N`; `three_state` is empty for each |
| `storage` | clock level, then stored value, then a dict from node to level: the internal driven nodes whose level at that clock level is set by the stored value alone |
| `seq_arcs` | a list of dicts `type related pin sense states`. `type` is `rising_edge` (or `falling_edge`) from the clock to each output, `non_unate`, whose `states` are dicts `data stored` for each vector that moves the stored value (`rise_states` and `fall_states` split them by the output's edge); `setup_rising` and `hold_rising` on each data input, sense `-`, whose `states` are the vectors of the other data inputs under which `next_state` depends on it; and `min_pulse_width` on the clock, with the states of the clock edge. `arcs` and `three_state_arcs` are empty. |

## Clock arcs and constraints of a flip-flop (`clock.tcl`, `constraint.tcl`)

The timing stage gives a flip-flop the keys of a combinational cell (`max_capacitance`, `drive`,
`groups`, `tables`, `probes`, `left_out`). Its one table a group has `type` `rising_edge` and no
`when`, each entry the largest over the data vectors that give that output edge, each measured
by one transient from the operating point with the stored value held by `.nodeset`.

The constraint stage adds these keys.

| key | meaning |
|---|---|
| `constraint_tables` | a list of dicts `type pin related index_1 index_2 rise_constraint fall_constraint`, one per data input and `setup_rising` or `hold_rising`, and one `min_pulse_width` on the clock. `index_1` is the clock's transition and `index_2` the data input's (ns), empty for the pulse width, whose tables are columns of one value a row. Each entry is the largest over the side states of the arc, in ns. `rise_constraint` is the data input rising, or the high pulse; `fall_constraint` the data input falling, or the low pulse. |
| `constraint_groups` | per table: the final indices, `refine_worst_share` and `worst_at` of the last probes, `full`, the slowest side state per kind and the probe points |
| `constraint_left_out` | dicts `what reason` for each table whose axes reached 8 points while a probe still missed by more than the bound; the writer leaves that group out |

A search is one job of `decks/constraint_tran.sp`. Its step lines are `P JOB STEP = OFFSET DELAY`
where the flip-flop captured within the pushout and `F JOB STEP = OFFSET ?DELAY?` where it did
not, and its results `ref` (the delay with the data settled), `bracket` (1 where the ends passed
and failed), `value` (the least passing offset) and `lo` (the greatest failing one below it).

## Leakage (`leakage.tcl`)

| key | meaning |
|---|---|
| `leakage` | a list of dicts `when value`, with the value in nW |
| `cell_leakage_power` | the mean over the states, in nW |

## Timing (`timing.tcl`, `pincap.tcl`, `clock.tcl`)

`strand::timing::run RECS CORNER` adds the keys below to each record. The stage's procedures are
all in the namespace `strand::timing`, in three files.

| file | content |
|---|---|
| `timing.tcl` | the stage's run, the delay arcs of combinational cells and their `max_capacitance`, index refinement and the tables, and the deck and job helpers, the job runner and the `max_capacitance` bisection that the other two files also call |
| `pincap.tcl` | pin capacitance, as the charge over a full swing of each input of a combinational cell or a flip-flop, or on an extraction from the first admittance moment `y1` of each input, and of each three-state output with its driver off |
| `clock.tcl` | the clock-to-output arcs of a flip-flop, with the `max_capacitance` of its outputs after the clock edge, its groups, the clock-edge transients and the one table a group |

| key | meaning |
|---|---|
| `pincap` | a dict from input to a dict `rise fall capacitance` (pF) |
| `max_capacitance` | a dict from output to pF |
| `drive` | a dict from output to its drive in ohm: the time constant per load at `max_capacitance`, where the transition between the slew thresholds equals `default_max_transition`. It sets the window of each job. |
| `groups` | a list of dicts `related pin sense index_1 index_2 slowest refine_worst_share full`, one per related pin, output and sense: the final indices, the `when` of the slowest state (a flip-flop's group names its slowest rise and fall states and adds `type`), the worst probe of the last round as a share of the bound, and whether an axis reached its 13 points |
| `tables` | a list of dicts `related pin sense when sdf_cond index_1 index_2 cell_rise cell_fall rise_transition fall_transition`. `index_1` is the input transition (ns) and `index_2` the load (pF). Each table is a list of rows over `index_1`, each row a list over `index_2`, in ns. A table whose `when` is empty is the group without `when`, holding entry by entry the largest over the states of that sense. |
| `probes` | the (slew, load) points that refinement used, per group. They are never reused as unseen points. |
| `left_out` | what is left out of the library: a list of dicts `what reason`, whose reason gives the measured error where there is one. `what` is `cell`, `arc R->P SENSE` (every table of that related pin, pin and sense, the group without `when` included), `arc R->P SENSE when W` (the table of that state) or `arc R->P TYPE SENSE` (a three-state group). |

## Three-state outputs (`tristate.tcl`)

`strand::tristate::run RECS CORNER` adds these keys to each record that has `three_state_arcs`
and passes the others unchanged. It needs the timing stage's `max_capacitance` and `drive`.

| key | meaning |
|---|---|
| `tristate_groups` | a list of dicts `related pin type sense index_1 index_2 refine_worst_share full probes`, one per related pin, output, type and sense. Each group's index starts at 7 x 7, geometric from 10 ps to `default_max_transition` and from 0.5 fF to the output's `max_capacitance`, and is refined like the data arcs', with every state of the group probed. |
| `tristate_tables` | a list of dicts `related pin type sense when sdf_cond index_1 index_2` with their tables, laid out below |
| `tristate_pull` | a dict from output to its disable pull in ohm, 20 times its `drive` |
| `zcap` | a dict from output to a dict `rise fall capacitance` (pF). With the output's driver off, `rise` and `fall` are each the charge that a source on the output pin delivers over a full swing, divided by VDD, the largest over the input vectors where the output is Z. `capacitance` is their mean, and the Liberty writer writes it as the output's `capacitance`. |
| `zcap_states` | the same figures per input vector, a list of dicts `pin vector rise fall` |

On an extraction with R (`rc`, `reduced` and `chosen` netlists) `zcap` comes from `y1` instead, as
the inputs' capacitance does: in each input vector where the output is Z, the mean of `y1` with
the output held at 0 and at 1. Each row of `zcap_states` then also carries those two values as
`y1_low` and `y1_high` (pF).

`tristate_tables` holds one dict per arc of `three_state_arcs`, with its `when` and `sdf_cond`
and the kinds of the level its state drives. It also holds one dict per related pin, output,
type and sense without `when`, holding kind by kind the largest over the states that have it.
`type` is `three_state_enable` or `three_state_disable`, and `sense` is that of the arcs.

| type | transition | tables |
|---|---|---|
| `three_state_enable` | Z to 1 | `cell_rise` and `rise_transition` |
| `three_state_enable` | Z to 0 | `cell_fall` and `fall_transition` |
| `three_state_disable` | 0 to Z | `cell_rise`, with `rise_transition` a scalar of 0 |
| `three_state_disable` | 1 to Z | `cell_fall`, with `fall_transition` a scalar of 0 |

Enable tables span `index_1` x `index_2` in ns and are measured with the output held at the
other rail until the input's ramp starts. Disable delays span their own index in ns, from the
input's threshold until the output has moved 10% of VDD from its driven level (its DC level
under the pull), with the load and the pull to the other rail. Their transitions are 0, and
`strand::tristate::disable_transition` gives the reason.

The record's loads are the capacitance outside the cell. The Liberty writer writes a three-state
output's tables and `max_capacitance` over the net's total, adding the output's `capacitance`,
since OpenSTA counts that capacitance into the net the output drives.

A group whose refinement ends with full axes and a probe past the bound is left out by a
`left_out` entry `arc R->P TYPE SENSE`, and the cell is written without it.

## Flow (`flow.tcl`)

`strand::flow::lib CELLS CORNER FILE` runs the stages on CELLS and writes their library. It first
reads each cell's netlist and builds its channel-connected components. A cell with a storage loop
among them (`sequential`) takes the sequential round of behaviour, leakage and pin capacitance by
stored value, and any other cell the combinational round of logic, leakage and pin capacitance.
No list of cell names decides a cell's kind. The lists in the namespace `strand::flow` say only
what the libraries hold by default (`cells`, with `plain_extra` in the plain libraries), which
cells CI rebuilds (`sample`) and the cells of the brief (`brief`). `left_out` names, by netlist
kind and corner, the cells that a default library leaves out, each with its measured error.
`library_cells KIND CORNER` gives the default cells less those, and `left_out_at KIND CORNER`
the cells left out with their reasons, which the Liberty header lists. A cell left out of a
library that does not hold it, or with no reason, is an error. `bin/strand-scout lib` and
`liberty` leave those cells out only when no `-cells` is given. The timing, three-state and
constraint stages follow, each on the records of both kinds.

A cell is left out of the run with its message, and the others go on, for any error raised while
a stage works on that cell.

| where the error is raised | what the flow does |
|---|---|
| in the loop over one cell's deck building or collection | leaves that cell out (`strand::flow::guard`) |
| in a failed deck that names its cell, or with the error code `STRAND CELLS` | leaves the named cells out and runs the stage again on the others |
| in a deck builder or stage on many cells, naming none | tries each cell alone, leaves out those that fail, and keeps the others' results (`sift`, `isolated`) |
| with the error code `STRAND SETUP` (no ngspice, a model file or deck template that cannot be read, a garbled `STRAND_JOBS`) | stops the run, since the error belongs to no cell |

`lib` returns `failed`, a dict from each cell left out to its message. `bin/strand-scout lib`
writes the others, prints each cell left out with its message and exits non-zero naming them.
