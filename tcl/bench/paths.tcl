namespace eval strand::paths {
    # input slews (ns) and output loads (pF)
    variable slews {0.02 0.15 0.6}
    variable loads {0.002 0.02}
    # Transient step (ns). Halving it to 1 ps moved no delay of the chain by more than 0.03%.
    variable step 0.002
    # input start after time zero (ns)
    variable lead 0.1
    # Hold after the ramp for the ramp time plus this bound (ns) a stage. The eight-stage chain
    # took at most 1.07 ns on the kit netlists against its 3.2 ns bound. A job that does not
    # trigger or settle runs again with its hold doubled, at most extensions times.
    variable stage_bound 0.4
    variable extensions 2
    # settled band, percent of VDD
    variable settled_pct 2.0
    # constant nodes, barred to chain nets
    variable tie {1 tie_hi 0 tie_lo}

    # The chains of sta/, each with the input edges it times. An enable edge is timed alone, its
    # three-state net held at the other rail until the edge starts, as an enabled output starts
    # in the library's tables. The other input edge disables the driver and times nothing. A
    # chain with `instead` is timed only where the library leaves out that chain.
    variable chains {
        chain.v {edges {rise fall}}
        chain_short.v {edges {rise fall} instead chain.v}
        chain_ebufn.v {edges {rise fall}}
        chain_enable.v {edges fall hold {net n1 level 0}}
    }
}

# the chain

