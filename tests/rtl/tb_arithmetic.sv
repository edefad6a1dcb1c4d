// ------------------------------------------------------------
// tb_arithmetic.sv: serial multiply, divide and scale by hand
// ------------------------------------------------------------
`timescale 1ns/1ps
module tb_arithmetic;
    `include "check.svh"

    localparam logic [2:0] LOAD        = 3'd0;
    localparam logic [2:0] MULTIPLY    = 3'd1;
    localparam logic [2:0] TIMES_FIVE  = 3'd2;
    localparam logic [2:0] SHIFT_RIGHT = 3'd3;
    localparam logic [2:0] DIVIDE      = 3'd5;

    logic               clk = 1'b0;
    logic               rst = 1'b0;
    logic               start = 1'b0;
    logic [2:0]         operation = LOAD;
    logic signed [47:0] operand = '0;
    logic [11:0]        multiplier = '0;
    logic [23:0]        divisor = '0;
    logic [4:0]         amount = '0;
    logic               busy;
    logic signed [47:0] result;

    arithmetic dut (.*);

    task automatic tick();
        #1 clk = 1'b1;
        #1 clk = 1'b0;
    endtask

    int cycles;

    task automatic run(input logic [2:0] kind);
        operation = kind;
        start = 1'b1;
        tick();
        start = 1'b0;
        cycles = 1;
        while (busy) begin
            tick();
            cycles++;
        end
    endtask

    task automatic load(input longint value);
        operand = 48'(value);
        run(LOAD);
    endtask

    initial begin
        #1 rst = 1'b1;
        #1 rst = 1'b0;

        load(-123456);
        check("load", result == -48'sd123456, $sformatf("%0d", result));

        // products of both signs, twelve cycles each
        multiplier = 12'd4095;
        load(1000);
        run(MULTIPLY);
        check("multiply_positive", result == 48'sd4095000 && cycles == 7,
              $sformatf("%0d in %0d cycles", result, cycles));
        multiplier = 12'd300;
        load(-777);
        run(MULTIPLY);
        check("multiply_negative", result == -48'sd233100, $sformatf("%0d", result));

        load(-3);
        run(TIMES_FIVE);
        run(TIMES_FIVE);
        check("times_five", result == -48'sd75, $sformatf("%0d", result));

        amount = 5'd4;
        load(-100);
        run(SHIFT_RIGHT);
        check("shift_right_rounds_down", result == -48'sd7, $sformatf("%0d", result));

        // quotients rounded to nearest, in 'amount' cycles
        divisor = 24'd7;
        amount  = 5'd10;
        load(100);
        run(DIVIDE);
        check("divide_rounds_up", result == 48'sd14 && cycles == 6, $sformatf("%0d in %0d cycles", result, cycles));
        load(-95);
        run(DIVIDE);
        check("divide_negative", result == -48'sd14, $sformatf("%0d", result));
        load(97);
        run(DIVIDE);
        check("divide_rounds_down", result == 48'sd14, $sformatf("%0d", result));
        divisor = 24'd1677;
        amount  = 5'd14;
        load(858993);
        run(DIVIDE);
        check("divide_norm_at_200_khz", result == 48'sd512, $sformatf("%0d", result));

        // a quotient beyond its bits saturates, and so does a zero divisor
        divisor = 24'd3;
        amount  = 5'd4;
        load(300);
        run(DIVIDE);
        check("divide_saturates", result == 48'sd15, $sformatf("%0d", result));
        load(-300);
        run(DIVIDE);
        check("divide_saturates_negative", result == -48'sd16, $sformatf("%0d", result));
        divisor = 24'd0;
        load(5);
        run(DIVIDE);
        check("divide_by_zero_saturates", result == 48'sd15, $sformatf("%0d", result));

        finish_checks("tb_arithmetic");
    end
endmodule
