package require Tcl 8.6

namespace eval strand::logic {
    # level thresholds, share of VDD
    variable low 0.1
    variable high 0.9
    # Pull every output weakly, first to VDD then to ground, so a floating output shows as Z.
    variable rpull 1e9
    # rail voltages without a voltage_map
    variable railnames {VPWR vdd VPB vdd VGND 0 VNB 0}
}

# level of a voltage
proc strand::logic::level {v vdd} {
    variable low
    variable high
    foreach x [list $v $vdd] {
        if {![string is double -strict $x]} { error "logic: level of '$v' on VDD '$vdd': not a number" }
    }
    if {$vdd <= 0} { error "logic: VDD must be positive, not $vdd" }
    if {$v > $high * $vdd} { return 1 }
    if {$v < $low * $vdd} { return 0 }
    return X
}

# An output that follows the pull both ways is Z.
proc strand::logic::state {vu vd vdd output} {
    set lu [level $vu $vdd]
    set ld [level $vd $vdd]
    if {$lu eq $ld && $lu ne "X"} { return $lu }
    if {$output && $lu eq "1" && $ld eq "0"} { return Z }
    return X
}

# Read levels only at driven nodes. Other nodes are read for the report, never as levels.
proc strand::logic::probes {rec} {
    set level {}
    set other {}
    foreach cc [dict get $rec cccs] {
        foreach n [dict get $cc drives] { if {$n ni $level} { lappend level $n } }
    }
    foreach cc [dict get $rec cccs] {
        foreach n [dict get $cc nodes] { if {$n ni $level && $n ni $other} { lappend other $n } }
    }
    return [list $level $other]
}

# supply and bias voltages
proc strand::logic::rails {rec corner} {
    variable railnames
    set vdd [dict get $corner vdd]
    set out [dict create]
    dict for {port name} [dict get $rec pg] {
        if {[dict exists $corner voltage_map]} {
            if {![dict exists $corner voltage_map $name]} {
                error "logic: corner [dict get $corner name] has no voltage_map entry $name (port $port)"
            }
            dict set out $port [dict get $corner voltage_map $name]
        } elseif {[dict exists $railnames $name]} {
            set v [dict get $railnames $name]
            dict set out $port [expr {$v eq "vdd" ? $vdd : 0.0}]
        } else {
            error "logic: no voltage for supply port $port ($name): the corner has no voltage_map"
        }
    }
    return $out
}

# vector bits, first input most significant
proc strand::logic::bits {i n} {
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [expr {($i >> ($n - 1 - $k)) & 1}] }
    return $out
}

# every input vector of INPUTS as a dict, in the order of their numbers, first input most
# significant
proc strand::logic::vectors {inputs} {
    set n [llength $inputs]
    set out {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set state [dict create]
        foreach x $inputs b [bits $v $n] { dict set state $x $b }
        lappend out $state
    }
    return $out
}

# states deck, or the sequences of a cell with storage
proc strand::logic::deck {rec corner} {
    variable rpull
    if {[dict exists $rec sequential]} { return [seq_deck $rec $corner] }
    foreach k {cell ports inputs outputs cccs text} {
        if {![dict exists $rec $k]} { error "logic: the record has no $k (run netlist and ccc first)" }
    }
    foreach k {vdd temp} {
        if {![dict exists $corner $k]} { error "logic: the corner has no $k" }
    }
    set cell [dict get $rec cell]
    set vdd [dict get $corner vdd]
    set inputs [dict get $rec inputs]
    set n [llength $inputs]
    if {$n > 10} { error "logic: cell $cell has $n inputs; the truth table stops at 10" }
    lassign [probes $rec] level other
    set pull strand_pull
    if {$pull in [dict get $rec ports]} { error "logic: cell $cell has a port named $pull" }

    set src {}
    dict for {port v} [rails $rec $corner] { lappend src "V_$port $port 0 DC $v" }
    foreach in $inputs { lappend src "V_$in $in 0 DC 0" }
    lappend src "V_PULL $pull 0 DC 0"
    foreach o [dict get $rec outputs] { lappend src "R_PULL_$o $o $pull $rpull" }

    # probe labels
    set names {}
    set lines {}
    set k 0
    foreach node [concat $level $other] {
        if {$node in [dict get $rec ports]} {
            set vec [string tolower $node]
        } elseif {[dict exists $rec probe $node]} {
            set vec xdut.[string tolower [dict get $rec probe $node]]
        } else {
            set vec xdut.[string tolower $node]
        }
        lappend lines [list n$k $vec]
        lappend names n$k
        incr k
    }
    set jobs [dict create]
    set ctl {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
        foreach {p pv} [list u $vdd d 0] {
            set job v$i$p
            foreach in $inputs b [bits $i $n] {
                lappend ctl "alter V_$in dc = [expr {$b ? $vdd : 0}]"
            }
            lappend ctl "alter V_PULL dc = $pv" "op"
            foreach l $lines {
                lassign $l name vec
                lappend ctl "echo \"R $job $name = \$&$vec\""
            }
            lappend ctl "destroy all"
            dict set jobs $job $names
        }
    }
    set map [dict create \
        CELL $cell \
        MODELCARD [strand::runner::modelcard $corner] \
        TEMP [dict get $corner temp] \
        SUBCKT [string trim [dict get $rec text]] \
        PORTS [join [dict get $rec ports] " "] \
        SOURCES [join $src \n] \
        JOBS [join $ctl \n]]
    set text [strand::runner::template states_op.sp $map]
    return [dict create name "states_op $cell [dict get $corner name]" text $text jobs $jobs]
}

