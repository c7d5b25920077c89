package require Tcl 8.6

namespace eval strand::proof {
    # yosys command prefix
    variable yosys yosys
    # shipped cell index by path, size and time
    variable shipped_index [dict create]
}

# reading Liberty

proc strand::proof::read_text {file} {
    if {![file isfile $file] || ![file readable $file]} { error "proof: no Liberty file $file" }
    set f [open $file]
    set text [read $f]
    close $f
    return $text
}

# cell bodies by name
proc strand::proof::cell_bodies {items where} {
    set out [dict create]
    foreach it $items {
        if {[lindex $it 0] ne "group" || [lindex $it 1] ne "cell"} continue
        if {[llength [lindex $it 2]] != 1} { error "$where: cell ([join [lindex $it 2] ,]) does not name one cell" }
        set name [lindex $it 2 0]
        if {[dict exists $out $name]} { error "$where: cell $name appears twice" }
        dict set out $name [lindex $it 3]
    }
    return $out
}

# Parse our library whole, so that a garbled file fails.
proc strand::proof::read_ours {file} {
    set text [read_text $file]
    set items [strand::corner::parse_header $text $file]
    # The header parser leaves the library group open, so check that the braces pair.
    set bare [regsub -all {"(?:[^"\\]|\\.)*"} [regsub -all {/\*.*?\*/} $text " "] " "]
    if {[llength [split $bare "\{"]] != [llength [split $bare "\}"]]} { error "$file: the library group does not close" }
    set cells [cell_bodies $items $file]
    if {[dict size $cells] == 0} { error "proof: $file holds no cell" }
    return $cells
}

