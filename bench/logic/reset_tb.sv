// ----------------------------------------------------------------------------
// reset_tb.sv: unknown outputs of the logic top after reset
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module reset_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    localparam real REF_HALF   = 3333.333;
    localparam real DIV_HALF   = 3875.0;
    localparam int  HELD       = 8;
    localparam int  RUN        = 40;

    logic        ref_clk  = 1'b0;
    logic        div_clk  = 1'b0;
    logic        reset_n  = 1'b0;
    logic        above_hi = 1'b0;
    logic        above_lo = 1'b1;
    logic [3:0]  reg_addr = 4'h7;
    logic [23:0] reg_wdata = '0;
    logic        reg_we   = 1'b0;

    logic [23:0] reg_rdata;
    logic [3:0]  p, band;
    logic [2:0]  icp;
    logic        bias_en, pump_en, preset, lock, lol, cal_fail;

    int unknowns = 0;
    int checks   = 0;

    lanepll_logic dut (.*);

    always #(REF_HALF) ref_clk = ~ref_clk;
    always #(DIV_HALF) div_clk = ~div_clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    // One $isunknown call a signal, because Icarus has flagged known
    // concatenations as unknown.
    task automatic sample(input string when);
        check(when, "reg_rdata", $isunknown(reg_rdata));
        check(when, "p",         $isunknown(p));
        check(when, "band",      $isunknown(band));
        check(when, "icp",       $isunknown(icp));
        check(when, "bias_en",   $isunknown(bias_en));
        check(when, "pump_en",   $isunknown(pump_en));
        check(when, "preset",    $isunknown(preset));
        check(when, "lock",      $isunknown(lock));
        check(when, "lol",       $isunknown(lol));
        check(when, "cal_fail",  $isunknown(cal_fail));
    endtask

    task automatic check(input string when, input string name, input logic unknown);
        checks++;
        if (unknown) begin
            unknowns++;
            $display("unknown %s %s", name, when);
        end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    // Sampled on the falling edge in reset, then after release on both edges
    initial begin
        repeat (2) @(negedge ref_clk);
        #1;
        sample("in reset, after two reference edges");
        repeat (HELD) @(negedge ref_clk);
        #1;
        sample("in reset");

        @(posedge ref_clk);
        #1000 reset_n = 1'b1;
        for (int cycle = 0; cycle < RUN; cycle++) begin
            @(posedge ref_clk);
            #1;
            sample($sformatf("after release, rising edge %0d", cycle));
            @(negedge ref_clk);
            #1;
            sample($sformatf("after release, falling edge %0d", cycle));
        end

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
