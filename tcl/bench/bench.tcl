namespace eval strand::bench {
    variable seed 20261219

    # Keep unseen points this share of their interval away from its ends and its midpoint, where
    # the grid and the refinement probes lie.
    variable keep_off 0.05

    # The corner whose recognised sequential cells the function and arcs benches judge.
    variable sequential_corner tt_025C_1v80

    # timing_types read as delay tables and as constraints
    variable delay_types {combinational three_state_enable three_state_disable rising_edge}
    variable constraint_types {setup_rising setup_falling hold_rising hold_falling min_pulse_width}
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
# tables and their index. A combinational or rising_edge group holds all four kinds. A
# three-state group holds the kinds of the directions it drives, and a disable group's scalar
# transitions are not read. The constraint groups go apart into CONSTRAINTVAR, so that a reader
# of delay tables never sees them. Any other timing_type, and any table that its group's type
# does not hold, fails.
proc strand::bench::timing_groups {lib {constraintvar ""}} {
    variable delay_types
    variable constraint_types
    if {$constraintvar ne ""} { upvar 1 $constraintvar constraints }
    set constraints {}
    set out {}
    foreach cell [items $lib group cell] {
        set cname [lindex $cell 2 0]
        foreach pin [items [lindex $cell 3] group pin] {
            set pname [lindex $pin 2 0]
            foreach t [items [lindex $pin 3] group timing] {
                set b [lindex $t 3]
                set type [simple $b timing_type]
                if {$type eq ""} { set type combinational }
                if {$type in $constraint_types} {
                    lappend constraints [constraint_group $cname $pname $type $b]
                    continue
                }
                set where "bench: $cname $pname timing from [simple $b related_pin] \"[simple $b when]\""
                if {$type ni $delay_types} { error "$where: timing_type $type is not read" }
                set kinds {cell_rise cell_fall rise_transition fall_transition}
                foreach it [items $b group] {
                    if {[lindex $it 1] ni $kinds} { error "$where: table [lindex $it 1] of a $type group is not read" }
                }
                set g [dict create cell $cname pin $pname related [simple $b related_pin] \
                    sense [simple $b timing_sense] when [simple $b when] type $type kinds {}]
                foreach k $kinds {
                    set tab [items $b group $k]
                    if {[llength $tab] == 0 && $type ni {combinational rising_edge}} continue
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

# One constraint group of timing_type TYPE on PIN of CELL, its body B read: a dict cell pin
# related type kinds index_1 index_2 and a table a kind. A table over the related pin's
# transition alone, as min_pulse_width's, has no index_2 and one entry a row.
proc strand::bench::constraint_group {cell pin type b} {
    set where "bench: $cell $pin $type from [simple $b related_pin]"
    set kinds {rise_constraint fall_constraint}
    foreach it [items $b group] {
        if {[lindex $it 1] ni $kinds} { error "$where: table [lindex $it 1] of a constraint group is not read" }
    }
    set g [dict create cell $cell pin $pin related [simple $b related_pin] type $type kinds {}]
    foreach k $kinds {
        set tab [items $b group $k]
        if {[llength $tab] == 0} continue
        if {[llength $tab] != 1} { error "$where has [llength $tab] $k tables" }
        set tb [lindex $tab 0 3]
        if {[llength [items $tb complex index_1]] == 0} { error "$where: $k has no index" }
        set i1 [numbers [lindex [items $tb complex index_1] 0 2 0]]
        set i2 {}
        set rows [lmap r [lindex [items $tb complex values] 0 2] {numbers $r}]
        if {[llength [items $tb complex index_2]] > 0} {
            set i2 [numbers [lindex [items $tb complex index_2] 0 2 0]]
        } elseif {[llength $rows] == 1} {
            set rows [lmap v [lindex $rows 0] {list $v}]
        }
        set width [expr {[llength $i2] ? [llength $i2] : 1}]
        if {[llength $rows] != [llength $i1] || [llength [lsort -unique [concat $width [lmap r $rows {llength $r}]]]] != 1} {
            error "$where: $k values are not [llength $i1] x $width"
        }
        if {[dict exists $g index_1] && ([dict get $g index_1] ne $i1 || [dict get $g index_2] ne $i2)} {
            error "$where: $k is on another index than the group's other table"
        }
        dict set g index_1 $i1
        dict set g index_2 $i2
        dict set g $k $rows
        dict lappend g kinds $k
    }
    if {[llength [dict get $g kinds]] == 0} { error "$where has no constraint table" }
    return $g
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

# The arcs of RECS that the library's delay GROUPS and CONSTRAINTS lack, each as "cell
# related->pin type sense", a constraint without its sense.
proc strand::bench::absent {recs groups {constraints {}}} {
    set have [dict create]
    foreach g $groups {
        dict set have [list [dict get $g cell] [dict get $g related] [dict get $g pin] [dict get $g type] [dict get $g sense]] 1
    }
    foreach c $constraints {
        dict set have [list [dict get $c cell] [dict get $c related] [dict get $c pin] [dict get $c type] -] 1
    }
    set out {}
    dict for {cell rec} $recs {
        set arcs [dict get $rec arcs]
        if {[dict exists $rec three_state_arcs]} { lappend arcs {*}[dict get $rec three_state_arcs] }
        if {[dict exists $rec seq_arcs]} { lappend arcs {*}[dict get $rec seq_arcs] }
        foreach a $arcs {
            set type [expr {[dict exists $a type] ? [dict get $a type] : "combinational"}]
            set key [list $cell [dict get $a related] [dict get $a pin] $type [dict get $a sense]]
            if {[dict exists $have $key]} continue
            set name "$cell [dict get $a related]->[dict get $a pin] $type[expr {[dict get $a sense] eq "-" ? "" : " [dict get $a sense]"}]"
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

# The pairs of a rise and a fall state of flip-flop REC that the clock-to-output group G covers,
# as the timing run pairs them. Every data vector that moves the output is in one, since the
# table holds the slowest over them. A group with when is not of our form and fails.
proc strand::bench::edge_pairs {rec g} {
    set name "[dict get $g cell] [dict get $g related]->[dict get $g pin] [dict get $g type] \"[dict get $g when]\""
    if {![dict exists $rec sequential]} { error "bench: $name: the cell's logic finds no storage" }
    if {[dict get $g when] ne ""} { error "bench: $name: a clock-to-output table with when is not judged" }
    foreach a [dict get $rec seq_arcs] {
        if {[dict get $a type] ne [dict get $g type] || [dict get $a related] ne [dict get $g related] \
                || [dict get $a pin] ne [dict get $g pin] || [dict get $a sense] ne [dict get $g sense]} continue
        return [dict values [strand::timing::pairs $rec $a]]
    }
    error "bench: $name: no arc of the cell's logic has this edge and sense [dict get $g sense]"
}

# Judge every written delay table at three off-grid points, and at the points EXTRA ({slew
# load} each) where given, against direct ngspice runs. The figure is the worst error as a share
# of max(5%, 2 ps). Arcs of the cells that the library leaves out are named and not judged, and
# so are its constraint tables.
proc strand::bench::unseen {corner libfile netfile {extra {}}} {
    variable seed
    variable state $seed
    set lib [read_liberty $libfile]
    set groups [timing_groups $lib constraints]
    if {[llength $groups] == 0} { error "bench: $libfile has no timing group" }
    set cells [judged [lsort -unique [lmap g [concat $groups $constraints] {dict get $g cell}]]]
    set groups [lmap g $groups {expr {[dict get $g cell] in $cells ? $g : [continue]}}]
    set constraints [lmap c $constraints {expr {[dict get $c cell] in $cells ? $c : [continue]}}]
    set recs [records $cells $corner $netfile]

    # A three-state output's own capacitance is part of the written loads and of its
    # max_capacitance, so the simulation's load is the written one less that capacitance. Its
    # jobs take their pull and windows from that max_capacitance, and so do a flip-flop's clock
    # jobs from its output's, as in the timing run.
    set caps [output_caps $lib]
    set own [output_caps $lib capacitance]
    dict for {cell rec} $recs {
        foreach o [dict get $rec outputs] {
            if {[dict exists $rec sequential]} {
                if {![dict exists $caps $cell $o]} { error "bench: $cell $o has no max_capacitance, which sets the flip-flop's clock jobs" }
                dict set recs $cell drive $o [dict get [strand::timing::drives $corner [dict create $o [dict get $caps $cell $o]]] $o]
                continue
            }
            if {[dict get $rec three_state $o] eq "" || ![dict exists $caps $cell $o]} continue
            set ext [expr {[dict get $caps $cell $o] - ([dict exists $own $cell $o] ? [dict get $own $cell $o] : 0.0)}]
            dict set recs $cell drive $o [dict get [strand::timing::drives $corner [dict create $o $ext]] $o]
        }
    }
    foreach name [absent $recs $groups $constraints] { puts "unseen: not in the library, not judged: $name" }
    foreach c $constraints { puts "unseen: constraint table not judged yet: [dict get $c cell] [dict get $c pin] [dict get $c type]" }

    # Simulate every state of a group without when, since its table is the largest over them.
    set pts {}; set owner {}; set drawn {}
    set tpts {}; set towner {}
    set spts {}; set sowner {}
    for {set gi 0} {$gi < [llength $groups]} {incr gi} {
        set g [lindex $groups $gi]
        set rec [dict get $recs [dict get $g cell]]
        if {[dict get $g type] eq "rising_edge"} {
            set arcs [edge_pairs $rec $g]
        } else {
            set arcs [states_of $rec $g]
        }
        set k 0
        set cz [expr {[dict exists $own [dict get $g cell] [dict get $g pin]] ? [dict get $own [dict get $g cell] [dict get $g pin]] : 0.0}]
        lappend drawn [concat [unseen_points [dict get $g index_1] [dict get $g index_2]] $extra]
        foreach p [lindex $drawn end] {
            foreach a $arcs {
                set load [expr {[lindex $p 1] - $cz}]
                switch -- [dict get $g type] {
                    combinational {
                        lappend pts [dict create rec $rec arc $a slew [lindex $p 0] load $load]
                        lappend owner [list $gi $k]
                    }
                    rising_edge {
                        lappend spts [dict create rec $rec pin [dict get $g pin] pair $a slew [lindex $p 0] load $load]
                        lappend sowner [list $gi $k]
                    }
                    default {
                        lappend tpts [dict create rec $rec arc $a slew [lindex $p 0] load $load \
                            kind [expr {[dict get $g type] eq "three_state_enable" ? "enable" : "disable"}]]
                        lappend towner [list $gi $k]
                    }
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
    if {[llength $spts]} { lappend res {*}[strand::timing::seq_simulate $corner $spts "unseen clock to output"] }
    lappend owner {*}$sowner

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
    set recs [strand::flow::sequential_records [lmap c $strand::flow::brief {expr {$c in $written ? [continue] : $c}}] $corner]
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
                set folders [list [file join liberty $kind]]
                # Yosys maps with every library that CI writes, so the mapping takes the sample of
                # the same netlists too.
                if {$name eq "mapping"} { lappend folders [file join liberty sample [dict get {plain plain rc reduced} $kind]] }
                foreach folder $folders {
                    set found 0
                    foreach dir [lsort [glob -nocomplain -type d -directory [file join [strand::root] $folder] *]] {
                        set f [file join $dir strand_hd.lib]
                        if {![file exists $f]} { error "bench: $dir holds no strand_hd.lib" }
                        lappend pairs $f [strand::corner::load [file tail $dir]]
                        incr found
                    }
                    if {$found == 0} { error "bench: no committed library under $folder" }
                }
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
