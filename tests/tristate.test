lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require strandbench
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

set g_big [dict create related TE_B pin Z sense negative_unate index_1 {0.01 0.1 1.5} index_2 {0.0005 0.01 0.2}]
test tristate-4.4 {index: the own 7 x 7 grid up to max_capacitance, whatever the data arcs' groups} -body {
    lmap g [list {} [list $g_big]] {
        set ix [strand::tristate::index [dict replace $hand groups $g] $corner Z]
        list [llength [dict get $ix index_1]] [lindex [dict get $ix index_1] 0] [lindex [dict get $ix index_1] end] \
            [llength [dict get $ix index_2]] [lindex [dict get $ix index_2] 0] [lindex [dict get $ix index_2] end]
    }
} -result [lrepeat 2 {7 0.01 1.5 7 0.0005 0.22}]
test tristate-4.6 {index: no max_capacitance fails} -body {
    strand::tristate::index [dict remove $hand max_capacitance] $corner Z
} -returnCodes error -result {tristate: sky130_fd_sc_hd__ebufn_4: no max_capacitance for Z (run timing first)}
test tristate-4.9 {the disable pull is 20 times the output's drive; no drive fails} -body {
    list [strand::tristate::pull $hand Z] [catch {strand::tristate::pull [dict remove $hand drive] Z} m] $m
} -result {100000.0 1 {tristate: sky130_fd_sc_hd__ebufn_4: no drive for Z (run timing first)}}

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
test tristate-5.2 {a disable job pulls with 20 times the drive to the other rail; its target is 10% of VDD from the start} -body {
    lassign [strand::tristate::disable_job $hand $corner j $darc 0.01 0.001 0] lines names
    list $names [lsearch -inline $lines {alter @vgpull*}] [lsearch -inline $lines {alter @vrpull*}] \
        [lsearch -inline $lines {alter @vi_te_b*}] [lsearch -inline $lines {let vt*}] [lsearch -inline $lines {meas tran dd*}] \
        [lsearch -inline $lines {stop *}]
} -result {{dd v0 ve} {alter @vgpull[pwl] = [ 0 1e-05 1 1e-05 ]} {alter @vrpull[pwl] = [ 0 0 1 0 ]} {alter @vi_te_b[pwl] = [ 0 0 2e-11 0 3.66667e-11 1.8 ]} {let vt = v0 + -0.18} {meas tran dd trig v(te_b) val=0.9 rise=1 targ v(z) val=$&vt fall=1} {stop when v(z) < 0.018}}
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
    dict set r max_capacitance {Z 0.2}
    dict set r drive [strand::timing::drives $corner {Z 0.2}]

    # A 2 x 2 index and no refinement keep the run short.
    set keep [list $strand::tristate::points $strand::grid::probe_share]
    set strand::tristate::points 2
    set strand::grid::probe_share 1e9
    set ebufn_rec [lindex [strand::tristate::run [list $r] $corner] 0]
    lassign $keep strand::tristate::points strand::grid::probe_share
    set ebufn_check [strand::tristate::disable_check $ebufn_rec $corner {0.01 1.5}]
}

test tristate-6.1 {ebufn_4: six three-state tables on each group's own index, zcap of Z} -body {
    ebufn_results
    list [llength [dict get $ebufn_rec tristate_tables]] \
        [lmap g [dict get $ebufn_rec tristate_groups] {list [dict get $g type] [dict get $g index_1] [dict get $g index_2]}] \
        [lsort [dict keys [dict get $ebufn_rec zcap Z]]] \
        [lmap t [dict get $ebufn_rec tristate_tables] {list [dict get $t type] [dict get $t when] [lsort [dict keys [dict filter $t key cell_* *_transition]]]}]
} -result {6 {{three_state_enable {0.01 1.5} {0.0005 0.2}} {three_state_disable {0.01 1.5} {0.0005 0.2}}} {capacitance fall rise} {{three_state_enable !A {cell_fall fall_transition}} {three_state_enable A {cell_rise rise_transition}} {three_state_enable {} {cell_fall cell_rise fall_transition rise_transition}} {three_state_disable !A {cell_rise rise_transition}} {three_state_disable A {cell_fall fall_transition}} {three_state_disable {} {cell_fall cell_rise fall_transition rise_transition}}}}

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
# to what the pull carries there. That time must match the disable delay at the least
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

