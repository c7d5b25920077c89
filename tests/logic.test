lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require strandbench
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
# corner by hand
set corner [dict create name tt_025C_1v80 section tt \
    models [file join $pdk sky130A libs.tech combined sky130.lib.spice] vdd 1.8 temp 25]

test level-1 {levels just past 10% and 90% of VDD} -body {
    lmap v {0.0 0.179 0.181 0.9 1.619 1.621 1.8} { strand::logic::level $v 1.8 }
} -result {0 0 X X X 1 1}

test level-2 {levels scale with VDD} -body {
    lmap v {0.119 0.121 1.079 1.081} { strand::logic::level $v 1.2 }
} -result {0 X X 1}

test level-3 {a voltage that is not a number fails} -body {
    strand::logic::level nan-ish 1.8
} -returnCodes error -match glob -result {*not a number*}

test level-4 {states from the two pulls: driven, Z on an output, X} -body {
    list [strand::logic::state 1.79 1.78 1.8 1] [strand::logic::state 0.01 0.0 1.8 1] \
        [strand::logic::state 1.79 0.01 1.8 1] [strand::logic::state 1.79 0.01 1.8 0] \
        [strand::logic::state 0.7 0.69 1.8 1] [strand::logic::state 1.79 0.7 1.8 1]
} -result {1 0 Z X X X}

# four records and their results, run once
proc results {} {
    global kit here corner logic_recs logic_res
    if {[info exists logic_res]} return
    set logic_recs [dict create]
    foreach {key cell file} [list \
            a2111oi sky130_fd_sc_hd__a2111oi_1 $kit \
            inv sky130_fd_sc_hd__inv_1 $kit \
            fight logic_fight [file join $here cases logic_fight.spice] \
            floating logic_floating [file join $here cases logic_floating.spice]] {
        dict set logic_recs $key [strand::ccc::build [strand::netlist::read $cell $file]]
    }
    set decks [lmap key [dict keys $logic_recs] {strand::logic::deck [dict get $logic_recs $key] $corner}]
    set out [strand::runner::run $decks -label "logic.test"]
    set logic_res [dict create]
    foreach key [dict keys $logic_recs] r $out { dict set logic_res $key $r }
}

test logic-1 {a2111oi_1: the function means what the shipped one means} -body {
    results
    set r [strand::logic::apply [dict get $logic_recs a2111oi] $corner [dict get $logic_res a2111oi]]
    set inputs [dict get $r inputs]
    list [dict get $r function Y] [dict get $r three_state Y] \
        [expr {[strand::function::table [dict get $r function Y] $inputs] eq \
               [strand::function::table {!((A1&A2)|B1|C1|D1)} $inputs]}] \
        [expr {[strand::function::table [dict get $r function Y] $inputs] eq \
               [strand::function::table {(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)} $inputs]}]
} -result {{(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)} {} 1 1}

test logic-2 {a2111oi_1, A1=A2=1: Y is 0, the stack nodes sit between the levels and are not read (DR-1)} -body {
    results
    set r [strand::logic::apply [dict get $logic_recs a2111oi] $corner [dict get $logic_res a2111oi]]
    # vector 24, A1 and A2 high
    set v [strand::logic::voltages $r [dict get $logic_res a2111oi]]
    set stack {}
    foreach node {a_217_297# a_316_297# a_420_297#} {
        lappend stack [strand::logic::level [dict get $v 24 u $node] 1.8]
    }
    list [lindex [dict get $r vectors] 24] [lindex [dict get $r levels] 24] $stack
} -result {{1 1 0 0 0} {Y 0} {X X X}}

test logic-3 {inv_1 gets !A} -body {
    results
    set r [strand::logic::apply [dict get $logic_recs inv] $corner [dict get $logic_res inv]]
    list [dict get $r function] [dict get $r three_state] [dict get $r truth]
} -result {{Y !A} {Y {}} {Y {1 0}}}

