namespace eval strand::charlib {
    variable version 1.0.0

    # CharLib runs at this corner alone.
    variable corner tt_025C_1v80

    # One input slew (ns, 0 to 100% of the ramp as CharLib drives it) and one load (pF), about
    # the geometric middle of the library's own axes (0.01 to 1.5 ns, 0.0005 to 0.033 pF).
    variable slew 0.12
    variable load 0.004

    # the timing_type that CharLib 1.0.0 writes for a combinational cell
    variable types {combinational}

    # the running CharLib processes
    variable pool [dict create running 0 failed {}]
}

proc strand::charlib::folder {} {
    return [file join [strand::root] build peers charlib]
}

proc strand::charlib::results {} {
    variable corner
    return [file join [folder] $corner]
}

# Why CharLib cannot take a cell, or "" when it can. CharLib 1.0.0 characterises combinational
# and edge-triggered cells only, and strand-scout's records hold no sequential cell.
proc strand::charlib::unhandled {rec} {
    dict for {pin condition} [dict get $rec three_state] {
        if {$condition ne ""} { return "three-state ($pin three_state \"$condition\")" }
    }
    return ""
}

# CharLib's form of a Liberty function
# CharLib evaluates a function in Python with `!` made `not`, which binds looser than `&`, `^`
# and `|`, so every operation is written inside its own parentheses.
proc strand::charlib::expression {text} {
    set tokens [strand::function::tokens $text]
    if {"0" in $tokens || "1" in $tokens} {
        error "charlib: function \"$text\" holds a constant, which CharLib would read as a pin"
    }
    lassign [strand::function::compile $text] code names
    set map [list " || " | " && " & " ^ " ^]
    set k 0
    foreach name $names {
        lappend map "\$v($k)" $name
        incr k
    }
    return [string map $map $code]
}

# The kit's subcircuit under a wrapper of the cell's name that ties VPB to VPWR and VNB to VGND.
# CharLib 1.0.0 connects only the supply and the ground it names and floats every other port,
# which would leave both bodies on one floating node.
proc strand::charlib::netlist {rec} {
    set cell [dict get $rec cell]
    set pg [dict get $rec pg]
    foreach rail {VPWR VGND VPB VNB} {
        if {![dict exists $pg $rail]} { error "charlib: $cell has no port $rail" }
    }
    set inner ${cell}__kit
    set outer [lmap p [dict get $rec ports] {expr {$p in {VPB VNB} ? [continue] : $p}}]
    set wired [lmap p [dict get $rec ports] {expr {$p eq "VPB" ? "VPWR" : $p eq "VNB" ? "VGND" : $p}}]
    if {![regsub -nocase {^(\s*\.subckt\s+)\S+} [dict get $rec text] "\\1$inner" kit]} {
        error "charlib: $cell: the netlist text does not begin with .subckt"
    }
    return [join [list \
        "* $cell of the kit, its bodies tied to its rails" \
        ".subckt $cell [join $outer]" \
        "xkit [join $wired] $inner" \
        ".ends" \
        $kit] \n]\n
}

proc strand::charlib::quote {text} {
    return '[string map {' ''} $text]'
}

# CharLib's YAML configuration of one cell
proc strand::charlib::config {rec corner folder} {
    variable slew
    variable load
    set cell [dict get $rec cell]
    set vdd [dict get $corner vdd]
    set lines [list \
        settings: \
        "    lib_name: [quote $cell]" \
        "    results_dir: [quote $folder]" \
        "    simulator: ngspice-subprocess" \
        "    temperature: [dict get $corner temp]" \
        "    nom_temperature: [dict get $corner temp]" \
        "    nom_voltage: $vdd" \
        "    named_nodes:" \
        "        vdd:" \
        "            name: VPWR" \
        "            voltage: $vdd" \
        "        vss:" \
        "            name: VGND" \
        "            voltage: 0" \
        "    units:" \
        "        time: ns" \
        "        capacitive_load: pF" \
        cells: \
        "    [quote $cell]:" \
        "        netlist: [quote [file join $folder $cell.spice]]" \
        "        models:" \
        "            - [quote "[dict get $corner models] [dict get $corner section]"]" \
        "        inputs: \[[join [lmap p [dict get $rec inputs] {quote $p}] {, }]\]" \
        "        outputs: \[[join [lmap p [dict get $rec outputs] {quote $p}] {, }]\]" \
        "        functions:"]
    foreach pin [dict get $rec outputs] {
        lappend lines "            - [quote $pin=[expression [dict get $rec function $pin]]]"
    }
    lappend lines "        slews: \[$slew\]" "        loads: \[$load\]"
    return [join $lines \n]\n
}

