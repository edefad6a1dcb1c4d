// -----------------------------------------------------------------------------
// transistor_model.v: logic, host and reference of the transistor run
// -----------------------------------------------------------------------------
`timescale 1fs/1fs

module transistor_model #(
    parameter integer RESET_CYCLES = 4,
    parameter integer REF_START_FS = 1000000,
    parameter integer REF_HALF_FS  = 2000000,
    parameter integer RELEASES     = 2
) (
    input  wire [3:0]  in_vec,
    output wire [31:0] out_vec,
    output wire [9:0]  control_vec
);
    wire ck_ref    = in_vec[3];
    wire ck_div    = in_vec[2];
    wire d         = in_vec[1];
    wire div_sense = in_vec[0];

    reg         rst = 1'b0;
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
    reg         ref_out = 1'b0;
    reg         done    = 1'b0;

    // chip reset over the first REF cycles, rising on the first edge
    integer resets = 0;

    always @(posedge ck_ref) begin
        resets <= resets + 1;
        if (resets == 0)
            rst <= 1'b1;
        else if (resets == RESET_CYCLES)
            rst <= 1'b0;
    end

    quadclock_cosim hosted (
        .in_vec      ({ck_ref, ck_div, rst, d}),
        .out_vec     ({modulus, code, therm, binary}),
        .control_vec ({band, bias_en, ring_en, out_en, buffer_hold, div_rst, lock})
    );

    assign out_vec     = {modulus, code, therm, binary};
    assign control_vec = {band, ring_en, out_en, buffer_hold, div_rst, ref_out, done};

    // ---------------------------------------------------------------------------
    // run plan, read from transistor_plan.hex in the run folder
    // ---------------------------------------------------------------------------
    // One library serves every run of a corner and is built while the fits
    // run, so the plan comes at run time. $readmemh, because the d_cosim shim
    // frees the Verilated context that $fopen needs. Errors are printed for
    // the bench to find, because $fatal hangs ngspice.
    localparam integer PLAN_WORDS = 11;
    localparam [31:0]  PLAN_CLOSE = 32'h600d5e75;

    reg [31:0] plan [PLAN_WORDS];
    integer    setup_half_fs;
    integer    link_half_fs;
    integer    first_offset_fs;
    integer    step_after;
    integer    step_fraction;
    integer    step_shift_fs;
    integer    step_half_fs;
    integer    step_turn;
    integer    record_after;
    integer    done_after;

    initial begin : read_plan
        integer k;
        for (k = 0; k < PLAN_WORDS; k = k + 1)
            plan[k] = '0;
        $readmemh("transistor_plan.hex", plan);
        setup_half_fs   = plan[0];
        link_half_fs    = plan[1];
        first_offset_fs = plan[2];
        step_after      = plan[3];
        step_fraction   = plan[4];
        step_shift_fs   = plan[5];
        step_half_fs    = plan[6];
        step_turn       = plan[7];
        record_after    = plan[8];
        done_after      = plan[9];
        if (plan[PLAN_WORDS - 1] != PLAN_CLOSE || setup_half_fs <= 0 || link_half_fs <= 0 || done_after <= 0
                || step_shift_fs < 0 || step_half_fs % 2 != 0 || step_turn < 0 || step_turn > 1
                || record_after < 0)
            $display("plan: error: bad plan in transistor_plan.hex");
    end

    // ---------------------------------------------------------------------------
    // reference
    // ---------------------------------------------------------------------------
    // The register writes run on a fast clock, because nothing analog moves
    // before TRACK and every nanosecond costs as much as a locked one. Between
    // the divider's first and last release the reference runs at link_half_fs,
    // which leaves the logic's command link well inside its time-out. After
    // the last release the reference waits, and its next rising edge is placed
    // first_offset_fs after the first interpolator edge, so that it meets the
    // second one where the loop's state puts it.
    //
    // The step comes on rising edge step_after after the placed one, or with
    // step_turn on the first edge from there that follows a turn of D from -1
    // to +1, or on the first edge after the loop takes the fraction
    // step_fraction. That edge and every later one come step_shift_fs late,
    // and from it each half cycle is step_half_fs longer. D is sampled before
    // each rising edge, where it holds the decision of the edge before. Cycles
    // count rising edges, and done rises half a cycle after edge done_after
    // or after edge record_after past the step.
    integer releases   = 0;
    reg     waiting    = 1'b0;
    reg     placed     = 1'b0;
    reg     stepping   = 1'b0;
    reg     stepped    = 1'b0;
    reg     d_last     = 1'b0;
    integer cycle      = 0;
    integer first      = 0;
    integer stepped_at = -1;
    integer half       = REF_HALF_FS;

    always @(posedge ck_div)
        if (placed && !stepped && step_after < 0 && {12'd0, hosted.core.n_frac} == step_fraction) begin
            stepping = 1'b1;
            stepped  = 1'b1;
        end

    always @(negedge div_rst) begin
        releases = releases + 1;
        $display("release %0d %0t", releases, $time);
        if (releases == RELEASES)
            waiting = 1'b1;
    end

    initial begin : before_release
        #(REF_START_FS);
        while (!waiting) begin
            ref_out = 1'b1;
            cycle = cycle + 1;
            #(releases == 0 ? setup_half_fs : link_half_fs);
            ref_out = 1'b0;
            #(releases == 0 ? setup_half_fs : link_half_fs);
        end
    end

    always @(posedge div_sense) begin
        if (waiting && !placed) begin
            placed = 1'b1;
            first  = cycle;
            $display("placed %0d %0t", cycle, $time);
            fork begin
                #(first_offset_fs);
                d_last = d;
                forever begin
                    if (step_after >= 0 && !stepped && cycle >= first + step_after
                            && (step_turn == 0 || (d && !d_last))) begin
                        stepping = 1'b1;
                        stepped  = 1'b1;
                    end
                    d_last = d;
                    if (stepping) begin
                        stepping   = 1'b0;
                        stepped_at = cycle;
                        half       = REF_HALF_FS + step_half_fs;
                        $display("stepped %0d %0t", cycle, $time);
                        #(step_shift_fs);
                    end
                    ref_out = 1'b1;
                    cycle = cycle + 1;
                    #(half);
                    ref_out = 1'b0;
                    if (!done && (cycle == first + done_after + 1
                                  || (record_after > 0 && stepped_at >= 0 && cycle == stepped_at + record_after + 1))) begin
                        done = 1'b1;
                        $display("done %0d %0t", cycle - 1, $time);
                    end
                    #(half);
                end
            end join_none
        end
    end

    // ---------------------------------------------------------------------------
    // loop trace and the applied fine code
    // ---------------------------------------------------------------------------
    always @(posedge ck_div)
        $display("loop %0t %0d %0d %0d %0d", $time, hosted.core.error, hosted.core.gear, hosted.core.filter_fine,
                 hosted.core.n_frac);

    logic [9:0] fine;

    always_comb begin
        fine = {4'd0, binary};
        for (int i = 0; i < 15; i++)
            fine = fine + (therm[i] ? 10'd64 : 10'd0);
    end

    always @(fine)
        $display("fine %0t %0d", $time, fine);
endmodule
