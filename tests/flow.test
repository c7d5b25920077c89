lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

# lib run on CELLS, breaking the decks of FAILING that match PATTERN, with PRELUDE run in the
# child first. The child cuts the grids to 3 x 3 without refinement to keep the run short.
proc flow_case {cells failing pattern {prelude ""}} {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] strand_flow[pid][clock clicks]]
    file mkdir $dir
    set script [file join $dir child.tcl]
    set lib [file join $dir strand_hd.lib]
    set f [open $script w]
    puts $f [string map [list @ROOT@ [file join $::here ..] @DIR@ $dir @FAILING@ $failing @PATTERN@ $pattern @PRELUDE@ $prelude] {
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
        @PRELUDE@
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

# cells of another kind

# The latch comes from the fixture, as logic.test reads it.
set latch_prelude [string map [list @FIXTURE@ [file join $here fixtures dlxtp_1 sky130_fd_sc_hd__dlxtp_1.spice]] {
    rename strand::flow::netfile strand::flow::netfile_kit
    proc strand::flow::netfile {cell} {
        if {$cell eq "sky130_fd_sc_hd__dlxtp_1"} { return {@FIXTURE@} }
        return [strand::flow::netfile_kit $cell]
    }
}]

test flow-kind-1 {a latch beside inv_1: inv_1 is written, the latch is left out with its reason, and the run exits non-zero naming it} -body {
    lassign [flow_case {inv_1 dlxtp_1} none none $latch_prelude] rc out text
    list $rc \
        [regexp {cell left out, its measurement failed: sky130_fd_sc_hd__dlxtp_1: logic: [^\n]*GATE is transparent while high \(a latch\)} $out] \
        [regexp {1 cell\(s\) left out: sky130_fd_sc_hd__dlxtp_1} $out] \
        [regexp -all {cell \("sky130_fd_sc_hd__(\w+)"\)} $text] [regexp {cell \("sky130_fd_sc_hd__inv_1"\)} $text]
} -result {1 1 1 1 1}

test flow-kind-2 {a flip-flop with an asynchronous reset beside inv_1: inv_1 is written and dfrtp_1 is left out with its reason} -body {
    lassign [flow_case {inv_1 dfrtp_1} none none] rc out text
    list $rc \
        [regexp {cell left out, its measurement failed: sky130_fd_sc_hd__dfrtp_1: logic: [^\n]*RESET_B is asynchronous} $out] \
        [regexp {1 cell\(s\) left out: sky130_fd_sc_hd__dfrtp_1} $out] \
        [regexp -all {cell \("sky130_fd_sc_hd__(\w+)"\)} $text] [regexp {cell \("sky130_fd_sc_hd__inv_1"\)} $text]
} -result {1 1 1 1 1}

# edfxtp_1's next_state holds its data enable, D&DE | IQ&!DE. It goes through the first round and
# CLK to Q, and the constraint stage leaves it out.
test flow-kind-3 {a flip-flop whose next_state depends on IQ is left out at the constraint stage while inv_1 is written} -body {
    lassign [flow_case {inv_1 edfxtp_1} none none] rc out text
    list $rc \
        [regexp {cell left out, its measurement failed: sky130_fd_sc_hd__edfxtp_1: constraint: sky130_fd_sc_hd__edfxtp_1: next_state depends on IQ, which the searches do not build} $out] \
        [regexp {1 cell\(s\) left out: sky130_fd_sc_hd__edfxtp_1} $out] \
        [regexp -all {cell \("sky130_fd_sc_hd__(\w+)"\)} $text] [regexp {cell \("sky130_fd_sc_hd__inv_1"\)} $text]
} -result {1 1 1 1 1}

# The dispatch reads the storage loop alone. dfxtp_2 is a kit flip-flop that the project names
# nowhere else.
test flow-kind-4 {the first round sends dfxtp_2 to the sequential round and inv_1 to the combinational one} -setup {
    rename strand::flow::combinational_round combinational_round_saved
    rename strand::flow::storage_round storage_round_saved
    proc strand::flow::combinational_round {recs corner keep} { set ::sent_combinational [lmap r $recs {dict get $r cell}]; return {} }
    proc strand::flow::storage_round {recs corner keep} { set ::sent_sequential [lmap r $recs {dict get $r cell}]; return {} }
} -body {
    set strand::flow::failed [dict create]
    strand::flow::first_round {sky130_fd_sc_hd__dfxtp_2 sky130_fd_sc_hd__inv_1} [strand::corner::load tt_025C_1v80] 0
    set named [lmap v [info vars strand::flow::*] {expr {[string match *dfxtp_2* [set $v]] ? $v : [continue]}}]
    list $::sent_combinational $::sent_sequential $named [dict size $strand::flow::failed]
} -cleanup {
    rename strand::flow::combinational_round {}
    rename strand::flow::storage_round {}
    rename combinational_round_saved strand::flow::combinational_round
    rename storage_round_saved strand::flow::storage_round
} -result {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfxtp_2 {} 0}

test flow-kind-5 {a cell that the runner cannot simulate for want of its model file stops the run, and no cell is left out for it} -body {
    set corner [dict replace [strand::corner::load tt_025C_1v80] models [file join [makeDirectory flowmodels] nokit.lib.spice]]
    set strand::flow::failed [dict create]
    set code [catch {strand::flow::lib {sky130_fd_sc_hd__inv_1} $corner [file join [makeDirectory flowmodels] strand_hd.lib]} msg opts]
    list $code [dict get $opts -errorcode] [string match "runner: model file */nokit.lib.spice cannot be read" $msg] [dict size $strand::flow::failed]
} -result {1 {STRAND SETUP} 1 0}

test flow-guard-1 {an error that belongs to no cell passes through the guard, any other leaves the cell out and goes on} -body {
    set strand::flow::failed [dict create]
    set kept {}
    foreach cell {one two three} {
        strand::flow::guard $cell {
            if {$cell eq "two"} { error "two fails" }
            lappend kept $cell
        }
    }
    set code [catch {foreach cell {four} { strand::flow::guard $cell { strand::runner::setup_error "no ngspice" } }} msg opts]
    list $kept $strand::flow::failed $code $msg [dict get $opts -errorcode]
} -result {{one three} {two {two fails}} 1 {no ngspice} {STRAND SETUP}}

test flow-isolated-1 {an untagged stage error runs each cell alone, and the cell that fails alone is left out} -body {
    set strand::flow::failed [dict create]
    proc stage {recs corner} {
        foreach r $recs { if {[dict get $r cell] eq "b"} { error "b cannot" } }
        return [lmap r $recs {dict replace $r done 1}]
    }
    set out [strand::flow::isolated stage [list [dict create cell a] [dict create cell b] [dict create cell c]] {}]
    list $out $strand::flow::failed
} -cleanup { rename stage {} } -result {{{cell a done 1} {cell c done 1}} {b {b cannot}}}

test flow-sift-1 {a deck builder that fails on one cell is rerun on the others} -body {
    set strand::flow::failed [dict create]
    proc build {recs corner} {
        foreach r $recs { if {[dict get $r cell] eq "a"} { error "a has no inputs" } }
        return [list [lmap r $recs {dict get $r cell}] {}]
    }
    lassign [strand::flow::sift build [list [dict create cell a] [dict create cell b] [dict create cell c]] {}] recs built
    list [lmap r $recs {dict get $r cell}] $built $strand::flow::failed
} -cleanup { rename build {} } -result {{b c} {{b c} {}} {a {a has no inputs}}}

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
    set code [catch {strand::flow::netfile sky130_fd_sc_hd__unreduced_1} m]
    set views [strand::flow::from_views]
    set strand::flow::netlist $saved
    list $code $m $views
} -match glob -result {1 {flow: no reduced netlist */build/reduced/sky130_fd_sc_hd__unreduced_1.chosen.spice of sky130_fd_sc_hd__unreduced_1 (run bin/strand-scout reduce first)} 1}

test flow-reduced-2 {the characterisation of a cell with no reduced netlist leaves it out by name and writes nothing} -body {
    set saved $strand::flow::netlist
    set strand::flow::netlist reduced
    set out [file join [makeDirectory flowreduced] strand_hd.lib]
    set code [catch {strand::flow::lib {sky130_fd_sc_hd__unreduced_1} [strand::corner::load tt_025C_1v80] $out} s]
    set strand::flow::netlist $saved
    list $code [dict get $s written] [dict keys [dict get $s failed]] [file exists $out] \
        [string match "flow: no reduced netlist */build/reduced/sky130_fd_sc_hd__unreduced_1.spice of sky130_fd_sc_hd__unreduced_1 *" [dict get $s failed sky130_fd_sc_hd__unreduced_1]]
} -result {0 0 sky130_fd_sc_hd__unreduced_1 0 1}

# cells left out of a default library
proc with_left_out {table script} {
    set saved $strand::flow::left_out
    set strand::flow::left_out $table
    set code [catch {uplevel 1 $script} result]
    set strand::flow::left_out $saved
    return -code $code $result
}
test flow-left-out-1 {no default library leaves a cell out, so fa_1 is in both rc libraries} -body {
    set fa sky130_fd_sc_hd__fa_1
    list [expr {$fa in [strand::flow::library_cells reduced tt_025C_1v80]}] \
        [expr {$fa in [strand::flow::library_cells reduced tt_100C_1v80]}] \
        [expr {$fa in [strand::flow::library_cells plain tt_025C_1v80]}] \
        [llength [strand::flow::library_cells reduced tt_025C_1v80]] [llength [strand::flow::library_cells reduced tt_100C_1v80]] \
        [strand::flow::left_out_at reduced tt_025C_1v80] [strand::flow::left_out_at reduced tt_100C_1v80]
} -result {1 1 1 8 8 {} {}}
test flow-left-out-1.1 {a cell in the table leaves that corner's library alone, with its reason} -body {
    set fa sky130_fd_sc_hd__fa_1
    with_left_out [list reduced [list tt_025C_1v80 [list $fa {a reason}]]] {
        list [expr {$fa in [strand::flow::library_cells reduced tt_025C_1v80]}] \
            [expr {$fa in [strand::flow::library_cells reduced tt_100C_1v80]}] \
            [expr {$fa in [strand::flow::library_cells reduced]}] \
            [llength [strand::flow::library_cells reduced tt_025C_1v80]] [strand::flow::left_out_at reduced tt_025C_1v80]
    }
} -result {0 1 1 7 {sky130_fd_sc_hd__fa_1 {a reason}}}
test flow-left-out-2 {a cell left out of a library that does not hold it fails} -body {
    with_left_out {reduced {tt_025C_1v80 {sky130_fd_sc_hd__dfxtp_1 {a reason}}}} {
        strand::flow::library_cells reduced tt_025C_1v80
    }
} -returnCodes error -result {flow: sky130_fd_sc_hd__dfxtp_1 is left out of the reduced library at tt_025C_1v80, but the library does not hold it}
test flow-left-out-3 {a cell left out with no reason fails} -body {
    with_left_out {reduced {tt_025C_1v80 {sky130_fd_sc_hd__fa_1 { }}}} {
        strand::flow::left_out_at reduced tt_025C_1v80
    }
} -returnCodes error -result {flow: sky130_fd_sc_hd__fa_1 is left out of the reduced library at tt_025C_1v80 with no reason}
test flow-left-out-4 {a garbled list of cells left out fails} -body {
    with_left_out {reduced {tt_025C_1v80 {sky130_fd_sc_hd__fa_1}}} {
        strand::flow::left_out_at reduced tt_025C_1v80
    }
} -returnCodes error -result {flow: the cells left out of the reduced library at tt_025C_1v80 are not pairs of a cell and its reason}
test flow-left-out-5 {the committed rc libraries hold every default cell and name none left out} -body {
    set out {}
    foreach corner {tt_025C_1v80 tt_100C_1v80} {
        set f [open [file join [strand::root] liberty rc $corner strand_hd.lib]]; set text [read $f]; close $f
        set written [regexp -all -inline -line {^    cell \("([^"]+)"\)} $text]
        lappend out [expr {[lsort [lmap {all c} $written {set c}]] eq [lsort $strand::flow::cells]}] [string match "* Left out: *" $text]
    }
    set out
} -result {1 0 1 0}

cleanupTests
