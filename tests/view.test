lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
proc case {name} { file join $::here cases $name.spice }

# fF to six digits
proc six {list} { lmap x $list { format %.6g $x } }

# The hand tree's .op values: only the gate terms of its two devices load A.
set tree_values {
    X0 {cgg 0.5e-15 cgdo 0.1e-15 cgso 0.1e-15 cgbo 0.0}
    X1 {cgg 1.0e-15 cgdo 0.2e-15 cgso 0.2e-15 cgbo 0.0}
}

# A holds C0 0.1 fF and C3 0.05 fF, the coupling to Y grounded at A. A.t0 holds C1 0.2 fF and
# X0's gate 0.5 + 0.1 + 0.1 = 0.7 fF. A.t1 holds C2 0.3 fF and X1's gate 1.0 + 0.2 + 0.2 = 1.4 fF.
# In all 2.75 fF; the wires are 150 and 250 Ohm from the pin.
test view-1 {a three-node tree input net against the hand calculation} -body {
    set v [strand::view::assemble [strand::view::load view_tree [case view_tree]] A {A 0} $tree_values]
    set total 0.0
    foreach c [dict get $v caps] { set total [expr {$total + [lindex $c 1]}] }
    list [dict get $v nodes] [dict get $v named] [dict get $v ports] \
        [lmap r [dict get $v resistors] {list {*}[lrange $r 0 1] [six [lindex $r 2]]}] \
        [lmap c [dict get $v caps] {list [lindex $c 0] [six [lindex $c 1]]}] [six $total] \
        [dict get $v shunts] [dict get $v kind] [dict get $v rail] [dict get $v state]
} -result {3 {0 A 1 A.t0 2 A.t1} 0 {{0 1 0.15} {0 2 0.25}} {{0 0.15} {1 0.9} {2 1.7}} 2.75 {} tree 0 {A 0}}

test view-2 {an output driven high: the PMOS channel to VPWR becomes a shunt at its terminal} -body {
    set v [strand::view::driving view_stack Z {A 0 B 0 EN 0} -netlist [case view_stack]]
    lassign [lindex [dict get $v shunts] 0] node ms
    list [dict get $v rail] [llength [dict get $v shunts]] [dict get $v named $node] \
        [expr {$ms >= $strand::view::conducts * 1e3}] [lmap c [dict get $v channels] {lrange $c 0 2}] \
        [dict get $v lumped] [dict get $v kind]
} -result {1 1 Z.t2 1 {{X3 4 ground}} {} tree}

test view-3 {two conducting NMOS fingers into one lumped node close a loop} -body {
    set v [strand::view::driving view_stack Z {A 1 B 1 EN 0 Z 0} -netlist [case view_stack]]
    set named [dict get $v named]
    list [dict get $v kind] [dict get $v rail] [dict get $v shunts] [dict get $v lumped] \
        [lmap c [dict get $v channels] {list [lindex $c 0] [dict get $named [lindex $c 1]] [dict get $named [lindex $c 2]]}] \
        [dict get $v dropped]
} -result {mesh 0 {} a_1 {{X0 Z.t0 a_1} {X1 a_1 Z.t1}} {{C3 Z a_1.t0 0.02}}}

test view-4.1 {an unknown net fails, naming it} -body {
    strand::view::driving view_stack Q {A 1 B 1 EN 0} -netlist [case view_stack]
} -returnCodes error -result {view: view_stack: no net Q}

test view-4.2 {an output held by nothing at its state fails, naming it} -body {
    strand::view::driving view_stack Z {A 1 B 1 EN 0} -netlist [case view_stack]
} -returnCodes error -result {view: view_stack: net Z: pin Z is held by nothing at A=1 B=1 EN=0: give it a level in the state, as for a three-state output with its driver off}

test view-5 {a garbled or missing .op value fails, naming the net} -body {
    set loaded [strand::view::load view_tree [case view_tree]]
    set garbled [dict replace $tree_values X0 [dict replace [dict get $tree_values X0] cgg garbled]]
    set missing [dict replace $tree_values X1 [dict remove [dict get $tree_values X1] cgdo]]
    list [catch {strand::view::assemble $loaded A {A 0} $garbled} e1] $e1 \
        [catch {strand::view::assemble $loaded A {A 0} $missing} e2] $e2
} -result {1 {view: view_tree: net A: device X0: cgg is 'garbled', not a number} 1 {view: view_tree: net A: device X1 has no cgdo in the .op values}}

# In this state every internal node of a2111oi_1 reaches a rail through an on channel.
test view-6 {a2111oi_1 A1: the view's total capacitance against an AC run of the full extraction} -body {
    set state {A1 0 A2 1 B1 0 C1 0 D1 0}
    set file [case rc_a2111oi_1]
    set v [strand::view::driving a2111oi_1 A1 $state -netlist $file]
    set ac [dict get [strand::view::admittance a2111oi_1 A1 $state -netlist $file] capacitance]
    set total 0.0
    foreach c [dict get $v caps] { set total [expr {$total + [lindex $c 1]}] }
    set agree [expr {abs($total - $ac) <= max(0.02 * abs($ac), 0.05)}]
    list [dict get $v kind] [dict get $v rail] \
        [expr {$agree ? "agree" : "view $total fF against AC $ac fF at [strand::view::describe $state]"}]
} -result {tree 0 agree}

cleanupTests
