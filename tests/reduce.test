lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]
set nand [file join $cases reduce_nand.spice]

# The package comes from build/ext. Without it these tests fail, since a check that cannot run
# has failed.
set strandnum_missing [catch {strand::realise::load_package} strandnum_why]

# cards of a netlist text between its .subckt line for CELL and the .ends, comments left out
proc body {text cell} {
    set out {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match ".subckt $cell *" $line]} { set inside 1; lappend out $line; continue }
        if {!$inside || [string index $line 0] eq "*"} continue
        if {[string match .ends* $line]} break
        lappend out $line
    }
    return $out
}

# the largest entry of a list of admittance matrices, and the largest difference of two
proc gap {a b} {
    set top 0.0
    set worst 0.0
    foreach ma $a mb $b {
        foreach ra $ma rb $mb {
            foreach ea $ra eb $rb {
                set top [expr {max($top, hypot([lindex $ea 0], [lindex $ea 1]))}]
                set worst [expr {max($worst, hypot([lindex $ea 0] - [lindex $eb 0], [lindex $ea 1] - [lindex $eb 1]))}]
            }
        }
    }
    return [expr {$worst / $top}]
}

test reduce-1.1 {the multiport view of A: extracted nodes, kOhm, fF at the nodes, pin then terminals} -body {
    set net [strand::reduce::multiport reduce_nand A $nand]
    list [dict get $net name] [dict get $net nodes] [dict get $net named] [dict get $net resistors] \
        [lmap c [dict get $net caps] {list [lindex $c 0] [format %.6g [lindex $c 1]]}] [dict get $net ports] [dict get $net pins]
} -result {{reduce_nand A} 4 {A A.n0 A.t0 A.t1} {{0 1 0.15} {1 2 0.1} {1 3 0.12}} {{0 0.1} {1 0.3} {2 0.15} {3 0.2}} {0 2 3} {A A.t0 A.t1}}

test reduce-1.2 {q = k p, capped at nodes plus ports, where the model says full size} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set net [strand::reduce::multiport reduce_nand A $nand]
    lmap k {1 2 3 9} {
        set model [strand::reduce::model $net $k]
        list [dict get $model q] [dict get $model full] [dict get $model size]
    }
} -result {{3 0 7} {6 0 7} {7 1 7} {7 1 7}}

# Y(0) at the pin with the gates held: 150 ohms, then 100 and 120 ohms in parallel, 4.88889 mS.
test reduce-1.3 {a three-port fixture net keeps its DC admittance at k = 1} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set net [strand::reduce::multiport reduce_nand A $nand]
    set model [strand::reduce::model $net 1]
    set full [strandnum::admittance $net 0]
    set reduced [strandnum::admittance $model 0]
    list [dict get $model p] [dict get $model q] [expr {[gap $full $reduced] < 1e-9}] \
        [format %.6g [lindex $full 0 0 0 0]]
} -result {3 3 1 4.88889}

test reduce-1.4 {an order that is not a whole number of at least 1, and a rail, are refused} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set net [strand::reduce::multiport reduce_nand A $nand]
    list [catch {strand::reduce::model $net 0} m] $m [catch {strand::reduce::multiport reduce_nand VGND $nand} m] $m
} -result {1 {reduce: reduce_nand A: the order k = '0' is not a whole number of at least 1} 1 {reduce: reduce_nand: net VGND is a rail, which is kept as extracted}}

test reduce-2.1 {the reduced netlist: ports in order, devices unchanged, coupling ends moved to ports, rails untouched} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set text [strand::reduce::netlist reduce_nand {A 1 Y 2} -netlist $nand]
    set cell [body $text reduce_nand]
    set extracted [body [strand::netlist::included $nand] reduce_nand]
    set devices [lsearch -all -inline -glob $extracted X*]
    set rails [lsearch -all -inline -regexp $extracted {^(R7|C1[456]) }]
    list [lindex $cell 0] [expr {[lsearch -all -inline -glob $cell X?\ *] eq $devices}] \
        [expr {[lsearch -all -inline -regexp $cell {^(R7|C1[456]) }] eq $rails}] \
        [lsearch -all -inline -regexp $cell {^C1[0-3] }] [lsearch -all -inline -glob $cell Xr_*] \
        [lsearch -all -inline -regexp $cell {^R[0-5] |^C[0-7] |\.n0}]
} -result {{.subckt reduce_nand A B VGND VNB VPB VPWR Y} 1 1 {{C10 A.t0 Y.t0 0.05f} {C11 B Y.t0 0.03f} {C12 A.t0 B 0.02f} {C13 A Y 0.04f}} {{Xr_A A A.t0 A.t1 reduce_nand__A__q3} {Xr_Y Y Y.t0 Y.t1 reduce_nand__Y__q6}} {}}

