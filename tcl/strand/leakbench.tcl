# leakbench.tcl: the leakage bench (architecture, sections 1, 3 and 6; design review DR-3, DR-4).
#
# Two figures for signoff's [[spec]] rows leakage_fresh and leakage_kit_median:
#
# fresh_worst_share: every state's written `leakage_power` (the cell's leakage_power groups of
#   the judged Liberty, with their `when`) against a fresh DC run of that state alone: a deck of
#   one .op (decks/leakage_op.sp as the leakage stage fills it, cut down to that state's job), run
#   in its own ngspice session and neither served from nor stored in the cache, gmin 1e-15 S,
#   power the sum over all sources (rails, wells, inputs) of V*I delivered (the leakage stage's
#   own collect). The share of a state is |written - fresh| / max(3% of fresh, 5 pA x VDD); the
#   figure is the worst share over states and cells. A state without a fresh result fails.
# kit_median_error_pct: the median over all states of |written - shipped| / shipped in percent,
#   the shipped value being the shipped Liberty's leakage_power of the same cell whose `when`
#   holds in the same input state (whens are matched as Boolean states, never as strings). A
#   state the shipped library lacks fails. The median of an even count is the mean of the two
#   middle values.
#
# Cells are those of the judged Liberty; their netlists come from NETFILE (signoff's, or the
# kit's), and their inputs from strand::netlist::read and strand::ccc::build.
namespace eval strand::leakbench {
    # The bound of a state: max(rel x fresh, floor_amps x VDD).
    variable rel 0.03
    variable floor_amps 5e-12
    # The fresh runs' gmin, as decks/leakage_op.sp sets it; a deck without this line fails.
    variable gmin_line ".option gmin=1e-15"
}

# --- reading Liberty -------------------------------------------------------------------------

# The factor from a leakage_power_unit (e.g. "1nW", "10pW") to nW. Anything else is an error.
proc strand::leakbench::unit_nw {text where} {
    set prefix {f 1e-6 p 1e-3 n 1.0 u 1e3 m 1e6 {} 1e9}
    if {![regexp {^\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([fpnum]?)W\s*$} $text -> num pre] \
            || ![string is double -strict $num]} {
        error "leakbench: $where: leakage_power_unit '$text' is not a power unit"
    }
    return [expr {$num * [dict get $prefix $pre]}]
}

# The leakage_power groups of a cell body: list of dicts when value (the value as written, in
# the library's unit; when "" for a group without one). A group without a numeric value fails.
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

# The input state (index over INPUTS, the first input the most significant, as the leakage
# stage orders them) in which WHEN holds. WHEN must hold in exactly one state.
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

# GROUPS (from groups) as a dict state index -> dict when value, the value times FACTOR. A group
# without `when` fails where STRICT, and is left out otherwise (it names no state); two groups
# of one state fail.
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

# The leakage_power_unit of a Liberty file's header, as a factor to nW.
proc strand::leakbench::file_unit {file} {
    set items [strand::corner::parse_header [strand::corner::read_header $file] $file]
    foreach it $items {
        if {[lindex $it 0] eq "simple" && [lindex $it 1] eq "leakage_power_unit"} {
            return [unit_nw [lindex $it 2] $file]
        }
    }
    error "leakbench: $file has no leakage_power_unit"
}

# --- the fresh runs --------------------------------------------------------------------------