# Returns vector index -> u or d -> node -> volts.
proc strand::logic::voltages {rec result} {
    lassign [probes $rec] level other
    set nodes [concat $level $other]
    set n [llength [dict get $rec inputs]]
    set out [dict create]
    for {set i 0} {$i < (1 << $n)} {incr i} {
        foreach p {u d} {
            if {![dict exists $result v$i$p]} { error "logic: result has no job v$i$p" }
            set k 0
            foreach node $nodes {
                dict set out $i $p $node [dict get $result v$i$p n$k]
                incr k
            }
        }
    }
    return $out
}

# conducting paths to the rails
# A gate at X counts as conducting. Returns {high PATH low PATH}, each such as "Y -X1- VPWR" or
# empty.
proc strand::logic::paths {rec levels node railv vdd} {
    set adj [dict create]
    foreach dev [dict get $rec devices] {
        set g [dict get $dev g]
        if {[dict exists $railv $g]} {
            set gl [expr {[dict get $railv $g] > 0.5 * $vdd ? 1 : 0}]
        } elseif {[dict exists $levels $g]} {
            set gl [dict get $levels $g]
        } else {
            set gl X
        }
        set on [expr {$gl eq "X" || ([dict get $dev type] eq "n" ? $gl eq "1" : $gl eq "0")}]
        if {!$on} continue
        set d [dict get $dev d]
        set s [dict get $dev s]
        dict lappend adj $d [list [dict get $dev name] $s]
        dict lappend adj $s [list [dict get $dev name] $d]
    }
    set result [dict create high "" low ""]
    # Search breadth first, so each path found is a shortest one.
    set prev [dict create $node {}]
    set queue [list $node]
    while {[llength $queue] > 0} {
        set x [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[dict exists $railv $x] && $x ne $node} {
            set side [expr {[dict get $railv $x] > 0.5 * $vdd ? "high" : "low"}]
            if {[dict get $result $side] eq ""} {
                set text $x
                set y $x
                while {[dict get $prev $y] ne ""} {
                    lassign [dict get $prev $y] dev from
                    set text "$from -$dev- $text"
                    set y $from
                }
                dict set result $side $text
            }
            continue
        }
        if {![dict exists $adj $x]} continue
        foreach e [dict get $adj $x] {
            lassign $e dev y
            if {[dict exists $prev $y]} continue
            dict set prev $y [list $dev $x]
            lappend queue $y
        }
    }
    return $result
}

