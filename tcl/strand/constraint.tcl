namespace eval strand::constraint {
    # grid points a side to start and at most
    variable points 4
    variable max_points 8

    # A bracket starts this far either side of the neighbouring point's result, and is widened
    # once to the margin either side of the clock edge.
    variable near 200e-12
    variable margin 1.5e-9

    # bisection stops, seconds
    variable resolution 0.25e-12
    variable probe_resolution 1e-12

    # A step passes when Q reaches the captured level with a delay at most this share of the
    # settled data's, and stays within the settle band of VDD to the end of its window.
    variable pushout 1.10
    variable settle_band 0.1

    # transient step and Q's load
    variable step 5e-12
    variable load 0.0005

    # A pulse is searched between these widths, and its reference is the widest.
    variable pulse_least 1e-12
    variable pulse_widest 3e-9
}

# next_state at the data vector STATE (a dict over the data inputs) and stored value IQ
proc strand::constraint::capture {rec state iq} {
    return [strand::arcs::next $rec [lmap x [dict get $rec data] {dict get $state $x}] $iq]
}

# Every search chain of a flip-flop: one a constraint arc, kind and side state. A chain fixes the
# data before and after its edge, the level Q captures, and the clock level and stored value of
# its operating points.
proc strand::constraint::chains {rec} {
    foreach k {seq_arcs data clock next_state storage} {
        if {![dict exists $rec $k]} { error "constraint: the record has no $k (run the sequential round first)" }
    }
    set cell [dict get $rec cell]
    set nd [llength [dict get $rec data]]
    for {set v 0} {$v < (1 << $nd)} {incr v} {
        set bits [strand::logic::bits $v $nd]
        if {[strand::arcs::next $rec $bits 0] != [strand::arcs::next $rec $bits 1]} {
            error "constraint: $cell: next_state depends on IQ, which the searches do not build"
        }
    }
    set out {}
    foreach arc [dict get $rec seq_arcs] {
        set type [dict get $arc type]
        if {[string match setup_* $type] || [string match hold_* $type]} {
            set x [dict get $arc pin]
            foreach kind {rise_constraint fall_constraint} {
                set from [expr {$kind eq "rise_constraint" ? 0 : 1}]
                foreach side [dict get $arc states] {
                    set old [dict replace $side $x $from]
                    set new [dict replace $side $x [expr {1 - $from}]]
                    set old [dict create {*}[concat {*}[lmap d [dict get $rec data] {list $d [dict get $old $d]}]]]
                    set new [dict create {*}[concat {*}[lmap d [dict get $rec data] {list $d [dict get $new $d]}]]]
                    set q [capture $rec [expr {[string match setup_* $type] ? $new : $old}] 0]
                    lappend out [dict create type $type pin $x kind $kind side $side old $old new $new \
                        captured $q level 0 stored [expr {1 - $q}]]
                }
            }
        } elseif {$type eq "min_pulse_width"} {
            # one capture of each output edge
            foreach kind {rise_constraint fall_constraint} {
                set level [expr {$kind eq "rise_constraint" ? 0 : 1}]
                foreach want {0 1} {
                    foreach m [dict get $arc states] {
                        if {[dict get $m stored] != $want} continue
                        set new [dict get $m data]
                        lappend out [dict create type $type pin [dict get $rec clock] kind $kind side [dict create stored $want] \
                            old $new new $new captured [capture $rec $new $want] level $level stored $want]
                        break
                    }
                }
            }
        }
    }
    return $out
}

# chain name for messages
proc strand::constraint::chain_text {rec chain} {
    set side [dict get $chain side]
    set w [expr {[dict exists $side stored] ? "IQ=[dict get $side stored] [strand::arcs::when [dict get $chain new]]" : [strand::arcs::when $side]}]
    return "[dict get $rec cell] [dict get $chain type] [dict get $chain pin] [dict get $chain kind] \"$w\""
}

proc strand::constraint::num {x} { return [format %.6g $x] }

