lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require strandbench
package require tcltest 2.5
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]

proc interval_share {index x} {
    set i [strand::grid::interval $index $x]
    set a [lindex $index $i]; set b [lindex $index [expr {$i + 1}]]
    list $i [expr {($x - $a) / ($b - $a)}]
}

test bench-points-1 {three points a table: off the grid and off the midpoints in both axes, one in each axis's last interval} -body {
    set strand::bench::state 12345
    set i1 {0.01 0.05 0.2 1.5}
    set i2 {0.0005 0.002 0.01 0.04 0.1}
    set ok 1
    set last1 0; set last2 0
    for {set k 0} {$k < 50} {incr k} {
        set pts [strand::bench::unseen_points $i1 $i2]
        if {[llength $pts] != 3} { set ok 0 }
        foreach p $pts {
            lassign [interval_share $i1 [lindex $p 0]] a u
            lassign [interval_share $i2 [lindex $p 1]] b v
            foreach s [list $u $v] {
                if {$s < 0.05 || $s > 0.95 || abs($s - 0.5) < 0.05} { set ok 0 }
            }
        }
        if {[lindex [interval_share $i1 [lindex $pts 0 0]] 0] == 2} { incr last1 }
        if {[lindex [interval_share $i2 [lindex $pts 1 1]] 0] == 3} { incr last2 }
    }
    list $ok $last1 $last2
} -result {1 50 50}
test bench-points-2 {the draw is the same from the same seed} -body {
    set strand::bench::state 7
    set a [strand::bench::unseen_points {0 1 2} {0 1 2}]
    set strand::bench::state 7
    set b [strand::bench::unseen_points {0 1 2} {0 1 2}]
    expr {$a eq $b}
} -result 1
test bench-when-1 {a when string as a state} -body {
    strand::bench::state_of "A2&!B1&!C1&!D1"
} -result {A2 1 B1 0 C1 0 D1 0}
test bench-lib-1 {a missing library fails} -body {
    strand::bench::read_liberty /nonexistent/nokit.lib
} -returnCodes error -match glob -result {*no Liberty file*}
test bench-lib-2 {a garbled library fails} -setup {
    set f [file tempfile path strand_bench.lib]
    puts $f "library (x) \{\n cell (a) \{ area : ; \}\n\}"
    close $f
} -body {
    strand::bench::read_liberty $path
} -cleanup { file delete $path } -returnCodes error -match glob -result {*no value*}
test bench-lib-3 {a timing group missing a table fails} -setup {
    set f [file tempfile path strand_bench.lib]
    puts $f "library (x) \{\n cell (c) \{ pin (Y) \{ timing () \{ related_pin : \"A\";\n cell_rise (t) \{ index_1 (\"0.1, 0.2\"); index_2 (\"0.001, 0.002\"); values (\"1, 2\", \"3, 4\"); \}\n\} \} \}\n\}"
    close $f
} -body {
    strand::bench::timing_groups [strand::bench::read_liberty $path]
} -cleanup { file delete $path } -returnCodes error -match glob -result {*has 0 cell_fall tables*}
test bench-lib-4 {a table of our form reads back} -setup {
    set f [file tempfile path strand_bench.lib]
    set tab "index_1 (\"0.1, 0.2\"); index_2 (\"0.001, 0.002\"); values (\"1, 2\", \"3, 4\");"
    puts $f "library (x) \{\n cell (c) \{ pin (Y) \{ timing () \{ related_pin : \"A\"; when : \"!B\"; timing_sense : negative_unate;\n cell_rise (t) \{ $tab \}\n cell_fall (t) \{ $tab \}\n rise_transition (t) \{ $tab \}\n fall_transition (t) \{ $tab \}\n\} \} \}\n\}"
    close $f
} -body {
    set g [lindex [strand::bench::timing_groups [strand::bench::read_liberty $path]] 0]
    list [dict get $g cell] [dict get $g pin] [dict get $g related] [dict get $g when] [dict get $g index_2] [dict get $g cell_fall]
} -cleanup { file delete $path } -result {c Y A !B {0.001 0.002} {{1.0 2.0} {3.0 4.0}}}

cleanupTests
