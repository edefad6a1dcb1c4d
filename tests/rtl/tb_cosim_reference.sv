// ------------------------------------------------------------
// tb_cosim_reference.sv: smoke deck stimulus on the wrapper in Icarus
// ------------------------------------------------------------
`timescale 1ps/1ps
module tb_cosim_reference #(
    parameter int N_INT        = 16,
    parameter int N_FRAC       = 0,
    parameter int BAND_PRESET  = 8,
    parameter int FINE_PRESET  = 32768,
    parameter int PHASE_PRESET = 0,
    parameter int GEAR_PRESET  = 3,
    parameter int NORM         = 256
);

    logic        ck_div = 1'b0;
    logic        d = 1'b1;
    logic        rst = 1'b0;
    logic [31:0] out_vec;

    quadclock_cosim #(
        .N_INT (N_INT), .N_FRAC (N_FRAC), .BAND_PRESET (BAND_PRESET), .FINE_PRESET (FINE_PRESET),
        .PHASE_PRESET (PHASE_PRESET), .GEAR_PRESET (GEAR_PRESET), .NORM (NORM)
    ) wrapper (.in_vec ({ck_div, d, rst}), .out_vec (out_vec));

    // same edges as the deck: CK_DIV at 2 ns + 4 ns k, d on the falling edges
    initial begin
        #1 rst = 1'b1;
        #999 rst = 1'b0;
        #1000;
        forever begin
            ck_div = 1'b1;
            #2000 ck_div = 1'b0;
            #2000;
        end
    end

    initial begin
        #4000  d = 1'b0;
        #4000  d = 1'b1;
        #8000  d = 1'b0;
    end

    initial begin
        #1500 $display("word_0 = %0d", out_vec);
        for (int k = 1; k <= 6; k++) begin
            #(k == 1 ? 2500 : 4000);
            $display("word_%0d = %0d", k, out_vec);
        end
        $finish;
    end
endmodule