# read the chain's structural Verilog
# Returns top, in, out and instances, each instance a dict cell inst conns.
proc strand::paths::read_chain {file} {
    if {![file isfile $file]} { error "paths: no chain Verilog $file" }
    set f [open $file]; set text [read $f]; close $f
    set text [regsub -all {/\*.*?\*/} $text " "]
    set text [regsub -all {//[^\n]*} $text " "]
    set id {[A-Za-z_][A-Za-z0-9_$]*}
    if {![regexp -- "^\\s*module\\s+($id)\\s*\\((\[^)\]*)\\)\\s*;(.*)\\mendmodule\\s*\$" $text -> top portlist body]} {
        error "paths: $file: not one module ... endmodule"
    }
    set ports {}
    foreach p [split $portlist ,] {
        set p [string trim $p]
        if {![regexp -- "^$id\$" $p]} { error "paths: $file: port `$p` is not a name" }
        lappend ports $p
    }
    set inputs {}; set outputs {}; set wires {}; set instances {}
    foreach stmt [lrange [split $body ";"] 0 end-1] {
        set stmt [string trim [regsub -all {\s+} $stmt " "]]
        if {[regexp -- {^(input|output|wire) (.*)$} $stmt -> kind names]} {
            foreach n [split $names ,] {
                set n [string trim $n]
                if {![regexp -- "^$id\$" $n]} { error "paths: $file: `$n` in `$stmt` is not a name" }
                lappend ${kind}s $n
            }
            continue
        }
        if {![regexp -- "^($id) ($id) ?\\((.*)\\)\$" $stmt -> cell inst conntext]} {
            error "paths: $file: cannot read `$stmt`"
        }
        set conns [dict create]
        foreach c [split $conntext ,] {
            set c [string trim $c]
            if {![regexp -- "^\\.($id) ?\\( ?($id|1'b\[01\]) ?\\)\$" $c -> pin net]} {
                error "paths: $file: instance $inst: `$c` is not a named connection"
            }
            if {[dict exists $conns $pin]} { error "paths: $file: instance $inst: pin $pin twice" }
            dict set conns $pin $net
        }
        lappend instances [dict create cell $cell inst $inst conns $conns]
    }
    if {[string trim [lindex [split $body ";"] end]] ne ""} {
        error "paths: $file: text after the last `;`"
    }
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        error "paths: $file: the chain needs one input and one output port"
    }
    if {[lsort $ports] ne [lsort [concat $inputs $outputs]]} {
        error "paths: $file: the module's ports and its input/output declarations differ"
    }
    if {[llength $instances] == 0} { error "paths: $file: no instance" }
    set known [concat $inputs $outputs $wires]
    dict for {k v} $strand::paths::tie {
        if {$v in $known} { error "paths: $file: net name $v is kept for the constants" }
    }
    foreach i $instances {
        dict for {pin net} [dict get $i conns] {
            if {![string match "1'b?" $net] && $net ni $known} {
                error "paths: $file: instance [dict get $i inst]: net $net is not declared"
            }
            if {[string match rail_* $net]} { error "paths: $file: net name $net is kept for the rails" }
            if {[string match open_* $net]} { error "paths: $file: net name $net is kept for open outputs" }
        }
    }
    return [dict create top $top in [lindex $inputs 0] out [lindex $outputs 0] instances $instances]
}

# the STA side

# STA delays of the chain
proc strand::paths::sta_delays {libfile chainfile chain slews loads {edges {rise fall}}} {
    set out [strand::sta::run paths paths.tcl [list lib [file normalize $libfile] verilog [file normalize $chainfile] \
            top [dict get $chain top] in [dict get $chain in] out [dict get $chain out] \
            slews $slews loads $loads edges $edges]]
    return [parse_sta $out $slews $loads $edges]
}

# read the STA report
# Returns {i j edge} -> dict delay oedge, i and j the slew and load indices, delay in ns.
proc strand::paths::parse_sta {out slews loads {edges {rise fall}}} {
    set res [dict create]
    set done 0
    set num {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set n 0
    foreach line [split [string trimright $out \n] \n] {
        incr n
        if {$done} { error "paths: sta report line $n after PATHS DONE: $line" }
        if {$line eq "PATHS DONE"} { set done 1; continue }
        if {![regexp -- "^PATH (\[0-9\]+) (\[0-9\]+) ($num) ($num) (rise|fall) (rise|fall) ($num)\$" \
                  $line -> i j slew load edge oedge delay]} {
            error "paths: sta report line $n not understood: $line"
        }
        if {$i >= [llength $slews] || $j >= [llength $loads] || $edge ni $edges} {
            error "paths: sta report line $n: point $i $j $edge was not asked for"
        }
        foreach {got want what} [list $slew [lindex $slews $i] slew $load [lindex $loads $j] load] {
            if {abs($got - $want) > 1e-8 * abs($want)} {
                error "paths: sta report line $n: $what $got, asked for $want"
            }
        }
        if {$delay <= 0} { error "paths: sta report line $n: delay $delay is not positive" }
        if {[dict exists $res [list $i $j $edge]]} { error "paths: sta report line $n: point given twice" }
        dict set res [list $i $j $edge] [dict create delay [expr {double($delay)}] oedge $oedge]
    }
    if {!$done} { error "paths: sta report has no PATHS DONE (cut short)" }
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            foreach edge $edges {
                if {![dict exists $res [list $i $j $edge]]} {
                    error "paths: sta report has no $edge path at slew [lindex $slews $i], load [lindex $loads $j]"
                }
            }
            if {[llength $edges] == 2 && [dict get $res [list $i $j rise] oedge] eq [dict get $res [list $i $j fall] oedge]} {
                error "paths: the chain is not unate: both input edges give an output [dict get $res [list $i $j rise] oedge]"
            }
        }
    }
    return $res
}

# the ngspice side

# threshold in volts
proc strand::paths::threshold {corner attr} {
    set h [dict get $corner header]
    if {![dict exists $h $attr]} { error "paths: the corner's header has no $attr" }
    return [expr {[dict get $corner vdd] * [dict get $h $attr] / 100.0}]
}

# full ramp time of a slew
# The slew runs between the slew thresholds, times slew_derate_from_library, as the Liberty
# index means it.
proc strand::paths::ramp {corner slew edge} {
    set h [dict get $corner header]
    foreach a [list slew_lower_threshold_pct_$edge slew_upper_threshold_pct_$edge slew_derate_from_library] {
        if {![dict exists $h $a]} { error "paths: the corner's header has no $a" }
    }
    set span [expr {([dict get $h slew_upper_threshold_pct_$edge] - [dict get $h slew_lower_threshold_pct_$edge]) / 100.0}]
    return [expr {$slew * [dict get $h slew_derate_from_library] / $span}]
}

