// mapping_add4 with its carry in left out: an RTL the mapped 4-bit adder is not equal to
// (tests/mapping.test: the proof must fail).
module mapping_add4 (
    input  [3:0] a,
    input  [3:0] b,
    input        ci,
    output [3:0] s,
    output       co
);
    assign {co, s} = a + b;
endmodule
