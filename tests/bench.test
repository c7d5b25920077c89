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

# scope from the written library
# The committed 25 C library with ebufn_4's enable groups cut out.
proc without_enable {} {
    set f [open [file join [strand::root] liberty plain tt_025C_1v80 strand_hd.lib]]; set text [read $f]; close $f
    set out {}; set block {}; set in 0
    foreach line [split $text \n] {
        if {$line eq "            timing () \{"} { set in 1; set block {} }
        if {$in} {
            lappend block $line
            if {$line eq "            \}"} {
                set in 0
                if {![string match "*timing_type : three_state_enable;*" [join $block \n]]} { lappend out {*}$block }
            }
            continue
        }
        lappend out $line
    }
    set f [file tempfile path /tmp/strand_bench_scope.lib]
    puts -nonewline $f [join $out \n]
    close $f
    return $path
}
test bench-scope-1 {unseen names the enable group a library leaves out and judges the rest} -body {
    set path [without_enable]
    set lib [strand::bench::read_liberty $path]
    file delete $path
    set groups [lmap g [strand::bench::timing_groups $lib] {expr {[dict get $g cell] eq "sky130_fd_sc_hd__ebufn_4" ? $g : [continue]}}]
    set rec [lindex [strand::flow::logic sky130_fd_sc_hd__ebufn_4 [strand::corner::load tt_025C_1v80]] 0]
    list [strand::bench::absent [dict create sky130_fd_sc_hd__ebufn_4 $rec] $groups] \
        [lsort -unique [lmap g $groups {dict get $g type}]]
} -result {{{sky130_fd_sc_hd__ebufn_4 TE_B->Z three_state_enable negative_unate}} {combinational three_state_disable}}
test bench-scope-2 {paths leaves out the enable chain of a library without the enable arc, and names it} -body {
    set path [without_enable]
    set specs {}
    foreach {file spec} $strand::paths::chains { lappend specs [file join [strand::root] sta $file] $spec }
    set kept [strand::paths::scope [strand::bench::read_liberty $path] $specs]
    file delete $path
    lmap {file spec chain} $kept {file tail $file}
} -output "paths: chain chain_enable.v left out, since the library has no sky130_fd_sc_hd__ebufn_4 TE_B->Z three_state_enable\n" -result {chain.v chain_ebufn.v}
test bench-scope-3 {the committed library keeps every chain} -body {
    set specs {}
    foreach {file spec} $strand::paths::chains { lappend specs [file join [strand::root] sta $file] $spec }
    set kept [strand::paths::scope [strand::bench::read_liberty [file join [strand::root] liberty plain tt_025C_1v80 strand_hd.lib]] $specs]
    lmap {file spec chain} $kept {file tail $file}
} -result {chain.v chain_ebufn.v chain_enable.v}

test bench-judged-1 {STRAND_BENCH_CELLS=sample keeps the sample cells and names the rest; unset keeps all} -body {
    set cells {sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1}
    set had [info exists ::env(STRAND_BENCH_CELLS)]
    set ::env(STRAND_BENCH_CELLS) sample
    set kept [strand::bench::judged $cells]
    unset ::env(STRAND_BENCH_CELLS)
    set all [strand::bench::judged $cells]
    list $kept $all
} -result {{sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__inv_1} {sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1}} -output {judged on the sample cells alone (STRAND_BENCH_CELLS=sample): sky130_fd_sc_hd__a2111oi_1, sky130_fd_sc_hd__inv_1; not judged here: sky130_fd_sc_hd__fa_1
}

test bench-judged-2 {a garbled STRAND_BENCH_CELLS, and no sample cell among those given, fail} -body {
    set ::env(STRAND_BENCH_CELLS) nokit
    set a [catch {strand::bench::judged sky130_fd_sc_hd__inv_1} m1]
    set ::env(STRAND_BENCH_CELLS) sample
    set b [catch {strand::bench::judged sky130_fd_sc_hd__fa_1} m2]
    unset ::env(STRAND_BENCH_CELLS)
    list $a $m1 $b $m2
} -result {1 {bench: STRAND_BENCH_CELLS must be empty or sample, not 'nokit'} 1 {bench: none of sky130_fd_sc_hd__fa_1 is a sample cell}}

cleanupTests
