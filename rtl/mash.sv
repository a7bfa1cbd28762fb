// ----------------------------------------------------------------------------
// mash.sv: pipelined MASH 1-1-1 with LSB dither
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module mash #(
    parameter int          WIDTH          = 24,
    parameter logic [4:0]  RESET_MODULUS  = 5'd26,
    parameter logic [22:0] DITHER_SEED    = 23'h2b5c3d
) (
    input  logic              clock,
    input  logic              reset_n,
    input  logic [4:0]        n_int,
    input  logic [WIDTH-1:0]  fraction,
    output logic signed [3:0] offset,
    output logic [4:0]        modulus
);

    // Every register below takes the falling edge, half a reference period
    // away from the edge that the phase detector compares.

    // ------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------
    logic [1:0] release_sync;
    logic       run;

    always_ff @(negedge clock or negedge reset_n)
        if (!reset_n) release_sync <= 2'b00;
        else          release_sync <= {release_sync[0], 1'b1};

    assign run = release_sync[1];

    // ------------------------------------------------------------------------
    // Dither
    // ------------------------------------------------------------------------
    // x^23 + x^18 + 1, maximal length
    logic [22:0] lfsr;

    always_ff @(negedge clock or negedge reset_n)
        if (!reset_n)  lfsr <= DITHER_SEED;
        else if (run)  lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};

    // ------------------------------------------------------------------------
    // Accumulators
    // ------------------------------------------------------------------------
    // Each stage adds the registered residue of the stage before it, so the
    // carries of stages 2 and 3 come one and two cycles late.
    logic [WIDTH-1:0] sum1, sum2, sum3;
    logic             carry1, carry2, carry3;
    logic [WIDTH:0]   next1, next2, next3;

    assign next1 = {1'b0, sum1} + {1'b0, fraction} + {{WIDTH{1'b0}}, lfsr[22]};
    assign next2 = {1'b0, sum2} + {1'b0, sum1};
    assign next3 = {1'b0, sum3} + {1'b0, sum2};

    always_ff @(negedge clock or negedge reset_n)
        if (!reset_n) begin
            {carry1, sum1} <= '0;
            {carry2, sum2} <= '0;
            {carry3, sum3} <= '0;
        end else if (run) begin
            {carry1, sum1} <= next1;
            {carry2, sum2} <= next2;
            {carry3, sum3} <= next3;
        end

    // ------------------------------------------------------------------------
    // Delay matching and differentiators
    // ------------------------------------------------------------------------
    // y = c1 z^-2 + c2 z^-1 (1 - z^-1) + c3 (1 - z^-1)^2
    logic [1:0] carry1_late;
    logic [1:0] carry2_late;
    logic [1:0] carry3_late;
    logic signed [3:0] shaped;

    always_ff @(negedge clock or negedge reset_n)
        if (!reset_n) begin
            carry1_late <= '0;
            carry2_late <= '0;
            carry3_late <= '0;
        end else if (run) begin
            carry1_late <= {carry1_late[0], carry1};
            carry2_late <= {carry2_late[0], carry2};
            carry3_late <= {carry3_late[0], carry3};
        end

    assign shaped = $signed({3'b000, carry1_late[1]})
                  + $signed({3'b000, carry2_late[0]})
                  - $signed({3'b000, carry2_late[1]})
                  + $signed({3'b000, carry3})
                  - $signed({2'b00, carry3_late[0], 1'b0})
                  + $signed({3'b000, carry3_late[1]});

    // ------------------------------------------------------------------------
    // Output
    // ------------------------------------------------------------------------
    always_ff @(negedge clock or negedge reset_n)
        if (!reset_n) begin
            offset  <= '0;
            modulus <= RESET_MODULUS;
        end else if (run) begin
            offset  <= shaped;
            modulus <= n_int + {shaped[3], shaped};
        end

endmodule
