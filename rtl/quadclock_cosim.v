// ------------------------------------------------------------
// quadclock_cosim.v: d_cosim wrapper with the bus host
// ------------------------------------------------------------
// The Verilated library may list its ports in another order than below,
// so a deck reads the order from the generated header. Each vector
// is at most 32 bits, because the shim builds its masks as (1 << bit) on
// an int. The d_cosim shim maps list position k of a vector to bit
// (msb - k), so a deck lists every vector from its top bit down.
`timescale 1fs/1fs

module quadclock_cosim (
    input  logic [3:0]  in_vec,
    output logic [31:0] out_vec,
    output logic [9:0]  control_vec
);

    logic        ck_ref;
    logic        ck_div;
    logic        rst;
    logic        d;
    logic [4:0]  bus_addr;
    logic [15:0] bus_wdata;
    logic        bus_write;
    logic [15:0] bus_rdata;
    logic [4:0]  modulus;
    logic [5:0]  code;
    logic [14:0] therm;
    logic [5:0]  binary;
    logic [3:0]  band;
    logic        bias_en;
    logic        ring_en;
    logic        div_rst;
    /* verilator lint_off UNUSEDSIGNAL */
    logic        out_en;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        oe;
    logic        buffer_hold;
    logic        lock;

    assign {ck_ref, ck_div, rst, d} = in_vec;

    host bus_host (
        .ck_ref    (ck_ref),
        .rst       (rst),
        .bus_rdata (bus_rdata),
        .bus_addr  (bus_addr),
        .bus_wdata (bus_wdata),
        .bus_write (bus_write));

    quadclock_logic core (
        .ck_ref    (ck_ref),
        .ck_div    (ck_div),
        .rst       (rst),
        .d         (d),
        .bus_addr  (bus_addr),
        .bus_wdata (bus_wdata),
        .bus_write (bus_write),
        .bus_rdata (bus_rdata),
        .modulus   (modulus),
        .code      (code),
        .therm     (therm),
        .binary    (binary),
        .band      (band),
        .bias_en   (bias_en),
        .ring_en   (ring_en),
        .div_rst   (div_rst),
        .out_en    (out_en),
        .oe        (oe),
        .buffer_hold (buffer_hold),
        .lock      (lock));

    assign out_vec     = {modulus, code, therm, binary};
    assign control_vec = {band, bias_en, ring_en, oe, buffer_hold, div_rst, lock};

endmodule
