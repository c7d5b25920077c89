namespace eval strand::timing {}

# clock-to-output arcs
proc strand::timing::edge_arcs {rec} {
    set out {}
    foreach a [dict get $rec seq_arcs] {
        if {[dict get $a type] in {rising_edge falling_edge}} { lappend out $a }
    }
    if {[llength $out] == 0} { cell_error [dict get $rec cell] "timing: [dict get $rec cell]: no clock-to-output arc" }
    return $out
}

# whether PIN shows IQ_N
proc strand::timing::inverted {rec pin} {
    set f [dict get $rec function $pin]
    if {$f ni {IQ IQ_N}} { cell_error [dict get $rec cell] "timing: [dict get $rec cell] $pin: function $f is neither IQ nor IQ_N" }
    return [expr {$f eq "IQ_N"}]
}

# Returns the clock's level before its edge, the two ends of its ramp, its input threshold and
# the ramp's direction.
proc strand::timing::clock_edge {rec corner} {
    set vdd [dict get $corner vdd]
    set th [thresholds $corner]
    if {[dict get $rec edge] eq "rising"} { return [list 0 0 $vdd [expr {[dict get $th in_rise] * $vdd}] rise] }
    return [list 1 $vdd 0 [expr {[dict get $th in_fall] * $vdd}] fall]
}

# PIN's level before and after the clock edge in STATE
proc strand::timing::levels {rec pin state} {
    set inv [inverted $rec $pin]
    set v [lmap x [dict get $rec data] {dict get $state data $x}]
    set stored [dict get $state stored]
    return [list [expr {$stored ^ $inv}] [expr {[strand::arcs::next $rec $v $stored] ^ $inv}]]
}

proc strand::timing::state_when {state} {
    return [join [concat [strand::arcs::when [dict get $state data]] [expr {[dict get $state stored] ? "IQ" : "!IQ"}]] &]
}

# Pair the i-th rise state with the i-th fall state, the shorter list repeated, so that a pair
# gives all four table kinds as an arc of a combinational cell does. Returns a dict from id
# (output:i) to pair.
proc strand::timing::pairs {rec arc} {
    set pin [dict get $arc pin]
    set rise [dict get $arc rise_states]; set fall [dict get $arc fall_states]
    if {[llength $rise] == 0 || [llength $fall] == 0} {
        cell_error [dict get $rec cell] "timing: [dict get $rec cell] $pin: the clock edge moves it only one way"
    }
    set nr [llength $rise]; set nf [llength $fall]
    set out [dict create]
    for {set i 0} {$i < max($nr, $nf)} {incr i} {
        dict set out $pin:$i [dict create rise [lindex $rise [expr {$i % $nr}]] fall [lindex $fall [expr {$i % $nf}]]]
    }
    return $out
}

# A clock deck holds the .nodeset of one stored value on the storage nodes of the clock's level
# before its edge. WHICH is "output IQ=stored".
proc strand::timing::clock_deck {corner rec which label joblines} {
    if {![regexp {^(\S+) IQ=([01])$} $which -> pin stored]} { error "timing: clock deck group '$which' names no output and stored value" }
    set cell [dict get $rec cell]
    set vdd [dict get $corner vdd]
    set clock [dict get $rec clock]
    set before [lindex [clock_edge $rec $corner] 0]
    if {![dict exists $rec storage $before $stored] || [dict size [dict get $rec storage $before $stored]] == 0} {
        cell_error $cell "timing: $cell: no storage node with $clock at $before"
    }
    set nodesets {}
    dict for {sn l} [dict get $rec storage $before $stored] {
        lappend nodesets ".nodeset v(xdut.[string tolower $sn])=[expr {$l ? $vdd : 0}]"
    }
    return [strand::runner::template clock_tran.sp [dict create \
        CELL $cell LABEL "$label, $clock at $before, stored value $stored" MODELCARD [strand::runner::modelcard $corner] \
        NETLIST [string trim [dict get $rec text]] TEMP [dict get $corner temp] OPTIONS $strand::timing::options \
        SUPPLIES [supplies $rec $corner] INPUTS [input_sources $rec] PORTNODES [portnodes $rec] \
        OUT [node $pin] NODESETS [join $nodesets \n] \
        SAVES [join [lmap s [concat [dict get $rec inputs] [list $pin]] {format "v(%s)" [node $s]}] " "] \
        JOBS [join $joblines \n]]]
}

