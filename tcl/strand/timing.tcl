namespace eval strand::timing {
    # The step is this share of a job's expected edge. Halving it moves no delay or transition
    # by more than 0.5%.
    variable step_share 0.01

    # The window after an edge is five time constants, since an output settles within 2% of its
    # rail after 3.9. The drive stands in until max_capacitance measures the output's own.
    variable delay_floor 50e-12
    variable settle_floor 150e-12
    variable drive 25e3
    variable window 5.0

    # Take an output edge as no faster than its input ramp over this gain, so that the step
    # follows the output's speed and not the input's.
    variable gain 10.0

    # step limit, options and reruns
    variable tmax_factor 1
    variable options ""
    variable extensions 2

    # geometric index grids
    variable points 7
    variable min_slew 0.010
    variable min_load 0.0005

    # A starting grid given whole, a dict index_1 index_2, in place of the geometric one. The
    # comparison with a peer characteriser sets it, with refinement off, so both see one grid.
    variable grid {}

    # max_capacitance bisection bracket
    variable cap_lo 0.0005
    variable cap_hi 1.0
    variable cap_steps 8

    # transients per deck
    variable deck_max 300

    # settle band, share of VDD
    variable settled 0.02
}

# Returns {step window} in seconds. The window has its own floor because a stack of series
# devices, such as a2111oi_1's four PMOS, brings an unloaded output within 2% of its rail only
# after a few hundred picoseconds.
proc strand::timing::edge_times {R rd C ext} {
    variable step_share; variable delay_floor; variable settle_floor; variable window; variable gain
    set T [expr {$delay_floor + $rd * $C}]
    set h [expr {$step_share * ($T + $R / $gain)}]
    set W [expr {$window * ($settle_floor + $rd * $C) * pow(2, $ext)}]
    return [list $h $W]
}

# each output's drive (ohm)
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

# least load per output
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

# header thresholds as fractions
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

# full-swing time (s) of SLEW (ns)
proc strand::timing::ramp {corner slew} {
    set th [thresholds $corner]
    set share [expr {[dict get $th hi_rise] - [dict get $th lo_rise]}]
    return [expr {$slew * 1e-9 * [dict get $th derate] / $share}]
}

proc strand::timing::node {port} { return [string tolower $port] }

# fail one cell only
proc strand::timing::cell_error {cell msg} {
    error $msg "" [list STRAND CELLS [dict create $cell $msg]]
}

# supply and bias sources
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

# output value from the truth table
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

# hold the side inputs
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

# Run each edge of the related pin in its own transient from the DC operating point of the
# state before it. With both edges in one transient, a2111oi_1's PMOS stack nodes, which settle
# only by leakage, made its A1-fall Y-rise delay up to 13% shorter.
proc strand::timing::arc_job {rec corner job arc slew load ext} {
    variable step_share; variable delay_floor; variable drive; variable window
    set th [thresholds $corner]
    set vdd [dict get $corner vdd]
    set x [dict get $arc related]; set o [dict get $arc pin]
    set R [ramp $corner $slew]
    set C [expr {$load * 1e-12}]
    # measured drive if any
    set rd $drive
    if {[dict exists $rec drive $o]} { set rd [dict get $rec drive $o] }
    lassign [edge_times $R $rd $C $ext] h W
    set t0 20e-12
    set t1 [expr {$t0 + $R}]
    set stop [expr {$t1 + $W}]
    # output after the rising edge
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
        # Stop the transient once the output is within 1% of VDD of its rail, so the window is
        # only a bound. Each transient saves its own vectors, since `delete all` clears the saves
        # with the breakpoint.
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
        # output's last value
        lappend lines "let $v = v($on)\[length(v($on)) - 1\]"
        foreach n [list $d $t $v] { lappend lines "echo \"R $job $n = \$&$n\"" }
        lappend lines "delete all"
        lappend lines "destroy all"
    }
    return [list $lines {cr cf tr tf v1 v2}]
}

