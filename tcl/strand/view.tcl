package require Tcl 8.6

namespace eval strand::view {
    # A channel conducts when its gds at the DC state is at least this many siemens (1 MOhm).
    # Over a2111oi_1 and ebufn_4 at 25 C an on channel gives 0.27 to 0.87 mS and an off one at
    # most 0.35 nS, so the bound lies more than two decades from either.
    variable conducts 1e-6

    # BSIM4 operating-point values printed for every device. cgg, cgd, cgs, cdg, cdd, cds, csg,
    # csd and css are the intrinsic charge derivatives dQx/dVy, cgdo, cgso and cgbo the overlap
    # capacitances and capbd, capbs the junction capacitances, all in F. gds is in S, and vds
    # in V is the drain-source voltage times the device type, negative in reverse mode.
    variable params {cgg cgd cgs cdg cdd cds csg csd css cgdo cgso cgbo capbd capbs gds vds}

    # Frequency of the AC check in Hz. At 1 MHz the y3 term of a 10 kOhm, 5 fF net is 1e-7 of y1.
    variable frequency 1e6
}

# The extraction of a cell, from build/rc or from FILE. Returns cell, file, parsed, nets and
# the subckt text that the decks carry.
proc strand::view::load {cell {file ""}} {
    if {$file eq ""} {
        set cell [strand::extract::fullname $cell [dict get [strand::corner::kit] name]]
        set file [file join [strand::root] build rc $cell.spice]
        if {![file readable $file]} {
            error "view: no extraction $file of $cell (run bin/strand-scout extract first)"
        }
    }
    set parsed [strand::rc::read $file]
    set name [dict get $parsed cell]
    if {$cell ne $name && ![string match *__$cell $name]} {
        error "view: $file holds cell $name, not $cell"
    }
    set rec [strand::netlist::read $name $file $strand::corner::rails]
    return [dict create cell $name file $file parsed $parsed \
        nets [strand::rc::nets $parsed $strand::corner::rails] text [dict get $rec text]]
}

# net, state and pins checked before any run
proc strand::view::check {loaded net state} {
    set cell [dict get $loaded cell]
    set nets [dict get $loaded nets nets]
    if {![dict exists $nets $net]} { error "view: $cell: no net $net" }
    if {[dict get $nets $net rail]} { error "view: $cell: net $net is a rail, not a signal net" }
    if {[dict get $nets $net pin] eq ""} { error "view: $cell: net $net has no pin to drive" }
    check_state $loaded $state "view: $cell: net $net"
}

# the levels of a state, WHERE naming it in an error
proc strand::view::check_state {loaded state where} {
    set ports [dict get $loaded parsed ports]

    # levels of held pins
    if {[catch {dict size $state}]} { error "$where: the state is not a dict: $state" }
    dict for {pin level} $state {
        if {$pin ni $ports || $pin in $strand::corner::rails} {
            error "$where: the state names $pin, not a signal pin"
        }
        if {$level ni {0 1}} { error "$where: pin $pin has level '$level', not 0 or 1" }
    }

    # A pin that reaches gates only is an input, which must not float.
    set channel [dict create]
    foreach dev [dict get $loaded parsed devices] {
        lassign [lindex $dev 1] d g s
        dict set channel [strand::rc::net_of $d] 1
        dict set channel [strand::rc::net_of $s] 1
    }
    foreach pin $ports {
        if {$pin in $strand::corner::rails || [dict exists $channel $pin]} continue
        if {![dict exists $state $pin]} { error "$where: the state gives no level for input $pin" }
    }
}

# state as text
proc strand::view::describe {state} {
    return [join [lmap {pin level} $state {string cat $pin = $level}] " "]
}

