namespace eval strand::bench {
    variable seed 20261219

    # Keep unseen points this share of their interval away from its ends and its midpoint, where
    # the grid and the refinement probes lie.
    variable keep_off 0.05

    # The corner whose recognised sequential cells the function and arcs benches judge.
    variable sequential_corner tt_025C_1v80
}

# The cells a simulating bench judges: all it is given, or the sample cells alone where
# STRAND_BENCH_CELLS is "sample", as CI sets it to stay within its time. The bench says so.
proc strand::bench::judged {cells} {
    if {![info exists ::env(STRAND_BENCH_CELLS)] || $::env(STRAND_BENCH_CELLS) eq ""} { return $cells }
    if {$::env(STRAND_BENCH_CELLS) ne "sample"} { error "bench: STRAND_BENCH_CELLS must be empty or sample, not '$::env(STRAND_BENCH_CELLS)'" }
    set kept [lmap c $cells {expr {$c in $strand::flow::sample ? $c : [continue]}}]
    set left [lmap c $cells {expr {$c in $strand::flow::sample ? [continue] : $c}}]
    if {[llength $kept] == 0} { error "bench: none of [join $cells {, }] is a sample cell" }
    puts "judged on the sample cells alone (STRAND_BENCH_CELLS=sample): [join $kept {, }]; not judged here: [join $left {, }]"
    return $kept
}

proc strand::bench::lib_path {corner {kind plain}} {
    return [file join [strand::root] liberty $kind [dict get $corner name] strand_hd.lib]
}

# One file holding every default cell's extraction of KIND, for the benches that read all cells
# from one netlist file as signoff hands them.
proc strand::bench::combined_netlist {kind} {
    set out [file join [strand::root] build [expr {$kind eq "rc" ? "rc" : "rc_c"}] cells.spice]
    set text ""
    foreach cell $strand::flow::cells {
        set strand::flow::netlist $kind
        set f [open [strand::flow::netfile $cell]]; append text [read $f] \n; close $f
    }
    set f [open $out.[pid].tmp w]; puts -nonewline $f $text; close $f
    file rename -force $out.[pid].tmp $out
    return $out
}

# Liberty file as statements
proc strand::bench::read_liberty {file} {
    if {![file readable $file]} { error "bench: no Liberty file $file" }
    set f [open $file]; set text [read $f]; close $f
    return [strand::corner::parse_header $text $file]
}

proc strand::bench::items {body kind {name ""}} {
    set out {}
    foreach it $body {
        if {[lindex $it 0] ne $kind} continue
        if {$name ne "" && [lindex $it 1] ne $name} continue
        lappend out $it
    }
    return $out
}

proc strand::bench::simple {body name} {
    foreach it [items $body simple $name] { return [lindex $it 2] }
    return ""
}

proc strand::bench::numbers {text} {
    set out {}
    foreach v [split [string map {" " ""} $text] ,] {
        if {![string is double -strict $v]} { error "bench: '$v' is not a number" }
        lappend out [expr {double($v)}]
    }
    return $out
}