# enable refinement on hand tables
# One enable state on a 2 x 2 index whose entries lie on a plane with four unequal corners. Every
# probe lies on the plane but the midpoint of index_1 at the least load, which is off by SHARE of
# the bound max(5%, 2 ps) of its own value.
proc refine_case {share} {
    set i1 {0.01 1.5}; set i2 {0.0005 0.2}
    set plane {{x1 x2} { expr {0.1 + 0.2 * $x1 + 0.5 * $x2} }}
    set have [dict create]
    set points {}
    foreach x1 $i1 { foreach x2 $i2 { lappend points $x1 $x2 0 } }
    foreach p [strand::grid::probes $i1 $i2] {
        lappend points [dict get $p x1] [dict get $p x2] [expr {[dict get $p kind] eq "m1" && [dict get $p j] == 0}]
    }
    foreach {x1 x2 off} $points {
        set y [apply $plane $x1 $x2]
        if {$off} { set y [expr {$y / (1.0 - $share * 0.05)}] }
        dict set have "c,0" [strand::timing::key $x1 $x2] [dict create cell_rise $y rise_transition [apply $plane $x1 $x2]]
    }
    set group [dict create cell c states {0} index_1 $i1 index_2 $i2 done 0 worst 0.0 full 0 probes {}]
    return [strand::tristate::judge_group $group $have]
}
test tristate-7.1 {enable refinement: a midpoint missing by just past 40% of the bound gains its point} -body {
    set g [refine_case 0.401]
    list [dict get $g done] [dict get $g index_1] [dict get $g index_2]
} -result {0 {0.01 0.755 1.5} {0.0005 0.2}}
test tristate-7.2 {enable refinement: a midpoint missing by just inside 40% of the bound ends the group} -body {
    set g [refine_case 0.399]
    list [dict get $g done] [dict get $g index_1] [format %.3f [dict get $g worst]]
} -result {1 {0.01 1.5} 0.399}

