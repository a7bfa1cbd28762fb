// ----------------------------------------------------------------------------
// behav_div.sv: behavioural multi-modulus divider and its counter
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

// ----------------------------------------------------------------------------
// Counter alone, for a d_cosim instance of its own
// ----------------------------------------------------------------------------
// d_cosim maps one input and one output vector, MSB first:
// port_in = {vco, reset_n, P[3:0]}, port_out = div.
//
// LATENCY counts the output edges between the edge that retimes P and the
// edge that starts the cycle using it. The default of 1 is the rule of the
// transistor divider, where a value retimed on one output edge sets the cycle
// that starts at the next one. It shares the file of the divider that the RTL
// tests take, so its name does not follow the file's.
// verilator lint_off DECLFILENAME
module divider_counter #(
    parameter int LATENCY = 1
) (
    input  logic [5:0] port_in,
    output logic [0:0] port_out
);

    // Restart from the modulator's reset value of N
    localparam logic [4:0] N_INT  = 5'd26;
    localparam int         STAGES = LATENCY > 0 ? LATENCY : 1;

    logic       vco_clock;
    logic       reset_n;
    logic [3:0] p;

    assign vco_clock = port_in[5];
    assign reset_n   = port_in[4];
    assign p         = port_in[3:0];

    logic [3:0] retimed [STAGES];
    logic [4:0] in_force;
    logic [4:0] next_modulus;
    logic [4:0] count;
    logic       div;

    assign next_modulus = LATENCY > 0 ? {1'b1, retimed[STAGES-1]} : {1'b1, p};

    // The output edge is the register update on the VCO edge that completes
    // the count, with no delay, because the d_cosim delay and the bridge after
    // it carry the delay of the divider. The output falls two VCO periods
    // later, and only its rising edge is used. d_cosim replays an analog
    // step's inputs once the step is accepted; when two of them each change
    // outputs, the second output call marks the outputs that the first one
    // changed as unchanged, and that change never reaches its node. A fall at
    // half the cycle lands near lock within a few picoseconds of the
    // reference's falling edge, and so hid the modulator's update of P in the
    // same step from the record (the count itself was right).
    always_ff @(posedge vco_clock or negedge reset_n)
        if (!reset_n) begin
            foreach (retimed[stage]) retimed[stage] <= N_INT[3:0];
            in_force <= N_INT;
            count    <= '0;
            div      <= 1'b0;
        end else if (count == in_force - 5'd1) begin
            retimed[0] <= p;
            for (int stage = 1; stage < STAGES; stage++)
                retimed[stage] <= retimed[stage-1];
            in_force <= next_modulus;
            count    <= '0;
            div      <= 1'b1;
        end else begin
            count <= count + 5'd1;
            if (count == 5'd1)
                div <= 1'b0;
        end

    assign port_out = div;

endmodule
// verilator lint_on DECLFILENAME

// ----------------------------------------------------------------------------
// Counter with its modulator, for the RTL tests
// ----------------------------------------------------------------------------
// port_in = {vco, ref, reset_n}, port_out = {div, P[3:0]}.
module behav_div #(
    parameter int LATENCY = 1
) (
    input  logic [2:0] port_in,
    output logic [4:0] port_out
);

    logic [3:0] p;
    logic [0:0] div;

    loop_logic modulator (
        .port_in  (port_in[1:0]),
        .port_out (p)
    );

    divider_counter #(.LATENCY(LATENCY)) counter (
        .port_in  ({port_in[2], port_in[0], p}),
        .port_out (div)
    );

    assign port_out = {div, p};

endmodule
