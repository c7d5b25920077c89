namespace eval strand::playback {
    # The order search accepts a candidate within this share of max(5%, 2 ps) at every training
    # point, so that the whole reduced netlist keeps room under the bound at unseen points.
    variable training_share 0.5

    # the measurements a playback job reports as not triggered
    variable tagged {cr cf tr tf}
}

# An arc job that prints `R JOB notrigger = NAME` where a measurement does not trigger, in
# place of a value. The sentinel is -1 s, which no delay or transition comes near.
proc strand::playback::job {corner rec p name ext} {
    variable tagged
    lassign [strand::timing::arc_item_job $corner $rec $p $name $ext] lines names
    set out {}
    foreach line $lines {
        if {[regexp {^meas tran (\S+) } $line -> m] && $m in $tagged} { lappend out "let $m = -1" }
        if {[regexp {^echo "R (\S+) (\S+) = \$&(\S+)"$} $line -> j m same] && $m eq $same && $m in $tagged} {
            lappend out "if $m < -0.5" "  echo \"R $j notrigger = $m\"" "else" "  $line" "end"
            continue
        }
        lappend out $line
    }
    return [list $out $names]
}

# A job that did not trigger is a result, not a reason to widen its window.
proc strand::playback::judge {corner p m} {
    if {[dict exists $m notrigger]} { return [list 0 "" [dict create notrigger [dict get $m notrigger]]] }
    return [strand::timing::arc_judge $corner $p $m]
}

proc strand::playback::group {p} { return [list [dict get $p rec cell] [dict get $p arc pin] [dict get $p variant]] }

# Simulate arc points, each an item of rec, arc, slew, load and variant (a name for the netlist
# in the item's rec). Items of one variant share decks only with each other.
proc strand::playback::simulate {corner points label} {
    return [strand::timing::run_jobs $corner $points $label {playback j} strand::playback::group \
        [list strand::playback::job $corner] [list strand::timing::arc_item_deck $corner] \
        [list strand::playback::judge $corner] strand::timing::arc_describe [dict create tagged 1]]
}

# Three-state items, of kind enable or disable, group by cell, pin and netlist, so that one deck
# holds one netlist. Returns the table kinds of each item in ns.
proc strand::playback::tristate_group {it} {
    return [list [dict get $it rec cell] [strand::tristate::pin_of $it] [dict get $it variant]]
}

proc strand::playback::tristate_simulate {corner items label} {
    set derate [dict get [strand::timing::thresholds $corner] derate]
    set res [strand::timing::run_jobs $corner $items $label {tristate t} strand::playback::tristate_group \
        [list strand::tristate::item_job $corner] [list strand::tristate::item_deck $corner] \
        [list strand::tristate::judge $corner] strand::tristate::describe]
    return [lmap it $items r $res {strand::tristate::values [dict get $it arc] $r $derate}]
}

# Simulate ITEMS of either kind, each in its own way, and return their results in order.
proc strand::playback::simulate_all {corner items label} {
    set plain {}; set three {}
    set at {}
    foreach it $items {
        if {[dict exists $it kind]} { lappend at [list 1 [llength $three]]; lappend three $it } else { lappend at [list 0 [llength $plain]]; lappend plain $it }
    }
    set r0 [expr {[llength $plain] ? [simulate $corner $plain $label] : {}}]
    set r1 [expr {[llength $three] ? [tristate_simulate $corner $three "$label, three-state"] : {}}]
    return [lmap a $at {lindex [expr {[lindex $a 0] ? $r1 : $r0}] [lindex $a 1]}]
}

# Components of REC on a path from input X to output O.
proc strand::playback::path {rec x o} {
    set cccs [dict get $rec cccs]
    set n [llength $cccs]

    # forward from x
    set from [dict create]
    set reached [list $x]
    set grown 1
    while {$grown} {
        set grown 0
        for {set i 0} {$i < $n} {incr i} {
            if {[dict exists $from $i]} continue
            set c [lindex $cccs $i]
            foreach g [dict get $c gates] {
                if {$g in $reached} { dict set from $i 1; lappend reached [dict get $c drives]; set grown 1; break }
            }
        }
    }

    # back from o
    set to [dict create]
    set needed [list $o]
    set grown 1
    while {$grown} {
        set grown 0
        for {set i 0} {$i < $n} {incr i} {
            if {[dict exists $to $i]} continue
            set c [lindex $cccs $i]
            if {[dict get $c drives] in $needed} { dict set to $i 1; lappend needed {*}[dict get $c gates]; set grown 1 }
        }
    }

    set out {}
    for {set i 0} {$i < $n} {incr i} {
        if {[dict exists $from $i] && [dict exists $to $i]} { lappend out [lindex $cccs $i] }
    }
    return $out
}

# Whether the arc's path crosses NET: its input, or a node of a component on its path. Side
# inputs are held still and are not crossed.
proc strand::playback::crosses {rec arc net} {
    set x [dict get $arc related]
    if {$net eq $x || $net eq [dict get $arc pin]} { return 1 }
    foreach c [path $rec $x [dict get $arc pin]] {
        if {$net in [dict get $c nodes]} { return 1 }
    }
    return 0
}

