lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require strandbench
package require tcltest 2.5
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]
set hand [file join $cases paths_hand.lib]
# three-stage chain of the hand sums
set chainv [file join $cases paths_chain3.v]
set chain [strand::paths::read_chain $chainv]
set prodv [file join [strand::root] sta chain.v]

# TEXT in a fresh temporary file
proc paths_tmp {text {name strand_paths.tmp}} {
    set f [file tempfile path $name]
    puts -nonewline $f $text
    close $f
    lappend ::paths_tmps $path
    return $path
}

# hand library tables, slew by load
set ix1 {0.01 0.8}
set ix2 {0.001 0.04}
set inv {
    cell_rise {{0.030 0.220} {0.110 0.330}}  cell_fall {{0.020 0.140} {0.070 0.230}}
    rise_transition {{0.030 0.400} {0.120 0.450}}  fall_transition {{0.020 0.250} {0.090 0.290}}
}
set a1when {
    cell_rise {{0.060 0.700} {0.150 0.820}}  cell_fall {{0.030 0.160} {0.060 0.230}}
    rise_transition {{0.070 1.100} {0.160 1.150}}  fall_transition {{0.020 0.220} {0.080 0.260}}
}
set a1all {
    cell_rise {{0.090 0.900} {0.200 1.000}}  cell_fall {{0.045 0.200} {0.085 0.280}}
    rise_transition {{0.100 1.300} {0.210 1.350}}  fall_transition {{0.030 0.270} {0.100 0.310}}
}
# pin capacitances of inv_1 A and a2111oi_1 A1
set cap_inv_a {rise 0.0024 fall 0.0022}
set cap_a1 {rise 0.0025 fall 0.0021}

proc look {tables kind slew load} {
    strand::grid::bilinear $::ix1 $::ix2 [dict get $tables $kind] $slew $load
}
proc other {edge} { expr {$edge eq "rise" ? "fall" : "rise"} }

# Each stage is a bilinear lookup at its input slew and its load, the next pin's capacitance for
# the edge that net makes. DELAYS is the a2111oi_1 group the delay comes from. Its output slew
# is the larger of the two A1 groups', as OpenSTA takes the largest slew over the arcs into Y.
proc hand_path {edge slew load delays} {
    set e1 [other $edge]
    # u1 inv_1 into a2111oi_1 A1
    set c1 [dict get $::cap_a1 $e1]
    set d [look $::inv cell_$e1 $slew $c1]
    set s [look $::inv ${e1}_transition $slew $c1]
    # u2 a2111oi_1 inverting into inv_1 A
    set c2 [dict get $::cap_inv_a $edge]
    set d [expr {$d + [look $delays cell_$edge $s $c2]}]
    set s [expr {max([look $::a1when ${edge}_transition $s $c2], [look $::a1all ${edge}_transition $s $c2])}]
    # u3 inv_1 into the set load
    return [expr {$d + [look $::inv cell_$e1 $s $load]}]
}

# hand corner for deck and ramp tests
set hcorner [dict create name hand_corner vdd 1.8 temp 25 models /models/none.lib section tt \
    voltage_map {VPWR 1.8 VGND 0 VPB 1.8 VNB 0} header {
        input_threshold_pct_rise 50 input_threshold_pct_fall 40
        output_threshold_pct_rise 60 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
        slew_lower_threshold_pct_fall 10 slew_upper_threshold_pct_fall 90
        slew_derate_from_library 0.5}]

# timed-path sum against a hand calculation

test paths-sum-1.1 {OpenSTA's path delay is the sum of the stages' lookups, both edges} -constraints {} -body {
    set sta [strand::paths::sta_delays $hand $chainv $chain {0.2} {0.015}]
    set out {}
    foreach edge {rise fall} {
        set got [dict get $sta [list 0 0 $edge] delay]
        set want [hand_path $edge 0.2 0.015 $a1when]
        lappend out $edge [dict get $sta [list 0 0 $edge] oedge] [expr {abs($got - $want) <= 1e-4 ? "ok" : "$got != $want"}]
    }
    set out
} -result {rise fall ok fall rise ok}

test paths-sum-1.2 {the sum tells the groups apart: the delay is the when group's, not the other's} -body {
    set sta [strand::paths::sta_delays $hand $chainv $chain {0.2} {0.015}]
    set out {}
    foreach edge {rise fall} {
        set got [dict get $sta [list 0 0 $edge] delay]
        set wrong [hand_path $edge 0.2 0.015 $a1all]
        lappend out [expr {abs($got - $wrong) > 0.01}]
    }
    set out
} -result {1 1}

