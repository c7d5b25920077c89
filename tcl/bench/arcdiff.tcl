namespace eval strand::arcdiff {
    variable senses {positive_unate negative_unate non_unate -}
    # timing_type stems of the constraint roles, completed by the clock edge
    # Constraint groups carry no timing_sense, so their tuples' sense is `-`.
    variable constraints {
        setup setup hold hold recovery recovery removal removal skew skew
        {non-sequential setup} non_seq_setup {non-sequential hold} non_seq_hold
    }
}

# sense of a list of edge pairs
proc strand::arcdiff::pair_sense {edges} {
    set same 0; set opposite 0
    foreach e $edges {
        if {[llength $e] != 2 || [lindex $e 0] ni {rise fall} || [lindex $e 1] ni {rise fall}} {
            error "arcdiff: edge pair \"$e\" is not {rise|fall rise|fall}"
        }
        if {[lindex $e 0] eq [lindex $e 1]} { incr same } else { incr opposite }
    }
    if {$same + $opposite == 0} { error "arcdiff: an arc set without arcs has no sense" }
    if {$opposite == 0} { return positive_unate }
    if {$same == 0} { return negative_unate }
    return non_unate
}

# distinct edges at one end
proc strand::arcdiff::edge_set {edges i} {
    return [lsort -unique [lmap e $edges {lindex $e $i}]]
}

# Liberty tuple of an OpenSTA arc set
# OpenSTA 3.1 gives an arc set's role and edges but no sense or timing_type, so both are
# recovered the way its LibertyBuilder made the edges. A three-state arc takes its sense from
# the related pin's edge alone.
proc strand::arcdiff::tuple {from to role edges} {
    variable constraints
    if {[llength $edges] == 0} { error "arcdiff: $from -> $to ($role) has no timing arcs" }
    set fromedges [edge_set $edges 0]
    set toedges [edge_set $edges 1]
    switch -- $role {
        combinational - {Latch D to Q} {
            return [list $from $to combinational [pair_sense $edges]]
        }
        {tristate enable} - {tristate disable} {
            set type [expr {$role eq "tristate enable" ? "three_state_enable" : "three_state_disable"}]
            pair_sense $edges
            switch -- $fromedges {
                rise { set sense positive_unate }
                fall { set sense negative_unate }
                default { set sense non_unate }
            }
            return [list $from $to $type $sense]
        }
        {Reg Clk to Q} - {Latch En to Q} {
            switch -- $fromedges {
                rise { set type rising_edge }
                fall { set type falling_edge }
                default { error "arcdiff: $from -> $to ($role) has arcs from both clock edges" }
            }
            return [list $from $to $type [pair_sense $edges]]
        }
        {Reg Set/Clr} {
            switch -- $toedges {
                rise { set type preset }
                fall { set type clear }
                default { error "arcdiff: $from -> $to ($role) has arcs to both output edges" }
            }
            return [list $from $to $type [pair_sense $edges]]
        }
        width {
            pair_sense $edges
            return [list $from $to min_pulse_width -]
        }
        default {
            if {![dict exists $constraints $role]} {
                error "arcdiff: OpenSTA role \"$role\" ($from -> $to) has no Liberty timing_type here"
            }
            pair_sense $edges
            switch -- $fromedges {
                rise { set edge rising }
                fall { set edge falling }
                default { error "arcdiff: $from -> $to ($role) has arcs from both clock edges" }
            }
            return [list $from $to [dict get $constraints $role]_$edge -]
        }
    }
}

proc strand::arcdiff::check_tuples {tuples side} {
    variable senses
    foreach t $tuples {
        if {[llength $t] != 4} { error "arcdiff: $side tuple \"$t\" is not {related_pin pin timing_type timing_sense}" }
        foreach v [lrange $t 0 2] {
            if {$v eq ""} { error "arcdiff: $side tuple \"$t\" has an empty field" }
        }
        if {[lindex $t 3] ni $senses} { error "arcdiff: $side tuple \"$t\": \"[lindex $t 3]\" is not a timing sense" }
    }
}

# differences of two tuple lists
# Count a swapped unate sense as one difference. Any other disagreement counts tuple by tuple,
# so non_unate against both unate senses is three differences.
# Returns dicts of kind ours or shipped with a tuple, or kind sense with ours and shipped.
proc strand::arcdiff::diff {ours shipped} {
    check_tuples $ours ours
    check_tuples $shipped shipped
    set o [lsort -unique $ours]
    set s [lsort -unique $shipped]
    set onlyo {}; set onlys {}
    foreach t $o { if {$t ni $s} { lappend onlyo $t } }
    foreach t $s { if {$t ni $o} { lappend onlys $t } }
    set opposite {positive_unate negative_unate negative_unate positive_unate}
    set out {}
    set paired {}
    foreach t $onlyo {
        set sense [lindex $t 3]
        if {[dict exists $opposite $sense]} {
            set u [lreplace $t 3 3 [dict get $opposite $sense]]
            if {$u in $onlys} {
                lappend out [list [lrange $t 0 2] 1 [dict create kind sense ours $t shipped $u]]
                lappend paired $u
                continue
            }
        }
        lappend out [list [lrange $t 0 2] 0 [dict create kind ours tuple $t]]
    }
    foreach t $onlys {
        if {$t in $paired} continue
        lappend out [list [lrange $t 0 2] 2 [dict create kind shipped tuple $t]]
    }
    # sort by pins and type, then ours, sense, shipped, as lsort is stable
    return [lmap d [lsort -index 0 [lsort -index 1 -integer $out]] {lindex $d 2}]
}

