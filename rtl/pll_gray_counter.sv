`timescale 1ns / 1ps

// free-running counter whose registered Gray code changes one bit an edge
module pll_gray_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);
    localparam int LOW = WIDTH / 2;

    logic             rst_local_n;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;
    logic             low_full;

    pll_reset_sync reset_sync (
        .clk       (clk),
        .rst_n     (rst_n),
        .rst_sync_n(rst_local_n)
    );

    // the upper half steps on a carry registered one edge ahead, because one carry chain
    // over the whole count does not fit the 4.4 ns cnt_clk at the slow corner
    assign count_next = {count[WIDTH-1:LOW] + low_full, count[LOW-1:0] + 1'b1};

    always_ff @(posedge clk or negedge rst_local_n) begin
        if (!rst_local_n) begin
            count    <= '0;
            gray     <= '0;
            low_full <= 1'b0;
        end else begin
            count    <= count_next;
            gray     <= count_next ^ (count_next >> 1);
            low_full <= &count_next[LOW-1:0];
        end
    end
endmodule
