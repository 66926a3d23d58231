`timescale 1ns / 1ps

module pll_gray_decode #(
    parameter int WIDTH = 12
) (
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] binary
);
    for (genvar i = 0; i < WIDTH; i++) begin : decode
        assign binary[i] = ^(gray >> i);
    end
endmodule
