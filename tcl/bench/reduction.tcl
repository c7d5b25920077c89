namespace eval strand::reduction {
    # PRIMA columns on a driving-point view. One port, so the model matches the moments y0 to
    # y3, and these are the orders compared.
    variable columns 4

    # A matched moment must agree with the reference within this share of itself.
    variable tolerance 1e-6

    # A moment that vanishes, such as y0 of a net with no path to a rail, is compared with its
    # natural size y1 tau^(k-1), tau = |y2 / y1|, times this floor, since a relative difference
    # to zero is not defined. Sparse LU leaves such a y0 near 1e-13 of its natural size. Three
    # decades under the natural size, the floor changes nothing for a moment that does not
    # nearly vanish.
    variable floor 1e-3
}

proc strand::reduction::load_package {} {
    set dir [file join [strand::root] build ext]
    if {$dir ni $::auto_path} { lappend ::auto_path $dir }
    if {[catch {package require strandnum} res]} {
        error "reduction: the package strandnum cannot be loaded from $dir (make ext): $res"
    }
}

# pins that reach gates only
proc strand::reduction::inputs {loaded} {
    set channel [dict create]
    foreach dev [dict get $loaded parsed devices] {
        lassign [lindex $dev 1] d g s
        dict set channel [strand::rc::net_of $d] 1
        dict set channel [strand::rc::net_of $s] 1
    }
    set out {}
    foreach pin [dict get $loaded parsed ports] {
        if {$pin in $strand::corner::rails || [dict exists $channel $pin]} continue
        lappend out $pin
    }
    return $out
}

# Views of a cell as {pin state} pairs. Every pin is viewed with all inputs low. A three-state
# output is viewed too in each state that disables it, held low, since with its driver off
# nothing else gives it a DC level. THREE maps such an output to its three_state expression.
proc strand::reduction::views {loaded three} {
    set inputs [inputs $loaded]
    set base [dict create]
    foreach pin $inputs { dict set base $pin 0 }
    set out {}
    foreach pin [dict get $loaded parsed ports] {
        if {$pin in $strand::corner::rails} continue
        if {[dict exists $three $pin]} {
            set disabling 0
            set n [llength $inputs]
            for {set v 0} {$v < (1 << $n)} {incr v} {
                set state [dict create]
                set k 0
                foreach in $inputs { dict set state $in [expr {($v >> ($n - 1 - $k)) & 1}]; incr k }
                if {![strand::function::evaluate [dict get $three $pin] $state]} continue
                incr disabling
                lappend out [list $pin [dict merge $state [dict create $pin 0]]]
            }
            if {$disabling == 0} { error "reduction: [dict get $loaded cell]: no state disables $pin ([dict get $three $pin])" }
            if {![strand::function::evaluate [dict get $three $pin] $base]} { lappend out [list $pin $base] }
            continue
        }
        lappend out [list $pin $base]
    }
    return $out
}

# worst share of the tolerance over the orders compared, and the order where it lies
proc strand::reduction::compare {reference reduced} {
    variable tolerance
    variable floor
    if {[llength $reference] != [llength $reduced]} {
        error "reduction: [llength $reference] reference moments against [llength $reduced] reduced"
    }
    foreach y [concat $reference $reduced] {
        if {![string is double -strict $y] || [catch {expr {abs($y) < Inf}} finite] || !$finite} {
            error "reduction: moment '$y' is not a finite number"
        }
    }
    # natural size from either side, so that a reference that lost its moments still compares
    set y1 [expr {max(abs([lindex $reference 1]), abs([lindex $reduced 1]))}]
    set y2 [expr {max(abs([lindex $reference 2]), abs([lindex $reduced 2]))}]
    if {$y1 == 0 || $y2 == 0} { error "reduction: y1 and y2 vanish on both sides: $reference against $reduced" }
    set tau [expr {$y2 / $y1}]
    set worst -1.0
    set at -1
    set k 0
    foreach a $reference b $reduced {
        set size [expr {max(abs($a), $floor * $y1 * $tau ** ($k - 1))}]
        set share [expr {abs($b - $a) / ($tolerance * $size)}]
        if {$share > $worst} { set worst $share; set at $k }
        incr k
    }
    return [list $worst $at]
}

# Whether a reduced model is passive: C~ has no negative eigenvalue and no pole lies in the
# closed right half-plane. Returns {passive min_eig {fastest re} {rightmost re}}.
proc strand::reduction::passive {model} {
    set least [strandnum::min_eig $model]
    set poles [strandnum::poles $model]
    set rightmost -Inf
    foreach p $poles { set rightmost [expr {max($rightmost, [lindex $p 0])}] }
    set ok [expr {$least >= 0 && $rightmost < 0}]
    return [list $ok $least $rightmost [llength $poles]]
}

