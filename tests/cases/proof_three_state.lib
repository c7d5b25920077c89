/* tests/proof.test: ebufn_4 with its three_state inverted ("!TE_B" where the cell floats at
   TE_B = 1); its function is right. */
library (proof_three_state) {
    cell ("sky130_fd_sc_hd__ebufn_4") {
        pin ("A") { direction : input; }
        pin ("TE_B") { direction : input; }
        pin ("Z") { direction : output; function : "A"; three_state : "!TE_B"; }
    }
}
