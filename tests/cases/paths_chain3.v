// A three-stage chain for tests/paths.test, kept apart from the production chain sta/chain.v:
// chain_in -> inv_1 -> a2111oi_1 (A1; A2 = 1, B1 = C1 = D1 = 0: Y = !A1) -> inv_1 -> chain_out.
// The tests time it on tests/cases/paths_hand.lib (whose two cells it crosses) and simulate it
// on the kit netlists. The side inputs of a2111oi_1 are the constants 1'b1 and 1'b0, not ports
// held by set_case_analysis (see the header of sta/chain.v).
module chain (chain_in, chain_out);
  input chain_in;
  output chain_out;
  wire n1, n2;
  sky130_fd_sc_hd__inv_1 u1 (.A(chain_in), .Y(n1));
  sky130_fd_sc_hd__a2111oi_1 u2 (.A1(n1), .A2(1'b1), .B1(1'b0), .C1(1'b0), .D1(1'b0), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(chain_out));
endmodule
