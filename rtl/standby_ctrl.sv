// ==============================================================================
// standby_ctrl.sv   Standby entry, exit and code retention
// ==============================================================================
`timescale 1ps/1ps

module standby_ctrl (
    input  logic clk_ref,
    input  logic rst_ref_n,
    input  logic clk_div,
    input  logic rst_div_n,

    input  logic standby,
    input  logic holdover,
    input  logic gate_st,
    input  logic ring_on,

    output logic freeze,
    output logic gates_off,
    output logic clamp,
    output logic dac_off,
    output logic restart,
    output logic ref_missing
);

    // Outputs held inactive until standby is built
    assign freeze      = 1'b0;
    assign gates_off   = 1'b0;
    assign clamp       = 1'b0;
    assign dac_off     = 1'b0;
    assign restart     = 1'b0;
    assign ref_missing = 1'b0;

endmodule
