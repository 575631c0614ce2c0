`timescale 1ns / 1ps

// One input vector and one output vector, so the port order is the same in
// Icarus and Verilator. The first bit of a d_cosim port list is the highest.
//   din  = {frac[23:0], nint[4:0], rst_n, divclk, refclk}
//   dout = {status[7:0], lock, p[3:0], icp[3:0], band[3:0], restart, gear,
//           preset[1:0], hold, pump_en, vco_en, bias_en}
// status is the status register as last read: {band found, calibration done,
// calibration failed, loss of lock, lock}.
module logic_cosim (
    input  logic [31:0] din,
    output logic [28:0] dout
);

    localparam logic [5:0] ADDR_CONTROL = 6'h01;
    localparam logic [5:0] ADDR_STATUS  = 6'h02;
    localparam logic [5:0] ADDR_NINT    = 6'h03;
    localparam logic [5:0] ADDR_F0      = 6'h04;
    localparam logic [5:0] ADDR_F1      = 6'h05;
    localparam logic [5:0] ADDR_F2      = 6'h06;

    // enable and auto-recalibration
    localparam logic [7:0] CONTROL = 8'h03;

    typedef enum logic [2:0] {WAIT, NINT, F0, F1, F2, CONTROL_WRITE, POLL} step_t;

    logic        refclk, divclk, rst_n;
    logic [28:0] wanted, written;
    logic [5:0]  addr;
    logic [7:0]  wdata, rdata;
    logic        wr, rd;
    logic        enabled;
    logic [1:0]  settle;
    step_t       step;

    logic        bias_en, vco_en, pump_en, hold, gear, restart, lock;
    logic [1:0]  preset;
    logic [3:0]  band, icp, p;

    assign {rst_n, divclk, refclk} = din[2:0];
    assign wanted = {din[7:3], din[31:8]};

    kemfracsyn_logic dut (
        .refclk  (refclk),
        .divclk  (divclk),
        .rst_n   (rst_n),
        .addr    (addr),
        .wdata   (wdata),
        .wr      (wr),
        .rd      (rd),
        .rdata   (rdata),
        .bias_en (bias_en),
        .vco_en  (vco_en),
        .pump_en (pump_en),
        .hold    (hold),
        .preset  (preset),
        .gear    (gear),
        .restart (restart),
        .band    (band),
        .icp     (icp),
        .p       (p),
        .lock    (lock)
    );

    // host writes: the word after reset and after every change, then enable once
    // The logic's own reset lets go two refclk edges after rst_n, so the
    // first write waits four edges.
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            step <= WAIT;
            settle <= '0;
            written <= '0;
            enabled <= 1'b0;
            {addr, wdata, wr, rd} <= '0;
        end else begin
            {wr, rd} <= 2'b00;
            case (step)
                WAIT: begin
                    settle <= settle + 2'd1;
                    if (settle == 2'd3)
                        step <= NINT;
                end
                NINT: begin
                    written <= wanted;
                    {addr, wdata, wr} <= {ADDR_NINT, 3'd0, wanted[28:24], 1'b1};
                    step <= F0;
                end
                F0: begin
                    {addr, wdata, wr} <= {ADDR_F0, written[7:0], 1'b1};
                    step <= F1;
                end
                F1: begin
                    {addr, wdata, wr} <= {ADDR_F1, written[15:8], 1'b1};
                    step <= F2;
                end
                F2: begin
                    {addr, wdata, wr} <= {ADDR_F2, written[23:16], 1'b1};
                    step <= enabled ? POLL : CONTROL_WRITE;
                end
                CONTROL_WRITE: begin
                    {addr, wdata, wr} <= {ADDR_CONTROL, CONTROL, 1'b1};
                    enabled <= 1'b1;
                    step <= POLL;
                end
                default: begin
                    {addr, rd} <= {ADDR_STATUS, 1'b1};
                    if (wanted != written)
                        step <= NINT;
                end
            endcase
        end
    end

    assign dout = {rdata, lock, p, icp, band, restart, gear, preset, hold, pump_en, vco_en, bias_en};

endmodule
