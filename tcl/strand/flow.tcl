namespace eval strand::flow {
    # The cells the libraries hold by default. Yosys's abc maps nothing to a library without an
    # inverter, and its mapper crashes on one without a buffer, so inv_1, nand2_1 and buf_1 go
    # with the cells of the brief.
    variable cells {sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__mux2i_2
        sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__o2bb2ai_4
        sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__ebufn_4}

    # The plain libraries hold sdfxtp_1 and dfxtp_1 besides. dfxtp_1 is the flip-flop that
    # Yosys's dfflibmap takes, since next_state of sdfxtp_1 holds the scan multiplexer.
    variable plain_extra {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__sdfxtp_1}

    # Every cell of the brief. The benches judge those that no library holds yet from their
    # records.
    variable brief [concat $cells {sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__dfxtp_1}]

    # The sample that CI rebuilds afresh. nand2_1 and buf_1 are the 2-input gate and the buffer
    # without which abc maps no design. The sense faults rewrite mux2i_2 from its record.
    variable sample {sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__mux2i_2
        sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_1}

    # Cells that a default library leaves out at a corner, by netlist kind and corner, each with
    # its measured error. signoff's reference check judges the library's kit median, and a cell
    # stays out until a run with it holds that median within its bound.
    variable left_out {}

    variable corner tt_025C_1v80

    # The netlists characterised: plain, the kit's SPICE, rc, the cells' own extractions with R
    # and C under build/rc, c, those with C alone under build/rc_c, reduced, the extractions
    # with a signal net reduced where its realisation is the smaller, under build/reduced, or
    # chosen, the same with every signal net at its chosen order.
    variable netlist plain

    # cells left out of this run, each with its error
    variable failed [dict create]
}

proc strand::flow::record_path {corner cell {netlist ""}} {
    if {$netlist eq ""} { set netlist $strand::flow::netlist }
    return [file join [strand::root] build cells [dict get $corner name] $netlist $cell.dict]
}

# The netlist file of CELL. An extraction is never replaced by the kit's netlist.
proc strand::flow::netfile {cell} {
    variable netlist
    switch -- $netlist {
        plain { return [dict get [strand::corner::kit] spice] }
        rc - c {
            set f [file join [strand::root] build [expr {$netlist eq "rc" ? "rc" : "rc_c"}] $cell.spice]
            if {![file readable $f]} { error "flow: no extraction $f of $cell (run bin/strand-scout extract first)" }
            return $f
        }
        reduced - chosen {
            set f [file join [strand::root] build reduced $cell[expr {$netlist eq "chosen" ? ".chosen" : ""}].spice]
            if {![file readable $f]} { error "flow: no reduced netlist $f of $cell (run bin/strand-scout reduce first)" }
            return $f
        }
        default { error "flow: unknown netlist kind $netlist (plain, rc, c, reduced or chosen)" }
    }
}

proc strand::flow::save {corner rec} {
    set p [record_path $corner [dict get $rec cell]]
    file mkdir [file dirname $p]
    set f [open $p.tmp w]; puts $f $rec; close $f
    file rename -force $p.tmp $p
}

proc strand::flow::load {corner cell} {
    set p [record_path $corner $cell]
    if {![file readable $p]} { error "flow: no record of $cell at [dict get $corner name]: run the earlier stages first ($p)" }
    set f [open $p]; set rec [read $f]; close $f
    return $rec
}

# cell failures
proc strand::flow::fail {cell msg} {
    variable failed
    if {![dict exists $failed $cell]} { dict set failed $cell $msg }
}

# whether an error belongs to no cell
proc strand::flow::setup {opts} {
    return [expr {[lrange [dict get $opts -errorcode] 0 1] eq {STRAND SETUP}}]
}

# Evaluates BODY in the caller's loop over cells. An error leaves CELL out with its message and
# goes on to the loop's next cell, but an error that belongs to no cell (a missing model file,
# no ngspice) stops the run.
proc strand::flow::guard {cell body} {
    set code [catch {uplevel 1 $body} out opts]
    if {$code == 1 && ![setup $opts]} {
        fail $cell $out
        return -code continue
    }
    dict incr opts -level
    return -options $opts $out
}

