namespace eval strand::liberty {
    # pg_type per voltage_map name
    variable pg_types {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}

    # header strings, then numbers
    variable header_strings {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit}
    variable header_numbers {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library default_max_transition
        nom_process nom_temperature nom_voltage
    }

    # required header attributes
    variable header_needed {time_unit voltage_unit leakage_power_unit}

    # table kinds in written order
    variable table_kinds {cell_rise cell_fall rise_transition fall_transition}
    variable senses {positive_unate negative_unate non_unate}

    # required record keys
    variable rec_needed {cell pg inputs outputs function three_state pincap max_capacitance
        tables arcs leakage cell_leakage_power left_out}

    # LEF sizes per file
    variable lef_sizes [dict create]

    # significant digits written
    variable digits 7
}

# library name, e.g. strand_hd__tt_025C_1v80
proc strand::liberty::library_name {corner} {
    set kit [dict get $corner kit]
    if {![regexp {^sky130_fd_sc_([a-z0-9]+)$} $kit -> kind]} {
        error "liberty: kit $kit is not a sky130_fd_sc_* library"
    }
    return strand_${kind}__[dict get $corner name]
}

# write one library file
# -omitted is a dict from each cell that the library leaves out by choice to its reason.
proc strand::liberty::write {corner recs file args} {
    set generator ""
    set target "make lib"
    set omitted {}
    foreach {opt value} $args {
        switch -- $opt {
            -generator { set generator $value }
            -target { set target $value }
            -omitted { set omitted $value }
            default { error "liberty: unknown option $opt (known: -generator, -target, -omitted)" }
        }
    }
    if {[llength $args] % 2} { error "liberty: option [lindex $args end] has no value" }
    if {[llength $omitted] % 2} { error "liberty: -omitted is not pairs of a cell and its reason" }
    set text [library $corner $recs $generator $target $omitted]
    file mkdir [file dirname [file normalize $file]]
    set tmp $file.[pid].tmp
    set f [open $tmp w]
    fconfigure $f -translation lf -encoding utf-8
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $file
    return $file
}

# Replace only the groups of RECS' cells and leave every other byte alone. A template the new
# groups need is added after the library's last one.
proc strand::liberty::merge {corner recs file} {
    if {![file readable $file]} { error "liberty: no library $file to merge into" }
    set f [open $file]
    fconfigure $f -translation lf -encoding utf-8
    set lines [split [read $f] \n]
    close $f
    set leffile [dict get [strand::corner::kit [dict get $corner kit]] leffile]

    # the library's templates
    set known [dict create]
    set last -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {![regexp {^    lu_table_template \((\S+)\) \{$} [lindex $lines $i] -> tname]} continue
        set i1 ""; set i2 ""; set constraint 0
        for {set j [expr {$i + 1}]} {$j < [llength $lines] && [lindex $lines $j] ne "    \}"} {incr j} {
            regexp {^        index_1 \((.*)\);$} [lindex $lines $j] -> i1
            regexp {^        index_2 \((.*)\);$} [lindex $lines $j] -> i2
            if {[lindex $lines $j] eq "        variable_1 : related_pin_transition;"} { set constraint 1 }
        }
        if {$j >= [llength $lines] || $i1 eq "" || ($i2 eq "" && !$constraint)} { error "liberty: $file: template $tname is not complete" }

        # A flip-flop's constraint templates serve no group that merge writes.
        if {!$constraint} { dict set known [list $i1 $i2] $tname }
        set last $j
        set i $j
    }
    if {$last < 0} { error "liberty: $file holds no lu_table_template" }

    foreach rec $recs {
        set name [dict get $rec cell]
        if {[dict exists $rec sequential]} { error "liberty: $name: a flip-flop's group is written whole, never merged" }
        if {![dict exists $rec left_out]} { error "liberty: $name: record has no left_out" }
        if {[cell_left_out $rec]} { error "liberty: $name: the record leaves the cell out, so there is no group to merge" }

        # the cell's group
        set start [lsearch -exact $lines "    cell ([quote $name]) \{"]
        if {$start < 0} { error "liberty: $file has no cell $name" }
        set end [lsearch -exact -start $start $lines "    \}"]
        if {$end < 0} { error "liberty: $file: the group of $name has no end" }

        # rename templates to the library's
        set local [dict create]
        set text [cell $rec $leffile local]
        set renames {}
        set added {}
        dict for {key lname} $local {
            set fkey [list [numlist [lindex $key 0]] [numlist [lindex $key 1]]]
            if {![dict exists $known $fkey]} {
                set n [dict size $known]
                set tname strand_[llength [lindex $key 0]]x[llength [lindex $key 1]]_$n
                while {$tname in [dict values $known]} { set tname strand_[llength [lindex $key 0]]x[llength [lindex $key 1]]_[incr n] }
                dict set known $fkey $tname
                lappend added "    lu_table_template ($tname) \{" \
                    "        variable_1 : input_net_transition;" \
                    "        variable_2 : total_output_net_capacitance;" \
                    "        index_1 ([lindex $fkey 0]);" \
                    "        index_2 ([lindex $fkey 1]);" \
                    "    \}"
            }
            lappend renames "($lname)" "([dict get $known $fkey])"
        }
        set text [string map $renames $text]
        set lines [lreplace $lines $start $end {*}[split $text \n]]
        if {[llength $added] > 0} {
            set lines [linsert $lines [expr {$last + 1}] {*}$added]
            incr last [llength $added]
        }
    }

    set tmp $file.[pid].tmp
    set f [open $tmp w]
    fconfigure $f -translation lf -encoding utf-8
    puts -nonewline $f [join $lines \n]
    close $f
    file rename -force $tmp $file
    return $file
}

