package require Tcl 8.6

namespace eval strand::view {
    # A channel conducts when its gds at the DC state is at least this many siemens (1 MOhm).
    # Over a2111oi_1 and ebufn_4 at 25 C an on channel gives 0.27 to 0.87 mS and an off one at
    # most 0.35 nS, so the bound lies more than two decades from either.
    variable conducts 1e-6

    # BSIM4 operating-point values printed for every device. cgg, cgd, cgs, cdg, cdd, cds, csg,
    # csd and css are the intrinsic charge derivatives dQx/dVy, cgdo, cgso and cgbo the overlap
    # capacitances and capbd, capbs the junction capacitances, all in F. gds is in S.
    variable params {cgg cgd cgs cdg cdd cds csg csd css cgdo cgso cgbo capbd capbs gds}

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
    set ports [dict get $loaded parsed ports]
    if {![dict exists $nets $net]} { error "view: $cell: no net $net" }
    if {[dict get $nets $net rail]} { error "view: $cell: net $net is a rail, not a signal net" }
    if {[dict get $nets $net pin] eq ""} { error "view: $cell: net $net has no pin to drive" }

    # levels of held pins
    if {[catch {dict size $state}]} { error "view: $cell: net $net: the state is not a dict: $state" }
    dict for {pin level} $state {
        if {$pin ni $ports || $pin in $strand::corner::rails} {
            error "view: $cell: net $net: the state names $pin, not a signal pin"
        }
        if {$level ni {0 1}} { error "view: $cell: net $net: pin $pin has level '$level', not 0 or 1" }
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
        if {![dict exists $state $pin]} { error "view: $cell: net $net: the state gives no level for input $pin" }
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

# one .op deck at a state
proc strand::view::op_deck {loaded corner state} {
    variable params
    lassign [sources $loaded $corner $state] sources nodes
    set lines {}
    set names {}
    set k 0
    foreach dev [dict get $loaded parsed devices] {
        foreach p $params {
            lappend lines "let strand_q$k = [vector $dev $p]" "echo \"R op [lindex $dev 0].$p = \$&strand_q$k\""
            lappend names [lindex $dev 0].$p
            incr k
        }
    }
    set cell [dict get $loaded cell]
    set text [strand::runner::template view_op.sp [dict create CELL $cell LABEL "[dict get $corner name], [describe $state]" \
        MODELCARD [strand::runner::modelcard $corner] NETLIST [string trim [dict get $loaded text]] \
        TEMP [dict get $corner temp] SOURCES $sources PORTNODES $nodes JOBS [join $lines \n]]]
    return [dict create name "view op [dict get $corner name] $cell [describe $state]" text $text \
        jobs [dict create op $names] cell $cell]
}

# one AC deck driving PIN at a state
proc strand::view::ac_deck {loaded corner state pin} {
    variable frequency
    lassign [sources $loaded $corner $state $pin] sources nodes admittance
    set cell [dict get $loaded cell]
    set text [strand::runner::template view_ac.sp [dict create CELL $cell LABEL "[dict get $corner name], $pin driven, [describe $state]" \
        MODELCARD [strand::runner::modelcard $corner] NETLIST [string trim [dict get $loaded text]] \
        TEMP [dict get $corner temp] SOURCES $sources PORTNODES $nodes \
        FREQUENCY [format %.6g $frequency] ADMITTANCE $admittance]]
    return [dict create name "view ac [dict get $corner name] $cell $pin [describe $state]" text $text \
        jobs [dict create ac {c g}] cell $cell]
}

# device -> param -> value from the deck's results
proc strand::view::values {res} {
    set out [dict create]
    dict for {name v} [dict get $res op] {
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
# junction included.
proc strand::view::terminal_cap {where values dev a b} {
    set v [list strand::view::value $where $values $dev]
    switch -- $a$b {
        gg { return [expr {[{*}$v cgg] + [{*}$v cgdo] + [{*}$v cgso] + [{*}$v cgbo]}] }
        gd { return [expr {[{*}$v cgd] - [{*}$v cgdo]}] }
        gs { return [expr {[{*}$v cgs] - [{*}$v cgso]}] }
        dg { return [expr {[{*}$v cdg] - [{*}$v cgdo]}] }
        dd { return [expr {[{*}$v cdd] + [{*}$v cgdo] + [{*}$v capbd]}] }
        ds { return [{*}$v cds] }
        sg { return [expr {[{*}$v csg] - [{*}$v cgso]}] }
        sd { return [{*}$v csd] }
        ss { return [expr {[{*}$v css] + [{*}$v cgso] + [{*}$v capbs]}] }
    }
    error "view: no terminal pair $a$b"
}

# channel conductance in S, and whether it conducts
proc strand::view::channel {where values dev} {
    variable conducts
    set g [value $where $values $dev gds]
    return [list $g [expr {$g >= $conducts}]]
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
        state $state cell $cell net $net lumped [lrange $view 1 end] channels $channels dropped $dropped]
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
