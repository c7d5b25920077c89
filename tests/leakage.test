lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]
set kit [strand::corner::kit]
set c25 [strand::corner::load tt_025C_1v80]
set c100 [strand::corner::load tt_100C_1v80]

# kit record with its inputs by hand
proc leak_rec {cell inputs} {
    set rec [strand::netlist::read sky130_fd_sc_hd__$cell [dict get $::kit spice]]
    dict set rec inputs $inputs
    return $rec
}
set inv [leak_rec inv_1 A]
set a21 [leak_rec a2111oi_1 {A1 A2 B1 C1 D1}]

# flat deck of single transistor currents
# Every transistor terminal on NODE reaches it through its own 0 V source. Each current prints
# as <device>_<terminal>, positive into the transistor.
proc hand_deck {rec corner when node} {
    set bits [dict create]
    foreach term [split $when &] {
        if {[string index $term 0] eq "!"} {
            dict set bits [string range $term 1 end] 0
        } else {
            dict set bits $term 1
        }
    }
    set vdd [dict get $corner vdd]
    set devices {}
    set ammeters {}
    set saves {}
    set echos {}
    set names {}
    set k 0
    foreach dev [dict get $rec devices] {
        set name [dict get $dev name]
        set nodes {}
        foreach t {d g s b} {
            set n [dict get $dev $t]
            if {$n eq $node && $t in {d s}} {
                lappend ammeters "vm$k $node ${node}_${name}_$t 0"
                lappend saves vm$k#branch
                lappend echos "echo \"R hand ${name}_$t = \$&vm$k#branch\""
                lappend names ${name}_$t
                set n ${node}_${name}_$t
                incr k
            }
            lappend nodes $n
        }
        lappend devices "$name [join $nodes] [dict get $dev model] w=[dict get $dev w] l=[dict get $dev l]"
    }
    set sources {}
    set k 0
    dict for {port v} [strand::leakage::rails $rec $corner] {
        lappend sources "vs$k $port 0 dc $v"
        incr k
    }
    foreach p [dict get $rec inputs] {
        lappend sources "vs$k $p 0 dc [expr {[dict get $bits $p] ? $vdd : 0}]"
        incr k
    }
    set f [open [file join $::cases leakage_hand.sp]]; set text [read $f]; close $f
    set text [string map [list @CELL@ [dict get $rec cell] @WHEN@ $when @NODE@ $node \
        @MODELCARD@ [strand::runner::modelcard $corner] @TEMP@ [dict get $corner temp] \
        @DEVICES@ [join $devices \n] @AMMETERS@ [join $ammeters \n] @SOURCES@ [join $sources \n] \
        @SAVES@ [join $saves] @ECHOS@ [join $echos \n]] $text]
    return [dict create name "hand [dict get $corner name] [dict get $rec cell] $when" text $text \
        jobs [dict create hand $names] bits $bits]
}

# state of the hand sum
# Its input vector is no palindrome, so a reversed or complemented state order also shows.
set hand_when {!A1&A2&!B1&!C1&!D1}
set decks [list [strand::leakage::deck $inv $c25] [strand::leakage::deck $a21 $c25] \
    [strand::leakage::deck $a21 $c100] [hand_deck $a21 $c25 $hand_when Y]]

test leakage-0.1 {the decks of this file run (in one batch)} -body {
    set t0 [clock milliseconds]
    set res [strand::runner::run $decks -label leakage.test]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set inv25 [strand::leakage::collect $inv $c25 [lindex $decks 0] [lindex $res 0]]
    set a25 [strand::leakage::collect $a21 $c25 [lindex $decks 1] [lindex $res 1]]
    set a100 [strand::leakage::collect $a21 $c100 [lindex $decks 2] [lindex $res 2]]
    set hand [dict get [lindex $res 3] hand]
    llength $res
} -result 4

test leakage-1.1 {states: the first input most significant, whens in port order} -body {
    set s [strand::leakage::states $a21]
    list [llength $s] [dict get [lindex $s 0] when] [dict get [lindex $s 1] when] \
        [dict get [lindex $s 8] when] [dict get [lindex $s 31] when] \
        [lmap x [strand::leakage::states $inv] {dict get $x when}]
} -result {32 !A1&!A2&!B1&!C1&!D1 !A1&!A2&!B1&!C1&D1 !A1&A2&!B1&!C1&!D1 A1&A2&B1&C1&D1 {!A A}}

test leakage-1.2 {one deck for all states: 32 .op jobs, alter on the inputs only, gmin 1e-15} -body {
    set text [dict get [lindex $decks 1] text]
    list [dict size [dict get [lindex $decks 1] jobs]] [regexp -all -line {^op$} $text] \
        [regexp -all -line {^alter } $text] [regexp -all -line {^(reset|alterparam)} $text] \
        [regexp -line {^\.option gmin=1e-15$} $text] [regexp -all -line {^vs[0-9]+ } $text]
} -result {32 32 160 0 1 9}

