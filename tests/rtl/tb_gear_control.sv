// ------------------------------------------------------------
// tb_gear_control.sv: widening, narrowing, lock and its loss
// ------------------------------------------------------------
`timescale 1ns/1ps
module tb_gear_control;
    `include "check.svh"

    logic               clk = 1'b0;
    logic               rst = 1'b0;
    logic               d = 1'b0;
    logic               run = 1'b1;
    logic signed [15:0] error = '0;
    logic [9:0]         fine_int = 10'd512;
    logic [7:0]         window = 8'd8;
    logic               load = 1'b0;
    logic               raise = 1'b0;
    logic               freeze = 1'b0;
    logic [1:0]         value = 2'd0;
    logic               clear = 1'b0;
    logic [1:0]         gear;
    logic               lock;
    logic               railed;

    gear_control dut (.*);

    task automatic tick(input logic decision);
        d = decision;
        #1 clk = 1'b1;
        #1 clk = 1'b0;
    endtask

    // reset, then start in the given gear
    task automatic start(input logic [1:0] first_gear);
        #1 rst = 1'b1;
        #1 rst = 1'b0;
        value = first_gear;
        load  = 1'b1;
        tick(1'b0);
        load = 1'b0;
    endtask

    // balanced decisions with no run longer than two
    function automatic logic balanced(input int n);
        return n[1];
    endfunction

    bit early;

    initial begin
        // ------------------------------------------------------------
        // widening
        // ------------------------------------------------------------
        start(2'd0);
        for (int n = 0; n < 7; n++)
            tick(1'b1);
        check("no_widen_after_7", gear == 0, $sformatf("gear %0d", gear));
        tick(1'b1);
        check("widen_after_8", gear == 1, $sformatf("gear %0d", gear));
        for (int n = 0; n < 8; n++)
            tick(1'b1);
        check("widen_again_after_16", gear == 2, $sformatf("gear %0d", gear));
        for (int n = 0; n < 16; n++)
            tick(1'b0);
        check("widen_to_3_stops", gear == 3, $sformatf("gear %0d", gear));
        for (int n = 0; n < 8; n++)
            tick(1'b0);
        check("widen_held_at_3", gear == 3, $sformatf("gear %0d", gear));

        // ------------------------------------------------------------
        // narrowing
        // ------------------------------------------------------------
        // |sum| of 10 over 32 cycles (21 ones, 11 zeros, runs under 8) keeps the gear
        start(2'd3);
        for (int n = 0; n < 32; n++)
            tick((n % 3) != 2 || n >= 31);
        check("no_narrow_at_sum_10", gear == 3, $sformatf("gear %0d", gear));
        // then a balanced 32 narrows one step, on the 32nd cycle and not before
        for (int n = 0; n < 31; n++)
            tick(balanced(n));
        check("no_narrow_before_32", gear == 3, $sformatf("gear %0d", gear));
        tick(balanced(31));
        check("narrow_after_32", gear == 2, $sformatf("gear %0d", gear));
        for (int n = 0; n < 64; n++)
            tick(balanced(n));
        check("narrow_to_0", gear == 0, $sformatf("gear %0d", gear));
        for (int n = 0; n < 32; n++)
            tick(balanced(n));
        check("narrow_held_at_0", gear == 0, $sformatf("gear %0d", gear));

        // ------------------------------------------------------------
        // frozen, raised and loaded gears
        // ------------------------------------------------------------
        start(2'd1);
        value  = 2'd1;
        freeze = 1'b1;
        for (int n = 0; n < 40; n++)
            tick(1'b1);
        check("freeze_holds_against_a_run", gear == 1, $sformatf("gear %0d", gear));
        for (int n = 0; n < 64; n++)
            tick(balanced(n));
        check("freeze_holds_when_balanced", gear == 1, $sformatf("gear %0d", gear));
        freeze = 1'b0;
        value  = 2'd0;
        raise  = 1'b1;
        tick(1'b0);
        check("raise_never_narrows", gear == 1, $sformatf("gear %0d", gear));
        value = 2'd3;
        tick(1'b0);
        raise = 1'b0;
        check("raise_widens", gear == 3, $sformatf("gear %0d", gear));

        // ------------------------------------------------------------
        // lock after 64 cycles in the window
        // ------------------------------------------------------------
        start(2'd0);
        error = 16'sd30;
        for (int n = 0; n < 10; n++)
            tick(balanced(n));
        error = 16'sd8;
        for (int n = 0; n < 63; n++)
            tick(balanced(n));
        check("no_lock_after_63", lock == 1'b0, "locked early");
        tick(balanced(63));
        check("lock_after_64", lock == 1'b1, "not locked");
        error = -16'sd8;
        for (int n = 0; n < 40; n++)
            tick(balanced(n));
        check("lock_holds_in_window", lock == 1'b1, "lost");

        // the window comes from its register
        start(2'd0);
        window = 8'd4;
        error  = 16'sd5;
        for (int n = 0; n < 100; n++)
            tick(balanced(n));
        check("narrow_window_keeps_lock_off", lock == 1'b0, "locked outside a window of 4");
        error = 16'sd4;
        for (int n = 0; n < 64; n++)
            tick(balanced(n));
        check("narrow_window_locks", lock == 1'b1, "not locked inside a window of 4");
        window = 8'd8;

        // clear and a stopped loop drop lock
        clear = 1'b1;
        tick(1'b0);
        clear = 1'b0;
        check("clear_drops_lock", lock == 1'b0, "still locked");
        for (int n = 0; n < 64; n++)
            tick(balanced(n));
        run = 1'b0;
        tick(1'b0);
        run = 1'b1;
        check("stopped_loop_drops_lock", lock == 1'b0, "still locked");

        // ------------------------------------------------------------
        // loss of lock, one check for each cause
        // ------------------------------------------------------------
        // d holding one value counts only in the widest gear
        start(2'd0);
        error = 16'sd0;
        value = 2'd0;
        freeze = 1'b1;
        for (int n = 0; n < 64; n++)
            tick(balanced(n));
        for (int n = 0; n < 40; n++)
            tick(1'b1);
        check("no_loss_run_40_in_gear_0", lock == 1'b1, "lost on a run below the widest gear");
        value = 2'd3;
        tick(1'b0);
        for (int n = 0; n < 31; n++)
            tick(1'b1);
        check("no_loss_run_31_in_gear_3", lock == 1'b1, "lost early");
        tick(1'b1);
        check("loss_run_32_in_gear_3", lock == 1'b0, "still locked");
        freeze = 1'b0;

        // e outside the window for 64 cycles
        start(2'd0);
        error = 16'sd0;
        for (int n = 0; n < 64; n++)
            tick(balanced(n));
        check("relock", lock == 1'b1, "not locked");
        error = -16'sd9;
        for (int n = 0; n < 63; n++)
            tick(balanced(n));
        check("no_loss_outside_63", lock == 1'b1, "lost early");
        tick(balanced(63));
        check("loss_outside_64", lock == 1'b0, "still locked");

        // fine code at either end for 64 cycles with e inside the window
        for (int end_code = 0; end_code < 2; end_code++) begin
            start(2'd0);
            error = 16'sd2;
            fine_int = 10'd512;
            for (int n = 0; n < 64; n++)
                tick(balanced(n));
            fine_int = end_code ? 10'd1023 : 10'd0;
            for (int n = 0; n < 63; n++)
                tick(balanced(n));
            early = lock;
            tick(balanced(63));
            check($sformatf("loss_fine_at_%0d_after_64", fine_int), early && lock == 1'b0 && railed,
                  $sformatf("lock %0b before and %0b after 64 cycles, railed %0b", early, lock, railed));
            for (int n = 0; n < 100; n++)
                tick(balanced(n));
            check($sformatf("no_relock_fine_at_%0d", fine_int), lock == 1'b0, "relocked on a railed code");
        end

        finish_checks("tb_gear_control");
    end
endmodule
