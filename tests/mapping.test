lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require strandbench
package require tcltest 2.5
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]
set hand [file join $cases mapping_hand.lib]

# fresh work folder per run
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] strand_mapping_test_[pid]]
file delete -force $work
set strand::mapping::workdir $work

# bench with its stdout kept
proc quiet_bench {lib designs} {
    rename ::puts ::mapping_real_puts
    set ::mapping_out {}
    proc ::puts {args} {
        set a $args
        if {[lindex $a 0] eq "-nonewline"} { set a [lrange $a 1 end] }
        if {[llength $a] == 1 || [lindex $a 0] eq "stdout"} {
            lappend ::mapping_out [lindex $a end]
        } else {
            ::mapping_real_puts {*}$args
        }
    }
    set rc [catch {strand::mapping::bench $lib $designs} res]
    rename ::puts {}
    rename ::mapping_real_puts ::puts
    if {$rc} { return [list error $res] }
    return [list $res $::mapping_out]
}

# yosys stand-in printing TEXT
proc fake_yosys {text code} {
    set path [file join $::work fake_yosys.sh]
    file mkdir $::work
    set f [open $path w]
    puts $f "#!/bin/sh\ncat <<'EOF'\n$text\nEOF\nexit $code"
    close $f
    file attributes $path -permissions 0755
    return $path
}

test mapping-1.1 {the three designs map to the hand library and prove} -body {
    lassign [quiet_bench $hand ""] n lines
    list $n [llength $lines] [lindex $lines end] \
        [llength [lsearch -all -regexp $lines {^design mapping_(add4|mux4|cmp4): [0-9]+ cells \(sky130_fd_sc_hd__\S+ [0-9]+.*\); library cells only; proof holds$}]]
} -result {0 4 {failures = 0} 3}

test mapping-1.2 {a library with no inverter: every design fails, the bench still gives its figure} -body {
    lassign [quiet_bench [file join $cases mapping_noinv.lib] ""] n lines
    list $n [lindex $lines end] [llength [lsearch -all -regexp $lines {FAILS: yosys: ERROR: ABC }]]
} -result {3 {failures = 3} 3}

test mapping-1.3 {a flip-flop on a library with none, and a black box: each fails on its cells, the adder passes} -body {
    lassign [quiet_bench $hand [lmap d {reg4 boxed add4} {file join $cases mapping_$d.v}]] n lines
    list $n [lrange $lines 0 1] [regexp {proof holds$} [lindex $lines 2]]
} -result {2 {{design mapping_reg4: 4 cells ($_DFF_P_ 4); FAILS: cells outside the library: $_DFF_P_ 4} {design mapping_boxed: 4 cells (mapping_box 1, sky130_fd_sc_hd__inv_1 2, sky130_fd_sc_hd__nand2_1 1); FAILS: cells outside the library: mapping_box 1}} 1}

test mapping-1.4 {a library rewritten in place with the same time and size is read afresh} -body {
    set f [open $hand]; set text [read $f]; close $f
    set copy [file join $work rewritten.lib]
    set out {}
    foreach name {nor2_1 nor2_3} {
        set f [open $copy w]; puts -nonewline $f [string map [list nor2_1 $name] $text]; close $f
        file mtime $copy 1700000000
        lassign [quiet_bench $copy [list [file join $cases mapping_add4.v]]] n lines
        lappend out $n [regexp -inline {sky130_fd_sc_hd__nor2_[0-9]} [lindex $lines 0]]
    }
    set out
} -result {0 sky130_fd_sc_hd__nor2_1 0 sky130_fd_sc_hd__nor2_3}

test mapping-1.5 {a library with no buffer: abc (Yosys 0.69) fails, the design counts as a failure} -body {
    lassign [quiet_bench [file join $cases mapping_nobuf.lib] [list [file join $cases mapping_add4.v]]] n lines
    list $n [regexp {^design mapping_add4: FAILS: yosys: ERROR: ABC } [lindex $lines 0]]
} -result {1 1}

# adder mapped once for the proofs
set adddir [file join $work proof_add4]
file mkdir $adddir
set add4 [file join $cases mapping_add4.v]
set mapped [strand::mapping::map $hand $add4 mapping_add4 $adddir]

test mapping-2.1 {the mapped adder proves against its RTL} -body {
    list [dict get $mapped ok] [dict get [strand::mapping::prove $hand $add4 mapping_add4 [dict get $mapped mapped] $adddir] ok]
} -result {1 1}

test mapping-2.2 {against an RTL that leaves the carry in out, the proof fails} -body {
    set p [strand::mapping::prove $hand [file join $cases mapping_add4_off.v] mapping_add4 [dict get $mapped mapped] $adddir]
    list [dict get $p ok] [regexp {^proof fails: the netlist differs from the RTL} [dict get $p why]]
} -result {0 1}

