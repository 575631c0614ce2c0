`timescale 1ns / 1ps

module lock_detect (
    input  logic refclk,
    input  logic ref_rst_n,
    input  logic divclk,
    input  logic div_rst_n,
    input  logic div_run_n,

    input  logic detecting,
    input  logic masked,
    output logic lock,
    output logic locked,
    output logic lost,
    output logic reference_lost
);

    localparam logic [7:0] WINDOW = 8'd128;

    logic [7:0] divided, gray;
    logic [7:0] captured, settled;
    logic [7:0] count, base;
    logic [6:0] window;
    logic       based, agreed;
    logic       boundary, agree;

    logic [1:0] beat;
    logic       toggle_seen, toggle_last;
    logic [2:0] quiet;
    logic       dropped;
    logic       dropped_seen, acknowledge, acknowledged;

    // divider count in gray code
    always_ff @(posedge divclk or negedge div_run_n) begin
        if (!div_run_n) begin
            divided <= '0;
            gray <= '0;
        end else begin
            divided <= divided + 8'd1;
            gray <= (divided + 8'd1) ^ ((divided + 8'd1) >> 1);
        end
    end

    // capture on the falling reference edge
    // In lock the gray count moves within about 2 ns of the rising edge, so
    // the falling edge never meets a change. A change met out of lock
    // costs one count, and the half cycle to the next rising edge lets the
    // capture flop settle.
    always_ff @(negedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            captured <= '0;
        else
            captured <= gray;
    end

    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            settled <= '0;
        else
            settled <= captured;
    end

    always_comb
        for (int i = 0; i < 8; i++)
            count[i] = ^(settled >> i);

    // windows of 128 reference cycles
    assign boundary = window == 7'd127;
    assign agree = count - base == WINDOW;

    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            window <= '0;
            base <= '0;
            based <= 1'b0;
            agreed <= 1'b0;
            locked <= 1'b0;
            lost <= 1'b0;
        end else if (!detecting || reference_lost) begin
            window <= '0;
            based <= 1'b0;
            agreed <= 1'b0;
            locked <= 1'b0;
            lost <= locked && reference_lost;
        end else if (!based) begin
            base <= count;
            based <= 1'b1;
            window <= '0;
            lost <= 1'b0;
        end else begin
            window <= window + 7'd1;
            lost <= 1'b0;
            if (boundary) begin
                base <= count;
                if (!masked) begin
                    agreed <= agree;
                    locked <= agree && (agreed || locked);
                    lost <= locked && !agree;
                end
            end
        end
    end

    // reference watchdog
    // In lock divclk samples within a nanosecond of each refclk edge, so a bit
    // that flipped on every edge could read as quiet for many cycles. beat[1]
    // flips every second edge, and some divclk edge always lands clear of it.
    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            beat <= '0;
        else
            beat <= beat + 2'd1;
    end

    synchronizer toggle_sync (.clk(divclk), .rst_n(div_rst_n), .d(beat[1]), .q(toggle_seen));
    synchronizer acknowledge_sync (.clk(divclk), .rst_n(div_rst_n), .d(acknowledge), .q(acknowledged));

    always_ff @(posedge divclk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            toggle_last <= 1'b0;
            quiet <= '0;
            dropped <= 1'b0;
        end else begin
            toggle_last <= toggle_seen;
            if (toggle_seen != toggle_last)
                quiet <= '0;
            else if (quiet != 3'd7)
                quiet <= quiet + 3'd1;
            if (toggle_seen == toggle_last && quiet == 3'd7)
                dropped <= 1'b1;
            else if (toggle_seen != toggle_last && acknowledged)
                dropped <= 1'b0;
        end
    end

    // the refclk side sees a lost reference only once it returns
    synchronizer dropped_sync (.clk(refclk), .rst_n(ref_rst_n), .d(dropped), .q(dropped_seen));

    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            acknowledge <= 1'b0;
            reference_lost <= 1'b0;
        end else begin
            acknowledge <= dropped_seen;
            reference_lost <= dropped_seen && !acknowledge;
        end
    end

    // the watchdog clears the pin without waiting for refclk
    assign lock = locked && !dropped;

endmodule
