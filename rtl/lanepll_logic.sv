// ----------------------------------------------------------------------------
// lanepll_logic.sv: lanepll logic top
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module lanepll_logic #(
    parameter logic [4:0]  N_INT_RESET    = 5'd26,
    parameter logic [23:0] FRACTION_RESET = 24'd11184811,
    parameter logic [47:0] ICP_RESET      = {16{3'd4}},
    parameter int          BIAS_CYCLES    = 450,
    parameter int          PRESET_CYCLES  = 150,
    parameter int          SETTLE_CYCLES  = 16,
    parameter int          COARSE_CYCLES  = 256,
    parameter int          FINE_CYCLES    = 512,
    parameter int          END_TOLERANCE  = 4,
    parameter int          SEARCH_TIMEOUT = 4000,
    parameter int          CLOSE_CYCLES   = 64,
    parameter int          LOCK_TIMEOUT   = 1500,
    parameter int          WINDOW         = 64,
    parameter int          LOCK_WINDOWS   = 4,
    parameter int          FILTER_SAMPLES = 16,
    parameter int          HOLD_CYCLES    = 300
) (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        reset_n,
    input  logic        above_hi,
    input  logic        above_lo,

    input  logic [3:0]  reg_addr,
    input  logic [23:0] reg_wdata,
    input  logic        reg_we,
    output logic [23:0] reg_rdata,

    output logic [3:0]  p,
    output logic [3:0]  band,
    output logic        bias_en,
    output logic        pump_en,
    output logic        preset,
    output logic [2:0]  icp,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail
);

    localparam int COUNT_WIDTH = 12;

    // ------------------------------------------------------------------------
    // Crossings
    // ------------------------------------------------------------------------
    // Every signal that enters the reference domain passes one of the sync_*
    // instances below; nothing else crosses.
    logic                   reset_ref_n;
    logic                   reset_div_n;
    logic [COUNT_WIDTH-1:0] div_gray;
    logic [COUNT_WIDTH-1:0] div_count_ref;
    logic                   above_hi_ref;
    logic                   above_lo_ref;

    sync_reset sync_reset_ref (.clock(ref_clk), .reset_n(reset_n), .reset_sync_n(reset_ref_n));
    sync_reset sync_reset_div (.clock(div_clk), .reset_n(reset_n), .reset_sync_n(reset_div_n));

    div_count #(.WIDTH(COUNT_WIDTH)) divider_edges (
        .div_clk (div_clk),
        .reset_n (reset_div_n),
        .gray    (div_gray)
    );

    sync_gray #(.WIDTH(COUNT_WIDTH)) sync_div_count (
        .clock   (ref_clk),
        .reset_n (reset_ref_n),
        .gray    (div_gray),
        .count   (div_count_ref)
    );

    sync_bit sync_above_hi (.clock(ref_clk), .reset_n(reset_ref_n), .in(above_hi), .out(above_hi_ref));
    sync_bit sync_above_lo (.clock(ref_clk), .reset_n(reset_ref_n), .in(above_lo), .out(above_lo_ref));

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    logic [4:0]  n_int;
    logic [23:0] fraction;
    logic        commit;
    logic        run_enable;
    logic        tracker_enable;
    logic        override_enable;
    logic [3:0]  override_band;
    logic [47:0] icp_table;
    logic [2:0]  state_code;
    logic [1:0]  tries;
    logic        loss;

    regs #(
        .N_INT_RESET    (N_INT_RESET),
        .FRACTION_RESET (FRACTION_RESET),
        .ICP_RESET      (ICP_RESET)
    ) registers (
        .clock           (ref_clk),
        .reset_n         (reset_ref_n),
        .addr            (reg_addr),
        .wdata           (reg_wdata),
        .we              (reg_we),
        .rdata           (reg_rdata),
        .n_int           (n_int),
        .fraction        (fraction),
        .commit          (commit),
        .run_enable      (run_enable),
        .tracker_enable  (tracker_enable),
        .override_enable (override_enable),
        .override_band   (override_band),
        .icp_table       (icp_table),
        .lock            (lock),
        .lol             (lol),
        .loss            (loss),
        .cal_fail        (cal_fail),
        .band            (band),
        .state           (state_code),
        .tries           (tries)
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    logic search_start;
    logic search_done;
    logic search_fail;
    logic detector_enable;
    logic detector_lock;
    logic detector_loss;

    sequencer #(
        .BIAS_CYCLES    (BIAS_CYCLES),
        .SEARCH_TIMEOUT (SEARCH_TIMEOUT),
        .CLOSE_CYCLES   (CLOSE_CYCLES),
        .LOCK_TIMEOUT   (LOCK_TIMEOUT)
    ) control (
        .clock           (ref_clk),
        .reset_n         (reset_ref_n),
        .run_enable      (run_enable),
        .override_enable (override_enable),
        .commit          (commit),
        .search_done     (search_done),
        .search_fail     (search_fail),
        .detector_lock   (detector_lock),
        .detector_loss   (detector_loss),
        .bias_en         (bias_en),
        .preset          (preset),
        .pump_en         (pump_en),
        .search_start    (search_start),
        .detector_enable (detector_enable),
        .lock            (lock),
        .lol             (lol),
        .loss            (loss),
        .cal_fail        (cal_fail),
        .state_code      (state_code),
        .tries           (tries)
    );

    // ------------------------------------------------------------------------
    // Band search
    // ------------------------------------------------------------------------
    logic [3:0] search_code;
    logic       searching;

    bandsearch #(
        .PRESET_CYCLES (PRESET_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .COARSE_CYCLES (COARSE_CYCLES),
        .FINE_CYCLES   (FINE_CYCLES),
        .END_TOLERANCE (END_TOLERANCE),
        .COUNT_WIDTH   (COUNT_WIDTH)
    ) search (
        .clock     (ref_clk),
        .reset_n   (reset_ref_n),
        .start     (search_start),
        .n_int     (n_int),
        .fraction  (fraction),
        .div_count (div_count_ref),
        .code      (search_code),
        .done      (search_done),
        .fail      (search_fail)
    );

    assign searching = state_code == 3'd2;

    // ------------------------------------------------------------------------
    // Tracker and lock detector
    // ------------------------------------------------------------------------
    logic [3:0] tracked_band;
    logic       end_stuck;

    tracker #(
        .FILTER_SAMPLES (FILTER_SAMPLES),
        .HOLD_CYCLES    (HOLD_CYCLES)
    ) drift (
        .clock     (ref_clk),
        .reset_n   (reset_ref_n),
        .enable    (pump_en && tracker_enable && !override_enable),
        .load      (search_done),
        .load_code (search_code),
        .above_hi  (above_hi_ref),
        .above_lo  (above_lo_ref),
        .band      (tracked_band),
        .end_stuck (end_stuck)
    );

    lockdet #(
        .WINDOW       (WINDOW),
        .LOCK_WINDOWS (LOCK_WINDOWS),
        .COUNT_WIDTH  (COUNT_WIDTH)
    ) detector (
        .clock     (ref_clk),
        .reset_n   (reset_ref_n),
        .enable    (detector_enable),
        .div_count (div_count_ref),
        .in_window (above_lo_ref && !above_hi_ref),
        .end_stuck (end_stuck),
        .lock      (detector_lock),
        .loss      (detector_loss)
    );

    assign band = override_enable ? override_band
                : searching       ? search_code
                :                   tracked_band;
    assign icp  = icp_table[3 * band +: 3];

    // ------------------------------------------------------------------------
    // Modulator and modulus
    // ------------------------------------------------------------------------
    // The select is retimed to the falling edge so that p only moves there;
    // the retime flops sample it on the divider edge, half a period later.
    // The ratio is retimed to the falling edge as well, so the modulator's
    // adders get a whole period from their inputs.
    logic              modulator_drives;
    logic [4:0]        modulator_n_int;
    logic [23:0]       modulator_fraction;
    logic [4:0]        modulus;
    logic signed [3:0] offset;
    logic              unused_modulator;

    mash #(.RESET_MODULUS(N_INT_RESET)) modulator (
        .clock    (ref_clk),
        .reset_n  (reset_n),
        .n_int    (modulator_n_int),
        .fraction (modulator_fraction),
        .offset   (offset),
        .modulus  (modulus)
    );

    always_ff @(negedge ref_clk or negedge reset_ref_n)
        if (!reset_ref_n) begin
            modulator_drives   <= 1'b0;
            modulator_n_int    <= N_INT_RESET;
            modulator_fraction <= FRACTION_RESET;
        end else begin
            modulator_drives   <= pump_en;
            modulator_n_int    <= n_int;
            modulator_fraction <= fraction;
        end

    // Moduli 16 to 31 have bit 4 set, so p is the low nibble.
    assign p                = modulator_drives ? modulus[3:0] : 4'd15;
    assign unused_modulator = &{1'b0, modulus[4], offset};

endmodule
