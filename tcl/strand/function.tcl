package require Tcl 8.6

namespace eval strand::function {
    variable maxvars 10
    # Fail past this many branch steps of the exact cover rather than guess.
    variable maxsteps 200000
}

# Quine-McCluskey
# An implicant is a pair {value mask} whose mask bits are the variables it leaves out.
# Variable k in port order is bit n-1-k, so the first input is the most significant.

# prime implicants
proc strand::function::primes {terms nvars} {
    set cur [dict create]
    foreach t $terms { dict set cur [list $t 0] 1 }
    set primes {}
    while {[dict size $cur] > 0} {
        set next [dict create]
        set used [dict create]
        foreach imp [dict keys $cur] {
            lassign $imp v m
            for {set b 0} {$b < $nvars} {incr b} {
                set bit [::expr {1 << $b}]
                if {($m & $bit) || ($v & $bit)} continue
                set other [list [::expr {$v | $bit}] $m]
                if {[dict exists $cur $other]} {
                    dict set next [list $v [::expr {$m | $bit}]] 1
                    dict set used $imp 1
                    dict set used $other 1
                }
            }
        }
        foreach imp [dict keys $cur] {
            if {![dict exists $used $imp]} { lappend primes $imp }
        }
        set cur $next
    }
    return $primes
}

# sort key, per variable 0 negated, 1 plain, 2 absent
proc strand::function::key {imp nvars} {
    lassign $imp v m
    set k {}
    for {set i 0} {$i < $nvars} {incr i} {
        set bit [::expr {1 << ($nvars - 1 - $i)}]
        if {$m & $bit} { lappend k 2 } elseif {$v & $bit} { lappend k 1 } else { lappend k 0 }
    }
    return $k
}

proc strand::function::literals {imp nvars} {
    lassign $imp v m
    set n $nvars
    for {set b 0} {$b < $nvars} {incr b} { if {$m & (1 << $b)} { incr n -1 } }
    return $n
}

proc strand::function::covers {imp t} {
    lassign $imp v m
    return [::expr {($t & ~$m) == $v}]
}

# lexicographic list compare
proc strand::function::lcompare {a b} {
    foreach x $a y $b {
        if {$x eq ""} { return -1 }
        if {$y eq ""} { return 1 }
        if {$x < $y} { return -1 }
        if {$x > $y} { return 1 }
    }
    return 0
}

# minimal sum of products
# An empty list is the constant 0, one implicant with every variable masked the constant 1.
proc strand::function::qm {ones dontcares nvars} {
    variable maxvars
    if {![string is integer -strict $nvars] || $nvars < 0 || $nvars > $maxvars} {
        error "function: qm handles 0 to $maxvars inputs, not '$nvars'"
    }
    set size [::expr {1 << $nvars}]
    foreach t [concat $ones $dontcares] {
        if {![string is integer -strict $t] || $t < 0 || $t >= $size} {
            error "function: qm: vector '$t' outside 0..[::expr {$size - 1}]"
        }
    }
    foreach t $ones {
        if {$t in $dontcares} { error "function: qm: vector $t is both a 1 and a don't-care" }
    }
    set ones [lsort -integer -unique $ones]
    if {[llength $ones] == 0} { return {} }
    set primes [primes [lsort -integer -unique [concat $ones $dontcares]] $nvars]
    # key, literals and cover of each prime
    set info [dict create]
    foreach p $primes {
        set cov {}
        foreach t $ones { if {[covers $p $t]} { lappend cov $t } }
        if {[llength $cov] == 0} continue
        dict set info $p [dict create key [key $p $nvars] lits [literals $p $nvars] cov $cov]
    }
    # Drop a prime whose ones another prime covers with fewer literals, or as many and a lesser
    # key. Swapping it for the other keeps a cover no worse.
    set names [dict keys $info]
    foreach p $names {
        foreach q $names {
            if {$p eq $q || ![dict exists $info $q] || ![dict exists $info $p]} continue
            set lp [dict get $info $p lits]
            set lq [dict get $info $q lits]
            if {$lq > $lp} continue
            if {$lq == $lp && [lcompare [dict get $info $q key] [dict get $info $p key]] >= 0} continue
            set qc [dict get $info $q cov]
            set sub 1
            foreach t [dict get $info $p cov] { if {$t ni $qc} { set sub 0; break } }
            if {$sub} { dict unset info $p }
        }
    }
    # covering primes of each one, best first
    set by [dict create]
    foreach t $ones { dict set by $t {} }
    set order [lsort -command [list strand::function::prime_order $info] [dict keys $info]]
    foreach p $order {
        foreach t [dict get $info $p cov] { dict lappend by $t $p }
    }
    variable best
    variable steps 0
    set best [dict create cost {} set {}]
    cover $info $by $ones {} 0 0
    set chosen [dict get $best set]
    return [lsort -command [list strand::function::imp_order $nvars] $chosen]
}