# The decks of REC's fresh runs at CORNER: the leakage stage's deck cut into one deck a state,
# each holding its state's alter lines, one op and its echo lines. Returns a list over the
# states (the leakage stage's order) of dicts name text jobs.
proc strand::leakbench::decks {rec corner} {
    variable gmin_line
    set full [strand::leakage::deck $rec $corner]
    set cell [dict get $rec cell]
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
    set states [strand::leakage::states $rec]
    if {[llength $cur] > 0 || [llength $chunks] != [dict size $jobs] || [llength $chunks] != [llength $states]} {
        error "leakbench: $cell: the leakage deck's jobs do not split into one block a state"
    }
    set n [llength $states]
    set out {}
    set i 0
    foreach chunk $chunks state $states {
        set job s$i
        set when [dict get $state when]
        if {[llength [lsearch -all -exact $chunk op]] != 1 || ![dict exists $jobs $job]} {
            error "leakbench: $cell: block $i of the leakage deck is not one op of job $job"
        }
        foreach line $chunk {
            if {[regexp {^echo "R (\S+) } $line -> j] && $j ne $job} {
                error "leakbench: $cell: block $i of the leakage deck prints job $j"
            }
        }
        set title "* strand-scout leakage bench: $cell, [dict get $corner name], state $when alone ($job of $n states), a fresh run"
        set text [join [concat [list $title] [lrange $lines 1 $a] $chunk [lrange $lines $b end]] \n]
        lappend out [dict create name "leakage bench [dict get $corner name] $cell $when" text $text \
            jobs [dict create $job [dict get $jobs $job]]]
        incr i
    }
    return $out
}

# Fresh values of RECS (dict cell -> record) at CORNER: dict cell -> dict state index -> dict
# value (nW, the leakage stage's collect) sources (dict port -> nW that source delivers). Every
# deck runs in a separate ngspice session, uncached; a failed deck fails the bench.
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
    foreach cell $owner r $res {
        dict for {job vals} $r { dict set merged $cell $job $vals }
    }
    set out [dict create]
    dict for {cell rec} $recs {
        set raw [expr {[dict exists $merged $cell] ? [dict get $merged $cell] : {}}]
        set done [strand::leakage::collect $rec $corner {} $raw]
        dict set out $cell [fresh_values $rec $corner $done $raw]
    }
    return $out
}

# From a collected record DONE and its raw currents RAW: dict state index -> value sources.
proc strand::leakbench::fresh_values {rec corner done raw} {
    set vdd [dict get $corner vdd]
    set rails [strand::leakage::rails $rec $corner]
    set out [dict create]
    set i 0
    foreach state [strand::leakage::states $rec] x [dict get $done leakage] {
        set volts $rails
        foreach p [dict get $rec inputs] b [dict get $state bits] {
            dict set volts $p [expr {$b ? double($vdd) : 0.0}]
        }
        set src [dict create]
        dict for {port v} $volts {
            dict set src $port [expr {-$v * [dict get $raw s$i $port] * 1e9}]
        }
        dict set out $i [dict create value [dict get $x value] sources $src]
        incr i
    }
    return $out
}

# --- the figures -----------------------------------------------------------------------------

# The bound of a state (nW): max(3% of FRESH, 5 pA x VDD), FRESH in nW.
proc strand::leakbench::bound {fresh vdd} {
    variable rel
    variable floor_amps
    return [expr {max($rel * $fresh, $floor_amps * $vdd * 1e9)}]
}

proc strand::leakbench::share {written fresh vdd} {
    return [expr {abs($written - $fresh) / [bound $fresh $vdd]}]
}

# The worst share of ROWS (dicts with share, cell, when): list share row. No row fails.
proc strand::leakbench::worst {rows} {
    if {[llength $rows] == 0} { error "leakbench: no state to judge" }
    set best [lindex $rows 0]
    foreach r [lrange $rows 1 end] {
        if {[dict get $r share] > [dict get $best share]} { set best $r }
    }
    return [list [dict get $best share] $best]
}

# The median of VALUES; of an even count, the mean of the two middle values. None fails.
proc strand::leakbench::median {values} {
    set n [llength $values]
    if {$n == 0} { error "leakbench: the median of no values" }
    set s [lsort -real $values]
    set m [expr {$n / 2}]
    if {$n % 2} { return [expr {double([lindex $s $m])}] }
    return [expr {([lindex $s [expr {$m - 1}]] + [lindex $s $m]) / 2.0}]
}

# The rows of one cell: WRITTEN and SHIPPED from by_state (nW), FRESH from fresh (state index
# -> dict value ...), NSTATES the cell's input states. Each row: cell when index written fresh
# shipped bound share error_pct. A state the written library lacks, a state without a fresh
# value, a state the shipped library lacks and a shipped value that is not positive each fail.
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
        if {[dict exists $fresh $i sources]} { dict set row sources [dict get $fresh $i sources] }
        lappend out $row
    }
    return $out
}

# Every one of a cell's NSTATES input states must be in WRITTEN, and every written state in
# SHIPPED (both from by_state); checked before any run.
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

# --- the bench -------------------------------------------------------------------------------

