namespace eval strand::tristate {
    # disable pull and move
    variable rpull 10e3
    variable move 0.1

    # enable hold and ROUT values
    variable ghold 1e-3
    variable rjoin 1e-3
    variable rapart 1e12

    # Treat an output further than this share of VDD from its rail under the disable pull as not
    # driven. Its 10% move then still ends short of VDD/2.
    variable driven_band 0.35

    # own grid points per axis
    variable points 7
}

# levels and judgements

# Count the disable move from the driven level V0 under the pull and not from the rail, or a weak
# driver's arc would start past its own threshold. ebufn_4 sits 0.13 V above ground driving 0 and
# 0.38 V below VDD driving 1.
proc strand::tristate::target {v0 driven vdd} {
    variable move
    foreach x [list $v0 $vdd] {
        if {![string is double -strict $x]} { error "tristate: target of '$v0' on VDD '$vdd': not a number" }
    }
    if {$driven ni {0 1}} { error "tristate: driven level '$driven' is neither 0 nor 1" }
    return [expr {$driven ? $v0 - $move * $vdd : $v0 + $move * $vdd}]
}

# has V reached the target
proc strand::tristate::moved {v0 v driven vdd} {
    set t [target $v0 $driven $vdd]
    if {![string is double -strict $v]} { error "tristate: level '$v' is not a number" }
    return [expr {$driven ? $v <= $t : $v >= $t}]
}

# Returns {} when sound, else {hard reason}, hard where no longer window can help.
proc strand::tristate::judge_disable {v0 ve driven vdd} {
    variable driven_band
    set rail [expr {$driven ? $vdd : 0.0}]
    if {abs($v0 - $rail) > $driven_band * $vdd} {
        return [list 1 [format "the output starts at %.4g V under the pull, more than %g of VDD from the rail it drives (%g V): not driven" $v0 $driven_band $rail]]
    }
    if {![moved $v0 $ve $driven $vdd]} {
        return [list 0 [format "the output ends at %.4g V, short of %.4g V (%g%% of VDD from its driven level %.4g V)" $ve [target $v0 $driven $vdd] [expr {$strand::tristate::move * 100}] $v0]]
    }
    return {}
}

# judge an enable job
proc strand::tristate::judge_enable {vs ve driven vdd} {
    set tol [expr {$strand::timing::settled * $vdd}]
    set from [expr {$driven ? 0.0 : $vdd}]
    set to [expr {$driven ? $vdd : 0.0}]
    if {abs($vs - $from) > $tol} {
        return [list 1 [format "the output starts at %.4g V, not within %g V of the rail %g V it is held at: it does not float (Z) before the enable edge" $vs $tol $from]]
    }
    if {abs($ve - $to) > $tol} {
        return [list 0 [format "the output ends at %.4g V, not within %g V of its driven rail %g V" $ve $tol $to]]
    }
    return {}
}

# Write a disable arc's transition as 0, since the cell drives no edge after a disable. The slew
# under the pull is the pull's, and for ebufn_4 driving 1 there is none, as the output starts
# below the 80% threshold. OpenSTA takes the greatest slew of all arcs into a pin, so a positive
# figure could replace the slew the data and enable arcs give Z. For min analysis 0 is the
# pessimistic side for hold.
proc strand::tristate::disable_transition {} { return 0.0 }

# the arcs

# Adds en, the related value that enables the output, and driven, the level it then drives, to
# each three-state arc.
proc strand::tristate::arcs {rec} {
    foreach k {cell inputs outputs truth three_state_arcs} {
        if {![dict exists $rec $k]} { error "tristate: the record has no $k (run logic and arcs first)" }
    }
    set out {}
    foreach a [dict get $rec three_state_arcs] {
        foreach k {related pin type sense state when sdf_cond} {
            if {![dict exists $a $k]} { error "tristate: [dict get $rec cell]: a three-state arc has no $k" }
        }
        set x [dict get $a related]; set o [dict get $a pin]
        set type [dict get $a type]; set sense [dict get $a sense]
        if {$sense ni {positive_unate negative_unate}} { error "tristate: [dict get $rec cell]: sense $sense of $x -> $o" }
        switch -- $type {
            three_state_enable { set en [expr {$sense eq "positive_unate"}] }
            three_state_disable { set en [expr {$sense eq "negative_unate"}] }
            default { error "tristate: [dict get $rec cell]: arc type $type is not three_state_enable or three_state_disable" }
        }
        set driven [strand::timing::outval $rec $o [dict get $a state] $x $en]
        set off [strand::timing::outval $rec $o [dict get $a state] $x [expr {!$en}]]
        if {$driven ni {0 1} || $off ne "Z"} {
            error "tristate: [dict get $rec cell] $x -> $o $type [dict get $a when]: the truth table gives $o = $driven with $x = $en and $off with $x = [expr {!$en}], not a driven level and Z"
        }
        lappend out [dict merge $a [dict create en $en driven $driven]]
    }
    return $out
}

