lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require strandbench
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
proc case {name} { file join $::here cases $name.spice }

# The package comes from build/ext. Without it the tests that need it fail, since a check that
# cannot run has failed.
set strandnum_missing [catch {strand::view::numerics} strandnum_why]

# Two gates on A: X0 of cgg 0.5 fF with 0.1 fF overlap at each of drain and source, X1 of cgg
# 1.0 fF with 0.2 fF at each. With the wires' 0.6 fF and the coupling of 0.05 fF the pin sees
# 0.7 + 1.4 + 0.6 + 0.05 = 2.75 fF, with X1's channel holding Y, the far end of the coupling.
set gates {
    X0 {cgg 0.5e-15 cgdo 0.1e-15 cgso 0.1e-15 cgbo 0.0 gds 1e-12}
    X1 {cgg 1.0e-15 cgdo 0.2e-15 cgso 0.2e-15 cgbo 0.0 gds 3e-4}
}

test pincap-1 {y1 of two gates of known cgg on a three-node tree against the hand sum} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set view [strand::view::assemble [strand::view::load view_tree [case view_tree]] A {A 0} $gates]
    lassign [strand::view::moments $view 1] method y
    list $method [format %.9f [lindex $y 1]]
} -result {tree_moments 2.750000000}

test pincap-2.1 {a difference just past and just inside the bound, at its 2% part and at its 0.05 fF floor} -body {
    set out {}
    # 2% of 10 fF is 0.2 fF; 2% of 1 fF is under the floor
    foreach {y1 cac} {10.201 10.0 10.199 10.0 9.799 10.0 1.0505 1.0 1.0495 1.0 0.9495 1.0} {
        lappend out [expr {[strand::pincap::compare $y1 [dict create capacitance $cac]] > 1}]
    }
    set out
} -result {1 0 1 1 0 1}

test pincap-2.2 {the worst of two unequal shares, in both orders} -body {
    set a [dict create share 0.3 name a]
    set b [dict create share 0.7 name b]
    list [dict get [strand::pincap::worst [list $a $b]] name] [dict get [strand::pincap::worst [list $b $a]] name]
} -result {b b}

test pincap-2.3 {a missing AC result fails, in the comparison and in the AC deck's results} -body {
    set deck [dict create name "hand AC deck" jobs [dict create a0 {c g} a1 {c g}]]
    list [catch {strand::pincap::compare 2.0 {}} e1] $e1 \
        [catch {strand::view::batch_admittances $deck {a0 {c 1e-15 g 0}}} e2] $e2 \
        [catch {strand::view::batch_admittances $deck {a0 {c 1e-15 g 0} a1 {g 0}}} e3] $e3 \
        [catch {strand::pincap::worst {}} e4] $e4
} -result {1 {pincap: no AC capacitance to judge y1 = 2.0 fF against} 1 {view: hand AC deck: job a1 has no AC result c} 1 {view: hand AC deck: job a1 has no AC result c} 1 {pincap: no pin judged}}

test pincap-3 {a2111oi_1's A1 at every input state: y1 against the AC run of the full extraction, within the bound} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set loaded [strand::view::load sky130_fd_sc_hd__a2111oi_1 [case rc_a2111oi_1]]
    set g [lindex [strand::pincap::groups $loaded {}] 0]
    dict set g items [lmap it [dict get $g items] {expr {[lindex $it 0] eq "A1" ? $it : [continue]}}]
    set rows [strand::pincap::measure [strand::corner::load tt_025C_1v80] [list [list $loaded [list $g]]]]
    set worst [strand::pincap::worst $rows]
    list [llength $rows] [lsort -unique [lmap r $rows {dict get $r method}]] \
        [expr {[dict get $worst share] <= 1 ? "within" : "[dict get $worst name]: [dict get $worst share] of the bound"}]
} -result {32 tree_moments within}

# Every input of view_float at every state, where m1, m2 and Y float in turn. Each view reaches
# no rail, so y1 is exact and the AC value differs from it only by the y3 term and the off
# channels' leakage, both under 1e-5 of it here. With the floating nets held, A at A=1 B=0 C=0
# was 7 times the bound.
test pincap-4 {view_float's inputs at every state: y1 with the floating nets against the AC run} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set loaded [strand::view::load view_float [case view_float]]
    set rows [strand::pincap::measure [strand::corner::load tt_025C_1v80] [list [list $loaded [strand::pincap::groups $loaded {}]]]]
    set off {}
    foreach r $rows {
        if {abs([dict get $r y1] - [dict get $r capacitance]) > 1e-5 * abs([dict get $r capacitance])} {
            lappend off "[dict get $r name]: y1 [dict get $r y1] fF, AC [dict get $r capacitance] fF"
        }
    }
    set worst [strand::pincap::worst $rows]
    list [llength $rows] [expr {[dict get $worst share] <= 1 ? "within" : "[dict get $worst name]: [dict get $worst share] of the bound"}] $off
} -result {24 within {}}

# B1 and C1 gate the PMOS stack, whose inner nets float in some states. With those nets held,
# 8 of these 64 views were over the bound, C1 at 9.2 times.
test pincap-5 {a2111oi_1's B1 and C1 at every input state: y1 against the AC run of the full extraction} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set loaded [strand::view::load sky130_fd_sc_hd__a2111oi_1 [case rc_a2111oi_1]]
    set g [lindex [strand::pincap::groups $loaded {}] 0]
    dict set g items [lmap it [dict get $g items] {expr {[lindex $it 0] in {B1 C1} ? $it : [continue]}}]
    set rows [strand::pincap::measure [strand::corner::load tt_025C_1v80] [list [list $loaded [list $g]]]]
    set over [lmap r $rows { if {[dict get $r share] <= 1} continue; format "%s: %.3g of the bound" [dict get $r name] [dict get $r share] }]
    list [llength $rows] $over
} -result {64 {}}

# The output stage's devices run in reverse mode where the layout names drain and source against
# the bias. Read in the netlist's frame, their intrinsic values put y1 1.2% from the AC run at
# A=1 TE_B=1 Z=0; in the device's frame y1 is exact, since no view here reaches a rail.
test pincap-6 {ebufn_4's Z with its driver off: y1 against the AC run within 1e-4 of it} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set loaded [strand::view::load sky130_fd_sc_hd__ebufn_4 [case rc_ebufn_4]]
    set g [lindex [strand::pincap::groups $loaded {Z TE_B}] 1]
    set rows [strand::pincap::measure [strand::corner::load tt_025C_1v80] [list [list $loaded [list $g]]]]
    set off [lmap r $rows {
        set gap [expr {abs([dict get $r y1] - [dict get $r capacitance])}]
        if {$gap <= 1e-4 * abs([dict get $r capacitance])} continue
        format "%s: y1 %.6g fF, AC %.6g fF" [dict get $r name] [dict get $r y1] [dict get $r capacitance]
    }]
    list [llength $rows] [lsort -unique [lmap r $rows {dict get $r rail}]] $off
} -result {4 0 {}}

cleanupTests
