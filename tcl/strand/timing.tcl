# timing.tcl: NLDM tables, pin capacitance and max_capacitance (architecture, sections 2 and 3).
#
# Every figure is measured by the header of the corner's shipped Liberty: input and output
# thresholds for delays, slew thresholds and slew_derate_from_library for transitions. The input
# edge is a straight ramp whose time between the slew thresholds is the index value, preceded by
# a settled state: each edge of the switching input has its own transient, from the DC operating
# point of the state before it.
namespace eval strand::timing {
    # The transient step, as a share of a job's expected edge E (input ramp + delay bound):
    # chosen by the convergence test `strand-scout step` (halving it moves no delay or
    # transition by more than 0.5%); reports/characterisation.md gives the run.
    variable step_share 0.01
    # Expected edge of a job: ramp + delay_floor + drive * load, where drive is the output's
    # time constant per load at max_capacitance (default_max_transition / ln(4) / max_capacitance
    # for 20-80% thresholds) once that is measured, else the value below; the window after the
    # edge is window * E (an output settles within 2% of its rail after 3.9 time constants),
    # doubled at most twice where a measurement did not trigger or settle.
    variable delay_floor 50e-12
    variable settle_floor 150e-12
    variable drive 25e3
    variable window 5.0
    # An output edge is no faster than its input ramp divided by this gain: the step follows the
    # output's own speed, not the input's.
    variable gain 10.0
    # The largest step ngspice may take, as a multiple of the step (1: the step is fixed), and
    # the simulator options of the arc decks.
    variable tmax_factor 1
    variable options ""
    variable extensions 2
    # Index grids: geometric, from the least slew to default_max_transition and from the least
    # load to the pin's max_capacitance.
    variable points 7
    variable min_slew 0.010
    variable min_load 0.0005
    # max_capacitance bisection: bracket (pF) and steps.
    variable cap_lo 0.0005
    variable cap_hi 1.0
    variable cap_steps 8
    # Pin capacitance: the input slew of the charge measurement (ns), and side states a deck.
    variable pincap_slew 0.05
    variable pincap_jobs 24
    # Decks: at most this many transients each.
    variable deck_max 300
    # A settled output lies within this share of VDD of its rail.
    variable settled 0.02
}

# The step H and the window W after the input ramp of a job (s): the output's time scale is
# T = delay_floor + drive * C; its edge lasts at least T and at least the ramp R over gain; the
# step is step_share of the edge. The window after the ramp ends is window * (settle_floor +
# drive * C), doubled EXT times: a stack of series devices (a2111oi_1's four PMOS) brings an
# unloaded output within 2% of its rail only after a few hundred picoseconds.
proc strand::timing::edge_times {R rd C ext} {
    variable step_share; variable delay_floor; variable settle_floor; variable window; variable gain
    set T [expr {$delay_floor + $rd * $C}]
    set h [expr {$step_share * ($T + $R / $gain)}]
    set W [expr {$window * ($settle_floor + $rd * $C) * pow(2, $ext)}]
    return [list $h $W]
}

# Each output's drive (ohm): its time constant per load at max_capacitance, where the transition
# between the slew thresholds is default_max_transition: T / ln((1-lo)/(1-hi)) / C.
proc strand::timing::drives {corner outcap} {
    set th [thresholds $corner]
    set lnr [expr {log((1.0 - [dict get $th lo_rise]) / (1.0 - [dict get $th hi_rise]))}]
    set maxtr [dict get $corner header default_max_transition]
    set drive [dict create]
    dict for {pin c} $outcap {
        dict set drive $pin [expr {$maxtr * 1e-9 * [dict get $th derate] / $lnr / ($c * 1e-12)}]
    }
    return $drive
}

# The least max_capacitance over each output's arcs of REC, from MC (max_capacitance's result).
proc strand::timing::outcaps {rec mc} {
    set outcap [dict create]
    set arcs [dict get $rec arcs]
    for {set a 0} {$a < [llength $arcs]} {incr a} {
        set pin [dict get [lindex $arcs $a] pin]
        set c [dict get $mc [dict get $rec cell] $a]
        if {![dict exists $outcap $pin] || $c < [dict get $outcap $pin]} { dict set outcap $pin $c }
    }
    return $outcap
}

# Threshold fractions of the corner's header.
proc strand::timing::thresholds {corner} {
    set h [dict get $corner header]
    set out [dict create]
    foreach {k name} {in_rise input_threshold_pct_rise in_fall input_threshold_pct_fall
                      out_rise output_threshold_pct_rise out_fall output_threshold_pct_fall
                      lo_rise slew_lower_threshold_pct_rise hi_rise slew_upper_threshold_pct_rise
                      lo_fall slew_lower_threshold_pct_fall hi_fall slew_upper_threshold_pct_fall} {
        if {![dict exists $h $name]} { error "timing: the corner's header has no $name" }
        dict set out $k [expr {[dict get $h $name] / 100.0}]
    }
    if {![dict exists $h slew_derate_from_library]} { error "timing: the corner's header has no slew_derate_from_library" }
    dict set out derate [expr {double([dict get $h slew_derate_from_library])}]
    return $out
}