# fill the arc deck
proc strand::timing::arc_deck {rec corner label saves joblines} {
    return [strand::runner::template arc_tran.sp [dict create \
        CELL [dict get $rec cell] LABEL $label MODELCARD [strand::runner::modelcard $corner] \
        NETLIST [string trim [dict get $rec text]] TEMP [dict get $corner temp] OPTIONS $strand::timing::options \
        SUPPLIES [supplies $rec $corner] INPUTS [input_sources $rec] \
        PORTNODES [portnodes $rec] OUT [node [lindex $saves end]] \
        SAVES [join [lmap s $saves {format "v(%s)" [node $s]}] " "] \
        JOBS [join $joblines \n]]]
}

# Split each group's items into decks, at least STRAND_JOBS in all and at most deck_max weighted
# jobs each. Returns {group items} pairs with the costliest deck first, so that the pool starts
# it first.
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

# cost of one job
proc strand::timing::weight {rec} {
    return [expr {max(0.2, [llength [dict get $rec devices]] / 10.0)}]
}

# Run ITEMS as deck jobs through the command prefixes GROUP, JOB, DECK, JUDGE and DESCRIBE. JOB
# returns {lines names} and JUDGE returns {hard why value}. A job with a reason runs again with
# its windows doubled, at most `extensions` times, and a hard reason fails the run at once.
# RUNOPTS go to the runner as they are, such as -nocache 1 for a bench.
proc strand::timing::run_jobs {corner items label prefix group job deck judge describe {deckkeys {}} {runopts {}}} {
    variable extensions
    set out [lrepeat [llength $items] {}]
    set pending {}
    for {set i 0} {$i < [llength $items]} {incr i} { lappend pending $i }
    for {set ext 0} {[llength $pending] > 0} {incr ext} {
        if {$ext > $extensions} {
            set failures {}
            foreach i $pending {
                set it [lindex $items $i]
                lappend failures [dict get $it rec cell] "[lindex $prefix 0]: [{*}$describe $it] did not trigger or settle after $extensions extensions: [dict get $it why]"
            }
            error "[lindex $prefix 0]: [llength $pending] transients did not trigger or settle after $extensions extensions, e.g. [lindex $failures 1]" \
                "" [strand::runner::failure_code $failures]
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
            lappend decks [dict merge [dict create name "[lindex $g 0] [lindex $g 1] $label ([llength $chunk] jobs, extension $ext)" \
                text [{*}$deck $rec [lindex $g 1] "$label, extension $ext" $joblines] jobs $jobs cell [dict get $rec cell]] $deckkeys]
            lappend deckitems $chunk
        }
        set res [strand::runner::run $decks -tolerant 1 -label "$label[expr {$ext ? " (extension $ext)" : ""}]" {*}$runopts]
        set next {}
        set hardfail {}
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
                    if {$hard} {
                        lappend hardfail [dict get $it rec cell] "[lindex $prefix 0]: [{*}$describe $it]: $why"
                        continue
                    }
                    lset items $i [dict replace $it why $why]
                    lappend next $i
                    continue
                }
                lset out $i $value
            }
        }

        # hard faults end the run
        if {[llength $hardfail] > 0} {
            error [lindex $hardfail 1] "" [strand::runner::failure_code $hardfail]
        }
        set pending $next
    }
    return $out
}

# Simulate arc points. Returns one dict of the four table entries (ns) a point.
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

# judge one arc job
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

# max_capacitance

