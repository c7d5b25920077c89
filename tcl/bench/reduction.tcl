namespace eval strand::reduction {
    # PRIMA columns on a driving-point view. One port, so the model matches the moments y0 to
    # y3, and these are the orders compared.
    variable columns 4

    # A matched moment must agree with the reference within this share of itself.
    variable tolerance 1e-6

    # A moment that vanishes, such as y0 of a net with no path to a rail, is compared with its
    # natural size y1 tau^(k-1), tau = |y2 / y1|, times this floor, since a relative difference
    # to zero is not defined. Sparse LU leaves such a y0 near 1e-13 of its natural size. Three
    # decades under the natural size, the floor changes nothing for a moment that does not
    # nearly vanish.
    variable floor 1e-3
}

proc strand::reduction::load_package {} {
    set dir [file join [strand::root] build ext]
    if {$dir ni $::auto_path} { lappend ::auto_path $dir }
    if {[catch {package require strandnum} res]} {
        error "reduction: the package strandnum cannot be loaded from $dir (make ext): $res"
    }
}

# pins that reach gates only
proc strand::reduction::inputs {loaded} {
    set channel [dict create]
    foreach dev [dict get $loaded parsed devices] {
        lassign [lindex $dev 1] d g s
        dict set channel [strand::rc::net_of $d] 1
        dict set channel [strand::rc::net_of $s] 1
    }
    set out {}
    foreach pin [dict get $loaded parsed ports] {
        if {$pin in $strand::corner::rails || [dict exists $channel $pin]} continue
        lappend out $pin
    }
    return $out
}

# Views of a cell as {pin state} pairs. Every pin is viewed with all inputs low. A three-state
# output is viewed too in each state that disables it, held low, since with its driver off
# nothing else gives it a DC level. THREE maps such an output to its three_state expression.
proc strand::reduction::views {loaded three} {
    set inputs [inputs $loaded]
    set base [dict create]
    foreach pin $inputs { dict set base $pin 0 }
    set out {}
    foreach pin [dict get $loaded parsed ports] {
        if {$pin in $strand::corner::rails} continue
        if {[dict exists $three $pin]} {
            set disabling 0
            foreach state [strand::logic::vectors $inputs] {
                if {![strand::function::evaluate [dict get $three $pin] $state]} continue
                incr disabling
                lappend out [list $pin [dict merge $state [dict create $pin 0]]]
            }
            if {$disabling == 0} { error "reduction: [dict get $loaded cell]: no state disables $pin ([dict get $three $pin])" }
            if {![strand::function::evaluate [dict get $three $pin] $base]} { lappend out [list $pin $base] }
            continue
        }
        lappend out [list $pin $base]
    }
    return $out
}

# Worst share of the tolerance over the orders compared, and the order where it lies. Moment
# lists in BASIS add to the natural size alone.
proc strand::reduction::compare {reference reduced {basis {}}} {
    variable tolerance
    variable floor
    if {[llength $reference] != [llength $reduced]} {
        error "reduction: [llength $reference] reference moments against [llength $reduced] reduced"
    }
    foreach y [concat $reference $reduced {*}$basis] {
        if {![string is double -strict $y] || [catch {expr {abs($y) < Inf}} finite] || !$finite} {
            error "reduction: moment '$y' is not a finite number"
        }
    }

    # natural size from every side, so that a reference that lost its moments still compares
    set y1 0.0
    set y2 0.0
    foreach list [concat [list $reference $reduced] $basis] {
        set y1 [expr {max($y1, abs([lindex $list 1]))}]
        set y2 [expr {max($y2, abs([lindex $list 2]))}]
    }
    if {$y1 == 0 || $y2 == 0} { error "reduction: y1 and y2 vanish on both sides: $reference against $reduced" }
    set tau [expr {$y2 / $y1}]
    set worst -1.0
    set at -1
    set k 0
    foreach a $reference b $reduced {
        set size [expr {max(abs($a), $floor * $y1 * $tau ** ($k - 1))}]
        set share [expr {abs($b - $a) / ($tolerance * $size)}]
        if {$share > $worst} { set worst $share; set at $k }
        incr k
    }
    return [list $worst $at]
}

# Whether a reduced model is passive: C~ has no negative eigenvalue and no pole lies in the
# closed right half-plane. Returns {passive min_eig {fastest re} {rightmost re}}.
proc strand::reduction::passive {model} {
    set least [strandnum::min_eig $model]
    set poles [strandnum::poles $model]
    set rightmost -Inf
    foreach p $poles { set rightmost [expr {max($rightmost, [lindex $p 0])}] }
    set ok [expr {$least >= 0 && $rightmost < 0}]
    return [list $ok $least $rightmost [llength $poles]]
}

