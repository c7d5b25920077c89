lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

# 3 x 3 table, unequal intervals, distinct corners
set i1 {0.01 0.1 1.0}
set i2 {0.001 0.01 0.1}
set tab {{1.0 2.0 4.0} {3.0 7.0 11.0} {5.0 13.0 30.0}}
proc near {a b {tol 1e-12}} { expr {abs($a - $b) <= $tol} }

test grid-bilinear-1 {off the grid in both axes, first intervals, by hand} -body {
    # u = (0.055 - 0.01) / 0.09 = 0.5 and v = (0.00325 - 0.001) / 0.009 = 0.25, so the value is
    # (1-u)(1-v)*1 + (1-u)v*2 + u(1-v)*3 + uv*7 = 0.375 + 0.25 + 1.125 + 0.875 = 2.625.
    near [strand::grid::bilinear $i1 $i2 $tab 0.055 0.00325] 2.625
} -result 1
test grid-bilinear-2 {off the grid in both axes, last interval of each axis, by hand} -body {
    # u = (0.82 - 0.1) / 0.9 = 0.8 and v = (0.0325 - 0.01) / 0.09 = 0.25, so the value is
    # 0.2*0.75*7 + 0.2*0.25*11 + 0.8*0.75*13 + 0.8*0.25*30 = 1.05 + 0.55 + 7.8 + 6 = 15.4.
    near [strand::grid::bilinear $i1 $i2 $tab 0.82 0.0325] 15.4
} -result 1
test grid-bilinear-3 {on grid points the table's own entries} -body {
    list [strand::grid::bilinear $i1 $i2 $tab 0.01 0.001] [strand::grid::bilinear $i1 $i2 $tab 1.0 0.1] \
        [strand::grid::bilinear $i1 $i2 $tab 0.1 0.01]
} -result {1.0 30.0 7.0}
test grid-bilinear-4 {beyond the index the end interval is extended} -body {
    # u = (1.45 - 0.1) / 0.9 = 1.5 and v = 1, so the value is 11 + 1.5*(30 - 11) = 39.5.
    near [strand::grid::bilinear $i1 $i2 $tab 1.45 0.1] [expr {11 + 1.5 * 19}]
} -result 1
test grid-bilinear-5 {a table of the wrong shape fails} -body {
    strand::grid::bilinear $i1 $i2 {{1 2 3} {4 5 6}} 0.05 0.005
} -returnCodes error -match glob -result {*2 rows for 3 index_1*}

test grid-geometric-1 {geometric index: ends exact, constant ratio} -body {
    set g [strand::grid::geometric 0.01 1.5 7]
    list [lindex $g 0] [lindex $g end] [near [expr {[lindex $g 1] / [lindex $g 0]}] [expr {[lindex $g 6] / [lindex $g 5]}] 1e-9]
} -result {0.01 1.5 1}

test grid-bound-1 {bound: 5% above 40 ps, 2 ps below} -body {
    list [near [strand::grid::bound 0.1] 0.005] [near [strand::grid::bound 0.01] 0.002] [near [strand::grid::bound -0.1] 0.005]
} -result {1 1 1}

# one flat 2 x 2 cell, one probe bumped
set r1 {0.0 1.0}
set r2 {0.0 1.0}
set flat {{1.0 1.0} {1.0 1.0}}
proc probe_results {probes bump_kind bump} {
    lmap p $probes {
        set v 1.0
        if {[dict get $p kind] eq $bump_kind} { set v [expr {1.0 + $bump}] }
        dict create cell_rise $v
    }
}
test grid-refine-1 {a midpoint probe just past 40% of the bound splits its interval} -body {
    set probes [strand::grid::probes $r1 $r2]
    # The bound is 5% of the measured 1 + b ns, so b / (0.05 (1 + b)) = 0.401 gives b = 0.020460.
    set j [strand::grid::judge $r1 $r2 [dict create cell_rise $flat] $probes [probe_results $probes m1 0.020460]]
    list [dict keys [dict get $j split1]] [dict keys [dict get $j split2]]
} -result {0 {}}
test grid-refine-2 {a probe just inside 40% of the bound (0.399) adds nothing} -body {
    set probes [strand::grid::probes $r1 $r2]
    set j [strand::grid::judge $r1 $r2 [dict create cell_rise $flat] $probes [probe_results $probes m1 0.020356]]
    list [dict size [dict get $j split1]] [dict size [dict get $j split2]]
} -result {0 0}
test grid-refine-3 {a centre that misses with no edge missing splits both axes} -body {
    set probes [strand::grid::probes $r1 $r2]
    set j [strand::grid::judge $r1 $r2 [dict create cell_rise $flat] $probes [probe_results $probes c 0.03]]
    list [dict keys [dict get $j split1]] [dict keys [dict get $j split2]]
} -result {0 0}
test grid-refine-4 {split adds the midpoint} -body {
    lindex [strand::grid::split {0.0 1.0 3.0} {1 0.5}] 0
} -result {0.0 1.0 2.0 3.0}
test grid-refine-5 {the 13-point cap stops refinement, the worst split first} -body {
    set idx {}
    for {set i 0} {$i < 12} {incr i} { lappend idx [expr {double($i)}] }
    lassign [strand::grid::split $idx {2 0.5 7 0.9 9 0.6}] out new full
    list [llength $out] [lsearch $out 7.5] $full [lindex [strand::grid::split $out {0 0.9}] 0 1]
} -result {13 8 1 1.0}
test grid-refine-6 {judge fails on a probe without a result} -body {
    set probes [strand::grid::probes $r1 $r2]
    strand::grid::judge $r1 $r2 [dict create cell_rise $flat] $probes [lrange [probe_results $probes m1 0] 1 end]
} -returnCodes error -match glob -result {*probes but*}

test timing-largest-1 {the group without when takes the larger of two unequal entries, either order} -body {
    set a {{1.0 5.0} {2.0 0.5}}
    set b {{3.0 4.0} {1.0 0.7}}
    list [strand::timing::largest [list $a $b]] [strand::timing::largest [list $b $a]]
} -result {{{3.0 5.0} {2.0 0.7}} {{3.0 5.0} {2.0 0.7}}}
test timing-largest-2 {tables of different shapes fail} -body {
    strand::timing::largest [list {{1 2}} {{1 2 3}}]
} -returnCodes error -match glob -result {*different shapes*}

cleanupTests
