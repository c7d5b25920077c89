lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

# lib run on CELLS, breaking the decks of FAILING that match PATTERN
# The child cuts the grids to 3 x 3 without refinement to keep the run short.
proc flow_case {cells failing pattern} {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] strand_flow[pid][clock clicks]]
    file mkdir $dir
    set script [file join $dir child.tcl]
    set lib [file join $dir strand_hd.lib]
    set f [open $script w]
    puts $f [string map [list @ROOT@ [file join $::here ..] @DIR@ $dir @FAILING@ $failing @PATTERN@ $pattern] {
        lappend auto_path [file join {@ROOT@} tcl]
        package require strand
        set strand::timing::points 3
        set strand::grid::probe_share 1e9
        proc strand::flow::record_path {corner cell {netlist plain}} { return [file join {@DIR@} cells $cell.dict] }

        # A deck of the failing cell gets a line the parser does not know, as ngspice's
        # unexpected output would be.
        rename strand::runner::run strand::runner::run_real
        proc strand::runner::run {decks args} {
            set out {}
            foreach d $decks {
                if {[dict exists $d cell] && [dict get $d cell] eq "@FAILING@" && [string match {@PATTERN@} [dict get $d name]]} {
                    dict set d text [string map [list "\nquit\n" "\necho stand-in fault\nquit\n"] [dict get $d text]]
                }
                lappend out $d
            }
            return [strand::runner::run_real $out {*}$args]
        }
        set argv $::child_argv
        source [file join {@ROOT@} bin strand-scout]
    }]
    close $f
    set input "set child_argv [list [list lib -cells [join $cells] -out $lib]]\nsource [list $script]"
    set rc [catch {exec env STRAND_JOBS=2 STRAND_QUIET=1 tclsh << $input 2>@1} out]
    set text ""
    if {[file exists $lib]} { set f [open $lib]; set text [read $f]; close $f }
    file delete -force $dir
    return [list $rc $out $text]
}

test flow-isolate-1 {a cell whose timing decks fail is left out: the other is written and the run exits non-zero naming the first} -body {
    lassign [flow_case {nand2_1 inv_1} sky130_fd_sc_hd__nand2_1 "*grid and probes*"] rc out text
    list $rc \
        [regexp {cell left out, its measurement failed: sky130_fd_sc_hd__nand2_1: timing: [^\n]*did not trigger or settle} $out] \
        [regexp {1 cell\(s\) left out: sky130_fd_sc_hd__nand2_1} $out] \
        [regexp -all {cell \("sky130_fd_sc_hd__(\w+)"\)} $text] [regexp {cell \("sky130_fd_sc_hd__inv_1"\)} $text]
} -result {1 1 1 1 1}

test flow-isolate-2 {a cell whose logic deck fails is left out before timing; the other is written} -body {
    lassign [flow_case {nand2_1 inv_1} sky130_fd_sc_hd__nand2_1 "states_op*"] rc out text
    list $rc \
        [regexp {cell left out, its measurement failed: sky130_fd_sc_hd__nand2_1: [^\n]*unexpected output: stand-in fault} $out] \
        [regexp -all {cell \("sky130_fd_sc_hd__(\w+)"\)} $text] [regexp {cell \("sky130_fd_sc_hd__inv_1"\)} $text]
} -result {1 1 1 1}

test flow-isolate-3 {every cell failing writes no library and exits non-zero naming each} -body {
    lassign [flow_case {nand2_1} sky130_fd_sc_hd__nand2_1 "states_op*"] rc out text
    list $rc [regexp {no cell left to write} $out] [regexp {1 cell\(s\) left out: sky130_fd_sc_hd__nand2_1} $out] [string length $text]
} -result {1 1 1 0}

test flow-reduced-1 {a cell with no reduced netlist fails with its name and never falls back to the full extraction} -body {
    set saved $strand::flow::netlist
    set strand::flow::netlist reduced
    set code [catch {strand::flow::netfile sky130_fd_sc_hd__nokit_1} m]
    set strand::flow::netlist $saved
    list $code $m
} -match glob -result {1 {flow: no reduced netlist */build/reduced/sky130_fd_sc_hd__nokit_1.spice of sky130_fd_sc_hd__nokit_1 (run bin/strand-scout reduce first)}}

test flow-chosen-1 {the chosen kind reads the netlist with every net at its chosen order, and a missing one fails by name} -body {
    set saved $strand::flow::netlist
    set strand::flow::netlist chosen
    set code [catch {strand::flow::netfile sky130_fd_sc_hd__nor2_1} m]
    set views [strand::flow::from_views]
    set strand::flow::netlist $saved
    list $code $m $views
} -match glob -result {1 {flow: no reduced netlist */build/reduced/sky130_fd_sc_hd__nor2_1.chosen.spice of sky130_fd_sc_hd__nor2_1 (run bin/strand-scout reduce first)} 1}

test flow-reduced-2 {the characterisation of a cell with no reduced netlist leaves it out by name and writes nothing} -body {
    set saved $strand::flow::netlist
    set strand::flow::netlist reduced
    set out [file join [makeDirectory flowreduced] strand_hd.lib]
    set code [catch {strand::flow::lib {sky130_fd_sc_hd__nor2_1} [strand::corner::load tt_025C_1v80] $out} s]
    set strand::flow::netlist $saved
    list $code [dict get $s written] [dict keys [dict get $s failed]] [file exists $out] \
        [string match "flow: no reduced netlist */build/reduced/sky130_fd_sc_hd__nor2_1.spice of sky130_fd_sc_hd__nor2_1 *" [dict get $s failed sky130_fd_sc_hd__nor2_1]]
} -result {0 0 sky130_fd_sc_hd__nor2_1 0 1}

cleanupTests