# max_capacitance of a flip-flop

# Bisect inside ngspice for the load at which the output's transition after the clock edge in
# STATE reaches default_max_transition at the least slew. Each state bisects alone, since the
# two directions need different stored values and so different decks.
proc strand::timing::seq_maxcap_job {rec corner job pin state} {
    set clock [dict get $rec clock]
    lassign [clock_edge $rec $corner] before from to
    set edges [list $from $to [expr {[lindex [levels $rec $pin $state] 1] ? "rise" : "fall"}]]
    set lines [side_alters $rec $corner [dict get $state data] $clock]
    lassign [bisection $corner $job [node $clock] [node $pin] $edges] bisect names
    lappend lines {*}$bisect
    return [list $lines $names]
}

# Decks of one output and stored value. Returns the decks, each deck's jobs and the states by
# job.
proc strand::timing::seq_maxcap_decks {recs corner} {
    set byg [dict create]; set weights [dict create]; set recof [dict create]
    set specs {}
    foreach rec $recs {
        set cell [dict get $rec cell]
        dict set recof $cell $rec
        foreach arc [edge_arcs $rec] {
            set pin [dict get $arc pin]
            foreach state [concat [dict get $arc rise_states] [dict get $arc fall_states]] {
                set g [list $cell "$pin IQ=[dict get $state stored]"]
                dict lappend byg $g [llength $specs]
                dict set weights $g [weight $rec]
                lappend specs [list $cell $pin $state]
            }
        }
    }
    set decks {}; set items {}
    foreach gc [chunks $byg $weights] {
        lassign $gc g chunk
        set rec [dict get $recof [lindex $g 0]]
        set joblines {}; set jobs [dict create]
        foreach i $chunk {
            lassign [lindex $specs $i] cell pin state
            lassign [seq_maxcap_job $rec $corner s$i $pin $state] lines names
            lappend joblines {*}$lines
            dict set jobs s$i $names
        }
        lappend decks [dict create name "[lindex $g 0] [lindex $g 1] max_capacitance" jobs $jobs cell [lindex $g 0] \
            text [clock_deck $corner $rec [lindex $g 1] "max_capacitance bisection" $joblines]]
        lappend items $chunk
    }
    return [list $decks $items $specs]
}

# Returns dict cell -> output -> state -> load (pF).
proc strand::timing::seq_maxcap_collect {corner built res} {
    lassign $built decks items specs
    set target [expr {[dict get $corner header default_max_transition] * [dict get [thresholds $corner] derate] * 1e-9}]
    set out [dict create]
    foreach chunk $items r $res {
        foreach i $chunk {
            lassign [lindex $specs $i] cell pin state
            set what "$cell $pin after the clock edge at [state_when $state]"
            dict set out $cell $pin $state [bracket_load $cell $what $target [dict get $r s$i]]
        }
    }
    return $out
}

# least load per output
proc strand::timing::seq_outcaps {rec mc} {
    set outcap [dict create]
    dict for {pin bystate} [dict get $mc [dict get $rec cell]] {
        dict set outcap $pin [tcl::mathfunc::min {*}[dict values $bystate]]
    }
    return $outcap
}

# One group per clock-to-output arc. Its slowest pair is the one whose slower state reaches
# default_max_transition at the least load.
proc strand::timing::seq_groups {rec corner mc} {
    variable points; variable min_slew; variable min_load; variable grid
    set maxtr [dict get $corner header default_max_transition]
    set cell [dict get $rec cell]
    set out {}
    foreach arc [edge_arcs $rec] {
        set pin [dict get $arc pin]
        set pairs [pairs $rec $arc]
        set caps [dict get $mc $cell $pin]
        set slow ""
        dict for {id pair} $pairs {
            set c [expr {min([dict get $caps [dict get $pair rise]], [dict get $caps [dict get $pair fall]])}]
            if {$slow eq "" || $c < $least} { set slow $id; set least $c }
        }
        if {[dict size $grid] > 0} {
            set i1 [dict get $grid index_1]; set i2 [dict get $grid index_2]
        } else {
            set i1 [strand::grid::geometric $min_slew $maxtr $points]
            set i2 [strand::grid::geometric $min_load [dict get $rec max_capacitance $pin] $points]
        }
        lappend out [dict create rec $rec cell $cell related [dict get $arc related] pin $pin sense [dict get $arc sense] \
            type [dict get $arc type] arcs [dict keys $pairs] slow $slow index_1 $i1 index_2 $i2 done 0 worst 0.0 full 0 \
            probes {} pairs $pairs sequential 1]
    }
    return $out
}

