// ==============================================================================
// ref_monitor.sv   Loss-of-reference watchdog and holdover select
// ==============================================================================
`timescale 1ps/1ps

module ref_monitor (
    input  logic clk_div,
    input  logic rst_div_n,
    input  logic clk_ref,
    input  logic rst_ref_n,

    output logic ref_lost,
    output logic holdover
);

    // Outputs held inactive until the watchdog is built
    assign ref_lost = 1'b0;
    assign holdover = 1'b0;

endmodule
