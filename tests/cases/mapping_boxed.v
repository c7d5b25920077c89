// A design that instantiates a black box, a cell no Liberty file of the bench holds
// (tests/mapping.test: the mapped netlist keeps it, so the design counts as a failure).
(* blackbox *)
module mapping_box (
    input  a,
    output y
);
endmodule

module mapping_boxed (
    input  [1:0] a,
    output       y
);
    wire t;
    mapping_box u0 (.a(a[0] & a[1]), .y(t));
    assign y = ~t;
endmodule
