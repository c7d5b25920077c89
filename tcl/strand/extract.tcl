package require Tcl 8.6

namespace eval strand::extract {
    # output folder under build by mode
    variable folders {rc rc c rc_c}

    # A signal net's capacitance, and each coupling between two signal nets, must lie within
    # this share or this floor of the C-only extraction's, whichever is larger.
    variable share 0.01
    variable floor 0.01e-15

    # Magic's substrate net, to which extresist moves each net's capacitance
    variable substrate VNB
}

# Extract each cell of CELLS from the kit's layout with Magic, one run folder a cell, and write
# build/rc/<cell>.spice (build/rc_c for -mode c). Magic takes about half a second a cell, so
# the cells run one after another. Returns a dict from cell to its file and counts. Every cell
# is tried, and a failure names each cell that failed (error code STRAND CELLS).
proc strand::extract::run {cells args} {
    variable folders
    set opts [dict create -mode rc]
    foreach {key value} $args {
        if {![dict exists $opts $key]} { error "extract: unknown option $key" }
        dict set opts $key $value
    }
    set mode [dict get $opts -mode]
    if {![dict exists $folders $mode]} { error "extract: mode must be rc or c, not '$mode'" }
    set paths [strand::corner::kit]
    set out [file join [strand::root] build [dict get $folders $mode]]
    file mkdir $out

    set results [dict create]
    set failed [dict create]
    foreach cell $cells {
        set cell [fullname $cell [dict get $paths name]]
        if {[catch {one $cell $mode $paths $out} res]} {
            # Remove the netlist of an earlier run, which no longer stands for this layout.
            file delete [file join $out $cell.spice]
            dict set failed $cell $res
        } else {
            dict set results $cell $res
        }
    }
    if {[dict size $failed] > 0} {
        set lines [lmap {cell msg} $failed {string cat "extract: " $msg}]
        error [join $lines \n] "" [list STRAND CELLS $failed]
    }
    return $results
}

proc strand::extract::fullname {cell kit} {
    if {[string match *__* $cell]} { return $cell }
    return ${kit}__$cell
}

proc strand::extract::write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# one cell in its run folder
proc strand::extract::one {cell mode paths out} {
    set mag [file join [dict get $paths root] libs.ref [dict get $paths name] mag $cell.mag]
    if {![file isfile $mag]} { error "$cell: the kit has no layout $mag" }
    set rcfile [file join [dict get $paths root] libs.tech magic sky130A.magicrc]
    if {![file isfile $rcfile]} { error "$cell: no Magic setup $rcfile" }

    # fresh run folder
    set dir [file join $out run $cell]
    file delete -force $dir
    file mkdir $dir
    set resist [expr {$mode eq "rc" ? 1 : 0}]
    set capacitance [expr {$resist ? "$cell.c.spice" : "$cell.spice"}]
    write [file join $dir extract.tcl] [strand::runner::fill extract magic rc_extract.tcl \
        [dict create MAG $mag OUT $cell.spice CAPACITANCE $capacitance RESIST $resist]]

    # Magic reads commands from stdin once its script ends or stops on an error, so stdin is
    # empty to make it exit rather than wait.
    set log [file join $dir magic.log]
    set t0 [clock milliseconds]
    set here [pwd]
    cd $dir
    try {
        set code [catch {exec magic -dnull -noconsole -rcfile $rcfile extract.tcl >& magic.log < /dev/null} msg opts]
    } finally {
        cd $here
    }
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$code} {
        set errorcode [dict get $opts -errorcode]
        if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
            error "$cell: Magic exited with status [lindex $errorcode 2] (log $log)"
        }
        error "$cell: Magic did not run: $msg"
    }

    # A script error stops the script but not Magic, which then exits 0.
    set f [open $log]; set logtext [::read $f]; close $f
    if {[regexp -line {^Error parsing .*$} $logtext line]} { error "$cell: Magic: $line (log $log)" }
    set texts [dict create]
    foreach name [lsort -unique [list $cell.spice $capacitance]] {
        set spice [file join $dir $name]
        if {![file isfile $spice]} { error "$cell: Magic wrote no netlist $name (log $log)" }
        set f [open $spice]; set text [::read $f]; close $f
        if {![regexp -line -nocase {^\.subckt\s+(\S+)} $text -> subckt] || $subckt ne $cell} {
            error "$cell: Magic wrote no subckt $cell in $name (log $log)"
        }
        dict set texts $name $text
    }
    set text [dict get $texts $cell.spice]
    if {$resist} {
        set rails [dict keys [dict get [strand::netlist::read $cell [dict get $paths spice]] pg]]
        set text [place $cell $text [dict get $texts $capacitance] $rails]
        set text [terminals_once $text]
    }

    # check, then write and rename
    set final [file join $out $cell.spice]
    set temporary $final.[pid].tmp
    write $temporary [canonical $text]
    if {[catch {
        set counts [check $cell $temporary [dict get $paths spice]]
        if {$resist} { capacitance $cell $temporary [file join $dir $capacitance] $rails }
    } msg]} {
        file delete $temporary
        error $msg
    }
    file rename -force $temporary $final
    return [dict merge [dict create cell $cell mode $mode file $final seconds $seconds] $counts]
}