test paths-sum-1.3 {a second point, in another interval of slew and load} -body {
    set sta [strand::paths::sta_delays $hand $chainv $chain {0.05 0.6} {0.03 0.002}]
    set out {}
    foreach {i slew} {0 0.05 1 0.6} {
        foreach {j load} {0 0.03 1 0.002} {
            foreach edge {rise fall} {
                set got [dict get $sta [list $i $j $edge] delay]
                set want [hand_path $edge $slew $load $a1when]
                if {abs($got - $want) > 1e-4} { lappend out "$slew $load $edge: $got != $want" }
            }
        }
    }
    set out
} -result {}

# STA run failures

test paths-sta-2.1 {a missing library fails the STA run} -body {
    strand::paths::sta_delays /nonexistent/nokit.lib $chainv $chain {0.2} {0.015}
} -returnCodes error -match glob -result {paths: sta exited with status 1*cannot read*}

test paths-sta-2.2 {a missing library fails the bench before anything runs} -body {
    strand::paths::run /nonexistent/nokit.lib $hcorner /nonexistent/cells.spice
} -returnCodes error -result {paths: no Liberty file /nonexistent/nokit.lib}

test paths-sta-2.3 {a library without a cell of the chain fails (the link)} -body {
    set f [open $hand]; set text [read $f]; close $f
    set cut [string first {cell ("sky130_fd_sc_hd__a2111oi_1")} $text]
    set lib [paths_tmp "[string range $text 0 [expr {$cut - 1}]]\n\}\n" strand_paths.lib]
    strand::paths::sta_delays $lib $chainv $chain {0.2} {0.015}
} -returnCodes error -match glob -result {paths: sta exited with status 1*}

# chain through fa_1 A to SUM, COUT open
proc fa_chain {b cin} {
    paths_tmp [join [list "module chain (chain_in, chain_out);" "input chain_in;" "output chain_out;" \
        "wire n1, n2;" "sky130_fd_sc_hd__inv_1 u1 (.A(chain_in), .Y(n1));" \
        "sky130_fd_sc_hd__fa_1 u2 (.A(n1), .B($b), .CIN($cin), .SUM(n2));" \
        "sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(chain_out));" "endmodule" ""] \n] strand_paths.v
}
# rounded OpenSTA delays and output edges
proc fa_sta {v} {
    set sta [strand::paths::sta_delays [file join $::cases paths_fa.lib] $v [strand::paths::read_chain $v] {0.2} {0.015}]
    lmap edge {rise fall} {list $edge [dict get $sta [list 0 0 $edge] oedge] [format %.4f [dict get $sta [list 0 0 $edge] delay]]}
}

test paths-sta-2.4 {a pin not unate (fa_1 A to SUM) made positive by its constants: the positive group's delays, COUT left open} -body {
    # The rise is inv_1 fall 0.020 + fa_1 positive fall 0.120 + inv_1 rise 0.030 = 0.170.
    # The fall is inv_1 rise 0.030 + positive rise 0.100 + inv_1 fall 0.020 = 0.150.
    fa_sta [fa_chain 1'b0 1'b0]
} -result {{rise rise 0.1700} {fall fall 0.1500}}

test paths-sta-2.5 {the same pin made negative by other constants: the negative group's delays} -body {
    # With B = 1 and CIN = 0, SUM = !A. The rise is inv_1 fall 0.020 + negative rise 0.300 +
    # inv_1 fall 0.020 = 0.340, and the fall is 0.030 + 0.350 + 0.030 = 0.410.
    fa_sta [fa_chain 1'b1 1'b0]
} -result {{rise fall 0.3400} {fall rise 0.4100}}

