`timescale 1ns / 1ps

module word_capture #(
    parameter logic [4:0] RESET_NINT = 5'd24
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [28:0] word,
    input  logic        request,
    output logic        acknowledge,
    output logic [4:0]  nint,
    output logic [23:0] frac
);

    logic requested;

    synchronizer request_sync (.clk(clk), .rst_n(rst_n), .d(request), .q(requested));

    // word is held still from the toggle until this side acknowledges it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acknowledge <= 1'b0;
            {nint, frac} <= {RESET_NINT, 24'd0};
        end else if (requested != acknowledge) begin
            acknowledge <= requested;
            {nint, frac} <= word;
        end
    end

endmodule