# Write no normalized_driver_waveform, since the input edges are straight ramps, Liberty's
# default.
proc strand::liberty::library {corner recs generator {target "make lib"} {omitted {}}} {
    variable header_strings
    variable header_numbers
    variable header_needed
    foreach key {name kit shipped header operating_conditions voltage_map capacitive_load_unit} {
        if {![dict exists $corner $key]} { error "liberty: corner has no $key" }
    }
    set lib [library_name $corner]
    set header [dict get $corner header]
    foreach attr [concat $header_needed $header_numbers] {
        if {![dict exists $header $attr]} {
            error "liberty: corner [dict get $corner name]: header has no $attr"
        }
    }
    set leffile [dict get [strand::corner::kit [dict get $corner kit]] leffile]

    # Build the cells first, so that the templates they use are known.
    set templates [dict create]
    set cells {}
    set names {}
    foreach rec $recs {
        if {![dict exists $rec cell]} { error "liberty: a record has no cell" }
        set name [dict get $rec cell]
        if {$name in $names} { error "liberty: cell $name is given twice" }
        lappend names $name
        if {![dict exists $rec left_out]} { error "liberty: $name: record has no left_out" }
        if {[cell_left_out $rec]} continue
        if {[dict exists $rec sequential]} {
            lappend cells [flop $rec $leffile templates]
        } else {
            lappend cells [cell $rec $leffile templates]
        }
    }
    if {[llength $cells] == 0} { error "liberty: $lib: no cell left to write" }

    set oc [dict get $corner operating_conditions]
    set out {}
    lappend out "/* $lib: generated by `$target` (bin/strand-scout [lindex $target 1]); do not edit."
    set source [dict get {plain "its transistor netlist" rc "its Magic RC extraction" c "its Magic C-only extraction" reduced "its Magic RC extraction (a signal net reduced by PRIMA where that has fewer elements)" chosen "its Magic RC extraction (every signal net reduced by PRIMA at the order playback chose)"} $strand::flow::netlist]
    lappend out " * strand-scout characterised every cell from $source with ngspice;"
    lappend out " * the header's units, thresholds and operating conditions are those of the kit's"
    lappend out " * [file tail [dict get $corner shipped]]."
    if {$generator ne ""} {
        set first 1
        foreach line [split [string map {*/ {* /}} $generator] \n] {
            lappend out " * [expr {$first ? {Generator: } : {  }}]$line"
            set first 0
        }
    }
    dict for {cell reason} $omitted {
        if {$cell in $names} { error "liberty: $cell is left out of the library and given a record" }
        set line " *"
        foreach word [split "Left out: $cell, since [string map {*/ {* /}} $reason]." " "] {
            if {[string length "$line $word"] > 96 && $line ne " *"} {
                lappend out $line
                set line " *  "
            }
            append line " $word"
        }
        lappend out $line
    }
    lappend out " */"
    lappend out "library (\"$lib\") \{"
    lappend out "    delay_model : table_lookup;"
    foreach attr $header_strings {
        if {[dict exists $header $attr]} {
            lappend out "    $attr : [quote [dict get $header $attr]];"
        }
    }
    lassign [dict get $corner capacitive_load_unit] cv cu
    lappend out "    capacitive_load_unit ([num $cv], $cu);"
    foreach attr $header_numbers {
        lappend out "    $attr : [num [dict get $header $attr]];"
    }
    lappend out "    operating_conditions ([quote [dict get $oc name]]) \{"
    foreach attr {process temperature voltage} {
        if {![dict exists $oc $attr]} { error "liberty: operating_conditions have no $attr" }
        lappend out "        $attr : [num [dict get $oc $attr]];"
    }
    if {[dict exists $oc tree_type]} {
        lappend out "        tree_type : [dict get $oc tree_type];"
    }
    lappend out "    \}"
    lappend out "    default_operating_conditions : [quote [dict get $oc name]];"
    dict for {name v} [dict get $corner voltage_map] {
        lappend out "    voltage_map ($name, [num $v]);"
    }
    dict for {key tname} $templates {
        lassign $key i1 i2 what
        lappend out "    lu_table_template ($tname) \{"
        if {$what eq "constraint"} {
            lappend out "        variable_1 : related_pin_transition;"
            if {[llength $i2]} { lappend out "        variable_2 : constrained_pin_transition;" }
        } else {
            lappend out "        variable_1 : input_net_transition;"
            lappend out "        variable_2 : total_output_net_capacitance;"
        }
        lappend out "        index_1 ([numlist $i1]);"
        if {[llength $i2]} { lappend out "        index_2 ([numlist $i2]);" }
        lappend out "    \}"
    }
    foreach c $cells { lappend out $c }
    lappend out "\}"
    return "[join $out \n]\n"
}