# Control lines that bisect inside ngspice for the load at which the slowest of EDGES reaches
# default_max_transition at the least slew. EDGES holds {from to dir} triples, each a ramp of
# the input node INPUT from FROM to TO volts that moves the output node OUTPUT in DIR, rise or
# fall. The job prints the last bracket and the transitions at its ends. Returns {lines names}.
proc strand::timing::bisection {corner job input output edges} {
    variable step_share; variable delay_floor; variable settle_floor; variable drive; variable window; variable gain
    variable cap_lo; variable cap_hi; variable cap_steps; variable min_slew
    set th [thresholds $corner]
    set vdd [dict get $corner vdd]
    set R [ramp $corner $min_slew]
    set target [expr {[dict get $corner header default_max_transition] * 1e-9 * [dict get $th derate]}]
    set measure [dict create \
        rise "trig v($output) val=[num [expr {[dict get $th lo_rise] * $vdd}]] rise=1 targ v($output) val=[num [expr {[dict get $th hi_rise] * $vdd}]] rise=1" \
        fall "trig v($output) val=[num [expr {[dict get $th hi_fall] * $vdd}]] fall=1 targ v($output) val=[num [expr {[dict get $th lo_fall] * $vdd}]] fall=1"]
    set lines [list "let lo = ln([num [expr {$cap_lo * 1e-12}]])" "let hi = ln([num [expr {$cap_hi * 1e-12}]])" \
        "let tlo = 0" "let thi = 0" "let k = 0" \
        "while k < $cap_steps" \
        "  let cm = exp((lo + hi) / 2)" \
        "  let w = [num $window] * ([num $settle_floor] + [num $drive] * cm)" \
        "  let t1 = 20e-12 + [num $R]" "  let tstop = t1 + w" \
        "  let h = [num $step_share] * ([num $delay_floor] + [num $drive] * cm + [num [expr {$R / $gain}]])" \
        "  alter cload = \$&cm"]

    # one transient an edge
    set count 0
    foreach {from to dir} $edges {
        incr count
        lappend lines "  alter @vi_$input\[pwl\] = \[ 0 $from 20e-12 $from \$&t1 $to \]" \
            "  tran \$&h \$&tstop 0 \$&h" \
            "  meas tran s1 [dict get $measure $dir]" \
            "  set s$count = \"\$&s1\"" \
            "  destroy all"
    }

    # halve the bracket at the slowest edge
    lappend lines "  let s = \$s1"
    for {set i 2} {$i <= $count} {incr i} { lappend lines "  if \$s$i > s" "    let s = \$s$i" "  end" }
    lappend lines \
        "  if s > [num $target]" "    let hi = (lo + hi) / 2" "    let thi = s" \
        "  else" "    let lo = (lo + hi) / 2" "    let tlo = s" "  end" \
        "  let k = k + 1" \
        "end" \
        "let clo = exp(lo)" "let chi = exp(hi)"
    set names {clo chi tlo thi}
    foreach name $names { lappend lines "echo \"R $job $name = \$&$name\"" }
    return [list $lines $names]
}

# The load (pF) at which the transition reaches TARGET (s), interpolated in the last bracket M
# of a bisection. WHAT names the output where the bracket does not hold that transition.
proc strand::timing::bracket_load {cell what target m} {
    set tlo [dict get $m tlo]; set thi [dict get $m thi]
    if {$thi == 0} { cell_error $cell "timing: $what: the output transition stays below default_max_transition up to the bracket's top load" }
    if {$tlo == 0} { cell_error $cell "timing: $what: the output transition exceeds default_max_transition at the bracket's least load" }
    set clo [dict get $m clo]; set chi [dict get $m chi]
    set c [expr {$clo + ($chi - $clo) * ($target - $tlo) / ($thi - $tlo)}]
    return [expr {$c * 1e12}]
}

# Bisect for the load at which the slower output transition of an arc, over both edges of its
# related pin, reaches default_max_transition.
proc strand::timing::maxcap_job {rec corner job arc} {
    set vdd [dict get $corner vdd]
    set x [dict get $arc related]; set o [dict get $arc pin]
    set first [outval $rec $o [dict get $arc state] $x 1]
    set edges [list 0 $vdd [expr {$first ? "rise" : "fall"}] $vdd 0 [expr {$first ? "fall" : "rise"}]]
    set lines [side_alters $rec $corner [dict get $arc state] $x]
    lassign [bisection $corner $job [node $x] [node $o] $edges] bisect names
    lappend lines {*}$bisect
    return [list $lines $names]
}

# bisected load of every arc
proc strand::timing::max_capacitance {recs corner} {
    set built [maxcap_decks $recs $corner]
    return [maxcap_collect $corner $built [strand::runner::run [lindex $built 0] -label max_capacitance]]
}

