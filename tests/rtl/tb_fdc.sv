// ------------------------------------------------------------
// tb_fdc.sv: fdc mean ratio, code wrap and modulus range
// ------------------------------------------------------------
`timescale 1ns/1ps
module tb_fdc;
    `include "check.svh"

    localparam int CYCLES = 15000;

    logic       clk = 1'b0;
    logic       rst = 1'b0;
    logic       d   = 1'b0;
    logic [1:0] gear;

    // ------------------------------------------------------------
    // ratios 16.3, 11.2, 19.2 and 16 + 2^-20
    // ------------------------------------------------------------
    localparam int RATIOS = 4;
    localparam logic [4*5-1:0]  N_INT_LIST  = {5'd16, 5'd19, 5'd11, 5'd16};
    localparam logic [4*20-1:0] N_FRAC_LIST = {20'd1, 20'd209715, 20'd209715, 20'd314573};

    function automatic int N_INT_OF(input int r);
        return int'(N_INT_LIST[5*r +: 5]);
    endfunction

    function automatic int N_FRAC_OF(input int r);
        return int'(N_FRAC_LIST[20*r +: 20]);
    endfunction

    logic [4:0] modulus [RATIOS];
    logic [5:0] code    [RATIOS];
    logic       range_error [RATIOS];

    for (genvar r = 0; r < RATIOS; r++) begin : ratio
        fdc #(.N_INT(N_INT_LIST[5*r +: 5]), .N_FRAC(N_FRAC_LIST[20*r +: 20]), .PHASE_PRESET(0)) dut (
            .clk (clk), .rst (rst), .d (d), .gear (gear),
            .modulus (modulus[r]), .code (code[r]), .range_error (range_error[r]));
    end

    // ------------------------------------------------------------
    // wrap, borrow and saturation
    // ------------------------------------------------------------
    logic [4:0] wrap_modulus, top_modulus;
    logic [5:0] wrap_code, top_code;
    logic       wrap_error, top_error;

    fdc #(.N_INT(16), .N_FRAC(0), .PHASE_PRESET(63)) wrap_dut (
        .clk (clk), .rst (rst), .d (d), .gear (gear),
        .modulus (wrap_modulus), .code (wrap_code), .range_error (wrap_error));

    fdc #(.N_INT(31), .N_FRAC(0), .PHASE_PRESET(63)) top_dut (
        .clk (clk), .rst (rst), .d (d), .gear (gear),
        .modulus (top_modulus), .code (top_code), .range_error (top_error));

    task automatic tick(input logic value);
        d = value;
        #1 clk = 1'b1;
        #1 clk = 1'b0;
    endtask

    longint total [RATIOS];
    longint modulus_sum [RATIOS];
    longint expected, error_scaled, modulus_error;
    int     mash_low, mash_high;

    initial begin
        // wrap 63 -> 0 with a carry, and back with a borrow
        gear = 2'd0;
        #1 rst = 1'b1;
        #1 rst = 1'b0;
        check("wrap_reset", wrap_modulus == 16 && wrap_code == 63,
              $sformatf("modulus %0d code %0d", wrap_modulus, wrap_code));
        tick(1'b1);
        check("wrap_carry", wrap_modulus == 17 && wrap_code == 0 && !wrap_error,
              $sformatf("modulus %0d code %0d", wrap_modulus, wrap_code));
        tick(1'b0);
        check("wrap_borrow", wrap_modulus == 15 && wrap_code == 63,
              $sformatf("modulus %0d code %0d", wrap_modulus, wrap_code));

        // 63 + 31*64 + 8 is modulus 32: held at 31 and flagged
        rst = 1'b1;
        gear = 2'd3;
        #1 rst = 1'b0;
        tick(1'b1);
        check("modulus_saturates", top_modulus == 31 && top_error == 1'b1,
              $sformatf("modulus %0d flag %0b", top_modulus, top_error));
        tick(1'b0);
        check("modulus_in_range", top_error == 1'b0, "flag stuck");

        // mean ratio with d balanced, in gear 2
        rst = 1'b1;
        gear = 2'd2;
        #1 rst = 1'b0;
        for (int r = 0; r < RATIOS; r++) begin
            total[r] = 0;
            modulus_sum[r] = 0;
        end
        mash_low  = 99;
        mash_high = -99;
        for (int n = 0; n < CYCLES; n++) begin
            tick(n[0]);
            for (int r = 0; r < RATIOS; r++) begin
                modulus_sum[r] += modulus[r];
            end
            if (ratio[0].dut.mash < mash_low)  mash_low  = ratio[0].dut.mash;
            if (ratio[0].dut.mash > mash_high) mash_high = ratio[0].dut.mash;
        end
        for (int r = 0; r < RATIOS; r++) begin
            // phase advanced, in steps scaled by 2^14, against the exact ratio
            total[r] = 64 * modulus_sum[r] + code[r];
            expected = longint'(CYCLES) * (longint'(N_INT_OF(r)) * (1 << 20) + N_FRAC_OF(r));
            error_scaled = total[r] * (1 << 14) - expected;
            check($sformatf("mean_ratio_%0d_%0d", N_INT_OF(r), N_FRAC_OF(r)),
                  error_scaled <= 3 * (1 << 14) && error_scaled >= -3 * (1 << 14),
                  $sformatf("phase off by %0.3f steps", real'(error_scaled) / (1 << 14)));
            modulus_error = modulus_sum[r] * (1 << 20) - expected;
            check($sformatf("mean_modulus_%0d_%0d", N_INT_OF(r), N_FRAC_OF(r)),
                  modulus_error <= (1 << 20) && modulus_error >= -(1 << 20),
                  $sformatf("modulus sum off by %0.3f", real'(modulus_error) / (1 << 20)));
            $display("  ratio %0d + %0d/2^20: mean modulus %0.7f, expected %0.7f, phase residue %0.3f steps",
                     N_INT_OF(r), N_FRAC_OF(r), real'(modulus_sum[r]) / CYCLES,
                     N_INT_OF(r) + N_FRAC_OF(r) / 1048576.0, real'(error_scaled) / (1 << 14));
        end
        check("mash_range", mash_low >= -1 && mash_high <= 2 && mash_high > mash_low,
              $sformatf("mash %0d..%0d", mash_low, mash_high));

        finish_checks("tb_fdc");
    end
endmodule