# Timing groups of a library, each with its cell, pin, related, sense, when, type, the kinds it
# tables and their index. A combinational group holds all four kinds. A three-state group holds
# the kinds of the directions it drives, and a disable group's scalar transitions are not read.
proc strand::bench::timing_groups {lib} {
    set out {}
    foreach cell [items $lib group cell] {
        set cname [lindex $cell 2 0]
        foreach pin [items [lindex $cell 3] group pin] {
            set pname [lindex $pin 2 0]
            foreach t [items [lindex $pin 3] group timing] {
                set b [lindex $t 3]
                set type [simple $b timing_type]
                if {$type eq ""} { set type combinational }
                set where "bench: $cname $pname timing from [simple $b related_pin] \"[simple $b when]\""
                if {$type ni {combinational three_state_enable three_state_disable}} { error "$where: timing_type $type is not read" }
                set g [dict create cell $cname pin $pname related [simple $b related_pin] \
                    sense [simple $b timing_sense] when [simple $b when] type $type kinds {}]
                foreach k {cell_rise cell_fall rise_transition fall_transition} {
                    set tab [items $b group $k]
                    if {[llength $tab] == 0 && $type ne "combinational"} continue
                    if {[llength $tab] != 1} { error "$where has [llength $tab] $k tables" }
                    set tb [lindex $tab 0 3]
                    if {[llength [items $tb complex index_1]] == 0} {
                        if {$type eq "three_state_disable" && [string match *_transition $k]} continue
                        error "$where: $k has no index"
                    }
                    set i1 [numbers [lindex [items $tb complex index_1] 0 2 0]]
                    set i2 [numbers [lindex [items $tb complex index_2] 0 2 0]]
                    set rows [lmap r [lindex [items $tb complex values] 0 2] {numbers $r}]
                    if {[dict exists $g index_1] && ([dict get $g index_1] ne $i1 || [dict get $g index_2] ne $i2)} {
                        error "$where: $k is on another index than the group's other tables"
                    }
                    dict set g index_1 $i1
                    dict set g index_2 $i2
                    dict set g $k $rows
                    dict lappend g kinds $k
                }
                if {![dict exists $g cell_rise] && ![dict exists $g cell_fall]} { error "$where has no delay table" }
                lappend out $g
            }
        }
    }
    return $out
}

# The timing groups of a library by their keys alone: dicts cell pin related sense when type.
proc strand::bench::arc_keys {lib} {
    set out {}
    foreach cell [items $lib group cell] {
        foreach pin [items [lindex $cell 3] group pin] {
            foreach t [items [lindex $pin 3] group timing] {
                set b [lindex $t 3]
                set type [simple $b timing_type]
                lappend out [dict create cell [lindex $cell 2 0] pin [lindex $pin 2 0] related [simple $b related_pin] \
                    sense [simple $b timing_sense] when [simple $b when] type [expr {$type eq "" ? "combinational" : $type}]]
            }
        }
    }
    return $out
}

# An attribute ATTR of every output pin that has it: dict cell -> pin -> pF.
proc strand::bench::output_caps {lib {attr max_capacitance}} {
    set out [dict create]
    foreach cell [items $lib group cell] {
        foreach pin [items [lindex $cell 3] group pin] {
            if {[simple [lindex $pin 3] direction] ne "output"} continue
            set c [simple [lindex $pin 3] $attr]
            if {$c ne ""} { dict set out [lindex $cell 2 0] [lindex $pin 2 0] [expr {double($c)}] }
        }
    }
    return $out
}

# when as pin values
proc strand::bench::state_of {when} {
    set s [dict create]
    foreach lit [split [string map {" " "" ( "" ) ""} $when] &] {
        if {$lit eq ""} continue
        if {[string index $lit 0] eq "!"} { dict set s [string range $lit 1 end] 0 } else { dict set s $lit 1 }
    }
    return $s
}

# Draw from our own linear congruential generator, so that the points are the same on every
# machine and Tcl version.
proc strand::bench::rand {} {
    variable state
    set state [expr {($state * 6364136223846793005 + 1442695040888963407) % (1 << 64)}]
    return [expr {($state >> 11) / double(1 << 53)}]
}

# off-grid share of an interval
proc strand::bench::offgrid {} {
    variable keep_off
    while 1 {
        set u [expr {$keep_off + (1 - 2 * $keep_off) * [rand]}]
        if {abs($u - 0.5) >= $keep_off} { return $u }
    }
}

proc strand::bench::point {index i u} {
    return [expr {[lindex $index $i] + $u * ([lindex $index [expr {$i + 1}]] - [lindex $index $i])}]
}

