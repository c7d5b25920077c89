lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here cases liberty_records.tcl]
source [file join $here cases tristate_records.tcl]
set corner [strand::corner::load tt_025C_1v80]
set hand [tristate_case_record]

# Z detection
# An output is Z when it reads 1 pulled up (above 90% of VDD, 1.62 V) and 0 pulled down (below
# 10%, 0.18 V).
test tristate-1.1 {pulled up: just past 90% of VDD is Z, just inside is X} -body {
    list [strand::logic::state 1.6201 0.0 1.8 1] [strand::logic::state 1.6199 0.0 1.8 1]
} -result {Z X}
test tristate-1.2 {pulled down: just past 10% of VDD is Z, just inside is X} -body {
    list [strand::logic::state 1.8 0.1799 1.8 1] [strand::logic::state 1.8 0.1801 1.8 1]
} -result {Z X}
test tristate-1.3 {a node that follows both pulls is Z only on an output pin} -body {
    list [strand::logic::state 1.79 0.01 1.8 1] [strand::logic::state 1.79 0.01 1.8 0]
} -result {Z X}

# the disable delay's 10% move
test tristate-2.1 {the target: 10% of VDD from the driven level under the pull, away from its rail} -body {
    list [format %.6g [strand::tristate::target 0.125 0 1.8]] [format %.6g [strand::tristate::target 1.417 1 1.8]]
} -result {0.305 1.237}
test tristate-2.2 {driving 0: just past the target has moved, just inside has not} -body {
    list [strand::tristate::moved 0.125 0.3051 0 1.8] [strand::tristate::moved 0.125 0.3049 0 1.8]
} -result {1 0}
test tristate-2.3 {driving 1: just past the target has moved, just inside has not} -body {
    list [strand::tristate::moved 1.417 1.2369 1 1.8] [strand::tristate::moved 1.417 1.2371 1 1.8]
} -result {1 0}
test tristate-2.4 {a driven level that is neither 0 nor 1, or a level that is not a number, fails} -body {
    list [catch {strand::tristate::target 0.1 Z 1.8} m1] $m1 [catch {strand::tristate::moved 0.1 0.3x 0 1.8} m2] $m2
} -result {1 {tristate: driven level 'Z' is neither 0 nor 1} 1 {tristate: level '0.3x' is not a number}}

# judging a job's levels
test tristate-3.1 {disable: a driven level just inside 35% of VDD from its rail is driven; just past is a hard fault} -body {
    list [strand::tristate::judge_disable 0.6299 0.9 0 1.8] [lindex [strand::tristate::judge_disable 0.6301 0.9 0 1.8] 0] \
        [strand::tristate::judge_disable 1.1701 0.9 1 1.8] [lindex [strand::tristate::judge_disable 1.1699 0.9 1 1.8] 0]
} -result {{} 1 {} 1}
test tristate-3.2 {disable: an output that ends short of its target is retried (not hard)} -body {
    strand::tristate::judge_disable 0.125 0.3049 0 1.8
} -result {0 {the output ends at 0.3049 V, short of 0.305 V (10% of VDD from its driven level 0.125 V)}}
test tristate-3.3 {enable: a start just inside 2% of VDD of the held rail floats; just past is a hard fault} -body {
    list [strand::tristate::judge_enable 1.7641 0.01 0 1.8] [strand::tristate::judge_enable 1.7639 0.01 0 1.8] \
        [strand::tristate::judge_enable 0.0359 1.79 1 1.8] [lindex [strand::tristate::judge_enable 0.0361 1.79 1 1.8] 0]
} -result {{} {1 {the output starts at 1.764 V, not within 0.036 V of the rail 1.8 V it is held at: it does not float (Z) before the enable edge}} {} 1}
test tristate-3.4 {enable: an end just past 2% of VDD from the driven rail is retried} -body {
    list [strand::tristate::judge_enable 1.8 0.0359 0 1.8] [lindex [strand::tristate::judge_enable 1.8 0.0361 0 1.8] 0]
} -result {{} 0}

# arcs, index and tables
test tristate-4.1 {arcs: the enabling value of TE_B and the level each state drives} -body {
    lmap a [strand::tristate::arcs $hand] {list [dict get $a type] [dict get $a when] [dict get $a en] [dict get $a driven]}
} -result {{three_state_enable !A 0 0} {three_state_disable !A 0 0} {three_state_enable A 0 1} {three_state_disable A 0 1}}
test tristate-4.2 {arcs: a truth table where the output is not Z with the enable input off fails} -body {
    strand::tristate::arcs [dict replace $hand truth {Z {0 0 1 Z}}]
} -returnCodes error -result {tristate: sky130_fd_sc_hd__ebufn_4 TE_B -> Z three_state_enable !A: the truth table gives Z = 0 with TE_B = 0 and 0 with TE_B = 1, not a driven level and Z}
test tristate-4.3 {arcs: a record without three_state_arcs fails} -body {
    strand::tristate::arcs [dict remove $hand three_state_arcs]
} -returnCodes error -result {tristate: the record has no three_state_arcs (run logic and arcs first)}

