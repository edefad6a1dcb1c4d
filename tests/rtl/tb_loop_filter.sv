// ------------------------------------------------------------
// tb_loop_filter.sv: hand-computed fine codes of the PI filter
// ------------------------------------------------------------
`timescale 1ns/1ps
module tb_loop_filter;
    `include "check.svh"

    logic               clk = 1'b0;
    logic               rst = 1'b0;
    logic               d = 1'b0;
    logic [1:0]         gear = 2'd0;
    logic [11:0]        norm = 12'd256;
    logic               hold = 1'b0;
    logic               load_integral = 1'b0;
    logic [15:0]        preset_fine = '0;
    logic               load_error = 1'b0;
    logic signed [15:0] preset_error = '0;
    logic               correct = 1'b0;
    logic signed [15:0] correction = '0;
    logic [15:0]        fine;
    logic signed [15:0] error;
    logic [15:0]        integral;

    loop_filter dut (.*);

    task automatic tick(input logic value);
        d = value;
        #1 clk = 1'b1;
        #1 clk = 1'b0;
    endtask

    task automatic reset();
        #1 rst = 1'b1;
        #1 rst = 1'b0;
    endtask

    // ------------------------------------------------------------
    // expected codes, worked by hand
    // ------------------------------------------------------------
    // integ in 2^-16 LSB starts at 512 << 16; each cycle integ -= norm*e and
    // fine = floor((integ - 148*norm*e) / 1024)
    int sequence_d    [5] = '{1, 1, 1, 0, 0};
    int sequence_e    [5] = '{1, 2, 3, 2, 1};
    int sequence_fine [5] = '{32730, 32693, 32655, 32692, 32728};
    logic [15:0] held_fine;
    logic signed [15:0] held_error;

    initial begin
        reset();
        check("reset_fine", fine == 32768 && error == 0,
              $sformatf("fine %0d error %0d", fine, error));

        // known sequence in gear 0 at nominal gain
        for (int n = 0; n < 5; n++) begin
            tick(sequence_d[n][0]);
            check($sformatf("sequence_%0d", n), fine == sequence_fine[n] && error == sequence_e[n],
                  $sformatf("fine %0d error %0d, expected %0d and %0d",
                            fine, error, sequence_fine[n], sequence_e[n]));
        end

        // d = 0 (divider late) raises the code
        reset();
        tick(1'b0);
        check("sign_late_raises", fine == 32805 && error == -1,
              $sformatf("fine %0d error %0d, expected 32805 and -1", fine, error));

        // twice the gain, and twice K_FB, each double the step: 32768 - 149
        reset();
        norm = 12'd512;
        gear = 2'd1;
        tick(1'b1);
        check("norm_and_gear_scale", fine == 32619 && error == 2,
              $sformatf("fine %0d error %0d, expected 32619 and 2", fine, error));
        reset();
        norm = 12'd256;
        gear = 2'd2;
        tick(1'b1);
        check("gear_counts_steps", fine == 32619 && error == 4,
              $sformatf("fine %0d error %0d, expected 32619 and 4", fine, error));

        // K_I: 256 cycles at e = -1 add exactly one LSB (64 counts)
        reset();
        gear = 2'd0;
        for (int n = 0; n < 512; n++)
            tick(n[0]);
        check("integral_gain", fine == 32832 && error == 0,
              $sformatf("fine %0d error %0d, expected 32832 and 0", fine, error));

        // hold freezes e and integ
        tick(1'b1);
        held_fine  = fine;
        held_error = error;
        hold = 1'b1;
        for (int n = 0; n < 20; n++)
            tick(1'b1);
        check("hold_freezes", fine == held_fine && error == held_error,
              $sformatf("fine %0d error %0d, held %0d and %0d", fine, error, held_fine, held_error));
        hold = 1'b0;

        // preset loads integ and e; the integral reads back as it was loaded
        load_integral = 1'b1;
        load_error    = 1'b1;
        preset_fine   = 16'd64000;
        preset_error  = 16'sd0;
        tick(1'b1);
        load_integral = 1'b0;
        load_error    = 1'b0;
        check("preset_loads", fine == 64000 && error == 0 && integral == 64000,
              $sformatf("fine %0d error %0d integral %0d", fine, error, integral));

        // an error preset alone keeps the integral: 64000 - 148*256*(-10)/1024
        load_error   = 1'b1;
        preset_error = -16'sd10;
        tick(1'b1);
        load_error = 1'b0;
        check("error_preset_keeps_integral", integral == 64000 && error == -10 && fine == 64370,
              $sformatf("fine %0d error %0d integral %0d", fine, error, integral));

        // a correction moves the integral by whole 2^-6 LSB, both ways
        hold       = 1'b1;
        correct    = 1'b1;
        correction = -16'sd1000;
        tick(1'b1);
        check("correct_down", integral == 63000 && error == -10,
              $sformatf("integral %0d error %0d", integral, error));
        correction = 16'sd2500;
        tick(1'b0);
        correct = 1'b0;
        hold    = 1'b0;
        check("correct_up", integral == 65500 && error == -10,
              $sformatf("integral %0d error %0d", integral, error));

        // saturation at both ends, no wrap
        load_integral = 1'b1;
        load_error    = 1'b1;
        preset_error  = 16'sd0;
        preset_fine   = 16'hffff;
        tick(1'b0);
        load_integral = 1'b0;
        load_error    = 1'b0;
        for (int n = 0; n < 10; n++)
            tick(1'b0);
        check("saturates_high", fine == 16'hffff && dut.integ == 26'h3ffffff,
              $sformatf("fine %0d", fine));
        load_integral = 1'b1;
        load_error    = 1'b1;
        preset_fine   = 16'h0000;
        tick(1'b1);
        load_integral = 1'b0;
        load_error    = 1'b0;
        for (int n = 0; n < 10; n++)
            tick(1'b1);
        check("saturates_low", fine == 16'h0000 && dut.integ == 0,
              $sformatf("fine %0d", fine));

        finish_checks("tb_loop_filter");
    end
endmodule