# truth tables from the levels
# An X level is an error naming the node and its conducting paths, never a default.
proc strand::logic::apply {rec corner result} {
    if {[dict exists $rec sequential]} { return [seq_apply $rec $corner $result] }
    set cell [dict get $rec cell]
    set vdd [dict get $corner vdd]
    set inputs [dict get $rec inputs]
    set outputs [dict get $rec outputs]
    set n [llength $inputs]
    lassign [probes $rec] level other
    set volts [voltages $rec $result]
    set railv [rails $rec $corner]
    set vectors {}
    set levels {}
    set truth [dict create]
    foreach o $outputs { dict set truth $o {} }
    set faults {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
        lappend vectors [bits $i $n]
        set here [dict create]
        foreach node $level {
            set vu [dict get $volts $i u $node]
            set vd [dict get $volts $i d $node]
            set st [state $vu $vd $vdd [expr {$node in $outputs}]]
            dict set here $node $st
            if {$st eq "X"} { lappend faults [list $i $node $vu $vd] }
        }
        lappend levels $here
        foreach o $outputs { dict lappend truth $o [dict get $here $o] }
    }
    if {[llength $faults] > 0} {
        set msg {}
        foreach fault $faults {
            lassign $fault i node vu vd
            set lv [lindex $levels $i]
            foreach in $inputs v [lindex $vectors $i] { dict set lv $in $v }
            set p [paths $rec $lv $node $railv $vdd]
            set what [format "node %s is X at %s (%.4g V pulled up, %.4g V pulled down; levels below %.4g V and above %.4g V)" \
                $node [strand::function::vector_text $i $inputs] $vu $vd \
                [expr {$strand::logic::low * $vdd}] [expr {$strand::logic::high * $vdd}]]
            set hi [dict get $p high]
            set lo [dict get $p low]
            if {$hi ne "" && $lo ne ""} {
                append what ": contention, conducting to the supply by $hi and to ground by $lo"
            } else {
                append what ": not a contention ([expr {$hi eq {} ? {no conducting path to the supply} : "to the supply by $hi"}], [expr {$lo eq {} ? {no conducting path to ground} : "to ground by $lo"}])"
            }
            lappend msg $what
        }
        error "logic: cell $cell (combinational): [llength $faults] X level(s), no function:\n[join $msg \n]"
    }
    dict set rec vectors $vectors
    dict set rec levels $levels
    dict set rec truth $truth
    return [strand::function::derive $rec]
}

# truth tables by ngspice
proc strand::logic::run {rec corner} {
    set d [deck $rec $corner]
    set res [lindex [strand::runner::run [list $d] -label "logic [dict get $rec cell]"] 0]
    return [apply $rec $corner $res]
}

# Sequential cells

namespace eval strand::logic {
    # Phases of a sequence, each as the candidate clock's level and the other inputs' vector:
    # a, b or b inverted. Phase 0 is the DC operating point.
    variable phases {{0 a} {1 a} {0 a} {0 b} {1 b} {1 nb} {0 nb}}
    # phase length and input ramp, seconds
    variable phase_time 2e-9
    variable phase_ramp 50e-12
    # Read each phase this long before its end.
    variable read_early 10e-12
}

# the other inputs' levels in a phase
proc strand::logic::phase_vector {which a b} {
    switch -- $which {
        a { return $a }
        b { return $b }
        nb { return [lmap x $b {expr {1 - $x}}] }
    }
    error "logic: unknown phase vector $which"
}

# every sequence of the deck
# Returns a list of dicts: job, clock (the candidate), others, a, b.
proc strand::logic::sequences {inputs} {
    set out {}
    set k 0
    foreach c $inputs {
        set others [lsearch -all -inline -not -exact $inputs $c]
        set m [llength $others]
        for {set i 0} {$i < (1 << $m)} {incr i} {
            for {set j 0} {$j < (1 << $m)} {incr j} {
                lappend out [dict create job s$k clock $c others $others a [bits $i $m] b [bits $j $m]]
                incr k
            }
        }
    }
    return $out
}

# piecewise-linear waveform of each input over one sequence
proc strand::logic::waveforms {seq inputs vdd} {
    variable phases
    variable phase_time
    variable phase_ramp
    set levels [dict create]
    foreach ph $phases {
        lassign $ph cl which
        dict lappend levels [dict get $seq clock] $cl
        foreach x [dict get $seq others] v [phase_vector $which [dict get $seq a] [dict get $seq b]] {
            dict lappend levels $x $v
        }
    }
    set out [dict create]
    foreach x $inputs {
        set ls [dict get $levels $x]
        set pts [list 0 [format %.6g [expr {[lindex $ls 0] * $vdd}]]]
        for {set k 1} {$k < [llength $ls]} {incr k} {
            if {[lindex $ls $k] == [lindex $ls [expr {$k - 1}]]} continue
            set t0 [expr {$k * $phase_time}]
            lappend pts [format %.6g $t0] [format %.6g [expr {[lindex $ls [expr {$k - 1}]] * $vdd}]] \
                [format %.6g [expr {$t0 + $phase_ramp}]] [format %.6g [expr {[lindex $ls $k] * $vdd}]]
        }
        dict set out $x $pts
    }
    return $out
}

