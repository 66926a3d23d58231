`timescale 1ns / 1ps

// the final pair is the highest code counted below the target and the next one
// up, never the last two codes tried (a misread bit must cost at most one code)
module pll_band_search #(
    parameter int SETTLE_CYCLES    = 16,
    parameter int SHORT_CYCLES     = 128,
    parameter int LONG_CYCLES      = 512,
    // the 12.5 MHz bracketing bound plus one long count of 3.125 MHz
    parameter int TOLERANCE        = 5,
    parameter int FRAC_LONG_CYCLES = 512,
    parameter int FRAC_TOLERANCE   = 5
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        frac,
    input  logic [20:0] ratio,
    input  logic [11:0] count,
    output logic [4:0]  band,
    output logic [11:0] last_count,
    output logic        done,
    output logic        fail
);
    typedef enum logic [1:0] {
        STEP_BITS,
        STEP_LOWER,
        STEP_UPPER
    } step_t;

    step_t       step;
    logic        busy;
    logic [2:0]  bit_index;
    logic [4:0]  below;
    logic        settling;
    logic [9:0]  timer;
    logic [11:0] window_start;
    logic [11:0] window_count;
    logic        window_below;
    logic [11:0] short_mark;
    logic [11:0] long_mark;
    logic [11:0] short_left;
    logic [11:0] long_over;
    logic [11:0] long_under;
    logic [11:0] lower_error;
    logic [11:0] upper_error;
    logic        out_of_tolerance;
    logic [11:0] short_target;
    logic [11:0] long_target;
    logic [9:0]  long_cycles;
    logic [11:0] tolerance;
    logic [31:0] short_scaled;
    logic [31:0] long_scaled;
    logic [11:0] short_goal;
    logic [11:0] long_goal;

    // cnt_clk gives 2 R / 16 counts a reference cycle, with R in units of 2^-16
    function automatic logic [31:0] scale(input logic [20:0] ratio_code, input int cycles);
        return 32'(ratio_code) * 32'(cycles);
    endfunction

    function automatic logic [11:0] rounded(input logic [31:0] scaled);
        return 12'((scaled + 32'd262144) >> 19);
    endfunction

    // the targets depend on R, so the window is compared by its end count against marks set at
    // its start, one subtraction deep and registered beside window_count. A window's count
    // stays far inside 2048 of its targets, so the sign bit tells the side.
    assign short_left       = count - short_mark;
    assign long_over        = count - long_mark;
    assign long_under       = long_mark - count;
    assign out_of_tolerance = upper_error > tolerance;

    // the targets are made from R in two registered steps, because the product and its rounding
    // do not fit one ref_clk cycle at the slow corner. R and frac change only at a restart, which
    // comes more than a hundred cycles ahead of any start.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            short_scaled <= scale(21'h100000, SHORT_CYCLES);
            long_scaled  <= scale(21'h100000, LONG_CYCLES);
            short_goal   <= 12'(SHORT_CYCLES * 2);
            long_goal    <= 12'(LONG_CYCLES * 2);
        end else begin
            short_scaled <= scale(ratio, SHORT_CYCLES);
            long_scaled  <= frac ? scale(ratio, FRAC_LONG_CYCLES) : scale(ratio, LONG_CYCLES);
            short_goal   <= rounded(short_scaled);
            long_goal    <= rounded(long_scaled);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         <= STEP_BITS;
            bit_index    <= '0;
            below        <= '0;
            band         <= 5'd16;
            settling     <= 1'b0;
            timer        <= '0;
            window_start <= '0;
            short_mark   <= '0;
            long_mark    <= '0;
            window_count <= '0;
            window_below <= 1'b0;
            upper_error  <= '0;
            last_count   <= '0;
            short_target <= 12'(SHORT_CYCLES * 2);
            long_target  <= 12'(LONG_CYCLES * 2);
            long_cycles  <= 10'(LONG_CYCLES);
            tolerance    <= 12'(TOLERANCE);
            lower_error  <= '0;
            busy         <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else begin
            done         <= 1'b0;
            window_count <= count - window_start;
            window_below <= short_left[11];
            upper_error  <= long_over[11] ? long_under : long_over;

            if (start) begin
                step         <= STEP_BITS;
                bit_index    <= 3'd4;
                below        <= '0;
                band         <= 5'd16;
                settling     <= 1'b1;
                timer        <= 10'(SETTLE_CYCLES - 1);
                busy         <= 1'b1;
                fail         <= 1'b0;
                short_target <= short_goal;
                long_target  <= long_goal;
                long_cycles  <= frac ? 10'(FRAC_LONG_CYCLES) : 10'(LONG_CYCLES);
                tolerance    <= frac ? 12'(FRAC_TOLERANCE) : 12'(TOLERANCE);
            end else if (busy && timer != 0) begin
                timer <= timer - 1'b1;
            end else if (busy && settling) begin
                settling     <= 1'b0;
                window_start <= count;
                short_mark   <= count + short_target;
                long_mark    <= count + long_target;
                // one cycle more than the window, because window_count is registered
                timer        <= step == STEP_BITS ? 10'(SHORT_CYCLES) : long_cycles;
            end else if (busy) begin
                last_count <= window_count;
                settling   <= 1'b1;
                timer      <= 10'(SETTLE_CYCLES - 1);

                case (step)
                    STEP_BITS: begin
                        if (window_below) begin
                            below <= band;
                        end
                        if (bit_index != 0) begin
                            bit_index <= bit_index - 1'b1;
                            band      <= (window_below ? band : below)
                                         | (5'd1 << (bit_index - 1'b1));
                        end else begin
                            step <= STEP_LOWER;
                            band <= window_below ? band : below;
                        end
                    end

                    STEP_LOWER: begin
                        lower_error <= upper_error;
                        if (band == 5'd31) begin
                            busy <= 1'b0;
                            done <= 1'b1;
                            fail <= out_of_tolerance;
                        end else begin
                            step <= STEP_UPPER;
                            band <= band + 1'b1;
                        end
                    end

                    default: begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        // ties go to the lower code
                        if (lower_error <= upper_error) begin
                            band <= band - 1'b1;
                            fail <= band == 5'd1 && lower_error > tolerance;
                        end else begin
                            fail <= band == 5'd31 && out_of_tolerance;
                        end
                    end
                endcase
            end
        end
    end
endmodule
