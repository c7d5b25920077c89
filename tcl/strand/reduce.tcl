package require Tcl 8.6

namespace eval strand::reduce {}

# The extraction of CELL, from build/rc or from FILE, failing with the cell's name.
proc strand::reduce::load {cell {file ""}} {
    if {$file eq ""} {
        set cell [strand::extract::fullname $cell [dict get [strand::corner::kit] name]]
        set file [file join [strand::root] build rc $cell.spice]
    }
    if {![file readable $file]} {
        error "reduce: $cell: no extraction $file (run bin/strand-scout extract first)"
    }
    if {[catch {strand::view::load $cell $file} loaded]} { error "reduce: $cell: $loaded" }
    return $loaded
}

# a loaded extraction as it is, or a cell's loaded
proc strand::reduce::loaded {cell {file ""}} {
    if {![catch {dict exists $cell parsed} given] && $given} { return $cell }
    return [load $cell $file]
}

# the record of a signal net
proc strand::reduce::record {loaded net} {
    set cell [dict get $loaded cell]
    if {![dict exists $loaded nets nets $net]} { error "reduce: $cell: no net $net" }
    set record [dict get $loaded nets nets $net]
    if {[dict get $record rail]} { error "reduce: $cell: net $net is a rail, which is kept as extracted" }
    return $record
}

# Why a net is kept as extracted, or "" when it can be reduced.
proc strand::reduce::kept {loaded net} {
    set record [record $loaded $net]
    if {[llength [dict get $record resistors]] == 0} { return "it has no resistor" }
    if {[llength [dict get $record internal]] == 0} { return "all its nodes are ports" }
    return ""
}

# The multiport view of NET as a strandnum network: the net's extracted nodes in rc.tcl's order,
# its resistors in kOhm, its capacitance to the rails in fF at its nodes, and its ports, the pin
# first and then every device terminal. Coupling to other signal nets is left outside. LOADED is
# a loaded extraction or a cell name, with FILE for an extraction other than build/rc.
proc strand::reduce::multiport {loaded net {file ""}} {
    set loaded [loaded $loaded $file]
    set record [record $loaded $net]

    set index [dict create]
    foreach node [dict get $record nodes] { dict set index $node [dict size $index] }
    set resistors [lmap r [dict get $record resistors] {
        lassign $r n1 n2 ohms
        list [dict get $index $n1] [dict get $index $n2] [expr {$ohms / 1000.0}]
    }]
    set caps {}
    dict for {node farads} [dict get $record grounded] {
        lappend caps [list [dict get $index $node] [expr {$farads * 1e15}]]
    }
    set ports [lmap node [dict get $record ports] { dict get $index $node }]

    return [dict create name "[dict get $loaded cell] $net" nodes [dict size $index] \
        resistors $resistors caps $caps ports $ports \
        cell [dict get $loaded cell] net $net named [dict get $record nodes] pins [dict get $record ports]]
}

# PRIMA on a multiport network with q = K p columns, p its ports. q stops at the MNA system's
# size, nodes plus ports, where the model is the net itself; the result then says full 1.
proc strand::reduce::model {network k} {
    strand::realise::load_package
    set name [dict get $network name]
    if {![string is entier -strict $k] || $k < 1} { error "reduce: $name: the order k = '$k' is not a whole number of at least 1" }
    set p [llength [dict get $network ports]]
    set size [expr {[dict get $network nodes] + $p}]
    set asked [expr {min($k * $p, $size)}]
    set model [strandnum::prima $network $asked]

    dict set model name $name
    dict set model k $k
    dict set model p $p
    dict set model size $size
    dict set model full [expr {[dict get $model q] == $size}]
    foreach key {cell net pins} {
        if {[dict exists $network $key]} { dict set model $key [dict get $network $key] }
    }
    return $model
}

# name of a net's realised subckt
proc strand::reduce::subckt_name {cell net q} {
    return ${cell}__${net}__q$q
}

