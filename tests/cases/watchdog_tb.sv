`timescale 1ns / 1ps

// divclk edges straddle the refclk edges in turn, as the modulator's pattern
// places them in lock, then refclk stops
module watchdog_tb;

    logic refclk = 1'b0, divclk = 1'b0, rst_n = 1'b1;
    logic lock, locked, lost, reference_lost;
    integer straddle_drops = 0, stop_delay = -1;
    real stopped_at;

    lock_detect dut (
        .refclk(refclk), .ref_rst_n(rst_n), .divclk(divclk), .div_rst_n(rst_n), .div_run_n(rst_n),
        .detecting(1'b0), .masked(1'b0),
        .lock(lock), .locked(locked), .lost(lost), .reference_lost(reference_lost)
    );

    // a falling edge, so the asynchronous resets act
    initial begin
        #1 rst_n = 1'b0;
        #2 rst_n = 1'b1;
    end

    // reference for 2000 cycles, then stopped
    initial begin
        #10;
        repeat (2000) begin
            refclk = 1'b1;
            #5 refclk = 1'b0;
            #5;
        end
        stopped_at = $realtime;
    end

    // divclk 0.2 ns after and before each reference edge in turn
    initial begin
        #10.2;
        divclk = 1'b1;
        #5 divclk = 1'b0;
        repeat (2200) begin
            #4.6 divclk = 1'b1;
            #5 divclk = 1'b0;
            #5.4 divclk = 1'b1;
            #5 divclk = 1'b0;
        end
        $display("straddle_drops = %0d", straddle_drops);
        $display("stop_delay_ns = %0d", stop_delay);
        $finish;
    end

    always @(posedge dut.dropped)
        if ($realtime < 20010.0)
            straddle_drops = straddle_drops + 1;
        else if (stop_delay < 0)
            stop_delay = $rtoi($realtime - stopped_at);

endmodule
