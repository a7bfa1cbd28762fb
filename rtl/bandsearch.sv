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
        IDLE     = 3'd0,
        PRESET   = 3'd1,
        SETTLE   = 3'd2,
        MEASURE  = 3'd3,
        EVALUATE = 3'd4,
        DECIDE   = 3'd5
    } phase_t;

    localparam int TIMER_WIDTH    = $clog2(FINE_CYCLES + PRESET_CYCLES + SETTLE_CYCLES + 1);
    localparam int ERROR_WIDTH    = COUNT_WIDTH + 5 + 24 + 2;
    localparam int CANDIDATES     = 3;
    localparam int PIPELINE       = 4;

    phase_t                 phase;
    logic [TIMER_WIDTH-1:0] timer;
    logic [COUNT_WIDTH-1:0] first_count;
    logic [COUNT_WIDTH-1:0] edges;
    logic                   fine;
    logic [1:0]             bit_index;
    logic [1:0]             candidate;
    logic [3:0]             centre;
    logic [3:0]             best_code;
    logic [ERROR_WIDTH-1:0] best_magnitude;
    logic                   best_below;
    logic                   best_above;

    // ------------------------------------------------------------------------
    // Count error
    // ------------------------------------------------------------------------
    // error = 31 * edges - cycles * N, with N in units of 2^-24, so the count
    // is compared against cycles * N / 31 without a divider. The arithmetic
    // is registered in four free-running stages, far too deep for one
    // reference period, and the EVALUATE phase waits for them. edges and the
    // ratio do not move in that time.
    logic [ERROR_WIDTH-1:0]        scaled_count;
    logic [ERROR_WIDTH-1:0]        scaled_target;
    logic signed [ERROR_WIDTH-1:0] error;
    logic [ERROR_WIDTH-1:0]        magnitude;
    logic                          positive;
    logic                          below;
    logic                          above;
    logic                          better;
    logic signed [ERROR_WIDTH-1:0] tolerance;

    assign tolerance = ERROR_WIDTH'(31 * END_TOLERANCE) << 24;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            scaled_count  <= '0;
            scaled_target <= '0;
            error         <= '0;
            magnitude     <= '0;
            positive      <= 1'b0;
            below         <= 1'b0;
            above         <= 1'b0;
            better        <= 1'b0;
        end else begin
            scaled_count  <= ERROR_WIDTH'(edges) * 31 << 24;
            scaled_target <= ERROR_WIDTH'({n_int, fraction})
                             << (fine ? $clog2(FINE_CYCLES) : $clog2(COARSE_CYCLES));
            error         <= $signed(scaled_count - scaled_target);
            magnitude     <= error < 0 ? ERROR_WIDTH'(-error) : ERROR_WIDTH'(error);
            positive      <= error > 0;
            below         <= error < -tolerance;
            above         <= error > tolerance;
            better        <= magnitude < best_magnitude;
        end

    // ------------------------------------------------------------------------
    // Decisions
    // ------------------------------------------------------------------------
    // Oscillator above the target: the bit stays, because a higher code
    // lowers the frequency.
    logic [3:0] kept;
    logic [4:0] following;
    logic       last;
    logic [3:0] chosen;
    logic       chosen_below;
    logic       chosen_above;

    assign kept = positive ? code : code & ~(4'b0001 << bit_index);

    // Candidates of the fine pass: centre - 1, centre, centre + 1
    assign following    = {1'b0, centre} + {3'b000, candidate};
    assign last         = candidate == 2'(CANDIDATES - 1) || following[4];
    assign chosen       = better ? code : best_code;
    assign chosen_below = better ? below : best_below;
    assign chosen_above = better ? above : best_above;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // The synchronised count moves on the falling edge; it is taken into a
    // rising-edge register first so that the subtraction gets a whole period.
    logic [COUNT_WIDTH-1:0] count_now;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) count_now <= '0;
        else          count_now <= div_count;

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
            best_magnitude <= '0;
            best_below     <= 1'b0;
            best_above     <= 1'b0;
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
                            first_count <= count_now;
                        end

                    MEASURE:
                        if (timer == TIMER_WIDTH'((fine ? FINE_CYCLES : COARSE_CYCLES) - 1)) begin
                            phase <= EVALUATE;
                            timer <= '0;
                            edges <= count_now - first_count;
                        end

                    EVALUATE:
                        if (timer == TIMER_WIDTH'(PIPELINE - 1)) phase <= DECIDE;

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
                                best_magnitude <= magnitude;
                                best_below     <= below;
                                best_above     <= above;
                            end
                            // Only an end code with the target beyond the
                            // band's reach from vmid fails the calibration.
                            if (last) begin
                                phase <= IDLE;
                                done  <= 1'b1;
                                code  <= chosen;
                                fail  <= (chosen == 4'd0  && chosen_below)
                                      || (chosen == 4'd15 && chosen_above);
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
