// ------------------------------------------------------------
// dco_control.sv: fine code offset, dither and thermometer decoder
// ------------------------------------------------------------
module dco_control (
    input  logic              clk,
    input  logic              rst,
    input  logic              restart,
    input  logic              advance,
    input  logic [15:0]       fine,
    input  logic signed [3:0] offset,
    output logic [9:0]        code,
    output logic [9:0]        code_in_use,
    output logic [14:0]       therm,
    output logic [5:0]        binary
);

    localparam logic [9:0] CODE_PRESET = 10'd512;

    function automatic logic [14:0] decode(input logic [3:0] segments);
        for (int i = 0; i < 15; i++)
            decode[i] = (4'(i) < segments);
    endfunction

    // ------------------------------------------------------------
    // offset in whole LSB, saturating
    // ------------------------------------------------------------
    logic signed [17:0] shifted;
    logic [15:0]        target;

    always_comb begin
        shifted = $signed({2'b00, fine}) + $signed({{8{offset[3]}}, offset, 6'b0});
        if (shifted < 0)
            target = '0;
        else if (shifted > 18'sd65535)
            target = 16'hffff;
        else
            target = shifted[15:0];
    end

    assign code_in_use = target[15:6];

    // ------------------------------------------------------------
    // first-order delta-sigma on the fraction
    // ------------------------------------------------------------
    logic [5:0]  residue;
    logic [6:0]  residue_sum;
    logic [10:0] code_sum;
    logic [9:0]  code_next;

    // the fraction is dithered only while the loop runs, so a restart
    // always meets the same residue
    always_comb begin
        residue_sum = {1'b0, residue} + {1'b0, target[5:0]};
        code_sum    = {1'b0, target[15:6]} + {10'b0, residue_sum[6] && advance};
        code_next   = code_sum[10] ? 10'd1023 : code_sum[9:0];
    end

    // DAC segments come straight from flops so they never glitch
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            residue <= '0;
            code    <= CODE_PRESET;
            therm   <= decode(CODE_PRESET[9:6]);
            binary  <= CODE_PRESET[5:0];
        end else begin
            residue <= restart ? 6'd0 : advance ? residue_sum[5:0] : residue;
            code    <= code_next;
            therm   <= decode(code_next[9:6]);
            binary  <= code_next[5:0];
        end
    end

endmodule