# behaviour deck of a sequential cell
proc strand::logic::seq_deck {rec corner} {
    variable phases
    variable phase_time
    variable read_early
    foreach k {cell ports inputs outputs cccs text} {
        if {![dict exists $rec $k]} { error "logic: the record has no $k (run netlist and ccc first)" }
    }
    set cell [dict get $rec cell]
    set vdd [dict get $corner vdd]
    set inputs [dict get $rec inputs]
    if {[llength $inputs] < 2} { error "logic: sequential cell $cell has [llength $inputs] input(s); a clock and data need two" }
    if {[llength $inputs] > 6} { error "logic: sequential cell $cell has [llength $inputs] inputs; the sequences stop at 6" }
    set level [lindex [probes $rec] 0]

    set src {}
    dict for {port v} [rails $rec $corner] { lappend src "V_$port $port 0 DC $v" }
    foreach in $inputs { lappend src "V_$in $in 0 PWL(0 0 1 0)" }

    # probe labels
    set vecs {}
    set names {}
    set k 0
    foreach node $level {
        if {$node in [dict get $rec ports]} {
            lappend vecs [string tolower $node]
        } else {
            lappend vecs xdut.[string tolower $node]
        }
        lappend names n$k
        incr k
    }

    set stop [expr {[llength $phases] * $phase_time}]
    set jobs [dict create]
    set ctl {}
    foreach seq [sequences $inputs] {
        set job [dict get $seq job]
        dict for {x pts} [waveforms $seq $inputs $vdd] {
            lappend ctl "alter @V_$x\[pwl\] = \[ $pts \]"
        }
        lappend ctl "tran 50p [format %.6g $stop]"
        set jn {}
        for {set p 0} {$p < [llength $phases]} {incr p} {
            set t [format %.6g [expr {($p + 1) * $phase_time - $read_early}]]
            foreach name $names vec $vecs {
                lappend ctl "meas tran p${p}$name find v($vec) at=$t" "echo \"R $job p${p}$name = \$&p${p}$name\""
                lappend jn p${p}$name
            }
        }
        lappend ctl "destroy all"
        dict set jobs $job $jn
    }
    set map [dict create \
        CELL $cell \
        LABEL "[dict get $corner name], [dict size $jobs] sequences" \
        MODELCARD [strand::runner::modelcard $corner] \
        TEMP [dict get $corner temp] \
        SUBCKT [string trim [dict get $rec text]] \
        PORTS [join [dict get $rec ports] " "] \
        SOURCES [join $src \n] \
        SAVES [join [lmap v $vecs {format "v(%s)" $v}] " "] \
        JOBS [join $ctl \n]]
    set text [strand::runner::template seq_tran.sp $map]
    return [dict create name "seq_tran $cell [dict get $corner name]" text $text jobs $jobs]
}

# levels of every sequence and phase
# Returns job -> phase -> node -> level. An X at a driven node stops the cell, named by its
# sequence and phase.
proc strand::logic::seq_levels {rec corner result} {
    variable phases
    set cell [dict get $rec cell]
    set vdd [dict get $corner vdd]
    set level [lindex [probes $rec] 0]
    set out [dict create]
    foreach seq [sequences [dict get $rec inputs]] {
        set job [dict get $seq job]
        if {![dict exists $result $job]} { error "logic: $cell: the result has no sequence $job" }
        for {set p 0} {$p < [llength $phases]} {incr p} {
            set k 0
            foreach node $level {
                if {![dict exists $result $job p${p}n$k]} { error "logic: $cell: sequence $job has no reading of $node in phase $p" }
                set v [dict get $result $job p${p}n$k]
                set l [level $v $vdd]
                if {$l eq "X"} {
                    error "logic: cell $cell: node $node is X ([format %.4g $v] V) in phase $p ([phase_text $seq $p]) of the sequence [seq_text $seq]"
                }
                dict set out $job $p $node $l
                incr k
            }
        }
    }
    return $out
}

# Texts for messages: a sequence by its clock candidate and vectors, a phase by its levels.
proc strand::logic::seq_text {seq} {
    set others [dict get $seq others]
    return "with [dict get $seq clock] as the clock, a = [vec_text $others [dict get $seq a]], b = [vec_text $others [dict get $seq b]]"
}

proc strand::logic::vec_text {names bits} {
    return [join [lmap x $names b $bits {format %s=%s $x $b}] " "]
}

proc strand::logic::phase_text {seq p} {
    variable phases
    lassign [lindex $phases $p] cl which
    set v [phase_vector $which [dict get $seq a] [dict get $seq b]]
    return "[dict get $seq clock]=$cl [vec_text [dict get $seq others] $v]"
}