test reduce-2.2 {an end on a net kept as extracted stays where it was} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set cell [body [strand::reduce::netlist reduce_nand {A 1} -netlist $nand] reduce_nand]
    lsearch -all -inline -regexp $cell {^C1[0-2] |^R[3-5] }
} -result {{R3 Y Y.n0 40} {R4 Y.n0 Y.t0 30} {R5 Y.n0 Y.t1 35} {C10 A.t0 Y.n0 0.05f} {C11 B Y.n0 0.03f} {C12 A.t0 B 0.02f}}

test reduce-2.3 {a net with no resistor and a net of ports alone are kept as extracted, and the header says so} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set built [strand::reduce::build reduce_nand {B 1 a_1 2} -netlist $nand]
    set text [dict get $built text]
    list [dict get $built kept] [dict size [dict get $built models]] [lsearch -all -inline -regexp [split $text \n] {^\* net }] \
        [expr {[body $text reduce_nand] eq [body [strand::netlist::included $nand] reduce_nand]}]
} -result {{B {it has no resistor} a_1 {all its nodes are ports}} 0 {{* net A kept as extracted: not among the nets to reduce} {* net B kept as extracted: it has no resistor} {* net Y kept as extracted: not among the nets to reduce} {* net a_1 kept as extracted: all its nodes are ports}} 1}

test reduce-2.4 {a missing extraction fails with the cell's name} -body {
    set dir [makeDirectory strand_reduce]
    set env(STRAND_ROOT) $dir
    set code [catch {strand::reduce::netlist a2111oi_1 {A1 1}} m]
    unset env(STRAND_ROOT)
    set given [catch {strand::reduce::netlist reduce_nand {A 1} -netlist [file join $dir none.spice]} n]
    removeDirectory strand_reduce
    list $code $m $given $n
} -match glob -result {1 {reduce: sky130_fd_sc_hd__a2111oi_1: no extraction */build/rc/sky130_fd_sc_hd__a2111oi_1.spice (run bin/strand-scout extract first)} 1 {reduce: reduce_nand: no extraction */none.spice (run bin/strand-scout extract first)}}

test reduce-2.5 {write: build/reduced/<cell>.spice, its title and a comment naming the command} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set dir [makeDirectory strand_reduce]
    set env(STRAND_ROOT) $dir
    set path [strand::reduce::write reduce_nand {A 1} -netlist $nand -command "bin/strand-scout reduce -k 1 reduce_nand"]
    unset env(STRAND_ROOT)
    set f [open $path]; set lines [lrange [split [read $f] \n] 0 1]; close $f
    removeDirectory strand_reduce
    list [expr {$path eq [file join $dir build reduced reduce_nand.spice]}] {*}$lines
} -match glob -result {1 {* reduce_nand reduced netlist, generated by strand-scout} {* Generated by `bin/strand-scout reduce -k 1 reduce_nand` from */reduce_nand.spice; do not edit.}}

# Operating points of a2111oi_1 at tt_025C_1v80 with every input at 0 V, from its full extraction
# and from the netlist with every net reduced at k = 1: V(Y) unloaded, where Y sits at VDD, and
# with 10 uA drawn from Y, which passes through the PMOS stack and the wires of Y and the
# stack's nets, so that their DC conductances show.
test reduce-3.1 {a2111oi_1 reduced at k = 1 simulates, and its DC output is within 1 mV of the full extraction's} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set file [file join $cases rc_a2111oi_1.spice]
    set loaded [strand::reduce::load sky130_fd_sc_hd__a2111oi_1 $file]
    set cell [dict get $loaded cell]
    set text [strand::reduce::netlist $cell [strand::reduce::orders $loaded 1] -netlist $file]
    set corner [strand::corner::load tt_025C_1v80]
    set state [dict create A1 0 A2 0 B1 0 C1 0 D1 0]
    lassign [strand::view::sources $loaded $corner $state] sources nodes
    set jobs [join [list op "let strand_y = v(n_Y)" "echo \"R open y = \$&strand_y\"" "destroy all" \
        "alter iload dc = 10e-6" op "let strand_y = v(n_Y)" "echo \"R loaded y = \$&strand_y\""] \n]
    set decks {}
    foreach kind {full reduced} netlist [list [dict get $loaded text] $text] {
        lappend decks [dict create name "reduce test $kind" jobs {open y loaded y} text [strand::runner::template leakage_op.sp [dict create \
            CELL $cell LABEL "$kind netlist, inputs low" MODELCARD [strand::runner::modelcard $corner] \
            NETLIST [string trim $netlist] TEMP [dict get $corner temp] SOURCES "$sources\niload n_Y 0 dc 0" \
            PORTNODES $nodes SAVES v(n_Y) JOBS $jobs]]]
    }
    lassign [strand::runner::run $decks -label "reduce test"] full reduced
    set out {}
    foreach job {open loaded} {
        lappend out [expr {abs([dict get $reduced $job y] - [dict get $full $job y]) < 1e-3}]
    }
    lappend out [expr {[dict get $full open y] > 1.79}] [expr {[dict get $full loaded y] > 1.0 && [dict get $full loaded y] < 1.79}]
} -result {1 1 1 1}

cleanupTests
