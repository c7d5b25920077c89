lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require strandbench
package require tcltest 2.5
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]

# y1 = 2 fF and y2 = -1 fF ps give tau = 0.5 ps, so y0's natural size is 4 mS.
set reference {0 2.0 -1.0 0.5}

test reduction-1.1 {a moment just past the tolerance, and one just inside} -body {
    set past [lreplace $reference 2 2 [expr {-1.0 * (1 + 1.01e-6)}]]
    set inside [lreplace $reference 2 2 [expr {-1.0 * (1 + 0.99e-6)}]]
    list [lmap r [list $past $inside] {
        lassign [strand::reduction::compare $reference $r] share at
        list [expr {$share > 1}] $at
    }]
} -result {{{1 2} {0 2}}}

test reduction-1.2 {the worst of two unequal errors, in both orders} -body {
    set a [lreplace [lreplace $reference 1 1 [expr {2.0 * (1 + 3e-7)}]] 3 3 [expr {0.5 * (1 + 5e-7)}]]
    set b [lreplace [lreplace $reference 1 1 [expr {2.0 * (1 + 5e-7)}]] 3 3 [expr {0.5 * (1 + 3e-7)}]]
    list [lindex [strand::reduction::compare $reference $a] 1] [lindex [strand::reduction::compare $reference $b] 1] \
        [format %.2f [lindex [strand::reduction::compare $reference $a] 0]]
} -result {3 1 0.50}

test reduction-1.3 {a vanishing y0 is held to the floor of its natural size} -body {
    # floor 1e-3 of 4 mS, times the tolerance 1e-6: 4e-9 mS
    lmap y0 {4.04e-9 3.96e-9 -4.04e-9} {
        expr {[lindex [strand::reduction::compare $reference [lreplace $reference 0 0 $y0]] 0] > 1}
    }
} -result {1 0 1}

test reduction-1.4 {garbled, missing and degenerate moments fail} -body {
    set out {}
    foreach r [list {0 2.0 -1.0 abc} {0 2.0 -1.0} {0 2.0 -1.0 NaN}] {
        lappend out [catch {strand::reduction::compare $reference $r} m] $m
    }
    lappend out [catch {strand::reduction::compare {0 0 -1.0 0.5} {0 0 -1.0 0.5}} m] $m
} -result {1 {reduction: moment 'abc' is not a finite number} 1 {reduction: 4 reference moments against 3 reduced} 1 {reduction: moment 'NaN' is not a finite number} 1 {reduction: y1 and y2 vanish on both sides: 0 0 -1.0 0.5 against 0 0 -1.0 0.5}}

test reduction-1.5 {a reference that lost y2, as the tree recursion with dropped loads gives, fails the comparison} -body {
    expr {[lindex [strand::reduction::compare {0 0.5 0 0} $reference] 0] > 1}
} -result 1

test reduction-1.6 {a basis gives the natural size where both compared lists lost y2} -body {
    list [lindex [strand::reduction::compare {0 0.5 0 0} {0 0.5 0 0} [list $reference]] 0] \
        [expr {[lindex [strand::reduction::compare {0 0.5 0 0} {0 0.5 1e-3 0} [list $reference]] 0] > 1}]
} -result {0.0 1}

# The package comes from build/ext. Without it these tests fail, since a check that cannot run
# has failed.
set strandnum_missing [catch {strand::reduction::load_package} strandnum_why]

test reduction-2.1 {passivity: a negative C~ eigenvalue alone and a right-half-plane pole alone, each flagged, in both orders} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set out {}
    foreach g {{{2 0} {0 -1}} {{-1 0} {0 2}} {{2 0} {0 -1}} {{-1 0} {0 2}} {{2 0} {0 1}}} \
            c {{{4 0} {0 -1}} {{-1 0} {0 4}} {{4 0} {0 1}} {{1 0} {0 4}} {{4 0} {0 1}}} {
        lassign [strand::reduction::passive [dict create G $g C $c B {1 1}]] ok least rightmost
        lappend out [list $ok [expr {$least < 0}] [expr {$rightmost >= 0}]]
    }
    set out
} -result {{0 1 0} {0 1 0} {0 0 1} {0 0 1} {1 0 0}}

