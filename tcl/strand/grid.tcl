namespace eval strand::grid {
    # A probe misses when interpolation is off by more than this share of the bound
    # max(5%, 2 ps). An axis stops growing at this many points.
    variable probe_share 0.4
    variable max_points 13
    variable bound_pct 5.0
    variable bound_ns 0.002
}

# geometric points
proc strand::grid::geometric {lo hi n} {
    if {$n < 2 || $lo <= 0 || $hi <= $lo} { error "grid: geometric needs 0 < lo < hi and n >= 2 (got $lo $hi $n)" }
    set r [expr {pow(double($hi) / $lo, 1.0 / ($n - 1))}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {$i == $n - 1 ? double($hi) : $lo * pow($r, $i)}]
    }
    return $out
}

# Extend the end intervals outside the index, as OpenSTA does.
proc strand::grid::interval {index x} {
    set n [llength $index]
    if {$n < 2} { error "grid: an index needs at least two points" }
    for {set i 0} {$i < $n - 2} {incr i} {
        if {$x < [lindex $index [expr {$i + 1}]]} { return $i }
    }
    return [expr {$n - 2}]
}

# Interpolate bilinearly in the index values, as OpenSTA does for NLDM tables.
proc strand::grid::bilinear {index1 index2 table x1 x2} {
    if {[llength $table] != [llength $index1]} { error "grid: table has [llength $table] rows for [llength $index1] index_1 points" }
    foreach row $table {
        if {[llength $row] != [llength $index2]} { error "grid: a row has [llength $row] entries for [llength $index2] index_2 points" }
    }
    set i [interval $index1 $x1]
    set j [interval $index2 $x2]
    set a0 [lindex $index1 $i]; set a1 [lindex $index1 [expr {$i + 1}]]
    set b0 [lindex $index2 $j]; set b1 [lindex $index2 [expr {$j + 1}]]
    set u [expr {($x1 - $a0) / double($a1 - $a0)}]
    set v [expr {($x2 - $b0) / double($b1 - $b0)}]
    set y00 [lindex $table $i $j]
    set y01 [lindex $table $i [expr {$j + 1}]]
    set y10 [lindex $table [expr {$i + 1}] $j]
    set y11 [lindex $table [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $y00 + (1 - $u) * $v * $y01 + $u * (1 - $v) * $y10 + $u * $v * $y11}]
}

# accuracy bound in ns
proc strand::grid::bound {ref} {
    variable bound_pct
    variable bound_ns
    return [expr {max($bound_pct / 100.0 * abs($ref), $bound_ns)}]
}

# probe midpoints and cell centres
# Returns dicts x1 x2 kind i j, kind m1 or m2 for a midpoint and c for a centre.
proc strand::grid::probes {index1 index2 {new1 all} {new2 all}} {
    set n1 [llength $index1]; set n2 [llength $index2]
    if {$new1 eq "all"} { set new1 {}; for {set i 0} {$i < $n1 - 1} {incr i} { lappend new1 $i } }
    if {$new2 eq "all"} { set new2 {}; for {set j 0} {$j < $n2 - 1} {incr j} { lappend new2 $j } }
    set out {}
    foreach i $new1 {
        set m [expr {([lindex $index1 $i] + [lindex $index1 [expr {$i + 1}]]) / 2.0}]
        for {set j 0} {$j < $n2} {incr j} {
            lappend out [dict create x1 $m x2 [lindex $index2 $j] kind m1 i $i j $j]
        }
    }
    foreach j $new2 {
        set m [expr {([lindex $index2 $j] + [lindex $index2 [expr {$j + 1}]]) / 2.0}]
        for {set i 0} {$i < $n1} {incr i} {
            lappend out [dict create x1 [lindex $index1 $i] x2 $m kind m2 i $i j $j]
        }
    }
    for {set i 0} {$i < $n1 - 1} {incr i} {
        for {set j 0} {$j < $n2 - 1} {incr j} {
            if {$i ni $new1 && $j ni $new2} continue
            set m1 [expr {([lindex $index1 $i] + [lindex $index1 [expr {$i + 1}]]) / 2.0}]
            set m2 [expr {([lindex $index2 $j] + [lindex $index2 [expr {$j + 1}]]) / 2.0}]
            lappend out [dict create x1 $m1 x2 $m2 kind c i $i j $j]
        }
    }
    return $out
}

# judge probes
# Returns split1 and split2, each interval to worst missing share, and worst over all probes.
proc strand::grid::judge {index1 index2 tables probes measured} {
    variable probe_share
    if {[llength $probes] != [llength $measured]} { error "grid: [llength $probes] probes but [llength $measured] results" }
    set split1 [dict create]; set split2 [dict create]
    set worst 0.0
    set shares [dict create]
    foreach p $probes m $measured {
        set share 0.0
        dict for {kind table} $tables {
            if {![dict exists $m $kind]} { error "grid: probe at [dict get $p x1] [dict get $p x2] has no $kind" }
            set y [dict get $m $kind]
            set e [expr {abs([bilinear $index1 $index2 $table [dict get $p x1] [dict get $p x2]] - $y) / [bound $y]}]
            if {$e > $share} { set share $e }
        }
        if {$share > $worst} { set worst $share }
        dict set shares [list [dict get $p kind] [dict get $p i] [dict get $p j]] $share
    }
    # A missing centre splits the axis whose edge midpoints miss more, or both where neither
    # edge misses.
    dict for {pk share} $shares {
        if {$share <= $probe_share} continue
        lassign $pk k i j
        set s1 [expr {$k eq "m1"}]; set s2 [expr {$k eq "m2"}]
        if {$k eq "c"} {
            set e1 0.0; set e2 0.0
            foreach q [list [list m1 $i $j] [list m1 $i [expr {$j + 1}]]] { if {[dict exists $shares $q]} { set e1 [expr {max($e1, [dict get $shares $q])}] } }
            foreach q [list [list m2 $i $j] [list m2 [expr {$i + 1}] $j]] { if {[dict exists $shares $q]} { set e2 [expr {max($e2, [dict get $shares $q])}] } }
            if {$e1 <= $probe_share && $e2 <= $probe_share} {
                set s1 1; set s2 1
            } elseif {$e1 >= $e2} {
                set s1 1
            } else {
                set s2 1
            }
        }
        if {$s1 && (![dict exists $split1 $i] || [dict get $split1 $i] < $share)} { dict set split1 $i $share }
        if {$s2 && (![dict exists $split2 $j] || [dict get $split2 $j] < $share)} { dict set split2 $j $share }
    }
    return [dict create split1 $split1 split2 $split2 worst $worst]
}

# split the worst intervals first
# Returns the new index, the intervals either side of each added point, and 1 where some split
# did not fit.
proc strand::grid::split {index split {most ""}} {
    variable max_points
    if {$most eq ""} { set most $max_points }
    set order [lsort -stride 2 -index 1 -real -decreasing $split]
    set room [expr {$most - [llength $index]}]
    set take {}
    set full 0
    foreach {i share} $order {
        if {[llength $take] >= $room} { set full 1; break }
        lappend take $i
    }
    set out {}
    set added {}
    for {set i 0} {$i < [llength $index]} {incr i} {
        lappend out [lindex $index $i]
        if {$i in $take} {
            lappend out [expr {([lindex $index $i] + [lindex $index [expr {$i + 1}]]) / 2.0}]
            lappend added [expr {[llength $out] - 1}]
        }
    }
    set newint {}
    foreach k $added { lappend newint [expr {$k - 1}] $k }
    return [list $out [lsort -integer -unique $newint] $full]
}