# Returns dicts {cell 1} or {related R pin P sense S ?when W?}.
proc strand::liberty::left_out_entries {rec} {
    set out {}
    foreach entry [dict get $rec left_out] {
        if {![dict exists $entry what]} {
            error "liberty: [dict get $rec cell]: a left_out entry has no what: $entry"
        }
        set what [dict get $entry what]
        if {$what eq "cell"} {
            lappend out [dict create cell 1]
        } elseif {[regexp {^arc (\S+)->(\S+) (three_state_enable|three_state_disable) (\S+)$} $what -> r p type sense]} {
            lappend out [dict create related $r pin $p type $type sense $sense]
        } elseif {[regexp {^arc (\S+)->(\S+) (\S+)$} $what -> r p sense]} {
            lappend out [dict create related $r pin $p sense $sense]
        } elseif {[regexp {^arc (\S+)->(\S+) (\S+) when (\S+)$} $what -> r p sense w]} {
            lappend out [dict create related $r pin $p sense $sense when $w]
        } else {
            error "liberty: [dict get $rec cell]: left_out entry \"$what\" is neither `cell`, `arc R->P SENSE ?when W?` nor `arc R->P TYPE SENSE`"
        }
    }
    return $out
}

# is the whole cell left out
proc strand::liberty::cell_left_out {rec} {
    foreach entry [left_out_entries $rec] {
        if {[dict exists $entry cell]} { return 1 }
    }
    return 0
}

# An entry matches a table on every key it gives, so one without when leaves out the whole
# group.
proc strand::liberty::table_left_out {leftout table} {
    foreach entry $leftout {
        if {[dict exists $entry cell]} { return 1 }
        set etype [expr {[dict exists $entry type] ? [dict get $entry type] : "combinational"}]
        set ttype [expr {[dict exists $table type] ? [dict get $table type] : "combinational"}]
        if {$etype ne $ttype} continue
        set match 1
        foreach key {related pin sense when} {
            if {[dict exists $entry $key] && [dict get $entry $key] ne [dict get $table $key]} {
                set match 0
                break
            }
        }
        if {$match} { return 1 }
    }
    return 0
}

# macro width and height (um)
proc strand::liberty::lef_size {leffile macro} {
    variable lef_sizes
    if {![dict exists $lef_sizes $leffile]} {
        set f [open $leffile]
        set sizes [dict create]
        set current ""
        while {[gets $f line] >= 0} {
            if {[regexp {^\s*MACRO\s+(\S+)\s*$} $line -> m]} {
                set current $m
            } elseif {$current ne "" && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> w h]} {
                if {![string is double -strict $w] || ![string is double -strict $h] || $w <= 0 || $h <= 0} {
                    close $f
                    error "liberty: $leffile: macro $current: garbled SIZE $w BY $h"
                }
                dict set sizes $current [list $w $h]
            } elseif {$current ne "" && [regexp {^\s*END\s+(\S+)\s*$} $line -> m] && $m eq $current} {
                set current ""
            }
        }
        close $f
        dict set lef_sizes $leffile $sizes
    }
    set sizes [dict get $lef_sizes $leffile]
    if {![dict exists $sizes $macro]} { error "liberty: $leffile has no SIZE of macro $macro" }
    return [dict get $sizes $macro]
}

# area from the LEF SIZE
proc strand::liberty::area {leffile cell} {
    lassign [lef_size $leffile $cell] w h
    return [expr {$w * $h}]
}

