// ----------------------------------------------------------------------------
// status_tb.sv: search retries and the sticky loss-of-lock bit
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module status_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    // Short waits keep the run small; the retry rule does not depend on them.
    localparam real HALF           = 3333.333;
    localparam int  BIAS_CYCLES    = 4;
    localparam int  SEARCH_TIMEOUT = 40;
    localparam int  LOCK_TIMEOUT   = 30;
    localparam logic [3:0] STATUS  = 4'h7;

    logic        clock   = 1'b0;
    logic        reset_n = 1'b0;
    logic        commit  = 1'b0;
    logic        search_done   = 1'b0;
    logic        search_fail   = 1'b0;
    logic        detector_lock = 1'b0;
    logic        detector_loss = 1'b0;

    logic        bias_en, preset, pump_en, search_start, detector_enable, lock, lol, loss, cal_fail;
    logic [2:0]  state_code;
    logic [1:0]  tries;

    logic [3:0]  addr  = STATUS;
    logic [23:0] wdata = '0;
    logic        we    = 1'b0;
    logic [23:0] rdata;
    logic        sticky_loss = 1'b0;

    int failures = 0;

    always #(HALF) clock = ~clock;

    sequencer #(
        .BIAS_CYCLES    (BIAS_CYCLES),
        .SEARCH_TIMEOUT (SEARCH_TIMEOUT),
        .LOCK_TIMEOUT   (LOCK_TIMEOUT)
    ) control (
        .clock           (clock),
        .reset_n         (reset_n),
        .run_enable      (1'b1),
        .override_enable (1'b0),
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

    // The register block also takes a loss from the testbench, so that one
    // can be placed in the cycle of a clearing write.
    regs registers (
        .clock           (clock),
        .reset_n         (reset_n),
        .addr            (addr),
        .wdata           (wdata),
        .we              (we),
        .rdata           (rdata),
        .n_int           (),
        .fraction        (),
        .commit          (),
        .run_enable      (),
        .tracker_enable  (),
        .override_enable (),
        .override_band   (),
        .icp_table       (),
        .lock            (lock),
        .lol             (lol),
        .loss            (loss || sticky_loss),
        .cal_fail        (cal_fail),
        .band            (4'd0),
        .state           (state_code),
        .tries           (tries)
    );

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------
    task automatic expect_that(input string what, input logic good);
        if (!good) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clock);
        #1;
    endtask

    // One search that ends after a few cycles, with or without a failure
    task automatic search(input logic failed);
        int waited = 0;
        while (state_code != 3'd2 && waited < 200) begin
            cycles(1);
            waited++;
        end
        expect_that("a search to end", state_code == 3'd2);
        cycles(6);
        @(negedge clock);
        search_done = 1'b1;
        search_fail = failed;
        @(negedge clock);
        search_done = 1'b0;
        search_fail = 1'b0;
        #1;
    endtask

    task automatic write(input logic [3:0] where, input logic [23:0] value, input logic with_loss);
        @(negedge clock);
        addr        = where;
        wdata       = value;
        we          = 1'b1;
        sticky_loss = with_loss;
        @(negedge clock);
        addr        = STATUS;
        we          = 1'b0;
        sticky_loss = 1'b0;
        #1;
    endtask

    function automatic logic sticky();
        return rdata[3];
    endfunction

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        cycles(3);
        reset_n = 1'b1;

        // Two failed searches and a good one: no cal_fail, closure on try 3
        search(1'b1);
        cycles(2);
        expect_that("second try after a failed search", state_code == 3'd2 && tries == 2'd2 && !cal_fail);
        search(1'b1);
        cycles(2);
        expect_that("third try after a failed search", state_code == 3'd2 && tries == 2'd3 && !cal_fail);
        search(1'b0);
        cycles(2);
        expect_that("closure after a good third search", state_code == 3'd3 && !cal_fail);

        // A commit gives fresh tries; three failed searches stop with cal_fail
        @(negedge clock);
        commit = 1'b1;
        @(negedge clock);
        commit = 1'b0;
        repeat (3) search(1'b1);
        cycles(2);
        expect_that("stop after three failed searches", state_code == 3'd6 && cal_fail && tries == 2'd3);
        cycles(3 * SEARCH_TIMEOUT);
        expect_that("stop held", state_code == 3'd6 && cal_fail);

        // Sticky bit: set by the sequencer's loss in TRACK, kept through relock
        @(negedge clock);
        commit = 1'b1;
        @(negedge clock);
        commit = 1'b0;
        search(1'b0);
        @(negedge clock);
        detector_lock = 1'b1;
        cycles(80);
        expect_that("track", lock && !sticky());
        @(negedge clock);
        detector_loss = 1'b1;
        detector_lock = 1'b0;
        @(negedge clock);
        detector_loss = 1'b0;
        cycles(2);
        expect_that("set by a loss", lol && sticky());
        @(negedge clock);
        detector_lock = 1'b1;
        cycles(4);
        expect_that("kept after relock", lock && !lol && sticky());

        write(STATUS, 24'hfffff7, 1'b0);
        expect_that("kept by a write of 0 to bit 3", sticky());
        write(STATUS, 24'h000008, 1'b0);
        expect_that("cleared by a write of 1 to bit 3", !sticky());
        write(STATUS, 24'h000008, 1'b0);
        write(4'h4, 24'h000003, 1'b0);
        cycles(10);
        expect_that("clear after writes with no loss", !sticky());

        // A loss in the cycle of the clearing write wins
        write(STATUS, 24'h000008, 1'b1);
        expect_that("set by a loss during the clearing write", sticky());
        write(STATUS, 24'h000008, 1'b0);
        expect_that("cleared again", !sticky());

        if (failures == 0) $display("PASS status_tb");
        $finish;
    end

endmodule
