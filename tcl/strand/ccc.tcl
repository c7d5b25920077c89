package require Tcl 8.6

namespace eval strand::ccc {}

proc strand::ccc::find {parentVar n} {
    upvar 1 $parentVar parent
    while {[dict get $parent $n] ne $n} {
        set up [dict get $parent [dict get $parent $n]]
        dict set parent $n $up
        set n $up
    }
    return $n
}

# inputs, outputs, components and stage order
proc strand::ccc::build {rec} {
    foreach k {ports pg signals devices} {
        if {![dict exists $rec $k]} { error "ccc: the record has no $k (run the netlist stage first)" }
    }
    set cell [dict get $rec cell]
    set rails [dict keys [dict get $rec pg]]
    if {[llength $rails] == 0} { error "ccc: cell $cell has no supply port" }
    set devices [dict get $rec devices]

    # join drains and sources, rails excluded
    set parent [dict create]
    set gates [dict create]
    foreach dev $devices {
        foreach t {d s} {
            set n [dict get $dev $t]
            if {$n ni $rails && ![dict exists $parent $n]} { dict set parent $n $n }
        }
        set g [dict get $dev g]
        if {$g ni $rails} { dict set gates $g 1 }
    }
    foreach dev $devices {
        set d [dict get $dev d]
        set s [dict get $dev s]
        if {$d in $rails || $s in $rails} continue
        set rd [find parent $d]
        set rs [find parent $s]
        if {$rd ne $rs} { dict set parent $rs $rd }
    }

    # sort ports into inputs and outputs
    set inputs {}
    set outputs {}
    foreach p [dict get $rec signals] {
        if {[dict exists $parent $p]} {
            lappend outputs $p
        } elseif {[dict exists $gates $p]} {
            lappend inputs $p
        } else {
            error "ccc: cell $cell: port $p connects to no transistor"
        }
    }
    if {[llength $outputs] == 0} { error "ccc: cell $cell has no output (no signal port on a drain or source)" }

    # number components by first device
    set index [dict create]
    set cccs {}
    foreach dev $devices {
        set n ""
        foreach t {d s} {
            if {[dict get $dev $t] ni $rails} { set n [dict get $dev $t]; break }
        }
        # Skip a device with drain and source both on rails, a tie or decap.
        if {$n eq ""} continue
        set root [find parent $n]
        if {![dict exists $index $root]} {
            dict set index $root [llength $cccs]
            lappend cccs [dict create nodes {} devices {} gates {} drives {}]
        }
        set c [dict get $index $root]
        set cc [lindex $cccs $c]
        dict lappend cc devices [dict get $dev name]
        foreach t {d s} {
            set m [dict get $dev $t]
            if {$m ni $rails && $m ni [dict get $cc nodes]} { dict lappend cc nodes $m }
        }
        set g [dict get $dev g]
        if {$g ni $rails && $g ni [dict get $cc gates]} { dict lappend cc gates $g }
        lset cccs $c $cc
    }
    # Mark the driven nodes, the only nodes whose level is read. The other nodes join only
    # drains and sources and settle anywhere between the rails when cut off.
    for {set c 0} {$c < [llength $cccs]} {incr c} {
        set cc [lindex $cccs $c]
        set drives {}
        foreach n [dict get $cc nodes] {
            if {[dict exists $gates $n] || $n in $outputs} { lappend drives $n }
        }
        dict set cc drives $drives
        lset cccs $c $cc
    }

    dict set rec inputs $inputs
    dict set rec outputs $outputs
    dict set rec cccs $cccs
    dict set rec order [order $cccs]

    # A cell without a loop keeps the record of Release 1, key for key.
    set loop [loops $cccs]
    if {[llength $loop] > 0} {
        dict set rec sequential 1
        dict set rec loop $loop
    }
    return $rec
}