# Full-swing time (s) of the ramp whose index value is SLEW (ns).
proc strand::timing::ramp {corner slew} {
    set th [thresholds $corner]
    set share [expr {[dict get $th hi_rise] - [dict get $th lo_rise]}]
    return [expr {$slew * 1e-9 * [dict get $th derate] / $share}]
}

proc strand::timing::node {port} { return [string tolower $port] }

# Source lines for the supply and bias ports, at their voltage_map values.
proc strand::timing::supplies {rec corner} {
    set vm [dict get $corner voltage_map]
    set lines {}
    dict for {port name} [dict get $rec pg] {
        if {![dict exists $vm $name]} { error "timing: voltage_map has no $name" }
        lappend lines "VS_[node $port] [node $port] 0 [dict get $vm $name]"
    }
    return [join $lines \n]
}

proc strand::timing::input_sources {rec} {
    set lines {}
    foreach pin [dict get $rec inputs] { lappend lines "VI_[node $pin] [node $pin] 0 PWL(0 0 1 0)" }
    return [join $lines \n]
}

proc strand::timing::portnodes {rec} {
    set out {}
    foreach p [dict get $rec ports] { lappend out [node $p] }
    return [join $out " "]
}

proc strand::timing::num {x} { return [format %.6g $x] }

# The value an output takes with input X at V and the side STATE (from the truth table).
proc strand::timing::outval {rec out state x v} {
    set ins [dict get $rec inputs]
    set n [llength $ins]
    set idx 0
    foreach pin $ins {
        set b [expr {$pin eq $x ? $v : [dict get $state $pin]}]
        set idx [expr {($idx << 1) | $b}]
    }
    return [lindex [dict get $rec truth $out] $idx]
}

# alter lines holding the side inputs of STATE at their levels (the switching input excluded).
proc strand::timing::side_alters {rec corner state x} {
    set vdd [dict get $corner vdd]
    set lines {}
    foreach pin [dict get $rec inputs] {
        if {$pin eq $x} continue
        set v [expr {[dict get $state $pin] ? $vdd : 0}]
        lappend lines "alter @vi_[node $pin]\[pwl\] = \[ 0 $v 1 $v \]"
    }
    return $lines
}

# The control lines of one arc job: each edge of the related pin in its own transient, from the
# DC operating point of the state before it (section 3: an edge is preceded by a settled state).
# One transient carrying both edges was tried first: the second edge then follows a hold of a few
# edges, and a2111oi_1's PMOS stack nodes, which settle only by leakage, made its A1-fall Y-rise
# delay up to 13% shorter than from the settled state (docs/review.md, DR-17).
# Returns {lines names} where names are the results it prints.
proc strand::timing::arc_job {rec corner job arc slew load ext} {
    variable step_share; variable delay_floor; variable drive; variable window
    set th [thresholds $corner]
    set vdd [dict get $corner vdd]
    set x [dict get $arc related]; set o [dict get $arc pin]
    set R [ramp $corner $slew]
    set C [expr {$load * 1e-12}]
    # The output's own drive, where max_capacitance has measured it.
    set rd $drive
    if {[dict exists $rec drive $o]} { set rd [dict get $rec drive $o] }
    lassign [edge_times $R $rd $C $ext] h W
    set t0 20e-12
    set t1 [expr {$t0 + $R}]
    set stop [expr {$t1 + $W}]
    # The output's value once the input has risen.
    set first [outval $rec $o [dict get $arc state] $x 1]
    set xi [node $x]; set on [node $o]
    set vin_r [expr {[dict get $th in_rise] * $vdd}]; set vin_f [expr {[dict get $th in_fall] * $vdd}]
    set vout_r [expr {[dict get $th out_rise] * $vdd}]; set vout_f [expr {[dict get $th out_fall] * $vdd}]
    set lines [side_alters $rec $corner [dict get $arc state] $x]
    lappend lines "alter cload = [num $C]"
    foreach edge {rise fall} {
        set outdir [expr {($edge eq "rise") == $first ? "rise" : "fall"}]
        set d [expr {$outdir eq "rise" ? "cr" : "cf"}]
        set t [expr {$outdir eq "rise" ? "tr" : "tf"}]
        set v [expr {$edge eq "rise" ? "v1" : "v2"}]
        set from [expr {$edge eq "rise" ? 0 : $vdd}]; set to [expr {$edge eq "rise" ? $vdd : 0}]
        set vin [expr {$edge eq "rise" ? $vin_r : $vin_f}]
        set vout [expr {$outdir eq "rise" ? $vout_r : $vout_f}]
        # The transient stops once the output is within 1% of VDD of its rail (ngspice's stop
        # breakpoint), so the window is only a bound. `delete all` clears the breakpoint and the
        # saves with it, so each transient saves its own vectors.
        set near [expr {$outdir eq "rise" ? "> [num [expr {0.99 * $vdd}]]" : "< [num [expr {0.01 * $vdd}]]"}]
        lappend lines "alter @vi_$xi\[pwl\] = \[ 0 $from [num $t0] $from [num $t1] $to \]"
        lappend lines "save v($xi) v($on)"
        lappend lines "stop when v($on) $near"
        lappend lines "tran [num $h] [num $stop] 0 [num [expr {$h * $strand::timing::tmax_factor}]]"
        lappend lines "meas tran $d trig v($xi) val=[num $vin] $edge=1 targ v($on) val=[num $vout] $outdir=1"
        if {$outdir eq "fall"} {
            lappend lines "meas tran tf trig v($on) val=[num [expr {[dict get $th hi_fall] * $vdd}]] fall=1 targ v($on) val=[num [expr {[dict get $th lo_fall] * $vdd}]] fall=1"
        } else {
            lappend lines "meas tran tr trig v($on) val=[num [expr {[dict get $th lo_rise] * $vdd}]] rise=1 targ v($on) val=[num [expr {[dict get $th hi_rise] * $vdd}]] rise=1"
        }
        # The output's last value: at the stop, or at the end of the window if it never came near.
        lappend lines "let $v = v($on)\[length(v($on)) - 1\]"
        foreach n [list $d $t $v] { lappend lines "echo \"R $job $n = \$&$n\"" }
        lappend lines "delete all"
        lappend lines "destroy all"
    }
    return [list $lines {cr cf tr tf v1 v2}]
}

