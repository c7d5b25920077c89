lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tcl]
package require strand
package require strandbench

# the same cells and grid on both sides
set cells {sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__mux2i_2}
set slews {0.05 0.5}
set loads {0.005 0.05}

set side [lindex $argv 0]
set work [file join [strand::root] build peers benchmark $side]
file delete -force $work
file mkdir $work

switch -- $side {
    strand {
        # refinement off and a cache that starts empty
        set env(STRAND_CACHE) [file join $work cache]
        set env(STRAND_QUIET) 1
        set strand::timing::grid [dict create index_1 $slews index_2 $loads]
        set strand::grid::probe_share 1e9
        proc strand::flow::record_path {corner cell {netlist plain}} { return [file join $::work cells $cell.dict] }
        set corner [strand::corner::load tt_025C_1v80]
        set s [strand::flow::lib $cells $corner [file join $work strand_hd.lib] "benchmark"]
        puts [format "strand: %d decks, %d jobs, %.1f s" [dict get $s stats decks] [dict get $s stats jobs] [dict get $s seconds]]
    }
    charlib {
        # CharLib's slew is the whole ramp. The library's index is the time between the slew
        # thresholds, a share of the ramp given by the corner's header.
        set corner [strand::corner::load tt_025C_1v80]
        set share [expr {([dict get $corner header slew_upper_threshold_pct_rise] - [dict get $corner header slew_lower_threshold_pct_rise]) / 100.0}]
        set strand::charlib::slew [join [lmap s $slews {format %.6g [expr {$s / $share}]}] {, }]
        set strand::charlib::load [join $loads {, }]
        proc strand::charlib::results {} { return [file join $::work results] }
        strand::charlib::run $cells
    }
    default {
        puts stderr "usage: tclsh peers/charlib/benchmark.tcl strand|charlib"
        exit 2
    }
}
