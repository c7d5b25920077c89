lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

# The package comes from build/ext. Without it these tests fail, since a check that cannot run
# has failed.
set strandnum_missing [catch {strand::realise::load_package} strandnum_why]

# A two-port hand net: the pin, one internal node and a gate, capacitance at all three.
set two {name two nodes 3 resistors {{0 1 0.2} {1 2 0.3}} caps {{0 0.5} {1 1.0} {2 0.25}} ports {0 2}}

# A reduced model by hand with C~ diagonal: poles at -2 and -0.75 per ps.
set hand {G {{2 0} {0 3}} C {{1 0} {0 4}} B {{1} {0.5}}}

# the model's check deck with the value of one element's card negated
proc flipped {deck element} {
    set lines {}
    set done 0
    foreach line [split [dict get $deck text] \n] {
        if {[lindex $line 0] eq $element} {
            set line [lreplace $line end end [expr {-[lindex $line end]}]]
            incr done
        }
        lappend lines $line
    }
    if {$done != 1} { error "no single card $element in the deck" }
    dict set deck text [join $lines \n]
    return $deck
}

test realise-1.1 {the hand model's subckt: units, signs and one VCCS per nonzero entry} -body {
    set text [strand::realise::subckt $hand hand]
    lmap line [split $text \n] { if {[string index $line 0] eq "*"} continue; set line }
} -result {{.subckt hand p1} {c_s1 s1 0 1.0000000000000001e-15} {c_s2 s2 0 4.0000000000000003e-15} {g_s1_s1 s1 0 s1 0 0.002} {g_s2_s2 s2 0 s2 0 0.0030000000000000001} {g_s1_p1 0 s1 p1 0 0.001} {g_s2_p1 0 s2 p1 0 0.00050000000000000001} {g_p1_s1 p1 0 s1 0 0.001} {g_p1_s2 p1 0 s2 0 0.00050000000000000001} {.ends hand}}

test realise-1.2 {check frequencies: half, once and twice the slowest pole's} -body {
    if {$strandnum_missing} { error $strandnum_why }
    # poles at 0.75 and 2 per ps, the slowest at 119.366 GHz
    lmap f [strand::realise::frequencies $hand hand] { format %.5g $f }
} -result {59.683 119.37 238.73}

test realise-1.3 {a model whose G' is singular with a port on the idle state, and one with a negative C~ eigenvalue, refused by name} -body {
    set out {}
    lappend out [catch {strand::realise::subckt {G {{0 0} {0 1}} C {{1 0} {0 1}} B {{1} {0}}} stuck} m] $m
    lappend out [catch {strand::realise::subckt {G {{1 0} {0 1}} C {{1 0} {0 -1}} B {{1} {1}}} negative} m] $m
} -match glob -result {1 {realise: stuck: G' is singular (least pivot 0.0 of its largest entry), so its states have no DC level} 1 {realise: negative: C~ has a negative eigenvalue, -1.0 of the largest}}

test realise-2.1 {the two-port hand net at k = 1 and 2: ngspice's AC run of the realisation within 1e-6 of admittance} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set out {}
    foreach q {2 4} {
        set model [strandnum::prima $two $q]
        set text [strand::realise::subckt $model two_q$q]
        lassign [strand::realise::check $model two_q$q] worst at frequencies
        lappend out [regexp -all -line {^c_s} $text] [regexp {eliminated} $text] [expr {$worst >= 0 && $worst < 1e-6}] \
            [llength $frequencies] [expr {$at in $frequencies}]
    }
    set out
} -result {1 1 1 3 1 3 0 1 3 1}

test realise-2.2 {the same realisation with one VCCS sign flipped fails the AC check by the net's name} -body {
    if {$strandnum_missing} { error $strandnum_why }
    set out {}
    foreach q {2 4} element {g_p1_s1 g_s2_p2} {
        set model [strandnum::prima $two $q]
        set deck [strand::realise::deck $model two_q$q [strand::realise::frequencies $model two_q$q]]
        set good [strand::realise::compare $deck [lindex [strand::runner::run [list $deck] -label "realise test"] 0] two_q$q]
        set bad [flipped $deck $element]
        set result [lindex [strand::runner::run [list $bad] -label "realise test"] 0]
        lappend out [expr {[lindex $good 0] < 1e-6}] [catch {strand::realise::compare $bad $result two_q$q} m] $m
    }
    set out
} -match glob -result {1 1 {realise: two_q2: the realisation's admittance differs from the model's by * of its largest entry at * GHz (bound 1e-06)} 1 1 {realise: two_q4: the realisation's admittance differs from the model's by * of its largest entry at * GHz (bound 1e-06)}}

cleanupTests