# Sources of the rails and the held pins, and the subckt's port nodes. With AC set, the driving
# pin takes the AC excitation and the admittance expression is returned too.
proc strand::view::sources {loaded corner state {ac ""}} {
    set vdd [dict get $corner vdd]
    set vmap [dict get $corner voltage_map]
    set lines {}
    set nodes {}
    set admittance ""
    set k 0
    foreach port [dict get $loaded parsed ports] {
        set node n_$port
        lappend nodes $node
        set source vs$k
        incr k
        if {$port in $strand::corner::rails} {
            lappend lines "$source $node 0 dc [dict get $vmap $port]"
        } elseif {[dict exists $state $port]} {
            set line "$source $node 0 dc [expr {[dict get $state $port] ? $vdd : 0}]"
            if {$port eq $ac} {
                append line " ac 1"
                # ngspice counts a source's current as flowing into its + node from the circuit.
                set admittance "-i($source)"
            }
            lappend lines $line
        } elseif {$port eq $ac} {
            lappend lines "iac 0 $node dc 0 ac 1"
            set admittance "1 / v($node)"
        }
    }
    return [list [join $lines \n] [join $nodes] $admittance]
}

# M element of a device inside its kit subckt
proc strand::view::vector {dev param} {
    set model [string tolower [lindex $dev 2]]
    if {![regexp {^sky130_fd_pr__(special_)?[np]fet_} $model]} {
        error "view: device [lindex $dev 0]: model $model is not a kit MOSFET"
    }
    return "@m.xdut.[string tolower [lindex $dev 0]].m$model\[$param\]"
}

# lines printing every device's operating-point values under JOB, and their names
proc strand::view::op_lines {loaded job} {
    variable params
    set lines {}
    set names {}
    set k 0
    foreach dev [dict get $loaded parsed devices] {
        foreach p $params {
            lappend lines "let strand_q$k = [vector $dev $p]" "echo \"R $job [lindex $dev 0].$p = \$&strand_q$k\""
            lappend names [lindex $dev 0].$p
            incr k
        }
    }
    return [list $lines $names]
}

# one .op deck at a state
proc strand::view::op_deck {loaded corner state} {
    lassign [sources $loaded $corner $state] sources nodes
    lassign [op_lines $loaded op] lines names
    set cell [dict get $loaded cell]
    set text [strand::runner::template view_op.sp [dict create CELL $cell LABEL "[dict get $corner name], [describe $state]" \
        MODELCARD [strand::runner::modelcard $corner] NETLIST [string trim [dict get $loaded text]] \
        TEMP [dict get $corner temp] SOURCES $sources PORTNODES $nodes JOBS [join [concat op $lines] \n]]]
    return [dict create name "view op [dict get $corner name] $cell [describe $state]" text $text \
        jobs [dict create op $names] cell $cell]
}

# lines of one AC run printing C and G of the admittance expression under JOB
proc strand::view::ac_lines {job admittance} {
    variable frequency
    set f [format %.6g $frequency]
    return [list "ac lin 1 $f $f" "let strand_y = $admittance" "let strand_c = imag(strand_y) / (2 * pi * $f)" \
        "let strand_g = real(strand_y)" "echo \"R $job c = \$&strand_c\"" "echo \"R $job g = \$&strand_g\""]
}

# one AC deck driving PIN at a state
proc strand::view::ac_deck {loaded corner state pin} {
    lassign [sources $loaded $corner $state $pin] sources nodes admittance
    set cell [dict get $loaded cell]
    set text [strand::runner::template view_ac.sp [dict create CELL $cell LABEL "[dict get $corner name], $pin driven, [describe $state]" \
        MODELCARD [strand::runner::modelcard $corner] NETLIST [string trim [dict get $loaded text]] \
        TEMP [dict get $corner temp] SOURCES $sources PORTNODES $nodes JOBS [join [ac_lines ac $admittance] \n]]]
    return [dict create name "view ac [dict get $corner name] $cell $pin [describe $state]" text $text \
        jobs [dict create ac {c g}] cell $cell]
}

