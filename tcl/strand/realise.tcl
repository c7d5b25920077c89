package require Tcl 8.6

namespace eval strand::realise {
    # An eigenvalue of C~ within this share of the largest is a state with no capacitance.
    variable negligible 1e-12

    # A row and column of G~ within this share of its largest entry are zero. PRIMA leaves those
    # of a common mode with no DC level about 1e-12 of the largest on fa_1's A, from the sparse
    # LU's rounding. An error in this is seen by the AC check, which compares with the model.
    variable idle 1e-9

    # An entry of G' or B' below this share of their largest is rounding and is left out.
    variable rounding 1e-14

    # A pivot of G' below this share of its largest entry makes G' singular.
    variable singular 1e-12

    # The AC check fails where Y(jw) of the realisation and Y~(jw) of the model differ by more
    # than this share of the matrix's largest entry.
    variable tolerance 1e-6
}

proc strand::realise::load_package {} {
    set dir [file join [strand::root] build ext]
    if {$dir ni $::auto_path} { lappend ::auto_path $dir }
    if {[catch {package require strandnum} res]} {
        error "realise: the package strandnum cannot be loaded from $dir (make ext): $res"
    }
}

# matrices as lists of rows

proc strand::realise::transpose {m} {
    set out {}
    set columns [llength [lindex $m 0]]
    for {set j 0} {$j < $columns} {incr j} { lappend out [lmap row $m { lindex $row $j }] }
    return $out
}

proc strand::realise::multiply {a b} {
    set bt [transpose $b]
    lmap row $a {
        lmap column $bt {
            set sum 0.0
            foreach x $row y $column { set sum [expr {$sum + $x * $y}] }
            set sum
        }
    }
}

proc strand::realise::largest {m} {
    set out 0.0
    foreach row $m { foreach x $row { set out [expr {max($out, abs($x))}] } }
    return $out
}

# Eigenvalues and eigenvectors of a symmetric matrix by cyclic Jacobi rotations. Returns
# {values V}, V's columns the eigenvectors in the order of the values.
proc strand::realise::eigen {name m} {
    set n [llength $m]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set a($i,$j) [lindex $m $i $j]
            set v($i,$j) [expr {$i == $j ? 1.0 : 0.0}]
        }
    }

    # sweeps until the off-diagonal part is rounding
    set total 0.0
    foreach row $m { foreach x $row { set total [expr {$total + $x * $x}] } }
    for {set sweep 0} {1} {incr sweep} {
        set off 0.0
        for {set p 0} {$p < $n} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $n} {incr q} { set off [expr {$off + $a($p,$q) ** 2}] }
        }
        if {$off <= 1e-32 * $total} break
        if {$sweep == 60} { error "realise: $name: the eigenvalues of C~ did not converge" }
        for {set p 0} {$p < $n} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $n} {incr q} {
                set apq $a($p,$q)
                if {$apq == 0} continue
                set theta [expr {($a($q,$q) - $a($p,$p)) / (2.0 * $apq)}]
                if {abs($theta) > 1e150} {
                    set t [expr {0.5 / $theta}]
                } else {
                    set t [expr {($theta < 0 ? -1.0 : 1.0) / (abs($theta) + sqrt($theta * $theta + 1.0))}]
                }
                set c [expr {1.0 / sqrt($t * $t + 1.0)}]
                set s [expr {$t * $c}]
                set tau [expr {$s / (1.0 + $c)}]
                set a($p,$p) [expr {$a($p,$p) - $t * $apq}]
                set a($q,$q) [expr {$a($q,$q) + $t * $apq}]
                set a($p,$q) 0.0
                set a($q,$p) 0.0
                for {set r 0} {$r < $n} {incr r} {
                    if {$r != $p && $r != $q} {
                        set g $a($r,$p)
                        set h $a($r,$q)
                        set a($r,$p) [expr {$g - $s * ($h + $g * $tau)}]
                        set a($p,$r) $a($r,$p)
                        set a($r,$q) [expr {$h + $s * ($g - $h * $tau)}]
                        set a($q,$r) $a($r,$q)
                    }
                    set g $v($r,$p)
                    set h $v($r,$q)
                    set v($r,$p) [expr {$g - $s * ($h + $g * $tau)}]
                    set v($r,$q) [expr {$h + $s * ($g - $h * $tau)}]
                }
            }
        }
    }

    set values {}
    set vectors {}
    for {set i 0} {$i < $n} {incr i} {
        lappend values $a($i,$i)
        set row {}
        for {set j 0} {$j < $n} {incr j} { lappend row $v($i,$j) }
        lappend vectors $row
    }
    return [list $values $vectors]
}