# clock to output

# One clock edge from the DC operating point with the clock before its edge, the data at its
# vector and the stored value from the deck's .nodeset. The job reads the output at the start,
# and prints `R JOB notrigger = NAME` for a measurement that did not trigger, so that a wrong
# start is told apart from a short window.
proc strand::timing::clock_job {corner rec it job ext} {
    variable drive; variable tmax_factor
    set th [thresholds $corner]
    set vdd [dict get $corner vdd]
    set pin [dict get $it pin]; set state [dict get $it state]
    set clock [dict get $rec clock]
    set ci [node $clock]; set on [node $pin]
    lassign [clock_edge $rec $corner] before from to vin dir
    set R [ramp $corner [dict get $it slew]]
    set C [expr {[dict get $it load] * 1e-12}]
    set rd $drive
    if {[dict exists $rec drive $pin]} { set rd [dict get $rec drive $pin] }
    lassign [edge_times $R $rd $C $ext] h W
    set t0 20e-12
    set t1 [expr {$t0 + $R}]
    set stop [expr {$t1 + $W}]
    set rises [lindex [levels $rec $pin $state] 1]
    set lines [side_alters $rec $corner [dict get $state data] $clock]
    lappend lines "alter cload = [num $C]" \
        "alter @vi_$ci\[pwl\] = \[ 0 $from [num $t0] $from [num $t1] $to \]" \
        "save v($ci) v($on)"
    if {$rises} {
        lappend lines "stop when v($on) > [num [expr {0.99 * $vdd}]]"
        set delay "targ v($on) val=[num [expr {[dict get $th out_rise] * $vdd}]] rise=1"
        set trans "trig v($on) val=[num [expr {[dict get $th lo_rise] * $vdd}]] rise=1 targ v($on) val=[num [expr {[dict get $th hi_rise] * $vdd}]] rise=1"
    } else {
        lappend lines "stop when v($on) < [num [expr {0.01 * $vdd}]]"
        set delay "targ v($on) val=[num [expr {[dict get $th out_fall] * $vdd}]] fall=1"
        set trans "trig v($on) val=[num [expr {[dict get $th hi_fall] * $vdd}]] fall=1 targ v($on) val=[num [expr {[dict get $th lo_fall] * $vdd}]] fall=1"
    }
    # The stop condition holds at once where the output starts at its final level, and a
    # vector of one point cannot be indexed.
    lappend lines "tran [num $h] [num $stop] 0 [num [expr {$h * $tmax_factor}]]" \
        "if length(v($on)) > 1" "  let qstart = v($on)\[0\]" "  let qend = v($on)\[length(v($on)) - 1\]" \
        "else" "  let qstart = v($on)" "  let qend = v($on)" "end" \
        "let delay = -1" \
        "meas tran delay trig v($ci) val=[num $vin] $dir=1 $delay" \
        "let trans = -1" \
        "meas tran trans $trans" \
        "echo \"R $job qstart = \$&qstart\""
    foreach n {delay trans} {
        lappend lines "if $n < -0.5" "  echo \"R $job notrigger = $n\"" "else" "  echo \"R $job $n = \$&$n\"" "end"
    }
    lappend lines "echo \"R $job qend = \$&qend\"" "delete all" "destroy all"
    return [list $lines {qstart delay trans qend}]
}

proc strand::timing::clock_group {it} {
    return [list [dict get $it rec cell] "[dict get $it pin] IQ=[dict get $it state stored]"]
}

proc strand::timing::clock_describe {it} {
    set rec [dict get $it rec]
    return "[dict get $rec cell] [dict get $rec clock]->[dict get $it pin] [dict get $it edge] at [state_when [dict get $it state]], slew [dict get $it slew] ns, load [dict get $it load] pF"
}

