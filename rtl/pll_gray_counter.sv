`timescale 1ns / 1ps

// free-running counter whose registered Gray code changes one bit an edge
module pll_gray_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);
    logic             rst_local_n;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    pll_reset_sync reset_sync (
        .clk       (clk),
        .rst_n     (rst_n),
        .rst_sync_n(rst_local_n)
    );

    assign count_next = count + 1'b1;

    always_ff @(posedge clk or negedge rst_local_n) begin
        if (!rst_local_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end
endmodule