# Control lines of one step at the offset or width held in the vector `t`. They leave `pass` at
# 1 or 0 and print the step's P or F line.
proc strand::constraint::step_lines {rec corner chain job {checked 0}} {
    variable step
    variable settle_band
    set vdd [dict get $corner vdd]
    set th [strand::timing::thresholds $corner]
    set q [strand::timing::node [lindex [dict get $rec outputs] 0]]
    set ck [strand::timing::node [dict get $rec clock]]
    set up [dict get $chain captured]
    set dir [expr {$up ? "rise" : "fall"}]
    set vout [num [expr {[dict get $th [expr {$up ? "out_rise" : "out_fall"}]] * $vdd}]]
    set vin [num [expr {[dict get $th in_rise] * $vdd}]]
    set band [expr {$settle_band * $vdd}]
    set near [num [expr {$up ? $vdd - $band : $band}]]
    set lines [waveform_lines $rec $corner $chain t]
    lappend lines "tran [num $step] \$&stop"
    if {$checked} {
        lappend lines "let tend = time\[length(time) - 1\]" \
            "if tend < \$&stop - 1e-15" "  echo \"X $job \$&k = \$&tend\"" "end"
    }
    lappend lines "let qend = v($q)\[length(v($q)) - 1\]" \
        "set cap = 0"
    if {$up} { lappend lines "if qend > $near" } else { lappend lines "if qend < $near" }
    # Q stands exactly at the band's edge where it first reaches it, so the stay check starts 1 ps
    # later. From that instant itself the extreme is the edge, and the comparison with the band
    # falls either way on rounding alone.
    lappend lines "  meas tran dly trig v($ck) val=$vin rise=1 targ v($q) val=$vout $dir=1" \
        "  meas tran tq when v($q)=$near $dir=1" \
        "  let tqa = tq + 1e-12" \
        "  meas tran qx [expr {$up ? "min" : "max"}] v($q) from=\$&tqa to=\$&stop" \
        "  set dv = \"\$&dly\"" "  set xv = \"\$&qx\"" "  set cap = 1" \
        "end" \
        "destroy all" \
        "let pass = 0" \
        "if \$cap = 1" \
        "  if \$dv <= lim" \
        "    if \$xv [expr {$up ? ">" : "<"}] $near" \
        "      let pass = 1" \
        "    end" \
        "  end" \
        "end" \
        "if pass = 1" \
        "  echo \"P $job \$&k = \$&t \$dv\"" \
        "else" \
        "  if \$cap = 1" \
        "    echo \"F $job \$&k = \$&t \$dv\"" \
        "  else" \
        "    echo \"F $job \$&k = \$&t\"" \
        "  end" \
        "end" \
        "let k = k + 1"
    return $lines
}

# alter lines of the clock and the searched input for the vector named VAR, or the reference
# where VAR is empty
proc strand::constraint::waveform_lines {rec corner chain var} {
    variable margin
    variable pulse_widest
    set vdd [dict get $corner vdd]
    set ck [strand::timing::node [dict get $rec clock]]
    set RC [dict get $chain rclk]
    set T0 [dict get $chain t0]
    set lines {}
    switch -glob -- [dict get $chain type] {
        setup_* - hold_* {
            set x [strand::timing::node [dict get $chain pin]]
            set RD [dict get $chain rdata]
            set from [expr {[dict get $chain old [dict get $chain pin]] ? $vdd : 0}]
            set to [expr {$vdd - $from}]
            lappend lines "alter @vi_$ck\[pwl\] = \[ 0 0 [num [expr {$T0 - $RC / 2}]] 0 [num [expr {$T0 + $RC / 2}]] $vdd \]"
            if {$var eq ""} {
                # settled: setup's new data or hold's old data throughout
                set v [expr {[string match setup_* [dict get $chain type]] ? $to : $from}]
                lappend lines "alter @vi_$x\[pwl\] = \[ 0 $v 1 $v \]"
            } else {
                set sign [expr {[string match setup_* [dict get $chain type]] ? "-" : "+"}]
                lappend lines "let d0 = [num $T0] $sign $var - [num [expr {$RD / 2}]]" "let d1 = d0 + [num $RD]" \
                    "alter @vi_$x\[pwl\] = \[ 0 $from \$&d0 $from \$&d1 $to \]"
            }
        }
        min_pulse_width {
            # The pulse's edges cross half VDD at T0 and T0 + width with the ramp's slope. A
            # pulse narrower than its ramp is a triangle that does not reach the rail, with a top of 0.1 ps, since ngspice prints a vector to six digits.
            set w [expr {$var eq "" ? [num $pulse_widest] : $var}]
            set lo [expr {[dict get $chain level] ? $vdd : 0}]
            set sign [expr {[dict get $chain level] ? "-" : "+"}]
            lappend lines "let pw = $w" \
                "let pk = 0.5 + pw / [num [expr {2 * $RC}]]" \
                "if pk > 1" "  let pk = 1" "end" \
                "let p0 = [num [expr {$T0 - $RC / 2}]]" \
                "let p1 = p0 + [num $RC] * pk" \
                "let p2 = [num [expr {$T0 + $RC / 2}]] + pw - [num $RC] * pk" \
                "if p2 < p1 + 1e-13" "  let p2 = p1 + 1e-13" "end" \
                "let p3 = [num [expr {$T0 + $RC / 2}]] + pw" \
                "let vp = $lo $sign [num $vdd] * pk" \
                "alter @vi_$ck\[pwl\] = \[ 0 $lo \$&p0 $lo \$&p1 \$&vp \$&p2 \$&vp \$&p3 $lo \]"
        }
    }
    return $lines
}