# The deck text of one cell's jobs from the arc_tran template.
proc strand::timing::arc_deck {rec corner label saves joblines} {
    return [strand::runner::template arc_tran.sp [dict create \
        CELL [dict get $rec cell] LABEL $label MODELCARD [strand::runner::modelcard $corner] \
        NETLIST [string trim [dict get $rec text]] TEMP [dict get $corner temp] OPTIONS $strand::timing::options \
        SUPPLIES [supplies $rec $corner] INPUTS [input_sources $rec] \
        PORTNODES [portnodes $rec] OUT [node [lindex $saves end]] \
        SAVES [join [lmap s $saves {format "v(%s)" [node $s]}] " "] \
        JOBS [join $joblines \n]]]
}

# Splits the items of several groups (dict group -> items; one deck holds one group) into decks:
# at least STRAND_JOBS decks in all, so all cores run, at most deck_max weighted jobs each, shared
# among the groups by their weighted sizes; WEIGHTS (dict group -> cost of one item, default 1)
# weighs a job by its cell (the cell's device count over 10: a job of fa_1 costs about three of
# a2111oi_1). Returns a list of {group items}, the costliest decks first, so that the pool
# starts them first.
proc strand::timing::chunks {groups {weights {}}} {
    variable deck_max
    set n 0.0
    dict for {g items} $groups {
        set w [expr {[dict exists $weights $g] ? [dict get $weights $g] : 1.0}]
        set n [expr {$n + $w * [llength $items]}]
    }
    if {$n == 0} { return {} }
    set k [expr {max([strand::runner::jobs], int(ceil($n / $deck_max)))}]
    set out {}
    dict for {g items} $groups {
        set w [expr {[dict exists $weights $g] ? [dict get $weights $g] : 1.0}]
        set m [llength $items]
        set kg [expr {max(1, min($m, int(round($k * $w * $m / $n))))}]
        set kg [expr {max($kg, int(ceil($w * $m / $deck_max)))}]
        set size [expr {($m + $kg - 1) / $kg}]
        for {set i 0} {$i < $m} {incr i $size} {
            set chunk [lrange $items $i [expr {$i + $size - 1}]]
            lappend out [list [expr {$w * [llength $chunk]}] $g $chunk]
        }
    }
    return [lmap c [lsort -real -decreasing -index 0 $out] {lrange $c 1 2}]
}

# The cost weight of one job of a cell: its device count over 10.
proc strand::timing::weight {rec} {
    return [expr {max(0.2, [llength [dict get $rec devices]] / 10.0)}]
}

