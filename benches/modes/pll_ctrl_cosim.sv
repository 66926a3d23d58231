`timescale 1ns / 1ps

// d_cosim starts every output at zero, so the deck inverts the bits whose start level
// is one and this wrapper inverts them back (+start_levels).
module pll_ctrl_cosim (
    input  logic [4:0]  sensed,
    output logic [18:0] driven
);
    localparam logic [2:0] BIAS  = 3'd1;
    localparam logic [2:0] BAND  = 3'd3;
    localparam logic [2:0] TRACK = 3'd4;
    localparam int POLL_SLOT = 4;
    localparam int START_RESET = 0;
    localparam int START_BIAS  = 1;
    localparam int START_TRACK = 2;
    localparam int START_BAND  = 3;

    logic       ref_clk;
    logic       fb_clk;
    logic       cnt_clk;
    logic       amp_ok;
    logic       wide_pulse;
    logic       rst_n;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    logic [7:0] reg_rdata;
    logic [4:0] band;
    logic [3:0] amp;
    logic       preset;
    logic       bypass;
    logic       pd;
    logic       lock;
    logic       lost;
    logic       cal_fail;
    logic       frac;
    logic [4:0] ratio;

    logic [18:0] start_levels;
    logic        started;
    int          start;
    int          reset_cycles;
    int          write_cycle;
    int          write_addr;
    int          write_data;
    int          start_band;
    int          start_amp;
    int          cycle;
    int          poll;
    logic        written;
    int          last_read [0:15];
    logic [18:0] last_driven;
    logic        logging;
    realtime     changed_at;

    assign {ref_clk, fb_clk, cnt_clk, amp_ok, wide_pulse} = sensed;
    assign driven = started ? {band, amp, preset, bypass, pd, lock, frac, ratio} ^ start_levels : '0;

    pll_ctrl dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .fb_clk    (fb_clk),
        .cnt_clk   (cnt_clk),
        .amp_ok    (amp_ok),
        .wide_pulse(wide_pulse),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .band      (band),
        .amp       (amp),
        .preset    (preset),
        .bypass    (bypass),
        .pd        (pd),
        .lock      (lock),
        .lost      (lost),
        .cal_fail  (cal_fail),
        .reg_rdata (reg_rdata),
        .frac      (frac),
        .ratio     (ratio)
    );

    // settings
    initial begin
        if (!$value$plusargs("start_levels=%d", start_levels)) start_levels = '0;
        if (!$value$plusargs("start=%d", start)) start = START_RESET;
        if (!$value$plusargs("reset_cycles=%d", reset_cycles)) reset_cycles = 2;
        if (!$value$plusargs("write_cycle=%d", write_cycle)) write_cycle = -1;
        if (!$value$plusargs("write_addr=%d", write_addr)) write_addr = 0;
        if (!$value$plusargs("write_data=%d", write_data)) write_data = 0;
        if (!$value$plusargs("band=%d", start_band)) start_band = 16;
        if (!$value$plusargs("amp=%d", start_amp)) start_amp = 8;
        for (int address = 0; address < 16; address++) last_read[address] = -1;
        started   = 1'b0;
        logging   = 1'b0;
        cycle     = 0;
        poll      = 0;
        written   = 1'b0;
        reg_we    = 1'b0;
        reg_addr  = 4'd3;
        reg_wdata = 8'd0;
        rst_n     = 1'b0;
        $display("cosim start %0d levels %h", start, start_levels);
    end

    // reset, or a start state deposited after a reset pulse
    initial begin
        #0.001;
        if (start == START_RESET) begin
            started = 1'b1;
        end else if (start == START_BIAS || start == START_TRACK || start == START_BAND) begin
            rst_n = 1'b1;
            // a bench-side deposit of the state that the logic would be in, so that the
            // transistor run can start from the core's operating point there
            // every reset synchroniser released too, or the fb counter would miss its first edges and the
            // lock detector's first window would read a slip
            dut.ref_reset.meta = 1'b1;
            dut.ref_reset.rst_sync_n = 1'b1;
            dut.fb_counter.reset_sync.meta = 1'b1;
            dut.fb_counter.reset_sync.rst_sync_n = 1'b1;
            dut.cnt_counter.reset_sync.meta = 1'b1;
            dut.cnt_counter.reset_sync.rst_sync_n = 1'b1;
            dut.watchdog.reset_sync.meta = 1'b1;
            dut.watchdog.reset_sync.rst_sync_n = 1'b1;
            dut.pd = 1'b0;
            dut.band = 5'(start_band);
            dut.amp = 4'(start_amp);
            dut.sequencer.band_code = 5'(start_band);
            dut.sequencer.amp_code = 4'(start_amp);
            if (start == START_BIAS) begin
                dut.sequencer.state = BIAS;
                dut.sequencer.timer = 9'd99;
                dut.preset = 1'b1;
            end else if (start == START_BAND) begin
                dut.sequencer.state = BAND;
                dut.sequencer.search_start = 1'b1;
                dut.sequencer.amp_result = 4'(start_amp);
                dut.preset = 1'b1;
            end else begin
                dut.sequencer.state = TRACK;
                dut.sequencer.presetting = 1'b0;
                dut.sequencer.track_timer = 10'd999;
                dut.sequencer.band_result = 5'(start_band);
                dut.sequencer.amp_result = 4'(start_amp);
                dut.preset = 1'b0;
            end
            started = 1'b1;
            $display("cosim t=%0.3f ns cycle=%0d deposit start=%0d band=%0d amp=%0d", $realtime, cycle, start,
                     start_band, start_amp);
            $fflush;
        end else begin
            $display("cosim error unknown start %0d", start);
            $finish;
        end
    end

    // reset release on the falling edge after reset_cycles reference cycles
    always @(negedge ref_clk)
        if (start == START_RESET && !rst_n && cycle >= reset_cycles) begin
            rst_n = 1'b1;
            $display("cosim t=%0.3f ns cycle=%0d reset released", $realtime, cycle);
            $fflush;
        end

    // register traffic: one write, otherwise STATUS, BAND_RESULT, AMP_RESULT and COUNT in turn,
    // each read at the end of its slot, when its data has been registered
    always @(posedge ref_clk) begin
        if ($realtime > 0)
            cycle <= cycle + 1;
        poll  <= poll + 1;
        if (rst_n && cycle == write_cycle) begin
            reg_we    <= 1'b1;
            reg_addr  <= 4'(write_addr);
            reg_wdata <= 8'(write_data);
            written   <= 1'b1;
            $display("cosim t=%0.3f ns cycle=%0d write addr=%0d data=%0d", $realtime, cycle, write_addr,
                     write_data);
            $fflush;
        end else begin
            reg_we   <= 1'b0;
            reg_addr <= 4'(3 + (poll + 1) / POLL_SLOT % 4);
            if (poll % POLL_SLOT == POLL_SLOT - 1) begin
                written <= 1'b0;
                if (rst_n && !written && !reg_we && reg_rdata !== last_read[reg_addr]) begin
                    last_read[reg_addr] <= reg_rdata;
                    $display("cosim t=%0.3f ns cycle=%0d read addr=%0d data=%0d", $realtime, cycle, reg_addr,
                             reg_rdata);
                    $fflush;
                end
            end
        end
    end

    // every bit that goes to the core, logged once its step has settled
    always @(driven or started)
        if (started && !logging) begin
            logging    = 1'b1;
            changed_at = $realtime;
            #0.001;
            logging = 1'b0;
            if (driven !== last_driven) begin
                last_driven = driven;
                $display({"cosim t=%0.3f ns cycle=%0d outputs band=%0d amp=%0d preset=%b bypass=%b pd=%b lock=%b",
                          " frac=%b ratio=%0d"}, changed_at, cycle, band, amp, preset, bypass, pd, lock, frac, ratio);
                $fflush;
            end
        end

    always @(amp_ok)
        if (started) begin
            $display("cosim t=%0.3f ns cycle=%0d amp_ok level=%b", $realtime, cycle, amp_ok);
            $fflush;
        end

    always @(posedge ref_clk)
        if (dut.band_search.busy && dut.band_search.timer == 0 && !dut.band_search.settling) begin
            $display("cosim t=%0.3f ns cycle=%0d window band=%0d count=%0d", $realtime, cycle,
                     dut.band_search.band, dut.band_search.window_count);
            $fflush;
        end
endmodule
