// -----------------------------------------------------------------------------
// model_top.v: product logic with the phase-domain blocks, one library
// -----------------------------------------------------------------------------
// Every Verilog part of a model deck is built into this one library, because
// ngspice fails with two Verilated libraries in one run. The oscillator is
// the Verilog-A model, reached through the bridges of the deck.
`timescale 1fs/1fs

module model_top #(
    parameter int unsigned RESET_CYCLES = 4
) (
    input  logic [19:0] in_vec,
    output logic [5:0]  goal_vec,
    output logic [17:0] control_vec
);
    wire        ck_ref = in_vec[19];
    wire        passed = in_vec[18];
    wire [17:0] held   = in_vec[17:0];

    // -------------------------------------------------------------------------
    // chip reset over the first REF cycles
    // -------------------------------------------------------------------------
    // It rises on the first REF edge rather than starting high, so that every
    // asynchronous reset in the logic sees an edge. The divider counts as
    // running only from the next edge, once div_rst has taken the reset.
    logic   rst = 1'b0;
    logic   started = 1'b0;
    integer cycles = 0;

    always @(posedge ck_ref) begin
        cycles <= cycles + 1;
        if (cycles == 0)
            rst <= 1'b1;
        else if (cycles == 1)
            started <= 1'b1;
        if (cycles == RESET_CYCLES)
            rst <= 1'b0;
    end

    always @(negedge rst)
        $display("model reset %0d", $time);

    // -------------------------------------------------------------------------
    // product logic and its host
    // -------------------------------------------------------------------------
    wire        ck_div;
    wire        d;
    wire [4:0]  modulus;
    wire [5:0]  code;
    wire [14:0] therm;
    wire [5:0]  binary;
    wire [3:0]  band;
    wire        bias_en;
    wire        ring_en;
    wire        div_rst;
    wire        out_en;
    wire        buffer_hold;
    wire        lock;
    wire        run = started & ~div_rst;

    quadclock_cosim hosted (
        .in_vec      ({ck_ref, ck_div, rst, d}),
        .out_vec     ({modulus, code, therm, binary}),
        .control_vec ({band, bias_en, ring_en, out_en, buffer_hold, div_rst, lock})
    );

    always @(lock)
        $display("model lock %0d %0d", $time, lock);

    // gear changes, printed on the CK_DIV edge that first runs the new gear
    logic [1:0] gear_shown = 2'd3;

    always @(posedge ck_div)
        if (hosted.core.gear != gear_shown) begin
            gear_shown <= hosted.core.gear;
            $display("model gear %0d %0d", $time, hosted.core.gear);
        end

    // -------------------------------------------------------------------------
    // phase-domain blocks
    // -------------------------------------------------------------------------
    integer           retimer_delay_fs, interpolator_delay_fs, first_count, reference_period_fs;
    integer           high_permille;
    integer           stop_cycles;
    integer           stop_after;
    logic [64*16-1:0] inl;
    wire              target_strobe;
    wire [17:0]       target;
    wire [4:0]        target_window;
    longint           target_time;
    wire [5:0]        goal;

    phase_settings settings (
        .retimer_delay_fs      (retimer_delay_fs),
        .interpolator_delay_fs (interpolator_delay_fs),
        .first_count           (first_count),
        .reference_period_fs   (reference_period_fs),
        .high_permille         (high_permille),
        .stop_cycles           (stop_cycles),
        .stop_after            (stop_after),
        .inl                   (inl)
    );

    phase_divider divider (
        .passed                (passed),
        .run                   (run),
        .modulus               (modulus),
        .code                  (code),
        .retimer_delay_fs      (retimer_delay_fs),
        .interpolator_delay_fs (interpolator_delay_fs),
        .first_count           (first_count),
        .reference_period_fs   (reference_period_fs),
        .inl                   (inl),
        .ck_div                (ck_div),
        .goal                  (goal),
        .target_strobe         (target_strobe),
        .target                (target),
        .target_window         (target_window),
        .target_time           (target_time)
    );

    phase_sampler sampler (
        .ck_ref              (ck_ref),
        .held                (held),
        .run                 (run),
        .target_strobe       (target_strobe),
        .target              (target),
        .target_window       (target_window),
        .target_time         (target_time),
        .high_permille       (high_permille),
        .d                   (d)
    );

    // a run may end once lock has held for stop_cycles REF cycles, counted
    // from REF cycle stop_after
    logic   quit = 1'b0;
    integer held_cycles = 0;

    always @(posedge ck_ref) begin
        held_cycles <= (lock && cycles >= stop_after) ? held_cycles + 1 : 0;
        if (stop_cycles > 0 && held_cycles >= stop_cycles)
            quit <= 1'b1;
    end

    // -------------------------------------------------------------------------
    // fine code and outputs
    // -------------------------------------------------------------------------
    logic [9:0] fine;
    always_comb begin
        fine = {4'd0, binary};
        for (int i = 0; i < 15; i++)
            fine = fine + (therm[i] ? 10'd64 : 10'd0);
    end

    always @(fine)
        $display("model fine %0d %0d", $time, fine);

    assign goal_vec    = goal;
    assign control_vec = {quit, run, ring_en, bias_en, band, fine};
endmodule
