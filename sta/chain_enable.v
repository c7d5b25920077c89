// ebufn_4's enable edge, TE_B falling with A = 1, so that Z rises from the low rail
module chain_enable (chain_in, chain_out);
  input chain_in;
  output chain_out;
  wire n1;
  sky130_fd_sc_hd__ebufn_4 u1 (.A(1'b1), .TE_B(chain_in), .Z(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(chain_out));
endmodule
