# OpenSTA script of the `paths` bench (architecture, section 6): times the chain of
# sta/chain.v on one Liberty, with no wires, at each input slew and output load, from the rise
# and from the fall of the chain input to the chain output.
#
# strand::paths writes a short script that sets these variables and sources this file:
#   lib      the Liberty file          verilog  the chain's structural Verilog
#   top      its module                in, out  the chain's input and output ports
#   slews    input slews (ns, the library's slew thresholds)
#   loads    loads on the output port (pF)
# and runs it as `sta -no_init -no_splash -exit`. It prints one line a path,
#   PATH <slew index> <load index> <slew> <load> <input edge rise|fall> <output edge rise|fall> <delay ns>
# then `PATHS DONE`. Anything wrong stops the script with an error (sta exits 1).
#
# Which timing group: our libraries write, for a2111oi_1's A1 -> Y, one group per sensitising
# state with `when` (A2&!B1&!C1&!D1) and one group without `when` holding the worst entries.
# With the side inputs tied to constants in the Verilog, OpenSTA 3.1 takes the delay from the
# group whose `when` holds under the constants and marks the group without `when`
# "Disabled by constant"; but the slew it hands to the next stage is the largest over all arcs
# into Y, the disabled group included (seen on scratch libraries whose two groups differ by a
# factor of 2 either way, and pinned by tests/paths.test). For A1 the sensitising state is
# unique, so the two groups hold the same tables.
#
# A pin not unate (fa_1's A -> SUM, with positive and negative groups): OpenSTA evaluates the
# cell's function under the constants and disables the arcs of the other sense, and as above
# the groups whose `when` is false and the group without `when`: with B = CIN = 0
# `report_edges -from u6/A -to u6/SUM` shows the positive group `when` !B&!CIN enabled and
# every other A -> SUM group "Disabled by constant" (on a library whose groups carry no `when`
# the sense alone picks the group, tests/paths.test). The slew into SUM
# is again the largest over every arc from A, the disabled ones of the other sense included
# (seen on a seven-cell plain library of this project at 0.6 ns and 0.02 pF: SUM rises with a
# slew of 34.0 ps from the negative groups' A fall -> SUM rise against 29.6 ps from the !B&!CIN
# group whose delay is used). A chain that stays not unate has more than one path from an
# input edge, and this script fails.

# Command units fixed, whatever the library's units: ns and pF.
set_cmd_units -time ns -capacitance pF

read_liberty $lib
read_verilog $verilog
link_design $top

# "No wires": OpenSTA 3.1 adds wire capacitance only from a wire load model chosen by
# set_wire_load_model, not from a library's default_wire_load (checked with the shipped
# header's "Small": the path delay is unchanged until set_wire_load_model names it, and the
# hand-made library of tests/paths.test carries a default_wire_load); this script sets none, so
# each net carries its pins' capacitance alone.
set in_port [get_ports $in]
set out_port [get_ports $out]
if {[llength $in_port] != 1 || [llength $out_port] != 1} {
    error "paths: ports $in and $out of $top not found"
}

set i 0
foreach slew $slews {
    set j 0
    foreach load $loads {
        set_input_transition $slew $in_port
        set_load $load $out_port
        foreach edge {rise fall} {
            set ends [find_timing_paths -unconstrained -${edge}_from $in_port -to $out_port \
                          -group_path_count 4 -endpoint_path_count 4]
            if {[llength $ends] != 1} {
                error "paths: [llength $ends] paths from the $edge of $in to $out, not one"
            }
            set pe [lindex $ends 0]
            set tr [$pe end_transition]
            switch -- $tr {
                ^ { set oedge rise }
                v { set oedge fall }
                default { error "paths: unknown end transition $tr" }
            }
            if {[get_full_name [get_property $pe startpoint]] ne $in
                || [get_full_name [get_property $pe endpoint]] ne $out} {
                error "paths: the path found does not run from $in to $out"
            }
            # data_arrival_time is in seconds; the input arrives at 0.
            set d [expr {[$pe data_arrival_time] * 1e9}]
            puts [format "PATH %d %d %.9g %.9g %s %s %.9f" $i $j $slew $load $edge $oedge $d]
        }
        incr j
    }
    incr i
}
puts "PATHS DONE"
