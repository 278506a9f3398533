// ==============================================================================
// decoded_outputs.sv   Enables decoded from a state register
// ==============================================================================
`timescale 1ps/1ps

module decoded_outputs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,
    output logic       gate_en,
    output logic       dco_en,
    output logic [1:0] state_out
);

    logic [1:0] state;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= 2'd0;
        else if (go)
            state <= state + 2'd1;
    end

    // gate_en is a decode and dco_en a flop
    assign gate_en   = state == 2'd2;
    assign state_out = state;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dco_en <= 1'b0;
        else
            dco_en <= go && state != 2'd3;
    end

endmodule
