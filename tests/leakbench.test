lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require strandbench
package require tcltest 2.5
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]
set kit [strand::corner::kit]
set c25 [strand::corner::load tt_025C_1v80]
set a21 [strand::ccc::build [strand::netlist::read sky130_fd_sc_hd__a2111oi_1 [dict get $kit spice]]]
set inv [strand::ccc::build [strand::netlist::read sky130_fd_sc_hd__inv_1 [dict get $kit spice]]]

# the bound and the share
# Values are in nW, so 5 pA x VDD at 1.8 V is 0.009 nW.

test leakbench-1.1 {unequal written and fresh in both orders: the bound follows the fresh value} -body {
    list [format %.4f [strand::leakbench::share 1.2 1.0 1.8]] [format %.4f [strand::leakbench::share 1.0 1.2 1.8]]
} -result {6.6667 5.5556}
test leakbench-1.2 {the 3% branch: just past fails (share > 1), above and below the fresh value} -body {
    list [expr {[strand::leakbench::share [expr {1.0 + 0.03 * 1.001}] 1.0 1.8] > 1}] \
        [expr {[strand::leakbench::share [expr {1.0 - 0.03 * 1.001}] 1.0 1.8] > 1}]
} -result {1 1}
test leakbench-1.3 {the 3% branch: just inside passes} -body {
    list [expr {[strand::leakbench::share [expr {1.0 + 0.03 * 0.999}] 1.0 1.8] <= 1}] \
        [expr {[strand::leakbench::share [expr {1.0 - 0.03 * 0.999}] 1.0 1.8] <= 1}]
} -result {1 1}
test leakbench-1.4 {the 5 pA x VDD branch: just past fails, above and below the fresh value} -body {
    list [expr {[strand::leakbench::share [expr {1e-4 + 0.009 * 1.001}] 1e-4 1.8] > 1}] \
        [expr {[strand::leakbench::share [expr {0.02 - 0.009 * 1.001}] 0.02 1.8] > 1}]
} -result {1 1}
test leakbench-1.5 {the 5 pA x VDD branch: just inside passes} -body {
    list [expr {[strand::leakbench::share [expr {1e-4 + 0.009 * 0.999}] 1e-4 1.8] <= 1}] \
        [expr {[strand::leakbench::share [expr {0.02 - 0.009 * 0.999}] 0.02 1.8] <= 1}]
} -result {1 1}
test leakbench-1.6 {the bound is the larger branch on either side of 0.3 nW} -body {
    list [format %.5f [strand::leakbench::bound 0.31 1.8]] [format %.5f [strand::leakbench::bound 0.29 1.8]]
} -result {0.00930 0.00900}

test leakbench-2.1 {the worst share, the worst row first or last} -body {
    set a [dict create cell x when A share 0.5]
    set b [dict create cell x when !A share 2.0]
    list [lindex [strand::leakbench::worst [list $a $b]] 0] [dict get [lindex [strand::leakbench::worst [list $b $a]] 1] when]
} -result {2.0 !A}
test leakbench-2.2 {no state to judge fails} -body {
    strand::leakbench::worst {}
} -returnCodes error -result {leakbench: no state to judge}

test leakbench-3.1 {median of an odd count: the middle value} -body {
    strand::leakbench::median {30 10 20 50 40}
} -result 30.0
test leakbench-3.2 {median of an even count: the mean of the two middle values} -body {
    strand::leakbench::median {40 10 30 20}
} -result 25.0
test leakbench-3.3 {the median of no values fails} -body {
    strand::leakbench::median {}
} -returnCodes error -result {leakbench: the median of no values}

# whens as states

