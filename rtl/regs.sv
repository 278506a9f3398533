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
    input  logic [9:0] fine_out,
    input  logic [4:0] band_out,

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

    // ==========================================================================
    // Settings
    // ==========================================================================
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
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
                A_CONFIG:  n_sel      <= wdata[1:0];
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
    // ref_lost comes from the divider domain
    logic [1:0] lost_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lost_sync <= '0;
        else
            lost_sync <= {lost_sync[0], ref_lost};
    end

    // ==========================================================================
    // Read port
    // ==========================================================================
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                A_CONFIG:   rdata <= {PRESET != 0, 5'd0, n_sel};
                A_BAND:     rdata <= {3'd0, band};
                A_FINE_LO:  rdata <= fine[7:0];
                A_FINE_HI:  rdata <= {6'd0, fine[9:8]};
                A_KP:       rdata <= {2'd0, kp_mant};
                A_KI:       rdata <= {2'd0, ki_mant};
                A_SHIFT:    rdata <= {ki_shift, kp_shift};
                A_LOCK:     rdata <= {4'd0, lock_point};
                A_STATUS:   rdata <= {5'd0, cal_fail, lost_sync[1], locked};
                A_CODE_LO:  rdata <= fine_out[7:0];
                A_CODE_HI:  rdata <= {6'd0, fine_out[9:8]};
                A_BAND_OUT: rdata <= {3'd0, band_out};
                default:    rdata <= '0;
            endcase
        end
    end

endmodule
