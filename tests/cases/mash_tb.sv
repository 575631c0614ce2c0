`timescale 1ns / 1ps

module mash_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [4:0]  nint;
    logic [23:0] frac;
    logic        first_only = 1'b0;
    logic [3:0]  p;
    int          cycles;
    int          restart;
    int          out;
    string       path;

    mash dut (.*);

    always #5 clk = ~clk;

    task automatic record(int count);
        repeat (count) begin
            @(posedge clk);
            #1 $fwrite(out, "%h\n", p);
        end
    endtask

    initial begin
        if (!$value$plusargs("nint=%d", nint) || !$value$plusargs("frac=%d", frac) ||
            !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("out=%s", path))
            $fatal(1, "plusargs nint, frac, cycles and out are required");
        if (!$value$plusargs("restart=%d", restart))
            restart = 0;
        if ($test$plusargs("first_only"))
            first_only = 1'b1;
        out = $fopen(path, "w");

        // word in reset, then the run
        #12 $fwrite(out, "%h\n", p);
        #10 rst_n = 1'b1;
        record(cycles);

        // reset asserted between edges must clear the state at once
        if (restart > 0) begin
            #2 rst_n = 1'b0;
            #1 $fwrite(out, "%h\n", p);
            #4 rst_n = 1'b1;
            record(restart);
        end

        $fclose(out);
        $finish;
    end

endmodule