proc strand::charlib::write_file {path text} {
    set f [open $path.tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $path.tmp $path
}

# One folder a cell, with the netlist, the configuration and ngspice's threads for CharLib. An
# earlier Liberty is deleted first, so that a failed run leaves none to be read.
proc strand::charlib::prepare {rec corner folder} {
    set cell [dict get $rec cell]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder $cell.spice] [netlist $rec]
    write_file [file join $folder charlib.yml] [config $rec $corner $folder]
    write_file [file join $folder .spiceinit] "set num_threads=1\n"
}

# Run CharLib on every cell it can take, at most STRAND_JOBS cells at once, each a `charlib run`
# of its own on its own folder. CharLib's --multithreaded starts as many workers as the larger
# of the cell count and the core count, so it cannot be held to STRAND_JOBS.
proc strand::charlib::run {{cells ""}} {
    variable corner
    variable version
    if {$cells eq ""} { set cells $strand::flow::cells }
    set charlib [file join [folder] venv bin charlib]
    if {![file executable $charlib]} { error "charlib: no $charlib (run peers/charlib/setup.sh)" }
    set c [strand::corner::load $corner]
    set out [results]
    file mkdir $out

    # Functions as strand-scout derived them. The cell of most trials starts first, so that the
    # longest run does not start last.
    set given {}
    foreach rec [strand::flow::logic $cells $c] {
        set cell [dict get $rec cell]
        set why [unhandled $rec]
        if {$why ne ""} {
            file delete -force [file join $out $cell]
            puts "charlib: $cell is not given to CharLib $version: $why"
            continue
        }
        prepare $rec $c [file join $out $cell]
        lappend given [list $cell [trials $rec]]
    }

    set start [clock milliseconds]
    set failed [characterise $charlib $out [lmap pair [lsort -integer -decreasing -index 1 $given] {lindex $pair 0}]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    foreach cell $failed {
        puts stderr "charlib: CharLib failed on $cell, see [file join $out $cell charlib.log]"
    }
    if {[llength $failed]} { error "charlib: CharLib failed on [llength $failed] cell(s): [join $failed {, }]" }
    puts [format "charlib: CharLib %s characterised %d cells in %.1f s at %s into %s" \
        $version [llength $given] $seconds $corner $out]
}

# CharLib's simulations of a cell: one AC run for each input and one transient for each input
# edge that switches an output, as CharLib derives them from the function
proc strand::charlib::trials {rec} {
    set n [llength [dict get $rec inputs]]
    dict for {pin function} [dict get $rec function] {
        set names [lindex [strand::function::compile $function] 1]
        set values [strand::function::table $function $names]
        set k [llength $names]
        for {set i 0} {$i < $k} {incr i} {
            set bit [expr {1 << ($k - 1 - $i)}]
            for {set row 0} {$row < (1 << $k)} {incr row} {
                if {!($row & $bit) && [lindex $values $row] != [lindex $values [expr {$row | $bit}]]} { incr n 2 }
            }
        }
    }
    return $n
}

# the pool, returning the cells that failed
proc strand::charlib::characterise {charlib out cells} {
    variable pool
    set jobs [strand::runner::jobs]
    file mkdir [file join [folder] matplotlib]
    set command [list env PYTHONHASHSEED=0 MPLBACKEND=Agg MPLCONFIGDIR=[file join [folder] matplotlib] \
        $charlib run .]
    set pool [dict create running 0 failed {}]
    set queue $cells
    while {[llength $queue] > 0 || [dict get $pool running] > 0} {
        while {[llength $queue] > 0 && [dict get $pool running] < $jobs} {
            set cell [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set folder [file join $out $cell]
            set log [open [file join $folder charlib.log] w]

            # The process starts in the cell's folder, which holds its .spiceinit.
            set here [pwd]
            cd $folder
            try {
                set ch [open |[list {*}$command 2>@1] r]
            } finally {
                cd $here
            }
            fconfigure $ch -blocking 0 -translation binary
            fileevent $ch readable [list strand::charlib::finished $ch $log $cell [file join $folder $cell.lib] [clock milliseconds]]
            dict incr pool running
        }
        vwait strand::charlib::pool
    }
    return [dict get $pool failed]
}

proc strand::charlib::finished {ch log cell lib start} {
    variable pool
    puts -nonewline $log [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set status [catch {close $ch} msg]
    close $log
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status || ![file exists $lib]} {
        dict lappend pool failed $cell
        puts [format "charlib: %s failed after %.1f s" $cell $seconds]
    } else {
        puts [format "charlib: %s done in %.1f s" $cell $seconds]
    }
    dict incr pool running -1
}

# Liberty's sense of an arc from its output's function
proc strand::charlib::function_sense {function pin} {
    lassign [strand::function::compile $function] code names
    if {$pin ni $names} { error "charlib: function \"$function\" does not name $pin" }
    set values [strand::function::table $function [linsert [lsearch -all -inline -not -exact $names $pin] 0 $pin]]
    set half [expr {[llength $values] / 2}]
    set rise 0
    set fall 0
    foreach low [lrange $values 0 [expr {$half - 1}]] high [lrange $values $half end] {
        if {$high > $low} { set rise 1 }
        if {$high < $low} { set fall 1 }
    }
    if {$rise && $fall} { return non_unate }
    if {$rise} { return positive_unate }
    if {$fall} { return negative_unate }
    error "charlib: function \"$function\" does not depend on $pin"
}

# Arcs of a Liberty that CharLib wrote for one cell, as {cell tuples}
# CharLib writes no timing_sense, so a group without one takes the sense that its output's
# function gives the related pin, as Liberty has it. CharLib writes every name in upper case.
proc strand::charlib::read_arcs {file} {
    if {![file isfile $file] || ![file readable $file]} {
        error "charlib: no CharLib Liberty $file (run make peers)"
    }
    set f [open $file]
    set text [read $f]
    close $f
    set lib [strand::corner::parse_header $text $file]

    # The header parser lets a library group end unclosed, so count the braces as well.
    set plain [regsub -all {"(?:[^"\\]|\\.)*"} [regsub -all {/\*.*?\*/} $text ""] ""]
    if {[regexp -all "\{" $plain] != [regexp -all "\}" $plain]} {
        error "charlib: $file: the library group does not close (a cut file?)"
    }

    set cells [strand::bench::items $lib group cell]
    if {[llength $cells] != 1} { error "charlib: $file holds [llength $cells] cells, not one" }
    set cell [lindex $cells 0]
    set name [lindex $cell 2 0]
    set tuples {}
    foreach pin [strand::bench::items [lindex $cell 3] group pin] {
        set pname [string toupper [lindex $pin 2 0]]
        set body [lindex $pin 3]
        set function [strand::bench::simple $body function]
        foreach t [strand::bench::items $body group timing] {
            set b [lindex $t 3]
            set related [string toupper [strand::bench::simple $b related_pin]]
            if {$related eq ""} { error "charlib: $file: $name $pname: a timing group without related_pin" }
            set type [strand::bench::simple $b timing_type]
            if {$type eq ""} { set type combinational }
            set sense [strand::bench::simple $b timing_sense]
            if {$sense eq ""} {
                if {$function eq ""} {
                    error "charlib: $file: $name $pname: a timing group from $related with neither timing_sense nor a function"
                }
                set sense [function_sense $function $related]
            }
            lappend tuples [list $related $pname $type $sense]
        }
    }
    strand::arcdiff::check_tuples $tuples CharLib's
    return [list $name $tuples]
}

# One sense an arc. A pin that drives its output both ways through separate `when` groups makes a
# non_unate arc, as CharLib's one group for it does.
proc strand::charlib::arc_senses {tuples} {
    set by [dict create]
    foreach t [lsort -unique $tuples] {
        dict lappend by [lrange $t 0 2] [lindex $t 3]
    }
    set out {}
    dict for {arc senses} $by {
        lappend out [list {*}$arc [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]]
    }
    return $out
}

# Disagreements of two tuple lists, as strand::arcdiff::diff gives them with kind shipped
# standing for CharLib's side.
proc strand::charlib::diff {ours theirs} {
    strand::arcdiff::check_tuples $ours ours
    strand::arcdiff::check_tuples $theirs CharLib's
    return [strand::arcdiff::diff [arc_senses $ours] [arc_senses $theirs]]
}

proc strand::charlib::describe {cell d} {
    switch -- [dict get $d kind] {
        ours - shipped {
            lassign [dict get $d tuple] related pin type sense
            set where [expr {[dict get $d kind] eq "ours" ? "only in ours" : "only in CharLib's"}]
            return "charlib $cell $related->$pin $type $sense: $where"
        }
        sense {
            lassign [dict get $d ours] related pin type sense
            return "charlib $cell $related->$pin $type: sense swapped, ours $sense, CharLib's [lindex [dict get $d shipped] 3]"
        }
    }
    error "charlib: unknown disagreement kind [dict get $d kind]"
}

# Compare the arcs of LIBFILE, read through OpenSTA as the shipped comparison reads them, with
# those of CharLib's Liberty of each cell under FOLDER. A three-state cell, which CharLib is not
# given, and an arc type that it does not write are printed as such and not counted: they are no
# disagreement of two characterisers, and counting them would hide the real ones in a constant.
proc strand::charlib::bench {libfile shipped {folder ""}} {
    variable version
    variable types
    if {$folder eq ""} { set folder [results] }
    foreach {what f} [list library $libfile "shipped library" $shipped] {
        if {![file isfile $f] || ![file readable $f]} { error "charlib: no $what file $f" }
    }
    set res [strand::arcdiff::parse [strand::arcdiff::run_sta $libfile $shipped]]
    puts "charlib: library [dict get $res lib] ($libfile) against CharLib $version ($folder)"
    set total 0
    set compared 0
    foreach cell [dict get $res cells] {
        set ours [lmap t [lsort -unique [dict get $res tuples $cell lib]] {
            lreplace $t 0 1 [string toupper [lindex $t 0]] [string toupper [lindex $t 1]]
        }]
        set clocked [lsearch -all -inline -regexp -index 2 $ours {_edge$|^setup_|^hold_|^min_pulse_width$}]
        if {[llength $clocked] > 0} {
            puts "charlib $cell: a flip-flop, and `make peers` gives CharLib the combinational cells alone: [llength [arc_senses $ours]] arcs of ours not compared, not counted"
            continue
        }
        set three [lsearch -all -inline -regexp -index 2 $ours {^three_state_}]
        if {[llength $three] > 0} {
            puts "charlib $cell: three-state, which CharLib $version does not handle, so not given to it: [llength [arc_senses $ours]] arcs of ours not compared, not counted"
            continue
        }
        # A cell outside the default cells has a CharLib run only where one was made for it.
        if {$cell ni $strand::flow::cells && ![file isdirectory [file join $folder $cell]]} {
            puts "charlib $cell: not among the cells that `make peers` gives CharLib, and no CharLib run of it: [llength [arc_senses $ours]] arcs of ours not compared, not counted"
            continue
        }
        lassign [read_arcs [file join $folder $cell $cell.lib]] name theirs
        if {![string equal -nocase $name $cell]} {
            error "charlib: [file join $folder $cell $cell.lib] holds cell $name, not $cell"
        }
        set kept {}
        set lines {}
        foreach t $ours {
            if {[lindex $t 2] in $types} {
                lappend kept $t
                continue
            }
            lassign $t related pin type sense
            lappend lines "charlib $cell $related->$pin $type $sense: $type is not handled by CharLib $version, not compared, not counted"
        }
        set ds [diff $kept $theirs]
        foreach d $ds { lappend lines [describe $cell $d] }
        puts "charlib $cell: arcs ours [llength [arc_senses $kept]], CharLib's [llength [arc_senses $theirs]]; disagreements [llength $ds]"
        foreach l $lines { puts $l }
        incr total [llength $ds]
        incr compared
    }

    # A count over no cell would read as agreement, so no figure is printed then.
    if {$compared == 0} {
        puts "charlib: no cell of $libfile was compared with CharLib, so there is no charlib_disagreements figure"
        return 0
    }
    puts "charlib_disagreements = $total"
    return $total
}
