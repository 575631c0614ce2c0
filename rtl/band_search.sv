`timescale 1ns / 1ps

module band_search #(
    parameter int RACE_CYCLES = 64
) (
    input  logic       refclk,
    input  logic       ref_rst_n,
    input  logic       divclk,
    input  logic       div_run_n,

    input  logic       begin_search,
    input  logic       racing,
    input  logic       edge_race,
    output logic       race_end,
    output logic       fast,
    output logic [3:0] trial,
    output logic [3:0] code,
    output logic       finished
);

    logic [5:0] divided;
    logic       done;
    logic       done_sync;
    logic [6:0] counted;
    logic [3:0] step;

    // divider counter
    // The run reset lets go after the second divclk edge, so counting to
    // RACE_CYCLES - 2 sets done on divclk edge RACE_CYCLES.
    always_ff @(posedge divclk or negedge div_run_n) begin
        if (!div_run_n) begin
            divided <= '0;
            done <= 1'b0;
        end else if (!done) begin
            divided <= divided + 6'd1;
            done <= divided == 6'(RACE_CYCLES - 3);
        end
    end

    synchronizer done_sync_stage (.clk(refclk), .rst_n(ref_rst_n), .d(done), .q(done_sync));

    // reference counter
    // The first synchronizer stage samples done on edge RACE_CYCLES after the
    // release, and the second holds that sample one edge later.
    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            counted <= '0;
            race_end <= 1'b0;
            fast <= 1'b0;
        end else begin
            race_end <= 1'b0;
            if (!racing)
                counted <= '0;
            else if (counted != 7'(RACE_CYCLES + 2))
                counted <= counted + 7'd1;
            if (racing && counted == 7'(RACE_CYCLES + 1)) begin
                race_end <= 1'b1;
                fast <= done_sync;
            end
        end
    end

    // successive approximation, highest code that is still fast
    assign trial = code | step;
    assign finished = step == 4'd0;

    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            code <= '0;
            step <= '0;
        end else if (begin_search) begin
            code <= '0;
            step <= 4'b1000;
        end else if (racing && !edge_race && !finished && counted == 7'(RACE_CYCLES + 1)) begin
            if (done_sync)
                code <= trial;
            step <= step >> 1;
        end
    end

endmodule
