// -----------------------------------------------------------------------------
// testmode_controller.sv: controller ports for the testmode co-simulation
// -----------------------------------------------------------------------------

// d_cosim maps ports by position and ngspice time onto Verilog time units, so
// the wrapper gives scalar ports and sets the time scale for the RTL too.
`timescale 1ns / 1ps

module testmode_controller (
    input  logic tck,
    input  logic tdi,
    input  logic ten,
    input  logic rst_n,
    output logic tsel0,
    output logic tsel1,
    output logic tsel2,
    output logic tsel3
);

    logic [3:0] tsel;

    nanbgr_testctl controller (.tck, .tdi, .ten, .rst_n, .tsel);

    assign {tsel3, tsel2, tsel1, tsel0} = tsel;

endmodule