# netlist, instances and supplies
# Give an output the chain leaves open its own node, open_<instance>_<pin>, so it is unloaded
# as in OpenSTA. An open input would float a gate, and fails.
proc strand::paths::circuit {corner netfile chain {hold {}}} {
    variable tie
    if {![file isfile $netfile]} { error "paths: no netlist file $netfile" }
    set vdd [dict get $corner vdd]
    set vmap [dict get $corner voltage_map]
    set recs [dict create]
    set rails {}
    set inst {}
    foreach i [dict get $chain instances] {
        set cell [dict get $i cell]
        if {![dict exists $recs $cell]} {
            dict set recs $cell [strand::ccc::build [strand::netlist::read $cell $netfile [dict keys $vmap]]]
        }
        set rec [dict get $recs $cell]
        set ports [dict get $rec ports]
        set conns [dict get $i conns]
        foreach pin [dict keys $conns] {
            if {$pin ni $ports} { error "paths: instance [dict get $i inst]: $cell has no pin $pin" }
        }
        set nodes {}
        foreach p $ports {
            if {[dict exists $conns $p]} {
                set v [dict get $conns $p]
                switch -- $v {
                    1'b1 { lappend nodes [dict get $tie 1] }
                    1'b0 { lappend nodes [dict get $tie 0] }
                    default { lappend nodes $v }
                }
            } elseif {[dict exists $vmap $p]} {
                lappend nodes rail_$p
                if {$p ni $rails} { lappend rails $p }
            } elseif {$p in [dict get $rec outputs]} {
                lappend nodes open_[dict get $i inst]_$p
            } else {
                error "paths: instance [dict get $i inst]: input $p of $cell is not connected"
            }
        }
        lappend inst "X[dict get $i inst] [join $nodes] [dict get $rec cell]"
    }
    set supplies {}
    foreach p $rails { lappend supplies "V$p rail_$p 0 [dict get $vmap $p]" }
    lappend supplies "VTIEHI [dict get $tie 1] 0 $vdd" "VTIELO [dict get $tie 0] 0 0"
    set texts [lmap r [dict values $recs] {string trim [dict get $r text]}]
    return [dict create netlist [join $texts \n] instances [join $inst \n] supplies [join $supplies \n] \
        hold [hold_lines $corner $chain $hold]]
}

# The hold of a three-state net at a rail, released as the input's ramp starts: 1 mS to the
# level, off between half the lead and the lead.
proc strand::paths::hold_lines {corner chain hold} {
    variable lead
    if {[llength $hold] == 0} { return "" }
    foreach k {net level} { if {![dict exists $hold $k]} { error "paths: the hold has no $k" } }
    set net [dict get $hold net]
    set nets [list [dict get $chain in] [dict get $chain out]]
    foreach i [dict get $chain instances] { lappend nets {*}[dict values [dict get $i conns]] }
    if {$net ni $nets} { error "paths: the hold's net $net is not in the chain" }
    if {[dict get $hold level] ni {0 1}} { error "paths: the hold's level [dict get $hold level] is neither 0 nor 1" }
    set v [expr {[dict get $hold level] ? [dict get $corner vdd] : 0}]
    return [join [list "BHOLD $net 0 I = v(hold_g) * (v($net) - $v)" \
        [format "VHOLD hold_g 0 PWL(0 1e-3 %.6gn 1e-3 %.6gn 0)" [expr {$lead / 2.0}] $lead]] \n]
}

# one job a slew, load and edge
# Returns job -> {i j edge oedge}.
proc strand::paths::plan {sta slews loads {edges {rise fall}}} {
    set plan [dict create]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            foreach edge $edges {
                set oedge [dict get $sta [list $i $j $edge] oedge]
                dict set plan s${i}l$j[string index $edge 0] [list $i $j $edge $oedge]
            }
        }
    }
    return $plan
}

