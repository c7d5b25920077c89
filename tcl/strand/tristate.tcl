# tristate.tcl: the three-state arcs of a cell with a three-state output (architecture, sections 2
# and 3; DR-1, DR-2): three_state_enable and three_state_disable tables for each enable input and
# output, and the output's capacitance with its driver off (docs/record.md: tristate_tables,
# tristate_index, zcap).
#
# Every figure follows the conventions of timing.tcl: the thresholds of the corner's header, a
# straight input ramp whose time between the slew thresholds is the index value, each edge in its
# own transient from the DC operating point of the state before it, a stop breakpoint once the
# output has done what is measured, settle checks, and windows doubled at most
# strand::timing::extensions times where a measurement did not trigger or settle; then the run
# fails. The harness on the output (decks/tristate_tran.sp) holds a load, a pull and a source
# that jobs set by alter.
#
# - Enable (Z to 0, Z to 1): the output is held at the rail opposite the level it will drive by a
#   1 mS pull switched off before the enable input's ramp starts; delay from the input's threshold
#   to the output's, transition between the slew thresholds, as for a data arc. The output must
#   start within 2% of VDD of the pulled rail (it floats: DR-1's Z under that pull) and end
#   within 2% of its driven rail.
# - Disable (0 to Z, 1 to Z): the load and a 10 kOhm pull to the rail opposite the driven level;
#   the delay runs from the enable input's threshold to the output having moved 10% of VDD away
#   from its driven level, where the driven level is the output's DC level at the start of the
#   transient, under the pull (ebufn_4 sits 0.13 V above ground driving 0 and 0.38 V below VDD
#   driving 1: the 10% are counted from there, not from the rail, or a weak driver's arc would
#   start past its own threshold). Its transitions are scalars of 0: see `disable_transition`.
# - Z capacitance: with the driver off (every input vector where the output is Z), the charge a
#   source on the output pin delivers over a full swing, over the swing, rise and fall apart.
namespace eval strand::tristate {
    # The disable pull (Ohm) and the share of VDD the output moves to end a disable delay.
    variable rpull 10e3
    variable move 0.1
    # The enable jobs' hold on the output (S) and ROUT joined and apart (Ohm).
    variable ghold 1e-3
    variable rjoin 1e-3
    variable rapart 1e12
    # A driven output under the disable pull lies within this share of VDD of its rail (its 10%
    # move then ends short of VDD/2): further off, the output is not driven.
    variable driven_band 0.35
    # Points of each axis of the own grid, where the record has no index for the output.
    variable points 7
}

# --- pure procs: levels and judgements -------------------------------------------------------

# The level (V) a disable delay ends at: the driven level V0 moved by `move` x VDD towards the
# rail opposite DRIVEN (0 or 1).
proc strand::tristate::target {v0 driven vdd} {
    variable move
    foreach x [list $v0 $vdd] {
        if {![string is double -strict $x]} { error "tristate: target of '$v0' on VDD '$vdd': not a number" }
    }
    if {$driven ni {0 1}} { error "tristate: driven level '$driven' is neither 0 nor 1" }
    return [expr {$driven ? $v0 - $move * $vdd : $v0 + $move * $vdd}]
}

# True if V lies at or beyond the disable target of V0 (moved by at least `move` x VDD away from
# the driven level DRIVEN).
proc strand::tristate::moved {v0 v driven vdd} {
    set t [target $v0 $driven $vdd]
    if {![string is double -strict $v]} { error "tristate: level '$v' is not a number" }
    return [expr {$driven ? $v <= $t : $v >= $t}]
}

# Judges a disable job's levels: V0 at the start (driven, under the pull) and VE at the end. Returns
# {} if the job is sound, else {hard reason} (hard 1: the state is wrong, no longer window helps).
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

# Judges an enable job's levels: VS at the start (under the hold, the output floats at the rail
# opposite DRIVEN) and VE at the end (at the driven rail). Returns {} or {hard reason}.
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

# The transition written for a disable arc: a scalar of 0 (both 0 to Z and 1 to Z). After a
# disable the cell drives no edge: what the net does next is set by the pull or by the next
# driver's enable arc. The output's slew-threshold time under the 10 kOhm pull is the pull's
# (10 kOhm x the load and the output's own capacitance), not the cell's, and for ebufn_4 driving
# 1 it does not exist
# (under the pull the output starts at 1.42 V, below the 80% threshold). OpenSTA merges the
# slews of all arcs into a pin (the greatest for max analysis), so a positive figure would
# replace the slew that the data and enable arcs give Z on every path through it once it exceeds
# theirs. A slew of 0 is never the greatest; for min analysis it is the least, the pessimistic
# side for hold. Signoff's liberty check does not ask a disable arc for a positive slew.
proc strand::tristate::disable_transition {} { return 0.0 }