# one line a difference
proc strand::arcdiff::describe {cell d} {
    switch -- [dict get $d kind] {
        ours - shipped {
            lassign [dict get $d tuple] rel pin type sense
            set where [expr {[dict get $d kind] eq "ours" ? "only in ours" : "only in shipped"}]
            return "arcs $cell $rel->$pin $type $sense: $where"
        }
        sense {
            lassign [dict get $d ours] rel pin type sense
            return "arcs $cell $rel->$pin $type: sense swapped, ours $sense, shipped [lindex [dict get $d shipped] 3]"
        }
    }
    error "arcdiff: unknown difference kind [dict get $d kind]"
}

# Read the arcs through OpenSTA's own Tcl API, so that the arcs compared are those the timer
# builds.
proc strand::arcdiff::run_sta {libfile shipped} {
    return [strand::sta::run arcdiff arcs.tcl [dict create arcs_lib [file normalize $libfile] arcs_ref [file normalize $shipped]]]
}

# read the arc listing
# Returns lib, ref, cells in order, and tuples as cell -> lib or ref -> tuples.
proc strand::arcdiff::parse {out} {
    set res [dict create cells {} tuples {}]
    set done 0; set n 0
    set lines [split [string trimright $out \n] \n]
    foreach line $lines {
        incr n
        if {$done} { error "arcdiff: sta line $n after ARCS DONE: $line" }
        if {$line eq "ARCS DONE"} { set done 1; continue }
        if {[catch {llength $line} len] || $len == 0} { error "arcdiff: sta line $n not understood: $line" }
        set side [lindex $line 1]
        switch -- [lindex $line 0] {
            LIB {
                if {$len != 3 || $side ni {lib ref} || [dict exists $res $side]} { error "arcdiff: sta line $n not understood: $line" }
                dict set res $side [lindex $line 2]
            }
            CELL {
                if {$len != 3 || $side ni {lib ref} || ![dict exists $res $side]} { error "arcdiff: sta line $n not understood: $line" }
                set cell [lindex $line 2]
                if {[dict exists $res tuples $cell $side]} { error "arcdiff: sta line $n: cell $cell listed twice" }
                if {$side eq "lib"} {
                    dict lappend res cells $cell
                } elseif {![dict exists $res tuples $cell lib]} {
                    error "arcdiff: sta line $n: reference cell $cell is not a cell of the library"
                }
                dict set res tuples $cell $side {}
            }
            NOCELL {
                if {$len != 3 || $side ne "ref"} { error "arcdiff: sta line $n not understood: $line" }
                error "arcdiff: cell [lindex $line 2] of the library is not in the shipped library"
            }
            ARC {
                if {$len != 7 || $side ni {lib ref}} { error "arcdiff: sta line $n not understood: $line" }
                lassign $line - - cell from to role edges
                if {![dict exists $res tuples $cell $side]} { error "arcdiff: sta line $n: arc of a cell not listed: $line" }
                set t [tuple $from $to $role $edges]
                dict set res tuples $cell $side [linsert [dict get $res tuples $cell $side] end $t]
            }
            default { error "arcdiff: sta line $n not understood: $line" }
        }
    }
    if {!$done} { error "arcdiff: sta output has no ARCS DONE (cut short)" }
    foreach side {lib ref} {
        if {![dict exists $res $side]} { error "arcdiff: sta output names no $side library" }
    }
    if {[llength [dict get $res cells]] == 0} { error "arcdiff: the library has no cell" }
    foreach cell [dict get $res cells] {
        if {![dict exists $res tuples $cell ref]} { error "arcdiff: sta output has no reference cell $cell" }
    }
    return $res
}

# Compare distinct tuples without `when`. Our library writes a group a sensitising state, the
# shipped one mostly a group a sense.
# The arcs that the project leaves out of its library, from the rows of the pending list
# PENDING keyed NAME:arc/CELL/RELATED->PIN/TYPE/SENSE. Returns dict cell -> tuples -> key.
proc strand::arcdiff::gaps {pending} {
    set out [dict create]
    if {![file exists $pending]} { return $out }
    set f [open $pending]; set text [read $f]; close $f
    foreach line [split $text \n] {
        if {![regexp {^(\S+:arc/(\S+)/(\S+)->(\S+)/(\S+)/(\S+))\s} $line -> key cell rel pin type sense]} continue
        dict set out $cell [list $rel $pin $type $sense] $key
    }
    return $out
}