# Take the largest index of O's timing groups, which the data arcs use, else an own grid.
# Returns dict index_1 index_2 from.
proc strand::tristate::index {rec corner o} {
    variable points
    set best {}
    if {[dict exists $rec groups]} {
        foreach g [dict get $rec groups] {
            if {[dict get $g pin] ne $o} continue
            set n [expr {[llength [dict get $g index_1]] * [llength [dict get $g index_2]]}]
            if {$best eq "" || $n > [lindex $best 0]} { set best [list $n [dict get $g index_1] [dict get $g index_2]] }
        }
    }
    if {$best ne ""} { return [dict create index_1 [lindex $best 1] index_2 [lindex $best 2] from timing] }
    if {![dict exists $rec max_capacitance $o]} {
        error "tristate: [dict get $rec cell]: no timing group and no max_capacitance for $o (run timing first)"
    }
    set maxtr [dict get $corner header default_max_transition]
    return [dict create from own \
        index_1 [strand::grid::geometric $strand::timing::min_slew $maxtr $points] \
        index_2 [strand::grid::geometric $strand::timing::min_load [dict get $rec max_capacitance $o] $points]]
}

# jobs

# Set the harness to load C (F), pull GP (S) to VR, ROUT (Ohm) and output source VO.
proc strand::tristate::harness {C gp vr rout vo} {
    set n strand::timing::num
    return [list "alter cload = [$n $C]" \
        "alter @vgpull\[pwl\] = \[ [join [lmap v $gp {$n $v}] " "] \]" \
        "alter @vrpull\[pwl\] = \[ 0 [$n $vr] 1 [$n $vr] \]" \
        "alter rout = [$n $rout]" \
        "alter @vout\[pwl\] = \[ [join [lmap v $vo {$n $v}] " "] \]"]
}

# disabling or enabling edge
proc strand::tristate::edge {arc dis} {
    set to [expr {$dis ? ![dict get $arc en] : [dict get $arc en]}]
    return [expr {$to ? "rise" : "fall"}]
}