# The four corners of an arc's grid: the least input slew and default_max_transition, the least
# load and its output's max_capacitance, the ends of every grid the timing stage starts from.
proc strand::playback::corners {corner rec arc} {
    set pin [dict get $arc pin]
    if {![dict exists $rec max_capacitance $pin]} { error "playback: [dict get $rec cell]: no max_capacitance of $pin" }
    set out {}
    foreach s [list $strand::timing::min_slew [dict get $corner header default_max_transition]] {
        foreach c [list $strand::timing::min_load [dict get $rec max_capacitance $pin]] {
            lappend out [list [expr {double($s)}] [expr {double($c)}]]
        }
    }
    return $out
}

# Share of max(5%, 2 ps) of each delay and transition of CANDIDATE against REFERENCE, both
# dicts of the four table kinds in ns. Returns {worst kind} over the kinds given, or
# {notrigger reason} where the candidate did not trigger.
proc strand::playback::compare {reference candidate {kinds {cell_rise cell_fall}}} {
    if {[dict exists $candidate notrigger]} {
        set first [lindex [dict get $candidate notrigger] 0]
        return [list notrigger "$first did not trigger: [dict get $candidate notrigger $first]"]
    }
    if {[dict exists $reference notrigger]} { error "playback: the full extraction did not trigger: [dict get $reference notrigger]" }
    set worst -1.0
    set at ""
    foreach kind $kinds {
        foreach side {reference candidate} {
            if {![dict exists [set $side] $kind]} { error "playback: the $side has no $kind" }
        }
        set a [dict get $reference $kind]
        set b [dict get $candidate $kind]
        set share [expr {abs($b - $a) / [strand::grid::bound $a]}]
        if {$share > $worst} { set worst $share; set at $kind }
    }
    return [list $worst $at]
}

# Choose each net's order K for CELL. NETS maps every reducible net to its size {ports nodes}.
# The model is exact at full size, where K ports' worth of columns span the nodes and the port
# currents, K·ports >= nodes + ports.
# NETLIST is a command prefix that takes {net K ...} and returns a cell netlist's text with
# those nets reduced. Each round plays back every undecided net's next candidate, that net
# alone reduced, on the arcs whose path crosses it at the four corners of their grids. A
# candidate that does not trigger falls short, with ngspice's reason, and at full size that is
# an error. Returns net -> {k K full 0|1 share S arcs N tried {{K share-or-reason} ...}}.
proc strand::playback::orders {corner rec nets netlist} {
    variable training_share
    set cell [dict get $rec cell]

    # every arc, three-state ones with their kind, and the nets they cross
    set arcs {}
    foreach a [dict get $rec arcs] {
        if {![dict exists $a type] || [dict get $a type] eq "combinational"} { lappend arcs $a }
    }
    if {[dict exists $rec three_state_arcs] && [llength [dict get $rec three_state_arcs]]} {
        lappend arcs {*}[strand::tristate::arcs $rec]
    }
    set trained [dict create]
    dict for {net size} $nets {
        dict set trained $net [lmap a $arcs {expr {[crosses $rec $a $net] ? $a : [continue]}}]
    }

    # the full extraction once at every training point
    set refitems {}
    set keys {}
    foreach a $arcs {
        foreach p [corners $corner $rec $a] {
            lappend refitems [item $rec $a $p full]
            lappend keys [list $a $p]
        }
    }
    set reference [dict create]
    foreach key $keys r [expr {[llength $refitems] ? [simulate_all $corner $refitems "playback training, full extraction"] : {}}] {
        dict set reference $key $r
    }

    # rounds of candidates
    set out [dict create]
    set tried [dict create]
    set open {}
    dict for {net size} $nets {
        if {[llength [dict get $trained $net]] == 0} {
            dict set out $net [dict create k 1 full [expr {[lindex $size 1] == 0}] share 0.0 arcs 0 tried {}]
        } else {
            lappend open $net
        }
    }
    for {set k 1} {[llength $open] > 0} {incr k} {
        set items {}
        set owners {}
        foreach net $open {
            set candidate [dict replace $rec text [{*}$netlist [list $net $k]]]
            foreach a [dict get $trained $net] {
                foreach p [corners $corner $rec $a] {
                    lappend items [item $candidate $a $p "$net $k"]
                    lappend owners [list $net $a $p]
                }
            }
        }
        set results [simulate_all $corner $items "playback training, order $k"]

        # worst share, or the first point that did not trigger
        set worst [dict create]
        set silent [dict create]
        foreach o $owners r $results {
            lassign $o net a p
            set ref [dict get $reference [list $a $p]]
            lassign [compare $ref $r [lsearch -all -inline -glob [dict keys $ref] cell_*]] share kind
            if {$share eq "notrigger"} {
                if {![dict exists $silent $net]} {
                    dict set silent $net "[dict get $a related]->[dict get $a pin] \"[dict get $a when]\" at slew [lindex $p 0] ns, load [lindex $p 1] pF: $kind"
                }
                continue
            }
            if {![dict exists $worst $net] || $share > [dict get $worst $net]} { dict set worst $net $share }
        }

        # decide
        set next {}
        foreach net $open {
            lassign [dict get $nets $net] ports nodes
            set full [expr {$k * $ports >= $nodes + $ports}]
            if {[dict exists $silent $net]} {
                if {$full} { error "playback: $cell: net $net at full size did not trigger: [dict get $silent $net]" }
                dict lappend tried $net [list $k [dict get $silent $net]]
                lappend next $net
                continue
            }
            set share [dict get $worst $net]
            dict lappend tried $net [list $k $share]
            if {$share <= $training_share || $full} {
                dict set out $net [dict create k $k full $full share $share arcs [llength [dict get $trained $net]] tried [dict get $tried $net]]
                continue
            }
            lappend next $net
        }
        set open $next
    }
    return $out
}