# Runs STAGE on RECS and returns its records. A stage error that names cells (error code STRAND
# CELLS) leaves those cells out and runs the stage again on the others. Any other error, but one
# that belongs to no cell, runs the stage on each cell alone, so that it stays with its cell.
# A rerun misses the cache wherever decks mix cells, since their split depends on the set of
# cells.
proc strand::flow::isolated {stage recs corner} {
    while {[llength $recs] > 0} {
        if {![catch {{*}$stage $recs $corner} out opts]} { return $out }
        if {[setup $opts]} { return -options $opts $out }
        set code [dict get $opts -errorcode]
        set kept $recs
        if {[lrange $code 0 1] eq {STRAND CELLS}} {
            set cells [lindex $code 2]
            set kept [lmap rec $recs {expr {[dict exists $cells [dict get $rec cell]] ? [continue] : $rec}}]
        }
        if {[llength $kept] < [llength $recs]} {
            foreach rec $recs {
                set cell [dict get $rec cell]
                if {[dict exists $cells $cell]} { fail $cell [dict get $cells $cell] }
            }
            set recs $kept
            continue
        }
        if {[llength $recs] == 1} {
            fail [dict get [lindex $recs 0] cell] $out
            return {}
        }
        set out {}
        foreach rec $recs { lappend out {*}[isolated $stage [list $rec] $corner] }
        return $out
    }
    return {}
}

# Runs the deck builder BUILD on RECS and returns {recs built}. Where it fails on the whole list,
# each record is tried alone, those that fail are left out with their error, and BUILD runs
# again on the rest.
proc strand::flow::sift {build recs corner} {
    if {![catch {{*}$build $recs $corner} built opts]} { return [list $recs $built] }
    if {[setup $opts]} { return -options $opts $built }
    set kept {}
    foreach rec $recs {
        guard [dict get $rec cell] {
            {*}$build [list $rec] $corner
            lappend kept $rec
        }
    }
    if {[llength $kept] == [llength $recs]} { error "flow: $build fails on [llength $recs] cells together and on none alone: $built" }
    return [sift $build $kept $corner]
}

# Each cell's netlist and channel-connected components. A storage loop among the components
# marks a sequential cell. A cell whose netlist cannot be read is left out.
proc strand::flow::graphs {cells} {
    set recs {}
    foreach cell $cells {
        guard $cell { lappend recs [strand::ccc::build [strand::netlist::read $cell [netfile $cell]]] }
    }
    return $recs
}

# the cells with a storage loop
proc strand::flow::sequential_cells {cells} {
    set out {}
    foreach cell $cells {
        set rec [strand::ccc::build [strand::netlist::read $cell [netfile $cell]]]
        if {[dict exists $rec sequential]} { lappend out $cell }
    }
    return $out
}

# Netlist, CCC, logic and arcs of each cell, the logic decks of all cells at once. Only the
# library's run saves records, so that a bench or a stage run alone never overwrites a whole one.
proc strand::flow::logic {cells corner} {
    set recs {}
    foreach cell $cells {
        set rec [strand::netlist::read $cell [netfile $cell]]
        lappend recs [strand::ccc::build $rec]
    }
    set res [strand::runner::run [lmap rec $recs {strand::logic::deck $rec $corner}] -label logic]
    set out {}
    foreach rec $recs r $res {
        set rec [strand::logic::apply $rec $corner $r]
        set rec [strand::arcs::find $rec]
        lappend out $rec
    }
    return $out
}

proc strand::flow::leakage {recs corner} {
    set decks [lmap rec $recs {strand::leakage::deck $rec $corner}]
    return [leakage_collect $recs $corner $decks [strand::runner::run $decks -label leakage]]
}

proc strand::flow::leakage_collect {recs corner decks res} {
    set out {}
    foreach rec $recs d $decks r $res {
        lappend out [strand::leakage::collect $rec $corner $d $r]
    }
    return $out
}

proc strand::flow::timing {recs corner} {
    return [strand::timing::run $recs $corner]
}

