// ----------------------------------------------------------------------------
// bandsearch.sv: counter band search at modulus 31
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module bandsearch #(
    parameter int PRESET_CYCLES = 150,
    parameter int SETTLE_CYCLES = 16,
    parameter int COARSE_CYCLES = 256,
    parameter int FINE_CYCLES   = 512,
    parameter int END_TOLERANCE = 4,
    parameter int COUNT_WIDTH   = 12
) (
    input  logic                   clock,
    input  logic                   reset_n,
    input  logic                   start,
    input  logic [4:0]             n_int,
    input  logic [23:0]            fraction,
    input  logic [COUNT_WIDTH-1:0] div_count,

    output logic [3:0]             code,
    output logic                   done,
    output logic                   fail
);

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        PRESET  = 3'd1,
        SETTLE  = 3'd2,
        MEASURE = 3'd3,
        DECIDE  = 3'd4
    } phase_t;

    localparam int TIMER_WIDTH = $clog2(FINE_CYCLES + PRESET_CYCLES + SETTLE_CYCLES + 1);
    localparam int ERROR_WIDTH = COUNT_WIDTH + 5 + 24 + 2;
    localparam int CANDIDATES  = 3;

    phase_t                   phase;
    logic [TIMER_WIDTH-1:0]   timer;
    logic [COUNT_WIDTH-1:0]   first_count;
    logic [COUNT_WIDTH-1:0]   edges;
    logic                     fine;
    logic [1:0]               bit_index;
    logic [1:0]               candidate;
    logic [3:0]               centre;
    logic [3:0]               best_code;
    logic signed [ERROR_WIDTH-1:0] error;
    logic signed [ERROR_WIDTH-1:0] best_error;
    logic [ERROR_WIDTH-1:0]   magnitude;
    logic [ERROR_WIDTH-1:0]   best_magnitude;
    logic signed [ERROR_WIDTH-1:0] tolerance;
    logic [3:0]               kept;
    logic [4:0]               following;
    logic                     better;
    logic                     last;
    logic [3:0]               chosen;
    logic signed [ERROR_WIDTH-1:0] chosen_error;

    // ------------------------------------------------------------------------
    // Count error
    // ------------------------------------------------------------------------
    // error = 31 * edges - cycles * N, with N in units of 2^-24, so the count
    // is compared against cycles * N / 31 without a divider.
    logic [ERROR_WIDTH-1:0] scaled_count;
    logic [ERROR_WIDTH-1:0] scaled_target;

    assign scaled_count  = ERROR_WIDTH'(edges) * 31 << 24;
    assign scaled_target = ERROR_WIDTH'({n_int, fraction}) << (fine ? $clog2(FINE_CYCLES) : $clog2(COARSE_CYCLES));
    assign error         = $signed(scaled_count - scaled_target);
    assign magnitude     = error < 0 ? ERROR_WIDTH'(-error) : ERROR_WIDTH'(error);
    assign tolerance     = ERROR_WIDTH'(31 * END_TOLERANCE) << 24;

    // ------------------------------------------------------------------------
    // Decisions
    // ------------------------------------------------------------------------
    // Oscillator above the target: the bit stays, because a higher code
    // lowers the frequency.
    assign kept = error > 0 ? code : code & ~(4'b0001 << bit_index);

    // Candidates of the fine pass: centre - 1, centre, centre + 1
    assign following    = {1'b0, centre} + {3'b000, candidate};
    assign last         = candidate == 2'(CANDIDATES - 1) || following[4];
    assign better       = magnitude < best_magnitude;
    assign chosen       = better ? code : best_code;
    assign chosen_error = better ? error : best_error;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            phase          <= IDLE;
            timer          <= '0;
            first_count    <= '0;
            edges          <= '0;
            fine           <= 1'b0;
            bit_index      <= '0;
            candidate      <= '0;
            centre         <= '0;
            code           <= '0;
            best_code      <= '0;
            best_error     <= '0;
            best_magnitude <= '0;
            done           <= 1'b0;
            fail           <= 1'b0;
        end else begin
            done  <= 1'b0;
            timer <= timer + 1'b1;

            if (start) begin
                phase          <= PRESET;
                timer          <= '0;
                fine           <= 1'b0;
                bit_index      <= 2'd3;
                centre         <= '0;
                code           <= 4'b1000;
                best_magnitude <= '1;
                fail           <= 1'b0;
            end else
                case (phase)
                    PRESET:
                        if (timer == TIMER_WIDTH'(PRESET_CYCLES - 1)) begin
                            phase <= SETTLE;
                            timer <= '0;
                        end

                    // The bank and the preset settle after every code change
                    // before the window opens.
                    SETTLE:
                        if (timer == TIMER_WIDTH'(SETTLE_CYCLES - 1)) begin
                            phase       <= MEASURE;
                            timer       <= '0;
                            first_count <= div_count;
                        end

                    MEASURE:
                        if (timer == TIMER_WIDTH'((fine ? FINE_CYCLES : COARSE_CYCLES) - 1)) begin
                            phase <= DECIDE;
                            edges <= div_count - first_count;
                        end

                    DECIDE: begin
                        phase <= SETTLE;
                        timer <= '0;
                        if (!fine) begin
                            if (bit_index == 2'd0) begin
                                fine      <= 1'b1;
                                centre    <= kept;
                                candidate <= kept == 4'd0 ? 2'd1 : 2'd0;
                                code      <= kept == 4'd0 ? kept : kept - 1'b1;
                            end else begin
                                bit_index <= bit_index - 1'b1;
                                code      <= kept | (4'b0001 << (bit_index - 1'b1));
                            end
                        end else begin
                            if (better) begin
                                best_code      <= code;
                                best_error     <= error;
                                best_magnitude <= magnitude;
                            end
                            // Only an end code with the target beyond the
                            // band's reach from vmid fails the calibration.
                            if (last) begin
                                phase <= IDLE;
                                done  <= 1'b1;
                                code  <= chosen;
                                fail  <= (chosen == 4'd0  && chosen_error < -tolerance)
                                      || (chosen == 4'd15 && chosen_error >  tolerance);
                            end else begin
                                candidate <= candidate + 1'b1;
                                code      <= following[3:0];
                            end
                        end
                    end

                    default: ;
                endcase
        end

endmodule