proc strand::timing::maxcap_decks {recs corner} {
    set decks {}; set items {}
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
        lappend decks [dict create name "[dict get $rec cell] $pin max_capacitance" jobs $jobs cell [dict get $rec cell] \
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
            dict set out $cell $a [bracket_load $cell "$cell arc $a" $target [dict get $r a$a]]
        }
    }
    return $out
}

# the tables

proc strand::timing::key {x1 x2} { return [format "%.9g %.9g" $x1 $x2] }

# entrywise largest of tables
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

# Returns RECS with pincap, max_capacitance, drive, groups, tables, probes and left_out added.
proc strand::timing::run {recs corner} {
    set limits [loads $recs $corner]
    set recs [dict get $limits recs]
    set groups [initial_groups $recs $corner [dict get $limits mc]]
    set have [dict create]
    set groups [refine $corner $groups have]
    fill_states $corner $groups have
    return [write_tables $recs $groups $have]
}

# Pin capacitance and max_capacitance. Flip-flops take decks of their own beside the
# combinational cells', whose decks are as for a list of those cells alone.
proc strand::timing::loads {recs corner} {
    set plain [lmap rec $recs {expr {[dict exists $rec sequential] ? [continue] : $rec}}]
    set seq [lmap rec $recs {expr {[dict exists $rec sequential] ? $rec : [continue]}}]
    set have_pc 1
    foreach rec $plain { if {![dict exists $rec pincap]} { set have_pc 0 } }
    set bp [expr {$have_pc ? [list {} {}] : [pincap_decks $plain $corner]}]
    set bm [maxcap_decks $plain $corner]

    # flip-flops
    set seqpc [lmap rec $seq {expr {[dict exists $rec pincap] ? [continue] : $rec}}]
    set bsp [expr {[llength $seqpc] > 0 ? [seq_pincap_decks $seqpc $corner] : [list {} {}]}]
    set bsm [seq_maxcap_decks $seq $corner]

    set parts [list [lindex $bp 0] [lindex $bm 0] [lindex $bsp 0] [lindex $bsm 0]]
    set measured [expr {!$have_pc || [llength $seqpc] > 0}]
    set res [strand::runner::run [concat {*}$parts] -label [expr {$measured ? "pin capacitance and max_capacitance" : "max_capacitance"}]]
    set pieces {}
    set at 0
    foreach part $parts {
        lappend pieces [lrange $res $at [expr {$at + [llength $part] - 1}]]
        incr at [llength $part]
    }
    lassign $pieces rp rm rsp rsm
    set pc [dict create]
    foreach rec $recs {
        if {[dict exists $rec pincap] && ([dict exists $rec sequential] || $have_pc)} { dict set pc [dict get $rec cell] [dict get $rec pincap] }
    }
    if {!$have_pc} { set pc [dict merge $pc [pincap_collect $corner $bp $rp]] }
    if {[llength $seqpc] > 0} { set pc [dict merge $pc [seq_pincap_collect $corner $bsp $rsp]] }
    set mc [dict merge [maxcap_collect $corner $bm $rm] [seq_maxcap_collect $corner $bsm $rsm]]

    set out {}
    foreach rec $recs {
        set outcap [expr {[dict exists $rec sequential] ? [seq_outcaps $rec $mc] : [outcaps $rec $mc]}]
        lappend out [dict merge $rec [dict create pincap [dict get $pc [dict get $rec cell]] \
            max_capacitance $outcap drive [drives $corner $outcap]]]
    }
    return [dict create recs $out mc $mc]
}