# Draw one point in the last interval of each axis and one anywhere, all off the grid.
proc strand::bench::unseen_points {i1 i2} {
    set n1 [expr {[llength $i1] - 1}]; set n2 [expr {[llength $i2] - 1}]
    set pts {}
    set a [expr {int([rand] * $n2)}]
    lappend pts [list [point $i1 [expr {$n1 - 1}] [offgrid]] [point $i2 $a [offgrid]]]
    set b [expr {int([rand] * $n1)}]
    lappend pts [list [point $i1 $b [offgrid]] [point $i2 [expr {$n2 - 1}] [offgrid]]]
    set a [expr {int([rand] * $n1)}]; set b [expr {int([rand] * $n2)}]
    lappend pts [list [point $i1 $a [offgrid]] [point $i2 $b [offgrid]]]
    return $pts
}

# cell records to simulate
proc strand::bench::records {cells corner netfile} {
    set recs [dict create]
    foreach cell $cells {
        if {[catch {strand::flow::load $corner $cell} rec]} {
            set rec [lindex [strand::flow::logic [list $cell] $corner] 0]
        }
        if {$netfile ne ""} {
            set fresh [strand::netlist::read $cell $netfile]
            dict set rec text [dict get $fresh text]
        }
        dict set recs $cell $rec
    }
    return $recs
}

# The arc groups of RECS that the library GROUPS lack, each as "cell related->pin type sense".
proc strand::bench::absent {recs groups} {
    set have [dict create]
    foreach g $groups {
        dict set have [list [dict get $g cell] [dict get $g related] [dict get $g pin] [dict get $g type] [dict get $g sense]] 1
    }
    set out {}
    dict for {cell rec} $recs {
        set arcs [dict get $rec arcs]
        if {[dict exists $rec three_state_arcs]} { lappend arcs {*}[dict get $rec three_state_arcs] }
        foreach a $arcs {
            set type [expr {[dict exists $a type] ? [dict get $a type] : "combinational"}]
            set key [list $cell [dict get $a related] [dict get $a pin] $type [dict get $a sense]]
            if {[dict exists $have $key]} continue
            set name "$cell [dict get $a related]->[dict get $a pin] $type [dict get $a sense]"
            if {$name ni $out} { lappend out $name }
        }
    }
    return $out
}

# The states of REC that group G's table covers: the one its when names, or every state of its
# sense for the group without when.
proc strand::bench::states_of {rec g} {
    if {[dict get $g type] eq "combinational"} {
        set arcs [dict get $rec arcs]
    } else {
        set arcs [strand::tristate::arcs $rec]
    }
    set out {}
    foreach a $arcs {
        set type [expr {[dict exists $a type] ? [dict get $a type] : "combinational"}]
        if {$type ne [dict get $g type] || [dict get $a related] ne [dict get $g related] \
                || [dict get $a pin] ne [dict get $g pin] || [dict get $a sense] ne [dict get $g sense]} continue
        if {[dict get $g when] ne "" && [state_of [dict get $a when]] ne [state_of [dict get $g when]]} continue
        lappend out $a
    }
    if {[llength $out] == 0} { error "bench: [dict get $g cell] [dict get $g related]->[dict get $g pin] [dict get $g type] \"[dict get $g when]\": no arc of the cell's logic has this state and sense" }
    return $out
}