# Judge one clock edge. An output that did not start at the stored value fails its cell, since
# the .nodeset then did not hold and another state was measured.
proc strand::timing::clock_judge {corner it m} {
    variable settled
    set vdd [dict get $corner vdd]
    set pin [dict get $it pin]
    lassign [levels [dict get $it rec] $pin [dict get $it state]] start end
    if {![dict exists $m qstart]} { return [list 0 "no qstart" {}] }
    set v [dict get $m qstart]
    if {[strand::logic::level $v $vdd] ne $start} {
        return [list 1 "$pin starts at [format %.4g $v] V, not at level $start, so the stored value was not held" {}]
    }
    if {[dict exists $m notrigger]} {
        set n [lindex [dict get $m notrigger] 0]
        return [list 0 "$n did not trigger: [dict get $m notrigger $n]" {}]
    }
    foreach n {delay trans qend} { if {![dict exists $m $n]} { return [list 0 "no $n" {}] } }
    if {abs([dict get $m qend] - $end * $vdd) > $settled * $vdd} {
        return [list 0 "$pin at [dict get $m qend] V at the end of the transient" {}]
    }
    set d [dict get [thresholds $corner] derate]
    return [list 0 "" [dict create delay [expr {[dict get $m delay] * 1e9}] transition [expr {[dict get $m trans] * 1e9 / $d}]]]
}

# Simulate flip-flop points, each of rec, pin, pair, slew and load, as one clock edge a state
# of the pair, each edge once. Returns one dict of the four table entries (ns) a point.
proc strand::timing::seq_simulate {corner points {label "clock to output"}} {
    set items {}; set at [dict create]; set refs {}
    foreach p $points {
        set ref {}
        foreach edge {rise fall} {
            set state [dict get $p pair $edge]
            set k [list [dict get $p rec cell] [dict get $p pin] $state [dict get $p slew] [dict get $p load]]
            if {![dict exists $at $k]} {
                dict set at $k [llength $items]
                lappend items [dict create rec [dict get $p rec] pin [dict get $p pin] edge $edge state $state \
                    slew [dict get $p slew] load [dict get $p load]]
            }
            lappend ref [dict get $at $k]
        }
        lappend refs $ref
    }
    set res [run_jobs $corner $items $label {timing c} strand::timing::clock_group \
        [list strand::timing::clock_job $corner] [list strand::timing::clock_deck $corner] \
        [list strand::timing::clock_judge $corner] strand::timing::clock_describe [dict create tagged 1]]
    return [lmap ref $refs {
        lassign $ref r f
        set rv [lindex $res $r]; set fv [lindex $res $f]
        dict create cell_rise [dict get $rv delay] cell_fall [dict get $fv delay] \
            rise_transition [dict get $rv transition] fall_transition [dict get $fv transition]
    }]
}

# A flip-flop group's summary, probes, what it leaves out and its one table, which holds the
# largest entries over the states and carries no when.
proc strand::timing::seq_tables {gr have} {
    set kinds {cell_rise cell_fall rise_transition fall_transition}
    set cell [dict get $gr cell]
    set i1 [dict get $gr index_1]; set i2 [dict get $gr index_2]
    set slow [dict get $gr pairs [dict get $gr slow]]
    set summary [dict create related [dict get $gr related] pin [dict get $gr pin] sense [dict get $gr sense] \
        type [dict get $gr type] index_1 $i1 index_2 $i2 \
        slowest [join [lmap e {rise fall} {state_when [dict get $slow $e]}] ", "] \
        refine_worst_share [dict get $gr worst] full [dict get $gr full]]
    set probes [dict create related [dict get $gr related] pin [dict get $gr pin] sense [dict get $gr sense] \
        points [lsort -unique [dict get $gr probes]]]
    if {[dict get $gr full] && [dict get $gr worst] > 1.0} {
        set gname "[dict get $gr related]->[dict get $gr pin] [dict get $gr type]"
        set left [dict create what "arc $gname" reason [format "refinement: the axes hold %d x %d points and a probe still misses by %.2f of the bound max(5%%, 2 ps)" [llength $i1] [llength $i2] [dict get $gr worst]]]
        return [list $summary $probes [list $left] {}]
    }
    set t [dict create related [dict get $gr related] pin [dict get $gr pin] sense [dict get $gr sense] \
        type [dict get $gr type] when "" sdf_cond "" index_1 $i1 index_2 $i2]
    foreach k $kinds {
        dict set t $k [largest [lmap a [dict get $gr arcs] {lmap x1 $i1 {lmap x2 $i2 {dict get $have "$cell,$a" [key $x1 $x2] $k}}}]]
    }
    return [list $summary $probes {} [list $t]]
}
