package require tcltest 2.5
namespace import ::tcltest::*

# The package comes from build/ext, or from STRANDNUM_DIR when ctest runs this file. A missing
# package fails the first test, since a check that cannot run has failed.
namespace eval ::strandnum_test {
    variable here [file dirname [file normalize [info script]]]
    variable dir [file join $here .. build ext]
    if {[info exists ::env(STRANDNUM_DIR)]} { set dir $::env(STRANDNUM_DIR) }
    if {$dir ni $::auto_path} { lappend ::auto_path $dir }
    variable missing [catch {package require strandnum} why]
    variable why
}
testConstraint strandnum [expr {!$::strandnum_test::missing}]

test strandnum-0 {the package loads from the build tree} -body {
    if {$::strandnum_test::missing} {
        error "strandnum is not built in $::strandnum_test::dir (make ext): $::strandnum_test::why"
    }
    package present strandnum
} -result 1.0

namespace eval ::strandnum_test {
    # The hand tree, a chain from the port: 0 -2 kOhm- 1 -3 kOhm- 2 with 1, 2 and 4 fF.
    # y1 = 7 fF; Elmore delays 12 ps and 24 ps, y2 = -(2*12 + 4*24) = -120 fF ps;
    # second voltage moments 240 and 528 ps^2, y3 = 2*240 + 4*528 = 2592 fF ps^2.
    variable chain {
        name chain nodes 3
        resistors {{0 1 2.0} {1 2 3.0}}
        shunts {}
        caps {{0 1.0} {1 2.0} {2 4.0}}
        ports 0
    }

    # the two-node net: 0 -2 kOhm- 1, C0 = 1 fF, C1 = 3 fF, y = 0 4 -18 108 -648
    variable two {name two nodes 2 resistors {{0 1 2}} caps {{0 1} {1 3}} ports 0}

    # each moment within a relative tolerance, or an absolute one near zero
    proc agree {got want {relative 1e-9} {absolute 1e-12}} {
        if {[llength $got] != [llength $want]} { return "lengths [llength $got] and [llength $want]" }
        foreach g $got w $want {
            if {abs($g - $w) > max($relative * abs($w), $absolute)} { return "$g against $w" }
        }
        return ok
    }

    # the message of a refusal, or what came instead
    proc refusal {script} {
        if {![catch {uplevel 1 $script} message]} { return "not refused: $message" }
        return $message
    }

