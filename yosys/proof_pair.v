// gold holds the shipped expression and gate ours, each as plain logic, since Yosys has no SAT
// model for $tribuf.
// @WHAT@
module gold (@PORTS@);
@DECLS@
  assign proof_out = @GOLD@;
endmodule

module gate (@PORTS@);
@DECLS@
  assign proof_out = @GATE@;
endmodule
