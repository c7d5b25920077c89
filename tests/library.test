lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require strandbench
package require tcltest 2.5
namespace import ::tcltest::*

set libfile [file join [file dirname [file normalize [info script]]] .. liberty plain tt_025C_1v80 strand_hd.lib]
set library_groups [strand::bench::timing_groups [strand::bench::read_liberty $libfile]]
set kinds {cell_rise cell_fall rise_transition fall_transition}

# entry-wise largest of TABLES
proc library_max {tables} { strand::timing::largest $tables }

test library-1 {every group without when (27 of the 29 groups: inv_1 and buf_1 have no side input) is the largest over its own sense's and type's states} -body {
    set bad {}
    set checked 0
    foreach g $library_groups {
        if {[dict get $g when] ne ""} continue
        set mates [lmap h $library_groups {
            expr {[dict get $h cell] eq [dict get $g cell] && [dict get $h pin] eq [dict get $g pin] &&
                  [dict get $h related] eq [dict get $g related] && [dict get $h sense] eq [dict get $g sense] &&
                  [dict get $h type] eq [dict get $g type] && [dict get $h when] ne "" ? $h : [continue]}
        }]
        # A pin with no side inputs (inv_1, buf_1) has its group without when as its only table.
        if {[llength $mates] == 0} continue
        incr checked

        # A three-state state holds only the kinds of the direction it drives.
        foreach k [dict get $g kinds] {
            set have [lmap h $mates {expr {[dict exists $h $k] ? [dict get $h $k] : [continue]}}]
            if {[llength $have] == 0 || [library_max $have] ne [dict get $g $k]} {
                lappend bad "[dict get $g cell] [dict get $g related]->[dict get $g pin] [dict get $g sense] $k"
            }
        }
    }
    list $checked $bad
} -result {27 {}}

test library-2 {a non-unate pin's groups without when differ: each holds only its own sense's states} -body {
    # mux2i_2 S to Y and fa_1 A to SUM
    set out {}
    foreach {cell rel pin} {sky130_fd_sc_hd__mux2i_2 S Y sky130_fd_sc_hd__fa_1 A SUM} {
        set pos {}; set neg {}; set all {}
        foreach g $library_groups {
            if {[dict get $g cell] ne $cell || [dict get $g related] ne $rel || [dict get $g pin] ne $pin} continue
            if {[dict get $g when] eq ""} {
                if {[dict get $g sense] eq "positive_unate"} { set pos $g } else { set neg $g }
            }
        }
        lappend out [expr {[dict get $pos cell_rise] ne [dict get $neg cell_rise]}] [dict get $pos sense] [dict get $neg sense]
    }
    set out
} -result {1 positive_unate negative_unate 1 positive_unate negative_unate}

test library-3 {the library holds the ten cells of the configuration} -body {
    lsort -unique [lmap g $library_groups {dict get $g cell}]
} -result {sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__o2bb2ai_4 sky130_fd_sc_hd__sdfxtp_1}

cleanupTests
