# commands in ns and pF
set_cmd_units -time ns -capacitance pF
if {![info exists edges]} { set edges {rise fall} }

read_liberty $lib
read_verilog $verilog
link_design $top

# Leave the wire load model unset, so each net carries its pins' capacitance alone.
# OpenSTA 3.1 ignores a library's default_wire_load until set_wire_load_model names it.
set in_port [get_ports $in]
set out_port [get_ports $out]
if {[llength $in_port] != 1 || [llength $out_port] != 1} {
    error "paths: ports $in and $out of $top not found"
}

# OpenSTA 3.1 takes each delay from the group whose `when` holds under the chain's constants,
# and disables the arcs of the other sense on a pin not unate, such as fa_1's A to SUM. The slew
# it hands the next stage is still the largest over every arc into the pin, disabled ones
# included. A chain that stays not unate has more than one path from an input edge and fails.
set i 0
foreach slew $slews {
    set j 0
    foreach load $loads {
        set_input_transition $slew $in_port
        set_load $load $out_port
        foreach edge $edges {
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
            # data_arrival_time is in seconds, the input arriving at 0
            set d [expr {[$pe data_arrival_time] * 1e9}]
            puts [format "PATH %d %d %.9g %.9g %s %s %.9f" $i $j $slew $load $edge $oedge $d]
        }
        incr j
    }
    incr i
}
puts "PATHS DONE"
