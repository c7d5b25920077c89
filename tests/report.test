lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require strandbench
package require tcltest 2.5
namespace import ::tcltest::*

proc write {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

set header "cell,arc,timing_type,table,index,own_ps,kit_ps\n"

test report-kit-1 {the kit median per cell and table kind, by hand} -body {
    set dir [makeDirectory strand_report]
    set csv [write $dir/reference.csv [string cat $header \
        "a,X-Y,combinational,cell_rise,0 0,110,100\n" \
        "a,X-Y,combinational,cell_fall,0 0,80,100\n" \
        "b,X-Y,combinational,cell_rise,0 0,105,100\n"]]
    set k [strand::report::kit_by_kind $csv]
    removeDirectory strand_report
    list [format %.1f [dict get $k all]] [dict get $k count] [format %.1f [dict get $k cells a]] \
        [format %.1f [dict get $k kinds cell_rise]] [format %.1f [dict get $k kinds cell_fall]] [format %.2f [dict get $k faster]]
} -result {10.0 3 15.0 7.5 20.0 4.76}

test report-kit-1.1 {a constraint table is left out of the kit median, as signoff leaves it out} -body {
    set dir [makeDirectory strand_report]
    set csv [write $dir/reference.csv [string cat $header \
        "a,X-Y,combinational,cell_rise,0 0,110,100\n" \
        "f,D-CLK,setup_rising,rise_constraint,0 0,300,100\n"]]
    set k [strand::report::kit_by_kind $csv]
    removeDirectory strand_report
    list [format %.1f [dict get $k all]] [dict get $k count] [dict keys [dict get $k kinds]]
} -result {10.0 1 cell_rise}

test report-kit-4 {the kit median per cell and arc type is the median of that type's entries, not its last} -body {
    set dir [makeDirectory strand_report]
    set csv [write $dir/reference.csv [string cat $header \
        "a,X-Y,combinational,cell_rise,0 0,110,100\n" \
        "a,X-Y,combinational,cell_fall,0 0,130,100\n" \
        "a,E-Y,three_state_enable,cell_rise,0 0,104,100\n" \
        "a,X-Y,combinational,cell_rise,1 0,120,100\n" \
        "a,X-Y,combinational,cell_rise,2 0,125,100\n" \
        "a,X-Y,combinational,cell_fall,1 0,101,100\n" \
        "b,X-Y,combinational,cell_rise,0 0,150,100\n"]]
    set k [strand::report::kit_medians $csv]
    removeDirectory strand_report
    lmap {cell type} {a combinational a three_state_enable b combinational} { format %.1f [dict get $k $cell $type] }
} -result {20.0 4.0 50.0}

# Three entries in both tables, 10% slower, 20% slower and 5% faster, one in the first alone
# and a constraint in both.
proc report_slower_pair {dir} {
    global header
    set a [write $dir/a.csv [string cat $header \
        "a,X-Y,combinational,cell_rise,0 0,110,1\n" \
        "a,X-Y,combinational,cell_fall,0 1,120,1\n" \
        "b,X-Y,combinational,cell_rise,1 0,95,1\n" \
        "b,X-Y,combinational,cell_rise,2 2,400,1\n" \
        "f,D-CLK,setup_rising,rise_constraint,0 0,300,1\n"]]
    set b [write $dir/b.csv [string cat $header \
        "a,X-Y,combinational,cell_rise,0 0,100,1\n" \
        "a,X-Y,combinational,cell_fall,0 1,100,1\n" \
        "b,X-Y,combinational,cell_rise,1 0,100,1\n" \
        "f,D-CLK,setup_rising,rise_constraint,0 0,100,1\n"]]
    return [list $a $b]
}

test report-slower-1 {the median of one table over another at the entries both hold, in both orders} -body {
    set dir [makeDirectory strand_report]
    lassign [report_slower_pair $dir] a b
    set out [list [strand::report::slower $a $b] [strand::report::slower $b $a]]
    removeDirectory strand_report
    lmap pair $out { list [format %.3f [lindex $pair 0]] [lindex $pair 1] }
} -result {{10.000 3} {-9.091 3}}

test report-slower-2 {two tables with no entry in common fail} -body {
    set dir [makeDirectory strand_report]
    set a [write $dir/a.csv [string cat $header "a,X-Y,combinational,cell_rise,0 0,110,1\n"]]
    set b [write $dir/b.csv [string cat $header "a,X-Y,combinational,cell_rise,0 1,110,1\n"]]
    set code [catch {strand::report::slower $a $b} m]
    removeDirectory strand_report
    list $code $m
} -match glob -result {1 {report: */a.csv and */b.csv share no entry}}

test report-slower-3 {a garbled line fails} -body {
    set dir [makeDirectory strand_report]
    set a [write $dir/a.csv [string cat $header "a,X-Y,combinational,cell_rise,0 0,,1\n"]]
    set code [catch {strand::report::slower $a $a} m]
    removeDirectory strand_report
    list $code $m
} -match glob -result {1 {report: */a.csv: cannot read a,X-Y,combinational,cell_rise,0 0,,1}}

test report-kit-2 {a garbled line fails} -body {
    set dir [makeDirectory strand_report]
    set csv [write $dir/reference.csv [string cat $header "a,X-Y,combinational,cell_rise,0 0,110,\n"]]
    set code [catch {strand::report::kit_by_kind $csv} m]
    removeDirectory strand_report
    list $code $m
} -match glob -result {1 {report: */reference.csv: cannot read a,X-Y,combinational,cell_rise,0 0,110,}}

test report-kit-3 {a report.json with no kit median at the corner fails} -body {
    set dir [makeDirectory strand_report]
    set json [write $dir/report.json {{"figures": {"kit_median_error_tt_100C_1v80_plain_pct": 18.0}}}]
    set code [catch {strand::report::kit_figure $json tt_025C_1v80} m]
    set ok [strand::report::kit_figure $json tt_100C_1v80]
    removeDirectory strand_report
    list $code $m $ok
} -match glob -result {1 {report: */report.json has no kit median at tt_025C_1v80} 18.0}

test report-paths-1 {a cell takes the worst of the chains that hold it, in both orders} -body {
    set out {}
    foreach pair {{1.5 3.0} {3.0 1.5}} {
        lassign $pair a b
        set d [strand::report::paths_by_cell [dict create chain.v $a chain_ebufn.v $b]]
        lappend out [dict get $d sky130_fd_sc_hd__inv_1] [dict get $d sky130_fd_sc_hd__ebufn_4] [dict get $d sky130_fd_sc_hd__fa_1]
    }
    set out
} -result {3.0 3.0 1.5 3.0 1.5 3.0}

test report-paths-2 {a chain with no Verilog fails} -body {
    catch {strand::report::paths_by_cell [dict create nochain.v 1.0]} m
    string match "*nochain.v*" $m
} -result 1

# Combinational groups of cell nokit_1 from A, one a sense in SENSES, on index I1 x I2, the
# four tables of the first VALUES and those of each further sense VALUES plus its place.
proc tiny_library {path i1 i2 values {senses negative_unate}} {
    set groups {}
    set n 0
    foreach sense $senses {
        set shifted [lmap r $values {lmap x $r {expr {$x + $n}}}]
        lappend groups [tiny_group $sense $i1 $i2 $shifted]
        incr n
    }
    write $path "library (tiny) {
  cell (sky130_fd_sc_hd__nokit_1) {
    pin (Y) {
      direction : output;
[join $groups \n]
    }
  }
}
"
}

