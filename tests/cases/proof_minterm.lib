/* tests/proof.test: a2111oi_1 with one minterm too many (A1&A2&B1&C1&D1 gives 1); inv_1 right. */
library (proof_minterm) {
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") { direction : input; }
        pin ("Y") { direction : output; function : "!A"; }
    }
    cell ("sky130_fd_sc_hd__a2111oi_1") {
        pin ("A1") { direction : input; }
        pin ("A2") { direction : input; }
        pin ("B1") { direction : input; }
        pin ("C1") { direction : input; }
        pin ("D1") { direction : input; }
        pin ("Y") { direction : output; function : "(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1) | (A1&A2&B1&C1&D1)"; }
    }
}
