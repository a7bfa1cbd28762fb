// ----------------------------------------------------------------------------
// lanepll_logic_cosim.sv: lanepll logic in d_cosim vectors
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

// The parameters are plain integers so that Verilator's -G values, which
// are 32 bits wide, pass -Wall without a width warning.
// The pump-code table (three bits a band, band 0 in the lowest bits) comes
// in two halves of eight bands, each within 32 bits.
module lanepll_logic_cosim #(
    parameter int N_INT_RESET    = 26,
    parameter int FRACTION_RESET = 11184811,
    parameter int ICP_LOW_RESET  = 'o44444444,
    parameter int ICP_HIGH_RESET = 'o44444444
) (
    input  logic [4:0]  port_in,
    output logic [16:0] port_out
);

    // d_cosim maps one vector each way, MSB first:
    // port_in  = {ref_clk, div_clk, reset_n, above_hi, above_lo}
    // port_out = {cal_fail, lol, lock, preset, pump_en, bias_en, icp, band, p}
    logic [23:0] unused_rdata;
    logic [3:0] p;
    logic [3:0] band;
    logic [2:0] icp;
    logic       bias_en, pump_en, preset, lock, lol, cal_fail;

    lanepll_logic #(
        .N_INT_RESET    (5'(N_INT_RESET)),
        .FRACTION_RESET (24'(FRACTION_RESET)),
        .ICP_RESET      ({24'(ICP_HIGH_RESET), 24'(ICP_LOW_RESET)})
    ) logic_top (
        .ref_clk   (port_in[4]),
        .div_clk   (port_in[3]),
        .reset_n   (port_in[2]),
        .above_hi  (port_in[1]),
        .above_lo  (port_in[0]),
        .reg_addr  (4'd0),
        .reg_wdata (24'd0),
        .reg_we    (1'b0),
        .reg_rdata (unused_rdata),
        .p         (p),
        .band      (band),
        .bias_en   (bias_en),
        .pump_en   (pump_en),
        .preset    (preset),
        .icp       (icp),
        .lock      (lock),
        .lol       (lol),
        .cal_fail  (cal_fail)
    );

    assign port_out = {cal_fail, lol, lock, preset, pump_en, bias_en, icp, band, p};

endmodule
