# tests/proof.test: a stand-in for Yosys that never proves, run as `tclsh proof_yosys_stub.tcl
# MODE -s SCRIPT`. silent: prints nothing, exits 0. error: prints a Yosys-like error, exits 1.
# halfway: prints SAT's success line, then fails (exit 1), as a run that breaks after the proof.
switch -- [lindex $argv 0] {
    silent { exit 0 }
    error { puts "ERROR: stand-in for Yosys"; exit 1 }
    halfway { puts "SAT proof finished - no model found: SUCCESS!"; puts "ERROR: stand-in broke"; exit 1 }
    default { puts stderr "proof_yosys_stub: unknown mode"; exit 2 }
}
