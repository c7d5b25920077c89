# Yosys stand-in that never proves
# The halfway mode prints SAT's success line and then fails, as a run that breaks after the proof.
switch -- [lindex $argv 0] {
    silent { exit 0 }
    error { puts "ERROR: stand-in for Yosys"; exit 1 }
    halfway { puts "SAT proof finished - no model found: SUCCESS!"; puts "ERROR: stand-in broke"; exit 1 }
    default { puts stderr "proof_yosys_stub: unknown mode"; exit 2 }
}
