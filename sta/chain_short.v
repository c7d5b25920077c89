// The chain of chain.v without fa_1, timed in its place on a library that leaves fa_1 out.
// Side inputs are tied to constants, as in chain.v.
module chain_short (chain_in, chain_out);
  input chain_in;
  output chain_out;
  wire n1, n2, n3, n4, n5, n6;
  sky130_fd_sc_hd__inv_1 u1 (.A(chain_in), .Y(n1));
  sky130_fd_sc_hd__a2111oi_1 u2 (.A1(n1), .A2(1'b1), .B1(1'b0), .C1(1'b0), .D1(1'b0), .Y(n2));
  sky130_fd_sc_hd__mux2i_2 u3 (.A0(n2), .A1(1'b0), .S(1'b0), .Y(n3));
  sky130_fd_sc_hd__nand2_1 u4 (.A(n3), .B(1'b1), .Y(n4));
  sky130_fd_sc_hd__o2bb2ai_4 u5 (.A1_N(n4), .A2_N(1'b1), .B1(1'b1), .B2(1'b0), .Y(n5));
  sky130_fd_sc_hd__buf_1 u6 (.A(n5), .X(n6));
  sky130_fd_sc_hd__inv_1 u7 (.A(n6), .Y(chain_out));
endmodule
