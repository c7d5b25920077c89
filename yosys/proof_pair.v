// One proof of strand-scout's function bench (tcl/strand/proof.tcl), filled by string map.
// gold holds the shipped Liberty's expression, gate ours, each as a plain combinational output
// over the same inputs (never a tri-state buffer: Yosys's $tribuf has no SAT model).
// @WHAT@
module gold (@PORTS@);
@DECLS@
  assign proof_out = @GOLD@;
endmodule

module gate (@PORTS@);
@DECLS@
  assign proof_out = @GATE@;
endmodule