# One group per related pin, output and sense. Its slowest state is the one whose transition
# reaches default_max_transition at the least load.
proc strand::timing::initial_groups {recs corner mc} {
    variable points; variable min_slew; variable min_load; variable grid
    set maxtr [dict get $corner header default_max_transition]
    set out {}
    foreach rec $recs {
        if {[dict exists $rec sequential]} {
            lappend out {*}[seq_groups $rec $corner $mc]
            continue
        }
        set cell [dict get $rec cell]
        set arcs [dict get $rec arcs]
        set byg [dict create]
        for {set a 0} {$a < [llength $arcs]} {incr a} {
            set arc [lindex $arcs $a]
            dict lappend byg [list [dict get $arc related] [dict get $arc pin] [dict get $arc sense]] $a
        }
        dict for {g idxs} $byg {
            set slow [lindex $idxs 0]
            foreach a $idxs { if {[dict get $mc $cell $a] < [dict get $mc $cell $slow]} { set slow $a } }
            set cap [dict get $rec max_capacitance [lindex $g 1]]
            if {[dict size $grid] > 0} {
                set i1 [dict get $grid index_1]; set i2 [dict get $grid index_2]
            } else {
                set i1 [strand::grid::geometric $min_slew $maxtr $points]
                set i2 [strand::grid::geometric $min_load $cap $points]
            }
            lappend out [dict create rec $rec cell $cell related [lindex $g 0] pin [lindex $g 1] sense [lindex $g 2] \
                arcs $idxs slow $slow index_1 $i1 index_2 $i2 done 0 worst 0.0 full 0 probes {}]
        }
    }
    return $out
}

# One point of a group's arc A. A flip-flop's arc is a pair of its rise and fall states.
proc strand::timing::point {group a x1 x2} {
    set rec [dict get $group rec]
    if {[dict exists $group sequential]} {
        return [dict create rec $rec pin [dict get $group pin] pair [dict get $group pairs $a] slew $x1 load $x2]
    }
    return [dict create rec $rec arc [lindex [dict get $rec arcs] $a] slew $x1 load $x2]
}

# points still to simulate
proc strand::timing::missing {group have} {
    set cell [dict get $group cell]
    set pts {}; set tags {}
    foreach a [dict get $group arcs] {
        foreach x1 [dict get $group index_1] {
            foreach x2 [dict get $group index_2] {
                if {[dict exists $have "$cell,$a" [key $x1 $x2]]} continue
                lappend pts [point $group $a $x1 $x2]
                lappend tags [list $cell $a $x1 $x2]
            }
        }
    }
    return [list $pts $tags]
}

# Simulate and keep results. Flip-flop points run after the others, in decks of their own.
proc strand::timing::gather {corner pts tags label havevar} {
    upvar 1 $havevar have
    set plain {}; set plaintags {}; set seq {}; set seqtags {}
    foreach p $pts t $tags {
        if {[dict exists $p pair]} {
            lappend seq $p; lappend seqtags $t
        } else {
            lappend plain $p; lappend plaintags $t
        }
    }
    if {[llength $plain] > 0} {
        foreach t $plaintags r [simulate $corner $plain $label] {
            lassign $t cell a x1 x2
            dict set have "$cell,$a" [key $x1 $x2] $r
        }
    }
    if {[llength $seq] > 0} {
        foreach t $seqtags r [seq_simulate $corner $seq $label] {
            lassign $t cell a x1 x2
            dict set have "$cell,$a" [key $x1 $x2] $r
        }
    }
}

