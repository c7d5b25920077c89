package require Tcl 8.6

namespace eval strand::netlist {
    # scale suffixes as powers of ten
    variable suffix {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15 a -18}
    # Take w and l in SPICE units as um. The kit's models set .option scale=1e-6, so w=650000u
    # is 0.65 um.
    variable unit_um 1.0
}

# SPICE number as a double
proc strand::netlist::number {text} {
    variable suffix
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:e([+-]?[0-9]+))?([a-z]*)$} \
            $text -> mant exp sfx]} {
        error "'$text' is not a number"
    }
    if {$exp eq ""} { set exp 0 }
    set exp [scan $exp %d]
    set sfx [string tolower $sfx]
    if {$sfx eq "mil"} {
        return [expr {double("${mant}e[expr {$exp - 6}]") * 25.4}]
    }
    if {$sfx ne ""} {
        if {![dict exists $suffix $sfx]} { error "'$text' has an unknown scale suffix '$sfx'" }
        incr exp [dict get $suffix $sfx]
    }
    # Join mantissa and one exponent, so 650000u becomes exactly the double nearest 0.65.
    return [expr {double("${mant}e$exp")}]
}

# Join each `+` line onto the last line that is neither comment nor blank, as ngspice does.
# Returns {lineno text} pairs, lineno the first physical line.
proc strand::netlist::logical_lines {text} {
    set out {}
    set last -1
    set n 0
    foreach raw [split $text \n] {
        incr n
        set line [string trimright $raw "\r"]
        if {[regexp {^\s*\+(.*)$} $line -> rest] && $last >= 0} {
            lset out $last 1 "[lindex $out $last 1] $rest"
            continue
        }
        lappend out [list $n $line]
        set t [string trim $line]
        if {$t ne "" && [string index $t 0] ne "*"} { set last [expr {[llength $out] - 1}] }
    }
    return $out
}

# The text of FILE with each .include line replaced by the file it names, as ngspice reads it.
# signoff hands a bench its netlists as a file of includes. Line numbers in later errors count
# the lines of the expanded text.
proc strand::netlist::included {file {depth 0}} {
    if {$depth > 8} { error "netlist: $file: includes nest deeper than 8 files" }
    if {![file readable $file]} { error "netlist: $file cannot be read" }
    set f [open $file]
    set text [::read $f]
    close $f
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s*$} $line -> q1 q2 bare]} {
            set name [string cat $q1 $q2 $bare]
            set path [file join [file dirname $file] $name]
            lappend out [string trimright [included $path [expr {$depth + 1}]] \n]
            continue
        }
        lappend out $line
    }
    return [join $out \n]
}

# The text of subckt NAME of a file, from its .subckt card to its .ends.
proc strand::netlist::subckt_text {file lines physical name} {
    set start ""
    foreach l $lines {
        lassign $l n text
        if {$start eq "" && [regexp -nocase {^\s*\.subckt\s+(\S+)} $text -> found] && $found eq $name} { set start $n; continue }
        if {$start ne "" && [regexp -nocase {^\s*\.ends\M} $text]} {
            return [join [lrange $physical [expr {$start - 1}] [expr {$n - 1}]] \n]
        }
    }
    error "netlist: $file: subckt $name [expr {$start eq "" ? "is not defined" : "has no .ends"}]"
}