# Timing of one point: the clock's half-VDD crossing, the ramps and the window before the
# reference delay's share.
proc strand::constraint::point {corner chain slew1 slew2} {
    variable margin
    variable pulse_widest
    set RC [strand::timing::ramp $corner $slew1]
    set RD [expr {$slew2 eq "" ? 0.0 : [strand::timing::ramp $corner $slew2]}]
    set T0 [expr {100e-12 + max($margin + $RD / 2, $RC / 2)}]
    if {[dict get $chain type] eq "min_pulse_width"} {
        set win [expr {$T0 + $pulse_widest + $RC}]
    } else {
        set win [expr {$T0 + $margin + $RD / 2 + $RC / 2}]
    }
    return [dict replace $chain rclk $RC rdata $RD t0 $T0 window $win slew1 $slew1 slew2 $slew2]
}

# Control lines of one job: the reference where NEWREF, the bracket's ends, widened once where
# they do not pass and fail, and the bisection. CENTRE is the bracket's middle, empty for the
# widest bracket, or `prev` for the result of the job before in the deck. With CHECKED each step
# prints where its transient ended short of its stop.
proc strand::constraint::job_lines {rec corner chain job centre newref res {checked 0}} {
    variable near
    variable margin
    variable pushout
    variable step
    variable pulse_least
    variable pulse_widest
    set q [strand::timing::node [lindex [dict get $rec outputs] 0]]
    set ck [strand::timing::node [dict get $rec clock]]
    set vdd [dict get $corner vdd]
    set th [strand::timing::thresholds $corner]
    set up [dict get $chain captured]
    set dir [expr {$up ? "rise" : "fall"}]
    set vout [num [expr {[dict get $th [expr {$up ? "out_rise" : "out_fall"}]] * $vdd}]]
    set vin [num [expr {[dict get $th in_rise] * $vdd}]]
    set pulse [expr {[dict get $chain type] eq "min_pulse_width"}]
    set least [expr {$pulse ? $pulse_least : -$margin}]
    set most [expr {$pulse ? $pulse_widest : $margin}]

    set lines {}
    if {$newref} {
        lappend lines {*}[waveform_lines $rec $corner $chain ""] \
            "tran [num $step] [num [expr {[dict get $chain window] + 2e-9}]]" \
            "meas tran ref trig v($ck) val=$vin rise=1 targ v($q) val=$vout $dir=1" \
            "set refv = \"\$&ref\"" \
            "destroy all" \
            "let lim = [num $pushout] * \$refv"
    }
    lappend lines "echo \"R $job ref = \$refv\"" \
        "let stop = [num [dict get $chain window]] + 3 * \$refv" \
        "let k = 0"
    if {$centre eq ""} {
        lappend lines "let lo = [num $least]" "let hi = [num $most]"
    } else {
        lappend lines "let lo = $centre - [num $near]" "let hi = $centre + [num $near]" \
            "if lo < [num $least]" "  let lo = [num $least]" "end" \
            "if hi > [num $most]" "  let hi = [num $most]" "end"
    }

    # ends
    set ends {}
    lappend ends "let t = hi" {*}[step_lines $rec $corner $chain $job $checked] "let hipass = pass" \
        "let t = lo" {*}[step_lines $rec $corner $chain $job $checked] "let lopass = pass"
    lappend lines {*}$ends "let ok = 0" \
        "if hipass = 1" "  if lopass = 0" "    let ok = 1" "  end" "end" \
        "if ok = 0" \
        "  let wide = 0" \
        "  if lo <= [num $least]" "    if hi >= [num $most]" "      let wide = 1" "    end" "  end" \
        "  if wide = 0" \
        "    let lo = [num $least]" "    let hi = [num $most]"
    foreach l $ends { lappend lines "    $l" }
    lappend lines "    if hipass = 1" "      if lopass = 0" "        let ok = 1" "      end" "    end" \
        "  end" \
        "end"

    # bisection
    lappend lines "if ok = 1" \
        "  while hi - lo > [num $res]" \
        "    let t = (lo + hi) / 2"
    foreach l [step_lines $rec $corner $chain $job $checked] { lappend lines "    $l" }
    lappend lines "    if pass = 1" "      let hi = t" "    else" "      let lo = t" "    end" \
        "  end" \
        "  let prev = hi" \
        "end" \
        "echo \"R $job bracket = \$&ok\"" \
        "echo \"R $job value = \$&hi\"" \
        "echo \"R $job lo = \$&lo\""
    return $lines
}

