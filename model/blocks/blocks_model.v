// -----------------------------------------------------------------------------
// blocks_model.v: behavioural divider, retimer, interpolator, quantizer
// -----------------------------------------------------------------------------
`timescale 1fs/1fs

module blocks_model #(
    parameter integer N_INT           = 16,
    parameter integer READ_PERIODS    = 2,
    parameter integer DIV_DELAY_FS    = 20000,
    parameter integer X_DELAY_FS      = 20000,
    parameter integer INTERP_DELAY_FS = 30000,
    parameter integer REPORT          = 1
) (
    input  wire [13:0] in_vec,
    output wire [8:0]  out_vec
);
    wire       c0      = in_vec[13];
    wire       ref_clk = in_vec[12];
    wire       rst     = in_vec[11];
    wire [4:0] modulus = in_vec[10:6];
    wire [5:0] code    = in_vec[5:0];

    reg out = 1'b0;
    reg [5:0] x = 6'd0;
    reg div = 1'b0;
    reg d = 1'b0;
    assign out_vec = {x[0], d, div, out, x[1], x[2], x[3], x[4], x[5]};

    // ---------------------------------------------------------------------------
    // oscillator period, from successive c0 edges
    // ---------------------------------------------------------------------------
    realtime last_edge = 0;
    realtime period = 250000;
    always @(posedge c0) begin
        if (last_edge > 0)
            period = $realtime - last_edge;
        last_edge = $realtime;
    end

    // ---------------------------------------------------------------------------
    // divider: wide output pulse, modulus read READ_PERIODS after its edge
    // ---------------------------------------------------------------------------
    integer count = 0;
    integer length = N_INT;
    always @(posedge c0) begin
        if (rst) begin
            count = 0;
            length = N_INT;
            out <= #(DIV_DELAY_FS) 1'b0;
        end else begin
            count = count + 1;
            if (count == READ_PERIODS + 1)
                length = {27'd0, modulus};
            // low for the last 10 periods from modulus 16 up, the last 4 below it
            if (count == length - (length >= 16 ? 10 : 4))
                out <= #(DIV_DELAY_FS) 1'b0;
            if (count >= length) begin
                count = 0;
                out <= #(DIV_DELAY_FS) 1'b1;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // retimer: x0 on the next c0 edge, x1..x4 a quarter period apart, x5 at 1.5 T
    // ---------------------------------------------------------------------------
    reg level = 1'b0;
    always @(posedge c0) begin
        level = rst ? 1'b0 : out;
        fork
            begin #(X_DELAY_FS)                   x[0] = level; end
            begin #(X_DELAY_FS + 0.25 * period)   x[1] = level; end
            begin #(X_DELAY_FS + 0.50 * period)   x[2] = level; end
            begin #(X_DELAY_FS + 0.75 * period)   x[3] = level; end
            begin #(X_DELAY_FS + 1.00 * period)   x[4] = level; end
            begin #(X_DELAY_FS + 1.50 * period)   x[5] = level; end
        join_none
    end

    // ---------------------------------------------------------------------------
    // interpolator: code latched on x5 shapes the next edge
    // ---------------------------------------------------------------------------
    reg [5:0] latched = 6'd0;
    always @(posedge x[5])
        latched = code;
    always @(posedge x[0]) begin
        fork begin
            #(INTERP_DELAY_FS + latched * period / 64.0) div = 1'b1;
        end join_none
    end
    always @(negedge x[0]) begin
        fork begin
            #(INTERP_DELAY_FS) div = 1'b0;
        end join_none
    end

    // ---------------------------------------------------------------------------
    // quantizer: level of div at the reference edge, retimed on its falling edge
    // ---------------------------------------------------------------------------
    reg decision = 1'b0;
    always @(posedge ref_clk) begin
        decision = div;
        if (REPORT != 0)
            $display("edge ref %0t", $realtime);
    end
    always @(negedge ref_clk)
        d = decision;
    always @(posedge div)
        if (REPORT != 0)
            $display("edge div %0t", $realtime);
endmodule
