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
    parameter int LOCK_POINT = 6,
    parameter int BIAS_CYCLES = 32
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
    input  logic        wake_late,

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
    output logic        cal_fail,
    output logic        wake_flag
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
    logic       manual;
    logic       gain_override;
    logic       recal;
    logic [1:0] cfg_n_sel;
    logic [4:0] cfg_band;
    logic [9:0] cfg_fine;
    logic [5:0] cfg_kp_mant;
    logic [3:0] cfg_kp_shift;
    logic [5:0] cfg_ki_mant;
    logic [3:0] cfg_ki_shift;
    logic [3:0] lock_point;
    logic       cal_done;
    logic [5:0] kp_mant;
    logic [3:0] kp_shift;
    logic [5:0] ki_mant;
    logic [3:0] ki_shift;
    logic [4:0] seq_state;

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
        .clk           (clk_ref),
        .rst_n         (rst_ref_n),
        .addr          (reg_addr),
        .wdata         (reg_wdata),
        .we            (reg_we),
        .rdata         (reg_rdata),
        .locked        (locked),
        .ref_lost      (ref_lost),
        .cal_fail      (cal_fail),
        .cal_done      (cal_done),
        .fine_out      (fine),
        .band_out      (band),
        .live_kp_mant  (kp_mant),
        .live_kp_shift (kp_shift),
        .live_ki_mant  (ki_mant),
        .live_ki_shift (ki_shift),
        .state         (seq_state),
        .manual        (manual),
        .gain_override (gain_override),
        .recal         (recal),
        .n_sel         (cfg_n_sel),
        .band          (cfg_band),
        .fine          (cfg_fine),
        .kp_mant       (cfg_kp_mant),
        .kp_shift      (cfg_kp_shift),
        .ki_mant       (cfg_ki_mant),
        .ki_shift      (cfg_ki_shift),
        .lock_point    (lock_point)
    );

    // ==========================================================================
    // Monitors
    // ==========================================================================
    logic [3:0]  code;
    logic        code_sign;
    logic        code_valid;
    logic [3:0]  reading;
    logic        in_range;
    logic        lf_close;
    logic        watchdog_lost;
    logic        holdover;
    logic [11:0] edge_count;
    logic        hold_ref;

    lock_monitor u_lock (
        .clk        (clk_ref),
        .rst_n      (rst_ref_n),
        .enable     (lf_close),
        .code       (code),
        .lock_point (lock_point),
        .ref_lost   (hold_ref),
        .locked     (locked),
        .in_range   (in_range)
    );

    ref_monitor u_refmon (
        .clk_div    (div_rt),
        .rst_div_n  (rst_div_n),
        .clk_ref    (clk_ref),
        .rst_ref_n  (rst_ref_n),
        .ref_lost   (watchdog_lost),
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
    // Reference hold and synchronisers
    // ==========================================================================
    // With no reference there is no clk_ref edge to act on, so the watchdog's
    // own edge sets the hold. It is let go, without a clock, by a registered
    // pulse after the aligned restart.
    logic       hold_release;
    logic       release_pulse;
    logic       hold_clear_n;
    logic [1:0] lost_meta;
    logic [1:0] gate_meta;

    assign hold_clear_n = rst_ref_n && !release_pulse;

    always_ff @(posedge watchdog_lost or negedge hold_clear_n) begin
        if (!hold_clear_n)
            hold_ref <= 1'b0;
        else
            hold_ref <= 1'b1;
    end

    // gate_st is taken as open through reset, so that the ring keeps running
    // until the gates have closed on their own phases
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            release_pulse <= 1'b0;
            lost_meta     <= '0;
            gate_meta     <= '1;
        end else begin
            release_pulse <= hold_release && hold_ref && !watchdog_lost;
            lost_meta     <= {lost_meta[0], watchdog_lost};
            gate_meta     <= {gate_meta[0], gate_st};
        end
    end

    // ==========================================================================
    // Standby
    // ==========================================================================
    logic stby_req;
    logic div_gates_off;
    logic div_clamp;
    logic seq_asleep;
    logic seq_clamped;

    standby_ctrl u_standby (
        .clk_ref       (clk_ref),
        .rst_ref_n     (rst_ref_n),
        .clk_div       (div_rt),
        .rst_div_n     (rst_div_n),
        .standby       (standby),
        .holdover      (holdover),
        .gate_st       (gate_st),
        .seq_clamped   (seq_clamped),
        .seq_asleep    (seq_asleep),
        .request       (stby_req),
        .div_gates_off (div_gates_off),
        .div_clamp     (div_clamp),
        .wake_flag     (wake_flag)
    );

    // ==========================================================================
    // Sequencer
    // ==========================================================================
    logic        seq_dco_en;
    logic        seq_dac_en;
    logic        seq_gate_en;
    logic        clr_req;
    logic        lf_hold;
    logic        lf_load;
    logic [9:0]  lf_load_code;
    logic        lf_measure;
    logic signed [15:0] lf_offset;
    logic signed [15:0] lf_dither;

    sequencer #(
        .RESET_N_SEL (N_SEL),
        .RESET_BAND  (BAND),
        .BIAS_CYCLES (BIAS_CYCLES)
    ) u_seq (
        .clk            (clk_ref),
        .rst_n          (rst_ref_n),
        .manual         (manual),
        .gain_override  (gain_override),
        .recal          (recal),
        .cfg_n_sel      (cfg_n_sel),
        .cfg_band       (cfg_band),
        .cfg_fine       (cfg_fine),
        .cfg_kp_mant    (cfg_kp_mant),
        .cfg_kp_shift   (cfg_kp_shift),
        .cfg_ki_mant    (cfg_ki_mant),
        .cfg_ki_shift   (cfg_ki_shift),
        .lock_point     (lock_point),
        .reading        (reading),
        .reading_valid  (code_valid),
        .locked         (locked),
        .hold_ref       (hold_ref),
        .lost_sync      (lost_meta[1]),
        .edge_count     (edge_count),
        .gate_st        (gate_meta[1]),
        .stby_req       (stby_req),
        .band           (band),
        .n_sel          (n_sel),
        .dco_en         (seq_dco_en),
        .dac_en         (seq_dac_en),
        .clr_req        (clr_req),
        .gate_en        (seq_gate_en),
        .lf_close       (lf_close),
        .lf_hold        (lf_hold),
        .lf_load        (lf_load),
        .lf_load_code   (lf_load_code),
        .lf_measure     (lf_measure),
        .lf_offset      (lf_offset),
        .lf_dither      (lf_dither),
        .kp_mant        (kp_mant),
        .kp_shift       (kp_shift),
        .ki_mant        (ki_mant),
        .ki_shift       (ki_shift),
        .cal_fail       (cal_fail),
        .cal_done       (cal_done),
        .hold_release   (hold_release),
        .asleep         (seq_asleep),
        .clamped        (seq_clamped),
        .state_code     (seq_state)
    );

    // ==========================================================================
    // Ring, divider, gates and arbiter
    // ==========================================================================
    // The ring stops only once every gate reports closed. Under reset the
    // clamp needs no clock, so a reset with the reference absent still stops
    // the ring after the gates have closed on its own phases.
    logic ring_run;
    logic reset_clamp;

    assign reset_clamp = !rst_n && !gate_st;

    always_ff @(posedge clk_ref or posedge reset_clamp) begin
        if (reset_clamp)
            ring_run <= 1'b0;
        else
            ring_run <= (rst_ref_n && seq_dco_en) || (ring_run && gate_meta[1]);
    end

    assign dco_en   = ring_run && !div_clamp;
    assign dac_en   = seq_dac_en && !div_clamp;
    assign div_rst  = !dco_en;
    assign gate_en  = seq_gate_en && !div_gates_off;
    assign gate_clr = !dco_en;
    assign bias_en  = 1'b1;

    // The arbiter stays cleared through the starting reference edge and is
    // let go on the falling edge after it, midway between reference edges.
    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            tdc_clr <= 1'b1;
        else
            tdc_clr <= clr_req;
    end

    // ==========================================================================
    // Status pins
    // ==========================================================================
    assign ref_lost = watchdog_lost || hold_ref || wake_late;

    // ==========================================================================
    // Loop filter and holdover select
    // ==========================================================================
    logic [9:0]  fine_loop;
    logic [9:0]  fine_hold;
    logic [19:0] integ;

    loop_filter #(
        .RESET_CODE (10'(FINE))
    ) u_filter (
        .clk        (clk_ref),
        .rst_n      (rst_ref_n),
        .tdc_q      (tdc_q),
        .tdc_sign   (tdc_sign),
        .close      (lf_close),
        .hold       (lf_hold || hold_ref),
        .freeze     (1'b0),
        .load       (lf_load),
        .load_code  (lf_load_code),
        .measure    (lf_measure),
        .offset     (lf_offset),
        .dither     (lf_dither),
        .kp_mant    (kp_mant),
        .kp_shift   (kp_shift),
        .ki_mant    (ki_mant),
        .ki_shift   (ki_shift),
        .lock_point (lock_point),
        .fine       (fine_loop),
        .fine_hold  (fine_hold),
        .integ      (integ),
        .code       (code),
        .code_sign  (code_sign),
        .code_valid (code_valid),
        .reading    (reading)
    );

    // The reference clock is stopped in holdover, so the integrator code is
    // selected after the fine register and not through it.
    assign fine = holdover ? fine_hold : fine_loop;

endmodule
