// ------------------------------------------------------------
// tb_freq_counter.sv: counts against known clocks, Gray steps
// ------------------------------------------------------------
`timescale 1ps/1ps
module tb_freq_counter;
    `include "check.svh"

    logic        ck_div = 1'b0;
    logic        ck_ref = 1'b0;
    logic        rst = 1'b0;
    logic        start = 1'b0;
    logic        busy;
    logic        done;
    logic [15:0] count;
    logic        alive;

    freq_counter dut (
        .ck_div (ck_div), .rst_div (rst), .ck_ref (ck_ref), .rst_ref (rst),
        .start (start), .busy (busy), .done (done), .count (count), .alive (alive));

    always #2000 ck_ref = !ck_ref;

    int half_period = 0;

    always begin
        if (half_period == 0)
            #1000;
        else begin
            #(half_period) ck_div = 1'b1;
            #(half_period) ck_div = 1'b0;
        end
    end

    // every CK_DIV edge moves exactly one Gray bit
    logic [9:0] gray_last = '0;
    int         gray_faults = 0;

    function automatic int moved(input logic [9:0] current, input logic [9:0] previous);
        int bits = 0;
        for (int i = 0; i < 10; i++)
            bits += (current[i] != previous[i]);
        return bits;
    endfunction

    always @(posedge ck_div) begin
        #10;
        if (moved(dut.gray_div, gray_last) != 1)
            gray_faults++;
        gray_last = dut.gray_div;
    end

    task automatic measure(output int result);
        @(negedge ck_ref) start = 1'b1;
        @(negedge ck_ref) start = 1'b0;
        @(posedge done);
        #10 result = count;
    endtask

    int result;
    int expected [3] = '{165, 90, 128};
    int halves   [3] = '{1550, 2850, 2000};

    initial begin
        #100 rst = 1'b1;
        #100 rst = 1'b0;

        // 512 ns windows at 3.1, 5.7 and 4.0 ns; the last runs past the counter's wrap
        for (int k = 0; k < 3; k++) begin
            half_period = halves[k];
            repeat (20) @(posedge ck_ref);
            for (int n = 0; n < (k == 2 ? 10 : 2); n++) begin
                measure(result);
                check($sformatf("count_%0d_ps_run_%0d", 2 * halves[k], n),
                      result >= expected[k] - 1 && result <= expected[k] + 1,
                      $sformatf("count %0d, expected %0d +-1", result, expected[k]));
            end
        end
        check("gray_one_bit_a_step", gray_faults == 0, $sformatf("%0d steps moved other than one bit", gray_faults));
        check("alive_while_running", alive == 1'b1, "not alive");

        // a stopped divider counts nothing and is no longer alive
        half_period = 0;
        repeat (20) @(posedge ck_ref);
        measure(result);
        check("stopped_counts_zero", result == 0 && alive == 1'b0,
              $sformatf("count %0d alive %b", result, alive));

        finish_checks("tb_freq_counter");
    end
endmodule
