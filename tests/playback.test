lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require strandbench
package require tcltest 2.5
namespace import ::tcltest::*

set corner [strand::corner::load tt_025C_1v80]
set env(STRAND_QUIET) 1

# A cell by hand: A drives n through one component and n drives Y through another. B is a side
# input of the second.
set arcA [dict create related A pin Y state {B 0} when !B sense positive_unate type combinational]
set arcB [dict create related B pin Y state {A 0} when !A sense negative_unate type combinational]
set rec [dict create cell sky130_fd_sc_hd__nokit_1 text "" arcs [list $arcA $arcB] \
    cccs {{nodes n devices {X0 X1} gates A drives n} {nodes {Y m} devices {X2 X3 X4} gates {n B} drives Y}} \
    max_capacitance {Y 0.05}]

test playback-path-1 {the nets an arc crosses: its input, and the nodes on its path, not a side input} -body {
    list [lmap net {A n m Y B} {strand::playback::crosses $rec $arcA $net}] \
        [lmap net {A n m Y B} {strand::playback::crosses $rec $arcB $net}]
} -result {{1 1 1 1 0} {0 0 1 1 1}}

test playback-corners-1 {the four corners of an arc's grid, and an output with no max_capacitance} -body {
    list [strand::playback::corners $corner $rec $arcB] [catch {strand::playback::corners $corner [dict remove $rec max_capacitance] $arcB} m] $m
} -result {{{0.01 0.0005} {0.01 0.05} {1.5 0.0005} {1.5 0.05}} 1 {playback: sky130_fd_sc_hd__nokit_1: no max_capacitance of Y}}

test playback-compare-1 {a delay just past and just inside max(5%, 2 ps), at both parts, and the worst of two in both orders} -body {
    set ref {cell_rise 0.1 cell_fall 0.02 rise_transition 0.1 fall_transition 0.1}
    set out {}
    # 5% of 0.1 ns is 5 ps, and the 2 ps floor holds for 0.02 ns
    foreach {rise fall} {0.10505 0.02 0.10495 0.02 0.1 0.02202 0.1 0.02198} {
        lappend out [expr {[lindex [strand::playback::compare $ref [dict replace $ref cell_rise $rise cell_fall $fall]] 0] > 1}]
    }
    lappend out [lindex [strand::playback::compare $ref [dict replace $ref cell_rise 0.103 cell_fall 0.021]] 1]
    lappend out [lindex [strand::playback::compare $ref [dict replace $ref cell_rise 0.101 cell_fall 0.0215]] 1]
} -result {1 0 1 0 cell_rise cell_fall}

test playback-compare-2 {a candidate that did not trigger, and a reference that did not, or lacks a kind} -body {
    set ref {cell_rise 0.1 cell_fall 0.02}
    list [strand::playback::compare $ref {notrigger {cr {Error: measure  cr  trig(TARG) : out of interval}}}] \
        [catch {strand::playback::compare {notrigger {cr x}} $ref} a] $a \
        [catch {strand::playback::compare {cell_rise 0.1} $ref} b] $b
} -result {{notrigger {cr did not trigger: Error: measure  cr  trig(TARG) : out of interval}} 1 {playback: the full extraction did not trigger: cr x} 1 {playback: the reference has no cell_fall}}

# The order search with the simulation stubbed: each candidate's delay error is a share of the
# bound given per net and order, and a share of "silent" does not trigger.
proc stub_run {errors} {
    set ::stub_errors $errors
    rename ::strand::playback::simulate ::strand::playback::real_simulate
    proc ::strand::playback::simulate {corner items label} {
        set out {}
        foreach it $items {
            set ref [dict create cell_rise 0.1 cell_fall 0.1 rise_transition 0.05 fall_transition 0.05]
            if {[dict get $it variant] eq "full"} { lappend out $ref; continue }
            lassign [dict get $it variant] net k
            set share [dict get $::stub_errors $net $k]
            if {$share eq "silent"} {
                lappend out {notrigger {cr {Error: measure  cr  trig(TARG) : out of interval}}}
                continue
            }
            lappend out [dict replace $ref cell_rise [expr {0.1 * (1 + 0.05 * $share)}]]
        }
        return $out
    }
}
proc stub_undo {} {
    rename ::strand::playback::simulate {}
    rename ::strand::playback::real_simulate ::strand::playback::simulate
}

