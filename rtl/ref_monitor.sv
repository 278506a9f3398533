// ==============================================================================
// ref_monitor.sv   Loss-of-reference watchdog and holdover select
// ==============================================================================
`timescale 1ps/1ps

module ref_monitor (
    input  logic clk_div,
    input  logic rst_div_n,
    input  logic clk_ref,
    input  logic rst_ref_n,

    output logic ref_lost
);

    localparam int MISSED = 4;

    // ==========================================================================
    // Reference edge count
    // ==========================================================================
    // A 3-bit Gray count of reference edges. The divider runs from a half to
    // twice the reference rate during the band search, and a count modulo 8
    // cannot alias at those rates where a toggle would.
    logic [2:0] gray_sync;
    logic [2:0] gray_last;
    logic [2:0] missed;
    logic       seen;

    gray_crossing #(
        .WIDTH       (3)
    ) u_count (
        .clk_count   (clk_ref),
        .rst_count_n (rst_ref_n),
        .clk_read    (clk_div),
        .rst_read_n  (rst_div_n),
        .gray_read   (gray_sync)
    );

    // ==========================================================================
    // Watchdog on the divider clock
    // ==========================================================================
    assign seen = gray_sync != gray_last;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            gray_last <= '0;
            missed    <= '0;
            ref_lost  <= 1'b0;
        end else begin
            gray_last <= gray_sync;
            if (seen) begin
                missed   <= '0;
                ref_lost <= 1'b0;
            end else if (missed != 3'(MISSED - 1)) begin
                missed   <= missed + 3'd1;
            end else begin
                ref_lost <= 1'b1;
            end
        end
    end

endmodule