# One view judged: its reference moments by the tree recursion or by sparse LU, PRIMA's reduced
# moments and the reduced model's passivity.
proc strand::reduction::judge {view} {
    variable columns
    set order [expr {$columns - 1}]
    set tree [expr {[dict get $view kind] eq "tree" && ![dict get $view rail]}]
    if {$tree} {
        set reference [strandnum::tree_moments $view $order]
    } else {
        set reference [strandnum::mna_moments $view $order]
    }
    set model [strandnum::prima $view $columns]
    set reduced [strandnum::reduced_moments $model $order]
    lassign [compare $reference $reduced] share at
    lassign [passive $model] ok least rightmost count

    # q = 2 against the full net: moments matched, and the slowest poles
    set two [strandnum::prima $view 2]
    set matched 0
    set j 0
    foreach b [strandnum::reduced_moments $two $order] {
        if {[lindex [compare $reference [lreplace $reference $j $j $b] [list $reduced]] 0] > 1} break
        incr matched
        incr j
    }
    set whole [strandnum::prima $view [expr {[dict get $view nodes] + 1}]]
    return [dict create method [expr {$tree ? "tree_moments" : "mna_moments"}] reference $reference \
        reduced $reduced share $share order $at passive $ok min_eig $least rightmost $rightmost poles $count \
        q [dict get $model q] clamped [dict get $model clamped] \
        q2 [dict create model $two matched $matched poles [lrange [strandnum::poles $two] 0 1] \
            full_poles [lrange [strandnum::poles $whole] 0 1]]]
}

# The step-response delay of each view against its q = 2 model, in one ngspice deck of RC and
# VCCS alone. Each view is driven through RD ohms by a 1 V step, and the delay runs from the
# step's 50% to the pin's half of its final level, 1 / (1 + RD y0). VIEWS is a list of
# {view q2-model}. Returns a list of {full_ps q2_ps}.
proc strand::reduction::steps {views rd} {
    set lines {}
    set names {}
    set slowest 0.0
    set i 0
    foreach pair $views {
        lassign $pair view two
        set y [strandnum::mna_moments $view 1]
        set final [expr {1.0 / (1.0 + $rd * [lindex $y 0] * 1e-3)}]
        set slowest [expr {max($slowest, $rd * [lindex $y 1] * 1e-15)}]
        set name q2v$i
        lappend lines "* [dict get $view name] \"[strand::view::describe [dict get $view state]]\""
        lappend lines [strand::realise::subckt $two $name]
        foreach side {f r} {
            lappend lines "v${side}$i in${side}$i 0 pwl(0 0 1e-12 1)" "r${side}d$i in${side}$i ${side}${i}_0 [format %.6g $rd]"
        }
        foreach r [dict get $view resistors] {
            lassign $r a b kohm
            lappend lines "rf${i}_[incr k] f${i}_$a f${i}_$b [format %.9g [expr {$kohm * 1e3}]]"
        }
        foreach sh [dict get $view shunts] {
            lassign $sh a ms
            lappend lines "rf${i}_[incr k] f${i}_$a 0 [format %.9g [expr {1e3 / $ms}]]"
        }
        foreach c [dict get $view caps] {
            lassign $c a ff
            if {$ff > 0} { lappend lines "cf${i}_[incr k] f${i}_$a 0 [format %.9g [expr {$ff * 1e-15}]]" }
        }
        lappend lines "x$i r${i}_0 $name"
        foreach side {f r} {
            lappend names d$side$i
            lappend measures "meas tran d$side$i trig v(in$side$i) val=0.5 rise=1 targ v(${side}${i}_0) val=[format %.9g [expr {0.5 * $final}]] rise=1" \
                "echo \"R q2 d$side$i = \$&d$side$i\""
        }
        incr i
    }
    set stop [expr {max(1e-10, 20 * $slowest)}]
    set text [strand::runner::template q2_step.sp [dict create CIRCUITS [join $lines \n] \
        STEP [format %.4g [expr {$stop / 20000}]] STOP [format %.4g $stop] JOBS [join $measures \n]]]
    set r [lindex [strand::runner::run [list [dict create name "q = 2 step responses" text $text jobs [dict create q2 $names]]] -label "q = 2 steps"] 0]
    set out {}
    for {set j 0} {$j < $i} {incr j} {
        lappend out [list [expr {[dict get $r q2 df$j] * 1e12}] [expr {[dict get $r q2 dr$j] * 1e12}]]
    }
    return $out
}

# three_state expressions of each cell's pins in a Liberty file
proc strand::reduction::three_states {libfile} {
    set lib [strand::bench::read_liberty $libfile]
    set out [dict create]
    foreach cell [strand::bench::items $lib group cell] {
        set cname [lindex $cell 2 0]
        dict set out $cname [dict create]
        foreach pin [strand::bench::items [lindex $cell 3] group pin] {
            set expr [strand::bench::simple [lindex $pin 3] three_state]
            if {$expr ne ""} { dict set out $cname [lindex $pin 2 0] [string trim $expr \"] }
        }
    }
    return $out
}

# The file that holds CELL's subckt alone: NETFILE, one of the files it includes, or a copy of
# the subckt under build/reduction when the file holds other cells too.
proc strand::reduction::cell_file {netfile cell} {
    if {![file readable $netfile]} { error "reduction: $netfile cannot be read" }
    set f [open $netfile]; set text [read $f]; close $f
    set subckts [regexp -all -nocase -line {^\s*\.subckt\s} $text]
    set start [regexp -nocase -line -indices "^\\s*\\.subckt\\s+[string map {. \\.} $cell]\\s" $text at]
    if {$start && $subckts == 1} { return $netfile }
    if {$start} {
        set head [lindex $at 0]
        if {![regexp -nocase -indices -start $head -line {^\s*\.ends(\s.*)?$} $text end]} {
            error "reduction: $netfile: the subckt $cell has no .ends"
        }
        set dir [file join [strand::root] build reduction]
        file mkdir $dir
        set out [file join $dir $cell.spice]
        set f [open $out w]; puts $f "* $cell from $netfile\n[string range $text $head [lindex $end 1]]"; close $f
        return $out
    }
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.include\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s*$} $line -> q1 q2 bare]} continue
        set path [file join [file dirname $netfile] [string cat $q1 $q2 $bare]]
        if {[catch {cell_file $path $cell} found] == 0} { return $found }
    }
    error "reduction: no .subckt $cell in $netfile or the files it includes"
}

