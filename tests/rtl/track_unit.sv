// ------------------------------------------------------------
// track_unit.sv: logic with an ideal divider clock and a bus
// ------------------------------------------------------------
`timescale 1ps/1ps
module track_unit #(
    parameter int FLIP_AT = -1,
    parameter int EDGES   = 256
) (
    input logic ck_ref,
    input logic rst
);

    logic        ck_div = 1'b0;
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

    // ------------------------------------------------------------
    // CK_DIV every 4 ns from 1 ns after each release
    // ------------------------------------------------------------
    // Decision k after a release comes from a fixed pattern, so two units
    // released at different times see the same sequence.
    logic [31:0] words [EDGES];
    int          edges = 0;
    logic [15:0] pattern = 16'hACE1;

    always @(negedge div_rst) begin
        edges   = 0;
        pattern = 16'hACE1;
        #1000;
        while (div_rst === 1'b0) begin
            d = pattern[0] ^ (edges == FLIP_AT);
            pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
            #100 ck_div = 1'b1;
            #100;
            if (edges < EDGES)
                words[edges] = {modulus, code, therm, binary};
            edges++;
            #1900 ck_div = 1'b0;
            #1900;
        end
    end

    // ------------------------------------------------------------
    // bus
    // ------------------------------------------------------------
    task automatic write(input logic [4:0] address, input logic [15:0] data);
        @(negedge ck_ref);
        bus_addr  = address;
        bus_wdata = data;
        bus_write = 1'b1;
        @(negedge ck_ref);
        bus_write = 1'b0;
        bus_addr  = 5'h10;
    endtask

    task automatic read(input logic [4:0] address, output logic [15:0] data);
        @(negedge ck_ref);
        bus_addr = address;
        @(negedge ck_ref);
        data     = bus_rdata;
        bus_addr = 5'h10;
    endtask

endmodule