# Several states of one cell share a deck, since each deck loads the models once. A deck's
# sources are fixed, so all its states must hold the same pins; each job sets their levels.
proc strand::view::held {loaded states} {
    set cell [dict get $loaded cell]
    if {[llength $states] == 0} { error "view: $cell: no state to run" }
    set first [lindex $states 0]
    foreach state $states {
        check_state $loaded $state "view: $cell"
        if {[lsort [dict keys $state]] ne [lsort [dict keys $first]]} {
            error "view: $cell: states [describe $first] and [describe $state] hold different pins, so no deck runs both"
        }
    }
    return [dict keys $first]
}

# lines setting the held pins' sources to STATE, with the AC volt on DRIVEN's alone
proc strand::view::levels {loaded corner state {driven ""}} {
    set ports [dict get $loaded parsed ports]
    set lines {}
    dict for {pin level} $state {
        set source vs[lsearch -exact $ports $pin]
        lappend lines "alter @$source\[dc\] = [expr {$level ? [dict get $corner vdd] : 0}]"
        if {$driven ne ""} { lappend lines "alter @$source\[acmag\] = [expr {$pin eq $driven}]" }
    }
    return $lines
}

# One .op deck at every state of STATES, job <prefix><i> for the i-th.
proc strand::view::op_batch {loaded corner states {prefix s}} {
    held $loaded $states
    set cell [dict get $loaded cell]
    lassign [sources $loaded $corner [lindex $states 0]] sources nodes
    set lines {}
    set jobs [dict create]
    set i 0
    foreach state $states {
        lassign [op_lines $loaded $prefix$i] print names
        lappend lines {*}[levels $loaded $corner $state] op {*}$print "destroy all"
        dict set jobs $prefix$i $names
        incr i
    }
    set text [strand::runner::template view_op.sp [dict create CELL $cell LABEL "[dict get $corner name], [llength $states] states" \
        MODELCARD [strand::runner::modelcard $corner] NETLIST [string trim [dict get $loaded text]] \
        TEMP [dict get $corner temp] SOURCES $sources PORTNODES $nodes JOBS [join $lines \n]]]
    return [dict create name "view op [dict get $corner name] $cell, [llength $states] states" text $text jobs $jobs cell $cell]
}

# One AC deck for ITEMS, each a net and a state that holds the net's pin, job a<i> for the i-th.
proc strand::view::ac_batch {loaded corner items} {
    set cell [dict get $loaded cell]
    set states [lmap it $items {lindex $it 1}]
    set pins [held $loaded $states]
    lassign [sources $loaded $corner [lindex $states 0]] sources nodes
    set ports [dict get $loaded parsed ports]
    set lines {}
    set jobs [dict create]
    set i 0
    foreach it $items {
        lassign $it net state
        check $loaded $net $state
        set pin [dict get $loaded nets nets $net pin]
        if {$pin ni $pins} { error "view: $cell: net $net: its pin is not held at [describe $state], so no shared AC deck drives it" }
        # ngspice counts a source's current as flowing into its + node from the circuit.
        lappend lines {*}[levels $loaded $corner $state $pin] {*}[ac_lines a$i "-i(vs[lsearch -exact $ports $pin])"] "destroy all"
        dict set jobs a$i {c g}
        incr i
    }
    set text [strand::runner::template view_ac.sp [dict create CELL $cell LABEL "[dict get $corner name], [llength $items] pins and states" \
        MODELCARD [strand::runner::modelcard $corner] NETLIST [string trim [dict get $loaded text]] \
        TEMP [dict get $corner temp] SOURCES $sources PORTNODES $nodes JOBS [join $lines \n]]]
    return [dict create name "view ac [dict get $corner name] $cell, [llength $items] runs" text $text jobs $jobs cell $cell]
}

# the op_batch deck's values, one dict device -> param -> value per state
proc strand::view::batch_values {deck res} {
    set out {}
    foreach job [dict keys [dict get $deck jobs]] {
        if {![dict exists $res $job]} { error "view: [dict get $deck name]: no result of job $job" }
        lappend out [values $res $job]
    }
    return $out
}