# hold after the ramp, doubled each extension
proc strand::paths::hold {R stages ext} {
    variable stage_bound
    if {![string is integer -strict $stages] || $stages < 1} { error "paths: $stages stages is not a chain" }
    return [expr {($R + $stage_bound * $stages) * pow(2, $ext)}]
}

# Run each edge as its own transient from the DC operating point of the state before it. An
# edge after a hold at the other edge would meet a2111oi_1's PMOS stack nodes unsettled.
# Take v_end from the last time point, since a `meas ... find at=` the stop time can fall
# outside the computed interval by rounding and fail.
proc strand::paths::edge_job {corner chain job edge oedge slew load ext} {
    variable step
    variable lead
    set vdd [dict get $corner vdd]
    set in [dict get $chain in]
    set out [dict get $chain out]
    set R [ramp $corner $slew $edge]
    set t1 [expr {$lead + $R}]
    set stop [expr {$t1 + [hold $R [llength [dict get $chain instances]] $ext]}]
    set from [expr {$edge eq "rise" ? 0 : $vdd}]
    set to [expr {$edge eq "rise" ? $vdd : 0}]
    set lines [list "* job $job: input $edge, slew $slew ns, load $load pF, extension $ext" \
        [format {alter @vin[pwl] = [ 0 %.6g %.6gn %.6g %.6gn %.6g ]} $from $lead $from $t1 $to] \
        [format {alter cload = %.6gp} $load] \
        [format {tran %.6gn %.6gn} $step $stop] \
        [format {meas tran d trig v(%s) val=%.6g %s=1 targ v(%s) val=%.6g %s=1} \
             $in [threshold $corner input_threshold_pct_$edge] $edge \
             $out [threshold $corner output_threshold_pct_$oedge] $oedge] \
        [format {meas tran v_start find v(%s) at=%.6gn} $out $lead] \
        "let v_end = v($out)\[length(v($out)) - 1\]"]
    foreach name {d v_start v_end} {
        lappend lines "echo \"R $job $name = \$&$name\""
    }
    lappend lines "destroy all"
    return $lines
}

# deck of the planned jobs
proc strand::paths::deck {corner circuit chain plan slews loads ext} {
    set lines {}
    set names [dict create]
    dict for {job where} $plan {
        lassign $where i j edge oedge
        lappend lines {*}[edge_job $corner $chain $job $edge $oedge [lindex $slews $i] [lindex $loads $j] $ext]
        dict set names $job {d v_start v_end}
    }
    set top [dict get $chain top]
    set map [dict create CHAIN $top LABEL "[dict get $corner name], extension $ext" \
        MODELCARD [strand::runner::modelcard $corner] NETLIST [dict get $circuit netlist] \
        TEMP [dict get $corner temp] SUPPLIES [dict get $circuit supplies] \
        IN [dict get $chain in] OUT [dict get $chain out] \
        INSTANCES [dict get $circuit instances] HOLD [dict get $circuit hold] JOBS [join $lines \n]]
    set text [strand::runner::template chain_tran.sp $map]
    return [dict create name "paths_$top ([dict size $plan] jobs, extension $ext)" text $text jobs $names]
}

# Returns "" for a measured delay and a settled output, else the reason.
# Fail an output that did not start at the other rail. Then the chain's sense is not STA's, or
# the state before the edge did not settle.
proc strand::paths::judge {job r vdd oedge} {
    variable settled_pct
    set s [expr {$settled_pct / 100.0 * $vdd}]
    set start [expr {$oedge eq "rise" ? 0.0 : double($vdd)}]
    set end [expr {$oedge eq "rise" ? double($vdd) : 0.0}]
    set sense [expr {$oedge eq "rise" ? "low" : "high"}]
    if {[dict exists $r v_start] && abs([dict get $r v_start] - $start) > $s} {
        error "paths: job $job: output at [dict get $r v_start] V before the input edge, not settled $sense"
    }
    foreach name {d v_start v_end} {
        if {![dict exists $r $name]} {
            return [expr {$name eq "d" ? "no delay (the measurement did not trigger)" : "no $name"}]
        }
    }
    if {abs([dict get $r v_end] - $end) > $s} {
        return "output at [dict get $r v_end] V at the end of the transient, not settled [expr {$oedge eq "rise" ? "high" : "low"}]"
    }
    return ""
}

