lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]
set minimal [file join $cases corner_minimal.lib]
set models [dict get [strand::corner::kit] models]

# TEXT in a fresh temporary file
proc corner_tmp {text} {
    set f [file tempfile path strand_corner.lib]
    puts -nonewline $f $text
    close $f
    lappend ::corner_tmps $path
    return $path
}
# minimal case with FROM replaced by TO
proc corner_variant {from to {name tt_027C_1v70}} {
    set f [open $::minimal]; set text [read $f]; close $f
    set new [string map [list $from $to] $text]
    if {[llength [regexp -all -inline -indices ***=$from $text]] != 1} {
        error "test setup: `$from` is not once in the case"
    }
    strand::corner::from_liberty [corner_tmp $new] $name $::models
}

test corner-1.1 {tt_025C_1v80 from the shipped header} -body {
    set c [strand::corner::load tt_025C_1v80]
    list [dict get $c name] [dict get $c section] [dict get $c vdd] [dict get $c temp] \
        [dict get $c capacitive_load_unit] [dict get $c kit] \
        [dict get $c operating_conditions] \
        [dict filter [dict get $c voltage_map] key VPWR VGND VPB VNB] \
        [file tail [dict get $c shipped]] [file tail [dict get $c models]]
} -result {tt_025C_1v80 tt 1.8 25 {1 pf} sky130_fd_sc_hd {name tt_025C_1v80 voltage 1.8000000000 process 1.0000000000 temperature 25.000000000 tree_type balanced_tree} {VGND 0 VNB 0 VPB 1.8 VPWR 1.8} sky130_fd_sc_hd__tt_025C_1v80.lib sky130.lib.spice}

test corner-1.2 {header attributes as written} -body {
    set h [dict get [strand::corner::load tt_025C_1v80] header]
    lmap a {time_unit leakage_power_unit default_max_transition input_threshold_pct_rise
            output_threshold_pct_fall slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall
            slew_derate_from_library nom_voltage nom_temperature} {dict get $h $a}
} -result {1ns 1nW 1.5000000000 50.000000000 50.000000000 20.000000000 80.00000000 1.0000000000 1.8000000000 25.000000000}

test corner-1.3 {tt_100C_1v80: the second corner of the leakage proof} -body {
    set c [strand::corner::load tt_100C_1v80]
    list [dict get $c section] [dict get $c vdd] [dict get $c temp] [dict get $c header nom_temperature]
} -result {tt 1.8 100 100.00000000}

test corner-1.4 {the minimal case: values read, the default operating conditions chosen, no cell read} -body {
    set c [strand::corner::from_liberty $minimal tt_027C_1v70 $models]
    list [dict get $c section] [dict get $c vdd] [dict get $c temp] \
        [dict get $c operating_conditions name] [dict get $c header input_threshold_pct_fall] \
        [dict get $c header slew_upper_threshold_pct_fall] [dict get $c header default_max_transition]
} -result {tt 1.7 27 case_oc 55.0 85.0 1.25}

test corner-2.1 {an unknown corner fails} -body {
    strand::corner::load tt_999C_9v99
} -returnCodes error -match glob -result {corner tt_999C_9v99: kit sky130_fd_sc_hd has no Liberty *}

test corner-2.2 {the kit nokit fails} -body {
    strand::corner::load tt_025C_1v80 nokit
} -returnCodes error -match glob -result {kit nokit: no folder */nokit}

test corner-2.3 {a corner name with a path in it fails} -body {
    strand::corner::load ../tt_025C_1v80
} -returnCodes error -result {corner "../tt_025C_1v80": not a corner name}

