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

    logic [11:0] gray_sync;

    gray_crossing #(
        .WIDTH       (12)
    ) u_count (
        .clk_count   (clk_div),
        .rst_count_n (rst_div_n),
        .clk_read    (clk_ref),
        .rst_read_n  (rst_ref_n),
        .gray_read   (gray_sync)
    );

    // Gray to binary
    for (genvar b = 0; b < 12; b++) begin : g_binary
        assign edge_count[b] = ^(gray_sync >> b);
    end

endmodule
