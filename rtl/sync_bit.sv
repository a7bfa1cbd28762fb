// ----------------------------------------------------------------------------
// sync_bit.sv: two-flop synchroniser for one level
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module sync_bit (
    input  logic clock,
    input  logic reset_n,
    input  logic in,
    output logic out
);

    logic [1:0] stages;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) stages <= 2'b00;
        else          stages <= {stages[0], in};

    assign out = stages[1];

endmodule
