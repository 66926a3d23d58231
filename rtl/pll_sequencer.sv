`timescale 1ns / 1ps

module pll_sequencer #(
    parameter int OFF_CYCLES    = 8,
    parameter int BIAS_CYCLES   = 100,
    parameter int PRESET_CYCLES = 300,
    parameter int TRACK_CYCLES  = 1000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       restart,
    input  logic       frac,
    input  logic       ratio_valid,
    input  logic [4:0] band_hold,
    input  logic [3:0] amp_start,
    input  logic       stall,
    input  logic [3:0] trim_code,
    input  logic       trim_done,
    input  logic       trim_fail,
    input  logic [4:0] search_band,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       qualified,
    input  logic       slip,
    input  logic       wide,
    output logic [2:0] state,
    output logic       trim_start,
    output logic       search_start,
    output logic       lock_enable,
    output logic       modulate,
    output logic [4:0] band,
    output logic [3:0] amp,
    output logic       preset,
    output logic       pd,
    output logic       lock,
    output logic       lost_set,
    output logic       cal_fail,
    output logic [4:0] band_result,
    output logic [3:0] amp_result
);
    localparam logic [2:0] OFF    = 3'd0;
    localparam logic [2:0] BIAS   = 3'd1;
    localparam logic [2:0] AMP    = 3'd2;
    localparam logic [2:0] BAND   = 3'd3;
    localparam logic [2:0] TRACK  = 3'd4;
    localparam logic [2:0] LOCKED = 3'd5;
    localparam logic [2:0] FAIL   = 3'd6;

    localparam logic [1:0] MODE_HOLD = 2'd1;

    logic [8:0] timer;
    logic [9:0] track_timer;
    logic       presetting;
    logic       locked_since_search;
    logic [4:0] band_code;
    logic [3:0] amp_code;
    logic       drop;

    assign drop = state == LOCKED && (wide || slip || stall);

    // a search loads its first code on the edge after its start pulse
    assign band        = state == BAND && !search_start ? search_band : band_code;
    assign amp         = state == AMP && !trim_start ? trim_code : amp_code;
    assign preset      = state == BIAS || state == AMP || state == BAND || (state == TRACK && presetting);
    assign pd          = state == OFF || state == FAIL || mode[1];
    assign lock        = state == LOCKED;
    assign modulate    = frac && (state == TRACK || state == LOCKED);
    // a drop holds the detector off for one cycle, so TRACK qualifies from scratch
    assign lock_enable = (state == TRACK && !presetting) || (state == LOCKED && !drop);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state               <= OFF;
            timer               <= 9'(OFF_CYCLES - 1);
            track_timer         <= '0;
            presetting          <= 1'b0;
            locked_since_search <= 1'b0;
            band_code           <= 5'd16;
            amp_code            <= 4'd8;
            band_result         <= '0;
            amp_result          <= '0;
            cal_fail            <= 1'b0;
            trim_start          <= 1'b0;
            search_start        <= 1'b0;
            lost_set            <= 1'b0;
        end else begin
            trim_start   <= 1'b0;
            search_start <= 1'b0;
            lost_set     <= 1'b0;

            if (timer != 0)
                timer <= timer - 1'b1;

            if (restart) begin
                timer               <= 9'(OFF_CYCLES - 1);
                track_timer         <= '0;
                presetting          <= 1'b0;
                locked_since_search <= 1'b0;
                // a fractional ratio outside the oscillator's guaranteed range fails with no search
                if (frac && !mode[1] && !ratio_valid) begin
                    state    <= FAIL;
                    cal_fail <= 1'b1;
                end else begin
                    state    <= OFF;
                    cal_fail <= 1'b0;
                end
            end else begin
                case (state)
                    OFF:
                        if (timer == 0 && !mode[1]) begin
                            state    <= BIAS;
                            timer    <= 9'(BIAS_CYCLES - 1);
                            amp_code <= amp_start;
                            if (mode == MODE_HOLD)
                                band_code <= band_hold;
                        end

                    BIAS:
                        if (timer == 0) begin
                            state      <= AMP;
                            trim_start <= 1'b1;
                        end

                    AMP:
                        if (trim_done && trim_fail) begin
                            state    <= FAIL;
                            cal_fail <= 1'b1;
                            amp_code <= trim_code;
                        end else if (trim_done) begin
                            amp_code   <= trim_code;
                            amp_result <= trim_code;
                            if (mode == MODE_HOLD) begin
                                state       <= TRACK;
                                presetting  <= 1'b1;
                                timer       <= 9'(PRESET_CYCLES - 1);
                                band_code   <= band_hold;
                                band_result <= band_hold;
                            end else begin
                                state        <= BAND;
                                search_start <= 1'b1;
                            end
                        end

                    BAND:
                        if (search_done) begin
                            band_code   <= search_band;
                            band_result <= search_band;
                            if (search_fail) begin
                                state    <= FAIL;
                                cal_fail <= 1'b1;
                            end else begin
                                state       <= TRACK;
                                presetting  <= 1'b0;
                                track_timer <= 10'(TRACK_CYCLES - 1);
                            end
                        end

                    // wide pulses and slips in TRACK only hold off qualification, and never
                    // restart the timer, so a dead divider cannot keep the loop in TRACK
                    TRACK:
                        if (presetting) begin
                            if (timer == 0) begin
                                presetting  <= 1'b0;
                                track_timer <= 10'(TRACK_CYCLES - 1);
                            end
                        end else if (qualified) begin
                            state               <= LOCKED;
                            locked_since_search <= 1'b1;
                        end else if (track_timer != 0) begin
                            track_timer <= track_timer - 1'b1;
                        end else begin
                            // band hold presets its own code again and never searches
                            lost_set <= 1'b1;
                            if (mode == MODE_HOLD) begin
                                presetting <= 1'b1;
                                timer      <= 9'(PRESET_CYCLES - 1);
                            end else if (locked_since_search) begin
                                state               <= BAND;
                                search_start        <= 1'b1;
                                locked_since_search <= 1'b0;
                            end else begin
                                state    <= FAIL;
                                cal_fail <= 1'b1;
                            end
                        end

                    LOCKED:
                        if (drop) begin
                            state       <= TRACK;
                            lost_set    <= 1'b1;
                            track_timer <= 10'(TRACK_CYCLES - 1);
                        end

                    default: ;
                endcase
            end
        end
    end
endmodule
