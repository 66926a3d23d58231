`timescale 1ns / 1ps

// code 15 is tried only after every lower code has failed, and a miss there is a
// calibration failure
module pll_amp_trim #(
    parameter int STEP_CYCLES = 30
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       hold,
    input  logic [3:0] start_code,
    input  logic       amp_ok,
    output logic [3:0] code,
    output logic       done,
    output logic       fail
);
    logic       busy;
    logic [3:0] low;
    logic [3:0] high;
    logic       high_tried;
    logic [4:0] timer;
    logic       last_step;
    logic [3:0] next_low;
    logic [3:0] next_high;

    always_comb begin
        next_low  = amp_ok ? low : code + 1'b1;
        next_high = amp_ok ? code : high;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= 4'd8;
            low        <= '0;
            high       <= 4'd15;
            high_tried <= 1'b0;
            timer      <= '0;
            last_step  <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                busy       <= 1'b1;
                fail       <= 1'b0;
                low        <= '0;
                high       <= 4'd15;
                high_tried <= 1'b0;
                timer      <= 5'(STEP_CYCLES - 1);
                last_step  <= hold;
                code       <= hold ? start_code : 4'd7;
            end else if (busy && timer != 0) begin
                timer <= timer - 1'b1;
            end else if (busy) begin
                // a held code or a last try at 15 ends the trim either way
                if (last_step) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    fail <= !amp_ok;
                end else if (next_low == next_high && (amp_ok || high_tried)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    code <= next_high;
                end else if (next_low == next_high) begin
                    code      <= next_high;
                    last_step <= 1'b1;
                    timer     <= 5'(STEP_CYCLES - 1);
                end else begin
                    low        <= next_low;
                    high       <= next_high;
                    high_tried <= high_tried | amp_ok;
                    code       <= 4'((5'(next_low) + 5'(next_high)) >> 1);
                    timer      <= 5'(STEP_CYCLES - 1);
                end
            end
        end
    end
endmodule