# The record of CELL's full extraction that the order search needs: its arcs, its components
# and each output's max_capacitance. It is not saved, so the rc library's records stay whole.
proc strand::playback::record {corner cell} {
    set saved $strand::flow::netlist
    set ::strand::flow::netlist rc
    set ::strand::flow::failed [dict create]
    try {
        set recs [strand::flow::first_round [list $cell] $corner 0]
        if {[llength $recs] == 0} { error "playback: $cell: [dict get $strand::flow::failed $cell]" }
        set rec [lindex [dict get [strand::timing::loads $recs $corner] recs] 0]
    } finally {
        set ::strand::flow::netlist $saved
    }
    return $rec
}

# Reduce CELLS at the orders the playback chooses and write build/reduced/<cell>.spice, each
# realisation checked by its AC run. The choices go to build/reduced/<cell>.orders for the
# reports. Returns cell -> {file F nets {net -> choice} kept {net -> reason}}.
proc strand::playback::reduce {cells corner command} {
    set out [dict create]
    foreach cell $cells {
        set loaded [strand::reduce::load $cell]
        set cell [dict get $loaded cell]
        set rec [record $corner $cell]

        # reducible nets and their sizes
        set nets [dict create]
        set kept [dict create]
        dict for {net k} [strand::reduce::orders $loaded 1] {
            set why [strand::reduce::kept $loaded $net]
            if {$why ne ""} { dict set kept $net $why; continue }
            set network [strand::reduce::multiport $loaded $net]
            dict set nets $net [list [llength [dict get $network ports]] [dict get $network nodes]]
        }

        # the search, then every net at its chosen order with each realisation checked
        set chosen [orders $corner $rec $nets [list apply {{cell file orders} {
            strand::reduce::netlist $cell $orders -netlist $file
        }} $cell [dict get $loaded file]]]
        set orders [dict map {net c} $chosen {dict get $c k}]
        set plan [strand::reduce::plan $loaded $orders]
        set names [dict create]
        dict for {net model} [dict get $plan models] {
            dict set names [strand::reduce::subckt_name $cell $net [dict get $model q]] $model
        }
        set checked [strand::realise::checks $names]
        dict for {net model} [dict get $plan models] {
            set name [strand::reduce::subckt_name $cell $net [dict get $model q]]
            set record [dict get $loaded nets nets $net]
            dict set chosen $net q [dict get $model q]
            dict set chosen $net p [dict get $model p]
            dict set chosen $net check [dict get $checked $name]
            dict set chosen $net elements [regexp -all -line {^[cg]_} [strand::realise::subckt $model $name]]
            dict set chosen $net extracted [expr {[llength [dict get $record resistors]] + [dict size [dict get $record grounded]]}]
        }
        set dir [file join [strand::root] build reduced]
        file mkdir $dir
        set all [strand::reduce::netlist $cell $orders -netlist [dict get $loaded file] -command $command -models [dict get $plan models]]
        set f [open [file join $dir $cell.chosen.spice] w]; puts -nonewline $f $all; close $f

        # A realisation is dense, q states joined to each other and to every port, so it costs
        # ngspice more than a net of fewer elements. The characterised netlist reduces a net only
        # where its realisation has fewer elements than the net as extracted.
        set smaller [dict create]
        dict for {net c} $chosen {
            if {![dict exists $c elements]} continue
            if {[dict get $c elements] < [dict get $c extracted]} {
                dict set smaller $net [dict get $c k]
                dict set chosen $net characterised reduced
            } else {
                dict set chosen $net characterised extracted
            }
        }
        set path [strand::reduce::write $cell $smaller -netlist [dict get $loaded file] -command $command \
            -models [dict filter [dict get $plan models] key {*}[dict keys $smaller]]]
        set f [open [file rootname $path].orders w]; puts $f [dict create nets $chosen kept $kept]; close $f
        dict set out $cell [dict create file $path chosen [file join $dir $cell.chosen.spice] nets $chosen kept $kept]
    }
    return $out
}

# one training item, a three-state arc's with its kind
proc strand::playback::item {rec arc point variant} {
    set it [dict create rec $rec arc $arc slew [lindex $point 0] load [lindex $point 1] variant $variant]
    if {[dict exists $arc type] && [dict get $arc type] ne "combinational"} {
        dict set it kind [expr {[dict get $arc type] eq "three_state_enable" ? "enable" : "disable"}]
    }
    return $it
}
