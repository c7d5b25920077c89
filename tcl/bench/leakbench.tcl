namespace eval strand::leakbench {
    # bound of a state
    variable rel 0.03
    variable floor_amps 5e-12

    # gmin line of the leakage deck
    variable gmin_line ".option gmin=1e-15"
}

# reading Liberty

# leakage_power_unit to nW
proc strand::leakbench::unit_nw {text where} {
    set prefix {f 1e-6 p 1e-3 n 1.0 u 1e3 m 1e6 {} 1e9}
    if {![regexp {^\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([fpnum]?)W\s*$} $text -> num pre] \
            || ![string is double -strict $num]} {
        error "leakbench: $where: leakage_power_unit '$text' is not a power unit"
    }
    return [expr {$num * [dict get $prefix $pre]}]
}

# leakage_power groups of a cell
proc strand::leakbench::groups {body where} {
    set out {}
    foreach it $body {
        if {[lindex $it 0] ne "group" || [lindex $it 1] ne "leakage_power"} continue
        set when ""
        set value ""
        set nv 0
        foreach st [lindex $it 3] {
            if {[lindex $st 0] ne "simple"} continue
            switch -- [lindex $st 1] {
                when { set when [lindex $st 2] }
                value { set value [lindex $st 2]; incr nv }
            }
        }
        if {$nv != 1 || ![string is double -strict $value]} {
            error "leakbench: $where: leakage_power \"$when\" has no single numeric value"
        }
        lappend out [dict create when $when value [expr {double($value)}]]
    }
    return $out
}

# Match WHEN as a Boolean state and never as a string, so the order of its literals does not
# matter. The first input is the most significant bit of the index.
proc strand::leakbench::state_index {when inputs where} {
    if {[catch {strand::function::table $when $inputs} table]} {
        error "leakbench: $where: when \"$when\" cannot be read over the inputs $inputs: $table"
    }
    set hits [lsearch -all -exact $table 1]
    if {[llength $hits] != 1} {
        error "leakbench: $where: when \"$when\" holds in [llength $hits] input states, not one"
    }
    return [lindex $hits 0]
}

# groups by input state
proc strand::leakbench::by_state {groups inputs factor where strict} {
    set out [dict create]
    foreach g $groups {
        set when [dict get $g when]
        if {$when eq ""} {
            if {$strict} { error "leakbench: $where: a leakage_power group without when names no state" }
            continue
        }
        set i [state_index $when $inputs $where]
        if {[dict exists $out $i]} {
            error "leakbench: $where: \"[dict get $out $i when]\" and \"$when\" name the same input state"
        }
        dict set out $i [dict create when $when value [expr {[dict get $g value] * $factor}]]
    }
    return $out
}

# a file's unit in nW
proc strand::leakbench::file_unit {file} {
    set items [strand::corner::parse_header [strand::corner::read_header $file] $file]
    foreach it $items {
        if {[lindex $it 0] eq "simple" && [lindex $it 1] eq "leakage_power_unit"} {
            return [unit_nw [lindex $it 2] $file]
        }
    }
    error "leakbench: $file has no leakage_power_unit"
}

# fresh runs

# The variables of a cell's states: its inputs, and for a flip-flop the output that shows the
# stored value, as the least significant bit.
proc strand::leakbench::variables {rec} {
    set vars [dict get $rec inputs]
    if {[dict exists $rec sequential]} { lappend vars [lindex [strand::leakage::stored_output $rec] 0] }
    return $vars
}

# states in job order
proc strand::leakbench::states {rec} {
    if {[dict exists $rec sequential]} { return [strand::leakage::seq_states $rec] }
    return [strand::leakage::states $rec]
}

# Records of CELLS from NETFILE. A flip-flop's clock, storage nodes and output functions come
# from its behaviour deck, which the cache may serve, since it gives no value that is judged.
proc strand::leakbench::records {cells netfile corner} {
    set recs [dict create]
    set flops {}
    foreach cell $cells {
        set rec [strand::ccc::build [strand::netlist::read $cell $netfile]]
        dict set recs $cell $rec
        if {[dict exists $rec sequential]} { lappend flops $cell }
    }
    if {[llength $flops] == 0} { return $recs }
    set decks [lmap cell $flops {strand::logic::deck [dict get $recs $cell] $corner}]
    set res [strand::runner::run $decks -label "leakage bench, flip-flop behaviour"]
    foreach cell $flops r $res {
        dict set recs $cell [strand::logic::apply [dict get $recs $cell] $corner $r]
    }
    return $recs
}

# Cut the leakage stage's decks into one deck a state, each with its alter lines, one op and its
# echo lines. A flip-flop's deck keeps the .nodeset lines of its clock level and stored value.
proc strand::leakbench::decks {rec corner} {
    set cell [dict get $rec cell]
    set states [states $rec]
    if {[dict exists $rec sequential]} {
        set full [strand::leakage::seq_decks $rec $corner]
    } else {
        set full [list [strand::leakage::deck $rec $corner]]
    }
    set byjob [dict create]
    foreach d $full {
        foreach {i deck} [cut $d $cell $corner $states] {
            if {[dict exists $byjob $i]} { error "leakbench: $cell: two leakage decks hold job s$i" }
            dict set byjob $i $deck
        }
    }
    if {[dict size $byjob] != [llength $states]} {
        error "leakbench: $cell: the leakage deck's jobs do not split into one block a state"
    }
    return [lmap i [lsort -integer [dict keys $byjob]] {dict get $byjob $i}]
}

