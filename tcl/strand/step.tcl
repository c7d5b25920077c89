namespace eval strand::step {
    # Take the largest share of the expected edge whose halving moves no delay or transition by
    # more than limit_pct. Report values under floor_ns apart, since 0.5% of a fraction of a
    # picosecond is below the meas interpolation of any step.
    variable candidates {0.02 0.01 0.005 0.0025}
    variable limit_pct 0.5
    variable floor_ns 0.005
    variable slews {0.01 0.1 1.5}
    variable loads {0.0005 0.01 0.05}
}

proc strand::step::compare {a b} {
    variable floor_ns
    set worst 0.0; set small 0.0
    foreach ra $a rb $b {
        dict for {k va} $ra {
            set vb [dict get $rb $k]
            if {abs($vb) < $floor_ns} {
                set small [expr {max($small, abs($va - $vb))}]
                continue
            }
            set worst [expr {max($worst, 100.0 * abs($va - $vb) / abs($vb))}]
        }
    }
    return [list $worst $small]
}

proc strand::step::run {cell corner} {
    variable candidates; variable limit_pct; variable slews; variable loads
    set rec [lindex [strand::flow::logic [list $cell] $corner] 0]
    # output drives as characterised
    set mc [strand::timing::max_capacitance [list $rec] $corner]
    dict set rec drive [strand::timing::drives $corner [strand::timing::outcaps $rec $mc]]
    set pts {}
    foreach arc [dict get $rec arcs] {
        foreach s $slews { foreach c $loads { lappend pts [dict create rec $rec arc $arc slew $s load $c] } }
    }
    set keep $strand::timing::step_share
    set results [dict create]
    set chosen ""
    puts "step share (of the expected edge) | halving moves delays/transitions >= 5 ps by (%) | values < 5 ps by (ps)"
    try {
        foreach s $candidates {
            foreach share [list $s [expr {$s / 2.0}]] {
                if {[dict exists $results $share]} continue
                set strand::timing::step_share $share
                dict set results $share [strand::timing::simulate $corner $pts "step $share"]
            }
            lassign [compare [dict get $results $s] [dict get $results [expr {$s / 2.0}]]] pct small
            puts [format "%-10s | %.3f | %.3f" $s $pct [expr {$small * 1000}]]
            if {$chosen eq "" && $pct <= $limit_pct} { set chosen $s }
        }
    } finally {
        set strand::timing::step_share $keep
    }
    if {$chosen eq ""} { error "step: no candidate share meets $limit_pct%" }
    puts "chosen step share = $chosen ([llength $pts] points of $cell, [llength [dict get $rec arcs]] arcs)"
    return $chosen
}