test leakbench-4.1 {a when in another order of literals names the same state} -body {
    set in {A1 A2 B1 C1 D1}
    list [strand::leakbench::state_index {!A1&!A2&!B1&!C1&D1} $in t] [strand::leakbench::state_index {D1&!C1&!B1&!A2&!A1} $in t] \
        [strand::leakbench::state_index {(A1 & !D1) & C1 & !B1 & A2} $in t]
} -result {1 1 26}
test leakbench-4.2 {shipped groups in their own order match our states} -body {
    set in {A B}
    set ours [strand::leakbench::by_state [list {when !A&!B value 1.0} {when !A&B value 2.0} {when A&!B value 3.0} {when A&B value 4.0}] $in 1.0 ours 1]
    set ship [strand::leakbench::by_state [list {when B&A value 40} {when !B&A value 30} {when B&!A value 20} {when !B&!A value 10} {when "" value 99}] $in 1e-3 shipped 0]
    lmap i {0 1 2 3} {list [dict get $ours $i value] [dict get $ship $i value]}
} -result {{1.0 0.01} {2.0 0.02} {3.0 0.03} {4.0 0.04}}
test leakbench-4.3 {a when that holds in two states fails} -body {
    strand::leakbench::state_index {!A1&!B1&!C1&!D1} {A1 A2 B1 C1 D1} lib
} -returnCodes error -result {leakbench: lib: when "!A1&!B1&!C1&!D1" holds in 2 input states, not one}
test leakbench-4.4 {a when naming a pin that is not an input fails} -body {
    strand::leakbench::state_index {A&!Y} {A} lib
} -returnCodes error -match glob -result {leakbench: lib: when "A&!Y" cannot be read over the inputs A: *}
test leakbench-4.5 {two groups of one state fail} -body {
    strand::leakbench::by_state [list {when A&!B value 1} {when !B&A value 2}] {A B} 1.0 lib 1
} -returnCodes error -result {leakbench: lib: "A&!B" and "!B&A" name the same input state}
test leakbench-4.6 {a written group without when fails} -body {
    strand::leakbench::by_state [list {when "" value 1}] {A} 1.0 lib 1
} -returnCodes error -result {leakbench: lib: a leakage_power group without when names no state}
test leakbench-4.7 {a group without a numeric value fails} -body {
    strand::leakbench::groups [list {group leakage_power {} {{simple when A} {simple value x}}}] lib
} -returnCodes error -result {leakbench: lib: leakage_power "A" has no single numeric value}
test leakbench-4.8 {leakage_power_unit to nW; a unit that is not a power fails} -body {
    list [strand::leakbench::unit_nw 1nW u] [strand::leakbench::unit_nw 1pW u] [strand::leakbench::unit_nw "10uW" u] \
        [catch {strand::leakbench::unit_nw 1mA u} e] $e
} -result {1.0 0.001 10000.0 1 {leakbench: u: leakage_power_unit '1mA' is not a power unit}}

# missing states and runs

set w2 [dict create 0 {when !A value 0.2} 1 {when A value 2.7}]
set s2 [dict create 0 {when !A value 0.19} 1 {when A value 10.4}]
test leakbench-5.1 {a state without a fresh value fails the bench} -body {
    strand::leakbench::rows inv 2 $w2 [dict create 0 {value 0.2}] $s2 1.8
} -returnCodes error -result {leakbench: inv "A": no fresh run gave this state, so the bench cannot judge it}
test leakbench-5.2 {a state the shipped library lacks fails} -body {
    strand::leakbench::rows inv 2 $w2 [dict create 0 {value 0.2} 1 {value 2.7}] [dict remove $s2 0] 1.8
} -returnCodes error -result {leakbench: inv "!A": the shipped library has no leakage_power for this state}
test leakbench-5.3 {a state the written library lacks fails} -body {
    strand::leakbench::rows inv 2 [dict remove $w2 1] [dict create 0 {value 0.2} 1 {value 2.7}] $s2 1.8
} -returnCodes error -result {leakbench: inv: the judged library has no leakage_power for input state 1 of 2}
test leakbench-5.4 {rows: share against fresh, error against shipped} -body {
    set r [strand::leakbench::rows inv 2 $w2 [dict create 0 {value 0.2} 1 {value 2.0}] $s2 1.8]
    lmap x $r {list [dict get $x when] [format %.3f [dict get $x share]] [format %.2f [dict get $x error_pct]]}
} -result {{!A 0.000 5.26} {A 11.667 74.04}}
test leakbench-5.5 {a shipped library lacking a state fails before any run} -body {
    strand::leakbench::measure [dict replace $c25 shipped [file join $cases leakbench_shipped_missing.lib]] \
        [file join $cases leakbench_inv_1.lib] ""
} -returnCodes error -result {leakbench: sky130_fd_sc_hd__inv_1 "!A": the shipped library has no leakage_power for this state}
test leakbench-5.6 {a fresh run that fails (no device models) fails the bench} -body {
    set ::env(STRAND_QUIET) 1
    strand::leakbench::bench [dict replace $c25 modeltext "* no device models"] [file join $cases leakbench_inv_1.lib] "" 0
} -cleanup { unset ::env(STRAND_QUIET) } -returnCodes error -match glob -result {runner: 2 deck(s) failed:*unknown subckt*}

