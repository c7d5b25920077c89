namespace eval strand::leakage {
    # Allow the branch currents of a state to sum to this share of the largest. The .op at
    # default tolerances leaves up to 1.1e-3, and a source left out shows as a share near 1.
    variable kcl_share 1e-2
}

# leakage of every state
proc strand::leakage::run {rec corner} {
    if {[dict exists $rec sequential]} {
        set decks [seq_decks $rec $corner]
        return [seq_collect $rec $corner $decks [strand::runner::run $decks -label leakage]]
    }
    set deck [deck $rec $corner]
    set res [lindex [strand::runner::run [list $deck] -label leakage] 0]
    return [collect $rec $corner $deck $res]
}

# input states, first input most significant
proc strand::leakage::states {rec} {
    set inputs [dict get $rec inputs]
    set n [llength $inputs]
    set out {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
        set bits {}
        set terms {}
        for {set k 0} {$k < $n} {incr k} {
            set b [expr {($i >> ($n - 1 - $k)) & 1}]
            lappend bits $b
            lappend terms [expr {$b ? "" : "!"}][lindex $inputs $k]
        }
        lappend out [dict create bits $bits when [join $terms &]]
    }
    return $out
}

# supply and bias voltages
proc strand::leakage::rails {rec corner} {
    set vmap [dict get $corner voltage_map]
    set out [dict create]
    dict for {port name} [dict get $rec pg] {
        if {![dict exists $vmap $name]} {
            error "leakage: [dict get $rec cell]: pg port $port names $name, not in the voltage_map of [dict get $corner name]"
        }
        dict set out $port [dict get $vmap $name]
    }
    return $out
}

# record and corner fit for a leakage deck
proc strand::leakage::check {rec corner} {
    foreach key {cell ports pg signals text inputs} {
        if {![dict exists $rec $key]} { error "leakage: record has no $key" }
    }
    foreach key {name vdd temp voltage_map} {
        if {![dict exists $corner $key]} { error "leakage: corner has no $key" }
    }
    set cell [dict get $rec cell]
    set inputs [dict get $rec inputs]
    if {[llength $inputs] == 0} { error "leakage: $cell has no inputs, so no states" }
    foreach port [dict get $rec ports] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $port]} {
            error "leakage: $cell: port name '$port' cannot name a source"
        }
    }
    foreach p $inputs {
        if {$p ni [dict get $rec signals]} { error "leakage: $cell: input $p is not a signal port" }
    }
    if {[llength [lsort -unique $inputs]] != [llength $inputs]} {
        error "leakage: $cell: an input is named twice: $inputs"
    }
}

# A source on every rail and input, at 0 V on an input unless HELD gives its voltage.
# Returns the source lines, port -> source name, the saves and the subcircuit's port nodes.
proc strand::leakage::sources {rec corner {held {}}} {
    set rails [rails $rec $corner]
    set inputs [dict get $rec inputs]
    set sources {}
    set saves {}
    set nodes {}
    # Name sources by port position. ngspice's echo drops the blanks around `=` in a line whose
    # vector name holds gnd, as vp_vgnd#branch does.
    set source [dict create]
    set k 0
    foreach port [dict get $rec ports] {
        lappend nodes n_$port
        set v vs$k
        incr k
        if {[dict exists $rails $port]} {
            lappend sources "$v n_$port 0 dc [dict get $rails $port]"
        } elseif {$port in $inputs} {
            lappend sources "$v n_$port 0 dc [expr {[dict exists $held $port] ? [dict get $held $port] : 0}]"
        } else {
            continue
        }
        dict set source $port $v
        lappend saves $v#branch
    }
    return [list $sources $source $saves $nodes]
}

# one deck, one op a state
proc strand::leakage::deck {rec corner} {
    if {[dict exists $rec sequential]} {
        error "leakage: [dict get $rec cell] holds a stored value, so its states need one deck per clock level and stored value (strand::leakage::seq_decks)"
    }
    check $rec $corner
    set cell [dict get $rec cell]
    set inputs [dict get $rec inputs]
    set vdd [dict get $corner vdd]
    lassign [sources $rec $corner] sources source saves nodes
    set jobs {}
    set lines {}
    set i 0
    foreach state [states $rec] {
        set job s$i
        foreach p $inputs b [dict get $state bits] {
            lappend lines "alter [dict get $source $p] dc = [expr {$b ? $vdd : 0}]"
        }
        lappend lines op
        set names {}
        dict for {port v} $source {
            lappend lines "echo \"R $job $port = \$&$v#branch\""
            lappend names $port
        }
        lappend lines "destroy all"
        dict set jobs $job $names
        incr i
    }
    set text [strand::runner::template leakage_op.sp [dict create \
        CELL $cell LABEL "[dict get $corner name], [llength $inputs] inputs, [dict size $jobs] states" \
        MODELCARD [strand::runner::modelcard $corner] NETLIST [netlist $rec] \
        TEMP [dict get $corner temp] SOURCES [join $sources \n] \
        PORTNODES [join $nodes] SAVES [join $saves] JOBS [join $lines \n]]]
    return [dict create name "leakage [dict get $corner name] $cell" text $text jobs $jobs]
}

