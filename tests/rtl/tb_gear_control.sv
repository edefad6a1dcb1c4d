// ------------------------------------------------------------
// tb_gear_control.sv: widening, narrowing, lock and its loss
// ------------------------------------------------------------
`timescale 1ns/1ps
module tb_gear_control;
    `include "check.svh"

    logic               clk = 1'b0;
    logic               rst = 1'b0;
    logic               d = 1'b0;
    logic signed [15:0] error = '0;
    logic [9:0]         fine_int = 10'd512;
    logic [1:0]         gear;
    logic               lock;

    gear_control #(.GEAR_PRESET(0), .LOCK_WINDOW(8)) dut (.*);

    task automatic tick(input logic value);
        d = value;
        #1 clk = 1'b1;
        #1 clk = 1'b0;
    endtask

    task automatic reset();
        #1 rst = 1'b1;
        #1 rst = 1'b0;
    endtask

    // balanced decisions with no run longer than two
    function automatic logic balanced(input int n);
        return n[1];
    endfunction

    int  cycles;
    bit  early;

    initial begin
        // ------------------------------------------------------------
        // widening
        // ------------------------------------------------------------
        reset();
        d = 1'b0;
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
        reset();
        dut.gear = 2'd3;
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
        // lock after 64 cycles in the window
        // ------------------------------------------------------------
        reset();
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

        // ------------------------------------------------------------
        // loss of lock, one check for each cause
        // ------------------------------------------------------------
        // d holding one value for 32 cycles
        tick(1'b0);
        for (int n = 0; n < 31; n++)
            tick(1'b1);
        check("no_loss_run_31", lock == 1'b1, "lost early");
        tick(1'b1);
        check("loss_run_32", lock == 1'b0, "still locked");

        // e outside the window for 64 cycles
        reset();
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
            reset();
            error = 16'sd2;
            fine_int = 10'd512;
            for (int n = 0; n < 64; n++)
                tick(balanced(n));
            fine_int = end_code ? 10'd1023 : 10'd0;
            for (int n = 0; n < 63; n++)
                tick(balanced(n));
            early = lock;
            tick(balanced(63));
            check($sformatf("loss_fine_at_%0d_after_64", fine_int), early && lock == 1'b0,
                  $sformatf("lock %0b before and %0b after 64 cycles", early, lock));
            for (int n = 0; n < 100; n++)
                tick(balanced(n));
            check($sformatf("no_relock_fine_at_%0d", fine_int), lock == 1'b0, "relocked on a railed code");
        end

        finish_checks("tb_gear_control");
    end
endmodule
