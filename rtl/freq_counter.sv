// ==============================================================================
// freq_counter.sv   Divider edge counter read in the reference domain
// ==============================================================================
`timescale 1ps/1ps

module freq_counter (
    input  logic        clk_div,
    input  logic        rst_div_n,
    input  logic        clk_ref,
    input  logic        rst_ref_n,

    output logic [11:0] edge_count
);

    // Output held at zero until the counter is built
    assign edge_count = '0;

endmodule