# One view judged: its reference moments by the tree recursion or by sparse LU, PRIMA's reduced
# moments and the reduced model's passivity.
proc strand::reduction::judge {view} {
    variable columns
    set order [expr {$columns - 1}]
    set tree [expr {[dict get $view kind] eq "tree" && ![dict get $view rail]}]
    if {$tree} {
        set reference [strandnum::tree_moments $view $order]
    } else {
        set reference [strandnum::mna_moments $view $order]
    }
    set model [strandnum::prima $view $columns]
    set reduced [strandnum::reduced_moments $model $order]
    lassign [compare $reference $reduced] share at
    lassign [passive $model] ok least rightmost count
    return [dict create method [expr {$tree ? "tree_moments" : "mna_moments"}] reference $reference \
        reduced $reduced share $share order $at passive $ok min_eig $least rightmost $rightmost poles $count \
        q [dict get $model q] clamped [dict get $model clamped]]
}

# three_state expressions of each cell's pins in a Liberty file
proc strand::reduction::three_states {libfile} {
    set lib [strand::bench::read_liberty $libfile]
    set out [dict create]
    foreach cell [strand::bench::items $lib group cell] {
        set cname [lindex $cell 2 0]
        dict set out $cname [dict create]
        foreach pin [strand::bench::items [lindex $cell 3] group pin] {
            set expr [strand::bench::simple [lindex $pin 3] three_state]
            if {$expr ne ""} { dict set out $cname [lindex $pin 2 0] [string trim $expr \"] }
        }
    }
    return $out
}

# The file that holds CELL's subckt alone: NETFILE, one of the files it includes, or a copy of
# the subckt under build/reduction when the file holds other cells too.
proc strand::reduction::cell_file {netfile cell} {
    if {![file readable $netfile]} { error "reduction: $netfile cannot be read" }
    set f [open $netfile]; set text [read $f]; close $f
    set subckts [regexp -all -nocase -line {^\s*\.subckt\s} $text]
    set start [regexp -nocase -line -indices "^\\s*\\.subckt\\s+[string map {. \\.} $cell]\\s" $text at]
    if {$start && $subckts == 1} { return $netfile }
    if {$start} {
        set head [lindex $at 0]
        if {![regexp -nocase -indices -start $head -line {^\s*\.ends(\s.*)?$} $text end]} {
            error "reduction: $netfile: the subckt $cell has no .ends"
        }
        set dir [file join [strand::root] build reduction]
        file mkdir $dir
        set out [file join $dir $cell.spice]
        set f [open $out w]; puts $f "* $cell from $netfile\n[string range $text $head [lindex $end 1]]"; close $f
        return $out
    }
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.include\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s*$} $line -> q1 q2 bare]} continue
        set path [file join [file dirname $netfile] [string cat $q1 $q2 $bare]]
        if {[catch {cell_file $path $cell} found] == 0} { return $found }
    }
    error "reduction: no .subckt $cell in $netfile or the files it includes"
}

# The bench: every view of every cell of the library, one line each, then the figures.
proc strand::reduction::bench {corner libfile netfile} {
    load_package
    set three [three_states $libfile]
    set worst -1.0
    set where ""
    set nonpassive [dict create]
    set count 0
    foreach cell [dict keys $three] {
        set file [expr {$netfile eq "" ? "" : [cell_file $netfile $cell]}]
        set loaded [strand::view::load $cell $file]
        foreach pair [views $loaded [dict get $three $cell]] {
            lassign $pair pin state
            set view [strand::view::driving $cell $pin $state -netlist [dict get $loaded file] -corner [dict get $corner name]]
            set r [judge $view]
            incr count
            set name "$cell $pin \"[strand::view::describe $state]\""
            puts [format "view %s: %s%s, %d nodes, %d channels, %s, moments y0..y%d %s against reduced %s, %.3g of the bound at y%d; C~ least eigenvalue %.3g, %d poles, rightmost %.4g per ps%s" \
                $name [dict get $view kind] [expr {[dict get $view rail] ? " to a rail" : ""}] [dict get $view nodes] \
                [llength [dict get $view channels]] [dict get $r method] [expr {[llength [dict get $r reference]] - 1}] \
                [join [lmap y [dict get $r reference] {format %.6g $y}] ,] [join [lmap y [dict get $r reduced] {format %.6g $y}] ,] \
                [dict get $r share] [dict get $r order] [dict get $r min_eig] [dict get $r poles] [dict get $r rightmost] \
                [expr {[dict get $r passive] ? "" : ", not passive"}]]
            if {[dict get $r share] > $worst} { set worst [dict get $r share]; set where $name }
            if {![dict get $r passive]} { dict set nonpassive "$cell $pin" 1 }
        }
    }
    if {$count == 0} { error "reduction: $libfile gave no view to judge" }
    puts "worst at: $where"
    puts "nets not passive: [expr {[dict size $nonpassive] ? [join [dict keys $nonpassive] {, }] : "none"}]"
    puts [format "views = %d" $count]
    puts [format "moment_worst_share = %.4g" $worst]
    puts [format "nonpassive_nets = %d" [dict size $nonpassive]]
}
