// ----------------------------------------------------------------------------
// tracker.sv: bank tracker on the vtune comparators
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module tracker #(
    parameter int FILTER_SAMPLES = 16,
    parameter int HOLD_CYCLES    = 300
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       load,
    input  logic [3:0] load_code,
    input  logic       above_hi,
    input  logic       above_lo,

    output logic [3:0] band,
    output logic       end_stuck
);

    localparam int FILTER_WIDTH = $clog2(FILTER_SAMPLES);
    localparam int HOLD_WIDTH   = $clog2(HOLD_CYCLES + 1);

    logic [FILTER_WIDTH-1:0] high_count;
    logic [FILTER_WIDTH-1:0] low_count;
    logic [HOLD_WIDTH-1:0]   hold;
    logic                    high_full;
    logic                    low_full;

    assign high_full = above_hi  && high_count == FILTER_WIDTH'(FILTER_SAMPLES - 1);
    assign low_full  = !above_lo && low_count  == FILTER_WIDTH'(FILTER_SAMPLES - 1);

    // ------------------------------------------------------------------------
    // Filter and steps
    // ------------------------------------------------------------------------
    // vtune above vhi needs more frequency than the band gives at vmid, so the
    // step goes to band - 1. Both comparators are ignored for HOLD_CYCLES
    // after a step, because vtune overshoots while the loop settles on the
    // new code. A full filter at an end code reports end_stuck instead, after
    // the same hold-off.
    //
    // Loading the searched code also starts a hold-off: at loop closure the
    // detector starts from an arbitrary phase and its first pulses throw vtune
    // past vhi or vlo for longer than the filter.
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            band       <= '0;
            high_count <= '0;
            low_count  <= '0;
            hold       <= '0;
            end_stuck  <= 1'b0;
        end else begin
            end_stuck <= 1'b0;

            if (load) begin
                band       <= load_code;
                high_count <= '0;
                low_count  <= '0;
                hold       <= HOLD_WIDTH'(HOLD_CYCLES);
            end else if (!enable || hold != '0) begin
                high_count <= '0;
                low_count  <= '0;
                if (hold != '0) hold <= hold - 1'b1;
            end else if (high_full || low_full) begin
                high_count <= '0;
                low_count  <= '0;
                hold       <= HOLD_WIDTH'(HOLD_CYCLES);
                if (high_full && band != 4'd0)
                    band <= band - 1'b1;
                else if (low_full && band != 4'd15)
                    band <= band + 1'b1;
                else
                    end_stuck <= 1'b1;
            end else begin
                high_count <= above_hi  ? high_count + 1'b1 : '0;
                low_count  <= !above_lo ? low_count + 1'b1  : '0;
            end
        end

endmodule
