`timescale 1ns / 1ps

// read errors cancel in the running difference of feedback and reference cycles,
// so it stays within +/-1 in lock and a difference of two is a slip
module pll_lock_detect #(
    parameter int WINDOWS       = 4,
    parameter int QUIET_CYCLES  = 128
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [7:0] fb_count,
    input  logic       wide,
    output logic       qualified,
    output logic       slip
);
    logic       running;
    logic [7:0] fb_start;
    logic [7:0] ref_cycles;
    logic [4:0] window_phase;
    logic [2:0] good_windows;
    logic [7:0] quiet_cycles;
    logic [7:0] difference;
    logic       window_end;
    logic       in_step;

    assign difference = (fb_count - fb_start) - ref_cycles;
    assign window_end = running && window_phase == 0;
    assign in_step    = difference == 8'd0 || difference == 8'd1 || difference == 8'hff;
    assign qualified  = good_windows == 3'(WINDOWS) && quiet_cycles == 8'(QUIET_CYCLES);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running      <= 1'b0;
            fb_start     <= '0;
            ref_cycles   <= '0;
            window_phase <= '0;
            good_windows <= '0;
            quiet_cycles <= '0;
            slip         <= 1'b0;
        end else if (!enable) begin
            running      <= 1'b0;
            ref_cycles   <= '0;
            window_phase <= '0;
            good_windows <= '0;
            quiet_cycles <= '0;
            slip         <= 1'b0;
        end else begin
            // fb_start is the count one cycle before the first compare
            if (!running) begin
                running      <= 1'b1;
                fb_start     <= fb_count;
                ref_cycles   <= 8'd1;
                window_phase <= 5'd1;
            end else begin
                ref_cycles   <= ref_cycles + 1'b1;
                window_phase <= window_phase + 1'b1;
            end

            if (wide)
                quiet_cycles <= '0;
            else if (quiet_cycles != 8'(QUIET_CYCLES))
                quiet_cycles <= quiet_cycles + 1'b1;

            slip <= window_end && !in_step;
            if (window_end && in_step && good_windows != 3'(WINDOWS))
                good_windows <= good_windows + 1'b1;
        end
    end
endmodule
