namespace eval strand::timing {
    # pin capacitance slew and deck size
    variable pincap_slew 0.05
    variable pincap_jobs 24
}

# OUT, a dict cell -> pin -> rise and fall, with each pin's capacitance set to the mean of the two
proc strand::timing::with_mean {out} {
    dict for {cell pins} $out {
        dict for {x d} $pins {
            dict set out $cell $x capacitance [expr {([dict get $d rise] + [dict get $d fall]) / 2.0}]
        }
    }
    return $out
}

# Charge over swing of each input in every side state. Returns dict cell -> input -> rise, fall
# and capacitance (pF).
proc strand::timing::pincap {recs corner} {
    set built [pincap_decks $recs $corner]
    return [pincap_collect $corner $built [strand::runner::run [lindex $built 0] -label "pin capacitance"]]
}

proc strand::timing::pincap_decks {recs corner} {
    variable pincap_slew
    variable pincap_jobs
    set vdd [dict get $corner vdd]
    set decks {}; set names {}
    set ci 0
    foreach rec $recs {
        incr ci
        set blocks {}
        set ins [dict get $rec inputs]
        set R [ramp $corner $pincap_slew]
        # window of an unloaded output
        lassign [edge_times $R $strand::timing::drive 0.0 0] h W
        set t0 20e-12; set t1 [expr {$t0 + $R}]
        set stop [expr {$t1 + $W}]
        set k 0
        foreach x $ins {
            set others [lsearch -all -inline -not -exact $ins $x]
            set n [llength $others]
            for {set v 0} {$v < (1 << $n)} {incr v} {
                set state [dict create]
                for {set b 0} {$b < $n} {incr b} { dict set state [lindex $others $b] [expr {($v >> ($n - 1 - $b)) & 1}] }
                # Number jobs across all cells, since the results of every deck are merged.
                set job c${ci}p$k
                set xi [node $x]
                set lines [side_alters $rec $corner $state $x]
                # each edge from its operating point
                foreach {from to q} [list 0 $vdd qr $vdd 0 qf] {
                    lappend lines "alter @vi_$xi\[pwl\] = \[ 0 $from [num $t0] $from [num $t1] $to \]" \
                        "tran [num $h] [num $stop] 0 [num $h]" \
                        "meas tran $q integ i(vi_$xi) from=0 to=[num $stop]" \
                        "echo \"R $job $q = \$&$q\"" "destroy all"
                }
                lappend blocks [list $job $lines]
                lappend names [list [dict get $rec cell] $x $job]
                incr k
            }
        }
        set saves [concat [dict get $rec inputs] [lmap x [dict get $rec inputs] {format "i(vi_%s)" [node $x]}]]
        for {set i 0} {$i < [llength $blocks]} {incr i $pincap_jobs} {
            set joblines {}; set jobs [dict create]
            foreach bl [lrange $blocks $i [expr {$i + $pincap_jobs - 1}]] {
                lassign $bl job lines
                lappend joblines {*}$lines
                dict set jobs $job {qr qf}
            }
            set text [strand::runner::template pincap_tran.sp [dict create \
                CELL [dict get $rec cell] LABEL "charge over swing" MODELCARD [strand::runner::modelcard $corner] \
                NETLIST [string trim [dict get $rec text]] TEMP [dict get $corner temp] \
                SUPPLIES [supplies $rec $corner] INPUTS [input_sources $rec] PORTNODES [portnodes $rec] \
                SAVES [join [lmap s $saves {expr {[string match i(* $s] ? $s : "v([node $s])"}}] " "] \
                JOBS [join $joblines \n]]]
            lappend decks [dict create name "[dict get $rec cell] pin capacitance, jobs from $i" text $text jobs $jobs cell [dict get $rec cell]]
        }
    }
    return [list $decks $names]
}

proc strand::timing::pincap_collect {corner built res} {
    lassign $built decks names
    set vdd [dict get $corner vdd]
    set out [dict create]
    set all [dict create]
    foreach r $res { set all [dict merge $all $r] }
    foreach item $names {
        lassign $item cell x job
        # Negate the rising edge's charge, since ngspice counts a source's current as flowing
        # into its + node from the circuit.
        set qr [expr {-[dict get $all $job qr]}]
        set qf [expr {[dict get $all $job qf]}]
        if {$qr <= 0 || $qf <= 0} { cell_error $cell "timing: $cell $x: the input source delivers no charge (rise $qr C, fall $qf C)" }
        set cr [expr {$qr / $vdd * 1e12}]; set cf [expr {$qf / $vdd * 1e12}]
        foreach {k v} [list rise $cr fall $cf] {
            if {![dict exists $out $cell $x $k] || [dict get $out $cell $x $k] < $v} { dict set out $cell $x $k $v }
        }
    }
    return [with_mean $out]
}

# Charge over swing of each input of a flip-flop in every side state and stored value. A swing
# starts at one clock level, the clock's own at the level it leaves, and the decks are grouped by
# that level and the stored value, which .nodeset puts on the level's storage nodes. Returns the
# decks and an item a swing: cell, input, edge, job, side state, stored value, output and the
# output's level at the start.
proc strand::timing::seq_pincap_decks {recs corner} {
    variable pincap_slew
    variable pincap_jobs
    set vdd [dict get $corner vdd]
    set decks {}; set names {}
    set ci 0
    foreach rec $recs {
        incr ci
        set cell [dict get $rec cell]
        foreach key {clock storage function} {
            if {![dict exists $rec $key]} { error "timing: $cell: the record has no $key" }
        }
        set clock [dict get $rec clock]
        set ins [dict get $rec inputs]
        lassign [strand::leakage::stored_output $rec] out inverted
        set R [ramp $corner $pincap_slew]
        lassign [edge_times $R $strand::timing::drive 0.0 0] h W
        set t0 20e-12; set t1 [expr {$t0 + $R}]
        set stop [expr {$t1 + $W}]

        # swings by clock level and stored value
        set groups [dict create]
        foreach level {0 1} { foreach stored {0 1} { dict set groups "$level $stored" {} } }
        set k 0
        foreach x $ins {
            set others [lsearch -all -inline -not -exact $ins $x]
            set n [llength $others]
            set xi [node $x]
            for {set v 0} {$v < (1 << $n)} {incr v} {
                set state [dict create]
                for {set b 0} {$b < $n} {incr b} { dict set state [lindex $others $b] [expr {($v >> ($n - 1 - $b)) & 1}] }
                set side [join [lmap p $others {expr {[dict get $state $p] ? $p : "!$p"}}] &]
                foreach stored {0 1} {
                    foreach {edge from to} [list rise 0 $vdd fall $vdd 0] {
                        set level [expr {$x eq $clock ? ($edge eq "fall") : [dict get $state $clock]}]
                        # Number jobs across all cells, since the results of every deck are merged.
                        set job c${ci}p$k
                        incr k
                        set lines [side_alters $rec $corner $state $x]
                        lappend lines "alter @vi_$xi\[pwl\] = \[ 0 $from [num $t0] $from [num $t1] $to \]" \
                            "tran [num $h] [num $stop] 0 [num $h]" \
                            "meas tran charge integ i(vi_$xi) from=0 to=[num $stop]" \
                            "meas tran initial find v([node $out]) at=0" \
                            "echo \"R $job charge = \$&charge\"" "echo \"R $job initial = \$&initial\"" "destroy all"
                        dict lappend groups "$level $stored" [list $job $lines]
                        lappend names [list $cell $x $edge $job $side $stored $out [expr {$stored ^ $inverted}]]
                    }
                }
            }
        }

        # decks of one clock level and stored value
        set saves [concat [lmap x $ins {format "v(%s)" [node $x]}] [lmap x $ins {format "i(vi_%s)" [node $x]}] v([node $out])]
        set size [expr {2 * $pincap_jobs}]
        dict for {group blocks} $groups {
            lassign $group level stored
            if {![dict exists $rec storage $level $stored] || [dict size [dict get $rec storage $level $stored]] == 0} {
                error "timing: $cell: no storage node with $clock at $level"
            }
            set nodesets {}
            dict for {sn l} [dict get $rec storage $level $stored] {
                lappend nodesets ".nodeset v(xdut.[string tolower $sn])=[expr {$l ? $vdd : 0}]"
            }
            for {set i 0} {$i < [llength $blocks]} {incr i $size} {
                set joblines {}; set jobs [dict create]
                foreach bl [lrange $blocks $i [expr {$i + $size - 1}]] {
                    lassign $bl job lines
                    lappend joblines {*}$lines
                    dict set jobs $job {charge initial}
                }
                set text [strand::runner::template pincap_seq_tran.sp [dict create \
                    CELL $cell LABEL "$clock at $level, stored value $stored" MODELCARD [strand::runner::modelcard $corner] \
                    NETLIST [string trim [dict get $rec text]] TEMP [dict get $corner temp] \
                    SUPPLIES [supplies $rec $corner] INPUTS [input_sources $rec] PORTNODES [portnodes $rec] \
                    NODESETS [join $nodesets \n] SAVES [join $saves] JOBS [join $joblines \n]]]
                lappend decks [dict create name "$cell pin capacitance, $clock=$level IQ=$stored, jobs from $i" \
                    text $text jobs $jobs cell $cell]
            }
        }
    }
    return [list $decks $names]
}

# Pin capacitance of flip-flops from seq_pincap_decks. A swing whose output did not start at the
# stored value fails its cell, since the .nodeset then did not hold and another state was measured.
proc strand::timing::seq_pincap_collect {corner built res} {
    lassign $built decks names
    set vdd [dict get $corner vdd]
    set all [dict create]
    foreach r $res { set all [dict merge $all [dict remove $r __error__]] }
    set out [dict create]
    foreach item $names {
        lassign $item cell x edge job side stored output level
        set what "$x $edge, side state [expr {$side eq "" ? "(none)" : $side}], stored value $stored"
        foreach key {charge initial} {
            if {![dict exists $all $job $key]} { cell_error $cell "timing: $cell $what: no result $key" }
        }
        set v [dict get $all $job initial]
        if {[strand::logic::level $v $vdd] ne $level} {
            cell_error $cell "timing: $cell $what: $output starts at [format %.4g $v] V, not at level $level, so the stored value was not held"
        }
        # Negate the rising edge's charge, since ngspice counts a source's current as flowing
        # into its + node from the circuit.
        set q [dict get $all $job charge]
        if {$edge eq "rise"} { set q [expr {-$q}] }
        if {$q <= 0} { cell_error $cell "timing: $cell $what: the input source delivers no charge ($q C)" }
        set c [expr {$q / $vdd * 1e12}]
        if {![dict exists $out $cell $x $edge] || [dict get $out $cell $x $edge] < $c} { dict set out $cell $x $edge $c }
    }
    return [with_mean $out]
}

# Pin capacitance of an extraction from the first admittance moment y1 of each input's
# driving-point view of the full extraction, over the side states of the charge measure. y1 is
# the small-signal capacitance at one DC state, so each side state takes y1 with the input held
# at 0 and at 1, the two ends of its swing, and their mean stands for the charge over the swing
# in either direction. rise and fall are the largest such mean over the side states and
# capacitance is their mean, as for the charge. One .op deck per cell holds every input state.
proc strand::timing::pincap_view_decks {recs corner} {
    set decks {}; set names {}
    set ci 0
    foreach rec $recs {
        incr ci
        set cell [dict get $rec cell]
        set ins [dict get $rec inputs]
        set n [llength $ins]
        set states [strand::logic::vectors $ins]
        lappend decks [dict replace [strand::view::op_batch [strand::view::load $cell] $corner $states c${ci}s] cell $cell]

        # the two ends of each input's swing in each side state
        set k 0
        foreach x $ins {
            set bit [expr {1 << ($n - 1 - $k)}]
            for {set v 0} {$v < (1 << $n)} {incr v} {
                if {$v & $bit} continue
                set high [expr {$v | $bit}]
                lappend names [list $cell $x c${ci}s$v [lindex $states $v] c${ci}s$high [lindex $states $high]]
            }
            incr k
        }
    }
    return [list $decks $names]
}

proc strand::timing::pincap_view_collect {corner built res} {
    lassign $built decks names
    set all [dict create]
    foreach r $res { set all [dict merge $all $r] }
    set loaded [dict create]
    set out [dict create]
    foreach item $names {
        lassign $item cell x low lowstate high highstate
        if {![dict exists $loaded $cell]} { dict set loaded $cell [strand::view::load $cell] }
        set ends {}
        foreach job [list $low $high] state [list $lowstate $highstate] {
            if {![dict exists $all $job]} { cell_error $cell "timing: $cell $x: no .op result at [strand::view::describe $state]" }
            set view [strand::view::assemble [dict get $loaded $cell] $x $state [strand::view::values $all $job]]
            lappend ends [lindex [strand::view::moments $view 1] 1 1]
        }
        # fF to pF
        set c [expr {([lindex $ends 0] + [lindex $ends 1]) / 2.0 * 1e-3}]
        if {!($c > 0)} { cell_error $cell "timing: $cell $x: y1 is $ends fF at the ends of its swing, not positive" }
        foreach k {rise fall} {
            if {![dict exists $out $cell $x $k] || [dict get $out $cell $x $k] < $c} { dict set out $cell $x $k $c }
        }
    }
    return [with_mean $out]
}

# An extraction's three-state output capacitance from y1 as for its inputs: in each input state
# where the output is Z, the output held at 0 and at 1, the mean of the two y1. Returns RECS with
# zcap and zcap_states set for each cell with three-state arcs.
proc strand::timing::zcap_views {recs corner} {
    set decks {}; set owners {}
    foreach rec $recs {
        if {![strand::tristate::has_arcs $rec]} continue
        set cell [dict get $rec cell]
        set loaded [strand::view::load $cell]
        foreach o [dict get $rec outputs] {
            set vectors [strand::tristate::zvectors $rec $o]
            if {[llength $vectors] == 0} continue
            set states {}
            foreach v $vectors {
                lappend states [dict merge $v [dict create $o 0]] [dict merge $v [dict create $o 1]]
            }
            lappend decks [dict replace [strand::view::op_batch $loaded $corner $states] cell $cell]
            lappend owners [list $cell $o $loaded $states]
        }
    }
    if {[llength $decks] == 0} { return $recs }
    set zcaps [dict create]
    set zstates [dict create]
    foreach deck $decks owner $owners r [strand::runner::run $decks -label "Z capacitance from y1"] {
        lassign $owner cell o loaded states
        set ys {}
        foreach state $states values [strand::view::batch_values $deck $r] {
            lappend ys [lindex [strand::view::moments [strand::view::assemble $loaded $o $state $values] 1] 1 1]
        }
        set best 0.0
        set rows {}
        foreach {low high} $ys {state -} $states {
            set vector [dict remove $state $o]
            set c [expr {($low + $high) / 2.0 * 1e-3}]
            if {!($c > 0)} { cell_error $cell "timing: $cell $o: y1 is $low and $high fF with the output held at 0 and 1 at [strand::view::describe $vector], not positive" }
            lappend rows [dict create pin $o vector $vector rise $c fall $c y1_low [expr {$low * 1e-3}] y1_high [expr {$high * 1e-3}]]
            set best [expr {max($best, $c)}]
        }
        dict set zcaps $cell $o [dict create rise $best fall $best capacitance $best]
        dict lappend zstates $cell {*}$rows
    }
    return [lmap rec $recs {
        set cell [dict get $rec cell]
        if {[dict exists $zcaps $cell]} {
            dict set rec zcap [dict get $zcaps $cell]
            dict set rec zcap_states [dict get $zstates $cell]
        }
        set rec
    }]
}
