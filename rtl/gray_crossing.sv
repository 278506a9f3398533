// ==============================================================================
// gray_crossing.sv   Gray count of one clock read in another
// ==============================================================================
`timescale 1ps/1ps

module gray_crossing #(
    parameter int WIDTH = 12
) (
    input  logic             clk_count,
    input  logic             rst_count_n,
    input  logic             clk_read,
    input  logic             rst_read_n,

    output logic [WIDTH-1:0] gray_read
);

    // ==========================================================================
    // Count of clk_count edges
    // ==========================================================================
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;

    always_ff @(posedge clk_count or negedge rst_count_n) begin
        if (!rst_count_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    // ==========================================================================
    // Two-flop synchroniser
    // ==========================================================================
    // Only one bit of the Gray word changes at a time, so a capture during a
    // change reads the old or the new count.
    logic [WIDTH-1:0] gray_meta;

    always_ff @(posedge clk_read or negedge rst_read_n) begin
        if (!rst_read_n) begin
            gray_meta <= '0;
            gray_read <= '0;
        end else begin
            gray_meta <= gray;
            gray_read <= gray_meta;
        end
    end

endmodule