# One cell group. Adds the cell's index pairs to the template dict named by TVAR.
proc strand::liberty::cell {rec leffile tvar} {
    upvar 1 $tvar templates
    variable rec_needed
    variable table_kinds
    set name [dict get $rec cell]
    foreach key $rec_needed {
        if {![dict exists $rec $key]} { error "liberty: $name: record has no $key" }
    }
    set where "liberty: $name"
    set inputs [dict get $rec inputs]
    set outputs [dict get $rec outputs]
    if {[llength $outputs] == 0} { error "$where: no outputs" }
    foreach p [concat $inputs $outputs] {
        if {[dict exists [dict get $rec pg] $p]} { error "$where: pin $p is also a pg pin" }
    }
    if {[llength [lsort -unique [concat $inputs $outputs]]] != [llength [concat $inputs $outputs]]} {
        error "$where: a pin is named twice among inputs and outputs"
    }

    lassign [pg_pins $rec $where] pglines related

    set out [head $rec $leffile $where]
    lappend out {*}$pglines

    # input pins
    foreach p $inputs {
        if {![dict exists [dict get $rec pincap] $p]} { error "$where: input $p has no pincap" }
        set pc [dict get $rec pincap $p]
        lappend out "        pin ([quote $p]) \{"
        lappend out "            direction : input;"
        foreach key {capacitance rise_capacitance fall_capacitance} src {capacitance rise fall} {
            if {![dict exists $pc $src]} { error "$where: input $p: pincap has no $src" }
            check_number [dict get $pc $src] "$where: input $p: $src capacitance" positive
            lappend out "            $key : [num [dict get $pc $src]];"
        }
        foreach r $related { lappend out "            $r" }
        lappend out "        \}"
    }

    # output pins and timing
    set tables [check_tables $rec]
    set tristate [check_tristate $rec]
    set leftout [left_out_entries $rec]
    foreach o $outputs {
        foreach key {function three_state max_capacitance} {
            if {![dict exists [dict get $rec $key] $o]} { error "$where: output $o has no $key" }
        }
        set fn [dict get $rec function $o]
        if {$fn eq ""} { error "$where: output $o has an empty function" }
        lappend out "        pin ([quote $o]) \{"
        lappend out "            direction : output;"
        lappend out "            function : [quote $fn];"
        set ts [dict get $rec three_state $o]
        if {$ts ne ""} { lappend out "            three_state : [quote $ts];" }
        # capacitance with the driver off
        set shift 0.0
        if {[dict exists $rec zcap $o]} {
            if {$ts eq ""} { error "$where: output $o has a zcap but no three_state" }
            if {![dict exists $rec zcap $o capacitance]} { error "$where: output $o: zcap has no capacitance" }
            set zc [dict get $rec zcap $o capacitance]
            check_number $zc "$where: output $o: zcap" positive
            lappend out "            capacitance : [num $zc];"
            set shift [num $zc]
        }

        # OpenSTA counts a three-state output's own capacitance into the net it drives, so the
        # loads of its tables and its max_capacitance are written as the net's total, the load
        # plus that capacitance. The shipped library writes ebufn_4's A to Z the same way.
        set mc [dict get $rec max_capacitance $o]
        check_number $mc "$where: output $o: max_capacitance" positive
        lappend out "            max_capacitance : [num [expr {$mc + $shift}]];"
        foreach r $related { lappend out "            $r" }
        foreach t $tables {
            if {[dict get $t pin] ne $o || [table_left_out $leftout $t]} continue
            lappend out {*}[timing_group [net_load $t $shift] combinational templates]
        }
        foreach t $tristate {
            if {[dict get $t pin] ne $o || [table_left_out $leftout $t]} continue
            lappend out {*}[timing_group [net_load $t $shift] [dict get $t type] templates]
        }
        lappend out "        \}"
    }
    lappend out "    \}"
    return [join $out \n]
}

# The opening lines of a cell group: its area and its leakage in every state.
proc strand::liberty::head {rec leffile where} {
    set name [dict get $rec cell]
    set out {}
    lappend out "    cell ([quote $name]) \{"
    lappend out "        area : [num [area $leffile $name]];"

    # leakage
    set clp [dict get $rec cell_leakage_power]
    check_number $clp "$where: cell_leakage_power" nonnegative
    lappend out "        cell_leakage_power : [num $clp];"
    set leakage [dict get $rec leakage]
    if {[llength $leakage] == 0} { error "$where: no leakage states" }
    set whens {}
    foreach l $leakage {
        foreach key {when value} {
            if {![dict exists $l $key]} { error "$where: a leakage state has no $key" }
        }
        if {[dict get $l when] in $whens} { error "$where: leakage state [dict get $l when] given twice" }
        lappend whens [dict get $l when]
        check_number [dict get $l value] "$where: leakage of [dict get $l when]" nonnegative
        lappend out "        leakage_power () \{" \
            "            when : [quote [dict get $l when]];" \
            "            value : [num [dict get $l value]];" \
            "        \}"
    }
    return $out
}

