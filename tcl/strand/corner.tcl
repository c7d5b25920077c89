namespace eval strand::corner {
    # default kit library
    variable default_kit sky130_fd_sc_hd
    # header attributes needed
    variable needed {
        time_unit voltage_unit leakage_power_unit default_max_transition
        default_operating_conditions
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    }
    # record units, any other fails
    variable units {time_unit 1ns voltage_unit 1V leakage_power_unit 1nW}
    # supply and bias names
    variable rails {VPWR VGND VPB VNB}
}

# paths of a kit library
proc strand::corner::kit {{kit ""}} {
    variable default_kit
    if {$kit eq ""} { set kit $default_kit }
    if {![regexp {^[A-Za-z0-9_]+$} $kit]} {
        error "kit \"$kit\": not a library name"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit $kit: PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) sky130A]
    set ref [file join $root libs.ref $kit]
    if {![file isdirectory $ref]} {
        error "kit $kit: no folder $ref"
    }
    set paths [dict create name $kit root $root \
        spice [file join $ref spice $kit.spice] \
        lef [file join $ref lef] \
        leffile [file join $ref lef $kit.lef] \
        lib [file join $ref lib] \
        models [file join $root libs.tech combined sky130.lib.spice]]
    foreach key {spice leffile models} {
        if {![file isfile [dict get $paths $key]]} {
            error "kit $kit: no file [dict get $paths $key]"
        }
    }
    foreach key {lef lib} {
        if {![file isdirectory [dict get $paths $key]]} {
            error "kit $kit: no folder [dict get $paths $key]"
        }
    }
    return $paths
}

# corner dict by name
proc strand::corner::load {name {kit ""}} {
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        error "corner \"$name\": not a corner name"
    }
    set paths [kit $kit]
    set kit [dict get $paths name]
    set shipped [file join [dict get $paths lib] ${kit}__$name.lib]
    if {![file isfile $shipped]} {
        error "corner $name: kit $kit has no Liberty $shipped"
    }
    set corner [from_liberty $shipped $name [dict get $paths models]]
    dict set corner kit $kit
    return $corner
}

# corner dict from a Liberty header
# The model section is the first field of the corner name, such as tt.
proc strand::corner::from_liberty {file name models} {
    variable needed
    variable units
    variable rails
    set where "corner $name ($file)"
    set items [parse_header [read_header $file] $where]

    set header [dict create]
    set vmap [dict create]
    set load_unit {}
    set conditions [dict create]
    foreach item $items {
        lassign $item kind attr args body
        switch -- $kind {
            simple {
                if {[dict exists $header $attr]} {
                    error "$where: attribute $attr given twice"
                }
                dict set header $attr $args
            }
            complex {
                switch -- $attr {
                    voltage_map {
                        if {[llength $args] != 2 || ![string is double -strict [lindex $args 1]]} {
                            error "$where: garbled voltage_map($args)"
                        }
                        dict set vmap [lindex $args 0] [number [lindex $args 1]]
                    }
                    capacitive_load_unit {
                        if {[llength $args] != 2 || ![string is double -strict [lindex $args 0]]} {
                            error "$where: garbled capacitive_load_unit($args)"
                        }
                        set load_unit [list [number [lindex $args 0]] [string tolower [lindex $args 1]]]
                    }
                }
            }
            group {
                if {$attr eq "operating_conditions"} {
                    if {[llength $args] != 1} {
                        error "$where: operating_conditions needs one name"
                    }
                    set oc [dict create name [lindex $args 0]]
                    foreach sub $body {
                        lassign $sub skind sattr sargs
                        if {$skind eq "simple"} { dict set oc $sattr $sargs }
                    }
                    dict set conditions [lindex $args 0] $oc
                }
            }
        }
    }

    foreach attr $needed {
        if {![dict exists $header $attr]} {
            error "$where: header has no $attr"
        }
    }
    dict for {attr unit} $units {
        if {[dict get $header $attr] ne $unit} {
            error "$where: $attr is [dict get $header $attr], the record is kept in $unit"
        }
    }
    if {$load_unit eq ""} {
        error "$where: header has no capacitive_load_unit"
    }
    if {$load_unit ne {1 pf}} {
        error "$where: capacitive_load_unit is $load_unit, the record is kept in {1 pf}"
    }
    foreach attr [lsearch -all -inline -glob $needed *_pct_*] {
        set v [dict get $header $attr]
        if {![string is double -strict $v] || $v <= 0 || $v >= 100} {
            error "$where: $attr is $v, not a percentage strictly between 0 and 100"
        }
    }
    foreach edge {rise fall} {
        if {[dict get $header slew_lower_threshold_pct_$edge] >= [dict get $header slew_upper_threshold_pct_$edge]} {
            error "$where: slew thresholds of $edge are not lower < upper"
        }
    }
    foreach attr {default_max_transition slew_derate_from_library nom_process nom_voltage} {
        set v [dict get $header $attr]
        if {![string is double -strict $v] || $v <= 0} {
            error "$where: $attr is $v, not a positive number"
        }
    }
    if {![string is double -strict [dict get $header nom_temperature]]} {
        error "$where: nom_temperature is [dict get $header nom_temperature], not a number"
    }

    set ocname [dict get $header default_operating_conditions]
    if {![dict exists $conditions $ocname]} {
        error "$where: no operating_conditions group \"$ocname\" (the default_operating_conditions)"
    }
    set oc [dict get $conditions $ocname]
    foreach attr {voltage process temperature} {
        if {![dict exists $oc $attr]} {
            error "$where: operating_conditions $ocname has no $attr"
        }
        if {![string is double -strict [dict get $oc $attr]]} {
            error "$where: operating_conditions $ocname: $attr is [dict get $oc $attr], not a number"
        }
    }
    set vdd [number [dict get $oc voltage]]
    set temp [number [dict get $oc temperature]]
    if {$vdd <= 0} {
        error "$where: operating voltage $vdd is not positive"
    }
    foreach rail $rails {
        if {![dict exists $vmap $rail]} {
            error "$where: voltage_map has no $rail"
        }
    }
    if {abs([dict get $vmap VPWR] - $vdd) > 1e-9} {
        error "$where: voltage_map VPWR [dict get $vmap VPWR] differs from the operating voltage $vdd"
    }

    set section [lindex [split $name _] 0]
    if {![file isfile $models]} {
        error "$where: no model file $models"
    }
    if {![model_section_exists $models $section]} {
        error "$where: model file $models has no section $section"
    }

    return [dict create name $name section $section models [file normalize $models] \
        vdd $vdd temp $temp shipped [file normalize $file] header $header \
        capacitive_load_unit $load_unit operating_conditions $oc voltage_map $vmap]
}