# run the jobs, extending holds
# RUNNER stands in for strand::runner::run. Returns job -> d v_start v_end, in s and V.
proc strand::paths::simulate {corner netfile chain plan slews loads {runner strand::runner::run} {hold {}}} {
    variable extensions
    set circuit [circuit $corner $netfile $chain $hold]
    set vdd [dict get $corner vdd]
    set out [dict create]
    set pending $plan
    set why [dict create]
    for {set ext 0} {[dict size $pending] > 0} {incr ext} {
        if {$ext > $extensions} {
            set job [lindex [dict keys $pending] 0]
            error "paths: [dict size $pending] transient(s) did not trigger or settle after $extensions extensions, e.g. job $job: [dict get $why $job]"
        }
        set d [deck $corner $circuit $chain $pending $slews $loads $ext]
        set label [expr {$ext ? "paths (extension $ext)" : "paths"}]
        set res [lindex [{*}$runner [list $d] -tolerant 1 -label $label] 0]
        set next [dict create]
        dict for {job where} $pending {
            set r [expr {[dict exists $res $job] ? [dict get $res $job] : {}}]
            set w [judge $job $r $vdd [lindex $where 3]]
            if {$w ne ""} {
                if {[dict exists $res __error__]} { append w " ([dict get $res __error__])" }
                dict set why $job $w
                dict set next $job $where
                continue
            }
            dict set out $job $r
        }
        set pending $next
    }
    return $out
}

# Require the library's thresholds to equal the corner's, which ngspice measures at.
proc strand::paths::same_thresholds {libfile corner} {
    set items [strand::corner::parse_header [strand::corner::read_header $libfile] $libfile]
    set lib [dict create]
    foreach item $items {
        if {[lindex $item 0] eq "simple"} { dict set lib [lindex $item 1] [lindex $item 2] }
    }
    set h [dict get $corner header]
    foreach edge {rise fall} {
        foreach a [list input_threshold_pct_$edge output_threshold_pct_$edge \
                       slew_lower_threshold_pct_$edge slew_upper_threshold_pct_$edge] {
            lappend attrs $a
        }
    }
    lappend attrs slew_derate_from_library
    foreach a $attrs {
        if {![dict exists $lib $a]} { error "paths: the library $libfile has no $a" }
        if {![dict exists $h $a]} { error "paths: the corner's header has no $a" }
        set x [dict get $lib $a]; set y [dict get $h $a]
        if {![string is double -strict $x] || abs($x - $y) > 1e-9} {
            error "paths: the library's $a is $x, the corner's $y"
        }
    }
}

# the bench

# The chains cross every combinational cell of the library. A cell with storage is on no chain,
# so it is named and not timed.
proc strand::paths::crosses_all {libfile chains} {
    set used {}
    foreach chain $chains { foreach i [dict get $chain instances] { lappend used [dict get $i cell] } }
    set storing [storage_cells [strand::bench::read_liberty $libfile]]
    foreach cell $storing { puts "paths: $cell holds storage, so no chain crosses it and it is not timed" }
    set missing {}
    foreach cell [strand::mapping::lib_cells $libfile] {
        if {$cell ni $used && $cell ni $storing} { lappend missing $cell }
    }
    if {[llength $missing]} {
        error "paths: the chains cross no [join $missing {, }] of the library $libfile"
    }
}

# the cells of the library LIB with an ff, latch or statetable group
proc strand::paths::storage_cells {lib} {
    set out {}
    foreach cell [strand::bench::items $lib group cell] {
        foreach it [strand::bench::items [lindex $cell 3] group] {
            if {[lindex $it 1] in {ff latch ff_bank latch_bank statetable}} { lappend out [lindex $cell 2 0]; break }
        }
    }
    return $out
}

