// ------------------------------------------------------------
// quadclock_logic.sv: loop logic on CK_DIV
// ------------------------------------------------------------
module quadclock_logic #(
    parameter int unsigned N_INT        = 16,
    parameter int unsigned N_FRAC       = 0,
    parameter int unsigned BAND_PRESET  = 8,
    parameter int unsigned FINE_PRESET  = 32768,
    parameter int unsigned PHASE_PRESET = 0,
    parameter int unsigned GEAR_PRESET  = 3,
    parameter int unsigned NORM         = 256,
    parameter int unsigned LOCK_WINDOW  = 8
) (
    input  logic        ck_div,
    input  logic        rst,
    input  logic        d,
    input  logic        hold,
    output logic [4:0]  modulus,
    output logic [5:0]  code,
    output logic [14:0] therm,
    output logic [5:0]  binary,
    output logic [3:0]  band,
    output logic [1:0]  gear,
    output logic        lock,
    output logic        range_error
);

    logic [15:0]        fine;
    logic signed [15:0] error;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [9:0]         dco_code;
    /* verilator lint_on UNUSEDSIGNAL */

    fdc #(
        .N_INT        (N_INT),
        .N_FRAC       (N_FRAC),
        .PHASE_PRESET (PHASE_PRESET)
    ) phase_path (
        .clk         (ck_div),
        .rst         (rst),
        .d           (d),
        .gear        (gear),
        .modulus     (modulus),
        .code        (code),
        .range_error (range_error)
    );

    loop_filter #(
        .FINE_PRESET (FINE_PRESET)
    ) filter (
        .clk          (ck_div),
        .rst          (rst),
        .d            (d),
        .gear         (gear),
        .norm         (12'(NORM)),
        .hold         (hold),
        .preset       (1'b0),
        .preset_fine  (16'(FINE_PRESET)),
        .preset_error (16'sd0),
        .fine         (fine),
        .error        (error)
    );

    dco_control #(
        .BAND_PRESET (BAND_PRESET),
        .FINE_PRESET (FINE_PRESET)
    ) dco (
        .clk    (ck_div),
        .rst    (rst),
        .fine   (fine),
        .code   (dco_code),
        .therm  (therm),
        .binary (binary),
        .band   (band)
    );

    gear_control #(
        .GEAR_PRESET (GEAR_PRESET),
        .LOCK_WINDOW (LOCK_WINDOW)
    ) gears (
        .clk      (ck_div),
        .rst      (rst),
        .d        (d),
        .error    (error),
        .fine_int (fine[15:6]),
        .gear     (gear),
        .lock     (lock)
    );

endmodule