# One deck of a chain's points, in order. JOBS is a list of dicts: point (slew1 slew2), centre
# (a number, or empty to chain from the job before), res. With CHECKED each step prints where its
# transient ended short of its stop, and the parser then takes ngspice's giving up on a last step.
proc strand::constraint::deck {rec corner chain jobs label {checked 0}} {
    set lines [list "let prev = 0"]
    set names [dict create]
    set last ""
    set n 0
    foreach j $jobs {
        lassign [dict get $j point] s1 s2
        set c [point $corner $chain $s1 $s2]
        set job j$n
        set centre [dict get $j centre]
        if {$centre eq "prev"} { set centre prev } elseif {$centre ne ""} { set centre [num $centre] }
        lappend lines {*}[job_lines $rec $corner $c $job $centre [expr {$s1 ne $last || $centre ne "prev"}] [dict get $j res] $checked]
        set last $s1
        dict set names $job {ref bracket value lo}
        incr n
    }
    set d [deck_text $rec $corner $chain $lines $names $label]
    if {$checked} { dict set d checked 1 }
    return $d
}

# The deck around control LINES: the stored value's .nodeset, the side inputs held, Q loaded.
proc strand::constraint::deck_text {rec corner chain lines names label} {
    variable load
    set vdd [dict get $corner vdd]
    set cell [dict get $rec cell]
    set storage [dict get $rec storage [dict get $chain level] [dict get $chain stored]]
    set nodesets [lmap {node l} $storage {format ".nodeset v(xdut.%s)=%s" [string tolower $node] [expr {$l ? $vdd : 0}]}]

    # side inputs
    set side {}
    foreach pin [dict get $rec inputs] {
        if {$pin eq [dict get $rec clock] || $pin eq [dict get $chain pin]} continue
        set v [expr {[dict get $chain new $pin] ? $vdd : 0}]
        lappend side "alter @vi_[strand::timing::node $pin]\[pwl\] = \[ 0 $v 1 $v \]"
    }
    set saves [lmap p [concat [dict get $rec inputs] [lindex [dict get $rec outputs] 0]] {format "v(%s)" [strand::timing::node $p]}]
    set text [strand::runner::template constraint_tran.sp [dict create \
        CELL $cell LABEL $label MODELCARD [strand::runner::modelcard $corner] \
        NETLIST [string trim [dict get $rec text]] TEMP [dict get $corner temp] \
        SUPPLIES [strand::timing::supplies $rec $corner] INPUTS [strand::timing::input_sources $rec] \
        PORTNODES [strand::timing::portnodes $rec] OUT [strand::timing::node [lindex [dict get $rec outputs] 0]] \
        LOAD [num [expr {$load * 1e-12}]] NODESETS [join $nodesets \n] \
        JOBS [join [concat [list "save [join $saves]"] $side $lines] \n]]]
    return [dict create name "$cell $label" text $text jobs $names cell $cell constraint 1]
}

