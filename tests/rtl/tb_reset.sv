// ------------------------------------------------------------
// tb_reset.sv: reset values, no unknown output bit after reset
// ------------------------------------------------------------
`timescale 1ps/1ps
module tb_reset;
    `include "check.svh"

    logic        ck_ref = 1'b0;
    logic        ck_div = 1'b0;
    logic        rst = 1'b0;
    logic        d = 1'b0;
    logic [4:0]  bus_addr = 5'h10;
    logic [15:0] bus_wdata = '0;
    logic        bus_write = 1'b0;
    logic [15:0] bus_rdata;
    logic [4:0]  modulus;
    logic [5:0]  code;
    logic [14:0] therm;
    logic [5:0]  binary;
    logic [3:0]  band;
    logic        bias_en;
    logic        ring_en;
    logic        div_rst;
    logic        out_en;
    logic        oe;
    logic        buffer_hold;
    logic        lock;

    quadclock_logic dut (.*);

    wire [63:0] outputs = {bus_rdata, modulus, code, therm, binary, band, bias_en, ring_en, out_en, oe,
                           buffer_hold, div_rst, lock};

    function automatic int unknown_bits(input logic [63:0] value);
        int count = 0;
        for (int i = 0; i < 64; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic check_reset_values(input string name);
        check(name, modulus == 16 && code == 0 && therm == 15'h00ff && binary == 6'd0 && band == 4'd8
                    && bias_en == 1'b0 && ring_en == 1'b0 && out_en == 1'b0 && oe == 1'b0 && buffer_hold == 1'b0 && div_rst == 1'b1
                    && lock == 1'b0 && bus_rdata == 16'd0,
              $sformatf({"modulus %0d code %0d therm %h binary %0d band %0d bias %b ring %b out_en %b oe %b ",
                         "hold %b div_rst %b lock %b rdata %h"},
                        modulus, code, therm, binary, band, bias_en, ring_en, out_en, oe, buffer_hold, div_rst,
                        lock, bus_rdata));
    endtask

    // ------------------------------------------------------------
    // clocks: CK_DIV runs only while the divider is released
    // ------------------------------------------------------------
    bit running_clocks = 1'b0;

    always begin
        #2000 ck_ref = running_clocks ? !ck_ref : 1'b0;
    end

    always begin
        #1000;
        if (running_clocks && ring_en === 1'b1 && div_rst === 1'b0)
            ck_div = 1'b1;
        #1900 ck_div = 1'b0;
        #1000;
    end

    always @(negedge ck_ref)
        d <= $urandom % 2;

    task automatic bus(input logic [4:0] address, input logic [15:0] data);
        @(negedge ck_ref);
        bus_addr  = address;
        bus_wdata = data;
        bus_write = 1'b1;
        @(negedge ck_ref);
        bus_write = 1'b0;
        bus_addr  = 5'h10;
    endtask

    int unknowns = 0;

    initial begin
        #500 rst = 1'b1;
        #100 check_reset_values("values_in_reset");

        // clocks while reset is held change nothing
        running_clocks = 1'b1;
        #40000;
        check_reset_values("values_held_with_clock");
        unknowns += unknown_bits(outputs);

        @(negedge ck_ref) rst = 1'b0;
        fork
            begin
                repeat (4) @(negedge ck_ref);
                bus(5'h06, 16'd5);
                bus(5'h07, 16'h4321);
                bus(5'h00, 16'h0010);
                repeat (100) @(negedge ck_ref);
                bus(5'h03, 16'd4);
                repeat (100) @(negedge ck_ref);
                bus(5'h00, 16'h0002);
                repeat (100) @(negedge ck_ref);
                bus(5'h00, 16'h0004);
            end
            begin
                for (int n = 0; n < 600; n++) begin
                    @(posedge ck_ref);
                    #100 unknowns += unknown_bits(outputs);
                end
            end
        join
        $display("reset_unknowns = %0d", unknowns);
        check("no_unknown_after_reset", unknowns == 0, $sformatf("%0d unknown output bits", unknowns));
        finish_checks("tb_reset");
    end
endmodule
