// ==============================================================================
// sequencer.sv   Start-up, calibration, restarts and standby
// ==============================================================================
`timescale 1ps/1ps

module sequencer #(
    parameter int RESET_N_SEL   = 3,
    parameter int RESET_BAND    = 0,
    parameter int BIAS_CYCLES   = 2048,   // the filtered vbn line settles to 0.01 % in 19 us
    parameter int CLAMP_CYCLES  = 2,
    parameter int SETTLE_CYCLES = 8,
    parameter int BAND_WINDOW   = 128,
    parameter int FINE_WINDOW   = 512,
    parameter int GATE_DELAY    = 4,
    parameter int RETURN_CYCLES = 16,
    parameter int LOCK_TIMEOUT  = 8191,
    parameter int LOCK_SETTLE   = 511,
    parameter int LEG_TIMEOUT   = 1023,
    parameter int DITHER_CYCLES = 2048,
    parameter int WAKE_CYCLES   = 20
) (
    input  logic        clk,
    input  logic        rst_n,

    // Register settings
    input  logic        manual,
    input  logic        gain_override,
    input  logic        recal,
    input  logic [1:0]  cfg_n_sel,
    input  logic [4:0]  cfg_band,
    input  logic [9:0]  cfg_fine,
    input  logic [5:0]  cfg_kp_mant,
    input  logic [3:0]  cfg_kp_shift,
    input  logic [5:0]  cfg_ki_mant,
    input  logic [3:0]  cfg_ki_shift,
    input  logic [3:0]  lock_point,

    // Loop and monitor status
    input  logic [3:0]  reading,
    input  logic        reading_valid,
    input  logic [9:0]  fine_code,
    input  logic        locked,
    input  logic        hold_ref,
    input  logic        lost_sync,
    input  logic [11:0] edge_count,
    input  logic        gate_st,
    input  logic        gate_open,
    input  logic        stby_req,

    // Analog controls
    output logic [4:0]  band,
    output logic [1:0]  n_sel,
    output logic        dco_en,
    output logic        clr_req,
    output logic        dac_next,
    output logic        gate_next,
    output logic        clamp_next,
    output logic        asleep_next,

    // Loop filter controls
    output logic        lf_close,
    output logic        lf_hold,
    output logic        lf_load,
    output logic [9:0]  lf_load_code,
    output logic        lf_measure,
    output logic signed [15:0] lf_offset,
    output logic signed [15:0] lf_dither,
    output logic [5:0]  kp_mant,
    output logic [3:0]  kp_shift,
    output logic [5:0]  ki_mant,
    output logic [3:0]  ki_shift,

    // Status
    output logic        cal_fail,
    output logic        cal_done,
    output logic [4:0]  state_code
);

    // ==========================================================================
    // Constants
    // ==========================================================================
    // Safe gains for G up to 0.6 while G is unknown: Kp = 0.17/0.6, Ki = 0.005/0.6
    localparam logic [5:0] SAFE_KP_MANT  = 6'd36;
    localparam logic [3:0] SAFE_KP_SHIFT = 4'd7;
    localparam logic [5:0] SAFE_KI_MANT  = 6'd34;
    localparam logic [3:0] SAFE_KI_SHIFT = 4'd12;

    // alpha = 0.17 and beta = 0.005 with 16 fractional bits
    localparam int ALPHA = 11141;
    localparam int BETA  = 328;

    // Fine codes at 12.5 % and 87.5 % of the DAC, and the band search's code
    // 32 below the middle: the lock code then lies a band step or less below
    // it, 33 codes or more from the 512 carry, so the sigma-delta dither
    // never crosses the DAC's largest carry
    localparam logic [9:0] CODE_LOW    = 10'd128;
    localparam logic [9:0] CODE_SEARCH = 10'd480;
    localparam logic [9:0] CODE_HIGH   = 10'd896;

    // Gain measurement: 8 legs between readings 4 codes either side of the
    // threshold. Each leg lasts C + 8 / (G s) cycles, where C = 1 + 2 (2 +
    // tau/T) covers the two cycles from the deciding reading to the period it
    // governs, the DAC lag (tau/T near 0.15) on both turns, and the half cycle
    // by which a crossing is seen late on average. The eight legs carry 8 C.
    localparam int LEGS       = 8;

    // Gain on the lock threshold: a dither of 0.5 / G codes alternating every
    // cycle, with the loop closed, over M = DITHER_CYCLES. S is the sum of the
    // error e2 times the dither's sign, F the sum of the fine code the DAC
    // took times the same sign: F / M is the alternating code that reached the
    // DAC, the dither less what the proportional path and the sigma-delta's
    // rounding, which peaks at this rate, took off it. The DAC lag passes
    // p = 1 - (2 tau/T) tanh(T / 2 tau) of an alternating code to the phase,
    // 0.72 to 0.54 over the unary DAC's tau/T of 0.14 to 0.235 at the CI
    // corners, 0.63 in the middle, so the phase alternates by p G F / 2M
    // codes about its mean and -S = 0.63 G K F, with K the threshold's gain
    // over the step's. The near-lock gains 1.3 alpha / (G K) are then 0.82
    // alpha F / (-S), with no G in them, held to between a quarter of the
    // step's gains and the step's (K from 1.3 to 5.2). The 1.3 centres the
    // bandwidth in its window of 3 to 6 MHz: on 0.77 alpha F / (-S) it read
    // 2.98 to 3.61 MHz at tt and 4.28 to 5.35 at ss_hot, whose longer lag
    // passes less, over two designs of the unary DAC. The phase spreads
    // wider on lower gains, which lowers the threshold's gain, so the gains
    // the loop settles on are those g with g K(g) = 1.3 alpha. The dither
    // runs NEAR_PASSES times, each window on the near-lock gains of the one
    // before and the first on the step's; with K(g) near g^p, p about 0.5,
    // each pass leaves -p of the error in the gains before it, so after the
    // third about an eighth of the step's gains' error is left.
    localparam int DITHER_SETTLE = 16;
    localparam int NEAR_KP       = 9136;   // 0.82 alpha, 16 fractional bits
    localparam int NEAR_KI       = 269;    // 0.82 beta
    localparam int F_BITS        = 16;     // F stays under 2^15 for G of 0.04 and more
    localparam int Q_FRACTION    = 13;     // fractional bits of F / (-S)
    localparam int NEAR_PASSES   = 3;
    localparam int OVERSHOOT8 = 42;
    localparam int COARSE_S2  = 211;  // two coarse legs above this: G below 0.08, step 2 codes

    typedef enum logic [4:0] {
        S_BIAS, S_BAND_HI, S_BAND_LO, S_FINE, S_GATES_OFF, S_CLAMP, S_START, S_OPEN,
        S_TRACK, S_MEASURE, S_GAINS, S_RUN, S_LOST, S_ENTRY, S_SLEEP, S_WAKE, S_FAIL,
        S_DITHER, S_NEAR
    } state_t;

    typedef enum logic [2:0] {
        AFTER_COLD, AFTER_MEASURE, AFTER_DITHER, AFTER_RUN, AFTER_MANUAL
    } after_t;

    state_t      state;
    after_t      after;
    logic [12:0] timer;
    logic [11:0] snapshot;
    logic [11:0] edges;
    logic [9:0]  fine_found;
    logic [3:0]  fine_bit;
    logic [9:0]  park_code;
    logic        check_top;
    logic        restart_load;
    logic [9:0]  restart_code;
    logic        gains_measured;
    logic        gains_near;
    logic        recal_held;
    logic [8:0]  settle;
    logic [5:0]  near_kp_mant;
    logic [3:0]  near_kp_shift;
    logic [5:0]  near_ki_mant;
    logic [3:0]  near_ki_shift;

    // Gain on the threshold
    logic               dither_up;
    logic signed [17:0] correlation;
    logic signed [22:0] fine_corr;
    logic [28:0]        quotient;
    logic [17:0]        remainder;
    logic [4:0]         divide_step;
    logic [1:0]         near_clamp;
    logic [1:0]         near_pass;
    logic [5:0]  meas_kp_mant;
    logic [3:0]  meas_kp_shift;
    logic [5:0]  meas_ki_mant;
    logic [3:0]  meas_ki_shift;

    // Gain measurement
    logic [1:0]  leg_phase;       // coarse approach, coarse legs, approach, legs
    logic [3:0]  legs;
    logic        step_up;
    logic        step_two;
    logic [13:0] total;

    assign state_code = state;
    assign edges      = edge_count - snapshot;

    // ==========================================================================
    // Frequency windows
    // ==========================================================================
    logic [12:0] window;
    logic        window_done;

    assign window      = (state == S_FINE) ? 13'(FINE_WINDOW) : 13'(BAND_WINDOW);
    assign window_done = (timer == 13'(SETTLE_CYCLES) + window);

    logic [9:0] fine_trial;
    assign fine_trial = fine_found | (10'd1 << fine_bit);

    // ==========================================================================
    // Gain measurement crossings
    // ==========================================================================
    // The fine code moves up by s while the phase runs early and down while it
    // runs late. The turn is decided on the reading itself, held from the
    // falling edge, and reaches the fine code on the next rising edge.
    logic [4:0] low_mark;
    logic [4:0] high_mark;
    logic       crossed;

    assign low_mark  = {1'b0, lock_point} - 5'd5;
    assign high_mark = {1'b0, lock_point} + 5'd4;
    assign crossed   = reading_valid &&
                       (step_up ? (low_mark[4] ? (reading == 4'd0) : ({1'b0, reading} <= low_mark))
                                : ({1'b0, reading} >= high_mark));

    // ==========================================================================
    // Gains from the measured leg time
    // ==========================================================================
    // With X = T - 8 C over the eight legs, G = 64 / (s X), so Kp = alpha s X / 64
    // and Ki = beta s X / 64. G outside 0.04 to 0.6 fails calibration.
    logic signed [14:0] excess;
    logic [15:0]        scaled_excess;
    logic               gain_high;
    logic               gain_low;

    assign excess        = $signed({1'b0, total}) - 15'sd42;
    assign scaled_excess = step_two ? {excess[14:0], 1'b0} : {1'b0, excess[14:0]};
    assign gain_high     = excess <= 0 || (18'(scaled_excess) * 18'd3) < 18'd320;
    assign gain_low      = !gain_high && scaled_excess > 16'd1600;

    // One multiplier and one encoder serve every gain, a step a cycle. The
    // gains carry 16 fractional bits; Kp stays under 4.3 in range.
    logic [1:0]  calc;
    logic [18:0] kp_base;
    logic [18:0] ki_base;
    logic [18:0] near_value;
    logic [18:0] mult_a;
    logic [16:0] mult_b;
    logic [35:0] product;
    logic [18:0] encode_in;
    logic [9:0]  encoded;

    // Mantissa below 64 with the largest shift, rounded half up
    function automatic logic [9:0] encode(input logic [18:0] value);
        logic [19:0] mantissa;
        encode = {6'd63, 4'd0};
        for (int shift = 0; shift <= 15; shift++) begin
            mantissa = ({1'b0, value} + (20'd1 << (15 - shift))) >> (16 - shift);
            if (mantissa <= 20'd63 && mantissa != 0)
                encode = {mantissa[5:0], 4'(shift)};
        end
    endfunction

    // ==========================================================================
    // Threshold gain arithmetic
    // ==========================================================================
    // Error in half codes of the reading, sign alone beyond range
    logic signed [5:0] error2;

    assign error2 = (reading == 4'd0)  ? -6'sd24 :
                    (reading == 4'd12) ?  6'sd24 :
                    6'($signed({1'b0, reading, 1'b0}) - $signed({1'b0, lock_point, 1'b0}) + 1);

    // One step of restoring division of F << Q_FRACTION by DIVISOR, quotient bit STEP
    logic [28:0] dividend;

    assign dividend = {fine_corr[F_BITS-1:0], {Q_FRACTION{1'b0}}};

    function automatic logic [46:0] divide(input logic [17:0] rem, input logic [28:0] quo,
                                           input logic [4:0] step, input logic [17:0] divisor,
                                           input logic [28:0] bits);
        logic [18:0] trial;
        trial = {rem, bits[step]};
        if (trial >= {1'b0, divisor}) begin
            divide = {18'(trial - {1'b0, divisor}), quo | (29'd1 << step)};
        end else begin
            divide = {trial[17:0], quo};
        end
    endfunction

    // F / (-S) with Q_FRACTION fractional bits, held to the multiplier's 19 bits,
    // and the near-lock gain it gives, with 16 fractional bits
    logic [18:0] ratio;
    logic [22:0] near_raw;
    logic        near_above;
    logic        near_below;

    assign ratio      = |quotient[28:19] ? 19'h7FFFF : quotient[18:0];
    assign near_raw   = 23'(product >> Q_FRACTION);
    assign near_above = near_raw > 23'(kp_base);
    assign near_below = near_raw < 23'(kp_base >> 2);

    // Shared multiplier and encoder; X is under 1601 whenever its product is used
    logic [10:0] excess_low;

    assign excess_low = scaled_excess[10:0];

    always_comb begin
        if (state == S_NEAR) begin
            mult_a    = ratio;
            mult_b    = (calc == 2'd0) ? 17'(NEAR_KP) : 17'(NEAR_KI);
            encode_in = near_value;
        end else begin
            mult_a    = 19'(excess_low);
            mult_b    = (calc == 2'd0) ? 17'(ALPHA) : 17'(BETA);
            encode_in = (calc == 2'd2) ? kp_base : ki_base;
        end
    end

    assign product = mult_a * mult_b;
    assign encoded = encode(encode_in);

    // ==========================================================================
    // State machine
    // ==========================================================================
    logic leaving_for_standby;
    logic leaving_for_loss;

    assign leaving_for_standby = stby_req && state != S_ENTRY && state != S_SLEEP;
    assign leaving_for_loss    = hold_ref && (state == S_TRACK || state == S_RUN ||
                                              state == S_MEASURE || state == S_GAINS ||
                                              state == S_BAND_HI || state == S_BAND_LO ||
                                              state == S_FINE);

    // Next values of the registers below
    state_t             state_d;
    after_t             after_d;
    logic [12:0]        timer_d;
    logic [11:0]        snapshot_d;
    logic [4:0]         band_d;
    logic [1:0]         n_sel_d;
    logic [9:0]         fine_found_d;
    logic [3:0]         fine_bit_d;
    logic [9:0]         park_code_d;
    logic               check_top_d;
    logic               restart_load_d;
    logic [9:0]         restart_code_d;
    logic               gains_measured_d;
    logic               gains_near_d;
    logic [5:0]         near_kp_mant_d;
    logic [3:0]         near_kp_shift_d;
    logic [5:0]         near_ki_mant_d;
    logic [3:0]         near_ki_shift_d;
    logic               dither_up_d;
    logic signed [17:0] correlation_d;
    logic signed [22:0] fine_corr_d;
    logic [28:0]        quotient_d;
    logic [17:0]        remainder_d;
    logic [4:0]         divide_step_d;
    logic [1:0]         near_clamp_d;
    logic [1:0]         near_pass_d;
    logic [1:0]         calc_d;
    logic [18:0]        kp_base_d;
    logic [18:0]        ki_base_d;
    logic [18:0]        near_value_d;
    logic [5:0]         meas_kp_mant_d;
    logic [3:0]         meas_kp_shift_d;
    logic [5:0]         meas_ki_mant_d;
    logic [3:0]         meas_ki_shift_d;
    logic [1:0]         leg_phase_d;
    logic [3:0]         legs_d;
    logic               step_up_d;
    logic               step_two_d;
    logic [13:0]        total_d;
    logic               cal_fail_d;
    logic               cal_done_d;
    logic               recal_held_d;
    logic [8:0]         settle_d;

    always_comb begin
        state_d          = state;
        after_d          = after;
        timer_d          = timer;
        snapshot_d       = snapshot;
        band_d           = band;
        n_sel_d          = n_sel;
        fine_found_d     = fine_found;
        fine_bit_d       = fine_bit;
        park_code_d      = park_code;
        check_top_d      = check_top;
        restart_load_d   = restart_load;
        restart_code_d   = restart_code;
        gains_measured_d = gains_measured;
        gains_near_d     = gains_near;
        near_kp_mant_d   = near_kp_mant;
        near_kp_shift_d  = near_kp_shift;
        near_ki_mant_d   = near_ki_mant;
        near_ki_shift_d  = near_ki_shift;
        dither_up_d      = dither_up;
        correlation_d    = correlation;
        fine_corr_d      = fine_corr;
        near_clamp_d     = near_clamp;
        near_pass_d      = near_pass;
        quotient_d       = quotient;
        remainder_d      = remainder;
        divide_step_d    = divide_step;
        calc_d           = calc;
        kp_base_d        = kp_base;
        ki_base_d        = ki_base;
        near_value_d     = near_value;
        meas_kp_mant_d   = meas_kp_mant;
        meas_kp_shift_d  = meas_kp_shift;
        meas_ki_mant_d   = meas_ki_mant;
        meas_ki_shift_d  = meas_ki_shift;
        leg_phase_d      = leg_phase;
        legs_d           = legs;
        step_up_d        = step_up;
        step_two_d       = step_two;
        total_d          = total;
        cal_fail_d       = cal_fail;
        cal_done_d       = cal_done;
        recal_held_d     = recal_held || recal;
        settle_d         = settle;

        if (leaving_for_standby) begin
            state_d = S_ENTRY;
            timer_d = '0;
        end else if (leaving_for_loss) begin
            state_d = S_LOST;
            timer_d = '0;
        end else begin
            timer_d = timer + 13'd1;

            case (state)
                // Cold start: bias wait with the ring clamped
                S_BIAS: begin
                    cal_done_d       = 1'b0;
                    cal_fail_d       = 1'b0;
                    gains_measured_d = 1'b0;
                    gains_near_d     = 1'b0;
                    near_pass_d      = '0;
                    n_sel_d          = cfg_n_sel;
                    if (timer >= 13'(BIAS_CYCLES)) begin
                        timer_d = '0;
                        if (manual) begin
                            band_d         = cfg_band;
                            restart_load_d = 1'b1;
                            restart_code_d = cfg_fine;
                            after_d        = AFTER_MANUAL;
                            state_d        = S_CLAMP;
                        end else begin
                            band_d  = 5'd31;
                            state_d = S_BAND_HI;
                        end
                    end
                end

                // Band search from the slowest band (31) upward in frequency, at
                // CODE_SEARCH, to the first band past the target
                S_BAND_HI: begin
                    if (timer == 13'(SETTLE_CYCLES))
                        snapshot_d = edge_count;
                    if (window_done) begin
                        timer_d = '0;
                        if (edges >= 12'(BAND_WINDOW)) begin
                            check_top_d = 1'b0;
                            state_d     = S_BAND_LO;
                        end else if (band == 5'd0) begin
                            // the fastest band may still hold the target above CODE_SEARCH
                            check_top_d = 1'b1;
                            state_d     = S_BAND_LO;
                        end else begin
                            band_d = band - 5'd1;
                        end
                    end
                end

                // The same band at 12.5 % must lie below the target, or the
                // fastest band at 87.5 % above it
                S_BAND_LO: begin
                    if (timer == 13'(SETTLE_CYCLES))
                        snapshot_d = edge_count;
                    if (window_done) begin
                        timer_d = '0;
                        if (check_top ? edges >= 12'(BAND_WINDOW) : edges <= 12'(BAND_WINDOW)) begin
                            fine_found_d = '0;
                            fine_bit_d   = 4'd9;
                            state_d      = S_FINE;
                        end else begin
                            park_code_d = check_top ? 10'd1023 : 10'd0;
                            state_d     = S_FAIL;
                        end
                    end
                end

                // Fine search, one bit a window: keep each bit that stays at or below the target
                S_FINE: begin
                    if (timer == 13'(SETTLE_CYCLES))
                        snapshot_d = edge_count;
                    if (window_done) begin
                        timer_d = '0;
                        if (edges <= 12'(FINE_WINDOW))
                            fine_found_d = fine_trial;
                        if (fine_bit == 4'd0) begin
                            restart_load_d = 1'b1;
                            restart_code_d = (edges <= 12'(FINE_WINDOW)) ? fine_trial : fine_found;
                            after_d        = AFTER_MEASURE;
                            state_d        = S_CLAMP;
                        end else begin
                            fine_bit_d = fine_bit - 4'd1;
                        end
                    end
                end

                // Gates closed before any clamp
                S_GATES_OFF: begin
                    if (!gate_st) begin
                        timer_d = '0;
                        if (after == AFTER_COLD)
                            state_d = S_BIAS;
                        else
                            state_d = S_CLAMP;
                    end
                end

                // Aligned restart: clamp, then release on a reference edge
                S_CLAMP: begin
                    if (timer + 13'd1 >= 13'(CLAMP_CYCLES)) begin
                        timer_d = '0;
                        state_d = S_START;
                    end
                end

                // The ring register takes the release on the edge that leaves
                // S_START, which is the starting reference edge
                S_START: begin
                    timer_d = '0;
                    state_d = S_OPEN;
                end

                S_OPEN: begin
                    timer_d  = '0;
                    settle_d = '0;
                    state_d  = S_TRACK;
                end

                // Loop closed
                S_TRACK: begin
                    case (after)
                        AFTER_MANUAL: begin
                            if (timer + 13'd1 >= 13'(GATE_DELAY)) begin
                                cal_done_d = 1'b1;
                                state_d    = S_RUN;
                            end
                        end
                        // The lock window holds at low G while the integrator
                        // is still a code or more off, since that code moves
                        // the phase by less than a TDC step in the 64 cycles.
                        // The loop settles for LOCK_SETTLE more cycles in lock,
                        // near three time constants of the safe gains at G
                        // 0.04, before the integrator is frozen.
                        AFTER_MEASURE: begin
                            settle_d = locked ? settle + 9'd1 : '0;
                            if (locked && settle == 9'(LOCK_SETTLE)) begin
                                timer_d     = '0;
                                leg_phase_d = 2'd0;
                                legs_d      = '0;
                                step_up_d   = 1'b1;
                                step_two_d  = 1'b0;
                                state_d     = S_MEASURE;
                            end else if (!locked && timer == 13'(LOCK_TIMEOUT)) begin
                                park_code_d = restart_code;
                                state_d     = S_FAIL;
                            end
                        end
                        AFTER_DITHER: begin
                            if (locked) begin
                                timer_d       = '0;
                                correlation_d = '0;
                                fine_corr_d   = '0;
                                state_d       = S_DITHER;
                            end else if (timer == 13'(LOCK_TIMEOUT)) begin
                                park_code_d = restart_code;
                                state_d     = S_FAIL;
                            end
                        end
                        default: begin
                            if (locked && recal_held) begin
                                recal_held_d = 1'b0;
                                cal_done_d   = 1'b0;
                                after_d      = AFTER_COLD;
                                state_d      = S_GATES_OFF;
                            end else if (locked) begin
                                cal_done_d = 1'b1;
                                state_d    = S_RUN;
                            end else if (timer == 13'(LOCK_TIMEOUT)) begin
                                // the retained codes no longer reach the target
                                cal_done_d = 1'b0;
                                after_d    = AFTER_COLD;
                                state_d    = S_GATES_OFF;
                            end
                        end
                    endcase
                end

                // Loop gain, integrator frozen, fine code stepped by s each way
                S_MEASURE: begin
                    if (leg_phase[0])
                        total_d = total + 14'd1;
                    if (crossed) begin
                        timer_d   = '0;
                        step_up_d = !step_up;
                        case (leg_phase)
                            2'd0: begin
                                total_d     = '0;
                                leg_phase_d = 2'd1;
                            end
                            2'd1: begin
                                if (legs == 4'd1) begin
                                    step_two_d  = (total + 14'd1) > 14'(COARSE_S2);
                                    leg_phase_d = 2'd2;
                                end
                                legs_d = legs + 4'd1;
                            end
                            2'd2: begin
                                total_d     = '0;
                                legs_d      = '0;
                                leg_phase_d = 2'd3;
                            end
                            default: begin
                                if (legs == 4'(LEGS - 1))
                                    state_d = S_GAINS;
                                legs_d = legs + 4'd1;
                            end
                        endcase
                    end else if (timer == 13'(LEG_TIMEOUT)) begin
                        park_code_d = restart_code;
                        state_d     = S_FAIL;
                    end
                end

                // Kp and Ki from X, then their encoding
                S_GAINS: begin
                    timer_d = '0;
                    calc_d  = calc + 2'd1;
                    case (calc)
                        2'd0: begin
                            kp_base_d = 19'(product >> 6);
                            if (gain_high || gain_low) begin
                                calc_d      = '0;
                                park_code_d = restart_code;
                                state_d     = S_FAIL;
                            end
                        end
                        2'd1: ki_base_d = 19'(product >> 6);
                        2'd2: {meas_kp_mant_d, meas_kp_shift_d} = encoded;
                        default: begin
                            {meas_ki_mant_d, meas_ki_shift_d} = encoded;
                            gains_measured_d = 1'b1;
                            after_d          = AFTER_DITHER;
                            state_d          = S_TRACK;
                        end
                    endcase
                end

                // Loop closed with the dither, error and fine code correlated
                // with its sign. The fine code on the DAC in this cycle took
                // the dither of the cycle before, of the other sign.
                S_DITHER: begin
                    dither_up_d = !dither_up;
                    if (timer >= 13'(DITHER_SETTLE)) begin
                        if (reading_valid)
                            correlation_d = dither_up ? correlation + error2
                                                      : correlation - error2;
                        fine_corr_d = dither_up ? fine_corr - $signed({13'd0, fine_code})
                                                : fine_corr + $signed({13'd0, fine_code});
                    end
                    if (timer == 13'(DITHER_SETTLE + DITHER_CYCLES - 1)) begin
                        timer_d       = '0;
                        quotient_d    = '0;
                        remainder_d   = '0;
                        divide_step_d = 5'd28;
                        state_d       = S_NEAR;
                    end
                end

                // F / -S, one bit a cycle, then the near-lock gains
                S_NEAR: begin
                    dither_up_d = 1'b0;
                    if (correlation >= 0 || fine_corr <= 0 ||
                        fine_corr >= 23'sd1 <<< (F_BITS - 1)) begin
                        // no response to the dither, or none reached the DAC:
                        // the gains of the window before stand
                        near_pass_d   = '0;
                        after_d       = AFTER_RUN;
                        state_d       = S_TRACK;
                    end else if (divide_step != 5'd31) begin
                        {remainder_d, quotient_d} = divide(remainder, quotient, divide_step,
                                                        18'(-correlation), dividend);
                        divide_step_d = divide_step - 5'd1;
                    end else begin
                        calc_d = calc + 2'd1;
                        // Kp first, held between a quarter of the step's and the
                        // step's, then Ki with the same choice
                        if (calc == 2'd0) begin
                            near_clamp_d = near_above ? 2'd1 : near_below ? 2'd2 : 2'd0;
                            near_value_d = near_above ? kp_base :
                                           near_below ? kp_base >> 2 : near_raw[18:0];
                        end else begin
                            near_value_d = near_clamp == 2'd1 ? ki_base :
                                           near_clamp == 2'd2 ? ki_base >> 2 : near_raw[18:0];
                        end
                        if (calc == 2'd1)
                            {near_kp_mant_d, near_kp_shift_d} = encoded;
                        if (calc == 2'd2) begin
                            {near_ki_mant_d, near_ki_shift_d} = encoded;
                            calc_d        = '0;
                            gains_near_d  = 1'b1;
                            state_d       = S_TRACK;
                            if (near_pass == 2'(NEAR_PASSES - 1)) begin
                                near_pass_d = '0;
                                after_d     = AFTER_RUN;
                            end else begin
                                near_pass_d = near_pass + 2'd1;
                                after_d     = AFTER_DITHER;
                            end
                        end
                    end
                end

                // Locked, gates open
                S_RUN: begin
                    if (recal_held) begin
                        recal_held_d = 1'b0;
                        cal_done_d   = 1'b0;
                        after_d    = AFTER_COLD;
                        state_d    = S_GATES_OFF;
                    end
                end

                // Reference back: wait for it to stay, then restart aligned
                S_LOST: begin
                    if (lost_sync)
                        timer_d = '0;
                    else if (timer + 13'd1 >= 13'(RETURN_CYCLES)) begin
                        timer_d        = '0;
                        restart_load_d = 1'b0;
                        if (cal_done)
                            after_d = AFTER_RUN;
                        else
                            after_d = AFTER_COLD;
                        state_d        = S_GATES_OFF;
                    end
                end

                // Standby: gates closed on their own phases, then the clamp
                S_ENTRY: begin
                    if (gate_st)
                        timer_d = '0;
                    else if (timer + 13'd1 >= 13'd2) begin
                        timer_d = '0;
                        state_d = S_SLEEP;
                    end
                end

                S_SLEEP: begin
                    timer_d = '0;
                    if (!stby_req)
                        state_d = S_WAKE;
                end

                // DAC leg on, then the retained codes restart, or a cold start.
                // The DAC's vbp line comes back from the rail in some 60 ns
                // and the ring would start several percent slow, so the
                // restart waits WAKE_CYCLES for it.
                S_WAKE: begin
                    restart_load_d = 1'b0;
                    if (timer + 13'd1 >= 13'(WAKE_CYCLES)) begin
                        timer_d = '0;
                        if (cal_done) begin
                            after_d = AFTER_RUN;
                            state_d = S_START;
                        end else begin
                            state_d = S_BIAS;
                        end
                    end
                end

                S_FAIL: begin
                    cal_fail_d = 1'b1;
                    if (recal_held) begin
                        recal_held_d = 1'b0;
                        timer_d      = '0;
                        state_d = S_BIAS;
                    end
                end

                default: state_d = S_BIAS;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= S_BIAS;
            after          <= AFTER_COLD;
            timer          <= '0;
            snapshot       <= '0;
            band           <= 5'(RESET_BAND);
            n_sel          <= 2'(RESET_N_SEL);
            fine_found     <= '0;
            fine_bit       <= 4'd9;
            park_code      <= 10'd512;
            check_top      <= 1'b0;
            restart_load   <= 1'b1;
            restart_code   <= 10'd512;
            gains_measured <= 1'b0;
            gains_near     <= 1'b0;
            near_kp_mant   <= SAFE_KP_MANT;
            near_kp_shift  <= SAFE_KP_SHIFT;
            near_ki_mant   <= SAFE_KI_MANT;
            near_ki_shift  <= SAFE_KI_SHIFT;
            dither_up      <= 1'b0;
            correlation    <= '0;
            fine_corr      <= '0;
            near_clamp     <= '0;
            near_pass      <= '0;
            quotient       <= '0;
            remainder      <= '0;
            divide_step    <= '0;
            calc           <= '0;
            kp_base        <= '0;
            ki_base        <= '0;
            near_value     <= '0;
            meas_kp_mant   <= SAFE_KP_MANT;
            meas_kp_shift  <= SAFE_KP_SHIFT;
            meas_ki_mant   <= SAFE_KI_MANT;
            meas_ki_shift  <= SAFE_KI_SHIFT;
            leg_phase      <= '0;
            legs           <= '0;
            step_up        <= 1'b1;
            step_two       <= 1'b0;
            total          <= '0;
            cal_fail       <= 1'b0;
            cal_done       <= 1'b0;
            recal_held     <= 1'b0;
            settle         <= '0;
        end else begin
            state          <= state_d;
            after          <= after_d;
            timer          <= timer_d;
            snapshot       <= snapshot_d;
            band           <= band_d;
            n_sel          <= n_sel_d;
            fine_found     <= fine_found_d;
            fine_bit       <= fine_bit_d;
            park_code      <= park_code_d;
            check_top      <= check_top_d;
            restart_load   <= restart_load_d;
            restart_code   <= restart_code_d;
            gains_measured <= gains_measured_d;
            gains_near     <= gains_near_d;
            near_kp_mant   <= near_kp_mant_d;
            near_kp_shift  <= near_kp_shift_d;
            near_ki_mant   <= near_ki_mant_d;
            near_ki_shift  <= near_ki_shift_d;
            dither_up      <= dither_up_d;
            correlation    <= correlation_d;
            fine_corr      <= fine_corr_d;
            near_clamp     <= near_clamp_d;
            near_pass      <= near_pass_d;
            quotient       <= quotient_d;
            remainder      <= remainder_d;
            divide_step    <= divide_step_d;
            calc           <= calc_d;
            kp_base        <= kp_base_d;
            ki_base        <= ki_base_d;
            near_value     <= near_value_d;
            meas_kp_mant   <= meas_kp_mant_d;
            meas_kp_shift  <= meas_kp_shift_d;
            meas_ki_mant   <= meas_ki_mant_d;
            meas_ki_shift  <= meas_ki_shift_d;
            leg_phase      <= leg_phase_d;
            legs           <= legs_d;
            step_up        <= step_up_d;
            step_two       <= step_two_d;
            total          <= total_d;
            cal_fail       <= cal_fail_d;
            cal_done       <= cal_done_d;
            recal_held     <= recal_held_d;
            settle         <= settle_d;
        end
    end

    // ==========================================================================
    // Outputs
    // ==========================================================================
    always_comb begin
        dco_en       = 1'b1;
        clr_req      = 1'b1;
        lf_close     = 1'b0;
        lf_hold      = 1'b0;
        lf_load      = 1'b0;
        lf_load_code = restart_code;
        lf_measure   = 1'b0;

        case (state)
            S_BIAS: begin
                dco_en = 1'b0;
            end
            S_BAND_HI: begin
                lf_load      = 1'b1;
                lf_load_code = CODE_SEARCH;
            end
            S_BAND_LO: begin
                lf_load      = 1'b1;
                lf_load_code = check_top ? CODE_HIGH : CODE_LOW;
            end
            S_FINE: begin
                lf_load      = 1'b1;
                lf_load_code = fine_trial;
            end
            S_GATES_OFF: begin
                lf_hold = 1'b1;
            end
            S_CLAMP: begin
                dco_en  = 1'b0;
                lf_load = restart_load;
                lf_hold = !restart_load;
            end
            S_START: begin
                lf_hold = 1'b1;
            end
            S_OPEN: begin
                clr_req = 1'b0;
                lf_hold = 1'b1;
            end
            S_TRACK, S_GAINS, S_DITHER, S_NEAR: begin
                clr_req  = 1'b0;
                lf_close = 1'b1;
            end
            S_MEASURE: begin
                clr_req    = 1'b0;
                lf_measure = 1'b1;
            end
            S_RUN: begin
                clr_req  = 1'b0;
                lf_close = 1'b1;
            end
            S_LOST: begin
                clr_req = 1'b0;
                lf_hold = 1'b1;
            end
            S_ENTRY: begin
                lf_hold = 1'b1;
            end
            S_SLEEP: begin
                dco_en  = 1'b0;
                lf_hold = 1'b1;
            end
            S_WAKE: begin
                dco_en  = 1'b0;
                lf_hold = 1'b1;
            end
            S_FAIL: begin
                lf_load      = 1'b1;
                lf_load_code = park_code;
            end
            default: ;
        endcase
    end


    // ==========================================================================
    // Analog controls of the next state
    // ==========================================================================
    // These feed flops, so that no pin follows a decode of the state register
    // through a change of several bits. In the lost state the gates stay open
    // only where they already are: a recovery never opens them.
    always_comb begin
        dac_next    = state_d != S_SLEEP;
        clamp_next  = state_d == S_BIAS || state_d == S_CLAMP || state_d == S_SLEEP ||
                      state_d == S_WAKE;
        asleep_next = state_d == S_SLEEP;
        gate_next   = state_d == S_RUN ||
                      (state_d == S_LOST && cal_done && gate_open && gate_st);
    end

    // s = 1 or 2 fine codes with 10 fractional bits
    assign lf_offset = step_up ? (step_two ? 16'sd2048 : 16'sd1024)
                               : (step_two ? -16'sd2048 : -16'sd1024);

    // Dither of 0.5 / G codes, s X / 128 with 10 fractional bits
    logic signed [15:0] dither_size;

    assign dither_size = 16'(scaled_excess) <<< 3;
    assign lf_dither   = (state != S_DITHER) ? 16'sd0 : dither_up ? dither_size : -dither_size;

    always_comb begin
        if (gain_override) begin
            {kp_mant, kp_shift, ki_mant, ki_shift} = {cfg_kp_mant, cfg_kp_shift,
                                                      cfg_ki_mant, cfg_ki_shift};
        end else if (gains_near && locked) begin
            // Off the threshold the TDC's own step sets its gain, so a relock
            // pulls in with the step's gains and holds with the threshold's
            {kp_mant, kp_shift, ki_mant, ki_shift} = {near_kp_mant, near_kp_shift,
                                                      near_ki_mant, near_ki_shift};
        end else if (gains_measured) begin
            {kp_mant, kp_shift, ki_mant, ki_shift} = {meas_kp_mant, meas_kp_shift,
                                                      meas_ki_mant, meas_ki_shift};
        end else begin
            {kp_mant, kp_shift, ki_mant, ki_shift} = {SAFE_KP_MANT, SAFE_KP_SHIFT,
                                                      SAFE_KI_MANT, SAFE_KI_SHIFT};
        end
    end

endmodule
