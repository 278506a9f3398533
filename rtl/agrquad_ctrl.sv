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
    parameter int BIAS_CYCLES = 6144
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
    logic [11:0] edge_count;
    logic        hold_ref;
    logic        hold_sync;
    logic        lock_sync;
    logic        settled;
    logic        stopped;
    logic        rst_watch_n;

    lock_monitor u_lock (
        .clk        (clk_ref),
        .rst_n      (rst_ref_n),
        .enable     (lf_close),
        .code       (code),
        .lock_point (lock_point),
        .ref_lost   (hold_sync),
        .locked     (lock_sync),
        .settled    (settled),
        .in_range   (in_range)
    );

    // The pin falls at once on a loss, with the reference clock stopped
    assign locked = lock_sync && !hold_ref;

    // The watchdog is held cleared while the sequencer keeps the ring stopped,
    // since its own clock is then stopped too and would freeze it at a loss
    assign rst_watch_n = rst_div_n && !stopped;

    ref_monitor u_refmon (
        .clk_div    (div_rt),
        .rst_div_n  (rst_watch_n),
        .clk_ref    (clk_ref),
        .rst_ref_n  (rst_ref_n),
        .ref_lost   (watchdog_lost)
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
    // own edge sets the hold. That flop drives only the status pin and the
    // holdover code select. Every other consumer takes it through hold_sync,
    // since the watchdog can fire after the reference has returned. The hold
    // is let go once the sequencer has stopped the ring for its restart.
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
            hold_sync     <= 1'b0;
            release_pulse <= 1'b0;
            lost_meta     <= '0;
            gate_meta     <= '1;
        end else begin
            hold_sync     <= hold_ref;
            release_pulse <= stopped && hold_sync;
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
    logic asleep;

    standby_ctrl u_standby (
        .clk_ref       (clk_ref),
        .rst_ref_n     (rst_ref_n),
        .clk_div       (div_rt),
        .rst_div_n     (rst_div_n),
        .standby       (standby),
        .holdover      (watchdog_lost),
        .gate_st       (gate_st),
        .stopped       (stopped),
        .asleep        (asleep),
        .request       (stby_req),
        .div_gates_off (div_gates_off),
        .div_clamp     (div_clamp),
        .wake_flag     (wake_flag)
    );

    // ==========================================================================
    // Sequencer
    // ==========================================================================
    logic        seq_dco_en;
    logic        dac_next;
    logic        gate_next;
    logic        clamp_next;
    logic        asleep_next;
    logic        clr_req;
    logic        lf_hold;
    logic        lf_load;
    logic [9:0]  lf_load_code;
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
        .fine_code      (fine),
        .locked         (lock_sync),
        .settled        (settled),
        .hold_ref       (hold_sync),
        .lost_sync      (lost_meta[1]),
        .edge_count     (edge_count),
        .gate_st        (gate_meta[1]),
        .gate_open      (gate_en),
        .stby_req       (stby_req),
        .band           (band),
        .n_sel          (n_sel),
        .dco_en         (seq_dco_en),
        .clr_req        (clr_req),
        .dac_next       (dac_next),
        .gate_next      (gate_next),
        .clamp_next     (clamp_next),
        .asleep_next    (asleep_next),
        .lf_close       (lf_close),
        .lf_hold        (lf_hold),
        .lf_load        (lf_load),
        .lf_load_code   (lf_load_code),
        .lf_dither      (lf_dither),
        .kp_mant        (kp_mant),
        .kp_shift       (kp_shift),
        .ki_mant        (ki_mant),
        .ki_shift       (ki_shift),
        .cal_fail       (cal_fail),
        .cal_done       (cal_done),
        .state_code     (seq_state)
    );

    // ==========================================================================
    // Ring, divider, gates and arbiter
    // ==========================================================================
    // Every control that reaches an analog pin is a flop. The ring stops only
    // once every gate reports closed. Under reset the clamp needs no clock, so
    // a reset with the reference absent still stops the ring after the gates
    // have closed on their own phases. The divider-domain standby path acts
    // on the same flops through their asynchronous inputs.
    logic ring_run;
    logic ring_next;
    logic ring_kill;
    logic gate_kill;
    logic dac_kill;

    assign ring_kill = (!rst_n && !gate_st) || div_clamp;
    assign gate_kill = !rst_ref_n || div_gates_off;
    assign dac_kill  = !rst_ref_n || div_clamp;
    assign ring_next = (rst_ref_n && seq_dco_en) || (ring_run && gate_meta[1]);

    always_ff @(posedge clk_ref or posedge ring_kill) begin
        if (ring_kill) begin
            ring_run <= 1'b0;
            div_rst  <= 1'b1;
        end else begin
            ring_run <= ring_next;
            div_rst  <= !ring_next;
        end
    end

    always_ff @(posedge clk_ref or posedge gate_kill) begin
        if (gate_kill)
            gate_en <= 1'b0;
        else
            gate_en <= gate_next;
    end

    // One asynchronous load serves reset (leg on) and the divider-domain
    // clamp (leg off)
    always_ff @(posedge clk_ref or posedge dac_kill) begin
        if (dac_kill)
            dac_en <= !rst_ref_n;
        else
            dac_en <= dac_next;
    end

    // The sequencer holds the ring stopped. This is a flop and not a gate on
    // ring_run, which the divider-domain clamp clears without a clock, so that
    // the clamp's own clear cannot feed back on it within the same instant.
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            stopped <= 1'b1;
            asleep  <= 1'b0;
        end else begin
            stopped <= clamp_next && !ring_next;
            asleep  <= asleep_next;
        end
    end

    assign dco_en   = ring_run;
    assign gate_clr = div_rst;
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
    logic [19:0] integ;

    loop_filter #(
        .RESET_CODE (10'(FINE))
    ) u_filter (
        .clk        (clk_ref),
        .rst_n      (rst_ref_n),
        .tdc_q      (tdc_q),
        .tdc_sign   (tdc_sign),
        .close      (lf_close),
        .hold       (lf_hold || hold_sync),
        .hold_now   (hold_ref),
        .freeze     (1'b0),
        .load       (lf_load),
        .load_code  (lf_load_code),
        .dither     (lf_dither),
        .kp_mant    (kp_mant),
        .kp_shift   (kp_shift),
        .ki_mant    (ki_mant),
        .ki_shift   (ki_shift),
        .lock_point (lock_point),
        .fine       (fine),
        .integ      (integ),
        .code       (code),
        .code_sign  (code_sign),
        .code_valid (code_valid),
        .reading    (reading)
    );

endmodule
