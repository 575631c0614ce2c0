`timescale 1ns / 1ps

module logic_reset_tb;

    logic       refclk = 1'b0;
    logic       divclk = 1'b0;
    logic       rst_n = 1'b1;
    logic [5:0] addr = '0;
    logic [7:0] wdata = '0;
    logic       wr = 1'b0;
    logic       rd = 1'b0;

    logic [7:0] rdata;
    logic       bias_en, vco_en, pump_en, hold, gear, restart, lock;
    logic [1:0] preset;
    logic [3:0] band, icp, p;

    logic       running = 1'b0;
    int         unknown = 0;
    string      names [12] = '{"rdata", "bias_en", "vco_en", "pump_en", "hold", "preset",
                               "gear", "restart", "band", "icp", "p", "lock"};
    logic       flagged [12];

    kemfracsyn_logic dut (.*);

    // clocks of unequal period, so their edges drift past each other
    always #5 if (running) refclk = ~refclk;
    always #4.7 if (running) divclk = ~divclk;

    task automatic inspect(string when);
        logic [11:0] bad;
        bad = {$isunknown(rdata), $isunknown(bias_en), $isunknown(vco_en), $isunknown(pump_en),
               $isunknown(hold), $isunknown(preset), $isunknown(gear), $isunknown(restart),
               $isunknown(band), $isunknown(icp), $isunknown(p), $isunknown(lock)};
        for (int i = 0; i < 12; i++)
            if (bad[11 - i]) begin
                $display("unknown %s %s", names[i], when);
                if (!flagged[i]) unknown++;
                flagged[i] = 1'b1;
            end
        $display("inspected %s", when);
    endtask

    initial begin
        for (int i = 0; i < 12; i++)
            flagged[i] = 1'b0;

        // the reset falls after time zero, so that every flop sees its edge
        #0.5 rst_n = 1'b0;
        #1 inspect("in_reset");

        running = 1'b1;
        repeat (4) @(posedge refclk);
        #1 inspect("in_reset_with_clocks");

        #2.3 rst_n = 1'b1;
        repeat (8) @(posedge refclk);
        repeat (8) @(posedge divclk);
        #1 inspect("after_release");

        // every register read once
        for (int a = 0; a < 64; a++) begin
            @(negedge refclk);
            addr = 6'(a);
            rd = 1'b1;
            @(negedge refclk);
            rd = 1'b0;
            if ($isunknown(rdata)) begin
                $display("unknown rdata read_%0d", a);
                if (!flagged[0]) unknown++;
                flagged[0] = 1'b1;
            end
        end
        #1 inspect("after_reads");

        $display("unknown_outputs %0d", unknown);
        $finish;
    end

endmodule