test reduction-2.2 {a2111oi_1's A1: PRIMA's moments agree with the tree recursion and the model is passive} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set view [strand::view::driving sky130_fd_sc_hd__a2111oi_1 A1 {A1 0 A2 0 B1 0 C1 0 D1 0} -netlist [file join $cases rc_a2111oi_1.spice]]
    set r [strand::reduction::judge $view]
    list [dict get $r method] [expr {[dict get $r share] < 1}] [dict get $r passive] \
        [expr {abs([lindex [dict get $r reference] 1] - [tcl::mathop::+ {*}[lmap c [dict get $view caps] {lindex $c 1}]]) < 1e-9}]
} -result {tree_moments 1 1 1}

test reduction-2.3 {ebufn_4's Z with its driver off at A = 0 and A = 1: both views run, the first a mesh through four channels} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set out {}
    foreach a {0 1} {
        set view [strand::view::driving sky130_fd_sc_hd__ebufn_4 Z [dict create A $a TE_B 1 Z 0] -netlist [file join $cases rc_ebufn_4.spice]]
        set r [strand::reduction::judge $view]
        lappend out [dict get $view kind] [dict get $view rail] [llength [dict get $view channels]] \
            [dict get $r method] [expr {[dict get $r share] < 1}] [dict get $r passive]
    }
    set out
} -result {mesh 0 4 mna_moments 1 1 mesh 0 0 mna_moments 1 1}

# a three-state cell by hand: A and TE_B reach gates only, Z a drain
set loaded [dict create cell sky130_fd_sc_hd__ebufn_4 parsed [dict create \
    ports {A TE_B VGND VNB VPB VPWR Z} \
    devices {{X0 {Z.t0 A.t0 VGND.t1 VNB.t0} sky130_fd_pr__nfet_01v8 {}} {X1 {Z.t1 TE_B.t0 VPWR.t1 VPB.t0} sky130_fd_pr__pfet_01v8 {}}}]]

test reduction-3.1 {views: every pin with the inputs low, and the three-state output in each state that disables it, held low} -body {
    strand::reduction::views $loaded {Z TE_B}
} -result {{A {A 0 TE_B 0}} {TE_B {A 0 TE_B 0}} {Z {A 0 TE_B 1 Z 0}} {Z {A 1 TE_B 1 Z 0}} {Z {A 0 TE_B 0}}}

test reduction-3.2 {an output that no state disables fails} -body {
    catch {strand::reduction::views $loaded {Z {A&!A}}} m
    set m
} -result {reduction: sky130_fd_sc_hd__ebufn_4: no state disables Z (A&!A)}

test reduction-4.1 {a cell's subckt from a file of includes, from a file of several cells, and a missing one} -body {
    set dir [makeDirectory strand_reduction]
    set f [open $dir/includes.spice w]; puts $f ".include \"[file join $cases rc_nand2_1.spice]\""; close $f
    set one [strand::reduction::cell_file $dir/includes.spice sky130_fd_sc_hd__nand2_1]
    set f [open [file join $cases rc_nand2_1.spice]]; set text [read $f]; close $f
    set f [open $dir/both.spice w]; puts $f "$text\n[string map {nand2_1 nand2_x} $text]"; close $f
    set copy [strand::reduction::cell_file $dir/both.spice sky130_fd_sc_hd__nand2_x]
    set parsed [strand::rc::read $copy]
    set code [catch {strand::reduction::cell_file $dir/includes.spice sky130_fd_sc_hd__nor2_1} m]
    removeDirectory strand_reduction
    list [expr {$one eq [file join $cases rc_nand2_1.spice]}] [dict get $parsed cell] $code $m
} -match glob -result {1 sky130_fd_sc_hd__nand2_x 1 {reduction: no .subckt sky130_fd_sc_hd__nor2_1 in */includes.spice or the files it includes}}

test reduction-5.1 {the q = 2 step delay of a capacitor behind a wire, through the driver's resistance, by hand} -body {
    if {$strandnum_missing} { error $strandnum_why }
    # The pin sees 1 - Rd / (Rd + R) exp(-t / tau) with tau = (Rd + R) C, so its half level
    # comes at tau ln(2 Rd / (Rd + R)): 101 ps ln(20000 / 10100) = 69.007 ps.
    set view [dict create name hand nodes 2 resistors {{0 1 0.1}} shunts {} caps {{1 10.0}} ports {0} state {A 0}]
    set two [strandnum::prima $view 2]
    lassign [lindex [strand::reduction::steps [list [list $view $two]] 1e4] 0] full reduced
    list [expr {abs($full - 69.007) < 0.35}] [expr {abs($reduced - $full) < 0.01 * $full}]
} -result {1 1}

cleanupTests
