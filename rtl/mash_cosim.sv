`timescale 1ns / 1ps

// One input vector and one output vector, so the port order is the same in
// Icarus and Verilator. The first bit of a d_cosim port list is din[30].
module mash_cosim (
    input  logic [30:0] din,
    output logic [3:0]  dout
);

    mash modulator (
        .clk        (din[0]),
        .rst_n      (din[1]),
        .nint       (din[6:2]),
        .frac       (din[30:7]),
        .first_only (1'b0),
        .p          (dout)
    );

endmodule