# The pg pin groups of a cell and a pin's related power and ground lines.
proc strand::liberty::pg_pins {rec where} {
    variable pg_types
    set power ""
    set ground ""
    set pglines {}
    dict for {port vname} [dict get $rec pg] {
        if {![dict exists $pg_types $vname]} {
            error "$where: pg pin $port: no pg_type for voltage_map name $vname"
        }
        set type [dict get $pg_types $vname]
        if {$type eq "primary_power"} { set power $port }
        if {$type eq "primary_ground"} { set ground $port }
        lappend pglines "        pg_pin ([quote $port]) \{" \
            "            pg_type : $type;" \
            "            voltage_name : [quote $vname];" \
            "        \}"
    }
    if {$power eq "" || $ground eq ""} { error "$where: no primary power or ground pg pin" }
    return [list $pglines [list "related_power_pin : [quote $power];" "related_ground_pin : [quote $ground];"]]
}

# table T with SHIFT added to its load index
proc strand::liberty::net_load {t shift} {
    if {$shift == 0} { return $t }
    return [dict replace $t index_2 [lmap v [dict get $t index_2] {expr {$v + $shift}}]]
}

# One timing group. A kind of one number goes on the scalar template, and a kind T lacks is not
# written.
proc strand::liberty::timing_group {t type tvar} {
    upvar 1 $tvar templates
    variable table_kinds
    set key [list [dict get $t index_1] [dict get $t index_2]]
    if {![dict exists $templates $key]} {
        dict set templates $key strand_[llength [dict get $t index_1]]x[llength [dict get $t index_2]]_[dict size $templates]
    }
    set tname [dict get $templates $key]
    set out {}
    lappend out "            timing () \{"
    lappend out "                related_pin : [quote [dict get $t related]];"
    lappend out "                timing_sense : [dict get $t sense];"
    lappend out "                timing_type : $type;"
    if {[dict get $t when] ne ""} { lappend out "                when : [quote [dict get $t when]];" }
    if {[dict get $t sdf_cond] ne ""} { lappend out "                sdf_cond : [quote [dict get $t sdf_cond]];" }
    foreach kind $table_kinds {
        if {![dict exists $t $kind]} continue
        if {[llength [dict get $t $kind]] == 1 && [llength [lindex [dict get $t $kind] 0]] == 1} {
            lappend out "                $kind (scalar) \{"
            lappend out "                    values (\"[num [dict get $t $kind]]\");"
            lappend out "                \}"
            continue
        }
        lappend out "                $kind ($tname) \{"
        lappend out "                    index_1 ([numlist [dict get $t index_1]]);"
        lappend out "                    index_2 ([numlist [dict get $t index_2]]);"
        set rows [lmap row [dict get $t $kind] {numlist $row}]
        lappend out "                    values ([join $rows ", \\\n                        "]);"
        lappend out "                \}"
    }
    lappend out "            \}"
    return $out
}

# check the timing tables
proc strand::liberty::check_tables {rec} {
    variable table_kinds
    variable senses
    set where "liberty: [dict get $rec cell]"
    set inputs [dict get $rec inputs]
    set outputs [dict get $rec outputs]
    set leftout [left_out_entries $rec]
    set arcs [dict create]
    set groups [dict create]
    foreach a [dict get $rec arcs] {
        foreach key {related pin sense when} {
            if {![dict exists $a $key]} { error "$where: an arc has no $key" }
        }
        dict set arcs [list [dict get $a related] [dict get $a pin] [dict get $a sense] [dict get $a when]] 1
        dict set groups [list [dict get $a related] [dict get $a pin] [dict get $a sense] ""] 1
    }
    set seen [dict create]
    set out {}
    foreach t [dict get $rec tables] {
        foreach key [concat {related pin sense when sdf_cond index_1 index_2} $table_kinds] {
            if {![dict exists $t $key]} {
                error "$where: a table has no $key ([dict filter $t key related pin sense when])"
            }
        }
        set id [list [dict get $t related] [dict get $t pin] [dict get $t sense] [dict get $t when]]
        set label "[dict get $t related] -> [dict get $t pin] [dict get $t sense][expr {[dict get $t when] ne {} ? " when [dict get $t when]" : {}}]"
        if {[dict get $t related] ni $inputs} { error "$where: table $label: related pin is not an input" }
        if {[dict get $t pin] ni $outputs} { error "$where: table $label: pin is not an output" }
        if {[dict get $t sense] ni $senses} { error "$where: table $label: timing_sense [dict get $t sense] is not one of $senses" }
        if {[dict exists $t timing_type] && [dict get $t timing_type] ne "combinational"} {
            error "$where: table $label: timing_type [dict get $t timing_type] is not written yet"
        }
        if {[dict exists $seen $id]} { error "$where: table $label given twice" }
        dict set seen $id 1
        if {![dict exists $arcs $id] && ![dict exists $groups $id]} {
            error "$where: table $label is for no arc of the record"
        }
        check_index [dict get $t index_1] "$where: table $label: index_1"
        check_index [dict get $t index_2] "$where: table $label: index_2"
        set n1 [llength [dict get $t index_1]]
        set n2 [llength [dict get $t index_2]]
        foreach kind $table_kinds {
            set rows [dict get $t $kind]
            if {[llength $rows] != $n1} {
                error "$where: table $label: $kind has [llength $rows] rows, index_1 $n1 points"
            }
            foreach row $rows {
                if {[llength $row] != $n2} {
                    error "$where: table $label: $kind has a row of [llength $row] values, index_2 $n2 points"
                }
                foreach v $row {
                    check_number $v "$where: table $label: $kind" [expr {[string match *_transition $kind] ? "positive" : "any"}]
                }
            }
        }
        lappend out $t
    }
    foreach id [concat [dict keys $arcs] [dict keys $groups]] {
        lassign $id related pin sense when
        if {[dict exists $seen $id]} continue
        if {[table_left_out $leftout [dict create related $related pin $pin sense $sense when $when]]} continue
        error "$where: no table for arc $related -> $pin $sense[expr {$when ne {} ? " when $when" : " (the group without when)"}]"
    }
    return $out
}

