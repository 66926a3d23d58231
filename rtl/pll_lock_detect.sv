`timescale 1ns / 1ps

// every window starts from the read that ended the one before, so a late read or a
// reference edge that the logic missed is forgotten after one window. a read can be
// one count late at either end and a missed edge adds one more, which is why a slip
// needs a difference of three, or the same sign in three windows running.
module pll_lock_detect #(
    parameter int WINDOW_CYCLES = 32,
    parameter int WINDOWS       = 4,
    parameter int QUIET_CYCLES  = 128,
    parameter int SLIP_COUNT    = 3,
    parameter int SLIP_RUN      = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [7:0] fb_count,
    input  logic       wide,
    output logic       qualified,
    output logic       slip
);
    localparam logic signed [7:0] SLIP_LIMIT = 8'(SLIP_COUNT);

    logic              running;
    logic [7:0]        fb_start;
    logic [4:0]        window_phase;
    logic [2:0]        good_windows;
    logic [7:0]        quiet_cycles;
    logic [1:0]        run_length;
    logic              run_positive;
    logic signed [7:0] difference;
    logic              window_end;
    logic              positive;
    logic              gross;
    logic              same_sign;
    logic              slipped;

    assign difference = signed'(fb_count - fb_start - 8'(WINDOW_CYCLES));
    assign window_end = running && window_phase == 5'(WINDOW_CYCLES - 1);
    assign positive   = difference > 0;
    assign gross      = difference >= SLIP_LIMIT || difference <= -SLIP_LIMIT;
    assign same_sign  = difference != 0 && run_length != 0 && positive == run_positive;
    assign slipped    = gross || (same_sign && run_length == 2'(SLIP_RUN - 1));
    assign qualified  = good_windows == 3'(WINDOWS) && quiet_cycles == 8'(QUIET_CYCLES);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running      <= 1'b0;
            fb_start     <= '0;
            window_phase <= '0;
            good_windows <= '0;
            quiet_cycles <= '0;
            run_length   <= '0;
            run_positive <= 1'b0;
            slip         <= 1'b0;
        end else if (!enable) begin
            running      <= 1'b0;
            window_phase <= '0;
            good_windows <= '0;
            quiet_cycles <= '0;
            run_length   <= '0;
            slip         <= 1'b0;
        end else begin
            slip <= window_end && slipped;

            if (!running || window_end) begin
                running      <= 1'b1;
                fb_start     <= fb_count;
                window_phase <= '0;
            end else begin
                window_phase <= window_phase + 1'b1;
            end

            if (window_end) begin
                // sign run of non-zero windows
                if (slipped || difference == 0)
                    run_length <= '0;
                else if (same_sign)
                    run_length <= run_length + 1'b1;
                else
                    run_length <= 2'd1;
                run_positive <= positive;

                if (slipped)
                    good_windows <= '0;
                else if (good_windows != 3'(WINDOWS))
                    good_windows <= good_windows + 1'b1;
            end

            if (wide)
                quiet_cycles <= '0;
            else if (quiet_cycles != 8'(QUIET_CYCLES))
                quiet_cycles <= quiet_cycles + 1'b1;
        end
    end
endmodule