# shortest form of a number
proc strand::corner::number {text} {
    set v [expr {double($text)}]
    if {$v == round($v) && abs($v) < 1e15} { return [expr {entier($v)}] }
    return $v
}

# Stop at the first `cell (` line, so no table of the shipped library is ever read.
proc strand::corner::read_header {file} {
    set f [open $file r]
    try {
        set lines {}
        while {[gets $f line] >= 0} {
            if {[regexp {^\s*cell\s*\(} $line]} {
                return [join $lines \n]
            }
            lappend lines $line
        }
    } finally {
        close $f
    }
    error "$file: no `cell (` group, so no header ends"
}

# model file holds the section
proc strand::corner::model_section_exists {models section} {
    set f [open $models r]
    try {
        while {[gets $f line] >= 0} {
            if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> s] && $s eq $section} {
                return 1
            }
        }
    } finally {
        close $f
    }
    return 0
}

# Parse a Liberty header, whose library group may be left open where the cells begin.
# Returns statements {simple NAME VALUE}, {complex NAME ARGS} or {group NAME ARGS BODY}.
proc strand::corner::parse_header {text where} {
    if {[regexp -indices {/\*} [regsub -all {/\*.*?\*/} $text ""] at]} {
        error "$where: unterminated comment"
    }
    set text [regsub -all {/\*.*?\*/} $text " "]
    set text [regsub -all {\\\n} $text " "]
    set re {"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+}
    if {[string trim [regsub -all $re $text ""]] ne ""} {
        error "$where: garbled text (an unmatched quote?)"
    }
    set tokens [regexp -all -inline $re $text]
    set pos 0
    set n [llength $tokens]
    if {[lindex $tokens 0] ne "library" || [lindex $tokens 1] ne "("} {
        error "$where: does not begin with `library (`"
    }
    set pos 2
    set args [ParseArgs $tokens pos $where]
    if {[lindex $tokens $pos] ne "\{"} {
        error "$where: `library ($args)` is not followed by `\{`"
    }
    incr pos
    set body [ParseBody $tokens pos $where 1]
    if {$pos < $n} {
        error "$where: text after the library group closes"
    }
    return $body
}

# arguments up to the closing parenthesis
proc strand::corner::ParseArgs {tokens posvar where} {
    upvar 1 $posvar pos
    set args {}
    set expect value
    while 1 {
        set t [lindex $tokens $pos]
        incr pos
        if {$pos > [llength $tokens]} {
            error "$where: unclosed `(`"
        }
        if {$t eq ")"} {
            if {$expect eq "value" && [llength $args] > 0} {
                error "$where: `,` before `)`"
            }
            return $args
        }
        if {$expect eq "value"} {
            if {$t in {( \{ \} : ; ,}} {
                error "$where: `$t` where a value belongs"
            }
            lappend args [Unquote $t]
            set expect comma
        } else {
            if {$t ne ","} {
                error "$where: `$t` where `,` or `)` belongs"
            }
            set expect value
        }
    }
}

# statements up to the closing brace
proc strand::corner::ParseBody {tokens posvar where top} {
    upvar 1 $posvar pos
    set n [llength $tokens]
    set items {}
    while 1 {
        if {$pos >= $n} {
            if {$top} { return $items }
            error "$where: unclosed `\{`"
        }
        set name [lindex $tokens $pos]
        incr pos
        if {$name eq "\}"} {
            return $items
        }
        if {$name in {( ) \{ : ; ,} || [string index $name 0] eq "\""} {
            error "$where: `$name` where an attribute name belongs"
        }
        set t [lindex $tokens $pos]
        incr pos
        if {$t eq ":"} {
            set v [lindex $tokens $pos]
            incr pos
            if {$pos > $n || $v in {( ) \{ \} : ; ,}} {
                error "$where: attribute $name has no value"
            }
            if {[lindex $tokens $pos] ne ";"} {
                error "$where: attribute $name: `[lindex $tokens $pos]` where `;` belongs"
            }
            incr pos
            lappend items [list simple $name [Unquote $v]]
        } elseif {$t eq "("} {
            set args [ParseArgs $tokens pos $where]
            set t [lindex $tokens $pos]
            if {$t eq "\{"} {
                incr pos
                lappend items [list group $name $args [ParseBody $tokens pos $where 0]]
            } else {
                if {$t ne ";"} {
                    error "$where: $name (...): `$t` where `;` or `\{` belongs"
                }
                incr pos
                lappend items [list complex $name $args]
            }
        } else {
            error "$where: $name: `$t` where `:` or `(` belongs"
        }
    }
}

proc strand::corner::Unquote {t} {
    if {[string index $t 0] eq "\""} {
        return [string range $t 1 end-1]
    }
    return $t
}
