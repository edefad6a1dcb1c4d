// ------------------------------------------------------------
// tb_registers.sv: reset values, writes, reads and pulses
// ------------------------------------------------------------
`timescale 1ns/1ps
module tb_registers;
    `include "check.svh"

    logic        clk = 1'b0;
    logic        rst = 1'b0;
    logic [4:0]  bus_addr = '0;
    logic [15:0] bus_wdata = '0;
    logic        bus_write = 1'b0;
    logic [15:0] bus_rdata;
    logic [4:0]  command;
    logic        ratio_apply;
    logic [24:0] ratio;
    logic        settings_written;
    logic [9:0]  search;
    logic [4:0]  override;
    logic [3:0]  band_set;
    logic [15:0] fine_set;
    logic [1:0]  gear_set;
    logic [11:0] norm_set;
    logic [5:0]  phase_set;
    logic [15:0] error_set;
    logic [7:0]  window;

    // read-back inputs, each a different pattern
    logic [8:0]  status    = 9'h1A5;
    logic [3:0]  band      = 4'hC;
    logic [9:0]  fine      = 10'h2B7;
    logic [15:0] kdco      = 16'h01D9;
    logic [11:0] norm      = 12'hDEA;
    logic [15:0] count     = 16'h0082;
    logic [1:0]  gear      = 2'd2;
    logic [5:0]  phase     = 6'h2D;
    logic [15:0] error     = 16'hFFE3;
    logic [15:0] fine_full = 16'hB00F;

    registers dut (.*);

    task automatic tick();
        #1 clk = 1'b1;
        #1 clk = 1'b0;
    endtask

    task automatic write(input logic [4:0] address, input logic [15:0] data);
        bus_addr  = address;
        bus_wdata = data;
        bus_write = 1'b1;
        tick();
        bus_write = 1'b0;
    endtask

    logic [15:0] value;

    task automatic read_at(input logic [4:0] address, output logic [15:0] data);
        bus_addr = address;
        tick();
        data = bus_rdata;
    endtask

    // address, reset value, written value, value read back after the write
    localparam int SETTINGS = 12;
    logic [4:0]  addresses [SETTINGS] = '{5'h01, 5'h02, 5'h03, 5'h04, 5'h05, 5'h06, 5'h07, 5'h08,
                                          5'h09, 5'h0A, 5'h0B, 5'h0C};
    logic [15:0] resets    [SETTINGS] = '{16'd16, 16'd0, 16'd0, 16'd171, 16'd0, 16'd8, 16'h8000, 16'd3,
                                          16'd256, 16'd0, 16'd0, 16'd8};
    logic [15:0] written   [SETTINGS] = '{16'hFFF3, 16'h1234, 16'hFFF9, 16'hFEDC, 16'hFFF5, 16'hFFF6,
                                          16'hC0DE, 16'hFFFE, 16'hF123, 16'hFFE5, 16'h8001, 16'hFF21};
    logic [15:0] kept      [SETTINGS] = '{16'h0013, 16'h1234, 16'h0009, 16'h02DC, 16'h0015, 16'h0006,
                                          16'hC0DE, 16'h0002, 16'h0123, 16'h0025, 16'h8001, 16'h0021};

    localparam int READS = 10;
    logic [4:0]  read_addresses [READS] = '{5'h10, 5'h11, 5'h12, 5'h13, 5'h14, 5'h15, 5'h16, 5'h17,
                                           5'h18, 5'h19};
    logic [15:0] read_values    [READS] = '{16'h01A5, 16'h000C, 16'h02B7, 16'h01D9, 16'h0DEA, 16'h0082,
                                           16'h0002, 16'h002D, 16'hFFE3, 16'hB00F};

    int pulses;

    initial begin
        #1 rst = 1'b1;
        #1 rst = 1'b0;

        // ------------------------------------------------------------
        // reset values, then writes and their widths
        // ------------------------------------------------------------
        for (int i = 0; i < SETTINGS; i++) begin
            read_at(addresses[i], value);
            check($sformatf("reset_%02h", addresses[i]), value == resets[i],
                  $sformatf("read %h, expected %h", value, resets[i]));
        end
        check("reset_outputs", ratio == {5'd16, 20'd0} && search == 10'd171 && band_set == 4'd8
                               && fine_set == 16'h8000 && gear_set == 2'd3 && norm_set == 12'd256
                               && window == 8'd8 && override == '0,
              "an output differs from its register's reset value");
        for (int i = 0; i < SETTINGS; i++) begin
            write(addresses[i], written[i]);
            read_at(addresses[i], value);
            check($sformatf("write_%02h", addresses[i]), value == kept[i],
                  $sformatf("read %h, expected %h", value, kept[i]));
        end
        check("outputs_follow_writes", search == 10'h2DC && override == 5'h15 && band_set == 4'h6
                                       && fine_set == 16'hC0DE && gear_set == 2'd2 && norm_set == 12'h123
                                       && phase_set == 6'h25 && error_set == 16'h8001 && window == 8'h21,
              "an output differs from its register");

        // ------------------------------------------------------------
        // read-back registers, registered
        // ------------------------------------------------------------
        for (int i = 0; i < READS; i++) begin
            read_at(read_addresses[i], value);
            check($sformatf("read_%02h", read_addresses[i]), value == read_values[i],
                  $sformatf("read %h, expected %h", value, read_values[i]));
        end
        bus_addr = 5'h13;
        #1;
        check("read_is_registered", bus_rdata == 16'hB00F, $sformatf("rdata %h changed before the edge", bus_rdata));
        read_at(5'h1F, value);
        check("unmapped_reads_zero", value == 16'd0, $sformatf("read %h", value));

        // ------------------------------------------------------------
        // pulses
        // ------------------------------------------------------------
        write(5'h00, 16'h0014);
        check("command_pulse", command == 5'b10100, $sformatf("command %b", command));
        tick();
        check("command_clears", command == 5'b00000, $sformatf("command %b", command));
        read_at(5'h00, value);
        check("command_reads_zero", value == 16'd0, $sformatf("read %h", value));

        // the fraction's high word applies integer and fraction together
        write(5'h01, 16'd19);
        write(5'h02, 16'h3333);
        check("no_apply_before_high_word", ratio == {5'h13, 4'h9, 16'h1234} && !ratio_apply,
              $sformatf("ratio %h", ratio));
        write(5'h03, 16'h0003);
        check("apply_on_high_word", ratio_apply && ratio == {5'd19, 4'h3, 16'h3333},
              $sformatf("apply %b ratio %h", ratio_apply, ratio));
        tick();
        check("apply_is_one_cycle", !ratio_apply, "apply held");

        pulses = 0;
        for (int i = 4; i < SETTINGS; i++) begin
            write(addresses[i], written[i]);
            pulses += settings_written;
        end
        check("settings_pulses", pulses == 6, $sformatf("%0d pulses for 8 writes, 6 of them settings", pulses));

        finish_checks("tb_registers");
    end
endmodule