# the stored value's reference output
# An output whose name ends in _N is the stored value's complement where another output is not.
proc strand::logic::state_output {outputs} {
    foreach o $outputs { if {![string match *_N $o]} { return $o } }
    return [lindex $outputs 0]
}

# Clock, edge, next_state, output functions and storage nodes from the sequences. A cell that is
# not an edge-triggered flip-flop with one clock stops with the sequence and phase that show it.
proc strand::logic::seq_apply {rec corner result} {
    variable phases
    set cell [dict get $rec cell]
    set inputs [dict get $rec inputs]
    set outputs [dict get $rec outputs]
    set levels [seq_levels $rec $corner $result]
    set q [state_output $outputs]
    set seqs [sequences $inputs]

    # output moves by candidate
    set moves [dict create]
    foreach c $inputs { dict set moves $c {} }
    foreach seq $seqs {
        set job [dict get $seq job]
        for {set p 1} {$p < [llength $phases]} {incr p} {
            set moved {}
            foreach o $outputs {
                if {[dict get $levels $job $p $o] ne [dict get $levels $job [expr {$p - 1}] $o]} { lappend moved $o }
            }
            if {[llength $moved] > 0} { dict lappend moves [dict get $seq clock] [list $seq $p $moved] }
        }
    }

    # clean clocks
    set clocks {}
    foreach c $inputs {
        set kinds [lsort -unique [lmap m [dict get $moves $c] {phase_kind [lindex $m 1]}]]
        if {$kinds in {rise fall}} { lappend clocks [list $c $kinds] }
    }
    if {[llength $clocks] > 1} {
        error "logic: cell $cell: more than one input clocks the outputs alone: [join [lmap c $clocks {lindex $c 0}] {, }]"
    }
    if {[llength $clocks] == 0} { error "logic: cell $cell: [no_clock $rec $moves]" }
    lassign [lindex $clocks 0] clock kind
    set edge [expr {$kind eq "rise" ? "rising" : "falling"}]
    set data [lsearch -all -inline -not -exact $inputs $clock]

    # next_state and the outputs
    set nd [llength $data]
    set table [lrepeat [expr {1 << ($nd + 1)}] {}]
    set capture [expr {$kind eq "rise" ? {1 4} : {2 6}}]
    set function [dict create]
    foreach o $outputs { dict set function $o "" }
    foreach seq $seqs {
        if {[dict get $seq clock] ne $clock} continue
        set job [dict get $seq job]
        for {set p 0} {$p < [llength $phases]} {incr p} {
            set iq [dict get $levels $job $p $q]
            foreach o $outputs {
                set f [expr {[dict get $levels $job $p $o] eq $iq ? "IQ" : "IQ_N"}]
                if {[dict get $function $o] eq ""} { dict set function $o $f }
                if {[dict get $function $o] ne $f} {
                    error "logic: cell $cell: output $o is neither the stored value nor its complement throughout, phase $p ([phase_text $seq $p]) of the sequence [seq_text $seq]"
                }
            }
        }
        foreach p $capture {
            set v [phase_vector [lindex $phases $p 1] [dict get $seq a] [dict get $seq b]]
            set i 0
            foreach bit [concat $v [dict get $levels $job [expr {$p - 1}] $q]] { set i [expr {($i << 1) | $bit}] }
            set next [dict get $levels $job $p $q]
            set was [lindex $table $i]
            if {$was ne "" && $was ne $next} {
                error "logic: cell $cell: the captured value is not a function of [join $data {, }] and IQ: [vector_text_iq $i $data] gives $was and $next, the second in phase $p of the sequence [seq_text $seq]"
            }
            lset table $i $next
        }
    }
    set vars [concat $data IQ]
    for {set i 0} {$i < [llength $table]} {incr i} {
        if {[lindex $table $i] eq ""} {
            error "logic: cell $cell: no sequence captured at [vector_text_iq $i $data], so next_state is not known there"
        }
    }
    set fn [strand::function::expr $table $vars]

    # storage nodes by clock level
    set seen [dict create]
    foreach seq $seqs {
        if {[dict get $seq clock] ne $clock} continue
        set job [dict get $seq job]
        for {set p 0} {$p < [llength $phases]} {incr p} {
            set cl [lindex $phases $p 0]
            set iq [dict get $levels $job $p $q]
            dict for {node l} [dict get $levels $job $p] {
                if {$node in $outputs} continue
                dict set seen $cl $node $iq $l [list $seq $p]
            }
        }
    }
    set storage [dict create]
    foreach cl {0 1} {
        foreach s {0 1} { dict set storage $cl $s [dict create] }
        if {![dict exists $seen $cl]} continue
        dict for {node by} [dict get $seen $cl] {
            if {![dict exists $by 0] || ![dict exists $by 1]} continue
            if {[dict size [dict get $by 0]] != 1 || [dict size [dict get $by 1]] != 1} continue
            set l0 [lindex [dict keys [dict get $by 0]] 0]
            set l1 [lindex [dict keys [dict get $by 1]] 0]
            if {$l0 eq $l1} continue
            dict set storage $cl 0 $node $l0
            dict set storage $cl 1 $node $l1
        }
        if {[dict size [dict get $storage $cl 0]] == 0} {
            error "logic: cell $cell: no internal node holds the stored value with $clock at $cl"
        }
    }

    dict set rec clock $clock
    dict set rec edge $edge
    dict set rec clocked_on [expr {$kind eq "rise" ? $clock : "!$clock"}]
    dict set rec data $data
    dict set rec next_state $table
    dict set rec next_state_function $fn
    dict set rec function $function
    dict set rec three_state [dict map {o f} $function {string cat}]
    dict set rec storage $storage
    return $rec
}

