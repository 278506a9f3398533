// ==============================================================================
// lock_monitor.sv   Lock detection on the TDC code
// ==============================================================================
`timescale 1ps/1ps

module lock_monitor #(
    parameter int HOLD_CYCLES    = 64,
    parameter int SETTLED_CYCLES = 8,
    parameter int LOSE_CYCLES    = 8
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic [3:0] code,
    input  logic [3:0] lock_point,
    input  logic       ref_lost,

    output logic       locked,
    output logic       settled,
    output logic       in_range
);

    // ==========================================================================
    // Window of two codes either side of the threshold
    // ==========================================================================
    logic [4:0] low;
    logic [4:0] high;
    logic       in_window;

    assign low      = {1'b0, lock_point} - 5'd2;
    assign high     = {1'b0, lock_point} + 5'd1;
    assign in_window   = !low[4] && ({1'b0, code} >= low) && ({1'b0, code} <= high);
    assign in_range = (code != 4'd0) && (code != 4'd12);

    // ==========================================================================
    // Counters
    // ==========================================================================
    logic [6:0] held;
    logic [3:0] outside;
    logic       locked_q;

    // A lost reference stops this clock, so it clears the output at once
    assign locked  = locked_q && !ref_lost;
    assign settled = held >= 7'(SETTLED_CYCLES) && !ref_lost;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held    <= '0;
            outside <= '0;
            locked_q <= 1'b0;
        end else if (!enable || ref_lost) begin
            held    <= '0;
            outside <= '0;
            locked_q <= 1'b0;
        end else if (in_window) begin
            outside <= '0;
            if (held != 7'(HOLD_CYCLES))
                held <= held + 7'd1;
            else
                locked_q <= 1'b1;
        end else begin
            held <= '0;
            if (outside != 4'(LOSE_CYCLES))
                outside <= outside + 4'd1;
            else
                locked_q <= 1'b0;
        end
    end

endmodule