# The ac_batch deck's admittances, one dict capacitance (fF) conductance (mS) per item.
proc strand::view::batch_admittances {deck res} {
    variable frequency
    set out {}
    foreach job [dict keys [dict get $deck jobs]] {
        foreach k {c g} {
            if {![dict exists $res $job $k]} { error "view: [dict get $deck name]: job $job has no AC result $k" }
        }
        lappend out [dict create capacitance [expr {[dict get $res $job c] * 1e15}] \
            conductance [expr {[dict get $res $job g] * 1e3}] frequency $frequency]
    }
    return $out
}

# device -> param -> value from the deck's results
proc strand::view::values {res {job op}} {
    set out [dict create]
    dict for {name v} [dict get $res $job] {
        set dot [string last . $name]
        dict set out [string range $name 0 [expr {$dot - 1}]] [string range $name [expr {$dot + 1}] end] $v
    }
    return $out
}

# one operating-point value, which must be there and be a number
proc strand::view::value {where values dev param} {
    if {![dict exists $values $dev $param]} { error "$where: device $dev has no $param in the .op values" }
    set v [dict get $values $dev $param]
    if {![string is double -strict $v] || !(abs($v) < Inf)} {
        error "$where: device $dev: $param is '$v', not a number"
    }
    return [expr {double($v)}]
}

# Capacitance between two terminals of a device, as d(charge on A)/d(voltage on B), overlap and
# junction included. ngspice keeps the intrinsic values in the device's own frame, whose drain
# is the netlist's source in reverse mode (vds < 0), so there d and s swap in their names. The
# overlap and junction values belong to the netlist's terminals in either mode.
proc strand::view::terminal_cap {where values dev a b} {
    set v [list strand::view::value $where $values $dev]
    set pair $a$b
    if {$pair ni {gg gd gs dg dd ds sg sd ss}} { error "view: no terminal pair $pair" }
    set c c$pair
    if {$pair ne "gg" && [{*}$v vds] < 0} { set c c[string map {d s s d} $pair] }
    switch -- $pair {
        gg { return [expr {[{*}$v cgg] + [{*}$v cgdo] + [{*}$v cgso] + [{*}$v cgbo]}] }
        gd - dg { return [expr {[{*}$v $c] - [{*}$v cgdo]}] }
        gs - sg { return [expr {[{*}$v $c] - [{*}$v cgso]}] }
        dd { return [expr {[{*}$v $c] + [{*}$v cgdo] + [{*}$v capbd]}] }
        ss { return [expr {[{*}$v $c] + [{*}$v cgso] + [{*}$v capbs]}] }
        ds - sd { return [{*}$v $c] }
    }
}

# channel conductance in S, and whether it conducts
proc strand::view::channel {where values dev} {
    variable conducts
    set g [value $where $values $dev gds]
    return [list $g [expr {$g >= $conducts}]]
}

# The nets outside the view that float, as a list of groups, each the nets that conducting
# channels join. A net is held when it is in HELD (the rails and the pins the state holds) or
# a conducting channel joins it to a held net.
proc strand::view::floating {loaded view held where values} {
    set outside [lmap n [dict keys [dict get $loaded nets nets]] { if {$n in $view} continue; set n }]

    # nets joined by conducting channels
    set parent [dict create]
    foreach n $outside { dict set parent $n $n }
    set find {{parent n} {
        while {[dict get $parent $n] ne $n} { set n [dict get $parent $n] }
        return $n
    }}
    foreach dev [dict get $loaded parsed devices] {
        lassign [lindex $dev 1] d g s
        set dn [strand::rc::net_of $d]
        set sn [strand::rc::net_of $s]
        if {$dn eq $sn || $dn in $view || $sn in $view} continue
        if {[dict exists $held $dn] && [dict exists $held $sn]} continue
        if {![lindex [channel $where $values [lindex $dev 0]] 1]} continue
        set a [apply $find $parent $dn]
        set b [apply $find $parent $sn]
        if {$a ne $b} { dict set parent $a $b }
    }

    # groups with no held net
    set anchored [dict create]
    foreach n $outside {
        if {[dict exists $held $n]} { dict set anchored [apply $find $parent $n] 1 }
    }
    set groups [dict create]
    foreach n $outside {
        set root [apply $find $parent $n]
        if {![dict exists $anchored $root]} { dict lappend groups $root $n }
    }
    return [dict values $groups]
}