# least pivot of Gaussian elimination with partial pivoting, as a share of the largest entry
proc strand::realise::least_pivot {m} {
    set n [llength $m]
    set scale [largest $m]
    if {$scale == 0} { return 0.0 }
    set least Inf
    for {set k 0} {$k < $n} {incr k} {
        set best $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $m $i $k]) > abs([lindex $m $best $k])} { set best $i }
        }
        set row [lindex $m $best]
        lset m $best [lindex $m $k]
        lset m $k $row
        set pivot [lindex $row $k]
        set least [expr {min($least, abs($pivot) / $scale)}]
        if {$pivot == 0} { return 0.0 }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $m $i $k] / $pivot}]
            if {$factor == 0} continue
            lset m $i [lmap x [lindex $m $i] y $row { expr {$x - $factor * $y} }]
        }
    }
    return $least
}

# The model's matrices checked and as doubles.
proc strand::realise::matrices {model name} {
    foreach key {G C B} {
        if {[catch {dict get $model $key} m]} { error "realise: $name: the model has no $key" }
        set rows($key) $m
    }
    set q [llength $rows(G)]
    if {$q == 0} { error "realise: $name: the model has no state" }
    set p [llength [lindex $rows(B) 0]]
    if {$p == 0} { error "realise: $name: B~ has no column" }
    foreach key {G C B} columns [list $q $q $p] {
        if {[llength $rows($key)] != $q} { error "realise: $name: $key~ has [llength $rows($key)] rows, not $q" }
        set out($key) [lmap row $rows($key) {
            if {[llength $row] != $columns} { error "realise: $name: a row of $key~ has not $columns entries" }
            lmap x $row {
                if {![string is double -strict $x] || !(abs($x) < Inf)} {
                    error "realise: $name: an entry of $key~ is '$x', not a finite number"
                }
                expr {double($x)}
            }
        }]
    }
    return [list $out(G) $out(C) $out(B)]
}

# A state whose row and column of G~ and row of B~ vanish has no DC level: PRIMA at q = p on a
# net with no path to a rail makes its common mode such a state. It draws no current at any
# port, so it is eliminated by its own equation, C~ x = 0 along its row, which leaves C~ its
# Schur complement and the admittance unchanged at every frequency.
proc strand::realise::eliminate {name g c b} {
    variable negligible
    variable idle
    set gscale [largest $g]
    set bscale [largest $b]
    set cscale [largest $c]
    set dropped 0
    set j 0
    while {$j < [llength $g]} {
        set floating 1
        foreach x [concat [lindex $g $j] [lmap row $g { lindex $row $j }]] {
            if {abs($x) > $idle * $gscale} { set floating 0; break }
        }
        foreach x [lindex $b $j] {
            if {abs($x) > $idle * $bscale} { set floating 0; break }
        }
        if {!$floating} { incr j; continue }

        # its row of C~ folded into the others
        set pivot [lindex $c $j $j]
        if {$pivot <= $negligible * $cscale} {
            error "realise: $name: state [expr {$j + 1}] has neither a DC path, a port nor a capacitance"
        }
        set column [lmap row $c { lindex $row $j }]
        set folded {}
        foreach row $c ci $column {
            lappend folded [lmap x $row cj $column { expr {$x - $ci * $cj / $pivot} }]
        }
        set keep {}
        for {set i 0} {$i < [llength $g]} {incr i} { if {$i != $j} { lappend keep $i } }
        set c [lmap i $keep { set row [lindex $folded $i]; lreplace $row $j $j }]
        set g [lmap i $keep { set row [lindex $g $i]; lreplace $row $j $j }]
        set b [lmap i $keep { lindex $b $i }]
        incr dropped
    }
    return [list $g $c $b $dropped]
}

# The realisation in a diagonal C: G' = V^T G~ V, C' = V^T C~ V and B' = V^T B~, V the
# eigenvectors of C~. Returns a dict of G' (mS), C' (fF, the diagonal), B', the states
# eliminated and the least pivot of G'.
proc strand::realise::diagonal {model name} {
    variable negligible
    variable singular
    lassign [matrices $model $name] g c b
    lassign [eliminate $name $g $c $b] g c b dropped
    set q [llength $g]

    # C~ symmetric and nonnegative
    set cscale [largest $c]
    if {$cscale == 0} { error "realise: $name: C~ is zero" }
    for {set i 0} {$i < $q} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            if {abs([lindex $c $i $j] - [lindex $c $j $i]) > 1e-9 * $cscale} {
                error "realise: $name: C~ is not symmetric"
            }
        }
    }
    lassign [eigen $name $c] values v
    set top [tcl::mathfunc::max {*}$values]
    if {!($top > 0)} { error "realise: $name: C~ has no positive eigenvalue" }
    set diagonal [lmap d $values {
        if {$d < -$negligible * $top} { error "realise: $name: C~ has a negative eigenvalue, [expr {$d / $top}] of the largest" }
        expr {$d <= $negligible * $top ? 0.0 : $d}
    }]

    # congruence
    set vt [transpose $v]
    set gd [multiply $vt [multiply $g $v]]
    set bd [multiply $vt $b]
    set pivot [least_pivot $gd]
    if {$pivot < $singular} {
        error "realise: $name: G' is singular (least pivot $pivot of its largest entry), so its states have no DC level"
    }
    return [dict create G $gd C $diagonal B $bd q $q p [llength [lindex $b 0]] eliminated $dropped pivot $pivot]
}