# Runs ITEMS (list of dicts, each with `rec`) as jobs of decks and returns, per item, the value
# its judge gives. Command prefixes, each called with the arguments after it:
#   GROUP item                      the deck group {cell pin}: one netlist and one output a deck
#   JOB rec item jobname ext        {lines names}: the job's control lines and the results it prints
#   DECK rec pin label joblines     the deck text
#   JUDGE item results              {hard why value}: why non-empty where the job did not trigger
#                                   or settle (run again with its windows doubled), hard where it
#                                   can never pass (an error at once)
#   DESCRIBE item                   the item in words, for errors
# Job names are PREFIX and the item's number. A job that misses runs again at most `extensions`
# times; then the run fails. Used by the arc tables here and the three-state arcs (tristate.tcl).
proc strand::timing::run_jobs {corner items label prefix group job deck judge describe} {
    variable extensions
    set out [lrepeat [llength $items] {}]
    set pending {}
    for {set i 0} {$i < [llength $items]} {incr i} { lappend pending $i }
    for {set ext 0} {[llength $pending] > 0} {incr ext} {
        if {$ext > $extensions} {
            set it [lindex $items [lindex $pending 0]]
            error "[lindex $prefix 0]: [llength $pending] transients did not trigger or settle after $extensions extensions, e.g. [{*}$describe $it]: [dict get $it why]"
        }
        set groups [dict create]
        set weights [dict create]
        foreach i $pending {
            set it [lindex $items $i]
            set g [{*}$group $it]
            dict lappend groups $g $i
            dict set weights $g [weight [dict get $it rec]]
        }
        set decks {}
        set deckitems {}
        foreach gc [chunks $groups $weights] {
            lassign $gc g chunk
            set rec [dict get [lindex $items [lindex $chunk 0]] rec]
            set joblines {}
            set jobs [dict create]
            foreach i $chunk {
                lassign [{*}$job $rec [lindex $items $i] [lindex $prefix 1]$i $ext] lines names
                lappend joblines {*}$lines
                dict set jobs [lindex $prefix 1]$i $names
            }
            lappend decks [dict create name "[lindex $g 0] [lindex $g 1] $label ([llength $chunk] jobs, extension $ext)" \
                text [{*}$deck $rec [lindex $g 1] "$label, extension $ext" $joblines] jobs $jobs]
            lappend deckitems $chunk
        }
        set res [strand::runner::run $decks -tolerant 1 -label "$label[expr {$ext ? " (extension $ext)" : ""}]"]
        set next {}
        foreach chunk $deckitems r $res {
            foreach i $chunk {
                set it [lindex $items $i]
                set name [lindex $prefix 1]$i
                if {![dict exists $r $name]} {
                    set hard 0
                    set why [expr {[dict exists $r __error__] ? [dict get $r __error__] : "no result"}]
                } else {
                    lassign [{*}$judge $it [dict get $r $name]] hard why value
                }
                if {$why ne ""} {
                    if {$hard} { error "[lindex $prefix 0]: [{*}$describe $it]: $why" }
                    lset items $i [dict replace $it why $why]
                    lappend next $i
                    continue
                }
                lset out $i $value
            }
        }
        set pending $next
    }
    return $out
}

# Simulates POINTS (list of dicts: rec arc slew load) and returns, per point, a dict
# cell_rise cell_fall rise_transition fall_transition (ns). A job whose measurement did not
# trigger or whose output did not settle is run again with its windows doubled, at most twice;
# then the run fails.
proc strand::timing::simulate {corner points {label arcs}} {
    return [run_jobs $corner $points $label {timing j} strand::timing::arc_group \
        [list strand::timing::arc_item_job $corner] [list strand::timing::arc_item_deck $corner] \
        [list strand::timing::arc_judge $corner] strand::timing::arc_describe]
}

proc strand::timing::arc_group {p} { return [list [dict get $p rec cell] [dict get $p arc pin]] }

proc strand::timing::arc_describe {p} {
    return "[dict get $p rec cell] [dict get $p arc related]->[dict get $p arc pin] [dict get $p arc when] at slew [dict get $p slew] ns, load [dict get $p load] pF"
}

proc strand::timing::arc_item_deck {corner rec pin label joblines} {
    return [arc_deck $rec $corner $label [concat [dict get $rec inputs] [list $pin]] $joblines]
}

proc strand::timing::arc_item_job {corner rec p name ext} {
    return [arc_job $rec $corner $name [dict get $p arc] [dict get $p slew] [dict get $p load] $ext]
}

# Judges an arc job's results M: every figure there and the output settled at the rail it drives
# after each edge; the value is the four table entries in ns.
proc strand::timing::arc_judge {corner p m} {
    variable settled
    set vdd [dict get $corner vdd]
    foreach n {cr cf tr tf v1 v2} { if {![dict exists $m $n]} { return [list 0 "no $n" {}] } }
    set first [outval [dict get $p rec] [dict get $p arc pin] [dict get $p arc state] [dict get $p arc related] 1]
    set v1want [expr {$first ? $vdd : 0.0}]
    set v2want [expr {$first ? 0.0 : $vdd}]
    if {abs([dict get $m v1] - $v1want) > $settled * $vdd} { return [list 0 "output at [dict get $m v1] V at the end of the rising input's transient" {}] }
    if {abs([dict get $m v2] - $v2want) > $settled * $vdd} { return [list 0 "output at [dict get $m v2] V at the end of the falling input's transient" {}] }
    set d [dict get [thresholds $corner] derate]
    return [list 0 "" [dict create \
        cell_rise [expr {[dict get $m cr] * 1e9}] cell_fall [expr {[dict get $m cf] * 1e9}] \
        rise_transition [expr {[dict get $m tr] * 1e9 / $d}] fall_transition [expr {[dict get $m tf] * 1e9 / $d}]]]
}