# Adds FARADS, the charge on U per volt on W, to the entries that the floating groups' charge
# balance needs. U and W are {view i}, {group a} or {held}.
proc strand::view::stamp {entriesvar u w farads} {
    upvar 1 $entriesvar entries
    lassign $u ukind ui
    lassign $w wkind wi
    switch -- $ukind,$wkind {
        group,group { set key [list ff $ui $wi] }
        group,view { set key [list fv $ui] }
        view,group { set key [list vf $ui $wi] }
        default { return }
    }
    dict set entries $key [expr {([dict exists $entries $key] ? [dict get $entries $key] : 0.0) + $farads}]
}

# x with A x = B, A a list of rows, by Gaussian elimination with partial pivoting. A pivot
# below 1e-12 of the largest entry is taken as singular and returns the empty list.
proc strand::view::solve {a b} {
    set n [llength $b]
    set scale 0.0
    foreach row $a { foreach x $row { set scale [expr {max($scale, abs($x))}] } }
    if {$scale == 0} { return {} }

    # elimination
    for {set k 0} {$k < $n} {incr k} {
        set p $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $p $k])} { set p $i }
        }
        if {abs([lindex $a $p $k]) <= 1e-12 * $scale} { return {} }
        if {$p != $k} {
            set row [lindex $a $k]; lset a $k [lindex $a $p]; lset a $p $row
            set x [lindex $b $k]; lset b $k [lindex $b $p]; lset b $p $x
        }
        set pivot [lindex $a $k $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set m [expr {[lindex $a $i $k] / $pivot}]
            if {$m == 0} continue
            for {set j $k} {$j < $n} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] - $m * [lindex $a $k $j]}]
            }
            lset b $i [expr {[lindex $b $i] - $m * [lindex $b $k]}]
        }
    }

    # back substitution
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set sum [expr {$sum - [lindex $a $i $j] * [lindex $x $j]}] }
        lset x $i [expr {$sum / [lindex $a $i $i]}]
    }
    return $x
}