# Magic writes the capacitors in an order that changes from run to run. Sort them and number
# them afresh, so that one layout always gives one text and the deck cache keys hold.
proc strand::extract::canonical {text} {
    set kept {}
    set caps {}
    set at -1
    foreach line [split $text \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
            if {$at < 0} { set at [llength $kept] }
            lappend caps [list $a $b $value]
            continue
        }
        lappend kept $line
    }
    if {$at < 0} { return $text }
    set numbered {}
    set n 0
    foreach c [lsort $caps] {
        lappend numbered "C$n [join $c { }]"
        incr n
    }
    return [join [linsert $kept $at {*}$numbered] \n]
}

# extresist adds each coupling capacitor to the capacitance of both nets' resistor-network nodes,
# as capacitance to the substrate, and ext2spice still writes the coupling capacitor where a net
# keeps its name, so the RC netlist counts it twice. A coupling to a net that extresist renames
# survives only as capacitance to the substrate (Magic's issue 550). The RC netlist's capacitors
# are therefore replaced by those of the C-only netlist of the same run. A net's capacitance to
# the substrate, and a signal net's to any rail, is spread over its nodes in the shares that
# extresist gave them. Every other capacitor joins the node that carries each net's name or, for
# a renamed net, its node with the largest share.
proc strand::extract::place {cell rctext ctext rails} {
    variable substrate
    set rc [strand::rc::parse $rctext "$cell RC netlist"]
    set conly [strand::rc::parse $ctext "$cell C-only netlist"]
    if {$substrate ni [dict get $rc ports]} { error "$cell: the substrate $substrate is not a port" }

    # nodes of each net
    set nodes [dict create]
    foreach p [dict get $rc ports] { dict set nodes [net $p] $p 1 }
    foreach d [dict get $rc devices] {
        foreach node [lindex $d 1] { dict set nodes [net $node] $node 1 }
    }
    foreach element [concat [dict get $rc resistors] [dict get $rc capacitors]] {
        foreach node [lrange $element 1 2] { dict set nodes [net $node] $node 1 }
    }

    # each node's share of its net
    set shares [dict create]
    foreach c [dict get $rc capacitors] {
        lassign $c name a b value
        if {[net $b] eq $substrate} {
            set node $a
        } elseif {[net $a] eq $substrate} {
            set node $b
        } else continue
        if {[net $node] eq $substrate} continue
        set key [list [net $node] $node]
        add shares $key $value
    }
    set spread [dict create]
    dict for {key value} $shares {
        lassign $key n node
        dict lappend spread $n $node $value
    }

    # the node that holds a net's capacitors
    set anchors [dict create]
    dict for {n members} $nodes {
        set members [dict keys $members]
        foreach name [list $n $n#] {
            if {$name in $members} { dict set anchors $n $name; break }
        }
        if {[dict exists $anchors $n]} continue
        if {[dict exists $spread $n]} {
            set best ""
            foreach {node value} [dict get $spread $n] {
                if {$best eq "" || $value > $most || ($value == $most && [string compare $node $best] < 0)} {
                    set best $node
                    set most $value
                }
            }
            dict set anchors $n $best
        } elseif {[llength $members] == 1} {
            dict set anchors $n [lindex $members 0]
        }
    }

    # the C-only capacitors on those nodes
    set caps {}
    foreach c [dict get $conly capacitors] {
        lassign $c name a b value
        if {$value == 0} continue
        set ends [list [net $a] [net $b]]
        foreach n $ends {
            if {![dict exists $anchors $n]} {
                error "$cell: net $n of the C-only netlist has no node in the RC netlist to hold capacitor $name"
            }
        }
        lassign $ends na nb
        if {$na eq $nb} { error "$cell: capacitor $name of the C-only netlist joins net $na to itself" }
        if {$na eq $substrate} {
            set other $nb
        } elseif {$nb eq $substrate} {
            set other $na
        } elseif {($na in $rails) != ($nb in $rails)} {
            set other [expr {$na in $rails ? $nb : $na}]
        } else {
            set other ""
        }
        if {$other ne "" && [dict exists $spread $other]} {
            set total [tcl::mathop::+ {*}[dict values [dict get $spread $other]]]
            set end [dict get $anchors [expr {$other eq $na ? $nb : $na}]]
            foreach {node share} [dict get $spread $other] {
                lappend caps [list $node $end [farads [expr {$value * $share / $total}]]]
            }
        } else {
            lappend caps [list [dict get $anchors $na] [dict get $anchors $nb] [farads $value]]
        }
    }

    # the RC netlist with its capacitors replaced
    set kept {}
    set at -1
    foreach line [split $rctext \n] {
        if {[regexp {^C\S*\s} $line]} {
            if {$at < 0} { set at [llength $kept] }
            continue
        }
        lappend kept $line
    }
    if {$at < 0} { set at [lsearch -regexp $kept {^\.ends}] }
    set numbered {}
    set n 0
    foreach c $caps { lappend numbered "C$n [join $c { }]" ; incr n }
    return [join [linsert $kept $at {*}$numbered] \n]
}