set g_small [dict create related A pin Z sense positive_unate index_1 {0.01 1.5} index_2 {0.0005 0.2}]
set g_big [dict create related TE_B pin Z sense negative_unate index_1 {0.01 0.1 1.5} index_2 {0.0005 0.01 0.2}]
test tristate-4.4 {index: the output's timing group with the most points, in both orders} -body {
    list [strand::tristate::index [dict replace $hand groups [list $g_small $g_big]] $corner Z] \
        [strand::tristate::index [dict replace $hand groups [list $g_big $g_small]] $corner Z]
} -result [lrepeat 2 {index_1 {0.01 0.1 1.5} index_2 {0.0005 0.01 0.2} from timing}]
test tristate-4.5 {index: with no timing group for the output, the own 7 x 7 grid up to max_capacitance} -body {
    set ix [strand::tristate::index [dict replace $hand groups [list [dict replace $g_big pin Y]]] $corner Z]
    list [dict get $ix from] [llength [dict get $ix index_1]] [lindex [dict get $ix index_1] end] \
        [llength [dict get $ix index_2]] [lindex [dict get $ix index_2] 0] [lindex [dict get $ix index_2] end]
} -result {own 7 1.5 7 0.0005 0.22}
test tristate-4.6 {index: no group and no max_capacitance fails} -body {
    strand::tristate::index [dict remove $hand max_capacitance] $corner Z
} -returnCodes error -result {tristate: sky130_fd_sc_hd__ebufn_4: no timing group and no max_capacitance for Z (run timing first)}

# two states of one disable group
proc two_states {first second} {
    set arcs {}
    foreach w {!A A} tab [list $first $second] {
        lappend arcs [dict create arc [dict create related TE_B pin Z type three_state_disable sense positive_unate \
            when $w sdf_cond x] tables [dict create cell_rise $tab rise_transition 0.0]]
    }
    return [strand::tristate::tables_of $arcs {index_1 {0.01 1.5} index_2 {0.0005 0.2}}]
}
test tristate-4.7 {tables: each state's table, and a group without when of the largest entries, in both orders} -body {
    set a [two_states {{0.1 0.4} {0.3 0.2}} {{0.2 0.3} {0.1 0.5}}]
    set b [two_states {{0.2 0.3} {0.1 0.5}} {{0.1 0.4} {0.3 0.2}}]
    list [llength $a] [lmap t $a {dict get $t when}] [dict get [lindex $a 2] cell_rise] [dict get [lindex $b 2] cell_rise] \
        [dict get [lindex $a 2] rise_transition]
} -result {3 {!A A {}} {{0.2 0.4} {0.3 0.5}} {{0.2 0.4} {0.3 0.5}} 0.0}
test tristate-4.8 {the disable transition is 0} -body {
    strand::tristate::disable_transition
} -result 0.0

# job lines
set harc [lindex [strand::tristate::arcs $hand] 0]
set darc [lindex [strand::tristate::arcs $hand] 3]
test tristate-5.1 {an enable job holds the output at the other rail with 1 mS until the ramp starts at 20 ps} -body {
    lassign [strand::tristate::enable_job $hand $corner j $harc 0.01 0.001 0] lines names
    list $names [lsearch -inline $lines {alter @vgpull*}] [lsearch -inline $lines {alter @vrpull*}] \
        [lsearch -inline $lines {alter rout*}] [lsearch -inline $lines {alter @vi_te_b*}] [lsearch -inline $lines {stop *}]
} -result {{dl tt vs ve} {alter @vgpull[pwl] = [ 0 0.001 1e-11 0.001 2e-11 0 ]} {alter @vrpull[pwl] = [ 0 1.8 1 1.8 ]} {alter rout = 1e+12} {alter @vi_te_b[pwl] = [ 0 1.8 2e-11 1.8 3.66667e-11 0 ]} {stop when v(z) < 0.018}}
test tristate-5.2 {a disable job pulls with 10 kOhm to the other rail; its target is 10% of VDD from the start} -body {
    lassign [strand::tristate::disable_job $hand $corner j $darc 0.01 0.001 0] lines names
    list $names [lsearch -inline $lines {alter @vgpull*}] [lsearch -inline $lines {alter @vrpull*}] \
        [lsearch -inline $lines {alter @vi_te_b*}] [lsearch -inline $lines {let vt*}] [lsearch -inline $lines {meas tran dd*}] \
        [lsearch -inline $lines {stop *}]
} -result {{dd v0 ve} {alter @vgpull[pwl] = [ 0 0.0001 1 0.0001 ]} {alter @vrpull[pwl] = [ 0 0 1 0 ]} {alter @vi_te_b[pwl] = [ 0 0 2e-11 0 3.66667e-11 1.8 ]} {let vt = v0 + -0.18} {meas tran dd trig v(te_b) val=0.9 rise=1 targ v(z) val=$&vt fall=1} {stop when v(z) < 0.018}}
test tristate-5.3 {a Z capacitance job joins the source, with no load and no pull} -body {
    lassign [strand::tristate::zcap_job $hand $corner j Z {A 1 TE_B 1} fall] lines names
    list $names [lrange $lines 0 6]
} -result {q {{alter @vi_a[pwl] = [ 0 1.8 1 1.8 ]} {alter @vi_te_b[pwl] = [ 0 1.8 1 1.8 ]} {alter cload = 0} {alter @vgpull[pwl] = [ 0 0 1 0 ]} {alter @vrpull[pwl] = [ 0 0 1 0 ]} {alter rout = 0.001} {alter @vout[pwl] = [ 0 1.8 2e-11 1.8 1.03333e-10 0 ]}}}