# Hold the output at the rail opposite its driven level with a 1 mS pull, switched off before
# the enable ramp starts, so that the floating output starts from a known rail.
proc strand::tristate::enable_job {rec corner job arc slew load ext} {
    variable ghold; variable rapart
    set th [strand::timing::thresholds $corner]
    set vdd [dict get $corner vdd]
    set n strand::timing::num
    set x [dict get $arc related]; set o [dict get $arc pin]
    set xi [strand::timing::node $x]; set on [strand::timing::node $o]
    set d [dict get $arc driven]
    set R [strand::timing::ramp $corner $slew]
    set C [expr {$load * 1e-12}]
    set rd $strand::timing::drive
    if {[dict exists $rec drive $o]} { set rd [dict get $rec drive $o] }
    lassign [strand::timing::edge_times $R $rd $C $ext] h W
    set t0 20e-12; set t1 [expr {$t0 + $R}]; set stop [expr {$t1 + $W}]
    set edge [edge $arc 0]
    set from [expr {$edge eq "rise" ? 0 : $vdd}]; set to [expr {$edge eq "rise" ? $vdd : 0}]
    set outdir [expr {$d ? "rise" : "fall"}]
    set vin [expr {[dict get $th [expr {$edge eq "rise" ? "in_rise" : "in_fall"}]] * $vdd}]
    set vout [expr {[dict get $th [expr {$d ? "out_rise" : "out_fall"}]] * $vdd}]
    set other [expr {$d ? 0.0 : $vdd}]
    set lines [strand::timing::side_alters $rec $corner [dict get $arc state] $x]
    lappend lines {*}[harness $C [list 0 $ghold [expr {$t0 / 2}] $ghold $t0 0] $other $rapart {0 0 1 0}]
    set near [expr {$d ? "> [$n [expr {0.99 * $vdd}]]" : "< [$n [expr {0.01 * $vdd}]]"}]
    lappend lines "alter @vi_$xi\[pwl\] = \[ 0 $from [$n $t0] $from [$n $t1] $to \]" \
        "save v($xi) v($on)" \
        "stop when v($on) $near" \
        "tran [$n $h] [$n $stop] 0 [$n [expr {$h * $strand::timing::tmax_factor}]]" \
        "meas tran dl trig v($xi) val=[$n $vin] $edge=1 targ v($on) val=[$n $vout] $outdir=1"
    if {$d} {
        lappend lines "meas tran tt trig v($on) val=[$n [expr {[dict get $th lo_rise] * $vdd}]] rise=1 targ v($on) val=[$n [expr {[dict get $th hi_rise] * $vdd}]] rise=1"
    } else {
        lappend lines "meas tran tt trig v($on) val=[$n [expr {[dict get $th hi_fall] * $vdd}]] fall=1 targ v($on) val=[$n [expr {[dict get $th lo_fall] * $vdd}]] fall=1"
    }
    lappend lines "let vs = v($on)\[0\]" "let ve = v($on)\[length(v($on)) - 1\]"
    foreach k {dl tt vs ve} { lappend lines "echo \"R $job $k = \$&$k\"" }
    lappend lines "delete all" "destroy all"
    return [list $lines {dl tt vs ve}]
}

# disable job under the pull
proc strand::tristate::disable_job {rec corner job arc slew load ext} {
    variable rpull; variable rapart
    set th [strand::timing::thresholds $corner]
    set vdd [dict get $corner vdd]
    set n strand::timing::num
    set x [dict get $arc related]; set o [dict get $arc pin]
    set xi [strand::timing::node $x]; set on [strand::timing::node $o]
    set d [dict get $arc driven]
    set R [strand::timing::ramp $corner $slew]
    set C [expr {$load * 1e-12}]
    # time scale of the pull
    lassign [strand::timing::edge_times $R [expr {max($rpull, $strand::timing::drive)}] $C $ext] h W
    set t0 20e-12; set t1 [expr {$t0 + $R}]; set stop [expr {$t1 + $W}]
    set edge [edge $arc 1]
    set from [expr {$edge eq "rise" ? 0 : $vdd}]; set to [expr {$edge eq "rise" ? $vdd : 0}]
    set vin [expr {[dict get $th [expr {$edge eq "rise" ? "in_rise" : "in_fall"}]] * $vdd}]
    set other [expr {$d ? 0.0 : $vdd}]
    set g [expr {1.0 / $rpull}]
    set lines [strand::timing::side_alters $rec $corner [dict get $arc state] $x]
    lappend lines {*}[harness $C [list 0 $g 1 $g] $other $rapart {0 0 1 0}]
    # Stop once the output is within 1% of VDD of the pulled rail, where the driver is off. A
    # stop at VDD/2 came too early at ebufn_4's slowest ramps, whose output driving 1 sags
    # through VDD/2 while TE_B still rises.
    set near [expr {$d ? "< [$n [expr {0.01 * $vdd}]]" : "> [$n [expr {0.99 * $vdd}]]"}]
    # target offset from v0
    set step [$n [target 0.0 $d $vdd]]
    lappend lines "alter @vi_$xi\[pwl\] = \[ 0 $from [$n $t0] $from [$n $t1] $to \]" \
        "save v($xi) v($on)" \
        "stop when v($on) $near" \
        "tran [$n $h] [$n $stop] 0 [$n [expr {$h * $strand::timing::tmax_factor}]]" \
        "let v0 = v($on)\[0\]" \
        "let vt = v0 + $step" \
        "meas tran dd trig v($xi) val=[$n $vin] $edge=1 targ v($on) val=\$&vt [expr {$d ? "fall" : "rise"}]=1" \
        "let ve = v($on)\[length(v($on)) - 1\]"
    foreach k {dd v0 ve} { lappend lines "echo \"R $job $k = \$&$k\"" }
    lappend lines "delete all" "destroy all"
    return [list $lines {dd v0 ve}]
}

