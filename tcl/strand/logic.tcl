package require Tcl 8.6

namespace eval strand::logic {
    # level thresholds, share of VDD
    variable low 0.1
    variable high 0.9
    # Pull every output weakly, first to VDD then to ground, so a floating output shows as Z.
    variable rpull 1e9
    # rail voltages without a voltage_map
    variable railnames {VPWR vdd VPB vdd VGND 0 VNB 0}
}

# level of a voltage
proc strand::logic::level {v vdd} {
    variable low
    variable high
    foreach x [list $v $vdd] {
        if {![string is double -strict $x]} { error "logic: level of '$v' on VDD '$vdd': not a number" }
    }
    if {$vdd <= 0} { error "logic: VDD must be positive, not $vdd" }
    if {$v > $high * $vdd} { return 1 }
    if {$v < $low * $vdd} { return 0 }
    return X
}

# An output that follows the pull both ways is Z.
proc strand::logic::state {vu vd vdd output} {
    set lu [level $vu $vdd]
    set ld [level $vd $vdd]
    if {$lu eq $ld && $lu ne "X"} { return $lu }
    if {$output && $lu eq "1" && $ld eq "0"} { return Z }
    return X
}

# Read levels only at driven nodes. Other nodes are read for the report, never as levels.
proc strand::logic::probes {rec} {
    set level {}
    set other {}
    foreach cc [dict get $rec cccs] {
        foreach n [dict get $cc drives] { if {$n ni $level} { lappend level $n } }
    }
    foreach cc [dict get $rec cccs] {
        foreach n [dict get $cc nodes] { if {$n ni $level && $n ni $other} { lappend other $n } }
    }
    return [list $level $other]
}

# supply and bias voltages
proc strand::logic::rails {rec corner} {
    variable railnames
    set vdd [dict get $corner vdd]
    set out [dict create]
    dict for {port name} [dict get $rec pg] {
        if {[dict exists $corner voltage_map]} {
            if {![dict exists $corner voltage_map $name]} {
                error "logic: corner [dict get $corner name] has no voltage_map entry $name (port $port)"
            }
            dict set out $port [dict get $corner voltage_map $name]
        } elseif {[dict exists $railnames $name]} {
            set v [dict get $railnames $name]
            dict set out $port [expr {$v eq "vdd" ? $vdd : 0.0}]
        } else {
            error "logic: no voltage for supply port $port ($name): the corner has no voltage_map"
        }
    }
    return $out
}

# vector bits, first input most significant
proc strand::logic::bits {i n} {
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [expr {($i >> ($n - 1 - $k)) & 1}] }
    return $out
}

# every input vector of INPUTS as a dict, in the order of their numbers, first input most
# significant
proc strand::logic::vectors {inputs} {
    set n [llength $inputs]
    set out {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set state [dict create]
        foreach x $inputs b [bits $v $n] { dict set state $x $b }
        lappend out $state
    }
    return $out
}

# states deck
proc strand::logic::deck {rec corner} {
    variable rpull
    foreach k {cell ports inputs outputs cccs text} {
        if {![dict exists $rec $k]} { error "logic: the record has no $k (run netlist and ccc first)" }
    }
    foreach k {vdd temp} {
        if {![dict exists $corner $k]} { error "logic: the corner has no $k" }
    }
    set cell [dict get $rec cell]
    set vdd [dict get $corner vdd]
    set inputs [dict get $rec inputs]
    set n [llength $inputs]
    if {$n > 10} { error "logic: cell $cell has $n inputs; the truth table stops at 10" }
    lassign [probes $rec] level other
    set pull strand_pull
    if {$pull in [dict get $rec ports]} { error "logic: cell $cell has a port named $pull" }

    set src {}
    dict for {port v} [rails $rec $corner] { lappend src "V_$port $port 0 DC $v" }
    foreach in $inputs { lappend src "V_$in $in 0 DC 0" }
    lappend src "V_PULL $pull 0 DC 0"
    foreach o [dict get $rec outputs] { lappend src "R_PULL_$o $o $pull $rpull" }

    # probe labels
    set names {}
    set lines {}
    set k 0
    foreach node [concat $level $other] {
        if {$node in [dict get $rec ports]} {
            set vec [string tolower $node]
        } elseif {[dict exists $rec probe $node]} {
            set vec xdut.[string tolower [dict get $rec probe $node]]
        } else {
            set vec xdut.[string tolower $node]
        }
        lappend lines [list n$k $vec]
        lappend names n$k
        incr k
    }
    set jobs [dict create]
    set ctl {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
        foreach {p pv} [list u $vdd d 0] {
            set job v$i$p
            foreach in $inputs b [bits $i $n] {
                lappend ctl "alter V_$in dc = [expr {$b ? $vdd : 0}]"
            }
            lappend ctl "alter V_PULL dc = $pv" "op"
            foreach l $lines {
                lassign $l name vec
                lappend ctl "echo \"R $job $name = \$&$vec\""
            }
            lappend ctl "destroy all"
            dict set jobs $job $names
        }
    }
    set map [dict create \
        CELL $cell \
        MODELCARD [strand::runner::modelcard $corner] \
        TEMP [dict get $corner temp] \
        SUBCKT [string trim [dict get $rec text]] \
        PORTS [join [dict get $rec ports] " "] \
        SOURCES [join $src \n] \
        JOBS [join $ctl \n]]
    set text [strand::runner::template states_op.sp $map]
    return [dict create name "states_op $cell [dict get $corner name]" text $text jobs $jobs]
}

