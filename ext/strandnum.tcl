namespace eval strandnum {
    namespace export tree_moments mna_moments prima reduced_moments poles min_eig admittance
}

proc strandnum::Fail {name message} {
    return -code error -errorcode [list STRANDNUM $name] "strandnum: $name: $message"
}

# checked values
proc strandnum::Number {name what value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} x]
            || ![expr {abs($x) < Inf}]} {
        Fail $name "$what \"$value\" is not a finite number"
    }
    return $x
}

proc strandnum::Whole {name what value} {
    if {![string is entier -strict $value] || $value < -0x7fffffff || $value > 0x7fffffff} {
        Fail $name "$what \"$value\" is not a whole number"
    }
    return [expr {int($value)}]
}

proc strandnum::Items {name what value} {
    if {[catch {llength $value} count]} { Fail $name "$what is not a list" }
    return $value
}

# the net's name, with a stand-in when there is none to give
proc strandnum::Name {net} {
    if {[catch {dict size $net}]} { Fail unnamed "the network is not a dict" }
    if {![dict exists $net name] || [dict get $net name] eq ""} {
        Fail unnamed "the network has no name"
    }
    return [dict get $net name]
}

# The network dict as the core's arguments: name, nodes, then resistors, shunts and caps as
# flat lists of numbers, then the ports.
proc strandnum::Network {net} {
    set name [Name $net]
    foreach key {nodes ports} {
        if {![dict exists $net $key]} { Fail $name "the net has no $key" }
    }
    set nodes [Whole $name nodes [dict get $net nodes]]

    set flat [dict create resistors {} shunts {} caps {}]
    foreach {key what fields} {resistors resistor {node node kohm} shunts shunt {node mS} caps cap {node fF}} {
        if {![dict exists $net $key]} continue
        foreach item [Items $name $key [dict get $net $key]] {
            if {[catch {llength $item} count] || $count != [llength $fields]} {
                Fail $name "$what \"$item\" is not a list of [join $fields {, }]"
            }
            foreach field $fields value $item {
                if {$field eq "node"} {
                    dict lappend flat $key [Whole $name "the node of $what {$item}" $value]
                } else {
                    dict lappend flat $key [Number $name "the $field of $what {$item}" $value]
                }
            }
        }
    }

    set ports {}
    foreach port [Items $name ports [dict get $net ports]] {
        lappend ports [Whole $name port $port]
    }
    return [list $name $nodes {*}[dict values $flat] $ports]
}

# The reduced model's matrices as flat lists by rows, then q and p.
proc strandnum::Reduced {model} {
    set name reduced
    if {[catch {dict size $model}]} { Fail $name "the reduced model is not a dict" }
    foreach key {G C B} {
        if {![dict exists $model $key]} { Fail $name "the reduced model has no $key" }
    }
    foreach key {G C B} {
        set rows($key) [Items $name $key [dict get $model $key]]
    }
    set q [llength $rows(G)]
    if {$q == 0} { Fail $name "the reduced model is empty" }
    if {[dict exists $model q] && [dict get $model q] != $q} {
        Fail $name "q is [dict get $model q] but G~ has $q rows"
    }
    set p [llength [Items $name "the first row of B" [lindex $rows(B) 0]]]

    set flat {}
    foreach key {G C B} columns [list $q $q $p] {
        if {[llength $rows($key)] != $q} { Fail $name "$key~ has [llength $rows($key)] rows, not $q" }
        set values {}
        foreach row $rows($key) {
            if {[catch {llength $row} count] || $count != $columns} {
                Fail $name "a row of $key~ has not $columns entries: \"$row\""
            }
            foreach value $row { lappend values [Number $name "an entry of $key~" $value] }
        }
        lappend flat $values
    }
    if {$p == 0} { Fail $name "B~ has no column" }
    return [list {*}$flat $q $p]
}

proc strandnum::Frequencies {name ghz} {
    lmap f [Items $name frequencies $ghz] { Number $name "the frequency" $f }
}

proc strandnum::tree_moments {net order} {
    set flat [Network $net]
    core::tree_moments {*}$flat [Whole [lindex $flat 0] order $order]
}

proc strandnum::mna_moments {net order} {
    set flat [Network $net]
    core::mna_moments {*}$flat [Whole [lindex $flat 0] order $order]
}

proc strandnum::prima {net columns} {
    set flat [Network $net]
    core::prima {*}$flat [Whole [lindex $flat 0] q $columns]
}

proc strandnum::reduced_moments {model order} {
    core::reduced_moments {*}[Reduced $model] [Whole reduced order $order]
}

proc strandnum::poles {model} {
    core::poles {*}[Reduced $model]
}

proc strandnum::min_eig {model} {
    core::min_eig {*}[Reduced $model]
}

# a network dict has nodes, a reduced model G
proc strandnum::admittance {model ghz} {
    if {![catch {dict exists $model G} reduced] && $reduced} {
        return [core::reduced_admittance {*}[Reduced $model] [Frequencies reduced $ghz]]
    }
    set flat [Network $model]
    core::admittance {*}$flat [Frequencies [lindex $flat 0] $ghz]
}