test leakage-1.3 {a record without inputs fails} -body {
    strand::leakage::deck [dict remove $inv inputs] $c25
} -returnCodes error -result {leakage: record has no inputs}
test leakage-1.4 {an input that is not a signal port fails} -body {
    strand::leakage::deck [dict replace $inv inputs {A VPWR}] $c25
} -returnCodes error -result {leakage: sky130_fd_sc_hd__inv_1: input VPWR is not a signal port}
test leakage-1.5 {a cell with no inputs fails} -body {
    strand::leakage::deck [dict replace $inv inputs {}] $c25
} -returnCodes error -result {leakage: sky130_fd_sc_hd__inv_1 has no inputs, so no states}
test leakage-1.6 {a pg port whose name the corner's voltage_map lacks fails} -body {
    strand::leakage::deck [dict replace $inv pg [dict replace [dict get $inv pg] VPB KAPWRX]] $c25
} -returnCodes error -result {leakage: sky130_fd_sc_hd__inv_1: pg port VPB names KAPWRX, not in the voltage_map of tt_025C_1v80}

# made-up inv_1 currents in port order
proc fake {s0 s1} {
    set r [dict create]
    foreach job {s0 s1} vals [list $s0 $s1] {
        foreach port {A VGND VNB VPB VPWR} v $vals { dict set r $job $port $v }
    }
    return $r
}
test leakage-2.1 {power is the sum over all sources, inputs included; the mean} -body {
    # In s0 VPWR delivers 1 pA into VGND, 1.8 pW. In s1 only A, at 1.8 V, delivers 2 pA, 3.6 pW.
    set r [strand::leakage::collect $inv $c25 {} [fake {0 1e-12 0 0 -1e-12} {-2e-12 2e-12 0 0 0}]]
    list [lmap x [dict get $r leakage] {format %.6g [dict get $x value]}] \
        [format %.6g [dict get $r cell_leakage_power]]
} -result {{0.0018 0.0036} 0.0027}
test leakage-2.2 {a well source's power counts} -body {
    set r [strand::leakage::collect $inv $c25 {} [fake {0 0 1e-12 -1e-12 0} {0 0 1e-12 -1e-12 0}]]
    format %.6g [dict get $r cell_leakage_power]
} -result 0.0018
test leakage-2.3 {currents summing to just past 1% of the largest fail} -body {
    strand::leakage::collect $inv $c25 {} [fake {0 1.0102e-12 0 0 -1e-12} {0 1e-12 0 0 -1e-12}]
} -returnCodes error -match glob -result {leakage: sky130_fd_sc_hd__inv_1: state !A: the source currents sum to *, not zero*}
test leakage-2.4 {currents summing to just inside 1% of the largest pass} -body {
    set r [strand::leakage::collect $inv $c25 {} [fake {0 1.0099e-12 0 0 -1e-12} {0 1e-12 0 0 -1e-12}]]
    llength [dict get $r leakage]
} -result 2
test leakage-2.5 {a state delivering no power fails} -body {
    strand::leakage::collect $inv $c25 {} [fake {0 1e-12 0 0 -1e-12} {0 0 0 0 0}]
} -returnCodes error -result {leakage: sky130_fd_sc_hd__inv_1: state A: power 0.0 W is not positive}
test leakage-2.6 {a state taking power in (a swapped sign) fails} -body {
    strand::leakage::collect $inv $c25 {} [fake {0 -1e-12 0 0 1e-12} {0 1e-12 0 0 -1e-12}]
} -returnCodes error -match glob -result {leakage: sky130_fd_sc_hd__inv_1: state !A: power -* W is not positive}
test leakage-2.7 {a missing current fails} -body {
    set r [fake {0 1e-12 0 0 -1e-12} {0 1e-12 0 0 -1e-12}]
    dict unset r s1 VPB
    strand::leakage::collect $inv $c25 {} $r
} -returnCodes error -result {leakage: sky130_fd_sc_hd__inv_1: state A: no current of VPB}
test leakage-2.8 {a missing state fails} -body {
    strand::leakage::collect $inv $c25 {} [dict remove [fake {0 1e-12 0 0 -1e-12} {0 1e-12 0 0 -1e-12}] s1]
} -returnCodes error -result {leakage: sky130_fd_sc_hd__inv_1: no result for state A}

test leakage-3.1 {inv_1: one value a state, in nW, and their mean} -body {
    set v [lmap x [dict get $inv25 leakage] {dict get $x value}]
    list [lmap x [dict get $inv25 leakage] {dict get $x when}] \
        [expr {[lindex $v 0] > 0 && [lindex $v 1] > 0}] \
        [expr {abs([dict get $inv25 cell_leakage_power] - ([lindex $v 0] + [lindex $v 1]) / 2) < 1e-15}]
} -result {{!A A} 1 1}

