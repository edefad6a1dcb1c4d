// ------------------------------------------------------------
// tb_cosim_reference.sv: smoke deck stimulus on the wrapper in Icarus
// ------------------------------------------------------------
`timescale 1ps/1ps
module tb_cosim_reference #(
    parameter int          SAMPLES = 45,
    parameter logic [63:0] D_BITS  = 64'h0
);

    logic        ck_ref = 1'b0;
    logic        ck_div = 1'b0;
    logic        rst = 1'b1;
    logic        d = 1'b0;
    logic [31:0] out_vec;
    logic [9:0]  control_vec;

    quadclock_cosim wrapper (.in_vec ({ck_ref, ck_div, rst, d}), .out_vec (out_vec), .control_vec (control_vec));

    // same edges as the deck, with its 15 ps input bridges
    initial begin
        #15;
        forever begin
            ck_ref = 1'b1;
            #2000 ck_ref = 1'b0;
            #2000;
        end
    end

    initial begin
        #1015;
        forever begin
            ck_div = 1'b1;
            #2000 ck_div = 1'b0;
            #2000;
        end
    end

    initial begin
        #10015 rst = 1'b0;
    end

    initial begin
        #15 d = D_BITS[0];
        for (int k = 1; k < 64; k++) begin
            #(k == 1 ? 2000 : 4000);
            d = D_BITS[k];
        end
    end

    initial begin
        #3500;
        for (int k = 0; k < SAMPLES; k++) begin
            $display("sample_%0d = %0d %0d", k, out_vec, control_vec);
            #4000;
        end
        $finish;
    end
endmodule