# one deck a state

test leakbench-6.1 {a2111oi_1: 32 decks, each one .op of its own state at gmin 1e-15} -body {
    set decks [strand::leakbench::decks $a21 $c25]
    set bad {}
    set i 0
    foreach d $decks state [strand::leakage::states $a21] {
        set t [dict get $d text]
        set alters [regexp -all -inline -line {^alter vs[0-9]+ dc = \S+$} $t]
        set want [lmap b [dict get $state bits] {expr {$b ? 1.8 : 0}}]
        set got [lmap a $alters {lindex $a end}]
        if {[dict keys [dict get $d jobs]] ne "s$i" || [regexp -all -line {^op$} $t] != 1 \
                || [regexp -all -line "^echo \"R s$i " $t] != 9 || [regexp -all -line {^echo } $t] != 9 \
                || $got ne $want || ![regexp -line {^\.option gmin=1e-15$} $t] \
                || ![string match "*state [dict get $state when] alone*" [lindex [split $t \n] 0]]} {
            lappend bad $i
        }
        incr i
    }
    list [llength $decks] $bad
} -result {32 {}}

# batch of inv_1's two states

test leakbench-7.1 {inv_1: the committed values against fresh runs; the kit median of two states} -body {
    set ::env(STRAND_QUIET) 1
    set r [strand::leakbench::bench $c25 [file join $cases leakbench_inv_1.lib] "" 0]
    set e1 [expr {100.0 * abs(0.002727792 - 0.0104575) / 0.0104575}]
    set e0 [expr {100.0 * abs(0.0002249426 - 0.0001958) / 0.0001958}]
    list [expr {[dict get $r fresh_worst_share] < 0.1}] \
        [expr {abs([dict get $r kit_median_error_pct] - ($e0 + $e1) / 2) < 1e-9}]
} -cleanup { unset ::env(STRAND_QUIET) } -output {*fresh_worst_share = *kit_median_error_pct = *} -match glob -result {1 1}

# flip-flops

set dff sky130_fd_sc_hd__dfxtp_1
set c100 [strand::corner::load tt_100C_1v80]

# dfxtp_1's record from the first round of the flip-flops, the leakage stage's values in it
proc flop_record {corner} {
    set strand::flow::failed [dict create]
    set recs [strand::flow::sequential_round [list $::dff] $corner 0]
    if {[dict size $strand::flow::failed] > 0} { error "the first round of $::dff failed: [dict values $strand::flow::failed]" }
    return [lindex $recs 0]
}

# when and value pairs of a record's leakage
proc flop_groups {rec} {
    set out {}
    foreach l [dict get $rec leakage] { lappend out [dict get $l when] [format %.10g [dict get $l value]] }
    return $out
}

# A library of dfxtp_1 alone holding GROUPS, in a temporary file.
proc flop_library {groups} {
    set L [list "library (\"leakbench_dfxtp_1\") \{" "    leakage_power_unit : \"1nW\";" \
        "    nom_temperature : 25;" "    nom_voltage : 1.8;" "    cell (\"$::dff\") \{"]
    foreach {when value} $groups {
        lappend L "        leakage_power () \{" "            when : \"$when\";" "            value : $value;" "        \}"
    }
    lappend L "    \}" "\}"
    set f [file tempfile path /tmp/strand_leakbench_flop.lib]
    puts $f [join $L \n]
    close $f
    lappend ::flop_files $path
    return $path
}
set flop_files {}
set env(STRAND_QUIET) 1