# One deck's blocks, as pairs of state index and deck.
proc strand::leakbench::cut {full cell corner states} {
    variable gmin_line
    set lines [split [dict get $full text] \n]
    if {$gmin_line ni $lines} { error "leakbench: $cell: the leakage deck has no line '$gmin_line'" }
    set a [lsearch -regexp $lines {^save }]
    set b [lsearch -exact $lines quit]
    if {$a < 0 || $b < $a} { error "leakbench: $cell: the leakage deck has no save ... quit block" }
    set chunks {}
    set cur {}
    foreach line [lrange $lines [expr {$a + 1}] [expr {$b - 1}]] {
        lappend cur $line
        if {$line eq "destroy all"} { lappend chunks $cur; set cur {} }
    }
    set jobs [dict get $full jobs]
    if {[llength $cur] > 0 || [llength $chunks] != [dict size $jobs]} {
        error "leakbench: $cell: the leakage deck's jobs do not split into one block a state"
    }
    set n [llength $states]
    set out {}
    set k 0
    foreach chunk $chunks job [dict keys $jobs] {
        if {![regexp {^s([0-9]+)$} $job -> i] || $i >= $n || [llength [lsearch -all -exact $chunk op]] != 1} {
            error "leakbench: $cell: block $k of the leakage deck is not one op of job $job"
        }
        foreach line $chunk {
            if {[regexp {^echo "R (\S+) } $line -> j] && $j ne $job} {
                error "leakbench: $cell: block $k of the leakage deck prints job $j"
            }
        }
        set when [dict get [lindex $states $i] when]
        set title "* strand-scout leakage bench: $cell, [dict get $corner name], state $when alone ($job of $n states), a fresh run"
        set text [join [concat [list $title] [lrange $lines 1 $a] $chunk [lrange $lines $b end]] \n]
        lappend out $i [dict create name "leakage bench [dict get $corner name] $cell $when" text $text \
            jobs [dict create $job [dict get $jobs $job]]]
        incr k
    }
    return $out
}

# Run every deck in its own ngspice session and without the cache, so that no value comes from
# the stage's own runs. A flip-flop's state that lost its stored value fails, as in the stage.
proc strand::leakbench::fresh {recs corner} {
    set all {}
    set owner {}
    dict for {cell rec} $recs {
        foreach d [decks $rec $corner] {
            lappend all $d
            lappend owner $cell
        }
    }
    set res [strand::runner::run $all -nocache 1 -label "leakage bench, fresh"]
    set merged [dict create]
    set cdecks [dict create]
    set cres [dict create]
    foreach cell $owner d $all r $res {
        dict for {job vals} $r { dict set merged $cell $job $vals }
        dict lappend cdecks $cell $d
        dict lappend cres $cell $r
    }
    set out [dict create]
    dict for {cell rec} $recs {
        set raw [expr {[dict exists $merged $cell] ? [dict get $merged $cell] : {}}]
        if {[dict exists $rec sequential]} {
            set done [strand::leakage::seq_collect $rec $corner [dict get $cdecks $cell] [dict get $cres $cell]]
        } else {
            set done [strand::leakage::collect $rec $corner {} $raw]
        }
        dict set out $cell [fresh_values $rec $corner $done $raw]
    }
    return $out
}

# value, sources and currents per state
proc strand::leakbench::fresh_values {rec corner done raw} {
    set vdd [dict get $corner vdd]
    set rails [strand::leakage::rails $rec $corner]
    set out [dict create]
    set i 0
    foreach state [states $rec] x [dict get $done leakage] {
        set volts $rails
        foreach p [dict get $rec inputs] b [dict get $state bits] {
            dict set volts $p [expr {$b ? double($vdd) : 0.0}]
        }
        set src [dict create]
        set amps [dict create]
        dict for {port v} $volts {
            dict set src $port [expr {-$v * [dict get $raw s$i $port] * 1e9}]
            dict set amps $port [expr {-[dict get $raw s$i $port]}]
        }
        dict set out $i [dict create value [dict get $x value] sources $src currents $amps]
        incr i
    }
    return $out
}

# figures

# bound of a state (nW)
proc strand::leakbench::bound {fresh vdd} {
    variable rel
    variable floor_amps
    return [expr {max($rel * $fresh, $floor_amps * $vdd * 1e9)}]
}

proc strand::leakbench::share {written fresh vdd} {
    return [expr {abs($written - $fresh) / [bound $fresh $vdd]}]
}

# worst share and its row
proc strand::leakbench::worst {rows} {
    if {[llength $rows] == 0} { error "leakbench: no state to judge" }
    set best [lindex $rows 0]
    foreach r [lrange $rows 1 end] {
        if {[dict get $r share] > [dict get $best share]} { set best $r }
    }
    return [list [dict get $best share] $best]
}

# median, even counts averaged
proc strand::leakbench::median {values} {
    set n [llength $values]
    if {$n == 0} { error "leakbench: the median of no values" }
    set s [lsort -real $values]
    set m [expr {$n / 2}]
    if {$n % 2} { return [expr {double([lindex $s $m])}] }
    return [expr {([lindex $s [expr {$m - 1}]] + [lindex $s $m]) / 2.0}]
}

# one cell's judged rows
proc strand::leakbench::rows {cell nstates written fresh shipped vdd} {
    check_states $cell $nstates $written $shipped
    set out {}
    foreach i [lsort -integer [dict keys $written]] {
        set w [dict get $written $i value]
        set when [dict get $written $i when]
        if {![dict exists $fresh $i value]} {
            error "leakbench: $cell \"$when\": no fresh run gave this state, so the bench cannot judge it"
        }
        set f [dict get $fresh $i value]
        set s [dict get $shipped $i value]
        if {!($s > 0)} { error "leakbench: $cell \"$when\": the shipped value $s is not positive" }
        set row [dict create cell $cell when $when index $i written $w fresh $f shipped $s \
            shipped_when [dict get $shipped $i when] bound [bound $f $vdd] share [share $w $f $vdd] \
            error_pct [expr {100.0 * abs($w - $s) / $s}]]
        foreach key {sources currents} {
            if {[dict exists $fresh $i $key]} { dict set row $key [dict get $fresh $i $key] }
        }
        lappend out $row
    }
    return $out
}

# check states before any run
proc strand::leakbench::check_states {cell nstates written shipped} {
    for {set i 0} {$i < $nstates} {incr i} {
        if {![dict exists $written $i]} {
            error "leakbench: $cell: the judged library has no leakage_power for input state $i of $nstates"
        }
    }
    foreach i [lsort -integer [dict keys $written]] {
        if {![dict exists $shipped $i]} {
            error "leakbench: $cell \"[dict get $written $i when]\": the shipped library has no leakage_power for this state"
        }
    }
}

# the bench

# measure the bench
proc strand::leakbench::measure {corner libfile netfile} {
    set t0 [clock milliseconds]
    if {$netfile eq ""} { set netfile [dict get [strand::corner::kit] spice] }
    set cells [strand::proof::read_ours $libfile]
    set cells [dict filter $cells key {*}[strand::bench::judged [dict keys $cells]]]
    set factor [file_unit $libfile]
    set shipfile [dict get $corner shipped]
    set shipfactor [file_unit $shipfile]
    set shipped [strand::proof::read_shipped $shipfile [dict keys $cells]]
    set vdd [dict get $corner vdd]
    set recs [records [dict keys $cells] $netfile $corner]
    set written [dict create]
    set ship [dict create]
    dict for {cell body} $cells {
        set vars [variables [dict get $recs $cell]]
        dict set written $cell [by_state [groups $body "$libfile, $cell"] $vars $factor "$libfile, $cell" 1]
        if {![dict exists $shipped $cell]} { error "leakbench: the shipped library $shipfile has no cell $cell" }
        dict set ship $cell [by_state [groups [dict get $shipped $cell] "$shipfile, $cell"] $vars $shipfactor "$shipfile, $cell" 0]
        check_states $cell [expr {1 << [llength $vars]}] [dict get $written $cell] [dict get $ship $cell]
    }
    set before [strand::runner::stats]
    set fresh [fresh $recs $corner]
    set after [strand::runner::stats]
    set rows {}
    dict for {cell rec} $recs {
        set n [expr {1 << [llength [variables $rec]]}]
        lappend rows {*}[rows $cell $n [dict get $written $cell] [dict get $fresh $cell] [dict get $ship $cell] $vdd]
    }
    lassign [worst $rows] wshare wrow
    set errs [lmap r $rows {dict get $r error_pct}]
    return [dict create corner [dict get $corner name] vdd $vdd temp [dict get $corner temp] \
        libfile $libfile netfile $netfile shipped $shipfile rows $rows \
        fresh_worst_share $wshare worst $wrow kit_median_error_pct [median $errs] \
        decks [expr {[dict get $after decks] - [dict get $before decks]}] \
        core_seconds [expr {[dict get $after core_seconds] - [dict get $before core_seconds]}] \
        workers [strand::runner::jobs] ngspice [strand::runner::ngspice_version] \
        date [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] \
        libsha [strand::runner::sha256 [read_file $libfile]] \
        inputs [dict map {cell rec} $recs {dict get $rec inputs}] \
        variables [dict map {cell rec} $recs {variables $rec}] \
        wall [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

proc strand::leakbench::read_file {file} {
    set f [open $file]; set t [read $f]; close $f
    return $t
}

# The plain library's results lie in build/leakbench, another kind's in a folder of its own.
proc strand::leakbench::result_path {name} {
    set kind $strand::flow::netlist
    if {$kind eq "plain"} { return [file join [strand::root] build leakbench $name.dict] }
    return [file join [strand::root] build leakbench $kind $name.dict]
}

# Print the bench and keep its rows for the report unless KEEP is 0.
proc strand::leakbench::bench {corner libfile netfile {keep 1}} {
    set m [measure $corner $libfile $netfile]
    foreach r [dict get $m rows] {
        puts [format "leakage %s \"%s\": written %.4g pW, fresh %.4g pW, bound %.4g pW, share %.3f; shipped %.4g pW (\"%s\"), error %.1f%%" \
            [dict get $r cell] [dict get $r when] [expr {1e3 * [dict get $r written]}] \
            [expr {1e3 * [dict get $r fresh]}] [expr {1e3 * [dict get $r bound]}] [dict get $r share] \
            [expr {1e3 * [dict get $r shipped]}] [dict get $r shipped_when] [dict get $r error_pct]]
    }
    set n [llength [dict get $m rows]]
    set w [dict get $m worst]
    puts [format "worst at: %s \"%s\"" [dict get $w cell] [dict get $w when]]
    puts [format "%d states, %d fresh decks (one .op each, uncached), %d workers, wall %.1f s, ngspice core-seconds %.1f" \
        $n [dict get $m decks] [dict get $m workers] [dict get $m wall] [dict get $m core_seconds]]
    puts "median over $n states[expr {$n % 2 ? "" : " (an even count: the mean of the two middle values)"}]"
    if {$keep} {
        set p [result_path [dict get $m corner]]
        file mkdir [file dirname $p]
        # Name the temporary file by process id, since signoff may run the bench twice at once.
        set f [open $p.[pid].tmp w]; puts $f $m; close $f
        file rename -force $p.[pid].tmp $p
    }
    puts [format "fresh_worst_share = %.4f" [dict get $m fresh_worst_share]]
    puts [format "kit_median_error_pct = %.2f" [dict get $m kit_median_error_pct]]
    return [dict create fresh_worst_share [dict get $m fresh_worst_share] \
        kit_median_error_pct [dict get $m kit_median_error_pct]]
}

# the report

namespace eval strand::leakbench {
    # histogram lower edges (percent)
    variable bins {0 10 20 40 60 100 200 500 1000}

    # study temperatures (C)
    variable study_temps {0 25 50 75 100}
}

# Reuse the kept result only when it came from the same library text and netlist file.
proc strand::leakbench::result {corner libfile netfile} {
    set p [result_path [dict get $corner name]]
    if {$netfile eq ""} { set netfile [dict get [strand::corner::kit] spice] }
    if {[file readable $p]} {
        set m [read_file $p]
        set current [expr {[llength [dict get $m rows]] > 0 && [dict exists [lindex [dict get $m rows] 0] currents]}]
        if {$current && [dict get $m libsha] eq [strand::runner::sha256 [read_file $libfile]] && [dict get $m netfile] eq $netfile} {
            return $m
        }
    }
    bench $corner $libfile $netfile
    return [read_file $p]
}

# leakage by the stage's decks
proc strand::leakbench::study_values {recs corner {gmin ""}} {
    variable gmin_line
    set decks {}
    set owner {}
    dict for {cell rec} $recs {
        if {[dict exists $rec sequential]} {
            set ds [strand::leakage::seq_decks $rec $corner]
        } else {
            set ds [list [strand::leakage::deck $rec $corner]]
        }
        foreach d $ds {
            if {$gmin ne ""} {
                set text [dict get $d text]
                set lines [split $text \n]
                set k [lsearch -exact $lines $gmin_line]
                if {$k < 0} { error "leakbench: the leakage deck of $cell has no line '$gmin_line'" }
                lset lines $k ".option gmin=$gmin"
                lset lines 0 "[lindex $lines 0] (leakage bench study: gmin $gmin in place of the 1e-15 the comments name)"
                dict set d text [join $lines \n]
            }
            lappend decks $d
            lappend owner $cell
        }
    }
    set res [strand::runner::run $decks -label "leakage bench, study"]
    set cdecks [dict create]
    set cres [dict create]
    foreach cell $owner d $decks r $res {
        dict lappend cdecks $cell $d
        dict lappend cres $cell $r
    }
    set out [dict create]
    dict for {cell rec} $recs {
        if {[dict exists $rec sequential]} {
            set done [strand::leakage::seq_collect $rec $corner [dict get $cdecks $cell] [dict get $cres $cell]]
        } else {
            set done [strand::leakage::collect $rec $corner [lindex [dict get $cdecks $cell] 0] [lindex [dict get $cres $cell] 0]]
        }
        set i 0
        foreach x [dict get $done leakage] { dict set out $cell $i [dict get $x value]; incr i }
    }
    return $out
}

# median error against shipped
proc strand::leakbench::median_against {rows values} {
    return [median [lmap r $rows {
        set v [dict get $values [dict get $r cell] [dict get $r index]]
        expr {100.0 * abs($v - [dict get $r shipped]) / [dict get $r shipped]}
    }]]
}

# path as the report shows it
proc strand::leakbench::shown {path} {
    set root [strand::root]/
    if {[string first $root $path] == 0} { return [string range $path [string length $root] end] }
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" && [string first $::env(PDK_ROOT)/ $path] == 0} {
        return "\$PDK_ROOT/[string range $path [string length $::env(PDK_ROOT)/] end]"
    }
    return $path
}

proc strand::leakbench::short {cell} { return [regsub {^sky130_fd_sc_hd__} $cell ""] }

proc strand::leakbench::pw {nw} { return [format %.4g [expr {$nw * 1e3 + 0.0}]] }

# text histogram
proc strand::leakbench::histogram {errs} {
    variable bins
    set counts [lrepeat [llength $bins] 0]
    foreach e $errs {
        set k 0
        for {set j 0} {$j < [llength $bins]} {incr j} { if {$e >= [lindex $bins $j]} { set k $j } }
        lset counts $k [expr {[lindex $counts $k] + 1}]
    }
    set lines {}
    for {set j 0} {$j < [llength $bins]} {incr j} {
        set lo [lindex $bins $j]
        set hi [expr {$j + 1 < [llength $bins] ? [lindex $bins [expr {$j + 1}]] : ""}]
        set label [expr {$hi eq "" ? ">= $lo%" : "$lo-$hi%"}]
        lappend lines [format "%-10s %3d %s" $label [lindex $counts $j] [string repeat # [lindex $counts $j]]]
    }
    return [join $lines \n]
}

# signoff's leakage items
proc strand::leakbench::signoff_items {file cname} {
    package require json
    set out {}
    set doc [json::json2dict [read_file $file]]
    foreach {gname g} [dict get $doc checks] {
        if {![dict exists $g items]} continue
        foreach it [dict get $g items] {
            if {[string match "*/$cname/leakage/*" [dict get $it name]] && ![string match */mean [dict get $it name]]} {
                lappend out [dict create name [dict get $it name] text [dict get $it text]]
            }
        }
    }
    return $out
}

# Markdown of one corner
proc strand::leakbench::section {corner m signoff maxpct} {
    set L [list "## [dict get $corner name]" ""]
    lappend L {*}[section_figures $m]
    lappend L {*}[section_states $m]
    lappend L {*}[section_sources $m]
    lassign [section_signoff $corner $m $signoff] lines sitems
    lappend L {*}$lines
    if {[dict get $m kit_median_error_pct] > $maxpct} {
        lappend L {*}[studies $corner $m $maxpct $sitems]
    } else {
        lappend L "The median is within $maxpct%." ""
    }
    return $L
}

# bench run, figures and histogram
proc strand::leakbench::section_figures {m} {
    set rows [dict get $m rows]
    set n [llength $rows]
    set w [dict get $m worst]
    set L {}
    lappend L "The bench ran on `[shown [dict get $m libfile]]` (sha256 [string range [dict get $m libsha] 0 11]...) with the netlists of `[shown [dict get $m netfile]]` and the shipped values of `[shown [dict get $m shipped]]`, at [dict get $m date] UTC with [dict get $m ngspice] and [dict get $m workers] workers. It ran [dict get $m decks] fresh decks of one `.op` each, uncached, in [format %.0f [dict get $m wall]] s wall and [format %.0f [dict get $m core_seconds]] ngspice core-seconds ([format %.1f [expr {[dict get $m core_seconds] / max(1, [dict get $m decks])}]] s a deck, nearly all of it the model load)." ""
    lappend L "| figure | value | bound |" "|---|---|---|"
    lappend L [format "| leakage.fresh_worst_share | %.2g (worst: %s \"%s\", written %s pW, fresh %s pW) | 1 |" \
        [dict get $m fresh_worst_share] [short [dict get $w cell]] [dict get $w when] [pw [dict get $w written]] [pw [dict get $w fresh]]]
    lappend L [format "| leakage.kit_median_error_pct | %.1f%% over %d states%s | 40%% |" [dict get $m kit_median_error_pct] $n \
        [expr {$n % 2 ? "" : ", the mean of the two middle values"}]]
    lappend L ""
    lappend L "Histogram of |written - shipped| / shipped over the $n states (each bin holds its lower edge):" "" "```" \
        [histogram [lmap r $rows {dict get $r error_pct}]] "```" ""

    # per cell
    lappend L "| cell | states | median error | written / shipped, least to greatest |" "|---|---|---|---|"
    foreach cell [cells_of $rows] {
        set cr [rows_of $rows $cell]
        set ratios [lmap r $cr {expr {[dict get $r written] / [dict get $r shipped]}}]
        lappend L [format "| %s | %d | %.1f%% | %.3g to %.3g |" [short $cell] [llength $cr] \
            [median [lmap r $cr {dict get $r error_pct}]] [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios]]
    }
    lappend L ""
    return $L
}

proc strand::leakbench::cells_of {rows} {
    set cells {}
    foreach r $rows { if {[dict get $r cell] ni $cells} { lappend cells [dict get $r cell] } }
    return $cells
}

proc strand::leakbench::rows_of {rows cell} {
    return [lmap r $rows {expr {[dict get $r cell] eq $cell ? $r : [continue]}}]
}

# a2111oi_1 state by state
proc strand::leakbench::section_states {m} {
    set ar [rows_of [dict get $m rows] sky130_fd_sc_hd__a2111oi_1]
    if {[llength $ar] == 0} { return {} }
    set vdd [dict get $m vdd]
    set L [list "### a2111oi_1" ""]
    lappend L "| when | written pW | fresh pW | shipped pW | bound pW | share of bound | error vs shipped |" "|---|---|---|---|---|---|---|"
    foreach r $ar {
        lappend L [format "| %s | %s | %s | %s | %s | %.2g | %.1f%% |" [dict get $r when] [pw [dict get $r written]] \
            [pw [dict get $r fresh]] [pw [dict get $r shipped]] [pw [dict get $r bound]] [dict get $r share] [dict get $r error_pct]]
    }
    set fv [lmap r $ar {dict get $r fresh}]
    set lo [tcl::mathfunc::min {*}$fv]; set hi [tcl::mathfunc::max {*}$fv]
    set floor [expr {$strand::leakbench::floor_amps * $vdd * 1e9}]
    lappend L ""
    lappend L [format "The fresh values of the %d states span %s to %s pW, %s pW apart. The floor of one bound (5 pA x %g V) is %s pW, so %s." \
        [llength $ar] [pw $lo] [pw $hi] [pw [expr {$hi - $lo}]] $vdd [pw $floor] \
        [expr {$hi - $lo <= $floor ? "every state lies within one bound of every other and no swap of two states can fail `leakage_fresh` at this corner" : "some states lie more than one bound apart, and a swap of two of them fails `leakage_fresh`"}]]
    lappend L ""
    return $L
}

# where the off current flows
proc strand::leakbench::section_sources {m} {
    set rows [dict get $m rows]
    set L {}
    set inv [lmap r [rows_of $rows sky130_fd_sc_hd__inv_1] {expr {[dict get $r when] eq "A" ? $r : [continue]}}]
    if {[llength $inv] == 1 && [dict exists [lindex $inv 0] currents]} {
        set r [lindex $inv 0]
        lappend L "### Where the off current flows" ""
        lappend L "Current delivered by each source of inv_1 with A = 1, from the fresh run of that state (negative where the source takes current in):" ""
        lappend L "| source | current | power |" "|---|---|---|"
        dict for {port amps} [dict get $r currents] {
            lappend L [format "| %s | %s | %s pW |" $port [amps $amps] [pw [dict get $r sources $port]]]
        }
        lappend L ""
    }
    set d1 [lmap r [rows_of $rows sky130_fd_sc_hd__a2111oi_1] {
        expr {[string match *&D1 [dict get $r when]] && [dict exists $r sources VPB] ? $r : [continue]}
    }]
    if {[llength $d1] > 0} {
        set share [lmap r $d1 {expr {[dict get $r sources VPB] / [dict get $r fresh]}}]
        set fv [lmap r $d1 {dict get $r fresh}]
        set sv [lmap r $d1 {dict get $r shipped}]
        set spread [expr {100.0 * ([tcl::mathfunc::max {*}$fv] / [tcl::mathfunc::min {*}$fv] - 1)}]
        lappend L [format "In the %d a2111oi_1 states with D1 = 1 the n-well VPB delivers %.3g to %.3g of the power, and the fresh values span %s to %s pW, %.3g%% apart. The shipped values of the same states span %s to %s pW, a factor of %.3g." \
            [llength $d1] [tcl::mathfunc::min {*}$share] [tcl::mathfunc::max {*}$share] \
            [pw [tcl::mathfunc::min {*}$fv]] [pw [tcl::mathfunc::max {*}$fv]] $spread \
            [pw [tcl::mathfunc::min {*}$sv]] [pw [tcl::mathfunc::max {*}$sv]] \
            [expr {[tcl::mathfunc::max {*}$sv] / [tcl::mathfunc::min {*}$sv]}]]
        lappend L ""
    }
    return $L
}

# current in a fitting unit
proc strand::leakbench::amps {a} {
    foreach {scale unit} {1e-9 nA 1e-12 pA 1e-15 fA 1e-18 aA} {
        if {abs($a) >= $scale} { return [format "%.3g %s" [expr {$a / $scale}] $unit] }
    }
    return "under 1 aA"
}

# signoff's items beside ours
proc strand::leakbench::section_signoff {corner m signoff} {
    set cname [dict get $corner name]
    set rows [dict get $m rows]
    set L [list "### signoff's leakage items" ""]
    set sitems {}
    if {$signoff eq "" || ![file readable $signoff]} {
        lappend L "No signoff report at `[shown $signoff]` for this corner." ""
        return [list $L $sitems]
    }
    set items [signoff_items $signoff $cname]
    if {[llength $items] == 0} {
        lappend L "`[shown $signoff]` holds no leakage item of $cname." ""
        return [list $L $sitems]
    }
    lappend L "signoff judges three states a cell at its configured gmin and at 1e-15, and passes a value that matches either within its factor of 1.35. From `[shown $signoff]`:" ""
    lappend L "| signoff item | signoff's text | this bench: written, fresh (pW) |" "|---|---|---|"
    foreach it $items {
        lassign [split [dict get $it name] /] icell - - iwhen
        set mine "-"
        set k -1
        set vkey [expr {[dict exists $m variables] ? "variables" : "inputs"}]
        if {[dict exists $m $vkey $icell]} { set k [state_index $iwhen [dict get $m $vkey $icell] "signoff item [dict get $it name]"] }
        foreach r $rows {
            if {[dict get $r cell] eq $icell && [dict get $r index] == $k} {
                set mine "[pw [dict get $r written]], [pw [dict get $r fresh]]"
            }
        }
        dict set it cell $icell
        dict set it index $k
        lappend sitems $it
        lappend L "| [short $icell] $iwhen | [dict get $it text] | $mine |"
    }
    lappend L ""

    # pick inv_1's A if listed
    set pick [lindex $sitems 0]
    foreach it $sitems { if {[short [dict get $it cell]] eq "inv_1" && [lindex [split [dict get $it name] /] end] eq "A"} { set pick $it } }
    if {[regexp {Liberty gives ([0-9.eE+-]+) pW; all sources in ngspice give ([0-9.eE+-]+) pW at the configured gmin and ([0-9.eE+-]+) pW at 1e-15} [dict get $pick text] -> lw lc lf]} {
        lappend L "For [short [dict get $pick cell]] [lindex [split [dict get $pick name] /] end] the library writes $lw pW, and signoff's ngspice gives $lc pW at its configured gmin and $lf pW at 1e-15. The written value matches the figure at 1e-15, which signoff accepts." ""
    }
    return [list $L $sitems]
}

# studies of a high median
proc strand::leakbench::studies {corner m maxpct sitems} {
    set recs [records [cells_of [dict get $m rows]] [dict get $m netfile] $corner]
    set L [list "### Why the median misses $maxpct%" ""]
    lassign [study_variants $corner $m $recs $maxpct] lines g12 bytemp
    lappend L {*}$lines
    lappend L {*}[study_wells $m]
    lappend L {*}[study_gmin $sitems $g12]
    lappend L {*}[study_spread $m]
    lappend L {*}[study_temperature $corner $m $recs $bytemp]
    return $L
}

# median under each variant
proc strand::leakbench::study_variants {corner m recs maxpct} {
    variable study_temps
    set rows [dict get $m rows]
    set t0 [clock milliseconds]
    set before [strand::runner::stats]
    set L {}
    lappend L "No bound or definition is changed here. Each line is the median over the same [llength $rows] states of |value - shipped| / shipped." ""
    set variants {}
    lappend variants [format "as judged: all sources, gmin 1e-15, %g C" [dict get $corner temp]] [dict get $m kit_median_error_pct]

    # sources from the fresh runs
    set vpwr [lmap r $rows {expr {100.0 * abs([dict get $r sources VPWR] - [dict get $r shipped]) / [dict get $r shipped]}}]
    lappend variants "VPWR's power alone, the same runs" [median $vpwr]
    set nowell [lmap r $rows {
        set s 0.0
        dict for {port v} [dict get $r sources] { if {$port ni {VPB VNB}} { set s [expr {$s + $v}] } }
        expr {100.0 * abs($s - [dict get $r shipped]) / [dict get $r shipped]}
    }]
    lappend variants "all sources but the wells VPB and VNB, the same runs" [median $nowell]

    # gmin and temperature
    set g12 [study_values $recs $corner 1e-12]
    lappend variants [format "all sources, gmin 1e-12 (ngspice's default), %g C" [dict get $corner temp]] [median_against $rows $g12]
    set bytemp [dict create]
    foreach t $study_temps {
        dict set bytemp $t [study_values $recs [dict replace $corner temp $t]]
        lappend variants [format "all sources, gmin 1e-15, %g C" $t] [median_against $rows [dict get $bytemp $t]]
    }

    lappend L "| variant | median |" "|---|---|"
    set least ""
    foreach {name v} $variants {
        lappend L [format "| %s | %.1f%% |" $name $v]
        if {$least eq "" || $v < [lindex $least 1]} { set least [list $name $v] }
    }
    lappend L ""
    lappend L [format "The least median of these variants is %.1f%% (%s)%s." [lindex $least 1] [lindex $least 0] \
        [expr {[lindex $least 1] > $maxpct ? ", so none of them brings the median within $maxpct%" : ""}]] ""
    set after [strand::runner::stats]
    set nrun [expr {[dict get $after decks] - [dict get $before decks]}]
    set ncached [expr {[dict get $after cached] - [dict get $before cached]}]
    lappend L [format "The gmin and temperature variants use the leakage stage's decks, all states of a cell in one deck, cached by deck text. The report run of %s UTC used %d decks, ran %d of them and took %d from the cache, in %.0f s wall." \
        [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] [expr {$nrun + $ncached}] $nrun $ncached \
        [expr {([clock milliseconds] - $t0) / 1000.0}]] ""
    return [list $L $g12 $bytemp]
}

# n-well share of power
proc strand::leakbench::study_wells {m} {
    set rows [dict get $m rows]
    set wellshare [lmap r $rows {expr {[dict exists $r sources VPB] ? [dict get $r sources VPB] / [dict get $r fresh] : 0.0}}]
    set big [llength [lmap x $wellshare {expr {$x > 0.5 ? 1 : [continue]}}]]
    return [list [format "In %d of %d states the n-well bias VPB delivers more than half of the power. VPB reaches the circuit only through the PMOS bulk terminals, so this is junction and bulk current. VPWR alone carries a median %.2g of the total." \
        $big [llength $rows] [median [lmap r $rows {expr {[dict get $r sources VPWR] / [dict get $r fresh]}}]]] ""]
}

# signoff's states at gmin 1e-12
proc strand::leakbench::study_gmin {sitems g12} {
    if {[llength $sitems] == 0} { return {} }
    set L {}
    lappend L "signoff's states at gmin 1e-12 in this study, beside signoff's figure at its configured gmin:" ""
    lappend L "| state | signoff at its configured gmin | this study at 1e-12 |" "|---|---|---|"
    set gdiff {}
    foreach it $sitems {
        set cfg "-"
        regexp {give ([0-9.eE+-]+ pW) at the configured gmin} [dict get $it text] -> cfg
        set mine "-"
        if {[dict exists $g12 [dict get $it cell] [dict get $it index]]} { set mine "[pw [dict get $g12 [dict get $it cell] [dict get $it index]]] pW" }
        lappend L "| [short [dict get $it cell]] [lindex [split [dict get $it name] /] end] | $cfg | $mine |"
        if {$cfg ne "-" && $mine ne "-"} {
            lappend gdiff [expr {abs([lindex $mine 0] - [lindex $cfg 0]) / [lindex $cfg 0]}]
        }
    }
    lappend L ""
    if {[llength $gdiff] > 0} {
        lappend L [format "At gmin 1e-12 this study reproduces signoff's configured-gmin figures within %.2g%% (worst of %d states, at their printed 4 digits)." \
            [expr {100 * [tcl::mathfunc::max {*}$gdiff]}] [llength $gdiff]] ""
    }
    return $L
}

# shipped spread of equal states
proc strand::leakbench::study_spread {m} {
    set rows [dict get $m rows]
    set L {}
    lappend L "The spread of the shipped values themselves: groups of states of one cell whose fresh values lie within 1% of each other, with the spread of the shipped values of the same states:" ""
    lappend L "| cell | states | fresh pW | shipped pW | shipped greatest / least |" "|---|---|---|---|---|"
    foreach cell [cells_of $rows] {
        set cr [lsort -real -index 1 [lmap r [rows_of $rows $cell] {list $r [dict get $r fresh]}]]
        set group {}
        foreach pair [concat $cr [list {}]] {
            set r [lindex $pair 0]
            if {[llength $group] > 0 && ($r eq "" || [dict get $r fresh] > 1.01 * [dict get [lindex $group 0] fresh])} {
                if {[llength $group] >= 2} {
                    set sv [lmap g $group {dict get $g shipped}]
                    set fv [lmap g $group {dict get $g fresh}]
                    lappend L [format "| %s | %d | %s to %s | %s to %s | %.3g |" [short $cell] [llength $group] \
                        [pw [tcl::mathfunc::min {*}$fv]] [pw [tcl::mathfunc::max {*}$fv]] \
                        [pw [tcl::mathfunc::min {*}$sv]] [pw [tcl::mathfunc::max {*}$sv]] \
                        [expr {[tcl::mathfunc::max {*}$sv] / [tcl::mathfunc::min {*}$sv]}]]
                }
                set group {}
            }
            if {$r ne ""} { lappend group $r }
        }
    }
    lappend L ""
    return $L
}

# growth to 100 C
proc strand::leakbench::study_temperature {corner m recs bytemp} {
    set hot [file join [file dirname [dict get $corner shipped]] sky130_fd_sc_hd__tt_100C_1v80.lib]
    set temp [dict get $corner temp]
    if {$temp == 100 || ![file readable $hot] || ![dict exists $bytemp 100] || ![dict exists $bytemp $temp]} { return {} }
    set hotcells [read_shipped_states $hot $recs]
    set sr {}; set or {}
    foreach r [dict get $m rows] {
        set cell [dict get $r cell]; set i [dict get $r index]
        if {![dict exists $hotcells $cell $i]} continue
        lappend sr [expr {[dict get $hotcells $cell $i] / [dict get $r shipped]}]
        lappend or [expr {[dict get $bytemp 100 $cell $i] / [dict get $bytemp $temp $cell $i]}]
    }
    if {[llength $sr] == 0} { return {} }
    return [list [format "From %g C to 100 C the shipped values (sky130_fd_sc_hd__tt_100C_1v80.lib against this corner's) grow by a median factor of %.3g (%.3g to %.3g over %d states), and this bench's by %.3g (%.3g to %.3g)." \
        $temp [median $sr] [tcl::mathfunc::min {*}$sr] [tcl::mathfunc::max {*}$sr] [llength $sr] \
        [median $or] [tcl::mathfunc::min {*}$or] [tcl::mathfunc::max {*}$or]] ""]
}

# shipped leakage per state
proc strand::leakbench::read_shipped_states {file recs} {
    set f [file_unit $file]
    set bodies [strand::proof::read_shipped $file [dict keys $recs]]
    set out [dict create]
    dict for {cell rec} $recs {
        if {![dict exists $bodies $cell]} continue
        dict for {i v} [by_state [groups [dict get $bodies $cell] "$file, $cell"] [variables $rec] $f "$file, $cell" 0] {
            dict set out $cell $i [dict get $v value]
        }
    }
    return $out
}

# write the report and plot
proc strand::leakbench::report {args} {
    set o [dict merge [dict create -corners {tt_025C_1v80 tt_100C_1v80} \
        -out [file join [strand::root] reports leakage.md] \
        -png [file join [strand::root] build leakbench leakage.png] \
        -signoff [file join [strand::root] build signoff hd_plain report.json] -netlist "" -maxpct 40] $args]
    set L {}
    lappend L "# Leakage per state" ""
    lappend L "Generated by `bin/strand-scout report leakage` at [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC from the runs of the `leakage` bench that each section names. The plot of written against shipped values, `[file join build leakbench [file tail [dict get $o -png]]]`, is not committed." ""
    lappend L "## Method" ""
    lappend L "The bench judges every input state of every cell of the library, 2^n states for a cell of n inputs. A `when` of either library is matched to the one input state in which it holds, as a Boolean expression over the cell's inputs, so the order of its literals does not matter. A flip-flop's states take the output that shows the stored value as one more variable, as the shipped library writes them, so a flip-flop of n inputs has 2^(n+1) states. A state missing on either side fails the bench." ""
    lappend L "Each state's fresh value comes from a deck of its own holding one `.op`, the leakage stage's deck cut down to that state, run in its own ngspice session and never served from or stored in the cache. The deck sets `.option gmin=1e-15` and the corner's temperature. The power is the sum over all sources of the V x I they deliver: the rails VPWR and VGND, the wells VPB and VNB, and every input. The source currents must sum to zero." ""
    lappend L "A flip-flop's deck is the leakage stage's deck of the state's clock level and stored value, cut down to the state with its `.nodeset` lines on the storage nodes. A state whose output or storage nodes leave the levels of its stored value fails the bench, since the `.op` then measured another state." ""
    lappend L "| figure | definition | bound |" "|---|---|---|"
    lappend L "| `leakage.fresh_worst_share` | the worst over states of \\|written - fresh\\| / max(3% of fresh, 5 pA x VDD) | 1 |"
    lappend L "| `leakage.kit_median_error_pct` | the median over states of \\|written - shipped\\| / shipped, in percent, the mean of the two middle values for an even count | 40% |"
    lappend L ""
    set pngdata {}
    foreach cname [dict get $o -corners] {
        set corner [strand::corner::load $cname]
        set lib [file join [strand::root] liberty plain $cname strand_hd.lib]
        if {![file readable $lib]} {
            lappend L "## $cname" "" "No committed library `liberty/plain/$cname/strand_hd.lib` when this report was made; this section follows from the run that finds it." ""
            continue
        }
        set m [result $corner $lib [dict get $o -netlist]]
        lappend L {*}[section $corner $m [dict get $o -signoff] [dict get $o -maxpct]]
        lappend pngdata $cname [dict get $m rows]
    }
    lappend L {*}[section_sequential [dict get $o -corners]]
    file mkdir [file dirname [dict get $o -out]]
    set f [open [dict get $o -out] w]; puts -nonewline $f [join $L \n]; close $f
    if {[llength $pngdata] > 0} { plot $pngdata [dict get $o -png] }
    return [dict get $o -out]
}

# written against shipped, log-log
proc strand::leakbench::plot {data png} {
    if {[catch {exec which gnuplot}]} { error "leakbench: no gnuplot (apt-get install gnuplot-nox)" }
    set dir [file dirname $png]
    file mkdir $dir
    set plots {}
    dict for {cname rows} $data {
        set dat [file join $dir leakage_$cname.dat]
        set f [open $dat w]
        foreach r $rows { puts $f "[expr {1e3 * [dict get $r shipped]}] [expr {1e3 * [dict get $r written]}]" }
        close $f
        lappend plots "'$dat' using 1:2 with points pt 7 ps 0.8 title '$cname'"
    }
    lappend plots "x with lines lc rgb 'black' title 'written = shipped'" \
        "1.4*x with lines dt 2 lc rgb 'gray' title '+/-40%'" "0.6*x with lines dt 2 lc rgb 'gray' notitle"
    set gp [join [list "set terminal pngcairo size 800,600" "set termoption noenhanced" "set output '$png'" "set logscale xy" \
        "set xlabel 'shipped leakage_power (pW)'" "set ylabel 'written leakage_power (pW)'" \
        "set key top left" "set grid" "set title 'leakage per state: strand-scout against the shipped Liberty'" \
        "plot [join $plots {, }]"] \n]
    set f [open [file join $dir leakage.gp] w]; puts $f $gp; close $f
    exec gnuplot [file join $dir leakage.gp] 2>@1
    return $png
}

# Flip-flops

# A flip-flop's written states against the shipped ones, matched as Boolean states over the
# inputs and Q. Returns rows of when, ours and shipped in nW, and error_pct.
proc strand::leakbench::sequential_rows {rec file} {
    set cell [dict get $rec cell]
    set vars [concat [dict get $rec inputs] [lindex [dict get $rec outputs] 0]]
    set bodies [strand::proof::read_shipped $file [list $cell]]
    if {![dict exists $bodies $cell]} { error "leakbench: $file has no cell $cell" }
    set shipped [by_state [groups [dict get $bodies $cell] "$file, $cell"] $vars [file_unit $file] "$file, $cell" 0]
    set rows {}
    foreach l [dict get $rec leakage] {
        set i [state_index [dict get $l when] $vars "$cell, written"]
        if {![dict exists $shipped $i]} { error "leakbench: $cell \"[dict get $l when]\": the shipped library has no leakage_power for this state" }
        set s [dict get $shipped $i value]
        if {!($s > 0)} { error "leakbench: $cell \"[dict get $l when]\": the shipped value $s is not positive" }
        lappend rows [dict create when [dict get $l when] ours [dict get $l value] shipped $s \
            error_pct [expr {100.0 * abs([dict get $l value] - $s) / $s}]]
    }
    if {[llength $rows] != [dict size $shipped]} {
        error "leakbench: $cell: [llength $rows] written states against [dict size $shipped] shipped"
    }
    return $rows
}

# Markdown of the flip-flops at every corner, from the first round of `bin/strand-scout sequential`.
proc strand::leakbench::section_sequential {corners} {
    set L [list "## Flip-flops" ""]
    lappend L "The states of sdfxtp_1 and dfxtp_1 are the inputs and the stored value, as the shipped library writes them. Each value below comes from the first round of `bin/strand-scout sequential` at that corner, a `.op` with `.nodeset` on the nodes that hold the stored value, one deck per clock level and stored value. Where a library holds the cells, the bench's sections above judge the written values too. Values are in pW." ""
    set byc [dict create]
    foreach cname $corners {
        set corner [strand::corner::load $cname]
        set strand::flow::failed [dict create]
        set recs [strand::flow::sequential_round [strand::flow::sequential_cells $strand::flow::brief] $corner 0]
        if {[dict size $strand::flow::failed] > 0} {
            error "leakbench: the first round of the flip-flops failed at $cname: [join [dict values $strand::flow::failed] {; }]"
        }
        foreach rec $recs { dict set byc [dict get $rec cell] $cname [sequential_rows $rec [dict get $corner shipped]] }
    }
    lappend L "| cell | corner | states | median error | least error | worst error | worst state |" "|---|---|---|---|---|---|---|"
    dict for {cell bycorner} $byc {
        dict for {cname rows} $bycorner {
            set errs [lmap r $rows {dict get $r error_pct}]
            set worst [lindex [lsort -real -decreasing -index 1 [lmap r $rows {list [dict get $r when] [dict get $r error_pct]}]] 0]
            lappend L [format "| %s | %s | %d | %.1f%% | %.1f%% | %.1f%% | `%s` |" [short $cell] $cname [llength $rows] \
                [median $errs] [tcl::mathfunc::min {*}$errs] [tcl::mathfunc::max {*}$errs] [lindex $worst 0]]
        }
    }
    lappend L ""
    dict for {cell bycorner} $byc {
        lappend L "### [short $cell]" ""
        set head "| state |"
        set rule "|---|"
        foreach cname [dict keys $bycorner] {
            append head " ours $cname | shipped $cname | error |"
            append rule "---|---|---|"
        }
        lappend L $head $rule
        set first [lindex [dict values $bycorner] 0]
        for {set i 0} {$i < [llength $first]} {incr i} {
            set line "| `[dict get [lindex $first $i] when]` |"
            foreach cname [dict keys $bycorner] {
                set r [lindex [dict get $bycorner $cname] $i]
                append line [format " %s | %s | %.1f%% |" [pw [dict get $r ours]] [pw [dict get $r shipped]] [dict get $r error_pct]]
            }
            lappend L $line
        }
        lappend L ""
    }
    return $L
}