# Assemble the driving-point view of NET at STATE from the .op VALUES (device -> param -> value).
proc strand::view::assemble {loaded net state values} {
    check $loaded $net $state
    set cell [dict get $loaded cell]
    set nets [dict get $loaded nets nets]
    set where "view: $cell: net $net"
    set devices [dict get $loaded parsed devices]

    # held nets
    set held [dict create]
    foreach r $strand::corner::rails { dict set held $r 1 }
    dict for {pin level} $state { if {$pin ne $net} { dict set held $pin 1 } }

    # terminals by net
    set terminals {}
    foreach dev $devices {
        set name [lindex $dev 0]
        lassign [lindex $dev 1] d g s b
        if {[strand::rc::net_of $b] ni $strand::corner::rails} {
            error "$where: device $name has its body on [strand::rc::net_of $b], not a rail"
        }
        lappend terminals [list $name $d $g $s]
    }

    # nets reached through conducting channels
    set view [list $net]
    set grown 1
    while {$grown} {
        set grown 0
        foreach t $terminals {
            lassign $t name d g s
            set dn [strand::rc::net_of $d]
            set sn [strand::rc::net_of $s]
            set din [expr {$dn in $view}]
            set sin [expr {$sn in $view}]
            if {$din == $sin} continue
            set other [expr {$din ? $sn : $dn}]
            if {[dict exists $held $other]} continue
            if {[lindex [channel $where $values $name] 1]} {
                lappend view $other
                set grown 1
            }
        }
    }

    # node indices, pin first, then the lumped nets
    set record [dict get $nets $net]
    set pin [dict get $record pin]
    set order [concat [list $pin] [lsearch -all -inline -not -exact [dict get $record nodes] $pin]]
    set index [dict create]
    set named [dict create]
    foreach node $order {
        dict set index $node [dict size $named]
        dict set named [dict size $named] $node
    }
    foreach other [lrange $view 1 end] {
        dict set index $other [dict size $named]
        dict set named [dict size $named] $other
    }
    set at [list apply {{index net node} {
        if {[strand::rc::net_of $node] eq $net} { return [dict get $index $node] }
        if {[dict exists $index [strand::rc::net_of $node]]} { return [dict get $index [strand::rc::net_of $node]] }
        return ""
    }} $index $net]

    # wires
    set resistors {}
    foreach r [dict get $record resistors] {
        lassign $r n1 n2 ohms
        lappend resistors [list [dict get $index $n1] [dict get $index $n2] [expr {$ohms / 1000.0}]]
    }

    # channels, a branch inside the view or a shunt at a held net
    set shunts {}
    set channels {}
    set rail 0
    foreach t $terminals {
        lassign $t name d g s
        set id [{*}$at $d]
        set is [{*}$at $s]
        if {$id eq "" && $is eq ""} continue
        lassign [channel $where $values $name] gds on
        if {!$on} continue
        set ms [expr {$gds * 1e3}]
        if {$id ne "" && $is ne ""} {
            # A channel with both ends on one lumped node carries nothing.
            if {$id == $is} continue
            lappend resistors [list $id $is [expr {1.0 / $ms}]]
            lappend channels [list $name $id $is $ms]
        } else {
            set i [expr {$id ne "" ? $id : $is}]
            lappend shunts [list $i $ms]
            lappend channels [list $name $i ground $ms]
            set rail 1
        }
    }

    # A pin held by no source and no channel to a rail has only leakage for its DC path.
    if {![dict exists $state $net] && !$rail} {
        error "$where: pin $net is held by nothing at [describe $state]: give it a level in the state, as for a three-state output with its driver off"
    }

    # capacitance to rails at its own node
    set caps [dict create]
    foreach i [dict keys $named] { dict set caps $i 0.0 }
    foreach c [dict get $loaded nets grounded] {
        lassign $c name node railnode farads
        set i [{*}$at $node]
        if {$i ne ""} { dict set caps $i [expr {[dict get $caps $i] + $farads}] }
    }

    # Coupling to a net outside the view is grounded at its end in the view. Both ends in the
    # view move together at low frequency, so such a capacitor carries no current in y1 and is
    # left out, listed under dropped.
    set dropped {}
    foreach c [dict get $loaded nets coupling] {
        lassign $c name p1 p2 farads
        set i1 [{*}$at $p1]
        set i2 [{*}$at $p2]
        if {$i1 ne "" && $i2 ne ""} {
            lappend dropped [list $name $p1 $p2 [expr {$farads * 1e15}]]
        } elseif {$i1 ne ""} {
            dict set caps $i1 [expr {[dict get $caps $i1] + $farads}]
        } elseif {$i2 ne ""} {
            dict set caps $i2 [expr {[dict get $caps $i2] + $farads}]
        }
    }

    # Each device terminal in the view takes its capacitance to the device's terminals outside
    # the view, which is its row of the capacitance matrix summed over the terminals inside.
    foreach t $terminals {
        lassign $t name d g s
        set inside {}
        foreach k {d g s} node [list $d $g $s] {
            if {[{*}$at $node] ne ""} { lappend inside $k $node }
        }
        foreach {k node} $inside {
            set sum 0.0
            foreach {j other} $inside { set sum [expr {$sum + [terminal_cap $where $values $name $k $j]}] }
            set i [{*}$at $node]
            dict set caps $i [expr {[dict get $caps $i] + $sum}]
        }
    }

    # Charge sharing with the floating nets. At low frequency the view's nodes move together at
    # one volt and the held nets stay at zero, so each floating group settles where its charge
    # stays zero, C_FF v_F = -C_FV, and view node i takes the charge sum over F of C_iF v_F as a
    # change of its grounded capacitance. C is d(charge)/d(voltage) from the extracted
    # capacitors and from every device with a terminal on a group. This gives y1 exactly for a
    # view that reaches no rail. The higher moments are approximate, and so is y1 of a view with
    # a rail, whose nodes do not all sit at the pin's potential at DC. Off channels count as
    # open, so the groups' potentials leave out leakage.
    set members [floating $loaded $view $held $where $values]
    set count [llength $members]
    set groups [dict create]
    set x 0
    foreach nets $members {
        foreach n $nets { dict set groups $n $x }
        incr x
    }
    set sharing {}
    if {$count > 0} {
        set unit [list apply {{at groups node} {
            set i [{*}$at $node]
            if {$i ne ""} { return [list view $i] }
            set n [strand::rc::net_of $node]
            if {[dict exists $groups $n]} { return [list group [dict get $groups $n]] }
            return held
        }} $at $groups]
        set entries [dict create]

        # extracted capacitors
        foreach c [dict get $loaded nets grounded] {
            lassign $c name node railnode farads
            set u [{*}$unit $node]
            stamp entries $u $u $farads
        }
        foreach c [dict get $loaded nets coupling] {
            lassign $c name p1 p2 farads
            set u1 [{*}$unit $p1]
            set u2 [{*}$unit $p2]
            stamp entries $u1 $u1 $farads
            stamp entries $u2 $u2 $farads
            stamp entries $u1 $u2 [expr {-$farads}]
            stamp entries $u2 $u1 [expr {-$farads}]
        }

        # devices with a terminal on a group
        foreach t $terminals {
            lassign $t name d g s
            set units [lmap node [list $d $g $s] {{*}$unit $node}]
            if {[lsearch -exact -index 0 $units group] < 0} continue
            foreach k {d g s} u $units {
                foreach j {d g s} w $units {
                    if {[lindex $u 0] ne "group" && [lindex $w 0] ne "group"} continue
                    stamp entries $u $w [terminal_cap $where $values $name $k $j]
                }
            }
        }

        # potentials of the groups
        set a {}
        set b {}
        for {set x 0} {$x < $count} {incr x} {
            set row {}
            for {set y 0} {$y < $count} {incr y} {
                lappend row [expr {[dict exists $entries [list ff $x $y]] ? [dict get $entries [list ff $x $y]] : 0.0}]
            }
            lappend a $row
            lappend b [expr {[dict exists $entries [list fv $x]] ? -[dict get $entries [list fv $x]] : 0.0}]
        }
        for {set x 0} {$x < $count} {incr x} {
            if {[lindex $a $x $x] <= 0} {
                error "$where: the floating group [join [lindex $members $x] {, }] has capacitance [expr {[lindex $a $x $x] * 1e15}] fF at [describe $state], which must be positive"
            }
        }
        set potentials [solve $a $b]
        if {[llength $potentials] == 0} {
            error "$where: the floating nets [join [dict keys $groups] {, }] have a singular capacitance matrix at [describe $state]"
        }
        foreach nets $members v $potentials { lappend sharing [list $nets $v] }

        # charge on each view node
        dict for {key farads} $entries {
            lassign $key kind i x
            if {$kind ne "vf"} continue
            dict set caps $i [expr {[dict get $caps $i] + $farads * [lindex $potentials $x]}]
        }
    }

    set caplist {}
    dict for {i farads} $caps {
        if {$farads < 0} {
            error "$where: node [dict get $named $i] has negative capacitance [expr {$farads * 1e15}] fF at [describe $state]"
        }
        lappend caplist [list $i [expr {$farads * 1e15}]]
    }

    # loops over wires, channels and shunts, ground as one more node
    set n [dict size $named]
    set parent {}
    for {set i 0} {$i <= $n} {incr i} { lappend parent $i }
    set find [list apply {{parentvar i} {
        upvar 1 $parentvar p
        while {[lindex $p $i] != $i} { set i [lindex $p $i] }
        return $i
    }}]
    set loops 0
    foreach edge [concat $resistors [lmap sh $shunts {list [lindex $sh 0] $n}]] {
        set a [{*}$find parent [lindex $edge 0]]
        set b [{*}$find parent [lindex $edge 1]]
        if {$a == $b} { incr loops } else { lset parent $a $b }
    }

    return [dict create name "$cell $net" nodes $n resistors $resistors shunts $shunts caps $caplist \
        ports [list 0] named $named kind [expr {$loops > 0 ? "mesh" : "tree"}] rail $rail \
        state $state cell $cell net $net lumped [lrange $view 1 end] channels $channels dropped $dropped \
        floating $sharing]
}