# Returns vector index -> u or d -> node -> volts.
proc strand::logic::voltages {rec result} {
    lassign [probes $rec] level other
    set nodes [concat $level $other]
    set n [llength [dict get $rec inputs]]
    set out [dict create]
    for {set i 0} {$i < (1 << $n)} {incr i} {
        foreach p {u d} {
            if {![dict exists $result v$i$p]} { error "logic: result has no job v$i$p" }
            set k 0
            foreach node $nodes {
                dict set out $i $p $node [dict get $result v$i$p n$k]
                incr k
            }
        }
    }
    return $out
}

# conducting paths to the rails
# A gate at X counts as conducting. Returns {high PATH low PATH}, each such as "Y -X1- VPWR" or
# empty.
proc strand::logic::paths {rec levels node railv vdd} {
    set adj [dict create]
    foreach dev [dict get $rec devices] {
        set g [dict get $dev g]
        if {[dict exists $railv $g]} {
            set gl [expr {[dict get $railv $g] > 0.5 * $vdd ? 1 : 0}]
        } elseif {[dict exists $levels $g]} {
            set gl [dict get $levels $g]
        } else {
            set gl X
        }
        set on [expr {$gl eq "X" || ([dict get $dev type] eq "n" ? $gl eq "1" : $gl eq "0")}]
        if {!$on} continue
        set d [dict get $dev d]
        set s [dict get $dev s]
        dict lappend adj $d [list [dict get $dev name] $s]
        dict lappend adj $s [list [dict get $dev name] $d]
    }
    set result [dict create high "" low ""]
    # Search breadth first, so each path found is a shortest one.
    set prev [dict create $node {}]
    set queue [list $node]
    while {[llength $queue] > 0} {
        set x [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[dict exists $railv $x] && $x ne $node} {
            set side [expr {[dict get $railv $x] > 0.5 * $vdd ? "high" : "low"}]
            if {[dict get $result $side] eq ""} {
                set text $x
                set y $x
                while {[dict get $prev $y] ne ""} {
                    lassign [dict get $prev $y] dev from
                    set text "$from -$dev- $text"
                    set y $from
                }
                dict set result $side $text
            }
            continue
        }
        if {![dict exists $adj $x]} continue
        foreach e [dict get $adj $x] {
            lassign $e dev y
            if {[dict exists $prev $y]} continue
            dict set prev $y [list $dev $x]
            lappend queue $y
        }
    }
    return $result
}

# truth tables from the levels
# An X level is an error naming the node and its conducting paths, never a default.
proc strand::logic::apply {rec corner result} {
    set cell [dict get $rec cell]
    set vdd [dict get $corner vdd]
    set inputs [dict get $rec inputs]
    set outputs [dict get $rec outputs]
    set n [llength $inputs]
    lassign [probes $rec] level other
    set volts [voltages $rec $result]
    set railv [rails $rec $corner]
    set vectors {}
    set levels {}
    set truth [dict create]
    foreach o $outputs { dict set truth $o {} }
    set faults {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
        lappend vectors [bits $i $n]
        set here [dict create]
        foreach node $level {
            set vu [dict get $volts $i u $node]
            set vd [dict get $volts $i d $node]
            set st [state $vu $vd $vdd [expr {$node in $outputs}]]
            dict set here $node $st
            if {$st eq "X"} { lappend faults [list $i $node $vu $vd] }
        }
        lappend levels $here
        foreach o $outputs { dict lappend truth $o [dict get $here $o] }
    }
    if {[llength $faults] > 0} {
        set msg {}
        foreach fault $faults {
            lassign $fault i node vu vd
            set lv [lindex $levels $i]
            foreach in $inputs v [lindex $vectors $i] { dict set lv $in $v }
            set p [paths $rec $lv $node $railv $vdd]
            set what [format "node %s is X at %s (%.4g V pulled up, %.4g V pulled down; levels below %.4g V and above %.4g V)" \
                $node [strand::function::vector_text $i $inputs] $vu $vd \
                [expr {$strand::logic::low * $vdd}] [expr {$strand::logic::high * $vdd}]]
            set hi [dict get $p high]
            set lo [dict get $p low]
            if {$hi ne "" && $lo ne ""} {
                append what ": contention, conducting to the supply by $hi and to ground by $lo"
            } else {
                append what ": not a contention ([expr {$hi eq {} ? {no conducting path to the supply} : "to the supply by $hi"}], [expr {$lo eq {} ? {no conducting path to ground} : "to ground by $lo"}])"
            }
            lappend msg $what
        }
        error "logic: cell $cell (combinational): [llength $faults] X level(s), no function:\n[join $msg \n]"
    }
    dict set rec vectors $vectors
    dict set rec levels $levels
    dict set rec truth $truth
    return [strand::function::derive $rec]
}

# truth tables by ngspice
proc strand::logic::run {rec corner} {
    set d [deck $rec $corner]
    set res [lindex [strand::runner::run [list $d] -label "logic [dict get $rec cell]"] 0]
    return [apply $rec $corner $res]
}
