// ------------------------------------------------------------
// fdc.sv: phase accumulator, divider modulus and interpolator code
// ------------------------------------------------------------
module fdc (
    input  logic        clk,
    input  logic        rst,
    input  logic        d,
    input  logic [5:0]  step,
    input  logic        open,
    input  logic        load,
    input  logic        hold,
    input  logic [4:0]  n_int,
    input  logic [19:0] n_frac,
    input  logic [5:0]  phase_preset,
    output logic [4:0]  modulus,
    output logic [5:0]  code,
    output logic        range_error
);

    localparam logic [15:0] LFSR_SEED   = 16'hACE1;
    localparam logic [4:0]  OPEN_MODULUS = 5'd16;

    // ------------------------------------------------------------
    // MASH 1-1 on the low fraction bits
    // ------------------------------------------------------------
    // The dither enters as the difference of successive LFSR bits, so it
    // telescopes and leaves the mean ratio exact. With a constant fraction the
    // first sum never goes negative and the output stays within -1..+2; a
    // fraction changed while running can give one -2.
    logic        [13:0] acc1, acc2;
    logic               carry2_last;
    logic               dither_last;
    logic        [15:0] lfsr;
    logic signed [2:0]  mash;

    logic signed [16:0] sum1;
    logic signed [1:0]  carry1;
    logic        [14:0] sum2;
    logic signed [2:0]  mash_next;
    logic               advance;

    assign advance = !load && !open && !hold;

    always_comb begin
        sum1      = $signed({3'b000, acc1}) + $signed({3'b000, n_frac[13:0]})
                  + $signed({16'b0, lfsr[0]}) - $signed({16'b0, dither_last});
        carry1    = 2'(sum1 >>> 14);
        sum2      = {1'b0, acc2} + {1'b0, sum1[13:0]};
        mash_next = $signed({carry1[1], carry1}) + $signed({2'b00, sum2[14]})
                  - $signed({2'b00, carry2_last});
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            acc1        <= '0;
            acc2        <= '0;
            carry2_last <= 1'b0;
            dither_last <= 1'b0;
            lfsr        <= LFSR_SEED;
            mash        <= '0;
        end else if (load) begin
            acc1        <= '0;
            acc2        <= '0;
            carry2_last <= 1'b0;
            dither_last <= 1'b0;
            lfsr        <= LFSR_SEED;
            mash        <= '0;
        end else if (advance) begin
            acc1        <= sum1[13:0];
            acc2        <= sum2[13:0];
            carry2_last <= sum2[14];
            dither_last <= lfsr[0];
            lfsr        <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            mash        <= mash_next;
        end
    end

    // ------------------------------------------------------------
    // phase accumulator
    // ------------------------------------------------------------
    // d is taken here with no synchroniser: the quantizer has already retimed
    // it, and any extra register lengthens the FDC loop past two cycles.
    logic signed [13:0] feedback;
    logic signed [13:0] base;
    logic signed [13:0] phase;
    logic signed [7:0]  whole;
    logic        [4:0]  modulus_next;
    logic               range_next;

    always_comb begin
        feedback = d ? $signed({8'b0, step}) : -$signed({8'b0, step});
        base     = $signed({3'b000, n_int, n_frac[19:14]});
        phase    = $signed({8'b0, code}) + base + $signed({{11{mash[2]}}, mash}) + feedback;
        whole    = 8'(phase >>> 6);
        range_next = 1'b0;
        if (whole < 8'sd8) begin
            modulus_next = 5'd8;
            range_next   = 1'b1;
        end else if (whole > 8'sd31) begin
            modulus_next = 5'd31;
            range_next   = 1'b1;
        end else begin
            modulus_next = whole[4:0];
        end
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            modulus     <= OPEN_MODULUS;
            code        <= '0;
            range_error <= 1'b0;
        end else if (load) begin
            modulus     <= n_int;
            code        <= phase_preset;
            range_error <= 1'b0;
        end else if (open) begin
            modulus     <= OPEN_MODULUS;
            code        <= '0;
            range_error <= 1'b0;
        end else if (advance) begin
            modulus     <= modulus_next;
            code        <= phase[5:0];
            range_error <= range_next;
        end
    end

endmodule
