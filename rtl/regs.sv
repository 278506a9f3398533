// ==============================================================================
// regs.sv   Register block on the reference clock
// ==============================================================================
`timescale 1ps/1ps

module regs #(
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
    input  logic       clk,
    input  logic       rst_n,

    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    input  logic       locked,
    input  logic       ref_lost,
    input  logic       cal_fail,
    input  logic       cal_done,
    input  logic [9:0] fine_out,
    input  logic [4:0] band_out,
    input  logic [5:0] live_kp_mant,
    input  logic [3:0] live_kp_shift,
    input  logic [5:0] live_ki_mant,
    input  logic [3:0] live_ki_shift,
    input  logic [4:0] state,

    output logic       manual,
    output logic       gain_override,
    output logic       recal,
    output logic [1:0] n_sel,
    output logic [4:0] band,
    output logic [9:0] fine,
    output logic [5:0] kp_mant,
    output logic [3:0] kp_shift,
    output logic [5:0] ki_mant,
    output logic [3:0] ki_shift,
    output logic [3:0] lock_point
);

    // ==========================================================================
    // Address map
    // ==========================================================================
    localparam logic [3:0] A_CONFIG   = 4'h0;
    localparam logic [3:0] A_BAND     = 4'h1;
    localparam logic [3:0] A_FINE_LO  = 4'h2;
    localparam logic [3:0] A_FINE_HI  = 4'h3;
    localparam logic [3:0] A_KP       = 4'h4;
    localparam logic [3:0] A_KI       = 4'h5;
    localparam logic [3:0] A_SHIFT    = 4'h6;
    localparam logic [3:0] A_LOCK     = 4'h7;
    localparam logic [3:0] A_STATUS   = 4'h8;
    localparam logic [3:0] A_CODE_LO  = 4'h9;
    localparam logic [3:0] A_CODE_HI  = 4'hA;
    localparam logic [3:0] A_BAND_OUT = 4'hB;
    localparam logic [3:0] A_LIVE_KP  = 4'hC;
    localparam logic [3:0] A_LIVE_KI  = 4'hD;
    localparam logic [3:0] A_LIVE_SH  = 4'hE;
    localparam logic [3:0] A_STATE    = 4'hF;

    // ==========================================================================
    // Settings
    // ==========================================================================
    // Codes, N and manual mode are taken at the next cold start or restart,
    // and gains on the next rising edge, so a write never lands inside a
    // cycle of the fine code.
    logic lost_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            manual        <= PRESET != 0;
            gain_override <= PRESET != 0;
            n_sel      <= 2'(N_SEL);
            band       <= 5'(BAND);
            fine       <= 10'(FINE);
            kp_mant    <= 6'(KP_MANT);
            kp_shift   <= 4'(KP_SHIFT);
            ki_mant    <= 6'(KI_MANT);
            ki_shift   <= 4'(KI_SHIFT);
            lock_point <= 4'(LOCK_POINT);
        end else if (we) begin
            case (addr)
                A_CONFIG:  {manual, gain_override, n_sel} <= {wdata[5:4], wdata[1:0]};
                A_BAND:    band       <= wdata[4:0];
                A_FINE_LO: fine[7:0]  <= wdata;
                A_FINE_HI: fine[9:8]  <= wdata[1:0];
                A_KP:      kp_mant    <= wdata[5:0];
                A_KI:      ki_mant    <= wdata[5:0];
                A_SHIFT:   {ki_shift, kp_shift} <= wdata;
                A_LOCK:    lock_point <= wdata[3:0];
                default:   ;
            endcase
        end
    end

    // ==========================================================================
    // Status
    // ==========================================================================
    // ref_lost comes from the divider domain and the wake flag's delay
    logic [1:0] lost_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lost_sync <= '0;
            lost_seen <= 1'b0;
        end else begin
            lost_sync <= {lost_sync[0], ref_lost};
            if (lost_sync[1])
                lost_seen <= 1'b1;
            else if (we && addr == A_STATUS && wdata[4])
                lost_seen <= 1'b0;
        end
    end

    // A status write with bit 7 set reruns the cold start
    assign recal = we && addr == A_STATUS && wdata[7];

    // ==========================================================================
    // Read port
    // ==========================================================================
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                A_CONFIG:   rdata <= {2'd0, manual, gain_override, 2'd0, n_sel};
                A_BAND:     rdata <= {3'd0, band};
                A_FINE_LO:  rdata <= fine[7:0];
                A_FINE_HI:  rdata <= {6'd0, fine[9:8]};
                A_KP:       rdata <= {2'd0, kp_mant};
                A_KI:       rdata <= {2'd0, ki_mant};
                A_SHIFT:    rdata <= {ki_shift, kp_shift};
                A_LOCK:     rdata <= {4'd0, lock_point};
                A_STATUS:   rdata <= {3'd0, lost_seen, cal_done, cal_fail, lost_sync[1], locked};
                A_CODE_LO:  rdata <= fine_out[7:0];
                A_CODE_HI:  rdata <= {6'd0, fine_out[9:8]};
                A_BAND_OUT: rdata <= {3'd0, band_out};
                A_LIVE_KP:  rdata <= {2'd0, live_kp_mant};
                A_LIVE_KI:  rdata <= {2'd0, live_ki_mant};
                A_LIVE_SH:  rdata <= {live_ki_shift, live_kp_shift};
                A_STATE:    rdata <= {3'd0, state};
                default:    rdata <= '0;
            endcase
        end
    end

endmodule