# --- the arcs --------------------------------------------------------------------------------

# The three-state arcs of REC as measurement items: one dict per arc of three_state_arcs with its
# keys and en (the value of related that enables the output) and driven (the level it drives,
# 0 or 1, in the arc's state). The truth table must give Z with related at the other value.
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

# The index of output O's three-state tables: that of the record's timing group for O with the
# most points (the timing stage's refined index, which its data arcs use), or the own grid
# (`points` x `points`, geometric from the least slew to default_max_transition and from the
# least load to O's max_capacitance) where the record has no group for O. Returns dict index_1
# index_2 from (timing or own).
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

# --- jobs ------------------------------------------------------------------------------------

# alter lines setting the harness: load C (F), pull PWL points GP (S) to the level VR, ROUT
# (Ohm), and the output source's PWL points VO.
proc strand::tristate::harness {C gp vr rout vo} {
    set n strand::timing::num
    return [list "alter cload = [$n $C]" \
        "alter @vgpull\[pwl\] = \[ [join [lmap v $gp {$n $v}] " "] \]" \
        "alter @vrpull\[pwl\] = \[ 0 [$n $vr] 1 [$n $vr] \]" \
        "alter rout = [$n $rout]" \
        "alter @vout\[pwl\] = \[ [join [lmap v $vo {$n $v}] " "] \]"]
}

# The edge of the related input that disables (dis 1) or enables (dis 0) the output of ARC.
proc strand::tristate::edge {arc dis} {
    set to [expr {$dis ? ![dict get $arc en] : [dict get $arc en]}]
    return [expr {$to ? "rise" : "fall"}]
}

# Control lines of an enable job (ARC a three_state_enable item): the related input moves from
# its disabling to its enabling value; the output, held at the other rail until the ramp starts,
# goes to its driven level. Returns {lines names}: dl (delay), tt (transition), vs and ve (the
# output's first and last value).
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

# Control lines of a disable job (ARC a three_state_disable item): the load and the 10 kOhm pull
# to the rail opposite the driven level; the related input moves from its enabling to its
# disabling value. Returns {lines names}: dd
# (delay), v0 (the driven level under the pull) and ve (the last value).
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
    # The output's time scale is the pull's: 10 kOhm x the load.
    lassign [strand::timing::edge_times $R [expr {max($rpull, $strand::timing::drive)}] $C $ext] h W
    set t0 20e-12; set t1 [expr {$t0 + $R}]; set stop [expr {$t1 + $W}]
    set edge [edge $arc 1]
    set from [expr {$edge eq "rise" ? 0 : $vdd}]; set to [expr {$edge eq "rise" ? $vdd : 0}]
    set vin [expr {[dict get $th [expr {$edge eq "rise" ? "in_rise" : "in_fall"}]] * $vdd}]
    set other [expr {$d ? 0.0 : $vdd}]
    set g [expr {1.0 / $rpull}]
    set lines [strand::timing::side_alters $rec $corner [dict get $arc state] $x]
    lappend lines {*}[harness $C [list 0 $g 1 $g] $other $rapart {0 0 1 0}]
    # The transient stops once the output is within 1% of VDD of the pulled rail, as the arc jobs
    # stop at their rail: the driver is then off (its resistance above 99 x the pull's), which at
    # the least load comes about 4.6 x 10 kOhm x the output's own capacitance after the 10% move.
    # A stop at VDD/2 came before the input's threshold at ebufn_4's slowest ramps: driving 1, its
    # output sags through VDD/2 while TE_B still rises (its delay is negative there).
    set near [expr {$d ? "< [$n [expr {0.01 * $vdd}]]" : "> [$n [expr {0.99 * $vdd}]]"}]
    # The target: the driven level at the start, v0, moved as `target` moves it.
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

# Control lines of a Z capacitance job: every input at VECTOR (dict input -> 0/1, the output Z),
# the output source joined, no load and no pull; the source swings the output over VDD (EDGE rise
# or fall) from the DC operating point. Returns {lines names}: q (the charge integral of the
# source's current, C).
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

# Control lines of a current-stop job (ARC a three_state_disable item; the check of the disable
# delay, architecture section 6): with the 10 kOhm pull on and no load, the DC operating point
# gives the driven level v0; then the output is held by the source at the disable target (v0
# moved 10% of VDD) with the pull off, the related input disables the output, and ds is the time
# from its threshold to the output current of the cell falling to the current the pull would
# carry at the target: the current stops carrying the pull. Also printed: v0, ic0 (the cell's
# current at the target before the edge) and ith (the pull's current there).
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
    # The cell's current out of the held pin: the source's current flows into its + node from the
    # circuit, so a cell driving 1 gives +i(vout) and one driving 0 takes -i(vout).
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

