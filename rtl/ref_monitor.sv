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
    // Reference toggle
    // ==========================================================================
    logic toggle;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            toggle <= 1'b0;
        else
            toggle <= !toggle;
    end

    // ==========================================================================
    // Watchdog on the divider clock
    // ==========================================================================
    // The toggle runs at half the reference rate, so every reference edge
    // shows as one change at the divider rate. Edges that land on a divider
    // edge can be seen one period late or paired with the next one, which
    // never adds up to four periods without a change.
    logic [2:0] toggle_sync;
    logic [2:0] missed;
    logic       seen;

    assign seen = toggle_sync[2] ^ toggle_sync[1];

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            toggle_sync <= '0;
            missed      <= '0;
            ref_lost    <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], toggle};
            if (seen) begin
                missed   <= '0;
                ref_lost <= 1'b0;
            end else if (missed != 3'(MISSED)) begin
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