# enable and disable arcs, Z capacitance
proc strand::flow::tristate {recs corner} {
    set recs [strand::tristate::run $recs $corner [expr {![from_views]}]]
    if {[from_views]} { set recs [strand::timing::zcap_views $recs $corner] }
    return $recs
}

# Setup, hold and pulse width of the sequential cells, each cell's searches in decks of their
# own, so that a cell that fails leaves the others' results in place.
proc strand::flow::constraints {recs corner} {
    set out {}
    foreach rec $recs {
        if {![dict exists $rec sequential]} {
            lappend out $rec
            continue
        }
        guard [dict get $rec cell] { lappend out [strand::constraint::run $rec $corner] }
    }
    return $out
}

# The cells of a library of netlist KIND, less those it leaves out at CORNER where one is given.
# The flip-flops are characterised on the kit's netlists alone until their extractions exist.
proc strand::flow::library_cells {kind {corner ""}} {
    variable cells
    variable plain_extra
    set all [expr {$kind eq "plain" ? [concat $cells $plain_extra] : $cells}]
    if {$corner eq ""} { return $all }
    set omitted [left_out_at $kind $corner]
    return [lmap c $all {expr {[dict exists $omitted $c] ? [continue] : $c}}]
}

# the cells left out of the default library of KIND at CORNER, a dict from each to its reason
proc strand::flow::left_out_at {kind corner} {
    variable left_out
    if {![dict exists $left_out $kind $corner]} { return {} }
    set omitted [dict get $left_out $kind $corner]
    if {[llength $omitted] % 2} { error "flow: the cells left out of the $kind library at $corner are not pairs of a cell and its reason" }
    set all [library_cells $kind]
    dict for {cell reason} $omitted {
        if {$cell ni $all} { error "flow: $cell is left out of the $kind library at $corner, but the library does not hold it" }
        if {[string trim $reason] eq ""} { error "flow: $cell is left out of the $kind library at $corner with no reason" }
    }
    return $omitted
}

# Whether pin capacitance comes from y1 of the full extraction's driving-point views, as on an
# extraction with R, or from the charge over a swing.
proc strand::flow::from_views {} {
    variable netlist
    return [expr {$netlist in {rc reduced chosen}}]
}

# OMITTED, a dict from cell to reason, names the cells left out of the library in its header.
proc strand::flow::write {corner recs file {target "make lib"} {omitted {}}} {
    file mkdir [file dirname $file]
    strand::liberty::write $corner $recs $file -target $target -omitted $omitted \
        -generator "bin/strand-scout [lindex $target 1][expr {$strand::flow::netlist eq "plain" ? "" : " -netlist $strand::flow::netlist"}] ($target), corner [dict get $corner name]"
}

# The first round of CELLS, each by its kind: a cell with a storage loop takes the sequential
# round, any other the combinational one. Returns the combinational records, then the
# sequential. With KEEP 0 the records are not saved, for a caller that needs them without a
# library run.
proc strand::flow::first_round {cells corner {keep 1}} {
    set recs [graphs $cells]
    set combinational [lmap rec $recs {expr {[dict exists $rec sequential] ? [continue] : $rec}}]
    set sequential [lmap rec $recs {expr {[dict exists $rec sequential] ? $rec : [continue]}}]
    return [concat [combinational_round $combinational $corner $keep] [storage_round $sequential $corner $keep]]
}