proc strand::function::prime_order {info a b} {
    set ca [llength [dict get $info $a cov]]
    set cb [llength [dict get $info $b cov]]
    if {$ca != $cb} { return [::expr {$ca > $cb ? -1 : 1}] }
    set la [dict get $info $a lits]
    set lb [dict get $info $b lits]
    if {$la != $lb} { return [::expr {$la < $lb ? -1 : 1}] }
    return [lcompare [dict get $info $a key] [dict get $info $b key]]
}

proc strand::function::imp_order {nvars a b} {
    return [lcompare [key $a $nvars] [key $b $nvars]]
}

# exact cover by branch and bound
# Keep the first cover found at the least cost of products, then literals, so the choice among
# equal covers follows the fixed order of primes and is deterministic. The bound adds one
# product, at its fewest literals, for each of a set of uncovered ones that share no prime.
proc strand::function::cover {info by uncovered chosen nprod nlits} {
    variable best
    variable steps
    variable maxsteps
    if {[incr steps] > $maxsteps} {
        error "function: no exact cover within $maxsteps branch steps ([dict size $info] prime implicants)"
    }
    if {[llength $uncovered] == 0} {
        set cost [list $nprod $nlits]
        if {[dict get $best cost] eq "" || [lcompare $cost [dict get $best cost]] < 0} {
            set best [dict create cost $cost set $chosen]
        }
        return
    }
    set sorted [lsort -command [list strand::function::fewest $by] $uncovered]
    if {[dict get $best cost] ne ""} {
        set blocked [dict create]
        set lb 0
        set lblits 0
        foreach t $sorted {
            set free 1
            foreach p [dict get $by $t] { if {[dict exists $blocked $p]} { set free 0; break } }
            if {!$free} continue
            incr lb
            set least ""
            foreach p [dict get $by $t] {
                dict set blocked $p 1
                set l [dict get $info $p lits]
                if {$least eq "" || $l < $least} { set least $l }
            }
            incr lblits $least
        }
        if {[lcompare [list [::expr {$nprod + $lb}] [::expr {$nlits + $lblits}]] \
                [dict get $best cost]] >= 0} return
    }
    set pick [lindex $sorted 0]
    foreach p [dict get $by $pick] {
        set cov [dict get $info $p cov]
        set rest {}
        foreach t $uncovered { if {$t ni $cov} { lappend rest $t } }
        cover $info $by $rest [concat $chosen [list $p]] [::expr {$nprod + 1}] \
            [::expr {$nlits + [dict get $info $p lits]}]
    }
}

proc strand::function::fewest {by a b} {
    set ka [llength [dict get $by $a]]
    set kb [llength [dict get $by $b]]
    if {$ka != $kb} { return [::expr {$ka < $kb ? -1 : 1}] }
    return [::expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}]
}

# Liberty expressions

# Liberty text of implicants
proc strand::function::sop {imps inputs} {
    set n [llength $inputs]
    if {[llength $imps] == 0} { return 0 }
    set products {}
    foreach imp $imps {
        set lits {}
        foreach k [key $imp $n] name $inputs {
            if {$k == 0} { lappend lits "!$name" } elseif {$k == 1} { lappend lits $name }
        }
        if {[llength $lits] == 0} { return 1 }
        if {[llength $lits] == 1} {
            lappend products [lindex $lits 0]
        } else {
            lappend products "([join $lits &])"
        }
    }
    return [join $products " | "]
}

# check a truth table
proc strand::function::check_truth {truth inputs} {
    set n [llength $inputs]
    if {$n > 30} { error "function: $n inputs" }
    if {[llength $truth] != (1 << $n)} {
        error "function: a truth table over $n inputs has [::expr {1 << $n}] entries, not [llength $truth]"
    }
    foreach v $truth {
        if {$v ni {0 1 Z X}} { error "function: truth table entry '$v' is not 0, 1, Z or X" }
    }
}

# function of an output
# Its Z vectors are don't-cares.
proc strand::function::expr {truth inputs} {
    check_truth $truth $inputs
    set ones {}
    set zs {}
    set i 0
    foreach v $truth {
        switch -- $v {
            1 { lappend ones $i }
            Z { lappend zs $i }
            X { error "function: vector $i ([vector_text $i $inputs]) is X (neither driven to a level nor floating): no function" }
        }
        incr i
    }
    if {[llength $zs] == [llength $truth]} {
        error "function: the output floats (Z) in every input vector: no function"
    }
    return [sop [qm $ones $zs [llength $inputs]] $inputs]
}

# three_state of an output, empty when it never floats
proc strand::function::three_state {truth inputs} {
    check_truth $truth $inputs
    set zs {}
    set i 0
    foreach v $truth {
        if {$v eq "X"} { error "function: vector $i ([vector_text $i $inputs]) is X: no three_state" }
        if {$v eq "Z"} { lappend zs $i }
        incr i
    }
    if {[llength $zs] == 0} { return "" }
    return [sop [qm $zs {} [llength $inputs]] $inputs]
}

