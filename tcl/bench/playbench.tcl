namespace eval strand::playbench {
    # Seed of the playback's unseen points, apart from the unseen bench's own.
    variable seed 20261221
}

# The netlist of CELL with every net at the order its playback chose, which `bin/strand-scout
# reduce` writes beside the netlist it characterises.
proc strand::playbench::reduced_file {cell} {
    return [file join [strand::root] build reduced $cell.chosen.spice]
}

proc strand::playbench::text_of {file cell} {
    return [dict get [strand::netlist::read $cell $file] text]
}

# The bench: every arc and state of each judged cell, at three unseen points
# a table, the netlist with every net at its chosen order against the full extraction. Delays
# are judged, transitions printed.
proc strand::playbench::bench {corner libfile netfile} {
    variable seed
    set ::strand::bench::state $seed
    set lib [strand::bench::read_liberty $libfile]
    set groups [strand::bench::timing_groups $lib]
    if {[llength $groups] == 0} { error "playback: $libfile has no timing group" }

    # judged cells, each with its reduced netlist
    set cells {}
    set absent {}
    foreach cell [strand::bench::judged [lsort -unique [lmap g $groups {dict get $g cell}]]] {
        if {[file readable [reduced_file $cell]]} { lappend cells $cell } else { lappend absent $cell }
    }
    if {[llength $absent]} { error "playback: no reduced netlist build/reduced/<cell>.chosen.spice of [join $absent {, }] (bin/strand-scout reduce)" }
    puts "playback: judged on [join $cells {, }]"

    # records of both netlists
    set full [strand::bench::records $cells $corner ""]
    set reduced [dict create]
    dict for {cell rec} $full {
        set file [expr {$netfile eq "" ? [strand::flow::netfile $cell] : [strand::reduction::cell_file $netfile $cell]}]
        dict set full $cell text [text_of $file $cell]
        dict set reduced $cell [dict replace $rec text [text_of [reduced_file $cell] $cell]]
    }

    # the same items on both netlists
    set own [strand::bench::output_caps $lib capacitance]
    set caps [strand::bench::output_caps $lib]
    set items {}; set titems {}; set names {}; set tnames {}
    foreach g $groups {
        set cell [dict get $g cell]
        if {$cell ni $cells} continue
        set cz [expr {[dict exists $own $cell [dict get $g pin]] ? [dict get $own $cell [dict get $g pin]] : 0.0}]
        set drawn [strand::bench::unseen_points [dict get $g index_1] [dict get $g index_2]]
        set name "$cell [dict get $g related]->[dict get $g pin][expr {[dict get $g type] eq "combinational" ? "" : " [dict get $g type]"}]"
        foreach a [strand::bench::states_of [dict get $full $cell] $g] {
            foreach p $drawn {
                foreach variant {full reduced} {
                    set rec [dict get [set $variant] $cell]
                    if {[dict get $g type] ne "combinational" && [dict exists $caps $cell [dict get $g pin]]} {
                        set ext [expr {[dict get $caps $cell [dict get $g pin]] - $cz}]
                        dict set rec drive [dict get $g pin] [dict get [strand::timing::drives $corner [dict create [dict get $g pin] $ext]] [dict get $g pin]]
                    }
                    set it [dict create rec $rec arc $a slew [lindex $p 0] load [expr {[lindex $p 1] - $cz}] variant $variant]
                    if {[dict get $g type] eq "combinational"} {
                        lappend items $it
                        if {$variant eq "full"} { lappend names [list $name [dict get $a when] $p] }
                    } else {
                        lappend titems [dict replace $it kind [expr {[dict get $g type] eq "three_state_enable" ? "enable" : "disable"}]]
                        if {$variant eq "full"} { lappend tnames [list $name [dict get $a when] $p] }
                    }
                }
            }
        }
    }
    set res [expr {[llength $items] ? [strand::playback::simulate $corner $items playback] : {}}]
    set tres [expr {[llength $titems] ? [strand::playback::tristate_simulate $corner $titems "playback three-state"] : {}}]

    # pairs
    set worst -1.0
    set where ""
    set tworst -1.0
    set twhere ""
    set count 0
    set silent {}
    foreach {fr rr} [concat $res $tres] n [concat $names $tnames] {
        lassign $n name when p
        set kinds [lsearch -all -inline -glob [dict keys $fr] cell_*]
        lassign [strand::playback::compare $fr $rr $kinds] share kind
        incr count
        if {$share eq "notrigger"} {
            puts [format "playback %s \"%s\" at slew %.5g ns, load %.5g pF: the reduced netlist %s" $name $when {*}$p $kind]
            lappend silent "$name \"$when\" at $p"
            continue
        }
        set line [format "playback %s \"%s\" at slew %.5g ns, load %.5g pF:" $name $when {*}$p]
        foreach k [dict keys $fr] {
            if {![dict exists $rr $k]} { error "playback: $name: the reduced netlist gave no $k" }
            append line [format " %s %.5g against %.5g ns," $k [dict get $rr $k] [dict get $fr $k]]
        }
        puts [format "%s %.3f of the bound at %s" $line $share $kind]
        if {$share > $worst} { set worst $share; set where "$name \"$when\" $kind at $p" }

        # transitions, printed but not judged
        set tkinds [lsearch -all -inline -glob [dict keys $fr] *_transition]
        if {[llength $tkinds]} {
            lassign [strand::playback::compare $fr $rr $tkinds] tshare tkind
            if {$tshare > $tworst} { set tworst $tshare; set twhere "$name \"$when\" $tkind at $p" }
        }
    }
    if {$count == 0} { error "playback: no arc to play back" }
    if {[llength $silent]} { error "playback: the reduced netlist did not trigger at [llength $silent] points, the first [lindex $silent 0]" }
    puts "worst at: $where"
    if {$tworst >= 0} { puts "transition worst at: $twhere" }
    puts [format "points = %d" $count]
    puts [format "worst_share = %.4g" $worst]
    if {$tworst >= 0} { puts [format "transition_worst_share = %.4g" $tworst] }
}
