// ----------------------------------------------------------------------------
// div_count.sv: Gray counter of divider edges
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module div_count #(
    parameter int WIDTH = 12
) (
    input  logic             div_clk,
    input  logic             reset_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    assign binary_next = binary + 1'b1;

    always_ff @(posedge div_clk or negedge reset_n)
        if (!reset_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end

endmodule
