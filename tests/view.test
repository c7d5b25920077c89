lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
proc case {name} { file join $::here cases $name.spice }

# fF to six digits
proc six {list} { lmap x $list { format %.6g $x } }

# The hand tree's .op values: only the gate terms of its two devices load A. The channels'
# gds say that X1 holds Y at VPWR, so the coupling C3 from A to Y is grounded.
set tree_values {
    X0 {cgg 0.5e-15 cgdo 0.1e-15 cgso 0.1e-15 cgbo 0.0 gds 1e-12}
    X1 {cgg 1.0e-15 cgdo 0.2e-15 cgso 0.2e-15 cgbo 0.0 gds 3e-4}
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

# Hand .op values of view_float in fF, gds in S and vds in V, with the gds of X1 and X2 set by
# B and C and X1's vds by X1VDS. Terminal capacitances of X0: gg 0.6, gs -0.3, sg -0.25,
# ss 0.65. Of X1: dd 0.4, ds -0.02, sd -0.03, ss 0.42. Of X2: dd 0.4. Of X3: gg 1.0.
proc float_values {b c {x0 {}} {x1vds 0.05}} {
    set stack {cgg 0.3 cgd -0.05 cgs -0.05 cdg -0.04 cdd 0.1 cds -0.02 csg -0.06 csd -0.03 css 0.12
        cgdo 0.1 cgso 0.1 cgbo 0 capbd 0.2 capbs 0.2 vds 0.05}
    set devices [dict create \
        X0 [dict merge {cgg 0.4 cgd -0.1 cgs -0.2 cdg -0.1 cdd 0.15 cds -0.05 csg -0.15 csd -0.05 css 0.3
            cgdo 0.1 cgso 0.1 cgbo 0 capbd 0.2 capbs 0.25 gds 1e-12 vds 0.9} $x0] \
        X1 [dict merge $stack [list gds [expr {$b ? 3e-4 : 1e-12}] vds $x1vds]] \
        X2 [dict merge $stack [list gds [expr {$c ? 3e-4 : 1e-12}]]] \
        X3 {cgg 0.8 cgd -0.3 cgs -0.3 cdg -0.3 cdd 0.4 cds -0.1 csg -0.3 csd -0.1 css 0.4
            cgdo 0.1 cgso 0.1 cgbo 0 capbd 0.3 capbs 0.3 gds 3e-4 vds 0.0}]
    set out [dict create]
    dict for {dev params} $devices {
        dict for {p v} $params { dict set out $dev $p [expr {$p in {gds vds} ? $v : $v * 1e-15}] }
    }
    return $out
}

# the view's caps in fF against HAND, each within 1e-6 fF, and its floating groups
proc float_view {state hand {x1vds 0.05}} {
    set v [strand::view::assemble [strand::view::load view_float [case view_float]] A $state \
        [float_values [dict get $state B] [dict get $state C] {} $x1vds]]
    set out {}
    foreach c [dict get $v caps] h $hand {
        lassign $c i farads
        lappend out [expr {abs($farads - $h) <= 1e-6 ? [dict get $v named $i] : "[dict get $v named $i] $farads fF, not $h"}]
    }
    list $out [lmap g [dict get $v floating] {list [lindex $g 0] [format %.6f [lindex $g 1]]}]
}

# With A = 0 X3 holds Y at VPWR. Held, A is 0.1 + 0.05 fF, A.t0 takes X0's gate 0.6 fF and
# A.t1 X3's gate 1.0 fF and C6 to Y 0.03 fF. With C = 1 m2 is held and m1 floats alone. Its
# capacitance is ss of X0 0.65, dd of X1 0.4, C1 0.2, C3 0.05 and C4 0.04, 1.34 fF, and the view
# pulls it by sg of X0 and C3, -0.25 - 0.05 = -0.3 fF, so v = 0.3 / 1.34. A gains -0.05 v and
# A.t0 gs of X0 times v, -0.3 v. The held view gave 1.78 fF; sharing takes 0.35 v = 0.078358.
test view-7 {a floating net beyond two off channels shares the pin's charge, against the hand calculation} -body {
    set v [expr {0.3 / 1.34}]
    float_view {A 0 B 0 C 1} [list [expr {0.15 - 0.05 * $v}] [expr {0.6 - 0.3 * $v}] 1.03]
} -result {{A A.t0 A.t1} {{m1 0.223881}}}

# With B = C = 0, m1 and m2 float apart. m2 holds ss of X1 0.42, dd of X2 0.4, C2 0.3 and
# C4 0.04, 1.16 fF. They couple by C4 and X1, ds -0.02 - 0.04 = -0.06 on m1's row and sd
# -0.03 - 0.04 = -0.07 on m2's. So 1.34 v1 - 0.06 v2 = 0.3 and -0.07 v1 + 1.16 v2 = 0, with
# determinant 1.5502: v1 = 0.348 / 1.5502, v2 = 0.021 / 1.5502. The view's rows are as in view-7.
test view-8 {two floating groups coupled to each other, against the hand calculation} -body {
    set v1 [expr {0.348 / 1.5502}]
    float_view {A 0 B 0 C 0} [list [expr {0.15 - 0.05 * $v1}] [expr {0.6 - 0.3 * $v1}] 1.03]
} -result {{A A.t0 A.t1} {{m1 0.224487} {m2 0.013547}}}

# With B = 1 X1 joins m1 and m2 into one group, whose capacitance is the sum of the 2 x 2
# matrix of view-8, 1.34 - 0.06 - 0.07 + 1.16 = 2.37 fF, so v = 0.3 / 2.37.
test view-9 {two nets joined by a conducting channel float as one group} -body {
    set v [expr {0.3 / 2.37}]
    float_view {A 0 B 1 C 0} [list [expr {0.15 - 0.05 * $v}] [expr {0.6 - 0.3 * $v}] 1.03]
} -result {{A A.t0 A.t1} {{{m1 m2} 0.126582}}}

test view-10 {a view node that charge sharing would leave negative fails, naming it} -body {
    # cgs of X0 at -5 fF makes gs -5.1 fF, and A.t0 0.6 - 5.1 * 0.3 / 1.34 fF.
    strand::view::assemble [strand::view::load view_float [case view_float]] A {A 0 B 0 C 1} \
        [float_values 0 1 {cgs -5}]
} -returnCodes error -match glob -result {view: view_float: net A: node A.t0 has negative capacitance -0.54179* fF at A=0 B=0 C=1}

test view-11 {a floating group whose own capacitance is not positive fails, naming its nets} -body {
    # css of X0 at -1.5 fF makes ss -1.15 fF, and m1 -1.15 + 0.4 + 0.29 fF.
    strand::view::assemble [strand::view::load view_float [case view_float]] A {A 0 B 0 C 1} \
        [float_values 0 1 {css -1.5}]
} -returnCodes error -match glob -result {view: view_float: net A: the floating group m1 has capacitance -0.46* fF at A=0 B=0 C=1, which must be positive}

test view-12.1 {a device in reverse mode takes its intrinsic values with drain and source swapped} -body {
    set intrinsic {cgg 10 cgd 11 cgs 12 cdg 13 cdd 14 cds 15 csg 16 csd 17 css 18}
    set outer {cgdo 1 cgso 2 cgbo 3 capbd 4 capbs 5}
    set out {}
    foreach vds {0.3 -0.3} {
        set values [dict create X0 [dict merge $intrinsic $outer [list vds $vds]]]
        lappend out [lmap pair {gg gd gs dg dd ds sg sd ss} {
            strand::view::terminal_cap hand $values X0 [string index $pair 0] [string index $pair 1]
        }]
    }
    set out
} -result {{16.0 10.0 10.0 12.0 19.0 15.0 14.0 17.0 25.0} {16.0 11.0 9.0 15.0 23.0 17.0 11.0 15.0 21.0}}

# As view-8 with X1 in reverse mode: its dd is css + cgdo + capbd = 0.42 and its ss
# cdd + cgso + capbs = 0.4, its ds csd -0.03 and its sd cds -0.02. So m1 holds 1.36 fF, m2
# 1.14 fF, the rows couple by -0.07 and -0.06, the determinant is 1.5462, v1 = 0.342 / 1.5462
# and v2 = 0.018 / 1.5462.
test view-12.2 {two floating groups joined by a device in reverse mode, against the hand calculation} -body {
    set v1 [expr {0.342 / 1.5462}]
    float_view {A 0 B 0 C 0} [list [expr {0.15 - 0.05 * $v1}] [expr {0.6 - 0.3 * $v1}] 1.03] -0.05
} -result {{A A.t0 A.t1} {{m1 0.221187} {m2 0.011641}}}

cleanupTests
