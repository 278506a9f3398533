// ==============================================================================
// sequencer.sv   Start-up, calibration, restarts and standby
// ==============================================================================
`timescale 1ps/1ps

module sequencer #(
    parameter int RESET_N_SEL   = 3,
    parameter int RESET_BAND    = 0,
    parameter int BIAS_CYCLES   = 6144,   // the vbn line brings the ring within 0.01 % in 44 us at its slowest crossing
    parameter int CLAMP_CYCLES  = 2,
    parameter int SETTLE_CYCLES = 8,
    parameter int BAND_WINDOW   = 128,
    parameter int FINE_WINDOW   = 512,
    parameter int GATE_DELAY    = 4,
    parameter int RETURN_CYCLES = 16,
    parameter int LOCK_TIMEOUT  = 8191,
    parameter int LOCK_SETTLE   = 511,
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
    input  logic        settled,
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

    // Loop gain with the loop closed on the safe gains. Two dithers run at
    // once: a slow square wave whose halves last 12, 14, 16 and 18 cycles in
    // pairs, and a fast one that alternates every cycle. Over each slow half
    // the phase moves by G times the sum of the fine codes that reached the
    // DAC in it, whatever the loop added, so S = sum of s (v1 - v0) over the
    // halves, v0 and v1 the readings at its ends in half codes, and F = sum of
    // s times the fine code give F / (-S) = Q = 1 / (2 G'). The DAC lag takes
    // 2 tau/T codes' worth off each half, G' = G (1 - 2 lambda / 15), and the
    // gains take lambda = 0.16, the middle of the corners' 0.13 to 0.21. The
    // halves' varied lengths keep the readings at their ends from repeating on
    // the TDC's grid. Three passes of 64 halves each run, the slow dither of
    // each sized from the Q before it for a swing near five TDC steps, which
    // leaves the fast dither and the noise room in the TDC's range, and the
    // first sized for G = 0.6.
    localparam int GAIN_PASSES   = 3;
    localparam int GAIN_HALVES   = 64;
    localparam int WARM_HALVES   = 2;
    localparam int Q_FRACTION    = 13;     // fractional bits of every quotient

    // Kp = alpha / G = 2 alpha Q / corr with corr = 1 / (1 - 0.32 / 15), and
    // Ki likewise, 16 fractional bits. The step's gains serve only to pull
    // in, before the near-lock gains take over in lock, and they take beta =
    // 0.01: at 0.005 the PI zero left an error of two to three TDC steps to
    // decay over some 34 cycles after a standby restart, and the gates opened
    // up to 1.2 us after the exit.
    localparam int KP_FROM_Q     = 21807;
    localparam int KI_FROM_Q     = 1283;

    // G from 0.04 to 0.6: Q from 0.8515 to 12.77 with 13 fractional bits
    localparam int Q_HIGH_G      = 6975;
    localparam int Q_LOW_G       = 104632;

    // Dithers in codes with 10 fractional bits: slow 0.6875 Q for a swing of
    // five TDC steps a half, fast 2 Q (1 / G), each held to its sizes at G
    // of 0.6 and 0.04, the fast one to 21 codes so that the sum stays within
    // the dither's 16 bits
    localparam int SLOW_MIN      = 569;
    localparam int SLOW_MAX      = 8533;
    localparam int FAST_MIN      = 1743;
    localparam int FAST_MAX      = 21504;

    // The fast dither's response gives p G, with p = 1 - (2 tau/T) tanh(T / 2
    // tau) the part of a code alternating every cycle that the DAC lag passes
    // to the phase: Q_A = F_A / (-S_A) = 1 / (p G). Its halves are single
    // cycles, so the slow wave's triangle spreads the readings over the TDC's
    // grid and the fast one is judged at the step's gain. P = Q / Q_A =
    // p corr / 2 with 13 fractional bits.
    //
    // Gain on the lock threshold: the fast dither alone, of 0.5 / G codes,
    // over DITHER_CYCLES with the loop closed. S and F are taken as for Q_A,
    // so Q_N = F / (-S) = 1 / (p G K), with K the threshold's gain over the
    // step's. The near-lock gains NEAR alpha / (G K) are then NEAR alpha p
    // Q_N = (2 NEAR alpha / corr) P Q_N, held to between a quarter of the
    // step's gains and the step's (K from 1 to 4). NEAR = 1.0 centres the
    // bandwidth near 4.5 MHz. The phase spreads wider on lower gains, which
    // lowers the threshold's gain, so the dither runs NEAR_PASSES times, each
    // window on the near-lock gains of the one before and the first on the
    // step's; with K(g) near g^p, p about 0.5, each pass leaves -p of the
    // error in the gains before it.
    localparam int DITHER_SETTLE = 16;
    localparam int NEAR_FROM_P_KP = 21807;  // 2 NEAR alpha / corr, 16 fractional bits
    localparam int NEAR_FROM_P_KI = 641;    // 2 NEAR beta / corr
    localparam int P_DEFAULT      = 2720;   // P for p = 0.65, where the fast dither gave none
    localparam int NEAR_PASSES    = 3;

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

    // Dithers and their correlations
    logic               dither_up;
    logic               slow_up;
    logic               slow_seen;
    logic               slow_before;
    logic [1:0]         half_index;
    logic [4:0]         half_left;
    logic [6:0]         vertex;
    logic signed [5:0]  vertex_error;
    logic signed [13:0] slow_corr;
    logic signed [17:0] slow_fine;
    logic signed [17:0] correlation;
    logic signed [22:0] fine_corr;
    logic [15:0]        slow_size;
    logic [15:0]        fast_size;
    logic [1:0]         gain_pass;
    logic [1:0]         near_clamp;
    logic [1:0]         near_pass;

    // Quotients, 13 fractional bits
    logic [18:0] q_gain;
    logic [15:0] pass_share;
    logic [16:0] near_kp_scale;
    logic [16:0] near_ki_scale;

    // Restoring divider
    logic [31:0] dividend;
    logic [18:0] divisor;
    logic [31:0] quotient;
    logic [18:0] remainder;
    logic [4:0]  divide_step;
    logic        dividing;
    logic        launch;
    logic [18:0] launch_num;
    logic [18:0] launch_den;

    logic [5:0]  meas_kp_mant;
    logic [3:0]  meas_kp_shift;
    logic [5:0]  meas_ki_mant;
    logic [3:0]  meas_ki_shift;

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
    // Gain passes
    // ==========================================================================
    // The fine code on the DAC when a reading is seen took the dither of two
    // cycles before, whose sign slow_seen holds; a change of that sign marks
    // the reading as the end of one half and the start of the next.
    logic [4:0] half_length;
    logic       at_vertex;
    logic [6:0] vertex_seen;
    logic       gain_window;

    always_comb begin
        case (half_index)
            2'd0:    half_length = 5'd12;
            2'd1:    half_length = 5'd14;
            2'd2:    half_length = 5'd16;
            default: half_length = 5'd18;
        endcase
    end

    assign at_vertex   = slow_seen != slow_before;
    assign vertex_seen = vertex + {6'd0, at_vertex};
    assign gain_window = vertex_seen > 7'(WARM_HALVES) &&
                         vertex_seen <= 7'(WARM_HALVES + GAIN_HALVES);

    // A pass is judged only with a response of the right sign and F under
    // 2^15, which it stays for G of 0.04 and more
    logic slow_valid;
    logic fast_valid;

    assign slow_valid = slow_corr < 0 && slow_fine > 0 && slow_fine < 18'sd32768;
    assign fast_valid = correlation < 0 && fine_corr > 0 && fine_corr < 23'sd32768;

    // One multiplier and one encoder serve every gain, a step a cycle. The
    // gains carry 16 fractional bits; Kp stays under 4.3 in range.
    logic [3:0]  calc;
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
    // Correlation arithmetic
    // ==========================================================================
    // Error in half codes of the reading, sign alone beyond range
    logic signed [5:0] error2;

    assign error2 = (reading == 4'd0)  ? -6'sd24 :
                    (reading == 4'd12) ?  6'sd24 :
                    6'($signed({1'b0, reading, 1'b0}) - $signed({1'b0, lock_point, 1'b0}) + 1);

    // One step of restoring division, quotient bit STEP
    function automatic logic [50:0] divide(input logic [18:0] rem, input logic [31:0] quo,
                                           input logic [4:0] step, input logic [18:0] den,
                                           input logic [31:0] bits);
        logic [19:0] trial;
        trial = {rem, bits[step]};
        if (trial >= {1'b0, den})
            divide = {19'(trial - {1'b0, den}), quo | (32'd1 << step)};
        else
            divide = {trial[18:0], quo};
    endfunction

    // The quotient held to the multiplier's 19 bits, and the near-lock gain
    // it gives, with 16 fractional bits
    logic [18:0] ratio;
    logic [22:0] near_raw;
    logic        near_above;
    logic        near_below;

    assign ratio      = |quotient[31:19] ? 19'h7FFFF : quotient[18:0];
    assign near_raw   = 23'(product >> Q_FRACTION);
    assign near_above = near_raw > 23'(kp_base);
    assign near_below = near_raw < 23'(kp_base >> 2);

    // Dither sizes from Q, held to their sizes at G of 0.6 and 0.04 and to
    // four times those of the pass before. A first pass at G = 0.6 sizes
    // swings a tenth of the TDC's step at G = 0.04 and reads Q with much
    // noise, and a swing sized from such a Q alone can run far past the
    // TDC's range, so the size climbs to G = 0.04 over the three passes.
    logic [18:0] slow_from_q;
    logic [18:0] fast_from_q;
    logic [18:0] slow_top;
    logic [18:0] fast_top;
    logic [15:0] slow_next;
    logic [15:0] fast_next;
    logic [15:0] slow_grown;
    logic [15:0] fast_grown;

    assign slow_top    = ({3'd0, slow_size} << 2) > 19'(SLOW_MAX) ? 19'(SLOW_MAX) : {3'd0, slow_size} << 2;
    assign fast_top    = ({3'd0, fast_size} << 2) > 19'(FAST_MAX) ? 19'(FAST_MAX) : {3'd0, fast_size} << 2;
    assign slow_grown  = slow_top[15:0];
    assign fast_grown  = fast_top[15:0];
    assign slow_from_q = (ratio - (ratio >> 2) - (ratio >> 4)) >> 3;
    assign fast_from_q = ratio >> 2;
    assign slow_next   = slow_from_q < 19'(SLOW_MIN) ? 16'(SLOW_MIN) :
                         slow_from_q > slow_top ? slow_grown : slow_from_q[15:0];
    assign fast_next   = fast_from_q < 19'(FAST_MIN) ? 16'(FAST_MIN) :
                         fast_from_q > fast_top ? fast_grown : fast_from_q[15:0];

    always_comb begin
        mult_a    = ratio;
        mult_b    = (calc == 4'd1) ? near_kp_scale : near_ki_scale;
        encode_in = near_value;
        if (state == S_GAINS) begin
            mult_a    = (calc >= 4'd8) ? 19'(pass_share) : q_gain;
            mult_b    = (calc == 4'd2) ? 17'(KP_FROM_Q) :
                        (calc == 4'd3) ? 17'(KI_FROM_Q) :
                        (calc == 4'd8) ? 17'(NEAR_FROM_P_KP) : 17'(NEAR_FROM_P_KI);
            encode_in = (calc == 4'd4) ? kp_base : ki_base;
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
    logic               slow_up_d;
    logic               slow_seen_d;
    logic               slow_before_d;
    logic [1:0]         half_index_d;
    logic [4:0]         half_left_d;
    logic [6:0]         vertex_d;
    logic signed [5:0]  vertex_error_d;
    logic signed [13:0] slow_corr_d;
    logic signed [17:0] slow_fine_d;
    logic signed [17:0] correlation_d;
    logic signed [22:0] fine_corr_d;
    logic [15:0]        slow_size_d;
    logic [15:0]        fast_size_d;
    logic [1:0]         gain_pass_d;
    logic [1:0]         near_clamp_d;
    logic [1:0]         near_pass_d;
    logic [18:0]        q_gain_d;
    logic [15:0]        pass_share_d;
    logic [16:0]        near_kp_scale_d;
    logic [16:0]        near_ki_scale_d;
    logic [31:0]        dividend_d;
    logic [18:0]        divisor_d;
    logic [31:0]        quotient_d;
    logic [18:0]        remainder_d;
    logic [4:0]         divide_step_d;
    logic               dividing_d;
    logic [3:0]         calc_d;
    logic [18:0]        kp_base_d;
    logic [18:0]        ki_base_d;
    logic [18:0]        near_value_d;
    logic [5:0]         meas_kp_mant_d;
    logic [3:0]         meas_kp_shift_d;
    logic [5:0]         meas_ki_mant_d;
    logic [3:0]         meas_ki_shift_d;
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
        slow_up_d        = slow_up;
        slow_seen_d      = slow_seen;
        slow_before_d    = slow_before;
        half_index_d     = half_index;
        half_left_d      = half_left;
        vertex_d         = vertex;
        vertex_error_d   = vertex_error;
        slow_corr_d      = slow_corr;
        slow_fine_d      = slow_fine;
        correlation_d    = correlation;
        fine_corr_d      = fine_corr;
        slow_size_d      = slow_size;
        fast_size_d      = fast_size;
        gain_pass_d      = gain_pass;
        near_clamp_d     = near_clamp;
        near_pass_d      = near_pass;
        q_gain_d         = q_gain;
        pass_share_d     = pass_share;
        near_kp_scale_d  = near_kp_scale;
        near_ki_scale_d  = near_ki_scale;
        dividend_d       = dividend;
        divisor_d        = divisor;
        quotient_d       = quotient;
        remainder_d      = remainder;
        divide_step_d    = divide_step;
        dividing_d       = dividing;
        calc_d           = calc;
        kp_base_d        = kp_base;
        ki_base_d        = ki_base;
        near_value_d     = near_value;
        meas_kp_mant_d   = meas_kp_mant;
        meas_kp_shift_d  = meas_kp_shift;
        meas_ki_mant_d   = meas_ki_mant;
        meas_ki_shift_d  = meas_ki_shift;
        cal_fail_d       = cal_fail;
        cal_done_d       = cal_done;
        recal_held_d     = recal_held || recal;
        settle_d         = settle;

        launch     = 1'b0;
        launch_num = '0;
        launch_den = '0;

        if (dividing) begin
            {remainder_d, quotient_d} = divide(remainder, quotient, divide_step, divisor, dividend);
            divide_step_d = divide_step - 5'd1;
            dividing_d    = divide_step != 5'd0;
        end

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
                        // 0.04, before the gain passes.
                        AFTER_MEASURE: begin
                            settle_d = locked ? settle + 9'd1 : '0;
                            if (locked && settle == 9'(LOCK_SETTLE)) begin
                                gain_pass_d = '0;
                                slow_size_d = 16'(SLOW_MIN);
                                fast_size_d = 16'(FAST_MIN);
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
                            end else if (settled) begin
                                // a short hold in the lock window, so the gates
                                // open well within 1 us of a standby exit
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

                // Gain pass, both dithers on the safe gains. The first
                // WARM_HALVES halves fill the pipeline and are not judged.
                S_MEASURE: begin
                    dither_up_d   = !dither_up;
                    slow_seen_d   = slow_up;
                    slow_before_d = slow_seen;
                    half_left_d   = (half_left == 5'd0) ? half_length - 5'd1 : half_left - 5'd1;
                    if (half_left == 5'd1) begin
                        // a new pair takes its length once the index has moved
                        slow_up_d = !slow_up;
                        if (slow_up) begin
                            half_left_d = half_length;
                        end else begin
                            half_index_d = half_index + 2'd1;
                            half_left_d  = '0;
                        end
                    end

                    if (at_vertex) begin
                        vertex_d       = vertex_seen;
                        vertex_error_d = error2;
                        if (vertex_seen > 7'(WARM_HALVES + 1))
                            slow_corr_d = slow_before ? slow_corr + 14'(error2 - vertex_error)
                                                      : slow_corr - 14'(error2 - vertex_error);
                    end
                    if (gain_window) begin
                        slow_fine_d   = slow_seen ? slow_fine + $signed({8'd0, fine_code})
                                                  : slow_fine - $signed({8'd0, fine_code});
                        if (reading_valid)
                            correlation_d = dither_up ? correlation + error2
                                                      : correlation - error2;
                        fine_corr_d   = dither_up ? fine_corr - $signed({13'd0, fine_code})
                                                  : fine_corr + $signed({13'd0, fine_code});
                    end
                    if (at_vertex && vertex_seen == 7'(WARM_HALVES + GAIN_HALVES + 1)) begin
                        calc_d  = '0;
                        state_d = S_GAINS;
                    end
                end

                // Q, and after the last pass the gains, P and the near-lock
                // scales, a step a cycle and a division at a time
                S_GAINS: begin
                    timer_d = '0;
                    if (!dividing) begin
                        calc_d = calc + 4'd1;
                        case (calc)
                            4'd0: begin
                                if (slow_valid) begin
                                    launch     = 1'b1;
                                    launch_num = {3'd0, slow_fine[15:0]};
                                    launch_den = 19'(-slow_corr);
                                end else if (gain_pass != 2'(GAIN_PASSES - 1)) begin
                                    // no response: the next pass four times larger
                                    calc_d      = '0;
                                    gain_pass_d = gain_pass + 2'd1;
                                    slow_size_d = slow_grown;
                                    fast_size_d = fast_grown;
                                    state_d     = S_MEASURE;
                                end else begin
                                    calc_d      = '0;
                                    park_code_d = restart_code;
                                    state_d     = S_FAIL;
                                end
                            end
                            4'd1: begin
                                q_gain_d = ratio;
                                if (gain_pass != 2'(GAIN_PASSES - 1)) begin
                                    calc_d      = '0;
                                    gain_pass_d = gain_pass + 2'd1;
                                    slow_size_d = slow_next;
                                    fast_size_d = fast_next;
                                    state_d     = S_MEASURE;
                                end else if (ratio < 19'(Q_HIGH_G) || ratio > 19'(Q_LOW_G)) begin
                                    calc_d      = '0;
                                    park_code_d = restart_code;
                                    state_d     = S_FAIL;
                                end
                            end
                            4'd2: kp_base_d = 19'(product >> Q_FRACTION);
                            4'd3: ki_base_d = 19'(product >> Q_FRACTION);
                            4'd4: {meas_kp_mant_d, meas_kp_shift_d} = encoded;
                            4'd5: begin
                                {meas_ki_mant_d, meas_ki_shift_d} = encoded;
                                if (fast_valid) begin
                                    launch     = 1'b1;
                                    launch_num = {3'd0, fine_corr[15:0]};
                                    launch_den = 19'(-correlation);
                                end else begin
                                    pass_share_d = 16'(P_DEFAULT);
                                    calc_d       = 4'd8;
                                end
                            end
                            4'd6: begin
                                if (ratio == '0) begin
                                    pass_share_d = 16'(P_DEFAULT);
                                    calc_d       = 4'd8;
                                end else begin
                                    launch     = 1'b1;
                                    launch_num = q_gain;
                                    launch_den = ratio;
                                end
                            end
                            4'd7: pass_share_d = |quotient[31:16] ? 16'hFFFF : quotient[15:0];
                            4'd8: near_kp_scale_d = 17'(product >> Q_FRACTION);
                            default: begin
                                near_ki_scale_d  = 17'(product >> Q_FRACTION);
                                calc_d           = '0;
                                gains_measured_d = 1'b1;
                                after_d          = AFTER_DITHER;
                                state_d          = S_TRACK;
                            end
                        endcase
                    end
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
                        timer_d = '0;
                        calc_d  = '0;
                        state_d = S_NEAR;
                    end
                end

                // F / -S, then the near-lock gains
                S_NEAR: begin
                    dither_up_d = 1'b0;
                    if (!dividing) begin
                        calc_d = calc + 4'd1;
                        case (calc)
                            4'd0: begin
                                // the threshold's window fills the same sums
                                if (fast_valid) begin
                                    launch     = 1'b1;
                                    launch_num = {3'd0, fine_corr[15:0]};
                                    launch_den = 19'(-correlation);
                                end else begin
                                    // no response to the dither, or none reached the
                                    // DAC: the gains of the window before stand
                                    calc_d      = '0;
                                    near_pass_d = '0;
                                    after_d     = AFTER_RUN;
                                    state_d     = S_TRACK;
                                end
                            end
                            // Kp held between a quarter of the step's and the
                            // step's, then Ki with the same choice
                            4'd1: begin
                                near_clamp_d = near_above ? 2'd1 : near_below ? 2'd2 : 2'd0;
                                near_value_d = near_above ? kp_base :
                                               near_below ? kp_base >> 2 : near_raw[18:0];
                            end
                            4'd2: begin
                                {near_kp_mant_d, near_kp_shift_d} = encoded;
                                // the step's Ki is twice the nominal beta's
                                near_value_d = near_clamp == 2'd1 ? ki_base >> 1 :
                                               near_clamp == 2'd2 ? ki_base >> 3 : near_raw[18:0];
                            end
                            default: begin
                                {near_ki_mant_d, near_ki_shift_d} = encoded;
                                calc_d       = '0;
                                gains_near_d = 1'b1;
                                state_d      = S_TRACK;
                                if (near_pass == 2'(NEAR_PASSES - 1)) begin
                                    near_pass_d = '0;
                                    after_d     = AFTER_RUN;
                                end else begin
                                    near_pass_d = near_pass + 2'd1;
                                    after_d     = AFTER_DITHER;
                                end
                            end
                        endcase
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

            // A division of LAUNCH_NUM << Q_FRACTION by LAUNCH_DEN, 32 steps
            if (launch) begin
                dividend_d    = {13'd0, launch_num} << Q_FRACTION;
                divisor_d     = launch_den;
                quotient_d    = '0;
                remainder_d   = '0;
                divide_step_d = 5'd31;
                dividing_d    = 1'b1;
            end

            // Every gain pass starts from its first half with its sums cleared,
            // but the last keeps the fast sums of the pass before: Q_A is a
            // ratio of sums, and its noise sets the near-lock gains' spread.
            if (state_d == S_MEASURE && state != S_MEASURE) begin
                dither_up_d   = 1'b0;
                slow_up_d     = 1'b1;
                slow_seen_d   = 1'b1;
                slow_before_d = 1'b1;
                half_index_d  = '0;
                half_left_d   = 5'd12;
                vertex_d      = '0;
                slow_corr_d   = '0;
                slow_fine_d   = '0;
                if (gain_pass_d != 2'(GAIN_PASSES - 1)) begin
                    correlation_d = '0;
                    fine_corr_d   = '0;
                end
            end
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
            slow_up        <= 1'b1;
            slow_seen      <= 1'b1;
            slow_before    <= 1'b1;
            half_index     <= '0;
            half_left      <= 5'd12;
            vertex         <= '0;
            vertex_error   <= '0;
            slow_corr      <= '0;
            slow_fine      <= '0;
            correlation    <= '0;
            fine_corr      <= '0;
            slow_size      <= 16'(SLOW_MIN);
            fast_size      <= 16'(FAST_MIN);
            gain_pass      <= '0;
            near_clamp     <= '0;
            near_pass      <= '0;
            q_gain         <= '0;
            pass_share     <= 16'(P_DEFAULT);
            near_kp_scale  <= '0;
            near_ki_scale  <= '0;
            dividend       <= '0;
            divisor        <= '0;
            quotient       <= '0;
            remainder      <= '0;
            divide_step    <= '0;
            dividing       <= 1'b0;
            calc           <= '0;
            kp_base        <= '0;
            ki_base        <= '0;
            near_value     <= '0;
            meas_kp_mant   <= SAFE_KP_MANT;
            meas_kp_shift  <= SAFE_KP_SHIFT;
            meas_ki_mant   <= SAFE_KI_MANT;
            meas_ki_shift  <= SAFE_KI_SHIFT;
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
            slow_up        <= slow_up_d;
            slow_seen      <= slow_seen_d;
            slow_before    <= slow_before_d;
            half_index     <= half_index_d;
            half_left      <= half_left_d;
            vertex         <= vertex_d;
            vertex_error   <= vertex_error_d;
            slow_corr      <= slow_corr_d;
            slow_fine      <= slow_fine_d;
            correlation    <= correlation_d;
            fine_corr      <= fine_corr_d;
            slow_size      <= slow_size_d;
            fast_size      <= fast_size_d;
            gain_pass      <= gain_pass_d;
            near_clamp     <= near_clamp_d;
            near_pass      <= near_pass_d;
            q_gain         <= q_gain_d;
            pass_share     <= pass_share_d;
            near_kp_scale  <= near_kp_scale_d;
            near_ki_scale  <= near_ki_scale_d;
            dividend       <= dividend_d;
            divisor        <= divisor_d;
            quotient       <= quotient_d;
            remainder      <= remainder_d;
            divide_step    <= divide_step_d;
            dividing       <= dividing_d;
            calc           <= calc_d;
            kp_base        <= kp_base_d;
            ki_base        <= ki_base_d;
            near_value     <= near_value_d;
            meas_kp_mant   <= meas_kp_mant_d;
            meas_kp_shift  <= meas_kp_shift_d;
            meas_ki_mant   <= meas_ki_mant_d;
            meas_ki_shift  <= meas_ki_shift_d;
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
                clr_req  = 1'b0;
                lf_close = 1'b1;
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

    // Dithers in codes with 10 fractional bits: the slow and fast waves in
    // the gain passes, 0.5 / G alternating on the threshold
    logic signed [15:0] slow_dither;
    logic signed [15:0] fast_dither;
    logic signed [15:0] near_dither;

    assign slow_dither = slow_up   ? $signed(slow_size) : -$signed(slow_size);
    assign fast_dither = dither_up ? $signed(fast_size) : -$signed(fast_size);
    assign near_dither = dither_up ? $signed(16'(q_gain >> 3)) : -$signed(16'(q_gain >> 3));
    assign lf_dither   = (state == S_MEASURE) ? slow_dither + fast_dither :
                         (state == S_DITHER)  ? near_dither : 16'sd0;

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
