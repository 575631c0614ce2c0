`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       auto_recal,
    input  logic       skip,
    input  logic       override,
    input  logic [3:0] override_band,
    input  logic [7:0] hold_time,
    input  logic [7:0] gear_length,
    input  logic [7:0] settle_time,
    input  logic [7:0] slip_mask,
    input  logic       transfer,
    input  logic       small_step,
    input  logic       busy,

    output logic       begin_search,
    output logic       racing,
    output logic       edge_race,
    input  logic       race_end,
    input  logic       fast,
    input  logic [3:0] trial,
    input  logic [3:0] code,
    input  logic       finished,

    output logic       detecting,
    output logic       masked,
    input  logic       lost,
    input  logic       reference_lost,

    output logic       bias_en,
    output logic       vco_en,
    output logic       pump_en,
    output logic       hold,
    output logic [1:0] preset,
    output logic       gear,
    output logic       restart,
    output logic [3:0] band,
    output logic       race_mode,
    output logic       cal_done,
    output logic       cal_failed
);

    localparam int BIAS_CYCLES = 100;
    localparam int PREP_CYCLES = 4;

    localparam logic [1:0] PRESET_SEARCH = 2'd0;
    localparam logic [1:0] PRESET_VREF   = 2'd1;
    localparam logic [1:0] PRESET_LOW    = 2'd2;
    localparam logic [1:0] PRESET_HIGH   = 2'd3;

    typedef enum logic [3:0] {
        IDLE, BIAS, HOLD_SEARCH, PREP, RACE, EDGE_HOLD, VREF, START, GEAR, SETTLE, RUN, FAILED
    } state_t;

    typedef struct packed {
        logic bias_en;
        logic vco_en;
        logic hold;
        logic restart;
        logic pump_en;
        logic gear;
        logic race_mode;
        logic racing;
        logic detecting;
    } pins_t;

    state_t      state, next;
    logic [11:0] timer, duration;
    logic        load, expired;
    logic        skipped, research, at_end, edge_failed;
    logic [1:0]  edge_preset;
    pins_t       pins;

    function automatic pins_t pins_for(state_t s);
        pins_t value = '{default: 1'b0};
        value.bias_en = s != IDLE;
        value.vco_en = s != IDLE && s != BIAS;
        value.hold = s inside {IDLE, BIAS, HOLD_SEARCH, PREP, RACE, EDGE_HOLD, VREF, START, FAILED};
        value.restart = s inside {IDLE, BIAS, PREP, EDGE_HOLD, VREF, FAILED};
        value.pump_en = s inside {GEAR, SETTLE, RUN};
        value.gear = s == GEAR;
        value.race_mode = s inside {HOLD_SEARCH, PREP, RACE, EDGE_HOLD};
        value.racing = s == RACE;
        value.detecting = s == RUN;
        return value;
    endfunction

    function automatic logic [11:0] cycles(logic [11:0] count);
        return count == '0 ? '0 : count - 12'd1;
    endfunction

    assign expired = timer == '0;
    assign at_end = code == 4'd0 || code == 4'd15;
    assign edge_preset = code == 4'd0 ? PRESET_HIGH : PRESET_LOW;
    assign edge_failed = code == 4'd0 ? !fast : fast;

    // a small step in lock keeps the band and the loop
    assign skipped = transfer && state == RUN && skip && small_step;

    // events that start the search again
    always_comb begin
        research = 1'b0;
        if (transfer && !skipped && !(state inside {IDLE, BIAS}))
            research = 1'b1;
        if (reference_lost && state inside {HOLD_SEARCH, PREP, RACE, EDGE_HOLD, VREF, START, GEAR, SETTLE})
            research = 1'b1;
        if (state == RUN && (lost || reference_lost) && auto_recal)
            research = 1'b1;
    end

    // next state
    always_comb begin
        next = state;
        load = 1'b0;
        duration = '0;
        if (!enable)
            next = IDLE;
        else if (research) begin
            next = HOLD_SEARCH;
            load = 1'b1;
            duration = cycles(12'(hold_time));
        end else begin
            case (state)
                IDLE: begin
                    next = BIAS;
                    load = 1'b1;
                    duration = cycles(12'(BIAS_CYCLES));
                end
                BIAS: if (expired) begin
                    next = HOLD_SEARCH;
                    load = 1'b1;
                    duration = cycles(12'(hold_time));
                end
                HOLD_SEARCH: if (expired && !busy) begin
                    next = override ? VREF : PREP;
                    load = 1'b1;
                    duration = override ? cycles(12'(hold_time)) : cycles(12'(PREP_CYCLES));
                end
                PREP: if (expired)
                    next = RACE;
                RACE: if (race_end) begin
                    load = 1'b1;
                    if (!finished) begin
                        next = PREP;
                        duration = cycles(12'(PREP_CYCLES));
                    end else if (edge_race) begin
                        next = edge_failed ? FAILED : VREF;
                        duration = cycles(12'(hold_time));
                    end else begin
                        next = at_end ? EDGE_HOLD : VREF;
                        duration = cycles(12'(hold_time));
                    end
                end
                EDGE_HOLD: if (expired)
                    next = RACE;
                // The detector has latched UP from the reference edges seen while the
                // divider was held, so the pump waits one cycle for the first divider
                // edge to reset it.
                VREF: if (expired)
                    next = START;
                START: begin
                    next = GEAR;
                    load = 1'b1;
                    duration = cycles({gear_length, 4'd0});
                end
                GEAR: if (expired) begin
                    next = SETTLE;
                    load = 1'b1;
                    duration = cycles({settle_time, 4'd0});
                end
                SETTLE: if (expired)
                    next = RUN;
                RUN: if (skipped) begin
                    load = 1'b1;
                    duration = cycles({slip_mask, 4'd0});
                end
                default: ;
            endcase
        end
    end

    // state, timer and pins
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            pins <= pins_for(IDLE);
        end else begin
            state <= next;
            pins <= pins_for(next);
            if (load)
                timer <= duration;
            else if (!expired)
                timer <= timer - 12'd1;
        end
    end

    assign {bias_en, vco_en, hold, restart, pump_en, gear, race_mode, racing, detecting} = pins;
    assign masked = !expired;
    assign begin_search = next == HOLD_SEARCH && (state != HOLD_SEARCH || load);

    // band, preset and status
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band <= 4'd8;
            preset <= PRESET_SEARCH;
            edge_race <= 1'b0;
            cal_done <= 1'b0;
            cal_failed <= 1'b0;
        end else begin
            case (next)
                HOLD_SEARCH: begin
                    band <= override ? override_band : 4'b1000;
                    preset <= PRESET_SEARCH;
                end
                PREP: begin
                    band <= trial;
                    preset <= PRESET_SEARCH;
                end
                EDGE_HOLD: begin
                    band <= code;
                    preset <= edge_preset;
                end
                VREF: begin
                    band <= override ? override_band : code;
                    preset <= PRESET_VREF;
                end
                default: ;
            endcase
            if (next == HOLD_SEARCH || next == IDLE) begin
                edge_race <= 1'b0;
                cal_done <= 1'b0;
                cal_failed <= 1'b0;
            end else begin
                if (next == EDGE_HOLD)
                    edge_race <= 1'b1;
                if (next == GEAR)
                    cal_done <= 1'b1;
                if (next == FAILED)
                    cal_failed <= 1'b1;
            end
        end
    end

endmodule