# Models of the nets in ORDERS (net -> k) that can be reduced, and the reason each other net
# named is kept. MODELS holds models made before, by net.
proc strand::reduce::plan {loaded orders {models {}}} {
    set made [dict create]
    set kept [dict create]
    dict for {net k} $orders {
        set why [kept $loaded $net]
        if {$why ne ""} {
            dict set kept $net $why
            continue
        }
        if {[dict exists $models $net]} {
            dict set made $net [dict get $models $net]
        } else {
            dict set made $net [model [multiport $loaded $net] $k]
        }
    }
    return [dict create models $made kept $kept]
}

# every signal net at order K, of which plan keeps those that cannot be reduced
proc strand::reduce::orders {loaded k} {
    set out [dict create]
    dict for {net record} [dict get $loaded nets nets] {
        if {![dict get $record rail]} { dict set out $net $k }
    }
    return $out
}

# element cards of the extraction as written, by name, continuation lines joined
proc strand::reduce::cards {file} {
    set f [open $file]
    set text [read $f]
    close $f
    set out [dict create]
    set inside 0
    foreach pair [strand::netlist::logical_lines $text] {
        set t [string trim [lindex $pair 1]]
        if {[lindex $pair 0] == 1 || $t eq "" || [string index $t 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\M} $t]} { set inside 1; continue }
        if {[regexp -nocase {^\.ends\M} $t]} { set inside 0; continue }
        if {$inside} { dict set out [lindex $t 0] [regexp -all -inline {\S+} $t] }
    }
    return $out
}

# a file's path from the project root when it lies inside, so that no absolute path is written
proc strand::reduce::shown {file} {
    set root [file split [strand::root]]
    set parts [file split [file normalize $file]]
    if {[lrange $parts 0 [expr {[llength $root] - 1}]] eq $root} {
        return [file join {*}[lrange $parts [llength $root] end]]
    }
    return $file
}

# Build the reduced netlist of CELL with each net of ORDERS (net -> k) realised. Options:
# -netlist FILE for an extraction other than build/rc/<cell>.spice, -command TEXT naming the
# command in the header, -models DICT with models made before (net -> model). Returns a dict of
# cell, text, models and kept (net -> reason).
proc strand::reduce::build {cell orders args} {
    set opts [dict create -netlist "" -command "strand::reduce::netlist" -models {}]
    if {[llength $args] % 2} { error "reduce: option [lindex $args end] has no value" }
    foreach {key value} $args {
        if {![dict exists $opts $key]} { error "reduce: unknown option $key (only [join [dict keys $opts] {, }])" }
        dict set opts $key $value
    }
    set loaded [loaded $cell [dict get $opts -netlist]]
    set cell [dict get $loaded cell]
    if {[catch {dict size $orders}]} { error "reduce: $cell: the orders are not a dict of net and k: $orders" }
    set plan [plan $loaded $orders [dict get $opts -models]]
    set models [dict get $plan models]
    set nets [dict get $loaded nets nets]
    set cards [cards [dict get $loaded file]]
    set card [list apply {{cards name} {
        if {![dict exists $cards $name]} { error "reduce: element $name of the extraction has no card" }
        return [join [dict get $cards $name]]
    }} $cards]

    # header
    set lines [list "* $cell reduced netlist, generated by strand-scout" \
        "* Generated by `[dict get $opts -command]` from [shown [dict get $loaded file]]; do not edit." \
        "* Each reduced net is a PRIMA model of q states realised as the subckt below, on its ports."]
    dict for {net record} $nets {
        if {[dict get $record rail]} continue
        if {[dict exists $models $net]} {
            set model [dict get $models $net]
            lappend lines [format "* net %s: %d nodes, %d ports, k = %d, q = %d%s" $net \
                [llength [dict get $record nodes]] [dict get $model p] [dict get $model k] [dict get $model q] \
                [expr {[dict get $model full] ? " (full size)" : ""}]]
        } elseif {[dict exists $plan kept $net]} {
            lappend lines "* net $net kept as extracted: [dict get $plan kept $net]"
        } else {
            lappend lines "* net $net kept as extracted: not among the nets to reduce"
        }
    }

    # realised nets
    set subckts [dict create]
    dict for {net model} $models {
        set name [subckt_name $cell $net [dict get $model q]]
        dict set subckts $net $name
        lappend lines "" [strand::realise::subckt $model $name]
    }

    # the cell, ports in the extraction's order
    lappend lines "" ".subckt $cell [join [dict get $loaded parsed ports]]"
    foreach dev [dict get $loaded parsed devices] { lappend lines [{*}$card [lindex $dev 0]] }
    foreach r [dict get $loaded parsed resistors] {
        if {[dict exists $models [strand::rc::net_of [lindex $r 1]]]} continue
        lappend lines [{*}$card [lindex $r 0]]
    }

    # Capacitors stay as extracted, but for those to a rail from a reduced net, which its model
    # holds, and for the coupling ends on a reduced net's internal nodes, which move to its port.
    set moved [dict create]
    foreach c [dict get $loaded nets coupling] { dict set moved [lindex $c 0] [lrange $c 1 2] }
    foreach c [dict get $loaded parsed capacitors] {
        lassign $c name n1 n2
        set rail 0
        set inside 0
        foreach node [list $n1 $n2] {
            set net [strand::rc::net_of $node]
            if {[dict get $nets $net rail]} { incr rail; continue }
            if {[dict exists $models $net]} { incr inside }
        }
        if {$rail == 1 && $inside == 1} continue
        if {$rail == 0 && $inside > 0} {
            set tokens [dict get $cards $name]
            set changed 0
            foreach k {1 2} node [list $n1 $n2] port [dict get $moved $name] {
                set net [strand::rc::net_of $node]
                if {[dict exists $models $net] && $node ni [dict get $nets $net ports]} {
                    lset tokens $k $port
                    incr changed
                }
            }
            if {$changed} {
                lappend lines "* $name extracted as $n1 $n2, with each end inside a reduced net moved to its nearest port" [join $tokens]
                continue
            }
        }
        lappend lines [{*}$card $name]
    }

    # instances
    dict for {net model} $models {
        lappend lines "Xr_$net [join [dict get $model pins]] [dict get $subckts $net]"
    }
    lappend lines ".ends"
    return [dict create cell $cell text "[join $lines \n]\n" models $models kept [dict get $plan kept]]
}