# Everything the bench measures at CORNER (a corner dict) on LIBFILE, the cells' netlists read
# from NETFILE ("" for the kit's). Returns a dict of rows, figures and the run's facts.
proc strand::leakbench::measure {corner libfile netfile} {
    set t0 [clock milliseconds]
    if {$netfile eq ""} { set netfile [dict get [strand::corner::kit] spice] }
    set cells [strand::proof::read_ours $libfile]
    set factor [file_unit $libfile]
    set shipfile [dict get $corner shipped]
    set shipfactor [file_unit $shipfile]
    set shipped [strand::proof::read_shipped $shipfile [dict keys $cells]]
    set vdd [dict get $corner vdd]
    set recs [dict create]
    set written [dict create]
    set ship [dict create]
    dict for {cell body} $cells {
        set rec [strand::ccc::build [strand::netlist::read $cell $netfile]]
        set inputs [dict get $rec inputs]
        dict set recs $cell $rec
        dict set written $cell [by_state [groups $body "$libfile, $cell"] $inputs $factor "$libfile, $cell" 1]
        if {![dict exists $shipped $cell]} { error "leakbench: the shipped library $shipfile has no cell $cell" }
        dict set ship $cell [by_state [groups [dict get $shipped $cell] "$shipfile, $cell"] $inputs $shipfactor "$shipfile, $cell" 0]
        check_states $cell [expr {1 << [llength $inputs]}] [dict get $written $cell] [dict get $ship $cell]
    }
    set before [strand::runner::stats]
    set fresh [fresh $recs $corner]
    set after [strand::runner::stats]
    set rows {}
    dict for {cell rec} $recs {
        set n [expr {1 << [llength [dict get $rec inputs]]}]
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
        wall [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

proc strand::leakbench::read_file {file} {
    set f [open $file]; set t [read $f]; close $f
    return $t
}

proc strand::leakbench::result_path {name} {
    return [file join [strand::root] build leakbench $name.dict]
}

# The bench: prints one line per state and the two figures, keeps the run's rows in
# build/leakbench/<corner>.dict for the report (unless KEEP is 0), and returns dict
# fresh_worst_share kit_median_error_pct.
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
        # A temporary name of this process's own: signoff may run the bench twice at once.
        set f [open $p.[pid].tmp w]; puts $f $m; close $f
        file rename -force $p.[pid].tmp $p
    }
    puts [format "fresh_worst_share = %.4f" [dict get $m fresh_worst_share]]
    puts [format "kit_median_error_pct = %.2f" [dict get $m kit_median_error_pct]]
    return [dict create fresh_worst_share [dict get $m fresh_worst_share] \
        kit_median_error_pct [dict get $m kit_median_error_pct]]
}

# --- reports/leakage.md ----------------------------------------------------------------------

namespace eval strand::leakbench {
    # Histogram bins of |written - shipped| / shipped, in percent (lower edges).
    variable bins {0 10 20 40 60 100 200 500 1000}
    # Temperatures of the temperature study (C).
    variable study_temps {0 25 50 75 100}
}

# The bench's result at CORNER on LIBFILE: the one kept in build/leakbench when it was made from
# the same library text and netlist file, else a new run of the bench.
proc strand::leakbench::result {corner libfile netfile} {
    set p [result_path [dict get $corner name]]
    if {$netfile eq ""} { set netfile [dict get [strand::corner::kit] spice] }
    if {[file readable $p]} {
        set m [read_file $p]
        if {[dict get $m libsha] eq [strand::runner::sha256 [read_file $libfile]] && [dict get $m netfile] eq $netfile} {
            return $m
        }
    }
    bench $corner $libfile $netfile
    return [read_file $p]
}

# Leakage of every state of RECS at CORNER by the leakage stage's decks (all states of a cell in
# one deck, the cache allowed), optionally at another GMIN: dict cell -> state index -> nW.
proc strand::leakbench::study_values {recs corner {gmin ""}} {
    variable gmin_line
    set decks {}
    dict for {cell rec} $recs {
        set d [strand::leakage::deck $rec $corner]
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
    }
    set res [strand::runner::run $decks -label "leakage bench, study"]
    set out [dict create]
    foreach cell [dict keys $recs] d $decks r $res {
        set done [strand::leakage::collect [dict get $recs $cell] $corner $d $r]
        set i 0
        foreach x [dict get $done leakage] { dict set out $cell $i [dict get $x value]; incr i }
    }
    return $out
}

# The median |error| in percent of VALUES (cell -> index -> nW) against the shipped values of ROWS.
proc strand::leakbench::median_against {rows values} {
    return [median [lmap r $rows {
        set v [dict get $values [dict get $r cell] [dict get $r index]]
        expr {100.0 * abs($v - [dict get $r shipped]) / [dict get $r shipped]}
    }]]
}

# PATH as the report names it: under the project's root relative to it, under $PDK_ROOT by it.
proc strand::leakbench::shown {path} {
    set root [strand::root]/
    if {[string first $root $path] == 0} { return [string range $path [string length $root] end] }
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" && [string first $::env(PDK_ROOT)/ $path] == 0} {
        return "\$PDK_ROOT/[string range $path [string length $::env(PDK_ROOT)/] end]"
    }
    return $path
}