# Judge every written table at three off-grid points against direct ngspice runs. The figure is
# the worst error as a share of max(5%, 2 ps). Arcs of the cells that the library leaves out are
# named and not judged.
proc strand::bench::unseen {corner libfile netfile} {
    variable seed
    variable state $seed
    set lib [read_liberty $libfile]
    set groups [timing_groups $lib]
    if {[llength $groups] == 0} { error "bench: $libfile has no timing group" }
    set cells [judged [lsort -unique [lmap g $groups {dict get $g cell}]]]
    set groups [lmap g $groups {expr {[dict get $g cell] in $cells ? $g : [continue]}}]
    set recs [records $cells $corner $netfile]

    # A three-state output's own capacitance is part of the written loads and of its
    # max_capacitance, so the simulation's load is the written one less that capacitance. Its
    # jobs take their pull and windows from that max_capacitance.
    set caps [output_caps $lib]
    set own [output_caps $lib capacitance]
    dict for {cell rec} $recs {
        foreach o [dict get $rec outputs] {
            if {[dict get $rec three_state $o] eq "" || ![dict exists $caps $cell $o]} continue
            set ext [expr {[dict get $caps $cell $o] - ([dict exists $own $cell $o] ? [dict get $own $cell $o] : 0.0)}]
            dict set recs $cell drive $o [dict get [strand::timing::drives $corner [dict create $o $ext]] $o]
        }
    }
    foreach name [absent $recs $groups] { puts "unseen: not in the library, not judged: $name" }

    # Simulate every state of a group without when, since its table is the largest over them.
    set pts {}; set owner {}; set drawn {}
    set tpts {}; set towner {}
    for {set gi 0} {$gi < [llength $groups]} {incr gi} {
        set g [lindex $groups $gi]
        set rec [dict get $recs [dict get $g cell]]
        set arcs [states_of $rec $g]
        set k 0
        set cz [expr {[dict exists $own [dict get $g cell] [dict get $g pin]] ? [dict get $own [dict get $g cell] [dict get $g pin]] : 0.0}]
        lappend drawn [unseen_points [dict get $g index_1] [dict get $g index_2]]
        foreach p [lindex $drawn end] {
            foreach a $arcs {
                set it [dict create rec $rec arc $a slew [lindex $p 0] load [expr {[lindex $p 1] - $cz}]]
                if {[dict get $g type] eq "combinational"} {
                    lappend pts $it
                    lappend owner [list $gi $k]
                } else {
                    lappend tpts [dict replace $it kind [expr {[dict get $g type] eq "three_state_enable" ? "enable" : "disable"}]]
                    lappend towner [list $gi $k]
                }
            }
            incr k
        }
    }
    set res [expr {[llength $pts] ? [strand::timing::simulate $corner $pts unseen] : {}}]
    set derate [dict get [strand::timing::thresholds $corner] derate]
    foreach it $tpts r [expr {[llength $tpts] ? [strand::tristate::simulate $corner $tpts "unseen three-state"] : {}}] {
        lappend res [strand::tristate::values [dict get $it arc] $r $derate]
    }
    lappend owner {*}$towner

    # largest over states
    set sim [dict create]
    foreach o $owner r $res {
        dict for {kind v} $r {
            if {![dict exists $sim $o $kind] || [dict get $sim $o $kind] < $v} { dict set sim $o $kind $v }
        }
    }
    set worst 0.0; set where ""
    for {set gi 0} {$gi < [llength $groups]} {incr gi} {
        set g [lindex $groups $gi]
        set name "[dict get $g cell] [dict get $g related]->[dict get $g pin][expr {[dict get $g type] eq "combinational" ? "" : " [dict get $g type]"}] \"[dict get $g when]\""
        set k 0
        foreach p [lindex $drawn $gi] {
            foreach kind [dict get $g kinds] {
                if {![dict exists $sim [list $gi $k] $kind]} { error "bench: $name $kind: no state of the group measured it" }
                set y [dict get $sim [list $gi $k] $kind]
                set t [strand::grid::bilinear [dict get $g index_1] [dict get $g index_2] [dict get $g $kind] {*}$p]
                set share [expr {abs($t - $y) / [strand::grid::bound $y]}]
                puts [format "unseen %s %s at slew %.5g ns, load %.5g pF: table %.5g ns, ngspice %.5g ns, %.3f of the bound" \
                    $name $kind {*}$p $t $y $share]
                if {$share > $worst} { set worst $share; set where "$name $kind at $p" }
            }
            incr k
        }
    }
    puts "worst at: $where"
    puts [format "worst_share = %.4f" $worst]
    return $worst
}