# --- max_capacitance -------------------------------------------------------------------------

# Control lines of one bisection job: the load at which the arc's output transition reaches
# default_max_transition at the least input slew, 8 steps on a log scale; each step runs both
# edges of the input, each from the DC operating point, and judges the slower transition. The
# job prints the bracket and the transitions at its ends.
proc strand::timing::maxcap_job {rec corner job arc} {
    variable step_share; variable delay_floor; variable settle_floor; variable drive; variable window; variable gain
    variable cap_lo; variable cap_hi; variable cap_steps; variable min_slew
    set th [thresholds $corner]
    set vdd [dict get $corner vdd]
    set x [dict get $arc related]; set o [dict get $arc pin]
    set xi [node $x]; set on [node $o]
    set R [ramp $corner $min_slew]
    set target [expr {[dict get $corner header default_max_transition] * 1e-9 * [dict get $th derate]}]
    set first [outval $rec $o [dict get $arc state] $x 1]
    set fall "trig v($on) val=[num [expr {[dict get $th hi_fall] * $vdd}]] fall=1 targ v($on) val=[num [expr {[dict get $th lo_fall] * $vdd}]] fall=1"
    set rise "trig v($on) val=[num [expr {[dict get $th lo_rise] * $vdd}]] rise=1 targ v($on) val=[num [expr {[dict get $th hi_rise] * $vdd}]] rise=1"
    set lines [side_alters $rec $corner [dict get $arc state] $x]
    lappend lines "let lo = ln([num [expr {$cap_lo * 1e-12}]])" "let hi = ln([num [expr {$cap_hi * 1e-12}]])" \
        "let tlo = 0" "let thi = 0" "let k = 0" \
        "while k < $cap_steps" \
        "  let cm = exp((lo + hi) / 2)" \
        "  let w = [num $window] * ([num $settle_floor] + [num $drive] * cm)" \
        "  let t1 = 20e-12 + [num $R]" "  let tstop = t1 + w" \
        "  let h = [num $step_share] * ([num $delay_floor] + [num $drive] * cm + [num [expr {$R / $gain}]])" \
        "  alter cload = \$&cm"
    foreach {from to m} [list 0 $vdd [expr {$first ? $rise : $fall}] $vdd 0 [expr {$first ? $fall : $rise}]] {
        lappend lines "  alter @vi_$xi\[pwl\] = \[ 0 $from 20e-12 $from \$&t1 $to \]" \
            "  tran \$&h \$&tstop 0 \$&h" \
            "  meas tran s1 $m" \
            "  set s[expr {$from == 0 ? 1 : 2}] = \"\$&s1\"" \
            "  destroy all"
    }
    lappend lines \
        "  let s = \$s1" "  if \$s2 > s" "    let s = \$s2" "  end" \
        "  if s > [num $target]" "    let hi = (lo + hi) / 2" "    let thi = s" \
        "  else" "    let lo = (lo + hi) / 2" "    let tlo = s" "  end" \
        "  let k = k + 1" \
        "end" \
        "let clo = exp(lo)" "let chi = exp(hi)"
    set names {clo chi tlo thi}
    foreach n $names { lappend lines "echo \"R $job $n = \$&$n\"" }
    return [list $lines $names]
}

# max_capacitance of each output: the least over its arcs' states of the bisected load,
# interpolated inside the last bracket. Returns dict output -> pF and, per arc index, the load.
proc strand::timing::max_capacitance {recs corner} {
    set built [maxcap_decks $recs $corner]
    return [maxcap_collect $corner $built [strand::runner::run [lindex $built 0] -label max_capacitance]]
}

proc strand::timing::maxcap_decks {recs corner} {
    set decks {}; set items {}
    set target [expr {[dict get $corner header default_max_transition] * [dict get [thresholds $corner] derate] * 1e-9}]
    set byout [dict create]
    set recof [dict create]
    set weights [dict create]
    foreach rec $recs {
        dict set recof [dict get $rec cell] $rec
        set arcs [dict get $rec arcs]
        for {set a 0} {$a < [llength $arcs]} {incr a} {
            set g [list [dict get $rec cell] [dict get [lindex $arcs $a] pin]]
            dict lappend byout $g $a
            dict set weights $g [weight $rec]
        }
    }
    foreach gc [chunks $byout $weights] {
        lassign $gc g chunk
        set rec [dict get $recof [lindex $g 0]]
        set arcs [dict get $rec arcs]
        set pin [lindex $g 1]
        set joblines {}; set jobs [dict create]
        foreach a $chunk {
            lassign [maxcap_job $rec $corner a$a [lindex $arcs $a]] lines names
            lappend joblines {*}$lines
            dict set jobs a$a $names
        }
        lappend decks [dict create name "[dict get $rec cell] $pin max_capacitance" jobs $jobs \
            text [arc_deck $rec $corner "max_capacitance bisection" [concat [dict get $rec inputs] [list $pin]] $joblines]]
        lappend items [list [dict get $rec cell] $chunk]
    }
    return [list $decks $items]
}

