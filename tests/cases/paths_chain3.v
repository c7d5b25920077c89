// three-stage test chain
// With A2 = 1 and B1 = C1 = D1 = 0, a2111oi_1 gives Y = !A1. Its side inputs are the constants
// 1'b1 and 1'b0, not ports held by set_case_analysis.
module chain (chain_in, chain_out);
  input chain_in;
  output chain_out;
  wire n1, n2;
  sky130_fd_sc_hd__inv_1 u1 (.A(chain_in), .Y(n1));
  sky130_fd_sc_hd__a2111oi_1 u2 (.A1(n1), .A2(1'b1), .B1(1'b0), .C1(1'b0), .D1(1'b0), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(chain_out));
endmodule
