# made-up ebufn_4 record
# It needs liberty_case_table, so source liberty_records.tcl first. Each arc and kind has its own
# table base, so a table written under the wrong kind, arc or edge shows.
proc tristate_case_record {} {
    set pg {VGND VGND VNB VNB VPB VPB VPWR VPWR}
    set i1 {0.01 0.1 1.0}
    set i2 {0.0005 0.005 0.02 0.1}
    set s0 {A 0}; set s1 {A 1}
    # Enable drives Z to 0 when !A (cell_fall) and to 1 when A (cell_rise), and the group without
    # when holds both. Disable floats Z from 0 when !A (cell_rise) and from 1 when A (cell_fall),
    # with scalar transitions.
    set en0 [dict create related TE_B pin Z type three_state_enable sense negative_unate when !A sdf_cond "A==1'b0" \
        index_1 $i1 index_2 $i2 cell_fall [liberty_case_table 0.21] fall_transition [liberty_case_table 0.41]]
    set en1 [dict create related TE_B pin Z type three_state_enable sense negative_unate when A sdf_cond "A==1'b1" \
        index_1 $i1 index_2 $i2 cell_rise [liberty_case_table 0.31] rise_transition [liberty_case_table 0.51]]
    set en [dict create related TE_B pin Z type three_state_enable sense negative_unate when "" sdf_cond "" \
        index_1 $i1 index_2 $i2 cell_fall [liberty_case_table 0.21] fall_transition [liberty_case_table 0.41] \
        cell_rise [liberty_case_table 0.31] rise_transition [liberty_case_table 0.51]]
    set dis0 [dict create related TE_B pin Z type three_state_disable sense positive_unate when !A sdf_cond "A==1'b0" \
        index_1 $i1 index_2 $i2 cell_rise [liberty_case_table 0.61] rise_transition 0.0]
    set dis1 [dict create related TE_B pin Z type three_state_disable sense positive_unate when A sdf_cond "A==1'b1" \
        index_1 $i1 index_2 $i2 cell_fall [liberty_case_table 0.71] fall_transition 0.0]
    set dis [dict create related TE_B pin Z type three_state_disable sense positive_unate when "" sdf_cond "" \
        index_1 $i1 index_2 $i2 cell_rise [liberty_case_table 0.61] rise_transition 0.0 \
        cell_fall [liberty_case_table 0.71] fall_transition 0.0]
    set tsarcs {}
    foreach s [list $s0 $s1] w {!A A} c {"A==1'b0" "A==1'b1"} {
        lappend tsarcs [dict create related TE_B pin Z state $s when $w sdf_cond $c type three_state_enable sense negative_unate]
        lappend tsarcs [dict create related TE_B pin Z state $s when $w sdf_cond $c type three_state_disable sense positive_unate]
    }
    return [dict create cell sky130_fd_sc_hd__ebufn_4 \
        ports {A TE_B VGND VNB VPB VPWR Z} pg $pg signals {A TE_B Z} \
        inputs {A TE_B} outputs Z \
        truth {Z {0 Z 1 Z}} \
        function {Z A} three_state {Z TE_B} \
        pincap {A {rise 0.0026 fall 0.0024 capacitance 0.0025} TE_B {rise 0.0075 fall 0.0063 capacitance 0.0069}} \
        max_capacitance {Z 0.22} drive {Z 5000.0} \
        arcs [list [dict create related A pin Z sense positive_unate type combinational state {TE_B 0} when !TE_B sdf_cond "TE_B==1'b0"]] \
        three_state_arcs $tsarcs \
        tables [list [liberty_case_tables A Z positive_unate !TE_B "TE_B==1'b0" 0.11] \
                     [liberty_case_tables A Z positive_unate {} {} 0.11]] \
        tristate_tables [list $en0 $en1 $en $dis0 $dis1 $dis] \
        zcap {Z {rise 0.0061 fall 0.0057 capacitance 0.0059}} \
        leakage {{when !A&!TE_B value 0.0044} {when !A&TE_B value 0.0061} {when A&!TE_B value 0.0058} {when A&TE_B value 0.0075}} \
        cell_leakage_power 0.00595 left_out {}]
}
