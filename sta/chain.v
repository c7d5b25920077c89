// The timed-path chain of strand-scout's `paths` bench (architecture, section 6), through every
// cell of the plain library:
// chain_in -> inv_1 -> a2111oi_1 (A1; A2 = 1, B1 = C1 = D1 = 0: Y = !A1)
//   -> mux2i_2 (A0; A1 = 0, S = 0: Y = !A0) -> nand2_1 (A; B = 1: Y = !A)
//   -> o2bb2ai_4 (A1_N; A2_N = 1, B1 = 1, B2 = 0: Y = A1_N)
//   -> fa_1 (A to SUM; B = 0, CIN = 0: SUM = A, a state of SUM's positive group)
//   -> buf_1 -> inv_1 -> chain_out.
// (ebufn_4 joins the chain, enabled, when the library holds it; it is left out now.)
// The bench builds its ngspice chain from this file too, so both sides time the same chain.
// fa_1's COUT is left unconnected: OpenSTA leaves it unloaded and the ngspice chain gives it a
// node of its own (open_u6_COUT). fa_1's A -> SUM is not unate; OpenSTA takes its sense from
// the constants (see sta/paths.tcl).
//
// The side inputs of a2111oi_1 are the constants 1'b1 and 1'b0 (A2 = 1, B1 = C1 = D1 = 0:
// Y = !A1), not ports held by set_case_analysis. OpenSTA 3.1 handles both for the `when`
// choice (the A1 group whose `when` is true under the constants is used, the group without
// `when` is "Disabled by constant"), but with ports under set_case_analysis it still
// delay-calculates the arcs from A2, B1, C1 and D1 (each "Disabled by constant") at the ports'
// zero slew and takes the largest slew into Y over all arcs: on a scratch library the slew at
// Y rose from 0.256 ns (A1's arc) to 0.296 ns (B1's) at 150 ps and 20 fF, and the path delay
// by 2%. (OpenSTA's issue tracker has this leak fixed after 3.1: The-OpenROAD-Project/OpenSTA
// pull request 401, "dcalc: no slew merge for constant disabled arcs".) A constant net has no
// driver and no slew, so there only the A1 arcs set it.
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
