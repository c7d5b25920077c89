lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# kit cell record with hand truth tables
# TABLES maps each output to a Tcl expression over the input names, which gives "Z" where the
# output floats.
proc cell {name tables} {
    set r [strand::ccc::build [strand::netlist::read sky130_fd_sc_hd__$name $::kit]]
    set inputs [dict get $r inputs]
    set n [llength $inputs]
    set truth [dict create]
    dict for {o body} $tables {
        set t {}
        for {set vec 0} {$vec < (1 << $n)} {incr vec} {
            set k 0
            foreach in $inputs { set v($in) [expr {($vec >> ($n - 1 - $k)) & 1}]; incr k }
            set e [regsub -all {\$([A-Za-z_][A-Za-z0-9_]*)} $body {$v(\1)}]
            lappend t [expr $e]
        }
        dict set truth $o $t
    }
    dict set r truth $truth
    return $r
}
proc summary {arcs} {
    lmap a $arcs {list [dict get $a related] [dict get $a type] [dict get $a sense] [dict get $a when]}
}
set a2111oi [cell a2111oi_1 {Y {!(($A1 && $A2) || $B1 || $C1 || $D1)}}]

test arcs-1 {a2111oi_1: A1 in one state, negative, with when and sdf_cond} -body {
    set arcs [dict get [strand::arcs::find $a2111oi] arcs]
    set a1 [lsearch -all -inline -index 1 $arcs A1]
    set a [lindex $a1 0]
    list [llength $a1] [dict get $a pin] [dict get $a sense] [dict get $a type] [dict get $a state] \
        [dict get $a when] [dict get $a sdf_cond]
} -result {1 Y negative_unate combinational {A2 1 B1 0 C1 0 D1 0} A2&!B1&!C1&!D1 {A2==1'b1 & B1==1'b0 & C1==1'b0 & D1==1'b0}}

test arcs-2 {a2111oi_1: every arc and state} -body {
    summary [dict get [strand::arcs::find $a2111oi] arcs]
} -result {{A1 combinational negative_unate A2&!B1&!C1&!D1} {A2 combinational negative_unate A1&!B1&!C1&!D1} {B1 combinational negative_unate !A1&!A2&!C1&!D1} {B1 combinational negative_unate !A1&A2&!C1&!D1} {B1 combinational negative_unate A1&!A2&!C1&!D1} {C1 combinational negative_unate !A1&!A2&!B1&!D1} {C1 combinational negative_unate !A1&A2&!B1&!D1} {C1 combinational negative_unate A1&!A2&!B1&!D1} {D1 combinational negative_unate !A1&!A2&!B1&!C1} {D1 combinational negative_unate !A1&A2&!B1&!C1} {D1 combinational negative_unate A1&!A2&!B1&!C1}}

test arcs-3 {a2111oi_1: groups per related pin and sense, with their state counts} -body {
    lmap g [strand::arcs::groups [dict get [strand::arcs::find $a2111oi] arcs]] {
        list [dict get $g related] [dict get $g pin] [dict get $g sense] [llength [dict get $g states]]
    }
} -result {{A1 Y negative_unate 1} {A2 Y negative_unate 1} {B1 Y negative_unate 3} {C1 Y negative_unate 3} {D1 Y negative_unate 3}}

test arcs-4 {a2111oi_1: a truth table altered so A1 -> Y reads positive stops the run (DR-6)} -body {
    # Vector 8 is A2 alone and vector 24 is A1 with A2. Setting them to 0 and 1 makes Y follow A1.
    set t [dict get $a2111oi truth Y]
    set t [lreplace $t 8 8 0]
    set t [lreplace $t 24 24 1]
    set r $a2111oi
    dict set r truth Y $t
    strand::arcs::find $r
} -returnCodes error -match glob -result {arcs: sense cross-check failed for cell sky130_fd_sc_hd__a2111oi_1:
A1 -> Y when "A2&!B1&!C1&!D1": the truth table gives positive_unate, but every CCC path from A1 to Y has odd parity (negative_unate)*}

test arcs-5 {a2111oi_1: the cross-check called with one sense forced wrong stops the run} -body {
    set arcs [dict get [strand::arcs::find $a2111oi] arcs]
    set a [lindex $arcs 3]
    dict set a sense positive_unate
    strand::arcs::crosscheck $a2111oi [lreplace $arcs 3 3 $a]
} -returnCodes error -match glob -result {*B1 -> Y when "!A1&A2&!C1&!D1": the truth table gives positive_unate, but every CCC path from B1 to Y has odd parity*}