# read one cell
# A port named as a voltage_map entry is a supply or bias port.
proc strand::netlist::read {cell file {pgnames {VPWR VGND VPB VNB}}} {
    variable unit_um
    if {![file readable $file]} { error "netlist: $file cannot be read (cell $cell)" }
    set all [included $file]
    set physical [split $all \n]
    set lines [logical_lines $all]

    # A short name such as a2111oi_1 must match exactly one cell ending in __a2111oi_1.
    set found {}
    set names {}
    foreach l $lines {
        lassign $l n text
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $text -> name]} {
            lappend names $name
            if {$name eq $cell && $found eq ""} { set found [list $n $name] }
        }
    }
    if {$found eq "" && ![string match *__* $cell]} {
        set hits [lsearch -all -inline -glob $names *__$cell]
        if {[llength $hits] > 1} {
            error "netlist: $file: cell $cell is ambiguous: [join $hits {, }]"
        }
        if {[llength $hits] == 1} {
            set full [lindex $hits 0]
            foreach l $lines {
                lassign $l n text
                if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $text -> name] && $name eq $full} {
                    set found [list $n $name]
                    break
                }
            }
        }
    }
    if {$found eq ""} { error "netlist: $file: no .subckt $cell in the file" }
    lassign $found start cellname

    # ports from the .subckt line
    set i [lsearch -exact -index 0 $lines $start]
    set head [lindex $lines $i 1]
    set ports [lrange [regexp -inline -all {\S+} $head] 2 end]
    foreach p $ports {
        if {[string first = $p] >= 0} {
            error "netlist: $file:$start: cell $cellname: parameter '$p' on the .subckt line is not supported"
        }
    }
    if {[llength $ports] == 0} { error "netlist: $file:$start: cell $cellname has no ports" }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "netlist: $file:$start: cell $cellname names a port twice: $ports"
    }

    # devices up to .ends
    set devices {}
    set end ""
    set seen {}
    set parasitics [dict create R 0 C 0 X 0]
    set needed [dict create]
    set probe [dict create]
    set dclines [list [lindex $lines $i 1]]
    foreach l [lrange $lines [expr {$i + 1}] end] {
        lassign $l n text
        set t [string trim $text]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[regexp -nocase {^\.ends\M} $t]} { set end $n; break }
        set where "netlist: $file:$n: cell $cellname"
        if {[regexp -nocase {^\.subckt\M} $t]} { error "$where: .subckt inside .subckt (no .ends before it)" }
        if {[string index $t 0] eq "."} { error "$where: control line '$t' inside the cell is not supported" }
        set tok [regexp -inline -all {\S+} $t]
        set name [lindex $tok 0]
        set letter [string toupper [string index $name 0]]
        if {[dict exists $seen $name]} { error "$where: element '$name' appears twice" }
        dict set seen $name 1

        # An extraction's resistors and capacitors stay in the text that is simulated.
        if {$letter in {R C}} {
            if {[llength $tok] != 4 || [catch {number [lindex $tok 3]} v] || $v < 0} {
                error "$where: element '$name' is not two nodes and a value: '$t'"
            }
            dict incr parasitics $letter
            continue
        }
        # A reduced netlist's realised nets are instances of subckts of the same file, which
        # the simulated text carries.
        if {$letter eq "X"} {
            set last [lindex [lsearch -all -inline -not -glob [lrange $tok 1 end] *=*] end]
            if {$last in $names && $last ne $cellname} {
                dict incr parasitics X
                dict set needed $last 1
                continue
            }
        }
        if {$letter ni {X M}} {
            error "$where: element '$name': unknown or unsupported element letter '[string index $name 0]' (only MOSFETs, as X or M lines, and an extraction's R and C lines are read)"
        }
        # nodes and model before parameters
        set pos {}
        set params {}
        set k 1
        while {$k < [llength $tok] && [string first = [lindex $tok $k]] < 0} {
            lappend pos [lindex $tok $k]
            incr k
        }
        # four nodes, then the model
        set mi -1
        for {set j 0} {$j < [llength $pos]} {incr j} {
            if {[regexp {^sky130_fd_pr__(special_)?[np]fet_} [lindex $pos $j]]} { set mi $j; break }
        }
        if {$mi < 0} {
            error "$where: element '$name': no sky130_fd_pr__(special_)nfet_*/pfet_* model among '[join $pos { }]'"
        }
        if {$mi != 4} {
            error "$where: element '$name': [expr {$mi < 4 ? {too few} : {too many}}] nodes ($mi, a MOSFET needs d g s b)"
        }
        if {[llength $pos] > 5} {
            error "$where: element '$name': parameter without value: '[lindex $pos 5]'"
        }
        lassign $pos d g s b model

        # An extracted terminal node is named after its net before the first dot. Devices name
        # nets, and one node of each net serves to read its level.
        foreach t {d g s b} {
            set node [set $t]
            set net [lindex [split $node .] 0]
            if {$net ne $node && ![dict exists $probe $net]} { dict set probe $net $node }
            set $t $net
        }
        for {} {$k < [llength $tok]} {incr k} {
            set p [lindex $tok $k]
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $p -> key value]} {
                error "$where: element '$name': parameter without value: '$p'"
            }
            set key [string tolower $key]
            if {[dict exists $params $key]} { error "$where: element '$name': parameter $key given twice" }
            dict set params $key $value
        }
        foreach key {w l} {
            if {![dict exists $params $key]} { error "$where: element '$name': no $key= parameter" }
            if {[catch {number [dict get $params $key]} v]} {
                error "$where: element '$name': $key: $v"
            }
            if {$v <= 0} { error "$where: element '$name': $key is not positive ([dict get $params $key])" }
            set size($key) [expr {$v * $unit_um}]
        }
        set type [expr {[regexp {^sky130_fd_pr__(special_)?nfet_} $model] ? "n" : "p"}]
        set dev [dict create name $name model $model type $type d $d g $g s $s b $b \
            w $size(w) l $size(l)]
        lappend dclines [join [concat [list $name $d $g $s $b $model] [lrange $tok 6 end]] " "]
        set other [dict remove $params w l]
        if {[dict size $other] > 0} { dict set dev params $other }
        lappend devices $dev
    }
    if {$end eq ""} { error "netlist: $file:$start: cell $cellname: no .ends" }
    if {[llength $devices] == 0} { error "netlist: $file:$start: cell $cellname has no devices" }

    set pg [dict create]
    set signals {}
    foreach p $ports {
        if {$p in $pgnames} { dict set pg $p $p } else { lappend signals $p }
    }
    set text [join [lrange $physical [expr {$start - 1}] [expr {$end - 1}]] \n]
    set defined {}
    foreach sub [dict keys $needed] { lappend defined [subckt_text $file $lines $physical $sub] }
    if {[llength $defined]} { set text [join [concat $defined [list $text]] \n] }
    set rec [dict create cell $cellname ports $ports pg $pg signals $signals devices $devices text $text]
    if {[dict get $parasitics R] + [dict get $parasitics C] + [dict get $parasitics X] > 0} {
        foreach p $ports { dict unset probe $p }
        dict set rec parasitics $parasitics
        dict set rec probe $probe

        # At DC an extraction's resistors carry femtoamperes, and its rails' milliohm resistors
        # bury such currents in rounding, so leakage runs on the devices alone, on their nets.
        dict set rec dc_text [join [concat $dclines [list .ends]] \n]
    }
    return $rec
}
