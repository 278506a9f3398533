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

    localparam int MISSED = 4;

    // ==========================================================================
    // Reference edge count
    // ==========================================================================
    // A 3-bit Gray count of reference edges. The divider runs from a half to
    // twice the reference rate during the band search, and a count modulo 8
    // cannot alias at those rates where a toggle would.
    logic [2:0] count;
    logic [2:0] gray;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count + 3'd1;
            gray  <= (count + 3'd1) ^ ((count + 3'd1) >> 1);
        end
    end

    // ==========================================================================
    // Watchdog on the divider clock
    // ==========================================================================
    logic [2:0] gray_meta;
    logic [2:0] gray_sync;
    logic [2:0] gray_last;
    logic [2:0] missed;
    logic       seen;

    assign seen = gray_sync != gray_last;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            gray_last <= '0;
            missed    <= '0;
            ref_lost  <= 1'b0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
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

    // The reference clock is stopped, so the integrator code is selected after
    // the fine register, in this domain
    assign holdover = ref_lost;

endmodule
