lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
proc case {name} { file join $::here cases rc_$name.spice }
proc nets_of {name} { strand::rc::nets [strand::rc::read [case $name]] }

# farads as fF, six digits
proc femto {farads} { format %.6g [expr {$farads * 1e15}] }

test rc-1 {a2111oi_1: ports, devices, resistors and capacitors as written} -body {
    set p [strand::rc::read [case a2111oi_1]]
    list [dict get $p cell] [dict get $p ports] \
        [llength [dict get $p devices]] [llength [dict get $p resistors]] \
        [llength [dict get $p capacitors]] [lindex [dict get $p devices] 1] \
        [lindex [dict get $p resistors] 0] [lindex [dict get $p capacitors] 0] \
        [femto [lindex [dict get $p capacitors] 28 3]]
} -result {sky130_fd_sc_hd__a2111oi_1 {A1 A2 B1 C1 D1 VGND VNB VPB VPWR Y} 10 76 106 {X1 {Y.t1 D1.t0 VGND.t1 VNB.t0} sky130_fd_pr__nfet_01v8 {ad 0.12513 pd 1.035 as 0.481 ps 2.78 w 0.65 l 0.15}} {R0 VGND.n7 VGND.t1 276.245} {C0 C1 A2 0.0} 0.02017}

test rc-2 {capacitor values with f, p and a suffixes and plain numbers, continuation lines} -body {
    set p [strand::rc::parse [join {
        {* values}
        {.subckt values A VGND}
        {C0 A VGND 0.5f}
        {C1 A VGND 2p}
        {C2 A VGND 300a}
        {C3 A VGND 1.5e-15}
        {C4 A VGND}
        {+ 0}
        {R0 A A.n0 1.2k}
        {.ends}
        {.end}
    } \n]]
    list [lmap c [dict get $p capacitors] {femto [lindex $c 3]}] [dict get $p resistors]
} -result {{0.5 2000 0.3 1.5 0} {{R0 A A.n0 1200.0}}}

test rc-3 {a three-node tree: nodes, resistors, ports and kind} -body {
    set a [dict get [nets_of tree] nets A]
    list [dict get $a nodes] [dict get $a resistors] [dict get $a ports] \
        [dict get $a internal] [dict get $a pin] [dict get $a kind] [dict get $a rail]
} -result {{A A.n0 A.t0} {{A A.n0 120.5} {A.n0 A.t0 60.25}} {A A.t0} A.n0 A tree 0}

test rc-4 {capacitors to VNB and VGND are grounded capacitance at their own nodes} -body {
    set r [nets_of tree]
    set a [dict get $r nets A]
    list [dict map {node farads} [dict get $a grounded] {femto $farads}] \
        [lmap c [dict get $r grounded] {lrange $c 0 2}] \
        [lmap c [dict get $r coupling] {lrange $c 0 2}] \
        [lmap c [dict get $r between_rails] {lrange $c 0 2}] \
        [dict get $r nets VNB grounded] [dict get $r nets VNB rail]
} -result {{A.n0 0.75 A.t0 0.125} {{C0 A.n0 VNB} {C1 A.n0 VGND} {C2 A.t0 VNB}} {{C3 A Y}} {{C4 VGND VNB}} {} 1}

test rc-5 {a resistor loop makes a mesh} -body {
    set y [dict get [nets_of mesh] nets Y]
    list [dict get $y kind] [llength [dict get $y nodes]] [llength [dict get $y resistors]] \
        [dict get $y ports] [dict get $y internal] [dict get [nets_of mesh] nets A kind]
} -result {mesh 5 5 {Y Y.t0 Y.t1} {Y.n0 Y.n1} tree}

test rc-6 {a capacitor between internal nodes moves to the nearer port of each net} -body {
    set r [nets_of near]
    list [dict get $r coupling] [dict get $r nets A coupling] [dict get $r nets B coupling]
} -result {{{C0 A B 1e-16}} {{A B 1e-16}} {{B A 1e-16}}}

test rc-7 {with A's resistors swapped the end on A moves to the gate instead} -body {
    set r [nets_of near_swapped]
    list [dict get $r coupling] [dict get $r nets A coupling]
} -result {{{C0 A.t0 B 1e-16}} {{A.t0 B 1e-16}}}

test rc-8 {in a tie the pin wins, then the first device terminal in card order} -body {
    set r [nets_of tie]
    list [dict get $r nets a_1 ports] [dict get $r coupling]
} -result {{a_1.t1 a_1.t0} {{C0 A a_1.t1 1e-16}}}

test rc-9 {a net with no pin and no device terminal fails, naming it} -body {
    nets_of noport
} -returnCodes error -result {rc: cell rc_noport: net a_9 has no port (no pin and no device terminal)}

