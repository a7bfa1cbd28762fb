// ----------------------------------------------------------------------------
// sync_gray.sv: Gray-coded count synchroniser, falling edge
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module sync_gray #(
    parameter int WIDTH = 12
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

    // Both stages take the falling edge. In lock the divider edges sit near
    // the rising edge, so the first stage samples a settled count and the
    // count windows close half a period from the compared edge.
    logic [WIDTH-1:0] stage1, stage2;
    logic [WIDTH-1:0] decoded;

    always_ff @(negedge clock or negedge reset_n)
        if (!reset_n) begin
            stage1 <= '0;
            stage2 <= '0;
        end else begin
            stage1 <= gray;
            stage2 <= stage1;
        end

    // ------------------------------------------------------------------------
    // Gray to binary
    // ------------------------------------------------------------------------
    // The decode is an XOR chain as long as the count, so it is registered
    // before the rising-edge logic reads it half a period later.
    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : gray_to_binary
        assign decoded[bit_index] = ^stage2[WIDTH-1:bit_index];
    end

    always_ff @(negedge clock or negedge reset_n)
        if (!reset_n) count <= '0;
        else          count <= decoded;

endmodule
