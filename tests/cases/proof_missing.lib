/* tests/proof.test: a cell the shipped library lacks (a made-up name), an output pin the
   shipped inv_1 lacks, and a nand2_1 whose function reads a name that is no input pin. */
library (proof_missing) {
    cell ("strand_made_up_cell") {
        pin ("A") { direction : input; }
        pin ("Y") { direction : output; function : "!A"; }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") { direction : input; }
        pin ("Y") { direction : output; function : "!A"; }
        pin ("Q") { direction : output; function : "A"; }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") { direction : input; }
        pin ("B") { direction : input; }
        pin ("Y") { direction : output; function : "!(A&C)"; }
    }
}