test leakage-3.2 {leakage::run gives what the batch gave} -body {
    set r [strand::leakage::run $inv $c25]
    expr {[dict get $r leakage] eq [dict get $inv25 leakage]}
} -result 1

# In !A1&A2&!B1&!C1&!D1 the output Y sits at VDD with the PMOS paths from VPWR on and four
# NMOS paths from Y off (C1, B1, D1 and the A1 side of the A1-A2 stack). The cell's current
# leaves Y into those off paths, as channel, junction and GIDL currents all enter at the
# terminal on Y, and ends at VGND or VNB. The wells and inputs at VDD carry next to nothing.
# The state's leakage is therefore VDD times the sum of the currents into the off transistors'
# terminals on Y, measured by 0 V sources in a separate flat netlist. The 3% tolerance catches
# a factor of 2, and each current must be positive, which catches a swapped sign.
test leakage-3.3 {a2111oi_1: one state against the hand sum of its off transistors' currents} -body {
    set off {}
    foreach dev [dict get $a21 devices] {
        set g [dict get $dev g]
        if {"Y" ni [list [dict get $dev d] [dict get $dev s]]} continue
        set on [expr {[dict get $dev type] eq "n" ? [dict get $hand_bits $g] : ![dict get $hand_bits $g]}]
        if {!$on} { lappend off [dict get $dev name] }
    }
    set sum 0.0
    set signs {}
    foreach name [lsort $off] {
        set key [lindex [dict keys [dict filter $hand key ${name}_*]] 0]
        set i [dict get $hand $key]
        lappend signs [expr {$i > 0}]
        set sum [expr {$sum + $i}]
    }
    set handnw [expr {[dict get $c25 vdd] * $sum * 1e9}]
    set stage [dict get [lindex [dict get $a25 leakage] 8] value]
    list [lsort $off] $signs [dict get [lindex [dict get $a25 leakage] 8] when] \
        [expr {abs($stage / $handnw - 1) < 0.03}] [format "stage %.4g pW, hand %.4g pW" [expr {$stage * 1e3}] [expr {$handnw * 1e3}]]
} -setup {
    set hand_bits [dict get [lindex $decks 3] bits]
} -match glob -result {{X0 X1 X3 X7} {1 1 1 1} !A1&A2&!B1&!C1&!D1 1 *}

# In every state the power of all sources equals VDD times the current sunk by those at 0 V
# (VGND, VNB and the low inputs).
test leakage-3.4 {a2111oi_1: sum-of-sources sanity in every state} -body {
    set vdd [dict get $c25 vdd]
    set raw [lindex $res 1]
    set bad {}
    set i 0
    foreach state [strand::leakage::states $a21] x [dict get $a25 leakage] {
        set volts [dict create VGND 0 VNB 0 VPB $vdd VPWR $vdd]
        foreach p {A1 A2 B1 C1 D1} b [dict get $state bits] { dict set volts $p [expr {$b ? $vdd : 0}] }
        set sink 0.0
        dict for {port v} $volts {
            if {$v == 0} { set sink [expr {$sink + [dict get $raw s$i $port]}] }
        }
        set sinknw [expr {$vdd * $sink * 1e9}]
        if {abs([dict get $x value] / $sinknw - 1) > 0.01} { lappend bad [dict get $x when] }
        incr i
    }
    set bad
} -result {}

# At 25 C every state lies within 5 pA x VDD of every other, so no swap of two states can be
# caught there. At 100 C the states spread far wider.
proc spread {rec} {
    set v [lmap x [dict get $rec leakage] {dict get $x value}]
    expr {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]}
}
test leakage-3.5 {a2111oi_1 at 25 C: all states within 5 pA x VDD of each other} -body {
    expr {[spread $a25] < 5e-12 * [dict get $c25 vdd] * 1e9}
} -result 1
test leakage-3.6 {a2111oi_1 at 100 C: states spread more than 5 pA x VDD} -body {
    expr {[spread $a100] > 5e-12 * [dict get $c100 vdd] * 1e9}
} -result 1

# leakage of an extraction
# The rails' milliohm resistors bury femtoampere currents in rounding, so the deck holds the
# devices alone on their nets, with the extraction's junction geometry.
test leakage-rc-1 {an extraction's leakage deck holds its devices on nets and no R or C, and its currents close} -body {
    set rec [strand::ccc::build [strand::netlist::read sky130_fd_sc_hd__nand2_1 [file join [file dirname [info script]] cases rc_nand2_1.spice]]]
    set d [strand::leakage::deck $rec $c25]
    set text [dict get $d text]
    set done [strand::leakage::collect $rec $c25 $d [lindex [strand::runner::run [list $d] -label "leakage test"] 0]]
    list [regexp -line {^R\S* } $text] [regexp -line {^C\S* } $text] [regexp {\.t[0-9]} $text] [regexp {ad=0\.26 pd=2\.52} $text] \
        [llength [dict get $done leakage]]
} -result {0 0 0 1 4}

cleanupTests
