// ----------------------------------------------------------------------------
// behav_div_tb.sv: self-checking testbench of the behavioural divider
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module behav_div_tb #(
    parameter int LATENCY = 1
);

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    // 4 GHz against 150 MHz, so f_vco / f_ref = 26 2/3
    localparam real VCO_HALF   = 125.0;
    localparam real REF_HALF   = 3333.333;
    localparam int  CYCLES     = 30000;
    localparam int  SETTLE     = 16;
    localparam real MEAN_LIMIT = 1.0e-4;

    logic       vco_clock = 1'b0;
    logic       ref_clock = 1'b0;
    logic       reset_n   = 1'b0;
    logic       div;
    logic [3:0] p;
    bit         running   = 1'b0;

    behav_div #(.LATENCY(LATENCY)) dut (
        .port_in  ({vco_clock, ref_clock, reset_n}),
        .port_out ({div, p})
    );

    always #(VCO_HALF) vco_clock = ~vco_clock;
    always #(REF_HALF) ref_clock = ~ref_clock;

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------
    realtime last_vco_edge;
    int      vco_edges      = 0;
    int      edges_in_cycle = 0;
    int      div_edges      = 0;
    int      div_per_ref    = 0;
    int      ref_edges      = 0;
    int      failures       = 0;
    int      sampled [$];
    longint  total_vco      = 0;

    always @(posedge vco_clock) begin
        last_vco_edge = $realtime;
        if (running) begin
            vco_edges++;
            edges_in_cycle++;
        end
    end

    // Cycle k runs from output edge k to k + 1 and must hold 16 + P as
    // sampled at output edge k - LATENCY, or the reset modulus before that.
    always @(posedge div) begin
        int expected;

        if ($realtime != last_vco_edge) begin
            $display("FAIL div edge %0d at %.3f ps, VCO edge at %.3f ps", div_edges + 1, $realtime, last_vco_edge);
            failures++;
        end

        expected = div_edges - LATENCY >= 1 ? 16 + sampled[div_edges - LATENCY - 1] : 26;
        if (edges_in_cycle != expected) begin
            $display("FAIL cycle %0d holds %0d VCO cycles, modulus in force %0d", div_edges, edges_in_cycle, expected);
            failures++;
        end

        if (div_edges > SETTLE) total_vco += edges_in_cycle;
        sampled.push_back(int'(p));
        edges_in_cycle = 0;
        div_edges++;
        div_per_ref++;
    end

    // The output falls two VCO periods after it rises, away from the
    // reference's falling edge near lock.
    realtime div_rise;
    always @(posedge div) div_rise = $realtime;
    always @(negedge div) if (running && div_edges > 0) begin
        if ($realtime - div_rise != 4 * VCO_HALF) begin
            $display("FAIL div high for %.3f ps after edge %0d", $realtime - div_rise, div_edges);
            failures++;
        end
    end

    // Exactly one divider edge between falling reference edges, so no
    // modulator output is skipped or used twice.
    always @(negedge ref_clock) if (running) begin
        ref_edges++;
        if (ref_edges > SETTLE && div_per_ref != 1) begin
            $display("FAIL %0d divider edges in reference cycle %0d", div_per_ref, ref_edges);
            failures++;
        end
        div_per_ref = 0;
    end

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        real mean;

        repeat (4) @(posedge ref_clock);
        if ($isunknown(div) || $isunknown(p) || div || p != 4'd10) begin
            $display("FAIL div = %b, P = %b in reset", div, p);
            failures++;
        end
        #1000;
        reset_n = 1'b1;
        running = 1'b1;

        wait (div_edges == SETTLE + 1 + CYCLES);

        mean = real'(total_vco) / CYCLES;
        $display("latency %0d  cycles %0d  mean modulus %.7f", LATENCY, CYCLES, mean);
        if (mean - 80.0 / 3.0 > MEAN_LIMIT || 80.0 / 3.0 - mean > MEAN_LIMIT) begin
            $display("FAIL mean modulus %.7f", mean);
            failures++;
        end

        if (failures == 0) $display("PASS behav_div_tb");
        else               $display("FAIL behav_div_tb: %0d failures", failures);
        $finish;
    end

endmodule