# Check one job's result and return its value in ns. The written value must have passed and
# a step at most the resolution below it failed, and the bracket's ends must have passed and
# failed.
proc strand::constraint::judge {what r res} {
    foreach k {ref bracket value lo steps} {
        if {![dict exists $r $k]} { error "constraint: $what: the result has no $k" }
    }
    if {[dict get $r bracket] != 1} {
        set ends [lmap st [lrange [dict get $r steps] 0 3] {format "%s at %.4g ps" [expr {[lindex $st 1] ? "pass" : "fail"}] [expr {[lindex $st 2] * 1e12}]}]
        error "constraint: $what: the bracket's ends do not pass and fail ([join $ends {, }])"
    }
    set value [dict get $r value]
    set lo [dict get $r lo]
    if {$value - $lo > $res * 1.001} { error "constraint: $what: the bracket stopped [format %.4g [expr {($value - $lo) * 1e12}]] ps wide" }
    # A pass below a failure means the criterion is not monotone in the offset, and the search
    # may have stopped at either side.
    foreach a [dict get $r steps] {
        if {![lindex $a 1]} continue
        foreach b [dict get $r steps] {
            if {[lindex $b 1] || [lindex $b 2] <= [lindex $a 2]} continue
            error "constraint: $what: not monotone: step [lindex $a 0] passes at [format %.4g [expr {[lindex $a 2] * 1e12}]] ps below step [lindex $b 0], which fails at [format %.4g [expr {[lindex $b 2] * 1e12}]] ps"
        }
    }
    set passed 0
    set failed 0
    foreach st [dict get $r steps] {
        lassign $st k pass t
        if {$pass && abs($t - $value) <= 1e-18 + 1e-9 * abs($value)} { set passed 1 }
        if {!$pass && $t < $value && $value - $t <= $res * 1.001} { set failed 1 }
    }
    if {!$passed} { error "constraint: $what: no step passed at the written value [format %.4g [expr {$value * 1e12}]] ps" }
    if {!$failed} { error "constraint: $what: no step failed within [format %.3g [expr {$res * 1e12}]] ps below [format %.4g [expr {$value * 1e12}]] ps" }
    return [expr {$value * 1e9}]
}

# point key
proc strand::constraint::key {s1 s2} { return [format "%.9g %.9g" $s1 [expr {$s2 eq "" ? 0 : $s2}]] }

# A chain's table on the index, from its measured values. A one-axis table is a column, a
# row of one value a point.
proc strand::constraint::table {values c i1 i2} {
    if {[llength $i2] == 0} { return [lmap s1 $i1 {list [dict get $values $c [key $s1 ""]]}] }
    return [lmap s1 $i1 {lmap s2 $i2 {dict get $values $c [key $s1 $s2]}}]
}

# Interpolate a table bilinearly, or linearly on a one-axis index.
proc strand::constraint::interpolate {i1 i2 table s1 s2} {
    if {[llength $i2] == 0} {
        return [strand::grid::bilinear $i1 {0 1} [lmap row $table {list [lindex $row 0] [lindex $row 0]}] $s1 0]
    }
    return [strand::grid::bilinear $i1 $i2 $table $s1 $s2]
}

# Run the decks of SPECS, each {chain-index jobs label}, and keep every value in VALUES.
proc strand::constraint::measure {rec corner chains specs label valuesvar} {
    upvar 1 $valuesvar values
    if {[llength $specs] == 0} return
    set decks {}
    foreach s $specs {
        lassign $s c jobs what
        lappend decks [deck $rec $corner [lindex $chains $c] $jobs $what]
    }
    set res [strand::runner::run $decks -label $label -tolerant 1]

    # ngspice gives up with "Timestep too small" where a step's last time point falls a few units
    # in the last place short of its stop, which sdfxtp_1's hold decks at 100 C meet about once
    # a deck. Such a deck runs once more with each step printing where its transient ended, and
    # is taken whole where every step reached its stop. Any other failure leaves the cell out.
    set again {}
    for {set i 0} {$i < [llength $res]} {incr i} {
        if {![dict exists [lindex $res $i] __error__]} continue
        set msg [dict get [lindex $res $i] __error__]
        if {![string match "*Timestep too small*" $msg]} { strand::timing::cell_error [dict get $rec cell] $msg }
        lappend again $i
    }
    if {[llength $again] > 0} {
        set redecks {}
        foreach i $again {
            lassign [lindex $specs $i] c jobs what
            lappend redecks [deck $rec $corner [lindex $chains $c] $jobs $what 1]
        }
        foreach i $again r [strand::runner::run $redecks -label "$label, steps checked to their stop"] { lset res $i $r }
    }
    foreach s $specs r $res {
        lassign $s c jobs
        set n 0
        foreach j $jobs {
            lassign [dict get $j point] s1 s2
            set what "[chain_text $rec [lindex $chains $c]] at [expr {[dict get $j centre] eq "" || [dict get $j centre] eq "prev" ? "grid point" : "point"}] CLK [format %.4g $s1] ns[expr {$s2 eq "" ? "" : ", [dict get [lindex $chains $c] pin] [format %.4g $s2] ns"}]"
            if {[catch {judge $what [dict get $r j$n] [dict get $j res]} v]} { strand::timing::cell_error [dict get $rec cell] $v }

            # A probe stands for the middle of its last bracket, since its value is compared and
            # never written.
            if {[dict get $j res] > $strand::constraint::resolution} {
                set v [expr {($v + 1e9 * [dict get $r j$n lo]) / 2.0}]
            }
            dict set values $c [key $s1 $s2] $v
            incr n
        }
    }
}

