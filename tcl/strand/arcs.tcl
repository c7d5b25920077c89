package require Tcl 8.6

namespace eval strand::arcs {}

# when text of a side state
proc strand::arcs::when {state} {
    set lits {}
    dict for {name v} $state { lappend lits [expr {$v ? $name : "!$name"}] }
    return [join $lits &]
}

# Write sdf_cond as the kit's own Liberty files do, such as A2==1'b1 & B1==1'b0.
proc strand::arcs::sdf_cond {state} {
    set terms {}
    dict for {name v} $state { lappend terms "$name==1'b$v" }
    return [join $terms " & "]
}

# combinational and three-state arcs, or a flip-flop's clock and constraint arcs
proc strand::arcs::find {rec} {
    if {[dict exists $rec sequential]} { return [sequential $rec] }
    foreach k {inputs outputs truth cccs} {
        if {![dict exists $rec $k]} { error "arcs: the record has no $k (run ccc and logic first)" }
    }
    set inputs [dict get $rec inputs]
    set n [llength $inputs]
    set arcs {}
    set tristate {}
    foreach o [dict get $rec outputs] {
        set truth [dict get $rec truth $o]
        if {[llength $truth] != (1 << $n)} {
            error "arcs: truth table of $o has [llength $truth] entries, not [expr {1 << $n}]"
        }
        for {set k 0} {$k < $n} {incr k} {
            set x [lindex $inputs $k]
            set side [lreplace $inputs $k $k]
            set xbit [expr {1 << ($n - 1 - $k)}]
            for {set s 0} {$s < (1 << ($n - 1))} {incr s} {
                # spread side bits around x
                set state [dict create]
                set i0 0
                set j 0
                foreach name $side {
                    set v [expr {($s >> ($n - 2 - $j)) & 1}]
                    dict set state $name $v
                    set pos [lsearch -exact $inputs $name]
                    if {$v} { set i0 [expr {$i0 | (1 << ($n - 1 - $pos))}] }
                    incr j
                }
                set i1 [expr {$i0 | $xbit}]
                set v0 [lindex $truth $i0]
                set v1 [lindex $truth $i1]
                foreach v [list $v0 $v1] {
                    if {$v ni {0 1 Z}} {
                        error "arcs: $o is '$v' at vector [expr {$v eq $v0 ? $i0 : $i1}]: no arcs from an X level"
                    }
                }
                set base [dict create related $x pin $o state $state \
                    when [when $state] sdf_cond [sdf_cond $state]]
                if {$v0 in {0 1} && $v1 in {0 1}} {
                    if {$v0 == $v1} continue
                    lappend arcs [dict merge $base [dict create type combinational \
                        sense [expr {$v1 == 1 ? "positive_unate" : "negative_unate"}]]]
                } elseif {$v0 eq "Z" && $v1 ne "Z"} {
                    # x rising enables, falling disables
                    lappend tristate [dict merge $base {type three_state_enable sense positive_unate}]
                    lappend tristate [dict merge $base {type three_state_disable sense negative_unate}]
                } elseif {$v1 eq "Z" && $v0 ne "Z"} {
                    lappend tristate [dict merge $base {type three_state_enable sense negative_unate}]
                    lappend tristate [dict merge $base {type three_state_disable sense positive_unate}]
                }
            }
        }
    }
    crosscheck $rec $arcs
    dict set rec arcs $arcs
    dict set rec three_state_arcs $tristate
    return $rec
}

# Check each combinational sense against the parity of its CCC paths, each stage inverting.
# An input that reaches the output by paths of both parities is not checked.
# Returns a list of {related pin parities}.
proc strand::arcs::crosscheck {rec arcs} {
    set cell [dict get $rec cell]
    set seen [dict create]
    set bad {}
    foreach a $arcs {
        if {[dict get $a type] ne "combinational"} continue
        set x [dict get $a related]
        set o [dict get $a pin]
        if {![dict exists $seen "$x $o"]} {
            dict set seen "$x $o" [strand::ccc::parities $rec $x $o]
        }
        set par [dict get $seen "$x $o"]
        if {[llength $par] == 0} {
            lappend bad "$x -> $o ([dict get $a when]): the truth table has an arc but no CCC path joins $x to $o"
            continue
        }
        if {[llength $par] > 1} continue
        set want [expr {$par == 1 ? "negative_unate" : "positive_unate"}]
        if {[dict get $a sense] ne $want} {
            lappend bad "$x -> $o when \"[dict get $a when]\": the truth table gives [dict get $a sense], but every CCC path from $x to $o has [expr {$par ? {odd} : {even}}] parity ($want)"
        }
    }
    if {[llength $bad] > 0} {
        error "arcs: sense cross-check failed for cell $cell:\n[join $bad \n]"
    }
    set out {}
    dict for {k par} $seen { lappend out [list {*}$k $par] }
    return $out
}

