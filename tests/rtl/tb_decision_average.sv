// ------------------------------------------------------------
// tb_decision_average.sv: weighted sums between rising edges of D
// ------------------------------------------------------------
`timescale 1ns/1ps
module tb_decision_average;
    `include "check.svh"

    logic               clk = 1'b0;
    logic               rst = 1'b0;
    logic               d = 1'b0;
    logic               start = 1'b0;
    logic [3:0]         weight = 4'd1;
    logic [10:0]        minimum = 11'd10;
    logic               done;
    logic               timeout;
    logic signed [15:0] sum;
    logic [10:0]        cycles;

    decision_average dut (.*);

    task automatic tick();
        #1 clk = 1'b1;
        #1 clk = 1'b0;
    endtask

    // runs a repeating pattern until done; the pattern starts at 'phase'
    task automatic measure(input string pattern, input int phase);
        int n;
        start = 1'b1;
        tick();
        start = 1'b0;
        n = phase;
        while (!done && n < phase + 400) begin
            d = (pattern[n % pattern.len()] == "1");
            tick();
            n++;
        end
    endtask

    initial begin
        #1 rst = 1'b1;
        #1 rst = 1'b0;

        // three ones in four: 12 cycles from a rising edge, sum 2 a period
        weight = 4'd2;
        measure("0111", 0);
        check("three_in_four", !timeout && cycles == 12 && sum == 12,
              $sformatf("cycles %0d sum %0d timeout %b", cycles, sum, timeout));

        // one in four, weight 8, started mid-pattern: same window length
        weight = 4'd8;
        measure("0001", 2);
        check("one_in_four_weighted", !timeout && cycles == 12 && sum == -48,
              $sformatf("cycles %0d sum %0d", cycles, sum));

        // the window ends on the first rising edge past the minimum
        weight  = 4'd1;
        minimum = 11'd11;
        measure("0011100", 0);
        check("window_waits_for_rising_edge", !timeout && cycles == 14 && sum == -2,
              $sformatf("cycles %0d sum %0d", cycles, sum));

        // no rising edge within 64 cycles times out, both polarities
        minimum = 11'd10;
        measure("1", 0);
        check("timeout_on_ones", timeout, $sformatf("cycles %0d sum %0d", cycles, sum));
        measure("0", 0);
        check("timeout_on_zeros", timeout, $sformatf("cycles %0d sum %0d", cycles, sum));
        measure("01", 0);
        check("no_timeout_after_timeout", !timeout && cycles == 10 && sum == 0,
              $sformatf("cycles %0d sum %0d", cycles, sum));

        finish_checks("tb_decision_average");
    end
endmodule
