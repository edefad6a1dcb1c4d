// ------------------------------------------------------------
// tb_host.sv: the host against the register block alone
// ------------------------------------------------------------
`timescale 1fs/1fs
module tb_host #(
    parameter int CYCLES = 60
);

    logic        ck_ref = 1'b0;
    logic        rst = 1'b1;
    logic [4:0]  bus_addr;
    logic [15:0] bus_wdata;
    logic        bus_write;
    logic [15:0] bus_rdata;
    logic        rst_sync;
    logic [8:0]  status = 9'h021;

    /* verilator lint_off PINCONNECTEMPTY */
    reset_synchroniser release_sync (.clk (ck_ref), .rst (rst), .rst_sync (rst_sync));

    registers bus (
        .clk (ck_ref), .rst (rst_sync), .bus_addr (bus_addr), .bus_wdata (bus_wdata),
        .bus_write (bus_write), .bus_rdata (bus_rdata), .command (), .ratio_apply (), .ratio (),
        .settings_written (), .search (), .override (), .band_set (), .fine_set (), .gear_set (),
        .norm_set (), .phase_set (), .error_set (), .window (), .status (status), .band (4'd3),
        .fine (10'd0), .kdco (16'd0), .norm (12'd0), .count (16'd0), .gear (2'd0), .phase (6'd0),
        .error (16'd0), .fine_full (16'd0));
    /* verilator lint_on PINCONNECTEMPTY */

    host bus_host (
        .ck_ref (ck_ref), .rst (rst), .bus_rdata (bus_rdata),
        .bus_addr (bus_addr), .bus_wdata (bus_wdata), .bus_write (bus_write));

    // status changes once, at REF cycle 30
    initial begin
        #(1000000) rst = 1'b0;
        repeat (30) @(posedge ck_ref);
        status = 9'h12d;
    end

    initial begin
        forever begin
            #(2000000) ck_ref = 1'b1;
            #(2000000) ck_ref = 1'b0;
        end
    end

    initial begin
        repeat (CYCLES) @(posedge ck_ref);
        $display("tb_host done");
        $finish;
    end

endmodule
