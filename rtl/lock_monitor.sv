// ==============================================================================
// lock_monitor.sv   Lock detection on the TDC code
// ==============================================================================
`timescale 1ps/1ps

module lock_monitor (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic [3:0] code,
    input  logic [3:0] lock_point,
    input  logic       ref_lost,

    output logic       locked,
    output logic       in_range
);

    // Outputs held inactive until lock detection is built
    assign locked   = 1'b0;
    assign in_range = 1'b0;

endmodule
