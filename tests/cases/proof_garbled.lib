/* tests/proof.test: a garbled library (inv_1's group never closes). */
library (proof_garbled) {
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") { direction : input; }
        pin ("Y") { direction : output; function : "!A"; }
}
