# Hand-made flip-flop records for the writer's tests, in the form that the sequential round,
# the timing stage and the constraint searches leave. The numbers are made up and differ from
# corner to corner, so that a table written in the wrong place shows.

proc flop_table {base rows cols} {
    set out {}
    for {set i 0} {$i < $rows} {incr i} {
        set row {}
        for {set j 0} {$j < $cols} {incr j} { lappend row [format %.6g [expr {$base + 0.01 * $i + 0.001 * $j}]] }
        lappend out $row
    }
    return $out
}

proc flop_record {{scan 0}} {
    set i1 {0.01 0.1 1.5}
    set i2 {0.0005 0.01 0.15}
    set ci {0.01 0.2 1.5}
    set clockq [dict create related CLK pin Q sense non_unate type rising_edge when "" sdf_cond "" \
        index_1 $i1 index_2 $i2 cell_rise [flop_table 0.2 3 3] cell_fall [flop_table 0.18 3 3] \
        rise_transition [flop_table 0.03 3 3] fall_transition [flop_table 0.02 3 3]]
    set data [expr {$scan ? {D SCD SCE} : {D}}]
    set constraints {}
    set k 0
    foreach pin $data {
        lappend constraints [dict create type setup_rising pin $pin related CLK index_1 $ci index_2 $ci \
            rise_constraint [flop_table [expr {0.05 + 0.1 * $k}] 3 3] fall_constraint [flop_table [expr {0.07 + 0.1 * $k}] 3 3]]
        lappend constraints [dict create type hold_rising pin $pin related CLK index_1 $ci index_2 $ci \
            rise_constraint [flop_table [expr {-0.02 - 0.1 * $k}] 3 3] fall_constraint [flop_table [expr {-0.04 - 0.1 * $k}] 3 3]]
        incr k
    }
    lappend constraints [dict create type min_pulse_width pin CLK related CLK index_1 $ci index_2 {} \
        rise_constraint {{0.09} {0.15} {0.21}} fall_constraint {{0.12} {0.25} {0.65}}]
    set inputs [concat CLK $data]
    set pincap [dict create]
    foreach p $inputs { dict set pincap $p [dict create rise 0.0013 fall 0.0012 capacitance 0.00125] }
    set leakage {}
    foreach v [strand::logic::vectors [concat $inputs Q]] {
        lappend leakage [dict create when [strand::arcs::when $v] value [format %.4g [expr {0.01 + 0.0001 * [llength $leakage]}]]]
    }
    set rec [dict create cell [expr {$scan ? "sky130_fd_sc_hd__sdfxtp_1" : "sky130_fd_sc_hd__dfxtp_1"}] \
        pg {VGND VGND VNB VNB VPB VPB VPWR VPWR} inputs $inputs outputs Q sequential 1 \
        clock CLK edge rising clocked_on CLK next_state_function [expr {$scan ? "(D&!SCE) | (SCD&SCE)" : "D"}] \
        function {Q IQ} three_state {Q {}} pincap $pincap max_capacitance {Q 0.15} tables [list $clockq] \
        constraint_tables $constraints constraint_left_out {} leakage $leakage cell_leakage_power 0.0105 left_out {}]
    if {$scan} { dict set rec scan {enable SCE in SCD data D} }
    return $rec
}