# Check the three-state tables. Arc entries of left_out do not apply to them, since a left-out
# cell is not written at all.
proc strand::liberty::check_tristate {rec} {
    variable senses
    set where "liberty: [dict get $rec cell]"
    if {![dict exists $rec three_state_arcs] || [llength [dict get $rec three_state_arcs]] == 0} {
        if {[dict exists $rec tristate_tables] && [llength [dict get $rec tristate_tables]] > 0} {
            error "$where: the record has tristate_tables but no three_state_arcs"
        }
        return {}
    }
    if {![dict exists $rec tristate_tables]} { error "$where: record has three_state_arcs but no tristate_tables (run the tristate stage)" }
    set inputs [dict get $rec inputs]
    set outputs [dict get $rec outputs]
    set arcs [dict create]
    set groups [dict create]
    foreach a [dict get $rec three_state_arcs] {
        foreach key {related pin type sense when} {
            if {![dict exists $a $key]} { error "$where: a three-state arc has no $key" }
        }
        dict set arcs [list [dict get $a related] [dict get $a pin] [dict get $a type] [dict get $a sense] [dict get $a when]] 1
        dict set groups [list [dict get $a related] [dict get $a pin] [dict get $a type] [dict get $a sense] ""] 1
    }
    set seen [dict create]
    set out {}
    foreach t [dict get $rec tristate_tables] {
        foreach key {related pin type sense when sdf_cond index_1 index_2} {
            if {![dict exists $t $key]} {
                error "$where: a three-state table has no $key ([dict filter $t key related pin type sense when])"
            }
        }
        set type [dict get $t type]
        set id [list [dict get $t related] [dict get $t pin] $type [dict get $t sense] [dict get $t when]]
        set label "[dict get $t related] -> [dict get $t pin] $type [dict get $t sense][expr {[dict get $t when] ne {} ? " when [dict get $t when]" : {}}]"
        if {$type ni {three_state_enable three_state_disable}} { error "$where: table $label: timing_type $type is not a three-state type" }
        if {[dict get $t related] ni $inputs} { error "$where: table $label: related pin is not an input" }
        if {[dict get $t pin] ni $outputs} { error "$where: table $label: pin is not an output" }
        if {[dict get $rec three_state [dict get $t pin]] eq ""} { error "$where: table $label: [dict get $t pin] has no three_state" }
        if {[dict get $t sense] ni $senses} { error "$where: table $label: timing_sense [dict get $t sense] is not one of $senses" }
        if {[dict exists $seen $id]} { error "$where: table $label given twice" }
        dict set seen $id 1
        if {![dict exists $arcs $id] && ![dict exists $groups $id]} { error "$where: table $label is for no three-state arc of the record" }
        check_index [dict get $t index_1] "$where: table $label: index_1"
        check_index [dict get $t index_2] "$where: table $label: index_2"
        set n1 [llength [dict get $t index_1]]
        set n2 [llength [dict get $t index_2]]
        set delays 0
        foreach dir {rise fall} {
            set tr ${dir}_transition
            if {![dict exists $t cell_$dir]} {
                if {[dict exists $t $tr]} { error "$where: table $label: $tr without cell_$dir" }
                continue
            }
            incr delays
            if {![dict exists $t $tr]} { error "$where: table $label: cell_$dir without $tr" }
            check_rows [dict get $t cell_$dir] $n1 $n2 "$where: table $label: cell_$dir" any
            if {$type eq "three_state_disable"} {
                if {[llength [dict get $t $tr]] != 1 || [llength [lindex [dict get $t $tr] 0]] != 1} {
                    error "$where: table $label: $tr of a disable arc is not a scalar"
                }
                check_number [dict get $t $tr] "$where: table $label: $tr" nonnegative
            } else {
                check_rows [dict get $t $tr] $n1 $n2 "$where: table $label: $tr" positive
            }
        }
        if {$delays == 0} { error "$where: table $label has neither cell_rise nor cell_fall" }
        lappend out $t
    }
    set leftout [left_out_entries $rec]
    foreach id [concat [dict keys $arcs] [dict keys $groups]] {
        if {[dict exists $seen $id]} continue
        lassign $id related pin type sense when
        if {[table_left_out $leftout [dict create related $related pin $pin type $type sense $sense when $when]]} continue
        error "$where: no three-state table for $related -> $pin $type $sense[expr {$when ne {} ? " when $when" : " (the group without when)"}]"
    }
    return $out
}

