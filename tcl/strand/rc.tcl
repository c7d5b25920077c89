package require Tcl 8.6

namespace eval strand::rc {
    # Ports whose least resistances to a node differ by less than this fraction count as a tie.
    variable tie 1e-9
}

# read a Magic RC extraction from a file
proc strand::rc::read {file} {
    if {![file readable $file]} { error "rc: $file cannot be read" }
    set f [open $file]
    set text [::read $f]
    close $f
    return [parse $text $file]
}

# One subckt of R, C and X cards, as Magic's ext2spice writes it. Line 1 is the title, as in
# any SPICE deck. Every other line is read or the parse fails on it.
proc strand::rc::parse {text {source text}} {
    set cell ""
    set ports {}
    set devices {}
    set resistors {}
    set capacitors {}
    set seen {}
    set state before
    set title ""

    foreach l [strand::netlist::logical_lines $text] {
        lassign $l n line
        set where "rc: $source:$n"
        set t [string trim $line]

        # title
        if {$n == 1} {
            if {[regexp -nocase {^\.subckt\M} $t]} {
                error "$where: line 1 is the title, not a .subckt card: '$t'"
            }
            set title $line
            continue
        }
        if {$t eq "" || [string index $t 0] eq "*"} continue

        # cards outside the subckt
        if {$state ne "inside"} {
            if {$state eq "before" && [regexp -nocase {^\.subckt\s+(\S+)(.*)$} $t -> cell rest]} {
                set ports [regexp -inline -all {\S+} $rest]
                foreach p $ports {
                    if {[string first = $p] >= 0} { error "$where: parameter '$p' on the .subckt card: '$t'" }
                }
                if {[llength [lsort -unique $ports]] != [llength $ports]} {
                    error "$where: a port is named twice: '$t'"
                }
                set state inside
                continue
            }
            if {$state eq "after" && [regexp -nocase {^\.end$} $t]} {
                set state end
                continue
            }
            error "$where: cannot read '$t' outside the subckt"
        }
        if {[regexp -nocase {^\.ends\M} $t]} {
            set state after
            continue
        }

        # element cards
        set tok [regexp -inline -all {\S+} $t]
        set name [lindex $tok 0]
        set letter [string toupper [string index $name 0]]
        if {[dict exists $seen $name]} { error "$where: element '$name' appears twice: '$t'" }
        dict set seen $name 1
        switch -- $letter {
            R - C {
                if {[llength $tok] != 4} {
                    error "$where: cannot read '$t': [expr {$letter eq "R" ? "an R" : "a C"}] card is name, two nodes and a value"
                }
                lassign $tok name n1 n2 value
                if {[catch {strand::netlist::number $value} v]} {
                    error "$where: cannot read '$t': $v"
                }
                if {$letter eq "R"} {
                    if {$v <= 0} { error "$where: cannot read '$t': resistance is not positive" }
                    lappend resistors [list $name $n1 $n2 $v]
                } else {
                    if {$v < 0} { error "$where: cannot read '$t': capacitance is negative" }
                    lappend capacitors [list $name $n1 $n2 $v]
                }
            }
            X {
                set pos {}
                set params {}
                foreach p [lrange $tok 1 end] {
                    if {[string first = $p] < 0} {
                        if {[dict size $params] > 0} {
                            error "$where: cannot read '$t': '$p' follows the parameters"
                        }
                        lappend pos $p
                        continue
                    }
                    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $p -> key value]} {
                        error "$where: cannot read '$t': parameter '$p'"
                    }
                    if {[dict exists $params $key]} { error "$where: cannot read '$t': $key given twice" }
                    dict set params $key $value
                }
                if {[llength $pos] < 3} {
                    error "$where: cannot read '$t': a device needs two nodes and a model"
                }
                lappend devices [list $name [lrange $pos 0 end-1] [lindex $pos end] $params]
            }
            default {
                error "$where: cannot read '$t': element letter '[string index $name 0]' (only R, C and X)"
            }
        }
    }

    if {$state eq "before"} { error "rc: $source: no .subckt" }
    if {$state eq "inside"} { error "rc: $source: subckt $cell has no .ends" }
    return [dict create title $title cell $cell ports $ports devices $devices \
        resistors $resistors capacitors $capacitors]
}

