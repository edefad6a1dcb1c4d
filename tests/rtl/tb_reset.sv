// ------------------------------------------------------------
// tb_reset.sv: presets under reset, no unknown bit after it
// ------------------------------------------------------------
`timescale 1ns/1ps
module tb_reset;
    `include "check.svh"

    localparam int N_INT        = 13;
    localparam int N_FRAC       = 409600;
    localparam int BAND_PRESET  = 6;
    localparam int FINE_PRESET  = 300 * 64 + 17;
    localparam int PHASE_PRESET = 41;
    localparam int GEAR_PRESET  = 2;

    logic        ck_div = 1'b0;
    logic        rst = 1'b0;
    logic        d = 1'b0;
    logic [4:0]  modulus;
    logic [5:0]  code;
    logic [14:0] therm;
    logic [5:0]  binary;
    logic [3:0]  band;
    logic [1:0]  gear;
    logic        lock;
    logic        range_error;
    logic [31:0] out_vec;

    quadclock_logic #(
        .N_INT (N_INT), .N_FRAC (N_FRAC), .BAND_PRESET (BAND_PRESET), .FINE_PRESET (FINE_PRESET),
        .PHASE_PRESET (PHASE_PRESET), .GEAR_PRESET (GEAR_PRESET)
    ) dut (.ck_div (ck_div), .rst (rst), .d (d), .hold (1'b0), .*);

    quadclock_cosim #(
        .N_INT (N_INT), .N_FRAC (N_FRAC), .BAND_PRESET (BAND_PRESET), .FINE_PRESET (FINE_PRESET),
        .PHASE_PRESET (PHASE_PRESET), .GEAR_PRESET (GEAR_PRESET)
    ) wrapper (.in_vec ({ck_div, d, rst}), .out_vec (out_vec));

    wire [63:0] outputs = {out_vec, modulus, code, therm, binary, band, gear, lock, range_error};

    function automatic int unknown_bits(input logic [63:0] value);
        int count = 0;
        for (int i = 0; i < 64; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic check_presets(input string name);
        check(name, modulus == N_INT && code == PHASE_PRESET && therm == 15'h000f && binary == 6'd44
                    && band == BAND_PRESET && gear == GEAR_PRESET && lock == 1'b0 && range_error == 1'b0
                    && out_vec == {modulus, code, therm, binary},
              $sformatf("modulus %0d code %0d therm %h binary %0d band %0d gear %0d lock %b out_vec %h",
                        modulus, code, therm, binary, band, gear, lock, out_vec));
    endtask

    int unknowns = 0;
    int seed = 7;

    initial begin
        #5 rst = 1'b1;
        #1 check_presets("presets_in_reset");

        // clocks and decisions while reset is held change nothing
        for (int n = 0; n < 8; n++) begin
            d = n[0];
            #2 ck_div = 1'b1;
            #2 ck_div = 1'b0;
        end
        check_presets("presets_held_with_clock");
        unknowns += unknown_bits(outputs);

        #1 rst = 1'b0;
        for (int n = 0; n < 400; n++) begin
            d = 1'($urandom(seed) % 2);
            #2 ck_div = 1'b1;
            #2 ck_div = 1'b0;
            unknowns += unknown_bits(outputs);
            if (out_vec != {modulus, code, therm, binary})
                unknowns += 1000;
        end
        $display("reset_unknowns = %0d", unknowns);
        check("no_unknown_after_reset", unknowns == 0, $sformatf("%0d unknown output bits", unknowns));
        finish_checks("tb_reset");
    end
endmodule