# Logic, leakage and pin capacitance of combinational cells, which need only the netlist and
# its CCCs, so their decks run together. A cell whose deck or figures fail is left out.
proc strand::flow::combinational_round {recs corner keep} {
    variable failed
    if {[llength $recs] == 0} { return {} }
    set built {}
    foreach rec $recs {
        guard [dict get $rec cell] {
            lappend built [list $rec \
                [dict replace [strand::logic::deck $rec $corner] cell [dict get $rec cell]] \
                [dict replace [strand::leakage::deck $rec $corner] cell [dict get $rec cell]]]
        }
    }
    set pincap [expr {[from_views] ? "pincap_view" : "pincap"}]
    lassign [sift strand::timing::${pincap}_decks [lmap b $built {lindex $b 0}] $corner] recs pbuilt
    set kept [lmap rec $recs {dict get $rec cell}]
    set built [lmap b $built {expr {[dict get [lindex $b 0] cell] in $kept ? $b : [continue]}}]
    set gdecks [lmap b $built {lindex $b 1}]
    set ldecks [lmap b $built {lindex $b 2}]
    set pdecks [lindex $pbuilt 0]
    set res [strand::runner::run [concat $gdecks $ldecks $pdecks] -tolerant 1 -label "logic, leakage and pin capacitance"]

    # failed decks
    foreach d [concat $gdecks $ldecks $pdecks] r $res {
        if {[dict exists $r __error__]} { fail [dict get $d cell] [dict get $r __error__] }
    }

    # each cell's figures
    set n [llength $recs]
    set out {}
    foreach rec $recs r [lrange $res 0 [expr {$n - 1}]] d $ldecks l [lrange $res $n [expr {2 * $n - 1}]] {
        set cell [dict get $rec cell]
        if {[dict exists $failed $cell]} continue
        set names [lmap item [lindex $pbuilt 1] {expr {[lindex $item 0] eq $cell ? $item : [continue]}}]
        guard $cell {
            set rec [strand::logic::apply $rec $corner $r]
            set rec [strand::arcs::find $rec]
            dict set rec pincap [dict get [strand::timing::${pincap}_collect $corner [list $pdecks $names] [lrange $res [expr {2 * $n}] end]] $cell]
            set rec [strand::leakage::collect $rec $corner $d $l]
        }
        if {$keep} { save $corner $rec }
        lappend out $rec
    }
    return $out
}

# The library of CELLS at CORNER, written to FILE. A cell whose measurement fails is left out
# with its error and the others are written. OMITTED names the cells that the library leaves
# out by choice, in its header. Returns a summary dict whose `failed` maps each cell left out to
# its error.
proc strand::flow::lib {cells corner file {target "make lib"} {omitted {}}} {
    variable failed [dict create]
    set t0 [clock milliseconds]
    set recs [first_round $cells $corner]
    set recs [isolated strand::flow::timing $recs $corner]
    set recs [isolated strand::flow::tristate $recs $corner]
    set recs [isolated strand::flow::constraints $recs $corner]
    foreach rec $recs { save $corner $rec }
    if {[llength $recs] > 0} { write $corner $recs $file $target $omitted }
    return [dict create recs $recs failed $failed written [expr {[llength $recs] > 0}] \
        seconds [expr {([clock milliseconds] - $t0) / 1000.0}] stats [strand::runner::stats]]
}

# Recognition and arcs of the sequential cells among CELLS at CORNER, for the benches that judge
# them before their tables exist. Nothing is saved, and a cell that fails stops the caller.
proc strand::flow::sequential_records {cells corner} {
    set recs {}
    foreach cell $cells {
        set rec [strand::ccc::build [strand::netlist::read $cell [netfile $cell]]]
        if {[dict exists $rec sequential]} { lappend recs $rec }
    }
    set res [strand::runner::run [lmap rec $recs {strand::logic::deck $rec $corner}] -label "sequential behaviour"]
    set out {}
    foreach rec $recs r $res {
        lappend out [strand::arcs::find [strand::logic::apply $rec $corner $r]]
    }
    return $out
}

# The first round of sequential cells. A cell without a storage loop is left out.
proc strand::flow::sequential_round {cells corner {keep 1}} {
    set recs {}
    foreach rec [graphs $cells] {
        guard [dict get $rec cell] {
            if {![dict exists $rec sequential]} { error "flow: [dict get $rec cell] has no loop of channel-connected components, so no storage" }
            lappend recs $rec
        }
    }
    return [storage_round $recs $corner $keep]
}

