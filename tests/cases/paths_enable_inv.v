// the enable edge driven by inv_1, TE_B falling with A = 1 so that Z rises from the low rail
module chain_enable (chain_in, chain_out);
  input chain_in;
  output chain_out;
  wire n1, n2;
  sky130_fd_sc_hd__inv_1 u1 (.A(chain_in), .Y(n1));
  sky130_fd_sc_hd__ebufn_4 u2 (.A(1'b1), .TE_B(n1), .Z(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(chain_out));
endmodule