test logic-4 {two inverters fighting on Y: Y is X, an error naming the node and both paths} -body {
    results
    strand::logic::apply [dict get $logic_recs fight] $corner [dict get $logic_res fight]
} -returnCodes error -match regexp -result {^logic: cell logic_fight \(combinational\): 2 X level\(s\), no function:
node Y is X at A=0 B=1 \([0-9.]+ V pulled up, [0-9.]+ V pulled down; levels below 0.18 V and above 1.62 V\): contention, conducting to the supply by Y -X1- VPWR and to ground by Y -X2- VGND
node Y is X at A=1 B=0 .*: contention, conducting to the supply by Y -X3- VPWR and to ground by Y -X0- VGND$}

test logic-5 {the fight's voltages classify as X in the pure proc too} -body {
    results
    set v [strand::logic::voltages [dict get $logic_recs fight] [dict get $logic_res fight]]
    lmap i {0 1 2 3} { strand::logic::state [dict get $v $i u Y] [dict get $v $i d Y] 1.8 1 }
} -result {1 X X 0}

test logic-6 {an output floating in every state fails as no function} -body {
    results
    strand::logic::apply [dict get $logic_recs floating] $corner [dict get $logic_res floating]
} -returnCodes error -match glob -result {function: cell logic_floating output Y: the output floats (Z) in every input vector: no function}

test logic-7 {the deck carries the netlist inline and one job per vector and pull} -body {
    results
    set d [strand::logic::deck [dict get $logic_recs inv] $corner]
    list [lsort [dict keys [dict get $d jobs]]] [string match {*.subckt sky130_fd_sc_hd__inv_1 *} [dict get $d text]] \
        [regexp -all {\nop\n} [dict get $d text]]
} -result {{v0d v0u v1d v1u} 1 4}

test logic-8 {a result missing a job fails} -body {
    results
    strand::logic::apply [dict get $logic_recs inv] $corner [dict remove [dict get $logic_res inv] v1d]
} -returnCodes error -match glob -result {logic: result has no job v1d}