# Direction and three_state of every pin of the library LIB: dict cell -> pin -> dict.
proc strand::paths::lib_pins {lib} {
    set out [dict create]
    foreach cell [strand::bench::items $lib group cell] {
        foreach pin [strand::bench::items [lindex $cell 3] group pin] {
            set b [lindex $pin 3]
            dict set out [lindex $cell 2 0] [lindex $pin 2 0] [dict create \
                direction [strand::bench::simple $b direction] three_state [strand::bench::simple $b three_state]]
        }
    }
    return $out
}

# The stages of CHAIN from its input to its output: dicts inst cell in out type, type
# three_state_enable where the input is in the output's three_state, else combinational.
proc strand::paths::stages {chain pins} {
    set net [dict get $chain in]
    set out {}
    set instances [dict get $chain instances]
    while {$net ne [dict get $chain out]} {
        if {[llength $out] > [llength $instances]} { error "paths: the chain loops" }
        set hits {}
        foreach i $instances {
            dict for {pin n} [dict get $i conns] {
                if {$n ne $net} continue
                set cell [dict get $i cell]
                if {![dict exists $pins $cell $pin]} { error "paths: the library has no pin $pin of $cell" }
                if {[dict get $pins $cell $pin direction] eq "input"} { lappend hits [list $i $pin] }
            }
        }
        if {[llength $hits] != 1} { error "paths: net $net drives [llength $hits] inputs, not one" }
        lassign [lindex $hits 0] i pin
        set cell [dict get $i cell]
        set outs {}
        dict for {p n} [dict get $i conns] {
            if {[dict get $pins $cell $p direction] eq "output"} { lappend outs $p $n }
        }
        if {[llength $outs] != 2} { error "paths: instance [dict get $i inst] drives [expr {[llength $outs] / 2}] nets, not one" }
        lassign $outs opin net
        set ts [dict get $pins $cell $opin three_state]
        set type [expr {[regexp "(^|\[^A-Za-z0-9_\])${pin}(\$|\[^A-Za-z0-9_\])" $ts] ? "three_state_enable" : "combinational"}]
        lappend out [dict create inst [dict get $i inst] cell $cell in $pin out $opin type $type]
    }
    return $out
}

# The arcs of CHAIN's stages that the library LIB lacks, each as "cell in->out type".
proc strand::paths::missing_arcs {lib chain} {
    set have [dict create]
    foreach g [strand::bench::arc_keys $lib] {
        dict set have [list [dict get $g cell] [dict get $g related] [dict get $g pin] [dict get $g type]] 1
    }
    set pins [lib_pins $lib]
    foreach i [dict get $chain instances] {
        if {![dict exists $pins [dict get $i cell]]} { return [list "cell [dict get $i cell]"] }
    }
    set out {}
    foreach st [stages $chain $pins] {
        if {![dict exists $have [list [dict get $st cell] [dict get $st in] [dict get $st out] [dict get $st type]]]} {
            lappend out "[dict get $st cell] [dict get $st in]->[dict get $st out] [dict get $st type]"
        }
    }
    return $out
}

# The chains to time on the library LIB, SPECS a list of file and spec. A chain whose arc the
# library leaves out is named and left out, and a chain that stands in for it is timed instead.
# Returns a list of file, spec and chain.
proc strand::paths::scope {lib specs} {
    set kept {}
    set seen {}
    set dropped {}
    foreach {file spec} $specs {
        lappend seen [file tail $file]
        if {[dict exists $spec instead]} {
            if {[dict get $spec instead] ni $seen} { error "paths: chain [file tail $file] stands in for [dict get $spec instead], which no chain before it is" }
            if {[dict get $spec instead] ni $dropped} continue
        }
        set chain [read_chain $file]
        set missing [missing_arcs $lib $chain]
        if {[llength $missing]} {
            puts "paths: chain [file tail $file] left out, since the library has no [join $missing {, }]"
            lappend dropped [file tail $file]
            continue
        }
        lappend kept $file $spec $chain
    }
    if {[llength $kept] == 0} { error "paths: no chain left to time" }
    return $kept
}