# The text of CELL's reduced netlist; options as for build.
proc strand::reduce::netlist {cell orders args} {
    return [dict get [build $cell $orders {*}$args] text]
}

# Write build/reduced/<cell>.spice and return its path; options as for build.
proc strand::reduce::write {cell orders args} {
    set built [build $cell $orders {*}$args]
    set dir [file join [strand::root] build reduced]
    file mkdir $dir
    set path [file join $dir [dict get $built cell].spice]
    set f [open $path.[pid].tmp w]
    puts -nonewline $f [dict get $built text]
    close $f
    file rename -force $path.[pid].tmp $path
    return $path
}

# Reduce every net of each cell that can be reduced at order K, check every realisation by its
# AC run and write build/reduced/<cell>.spice. COMMAND is named in each file's header. Returns
# cell -> {file PATH nets {net {nodes p k q full worst at_ghz frequencies}} kept {net reason}}.
proc strand::reduce::cells {cells k command} {
    set plans [dict create]
    set models [dict create]
    foreach cell $cells {
        set loaded [load $cell]
        set cell [dict get $loaded cell]
        set plan [plan $loaded [orders $loaded $k]]
        dict set plan loaded $loaded
        dict set plans $cell $plan
        dict for {net model} [dict get $plan models] {
            dict set models [subckt_name $cell $net [dict get $model q]] $model
        }
    }
    set checked [strand::realise::checks $models]

    set out [dict create]
    dict for {cell plan} $plans {
        set loaded [dict get $plan loaded]
        set nets [dict create]
        dict for {net model} [dict get $plan models] {
            lassign [dict get $checked [subckt_name $cell $net [dict get $model q]]] worst at frequencies
            dict set nets $net [dict create nodes [llength [dict get $loaded nets nets $net nodes]] \
                p [dict get $model p] k $k q [dict get $model q] full [dict get $model full] \
                worst $worst at_ghz $at frequencies $frequencies]
        }
        set path [write $cell [orders $loaded $k] -netlist [dict get $loaded file] -command $command \
            -models [dict get $plan models]]
        dict set out $cell [dict create file $path nets $nets kept [dict get $plan kept]]
    }
    return $out
}
