// ==============================================================================
// agrquad_ctrl.sv   Controller of the agrquad clock
// ==============================================================================
`timescale 1ps/1ps

module agrquad_ctrl #(
    parameter int PRESET     = 0,
    parameter int N_SEL      = 3,
    parameter int BAND       = 0,
    parameter int FINE       = 512,
    parameter int KP_MANT    = 48,
    parameter int KP_SHIFT   = 4,
    parameter int KI_MANT    = 45,
    parameter int KI_SHIFT   = 9,
    parameter int LOCK_POINT = 6
) (
    input  logic        clk_ref,
    input  logic        div_rt,
    input  logic        rst_n,
    input  logic        standby,
    input  logic [11:0] tdc_q,
    input  logic        tdc_sign,
    input  logic        gate_st,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,

    output logic [4:0]  band,
    output logic [9:0]  fine,
    output logic        dco_en,
    output logic        bias_en,
    output logic        dac_en,
    output logic [1:0]  n_sel,
    output logic        div_rst,
    output logic        tdc_clr,
    output logic        gate_en,
    output logic        gate_clr,
    output logic [7:0]  reg_rdata,
    output logic        locked,
    output logic        ref_lost,
    output logic        cal_fail
);

    // ==========================================================================
    // Reset release, one synchroniser for each domain
    // ==========================================================================
    logic [1:0] ref_sync;
    logic [1:0] div_sync;
    logic       rst_ref_n;
    logic       rst_div_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            ref_sync <= '0;
        else
            ref_sync <= {ref_sync[0], 1'b1};
    end

    always_ff @(posedge div_rt or negedge rst_n) begin
        if (!rst_n)
            div_sync <= '0;
        else
            div_sync <= {div_sync[0], 1'b1};
    end

    assign rst_ref_n = ref_sync[1];
    assign rst_div_n = div_sync[1];

    // ==========================================================================
    // Registers
    // ==========================================================================
    logic [4:0] cfg_band;
    logic [9:0] cfg_fine;
    logic [5:0] cfg_kp_mant;
    logic [3:0] cfg_kp_shift;
    logic [5:0] cfg_ki_mant;
    logic [3:0] cfg_ki_shift;
    logic [3:0] lock_point;

    regs #(
        .PRESET     (PRESET),
        .N_SEL      (N_SEL),
        .BAND       (BAND),
        .FINE       (FINE),
        .KP_MANT    (KP_MANT),
        .KP_SHIFT   (KP_SHIFT),
        .KI_MANT    (KI_MANT),
        .KI_SHIFT   (KI_SHIFT),
        .LOCK_POINT (LOCK_POINT)
    ) u_regs (
        .clk        (clk_ref),
        .rst_n      (rst_ref_n),
        .addr       (reg_addr),
        .wdata      (reg_wdata),
        .we         (reg_we),
        .rdata      (reg_rdata),
        .locked     (locked),
        .ref_lost   (ref_lost),
        .cal_fail   (cal_fail),
        .fine_out   (fine),
        .band_out   (band),
        .n_sel      (n_sel),
        .band       (cfg_band),
        .fine       (cfg_fine),
        .kp_mant    (cfg_kp_mant),
        .kp_shift   (cfg_kp_shift),
        .ki_mant    (cfg_ki_mant),
        .ki_shift   (cfg_ki_shift),
        .lock_point (lock_point)
    );

    // ==========================================================================
    // Monitors
    // ==========================================================================
    logic [3:0]  code;
    logic        code_sign;
    logic        in_range;
    logic        lf_close;
    logic        mon_ref_lost;
    logic        holdover;
    logic [11:0] edge_count;

    lock_monitor u_lock (
        .clk        (clk_ref),
        .rst_n      (rst_ref_n),
        .enable     (lf_close),
        .code       (code),
        .lock_point (lock_point),
        .ref_lost   (ref_lost),
        .locked     (locked),
        .in_range   (in_range)
    );

    ref_monitor u_refmon (
        .clk_div    (div_rt),
        .rst_div_n  (rst_div_n),
        .clk_ref    (clk_ref),
        .rst_ref_n  (rst_ref_n),
        .ref_lost   (mon_ref_lost),
        .holdover   (holdover)
    );

    freq_counter u_count (
        .clk_div    (div_rt),
        .rst_div_n  (rst_div_n),
        .clk_ref    (clk_ref),
        .rst_ref_n  (rst_ref_n),
        .edge_count (edge_count)
    );

    // ==========================================================================
    // Standby
    // ==========================================================================
    logic stby_freeze;
    logic stby_gates_off;
    logic stby_clamp;
    logic stby_dac_off;
    logic stby_restart;
    logic stby_ref_missing;

    standby_ctrl u_standby (
        .clk_ref     (clk_ref),
        .rst_ref_n   (rst_ref_n),
        .clk_div     (div_rt),
        .rst_div_n   (rst_div_n),
        .standby     (standby),
        .holdover    (holdover),
        .gate_st     (gate_st),
        .ring_on     (dco_en),
        .freeze      (stby_freeze),
        .gates_off   (stby_gates_off),
        .clamp       (stby_clamp),
        .dac_off     (stby_dac_off),
        .restart     (stby_restart),
        .ref_missing (stby_ref_missing)
    );

    assign ref_lost = mon_ref_lost | stby_ref_missing;

    // ==========================================================================
    // Sequencer
    // ==========================================================================
    logic       lf_hold;
    logic       lf_freeze;
    logic       lf_load;
    logic [9:0] lf_load_code;
    logic [5:0] kp_mant;
    logic [3:0] kp_shift;
    logic [5:0] ki_mant;
    logic [3:0] ki_shift;

    sequencer #(
        .PRESET         (PRESET != 0)
    ) u_seq (
        .clk            (clk_ref),
        .rst_n          (rst_ref_n),
        .cfg_band       (cfg_band),
        .cfg_fine       (cfg_fine),
        .cfg_kp_mant    (cfg_kp_mant),
        .cfg_kp_shift   (cfg_kp_shift),
        .cfg_ki_mant    (cfg_ki_mant),
        .cfg_ki_shift   (cfg_ki_shift),
        .code           (code),
        .code_sign      (code_sign),
        .in_range       (in_range),
        .locked         (locked),
        .ref_lost       (ref_lost),
        .edge_count     (edge_count),
        .gate_st        (gate_st),
        .stby_freeze    (stby_freeze),
        .stby_gates_off (stby_gates_off),
        .stby_clamp     (stby_clamp),
        .stby_dac_off   (stby_dac_off),
        .stby_restart   (stby_restart),
        .band           (band),
        .dco_en         (dco_en),
        .bias_en        (bias_en),
        .dac_en         (dac_en),
        .div_rst        (div_rst),
        .tdc_clr        (tdc_clr),
        .gate_en        (gate_en),
        .gate_clr       (gate_clr),
        .lf_close       (lf_close),
        .lf_hold        (lf_hold),
        .lf_freeze      (lf_freeze),
        .lf_load        (lf_load),
        .lf_load_code   (lf_load_code),
        .kp_mant        (kp_mant),
        .kp_shift       (kp_shift),
        .ki_mant        (ki_mant),
        .ki_shift       (ki_shift),
        .cal_fail       (cal_fail)
    );

    // ==========================================================================
    // Loop filter and holdover select
    // ==========================================================================
    logic [9:0] fine_loop;
    logic [9:0] fine_hold;

    loop_filter #(
        .RESET_CODE (10'(FINE))
    ) u_filter (
        .clk        (clk_ref),
        .rst_n      (rst_ref_n),
        .tdc_q      (tdc_q),
        .tdc_sign   (tdc_sign),
        .close      (lf_close),
        .hold       (lf_hold),
        .freeze     (lf_freeze),
        .load       (lf_load),
        .load_code  (lf_load_code),
        .kp_mant    (kp_mant),
        .kp_shift   (kp_shift),
        .ki_mant    (ki_mant),
        .ki_shift   (ki_shift),
        .lock_point (lock_point),
        .fine       (fine_loop),
        .fine_hold  (fine_hold),
        .code       (code),
        .code_sign  (code_sign)
    );

    // The reference clock is stopped in holdover, so the integrator code is
    // selected after the fine register and not through it.
    assign fine = holdover ? fine_hold : fine_loop;

endmodule