# Judge the sequential cells recognised at the corner SEQUENTIAL_CORNER and written into none of
# the libraries LIBS against that corner's shipped Liberty, for the bench NAME, function or
# arcs. Returns the count of cells unproved or of arc differences.
proc strand::bench::sequential {name libs} {
    variable sequential_corner
    set written {}
    foreach f $libs { lappend written {*}[dict keys [strand::proof::read_ours $f]] }
    set corner [strand::corner::load $sequential_corner]
    set recs {}
    foreach rec [strand::flow::sequential_records $corner] {
        if {[dict get $rec cell] ni $written} { lappend recs $rec }
    }
    set names [lmap rec $recs {dict get $rec cell}]
    puts "sequential cells, recognised and not yet written: [expr {[llength $names] ? [join $names {, }] : "none"}]"
    if {[llength $recs] == 0} { return 0 }
    switch -- $name {
        function { return [strand::proof::sequential_cells $recs [dict get $corner shipped]] }
        arcs { return [strand::arcdiff::sequential_cells $recs [dict get $corner shipped]] }
    }
    error "bench: no sequential judgement for the bench $name"
}

proc strand::bench::run {name o} {
    # signoff's corner unless -corner
    set cname [dict get $o -corner]
    if {$cname eq "" && [info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne ""} { set cname $::env(SIGNOFF_CORNER) }
    if {$cname eq ""} { set cname $strand::flow::corner }
    set corner [strand::corner::load $cname]
    set kind [dict get $o -kind]
    set strand::flow::netlist $kind
    set netfile [dict get $o -netlist]

    # signoff's netlists and model header
    if {$netfile eq "" && [info exists ::env(SIGNOFF_NETLIST)]} { set netfile $::env(SIGNOFF_NETLIST) }
    if {$netfile eq "" && $kind ne "plain"} { set netfile [combined_netlist $kind] }
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        set f [open $::env(SIGNOFF_HEADER)]; dict set corner modeltext [string trim [read $f]]; close $f
    }
    set lib [dict get $o -lib]
    if {$lib eq ""} { set lib [lib_path $corner $kind] }
    switch -- $name {
        unseen { unseen $corner $lib $netfile }
        paths {
            if {$netfile eq ""} { set netfile [dict get [strand::corner::kit] spice] }
            strand::paths::run $lib $corner $netfile
        }
        leakage { strand::leakbench::bench $corner $lib $netfile }
        reduction { strand::reduction::bench $corner $lib $netfile }
        pincap { strand::pincap::bench $corner $lib $netfile }
        playback { strand::playbench::bench $corner $lib $netfile }
        function - arcs - mapping {
            # These benches simulate nothing, so signoff runs them once. With -all they judge
            # every committed library of the kind against its own corner's shipped Liberty.
            set pairs {}
            if {![dict get $o -all]} {
                lappend pairs $lib $corner
            } else {
                foreach dir [lsort [glob -nocomplain -type d -directory [file join [strand::root] liberty $kind] *]] {
                    set f [file join $dir strand_hd.lib]
                    if {![file exists $f]} { error "bench: $dir holds no strand_hd.lib" }
                    lappend pairs $f [strand::corner::load [file tail $dir]]
                }
                if {[llength $pairs] == 0} { error "bench: no committed library under liberty/$kind" }
            }
            # one total over the libraries and the sequential cells, as signoff reads one figure
            set total 0
            foreach {f c} $pairs {
                puts "library [file tail [file dirname $f]]: $f"
                switch -- $name {
                    function { incr total [strand::proof::libraries [list $f] [dict get $c shipped]] }
                    arcs {
                        incr total [strand::arcdiff::library $f [dict get $c shipped]]
                        # CharLib characterised the kit's plain netlists.
                        if {$kind eq "plain" && [dict get $c name] eq $strand::charlib::corner} { strand::charlib::bench $f [dict get $c shipped] }
                    }
                    mapping { strand::mapping::bench $f }
                }
            }
            if {$name ne "mapping" && $kind eq "plain" && [dict get $o -all]} {
                incr total [sequential $name [lmap {f c} $pairs {set f}]]
            }
            switch -- $name {
                function { puts "unproved = $total" }
                arcs { puts "shipped_differences = $total" }
            }
        }
        default { error "bench: no bench $name" }
    }
}
