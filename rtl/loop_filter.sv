// ==============================================================================
// loop_filter.sv   PI filter of the TDC code at the reference rate
// ==============================================================================
`timescale 1ps/1ps

module loop_filter #(
    parameter logic [9:0] RESET_CODE = 10'd512,
    parameter int         IW         = 20
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [11:0] tdc_q,
    input  logic        tdc_sign,

    input  logic        close,
    input  logic        hold,
    input  logic        hold_now,
    input  logic        freeze,
    input  logic        load,
    input  logic [9:0]  load_code,
    input  logic signed [15:0] dither,

    input  logic [5:0]  kp_mant,
    input  logic [3:0]  kp_shift,
    input  logic [5:0]  ki_mant,
    input  logic [3:0]  ki_shift,
    input  logic [3:0]  lock_point,

    output logic [9:0]  fine,
    output logic [IW-1:0] integ,
    output logic [3:0]  code,
    output logic        code_sign,
    output logic        code_valid,
    output logic [3:0]  reading
);

    localparam int XW = 28;

    localparam logic [IW-1:0] INTEG_MAX = {IW{1'b1}};

    // Fraction of the fine code carried to the next cycle, first-order
    // sigma-delta on the 10 fractional bits of I + P
    logic [9:0] residue;

    // ==========================================================================
    // TDC decode and capture
    // ==========================================================================
    // Bubble correction by a 3-input majority of each bit and its neighbours,
    // with a 1 below bit 0 and a 0 above bit 11, then the number of leading
    // ones. This is exact on clean thermometer codes, and on a clean code with
    // one bit flipped it equals a count of ones.
    logic [13:0] padded;
    logic [11:0] smooth;
    logic [12:0] ones_below;
    logic [12:0] leading;
    logic [12:0] pick;
    logic [3:0]  count;

    assign padded        = {1'b0, tdc_q, 1'b1};
    assign ones_below[0] = 1'b1;

    for (genvar i = 0; i < 12; i++) begin : g_smooth
        assign smooth[i]       = (padded[i]   & padded[i+1]) |
                                 (padded[i+1] & padded[i+2]) |
                                 (padded[i]   & padded[i+2]);
        assign ones_below[i+1] = ones_below[i] & smooth[i];
        assign leading[i]      = ones_below[i] & !smooth[i];
    end
    assign leading[12] = ones_below[12];

    // Beyond range the sign picks candidate 0 (divider early) or 12 (late)
    assign pick[0]    = (leading[0] | leading[12]) & !tdc_sign;
    assign pick[11:1] = leading[11:1];
    assign pick[12]   = (leading[0] | leading[12]) &  tdc_sign;

    logic [12:0] pick_cap;
    logic        full_cap;
    logic        sign_cap;

    // The TDC outputs settle within about 1 ns of the reference rising edge and
    // hold until the next one. They are decoded during the first half of the
    // cycle and sampled on the falling edge. This is a timing exception on a
    // static bus, not a synchroniser.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pick_cap <= '0;
            full_cap <= 1'b0;
            sign_cap <= 1'b0;
        end else begin
            pick_cap <= pick;
            full_cap <= leading[12];
            sign_cap <= tdc_sign;
        end
    end

    // Code for the monitors, 0 to 12, and the reading with the sign applied
    // beyond range (0 early, 12 late), held from the falling edge
    always_comb begin
        count   = full_cap ? 4'd12 : 4'd0;
        reading = '0;
        for (int c = 1; c < 12; c++)
            count = count | ({4{pick_cap[c]}} & 4'(c));
        for (int c = 1; c <= 12; c++)
            reading = reading | ({4{pick_cap[c]}} & 4'(c));
    end

    // ==========================================================================
    // Gain preparation
    // ==========================================================================
    // Each gain is registered as h = gain/2, 3h, h (1 - 2L) and h (17 - 2L),
    // with 16 fractional bits, so that every candidate below is I plus at most
    // two registered terms. The products are formed on the 6-bit mantissa and
    // shifted afterwards. Gains and lock point therefore take effect one cycle
    // after they change.
    //
    // The candidates keep all 16 fractional bits and are floored after the add.
    // Because I sits on the 10-bit grid, this gives the same result as flooring
    // Kp e2/2 and Ki e2/2 to 10 bits first.
    typedef struct packed {
        logic [20:0]        half;
        logic [22:0]        three;
        logic signed [26:0] base;
        logic signed [26:0] base16;
    } terms_t;

    function automatic terms_t prepare(
        input logic [5:0] mant,
        input logic [3:0] shift,
        input logic [3:0] lock
    );
        logic signed [6:0]  lower;
        logic signed [6:0]  upper;
        logic signed [12:0] lower_mant;
        logic signed [12:0] upper_mant;
        logic [7:0]         three_mant;

        lower      = 7'sd1  - 7'($signed({1'b0, lock, 1'b0}));
        upper      = 7'sd17 - 7'($signed({1'b0, lock, 1'b0}));
        lower_mant = $signed({7'd0, mant}) * 13'(lower);
        upper_mant = $signed({7'd0, mant}) * 13'(upper);
        three_mant = 8'(mant) * 8'd3;

        prepare.half   = 21'({mant, 15'd0} >> shift);
        prepare.three  = 23'({three_mant, 15'd0} >> shift);
        prepare.base   = 27'($signed({lower_mant, 15'd0}) >>> shift);
        prepare.base16 = 27'($signed({upper_mant, 15'd0}) >>> shift);
    endfunction

    terms_t kp_terms;
    terms_t ki_terms;

    // These have no reset. The gain inputs hold their reset values while the
    // filter is in reset, and the reset synchroniser gives at least two edges
    // to load them before the first update.
    always_ff @(posedge clk) begin
        kp_terms <= prepare(kp_mant, kp_shift, lock_point);
        ki_terms <= prepare(ki_mant, ki_shift, lock_point);
    end

    // ==========================================================================
    // Candidates for every reading
    // ==========================================================================
    // start + h e2 with e2 = 2c + 1 - 2L in range. Beyond range the sign
    // counts as -24 and +24 once it has held for three used readings on that
    // side, and before that as the codes 0 and 12 would in range, one step
    // past the range (1 - 2L and 25 - 2L). The code from a reading governs
    // the period that ends two readings later, so after a phase step the
    // first two readings see no correction and the third sees one: a step
    // that lands just past the range edge gets nearly the kick of code 1 or
    // 11, while an error that stays beyond range past the first correction
    // slews at 12 codes from the fourth reading on.
    function automatic logic [12:0][XW-1:0] sweep(
        input logic signed [XW-1:0] start,
        input terms_t               terms,
        input logic                 slew_early,
        input logic                 slew_late
    );
        logic signed [XW-1:0] h;
        logic signed [XW-1:0] t;
        logic signed [XW-1:0] base;
        logic signed [XW-1:0] base16;

        h      = $signed(XW'(terms.half));
        t      = $signed(XW'(terms.three));
        base   = XW'(terms.base);
        base16 = XW'(terms.base16);

        sweep[0]  = slew_early ? start - (t <<< 3) : start + base;
        sweep[1]  = start + base   + (h <<< 1);
        sweep[2]  = start + base   + (h <<< 2);
        sweep[3]  = start + base   + (t <<< 1);
        sweep[4]  = start + base   + (h <<< 3);
        sweep[5]  = start + base16 - (t <<< 1);
        sweep[6]  = start + base   + (t <<< 2);
        sweep[7]  = start + base16 - (h <<< 1);
        sweep[8]  = start + base16;
        sweep[9]  = start + base16 + (h <<< 1);
        sweep[10] = start + base16 + (h <<< 2);
        sweep[11] = start + base16 + (t <<< 1);
        sweep[12] = slew_late  ? start + (t <<< 3) : start + base16 + (h <<< 3);
    endfunction

    logic signed [XW-1:0] integ_ext;
    logic signed [XW-1:0] integ_carry;
    logic signed [XW-1:0] dithered;
    logic [12:0][XW-1:0]  fine_sum;
    logic [12:0][XW-1:0]  integ_sum;
    logic [12:0][9:0]     fine_cand;
    logic [12:0][9:0]     residue_cand;
    logic [12:0][IW-1:0]  integ_cand;

    assign integ_ext   = $signed({{(XW-IW-6){1'b0}}, integ, 6'd0});
    assign integ_carry = integ_ext + $signed({{(XW-16){1'b0}}, residue, 6'd0});
    assign dithered    = integ_carry + (XW'(dither) <<< 6);

    // Used readings beyond range in a row on each side, counted to 3. They
    // are registered, so the candidates are ready a full cycle ahead.
    logic [1:0] beyond_early;
    logic [1:0] beyond_late;
    logic       slew_early;
    logic       slew_late;

    assign slew_early = &beyond_early;
    assign slew_late  = &beyond_late;

    assign fine_sum  = sweep(dithered,  kp_terms, slew_early, slew_late);
    assign integ_sum = sweep(integ_ext, ki_terms, slew_early, slew_late);

    // Clamps: fine = clamp(floor(I + r + P)), the fraction left over carried
    // in r; a clamped code carries nothing
    for (genvar c = 0; c <= 12; c++) begin : g_cand
        assign fine_cand[c]    = fine_sum[c][XW-1]        ? 10'd0     :
                                 |fine_sum[c][XW-2:26]    ? 10'd1023  :
                                                            fine_sum[c][25:16];
        assign residue_cand[c] = (fine_sum[c][XW-1] || |fine_sum[c][XW-2:26]) ? 10'd0 :
                                                            fine_sum[c][15:6];
        assign integ_cand[c]   = integ_sum[c][XW-1]       ? '0        :
                                 |integ_sum[c][XW-2:26]   ? INTEG_MAX :
                                                            integ_sum[c][25:6];
    end

    // One-hot select, the only logic between pick_cap and the registers
    logic [9:0]    fine_pick;
    logic [9:0]    residue_pick;
    logic [IW-1:0] integ_pick;

    always_comb begin
        fine_pick    = '0;
        residue_pick = '0;
        integ_pick   = '0;
        for (int c = 0; c <= 12; c++) begin
            fine_pick    = fine_pick    | ({10{pick_cap[c]}} & fine_cand[c]);
            residue_pick = residue_pick | ({10{pick_cap[c]}} & residue_cand[c]);
            integ_pick   = integ_pick   | ({IW{pick_cap[c]}} & integ_cand[c]);
        end
    end

    // A capture taken while the TDC outputs move (the first readings after a
    // reference return) can leave the pick empty or doubled. Such a reading
    // is skipped and the codes are held.
    assign code_valid = (pick_cap != '0) && ((pick_cap & (pick_cap - 13'd1)) == '0);

    // ==========================================================================
    // Held code, round(I)
    // ==========================================================================
    logic [9:0] fine_hold;

    assign fine_hold = (&integ[IW-1:9]) ? 10'd1023 : integ[IW-1:10] + {9'd0, integ[9]};

    // ==========================================================================
    // Fine code and integrator
    // ==========================================================================
    logic [9:0] fine_next;

    always_comb begin
        fine_next = fine;
        if (load)
            fine_next = load_code;
        else if (hold)
            fine_next = fine_hold;
        else if (close && !freeze && code_valid)
            fine_next = fine_pick;
        else if (!close || freeze)
            fine_next = fine_hold;
    end

    // With the reference stopped, hold_now loads the held code without a
    // clock. The integrator then stands still, so the code is steady while it
    // is loaded, and the filter's own hold gives the same code once the
    // reference is back. Reset takes the same asynchronous load, since the
    // flop has only one.
    logic fine_load;

    assign fine_load = !rst_n || hold_now;

    always_ff @(posedge clk or posedge fine_load) begin
        if (fine_load)
            fine <= rst_n ? fine_hold : RESET_CODE;
        else
            fine <= fine_next;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ        <= IW'({RESET_CODE, 10'd0});
            residue      <= '0;
            code         <= '0;
            code_sign    <= 1'b0;
            beyond_early <= '0;
            beyond_late  <= '0;
        end else begin
            code      <= count;
            code_sign <= sign_cap;

            if (load) begin
                integ        <= IW'({load_code, 10'd0});
                residue      <= '0;
                beyond_early <= '0;
                beyond_late  <= '0;
            end else if (hold) begin
                residue      <= '0;
                beyond_early <= '0;
                beyond_late  <= '0;
            end else if (close && !freeze && code_valid) begin
                integ        <= integ_pick;
                residue      <= residue_pick;
                beyond_early <= !pick_cap[0]  ? 2'd0 : slew_early ? 2'd3 : beyond_early + 2'd1;
                beyond_late  <= !pick_cap[12] ? 2'd0 : slew_late  ? 2'd3 : beyond_late  + 2'd1;
            end else if (!close || freeze) begin
                residue      <= '0;
                beyond_early <= '0;
                beyond_late  <= '0;
            end
        end
    end

endmodule