# net name of a node, before its first dot
proc strand::rc::net_of {node} {
    return [lindex [split $node .] 0]
}

# Least resistance from one node to every node of its net, over the net's resistors.
proc strand::rc::distances {adjacent from} {
    set dist [dict create $from 0.0]
    set done {}
    while {1} {
        # nearest node not yet done
        set best ""
        dict for {node d} $dist {
            if {[dict exists $done $node]} continue
            if {$best eq "" || $d < $bestd} { set best $node; set bestd $d }
        }
        if {$best eq ""} break
        dict set done $best 1

        # relax its resistors
        foreach edge [dict get $adjacent $best] {
            lassign $edge other ohms
            set d [expr {$bestd + $ohms}]
            if {![dict exists $dist $other] || $d < [dict get $dist $other]} {
                dict set dist $other $d
            }
        }
    }
    return $dist
}

# The port of a net with the least resistance to a node. In a tie the first port in the
# net's port order wins, which puts the pin first and then the device terminals in card order.
proc strand::rc::nearest_port {record adjacent node} {
    variable tie
    set dist [distances $adjacent $node]
    set best ""
    foreach p [dict get $record ports] {
        set d [dict get $dist $p]
        if {$best eq "" || $d < $bestd * (1.0 - $tie)} { set best $p; set bestd $d }
    }
    return $best
}

