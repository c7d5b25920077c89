/* tests/proof.test: three_state on one side only. Our inv_1 has one (the shipped inv_1 has
   none); our ebufn_4 lacks the one the shipped ebufn_4 has. Both functions are right. */
library (proof_one_side) {
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") { direction : input; }
        pin ("Y") { direction : output; function : "!A"; three_state : "A"; }
    }
    cell ("sky130_fd_sc_hd__ebufn_4") {
        pin ("A") { direction : input; }
        pin ("TE_B") { direction : input; }
        pin ("Z") { direction : output; function : "A"; }
    }
}