test rc-10 {an R card whose value is not a number fails with its line} -body {
    strand::rc::read [case garbled]
} -returnCodes error -match glob -result {rc: */rc_garbled.spice:5: cannot read 'R1 A.n0 A.t0 A.t1': 'A.t1' is not a number}

test rc-11 {an R card without a value fails with its line} -body {
    strand::rc::parse "* short\n.subckt short A B\nR0 A A.n0\n.ends"
} -returnCodes error -result {rc: text:3: cannot read 'R0 A A.n0': an R card is name, two nodes and a value}

test rc-12 {a card of another kind, or a line outside the subckt, fails with its line} -body {
    list [catch {strand::rc::parse "* other\n.subckt other A B\nL0 A B 1n\n.ends"} e1] $e1 \
        [catch {strand::rc::parse "* outside\n.include x.spice\n.subckt outside A B\n.ends"} e2] $e2
} -result {1 {rc: text:3: cannot read 'L0 A B 1n': element letter 'L' (only R, C and X)} 1 {rc: text:2: cannot read '.include x.spice' outside the subckt}}

test rc-13 {a net split in two pieces by its resistors fails, naming it} -body {
    nets_of split
} -returnCodes error -result {rc: cell rc_split: net A is split by its resistors: A.n1, A.t0 cannot reach A}

test rc-14 {a2111oi_1: 65 grounded, 14 coupling and 27 rail-to-rail capacitors, zero values kept} -body {
    set r [nets_of a2111oi_1]
    set zero [llength [lsearch -all -exact -real -index 3 [dict get $r coupling] 0.0]]
    list [llength [dict get $r grounded]] [llength [dict get $r coupling]] \
        [llength [dict get $r between_rails]] $zero
} -result {65 14 27 5}

test rc-15 {a2111oi_1: coupling joins ports only, each signal net's ports start with its pin} -body {
    set r [nets_of a2111oi_1]
    set nets [dict get $r nets]
    set bad {}
    foreach c [dict get $r coupling] {
        lassign $c name n1 n2
        foreach node [list $n1 $n2] {
            if {$node ni [dict get $nets [strand::rc::net_of $node] ports]} { lappend bad $name:$node }
        }
    }
    dict for {net rec} $nets {
        set pin [dict get $rec pin]
        if {$pin ne "" && [lindex [dict get $rec ports] 0] ne $pin} { lappend bad $net }
        foreach c [dict get $rec coupling] {
            if {[lindex $c 0] ni [dict get $rec ports]} { lappend bad $net:[lindex $c 0] }
        }
    }
    set pins [lmap {net rec} $nets { if {[dict get $rec pin] eq ""} continue; set net }]
    list $bad $pins
} -result {{} {A1 A2 B1 C1 D1 VGND VNB VPB VPWR Y}}

test rc-16 {a2111oi_1: the grounded share of the signal nets equals the capacitors it came from} -body {
    set r [nets_of a2111oi_1]
    set nodes 0.0
    dict for {net rec} [dict get $r nets] {
        foreach farads [dict values [dict get $rec grounded]] { set nodes [expr {$nodes + $farads}] }
    }
    set cards 0.0
    foreach c [dict get $r grounded] { set cards [expr {$cards + [lindex $c 3]}] }
    list [femto $nodes] [femto $cards] [dict size [dict get $r nets A1 grounded]] \
        [femto [dict get $r nets A1 grounded A1]]
} -result {4.60083 4.60083 4 0.22097}

test rc-17 {a2111oi_1: per net its nodes, resistors, ports and kind; rails as extracted} -body {
    set out {}
    dict for {net rec} [dict get [nets_of a2111oi_1] nets] {
        lappend out [list $net [dict get $rec rail] [llength [dict get $rec nodes]] \
            [llength [dict get $rec resistors]] [llength [dict get $rec ports]] [dict get $rec kind]]
    }
    set out
} -result {{A1 0 4 3 3 tree} {A2 0 5 5 3 mesh} {B1 0 5 5 3 mesh} {C1 0 5 5 3 mesh} {D1 0 5 5 3 mesh} {VGND 1 14 16 5 mesh} {VNB 1 6 6 6 mesh} {VPB 1 6 5 6 tree} {VPWR 1 4 3 3 tree} {Y 0 13 17 6 mesh} {a_316_297 0 2 1 2 tree} {a_217_297 0 2 1 2 tree} {a_420_297 0 4 3 3 tree} {a_568_47 0 2 1 2 tree}}

test rc-18 {a rail that is not a port of the subckt fails} -body {
    strand::rc::nets [strand::rc::read [case tree]] {VPWR VGND VPB VNB VDDIO}
} -returnCodes error -result {rc: cell rc_tree: rail VDDIO is not a port of the subckt}

cleanupTests