# the RC part of the second measurement, by hand
# 50 kOhm through 10 fF of load and 2 fF of Z is 0.6 ns. From 1.75 V driving 1, or from 0.05 V
# driving 0, the pull moves the output 0.18 V in 0.6 ns x ln(1.75 / 1.57) = 0.6 x 0.108540 ns,
# that is 0.065124 ns.
test tristate-7.3 {the RC part against a hand calculation, both driven levels} -body {
    list [format %.6f [strand::tristate::rc_time 50e3 0.010 0.002 1.75 1 1.8]] \
        [format %.6f [strand::tristate::rc_time 50e3 0.010 0.002 0.05 0 1.8]]
} -result {0.065124 0.065124}
test tristate-7.4 {the RC part from the wrong rail fails, rather than giving a time} -body {
    strand::tristate::rc_time 50e3 0.010 0.002 0.05 1 1.8
} -returnCodes error -result {tristate: the driven level 0.05 V lies within the move of the other rail}
test tristate-7.5 {a missing or zero Z capacitance fails the second measurement, never a zero} -body {
    set stop {v0 1.75 i0 2e-5 q 5e-15 tx 1e-10}
    list [catch {strand::tristate::second_delay 50e3 0.01 $stop {} 1 1.8} m1] $m1 \
        [catch {strand::tristate::second_delay 50e3 0.01 $stop {cz 0.0} 1 1.8} m2] $m2
} -result {1 {tristate: no Z capacitance over the disable move, so the second measurement cannot be made} 1 {tristate: Z capacitance 0.0 pF is not positive, so the pull's time cannot be known}}
test tristate-7.6 {the second measurement adds the stop time by charge to the RC part} -body {
    # stop at q / i0 - tx = 2.5e-10 - 1e-10 = 0.15 ns, RC part 0.065124 ns with cz 2 fF
    format %.6f [strand::tristate::second_delay 50e3 0.01 {v0 1.75 i0 2e-5 q 5e-15 tx 1e-10} {cz 2e-15} 1 1.8]
} -result 0.215124

# each driver with its own pull
# ebufn_1 and ebufn_4 at their own max_capacitance and drive. The driven level under the pull
# lies within 6% of VDD of its rail for both, and the 1x driver gets the larger pull.
proc pull_case {cell} {
    global corner
    set r [lindex [strand::flow::logic [list $cell] $corner] 0]
    set r [dict get [strand::timing::loads [list $r] $corner] recs]
    set r [lindex $r 0]
    set items {}
    foreach a [strand::tristate::arcs $r] {
        if {[dict get $a type] ne "three_state_disable"} continue
        lappend items [dict create kind disable rec $r arc $a slew 0.05 load 0.01]
    }
    set out [list [strand::tristate::pull $r Z]]
    foreach it $items m [strand::tristate::simulate $corner $items "pull test"] {
        set rail [expr {[dict get $it arc driven] ? 1.8 : 0.0}]
        lappend out [expr {abs([dict get $m v0] - $rail) < 0.06 * 1.8}]
    }
    return $out
}
test tristate-7.7 {ebufn_1 and ebufn_4 each hold their driven level near the rail under their own pull} -body {
    set p1 [pull_case sky130_fd_sc_hd__ebufn_1]
    set p4 [pull_case sky130_fd_sc_hd__ebufn_4]
    list [lrange $p1 1 end] [lrange $p4 1 end] [expr {[lindex $p1 0] > 2.5 * [lindex $p4 0]}]
} -result {{1 1} {1 1} 1}

# the second measurement against the committed library
# The record takes the cell's logic, the library's max_capacitance as the bench does, and the
# disable tables written at 25 C.
proc library_record {} {
    global corner
    set libfile [file join [strand::root] liberty plain tt_025C_1v80 strand_hd.lib]
    set lib [strand::bench::read_liberty $libfile]
    set r [lindex [strand::flow::logic [list sky130_fd_sc_hd__ebufn_4] $corner] 0]
    set cz [dict get [strand::bench::output_caps $lib capacitance] sky130_fd_sc_hd__ebufn_4 Z]
    set cap [expr {[dict get [strand::bench::output_caps $lib] sky130_fd_sc_hd__ebufn_4 Z] - $cz}]
    dict set r max_capacitance Z $cap
    dict set r drive [strand::timing::drives $corner [dict create Z $cap]]

    # The written loads are the net's total, Z's own capacitance included.
    set tables {}
    foreach g [strand::bench::timing_groups $lib] {
        if {[dict get $g cell] ne "sky130_fd_sc_hd__ebufn_4" || [dict get $g type] ne "three_state_disable"} continue
        lappend tables [dict replace $g index_2 [lmap v [dict get $g index_2] {expr {$v - $cz}}]]
    }
    dict set r tristate_tables $tables
    return $r
}
proc second_check {where} {
    set out {}
    foreach c [strand::tristate::disable_second [library_record] $::corner $where] {
        lappend out [dict get $c when] [expr {[dict get $c share] <= 1.0 ? "agrees" : [format "%.2f of the bound" [dict get $c share]]}]
    }
    return $out
}
test tristate-8.1 {the second measurement agrees with each disable group at its least slew and greatest load} -body {
    second_check corner
} -result {!A agrees A agrees}
test tristate-8.2 {the second measurement agrees with each disable group at the middle of both axes} -body {
    second_check middle
} -result {!A agrees A agrees}

# the point where the data arcs' index failed the enable groups
# A signoff trial on the data arcs' index found TE_B to Z when A, rise transition, 7.1% off at
# 1.288 ns and 0.97 fF outside the cell. The written table, read at that load plus Z's own
# capacitance, must now hold within 5% or 2 ps of a direct run there.
test tristate-8.3 {the enable table when A at 1.288 ns and 0.97 fF agrees with a direct run, delay and transition} -body {
    set libfile [file join [strand::root] liberty plain tt_025C_1v80 strand_hd.lib]
    set lib [strand::bench::read_liberty $libfile]
    set cz [dict get [strand::bench::output_caps $lib capacitance] sky130_fd_sc_hd__ebufn_4 Z]
    set rec [library_record]
    set g [lindex [lmap g [strand::bench::timing_groups $lib] {
        expr {[dict get $g cell] eq "sky130_fd_sc_hd__ebufn_4" && [dict get $g type] eq "three_state_enable" && [dict get $g when] eq "A" ? $g : [continue]}
    }] 0]
    set arc [lindex [lmap a [strand::tristate::arcs $rec] {
        expr {[dict get $a type] eq "three_state_enable" && [dict get $a when] eq "A" ? $a : [continue]}
    }] 0]
    set r [lindex [strand::tristate::simulate $corner [list [dict create kind enable rec $rec arc $arc slew 1.288 load 0.00097]] "enable trial point"] 0]
    set v [strand::tristate::values $arc $r [dict get [strand::timing::thresholds $corner] derate]]
    set out {}
    foreach k {cell_rise rise_transition} {
        set t [strand::grid::bilinear [dict get $g index_1] [dict get $g index_2] [dict get $g $k] 1.288 [expr {0.00097 + $cz}]]
        lappend out $k [expr {abs($t - [dict get $v $k]) <= [strand::grid::bound [dict get $v $k]]}]
    }
    set out
} -result {cell_rise 1 rise_transition 1}

cleanupTests
