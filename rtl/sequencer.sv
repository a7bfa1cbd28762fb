// ----------------------------------------------------------------------------
// sequencer.sv: start-up, retry and lock sequence
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module sequencer #(
    parameter int BIAS_CYCLES    = 450,
    parameter int SEARCH_TIMEOUT = 4000,
    parameter int CLOSE_CYCLES   = 64,
    parameter int LOCK_TIMEOUT   = 1500,
    parameter int TRIES          = 3
) (
    input  logic       clock,
    input  logic       reset_n,

    input  logic       run_enable,
    input  logic       override_enable,
    input  logic       commit,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       detector_lock,
    input  logic       detector_loss,

    output logic       bias_en,
    output logic       preset,
    output logic       pump_en,
    output logic       search_start,
    output logic       detector_enable,
    output logic       lock,
    output logic       lol,
    output logic       loss,
    output logic       cal_fail,
    output logic [2:0] state_code,
    output logic [1:0] tries
);

    typedef enum logic [2:0] {
        RESET  = 3'd0,
        BIAS   = 3'd1,
        SEARCH = 3'd2,
        CLOSED = 3'd3,
        LOCK   = 3'd4,
        TRACK  = 3'd5,
        STOP   = 3'd6
    } state_t;

    localparam int LONGEST     = SEARCH_TIMEOUT > LOCK_TIMEOUT ? SEARCH_TIMEOUT : LOCK_TIMEOUT;
    localparam int TIMER_WIDTH = $clog2(LONGEST + 1);
    localparam int AGE_WIDTH   = $clog2(LOCK_TIMEOUT + 1);

    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic [AGE_WIDTH-1:0]   lock_age;
    logic                   last_try;

    assign last_try = tries == 2'(TRIES);

    // ------------------------------------------------------------------------
    // State machine
    // ------------------------------------------------------------------------
    // A commit restarts from the search with a fresh count of tries, from any
    // state after the bias start. Only TRACK and STOP have no time-out: TRACK
    // leaves on a loss of lock, STOP on a commit, a disable or a reset.
    // A failed search ends its try as a time-out does, because a count taken
    // while the oscillator still moves can fail once and pass on the next try.
    logic   timed_out;
    logic   search_failed;
    logic   try_over;
    logic   first_try;
    logic   next_try;
    logic   held;
    state_t try_state;

    assign timed_out     = (state == SEARCH && !search_done && timer >= TIMER_WIDTH'(SEARCH_TIMEOUT - 1))
                        || (state == LOCK && !detector_lock && timer >= TIMER_WIDTH'(LOCK_TIMEOUT - 1));
    assign search_failed = state == SEARCH && search_done && search_fail;
    assign try_over      = timed_out || search_failed;
    assign first_try     = (commit && state != RESET && state != BIAS)
                        || (state == BIAS && timer == TIMER_WIDTH'(BIAS_CYCLES - 1));
    assign next_try      = try_over && !last_try;
    assign held      = lock_age == AGE_WIDTH'(LOCK_TIMEOUT - 1);

    // With the band override set there is no search, so a try starts at loop
    // closure.
    assign try_state = state_t'(override_enable ? CLOSED : SEARCH);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state        <= RESET;
            timer        <= '0;
            tries        <= '0;
            search_start <= 1'b0;
            lol          <= 1'b0;
            loss         <= 1'b0;
            cal_fail     <= 1'b0;
        end else begin
            search_start <= 1'b0;
            loss         <= 1'b0;
            lock_age     <= '0;
            if (timer != '1) timer <= timer + 1'b1;

            if (!run_enable) begin
                state    <= RESET;
                timer    <= '0;
                tries    <= '0;
                lol      <= 1'b0;
                cal_fail <= 1'b0;
            end else if (first_try || next_try) begin
                state        <= try_state;
                timer        <= '0;
                tries        <= first_try ? 2'd1 : tries + 1'b1;
                search_start <= !override_enable;
                cal_fail     <= 1'b0;
                if (first_try) lol <= 1'b0;
            end else if (try_over) begin
                state    <= STOP;
                cal_fail <= 1'b1;
            end else
                case (state)
                    RESET: begin
                        state <= BIAS;
                        timer <= '0;
                    end

                    SEARCH:
                        if (search_done) begin
                            state <= CLOSED;
                            timer <= '0;
                        end

                    CLOSED:
                        if (timer == TIMER_WIDTH'(CLOSE_CYCLES - 1)) begin
                            state <= LOCK;
                            timer <= '0;
                        end

                    LOCK:
                        if (detector_lock) begin
                            state <= TRACK;
                            lol   <= 1'b0;
                        end

                    // The try's time-out keeps running in TRACK. A lock lost
                    // before it has held for LOCK_TIMEOUT cycles in one piece
                    // returns to LOCK with the time-out still running, so a
                    // loop that only locks now and then still ends in a
                    // retry. A lock lost after that gets a fresh time-out and
                    // a fresh count of tries.
                    TRACK:
                        if (detector_loss || !detector_lock) begin
                            state <= LOCK;
                            lol   <= 1'b1;
                            loss  <= 1'b1;
                            if (held) timer <= '0;
                        end else if (held) begin
                            lock_age <= lock_age;
                            tries    <= 2'd1;
                        end else
                            lock_age <= lock_age + 1'b1;

                    default: ;
                endcase
        end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    // STOP holds vtune at vmid with the pump off and the band frozen.
    assign bias_en         = state != RESET;
    assign preset          = state == BIAS || state == SEARCH || state == STOP;
    assign pump_en         = state == CLOSED || state == LOCK || state == TRACK;
    assign detector_enable = state == LOCK || state == TRACK;
    assign lock            = state == TRACK;
    assign state_code      = state;

endmodule