# components on a loop
# A component is on a loop when one of its driven nodes reaches its own gates, directly or
# through other components. Returns their indices, ascending.
proc strand::ccc::loops {cccs} {
    set n [llength $cccs]
    set gateof [dict create]
    for {set c 0} {$c < $n} {incr c} {
        foreach g [dict get [lindex $cccs $c] gates] { dict lappend gateof $g $c }
    }
    set next [dict create]
    for {set c 0} {$c < $n} {incr c} {
        set to {}
        foreach node [dict get [lindex $cccs $c] drives] {
            if {![dict exists $gateof $node]} continue
            foreach k [dict get $gateof $node] { if {$k ni $to} { lappend to $k } }
        }
        dict set next $c $to
    }

    # reach of each component
    set out {}
    for {set c 0} {$c < $n} {incr c} {
        set seen [dict create]
        set queue [dict get $next $c]
        foreach k $queue { dict set seen $k 1 }
        while {[llength $queue] > 0 && ![dict exists $seen $c]} {
            set k [lindex $queue 0]
            set queue [lrange $queue 1 end]
            foreach m [dict get $next $k] {
                if {[dict exists $seen $m]} continue
                dict set seen $m 1
                lappend queue $m
            }
        }
        if {[dict exists $seen $c]} { lappend out $c }
    }
    return $out
}

# stage order, drivers first
# Components on a loop, which no combinational cell has, follow in index order.
proc strand::ccc::order {cccs} {
    set n [llength $cccs]
    set driver [dict create]
    for {set c 0} {$c < $n} {incr c} {
        foreach node [dict get [lindex $cccs $c] drives] { dict set driver $node $c }
    }
    set deps [dict create]
    for {set c 0} {$c < $n} {incr c} {
        set ds {}
        foreach g [dict get [lindex $cccs $c] gates] {
            if {[dict exists $driver $g]} {
                set from [dict get $driver $g]
                if {$from != $c && $from ni $ds} { lappend ds $from }
            }
        }
        dict set deps $c $ds
    }
    set done {}
    set progress 1
    while {$progress && [llength $done] < $n} {
        set progress 0
        for {set c 0} {$c < $n} {incr c} {
            if {$c in $done} continue
            set ready 1
            foreach d [dict get $deps $c] { if {$d ni $done} { set ready 0; break } }
            if {$ready} { lappend done $c; set progress 1 }
        }
    }
    for {set c 0} {$c < $n} {incr c} { if {$c ni $done} { lappend done $c } }
    return $done
}

# parities of paths from input to output
# Returns a sorted subset of {0 1}, empty when no path exists. The search runs over pairs of
# component and parity, so on a loop it counts walks.
proc strand::ccc::parities {rec input output} {
    foreach k {cccs inputs outputs} {
        if {![dict exists $rec $k]} { error "ccc: the record has no $k (run ccc::build first)" }
    }
    if {$input ni [dict get $rec inputs]} { error "ccc: $input is not an input of [dict get $rec cell]" }
    if {$output ni [dict get $rec outputs]} { error "ccc: $output is not an output of [dict get $rec cell]" }
    set cccs [dict get $rec cccs]
    set gateof [dict create]
    set target -1
    for {set c 0} {$c < [llength $cccs]} {incr c} {
        set cc [lindex $cccs $c]
        foreach g [dict get $cc gates] { dict lappend gateof $g $c }
        if {$output in [dict get $cc nodes]} { set target $c }
    }
    set queue {}
    set seen [dict create]
    if {[dict exists $gateof $input]} {
        foreach c [dict get $gateof $input] {
            lappend queue [list $c 1]
            dict set seen "$c 1" 1
        }
    }
    set found {}
    while {[llength $queue] > 0} {
        lassign [lindex $queue 0] c p
        set queue [lrange $queue 1 end]
        if {$c == $target && $p ni $found} { lappend found $p }
        foreach node [dict get [lindex $cccs $c] drives] {
            if {![dict exists $gateof $node]} continue
            foreach k [dict get $gateof $node] {
                set q [expr {1 - $p}]
                if {[dict exists $seen "$k $q"]} continue
                dict set seen "$k $q" 1
                lappend queue [list $k $q]
            }
        }
    }
    return [lsort -integer $found]
}