# Prints one line a point and worst_error_pct, and returns the worst error.
proc strand::paths::run {libfile corner netfile args} {
    variable slews
    variable loads
    variable chains
    set opts [dict create -chain "" -chains "" -slews $slews -loads $loads]
    if {[llength $args] % 2} { error "paths: options come in pairs: $args" }
    foreach {k v} $args {
        if {![dict exists $opts $k]} { error "paths: unknown option $k (-chain, -chains, -slews, -loads)" }
        dict set opts $k $v
    }
    set sl [dict get $opts -slews]
    set ld [dict get $opts -loads]
    foreach {what list} [list slews $sl loads $ld] {
        if {[llength $list] == 0} { error "paths: no $what" }
        foreach v $list {
            if {![string is double -strict $v] || $v <= 0} { error "paths: $what: $v is not a positive number" }
        }
    }
    if {![file isfile $libfile]} { error "paths: no Liberty file $libfile" }
    foreach k {name vdd temp header voltage_map} {
        if {![dict exists $corner $k]} { error "paths: the corner has no $k" }
    }
    same_thresholds $libfile $corner
    if {[dict get $opts -chain] ne ""} {
        set specs [list [dict get $opts -chain] {edges {rise fall}}]
    } elseif {[dict get $opts -chains] ne ""} {
        set specs [dict get $opts -chains]
    } else {
        set specs {}
        foreach {file spec} $chains { lappend specs [file join [strand::root] sta $file] $spec }
    }
    set kept [scope [strand::bench::read_liberty $libfile] $specs]
    crosses_all $libfile [lmap {file spec chain} $kept {set chain}]

    set points {}
    foreach {file spec chain} $kept {
        set edges [dict get $spec edges]
        set hold [expr {[dict exists $spec hold] ? [dict get $spec hold] : {}}]
        set sta [sta_delays $libfile $file $chain $sl $ld $edges]
        set plan [plan $sta $sl $ld $edges]
        set res [simulate $corner $netfile $chain $plan $sl $ld strand::runner::run $hold]
        foreach p [figure $sta $res $plan $sl $ld] { lappend points [dict replace $p chain [file tail $file]] }
    }
    foreach p $points {
        puts [format "paths: %s, input %s, slew %.4g ns, load %.4g pF: sta %.5f ns, ngspice %.5f ns, error %.2f%%" \
                  {*}[lmap k {chain edge slew load sta spice error} {dict get $p $k}]]
    }
    set worst [worst $points]
    puts [format "worst_error_pct = %.4f" $worst]
    return $worst
}

# error of each point
# Error is |STA - ngspice| / ngspice in percent.
proc strand::paths::figure {sta res plan slews loads} {
    set points {}
    dict for {job where} $plan {
        lassign $where i j edge
        if {![dict exists $res $job]} { error "paths: ngspice gave no job $job" }
        set r [dict get $res $job]
        if {![dict exists $r d]} { error "paths: job $job has no delay" }
        set spice [expr {[dict get $r d] * 1e9}]
        if {$spice <= 0} { error "paths: job $job: ngspice delay $spice ns of the $edge is not positive" }
        if {![dict exists $sta [list $i $j $edge]]} { error "paths: no sta delay for job $job" }
        set st [dict get $sta [list $i $j $edge] delay]
        set err [expr {abs($st - $spice) / $spice * 100.0}]
        lappend points [dict create edge $edge slew [lindex $slews $i] load [lindex $loads $j] \
            sta $st spice $spice error $err]
    }
    if {[llength $points] == 0} { error "paths: no point was timed" }
    return $points
}

# worst error in percent
proc strand::paths::worst {points} {
    if {[llength $points] == 0} { error "paths: no point, so no worst error" }
    set w ""
    foreach p $points {
        set e [dict get $p error]
        if {$w eq "" || $e > $w} { set w $e }
    }
    return $w
}
