// The carry in is left out, so the mapped 4-bit adder must fail to prove against this RTL.
module mapping_add4 (
    input  [3:0] a,
    input  [3:0] b,
    input        ci,
    output [3:0] s,
    output       co
);
    assign {co, s} = a + b;
endmodule