proc strand::function::vector_text {i inputs} {
    set n [llength $inputs]
    set parts {}
    set k 0
    foreach name $inputs {
        lappend parts "$name=[::expr {($i >> ($n - 1 - $k)) & 1}]"
        incr k
    }
    return [join $parts " "]
}

# function and three_state of each output
proc strand::function::derive {rec} {
    set inputs [dict get $rec inputs]
    set fn [dict create]
    set ts [dict create]
    foreach o [dict get $rec outputs] {
        set truth [dict get $rec truth $o]
        if {[catch {strand::function::expr $truth $inputs} f]} {
            regsub {^function: } $f {} f
            error "function: cell [dict get $rec cell] output $o: $f"
        }
        dict set fn $o $f
        dict set ts $o [three_state $truth $inputs]
    }
    dict set rec function $fn
    dict set rec three_state $ts
    return $rec
}

# evaluator
# Operators bind from the tightest: not (`!`, postfix `'`), xor (`^`), and (`&`, `*`, a space),
# or (`|`, `+`).

proc strand::function::tokens {text} {
    set text [string trim $text]
    if {[string index $text 0] eq "\"" && [string index $text end] eq "\""} {
        set text [string range $text 1 end-1]
    }
    set toks {}
    set i 0
    set n [string length $text]
    while {$i < $n} {
        set c [string index $text $i]
        if {[string is space $c]} { incr i; continue }
        if {$c in {! ' ^ & * | + ( )}} { lappend toks $c; incr i; continue }
        if {[regexp -start $i {\A[A-Za-z_][A-Za-z0-9_\[\]\.]*} $text name]} {
            lappend toks $name
            incr i [string length $name]
            continue
        }
        if {$c in {0 1}} { lappend toks $c; incr i; continue }
        error "function: bad character '$c' in expression '$text'"
    }
    return $toks
}

proc strand::function::evaluate {text values} {
    set code [compile $text]
    dict for {name v} $values {
        if {$v ni {0 1}} { error "function: '$name' has value '$v', not 0 or 1" }
    }
    return [run $code $values $text]
}

# run compiled code
proc strand::function::run {code values text} {
    set k 0
    foreach name [lindex $code 1] {
        if {![dict exists $values $name]} { error "function: '$name' has no value in '$text'" }
        set v($k) [dict get $values $name]
        incr k
    }
    return [::expr [lindex $code 0]]
}

# Returns {expression names}, a Tcl expression over array v whose element k is the k-th name.
proc strand::function::compile {text} {
    variable toks [tokens $text]
    variable pos 0
    variable src $text
    variable used {}
    if {[llength $toks] == 0} { error "function: empty expression" }
    set e [p_or]
    if {$pos < [llength $toks]} { error "function: unexpected '[lindex $toks $pos]' in '$text'" }
    return [list $e $used]
}

proc strand::function::peek {} {
    variable toks
    variable pos
    return [lindex $toks $pos]
}

proc strand::function::p_or {} {
    variable pos
    set e [p_and]
    while {[peek] in {| +}} {
        incr pos
        set e "($e || [p_and])"
    }
    return $e
}

proc strand::function::p_and {} {
    variable pos
    variable toks
    set e [p_xor]
    while 1 {
        set t [peek]
        if {$t in {& *}} {
            incr pos
        } elseif {$pos < [llength $toks] && $t ni {| + ^ ) '}} {
            # juxtaposition is an and
        } else {
            break
        }
        set e "($e && [p_xor])"
    }
    return $e
}

proc strand::function::p_xor {} {
    variable pos
    set e [p_not]
    while {[peek] eq "^"} {
        incr pos
        set e "($e ^ [p_not])"
    }
    return $e
}

proc strand::function::p_not {} {
    variable pos
    variable toks
    variable src
    variable used
    set t [peek]
    if {$t eq "!"} {
        incr pos
        set e "(![p_not])"
    } elseif {$t eq "("} {
        incr pos
        set e [p_or]
        if {[peek] ne ")"} { error "function: missing ')' in '$src'" }
        incr pos
    } elseif {$t in {0 1}} {
        incr pos
        set e $t
    } elseif {[regexp {^[A-Za-z_]} $t]} {
        incr pos
        set k [lsearch -exact $used $t]
        if {$k < 0} { set k [llength $used]; lappend used $t }
        set e "\$v($k)"
    } else {
        error "function: unexpected '[::expr {$t eq {} ? {end} : $t}]' in '$src'"
    }
    while {[peek] eq "'"} {
        incr pos
        set e "(!$e)"
    }
    return $e
}

# truth table of an expression
proc strand::function::table {text inputs} {
    set code [compile $text]
    set n [llength $inputs]
    set out {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
        set values [dict create]
        set k 0
        foreach name $inputs {
            dict set values $name [::expr {($i >> ($n - 1 - $k)) & 1}]
            incr k
        }
        lappend out [run $code $values $text]
    }
    return $out
}