# Z capacitance by charge
proc strand::tristate::zcap_job {rec corner job o vector edge} {
    variable rjoin
    set vdd [dict get $corner vdd]
    set n strand::timing::num
    set R [strand::timing::ramp $corner $strand::timing::pincap_slew]
    lassign [strand::timing::edge_times $R $strand::timing::drive 0.0 0] h W
    set t0 20e-12; set t1 [expr {$t0 + $R}]; set stop [expr {$t1 + $W}]
    set from [expr {$edge eq "rise" ? 0 : $vdd}]; set to [expr {$edge eq "rise" ? $vdd : 0}]
    set lines [strand::timing::side_alters $rec $corner $vector ""]
    lappend lines {*}[harness 0.0 {0 0 1 0} 0.0 $rjoin [list 0 $from $t0 $from $t1 $to]]
    lappend lines "save i(vout)" \
        "tran [$n $h] [$n $stop] 0 [$n $h]" \
        "meas tran q integ i(vout) from=0 to=[$n $stop]" \
        "echo \"R $job q = \$&q\"" "delete all" "destroy all"
    return [list $lines {q}]
}

# Check the disable delay by current. The operating point under the pull gives v0, then a source
# holds the output at the disable target with the pull off, and ds runs from the input's
# threshold until the cell's current falls to what the pull would carry there.
proc strand::tristate::current_job {rec corner job arc slew ext} {
    variable rpull; variable rjoin; variable rapart
    set th [strand::timing::thresholds $corner]
    set vdd [dict get $corner vdd]
    set n strand::timing::num
    set x [dict get $arc related]; set o [dict get $arc pin]
    set xi [strand::timing::node $x]; set on [strand::timing::node $o]
    set d [dict get $arc driven]
    set R [strand::timing::ramp $corner $slew]
    lassign [strand::timing::edge_times $R $strand::timing::drive 0.0 $ext] h W
    set t0 20e-12; set t1 [expr {$t0 + $R}]; set stop [expr {$t1 + $W}]
    set edge [edge $arc 1]
    set from [expr {$edge eq "rise" ? 0 : $vdd}]; set to [expr {$edge eq "rise" ? $vdd : 0}]
    set vin [expr {[dict get $th [expr {$edge eq "rise" ? "in_rise" : "in_fall"}]] * $vdd}]
    set other [expr {$d ? 0.0 : $vdd}]
    set g [expr {1.0 / $rpull}]
    set step [$n [target 0.0 $d $vdd]]
    # Flip the sign for a cell driving 0, since ngspice counts a source's current as flowing into
    # its + node from the circuit.
    set sign [expr {$d ? 1 : -1}]
    set lines [strand::timing::side_alters $rec $corner [dict get $arc state] $x]
    lappend lines {*}[harness 0.0 [list 0 $g 1 $g] $other $rapart {0 0 1 0}]
    lappend lines "alter @vi_$xi\[pwl\] = \[ 0 $from 1 $from \]" \
        "save v($on)" "op" \
        "let v0 = v($on)" "let vt = v0 + $step" "let ith = abs([$n $other] - vt) * [$n $g]" \
        "set strand_v0 = \"\$&v0\"" "set strand_vt = \"\$&vt\"" "set strand_ith = \"\$&ith\"" \
        "delete all" "destroy all"
    lappend lines {*}[harness 0.0 {0 0 1 0} $other $rjoin {0 0 1 0}]
    lappend lines "alter @vout\[pwl\] = \[ 0 \$strand_vt 1 \$strand_vt \]" \
        "alter @vi_$xi\[pwl\] = \[ 0 $from [$n $t0] $from [$n $t1] $to \]" \
        "save v($xi) i(vout)" \
        "tran [$n $h] [$n $stop] 0 [$n $h]" \
        "let ic = $sign * i(vout)" "let ic0 = ic\[0\]" \
        "meas tran ds trig v($xi) val=[$n $vin] $edge=1 targ ic val=\$strand_ith fall=1" \
        "echo \"R $job ds = \$&ds\"" "echo \"R $job v0 = \$strand_v0\"" \
        "echo \"R $job ic0 = \$&ic0\"" "echo \"R $job ith = \$strand_ith\"" \
        "delete all" "destroy all"
    return [list $lines {ds v0 ic0 ith}]
}

