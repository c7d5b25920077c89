# The cell record and the stage interfaces

Each stage of `tcl/strand/` adds keys to one Tcl dict per cell and corner, the cell record,
kept in `build/cells/<corner>/<netlist>/<cell>.dict` (architecture, section 2). Units inside the
record are SI-free engineering units of the Liberty header: ns, pF, V, nW, and um for geometry.

## corner (`corner.tcl`)
`strand::corner::load NAME` returns the corner dict, read from the header of the shipped
`sky130_fd_sc_hd__NAME.lib`; an unknown corner or kit (for example `nokit`) is an error.

| key | meaning |
|---|---|
| `name` | `tt_025C_1v80` |
| `section` | model section of `libs.tech/combined/sky130.lib.spice`, from the file name (`tt`) |
| `models` | absolute path of `sky130.lib.spice` |
| `vdd`, `temp` | from `operating_conditions` |
| `shipped` | path of the shipped Liberty of the corner |
| `kit` | the standard-cell library of the kit, `sky130_fd_sc_hd` (`load NAME ?KIT?`); the Liberty writer finds the LEF by it and names the library `strand_hd__<name>` |
| `header` | dict of the header's simple attributes, by their Liberty names (`time_unit`, `default_max_transition`, `input_threshold_pct_rise`, ... `slew_derate_from_library`, `nom_voltage`, ...) with values as written |
| `capacitive_load_unit` | `{1 pf}` |
| `operating_conditions` | dict: `name voltage process temperature tree_type` |
| `voltage_map` | dict: `VPWR 1.8 VGND 0 ...` |

## netlist (`netlist.tcl`)
`strand::netlist::read CELL FILE` returns the record's first keys:

| key | meaning |
|---|---|
| `cell` | full name, `sky130_fd_sc_hd__a2111oi_1` |
| `ports` | ports in subckt order |
| `pg` | dict port -> `voltage_map` name, for the supply and bias ports |
| `signals` | the other ports, in subckt order |
| `devices` | list of dicts `name model type(n/p) d g s b w l` (w, l in um); a device line's other parameters, when it has any, as a dict `params` (name -> value as written) |
| `text` | the `.subckt` ... `.ends` text as it stands in the file |

## ccc, logic, arcs
| key | meaning |
|---|---|
| `inputs`, `outputs` | signal pins, in subckt order |
| `cccs` | list of dicts `nodes devices gates drives` |
| `order` | stage order: CCC indices (into `cccs`), each after every CCC that drives one of its gates |
| `vectors` | list of input vectors; vector i gives input k the bit (i >> (n-1-k)) & 1, the first input being the most significant |
| `levels` | list over vectors of dicts node -> `0 1 Z` at the level nodes only (the CCCs' `drives`: gates and output pins; DR-1) |
| `truth` | dict output -> list over vectors of `0 1 Z X` |
| `function`, `three_state` | dict output -> Liberty expression (`three_state` empty where the output never floats) |
| `arcs` | list of dicts `related pin sense type state when sdf_cond`: `sense` is `positive_unate` or `negative_unate`, `type` is `combinational`, `state` a dict of the side inputs' values (port order), `sdf_cond` as the kit's Liberty files write it (`A2==1'b1 & B1==1'b0`) |
| `three_state_arcs` | the same dicts for the enable input of a three-state output, `type` `three_state_enable` (Z to driven; sense positive when the input rises to enable) or `three_state_disable` (driven to Z; positive when it rises to disable), one of each per side state where the output is Z for one value of the input and driven for the other |

## leakage
`leakage` (list of dicts `when value`, value in nW) and `cell_leakage_power` (nW, the mean).

## timing
| key | meaning |
|---|---|
| `pincap` | dict input -> dict `rise fall capacitance` (pF) |
| `max_capacitance` | dict output -> pF |
| `groups` | list of dicts `related pin sense index_1 index_2 refine` (one per related pin, output and sense) |
| `tables` | list of dicts `related pin sense when sdf_cond index_1 index_2 cell_rise cell_fall rise_transition fall_transition`: index_1 the input transition (ns), index_2 the load (pF), each table a list of rows over index_1, each row a list over index_2, in ns. A table whose `when` is empty is the group without `when`, holding entry by entry the largest over the states of that sense |
| `probes` | the (slew, load) points used by refinement, per group, never reused as unseen points |
| `left_out` | arcs left out of the library, with the reason and the measured error |

## tristate (`tristate.tcl`)
`strand::tristate::run RECS CORNER` adds these keys to each record with `three_state_arcs` (the
others pass unchanged). It reads the timing stage's `groups` where they are there.

| key | meaning |
|---|---|
| `tristate_index` | dict output -> dict `index_1 index_2 from`: the index of the output's three-state tables; `from` is `timing` (the index of the record's timing group for that output with the most points: the data arcs' refined index) or `own` (7 x 7, geometric from 10 ps to `default_max_transition` and from 0.5 fF to the output's `max_capacitance`, where the record has no group for it) |
| `tristate_tables` | list of dicts `related pin type sense when sdf_cond index_1 index_2` and tables: `type` `three_state_enable` or `three_state_disable`, `sense` that of the arcs; one per arc of `three_state_arcs` (its `when`, `sdf_cond`) holding the kinds of the level its state drives, and one per related pin, output, type and sense without `when` holding, kind by kind, the largest over the states that have it. Enable: Z to 1 is `cell_rise` and `rise_transition`, Z to 0 `cell_fall` and `fall_transition`, tables over index_1 x index_2 (ns), measured with the output held at the other rail until the input's ramp starts. Disable: 0 to Z is `cell_rise`, 1 to Z `cell_fall`, tables (ns) from the input's threshold to the output's having moved 10% of VDD from its driven level (its DC level under the pull) with the load and a 10 kOhm pull to the other rail; `rise_transition` / `fall_transition` are scalars of 0 (`strand::tristate::disable_transition` says why) |
| `zcap` | dict output -> dict `rise fall capacitance` (pF): with the output's driver off, the charge a source on the output pin delivers over a full swing / VDD, rise and fall apart, the largest over the input vectors where the output is Z; `capacitance` their mean. The Liberty writer writes it as the output's `capacitance` |