# edge kind of a phase: rise or fall of the candidate, or still at low or high
proc strand::logic::phase_kind {p} {
    variable phases
    set now [lindex $phases $p 0]
    set was [lindex $phases [expr {$p - 1}] 0]
    if {$now != $was} { return [expr {$now ? "rise" : "fall"}] }
    return [expr {$now ? "high" : "low"}]
}

proc strand::logic::vector_text_iq {i data} {
    return [strand::function::vector_text $i [concat $data IQ]]
}

# Why no input is a clock. An input that moves the outputs alone, while every other input is
# still, under two or more candidate clocks, always to one level, is asynchronous. Else an input
# whose outputs are still at one level and follow the others at the other is a latch's enable.
proc strand::logic::no_clock {rec moves} {
    set inputs [dict get $rec inputs]

    # asynchronous pins
    set alone [dict create]
    dict for {c ms} $moves {
        foreach m $ms {
            lassign $m seq p moved
            if {[phase_kind $p] ne "low" || [lindex [lindex $strand::logic::phases $p] 1] ne "b"} continue
            set diff [lmap x [dict get $seq others] u [dict get $seq a] v [dict get $seq b] {expr {$u != $v ? $x : [continue]}}]
            if {[llength $diff] != 1} continue
            set x [lindex $diff 0]
            set dir [expr {[lindex [dict get $seq b] [lsearch -exact [dict get $seq others] $x]] ? "rise" : "fall"}]
            dict lappend alone $x [list $c $dir $seq $p]
        }
    }
    dict for {x list} $alone {
        set cands [lsort -unique [lmap e $list {lindex $e 0}]]
        if {[llength $cands] < 2} continue
        lassign [lindex $list 0] c dir seq p
        return "$x is asynchronous: it moves the outputs alone while every other input is still ([expr {$dir eq "rise" ? "rising" : "falling"}], phase $p of the sequence [seq_text $seq]); asynchronous set and reset are not built"
    }

    # latch enables
    foreach c $inputs {
        set kinds [lsort -unique [lmap m [dict get $moves $c] {phase_kind [lindex $m 1]}]]
        foreach {still level} {high 1 low 0} {
            if {$still ni $kinds} continue
            set other [expr {$still eq "high" ? "low" : "high"}]
            if {$other in $kinds} continue
            foreach m [dict get $moves $c] {
                lassign $m seq p
                if {[phase_kind $p] eq $still} {
                    return "$c is transparent while $still (a latch): the outputs follow the other inputs with $c=$level, phase $p of the sequence [seq_text $seq]; latches are not built"
                }
            }
        }
    }

    # nothing else
    set lines {}
    foreach c $inputs {
        set first ""
        foreach m [dict get $moves $c] {
            lassign $m seq p
            if {[phase_kind $p] in {high low}} { set first "the outputs move with $c still in phase $p of the sequence [seq_text $seq]"; break }
        }
        if {$first eq ""} { set first "the outputs move at both of its edges or never" }
        lappend lines "$c: $first"
    }
    return "no input clocks the outputs alone ([join $lines {; }])"
}