test mapping-2.3 {a mapped netlist with one nand2_1 made a nor2_1: the proof fails} -body {
    set f [open [dict get $mapped mapped]]; set text [read $f]; close $f
    set n [regsub {sky130_fd_sc_hd__nand2_1 } $text {sky130_fd_sc_hd__nor2_1 } text]
    set edited [file join $adddir edited.v]
    set f [open $edited w]; puts -nonewline $f $text; close $f
    set p [strand::mapping::prove $hand $add4 mapping_add4 $edited $adddir]
    list $n [dict get $p ok] [regexp {^proof fails: } [dict get $p why]]
} -result {1 0 1}

test mapping-2.4 {a yosys that ends without a SAT result: the proof is undecided, a failure} -body {
    set strand::mapping::yosys [fake_yosys "Solving problem with 600 variables and 1535 clauses.." 0]
    set p [strand::mapping::prove $hand $add4 mapping_add4 [dict get $mapped mapped] $adddir]
    list [dict get $p ok] [dict get $p why]
} -cleanup { set strand::mapping::yosys yosys } -match glob -result {0 {proof undecided: no SAT result in *}}

test mapping-2.5 {a yosys that exits 0 and writes no netlist: the design fails} -body {
    set strand::mapping::yosys [fake_yosys "" 0]
    lassign [quiet_bench $hand [list $add4]] n lines
    list $n $lines
} -cleanup { set strand::mapping::yosys yosys } -result {1 {{design mapping_add4: FAILS: yosys wrote no mapped netlist} {failures = 1}}}

test mapping-2.6 {a design with flip-flops is not proved: the proof stops before the SAT call} -body {
    set regdir [file join $work proof_reg4]
    set reg4 [file join $cases mapping_reg4.v]
    set m [strand::mapping::map $hand $reg4 mapping_reg4 $regdir]
    set p [strand::mapping::prove $hand $reg4 mapping_reg4 [dict get $m mapped] $regdir]
    list [dict get $m ok] [dict get $p ok] [regexp {^proof undecided: yosys: ERROR: Assertion failed: selection is not empty} [dict get $p why]]
} -result {0 0 1}

test mapping-3.1 {a missing library stops the bench} -body {
    quiet_bench [file join $cases mapping_nolib.lib] ""
} -match glob -result {error {mapping: no Liberty file *mapping_nolib.lib}}

test mapping-3.2 {a file that is not Liberty stops the bench} -body {
    quiet_bench $add4 ""
} -match glob -result {error {mapping: * is not a Liberty library*}}

test mapping-3.3 {a library with no cell stops the bench} -body {
    set f [file tempfile path strand_mapping.lib]
    puts $f "library (empty) \{\n  time_unit : \"1ns\";\n\}"
    close $f
    set r [quiet_bench $path ""]
    file delete $path
    set r
} -match glob -result {error {mapping: * has no cell}}

test mapping-3.4 {no yosys stops the bench} -body {
    set strand::mapping::yosys [file join $work no_such_yosys]
    quiet_bench $hand ""
} -cleanup { set strand::mapping::yosys yosys } -match glob -result {error {mapping: no yosys *}}

test mapping-3.5 {a missing design stops the bench} -body {
    quiet_bench $hand [list [file join $cases mapping_nodesign.v]]
} -match glob -result {error {mapping: no design *}}

test mapping-4.1 {abc's complaint is found after Yosys's ERROR line, in the last abc pass only} -body {
    strand::mapping::yosys_error 1 [join {
        {2.24. Executing ABC pass (technology mapping using ABC).}
        {ABC: Error: an earlier pass.}
        {3. Executing ABC pass (technology mapping using ABC).}
        {ERROR: ABC script did not complete successfully}
        {ABC: + read_lib -w x.lib}
        {Library with only 2 cell classes cannot be used.}
        {ABC: Error: Current library is not available.}
    } \n]
} -result {ERROR: ABC script did not complete successfully (abc: Library with only 2 cell classes cannot be used.)}

test mapping-4.2 {abc's wait status: a signal below 80 (hex) is named, others are not} -body {
    list [strand::mapping::yosys_error 1 "ERROR: ABC failed with status B"] \
        [strand::mapping::yosys_error 1 "ERROR: ABC failed with status 100"]
} -result {{ERROR: ABC failed with status B (abc ended on signal 11)} {ERROR: ABC failed with status 100}}

# The libraries that CI writes are the two samples, and signoff's rebuilt check holds each
# committed copy to the one that CI writes.
test mapping-5.1 {each sample library that CI writes maps and proves the bench's designs} -body {
    set out {}
    foreach kind {plain reduced} {
        set lib [file join [strand::root] liberty sample $kind tt_025C_1v80 strand_hd.lib]
        lassign [quiet_bench $lib ""] n lines
        lappend out $kind $n
    }
    set out
} -result {plain 0 reduced 0}

file delete -force $work
cleanupTests