test paths-sta-2.6 {a chain still not unate end to end (fa_1's B on the chain too) fails} -body {
    fa_sta [fa_chain chain_in 1'b0]
} -returnCodes error -match glob -result {paths: sta exited with status 1*: 4 paths from the rise of chain_in to chain_out, not one*}

# the STA report parser

set good "PATH 0 0 0.2 0.015 rise fall 0.196757\nPATH 0 0 0.2 0.015 fall rise 0.151\nPATHS DONE\n"

test paths-parse-3.1 {a whole report parses} -body {
    set r [strand::paths::parse_sta $good {0.2} {0.015}]
    list [dict get $r {0 0 rise}] [dict get $r {0 0 fall}]
} -result {{delay 0.196757 oedge fall} {delay 0.151 oedge rise}}

test paths-parse-3.2 {a garbled line fails} -body {
    strand::paths::parse_sta "PATH 0 0 0.2 0.015 rise fall 0.19x\nPATH 0 0 0.2 0.015 fall rise 0.151\nPATHS DONE\n" {0.2} {0.015}
} -returnCodes error -result {paths: sta report line 1 not understood: PATH 0 0 0.2 0.015 rise fall 0.19x}

test paths-parse-3.3 {a warning line fails} -body {
    strand::paths::parse_sta "Warning: something\n$good" {0.2} {0.015}
} -returnCodes error -result {paths: sta report line 1 not understood: Warning: something}

test paths-parse-3.4 {a missing figure fails} -body {
    strand::paths::parse_sta "PATH 0 0 0.2 0.015 rise fall 0.196757\nPATHS DONE\n" {0.2} {0.015}
} -returnCodes error -result {paths: sta report has no fall path at slew 0.2, load 0.015}

test paths-parse-3.5 {a report cut short fails} -body {
    strand::paths::parse_sta "PATH 0 0 0.2 0.015 rise fall 0.196757\nPATH 0 0 0.2 0.015 fall rise 0.151\n" {0.2} {0.015}
} -returnCodes error -result {paths: sta report has no PATHS DONE (cut short)}

test paths-parse-3.6 {an empty report fails} -body {
    strand::paths::parse_sta "" {0.2} {0.015}
} -returnCodes error -result {paths: sta report has no PATHS DONE (cut short)}

test paths-parse-3.7 {a point given twice fails} -body {
    strand::paths::parse_sta "PATH 0 0 0.2 0.015 rise fall 0.19\n$good" {0.2} {0.015}
} -returnCodes error -result {paths: sta report line 2: point given twice}

test paths-parse-3.8 {a slew other than the one asked for fails} -body {
    strand::paths::parse_sta [string map {"0 0 0.2 0.015 fall" "0 0 0.21 0.015 fall"} $good] {0.2} {0.015}
} -returnCodes error -result {paths: sta report line 2: slew 0.21, asked for 0.2}

test paths-parse-3.9 {a point not asked for fails} -body {
    strand::paths::parse_sta "PATH 1 0 0.2 0.015 rise fall 0.19\n$good" {0.2} {0.015}
} -returnCodes error -result {paths: sta report line 1: point 1 0 rise was not asked for}

test paths-parse-3.10 {a delay that is not positive fails} -body {
    strand::paths::parse_sta [string map {0.151 0} $good] {0.2} {0.015}
} -returnCodes error -result {paths: sta report line 2: delay 0 is not positive}

test paths-parse-3.11 {a line after PATHS DONE fails} -body {
    strand::paths::parse_sta "${good}PATH 0 0 0.2 0.015 rise fall 0.19\n" {0.2} {0.015}
} -returnCodes error -result {paths: sta report line 4 after PATHS DONE: PATH 0 0 0.2 0.015 rise fall 0.19}

test paths-parse-3.12 {a chain that is not unate fails} -body {
    strand::paths::parse_sta [string map {"fall rise" "fall fall"} $good] {0.2} {0.015}
} -returnCodes error -result {paths: the chain is not unate: both input edges give an output fall}

# the chain Verilog

test paths-chain-4.1 {the three-stage test chain reads as the chain, constants on the side inputs} -body {
    list [dict get $chain top] [dict get $chain in] [dict get $chain out] \
        [lmap i [dict get $chain instances] {list [dict get $i cell] [dict get $i inst]}] \
        [dict get [lindex [dict get $chain instances] 1] conns]
} -result {chain chain_in chain_out {{sky130_fd_sc_hd__inv_1 u1} {sky130_fd_sc_hd__a2111oi_1 u2} {sky130_fd_sc_hd__inv_1 u3}} {A1 n1 A2 1'b1 B1 1'b0 C1 1'b0 D1 1'b0 Y n2}}

test paths-chain-4.2 {a positional connection fails} -body {
    strand::paths::read_chain [paths_tmp "module c (a, y);\ninput a;\noutput y;\nsky130_fd_sc_hd__inv_1 u1 (a, y);\nendmodule\n"]
} -returnCodes error -match glob -result {paths: *: instance u1: `a` is not a named connection}

test paths-chain-4.3 {an undeclared net fails} -body {
    strand::paths::read_chain [paths_tmp "module c (a, y);\ninput a;\noutput y;\nsky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(z));\nendmodule\n"]
} -returnCodes error -match glob -result {paths: *: instance u1: net z is not declared}

test paths-chain-4.4 {two inputs fail} -body {
    strand::paths::read_chain [paths_tmp "module c (a, b, y);\ninput a, b;\noutput y;\nsky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));\nendmodule\n"]
} -returnCodes error -match glob -result {paths: *: the chain needs one input and one output port}

test paths-chain-4.5 {a missing chain file fails} -body {
    strand::paths::read_chain /nonexistent/chain.v
} -returnCodes error -result {paths: no chain Verilog /nonexistent/chain.v}

test paths-chain-4.6 {a net named as an open output's node fails} -body {
    strand::paths::read_chain [paths_tmp "module c (a, y);\ninput a;\noutput y;\nwire open_u1_Y;\nsky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(open_u1_Y));\nsky130_fd_sc_hd__inv_1 u2 (.A(open_u1_Y), .Y(y));\nendmodule\n"]
} -returnCodes error -match glob -result {paths: *: net name open_u1_Y is kept for open outputs}

# cells of the committed library
# A configured cell left out of the library, such as ebufn_4 now, is not on the chain.
proc toml_cells {} {
    set file [file join [strand::root] liberty plain tt_025C_1v80 strand_hd.lib]
    set cells [strand::mapping::lib_cells $file]
    if {[llength $cells] == 0} { error "no cell in $file" }
    return $cells
}

# faults of CHAIN as a chain of stages
# Each stage must have one input on the previous net and the others on constants, and one output
# on a net and the others open. Inputs and outputs are as ccc finds them in the kit netlists.
proc chain_faults {chain} {
    set spice [dict get [strand::corner::kit] spice]
    set faults {}
    set cells {}
    set net [dict get $chain in]
    foreach i [dict get $chain instances] {
        set inst [dict get $i inst]
        set cell [dict get $i cell]
        lappend cells $cell
        set rec [strand::ccc::build [strand::netlist::read $cell $spice]]
        set conns [dict get $i conns]
        foreach pin [dict keys $conns] {
            if {$pin ni [concat [dict get $rec inputs] [dict get $rec outputs]]} { lappend faults "$inst: $pin is no signal pin" }
        }
        set on {}
        foreach pin [dict get $rec inputs] {
            if {![dict exists $conns $pin]} { lappend faults "$inst: input $pin unconnected"; continue }
            set n [dict get $conns $pin]
            if {$n ni {1'b0 1'b1}} { lappend on $pin $n }
        }
        if {$on ne [list [lindex $on 0] $net]} { lappend faults "$inst: inputs on nets $on, not one on $net" }
        set out {}
        foreach pin [dict get $rec outputs] {
            if {[dict exists $conns $pin]} { lappend out $pin [dict get $conns $pin] }
        }
        if {[llength $out] != 2 || [string match 1'b? [lindex $out 1]]} { lappend faults "$inst: outputs on $out, not one on a net"; continue }
        set net [lindex $out 1]
    }
    if {$net ne [dict get $chain out]} { lappend faults "the last stage drives $net, not [dict get $chain out]" }
    return [list $faults $cells]
}

test paths-chain-4.7 {the chains of sta/ cross every cell of the library's list, each side input on a constant} -body {
    set faults {}; set cells {}
    foreach {file spec} $strand::paths::chains {
        lassign [chain_faults [strand::paths::read_chain [file join [strand::root] sta $file]]] f c
        lappend faults {*}$f
        lappend cells {*}$c
    }
    # The sequential cells start and end paths and are crossed by none.
    set spice [dict get [strand::corner::kit] spice]
    set lib [lmap c [toml_cells] {expr {[dict exists [strand::ccc::build [strand::netlist::read $c $spice]] sequential] ? [continue] : $c}}]
    foreach c $lib { if {$c ni $cells} { lappend faults "$c of the library not crossed" } }
    foreach c $cells { if {$c ni $lib} { lappend faults "$c not in the library" } }
    set faults
} -result {}

# OpenSTA reads the sense on the kit's Liberty, whose fa_1 A to SUM groups carry no `when`, so
# only the functions under the constants decide. Five stages invert (inv_1 twice, a2111oi_1,
# mux2i_2, nand2_1) and three do not (o2bb2ai_4 through A1_N, fa_1 A to SUM, buf_1).
test paths-chain-4.8 {sta/chain.v is unate end to end: OpenSTA on the kit's Liberty finds one path an input edge, negative} -body {
    set shipped [dict get [strand::corner::load tt_025C_1v80] shipped]
    set sta [strand::paths::sta_delays $shipped $prodv [strand::paths::read_chain $prodv] {0.15} {0.005}]
    list [dict get $sta {0 0 rise} oedge] [dict get $sta {0 0 fall} oedge]
} -result {fall rise}

test paths-chain-4.10 {sta/chain_short.v is unate end to end and negative, as chain.v is} -body {
    set shipped [dict get [strand::corner::load tt_025C_1v80] shipped]
    set short [file join [strand::root] sta chain_short.v]
    set sta [strand::paths::sta_delays $shipped $short [strand::paths::read_chain $short] {0.15} {0.005}]
    list [dict get $sta {0 0 rise} oedge] [dict get $sta {0 0 fall} oedge]
} -result {fall rise}

test paths-chain-4.9 {the test of the chain's stages finds an input left floating and a side input on a net} -body {
    set c [paths_tmp "module c (a, y);\ninput a;\noutput y;\nwire n1;\nsky130_fd_sc_hd__nand2_1 u1 (.A(a), .Y(n1));\nsky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(a), .Y(y));\nendmodule\n"]
    lindex [chain_faults [strand::paths::read_chain $c]] 0
} -result {{u1: input B unconnected} {u2: inputs on nets A n1 B a, not one on n1}}

# the deck

set netlist [paths_tmp [join {
    ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
    "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    ".ends"
    ".subckt sky130_fd_sc_hd__a2111oi_1 A1 A2 B1"
    "+ C1 D1 VGND VNB VPB VPWR Y"
    "X3 Y A1 a_568_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    "X4 a_568_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    "X5 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    "X6 Y C1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    "X7 Y D1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    ".ends"
    ".subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM"
    "X0 COUT A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    "X1 SUM A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    "X2 SUM B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    "X3 SUM CIN VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    ".ends"} \n] strand_paths.spice]
set sta1 [dict create {0 0 rise} {delay 0.2 oedge fall} {0 0 fall} {delay 0.15 oedge rise}]

test paths-deck-5.1 {ramps from the slew thresholds and the derate, per edge} -body {
    list [format %.6g [strand::paths::ramp $hcorner 0.3 rise]] [format %.6g [strand::paths::ramp $hcorner 0.3 fall]]
} -result {0.25 0.1875}

test paths-deck-5.2 {the deck: instances with constants, one transient an edge from the other rail, thresholds per edge, the output's last value} -body {
    set plan [strand::paths::plan $sta1 {0.3} {0.01}]
    set d [strand::paths::deck $hcorner [strand::paths::circuit $hcorner $netlist $chain] $chain $plan {0.3} {0.01} 0]
    set t [dict get $d text]
    list $plan [regexp -line -inline {^Xu2 .*$} $t] [regexp -line -inline {^VIN .*$} $t] \
        [regexp -all -line -inline {^(?:alter|tran|meas|let) .*$} $t] [dict get $d jobs] \
        [regexp -all -line {^destroy all$} $t]
} -result {{s0l0r {0 0 rise fall} s0l0f {0 0 fall rise}} {{Xu2 n1 tie_hi tie_lo tie_lo tie_lo rail_VGND rail_VNB rail_VPB rail_VPWR n2 sky130_fd_sc_hd__a2111oi_1}} {{VIN chain_in 0 PWL(0 0 1 0)}} {{alter @vin[pwl] = [ 0 0 0.1n 0 0.35n 1.8 ]} {alter cload = 0.01p} {tran 0.002n 1.8n} {meas tran d trig v(chain_in) val=0.9 rise=1 targ v(chain_out) val=0.9 fall=1} {meas tran v_start find v(chain_out) at=0.1n} {let v_end = v(chain_out)[length(v(chain_out)) - 1]} {alter @vin[pwl] = [ 0 1.8 0.1n 1.8 0.2875n 0 ]} {alter cload = 0.01p} {tran 0.002n 1.675n} {meas tran d trig v(chain_in) val=0.72 fall=1 targ v(chain_out) val=1.08 rise=1} {meas tran v_start find v(chain_out) at=0.1n} {let v_end = v(chain_out)[length(v(chain_out)) - 1]}} {s0l0r {d v_start v_end} s0l0f {d v_start v_end}} 2}

test paths-deck-5.3 {a netlist without a cell of the chain fails} -body {
    strand::paths::circuit $hcorner [paths_tmp ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n"] $chain
} -returnCodes error -match glob -result {netlist: *: no .subckt sky130_fd_sc_hd__a2111oi_1 in the file}

test paths-deck-5.4 {a missing netlist file fails} -body {
    strand::paths::circuit $hcorner /nonexistent/cells.spice $chain
} -returnCodes error -result {paths: no netlist file /nonexistent/cells.spice}

test paths-deck-5.5 {a garbled .subckt (no .ends) fails} -body {
    strand::paths::circuit $hcorner [paths_tmp ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"] $chain
} -returnCodes error -match glob -result {netlist: *: cell sky130_fd_sc_hd__inv_1: no .ends}

test paths-deck-5.6 {a chain pin the cell does not have fails} -body {
    set c [paths_tmp "module c (a, y);\ninput a;\noutput y;\nsky130_fd_sc_hd__inv_1 u1 (.B(a), .Y(y));\nendmodule\n"]
    strand::paths::circuit $hcorner $netlist [strand::paths::read_chain $c]
} -returnCodes error -result {paths: instance u1: sky130_fd_sc_hd__inv_1 has no pin B}

test paths-deck-5.7 {the hold doubles with each extension} -body {
    lmap e {0 1 2} { format %.6g [strand::paths::hold 0.25 3 $e] }
} -result {1.45 2.9 5.8}

test paths-deck-5.8 {the hold grows with the chain's stage count} -body {
    list [format %.6g [strand::paths::hold 0.25 1 0]] [format %.6g [strand::paths::hold 0.25 8 0]]
} -result {0.65 3.45}

test paths-deck-5.9 {a chain of no stage has no hold} -body {
    strand::paths::hold 0.25 0 0
} -returnCodes error -result {paths: 0 stages is not a chain}

# inv_1 into fa_1 A to SUM, CIN left out when empty
proc fa_deck_chain {cin} {
    set c [expr {$cin eq "" ? "" : ", .CIN($cin)"}]
    strand::paths::read_chain [paths_tmp "module c (a, y);\ninput a;\noutput y;\nwire n1;\nsky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));\nsky130_fd_sc_hd__fa_1 u2 (.A(n1), .B(1'b0)$c, .SUM(y));\nendmodule\n"]
}

test paths-deck-5.10 {an output the chain leaves unconnected (fa_1's COUT) gets a node of its own} -body {
    regexp -line -inline {^Xu2 .*$} [dict get [strand::paths::circuit $hcorner $netlist [fa_deck_chain 1'b0]] instances]
} -result {{Xu2 n1 tie_lo tie_lo rail_VGND rail_VNB rail_VPB rail_VPWR open_u2_COUT y sky130_fd_sc_hd__fa_1}}

test paths-deck-5.11 {an input the chain leaves unconnected fails} -body {
    strand::paths::circuit $hcorner $netlist [fa_deck_chain ""]
} -returnCodes error -result {paths: instance u2: input CIN of sky130_fd_sc_hd__fa_1 is not connected}

# judging a job

# job results from two levels
proc lv {start end {d 1e-10}} { dict create d $d v_start $start v_end $end }

test paths-judge-6.1 {settled levels pass, either sense} -body {
    list [strand::paths::judge j [lv 1.7641 0.0359] 1.8 fall] [strand::paths::judge j [lv 0.0359 1.7641] 1.8 rise]
} -result {{} {}}

test paths-judge-6.2 {an end level just short of settled high asks for a longer hold} -body {
    strand::paths::judge j [lv 0.0 1.7639] 1.8 rise
} -result {output at 1.7639 V at the end of the transient, not settled high}

test paths-judge-6.3 {an end level just short of settled low asks for a longer hold} -body {
    strand::paths::judge j [lv 1.8 0.0361] 1.8 fall
} -result {output at 0.0361 V at the end of the transient, not settled low}

test paths-judge-6.4 {a start level just short of settled high fails at once} -body {
    strand::paths::judge j [lv 1.7639 0.0] 1.8 fall
} -returnCodes error -result {paths: job j: output at 1.7639 V before the input edge, not settled high}

test paths-judge-6.5 {a start level of the other sense than STA's fails at once} -body {
    strand::paths::judge j [lv 1.8 0.0] 1.8 rise
} -returnCodes error -result {paths: job j: output at 1.8 V before the input edge, not settled low}

test paths-judge-6.6 {a delay that did not trigger asks for a longer hold} -body {
    strand::paths::judge j [dict create v_start 1.8 v_end 0.0] 1.8 fall
} -result {no delay (the measurement did not trigger)}

test paths-judge-6.7 {a job with no results asks for a longer hold} -body {
    strand::paths::judge j {} 1.8 fall
} -result {no delay (the measurement did not trigger)}

# extensions on a stand-in runner

# stand-in for strand::runner::run
# Job J ends unsettled while fake_bad(J) > 0 and gives no results while fake_dead(J) > 0, each
# counted down per run. Each deck is logged in fake_log as {extension {job stop ...}}, and
# fake_err, when set, becomes its __error__.
proc fake_run {decks args} {
    set out {}
    foreach d $decks {
        regexp {extension ([0-9]+)\)} [dict get $d name] -> ext
        set stops {}
        set r [dict create]
        if {[info exists ::fake_err]} { dict set r __error__ $::fake_err }
        dict for {job names} [dict get $d jobs] {
            regexp "\\* job $job:\[^\\n\]*\\n\[^\\n\]*\\n\[^\\n\]*\\ntran \\S+ (\\S+)n" [dict get $d text] -> stop
            lappend stops $job $stop
            if {[dict exists $::fake_dead $job] && [dict get $::fake_dead $job] > 0} {
                dict incr ::fake_dead $job -1
                continue
            }
            set fall [string match *r $job]
            set vend [expr {$fall ? 0.0 : 1.8}]
            if {[dict exists $::fake_bad $job] && [dict get $::fake_bad $job] > 0} {
                dict incr ::fake_bad $job -1
                set vend 0.9
            }
            dict set r $job [dict create d 2e-10 v_start [expr {$fall ? 1.8 : 0.0}] v_end $vend]
        }
        lappend ::fake_log [list $ext $stops]
        lappend out $r
    }
    return $out
}
set sta2 [dict create {0 0 rise} {delay 0.2 oedge fall} {0 0 fall} {delay 0.15 oedge rise} \
    {0 1 rise} {delay 0.3 oedge fall} {0 1 fall} {delay 0.25 oedge rise}]
set plan2 [strand::paths::plan $sta2 {0.3} {0.002 0.02}]
proc fake_sim {bad dead} {
    set ::fake_bad $bad; set ::fake_dead $dead; set ::fake_log {}
    strand::paths::simulate $::hcorner $::netlist $::chain $::plan2 {0.3} {0.002 0.02} fake_run
}

test paths-ext-7.1 {all settled: one run} -body {
    set r [fake_sim {} {}]
    list [dict keys $r] $fake_log
} -result {{s0l0r s0l0f s0l1r s0l1f} {{0 {s0l0r 1.8 s0l0f 1.675 s0l1r 1.8 s0l1f 1.675}}}}

test paths-ext-7.2 {a job unsettled twice runs again with its hold doubled twice, then passes} -body {
    set r [fake_sim {s0l1f 2} {}]
    list [dict get $r s0l1f v_end] $fake_log
} -result {1.8 {{0 {s0l0r 1.8 s0l0f 1.675 s0l1r 1.8 s0l1f 1.675}} {1 {s0l1f 3.0625}} {2 {s0l1f 5.8375}}}}

test paths-ext-7.3 {a job unsettled three times fails the bench} -body {
    fake_sim {s0l1f 3} {}
} -returnCodes error -result {paths: 1 transient(s) did not trigger or settle after 2 extensions, e.g. job s0l1f: output at 0.9 V at the end of the transient, not settled high}

test paths-ext-7.4 {a job without results twice (a failed deck) runs again, then passes} -body {
    set r [fake_sim {} {s0l0r 2}]
    list [dict get $r s0l0r d] [lmap x $fake_log {lindex $x 0}]
} -result {2e-10 {0 1 2}}

test paths-ext-7.5 {a failed deck's error is named when its jobs never complete} -body {
    set ::fake_err "deck paths_chain failed: line 7: unexpected output: garbled"
    try { fake_sim {} {s0l0r 3} } finally { unset ::fake_err }
} -returnCodes error -result {paths: 1 transient(s) did not trigger or settle after 2 extensions, e.g. job s0l0r: no delay (the measurement did not trigger) (deck paths_chain failed: line 7: unexpected output: garbled)}

# points and the worst

proc job {d} { dict create d $d v_start 1.8 v_end 0 }

test paths-figure-8.1 {errors per point and the worst, worst first} -body {
    set p [strand::paths::figure $sta2 [dict create s0l0r [job 0.1e-9] s0l0f [job 0.15e-9] s0l1r [job 0.3e-9] s0l1f [job 0.25e-9]] $plan2 {0.1} {0.002 0.02}]
    list [lmap x $p {format %.4g [dict get $x error]}] [format %.4g [strand::paths::worst $p]]
} -result {{100 0 0 0} 100}

test paths-figure-8.2 {errors per point and the worst, worst last} -body {
    set p [strand::paths::figure $sta2 [dict create s0l0r [job 0.2e-9] s0l0f [job 0.15e-9] s0l1r [job 0.3e-9] s0l1f [job 0.2e-9]] $plan2 {0.1} {0.002 0.02}]
    list [lmap x $p {format %.4g [dict get $x error]}] [format %.4g [strand::paths::worst $p]]
} -result {{0 0 0 25} 25}

test paths-figure-8.3 {a job missing from ngspice's results fails} -body {
    strand::paths::figure $sta2 [dict create s0l0r [job 0.2e-9] s0l0f [job 0.15e-9] s0l1r [job 0.3e-9]] $plan2 {0.1} {0.002 0.02}
} -returnCodes error -result {paths: ngspice gave no job s0l1f}

test paths-figure-8.4 {an ngspice delay that is not positive fails} -body {
    strand::paths::figure $sta2 [dict create s0l0r [job 0.2e-9] s0l0f [job 0.15e-9] s0l1r [job -1e-12] s0l1f [job 0.2e-9]] $plan2 {0.1} {0.002 0.02}
} -returnCodes error -match glob -result {paths: job s0l1r: ngspice delay -0.001* ns of the rise is not positive}

test paths-figure-8.5 {no point gives no worst} -body {
    strand::paths::worst {}
} -returnCodes error -result {paths: no point, so no worst error}

# the whole bench, once

test paths-run-9.1 {the bench runs both sides and prints its points and the figure} -body {
    set corner [strand::corner::load tt_025C_1v80]
    set spice [dict get [strand::corner::kit] spice]
    set w [strand::paths::run $hand $corner $spice -chain $chainv -slews {0.15} -loads {0.005}]
    string is double -strict $w
} -match glob -output {paths: paths_chain3.v, input rise, slew 0.15 ns, load 0.005 pF: sta 0.* ns, ngspice 0.* ns, error *%
paths: paths_chain3.v, input fall, slew 0.15 ns, load 0.005 pF: sta 0.* ns, ngspice 0.* ns, error *%
worst_error_pct = *
} -result 1

test paths-run-9.6 {an ngspice transient too short for the output to cross fails, never defaulted} -body {
    set corner [strand::corner::load tt_025C_1v80]
    set spice [dict get [strand::corner::kit] spice]
    set keep [list $strand::paths::stage_bound $strand::paths::extensions]
    # A hold of 1.5 ps after a 33 ps ramp stops the run before the chain's output moves.
    set strand::paths::stage_bound 0.0005
    set strand::paths::extensions 0
    try {
        strand::paths::simulate $corner $spice $chain [strand::paths::plan $sta1 {0.02} {0.002}] {0.02} {0.002}
    } finally {
        lassign $keep strand::paths::stage_bound strand::paths::extensions
    }
} -returnCodes error -match glob -result {paths: 2 transient(s) did not trigger or settle after 0 extensions, e.g. job s0l0r: no delay (the measurement did not trigger) (deck paths_chain (2 jobs, extension 0) failed*}

test paths-run-9.7 {sta/chain.v runs on the kit netlists: fa_1's COUT on its own node, both edges settle from the sense OpenSTA gives} -body {
    set corner [strand::corner::load tt_025C_1v80]
    set spice [dict get [strand::corner::kit] spice]
    set r [strand::paths::simulate $corner $spice [strand::paths::read_chain $prodv] [strand::paths::plan $sta1 {0.15} {0.005}] {0.15} {0.005}]
    lmap job {s0l0r s0l0f} {expr {[dict get $r $job d] > 0}}
} -result {1 1}

test paths-run-9.8 {a library with a cell the chain does not cross fails} -body {
    set c [paths_tmp "module c (a, y);\ninput a;\noutput y;\nwire n1;\nsky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));\nsky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y));\nendmodule\n"]
    strand::paths::run $hand [strand::corner::load tt_025C_1v80] /nonexistent/cells.spice -chain $c
} -returnCodes error -match glob -result {paths: the chains cross no sky130_fd_sc_hd__a2111oi_1 of the library */paths_hand.lib}

test paths-run-9.4 {a library whose thresholds are not the corner's fails} -body {
    strand::paths::run $hand $hcorner /nonexistent/cells.spice
} -returnCodes error -result {paths: the library's output_threshold_pct_rise is 50, the corner's 60}

test paths-run-9.5 {a library without a threshold fails} -body {
    set f [open $hand]; set text [read $f]; close $f
    set lib [paths_tmp [string map {"slew_derate_from_library : 1;" ""} $text] strand_paths.lib]
    set c [dict replace $hcorner header {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1}]
    strand::paths::run $lib $c /nonexistent/cells.spice
} -returnCodes error -match glob -result {paths: the library * has no slew_derate_from_library}

test paths-run-9.2 {an unknown option fails} -body {
    strand::paths::run $hand $hcorner /nonexistent/cells.spice -slew {0.1}
} -returnCodes error -result {paths: unknown option -slew (-chain, -chains, -slews, -loads)}

test paths-run-9.3 {a slew that is not a positive number fails} -body {
    strand::paths::run $hand $hcorner /nonexistent/cells.spice -slews {0.1 0}
} -returnCodes error -result {paths: slews: 0 is not a positive number}

foreach f [lsort -unique [set ::paths_tmps]] { file delete $f }
# inv_1 driving ebufn_4's enable input
# TE_B's written fall_capacitance is the largest over the states of A, and at slow input slews
# inv_1's fall delay is steep in its load, so OpenSTA's first stage runs long against the chain.
# the committed 25 C library cut to CELLS
proc sub_library {cells} {
    set f [open [file join [strand::root] liberty plain tt_025C_1v80 strand_hd.lib]]; set lines [split [read $f] \n]; close $f
    set out {}; set keep 1
    foreach line $lines {
        if {[regexp {^    cell \("(\S+)"\) \{$} $line -> cell]} { set keep [expr {$cell in $cells}] }
        if {$keep} { lappend out $line }
        if {$line eq "    \}" && !$keep} { set keep 1 }
    }
    return [paths_tmp [join $out \n]]
}
test paths-cells-1 {a library of a2111oi_1 alone, which no chain of sta/ holds whole, is timed on a chain of its own cells} -body {
    set corner [strand::corner::load tt_025C_1v80]
    set lib [sub_library {sky130_fd_sc_hd__a2111oi_1}]
    set w [strand::paths::run $lib $corner [dict get [strand::corner::kit] spice] -slews {0.15} -loads {0.005}]
    expr {$w <= 10.0 ? "within" : [format "%.2f%%" $w]}
} -result within
test paths-enable-1 {a chain of inv_1 into ebufn_4's enable edge, 0.6 ns and 2 fF, is timed within 10%} -body {
    set corner [strand::corner::load tt_025C_1v80]
    set lib [sub_library {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__ebufn_4}]
    set w [strand::paths::run $lib $corner [dict get [strand::corner::kit] spice] \
        -chains [list [file join $cases paths_enable_inv.v] {edges rise hold {net n2 level 0}}] -slews {0.6} -loads {0.002}]
    expr {$w <= 10.0 ? "within" : [format "%.2f%%" $w]}
} -match glob -output * -result within

cleanupTests
