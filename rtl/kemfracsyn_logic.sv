`timescale 1ns / 1ps

module kemfracsyn_logic (
    input  logic       refclk,
    input  logic       divclk,
    input  logic       rst_n,

    input  logic [5:0] addr,
    input  logic [7:0] wdata,
    input  logic       wr,
    input  logic       rd,
    output logic [7:0] rdata,

    output logic       bias_en,
    output logic       vco_en,
    output logic       pump_en,
    output logic       hold,
    output logic [1:0] preset,
    output logic       gear,
    output logic       restart,
    output logic [3:0] band,
    output logic [3:0] icp,
    output logic [3:0] p,
    output logic       lock
);

    localparam logic [4:0] RESET_NINT = 5'd24;

    // Each race shortens this many divider cycles by one VCO period. The
    // divider's first cycle after restart is 31 VCO periods, and divclk and
    // the restart flop add about two more, so the divider would end a race
    // about nine VCO periods (0.6%) late.
    localparam logic [3:0] RACE_TRIM = 4'd9;

    logic        ref_rst_n, div_rst_n, div_run_n;

    logic        enable, auto_recal, skip, override;
    logic [3:0]  override_band;
    logic [7:0]  hold_time, gear_length, settle_time, slip_mask;
    logic [28:0] word;
    logic        request, acknowledge, acknowledged, busy;
    logic        transfer, small_step;

    logic        begin_search, racing, edge_race, race_end, fast, finished;
    logic [3:0]  trial, code;
    logic        detecting, masked, locked, lost, reference_lost;
    logic        race_mode, cal_done, cal_failed;

    logic [4:0]  nint;
    logic [23:0] frac;
    logic        first_only;
    logic [3:0]  trimmed;
    logic        trimming;

    // resets
    // The run reset also holds the race and lock counters while restart
    // stops the divider, and lets go on the second divclk edge after it.
    reset_sync ref_reset (.clk(refclk), .arst_n(rst_n), .rst_n(ref_rst_n));
    reset_sync div_reset (.clk(divclk), .arst_n(rst_n), .rst_n(div_rst_n));
    reset_sync run_reset (.clk(divclk), .arst_n(rst_n && !restart), .rst_n(div_run_n));

    registers #(.RESET_NINT(RESET_NINT)) control (
        .clk           (refclk),
        .rst_n         (ref_rst_n),
        .addr          (addr),
        .wdata         (wdata),
        .wr            (wr),
        .rd            (rd),
        .rdata         (rdata),
        .enable        (enable),
        .auto_recal    (auto_recal),
        .skip          (skip),
        .override      (override),
        .override_band (override_band),
        .hold_time     (hold_time),
        .gear_length   (gear_length),
        .settle_time   (settle_time),
        .slip_mask     (slip_mask),
        .band          (band),
        .icp           (icp),
        .locked        (locked),
        .lock_lost     (lost),
        .cal_failed    (cal_failed),
        .cal_done      (cal_done),
        .acknowledge   (acknowledged),
        .word          (word),
        .request       (request),
        .transfer      (transfer),
        .small_step    (small_step)
    );

    synchronizer acknowledge_sync (.clk(refclk), .rst_n(ref_rst_n), .d(acknowledge), .q(acknowledged));
    assign busy = request ^ acknowledged;

    sequencer sequence_control (
        .clk            (refclk),
        .rst_n          (ref_rst_n),
        .enable         (enable),
        .auto_recal     (auto_recal),
        .skip           (skip),
        .override       (override),
        .override_band  (override_band),
        .hold_time      (hold_time),
        .gear_length    (gear_length),
        .settle_time    (settle_time),
        .slip_mask      (slip_mask),
        .transfer       (transfer),
        .small_step     (small_step),
        .busy           (busy),
        .begin_search   (begin_search),
        .racing         (racing),
        .edge_race      (edge_race),
        .race_end       (race_end),
        .fast           (fast),
        .trial          (trial),
        .code           (code),
        .finished       (finished),
        .detecting      (detecting),
        .masked         (masked),
        .lost           (lost),
        .reference_lost (reference_lost),
        .bias_en        (bias_en),
        .vco_en         (vco_en),
        .pump_en        (pump_en),
        .hold           (hold),
        .preset         (preset),
        .gear           (gear),
        .restart        (restart),
        .band           (band),
        .race_mode      (race_mode),
        .cal_done       (cal_done),
        .cal_failed     (cal_failed)
    );

    band_search search (
        .refclk       (refclk),
        .ref_rst_n    (ref_rst_n),
        .divclk       (divclk),
        .div_run_n    (div_run_n),
        .begin_search (begin_search),
        .racing       (racing),
        .edge_race    (edge_race),
        .race_end     (race_end),
        .fast         (fast),
        .trial        (trial),
        .code         (code),
        .finished     (finished)
    );

    lock_detect detector (
        .refclk         (refclk),
        .ref_rst_n      (ref_rst_n),
        .divclk         (divclk),
        .div_rst_n      (div_rst_n),
        .div_run_n      (div_run_n),
        .detecting      (detecting),
        .masked         (masked),
        .lock           (lock),
        .locked         (locked),
        .lost           (lost),
        .reference_lost (reference_lost)
    );

    // divclk side of the word
    word_capture #(.RESET_NINT(RESET_NINT)) capture (
        .clk         (divclk),
        .rst_n       (div_rst_n),
        .word        (word),
        .request     (request),
        .acknowledge (acknowledge),
        .nint        (nint),
        .frac        (frac)
    );

    // race mode
    // race_mode changes only while the divider is held or the pump is off,
    // so a late sample costs nothing.
    synchronizer race_mode_sync (.clk(divclk), .rst_n(div_rst_n), .d(race_mode), .q(first_only));

    always_ff @(posedge divclk or negedge div_run_n) begin
        if (!div_run_n) begin
            trimmed <= '0;
            trimming <= 1'b0;
        end else begin
            if (trimmed != RACE_TRIM)
                trimmed <= trimmed + 4'd1;
            trimming <= first_only && trimmed != RACE_TRIM;
        end
    end

    mash modulator (
        .clk        (divclk),
        .rst_n      (div_rst_n),
        .nint       (nint - 5'(trimming)),
        .frac       (frac),
        .first_only (first_only),
        .p          (p)
    );

endmodule
