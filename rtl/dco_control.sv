// ------------------------------------------------------------
// dco_control.sv: fine code dither, thermometer decoder, band
// ------------------------------------------------------------
module dco_control #(
    parameter int unsigned BAND_PRESET = 8,
    parameter int unsigned FINE_PRESET = 32768
) (
    input  logic        clk,
    input  logic        rst,
    input  logic [15:0] fine,
    output logic [9:0]  code,
    output logic [14:0] therm,
    output logic [5:0]  binary,
    output logic [3:0]  band
);

    localparam logic [9:0] CODE_PRESET = 10'(FINE_PRESET >> 6);

    function automatic logic [14:0] decode(input logic [3:0] segments);
        for (int i = 0; i < 15; i++)
            decode[i] = (4'(i) < segments);
    endfunction

    // ------------------------------------------------------------
    // first-order delta-sigma on the fraction
    // ------------------------------------------------------------
    logic [5:0]  residue;
    logic [6:0]  residue_sum;
    logic [10:0] code_sum;
    logic [9:0]  code_next;

    always_comb begin
        residue_sum = {1'b0, residue} + {1'b0, fine[5:0]};
        code_sum    = {1'b0, fine[15:6]} + {10'b0, residue_sum[6]};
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
            residue <= residue_sum[5:0];
            code    <= code_next;
            therm   <= decode(code_next[9:6]);
            binary  <= code_next[5:0];
        end
    end

    assign band = 4'(BAND_PRESET);

endmodule
