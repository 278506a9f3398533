// ==============================================================================
// standby_ctrl.sv   Standby request, holdover entry and wake flag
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
    input  logic stopped,
    input  logic asleep,

    output logic request,
    output logic div_gates_off,
    output logic div_clamp,
    output logic wake_flag
);

    // ==========================================================================
    // Request in the reference domain
    // ==========================================================================
    logic [1:0] ref_sync;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            ref_sync <= '0;
        else
            ref_sync <= {ref_sync[0], standby};
    end

    assign request = ref_sync[1];

    // ==========================================================================
    // Entry during holdover, in the divider domain
    // ==========================================================================
    // With the reference stopped only the ring's own clock can take the
    // request. The gates close first and the ring is clamped once they report
    // closed, which stops this domain in its final state. It is cleared without
    // a clock once the sequencer holds the ring stopped itself, and not before,
    // or the ring would run again until the sequencer's own clamp had acted.
    logic       div_clear_n;
    logic [1:0] div_request;
    logic [1:0] div_gate;

    assign div_clear_n = rst_div_n && !stopped;

    always_ff @(posedge clk_div or negedge div_clear_n) begin
        if (!div_clear_n) begin
            div_request   <= '0;
            div_gate      <= '0;
            div_gates_off <= 1'b0;
            div_clamp     <= 1'b0;
        end else begin
            div_request <= {div_request[0], standby};
            div_gate    <= {div_gate[0], gate_st};
            if (holdover && div_request[1])
                div_gates_off <= 1'b1;
            if (div_gates_off && !div_gate[1])
                div_clamp <= 1'b1;
        end
    end

    // ==========================================================================
    // Wake flag
    // ==========================================================================
    // Released request with the ring still asleep. It reaches the ref_lost pin
    // only through an RC delay longer than an ordinary wake, so that a missing
    // reference at exit shows and a normal exit does not.
    assign wake_flag = asleep && !standby;

endmodule
