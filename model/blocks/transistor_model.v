// -----------------------------------------------------------------------------
// transistor_model.v: product logic and the bench's reference, one library
// -----------------------------------------------------------------------------
// The reference starts on the first interpolator edge after the divider is
// released, REF_OFFSET_FS later, and then runs at 250 MHz. Placing it in the
// run itself saves a first run that would only find that edge.
`timescale 1fs/1fs

module transistor_model #(
    parameter int unsigned N_INT         = 16,
    parameter int unsigned N_FRAC        = 0,
    parameter int unsigned BAND_PRESET   = 8,
    parameter int unsigned FINE_PRESET   = 32768,
    parameter int unsigned PHASE_PRESET  = 0,
    parameter int unsigned GEAR_PRESET   = 3,
    parameter int unsigned NORM          = 256,
    parameter int unsigned LOCK_WINDOW   = 8,
    parameter integer      REF_OFFSET_FS = 0,
    parameter integer      REF_HALF_FS   = 2000000
) (
    input  wire [3:0]  in_vec,
    output wire [31:0] out_vec,
    output reg         ref_out
);
    wire ck_div    = in_vec[3];
    wire d         = in_vec[2];
    wire rst       = in_vec[1];
    wire div_sense = in_vec[0];

    wire [4:0]  modulus;
    wire [5:0]  code;
    wire [14:0] therm;
    wire [5:0]  binary;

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

    assign out_vec = {modulus, code, therm, binary};

    // bench reference
    reg started = 1'b0;
    initial ref_out = 1'b0;
    always @(posedge div_sense) begin
        if (!started && !rst) begin
            started = 1'b1;
            fork begin
                #(REF_OFFSET_FS);
                forever begin
                    ref_out = 1'b1;
                    #(REF_HALF_FS);
                    ref_out = 1'b0;
                    #(REF_HALF_FS);
                end
            end join_none
        end
    end
endmodule