# The bench: every view of every cell of the library, one line each, then the figures.
proc strand::reduction::bench {corner libfile netfile} {
    load_package
    set three [three_states $libfile]
    set worst -1.0
    set where ""
    set nonpassive [dict create]
    set count 0
    set studied {}
    foreach cell [strand::bench::judged [dict keys $three]] {
        set file [expr {$netfile eq "" ? "" : [cell_file $netfile $cell]}]
        set loaded [strand::view::load $cell $file]
        foreach pair [views $loaded [dict get $three $cell]] {
            lassign $pair pin state
            set view [strand::view::driving $cell $pin $state -netlist [dict get $loaded file] -corner [dict get $corner name]]
            set r [judge $view]
            incr count
            set name "$cell $pin \"[strand::view::describe $state]\""
            puts [format "view %s: %s%s, %d nodes, %d channels, %s, moments y0..y%d %s against reduced %s, %.3g of the bound at y%d; C~ least eigenvalue %.3g, %d poles, rightmost %.4g per ps%s" \
                $name [dict get $view kind] [expr {[dict get $view rail] ? " to a rail" : ""}] [dict get $view nodes] \
                [llength [dict get $view channels]] [dict get $r method] [expr {[llength [dict get $r reference]] - 1}] \
                [join [lmap y [dict get $r reference] {format %.6g $y}] ,] [join [lmap y [dict get $r reduced] {format %.6g $y}] ,] \
                [dict get $r share] [dict get $r order] [dict get $r min_eig] [dict get $r poles] [dict get $r rightmost] \
                [expr {[dict get $r passive] ? "" : ", not passive"}]]
            lappend studied [list $name "$cell $pin" $view $r]
            if {[dict get $r share] > $worst} { set worst [dict get $r share]; set where $name }
            if {![dict get $r passive]} { dict set nonpassive "$cell $pin" 1 }
        }
    }
    if {$count == 0} { error "reduction: $libfile gave no view to judge" }

    # the q = 2 study, each view driven through inv_1's drive resistance
    set rd [driver $corner $libfile]
    set short [dict create]
    foreach s $studied d [steps [lmap s $studied {list [lindex $s 2] [dict get [lindex $s 3] q2 model]}] $rd] {
        lassign $s name net view r
        lassign $d full two
        set error [expr {abs($two - $full) / [strand::grid::bound [expr {$full * 1e-3}]] * 1e-3}]
        if {$error > 1} { dict set short $net 1 }
        set q2 [dict get $r q2]
        puts [format "q2 %s: %d of y0..y3 matched; poles %s against the full net's %s per ps; step delay through %.4g kOhm %.4g ps against %.4g ps, %.3g of max(5%%, 2 ps)%s" \
            $name [dict get $q2 matched] [poles_text [dict get $q2 poles]] [poles_text [dict get $q2 full_poles]] \
            [expr {$rd / 1e3}] $two $full $error [expr {$error > 1 ? ", falls short" : ""}]]
    }
    puts "worst at: $where"
    puts "nets not passive: [expr {[dict size $nonpassive] ? [join [dict keys $nonpassive] {, }] : "none"}]"
    puts [format "views = %d" $count]
    puts [format "moment_worst_share = %.4g" $worst]
    puts [format "nonpassive_nets = %d" [dict size $nonpassive]]
    puts [format "q2_short_nets = %d" [dict size $short]]
}

proc strand::reduction::poles_text {poles} {
    return [join [lmap p $poles {
        lassign $p re im
        expr {$im == 0 ? [format %.4g $re] : [format "%.4g%+.4gj" $re $im]}
    }] ", "]
}

# The drive resistance of the library's inv_1, from its output's max_capacitance as the timing
# stage forms it, in ohm.
proc strand::reduction::driver {corner libfile} {
    set caps [strand::bench::output_caps [strand::bench::read_liberty $libfile]]
    set cell sky130_fd_sc_hd__inv_1
    if {![dict exists $caps $cell Y]} { error "reduction: $libfile has no max_capacitance of $cell Y to drive the q = 2 study" }
    return [dict get [strand::timing::drives $corner [dict create Y [dict get $caps $cell Y]]] Y]
}