proc strand::timing::maxcap_collect {corner built res} {
    lassign $built decks items
    set target [expr {[dict get $corner header default_max_transition] * [dict get [thresholds $corner] derate] * 1e-9}]
    set out [dict create]
    foreach item $items r $res {
        lassign $item cell chunk
        foreach a $chunk {
            set m [dict get $r a$a]
            set tlo [dict get $m tlo]; set thi [dict get $m thi]
            if {$thi == 0} { error "timing: $cell arc $a: the output transition stays below default_max_transition up to the bracket's top load" }
            if {$tlo == 0} { error "timing: $cell arc $a: the output transition exceeds default_max_transition at the bracket's least load" }
            set clo [dict get $m clo]; set chi [dict get $m chi]
            set c [expr {$clo + ($chi - $clo) * ($target - $tlo) / ($thi - $tlo)}]
            dict set out $cell $a [expr {$c * 1e12}]
        }
    }
    return $out
}

# --- pin capacitance -------------------------------------------------------------------------

# Charge over swing of each input in each side state (all vectors of the other inputs), rise and
# fall apart, each edge in its own transient from the DC operating point. Returns dict cell -> input -> dict rise fall capacitance (pF).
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
        # Outputs unloaded: the window of an unloaded output.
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
                # Job names are unique over all cells: the results of all decks are merged.
                set job c${ci}p$k
                set xi [node $x]
                set lines [side_alters $rec $corner $state $x]
                # Each edge from the DC operating point, as the arcs are measured.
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
            lappend decks [dict create name "[dict get $rec cell] pin capacitance, jobs from $i" text $text jobs $jobs]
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
        # ngspice's source current flows into the + node from the circuit: the charge the
        # source delivers on the rising edge is -integ i, on the falling edge +integ i.
        set qr [expr {-[dict get $all $job qr]}]
        set qf [expr {[dict get $all $job qf]}]
        if {$qr <= 0 || $qf <= 0} { error "timing: $cell $x: the input source delivers no charge (rise $qr C, fall $qf C)" }
        set cr [expr {$qr / $vdd * 1e12}]; set cf [expr {$qf / $vdd * 1e12}]
        foreach {k v} [list rise $cr fall $cf] {
            if {![dict exists $out $cell $x $k] || [dict get $out $cell $x $k] < $v} { dict set out $cell $x $k $v }
        }
    }
    dict for {cell pins} $out {
        dict for {x d} $pins {
            dict set out $cell $x capacitance [expr {([dict get $d rise] + [dict get $d fall]) / 2.0}]
        }
    }
    return $out
}

# --- the tables ------------------------------------------------------------------------------

proc strand::timing::key {x1 x2} { return [format "%.9g %.9g" $x1 $x2] }

# Entry-by-entry largest of several tables of one shape.
proc strand::timing::largest {tables} {
    if {[llength $tables] == 0} { error "timing: no table to take the largest of" }
    set out [lindex $tables 0]
    foreach t [lrange $tables 1 end] {
        if {[llength $t] != [llength $out]} { error "timing: tables of different shapes" }
        set new {}
        foreach ra $out rb $t {
            if {[llength $ra] != [llength $rb]} { error "timing: tables of different shapes" }
            lappend new [lmap a $ra b $rb {expr {max($a, $b)}}]
        }
        set out $new
    }
    return $out
}

# Characterises the tables of RECS (records with arcs and truth). Returns the records with
# pincap, max_capacitance, drive, groups, tables, probes and left_out added.
proc strand::timing::run {recs corner} {
    return [lindex [run_with $recs $corner {}] 0]
}