proc strand::leakbench::short {cell} { return [regsub {^sky130_fd_sc_hd__} $cell ""] }

proc strand::leakbench::pw {nw} { return [format %.4g [expr {$nw * 1e3}]] }

# A text histogram of the errors (percent).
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

# signoff's leakage items of CORNER in its report.json: list of dicts name text.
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

# The Markdown section of one corner: M the bench's result; studies run where the median misses
# MAXPCT.
proc strand::leakbench::section {corner m signoff maxpct} {
    set cname [dict get $corner name]
    set rows [dict get $m rows]
    set n [llength $rows]
    set vdd [dict get $m vdd]
    set errs [lmap r $rows {dict get $r error_pct}]
    set med [dict get $m kit_median_error_pct]
    set w [dict get $m worst]
    set L {}
    lappend L "## $cname" ""
    lappend L "Bench run: `strand::leakbench::bench` at $cname on `[shown [dict get $m libfile]]` (sha256 [string range [dict get $m libsha] 0 11]...), netlists `[shown [dict get $m netfile]]`, shipped `[shown [dict get $m shipped]]`, [dict get $m date] UTC, [dict get $m ngspice], [dict get $m workers] workers: [dict get $m decks] fresh decks (one `.op` each, uncached) in [format %.0f [dict get $m wall]] s wall, [format %.0f [dict get $m core_seconds]] ngspice core-seconds ([format %.1f [expr {[dict get $m core_seconds] / max(1, [dict get $m decks])}]] s a deck, nearly all of it the model load)." ""
    lappend L "| figure | value | bound |" "|---|---|---|"
    lappend L [format "| leakage.fresh_worst_share | %.2g (worst: %s \"%s\", written %s pW, fresh %s pW) | 1 |" \
        [dict get $m fresh_worst_share] [short [dict get $w cell]] [dict get $w when] [pw [dict get $w written]] [pw [dict get $w fresh]]]
    lappend L [format "| leakage.kit_median_error_pct | %.1f%% over %d states%s | 40%% |" $med $n \
        [expr {$n % 2 ? "" : " (an even count: the mean of the two middle values)"}]]
    lappend L ""
    lappend L "Per-state |written - shipped| / shipped, $n states (bins: lower edge inclusive):" "" "```" [histogram $errs] "```" ""
    lappend L "| cell | states | median error | written / shipped, least to greatest |" "|---|---|---|---|"
    set cells {}
    foreach r $rows { if {[dict get $r cell] ni $cells} { lappend cells [dict get $r cell] } }
    foreach cell $cells {
        set cr [lmap r $rows {expr {[dict get $r cell] eq $cell ? $r : [continue]}}]
        set ratios [lmap r $cr {expr {[dict get $r written] / [dict get $r shipped]}}]
        lappend L [format "| %s | %d | %.1f%% | %.3g to %.3g |" [short $cell] [llength $cr] \
            [median [lmap r $cr {dict get $r error_pct}]] [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios]]
    }
    lappend L ""
    # a2111oi_1's states.
    set acell sky130_fd_sc_hd__a2111oi_1
    set ar [lmap r $rows {expr {[dict get $r cell] eq $acell ? $r : [continue]}}]
    if {[llength $ar] > 0} {
        lappend L "### a2111oi_1" ""
        lappend L "| when | written pW | fresh pW | shipped pW | bound pW | share of bound | error vs shipped |" "|---|---|---|---|---|---|---|"
        foreach r $ar {
            lappend L [format "| %s | %s | %s | %s | %s | %.2g | %.1f%% |" [dict get $r when] [pw [dict get $r written]] \
                [pw [dict get $r fresh]] [pw [dict get $r shipped]] [pw [dict get $r bound]] [dict get $r share] [dict get $r error_pct]]
        }
        set fv [lmap r $ar {dict get $r fresh}]
        set lo [tcl::mathfunc::min {*}$fv]; set hi [tcl::mathfunc::max {*}$fv]
        set floor [expr {$strand::leakbench::floor_amps * $vdd * 1e9}]
        lappend L ""
        lappend L [format "DR-3: the fresh values of a2111oi_1's %d states span %s to %s pW, %s pW apart; one bound's floor (5 pA x %g V) is %s pW, so %s." \
            [llength $ar] [pw $lo] [pw $hi] [pw [expr {$hi - $lo}]] $vdd [pw $floor] \
            [expr {$hi - $lo <= $floor ? "every state lies within one bound of every other and no swap of two states can fail `leakage_fresh` at this corner" : "some states lie more than one bound apart, so a swap of two of them fails `leakage_fresh`"}]]
        lappend L ""
    }
    # DR-4: signoff's own leakage items.
    lappend L "### signoff's leakage items (DR-4)" ""
    set sitems {}
    if {$signoff ne "" && [file readable $signoff]} {
        set items [signoff_items $signoff $cname]
        if {[llength $items] == 0} {
            lappend L "`[shown $signoff]` holds no leakage item of $cname." ""
        } else {
            lappend L "signoff judges three states a cell at its configured gmin and at 1e-15 and passes a value that matches either (its `arcs` check, factor 1.35). From `[shown $signoff]`:" ""
            lappend L "| signoff item | signoff's text | this bench: written, fresh (pW) |" "|---|---|---|"
            foreach it $items {
                lassign [split [dict get $it name] /] icell - - iwhen
                set mine "-"
                set k -1
                if {[dict exists $m inputs $icell]} { set k [state_index $iwhen [dict get $m inputs $icell] "signoff item [dict get $it name]"] }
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
            # One state's three figures: inv_1's A where signoff lists it, else its first item.
            set pick [lindex $sitems 0]
            foreach it $sitems { if {[short [dict get $it cell]] eq "inv_1" && [lindex [split [dict get $it name] /] end] eq "A"} { set pick $it } }
            if {[regexp {Liberty gives ([0-9.eE+-]+) pW; all sources in ngspice give ([0-9.eE+-]+) pW at the configured gmin and ([0-9.eE+-]+) pW at 1e-15} [dict get $pick text] -> lw lc lf]} {
                lappend L "One state's three figures, [short [dict get $pick cell]] [lindex [split [dict get $pick name] /] end]: written $lw pW; signoff's ngspice $lc pW at its configured gmin and $lf pW at 1e-15. The written value matches the 1e-15 figure, which signoff accepts." ""
            }
        }
    } else {
        lappend L "No signoff report at `[shown $signoff]` for this corner." ""
    }
    # Studies where the median misses its bound.
    if {$med > $maxpct} {
        lappend L {*}[studies $corner $m $maxpct $sitems]
    } else {
        lappend L "The median is within $maxpct%." ""
    }
    return $L
}

# What was measured to explain a kit median above MAXPCT: sources counted, gmin, temperature,
# and the shipped values' own spread.
proc strand::leakbench::studies {corner m maxpct sitems} {
    variable study_temps
    set rows [dict get $m rows]
    set cname [dict get $corner name]
    set recs [dict create]
    foreach r $rows {
        set cell [dict get $r cell]
        if {![dict exists $recs $cell]} {
            dict set recs $cell [strand::ccc::build [strand::netlist::read $cell [dict get $m netfile]]]
        }
    }
    set t0 [clock milliseconds]
    set before [strand::runner::stats]
    set L {}
    lappend L "### Why the median misses $maxpct%" ""
    lappend L "Measured, with no bound or definition changed. Each line is the median over the same [llength $rows] states of |value - shipped| / shipped."
    lappend L ""
    set variants {}
    lappend variants [format "as judged: all sources, gmin 1e-15, %g C" [dict get $corner temp]] [dict get $m kit_median_error_pct]
    # Sources: the fresh runs' own per-source powers.
    set vpwr [lmap r $rows {expr {100.0 * abs([dict get $r sources VPWR] - [dict get $r shipped]) / [dict get $r shipped]}}]
    lappend variants "VPWR's power alone (the wells, VGND and inputs left out), same runs" [median $vpwr]
    set nowell [lmap r $rows {
        set s 0.0
        dict for {port v} [dict get $r sources] { if {$port ni {VPB VNB}} { set s [expr {$s + $v}] } }
        expr {100.0 * abs($s - [dict get $r shipped]) / [dict get $r shipped]}
    }]
    lappend variants "all sources but the wells VPB and VNB, same runs" [median $nowell]
    set g12 [study_values $recs $corner 1e-12]
    lappend variants [format "all sources, gmin 1e-12 (ngspice's default), %g C" [dict get $corner temp]] [median_against $rows $g12]
    set bytemp [dict create]
    foreach t $study_temps {
        set c [dict replace $corner temp $t]
        dict set bytemp $t [study_values $recs $c]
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
        [expr {[lindex $least 1] > $maxpct ? ", so none of them brings the median within $maxpct%" : ""}]]
    set after [strand::runner::stats]
    lappend L ""
    set nrun [expr {[dict get $after decks] - [dict get $before decks]}]
    set ncached [expr {[dict get $after cached] - [dict get $before cached]}]
    lappend L [format "The gmin and temperature variants use the leakage stage's decks (all states of a cell in one deck, results cached by deck text): %d decks, of which the report run of %s UTC ran %d and took %d from the cache, in %.0f s wall." \
        [expr {$nrun + $ncached}] [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] $nrun $ncached \
        [expr {([clock milliseconds] - $t0) / 1000.0}]]
    lappend L ""
    # Share of the power the n-well takes.
    set wellshare [lmap r $rows {expr {[dict exists $r sources VPB] ? [dict get $r sources VPB] / [dict get $r fresh] : 0.0}}]
    set big [llength [lmap x $wellshare {expr {$x > 0.5 ? 1 : [continue]}}]]
    lappend L [format "Sources: in %d of %d states the n-well bias VPB delivers more than half of the power (VPB reaches the circuit only through the PMOS bulk terminals, so this is junction and bulk current); VPWR alone carries a median %.2g of the total." \
        $big [llength $rows] [median [lmap r $rows {expr {[dict get $r sources VPWR] / [dict get $r fresh]}}]]]
    lappend L ""
    # gmin against signoff's configured one.
    if {[llength $sitems] > 0} {
        lappend L "gmin: signoff's states above at gmin 1e-12 in this study, beside signoff's figure at its configured gmin:" ""
        lappend L "| state | signoff at its configured gmin | this study at 1e-12 |" "|---|---|---|"
        foreach it $sitems {
            set cfg "-"
            regexp {give ([0-9.eE+-]+ pW) at the configured gmin} [dict get $it text] -> cfg
            set mine "-"
            if {[dict exists $g12 [dict get $it cell] [dict get $it index]]} { set mine "[pw [dict get $g12 [dict get $it cell] [dict get $it index]]] pW" }
            lappend L "| [short [dict get $it cell]] [lindex [split [dict get $it name] /] end] | $cfg | $mine |"
            if {$cfg ne "-" && $mine ne "-"} {
                set a [lindex $cfg 0]; set b [lindex $mine 0]
                lappend gdiff [expr {abs($b - $a) / $a}]
            }
        }
        lappend L ""
        if {[info exists gdiff]} {
            lappend L [format "At gmin 1e-12 this study reproduces signoff's configured-gmin figures within %.2g%% (worst of %d states, at their printed 4 digits)." \
                [expr {100 * [tcl::mathfunc::max {*}$gdiff]}] [llength $gdiff]] ""
        }
    }
    # The shipped values' own spread: states that this bench finds within 1% of each other.
    lappend L "The shipped values' own spread: groups of states of one cell whose fresh values lie within 1% of each other, with the spread of the shipped values of the same states:" ""
    lappend L "| cell | states | fresh pW | shipped pW | shipped greatest / least |" "|---|---|---|---|---|"
    set cells {}
    foreach r $rows { if {[dict get $r cell] ni $cells} { lappend cells [dict get $r cell] } }
    foreach cell $cells {
        set cr [lsort -real -index 1 [lmap r $rows {expr {[dict get $r cell] eq $cell ? [list $r [dict get $r fresh]] : [continue]}}]]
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
    # The shipped library's temperature trend against ours, where the corner's shipped library at
    # 100 C exists.
    set hot [file join [file dirname [dict get $corner shipped]] sky130_fd_sc_hd__tt_100C_1v80.lib]
    if {[dict get $corner temp] != 100 && [file readable $hot] && [dict exists $bytemp 100] && [dict exists $bytemp [dict get $corner temp]]} {
        set hotcells [read_shipped_states $hot $recs]
        set sr {}; set or {}
        foreach r $rows {
            set cell [dict get $r cell]; set i [dict get $r index]
            if {![dict exists $hotcells $cell $i]} continue
            lappend sr [expr {[dict get $hotcells $cell $i] / [dict get $r shipped]}]
            lappend or [expr {[dict get $bytemp 100 $cell $i] / [dict get $bytemp [dict get $corner temp] $cell $i]}]
        }
        if {[llength $sr] > 0} {
            lappend L [format "Temperature trend: from %g C to 100 C the shipped values (sky130_fd_sc_hd__tt_100C_1v80.lib against this corner's) grow by a median factor %.3g (%.3g to %.3g over %d states); this bench's by %.3g (%.3g to %.3g)." \
                [dict get $corner temp] [median $sr] [tcl::mathfunc::min {*}$sr] [tcl::mathfunc::max {*}$sr] [llength $sr] \
                [median $or] [tcl::mathfunc::min {*}$or] [tcl::mathfunc::max {*}$or]]
            lappend L ""
        }
    }
    return $L
}

# Shipped leakage of RECS' states in FILE: dict cell -> index -> nW.
proc strand::leakbench::read_shipped_states {file recs} {
    set f [file_unit $file]
    set bodies [strand::proof::read_shipped $file [dict keys $recs]]
    set out [dict create]
    dict for {cell rec} $recs {
        if {![dict exists $bodies $cell]} continue
        dict for {i v} [by_state [groups [dict get $bodies $cell] "$file, $cell"] [dict get $rec inputs] $f "$file, $cell" 0] {
            dict set out $cell $i [dict get $v value]
        }
    }
    return $out
}

# Writes reports/leakage.md (or -out) from the bench at each corner of -corners whose committed
# library exists, and the plot build/leakbench/leakage.png (or -png) with gnuplot.
proc strand::leakbench::report {args} {
    set o [dict merge [dict create -corners {tt_025C_1v80 tt_100C_1v80} \
        -out [file join [strand::root] reports leakage.md] \
        -png [file join [strand::root] build leakbench leakage.png] \
        -signoff [file join [strand::root] build signoff hd_plain report.json] -netlist "" -maxpct 40] $args]
    set L {}
    lappend L "# Leakage per state: the written values against fresh DC runs and the shipped Liberty" ""
    lappend L "Generated by `strand::leakbench::report` (tcl/strand/leakbench.tcl), run [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, from the `leakage` bench's runs named in each section; the plot (written against shipped, per state) is `[file join build leakbench [file tail [dict get $o -png]]]`, not committed."
    lappend L ""
    lappend L "## What is counted" ""
    lappend L "- States: every input state of every cell of the judged library (2^n a cell of n inputs). Each written `leakage_power` group's `when` is matched to the one input state in which it holds, as a Boolean expression over the cell's inputs (from the netlist by `strand::netlist::read` and `strand::ccc::build`); the shipped library's `when`s are matched the same way, so their own order of literals does not matter. A state missing on either side fails the bench."
    lappend L "- Fresh value: one deck a state holding one `.op` (the leakage stage's deck `decks/leakage_op.sp`, cut down to that state's job), each in its own ngspice session, neither served from nor stored in the cache; `.option gmin=1e-15`; `.temp` the corner's; the power is the sum over all sources of V*I delivered: the rails VPWR and VGND, the wells VPB and VNB, and every input (the leakage stage's own collect, with its check that the source currents sum to zero)."
    lappend L "- `leakage.fresh_worst_share`: |written - fresh| / max(3% of fresh, 5 pA x VDD), the worst over states and cells; bound 1. A state without a fresh result fails the bench."
    lappend L "- `leakage.kit_median_error_pct`: the median over all states of |written - shipped| / shipped, in percent, the shipped value being that of the same cell and state in the corner's shipped Liberty; of an even count, the mean of the two middle values; bound 40%."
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
    file mkdir [file dirname [dict get $o -out]]
    set f [open [dict get $o -out] w]; puts -nonewline $f [join $L \n]; close $f
    if {[llength $pngdata] > 0} { plot $pngdata [dict get $o -png] }
    return [dict get $o -out]
}

# The plot: written against shipped per state, log-log, one series a corner, with the lines of
# equality and of 40% either way.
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