# the numerics of build/ext
proc strand::view::numerics {} {
    set dir [file join [strand::root] build ext]
    if {$dir ni $::auto_path} { lappend ::auto_path $dir }
    if {[catch {package require strandnum} res]} {
        error "view: the package strandnum cannot be loaded from $dir (make ext): $res"
    }
}

# The moments y0..yORDER of a view, as {method moments}: the tree recursion for a tree that
# reaches no rail, so that a fault in the recursion shows, and sparse LU for any other view.
proc strand::view::moments {view order} {
    numerics
    if {[dict get $view kind] eq "tree" && ![dict get $view rail]} {
        return [list tree_moments [strandnum::tree_moments $view $order]]
    }
    return [list mna_moments [strandnum::mna_moments $view $order]]
}

proc strand::view::options {given defaults} {
    if {[llength $given] % 2} { error "view: option [lindex $given end] has no value" }
    set opts $defaults
    foreach {key value} $given {
        if {![dict exists $opts $key]} { error "view: unknown option $key (only [join [dict keys $defaults] {, }])" }
        dict set opts $key $value
    }
    return $opts
}

# The driving-point view of NET at STATE (pin -> 0 or 1). Options: -netlist FILE for an
# extraction other than build/rc/<cell>.spice, -corner NAME.
proc strand::view::driving {cell net state args} {
    set opts [options $args [dict create -netlist "" -corner $strand::flow::corner]]
    set loaded [load $cell [dict get $opts -netlist]]
    check $loaded $net $state
    set corner [strand::corner::load [dict get $opts -corner]]
    set deck [op_deck $loaded $corner $state]
    if {[catch {strand::runner::run [list $deck] -label "driving-point view"} res]} {
        error "view: [dict get $loaded cell]: net $net: the .op at [describe $state] failed: $res"
    }
    set view [assemble $loaded $net $state [values [lindex $res 0]]]
    dict set view corner [dict get $corner name]
    return $view
}

# Capacitance (fF) and conductance (mS) of NET's pin at STATE from an AC run of the full
# extraction, Im(Y)/w and Re(Y) at the check frequency. Options as for driving.
proc strand::view::admittance {cell net state args} {
    variable frequency
    set opts [options $args [dict create -netlist "" -corner $strand::flow::corner]]
    set loaded [load $cell [dict get $opts -netlist]]
    check $loaded $net $state
    set corner [strand::corner::load [dict get $opts -corner]]
    set deck [ac_deck $loaded $corner $state [dict get $loaded nets nets $net pin]]
    if {[catch {strand::runner::run [list $deck] -label "driving-point AC"} res]} {
        error "view: [dict get $loaded cell]: net $net: the AC run at [describe $state] failed: $res"
    }
    set r [dict get [lindex $res 0] ac]
    return [dict create capacitance [expr {[dict get $r c] * 1e15}] conductance [expr {[dict get $r g] * 1e3}] \
        frequency $frequency state $state]
}