# fill the three-state deck
proc strand::tristate::deck {rec corner o label joblines} {
    return [strand::runner::template tristate_tran.sp [dict create \
        CELL [dict get $rec cell] LABEL $label MODELCARD [strand::runner::modelcard $corner] \
        NETLIST [string trim [dict get $rec text]] TEMP [dict get $corner temp] OPTIONS $strand::timing::options \
        SUPPLIES [strand::timing::supplies $rec $corner] INPUTS [strand::timing::input_sources $rec] \
        PORTNODES [strand::timing::portnodes $rec] OUT [strand::timing::node $o] \
        JOBS [join $joblines \n]]]
}

# simulate three-state items
proc strand::tristate::simulate {corner items label} {
    return [strand::timing::run_jobs $corner $items $label {tristate t} \
        [list apply {{it} { list [dict get $it rec cell] [strand::tristate::pin_of $it] }}] \
        [list strand::tristate::item_job $corner] [list strand::tristate::item_deck $corner] \
        [list strand::tristate::judge $corner] strand::tristate::describe]
}

# control lines of one item
proc strand::tristate::item_job {corner rec it job ext} {
    switch -- [dict get $it kind] {
        enable { return [enable_job $rec $corner $job [dict get $it arc] [dict get $it slew] [dict get $it load] $ext] }
        disable { return [disable_job $rec $corner $job [dict get $it arc] [dict get $it slew] [dict get $it load] $ext] }
        zcap { return [zcap_job $rec $corner $job [dict get $it pin] [dict get $it vector] [dict get $it edge]] }
        current { return [current_job $rec $corner $job [dict get $it arc] [dict get $it slew] $ext] }
        default { error "tristate: unknown job kind [dict get $it kind]" }
    }
}

proc strand::tristate::item_deck {corner rec o label joblines} {
    return [deck $rec $corner $o $label $joblines]
}

# judge one item
proc strand::tristate::judge {corner it m} {
    set vdd [dict get $corner vdd]
    set hard 0; set why ""
    switch -- [dict get $it kind] {
        enable { lassign [judge_enable [dict get $m vs] [dict get $m ve] [dict get $it arc driven] $vdd] hard why }
        disable { lassign [judge_disable [dict get $m v0] [dict get $m ve] [dict get $it arc driven] $vdd] hard why }
        current {
            if {[dict get $m ic0] <= [dict get $m ith]} {
                set hard 1
                set why [format "held at the disable target the cell carries %.4g A, not more than the pull's %.4g A there" [dict get $m ic0] [dict get $m ith]]
            }
        }
    }
    return [list $hard $why $m]
}

proc strand::tristate::pin_of {it} {
    return [expr {[dict exists $it pin] ? [dict get $it pin] : [dict get $it arc pin]}]
}

proc strand::tristate::describe {it} {
    set cell [dict get $it rec cell]
    if {[dict get $it kind] eq "zcap"} {
        return "$cell [dict get $it pin] Z capacitance at [strand::arcs::when [dict get $it vector]] ([dict get $it edge])"
    }
    set a [dict get $it arc]
    set what "$cell [dict get $a related]->[dict get $a pin] [dict get $it kind] [dict get $a when] at slew [dict get $it slew] ns"
    if {[dict exists $it load]} { append what ", load [dict get $it load] pF" }
    return $what
}

# the stage

# input vectors giving Z
proc strand::tristate::zvectors {rec o} {
    set ins [dict get $rec inputs]
    set n [llength $ins]
    set out {}
    set truth [dict get $rec truth $o]
    for {set i 0} {$i < (1 << $n)} {incr i} {
        if {[lindex $truth $i] ne "Z"} continue
        set v [dict create]
        foreach pin $ins b [strand::logic::bits $i $n] { dict set v $pin $b }
        lappend out $v
    }
    return $out
}

