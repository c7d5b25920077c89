/* tests/proof.test: a garbled stand-in for a shipped library: inv_1's group does not close
   before the next cell begins. */
library (proof_shipped_garbled) {
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") { direction : input; }
        pin ("Y") { direction : output; function : "(!A)";
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") { direction : input; }
        pin ("B") { direction : input; }
        pin ("Y") { direction : output; function : "(!A) | (!B)"; }
    }
}
