`timescale 1ns / 1ps

module pll_ctrl #(
    // final comparison of the band search in fractional mode, in reference cycles, shortened
    // because the fractional loop settles more slowly
    parameter int FRAC_LONG_CYCLES = 384
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       cnt_clk,
    input  logic       amp_ok,
    input  logic       wide_pulse,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [4:0] band,
    output logic [3:0] amp,
    output logic       preset,
    output logic       bypass,
    output logic       pd,
    output logic       lock,
    output logic       lost,
    output logic       cal_fail,
    output logic [7:0] reg_rdata,
    output logic       frac,
    output logic [4:0] ratio
);
    logic        rst_ref_n;
    logic [11:0] cnt_gray;
    logic [11:0] cnt_gray_sync;
    logic [11:0] cnt_binary;
    logic [11:0] cnt_count;
    logic [7:0]  fb_gray;
    logic [7:0]  fb_gray_sync;
    logic [7:0]  fb_binary;
    logic [7:0]  fb_count;
    logic        amp_ok_sync;
    logic        wide_sync;
    logic        stall;
    logic        stall_sync;
    logic        lock_status;
    logic        ref_toggle;

    logic [1:0]  mode;
    logic        restart;
    logic [4:0]  band_hold;
    logic [3:0]  amp_start;
    logic        amp_hold;
    logic        lost_sticky;
    logic        frac_mode;
    logic [4:0]  ratio_int;
    logic [15:0] ratio_frac;
    logic        dither;
    logic        ratio_valid;
    logic [20:0] search_ratio;
    logic        modulate;
    logic        sdm_run;

    logic [2:0]  state;
    logic        trim_start;
    logic        search_start;
    logic        lock_enable;
    logic [4:0]  band_next;
    logic [3:0]  amp_next;
    logic        preset_next;
    logic        pd_next;
    logic        lock_next;
    logic        lost_set;
    logic        cal_fail_next;
    logic [4:0]  band_result;
    logic [3:0]  amp_result;

    logic [3:0]  trim_code;
    logic        trim_done;
    logic        trim_fail;
    logic [4:0]  search_band;
    logic [11:0] search_count;
    logic        search_done;
    logic        search_fail;
    logic        qualified;
    logic        slip;
    logic        lock_held;

    // clock domain crossings
    pll_reset_sync ref_reset (
        .clk       (ref_clk),
        .rst_n     (rst_n),
        .rst_sync_n(rst_ref_n)
    );

    pll_gray_counter #(.WIDTH(12)) cnt_counter (
        .clk  (cnt_clk),
        .rst_n(rst_n),
        .gray (cnt_gray)
    );

    pll_gray_counter #(.WIDTH(8)) fb_counter (
        .clk  (fb_clk),
        .rst_n(rst_n),
        .gray (fb_gray)
    );

    pll_sync #(.WIDTH(22)) inputs_sync (
        .clk  (ref_clk),
        .rst_n(rst_ref_n),
        .d    ({cnt_gray, fb_gray, amp_ok, wide_pulse}),
        .q    ({cnt_gray_sync, fb_gray_sync, amp_ok_sync, wide_sync})
    );

    pll_sync stall_to_ref (
        .clk  (ref_clk),
        .rst_n(rst_ref_n),
        .d    (stall),
        .q    (stall_sync)
    );

    pll_gray_decode #(.WIDTH(12)) cnt_decode (
        .gray  (cnt_gray_sync),
        .binary(cnt_binary)
    );

    pll_gray_decode #(.WIDTH(8)) fb_decode (
        .gray  (fb_gray_sync),
        .binary(fb_binary)
    );

    // the decoded counts are registered, because the decoders' XOR chains and the
    // window arithmetic behind them do not fit one ref_clk cycle at the slow corner
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            cnt_count <= '0;
            fb_count  <= '0;
        end else begin
            cnt_count <= cnt_binary;
            fb_count  <= fb_binary;
        end
    end

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n)
            ref_toggle <= 1'b0;
        else
            ref_toggle <= !ref_toggle;
    end

    // reference watchdog, acknowledged from ref_clk
    pll_watchdog watchdog (
        .fb_clk    (fb_clk),
        .rst_n     (rst_n),
        .ref_toggle(ref_toggle),
        .armed     (lock_held),
        .ack       (stall_sync),
        .stall     (stall)
    );

    // registers
    pll_regs regs (
        .clk        (ref_clk),
        .rst_n      (rst_ref_n),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .reg_rdata  (reg_rdata),
        .lock       (lock_status),
        .lost_set   (lost_set),
        .cal_fail   (cal_fail),
        .state      (state),
        .band_result(band_result),
        .amp_result (amp_result),
        .count_low  (search_count[7:0]),
        .mode       (mode),
        .restart    (restart),
        .frac       (frac_mode),
        .band_hold  (band_hold),
        .amp_start  (amp_start),
        .amp_hold   (amp_hold),
        .lost       (lost_sticky),
        .ratio_int  (ratio_int),
        .ratio_frac (ratio_frac),
        .dither     (dither),
        .ratio_valid(ratio_valid)
    );

    // calibration and lock
    pll_amp_trim amp_trim (
        .clk       (ref_clk),
        .rst_n     (rst_ref_n),
        .start     (trim_start),
        .hold      (amp_hold),
        .start_code(amp_start),
        .amp_ok    (amp_ok_sync),
        .code      (trim_code),
        .done      (trim_done),
        .fail      (trim_fail)
    );

    // integer mode searches for R = 16 whatever the ratio registers hold
    assign search_ratio = frac_mode ? {ratio_int, ratio_frac} : 21'h100000;

    pll_band_search #(
        .FRAC_LONG_CYCLES(FRAC_LONG_CYCLES),
        .FRAC_TOLERANCE  (FRAC_LONG_CYCLES / 128 + 1)
    ) band_search (
        .clk       (ref_clk),
        .rst_n     (rst_ref_n),
        .start     (search_start),
        .frac      (frac_mode),
        .ratio     (search_ratio),
        .count     (cnt_count),
        .band      (search_band),
        .last_count(search_count),
        .done      (search_done),
        .fail      (search_fail)
    );

    pll_lock_detect lock_detect (
        .clk      (ref_clk),
        .rst_n    (rst_ref_n),
        .enable   (lock_enable),
        .fb_count (fb_count),
        .wide     (wide_sync),
        .qualified(qualified),
        .slip     (slip)
    );

    pll_sequencer sequencer (
        .clk         (ref_clk),
        .rst_n       (rst_ref_n),
        .mode        (mode),
        .restart     (restart),
        .frac        (frac_mode),
        .ratio_valid (ratio_valid),
        .band_hold   (band_hold),
        .amp_start   (amp_start),
        .stall       (stall_sync),
        .trim_code   (trim_code),
        .trim_done   (trim_done),
        .trim_fail   (trim_fail),
        .search_band (search_band),
        .search_done (search_done),
        .search_fail (search_fail),
        .qualified   (qualified),
        .slip        (slip),
        .wide        (wide_sync),
        .state       (state),
        .trim_start  (trim_start),
        .search_start(search_start),
        .lock_enable (lock_enable),
        .modulate    (modulate),
        .band        (band_next),
        .amp         (amp_next),
        .preset      (preset_next),
        .pd          (pd_next),
        .lock        (lock_next),
        .lost_set    (lost_set),
        .cal_fail    (cal_fail_next),
        .band_result (band_result),
        .amp_result  (amp_result)
    );

    // outputs to the analog core come straight from flops, so they never glitch
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            band      <= 5'd16;
            amp       <= 4'd8;
            preset    <= 1'b0;
            pd        <= 1'b1;
            bypass    <= 1'b0;
            lock_held <= 1'b0;
            cal_fail  <= 1'b0;
            frac      <= 1'b0;
            sdm_run   <= 1'b0;
        end else begin
            band      <= band_next;
            amp       <= amp_next;
            preset    <= preset_next;
            pd        <= pd_next;
            bypass    <= mode == 2'd2;
            lock_held <= lock_next;
            cal_fail  <= cal_fail_next;
            frac      <= frac_mode;
            sdm_run   <= modulate;
        end
    end

    // the modulator holds ratio 16 and copies its settings while sdm_run is low, so the
    // working ratio registers never change under it while it runs
    pll_sdm sdm (
        .fb_clk    (fb_clk),
        .rst_n     (rst_n),
        .run       (sdm_run),
        .ratio_int (ratio_int),
        .ratio_frac(ratio_frac),
        .dither    (dither),
        .ratio     (ratio)
    );

    // the watchdog clears lock and raises lost while ref_clk is stopped
    assign lock = lock_held && !stall;
    assign lost = lost_sticky || stall;

    // STATUS reads lock through stall's synchroniser, so reg_rdata takes no fb_clk bit
    assign lock_status = lock_held && !stall_sync;
endmodule
