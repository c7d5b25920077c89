# 3 x 4 table of BASE + 0.1 i + 0.01 j + 0.002 i j ns
# Every entry differs and the axes differ in length, so a table read back transposed or shifted
# shows.
proc liberty_case_table {base} {
    set rows {}
    for {set i 0} {$i < 3} {incr i} {
        set row {}
        for {set j 0} {$j < 4} {incr j} {
            lappend row [expr {$base + 0.1 * $i + 0.01 * $j + 0.002 * $i * $j}]
        }
        lappend rows $row
    }
    return $rows
}

proc liberty_case_tables {related pin sense when sdf base} {
    return [dict create related $related pin $pin sense $sense when $when sdf_cond $sdf \
        index_1 {0.01 0.1 1.0} index_2 {0.0005 0.005 0.02 0.1} \
        cell_rise [liberty_case_table [expr {$base + 0.03}]] \
        cell_fall [liberty_case_table [expr {$base + 0.02}]] \
        rise_transition [liberty_case_table [expr {$base + 0.05}]] \
        fall_transition [liberty_case_table [expr {$base + 0.04}]]]
}

# made-up inv_1 and a2111oi_1 records
proc liberty_case_records {} {
    set pg {VGND VGND VNB VNB VPB VPB VPWR VPWR}
    set inv [dict create cell sky130_fd_sc_hd__inv_1 \
        ports {A VGND VNB VPB VPWR Y} pg $pg signals {A Y} \
        inputs A outputs Y \
        function {Y (!A)} three_state {Y {}} \
        pincap {A {rise 0.00241 fall 0.00219 capacitance 0.0023}} \
        max_capacitance {Y 0.181} \
        arcs [list [dict create related A pin Y sense negative_unate state {} when {} sdf_cond {}]] \
        tables [list [liberty_case_tables A Y negative_unate {} {} 0.0]] \
        leakage {{when !A value 0.000224911} {when A value 0.00272784}} \
        cell_leakage_power 0.001476 left_out {}]
    set a21 [dict create cell sky130_fd_sc_hd__a2111oi_1 \
        ports {A1 A2 B1 C1 D1 VGND VNB VPB VPWR Y} pg $pg signals {A1 A2 B1 C1 D1 Y} \
        inputs {A1 A2 B1 C1 D1} outputs Y \
        function {Y {(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)}} three_state {Y {}} \
        pincap {A1 {rise 0.0024 fall 0.0022 capacitance 0.0023} A2 {rise 0.0025 fall 0.0023 capacitance 0.0024}
                B1 {rise 0.0026 fall 0.0024 capacitance 0.0025} C1 {rise 0.0027 fall 0.0025 capacitance 0.0026}
                D1 {rise 0.0028 fall 0.0026 capacitance 0.0027}} \
        max_capacitance {Y 0.0601} \
        arcs [list \
            [dict create related A1 pin Y sense negative_unate state {A2 1 B1 0 C1 0 D1 0} when {A2&!B1&!C1&!D1} sdf_cond {A2 & !B1 & !C1 & !D1}] \
            [dict create related D1 pin Y sense negative_unate state {A1 0 A2 0 B1 0 C1 0} when {!A1&!A2&!B1&!C1} sdf_cond {!A1 & !A2 & !B1 & !C1}] \
            [dict create related D1 pin Y sense negative_unate state {A1 1 A2 0 B1 0 C1 0} when {A1&!A2&!B1&!C1} sdf_cond {A1 & !A2 & !B1 & !C1}]] \
        tables [list \
            [liberty_case_tables A1 Y negative_unate {A2&!B1&!C1&!D1} {A2 & !B1 & !C1 & !D1} 1.0] \
            [liberty_case_tables A1 Y negative_unate {} {} 1.5] \
            [liberty_case_tables D1 Y negative_unate {!A1&!A2&!B1&!C1} {!A1 & !A2 & !B1 & !C1} 2.0] \
            [liberty_case_tables D1 Y negative_unate {A1&!A2&!B1&!C1} {A1 & !A2 & !B1 & !C1} 2.5] \
            [liberty_case_tables D1 Y negative_unate {} {} 3.0]] \
        leakage {} cell_leakage_power 0.0015 left_out {}]
    set leakage {}
    for {set i 0} {$i < 32} {incr i} {
        set terms {}
        foreach p {A1 A2 B1 C1 D1} k {4 3 2 1 0} {
            lappend terms [expr {($i >> $k) & 1 ? "" : "!"}]$p
        }
        lappend leakage [dict create when [join $terms &] value [expr {0.0001 * ($i + 1)}]]
    }
    dict set a21 leakage $leakage
    return [list $inv $a21]
}
