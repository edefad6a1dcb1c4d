// ------------------------------------------------------------
// tb_r2.sv: FDC loop latency and settling on the edge model
// ------------------------------------------------------------
`timescale 1fs/1fs
module tb_r2;
    `include "check.svh"

    localparam longint REF_FS = 4000000;
    localparam int     N_FRAC = 314573;
    localparam int     FLIP   = 40;
    localparam int     RUN    = 3000;
    localparam int     SETTLE = 500;

    // T = 245376 fs puts the oscillator 0.097 steps a cycle fast of 16.3
    logic [1:0] gear_flip = 2'd1;
    loop_model #(.N_INT(16), .N_FRAC(N_FRAC), .PERIOD_FS(245376))              plain   (.gear (gear_flip));
    loop_model #(.N_INT(16), .N_FRAC(N_FRAC), .PERIOD_FS(245376), .FLIP_AT(FLIP)) flipped (.gear (gear_flip));

    // settling: small offset in gear 0, 6.1 steps a cycle in gear 3, none in gear 1
    logic [1:0] gear_fine = 2'd0, gear_wide = 2'd3, gear_mid = 2'd1;
    loop_model #(.N_INT(16), .N_FRAC(N_FRAC), .PERIOD_FS(245376)) small_offset (.gear (gear_fine));
    loop_model #(.N_INT(16), .N_FRAC(N_FRAC), .PERIOD_FS(243968)) large_offset (.gear (gear_wide));
    loop_model #(.N_INT(16), .N_FRAC(0),      .PERIOD_FS(250000)) no_offset    (.gear (gear_mid));

    // ------------------------------------------------------------
    // latency of one decision
    // ------------------------------------------------------------
    task automatic check_latency();
        longint step_fs, moved, expected;
        bit     same_before = 1;
        for (int n = 1; n <= FLIP + 1; n++)
            if (plain.edge_fs[n] != flipped.edge_fs[n])
                same_before = 0;
        check("r2_edges_equal_through_ref_n_plus_1", same_before,
              "an edge up to REF n+1 moved");
        check("r2_taken_is_previous_decision",
              flipped.taken[FLIP + 1] == flipped.decision[FLIP] && plain.taken[FLIP + 1] == plain.decision[FLIP]
              && flipped.taken[FLIP] == flipped.decision[FLIP - 1],
              "CK_DIV edge n did not take the decision of REF n-1");
        step_fs  = 245376 / 64;
        moved    = flipped.edge_fs[FLIP + 2] - plain.edge_fs[FLIP + 2];
        expected = (flipped.decision[FLIP] ? 1 : -1) * 2 * 2 * step_fs;
        check("r2_edge_at_ref_n_plus_2_moves", moved == expected,
              $sformatf("moved %0d fs, expected %0d fs", moved, expected));
        $display("  flip at REF %0d: edge n+1 moved %0d fs, edge n+2 moved %0d fs (2 K_FB steps = %0d fs)",
                 FLIP, flipped.edge_fs[FLIP + 1] - plain.edge_fs[FLIP + 1], moved, 4 * step_fs);
    endtask

    // ------------------------------------------------------------
    // settling with a fixed frequency offset
    // ------------------------------------------------------------
    // With an ideal quantizer and two cycles from decision to edge the loop is
    // bang-bang: with no offset it cycles 111000 over 3 K_FB. It overshoots by
    // two decisions in flight, 2 (K_FB + drift) steps, plus the modulator's
    // phase error of up to one step either way, and climbs back at
    // K_FB - drift a cycle, which bounds the phase and the longest run.
    task automatic judge(input string name, input longint period_fs, input int n_frac,
                         input int feedback, input real mean,
                         input real phase_low, input real phase_high, input int max_run,
                         input int mismatched);
        real drift, magnitude, expected_mean, bound, modulator;
        int  max_run_expected;
        drift            = 64.0 * (real'(REF_FS) / real'(period_fs) - (16.0 + n_frac / 1048576.0));
        magnitude        = drift < 0 ? -drift : drift;
        modulator        = n_frac != 0 ? 1.0 : 0.0;
        expected_mean    = 0.5 * (drift / feedback + 1.0);
        bound            = 2.0 * (feedback + magnitude) + 2.0 * modulator + 0.5;
        max_run_expected = $rtoi((2.0 * (feedback + magnitude) + 2.0 * modulator)
                                 / (feedback - magnitude)) + 1;
        $display("  %s: drift %0.3f steps/cycle, K_FB %0d, mean d %0.4f (expected %0.4f), phase %0.2f..%0.2f steps, longest run %0d",
                 name, drift, feedback, mean, expected_mean, phase_low, phase_high, max_run);
        check({name, "_edges_track_ref"}, mismatched == 0,
              $sformatf("%0d edges more than 0.45 REF from their reference edge", mismatched));
        check({name, "_mean_d"}, mean - expected_mean < 0.005 && expected_mean - mean < 0.005,
              $sformatf("mean d %0.4f against %0.4f", mean, expected_mean));
        check({name, "_phase_bounded"}, phase_low > -bound && phase_high < bound,
              $sformatf("phase %0.2f..%0.2f steps against +-%0.2f", phase_low, phase_high, bound));
        check({name, "_no_long_cycle"}, max_run <= max_run_expected,
              $sformatf("run of %0d equal decisions against %0d", max_run, max_run_expected));
    endtask

    real mean, phase_low, phase_high;
    int  max_run, mismatched;

    initial begin
        #(longint'(RUN + 2) * REF_FS);
        check_latency();
        small_offset.measure(SETTLE, RUN, mean, phase_low, phase_high, max_run, mismatched);
        judge("settle_gear0_small_offset", 245376, N_FRAC, 1,
              mean, phase_low, phase_high, max_run, mismatched);
        large_offset.measure(SETTLE, RUN, mean, phase_low, phase_high, max_run, mismatched);
        judge("settle_gear3_large_offset", 243968, N_FRAC, 8,
              mean, phase_low, phase_high, max_run, mismatched);
        no_offset.measure(SETTLE, RUN, mean, phase_low, phase_high, max_run, mismatched);
        judge("settle_gear1_no_offset", 250000, 0, 2,
              mean, phase_low, phase_high, max_run, mismatched);
        finish_checks("tb_r2");
    end
endmodule