# The deck text of one cell's jobs on output O.
proc strand::tristate::deck {rec corner o label joblines} {
    return [strand::runner::template tristate_tran.sp [dict create \
        CELL [dict get $rec cell] LABEL $label MODELCARD [strand::runner::modelcard $corner] \
        NETLIST [string trim [dict get $rec text]] TEMP [dict get $corner temp] OPTIONS $strand::timing::options \
        SUPPLIES [strand::timing::supplies $rec $corner] INPUTS [strand::timing::input_sources $rec] \
        PORTNODES [strand::timing::portnodes $rec] OUT [strand::timing::node $o] \
        JOBS [join $joblines \n]]]
}

# Runs ITEMS (list of dicts: kind enable|disable|zcap|current, rec, and per kind arc slew load,
# or pin vector edge) in decks of one cell and output, at least STRAND_JOBS decks in all. A job
# whose measurement did not trigger or whose output did not settle runs again with its windows
# doubled, at most strand::timing::extensions times; then, or at once for a hard fault (the state
# is wrong), the run fails. Returns the results, one dict per item.
proc strand::tristate::simulate {corner items label} {
    return [strand::timing::run_jobs $corner $items $label {tristate t} \
        [list apply {{it} { list [dict get $it rec cell] [strand::tristate::pin_of $it] }}] \
        [list strand::tristate::item_job $corner] [list strand::tristate::item_deck $corner] \
        [list strand::tristate::judge $corner] strand::tristate::describe]
}

# The control lines of one item (run_jobs's JOB).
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

# Judges one item's results M (run_jobs's JUDGE): {hard why value}, the value being M.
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

# --- the stage -------------------------------------------------------------------------------

# The Z vectors of output O of REC: dicts input -> 0/1 where the truth table gives Z.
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

# The tables of one related pin, output, type and sense (ITEMS: the measured arcs, each a dict
# arc table) in the record's form: one per state with its when, holding the kinds of its driven
# direction, and one without when holding, per kind, the largest entries over the states that
# have it.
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

# Characterises the three-state arcs and the Z capacitance of RECS (records through logic and
# arcs, and through timing where the data arcs' index is to be shared). Returns the records with
# tristate_tables, tristate_index and zcap added (docs/record.md); a record without three-state
# arcs is returned as it is.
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
        # Tables per arc, grouped by related pin, output, type and sense.
        set byg [dict create]
        for {set a 0} {$a < [llength $arcs]} {incr a} {
            set arc [lindex $arcs $a]
            set o [dict get $arc pin]
            set ix [dict get $index $cell $o]
            set i1 [dict get $ix index_1]; set i2 [dict get $ix index_2]
            set dir [expr {[dict get $arc driven] ? "rise" : "fall"}]
            if {[dict get $arc type] eq "three_state_enable"} {
                # Z to 1 is a rise, Z to 0 a fall.
                set tab [dict create \
                    cell_$dir [lmap x1 $i1 {lmap x2 $i2 {expr {[dict get $have [list $cell arc $a $x1 $x2] dl] * 1e9}}}] \
                    ${dir}_transition [lmap x1 $i1 {lmap x2 $i2 {expr {[dict get $have [list $cell arc $a $x1 $x2] tt] * 1e9 / $d}}}]]
            } else {
                # 0 to Z is a rise, 1 to Z a fall (Liberty's and OpenSTA's convention).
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
        # Z capacitance: the largest charge over swing over the Z vectors, rise and fall apart;
        # capacitance their mean, as the input pins' (timing.tcl, pincap).
        set zcap [dict create]
        foreach o [dict get $rec outputs] {
            set vs [zvectors $rec $o]
            if {[llength $vs] == 0} continue
            set best [dict create rise 0.0 fall 0.0]
            foreach v $vs {
                # The source's current flows into its + node from the circuit: on the rising
                # edge it delivers -integ i, on the falling edge +integ i.
                set qr [expr {-[dict get $have [list $cell zcap $o $v rise] q]}]
                set qf [dict get $have [list $cell zcap $o $v fall] q]
                if {$qr <= 0 || $qf <= 0} { error "tristate: $cell $o at [strand::arcs::when $v]: the output source delivers no charge (rise $qr C, fall $qf C)" }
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

# --- the check of the disable delay ----------------------------------------------------------

# The current-stop time (ns) of each disable arc of REC at each slew of SLEWS: the second deck of
# the disable delay's check (current_job). Returns a list of dicts arc slew ds v0 ic0 ith (ds in
# ns, the currents in A).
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

# The check of the disable delays of REC (through run) at SLEWS (ns, on the index or not): each
# state's disable delay at the index's least load, interpolated bilinearly at the slew, against
# the current-stop time of the second deck (no load). Returns a list of dicts when slew delay
# current bound share (ns; share = |delay - current| / max(5% of current, 2 ps); the check
# holds where every share is at most 1).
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