proc strand::realise::number {x} {
    return [format %.17g $x]
}

# SPICE text of one subckt realising MODEL, its pins the ports in the model's order. At each
# state node x_i the currents leaving are those of G' x and sC' x, and the current entering is
# that of B' u; each pin draws its port's current, the row of B'^T x. Values in S and F.
proc strand::realise::subckt {model name} {
    variable rounding
    set r [diagonal $model $name]
    set least [expr {$rounding * max([largest [dict get $r G]], [largest [dict get $r B]])}]
    set q [dict get $r q]
    set p [dict get $r p]
    set pins {}
    for {set k 1} {$k <= $p} {incr k} { lappend pins p$k }
    set lines [list "* $name: $q state nodes s1 to s$q, $p pins"]
    if {[dict exists $model pins]} {
        set named [lmap pin $pins node [dict get $model pins] { string cat $pin = $node }]
        lappend lines "* pins $named"
    }
    if {[dict get $r eliminated] > 0} {
        lappend lines "* [dict get $r eliminated] state(s) with no DC level and no current at any pin eliminated from [expr {$q + [dict get $r eliminated]}]"
    }
    lappend lines ".subckt $name [join $pins]"

    # capacitance of each state node
    set i 0
    foreach farads [dict get $r C] {
        incr i
        if {$farads > 0} { lappend lines "c_s$i s$i 0 [number [expr {$farads * 1e-15}]]" }
    }

    # G' between state nodes, a VCCS from each node to ground
    set i 0
    foreach row [dict get $r G] {
        incr i
        set j 0
        foreach ms $row {
            incr j
            if {abs($ms) > $least} { lappend lines "g_s${i}_s$j s$i 0 s$j 0 [number [expr {$ms * 1e-3}]]" }
        }
    }

    # B' u into each state node
    set i 0
    foreach row [dict get $r B] {
        incr i
        set k 0
        foreach entry $row {
            incr k
            if {abs($entry) > $least} { lappend lines "g_s${i}_p$k 0 s$i p$k 0 [number [expr {$entry * 1e-3}]]" }
        }
    }

    # port currents B'^T x
    set k 0
    foreach column [transpose [dict get $r B]] {
        incr k
        set i 0
        foreach entry $column {
            incr i
            if {abs($entry) > $least} { lappend lines "g_p${k}_s$i p$k 0 s$i 0 [number [expr {$entry * 1e-3}]]" }
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Three check frequencies in GHz: half, once and twice the slowest pole's, a pole at the origin
# left out. The faster poles of a model with k > 1 reach past 1e8 GHz, where C~ eigenvalues near
# rounding set them, and there the model and any realisation of it are rounding alike.
proc strand::realise::frequencies {model name} {
    load_package
    if {[catch {strandnum::poles $model} poles]} { error "realise: $name: $poles" }
    set ghz {}
    foreach pole $poles {
        lassign $pole re im
        set size [expr {hypot($re, $im)}]
        if {$size > 0} { lappend ghz [expr {$size / (2 * acos(-1)) * 1e3}] }
    }
    if {[llength $ghz] == 0} { error "realise: $name: the model has no pole off the origin to place the check frequencies" }
    set slow [tcl::mathfunc::min {*}$ghz]
    return [list [expr {$slow / 2}] $slow [expr {2 * $slow}]]
}

# The AC deck of the realisation alone. One instance of the subckt for each driven port, with
# the other ports held at 0 V, so that one AC run gives every column of Y.
proc strand::realise::deck {model name ghz} {
    load_package
    if {[catch {strandnum::admittance $model $ghz} expected]} { error "realise: $name: $expected" }
    set p [llength [lindex [dict get $model B] 0]]

    set circuit {}
    for {set m 1} {$m <= $p} {incr m} {
        set nodes {}
        for {set k 1} {$k <= $p} {incr k} {
            lappend nodes d${m}_$k
            lappend circuit "v${m}_$k d${m}_$k 0 dc 0 ac [expr {$k == $m ? 1 : 0}]"
        }
        lappend circuit "x$m [join $nodes] $name"
    }

    # echo prints six digits. Each value goes out as a coarse part on a grid of about 1e-5 of
    # the largest entry, which six digits hold exactly, and the rest.
    set lines {}
    set jobs [dict create]
    set n 0
    foreach f $ghz y $expected {
        incr n
        set top 0.0
        foreach row $y { foreach entry $row { set top [expr {max($top, hypot([lindex $entry 0], [lindex $entry 1]))}] } }
        set top [expr {$top * 1e-3}]
        if {!($top > 0)} { error "realise: $name: the model's admittance vanishes at $f GHz" }
        set scale [format %.0e [expr {10.0 ** (4 - floor(log10($top)))}]]
        set hz [number [expr {$f * 1e9}]]
        lappend lines "ac lin 1 $hz $hz"
        set names {}
        for {set k 1} {$k <= $p} {incr k} {
            for {set m 1} {$m <= $p} {incr m} {
                lappend lines "let strand_y = -i(v${m}_$k)"
                foreach part {re im} function {real imag} {
                    lappend lines "let strand_h = floor($function\(strand_y) * $scale) / $scale" \
                        "let strand_l = $function\(strand_y) - strand_h" \
                        "echo \"R f$n ${part}_${k}_${m}_h = \$&strand_h\"" \
                        "echo \"R f$n ${part}_${k}_${m}_l = \$&strand_l\""
                    lappend names ${part}_${k}_${m}_h ${part}_${k}_${m}_l
                }
            }
        }
        lappend lines "destroy all"
        dict set jobs f$n $names
    }

    set text [strand::runner::template realise_ac.sp [dict create NAME $name \
        SUBCKT [subckt $model $name] CIRCUIT [join $circuit \n] JOBS [join $lines \n]]]
    return [dict create name "realise ac $name" text $text jobs $jobs frequencies $ghz expected $expected]
}

# Worst difference of the realisation's Y from the model's, as a share of the largest entry at
# each frequency. Returns {worst at_ghz} and fails above the tolerance.
proc strand::realise::compare {deck result name} {
    variable tolerance
    set p [llength [lindex [dict get $deck expected] 0]]
    set worst -1.0
    set at ""
    set n 0
    foreach f [dict get $deck frequencies] y [dict get $deck expected] {
        incr n
        set values [dict get $result f$n]
        set top 0.0
        foreach row $y { foreach entry $row { set top [expr {max($top, hypot([lindex $entry 0], [lindex $entry 1]))}] } }
        set gap 0.0
        for {set k 1} {$k <= $p} {incr k} {
            for {set m 1} {$m <= $p} {incr m} {
                set re [expr {([dict get $values re_${k}_${m}_h] + [dict get $values re_${k}_${m}_l]) * 1e3}]
                set im [expr {([dict get $values im_${k}_${m}_h] + [dict get $values im_${k}_${m}_l]) * 1e3}]
                lassign [lindex $y [expr {$k - 1}] [expr {$m - 1}]] er ei
                set gap [expr {max($gap, hypot($re - $er, $im - $ei))}]
            }
        }
        set share [expr {$gap / $top}]
        if {$share > $worst} { set worst $share; set at $f }
    }
    if {$worst > $tolerance} {
        error [format "realise: %s: the realisation's admittance differs from the model's by %.3g of its largest entry at %.6g GHz (bound %g)" \
            $name $worst $at $tolerance]
    }
    return [list $worst $at]
}

# Check each realisation of MODELS (name -> model) by one AC run each, on the runner's pool.
# Returns name -> {worst at_ghz frequencies}, or fails naming every realisation that missed.
proc strand::realise::checks {models {frequencies {}}} {
    set decks {}
    dict for {name model} $models {
        set ghz [expr {[dict exists $frequencies $name] ? [dict get $frequencies $name] : [strand::realise::frequencies $model $name]}]
        lappend decks [deck $model $name $ghz]
    }
    if {[llength $decks] == 0} { return [dict create] }
    set results [strand::runner::run $decks -label "realisation AC"]
    set out [dict create]
    set missed {}
    foreach name [dict keys $models] d $decks r $results {
        if {[catch {compare $d $r $name} worst]} {
            lappend missed $worst
            continue
        }
        dict set out $name [list {*}$worst [dict get $d frequencies]]
    }
    if {[llength $missed]} { error [join $missed \n] }
    return $out
}

# One realisation's AC check at FREQS (GHz), or at the three around its poles when none given.
proc strand::realise::check {model name {ghz {}}} {
    set frequencies [expr {[llength $ghz] ? [dict create $name $ghz] : {}}]
    return [dict get [checks [dict create $name $model] $frequencies] $name]
}