test logic-9 {input vectors in the order of their numbers, the first input most significant} -body {
    list [strand::logic::vectors {A B}] [strand::logic::vectors {}]
} -result {{{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} {{}}}

# flip-flops and the cells that are not built

proc seq_record {cell file} {
    return [strand::ccc::build [strand::netlist::read $cell $file]]
}

proc seq_recognise {cell file} {
    global corner
    return [strand::logic::run [seq_record $cell $file] $corner]
}

test seq-1 {a storage loop marks sdfxtp_1, dfxtp_1, dlxtp_1 and dfrtp_1, and no combinational cell} -body {
    set out {}
    foreach c {sdfxtp_1 dfxtp_1 dfrtp_1 a2111oi_1 mux2i_2 fa_1 o2bb2ai_4 ebufn_4 inv_1 nand2_1 buf_1} {
        lappend out $c [dict exists [seq_record sky130_fd_sc_hd__$c $kit] sequential]
    }
    lappend out dlxtp_1 [dict exists [seq_record sky130_fd_sc_hd__dlxtp_1 [file join $here fixtures dlxtp_1 sky130_fd_sc_hd__dlxtp_1.spice]] sequential]
} -result {sdfxtp_1 1 dfxtp_1 1 dfrtp_1 1 a2111oi_1 0 mux2i_2 0 fa_1 0 o2bb2ai_4 0 ebufn_4 0 inv_1 0 nand2_1 0 buf_1 0 dlxtp_1 1}

test seq-2 {a loop through a transmission gate: the scan multiplexer, the master node and its keeper are one component} -body {
    set rec [seq_record sky130_fd_sc_hd__sdfxtp_1 $kit]
    set mux {}
    foreach cc [dict get $rec cccs] {
        if {"a_556_369#" in [dict get $cc nodes]} { set mux [dict get $cc nodes] }
    }
    list [expr {"a_933_413#" in $mux}] [expr {"a_1026_413#" in $mux}] [llength [dict get $rec loop]]
} -result {1 1 3}

test seq-3 {sdfxtp_1: clock CLK, rising edge, Q = IQ, next_state proved equal to (D&!SCE) | (SCD&SCE)} -body {
    set rec [seq_recognise sky130_fd_sc_hd__sdfxtp_1 $kit]
    set p [strand::proof::prove "(D&!SCE) | (SCD&SCE)" [dict get $rec next_state_function] {D SCD SCE IQ} sdfxtp_1]
    list [dict get $rec clock] [dict get $rec edge] [dict get $rec clocked_on] [dict get $rec data] \
        [dict get $rec function] [dict get $p verdict]
} -result {CLK rising CLK {D SCD SCE} {Q IQ} proved}

test seq-4 {dfxtp_1: clock CLK, rising edge, next_state proved equal to D, storage nodes at both clock levels} -body {
    set rec [seq_recognise sky130_fd_sc_hd__dfxtp_1 $kit]
    set p [strand::proof::prove D [dict get $rec next_state_function] {D IQ} dfxtp_1]
    # The slave holds the stored value at both clock levels, the master only while CLK is high.
    set st [dict get $rec storage]
    list [dict get $rec clock] [dict get $rec edge] [dict get $p verdict] \
        [dict get $st 0 1 a_891_413#] [dict get $st 0 0 a_891_413#] [dict exists $st 0 1 a_466_413#] \
        [dict get $st 1 1 a_466_413#] [dict get $st 1 0 a_466_413#]
} -result {CLK rising proved 1 0 0 0 1}

test seq-5 {a wrong next_state fails the proof against the one found} -body {
    set rec [seq_recognise sky130_fd_sc_hd__sdfxtp_1 $kit]
    dict get [strand::proof::prove "(D&SCE) | (SCD&!SCE)" [dict get $rec next_state_function] {D SCD SCE IQ} sdfxtp_1] verdict
} -result differs

test seq-6 {the latch dlxtp_1 stops with GATE named as transparent} -body {
    seq_recognise sky130_fd_sc_hd__dlxtp_1 [file join $here fixtures dlxtp_1 sky130_fd_sc_hd__dlxtp_1.spice]
} -returnCodes error -match glob -result {*GATE is transparent while high (a latch)*phase *}

test seq-7 {dfrtp_1 stops with RESET_B named as asynchronous} -body {
    seq_recognise sky130_fd_sc_hd__dfrtp_1 $kit
} -returnCodes error -match glob -result {*RESET_B is asynchronous*phase 3 of the sequence*}

# the deck and result of dfxtp_1, for the garbled cases
proc seq_dfxtp {} {
    global kit corner
    set rec [seq_record sky130_fd_sc_hd__dfxtp_1 $kit]
    set deck [strand::logic::deck $rec $corner]
    set res [lindex [strand::runner::run [list $deck] -label test] 0]
    return [list $rec $deck $res]
}

test seq-8 {a sequence result missing a phase line fails the deck} -body {
    lassign [seq_dfxtp] rec deck res
    set lines {}
    dict for {job names} $res { dict for {name v} $names { lappend lines "R $job $name = $v" } }
    # drop phase 3's first node of the second sequence
    set cut [lsearch -all -inline -not -exact $lines "R s1 p3n0 = [dict get $res s1 p3n0]"]
    list [llength $lines] [llength $cut] [catch {strand::runner::parse [join $cut \n] [dict get $deck jobs]} msg] $msg
} -match glob -result {* 1 {job s1: no result p3n0}}

test seq-9 {an X read in a phase stops the cell with the phase named} -body {
    lassign [seq_dfxtp] rec deck res
    dict set res s2 p4n0 0.9
    strand::logic::apply $rec $corner $res
} -returnCodes error -match glob -result {*is X (0.9 V) in phase 4 (CLK=1 D=*) of the sequence with CLK as the clock*}

test seq-10 {seven phases a sequence, every ordered pair of vectors for each candidate clock} -body {
    set seqs [strand::logic::sequences {CLK D SCD SCE}]
    set first [lindex $seqs 0]
    set w [strand::logic::waveforms [lindex $seqs 9] {CLK D SCD SCE} 1.8]
    list [llength $seqs] [dict get $first clock] [dict get $first others] [dict get [lindex $seqs 9] a] [dict get [lindex $seqs 9] b] \
        [dict get $w CLK] [dict get $w SCE]
} -result {256 CLK {D SCD SCE} {0 0 1} {0 0 1} {0 0 2e-09 0 2.05e-09 1.8 4e-09 1.8 4.05e-09 0 8e-09 0 8.05e-09 1.8 1.2e-08 1.8 1.205e-08 0} {0 1.8 1e-08 1.8 1.005e-08 0}}

cleanupTests