test playback-orders-1 {a net meeting half the bound only at k = 2 takes 2, one that never meets it ends at full size, a silent candidate falls short} -setup {
    stub_run {n {1 0.8 2 0.4 3 0.45} m {1 0.9 2 0.7 3 0.6} Y {1 silent 2 0.1}}
} -body {
    set o [strand::playback::orders $corner $rec {n {2 5} m {2 4} Y {3 7}} {list netlist}]
    list [dict get $o n k] [dict get $o n full] [dict get $o m k] [dict get $o m full] [format %.2f [dict get $o m share]] \
        [dict get $o Y k] [lindex [dict get $o Y tried] 0]
} -cleanup stub_undo -result {2 0 3 1 0.60 2 {1 {A->Y "!B" at slew 0.01 ns, load 0.0005 pF: cr did not trigger: Error: measure  cr  trig(TARG) : out of interval}}}

test playback-orders-2 {a candidate at full size that does not trigger is an error naming the net} -setup {
    stub_run {n {1 0.8 2 silent}}
} -body {
    strand::playback::orders $corner $rec {n {2 2}} {list netlist}
} -cleanup stub_undo -returnCodes error -match glob -result {playback: sky130_fd_sc_hd__nokit_1: net n at full size did not trigger: A->Y*}

# one real deck: an inverter job that switches beside one whose load is too large to switch
test playback-deck-1 {a job that cannot switch is recorded short, and the other job in its deck keeps its result} -setup {
    set cache [file join [file dirname [strand::root]] strand_cache_[pid]]
    set env(STRAND_CACHE) $cache
} -body {
    set strand::flow::netlist plain
    set r [lindex [strand::flow::logic sky130_fd_sc_hd__inv_1 $corner] 0]
    set arc [lindex [dict get $r arcs] 0]
    set lines {}
    set jobs [dict create]
    # j2's window is made for a driver a million times stronger than inv_1, at 1 pF
    foreach {name load drive} {j1 0.002 {} j2 1.0 1e-3} {
        set job $r
        if {$drive ne ""} { dict set job drive Y $drive }
        lassign [strand::playback::job $corner $job [dict create rec $job arc $arc slew 0.05 load $load] $name 0] l n
        lappend lines {*}$l
        dict set jobs $name $n
    }
    set deck [dict create name "inverter playback" text [strand::timing::arc_item_deck $corner $r Y "test" $lines] jobs $jobs tagged 1]
    set res [lindex [strand::runner::run [list $deck]] 0]
    list [expr {[dict get $res j1 cr] > 0}] [dict exists $res j2 notrigger] [string match "meas tran * failed!" [lindex [dict get $res j2 notrigger] 1]]
} -cleanup { file delete -force $cache; unset env(STRAND_CACHE) } -result {1 1 1}

test playback-points-1 {the playback's points are off the grid in both axes and one lies in each axis's last interval, on a table whose corners differ} -body {
    set strand::bench::state $strand::playbench::seed
    set i1 {0.01 0.05 0.2 1.5}
    set i2 {0.0005 0.002 0.01 0.04 0.1}
    set pts [strand::bench::unseen_points $i1 $i2]
    set ok 1
    foreach p $pts {
        if {[lindex $p 0] in $i1 || [lindex $p 1] in $i2} { set ok 0 }
    }
    list $ok [expr {[lindex $pts 0 0] > 0.2}] [expr {[lindex $pts 1 1] > 0.04}]
} -result {1 1 1}

test playback-bench-1 {a judged cell with no reduced netlist fails the bench by name} -setup {
    set ::playbench_folder [makeDirectory playbench]
    rename strand::playbench::reduced_file saved_reduced_file
    proc strand::playbench::reduced_file {cell} { return [file join $::playbench_folder $cell.chosen.spice] }
    close [open [file join $::playbench_folder sky130_fd_sc_hd__inv_1.chosen.spice] w]
    set saved [expr {[info exists ::env(STRAND_BENCH_CELLS)] ? $::env(STRAND_BENCH_CELLS) : ""}]
    set ::env(STRAND_BENCH_CELLS) ""
} -body {
    list [catch {strand::playbench::bench [strand::corner::load tt_025C_1v80] \
        [file join [strand::root] liberty sample plain tt_025C_1v80 strand_hd.lib] ""} m] $m
} -cleanup {
    rename strand::playbench::reduced_file {}
    rename saved_reduced_file strand::playbench::reduced_file
    set ::env(STRAND_BENCH_CELLS) $saved
    removeDirectory playbench
} -result {1 {playback: no reduced netlist build/reduced/<cell>.chosen.spice of sky130_fd_sc_hd__a2111oi_1, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__mux2i_2, sky130_fd_sc_hd__nand2_1 (bin/strand-scout reduce)}}

cleanupTests
