// ------------------------------------------------------------
// tb_dco_control.sv: segment mapping, offset and dither mean
// ------------------------------------------------------------
`timescale 1ns/1ps
module tb_dco_control;
    `include "check.svh"

    logic              clk = 1'b0;
    logic              rst = 1'b0;
    logic              restart = 1'b0;
    logic              advance = 1'b1;
    logic [15:0]       fine;
    logic signed [3:0] offset = '0;
    logic [9:0]        code;
    logic [9:0]        code_in_use;
    logic [14:0]       therm;
    logic [5:0]        binary;

    dco_control dut (.*);

    task automatic tick();
        #1 clk = 1'b1;
        #1 clk = 1'b0;
    endtask

    task automatic reset();
        #1 rst = 1'b1;
        #1 rst = 1'b0;
    endtask

    // ------------------------------------------------------------
    // codes and their segments, by hand
    // ------------------------------------------------------------
    int          codes    [6] = '{0, 1, 63, 64, 300, 1023};
    logic [14:0] therms   [6] = '{15'h0000, 15'h0000, 15'h0000, 15'h0001, 15'h000f, 15'h7fff};
    logic [5:0]  binaries [6] = '{6'd0, 6'd1, 6'd63, 6'd0, 6'd44, 6'd63};
    int          sum;
    int          code_low, code_high;

    initial begin
        fine = 16'(300 * 64);
        reset();
        check("reset_mid_scale", code == 512 && therm == 15'h00ff && binary == 6'd0,
              $sformatf("code %0d therm %h binary %0d", code, therm, binary));

        for (int i = 0; i < 6; i++) begin
            reset();
            fine = 16'(codes[i] * 64);
            tick();
            check($sformatf("segments_code_%0d", codes[i]),
                  code == codes[i] && therm == therms[i] && binary == binaries[i] && code_in_use == codes[i],
                  $sformatf("code %0d therm %h binary %0d", code, therm, binary));
        end

        // the offset moves whole LSB both ways and saturates
        reset();
        fine   = 16'(300 * 64);
        offset = 4'sd4;
        tick();
        check("offset_up", code == 304 && code_in_use == 304, $sformatf("code %0d", code));
        offset = -4'sd4;
        tick();
        check("offset_down", code == 296 && code_in_use == 296, $sformatf("code %0d", code));
        fine = 16'(2 * 64);
        tick();
        check("offset_saturates_low", code == 0, $sformatf("code %0d", code));
        fine   = 16'(1021 * 64);
        offset = 4'sd4;
        tick();
        check("offset_saturates_high", code == 1023, $sformatf("code %0d", code));
        offset = '0;

        // 100 + 21/64: 64 cycles hold exactly 21 carries, codes 100 or 101 only
        reset();
        fine = 16'(100 * 64 + 21);
        sum = 0; code_low = 1024; code_high = 0;
        for (int n = 0; n < 64 * 16; n++) begin
            tick();
            sum += code;
            if (code < code_low)  code_low  = code;
            if (code > code_high) code_high = code;
        end
        check("dither_mean", sum == 16 * (6400 + 21) && code_low == 100 && code_high == 101,
              $sformatf("sum %0d expected %0d, codes %0d..%0d", sum, 16 * (6400 + 21), code_low, code_high));

        // a restart clears the residue: 40/64 carries first after 2 cycles
        fine = 16'(100 * 64 + 40);
        for (int n = 0; n < 5; n++)
            tick();
        restart = 1'b1;
        tick();
        restart = 1'b0;
        check("restart_no_carry", code == 100 && dut.residue == 0, $sformatf("code %0d", code));
        tick();
        check("restart_first_sum", code == 100 && dut.residue == 40, $sformatf("code %0d", code));
        tick();
        check("restart_first_carry", code == 101 && dut.residue == 16, $sformatf("code %0d", code));

        // without advance the code is the integer part and the residue stays
        advance = 1'b0;
        for (int n = 0; n < 5; n++)
            tick();
        check("held_dither", code == 100 && dut.residue == 16, $sformatf("code %0d residue %0d", code, dut.residue));
        advance = 1'b1;

        // the carry saturates at 1023
        fine = 16'hffff;
        for (int n = 0; n < 8; n++)
            tick();
        check("dither_saturates", code == 1023 && therm == 15'h7fff && binary == 6'd63,
              $sformatf("code %0d", code));

        finish_checks("tb_dco_control");
    end
endmodule
