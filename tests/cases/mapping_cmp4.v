// A 4-bit unsigned comparator: the mapping bench's third design.
module mapping_cmp4 (
    input  [3:0] a,
    input  [3:0] b,
    output       lt,
    output       eq,
    output       gt
);
    assign lt = a < b;
    assign eq = a == b;
    assign gt = a > b;
endmodule
