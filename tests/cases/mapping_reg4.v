// A library of combinational cells cannot map these flip-flops, so the design fails and the
// bench still runs.
module mapping_reg4 (
    input            clk,
    input      [3:0] d,
    output reg [3:0] q
);
    always @(posedge clk) q <= d;
endmodule