# The same, with EXTRA decks (another stage's, such as leakage) run in the first round so that
# their model loads share its workers. Returns {records extra_results}.
proc strand::timing::run_with {recs corner extra} {
    variable points; variable min_slew; variable min_load
    set kinds {cell_rise cell_fall rise_transition fall_transition}
    set maxtr [dict get $corner header default_max_transition]
    # Round 1: pin capacitance (unless every record has it already) and max_capacitance, in one
    # set of decks.
    set have_pc 1
    foreach rec $recs { if {![dict exists $rec pincap]} { set have_pc 0 } }
    set bp [expr {$have_pc ? [list {} {}] : [pincap_decks $recs $corner]}]
    set bm [maxcap_decks $recs $corner]
    set res [strand::runner::run [concat [lindex $bp 0] [lindex $bm 0] $extra] -label [expr {$have_pc ? "max_capacitance" : "pin capacitance and max_capacitance"}]]
    set np [llength [lindex $bp 0]]
    set nm [llength [lindex $bm 0]]
    set extra_results [lrange $res [expr {$np + $nm}] end]
    set res [lrange $res 0 [expr {$np + $nm - 1}]]
    if {$have_pc} {
        set pc [dict create]
        foreach rec $recs { dict set pc [dict get $rec cell] [dict get $rec pincap] }
    } else {
        set pc [pincap_collect $corner $bp [lrange $res 0 [expr {$np - 1}]]]
    }
    set mc [maxcap_collect $corner $bm [lrange $res $np end]]
    # Groups: one per cell, related pin, output and sense; the slowest state is the one whose
    # transition reaches default_max_transition at the least load.
    set G {}
    foreach rec $recs {
        set cell [dict get $rec cell]
        set arcs [dict get $rec arcs]
        set outcap [outcaps $rec $mc]
        set rec [dict merge $rec [dict create pincap [dict get $pc $cell] max_capacitance $outcap drive [drives $corner $outcap]]]
        dict set recs_out $cell $rec
        set byg [dict create]
        for {set a 0} {$a < [llength $arcs]} {incr a} {
            set arc [lindex $arcs $a]
            dict lappend byg [list [dict get $arc related] [dict get $arc pin] [dict get $arc sense]] $a
        }
        dict for {g idxs} $byg {
            set slow [lindex $idxs 0]
            foreach a $idxs { if {[dict get $mc $cell $a] < [dict get $mc $cell $slow]} { set slow $a } }
            set cap [dict get $outcap [lindex $g 1]]
            lappend G [dict create rec $rec cell $cell related [lindex $g 0] pin [lindex $g 1] sense [lindex $g 2] \
                arcs $idxs slow $slow index_1 [strand::grid::geometric $min_slew $maxtr $points] \
                index_2 [strand::grid::geometric $min_load $cap $points] done 0 worst 0.0 full 0 probes {}]
        }
    }
    # Results so far: dict cell,arc -> key -> values.
    set have [dict create]
    # Round 2 on: every state's grid and the slowest state's probes, until nothing misses or the
    # axes that miss are full.
    set first 1
    while 1 {
        set pts {}; set tags {}
        for {set g 0} {$g < [llength $G]} {incr g} {
            set gr [lindex $G $g]
            set rec [dict get $gr rec]; set cell [dict get $gr cell]
            set arcs [dict get $rec arcs]
            # Every state at every index point: points that refinement adds stay in the index,
            # so they are simulated for all states in the round that probes the new intervals,
            # and no round is left to fill them in after the last.
            set states [dict get $gr arcs]
            foreach a $states {
                foreach x1 [dict get $gr index_1] {
                    foreach x2 [dict get $gr index_2] {
                        if {[dict exists $have "$cell,$a" [key $x1 $x2]]} continue
                        lappend pts [dict create rec $rec arc [lindex $arcs $a] slew $x1 load $x2]
                        lappend tags [list $cell $a $x1 $x2]
                    }
                }
            }
            if {[dict get $gr done]} continue
            set probes [strand::grid::probes [dict get $gr index_1] [dict get $gr index_2]]
            set a [dict get $gr slow]
            foreach p $probes {
                if {[dict exists $have "$cell,$a" [key [dict get $p x1] [dict get $p x2]]]} continue
                lappend pts [dict create rec $rec arc [lindex $arcs $a] slew [dict get $p x1] load [dict get $p x2]]
                lappend tags [list $cell $a [dict get $p x1] [dict get $p x2]]
            }
        }
        if {[llength $pts] > 0} {
            set res [simulate $corner $pts [expr {$first ? "grid and probes" : "refinement"}]]
            foreach t $tags r $res {
                lassign $t cell a x1 x2
                dict set have "$cell,$a" [key $x1 $x2] $r
            }
        }
        set first 0
        # Judge each open group's probes on its slowest state.
        set open 0
        for {set g 0} {$g < [llength $G]} {incr g} {
            set gr [lindex $G $g]
            if {[dict get $gr done]} continue
            set cell [dict get $gr cell]; set a [dict get $gr slow]
            set i1 [dict get $gr index_1]; set i2 [dict get $gr index_2]
            set tables [dict create]
            foreach k $kinds {
                dict set tables $k [lmap x1 $i1 {lmap x2 $i2 {dict get $have "$cell,$a" [key $x1 $x2] $k}}]
            }
            set probes [strand::grid::probes $i1 $i2]
            set meas [lmap p $probes {dict get $have "$cell,$a" [key [dict get $p x1] [dict get $p x2]]}]
            set j [strand::grid::judge $i1 $i2 $tables $probes $meas]
            variable trace
            lappend trace [list $cell [dict get $gr related] $i1 $i2 $j]
            dict lappend gr probes {*}[lmap p $probes {list [dict get $p x1] [dict get $p x2]}]
            set s1 [dict get $j split1]; set s2 [dict get $j split2]
            if {[dict size $s1] == 0 && [dict size $s2] == 0} {
                dict set gr done 1
                dict set gr worst [dict get $j worst]
                lset G $g $gr
                continue
            }
            lassign [strand::grid::split $i1 $s1] n1 new1 full1
            lassign [strand::grid::split $i2 $s2] n2 new2 full2
            if {[llength $n1] == [llength $i1] && [llength $n2] == [llength $i2]} {
                # Both axes that miss are full: refinement ends here. The group stays in the
                # library while its probes are within the accuracy bound itself (section 8 leaves
                # out what misses an accuracy bound); the residual is reported.
                dict set gr done 1
                dict set gr full 1
                dict set gr worst [dict get $j worst]
                lset G $g $gr
                continue
            }
            dict set gr index_1 $n1; dict set gr index_2 $n2
            lset G $g $gr
            incr open
        }
        if {$open == 0} break
    }
    # Final round: every other state at the refined index.
    set pts {}; set tags {}
    foreach gr $G {
        set rec [dict get $gr rec]; set cell [dict get $gr cell]; set arcs [dict get $rec arcs]
        foreach a [dict get $gr arcs] {
            foreach x1 [dict get $gr index_1] {
                foreach x2 [dict get $gr index_2] {
                    if {[dict exists $have "$cell,$a" [key $x1 $x2]]} continue
                    lappend pts [dict create rec $rec arc [lindex $arcs $a] slew $x1 load $x2]
                    lappend tags [list $cell $a $x1 $x2]
                }
            }
        }
    }
    if {[llength $pts] > 0} {
        set res [simulate $corner $pts "refined grid"]
        foreach t $tags r $res { lassign $t cell a x1 x2; dict set have "$cell,$a" [key $x1 $x2] $r }
    }
    # Tables: one per state with its when, and one per group without when (the largest entries).
    set out {}
    foreach rec $recs {
        set cell [dict get $rec cell]
        set r [dict get $recs_out $cell]
        set tables {}; set groups {}; set probes {}; set left {}
        foreach gr $G {
            if {[dict get $gr cell] ne $cell} continue
            set i1 [dict get $gr index_1]; set i2 [dict get $gr index_2]
            set gname "[dict get $gr related]->[dict get $gr pin] [dict get $gr sense]"
            lappend groups [dict create related [dict get $gr related] pin [dict get $gr pin] sense [dict get $gr sense] \
                index_1 $i1 index_2 $i2 slowest [dict get [lindex [dict get $rec arcs] [dict get $gr slow]] when] \
                refine_worst_share [dict get $gr worst] full [dict get $gr full]]
            lappend probes [dict create related [dict get $gr related] pin [dict get $gr pin] sense [dict get $gr sense] points [lsort -unique [dict get $gr probes]]]
            if {[dict get $gr full] && [dict get $gr worst] > 1.0} {
                lappend left [dict create what "arc $gname" reason [format "refinement: the axes hold %d x %d points and a probe still misses by %.2f of the bound max(5%%, 2 ps)" [llength $i1] [llength $i2] [dict get $gr worst]]]
                continue
            }
            set per [dict create]
            foreach a [dict get $gr arcs] {
                set arc [lindex [dict get $rec arcs] $a]
                set tab_of_state [expr {[dict get $arc when] ne ""}]
                set t [dict create related [dict get $arc related] pin [dict get $arc pin] sense [dict get $arc sense] \
                    when [dict get $arc when] sdf_cond [dict get $arc sdf_cond] index_1 $i1 index_2 $i2]
                foreach k $kinds {
                    set tab [lmap x1 $i1 {lmap x2 $i2 {dict get $have "$cell,$a" [key $x1 $x2] $k}}]
                    dict set t $k $tab
                    dict lappend per $k $tab
                }
                # A pin with no side inputs (an inverter) has one state and no when: its group
                # without when is its only table.
                if {$tab_of_state} { lappend tables $t }
            }
            set t [dict create related [dict get $gr related] pin [dict get $gr pin] sense [dict get $gr sense] \
                when "" sdf_cond "" index_1 $i1 index_2 $i2]
            foreach k $kinds { dict set t $k [largest [dict get $per $k]] }
            lappend tables $t
        }
        dict set r groups $groups
        dict set r tables $tables
        dict set r probes $probes
        dict set r left_out $left
        lappend out $r
    }
    return [list $out $extra_results]
}
