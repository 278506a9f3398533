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

    // ==========================================================================
    // Gray counter of divider edges
    // ==========================================================================
    logic [11:0] binary;
    logic [11:0] gray;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 12'd1;
            gray   <= (binary + 12'd1) ^ ((binary + 12'd1) >> 1);
        end
    end

    // ==========================================================================
    // Two-flop synchroniser and conversion back
    // ==========================================================================
    // Only one bit of the Gray word changes at a time, so a capture during a
    // change reads the old or the new count.
    logic [11:0] gray_meta;
    logic [11:0] gray_sync;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    for (genvar b = 0; b < 12; b++) begin : g_binary
        assign edge_count[b] = ^(gray_sync >> b);
    end

endmodule
