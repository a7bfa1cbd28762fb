// ----------------------------------------------------------------------------
// lockdet.sv: lock and loss-of-lock detection
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module lockdet #(
    parameter int WINDOW       = 64,
    parameter int LOCK_WINDOWS = 4,
    parameter int COUNT_WIDTH  = 12
) (
    input  logic                   clock,
    input  logic                   reset_n,
    input  logic                   enable,
    input  logic [COUNT_WIDTH-1:0] div_count,
    input  logic                   in_window,
    input  logic                   end_stuck,

    output logic                   lock,
    output logic                   loss
);

    localparam int WINDOW_WIDTH = $clog2(WINDOW);
    localparam int GOOD_WIDTH   = $clog2(LOCK_WINDOWS + 1);

    // ------------------------------------------------------------------------
    // Windows, falling edge
    // ------------------------------------------------------------------------
    // Windows open and close on the falling edge. In lock the modulator moves
    // each divider edge by up to half a nanosecond around the rising edge, and
    // a window closed there would count 63 or 65 in about half the windows.
    logic [WINDOW_WIDTH-1:0] position;
    logic [COUNT_WIDTH-1:0]  window_start;
    logic [COUNT_WIDTH-1:0]  window_edges;
    logic                    window_end;
    logic                    equal;

    assign window_edges = div_count - window_start;

    always_ff @(negedge clock or negedge reset_n)
        if (!reset_n) begin
            position     <= '0;
            window_start <= '0;
            window_end   <= 1'b0;
            equal        <= 1'b0;
        end else begin
            position   <= position + 1'b1;
            window_end <= 1'b0;
            if (position == WINDOW_WIDTH'(WINDOW - 1)) begin
                position     <= '0;
                window_start <= div_count;
                window_end   <= 1'b1;
                equal        <= window_edges == COUNT_WIDTH'(WINDOW);
            end
        end

    // ------------------------------------------------------------------------
    // Decision, rising edge
    // ------------------------------------------------------------------------
    // window_end lasts one full period from a falling edge, so exactly one
    // rising edge sees it. The first window after enable is partial and only
    // arms the detector.
    logic                  armed;
    logic                  in_window_all;
    logic [GOOD_WIDTH-1:0] good;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            armed      <= 1'b0;
            in_window_all <= 1'b1;
            good       <= '0;
            lock       <= 1'b0;
            loss       <= 1'b0;
        end else if (!enable) begin
            armed      <= 1'b0;
            in_window_all <= 1'b1;
            good       <= '0;
            lock       <= 1'b0;
            loss       <= 1'b0;
        end else begin
            loss       <= 1'b0;
            in_window_all <= in_window_all && in_window;

            if (lock && (end_stuck || (window_end && armed && !equal))) begin
                lock <= 1'b0;
                loss <= 1'b1;
                good <= '0;
            end else if (window_end && armed) begin
                if (equal && in_window_all && in_window) begin
                    if (good == GOOD_WIDTH'(LOCK_WINDOWS - 1)) lock <= 1'b1;
                    if (good != GOOD_WIDTH'(LOCK_WINDOWS))     good <= good + 1'b1;
                end else
                    good <= '0;
            end

            if (window_end) begin
                armed      <= 1'b1;
                in_window_all <= 1'b1;
            end
        end

endmodule