    proc with {net args} { dict merge $net [dict create {*}$args] }
}
namespace eval ::strandnum_test {

test strandnum-1.1 {tree_moments: the hand tree} -constraints strandnum -body {
    agree [strandnum::tree_moments $chain 3] {0 7 -120 2592}
} -result ok

test strandnum-1.2 {tree_moments: a resistor loop is refused by name} -constraints strandnum -body {
    refusal {strandnum::tree_moments [with $chain name looped resistors {{0 1 2} {1 2 3} {2 0 5}}] 3}
} -match glob -result {strandnum: looped: resistor 2 between nodes 2 and 0 closes a resistor loop}

test strandnum-1.3 {tree_moments: a floating node is refused} -constraints strandnum -body {
    refusal {strandnum::tree_moments [with $chain name adrift nodes 4 caps {{0 1} {3 1}}] 3}
} -result {strandnum: adrift: node 3 has no path to the port (floating)}

test strandnum-1.4 {tree_moments: a shunt is refused} -constraints strandnum -body {
    refusal {strandnum::tree_moments [with $chain name driven shunts {{2 0.5}}] 3}
} -match glob -result {strandnum: driven: node 2 has a shunt to a rail*}

test strandnum-2.1 {mna_moments equals tree_moments on the hand tree} -constraints strandnum -body {
    agree [strandnum::mna_moments $chain 6] [strandnum::tree_moments $chain 6]
} -result ok

test strandnum-2.2 {mna_moments: a channel to the rail keeps y0} -constraints strandnum -body {
    # 0.2 kOhm of wire, then 0.25 mS to the rail: y0 = 1 / (0.2 + 4) = 5/21 mS;
    # y1 = 1 + 2 / (1 + 0.05)^2 = 1241/441 fF
    set net {name channel nodes 2 resistors {{0 1 0.2}} shunts {{1 0.25}} caps {{0 1} {1 2}} ports 0}
    agree [lrange [strandnum::mna_moments $net 1] 0 1] [list [expr {5 / 21.}] [expr {1241 / 441.}]]
} -result ok

test strandnum-3.1 {prima: the two-node net, q = 2 matches y0 and y1} -constraints strandnum -body {
    set model [strandnum::prima $two 2]
    list [dict get $model q] [dict get $model clamped] [llength [dict get $model G]] \
        [llength [lindex [dict get $model B] 0]] \
        [agree [lrange [strandnum::reduced_moments $model 3] 0 1] {0 4}]
} -result {2 0 2 1 ok}

test strandnum-3.2 {prima: q above the system's size is clamped} -constraints strandnum -body {
    set model [strandnum::prima $two 7]
    list [dict get $model q] [dict get $model clamped] \
        [agree [strandnum::reduced_moments $model 4] {0 4 -18 108 -648}]
} -result {3 1 ok}

test strandnum-4.1 {min_eig and poles flag a negative C~ and a right-half-plane pole} -constraints strandnum -body {
    set result {}
    foreach c {{{4 0} {0 -1}} {{-1 0} {0 4}}} g {{{2 0} {0 -1}} {{-1 0} {0 2}}} {
        set model [dict create G $g C {{1 0} {0 1}} B {1 1}]
        lappend result [strandnum::min_eig [dict replace $model C $c]]
        lappend result [lmap pole [strandnum::poles $model] {expr {[lindex $pole 0] > 0}}]
    }
    set result
} -result {-0.25 {1 0} -0.25 {1 0}}

test strandnum-5.1 {admittance of the hand net at 1 GHz, full and reduced} -constraints strandnum -body {
    # Y = jw C0 + jw C1 / (1 + jw R C1), w = 2 pi 1e-3 per ps, R C1 = 6 ps
    set w [expr {2 * acos(-1) * 1e-3}]
    set d [expr {1 + 36 * $w * $w}]
    set want [list [expr {18 * $w * $w / $d}] [expr {$w + 3 * $w / $d}]]
    set full [lindex [strandnum::admittance $two 1] 0 0 0]
    set reduced [lindex [strandnum::admittance [strandnum::prima $two 3] 1] 0 0 0]
    list [agree $full $want] [agree $reduced $want]
} -result {ok ok}

test strandnum-6.1 {a non-number is an error naming the net} -constraints strandnum -body {
    refusal {strandnum::mna_moments [with $chain caps {{0 1} {1 two}}] 2}
} -result {strandnum: chain: the fF of cap {1 two} "two" is not a finite number}

test strandnum-6.2 {a matrix of the wrong size is an error} -constraints strandnum -body {
    refusal {strandnum::poles {G {{1 0} {0 1}} C {{1 0 0} {0 1 0}} B {1 1}}}
} -result {strandnum: reduced: a row of C~ has not 2 entries: "1 0 0"}

test strandnum-6.3 {an empty net is an error} -constraints strandnum -body {
    list [refusal {strandnum::tree_moments {name void nodes 0 resistors {} caps {} ports {}} 2}] \
        [refusal {strandnum::mna_moments {} 2}]
} -result {{strandnum: void: the net is empty (no nodes)} {strandnum: unnamed: the network has no name}}

test strandnum-6.4 {a node out of range and a net with no capacitance} -constraints strandnum -body {
    list [refusal {strandnum::mna_moments [with $chain resistors {{0 1 2} {1 3 3}}] 2}] \
        [refusal {strandnum::prima [with $chain caps {}] 2}]
} -result {{strandnum: chain: resistor 1 names node 3, outside 0..2} {strandnum: chain: the net has no capacitance}}

test strandnum-6.5 {an order that is not a whole number} -constraints strandnum -body {
    refusal {strandnum::tree_moments $chain 2.5}
} -result {strandnum: chain: order "2.5" is not a whole number}

test strandnum-6.6 {a NaN and an infinity are not numbers} -constraints strandnum -body {
    list [refusal {strandnum::mna_moments [with $chain resistors {{0 1 NaN} {1 2 3}}] 2}] \
        [refusal {strandnum::admittance $chain {1 Inf}}]
} -result {{strandnum: chain: the kohm of resistor {0 1 NaN} "NaN" is not a finite number} {strandnum: chain: the frequency "Inf" is not a finite number}}

}

cleanupTests
