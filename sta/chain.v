// The paths bench builds its ngspice chain from this file too, so both sides time one chain.
//
// Tie side inputs to constants, not to ports under set_case_analysis. With such ports
// OpenSTA 3.1 still delay-calculates the disabled arcs at the ports' zero slew and hands on the
// largest slew into the output, which moved the path delay by 2%. OpenSTA fixed this after 3.1.
//
// fa_1's A to SUM is not unate, so OpenSTA takes its sense from the constants. Its COUT stays
// open and is unloaded on both sides.
module chain (chain_in, chain_out);
  input chain_in;
  output chain_out;
  wire n1, n2, n3, n4, n5, n6, n7;
  sky130_fd_sc_hd__inv_1 u1 (.A(chain_in), .Y(n1));
  sky130_fd_sc_hd__a2111oi_1 u2 (.A1(n1), .A2(1'b1), .B1(1'b0), .C1(1'b0), .D1(1'b0), .Y(n2));
  sky130_fd_sc_hd__mux2i_2 u3 (.A0(n2), .A1(1'b0), .S(1'b0), .Y(n3));
  sky130_fd_sc_hd__nand2_1 u4 (.A(n3), .B(1'b1), .Y(n4));
  sky130_fd_sc_hd__o2bb2ai_4 u5 (.A1_N(n4), .A2_N(1'b1), .B1(1'b1), .B2(1'b0), .Y(n5));
  sky130_fd_sc_hd__fa_1 u6 (.A(n5), .B(1'b0), .CIN(1'b0), .SUM(n6));
  sky130_fd_sc_hd__buf_1 u7 (.A(n6), .X(n7));
  sky130_fd_sc_hd__inv_1 u8 (.A(n7), .Y(chain_out));
endmodule
