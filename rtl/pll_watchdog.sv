`timescale 1ns / 1ps

// clocked by fb_clk, because the reference it watches is the logic's own clock.
// stall holds until ref_clk has acknowledged it and the reference is back, so a
// short stop still reaches STATUS.
module pll_watchdog #(
    parameter int LIMIT = 8
) (
    input  logic fb_clk,
    input  logic rst_n,
    input  logic ref_toggle,
    input  logic armed,
    input  logic ack,
    output logic stall
);
    logic       rst_fb_n;
    logic       toggle_sync;
    logic       toggle_last;
    logic       armed_sync;
    logic       ack_sync;
    logic [3:0] idle_cycles;
    logic       ref_edge;

    pll_reset_sync reset_sync (
        .clk       (fb_clk),
        .rst_n     (rst_n),
        .rst_sync_n(rst_fb_n)
    );

    pll_sync #(.WIDTH(3)) inputs_sync (
        .clk  (fb_clk),
        .rst_n(rst_fb_n),
        .d    ({ref_toggle, armed, ack}),
        .q    ({toggle_sync, armed_sync, ack_sync})
    );

    assign ref_edge = toggle_sync != toggle_last;

    always_ff @(posedge fb_clk or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            toggle_last <= 1'b0;
            idle_cycles <= '0;
            stall       <= 1'b0;
        end else begin
            toggle_last <= toggle_sync;

            if (ref_edge)
                idle_cycles <= '0;
            else if (idle_cycles != 4'(LIMIT))
                idle_cycles <= idle_cycles + 1'b1;

            if (armed_sync && !ref_edge && idle_cycles == 4'(LIMIT - 1))
                stall <= 1'b1;
            else if (ack_sync && idle_cycles != 4'(LIMIT))
                stall <= 1'b0;
        end
    end
endmodule