# Nets of a parsed extraction. Returns a dict with
#   nets           net -> record
#   grounded       {name node rail farads} for each capacitor from a signal node to a rail
#   coupling       {name node node farads} for each capacitor between two signal nets, ends at ports
#   between_rails  {name node node farads} for each capacitor between two rails
proc strand::rc::nets {parsed {rails {VPWR VGND VPB VNB}}} {
    set cell [dict get $parsed cell]
    set ports [dict get $parsed ports]
    foreach r $rails {
        if {$r ni $ports} { error "rc: cell $cell: rail $r is not a port of the subckt" }
    }

    # nodes of each net, pin first
    set members [dict create]
    set pins [dict create]
    foreach p $ports {
        set net [net_of $p]
        if {$net ne $p} { error "rc: cell $cell: port $p carries a dot in its name" }
        dict set pins $net $p
        dict set members $net $p 1
    }
    set terminals [dict create]
    foreach d [dict get $parsed devices] {
        foreach node [lindex $d 1] {
            dict set members [net_of $node] $node 1
            dict set terminals [net_of $node] $node 1
        }
    }
    foreach r [dict get $parsed resistors] {
        lassign $r name n1 n2
        if {$n1 eq $n2} { error "rc: cell $cell: resistor $name joins node $n1 to itself" }
        if {[net_of $n1] ne [net_of $n2]} {
            error "rc: cell $cell: resistor $name joins nets [net_of $n1] and [net_of $n2]"
        }
        dict set members [net_of $n1] $n1 1
        dict set members [net_of $n1] $n2 1
    }
    foreach c [dict get $parsed capacitors] {
        lassign $c name n1 n2
        if {$n1 eq $n2} { error "rc: cell $cell: capacitor $name joins node $n1 to itself" }
        foreach node [list $n1 $n2] {
            if {$node in {0 gnd GND}} {
                error "rc: cell $cell: capacitor $name ends on the global ground $node"
            }
            dict set members [net_of $node] $node 1
        }
    }

    # a record per net
    set nets [dict create]
    set adjacent [dict create]
    dict for {net nodeset} $members {
        set pin [expr {[dict exists $pins $net] ? [dict get $pins $net] : ""}]
        set portlist [expr {$pin eq "" ? {} : [list $pin]}]
        if {[dict exists $terminals $net]} {
            foreach node [dict keys [dict get $terminals $net]] {
                if {$node ne $pin} { lappend portlist $node }
            }
        }
        if {[llength $portlist] == 0} {
            error "rc: cell $cell: net $net has no port (no pin and no device terminal)"
        }
        set nodes [lsort -dictionary [dict keys $nodeset]]
        set internal [lmap node $nodes { if {$node in $portlist} continue; set node }]
        dict set nets $net [dict create rail [expr {$net in $rails}] pin $pin nodes $nodes \
            ports $portlist internal $internal resistors {} kind "" grounded {} coupling {}]
        dict set adjacent $net [dict create]
        foreach node $nodes { dict set adjacent $net $node {} }
    }

    # resistors of each net
    foreach r [dict get $parsed resistors] {
        lassign $r name n1 n2 ohms
        set net [net_of $n1]
        dict set nets $net resistors [linsert [dict get $nets $net resistors] end [list $n1 $n2 $ohms]]
        set a [dict get $adjacent $net]
        dict lappend a $n1 [list $n2 $ohms]
        dict lappend a $n2 [list $n1 $ohms]
        dict set adjacent $net $a
    }

    # one piece, then tree or mesh
    dict for {net record} $nets {
        set a [dict get $adjacent $net]
        set reached [distances $a [lindex [dict get $record nodes] 0]]
        if {[dict size $reached] < [llength [dict get $record nodes]]} {
            set apart [lmap node [dict get $record nodes] {
                if {[dict exists $reached $node]} continue; set node
            }]
            error "rc: cell $cell: net $net is split by its resistors: [join $apart {, }] cannot reach [lindex [dict get $record nodes] 0]"
        }
        set loops [expr {[llength [dict get $record resistors]] - [llength [dict get $record nodes]] + 1}]
        dict set nets $net kind [expr {$loops == 0 ? "tree" : "mesh"}]
    }

    # capacitors by the nets they join
    set grounded {}
    set coupling {}
    set between_rails {}
    set moved [dict create]
    foreach c [dict get $parsed capacitors] {
        lassign $c name n1 n2 farads
        set net1 [net_of $n1]
        set net2 [net_of $n2]
        set rail1 [dict get $nets $net1 rail]
        set rail2 [dict get $nets $net2 rail]

        # between rails
        if {$rail1 && $rail2} {
            lappend between_rails [list $name $n1 $n2 $farads]
            continue
        }

        # grounded at the signal node
        if {$rail1 || $rail2} {
            if {$rail1} { lassign [list $n2 $n1 $net2] n1 n2 net1 }
            lappend grounded [list $name $n1 $n2 $farads]
            set g [dict get $nets $net1 grounded]
            dict set g $n1 [expr {([dict exists $g $n1] ? [dict get $g $n1] : 0.0) + $farads}]
            dict set nets $net1 grounded $g
            continue
        }

        # A capacitor inside one signal net would be neither grounded nor coupling.
        if {$net1 eq $net2} {
            error "rc: cell $cell: capacitor $name joins $n1 and $n2, both on net $net1"
        }

        # coupling ends on internal nodes move to the nearest port
        set ends {}
        foreach node [list $n1 $n2] net [list $net1 $net2] {
            set record [dict get $nets $net]
            if {$node ni [dict get $record ports]} {
                if {![dict exists $moved $node]} {
                    dict set moved $node [nearest_port $record [dict get $adjacent $net] $node]
                }
                set node [dict get $moved $node]
            }
            lappend ends $node
        }
        lassign $ends p1 p2
        lappend coupling [list $name $p1 $p2 $farads]
        dict set nets $net1 coupling [linsert [dict get $nets $net1 coupling] end [list $p1 $p2 $farads]]
        dict set nets $net2 coupling [linsert [dict get $nets $net2 coupling] end [list $p2 $p1 $farads]]
    }

    return [dict create nets $nets grounded $grounded coupling $coupling between_rails $between_rails]
}
