lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

# hand truth table, first input most significant
proc hand {inputs body} {
    set n [llength $inputs]
    set out {}
    for {set vec 0} {$vec < (1 << $n)} {incr vec} {
        set k 0
        foreach name $inputs { set v($name) [expr {($vec >> ($n - 1 - $k)) & 1}]; incr k }
        lappend out [expr "([regsub -all {\$([A-Za-z_][A-Za-z0-9_]*)} $body {$v(\1)}]) ? 1 : 0"]
    }
    return $out
}

test function-1 {inv: one minterm, one implicant} -body {
    list [strand::function::qm {0} {} 1] [strand::function::expr {1 0} A]
} -result {{{0 0}} !A}

test function-2 {a2111oi: the two products of the shipped function, in port order} -body {
    set inputs {A1 A2 B1 C1 D1}
    set t [hand $inputs {!(($A1 && $A2) || $B1 || $C1 || $D1)}]
    list [strand::function::qm [lsearch -all $t 1] {} 5] [strand::function::expr $t $inputs]
} -result {{{0 8} {0 16}} {(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)}}

test function-3 {three-input XOR: all four minterms, nothing merges} -body {
    set t [hand {A B C} {$A ^ $B ^ $C}]
    list [strand::function::qm [lsearch -all $t 1] {} 3] [strand::function::expr $t {A B C}]
} -result {{{1 0} {2 0} {4 0} {7 0}} {(!A&!B&C) | (!A&B&!C) | (A&!B&!C) | (A&B&C)}}

test function-4 {the same ones in either order give the same cover (a cyclic core)} -body {
    list [strand::function::qm {0 1 2 5 6 7} {} 3] [strand::function::qm {7 6 5 2 1 0} {} 3]
} -result {{{0 1} {5 2} {2 4}} {{0 1} {5 2} {2 4}}}

test function-5 {a cyclic core takes three products, never more} -body {
    strand::function::expr {1 1 1 0 0 1 1 1} {A B C}
} -result {(!A&!B) | (A&C) | (B&!C)}

test function-6 {constant outputs} -body {
    list [strand::function::expr {0 0 0 0} {A B}] [strand::function::expr {1 1 1 1} {A B}]
} -result {0 1}

test function-7 {Z vectors are don't-cares of function and make three_state (ebufn)} -body {
    # Z where TE_B is 1, A where TE_B is 0
    set t {0 Z 1 Z}
    list [strand::function::expr $t {A TE_B}] [strand::function::three_state $t {A TE_B}] \
        [strand::function::three_state {0 1 1 0} {A B}]
} -result {A TE_B {}}

test function-8 {an X vector is an error} -body {
    strand::function::expr {0 1 X 1} {A B}
} -returnCodes error -match glob -result {*vector 2 (A=1 B=0) is X*}

test function-9 {an output Z in every vector has no function} -body {
    strand::function::expr {Z Z} A
} -returnCodes error -match glob -result {*floats (Z) in every input vector: no function}

test function-10 {a truth table of the wrong length is an error} -body {
    strand::function::expr {0 1 1} {A B}
} -returnCodes error -match glob -result {*has 4 entries, not 3}

test function-11 {more than 10 inputs are refused} -body {
    strand::function::qm {0} {} 11
} -returnCodes error -match glob -result {*0 to 10 inputs*}

test function-12 {10 inputs: parity, 512 products of 10 literals} -body {
    set inputs {a b c d e f g h i j}
    set t [hand $inputs {$a ^ $b ^ $c ^ $d ^ $e ^ $f ^ $g ^ $h ^ $i ^ $j}]
    set f [strand::function::expr $t $inputs]
    list [llength [split $f |]] [expr {[strand::function::table $f $inputs] eq $t}]
} -result {512 1}

test function-13 {evaluator: precedence, postfix not, juxtaposition, xor, constants} -body {
    set v {A 1 B 0 C 1}
    lmap e {{A & B | C} {A & (B | C)} {!A | B} {A' + B} {A B} {A C} {A ^ C} {A ^ B & C} {!(A&C)} 1 0 {"(A) | (B)"}} {
        strand::function::evaluate $e $v
    }
} -result {1 1 0 0 0 1 0 1 0 1 0 1}

test function-14 {evaluator: the shipped a2111oi_1 function equals the derived one over all vectors} -body {
    set inputs {A1 A2 B1 C1 D1}
    set derived [strand::function::expr [hand $inputs {!(($A1 && $A2) || $B1 || $C1 || $D1)}] $inputs]
    expr {[strand::function::table $derived $inputs] eq \
          [strand::function::table {!((A1&A2)|B1|C1|D1)} $inputs]}
} -result 1

test function-15 {evaluator: an unknown name fails} -body {
    strand::function::evaluate {A & Q} {A 1}
} -returnCodes error -match glob -result {*'Q' has no value*}

test function-16 {evaluator: a malformed expression fails} -body {
    strand::function::evaluate {(A & } {A 1}
} -returnCodes error -match glob -result {*unexpected 'end'*}

test function-17 {evaluator: a missing parenthesis fails} -body {
    strand::function::evaluate {(A & B} {A 1 B 1}
} -returnCodes error -match glob -result {*missing ')'*}

cleanupTests