# The constraint tables of a flip-flop, each entry the largest over its side states, on a grid
# of clock slew by data slew (clock slew alone for the pulse width) refined on each group's
# slowest state. Adds constraint_tables and constraint_groups to REC.
proc strand::constraint::run {rec corner} {
    variable points
    variable max_points
    variable resolution
    variable probe_resolution
    set cell [dict get $rec cell]
    set chains [chains $rec]
    set maxtr [dict get $corner header default_max_transition]
    set base [strand::grid::geometric $strand::timing::min_slew $maxtr $points]

    # groups of chains by arc
    set groups [dict create]
    for {set c 0} {$c < [llength $chains]} {incr c} {
        set ch [lindex $chains $c]
        set g [list [dict get $ch type] [dict get $ch pin]]
        if {![dict exists $groups $g]} {
            set two [expr {[dict get $ch type] ne "min_pulse_width"}]
            dict set groups $g [dict create index_1 $base index_2 [expr {$two ? $base : {}}] done 0 full 0 worst 0.0 probes {}]
        }
        dict set groups $g kinds [dict get $ch kind] [concat [expr {[dict exists $groups $g kinds [dict get $ch kind]] ? [dict get $groups $g kinds [dict get $ch kind]] : {}}] $c]
    }

    # base grid, each chain's points in one deck
    set values [dict create]
    set probed [dict create]
    set specs {}
    dict for {g gr} $groups {
        dict for {kind cs} [dict get $gr kinds] {
            foreach c $cs {
                set jobs {}
                set first 1
                foreach s1 [dict get $gr index_1] {
                    foreach s2 [expr {[llength [dict get $gr index_2]] ? [dict get $gr index_2] : {{}}}] {
                        lappend jobs [dict create point [list $s1 $s2] centre [expr {$first ? "" : "prev"}] res $resolution]
                        set first 0
                    }
                }
                lappend specs [list $c $jobs "[lindex $g 0] [lindex $g 1] $kind, grid"]
            }
        }
    }
    measure $rec $corner $chains $specs "constraint grid" values

    # refine on each group's slowest state
    while 1 {
        set specs {}
        set asked [dict create]
        dict for {g gr} $groups {
            if {[dict get $gr done]} continue
            set i1 [dict get $gr index_1]; set i2 [dict get $gr index_2]
            set new1 [expr {[dict exists $gr new1] ? [dict get $gr new1] : "all"}]
            set new2 [expr {[dict exists $gr new2] ? [dict get $gr new2] : "all"}]
            if {[llength $i2]} {
                set probes [strand::grid::probes $i1 $i2 $new1 $new2]
            } else {
                set probes {}
                set k 0
                foreach m [midpoints $i1] {
                    if {$new1 eq "all" || $k in $new1} { lappend probes [dict create x1 $m x2 {} kind m1 i $k j 0] }
                    incr k
                }
            }
            dict for {kind cs} [dict get $gr kinds] {
                set slow [slowest $values $cs $i1 $i2]
                dict set groups $g slow $kind $slow
                set t [table $values $slow $i1 $i2]
                set jobs {}
                foreach p $probes {
                    set k [key [dict get $p x1] [dict get $p x2]]
                    if {[dict exists $probed $slow $k] || [dict exists $asked $slow $k]} continue
                    dict set asked $slow $k 1
                    set centre [expr {1e-9 * [interpolate $i1 $i2 $t [dict get $p x1] [dict get $p x2]]}]
                    lappend jobs [dict create point [list [dict get $p x1] [dict get $p x2]] centre $centre res $probe_resolution]
                }
                if {[llength $jobs]} { lappend specs [list $slow $jobs "[lindex $g 0] [lindex $g 1] $kind, probes"] }
            }
            dict set groups $g probe_points $probes
        }
        measure $rec $corner $chains $specs "constraint probes" probed

        # judge and split
        set fill {}
        set open 0
        dict for {g gr} $groups {
            if {[dict get $gr done]} continue
            set i1 [dict get $gr index_1]; set i2 [dict get $gr index_2]
            set probes [dict get $gr probe_points]
            set tables [dict create]
            set measured [lrepeat [llength $probes] {}]
            dict for {kind slow} [dict get $gr slow] {
                dict set tables $kind [table $values $slow $i1 $i2]
                set k 0
                foreach p $probes {
                    lset measured $k [dict replace [lindex $measured $k] $kind [dict get $probed $slow [key [dict get $p x1] [dict get $p x2]]]]
                    incr k
                }
            }
            dict set groups $g probes [concat [dict get $gr probes] [lmap p $probes {list [dict get $p x1] [dict get $p x2]}]]
            if {[llength $i2]} {
                set j [strand::grid::judge $i1 $i2 $tables $probes $measured]
            } else {
                set j [judge_line $i1 $tables $probes $measured]
            }
            dict set groups $g worst [dict get $j worst]
            dict set groups $g worst_at [worst_probe $i1 $i2 $tables $probes $measured]
            set s1 [dict get $j split1]; set s2 [dict get $j split2]
            if {[dict size $s1] == 0 && [dict size $s2] == 0} { dict set groups $g done 1; continue }
            lassign [strand::grid::split $i1 $s1 $max_points] n1 added1
            set n2 $i2
            set added2 {}
            if {[llength $i2]} { lassign [strand::grid::split $i2 $s2 $max_points] n2 added2 }
            if {[llength $n1] == [llength $i1] && [llength $n2] == [llength $i2]} {
                dict set groups $g done 1
                dict set groups $g full 1
                continue
            }

            # Probe only the intervals beside the added points next round, since the others were
            # probed and passed.
            dict set groups $g new1 [expr {[llength $n1] == [llength $i1] ? {} : $added1}]
            dict set groups $g new2 [expr {[llength $n2] == [llength $i2] ? {} : $added2}]
            dict set groups $g index_1 $n1
            dict set groups $g index_2 $n2
            incr open

            # every state at the new points
            dict for {kind cs} [dict get $gr kinds] {
                foreach c $cs {
                    set t [table $values $c $i1 $i2]
                    set jobs {}
                    foreach s1 $n1 {
                        foreach s2 [expr {[llength $n2] ? $n2 : {{}}}] {
                            if {[dict exists $values $c [key $s1 $s2]]} continue
                            lappend jobs [dict create point [list $s1 $s2] centre [expr {1e-9 * [interpolate $i1 $i2 $t $s1 $s2]}] res $resolution]
                        }
                    }
                    if {[llength $jobs]} { lappend fill [list $c $jobs "[lindex $g 0] [lindex $g 1] $kind, refined grid"] }
                }
            }
        }
        measure $rec $corner $chains $fill "constraint refined grid" values
        if {$open == 0} break
    }

    # tables, the largest over states
    set tables {}
    set summary {}
    set left {}
    dict for {g gr} $groups {
        lassign $g type pin
        set i1 [dict get $gr index_1]; set i2 [dict get $gr index_2]
        set t [dict create type $type pin $pin related [dict get $rec clock] index_1 $i1 index_2 $i2]
        dict for {kind cs} [dict get $gr kinds] {
            dict set t $kind [strand::timing::largest [lmap c $cs {table $values $c $i1 $i2}]]
        }
        lappend tables $t
        if {[dict get $gr full] && [dict get $gr worst] > 1.0} {
            lappend left [dict create what "constraint $type $pin" reason [format "refinement: the axes hold %d x %d points and a probe still misses by %.2f of the bound max(5%%, 2 ps), %s" \
                [llength $i1] [llength $i2] [dict get $gr worst] [dict get $gr worst_at]]]
        }
        lappend summary [dict create type $type pin $pin index_1 $i1 index_2 $i2 refine_worst_share [dict get $gr worst] \
            worst_at [expr {[dict exists $gr worst_at] ? [dict get $gr worst_at] : ""}] \
            full [dict get $gr full] slowest [dict map {kind c} [dict get $gr slow] {chain_text $rec [lindex $chains $c]}] \
            probes [lsort -unique [dict get $gr probes]]]
    }
    dict set rec constraint_tables $tables
    dict set rec constraint_groups $summary
    dict set rec constraint_left_out $left
    return $rec
}

