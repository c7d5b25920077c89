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

# flip-flops

# recognised flip-flop
proc seq_rec {cell} {
    set rec [strand::ccc::build [strand::netlist::read sky130_fd_sc_hd__$cell [dict get $::kit spice]]]
    return [strand::logic::run $rec $::c25]
}

# the shipped cell group, parsed
proc shipped_cell {corner cell} {
    set f [open [dict get $corner shipped]]; set text [read $f]; close $f
    set starts [regexp -all -indices -inline {\mcell\s*\(\s*"?sky130_[^"()\s]*"?\s*\)} $text]
    set at [lsearch -regexp [lmap s $starts {string range $text {*}$s}] "\"?$cell\"?\\s*\\)$"]
    if {$at < 0} { error "the shipped library has no cell $cell" }
    set a [lindex $starts $at 0]
    set b [expr {$at + 1 < [llength $starts] ? [lindex $starts [expr {$at + 1}] 0] - 1 : "end"}]
    set items [strand::corner::parse_header "library (shipped) \{\n[string range $text $a $b]" "shipped $cell"]
    return [lindex [lsearch -inline -index 1 $items cell] 3]
}

# Write !CLK&!D&Q into dfxtp_1 by a clock pulse with D high, then lower D and hold every source
# still for 1 ms. Each source current and the output are read at the end.
proc write_deck {rec corner hold} {
    set vdd [dict get $corner vdd]
    set waves [dict create CLK "PWL(0 0 1n 0 1.1n $vdd 5n $vdd 5.1n 0)" D "PWL(0 $vdd 10n $vdd 10.1n 0)"]
    set end [format %.6g [expr {10.1e-9 + $hold}]]
    set sources {}
    set nodes {}
    set saves {}
    set lines {}
    set names {}
    set rails [strand::leakage::rails $rec $corner]
    set k 0
    foreach port [dict get $rec ports] {
        lappend nodes n_$port
        if {[dict exists $rails $port]} {
            lappend sources "vs$k n_$port 0 dc [dict get $rails $port]"
        } elseif {[dict exists $waves $port]} {
            lappend sources "vs$k n_$port 0 [dict get $waves $port]"
        } else {
            continue
        }
        lappend saves vs$k#branch
        lappend lines "meas tran m$k find i(vs$k) at=$end" "echo \"R write $port = \$&m$k\""
        lappend names $port
        incr k
    }
    lappend lines "meas tran mq find v(n_q) at=$end" "echo \"R write v.Q = \$&mq\""
    lappend names v.Q
    set text "* strand-scout leakage test: dfxtp_1 !CLK&!D&Q written by the clock, then held
* Gear integration, since the trapezoidal rule rings at the long steps of the hold and leaves
* currents of microamperes at its end.
[strand::runner::modelcard $corner]
[dict get $rec text]
.temp [dict get $corner temp]
.option gmin=1e-15 method=gear
.option noinit
[join $sources \n]
XDUT [join $nodes] [dict get $rec cell]
.control
set norefvalue
save [join $saves] v(n_q)
tran 10p $end 0 20u
[join $lines \n]
quit
.endc
.end
"
    return [dict create name "leakage test write dfxtp_1" text $text jobs [dict create write $names]]
}

set dff [seq_rec dfxtp_1]
set sdff [seq_rec sdfxtp_1]
set dff_decks [strand::leakage::seq_decks $dff $c25]
set sdff_decks [strand::leakage::seq_decks $sdff $c25]

test leakage-seq-0.1 {the flip-flop decks run (in one batch)} -body {
    set seq_res [strand::runner::run [concat $dff_decks $sdff_decks [list [write_deck $dff $c25 1e-3]]] -label leakage.test]
    set dff_res [lrange $seq_res 0 3]
    set sdff_res [lrange $seq_res 4 7]
    set write [dict get [lindex $seq_res 8] write]
    set dff25 [strand::leakage::seq_collect $dff $c25 $dff_decks $dff_res]
    set sdff25 [strand::leakage::seq_collect $sdff $c25 $sdff_decks $sdff_res]
    llength $seq_res
} -result 9

test leakage-seq-1.1 {dfxtp_1 states: the inputs in port order, then Q as the least significant term} -body {
    lmap s [strand::leakage::seq_states $dff] {dict get $s when}
} -result {!CLK&!D&!Q !CLK&!D&Q !CLK&D&!Q !CLK&D&Q CLK&!D&!Q CLK&!D&Q CLK&D&!Q CLK&D&Q}

test leakage-seq-1.2 {dfxtp_1: a deck per clock level and stored value, .nodeset on that level's storage nodes, alters of D only} -body {
    set out {}
    foreach d $dff_decks {level stored} {0 0 0 1 1 0 1 1} {
        set text [dict get $d text]
        set ns [lsort [regexp -all -inline -line {^\.nodeset .*$} $text]]
        set want [lsort [lmap {n l} [dict get $dff storage $level $stored] {format ".nodeset v(xdut.%s)=%s" $n [expr {$l ? 1.8 : 0}]}]]
        lappend out [dict keys [dict get $d jobs]] [expr {$ns eq $want}] [regexp -all -line {^op$} $text] \
            [regexp -all -line {^alter vs1 } $text] [regexp -all -line {^alter } $text] \
            [regexp -line "^vs0 n_CLK 0 dc [expr {$level ? 1.8 : 0}]\$" $text]
    }
    set out
} -result {{s0 s2} 1 2 2 2 1 {s1 s3} 1 2 2 2 1 {s4 s6} 1 2 2 2 1 {s5 s7} 1 2 2 2 1}

test leakage-seq-1.3 {deck refuses a flip-flop and names seq_decks} -body {
    strand::leakage::deck $dff $c25
} -returnCodes error -match glob -result {leakage: sky130_fd_sc_hd__dfxtp_1 holds a stored value, so its states need one deck per clock level and stored value (strand::leakage::seq_decks)}

test leakage-seq-1.4 {sdfxtp_1: 32 states whose whens are the shipped library's 32} -body {
    set ours [lmap s [strand::leakage::seq_states $sdff] {dict get $s when}]
    set shipped {}
    foreach it [shipped_cell $c25 sky130_fd_sc_hd__sdfxtp_1] {
        if {[lindex $it 0] ne "group" || [lindex $it 1] ne "leakage_power"} continue
        lappend shipped [lindex [lsearch -inline -index 1 [lindex $it 3] when] 2]
    }
    list [llength $ours] [llength $shipped] [expr {[lsort $ours] eq [lsort $shipped]}] \
        [lindex $ours 0] [lindex $ours 3] [lindex $ours 31] [llength $sdff_decks] \
        [lmap d $sdff_decks {dict size [dict get $d jobs]}]
} -result {32 32 1 !CLK&!D&!SCD&!SCE&!Q !CLK&!D&!SCD&SCE&Q CLK&D&SCD&SCE&Q 4 {8 8 8 8}}

test leakage-seq-2.1 {dfxtp_1: every state keeps its stored value through the alters, and Q shows it} -body {
    set out {}
    set i 0
    foreach s [strand::leakage::seq_states $dff] x [dict get $dff25 leakage] {
        set r [dict get [dict merge {*}$dff_res] s$i]
        set held 1
        dict for {node l} [dict get $dff storage [dict get $s clock] [dict get $s stored]] {
            if {[strand::logic::level [dict get $r v.$node] 1.8] ne $l} { set held 0 }
        }
        lappend out [dict get $x when] [strand::logic::level [dict get $r v.Q] 1.8] $held [expr {[dict get $x value] > 0}]
        incr i
    }
    set out
} -result {!CLK&!D&!Q 0 1 1 !CLK&!D&Q 1 1 1 !CLK&D&!Q 0 1 1 !CLK&D&Q 1 1 1 CLK&!D&!Q 0 1 1 CLK&!D&Q 1 1 1 CLK&D&!Q 0 1 1 CLK&D&Q 1 1 1}

test leakage-seq-2.2 {sdfxtp_1: all 32 states hold, and cell_leakage_power is their mean} -body {
    set v [lmap x [dict get $sdff25 leakage] {dict get $x value}]
    list [llength $v] [expr {abs([dict get $sdff25 cell_leakage_power] - [tcl::mathop::+ {*}$v] / 32) < 1e-12}]
} -result {32 1}

test leakage-seq-2.3 {collect and run dispatch a flip-flop to the seq procs} -body {
    set c [strand::leakage::collect $dff $c25 $dff_decks $dff_res]
    set r [strand::leakage::run $dff $c25]
    list [expr {[dict get $c leakage] eq [dict get $dff25 leakage]}] [expr {[dict get $r leakage] eq [dict get $dff25 leakage]}]
} -result {1 1}

# Without .nodeset each op settles wherever ngspice's Newton start takes it. With CLK low that
# is Q = !D, and with CLK high Q = 0, so the decks of stored value 1, and that of CLK low with
# stored value 0, lose a state, while the deck of CLK high and stored value 0 keeps both.
test leakage-seq-3.1 {dfxtp_1 decks without .nodeset: each lost state fails seq_collect, named} -body {
    set bare [lmap d $dff_decks {
        set text [dict get $d text]
        set map {}
        foreach line [regexp -all -inline -line {^\.nodeset .*$} $text] { lappend map $line\n "" }
        dict replace $d text [string map $map $text]
    }]
    set bare_res [strand::runner::run $bare -nocache 1 -label "leakage test, no nodeset"]
    set out [llength [regexp -all -inline -line {^\.nodeset } [join [lmap d $bare {dict get $d text}]]]]
    for {set k 0} {$k < 4} {incr k} {
        set res [lreplace $dff_res $k $k [lindex $bare_res $k]]
        if {[catch {strand::leakage::seq_collect $dff $c25 $dff_decks $res} msg]} {
            regexp {state (\S+): (\S+) is at} $msg -> when node
            lappend out "$when $node"
        } else {
            lappend out held
        }
    }
    set out
} -result {0 {!CLK&!D&!Q Q} {!CLK&D&Q Q} held {CLK&!D&Q Q}}

test leakage-seq-3.2 {a missing result fails: a state, an output reading, a storage reading, a current} -body {
    set out {}
    set res0 [lindex $dff_res 0]
    foreach drop {s2 {s2 v.Q} {s2 v.a_891_413#} {s2 VPB}} {
        set r $res0
        if {[llength $drop] == 1} { dict unset r $drop } else { dict unset r {*}$drop }
        catch {strand::leakage::seq_collect $dff $c25 $dff_decks [lreplace $dff_res 0 0 $r]} msg
        lappend out $msg
    }
    join $out \n
} -result {leakage: sky130_fd_sc_hd__dfxtp_1: no result for state !CLK&D&!Q
leakage: sky130_fd_sc_hd__dfxtp_1: state !CLK&D&!Q: no voltage of Q
leakage: sky130_fd_sc_hd__dfxtp_1: state !CLK&D&!Q: no voltage of a_891_413#
leakage: sky130_fd_sc_hd__dfxtp_1: state !CLK&D&!Q: no current of VPB}

test leakage-seq-3.3 {a deck's output missing a result line fails in the runner} -body {
    set d [lindex $dff_decks 0]
    set lines {}
    dict for {job names} [lindex $dff_res 0] { dict for {name v} $names { lappend lines "R $job $name = $v" } }
    strand::runner::parse [join [lsearch -all -inline -not -exact $lines "R s2 v.Q = [dict get [lindex $dff_res 0] s2 v.Q]"] \n] [dict get $d jobs]
} -returnCodes error -result {job s2: no result v.Q}

# The transient reaches the same state by the clock and holds it for 1 ms, so no .nodeset takes
# part. It came within 0.025% of the op's value. The bound is 0.1%, ngspice's default reltol,
# to which both solutions converge. The neighbours of the state lie 32% away (the stored value
# swapped, !CLK&!D&!Q) and 63% away (every term swapped, CLK&D&!Q).
test leakage-seq-4.1 {dfxtp_1 !CLK&!D&Q: a written and held transient against the .op} -body {
    set vdd [dict get $c25 vdd]
    set volts [dict merge [strand::leakage::rails $dff $c25] [dict create CLK 0.0 D 0.0]]
    set tran [strand::leakage::power sky130_fd_sc_hd__dfxtp_1 !CLK&!D&Q $volts $write]
    set op [dict get [lsearch -inline -index 1 [dict get $dff25 leakage] !CLK&!D&Q] value]
    set err [expr {abs($tran / $op - 1)}]
    if {$err > 0.001} { error "transient $tran nW, op $op nW ([format %.3f [expr {100 * $err}]]%)" }
    list [strand::logic::level [dict get $write v.Q] $vdd] [format "transient %.5g nW, op %.5g nW, %.3f%%" $tran $op [expr {100 * $err}]]
} -match glob -result {1 *}

cleanupTests
