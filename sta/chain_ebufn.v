// ebufn_4 enabled, its A to Z between two inverters
module chain_ebufn (chain_in, chain_out);
  input chain_in;
  output chain_out;
  wire n1, n2;
  sky130_fd_sc_hd__inv_1 u1 (.A(chain_in), .Y(n1));
  sky130_fd_sc_hd__ebufn_4 u2 (.A(n1), .TE_B(1'b0), .Z(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(chain_out));
endmodule