test corner-2.4 {PDK_ROOT unset fails} -setup {
    set saved $env(PDK_ROOT); unset env(PDK_ROOT)
} -body {
    strand::corner::kit
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {kit sky130_fd_sc_hd: PDK_ROOT is not set}

test corner-2.5 {PDK_ROOT naming a folder without the kit fails} -setup {
    set saved $env(PDK_ROOT); set env(PDK_ROOT) $cases
} -body {
    strand::corner::load tt_025C_1v80
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {kit sky130_fd_sc_hd: no folder *}

test corner-2.6 {kit paths} -body {
    set k [strand::corner::kit]
    list [file tail [dict get $k spice]] [file tail [dict get $k lef]] [file tail [dict get $k leffile]] \
        [file tail [dict get $k lib]] [file isfile [dict get $k spice]]
} -result {sky130_fd_sc_hd.spice lef sky130_fd_sc_hd.lef lib 1}

# needed attributes removed in turn
set n 0
foreach attr $strand::corner::needed {
    test corner-3.[incr n] "a header without $attr fails" -body {
        set f [open $minimal]; set text [read $f]; close $f
        set text [regsub "\n\\s*$attr : \[^\n\]*" $text ""]
        strand::corner::from_liberty [corner_tmp $text] tt_027C_1v70 $models
    } -returnCodes error -match glob -result "*header has no $attr"
}

test corner-4.1 {no capacitive_load_unit fails} -body {
    corner_variant {capacitive_load_unit(1.0, "pf");} {}
} -returnCodes error -match glob -result {*header has no capacitive_load_unit}
test corner-4.2 {a load unit of 1ff fails} -body {
    corner_variant {capacitive_load_unit(1.0, "pf")} {capacitive_load_unit(1.0, "ff")}
} -returnCodes error -match glob -result {*capacitive_load_unit is 1 ff*}
test corner-4.3 {a time unit of 1ps fails} -body {
    corner_variant {time_unit : "1ns"} {time_unit : "1ps"}
} -returnCodes error -match glob -result {*time_unit is 1ps, the record is kept in 1ns}
test corner-4.4 {a leakage unit of 1pW fails} -body {
    corner_variant {leakage_power_unit : "1nW"} {leakage_power_unit : "1pW"}
} -returnCodes error -match glob -result {*leakage_power_unit is 1pW*}
test corner-4.5 {the default operating conditions missing fails} -body {
    corner_variant {default_operating_conditions : "case_oc"} {default_operating_conditions : "none_oc"}
} -returnCodes error -match glob -result {*no operating_conditions group "none_oc"*}
test corner-4.6 {operating conditions without a temperature fail} -body {
    corner_variant "\n        temperature : 27.0;" {}
} -returnCodes error -match glob -result {*operating_conditions case_oc has no temperature}
test corner-4.7 {voltage_map without VPB fails} -body {
    corner_variant {voltage_map("VPB", 1.70);} {}
} -returnCodes error -match glob -result {*voltage_map has no VPB}
test corner-4.8 {VPWR unlike the operating voltage fails} -body {
    corner_variant {voltage_map("VPWR", 1.70);} {voltage_map("VPWR", 1.71);}
} -returnCodes error -match glob -result {*voltage_map VPWR 1.71 differs from the operating voltage 1.7}
test corner-4.9 {a threshold of 100 percent fails} -body {
    corner_variant {input_threshold_pct_rise : 45.0} {input_threshold_pct_rise : 100}
} -returnCodes error -match glob -result {*input_threshold_pct_rise is 100, not a percentage*}
test corner-4.10 {a threshold just below 100 percent passes} -body {
    dict get [corner_variant {input_threshold_pct_rise : 45.0} {input_threshold_pct_rise : 99.99}] header input_threshold_pct_rise
} -result 99.99
test corner-4.11 {a threshold of 0 fails} -body {
    corner_variant {output_threshold_pct_fall : 60.0} {output_threshold_pct_fall : 0}
} -returnCodes error -match glob -result {*output_threshold_pct_fall is 0, not a percentage*}
test corner-4.12 {slew lower equal to upper fails} -body {
    corner_variant {slew_lower_threshold_pct_fall : 15.0} {slew_lower_threshold_pct_fall : 85.0}
} -returnCodes error -match glob -result {*slew thresholds of fall are not lower < upper}
test corner-4.13 {slew lower just below upper passes} -body {
    dict get [corner_variant {slew_lower_threshold_pct_fall : 15.0} {slew_lower_threshold_pct_fall : 84.99}] header slew_lower_threshold_pct_fall
} -result 84.99
test corner-4.14 {a default_max_transition of 0 fails} -body {
    corner_variant {default_max_transition : 1.25} {default_max_transition : 0}
} -returnCodes error -match glob -result {*default_max_transition is 0, not a positive number}
test corner-4.15 {a non-numeric nom_temperature fails} -body {
    corner_variant {nom_temperature : 27.0} {nom_temperature : warm}
} -returnCodes error -match glob -result {*nom_temperature is warm, not a number}
test corner-4.16 {a process section missing from the models fails} -body {
    strand::corner::from_liberty $minimal xx_027C_1v70 $models
} -returnCodes error -match glob -result {*has no section xx}
test corner-4.17 {an attribute given twice fails} -body {
    corner_variant {nom_process : 1.0;} "nom_process : 1.0;\n nom_process : 2.0;"
} -returnCodes error -match glob -result {*attribute nom_process given twice}

test corner-5.1 {a missing semicolon fails} -body {
    corner_variant {voltage_unit : "1V";} {voltage_unit : "1V"}
} -returnCodes error -match glob -result {*attribute voltage_unit: `leakage_power_unit` where `;` belongs}
test corner-5.2 {an unclosed group fails} -body {
    corner_variant "tree_type : \"balanced_tree\";\n    \}" {tree_type : "balanced_tree";}
} -returnCodes error -match glob -result "*unclosed `\{`"
test corner-5.3 {an unmatched quote fails} -body {
    corner_variant {time_unit : "1ns";} {time_unit : "1ns;}
} -returnCodes error -match glob -result {*garbled text*}
test corner-5.4 {an unterminated comment fails} -body {
    corner_variant {delay_model} {/* delay_model}
} -returnCodes error -match glob -result {*unterminated comment}
test corner-5.5 {a file with no cell group fails} -body {
    strand::corner::from_liberty [corner_tmp "library (x) \{\n time_unit : \"1ns\";\n\}\n"] tt_x $models
} -returnCodes error -match glob -result {*no `cell (` group*}
test corner-5.6 {a file not beginning with library fails} -body {
    strand::corner::from_liberty [corner_tmp "librar (x) \{\n cell (y) \{\n"] tt_x $models
} -returnCodes error -match glob -result {*does not begin with `library (`}
test corner-5.7 {a garbled voltage_map fails} -body {
    corner_variant {voltage_map("VGND", 0.0);} {voltage_map("VGND");}
} -returnCodes error -match glob -result {*garbled voltage_map(VGND)}

foreach p [lsort -unique [expr {[info exists corner_tmps] ? $corner_tmps : {}}]] { file delete $p }
cleanupTests