# where the worst probe misses, as text
proc strand::constraint::worst_probe {i1 i2 tables probes measured} {
    set worst -1.0
    set text ""
    foreach p $probes m $measured {
        dict for {kind table} $tables {
            set y [dict get $m $kind]
            set t [interpolate $i1 $i2 $table [dict get $p x1] [dict get $p x2]]
            set e [expr {abs($t - $y) / [strand::grid::bound $y]}]
            if {$e > $worst} {
                set worst $e
                set text [format "%s at CLK %.4g ns%s: table %.4g ns, search %.4g ns" $kind [dict get $p x1] \
                    [expr {[dict get $p x2] eq "" ? "" : [format ", data %.4g ns" [dict get $p x2]]}] $t $y]
            }
        }
    }
    return $text
}

proc strand::constraint::midpoints {index} {
    set out {}
    for {set i 0} {$i < [llength $index] - 1} {incr i} { lappend out [expr {([lindex $index $i] + [lindex $index [expr {$i + 1}]]) / 2.0}] }
    return $out
}

# the state whose values sum largest over the grid
proc strand::constraint::slowest {values cs i1 i2} {
    set best ""
    set most ""
    foreach c $cs {
        set sum 0.0
        foreach row [table $values $c $i1 $i2] { foreach v $row { set sum [expr {$sum + $v}] } }
        if {$most eq "" || $sum > $most} { set most $sum; set best $c }
    }
    return $best
}