# Behaviour and arcs of sequential cells, then leakage and pin capacitance with the stored value,
# whose decks need the storage nodes that the behaviour finds. A cell that fails is left out with
# its error.
proc strand::flow::storage_round {recs corner keep} {
    variable failed
    if {[llength $recs] == 0} { return {} }

    # behaviour
    set gdecks [lmap rec $recs {dict replace [strand::logic::deck $rec $corner] cell [dict get $rec cell]}]
    set res [strand::runner::run $gdecks -tolerant 1 -label "sequential behaviour"]
    set known {}
    foreach rec $recs d $gdecks r $res {
        set cell [dict get $rec cell]
        if {[dict exists $r __error__]} { fail $cell [dict get $r __error__]; continue }
        guard $cell { lappend known [strand::arcs::find [strand::logic::apply $rec $corner $r]] }
    }

    # leakage and pin capacitance
    set built {}
    foreach rec $known {
        guard [dict get $rec cell] {
            lappend built [list $rec [lmap d [strand::leakage::seq_decks $rec $corner] {dict replace $d cell [dict get $rec cell]}]]
        }
    }
    lassign [sift strand::timing::seq_pincap_decks [lmap b $built {lindex $b 0}] $corner] known pbuilt
    set kept [lmap rec $known {dict get $rec cell}]
    set built [lmap b $built {expr {[dict get [lindex $b 0] cell] in $kept ? $b : [continue]}}]
    set ldecks [concat {*}[lmap b $built {lindex $b 1}]]
    set lcount [lmap b $built {llength [lindex $b 1]}]
    lassign $pbuilt pdecks pnames
    set pdecks [lmap d $pdecks {expr {[dict exists $d cell] ? $d : [error "flow: a pin capacitance deck names no cell"]}}]
    set res [strand::runner::run [concat $ldecks $pdecks] -tolerant 1 -label "sequential leakage and pin capacitance"]
    foreach d [concat $ldecks $pdecks] r $res {
        if {[dict exists $r __error__]} { fail [dict get $d cell] [dict get $r __error__] }
    }
    set nl [llength $ldecks]
    set pres [lrange $res $nl end]
    set out {}
    set at 0
    foreach rec $known n $lcount {
        set cell [dict get $rec cell]
        set ds [lrange $ldecks $at [expr {$at + $n - 1}]]
        set rs [lrange $res $at [expr {$at + $n - 1}]]
        incr at $n
        if {[dict exists $failed $cell]} continue
        set names [lmap item $pnames {expr {[lindex $item 0] eq $cell ? $item : [continue]}}]
        guard $cell {
            set rec [strand::leakage::seq_collect $rec $corner $ds $rs]
            dict set rec pincap [dict get [strand::timing::seq_pincap_collect $corner [list $pdecks $names] $pres] $cell]
        }
        if {$keep} { save $corner $rec }
        lappend out $rec
    }
    return $out
}

# What the first round found in a flip-flop, a line each.
proc strand::flow::sequential_summary {rec} {
    set cell [dict get $rec cell]
    set lines [list "$cell: clocked_on \"[dict get $rec clocked_on]\", next_state \"[dict get $rec next_state_function]\", [join [lmap {o f} [dict get $rec function] {format "%s \"%s\"" $o $f}] {, }]"]
    dict for {level by} [dict get $rec storage] {
        lappend lines "$cell: storage nodes with [dict get $rec clock] = $level: [join [dict keys [dict get $by 0]] {, }]"
    }
    foreach a [dict get $rec seq_arcs] {
        set states {}
        foreach s [dict get $a states] {
            if {[dict exists $s data]} {
                lappend states [join [concat [strand::arcs::when [dict get $s data]] [expr {[dict get $s stored] ? "IQ" : "!IQ"}]] &]
            } else {
                lappend states [strand::arcs::when $s]
            }
        }
        lappend lines "$cell: [dict get $a type] [dict get $a related] -> [dict get $a pin], side states [join [lmap w $states {expr {$w eq "" ? "(none)" : $w}}] {, }]"
    }
    foreach l [dict get $rec leakage] { lappend lines [format "%s: leakage %s %.6g nW" $cell [dict get $l when] [dict get $l value]] }
    dict for {pin c} [dict get $rec pincap] {
        lappend lines [format "%s: pin %s capacitance %.6g pF (rise %.6g, fall %.6g)" $cell $pin [dict get $c capacitance] [dict get $c rise] [dict get $c fall]]
    }
    return [join $lines \n]
}
