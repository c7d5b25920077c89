namespace eval strand::pincap {
    # y1 and the AC capacitance must agree within the larger of this share of the AC value and
    # this floor in fF.
    variable share 0.02
    variable floor 0.05
}

# At the AC run's frequency, Im(Y)/w = y1 - y3 w^2 + y5 w^4 - ..., so the AC capacitance stands
# for y1 within y3 w^2 / y1, about (w tau)^2 for a view of time constant tau. The slowest view
# of the eight cells, ebufn_4's Z lumped through its output channels, has tau near 9 ps, so at
# 1 MHz (w = 6.3e-6 per ps) that term stays under 4e-9 of y1; each line prints it. The
# frequency must not fall much lower either: an off channel of conductance g in series with
# the node beyond it adds at most g / 2w to the AC value and nothing to y1, 0.03 fF for
# 0.35 nS, the largest off gds over a2111oi_1 and ebufn_4 at 25 C.

# the bound in fF
proc strand::pincap::bound {cac} {
    variable share
    variable floor
    return [expr {max($share * abs($cac), $floor)}]
}

# |y1 - C| over the bound, C from an admittance dict as strand::view gives it
proc strand::pincap::compare {y1 ac} {
    if {![dict exists $ac capacitance]} { error "pincap: no AC capacitance to judge y1 = $y1 fF against" }
    set cac [dict get $ac capacitance]
    foreach {name v} [list y1 $y1 "AC capacitance" $cac] {
        if {![string is double -strict $v] || [catch {expr {abs($v) < Inf}} finite] || !$finite} {
            error "pincap: $name '$v' is not a finite number"
        }
    }
    return [expr {abs($y1 - $cac) / [bound $cac]}]
}

# the worst row, each a dict with share and name
proc strand::pincap::worst {rows} {
    if {[llength $rows] == 0} { error "pincap: no pin judged" }
    set best [lindex $rows 0]
    foreach row $rows {
        if {[dict get $row share] > [dict get $best share]} { set best $row }
    }
    return $best
}

# The views of a cell in groups that share a deck. Every input is viewed at every input state,
# at both its own levels, as the library's pin capacitance takes them. A three-state output is
# viewed in each state that disables it, held at 0 and at 1, since with its driver off nothing
# else gives it a DC level. THREE maps such an output to its three_state expression.
proc strand::pincap::groups {loaded three} {
    set cell [dict get $loaded cell]
    set inputs [strand::reduction::inputs $loaded]
    set states [strand::logic::vectors $inputs]
    set items {}
    foreach x $inputs {
        foreach state $states { lappend items [list $x $state] }
    }
    set out [list [dict create states $states items $items]]

    dict for {o expr} $three {
        if {$o ni [dict get $loaded parsed ports]} { error "pincap: $cell has no pin $o, which the library makes three-state" }
        set held {}
        set zitems {}
        foreach state $states {
            if {![strand::function::evaluate $expr $state]} continue
            foreach level {0 1} {
                set s [dict merge $state [dict create $o $level]]
                lappend held $s
                lappend zitems [list $o $s]
            }
        }
        if {[llength $held] == 0} { error "pincap: $cell: no state disables $o ($expr)" }
        lappend out [dict create states $held items $zitems]
    }
    return $out
}

# Run PLAN, a list of {loaded groups}, one .op deck and one AC deck a group, and judge each
# view. Returns one row a view.
proc strand::pincap::measure {corner plan} {
    set decks {}
    set owners {}
    foreach entry $plan {
        lassign $entry loaded groups
        foreach g $groups {
            lappend decks [strand::view::op_batch $loaded $corner [dict get $g states]] \
                [strand::view::ac_batch $loaded $corner [dict get $g items]]
            lappend owners [list $loaded $g]
        }
    }
    set res [strand::runner::run $decks -label "pin capacitance, y1 and AC"]

    # w in 1/ps
    set w [expr {2 * acos(-1) * $strand::view::frequency * 1e-12}]
    set rows {}
    foreach owner $owners {op ac} $decks {rop rac} $res {
        lassign $owner loaded g
        set cell [dict get $loaded cell]
        set values [dict create]
        foreach state [dict get $g states] v [strand::view::batch_values $op $rop] { dict set values $state $v }
        foreach it [dict get $g items] adm [strand::view::batch_admittances $ac $rac] {
            lassign $it pin state
            set view [strand::view::assemble $loaded $pin $state [dict get $values $state]]
            lassign [strand::view::moments $view 3] method y
            set y1 [lindex $y 1]
            lappend rows [dict create cell $cell pin $pin state $state kind [dict get $view kind] rail [dict get $view rail] \
                method $method y1 $y1 y3term [expr {abs([lindex $y 3]) * $w * $w / abs($y1)}] \
                capacitance [dict get $adm capacitance] conductance [dict get $adm conductance] \
                share [compare $y1 $adm] name "$cell $pin \"[strand::view::describe $state]\""]
        }
    }
    return $rows
}

# one line a view
proc strand::pincap::line {row} {
    return [format "pin %s: %s%s, %s, y1 %.6g fF, AC %.6g fF, G %.4g mS, difference %.4g fF, %.3g of the bound; y3 term %.3g of y1" \
        [dict get $row name] [dict get $row kind] [expr {[dict get $row rail] ? " to a rail" : ""}] [dict get $row method] \
        [dict get $row y1] [dict get $row capacitance] [dict get $row conductance] \
        [expr {[dict get $row y1] - [dict get $row capacitance]}] [dict get $row share] [dict get $row y3term]]
}

# The bench: every input pin and three-state output of each cell of the library, y1 against
# the AC capacitance, one line a view, then the figures.
proc strand::pincap::bench {corner libfile netfile} {
    strand::view::numerics
    set t0 [clock milliseconds]
    set three [strand::reduction::three_states $libfile]
    set plan {}
    foreach cell [strand::bench::judged [dict keys $three]] {
        set file [expr {$netfile eq "" ? "" : [strand::reduction::cell_file $netfile $cell]}]
        set loaded [strand::view::load $cell $file]
        lappend plan [list $loaded [groups $loaded [dict get $three $cell]]]
    }
    set before [strand::runner::stats]
    set rows [measure $corner $plan]
    set after [strand::runner::stats]

    set pins [dict create]
    set term 0.0
    foreach row $rows {
        puts [line $row]
        dict set pins [list [dict get $row cell] [dict get $row pin]] 1
        set term [expr {max($term, [dict get $row y3term])}]
    }
    set w [worst $rows]
    puts "worst at: [dict get $w name]"
    puts [format "y3 term at most %.3g of y1" $term]
    puts [format "decks %d run, %d from the cache; ngspice core-seconds %.1f; wall %.1f s" \
        [expr {[dict get $after decks] - [dict get $before decks]}] [expr {[dict get $after cached] - [dict get $before cached]}] \
        [expr {[dict get $after core_seconds] - [dict get $before core_seconds]}] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    puts [format "pins = %d" [dict size $pins]]
    puts [format "views = %d" [llength $rows]]
    puts [format "worst_share = %.4g" [dict get $w share]]
}
