// -----------------------------------------------------------------------------
// transistor_model.v: logic, host and reference of the transistor run
// -----------------------------------------------------------------------------
`timescale 1fs/1fs

module transistor_model #(
    parameter integer RESET_CYCLES    = 4,
    parameter integer REF_START_FS    = 1000000,
    parameter integer REF_HALF_FS     = 2000000,
    parameter integer SETUP_HALF_FS   = 250000,
    parameter integer LINK_HALF_FS    = 2000000,
    parameter integer RELEASES        = 2,
    parameter integer FIRST_OFFSET_FS = 4000000,
    parameter integer STEP_AFTER      = -1,
    parameter integer STEP_FRACTION   = -1,
    parameter integer STEP_SHIFT_FS   = 0,
    parameter integer DONE_AFTER      = 100
) (
    input  wire [3:0]  in_vec,
    output wire [31:0] out_vec,
    output wire [7:0]  control_vec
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
        .control_vec ({band, bias_en, ring_en, div_rst, lock})
    );

    assign out_vec     = {modulus, code, therm, binary};
    assign control_vec = {band, ring_en, div_rst, ref_out, done};

    // ---------------------------------------------------------------------------
    // reference
    // ---------------------------------------------------------------------------
    // The register writes run on a fast clock, because nothing analog moves
    // before TRACK and every nanosecond costs as much as a locked one. Between
    // the divider's first and last release the reference runs at LINK_HALF_FS,
    // which leaves the logic's command link well inside its time-out. After
    // the last release the reference waits, and its next rising edge is placed
    // FIRST_OFFSET_FS after the first interpolator edge, so that it meets the
    // second one where the loop's state puts it. From rising edge STEP_AFTER
    // after the placed one, or from the first after the loop takes the
    // fraction STEP_FRACTION, every edge comes STEP_SHIFT_FS late. Cycles
    // count rising edges, and done rises half a cycle after edge DONE_AFTER.
    integer releases = 0;
    reg     waiting  = 1'b0;
    reg     placed   = 1'b0;
    reg     stepping = 1'b0;
    reg     stepped  = 1'b0;
    integer cycle    = 0;
    integer first    = 0;

    always @(posedge ck_div)
        if (placed && !stepped && STEP_AFTER < 0 && {12'd0, hosted.core.n_frac} == STEP_FRACTION) begin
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
            #(releases == 0 ? SETUP_HALF_FS : LINK_HALF_FS);
            ref_out = 1'b0;
            #(releases == 0 ? SETUP_HALF_FS : LINK_HALF_FS);
        end
    end

    always @(posedge div_sense) begin
        if (waiting && !placed) begin
            placed = 1'b1;
            first  = cycle;
            $display("placed %0d %0t", cycle, $time);
            fork begin
                #(FIRST_OFFSET_FS);
                forever begin
                    if (STEP_AFTER >= 0 && !stepped && cycle == first + STEP_AFTER) begin
                        stepping = 1'b1;
                        stepped  = 1'b1;
                    end
                    if (stepping) begin
                        stepping = 1'b0;
                        $display("stepped %0d %0t", cycle, $time);
                        #(STEP_SHIFT_FS);
                    end
                    ref_out = 1'b1;
                    cycle = cycle + 1;
                    #(REF_HALF_FS);
                    ref_out = 1'b0;
                    if (cycle == first + DONE_AFTER + 1) begin
                        done = 1'b1;
                        $display("done %0d %0t", cycle - 1, $time);
                    end
                    #(REF_HALF_FS);
                end
            end join_none
        end
    end

    // ---------------------------------------------------------------------------
    // loop trace
    // ---------------------------------------------------------------------------
    always @(posedge ck_div)
        $display("loop %0t %0d %0d %0d %0d", $time, hosted.core.error, hosted.core.gear, hosted.core.filter_fine,
                 hosted.core.n_frac);
endmodule