proc tiny_group {sense i1 i2 values} {
    set rows [join [lmap r $values {string cat \" [join $r {, }] \"}] {, }]
    return "      timing () {
        related_pin : \"A\";
        timing_sense : $sense;
[join [lmap kind {cell_rise cell_fall rise_transition fall_transition} {
    string cat "        $kind (t) \{\n" \
        "          index_1 (\"[join $i1 {, }]\");\n" \
        "          index_2 (\"[join $i2 {, }]\");\n" \
        "          values ($rows);\n" \
        "        \}"
}] \n]
      }"
}

test report-rcplain-1 {rc against plain: plain interpolated off its grid in both axes and in its last interval, points outside its index left out} -body {
    # plain corners all differ; rc points (0.2, 0.02) in the first intervals, (0.5, 0.04) in the
    # last ones, and 0.9 beyond the plain index
    set plain [tiny_library [file join [temporaryDirectory] plain.lib] {0.1 0.3 0.6} {0.01 0.03 0.05} {{1.0 2.0 4.0} {3.0 5.0 8.0} {6.0 9.0 13.0}}]
    set rc [tiny_library [file join [temporaryDirectory] rc.lib] {0.2 0.5 0.9} {0.02 0.04} {{3.3 0} {1.0 14.25} {99 99}}]
    # Plain by hand: 2.75 at (0.2, 0.02), 4.75 at (0.2, 0.04), 19/3 at (0.5, 0.02) and 9.5 at
    # (0.5, 0.04), so +20%, -100%, -84.21% and +50% in each of four tables. The worst is 4.75
    # over 5% of 4.75, 20 of the bound.
    lassign [dict get [strand::report::rc_against_plain $rc $plain] sky130_fd_sc_hd__nokit_1] median count worst where
    list [format %.4f $median] $count [format %.4f $worst] $where
} -result {-32.1053 16 20.0000 {A to Y "" cell_rise at 0.2 ns, 0.04 pF}}

test report-rcplain-4 {the worst of two unequal errors, in the other order} -body {
    set plain [tiny_library [file join [temporaryDirectory] plain.lib] {0.1 0.3 0.6} {0.01 0.03 0.05} {{1.0 2.0 4.0} {3.0 5.0 8.0} {6.0 9.0 13.0}}]
    # 2.0 against 4.75 lies 11.58 of the bound, and 0 against 19/3 lies 20
    set rc [tiny_library [file join [temporaryDirectory] rc.lib] {0.2 0.5} {0.02 0.04} {{2.75 2.0} {0 9.5}}]
    lassign [dict get [strand::report::rc_against_plain $rc $plain] sky130_fd_sc_hd__nokit_1] median count worst where
    list [format %.4f $worst] $where
} -result {20.0000 {A to Y "" cell_rise at 0.5 ns, 0.02 pF}}

test report-rcplain-3 {groups that differ by sense alone are matched by sense} -body {
    set plain [tiny_library [file join [temporaryDirectory] plain.lib] {0.1 0.3} {0.01 0.03} {{1.0 2.0} {3.0 5.0}} {negative_unate positive_unate}]
    set rc [tiny_library [file join [temporaryDirectory] rc.lib] {0.1 0.3} {0.01 0.03} {{1.0 2.0} {3.0 5.0}} {negative_unate positive_unate}]
    lrange [dict get [strand::report::rc_against_plain $rc $plain] sky130_fd_sc_hd__nokit_1] 0 2
} -result {0.0 32 0.0}

test report-rcplain-2 {a missing library fails} -body {
    catch {strand::report::rc_against_plain [file join [temporaryDirectory] none.lib] [file join [temporaryDirectory] none.lib]} m
    string match "*none.lib*" $m
} -result 1

removeFile plain.lib
removeFile rc.lib

test report-worst-1 {the worst share per cell and type, of two unequal shares in both orders} -body {
    set out {}
    foreach pair {{0.2 0.4} {0.4 0.2}} {
        lassign $pair a b
        set log [write [file join [temporaryDirectory] playback.log] [join [list \
            "playback sky130_fd_sc_hd__nokit_1 A->Y \"!B\" at slew 0.1 ns, load 0.01 pF: cell_rise 0.1 against 0.1 ns, $a of the bound at cell_rise" \
            "playback sky130_fd_sc_hd__nokit_1 A->Y \"B\" at slew 0.2 ns, load 0.01 pF: cell_rise 0.1 against 0.1 ns, $b of the bound at cell_fall" \
            "playback sky130_fd_sc_hd__nokit_1 TE_B->Z three_state_enable \"\" at slew 0.2 ns, load 0.01 pF: cell_rise 0.1 against 0.1 ns, 0.1 of the bound at cell_rise" \
            "worst_share = 0.4"] \n]]
        lappend out [strand::report::playback_worst $log]
    }
    set out
} -result {{sky130_fd_sc_hd__nokit_1 {combinational 0.4 three_state_enable 0.1}} {sky130_fd_sc_hd__nokit_1 {combinational 0.4 three_state_enable 0.1}}}

test report-worst-3 {the unseen reader keeps a flip-flop's clock-to-output worst apart and passes over the constraint lines} -body {
    set log [write [file join [temporaryDirectory] unseen.log] [join [list \
        "unseen: constraint table not judged yet: sky130_fd_sc_hd__nokit_1 D setup_rising" \
        "unseen sky130_fd_sc_hd__nokit_1 CLK->Q rising_edge \"\" cell_rise at slew 0.1 ns, load 0.01 pF: table 0.2 ns, ngspice 0.21 ns, 0.3 of the bound" \
        "unseen sky130_fd_sc_hd__nokit_1 CLK->Q rising_edge \"\" cell_fall at slew 0.2 ns, load 0.01 pF: table 0.2 ns, ngspice 0.2 ns, 0.5 of the bound" \
        "unseen sky130_fd_sc_hd__nokit_2 A->Y \"\" cell_rise at slew 0.2 ns, load 0.01 pF: table 0.2 ns, ngspice 0.2 ns, 0.1 of the bound" \
        "worst_share = 0.5"] \n]]
    strand::report::unseen_worst $log
} -result {sky130_fd_sc_hd__nokit_1 {rising_edge 0.5} sky130_fd_sc_hd__nokit_2 {combinational 0.1}}

test report-worst-2 {a garbled line and a log with no point fail} -body {
    set garbled [write [file join [temporaryDirectory] playback.log] "playback sky130_fd_sc_hd__nokit_1 A->Y at nothing\n"]
    set out {}
    lappend out [catch {strand::report::playback_worst $garbled} m] [string match "*cannot read*" $m]
    set empty [write [file join [temporaryDirectory] playback.log] "worst_share = 0.4\n"]
    lappend out [catch {strand::report::playback_worst $empty} m] [string match "*holds no playback point" $m]
} -cleanup {
    removeFile playback.log
} -result {1 1 1 1}

cleanupTests