# A shipped arc that the project's pending list leaves out of its library is the project's gap,
# printed under its key and not counted as a difference. Returns the count of differences and
# prints no total.
proc strand::arcdiff::library {libfile shipped {pending ""}} {
    foreach {what f} [list library $libfile "shipped library" $shipped] {
        if {![file isfile $f] || ![file readable $f]} { error "arcdiff: no $what file $f" }
    }
    if {$pending eq ""} { set pending [file join [strand::root] signoff pending] }
    set gaps [gaps $pending]
    set res [parse [run_sta $libfile $shipped]]
    puts "arcs: library [dict get $res lib] ($libfile) against [dict get $res ref] ($shipped)"
    set total 0
    foreach cell [dict get $res cells] {
        set ours [lsort -unique [dict get $res tuples $cell lib]]
        set theirs [lsort -unique [dict get $res tuples $cell ref]]
        set ds [diff $ours $theirs]
        set counted 0
        set lines {}
        foreach d $ds {
            if {[dict get $d kind] eq "shipped" && [dict exists $gaps $cell [dict get $d tuple]]} {
                lappend lines "[describe $cell $d], left out of this library: the project's gap [dict get $gaps $cell [dict get $d tuple]]"
                continue
            }
            lappend lines [describe $cell $d]
            incr counted
        }
        puts "arcs $cell: tuples ours [llength $ours], shipped [llength $theirs]; differences $counted"
        foreach l $lines { puts $l }
        incr total $counted
    }
    return $total
}

proc strand::arcdiff::bench {libfile shipped {pending ""}} {
    set total [library $libfile $shipped $pending]
    puts "shipped_differences = $total"
    return $total
}

# sequential cells

# The tuples of a shipped cell's timing groups, read from its Liberty body. A group without
# timing_type is combinational and one without timing_sense has the sense `-`. The pin groups
# inside test_cell are not the cell's own and are not read.
proc strand::arcdiff::sequential_tuples {body} {
    set out {}
    foreach it $body {
        if {[lindex $it 0] ne "group"} continue
        if {[lindex $it 1] in {bus bundle}} { error "arcdiff: [lindex $it 1] groups are not handled" }
        if {[lindex $it 1] ne "pin"} continue
        foreach t [lindex $it 3] {
            if {[lindex $t 0] ne "group" || [lindex $t 1] ne "timing"} continue
            set g [dict create timing_type combinational timing_sense -]
            foreach st [lindex $t 3] {
                if {[lindex $st 0] eq "simple" && [lindex $st 1] in {related_pin timing_type timing_sense}} {
                    dict set g [lindex $st 1] [lindex $st 2]
                }
            }
            if {![dict exists $g related_pin] || [llength [dict get $g related_pin]] == 0} {
                error "arcdiff: a timing group of pin [join [lindex $it 2] ,] has no related_pin"
            }
            foreach pin [lindex $it 2] {
                foreach related [dict get $g related_pin] {
                    lappend out [list $related $pin [dict get $g timing_type] [dict get $g timing_sense]]
                }
            }
        }
    }
    return $out
}

# tuples of a record's sequential arcs
proc strand::arcdiff::record_tuples {rec} {
    if {![dict exists $rec seq_arcs] || [llength [dict get $rec seq_arcs]] == 0} {
        error "arcdiff: the record of [dict get $rec cell] has no seq_arcs"
    }
    set out {}
    foreach a [dict get $rec seq_arcs] {
        foreach key {related pin type sense} {
            if {![dict exists $a $key]} { error "arcdiff: an arc of [dict get $rec cell] has no $key" }
        }
        lappend out [list [dict get $a related] [dict get $a pin] [dict get $a type] [dict get $a sense]]
    }
    return $out
}

# Compare a sequential record's arcs with its shipped cell body. Returns the count of
# differences and one line each.
proc strand::arcdiff::sequential {cell rec shipped_body} {
    if {$shipped_body eq ""} { error "arcdiff: cell $cell is not in the shipped library" }
    set lines [lmap d [diff [record_tuples $rec] [sequential_tuples $shipped_body]] {describe $cell $d}]
    return [dict create count [llength $lines] lines $lines]
}

# Compare the sequential records RECS with the shipped Liberty SHIPPED and return the count of
# differences, printing no total.
proc strand::arcdiff::sequential_cells {recs shipped} {
    if {![file isfile $shipped] || ![file readable $shipped]} { error "arcdiff: no shipped library file $shipped" }
    set bodies [strand::proof::read_shipped $shipped [lsort -unique [lmap rec $recs {dict get $rec cell}]]]
    set total 0
    foreach rec $recs {
        set cell [dict get $rec cell]
        set body [expr {[dict exists $bodies $cell] ? [dict get $bodies $cell] : ""}]
        set r [sequential $cell $rec $body]
        set ours [llength [lsort -unique [record_tuples $rec]]]
        set theirs [llength [lsort -unique [sequential_tuples $body]]]
        puts "arcs $cell: tuples ours $ours, shipped $theirs; differences [dict get $r count]"
        foreach l [dict get $r lines] { puts $l }
        incr total [dict get $r count]
    }
    return $total
}
