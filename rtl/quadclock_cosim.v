// ------------------------------------------------------------
// quadclock_cosim.v: d_cosim wrapper with one vector each way
// ------------------------------------------------------------
// The d_cosim shim maps list position k of a vector to bit (msb - k), so both
// lists run from the top bit down. The deck generator copies this instance:
//
//   Alogic [ck_div_d d_d rst_d]
//   + [m4 m3 m2 m1 m0 q1 q0 w3 w2 w1 w0
//   +  t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
//   +  b5 b4 b3 b2 b1 b0] quadclock_logic_model
//   .model quadclock_logic_model d_cosim simulation="./quadclock_cosim.so" delay=50p
//
// Vectors wider than 32 bits break the shim's (1 << bit) on an int, and a
// second vector is left out because Verilator may reorder ports.
module quadclock_cosim #(
    parameter int unsigned N_INT        = 16,
    parameter int unsigned N_FRAC       = 0,
    parameter int unsigned BAND_PRESET  = 8,
    parameter int unsigned FINE_PRESET  = 32768,
    parameter int unsigned PHASE_PRESET = 0,
    parameter int unsigned GEAR_PRESET  = 3,
    parameter int unsigned NORM         = 256,
    parameter int unsigned LOCK_WINDOW  = 8
) (
    input  logic [2:0]  in_vec,
    output logic [31:0] out_vec
);

    logic [4:0]  modulus;
    logic [5:0]  code;
    logic [14:0] therm;
    logic [5:0]  binary;

    // band, gear, lock and the range flag stay inside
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
    ) core (
        .ck_div      (in_vec[2]),
        .d           (in_vec[1]),
        .rst         (in_vec[0]),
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

endmodule
