// ----------------------------------------------------------------------------
// loop_logic.sv: logic top for the loop simulations
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module loop_logic (
    input  logic [1:0] port_in,
    output logic [3:0] port_out
);

    // d_cosim maps one input and one output vector, MSB first:
    // port_in = {ref, reset_n}, port_out = P[3:0] = N_k - 16.

    // ------------------------------------------------------------------------
    // Reset value of N
    // ------------------------------------------------------------------------
    localparam logic [4:0]  N_INT    = 5'd26;
    localparam logic [23:0] FRACTION = 24'd11184811;   // round(2/3 * 2^24)

    logic       ref_clock;
    logic       reset_n;
    logic [4:0] modulus;

    assign ref_clock = port_in[1];
    assign reset_n   = port_in[0];

    // ------------------------------------------------------------------------
    // Modulator
    // ------------------------------------------------------------------------
    mash modulator (
        .clock    (ref_clock),
        .reset_n  (reset_n),
        .n_int    (N_INT),
        .fraction (FRACTION),
        .offset   (),
        .modulus  (modulus)
    );

    // Moduli 16 to 31 have bit 4 set, so P is the low nibble.
    assign port_out = modulus[3:0];

endmodule
