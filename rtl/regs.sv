// ----------------------------------------------------------------------------
// regs.sv: register bus, divider ratio and status
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module regs #(
    parameter logic [4:0]  N_INT_RESET    = 5'd26,
    parameter logic [23:0] FRACTION_RESET = 24'd11184811,
    parameter logic [47:0] ICP_RESET      = {16{3'd4}},
    parameter logic [7:0]  CONTROL_RESET  = 8'h03
) (
    input  logic        clock,
    input  logic        reset_n,

    input  logic [3:0]  addr,
    input  logic [23:0] wdata,
    input  logic        we,
    output logic [23:0] rdata,

    output logic [4:0]  n_int,
    output logic [23:0] fraction,
    output logic        commit,
    output logic        run_enable,
    output logic        tracker_enable,
    output logic        override_enable,
    output logic [3:0]  override_band,
    output logic [47:0] icp_table,

    input  logic        lock,
    input  logic        lol,
    input  logic        loss,
    input  logic        cal_fail,
    input  logic [3:0]  band,
    input  logic [2:0]  state,
    input  logic [1:0]  tries
);

    // ------------------------------------------------------------------------
    // Address map
    // ------------------------------------------------------------------------
    localparam logic [3:0] N_INT_SHADOW    = 4'h0;
    localparam logic [3:0] FRACTION_SHADOW = 4'h1;
    localparam logic [3:0] COMMIT          = 4'h2;
    localparam logic [3:0] FRACTION_ACTIVE = 4'h3;
    localparam logic [3:0] CONTROL         = 4'h4;
    localparam logic [3:0] ICP_LOW         = 4'h5;
    localparam logic [3:0] ICP_HIGH        = 4'h6;
    localparam logic [3:0] STATUS          = 4'h7;

    logic [4:0]  n_int_shadow;
    logic [23:0] fraction_shadow;
    logic [7:0]  control;
    logic [23:0] icp_low;
    logic [23:0] icp_high;
    logic        lol_sticky;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------
    // The shadow pair reaches the modulator only through a commit write, so
    // the loop never runs on a half-written ratio.
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            n_int_shadow    <= N_INT_RESET;
            fraction_shadow <= FRACTION_RESET;
            n_int           <= N_INT_RESET;
            fraction        <= FRACTION_RESET;
            commit          <= 1'b0;
            control         <= CONTROL_RESET;
            icp_low         <= ICP_RESET[23:0];
            icp_high        <= ICP_RESET[47:24];
        end else begin
            commit <= 1'b0;
            if (we)
                case (addr)
                    N_INT_SHADOW:    n_int_shadow    <= wdata[4:0];
                    FRACTION_SHADOW: fraction_shadow <= wdata;
                    COMMIT:
                        if (wdata[0]) begin
                            n_int    <= n_int_shadow;
                            fraction <= fraction_shadow;
                            commit   <= 1'b1;
                        end
                    CONTROL:         control         <= wdata[7:0];
                    ICP_LOW:         icp_low         <= wdata;
                    ICP_HIGH:        icp_high        <= wdata;
                    default: ;
                endcase
        end

    // ------------------------------------------------------------------------
    // Sticky loss of lock
    // ------------------------------------------------------------------------
    // Set by every loss and cleared by writing 1 to STATUS[3]. A loss in the
    // cycle of the clearing write keeps the bit set, so no loss goes unseen.
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            lol_sticky <= 1'b0;
        else if (loss)
            lol_sticky <= 1'b1;
        else if (we && addr == STATUS && wdata[3])
            lol_sticky <= 1'b0;

    assign run_enable      = control[0];
    assign tracker_enable  = control[1];
    assign override_enable = control[2];
    assign override_band   = control[7:4];
    assign icp_table       = {icp_high, icp_low};

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------
    always_comb
        case (addr)
            N_INT_SHADOW:    rdata = {19'd0, n_int_shadow};
            FRACTION_SHADOW: rdata = fraction_shadow;
            COMMIT:          rdata = {19'd0, n_int};
            FRACTION_ACTIVE: rdata = fraction;
            CONTROL:         rdata = {16'd0, control};
            ICP_LOW:         rdata = icp_low;
            ICP_HIGH:        rdata = icp_high;
            STATUS:          rdata = {11'd0, tries, state, band, lol_sticky, cal_fail, lol, lock};
            default:         rdata = '0;
        endcase

endmodule
