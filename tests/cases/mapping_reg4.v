// A 4-bit register: flip-flops, which a library of combinational cells cannot map
// (tests/mapping.test: the design counts as a failure, the bench still runs).
module mapping_reg4 (
    input            clk,
    input      [3:0] d,
    output reg [3:0] q
);
    always @(posedge clk) q <= d;
endmodule