# check a table's rows
proc strand::liberty::check_rows {rows n1 n2 what mode} {
    if {[llength $rows] != $n1} { error "$what has [llength $rows] rows, index_1 $n1 points" }
    foreach row $rows {
        if {[llength $row] != $n2} { error "$what has a row of [llength $row] values, index_2 $n2 points" }
        foreach v $row { check_number $v $what $mode }
    }
}

# check an index axis
proc strand::liberty::check_index {index what} {
    if {[llength $index] < 2} { error "$what has fewer than two points" }
    set last ""
    foreach v $index {
        check_number $v $what positive
        if {$last ne "" && $v <= $last} { error "$what is not strictly increasing ($last then $v)" }
        set last $v
    }
}

# check a finite number
proc strand::liberty::check_number {v what mode} {
    if {![string is double -strict $v] || [string match -nocase *inf* $v] || [string match -nocase *nan* $v]} {
        error "$what: '$v' is not a number"
    }
    switch -- $mode {
        positive { if {!($v > 0)} { error "$what: $v is not positive" } }
        nonnegative { if {$v < 0} { error "$what: $v is negative" } }
        any {}
        default { error "check_number: unknown mode $mode" }
    }
}

proc strand::liberty::num {v} {
    variable digits
    if {![string is double -strict $v]} { error "liberty: '$v' is not a number" }
    return [format %.${digits}g $v]
}

proc strand::liberty::numlist {values} {
    return "\"[join [lmap v $values {num $v}] {, }]\""
}

proc strand::liberty::quote {s} {
    if {[string first \" $s] >= 0 || [string first \n $s] >= 0} {
        error "liberty: cannot quote '$s'"
    }
    return "\"$s\""
}

# flip-flops

# One flip-flop's cell group: its ff group, CLK-to-Q tables on the output, setup and hold on
# each data input and the pulse widths on the clock, and the test_cell of a scan flip-flop.
proc strand::liberty::flop {rec leffile tvar} {
    upvar 1 $tvar templates
    set name [dict get $rec cell]
    set where "liberty: $name"
    foreach key {pg inputs outputs function clock clocked_on next_state_function pincap max_capacitance
            tables constraint_tables leakage cell_leakage_power left_out} {
        if {![dict exists $rec $key]} { error "$where: record has no $key" }
    }
    if {[llength [dict get $rec left_out]] > 0} {
        error "$where: a flip-flop is written whole or left out whole, and the record leaves out part of it"
    }
    set clock [dict get $rec clock]
    set inputs [dict get $rec inputs]
    set outputs [dict get $rec outputs]

    lassign [pg_pins $rec $where] pglines related

    set out [head $rec $leffile $where]

    # storage
    lappend out "        ff (\"IQ\",\"IQ_N\") \{" "            clocked_on : [quote [dict get $rec clocked_on]];" \
        "            next_state : [quote [dict get $rec next_state_function]];" "        \}"
    lappend out {*}$pglines

    # constraints by pin, less those left out
    set dropped [lmap l [expr {[dict exists $rec constraint_left_out] ? [dict get $rec constraint_left_out] : {}}] {dict get $l what}]
    set constraints [dict create]
    foreach t [dict get $rec constraint_tables] {
        if {"constraint [dict get $t type] [dict get $t pin]" in $dropped} continue
        foreach key {type pin related index_1 index_2 rise_constraint fall_constraint} {
            if {![dict exists $t $key]} { error "$where: a constraint table has no $key" }
        }
        if {[dict get $t pin] ni $inputs} { error "$where: constraint [dict get $t type] on [dict get $t pin], which is not an input" }
        dict lappend constraints [dict get $t pin] $t
    }

    # input pins
    foreach p $inputs {
        if {![dict exists [dict get $rec pincap] $p]} { error "$where: input $p has no pincap" }
        set pc [dict get $rec pincap $p]
        lappend out "        pin ([quote $p]) \{"
        lappend out "            direction : input;"
        if {$p eq $clock} { lappend out "            clock : true;" }
        foreach key {capacitance rise_capacitance fall_capacitance} src {capacitance rise fall} {
            check_number [dict get $pc $src] "$where: input $p: $src capacitance" positive
            lappend out "            $key : [num [dict get $pc $src]];"
        }
        foreach r $related { lappend out "            $r" }
        if {[dict exists $constraints $p]} {
            foreach t [dict get $constraints $p] { lappend out {*}[constraint_group $t templates $where] }
        }
        lappend out "        \}"
    }
    foreach p [dict keys $constraints] {
        if {$p ni $inputs} { error "$where: constraints on $p, which is not an input" }
    }

    # outputs and CLK to Q
    foreach o $outputs {
        set fn [dict get $rec function $o]
        if {$fn ni {IQ IQ_N}} { error "$where: output $o has function \"$fn\", not IQ or IQ_N" }
        set mc [dict get $rec max_capacitance $o]
        check_number $mc "$where: output $o: max_capacitance" positive
        lappend out "        pin ([quote $o]) \{" "            direction : output;" "            function : [quote $fn];" \
            "            max_capacitance : [num $mc];"
        foreach r $related { lappend out "            $r" }
        set n 0
        foreach t [dict get $rec tables] {
            if {[dict get $t pin] ne $o} continue
            if {[dict get $t related] ne $clock || [dict get $t sense] ne "non_unate" || [dict get $t when] ne ""} {
                error "$where: a table of $o is not the clock's non_unate group without when"
            }
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                check_rows [dict get $t $kind] [llength [dict get $t index_1]] [llength [dict get $t index_2]] "$where: $o $kind" [expr {[string match *_transition $kind] ? "positive" : "any"}]
            }
            lappend out {*}[timing_group $t [dict get $rec edge]_edge templates]
            incr n
        }
        if {$n != 1} { error "$where: output $o has $n clock-to-output tables, not one" }
        lappend out "        \}"
    }

    # scan
    if {[dict exists $rec scan]} { lappend out {*}[test_cell $rec] }
    lappend out "    \}"
    return [join $out \n]
}

