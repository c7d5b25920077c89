/* A hand-made library for tests/proof.test: our functions of six cells, each of which the
   shipped tt Liberty holds. fa_1 and mux2i_2 write them with other operators than the shipped
   file (^, postfix ', space, +, *) so that the parser and the proof meet each of them. */
library (proof_ours) {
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
        pin ("Y") { direction : output; function : "(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)"; }
    }
    cell ("sky130_fd_sc_hd__ebufn_4") {
        pin ("A") { direction : input; }
        pin ("TE_B") { direction : input; }
        pin ("Z") { direction : output; function : "A"; three_state : "TE_B"; }
    }
    cell ("sky130_fd_sc_hd__fa_1") {
        pin ("A") { direction : input; }
        pin ("B") { direction : input; }
        pin ("CIN") { direction : input; }
        pin ("COUT") { direction : output; function : "A B + CIN (A ^ B)"; }
        pin ("SUM") { direction : output; function : "A ^ B ^ CIN ^ 0"; }
    }
    cell ("sky130_fd_sc_hd__mux2i_2") {
        pin ("A0") { direction : input; }
        pin ("A1") { direction : input; }
        pin ("S") { direction : input; }
        pin ("Y") { direction : output; function : "A0' S' + A1' * S"; }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") { direction : input; }
        pin ("B") { direction : input; }
        pin ("Y") { direction : output; function : "(A&B)' | 0"; }
    }
}
