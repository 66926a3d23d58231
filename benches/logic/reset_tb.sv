`timescale 1ns / 1ps

// counts the output bits that are ever x or z after reset. fb_clk runs at the reference
// and cnt_clk at twice it, so the search ends at code 0 in range and the run goes on
// through TRACK, LOCKED and one wide pulse back to TRACK.
module reset_tb;
    logic       ref_clk = 1'b0;
    logic       fb_clk = 1'b0;
    logic       cnt_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       amp_ok = 1'b0;
    logic       wide_pulse = 1'b0;
    logic [3:0] reg_addr = 4'd3;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;

    logic [4:0] band;
    logic [3:0] amp;
    logic       preset;
    logic       bypass;
    logic       pd;
    logic       lock;
    logic       lost;
    logic       cal_fail;
    logic [7:0] reg_rdata;
    logic       frac;
    logic [4:0] ratio;

    logic [28:0] outputs;
    logic [28:0] unknown = '0;
    int          unknown_bits;

    // reset values by address; STATUS moves on with the sequencer and is left out
    logic [7:0]  expected [0:9] = '{8'h10, 8'h10, 8'h08, 8'h00, 8'h00, 8'h00, 8'h00, 8'h10, 8'h00, 8'h00};

    pll_ctrl dut (.*);

    assign outputs = {band, amp, preset, bypass, pd, lock, lost, cal_fail, reg_rdata, frac, ratio};

    always #5.0 ref_clk = !ref_clk;
    always #2.5 cnt_clk = !cnt_clk;
    initial begin
        #3.1;
        forever #5.0 fb_clk = !fb_clk;
    end

    initial begin
        repeat (20) @(posedge ref_clk);
        #1 rst_n = 1'b1;

        // a wrong reset value stops the test, which fails the bench
        repeat (3) @(posedge ref_clk);
        foreach (expected[address]) begin
            if (address != 3) begin
                #1 reg_addr = 4'(address);
                repeat (2) @(posedge ref_clk);
                #1;
                if (reg_rdata !== expected[address])
                    $fatal(1, "address %0d reads %h after reset, not %h", address, reg_rdata, expected[address]);
            end
        end
        if (frac !== 1'b0 || ratio !== 5'd16)
            $fatal(1, "frac %b and ratio %0d after reset", frac, ratio);

        for (int cycle = 0; cycle < 2800; cycle++) begin
            @(posedge ref_clk);
            #1;
            for (int i = 0; i < $bits(outputs); i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;
            reg_addr = reg_addr == 4'd9 ? 4'd0 : reg_addr + 1'b1;
            amp_ok = amp >= 4'd6;
            wide_pulse = cycle == 2500;
        end

        unknown_bits = 0;
        for (int i = 0; i < $bits(outputs); i++)
            unknown_bits += unknown[i];
        $display("reset_checked_bits = %0d", $bits(outputs));
        $display("reset_unknown_bits = %0d", unknown_bits);
        $finish;
    end
endmodule