# Simulate every state at every index point in each round, not only the slowest, since the
# points that refinement adds stay in the index and no round is left after the last to fill them.
proc strand::timing::refine {corner groups havevar} {
    upvar 1 $havevar have
    set first 1
    while 1 {
        set pts {}; set tags {}
        foreach gr $groups {
            lassign [missing $gr $have] p t
            lappend pts {*}$p; lappend tags {*}$t
            if {[dict get $gr done]} continue
            set cell [dict get $gr cell]
            set a [dict get $gr slow]
            foreach p [strand::grid::probes [dict get $gr index_1] [dict get $gr index_2]] {
                if {[dict exists $have "$cell,$a" [key [dict get $p x1] [dict get $p x2]]]} continue
                lappend pts [point $gr $a [dict get $p x1] [dict get $p x2]]
                lappend tags [list $cell $a [dict get $p x1] [dict get $p x2]]
            }
        }
        gather $corner $pts $tags [expr {$first ? "grid and probes" : "refinement"}] have
        set first 0

        # judge each open group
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

# judge one group's probes
proc strand::timing::judge_group {gr have} {
    set kinds {cell_rise cell_fall rise_transition fall_transition}
    set cell [dict get $gr cell]; set a [dict get $gr slow]
    set i1 [dict get $gr index_1]; set i2 [dict get $gr index_2]
    set tables [dict create]
    foreach k $kinds {
        dict set tables $k [lmap x1 $i1 {lmap x2 $i2 {dict get $have "$cell,$a" [key $x1 $x2] $k}}]
    }
    set probes [strand::grid::probes $i1 $i2]
    set meas [lmap p $probes {dict get $have "$cell,$a" [key [dict get $p x1] [dict get $p x2]]}]
    set j [strand::grid::judge $i1 $i2 $tables $probes $meas]
    dict lappend gr probes {*}[lmap p $probes {list [dict get $p x1] [dict get $p x2]}]
    set s1 [dict get $j split1]; set s2 [dict get $j split2]
    if {[dict size $s1] == 0 && [dict size $s2] == 0} {
        dict set gr done 1
        dict set gr worst [dict get $j worst]
        return $gr
    }
    lassign [strand::grid::split $i1 $s1] n1 new1 full1
    lassign [strand::grid::split $i2 $s2] n2 new2 full2

    # Stop refining once both axes that miss are full. The group then stays in the library only
    # if its probes are within the bound.
    if {[llength $n1] == [llength $i1] && [llength $n2] == [llength $i2]} {
        dict set gr done 1
        dict set gr full 1
        dict set gr worst [dict get $j worst]
        return $gr
    }
    dict set gr index_1 $n1; dict set gr index_2 $n2
    return $gr
}

# fill every state
proc strand::timing::fill_states {corner groups havevar} {
    upvar 1 $havevar have
    set pts {}; set tags {}
    foreach gr $groups {
        lassign [missing $gr $have] p t
        lappend pts {*}$p; lappend tags {*}$t
    }
    gather $corner $pts $tags "refined grid" have
}

# Write one table per state with its when, and one per group without when that holds the
# largest entries over its states.
proc strand::timing::write_tables {recs groups have} {
    set kinds {cell_rise cell_fall rise_transition fall_transition}
    set out {}
    foreach r $recs {
        set cell [dict get $r cell]
        set tables {}; set summary {}; set probes {}; set left {}
        foreach gr $groups {
            if {[dict get $gr cell] ne $cell} continue
            if {[dict exists $gr sequential]} {
                lassign [seq_tables $gr $have] s p l t
                lappend summary $s; lappend probes $p; lappend left {*}$l; lappend tables {*}$t
                continue
            }
            set rec [dict get $gr rec]
            set i1 [dict get $gr index_1]; set i2 [dict get $gr index_2]
            set gname "[dict get $gr related]->[dict get $gr pin] [dict get $gr sense]"
            lappend summary [dict create related [dict get $gr related] pin [dict get $gr pin] sense [dict get $gr sense] \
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
                set t [dict create related [dict get $arc related] pin [dict get $arc pin] sense [dict get $arc sense] \
                    when [dict get $arc when] sdf_cond [dict get $arc sdf_cond] index_1 $i1 index_2 $i2]
                foreach k $kinds {
                    set tab [lmap x1 $i1 {lmap x2 $i2 {dict get $have "$cell,$a" [key $x1 $x2] $k}}]
                    dict set t $k $tab
                    dict lappend per $k $tab
                }

                # Skip the per-state table of an input with no side inputs, whose group without
                # when is its only table.
                if {[dict get $arc when] ne ""} { lappend tables $t }
            }
            set t [dict create related [dict get $gr related] pin [dict get $gr pin] sense [dict get $gr sense] \
                when "" sdf_cond "" index_1 $i1 index_2 $i2]
            foreach k $kinds { dict set t $k [largest [dict get $per $k]] }
            lappend tables $t
        }
        dict set r groups $summary
        dict set r tables $tables
        dict set r probes $probes
        dict set r left_out $left
        lappend out $r
    }
    return $out
}
