// ==============================================================================
// sequencer.sv   Start-up, calibration and loop control
// ==============================================================================
`timescale 1ps/1ps

module sequencer #(
    parameter bit PRESET = 1'b0
) (
    input  logic        clk,
    input  logic        rst_n,

    // Register settings
    input  logic [4:0]  cfg_band,
    input  logic [9:0]  cfg_fine,
    input  logic [5:0]  cfg_kp_mant,
    input  logic [3:0]  cfg_kp_shift,
    input  logic [5:0]  cfg_ki_mant,
    input  logic [3:0]  cfg_ki_shift,

    // Loop and monitor status
    input  logic [3:0]  code,
    input  logic        code_sign,
    input  logic        in_range,
    input  logic        locked,
    input  logic        ref_lost,
    input  logic [11:0] edge_count,
    input  logic        gate_st,

    // Standby requests
    input  logic        stby_freeze,
    input  logic        stby_gates_off,
    input  logic        stby_clamp,
    input  logic        stby_dac_off,
    input  logic        stby_restart,

    // Analog controls
    output logic [4:0]  band,
    output logic        dco_en,
    output logic        bias_en,
    output logic        dac_en,
    output logic        div_rst,
    output logic        tdc_clr,
    output logic        gate_en,
    output logic        gate_clr,

    // Loop filter controls
    output logic        lf_close,
    output logic        lf_hold,
    output logic        lf_freeze,
    output logic        lf_load,
    output logic [9:0]  lf_load_code,
    output logic [5:0]  kp_mant,
    output logic [3:0]  kp_shift,
    output logic [5:0]  ki_mant,
    output logic [3:0]  ki_shift,

    output logic        cal_fail
);

    // Calibration is not built yet. Outside preset mode the ring stays clamped
    // with the divider held and the gates closed and cleared.
    //
    // Rules the calibration sequence must keep. A calibration-done flag gates
    // every restart: standby exit or reference return without it reruns cold
    // start with the gates closed, and after cal_fail the gates stay closed.
    // Before any clamp (standby, reset, recovery from holdover) gate_en falls
    // and the clamp waits for gate_st low; after relock the gates reopen in
    // phase order. The arbiter clear is held from the clamp through the
    // starting reference edge.

    localparam int GATE_DELAY = 5;

    // ==========================================================================
    // Static controls
    // ==========================================================================
    assign band      = PRESET ? cfg_band : 5'd0;
    assign dco_en    = PRESET;
    assign bias_en   = 1'b1;
    assign dac_en    = PRESET;
    assign div_rst   = !PRESET;
    assign gate_clr  = !PRESET;

    assign lf_hold      = 1'b0;
    assign lf_freeze    = 1'b0;
    assign lf_load      = 1'b0;
    assign lf_load_code = cfg_fine;

    assign kp_mant  = cfg_kp_mant;
    assign kp_shift = cfg_kp_shift;
    assign ki_mant  = cfg_ki_mant;
    assign ki_shift = cfg_ki_shift;

    assign cal_fail = 1'b0;

    // ==========================================================================
    // Arbiter clear and loop closure
    // ==========================================================================
    // The sign arbiter stays cleared through the first reference edge after
    // release and is let go on the falling edge that follows, midway between
    // reference edges, so that no edge from before the start is paired. The
    // reading taken on that same falling edge carries the cleared sign, so the
    // loop acts from the next reading on.
    logic clr_hold;
    logic started;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            clr_hold <= 1'b1;
        else
            clr_hold <= 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            started <= 1'b0;
        else
            started <= PRESET;
    end

    assign tdc_clr  = PRESET ? clr_hold : 1'b1;
    assign lf_close = started;

    // ==========================================================================
    // Gate opening
    // ==========================================================================
    // The gates open four rising edges after the first fine update.
    logic [2:0] gate_wait;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_wait <= '0;
            gate_en   <= 1'b0;
        end else if (PRESET) begin
            if (gate_wait == 3'(GATE_DELAY))
                gate_en   <= 1'b1;
            else
                gate_wait <= gate_wait + 3'd1;
        end
    end

endmodule
