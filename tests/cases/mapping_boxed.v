// No library holds this black box, so the mapped netlist keeps it and the design fails.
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
