`timescale 1ns / 1ps

// lost is sticky: a write of 1 to STATUS bit 1 clears it, and a loss in the same
// cycle wins
module pll_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    input  logic        lock,
    input  logic        lost_set,
    input  logic        cal_fail,
    input  logic [2:0]  state,
    input  logic [4:0]  band_result,
    input  logic [3:0]  amp_result,
    input  logic [7:0]  count_low,
    output logic [1:0]  mode,
    output logic        restart,
    output logic        frac,
    output logic [4:0]  band_hold,
    output logic [3:0]  amp_start,
    output logic        amp_hold,
    output logic        lost,
    output logic [4:0]  ratio_int,
    output logic [15:0] ratio_frac,
    output logic        dither,
    output logic        ratio_valid
);
    localparam logic [3:0] ADDR_CTRL          = 4'd0;
    localparam logic [3:0] ADDR_BAND          = 4'd1;
    localparam logic [3:0] ADDR_AMP           = 4'd2;
    localparam logic [3:0] ADDR_STATUS        = 4'd3;
    localparam logic [3:0] ADDR_BAND_RESULT   = 4'd4;
    localparam logic [3:0] ADDR_AMP_RESULT    = 4'd5;
    localparam logic [3:0] ADDR_COUNT         = 4'd6;
    localparam logic [3:0] ADDR_RATIO_INT     = 4'd7;
    localparam logic [3:0] ADDR_RATIO_FRAC_LO = 4'd8;
    localparam logic [3:0] ADDR_RATIO_FRAC_HI = 4'd9;

    // R in units of 2^-16, from the smallest code at or above 15.6 to the largest at or below 16.4
    localparam logic [20:0] RATIO_LOWEST  = 21'd1022362;
    localparam logic [20:0] RATIO_HIGHEST = 21'd1074790;

    logic [7:0]  read_value;
    logic [4:0]  ratio_int_written;
    logic [7:0]  frac_low_written;
    logic [7:0]  frac_high_written;
    logic        dither_written;
    logic [20:0] ratio_written;
    logic        restarting;

    assign ratio_written = {ratio_int_written, frac_high_written, frac_low_written};

    // the ratio bytes and dither are only staged here, because a retune written a byte at a
    // time passes through ratios out of range; a restart loads and checks them together
    assign restarting = reg_we && reg_addr == ADDR_CTRL
                        && (reg_wdata[2] || reg_wdata[1:0] != mode || reg_wdata[3] != frac);

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:          read_value = {3'b0, dither_written, frac, 1'b0, mode};
            ADDR_BAND:          read_value = {3'b0, band_hold};
            ADDR_AMP:           read_value = {3'b0, amp_hold, amp_start};
            ADDR_STATUS:        read_value = {1'b0, state, 1'b0, cal_fail, lost, lock};
            ADDR_BAND_RESULT:   read_value = {3'b0, band_result};
            ADDR_AMP_RESULT:    read_value = {4'b0, amp_result};
            ADDR_COUNT:         read_value = count_low;
            ADDR_RATIO_INT:     read_value = {3'b0, ratio_int_written};
            ADDR_RATIO_FRAC_LO: read_value = frac_low_written;
            ADDR_RATIO_FRAC_HI: read_value = frac_high_written;
            default:            read_value = 8'h00;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode               <= 2'd0;
            restart            <= 1'b0;
            frac               <= 1'b0;
            band_hold          <= 5'd16;
            amp_start          <= 4'd8;
            amp_hold           <= 1'b0;
            lost               <= 1'b0;
            reg_rdata          <= 8'h00;
            ratio_int_written  <= 5'd16;
            frac_low_written   <= '0;
            frac_high_written  <= '0;
            dither_written     <= 1'b1;
            ratio_int          <= 5'd16;
            ratio_frac         <= '0;
            dither             <= 1'b1;
            ratio_valid        <= 1'b1;
        end else begin
            reg_rdata <= read_value;
            restart   <= restarting;

            if (restarting) begin
                ratio_int   <= ratio_int_written;
                ratio_frac  <= {frac_high_written, frac_low_written};
                dither      <= reg_wdata[4];
                ratio_valid <= ratio_written >= RATIO_LOWEST && ratio_written <= RATIO_HIGHEST;
            end

            if (reg_we) begin
                case (reg_addr)
                    ADDR_CTRL: begin
                        mode           <= reg_wdata[1:0];
                        frac           <= reg_wdata[3];
                        dither_written <= reg_wdata[4];
                    end
                    ADDR_BAND: band_hold <= reg_wdata[4:0];
                    ADDR_AMP: begin
                        amp_start <= reg_wdata[3:0];
                        amp_hold  <= reg_wdata[4];
                    end
                    ADDR_RATIO_INT:     ratio_int_written <= reg_wdata[4:0];
                    ADDR_RATIO_FRAC_LO: frac_low_written  <= reg_wdata;
                    ADDR_RATIO_FRAC_HI: frac_high_written <= reg_wdata;
                    default: ;
                endcase
            end

            if (lost_set)
                lost <= 1'b1;
            else if (reg_we && reg_addr == ADDR_STATUS && reg_wdata[1])
                lost <= 1'b0;
        end
    end
endmodule