# Parse only the cells asked for, each from its `cell (` to the next behind a `library (...) {`
# line. The shipped library is 12 MB and a bench needs a few cells.
proc strand::proof::read_shipped {file names} {
    variable shipped_index
    set text [read_text $file]
    set key [list [file normalize $file] [file size $file] [file mtime $file]]
    if {![dict exists $shipped_index $key]} {
        set starts [regexp -all -indices -inline {\mcell\s*\(} $text]
        if {[llength $starts] == 0} { error "proof: $file holds no cell" }
        set index [dict create]
        for {set i 0} {$i < [llength $starts]} {incr i} {
            set a [lindex $starts $i 0]
            set b [expr {$i + 1 < [llength $starts] ? [lindex $starts [expr {$i + 1}] 0] - 1 : [string length $text] - 1}]
            if {![regexp -start $a {\Acell\s*\(\s*"?([^"()\s,]+)"?\s*\)} $text -> name]} {
                error "$file: a cell group at character $a has no readable name"
            }
            if {[dict exists $index $name]} { error "$file: cell $name appears twice" }
            dict set index $name [list $a $b]
        }
        set shipped_index [dict create $key $index]
    }
    set index [dict get $shipped_index $key]
    set out [dict create]
    foreach name $names {
        if {![dict exists $index $name]} continue
        lassign [dict get $index $name] a b
        set piece "library (shipped) \{\n[string range $text $a $b]"
        set body [cell_bodies [strand::corner::parse_header $piece "$file, cell $name"] "$file, cell $name"]
        if {[dict keys $body] ne [list $name]} { error "$file: the piece of cell $name does not hold that cell alone" }
        dict set out $name [dict get $body $name]
    }
    return $out
}

# signal pins with direction, function and three_state
proc strand::proof::pins {body where} {
    set out [dict create]
    foreach it $body {
        if {[lindex $it 0] ne "group"} continue
        set kind [lindex $it 1]
        if {$kind in {bus bundle}} { error "$where: $kind groups are not handled" }
        if {$kind ne "pin"} continue
        set d [dict create]
        foreach st [lindex $it 3] {
            if {[lindex $st 0] eq "simple" && [lindex $st 1] in {direction function three_state}} {
                dict set d [lindex $st 1] [lindex $st 2]
            }
        }
        if {![dict exists $d direction] || [dict get $d direction] ni {input output}} {
            error "$where: pin [join [lindex $it 2] ,] has direction \"[expr {[dict exists $d direction] ? [dict get $d direction] : {}}]\", not input or output"
        }
        foreach name [lindex $it 2] {
            if {[dict exists $out $name]} { error "$where: pin $name appears twice" }
            dict set out $name $d
        }
    }
    return $out
}

proc strand::proof::pins_of {pins direction} {
    set out {}
    dict for {name d} $pins {
        if {[dict get $d direction] eq $direction} { lappend out $name }
    }
    return $out
}

# Verilog from Liberty expressions

# Escape every pin name, since an escaped identifier takes any name.
proc strand::proof::vname {name} {
    if {[regexp {\s} $name]} { error "proof: pin name '$name' holds a space" }
    return "\\$name "
}

# Write each expression from our own parser, not from Yosys's read_liberty. Without -lib that
# turns a three_state pin into a $tribuf, which has no SAT model, and joins function and
# three_state, which are proved apart.
proc strand::proof::verilog {text inputs} {
    lassign [strand::function::compile $text] code names
    foreach n $names {
        if {$n ni $inputs} { error "\"$text\" reads $n, which is not an input pin" }
    }
    set out ""
    set rest $code
    while {$rest ne ""} {
        if {[regexp {\A\s+(.*)\Z} $rest -> rest]} continue
        if {[regexp {\A\$v\((\d+)\)(.*)\Z} $rest -> k rest]} {
            append out [vname [lindex $names $k]]
        } elseif {[regexp {\A(\|\||&&|[!^()])(.*)\Z} $rest -> op rest]} {
            append out [dict get {|| " | " && " & " ! ~ ^ " ^ " ( ( ) )} $op]
        } elseif {[regexp {\A([01])(?![0-9])(.*)\Z} $rest -> c rest]} {
            append out "1'b$c"
        } else {
            error "proof: cannot write \"$text\" in Verilog at '[string range $rest 0 20]'"
        }
    }
    return $out
}

# one proof

proc strand::proof::yosys_ok {} {
    variable yosys
    return [expr {[auto_execok [lindex $yosys 0]] ne ""}]
}

proc strand::proof::fill {name map} {
    return [strand::runner::fill proof yosys $name $map]
}

# Drop `=` from a tool's words, since signoff reads "name = number" as a figure.
proc strand::proof::quiet {text} {
    return [string map {= : \n " "} [string trim $text]]
}

# prove two expressions equal
# Returns verdict, one of proved, differs, unreadable or failed, and detail. Only a run that
# exits 0 with SAT's success line and no failure line is proved.
proc strand::proof::prove {gold gate inputs {what ""}} {
    variable yosys
    if {"proof_out" in $inputs} { return [dict create verdict failed detail "an input pin is named proof_out"] }
    if {[catch {
        set vgold [verilog $gold $inputs]
        set vgate [verilog $gate $inputs]
    } msg]} {
        return [dict create verdict unreadable detail [quiet $msg]]
    }
    set ports [join [concat [lmap i $inputs {vname $i}] proof_out] ", "]
    set decls [join [concat [lmap i $inputs {format "  input %s;" [vname $i]}] {{  output proof_out;}}] \n]
    set dir [file join [expr {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        strand_proof_[pid]_[clock clicks]]
    file mkdir $dir
    try {
        set v [file join $dir pair.v]
        set ys [file join $dir proof.ys]
        set f [open $v w]
        puts -nonewline $f [fill proof_pair.v [dict create WHAT [quiet $what] PORTS $ports DECLS $decls GOLD $vgold GATE $vgate]]
        close $f
        set f [open $ys w]
        puts -nonewline $f [fill proof_sat.ys [dict create VERILOG $v]]
        close $f
        set status 0
        if {[catch {exec {*}$yosys -s $ys 2>@1} out opts]} {
            set ec [dict get $opts -errorcode]
            if {[lindex $ec 0] eq "CHILDSTATUS"} { set status [lindex $ec 2] } else { set status -1 }
        }
    } finally {
        file delete -force $dir
    }
    set lines [split $out \n]
    set success [llength [lsearch -all -regexp $lines {^SAT proof finished - no model found: SUCCESS!$}]]
    set fail [llength [lsearch -all -regexp $lines {^SAT proof finished - model found: FAIL!$}]]
    if {$status == 0 && $success == 1 && $fail == 0} {
        return [dict create verdict proved detail ""]
    }
    if {$fail == 1 && $success == 0} {
        # vector from -show-inputs
        set lits {}
        foreach l $lines {
            if {[regexp {^\s*\\in_(\S+)\s+(\d+)\s+\S+\s+[01]+\s*$} $l -> name val]} {
                lappend lits [expr {$val ? $name : "!$name"}]
            }
        }
        if {[llength $lits] == [llength $inputs]} {
            return [dict create verdict differs detail [join $lits &]]
        }
        return [dict create verdict differs detail "a vector that Yosys did not show whole"]
    }
    set err [lsearch -inline -regexp $lines {^ERROR:}]
    if {$err eq ""} {
        if {$status == -1} { set err [lindex [split $out \n] 0] } else { set err "no verdict from Yosys (exit status $status)" }
    }
    return [dict create verdict failed detail [quiet $err]]
}

# a cell

# judge one cell
# Prove function on every input vector, even where three_state holds, so that the two
# libraries' expressions are compared as written.
proc strand::proof::cell {name ours shipped} {
    set lines {}
    set ok 1
    if {$shipped eq ""} {
        return [dict create proved 0 lines [list "$name: the shipped library has no such cell"]]
    }
    if {[llength [ff_groups $ours]] > 0} {
        if {[catch {written_record $name $ours} rec]} { return [unproved_cell $name [list "$name: [quiet $rec]"]] }
        return [sequential $name $rec $shipped]
    }
    if {[catch {
        set op [pins $ours "ours, cell $name"]
        set sp [pins $shipped "shipped, cell $name"]
    } msg]} {
        return [dict create proved 0 lines [list "$name: [quiet $msg]"]]
    }
    set oin [pins_of $op input]; set sin [pins_of $sp input]
    if {[lsort $oin] ne [lsort $sin]} {
        lappend lines "$name: input pins differ: ours {$oin}, shipped {$sin}"
        set ok 0
    }
    set oout [pins_of $op output]; set sout [pins_of $sp output]
    foreach p $sout {
        if {$p ni $oout} { lappend lines "$name $p: a shipped output that our cell lacks"; set ok 0 }
    }
    if {[llength $oout] == 0} { lappend lines "$name: our cell has no output pin"; set ok 0 }
    # our inputs, then shipped extras
    set inputs $oin
    foreach p $sin { if {$p ni $inputs} { lappend inputs $p } }
    foreach p $oout {
        if {![dict exists $sp $p] || [dict get $sp $p direction] ne "output"} {
            lappend lines "$name $p: the shipped cell has no output pin $p"
            set ok 0
            continue
        }
        set o [dict get $op $p]; set s [dict get $sp $p]
        foreach attr {function three_state} {
            set has_o [dict exists $o $attr]; set has_s [dict exists $s $attr]
            if {!$has_o && !$has_s} {
                if {$attr eq "function"} { lappend lines "$name $p function: absent on both sides"; set ok 0 }
                continue
            }
            if {$has_o != $has_s} {
                set side [expr {$has_o ? "ours" : "the shipped"}]
                set text [dict get [expr {$has_o ? $o : $s}] $attr]
                lappend lines "$name $p $attr: only $side has one (\"$text\")"
                set ok 0
                continue
            }
            set r [prove [dict get $s $attr] [dict get $o $attr] $inputs "$name $p $attr"]
            lappend lines [verdict_line "$name $p $attr" [dict get $o $attr] [dict get $s $attr] $r]
            if {[dict get $r verdict] ne "proved"} { set ok 0 }
        }
    }
    lappend lines "$name: [expr {$ok ? {proved} : {UNPROVED}}]"
    return [dict create proved $ok lines $lines]
}

# one line for the verdict R on the texts OURS and SHIPPED
proc strand::proof::verdict_line {what ours shipped r} {
    set pair "ours \"$ours\", shipped \"$shipped\""
    switch -- [dict get $r verdict] {
        proved { return "$what: proved equal ($pair)" }
        differs { return "$what: NOT equal ($pair), they differ at [dict get $r detail]" }
        unreadable { return "$what: NOT proved ($pair): [dict get $r detail]" }
        default { return "$what: undecided, Yosys gave no verdict ($pair): [dict get $r detail]" }
    }
}

# a sequential cell

# TEXT with the state STATE written IQ and its inverse INVERSE written (!IQ), so that IQ is the
# only state variable of a proof. Names are matched whole, as the expression parser reads them.
proc strand::proof::state_text {text state inverse} {
    set out ""
    set at 0
    foreach span [regexp -all -inline -indices {[A-Za-z_][A-Za-z0-9_\[\]\.]*} $text] {
        lassign $span a b
        set word [string range $text $a $b]
        append out [string range $text $at [expr {$a - 1}]]
        if {$word eq $state} {
            append out IQ
        } elseif {$word eq $inverse} {
            append out (!IQ)
        } else {
            append out $word
        }
        set at [expr {$b + 1}]
    }
    return [append out [string range $text $at end]]
}

# The ff groups directly in a cell body. The one inside test_cell describes the cell without its
# scan path and is not read.
proc strand::proof::ff_groups {body} {
    set out {}
    foreach it $body {
        if {[lindex $it 0] eq "group" && [lindex $it 1] eq "ff"} { lappend out $it }
    }
    return $out
}

proc strand::proof::unproved_cell {name lines} {
    lappend lines "$name: UNPROVED"
    return [dict create proved 0 lines $lines]
}

# The record that a written flip-flop's group stands for: its pins, the clock pin and edge, and
# its ff group, as the proof of a recognised cell reads them.
proc strand::proof::written_record {name body} {
    set ffs [ff_groups $body]
    if {[llength $ffs] != 1} { error "our cell has [llength $ffs] ff groups" }
    lassign [lindex $ffs 0] - - names ffbody
    if {$names ne {IQ IQ_N}} { error "our ff names ([join $names ,]), not IQ and IQ_N" }
    set ff [dict create]
    foreach st $ffbody { if {[lindex $st 0] eq "simple"} { dict set ff [lindex $st 1] [lindex $st 2] } }
    foreach key {clocked_on next_state} { if {![dict exists $ff $key]} { error "our ff has no $key" } }
    set pins [pins $body "ours, cell $name"]
    set clocks {}
    foreach it $body {
        if {[lindex $it 0] ne "group" || [lindex $it 1] ne "pin"} continue
        foreach st [lindex $it 3] {
            if {[lindex $st 0] eq "simple" && [lindex $st 1] eq "clock" && [lindex $st 2] eq "true"} { lappend clocks {*}[lindex $it 2] }
        }
    }
    if {[llength $clocks] != 1} { error "our cell marks [llength $clocks] pins as the clock" }
    set clock [lindex $clocks 0]
    set inputs [pins_of $pins input]
    set data [lsearch -all -inline -not -exact $inputs $clock]
    set function [dict create]
    foreach o [pins_of $pins output] {
        if {![dict exists $pins $o function]} { error "our output $o has no function" }
        dict set function $o [dict get $pins $o function]
    }
    set clocked [dict get $ff clocked_on]
    set edge [expr {[string map {" " ""} $clocked] eq $clock ? "rising" : "falling"}]
    return [dict create sequential 1 cell $name inputs $inputs outputs [pins_of $pins output] clock $clock \
        edge $edge clocked_on $clocked data $data next_state_function [dict get $ff next_state] \
        next_state [strand::function::table [dict get $ff next_state] [concat $data IQ]] function $function]
}

# judge one sequential cell
# Prove the record's next_state over its data pins and IQ, its clocked_on over the input pins and
# each output's function over IQ alone against the shipped cell's own ff group and pins.
proc strand::proof::sequential {name rec shipped} {
    if {$shipped eq ""} { return [unproved_cell $name [list "$name: the shipped library has no such cell"]] }
    set lines {}
    set ok 1

    # the record's keys
    foreach key {sequential inputs outputs clock edge clocked_on data next_state next_state_function function} {
        if {![dict exists $rec $key]} { lappend lines "$name: the record has no $key"; set ok 0 }
    }
    if {$ok && [dict get $rec sequential] ne "1"} { lappend lines "$name: the record is not of a sequential cell"; set ok 0 }
    if {!$ok} { return [unproved_cell $name $lines] }

    # the shipped ff
    set ffs [ff_groups $shipped]
    if {[llength $ffs] != 1} {
        return [unproved_cell $name [list "$name: the shipped cell has [expr {[llength $ffs] ? [llength $ffs] : "no"}] ff group[expr {[llength $ffs] == 0 ? "" : "s"}] of its own"]]
    }
    lassign [lindex $ffs 0] - - names ffbody
    if {[llength $names] != 2} {
        return [unproved_cell $name [list "$name: the shipped ff names ([join $names ,]), not a state and its inverse"]]
    }
    lassign $names state inverse
    set ff [dict create]
    foreach st $ffbody {
        if {[lindex $st 0] eq "simple"} { dict set ff [lindex $st 1] [lindex $st 2] }
    }
    foreach attr {clear preset clear_preset_var1 clear_preset_var2} {
        if {[dict exists $ff $attr]} {
            lappend lines "$name ff $attr: the shipped ff has one (\"[dict get $ff $attr]\"), which the record does not model"
            set ok 0
        }
    }

    # pins
    if {[catch {set sp [pins $shipped "shipped, cell $name"]} msg]} { return [unproved_cell $name [list "$name: [quiet $msg]"]] }
    set rin [dict get $rec inputs]; set sin [pins_of $sp input]
    if {[lsort $rin] ne [lsort $sin]} {
        lappend lines "$name: input pins differ: ours {$rin}, shipped {$sin}"
        set ok 0
    }
    set inputs $rin
    foreach p $sin { if {$p ni $inputs} { lappend inputs $p } }
    foreach p [list IQ IQ_N $state $inverse] {
        if {$p in $inputs} { return [unproved_cell $name [concat $lines [list "$name: an input pin is named $p, as a state variable is"]]] }
    }
    set rout [dict get $rec outputs]; set sout [pins_of $sp output]
    if {[lsort $rout] ne [lsort $sout]} {
        lappend lines "$name: output pins differ: ours {$rout}, shipped {$sout}"
        set ok 0
    }

    # the record against itself
    set ours [dict get $rec next_state_function]
    set vars [concat [dict get $rec data] IQ]
    if {[catch {strand::function::table $ours $vars} table] || $table ne [dict get $rec next_state]} {
        lappend lines "$name ff next_state: the record's next_state_function \"$ours\" is not its next_state table over {$vars}"
        set ok 0
    }
    set clock [dict get $rec clock]
    set edge [dict get $rec edge]
    set expected [expr {$edge eq "falling" ? "!$clock" : $clock}]
    if {$edge ni {rising falling} || [catch {expr {[strand::function::table $expected $inputs] eq [strand::function::table [dict get $rec clocked_on] $inputs]}} same] || !$same} {
        lappend lines "$name ff clocked_on: the record's clocked_on \"[dict get $rec clocked_on]\" is not its clock $clock on the $edge edge"
        set ok 0
    }

    # next_state and clocked_on
    foreach {attr over} [list next_state $vars clocked_on $inputs] {
        set ours [dict get $rec [expr {$attr eq "next_state" ? "next_state_function" : "clocked_on"}]]
        if {![dict exists $ff $attr]} {
            lappend lines "$name ff $attr: the shipped ff has none (ours \"$ours\")"
            set ok 0
            continue
        }
        set theirs [dict get $ff $attr]
        set r [prove [state_text $theirs $state $inverse] [state_text $ours IQ IQ_N] $over "$name ff $attr"]
        lappend lines [verdict_line "$name ff $attr" $ours $theirs $r]
        if {[dict get $r verdict] ne "proved"} { set ok 0 }
    }

    # output functions
    set functions [dict get $rec function]
    foreach p $sout {
        set s [dict get $sp $p]
        if {[dict exists $s three_state]} {
            lappend lines "$name $p three_state: the shipped pin has one (\"[dict get $s three_state]\"), which the record does not model"
            set ok 0
        }
        if {![dict exists $s function] || ![dict exists $functions $p]} {
            set side [expr {[dict exists $s function] ? "our record" : "the shipped pin"}]
            lappend lines "$name $p function: $side has none"
            set ok 0
            continue
        }
        set ours [dict get $functions $p]
        set theirs [dict get $s function]
        set r [prove [state_text $theirs $state $inverse] [state_text $ours IQ IQ_N] {IQ} "$name $p function"]
        lappend lines [verdict_line "$name $p function" $ours $theirs $r]
        if {[dict get $r verdict] ne "proved"} { set ok 0 }
    }
    lappend lines "$name: [expr {$ok ? {proved} : {UNPROVED}}]"
    return [dict create proved $ok lines $lines]
}

# the bench

# Judge every cell of each library and return the count of cells unproved, printing no total.
proc strand::proof::libraries {libfiles shipped} {
    variable yosys
    if {![yosys_ok]} { error "proof: no Yosys ([lindex $yosys 0]) on this machine" }
    if {[llength $libfiles] == 0} { error "proof: no library to judge" }
    set libs {}
    set wanted {}
    foreach file $libfiles {
        set cells [read_ours $file]
        lappend libs $file $cells
        lappend wanted {*}[dict keys $cells]
    }
    set sc [read_shipped $shipped [lsort -unique $wanted]]
    set unproved 0
    foreach {file cells} $libs {
        puts "library $file"
        dict for {name body} $cells {
            set r [cell $name $body [expr {[dict exists $sc $name] ? [dict get $sc $name] : ""}]]
            foreach l [dict get $r lines] { puts $l }
            if {![dict get $r proved]} { incr unproved }
        }
    }
    return $unproved
}

# judge every cell of each library
proc strand::proof::bench {libfiles shipped} {
    set unproved [libraries $libfiles $shipped]
    puts "unproved = $unproved"
    return $unproved
}

# Judge the sequential records RECS against the shipped Liberty SHIPPED and return the count of
# cells unproved, printing no total.
proc strand::proof::sequential_cells {recs shipped} {
    variable yosys
    if {![yosys_ok]} { error "proof: no Yosys ([lindex $yosys 0]) on this machine" }
    set sc [read_shipped $shipped [lsort -unique [lmap rec $recs {dict get $rec cell}]]]
    set unproved 0
    foreach rec $recs {
        set name [dict get $rec cell]
        set r [sequential $name $rec [expr {[dict exists $sc $name] ? [dict get $sc $name] : ""}]]
        foreach l [dict get $r lines] { puts $l }
        if {![dict get $r proved]} { incr unproved }
    }
    return $unproved
}