# the kit's ebufn_4 in ngspice
# The truth table is by hand (Z = A where TE_B = 0, else Z), as `strand-scout function ebufn_4`
# derives it. The 2 x 2 index comes as a timing group.
proc ebufn_results {} {
    global corner ebufn_rec ebufn_check
    if {[info exists ebufn_check]} return
    set kit [dict get [strand::corner::kit] spice]
    set r [strand::ccc::build [strand::netlist::read sky130_fd_sc_hd__ebufn_4 $kit]]
    dict set r truth {Z {0 Z 1 Z}}
    set r [strand::arcs::find $r]
    dict set r groups [list [dict create related A pin Z sense positive_unate index_1 {0.01 1.5} index_2 {0.0005 0.2}]]
    set ebufn_rec [lindex [strand::tristate::run [list $r] $corner] 0]
    set ebufn_check [strand::tristate::disable_check $ebufn_rec $corner {0.01 1.5}]
}

test tristate-6.1 {ebufn_4: six three-state tables on the timing group's index, zcap of Z} -body {
    ebufn_results
    list [llength [dict get $ebufn_rec tristate_tables]] [dict get $ebufn_rec tristate_index] \
        [lsort [dict keys [dict get $ebufn_rec zcap Z]]] \
        [lmap t [dict get $ebufn_rec tristate_tables] {list [dict get $t type] [dict get $t when] [lsort [dict keys [dict filter $t key cell_* *_transition]]]}]
} -result {6 {Z {index_1 {0.01 1.5} index_2 {0.0005 0.2} from timing}} {capacitance fall rise} {{three_state_enable !A {cell_fall fall_transition}} {three_state_enable A {cell_rise rise_transition}} {three_state_enable {} {cell_fall cell_rise fall_transition rise_transition}} {three_state_disable !A {cell_rise rise_transition}} {three_state_disable A {cell_fall fall_transition}} {three_state_disable {} {cell_fall cell_rise fall_transition rise_transition}}}}

# Enable delays, enable transitions and disable delays grow with the load, as the disable
# pull's 10 kOhm into 0.2 pF is 2 ns. Z's capacitance lies between 1 fF and 20 fF, being the
# output drains and, through the devices left conducting, the stack node behind them.
test tristate-6.2 {ebufn_4: every table grows with the load; zcap within 1 fF and 20 fF} -body {
    ebufn_results
    set bad {}
    foreach t [dict get $ebufn_rec tristate_tables] {
        foreach k {cell_rise cell_fall rise_transition fall_transition} {
            if {![dict exists $t $k] || [llength [dict get $t $k]] == 1} continue
            foreach row [dict get $t $k] {
                if {!([lindex $row 1] > [lindex $row 0])} { lappend bad "[dict get $t type] [dict get $t when] $k $row" }
            }
        }
    }
    dict for {k c} [dict get $ebufn_rec zcap Z] { if {!($c > 0.001 && $c < 0.02)} { lappend bad "zcap $k $c" } }
    set bad
} -result {}

# A second deck holds the output at the disable target and finds when the cell's current falls
# to what the 10 kOhm pull carries there. That time must match the disable delay at the least
# load within 5% or 2 ps.
test tristate-6.3 {ebufn_4: the current-stop deck agrees with the disable delay within 5% or 2 ps} -body {
    ebufn_results
    set bad {}
    foreach c $ebufn_check {
        if {[dict get $c share] > 1.0} {
            lappend bad [format "%s at slew %g ns: disable delay %.4g ns, current stops at %.4g ns (%.2f of the bound)" \
                [dict get $c when] [dict get $c slew] [dict get $c delay] [dict get $c current] [dict get $c share]]
        }
    }
    list [llength $ebufn_check] $bad
} -result {4 {}}

test tristate-6.4 {the check of a record without disable arcs fails} -body {
    strand::tristate::current_stop [dict replace $hand three_state_arcs \
        [lmap a [dict get $hand three_state_arcs] {expr {[dict get $a type] eq "three_state_enable" ? $a : [continue]}}]] $corner 0.01
} -returnCodes error -result {tristate: sky130_fd_sc_hd__ebufn_4 has no disable arc}

test tristate-6.5 {a record without three-state arcs passes through the stage unchanged, running nothing} -body {
    set inv [lindex [liberty_case_records] 0]
    expr {[strand::tristate::run [list $inv] $corner] eq [list $inv]}
} -result 1

cleanupTests