# The kit's nfet_01v8 and pfet_01v8_hvt wrappers default nrs and nrd to 0.14/w squares, so that
# the model adds the resistance of the source and drain diffusion and contacts. The RC extraction
# holds that path already, so each transistor card of it gets nrs=0 and nrd=0 in place of any it
# carries, a continued card joined onto one line.
proc strand::extract::terminals_once {text} {
    set out {}
    foreach pair [strand::netlist::logical_lines $text] {
        set line [lindex $pair 1]
        if {[regexp -nocase {^X\S*\s.*\ysky130_fd_pr__(special_)?[np]fet_\S*(\s|$)} $line]} {
            set tokens [lsearch -all -inline -not -regexp [regexp -all -inline {\S+} $line] {(?i)^nr[sd]=}]
            set line [join [concat $tokens nrs=0 nrd=0]]
        }
        lappend out $line
    }
    return [join $out \n]
}

# a capacitance in farads as ext2spice writes it, in fF
proc strand::extract::farads {value} {
    return [format %.6gf [expr {$value * 1e15}]]
}

# Magic names the nodes of a net's resistance network NET.t1, NET.n7, and the C-only extraction
# and the kit's netlist name internal nets a_393_47#. A node's net is the name before the first
# dot, without the #.
proc strand::extract::net {node} {
    return [string trimright [lindex [split $node .] 0] #]
}

# read an extracted subckt: ports, devices, resistors and capacitors
proc strand::extract::read {cell file} {
    if {![file readable $file]} { error "$cell: $file cannot be read" }
    set f [open $file]; set text [::read $f]; close $f

    set ports ""
    set devices {}
    set resistors {}
    set capacitors {}
    set inside 0
    foreach l [strand::netlist::logical_lines $text] {
        lassign $l n line
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set tok [regexp -inline -all {\S+} $t]
        set where "$cell: $file:$n"
        if {!$inside} {
            if {[string tolower [lindex $tok 0]] eq ".subckt" && [lindex $tok 1] eq $cell} {
                set ports [lrange $tok 2 end]
                set inside 1
            }
            continue
        }
        if {[string tolower [lindex $tok 0]] eq ".ends"} { set inside 2; break }
        set name [lindex $tok 0]
        switch -- [string toupper [string index $name 0]] {
            X {
                # d g s b model, then parameters
                set k [lsearch -glob [lrange $tok 1 end] *=*]
                if {$k != 5} { error "$where: device $name: not four nodes and a model" }
                lassign [lrange $tok 1 5] d g s b model
                set dev [dict create name $name model $model d $d g $g s $s b $b]
                foreach p [lrange $tok 6 end] {
                    if {![regexp {^([A-Za-z_]+)=(\S+)$} $p -> key value]} { error "$where: device $name: parameter '$p'" }
                    set key [string tolower $key]
                    if {$key in {w l}} { dict set dev $key [strand::netlist::number $value] }
                }
                foreach key {w l} {
                    if {![dict exists $dev $key]} { error "$where: device $name: no $key=" }
                }
                lappend devices $dev
            }
            R - C {
                if {[llength $tok] != 4} { error "$where: element $name: not two nodes and a value" }
                lassign $tok name a b value
                set element [dict create name $name a $a b $b value [strand::netlist::number $value]]
                if {[string toupper [string index $name 0]] eq "R"} {
                    lappend resistors $element
                } else {
                    lappend capacitors $element
                }
            }
            default { error "$where: element $name: only X, R and C lines are expected" }
        }
    }
    if {$inside == 0} { error "$cell: $file has no subckt $cell" }
    if {$inside == 1} { error "$cell: $file: subckt $cell has no .ends" }
    return [dict create ports $ports devices $devices resistors $resistors capacitors $capacitors]
}

# Check an extracted netlist against the kit's netlist and count its elements.
# Netgen's LVS with the kit's setup counts the R and C elements as devices, so it fails every
# extraction that has them, and the resistors split each net into its nodes. The devices are
# compared here instead, each node collapsed to its net.
proc strand::extract::check {cell file {kitfile ""}} {
    set paths [strand::corner::kit]
    set cell [fullname $cell [dict get $paths name]]
    if {$kitfile eq ""} { set kitfile [dict get $paths spice] }
    set kit [strand::netlist::read $cell $kitfile]
    set extracted [read $cell $file]

    # port order
    if {[dict get $extracted ports] ne [dict get $kit ports]} {
        error "$cell: port order [dict get $extracted ports] differs from the kit's [dict get $kit ports]"
    }

    # resistors stay inside their nets
    foreach r [dict get $extracted resistors] {
        set a [net [dict get $r a]]
        set b [net [dict get $r b]]
        if {$a ne $b} { error "$cell: resistor [dict get $r name] joins two nets, $a and $b" }
    }

    compare $cell [dict get $extracted devices] [dict get $kit devices]

    # capacitor classes
    set rails [dict keys [dict get $kit pg]]
    set classes [dict create signal_rail 0 signal_signal 0 rail_rail 0]
    foreach c [dict get $extracted capacitors] {
        set ends [list [net [dict get $c a]] [net [dict get $c b]]]
        if {"0" in $ends} { error "$cell: capacitor [dict get $c name] goes to ground" }
        switch [llength [lmap e $ends {expr {$e in $rails ? $e : [continue]}}]] {
            0 { dict incr classes signal_signal }
            1 { dict incr classes signal_rail }
            2 { dict incr classes rail_rail }
        }
    }
    return [dict merge [dict create devices [llength [dict get $extracted devices]] \
        resistors [llength [dict get $extracted resistors]] \
        capacitors [llength [dict get $extracted capacitors]]] $classes]
}

# a device by model, W and L to 1e-6 um, its channel's nets unordered, gate and bulk
proc strand::extract::key {dev} {
    set channel [lsort [list [net [dict get $dev d]] [net [dict get $dev s]]]]
    return [list [dict get $dev model] [format %.6f [dict get $dev w]] [format %.6f [dict get $dev l]] \
        $channel [net [dict get $dev g]] [net [dict get $dev b]]]
}

proc strand::extract::describe {key} {
    lassign $key model w l channel g b
    return [format "%s w=%g l=%g between %s, gate %s, bulk %s" $model $w $l [join $channel { and }] $g $b]
}

# match the devices as multisets and name the first that has no partner
proc strand::extract::compare {cell extracted kit} {
    set pool [dict create]
    foreach dev $kit { dict lappend pool [key $dev] [dict get $dev name] }
    foreach dev $extracted {
        set k [key $dev]
        if {![dict exists $pool $k] || [llength [dict get $pool $k]] == 0} {
            error "$cell: extracted device [dict get $dev name] ([describe $k]) has no match in the kit's netlist"
        }
        dict set pool $k [lrange [dict get $pool $k] 1 end]
    }
    dict for {k names} $pool {
        if {[llength $names] > 0} {
            error "$cell: the kit's device [lindex $names 0] ([describe $k]) has no match in the extraction"
        }
    }
}

# add VALUE to KEY of the caller's dict NAME
proc strand::extract::add {name key value} {
    upvar 1 $name d
    if {[dict exists $d $key]} { set value [expr {[dict get $d $key] + $value}] }
    dict set d $key $value
}

# Each signal net's capacitance (coupling and to rails, summed) and each coupling between two
# signal nets, from a parsed netlist. Capacitors of zero value are left out, since ext2spice
# writes them at cthresh 0.
proc strand::extract::capacitance_totals {parsed rails} {
    set nets [dict create]
    set pairs [dict create]
    foreach c [dict get $parsed capacitors] {
        lassign $c name a b value
        if {$value == 0} continue
        set ends [list [net $a] [net $b]]
        set signals [lmap e $ends {expr {$e in $rails ? [continue] : $e}}]
        foreach e $signals { add nets $e $value }
        if {[llength $signals] == 2 && [lindex $signals 0] ne [lindex $signals 1]} {
            add pairs [lsort $signals] $value
        }
    }
    return [dict create nets $nets pairs $pairs]
}

# Compare the capacitance of an RC extraction with the C-only extraction of the same layout:
# each signal net's total and each coupling between two signal nets, present as coupling, within
# the share or the floor. RAILS defaults to the kit cell's pg pins. Fails naming every net and
# pair that misses. Returns the counts.
proc strand::extract::capacitance {cell rcfile cfile {rails ""}} {
    variable share
    variable floor
    set paths [strand::corner::kit]
    set cell [fullname $cell [dict get $paths name]]
    if {$rails eq ""} { set rails [dict keys [dict get [strand::netlist::read $cell [dict get $paths spice]] pg]] }
    set rc [capacitance_totals [strand::rc::read $rcfile] $rails]
    set conly [capacitance_totals [strand::rc::read $cfile] $rails]

    set misses {}
    foreach {kind label} {nets "net" pairs "coupling"} {
        set want [dict get $conly $kind]
        set have [dict get $rc $kind]
        foreach key [lsort -unique [concat [dict keys $want] [dict keys $have]]] {
            set c [expr {[dict exists $want $key] ? [dict get $want $key] : 0.0}]
            set r [expr {[dict exists $have $key] ? [dict get $have $key] : 0.0}]
            set bound [expr {max($share * $c, $floor)}]
            if {abs($r - $c) > $bound} {
                lappend misses [format "%s %s: %.4f fF in the RC extraction against %.4f fF in the C-only one" \
                    $label [join $key " to "] [expr {$r * 1e15}] [expr {$c * 1e15}]]
            }
        }
    }
    if {[llength $misses] > 0} {
        error "$cell: [join $misses "; "]" "" [list STRAND CAPACITANCE $misses]
    }
    return [dict create nets [dict size [dict get $conly nets]] pairs [dict size [dict get $conly pairs]]]
}