# One constraint group. Constraints carry no timing_sense and no when, as in the kit's library.
proc strand::liberty::constraint_group {t tvar where} {
    upvar 1 $tvar templates
    set i1 [dict get $t index_1]
    set i2 [dict get $t index_2]
    check_index $i1 "$where: [dict get $t type] [dict get $t pin]: index_1"
    if {[llength $i2]} { check_index $i2 "$where: [dict get $t type] [dict get $t pin]: index_2" }
    set key [list $i1 $i2 constraint]
    if {![dict exists $templates $key]} {
        dict set templates $key strand_constraint_[llength $i1][expr {[llength $i2] ? "x[llength $i2]" : ""}]_[dict size $templates]
    }
    set tname [dict get $templates $key]
    set out {}
    lappend out "            timing () \{" "                related_pin : [quote [dict get $t related]];" \
        "                timing_type : [dict get $t type];"
    foreach kind {rise_constraint fall_constraint} {
        set rows [dict get $t $kind]
        check_rows $rows [llength $i1] [expr {[llength $i2] ? [llength $i2] : 1}] "$where: [dict get $t type] [dict get $t pin] $kind" any
        lappend out "                $kind ($tname) \{" "                    index_1 ([numlist $i1]);"
        if {[llength $i2]} {
            lappend out "                    index_2 ([numlist $i2]);"
            set text [lmap row $rows {numlist $row}]
            lappend out "                    values ([join $text ", \\\n                        "]);"
        } else {
            lappend out "                    values ([numlist [lmap row $rows {lindex $row 0}]]);"
        }
        lappend out "                \}"
    }
    lappend out "            \}"
    return $out
}

# The scan flip-flop seen without its scan path, with each pin's role in scan insertion.
proc strand::liberty::test_cell {rec} {
    set scan [dict get $rec scan]
    foreach key {enable in data} { if {![dict exists $scan $key]} { error "liberty: [dict get $rec cell]: scan has no $key" } }
    set out {}
    lappend out "        test_cell () \{" "            ff (\"IQ\",\"IQ_N\") \{" \
        "                clocked_on : [quote [dict get $rec clocked_on]];" \
        "                next_state : [quote [dict get $scan data]];" "            \}"
    foreach p [dict get $rec inputs] {
        lappend out "            pin ([quote $p]) \{" "                direction : input;"
        if {$p eq [dict get $scan in]} { lappend out "                signal_type : test_scan_in;" }
        if {$p eq [dict get $scan enable]} { lappend out "                signal_type : test_scan_enable;" }
        lappend out "            \}"
    }
    foreach o [dict get $rec outputs] {
        lappend out "            pin ([quote $o]) \{" "                direction : output;" \
            "                function : [quote [dict get $rec function $o]];" \
            "                signal_type : [expr {[dict get $rec function $o] eq "IQ" ? "test_scan_out" : "test_scan_out_inverted"}];" \
            "            \}"
    }
    lappend out "        \}"
    return $out
}
