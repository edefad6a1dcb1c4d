// ------------------------------------------------------------
// tb_dco_control.sv: segment mapping and dither mean
// ------------------------------------------------------------
`timescale 1ns/1ps
module tb_dco_control;
    `include "check.svh"

    logic        clk = 1'b0;
    logic        rst = 1'b0;
    logic [15:0] fine;
    logic [9:0]  code;
    logic [14:0] therm;
    logic [5:0]  binary;
    logic [3:0]  band;

    dco_control #(.BAND_PRESET(11), .FINE_PRESET(300 * 64)) dut (.*);

    task automatic tick();
        #1 clk = 1'b1;
        #1 clk = 1'b0;
    endtask

    // ------------------------------------------------------------
    // codes and their segments, by hand
    // ------------------------------------------------------------
    int          codes  [6] = '{0, 1, 63, 64, 300, 1023};
    logic [14:0] therms [6] = '{15'h0000, 15'h0000, 15'h0000, 15'h0001, 15'h000f, 15'h7fff};
    logic [5:0]  binaries   [6] = '{6'd0, 6'd1, 6'd63, 6'd0, 6'd44, 6'd63};
    int          sum;
    int          code_low, code_high;

    initial begin
        fine = 16'(300 * 64);
        #1 rst = 1'b1;
        #1 rst = 1'b0;
        check("reset_preset", code == 300 && therm == 15'h000f && binary == 6'd44 && band == 4'd11,
              $sformatf("code %0d therm %h binary %0d band %0d", code, therm, binary, band));

        for (int i = 0; i < 6; i++) begin
            #1 rst = 1'b1;
            #1 rst = 1'b0;
            fine = 16'(codes[i] * 64);
            tick();
            check($sformatf("segments_code_%0d", codes[i]),
                  code == codes[i] && therm == therms[i] && binary == binaries[i],
                  $sformatf("code %0d therm %h binary %0d", code, therm, binary));
        end

        // 100 + 21/64: 64 cycles hold exactly 21 carries, codes 100 or 101 only
        #1 rst = 1'b1;
        #1 rst = 1'b0;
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

        // the carry saturates at 1023
        fine = 16'hffff;
        for (int n = 0; n < 8; n++)
            tick();
        check("dither_saturates", code == 1023 && therm == 15'h7fff && binary == 6'd63,
              $sformatf("code %0d", code));

        finish_checks("tb_dco_control");
    end
endmodule