# An extraction's DC netlist holds its devices without R or C.
proc strand::leakage::netlist {rec} {
    return [expr {[dict exists $rec dc_text] ? [dict get $rec dc_text] : [dict get $rec text]}]
}

# State power is the sum of -V*I over all sources, with I positive into the + terminal.
# A flip-flop's DECK and RES are the lists of its decks and their results.
proc strand::leakage::collect {rec corner deck res} {
    if {[dict exists $rec sequential]} { return [seq_collect $rec $corner $deck $res] }
    set cell [dict get $rec cell]
    set vdd [dict get $corner vdd]
    set rails [rails $rec $corner]
    set inputs [dict get $rec inputs]
    set leakage {}
    set sum 0.0
    set i 0
    foreach state [states $rec] {
        set job s$i
        incr i
        if {![dict exists $res $job]} { error "leakage: $cell: no result for state [dict get $state when]" }
        set volts $rails
        foreach p $inputs b [dict get $state bits] {
            dict set volts $p [expr {$b ? double($vdd) : 0.0}]
        }
        set nw [power $cell [dict get $state when] $volts [dict get $res $job]]
        lappend leakage [dict create when [dict get $state when] value $nw]
        set sum [expr {$sum + $nw}]
    }
    dict set rec leakage $leakage
    dict set rec cell_leakage_power [expr {$sum / [llength $leakage]}]
    return $rec
}

# Power of one state in nW from the port voltages and the currents into the sources' + nodes.
# Fail a state whose currents do not sum to zero or whose power is not positive.
proc strand::leakage::power {cell when volts currents} {
    variable kcl_share
    set power 0.0
    set isum 0.0
    set imax 0.0
    dict for {port v} $volts {
        if {![dict exists $currents $port]} {
            error "leakage: $cell: state $when: no current of $port"
        }
        set current [dict get $currents $port]
        set power [expr {$power - $v * $current}]
        set isum [expr {$isum + $current}]
        set imax [expr {max($imax, abs($current))}]
    }
    if {abs($isum) > $kcl_share * $imax} {
        error "leakage: $cell: state $when: the source currents sum to $isum A, not zero (largest $imax A)"
    }
    if {!($power > 0)} {
        error "leakage: $cell: state $when: power $power W is not positive"
    }
    return [expr {$power * 1e9}]
}

# flip-flops

# The output that shows the stored value, and 1 if it shows it inverted.
proc strand::leakage::stored_output {rec} {
    foreach want {IQ IQ_N} {
        dict for {o f} [dict get $rec function] {
            if {$f eq $want} { return [list $o [expr {$want eq "IQ_N"}]] }
        }
    }
    error "leakage: [dict get $rec cell]: no output shows the stored value"
}

# States of the inputs and the stored value. A when names the inputs in port order, then the
# output that shows the stored value, which counts as the least significant bit.
proc strand::leakage::seq_states {rec} {
    lassign [stored_output $rec] output inverted
    set at [lsearch -exact [dict get $rec inputs] [dict get $rec clock]]
    set out {}
    foreach state [states $rec] {
        foreach level {0 1} {
            lappend out [dict create bits [dict get $state bits] \
                clock [lindex [dict get $state bits] $at] stored [expr {$level ^ $inverted}] output $level \
                when "[dict get $state when]&[expr {$level ? "" : "!"}]$output"]
        }
    }
    return $out
}