# Judge the midpoints of a one-axis table as grid::judge does a two-axis one.
proc strand::constraint::judge_line {i1 tables probes measured} {
    set split1 [dict create]
    set worst 0.0
    set k 0
    foreach p $probes m $measured {
        set share 0.0
        dict for {kind table} $tables {
            set y [dict get $m $kind]
            set e [expr {abs([interpolate $i1 {} $table [dict get $p x1] {}] - $y) / [strand::grid::bound $y]}]
            if {$e > $share} { set share $e }
        }
        if {$share > $worst} { set worst $share }
        if {$share > $strand::grid::probe_share} { dict set split1 $k $share }
        incr k
    }
    return [dict create split1 $split1 split2 {} worst $worst]
}

# A deck that runs one chain's reference at POINT and then one step at each of OFFSETS (seconds)
# in order, with the search's own criterion, as a check of the search that does no bisection.
proc strand::constraint::sweep_deck {rec corner chain point offsets label} {
    variable pushout
    variable step
    lassign $point s1 s2
    set c [point $corner $chain $s1 $s2]
    set q [strand::timing::node [lindex [dict get $rec outputs] 0]]
    set ck [strand::timing::node [dict get $rec clock]]
    set vdd [dict get $corner vdd]
    set th [strand::timing::thresholds $corner]
    set up [dict get $c captured]
    set vout [num [expr {[dict get $th [expr {$up ? "out_rise" : "out_fall"}]] * $vdd}]]
    set vin [num [expr {[dict get $th in_rise] * $vdd}]]
    set lines [waveform_lines $rec $corner $c ""]
    lappend lines "tran [num $step] [num [expr {[dict get $c window] + 2e-9}]]" \
        "meas tran ref trig v($ck) val=$vin rise=1 targ v($q) val=$vout [expr {$up ? "rise" : "fall"}]=1" \
        "set refv = \"\$&ref\"" "destroy all" "let lim = [num $pushout] * \$refv" \
        "echo \"R s ref = \$refv\"" "let stop = [num [dict get $c window]] + 3 * \$refv" "let k = 0"
    foreach t $offsets {
        lappend lines "let t = [num $t]" {*}[step_lines $rec $corner $c s]
    }
    return [deck_text $rec $corner $chain $lines [dict create s ref] $label]
}
