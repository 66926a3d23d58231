`timescale 1ns / 1ps

// each accumulator adds the registered sum of the stage before, so a cycle holds one
// 16-bit addition. y = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2], in -3 to +4.
module pll_sdm (
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [4:0]  ratio_int,
    input  logic [15:0] ratio_frac,
    input  logic        dither,
    output logic [4:0]  ratio
);
    localparam logic [22:0] LFSR_SEED = 23'h5a3c96;

    logic              rst_fb_n;
    logic              running;

    logic [4:0]        held_int;
    logic [15:0]       held_frac;
    logic              held_dither;

    logic [22:0]       lfsr;
    logic              dither_bit;
    logic [15:0]       sum1;
    logic [15:0]       sum2;
    logic [15:0]       sum3;
    logic              carry1;
    logic              carry2;
    logic              carry3;
    logic [1:0]        carry1_delay;
    logic              carry2_last;
    logic              carry3_last;
    logic signed [2:0] inner;
    logic signed [2:0] inner_last;
    logic signed [3:0] y;

    pll_reset_sync reset_sync (
        .clk       (fb_clk),
        .rst_n     (rst_n),
        .rst_sync_n(rst_fb_n)
    );

    pll_sync run_sync (
        .clk  (fb_clk),
        .rst_n(rst_fb_n),
        .d    (run),
        .q    (running)
    );

    assign dither_bit = held_dither & lfsr[22];

    // third- and second-stage differentiators
    assign inner = $signed({2'b0, carry2_last}) + $signed({2'b0, carry3}) - $signed({2'b0, carry3_last});
    assign y     = $signed({3'b0, carry1_delay[1]}) + inner - inner_last;

    always_ff @(posedge fb_clk or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            held_int     <= 5'd16;
            held_frac    <= '0;
            held_dither  <= 1'b0;
            lfsr         <= LFSR_SEED;
            sum1         <= '0;
            sum2         <= '0;
            sum3         <= '0;
            carry1       <= 1'b0;
            carry2       <= 1'b0;
            carry3       <= 1'b0;
            carry1_delay <= '0;
            carry2_last  <= 1'b0;
            carry3_last  <= 1'b0;
            inner_last   <= '0;
            ratio        <= 5'd16;
        end else if (!running) begin
            // the settings are stable while run is low, so no word crosses in motion
            held_int     <= ratio_int;
            held_frac    <= ratio_frac;
            held_dither  <= dither;
            lfsr         <= LFSR_SEED;
            sum1         <= '0;
            sum2         <= '0;
            sum3         <= '0;
            carry1       <= 1'b0;
            carry2       <= 1'b0;
            carry3       <= 1'b0;
            carry1_delay <= '0;
            carry2_last  <= 1'b0;
            carry3_last  <= 1'b0;
            inner_last   <= '0;
            ratio        <= 5'd16;
        end else begin
            // x^23 + x^18 + 1, maximal length
            lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};

            // accumulators
            {carry1, sum1} <= 17'(sum1) + 17'(held_frac) + 17'(dither_bit);
            {carry2, sum2} <= 17'(sum2) + 17'(sum1);
            {carry3, sum3} <= 17'(sum3) + 17'(sum2);

            // carry alignment
            carry1_delay <= {carry1_delay[0], carry1};
            carry2_last  <= carry2;
            carry3_last  <= carry3;
            inner_last   <= inner;

            ratio <= held_int + 5'(y);
        end
    end
endmodule