# One deck per clock level and stored value. The clock's source sits at its level, .nodeset
# lines put that level's storage nodes at the stored value, and each state is an op after
# alters of the data sources. Each op prints the source currents, the output and the storage
# nodes. Jobs are numbered by seq_states.
proc strand::leakage::seq_decks {rec corner} {
    check $rec $corner
    foreach key {clock storage function} {
        if {![dict exists $rec $key]} { error "leakage: record has no $key" }
    }
    set cell [dict get $rec cell]
    set inputs [dict get $rec inputs]
    set clock [dict get $rec clock]
    if {$clock ni $inputs} { error "leakage: $cell: clock $clock is not an input" }
    set vdd [dict get $corner vdd]
    set out [lindex [stored_output $rec] 0]
    set states [seq_states $rec]
    set decks {}
    foreach level {0 1} {
        foreach stored {0 1} {
            if {![dict exists $rec storage $level $stored] || [dict size [dict get $rec storage $level $stored]] == 0} {
                error "leakage: $cell: no storage node with $clock at $level"
            }
            lassign [sources $rec $corner [dict create $clock [expr {$level ? $vdd : 0}]]] sources source saves nodes

            # stored value and its readings
            set reads [dict create $out v(n_[string tolower $out])]
            set nodesets {}
            dict for {node l} [dict get $rec storage $level $stored] {
                set vec v(xdut.[string tolower $node])
                lappend nodesets ".nodeset $vec=[expr {$l ? $vdd : 0}]"
                dict set reads $node $vec
            }
            lappend saves {*}[dict values $reads]

            # data vectors
            set jobs [dict create]
            set lines {}
            set i -1
            foreach state $states {
                incr i
                if {[dict get $state clock] != $level || [dict get $state stored] != $stored} continue
                set job s$i
                foreach p $inputs b [dict get $state bits] {
                    if {$p eq $clock} continue
                    lappend lines "alter [dict get $source $p] dc = [expr {$b ? $vdd : 0}]"
                }
                lappend lines op
                set names {}
                dict for {port v} $source {
                    lappend lines "echo \"R $job $port = \$&$v#branch\""
                    lappend names $port
                }
                dict for {node vec} $reads {
                    lappend lines "echo \"R $job v.$node = \$&$vec\""
                    lappend names v.$node
                }
                lappend lines "destroy all"
                dict set jobs $job $names
            }
            set text [strand::runner::template leakage_seq_op.sp [dict create \
                CELL $cell LABEL "[dict get $corner name], $clock at $level, stored value $stored, [dict size $jobs] states" \
                MODELCARD [strand::runner::modelcard $corner] NETLIST [netlist $rec] \
                TEMP [dict get $corner temp] SOURCES [join $sources \n] PORTNODES [join $nodes] \
                NODESETS [join $nodesets \n] SAVES [join $saves] JOBS [join $lines \n]]]
            lappend decks [dict create name "leakage [dict get $corner name] $cell $clock=$level IQ=$stored" \
                text $text jobs $jobs]
        }
    }
    return $decks
}

# Leakage of a flip-flop from the results of its seq_decks, in the order of seq_states. Fail a
# state whose output or storage nodes left the levels of its stored value, since the op then
# measured another state.
proc strand::leakage::seq_collect {rec corner decks results} {
    set cell [dict get $rec cell]
    set vdd [dict get $corner vdd]
    set rails [rails $rec $corner]
    set inputs [dict get $rec inputs]
    set out [lindex [stored_output $rec] 0]
    if {[llength $decks] != [llength $results]} {
        error "leakage: $cell: [llength $decks] decks but [llength $results] results"
    }
    set res [dict create]
    foreach r $results { set res [dict merge $res [dict remove $r __error__]] }
    set leakage {}
    set sum 0.0
    set i 0
    foreach state [seq_states $rec] {
        set job s$i
        incr i
        set when [dict get $state when]
        if {![dict exists $res $job]} { error "leakage: $cell: no result for state $when" }
        set r [dict get $res $job]

        # stored value held
        set want [dict create $out [dict get $state output]]
        dict for {node l} [dict get $rec storage [dict get $state clock] [dict get $state stored]] {
            dict set want $node $l
        }
        dict for {node l} $want {
            if {![dict exists $r v.$node]} { error "leakage: $cell: state $when: no voltage of $node" }
            set v [dict get $r v.$node]
            if {[strand::logic::level $v $vdd] ne $l} {
                error "leakage: $cell: state $when: $node is at [format %.4g $v] V, not at level $l, so the stored value was lost"
            }
        }

        # power
        set volts $rails
        foreach p $inputs b [dict get $state bits] {
            dict set volts $p [expr {$b ? double($vdd) : 0.0}]
        }
        set nw [power $cell $when $volts $r]
        lappend leakage [dict create when $when value $nw]
        set sum [expr {$sum + $nw}]
    }
    dict set rec leakage $leakage
    dict set rec cell_leakage_power [expr {$sum / [llength $leakage]}]
    return $rec
}