test leakbench-8.1 {dfxtp_1: 8 decks, each one .op of its own state with the .nodeset lines of its clock level and stored value} -body {
    set rec [dict get [strand::leakbench::records [list $dff] [dict get $kit spice] $c25] $dff]
    set decks [strand::leakbench::decks $rec $c25]
    set bad {}
    set i 0
    foreach d $decks state [strand::leakage::seq_states $rec] {
        set t [dict get $d text]
        set storage [dict get $rec storage [dict get $state clock] [dict get $state stored]]
        set want [dict values [dict map {node l} $storage {expr {$l ? 1.8 : 0}}]]
        set got [lmap n [regexp -all -inline -line {^\.nodeset v\(xdut\.\S+\)=\S+$} $t] {lindex [split $n =] end}]
        set alters [regexp -all -inline -line {^alter vs[0-9]+ dc = \S+$} $t]
        if {[dict keys [dict get $d jobs]] ne "s$i" || [regexp -all -line {^op$} $t] != 1 \
                || [regexp -all -line {^echo "R s[0-9]+ } $t] != [regexp -all -line "^echo \"R s$i " $t] \
                || $got ne $want || [llength $alters] != 1 || [lindex $alters 0 end] != ([lindex [dict get $state bits] 1] ? 1.8 : 0) \
                || ![string match "*state [dict get $state when] alone (s$i of 8 states)*" [lindex [split $t \n] 0]]} {
            lappend bad $i
        }
        incr i
    }
    list [strand::leakbench::variables $rec] [llength $decks] $bad
} -result {{CLK D Q} 8 {}}

test leakbench-8.2 {dfxtp_1: the stage's 8 states against fresh runs of their own} -body {
    set rec [flop_record $c25]
    set m [strand::leakbench::measure $c25 [flop_library [flop_groups $rec]] ""]
    set rows [dict get $m rows]
    list [llength $rows] [expr {[lmap r $rows {dict get $r when}] eq [lmap l [dict get $rec leakage] {dict get $l when}]}] \
        [lmap r $rows {dict get $r index}] [expr {[dict get $m fresh_worst_share] < 0.1}]
} -result {8 1 {0 1 2 3 4 5 6 7} 1}

test leakbench-8.3 {dfxtp_1: a when without Q's literal holds in two states and fails} -body {
    set groups [flop_groups [flop_record $c25]]
    lset groups 0 "!CLK&!D"
    strand::leakbench::measure $c25 [flop_library $groups] ""
} -returnCodes error -match glob -result "leakbench: /tmp/*, $dff: when \"!CLK&!D\" holds in 2 input states, not one"

test leakbench-8.4 {dfxtp_1: a state the written library lacks fails} -body {
    strand::leakbench::measure $c25 [flop_library [lrange [flop_groups [flop_record $c25]] 0 end-2]] ""
} -returnCodes error -result "leakbench: $dff: the judged library has no leakage_power for input state 7 of 8"

test leakbench-8.5 {dfxtp_1: a state the shipped library lacks fails} -body {
    set groups [flop_groups [flop_record $c25]]
    set shipped [flop_library [lreplace $groups 4 5]]
    strand::leakbench::measure [dict replace $c25 shipped $shipped] [flop_library $groups] ""
} -returnCodes error -result "leakbench: $dff \"!CLK&D&!Q\": the shipped library has no leakage_power for this state"

test leakbench-8.6 {dfxtp_1 at 100 C: the two stored values of one input state swapped fail the share and name a swapped state} -body {
    set groups [flop_groups [flop_record $c100]]
    set pick 0
    set most 0.0
    for {set k 0} {$k < 16} {incr k 4} {
        set d [expr {abs([lindex $groups $k+1] - [lindex $groups $k+3])}]
        if {$d > $most} { set most $d; set pick $k }
    }
    set swapped [lreplace $groups $pick+1 $pick+1 [lindex $groups $pick+3]]
    lset swapped $pick+3 [lindex $groups $pick+1]
    set m [strand::leakbench::measure $c100 [flop_library $swapped] ""]
    list [expr {[dict get $m fresh_worst_share] > 1}] \
        [expr {[dict get $m worst when] in [list [lindex $groups $pick] [lindex $groups $pick+2]]}]
} -result {1 1}

test leakbench-8.7 {dfxtp_1: a fresh state whose stored value is lost fails} -body {
    set rec [dict get [strand::leakbench::records [list $dff] [dict get $kit spice] $c25] $dff]
    set zero [dict get $rec storage 0 0]
    dict set rec storage 0 0 [dict get $rec storage 0 1]
    dict set rec storage 0 1 $zero
    strand::leakbench::fresh [dict create $dff $rec] $c25
} -returnCodes error -match glob -result "leakage: $dff: state !CLK&*: * so the stored value was lost"

unset env(STRAND_QUIET)
foreach path $flop_files { file delete $path }

cleanupTests
