namespace eval strand::tristate {
    # The disable pull is this many times the output's own drive, which holds a driven output
    # within about 5% of VDD of its rail at any drive strength. A fixed 10 kOhm held a 1x driver
    # 1.2 V off its rail.
    variable pull_factor 20
    variable move 0.1

    # time scale of a disable move as a share of the pull's RC, about ln(0.95 / 0.85)
    variable disable_scale 0.12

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

# The own index of a three-state group, 7 x 7 to start: the enable edge bends where the data
# arc is flat, so the data arcs' index does not serve it.
proc strand::tristate::index {rec corner o} {
    variable points
    if {![dict exists $rec max_capacitance $o]} {
        error "tristate: [dict get $rec cell]: no max_capacitance for $o (run timing first)"
    }
    set maxtr [dict get $corner header default_max_transition]
    return [dict create \
        index_1 [strand::grid::geometric $strand::timing::min_slew $maxtr $points] \
        index_2 [strand::grid::geometric $strand::timing::min_load [dict get $rec max_capacitance $o] $points]]
}

# disable pull of output O in Ohm
proc strand::tristate::pull {rec o} {
    variable pull_factor
    if {![dict exists $rec drive $o]} { error "tristate: [dict get $rec cell]: no drive for $o (run timing first)" }
    return [expr {$pull_factor * [dict get $rec drive $o]}]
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
    variable rapart; variable disable_scale
    set th [strand::timing::thresholds $corner]
    set vdd [dict get $corner vdd]
    set n strand::timing::num
    set x [dict get $arc related]; set o [dict get $arc pin]
    set xi [strand::timing::node $x]; set on [strand::timing::node $o]
    set d [dict get $arc driven]
    set R [strand::timing::ramp $corner $slew]
    set C [expr {$load * 1e-12}]
    set rp [pull $rec $o]
    lassign [strand::timing::edge_times $R [expr {$disable_scale * $rp}] $C $ext] h W
    set t0 20e-12; set t1 [expr {$t0 + $R}]; set stop [expr {$t1 + $W}]
    set edge [edge $arc 1]
    set from [expr {$edge eq "rise" ? 0 : $vdd}]; set to [expr {$edge eq "rise" ? $vdd : 0}]
    set vin [expr {[dict get $th [expr {$edge eq "rise" ? "in_rise" : "in_fall"}]] * $vdd}]
    set other [expr {$d ? 0.0 : $vdd}]
    set g [expr {1.0 / $rp}]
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
    variable rjoin; variable rapart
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
    set g [expr {1.0 / [pull $rec $o]}]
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

# The driver's stop time by charge. The operating point under the pull gives v0, then a source
# holds the output at v0 with the pull off while the enable input turns the driver off. The
# cell's current starts at i0, the pull's current at v0, and the charge q it carries in all is
# that of a driver stopping at once at q / i0. The stop time counts from tx, when the input
# crosses its threshold.
proc strand::tristate::stop_job {rec corner job arc slew ext} {
    variable rjoin; variable rapart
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
    set g [expr {1.0 / [pull $rec $o]}]
    set sign [expr {$d ? 1 : -1}]
    set lines [strand::timing::side_alters $rec $corner [dict get $arc state] $x]

    # driven level under the pull
    lappend lines {*}[harness 0.0 [list 0 $g 1 $g] $other $rapart {0 0 1 0}]
    lappend lines "alter @vi_$xi\[pwl\] = \[ 0 $from 1 $from \]" \
        "save v($on)" "op" "let v0 = v($on)" "set strand_v0 = \"\$&v0\"" \
        "delete all" "destroy all"

    # output held there, driver turned off
    lappend lines {*}[harness 0.0 {0 0 1 0} $other $rjoin {0 0 1 0}]
    lappend lines "alter @vout\[pwl\] = \[ 0 \$strand_v0 1 \$strand_v0 \]" \
        "alter @vi_$xi\[pwl\] = \[ 0 $from [$n $t0] $from [$n $t1] $to \]" \
        "save v($xi) i(vout)" \
        "tran [$n $h] [$n $stop] 0 [$n $h]" \
        "let ic = $sign * i(vout)" "let i0 = ic\[0\]" \
        "meas tran tx when v($xi)=[$n $vin] $edge=1" \
        "meas tran q integ ic from=0 to=[$n $stop]" \
        "echo \"R $job v0 = \$strand_v0\"" "echo \"R $job i0 = \$&i0\"" \
        "echo \"R $job q = \$&q\"" "echo \"R $job tx = \$&tx\"" \
        "delete all" "destroy all"
    return [list $lines {v0 i0 q tx}]
}

# Z's own capacitance over the disable move. With the driver off, a source moves the output from
# its driven level v0 under the pull by the move of the disable delay, and the charge over that
# swing is the capacitance the pull discharges.
proc strand::tristate::zmove_job {rec corner job arc} {
    variable rjoin; variable rapart
    set vdd [dict get $corner vdd]
    set n strand::timing::num
    set x [dict get $arc related]; set o [dict get $arc pin]
    set xi [strand::timing::node $x]; set on [strand::timing::node $o]
    set d [dict get $arc driven]
    set R [strand::timing::ramp $corner $strand::timing::pincap_slew]
    lassign [strand::timing::edge_times $R $strand::timing::drive 0.0 0] h W
    set t0 20e-12; set t1 [expr {$t0 + $R}]; set stop [expr {$t1 + $W}]
    set on_level [expr {[dict get $arc en] ? $vdd : 0}]
    set off_level [expr {[dict get $arc en] ? 0 : $vdd}]
    set other [expr {$d ? 0.0 : $vdd}]
    set g [expr {1.0 / [pull $rec $o]}]
    set step [$n [target 0.0 $d $vdd]]
    set lines [strand::timing::side_alters $rec $corner [dict get $arc state] $x]

    # driven level under the pull
    lappend lines {*}[harness 0.0 [list 0 $g 1 $g] $other $rapart {0 0 1 0}]
    lappend lines "alter @vi_$xi\[pwl\] = \[ 0 $on_level 1 $on_level \]" \
        "save v($on)" "op" "let v0 = v($on)" "let vt = v0 + $step" \
        "set strand_v0 = \"\$&v0\"" "set strand_vt = \"\$&vt\"" \
        "delete all" "destroy all"

    # driver off, output moved by the source
    lappend lines {*}[harness 0.0 {0 0 1 0} $other $rjoin {0 0 1 0}]
    lappend lines "alter @vi_$xi\[pwl\] = \[ 0 $off_level 1 $off_level \]" \
        "alter @vout\[pwl\] = \[ 0 \$strand_v0 [$n $t0] \$strand_v0 [$n $t1] \$strand_vt \]" \
        "save i(vout)" \
        "tran [$n $h] [$n $stop] 0 [$n $h]" \
        "meas tran q integ i(vout) from=0 to=[$n $stop]" \
        "let cz = abs(q / ($step))" \
        "echo \"R $job v0 = \$strand_v0\"" "echo \"R $job cz = \$&cz\"" \
        "delete all" "destroy all"
    return [list $lines {v0 cz}]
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
        stop { return [stop_job $rec $corner $job [dict get $it arc] [dict get $it slew] $ext] }
        zmove { return [zmove_job $rec $corner $job [dict get $it arc]] }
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
        stop {
            if {!([dict get $m i0] > 0)} {
                set hard 1
                set why [format "held at its driven level the cell carries %.4g A, so it drives nothing" [dict get $m i0]]
            }
        }
        zmove {
            if {!([dict get $m cz] > 0)} {
                set hard 1
                set why [format "the output takes no charge over the disable move (%.4g F)" [dict get $m cz]]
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
    if {[dict get $it kind] eq "zmove"} {
        return "$cell [dict get $a related]->[dict get $a pin] Z capacitance over the disable move [dict get $a when]"
    }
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

# Returns RECS with tristate_tables, tristate_groups, tristate_pull, zcap and zcap_states added
# where a cell has three-state arcs, and a left_out entry for each group whose refinement misses.
# With CHARGE 0, zcap and zcap_states are left to the caller, which takes them from y1.
proc strand::tristate::run {recs corner {charge 1}} {
    set todo [lmap rec $recs {expr {[has_arcs $rec] ? $rec : [continue]}}]
    if {[llength $todo] == 0} { return $recs }
    if {$charge} { set zc [zcaps $todo $corner] }
    set groups [initial_groups $todo $corner]
    set have [dict create]
    set groups [refine $corner $groups have]
    fill_states $corner $groups have
    set out {}
    foreach rec $recs {
        if {[has_arcs $rec]} {
            set cell [dict get $rec cell]
            set rec [write_tables $rec $groups $have $corner]
            if {$charge} {
                dict set rec zcap [dict get $zc $cell zcap]
                dict set rec zcap_states [dict get $zc $cell states]
            }
            set pulls [dict create]
            foreach a [dict get $rec three_state_arcs] { dict set pulls [dict get $a pin] [pull $rec [dict get $a pin]] }
            dict set rec tristate_pull $pulls
        }
        lappend out $rec
    }
    return $out
}

proc strand::tristate::has_arcs {rec} {
    return [expr {[dict exists $rec three_state_arcs] && [llength [dict get $rec three_state_arcs]] > 0}]
}

# Z capacitance: the charge over swing with the driver off, rise and fall apart, at every input
# vector where the output is Z. zcap is the largest of each and their mean. Returns dict
# cell -> zcap states.
proc strand::tristate::zcaps {recs corner} {
    set items {}; set tags {}
    foreach rec $recs {
        foreach o [dict get $rec outputs] {
            foreach v [zvectors $rec $o] {
                foreach e {rise fall} {
                    lappend items [dict create kind zcap rec $rec pin $o vector $v edge $e]
                    lappend tags [list [dict get $rec cell] $o $v $e]
                }
            }
        }
    }
    set have [dict create]
    foreach t $tags r [simulate $corner $items "Z capacitance"] { dict set have $t [dict get $r q] }
    set vdd [dict get $corner vdd]
    set out [dict create]
    foreach rec $recs {
        set cell [dict get $rec cell]
        set zcap [dict create]
        set states {}
        foreach o [dict get $rec outputs] {
            set vs [zvectors $rec $o]
            if {[llength $vs] == 0} continue
            set best [dict create rise 0.0 fall 0.0]
            foreach v $vs {
                # Negate the rising edge's charge, since ngspice counts a source's current as
                # flowing into its + node from the circuit.
                set qr [expr {-[dict get $have [list $cell $o $v rise]]}]
                set qf [dict get $have [list $cell $o $v fall]]
                if {$qr <= 0 || $qf <= 0} { strand::timing::cell_error $cell "tristate: $cell $o at [strand::arcs::when $v]: the output source delivers no charge (rise $qr C, fall $qf C)" }
                set c [dict create rise [expr {$qr / $vdd * 1e12}] fall [expr {$qf / $vdd * 1e12}]]
                lappend states [dict create pin $o vector $v {*}$c]
                foreach k {rise fall} {
                    if {[dict get $c $k] > [dict get $best $k]} { dict set best $k [dict get $c $k] }
                }
            }
            dict set best capacitance [expr {([dict get $best rise] + [dict get $best fall]) / 2.0}]
            dict set zcap $o $best
        }
        dict set out $cell [dict create zcap $zcap states $states]
    }
    return $out
}

# One group per cell, related pin, output, type and sense, on its own index.
proc strand::tristate::initial_groups {recs corner} {
    set out {}
    foreach rec $recs {
        set arcs [arcs $rec]
        set byg [dict create]
        for {set a 0} {$a < [llength $arcs]} {incr a} {
            set arc [lindex $arcs $a]
            dict lappend byg [list [dict get $arc related] [dict get $arc pin] [dict get $arc type] [dict get $arc sense]] $a
        }
        dict for {g idxs} $byg {
            lassign $g related pin type sense
            set ix [index $rec $corner $pin]
            lappend out [dict create rec $rec cell [dict get $rec cell] arcs $arcs states $idxs \
                related $related pin $pin type $type sense $sense \
                index_1 [dict get $ix index_1] index_2 [dict get $ix index_2] done 0 worst 0.0 full 0 probes {}]
        }
    }
    return $out
}

# The job of state A of GROUP at one point.
proc strand::tristate::item {group a x1 x2} {
    set arc [lindex [dict get $group arcs] $a]
    set kind [expr {[dict get $arc type] eq "three_state_enable" ? "enable" : "disable"}]
    return [dict create kind $kind rec [dict get $group rec] arc $arc slew $x1 load $x2]
}

# Table entries of one state's result R: the delay and transition of the direction it drives.
# A disable arc writes its delay only; its transition is a scalar.
proc strand::tristate::values {arc r derate} {
    if {[dict get $arc type] eq "three_state_enable"} {
        set dir [expr {[dict get $arc driven] ? "rise" : "fall"}]
        return [dict create cell_$dir [expr {[dict get $r dl] * 1e9}] ${dir}_transition [expr {[dict get $r tt] * 1e9 / $derate}]]
    }
    # Name 0 to Z a rise and 1 to Z a fall, as Liberty and OpenSTA do.
    set dz [expr {[dict get $arc driven] ? "fall" : "rise"}]
    return [dict create cell_$dz [expr {[dict get $r dd] * 1e9}]]
}

proc strand::tristate::missing {group have} {
    set pts {}; set tags {}
    foreach a [dict get $group states] {
        foreach x1 [dict get $group index_1] {
            foreach x2 [dict get $group index_2] {
                if {[dict exists $have "[dict get $group cell],$a" [strand::timing::key $x1 $x2]]} continue
                lappend pts [item $group $a $x1 $x2]
                lappend tags [list [dict get $group cell] $a $x1 $x2]
            }
        }
    }
    return [list $pts $tags]
}

proc strand::tristate::gather {corner pts tags label havevar} {
    upvar 1 $havevar have
    if {[llength $pts] == 0} return
    set d [dict get [strand::timing::thresholds $corner] derate]
    foreach t $tags p $pts r [simulate $corner $pts $label] {
        lassign $t cell a x1 x2
        dict set have "$cell,$a" [strand::timing::key $x1 $x2] [values [dict get $p arc] $r $d]
    }
}

# Refinement as the data arcs have it, but every state of a group is probed, since each state
# measures one direction only.
proc strand::tristate::refine {corner groups havevar} {
    upvar 1 $havevar have
    set first 1
    while 1 {
        set pts {}; set tags {}
        foreach gr $groups {
            lassign [missing $gr $have] p t
            lappend pts {*}$p; lappend tags {*}$t
            if {[dict get $gr done]} continue
            foreach a [dict get $gr states] {
                foreach q [strand::grid::probes [dict get $gr index_1] [dict get $gr index_2]] {
                    set x1 [dict get $q x1]; set x2 [dict get $q x2]
                    if {[dict exists $have "[dict get $gr cell],$a" [strand::timing::key $x1 $x2]]} continue
                    lappend pts [item $gr $a $x1 $x2]
                    lappend tags [list [dict get $gr cell] $a $x1 $x2]
                }
            }
        }
        gather $corner $pts $tags [expr {$first ? "three-state grid and probes" : "three-state refinement"}] have
        set first 0

        set open 0
        for {set g 0} {$g < [llength $groups]} {incr g} {
            set gr [lindex $groups $g]
            if {[dict get $gr done]} continue
            set gr [judge_group $gr $have]
            lset groups $g $gr
            if {![dict get $gr done]} { incr open }
        }
        if {$open == 0} break
    }
    return $groups
}

# One group's probes judged state by state, the splits of all its states merged.
proc strand::tristate::judge_group {gr have} {
    set cell [dict get $gr cell]
    set i1 [dict get $gr index_1]; set i2 [dict get $gr index_2]
    set probes [strand::grid::probes $i1 $i2]
    set split1 [dict create]; set split2 [dict create]; set worst 0.0
    foreach a [dict get $gr states] {
        set first [dict get $have "$cell,$a" [strand::timing::key [lindex $i1 0] [lindex $i2 0]]]
        set tables [dict create]
        foreach k [dict keys $first] {
            dict set tables $k [lmap x1 $i1 {lmap x2 $i2 {dict get $have "$cell,$a" [strand::timing::key $x1 $x2] $k}}]
        }
        set meas [lmap q $probes {dict get $have "$cell,$a" [strand::timing::key [dict get $q x1] [dict get $q x2]]}]
        set j [strand::grid::judge $i1 $i2 $tables $probes $meas]
        set split1 [merge_splits $split1 [dict get $j split1]]
        set split2 [merge_splits $split2 [dict get $j split2]]
        set worst [expr {max($worst, [dict get $j worst])}]
    }
    dict lappend gr probes {*}[lmap q $probes {list [dict get $q x1] [dict get $q x2]}]
    if {[dict size $split1] == 0 && [dict size $split2] == 0} {
        return [dict replace $gr done 1 worst $worst]
    }
    lassign [strand::grid::split $i1 $split1] n1
    lassign [strand::grid::split $i2 $split2] n2
    if {[llength $n1] == [llength $i1] && [llength $n2] == [llength $i2]} {
        return [dict replace $gr done 1 full 1 worst $worst]
    }
    return [dict replace $gr index_1 $n1 index_2 $n2]
}

# the larger share of each interval
proc strand::tristate::merge_splits {a b} {
    dict for {i share} $b {
        if {![dict exists $a $i] || [dict get $a $i] < $share} { dict set a $i $share }
    }
    return $a
}

# final round: every state at its group's refined index
proc strand::tristate::fill_states {corner groups havevar} {
    upvar 1 $havevar have
    set pts {}; set tags {}
    foreach gr $groups {
        lassign [missing $gr $have] p t
        lappend pts {*}$p; lappend tags {*}$t
    }
    gather $corner $pts $tags "three-state refined grid" have
}

# The record's tristate_tables and tristate_groups. A group whose refinement ends with full axes
# and a probe past the bound is left out, named in left_out with its error.
proc strand::tristate::write_tables {rec groups have corner} {
    set cell [dict get $rec cell]
    set tables {}; set summary {}
    foreach gr $groups {
        if {[dict get $gr cell] ne $cell} continue
        set i1 [dict get $gr index_1]; set i2 [dict get $gr index_2]
        set gname "[dict get $gr related]->[dict get $gr pin] [dict get $gr type] [dict get $gr sense]"
        lappend summary [dict create related [dict get $gr related] pin [dict get $gr pin] type [dict get $gr type] \
            sense [dict get $gr sense] index_1 $i1 index_2 $i2 refine_worst_share [dict get $gr worst] \
            full [dict get $gr full] probes [lsort -unique [dict get $gr probes]]]
        if {[dict get $gr full] && [dict get $gr worst] > 1.0} {
            dict lappend rec left_out [dict create what "arc $gname" reason [format "refinement: the axes hold %d x %d points and a probe still misses by %.2f of the bound max(5%%, 2 ps)" [llength $i1] [llength $i2] [dict get $gr worst]]]
            continue
        }
        set list {}
        foreach a [dict get $gr states] {
            set arc [lindex [dict get $gr arcs] $a]
            set tab [dict create]
            foreach k [dict keys [dict get $have "$cell,$a" [strand::timing::key [lindex $i1 0] [lindex $i2 0]]]] {
                dict set tab $k [lmap x1 $i1 {lmap x2 $i2 {dict get $have "$cell,$a" [strand::timing::key $x1 $x2] $k}}]
            }
            if {[dict get $arc type] eq "three_state_disable"} {
                set dz [expr {[dict get $arc driven] ? "fall" : "rise"}]
                dict set tab ${dz}_transition [disable_transition]
            }
            lappend list [dict create arc $arc tables $tab]
        }
        lappend tables {*}[tables_of $list [dict create index_1 $i1 index_2 $i2]]
    }
    dict set rec tristate_tables $tables
    dict set rec tristate_groups $summary
    return $rec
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

# second measurement of the disable delay

# The time in ns that the pull RP (Ohm) needs to move the output by the disable move through the
# load C and Z's own capacitance CZ (pF), from V0 towards the rail opposite DRIVEN.
proc strand::tristate::rc_time {rp c cz v0 driven vdd} {
    variable move
    foreach {x what} [list $rp pull $c load $cz "Z capacitance" $v0 "driven level" $vdd VDD] {
        if {![string is double -strict $x]} { error "tristate: the $what '$x' is not a number" }
    }
    if {!($cz > 0)} { error "tristate: Z capacitance $cz pF is not positive, so the pull's time cannot be known" }
    if {!($rp > 0) || $c < 0} { error "tristate: pull $rp Ohm or load $c pF out of range" }
    set span [expr {$driven ? $v0 : $vdd - $v0}]
    if {!($span > $move * $vdd)} { error "tristate: the driven level $v0 V lies within the move of the other rail" }
    set tau [expr {$rp * ($c + $cz) * 1e-3}]
    return [expr {$tau * log($span / ($span - $move * $vdd))}]
}

# The second measurement of each disable arc of REC at one point of its table, the middle point
# of each axis: the driver's stop time by charge plus the pull's time through the load and Z's
# capacitance over the move. Returns dicts when slew load delay second bound share, in ns.
proc strand::tristate::disable_second {rec corner {where middle}} {
    if {![dict exists $rec tristate_tables]} { error "tristate: [dict get $rec cell] has no tristate_tables (run the stage first)" }
    set items {}
    set points {}
    foreach arc [arcs $rec] {
        if {[dict get $arc type] ne "three_state_disable"} continue
        set t [state_table $rec $arc]
        set i1 [dict get $t index_1]; set i2 [dict get $t index_2]
        switch -- $where {
            middle { set slew [lindex $i1 [expr {[llength $i1] / 2}]]; set load [lindex $i2 [expr {[llength $i2] / 2}]] }
            corner { set slew [lindex $i1 0]; set load [lindex $i2 end] }
            default { lassign $where slew load }
        }
        lappend items [dict create kind stop rec $rec arc $arc slew $slew] [dict create kind zmove rec $rec arc $arc]
        lappend points [list $arc $t $slew $load]
    }
    if {[llength $items] == 0} { error "tristate: [dict get $rec cell] has no disable arc" }
    set res [simulate $corner $items "disable second measurement"]
    set vdd [dict get $corner vdd]
    set out {}
    foreach p $points {stop zmove} $res {
        lassign $p arc t slew load
        set dz [expr {[dict get $arc driven] ? "cell_fall" : "cell_rise"}]
        set delay [strand::grid::bilinear [dict get $t index_1] [dict get $t index_2] [dict get $t $dz] $slew $load]
        set second [second_delay [pull $rec [dict get $arc pin]] $load $stop $zmove [dict get $arc driven] $vdd]
        set b [strand::grid::bound $delay]
        lappend out [dict create when [dict get $arc when] slew $slew load $load delay $delay second $second \
            bound $b share [expr {abs($second - $delay) / $b}]]
    }
    return $out
}

# The second measurement in ns from the stop job's STOP (v0 i0 q) and the zmove job's ZMOVE (cz).
proc strand::tristate::second_delay {rp load stop zmove driven vdd} {
    foreach k {v0 i0 q tx} { if {![dict exists $stop $k]} { error "tristate: the stop measurement has no $k" } }
    if {![dict exists $zmove cz]} { error "tristate: no Z capacitance over the disable move, so the second measurement cannot be made" }
    if {!([dict get $stop i0] > 0)} { error "tristate: the held output carries no current, so the driver's stop time cannot be known" }
    set ds [expr {([dict get $stop q] / [dict get $stop i0] - [dict get $stop tx]) * 1e9}]
    return [expr {$ds + [rc_time $rp $load [expr {[dict get $zmove cz] * 1e12}] [dict get $stop v0] $driven $vdd]}]
}

# the table of one state of a three-state arc
proc strand::tristate::state_table {rec arc} {
    foreach t [dict get $rec tristate_tables] {
        if {[dict get $t type] eq [dict get $arc type] && [dict get $t related] eq [dict get $arc related] \
                && [dict get $t pin] eq [dict get $arc pin] && [dict get $t when] eq [dict get $arc when]} { return $t }
    }
    error "tristate: [dict get $rec cell]: no [dict get $arc type] table for [dict get $arc when]"
}