# group arcs by pins, type and sense
# Returns dicts of related pin type sense, with lists states and whens, in order of appearance.
proc strand::arcs::groups {arcs} {
    set g [dict create]
    foreach a $arcs {
        set key [list [dict get $a related] [dict get $a pin] [dict get $a type] [dict get $a sense]]
        if {![dict exists $g $key]} {
            lassign $key r p t s
            dict set g $key [dict create related $r pin $p type $t sense $s states {} whens {}]
        }
        set e [dict get $g $key]
        dict lappend e states [dict get $a state]
        dict lappend e whens [dict get $a when]
        dict set g $key $e
    }
    return [dict values $g]
}

# next_state at data vector V and stored value IQ
proc strand::arcs::next {rec v iq} {
    set i 0
    foreach b [concat $v $iq] { set i [expr {($i << 1) | $b}] }
    return [lindex [dict get $rec next_state] $i]
}

# Clock-to-output, setup, hold and pulse-width arcs of a flip-flop. Each arc keeps the side
# states that the measurements take: for the clock edge, the data vectors that move the output
# each way; for a data input, the vectors of the other data inputs under which next_state
# depends on it; for the pulse width, every vector that moves the output.
proc strand::arcs::sequential {rec} {
    foreach k {clock edge data next_state function outputs} {
        if {![dict exists $rec $k]} { error "arcs: the sequential record has no $k (run the logic stage first)" }
    }
    set cell [dict get $rec cell]
    set clock [dict get $rec clock]
    set data [dict get $rec data]
    set nd [llength $data]
    if {[llength [dict get $rec next_state]] != (1 << ($nd + 1))} {
        error "arcs: $cell: next_state has [llength [dict get $rec next_state]] entries, not [expr {1 << ($nd + 1)}]"
    }
    set edge [dict get $rec edge]
    if {$edge ni {rising falling}} { error "arcs: $cell: clock edge '$edge' is not rising or falling" }
    set vectors [strand::logic::vectors $data]

    # clock to output
    set arcs {}
    set moving {}
    foreach state $vectors {
        set v [dict values $state]
        if {[next $rec $v 0] == 1} { lappend moving [dict create data $state stored 0] }
        if {[next $rec $v 1] == 0} { lappend moving [dict create data $state stored 1] }
    }
    if {[llength $moving] == 0} { error "arcs: $cell: no data vector moves the stored value, so there is no clock-to-output arc" }
    dict for {o f} [dict get $rec function] {
        set rise {}
        set fall {}
        foreach m $moving {
            # The output rises where the stored value rises, or falls for IQ_N.
            set up [expr {[dict get $m stored] == 0}]
            if {$f eq "IQ_N"} { set up [expr {!$up}] }
            if {$up} { lappend rise $m } else { lappend fall $m }
        }
        lappend arcs [dict create type ${edge}_edge related $clock pin $o sense non_unate \
            states $moving rise_states $rise fall_states $fall]
    }

    # setup and hold
    foreach x $data {
        set k [lsearch -exact $data $x]
        set others [lreplace $data $k $k]
        set states {}
        foreach side [strand::logic::vectors $others] {
            set depends 0
            foreach iq {0 1} {
                set v0 {}; set v1 {}
                foreach name $data {
                    if {$name eq $x} { lappend v0 0; lappend v1 1 } else { lappend v0 [dict get $side $name]; lappend v1 [dict get $side $name] }
                }
                if {[next $rec $v0 $iq] != [next $rec $v1 $iq]} { set depends 1 }
            }
            if {$depends} { lappend states $side }
        }
        if {[llength $states] == 0} { continue }
        foreach type [list setup_$edge hold_$edge] {
            lappend arcs [dict create type $type related $clock pin $x sense - states $states]
        }
    }

    # pulse width
    lappend arcs [dict create type min_pulse_width related $clock pin $clock sense - states $moving]

    dict set rec arcs {}
    dict set rec three_state_arcs {}
    dict set rec seq_arcs $arcs
    set scan [scan $rec]
    if {[dict size $scan] > 0} { dict set rec scan $scan }
    return $rec
}

# A scan multiplexer in next_state: the data inputs that make it (data&!enable) | (in&enable).
# Returns dict enable in data, or an empty dict.
proc strand::arcs::scan {rec} {
    set data [dict get $rec data]
    if {[llength $data] != 3} { return {} }
    set vars [concat $data IQ]
    foreach e $data {
        foreach i $data {
            if {$i eq $e} continue
            set d [lindex [lmap x $data {expr {$x in [list $e $i] ? [continue] : $x}}] 0]
            if {[strand::function::table "($d&!$e) | ($i&$e)" $vars] eq [dict get $rec next_state]} {
                return [dict create enable $e in $i data $d]
            }
        }
    }
    return {}
}
