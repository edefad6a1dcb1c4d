// ------------------------------------------------------------
// tb_fdc.sv: fdc mean ratio, code wrap, modulus range and modes
// ------------------------------------------------------------
`timescale 1ns/1ps
module tb_fdc;
    `include "check.svh"

    localparam int CYCLES = 15000;

    logic       clk = 1'b0;
    logic       rst = 1'b0;
    logic       d   = 1'b0;
    logic [5:0] step = 6'd1;
    logic       open = 1'b0;
    logic       load = 1'b0;
    logic       hold = 1'b0;

    // ------------------------------------------------------------
    // ratios 16.3, 11.2, 19.2 and 16 + 2^-20
    // ------------------------------------------------------------
    localparam int RATIOS = 4;
    int n_int_list  [RATIOS] = '{16, 11, 19, 16};
    int n_frac_list [RATIOS] = '{314573, 209715, 209715, 1};

    logic [4:0] modulus [RATIOS];
    logic [5:0] code    [RATIOS];
    logic       range_error [RATIOS];

    for (genvar r = 0; r < RATIOS; r++) begin : ratio
        fdc dut (
            .clk (clk), .rst (rst), .d (d), .step (step), .open (open), .load (load), .hold (hold),
            .n_int (5'(n_int_list[r])), .n_frac (20'(n_frac_list[r])), .phase_preset (6'd0),
            .modulus (modulus[r]), .code (code[r]), .range_error (range_error[r]));
    end

    // ------------------------------------------------------------
    // wrap, borrow and saturation
    // ------------------------------------------------------------
    logic [4:0] wrap_modulus, top_modulus;
    logic [5:0] wrap_code, top_code;
    logic       wrap_error, top_error;

    fdc wrap_dut (
        .clk (clk), .rst (rst), .d (d), .step (step), .open (open), .load (load), .hold (hold),
        .n_int (5'd16), .n_frac (20'd0), .phase_preset (6'd63),
        .modulus (wrap_modulus), .code (wrap_code), .range_error (wrap_error));

    fdc top_dut (
        .clk (clk), .rst (rst), .d (d), .step (step), .open (open), .load (load), .hold (hold),
        .n_int (5'd31), .n_frac (20'd0), .phase_preset (6'd63),
        .modulus (top_modulus), .code (top_code), .range_error (top_error));

    task automatic tick(input logic value);
        d = value;
        #1 clk = 1'b1;
        #1 clk = 1'b0;
    endtask

    task automatic preset();
        load = 1'b1;
        tick(1'b0);
        load = 1'b0;
    endtask

    longint total [RATIOS];
    longint modulus_sum [RATIOS];
    longint expected, error_scaled, modulus_error;
    int     mash_low, mash_high;
    logic [4:0] held_modulus;
    logic [5:0] held_code;

    initial begin
        // reset leaves the loop open at modulus 16
        #1 rst = 1'b1;
        #1 rst = 1'b0;
        check("reset_open_modulus", wrap_modulus == 16 && wrap_code == 0 && top_modulus == 16,
              $sformatf("modulus %0d code %0d", wrap_modulus, wrap_code));

        // load takes the integer and the preset code
        preset();
        check("load_presets", wrap_modulus == 16 && wrap_code == 63 && top_modulus == 31 && top_code == 63,
              $sformatf("modulus %0d code %0d, top %0d", wrap_modulus, wrap_code, top_modulus));

        // wrap 63 -> 0 with a carry, and back with a borrow
        tick(1'b1);
        check("wrap_carry", wrap_modulus == 17 && wrap_code == 0 && !wrap_error,
              $sformatf("modulus %0d code %0d", wrap_modulus, wrap_code));
        tick(1'b0);
        check("wrap_borrow", wrap_modulus == 15 && wrap_code == 63,
              $sformatf("modulus %0d code %0d", wrap_modulus, wrap_code));

        // hold keeps modulus and code whatever d does
        held_modulus = wrap_modulus;
        held_code    = wrap_code;
        hold = 1'b1;
        for (int n = 0; n < 5; n++)
            tick(1'b1);
        hold = 1'b0;
        check("hold_keeps", wrap_modulus == held_modulus && wrap_code == held_code,
              $sformatf("modulus %0d code %0d", wrap_modulus, wrap_code));

        // open runs the divider at 16 with code 0
        open = 1'b1;
        tick(1'b1);
        check("open_modulus_16", wrap_modulus == 16 && wrap_code == 0 && top_modulus == 16,
              $sformatf("modulus %0d code %0d", wrap_modulus, wrap_code));
        open = 1'b0;

        // 63 + 31*64 + 8 is modulus 32: held at 31 and flagged
        step = 6'd8;
        preset();
        tick(1'b1);
        check("modulus_saturates", top_modulus == 31 && top_error == 1'b1,
              $sformatf("modulus %0d flag %0b", top_modulus, top_error));
        tick(1'b0);
        check("modulus_in_range", top_error == 1'b0, "flag stuck");

        // the step moves the phase by exactly its size: 63 + 16*64 - 32 and + 32
        step = 6'd32;
        preset();
        tick(1'b0);
        check("step_32_down", wrap_modulus == 16 && wrap_code == 31,
              $sformatf("modulus %0d code %0d", wrap_modulus, wrap_code));
        tick(1'b1);
        check("step_32_up", wrap_modulus == 16 && wrap_code == 63,
              $sformatf("modulus %0d code %0d", wrap_modulus, wrap_code));

        // mean ratio with d balanced, step 4
        step = 6'd4;
        preset();
        for (int r = 0; r < RATIOS; r++) begin
            total[r] = 0;
            modulus_sum[r] = 0;
        end
        mash_low  = 99;
        mash_high = -99;
        for (int n = 0; n < CYCLES; n++) begin
            tick(n[0]);
            for (int r = 0; r < RATIOS; r++)
                modulus_sum[r] += modulus[r];
            if (ratio[0].dut.mash < mash_low)  mash_low  = ratio[0].dut.mash;
            if (ratio[0].dut.mash > mash_high) mash_high = ratio[0].dut.mash;
        end
        for (int r = 0; r < RATIOS; r++) begin
            // phase advanced, in steps scaled by 2^14, against the exact ratio
            total[r] = 64 * modulus_sum[r] + code[r];
            expected = longint'(CYCLES) * (longint'(n_int_list[r]) * (1 << 20) + n_frac_list[r]);
            error_scaled = total[r] * (1 << 14) - expected;
            check($sformatf("mean_ratio_%0d_%0d", n_int_list[r], n_frac_list[r]),
                  error_scaled <= 3 * (1 << 14) && error_scaled >= -3 * (1 << 14),
                  $sformatf("phase off by %0.3f steps", real'(error_scaled) / (1 << 14)));
            modulus_error = modulus_sum[r] * (1 << 20) - expected;
            check($sformatf("mean_modulus_%0d_%0d", n_int_list[r], n_frac_list[r]),
                  modulus_error <= (1 << 20) && modulus_error >= -(1 << 20),
                  $sformatf("modulus sum off by %0.3f", real'(modulus_error) / (1 << 20)));
            $display("  ratio %0d + %0d/2^20: mean modulus %0.7f, expected %0.7f, phase residue %0.3f steps",
                     n_int_list[r], n_frac_list[r], real'(modulus_sum[r]) / CYCLES,
                     n_int_list[r] + n_frac_list[r] / 1048576.0, real'(error_scaled) / (1 << 14));
        end
        check("mash_range", mash_low >= -1 && mash_high <= 2 && mash_high > mash_low,
              $sformatf("mash %0d..%0d", mash_low, mash_high));

        finish_checks("tb_fdc");
    end
endmodule
