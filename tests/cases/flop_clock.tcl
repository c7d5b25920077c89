# dfxtp_1's first round at CORNER and its CLK to Q tables from a 2 x 2 starting grid without the
# constraint stage. timing.test and bench.test read the same run, and tests/all.tcl lays it down
# in the cache before the test files start. Returns the first round's record and the timing
# stage's.
proc flop_clock_run {corner} {
    set ff [lindex [strand::flow::sequential_round {sky130_fd_sc_hd__dfxtp_1} $corner 0] 0]
    set saved $strand::timing::grid
    set strand::timing::grid [dict create index_1 {0.02 0.3} index_2 {0.002 0.03}]
    try {
        set run [lindex [strand::timing::run [list $ff] $corner] 0]
    } finally {
        set strand::timing::grid $saved
    }
    return [list $ff $run]
}
