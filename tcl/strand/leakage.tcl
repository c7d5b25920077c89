namespace eval strand::leakage {
    # Allow the branch currents of a state to sum to this share of the largest. The .op at
    # default tolerances leaves up to 1.1e-3, and a source left out shows as a share near 1.
    variable kcl_share 1e-2
}

# leakage of every state
proc strand::leakage::run {rec corner} {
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

# one deck, one op a state
proc strand::leakage::deck {rec corner} {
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
    set vdd [dict get $corner vdd]
    set rails [rails $rec $corner]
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
            lappend sources "$v n_$port 0 dc 0"
        } else {
            continue
        }
        dict set source $port $v
        lappend saves $v#branch
    }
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
        MODELCARD [strand::runner::modelcard $corner] NETLIST [expr {[dict exists $rec dc_text] ? [dict get $rec dc_text] : [dict get $rec text]}] \
        TEMP [dict get $corner temp] SOURCES [join $sources \n] \
        PORTNODES [join $nodes] SAVES [join $saves] JOBS [join $lines \n]]]
    return [dict create name "leakage [dict get $corner name] $cell" text $text jobs $jobs]
}

# State power is the sum of -V*I over all sources, with I positive into the + terminal.
# Fail a state whose currents do not sum to zero or whose power is not positive.
proc strand::leakage::collect {rec corner deck res} {
    variable kcl_share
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
        set power 0.0
        set isum 0.0
        set imax 0.0
        dict for {port v} $volts {
            if {![dict exists $res $job $port]} {
                error "leakage: $cell: state [dict get $state when]: no current of $port"
            }
            set current [dict get $res $job $port]
            set power [expr {$power - $v * $current}]
            set isum [expr {$isum + $current}]
            set imax [expr {max($imax, abs($current))}]
        }
        if {abs($isum) > $kcl_share * $imax} {
            error "leakage: $cell: state [dict get $state when]: the source currents sum to $isum A, not zero (largest $imax A)"
        }
        if {!($power > 0)} {
            error "leakage: $cell: state [dict get $state when]: power $power W is not positive"
        }
        set nw [expr {$power * 1e9}]
        lappend leakage [dict create when [dict get $state when] value $nw]
        set sum [expr {$sum + $nw}]
    }
    dict set rec leakage $leakage
    dict set rec cell_leakage_power [expr {$sum / [llength $leakage]}]
    return $rec
}
