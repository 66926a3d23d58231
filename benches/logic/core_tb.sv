`timescale 1ns / 1ps
`include "pll_core_corners.svh"

`ifndef CORE_CORNER
`define CORE_CORNER `PLL_CORE_TT
`endif

// two copies of pll_ctrl share the reference, the reset and the register port. the first has the
// same port names as pll_ctrl on this level, so the cocotb harness closes its loops around the
// Python model, and the second runs against the behavioural pll_core.
module core_tb;
    logic       ref_clk;
    logic       rst_n;
    logic       fb_clk;
    logic       cnt_clk;
    logic       amp_ok;
    logic       wide_pulse;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    wire  [4:0] band;
    wire  [3:0] amp;
    wire        preset;
    wire        bypass;
    wire        pd;
    wire        lock;
    wire        lost;
    wire        cal_fail;
    wire  [7:0] reg_rdata;
    wire        frac;
    wire  [4:0] ratio;

    wire  [4:0] core_band;
    wire  [3:0] core_amp;
    wire        core_preset;
    wire        core_bypass;
    wire        core_pd;
    wire        core_lock;
    wire        core_lost;
    wire        core_cal_fail;
    wire  [7:0] core_rdata;
    wire        core_frac;
    wire  [4:0] core_ratio;
    wire        clk_out;
    wire        core_fb_clk;
    wire        core_cnt_clk;
    wire        core_amp_ok;
    wire        core_wide_pulse;

    pll_ctrl model_ctrl (.*);

    pll_ctrl core_ctrl (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .fb_clk    (core_fb_clk),
        .cnt_clk   (core_cnt_clk),
        .amp_ok    (core_amp_ok),
        .wide_pulse(core_wide_pulse),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .band      (core_band),
        .amp       (core_amp),
        .preset    (core_preset),
        .bypass    (core_bypass),
        .pd        (core_pd),
        .lock      (core_lock),
        .lost      (core_lost),
        .cal_fail  (core_cal_fail),
        .reg_rdata (core_rdata),
        .frac      (core_frac),
        .ratio     (core_ratio)
    );

    pll_core #(`CORE_CORNER) core (
        .ref_in    (ref_clk),
        .clk_out   (clk_out),
        .fb_clk    (core_fb_clk),
        .cnt_clk   (core_cnt_clk),
        .amp_ok    (core_amp_ok),
        .wide_pulse(core_wide_pulse),
        .band      (core_band),
        .amp       (core_amp),
        .preset    (core_preset),
        .bypass    (core_bypass),
        .pd        (core_pd),
        .frac      (core_frac),
        .ratio     (core_ratio)
    );

    // edge counts, read by the cases
    int  clk_out_rises = 0;
    int  fb_rises = 0;
    int  cnt_rises = 0;
    int  ref_falls = 0;
    int  bypass_misses = 0;
    real detector_edge = 0.0;
    real reference_period = 10.0;
    real phase_error_ps = 0.0;
    real phase_low_ps = 0.0;
    real phase_high_ps = 0.0;
    int  lock_falls = 0;
    int  lost_rises = 0;
    int  cal_fail_rises = 0;
    int  wide_rises = 0;

    always @(posedge clk_out) clk_out_rises++;
    always @(posedge core_cnt_clk) cnt_rises++;
    always @(negedge core_lock) lock_falls++;
    always @(posedge core_lost) lost_rises++;
    always @(posedge core_cal_fail) cal_fail_rises++;
    always @(posedge core_wide_pulse) wide_rises++;

    always @(negedge ref_clk) begin
        if (ref_falls > 0)
            reference_period = $realtime - detector_edge;
        detector_edge = $realtime;
        ref_falls++;
    end

    // feedback minus the nearest detector edge
    always @(posedge core_fb_clk) begin
        fb_rises++;
        phase_error_ps = $realtime - detector_edge;
        if (phase_error_ps > 0.5 * reference_period)
            phase_error_ps -= reference_period;
        phase_error_ps *= 1.0e3;
        phase_low_ps = phase_error_ps < phase_low_ps ? phase_error_ps : phase_low_ps;
        phase_high_ps = phase_error_ps > phase_high_ps ? phase_error_ps : phase_high_ps;
    end

    // in bypass clk_out is the inverse of the reference, checked 50 ps after each reference edge
    always @(ref_clk) begin
        #0.05;
        if (core_bypass && clk_out !== !ref_clk)
            bypass_misses++;
    end
endmodule
