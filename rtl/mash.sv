`timescale 1ns / 1ps

module mash (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  nint,
    input  logic [23:0] frac,
    input  logic        first_only,
    output logic [3:0]  p
);

    logic [24:0] sum1, sum2, sum3;
    logic        carry1, carry2, carry3;
    logic        carry1_d1, carry1_d2;
    logic        carry2_d1, carry2_d2;
    logic        carry3_d1, carry3_d2;
    logic [5:0]  y;
    logic [3:0]  word;

    // accumulators
    // The first stage adds 2F + 1, so its lowest bit stays set. Each later
    // stage adds the registered sum of the stage before, one cycle late.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {carry1, sum1} <= '0;
            {carry2, sum2} <= '0;
            {carry3, sum3} <= '0;
        end else begin
            {carry1, sum1} <= {1'b0, sum1} + {1'b0, frac, 1'b1};
            {carry2, sum2} <= {1'b0, sum2} + {1'b0, sum1};
            {carry3, sum3} <= {1'b0, sum3} + {1'b0, sum2};
        end
    end

    // carry delays
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {carry1_d2, carry1_d1} <= '0;
            {carry2_d2, carry2_d1} <= '0;
            {carry3_d2, carry3_d1} <= '0;
        end else begin
            {carry1_d2, carry1_d1} <= {carry1_d1, carry1};
            {carry2_d2, carry2_d1} <= {carry2_d1, carry2};
            {carry3_d2, carry3_d1} <= {carry3_d1, carry3};
        end
    end

    // differentiators
    // Stage 1 is delayed by two cycles and stage 2 by one, matching the
    // pipeline, so y = x(n-2) - (1 - z^-1)^3 e3 and lies in -3..+4. The sum is
    // taken modulo 64, which holds a negative y as two's complement.
    // With first_only set, y is the first stage's carry alone, so the divider
    // stays within one VCO period of its ideal phase during a band race.
    always_comb begin
        y = 6'(carry1_d2);
        if (!first_only)
            y = y + 6'(carry2_d1) - 6'(carry2_d2)
                  + 6'(carry3) - 6'({carry3_d1, 1'b0}) + 6'(carry3_d2);
        word = 4'(6'(nint) + y - 6'd16);
    end

    // modulus word
    // p resets to 8 (modulus 24), a legal word for either nint.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            p <= 4'd8;
        else
            p <= word;
    end

endmodule
