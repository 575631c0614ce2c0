`timescale 1ns / 1ps

module registers #(
    parameter logic [4:0] RESET_NINT = 5'd24
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [5:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        wr,
    input  logic        rd,
    output logic [7:0]  rdata,

    output logic        enable,
    output logic        auto_recal,
    output logic        skip,
    output logic        override,
    output logic [3:0]  override_band,
    output logic [7:0]  hold_time,
    output logic [7:0]  gear_length,
    output logic [7:0]  settle_time,
    output logic [7:0]  slip_mask,

    input  logic [3:0]  band,
    output logic [3:0]  icp,

    input  logic        locked,
    input  logic        lock_lost,
    input  logic        cal_failed,
    input  logic        cal_done,

    input  logic        acknowledge,
    output logic [28:0] word,
    output logic        request,
    output logic        transfer,
    output logic        small_step
);

    `include "pump_table.svh"

    localparam logic [7:0] ID = 8'h4b;

    localparam logic [5:0] ADDR_ID       = 6'h00;
    localparam logic [5:0] ADDR_CONTROL  = 6'h01;
    localparam logic [5:0] ADDR_STATUS   = 6'h02;
    localparam logic [5:0] ADDR_NINT     = 6'h03;
    localparam logic [5:0] ADDR_F0       = 6'h04;
    localparam logic [5:0] ADDR_F1       = 6'h05;
    localparam logic [5:0] ADDR_F2       = 6'h06;
    localparam logic [5:0] ADDR_BAND     = 6'h07;
    localparam logic [5:0] ADDR_HOLD     = 6'h08;
    localparam logic [5:0] ADDR_GEAR     = 6'h09;
    localparam logic [5:0] ADDR_SETTLE   = 6'h0a;
    localparam logic [5:0] ADDR_SKIP     = 6'h0b;
    localparam logic [5:0] ADDR_MASK     = 6'h0c;
    localparam logic [1:0] PAGE_PUMP     = 2'b01;

    // Hold lasts the limit of the filter's settling row (500 ns), and the
    // other settings come from the lock model at the three corners.
    localparam logic [7:0] RESET_HOLD   = 8'd50;
    localparam logic [7:0] RESET_GEAR   = 8'd56;
    localparam logic [7:0] RESET_SETTLE = 8'd26;
    localparam logic [7:0] RESET_SKIP   = 8'd22;
    localparam logic [7:0] RESET_MASK   = 8'd58;

    logic [4:0]  nint_staged;
    logic [7:0]  f0_staged, f1_staged, f2_staged;
    logic        pending;
    logic [7:0]  skip_limit;
    logic        sticky_lost;
    logic [3:0]  pump_table [16];
    logic [28:0] staged;
    logic [29:0] difference;
    logic [28:0] distance;
    logic        busy;

    assign staged = {nint_staged, f2_staged, f1_staged, f0_staged};
    assign busy = request ^ acknowledge;

    // control and settings
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {skip, auto_recal, enable} <= '0;
            {override, override_band} <= '0;
            hold_time <= RESET_HOLD;
            gear_length <= RESET_GEAR;
            settle_time <= RESET_SETTLE;
            skip_limit <= RESET_SKIP;
            slip_mask <= RESET_MASK;
        end else if (wr) begin
            case (addr)
                ADDR_CONTROL: {skip, auto_recal, enable} <= wdata[2:0];
                ADDR_BAND:    {override, override_band} <= {wdata[7], wdata[3:0]};
                ADDR_HOLD:    hold_time <= wdata;
                ADDR_GEAR:    gear_length <= wdata;
                ADDR_SETTLE:  settle_time <= wdata;
                ADDR_SKIP:    skip_limit <= wdata;
                ADDR_MASK:    slip_mask <= wdata;
                default: ;
            endcase
        end
    end

    // pump table
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pump_table <= PUMP_TABLE;
            icp <= PUMP_TABLE[0];
        end else begin
            if (wr && addr[5:4] == PAGE_PUMP)
                pump_table[addr[3:0]] <= wdata[3:0];
            icp <= pump_table[band];
        end
    end

    // sticky loss of lock, cleared by writing a one
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sticky_lost <= 1'b0;
        else if (lock_lost)
            sticky_lost <= 1'b1;
        else if (wr && addr == ADDR_STATUS && wdata[1])
            sticky_lost <= 1'b0;
    end

    // staged word
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            nint_staged <= RESET_NINT;
            {f2_staged, f1_staged, f0_staged} <= '0;
        end else if (wr) begin
            case (addr)
                ADDR_NINT: nint_staged <= wdata[4:0];
                ADDR_F0:   f0_staged <= wdata;
                ADDR_F1:   f1_staged <= wdata;
                ADDR_F2:   f2_staged <= wdata;
                default: ;
            endcase
        end
    end

    // step size against the skip limit
    always_comb begin
        difference = {1'b0, staged} - {1'b0, word};
        distance = difference[29] ? 29'(-difference) : difference[28:0];
    end

    // transfer, once the divclk side has taken the previous word
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word <= {RESET_NINT, 24'd0};
            request <= 1'b0;
            pending <= 1'b0;
            transfer <= 1'b0;
            small_step <= 1'b0;
        end else begin
            transfer <= 1'b0;
            if (pending && !busy) begin
                word <= staged;
                request <= ~request;
                transfer <= 1'b1;
                small_step <= distance < {5'd0, skip_limit, 16'd0};
            end
            if (wr && addr == ADDR_F2)
                pending <= 1'b1;
            else if (!busy)
                pending <= 1'b0;
        end
    end

    // read port
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rdata <= '0;
        else if (rd) begin
            if (addr[5:4] == PAGE_PUMP)
                rdata <= {4'd0, pump_table[addr[3:0]]};
            else begin
                case (addr)
                    ADDR_ID:      rdata <= ID;
                    ADDR_CONTROL: rdata <= {5'd0, skip, auto_recal, enable};
                    ADDR_STATUS:  rdata <= {band, cal_done, cal_failed, sticky_lost, locked};
                    ADDR_NINT:    rdata <= {3'd0, nint_staged};
                    ADDR_F0:      rdata <= f0_staged;
                    ADDR_F1:      rdata <= f1_staged;
                    ADDR_F2:      rdata <= f2_staged;
                    ADDR_BAND:    rdata <= {override, 3'd0, override_band};
                    ADDR_HOLD:    rdata <= hold_time;
                    ADDR_GEAR:    rdata <= gear_length;
                    ADDR_SETTLE:  rdata <= settle_time;
                    ADDR_SKIP:    rdata <= skip_limit;
                    ADDR_MASK:    rdata <= slip_mask;
                    default:      rdata <= '0;
                endcase
            end
        end
    end

endmodule
