// -----------------------------------------------------------------------------
// settle_model.v: product logic with the behavioural blocks, one library
// -----------------------------------------------------------------------------
// ngspice crashes with two Verilated libraries in one run (both export the
// same Vlng symbols), so the logic and the blocks that are still behavioural
// are built into this one model. SWAP tells which blocks are on transistors
// in the deck: 1 quantizer, 2 and the interpolator, 3 and the retimer,
// 4 and the divider. Their signals come back through the *_ext inputs.
`timescale 1fs/1fs

module settle_model #(
    parameter int unsigned N_INT           = 16,
    parameter int unsigned N_FRAC          = 0,
    parameter int unsigned BAND_PRESET     = 8,
    parameter int unsigned FINE_PRESET     = 32768,
    parameter int unsigned PHASE_PRESET    = 0,
    parameter int unsigned GEAR_PRESET     = 3,
    parameter int unsigned NORM            = 256,
    parameter int unsigned LOCK_WINDOW     = 8,
    parameter int unsigned SWAP            = 0,
    parameter integer      DIV_DELAY_FS    = 20000,
    parameter integer      X_DELAY_FS      = 20000,
    parameter integer      INTERP_DELAY_FS = 30000
) (
    input  wire [5:0]  in_vec,
    output wire [29:0] out_vec
);
    wire c0      = in_vec[5];
    wire ref_clk = in_vec[4];
    wire rst     = in_vec[3];
    wire d_ext   = in_vec[2];
    wire x0_ext  = in_vec[1];
    wire div_ext = in_vec[0];

    wire [4:0]  modulus;
    wire [5:0]  code;
    wire [14:0] therm;
    wire [5:0]  binary;
    wire [8:0]  blocks;

    wire ck_div = (SWAP >= 3) ? x0_ext : blocks[8];
    wire d      = (SWAP >= 1) ? d_ext : blocks[7];

    blocks_model #(
        .N_INT           (N_INT),
        .DIV_DELAY_FS    (DIV_DELAY_FS),
        .X_DELAY_FS      (X_DELAY_FS),
        .INTERP_DELAY_FS (INTERP_DELAY_FS),
        .REPORT          (SWAP < 2 ? 1 : 0)
    ) analog_blocks (
        .in_vec  ({c0, ref_clk, rst, modulus, code}),
        .out_vec (blocks)
    );

    /* verilator lint_off PINCONNECTEMPTY */
    quadclock_logic #(
        .N_INT        (N_INT),
        .N_FRAC       (N_FRAC),
        .BAND_PRESET  (BAND_PRESET),
        .FINE_PRESET  (FINE_PRESET),
        .PHASE_PRESET (PHASE_PRESET),
        .GEAR_PRESET  (GEAR_PRESET),
        .NORM         (NORM),
        .LOCK_WINDOW  (LOCK_WINDOW)
    ) logic_core (
        .ck_div      (ck_div),
        .d           (d),
        .rst         (rst),
        .hold        (1'b0),
        .modulus     (modulus),
        .code        (code),
        .therm       (therm),
        .binary      (binary),
        .band        (),
        .gear        (),
        .lock        (),
        .range_error ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // integer fine code for the behavioural oscillator
    reg [9:0] fine;
    integer index;
    always @* begin
        fine = {4'd0, binary};
        for (index = 0; index < 15; index = index + 1)
            fine = fine + (therm[index] ? 10'd64 : 10'd0);
    end

    // edges at the quantizer's inputs, from whichever interpolator is in use
    always @(posedge div_ext)
        if (SWAP >= 2)
            $display("edge div %0t", $realtime);
    always @(posedge ref_clk)
        if (SWAP >= 2)
            $display("edge ref %0t", $realtime);

    assign out_vec = {blocks, modulus, code, fine};
endmodule