# tables of one arc group
proc strand::tristate::tables_of {arcs index} {
    set out {}
    set per [dict create]
    set first [dict get [lindex $arcs 0] arc]
    foreach item $arcs {
        set a [dict get $item arc]
        set t [dict create related [dict get $a related] pin [dict get $a pin] type [dict get $a type] \
            sense [dict get $a sense] when [dict get $a when] sdf_cond [dict get $a sdf_cond] \
            index_1 [dict get $index index_1] index_2 [dict get $index index_2]]
        dict for {k v} [dict get $item tables] {
            dict set t $k $v
            dict lappend per $k $v
        }
        if {[dict get $a when] ne ""} { lappend out $t }
    }
    set t [dict create related [dict get $first related] pin [dict get $first pin] type [dict get $first type] \
        sense [dict get $first sense] when "" sdf_cond "" \
        index_1 [dict get $index index_1] index_2 [dict get $index index_2]]
    dict for {k vs} $per {
        if {[string match *_transition $k] && [dict get $first type] eq "three_state_disable"} {
            dict set t $k [tcl::mathfunc::max {*}$vs]
        } else {
            dict set t $k [strand::timing::largest $vs]
        }
    }
    lappend out $t
    return $out
}

# Returns RECS with tristate_tables, tristate_index and zcap added where a cell has three-state
# arcs.
proc strand::tristate::run {recs corner} {
    set th [strand::timing::thresholds $corner]
    set d [dict get $th derate]
    set items {}; set tags {}
    set index [dict create]
    foreach rec $recs {
        if {![dict exists $rec three_state_arcs] || [llength [dict get $rec three_state_arcs]] == 0} continue
        set cell [dict get $rec cell]
        set arcs [arcs $rec]
        for {set a 0} {$a < [llength $arcs]} {incr a} {
            set arc [lindex $arcs $a]
            set o [dict get $arc pin]
            if {![dict exists $index $cell $o]} { dict set index $cell $o [index $rec $corner $o] }
            set ix [dict get $index $cell $o]
            set kind [expr {[dict get $arc type] eq "three_state_enable" ? "enable" : "disable"}]
            foreach x1 [dict get $ix index_1] {
                foreach x2 [dict get $ix index_2] {
                    lappend items [dict create kind $kind rec $rec arc $arc slew $x1 load $x2]
                    lappend tags [list $cell arc $a $x1 $x2]
                }
            }
        }
        foreach o [dict get $rec outputs] {
            foreach v [zvectors $rec $o] {
                foreach e {rise fall} {
                    lappend items [dict create kind zcap rec $rec pin $o vector $v edge $e]
                    lappend tags [list $cell zcap $o $v $e]
                }
            }
        }
    }
    if {[llength $items] == 0} { return $recs }
    set res [simulate $corner $items "three-state arcs"]
    set have [dict create]
    foreach t $tags r $res { dict set have $t $r }
    set vdd [dict get $corner vdd]
    set out {}
    foreach rec $recs {
        if {![dict exists $rec three_state_arcs] || [llength [dict get $rec three_state_arcs]] == 0} {
            lappend out $rec
            continue
        }
        set cell [dict get $rec cell]
        set arcs [arcs $rec]
        # tables per arc group
        set byg [dict create]
        for {set a 0} {$a < [llength $arcs]} {incr a} {
            set arc [lindex $arcs $a]
            set o [dict get $arc pin]
            set ix [dict get $index $cell $o]
            set i1 [dict get $ix index_1]; set i2 [dict get $ix index_2]
            set dir [expr {[dict get $arc driven] ? "rise" : "fall"}]
            if {[dict get $arc type] eq "three_state_enable"} {
                # enable tables
                set tab [dict create \
                    cell_$dir [lmap x1 $i1 {lmap x2 $i2 {expr {[dict get $have [list $cell arc $a $x1 $x2] dl] * 1e9}}}] \
                    ${dir}_transition [lmap x1 $i1 {lmap x2 $i2 {expr {[dict get $have [list $cell arc $a $x1 $x2] tt] * 1e9 / $d}}}]]
            } else {
                # Name 0 to Z a rise and 1 to Z a fall, as Liberty and OpenSTA do.
                set dz [expr {[dict get $arc driven] ? "fall" : "rise"}]
                set tab [dict create \
                    cell_$dz [lmap x1 $i1 {lmap x2 $i2 {expr {[dict get $have [list $cell arc $a $x1 $x2] dd] * 1e9}}}] \
                    ${dz}_transition [disable_transition]]
            }
            dict lappend byg [list [dict get $arc related] $o [dict get $arc type] [dict get $arc sense]] \
                [dict create arc $arc tables $tab]
        }
        set tables {}
        dict for {g list} $byg {
            lappend tables {*}[tables_of $list [dict get $index $cell [lindex $g 1]]]
        }
        # Z capacitance per output
        set zcap [dict create]
        foreach o [dict get $rec outputs] {
            set vs [zvectors $rec $o]
            if {[llength $vs] == 0} continue
            set best [dict create rise 0.0 fall 0.0]
            foreach v $vs {
                # Negate the rising edge's charge, since ngspice counts a source's current as
                # flowing into its + node from the circuit.
                set qr [expr {-[dict get $have [list $cell zcap $o $v rise] q]}]
                set qf [dict get $have [list $cell zcap $o $v fall] q]
                if {$qr <= 0 || $qf <= 0} { strand::timing::cell_error $cell "tristate: $cell $o at [strand::arcs::when $v]: the output source delivers no charge (rise $qr C, fall $qf C)" }
                foreach {k q} [list rise $qr fall $qf] {
                    set c [expr {$q / $vdd * 1e12}]
                    if {$c > [dict get $best $k]} { dict set best $k $c }
                }
            }
            dict set best capacitance [expr {([dict get $best rise] + [dict get $best fall]) / 2.0}]
            dict set zcap $o $best
        }
        dict set rec tristate_tables $tables
        dict set rec tristate_index [dict get $index $cell]
        dict set rec zcap $zcap
        lappend out $rec
    }
    return $out
}