test arcs-6 {a2111oi_1: the cross-check passes the true senses} -body {
    strand::arcs::crosscheck $a2111oi [dict get [strand::arcs::find $a2111oi] arcs]
} -result {{A1 Y 1} {A2 Y 1} {B1 Y 1} {C1 Y 1} {D1 Y 1}}

test arcs-7 {parities: mux2i_2's S reaches Y by both, A0 by one; fa_1's A reaches COUT by one} -body {
    set m [strand::ccc::build [strand::netlist::read sky130_fd_sc_hd__mux2i_2 $kit]]
    set f [strand::ccc::build [strand::netlist::read sky130_fd_sc_hd__fa_1 $kit]]
    list [strand::ccc::parities $m S Y] [strand::ccc::parities $m A0 Y] \
        [strand::ccc::parities $f A COUT] [strand::ccc::parities $f A SUM]
} -result {{0 1} 1 0 {0 1}}

test arcs-8 {mux2i_2: S is positive in one state, negative in another, and not cross-checked} -body {
    set r [cell mux2i_2 {Y {$S ? !$A1 : !$A0}}]
    summary [dict get [strand::arcs::find $r] arcs]
} -result {{A0 combinational negative_unate !A1&!S} {A0 combinational negative_unate A1&!S} {A1 combinational negative_unate !A0&S} {A1 combinational negative_unate A0&S} {S combinational negative_unate !A0&A1} {S combinational positive_unate A0&!A1}}

test arcs-9 {inv_1: one arc with an empty side state} -body {
    set r [cell inv_1 {Y {!$A}}]
    set a [lindex [dict get [strand::arcs::find $r] arcs] 0]
    list [llength [dict get [strand::arcs::find $r] arcs]] [dict get $a sense] [dict get $a state] \
        [dict get $a when] [dict get $a sdf_cond]
} -result {1 negative_unate {} {} {}}

test arcs-10 {ebufn_4: data arc where enabled, enable and disable arcs on TE_B} -body {
    set r [strand::arcs::find [cell ebufn_4 {Z {$TE_B ? "Z" : $A}}]]
    list [summary [dict get $r arcs]] [summary [dict get $r three_state_arcs]]
} -result {{{A combinational positive_unate !TE_B}} {{TE_B three_state_enable negative_unate !A} {TE_B three_state_disable positive_unate !A} {TE_B three_state_enable negative_unate A} {TE_B three_state_disable positive_unate A}}}

test arcs-11 {an X in the truth table gives no arcs} -body {
    set r [cell inv_1 {Y {!$A}}]
    dict set r truth Y {1 X}
    strand::arcs::find $r
} -returnCodes error -match glob -result {arcs: Y is 'X' at vector 1: no arcs from an X level}

test arcs-12 {an arc with no CCC path from its input to its output fails the cross-check} -body {
    # In logic_floating, A drives only an inverter whose output goes nowhere, so no path backs a
    # hand truth table in which Y follows A.
    set r [strand::ccc::build [strand::netlist::read logic_floating [file join $here cases logic_floating.spice]]]
    dict set r truth Y {1 0}
    strand::arcs::find $r
} -returnCodes error -match glob -result {*A -> Y (): the truth table has an arc but no CCC path joins A to Y}

test arcs-13 {fa_1 from a hand truth table: SUM non-unate in every input, COUT positive} -body {
    set fa [cell fa_1 {COUT {($A && $B) || ($CIN && ($A || $B))} SUM {$A ^ $B ^ $CIN}}]
    set arcs [dict get [strand::arcs::find $fa] arcs]
    list [lmap a [lsearch -all -inline -index 3 $arcs COUT] {list [dict get $a related] [dict get $a sense] [dict get $a when]}] \
         [lmap a [lsearch -all -inline -exact -index 1 [lsearch -all -inline -index 3 $arcs SUM] A] {list [dict get $a sense] [dict get $a when]}] \
         [lmap g [strand::arcs::groups $arcs] {list [dict get $g related] [dict get $g pin] [dict get $g sense] [llength [dict get $g states]]}]
} -result {{{A positive_unate !B&CIN} {A positive_unate B&!CIN} {B positive_unate !A&CIN} {B positive_unate A&!CIN} {CIN positive_unate !A&B} {CIN positive_unate A&!B}} {{positive_unate !B&!CIN} {negative_unate !B&CIN} {negative_unate B&!CIN} {positive_unate B&CIN}} {{A COUT positive_unate 2} {B COUT positive_unate 2} {CIN COUT positive_unate 2} {A SUM positive_unate 2} {A SUM negative_unate 2} {B SUM positive_unate 2} {B SUM negative_unate 2} {CIN SUM positive_unate 2} {CIN SUM negative_unate 2}}}

cleanupTests
