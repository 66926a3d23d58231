`timescale 1ns / 1ps

// lost is sticky: a write of 1 to STATUS bit 1 clears it, and a loss in the same
// cycle wins
module pll_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    input  logic       lock,
    input  logic       lost_set,
    input  logic       cal_fail,
    input  logic [2:0] state,
    input  logic [4:0] band_result,
    input  logic [3:0] amp_result,
    input  logic [7:0] count_low,
    output logic [1:0] mode,
    output logic       restart,
    output logic [4:0] band_hold,
    output logic [3:0] amp_start,
    output logic       amp_hold,
    output logic       lost
);
    localparam logic [3:0] ADDR_CTRL        = 4'd0;
    localparam logic [3:0] ADDR_BAND        = 4'd1;
    localparam logic [3:0] ADDR_AMP         = 4'd2;
    localparam logic [3:0] ADDR_STATUS      = 4'd3;
    localparam logic [3:0] ADDR_BAND_RESULT = 4'd4;
    localparam logic [3:0] ADDR_AMP_RESULT  = 4'd5;
    localparam logic [3:0] ADDR_COUNT       = 4'd6;

    logic [7:0] read_value;

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:        read_value = {6'b0, mode};
            ADDR_BAND:        read_value = {3'b0, band_hold};
            ADDR_AMP:         read_value = {3'b0, amp_hold, amp_start};
            ADDR_STATUS:      read_value = {1'b0, state, 1'b0, cal_fail, lost, lock};
            ADDR_BAND_RESULT: read_value = {3'b0, band_result};
            ADDR_AMP_RESULT:  read_value = {4'b0, amp_result};
            ADDR_COUNT:       read_value = count_low;
            default:          read_value = 8'h00;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode      <= 2'd0;
            restart   <= 1'b0;
            band_hold <= 5'd16;
            amp_start <= 4'd8;
            amp_hold  <= 1'b0;
            lost      <= 1'b0;
            reg_rdata <= 8'h00;
        end else begin
            reg_rdata <= read_value;
            restart   <= reg_we && reg_addr == ADDR_CTRL && (reg_wdata[2] || reg_wdata[1:0] != mode);

            if (reg_we) begin
                case (reg_addr)
                    ADDR_CTRL: mode <= reg_wdata[1:0];
                    ADDR_BAND: band_hold <= reg_wdata[4:0];
                    ADDR_AMP: begin
                        amp_start <= reg_wdata[3:0];
                        amp_hold  <= reg_wdata[4];
                    end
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