# disable delay check

# Returns dicts arc slew ds v0 ic0 ith, with ds in ns and the currents in A.
proc strand::tristate::current_stop {rec corner slews} {
    set items {}
    foreach arc [arcs $rec] {
        if {[dict get $arc type] ne "three_state_disable"} continue
        foreach s $slews { lappend items [dict create kind current rec $rec arc $arc slew $s] }
    }
    if {[llength $items] == 0} { error "tristate: [dict get $rec cell] has no disable arc" }
    set res [simulate $corner $items "disable current check"]
    set out {}
    foreach it $items r $res {
        lappend out [dict create arc [dict get $it arc] slew [dict get $it slew] ds [expr {[dict get $r ds] * 1e9}] \
            v0 [dict get $r v0] ic0 [dict get $r ic0] ith [dict get $r ith]]
    }
    return $out
}

# Compare each state's disable delay at the least load with its current-stop time. Returns dicts
# when slew load delay current bound share, and the check holds where every share is at most 1.
proc strand::tristate::disable_check {rec corner slews} {
    if {![dict exists $rec tristate_tables]} { error "tristate: [dict get $rec cell] has no tristate_tables (run the stage first)" }
    set out {}
    foreach c [current_stop $rec $corner $slews] {
        set a [dict get $c arc]
        set dz [expr {[dict get $a driven] ? "cell_fall" : "cell_rise"}]
        set t ""
        foreach tt [dict get $rec tristate_tables] {
            if {[dict get $tt type] eq "three_state_disable" && [dict get $tt related] eq [dict get $a related] \
                    && [dict get $tt pin] eq [dict get $a pin] && [dict get $tt when] eq [dict get $a when]} { set t $tt }
        }
        if {$t eq "" || ![dict exists $t $dz]} { error "tristate: [dict get $rec cell]: no disable table for [dict get $a when]" }
        set i2 [dict get $t index_2]
        set delay [strand::grid::bilinear [dict get $t index_1] $i2 [dict get $t $dz] [dict get $c slew] [lindex $i2 0]]
        set cur [dict get $c ds]
        set b [strand::grid::bound $cur]
        lappend out [dict create when [dict get $a when] slew [dict get $c slew] load [lindex $i2 0] \
            delay $delay current $cur bound $b share [expr {abs($delay - $cur) / $b}]]
    }
    return $out
}
