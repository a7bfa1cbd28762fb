// ----------------------------------------------------------------------------
// sync_reset.sv: reset release synchroniser
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module sync_reset (
    input  logic clock,
    input  logic reset_n,
    output logic reset_sync_n
);

    logic [1:0] stages;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) stages <= 2'b00;
        else          stages <= {stages[0], 1'b1};

    assign reset_sync_n = stages[1];

endmodule
